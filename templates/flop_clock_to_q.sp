* tockchar deck template -- arc kind: clock-to-output delay and slew (rising_edge), and the supplies' energy of each output edge.
* Cell {cell} (a flip-flop: clock {clock_pin}, data {data_pin}, output {output_pin}), corner {corner}.
* Each point: a fast pulse captures D=0, D rises, the clock rises at the point's slew (the output rises: cell_rise,
* rise_transition, the energy of that edge), falls, D falls, the clock rises again (the output falls: cell_fall,
* fall_transition, its energy). Measures (<tag>): d_rise, s_rise, d_fall, s_fall (clock {input_threshold_pct_rise}% rising
* to the output's threshold; the output's slew between its slew thresholds), lvl_rise, lvl_end (the output at the end of
* each window: the reader checks the rail), q_vpwr_rise, q_vpb_rise, q_vpwr_fall, q_vpb_fall (each supply's charge over
* each measured clock edge's window) and qt_... over the last sixth of each window (the reader requires it negligible).
* Every point (templates/flop_point.sp) sets the load and the two piece-wise linear sources with alter (times written
* with 17 significant digits), runs one transient and makes its measures, each named with the point's tag.
* The flop is put in its old state by a fast clock pulse first: no .ic and no internal node name is used, so a
* netlist extracted from layout (other node names) runs in the same deck.
* rusage prints ngspice's own analysis time, which make bench adds up.
.option num_threads=1
.temp {temperature}
{model_includes}
{cell_subckt}
VPWR vpwr 0 {voltage}
VGND vgnd 0 0
VPB vpb 0 {voltage}
VNB vnb 0 0
VCLK clk 0 PWL({clk_pwl})
VD d 0 PWL({d_pwl})
XDUT {dut_pins} {cell}
CLOAD out 0 {load_farad}
.control
{points}
rusage
.endc
.end

* tockchar deck template -- arc kind: clock-to-output delay at the constraint load with the data far from the edge (the reference of the degrade criterion).
* Cell {cell} (a flip-flop: clock {clock_pin}, data {data_pin}, output {output_pin}), corner {corner}.
* Each point as templates/flop_clock_to_q.sp, without the energies. Measures (<tag>): d_rise, s_rise, d_fall, s_fall,
* lvl_rise, lvl_end, as there.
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

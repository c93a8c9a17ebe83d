* tockchar deck template -- arc kind: input-pin internal power of a flip-flop: edges of the clock, or of the data with the clock low, that leave the output unchanged.
* Cell {cell} (a flip-flop: clock {clock_pin}, data {data_pin}, output {output_pin}), corner {corner}.
* Measures (<tag>): q_vpwr_<k>, q_vpb_<k> (each supply's charge over edge window k), qt_vpwr_<k>, qt_vpb_<k> (the same
* over the last sixth of the window), out_min, out_max (the output over the measured windows: it must not move).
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

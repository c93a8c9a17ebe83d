* tockchar deck template -- arc kind: leakage of a flip-flop, one state of clock, data and output.
* Cell {cell} (a flip-flop: clock {clock_pin}, data {data_pin}, output {output_pin}), corner {corner}.
* Each point: a fast clock pulse puts the output at the state's value, then clock and data go to the state's levels.
* Measures (<tag>): v_out (the output at the end) and n_<k> (node k of the cell at the end: the .nodeset values of
* the state's operating point, templates/flop_leakage_op.sp, which gives the leakage).
* Every point (templates/flop_point.sp) sets the load and the two piece-wise linear sources with alter (times written
* with 17 significant digits), runs one transient and makes its measures, each named with the point's tag.
* The flop is put in its state by a fast clock pulse first (no .ic); the nodes measured are read off the netlist
* itself, so a netlist extracted from layout (other node names) runs in the same deck.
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

* tockchar deck template -- arc kind: leakage of a flip-flop, one state of clock, data and output: the operating point.
* Cell {cell} (a flip-flop: clock {clock_pin}, data {data_pin}, output {output_pin}), corner {corner}, state {when}.
* The state's latches are bistable, so the operating point is found from .nodeset values: every node of the cell as
* the state's transient (templates/flop_leakage.sp) left it. The currents of a settling transient are not used: its
* internal nodes charge through subthreshold currents for microseconds, and its integration noise is of the order of
* the leakage itself.
* Prints (<tag>): i_vpwr, i_vpb, i_vgnd, i_vnb, i_vclk, i_vd (each source's current: ngspice's sign, into the source's
* + node) and v_out (the output's level).
* gmin is lowered so that the solver's own conductances do not swamp currents of 1e-14 A.
.option num_threads=1
.option gmin=1e-18
.temp {temperature}
{model_includes}
{cell_subckt}
VPWR vpwr 0 {voltage}
VGND vgnd 0 0
VPB vpb 0 {voltage}
VNB vnb 0 0
VCLK clk 0 {v_clk}
VD d 0 {v_d}
XDUT {dut_pins} {cell}
CLOAD out 0 {load_farad}
{nodesets}
.control
op
{prints}
rusage
.endc
.end

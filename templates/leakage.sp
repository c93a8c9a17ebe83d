* tockchar deck template -- arc kind: leakage, one input state.
* Cell {cell}, state {when}, corner {corner}.
* Measures (averaged over a quiet window after the operating point settles):
*   i_vpwr, i_vpb, i_vgnd, i_vnb  supply currents (ngspice's sign: into the source's + node)
*   i_in_<pin>                    each input source's current (the sky130 cards have igcmod=0 igbmod=0: no gate current)
*   v_<pin>                       each output's level, for the truth table
* Leakage is the total power delivered into the cell: VPWR*I_VPWR + VPB*I_VPB + sum of V_in*I_in (each into the cell).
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
{input_sources}
XDUT {dut_pins} {cell}
.tran 0.1n 10n
.measure tran i_vpwr AVG i(VPWR) FROM=5n TO=10n
.measure tran i_vpb AVG i(VPB) FROM=5n TO=10n
.measure tran i_vgnd AVG i(VGND) FROM=5n TO=10n
.measure tran i_vnb AVG i(VNB) FROM=5n TO=10n
{output_measures}
.end

* tockchar deck template -- arc kind: input pin capacitance, rise and fall.
* Cell {cell}, input pin {related_pin}, corner {corner}; the output carries {total_output_net_capacitance} (library unit).
* Measures:
*   q_in_rise  charge the ideal input source delivers from the start of the rising ramp until the cell has settled
*   q_in_fall  the same over the falling ramp
* rise_capacitance = -q_in_rise / {voltage} V; fall_capacitance = q_in_fall / {voltage} V (ngspice's i(VIN) flows into the source's + node).
.option num_threads=1
.temp {temperature}
{model_includes}
{cell_subckt}
VPWR vpwr 0 {voltage}
VGND vgnd 0 0
VPB vpb 0 {voltage}
VNB vnb 0 0
VIN in 0 PWL(0 0 {t_rise_start} 0 {t_rise_end} {voltage} {t_fall_start} {voltage} {t_fall_end} 0)
{side_inputs}
XDUT {dut_pins} {cell}
CLOAD out 0 {load_farad}
.tran 1p {t_stop} 0 {t_max_step}
.measure tran q_in_rise INTEG i(VIN) FROM={t_rise_start} TO={t_fall_start}
.measure tran q_in_fall INTEG i(VIN) FROM={t_fall_start} TO={t_stop}
.end

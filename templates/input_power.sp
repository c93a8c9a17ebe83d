* tockchar deck template -- arc kind: input-pin energy, one input toggled under a side state that holds the output.
* Cell {cell}, input {related_pin} under {side_state}, output {pin} held and loaded by {total_output_net_capacitance}
* (library unit), corner {corner}.
* The .control block runs one transient for each input slew (templates/input_power_point.sp): the input rises, settles,
* falls and settles; each point's measures are named with its tag:
*   q_vpwr_in_rise_<tag>, q_vpb_in_rise_<tag>   charge into VPWR and VPB (ngspice's sign) over the rising edge's window
*   q_vpwr_in_fall_<tag>, q_vpb_in_fall_<tag>   the same over the falling edge's window
*   qt_vpwr_in_rise_<tag>, qt_vpb_in_rise_<tag>, qt_vpwr_in_fall_<tag>, qt_vpb_in_fall_<tag>
*                                               the same over the last sixth of each window (must be negligible)
*   out_min_<tag>, out_max_<tag>                the output's extremes (the reader requires it held at its rail)
* rusage prints ngspice's own analysis time, which make bench adds up.
.option num_threads=1
.temp {temperature}
{model_includes}
{cell_subckt}
VPWR vpwr 0 {voltage}
VGND vgnd 0 0
VPB vpb 0 {voltage}
VNB vnb 0 0
* ideal ramps; each point sets its own timing with alter
VIN in 0 PULSE(0 {voltage} {t_rise_start} {t_ramp_rise} {t_ramp_fall} 1e-9 1)
{side_inputs}
XDUT {dut_pins} {cell}
CLOAD out 0 {load_farad}
.control
{slew_points}
rusage
.endc
.end

* tockchar deck template -- arc kind: combinational delay and output slew, both input edges, one input slew, a sweep of loads.
* Cell {cell}, arc {related_pin} -> {pin}, corner {corner}, input_net_transition = {input_net_transition} (library time unit).
* The .control block runs one transient for each load point (templates/combinational_delay_point.sp): it sets the
* load and the input's timing, runs the transient and makes the point's measures, each named with the point's tag:
*   delay_in_rise_<tag>   input crossing {input_threshold_pct_rise}% rising  -> output crossing its threshold (edge {out_edge_after_rise})
*   slew_in_rise_<tag>    output slew between the slew thresholds on that edge
*   delay_in_fall_<tag>   input crossing {input_threshold_pct_fall}% falling -> output crossing its threshold (edge {out_edge_after_fall})
*   slew_in_fall_<tag>    output slew between the slew thresholds on that edge
*   level_before_fall_<tag>, level_at_end_<tag>   the output at the end of each settle window (the reader checks the rail)
*   q_vpwr_in_rise_<tag>, q_vpb_in_rise_<tag>     charge into VPWR and VPB (ngspice's sign) from the start of the rising ramp
*                                                 to the end of its settle window
*   q_vpwr_in_fall_<tag>, q_vpb_in_fall_<tag>     the same for the falling edge
*   qt_vpwr_in_rise_<tag>, qt_vpb_in_rise_<tag>,  the same over the last sixth of each settle window (the reader requires it
*   qt_vpwr_in_fall_<tag>, qt_vpb_in_fall_<tag>   to be negligible: the window held the whole edge)
*   eq_..._<k>_<tag>                              the probe alone: the same charges from each ramp's start to fixed offsets
*                                                 (deck::energy_probe_offsets), which give the energy's settling time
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
CLOAD out 0 1e-15
.control
{load_points}
rusage
.endc
.end

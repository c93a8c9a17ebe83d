* tockchar deck template -- arc kind: combinational delay and output slew, both input edges.
* Cell {cell}, arc {related_pin} -> {pin}, corner {corner}.
* input_net_transition = {input_net_transition} (library time unit), total_output_net_capacitance = {total_output_net_capacitance} (library capacitance unit).
* Measures:
*   delay_in_rise  input crossing {input_threshold_pct_rise}% rising  -> output crossing its threshold (edge {out_edge_after_rise})
*   slew_in_rise   output slew between the slew thresholds on that edge
*   delay_in_fall  input crossing {input_threshold_pct_fall}% falling -> output crossing its threshold (edge {out_edge_after_fall})
*   slew_in_fall   output slew between the slew thresholds on that edge
.option num_threads=1
.temp {temperature}
{model_includes}
{cell_subckt}
VPWR vpwr 0 {voltage}
VGND vgnd 0 0
VPB vpb 0 {voltage}
VNB vnb 0 0
* ideal ramp: rises {t_rise_start}..{t_rise_end}, falls {t_fall_start}..{t_fall_end} (s)
VIN in 0 PWL(0 0 {t_rise_start} 0 {t_rise_end} {voltage} {t_fall_start} {voltage} {t_fall_end} 0)
{side_inputs}
XDUT {dut_pins} {cell}
CLOAD out 0 {load_farad}
.tran 1p {t_stop} 0 {t_max_step}
.measure tran delay_in_rise TRIG v(in) VAL={v_in_rise} RISE=1 TARG v(out) VAL={v_out_after_rise} {out_edge_after_rise}=1
.measure tran slew_in_rise TRIG v(out) VAL={v_slew_start_after_rise} {out_edge_after_rise}=1 TARG v(out) VAL={v_slew_end_after_rise} {out_edge_after_rise}=1
.measure tran delay_in_fall TRIG v(in) VAL={v_in_fall} FALL=1 TARG v(out) VAL={v_out_after_fall} {out_edge_after_fall}=1
.measure tran slew_in_fall TRIG v(out) VAL={v_slew_start_after_fall} {out_edge_after_fall}=1 TARG v(out) VAL={v_slew_end_after_fall} {out_edge_after_fall}=1
.end

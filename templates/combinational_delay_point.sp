* point {tag}: total_output_net_capacitance = {total_output_net_capacitance}; input rises {t_rise_start} + {t_ramp_rise}, falls at {t_fall_start} + {t_ramp_fall}, settled by {t_stop} (s)
alter CLOAD = {load_farad}
alter @VIN[pulse] = [ 0 {voltage} {t_rise_start} {t_ramp_rise} {t_ramp_fall} {t_high} 1 ]
tran {t_max_step} {t_tran_stop} 0 {t_max_step}
meas tran delay_in_rise_{tag} TRIG v(in) VAL={v_in_rise} RISE=1 TARG v(out) VAL={v_out_after_rise} {out_edge_after_rise}=1
meas tran slew_in_rise_{tag} TRIG v(out) VAL={v_slew_start_after_rise} {out_edge_after_rise}=1 TARG v(out) VAL={v_slew_end_after_rise} {out_edge_after_rise}=1
meas tran delay_in_fall_{tag} TRIG v(in) VAL={v_in_fall} FALL=1 TARG v(out) VAL={v_out_after_fall} {out_edge_after_fall}=1
meas tran slew_in_fall_{tag} TRIG v(out) VAL={v_slew_start_after_fall} {out_edge_after_fall}=1 TARG v(out) VAL={v_slew_end_after_fall} {out_edge_after_fall}=1
meas tran level_before_fall_{tag} FIND v(out) AT={t_fall_start}
meas tran level_at_end_{tag} FIND v(out) AT={t_stop}
{energy_measures}{energy_probe_measures}
* point {tag}: input_net_transition = {input_net_transition}; input rises {t_rise_start} + {t_ramp_rise}, falls at {t_fall_start} + {t_ramp_fall}, settled by {t_stop} (s)
alter @VIN[pulse] = [ 0 {voltage} {t_rise_start} {t_ramp_rise} {t_ramp_fall} {t_high} 1 ]
tran {t_max_step} {t_tran_stop} 0 {t_max_step}
meas tran q_vpwr_in_rise_{tag} INTEG i(VPWR) FROM={t_rise_start} TO={t_fall_start}
meas tran q_vpb_in_rise_{tag} INTEG i(VPB) FROM={t_rise_start} TO={t_fall_start}
meas tran q_vpwr_in_fall_{tag} INTEG i(VPWR) FROM={t_fall_start} TO={t_stop}
meas tran q_vpb_in_fall_{tag} INTEG i(VPB) FROM={t_fall_start} TO={t_stop}
meas tran qt_vpwr_in_rise_{tag} INTEG i(VPWR) FROM={t_tail_rise} TO={t_fall_start}
meas tran qt_vpb_in_rise_{tag} INTEG i(VPB) FROM={t_tail_rise} TO={t_fall_start}
meas tran qt_vpwr_in_fall_{tag} INTEG i(VPWR) FROM={t_tail_fall} TO={t_stop}
meas tran qt_vpb_in_fall_{tag} INTEG i(VPB) FROM={t_tail_fall} TO={t_stop}
meas tran out_min_{tag} MIN v(out) FROM=0 TO={t_stop}
meas tran out_max_{tag} MAX v(out) FROM=0 TO={t_stop}

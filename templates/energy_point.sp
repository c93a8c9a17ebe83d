* energy measures of point {tag}: each supply's charge over each input edge's window, and over its last sixth
meas tran q_vpwr_in_rise_{tag} INTEG i(VPWR) FROM={t_rise_start} TO={t_fall_start}
meas tran q_vpb_in_rise_{tag} INTEG i(VPB) FROM={t_rise_start} TO={t_fall_start}
meas tran q_vpwr_in_fall_{tag} INTEG i(VPWR) FROM={t_fall_start} TO={t_stop}
meas tran q_vpb_in_fall_{tag} INTEG i(VPB) FROM={t_fall_start} TO={t_stop}
meas tran qt_vpwr_in_rise_{tag} INTEG i(VPWR) FROM={t_tail_rise} TO={t_fall_start}
meas tran qt_vpb_in_rise_{tag} INTEG i(VPB) FROM={t_tail_rise} TO={t_fall_start}
meas tran qt_vpwr_in_fall_{tag} INTEG i(VPWR) FROM={t_tail_fall} TO={t_stop}
meas tran qt_vpb_in_fall_{tag} INTEG i(VPB) FROM={t_tail_fall} TO={t_stop}

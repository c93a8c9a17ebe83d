* point {tag}: {point_comment}
alter CLOAD = {load_farad}
alter @VCLK[pwl] = [ {clk_pwl} ]
alter @VD[pwl] = [ {d_pwl} ]
{pre_tran}tran {t_max_step} {t_stop} 0 {t_max_step}
{measures}

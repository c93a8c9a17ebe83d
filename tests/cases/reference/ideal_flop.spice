* An ideal positive-edge flip-flop in the pin order of the kit's flops, for
* the sequential reference's own tests (not a cell of the project): ngspice's
* XSPICE d_dff between threshold bridges at 0.9 V (50 % of 1.8 V), both
* bridges with the same 1 ps delay, so D is sampled exactly when CLK crosses
* 0.9 V: its setup and hold times are 0 (to the time step), any clock pulse
* that reaches the rails is wide enough, and Q's 20-80 % transition is 0.6
* times the output bridge's 40 ps ramp, 24 ps. The supply pins carry nothing.
.subckt ideal_flop CLK D VGND VNB VPB VPWR Q
aadc [CLK D] [dclk dd] ideal_flop_adc
.model ideal_flop_adc adc_bridge(in_low=0.9 in_high=0.9 rise_delay=1e-12 fall_delay=1e-12)
aff dd dclk dnull dnull dq dqb ideal_flop_dff
.model ideal_flop_dff d_dff(clk_delay=50e-12 set_delay=1e-12 reset_delay=1e-12 ic=0 rise_delay=1e-12 fall_delay=1e-12)
adac [dq] [Q] ideal_flop_dac
.model ideal_flop_dac dac_bridge(out_low=0 out_high=1.8 t_rise=40e-12 t_fall=40e-12)
.ends

* tockchar test deck: two transients of a comparator closing an RC loop
* What it is for: the trap of a swept (.control) deck whose transient stops
* early. Shaped like templates/combinational_delay.sp: one transient a point,
* each point setting its timing with alter, running tran and making its
* charge measures named as deck::energy_measure_names(<tag>) gives them, then
* rusage. The circuit is timestep_abort.sp's; VPWR and VPB are 0 V ammeters
* in the loop (not supplies) so the names match the product's.
*   point l0: v(th) rises to 0.5 V, v(c) reaches it at ~1.26 ns and ngspice 45
*     prints "Timestep too small; time = 1.26015e-09 ..." and "tran
*     simulation(s) aborted", then makes every measure anyway: each INTEG
*     window that runs past the stop prints a finite value with no failure
*     message, either cut at the stop ("to= 1.26015e-09") or 0 with "from= nan".
*   point l1: v(th) rises to 1.5 V, which v(c) never reaches: it completes.
* ngspice exits 0, so only the log's stop lines show that l0 is wrong.
.option num_threads=1
.temp 25
VTH th 0 PULSE(-1 0.5 0.5n 0.1n 0.1n 10n 20n)
B1 out 0 V = v(c) < v(th) ? 1 : 0
VPWR out o2 0
R2 o2 c 1k
C1 c cb 1p
VPB cb 0 0
.control
* point l0: stops at ~1.26 ns; the rise window ends at 2 ns, the fall window and both tails lie wholly past the stop
alter @VTH[pulse] = [ -1 0.5 0.5n 0.1n 0.1n 10n 20n ]
tran 1p 3n 0 1p
meas tran q_vpwr_in_rise_l0 INTEG i(VPWR) FROM=0.5n TO=2n
meas tran q_vpb_in_rise_l0 INTEG i(VPB) FROM=0.5n TO=2n
meas tran q_vpwr_in_fall_l0 INTEG i(VPWR) FROM=2n TO=2.5n
meas tran q_vpb_in_fall_l0 INTEG i(VPB) FROM=2n TO=2.5n
meas tran qt_vpwr_in_rise_l0 INTEG i(VPWR) FROM=1.75n TO=2n
meas tran qt_vpb_in_rise_l0 INTEG i(VPB) FROM=1.75n TO=2n
meas tran qt_vpwr_in_fall_l0 INTEG i(VPWR) FROM=2.4n TO=2.5n
meas tran qt_vpb_in_fall_l0 INTEG i(VPB) FROM=2.4n TO=2.5n
* point l1: completes
alter @VTH[pulse] = [ -1 1.5 0.5n 0.1n 0.1n 10n 20n ]
tran 1p 3n 0 1p
meas tran q_vpwr_in_rise_l1 INTEG i(VPWR) FROM=0.5n TO=2n
meas tran q_vpb_in_rise_l1 INTEG i(VPB) FROM=0.5n TO=2n
meas tran q_vpwr_in_fall_l1 INTEG i(VPWR) FROM=2n TO=2.5n
meas tran q_vpb_in_fall_l1 INTEG i(VPB) FROM=2n TO=2.5n
meas tran qt_vpwr_in_rise_l1 INTEG i(VPWR) FROM=1.75n TO=2n
meas tran qt_vpb_in_rise_l1 INTEG i(VPB) FROM=1.75n TO=2n
meas tran qt_vpwr_in_fall_l1 INTEG i(VPWR) FROM=2.4n TO=2.5n
meas tran qt_vpb_in_fall_l1 INTEG i(VPB) FROM=2.4n TO=2.5n
rusage
.endc
.end

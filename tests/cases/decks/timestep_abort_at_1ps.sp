* tockchar test deck: a glitch-latched comparator loop
* What it is for: a transient whose stop depends on the max step, so that a
* rerun at 0.97 times the step passes. B2 latches l high only if a time point
* lands inside a 0.2 ps window (0.9932 ns to 0.9934 ns); once latched, B1 and
* the RC loop chatter as in timestep_abort.sp and ngspice 45 stops with
* "Timestep too small" then "run simulation(s) aborted" (exit 1). Measured:
* stops at max step 1 ps, 0.99 ps and 1.03 ps; passes at 0.97 ps and
* 0.9409 ps (10 runs of 10 each), where no time point falls in the window, so
* the latch never sets (lmax = 0, q_all = 0).
* The tests rewrite the .tran line below for each scaled step.
.option num_threads=1
.temp 25
B2 l 0 V = (v(l) > 0.5 || (time > 0.9932n && time < 0.9934n)) ? 1 : 0
B1 out 0 V = (v(c) < 0.5 && v(l) > 0.5) ? 1 : 0
Vx out o2 0
R2 o2 c 1k
C1 c 0 1p
.tran 1p 3n 0 1p
.measure tran q_all INTEG i(Vx) FROM=0 TO=2.5n
.measure tran lmax MAX v(l) FROM=0 TO=2.5n
.end

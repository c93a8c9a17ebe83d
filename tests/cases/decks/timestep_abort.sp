* tockchar test deck: a comparator with no hysteresis closing an RC loop
* What it is for: a transient that ngspice 45 stops early at every max step
* tried between 0.02 ps and 100 ps. v(th) ramps from -1 V to 0.5 V at 0.5 ns;
* when v(c) reaches it (t ~ 1.26 ns) B1 flips on every time point, so the step
* is cut to nothing and ngspice prints
*   "doAnalyses: TRAN:  Timestep too small; time = 1.26015e-09, ..."
*   "run simulation(s) aborted"
* and exits 1 (about 0.02 s). The step retry (run/step_retry) cannot rescue it:
* at 0.97 ps and 0.9409 ps it stops at the same place, so its reader must
* reject it. Max steps of 0.03 ps and below make ngspice hang instead: the
* tests only scale the step by 0.97^k.
* The measure is there because batch mode runs nothing without one ("no
* simulations run!"); its window runs past the stop.
* The first line (the title, which ngspice echoes) must not name any of the
* reader's failure words.
.option num_threads=1
.temp 25
VTH th 0 PULSE(-1 0.5 0.5n 0.1n 0.1n 10n 20n)
B1 out 0 V = v(c) < v(th) ? 1 : 0
Vx out o2 0
R2 o2 c 1k
C1 c 0 1p
.tran 1p 3n 0 1p
.measure tran q_across INTEG i(Vx) FROM=0.5n TO=2n
.end

* tockchar test deck: a transient that cannot converge.
* A 100 V edge with 1 ps rise drives a diode of emission coefficient 0.1 into
* a 1 mOhm load; with reltol=1e-12 and itl4=1 ngspice 45 cuts the time step
* below its floor at once and prints "Timestep too small" then
* "simulation(s) aborted" (exit status 1, well under a second).
.option num_threads=1
.temp 25
.option itl4=1 reltol=1e-12
V1 in 0 PULSE(0 100 1n 1p 1p 5n 10n)
D1 in out dstiff
R1 out 0 0.001
C1 out 0 1p
.model dstiff D(IS=1e-14 N=0.1 RS=0)
.tran 1p 4n
.measure tran vmax max v(out)
.end

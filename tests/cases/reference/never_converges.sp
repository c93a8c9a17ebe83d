* tockchar reference test deck: a transient that cannot converge.
* A 100 V step with a 1 ps edge into a diode of emission coefficient 0.1 and
* a 1 mOhm load, with reltol=1e-12 and itl4=1: ngspice 45 cuts the time step
* below its floor at once, prints "Timestep too small" and
* "simulation(s) aborted", and exits non-zero.
.option num_threads=1
.temp 25
.option itl4=1 reltol=1e-12
v1 in 0 PWL(0 0 1n 0 1.001n 100)
d1 in out dstiff
r1 out 0 0.001
c1 out 0 1p
.model dstiff D(IS=1e-14 N=0.1 RS=0)
.tran 1p 4n
.measure tran vmax MAX v(out)
.end

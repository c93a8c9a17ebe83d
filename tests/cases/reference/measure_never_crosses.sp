* tockchar reference test deck: a measure of a crossing that never happens.
* An RC low-pass driven to 1.8 V can never reach 2.5 V, so ngspice 45 prints
* "Error: measure  never_crosses  trig(TARG) : out of interval" and
* ".measure tran never_crosses ... failed!", and still exits 0. The other
* measure succeeds, so only the failed one can make the run throw.
.option num_threads=1
.temp 25
v1 in 0 PWL(0 0 1n 0 1.01n 1.8)
r1 in out 1k
c1 out 0 10f
.tran 1p 4n
.measure tran vmax MAX v(out)
.measure tran never_crosses TRIG v(in) VAL=0.9 RISE=1 TARG v(out) VAL=2.5 RISE=1
.end

* tockchar test deck: an RC low-pass driven by one pulse; every measure succeeds.
* Used by the run-stage tests (cache, pool) and as the passing case of the
* measure-stage tests. Needs no kit models.
.option num_threads=1
.temp 25
V1 in 0 PULSE(0 1.8 1n 10p 10p 5n 10n)
R1 in out 1k
C1 out 0 10f
.tran 1p 4n
.measure tran cell_rise trig v(in) val=0.9 rise=1 targ v(out) val=0.9 rise=1
.measure tran vmax max v(out)
.end

* tockchar test deck: runs cleanly but measures only cell_rise; the test
* expects cell_fall as well, which this deck never asks for, so the value is
* missing from the log (exit status 0, no error printed).
.option num_threads=1
.temp 25
V1 in 0 PULSE(0 1.8 1n 10p 10p 5n 10n)
R1 in out 1k
C1 out 0 10f
.tran 1p 4n
.measure tran cell_rise trig v(in) val=0.9 rise=1 targ v(out) val=0.9 rise=1
.end

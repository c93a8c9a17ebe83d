* tockchar test deck: a measure whose trigger never happens.
* The input rises once in the 4 ns window, so "rise=5" is out of interval:
* ngspice 45 prints "Error: measure  cell_rise_late  trig(TRIG) : out of
* interval" and " .measure tran cell_rise_late ... failed!" and still exits 0.
.option num_threads=1
.temp 25
V1 in 0 PULSE(0 1.8 1n 10p 10p 5n 10n)
R1 in out 1k
C1 out 0 10f
.tran 1p 4n
.measure tran vmax max v(out)
.measure tran cell_rise_late trig v(in) val=0.9 rise=5 targ v(out) val=0.9 rise=5
.end

* tockchar test deck: names a diode model that is never defined.
* ngspice 45 prints "could not find a valid modelname" and
* "Simulation interrupted due to error!" and exits with status 1.
.option num_threads=1
.temp 25
V1 in 0 DC 1
R1 in a 1k
D1 a 0 no_such_model
.tran 1p 1n
.measure tran vmax max v(a)
.end

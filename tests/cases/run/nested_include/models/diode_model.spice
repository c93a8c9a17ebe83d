* tockchar test model file: the diode model, reached from ../outer.spice only.
.model dtest D(IS=1e-14 N=1.0 RS=10 CJO=1f)

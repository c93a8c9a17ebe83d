* tockchar test model file: the diode of section diode_a of sections.lib.
.model dtest D(IS=1e-14 N=1.0 RS=10 CJO=1f)

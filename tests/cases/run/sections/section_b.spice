* tockchar test model file: the diode of section diode_b of sections.lib.
.model dtest D(IS=1e-14 N=1.5 RS=10 CJO=1f)

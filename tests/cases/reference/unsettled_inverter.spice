* The switch inverter of switch_inverter.spice, plus a load on VPWR that
* never settles within the reference's window: a current of 1 uA per volt of
* node m, where m follows A through a 100 ns RC (the input pays for the RC,
* the supply for the current).
.subckt slowinv A VGND VNB VPB VPWR Y
S1 VPWR Y VGND A swup
S2 Y VGND A VGND swdown
Rslow A m 100k
Cslow m VGND 1p
Gslow VPWR VGND m VGND 1e-6
.model swup SW(VT=-0.9 VH=0 RON=1k ROFF=1e15)
.model swdown SW(VT=0.9 VH=0 RON=1k ROFF=1e15)
.ends slowinv

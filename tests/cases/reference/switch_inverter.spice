* A hand-checkable "inverter" for the reference's energy meter: two ideal
* voltage-controlled switches (1 kOhm on, 1e15 Ohm off) and no device
* capacitance, so the supply delivers exactly C_L V^2 on the output's rising
* edge and nothing on its falling edge. The pull-up closes when A < V/2, the
* pull-down when A > V/2 (V = 1.8). VPB and VNB are left unconnected.
.subckt swinv A VGND VNB VPB VPWR Y
S1 VPWR Y VGND A swup
S2 Y VGND A VGND swdown
.model swup SW(VT=-0.9 VH=0 RON=1k ROFF=1e15)
.model swdown SW(VT=0.9 VH=0 RON=1k ROFF=1e15)
.ends swinv

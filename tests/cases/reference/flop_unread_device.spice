* A flop-shaped subcircuit holding a device kind the sequential reference's
* node reader does not read (a B source): internal_nodes must refuse it.
.subckt flop_unread_device CLK D VGND VNB VPB VPWR Q
XM1 n1 CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
B1 Q 0 V=v(n1)
.ends flop_unread_device

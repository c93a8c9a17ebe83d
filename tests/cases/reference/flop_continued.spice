* A subcircuit whose device lines continue on '+' lines: internal_nodes
* must join them (n2 is named on a continuation line only).
.subckt flop_continued CLK D VGND VNB VPB VPWR Q
XM1 n1 CLK VGND VNB
+ sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XM2 Q n1
+ n2 VNB sky130_fd_pr__nfet_01v8
+ w = 0.42 l = 0.15
C1 n2 VGND 1f
.ends flop_continued

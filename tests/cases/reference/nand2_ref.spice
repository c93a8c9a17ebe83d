* The reference tests' own 2-input NAND (the sizes of sky130_fd_sc_hd__nand2_1),
* written apart from cells/nand2.spice: two pfet_01v8_hvt w=1 l=0.15 in
* parallel from Y to VPWR, two nfet_01v8 w=0.65 l=0.15 in series, A's next to Y.
.subckt nand2_ref A B VGND VNB VPB VPWR Y
XPA Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XPB Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XNA Y A nmid VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XNB nmid B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends nand2_ref

* tockchar cell nand2: a 2-input NAND with the device sizes of sky130_fd_sc_hd__nand2_1.
* Widths and lengths in um (the sky130 models set .option scale=1.0u).
* Pull-down: A's nfet next to Y, B's nfet next to VGND, joined at node nmid.
.subckt nand2 A B VGND VNB VPB VPWR Y
XMN0 Y A nmid VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN1 nmid B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XMP1 Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ends nand2

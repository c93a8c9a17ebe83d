* tockchar cell nor2: a 2-input NOR with the device sizes of sky130_fd_sc_hd__nor2_1.
* Widths and lengths in um (the sky130 models set .option scale=1.0u).
* Pull-up: A's pfet next to VPWR, B's pfet next to Y, joined at node pmid.
.subckt nor2 A B VGND VNB VPB VPWR Y
XMN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN1 Y B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP0 pmid A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XMP1 Y B pmid VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ends nor2

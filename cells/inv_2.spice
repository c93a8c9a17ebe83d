* tockchar cell inv_2: an inverter with the device sizes of sky130_fd_sc_hd__inv_2.
* Widths and lengths in um (the sky130 models set .option scale=1.0u).
.subckt inv_2 A VGND VNB VPB VPWR Y
XMN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XMP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ends inv_2

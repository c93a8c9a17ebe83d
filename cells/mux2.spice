* tockchar cell mux2: a 2-input multiplexer with the device sizes of sky130_fd_sc_hd__mux2_1.
* Widths and lengths in um (the sky130 models set .option scale=1.0u).
* S_N = !S; A0 drives the internal node X_N through a pull-up gated by S and a
* pull-down gated by S_N, A1 through a pull-up gated by S_N and a pull-down
* gated by S; X = !X_N.
.subckt mux2 A0 A1 S VGND VNB VPB VPWR X
XMN0 S_N S VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP0 S_N S VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMN1 a0_n S_N VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN2 X_N A0 a0_n VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP1 a0_p S VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMP2 X_N A0 a0_p VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMN3 a1_n S VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN4 X_N A1 a1_n VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP3 a1_p S_N VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMP4 X_N A1 a1_p VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMN5 X X_N VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP5 X X_N VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ends mux2

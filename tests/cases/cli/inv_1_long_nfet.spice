* tockchar test case: inv_1 with its nfet's channel length doubled (l=0.30), unlike the kit's layout of
* sky130_fd_sc_hd__inv_1, which the twin gate must refuse.
.subckt inv_1 A VGND VNB VPB VPWR Y
XMN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.30
XMP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ends inv_1

* inv_1 with pin A listed twice on its .subckt line (tests/unit/kit/inputs_test.cpp):
* read_subckts refuses it at that line, and characterise writes nothing.
.subckt inv_1 A A VGND VNB VPB VPWR Y
XMN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ends inv_1

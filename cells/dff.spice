* tockchar cell dff: a rising-edge master-slave D flip-flop with the devices of sky130_fd_sc_hd__dfxtp_1.
* Widths and lengths in um (the sky130 models set .option scale=1.0u).
* Nodes (the kit netlist's names in brackets):
*   clkn   CLK inverted                                   [a_27_47#]
*   clkp   clkn inverted, the buffered clock              [a_193_47#]
*   db     D inverted, the master's input                 [a_381_47#]
*   m      master latch node: transparent while CLK is low [a_466_413#]
*   mb     m inverted, the master's output                [a_634_159#]
*   m_pu   master keeper's pull-up middle                 [a_561_413#]
*   m_pd   master keeper's pull-down middle               [a_592_47#]
*   s      slave latch node: transparent while CLK is high [a_891_413#]
*   sb     s inverted, drives the output inverter         [a_1059_315#]
*   s_pu   slave keeper's pull-up middle                  [a_975_413#]
*   s_pd   slave keeper's pull-down middle                [a_1017_47#]
* The pass-gate and keeper nfets are sky130_fd_pr__special_nfet_01v8, as in the kit.
.subckt dff CLK D VGND VNB VPB VPWR Q
* Clock buffer: clkn = !CLK, clkp = CLK
XMN18 clkn CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP19 clkn CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XMN16 VGND clkn clkp VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP20 VPWR clkn clkp VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
* Input inverter: db = !D
XMN21 VGND D db VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP5 VPWR D db VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* Master pass gate db -> m, on while CLK is low
XMN17 db clkn m VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XMP4 db clkp m VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* Master inverter: mb = !m
XMN7 VGND m mb VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
XMP6 VPWR m mb VPB sky130_fd_pr__pfet_01v8_hvt w=0.75 l=0.15
* Master keeper: m = !mb, clocked, on while CLK is high
XMP10 m_pu mb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMP2 m clkn m_pu VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMN14 m_pd mb VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN15 m clkp m_pd VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
* Slave pass gate mb -> s, on while CLK is high
XMN13 mb clkp s VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XMP3 mb clkn s VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* Slave inverter: sb = !s
XMN1 sb s VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP9 sb s VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
* Slave keeper: s = !sb, clocked, on while CLK is low
XMP22 s_pu sb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMP0 s clkp s_pu VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMN8 s_pd sb VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN12 s clkn s_pd VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
* Output inverter: Q = !sb
XMP11 VPWR sb Q VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XMN23 VGND sb Q VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends dff

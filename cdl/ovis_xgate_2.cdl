* X-gate x2, written by hand from the paper's Fig. 2(b) and ovis/cells/xgate.toml; never derived from layout.
* Y = !(C1 & (C0 | CIN)). Series devices listed from the rail side.
* 2 copies (fingers) of each network, suffix _0.._1; each copy has its own series nodes.
.subckt ovis_xgate_2 C0 C1 CIN Y VPWR VGND VPB VNB
* pull-up: C1 || (C0 then CIN)
XMP0_0 Y C1 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XMP1_0 pu2_0 C0 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XMP2_0 Y CIN pu2_0 VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XMP0_1 Y C1 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XMP1_1 pu2_1 C0 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XMP2_1 Y CIN pu2_1 VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
* pull-down: C1 from the rail, then (C0 || CIN) to the output
XMN0_0 pd1_0 C1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN1_0 Y C0 pd1_0 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN2_0 Y CIN pd1_0 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN0_1 pd1_1 C1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN1_1 Y C0 pd1_1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN2_1 Y CIN pd1_1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends ovis_xgate_2

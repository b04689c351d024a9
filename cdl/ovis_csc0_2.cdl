* CS-C0 x2, written by hand from the paper's Fig. 2(a) and ovis/cells/csc0.toml; never derived from layout.
* Y = !(C0 | (C1 & CIN)). Series devices listed from the rail side.
* 2 copies (fingers) of each network, suffix _0.._1; each copy has its own series node.
.subckt ovis_csc0_2 C0 C1 CIN Y VPWR VGND VPB VNB
XMP0_0 Y C1 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XMP1_0 pu2_0 C0 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XMP2_0 Y CIN pu2_0 VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XMN0_0 Y C0 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN1_0 pd2_0 C1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN2_0 Y CIN pd2_0 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP0_1 Y C1 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XMP1_1 pu2_1 C0 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XMP2_1 Y CIN pu2_1 VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XMN0_1 Y C0 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN1_1 pd2_1 C1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN2_1 Y CIN pd2_1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends ovis_csc0_2

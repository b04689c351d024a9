* Complementary X-gate x2, written by hand from the paper's Fig. 10 and ovis/cells/xgatec.toml; never derived from layout.
* Y = !(G | (P & CI)). Series devices listed from the rail side.
* 2 copies (fingers) of each network, suffix _0.._1; each copy has its own series nodes.
.subckt ovis_xgatec_2 G P CI Y VPWR VGND VPB VNB
* pull-up: G from the rail, then (P || CI) to the output
XMP0_0 pu1_0 G VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XMP1_0 Y P pu1_0 VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XMP2_0 Y CI pu1_0 VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XMP0_1 pu1_1 G VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XMP1_1 Y P pu1_1 VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XMP2_1 Y CI pu1_1 VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
* pull-down: G || (P then CI)
XMN0_0 Y G VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN1_0 pd2_0 P VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN2_0 Y CI pd2_0 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN0_1 Y G VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN1_1 pd2_1 P VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN2_1 Y CI pd2_1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends ovis_xgatec_2

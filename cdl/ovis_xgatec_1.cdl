* Complementary X-gate x1, written by hand from the paper's Fig. 10 and ovis/cells/xgatec.toml; never derived from layout.
* Y = !(G | (P & CI)). Series devices listed from the rail side.
.subckt ovis_xgatec_1 G P CI Y VPWR VGND VPB VNB
* pull-up: G from the rail, then (P || CI) to the output: pu1 is the node the branches share
XMP0 pu1 G VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XMP1 Y P pu1 VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XMP2 Y CI pu1 VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
* pull-down: G || (P then CI)
XMN0 Y G VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN1 pd2 P VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN2 Y CI pd2 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends ovis_xgatec_1

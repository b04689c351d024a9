* X-gate x1, written by hand from the paper's Fig. 2(b) and ovis/cells/xgate.toml; never derived from layout.
* Y = !(C1 & (C0 | CIN)). Series devices listed from the rail side.
.subckt ovis_xgate_1 C0 C1 CIN Y VPWR VGND VPB VNB
* pull-up: C1 || (C0 then CIN)
XMP0 Y C1 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XMP1 pu2 C0 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XMP2 Y CIN pu2 VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
* pull-down: C1 from the rail, then (C0 || CIN) to the output: pd1 is the node the branches share
XMN0 pd1 C1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN1 Y C0 pd1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN2 Y CIN pd1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends ovis_xgate_1

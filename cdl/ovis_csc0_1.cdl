* CS-C0 x1, written by hand from the paper's Fig. 2(a); never derived from layout.
* Y = !(C0 | (C1 & CIN)). Series devices listed from the rail side.
.subckt ovis_csc0_1 C0 C1 CIN Y VPWR VGND VPB VNB
* pull-up branch 1: C1
XMP0 Y C1 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
* pull-up branch 2: C0 then CIN
XMP1 pu2 C0 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XMP2 Y CIN pu2 VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
* pull-down branch 1: C0
XMN0 Y C0 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
* pull-down branch 2: C1 then CIN
XMN1 pd2 C1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN2 Y CIN pd2 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends ovis_csc0_1

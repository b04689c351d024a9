* AND2 test case x1, written by hand from tests/cases/descriptions/and2case.toml; never derived from layout.
* Y = A & B: a NAND2 stage drives N, an inverter stage drives Y. Series devices listed from the rail side.
.subckt ovis_and2case_1 A B Y VPWR VGND VPB VNB
* stage N pull-up: A || B
XMP0 N A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XMP1 N B VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
* stage N pull-down: B then A
XMN0 pd1 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN1 N A pd1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
* stage Y: inverter of N
XMP2 Y N VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XMN2 Y N VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends ovis_and2case_1

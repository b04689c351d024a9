* Mirror full adder x2, written by hand from Neve et al. (TVLSI 2004, Section V-A) and
* ovis/cells/fa.toml; never derived from layout. 32 transistors.
* COUT = (A & B) | (CIN & (A | B)), SUM = (A ^ B) ^ CIN. Series devices listed from the rail side.
* Widths: reports/sizing_fa.md. The mirrors keep their x1 widths at every drive; only the output
* inverters scale, drawn as 2 copies (fingers) each, suffix _0.._1.
.subckt ovis_fa_2 A B CIN COUT SUM VPWR VGND VPB VNB
* carry mirror, pull-up: (A || B) then CIN, in parallel with A then B
XMP0 pc1 A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.4 l=0.15
XMP1 pc1 B VPWR VPB sky130_fd_pr__pfet_01v8 w=1.4 l=0.15
XMP2 COUT_N CIN pc1 VPB sky130_fd_pr__pfet_01v8 w=1.4 l=0.15
XMP3 pc2 A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.4 l=0.15
XMP4 COUT_N B pc2 VPB sky130_fd_pr__pfet_01v8 w=1.4 l=0.15
* carry mirror, pull-down: the same with nfets
XMN0 nc1 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN1 nc1 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN2 COUT_N CIN nc1 VNB sky130_fd_pr__nfet_01v8 w=1.0 l=0.15
XMN3 nc2 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN4 COUT_N B nc2 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
* sum mirror, pull-up: (A || B || CIN) then COUT_N, in parallel with A then B then CIN
XMP5 ps1 A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.65 l=0.15
XMP6 ps1 B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.65 l=0.15
XMP7 ps1 CIN VPWR VPB sky130_fd_pr__pfet_01v8 w=0.65 l=0.15
XMP8 SUM_N COUT_N ps1 VPB sky130_fd_pr__pfet_01v8 w=0.65 l=0.15
XMP9 ps2 A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XMP10 ps3 B ps2 VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XMP11 SUM_N CIN ps3 VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
* sum mirror, pull-down: the same with nfets
XMN5 ns1 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN6 ns1 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN7 ns1 CIN VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN8 SUM_N COUT_N ns1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN9 ns2 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN10 ns3 B ns2 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN11 SUM_N CIN ns3 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
* output inverters
XMP12_0 COUT COUT_N VPWR VPB sky130_fd_pr__pfet_01v8 w=1.4 l=0.15
XMN12_0 COUT COUT_N VGND VNB sky130_fd_pr__nfet_01v8 w=1.0 l=0.15
XMP12_1 COUT COUT_N VPWR VPB sky130_fd_pr__pfet_01v8 w=1.4 l=0.15
XMN12_1 COUT COUT_N VGND VNB sky130_fd_pr__nfet_01v8 w=1.0 l=0.15
XMP13_0 SUM SUM_N VPWR VPB sky130_fd_pr__pfet_01v8 w=1.4 l=0.15
XMN13_0 SUM SUM_N VGND VNB sky130_fd_pr__nfet_01v8 w=1.0 l=0.15
XMP13_1 SUM SUM_N VPWR VPB sky130_fd_pr__pfet_01v8 w=1.4 l=0.15
XMN13_1 SUM SUM_N VGND VNB sky130_fd_pr__nfet_01v8 w=1.0 l=0.15
.ends ovis_fa_2

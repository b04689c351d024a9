* A hand-written o21ai, Y = !((A1 | A2) & B1), for the characterizer's
* worst-of-states test: B1 toggles Y under three side states (A1 only, A2
* only, both), which differ in strength. A2's devices are narrower than A1's.
.subckt o21ai_stand_in A1 A2 B1 Y VPWR VGND VPB VNB
XP1 p1 A1 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XP2 Y A2 p1 VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XP3 Y B1 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XN3 Y B1 n1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN1 n1 A1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN2 n1 A2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
C1 n1 VGND 1f
C2 p1 VGND 1f
.ends o21ai_stand_in

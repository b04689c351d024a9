# fa — datasheet (ovis_fa_1, ovis_fa_2, ovis_fa_4)

28-transistor mirror full adder, SUM = A ^ B ^ CIN, COUT = majority(A, B, CIN)

Function: `COUT = (A & B) | (CIN & (A | B))`, `SUM = (A ^ B) ^ CIN`

## Logic

- **No input is excluded:** on all 8 input vectors each of its 4 stages has exactly one network conducting and the cell gives `COUT = (A & B) | (CIN & (A | B))`, `SUM = (A ^ B) ^ CIN` (switch level on the description, stage by stage, when it is read; cdl/ovis_fa_1.cdl, cdl/ovis_fa_2.cdl, cdl/ovis_fa_4.cdl match the description device by device), so its Verilog model and Liberty need no exclusion (the Liberty holds leakage for 8 of 8 input states).
- **A complete full adder:** on all 8 vectors it computes the kit's fa functions `COUT = (A&B) | (A&CIN) | (B&CIN)`, `SUM = (A&!B&!CIN) | (!A&B&!CIN) | (!A&!B&CIN) | (A&B&CIN)` with pins A -> A, B -> B, CIN -> CIN, COUT -> COUT, SUM -> SUM.

## Devices

From the hand-written schematics (cdl/), W and L in um.

### ovis_fa_1

| device | model | gate | drain | source | W | L |
| --- | --- | --- | --- | --- | --- | --- |
| XMP0 | sky130_fd_pr__pfet_01v8 | A | pc1 | VPWR | 1.4 | 0.15 |
| XMP1 | sky130_fd_pr__pfet_01v8 | B | pc1 | VPWR | 1.4 | 0.15 |
| XMP2 | sky130_fd_pr__pfet_01v8 | CIN | COUT_N | pc1 | 1.4 | 0.15 |
| XMP3 | sky130_fd_pr__pfet_01v8 | A | pc2 | VPWR | 1.4 | 0.15 |
| XMP4 | sky130_fd_pr__pfet_01v8 | B | COUT_N | pc2 | 1.4 | 0.15 |
| XMN0 | sky130_fd_pr__nfet_01v8 | A | nc1 | VGND | 0.65 | 0.15 |
| XMN1 | sky130_fd_pr__nfet_01v8 | B | nc1 | VGND | 0.65 | 0.15 |
| XMN2 | sky130_fd_pr__nfet_01v8 | CIN | COUT_N | nc1 | 1 | 0.15 |
| XMN3 | sky130_fd_pr__nfet_01v8 | A | nc2 | VGND | 0.65 | 0.15 |
| XMN4 | sky130_fd_pr__nfet_01v8 | B | COUT_N | nc2 | 0.65 | 0.15 |
| XMP5 | sky130_fd_pr__pfet_01v8 | A | ps1 | VPWR | 0.65 | 0.15 |
| XMP6 | sky130_fd_pr__pfet_01v8 | B | ps1 | VPWR | 0.65 | 0.15 |
| XMP7 | sky130_fd_pr__pfet_01v8 | CIN | ps1 | VPWR | 0.65 | 0.15 |
| XMP8 | sky130_fd_pr__pfet_01v8 | COUT_N | SUM_N | ps1 | 0.65 | 0.15 |
| XMP9 | sky130_fd_pr__pfet_01v8 | A | ps2 | VPWR | 1 | 0.15 |
| XMP10 | sky130_fd_pr__pfet_01v8 | B | ps3 | ps2 | 1 | 0.15 |
| XMP11 | sky130_fd_pr__pfet_01v8 | CIN | SUM_N | ps3 | 1 | 0.15 |
| XMN5 | sky130_fd_pr__nfet_01v8 | A | ns1 | VGND | 0.65 | 0.15 |
| XMN6 | sky130_fd_pr__nfet_01v8 | B | ns1 | VGND | 0.65 | 0.15 |
| XMN7 | sky130_fd_pr__nfet_01v8 | CIN | ns1 | VGND | 0.65 | 0.15 |
| XMN8 | sky130_fd_pr__nfet_01v8 | COUT_N | SUM_N | ns1 | 0.65 | 0.15 |
| XMN9 | sky130_fd_pr__nfet_01v8 | A | ns2 | VGND | 0.65 | 0.15 |
| XMN10 | sky130_fd_pr__nfet_01v8 | B | ns3 | ns2 | 0.65 | 0.15 |
| XMN11 | sky130_fd_pr__nfet_01v8 | CIN | SUM_N | ns3 | 0.65 | 0.15 |
| XMP12 | sky130_fd_pr__pfet_01v8 | COUT_N | COUT | VPWR | 1.4 | 0.15 |
| XMN12 | sky130_fd_pr__nfet_01v8 | COUT_N | COUT | VGND | 1 | 0.15 |
| XMP13 | sky130_fd_pr__pfet_01v8 | SUM_N | SUM | VPWR | 1.4 | 0.15 |
| XMN13 | sky130_fd_pr__nfet_01v8 | SUM_N | SUM | VGND | 1 | 0.15 |

### ovis_fa_2

| device | model | gate | drain | source | W | L |
| --- | --- | --- | --- | --- | --- | --- |
| XMP0 | sky130_fd_pr__pfet_01v8 | A | pc1 | VPWR | 1.4 | 0.15 |
| XMP1 | sky130_fd_pr__pfet_01v8 | B | pc1 | VPWR | 1.4 | 0.15 |
| XMP2 | sky130_fd_pr__pfet_01v8 | CIN | COUT_N | pc1 | 1.4 | 0.15 |
| XMP3 | sky130_fd_pr__pfet_01v8 | A | pc2 | VPWR | 1.4 | 0.15 |
| XMP4 | sky130_fd_pr__pfet_01v8 | B | COUT_N | pc2 | 1.4 | 0.15 |
| XMN0 | sky130_fd_pr__nfet_01v8 | A | nc1 | VGND | 0.65 | 0.15 |
| XMN1 | sky130_fd_pr__nfet_01v8 | B | nc1 | VGND | 0.65 | 0.15 |
| XMN2 | sky130_fd_pr__nfet_01v8 | CIN | COUT_N | nc1 | 1 | 0.15 |
| XMN3 | sky130_fd_pr__nfet_01v8 | A | nc2 | VGND | 0.65 | 0.15 |
| XMN4 | sky130_fd_pr__nfet_01v8 | B | COUT_N | nc2 | 0.65 | 0.15 |
| XMP5 | sky130_fd_pr__pfet_01v8 | A | ps1 | VPWR | 0.65 | 0.15 |
| XMP6 | sky130_fd_pr__pfet_01v8 | B | ps1 | VPWR | 0.65 | 0.15 |
| XMP7 | sky130_fd_pr__pfet_01v8 | CIN | ps1 | VPWR | 0.65 | 0.15 |
| XMP8 | sky130_fd_pr__pfet_01v8 | COUT_N | SUM_N | ps1 | 0.65 | 0.15 |
| XMP9 | sky130_fd_pr__pfet_01v8 | A | ps2 | VPWR | 1 | 0.15 |
| XMP10 | sky130_fd_pr__pfet_01v8 | B | ps3 | ps2 | 1 | 0.15 |
| XMP11 | sky130_fd_pr__pfet_01v8 | CIN | SUM_N | ps3 | 1 | 0.15 |
| XMN5 | sky130_fd_pr__nfet_01v8 | A | ns1 | VGND | 0.65 | 0.15 |
| XMN6 | sky130_fd_pr__nfet_01v8 | B | ns1 | VGND | 0.65 | 0.15 |
| XMN7 | sky130_fd_pr__nfet_01v8 | CIN | ns1 | VGND | 0.65 | 0.15 |
| XMN8 | sky130_fd_pr__nfet_01v8 | COUT_N | SUM_N | ns1 | 0.65 | 0.15 |
| XMN9 | sky130_fd_pr__nfet_01v8 | A | ns2 | VGND | 0.65 | 0.15 |
| XMN10 | sky130_fd_pr__nfet_01v8 | B | ns3 | ns2 | 0.65 | 0.15 |
| XMN11 | sky130_fd_pr__nfet_01v8 | CIN | SUM_N | ns3 | 0.65 | 0.15 |
| XMP12_0 | sky130_fd_pr__pfet_01v8 | COUT_N | COUT | VPWR | 1.4 | 0.15 |
| XMN12_0 | sky130_fd_pr__nfet_01v8 | COUT_N | COUT | VGND | 1 | 0.15 |
| XMP12_1 | sky130_fd_pr__pfet_01v8 | COUT_N | COUT | VPWR | 1.4 | 0.15 |
| XMN12_1 | sky130_fd_pr__nfet_01v8 | COUT_N | COUT | VGND | 1 | 0.15 |
| XMP13_0 | sky130_fd_pr__pfet_01v8 | SUM_N | SUM | VPWR | 1.4 | 0.15 |
| XMN13_0 | sky130_fd_pr__nfet_01v8 | SUM_N | SUM | VGND | 1 | 0.15 |
| XMP13_1 | sky130_fd_pr__pfet_01v8 | SUM_N | SUM | VPWR | 1.4 | 0.15 |
| XMN13_1 | sky130_fd_pr__nfet_01v8 | SUM_N | SUM | VGND | 1 | 0.15 |

### ovis_fa_4

| device | model | gate | drain | source | W | L |
| --- | --- | --- | --- | --- | --- | --- |
| XMP0 | sky130_fd_pr__pfet_01v8 | A | pc1 | VPWR | 1.4 | 0.15 |
| XMP1 | sky130_fd_pr__pfet_01v8 | B | pc1 | VPWR | 1.4 | 0.15 |
| XMP2 | sky130_fd_pr__pfet_01v8 | CIN | COUT_N | pc1 | 1.4 | 0.15 |
| XMP3 | sky130_fd_pr__pfet_01v8 | A | pc2 | VPWR | 1.4 | 0.15 |
| XMP4 | sky130_fd_pr__pfet_01v8 | B | COUT_N | pc2 | 1.4 | 0.15 |
| XMN0 | sky130_fd_pr__nfet_01v8 | A | nc1 | VGND | 0.65 | 0.15 |
| XMN1 | sky130_fd_pr__nfet_01v8 | B | nc1 | VGND | 0.65 | 0.15 |
| XMN2 | sky130_fd_pr__nfet_01v8 | CIN | COUT_N | nc1 | 1 | 0.15 |
| XMN3 | sky130_fd_pr__nfet_01v8 | A | nc2 | VGND | 0.65 | 0.15 |
| XMN4 | sky130_fd_pr__nfet_01v8 | B | COUT_N | nc2 | 0.65 | 0.15 |
| XMP5 | sky130_fd_pr__pfet_01v8 | A | ps1 | VPWR | 0.65 | 0.15 |
| XMP6 | sky130_fd_pr__pfet_01v8 | B | ps1 | VPWR | 0.65 | 0.15 |
| XMP7 | sky130_fd_pr__pfet_01v8 | CIN | ps1 | VPWR | 0.65 | 0.15 |
| XMP8 | sky130_fd_pr__pfet_01v8 | COUT_N | SUM_N | ps1 | 0.65 | 0.15 |
| XMP9 | sky130_fd_pr__pfet_01v8 | A | ps2 | VPWR | 1 | 0.15 |
| XMP10 | sky130_fd_pr__pfet_01v8 | B | ps3 | ps2 | 1 | 0.15 |
| XMP11 | sky130_fd_pr__pfet_01v8 | CIN | SUM_N | ps3 | 1 | 0.15 |
| XMN5 | sky130_fd_pr__nfet_01v8 | A | ns1 | VGND | 0.65 | 0.15 |
| XMN6 | sky130_fd_pr__nfet_01v8 | B | ns1 | VGND | 0.65 | 0.15 |
| XMN7 | sky130_fd_pr__nfet_01v8 | CIN | ns1 | VGND | 0.65 | 0.15 |
| XMN8 | sky130_fd_pr__nfet_01v8 | COUT_N | SUM_N | ns1 | 0.65 | 0.15 |
| XMN9 | sky130_fd_pr__nfet_01v8 | A | ns2 | VGND | 0.65 | 0.15 |
| XMN10 | sky130_fd_pr__nfet_01v8 | B | ns3 | ns2 | 0.65 | 0.15 |
| XMN11 | sky130_fd_pr__nfet_01v8 | CIN | SUM_N | ns3 | 0.65 | 0.15 |
| XMP12_0 | sky130_fd_pr__pfet_01v8 | COUT_N | COUT | VPWR | 1.4 | 0.15 |
| XMN12_0 | sky130_fd_pr__nfet_01v8 | COUT_N | COUT | VGND | 1 | 0.15 |
| XMP12_1 | sky130_fd_pr__pfet_01v8 | COUT_N | COUT | VPWR | 1.4 | 0.15 |
| XMN12_1 | sky130_fd_pr__nfet_01v8 | COUT_N | COUT | VGND | 1 | 0.15 |
| XMP12_2 | sky130_fd_pr__pfet_01v8 | COUT_N | COUT | VPWR | 1.4 | 0.15 |
| XMN12_2 | sky130_fd_pr__nfet_01v8 | COUT_N | COUT | VGND | 1 | 0.15 |
| XMP12_3 | sky130_fd_pr__pfet_01v8 | COUT_N | COUT | VPWR | 1.4 | 0.15 |
| XMN12_3 | sky130_fd_pr__nfet_01v8 | COUT_N | COUT | VGND | 1 | 0.15 |
| XMP13_0 | sky130_fd_pr__pfet_01v8 | SUM_N | SUM | VPWR | 1.4 | 0.15 |
| XMN13_0 | sky130_fd_pr__nfet_01v8 | SUM_N | SUM | VGND | 1 | 0.15 |
| XMP13_1 | sky130_fd_pr__pfet_01v8 | SUM_N | SUM | VPWR | 1.4 | 0.15 |
| XMN13_1 | sky130_fd_pr__nfet_01v8 | SUM_N | SUM | VGND | 1 | 0.15 |
| XMP13_2 | sky130_fd_pr__pfet_01v8 | SUM_N | SUM | VPWR | 1.4 | 0.15 |
| XMN13_2 | sky130_fd_pr__nfet_01v8 | SUM_N | SUM | VGND | 1 | 0.15 |
| XMP13_3 | sky130_fd_pr__pfet_01v8 | SUM_N | SUM | VPWR | 1.4 | 0.15 |
| XMN13_3 | sky130_fd_pr__nfet_01v8 | SUM_N | SUM | VGND | 1 | 0.15 |

## Figures

From our Liberty at input slew 0.05 ns and, for each drive, the load of the kit comparison (reports/compare_kit.md): the FO4 load of the kit cell of that drive (4 x the largest `capacitance` of its input pins, kit tt_025C_1v80 Liberty), the same load at every corner. Leakage: cell_leakage_power, the average over the legal input states. Energy: internal energy of an output rise plus a fall on the worst arc, plus the load's C*VDD^2.

### ovis_fa_1 at tt_025C_1v80

Load 0.026916 pF (FO4 of sky130_fd_sc_hd__fa_1). Area 47.5456 um^2, leakage 1.093 nW, energy per output rise + fall 0.27603 pJ.

Worst over the arcs: cell_rise 0.4364 ns, cell_fall 0.4471 ns, rise_transition 0.2198 ns, fall_transition 0.1405 ns.

| arc | cell_rise ns | cell_fall ns | rise_transition ns | fall_transition ns |
| --- | --- | --- | --- | --- |
| COUT<-A | 0.2956 | 0.2893 | 0.2198 | 0.1195 |
| COUT<-B | 0.2995 | 0.2778 | 0.2165 | 0.1246 |
| COUT<-CIN | 0.2720 | 0.2685 | 0.2198 | 0.1258 |
| SUM<-A negative_unate | 0.4364 | 0.4471 | 0.2062 | 0.1405 |
| SUM<-A positive_unate | 0.2817 | 0.3802 | 0.2062 | 0.1300 |
| SUM<-B negative_unate | 0.4168 | 0.4435 | 0.2043 | 0.1399 |
| SUM<-B positive_unate | 0.2779 | 0.3654 | 0.2071 | 0.1300 |
| SUM<-CIN negative_unate | 0.4059 | 0.4349 | 0.2068 | 0.1320 |
| SUM<-CIN positive_unate | 0.2761 | 0.3499 | 0.2062 | 0.1381 |

| pin | capacitance pF | rise_capacitance pF | fall_capacitance pF | measured at |
| --- | --- | --- | --- | --- |
| A | 0.013644 | 0.013680 | 0.013607 | slew 0.122474 ns, load 0.0063473 pF, !B&!CIN |
| B | 0.014138 | 0.014118 | 0.014158 | slew 0.122474 ns, load 0.0063473 pF, !A&!CIN |
| CIN | 0.010420 | 0.010390 | 0.010451 | slew 0.122474 ns, load 0.0063473 pF, !A&!B |

### ovis_fa_1 at ss_100C_1v60

Load 0.026916 pF (FO4 of sky130_fd_sc_hd__fa_1). Area 47.5456 um^2, leakage 6.386 nW, energy per output rise + fall 0.22084 pJ.

Worst over the arcs: cell_rise 0.5995 ns, cell_fall 0.6691 ns, rise_transition 0.2760 ns, fall_transition 0.2022 ns.

| arc | cell_rise ns | cell_fall ns | rise_transition ns | fall_transition ns |
| --- | --- | --- | --- | --- |
| COUT<-A | 0.4247 | 0.4004 | 0.2760 | 0.1710 |
| COUT<-B | 0.4302 | 0.3880 | 0.2744 | 0.1787 |
| COUT<-CIN | 0.3791 | 0.3743 | 0.2757 | 0.1803 |
| SUM<-A negative_unate | 0.5995 | 0.6659 | 0.2612 | 0.2022 |
| SUM<-A positive_unate | 0.4130 | 0.5377 | 0.2645 | 0.1868 |
| SUM<-B negative_unate | 0.5821 | 0.6691 | 0.2595 | 0.2017 |
| SUM<-B positive_unate | 0.4059 | 0.5178 | 0.2658 | 0.1866 |
| SUM<-CIN negative_unate | 0.5567 | 0.6405 | 0.2615 | 0.1885 |
| SUM<-CIN positive_unate | 0.4006 | 0.4961 | 0.2645 | 0.1996 |

| pin | capacitance pF | rise_capacitance pF | fall_capacitance pF | measured at |
| --- | --- | --- | --- | --- |
| A | 0.013465 | 0.013526 | 0.013405 | slew 0.122474 ns, load 0.0063473 pF, !B&!CIN |
| B | 0.014048 | 0.014028 | 0.014068 | slew 0.122474 ns, load 0.0063473 pF, !A&!CIN |
| CIN | 0.010322 | 0.010289 | 0.010355 | slew 0.122474 ns, load 0.0063473 pF, !A&!B |

### ovis_fa_2 at tt_025C_1v80

Load 0.030816 pF (FO4 of sky130_fd_sc_hd__fa_2). Area 50.0480 um^2, leakage 1.659 nW, energy per output rise + fall 0.33188 pJ.

Worst over the arcs: cell_rise 0.4637 ns, cell_fall 0.5178 ns, rise_transition 0.1397 ns, fall_transition 0.1259 ns.

| arc | cell_rise ns | cell_fall ns | rise_transition ns | fall_transition ns |
| --- | --- | --- | --- | --- |
| COUT<-A | 0.2638 | 0.2921 | 0.1377 | 0.0921 |
| COUT<-B | 0.2681 | 0.2810 | 0.1378 | 0.0962 |
| COUT<-CIN | 0.2340 | 0.2719 | 0.1369 | 0.0976 |
| SUM<-A negative_unate | 0.4637 | 0.5158 | 0.1362 | 0.1259 |
| SUM<-A positive_unate | 0.2697 | 0.4258 | 0.1392 | 0.1152 |
| SUM<-B negative_unate | 0.4493 | 0.5178 | 0.1360 | 0.1251 |
| SUM<-B positive_unate | 0.2659 | 0.4113 | 0.1397 | 0.1134 |
| SUM<-CIN negative_unate | 0.4339 | 0.5065 | 0.1356 | 0.1171 |
| SUM<-CIN positive_unate | 0.2646 | 0.3976 | 0.1390 | 0.1204 |

| pin | capacitance pF | rise_capacitance pF | fall_capacitance pF | measured at |
| --- | --- | --- | --- | --- |
| A | 0.013801 | 0.013860 | 0.013742 | slew 0.122474 ns, load 0.0063473 pF, !B&!CIN |
| B | 0.013904 | 0.013921 | 0.013888 | slew 0.122474 ns, load 0.0063473 pF, !A&!CIN |
| CIN | 0.010429 | 0.010403 | 0.010454 | slew 0.122474 ns, load 0.0063473 pF, !A&!B |

### ovis_fa_2 at ss_100C_1v60

Load 0.030816 pF (FO4 of sky130_fd_sc_hd__fa_2). Area 50.0480 um^2, leakage 9.264 nW, energy per output rise + fall 0.26543 pJ.

Worst over the arcs: cell_rise 0.6488 ns, cell_fall 0.7832 ns, rise_transition 0.1866 ns, fall_transition 0.1783 ns.

| arc | cell_rise ns | cell_fall ns | rise_transition ns | fall_transition ns |
| --- | --- | --- | --- | --- |
| COUT<-A | 0.3931 | 0.4027 | 0.1811 | 0.1288 |
| COUT<-B | 0.3992 | 0.3896 | 0.1811 | 0.1360 |
| COUT<-CIN | 0.3392 | 0.3761 | 0.1773 | 0.1380 |
| SUM<-A negative_unate | 0.6488 | 0.7787 | 0.1783 | 0.1783 |
| SUM<-A positive_unate | 0.4117 | 0.6040 | 0.1855 | 0.1617 |
| SUM<-B negative_unate | 0.6367 | 0.7832 | 0.1779 | 0.1777 |
| SUM<-B positive_unate | 0.4046 | 0.5811 | 0.1866 | 0.1595 |
| SUM<-CIN negative_unate | 0.6066 | 0.7483 | 0.1769 | 0.1637 |
| SUM<-CIN positive_unate | 0.4003 | 0.5614 | 0.1853 | 0.1721 |

| pin | capacitance pF | rise_capacitance pF | fall_capacitance pF | measured at |
| --- | --- | --- | --- | --- |
| A | 0.013682 | 0.013706 | 0.013657 | slew 0.122474 ns, load 0.0063473 pF, !B&!CIN |
| B | 0.013829 | 0.013830 | 0.013828 | slew 0.122474 ns, load 0.0063473 pF, !A&!CIN |
| CIN | 0.010327 | 0.010296 | 0.010357 | slew 0.122474 ns, load 0.0063473 pF, !A&!B |

### ovis_fa_4 at tt_025C_1v80

Load 0.030800 pF (FO4 of sky130_fd_sc_hd__fa_4). Area 60.0576 um^2, leakage 2.792 nW, energy per output rise + fall 0.41441 pJ.

Worst over the arcs: cell_rise 0.5861 ns, cell_fall 0.6866 ns, rise_transition 0.1101 ns, fall_transition 0.1289 ns.

| arc | cell_rise ns | cell_fall ns | rise_transition ns | fall_transition ns |
| --- | --- | --- | --- | --- |
| COUT<-A | 0.2748 | 0.3337 | 0.1018 | 0.0845 |
| COUT<-B | 0.2796 | 0.3211 | 0.1017 | 0.0870 |
| COUT<-CIN | 0.2378 | 0.3143 | 0.0975 | 0.0884 |
| SUM<-A negative_unate | 0.5861 | 0.6828 | 0.1050 | 0.1289 |
| SUM<-A positive_unate | 0.3011 | 0.5349 | 0.1100 | 0.1231 |
| SUM<-B negative_unate | 0.5757 | 0.6866 | 0.1049 | 0.1281 |
| SUM<-B positive_unate | 0.2974 | 0.5180 | 0.1101 | 0.1196 |
| SUM<-CIN negative_unate | 0.5574 | 0.6700 | 0.1048 | 0.1236 |
| SUM<-CIN positive_unate | 0.2965 | 0.5058 | 0.1093 | 0.1245 |

| pin | capacitance pF | rise_capacitance pF | fall_capacitance pF | measured at |
| --- | --- | --- | --- | --- |
| A | 0.013769 | 0.013836 | 0.013701 | slew 0.122474 ns, load 0.0063473 pF, !B&!CIN |
| B | 0.013942 | 0.013947 | 0.013938 | slew 0.122474 ns, load 0.0063473 pF, !A&!CIN |
| CIN | 0.010409 | 0.010379 | 0.010439 | slew 0.122474 ns, load 0.0063473 pF, !A&!B |

### ovis_fa_4 at ss_100C_1v60

Load 0.030800 pF (FO4 of sky130_fd_sc_hd__fa_4). Area 60.0576 um^2, leakage 15.03 nW, energy per output rise + fall 0.32833 pJ.

Worst over the arcs: cell_rise 0.8235 ns, cell_fall 1.0404 ns, rise_transition 0.1567 ns, fall_transition 0.1811 ns.

| arc | cell_rise ns | cell_fall ns | rise_transition ns | fall_transition ns |
| --- | --- | --- | --- | --- |
| COUT<-A | 0.4184 | 0.4586 | 0.1419 | 0.1157 |
| COUT<-B | 0.4251 | 0.4439 | 0.1419 | 0.1211 |
| COUT<-CIN | 0.3542 | 0.4328 | 0.1339 | 0.1233 |
| SUM<-A negative_unate | 0.8235 | 1.0348 | 0.1448 | 0.1811 |
| SUM<-A positive_unate | 0.4712 | 0.7606 | 0.1561 | 0.1699 |
| SUM<-B negative_unate | 0.8156 | 1.0404 | 0.1442 | 0.1806 |
| SUM<-B positive_unate | 0.4644 | 0.7297 | 0.1567 | 0.1646 |
| SUM<-CIN negative_unate | 0.7826 | 0.9902 | 0.1431 | 0.1704 |
| SUM<-CIN positive_unate | 0.4606 | 0.7115 | 0.1555 | 0.1763 |

| pin | capacitance pF | rise_capacitance pF | fall_capacitance pF | measured at |
| --- | --- | --- | --- | --- |
| A | 0.013651 | 0.013679 | 0.013623 | slew 0.122474 ns, load 0.0063473 pF, !B&!CIN |
| B | 0.013862 | 0.013822 | 0.013901 | slew 0.122474 ns, load 0.0063473 pF, !A&!CIN |
| CIN | 0.010322 | 0.010282 | 0.010361 | slew 0.122474 ns, load 0.0063473 pF, !A&!B |

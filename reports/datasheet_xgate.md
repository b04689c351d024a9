# xgate — datasheet (ovis_xgate_1, ovis_xgate_2, ovis_xgate_4)

X-gate (OAI21 form of CS-C0), Y = !(C1 & (C0 | CIN))

Function: `Y = !(C1 & (C0 | CIN))`

## Logic

- **No input is excluded:** on all 8 input vectors exactly one network conducts and Y is `!(C1 & (C0 | CIN))` (switch level on cdl/ovis_xgate_1.cdl, cdl/ovis_xgate_2.cdl, cdl/ovis_xgate_4.cdl), so its Verilog model and Liberty need no exclusion (the Liberty holds leakage for 8 of 8 input states).
- **Equals ovis_csc0 on its legal vectors:** on the 6 vectors where `C0 & !C1` does not hold, it computes the same Y as ovis_csc0 (`!(C0 | (C1 & CIN))`).
- **A complete OAI21:** on all 8 vectors it computes the kit's o21ai function `Y = (!A1&!A2) | (!B1)` with pins C1 -> B1, CIN -> A2, C0 -> A1.

## Devices

From the hand-written schematics (cdl/), W and L in um.

### ovis_xgate_1

| device | model | gate | drain | source | W | L |
| --- | --- | --- | --- | --- | --- | --- |
| XMP0 | sky130_fd_pr__pfet_01v8 | C1 | Y | VPWR | 1 | 0.15 |
| XMP1 | sky130_fd_pr__pfet_01v8 | C0 | pu2 | VPWR | 1 | 0.15 |
| XMP2 | sky130_fd_pr__pfet_01v8 | CIN | Y | pu2 | 1 | 0.15 |
| XMN0 | sky130_fd_pr__nfet_01v8 | C1 | pd1 | VGND | 0.65 | 0.15 |
| XMN1 | sky130_fd_pr__nfet_01v8 | C0 | Y | pd1 | 0.65 | 0.15 |
| XMN2 | sky130_fd_pr__nfet_01v8 | CIN | Y | pd1 | 0.65 | 0.15 |

### ovis_xgate_2

| device | model | gate | drain | source | W | L |
| --- | --- | --- | --- | --- | --- | --- |
| XMP0_0 | sky130_fd_pr__pfet_01v8 | C1 | Y | VPWR | 1 | 0.15 |
| XMP1_0 | sky130_fd_pr__pfet_01v8 | C0 | pu2_0 | VPWR | 1 | 0.15 |
| XMP2_0 | sky130_fd_pr__pfet_01v8 | CIN | Y | pu2_0 | 1 | 0.15 |
| XMP0_1 | sky130_fd_pr__pfet_01v8 | C1 | Y | VPWR | 1 | 0.15 |
| XMP1_1 | sky130_fd_pr__pfet_01v8 | C0 | pu2_1 | VPWR | 1 | 0.15 |
| XMP2_1 | sky130_fd_pr__pfet_01v8 | CIN | Y | pu2_1 | 1 | 0.15 |
| XMN0_0 | sky130_fd_pr__nfet_01v8 | C1 | pd1_0 | VGND | 0.65 | 0.15 |
| XMN1_0 | sky130_fd_pr__nfet_01v8 | C0 | Y | pd1_0 | 0.65 | 0.15 |
| XMN2_0 | sky130_fd_pr__nfet_01v8 | CIN | Y | pd1_0 | 0.65 | 0.15 |
| XMN0_1 | sky130_fd_pr__nfet_01v8 | C1 | pd1_1 | VGND | 0.65 | 0.15 |
| XMN1_1 | sky130_fd_pr__nfet_01v8 | C0 | Y | pd1_1 | 0.65 | 0.15 |
| XMN2_1 | sky130_fd_pr__nfet_01v8 | CIN | Y | pd1_1 | 0.65 | 0.15 |

### ovis_xgate_4

| device | model | gate | drain | source | W | L |
| --- | --- | --- | --- | --- | --- | --- |
| XMP0_0 | sky130_fd_pr__pfet_01v8 | C1 | Y | VPWR | 1.335 | 0.15 |
| XMP1_0 | sky130_fd_pr__pfet_01v8 | C0 | pu2_0 | VPWR | 1.335 | 0.15 |
| XMP2_0 | sky130_fd_pr__pfet_01v8 | CIN | Y | pu2_0 | 1.335 | 0.15 |
| XMP0_1 | sky130_fd_pr__pfet_01v8 | C1 | Y | VPWR | 1.335 | 0.15 |
| XMP1_1 | sky130_fd_pr__pfet_01v8 | C0 | pu2_1 | VPWR | 1.335 | 0.15 |
| XMP2_1 | sky130_fd_pr__pfet_01v8 | CIN | Y | pu2_1 | 1.335 | 0.15 |
| XMP0_2 | sky130_fd_pr__pfet_01v8 | C1 | Y | VPWR | 1.335 | 0.15 |
| XMP1_2 | sky130_fd_pr__pfet_01v8 | C0 | pu2_2 | VPWR | 1.335 | 0.15 |
| XMP2_2 | sky130_fd_pr__pfet_01v8 | CIN | Y | pu2_2 | 1.335 | 0.15 |
| XMN0_0 | sky130_fd_pr__nfet_01v8 | C1 | pd1_0 | VGND | 0.865 | 0.15 |
| XMN1_0 | sky130_fd_pr__nfet_01v8 | C0 | Y | pd1_0 | 0.865 | 0.15 |
| XMN2_0 | sky130_fd_pr__nfet_01v8 | CIN | Y | pd1_0 | 0.865 | 0.15 |
| XMN0_1 | sky130_fd_pr__nfet_01v8 | C1 | pd1_1 | VGND | 0.865 | 0.15 |
| XMN1_1 | sky130_fd_pr__nfet_01v8 | C0 | Y | pd1_1 | 0.865 | 0.15 |
| XMN2_1 | sky130_fd_pr__nfet_01v8 | CIN | Y | pd1_1 | 0.865 | 0.15 |
| XMN0_2 | sky130_fd_pr__nfet_01v8 | C1 | pd1_2 | VGND | 0.865 | 0.15 |
| XMN1_2 | sky130_fd_pr__nfet_01v8 | C0 | Y | pd1_2 | 0.865 | 0.15 |
| XMN2_2 | sky130_fd_pr__nfet_01v8 | CIN | Y | pd1_2 | 0.865 | 0.15 |

## Figures

From our Liberty at input slew 0.05 ns and, for each drive, the load of the kit comparison (reports/compare_kit.md): the FO4 load of the kit cell of that drive (4 x the largest `capacitance` of its input pins, kit tt_025C_1v80 Liberty), the same load at every corner. Leakage: cell_leakage_power, the average over the legal input states. Energy: internal energy of an output rise plus a fall on the worst arc, plus the load's C*VDD^2.

### ovis_xgate_1 at tt_025C_1v80

Load 0.009836 pF (FO4 of sky130_fd_sc_hd__o21ai_1). Area 12.5120 um^2, leakage 0.2798 nW, energy per output rise + fall 0.05249 pJ.

Worst over the arcs: cell_rise 0.2032 ns, cell_fall 0.1210 ns, rise_transition 0.2319 ns, fall_transition 0.1135 ns.

| arc | cell_rise ns | cell_fall ns | rise_transition ns | fall_transition ns |
| --- | --- | --- | --- | --- |
| Y<-C0 | 0.2032 | 0.1111 | 0.2318 | 0.1134 |
| Y<-C1 | 0.1232 | 0.1210 | 0.1464 | 0.1135 |
| Y<-CIN | 0.1864 | 0.0981 | 0.2319 | 0.0993 |

| pin | capacitance pF | rise_capacitance pF | fall_capacitance pF | measured at |
| --- | --- | --- | --- | --- |
| C0 | 0.003093 | 0.003093 | 0.003093 | slew 0.122474 ns, load 0.0063473 pF, C1&!CIN |
| C1 | 0.003039 | 0.003052 | 0.003025 | slew 0.122474 ns, load 0.0063473 pF, !C0&CIN |
| CIN | 0.003418 | 0.003418 | 0.003418 | slew 0.122474 ns, load 0.0063473 pF, !C0&C1 |

### ovis_xgate_1 at ss_100C_1v60

Load 0.009836 pF (FO4 of sky130_fd_sc_hd__o21ai_1). Area 12.5120 um^2, leakage 1.659 nW, energy per output rise + fall 0.04251 pJ.

Worst over the arcs: cell_rise 0.2633 ns, cell_fall 0.1894 ns, rise_transition 0.3023 ns, fall_transition 0.1838 ns.

| arc | cell_rise ns | cell_fall ns | rise_transition ns | fall_transition ns |
| --- | --- | --- | --- | --- |
| Y<-C0 | 0.2633 | 0.1722 | 0.3021 | 0.1837 |
| Y<-C1 | 0.1518 | 0.1894 | 0.1859 | 0.1838 |
| Y<-CIN | 0.2407 | 0.1513 | 0.3023 | 0.1626 |

| pin | capacitance pF | rise_capacitance pF | fall_capacitance pF | measured at |
| --- | --- | --- | --- | --- |
| C0 | 0.003054 | 0.003056 | 0.003052 | slew 0.122474 ns, load 0.0063473 pF, C1&!CIN |
| C1 | 0.002991 | 0.003007 | 0.002975 | slew 0.122474 ns, load 0.0063473 pF, !C0&CIN |
| CIN | 0.003377 | 0.003377 | 0.003377 | slew 0.122474 ns, load 0.0063473 pF, !C0&C1 |

### ovis_xgate_2 at tt_025C_1v80

Load 0.019328 pF (FO4 of sky130_fd_sc_hd__o21ai_2). Area 20.0192 um^2, leakage 0.5596 nW, energy per output rise + fall 0.10626 pJ.

Worst over the arcs: cell_rise 0.2040 ns, cell_fall 0.1241 ns, rise_transition 0.2353 ns, fall_transition 0.1165 ns.

| arc | cell_rise ns | cell_fall ns | rise_transition ns | fall_transition ns |
| --- | --- | --- | --- | --- |
| Y<-C0 | 0.2040 | 0.1119 | 0.2352 | 0.1162 |
| Y<-C1 | 0.1261 | 0.1241 | 0.1531 | 0.1165 |
| Y<-CIN | 0.1888 | 0.1059 | 0.2353 | 0.1110 |

| pin | capacitance pF | rise_capacitance pF | fall_capacitance pF | measured at |
| --- | --- | --- | --- | --- |
| C0 | 0.007434 | 0.007447 | 0.007421 | slew 0.122474 ns, load 0.0063473 pF, C1&!CIN |
| C1 | 0.006181 | 0.006215 | 0.006148 | slew 0.122474 ns, load 0.0063473 pF, !C0&CIN |
| CIN | 0.007202 | 0.007208 | 0.007195 | slew 0.122474 ns, load 0.0063473 pF, !C0&C1 |

### ovis_xgate_2 at ss_100C_1v60

Load 0.019328 pF (FO4 of sky130_fd_sc_hd__o21ai_2). Area 20.0192 um^2, leakage 3.318 nW, energy per output rise + fall 0.08586 pJ.

Worst over the arcs: cell_rise 0.2639 ns, cell_fall 0.1936 ns, rise_transition 0.3063 ns, fall_transition 0.1877 ns.

| arc | cell_rise ns | cell_fall ns | rise_transition ns | fall_transition ns |
| --- | --- | --- | --- | --- |
| Y<-C0 | 0.2639 | 0.1733 | 0.3063 | 0.1876 |
| Y<-C1 | 0.1548 | 0.1936 | 0.1927 | 0.1877 |
| Y<-CIN | 0.2434 | 0.1608 | 0.3062 | 0.1763 |

| pin | capacitance pF | rise_capacitance pF | fall_capacitance pF | measured at |
| --- | --- | --- | --- | --- |
| C0 | 0.007361 | 0.007373 | 0.007348 | slew 0.122474 ns, load 0.0063473 pF, C1&!CIN |
| C1 | 0.006096 | 0.006115 | 0.006076 | slew 0.122474 ns, load 0.0063473 pF, !C0&CIN |
| CIN | 0.007123 | 0.007121 | 0.007124 | slew 0.122474 ns, load 0.0063473 pF, !C0&C1 |

### ovis_xgate_4 at tt_025C_1v80

Load 0.036576 pF (FO4 of sky130_fd_sc_hd__o21ai_4). Area 30.0288 um^2, leakage 0.9233 nW, energy per output rise + fall 0.19694 pJ.

Worst over the arcs: cell_rise 0.1885 ns, cell_fall 0.1191 ns, rise_transition 0.2163 ns, fall_transition 0.1108 ns.

| arc | cell_rise ns | cell_fall ns | rise_transition ns | fall_transition ns |
| --- | --- | --- | --- | --- |
| Y<-C0 | 0.1885 | 0.1048 | 0.2163 | 0.1088 |
| Y<-C1 | 0.1247 | 0.1191 | 0.1493 | 0.1108 |
| Y<-CIN | 0.1739 | 0.0923 | 0.2162 | 0.0938 |

| pin | capacitance pF | rise_capacitance pF | fall_capacitance pF | measured at |
| --- | --- | --- | --- | --- |
| C0 | 0.013424 | 0.013419 | 0.013429 | slew 0.122474 ns, load 0.0063473 pF, C1&!CIN |
| C1 | 0.012555 | 0.012607 | 0.012503 | slew 0.122474 ns, load 0.0063473 pF, !C0&CIN |
| CIN | 0.014476 | 0.014480 | 0.014473 | slew 0.122474 ns, load 0.0063473 pF, !C0&C1 |

### ovis_xgate_4 at ss_100C_1v60

Load 0.036576 pF (FO4 of sky130_fd_sc_hd__o21ai_4). Area 30.0288 um^2, leakage 5.03 nW, energy per output rise + fall 0.15903 pJ.

Worst over the arcs: cell_rise 0.2421 ns, cell_fall 0.1813 ns, rise_transition 0.2794 ns, fall_transition 0.1721 ns.

| arc | cell_rise ns | cell_fall ns | rise_transition ns | fall_transition ns |
| --- | --- | --- | --- | --- |
| Y<-C0 | 0.2421 | 0.1575 | 0.2792 | 0.1698 |
| Y<-C1 | 0.1515 | 0.1813 | 0.1853 | 0.1721 |
| Y<-CIN | 0.2229 | 0.1385 | 0.2794 | 0.1489 |

| pin | capacitance pF | rise_capacitance pF | fall_capacitance pF | measured at |
| --- | --- | --- | --- | --- |
| C0 | 0.013276 | 0.013290 | 0.013262 | slew 0.122474 ns, load 0.0063473 pF, C1&!CIN |
| C1 | 0.012382 | 0.012429 | 0.012335 | slew 0.122474 ns, load 0.0063473 pF, !C0&CIN |
| CIN | 0.014305 | 0.014319 | 0.014291 | slew 0.122474 ns, load 0.0063473 pF, !C0&C1 |

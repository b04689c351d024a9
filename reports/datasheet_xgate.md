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

Load 0.009836 pF (FO4 of sky130_fd_sc_hd__o21ai_1). Area 12.5120 um^2, leakage 0.2798 nW, energy per output rise + fall 0.05236 pJ.

Worst over the arcs: cell_rise 0.2029 ns, cell_fall 0.1210 ns, rise_transition 0.2313 ns, fall_transition 0.1134 ns.

| arc | cell_rise ns | cell_fall ns | rise_transition ns | fall_transition ns |
| --- | --- | --- | --- | --- |
| Y<-C0 | 0.2029 | 0.1111 | 0.2313 | 0.1134 |
| Y<-C1 | 0.1235 | 0.1210 | 0.1465 | 0.1134 |
| Y<-CIN | 0.1862 | 0.0981 | 0.2313 | 0.0994 |

| pin | capacitance pF | rise_capacitance pF | fall_capacitance pF | measured at |
| --- | --- | --- | --- | --- |
| C0 | 0.003085 | 0.003090 | 0.003079 | slew 0.122474 ns, load 0.0063473 pF, C1&!CIN |
| C1 | 0.003023 | 0.003036 | 0.003010 | slew 0.122474 ns, load 0.0063473 pF, !C0&CIN |
| CIN | 0.003413 | 0.003421 | 0.003405 | slew 0.122474 ns, load 0.0063473 pF, !C0&C1 |

### ovis_xgate_1 at ss_100C_1v60

Load 0.009836 pF (FO4 of sky130_fd_sc_hd__o21ai_1). Area 12.5120 um^2, leakage 1.659 nW, energy per output rise + fall 0.04239 pJ.

Worst over the arcs: cell_rise 0.2626 ns, cell_fall 0.1893 ns, rise_transition 0.3016 ns, fall_transition 0.1837 ns.

| arc | cell_rise ns | cell_fall ns | rise_transition ns | fall_transition ns |
| --- | --- | --- | --- | --- |
| Y<-C0 | 0.2626 | 0.1720 | 0.3015 | 0.1837 |
| Y<-C1 | 0.1520 | 0.1893 | 0.1859 | 0.1835 |
| Y<-CIN | 0.2404 | 0.1513 | 0.3016 | 0.1627 |

| pin | capacitance pF | rise_capacitance pF | fall_capacitance pF | measured at |
| --- | --- | --- | --- | --- |
| C0 | 0.003050 | 0.003053 | 0.003047 | slew 0.122474 ns, load 0.0063473 pF, C1&!CIN |
| C1 | 0.002978 | 0.002991 | 0.002964 | slew 0.122474 ns, load 0.0063473 pF, !C0&CIN |
| CIN | 0.003377 | 0.003379 | 0.003376 | slew 0.122474 ns, load 0.0063473 pF, !C0&C1 |

### ovis_xgate_2 at tt_025C_1v80

Load 0.019328 pF (FO4 of sky130_fd_sc_hd__o21ai_2). Area 20.0192 um^2, leakage 0.5597 nW, energy per output rise + fall 0.10402 pJ.

Worst over the arcs: cell_rise 0.2012 ns, cell_fall 0.1256 ns, rise_transition 0.2315 ns, fall_transition 0.1182 ns.

| arc | cell_rise ns | cell_fall ns | rise_transition ns | fall_transition ns |
| --- | --- | --- | --- | --- |
| Y<-C0 | 0.2012 | 0.1130 | 0.2314 | 0.1178 |
| Y<-C1 | 0.1329 | 0.1256 | 0.1604 | 0.1182 |
| Y<-CIN | 0.1866 | 0.1009 | 0.2315 | 0.1036 |

| pin | capacitance pF | rise_capacitance pF | fall_capacitance pF | measured at |
| --- | --- | --- | --- | --- |
| C0 | 0.006888 | 0.006888 | 0.006889 | slew 0.122474 ns, load 0.0063473 pF, C1&!CIN |
| C1 | 0.006320 | 0.006352 | 0.006288 | slew 0.122474 ns, load 0.0063473 pF, !C0&CIN |
| CIN | 0.007650 | 0.007655 | 0.007646 | slew 0.122474 ns, load 0.0063473 pF, !C0&C1 |

### ovis_xgate_2 at ss_100C_1v60

Load 0.019328 pF (FO4 of sky130_fd_sc_hd__o21ai_2). Area 20.0192 um^2, leakage 3.317 nW, energy per output rise + fall 0.08403 pJ.

Worst over the arcs: cell_rise 0.2598 ns, cell_fall 0.1943 ns, rise_transition 0.3004 ns, fall_transition 0.1881 ns.

| arc | cell_rise ns | cell_fall ns | rise_transition ns | fall_transition ns |
| --- | --- | --- | --- | --- |
| Y<-C0 | 0.2598 | 0.1734 | 0.3004 | 0.1878 |
| Y<-C1 | 0.1619 | 0.1943 | 0.2002 | 0.1881 |
| Y<-CIN | 0.2403 | 0.1543 | 0.3004 | 0.1668 |

| pin | capacitance pF | rise_capacitance pF | fall_capacitance pF | measured at |
| --- | --- | --- | --- | --- |
| C0 | 0.006800 | 0.006820 | 0.006781 | slew 0.122474 ns, load 0.0063473 pF, C1&!CIN |
| C1 | 0.006236 | 0.006262 | 0.006210 | slew 0.122474 ns, load 0.0063473 pF, !C0&CIN |
| CIN | 0.007578 | 0.007574 | 0.007582 | slew 0.122474 ns, load 0.0063473 pF, !C0&C1 |

### ovis_xgate_4 at tt_025C_1v80

Load 0.036576 pF (FO4 of sky130_fd_sc_hd__o21ai_4). Area 30.0288 um^2, leakage 0.9233 nW, energy per output rise + fall 0.19692 pJ.

Worst over the arcs: cell_rise 0.1890 ns, cell_fall 0.1196 ns, rise_transition 0.2169 ns, fall_transition 0.1115 ns.

| arc | cell_rise ns | cell_fall ns | rise_transition ns | fall_transition ns |
| --- | --- | --- | --- | --- |
| Y<-C0 | 0.1890 | 0.1053 | 0.2169 | 0.1096 |
| Y<-C1 | 0.1253 | 0.1196 | 0.1501 | 0.1115 |
| Y<-CIN | 0.1743 | 0.0927 | 0.2168 | 0.0945 |

| pin | capacitance pF | rise_capacitance pF | fall_capacitance pF | measured at |
| --- | --- | --- | --- | --- |
| C0 | 0.013343 | 0.013339 | 0.013347 | slew 0.122474 ns, load 0.0063473 pF, C1&!CIN |
| C1 | 0.012517 | 0.012571 | 0.012462 | slew 0.122474 ns, load 0.0063473 pF, !C0&CIN |
| CIN | 0.014381 | 0.014396 | 0.014367 | slew 0.122474 ns, load 0.0063473 pF, !C0&C1 |

### ovis_xgate_4 at ss_100C_1v60

Load 0.036576 pF (FO4 of sky130_fd_sc_hd__o21ai_4). Area 30.0288 um^2, leakage 5.03 nW, energy per output rise + fall 0.15901 pJ.

Worst over the arcs: cell_rise 0.2427 ns, cell_fall 0.1819 ns, rise_transition 0.2801 ns, fall_transition 0.1730 ns.

| arc | cell_rise ns | cell_fall ns | rise_transition ns | fall_transition ns |
| --- | --- | --- | --- | --- |
| Y<-C0 | 0.2427 | 0.1581 | 0.2799 | 0.1710 |
| Y<-C1 | 0.1521 | 0.1819 | 0.1866 | 0.1730 |
| Y<-CIN | 0.2233 | 0.1390 | 0.2801 | 0.1496 |

| pin | capacitance pF | rise_capacitance pF | fall_capacitance pF | measured at |
| --- | --- | --- | --- | --- |
| C0 | 0.013173 | 0.013191 | 0.013156 | slew 0.122474 ns, load 0.0063473 pF, C1&!CIN |
| C1 | 0.012345 | 0.012393 | 0.012296 | slew 0.122474 ns, load 0.0063473 pF, !C0&CIN |
| CIN | 0.014216 | 0.014235 | 0.014196 | slew 0.122474 ns, load 0.0063473 pF, !C0&C1 |

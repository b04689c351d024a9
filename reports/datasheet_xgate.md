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

Load 0.009836 pF (FO4 of sky130_fd_sc_hd__o21ai_1). Area 12.5120 um^2, leakage 0.2798 nW, energy per output rise + fall 0.05248 pJ.

Worst over the arcs: cell_rise 0.2032 ns, cell_fall 0.1210 ns, rise_transition 0.2316 ns, fall_transition 0.1135 ns.

| arc | cell_rise ns | cell_fall ns | rise_transition ns | fall_transition ns |
| --- | --- | --- | --- | --- |
| Y<-C0 | 0.2032 | 0.1111 | 0.2316 | 0.1134 |
| Y<-C1 | 0.1232 | 0.1210 | 0.1463 | 0.1135 |
| Y<-CIN | 0.1864 | 0.0980 | 0.2316 | 0.0992 |

| pin | capacitance pF | rise_capacitance pF | fall_capacitance pF | measured at |
| --- | --- | --- | --- | --- |
| C0 | 0.003084 | 0.003083 | 0.003084 | slew 0.122474 ns, load 0.0063473 pF, C1&!CIN |
| C1 | 0.003024 | 0.003043 | 0.003005 | slew 0.122474 ns, load 0.0063473 pF, !C0&CIN |
| CIN | 0.003419 | 0.003418 | 0.003419 | slew 0.122474 ns, load 0.0063473 pF, !C0&C1 |

### ovis_xgate_1 at ss_100C_1v60

Load 0.009836 pF (FO4 of sky130_fd_sc_hd__o21ai_1). Area 12.5120 um^2, leakage 1.659 nW, energy per output rise + fall 0.04250 pJ.

Worst over the arcs: cell_rise 0.2631 ns, cell_fall 0.1894 ns, rise_transition 0.3022 ns, fall_transition 0.1839 ns.

| arc | cell_rise ns | cell_fall ns | rise_transition ns | fall_transition ns |
| --- | --- | --- | --- | --- |
| Y<-C0 | 0.2631 | 0.1722 | 0.3020 | 0.1839 |
| Y<-C1 | 0.1518 | 0.1894 | 0.1859 | 0.1839 |
| Y<-CIN | 0.2406 | 0.1513 | 0.3022 | 0.1627 |

| pin | capacitance pF | rise_capacitance pF | fall_capacitance pF | measured at |
| --- | --- | --- | --- | --- |
| C0 | 0.003045 | 0.003046 | 0.003045 | slew 0.122474 ns, load 0.0063473 pF, C1&!CIN |
| C1 | 0.002984 | 0.002998 | 0.002971 | slew 0.122474 ns, load 0.0063473 pF, !C0&CIN |
| CIN | 0.003378 | 0.003378 | 0.003378 | slew 0.122474 ns, load 0.0063473 pF, !C0&C1 |

### ovis_xgate_2 at tt_025C_1v80

Load 0.019328 pF (FO4 of sky130_fd_sc_hd__o21ai_2). Area 20.0192 um^2, leakage 0.5596 nW, energy per output rise + fall 0.10413 pJ.

Worst over the arcs: cell_rise 0.2013 ns, cell_fall 0.1251 ns, rise_transition 0.2315 ns, fall_transition 0.1177 ns.

| arc | cell_rise ns | cell_fall ns | rise_transition ns | fall_transition ns |
| --- | --- | --- | --- | --- |
| Y<-C0 | 0.2013 | 0.1127 | 0.2314 | 0.1173 |
| Y<-C1 | 0.1323 | 0.1251 | 0.1596 | 0.1177 |
| Y<-CIN | 0.1866 | 0.1005 | 0.2315 | 0.1030 |

| pin | capacitance pF | rise_capacitance pF | fall_capacitance pF | measured at |
| --- | --- | --- | --- | --- |
| C0 | 0.006893 | 0.006894 | 0.006891 | slew 0.122474 ns, load 0.0063473 pF, C1&!CIN |
| C1 | 0.006337 | 0.006370 | 0.006305 | slew 0.122474 ns, load 0.0063473 pF, !C0&CIN |
| CIN | 0.007656 | 0.007663 | 0.007650 | slew 0.122474 ns, load 0.0063473 pF, !C0&C1 |

### ovis_xgate_2 at ss_100C_1v60

Load 0.019328 pF (FO4 of sky130_fd_sc_hd__o21ai_2). Area 20.0192 um^2, leakage 3.317 nW, energy per output rise + fall 0.08413 pJ.

Worst over the arcs: cell_rise 0.2599 ns, cell_fall 0.1938 ns, rise_transition 0.3005 ns, fall_transition 0.1877 ns.

| arc | cell_rise ns | cell_fall ns | rise_transition ns | fall_transition ns |
| --- | --- | --- | --- | --- |
| Y<-C0 | 0.2599 | 0.1731 | 0.3005 | 0.1873 |
| Y<-C1 | 0.1612 | 0.1938 | 0.1994 | 0.1877 |
| Y<-CIN | 0.2402 | 0.1539 | 0.3005 | 0.1663 |

| pin | capacitance pF | rise_capacitance pF | fall_capacitance pF | measured at |
| --- | --- | --- | --- | --- |
| C0 | 0.006813 | 0.006827 | 0.006800 | slew 0.122474 ns, load 0.0063473 pF, C1&!CIN |
| C1 | 0.006257 | 0.006280 | 0.006234 | slew 0.122474 ns, load 0.0063473 pF, !C0&CIN |
| CIN | 0.007576 | 0.007575 | 0.007577 | slew 0.122474 ns, load 0.0063473 pF, !C0&C1 |

### ovis_xgate_4 at tt_025C_1v80

Load 0.036576 pF (FO4 of sky130_fd_sc_hd__o21ai_4). Area 30.0288 um^2, leakage 0.9233 nW, energy per output rise + fall 0.19693 pJ.

Worst over the arcs: cell_rise 0.1885 ns, cell_fall 0.1191 ns, rise_transition 0.2162 ns, fall_transition 0.1108 ns.

| arc | cell_rise ns | cell_fall ns | rise_transition ns | fall_transition ns |
| --- | --- | --- | --- | --- |
| Y<-C0 | 0.1885 | 0.1048 | 0.2162 | 0.1087 |
| Y<-C1 | 0.1247 | 0.1191 | 0.1491 | 0.1108 |
| Y<-CIN | 0.1739 | 0.0922 | 0.2161 | 0.0938 |

| pin | capacitance pF | rise_capacitance pF | fall_capacitance pF | measured at |
| --- | --- | --- | --- | --- |
| C0 | 0.013367 | 0.013395 | 0.013339 | slew 0.122474 ns, load 0.0063473 pF, C1&!CIN |
| C1 | 0.012536 | 0.012609 | 0.012462 | slew 0.122474 ns, load 0.0063473 pF, !C0&CIN |
| CIN | 0.014433 | 0.014440 | 0.014426 | slew 0.122474 ns, load 0.0063473 pF, !C0&C1 |

### ovis_xgate_4 at ss_100C_1v60

Load 0.036576 pF (FO4 of sky130_fd_sc_hd__o21ai_4). Area 30.0288 um^2, leakage 5.03 nW, energy per output rise + fall 0.15901 pJ.

Worst over the arcs: cell_rise 0.2421 ns, cell_fall 0.1813 ns, rise_transition 0.2793 ns, fall_transition 0.1722 ns.

| arc | cell_rise ns | cell_fall ns | rise_transition ns | fall_transition ns |
| --- | --- | --- | --- | --- |
| Y<-C0 | 0.2421 | 0.1575 | 0.2791 | 0.1700 |
| Y<-C1 | 0.1515 | 0.1813 | 0.1854 | 0.1722 |
| Y<-CIN | 0.2229 | 0.1384 | 0.2793 | 0.1489 |

| pin | capacitance pF | rise_capacitance pF | fall_capacitance pF | measured at |
| --- | --- | --- | --- | --- |
| C0 | 0.013259 | 0.013266 | 0.013252 | slew 0.122474 ns, load 0.0063473 pF, C1&!CIN |
| C1 | 0.012377 | 0.012428 | 0.012327 | slew 0.122474 ns, load 0.0063473 pF, !C0&CIN |
| CIN | 0.014311 | 0.014317 | 0.014305 | slew 0.122474 ns, load 0.0063473 pF, !C0&C1 |

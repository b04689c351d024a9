# csc0 — datasheet (ovis_csc0_1, ovis_csc0_2, ovis_csc0_4)

One-stage BBL carry select, Y = !(C0 | (C1 & CIN))

Function: `Y = !(C0 | (C1 & CIN))`

## Logic

- **Inputs that never happen:** `C0 & !C1` (C0=1 C1=0 CIN=0, C0=1 C1=0 CIN=1: 2 of 8 vectors). The cell relies on it: with such an input both networks conduct (switch level on cdl/ovis_csc0_1.cdl, cdl/ovis_csc0_2.cdl, cdl/ovis_csc0_4.cdl). Test vectors exclude it, the Verilog model drives X, and the Liberty holds leakage for 6 of 8 input states.
- **AOI21 on its legal vectors:** on its 6 legal vectors it computes the kit's a21oi function `Y = (!A1&!B1) | (!A2&!B1)` with pins C0 -> B1, CIN -> A1, C1 -> A2.

## Devices

From the hand-written schematics (cdl/), W and L in um.

### ovis_csc0_1

| device | model | gate | drain | source | W | L |
| --- | --- | --- | --- | --- | --- | --- |
| XMP0 | sky130_fd_pr__pfet_01v8 | C1 | Y | VPWR | 1 | 0.15 |
| XMP1 | sky130_fd_pr__pfet_01v8 | C0 | pu2 | VPWR | 1 | 0.15 |
| XMP2 | sky130_fd_pr__pfet_01v8 | CIN | Y | pu2 | 1 | 0.15 |
| XMN0 | sky130_fd_pr__nfet_01v8 | C0 | Y | VGND | 0.65 | 0.15 |
| XMN1 | sky130_fd_pr__nfet_01v8 | C1 | pd2 | VGND | 0.65 | 0.15 |
| XMN2 | sky130_fd_pr__nfet_01v8 | CIN | Y | pd2 | 0.65 | 0.15 |

### ovis_csc0_2

| device | model | gate | drain | source | W | L |
| --- | --- | --- | --- | --- | --- | --- |
| XMP0_0 | sky130_fd_pr__pfet_01v8 | C1 | Y | VPWR | 1 | 0.15 |
| XMP1_0 | sky130_fd_pr__pfet_01v8 | C0 | pu2_0 | VPWR | 1 | 0.15 |
| XMP2_0 | sky130_fd_pr__pfet_01v8 | CIN | Y | pu2_0 | 1 | 0.15 |
| XMN0_0 | sky130_fd_pr__nfet_01v8 | C0 | Y | VGND | 0.65 | 0.15 |
| XMN1_0 | sky130_fd_pr__nfet_01v8 | C1 | pd2_0 | VGND | 0.65 | 0.15 |
| XMN2_0 | sky130_fd_pr__nfet_01v8 | CIN | Y | pd2_0 | 0.65 | 0.15 |
| XMP0_1 | sky130_fd_pr__pfet_01v8 | C1 | Y | VPWR | 1 | 0.15 |
| XMP1_1 | sky130_fd_pr__pfet_01v8 | C0 | pu2_1 | VPWR | 1 | 0.15 |
| XMP2_1 | sky130_fd_pr__pfet_01v8 | CIN | Y | pu2_1 | 1 | 0.15 |
| XMN0_1 | sky130_fd_pr__nfet_01v8 | C0 | Y | VGND | 0.65 | 0.15 |
| XMN1_1 | sky130_fd_pr__nfet_01v8 | C1 | pd2_1 | VGND | 0.65 | 0.15 |
| XMN2_1 | sky130_fd_pr__nfet_01v8 | CIN | Y | pd2_1 | 0.65 | 0.15 |

### ovis_csc0_4

| device | model | gate | drain | source | W | L |
| --- | --- | --- | --- | --- | --- | --- |
| XMP0_0 | sky130_fd_pr__pfet_01v8 | C1 | Y | VPWR | 1.335 | 0.15 |
| XMP1_0 | sky130_fd_pr__pfet_01v8 | C0 | pu2_0 | VPWR | 1.335 | 0.15 |
| XMP2_0 | sky130_fd_pr__pfet_01v8 | CIN | Y | pu2_0 | 1.335 | 0.15 |
| XMN0_0 | sky130_fd_pr__nfet_01v8 | C0 | Y | VGND | 0.865 | 0.15 |
| XMN1_0 | sky130_fd_pr__nfet_01v8 | C1 | pd2_0 | VGND | 0.865 | 0.15 |
| XMN2_0 | sky130_fd_pr__nfet_01v8 | CIN | Y | pd2_0 | 0.865 | 0.15 |
| XMP0_1 | sky130_fd_pr__pfet_01v8 | C1 | Y | VPWR | 1.335 | 0.15 |
| XMP1_1 | sky130_fd_pr__pfet_01v8 | C0 | pu2_1 | VPWR | 1.335 | 0.15 |
| XMP2_1 | sky130_fd_pr__pfet_01v8 | CIN | Y | pu2_1 | 1.335 | 0.15 |
| XMN0_1 | sky130_fd_pr__nfet_01v8 | C0 | Y | VGND | 0.865 | 0.15 |
| XMN1_1 | sky130_fd_pr__nfet_01v8 | C1 | pd2_1 | VGND | 0.865 | 0.15 |
| XMN2_1 | sky130_fd_pr__nfet_01v8 | CIN | Y | pd2_1 | 0.865 | 0.15 |
| XMP0_2 | sky130_fd_pr__pfet_01v8 | C1 | Y | VPWR | 1.335 | 0.15 |
| XMP1_2 | sky130_fd_pr__pfet_01v8 | C0 | pu2_2 | VPWR | 1.335 | 0.15 |
| XMP2_2 | sky130_fd_pr__pfet_01v8 | CIN | Y | pu2_2 | 1.335 | 0.15 |
| XMN0_2 | sky130_fd_pr__nfet_01v8 | C0 | Y | VGND | 0.865 | 0.15 |
| XMN1_2 | sky130_fd_pr__nfet_01v8 | C1 | pd2_2 | VGND | 0.865 | 0.15 |
| XMN2_2 | sky130_fd_pr__nfet_01v8 | CIN | Y | pd2_2 | 0.865 | 0.15 |

## Figures

From our Liberty at input slew 0.05 ns and, for each drive, the load of the kit comparison (reports/compare_kit.md): the FO4 load of the kit cell of that drive (4 x the largest `capacitance` of its input pins, kit tt_025C_1v80 Liberty), the same load at every corner. Leakage: cell_leakage_power, the average over the legal input states. Energy: internal energy of an output rise plus a fall on the worst arc, plus the load's C*VDD^2.

### ovis_csc0_1 at tt_025C_1v80

Load 0.009408 pF (FO4 of sky130_fd_sc_hd__a21oi_1). Area 12.5120 um^2, leakage 0.3731 nW, energy per output rise + fall 0.04617 pJ.

Worst over the arcs: cell_rise 0.1960 ns, cell_fall 0.0993 ns, rise_transition 0.2243 ns, fall_transition 0.0957 ns.

| arc | cell_rise ns | cell_fall ns | rise_transition ns | fall_transition ns |
| --- | --- | --- | --- | --- |
| Y<-C0 | 0.1960 | 0.0729 | 0.2243 | 0.0627 |
| Y<-C1 | 0.1111 | 0.0993 | 0.1221 | 0.0957 |
| Y<-CIN | 0.1813 | 0.0963 | 0.2242 | 0.0957 |

| pin | capacitance pF | rise_capacitance pF | fall_capacitance pF | measured at |
| --- | --- | --- | --- | --- |
| C0 | 0.003087 | 0.003087 | 0.003088 | slew 0.122474 ns, load 0.0063473 pF, C1&!CIN |
| C1 | 0.003022 | 0.003040 | 0.003005 | slew 0.122474 ns, load 0.0063473 pF, !C0&CIN |
| CIN | 0.003409 | 0.003412 | 0.003407 | slew 0.122474 ns, load 0.0063473 pF, !C0&C1 |

### ovis_csc0_1 at ss_100C_1v60

Load 0.009408 pF (FO4 of sky130_fd_sc_hd__a21oi_1). Area 12.5120 um^2, leakage 2.21 nW, energy per output rise + fall 0.03743 pJ.

Worst over the arcs: cell_rise 0.2542 ns, cell_fall 0.1549 ns, rise_transition 0.2926 ns, fall_transition 0.1566 ns.

| arc | cell_rise ns | cell_fall ns | rise_transition ns | fall_transition ns |
| --- | --- | --- | --- | --- |
| Y<-C0 | 0.2542 | 0.1031 | 0.2926 | 0.0956 |
| Y<-C1 | 0.1367 | 0.1549 | 0.1538 | 0.1566 |
| Y<-CIN | 0.2342 | 0.1486 | 0.2926 | 0.1566 |

| pin | capacitance pF | rise_capacitance pF | fall_capacitance pF | measured at |
| --- | --- | --- | --- | --- |
| C0 | 0.003052 | 0.003054 | 0.003050 | slew 0.122474 ns, load 0.0063473 pF, C1&!CIN |
| C1 | 0.002983 | 0.002996 | 0.002971 | slew 0.122474 ns, load 0.0063473 pF, !C0&CIN |
| CIN | 0.003365 | 0.003371 | 0.003359 | slew 0.122474 ns, load 0.0063473 pF, !C0&C1 |

### ovis_csc0_2 at tt_025C_1v80

Load 0.019320 pF (FO4 of sky130_fd_sc_hd__a21oi_2). Area 20.0192 um^2, leakage 0.7462 nW, energy per output rise + fall 0.09372 pJ.

Worst over the arcs: cell_rise 0.1992 ns, cell_fall 0.1052 ns, rise_transition 0.2317 ns, fall_transition 0.1027 ns.

| arc | cell_rise ns | cell_fall ns | rise_transition ns | fall_transition ns |
| --- | --- | --- | --- | --- |
| Y<-C0 | 0.1992 | 0.0738 | 0.2317 | 0.0648 |
| Y<-C1 | 0.1217 | 0.1052 | 0.1381 | 0.1027 |
| Y<-CIN | 0.1868 | 0.1015 | 0.2315 | 0.1026 |

| pin | capacitance pF | rise_capacitance pF | fall_capacitance pF | measured at |
| --- | --- | --- | --- | --- |
| C0 | 0.006942 | 0.006941 | 0.006943 | slew 0.122474 ns, load 0.0063473 pF, C1&!CIN |
| C1 | 0.006322 | 0.006362 | 0.006282 | slew 0.122474 ns, load 0.0063473 pF, !C0&CIN |
| CIN | 0.007646 | 0.007644 | 0.007648 | slew 0.122474 ns, load 0.0063473 pF, !C0&C1 |

### ovis_csc0_2 at ss_100C_1v60

Load 0.019320 pF (FO4 of sky130_fd_sc_hd__a21oi_2). Area 20.0192 um^2, leakage 4.418 nW, energy per output rise + fall 0.07576 pJ.

Worst over the arcs: cell_rise 0.2576 ns, cell_fall 0.1628 ns, rise_transition 0.3008 ns, fall_transition 0.1656 ns.

| arc | cell_rise ns | cell_fall ns | rise_transition ns | fall_transition ns |
| --- | --- | --- | --- | --- |
| Y<-C0 | 0.2576 | 0.1043 | 0.3008 | 0.0984 |
| Y<-C1 | 0.1484 | 0.1628 | 0.1709 | 0.1656 |
| Y<-CIN | 0.2406 | 0.1555 | 0.3007 | 0.1654 |

| pin | capacitance pF | rise_capacitance pF | fall_capacitance pF | measured at |
| --- | --- | --- | --- | --- |
| C0 | 0.006864 | 0.006866 | 0.006862 | slew 0.122474 ns, load 0.0063473 pF, C1&!CIN |
| C1 | 0.006254 | 0.006274 | 0.006233 | slew 0.122474 ns, load 0.0063473 pF, !C0&CIN |
| CIN | 0.007570 | 0.007571 | 0.007568 | slew 0.122474 ns, load 0.0063473 pF, !C0&C1 |

### ovis_csc0_4 at tt_025C_1v80

Load 0.036952 pF (FO4 of sky130_fd_sc_hd__a21oi_4). Area 27.5264 um^2, leakage 1.231 nW, energy per output rise + fall 0.17761 pJ.

Worst over the arcs: cell_rise 0.1918 ns, cell_fall 0.0969 ns, rise_transition 0.2242 ns, fall_transition 0.0916 ns.

| arc | cell_rise ns | cell_fall ns | rise_transition ns | fall_transition ns |
| --- | --- | --- | --- | --- |
| Y<-C0 | 0.1918 | 0.0716 | 0.2242 | 0.0609 |
| Y<-C1 | 0.1142 | 0.0969 | 0.1308 | 0.0916 |
| Y<-CIN | 0.1779 | 0.0917 | 0.2241 | 0.0903 |

| pin | capacitance pF | rise_capacitance pF | fall_capacitance pF | measured at |
| --- | --- | --- | --- | --- |
| C0 | 0.013285 | 0.013281 | 0.013289 | slew 0.122474 ns, load 0.0063473 pF, C1&!CIN |
| C1 | 0.013052 | 0.013114 | 0.012989 | slew 0.122474 ns, load 0.0063473 pF, !C0&CIN |
| CIN | 0.013380 | 0.013386 | 0.013374 | slew 0.122474 ns, load 0.0063473 pF, !C0&C1 |

### ovis_csc0_4 at ss_100C_1v60

Load 0.036952 pF (FO4 of sky130_fd_sc_hd__a21oi_4). Area 27.5264 um^2, leakage 6.698 nW, energy per output rise + fall 0.14338 pJ.

Worst over the arcs: cell_rise 0.2458 ns, cell_fall 0.1485 ns, rise_transition 0.2876 ns, fall_transition 0.1467 ns.

| arc | cell_rise ns | cell_fall ns | rise_transition ns | fall_transition ns |
| --- | --- | --- | --- | --- |
| Y<-C0 | 0.2458 | 0.0993 | 0.2876 | 0.0908 |
| Y<-C1 | 0.1383 | 0.1485 | 0.1605 | 0.1467 |
| Y<-CIN | 0.2270 | 0.1383 | 0.2874 | 0.1452 |

| pin | capacitance pF | rise_capacitance pF | fall_capacitance pF | measured at |
| --- | --- | --- | --- | --- |
| C0 | 0.013131 | 0.013137 | 0.013125 | slew 0.122474 ns, load 0.0063473 pF, C1&!CIN |
| C1 | 0.012899 | 0.012941 | 0.012858 | slew 0.122474 ns, load 0.0063473 pF, !C0&CIN |
| CIN | 0.013219 | 0.013225 | 0.013214 | slew 0.122474 ns, load 0.0063473 pF, !C0&C1 |

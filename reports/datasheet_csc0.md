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

Load 0.009408 pF (FO4 of sky130_fd_sc_hd__a21oi_1). Area 12.5120 um^2, leakage 0.3731 nW, energy per output rise + fall 0.04605 pJ.

Worst over the arcs: cell_rise 0.1957 ns, cell_fall 0.0994 ns, rise_transition 0.2240 ns, fall_transition 0.0958 ns.

| arc | cell_rise ns | cell_fall ns | rise_transition ns | fall_transition ns |
| --- | --- | --- | --- | --- |
| Y<-C0 | 0.1957 | 0.0729 | 0.2240 | 0.0627 |
| Y<-C1 | 0.1112 | 0.0994 | 0.1223 | 0.0958 |
| Y<-CIN | 0.1811 | 0.0964 | 0.2240 | 0.0957 |

| pin | capacitance pF | rise_capacitance pF | fall_capacitance pF | measured at |
| --- | --- | --- | --- | --- |
| C0 | 0.003093 | 0.003094 | 0.003091 | slew 0.122474 ns, load 0.0063473 pF, C1&!CIN |
| C1 | 0.003017 | 0.003034 | 0.003001 | slew 0.122474 ns, load 0.0063473 pF, !C0&CIN |
| CIN | 0.003410 | 0.003413 | 0.003407 | slew 0.122474 ns, load 0.0063473 pF, !C0&C1 |

### ovis_csc0_1 at ss_100C_1v60

Load 0.009408 pF (FO4 of sky130_fd_sc_hd__a21oi_1). Area 12.5120 um^2, leakage 2.209 nW, energy per output rise + fall 0.03730 pJ.

Worst over the arcs: cell_rise 0.2537 ns, cell_fall 0.1549 ns, rise_transition 0.2922 ns, fall_transition 0.1566 ns.

| arc | cell_rise ns | cell_fall ns | rise_transition ns | fall_transition ns |
| --- | --- | --- | --- | --- |
| Y<-C0 | 0.2537 | 0.1031 | 0.2920 | 0.0955 |
| Y<-C1 | 0.1369 | 0.1549 | 0.1540 | 0.1566 |
| Y<-CIN | 0.2338 | 0.1486 | 0.2922 | 0.1566 |

| pin | capacitance pF | rise_capacitance pF | fall_capacitance pF | measured at |
| --- | --- | --- | --- | --- |
| C0 | 0.003056 | 0.003054 | 0.003058 | slew 0.122474 ns, load 0.0063473 pF, C1&!CIN |
| C1 | 0.002978 | 0.002991 | 0.002966 | slew 0.122474 ns, load 0.0063473 pF, !C0&CIN |
| CIN | 0.003369 | 0.003369 | 0.003370 | slew 0.122474 ns, load 0.0063473 pF, !C0&C1 |

### ovis_csc0_2 at tt_025C_1v80

Load 0.019320 pF (FO4 of sky130_fd_sc_hd__a21oi_2). Area 20.0192 um^2, leakage 0.7462 nW, energy per output rise + fall 0.09364 pJ.

Worst over the arcs: cell_rise 0.1993 ns, cell_fall 0.1057 ns, rise_transition 0.2318 ns, fall_transition 0.1034 ns.

| arc | cell_rise ns | cell_fall ns | rise_transition ns | fall_transition ns |
| --- | --- | --- | --- | --- |
| Y<-C0 | 0.1993 | 0.0739 | 0.2318 | 0.0650 |
| Y<-C1 | 0.1224 | 0.1057 | 0.1387 | 0.1034 |
| Y<-CIN | 0.1869 | 0.1019 | 0.2318 | 0.1031 |

| pin | capacitance pF | rise_capacitance pF | fall_capacitance pF | measured at |
| --- | --- | --- | --- | --- |
| C0 | 0.006931 | 0.006932 | 0.006931 | slew 0.122474 ns, load 0.0063473 pF, C1&!CIN |
| C1 | 0.006313 | 0.006345 | 0.006282 | slew 0.122474 ns, load 0.0063473 pF, !C0&CIN |
| CIN | 0.007626 | 0.007644 | 0.007608 | slew 0.122474 ns, load 0.0063473 pF, !C0&C1 |

### ovis_csc0_2 at ss_100C_1v60

Load 0.019320 pF (FO4 of sky130_fd_sc_hd__a21oi_2). Area 20.0192 um^2, leakage 4.418 nW, energy per output rise + fall 0.07566 pJ.

Worst over the arcs: cell_rise 0.2577 ns, cell_fall 0.1634 ns, rise_transition 0.3009 ns, fall_transition 0.1662 ns.

| arc | cell_rise ns | cell_fall ns | rise_transition ns | fall_transition ns |
| --- | --- | --- | --- | --- |
| Y<-C0 | 0.2577 | 0.1044 | 0.3006 | 0.0985 |
| Y<-C1 | 0.1490 | 0.1634 | 0.1717 | 0.1662 |
| Y<-CIN | 0.2407 | 0.1560 | 0.3009 | 0.1661 |

| pin | capacitance pF | rise_capacitance pF | fall_capacitance pF | measured at |
| --- | --- | --- | --- | --- |
| C0 | 0.006850 | 0.006857 | 0.006842 | slew 0.122474 ns, load 0.0063473 pF, C1&!CIN |
| C1 | 0.006235 | 0.006257 | 0.006214 | slew 0.122474 ns, load 0.0063473 pF, !C0&CIN |
| CIN | 0.007556 | 0.007569 | 0.007543 | slew 0.122474 ns, load 0.0063473 pF, !C0&C1 |

### ovis_csc0_4 at tt_025C_1v80

Load 0.036952 pF (FO4 of sky130_fd_sc_hd__a21oi_4). Area 27.5264 um^2, leakage 1.231 nW, energy per output rise + fall 0.17794 pJ.

Worst over the arcs: cell_rise 0.1926 ns, cell_fall 0.0972 ns, rise_transition 0.2252 ns, fall_transition 0.0921 ns.

| arc | cell_rise ns | cell_fall ns | rise_transition ns | fall_transition ns |
| --- | --- | --- | --- | --- |
| Y<-C0 | 0.1926 | 0.0720 | 0.2252 | 0.0613 |
| Y<-C1 | 0.1146 | 0.0972 | 0.1317 | 0.0921 |
| Y<-CIN | 0.1785 | 0.0920 | 0.2250 | 0.0907 |

| pin | capacitance pF | rise_capacitance pF | fall_capacitance pF | measured at |
| --- | --- | --- | --- | --- |
| C0 | 0.013236 | 0.013240 | 0.013233 | slew 0.122474 ns, load 0.0063473 pF, C1&!CIN |
| C1 | 0.013015 | 0.013090 | 0.012939 | slew 0.122474 ns, load 0.0063473 pF, !C0&CIN |
| CIN | 0.013347 | 0.013363 | 0.013331 | slew 0.122474 ns, load 0.0063473 pF, !C0&C1 |

### ovis_csc0_4 at ss_100C_1v60

Load 0.036952 pF (FO4 of sky130_fd_sc_hd__a21oi_4). Area 27.5264 um^2, leakage 6.698 nW, energy per output rise + fall 0.14365 pJ.

Worst over the arcs: cell_rise 0.2467 ns, cell_fall 0.1489 ns, rise_transition 0.2887 ns, fall_transition 0.1473 ns.

| arc | cell_rise ns | cell_fall ns | rise_transition ns | fall_transition ns |
| --- | --- | --- | --- | --- |
| Y<-C0 | 0.2467 | 0.0997 | 0.2887 | 0.0913 |
| Y<-C1 | 0.1388 | 0.1489 | 0.1613 | 0.1473 |
| Y<-CIN | 0.2277 | 0.1387 | 0.2885 | 0.1458 |

| pin | capacitance pF | rise_capacitance pF | fall_capacitance pF | measured at |
| --- | --- | --- | --- | --- |
| C0 | 0.013084 | 0.013088 | 0.013079 | slew 0.122474 ns, load 0.0063473 pF, C1&!CIN |
| C1 | 0.012871 | 0.012918 | 0.012825 | slew 0.122474 ns, load 0.0063473 pF, !C0&CIN |
| CIN | 0.013185 | 0.013202 | 0.013169 | slew 0.122474 ns, load 0.0063473 pF, !C0&C1 |

# csc0 — datasheet (ovis_csc0_1, ovis_csc0_2, ovis_csc0_4)

One-stage BBL carry select, Y = !(C0 | (C1 & CIN))

Function: `Y = !(C0 | (C1 & CIN))`

## Logic

- **Inputs that never happen:** `C0 & !C1` (C0=1 C1=0 CIN=0, C0=1 C1=0 CIN=1: 2 of 8 vectors). The cell relies on it: with such an input both networks conduct (switch level on cdl/ovis_csc0_1.cdl, cdl/ovis_csc0_2.cdl, cdl/ovis_csc0_4.cdl). Test vectors exclude it, the Verilog model gives X on Y for each of them at every drive (Icarus Verilog on the model, all 8 input vectors of each drive), and the Liberty holds leakage for 6 of 8 input states.
- **Not for synthesis:** every drive carries `dont_use : true` in the Liberty at tt_025C_1v80, ss_100C_1v60. A synthesis tool reads only the function and would use the cell wherever it fits, including where the inputs above occur and both networks short the supplies; place it by hand where they cannot occur (as in a carry-select network).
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

Load 0.009408 pF (FO4 of sky130_fd_sc_hd__a21oi_1). Area 12.5120 um^2, leakage 0.3731 nW, energy per output rise + fall 0.04619 pJ.

Worst over the arcs: cell_rise 0.1960 ns, cell_fall 0.0993 ns, rise_transition 0.2244 ns, fall_transition 0.0958 ns.

| arc | cell_rise ns | cell_fall ns | rise_transition ns | fall_transition ns |
| --- | --- | --- | --- | --- |
| Y<-C0 | 0.1960 | 0.0729 | 0.2244 | 0.0628 |
| Y<-C1 | 0.1111 | 0.0993 | 0.1221 | 0.0958 |
| Y<-CIN | 0.1813 | 0.0964 | 0.2243 | 0.0957 |

| pin | capacitance pF | rise_capacitance pF | fall_capacitance pF | measured at |
| --- | --- | --- | --- | --- |
| C0 | 0.003096 | 0.003097 | 0.003094 | slew 0.122474 ns, load 0.0063473 pF, C1&!CIN |
| C1 | 0.003032 | 0.003050 | 0.003014 | slew 0.122474 ns, load 0.0063473 pF, !C0&CIN |
| CIN | 0.003407 | 0.003410 | 0.003404 | slew 0.122474 ns, load 0.0063473 pF, !C0&C1 |

### ovis_csc0_1 at ss_100C_1v60

Load 0.009408 pF (FO4 of sky130_fd_sc_hd__a21oi_1). Area 12.5120 um^2, leakage 2.21 nW, energy per output rise + fall 0.03744 pJ.

Worst over the arcs: cell_rise 0.2542 ns, cell_fall 0.1549 ns, rise_transition 0.2926 ns, fall_transition 0.1567 ns.

| arc | cell_rise ns | cell_fall ns | rise_transition ns | fall_transition ns |
| --- | --- | --- | --- | --- |
| Y<-C0 | 0.2542 | 0.1031 | 0.2924 | 0.0957 |
| Y<-C1 | 0.1368 | 0.1549 | 0.1539 | 0.1567 |
| Y<-CIN | 0.2342 | 0.1487 | 0.2926 | 0.1567 |

| pin | capacitance pF | rise_capacitance pF | fall_capacitance pF | measured at |
| --- | --- | --- | --- | --- |
| C0 | 0.003061 | 0.003064 | 0.003057 | slew 0.122474 ns, load 0.0063473 pF, C1&!CIN |
| C1 | 0.002993 | 0.003006 | 0.002981 | slew 0.122474 ns, load 0.0063473 pF, !C0&CIN |
| CIN | 0.003367 | 0.003369 | 0.003364 | slew 0.122474 ns, load 0.0063473 pF, !C0&C1 |

### ovis_csc0_2 at tt_025C_1v80

Load 0.019320 pF (FO4 of sky130_fd_sc_hd__a21oi_2). Area 20.0192 um^2, leakage 0.7462 nW, energy per output rise + fall 0.09731 pJ.

Worst over the arcs: cell_rise 0.2193 ns, cell_fall 0.1071 ns, rise_transition 0.2548 ns, fall_transition 0.1057 ns.

| arc | cell_rise ns | cell_fall ns | rise_transition ns | fall_transition ns |
| --- | --- | --- | --- | --- |
| Y<-C0 | 0.2193 | 0.0783 | 0.2548 | 0.0703 |
| Y<-C1 | 0.1239 | 0.1071 | 0.1414 | 0.1057 |
| Y<-CIN | 0.2010 | 0.1031 | 0.2548 | 0.1053 |

| pin | capacitance pF | rise_capacitance pF | fall_capacitance pF | measured at |
| --- | --- | --- | --- | --- |
| C0 | 0.005827 | 0.005839 | 0.005816 | slew 0.122474 ns, load 0.0063473 pF, C1&!CIN |
| C1 | 0.006203 | 0.006234 | 0.006172 | slew 0.122474 ns, load 0.0063473 pF, !C0&CIN |
| CIN | 0.007289 | 0.007295 | 0.007283 | slew 0.122474 ns, load 0.0063473 pF, !C0&C1 |

### ovis_csc0_2 at ss_100C_1v60

Load 0.019320 pF (FO4 of sky130_fd_sc_hd__a21oi_2). Area 20.0192 um^2, leakage 4.42 nW, energy per output rise + fall 0.07877 pJ.

Worst over the arcs: cell_rise 0.2812 ns, cell_fall 0.1657 ns, rise_transition 0.3268 ns, fall_transition 0.1698 ns.

| arc | cell_rise ns | cell_fall ns | rise_transition ns | fall_transition ns |
| --- | --- | --- | --- | --- |
| Y<-C0 | 0.2812 | 0.1104 | 0.3267 | 0.1058 |
| Y<-C1 | 0.1511 | 0.1657 | 0.1751 | 0.1698 |
| Y<-CIN | 0.2567 | 0.1580 | 0.3268 | 0.1697 |

| pin | capacitance pF | rise_capacitance pF | fall_capacitance pF | measured at |
| --- | --- | --- | --- | --- |
| C0 | 0.005766 | 0.005765 | 0.005767 | slew 0.122474 ns, load 0.0063473 pF, C1&!CIN |
| C1 | 0.006122 | 0.006155 | 0.006090 | slew 0.122474 ns, load 0.0063473 pF, !C0&CIN |
| CIN | 0.007212 | 0.007214 | 0.007210 | slew 0.122474 ns, load 0.0063473 pF, !C0&C1 |

### ovis_csc0_4 at tt_025C_1v80

Load 0.036952 pF (FO4 of sky130_fd_sc_hd__a21oi_4). Area 27.5264 um^2, leakage 1.231 nW, energy per output rise + fall 0.17762 pJ.

Worst over the arcs: cell_rise 0.1918 ns, cell_fall 0.0969 ns, rise_transition 0.2242 ns, fall_transition 0.0917 ns.

| arc | cell_rise ns | cell_fall ns | rise_transition ns | fall_transition ns |
| --- | --- | --- | --- | --- |
| Y<-C0 | 0.1918 | 0.0716 | 0.2242 | 0.0609 |
| Y<-C1 | 0.1142 | 0.0969 | 0.1309 | 0.0917 |
| Y<-CIN | 0.1779 | 0.0917 | 0.2241 | 0.0903 |

| pin | capacitance pF | rise_capacitance pF | fall_capacitance pF | measured at |
| --- | --- | --- | --- | --- |
| C0 | 0.013268 | 0.013288 | 0.013249 | slew 0.122474 ns, load 0.0063473 pF, C1&!CIN |
| C1 | 0.013073 | 0.013126 | 0.013020 | slew 0.122474 ns, load 0.0063473 pF, !C0&CIN |
| CIN | 0.013374 | 0.013387 | 0.013362 | slew 0.122474 ns, load 0.0063473 pF, !C0&C1 |

### ovis_csc0_4 at ss_100C_1v60

Load 0.036952 pF (FO4 of sky130_fd_sc_hd__a21oi_4). Area 27.5264 um^2, leakage 6.698 nW, energy per output rise + fall 0.14340 pJ.

Worst over the arcs: cell_rise 0.2458 ns, cell_fall 0.1485 ns, rise_transition 0.2876 ns, fall_transition 0.1465 ns.

| arc | cell_rise ns | cell_fall ns | rise_transition ns | fall_transition ns |
| --- | --- | --- | --- | --- |
| Y<-C0 | 0.2458 | 0.0993 | 0.2876 | 0.0908 |
| Y<-C1 | 0.1383 | 0.1485 | 0.1605 | 0.1465 |
| Y<-CIN | 0.2271 | 0.1383 | 0.2876 | 0.1450 |

| pin | capacitance pF | rise_capacitance pF | fall_capacitance pF | measured at |
| --- | --- | --- | --- | --- |
| C0 | 0.013145 | 0.013147 | 0.013143 | slew 0.122474 ns, load 0.0063473 pF, C1&!CIN |
| C1 | 0.012904 | 0.012953 | 0.012856 | slew 0.122474 ns, load 0.0063473 pF, !C0&CIN |
| CIN | 0.013215 | 0.013226 | 0.013204 | slew 0.122474 ns, load 0.0063473 pF, !C0&C1 |

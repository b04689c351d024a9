# xgatec — datasheet (ovis_xgatec_1, ovis_xgatec_2, ovis_xgatec_4)

Complementary X-gate (AOI21), Y = !(G | (P & CI))

Function: `Y = !(G | (P & CI))`

## Logic

- **No input is excluded:** on all 8 input vectors exactly one network conducts and Y is `!(G | (P & CI))` (switch level on cdl/ovis_xgatec_1.cdl, cdl/ovis_xgatec_2.cdl, cdl/ovis_xgatec_4.cdl), so its Verilog model and Liberty need no exclusion (the Liberty holds leakage for 8 of 8 input states).
- **A complete AOI21:** on all 8 vectors it computes the kit's a21oi function `Y = (!A1&!B1) | (!A2&!B1)` with pins G -> B1, CI -> A1, P -> A2.

## Devices

From the hand-written schematics (cdl/), W and L in um.

### ovis_xgatec_1

| device | model | gate | drain | source | W | L |
| --- | --- | --- | --- | --- | --- | --- |
| XMP0 | sky130_fd_pr__pfet_01v8 | G | pu1 | VPWR | 1 | 0.15 |
| XMP1 | sky130_fd_pr__pfet_01v8 | P | Y | pu1 | 1 | 0.15 |
| XMP2 | sky130_fd_pr__pfet_01v8 | CI | Y | pu1 | 1 | 0.15 |
| XMN0 | sky130_fd_pr__nfet_01v8 | G | Y | VGND | 0.65 | 0.15 |
| XMN1 | sky130_fd_pr__nfet_01v8 | P | pd2 | VGND | 0.65 | 0.15 |
| XMN2 | sky130_fd_pr__nfet_01v8 | CI | Y | pd2 | 0.65 | 0.15 |

### ovis_xgatec_2

| device | model | gate | drain | source | W | L |
| --- | --- | --- | --- | --- | --- | --- |
| XMP0_0 | sky130_fd_pr__pfet_01v8 | G | pu1_0 | VPWR | 1 | 0.15 |
| XMP1_0 | sky130_fd_pr__pfet_01v8 | P | Y | pu1_0 | 1 | 0.15 |
| XMP2_0 | sky130_fd_pr__pfet_01v8 | CI | Y | pu1_0 | 1 | 0.15 |
| XMP0_1 | sky130_fd_pr__pfet_01v8 | G | pu1_1 | VPWR | 1 | 0.15 |
| XMP1_1 | sky130_fd_pr__pfet_01v8 | P | Y | pu1_1 | 1 | 0.15 |
| XMP2_1 | sky130_fd_pr__pfet_01v8 | CI | Y | pu1_1 | 1 | 0.15 |
| XMN0_0 | sky130_fd_pr__nfet_01v8 | G | Y | VGND | 0.65 | 0.15 |
| XMN1_0 | sky130_fd_pr__nfet_01v8 | P | pd2_0 | VGND | 0.65 | 0.15 |
| XMN2_0 | sky130_fd_pr__nfet_01v8 | CI | Y | pd2_0 | 0.65 | 0.15 |
| XMN0_1 | sky130_fd_pr__nfet_01v8 | G | Y | VGND | 0.65 | 0.15 |
| XMN1_1 | sky130_fd_pr__nfet_01v8 | P | pd2_1 | VGND | 0.65 | 0.15 |
| XMN2_1 | sky130_fd_pr__nfet_01v8 | CI | Y | pd2_1 | 0.65 | 0.15 |

### ovis_xgatec_4

| device | model | gate | drain | source | W | L |
| --- | --- | --- | --- | --- | --- | --- |
| XMP0_0 | sky130_fd_pr__pfet_01v8 | G | pu1_0 | VPWR | 1.335 | 0.15 |
| XMP1_0 | sky130_fd_pr__pfet_01v8 | P | Y | pu1_0 | 1.335 | 0.15 |
| XMP2_0 | sky130_fd_pr__pfet_01v8 | CI | Y | pu1_0 | 1.335 | 0.15 |
| XMP0_1 | sky130_fd_pr__pfet_01v8 | G | pu1_1 | VPWR | 1.335 | 0.15 |
| XMP1_1 | sky130_fd_pr__pfet_01v8 | P | Y | pu1_1 | 1.335 | 0.15 |
| XMP2_1 | sky130_fd_pr__pfet_01v8 | CI | Y | pu1_1 | 1.335 | 0.15 |
| XMP0_2 | sky130_fd_pr__pfet_01v8 | G | pu1_2 | VPWR | 1.335 | 0.15 |
| XMP1_2 | sky130_fd_pr__pfet_01v8 | P | Y | pu1_2 | 1.335 | 0.15 |
| XMP2_2 | sky130_fd_pr__pfet_01v8 | CI | Y | pu1_2 | 1.335 | 0.15 |
| XMN0_0 | sky130_fd_pr__nfet_01v8 | G | Y | VGND | 0.865 | 0.15 |
| XMN1_0 | sky130_fd_pr__nfet_01v8 | P | pd2_0 | VGND | 0.865 | 0.15 |
| XMN2_0 | sky130_fd_pr__nfet_01v8 | CI | Y | pd2_0 | 0.865 | 0.15 |
| XMN0_1 | sky130_fd_pr__nfet_01v8 | G | Y | VGND | 0.865 | 0.15 |
| XMN1_1 | sky130_fd_pr__nfet_01v8 | P | pd2_1 | VGND | 0.865 | 0.15 |
| XMN2_1 | sky130_fd_pr__nfet_01v8 | CI | Y | pd2_1 | 0.865 | 0.15 |
| XMN0_2 | sky130_fd_pr__nfet_01v8 | G | Y | VGND | 0.865 | 0.15 |
| XMN1_2 | sky130_fd_pr__nfet_01v8 | P | pd2_2 | VGND | 0.865 | 0.15 |
| XMN2_2 | sky130_fd_pr__nfet_01v8 | CI | Y | pd2_2 | 0.865 | 0.15 |

## Figures

From our Liberty at input slew 0.05 ns and, for each drive, the load of the kit comparison (reports/compare_kit.md): the FO4 load of the kit cell of that drive (4 x the largest `capacitance` of its input pins, kit tt_025C_1v80 Liberty), the same load at every corner. Leakage: cell_leakage_power, the average over the legal input states. Energy: internal energy of an output rise plus a fall on the worst arc, plus the load's C*VDD^2.

### ovis_xgatec_1 at tt_025C_1v80

Load 0.009408 pF (FO4 of sky130_fd_sc_hd__a21oi_1). Area 12.5120 um^2, leakage 0.2097 nW, energy per output rise + fall 0.05239 pJ.

Worst over the arcs: cell_rise 0.2312 ns, cell_fall 0.1003 ns, rise_transition 0.2546 ns, fall_transition 0.0956 ns.

| arc | cell_rise ns | cell_fall ns | rise_transition ns | fall_transition ns |
| --- | --- | --- | --- | --- |
| Y<-CI | 0.1791 | 0.0961 | 0.2258 | 0.0955 |
| Y<-G | 0.2312 | 0.0794 | 0.2543 | 0.0712 |
| Y<-P | 0.2035 | 0.1003 | 0.2546 | 0.0956 |

| pin | capacitance pF | rise_capacitance pF | fall_capacitance pF | measured at |
| --- | --- | --- | --- | --- |
| G | 0.003092 | 0.003098 | 0.003086 | slew 0.122474 ns, load 0.0063473 pF, !P&!CI |
| P | 0.003025 | 0.003043 | 0.003008 | slew 0.122474 ns, load 0.0063473 pF, !G&CI |
| CI | 0.003415 | 0.003417 | 0.003413 | slew 0.122474 ns, load 0.0063473 pF, !G&P |

### ovis_xgatec_1 at ss_100C_1v60

Load 0.009408 pF (FO4 of sky130_fd_sc_hd__a21oi_1). Area 12.5120 um^2, leakage 1.394 nW, energy per output rise + fall 0.04253 pJ.

Worst over the arcs: cell_rise 0.2981 ns, cell_fall 0.1564 ns, rise_transition 0.3274 ns, fall_transition 0.1565 ns.

| arc | cell_rise ns | cell_fall ns | rise_transition ns | fall_transition ns |
| --- | --- | --- | --- | --- |
| Y<-CI | 0.2311 | 0.1483 | 0.2944 | 0.1565 |
| Y<-G | 0.2981 | 0.1134 | 0.3273 | 0.1089 |
| Y<-P | 0.2602 | 0.1564 | 0.3274 | 0.1564 |

| pin | capacitance pF | rise_capacitance pF | fall_capacitance pF | measured at |
| --- | --- | --- | --- | --- |
| G | 0.003060 | 0.003059 | 0.003061 | slew 0.122474 ns, load 0.0063473 pF, !P&!CI |
| P | 0.002985 | 0.002999 | 0.002971 | slew 0.122474 ns, load 0.0063473 pF, !G&CI |
| CI | 0.003373 | 0.003371 | 0.003375 | slew 0.122474 ns, load 0.0063473 pF, !G&P |

### ovis_xgatec_2 at tt_025C_1v80

Load 0.019320 pF (FO4 of sky130_fd_sc_hd__a21oi_2). Area 20.0192 um^2, leakage 0.4194 nW, energy per output rise + fall 0.10836 pJ.

Worst over the arcs: cell_rise 0.2367 ns, cell_fall 0.1059 ns, rise_transition 0.2658 ns, fall_transition 0.1027 ns.

| arc | cell_rise ns | cell_fall ns | rise_transition ns | fall_transition ns |
| --- | --- | --- | --- | --- |
| Y<-CI | 0.2036 | 0.1008 | 0.2621 | 0.1025 |
| Y<-G | 0.2367 | 0.0821 | 0.2658 | 0.0769 |
| Y<-P | 0.2107 | 0.1059 | 0.2645 | 0.1027 |

| pin | capacitance pF | rise_capacitance pF | fall_capacitance pF | measured at |
| --- | --- | --- | --- | --- |
| G | 0.006223 | 0.006231 | 0.006215 | slew 0.122474 ns, load 0.0063473 pF, !P&!CI |
| P | 0.007412 | 0.007450 | 0.007375 | slew 0.122474 ns, load 0.0063473 pF, !G&CI |
| CI | 0.007217 | 0.007222 | 0.007212 | slew 0.122474 ns, load 0.0063473 pF, !G&P |

### ovis_xgatec_2 at ss_100C_1v60

Load 0.019320 pF (FO4 of sky130_fd_sc_hd__a21oi_2). Area 20.0192 um^2, leakage 2.788 nW, energy per output rise + fall 0.08773 pJ.

Worst over the arcs: cell_rise 0.3051 ns, cell_fall 0.1650 ns, rise_transition 0.3412 ns, fall_transition 0.1668 ns.

| arc | cell_rise ns | cell_fall ns | rise_transition ns | fall_transition ns |
| --- | --- | --- | --- | --- |
| Y<-CI | 0.2591 | 0.1553 | 0.3356 | 0.1666 |
| Y<-G | 0.3051 | 0.1170 | 0.3412 | 0.1167 |
| Y<-P | 0.2704 | 0.1650 | 0.3407 | 0.1668 |

| pin | capacitance pF | rise_capacitance pF | fall_capacitance pF | measured at |
| --- | --- | --- | --- | --- |
| G | 0.006145 | 0.006156 | 0.006134 | slew 0.122474 ns, load 0.0063473 pF, !P&!CI |
| P | 0.007332 | 0.007354 | 0.007310 | slew 0.122474 ns, load 0.0063473 pF, !G&CI |
| CI | 0.007138 | 0.007141 | 0.007135 | slew 0.122474 ns, load 0.0063473 pF, !G&P |

### ovis_xgatec_4 at tt_025C_1v80

Load 0.036952 pF (FO4 of sky130_fd_sc_hd__a21oi_4). Area 30.0288 um^2, leakage 0.6872 nW, energy per output rise + fall 0.20669 pJ.

Worst over the arcs: cell_rise 0.2221 ns, cell_fall 0.0996 ns, rise_transition 0.2467 ns, fall_transition 0.0966 ns.

| arc | cell_rise ns | cell_fall ns | rise_transition ns | fall_transition ns |
| --- | --- | --- | --- | --- |
| Y<-CI | 0.1885 | 0.0946 | 0.2415 | 0.0952 |
| Y<-G | 0.2221 | 0.0798 | 0.2467 | 0.0745 |
| Y<-P | 0.1953 | 0.0996 | 0.2465 | 0.0966 |

| pin | capacitance pF | rise_capacitance pF | fall_capacitance pF | measured at |
| --- | --- | --- | --- | --- |
| G | 0.012608 | 0.012610 | 0.012605 | slew 0.122474 ns, load 0.0063473 pF, !P&!CI |
| P | 0.013338 | 0.013396 | 0.013280 | slew 0.122474 ns, load 0.0063473 pF, !G&CI |
| CI | 0.013196 | 0.013200 | 0.013192 | slew 0.122474 ns, load 0.0063473 pF, !G&P |

### ovis_xgatec_4 at ss_100C_1v60

Load 0.036952 pF (FO4 of sky130_fd_sc_hd__a21oi_4). Area 30.0288 um^2, leakage 4.207 nW, energy per output rise + fall 0.16746 pJ.

Worst over the arcs: cell_rise 0.2864 ns, cell_fall 0.1529 ns, rise_transition 0.3173 ns, fall_transition 0.1534 ns.

| arc | cell_rise ns | cell_fall ns | rise_transition ns | fall_transition ns |
| --- | --- | --- | --- | --- |
| Y<-CI | 0.2397 | 0.1426 | 0.3090 | 0.1520 |
| Y<-G | 0.2864 | 0.1119 | 0.3173 | 0.1104 |
| Y<-P | 0.2504 | 0.1529 | 0.3173 | 0.1534 |

| pin | capacitance pF | rise_capacitance pF | fall_capacitance pF | measured at |
| --- | --- | --- | --- | --- |
| G | 0.012455 | 0.012457 | 0.012453 | slew 0.122474 ns, load 0.0063473 pF, !P&!CI |
| P | 0.013200 | 0.013240 | 0.013160 | slew 0.122474 ns, load 0.0063473 pF, !G&CI |
| CI | 0.013044 | 0.013043 | 0.013046 | slew 0.122474 ns, load 0.0063473 pF, !G&P |

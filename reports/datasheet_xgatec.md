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

Load 0.009408 pF (FO4 of sky130_fd_sc_hd__a21oi_1). Area 12.5120 um^2, leakage 0.2097 nW, energy per output rise + fall 0.05224 pJ.

Worst over the arcs: cell_rise 0.2309 ns, cell_fall 0.1004 ns, rise_transition 0.2543 ns, fall_transition 0.0956 ns.

| arc | cell_rise ns | cell_fall ns | rise_transition ns | fall_transition ns |
| --- | --- | --- | --- | --- |
| Y<-CI | 0.1789 | 0.0962 | 0.2256 | 0.0956 |
| Y<-G | 0.2309 | 0.0795 | 0.2542 | 0.0713 |
| Y<-P | 0.2034 | 0.1004 | 0.2543 | 0.0956 |

| pin | capacitance pF | rise_capacitance pF | fall_capacitance pF | measured at |
| --- | --- | --- | --- | --- |
| G | 0.003094 | 0.003096 | 0.003092 | slew 0.122474 ns, load 0.0063473 pF, !P&!CI |
| P | 0.003011 | 0.003028 | 0.002993 | slew 0.122474 ns, load 0.0063473 pF, !G&CI |
| CI | 0.003420 | 0.003419 | 0.003420 | slew 0.122474 ns, load 0.0063473 pF, !G&P |

### ovis_xgatec_1 at ss_100C_1v60

Load 0.009408 pF (FO4 of sky130_fd_sc_hd__a21oi_1). Area 12.5120 um^2, leakage 1.394 nW, energy per output rise + fall 0.04239 pJ.

Worst over the arcs: cell_rise 0.2976 ns, cell_fall 0.1564 ns, rise_transition 0.3266 ns, fall_transition 0.1564 ns.

| arc | cell_rise ns | cell_fall ns | rise_transition ns | fall_transition ns |
| --- | --- | --- | --- | --- |
| Y<-CI | 0.2307 | 0.1483 | 0.2940 | 0.1564 |
| Y<-G | 0.2976 | 0.1134 | 0.3265 | 0.1089 |
| Y<-P | 0.2599 | 0.1564 | 0.3266 | 0.1563 |

| pin | capacitance pF | rise_capacitance pF | fall_capacitance pF | measured at |
| --- | --- | --- | --- | --- |
| G | 0.003055 | 0.003055 | 0.003055 | slew 0.122474 ns, load 0.0063473 pF, !P&!CI |
| P | 0.002972 | 0.002984 | 0.002960 | slew 0.122474 ns, load 0.0063473 pF, !G&CI |
| CI | 0.003374 | 0.003374 | 0.003374 | slew 0.122474 ns, load 0.0063473 pF, !G&P |

### ovis_xgatec_2 at tt_025C_1v80

Load 0.019320 pF (FO4 of sky130_fd_sc_hd__a21oi_2). Area 20.0192 um^2, leakage 0.4194 nW, energy per output rise + fall 0.10620 pJ.

Worst over the arcs: cell_rise 0.2435 ns, cell_fall 0.1046 ns, rise_transition 0.2726 ns, fall_transition 0.1009 ns.

| arc | cell_rise ns | cell_fall ns | rise_transition ns | fall_transition ns |
| --- | --- | --- | --- | --- |
| Y<-CI | 0.1900 | 0.0996 | 0.2416 | 0.1007 |
| Y<-G | 0.2435 | 0.0849 | 0.2722 | 0.0801 |
| Y<-P | 0.2165 | 0.1046 | 0.2726 | 0.1009 |

| pin | capacitance pF | rise_capacitance pF | fall_capacitance pF | measured at |
| --- | --- | --- | --- | --- |
| G | 0.006362 | 0.006358 | 0.006365 | slew 0.122474 ns, load 0.0063473 pF, !P&!CI |
| P | 0.006847 | 0.006874 | 0.006821 | slew 0.122474 ns, load 0.0063473 pF, !G&CI |
| CI | 0.007639 | 0.007641 | 0.007637 | slew 0.122474 ns, load 0.0063473 pF, !G&P |

### ovis_xgatec_2 at ss_100C_1v60

Load 0.019320 pF (FO4 of sky130_fd_sc_hd__a21oi_2). Area 20.0192 um^2, leakage 2.787 nW, energy per output rise + fall 0.08587 pJ.

Worst over the arcs: cell_rise 0.3113 ns, cell_fall 0.1624 ns, rise_transition 0.3470 ns, fall_transition 0.1630 ns.

| arc | cell_rise ns | cell_fall ns | rise_transition ns | fall_transition ns |
| --- | --- | --- | --- | --- |
| Y<-CI | 0.2433 | 0.1530 | 0.3117 | 0.1628 |
| Y<-G | 0.3113 | 0.1198 | 0.3469 | 0.1196 |
| Y<-P | 0.2752 | 0.1624 | 0.3470 | 0.1630 |

| pin | capacitance pF | rise_capacitance pF | fall_capacitance pF | measured at |
| --- | --- | --- | --- | --- |
| G | 0.006277 | 0.006284 | 0.006271 | slew 0.122474 ns, load 0.0063473 pF, !P&!CI |
| P | 0.006757 | 0.006786 | 0.006727 | slew 0.122474 ns, load 0.0063473 pF, !G&CI |
| CI | 0.007552 | 0.007566 | 0.007538 | slew 0.122474 ns, load 0.0063473 pF, !G&P |

### ovis_xgatec_4 at tt_025C_1v80

Load 0.036952 pF (FO4 of sky130_fd_sc_hd__a21oi_4). Area 30.0288 um^2, leakage 0.6872 nW, energy per output rise + fall 0.20660 pJ.

Worst over the arcs: cell_rise 0.2228 ns, cell_fall 0.0999 ns, rise_transition 0.2476 ns, fall_transition 0.0970 ns.

| arc | cell_rise ns | cell_fall ns | rise_transition ns | fall_transition ns |
| --- | --- | --- | --- | --- |
| Y<-CI | 0.1890 | 0.0949 | 0.2423 | 0.0955 |
| Y<-G | 0.2228 | 0.0801 | 0.2476 | 0.0750 |
| Y<-P | 0.1957 | 0.0999 | 0.2469 | 0.0970 |

| pin | capacitance pF | rise_capacitance pF | fall_capacitance pF | measured at |
| --- | --- | --- | --- | --- |
| G | 0.012577 | 0.012576 | 0.012578 | slew 0.122474 ns, load 0.0063473 pF, !P&!CI |
| P | 0.013299 | 0.013357 | 0.013241 | slew 0.122474 ns, load 0.0063473 pF, !G&CI |
| CI | 0.013143 | 0.013151 | 0.013136 | slew 0.122474 ns, load 0.0063473 pF, !G&P |

### ovis_xgatec_4 at ss_100C_1v60

Load 0.036952 pF (FO4 of sky130_fd_sc_hd__a21oi_4). Area 30.0288 um^2, leakage 4.207 nW, energy per output rise + fall 0.16739 pJ.

Worst over the arcs: cell_rise 0.2870 ns, cell_fall 0.1532 ns, rise_transition 0.3181 ns, fall_transition 0.1538 ns.

| arc | cell_rise ns | cell_fall ns | rise_transition ns | fall_transition ns |
| --- | --- | --- | --- | --- |
| Y<-CI | 0.2403 | 0.1429 | 0.3096 | 0.1522 |
| Y<-G | 0.2870 | 0.1122 | 0.3181 | 0.1108 |
| Y<-P | 0.2509 | 0.1532 | 0.3180 | 0.1538 |

| pin | capacitance pF | rise_capacitance pF | fall_capacitance pF | measured at |
| --- | --- | --- | --- | --- |
| G | 0.012427 | 0.012428 | 0.012426 | slew 0.122474 ns, load 0.0063473 pF, !P&!CI |
| P | 0.013147 | 0.013201 | 0.013093 | slew 0.122474 ns, load 0.0063473 pF, !G&CI |
| CI | 0.012988 | 0.012994 | 0.012982 | slew 0.122474 ns, load 0.0063473 pF, !G&P |

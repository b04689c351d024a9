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

Load 0.009408 pF (FO4 of sky130_fd_sc_hd__a21oi_1). Area 12.5120 um^2, leakage 0.2097 nW, energy per output rise + fall 0.05237 pJ.

Worst over the arcs: cell_rise 0.2311 ns, cell_fall 0.1003 ns, rise_transition 0.2544 ns, fall_transition 0.0955 ns.

| arc | cell_rise ns | cell_fall ns | rise_transition ns | fall_transition ns |
| --- | --- | --- | --- | --- |
| Y<-CI | 0.1790 | 0.0961 | 0.2257 | 0.0954 |
| Y<-G | 0.2311 | 0.0794 | 0.2542 | 0.0711 |
| Y<-P | 0.2035 | 0.1003 | 0.2544 | 0.0955 |

| pin | capacitance pF | rise_capacitance pF | fall_capacitance pF | measured at |
| --- | --- | --- | --- | --- |
| G | 0.003088 | 0.003090 | 0.003086 | slew 0.122474 ns, load 0.0063473 pF, !P&!CI |
| P | 0.003018 | 0.003034 | 0.003002 | slew 0.122474 ns, load 0.0063473 pF, !G&CI |
| CI | 0.003417 | 0.003418 | 0.003416 | slew 0.122474 ns, load 0.0063473 pF, !G&P |

### ovis_xgatec_1 at ss_100C_1v60

Load 0.009408 pF (FO4 of sky130_fd_sc_hd__a21oi_1). Area 12.5120 um^2, leakage 1.394 nW, energy per output rise + fall 0.04251 pJ.

Worst over the arcs: cell_rise 0.2979 ns, cell_fall 0.1564 ns, rise_transition 0.3272 ns, fall_transition 0.1564 ns.

| arc | cell_rise ns | cell_fall ns | rise_transition ns | fall_transition ns |
| --- | --- | --- | --- | --- |
| Y<-CI | 0.2310 | 0.1483 | 0.2944 | 0.1564 |
| Y<-G | 0.2979 | 0.1133 | 0.3270 | 0.1089 |
| Y<-P | 0.2601 | 0.1564 | 0.3272 | 0.1564 |

| pin | capacitance pF | rise_capacitance pF | fall_capacitance pF | measured at |
| --- | --- | --- | --- | --- |
| G | 0.003049 | 0.003049 | 0.003048 | slew 0.122474 ns, load 0.0063473 pF, !P&!CI |
| P | 0.002978 | 0.002987 | 0.002970 | slew 0.122474 ns, load 0.0063473 pF, !G&CI |
| CI | 0.003372 | 0.003373 | 0.003371 | slew 0.122474 ns, load 0.0063473 pF, !G&P |

### ovis_xgatec_2 at tt_025C_1v80

Load 0.019320 pF (FO4 of sky130_fd_sc_hd__a21oi_2). Area 20.0192 um^2, leakage 0.4194 nW, energy per output rise + fall 0.10629 pJ.

Worst over the arcs: cell_rise 0.2431 ns, cell_fall 0.1046 ns, rise_transition 0.2721 ns, fall_transition 0.1008 ns.

| arc | cell_rise ns | cell_fall ns | rise_transition ns | fall_transition ns |
| --- | --- | --- | --- | --- |
| Y<-CI | 0.1897 | 0.0996 | 0.2408 | 0.1006 |
| Y<-G | 0.2431 | 0.0844 | 0.2720 | 0.0795 |
| Y<-P | 0.2163 | 0.1046 | 0.2721 | 0.1008 |

| pin | capacitance pF | rise_capacitance pF | fall_capacitance pF | measured at |
| --- | --- | --- | --- | --- |
| G | 0.006373 | 0.006376 | 0.006369 | slew 0.122474 ns, load 0.0063473 pF, !P&!CI |
| P | 0.006856 | 0.006880 | 0.006831 | slew 0.122474 ns, load 0.0063473 pF, !G&CI |
| CI | 0.007655 | 0.007651 | 0.007658 | slew 0.122474 ns, load 0.0063473 pF, !G&P |

### ovis_xgatec_2 at ss_100C_1v60

Load 0.019320 pF (FO4 of sky130_fd_sc_hd__a21oi_2). Area 20.0192 um^2, leakage 2.787 nW, energy per output rise + fall 0.08596 pJ.

Worst over the arcs: cell_rise 0.3108 ns, cell_fall 0.1625 ns, rise_transition 0.3467 ns, fall_transition 0.1630 ns.

| arc | cell_rise ns | cell_fall ns | rise_transition ns | fall_transition ns |
| --- | --- | --- | --- | --- |
| Y<-CI | 0.2431 | 0.1529 | 0.3110 | 0.1628 |
| Y<-G | 0.3108 | 0.1192 | 0.3467 | 0.1190 |
| Y<-P | 0.2751 | 0.1625 | 0.3467 | 0.1630 |

| pin | capacitance pF | rise_capacitance pF | fall_capacitance pF | measured at |
| --- | --- | --- | --- | --- |
| G | 0.006297 | 0.006302 | 0.006292 | slew 0.122474 ns, load 0.0063473 pF, !P&!CI |
| P | 0.006754 | 0.006785 | 0.006724 | slew 0.122474 ns, load 0.0063473 pF, !G&CI |
| CI | 0.007568 | 0.007570 | 0.007566 | slew 0.122474 ns, load 0.0063473 pF, !G&P |

### ovis_xgatec_4 at tt_025C_1v80

Load 0.036952 pF (FO4 of sky130_fd_sc_hd__a21oi_4). Area 30.0288 um^2, leakage 0.6872 nW, energy per output rise + fall 0.20664 pJ.

Worst over the arcs: cell_rise 0.2221 ns, cell_fall 0.0996 ns, rise_transition 0.2467 ns, fall_transition 0.0966 ns.

| arc | cell_rise ns | cell_fall ns | rise_transition ns | fall_transition ns |
| --- | --- | --- | --- | --- |
| Y<-CI | 0.1885 | 0.0946 | 0.2415 | 0.0952 |
| Y<-G | 0.2221 | 0.0798 | 0.2467 | 0.0745 |
| Y<-P | 0.1952 | 0.0996 | 0.2464 | 0.0966 |

| pin | capacitance pF | rise_capacitance pF | fall_capacitance pF | measured at |
| --- | --- | --- | --- | --- |
| G | 0.012608 | 0.012608 | 0.012607 | slew 0.122474 ns, load 0.0063473 pF, !P&!CI |
| P | 0.013339 | 0.013397 | 0.013281 | slew 0.122474 ns, load 0.0063473 pF, !G&CI |
| CI | 0.013187 | 0.013184 | 0.013191 | slew 0.122474 ns, load 0.0063473 pF, !G&P |

### ovis_xgatec_4 at ss_100C_1v60

Load 0.036952 pF (FO4 of sky130_fd_sc_hd__a21oi_4). Area 30.0288 um^2, leakage 4.207 nW, energy per output rise + fall 0.16742 pJ.

Worst over the arcs: cell_rise 0.2862 ns, cell_fall 0.1529 ns, rise_transition 0.3175 ns, fall_transition 0.1534 ns.

| arc | cell_rise ns | cell_fall ns | rise_transition ns | fall_transition ns |
| --- | --- | --- | --- | --- |
| Y<-CI | 0.2398 | 0.1426 | 0.3089 | 0.1519 |
| Y<-G | 0.2862 | 0.1119 | 0.3175 | 0.1103 |
| Y<-P | 0.2504 | 0.1529 | 0.3172 | 0.1534 |

| pin | capacitance pF | rise_capacitance pF | fall_capacitance pF | measured at |
| --- | --- | --- | --- | --- |
| G | 0.012456 | 0.012457 | 0.012454 | slew 0.122474 ns, load 0.0063473 pF, !P&!CI |
| P | 0.013190 | 0.013241 | 0.013140 | slew 0.122474 ns, load 0.0063473 pF, !G&CI |
| CI | 0.013024 | 0.013022 | 0.013025 | slew 0.122474 ns, load 0.0063473 pF, !G&P |

# csc0 — datasheet (ovis_csc0_1)

One-stage BBL carry select, Y = !(C0 | (C1 & CIN))

Function: `Y = !(C0 | (C1 & CIN))`

## Logic

- **Inputs that never happen:** `C0 & !C1` (C0=1 C1=0 CIN=0, C0=1 C1=0 CIN=1: 2 of 8 vectors). The cell relies on it: with such an input both networks conduct (switch level on cdl/ovis_csc0_1.cdl). Test vectors exclude it, the Verilog model drives X, and the Liberty holds leakage for 6 of 8 input states.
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

## Figures

From our Liberty at input slew 0.05 ns and, for each drive, the load of the kit comparison (reports/compare_kit.md): the FO4 load of the kit cell of that drive (4 x the largest `capacitance` of its input pins, kit tt_025C_1v80 Liberty), the same load at every corner. Leakage: cell_leakage_power, the average over the legal input states. Energy: internal energy of an output rise plus a fall on the worst arc, plus the load's C*VDD^2.

### ovis_csc0_1 at tt_025C_1v80

Load 0.009408 pF (FO4 of sky130_fd_sc_hd__a21oi_1). Area 15.0144 um^2, leakage 0.3731 nW, energy per output rise + fall 0.04605 pJ.

Worst over the arcs: cell_rise 0.1957 ns, cell_fall 0.0994 ns, rise_transition 0.2236 ns, fall_transition 0.0957 ns.

| arc | cell_rise ns | cell_fall ns | rise_transition ns | fall_transition ns |
| --- | --- | --- | --- | --- |
| Y<-C0 | 0.1957 | 0.0729 | 0.2236 | 0.0628 |
| Y<-C1 | 0.1112 | 0.0994 | 0.1222 | 0.0957 |
| Y<-CIN | 0.1807 | 0.0962 | 0.2236 | 0.0956 |

| pin | capacitance pF | rise_capacitance pF | fall_capacitance pF | measured at |
| --- | --- | --- | --- | --- |
| C0 | 0.003050 | 0.003050 | 0.003049 | slew 0.122474 ns, load 0.0063473 pF, C1&!CIN |
| C1 | 0.002992 | 0.003005 | 0.002979 | slew 0.122474 ns, load 0.0063473 pF, !C0&CIN |
| CIN | 0.003328 | 0.003329 | 0.003327 | slew 0.122474 ns, load 0.0063473 pF, !C0&C1 |

### ovis_csc0_1 at ss_100C_1v60

Load 0.009408 pF (FO4 of sky130_fd_sc_hd__a21oi_1). Area 15.0144 um^2, leakage 2.21 nW, energy per output rise + fall 0.03734 pJ.

Worst over the arcs: cell_rise 0.2538 ns, cell_fall 0.1549 ns, rise_transition 0.2916 ns, fall_transition 0.1564 ns.

| arc | cell_rise ns | cell_fall ns | rise_transition ns | fall_transition ns |
| --- | --- | --- | --- | --- |
| Y<-C0 | 0.2538 | 0.1031 | 0.2916 | 0.0956 |
| Y<-C1 | 0.1368 | 0.1549 | 0.1538 | 0.1564 |
| Y<-CIN | 0.2332 | 0.1483 | 0.2915 | 0.1564 |

| pin | capacitance pF | rise_capacitance pF | fall_capacitance pF | measured at |
| --- | --- | --- | --- | --- |
| C0 | 0.003008 | 0.003013 | 0.003003 | slew 0.122474 ns, load 0.0063473 pF, C1&!CIN |
| C1 | 0.002946 | 0.002961 | 0.002930 | slew 0.122474 ns, load 0.0063473 pF, !C0&CIN |
| CIN | 0.003283 | 0.003288 | 0.003277 | slew 0.122474 ns, load 0.0063473 pF, !C0&C1 |

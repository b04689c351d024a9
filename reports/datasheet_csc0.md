# ovis_csc0_1 — datasheet

One-stage BBL carry select, Y = !(C0 | (C1 & CIN))

Function: `Y = !(C0 | (C1 & CIN))`

**Inputs that never happen:** `C0 & !C1`. The cell relies on it: with such an input both networks conduct. Test vectors exclude it and the Verilog model drives X.

| branch | devices (rail side first), W um at x1 |
| --- | --- |
| pull-up | C1 1 |
| pull-up | C0 1 — CIN 1 |
| pull-down | C0 0.65 |
| pull-down | C1 0.65 — CIN 0.65 |

## tt_025C_1v80

Area 15.0144 um^2, leakage (average of legal states) 0.3731 nW.

| arc | cell_rise ns | cell_fall ns | rise_transition ns | fall_transition ns | at slew 0.122474 ns, load 0.0063473 pF |
| --- | --- | --- | --- | --- | --- |
| Y<-C0 | 0.1789 | 0.0886 | 0.1691 | 0.0596 | |
| Y<-C1 | 0.1198 | 0.1025 | 0.0987 | 0.0759 | |
| Y<-CIN | 0.1643 | 0.1036 | 0.1691 | 0.0785 | |

| pin | capacitance pF |
| --- | --- |
| C0 | 0.00305 |
| C1 | 0.00299 |
| CIN | 0.00333 |

Energy per output rise + fall at that point: 0.0356 pJ.

## ss_100C_1v60

Area 15.0144 um^2, leakage (average of legal states) 2.21 nW.

| arc | cell_rise ns | cell_fall ns | rise_transition ns | fall_transition ns | at slew 0.122474 ns, load 0.0063473 pF |
| --- | --- | --- | --- | --- | --- |
| Y<-C0 | 0.2266 | 0.1174 | 0.2212 | 0.0775 | |
| Y<-C1 | 0.1413 | 0.1503 | 0.1196 | 0.1185 | |
| Y<-CIN | 0.2056 | 0.1469 | 0.2212 | 0.1183 | |

| pin | capacitance pF |
| --- | --- |
| C0 | 0.00301 |
| C1 | 0.00295 |
| CIN | 0.00328 |

Energy per output rise + fall at that point: 0.0292 pJ.

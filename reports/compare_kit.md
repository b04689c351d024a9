# OVIS cells beside the kit's cells of the same shape and drive

Point of comparison: corner tt_025C_1v80, input slew 0.05 ns (the Liberty slew index: 20%-80% in both libraries, slew_derate_from_library 1), load = the kit cell's FO4 load: 4 x the largest `capacitance` among the kit cell's input pins in the kit's tt_025C_1v80 Liberty, for each kit drive. Our cell at drive d is compared at the load of the kit cell at drive d.

Each cell twice:
- **Liberty**: the figure its Liberty gives at that point (bilinear lookup). Ours is characterized by OVIS with ngspice on the cell's Magic R+C extraction; the kit's are as shipped.
- **bench**: the independent bench (`ovis.bench`) simulating the cell's Magic R+C extraction (`ovis.signoff.magic.extract_rc`, one recipe for all). The kit cells are extracted from a GDS of their own cut from the kit's GDS, for this comparison only; nothing of their layout is used in ours. Compare like with like: bench with bench.

Worst: the slowest arc and sensitizing state (legal vectors only). Energy: internal energy of an output rise plus a fall on the worst arc, plus the load's C*VDD^2. Leakage: the Liberty's cell_leakage_power; the bench's is the average over the legal input states. Area: the Liberty's; the cell boundary in the GDS for the bench rows. Pin capacitance: the Liberty's `capacitance`; the bench's is the charge the input's driver pushes in over an edge / VDD, mean of the rising and falling edge, at the comparison point, worst sensitizing state.
Reported, not passed or failed.

## Pairs

| our cell | kit cell | shape | why |
| --- | --- | --- | --- |
| ovis_csc0_1, ovis_csc0_2, ovis_csc0_4 | sky130_fd_sc_hd__a21oi_1, sky130_fd_sc_hd__a21oi_2, sky130_fd_sc_hd__a21oi_4 | AOI21 | a21oi, Y = !((A1&A2) | B1), is the AOI21 that CS-C0's !(C0 | (C1&CIN)) is |
| ovis_fa_1, ovis_fa_2, ovis_fa_4 | sky130_fd_sc_hd__fa_1, sky130_fd_sc_hd__fa_2, sky130_fd_sc_hd__fa_4 | full adder | fa, COUT = majority(A, B, CIN) and SUM = A ^ B ^ CIN, is the kit's full adder; it too is a mirror adder with output inverters |
| ovis_xgate_1, ovis_xgate_2, ovis_xgate_4 | sky130_fd_sc_hd__o21ai_1, sky130_fd_sc_hd__o21ai_2, sky130_fd_sc_hd__o21ai_4 | OAI21 | o21ai, Y = !((A1|A2) & B1), is the OAI21 that the X-gate's !(C1 & (C0|CIN)) is |
| ovis_xgatec_1, ovis_xgatec_2, ovis_xgatec_4 | sky130_fd_sc_hd__a21oi_1, sky130_fd_sc_hd__a21oi_2, sky130_fd_sc_hd__a21oi_4 | AOI21 | a21oi, Y = !((A1&A2) | B1), is the AOI21 that the complementary X-gate's !(G | (P&CI)) is |

| our cell | our pin | kit pin | network | place in both | why |
| --- | --- | --- | --- | --- | --- |
| csc0 | C0 | B1 | pulldown | alone | the OR input: one pull-down device of its own |
| csc0 | CIN | A1 | pulldown | output side | AND input next to Y; CIN is the late carry |
| csc0 | C1 | A2 | pulldown | rail side | AND input next to VGND |
| fa | A | A | both | role | an operand bit; both functions are symmetric in the inputs, so only the role pairs them |
| fa | B | B | both | role | the other operand bit |
| fa | CIN | CIN | both | role | the carry-in, the late input of a ripple chain in both cells |
| xgate | C1 | B1 | pullup | alone | the AND input: one pull-up device of its own |
| xgate | CIN | A2 | pullup | output side | OR input next to Y; CIN is the late carry |
| xgate | C0 | A1 | pullup | rail side | OR input next to VPWR |
| xgatec | G | B1 | pulldown | alone | the OR input (generate): one pull-down device of its own |
| xgatec | CI | A1 | pulldown | output side | AND input next to Y; CI is the late carry |
| xgatec | P | A2 | pulldown | rail side | AND input next to VGND |

The pairing makes our function the kit cell's on each of our legal vectors, and each place holds in our hand CDL and in the kit's SPICE netlist at every drive (checked when the report is made).

## FO4 loads

| kit cell | input pin capacitance pF | largest | FO4 load pF |
| --- | --- | --- | --- |
| sky130_fd_sc_hd__a21oi_1 | A1 0.002352, A2 0.002321, B1 0.002323 | A1 | 0.009408 |
| sky130_fd_sc_hd__a21oi_2 | A1 0.004443, A2 0.004830, B1 0.004413 | A2 | 0.019320 |
| sky130_fd_sc_hd__a21oi_4 | A1 0.008571, A2 0.009238, B1 0.008596 | A2 | 0.036952 |
| sky130_fd_sc_hd__fa_1 | A 0.006729, B 0.006026, CIN 0.004523 | A | 0.026916 |
| sky130_fd_sc_hd__fa_2 | A 0.007704, B 0.006954, CIN 0.005090 | A | 0.030816 |
| sky130_fd_sc_hd__fa_4 | A 0.007700, B 0.006977, CIN 0.005104 | A | 0.030800 |
| sky130_fd_sc_hd__o21ai_1 | A1 0.002335, A2 0.002459, B1 0.001996 | A2 | 0.009836 |
| sky130_fd_sc_hd__o21ai_2 | A1 0.004832, A2 0.004422, B1 0.004379 | A1 | 0.019328 |
| sky130_fd_sc_hd__o21ai_4 | A1 0.009144, A2 0.008474, B1 0.008692 | A1 | 0.036576 |

## Figures

### ovis_csc0_1 beside sky130_fd_sc_hd__a21oi_1

Load 0.009408 pF (FO4 of sky130_fd_sc_hd__a21oi_1), input slew 0.05 ns, tt_025C_1v80.

| cell | source | worst rise ns | worst fall ns | worst rise transition ns | worst fall transition ns | energy rise+fall pJ | leakage nW | area um^2 |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| ovis_csc0_1 | Liberty | 0.1960 | 0.0993 | 0.2244 | 0.0958 | 0.04619 | 0.3731 | 12.5120 |
| ovis_csc0_1 | bench | 0.1961 | 0.0994 | 0.2242 | 0.0957 | 0.04619 | 0.3731 | 12.5120 |
| sky130_fd_sc_hd__a21oi_1 | Liberty | 0.2312 | 0.0948 | 0.2343 | 0.0847 | 0.04555 | 0.001652 | 5.0048 |
| sky130_fd_sc_hd__a21oi_1 | bench | 0.2797 | 0.1079 | 0.2985 | 0.1030 | 0.04758 | 0.001505 | 5.0048 |

| pin (ours / kit) | ovis_csc0_1 Liberty pF | ovis_csc0_1 bench pF | sky130_fd_sc_hd__a21oi_1 Liberty pF | sky130_fd_sc_hd__a21oi_1 bench pF |
| --- | --- | --- | --- | --- |
| C0 / B1 | 0.003096 | 0.003100 | 0.002323 | 0.002827 |
| CIN / A1 | 0.003407 | 0.003412 | 0.002352 | 0.002919 |
| C1 / A2 | 0.003032 | 0.003039 | 0.002321 | 0.002535 |

### ovis_csc0_2 beside sky130_fd_sc_hd__a21oi_2

Load 0.019320 pF (FO4 of sky130_fd_sc_hd__a21oi_2), input slew 0.05 ns, tt_025C_1v80.

| cell | source | worst rise ns | worst fall ns | worst rise transition ns | worst fall transition ns | energy rise+fall pJ | leakage nW | area um^2 |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| ovis_csc0_2 | Liberty | 0.2193 | 0.1071 | 0.2548 | 0.1057 | 0.09731 | 0.7462 | 20.0192 |
| ovis_csc0_2 | bench | 0.2195 | 0.1073 | 0.2548 | 0.1056 | 0.09730 | 0.7462 | 20.0192 |
| sky130_fd_sc_hd__a21oi_2 | Liberty | 0.2516 | 0.0908 | 0.2582 | 0.0813 | 0.09112 | 0.001788 | 8.7584 |
| sky130_fd_sc_hd__a21oi_2 | bench | 0.2770 | 0.1061 | 0.2952 | 0.1019 | 0.09447 | 0.003009 | 8.7584 |

| pin (ours / kit) | ovis_csc0_2 Liberty pF | ovis_csc0_2 bench pF | sky130_fd_sc_hd__a21oi_2 Liberty pF | sky130_fd_sc_hd__a21oi_2 bench pF |
| --- | --- | --- | --- | --- |
| C0 / B1 | 0.005827 | 0.005843 | 0.004413 | 0.005163 |
| CIN / A1 | 0.007289 | 0.007301 | 0.004443 | 0.005048 |
| C1 / A2 | 0.006203 | 0.006213 | 0.004830 | 0.005493 |

### ovis_csc0_4 beside sky130_fd_sc_hd__a21oi_4

Load 0.036952 pF (FO4 of sky130_fd_sc_hd__a21oi_4), input slew 0.05 ns, tt_025C_1v80.

| cell | source | worst rise ns | worst fall ns | worst rise transition ns | worst fall transition ns | energy rise+fall pJ | leakage nW | area um^2 |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| ovis_csc0_4 | Liberty | 0.1918 | 0.0969 | 0.2242 | 0.0917 | 0.17762 | 1.231 | 27.5264 |
| ovis_csc0_4 | bench | 0.1919 | 0.0969 | 0.2243 | 0.0916 | 0.17758 | 1.231 | 27.5264 |
| sky130_fd_sc_hd__a21oi_4 | Liberty | 0.2860 | 0.0963 | 0.2971 | 0.0906 | 0.17620 | 0.003196 | 16.2656 |
| sky130_fd_sc_hd__a21oi_4 | bench | 0.2988 | 0.1139 | 0.3273 | 0.1139 | 0.18258 | 0.006021 | 16.2656 |

| pin (ours / kit) | ovis_csc0_4 Liberty pF | ovis_csc0_4 bench pF | sky130_fd_sc_hd__a21oi_4 Liberty pF | sky130_fd_sc_hd__a21oi_4 bench pF |
| --- | --- | --- | --- | --- |
| C0 / B1 | 0.013268 | 0.013299 | 0.008596 | 0.010102 |
| CIN / A1 | 0.013374 | 0.013395 | 0.008571 | 0.009868 |
| C1 / A2 | 0.013073 | 0.013085 | 0.009238 | 0.010384 |

### ovis_fa_1 beside sky130_fd_sc_hd__fa_1

Load 0.026916 pF (FO4 of sky130_fd_sc_hd__fa_1), input slew 0.05 ns, tt_025C_1v80.

| cell | source | worst rise ns | worst fall ns | worst rise transition ns | worst fall transition ns | energy rise+fall pJ | leakage nW | area um^2 |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| ovis_fa_1 | Liberty | 0.4364 | 0.4471 | 0.2198 | 0.1405 | 0.27603 | 1.093 | 47.5456 |
| ovis_fa_1 | bench | 0.4364 | 0.4494 | 0.2199 | 0.1410 | 0.27610 | 1.093 | 47.5456 |
| sky130_fd_sc_hd__fa_1 | Liberty | 0.6980 | 0.6101 | 0.2737 | 0.1902 | 0.12647 | 0.007299 | 20.0192 |
| sky130_fd_sc_hd__fa_1 | bench | 0.7710 | 0.6450 | 0.3537 | 0.2145 | 0.23002 | 0.008731 | 20.0192 |

| pin (ours / kit) | ovis_fa_1 Liberty pF | ovis_fa_1 bench pF | sky130_fd_sc_hd__fa_1 Liberty pF | sky130_fd_sc_hd__fa_1 bench pF |
| --- | --- | --- | --- | --- |
| A / A | 0.013644 | 0.013665 | 0.006729 | 0.008684 |
| B / B | 0.014138 | 0.014491 | 0.006026 | 0.008418 |
| CIN / CIN | 0.010420 | 0.010431 | 0.004523 | 0.006432 |

Every arc (a pin whose arc to an output is positive unate in some side states and negative in others has one per sense), worst over its sensitizing states:

| arc | cell | source | cell_rise ns | cell_fall ns | rise_transition ns | fall_transition ns |
| --- | --- | --- | --- | --- | --- | --- |
| COUT<-A | ovis_fa_1 | Liberty | 0.2956 | 0.2893 | 0.2198 | 0.1195 |
| COUT<-A | ovis_fa_1 | bench | 0.2960 | 0.2906 | 0.2199 | 0.1201 |
| COUT<-A | sky130_fd_sc_hd__fa_1 | Liberty | 0.3264 | 0.5538 | 0.2704 | 0.1829 |
| COUT<-A | sky130_fd_sc_hd__fa_1 | bench | 0.3892 | 0.5738 | 0.3523 | 0.2027 |
| COUT<-B | ovis_fa_1 | Liberty | 0.2995 | 0.2778 | 0.2165 | 0.1246 |
| COUT<-B | ovis_fa_1 | bench | 0.2999 | 0.2790 | 0.2160 | 0.1253 |
| COUT<-B | sky130_fd_sc_hd__fa_1 | Liberty | 0.3274 | 0.5258 | 0.2716 | 0.1830 |
| COUT<-B | sky130_fd_sc_hd__fa_1 | bench | 0.3967 | 0.5771 | 0.3527 | 0.2129 |
| COUT<-CIN | ovis_fa_1 | Liberty | 0.2720 | 0.2685 | 0.2198 | 0.1258 |
| COUT<-CIN | ovis_fa_1 | bench | 0.2724 | 0.2698 | 0.2198 | 0.1265 |
| COUT<-CIN | sky130_fd_sc_hd__fa_1 | Liberty | 0.3223 | 0.5001 | 0.2715 | 0.1824 |
| COUT<-CIN | sky130_fd_sc_hd__fa_1 | bench | 0.3895 | 0.5379 | 0.3528 | 0.2145 |
| SUM<-A negative_unate | ovis_fa_1 | Liberty | 0.4364 | 0.4471 | 0.2062 | 0.1405 |
| SUM<-A negative_unate | ovis_fa_1 | bench | 0.4364 | 0.4494 | 0.2051 | 0.1410 |
| SUM<-A negative_unate | sky130_fd_sc_hd__fa_1 | Liberty | 0.6980 | 0.5017 | 0.2731 | 0.1623 |
| SUM<-A negative_unate | sky130_fd_sc_hd__fa_1 | bench | 0.7693 | 0.5404 | 0.3530 | 0.1912 |
| SUM<-A positive_unate | ovis_fa_1 | Liberty | 0.2817 | 0.3802 | 0.2062 | 0.1300 |
| SUM<-A positive_unate | ovis_fa_1 | bench | 0.2823 | 0.3819 | 0.2055 | 0.1303 |
| SUM<-A positive_unate | sky130_fd_sc_hd__fa_1 | Liberty | 0.3235 | 0.6101 | 0.2728 | 0.1895 |
| SUM<-A positive_unate | sky130_fd_sc_hd__fa_1 | bench | 0.3978 | 0.6450 | 0.3535 | 0.2065 |
| SUM<-B negative_unate | ovis_fa_1 | Liberty | 0.4168 | 0.4435 | 0.2043 | 0.1399 |
| SUM<-B negative_unate | ovis_fa_1 | bench | 0.4167 | 0.4452 | 0.2037 | 0.1403 |
| SUM<-B negative_unate | sky130_fd_sc_hd__fa_1 | Liberty | 0.6674 | 0.5313 | 0.2728 | 0.1637 |
| SUM<-B negative_unate | sky130_fd_sc_hd__fa_1 | bench | 0.7710 | 0.5689 | 0.3530 | 0.1902 |
| SUM<-B positive_unate | ovis_fa_1 | Liberty | 0.2779 | 0.3654 | 0.2071 | 0.1300 |
| SUM<-B positive_unate | ovis_fa_1 | bench | 0.2785 | 0.3671 | 0.2064 | 0.1302 |
| SUM<-B positive_unate | sky130_fd_sc_hd__fa_1 | Liberty | 0.3179 | 0.5907 | 0.2737 | 0.1902 |
| SUM<-B positive_unate | sky130_fd_sc_hd__fa_1 | bench | 0.3922 | 0.6263 | 0.3537 | 0.2065 |
| SUM<-CIN negative_unate | ovis_fa_1 | Liberty | 0.4059 | 0.4349 | 0.2068 | 0.1320 |
| SUM<-CIN negative_unate | ovis_fa_1 | bench | 0.4060 | 0.4360 | 0.2058 | 0.1315 |
| SUM<-CIN negative_unate | sky130_fd_sc_hd__fa_1 | Liberty | 0.6426 | 0.5247 | 0.2729 | 0.1636 |
| SUM<-CIN negative_unate | sky130_fd_sc_hd__fa_1 | bench | 0.7295 | 0.5618 | 0.3527 | 0.1797 |
| SUM<-CIN positive_unate | ovis_fa_1 | Liberty | 0.2761 | 0.3499 | 0.2062 | 0.1381 |
| SUM<-CIN positive_unate | ovis_fa_1 | bench | 0.2766 | 0.3516 | 0.2055 | 0.1388 |
| SUM<-CIN positive_unate | sky130_fd_sc_hd__fa_1 | Liberty | 0.3161 | 0.5714 | 0.2731 | 0.1892 |
| SUM<-CIN positive_unate | sky130_fd_sc_hd__fa_1 | bench | 0.3883 | 0.6224 | 0.3535 | 0.2065 |

Energy per input edge (pJ): all the supply gives over an input rise and fall, internal energy and every load the edges toggle, halved; the worst side state. The kit's Liberty does not say how it shares an edge that toggles both outputs between them, so its figure counts one load.

| energy per input edge, pin (ours / kit) | ovis_fa_1 Liberty pJ | ovis_fa_1 bench pJ | sky130_fd_sc_hd__fa_1 Liberty pJ | sky130_fd_sc_hd__fa_1 bench pJ |
| --- | --- | --- | --- | --- |
| energy A / A | 0.13650 | 0.13653 | 0.06324 | 0.11418 |
| energy B / B | 0.13801 | 0.13729 | 0.06296 | 0.11491 |
| energy CIN / CIN | 0.13474 | 0.13464 | 0.06307 | 0.11501 |

### ovis_fa_2 beside sky130_fd_sc_hd__fa_2

Load 0.030816 pF (FO4 of sky130_fd_sc_hd__fa_2), input slew 0.05 ns, tt_025C_1v80.

| cell | source | worst rise ns | worst fall ns | worst rise transition ns | worst fall transition ns | energy rise+fall pJ | leakage nW | area um^2 |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| ovis_fa_2 | Liberty | 0.4637 | 0.5178 | 0.1397 | 0.1259 | 0.33188 | 1.659 | 50.0480 |
| ovis_fa_2 | bench | 0.4638 | 0.5189 | 0.1395 | 0.1267 | 0.33167 | 1.659 | 50.0480 |
| sky130_fd_sc_hd__fa_2 | Liberty | 0.6708 | 0.5593 | 0.1832 | 0.1470 | 0.15457 | 0.006476 | 22.5216 |
| sky130_fd_sc_hd__fa_2 | bench | 0.6831 | 0.5592 | 0.2193 | 0.1572 | 0.28024 | 0.009598 | 22.5216 |

| pin (ours / kit) | ovis_fa_2 Liberty pF | ovis_fa_2 bench pF | sky130_fd_sc_hd__fa_2 Liberty pF | sky130_fd_sc_hd__fa_2 bench pF |
| --- | --- | --- | --- | --- |
| A / A | 0.013801 | 0.013845 | 0.007704 | 0.009423 |
| B / B | 0.013904 | 0.014295 | 0.006954 | 0.009286 |
| CIN / CIN | 0.010429 | 0.010438 | 0.005090 | 0.006906 |

Every arc (a pin whose arc to an output is positive unate in some side states and negative in others has one per sense), worst over its sensitizing states:

| arc | cell | source | cell_rise ns | cell_fall ns | rise_transition ns | fall_transition ns |
| --- | --- | --- | --- | --- | --- | --- |
| COUT<-A | ovis_fa_2 | Liberty | 0.2638 | 0.2921 | 0.1377 | 0.0921 |
| COUT<-A | ovis_fa_2 | bench | 0.2643 | 0.2929 | 0.1375 | 0.0922 |
| COUT<-A | sky130_fd_sc_hd__fa_2 | Liberty | 0.2964 | 0.4729 | 0.1758 | 0.1331 |
| COUT<-A | sky130_fd_sc_hd__fa_2 | bench | 0.3260 | 0.4697 | 0.2111 | 0.1444 |
| COUT<-B | ovis_fa_2 | Liberty | 0.2681 | 0.2810 | 0.1378 | 0.0962 |
| COUT<-B | ovis_fa_2 | bench | 0.2686 | 0.2818 | 0.1375 | 0.0964 |
| COUT<-B | sky130_fd_sc_hd__fa_2 | Liberty | 0.2960 | 0.4451 | 0.1790 | 0.1335 |
| COUT<-B | sky130_fd_sc_hd__fa_2 | bench | 0.3311 | 0.4666 | 0.2137 | 0.1550 |
| COUT<-CIN | ovis_fa_2 | Liberty | 0.2340 | 0.2719 | 0.1369 | 0.0976 |
| COUT<-CIN | ovis_fa_2 | bench | 0.2345 | 0.2727 | 0.1367 | 0.0978 |
| COUT<-CIN | sky130_fd_sc_hd__fa_2 | Liberty | 0.2912 | 0.4256 | 0.1793 | 0.1320 |
| COUT<-CIN | sky130_fd_sc_hd__fa_2 | bench | 0.3241 | 0.4446 | 0.2138 | 0.1572 |
| SUM<-A negative_unate | ovis_fa_2 | Liberty | 0.4637 | 0.5158 | 0.1362 | 0.1259 |
| SUM<-A negative_unate | ovis_fa_2 | bench | 0.4638 | 0.5170 | 0.1358 | 0.1267 |
| SUM<-A negative_unate | sky130_fd_sc_hd__fa_2 | Liberty | 0.6708 | 0.4971 | 0.1816 | 0.1173 |
| SUM<-A negative_unate | sky130_fd_sc_hd__fa_2 | bench | 0.6831 | 0.5217 | 0.2159 | 0.1457 |
| SUM<-A positive_unate | ovis_fa_2 | Liberty | 0.2697 | 0.4258 | 0.1392 | 0.1152 |
| SUM<-A positive_unate | ovis_fa_2 | bench | 0.2704 | 0.4268 | 0.1389 | 0.1155 |
| SUM<-A positive_unate | sky130_fd_sc_hd__fa_2 | Liberty | 0.3095 | 0.5593 | 0.1830 | 0.1462 |
| SUM<-A positive_unate | sky130_fd_sc_hd__fa_2 | bench | 0.3551 | 0.5592 | 0.2192 | 0.1568 |
| SUM<-B negative_unate | ovis_fa_2 | Liberty | 0.4493 | 0.5178 | 0.1360 | 0.1251 |
| SUM<-B negative_unate | ovis_fa_2 | bench | 0.4492 | 0.5189 | 0.1357 | 0.1257 |
| SUM<-B negative_unate | sky130_fd_sc_hd__fa_2 | Liberty | 0.6409 | 0.5147 | 0.1815 | 0.1184 |
| SUM<-B negative_unate | sky130_fd_sc_hd__fa_2 | bench | 0.6762 | 0.5360 | 0.2159 | 0.1444 |
| SUM<-B positive_unate | ovis_fa_2 | Liberty | 0.2659 | 0.4113 | 0.1397 | 0.1134 |
| SUM<-B positive_unate | ovis_fa_2 | bench | 0.2665 | 0.4123 | 0.1395 | 0.1137 |
| SUM<-B positive_unate | sky130_fd_sc_hd__fa_2 | Liberty | 0.3040 | 0.5395 | 0.1832 | 0.1460 |
| SUM<-B positive_unate | sky130_fd_sc_hd__fa_2 | bench | 0.3485 | 0.5406 | 0.2193 | 0.1568 |
| SUM<-CIN negative_unate | ovis_fa_2 | Liberty | 0.4339 | 0.5065 | 0.1356 | 0.1171 |
| SUM<-CIN negative_unate | ovis_fa_2 | bench | 0.4340 | 0.5075 | 0.1354 | 0.1174 |
| SUM<-CIN negative_unate | sky130_fd_sc_hd__fa_2 | Liberty | 0.6292 | 0.5095 | 0.1799 | 0.1185 |
| SUM<-CIN negative_unate | sky130_fd_sc_hd__fa_2 | bench | 0.6551 | 0.5290 | 0.2145 | 0.1313 |
| SUM<-CIN positive_unate | ovis_fa_2 | Liberty | 0.2646 | 0.3976 | 0.1390 | 0.1204 |
| SUM<-CIN positive_unate | ovis_fa_2 | bench | 0.2653 | 0.3986 | 0.1388 | 0.1208 |
| SUM<-CIN positive_unate | sky130_fd_sc_hd__fa_2 | Liberty | 0.3042 | 0.5114 | 0.1830 | 0.1470 |
| SUM<-CIN positive_unate | sky130_fd_sc_hd__fa_2 | bench | 0.3475 | 0.5256 | 0.2188 | 0.1567 |

Energy per input edge (pJ): all the supply gives over an input rise and fall, internal energy and every load the edges toggle, halved; the worst side state. The kit's Liberty does not say how it shares an edge that toggles both outputs between them, so its figure counts one load.

| energy per input edge, pin (ours / kit) | ovis_fa_2 Liberty pJ | ovis_fa_2 bench pJ | sky130_fd_sc_hd__fa_2 Liberty pJ | sky130_fd_sc_hd__fa_2 bench pJ |
| --- | --- | --- | --- | --- |
| energy A / A | 0.16429 | 0.16418 | 0.07729 | 0.13947 |
| energy B / B | 0.16594 | 0.16518 | 0.07674 | 0.14012 |
| energy CIN / CIN | 0.16277 | 0.16268 | 0.07711 | 0.13982 |

### ovis_fa_4 beside sky130_fd_sc_hd__fa_4

Load 0.030800 pF (FO4 of sky130_fd_sc_hd__fa_4), input slew 0.05 ns, tt_025C_1v80.

| cell | source | worst rise ns | worst fall ns | worst rise transition ns | worst fall transition ns | energy rise+fall pJ | leakage nW | area um^2 |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| ovis_fa_4 | Liberty | 0.5861 | 0.6866 | 0.1101 | 0.1289 | 0.41441 | 2.792 | 60.0576 |
| ovis_fa_4 | bench | 0.5865 | 0.6874 | 0.1100 | 0.1293 | 0.41379 | 2.792 | 60.0576 |
| sky130_fd_sc_hd__fa_4 | Liberty | 0.8925 | 0.7158 | 0.1336 | 0.1591 | 0.17417 | 0.008068 | 27.5264 |
| sky130_fd_sc_hd__fa_4 | bench | 0.8663 | 0.7039 | 0.1503 | 0.1641 | 0.32780 | 0.01541 | 27.5264 |

| pin (ours / kit) | ovis_fa_4 Liberty pF | ovis_fa_4 bench pF | sky130_fd_sc_hd__fa_4 Liberty pF | sky130_fd_sc_hd__fa_4 bench pF |
| --- | --- | --- | --- | --- |
| A / A | 0.013769 | 0.013841 | 0.007700 | 0.009463 |
| B / B | 0.013942 | 0.014319 | 0.006977 | 0.009287 |
| CIN / CIN | 0.010409 | 0.010421 | 0.005104 | 0.006876 |

Every arc (a pin whose arc to an output is positive unate in some side states and negative in others has one per sense), worst over its sensitizing states:

| arc | cell | source | cell_rise ns | cell_fall ns | rise_transition ns | fall_transition ns |
| --- | --- | --- | --- | --- | --- | --- |
| COUT<-A | ovis_fa_4 | Liberty | 0.2748 | 0.3337 | 0.1018 | 0.0845 |
| COUT<-A | ovis_fa_4 | bench | 0.2754 | 0.3343 | 0.1015 | 0.0847 |
| COUT<-A | sky130_fd_sc_hd__fa_4 | Liberty | 0.3041 | 0.5698 | 0.1223 | 0.1315 |
| COUT<-A | sky130_fd_sc_hd__fa_4 | bench | 0.3204 | 0.5542 | 0.1374 | 0.1354 |
| COUT<-B | ovis_fa_4 | Liberty | 0.2796 | 0.3211 | 0.1017 | 0.0870 |
| COUT<-B | ovis_fa_4 | bench | 0.2801 | 0.3217 | 0.1016 | 0.0870 |
| COUT<-B | sky130_fd_sc_hd__fa_4 | Liberty | 0.3060 | 0.5412 | 0.1277 | 0.1319 |
| COUT<-B | sky130_fd_sc_hd__fa_4 | bench | 0.3262 | 0.5522 | 0.1419 | 0.1417 |
| COUT<-CIN | ovis_fa_4 | Liberty | 0.2378 | 0.3143 | 0.0975 | 0.0884 |
| COUT<-CIN | ovis_fa_4 | bench | 0.2383 | 0.3149 | 0.0973 | 0.0886 |
| COUT<-CIN | sky130_fd_sc_hd__fa_4 | Liberty | 0.3012 | 0.4991 | 0.1280 | 0.1254 |
| COUT<-CIN | sky130_fd_sc_hd__fa_4 | bench | 0.3191 | 0.5240 | 0.1422 | 0.1433 |
| SUM<-A negative_unate | ovis_fa_4 | Liberty | 0.5861 | 0.6828 | 0.1050 | 0.1289 |
| SUM<-A negative_unate | ovis_fa_4 | bench | 0.5865 | 0.6836 | 0.1049 | 0.1293 |
| SUM<-A negative_unate | sky130_fd_sc_hd__fa_4 | Liberty | 0.8925 | 0.6600 | 0.1323 | 0.1171 |
| SUM<-A negative_unate | sky130_fd_sc_hd__fa_4 | bench | 0.8663 | 0.6904 | 0.1458 | 0.1392 |
| SUM<-A positive_unate | ovis_fa_4 | Liberty | 0.3011 | 0.5349 | 0.1100 | 0.1231 |
| SUM<-A positive_unate | ovis_fa_4 | bench | 0.3019 | 0.5355 | 0.1097 | 0.1229 |
| SUM<-A positive_unate | sky130_fd_sc_hd__fa_4 | Liberty | 0.3340 | 0.7158 | 0.1333 | 0.1582 |
| SUM<-A positive_unate | sky130_fd_sc_hd__fa_4 | bench | 0.3691 | 0.7006 | 0.1503 | 0.1641 |
| SUM<-B negative_unate | ovis_fa_4 | Liberty | 0.5757 | 0.6866 | 0.1049 | 0.1281 |
| SUM<-B negative_unate | ovis_fa_4 | bench | 0.5760 | 0.6874 | 0.1048 | 0.1283 |
| SUM<-B negative_unate | sky130_fd_sc_hd__fa_4 | Liberty | 0.8619 | 0.6829 | 0.1321 | 0.1193 |
| SUM<-B negative_unate | sky130_fd_sc_hd__fa_4 | bench | 0.8658 | 0.7039 | 0.1457 | 0.1381 |
| SUM<-B positive_unate | ovis_fa_4 | Liberty | 0.2974 | 0.5180 | 0.1101 | 0.1196 |
| SUM<-B positive_unate | ovis_fa_4 | bench | 0.2981 | 0.5187 | 0.1100 | 0.1195 |
| SUM<-B positive_unate | sky130_fd_sc_hd__fa_4 | Liberty | 0.3283 | 0.6948 | 0.1335 | 0.1591 |
| SUM<-B positive_unate | sky130_fd_sc_hd__fa_4 | bench | 0.3623 | 0.6822 | 0.1502 | 0.1640 |
| SUM<-CIN negative_unate | ovis_fa_4 | Liberty | 0.5574 | 0.6700 | 0.1048 | 0.1236 |
| SUM<-CIN negative_unate | ovis_fa_4 | bench | 0.5578 | 0.6708 | 0.1044 | 0.1238 |
| SUM<-CIN negative_unate | sky130_fd_sc_hd__fa_4 | Liberty | 0.8222 | 0.6778 | 0.1296 | 0.1188 |
| SUM<-CIN negative_unate | sky130_fd_sc_hd__fa_4 | bench | 0.8472 | 0.6971 | 0.1426 | 0.1293 |
| SUM<-CIN positive_unate | ovis_fa_4 | Liberty | 0.2965 | 0.5058 | 0.1093 | 0.1245 |
| SUM<-CIN positive_unate | ovis_fa_4 | bench | 0.2972 | 0.5065 | 0.1095 | 0.1247 |
| SUM<-CIN positive_unate | sky130_fd_sc_hd__fa_4 | Liberty | 0.3290 | 0.6686 | 0.1336 | 0.1588 |
| SUM<-CIN positive_unate | sky130_fd_sc_hd__fa_4 | bench | 0.3617 | 0.6693 | 0.1499 | 0.1641 |

Energy per input edge (pJ): all the supply gives over an input rise and fall, internal energy and every load the edges toggle, halved; the worst side state. The kit's Liberty does not say how it shares an edge that toggles both outputs between them, so its figure counts one load.

| energy per input edge, pin (ours / kit) | ovis_fa_4 Liberty pJ | ovis_fa_4 bench pJ | sky130_fd_sc_hd__fa_4 Liberty pJ | sky130_fd_sc_hd__fa_4 bench pJ |
| --- | --- | --- | --- | --- |
| energy A / A | 0.20556 | 0.20524 | 0.08708 | 0.16315 |
| energy B / B | 0.20721 | 0.20657 | 0.08658 | 0.16390 |
| energy CIN / CIN | 0.20428 | 0.20360 | 0.08682 | 0.16347 |

### ovis_xgate_1 beside sky130_fd_sc_hd__o21ai_1

Load 0.009836 pF (FO4 of sky130_fd_sc_hd__o21ai_1), input slew 0.05 ns, tt_025C_1v80.

| cell | source | worst rise ns | worst fall ns | worst rise transition ns | worst fall transition ns | energy rise+fall pJ | leakage nW | area um^2 |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| ovis_xgate_1 | Liberty | 0.2032 | 0.1210 | 0.2319 | 0.1135 | 0.05249 | 0.2798 | 12.5120 |
| ovis_xgate_1 | bench | 0.2034 | 0.1213 | 0.2316 | 0.1134 | 0.05247 | 0.2798 | 12.5120 |
| sky130_fd_sc_hd__o21ai_1 | Liberty | 0.2177 | 0.1043 | 0.2251 | 0.0949 | 0.04633 | 0.001047 | 5.0048 |
| sky130_fd_sc_hd__o21ai_1 | bench | 0.2678 | 0.1173 | 0.2898 | 0.1121 | 0.04843 | 0.001786 | 5.0048 |

| pin (ours / kit) | ovis_xgate_1 Liberty pF | ovis_xgate_1 bench pF | sky130_fd_sc_hd__o21ai_1 Liberty pF | sky130_fd_sc_hd__o21ai_1 bench pF |
| --- | --- | --- | --- | --- |
| C1 / B1 | 0.003039 | 0.003042 | 0.001996 | 0.002481 |
| CIN / A2 | 0.003418 | 0.003420 | 0.002459 | 0.003108 |
| C0 / A1 | 0.003093 | 0.003095 | 0.002335 | 0.002528 |

### ovis_xgate_2 beside sky130_fd_sc_hd__o21ai_2

Load 0.019328 pF (FO4 of sky130_fd_sc_hd__o21ai_2), input slew 0.05 ns, tt_025C_1v80.

| cell | source | worst rise ns | worst fall ns | worst rise transition ns | worst fall transition ns | energy rise+fall pJ | leakage nW | area um^2 |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| ovis_xgate_2 | Liberty | 0.2040 | 0.1241 | 0.2353 | 0.1165 | 0.10626 | 0.5596 | 20.0192 |
| ovis_xgate_2 | bench | 0.2041 | 0.1244 | 0.2351 | 0.1163 | 0.10621 | 0.5596 | 20.0192 |
| sky130_fd_sc_hd__o21ai_2 | Liberty | 0.2463 | 0.0981 | 0.2544 | 0.0867 | 0.09105 | 0.002082 | 8.7584 |
| sky130_fd_sc_hd__o21ai_2 | bench | 0.2732 | 0.1142 | 0.2950 | 0.1065 | 0.09521 | 0.003649 | 8.7584 |

| pin (ours / kit) | ovis_xgate_2 Liberty pF | ovis_xgate_2 bench pF | sky130_fd_sc_hd__o21ai_2 Liberty pF | sky130_fd_sc_hd__o21ai_2 bench pF |
| --- | --- | --- | --- | --- |
| C1 / B1 | 0.006181 | 0.006195 | 0.004379 | 0.005147 |
| CIN / A2 | 0.007202 | 0.007214 | 0.004422 | 0.004959 |
| C0 / A1 | 0.007434 | 0.007444 | 0.004832 | 0.005679 |

### ovis_xgate_4 beside sky130_fd_sc_hd__o21ai_4

Load 0.036576 pF (FO4 of sky130_fd_sc_hd__o21ai_4), input slew 0.05 ns, tt_025C_1v80.

| cell | source | worst rise ns | worst fall ns | worst rise transition ns | worst fall transition ns | energy rise+fall pJ | leakage nW | area um^2 |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| ovis_xgate_4 | Liberty | 0.1885 | 0.1191 | 0.2163 | 0.1108 | 0.19694 | 0.9233 | 30.0288 |
| ovis_xgate_4 | bench | 0.1886 | 0.1193 | 0.2164 | 0.1106 | 0.19680 | 0.9232 | 30.0288 |
| sky130_fd_sc_hd__o21ai_4 | Liberty | 0.2834 | 0.1038 | 0.3004 | 0.0973 | 0.17465 | 0.003152 | 16.2656 |
| sky130_fd_sc_hd__o21ai_4 | bench | 0.2928 | 0.1229 | 0.3263 | 0.1212 | 0.18209 | 0.007313 | 16.2656 |

| pin (ours / kit) | ovis_xgate_4 Liberty pF | ovis_xgate_4 bench pF | sky130_fd_sc_hd__o21ai_4 Liberty pF | sky130_fd_sc_hd__o21ai_4 bench pF |
| --- | --- | --- | --- | --- |
| C1 / B1 | 0.012555 | 0.012566 | 0.008692 | 0.010195 |
| CIN / A2 | 0.014476 | 0.014492 | 0.008474 | 0.009552 |
| C0 / A1 | 0.013424 | 0.013429 | 0.009144 | 0.010567 |

### ovis_xgatec_1 beside sky130_fd_sc_hd__a21oi_1

Load 0.009408 pF (FO4 of sky130_fd_sc_hd__a21oi_1), input slew 0.05 ns, tt_025C_1v80.

| cell | source | worst rise ns | worst fall ns | worst rise transition ns | worst fall transition ns | energy rise+fall pJ | leakage nW | area um^2 |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| ovis_xgatec_1 | Liberty | 0.2312 | 0.1003 | 0.2546 | 0.0956 | 0.05239 | 0.2097 | 12.5120 |
| ovis_xgatec_1 | bench | 0.2313 | 0.1004 | 0.2542 | 0.0956 | 0.05236 | 0.2097 | 12.5120 |
| sky130_fd_sc_hd__a21oi_1 | Liberty | 0.2312 | 0.0948 | 0.2343 | 0.0847 | 0.04555 | 0.001652 | 5.0048 |
| sky130_fd_sc_hd__a21oi_1 | bench | 0.2797 | 0.1079 | 0.2985 | 0.1030 | 0.04758 | 0.001505 | 5.0048 |

| pin (ours / kit) | ovis_xgatec_1 Liberty pF | ovis_xgatec_1 bench pF | sky130_fd_sc_hd__a21oi_1 Liberty pF | sky130_fd_sc_hd__a21oi_1 bench pF |
| --- | --- | --- | --- | --- |
| G / B1 | 0.003092 | 0.003102 | 0.002323 | 0.002827 |
| CI / A1 | 0.003415 | 0.003419 | 0.002352 | 0.002919 |
| P / A2 | 0.003025 | 0.003032 | 0.002321 | 0.002535 |

### ovis_xgatec_2 beside sky130_fd_sc_hd__a21oi_2

Load 0.019320 pF (FO4 of sky130_fd_sc_hd__a21oi_2), input slew 0.05 ns, tt_025C_1v80.

| cell | source | worst rise ns | worst fall ns | worst rise transition ns | worst fall transition ns | energy rise+fall pJ | leakage nW | area um^2 |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| ovis_xgatec_2 | Liberty | 0.2367 | 0.1059 | 0.2658 | 0.1027 | 0.10836 | 0.4194 | 20.0192 |
| ovis_xgatec_2 | bench | 0.2367 | 0.1060 | 0.2642 | 0.1027 | 0.10830 | 0.4194 | 20.0192 |
| sky130_fd_sc_hd__a21oi_2 | Liberty | 0.2516 | 0.0908 | 0.2582 | 0.0813 | 0.09112 | 0.001788 | 8.7584 |
| sky130_fd_sc_hd__a21oi_2 | bench | 0.2770 | 0.1061 | 0.2952 | 0.1019 | 0.09447 | 0.003009 | 8.7584 |

| pin (ours / kit) | ovis_xgatec_2 Liberty pF | ovis_xgatec_2 bench pF | sky130_fd_sc_hd__a21oi_2 Liberty pF | sky130_fd_sc_hd__a21oi_2 bench pF |
| --- | --- | --- | --- | --- |
| G / B1 | 0.006223 | 0.006235 | 0.004413 | 0.005163 |
| CI / A1 | 0.007217 | 0.007228 | 0.004443 | 0.005048 |
| P / A2 | 0.007412 | 0.007430 | 0.004830 | 0.005493 |

### ovis_xgatec_4 beside sky130_fd_sc_hd__a21oi_4

Load 0.036952 pF (FO4 of sky130_fd_sc_hd__a21oi_4), input slew 0.05 ns, tt_025C_1v80.

| cell | source | worst rise ns | worst fall ns | worst rise transition ns | worst fall transition ns | energy rise+fall pJ | leakage nW | area um^2 |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| ovis_xgatec_4 | Liberty | 0.2221 | 0.0996 | 0.2467 | 0.0966 | 0.20669 | 0.6872 | 30.0288 |
| ovis_xgatec_4 | bench | 0.2221 | 0.0997 | 0.2463 | 0.0964 | 0.20655 | 0.6872 | 30.0288 |
| sky130_fd_sc_hd__a21oi_4 | Liberty | 0.2860 | 0.0963 | 0.2971 | 0.0906 | 0.17620 | 0.003196 | 16.2656 |
| sky130_fd_sc_hd__a21oi_4 | bench | 0.2988 | 0.1139 | 0.3273 | 0.1139 | 0.18258 | 0.006021 | 16.2656 |

| pin (ours / kit) | ovis_xgatec_4 Liberty pF | ovis_xgatec_4 bench pF | sky130_fd_sc_hd__a21oi_4 Liberty pF | sky130_fd_sc_hd__a21oi_4 bench pF |
| --- | --- | --- | --- | --- |
| G / B1 | 0.012608 | 0.012611 | 0.008596 | 0.010102 |
| CI / A1 | 0.013196 | 0.013212 | 0.008571 | 0.009868 |
| P / A2 | 0.013338 | 0.013372 | 0.009238 | 0.010384 |

Notes: OVIS cells are 16 tracks (5.44 um) tall and use pfet_01v8; the kit's hd cells use pfet_01v8_hvt, which leaks far less. The kit's Liberty is not SPICE on the kit's own layout with the kit's current models: on the same bench the kit cells simulate slower than their Liberty says, most on rising outputs.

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
| ovis_xgate_1, ovis_xgate_2, ovis_xgate_4 | sky130_fd_sc_hd__o21ai_1, sky130_fd_sc_hd__o21ai_2, sky130_fd_sc_hd__o21ai_4 | OAI21 | o21ai, Y = !((A1|A2) & B1), is the OAI21 that the X-gate's !(C1 & (C0|CIN)) is |
| ovis_xgatec_1, ovis_xgatec_2, ovis_xgatec_4 | sky130_fd_sc_hd__a21oi_1, sky130_fd_sc_hd__a21oi_2, sky130_fd_sc_hd__a21oi_4 | AOI21 | a21oi, Y = !((A1&A2) | B1), is the AOI21 that the complementary X-gate's !(G | (P&CI)) is |

| our cell | our pin | kit pin | network | place in both | why |
| --- | --- | --- | --- | --- | --- |
| csc0 | C0 | B1 | pulldown | alone | the OR input: one pull-down device of its own |
| csc0 | CIN | A1 | pulldown | output side | AND input next to Y; CIN is the late carry |
| csc0 | C1 | A2 | pulldown | rail side | AND input next to VGND |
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
| sky130_fd_sc_hd__o21ai_1 | A1 0.002335, A2 0.002459, B1 0.001996 | A2 | 0.009836 |
| sky130_fd_sc_hd__o21ai_2 | A1 0.004832, A2 0.004422, B1 0.004379 | A1 | 0.019328 |
| sky130_fd_sc_hd__o21ai_4 | A1 0.009144, A2 0.008474, B1 0.008692 | A1 | 0.036576 |

## Figures

### ovis_csc0_1 beside sky130_fd_sc_hd__a21oi_1

Load 0.009408 pF (FO4 of sky130_fd_sc_hd__a21oi_1), input slew 0.05 ns, tt_025C_1v80.

| cell | source | worst rise ns | worst fall ns | worst rise transition ns | worst fall transition ns | energy rise+fall pJ | leakage nW | area um^2 |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| ovis_csc0_1 | Liberty | 0.1957 | 0.0994 | 0.2240 | 0.0958 | 0.04605 | 0.3731 | 12.5120 |
| ovis_csc0_1 | bench | 0.1958 | 0.0995 | 0.2239 | 0.0958 | 0.04605 | 0.3731 | 12.5120 |
| sky130_fd_sc_hd__a21oi_1 | Liberty | 0.2312 | 0.0948 | 0.2343 | 0.0847 | 0.04555 | 0.001652 | 5.0048 |
| sky130_fd_sc_hd__a21oi_1 | bench | 0.2797 | 0.1079 | 0.2986 | 0.1030 | 0.04758 | 0.001505 | 5.0048 |

| pin (ours / kit) | ovis_csc0_1 Liberty pF | ovis_csc0_1 bench pF | sky130_fd_sc_hd__a21oi_1 Liberty pF | sky130_fd_sc_hd__a21oi_1 bench pF |
| --- | --- | --- | --- | --- |
| C0 / B1 | 0.003093 | 0.003096 | 0.002323 | 0.002826 |
| CIN / A1 | 0.003410 | 0.003416 | 0.002352 | 0.002921 |
| C1 / A2 | 0.003017 | 0.003023 | 0.002321 | 0.002536 |

### ovis_csc0_2 beside sky130_fd_sc_hd__a21oi_2

Load 0.019320 pF (FO4 of sky130_fd_sc_hd__a21oi_2), input slew 0.05 ns, tt_025C_1v80.

| cell | source | worst rise ns | worst fall ns | worst rise transition ns | worst fall transition ns | energy rise+fall pJ | leakage nW | area um^2 |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| ovis_csc0_2 | Liberty | 0.1993 | 0.1057 | 0.2318 | 0.1034 | 0.09364 | 0.7462 | 20.0192 |
| ovis_csc0_2 | bench | 0.1994 | 0.1059 | 0.2316 | 0.1034 | 0.09362 | 0.7462 | 20.0192 |
| sky130_fd_sc_hd__a21oi_2 | Liberty | 0.2516 | 0.0908 | 0.2582 | 0.0813 | 0.09112 | 0.001788 | 8.7584 |
| sky130_fd_sc_hd__a21oi_2 | bench | 0.2770 | 0.1061 | 0.2952 | 0.1019 | 0.09447 | 0.003009 | 8.7584 |

| pin (ours / kit) | ovis_csc0_2 Liberty pF | ovis_csc0_2 bench pF | sky130_fd_sc_hd__a21oi_2 Liberty pF | sky130_fd_sc_hd__a21oi_2 bench pF |
| --- | --- | --- | --- | --- |
| C0 / B1 | 0.006931 | 0.006938 | 0.004413 | 0.005161 |
| CIN / A1 | 0.007626 | 0.007650 | 0.004443 | 0.005048 |
| C1 / A2 | 0.006313 | 0.006324 | 0.004830 | 0.005492 |

### ovis_csc0_4 beside sky130_fd_sc_hd__a21oi_4

Load 0.036952 pF (FO4 of sky130_fd_sc_hd__a21oi_4), input slew 0.05 ns, tt_025C_1v80.

| cell | source | worst rise ns | worst fall ns | worst rise transition ns | worst fall transition ns | energy rise+fall pJ | leakage nW | area um^2 |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| ovis_csc0_4 | Liberty | 0.1926 | 0.0972 | 0.2252 | 0.0921 | 0.17794 | 1.231 | 27.5264 |
| ovis_csc0_4 | bench | 0.1927 | 0.0972 | 0.2252 | 0.0921 | 0.17787 | 1.231 | 27.5264 |
| sky130_fd_sc_hd__a21oi_4 | Liberty | 0.2860 | 0.0963 | 0.2971 | 0.0906 | 0.17620 | 0.003196 | 16.2656 |
| sky130_fd_sc_hd__a21oi_4 | bench | 0.2988 | 0.1139 | 0.3274 | 0.1139 | 0.18259 | 0.00601 | 16.2656 |

| pin (ours / kit) | ovis_csc0_4 Liberty pF | ovis_csc0_4 bench pF | sky130_fd_sc_hd__a21oi_4 Liberty pF | sky130_fd_sc_hd__a21oi_4 bench pF |
| --- | --- | --- | --- | --- |
| C0 / B1 | 0.013236 | 0.013247 | 0.008596 | 0.010102 |
| CIN / A1 | 0.013347 | 0.013371 | 0.008571 | 0.009870 |
| C1 / A2 | 0.013015 | 0.013049 | 0.009238 | 0.010385 |

### ovis_xgate_1 beside sky130_fd_sc_hd__o21ai_1

Load 0.009836 pF (FO4 of sky130_fd_sc_hd__o21ai_1), input slew 0.05 ns, tt_025C_1v80.

| cell | source | worst rise ns | worst fall ns | worst rise transition ns | worst fall transition ns | energy rise+fall pJ | leakage nW | area um^2 |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| ovis_xgate_1 | Liberty | 0.2029 | 0.1210 | 0.2313 | 0.1134 | 0.05236 | 0.2798 | 12.5120 |
| ovis_xgate_1 | bench | 0.2030 | 0.1214 | 0.2312 | 0.1133 | 0.05234 | 0.2798 | 12.5120 |
| sky130_fd_sc_hd__o21ai_1 | Liberty | 0.2177 | 0.1043 | 0.2251 | 0.0949 | 0.04633 | 0.001047 | 5.0048 |
| sky130_fd_sc_hd__o21ai_1 | bench | 0.2678 | 0.1173 | 0.2898 | 0.1121 | 0.04843 | 0.001787 | 5.0048 |

| pin (ours / kit) | ovis_xgate_1 Liberty pF | ovis_xgate_1 bench pF | sky130_fd_sc_hd__o21ai_1 Liberty pF | sky130_fd_sc_hd__o21ai_1 bench pF |
| --- | --- | --- | --- | --- |
| C1 / B1 | 0.003023 | 0.003027 | 0.001996 | 0.002480 |
| CIN / A2 | 0.003413 | 0.003422 | 0.002459 | 0.003107 |
| C0 / A1 | 0.003085 | 0.003092 | 0.002335 | 0.002526 |

### ovis_xgate_2 beside sky130_fd_sc_hd__o21ai_2

Load 0.019328 pF (FO4 of sky130_fd_sc_hd__o21ai_2), input slew 0.05 ns, tt_025C_1v80.

| cell | source | worst rise ns | worst fall ns | worst rise transition ns | worst fall transition ns | energy rise+fall pJ | leakage nW | area um^2 |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| ovis_xgate_2 | Liberty | 0.2012 | 0.1256 | 0.2315 | 0.1182 | 0.10402 | 0.5597 | 20.0192 |
| ovis_xgate_2 | bench | 0.2013 | 0.1258 | 0.2314 | 0.1181 | 0.10398 | 0.5596 | 20.0192 |
| sky130_fd_sc_hd__o21ai_2 | Liberty | 0.2463 | 0.0981 | 0.2544 | 0.0867 | 0.09105 | 0.002082 | 8.7584 |
| sky130_fd_sc_hd__o21ai_2 | bench | 0.2732 | 0.1142 | 0.2950 | 0.1068 | 0.09521 | 0.003651 | 8.7584 |

| pin (ours / kit) | ovis_xgate_2 Liberty pF | ovis_xgate_2 bench pF | sky130_fd_sc_hd__o21ai_2 Liberty pF | sky130_fd_sc_hd__o21ai_2 bench pF |
| --- | --- | --- | --- | --- |
| C1 / B1 | 0.006320 | 0.006333 | 0.004379 | 0.005145 |
| CIN / A2 | 0.007650 | 0.007661 | 0.004422 | 0.004960 |
| C0 / A1 | 0.006888 | 0.006892 | 0.004832 | 0.005679 |

### ovis_xgate_4 beside sky130_fd_sc_hd__o21ai_4

Load 0.036576 pF (FO4 of sky130_fd_sc_hd__o21ai_4), input slew 0.05 ns, tt_025C_1v80.

| cell | source | worst rise ns | worst fall ns | worst rise transition ns | worst fall transition ns | energy rise+fall pJ | leakage nW | area um^2 |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| ovis_xgate_4 | Liberty | 0.1890 | 0.1196 | 0.2169 | 0.1115 | 0.19692 | 0.9233 | 30.0288 |
| ovis_xgate_4 | bench | 0.1891 | 0.1198 | 0.2171 | 0.1113 | 0.19680 | 0.9232 | 30.0288 |
| sky130_fd_sc_hd__o21ai_4 | Liberty | 0.2834 | 0.1038 | 0.3004 | 0.0973 | 0.17465 | 0.003152 | 16.2656 |
| sky130_fd_sc_hd__o21ai_4 | bench | 0.2928 | 0.1229 | 0.3262 | 0.1210 | 0.18207 | 0.00728 | 16.2656 |

| pin (ours / kit) | ovis_xgate_4 Liberty pF | ovis_xgate_4 bench pF | sky130_fd_sc_hd__o21ai_4 Liberty pF | sky130_fd_sc_hd__o21ai_4 bench pF |
| --- | --- | --- | --- | --- |
| C1 / B1 | 0.012517 | 0.012530 | 0.008692 | 0.010196 |
| CIN / A2 | 0.014381 | 0.014409 | 0.008474 | 0.009552 |
| C0 / A1 | 0.013343 | 0.013349 | 0.009144 | 0.010564 |

### ovis_xgatec_1 beside sky130_fd_sc_hd__a21oi_1

Load 0.009408 pF (FO4 of sky130_fd_sc_hd__a21oi_1), input slew 0.05 ns, tt_025C_1v80.

| cell | source | worst rise ns | worst fall ns | worst rise transition ns | worst fall transition ns | energy rise+fall pJ | leakage nW | area um^2 |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| ovis_xgatec_1 | Liberty | 0.2309 | 0.1004 | 0.2543 | 0.0956 | 0.05224 | 0.2097 | 12.5120 |
| ovis_xgatec_1 | bench | 0.2311 | 0.1005 | 0.2539 | 0.0956 | 0.05222 | 0.2097 | 12.5120 |
| sky130_fd_sc_hd__a21oi_1 | Liberty | 0.2312 | 0.0948 | 0.2343 | 0.0847 | 0.04555 | 0.001652 | 5.0048 |
| sky130_fd_sc_hd__a21oi_1 | bench | 0.2797 | 0.1079 | 0.2986 | 0.1030 | 0.04758 | 0.001505 | 5.0048 |

| pin (ours / kit) | ovis_xgatec_1 Liberty pF | ovis_xgatec_1 bench pF | sky130_fd_sc_hd__a21oi_1 Liberty pF | sky130_fd_sc_hd__a21oi_1 bench pF |
| --- | --- | --- | --- | --- |
| G / B1 | 0.003094 | 0.003098 | 0.002323 | 0.002826 |
| CI / A1 | 0.003420 | 0.003422 | 0.002352 | 0.002921 |
| P / A2 | 0.003011 | 0.003017 | 0.002321 | 0.002536 |

### ovis_xgatec_2 beside sky130_fd_sc_hd__a21oi_2

Load 0.019320 pF (FO4 of sky130_fd_sc_hd__a21oi_2), input slew 0.05 ns, tt_025C_1v80.

| cell | source | worst rise ns | worst fall ns | worst rise transition ns | worst fall transition ns | energy rise+fall pJ | leakage nW | area um^2 |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| ovis_xgatec_2 | Liberty | 0.2435 | 0.1046 | 0.2726 | 0.1009 | 0.10620 | 0.4194 | 20.0192 |
| ovis_xgatec_2 | bench | 0.2436 | 0.1047 | 0.2722 | 0.1009 | 0.10614 | 0.4194 | 20.0192 |
| sky130_fd_sc_hd__a21oi_2 | Liberty | 0.2516 | 0.0908 | 0.2582 | 0.0813 | 0.09112 | 0.001788 | 8.7584 |
| sky130_fd_sc_hd__a21oi_2 | bench | 0.2770 | 0.1061 | 0.2952 | 0.1019 | 0.09447 | 0.003009 | 8.7584 |

| pin (ours / kit) | ovis_xgatec_2 Liberty pF | ovis_xgatec_2 bench pF | sky130_fd_sc_hd__a21oi_2 Liberty pF | sky130_fd_sc_hd__a21oi_2 bench pF |
| --- | --- | --- | --- | --- |
| G / B1 | 0.006362 | 0.006362 | 0.004413 | 0.005161 |
| CI / A1 | 0.007639 | 0.007647 | 0.004443 | 0.005048 |
| P / A2 | 0.006847 | 0.006854 | 0.004830 | 0.005492 |

### ovis_xgatec_4 beside sky130_fd_sc_hd__a21oi_4

Load 0.036952 pF (FO4 of sky130_fd_sc_hd__a21oi_4), input slew 0.05 ns, tt_025C_1v80.

| cell | source | worst rise ns | worst fall ns | worst rise transition ns | worst fall transition ns | energy rise+fall pJ | leakage nW | area um^2 |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| ovis_xgatec_4 | Liberty | 0.2228 | 0.0999 | 0.2476 | 0.0970 | 0.20660 | 0.6872 | 30.0288 |
| ovis_xgatec_4 | bench | 0.2228 | 0.1000 | 0.2472 | 0.0968 | 0.20645 | 0.6872 | 30.0288 |
| sky130_fd_sc_hd__a21oi_4 | Liberty | 0.2860 | 0.0963 | 0.2971 | 0.0906 | 0.17620 | 0.003196 | 16.2656 |
| sky130_fd_sc_hd__a21oi_4 | bench | 0.2988 | 0.1139 | 0.3274 | 0.1139 | 0.18259 | 0.00601 | 16.2656 |

| pin (ours / kit) | ovis_xgatec_4 Liberty pF | ovis_xgatec_4 bench pF | sky130_fd_sc_hd__a21oi_4 Liberty pF | sky130_fd_sc_hd__a21oi_4 bench pF |
| --- | --- | --- | --- | --- |
| G / B1 | 0.012577 | 0.012582 | 0.008596 | 0.010102 |
| CI / A1 | 0.013143 | 0.013163 | 0.008571 | 0.009870 |
| P / A2 | 0.013299 | 0.013332 | 0.009238 | 0.010385 |

Notes: OVIS cells are 16 tracks (5.44 um) tall and use pfet_01v8; the kit's hd cells use pfet_01v8_hvt, which leaks far less. The kit's Liberty is not SPICE on the kit's own layout with the kit's current models: on the same bench the kit cells simulate slower than their Liberty says, most on rising outputs.

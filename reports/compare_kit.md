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
| ovis_csc0_1 | Liberty | 0.1960 | 0.0993 | 0.2244 | 0.0958 | 0.04619 | 0.3731 | 12.5120 |
| ovis_csc0_1 | bench | 0.1962 | 0.0994 | 0.2243 | 0.0957 | 0.04619 | 0.3731 | 12.5120 |
| sky130_fd_sc_hd__a21oi_1 | Liberty | 0.2312 | 0.0948 | 0.2343 | 0.0847 | 0.04555 | 0.001652 | 5.0048 |
| sky130_fd_sc_hd__a21oi_1 | bench | 0.2797 | 0.1079 | 0.2986 | 0.1030 | 0.04758 | 0.001505 | 5.0048 |

| pin (ours / kit) | ovis_csc0_1 Liberty pF | ovis_csc0_1 bench pF | sky130_fd_sc_hd__a21oi_1 Liberty pF | sky130_fd_sc_hd__a21oi_1 bench pF |
| --- | --- | --- | --- | --- |
| C0 / B1 | 0.003096 | 0.003100 | 0.002323 | 0.002827 |
| CIN / A1 | 0.003407 | 0.003412 | 0.002352 | 0.002919 |
| C1 / A2 | 0.003036 | 0.003039 | 0.002321 | 0.002535 |

### ovis_csc0_2 beside sky130_fd_sc_hd__a21oi_2

Load 0.019320 pF (FO4 of sky130_fd_sc_hd__a21oi_2), input slew 0.05 ns, tt_025C_1v80.

| cell | source | worst rise ns | worst fall ns | worst rise transition ns | worst fall transition ns | energy rise+fall pJ | leakage nW | area um^2 |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| ovis_csc0_2 | Liberty | 0.2193 | 0.1071 | 0.2548 | 0.1057 | 0.09731 | 0.7462 | 20.0192 |
| ovis_csc0_2 | bench | 0.2194 | 0.1073 | 0.2548 | 0.1056 | 0.09730 | 0.7462 | 20.0192 |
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
| sky130_fd_sc_hd__a21oi_4 | bench | 0.2988 | 0.1139 | 0.3273 | 0.1139 | 0.18258 | 0.00601 | 16.2656 |

| pin (ours / kit) | ovis_csc0_4 Liberty pF | ovis_csc0_4 bench pF | sky130_fd_sc_hd__a21oi_4 Liberty pF | sky130_fd_sc_hd__a21oi_4 bench pF |
| --- | --- | --- | --- | --- |
| C0 / B1 | 0.013268 | 0.013299 | 0.008596 | 0.010102 |
| CIN / A1 | 0.013374 | 0.013395 | 0.008571 | 0.009868 |
| C1 / A2 | 0.013065 | 0.013085 | 0.009238 | 0.010384 |

### ovis_xgate_1 beside sky130_fd_sc_hd__o21ai_1

Load 0.009836 pF (FO4 of sky130_fd_sc_hd__o21ai_1), input slew 0.05 ns, tt_025C_1v80.

| cell | source | worst rise ns | worst fall ns | worst rise transition ns | worst fall transition ns | energy rise+fall pJ | leakage nW | area um^2 |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| ovis_xgate_1 | Liberty | 0.2032 | 0.1210 | 0.2319 | 0.1135 | 0.05249 | 0.2798 | 12.5120 |
| ovis_xgate_1 | bench | 0.2034 | 0.1213 | 0.2316 | 0.1134 | 0.05247 | 0.2798 | 12.5120 |
| sky130_fd_sc_hd__o21ai_1 | Liberty | 0.2177 | 0.1043 | 0.2251 | 0.0949 | 0.04633 | 0.001047 | 5.0048 |
| sky130_fd_sc_hd__o21ai_1 | bench | 0.2678 | 0.1173 | 0.2898 | 0.1121 | 0.04843 | 0.001787 | 5.0048 |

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
| ovis_xgate_2 | bench | 0.2041 | 0.1244 | 0.2351 | 0.1164 | 0.10621 | 0.5596 | 20.0192 |
| sky130_fd_sc_hd__o21ai_2 | Liberty | 0.2463 | 0.0981 | 0.2544 | 0.0867 | 0.09105 | 0.002082 | 8.7584 |
| sky130_fd_sc_hd__o21ai_2 | bench | 0.2732 | 0.1142 | 0.2950 | 0.1069 | 0.09521 | 0.003651 | 8.7584 |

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
| sky130_fd_sc_hd__o21ai_4 | bench | 0.2928 | 0.1229 | 0.3263 | 0.1211 | 0.18209 | 0.00728 | 16.2656 |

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
| sky130_fd_sc_hd__a21oi_1 | bench | 0.2797 | 0.1079 | 0.2986 | 0.1030 | 0.04758 | 0.001505 | 5.0048 |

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
| ovis_xgatec_4 | bench | 0.2222 | 0.0997 | 0.2465 | 0.0964 | 0.20655 | 0.6872 | 30.0288 |
| sky130_fd_sc_hd__a21oi_4 | Liberty | 0.2860 | 0.0963 | 0.2971 | 0.0906 | 0.17620 | 0.003196 | 16.2656 |
| sky130_fd_sc_hd__a21oi_4 | bench | 0.2988 | 0.1139 | 0.3273 | 0.1139 | 0.18258 | 0.00601 | 16.2656 |

| pin (ours / kit) | ovis_xgatec_4 Liberty pF | ovis_xgatec_4 bench pF | sky130_fd_sc_hd__a21oi_4 Liberty pF | sky130_fd_sc_hd__a21oi_4 bench pF |
| --- | --- | --- | --- | --- |
| G / B1 | 0.012608 | 0.012611 | 0.008596 | 0.010102 |
| CI / A1 | 0.013196 | 0.013212 | 0.008571 | 0.009868 |
| P / A2 | 0.013338 | 0.013372 | 0.009238 | 0.010384 |

Notes: OVIS cells are 16 tracks (5.44 um) tall and use pfet_01v8; the kit's hd cells use pfet_01v8_hvt, which leaks far less. The kit's Liberty is not SPICE on the kit's own layout with the kit's current models: on the same bench the kit cells simulate slower than their Liberty says, most on rising outputs.

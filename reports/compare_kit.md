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
| ovis_csc0_1 | sky130_fd_sc_hd__a21oi_1 | AOI21 | a21oi, Y = !((A1&A2) | B1), is the AOI21 that CS-C0's !(C0 | (C1&CIN)) is |

| our cell | our pin | kit pin | network | place in both | why |
| --- | --- | --- | --- | --- | --- |
| csc0 | C0 | B1 | pulldown | alone | the OR input: one pull-down device of its own |
| csc0 | CIN | A1 | pulldown | output side | AND input next to Y; CIN is the late carry |
| csc0 | C1 | A2 | pulldown | rail side | AND input next to VGND |

The pairing makes our function the kit cell's on each of our legal vectors, and each place holds in our hand CDL and in the kit's SPICE netlist at every drive (checked when the report is made).

## FO4 loads

| kit cell | input pin capacitance pF | largest | FO4 load pF |
| --- | --- | --- | --- |
| sky130_fd_sc_hd__a21oi_1 | A1 0.002352, A2 0.002321, B1 0.002323 | A1 | 0.009408 |

## Figures

### ovis_csc0_1 beside sky130_fd_sc_hd__a21oi_1

Load 0.009408 pF (FO4 of sky130_fd_sc_hd__a21oi_1), input slew 0.05 ns, tt_025C_1v80.

| cell | source | worst rise ns | worst fall ns | worst rise transition ns | worst fall transition ns | energy rise+fall pJ | leakage nW | area um^2 |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| ovis_csc0_1 | Liberty | 0.1957 | 0.0994 | 0.2236 | 0.0957 | 0.04605 | 0.3731 | 15.0144 |
| ovis_csc0_1 | bench | 0.1957 | 0.0995 | 0.2238 | 0.0957 | 0.04600 | 0.3731 | 15.0144 |
| sky130_fd_sc_hd__a21oi_1 | Liberty | 0.2312 | 0.0948 | 0.2343 | 0.0847 | 0.04555 | 0.001652 | 5.0048 |
| sky130_fd_sc_hd__a21oi_1 | bench | 0.2797 | 0.1079 | 0.2986 | 0.1030 | 0.04758 | 0.001505 | 5.0048 |

| pin (ours / kit) | ovis_csc0_1 Liberty pF | ovis_csc0_1 bench pF | sky130_fd_sc_hd__a21oi_1 Liberty pF | sky130_fd_sc_hd__a21oi_1 bench pF |
| --- | --- | --- | --- | --- |
| C0 / B1 | 0.003050 | 0.003051 | 0.002323 | 0.002826 |
| CIN / A1 | 0.003328 | 0.003331 | 0.002352 | 0.002921 |
| C1 / A2 | 0.002992 | 0.002994 | 0.002321 | 0.002536 |

Notes: OVIS cells are 16 tracks (5.44 um) tall and use pfet_01v8; the kit's hd cells use pfet_01v8_hvt, which leaks far less. The kit's Liberty is not SPICE on the kit's own layout with the kit's current models: on the same bench the kit cells simulate slower than their Liberty says, most on rising outputs.

# ovis_csc0_1 beside sky130_fd_sc_hd__a21oi_1 and sky130_fd_sc_hd__o21ai_1

At input slew 0.122474 ns and load 0.0063473 pF. Each cell twice, side by side:
- **Liberty**: the figure its Liberty gives. Ours is characterized by OVIS with ngspice on the
  cell's Magic R+C extraction. The kit's are as shipped, and they are not SPICE on the kit's own
  layout with the kit's current models: on the same bench the kit cells simulate slower than
  their tt Liberty says, most on rising outputs.
- **bench**: the independent bench (`ovis.bench`) simulating the cell's Magic R+C extraction
  (`ovis.signoff.magic.extract_rc`, one recipe for all). The kit cells are extracted from the kit's
  `sky130_fd_sc_hd.gds` for this comparison only; nothing of their layout is used in ours.
  Compare like with like: bench with bench.

a21oi computes !((A1&A2)|B1), the same AOI21 shape as CS-C0; o21ai computes !((A1|A2)&B1), its dual.
Worst: the slowest arc and sensitizing state. Energy: internal energy of an output rise plus a fall
on the worst arc, plus the load's C*VDD^2. Leakage: average over the legal input states. Area: the
Liberty's, and the cell boundary in the GDS for the bench rows. Reported, not passed or failed.

| corner | cell | source | worst rise ns | worst fall ns | energy rise+fall pJ | leakage nW | area um^2 |
| --- | --- | --- | --- | --- | --- | --- | --- |
| tt_025C_1v80 | ovis_csc0_1 | Liberty | 0.1789 | 0.1036 | 0.0356 | 0.3731 | 15.0144 |
| tt_025C_1v80 | ovis_csc0_1 | bench | 0.1787 | 0.1036 | 0.0356 | 0.3731 | 15.0144 |
| tt_025C_1v80 | sky130_fd_sc_hd__a21oi_1 | Liberty | 0.2167 | 0.1018 | 0.0353 | 0.001652 | 5.0048 |
| tt_025C_1v80 | sky130_fd_sc_hd__a21oi_1 | bench | 0.2560 | 0.1111 | 0.0373 | 0.001505 | 5.0048 |
| tt_025C_1v80 | sky130_fd_sc_hd__o21ai_1 | Liberty | 0.1996 | 0.1059 | 0.0347 | 0.001047 | 5.0048 |
| tt_025C_1v80 | sky130_fd_sc_hd__o21ai_1 | bench | 0.2404 | 0.1154 | 0.0368 | 0.001786 | 5.0048 |
| ss_100C_1v60 | ovis_csc0_1 | Liberty | 0.2266 | 0.1503 | 0.0292 | 2.21 | 15.0144 |
| ss_100C_1v60 | ovis_csc0_1 | bench | 0.2262 | 0.1503 | 0.0291 | 2.21 | 15.0144 |
| ss_100C_1v60 | sky130_fd_sc_hd__a21oi_1 | Liberty | 0.3311 | 0.1910 | 0.0285 | 2.055 | 5.0048 |
| ss_100C_1v60 | sky130_fd_sc_hd__a21oi_1 | bench | 0.3503 | 0.1629 | 0.0301 | 0.006434 | 5.0048 |
| ss_100C_1v60 | sky130_fd_sc_hd__o21ai_1 | Liberty | 0.3118 | 0.2005 | 0.0280 | 2.221 | 5.0048 |
| ss_100C_1v60 | sky130_fd_sc_hd__o21ai_1 | bench | 0.3327 | 0.1695 | 0.0296 | 0.00607 | 5.0048 |

Notes: OVIS cells are 16 tracks (5.44 um) tall and use pfet_01v8, the kit's hd cells
use pfet_01v8_hvt, which leaks far less. The kit's ss Liberty was made with older models than
the kit's SPICE models (its leakage is hundreds of times what the bench gets from the same
layout with today's models), so its ss Liberty rows compare across model versions.

# ovis_csc0_1 beside sky130_fd_sc_hd__o21ai_1

Both at input slew 0.122474 ns and load 0.0063473 pF, read from the Liberty files
(ours characterized by OVIS on the extracted netlist; the kit's as shipped).
o21ai computes !((A1|A2)&B1), the same shape of function. Reported, not passed or failed.

| corner | cell | worst rise ns | worst fall ns | energy rise+fall pJ | leakage nW | area um^2 |
| --- | --- | --- | --- | --- | --- | --- |
| tt_025C_1v80 | ovis_csc0_1 | 0.1789 | 0.1036 | 0.0356 | 0.3731 | 15.0144 |
| tt_025C_1v80 | sky130_fd_sc_hd__o21ai_1 | 0.1996 | 0.1059 | 0.0347 | 0.001047 | 5.0048 |
| ss_100C_1v60 | ovis_csc0_1 | 0.2266 | 0.1503 | 0.0292 | 2.21 | 15.0144 |
| ss_100C_1v60 | sky130_fd_sc_hd__o21ai_1 | 0.3118 | 0.2005 | 0.0280 | 2.221 | 5.0048 |

Notes: OVIS cells are 16 tracks (5.44 um) tall and use pfet_01v8, the kit's hd cells
use pfet_01v8_hvt, which leaks far less. The kit's ss Liberty was made with older models than
the kit's SPICE models (its figures are about 1.5-2x slower and 1000x leakier than the same
models simulate today), so the ss rows compare across model versions.

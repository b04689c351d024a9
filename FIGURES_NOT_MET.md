# Figures not yet met

The one list of targets the library does not meet yet. CI prints it on
every run; no release is cut while it holds a row that release owes (a
width row holds up every release).
Width rows are owed by `ovis/widths.py`; the rows whose place is
`ovis/tech/release.toml` (the release manifest) by `ovis/release.py`, one
per item of the first or the next release the build does not produce yet
(`python -m ovis.release --write` regenerates them). Tests fail while either
set and the build disagree.

| figure | target | measured | where |
| --- | --- | --- | --- |
| width of ovis_csc0_1 | 4 sites (bound) | 5 sites | reports/widths.md |
| width of ovis_csc0_2 | 7 sites (bound) | 8 sites | reports/widths.md |
| width of ovis_csc0_4 | 10 sites (bound) | 11 sites | reports/widths.md |
| width of ovis_fa_1 | 16 sites (bound) | 19 sites | reports/widths.md |
| width of ovis_fa_2 | 17 sites (bound) | 20 sites | reports/widths.md |
| width of ovis_fa_4 | 20 sites (bound) | 24 sites | reports/widths.md |
| width of ovis_xgate_1 | 4 sites (bound) | 5 sites | reports/widths.md |
| width of ovis_xgate_2 | 7 sites (bound) | 8 sites | reports/widths.md |
| width of ovis_xgate_4 | 11 sites (bound) | 12 sites | reports/widths.md |
| width of ovis_xgatec_1 | 4 sites (bound) | 5 sites | reports/widths.md |
| width of ovis_xgatec_2 | 7 sites (bound) | 8 sites | reports/widths.md |
| width of ovis_xgatec_4 | 11 sites (bound) | 12 sites | reports/widths.md |
| corner ff_100C_1v95 (fast: ff, 100 C, 1.95 V, the sign-off spec's corner with the minimum RC) | first release | not built: not a characterization corner in ovis/tech/corners.toml; no views/ovis__ff_100C_1v95.lib | ovis/tech/release.toml |
| cell ovis_tspc_{1,2,4} (TSPC D flip-flop) | first release | not built: no description ovis/cells/tspc.toml | ovis/tech/release.toml |
| cell ovis_csc1_{1,2,4} (CS-C1, one-stage BBL carry select, Neve et al., TVLSI 2004, Fig. 4) | first release | not built: no description ovis/cells/csc1.toml | ovis/tech/release.toml |
| cell ovis_csc2_{1,2,4} (CS-C2, two-stage BBL carry select, Neve et al., TVLSI 2004, Fig. 5) | first release | not built: no description ovis/cells/csc2.toml | ovis/tech/release.toml |
| cell ovis_nand2_{1,2,4} (two-input NAND) | first release | not built: no description ovis/cells/nand2.toml | ovis/tech/release.toml |
| cell ovis_nor2_{1,2,4} (two-input NOR) | first release | not built: no description ovis/cells/nor2.toml | ovis/tech/release.toml |
| cell ovis_inv_{1,2,4} (inverter) | first release | not built: no description ovis/cells/inv.toml | ovis/tech/release.toml |
| cell ovis_mux2_{1,2,4} (transmission-gate 2:1 multiplexer) | first release | not built: no description ovis/cells/mux2.toml | ovis/tech/release.toml |
| cell ovis_tspcr_{1,2,4} (TSPC D flip-flop with reset) | first release | not built: no description ovis/cells/tspcr.toml | ovis/tech/release.toml |
| cell ovis_clkbuf_{2,4} (clock buffer) | first release | not built: no description ovis/cells/clkbuf.toml | ovis/tech/release.toml |
| cell ovis_tiehi_1 (tie high) | first release | not built: no description ovis/cells/tiehi.toml | ovis/tech/release.toml |
| cell ovis_tielo_1 (tie low) | first release | not built: no description ovis/cells/tielo.toml | ovis/tech/release.toml |
| block slice8 (8-bit carry-select slice tiled by the generator, Neve et al., TVLSI 2004, Fig. 11) | first release | not built: no generator ovis/slice.py | ovis/tech/release.toml |
| test tspc_clock_slope_ss (TSPC flop's minimum clock slope at ss_100C_1v60) | first release | not built: no test function test_tspc_minimum_clock_slope_ss in tests/test_*.py | ovis/tech/release.toml |
| test tspc_hold_ss (TSPC flop's hold at ss_100C_1v60) | first release | not built: no test function test_tspc_hold_ss in tests/test_*.py | ovis/tech/release.toml |
| report compare_dfxtp_1 (the TSPC flop beside the kit's sky130_fd_sc_hd__dfxtp_1) | first release | not built: reports/compare_kit.md does not hold `### ovis_tspc_1 beside sky130_fd_sc_hd__dfxtp_1` | ovis/tech/release.toml |
| report lookahead_gains (the paper's stack-height and power-delay gains, Neve et al., TVLSI 2004, Section V-A, Table V, compared) | first release | not built: no reports/lookahead_fa.md | ovis/tech/release.toml |
| cell ovis_platch_{1,2,4} (pulsed latch) | next release | not built: no description ovis/cells/platch.toml | ovis/tech/release.toml |
| cell ovis_pulsegen_{1,2,4} (pulse generator for the pulsed latch) | next release | not built: no description ovis/cells/pulsegen.toml | ovis/tech/release.toml |
| block presum8 (8-bit pre-sum carry network with fan-out <= 3, Neve et al., TVLSI 2004, Section V-C) | next release | not built: no generator ovis/presum.py | ovis/tech/release.toml |
| test pulse_width_ss (the pulse generator's pulse width against the pulsed latch's capture width at ss_100C_1v60) | next release | not built: no test function test_pulse_width_covers_capture_width_ss in tests/test_*.py | ovis/tech/release.toml |
| option hvt (cells with the kit's high-threshold pfet, for low leakage) | next release | not built: no built cell whose hand CDL at every drive has a sky130_fd_pr__pfet_01v8_hvt device | ovis/tech/release.toml |


# OVIS — branch-based standard cells for SKY130

OVIS generates standard cells for the SkyWater SKY130 process (`sky130A`)
from branch descriptions, in Python on [gdstk](https://pypi.org/project/gdstk/).
A branch-based (BBL) cell is parallel branches of series transistors
between a rail and the output; the generator places them in two diffusion
strips on a 16-track (5.44 um) bit pitch, joins them with a small channel
router on li1 and met1, and signs each cell off with the kit's own decks
and open tools: Magic and KLayout DRC, Magic extraction + Netgen LVS,
ngspice characterization on the extracted netlist, OpenROAD place and route.

## The two commands

```sh
make library   # build cells, views and reports from source into build/ only
make test      # the sign-off suite; `.ci/run` calls this
make views     # (explicit) refresh the committed views/ and reports/ from build/
```

All three first check the tools that come with the machine image
(`.ci/tools.sh`: magic >= 8.3.629, netgen >= 1.5.321, ngspice >= 45,
klayout >= 0.30, openroad >= 26Q2, sta >= 3.1.0, yosys >= 0.69,
iverilog/vvp >= 13.0) and print one line for each tool that is missing or too
old, then set up a virtual environment `.venv` with the package and its PyPI
dependencies (gdstk, klayout, pytest, pytest-xdist). The kit is expected
under `$PDK_ROOT` (default `/opt/pdk`, `PDK=sky130A`) and
OpenROAD-flow-scripts under `$FLOW_HOME` (default `/opt/orfs/flow`).
Without a known kit every test fails with a message starting `nokit`.

`make test` runs one pytest worker per usable core (`taskset` limits it),
each in its own run folder, one thread per tool run. `.ci/run` installs the
Debian packages it needs only when they are missing, prints
`FIGURES_NOT_MET.md` and runs `make test`; it passes with an empty HOME and a
minimal environment (`env -i PATH=$PATH HOME=$(mktemp -d) CI=true taskset -c 0,1 bash .ci/run`).

`make views` is the only step that writes the committed files. It keeps a
committed Liberty file whose figures moved only within the 1% Liberty compare
(and whose text is otherwise the same), rewrites it on any larger move or any
change of structure or library header, and makes the Verilog and the reports
again from the Liberty it publishes. LEF and reports are rewritten when their
text differs.

## Layout of the repository

| path | what |
| --- | --- |
| `ovis/tech/sky130a.toml` | the one rule table: kit rule names, minimum and relaxed values, the pitch plan, layers |
| `ovis/tech/corners.toml` | characterization corners |
| `ovis/cells/*.toml` | cell descriptions (data): branches, widths, function, never-happening inputs |
| `ovis/description.py` | reads and checks descriptions |
| `ovis/rules.py` | rule lookup; relaxed values unless a cell must fall back to the minimum |
| `ovis/devices.py` | contacted diffusion, poly heads, taps |
| `ovis/placement.py` | branches into two strips with a common gate order |
| `ovis/routing.py` | the channel router (li1 trunks and links, met1 input trunks) |
| `ovis/generator.py` | the numbered steps from description to GDS |
| `ovis/tech/signoff.toml` | the one sign-off spec: STA corners with their Liberty and RC pairs, clock, I/O delays, slew, load, derates, limits |
| `ovis/views/` | LEF writer, reader and check against the GDS; Liberty writer, reader, compare and lint; Verilog writer |
| `ovis/characterize.py` | ngspice characterization of the extracted cells into Liberty tables |
| `ovis/signoff/` | Magic, KLayout, Netgen, ngspice, OpenROAD, OpenRCX, OpenSTA wrappers; `rulecheck.py` (our own rule checks: npc, implant enclosures, vertical plan, prBoundary); `audit.py` (contacts); `spec.py` (SDC from the spec, read-back compare); `bench.py` (the independent re-simulation bench) |
| `ovis/publish.py` | `make views`: refresh of the committed views and reports |
| `cdl/` | hand-written schematics, one per cell (never derived from layout) |
| `views/` | committed LEF, Liberty and Verilog |
| `reports/` | committed short reports (contacts, datasheet, comparison with the kit) |
| `tests/cases/` | inputs the project wrote for its tests |
| `.ci/run`, `.ci/tools.sh` | CI entry: installs what is missing, checks tool versions, runs `make test` |
| `FIGURES_NOT_MET.md` | the one list of figures not yet met; CI prints it |

## Cells

| cell | what |
| --- | --- |
| `ovis_csc0_1` | CS-C0, one-stage BBL carry select: `Y = !(C0 \| (C1 & CIN))` |
| `ovis_tap_1` | nwell to VPWR, substrate to VGND |
| `ovis_fill_1` | one-site filler: rails, nwell, implants |

**Never-happening input:** CS-C0 assumes C0=1 with C1=0 never occurs (a carry
with carry-in 0 implies one with carry-in 1). With it both networks conduct.
Test vectors exclude it, the Verilog model gives X for it, and the
datasheet (`reports/datasheet_csc0.md`) states it.

## Rule coverage

Which check catches a broken rule in our cells (they sit outside areaid.sc
and areaid.core). Rules are named as in `ovis/tech/sky130a.toml`. ✓ = caught;
— = not caught; (m) = established by a damaged copy, the rest from the deck
text. Our own checks are `ovis/signoff/rulecheck.py` (limit: the kit minimum)
and the contact audit `ovis/signoff/audit.py`.

| rule (kit) | Magic DRC (full) | KLayout sky130A_mr.drc (feol, beol, offgrid) | OVIS rulecheck | OVIS contact audit |
| --- | --- | --- | --- | --- |
| diff_width, tap_width (difftap.1) | ✓ | ✓ | — | — |
| diff_space (difftap.3) | ✓ | ✓ | — | — |
| nwell_enc_pdiff, ndiff_space_nwell, nwell_enc_ntap, ptap_space_nwell (difftap.8-11) | ✓ | — | — | — |
| nwell_width (nwell.1) | ✓ | ✓ | — | — |
| poly_width (poly.1a), poly_space (poly.2) | ✓ | ✓ | — | — |
| poly_space_diff (poly.4), diff_ext_gate (poly.7), poly_endcap (poly.8) | ✓ | — | — | — |
| licon_size (licon.1), licon_space (licon.2) | ✓ | ✓ | — | — |
| diff_enc_licon (licon.5a) | ✓ (m) | — (m) | — | — |
| diff_enc_licon_end (licon.5c) | ✓ | — | — | — |
| tap_enc_licon_end (licon.7) | ✓ (m) | — (m) | — | — |
| poly_enc_licon, poly_enc_licon_end (licon.8, 8a) | ✓ (m) | — (m) | — | — |
| licon_space_gate (licon.11) | ✓ (m) | — (m) | — | — |
| polylicon_space_diff (licon.14) | ✓ | — | — | — |
| npc_enc_polylicon (licon.15) | — (m): Magic regenerates npc | — (m): licon.6 only inside areaid.core | ✓ (m) | — |
| npc_width (npc.1) | — | ✓ | — | — |
| npc_space_gate (npc.4) | — (m) | — (m) | ✓ (m) | — |
| li1_width (li.1), li1_space (li.3), li1_area (li.6) | ✓ | ✓ | — | — |
| li1_enc_licon_end (li.5) | ✓ (m) on a contact's sides; — (m) on a pad's end (cut to 0.075, 0.04 or 0: Magic's li.5 is directional) | ✓ (m) | — | — |
| mcon_size (ct.1), mcon_space (ct.2) | ✓ | ✓ | — | — |
| met1_width (m1.1), met1_space (m1.2), met1_area (m1.6) | ✓ | ✓ | — | — |
| met1_enc_mcon (m1.4) | — (m): 0.025 passes | ✓ (m) | — | — |
| met1_enc_mcon_end (m1.5) | ✓ | ✓ | — | — |
| via_size, via_space, met1_enc_via, met1_enc_via_end, met2_enc_via, met2_enc_via_end (via.1a, 2, 4a, 5a, m2.4, 5) | ✓ | ✓ | — | — |
| implant_enc_diff (nsd.5a) | — (m): only across butted junctions | — (m): only when a cut also breaks nsdm/psdm width or spacing | ✓ (m) | — |
| implant_enc_tap (nsd.5b) | — (m) | — (m) | ✓ (m) | — |
| implant_width (nsd.1) | — | ✓ (m) | — | — |
| vertical plan: nwell bottom and overhang, implant edge and overhangs, met1 and li1 rails | — (m) | — (m) | ✓ (m) | — |
| prBoundary at the origin, pitch height, whole sites | — (m)\* | — (m)\* | ✓ (m) | — |
| off-grid shapes | — (m): snaps, only a log warning; the OVIS Magic wrapper fails on that warning | ✓ (m) | — | — |
| two contacts per node; a landing (li1/met1, met1/met2) with no cut | — | — | — | ✓ (m) |
| LEF against the layout (SIZE = prBoundary, SITE, CLASS, SYMMETRY, pins, OBS) | — | — | `ovis/views/lef_check.py` | — |

\* A wrong prBoundary is seen by the decks only through the gap or overlap it
leaves between abutted cells, never in a cell alone.

## Views

**LEF** (`views/ovis.lef`) defines its own site, `ovis_core` (CLASS CORE,
SYMMETRY Y, 0.460 x 5.440: the rule table's site width and 16-track height).
Every macro is ORIGIN 0 0, SIZE = the GDS prBoundary (whole sites by one site
height), SITE ovis_core, SYMMETRY X Y (rows flip about X, cells mirror about
Y; not R90). CLASS follows LEF 5.8 as the kit's hd library does: CORE for
logic cells, CORE WELLTAP for the tap, CORE SPACER for fill. Inputs are
INPUT SIGNAL, outputs OUTPUT SIGNAL; the supplies are DIRECTION INOUT as in
the kit, VPWR and VPB USE POWER, VGND and VNB USE GROUND; VPWR/VGND are met1
rails with SHAPE ABUTMENT, VPB/VNB (logic cells) sit on nwell and pwell. Pin
shapes are the GDS pin shapes; all other li1/met1 is OBS.
`ovis/views/lef_check.py` checks all of it against the GDS, in the GDS
file's own database unit, and against the descriptions, on every build.

**Liberty** (`views/ovis__<corner>.lib`, kit hd units and thresholds: 50%
delay, 20-80% slew, derate 1). Every table holds the worst value over every
side-input state that sensitizes that arc and edge (the states are listed in
a comment). Inputs carry internal_power for edges that leave the output
still (worst over those states); a comment states the state, slew and load
at which each pin capacitance was measured; outputs carry max_transition and
max_capacitance. `ovis/views/liberty_lint.py` checks each library against
the descriptions (units, voltage_map, thresholds, pg_pins, related pins,
function on every legal vector, timing_sense from the function, every
sensitizable arc and no other, limits, input power), and OpenSTA must read
every library without a Warning or Error line.

## Independent bench

`ovis/bench/` re-simulates every figure we publish with nothing shared with
the characterizer but the extracted netlist and the kit models: its own
ngspice deck and runner, DUT wrapper, stimulus, measurement (waveforms
written with `wrdata`, crossings and charge integrals computed in Python),
thresholds read from the Liberty, table lookup, and its own search of the
sensitizing side states over legal vectors. `tests/test_14_bench.py` checks
every Liberty entry type of every logic cell at every corner — cell_rise,
cell_fall, rise/fall_transition, rise/fall_power, input-pin power, rise/fall
capacitance, leakage per state — at an interior (off-grid) point and two grid
corners, against the WORST of the sensitizing states (timing within 5% or
2 ps; energy, capacitance and leakage within 10% or the floors stated in
`ovis/bench/check.py`), and re-derives every number in `reports/`.
`reports/compare_kit.md` compares CS-C0 with the kit's a21oi_1 (the same AOI21
shape) and o21ai_1, both by the kit's Liberty and by the bench on the kit
cells extracted with the same Magic R+C recipe as ours (the kit's tt Liberty
is about 18-20% faster on rising outputs than that bench says).

## Sign-off spec

`ovis/tech/signoff.toml` is the one place for STA values. The block is timed
at every corner the spec names that has a Liberty, each with its own OpenRCX
extraction: tt_025C_1v80 with nominal RC and ss_100C_1v60 with the worst
(max) RC; ff_100C_1v95 pairs with the best (min) RC and is extracted but not
timed until an ff Liberty exists. RC comes from the kit's
`libs.tech/openlane/rules.openrcx.sky130A.{nom,max,min}.calibre` (the
`.spef_extractor` files give about half the capacitance; ORFS's
rcx_patterns.rules has one corner only). The spec also sets the virtual
clock (7 ns, uncertainty 0.25/0.05 ns), input delays 0.6/0.2 ns and output
delays 0.3/0.0 ns (max/min), input transition 0.1 ns, output load 0.01 pF,
limits (max_transition 0.75 ns, max_capacitance 0.025 pF, max_fanout 6) and
flat on-chip-variation derates per corner (cells +-5% at tt, +-8% at ss;
nets +-3%). `ovis/signoff/spec.py` writes the SDC from it and the OpenRCX
and OpenSTA scripts take their values from it; `tests/test_15_signoff_spec.py`
reads back what OpenRCX (its log) and OpenSTA (`write_sdc`,
`report_check_types`) actually used and compares every value with the spec.

## Packages

gdstk and klayout come from PyPI under those names; nothing else is needed
beyond pytest and pytest-xdist. The Debian packages `.ci/run` may install
(only when missing) are make, coreutils, util-linux, ca-certificates and,
where `python3` lacks venv, python3 and python3-venv.

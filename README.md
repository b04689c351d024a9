# OVIS — branch-based standard cells for SKY130

OVIS generates standard cells for the SkyWater SKY130 process (`sky130A`)
from descriptions, in Python on [gdstk](https://pypi.org/project/gdstk/).
A cell is an ordered list of stages, each a pull-up and a pull-down
series-parallel network between the rails and a node; a branch-based (BBL)
stage is the special case of parallel branches of series transistors. The
generator places both networks of every stage on a common Euler path in two
diffusion strips on a 16-track (5.44 um) bit pitch, joins them with a
channel router on li1 and met1, compacts the columns under the rule table,
and signs each cell off with the kit's own decks and open tools: Magic and
KLayout DRC, Magic extraction + Netgen LVS, ngspice characterization on the
extracted netlist, OpenROAD place and route.

## The two commands, and the refresh

```sh
make library   # build cells, views and reports from source into build/ only
make test      # the sign-off suite; `.ci/run` calls this
make views     # (explicit) refresh the committed views/ and reports/ from build/
```

A fresh machine needs the first two; the third is the one step that writes
committed files. All three first check the tools that come with the machine image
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
| `ovis/cells/*.toml` | cell descriptions (data): stages of series-parallel networks, widths, function, never-happening inputs, drives |
| `ovis/description.py` | reads and checks descriptions (structure, complementary stages, function or flop behaviour, switch by switch) |
| `ovis/rules.py` | the rule table's minimum and relaxed values |
| `ovis/devices.py` | contacted diffusion, poly heads, taps |
| `ovis/placement.py` | fingers, and a common Euler path of both networks of each stage (fewest diffusion breaks) |
| `ovis/routing.py` | the channel router: li1 lanes, stubs and links, met1 over the rows and over the pads |
| `ovis/compaction.py` | column x positions from the rules, relaxed or minimum per instance; the width lower bound |
| `ovis/generator.py` | the numbered steps from description to GDS |
| `ovis/stream.py` | the GDSII stream walked record by record before any reader is trusted with it; the KLayout read every gate uses |
| `ovis/widths.py` | cell widths against their bound, and the rows they owe FIGURES_NOT_MET.md |
| `ovis/tech/release.toml` | the release manifest: the first and the next release's cells with their drives, blocks, tests, reports, corners, options, and the views every cell owes (data; never whether an item is built) |
| `ovis/release.py` | which items of the manifest the build does not produce yet, and the rows they owe FIGURES_NOT_MET.md (`python -m ovis.release [--write]`) |
| `ovis/tech/coverage.toml` | checks CI runs on less than their whole ground, with what is kept and why (read by the tests that run them; each owes a row of FIGURES_NOT_MET.md) |
| `ovis/tech/kit_compare.toml` | which kit cell each cell is compared with, and the pairing of their pins |
| `ovis/tech/signoff.toml` | the one sign-off spec: STA corners with their Liberty and RC pairs, clock, I/O delays, slew, load, derates, limits |
| `ovis/views/` | LEF writer, reader and check against the GDS; Liberty writer, reader, compare and lint; Verilog writer |
| `ovis/characterize.py` | ngspice characterization of the extracted cells into Liberty tables |
| `ovis/signoff/` | Magic, KLayout, Netgen, ngspice, OpenROAD, OpenRCX, OpenSTA wrappers; `rulecheck.py` (our own rule checks: npc, implant enclosures, vertical plan, prBoundary); `audit.py` (contacts); `relaxed.py` (share of rule instances drawn at relaxed, measured on the GDS); `spec.py` (SDC from the spec, read-back compare) |
| `ovis/bench/` | the independent re-simulation bench |
| `ovis/publish.py` | `make views`: refresh of the committed views and reports |
| `ovis/ripple.py` | the 4-bit ripple chain of the full adder beside the kit's fa_1 (`reports/ripple_fa.md`) |
| `ovis/sizing.py` | the full adder's width sweep for the lowest CIN -> COUT power-delay product (`reports/sizing_fa.md`) |
| `cdl/` | hand-written schematics, one per cell (never derived from layout) |
| `views/` | committed LEF, Liberty and Verilog |
| `reports/` | committed short reports: contacts, widths, relaxed share, a datasheet per cell, comparison with the kit, the full adder's ripple chain and sizing sweep |
| `tests/cases/` | inputs the project wrote for its tests |
| `tests/fixtures/cases/` | cases with known answers filed with the project's faults, copied as they are from `../shared/cases/` (a GDS input as its bytes in hex, `<name>.gds.hex`, written back byte for byte by `conftest.case_gds`: the project commits no GDS); `tests/test_41_cases.py` names the test that runs each |
| `ovis/readme.py` | the README's paragraphs that quote reports, written from them (`python -m ovis.readme --write`; `tests/test_40_readme.py` fails while one is stale) |
| `.ci/run`, `.ci/tools.sh` | CI entry: installs what is missing, checks tool versions, runs `make test` |
| `FIGURES_NOT_MET.md` | the one list of figures not yet met; CI prints it |

## Cells

Each logic cell at drives 1, 2 and 4 (`ovis_<cell>_<drive>`), all on the one
16-track pitch, drawn by the generator with no hand layout:

| cell | what (Neve et al., TVLSI 2004) |
| --- | --- |
| `ovis_csc0_{1,2,4}` | CS-C0, one-stage BBL carry select (Fig. 2(a)): `Y = !(C0 \| (C1 & CIN))` |
| `ovis_xgate_{1,2,4}` | X-gate, the OAI21 form of CS-C0 (Fig. 2(b)): `Y = !(C1 & (C0 \| CIN))`; its pull-down shares a node between the series C1 device and the parallel C0 \|\| CIN pair |
| `ovis_xgatec_{1,2,4}` | complementary X-gate, the AOI21 that ends the FA+X-BBL lookahead (Fig. 10): `Y = !(G \| (P & CI))`; pins named for that role: a generate term G, a propagate term P and the carry CI it lets through |
| `ovis_fa_{1,2,4}` | the 28-transistor mirror full adder of the paper's 4-bit ripple blocks (Section V-A): `COUT = majority(A, B, CIN)`, `SUM = A ^ B ^ CIN`; a carry mirror drives COUT_N, a sum mirror (stack height three) SUM_N, two inverters give COUT and SUM. Widths from the power-delay sweep of `ovis/sizing.py` (`reports/sizing_fa.md`); the drive scales the output inverters only, so A, B and CIN load a chain alike at every drive |
| `ovis_tap_1` | nwell to VPWR, substrate to VGND |
| `ovis_fill_1` | one-site filler: rails, nwell, implants |

**Cells with no logic** get a stated DC test instead of the vector test
(`tests/test_05_tap.py`, Magic extraction of a row, flattened, with ngspice
at tt). The tap: in [tap, CS-C0, tap] every pfet body lands on VPWR and
every nfet body on VGND, and at each legal vector Y sits within 1% of its
rail with VPWR drawing under 10 nA; CS-C0 with no tap fails the body check.
The filler: in [tap, fill, fill, CS-C0] the tap's n-tap reaches CS-C0's
pfet bodies through both fillers' nwell, the nfet bodies sit on VGND,
VPWR and VGND stay two nets, Y sits within 1% of its rail and VPWR draws
what CS-C0 draws beside a tap (within 1% or 1 pA). A filler drawn without
its nwell leaves the pfet bodies on CS-C0's own floating VPB; a filler
whose met1 joins the rails leaves no VGND port: each fails.

**Never-happening input:** CS-C0 assumes C0=1 with C1=0 never occurs (a carry
with carry-in 0 implies one with carry-in 1). With it both networks conduct.
Test vectors exclude it, the Verilog model gives X for it, the Liberty
marks every drive `dont_use` (synthesis would use it as a general AOI21),
and the datasheet (`reports/datasheet_csc0.md`) states both. The model's X
is simulated, not assumed: `tests/test_39_model_vectors.py` runs every model
of `views/ovis.v` alone under Icarus Verilog on all its input vectors and
holds each output to X where a never-happening condition holds and to the
function elsewhere (a model whose never branch drives 0 or 1, or is gone,
fails, named by cell and vector), and the datasheet's sentence is read
back from the same simulation when the datasheet is made. The X-gate equals CS-C0 on
every legal vector and is a complete OAI21 on every vector, so its model and
Liberty need no exclusion; the complementary X-gate has no never-happening
pair (G=1 does not imply P=1). Their datasheets say so. The full adder has
none either: every input vector is legal.

### Descriptions

A description is data (`ovis/cells/*.toml`): `[cell]` gives the name,
inputs, output(s), function (Liberty syntax), never-happening inputs and
drives; each `[[stage]]` gives its output node and its `pullup` and
`pulldown` networks as nested `{ series = [...] }` (rail side first) and
`{ parallel = [...] }` of devices `{ gate = "C1", w = 1.00 }` (W in um at
drive 1). A gate is an input or an earlier stage's output. A stage may say
`branch_based = true` (checked: no node shared between branches) or
`clocked = true` (may float) or `scales_with_drive = false` (its x1 widths
at every drive, e.g. the full adder's mirrors); a flop names its `clock` and its
`[cell.next_state]`. The parser checks that every other stage is
complementary on every legal vector and that the stages compute the
function (or, for a flop, take and hold the next state over a clock cycle),
and names the file, stage and vector of any error. The older form
(`[[pullup]]` / `[[pulldown]]` branch lists) still reads as one branch-based
stage. `tests/cases/descriptions/mirror_fa.toml` (an earlier sizing of the
mirror adder) and `tspc_dff.toml` (a TSPC flop) are parse-only cases.

### The generator

In numbered steps (`ovis/generator.py`): (1) load the description; (2)
fingers: at drive d a stage whose widest device exceeds its diffusion window
is drawn as nf parallel copies of both networks (the hand CDL follows the
same convention), then every common Euler path of the two networks with the
fewest diffusion breaks (a bounded, deterministic search) — stages left to
right, sharing a rail region where one ends and the next begins; (3) route
each placement for each split of the channel into li1 lanes and met1 heights
over the pads (relaxed, then minimum li1 width and spacing; three or four met1
heights only where no split of one or two routes, at met1's minimum spacing
and mcon enclosure, listed); (4) compact: each gate pitch is the largest
need of the rows' slots (contacted, shared, broken, or a diffusion that
changes width, where the wider device runs poly.7 past its gate and the
narrower gate keeps poly.4 from it), the poly heads and any routing link;
(5) keep the narrowest, then least met1, fewest links, relaxed lanes,
shortest wire; (6) draw devices, contacts, poly heads, routes, rails,
wells, implants, npc, pins. Rules are relaxed wherever that costs no site:
the compactor lowers single rule instances to their minimum only while the
cell is wider than at all-minimum, and a contact takes the minimum end
enclosure only where two licons would not fit otherwise; each lowered
instance is listed by place in `reports/contacts.md`.

**Routes.** A net is li1 where it can: a trunk in a channel lane, stubs to
its contacts and pads, and a vertical link through the pad track at a slot
(or at one of its own contacts beside a diffusion break: the compactor then
moves that contact clear of the gate pad next to it). Where li1 is full a net
takes met1: a trunk over a diffusion row landing on its contacts (two mcons
each), or a trunk at one of the met1 heights over the pads landing on its
pads and on the li1 links of its contacts (one mcon each, listed in
`reports/contacts.md`). The full adder needs the latter for A, B, CIN,
COUT_N and SUM_N: in one Euler row its inputs run the whole cell while the
links of COUT_N, SUM_N, COUT and SUM must cross the channel.
`ovis/signoff/relaxed.py` measures the drawn GDS (not the generator's log)
and `reports/widths.md` gives per cell the share of rule instances at
relaxed.

**Widths.**
<!-- ovis.readme: widths -->
Each cell takes whole sites; `reports/widths.md` puts its width beside a
lower bound computed from the rule table and its placement (every rule at
minimum; devices, contacts and diffusion ends only — no poly heads or
routing links). Every cell today is above its bound: by one site
`ovis_csc0_{1,2,4}`, `ovis_xgate_{1,2,4}` and `ovis_xgatec_{1,2,4}`; by
three sites `ovis_fa_{1,2}`; by four sites `ovis_fa_4`. Each cell above its
bound is a row of `FIGURES_NOT_MET.md` (a test keeps the list and the build
equal). What the bound leaves out is what costs those sites: the poly heads
at the pad height (head pitch 0.48 um against a contacted pitch of 0.43 um,
each at the rule table's minimum) and the routing links through the pad
track (`reports/widths.md`, column links: `ovis_csc0_{1,2,4}`,
`ovis_xgate_{1,2,4}` and `ovis_xgatec_{1,2,4}` one; `ovis_fa_{1,2,4}` four);
the compactor lowers a rule to its minimum wherever that saves a site.
<!-- /ovis.readme: widths -->

## Rule coverage

Which check catches a broken rule in our cells (they sit outside areaid.sc
and areaid.core). Rules are named as in `ovis/tech/sky130a.toml`. ✓ = caught;
— = not caught; (m) = established by a damaged copy, the rest from the deck
text. Our own checks are `ovis/signoff/rulecheck.py` (limit: the kit minimum)
and the contact audit `ovis/signoff/audit.py`. A damaged copy stands for a
layout with less metal: what it cuts from a conductor it cuts from every
GDS layer that Magic's tech reads as that conductor (its `cifinput` reads
the pin purpose as metal: 67/16 as li1, 68/16 as met1, 64/16 as nwell), and
no copy is written with such a shape off its drawn layer
(`tests/damage.py`). A cut of the drawing layer alone, under a pin shape,
is no cut to Magic, while the fab makes only the drawing layer. The rows
li.5, m1.4 and the vertical plan are held by `tests/test_10_gates.py`
(`test_deck_coverage_fact`, `test_plan_line_coverage_fact`, and the case
c-pin-shape-under-cut: the same cuts with the pin shape left, and the
case's stand-alone structures).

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
| li1_enc_licon_end (li.5) | ✓ (m) on a contact's sides and on a pad's end (cut to 0.075, 0.04 or 0) | ✓ (m) | — | — |
| mcon_size (ct.1), mcon_space (ct.2) | ✓ | ✓ | — | — |
| met1_width (m1.1), met1_space (m1.2), met1_area (m1.6) | ✓ | ✓ | — | — |
| met1_enc_mcon (m1.4) | ✓ (m) 0.025 over a rail mcon (met1.4) | ✓ (m) | — | — |
| met1_enc_mcon_end (m1.5) | ✓ | ✓ | — | — |
| via_size, via_space, met1_enc_via, met1_enc_via_end, met2_enc_via, met2_enc_via_end (via.1a, 2, 4a, 5a, m2.4, 5) | ✓ | ✓ | — | — |
| implant_enc_diff (nsd.5a) | — (m): only across butted junctions | — (m): only when a cut also breaks nsdm/psdm width or spacing | ✓ (m) | — |
| implant_enc_tap (nsd.5b) | — (m) | — (m) | ✓ (m) | — |
| implant_width (nsd.1) | — | ✓ (m) | — | — |
| vertical plan: nwell bottom and overhang, implant edge and overhangs, npc band, met1 and li1 rails | — (m), but a li1 rail cut back one step: the slit under the li1 that joins the rail (li.3, li.c2) | — (m), but the same slit (li.3) | ✓ (m) | — |
| prBoundary at the origin, pitch height, whole sites | — (m)\* | — (m)\* | ✓ (m) | — |
| off-grid shapes | — (m): snaps, only a log warning; the OVIS Magic wrapper fails on that warning | ✓ (m) | — | — |
| a GDS stream that does not read cleanly (cut short, a record of the wrong length or type, a structure placed but never defined, a layer Magic has no type for) | — (m): Magic reads what it can, logs `Error while reading cell ...` (or nothing: a bad record length, a missing ENDEL, bytes after ENDLIB) and checks the rest; the OVIS Magic wrapper fails on both | — (m): KLayout refuses a stream cut short but reads a structure placed and never defined as an empty cell; the OVIS read (`ovis/stream.py`) fails on both | ✓ (m) through the same read | ✓ (m) through the same read |
| two contacts per node; a landing (li1/met1, met1/met2) with no cut | — | — | — | ✓ (m) |
| LEF against the layout (SIZE = prBoundary, SITE, CLASS, SYMMETRY, pins, OBS) | — | — | `ovis/views/lef_check.py` | — |
| port order: the hand CDL's `.subckt` line against `Cell.ports`, position by position (netgen pairs ports by name); the extraction's ports against `Cell.ports` as a set (its order is the GDS's label order) | — | — | the cell's LVS, `ovis/signoff/lvs.py` (m) | — |
| device W and L against the hand CDL (netgen's kit setup: 1% each) | ✓ (m) L = 0.145 (poly.1a), the flow's first check; W is no DRC rule | ✓ (m) L = 0.145 (poly.1a) | LVS, netgen's property compare (m) | — |

\* A wrong prBoundary is seen by the decks only through the gap it leaves
between abutted cells, or through an overlap where a neighbouring row shares
the rail (an overlap of one grid step in a row that shares no rail breaks no
rule), never in a cell alone; our plan check sees it in every cell.

**A GDS that does not read cleanly.** Every Magic step (DRC, the LVS
extraction, the R+C extraction for characterization, the bench and the
ripple chain) fails, naming the file, on Magic's own read errors in its
log (`Error while reading cell ... Unexpected EOF.`, an unknown record or
layer, a structure used but not defined) and, on its own, on the stream's
first fault as `ovis/stream.py` finds it by walking the stream's records
(record length and data type, library, structure and element syntax, one
ENDLIB with only zero padding after it, every placed structure defined
once). Every other reader (KLayout DRC, our rule checks, the contact audit,
the relaxed share, the via census, the LEF check, the merge, the ripple
chain, the kit cells cut out for comparison) reads through the same check
(`read_layout`); the bench, which shares no code with the flow, reads a
cell's area with gdstk, which refuses a stream cut short itself. Case
and tests: `tests/test_42_stream.py` (the library stream without ENDLIB,
the stream cut inside a cell, faults Magic reads silently, a layer only
Magic refuses, a structure placed but never defined, every cut of a small
stream).

**LVS.** A cell's LVS (`ovis.signoff.lvs.lvs`, for the tests `cell_lvs` in
`tests/conftest.py`) passes on netgen's verdict (the last "Final result",
no property errors, every pin paired) and on the port order (Views): the
hand CDL's `.subckt` line must list `Cell.ports` position by position (a
failure names the cell, both orders and the first position that differs),
and the extraction's `.subckt` line must hold exactly the ports of
`Cell.ports`, in any order (a failure names what it lacks, has besides or
repeats); called without the port order, a cell's LVS gives no pass.
Magic lists an extraction's ports in the order the pin labels come in the
GDS stream, which a lossless read and write of the file changes (KLayout
writes labels layer by layer): that order says nothing of the layout, and
every deck that instantiates an extracted cell wires its ports by name.
Damaged copies that netgen alone passes, each failing the cell's LVS
(`tests/test_36_ports.py`): in the CDL's `.subckt` line two inputs swapped,
the last input swapped with the first output, and VPWR with VGND, for
CS-C0, the X-gate, the complementary X-gate and the full adder. The same
cells with their GDS labels written in another order (reversed; B before A;
VGND before VPWR) pass, and so does every logic cell of the library GDS
read and written once by KLayout, where a CDL with two ports swapped still
fails; the full adder extracted from that file, its `.subckt` line in
another order, passes the vector test. Device sizes (`tests/test_38_lvs_properties.py`):
one device's W drawn on the 5 nm grid just past 1% each way fails and just
inside each way passes, against the unchanged CDL (CS-C0's C0 nfet 0.65 ->
0.66/0.64 fail, 0.655/0.645 pass; the X-gate's C1 pfet 1.00 -> 1.015/0.985
fail, 1.005/0.995 pass; the full adder's SUM inverter pfet 1.40 -> 1.415/1.385 fail,
1.41/1.39 pass). No legal L lies within 1% of 0.15 um (one grid step is
3.3%), so L is drawn one step each way: 0.155 and 0.145 both fail LVS, and
0.145 breaks poly.1a, which Magic DRC, the flow's first check, catches
first (KLayout's deck flags it too).

## Single-item cases

A check that runs over many items (cells, corners, pins, tables, entries,
orientations, layers, connections) is shown to fail when exactly one item
fails while the rest pass: the item moved is the last one the check meets
(or a middle one), one step past its limit on each side and for each term
of the verdict, and the same item just inside passes; where two items are
moved, both are reported. Every case is a patch on a copy (a Liberty text or
dict, a LEF text, a report, a GDS, a spec or SDC), never an option of the product.

| check | items it runs over | the planted case(s) (test) |
| --- | --- | --- |
| Liberty compare (`ovis.views.liberty.compare`: 1% or the floor of the figure's kind: 0.5 ps, 1e-4 pJ, 1e-5 pF, 1e-5 nW, 1e-6 um2) | cells, tables, table entries, pins, leakage states (one corner per call) | last entry of the last arc's delay, transition and output-power tables and of the last input's input-power table of the last cell, at tt and at ss: +-1.1% one message naming it, +-0.9% none; the same entry set small in both copies, +-1.2 floors one message, +-0.8 floors none (delay, output and input power); last pin's rise/fall capacitance, the output's max_capacitance, the last leakage state, cell_leakage_power, area: +-1.1% / +-0.9% at both corners and +-1.2 / +-0.8 floors; the last cell missing: one message; the first cell's first entry and the last cell's last entry 2% off: two messages (`tests/test_33_single_item.py::test_compare_*`). First-cell gates: `tests/test_13_liberty_lint.py::test_compare_table_gate`, `test_compare_figure_gate`, `test_compare_floor_on_small_delay` |
| Liberty compare over both corners (`ovis.publish.choose_liberty` / `liberty_moves`, `make views`) | corners (each corner's file), then every figure of it | a fresh pair where only one corner's file (tt in one case, ss in the other) has the last cell's last table entry moved: +-1.1% that corner alone is rewritten, its reason the one message naming the entry, the other corner "same"; +-0.9% that corner "keep" (`tests/test_33_single_item.py::test_compare_over_both_corners_one_file_differs`) |
| Liberty lint (`ovis.views.liberty_lint.lint`) | both committed files (corners), cells, pins, arcs (per output), tables (index ranges under output_limits), leakage states, input-power groups | on a copy of each committed file, one damage adds exactly one finding naming the item: the last cell missing; the last cell's pin P direction; its last input CI's related_ground_pin; its arc Y<-P's timing_sense and its sensitizing states; one COUT arc of the adder ovis_fa_2 dropped; the adder's SUM function; CI's input-power group dropped and its output-still states; the last leakage state dropped; Y's max_capacitance and max_transition one printed digit (1e-10) past the tables' range, and one table's last load and last slew one digit short of them (the committed, equal values pass); the first cell's first input and the last cell's last input both damaged: two findings (`tests/test_33_single_item.py::test_lint_*`). First-cell damages: `tests/test_13_liberty_lint.py::test_lint_finds_damage` |
| Independent bench (`ovis.bench.check`: timing 5% or 2 ps; energy, capacitance, leakage 10% or 0.2 fJ, 0.01 fF, 0.05 pW) | per cell and corner: arcs, tables, entries (3 points each), pins (capacitance, input power), leakage states, cell leakage, operating conditions | one fresh simulation of ovis_xgatec_4 at ss: the last on-grid entry of each kind where the relative term governs (timing Y<-P fall_transition [6][6], output energy Y<-P fall_power [6][6], input energy of CI, CI fall_capacitance, leakage G&P&CI, cell_leakage_power) set 6% / 11% off either way: one finding naming it; 4% / 9%: none; the floor of each tolerance on one entry (the real Y<-P fall_power at the smallest slew and load; timing, capacitance and leakage with the bench's measurement of the last entry set small in a copy of the run): +-1.2 floors one finding, +-0.8 none; voltage and temperature each 2e-6 off either way: one `corner` finding, 0.5e-6: none; every other cell of the Liberty doubled: the cell still passes; the first and the last entry both off: two findings (`tests/test_33_single_item.py::test_bench_*`). First-cell gates at tt: `tests/test_14_bench.py::test_relative_limit_fails_just_past_and_passes_just_inside`, `test_floor_fails_just_past_and_passes_just_inside` |
| LEF check (`ovis.views.lef_check.check_lef`) | macros, pins, pin layers (li1, met1, nwell, pwell), OBS per layer (li1, met1) | one pin of one macro one grid step (0.005 um) short on each side — ovis_xgatec_4's Y (li1), P (met1), VPWR (met1 rail) and ovis_fa_2's SUM: one finding naming macro, pin and layer; the same pins one step longer on each side: one finding where the step leaves the drawn metal, none where the pin's own metal goes on; ovis_xgatec_4's VNB one step into nwell: one finding; one li1 and one met1 OBS rect of the last macro removed: one finding on that layer at that rect; one li1 and one met1 OBS rect one step past the metal: one finding on that layer; an li1 OBS rect repeated on met1 where only li1 is drawn: one finding on met1, none on li1; the first macro's first pin and the last macro's last pin both short: two findings (`tests/test_33_single_item.py::test_lef_*`). First-macro damages: `tests/test_12_lef_check.py` |
| abutment: Magic DRC, KLayout DRC, our rule checks (`tests/test_25_abutment.py`, `ovis/arrays.py`) | every ordered pair of the library's cells, each in R0, MX, MY and R180, with rows sharing rails | The layout is smaller than the full one: every ordered pair of 6 cells (tap, fill, csc0_1, xgate_2, xgatec_4, fa_1: 36 pairs) in 4 rows, one row per orientation. Intact, all three checks are clean. One logic cell in one row is moved one grid step right or left, once in each orientation: both decks fail, and every marker lies at that cell. Our rule checks stay clean, because they judge enclosures and each cell's own plan, not where a cell stands (`test_one_instance_moved_one_step`, `test_one_instance_moved_is_not_a_rulecheck_fault`). In a single row, one seam opened by one step (a gap) fails in both decks at that seam only, and abutted exactly it passes. Closed by one step (an overlap), it passes both decks: the merged shapes break no rule. Only the rail contacts of a row that shares the rail show the overlap, as in the case before (`test_one_seam_of_a_single_row`). |
| our rule checks, enclosures (`ovis.signoff.rulecheck.check`) | every poly licon, gate, diffusion and tap of the flattened layout | In the 6-cell layout, one csc0_1 (or one tap) among its 8 or more copies is replaced by a copy with one enclosure cut one step under the kit minimum on one side. The rules are licon.15 (npc around a poly licon), npc.4 (npc to a gate), nsd.5a (nsdm and psdm around diffusion) and nsd.5b (nsdm and psdm around a tap). This is done once in each orientation: only that rule fails, and only at that instance. At exactly the minimum it passes (`test_rulecheck_one_instance`). |
| our rule checks, plan and prBoundary (`ovis.signoff.rulecheck.check_masters`) | every library cell an array places (all 14), each plan line, the prBoundary | One plan line of one cell is moved one step down or up: nwell bottom and overhang, implant edge, nsdm and psdm overhangs, met1 and li1 rails (edge and shift), and both edges of the npc band. The cell is a logic cell (a different one for each line), the tap or the fill. Only that cell fails, on that line's rule; unmoved, all 14 pass (`test_plan_one_master`). One cell's prBoundary is one step wider, narrower, taller or shorter, or one step off the origin: only that cell fails, on the prBoundary rule (`test_prboundary_one_master`). |
| via census (`ovis.signoff.vias.count`, `vias.gate`) | every met1-met2 connection in the layout (the routed add48: 1785, of which 1771 have two cuts and 14 have one, all listed) | In 400 drawn connections, one connection has one cut: the first, one in the middle, or the last. Not listed, the gate fails and names that place alone. With two or three cuts it passes. Listed at its place it passes; listed one grid step off, it fails (the connection is unlisted and the entry is stale). With two one-cut connections and only the first listed, the other is named. One via1 cut on met1 alone fails and is named (`test_census_*`). On the routed block, one cut dropped from one of the router's two-cut vias fails and is named; listed, it passes (`tests/test_27_vias.py::test_block_unlisted_single_fails`). |
| STA over corners (`ovis.signoff.sta.time_block`, at each corner the spec times) | the corners tt_025C_1v80 and ss_100C_1v60; the terms setup, hold, max slew, max capacitance and max fanout; every path end and pin | On a copy of one corner's OpenSTA report, one value is set one report unit past its limit: slack -0.000001 ns, the worst pin's slew or capacitance 1e-6 over, or its fanout one over. That corner fails on that term alone and the other corner passes; at the limit both pass. This covers 5 terms at each of the 2 corners (`test_report_copy_one_corner_one_term`). In real runs, one spec copy is set one step past the limit at the corner with the least margin: setup and ss (period 1 ps short), hold and tt, max slew and ss, max capacitance and ss (1e-6 pF under its worst pin). That corner fails alone; one step inside, both pass (`test_one_spec_fails_one_corner`). In other real runs, only one corner's SDC is changed. The worst path is made 1 ps short for setup or for hold. Or one port (rb_7) gets a limit of its own one step under its slew (0.099 ns against 0.1), its capacitance (1e-6 pF under) or its fanout (0.999 against 1). That corner fails on that term alone, with one pin, and the other corner passes. At the limit or one step inside, both pass (`test_one_corner_sdc_one_item`). |

Abutment coverage: an overlap of one grid step in a row that shares no rail
breaks no rule, and both decks pass it; it is seen only where a neighbouring
row shares the rail (its rail contacts no longer line up). Cells are placed
on the site grid by the arrays and by OpenROAD's legalizer, which is what keeps
such an overlap out.

## Worst, least and greatest values

Every worst, least or greatest value the project judges, reports or writes
to a view, where it is computed, which way it goes, and the test that
fails when min and max change places. `tests/test_35_min_max.py` calls each
reduction on small unequal inputs in both orders (no simulation); a
reduction written as an expression inside a longer function was moved
into a small function of its own with the same behaviour (marked *).
"Both orders" means: the extreme item first, then last (or the two
orientations of a geometric case).
Set-up values, neither judged nor reported: the characterizer's and the
bench's edge window is the longest ramp plus the settling time
(`ovis/characterize.py`, `ovis/bench/probe.py`: max); the bench checks that
every probe's outputs sit at a rail at both ends of its windows.
Every row with a test in `tests/test_35_min_max.py` was checked once, by
hand, by swapping its min and max (or taking the first item) in a copy of
the source: each swap failed its test. CI does not repeat that check; the
tests themselves run on every build.

| value | where it is computed | which way | test (tests/test_35_min_max.py unless named) |
| --- | --- | --- | --- |
| each timing and internal_power table entry of an arc (output, pin, sense) | `ovis/characterize.py` `worst_of_states`* (`_max_grid`) | max over the arc's sensitizing side states, entry by entry | `test_liberty_table_is_the_worst_state_whichever_is_found_first` (two states that cross entry by entry, both orders, written and read back); also `test_19_worst_state.py` (ngspice, per-state runs) |
| input-pin internal_power (edges that leave every output still) | `ovis/characterize.py` `_max_row`* | max over the still states, entry by entry | `test_input_power_is_the_worst_still_state` |
| `max_transition` of every pin, `max_capacitance` of every output | `ovis/views/liberty.py` `_cell` | max of the slew / load index | `test_liberty_limits_leakage_and_pin_capacitance` (index in both orders: the largest, not the last) |
| `cell_leakage_power` | `ovis/characterize.py` `Characterization.leakage_avg` | mean of the legal states | same test |
| pin `capacitance` | `ovis/views/liberty.py` `_cell` | mean of rise and fall | same test |
| Liberty compare tolerance (fresh against committed) | `ovis/views/liberty.py` `_close` | 1% of the larger of the two values; the larger of that and the floor | `test_compare_tolerance_is_relative_to_the_larger_value` (committed and fresh swapped), `test_compare_tolerance_is_the_larger_of_relative_and_floor` |
| the top of an output's tables that its `max_transition` / `max_capacitance` may not pass | `ovis/views/liberty_lint.py` `_output` | min over the output's tables of their top index | `test_lint_limit_is_held_to_the_smallest_table_top` (the first timing group cut, then the last) |
| Verilog path delay of a pin with one timing group per sense (the adder's SUM) | `ovis/views/verilog.py` `_model`, `liberty_delays` | max of the two groups, per output edge | `test_verilog_path_is_the_slower_sense`; also `test_31_fa_liberty.py` |
| the bench's simulated value for each Liberty entry | `ovis/bench/check.py` `evaluate` | max over the sensitizing states | `test_bench_judges_the_table_against_the_worst_state` (slowest state first, then last; at the table passes, 6% past fails); also `test_14_bench.py`, `test_31_fa_liberty.py` (fastest-state tables fail, one order) |
| the bench's figure for `cell_leakage_power` | `ovis/bench/check.py` `evaluate` | mean of the legal states | same test |
| load of the bench's output-still probes | `ovis/bench/check.py` `_side_load` | min of the tables' first load | `test_bench_input_power_load_is_the_smallest` |
| bench tolerance | `ovis/bench/check.py` `Tolerance.ok` | the larger of the relative tolerance and the floor | `test_bench_tolerance_is_the_larger_of_relative_and_floor` (each kind, each side, each term governing) |
| bench rows of `reports/compare_kit.md`: each arc's figure, worst rise/fall and transitions, pin capacitance, energy per input edge, energy, leakage | `ovis/bench/figures.py` `at_point` | max over states; max over arcs; max over states; max over states; max over arcs; mean of the states | `test_bench_report_figures_are_the_worst` (states in two orders, the slowest arc first and last) |
| outputs an input edge toggles, in the bench rows' energy: the arc's rise + fall internal energy plus (n - 1) x load x VDD^2 | `ovis/bench/logic.py` `most_moved`* (`ovis/bench/figures.py` `at_point`) | max over the arc's states | `test_most_moved_is_the_greatest_count`, `test_case_minmax_moved_outputs` (two outputs, the state that toggles both last, then first: 0.08721 pJ at 0.026916 pF, 1.80 V) |
| outputs an input edge toggles, in the Liberty rows' energy | `ovis/reports.py` `_loads`, `ovis/bench/figures.py` `_also_toggled` | another output counts when its group books any of the group's states on this output | `test_liberty_energy_counts_an_output_booked_in_any_state` (the booked state last, then first) |
| the same figures from a Liberty (bench lookup) | `ovis/bench/figures.py` `from_liberty` | max over arcs / power groups | `test_bench_liberty_figures_are_the_worst` |
| Liberty rows of `reports/compare_kit.md` and the datasheets: worst cell_rise/fall and transitions, energy, energy per input edge | `ovis/reports.py` `_worst`, `_energy`, `_edge_energy` (`liberty_row`) | max over arcs / power groups | `test_report_rows_are_the_worst_arc_and_group`; also `test_21_reports.py` (fastest arc quoted as worst, one order) |
| FO4 load of the kit comparison and of the sizing sweep | `ovis/reports.py` `fo4` | max input capacitance (tie: first pin by name) | `test_fo4_load_is_the_heaviest_input`; also `test_21_reports.py` (min, mean, 2x, 8x fail) |
| `reports/ripple_fa.md` "worst" rows (bench, our Liberty, kit bench, kit Liberty) | `ovis/ripple.py` `report` | max of the rising and falling CIN edge | `test_ripple_report_worst_is_the_slower_edge` |
| "worst CIN->COUT3 x energy per add"; the claim section's worst delay | `ovis/ripple.py` `report`, `_claim` | max of the two edges | same test |
| "energy, CIN edge mean" | `ovis/ripple.py` `report` | mean of the two edges | same test |
| SUM load of the ripple chain | `ovis/ripple.py` `mux_load` | max of mux2_1's A0 and A1 | `test_ripple_mux_load_is_the_larger_data_input` |
| FO4 from the kit Liberty | `ovis/ripple.py` `fo4_liberty` | mean of cell_rise and cell_fall | `test_fo4_is_the_mean_of_rise_and_fall` (either edge slower) |
| FO4 on the bench | `ovis/ripple.py` `fo4_bench`, `fo4_mean` | mean of rise and fall (the same function as the Liberty's) | `test_fo4_is_the_mean_on_the_bench_and_in_the_liberty` (either edge slower); `test_29_ripple.py` holds it within 0.5-2x of the Liberty FO4 and above the schematic's |
| sizing: CIN->COUT delay, COUT rise and fall, A->SUM delay | `ovis/sizing.py` `_results` | max over (edge, side state) | `test_sizing_delays_are_the_worst_edge_and_state` |
| sizing: energy per CIN edge, CIN pin capacitance | `ovis/sizing.py` `_results` | mean of the four edges / of the two edges | same test |
| sizing: the chosen row; the sensitivity rows "stays first" | `ovis/sizing.py` `report` | min PDP | `test_sizing_chooses_the_lowest_pdp`; also `test_32_sizing.py` (committed report) |
| sizing: "Across the grid" span | `ovis/sizing.py` `report` | min to max | same test |
| sizing: the best few rerun, and the sizing of the drives table | `ovis/sizing.py` `study` | the TOP least PDP; the least | `test_sizing_study_takes_its_best_few_by_pdp` (sweep returned in both orders) |
| STA setup and hold path (slack, arrival, cells) | `ovis/signoff/sta.py` `_path`* | min slack over the paths of the section (one per path group) | `test_sta_path_is_the_least_slack` (met and violated cases, both orders) |
| STA worst slew, net capacitance, fanout | `ovis/signoff/sta.py` `_limits` | max over the pins listed | `test_sta_worst_pin_is_the_largest`; `test_15_signoff_spec.py` limit gates step from it |
| STA violations per check | `ovis/signoff/sta.py` `_violations`* | max of the pins listed and one if the worst pin is flagged | `test_sta_violations_are_the_larger_count` |
| each gate pitch | `ovis/compaction.py` `_layout` `pitch` | max of the needs of its slot (both rows, heads, pads, links) | `test_gate_pitch_is_the_largest_need` (contact in the p row, then the n row; a head need over the contact); also `test_23_widths.py` (bound by hand, real cells) |
| the cell's side edges (its width, and the width bound) | `ovis/compaction.py` `_layout`, `bound` | min of the left terms, max of the right terms | `test_cell_outline_is_the_outermost_shape`; `test_gate_pitch_is_the_largest_need` (bound) |
| fingers of a stage | `ovis/placement.py` `fingers` | max need over its devices, both networks | `test_fingers_follow_the_widest_device` (widest in the pull-up, then the pull-down) |
| rule instance lowered first when a cell costs a site | `ovis/compaction.py` `greatest_gain`* | the greatest gain (the first of equals) | `test_compactor_lowers_the_instance_of_greatest_gain_first` (greatest first, then last); also `test_04_lef.py` (committed `reports/contacts.md`) |
| layout kept (narrowest, least met1, fewest links, shortest wire); router plan; placement (fewest breaks) | `ovis/generator.py` `choose`, `ovis/routing.py` `plan`, `ovis/placement.py` | least cost (searches) | search objectives, not extremes over given items; their result is held by `test_23_widths.py` (width against the bound) and the committed reports |
| a net's pin shape when routed in li1 | `ovis/routing.py` `draw` | its largest li1 piece | `test_pin_is_the_largest_li1_piece` |
| the add48 netlist's drives: the user held one drive smaller when a net passes its estimate | `ovis/csel.py` `_size` | the heaviest user (drive, then name) | `test_csel_holds_the_heaviest_user_smaller` (users in both orders) |
| the full adder's pin capacitances in the load estimate (`FA_PIN_FF`) | `ovis/csel.py` (data) | the largest over drives and corners | `test_26_csel.py` `test_adder_pins_are_the_liberty_ones` (no lower than the largest Liberty value, at most 0.3 fF above) |
| enclosure of one side of a cut or a diffusion (relaxed share) | `ovis/signoff/relaxed.py` `_enclose` | min over the side | `test_enclosure_is_the_least_over_the_side` (the nearer step on either half) |
| which axis of a cut takes the end rule | `ovis/signoff/relaxed.py` `_end_axis`* | the axis of least (errors, sides below relaxed, shortfall) | `test_end_axis_is_the_one_that_serves_the_cut` (both orientations) |
| corner-to-corner spacing | `ovis/signoff/relaxed.py` `_closest` | the closest pair of end points | `test_corner_to_corner_is_the_closest_pair` (each edge either way) |
| class of a rule instance, and the share at relaxed | `ovis/signoff/relaxed.py` `_Tally.add`, `Result.share` | at relaxed when at least the relaxed value, an error below the minimum | `test_relaxed_share_counts_against_min_and_relaxed` |
| the two-cut via's enclosures | `ovis/signoff/vias.py` `_overhangs`* | the smaller LEF overhang at the sides, the larger at the ends | `test_via_overhangs_small_at_the_sides_whichever_the_lef_lists_first` |
| cuts per met1-met2 connection | `ovis/signoff/vias.py` `ViaCount.single`, `gate` | at least two (the least count) | `test_via_gate_holds_every_connection_to_two_cuts`; also `test_27_vias.py` |
| contacts per node | `ovis/signoff/audit.py` `audit` | at least two | `test_11_audit.py` (one and none kept, per kind) |
| name of a plan difference touching no plan line | `ovis/signoff/rulecheck.py` `_xor` | the nearest line | `test_plan_finding_names_the_nearest_line` |
| a LEF RECT read back | `ovis/views/lef_read.py` `_geometry` | (least x, least y), (greatest x, greatest y) | `test_lef_rect_reads_least_and_greatest_corner` |
| read-back tolerance of the sign-off spec | `ovis/signoff/spec.py` `_agrees` | 1e-6 of the larger of 1 and the spec value | `test_spec_readback_tolerance_is_the_larger_of_one_and_the_value` |

## Views

**Port order.** Every view and every netlist that instantiates a cell by
position lists its ports in one order, `Cell.ports` (`ovis/description.py`):
the inputs in description order, then the outputs in description order,
then VPWR VGND VPB VNB; a tap or a filler has VPWR VGND. The hand CDL's
`.subckt` line and the Verilog module header (supplies last, inside
`ifdef USE_POWER_PINS`) keep it, and the generator writes the pin labels
last in that order (Magic's extracted `.subckt` line follows the order of
the labels in the GDS, an order a re-written file need not keep: LVS holds
the extraction's ports as a set). The characterizer and the vector test,
the bench and the ripple chain wire an extracted cell's ports by name, ours
and the kit's alike, and refuse a subckt that lacks one of the cell's ports
or has another; the sizing sweep writes its own adder subckt in the port
order.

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
a comment). A cell of several outputs has an arc per input and output; an
arc that is positive unate in some side states and negative in others (the
full adder's SUM) is two timing groups, one per sense, each the worst over
the states of its sense and naming them in its `when` (as the kit's fa does;
non_unate would pair every input edge with both output edges, pessimistic and
not checkable edge by edge). While one output is measured every output
carries the table point's load. An input edge that toggles several outputs
books its internal energy once, on the first output (in the description's
order) it toggles; the others' groups hold 0 and say so, so a tool that adds
the internal power of every toggling output counts each edge once. Inputs
carry internal_power for edges that leave every output still (worst over
those states; the full adder has none: every input edge toggles SUM); a
comment states the state, slew and load at which each pin capacitance was
measured; outputs carry max_transition and max_capacitance. A cell with a
never-happening input pair (CS-C0, at every drive) carries `dont_use : true`
with a comment why: a synthesis tool reads only the function and would use
CS-C0 as a general AOI21, where C0=1, C1=0 occurs and both networks conduct
from VPWR to VGND; such a cell is placed by hand where the pair cannot occur
(the carry-select network). The X-gates are complete OAI21/AOI21 and stay
usable. `ovis/views/liberty_lint.py` checks each library against
the descriptions (units, voltage_map, thresholds, pg_pins, related pins,
function on every legal vector, timing_sense from the function, every
sensitizable arc and no other, limits, input power, `dont_use` on every cell
with a never-happening input and on no other), and OpenSTA must read
every library without a Warning or Error line.

Every committed figure is compared with a fresh characterization of the
extracted cell (`tests/test_03_liberty.py`, the Liberty compare: 1% or the
floor of the figure's kind), every entry of every table of every logic cell
at both corners; a delay of the full adder halved in any one entry fails,
named by cell, arc and entry (the case c-fa-delay-halved, and each arc at
every slew row). The characterizer's decks solve with ngspice's KLU (the
default SPARSE 1.3 took 2.5-3x as long on the full adders, which is why
their compare once ran on three slew rows of seven). Measured when the
solver changed, against the same decks on SPARSE: every entry within the
compare but five transitions at the two smallest loads, by up to 1.8%
(0.8 ps), inside the 2% that the characterizer's step control was proven to
against a 1 ps-step reference, and one leakage state of `ovis_csc0_4`
(1.1% of 1.0 pW).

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
`reports/compare_kit.md` puts every cell and drive beside the kit cell of
the same shape and drive (`ovis/tech/kit_compare.toml`: CS-C0 and the
complementary X-gate beside a21oi, the X-gate beside o21ai, the full adder
beside fa, paired by pin role since its functions are symmetric). The point is tt,
input slew 50 ps, and the kit cell's FO4 load (4 x its largest input-pin
`capacitance`). Each cell is shown by its Liberty and by the bench on its
Magic R+C extraction, the kit cells extracted with the same recipe.
<!-- ovis.readme: kit-speed -->
On the worst rising output the kit's tt Liberty against that bench on the
kit's own extraction (`reports/compare_kit.md`): a21oi_1 -17.3%, a21oi_2
-9.2%, a21oi_4 -4.3%, fa_1 -9.5%, fa_2 -1.8%, fa_4 +3.0%, o21ai_1 -18.7%,
o21ai_2 -9.8%, o21ai_4 -3.2%; the Liberty is the faster for 8 of the 9 kit
cells and the slower for 1.
<!-- /ovis.readme: kit-speed -->
A cell of several outputs also gets every arc (one per sense where a pin's
arc has both) and each input's energy per edge (all the supply gives over an
input rise and fall, every toggled load included, halved) in all four
sources. `reports/datasheet_<cell>.md` gives each cell's logic facts, its
devices from the hand CDL, and its Liberty figures at that load for every
drive and corner. `tests/test_21_reports.py` re-derives every figure (the bench
rows with a fresh run of the same bench, and, since that shares the bench's
figure code, our cells' bench rows against our Liberty rows, made by the
characterizer, within the bench's tolerances).

`reports/ripple_fa.md` (`ovis/ripple.py`, part of the build) is the 4-bit
ripple chain of the x1 full adder at tt and ss: CIN -> COUT3 and CIN -> SUM3
delay and energy per add, on the bench on our extraction, from our Liberty
(STA sum), beside four kit fa_1 on the same bench on their extraction and
the kit Liberty's STA sum; every SUM loaded with the kit mux2_1's data
input; delays also in FO4 (kit inv_1 driving four, measured on the bench;
the kit Liberty's 80.9 ps reproduced). `tests/test_29_ripple.py` re-derives
it twice: with the module on a fresh extraction (every figure within one
unit of its last digit), and, since that reproduces any fault of the
module's own arithmetic, every bench figure (delays, energies per edge and
per random add, input pins, products, carry stages, leakage, FO4 and the
sentences made from them) against an independent bench,
`tests/ripple_independent.py`: its own decks, sources, `.meas` and count of
adds, run by the characterizer's ngspice runner, sharing with the module
only the netlists, the models and the experiment's stimulus; each figure
within 0.2% and one and a half units of its last digit. A report whose
energy per random add is doubled (the case c-ripple-energy-x2), any figure
doubled or halved, a rise/fall pair swapped or a worst taken as the better
edge fails, named. A chain that does not ripple is an error, not a number.
`reports/sizing_fa.md` (`ovis/sizing.py`, part of the build) is the sweep
the adder's widths come from; `tests/test_32_sizing.py` checks that its
chosen row is the table's lowest power-delay product and the widths drawn,
and re-derives its delays and energy with the bench on the same netlist.

## The sign-off block

The spec's block is `add48` (`tests/cases/add48.v`, generated by
`ovis/csel.py`): a 48-bit adder. Bits 0..15 are a 16-bit ripple-carry adder
of the library's full adders (16 `ovis_fa_4` in a CIN -> COUT chain, bit 0's
CIN the port `cin`, each SUM a port `s_i`). Its carry-out is the carry-in of
bits 16..47, the previous block add32: full adders give every bit's
conditional carries, the carry with carry-in 0 (`a & b`) and with carry-in 1
(`a | b`), as the COUT of an adder on the bit's operands with CIN held at 0
and at 1 (one-bit carry-select blocks; the library has no tie cell, so the
levels are ports the testbench holds). They feed csel32's network: a 32-bit
conditional-carry select network (a Kogge-Stone shaped tree of carry-select
boxes, CS-C0 and X-gates alternating to keep the carry polarity,
complementary X-gates where a node is needed in the other polarity). Where
the network wants a bit's conditional carries inverted, the adders take the
inverted operands with the other CIN level (the adder is self-dual), and c0
implies c1 by construction: CS-C0's never-happening input cannot arise. Each
bit's adder with CIN at 0 also gives `a ^ b` on SUM, the half-sum output
`h_i` (sum bit 16 + i = `h_i` XOR the carry into it). The network wants the
carry-in in both polarities and the ripple's COUT is true only: it drives
two complementary X-gates used as inverters (G held at 0, P at 1), two
copies of the inverted carry-in for its load; the first of them drives two
more, which give the true carry-in of the network and the port `c16`, the
carry into bit 16. The adder's pins are 10.3 (CIN) to 14.1 fF (B) by its
Liberty, three to five times a network input (3.0 to 3.4 fF at x1), so
every input port but four drives one adder pin (operands split over
`<port>_p<k>`, one tie port a CIN); the four are the ties that hold the
inverters' G at 0 and P at 1, each on two inverters. 406 cells: 144 adders (48 each at x1, x2, x4; x4 where a port hangs on
SUM, else by fanout) and 262 network and inverter cells (csc0 69/4/1, xgate
109/8/1, xgatec 62/7/1 at x1/x2/x4), every logic cell at every drive; 421
input ports (132 of them ties) and 81 outputs. It is proved against
behavioural 48-bit addition with Icarus on the library's own Verilog models
(`tests/test_26_csel.py`, fixed seed, 3000 random and 264 corner vectors,
among them a carry rippling through all 48 bits); swapped pins, swapped
adder outputs, an adder on the wrong tie, two chain adders' CIN and A
swapped, and ties driven the wrong way are caught. OpenROAD places and
routes it on 23 rows with taps (die 130.180 x 136.000 um; the floorplan is
asked for a utilization of 0.78 and OpenROAD reports an effective
utilization of 0.729; the ports one track apart and placed again, by
annealing, once the cells are placed; one thread, 0 violations); the detailed
router's default met1-met2 via is a two-cut via1 built from the kit's via
rules (`detailed_route_set_default_via`); after merging, a second cut is
added to any single via1 where the metal has room, and any connection still
on one cut is listed by place and net (`ovis/signoff/vias.py`, a gate of
its own). The merged GDS goes through both DRC decks, our rule checks and
LVS (Magic extraction + Netgen), and OpenSTA times it at tt and ss from the
spec: the worst path, `ra_0` through the 16 ripple stages (CIN -> COUT
0.43 to 0.45 ns each at ss), the inverters and five network cells, arrives at
7.15 ns at tt (slack 5.30 ns) and 10.13 ns at ss (slack 2.32 ns at the 13 ns
period); hold slack 0.27 / 0.31 ns; worst net 23.8 / 24.9 fF (a carry
copy's, against the 25 fF limit), worst slew 0.48 / 0.63 ns, fanout 4.
`tests/test_28_pin_access.py` routes every logic cell alone and needs
every pin reached.

Every cell also stands beside every other (and itself) in the four
orientations a row allows, through both DRC decks and our checks
(`tests/test_25_abutment.py`), with a tap before any cell that would take a
run of cells past 10 um (the cell before the tap repeats after it, so no
pair is lost): a run is at most 10 um or two of the widest cells, and its
middle lies within the rule table's tap distance of a tap.

## Sign-off spec

`ovis/tech/signoff.toml` is the one place for STA values. The block is timed
at every corner the spec names that has a Liberty, each with its own OpenRCX
extraction: tt_025C_1v80 with nominal RC and ss_100C_1v60 with the worst
(max) RC; ff_100C_1v95 pairs with the best (min) RC and is extracted but not
timed until an ff Liberty exists. RC comes from the kit's
`libs.tech/openlane/rules.openrcx.sky130A.{nom,max,min}.calibre` (the
`.spef_extractor` files give much less capacitance; ORFS's
rcx_patterns.rules has one corner only). The spec also sets the virtual
clock (13 ns, uncertainty 0.25/0.05 ns), input delays 0.6/0.2 ns and output
delays 0.3/0.0 ns (max/min), input transition 0.1 ns, output load 0.01 pF,
limits (max_transition 0.75 ns, max_capacitance 0.025 pF, max_fanout 5) and
flat on-chip-variation derates per corner (cells +-5% at tt, +-8% at ss;
nets +-3%). `ovis/signoff/spec.py` writes the SDC from it and the OpenRCX
and OpenSTA scripts take their values from it; `tests/test_15_signoff_spec.py`
reads back what OpenRCX (its log) and OpenSTA (`write_sdc`,
`report_check_types`) actually used and compares every value with the spec.

## Release manifest and the list of figures not met

`ovis/tech/release.toml` lists the first release (the cells of Neve et al.,
TVLSI 2004, re-sized for SKY130, with the rest of the cell set, the routed
sign-off block, the 8-bit carry-select slice, the TSPC tests at ss, the
comparisons with the kit and the paper's Table V gains, the corners) and the
next (the pulsed latch, its pulse generator and their pulse-width test at
ss, the 8-bit pre-sum carry network, the hvt options), each cell with its
drives, and the views every cell owes (GDS, LEF, Liberty at every built
corner, Verilog, CDL). It never says whether an item is built:
`ovis/release.py` derives that from the repository and the build's committed
outputs by one criterion per kind, stated in the manifest's header (a cell:
its description parses, has the drives, and each view holds it; a block: the
sign-off spec's top with its netlist, or its generator's function; a test: a
test function of that name; a report: its file holds the given text; a
corner: characterized, with its Liberty; an option: a built cell whose hand
CDL uses the model). Each item not built is one row of `FIGURES_NOT_MET.md`,
`| <kind> <name> (<what>) | <release> release | not built: <reasons> |
ovis/tech/release.toml |`, beside the width rows `ovis/widths.py` owes.
`tests/test_37_release.py` fails while the list and the build disagree
either way: an item not built with no row, a row for an item that is built,
a row whose reasons are not the build's, a cell description the manifest
does not list. A row leaves the list by building the item so that the
derivation sees it (description, views, test, report, generator), then
regenerating the rows with `python -m ovis.release --write`; nothing else
removes it.

A check that CI runs on less than its whole ground is listed in
`ovis/tech/coverage.toml` (today none: the fresh-Liberty compare of the full
adders, once cut to slew rows 0, 3 and 6 of 7, runs its whole grid since the
characterizer's decks use ngspice's KLU solver). The test that runs the check reads its
reduction from there, so the file says exactly what is checked, and each
entry owes a row `| check <check> of <cells> | <whole ground> | reduced:
<what is kept>; <reason> | ovis/tech/coverage.toml |`. The row leaves when
the check runs in full and its entry is deleted. Every row of the list is
owned by one of these derivations or by the width check; a row typed in by
hand fails the test.

## Packages

gdstk and klayout come from PyPI under those names; nothing else is needed
beyond pytest and pytest-xdist. The Debian packages `.ci/run` may install
(only when missing) are make, coreutils, util-linux, ca-certificates and,
where `python3` lacks venv, python3 and python3-venv.

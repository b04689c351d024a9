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
| `ovis/cells/*.toml` | cell descriptions (data): stages of series-parallel networks, widths, function, never-happening inputs, drives |
| `ovis/description.py` | reads and checks descriptions (structure, complementary stages, function or flop behaviour, switch by switch) |
| `ovis/rules.py` | the rule table's minimum and relaxed values |
| `ovis/devices.py` | contacted diffusion, poly heads, taps |
| `ovis/placement.py` | fingers, and a common Euler path of both networks of each stage (fewest diffusion breaks) |
| `ovis/routing.py` | the channel router: li1 lanes, stubs and links, met1 over the rows and over the pads |
| `ovis/compaction.py` | column x positions from the rules, relaxed or minimum per instance; the width lower bound |
| `ovis/generator.py` | the numbered steps from description to GDS |
| `ovis/widths.py` | cell widths against their bound, and the rows they owe FIGURES_NOT_MET.md |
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

**Never-happening input:** CS-C0 assumes C0=1 with C1=0 never occurs (a carry
with carry-in 0 implies one with carry-in 1). With it both networks conduct.
Test vectors exclude it, the Verilog model gives X for it, and the
datasheet (`reports/datasheet_csc0.md`) states it. The X-gate equals CS-C0 on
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

**Widths.** Each cell takes whole sites; `reports/widths.md` puts its width
beside a lower bound computed from the rule table and its placement (every
rule at minimum; devices, contacts and diffusion ends only — no poly heads or
routing links). Every cell today is one site above its bound, and each is a
row of `FIGURES_NOT_MET.md` (a test keeps the list and the build equal). What
the bound leaves out is what costs the site: a row of poly heads at the pad
height (head pitch 0.48 um against a contacted pitch of 0.43 um) and the li1
link of the output through the pad track.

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
measured; outputs carry max_transition and max_capacitance. `ovis/views/liberty_lint.py` checks each library against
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
`reports/compare_kit.md` puts every cell and drive beside the kit cell of
the same shape and drive (`ovis/tech/kit_compare.toml`: CS-C0 and the
complementary X-gate beside a21oi, the X-gate beside o21ai, the full adder
beside fa, paired by pin role since its functions are symmetric). The point is tt,
input slew 50 ps, and the kit cell's FO4 load (4 x its largest input-pin
`capacitance`). Each cell is shown by its Liberty and by the bench on its
Magic R+C extraction, the kit cells extracted with the same recipe (the kit's
tt Liberty is about 18-20% faster on rising outputs than that bench says).
A cell of several outputs also gets every arc (one per sense where a pin's
arc has both) and each input's energy per edge (all the supply gives over an
input rise and fall, every toggled load included, halved) in all four
sources. `reports/datasheet_<cell>.md` gives each cell's logic facts, its
devices from the hand CDL, and its Liberty figures at that load for every
drive and corner. `tests/test_21_reports.py` re-derives every figure.

`reports/ripple_fa.md` (`ovis/ripple.py`, part of the build) is the 4-bit
ripple chain of the x1 full adder at tt and ss: CIN -> COUT3 and CIN -> SUM3
delay and energy per add, on the bench on our extraction, from our Liberty
(STA sum), beside four kit fa_1 on the same bench on their extraction and
the kit Liberty's STA sum; every SUM loaded with the kit mux2_1's data
input; delays also in FO4 (kit inv_1 driving four, measured on the bench;
the kit Liberty's 80.9 ps reproduced). `tests/test_29_ripple.py` re-derives
it, and a chain that does not ripple is an error, not a number.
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
one complementary X-gate used as an inverter (G held at 0, P at 1), which
gives the inverted carry-in; a second from that gives the true one and a
third the port `c16`, the carry into bit 16. The adder's pins are 10.4 (CIN)
to 14.1 fF (B) by its Liberty, four times a network input, so every input
port drives one adder pin (operands split over `<port>_p<k>`, one tie port a
CIN). 406 cells: 144 adders (48 each at x1, x2, x4; x4 where a port hangs on
SUM, else by fanout) and 262 network and inverter cells (csc0 69/4/1, xgate
109/8/1, xgatec 62/7/1 at x1/x2/x4), every logic cell at every drive; 421
input ports (132 of them ties) and 81 outputs. It is proved against
behavioural 48-bit addition with Icarus on the library's own Verilog models
(`tests/test_26_csel.py`, fixed seed, 3000 random and 264 corner vectors,
among them a carry rippling through all 48 bits); swapped pins, swapped
adder outputs, an adder on the wrong tie, two chain adders' CIN and A
swapped, and ties driven the wrong way are caught. OpenROAD places and
routes it on 23 rows with taps (130 x 136 um, util 0.78, the ports one track
apart and placed again, by annealing, once the cells are placed; about
145 s on one thread, 0 violations); the detailed
router's default met1-met2 via is a two-cut via1 built from the kit's via
rules (`detailed_route_set_default_via`); after merging, a second cut is
added to any single via1 where the metal has room, and any connection still
on one cut is listed by place and net (`ovis/signoff/vias.py`, a gate of
its own). The merged GDS goes through both DRC decks, our rule checks and
LVS (Magic extraction + Netgen), and OpenSTA times it at tt and ss from the
spec: the worst path, `ra_0` through the 16 ripple stages (CIN -> COUT
about 0.40 ns each at ss), the inverters and five network cells, arrives at
7.15 ns at tt (slack 5.30 ns) and 10.13 ns at ss (slack 2.32 ns at the 13 ns
period); hold slack 0.27 / 0.31 ns; worst net 23.8 / 24.9 fF (a carry
copy's, against the 25 fF limit), worst slew 0.48 / 0.63 ns, fanout 4.
`tests/test_28_pin_access.py` routes every logic cell alone and needs
every pin reached.

Every cell also stands beside every other (and itself) in the four
orientations a row allows, with taps at least every 10 um, through both DRC
decks and our checks (`tests/test_25_abutment.py`).

## Sign-off spec

`ovis/tech/signoff.toml` is the one place for STA values. The block is timed
at every corner the spec names that has a Liberty, each with its own OpenRCX
extraction: tt_025C_1v80 with nominal RC and ss_100C_1v60 with the worst
(max) RC; ff_100C_1v95 pairs with the best (min) RC and is extracted but not
timed until an ff Liberty exists. RC comes from the kit's
`libs.tech/openlane/rules.openrcx.sky130A.{nom,max,min}.calibre` (the
`.spef_extractor` files give about half the capacitance; ORFS's
rcx_patterns.rules has one corner only). The spec also sets the virtual
clock (13 ns, uncertainty 0.25/0.05 ns), input delays 0.6/0.2 ns and output
delays 0.3/0.0 ns (max/min), input transition 0.1 ns, output load 0.01 pF,
limits (max_transition 0.75 ns, max_capacitance 0.025 pF, max_fanout 5) and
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

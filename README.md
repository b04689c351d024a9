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
make library   # build cells, views and reports into build/ (views/ and reports/ refreshed)
make test      # the sign-off suite; `.ci/run` calls this
```

Both set themselves up on a fresh machine: a virtual environment `.venv`
with the package and its PyPI dependencies (gdstk, klayout, pytest). The
tools (magic, netgen, klayout, ngspice, openroad, sta, iverilog) and the kit
are expected on PATH and under `$PDK_ROOT` (default `/opt/pdk`, `PDK=sky130A`).
Without a known kit every test fails with a message starting `nokit`.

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
| `ovis/views/` | LEF, Liberty, Verilog writers and readers |
| `ovis/signoff/` | Magic, KLayout, Netgen, ngspice, OpenROAD, OpenSTA wrappers; contact audit |
| `cdl/` | hand-written schematics, one per cell (never derived from layout) |
| `views/` | committed LEF, Liberty and Verilog |
| `reports/` | committed short reports (contacts, datasheet, comparison) |
| `tests/cases/` | inputs the project wrote for its tests |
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
| li1_enc_licon_end (li.5) | ✓ (m) | ✓ (m) | — | — |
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
| off-grid shapes | — (m): snaps, only a log warning | ✓ (m) | — | — |
| two contacts per node | — | — | — | ✓ (m) |

\* A wrong prBoundary is seen by the decks only through the gap or overlap it
leaves between abutted cells, never in a cell alone.

## Packages

gdstk and klayout come from PyPI under those names; nothing else is needed
beyond pytest.

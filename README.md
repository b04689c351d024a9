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

## Packages

gdstk and klayout come from PyPI under those names; nothing else is needed
beyond pytest.

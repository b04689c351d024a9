"""Short committed reports: the cell datasheet and the comparison with the
kit's closest cells. Figures are read from the Liberty files or simulated by
the bench (ovis.bench), never typed in."""
from __future__ import annotations

from bisect import bisect_right
from dataclasses import dataclass
from pathlib import Path

from .description import load, show
from .kit import kit
from .views.liberty import read_liberty

# The kit's cells of the same shape: a21oi is the same AOI21 as CS-C0's
# !(C0 | (C1 & CIN)), o21ai its dual.
KIT_CELLS = ("sky130_fd_sc_hd__a21oi_1", "sky130_fd_sc_hd__o21ai_1")
# comparison point: the middle of the kit's 7x7 grid
SLEW_NS = 0.122474
LOAD_PF = 0.0063473
LIBERTY, BENCH = "Liberty", "bench"


def bilinear(table: dict, x: float, y: float) -> float:
    """Interpolate (or extrapolate from the edge cell) as STA tools do."""
    xs, ys, v = table["index_1"], table["index_2"], table["values"]

    def cell_of(axis, val):
        return min(max(bisect_right(axis, val) - 1, 0), len(axis) - 2)

    i, j = cell_of(xs, x), cell_of(ys, y)
    tx = (x - xs[i]) / (xs[i + 1] - xs[i])
    ty = (y - ys[j]) / (ys[j + 1] - ys[j])
    return ((1 - tx) * (1 - ty) * v[i][j] + tx * (1 - ty) * v[i + 1][j]
            + (1 - tx) * ty * v[i][j + 1] + tx * ty * v[i + 1][j + 1])


def _at(arc: dict, table: str) -> float:
    return bilinear(arc[table], SLEW_NS, LOAD_PF)


def _worst(cell: dict) -> tuple[float, float, str]:
    """Worst rise and fall delay over the cell's arcs at the comparison point."""
    rise = max((_at(a, "cell_rise"), k) for k, a in cell["timing"].items())
    fall = max((_at(a, "cell_fall"), k) for k, a in cell["timing"].items())
    return rise[0], fall[0], f"rise {rise[1]}, fall {fall[1]}"


def _energy(cell: dict, vdd: float) -> float:
    """Energy of one output rise plus one fall at the comparison point, pJ:
    internal energy of the worst arc plus the load's C V^2."""
    worst = max(bilinear(p["rise_power"], SLEW_NS, LOAD_PF) + bilinear(p["fall_power"], SLEW_NS, LOAD_PF)
                for p in cell["power"].values())
    return worst + LOAD_PF * vdd * vdd


def datasheet(name: str, libs: dict[str, Path]) -> str:
    cell = load(name)
    lines = [f"# {cell.lib_name(1)} — datasheet", "", cell.doc, "",
             f"Function: `{cell.output} = {cell.function}`", ""]
    if cell.never:
        lines += ["**Inputs that never happen:** " + ", ".join(f"`{n}`" for n in cell.never)
                  + ". The cell relies on it: with such an input both networks conduct."
                  " Test vectors exclude it and the Verilog model drives X.", ""]
    lines += ["| stage | network | devices (- series, rail side first; || parallel), W um at x1 |",
              "| --- | --- | --- |"]
    for s in cell.stages:
        for kind, net in (("pull-up", s.pullup), ("pull-down", s.pulldown)):
            lines.append(f"| {s.output} | {kind} | `{show(net)}` |")
    lines.append("")
    for corner, path in libs.items():
        lib = read_liberty(path)
        c = lib["cells"][cell.lib_name(1)]
        vdd = lib["operating_conditions"]["voltage"]
        lines += [f"## {corner}", "", f"Area {c['area']} um^2, leakage (average of legal states) "
                  f"{c['cell_leakage_power']:.4g} nW.", "",
                  f"| arc | cell_rise ns | cell_fall ns | rise_transition ns | fall_transition ns |"
                  f" at slew {SLEW_NS} ns, load {LOAD_PF} pF |", "| --- | --- | --- | --- | --- | --- |"]
        for k, a in sorted(c["timing"].items()):
            lines.append(f"| {k} | {_at(a, 'cell_rise'):.4f} | {_at(a, 'cell_fall'):.4f} | "
                         f"{_at(a, 'rise_transition'):.4f} | {_at(a, 'fall_transition'):.4f} | |")
        lines += ["", "| pin | capacitance pF |", "| --- | --- |"]
        for p, d in sorted(c["pins"].items()):
            if "capacitance" in d:
                lines.append(f"| {p} | {d['capacitance']:.5f} |")
        lines += ["", f"Energy per output rise + fall at that point: {_energy(c, vdd):.4f} pJ.", ""]
    return "\n".join(lines)


@dataclass(frozen=True)
class Row:
    corner: str
    cell: str
    source: str          # LIBERTY or BENCH
    rise: float          # worst cell_rise, ns
    fall: float
    energy: float        # pJ
    leakage: float       # nW
    area: float          # um^2


def _fmt(r: Row) -> str:
    return (f"| {r.corner} | {r.cell} | {r.source} | {r.rise:.4f} | {r.fall:.4f} | {r.energy:.4f} | "
            f"{r.leakage:.4g} | {r.area:.4f} |")


def read_rows(text: str) -> list[Row]:
    """The comparison table of a compare_kit report, back as rows."""
    out = []
    for line in text.splitlines():
        cols = [c.strip() for c in line.strip().strip("|").split("|")]
        if len(cols) == 8 and cols[2] in (LIBERTY, BENCH):
            out.append(Row(cols[0], cols[1], cols[2], *map(float, cols[3:])))
    return out


def kit_cell_gds(name: str, folder: Path) -> Path:
    """The kit cell `name` (with its sub-cells) alone in a GDS of its own.

    Magic reads every cell of a GDS and warns of off-grid input in any of
    them (the kit's hd GDS has such cells, e.g. a2111oi_1); our wrapper fails
    on that warning, so the cell under test is read alone and only its own
    off-grid shapes can fail it."""
    import klayout.db as kdb
    layout = kdb.Layout()
    layout.read(str(kit().hd_gds))
    if not layout.has_cell(name):
        raise ValueError(f"{name} is not in {kit().hd_gds}")
    opts = kdb.SaveLayoutOptions()
    opts.select_cell(layout.cell(name).cell_index())
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.gds"
    layout.write(str(path), opts)
    return path


def bench_rows(name: str, libs: dict[str, Path], gds: Path, nets: dict[str, Path], out: Path) -> list[Row]:
    """Our cell and the kit cells simulated by the bench at the comparison
    point, on their Magic R+C extractions (the kit's from the kit's GDS,
    for comparison only)."""
    from .bench.check import report_probes, simulate_cell
    from .bench.figures import at_point, boundary_area, cell_from_liberty
    from .signoff import magic
    cell = load(name)
    ours = cell.lib_name(1)
    kit_nets = {k: magic.extract_rc(kit_cell_gds(k, Path(out) / "pex" / k), k, Path(out) / "pex" / k)
                for k in KIT_CELLS}
    rows = []
    for corner, path in libs.items():
        theirs = read_liberty(kit().hd_liberty(corner))
        runs = [(ours, cell, nets[ours], read_liberty(path), gds)]
        runs += [(k, cell_from_liberty(k, theirs["cells"][k]), kit_nets[k], theirs, kit().hd_gds) for k in KIT_CELLS]
        for lib_name, c, net, liberty, layout in runs:
            run = simulate_cell(c, lib_name, net, corner, liberty, Path(out) / corner / lib_name,
                                extra=report_probes(c, SLEW_NS, LOAD_PF), entries=False)
            f = at_point(c, run, SLEW_NS, LOAD_PF)
            rows.append(Row(corner, lib_name, BENCH, f.worst_rise, f.worst_fall, f.energy, f.leakage,
                            boundary_area(layout, lib_name)))
    return rows


def compare_kit(name: str, libs: dict[str, Path], bench: list[Row]) -> str:
    """Our cell beside the kit's a21oi_1 and o21ai_1: each by its Liberty and
    by the bench; `bench` holds the bench rows (from bench_rows)."""
    cell = load(name)
    ours_name = cell.lib_name(1)
    lines = [f"# {ours_name} beside {' and '.join(KIT_CELLS)}", "",
             f"At input slew {SLEW_NS} ns and load {LOAD_PF} pF. Each cell twice, side by side:",
             f"- **{LIBERTY}**: the figure its Liberty gives. Ours is characterized by OVIS with ngspice on the",
             "  cell's Magic R+C extraction. The kit's are as shipped, and they are not SPICE on the kit's own",
             "  layout with the kit's current models: on the same bench the kit cells simulate slower than",
             "  their tt Liberty says, most on rising outputs.",
             f"- **{BENCH}**: the independent bench (`ovis.bench`) simulating the cell's Magic R+C extraction",
             "  (`ovis.signoff.magic.extract_rc`, one recipe for all). The kit cells are extracted from the kit's",
             "  `sky130_fd_sc_hd.gds` for this comparison only; nothing of their layout is used in ours.",
             "  Compare like with like: bench with bench.",
             "",
             "a21oi computes !((A1&A2)|B1), the same AOI21 shape as CS-C0; o21ai computes !((A1|A2)&B1), its dual.",
             "Worst: the slowest arc and sensitizing state. Energy: internal energy of an output rise plus a fall",
             "on the worst arc, plus the load's C*VDD^2. Leakage: average over the legal input states. Area: the",
             "Liberty's, and the cell boundary in the GDS for the bench rows. Reported, not passed or failed.", "",
             "| corner | cell | source | worst rise ns | worst fall ns | energy rise+fall pJ | leakage nW | area um^2 |",
             "| --- | --- | --- | --- | --- | --- | --- | --- |"]
    sims = {(r.corner, r.cell): r for r in bench}
    for corner, path in libs.items():
        ours = read_liberty(path)
        vdd = ours["operating_conditions"]["voltage"]
        theirs = read_liberty(kit().hd_liberty(corner))
        for label, c in ((ours_name, ours["cells"][ours_name]),
                         *((k, theirs["cells"][k]) for k in KIT_CELLS)):
            r, f, _ = _worst(c)
            lines.append(_fmt(Row(corner, label, LIBERTY, r, f, _energy(c, vdd), c["cell_leakage_power"], c["area"])))
            if (corner, label) not in sims:
                raise KeyError(f"no bench figures for {label} at {corner}")
            lines.append(_fmt(sims[(corner, label)]))
    lines += ["", "Notes: OVIS cells are 16 tracks (5.44 um) tall and use pfet_01v8, the kit's hd cells",
              "use pfet_01v8_hvt, which leaks far less. The kit's ss Liberty was made with older models than",
              "the kit's SPICE models (its leakage is hundreds of times what the bench gets from the same",
              "layout with today's models), so its ss Liberty rows compare across model versions.", ""]
    return "\n".join(lines)

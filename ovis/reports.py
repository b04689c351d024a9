"""Short committed reports: the cell datasheet and the comparison with the
kit's closest cell. Figures are read from the Liberty files, never typed in."""
from __future__ import annotations

from pathlib import Path

from .description import load
from .kit import kit
from .signoff.arc import bilinear
from .views.liberty import read_liberty

KIT_CELL = "sky130_fd_sc_hd__o21ai_1"
# comparison point: the middle of the kit's 7x7 grid
SLEW_NS = 0.122474
LOAD_PF = 0.0063473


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
    lines += ["| branch | devices (rail side first), W um at x1 |", "| --- | --- |"]
    for kind, branches in (("pull-up", cell.pullup), ("pull-down", cell.pulldown)):
        for b in branches:
            lines.append(f"| {kind} | " + " — ".join(f"{d.gate} {d.w:g}" for d in b.devices) + " |")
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


def compare_o21ai(name: str, libs: dict[str, Path]) -> str:
    cell = load(name)
    ours_name = cell.lib_name(1)
    lines = [f"# {ours_name} beside {KIT_CELL}", "",
             f"Both at input slew {SLEW_NS} ns and load {LOAD_PF} pF, read from the Liberty files",
             "(ours characterized by OVIS on the extracted netlist; the kit's as shipped).",
             "o21ai computes !((A1|A2)&B1), the same shape of function. Reported, not passed or failed.", "",
             "| corner | cell | worst rise ns | worst fall ns | energy rise+fall pJ | leakage nW | area um^2 |",
             "| --- | --- | --- | --- | --- | --- | --- |"]
    for corner, path in libs.items():
        ours = read_liberty(path)
        vdd = ours["operating_conditions"]["voltage"]
        theirs = read_liberty(kit().hd_liberty(corner))
        for label, c in ((ours_name, ours["cells"][ours_name]), (KIT_CELL, theirs["cells"][KIT_CELL])):
            r, f, _ = _worst(c)
            lines.append(f"| {corner} | {label} | {r:.4f} | {f:.4f} | {_energy(c, vdd):.4f} | "
                         f"{c['cell_leakage_power']:.4g} | {c['area']:.4f} |")
    lines += ["", "Notes: OVIS cells are 16 tracks (5.44 um) tall and use pfet_01v8, the kit's hd cells",
              "use pfet_01v8_hvt, which leaks far less. The kit's ss Liberty was made with older models than",
              "the kit's SPICE models (its figures are about 1.5-2x slower and 1000x leakier than the same",
              "models simulate today), so the ss rows compare across model versions.", ""]
    return "\n".join(lines)

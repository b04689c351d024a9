"""Verilog view: functional models with specify delays, for gate-level simulation.

Each model drives X while one of the cell's `never` conditions holds: both
networks conduct then, and the real output is a ratio fight, not a logic
value. Path delays are the Liberty tables' values at ONE point, the middle
input slew and the middle output load (index [n//2][m//2]; for the 7x7 hd
grid 0.1224740 ns and 0.0063473 pF), from one stated corner.

A cell with several outputs (the full adder's COUT and SUM) gets one port,
one assign and one path per input for each. Where the Liberty has two
timing groups for one input and output, one per sense (SUM in every input:
positive unate under some side states, negative under the others), the
model has one parallel path without polarity, `(A => SUM) = (rise, fall)`,
each value the slower of the two groups': a simulator then delays both
output edges, whichever input edge caused them, no less than STA does.

Module ports follow the cell's port order (`Cell.ports`: inputs, outputs,
then the supplies, which stay inside `ifdef USE_POWER_PINS`).
"""
from __future__ import annotations

import re
from pathlib import Path

from ovis.description import Cell


def _expr(function: str) -> str:
    # The descriptions use ! & | ^ and parentheses: already Verilog on 1-bit nets.
    if re.search(r"[^A-Za-z0-9_!&|^()\s]", function):
        raise ValueError(f"function {function!r} uses operators the Verilog view does not translate")
    return function


def _num(x: float) -> str:
    return f"{x:.10f}"


def delay_point(table: dict) -> tuple[int, int]:
    return len(table["index_1"]) // 2, len(table["index_2"]) // 2


def write_verilog(folder: Path, cells: list[Cell], liberty: dict, taps: list[Cell] = ()) -> Path:
    """Write `ovis.v` in folder. `liberty` is read_liberty() of the corner
    whose delays the models carry (its name is written in the file)."""
    L = ["// OVIS cell models. Generated; do not edit.",
         f"// Path delays: {liberty['library']}, middle table point (middle input slew, middle load).",
         "`timescale 1ns / 1ps", ""]
    for cell in cells:
        for drive in cell.drives:
            L += _model(cell, drive, liberty)
    for tap in taps:
        for drive in tap.drives:
            name = tap.lib_name(drive)
            L += [f"module {name} (", "`ifdef USE_POWER_PINS", f"    {', '.join(tap.supplies)}", "`endif", ");",
                  "`ifdef USE_POWER_PINS", *[f"    inout {s};" for s in tap.supplies], "`endif",
                  "endmodule", ""]
    path = Path(folder) / "ovis.v"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(L))
    return path


def _model(cell: Cell, drive: int, liberty: dict) -> list[str]:
    name = cell.lib_name(drive)
    if name not in liberty["cells"]:
        raise ValueError(f"{name} is not in {liberty['library']}")
    lc = liberty["cells"][name]
    outs = cell.outputs
    signals = [p for p in cell.ports if p not in cell.supplies]
    L = [f"module {name} ({', '.join(signals)}", "`ifdef USE_POWER_PINS",
         f"    , {', '.join(cell.supplies)}", "`endif", ");"]
    L += [f"    input {p};" for p in cell.inputs]
    L += [f"    output {y};" for y in outs]
    L += ["`ifdef USE_POWER_PINS", *[f"    inout {s};" for s in cell.supplies], "`endif"]
    never = " | ".join(f"({_expr(n)})" for n in cell.never)
    functions = dict(cell.functions)
    for y in outs:
        logic = _expr(functions[y])
        L.append(f"    wire {y}_int;")
        if never:
            L.append(f"    // never: {', '.join(cell.never)} -> X (both networks conduct)")
            L.append(f"    assign {y}_int = ({never}) ? 1'bx : ({logic});")
        else:
            L.append(f"    assign {y}_int = {logic};")
        # A primitive drives the port so the specify paths have a driver to delay.
        L.append(f"    buf ({y}, {y}_int);")
    L.append("    specify")
    for y in outs:
        for pin in cell.inputs:
            arcs = [v for k, v in lc["timing"].items() if k.split(" ")[0] == f"{y}<-{pin}"]
            if not arcs:
                continue
            # A pin unate into y in one sense under some states and in the
            # other under the rest (SUM of the full adder) has one arc per
            # sense: the parallel path without polarity (=>, not +=> or -=>)
            # covers both, and takes the slower of them for each output edge.
            i, j = delay_point(arcs[0]["cell_rise"])
            rise = max(a["cell_rise"]["values"][i][j] for a in arcs)
            fall = max(a["cell_fall"]["values"][i][j] for a in arcs)
            L.append(f"        ({pin} => {y}) = ({_num(rise)}, {_num(fall)});")
    L += ["    endspecify", "endmodule", ""]
    return L


_MODULE = re.compile(r"^module\s+(\w+)(.*?)^endmodule", re.M | re.S)
_PATH = re.compile(r"\(\s*(\w+)\s*=>\s*(\w+)\s*\)\s*=\s*\(\s*([-0-9.eE+]+)\s*,\s*([-0-9.eE+]+)\s*\)")


def read_specify(path: Path) -> dict[str, dict[str, tuple[float, float]]]:
    """cell -> {"Y<-A": (rise, fall)} from the specify blocks of a Verilog file."""
    out = {}
    for m in _MODULE.finditer(Path(path).read_text()):
        out[m.group(1)] = {f"{p.group(2)}<-{p.group(1)}": (float(p.group(3)), float(p.group(4)))
                           for p in _PATH.finditer(m.group(2))}
    return out


def liberty_delays(liberty: dict, cell: str) -> dict[str, tuple[float, float]]:
    """The values write_verilog takes from Liberty for `cell`: for tests."""
    out = {}
    for key, arc in liberty["cells"][cell]["timing"].items():
        base = key.split(" ")[0]
        i, j = delay_point(arc["cell_rise"])
        r, f = arc["cell_rise"]["values"][i][j], arc["cell_fall"]["values"][i][j]
        pr, pf = out.get(base, (r, f))
        out[base] = (max(r, pr), max(f, pf))
    return out

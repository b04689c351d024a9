"""The figures the reports quote, from the bench: at one (slew, load), the
worst rise and fall delay and output transition over every arc and
sensitizing state, each arc's four timing values, the energy of an output
rise plus fall (worst arc, internal energy plus the load's C*VDD^2), each
input pin's capacitance (charge its driver pushes in over an edge / VDD,
mean of the rising and falling edge, worst sensitizing state), the average
leakage of the legal states, and the area of the cell's boundary in its
GDS."""
from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path

import gdstk

from ovis.description import Cell

from . import logic
from .check import TIMING, report_probes
from .lookup import value_at
from .probe import Run

# Our cells carry prBoundary; the kit's hd cells a "boundary" layer.
BOUNDARY_LAYERS = ((235, 4), (236, 0))


@dataclass
class Figures:
    arcs: dict = field(default_factory=dict)   # "Y<-A" -> {table: value}
    worst_rise: float = 0.0                    # ns
    worst_fall: float = 0.0
    worst_rise_transition: float = 0.0         # ns
    worst_fall_transition: float = 0.0
    caps: dict = field(default_factory=dict)   # input pin -> pF
    energy: float = 0.0                        # pJ, rise + fall, load's C V^2 included
    leakage: float = 0.0                       # nW, average of the legal states
    area: float | None = None                  # um^2


def cell_from_liberty(name: str, lcell: dict) -> Cell:
    """The logic of a cell known only by its Liberty (the kit's): inputs,
    the one output and its function; every vector legal."""
    outs = [p for p, d in lcell["pins"].items() if d.get("function")]
    if len(outs) != 1:
        raise ValueError(f"{name}: expected one output with a function, found {outs}")
    ins = tuple(p for p, d in lcell["pins"].items() if d.get("direction") == "input")
    return Cell(name=name, kind="logic", doc="", inputs=ins, outputs=(outs[0],),
                functions=((outs[0], lcell["pins"][outs[0]]["function"]),))


def boundary_area(gds: Path, name: str) -> float:
    lib = gdstk.read_gds(str(gds))
    cells = [c for c in lib.cells if c.name == name]
    if not cells:
        raise ValueError(f"{gds}: no cell {name}")
    for layer in BOUNDARY_LAYERS:
        boxes = [p.bounding_box() for p in cells[0].polygons if (p.layer, p.datatype) == layer]
        if boxes:
            (x0, y0), (x1, y1) = boxes[0]
            return round((x1 - x0) * (y1 - y0), 6)
    raise ValueError(f"{gds}: cell {name} has no boundary shape on {BOUNDARY_LAYERS}")


def at_point(cell: Cell, run: Run, slew: float, load: float) -> Figures:
    """Figures from a run that holds report_probes(cell, slew, load)."""
    f = Figures()
    energies = []
    for pin in cell.inputs:
        for sense, states in logic.sensitizing(cell, pin).items():
            vals: dict[str, float] = {}
            for s in states:
                edges = run.edges[next(p for p in report_probes(cell, slew, load) if p.pin == pin and p.side == s)]
                # the driver pushes charge in on the rise and takes it back on the fall
                cap = (edges[0].charge - edges[1].charge) / 2 / run.vdd
                f.caps[pin] = max(f.caps.get(pin, cap), cap)
                for e in edges:
                    if e.problem or e.out_rising is None:
                        raise ValueError(f"{cell.name} {pin} {logic.when_text(s)}: {e.problem or 'output still'}")
                    d = "rise" if e.out_rising else "fall"
                    for table, v in ((f"cell_{d}", e.delay), (f"{d}_transition", e.transition),
                                     (f"{d}_power", e.energy - 0.5 * load * run.vdd ** 2)):
                        vals[table] = max(vals.get(table, v), v)
            key = f"{cell.output}<-{pin}" + ("" if len(logic.sensitizing(cell, pin)) == 1 else f" {sense}")
            f.arcs[key] = vals
            energies.append(vals["rise_power"] + vals["fall_power"])
    f.worst_rise = max(a["cell_rise"] for a in f.arcs.values())
    f.worst_fall = max(a["cell_fall"] for a in f.arcs.values())
    f.worst_rise_transition = max(a["rise_transition"] for a in f.arcs.values())
    f.worst_fall_transition = max(a["fall_transition"] for a in f.arcs.values())
    f.energy = max(energies) + load * run.vdd ** 2
    f.leakage = sum(run.leakage.values()) / len(run.leakage)
    return f


def from_liberty(lcell: dict, vdd: float, slew: float, load: float) -> Figures:
    """The same figures read from a Liberty cell with the bench's lookup."""
    f = Figures()
    for key, arc in lcell["timing"].items():
        f.arcs[key] = {t: value_at(arc[t], slew, load) for t in TIMING if t in arc}
    f.worst_rise = max(a["cell_rise"] for a in f.arcs.values())
    f.worst_fall = max(a["cell_fall"] for a in f.arcs.values())
    f.worst_rise_transition = max(a["rise_transition"] for a in f.arcs.values())
    f.worst_fall_transition = max(a["fall_transition"] for a in f.arcs.values())
    f.caps = {p: d["capacitance"] for p, d in lcell["pins"].items() if d.get("direction") == "input"}
    f.energy = max(value_at(p["rise_power"], slew, load) + value_at(p["fall_power"], slew, load)
                   for p in lcell["power"].values()) + load * vdd ** 2
    f.leakage = lcell["cell_leakage_power"]
    f.area = lcell["area"]
    return f

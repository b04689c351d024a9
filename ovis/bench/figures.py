"""The figures the reports quote, from the bench: at one (slew, load), the
worst rise and fall delay and output transition over every arc and
sensitizing state, each arc's four timing values, the energy of an output
rise plus fall (worst arc, internal energy plus C*VDD^2 of every load its
edges toggle: both for the full adder's COUT arcs, which toggle SUM too), each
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
    edge_energy: dict = field(default_factory=dict)  # input pin -> pJ per input edge, every load included
    leakage: float = 0.0                       # nW, average of the legal states
    area: float | None = None                  # um^2


def cell_from_liberty(name: str, lcell: dict) -> Cell:
    """The logic of a cell known only by its Liberty (the kit's): inputs,
    the outputs (in the file's order) and their functions; every vector legal."""
    outs = [p for p, d in lcell["pins"].items() if d.get("function")]
    if not outs:
        raise ValueError(f"{name}: expected an output with a function, found none")
    ins = tuple(p for p, d in lcell["pins"].items() if d.get("direction") == "input")
    return Cell(name=name, kind="logic", doc="", inputs=ins, outputs=tuple(outs),
                functions=tuple((o, lcell["pins"][o]["function"]) for o in outs))


def boundary_area(gds: Path, name: str) -> float:
    try:
        lib = gdstk.read_gds(str(gds))
    except OSError as e:     # gdstk refuses a stream cut short (and only warns on the rest)
        raise ValueError(f"bench area: {Path(gds).resolve()} does not read: {e}") from None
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
    probes = {(p.pin, p.side): p for p in report_probes(cell, slew, load)}
    for out in cell.outputs:
        for pin in cell.inputs:
            senses = logic.sensitizing(cell, pin, out)
            for sense, states in senses.items():
                vals: dict[str, float] = {}
                for s in states:
                    edges = run.edges[probes[(pin, s)]]
                    # the driver pushes charge in on the rise and takes it back on the fall
                    cap = (edges[0].charge - edges[1].charge) / 2 / run.vdd
                    f.caps[pin] = max(f.caps.get(pin, cap), cap)
                    # all the supply gives over an input rise and fall, halved
                    per_edge = (edges[0].energy + edges[1].energy) / 2
                    f.edge_energy[pin] = max(f.edge_energy.get(pin, per_edge), per_edge)
                    for e in edges:
                        sw = e.swings.get(out)
                        if e.problem or sw is None or sw.rising is None:
                            raise ValueError(f"{cell.name} {pin} {logic.when_text(s)}: {e.problem or out + ' still'}")
                        toggled = [o for o in cell.outputs if e.swings[o].rising is not None]
                        # the edge's internal energy counts once, on its first toggled output
                        own = e.energy - len(toggled) * 0.5 * load * run.vdd ** 2 if toggled[0] == out else 0.0
                        d = "rise" if sw.rising else "fall"
                        for table, v in ((f"cell_{d}", sw.delay), (f"{d}_transition", sw.transition),
                                         (f"{d}_power", own)):
                            vals[table] = max(vals.get(table, v), v)
                key = f"{out}<-{pin}" + ("" if len(senses) == 1 else f" {sense}")
                f.arcs[key] = vals
                # a cycle of these edges also switches every other load they toggle
                n = logic.most_moved(cell, pin, states)
                energies.append(vals["rise_power"] + vals["fall_power"] + (n - 1) * load * run.vdd ** 2)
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
        head, _, cond = key.partition(" when ")
        # a `when` that splits a pin by sense: named by the sense, as at_point names it
        name = f"{head} {arc.get('timing_sense')}" if cond else head
        f.arcs[name] = {t: value_at(arc[t], slew, load) for t in TIMING if t in arc}
    f.worst_rise = max(a["cell_rise"] for a in f.arcs.values())
    f.worst_fall = max(a["cell_fall"] for a in f.arcs.values())
    f.worst_rise_transition = max(a["rise_transition"] for a in f.arcs.values())
    f.worst_fall_transition = max(a["fall_transition"] for a in f.arcs.values())
    f.caps = {p: d["capacitance"] for p, d in lcell["pins"].items() if d.get("direction") == "input"}
    f.energy = max(value_at(p["rise_power"], slew, load) + value_at(p["fall_power"], slew, load)
                   + _also_toggled(lcell, key) * load * vdd ** 2
                   for key, p in lcell["power"].items()) + load * vdd ** 2
    for key, p in lcell["power"].items():
        pin = key.partition("<-")[2].split(" ")[0]
        e = (value_at(p["rise_power"], slew, load) + value_at(p["fall_power"], slew, load)
             + (1 + _also_toggled(lcell, key)) * load * vdd ** 2) / 2
        f.edge_energy[pin] = max(f.edge_energy.get(pin, e), e)
    f.leakage = lcell["cell_leakage_power"]
    f.area = lcell["area"]
    return f


def _also_toggled(lcell: dict, key: str) -> int:
    """How many other outputs the edges of power group `key` toggle: those
    whose groups for the same pin book one of its states on its output."""
    out, _, rest = key.partition("<-")
    pin = rest.split(" ")[0]
    states = set(lcell["power"][key].get("states", []))
    others = set()
    for k, p in lcell["power"].items():
        o, _, r = k.partition("<-")
        if o != out and r.split(" ")[0] == pin and any(p.get("booked", {}).get(w) == out for w in states):
            others.add(o)
    return len(others)

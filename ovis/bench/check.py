"""What the bench checks, where, and how close is close enough.

For every Liberty entry type of a logic cell (cell_rise, cell_fall,
rise_transition, fall_transition, rise_power, fall_power of every arc of
every output; input-pin internal power; rise/fall capacitance; leakage per
`when`) the bench simulates an interior point (off the grid, between two
interior index values) and two grid corners, and compares with its own
lookup of the table. Every output carries the point's load.

Where several side states sensitize an arc, each is simulated and the table
must equal the worst (largest) of them: a table holding the smallest, or the
first state found, fails. An arc whose output moves against its
timing_sense in any of its states fails (a `sense` finding).

Energy with several outputs: an edge's supply energy minus C V^2 / 2 of
every output it toggled counts on the first toggled output (cell order)
and 0 on the others, judged from what each probe's outputs did; the
Liberty's list of states booked elsewhere must be the brute-force one.

Tolerances: timing within 5% or 2 ps, whichever is larger (the issue's
figure). Energy, capacitance and leakage within 10% or a floor, each set
from what was measured on ovis_csc0_1 (both corners): the bench against
itself at a 5x finer time step and 10x lower gmin, and against the
characterizer, whose coarser steps and higher gmin are the larger error:
- energy 0.2 fJ (2e-4 pJ): the bench repeats to 0.001 fJ, the two benches
  differ by up to 0.08 fJ on a falling edge into the smallest load, where
  the internal energy crosses zero and 10% of it means nothing; 0.2 fJ is a
  quarter of that load's C*VDD^2/2 at tt (0.81 fJ).
- capacitance 0.01 fF (1e-5 pF, the Liberty compare's floor too): the two
  benches differ by up to 0.007 fF; pins are 2-7 fF, so 10% governs.
- leakage 0.05 pW (5e-5 nW): the states move by up to 0.003 pW from gmin
  1e-16 to 1e-17 and the two benches differ by up to 0.01 pW (gmin 1e-15
  there); the smallest state of the kit's hvt cells is 0.06 pW.

Findings come in kinds a test can tell apart:
- missing_key: an entry the Liberty contract requires is absent (timing
  "states", a pin's "internal_power", a pin's "capacitance_at");
- value: simulated and table differ beyond tolerance;
- states: the Liberty's list of sensitizing states is not the brute-force one;
- coverage: an arc, table or leakage state that should be there is not (or
  one that cannot exist is);
- sense: the simulated output moves against the arc's timing_sense;
- problem: a probe did not settle or a crossing is missing;
- corner: the Liberty's operating conditions are not its corner's.
"""
from __future__ import annotations

import math
from dataclasses import dataclass, field
from pathlib import Path

from . import logic
from .lookup import value_at
from .probe import Probe, Run, Thresholds, run_probes
from .spice import BenchError, Corner, parse_corner

TIMING = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
POWER = ("rise_power", "fall_power")


@dataclass(frozen=True)
class Tolerance:
    rel: float
    floor: float
    unit: str

    def ok(self, simulated: float, table: float) -> bool:
        return abs(table - simulated) <= max(self.rel * abs(simulated), self.floor)


TIME = Tolerance(0.05, 0.002, "ns")
ENERGY = Tolerance(0.10, 0.0002, "pJ")
CAPACITANCE = Tolerance(0.10, 0.00001, "pF")
LEAKAGE = Tolerance(0.10, 0.00005, "nW")


def tolerance(table: str) -> Tolerance:
    if table in TIMING:
        return TIME
    if table.endswith("_power") and "leakage" not in table:
        return ENERGY
    if "capacitance" in table:
        return CAPACITANCE
    return LEAKAGE


@dataclass(frozen=True)
class Finding:
    kind: str
    cell: str
    corner: str
    arc: str
    table: str = ""
    point: str = ""
    simulated: float | None = None
    table_value: float | None = None
    detail: str = ""

    def __str__(self) -> str:
        s = f"{self.kind}: {self.cell} {self.corner} {self.arc}"
        if self.table:
            s += f" {self.table}"
        if self.point:
            s += f" at {self.point}"
        if self.simulated is not None and self.table_value is not None:
            s += f": simulated {self.simulated:.6g}, table {self.table_value:.6g}"
        return s + (f" ({self.detail})" if self.detail else "")


@dataclass
class Result:
    """One table entry at one point, with what the bench simulated."""
    arc: str
    table: str
    point: str
    table_value: float | None
    at: tuple = ()                                  # (slew, load), (slew,) or ()
    simulated: float | None = None
    per_state: dict = field(default_factory=dict)   # when text -> value

    @property
    def ok(self) -> bool:
        return (self.simulated is not None and self.table_value is not None
                and tolerance(self.table).ok(self.simulated, self.table_value))


# ---- where to look --------------------------------------------------------

def _gmid(axis: list[float]) -> float:
    """Between the two middle index values (both interior when the axis has
    four or more): the geometric middle, the grids being geometric."""
    k = (len(axis) - 1) // 2
    a, b = axis[k], axis[k + 1]
    return math.sqrt(a * b) if a > 0 and b > 0 else (a + b) / 2


def points_2d(table: dict) -> list[tuple[str, float, float]]:
    xs, ys = table["index_1"], table["index_2"]
    if len(xs) < 2 or len(ys) < 2:
        raise BenchError(f"table with index_1 {xs} and index_2 {ys} has no interior to check")
    return [(f"interior (slew {x:.6g} ns, load {y:.6g} pF)", x, y) for x, y in [(_gmid(xs), _gmid(ys))]] + \
           [(f"corner (slew {x:.6g} ns, load {y:.6g} pF)", x, y) for x, y in [(xs[0], ys[0]), (xs[-1], ys[-1])]]


def points_1d(table: dict) -> list[tuple[str, float]]:
    xs = table["index_1"]
    if len(xs) < 2:
        raise BenchError(f"table with index_1 {xs} has no interior to check")
    return [(f"interior (slew {_gmid(xs):.6g} ns)", _gmid(xs))] + \
           [(f"corner (slew {x:.6g} ns)", x) for x in (xs[0], xs[-1])]


def _arc_parts(key: str, outputs: tuple[str, ...]) -> tuple[str, str, str | None]:
    """'Y<-A when B&!C' -> ('Y', 'A', 'B&!C'); a key that read_liberty told
    apart by sense ('SUM<-A negative_unate') gives its pin too."""
    head, _, cond = key.partition(" when ")
    out, _, pin = head.partition("<-")
    pin = pin.split(" ")[0]
    if out not in outputs or not pin:
        raise BenchError(f"timing key {key!r} is not OUTPUT<-PIN with OUTPUT one of {', '.join(outputs)}")
    return out, pin, (cond or None)


@dataclass
class _Entry:
    result: Result
    probes: list           # (state, Probe)
    measure: object        # (Run, Probe) -> float, or raises _Bad


class _Bad(Exception):
    def __init__(self, kind: str, detail: str):
        super().__init__(detail)
        self.kind = kind


def _side_load(lcell: dict) -> float:
    """The load of the input-power probes: their output stays still, so any
    table load serves; the smallest keeps the instance like a real fanout."""
    loads = [t["index_2"][0] for a in lcell["timing"].values() for k, t in a.items() if k in TIMING and t["index_2"]]
    return min(loads) if loads else 0.0


def plan(cell, name: str, corner: Corner, liberty: dict) -> tuple[list[_Entry], list[Finding]]:
    """Every entry to simulate, and the findings that need no simulation."""
    found: list[Finding] = []
    entries: list[_Entry] = []
    lcell = liberty["cells"].get(name)
    F = lambda kind, arc, **kw: found.append(Finding(kind, name, corner.name, arc, **kw))  # noqa: E731
    if lcell is None:
        F("coverage", "cell", detail=f"{name} is not in {liberty.get('library')}")
        return entries, found
    oc = liberty.get("operating_conditions", {})
    for what, want in (("voltage", corner.vdd), ("temperature", corner.temperature_c)):
        if what not in oc or abs(oc[what] - want) > 1e-6:
            F("corner", "operating_conditions", table=what, simulated=want, table_value=oc.get(what),
              detail=f"{corner.name} means {what} {want:g}")

    # timing and output power: one arc per output, pin and sense, or per `when`
    covered: dict[tuple[str, str, str], set] = {}
    for key, arc in sorted(lcell["timing"].items()):
        try:
            out, pin, cond = _arc_parts(key, cell.outputs)
        except BenchError as e:
            F("coverage", key, detail=str(e))
            continue
        sense = arc.get("timing_sense")
        if pin not in cell.inputs:
            F("coverage", key, detail=f"{pin} is not an input")
            continue
        states = logic.sensitizing(cell, pin, out).get(sense, [])
        if cond:
            cover = logic.parse_cover(cond, cell.inputs)
            states = [s for s in states if logic.in_cover(cover, dict(s), pin)]
        covered.setdefault((out, pin, sense), set()).update(states)
        if not states:
            F("coverage", key, detail=f"no legal side state makes {pin} move {out} {sense}")
            continue
        if "states" not in arc:
            F("missing_key", key, table="states", detail="the Liberty does not list the sensitizing states")
        else:
            listed = {logic.state_of(logic.parse_when(w, cell.inputs), cell.inputs, pin) for w in arc["states"]}
            if listed != set(states):
                F("states", key, detail=f"Liberty lists {sorted(map(logic.when_text, listed))}, "
                                        f"brute force finds {sorted(map(logic.when_text, states))}")
        power = lcell.get("power", {}).get(key)
        if power is None:
            F("coverage", key, table="internal_power", detail="no internal_power for this arc")
        else:
            # which states' energy the Liberty says is booked on another output
            listed = {logic.state_of(logic.parse_when(w, cell.inputs), cell.inputs, pin): o
                      for w, o in power.get("booked", {}).items()}
            owners = {s: logic.moved(cell, pin, s)[0] for s in states}
            want = {s: o for s, o in owners.items() if o != out}
            if listed != want:
                F("states", key, table="internal_power booked",
                  detail=f"Liberty books {sorted((logic.when_text(s), o) for s, o in listed.items())} "
                         f"on other outputs, first toggling outputs give "
                         f"{sorted((logic.when_text(s), o) for s, o in want.items())}")
        out_first = sense == "positive_unate"     # output edge caused by the input's rise
        for table in TIMING + POWER:
            src = power if table in POWER else arc
            if src is None:
                continue
            if table not in src:
                F("coverage", key, table=table, detail="table missing")
                continue
            out_rise = table.startswith("cell_rise") or table.startswith("rise")
            edge = 0 if out_rise == out_first else 1
            for label, x, y in points_2d(src[table]):
                entries.append(_Entry(
                    Result(key, table, label, value_at(src[table], x, y), (x, y)),
                    [(s, Probe(pin, s, x, y)) for s in states],
                    _timing_measure(table, edge, out_rise, y, out, cell.outputs)))
    for out in cell.outputs:
        for pin in cell.inputs:
            for sense, states in logic.sensitizing(cell, pin, out).items():
                left = set(states) - covered.get((out, pin, sense), set())
                if left:
                    F("coverage", f"{out}<-{pin}", table=sense,
                      detail=f"no arc for side states {sorted(map(logic.when_text, left))}")

    # input pins: internal power of edges that leave the output still, capacitance
    first_arc = next(iter(lcell["timing"].values()), {})
    for pin in cell.inputs:
        lpin = lcell["pins"].get(pin)
        if lpin is None:
            F("coverage", f"pin {pin}", detail="pin missing")
            continue
        quiet = logic.still(cell, pin)
        ip = lpin.get("internal_power")
        if ip is None:
            if quiet:
                F("missing_key", f"pin {pin}", table="internal_power",
                  detail=f"{len(quiet)} legal side state(s) leave {', '.join(cell.outputs)} still")
        elif not quiet:
            F("coverage", f"pin {pin}", table="internal_power",
              detail=f"no legal state leaves {', '.join(cell.outputs)} still")
        else:
            if "states" not in ip:
                F("missing_key", f"pin {pin}", table="internal_power states")
            else:
                listed = {logic.state_of(logic.parse_when(w, cell.inputs), cell.inputs, pin) for w in ip["states"]}
                if listed != set(quiet):
                    F("states", f"pin {pin}", table="internal_power",
                      detail=f"Liberty lists {sorted(map(logic.when_text, listed))}, "
                             f"brute force finds {sorted(map(logic.when_text, quiet))}")
            load = _side_load(lcell)
            for table in POWER:
                if table not in ip:
                    F("coverage", f"pin {pin}", table=f"internal_power {table}", detail="table missing")
                    continue
                for label, x in points_1d(ip[table]):
                    entries.append(_Entry(
                        Result(f"pin {pin}", f"internal_power {table}", label, value_at(ip[table], x), (x,)),
                        [(s, Probe(pin, s, x, load)) for s in quiet],
                        _input_power_measure(0 if table == "rise_power" else 1)))
        at = lpin.get("capacitance_at")
        if at is None:
            F("missing_key", f"pin {pin}", table="capacitance_at",
              detail="checked at the grid's middle point over every sensitizing state instead")
            ref = next((a for k, a in lcell["timing"].items() if k.partition(" when ")[0].endswith(f"<-{pin}")),
                       first_arc)
            if "cell_rise" not in ref:
                continue
            xs, ys = ref["cell_rise"]["index_1"], ref["cell_rise"]["index_2"]
            slew, load = xs[len(xs) // 2], ys[len(ys) // 2]
            states = list(dict.fromkeys(s for o in cell.outputs
                                        for ss in logic.sensitizing(cell, pin, o).values() for s in ss))
        else:
            slew, load = float(at["slew"]), float(at["load"])
            states = [logic.state_of(logic.parse_when(at["when"], cell.inputs), cell.inputs, pin)]
        for table in ("rise_capacitance", "fall_capacitance"):
            if table not in lpin:
                F("coverage", f"pin {pin}", table=table, detail="missing")
                continue
            entries.append(_Entry(
                Result(f"pin {pin}", table, f"slew {slew:.6g} ns, load {load:.6g} pF", lpin[table], (slew, load)),
                [(s, Probe(pin, s, slew, load)) for s in states],
                _cap_measure(0 if table.startswith("rise") else 1)))

    # leakage per state, and the cell's figure (their average)
    legal = {tuple(v.items()) for v in logic.legal_vectors(cell)}
    seen = set()
    for when, value in sorted(lcell.get("leakage", {}).items()):
        v = logic.parse_when(when, cell.inputs) if when else {}
        vec = logic.state_of(v, cell.inputs)
        if len(v) != len(cell.inputs) or vec not in legal:
            F("coverage", f"leakage when {when!r}", detail="not a complete legal input vector")
            continue
        seen.add(vec)
        entries.append(_Entry(Result(f"leakage when {when}", "leakage_power", "DC", value), [(vec, None)],
                              _leak_measure(vec)))
    for vec in sorted(legal - seen):
        F("coverage", f"leakage when {logic.when_text(vec)}", detail="legal state without leakage_power")
    entries.append(_Entry(Result("cell", "cell_leakage_power", "average of legal states",
                                 lcell.get("cell_leakage_power")), [(v, None) for v in sorted(legal)],
                          None))
    return entries, found


def _timing_measure(table: str, edge: int, out_rise: bool, load: float, out: str, outputs: tuple[str, ...]):
    def m(run: Run, p: Probe) -> float:
        e = run.edges[p][edge]
        if e.problem:
            raise _Bad("problem", e.problem)
        sw = e.swings[out]
        if sw.rising is None or sw.rising != out_rise:
            moved = "stayed" if sw.rising is None else ("rose" if sw.rising else "fell")
            raise _Bad("sense", f"input {'rise' if e.input_rising else 'fall'}: {out} {moved}")
        if table in POWER:
            # Every toggling output's own C V^2 / 2 is the tool's to add, and
            # the rest of the edge's energy counts once, on the first toggling
            # output in the cell's order (the Liberty writer's module doc):
            # from what this probe did, not from the function.
            toggled = [o for o in outputs if e.swings[o].rising is not None]
            if toggled[0] != out:
                return 0.0
            return e.energy - len(toggled) * 0.5 * load * run.vdd ** 2
        return sw.delay if table.startswith("cell_") else sw.transition
    return m


def _input_power_measure(edge: int):
    def m(run: Run, p: Probe) -> float:
        e = run.edges[p][edge]
        if e.problem:
            raise _Bad("problem", e.problem)
        moved = [o for o, sw in e.swings.items() if sw.rising is not None]
        if moved:
            raise _Bad("sense", f"{', '.join(moved)} moved on an edge meant to leave every output still")
        return e.energy
    return m


def _cap_measure(edge: int):
    def m(run: Run, p: Probe) -> float:
        e = run.edges[p][edge]
        if e.problem:
            raise _Bad("problem", e.problem)
        # the driver pushes charge in on a rise and takes it back on a fall
        return (e.charge if edge == 0 else -e.charge) / run.vdd
    return m


def _leak_measure(vec):
    return lambda run, p: run.leakage[vec]


# ---- running and judging --------------------------------------------------

def report_probes(cell, slew: float, load: float) -> list[Probe]:
    """Every sensitizing state of every pin at one (slew, load): what the
    reports quote."""
    return list(dict.fromkeys(Probe(pin, s, slew, load) for pin in cell.inputs for o in cell.outputs
                              for states in logic.sensitizing(cell, pin, o).values() for s in states))


def probes_for(cell, name: str, corner_name: str, liberty: dict) -> list[Probe]:
    """The probes the Liberty's entries need."""
    planned, _ = plan(cell, name, parse_corner(corner_name), liberty)
    return [p for e in planned for _, p in e.probes if p is not None]


def simulate_cell(cell, name: str, netlist: Path, corner_name: str, liberty: dict, workdir: Path,
                  extra: list[Probe] = (), entries: bool = True) -> Run:
    """One ngspice session: every probe the Liberty's entries need (unless
    `entries` is False), the `extra` probes, and every legal DC state. The
    thresholds are the Liberty's."""
    corner = parse_corner(corner_name)
    th = Thresholds.from_library(liberty["attrs"])
    probes = list(extra)
    if entries:
        probes += probes_for(cell, name, corner_name, liberty)
    return run_probes(cell, name, netlist, corner, th, probes, logic.legal_vectors(cell), workdir,
                      f"bench_{name}_{corner.name}")


def evaluate(cell, name: str, corner_name: str, liberty: dict, run: Run) -> tuple[list[Result], list[Finding]]:
    """Results for every entry and point, and every finding."""
    corner = parse_corner(corner_name)
    entries, found = plan(cell, name, corner, liberty)
    results = []
    for e in entries:
        r = e.result
        try:
            if e.measure is None:     # the average of the legal states' leakage
                vals = [run.leakage[v] for v, _ in e.probes]
                r.simulated = sum(vals) / len(vals)
            else:
                for s, p in e.probes:
                    if p is not None and p not in run.edges:
                        raise BenchError(f"{name}: no simulation of {p}; simulate with this Liberty's indices")
                    r.per_state[logic.when_text(s)] = e.measure(run, p)
                r.simulated = max(r.per_state.values())
        except _Bad as bad:
            found.append(Finding(bad.kind, name, corner.name, r.arc, r.table, r.point, detail=str(bad)))
            continue
        results.append(r)
        if r.table_value is None:
            found.append(Finding("coverage", name, corner.name, r.arc, r.table, r.point, detail="no value"))
        elif not r.ok:
            t = tolerance(r.table)
            detail = f"tolerance {t.rel:.0%} or {t.floor:g} {t.unit}"
            if len(r.per_state) > 1:
                detail += "; states " + ", ".join(f"{w} {v:.6g}" for w, v in r.per_state.items())
            found.append(Finding("value", name, corner.name, r.arc, r.table, r.point, r.simulated,
                                 r.table_value, detail))
    return results, found


def judge(cell, name: str, corner_name: str, liberty: dict, run: Run) -> list[Finding]:
    return evaluate(cell, name, corner_name, liberty, run)[1]


def check_cell(cell, name: str, netlist: Path, corner_name: str, liberty: dict, workdir: Path) -> list[Finding]:
    run = simulate_cell(cell, name, netlist, corner_name, liberty, workdir)
    return judge(cell, name, corner_name, liberty, run)

"""Worst, least and greatest values: each reduction the project judges,
reports or writes to Liberty, called on small unequal inputs in both
orders, so that a max that became a min (or the first item taken for the
extreme) fails. No simulation: every input is made here, or is a copy of a
committed view edited in memory.

Each test names the value, where it is computed and which way it goes; the
README's table of worst, least and greatest values lists them all.
"""
from __future__ import annotations

import copy
import dataclasses
import math
import re
from pathlib import Path

import gdstk
import klayout.db as kdb
import pytest

from ovis import csel, placement, ripple, routing, sizing
from ovis import library as lib
from ovis import reports as rep
from ovis.bench import figures, logic
from ovis.bench.check import (CAPACITANCE, ENERGY, LEAKAGE, TIME, TIMING, _side_load, evaluate, probes_for,
                              report_probes)
from ovis.bench.lookup import value_at
from ovis.bench.probe import Edge, Probe, Run, Swing
from ovis.canvas import Canvas
from ovis.characterize import Arc, Characterization, _max_row, worst_of_states
from ovis.compaction import _layout, _Values, bound
from ovis.description import Cell, Device, Stage, load
from ovis.placement import Column, Placement
from ovis.rules import Rules
from ovis.signoff import relaxed, sta, vias
from ovis.signoff.spec import compare as spec_compare
from ovis.views.lef_read import read_lef
from ovis.views.liberty import compare, read_liberty, write_liberty
from ovis.views.liberty_lint import lint
from ovis.views.verilog import delay_point, liberty_delays, read_specify, write_verilog

R = Rules()
TT = "tt_025C_1v80"
TT_LIB = lib.VIEWS / f"ovis__{TT}.lib"
BOTH = pytest.mark.parametrize("order", ["as given", "reversed"])


def _ordered(items: list, order: str) -> list:
    return list(items) if order == "as given" else list(reversed(items))


def _flat(v: float, xs=(0.01, 1.0), ys=(0.001, 0.1)) -> dict:
    """A 2x2 table holding v everywhere (its lookup is v at any point)."""
    return {"index_1": list(xs), "index_2": list(ys), "values": [[v, v], [v, v]]}


# ---- characterization: the worst sensitizing state of every table -------------------

SLEWS, LOADS = (0.01, 0.5), (0.001, 0.05)
ARC_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power", "fall_power")


def _state_arc(side: dict, k: float) -> Arc:
    """One side state's arc Y<-A: entries that cross those of the other state
    (each state the larger somewhere), and negative energies as a falling
    edge into a large load has them."""
    g = lambda a, b, c, d: [[a * k, b / k], [c * k, d / k]]  # noqa: E731
    return Arc(pin="A", sense="negative_unate", states=[side], output="Y",
               cell_rise=g(0.10, 0.40, 0.20, 0.60), cell_fall=g(0.05, 0.30, 0.08, 0.50),
               rise_transition=g(0.02, 0.50, 0.06, 0.90), fall_transition=g(0.03, 0.40, 0.05, 0.70),
               rise_power=g(0.002, 0.004, 0.003, 0.005), fall_power=g(-0.001, -0.006, 0.001, -0.004))


STATE_A, STATE_B = _state_arc({"B": 1, "C": 0}, 1.5), _state_arc({"B": 0, "C": 1}, 1.0)


@BOTH
def test_liberty_table_is_the_worst_state_whichever_is_found_first(order, tmp_path):
    """characterize.worst_of_states -> write_liberty: every entry of every
    table is the larger of the two states' entries, whichever state comes
    first; written and read back, the Liberty holds the same."""
    states = _ordered([STATE_A, STATE_B], order)
    got = worst_of_states(states)
    for t in ARC_TABLES:
        a, b = getattr(STATE_A, t), getattr(STATE_B, t)
        want = [[max(a[i][j], b[i][j]) for j in range(2)] for i in range(2)]
        assert getattr(got, t) == want, (t, order)
        # the states cross: each is the larger in some entry, so neither state alone is the table
        assert want != a and want != b, t
    assert got.states == [s for x in states for s in x.states]
    c = Characterization(cell="ovis_mm_1", corner=TT, vdd=1.8, temperature_c=25.0, slews=SLEWS, loads=LOADS,
                         function="!(A & (B | C))", output="Y", inputs=("A", "B", "C"), never=(), arcs=[got],
                         capacitance={p: (0.002, 0.003) for p in "ABC"},
                         capacitance_at={p: (0.01, 0.001, {}) for p in "ABC"},
                         leakage=[({"A": 0, "B": 0, "C": 0}, 1.0)])
    back = read_liberty(write_liberty(tmp_path, TT, [c], {"ovis_mm_1": 1.0}))["cells"]["ovis_mm_1"]
    flat = lambda g: [x for row in g for x in row]  # noqa: E731
    for t in ARC_TABLES:
        group = back["power" if t.endswith("_power") else "timing"]["Y<-A"]
        assert flat(group[t]["values"]) == pytest.approx(flat(getattr(got, t)), abs=1e-10), t


@BOTH
def test_input_power_is_the_worst_still_state(order):
    """characterize._max_row: an input's internal power over the states that
    leave every output still, entry by entry the larger."""
    rise_a, rise_b = [0.004, -0.001, 0.002], [0.001, 0.003, -0.002]
    assert _max_row(_ordered([rise_a, rise_b], order)) == [0.004, 0.003, 0.002]


def _char(slews, loads, leakage, cap) -> Characterization:
    arc = Arc(pin="A", sense="negative_unate", states=[{}], output="Y",
              **{t: [[0.1] * len(loads) for _ in slews] for t in ARC_TABLES})
    return Characterization(cell="ovis_mm_1", corner=TT, vdd=1.8, temperature_c=25.0, slews=slews, loads=loads,
                            function="!A", output="Y", inputs=("A",), never=(), arcs=[arc],
                            capacitance={"A": cap}, capacitance_at={"A": (slews[0], loads[0], {})},
                            leakage=leakage, input_power={})


@BOTH
def test_liberty_limits_leakage_and_pin_capacitance(order, tmp_path):
    """write_liberty: max_transition the largest slew index (inputs and
    outputs), max_capacitance the largest load index, whatever the order
    of the index it is given (the last is not the largest when reversed);
    cell_leakage_power the mean of the states; capacitance the mean of rise
    and fall. A min or the first item in place of any of them fails."""
    slews, loads = tuple(_ordered(SLEWS, order)), tuple(_ordered(LOADS, order))
    leak = _ordered([({"A": 0}, 1.0), ({"A": 1}, 3.0)], order)
    cap = tuple(_ordered([0.002, 0.004], order))
    c = _char(slews, loads, leak, cap)
    back = read_liberty(write_liberty(tmp_path, TT, [c], {"ovis_mm_1": 1.0}))["cells"]["ovis_mm_1"]
    assert back["pins"]["Y"]["max_transition"] == 0.5 and back["pins"]["A"]["max_transition"] == 0.5
    assert back["pins"]["Y"]["max_capacitance"] == 0.05
    assert back["cell_leakage_power"] == pytest.approx(2.0, abs=1e-9)
    assert back["pins"]["A"]["capacitance"] == pytest.approx(0.003, abs=1e-12)


# ---- the Liberty compare and lint --------------------------------------------------

@pytest.fixture(scope="module")
def committed():
    return read_liberty(TT_LIB)


@pytest.mark.parametrize("factor,ok", [(1.0101, True), (1.0102, False)])
def test_compare_tolerance_is_relative_to_the_larger_value(committed, factor, ok):
    """views.liberty.compare: 1% of the LARGER of the two values, so the
    verdict does not depend on which side is committed; 1.0101 is inside 1%
    of the larger (outside 1% of the smaller), 1.0102 outside both."""
    name = "ovis_xgate_1"
    area = committed["cells"][name]["area"]
    for a, b in ((area, area * factor), (area * factor, area)):
        x, y = copy.deepcopy(committed), copy.deepcopy(committed)
        x["cells"][name]["area"], y["cells"][name]["area"] = a, b
        found = compare(x, y)
        assert (found == []) == ok, (a, b, found)
        assert all(f"{name} area" in f for f in found), found


@pytest.mark.parametrize("shift,ok", [(0.00045, True), (0.00055, False)])
def test_compare_tolerance_is_the_larger_of_relative_and_floor(committed, shift, ok):
    """views.liberty.compare: the tolerance of a delay is the larger of 1% and
    0.5 ps; on an entry where 1% is below 0.45 ps, 0.45 ps passes (past 1%,
    inside the floor) and 0.55 ps fails, in both directions."""
    name, arc = "ovis_xgate_1", "Y<-C0"
    v = committed["cells"][name]["timing"][arc]["cell_fall"]["values"][0][0]
    assert 0.01 * (v + 0.00055) < 0.00045, v          # 1% is below both shifts: the floor governs
    for d in (shift, -shift):
        y = copy.deepcopy(committed)
        y["cells"][name]["timing"][arc]["cell_fall"]["values"][0][0] = v + d
        found = compare(committed, y)
        assert (found == []) == ok, (d, found)


def _group_span(text: str, start: int, head: str) -> tuple[int, int]:
    i = text.index(head, start)
    i = text.rindex("\n", 0, i) + 1
    depth, j = 0, text.index("{", i)
    while True:
        depth += {"{": 1, "}": -1}.get(text[j], 0)
        if depth == 0:
            return i, j + 1
        j += 1


def _shrink_top_slew(text: str, cell: str, pin: str, to: str) -> str:
    """The cell_rise table of output Y's timing group related to `pin`: its
    last slew index 1.5 -> `to`."""
    at = text.index('pin ("Y")', text.index(f'cell ("{cell}")'))
    while True:
        a, b = _group_span(text, at, "timing ()")
        if f'related_pin : "{pin}"' in text[a:b]:
            break
        at = b
    body = text[a:b]
    old = "1.5000000000\");"
    assert body.count(old) >= 1
    k = body.index(old)
    return text[:a] + body[:k] + f'{to}");' + body[k + len(old):] + text[b:]


@pytest.mark.parametrize("pin", ["C0", "CIN"])
def test_lint_limit_is_held_to_the_smallest_table_top(pin, tmp_path):
    """liberty_lint: an output's max_transition may not pass the LEAST of its
    tables' top slews. One table's top cut to 1.4 (the first timing group
    of Y, then the last) leaves max_transition 1.5 outside; 1.4 is inside."""
    cell = "ovis_xgate_1"
    text = _shrink_top_slew(TT_LIB.read_text(), cell, pin, "1.4000000000")
    msg = f"output_limits: {cell}/Y max_transition: 1.5 outside (0, 1.4] of its tables"
    path = tmp_path / "cut.lib"
    path.write_text(text)
    assert msg in lint(path), [f for f in lint(path) if "output_limits" in f]
    y = text.index('pin ("Y")', text.index(f'cell ("{cell}")'))
    k = text.index("max_transition : 1.5000000000;", y)
    path.write_text(text[:k] + "max_transition : 1.4000000000;" + text[k + len("max_transition : 1.5000000000;"):])
    assert not [f for f in lint(path) if f.startswith(f"output_limits: {cell}/Y max_transition")]
    clean = tmp_path / "clean.lib"
    clean.write_text(TT_LIB.read_text())
    assert not [f for f in lint(clean) if f.startswith("output_limits:")]


# ---- the Verilog model's path delays ------------------------------------------------

@BOTH
def test_verilog_path_is_the_slower_sense(committed, order, tmp_path):
    """views.verilog: an input with one timing group per sense (the adder's
    SUM) gets one path whose rise and fall are each the larger of the two
    groups', whichever group is read first."""
    fa = dataclasses.replace(load("fa"), drives=(1,))
    libc = copy.deepcopy(committed)
    t = libc["cells"]["ovis_fa_1"]["timing"]
    keys = [k for k in t if k.startswith("SUM<-A when")]
    assert len(keys) == 2, keys
    i, j = delay_point(t[keys[0]]["cell_rise"])
    vals = _ordered([(0.30, 0.70), (0.50, 0.20)], order)
    for k, (r, f) in zip(keys, vals):
        t[k]["cell_rise"]["values"][i][j], t[k]["cell_fall"]["values"][i][j] = r, f
    spec = read_specify(write_verilog(tmp_path, [fa], libc))["ovis_fa_1"]
    assert spec["SUM<-A"] == (0.5, 0.7), spec["SUM<-A"]
    assert liberty_delays(libc, "ovis_fa_1")["SUM<-A"] == (0.5, 0.7)


# ---- the independent bench ----------------------------------------------------------

XGATE = "ovis_xgate_1"


def _edges(cell: Cell, p: Probe, value) -> tuple[Edge, Edge]:
    """Both edges of probe p as the cell's function moves its outputs;
    value(p, out, rising) -> (delay, transition, energy, charge)."""
    side = dict(p.side)
    lo, hi = {**side, p.pin: 0}, {**side, p.pin: 1}
    out = []
    for rising_in in (True, False):
        swings, energy, charge = {}, 0.0, 0.0
        for o in cell.outputs:
            a, b = cell.evaluate(lo, o), cell.evaluate(hi, o)
            if a == b:
                swings[o] = Swing(None, None, None)
                continue
            rising = (b > a) == rising_in
            d, tr, energy, charge = value(p, o, rising)
            swings[o] = Swing(rising, d, tr)
        out.append(Edge(rising_in, swings, energy, charge if rising_in else -charge))
    return out[0], out[1]


def _run(cell: Cell, probes, value, leak=lambda v: 1.0) -> Run:
    return Run(vdd=1.8, edges={p: _edges(cell, p, value) for p in probes},
               leakage={tuple(v.items()): leak(v) for v in logic.legal_vectors(cell)})


def _states_of(cell, pin):
    return [s for ss in logic.sensitizing(cell, pin).values() for s in ss]


@pytest.mark.parametrize("worst", ["first", "last"])
@pytest.mark.parametrize("factor,ok", [(1.0, True), (1.06, False)])
def test_bench_judges_the_table_against_the_worst_state(committed, worst, factor, ok):
    """bench.check.evaluate: every sensitizing state of Y<-C1 (three) is
    simulated and the table must equal the LARGEST. The slowest state is the
    first found, then the last; the others sit 20% faster. At the table
    (factor 1) the arc passes, so neither the fastest nor the first state is
    what is judged; 6% past it fails, quoting the slowest state."""
    cell = load("xgate")
    states = _states_of(cell, "C1")
    assert len(states) == 3
    slow = states[0] if worst == "first" else states[-1]
    arcs = committed["cells"][XGATE]["timing"]

    def value(p, o, rising):
        k = factor if (p.pin != "C1" or p.side == slow) else 0.8
        a = arcs[f"{o}<-{p.pin}"]
        d = value_at(a["cell_rise" if rising else "cell_fall"], p.slew, p.load)
        tr = value_at(a["rise_transition" if rising else "fall_transition"], p.slew, p.load)
        return d * k, tr * k, 0.0, 0.0

    vectors = [tuple(v.items()) for v in logic.legal_vectors(cell)]
    leak = lambda v: 0.1 * (1 + vectors.index(tuple(v.items())))  # noqa: E731 - every state apart
    run = _run(cell, probes_for(cell, XGATE, TT, committed), value, leak)
    results, found = evaluate(cell, XGATE, TT, committed, run)
    # and the cell's leakage figure is judged against the MEAN of the states'
    cell_leak, = [r for r in results if r.table == "cell_leakage_power"]
    assert cell_leak.simulated == pytest.approx(0.1 * (len(vectors) + 1) / 2)
    c1 = [r for r in results if r.arc == "Y<-C1" and r.table in TIMING]
    assert len(c1) == 4 * 3 and all(len(r.per_state) == 3 for r in c1)
    for r in c1:
        assert r.simulated == max(r.per_state.values()) == pytest.approx(r.table_value * factor, rel=1e-12)
        assert min(r.per_state.values()) == pytest.approx(0.8 * r.table_value, rel=1e-12)
    bad = [f for f in found if f.kind == "value" and f.table in TIMING and f.arc == "Y<-C1"]
    assert (bad == []) == ok, bad
    if not ok:
        assert len(bad) == len(c1) and all(f.simulated > f.table_value for f in bad)


@BOTH
def test_bench_input_power_load_is_the_smallest(order):
    """bench.check._side_load: the load of the output-still probes is the
    smallest first load over the arcs' tables."""
    lcell = {"timing": dict(_ordered([("Y<-A", {"cell_rise": _flat(0.1, ys=(0.002, 0.1))}),
                                      ("Y<-B", {"cell_rise": _flat(0.1, ys=(0.0005, 0.1))})], order))}
    assert _side_load(lcell) == 0.0005


@pytest.mark.parametrize("tol,sim,inside,outside", [
    (TIME, 1.0, 1.049, 1.051),           # 5% of 1 ns governs
    (TIME, 0.01, 0.0119, 0.0121),        # the 2 ps floor governs
    (ENERGY, 0.01, 0.0109, 0.0111),      # 10%
    (ENERGY, 0.0005, 0.00069, 0.00071),  # 0.2 fJ
    (CAPACITANCE, 0.003, 0.00329, 0.00331),
    (CAPACITANCE, 5e-5, 5.9e-5, 6.1e-5),
    (LEAKAGE, 1.0, 1.09, 1.11),
    (LEAKAGE, 1e-4, 1.4e-4, 1.6e-4),
])
def test_bench_tolerance_is_the_larger_of_relative_and_floor(tol, sim, inside, outside):
    """bench.check.Tolerance: the larger of the relative tolerance and the
    floor, on either side of the simulated value."""
    for t in (inside, 2 * sim - inside):
        assert tol.ok(sim, t), (sim, t)
    for t in (outside, 2 * sim - outside):
        assert not tol.ok(sim, t), (sim, t)


@pytest.mark.parametrize("slowest", ["C0", "CIN"])
@pytest.mark.parametrize("c1_delays", [(0.10, 0.30, 0.20), (0.30, 0.20, 0.10)])
def test_bench_report_figures_are_the_worst(c1_delays, slowest):
    """bench.figures.at_point (the bench rows of compare_kit.md): each arc's
    figure is the worst of its states (Y<-C1's states in two orders), the
    cell's worst rise/fall the worst arc (the first arc, then the last), a
    pin's capacitance and energy per edge the worst state, the energy the
    worst arc's, the leakage the mean of the states."""
    cell = load("xgate")
    slew, load_pf, vdd = 0.05, 0.005, 1.8
    k = dict(zip(_states_of(cell, "C1"), c1_delays))
    delay = {"C0": 0.05, "CIN": 0.05, slowest: 0.40}

    def value(p, o, rising):
        d = k[p.side] if p.pin == "C1" else delay[p.pin]
        e = 0.002 + d / 100            # pJ, grows with the delay
        return d * (1.0 if rising else 0.5), d / 2, e, d / 100 * vdd   # charge: cap d/100 pF

    leak = {tuple(v.items()): float(n + 1) for n, v in enumerate(logic.legal_vectors(cell))}
    run = Run(vdd=vdd, edges={p: _edges(cell, p, value) for p in report_probes(cell, slew, load_pf)},
              leakage=leak)
    f = figures.at_point(cell, run, slew, load_pf)
    assert f.arcs["Y<-C1"]["cell_rise"] == 0.30 and f.arcs["Y<-C1"]["cell_fall"] == 0.15
    assert (f.worst_rise, f.worst_fall) == (0.40, 0.20)
    assert (f.worst_rise_transition, f.worst_fall_transition) == (0.20, 0.20)
    assert f.caps["C1"] == pytest.approx(0.003) and f.caps[slowest] == pytest.approx(0.004)
    assert f.edge_energy["C1"] == pytest.approx(0.005) and f.edge_energy[slowest] == pytest.approx(0.006)
    # the worst arc's rise + fall internal energy (each less its load's C V^2 / 2) plus C V^2
    assert f.energy == pytest.approx(2 * 0.006)
    assert f.leakage == pytest.approx(sum(leak.values()) / len(leak)) and min(leak.values()) < f.leakage


# Case c-minmax-moved-outputs: an arc whose side states toggle one and two
# outputs. Y = A&B, Z = A&C (or A&!C): Y<-A is sensitized by B, and C decides
# whether the edge also toggles Z; the state that toggles both comes last
# (A&C) or first (A&!C).
MOVED_CASE = Path(__file__).parent / "fixtures" / "cases" / "c-minmax-moved-outputs"


def _two_outputs(order: str) -> Cell:
    z = "A&C" if order == "as given" else "A&!C"
    return Cell(name="two_out", kind="logic", doc="", inputs=("A", "B", "C"), outputs=("Y", "Z"),
                functions=(("Y", "A&B"), ("Z", z)))


@BOTH
def test_most_moved_is_the_greatest_count(order):
    """logic.most_moved over Y<-A's two states, 1 and 2 outputs toggled, in
    the order the cell gives them and reversed: 2 either way."""
    cell = _two_outputs(order)
    (states,) = logic.sensitizing(cell, "A", "Y").values()
    counts = [len(logic.moved(cell, "A", s)) for s in states]
    assert sorted(counts) == [1, 2] and counts == ([1, 2] if order == "as given" else [2, 1])
    assert logic.most_moved(cell, "A", states) == 2
    assert logic.most_moved(cell, "A", list(reversed(states))) == 2
    assert [logic.most_moved(cell, "A", [s]) for s in states] == counts


@BOTH
def test_case_minmax_moved_outputs(order):
    """The case's numbers through bench.figures.at_point: load 0.026916 pF,
    VDD 1.80 V, every edge drawing 0.2 pJ. The worst arc's energy counts the
    second output's load once more, (2 - 1) x 0.026916 x 1.80^2 = 0.08721 pJ;
    with the least count the term is 0 and the energy 0.08721 pJ lower."""
    assert (MOVED_CASE / "README.md").is_file()
    cell = _two_outputs(order)
    load_pf, e = 0.026916, 0.2
    run = _run(cell, report_probes(cell, 0.05, load_pf), lambda p, o, rising: (0.1, 0.05, e, 0.0))
    assert run.vdd == 1.8
    term = (2 - 1) * load_pf * run.vdd ** 2
    assert term == pytest.approx(0.08721, abs=5e-6)
    f = figures.at_point(cell, run, 0.05, load_pf)
    # the worst arc's rise + fall internal energy (each edge's 0.2 pJ less its
    # loads' C V^2 / 2 where it toggles one output) plus the extra load, plus C V^2
    assert f.energy == pytest.approx(2 * e + term), f.energy
    assert f.energy - 2 * e > 0.08


@BOTH
def test_liberty_energy_counts_an_output_booked_in_any_state(order):
    """The Liberty side of the same count (reports._loads for compare_kit's
    Liberty rows and the datasheets, bench.figures._also_toggled): Y<-A's
    group has two states, Z's group books only B&C on Y (the last of them,
    then the first); Z's load counts with Y's either way."""
    states = ["B&!C", "B&C"] if order == "as given" else ["B&C", "B&!C"]
    flat = {"rise_power": _flat(0.001), "fall_power": _flat(0.001)}
    lcell = {"power": {"Y<-A": {**flat, "states": states},
                       "Z<-A": {**flat, "states": states, "booked": {"B&C": "Y"}}}}
    assert rep._loads(lcell, "Y<-A", lcell["power"]["Y<-A"]) == 2
    assert figures._also_toggled(lcell, "Y<-A") == 1
    lcell["power"]["Z<-A"]["booked"] = {}
    assert rep._loads(lcell, "Y<-A", lcell["power"]["Y<-A"]) == 1 and figures._also_toggled(lcell, "Y<-A") == 0


def _lcell(order: str) -> dict:
    """A Liberty cell of two arcs, the second slower, and two power groups
    of input A (split by a `when`), the second heavier."""
    timing = _ordered([("Y<-A", {t: _flat(v) for t, v in zip(TIMING, (0.10, 0.20, 0.05, 0.06))}),
                       ("Y<-B", {t: _flat(v) for t, v in zip(TIMING, (0.30, 0.25, 0.07, 0.09))})], order)
    power = _ordered([("Y<-A when B", {"rise_power": _flat(0.001), "fall_power": _flat(0.002), "states": ["B"]}),
                      ("Y<-A when !B", {"rise_power": _flat(0.004), "fall_power": _flat(0.003), "states": ["!B"]}),
                      ("Y<-B", {"rise_power": _flat(0.002), "fall_power": _flat(0.001), "states": ["A"]})], order)
    pins = _ordered([("A", {"direction": "input", "capacitance": 0.003}),
                     ("B", {"direction": "input", "capacitance": 0.002})], order)
    return {"timing": dict(timing), "power": dict(power), "pins": dict(pins), "area": 5.0,
            "cell_leakage_power": 1.5}


@BOTH
def test_bench_liberty_figures_are_the_worst(order):
    """bench.figures.from_liberty: the worst arc per timing table, the worst
    power group for the energy and for each pin's energy per edge."""
    vdd, slew, load_pf = 1.8, 0.05, 0.01
    f = figures.from_liberty(_lcell(order), vdd, slew, load_pf)
    assert (f.worst_rise, f.worst_fall, f.worst_rise_transition, f.worst_fall_transition) == \
        pytest.approx((0.30, 0.25, 0.07, 0.09))
    cv2 = load_pf * vdd * vdd
    assert f.energy == pytest.approx(0.007 + cv2)
    assert f.edge_energy["A"] == pytest.approx((0.007 + cv2) / 2)
    assert f.edge_energy["B"] == pytest.approx((0.003 + cv2) / 2)


# ---- reports: compare_kit.md and the datasheets -------------------------------------

@BOTH
def test_report_rows_are_the_worst_arc_and_group(order):
    """reports.liberty_row (compare_kit.md; the datasheets' `_worst` and
    energy): worst cell_rise/fall and transitions over the arcs, energy of
    the worst power group, each pin's energy per edge its worst group."""
    lib_ = {"cells": {"x": _lcell(order)}, "operating_conditions": {"voltage": 1.8}}
    row = rep.liberty_row("x", "x", lib_, 0.05, 0.01)
    assert (row.rise, row.fall, row.rise_tr, row.fall_tr) == pytest.approx((0.30, 0.25, 0.07, 0.09))
    cv2 = 0.01 * 1.8 * 1.8
    assert row.energy == pytest.approx(0.007 + cv2)
    assert dict(row.edge_energy) == pytest.approx({"A": (0.007 + cv2) / 2, "B": (0.003 + cv2) / 2})


@BOTH
def test_fo4_load_is_the_heaviest_input(order):
    """reports.fo4: the FO4 load is fanout x the LARGEST input capacitance;
    on a tie the pin first in name order."""
    pins = dict(_ordered([("A", {"direction": "input", "capacitance": 0.002}),
                          ("B", {"direction": "input", "capacitance": 0.005}),
                          ("Y", {"direction": "output"})], order))
    assert rep.fo4({"pins": pins}, 4) == ("B", 0.005, 0.02)
    tie = {p: dict(d, capacitance=0.005) if d["direction"] == "input" else d for p, d in pins.items()}
    assert rep.fo4({"pins": tie}, 4)[0] == "A"


# ---- the ripple chain ----------------------------------------------------------------

def _edge(rising: bool, cout3: float, sum3: float, energy: float) -> ripple.Edge:
    return ripple.Edge(rising, cout3, sum3, [cout3 / 4] * 4, 1.0, 2.0, energy, 1.0)


def _study(order: str) -> ripple.Study:
    """Ours slower on the rising CIN edge, the kit on the falling one, the
    Liberty columns on one edge for COUT3 and the other for SUM3; the other
    order swaps every pair."""
    s = ripple.Study(ripple.LAYOUT_SOURCE)
    for c in ripple.CORNERS:
        o = [(True, 400.0, 450.0, 30.0), (False, 300.0, 350.0, 20.0)]
        k = [(True, 200.0, 260.0, 40.0), (False, 250.0, 240.0, 50.0)]
        if order == "reversed":
            o = [(r, *v[1:]) for r, v in zip((True, False), reversed(o))]
            k = [(r, *v[1:]) for r, v in zip((True, False), reversed(k))]
        s.mux[c] = ("A1", 0.002)
        s.ours[c] = ripple.Result([_edge(*e) for e in o], 100.0, 10.0, 0.1)
        s.kit[c] = ripple.Result([_edge(*e) for e in k], 200.0, 12.0, 0.2)
        ln = {"cout3_rise": 410.0, "cout3_fall": 310.0, "sum3_rise": 330.0, "sum3_fall": 420.0, "energy_mean": 25.0}
        if order == "reversed":
            ln = {"cout3_rise": 310.0, "cout3_fall": 410.0, "sum3_rise": 420.0, "sum3_fall": 330.0,
                  "energy_mean": 25.0}
        s.liberty[c] = dict(ln)
        s.liberty_ours[c] = dict(ln)
    s.fo4_bench = {"rise": 90.0, "fall": 110.0, "mean": 100.0, "in_slew_rise": 60.0, "in_slew_fall": 70.0}
    s.fo4_schematic = dict(s.fo4_bench)
    s.fo4_liberty = {"rise": 70.0, "fall": 90.0, "mean": 80.0, "slew_rise_ps": 50.0, "slew_fall_ps": 60.0,
                     "load_rise_pf": 0.009, "load_fall_pf": 0.008}
    return s


@BOTH
def test_ripple_report_worst_is_the_slower_edge(order):
    """ripple.report: each path's `worst` row is the slower CIN edge in
    every column, the delay x energy row takes the worst CIN->COUT3, the
    claim quotes the worst; the energy per CIN edge is the mean of rise
    and fall."""
    text = ripple.report(_study(order))
    fig = ripple.read_figures(text)
    for c in ripple.CORNERS:
        got = [fig[(c, "CIN->COUT3 worst", col, 0, "ps")] for col in (1, 2, 3, 4)]
        assert got == [400.0, 410.0, 250.0, 410.0], (c, got)
        got = [fig[(c, "CIN->SUM3 worst", col, 0, "ps")] for col in (1, 2, 3, 4)]
        assert got == [450.0, 420.0, 260.0, 420.0], (c, got)
        assert fig[(c, "worst CIN->COUT3 x energy per add", 1, 0, "fJ.ns")] == 40.0
        assert fig[(c, "worst CIN->COUT3 x energy per add", 3, 0, "fJ.ns")] == 50.0
        assert fig[(c, "energy, CIN edge mean", 1, 0, "fJ")] == 25.0
        assert fig[(c, "energy, CIN edge mean", 3, 0, "fJ")] == 45.0
    claims = re.findall(r"worst CIN->COUT3 (\S+) ps against (\S+) ps", text)
    assert claims == [("400.0", "250.0")] * len(ripple.CORNERS), claims


@BOTH
def test_ripple_mux_load_is_the_larger_data_input(order):
    """ripple.mux_load: every SUM carries the LARGER of mux2_1's A0 and A1."""
    pins = dict(_ordered([("A0", {"capacitance": 0.0017}), ("A1", {"capacitance": 0.0021})], order))
    assert ripple.mux_load({"cells": {ripple.KIT_MUX: {"pins": pins}}}) == ("A1", 0.0021)


@pytest.mark.parametrize("rise,fall", [(0.06, 0.04), (0.04, 0.06)])
def test_fo4_is_the_mean_of_rise_and_fall(rise, fall):
    """ripple.fo4_liberty: FO4 is the MEAN of cell_rise and cell_fall (not
    the slower or the faster), whichever edge is slower."""
    inv = {"timing": {"Y<-A": {"cell_rise": _flat(rise), "cell_fall": _flat(fall),
                               "rise_transition": _flat(0.03), "fall_transition": _flat(0.02)}},
           "pins": {"A": {"rise_capacitance": 0.0024, "fall_capacitance": 0.0023}}}
    f = ripple.fo4_liberty({"cells": {ripple.KIT_INV: inv}})
    assert (f["rise"], f["fall"]) == pytest.approx((rise * 1e3, fall * 1e3))
    assert f["mean"] == pytest.approx(50.0)


# ---- the sizing sweep ----------------------------------------------------------------

def _measured(key: int, cin: dict, a_sum: dict, vdd: float, q=(-1e-15,) * 4, c=(2e-15, -2e-15)) -> dict:
    """The sweep's measurements of candidate `key`: every slot's levels
    right, CIN->COUT delays and supply charge per edge and state, the CIN
    source's charge per edge, A->SUM delays."""
    k = f"_{key}"
    r = {}
    for n, (_, _, v) in enumerate(sizing._states()):
        r[f"vc{n}{k}"] = vdd * int(v["A"] + v["B"] + v["CIN"] >= 2)
        r[f"vs{n}{k}"] = vdd * ((v["A"] + v["B"] + v["CIN"]) % 2)
    for (t, d), qt in zip(cin.items(), q):
        r[f"d{t}{k}"], r[f"q{t}{k}"] = d, qt
    r[f"ccin_r01{k}"], r[f"ccin_f01{k}"] = c
    r.update({f"d{t}{k}": d for t, d in a_sum.items()})
    return r


@BOTH
def test_sizing_delays_are_the_worst_edge_and_state(order):
    """sizing._results: CIN->COUT the worst of its four (edge, state), COUT
    rise and fall the worst of their two states, A->SUM the worst of eight;
    the energy per edge the mean of the four edges, the CIN pin the mean of
    its two."""
    vdd = 1.8
    names = ["cin_r10", "cin_f10", "cin_r01", "cin_f01"]
    cin = dict(zip(names, _ordered([80e-12, 60e-12, 95e-12, 70e-12], order)))
    a_names = [f"a_{e}{bc}" for bc in ("00", "01", "10", "11") for e in "rf"]
    a_sum = dict(zip(a_names, _ordered([1e-10, 2e-10, 3e-10, 1.5e-10, 2.5e-10, 0.5e-10, 1.2e-10, 1.1e-10], order)))
    q = _ordered([-1e-15, -3e-15, -2e-15, -6e-15], order)
    c = tuple(_ordered([1e-15, -3e-15], order))
    res, = sizing._results([(0, sizing.PLACEHOLDER, 1, 0.017)], _measured(0, cin, a_sum, vdd, q, c), vdd)
    assert res.energy_fj == pytest.approx(vdd * 3.0) and res.cin_ff == pytest.approx(2.0 / vdd)
    assert res.delay_ps == pytest.approx(95.0)
    assert res.rise_ps == pytest.approx(max(cin["cin_r10"], cin["cin_r01"]) * 1e12)
    assert res.fall_ps == pytest.approx(max(cin["cin_f10"], cin["cin_f01"]) * 1e12)
    assert res.sum_ps == pytest.approx(300.0)


def _result(s: sizing.Sizing, delay: float, energy: float, drive: int = 1) -> sizing.Result:
    return sizing.Result(s, drive, 0.017, delay, delay, delay * 0.9, energy, 2.0, 200.0)


CANDIDATES = [(sizing.PLACEHOLDER, 100.0, 20.0), (sizing.WHY_FOR, 80.0, 21.0), (sizing.grid()[5], 90.0, 19.0)]


@BOTH
def test_sizing_chooses_the_lowest_pdp(order):
    """sizing.report: the chosen row is the candidate of LEAST power-delay
    product (WHY_FOR: 80 x 21 = 1.68 against 1.71 and 2.00), in whatever
    order the sweep returns them; the grid's span runs from least to
    greatest."""
    results = [_result(*c) for c in _ordered(CANDIDATES, order)]
    drives = [_result(sizing.WHY_FOR, 80.0 + d, 21.0, d) for d in (1, 2, 4)]
    sens = {e: _ordered(results, order) for e in sizing.SENSITIVITY}
    text = sizing.report(results, drives, sens, {1: ("CIN", 0.004, 0.017)})
    chosen = [line for line in text.splitlines() if "(chosen)" in line]
    assert len(chosen) >= 1 and all("| 1.680 (chosen) |" in line for line in chosen), chosen
    assert "PDP 1.680 fJ ns" in text
    assert "Across the grid: delay 80.0 to 100.0 ps, energy 19.00 to 21.00 fJ per edge." in text
    assert f"stays first under {len(sizing.SENSITIVITY)} of {len(sizing.SENSITIVITY)}" in text


@BOTH
def test_sizing_study_takes_its_best_few_by_pdp(order, monkeypatch, tmp_path):
    """sizing.study: the sensitivity reruns take the TOP lowest-PDP
    candidates, and the drives table the lowest, whatever order the
    sweep returns."""
    grid = sizing.grid()
    pdp = {s: 1.0 + ((7 * n) % len(grid)) / 10 for n, s in enumerate(grid)}   # all different
    calls = []

    def fake_run(points, workdir=None, tag="sweep", est=sizing.ESTIMATE):
        calls.append((tag, [p[0] for p in points]))
        out = [_result(s, 100.0 * pdp[s], 10.0, d) for s, d, _ in points]
        return _ordered(out, order)

    monkeypatch.setattr(sizing, "run", fake_run)
    monkeypatch.setattr(sizing, "fo4_load", lambda d=1: ("CIN", 0.004, 0.017))
    sizing.study(tmp_path)
    best = sorted(grid, key=pdp.get)
    top = [s for tag, ss in calls if tag == "sens0" for s in ss]
    assert top == best[:sizing.TOP], top
    drives, = [ss for tag, ss in calls if tag == "drives"]
    assert set(drives) == {best[0]}


# ---- STA ---------------------------------------------------------------------------

def _sta_path(start: str, arrival: float, required: float) -> str:
    slack = required - arrival
    return (f"Startpoint: {start} (input port clocked by vclk)\nEndpoint: cout (output port clocked by vclk)\n"
            f"Path Group: {start}\nPath Type: max\n\n"
            f"   0.003050    0.100000    0.000000    0.600000 ^ {start} (in)\n"
            f"   0.003404    0.057249    0.081544    0.681544 v u0/Y (ovis_csc0_1)\n"
            f"                                    {arrival:.6f}   data arrival time\n\n"
            f"                                   {required:.6f}   data required time\n"
            f"---------------------------------------------------------------------------------------\n"
            f"                                    {slack:.6f}   slack ({'MET' if slack >= 0 else 'VIOLATED'})\n\n\n")


@BOTH
@pytest.mark.parametrize("slacks", [(9.361928, 2.100000), (0.238955, -0.050000)])
def test_sta_path_is_the_least_slack(order, slacks):
    """sta._path: of the paths a report_checks section holds (one per path
    group), the one of LEAST slack, whichever is listed first; a violated
    path among met ones is the one reported."""
    paths = [("a_0", 12.45 - slacks[0]), ("b_0", 12.45 - slacks[1])]
    text = "".join(_sta_path(s, arr, 12.45) for s, arr in _ordered(paths, order))
    p = sta._path(text, "setup", None)
    assert p.startpoint == "b_0" and p.slack_ns == pytest.approx(slacks[1], abs=1e-6), p
    assert p.met == (slacks[1] >= 0)


def _verbose(check: str, unit: str, pins: list[tuple[str, float, float]]) -> str:
    body = ""
    for pin, limit, value in pins:
        slack = limit - value
        body += (f"Pin {pin} ^\n{check}    {limit:.6f}\n{unit}        {value:.6f}\n--------------------\n"
                 f"Slack       {slack:.6f} ({'MET' if slack >= 0 else 'VIOLATED'})\n\n")
    return f"{check}\n\n{body}"


@BOTH
def test_sta_worst_pin_is_the_largest(order):
    """sta._limits: the worst slew, capacitance and fanout are the LARGEST
    of the pins the report lists (the limit-gate tests step the limit from
    them)."""
    text = (_verbose("max slew", "slew", _ordered([("u1/Y", 0.75, 0.235), ("u2/Y", 0.75, 0.480)], order))
            + _verbose("max fanout", "fanout", _ordered([("c0", 5, 1), ("c1", 5, 4)], order))
            + _verbose("max capacitance", "capacitance", _ordered([("u1/Y", 0.025, 0.010),
                                                                   ("u2/Y", 0.025, 0.0238)], order)))
    limits, worst = sta._limits(text)
    assert worst == {"max slew": 0.48, "max fanout": 4.0, "max capacitance": 0.0238}, worst
    assert limits["limits.max_transition_ns"] == [0.75, 0.75]


@pytest.mark.parametrize("listed,flagged,want", [(3, True, 3), (0, True, 1), (0, False, 0), (2, False, 2)])
def test_sta_violations_are_the_larger_count(listed, flagged, want):
    """sta._violations: the pins -violators lists, and at least one where
    the verbose report flags its worst pin (an overshoot below OpenSTA's
    fuzzy tolerance is not listed): the larger of the two."""
    rows = "".join(f"u{k}/Y    0.100000    0.235001   -0.135001 (VIOLATED)\n" for k in range(listed))
    violators = {"max slew": rows}
    verbose = _verbose("max slew", "slew", [("u0/Y", 0.1 if flagged else 0.75, 0.235)])
    got = sta._violations(violators, verbose)
    assert got == {"max slew": want, "max capacitance": 0, "max fanout": 0}, got


# ---- widths: the gate pitch and the width bound ---------------------------------------

def _two_gates(contacted: str) -> tuple[Placement, routing.Grid]:
    """Gates A, B sharing slot 1, which is contacted in row `contacted`
    only; both end slots contacted in both rows."""
    cols = (Column("A", ("VPWR", "x", 1.0), ("VGND", "x", 1.0)), Column("B", ("x", "Y", 1.0), ("x", "Y", 1.0)))
    pl = Placement(cols, {}, frozenset(), 0)
    grid = (("S", 0), ("G", 0), ("S", 1), ("G", 1), ("S", 2))
    ends = {0: "VPWR", 4: "Y"}
    g = routing.Grid(grid, 1, 1, {**ends, **({2: "x"} if contacted == "p" else {})},
                     {0: "VGND", 4: "Y", **({2: "x"} if contacted == "n" else {})}, {1: "A", 3: "B"})
    return pl, g


class _Bigger(_Values):
    """Every rule at minimum, but one (rule, place) instance far larger."""

    def __init__(self, r, name, place, value):
        super().__init__(r, all_min=True)
        self.big = (name, place, value)

    def __call__(self, name, place):
        if (name, place) == self.big[:2]:
            self.used.add((name, place))
            return self.big[2]
        return super().__call__(name, place)


@pytest.mark.parametrize("row", ["p", "n"])
def test_gate_pitch_is_the_largest_need(row):
    """compaction._layout: the pitch of two gates is the LARGEST need of the
    slot between them: a contact in the p row and bare poly in the n row,
    and the other way round, give the contacted pitch (not poly.2's); the
    width bound follows it."""
    pl, g = _two_gates(row)
    L, lic = R.devices["gate_length_um"], R.licon_size
    contacted = R.snap_up(L + 2 * R.rule("licon_space_gate").min + lic)
    bare = L + R.rule("poly_space").min
    assert contacted > bare + 0.05
    xs, lo, hi = _layout(pl, g, frozenset(), R, _Values(R, all_min=True), floor_only=True)
    assert xs[3] - xs[1] == pytest.approx(contacted), (row, xs)
    assert bound(pl, g, R) == R.sites(hi - lo)
    # with the heads and pads counted, a head spacing that outgrows the contact sets the pitch
    head = _Bigger(R, "poly_space", ("head", 1), 1.0)
    xs, _, _ = _layout(pl, g, frozenset(), R, head)
    want = 2 * (lic / 2 + R.rule("poly_enc_licon").min) + 1.0
    assert xs[3] - xs[1] == pytest.approx(R.snap_up(want)), xs


@pytest.mark.parametrize("side", ["left", "right"])
def test_cell_outline_is_the_outermost_shape(side):
    """compaction._layout: each side edge of the cell is the outermost of the
    diffusion, poly head and li1 terms (min on the left, max on the right):
    a head spacing grown on one side moves that edge only, and the
    diffusion term holds it otherwise."""
    pl, g = _two_gates("p")
    plain = _layout(pl, g, frozenset(), R, _Values(R, all_min=True))
    place = ("head", 0) if side == "left" else ("head", len(pl.columns))
    grown = _layout(pl, g, frozenset(), R, _Bigger(R, "poly_space", place, 3.0))
    lic, enc = R.licon_size, R.rule("poly_enc_licon").min
    xs = grown[0]
    if side == "left":
        assert grown[1] == pytest.approx(xs[1] - (lic / 2 + enc) - 1.5) and grown[1] < plain[1]
        assert grown[2] == pytest.approx(plain[2])
    else:
        assert grown[2] == pytest.approx(xs[3] + (lic / 2 + enc) + 1.5) and grown[2] > plain[2]
        assert grown[1] == pytest.approx(plain[1])
    x0 = plain[0][0]
    diffusion = x0 - lic / 2 - R.rule("diff_enc_licon").min - R.rule("diff_space").min / 2
    assert plain[1] == pytest.approx(diffusion)


@pytest.mark.parametrize("wide", ["pullup", "pulldown"])
def test_fingers_follow_the_widest_device(wide):
    """placement.fingers: a stage takes as many fingers as its WIDEST device
    needs, in either network (2 um in the 1.4 um p or 1.0 um n window: two;
    the 0.5 um device in the other network needs one)."""
    big, small = Device("A", 2.0), Device("A", 0.5)
    st = Stage("Y", big if wide == "pullup" else small, small if wide == "pullup" else big)
    assert placement.fingers(st, 1, R) == 2
    lo, hi = R.pitch["pdiff_window_um" if wide == "pullup" else "ndiff_window_um"]
    assert placement.fingers(st, 2, R) == math.ceil(4.0 / (hi - lo) - 1e-9) > 2


# ---- the netlist generator's drives ----------------------------------------------------

def _network(order: str) -> csel.Network:
    """Net n feeds A (fanout 4: x4) and B (fanout 3: x2): 24 fF by the
    estimate, past DOWNSIZE_FF; holding the heavier one at x2 brings it to
    17 fF, holding the lighter one first would leave both smaller."""
    tie = {"C1": "tie1", "CIN": "tie0"}       # levels: no net of their own to size
    d = csel.Instance("u_d", "csc0", {"C0": "i0", "C1": "i1", "CIN": "i2"}, "n")
    a = csel.Instance("u_a", "csc0", {"C0": "n", **tie}, "na")
    b = csel.Instance("u_b", "csc0", {"C0": "n", **tie}, "nb")
    users = [csel.Instance(f"u_{x}{k}", "csc0", {"C0": x, **tie}, f"o_{x}{k}")
             for x, n in (("na", 4), ("nb", 3)) for k in range(n)]
    return csel.Network([d, *_ordered([a, b], order), *users], ["i0", "i1", "i2", *csel.TIES], [])


@BOTH
def test_csel_holds_the_heaviest_user_smaller(order):
    """csel._size: a net past DOWNSIZE_FF holds its HEAVIEST user one drive
    smaller (then the next), whichever user is listed first."""
    net = _network(order)
    users = net.users()
    assert sum(csel.pin_ff(i.cell, p, csel._drive_for(len(users[i.out]))) + csel.WIRE_PIN_FF
               for i, p in users["n"]) > csel.DOWNSIZE_FF
    csel._size(net)
    drives = {i.name: i.drive for i in net.instances}
    assert (drives["u_a"], drives["u_b"]) == (2, 2), drives
    assert net.load("n") <= csel.DOWNSIZE_FF


# ---- the share at relaxed, enclosures, the via census --------------------------------

def _cut_in(outer_boxes) -> tuple[dict, dict]:
    box = kdb.Box(0, 0, 170, 170)
    sides = relaxed._sides(box)
    outer = kdb.Region()
    for b in outer_boxes:
        outer.insert(kdb.Box(*b))
    got = relaxed._enclose(kdb.Polygon(box), list(sides.values()), outer.merged(), 1000)
    return {k: v for k, (v, _) in zip(sides, got)}, sides


@pytest.mark.parametrize("near", ["lower", "upper"])
def test_enclosure_is_the_least_over_the_side(near):
    """relaxed._enclose: a side's enclosure is the LEAST distance to the outer
    layer over the side: li1 running 80 dbu past the cut's right side along
    one half and 130 along the other gives 80, whichever half is nearer."""
    lo, hi = (250, 300) if near == "lower" else (300, 250)
    got, _ = _cut_in([(-80, -60, lo, 85), (-80, 85, hi, 230)])
    assert got["right"] == 80 and got["left"] == 80 and got["bottom"] == 60 and got["top"] == 60, got


@pytest.mark.parametrize("axis", ["vertical", "horizontal"])
def test_end_axis_is_the_one_that_serves_the_cut(axis):
    """relaxed._end_axis: of the two ways to hold a cut's sides to the end
    rule, the one with the FEWEST shortfalls: the end rule goes on the
    axis that has the larger enclosures, whichever that is."""
    big, small = 80, 40
    got = ({"left": small, "right": small, "top": big, "bottom": big} if axis == "vertical"
           else {"left": big, "right": big, "top": small, "bottom": small})
    ends, others = relaxed._end_axis(got, (60, 80), (40, 60))
    want = ("bottom", "top") if axis == "vertical" else ("left", "right")
    assert ends == want and set(others) == {"left", "right", "top", "bottom"} - set(want)


@BOTH
def test_corner_to_corner_is_the_closest_pair(order):
    """relaxed._closest: two edges that face only past a corner are measured
    between their CLOSEST end points, whichever way each edge runs."""
    a = kdb.Edge(0, 0, 0, 100) if order == "as given" else kdb.Edge(0, 100, 0, 0)
    b = kdb.Edge(130, 250, 330, 250) if order == "as given" else kdb.Edge(330, 250, 130, 250)
    p, q = relaxed._closest(a, b)
    assert (p, q) == ((0, 100), (130, 250)), (p, q)
    p, q = relaxed._closest(b, a)
    assert (p, q) == ((130, 250), (0, 100)), (p, q)


@BOTH
def test_plan_finding_names_the_nearest_line(order, tmp_path):
    """rulecheck._xor: a plan difference that touches no plan line is named
    by the NEAREST one, in whatever order the plan lists its lines."""
    from ovis.signoff import rulecheck
    lib_ = gdstk.Library()
    lib_.new_cell("t").add(gdstk.rectangle((0, 0), (1, 1), layer=67, datatype=20))
    lib_.write_gds(tmp_path / "t.gds")
    lay = rulecheck._Layout(tmp_path / "t.gds", R)
    have = kdb.Region(kdb.Box(0, 400, 100, 500))          # 100 above line "near", 400 below line "far"
    lines = _ordered([(300, "near"), (900, "far")], order)
    items = rulecheck._xor(lay, have, kdb.Region(), kdb.Region(kdb.Box(-1000, -1000, 1000, 2000)), lines)
    assert [n for n, _ in items] == ["near"], items


def _tally(tmp_path) -> relaxed._Tally:
    lib_ = gdstk.Library()
    c = lib_.new_cell("t")
    c.add(gdstk.rectangle((0, 0), (1, 1), layer=67, datatype=20))
    lib_.write_gds(tmp_path / "t.gds")
    return relaxed._Tally(relaxed._Layout(tmp_path / "t.gds", "t", R), relaxed.Result("t"))


@BOTH
def test_relaxed_share_counts_against_min_and_relaxed(order, tmp_path):
    """relaxed._Tally and Result.share: a value at or above the rule's
    RELAXED value is at relaxed, one between its minimum and relaxed is
    between, one below the MINIMUM an error; the share is at-relaxed over
    all (3 of 6 here), in either order of measurement."""
    t = _tally(tmp_path)
    lo, hi = t.limits("li1_width")
    assert lo < hi
    for v in _ordered([hi, hi + 10, hi - 5, lo, lo - 5], order):
        t.add("li1_width", "width", v, (0, 0))
    c = t.res.counts["li1_width"]
    assert (c.relaxed, c.between, c.error) == (2, 2, 1)
    t.add("li1_space", "spacing", t.limits("li1_space")[1], (0, 0))
    assert t.res.share == pytest.approx(3 / 6)
    assert sorted(i.level for i in t.res.instances) == ["between", "between", "error"]


@pytest.fixture(scope="module")
def tlef_text():
    from ovis.kit import kit
    return kit().hd_tlef.read_text()


def test_via_overhangs_small_at_the_sides_whichever_the_lef_lists_first(tlef_text, tmp_path):
    """vias.rules: LEF gives a via ENCLOSURE's two overhangs in no set order;
    the smaller is the sides', the larger the ends', so a tech LEF listing
    them the other way gives the same two-cut via."""
    old = "ENCLOSURE BELOW 0.055 0.085 ;"
    assert old in tlef_text
    swapped = tmp_path / "swapped.tlef"
    swapped.write_text(tlef_text.replace(old, "ENCLOSURE BELOW 0.085 0.055 ;")
                       .replace("ENCLOSURE ABOVE 0.055 0.085 ;", "ENCLOSURE ABOVE 0.085 0.055 ;"))
    plain = tmp_path / "plain.tlef"
    plain.write_text(tlef_text)
    a, b = vias.rules(plain), vias.rules(swapped)
    assert a == b and a.enc1 == (0.055, 0.085) and a.enc2 == (0.055, 0.085), (a, b)
    assert vias.via_lef(tmp_path / "a.lef", a).read_text() == vias.via_lef(tmp_path / "b.lef", b).read_text()


@BOTH
def test_via_gate_holds_every_connection_to_two_cuts(order):
    """vias.ViaCount / gate: the least cut count of any connection must be
    two; a one-cut connection beside a three-cut one is caught (unless
    listed), wherever it stands in the census."""
    conns = _ordered([vias.Connection(1.0, 2.0, 1, "n1"), vias.Connection(3.0, 4.0, 3, "n2")], order)
    count = vias.ViaCount(conns, [])
    assert [c.net for c in count.single] == ["n1"] and count.multi == 1
    assert [c.net for c in vias.gate(count, []).unlisted] == ["n1"]
    assert vias.gate(count, [(1.0, 2.0)]).ok


# ---- the pin shape, the LEF reader, the spec read-back ---------------------------------

@BOTH
def test_pin_is_the_largest_li1_piece(order):
    """routing.draw: a net routed in li1 has its LARGEST li1 piece as its pin
    shape (the LEF pin), whichever piece the route lists first."""
    g = routing.Grid((), 1, 1, {}, {}, {})
    pieces = _ordered([routing.Piece("h", 1, 0, 1), routing.Piece("h", 2, 0, 3)], order)
    plan = routing.Plan(g, {"Y": routing.NetRoute("Y", pieces)}, frozenset(), 0, 4)
    cv = Canvas("t", R)
    pins = routing.draw(cv, plan, [0.0, 0.5, 1.0, 1.5], {1: (1.0, 1.17), 2: (2.0, 2.17)}, {}, {})
    (layer, box), = pins["Y"]
    assert layer == "li1" and box == pytest.approx((-0.085, 2.0, 1.585, 2.17)), box


@pytest.mark.parametrize("rect", ["0.410 2.155 0.610 2.885", "0.610 2.885 0.410 2.155"])
def test_lef_rect_reads_least_and_greatest_corner(rect, tmp_path):
    """views.lef_read: a RECT is read as (least x, least y), (greatest x,
    greatest y), whichever corner the file gives first."""
    p = tmp_path / "t.lef"
    p.write_text("VERSION 5.8 ;\nMACRO m\n  CLASS CORE ;\n  PIN A\n    DIRECTION INPUT ;\n    PORT\n"
                 f"      LAYER li1 ;\n        RECT {rect} ;\n    END\n  END A\nEND m\nEND LIBRARY\n")
    shape, = read_lef(p).macros["m"].pins["A"].shapes
    assert shape.points == ((0.41, 2.155), (0.61, 2.885)), shape.points


@pytest.mark.parametrize("want,inside,outside", [(1e-3, 1e-3 + 0.9e-6, 1e-3 + 1.1e-6),
                                                 (1e3, 1e3 + 0.9e-3, 1e3 + 1.1e-3)])
def test_spec_readback_tolerance_is_the_larger_of_one_and_the_value(want, inside, outside):
    """spec.compare: a read-back value agrees within 1e-6 of the larger of 1
    and the spec value: absolute for small values, relative for large, on
    either side."""
    for got, ok in ((inside, True), (outside, False), (2 * want - inside, True), (2 * want - outside, False)):
        msgs = spec_compare({"k": want}, {"src": (("k",), {"k": [got]})})
        assert (msgs == []) == ok, (want, got, msgs)


# ---- the two reductions left over: the compactor's pick and the bench FO4 ------------------

@pytest.mark.parametrize("order", ["big first", "big last"])
def test_compactor_lowers_the_instance_of_greatest_gain_first(order):
    """Of unequal gains the greatest wins, wherever it stands; of equal
    gains the first in the compactor's order; none that narrows: None."""
    from ovis.compaction import greatest_gain
    trials = [("licon_enc", 0.01), ("poly_space", 0.035), ("li1_space", 0.02)]
    if order == "big last":
        trials = [trials[0], trials[2], trials[1]]
    assert greatest_gain(iter(trials)) == (0.035, "poly_space")
    assert greatest_gain(iter([("a", 0.02), ("b", 0.02)])) == (0.02, "a")
    assert greatest_gain(iter([("b", 0.02), ("a", 0.02)])) == (0.02, "b")
    assert greatest_gain(iter([("a", 0.0), ("b", -0.01)])) is None


@pytest.mark.parametrize("rise,fall", [(130.0, 100.0), (100.0, 130.0)])
def test_fo4_is_the_mean_on_the_bench_and_in_the_liberty(rise, fall):
    """The bench's FO4 and the Liberty's take the same mean, neither edge's
    delay: a min or max would give 100 or 130 here."""
    assert ripple.fo4_mean(rise, fall) == pytest.approx(115.0)
    src = __import__("inspect").getsource(ripple.fo4_bench)
    assert 'out["mean"] = fo4_mean(out["rise"], out["fall"])' in src

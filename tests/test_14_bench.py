"""Gate 2b: the independent bench (ovis.bench) re-simulates every Liberty
entry type of every logic cell at every corner, its gates fail just past
their limits and pass just inside, and a table built from the fastest
sensitizing state fails. (The committed reports are re-derived in
tests/test_21_reports.py.)"""
from __future__ import annotations

import ast
import copy
import dataclasses
from pathlib import Path

import pytest

from ovis import library as lib
from ovis.bench import logic
from ovis.bench.check import CAPACITANCE, ENERGY, LEAKAGE, TIME, TIMING, evaluate, judge, probes_for, simulate_cell
from ovis.bench.lookup import value_at
from ovis.characterize import characterize
from ovis.description import parse
from ovis.generator import generate, write_gds
from ovis.signoff import magic
from ovis.signoff.ngspice import corners
from ovis.views.liberty import read_liberty, write_liberty

CASES = Path(__file__).parent / "cases"
BENCH_DIR = Path(lib.__file__).parent / "bench"
# Keys of the Liberty contract that today's views lack; the merge with the
# Liberty work adds them and these findings go away.
CONTRACT_KEYS = {"states", "internal_power", "internal_power states", "capacitance_at"}
TT = "tt_025C_1v80"


def _strip(liberty: dict) -> dict:
    """A copy without the contract's newer keys."""
    bare = copy.deepcopy(liberty)
    for c in bare["cells"].values():
        for arc in c["timing"].values():
            arc.pop("states", None)
        for p in c["pins"].values():
            p.pop("internal_power", None)
            p.pop("capacitance_at", None)
    return bare


@pytest.fixture(scope="module")
def nets(library, run_dir):
    return {b.name: magic.extract_rc(library["gds"], b.name, run_dir / "bench" / "pex" / b.name)
            for _, _, b in lib.logic_cells()}


_RUNS: dict = {}
CELLS = [(cell, b.name) for cell, _, b in lib.logic_cells()]


def _run(nets, run_dir, cell, name, corner):
    """One bench session per logic cell and corner, once per worker: the
    committed Liberty's entries and those of its stripped copy."""
    if (name, corner) not in _RUNS:
        liberty = read_liberty(lib.VIEWS / f"ovis__{corner}.lib")
        extra = probes_for(cell, name, corner, _strip(liberty))
        run = simulate_cell(cell, name, nets[name], corner, liberty, run_dir / "bench" / corner / name, extra=extra)
        _RUNS[(name, corner)] = (cell, liberty, run)
    return _RUNS[(name, corner)]


@pytest.fixture(scope="module")
def runs(nets, run_dir):
    """CS-C0 x1 at tt, the cell the gates below damage."""
    cell = next(c for c, n in CELLS if n == "ovis_csc0_1")
    return {("ovis_csc0_1", TT): _run(nets, run_dir, cell, "ovis_csc0_1", TT)}


def _non_contract(findings):
    return [f for f in findings if f.kind != "missing_key"]


# ---- independence ------------------------------------------------------------

def test_bench_imports_nothing_of_the_characterizer():
    """Only the kit locator, the cell description and the tool runner."""
    allowed = {"ovis.kit", "ovis.description", "ovis.signoff.tools"}
    used = set()
    for f in BENCH_DIR.glob("*.py"):
        for node in ast.walk(ast.parse(f.read_text())):
            if isinstance(node, ast.ImportFrom) and node.level == 0 and node.module.startswith("ovis"):
                used.add(node.module)
            elif isinstance(node, ast.ImportFrom) and node.level > 1:
                # `from ..x import y` reaches out of the bench package
                used.add("." * node.level + (node.module or ""))
            elif isinstance(node, ast.Import):
                used |= {a.name for a in node.names if a.name.startswith("ovis")}
    assert used <= allowed, used - allowed


# ---- the library -------------------------------------------------------------

@pytest.mark.parametrize("corner", corners())
@pytest.mark.parametrize("cell,name", CELLS, ids=[n for _, n in CELLS])
def test_every_entry_of_every_cell(nets, run_dir, cell, name, corner):
    """Every entry type of the cell's committed Liberty at 3 points, and the
    contract's keys each missing from a stripped copy."""
    cell, liberty, run = _run(nets, run_dir, cell, name, corner)
    results, findings = evaluate(cell, name, corner, liberty, run)
    # the Liberty carries every contract key now: no finding of any kind
    assert findings == [], "\n".join(map(str, findings))
    # every input with a toggle that leaves every output still: rise and
    # fall input power at 3 points (the full adder has none: each edge toggles SUM)
    inputs = [r for r in results if r.table.startswith("internal_power ")]
    assert len(inputs) == 6 * sum(1 for p in cell.inputs if logic.still(cell, p)), len(inputs)
    # every arc: 6 tables at 3 points; every pin: rise and fall capacitance
    timing = [r for r in results if r.table in TIMING + ("rise_power", "fall_power")]
    assert len(timing) == 18 * len(liberty["cells"][name]["timing"]) >= 18 * len(cell.inputs), len(timing)
    caps = [r for r in results if r.table.endswith("_capacitance")]
    assert len(caps) == 2 * len(cell.inputs)
    leaks = [r for r in results if r.table == "leakage_power"]
    assert len(leaks) == len(logic.legal_vectors(cell))
    # and the same run against the Liberty without the contract's newer keys:
    # each missing key is one missing_key finding naming it
    found = judge(cell, name, corner, _strip(liberty), run)
    assert _non_contract(found) == [], "\n".join(map(str, _non_contract(found)))
    got = sorted((f.arc, f.table) for f in found)
    lc = liberty["cells"][name]
    want = sorted([(k, "states") for k in lc["timing"]]
                  + [(f"pin {p}", "internal_power") for p in cell.inputs if logic.still(cell, p)]
                  + [(f"pin {p}", "capacitance_at") for p in cell.inputs])
    assert got == want, (got, want)


def test_input_power_is_checked_on_some_cell():
    """The per-cell test checks input power where an input can toggle with
    every output still: some cell of the library must have such an input."""
    assert any(logic.still(cell, p) for cell, _ in CELLS for p in cell.inputs)


def test_wrong_corner_and_sense_are_caught(runs):
    cell, liberty, run = runs[("ovis_csc0_1", TT)]
    bad = copy.deepcopy(liberty)
    bad["operating_conditions"]["voltage"] = 1.7
    found = [f for f in judge(cell, "ovis_csc0_1", TT, bad, run) if f.kind == "corner"]
    assert len(found) == 1 and found[0].table == "voltage", found
    bad = copy.deepcopy(liberty)
    bad["cells"]["ovis_csc0_1"]["timing"]["Y<-C1"]["timing_sense"] = "positive_unate"
    found = _non_contract(judge(cell, "ovis_csc0_1", TT, bad, run))
    kinds = sorted({(f.kind, f.arc) for f in found})
    assert kinds == [("coverage", "Y<-C1")], found


# ---- tolerance gates ---------------------------------------------------------

def _weights(axis: list[float], x: float) -> list[int]:
    """Index values with a share in the lookup at x."""
    if x in axis:
        return [axis.index(x)]
    k = max(i for i in range(len(axis) - 1) if axis[i] <= x)
    return [k, k + 1]


def _set(liberty: dict, name: str, r, target: float) -> dict:
    """A copy whose entry `r` reads `target` at r's point, nothing else moved."""
    bad = copy.deepcopy(liberty)
    c = bad["cells"][name]
    if r.table in ("leakage_power",):
        c["leakage"][r.arc.removeprefix("leakage when ")] = target
    elif r.table.endswith("_capacitance"):
        c["pins"][r.arc.removeprefix("pin ")][r.table] = target
    else:
        group = "power" if r.table.endswith("_power") else "timing"
        t = c[group][r.arc][r.table]
        delta = target - value_at(t, *r.at)
        for i in _weights(t["index_1"], r.at[0]):
            for j in _weights(t["index_2"], r.at[1]):
                t["values"][i][j] += delta
        assert abs(value_at(t, *r.at) - target) < 1e-12
    return bad


def _value_findings(cell, name, corner, liberty, run):
    return [f for f in judge(cell, name, corner, liberty, run) if f.kind != "missing_key"]


def _pick(results, tables, relative: bool, tol):
    """An entry where the relative limit governs (by a margin) or where the floor does."""
    for r in results:
        if r.table in tables and r.simulated is not None:
            rel = tol.rel * abs(r.simulated)
            if (relative and rel > 1.5 * tol.floor) or (not relative and rel < 0.7 * tol.floor):
                return r
    raise AssertionError(f"no entry of {tables} where the {'relative limit' if relative else 'floor'} governs")


GATES = [
    ("timing", TIMING, TIME),
    ("energy", ("rise_power", "fall_power"), ENERGY),
    ("capacitance", ("rise_capacitance", "fall_capacitance"), CAPACITANCE),
    ("leakage", ("leakage_power",), LEAKAGE),
]


@pytest.mark.parametrize("kind,tables,tol", GATES, ids=[g[0] for g in GATES])
def test_relative_limit_fails_just_past_and_passes_just_inside(runs, kind, tables, tol):
    cell, liberty, run = runs[("ovis_csc0_1", TT)]
    results, _ = evaluate(cell, "ovis_csc0_1", TT, liberty, run)
    r = _pick(results, tables, True, tol)
    s = r.simulated
    past, inside = (1.06, 1.04) if tol is TIME else (1.11, 1.09)
    for factor, fails in ((past, True), (2 - past, True), (inside, False), (2 - inside, False)):
        found = _value_findings(cell, "ovis_csc0_1", TT, _set(liberty, "ovis_csc0_1", r, s * factor), run)
        if fails:
            assert len(found) == 1, (factor, found)
            f = found[0]
            assert (f.kind, f.arc, f.table, f.point) == ("value", r.arc, r.table, r.point), f
            assert f.simulated == pytest.approx(s) and f.table_value == pytest.approx(s * factor)
        else:
            assert found == [], (factor, found)


@pytest.mark.parametrize("kind,tables,tol", GATES, ids=[g[0] for g in GATES])
def test_floor_fails_just_past_and_passes_just_inside(runs, kind, tables, tol):
    cell, liberty, run = runs[("ovis_csc0_1", TT)]
    if kind == "capacitance":
        # no real pin is below 0.1 fF: make one, by scaling the charge the
        # bench measured on one pin down to 0.002 fF (output untouched)
        run = copy.deepcopy(run)
        results, _ = evaluate(cell, "ovis_csc0_1", TT, liberty, run)
        r = next(x for x in results if x.table == "rise_capacitance")
        for p, edges in run.edges.items():
            if p.pin == r.arc.removeprefix("pin ") and (p.slew, p.load) == r.at:
                edges[0].charge *= 2e-6 / r.simulated
        liberty = _set(liberty, "ovis_csc0_1", r, 2e-6)
    results, _ = evaluate(cell, "ovis_csc0_1", TT, liberty, run)
    r = _pick(results, tables, False, tol)
    s = r.simulated
    for shift, fails in ((1.2, True), (-1.2, True), (0.8, False), (-0.8, False)):
        found = _value_findings(cell, "ovis_csc0_1", TT,
                                _set(liberty, "ovis_csc0_1", r, s + shift * tol.floor), run)
        if fails:
            assert [(f.arc, f.table, f.point) for f in found] == [(r.arc, r.table, r.point)], (shift, found)
        else:
            assert found == [], (shift, found)
    if kind == "timing":
        assert tol.floor * 1.2 == pytest.approx(0.0024) and tol.floor * 0.8 == pytest.approx(0.0016)


# ---- worst state, not the best -------------------------------------------------

# A small grid keeps this short: four values so the interior point lies
# between two interior ones.
SMALL_SLEWS = (0.0230506, 0.0531329, 0.122474, 0.282311)
SMALL_LOADS = (0.00116639, 0.00272092, 0.0063473, 0.0148068)


@pytest.fixture(scope="module")
def aoi21(run_dir):
    cell = parse(CASES / "aoi21_case.toml")
    built = generate(cell)
    out = run_dir / "aoi21"
    gds = out / "aoi21.gds"
    write_gds([built], gds)
    net = magic.extract_rc(gds, built.name, out / "pex")
    ch = characterize(cell, 1, net, TT, out / "char", slews=SMALL_SLEWS, loads=SMALL_LOADS)
    liberty = read_liberty(write_liberty(out / "views", TT, [ch], {built.name: round(built.width * built.height, 4)}))
    run = simulate_cell(cell, built.name, net, TT, liberty, out / "bench",
                        extra=probes_for(cell, built.name, TT, _strip(liberty)))
    return {"cell": cell, "name": built.name, "net": net, "liberty": liberty, "run": run, "out": out}


def test_aoi21_passes_the_bench(aoi21):
    cell, name = aoi21["cell"], aoi21["name"]
    results, found = evaluate(cell, name, TT, aoi21["liberty"], aoi21["run"])
    assert _non_contract(found) == [], "\n".join(map(str, _non_contract(found)))
    b1 = [r for r in results if r.arc == "Y<-B1"]
    assert b1 and all(len(r.per_state) == 3 for r in b1), b1
    # the states really differ: the fastest B1 rise is far from the slowest
    rise = next(r for r in b1 if r.table == "cell_rise" and r.point.startswith("interior"))
    assert min(rise.per_state.values()) < 0.8 * max(rise.per_state.values()), rise.per_state


def test_table_of_the_fastest_state_fails(aoi21):
    """B1 characterized under its fastest side state only (A1=A2=0, which is
    also the first state found): the bench must reject that table."""
    cell, name = aoi21["cell"], aoi21["name"]
    # the other two B1 states made never-happening only with B1=1, so every pin still toggles
    fast = dataclasses.replace(cell, never=("A1 & !A2 & B1", "!A1 & A2 & B1"))
    assert [s for ss in logic.sensitizing(fast, "B1").values() for s in ss] == [(("A1", 0), ("A2", 0))]
    ch = characterize(fast, 1, aoi21["net"], TT, aoi21["out"] / "char_fast", slews=SMALL_SLEWS, loads=SMALL_LOADS)
    arc = next(a for a in ch.arcs if a.pin == "B1")
    bad = copy.deepcopy(aoi21["liberty"])
    for t in TIMING:
        bad["cells"][name]["timing"]["Y<-B1"][t]["values"] = getattr(arc, t)
    for t in ("rise_power", "fall_power"):
        bad["cells"][name]["power"]["Y<-B1"][t]["values"] = getattr(arc, t)
    found = _non_contract(judge(cell, name, TT, bad, aoi21["run"]))
    assert found and all(f.kind == "value" and f.arc == "Y<-B1" for f in found), found
    failed = {(f.table, f.point.split()[0]) for f in found}
    for point in ("interior", "corner"):
        assert ("cell_rise", point) in failed and ("rise_transition", point) in failed, failed
    # the table sits below the worst state, which the finding quotes
    assert all(f.table_value < f.simulated for f in found if f.table in ("cell_rise", "rise_transition")), found


# ---- thresholds and bad input ------------------------------------------------------

def test_thresholds_come_from_the_liberty(runs, nets, run_dir):
    """A Liberty that says 10%-90% slews is simulated and measured so: its
    20%-80% tables then fail on transitions."""
    cell, liberty, _ = runs[("ovis_csc0_1", TT)]
    other = copy.deepcopy(liberty)
    for e in ("rise", "fall"):
        other["attrs"][f"slew_lower_threshold_pct_{e}"] = "10.0"
        other["attrs"][f"slew_upper_threshold_pct_{e}"] = "90.0"
    run = simulate_cell(cell, "ovis_csc0_1", nets["ovis_csc0_1"], TT, other, run_dir / "bench" / "thresholds")
    found = _non_contract(judge(cell, "ovis_csc0_1", TT, other, run))
    assert {f.table for f in found} >= {"rise_transition", "fall_transition"}, found
    assert all(f.kind == "value" for f in found), found


def test_bad_input_is_one_line(runs, nets, run_dir):
    from ovis.bench.spice import BenchError
    cell, liberty, _ = runs[("ovis_csc0_1", TT)]
    bare = copy.deepcopy(liberty)
    del bare["attrs"]["slew_derate_from_library"]
    cases = [(bare, TT, nets["ovis_csc0_1"], "slew_derate_from_library"),
             (liberty, "typical", nets["ovis_csc0_1"], "corner 'typical'"),
             (liberty, TT, CASES.parent.parent / "cdl" / "ovis_csc0_2.cdl", "no .subckt ovis_csc0_1")]
    for lib_, corner, net, words in cases:
        with pytest.raises(BenchError) as err:
            simulate_cell(cell, "ovis_csc0_1", net, corner, lib_, run_dir / "bench" / "bad")
        assert words in str(err.value) and "\n" not in str(err.value), err.value

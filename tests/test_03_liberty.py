"""Gate 2: Liberty and Verilog from a fresh characterization of the
extracted cell, the vector test at both corners, OpenSTA over the block.
The independent re-simulation of every entry is tests/test_14_bench.py."""
from __future__ import annotations

import copy
import re
from pathlib import Path

import pytest

from ovis import library as lib
from ovis.characterize import LOADS, SLEWS, characterize
from ovis.description import load
from ovis.release import reduced_for
from ovis.signoff import magic
from ovis.signoff.ngspice import corners
from ovis.signoff.sta import time_block
from ovis.signoff.vectors import vector_test
from ovis.views.liberty import compare, read_liberty, write_liberty
from ovis.views.verilog import liberty_delays, read_specify, write_verilog

CASES = Path(__file__).parent / "cases"
CELL = "ovis_csc0_1"


# Every logic cell and drive at every corner is its own test, so the workers
# share the characterization (the full adder's arcs take most of it).
CELLS = [(c, d, b) for c, d, b in lib.logic_cells()]
IDS = [b.name for _, _, b in CELLS]


def _net(library, run_dir, b) -> Path:
    """The cell's R+C extraction, once per worker."""
    path = run_dir / "liberty" / "pex" / b.name / f"{b.name}.rc.spice"
    if not path.exists():
        magic.extract_rc(library["gds"], b.name, run_dir / "liberty" / "pex" / b.name)
    return path


# A cell whose compare ovis/tech/coverage.toml reduces would be
# characterized afresh at the slew rows it names, over every load (its
# decks are one slew row each, the same as the full run's, so those rows
# are the full run's figures to the last digit), and the reduction would
# be a row of FIGURES_NOT_MET.md while it stands (ovis/release.py). Today
# no cell is reduced: every cell runs the whole grid.
CHECK = "fresh-Liberty compare"
FULL = tuple(range(len(SLEWS)))


def _rows(cell) -> tuple[int, ...]:
    cut = reduced_for(CHECK, cell.name)
    return FULL if cut is None else tuple(cut["slew_rows"])


def _restricted(liberty: dict, names, rows) -> dict:
    """The library with only cells `names`, every 2-D table at slew rows
    `rows`, and no templates (their names and indices follow the grid)."""
    out = copy.deepcopy(liberty)
    out["cells"] = {n: c for n, c in out["cells"].items() if n in names}
    out["header"] = {k: v for k, v in out["header"].items() if "_template " not in k}
    out.pop("templates", None)

    def cut(node):
        if isinstance(node, dict):
            if "values" in node and node.get("index_2") and len(node["index_1"]) == len(SLEWS):
                node["index_1"] = [node["index_1"][i] for i in rows]
                node["values"] = [node["values"][i] for i in rows]
            for v in node.values():
                cut(v)
        elif isinstance(node, list):
            for v in node:
                cut(v)
    cut(out["cells"])
    return out


# The fresh characterization of each (cell, corner), kept by the worker that
# made it: the full adder's x1 at both corners also serves the case
# c-fa-delay-halved, in the same xdist group so one worker makes it once.
_FRESH: dict = {}
CASE_GROUP = pytest.mark.xdist_group("fresh_fa_1")


def _fresh(library, run_dir, corner, cell, drive, b) -> tuple[dict, dict, set, tuple]:
    """(committed, fresh, names, rows): the committed Liberty, the fresh
    one of cell `b` at `corner` (with the committed taps), the cells the
    compare looks at and the slew rows characterized."""
    if (b.name, corner) not in _FRESH:
        rows = _rows(cell)
        ch = characterize(cell, drive, _net(library, run_dir, b), corner,
                          run_dir / "liberty" / "char" / corner / b.name, slews=tuple(SLEWS[i] for i in rows))
        committed = read_liberty(lib.VIEWS / f"ovis__{corner}.lib")
        taps = {n: c["area"] for n, c in committed["cells"].items() if not c["timing"]}
        fresh = read_liberty(write_liberty(run_dir / "liberty" / corner / b.name, corner, [ch],
                                           {b.name: round(b.width * b.height, 4)}, taps=taps))
        _FRESH[(b.name, corner)] = (committed, fresh, {b.name} | set(taps), rows)
    return _FRESH[(b.name, corner)]


def _params():
    out = []
    for corner in corners():
        for cell, drive, b in CELLS:
            marks = [CASE_GROUP] if b.name == "ovis_fa_1" else []
            out.append(pytest.param(corner, cell, drive, b, marks=marks, id=f"{b.name}-{corner}"))
    return out


@pytest.mark.parametrize("corner,cell,drive,b", _params())
def test_committed_liberty_matches_fresh(library, run_dir, corner, cell, drive, b):
    """A fresh characterization of the extracted cell gives the committed
    Liberty's entries for it (and the library's header), within the
    compare, over the whole grid of every table."""
    committed, fresh, names, rows = _fresh(library, run_dir, corner, cell, drive, b)
    assert rows == FULL, f"{b.name}: only slew rows {rows} characterized"
    # the fresh grid's axes are the committed grid's at those rows
    for t in committed["templates"].values():
        got = [u for u in fresh["templates"].values() if u["kind"] == t["kind"]
               and bool(u.get("index_2")) == bool(t.get("index_2"))]
        assert got and got[0]["index_1"] == [t["index_1"][i] for i in rows], (t, got)
    problems = compare(_restricted(committed, names, rows), _restricted(fresh, names, range(len(rows))))
    assert problems == [], f"{len(problems)} figures differ: {problems[:5]}"
    assert committed["cells"][b.name]["timing"], "no timing arcs"


def test_no_cell_is_reduced():
    """Every logic cell's compare runs the whole grid (ovis/tech/coverage.toml
    names none), so an entry moved anywhere is seen."""
    assert {c.name: _rows(c) for c, _, _ in CELLS} == {c.name: FULL for c, _, _ in CELLS}


def test_restricted_compare_sees_a_move_at_a_kept_row():
    """A reduction, were one written, is a compare on the rows it keeps: a
    table value 2% off in a kept row fails; one in a row left out is not
    looked at (which is why a reduction owes a row of FIGURES_NOT_MET.md)."""
    committed = read_liberty(lib.VIEWS / "ovis__tt_025C_1v80.lib")
    names, name, kept = {"ovis_fa_1"}, "ovis_fa_1", (0, 3, 6)
    for row, found in ((3, 1), (5, 0)):
        bad = copy.deepcopy(committed)
        bad["cells"][name]["timing"]["COUT<-CIN"]["cell_rise"]["values"][row][4] *= 1.02
        assert len(compare(_restricted(committed, names, kept), _restricted(bad, names, kept))) == found, row
        assert len(compare(_restricted(committed, names, FULL), _restricted(bad, names, FULL))) == 1, row


# ---- the case c-fa-delay-halved ---------------------------------------------------------
CASE = Path(__file__).parent / "fixtures" / "cases" / "c-fa-delay-halved" / "README.md"


def _case_entry() -> dict:
    """The case's entry: cell, output pin, related pin, table, row, column,
    the value committed when the case was filed, and the damaged value."""
    text = CASE.read_text()
    m = re.search(r"cell `(\w+)`, pin `(\w+)`, `timing` group with `related_pin : \"(\w+)\"`, table `(\w+)`", text)
    r = re.search(r"row (\d+) of `index_1` \(input transition ([0-9.]+) ns\), column (\d+) of `index_2` "
                  r"\(load ([0-9.]+) pF\)", text)
    v = re.search(r"committed value ([0-9.]+) ns, damaged value ([0-9.]+) ns", text)
    assert m and r and v, f"{CASE}: entry not found"
    return {"cell": m.group(1), "arc": f"{m.group(2)}<-{m.group(3)}", "table": m.group(4),
            "row": int(r.group(1)), "slew": float(r.group(2)), "col": int(r.group(3)), "load": float(r.group(4)),
            "was": float(v.group(1)), "damaged": float(v.group(2))}


def _halved(liberty: dict, cell: str, arc: str, table: str, i: int, j: int) -> dict:
    out = copy.deepcopy(liberty)
    out["cells"][cell]["timing"][arc][table]["values"][i][j] /= 2
    return out


@CASE_GROUP
@pytest.mark.parametrize("corner,arc,table,i,j", [
    ("tt_025C_1v80", None, None, None, None),                    # the case's own entry
    ("ss_100C_1v60", "SUM<-A when !B&CIN|B&!CIN", "cell_rise", 5, 2),
])
def test_case_fa_delay_halved(library, run_dir, corner, arc, table, i, j):
    """c-fa-delay-halved: the committed Liberty with one entry of ovis_fa_1
    halved, compared with the fresh characterization, fails on that entry
    alone, named by cell, arc and place; the undamaged one passes."""
    e = _case_entry()
    cell, drive, b = next(t for t in CELLS if t[2].name == e["cell"])
    committed, fresh, names, rows = _fresh(library, run_dir, corner, cell, drive, b)
    if arc is None:
        arc, table, i, j = e["arc"], e["table"], e["row"], e["col"]
        t = committed["cells"][e["cell"]]["timing"][arc][table]
        assert (t["index_1"][i], t["index_2"][j]) == (e["slew"], e["load"]), t
        # the entry the case names still holds the value the case quotes (within the compare)
        assert abs(t["values"][i][j] / e["was"] - 1) < 0.01 and e["damaged"] == e["was"] / 2, (t["values"][i][j], e)
    assert arc in committed["cells"][e["cell"]]["timing"], sorted(committed["cells"][e["cell"]]["timing"])
    full = range(len(rows))
    assert compare(_restricted(committed, names, rows), _restricted(fresh, names, full)) == []
    bad = _halved(committed, e["cell"], arc, table, i, j)
    problems = compare(_restricted(bad, names, rows), _restricted(fresh, names, full))
    assert len(problems) == 1 and problems[0].startswith(f"{e['cell']} {arc} {table}[{i}][{j}] "), problems


def test_halved_entry_is_seen_at_every_row_of_every_arc():
    """Whatever entry of the adder is halved (each arc's cell_rise at every
    slew row, each at another load), the compare names exactly it."""
    committed = read_liberty(lib.VIEWS / "ovis__tt_025C_1v80.lib")
    names = {"ovis_fa_1"}
    base = _restricted(committed, names, FULL)
    arcs = sorted(committed["cells"]["ovis_fa_1"]["timing"])
    assert len(arcs) >= 9, arcs
    for k, arc in enumerate(arcs):
        for i in FULL:
            for table in ("cell_rise", "fall_transition"):
                j = (i + k) % len(LOADS)
                got = compare(base, _restricted(_halved(committed, "ovis_fa_1", arc, table, i, j), names, FULL))
                assert len(got) == 1 and got[0].startswith(f"ovis_fa_1 {arc} {table}[{i}][{j}] "), (arc, i, got)


@pytest.mark.parametrize("corner", corners())
@pytest.mark.parametrize("cell,drive,b", CELLS, ids=IDS)
def test_vectors_match_verilog_model(library, run_dir, corner, cell, drive, b):
    """All legal vectors and every transition between them, on the R+C
    extraction, every output against the Verilog model and the function."""
    n = vector_test(cell, drive, _net(library, run_dir, b), lib.VIEWS / "ovis.v", corner,
                    run_dir / "vectors" / corner / b.name)
    legal = len(cell.vectors())
    assert n == legal * (legal - 1) + 1, n


def test_verilog_specify_equals_liberty(run_dir):
    liberty = read_liberty(lib.VIEWS / f"ovis__{lib.VERILOG_CORNER}.lib")
    spec = read_specify(lib.VIEWS / "ovis.v")
    want = liberty_delays(liberty, CELL)
    assert set(spec[CELL]) == {"Y<-C0", "Y<-C1", "Y<-CIN"}, spec
    assert spec[CELL] == want, (spec[CELL], want)
    # and the committed Verilog is what the writer makes from the committed Liberty
    from ovis.description import all_cells
    again = write_verilog(run_dir / "verilog", [c for c in all_cells() if c.kind == "logic"], liberty,
                          taps=[load("fill"), load("tap")])
    assert again.read_text() == (lib.VIEWS / "ovis.v").read_text()


def test_sta_times_the_block(run_dir):
    # constraints from the sign-off spec; no parasitics here (tests/test_15 adds them)
    res = time_block(lib.VIEWS / "ovis__tt_025C_1v80.lib", CASES / "csc0_chain.v", "csc0_chain",
                     run_dir / "sta", corner="tt_025C_1v80")
    cells = [c for _, c in res.path_cells]
    assert cells.count(CELL) >= 20, res.path_cells
    assert res.arrival_ns > 0, res.report

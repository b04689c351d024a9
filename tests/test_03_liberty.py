"""Gate 2: Liberty and Verilog from a fresh characterization of the
extracted cell, the vector test at both corners, OpenSTA over the block.
The independent re-simulation of every entry is tests/test_14_bench.py."""
from __future__ import annotations

import copy
from pathlib import Path

import pytest

from ovis import library as lib
from ovis.characterize import SLEWS, characterize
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


# A cell whose compare ovis/tech/coverage.toml reduces (the full adder: its
# 12 side states x 49 points take 4-7 min a corner) is characterized afresh
# at the slew rows it names, over every load: its decks are one slew row
# each, the same as the full run's, so those rows are the full run's figures
# to the last digit. That reduction is a row of FIGURES_NOT_MET.md while it
# stands (ovis/release.py). Every other cell runs the whole grid.
CHECK = "fresh-Liberty compare"


def _rows(cell) -> tuple[int, ...]:
    cut = reduced_for(CHECK, cell.name)
    return tuple(range(len(SLEWS))) if cut is None else tuple(cut["slew_rows"])


SUB = _rows(load("fa"))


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


@pytest.mark.parametrize("corner", corners())
@pytest.mark.parametrize("cell,drive,b", CELLS, ids=IDS)
def test_committed_liberty_matches_fresh(library, run_dir, corner, cell, drive, b):
    """A fresh characterization of the extracted cell gives the committed
    Liberty's entries for it (and the library's header), within the compare."""
    rows = _rows(cell)
    ch = characterize(cell, drive, _net(library, run_dir, b), corner, run_dir / "liberty" / "char" / corner / b.name,
                      slews=tuple(SLEWS[i] for i in rows))
    committed = read_liberty(lib.VIEWS / f"ovis__{corner}.lib")
    taps = {n: c["area"] for n, c in committed["cells"].items() if not c["timing"]}
    fresh = read_liberty(write_liberty(run_dir / "liberty" / corner / b.name, corner, [ch],
                                       {b.name: round(b.width * b.height, 4)}, taps=taps))
    # the fresh grid's axes are the committed grid's at those rows
    for t in committed["templates"].values():
        got = [u for u in fresh["templates"].values() if u["kind"] == t["kind"]
               and bool(u.get("index_2")) == bool(t.get("index_2"))]
        assert got and got[0]["index_1"] == [t["index_1"][i] for i in rows], (t, got)
    names = {b.name} | set(taps)
    problems = compare(_restricted(committed, names, rows), _restricted(fresh, names, range(len(rows))))
    assert problems == [], f"{len(problems)} figures differ: {problems[:5]}"
    assert committed["cells"][b.name]["timing"], "no timing arcs"


def test_restricted_compare_sees_a_move_at_a_kept_row():
    """The compare on kept rows is a compare: a table value 2% off in a kept
    row fails; one in a row left out is not looked at."""
    committed = read_liberty(lib.VIEWS / "ovis__tt_025C_1v80.lib")
    names, name = {"ovis_fa_1"}, "ovis_fa_1"
    assert SUB != tuple(range(len(SLEWS))) and _rows(load("csc0")) == tuple(range(len(SLEWS)))
    for row, found in ((SUB[1], 1), (1, 0)):
        bad = copy.deepcopy(committed)
        bad["cells"][name]["timing"]["COUT<-CIN"]["cell_rise"]["values"][row][4] *= 1.02
        assert len(compare(_restricted(committed, names, SUB), _restricted(bad, names, SUB))) == found, row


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

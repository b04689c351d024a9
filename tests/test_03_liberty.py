"""Gate 2: Liberty and Verilog from a fresh characterization of the
extracted cell, the vector test at both corners, OpenSTA over the block.
The independent re-simulation of every entry is tests/test_14_bench.py."""
from __future__ import annotations

import copy
from pathlib import Path

import pytest

from ovis import library as lib
from ovis.characterize import characterize
from ovis.description import load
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


@pytest.mark.parametrize("corner", corners())
@pytest.mark.parametrize("cell,drive,b", CELLS, ids=IDS)
def test_committed_liberty_matches_fresh(library, run_dir, corner, cell, drive, b):
    """A fresh characterization of the extracted cell gives the committed
    Liberty's entries for it (and the library's header), within the compare."""
    ch = characterize(cell, drive, _net(library, run_dir, b), corner, run_dir / "liberty" / "char" / corner / b.name)
    committed = read_liberty(lib.VIEWS / f"ovis__{corner}.lib")
    taps = {n: c["area"] for n, c in committed["cells"].items() if not c["timing"]}
    fresh = read_liberty(write_liberty(run_dir / "liberty" / corner / b.name, corner, [ch],
                                       {b.name: round(b.width * b.height, 4)}, taps=taps))
    mine = copy.deepcopy(committed)
    mine["cells"] = {n: c for n, c in committed["cells"].items() if n == b.name or n in taps}
    problems = compare(mine, fresh)
    assert problems == [], f"{len(problems)} figures differ: {problems[:5]}"
    assert committed["cells"][b.name]["timing"], "no timing arcs"


def test_halved_delay_is_caught():
    committed = read_liberty(lib.VIEWS / "ovis__tt_025C_1v80.lib")
    bad = copy.deepcopy(committed)
    arc = bad["cells"][CELL]["timing"]["Y<-CIN"]
    arc["cell_fall"]["values"][3][3] /= 2
    problems = compare(bad, committed)
    assert len(problems) == 1 and "cell_fall[3][3]" in problems[0], problems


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

"""Gate 2: Liberty and Verilog from a fresh characterization of the
extracted cell, the vector test at both corners, OpenSTA over the block.
The independent re-simulation of every entry is tests/test_14_bench.py."""
from __future__ import annotations

import copy
from pathlib import Path

import pytest

from ovis import library as lib
from ovis.description import load
from ovis.signoff.ngspice import corners
from ovis.signoff.sta import time_block
from ovis.signoff.vectors import vector_test
from ovis.views.liberty import compare, read_liberty
from ovis.views.verilog import liberty_delays, read_specify, write_verilog

CASES = Path(__file__).parent / "cases"
CELL = "ovis_csc0_1"


@pytest.fixture(scope="module")
def fresh(library, run_dir):
    """Extraction with R and C, then characterization at every corner."""
    out = run_dir / "liberty"
    libs = lib.characterize_all(library["gds"], out)
    nets = {name: out / "pex" / name / f"{name}.rc.spice" for name in (CELL,)}
    assert all(p.exists() for p in nets.values()), nets
    return {"libs": libs, "nets": nets, "out": out}


@pytest.mark.parametrize("corner", corners())
def test_committed_liberty_matches_fresh(fresh, corner):
    committed = read_liberty(lib.VIEWS / fresh["libs"][corner].name)
    problems = compare(committed, read_liberty(fresh["libs"][corner]))
    assert problems == [], f"{len(problems)} figures differ: {problems[:5]}"
    assert CELL in committed["cells"] and committed["cells"][CELL]["timing"], "no timing arcs"


def test_halved_delay_is_caught(fresh):
    committed = read_liberty(lib.VIEWS / fresh["libs"]["tt_025C_1v80"].name)
    bad = copy.deepcopy(committed)
    arc = bad["cells"][CELL]["timing"]["Y<-CIN"]
    arc["cell_fall"]["values"][3][3] /= 2
    problems = compare(bad, committed)
    assert len(problems) == 1 and "cell_fall[3][3]" in problems[0], problems


@pytest.mark.parametrize("corner", corners())
def test_vectors_match_verilog_model(fresh, run_dir, corner):
    """All legal vectors and every transition between them, on the R+C extraction."""
    n = vector_test(load("csc0"), 1, fresh["nets"][CELL], lib.VIEWS / "ovis.v", corner,
                    run_dir / "vectors" / corner)
    legal = len(load("csc0").vectors())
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

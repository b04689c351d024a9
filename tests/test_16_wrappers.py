"""The tool wrappers refuse what the tools only warn about: Magic fails on
input it snapped to its grid (DRC and both extractions); the KLayout deck
runs with the thread count of the run's budget, read back from its log."""
from __future__ import annotations

import os
import re

import pytest

import damage
from ovis.generator import build, write_gds
from ovis.signoff import klayout_drc, magic
from ovis.signoff.tools import ToolFailed, thread_budget

CELL, TAP = "ovis_csc0_1", "ovis_tap_1"


@pytest.fixture(scope="module")
def base(run_dir):
    gds = run_dir / "wrappers" / "base.gds"
    write_gds([build("csc0", 1), build("tap", 1)], gds)
    return gds


def _shifted(base, run_dir, dx_um):
    """The cell with a legal met1 square added, dx_um from a grid point."""
    return damage.edit(base, CELL, TAP, run_dir / "wrappers" / f"shift_{dx_um}.gds", "ovis_d",
                       add=[("met1", (1.0 + dx_um, 2.5, 1.3 + dx_um, 2.8))])


STEPS = [("drc", lambda g, w: magic.drc(g, "ovis_d", w)),
         ("extract_lvs", lambda g, w: magic.extract_lvs(g, CELL, w)),
         ("extract_rc", lambda g, w: magic.extract_rc(g, CELL, w))]


@pytest.mark.parametrize("step", [s[0] for s in STEPS])
@pytest.mark.parametrize("dx", [0.001, 0.004])
def test_magic_refuses_off_grid_input(base, run_dir, step, dx):
    """A shape 1 or 4 nm off the 0.005 um grid: Magic snaps it and says so in
    its log; the wrapper fails naming the cell and that line."""
    gds = _shifted(base, run_dir, dx)
    fn = dict(STEPS)[step]
    with pytest.raises(ToolFailed) as e:
        fn(gds, run_dir / "wrappers" / f"off_{step}_{dx}")
    msg = str(e.value)
    assert "\n" not in msg, msg
    assert re.search(rf"cell {CELL}: CIF file read warning: Input off lambda grid by \d/5; snapped to grid", msg), msg


@pytest.mark.parametrize("step", [s[0] for s in STEPS])
def test_magic_takes_on_grid_input(base, run_dir, step):
    """The same shape moved by one whole grid step (0.005 um) reads clean."""
    gds = _shifted(base, run_dir, 0.005)
    out = dict(STEPS)[step](gds, run_dir / "wrappers" / f"on_{step}")
    if step == "drc":
        assert out.count == 0, out.summary()
    log = next((run_dir / "wrappers" / f"on_{step}").glob("magic_*.log")).read_text()
    assert magic.off_grid(log) is None and "Reading \"ovis_csc0_1\"." in log


def test_thread_budget(monkeypatch):
    cores = len(os.sched_getaffinity(0))
    monkeypatch.delenv("OVIS_THREADS", raising=False)
    assert thread_budget() == 1
    monkeypatch.setenv("OVIS_THREADS", "2")
    assert thread_budget() == min(2, cores)
    monkeypatch.setenv("OVIS_THREADS", str(cores + 1))
    assert thread_budget() == cores
    monkeypatch.setattr("os.sched_getaffinity", lambda pid: {0, 1})
    monkeypatch.setenv("OVIS_THREADS", "64")
    assert thread_budget() == 2
    for bad in ("0", "two", "-1", "1.5"):
        monkeypatch.setenv("OVIS_THREADS", bad)
        with pytest.raises(ValueError, match=r"^OVIS_THREADS="):
            thread_budget()


@pytest.mark.parametrize("given", [None, "2"])
def test_klayout_deck_uses_the_budget(base, run_dir, monkeypatch, given):
    """The deck's own default is threads(4); its log shows the budget instead."""
    if given is None:
        monkeypatch.delenv("OVIS_THREADS", raising=False)
    else:
        monkeypatch.setenv("OVIS_THREADS", given)
    want = thread_budget()
    work = run_dir / "wrappers" / f"klayout_thr_{given}"
    klayout_drc.drc(base, TAP, work)
    log = (work / "klayout_drc.log").read_text()
    assert re.findall(r"^OVIS_THREADS: (\d+)$", log, re.M) == [str(want)], log[-500:]
    assert want == (1 if given is None else min(2, len(os.sched_getaffinity(0))))

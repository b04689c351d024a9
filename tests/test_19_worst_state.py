"""The characterizer's tables are the entry-wise WORST over every side state
that sensitizes an arc: characterized once with all states, and once per
state (the others made never-happening), on a hand-written o21ai whose B1
arc has three sensitizing states of different strength. A 2x2 grid keeps it
small."""
from __future__ import annotations

import dataclasses
from pathlib import Path

import pytest

from ovis.characterize import characterize, still_states
from ovis.description import Cell

CASES = Path(__file__).parent / "cases"
NET = CASES / "o21ai_stand_in.spice"
SLEWS = (0.0230506, 0.282311)
LOADS = (0.00116639, 0.0148068)
TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power", "fall_power")
CORNER = "tt_025C_1v80"

O21AI = Cell(name="o21ai", kind="logic", doc="stand-in", inputs=("A1", "A2", "B1"), outputs=("Y",),
             functions=(("Y", "!((A1 | A2) & B1)"),))
# B1's sensitizing states, and the never-expressions that leave only one of them.
# (B1=1 under the other states never happens; every pin still toggles.)
ONLY = {"A1&!A2": ("!A1 & A2 & B1", "A1 & A2 & B1"), "!A1&A2": ("A1 & !A2 & B1", "A1 & A2 & B1"),
        "A1&A2": ("A1 & !A2 & B1", "!A1 & A2 & B1")}


@pytest.fixture(scope="module")
def runs(run_dir):
    full = characterize(O21AI, 1, NET, CORNER, run_dir / "worst" / "all", SLEWS, LOADS)
    single = {s: characterize(dataclasses.replace(O21AI, never=never), 1, NET, CORNER,
                              run_dir / "worst" / s.replace("!", "n").replace("&", "_"), SLEWS, LOADS)
              for s, never in ONLY.items()}
    return full, single


def _arc(ch, pin):
    arcs = [a for a in ch.arcs if a.pin == pin]
    assert len(arcs) == 1, arcs
    return arcs[0]


def test_arc_lists_every_state(runs):
    full, _ = runs
    assert _arc(full, "B1").states == [{"A1": 0, "A2": 1}, {"A1": 1, "A2": 0}, {"A1": 1, "A2": 1}]
    assert full.input_power["A1"].states == [{"A2": 0, "B1": 0}, {"A2": 1, "B1": 0}, {"A2": 1, "B1": 1}]
    assert [s for s in still_states(O21AI, "B1")] == [{"A1": 0, "A2": 0}]


@pytest.mark.parametrize("table", TABLES)
def test_table_is_worst_of_states(runs, table):
    full, single = runs
    got = getattr(_arc(full, "B1"), table)
    per = {s: getattr(_arc(ch, "B1"), table) for s, ch in single.items()}
    floor = 0.0005 if "power" not in table else 1e-4
    tol = lambda v: max(0.01 * abs(v), floor)  # noqa: E731 - the compare gate
    apart = 0
    for i in range(len(SLEWS)):
        for j in range(len(LOADS)):
            values = [t[i][j] for t in per.values()]
            worst = max(values)
            # The same bench, but other instances share the transient's time
            # steps: equal within the compare gate (1% or the floor).
            assert abs(got[i][j] - worst) <= tol(worst), (table, i, j, got[i][j], per)
            # Entries where the states lie further apart than three gates:
            # there the min or a single state would fail.
            apart += worst - min(values) > 3 * tol(worst)
    print(table, "entries with states apart:", apart)
    assert apart >= 1, (table, per)

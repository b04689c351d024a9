"""Every cell beside every other cell (and itself), in every orientation a
row allows (R0, MX, MY, R180), with rows sharing rails: both DRC decks and
our rule checks find nothing. Cells differ in their pad heights, lanes and
widths; what they share at their edges (rails, wells, implants, npc) must
join cleanly whatever stands next to them."""
from __future__ import annotations

import pytest

from ovis import arrays
from ovis.generator import write_gds
from ovis.library import cells
from ovis.signoff import klayout_drc, magic, rulecheck

TOP = "ovis_t_pairs"


# a tap at least this often (um), well inside LU.2/LU.3's 15 um
REACH = 10.0


@pytest.fixture(scope="module")
def pairs(run_dir):
    built = [b for _, _, b in cells()]
    tap = next(b for b in built if b.name == "ovis_tap_1")
    seq = arrays.with_taps(arrays.every_pair(built), tap, REACH)
    gds = run_dir / "abut" / "pairs.gds"
    write_gds(built, gds, extra=[arrays.oriented_rows(TOP, seq, 5)])
    return built, seq, gds


def test_sequence_holds_every_ordered_pair(pairs):
    built, seq, _ = pairs
    names = [b.name for b in seq]
    seen = set(zip(names, names[1:]))
    want = {(a.name, b.name) for a in built for b in built}
    assert seen == want, sorted(want - seen)[:5]
    runs, run = [], 0.0
    for b in seq:
        run = 0.0 if b.name == "ovis_tap_1" else run + b.width
        runs.append(run)
    # a tap is inserted before a cell that would take the run past REACH,
    # and the cell before it repeats after it (no pair lost): a run is at
    # most REACH or two of the widest cells, and no point of it is farther
    # than half of it from the taps at its ends
    from ovis.rules import Rules
    widest = max(b.width for b in built)
    assert max(runs) <= max(REACH, 2 * widest) + 1e-9, max(runs)
    assert max(runs) / 2 <= Rules().pitch["tap_distance_um"], max(runs)


@pytest.mark.parametrize("deck", ["magic", "klayout", "rulecheck"])
def test_every_pair_in_every_orientation_is_clean(pairs, run_dir, deck):
    _, _, gds = pairs
    res = {"magic": lambda: magic.drc(gds, TOP, run_dir / "abut" / "magic"),
           "klayout": lambda: klayout_drc.drc(gds, TOP, run_dir / "abut" / "klayout"),
           "rulecheck": lambda: rulecheck.check(gds, TOP)}[deck]()
    assert res.count == 0, res.items[:10]


@pytest.mark.parametrize("dy,errors", [(0.0, 0), (-0.005, 2)])
def test_npc_band_at_the_plan_height(pairs, run_dir, dy, errors):
    """Every logic cell's npc band sits at the one plan height, so abutted
    cells leave no step in it: in place it passes; moved by a grid step it
    fails at both its edges."""
    import klayout.db as kdb
    from ovis.rules import Rules
    r = Rules()
    _, _, gds = pairs
    ly = kdb.Layout()
    ly.read(str(gds))
    shapes = ly.cell("ovis_xgate_2").shapes(ly.layer(*r.layers["npc"]))
    moved = kdb.Region(shapes).moved(0, round(dy * 1000))
    shapes.clear()
    shapes.insert(moved)
    out = run_dir / "abut" / f"npc_{dy}.gds"
    ly.write(str(out))
    res = rulecheck.check_plan(out, "ovis_xgate_2", "logic")
    assert res.count == errors, res.items
    assert all(name.startswith("npc band") for name, _ in res.items), res.items

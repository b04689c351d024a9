"""Issue 6's damages, each caught by the check that must catch it: the
X-gate with C0 and C1 swapped (LVS), the X-gate's shared pull-down node cut
(LVS), a two-stage cell with the wire from stage 1's output to stage 2's
gate cut (LVS), one of two licons on an internal node gone (the contact
audit). Each has its undamaged twin, which passes."""
from __future__ import annotations

from pathlib import Path

import pytest

from conftest import cell_lvs
from ovis import generator
from ovis.description import parse
from ovis.generator import write_gds
from ovis.rules import Rules
from ovis.signoff.audit import audit

import damage

CASES = Path(__file__).parent / "cases"
CDL = Path(__file__).resolve().parents[1] / "cdl"
R = Rules()


@pytest.fixture(scope="module")
def cells(run_dir):
    xgate = generator.build("xgate", 1)
    and2 = generator.generate(parse(CASES / "descriptions" / "and2case.toml"), 1)
    tap = generator.build("tap", 1)
    gds = run_dir / "dmg6" / "cells.gds"
    write_gds([xgate, and2, tap], gds)
    return {"gds": gds, "xgate": xgate, "and2": and2, "tap": tap}



def _internal_n(b):
    """The X-gate's shared pull-down node: its n-row contacts and its route."""
    nets = {n for n in b.notes["n_contacts"].values() if n.startswith("_")}
    assert len(nets) == 1, nets
    net = nets.pop()
    cols = sorted(c for c, n in b.notes["n_contacts"].items() if n == net)
    assert len(cols) == 2, cols
    return net, cols


def test_undamaged_cells_match(cells, run_dir):
    assert cell_lvs(cells["gds"], "ovis_xgate_1", CDL / "ovis_xgate_1.cdl", run_dir / "dmg6" / "x").match
    assert cell_lvs(cells["gds"], "ovis_and2case_1", CASES / "ovis_and2case_1.cdl", run_dir / "dmg6" / "a").match


def test_xgate_with_c0_and_c1_swapped_failscell_lvs(run_dir):
    swapped = generator.generate(parse(CASES / "descriptions" / "xgate_swapped.toml"), 1)
    assert swapped.name == "ovis_xgate_1"
    gds = run_dir / "dmg6" / "swapped.gds"
    write_gds([swapped], gds)
    res = cell_lvs(gds, swapped.name, CDL / "ovis_xgate_1.cdl", run_dir / "dmg6" / "swapped")
    assert not res.match, "LVS matched an X-gate with C0 and C1 swapped"


def test_xgate_shared_node_cut_failscell_lvs(cells, run_dir):
    b = cells["xgate"]
    net, cols = _internal_n(b)
    xs = b.notes["x"]
    # cut the route that joins the node's two contacts, half way between them
    x = R.snap((xs[cols[0]] + xs[cols[1]]) / 2)
    route = b.notes["routes"][net]
    cut = []
    for kind, a, c0, c1, _ in route:
        if kind == "row":
            cut.append(("met1", (x - 0.05, 0.3, x + 0.05, R.pitch["ndiff_window_um"][1] + 0.05)))
        elif kind == "h":
            y0, y1 = b.notes["bands"][a]
            cut.append(("li1", (x - 0.05, y0 - 0.01, x + 0.05, y1 + 0.01)))
    assert cut, f"no route piece joins {net}: {route}"
    gds = damage.edit(cells["gds"], b.name, "ovis_tap_1", run_dir / "dmg6" / "node_cut.gds", "ovis_dn", cut=cut)
    res = cell_lvs(gds, b.name, CDL / "ovis_xgate_1.cdl", run_dir / "dmg6" / "node_cut")
    assert not res.match, "LVS matched an X-gate whose shared pull-down node is cut in two"


def test_two_stage_wire_cut_failscell_lvs(cells, run_dir):
    b = cells["and2"]
    i = b.notes["gates"].index("N")
    col = [c for c, (k, j) in enumerate(b.notes["columns"]) if k == "G"][i]
    x = b.notes["x"][col]
    pad = b.notes["bands"][b.notes["lanes"][0] + 1]
    gds = damage.edit(cells["gds"], b.name, "ovis_tap_1", run_dir / "dmg6" / "wire_cut.gds", "ovis_dw",
                      cut=[("li1", (x - 0.1, pad[0] - 0.01, x + 0.1, pad[1] + 0.01))])
    res = cell_lvs(gds, b.name, CASES / "ovis_and2case_1.cdl", run_dir / "dmg6" / "wire_cut")
    assert not res.match, "LVS matched a two-stage cell whose stage 1 no longer drives stage 2's gate"


def test_one_licon_gone_on_internal_node_is_a_single(cells, run_dir):
    b = cells["xgate"]
    _, cols = _internal_n(b)
    x = b.notes["x"][cols[0]]
    win = R.pitch["ndiff_window_um"]
    before = audit(cells["gds"], b.name)
    assert not before.singles and not before.errors, before.summary()
    gds, removed = damage.remove_cuts(cells["gds"], b.name, "ovis_tap_1", x, win[0], win[1],
                                      run_dir / "dmg6" / "half.gds", "ovis_dh", keep=1)
    assert removed == 1
    a = audit(gds, b.name)
    assert len(a.singles) == 1 and "1 licon" in a.singles[0] and not a.errors, a.summary()

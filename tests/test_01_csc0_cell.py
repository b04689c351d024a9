"""Gate 1: the central cell, CS-C0 x1, and the tap: DRC, LVS, contacts, XOR,
and damaged copies that each check must catch."""
from __future__ import annotations

import pytest

import damage
from conftest import cell_lvs
from ovis.description import load
from ovis.generator import build
from ovis.library import CDL
from ovis.rules import Rules
from ovis.signoff import klayout_drc, magic
from ovis.signoff.audit import audit
from ovis.signoff.xor import cells_equal, equal_kit_cells

CELL = "ovis_csc0_1"


@pytest.fixture(scope="module")
def csc0():
    return build("csc0", 1)


@pytest.fixture(scope="module")
def tap():
    return build("tap", 1)


def test_pitch_is_whole_tracks(csc0, tap):
    r = Rules()
    tracks = r.pitch["height_tracks"]
    assert abs(tracks * r.pitch["track_um"] - r.height) < 1e-9, r.height
    assert abs(r.height - 5.44) < 1e-9
    for b in (csc0, tap):
        assert b.height == r.height, f"{b.name} height {b.height}"
        sites = b.width / r.site
        assert abs(sites - round(sites)) < 1e-9, f"{b.name} width {b.width} is not whole sites"


@pytest.mark.parametrize("top", ["ovis_t_between", "ovis_t_array"])
def test_magic_drc(layouts, run_dir, top):
    res = magic.drc(layouts, top, run_dir / "cell" / f"magic_{top}")
    assert res.count == 0, res.summary()


@pytest.mark.parametrize("top", ["ovis_t_between", "ovis_t_array"])
def test_klayout_drc(layouts, run_dir, top):
    res = klayout_drc.drc(layouts, top, run_dir / "cell" / f"klayout_{top}")
    assert res.count == 0, res.summary()


def test_lvs_csc0(layouts, run_dir):
    res = cell_lvs(layouts, CELL, CDL / f"{CELL}.cdl", run_dir / "cell")
    assert res.match, res.summary()


def test_tap_extracts_to_its_cdl(layouts, run_dir, tap):
    """netgen does not compare cells without devices; check ports and devices directly."""
    net = magic.extract_lvs(layouts, tap.name, run_dir / "cell" / "ext_tap").read_text()
    heads = [l.split() for l in net.splitlines() if l.startswith(".subckt")]
    devices = [l for l in net.splitlines() if l[:1] and l[0] in "XMxm"]
    ref = [l.split() for l in (CDL / f"{tap.name}.cdl").read_text().splitlines() if l.startswith(".subckt")]
    want = list(load("tap").ports)
    assert heads and heads[0][2:] == want and ref[0][2:] == want, f"ports {heads} and {ref}, port order {want}"
    assert devices == [], devices


def test_contact_audit_clean(layouts, csc0, tap):
    for b in (csc0, tap):
        a = audit(layouts, b.name)
        assert a.nodes > 0 and not a.singles and not a.errors, f"{b.name}: {a.summary()}"
        assert not b.singles, b.singles


def test_no_kit_cell_is_equal(layouts, csc0, tap):
    for b in (csc0, tap, build("fill", 1)):
        same = equal_kit_cells(layouts, b.name)
        assert same == [], f"{b.name} equals kit cells {same}"


def test_xor_can_find_equal_cell(layouts):
    assert cells_equal(layouts, CELL, layouts, CELL)
    assert not cells_equal(layouts, CELL, layouts, "ovis_tap_1")


# ------------------------------------------------------------- damaged copies
def _region_x(csc0, row: str, net):
    """The grid column and x of the first contact of `net` in a row."""
    col = min(c for c, n in csc0.notes[f"{row}_contacts"].items() if n == net)
    return col, csc0.notes["x"][col]


def test_damage_spacing_caught_by_both_drcs(layouts, run_dir, csc0):
    pad = csc0.pins["C0"][0][1]
    gds = damage.li1_spacing_cut(layouts, CELL, "ovis_tap_1", pad[0], pad, run_dir / "dmg" / "space.gds", "ovis_d")
    m = magic.drc(gds, "ovis_d", run_dir / "dmg" / "space_magic")
    k = klayout_drc.drc(gds, "ovis_d", run_dir / "dmg" / "space_klayout")
    assert m.count > 0 and any("li.3" in i[0] for i in m.items), m.summary()
    assert k.count > 0 and any("li.3" in i[0] for i in k.items), k.summary()


def _lvs(gds, run_dir, tag):
    return cell_lvs(gds, CELL, CDL / f"{CELL}.cdl", run_dir / "dmg" / tag)


def test_damage_one_of_two_contacts(layouts, run_dir, csc0):
    """One of a node's two licons gone: LVS cannot see it, the audit must."""
    j, x = _region_x(csc0, "n", "Y")
    win = Rules().pitch["ndiff_window_um"]
    gds, removed = damage.remove_cuts(layouts, CELL, "ovis_tap_1", x, win[0], win[1],
                                      run_dir / "dmg" / "half.gds", "ovis_d", keep=1)
    assert removed == 1
    a = audit(gds, CELL)
    assert len(a.singles) == 1 and not a.errors, a.summary()
    assert _lvs(gds, run_dir, "half").match, "LVS should still match with one redundant contact gone"


def test_damage_only_contact(layouts, run_dir, csc0):
    """Every licon of the n-row output node gone: audit and LVS both fail."""
    j, x = _region_x(csc0, "n", "Y")
    win = Rules().pitch["ndiff_window_um"]
    gds, removed = damage.remove_cuts(layouts, CELL, "ovis_tap_1", x, win[0], win[1],
                                      run_dir / "dmg" / "none.gds", "ovis_d")
    assert removed >= 1
    a = audit(gds, CELL)
    assert a.errors, a.summary()
    res = _lvs(gds, run_dir, "none")
    assert not res.match, "LVS matched a cell whose output node lost its contacts"


def test_damage_swapped_inputs(layouts, run_dir):
    gds = damage.swap_labels(layouts, CELL, "ovis_tap_1", "C0", "C1", run_dir / "dmg" / "swap.gds", "ovis_d")
    res = _lvs(gds, run_dir, "swap")
    assert not res.match, "LVS matched with C0 and C1 swapped"


def test_damage_inner_node_cut(layouts, run_dir, csc0):
    # the p row's shared, uncontacted series node: a slot with no contact
    cols = [c for c, (k, _) in enumerate(csc0.notes["columns"]) if k == "S" and c not in csc0.notes["p_contacts"]]
    assert len(cols) == 1, cols
    x = csc0.notes["x"][cols[0]]
    win = Rules().pitch["pdiff_window_um"]
    gds = damage.cut_diff(layouts, CELL, "ovis_tap_1", x, win[0] - 0.1, win[1] + 0.1,
                          run_dir / "dmg" / "cut.gds", "ovis_d")
    res = _lvs(gds, run_dir, "cut")
    assert not res.match, "LVS matched with the series node cut"

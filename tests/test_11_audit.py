"""The contact audit: a landing between two conductors with no cut is an
error, one cut is a single contact; pure crossings and overlaps too small to
hold a cut are neither. Checked on the real cells and on damaged copies,
each just past and just inside its limit."""
from __future__ import annotations

from pathlib import Path

import klayout.db as kdb
import pytest

import damage
from conftest import cell_lvs
from ovis import generator
from ovis.description import parse
from ovis.rules import Rules
from ovis.signoff.audit import audit

CASES = Path(__file__).parent / "cases"
CDL = Path(__file__).resolve().parents[1] / "cdl"
R = Rules()
X1, TAP = "ovis_csc0_1", "ovis_tap_1"


@pytest.fixture(scope="module")
def cells(run_dir):
    """CS-C0 x1, x2, x4 (from the drives case), the tap and the fill in one GDS."""
    desc = parse(CASES / "csc0_drives.toml")
    built = {d: generator.generate(desc, d) for d in (1, 2, 4)}
    tap, fill = generator.build("tap", 1), generator.build("fill", 1)
    gds = run_dir / "audit" / "cells.gds"
    generator.write_gds([*built.values(), tap, fill], gds)
    return {"gds": gds, "built": built, "tap": tap, "fill": fill}


def _drops(gds: Path, cell: str, b) -> list[kdb.Box]:
    """mcons that drop a met1 input trunk onto a gate pad (one each): the
    mcons inside the pad track, not on a rail or over a diffusion row."""
    ly = kdb.Layout()
    ly.read(str(gds))
    c = ly.cell(cell)
    y0, y1 = b.notes["bands"][b.notes["lanes"][0] + 1]
    return [s.bbox() for s in c.shapes(ly.layer(*R.layers["mcon"])).each()
            if y0 * 1000 < s.bbox().center().y < y1 * 1000]


def _pad_trunks(b) -> list[tuple]:
    """(columns) of each met1 trunk over the pads, from the generator's plan."""
    return [cols for net, pieces in b.notes["routes"].items()
            for kind, _, _, _, cols in pieces if kind == "padlane"]


def test_real_cells_have_no_landing_without_cut(cells):
    """No false error on any real cell; the input drops onto the pads (one
    mcon each) are the only single contacts (a met1 trunk over a diffusion
    row lands on each contact with two), and a trunk crossing another net's
    pad crosses it."""
    gds = cells["gds"]
    for name in (X1, "ovis_tap_1", "ovis_fill_1"):
        a = audit(gds, name)
        assert not a.errors and not a.singles, f"{name}: {a.summary()}"
    for d in (2, 4):
        b = cells["built"][d]
        a = audit(gds, b.name)
        drops = _drops(gds, b.name, b)
        assert not a.errors, f"{b.name}: {a.summary()}"
        assert len(a.singles) == len(drops) == sum(len(c) for c in _pad_trunks(b)), \
            f"{b.name}: {len(drops)} drops, {a.summary()}"
        assert all(s.startswith("mcon junction") and s.endswith(": 1 mcon") for s in a.singles), a.singles


# ------------------------------------------------------------ licon on poly
def _pad_window(b, pin="C0"):
    pad = b.pins[pin][0][1]
    return (pad[0], pad[1], pad[2], pad[3])


@pytest.mark.parametrize("keep,singles,errors", [(1, 1, 0), (0, 0, 1)])
def test_poly_licon(cells, run_dir, keep, singles, errors):
    """A gate pad with one of its two licons gone is a single contact; with
    both gone the gate floats: an error."""
    b = cells["built"][1]
    gds, n = damage.remove_shapes(cells["gds"], X1, TAP, "licon1", _pad_window(b),
                                  run_dir / "audit" / f"poly_licon_{keep}.gds", "ovis_d", keep=keep)
    assert n == 2 - keep
    a = audit(gds, X1)
    assert (len(a.singles), len(a.errors)) == (singles, errors), a.summary()
    msgs = a.singles + a.errors
    x = (b.pins["C0"][0][1][0] + b.pins["C0"][0][1][2]) / 2
    assert msgs[0].startswith(f"poly node at ({x:.3f},"), msgs


# ------------------------------------------------------------ rail mcons
@pytest.mark.parametrize("keep,singles,errors", [(2, 0, 0), (1, 1, 0), (0, 0, 1)])
def test_rail_mcons(cells, run_dir, keep, singles, errors):
    """The li1 rail under the met1 VGND rail: two mcons left is clean, one is
    a single contact, none is a landing without a cut."""
    b = cells["built"][1]
    half = R.pitch["li1_rail_width_um"] / 2
    gds, n = damage.remove_shapes(cells["gds"], X1, TAP, "mcon", (0, -half, b.width, half),
                                  run_dir / "audit" / f"rail_{keep}.gds", "ovis_d", keep=keep)
    assert n == round(b.width / R.pitch["rail_mcon_pitch_um"]) - keep
    a = audit(gds, X1)
    assert (len(a.singles), len(a.errors)) == (singles, errors), a.summary()
    msgs = a.singles + a.errors
    if errors:
        assert msgs[0].startswith(f"mcon landing at ({b.width / 2:.3f}, ") and "no mcon" in msgs[0], msgs
    elif singles:
        assert msgs[0] == "mcon junction at (0.230, 0.000): 1 mcon", msgs


# ------------------------------------------------------------ input drops
@pytest.mark.parametrize("d", [2, 4])
def test_every_drop_removed_is_an_error(cells, run_dir, d):
    """Each met1 input trunk drop of x2/x4 removed in turn: an error at that
    landing, except where the trunk runs straight over the pad (a pure
    crossing: a pad inside the trunk's span, not at its ends), which LVS
    catches."""
    b = cells["built"][d]
    name = b.name
    crossings = []
    drops = _drops(cells["gds"], name, b)
    for k, box in enumerate(drops):
        win = tuple(v / 1000 for v in (box.left, box.bottom, box.right, box.top))
        gds, n = damage.remove_shapes(cells["gds"], name, TAP, "mcon", win,
                                      run_dir / "audit" / f"drop{d}_{k}.gds", "ovis_d")
        assert n == 1
        a = audit(gds, name)
        c = box.center()
        if a.errors:
            assert len(a.errors) == 1 and a.errors[0].startswith(
                f"mcon landing at ({c.x / 1000:.3f}, "), a.errors
        else:
            crossings.append((gds, c))
    # the plan says which drops sit inside their trunk's span
    gates = [i for i, (kind, _) in enumerate(b.notes["columns"]) if kind == "G"]
    inner = sum(1 for cols in _pad_trunks(b) for c in cols[1:-1] if c in gates)
    assert len(crossings) == inner, (len(crossings), inner)
    for gds, c in crossings:
        res = cell_lvs(gds, name, CDL / f"{name}.cdl", run_dir / "audit" / f"crossing{d}",
                       ports=parse(CASES / "csc0_drives.toml").ports)
        assert not res.match, f"LVS matched {name} with the drop at {c} gone"
    assert len(drops) == sum(len(c) for c in _pad_trunks(b))


# ------------------------------------------------------------ geometric gates
def _x1_with(cells, run_dir, tag, add):
    gds = damage.edit(cells["gds"], X1, TAP, run_dir / "audit" / f"{tag}.gds", "ovis_d", add=add)
    return audit(gds, X1)


@pytest.mark.parametrize("overlap,errors", [(0.17, 1), (0.165, 0)])
def test_overlap_that_can_hold_a_cut(cells, run_dir, overlap, errors):
    """met1 over the end of a gate pad with no mcon: an overlap of the cut's
    size (0.17) is a landing without a cut; 0.165 cannot hold an mcon."""
    pad = _pad_window(cells["built"][1])
    a = _x1_with(cells, run_dir, f"cap_{overlap}",
                 [("met1", (pad[0] - 0.05, pad[3] - overlap, pad[2] + 0.05, pad[3] + 0.3))])
    assert len(a.errors) == errors, a.summary()
    assert len(a.incidental) == 1 - errors, a.incidental
    if errors:
        x = (pad[0] + pad[2]) / 2
        assert a.errors[0] == (f"mcon landing at ({x:.3f}, {pad[3] - overlap / 2:.3f}): "
                               f"no mcon ({pad[2] - pad[0]:.3f} x {overlap:.3f} um)")


def _strap(y0, y1, vias=()):
    """A met2 strap over the VGND met1 rail of x1, with vias at the given x."""
    s = R.via_size / 2
    return [("met2", (1.20, y0, 1.80, y1))] + [("via", (x - s, -s, x + s, s)) for x in vias]


@pytest.mark.parametrize("vias,singles,errors", [((1.33, 1.65), 0, 0), ((1.33,), 1, 0), ((), 0, 1)])
def test_via_landing(cells, run_dir, vias, singles, errors):
    """A met2 strap ending on the met1 rail (a T): two vias clean, one a
    single contact, none an error."""
    a = _x1_with(cells, run_dir, f"via_{len(vias)}", _strap(-0.2, 1.0, vias))
    assert (len(a.singles), len(a.errors)) == (singles, errors), a.summary()
    if singles:
        assert a.singles[0] == "via junction at (1.330, 0.000): 1 via", a.singles
    if errors:
        assert a.errors[0].startswith("via landing at (1.500, "), a.errors


@pytest.mark.parametrize("beyond,errors", [(0.14, 0), (0.135, 1)])
def test_crossing_needs_to_pass_through(cells, run_dir, beyond, errors):
    """met2 across the met1 rail with no via: a pure crossing when it runs on
    beyond the rail by met2's minimum width (0.14); 0.135 is an end cap on
    the rail, a landing without a cut."""
    rail = R.pitch["rail_width_um"] / 2
    a = _x1_with(cells, run_dir, f"cross_{beyond}", _strap(-rail - beyond, 1.0))
    assert len(a.errors) == errors and not a.singles, a.summary()

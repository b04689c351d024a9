"""Two via1 cuts per met1-met2 connection (ovis/signoff/vias.py).

The router's default met1-met2 via is the two-cut via (its own list of
defaults says so); every connection of the routed block, counted from the
merged GDS, has two cuts or is listed by place and net; a one-cut
connection left by the router gets its second cut where the metal has
room. Gates, each side: a one-cut connection not listed fails and listed
passes; the room for a second cut at the spacing limit and one grid step
inside it; the cut spacing likewise. Synthetic layouts are drawn here with
klayout.db; the block cases damage the routed block's merged GDS and run
both DRCs on the result.
"""
from __future__ import annotations

import functools

from pathlib import Path

import klayout.db as kdb
import pytest

from conftest import BLOCK, BLOCK_TOP as TOP
from ovis.rules import Rules
from ovis.signoff import klayout_drc, magic, vias

pytestmark = BLOCK

STEP = 0.005
class _KitRules:
    """vias.rules(), read on first use: at import a missing kit would be a
    collection error instead of each test failing with `nokit`."""

    def __getattr__(self, name):
        return getattr(_rules(), name)


@functools.cache
def _rules():
    return vias.rules()


R = _KitRules()


# ------------------------------------------------------------ drawing helpers
def _rect(cell, ly, layer, x0, y0, x1, y1):
    cell.shapes(ly.layer(*layer)).insert(kdb.DBox(x0, y0, x1, y1))


def _single(cell, ly, x, y):
    """A one-cut via as the kit's M1M2_PR draws it."""
    h = R.cut / 2
    _rect(cell, ly, vias.CUT, x - h, y - h, x + h, y + h)
    _rect(cell, ly, vias.MET1[0], x - h - R.enc1[1], y - h - R.enc1[0], x + h + R.enc1[1], y + h + R.enc1[0])
    _rect(cell, ly, vias.MET2[0], x - h - R.enc2[0], y - h - R.enc2[1], x + h + R.enc2[0], y + h + R.enc2[1])


def _layout():
    ly = kdb.Layout()
    ly.dbu = 0.001
    return ly, ly.create_cell("t")


def _synthetic(path: Path) -> Path:
    """A: two cuts; B: one cut with room; C: one cut boxed in by another
    net's met1 at 0.14 from its landing."""
    ly, top = _layout()
    x, y = 2.0, 2.0
    for dy in (-R.pitch / 2, R.pitch / 2):
        _rect(top, ly, vias.CUT, x - 0.075, y + dy - 0.075, x + 0.075, y + dy + 0.075)
    _rect(top, ly, vias.MET1[0], x - 0.13, y - 0.32, x + 0.13, y + 0.32)
    _rect(top, ly, vias.MET2[0], x - 0.13, y - 0.32, x + 0.13, y + 0.32)
    _single(top, ly, 6.0, 2.0)
    x = 10.0
    _single(top, ly, x, y)
    for x0, y0, x1, y1 in ((-1, 0.27, 1, 0.41), (-1, -0.41, 1, -0.27), (-0.44, -0.27, -0.30, 0.27),
                           (0.30, -0.27, 0.44, 0.27)):
        _rect(top, ly, vias.MET1[0], x + x0, y + y0, x + x1, y + y1)
    path.parent.mkdir(parents=True, exist_ok=True)
    ly.write(str(path))
    return path


# ------------------------------------------------------------ rules and the via
def test_lef_rules_match_the_rule_table():
    """The via rules read from the kit's tech LEF are the rule table's minima."""
    t = Rules()
    got = {"via_size": R.cut, "via_space": R.space, "met1_enc_via": R.enc1[0], "met1_enc_via_end": R.enc1[1],
           "met2_enc_via": R.enc2[0], "met2_enc_via_end": R.enc2[1], "met1_space": R.met1_space,
           "met1_width": R.met1_width, "met2_width": R.met2_width}
    assert got == {k: t.rule(k).min for k in got}, got


def test_two_cut_via_geometry(tmp_path):
    """Two cuts one pitch apart along met2; each enclosed by the side and end
    enclosures; the DEF entry is the LEF's in DEF units."""
    text = vias.via_lef(tmp_path / "v.lef").read_text()
    rects = [tuple(float(v) for v in l.split()[1:5]) for l in text.splitlines() if l.strip().startswith("RECT")]
    cuts, m1, m2 = rects[:2], rects[2], rects[3]
    assert cuts[1][1] - cuts[0][3] == pytest.approx(R.space) and cuts[0][0] == cuts[1][0]
    for metal, (side, end) in ((m1, R.enc1), (m2, R.enc2)):
        for c in cuts:
            assert c[0] - metal[0] == pytest.approx(side) and metal[2] - c[2] == pytest.approx(side)
        assert cuts[0][1] - metal[1] == pytest.approx(end) and metal[3] - cuts[1][3] == pytest.approx(end)
    d = vias.def_via(1000)
    assert d.count("+ RECT") == 4 and "( -75 -235 ) ( 75 -85 )" in d and "( -130 -320 ) ( 130 320 )" in d


# ------------------------------------------------------------ the gate, synthetic
def test_gate_single_cut_not_listed_fails(tmp_path):
    c = vias.count(_synthetic(tmp_path / "s.gds"), "t")
    assert [(k.x, k.y, k.cuts) for k in c.connections] == [(2.0, 2.0, 2), (6.0, 2.0, 1), (10.0, 2.0, 1)]
    g = vias.gate(c, [(6.0, 2.0)])
    assert not g.ok and [(u.x, u.y) for u in g.unlisted] == [(10.0, 2.0)], g.summary()
    assert "(10.000, 2.000)" in g.summary()
    g = vias.gate(c, [(6.0, 2.0), (10.0, 2.0)])
    assert g.ok, g.summary()
    # a listed place one grid step off names no connection
    g = vias.gate(c, [(6.0, 2.0), (10.0 + STEP, 2.0)])
    assert not g.ok and g.stale == [(10.0 + STEP, 2.0)]


def test_second_cut_added_where_there_is_room(tmp_path):
    d = vias.double(_synthetic(tmp_path / "s.gds"), "t", None, tmp_path / "d.gds")
    assert [(a.x, a.y) for a in d.added] == [(6.0, 2.0)]
    assert [(c.x, c.y) for c, _ in d.no_room] == [(10.0, 2.0)] and "met1" in d.no_room[0][1]
    assert sorted((k.x, k.cuts) for k in d.after.connections) == [(2.0, 2), (6.0, 2), (10.0, 1)]
    g = vias.gate(d.after, d.listed)
    assert g.ok, g.summary()
    assert not vias.gate(d.after, []).ok
    # the added cut: one pitch above the first, both enclosed by the patches
    ly = kdb.Layout()
    ly.read(str(d.gds))
    cell = ly.cell("t")
    cuts = sorted(p.bbox().to_dtype(ly.dbu).center().y for p in
                  kdb.Region(cell.begin_shapes_rec(ly.find_layer(*vias.CUT))).each()
                  if abs(p.bbox().to_dtype(ly.dbu).center().x - 6.0) < 1e-6)
    assert cuts == pytest.approx([2.0, 2.0 + R.pitch])


def _room_case(tmp_path, name: str, layer, gap: float):
    """One cut, and another net's shape `gap` above where the upward
    second cut's patch (or the cut itself) would end."""
    ly, top = _layout()
    _single(top, ly, 0.0, 0.0)
    h = R.cut / 2
    top_cut = R.pitch + h
    if layer == vias.CUT:
        y0 = top_cut + gap
        _rect(top, ly, vias.CUT, -h, y0, h, y0 + R.cut)
    else:
        end = R.enc1[1] if layer == vias.MET1[0] else R.enc2[1]
        y0 = top_cut + end + gap
        _rect(top, ly, layer, -1.0, y0, 1.0, y0 + 0.14)
    path = tmp_path / f"{name}.gds"
    ly.write(str(path))
    ly2 = kdb.Layout()
    ly2.read(str(path))
    cell = ly2.cell("t")
    regs = [vias._region(ly2, cell, l) for l in (vias.CUT, vias.MET1, vias.MET2)]
    cut = next(regs[0].each()).bbox()
    return vias._try(ly2, cut, 0, round(R.pitch / ly2.dbu), *regs, R)


@pytest.mark.parametrize("what,layer,key", [("met1", vias.MET1[0], "met1_space"),
                                            ("met2", vias.MET2[0], "met2_space"),
                                            ("cut", vias.CUT, "space")])
def test_room_gate_each_side(tmp_path, what, layer, key):
    """Another net at exactly the spacing limit leaves room; one grid step
    closer does not, and the reason names the rule."""
    limit = getattr(R, key)
    ok = _room_case(tmp_path, f"{what}_in", layer, limit)
    assert not isinstance(ok, str), ok
    bad = _room_case(tmp_path, f"{what}_past", layer, round(limit - STEP, 3))
    assert isinstance(bad, str) and bad.startswith(what) and "spacing" in bad, bad


def _notch_case(tmp_path, gap: float):
    """One cut whose landing met1 carries (same net) a bar `gap` above where
    the upward second cut's met1 patch would end, joined to the landing by a
    stub and a riser clear of the patch: the patch would leave a notch."""
    ly, top = _layout()
    _single(top, ly, 0.0, 0.0)
    h = R.cut / 2
    patch_top = R.pitch + h + R.enc1[1]
    riser = (0.30, 0.44)
    _rect(top, ly, vias.MET1[0], h, -0.13, riser[1], 0.13)                  # stub from the landing
    _rect(top, ly, vias.MET1[0], riser[0], -0.13, riser[1], patch_top + gap + 0.14)
    _rect(top, ly, vias.MET1[0], -1.0, patch_top + gap, riser[1], patch_top + gap + 0.14)
    path = tmp_path / f"notch_{gap}.gds"
    ly.write(str(path))
    ly2 = kdb.Layout()
    ly2.read(str(path))
    cell = ly2.cell("t")
    regs = [vias._region(ly2, cell, l) for l in (vias.CUT, vias.MET1, vias.MET2)]
    cut = next(regs[0].each()).bbox()
    return vias._try(ly2, cut, 0, round(R.pitch / ly2.dbu), *regs, R)


def test_notch_gate_each_side(tmp_path):
    """The same net's own metal at exactly the spacing limit from the patch
    leaves room; one grid step closer is a notch and is refused."""
    ok = _notch_case(tmp_path, R.met1_space)
    assert not isinstance(ok, str), ok
    bad = _notch_case(tmp_path, round(R.met1_space - STEP, 3))
    assert bad == "met1 notch", bad


# ------------------------------------------------------------ the routed block
def test_router_took_the_two_cut_via(block):
    pnr, _, _ = block
    assert vias.VIA_NAME in pnr.default_vias, pnr.default_vias
    text = pnr.def_file.read_text()
    assert f"- {vias.VIA_NAME}" in text and f") {vias.VIA_NAME}" in text


def test_block_connections_two_cut_or_listed(block):
    pnr, merged, work = block
    d = merged.vias
    assert d is not None and d.gds == merged.gds
    fresh = vias.count(merged.gds, TOP, pnr.def_file)
    g = vias.gate(fresh, d.listed)
    assert g.ok, g.summary()
    assert not g.stale, g.stale
    assert fresh.multi >= 0.9 * len(fresh.connections), g.summary()
    assert all(c.net != "?" for c in fresh.connections), [c for c in fresh.connections if c.net == "?"][:5]
    (work / "vias.md").write_text(vias.report(TOP, d, g))
    # the README's census of the routed block (its single-item table) is this run's
    from readme_figures import figures
    total, two, one = (int(x) for x in figures(r"the routed add48: (\d+), of which (\d+) have two cuts and (\d+) have one, all listed"))
    assert (total, two, one) == (len(fresh.connections), fresh.multi, len(fresh.single)), \
        f"README: {total}/{two}/{one}; the run: {len(fresh.connections)}/{fresh.multi}/{len(fresh.single)}"
    print(f"\n{g.summary()}; router's two-cut {d.before.multi}, second cuts added {len(d.added)}, "
          f"listed {len(d.no_room)}: {[c.place() + ' ' + why for c, why in d.no_room][:10]}")


def _damage(merged_gds: Path, out: Path, how: str, count: int) -> list[tuple[float, float]]:
    """Turn `count` two-cut vias of the routed block into one-cut ones:
    'cut' drops one cut and keeps the metal, 'via' swaps the whole via for
    a kit-style one-cut via. Returns the places (the remaining cut's centre)."""
    ly = kdb.Layout()
    ly.read(str(merged_gds))
    top = ly.cell(TOP)
    via = ly.cell(f"VIA_{vias.VIA_NAME}")
    assert via is not None, "no two-cut via cell in the merged GDS"
    insts = sorted((i for i in top.each_inst() if i.cell_index == via.cell_index()),
                   key=lambda i: (i.dcplx_trans.disp.y, i.dcplx_trans.disp.x))
    assert len(insts) >= 3 * count, len(insts)
    chosen = insts[len(insts) // 3: len(insts) // 3 + 3 * count: 3]
    places = []
    if how == "cut":
        one = ly.create_cell("ovis_t_one_cut_left")
        for layer in (vias.CUT, vias.MET1[0], vias.MET2[0]):
            li = ly.find_layer(*layer)
            src = via.shapes(li)
            if layer == vias.CUT:
                lowest = min((s.dbox for s in src.each()), key=lambda b: b.bottom)
                one.shapes(li).insert(lowest)
            else:
                one.shapes(li).insert(src)
        for inst in chosen:
            inst.cell_index = one.cell_index()
            d = inst.dcplx_trans.disp
            places.append((round(d.x, 4), round(d.y - R.pitch / 2, 4)))
    else:
        one = ly.create_cell("ovis_t_kit_via")
        h = R.cut / 2
        for layer, bx in ((vias.CUT, (-h, -h, h, h)),
                          (vias.MET1[0], (-h - R.enc1[1], -h - R.enc1[0], h + R.enc1[1], h + R.enc1[0])),
                          (vias.MET2[0], (-h - R.enc2[0], -h - R.enc2[1], h + R.enc2[0], h + R.enc2[1]))):
            one.shapes(ly.layer(*layer)).insert(kdb.DBox(*bx))
        for inst in chosen:
            inst.cell_index = one.cell_index()
            d = inst.dcplx_trans.disp
            places.append((round(d.x, 4), round(d.y, 4)))
    ly.write(str(out))
    return places


def test_block_unlisted_single_fails(block, run_dir):
    """One cut dropped from one of the router's two-cut vias (metal kept):
    the gate fails naming that place; listed, it passes."""
    pnr, merged, _ = block
    out = run_dir / "vias" / "one_cut_dropped.gds"
    out.parent.mkdir(parents=True, exist_ok=True)
    (place,) = _damage(merged.gds, out, "cut", 1)
    c = vias.count(out, TOP, pnr.def_file)
    listed = merged.vias.listed
    g = vias.gate(c, listed)
    assert not g.ok and [(u.x, u.y) for u in g.unlisted] == [place], g.summary()
    assert vias.gate(c, listed + [place]).ok


def test_block_second_cuts_added_and_drc_clean(block, run_dir):
    """Three of the router's two-cut vias swapped for kit-style one-cut vias
    (whose landings can themselves break a rule next to the router's metal):
    the second-cut step adds a cut to each one with room and lists the rest;
    the result passes the gate, and neither DRC finds anything in it that it
    did not find in the swapped layout."""
    from ovis.signoff.merge import pins_to_drawing
    pnr, merged, _ = block
    work = run_dir / "vias" / "swapped"
    work.mkdir(parents=True, exist_ok=True)
    damaged = work / f"{TOP}.gds"
    places = _damage(merged.gds, damaged, "via", 3)
    before = vias.count(damaged, TOP, pnr.def_file)
    assert len(before.single) == len(merged.vias.after.single) + 3
    d = vias.double(damaged, TOP, pnr.def_file, work / f"{TOP}.doubled.gds")
    assert {(a.x, a.y) for a in d.added} & set(places), (places, d.added, d.no_room)
    g = vias.gate(d.after, d.listed)
    assert g.ok, g.summary()
    found = {}
    for name, gds in (("swapped", damaged), ("doubled", d.gds)):
        drc_gds = pins_to_drawing(gds, TOP, work / f"{name}.drc.gds")
        k = klayout_drc.drc(drc_gds, TOP, work / f"klayout_{name}")
        m = magic.drc(gds, TOP, work / f"magic_{name}")
        found[name] = ({(r, tuple(round(v, 3) for v in b)) for r, b in k.items},
                       {(r, tuple(round(v, 3) for v in b)) for r, b in m.items}, k, m)
    for tool, i in (("klayout", 0), ("magic", 1)):
        new = found["doubled"][i] - found["swapped"][i]
        assert not new, f"{tool}: the second cuts added {sorted(new)[:5]}"
    print(f"\nswapped {places}: added {[a.place() for a in d.added]}, "
          f"listed {[c.place() + ' ' + w for c, w in d.no_room]}; DRC markers in the swapped layout "
          f"{found['swapped'][2].count} (KLayout) / {found['swapped'][3].count} (Magic), none new")

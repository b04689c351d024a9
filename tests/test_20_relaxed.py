"""The relaxed-rule measure (ovis.signoff.relaxed): hand-drawn layouts put one
rule instance of each kind (spacing, separation, width, enclosure, extension,
area) exactly at relaxed, one grid step below it, exactly at the kit minimum
and one step below that; each lands in its class with its value and place.
Then the real CS-C0 x1: every instance counted, none below the minimum, the
same answer at another database unit."""
from __future__ import annotations

import gdstk
import klayout.db as kdb
import pytest

from ovis.generator import build, write_gds
from ovis.rules import Rules
from ovis.signoff.relaxed import BETWEEN, ERROR, RelaxedError, measure, report

R = Rules()
STEP = 0.005            # the manufacturing grid
CUT = 0.17              # licon and mcon size


def _gds(path, shapes, precision=1e-9):
    """A one-cell GDS `t` from (layer name, box in um) pairs."""
    cell = gdstk.Cell("t")
    for layer, (x0, y0, x1, y1) in shapes:
        lay, dt = R.layers[layer]
        cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=lay, datatype=dt))
    lib = gdstk.Library("t", unit=1e-6, precision=precision)
    lib.add(cell)
    path.parent.mkdir(parents=True, exist_ok=True)
    lib.write_gds(path)
    return path


def _levels(rule):
    """(value, class or None for at relaxed) at relaxed, one step below, at min, one step below min."""
    lo, hi = R.rule(rule).min, R.rule(rule).relaxed
    assert lo < hi, f"{rule}: relaxed {hi} is not above min {lo}"
    return [(hi, None), (round(hi - STEP, 3), BETWEEN), (lo, BETWEEN), (round(lo - STEP, 3), ERROR)]


def _case(rule):
    return [pytest.param(rule, val, level, id=f"{rule}-{val}") for val, level in _levels(rule)]


def _check(res, rule, total, value, level, place):
    c = res.counts[rule]
    assert c.total == total, (rule, c)
    listed = res.of(rule)
    if level is None:
        assert c.relaxed == total and listed == [], listed
        return
    assert len(listed) == 1, listed
    i = listed[0]
    assert i.level == level and i.value == pytest.approx(value, abs=1e-9), i
    assert (i.x, i.y) == pytest.approx(place, abs=1e-6), i
    assert (c.between, c.error) == ((1, 0) if level == BETWEEN else (0, 1)), c
    assert (i in res.errors) == (level == ERROR) and (i in res.between) == (level == BETWEEN)


# ------------------------------------------------------------ spacing
SPACING = [p for r in ("li1_space", "licon_space_gate") for p in _case(r)]


@pytest.mark.parametrize("rule,g,level", SPACING)
def test_spacing(run_dir, rule, g, level):
    if rule == "li1_space":
        shapes = [("li1", (0, 0, 0.5, 1.0)), ("li1", (0.5 + g, 0, 1.0 + g, 1.0))]
        place = (0.5 + g / 2, 0.5)
    else:
        # a diffusion licon g left of a gate (licon.11)
        shapes = [("diff", (0, 0, 1.5, 1.0)), ("poly", (0.6, -0.2, 0.75, 1.2)),
                  ("licon1", (0.6 - g - CUT, 0.4, 0.6 - g, 0.4 + CUT))]
        place = (0.6 - g / 2, 0.4 + CUT / 2)
    res = measure(_gds(run_dir / "rx" / f"{rule}_{g}.gds", shapes), "t")
    _check(res, rule, 1, g, level, place)


@pytest.mark.parametrize("dx,dy,level", [(0.12, 0.16, None), (0.105, 0.14, BETWEEN), (0.09, 0.12, ERROR)])
def test_spacing_corner_to_corner(run_dir, dx, dy, level):
    """Two li1 boxes that face only across a corner: one instance, measured
    corner to corner (0.20, 0.175, 0.15 um)."""
    assert (R.rule("li1_space").min, R.rule("li1_space").relaxed) == (0.17, 0.20)
    shapes = [("li1", (0, 0, 0.5, 0.5)), ("li1", (0.5 + dx, 0.5 + dy, 1.0 + dx, 1.0 + dy))]
    res = measure(_gds(run_dir / "rx" / f"corner_{dx}.gds", shapes), "t")
    d = round((dx ** 2 + dy ** 2) ** 0.5, 6)
    _check(res, "li1_space", 1, d, level, (0.5 + dx / 2, 0.5 + dy / 2))


# ------------------------------------------------------------ width
WIDTH = [p for r in ("met1_width", "li1_width") for p in _case(r)]


@pytest.mark.parametrize("rule,w,level", WIDTH)
def test_width(run_dir, rule, w, level):
    layer = rule.split("_")[0]
    res = measure(_gds(run_dir / "rx" / f"{rule}_{w}.gds", [(layer, (0.2, 0.1, 0.2 + w, 1.1))]), "t")
    _check(res, rule, 1, w, level, (0.2 + w / 2, 0.6))


def test_gate_length_is_no_poly_width(run_dir):
    """A gate line is the device length: no poly_width instance; its head is one."""
    shapes = [("diff", (0, 0, 1.0, 0.5)), ("poly", (0.425, -0.15, 0.575, 1.2)), ("poly", (0.35, 1.2, 0.65, 1.8))]
    res = measure(_gds(run_dir / "rx" / "gate_line.gds", shapes), "t")
    assert res.counts["poly_width"].total == 1 and res.of("poly_width") == [], res.counts["poly_width"]
    shapes[1] = ("poly", (0.43, -0.15, 0.575, 1.2))         # a 0.145 gate line is still below the kit minimum
    res = measure(_gds(run_dir / "rx" / "gate_line_thin.gds", shapes), "t")
    assert [(i.value, i.level) for i in res.of("poly_width")] == [(0.145, ERROR)], res.of("poly_width")


# ------------------------------------------------------------ enclosure
def _mcon_case(rule, side, e):
    """An mcon at the origin in met1: ends (bottom, top) at the end rule's
    relaxed value, sides at the plain rule's, the tested side moved to e.
    The sides (0.05) fall short of the end minimum (0.06), so y stays the
    end axis whatever e is."""
    end, plain = R.rule("met1_enc_mcon_end").relaxed, R.rule("met1_enc_mcon").relaxed
    enc = dict(left=plain, right=plain, bottom=end, top=end)
    enc[side] = e
    shapes = [("mcon", (0, 0, CUT, CUT)), ("met1", (-enc["left"], -enc["bottom"], CUT + enc["right"], CUT + enc["top"]))]
    place = {"left": (-e / 2, CUT / 2), "right": (CUT + e / 2, CUT / 2),
             "bottom": (CUT / 2, -e / 2), "top": (CUT / 2, CUT + e / 2)}[side]
    return shapes, place


ENCLOSURE = [pytest.param(rule, side, val, level, id=f"{rule}-{side}-{val}")
             for rule, sides in (("met1_enc_mcon_end", ("bottom", "top")), ("met1_enc_mcon", ("left", "right")),
                                 ("implant_enc_diff", ("left", "top")))
             for side in sides for val, level in _levels(rule)]


@pytest.mark.parametrize("rule,side,e,level", ENCLOSURE)
def test_enclosure(run_dir, rule, side, e, level):
    if rule == "implant_enc_diff":
        enc = dict(left=0.3, right=0.3, bottom=0.3, top=0.3)
        enc[side] = e
        shapes = [("diff", (0, 0, 1.0, 0.5)), ("nsdm", (-enc["left"], -enc["bottom"], 1.0 + enc["right"], 0.5 + enc["top"]))]
        place = {"left": (-e / 2, 0.25), "top": (0.5, 0.5 + e / 2)}[side]
        total = 4
    else:
        shapes, place = _mcon_case(rule, side, e)
        total = 2
    res = measure(_gds(run_dir / "rx" / f"{rule}_{side}_{e}.gds", shapes), "t")
    _check(res, rule, total, e, level, place)
    other = "met1_enc_mcon" if rule == "met1_enc_mcon_end" else "met1_enc_mcon_end"
    if rule != "implant_enc_diff":
        assert res.counts[other].total == 2 and res.of(other) == [], res.of(other)


def test_cut_outside_its_enclosure(run_dir):
    """An mcon 0.01 out of its met1 on the right: that side alone is an error
    of -0.01; a licon whose li1 falls 0.01 short on a side: an li.5 error of
    -0.01; a poly licon with no npc at all: all four sides -0.17."""
    def enclosure_errors(name, shapes):
        res = measure(_gds(run_dir / "rx" / f"{name}.gds", shapes), "t")
        return sorted((i.rule, i.value, i.x, i.y) for i in res.errors if i.kind == "enclosure")

    met1 = ("met1", (-0.05, -0.08, CUT - 0.01, CUT + 0.08))
    assert enclosure_errors("mcon_out", [("mcon", (0, 0, CUT, CUT)), met1]) == \
        [("met1_enc_mcon", -0.01, CUT - 0.005, CUT / 2)]
    li1 = ("li1", (0, -0.1, CUT - 0.01, CUT + 0.1))
    assert enclosure_errors("licon_out", [("licon1", (0, 0, CUT, CUT)), li1]) == \
        [("li1_enc_licon_end", -0.01, CUT - 0.005, CUT / 2)]
    head = [("poly", (-0.07, -0.1, CUT + 0.07, CUT + 0.1)), ("licon1", (0, 0, CUT, CUT)),
            ("li1", (0, -0.1, CUT, CUT + 0.1))]
    assert enclosure_errors("no_npc", head) == sorted(
        [("npc_enc_polylicon", -CUT, x, y) for x, y in ((0.085, 0.085),) * 4])
    npc = ("npc", (-0.13, -0.13, CUT + 0.13, CUT + 0.13))
    assert enclosure_errors("npc", head + [npc]) == []


# ------------------------------------------------------------ extension
EXTENSION = [p for r in ("poly_endcap", "diff_ext_gate") for p in _case(r)]


@pytest.mark.parametrize("rule,e,level", EXTENSION)
def test_extension(run_dir, rule, e, level):
    if rule == "poly_endcap":
        shapes = [("diff", (0, 0, 1.0, 0.5)), ("poly", (0.425, -e, 0.575, 0.9))]
        place = (0.5, -e / 2)
    else:
        shapes = [("diff", (0, 0, 1.0, 0.5)), ("poly", (e, -0.3, e + 0.15, 0.8))]
        place = (e / 2, 0.25)
    res = measure(_gds(run_dir / "rx" / f"{rule}_{e}.gds", shapes), "t")
    _check(res, rule, 2, e, level, place)


# ------------------------------------------------------------ area
@pytest.mark.parametrize("w,h,level", [(0.2, 0.35, None), (0.2, 0.345, BETWEEN), (0.17, 0.33, BETWEEN),
                                       (0.17, 0.325, ERROR)])
def test_area(run_dir, w, h, level):
    assert (R.rule("li1_area").min, R.rule("li1_area").relaxed) == (0.0561, 0.07)
    res = measure(_gds(run_dir / "rx" / f"area_{h}.gds", [("li1", (0, 0, w, h))]), "t")
    _check(res, "li1_area", 1, round(w * h, 6), level, (w / 2, h / 2))


# ------------------------------------------------------------ bad input
def test_bad_input_is_one_line(run_dir):
    gds = _gds(run_dir / "rx" / "one.gds", [("li1", (0, 0, 0.5, 0.5))])
    with pytest.raises(RelaxedError, match=r"^relaxed: cannot read .*none\.gds$"):
        measure(run_dir / "rx" / "none.gds", "t")
    with pytest.raises(RelaxedError, match=r"^relaxed: cell nocell is not in "):
        measure(gds, "nocell")
    coarse = _gds(run_dir / "rx" / "coarse.gds", [("li1", (0, 0, 0.5, 0.5))], precision=1e-8)
    with pytest.raises(RelaxedError, match=r"not a whole number of database units \(0.01 um\)"):
        measure(coarse, "t")


# ------------------------------------------------------------ the real cell
@pytest.fixture(scope="module")
def csc0(run_dir):
    b = build("csc0", 1)
    gds = run_dir / "rx" / "csc0.gds"
    write_gds([b], gds)
    return b, gds


def _count(gds, cell, expr):
    ly = kdb.Layout()
    ly.read(str(gds))
    c = ly.cell(cell)

    def reg(name):
        return kdb.Region(c.begin_shapes_rec(ly.find_layer(*R.layers[name]))).merged()
    return expr(reg).count()


def test_csc0(csc0):
    b, gds = csc0
    res = measure(gds, b.name)
    assert res.errors == [], [i.line() for i in res.errors]
    assert 0.0 <= res.share <= 1.0 and res.share == res.at_relaxed / res.total, (res.share, res.total)
    gates = _count(gds, b.name, lambda g: g("poly") & g("diff"))
    diff_licons = _count(gds, b.name, lambda g: g("licon1").interacting(g("diff")))
    poly_licons = _count(gds, b.name, lambda g: g("licon1").interacting(g("poly")).not_interacting(g("diff")))
    mcons = _count(gds, b.name, lambda g: g("mcon"))
    assert gates == 6 and diff_licons >= 12 and poly_licons == 6 and mcons > 0, (gates, diff_licons, poly_licons)
    n = {rule: c.total for rule, c in res.counts.items()}
    assert n["poly_endcap"] == 2 * gates and n["diff_ext_gate"] == 2 * gates, n
    assert n["diff_enc_licon"] + n["diff_enc_licon_end"] == 4 * diff_licons, n
    assert n["poly_enc_licon"] + n["poly_enc_licon_end"] == 4 * poly_licons, n
    assert n["npc_enc_polylicon"] == 4 * poly_licons, n
    assert n["li1_enc_licon_end"] == 2 * (diff_licons + poly_licons), n
    assert n["met1_enc_mcon"] + n["met1_enc_mcon_end"] == 4 * mcons, n
    assert n["licon_space_gate"] >= diff_licons, n          # each diffusion licon faces a gate
    for rule in ("li1_space", "licon_space", "mcon_space", "poly_space", "li1_width", "li1_area", "met1_area",
                 "implant_enc_diff"):
        assert n[rule] > 0, (rule, n)
    assert res.at_relaxed + len(res.instances) == res.total
    bbox = (0, 0, b.width, b.height)
    assert all(bbox[0] <= i.x <= bbox[2] and bbox[1] <= i.y <= bbox[3] for i in res.instances), res.instances
    text = report(gds, [b.name])
    assert f"## {b.name}: {100 * res.share:.1f}% at relaxed ({res.at_relaxed} of {res.total};" in text, text
    assert all(f"| {i.x:.3f}, {i.y:.3f} | {i.rule} |" in text for i in res.instances), text


def test_csc0_at_another_dbu(csc0, run_dir):
    """The same cell written at a 0.5 nm database unit measures the same."""
    b, gds = csc0
    lib = gdstk.Library("ovis", unit=1e-6, precision=5e-10)
    lib.add(b.cell.copy(b.name))
    fine = run_dir / "rx" / "csc0_fine.gds"
    lib.write_gds(fine)
    a, f = measure(gds, b.name), measure(fine, b.name)
    assert {k: (c.relaxed, c.between, c.error) for k, c in a.counts.items()} == \
        {k: (c.relaxed, c.between, c.error) for k, c in f.counts.items()}
    assert a.instances == f.instances and a.share == f.share

"""OVIS's own rule checks (ovis.signoff.rulecheck): every library cell, every
abutment array and the routed block pass; damaged copies fail just past each
limit, on each side and of each kind, and pass at exactly the limit; the
checks give the same answer at another database unit."""
from __future__ import annotations

import klayout.db as kdb
import pytest

import damage_rules as D
from conftest import BLOCK, BLOCK_TOP
from ovis.rules import Rules
from ovis.signoff.rulecheck import RuleCheckError, check, check_masters, check_plan

R = Rules()
PT = R.pitch
H = R.height
KINDS = {"ovis_csc0_1": "logic", "ovis_tap_1": "tap", "ovis_fill_1": "fill"}
TAP_W = 0.92            # the tap's width: where damage.save places the damaged cell
STEP = 0.005            # the manufacturing grid: one step past a limit


def name(rule: str) -> str:
    return f"{rule} ({R.rule(rule).kit})"


def plan(key: str) -> str:
    return f"{key} ({'plan'})"


def _near(box, target: kdb.DBox, dx: float, reach: float) -> bool:
    t = target.moved(dx, 0).enlarged(reach, reach)
    return box[0] >= t.left - 1e-6 and box[2] <= t.right + 1e-6 and box[1] >= t.bottom - 1e-6 and box[3] <= t.top + 1e-6


def _fails_at(res, rule: str, target: kdb.DBox, dx: float = TAP_W, reach: float = 0.5):
    """Fails, on `rule` only, and only around the damaged target."""
    assert res.count > 0, f"damage not caught: {res.summary()}"
    assert {i[0] for i in res.items} == {rule}, res.summary(20)
    assert all(_near(b, target, dx, reach) for _, b in res.items), f"not at {target}: {res.summary(20)}"


# ------------------------------------------------------------ clean library
@pytest.mark.parametrize("cell", list(KINDS))
def test_library_cell(layouts, cell):
    res = check(layouts, cell)
    assert res.count == 0, res.summary()
    if KINDS[cell] == "logic":
        assert res.seen["poly licons"] >= 6 and res.seen["gates"] >= 6 and res.seen["diffusions"] >= 2, res.seen
    if KINDS[cell] == "tap":
        assert res.seen["taps"] == 2, res.seen
    p = check_plan(layouts, cell, KINDS[cell])
    assert p.count == 0, p.summary()


@pytest.mark.parametrize("top", ["ovis_t_between", "ovis_t_array"])
def test_abutment_arrays(layouts, top):
    res = check(layouts, top)
    assert res.count == 0, res.summary()
    assert res.seen["poly licons"] >= 6 and res.seen["taps"] >= 4, res.seen
    masters = check_masters(layouts, top)
    assert set(masters) >= {"ovis_csc0_1", "ovis_tap_1"}, masters
    assert all(m.count == 0 for m in masters.values()), [m.summary() for m in masters.values()]


@pytest.mark.parametrize("d", [2, 4])
def test_drive_arrays(drives, d):
    b, gds = drives[d]
    res = check(gds, f"ovis_t_arr{d}")
    assert res.count == 0, res.summary()
    assert res.seen["poly licons"] > 0 and res.seen["gates"] > 0, res.seen
    for cell, kind in ((b.name, "logic"), ("ovis_tap_1", "tap")):
        p = check_plan(gds, cell, kind)
        assert p.count == 0, p.summary()


@BLOCK
def test_routed_block(block, library):
    pnr, merged, _ = block
    res = check(merged.gds, BLOCK_TOP)
    assert res.count == 0, res.summary()
    logic = {m: n for m, n in pnr.cells.items() if m not in ("ovis_tap_1", "ovis_fill_1")}
    want = sum(n * check(library["gds"], m).seen["poly licons"] for m, n in logic.items())
    assert want > 0 and res.seen["poly licons"] >= want, (res.seen, want)
    assert res.seen["taps"] >= 2 * pnr.count("ovis_tap_1"), res.seen
    masters = check_masters(merged.gds, BLOCK_TOP)
    assert set(masters) >= set(logic) | {"ovis_tap_1"}, masters
    assert all(m.count == 0 for m in masters.values()), [m.summary() for m in masters.values()]


# ------------------------------------------------------------ npc (licon.15, npc.4)
def _column(ly, cell, which: str) -> list[kdb.DBox]:
    licons = D.poly_licons(ly, cell)
    x = min(b.left for b in licons) if which == "first" else max(b.left for b in licons)
    return [b for b in licons if b.left == x]


def _target(ly, side: str) -> kdb.DBox:
    """left/right: the outermost poly licon column; bottom/top: its end licon."""
    col = _column(ly, "ovis_csc0_1", "first" if side != "right" else "last")
    if side in ("left", "right"):
        return col[0] + col[-1]
    return min(col, key=lambda b: b.bottom) if side == "bottom" else max(col, key=lambda b: b.top)


@pytest.mark.parametrize("side", ["left", "right", "bottom", "top"])
@pytest.mark.parametrize("e,fails", [(0.10 - STEP, True), (0.10, False), (0.0, True)])
def test_npc_enc_polylicon(layouts, run_dir, side, e, fails):
    assert R.rule("npc_enc_polylicon").min == 0.10
    ly = D.open_gds(layouts)
    t = _target(ly, side)
    gds = D.cut_enclosure(layouts, "ovis_csc0_1", "npc", t, side, e, run_dir / "rc" / f"npc_{side}_{e}.gds", "ovis_d")
    res = check(gds, "ovis_d")
    if fails:
        _fails_at(res, name("npc_enc_polylicon"), t)
    else:
        assert res.count == 0, res.summary()


def test_npc_removed(layouts, run_dir):
    """The issue's first finding: a cell with no npc passed every check."""
    gds = D.remove_layer(layouts, "ovis_csc0_1", "npc", run_dir / "rc" / "no_npc.gds", "ovis_d")
    res = check(gds, "ovis_d")
    n = len(D.poly_licons(D.open_gds(layouts), "ovis_csc0_1"))
    assert res.count >= n and {i[0] for i in res.items} == {name("npc_enc_polylicon")}, res.summary()


def _gate(ly, side: str) -> kdb.DBox:
    """Approach from the side where no other gate is near: the outermost
    gates from the left and right, an n gate from above, a p gate from below."""
    gates = D.gates(ly, "ovis_csc0_1")
    mid = PT["implant_edge_um"]
    if side == "left":
        return min(gates, key=lambda g: g.left)
    if side == "right":
        return max(gates, key=lambda g: g.right)
    if side == "top":
        return min((g for g in gates if g.top < mid), key=lambda g: g.left)
    return min((g for g in gates if g.bottom > mid), key=lambda g: g.left)


@pytest.mark.parametrize("side", ["left", "right", "bottom", "top"])
@pytest.mark.parametrize("s,fails", [(0.09 - STEP, True), (0.09, False), (-0.05, True)])
def test_npc_space_gate(layouts, run_dir, side, s, fails):
    """npc moved toward a gate; s < 0 lays it over the gate."""
    assert R.rule("npc_space_gate").min == 0.09
    ly = D.open_gds(layouts)
    g = _gate(ly, side)
    gds = D.npc_toward_gate(layouts, "ovis_csc0_1", g, side, s, run_dir / "rc" / f"gate_{side}_{s}.gds", "ovis_d")
    res = check(gds, "ovis_d")
    if fails:
        _fails_at(res, name("npc_space_gate"), g, reach=0.3)
    else:
        assert res.count == 0, res.summary()


# ------------------------------------------------------------ implants (nsd.5a, nsd.5b)
ENC = [(0.125 - STEP, True), (0.125, False), (0.025, True)]


@pytest.mark.parametrize("implant", ["nsdm", "psdm"])
@pytest.mark.parametrize("side", ["left", "right", "bottom", "top"])
@pytest.mark.parametrize("e,fails", ENC)
def test_implant_enc_diff(layouts, run_dir, implant, side, e, fails):
    assert R.rule("implant_enc_diff").min == 0.125
    ly = D.open_gds(layouts)
    (t,) = D.implanted(ly, "ovis_csc0_1", "diff", implant)
    gds = D.cut_enclosure(layouts, "ovis_csc0_1", implant, t, side, e,
                          run_dir / "rc" / f"diff_{implant}_{side}_{e}.gds", "ovis_d")
    res = check(gds, "ovis_d")
    if fails:
        _fails_at(res, name("implant_enc_diff"), t)
    else:
        assert res.count == 0, res.summary()


@pytest.mark.parametrize("implant", ["nsdm", "psdm"])
@pytest.mark.parametrize("side", ["left", "right", "bottom", "top"])
@pytest.mark.parametrize("e,fails", ENC)
def test_implant_enc_tap(layouts, run_dir, implant, side, e, fails):
    """The tap's n-tap (nsdm) and p-tap (psdm); the tap sits on both sides of
    itself in the damaged layout, so each copy fails at its own place."""
    assert R.rule("implant_enc_tap").min == 0.125
    ly = D.open_gds(layouts)
    (t,) = D.implanted(ly, "ovis_tap_1", "tap", implant)
    gds = D.cut_enclosure(layouts, "ovis_tap_1", implant, t, side, e,
                          run_dir / "rc" / f"tap_{implant}_{side}_{e}.gds", "ovis_d")
    res = check(gds, "ovis_d")
    if fails:
        assert res.count > 0 and {i[0] for i in res.items} == {name("implant_enc_tap")}, res.summary()
        for k in range(3):   # tap, tap, tap
            assert any(_near(b, t, k * TAP_W, 0.5) for _, b in res.items), f"copy {k}: {res.summary(20)}"
    else:
        assert res.count == 0, res.summary()


def test_butting_tap_edge_is_exempt(layouts, run_dir):
    """nsd.5b holds "except for butting edge": a p-tap butted to n-diffusion,
    each under its own implant meeting at the butting edge, passes; the same
    p-tap 0.005 um short of the implant edge still fails."""
    ly = D.open_gds(layouts)
    (t,) = D.implanted(ly, "ovis_tap_1", "tap", "psdm")
    top = t.top
    D.edit(ly, "ovis_tap_1", "diff", add=[kdb.DBox(t.left, top, t.right, top + 0.3)])
    D.edit(ly, "ovis_tap_1", "psdm", sub=[kdb.DBox(0, top, 0.92, top + 0.5)])
    D.edit(ly, "ovis_tap_1", "nsdm", add=[kdb.DBox(0, top, 0.92, top + 0.5)])
    gds = D.save(ly, "ovis_tap_1", run_dir / "rc" / "butting.gds", "ovis_d")
    res = check(gds, "ovis_d")
    assert res.count == 0, res.summary()
    ly = D.open_gds(gds)
    D.edit(ly, "ovis_tap_1", "psdm", sub=[kdb.DBox(0, top - STEP, 0.92, top)])
    D.edit(ly, "ovis_tap_1", "nsdm", add=[kdb.DBox(0, top - STEP, 0.92, top)])
    res = check(D.save(ly, "ovis_tap_1", run_dir / "rc" / "butting_short.gds", "ovis_e"), "ovis_e")
    assert any(i[0] == name("implant_enc_tap") for i in res.items), res.summary()


# ------------------------------------------------------------ vertical plan
NW0, NOV = PT["nwell_bottom_um"], PT["nwell_overhang_um"]
IE, IOV = PT["implant_edge_um"], PT["implant_overhang_um"]
RW, LW = PT["rail_width_um"] / 2, PT["li1_rail_width_um"] / 2
# (what, moves as (layer, y, layer lies below the line), rule, y of the damage)
PLAN = [(what, D.PLAN_MOVES[what], rule, y) for what, rule, y in (
    ("nwell bottom", "nwell_bottom_um", NW0),
    ("nwell overhang", "nwell_overhang_um", H + NOV),
    ("implant edge", "implant_edge_um", IE),
    ("nsdm overhang", "implant_overhang_um", -IOV),
    ("psdm overhang", "implant_overhang_um", H + IOV),
    ("VGND rail edge", "rail_width_um", RW),
    ("VPWR rail edge", "rail_width_um", H - RW),
    ("VGND rail shift", "rail_width_um", 0.0),
    ("VPWR rail shift", "rail_width_um", H),
    ("VGND li1 rail edge", "li1_rail_width_um", LW),
    ("VPWR li1 rail edge", "li1_rail_width_um", H - LW),
    ("VGND li1 rail shift", "li1_rail_width_um", 0.0),
    ("VPWR li1 rail shift", "li1_rail_width_um", H),
)]
PLAN_CASES = [pytest.param(cell, *p, id=f"{cell}-{p[0]}") for cell in KINDS for p in PLAN
              if not (KINDS[cell] == "fill" and p[2] == "li1_rail_width_um")]


@pytest.mark.parametrize("cell,what,moves,rule,y", PLAN_CASES)
@pytest.mark.parametrize("d", [-STEP, 0.0, STEP])
def test_plan_line_moved(layouts, run_dir, cell, what, moves, rule, y, d):
    """Each plan line moved by one grid step either way fails its plan rule
    there; left where it is, the cell passes."""
    gds = D.move_plan(layouts, cell, moves, d, run_dir / "rc" / f"plan_{cell}_{what}_{d}.gds".replace(" ", "_"),
                      "ovis_d")
    res = check_plan(gds, cell, KINDS[cell])
    if d == 0:
        assert res.count == 0, res.summary()
        return
    assert res.count > 0 and {i[0] for i in res.items} == {plan(rule)}, res.summary(20)
    assert all(b[1] - 0.3 <= y <= b[3] + 0.3 for _, b in res.items), res.summary(20)


def test_fill_keeps_no_half_li1_rail(layouts, run_dir):
    """The fill has no li1 rail; one drawn narrower than the plan fails."""
    ly = D.open_gds(layouts)
    D.edit(ly, "ovis_fill_1", "li1", add=[kdb.DBox(0, -LW, 0.46, LW - STEP)])
    gds = D.save(ly, "ovis_fill_1", run_dir / "rc" / "fill_li1.gds", "ovis_d")
    res = check_plan(gds, "ovis_fill_1", "fill")
    assert res.count > 0 and {i[0] for i in res.items} == {plan("li1_rail_width_um")}, res.summary()


@pytest.mark.parametrize("cell", list(KINDS))
@pytest.mark.parametrize("what,dx0,dy0,dx1,dy1,rule", [
    ("exact", 0, 0, 0, 0, None),
    ("wider", 0, 0, STEP, 0, "site_width_um"),
    ("narrower", 0, 0, -STEP, 0, "site_width_um"),
    ("taller", 0, 0, 0, STEP, "height_tracks"),
    ("shorter", 0, 0, 0, -STEP, "height_tracks"),
    ("off origin x", STEP, 0, STEP, 0, "prboundary"),
    ("off origin y", 0, -STEP, 0, -STEP, "prboundary"),
])
def test_prboundary(layouts, run_dir, cell, what, dx0, dy0, dx1, dy1, rule):
    ly = D.open_gds(layouts)
    w = D.width(ly, cell)
    box = kdb.DBox(dx0, dy0, w + dx1, H + dy1)
    gds = D.prboundary(layouts, cell, box, run_dir / "rc" / f"bnd_{cell}_{what}.gds".replace(" ", "_"), "ovis_d")
    res = check_plan(gds, cell, KINDS[cell])
    if rule is None:
        assert res.count == 0, res.summary()
    else:
        assert any(i[0] == plan(rule) for i in res.items), res.summary(20)


# ------------------------------------------------------------ database unit
def test_same_result_at_half_nm_dbu(layouts, run_dir):
    """The same layout written at dbu 0.0005 gives the same items, in um."""
    half = D.rewrite(layouts, run_dir / "rc" / "half_nm.gds", 0.0005)
    assert D.open_gds(half).dbu == 0.0005
    for top in ("ovis_t_between", "ovis_t_array", *KINDS):
        a, b = check(layouts, top), check(half, top)
        assert (a.count, a.items, a.seen) == (b.count, b.items, b.seen), (a.summary(), b.summary())
    for cell, kind in KINDS.items():
        assert check_plan(half, cell, kind).count == 0
    # a damage made at 1 nm and written at 0.0005 is caught at the same place
    ly = D.open_gds(layouts)
    t = _target(ly, "left")
    one = D.cut_enclosure(layouts, "ovis_csc0_1", "npc", t, "left", 0.095, run_dir / "rc" / "d1.gds", "ovis_d")
    two = D.cut_enclosure(layouts, "ovis_csc0_1", "npc", t, "left", 0.095, run_dir / "rc" / "d2.gds", "ovis_d",
                          dbu=0.0005)
    a, b = check(one, "ovis_d"), check(two, "ovis_d")
    assert a.count > 0 and (a.count, a.items) == (b.count, b.items), (a.summary(), b.summary())
    moved = D.move_plan(half, "ovis_csc0_1", [("nwell", NW0, False)], STEP, run_dir / "rc" / "d3.gds", "ovis_d")
    res = check_plan(moved, "ovis_csc0_1", "logic")
    assert {i[0] for i in res.items} == {plan("nwell_bottom_um")}, res.summary()


def test_half_nm_damage_is_not_rounded(layouts, run_dir):
    """At dbu 0.0005 an npc enclosure of 0.0995 um fails and 0.1000 passes:
    nothing is rounded to 1 nm."""
    half = D.rewrite(layouts, run_dir / "rc" / "half_nm.gds", 0.0005)
    t = _target(D.open_gds(half), "left")
    bad = D.cut_enclosure(half, "ovis_csc0_1", "npc", t, "left", 0.0995, run_dir / "rc" / "h1.gds", "ovis_d")
    good = D.cut_enclosure(half, "ovis_csc0_1", "npc", t, "left", 0.1, run_dir / "rc" / "h2.gds", "ovis_d")
    _fails_at(check(bad, "ovis_d"), name("npc_enc_polylicon"), t)
    assert check(good, "ovis_d").count == 0


def test_limit_off_the_dbu_grid_is_an_error(layouts, run_dir):
    """At dbu 0.002 the 0.125 um implant rule is 62.5 units: an error, never rounded."""
    coarse = D.rewrite(layouts, run_dir / "rc" / "coarse.gds", 0.002)
    with pytest.raises(RuleCheckError, match="not a whole number of database units"):
        check(coarse, "ovis_t_between")


# ------------------------------------------------------------ bad input
def test_bad_input(layouts, run_dir):
    with pytest.raises(RuleCheckError, match="unknown cell kind"):
        check_plan(layouts, "ovis_csc0_1", "core")
    with pytest.raises(RuleCheckError, match="is not in"):
        check(layouts, "no_such_cell")
    with pytest.raises(RuleCheckError, match="cannot read"):
        check(run_dir / "rc" / "missing.gds", "ovis_d")

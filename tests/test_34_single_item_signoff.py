"""Single-item cases for the sign-off checks that run over many items: one
item is put just past its limit while every other item stays as built,
and the check must fail on that item and name it; the same item just
inside its limit (or left where it is) passes. The item is never only the
first the check meets.

- Abutment (both DRC decks and our rule checks over cells side by side in
  the four orientations a row allows): one placed instance moved by one
  grid step, in each orientation; one seam of a single row opened or
  closed by one grid step.
- Our rule checks (ovis.signoff.rulecheck): `check` over the flattened
  array, one instance of a cell replaced by a copy with one enclosure cut
  on one side (npc around poly licons, npc to gates, nsdm and psdm around
  diffusion and around taps), in each orientation; `check_masters` over
  every library cell an array places, one cell with one plan line or its
  prBoundary moved by one grid step either way.
- The via census (ovis.signoff.vias): one one-cut connection among
  hundreds of two-cut ones, first, in the middle or last; one via1 cut
  outside every met1/met2 overlap.
- STA over corners (ovis.signoff.sta on the routed block): each term of the
  verdict (setup, hold, max slew, max capacitance, max fanout) failing at
  one corner only, tt alone and ss alone, by one unit of the report on a
  copy of OpenSTA's report, and by one step in real OpenSTA runs (a spec
  copy where the corner with the least margin fails alone; an SDC copy for
  one corner; a limit on one port only).
"""
from __future__ import annotations

import functools
import re
import shutil
from pathlib import Path

import klayout.db as kdb
import pytest

import damage_rules as D
from conftest import BLOCK
from ovis import arrays
from ovis.generator import write_gds
from ovis.library import cells
from ovis.rules import Rules
from ovis.signoff import klayout_drc, magic, rcx, rulecheck, sta, vias
from ovis.signoff.spec import Spec, sdc_text

R = Rules()
PT = R.pitch
H = R.height
STEP = 0.005                 # the manufacturing grid
REACH = 10.0                 # a tap at least this often (um), as in the all-pairs layout
NEAR = 0.5                   # a marker names a place when it lies within this of it (um)
TOP = "ovis_t_single"
# a subset with every kind and family, so the layout stays small: 36 ordered pairs
FEW = ("ovis_tap_1", "ovis_fill_1", "ovis_csc0_1", "ovis_xgate_2", "ovis_xgatec_4", "ovis_fa_1")
ROWS = 4                     # R0, MX, MY, R180 (arrays.oriented_rows)
ORIENT = ("R0", "MX", "MY", "R180")


def name(rule: str) -> str:
    return f"{rule} ({R.rule(rule).kit})"


def plan(key: str) -> str:
    return f"{key} (plan)"


# ================================================================ layouts
@functools.cache
def _built() -> dict:
    return {b.name: b for _, _, b in cells()}


@functools.cache
def _sequence(names: tuple[str, ...]) -> tuple:
    """Every ordered pair of `names` side by side once, with taps."""
    b = _built()
    return tuple(arrays.with_taps(arrays.every_pair([b[n] for n in names]), b["ovis_tap_1"], REACH))


def _write(seq, rows: int, out: Path, shift: tuple[int, int, int, float] | None = None) -> Path:
    """`rows` oriented rows of `seq`; shift = (row, first, stop, dx) moves
    instances first..stop-1 of that row by dx."""
    top = arrays.oriented_rows(TOP, list(seq), rows)
    if shift:
        row, first, stop, dx = shift
        for ref in top.references[row * len(seq) + first: row * len(seq) + stop]:
            ref.origin = (round(ref.origin[0] + dx, 6), ref.origin[1])
    write_gds(list(_built().values()), out, extra=[top])
    return out


def _x(seq, j: int) -> float:
    return round(sum(b.width for b in seq[:j]), 6)


def _slot(seq, row: int, j: int) -> kdb.DBox:
    """Where instance j of `row` stands (its prBoundary in the top cell)."""
    return kdb.DBox(_x(seq, j), row * H, _x(seq, j + 1), (row + 1) * H)


def _pick(seq, frac: float, master: str | None = None) -> int:
    """The first instance at or after `frac` of the row that is `master`
    (any logic cell when None): never the row's first."""
    n = len(seq)
    for j in range(max(1, int(frac * n)), n - 1):
        b = seq[j]
        if (b.name == master) if master else b.name not in ("ovis_tap_1", "ovis_fill_1"):
            return j
    raise AssertionError(f"no {master or 'logic cell'} after {frac} of the row")


def _within(items, box: kdb.DBox, reach: float = NEAR) -> list:
    """Items lying outside `box` enlarged by `reach`."""
    b = box.enlarged(reach, reach)
    return [(r, x) for r, x in items
            if not (x[0] >= b.left - 1e-6 and x[2] <= b.right + 1e-6 and x[1] >= b.bottom - 1e-6
                    and x[3] <= b.top + 1e-6)]


@pytest.fixture(scope="module")
def few(run_dir):
    """The subset's every ordered pair in the four orientations, intact."""
    seq = _sequence(FEW)
    return seq, _write(seq, ROWS, run_dir / "single" / "few.gds")


def _deck(deck: str, gds: Path, work: Path):
    return {"magic": lambda: magic.drc(gds, TOP, work / "magic"),
            "klayout": lambda: klayout_drc.drc(gds, TOP, work / "klayout"),
            "rulecheck": lambda: rulecheck.check(gds, TOP)}[deck]()


# ================================================================ abutment
@pytest.mark.parametrize("deck", ["magic", "klayout", "rulecheck"])
def test_intact_subset_is_clean(few, run_dir, deck):
    """Every instance where it belongs (moved by 0): no deck finds anything."""
    seq, gds = few
    assert len(seq) >= len(FEW) ** 2, len(seq)
    res = _deck(deck, gds, run_dir / "single" / "few" / deck)
    assert res.count == 0, res.summary()


@pytest.mark.parametrize("dx", [STEP, -STEP], ids=["right", "left"])
@pytest.mark.parametrize("row", range(ROWS), ids=ORIENT)
@pytest.mark.parametrize("deck", ["magic", "klayout"])
def test_one_instance_moved_one_step(few, run_dir, deck, row, dx):
    """One logic cell of one row moved by one grid step (a gap on one side,
    an overlap on the other, its rails' contacts off those of the row it
    shares them with): the deck fails, and every marker lies at that
    instance; every other pair is intact."""
    seq, _ = few
    j = _pick(seq, (row + 1) / (ROWS + 1))
    tag = f"{ORIENT[row]}_{dx:+.3f}"
    gds = _write(seq, ROWS, run_dir / "single" / "moved" / tag / f"{deck}.gds", (row, j, j + 1, dx))
    res = _deck(deck, gds, run_dir / "single" / "moved" / tag / deck)
    assert res.count > 0, f"{deck}: {seq[j].name} ({ORIENT[row]}) moved by {dx} not caught"
    slot = _slot(seq, row, j)
    far = _within(res.items, slot.moved(dx, 0))
    assert not far, f"{deck}: markers away from {seq[j].name} at {slot}: {far[:5]}"


def test_one_instance_moved_is_not_a_rulecheck_fault(few, run_dir):
    """Coverage fact for the README table: our rule checks judge the
    enclosures of the merged layout and each cell's own plan, not where a
    cell stands; a cell moved by one grid step leaves them clean (the decks
    above catch it)."""
    seq, _ = few
    j = _pick(seq, 0.5)
    gds = _write(seq, ROWS, run_dir / "single" / "moved" / "rc.gds", (2, j, j + 1, STEP))
    assert rulecheck.check(gds, TOP).count == 0
    assert all(r.count == 0 for r in rulecheck.check_masters(gds, TOP).values())


SEAM_ROW = ("ovis_tap_1", "ovis_csc0_1", "ovis_xgate_2", "ovis_fa_1", "ovis_tap_1", "ovis_xgatec_4",
            "ovis_fill_1", "ovis_csc0_4", "ovis_tap_1")


@pytest.mark.parametrize("k", [3, 6], ids=["xgate_2|fa_1", "xgatec_4|fill_1"])
@pytest.mark.parametrize("dx", [STEP, 0.0, -STEP], ids=["gap", "abut", "overlap"])
@pytest.mark.parametrize("deck", ["magic", "klayout"])
def test_one_seam_of_a_single_row(run_dir, deck, k, dx):
    """One row (no row above or below shares its rails), the cells right of
    one seam moved by one grid step: a gap is caught at that seam and
    nowhere else, by both decks, each naming the place in the top cell's
    coordinates; abutted exactly, clean. An overlap of one step is clean in
    both decks (coverage fact): the merged shapes break no rule, so DRC has
    nothing to flag; only the rails' contacts of a neighbouring row (the
    case above) give it away, and our plan check keeps every width a whole
    number of sites."""
    b = _built()
    seq = tuple(b[n] for n in SEAM_ROW)
    tag = f"{k}_{dx:+.3f}"
    gds = _write(seq, 1, run_dir / "single" / "seam" / tag / f"{deck}.gds", (0, k, len(seq), dx))
    res = _deck(deck, gds, run_dir / "single" / "seam" / tag / deck)
    if dx <= 0:
        assert res.count == 0, f"{deck} now sees a one-step overlap: update the README table; {res.summary()}"
        return
    assert res.count > 0, f"{deck}: a one-step gap between {SEAM_ROW[k - 1]} and {SEAM_ROW[k]} not caught"
    seam = _x(seq, k)
    far = _within(res.items, kdb.DBox(seam, 0, seam + dx, H))
    assert not far, f"{deck}: markers away from the seam at x = {seam}: {far[:5]}"


# ================================================================ rule checks: one instance
def _poly_licon_column(ly, cell: str, side: str) -> kdb.DBox:
    licons = D.poly_licons(ly, cell)
    x = min(b.left for b in licons) if side == "left" else max(b.left for b in licons)
    col = [b for b in licons if b.left == x]
    return col[0] + col[-1]


def _n_gate(ly, cell: str) -> kdb.DBox:
    """The leftmost n gate, approached from above (no other gate is near)."""
    return min((g for g in D.gates(ly, cell) if g.top < PT["implant_edge_um"]), key=lambda g: g.left)


def _npc_patch(g: kdb.DBox, s: float) -> kdb.DBox:
    cx = g.center().x
    return kdb.DBox(cx - 0.15, g.top + s, cx + 0.15, g.top + s + 0.05)


# (rule, master, layer, limit, how: (ly, cell, e) -> (target, edit boxes to add, to subtract))
def _licon(ly, c, e):
    t = _poly_licon_column(ly, c, "right")
    return t, [], [D.notch(t, "right", e)]


def _gate(ly, c, s):
    g = _n_gate(ly, c)
    return g, [_npc_patch(g, s)], []


def _implant(what, implant, side):
    def edit(ly, c, e):
        t = D.implanted(ly, c, what, implant)[-1]
        return t, [], [D.notch(t, side, e)]
    return edit


ENCLOSURES = {
    "npc_enc_polylicon": ("ovis_csc0_1", "npc", _licon),
    "npc_space_gate": ("ovis_csc0_1", "npc", _gate),
    "implant_enc_diff nsdm": ("ovis_csc0_1", "nsdm", _implant("diff", "nsdm", "bottom")),
    "implant_enc_diff psdm": ("ovis_csc0_1", "psdm", _implant("diff", "psdm", "left")),
    "implant_enc_tap nsdm": ("ovis_tap_1", "nsdm", _implant("tap", "nsdm", "top")),
    "implant_enc_tap psdm": ("ovis_tap_1", "psdm", _implant("tap", "psdm", "right")),
}


def _one_copy(gds: Path, seq, row: int, master: str, layer: str, edit, e: float, out: Path):
    """The array with one instance of `master` (in `row`, not its first)
    replaced by a copy of the cell with `edit` applied at `e`; returns the
    damaged target in the top cell's coordinates and the instance's slot."""
    ly = D.open_gds(gds)
    copy = ly.create_cell(f"{master}_one")
    copy.copy_shapes(ly.cell(master))
    target, add, sub = edit(ly, copy.name, e)
    D.edit(ly, copy.name, layer, add=add, sub=sub)
    j = _pick(seq, 0.5, master)
    slot = _slot(seq, row, j)
    top = ly.cell(TOP)
    (inst,) = [i for i in top.each_inst() if i.cell_index == ly.cell(master).cell_index()
               and slot.contains(i.dbbox().center())]
    inst.cell_index = copy.cell_index()
    placed = inst.dcplx_trans * target
    _save(ly, out)
    return placed, slot


@pytest.mark.parametrize("row", range(ROWS), ids=ORIENT)
@pytest.mark.parametrize("past", [True, False], ids=["past", "at"])
@pytest.mark.parametrize("term", list(ENCLOSURES))
def test_rulecheck_one_instance(few, run_dir, term, past, row):
    """One instance among the array's many copies of its cell breaks one
    enclosure by one grid step on one side: `check` fails on that rule
    only and only there; at exactly the limit it passes."""
    seq, gds = few
    rule = term.split()[0]
    master, layer, edit = ENCLOSURES[term]
    limit = R.rule(rule).min
    copies = sum(1 for b in seq if b.name == master) * ROWS
    assert copies >= 8, (master, copies)
    e = round(limit - STEP, 6) if past else limit
    out = run_dir / "single" / "rc" / f"{term.replace(' ', '_')}_{ORIENT[row]}_{e}.gds"
    placed, slot = _one_copy(gds, seq, row, master, layer, edit, e, out)
    res = rulecheck.check(out, TOP)
    if not past:
        assert res.count == 0, res.summary()
        return
    assert res.count > 0, f"{term} at {e} in one {master} ({ORIENT[row]}) not caught"
    assert {i[0] for i in res.items} == {name(rule)}, res.summary(20)
    far = _within(res.items, placed)
    assert not far, f"markers away from the damaged {master} at {slot}: {far[:5]}"


# ================================================================ rule checks: one master
# (what, moves as (layer, y, layer lies below the line), the rule items carry)
PLAN = [(what, D.PLAN_MOVES[what], rule) for what, rule in (
    ("nwell bottom", plan("nwell_bottom_um")),
    ("nwell overhang", plan("nwell_overhang_um")),
    ("implant edge", plan("implant_edge_um")),
    ("nsdm overhang", plan("implant_overhang_um")),
    ("psdm overhang", plan("implant_overhang_um")),
    ("VGND rail edge", plan("rail_width_um")),
    ("VPWR rail shift", plan("rail_width_um")),
    ("VGND li1 rail edge", plan("li1_rail_width_um")),
    ("VPWR li1 rail shift", plan("li1_rail_width_um")),
    ("npc band bottom", "npc band (plan: ndiff window + npc_space_gate)"),
    ("npc band top", "npc band (plan: pdiff window - npc_space_gate)"),
)]
KIND = rulecheck.library_kinds()
LOGIC = sorted(n for n, k in KIND.items() if k == "logic")
# each line on a logic cell (a different one each, none the first by name),
# the tap and the fill where the line is theirs
PLAN_CASES = []
for _k, (_what, _moves, _rule) in enumerate(PLAN):
    for _cell in (LOGIC[1 + _k % (len(LOGIC) - 1)], "ovis_tap_1", "ovis_fill_1"):
        if KIND[_cell] != "logic" and (_what.startswith("npc") or (_cell == "ovis_fill_1" and "li1" in _what)):
            continue
        PLAN_CASES.append(pytest.param(_cell, _what, _moves, _rule, id=f"{_cell}-{_what}"))


@pytest.fixture(scope="module")
def every_master(run_dir):
    """Every library cell in two rows (R0 and MX), each once per row, with taps."""
    b = _built()
    seq = tuple(arrays.with_taps(list(b.values()), b["ovis_tap_1"], REACH))
    gds = _write(seq, 2, run_dir / "single" / "masters.gds")
    res = rulecheck.check_masters(gds, TOP)
    assert set(res) == set(b), sorted(res)
    assert all(r.count == 0 for r in res.values()), [r.summary() for r in res.values() if r.count]
    return gds


def _save(ly: kdb.Layout, out: Path) -> Path:
    D.require_fab_metal(ly, out)
    out.parent.mkdir(parents=True, exist_ok=True)
    ly.write(str(out))
    return out


def _failing(res: dict) -> dict:
    return {m: r for m, r in res.items() if r.count}


@pytest.mark.parametrize("d", [-STEP, STEP], ids=["down", "up"])
@pytest.mark.parametrize("cell,what,moves,rule", PLAN_CASES)
def test_plan_one_master(every_master, run_dir, cell, what, moves, rule, d):
    """One library cell with one plan line moved by one grid step: of all
    the cells the array places only that one fails, on that line's rule
    (the intact array, the step of 0, passes in the fixture)."""
    ly = D.open_gds(every_master)
    for layer, y, below in moves:
        D.move_line(ly, cell, layer, y, d, below)
    out = _save(ly, run_dir / "single" / "plan" / f"{cell}_{what}_{d}.gds".replace(" ", "_"))
    bad = _failing(rulecheck.check_masters(out, TOP))
    assert set(bad) == {cell}, {m: r.summary() for m, r in bad.items()}
    assert {i[0] for i in bad[cell].items} == {rule}, bad[cell].summary(20)


BOUNDARY = [("wider", 0, 0, STEP, 0, "site_width_um"), ("narrower", 0, 0, -STEP, 0, "site_width_um"),
            ("taller", 0, 0, 0, STEP, "height_tracks"), ("shorter", 0, 0, 0, -STEP, "height_tracks"),
            ("off origin x", STEP, 0, STEP, 0, "prboundary"), ("off origin y", 0, -STEP, 0, -STEP, "prboundary")]


@pytest.mark.parametrize("cell", ["ovis_xgatec_2", "ovis_tap_1", "ovis_fill_1"])
@pytest.mark.parametrize("what,dx0,dy0,dx1,dy1,rule", BOUNDARY, ids=[b[0] for b in BOUNDARY])
def test_prboundary_one_master(every_master, run_dir, cell, what, dx0, dy0, dx1, dy1, rule):
    """One library cell's prBoundary one grid step off: only that cell fails,
    on the prBoundary rule."""
    ly = D.open_gds(every_master)
    w = D.width(ly, cell)
    D.edit(ly, cell, "prboundary", replace=kdb.DBox(dx0, dy0, w + dx1, H + dy1))
    out = _save(ly, run_dir / "single" / "bnd" / f"{cell}_{what}.gds".replace(" ", "_"))
    bad = _failing(rulecheck.check_masters(out, TOP))
    assert set(bad) == {cell}, {m: r.summary() for m, r in bad.items()}
    assert plan(rule) in {i[0] for i in bad[cell].items}, bad[cell].summary(20)


# ================================================================ via census
@functools.cache
def _via_rules() -> vias.ViaRules:
    return vias.rules()


GRID = 20                    # connections per side: 400 in all
PITCH = 2.0                  # um between connections


def _census_layout(path: Path, cuts: dict[int, int], loose: int | None = None) -> list[tuple[float, float]]:
    """GRID x GRID met1-met2 connections, two cuts each unless `cuts` says
    otherwise (index -> cuts, stacked along met2 one via pitch apart); `loose`: that connection's place gets a via1 cut on met1 only,
    beside it. Returns each connection's place as the census gives it (the
    cut centre for one cut, the cuts' centre else)."""
    r = _via_rules()
    ly = kdb.Layout()
    ly.dbu = 0.001
    top = ly.create_cell("t")
    cut, m1, m2 = (ly.layer(*vias.CUT), ly.layer(*vias.MET1[0]), ly.layer(*vias.MET2[0]))
    h = r.cut / 2
    places = []
    for k in range(GRID * GRID):
        x, y = 1.0 + PITCH * (k % GRID), 1.0 + PITCH * (k // GRID)
        n = cuts.get(k, 2)
        ys = [y + (i - (n - 1) / 2) * r.pitch for i in range(n)]
        for cy in ys:
            top.shapes(cut).insert(kdb.DBox(x - h, cy - h, x + h, cy + h))
        lo, hi = ys[0] - h, ys[-1] + h
        top.shapes(m1).insert(kdb.DBox(x - h - r.enc1[0], lo - r.enc1[1], x + h + r.enc1[0], hi + r.enc1[1]))
        top.shapes(m2).insert(kdb.DBox(x - h - r.enc2[0], lo - r.enc2[1], x + h + r.enc2[0], hi + r.enc2[1]))
        places.append((round(x, 4), round(y, 4)))
        if k == loose:
            lx = x + 0.6
            top.shapes(cut).insert(kdb.DBox(lx - h, y - h, lx + h, y + h))
            top.shapes(m1).insert(kdb.DBox(lx - h - 0.06, y - h - 0.06, lx + h + 0.06, y + h + 0.06))
    path.parent.mkdir(parents=True, exist_ok=True)
    ly.write(str(path))
    return places


WHERE = {"first": 0, "middle": GRID * GRID // 2 + GRID // 3, "last": GRID * GRID - 1}


def test_census_all_two_cut_passes(tmp_path):
    _census_layout(tmp_path / "c.gds", {})
    c = vias.count(tmp_path / "c.gds", "t")
    assert len(c.connections) == GRID * GRID and c.multi == GRID * GRID and not c.loose_cuts
    g = vias.gate(c, [])
    assert g.ok and not g.stale, g.summary()


@pytest.mark.parametrize("cuts,ok", [(1, False), (2, True), (3, True)])
@pytest.mark.parametrize("where", list(WHERE))
def test_census_one_connection(tmp_path, where, cuts, ok):
    """One connection with one cut, not listed, among 399 two-cut ones: the
    gate fails naming that place alone; two or three cuts pass."""
    k = WHERE[where]
    places = _census_layout(tmp_path / "c.gds", {k: cuts})
    c = vias.count(tmp_path / "c.gds", "t")
    assert len(c.connections) == GRID * GRID, len(c.connections)
    g = vias.gate(c, [])
    assert g.ok == ok, g.summary()
    if not ok:
        assert [(u.x, u.y) for u in g.unlisted] == [places[k]], g.summary()
        assert f"({places[k][0]:.3f}, {places[k][1]:.3f})" in g.summary()


@pytest.mark.parametrize("where", list(WHERE))
def test_census_one_single_listed(tmp_path, where):
    """The same one-cut connection listed at its place passes; listed one
    grid step off it fails, the connection unlisted and the entry stale."""
    k = WHERE[where]
    places = _census_layout(tmp_path / "c.gds", {k: 1})
    c = vias.count(tmp_path / "c.gds", "t")
    g = vias.gate(c, [places[k]])
    assert g.ok and not g.stale, g.summary()
    off = (places[k][0] + STEP, places[k][1])
    g = vias.gate(c, [off])
    assert not g.ok and [(u.x, u.y) for u in g.unlisted] == [places[k]] and g.stale == [off], g.summary()


def test_census_names_every_single_not_the_first(tmp_path):
    """Two one-cut connections, the first and the last: both named when
    neither is listed, the last alone when the first is."""
    first, last = WHERE["first"], WHERE["last"]
    places = _census_layout(tmp_path / "c.gds", {first: 1, last: 1})
    c = vias.count(tmp_path / "c.gds", "t")
    g = vias.gate(c, [])
    assert [(u.x, u.y) for u in g.unlisted] == [places[first], places[last]], g.summary()
    g = vias.gate(c, [places[first]])
    assert not g.ok and [(u.x, u.y) for u in g.unlisted] == [places[last]], g.summary()


@pytest.mark.parametrize("where", list(WHERE))
def test_census_one_loose_cut(tmp_path, where):
    """One via1 cut on met1 alone beside 400 two-cut connections: the gate
    fails naming that cut; every connection still counts two cuts."""
    k = WHERE[where]
    places = _census_layout(tmp_path / "c.gds", {}, loose=k)
    c = vias.count(tmp_path / "c.gds", "t")
    assert c.multi == GRID * GRID and c.loose_cuts == [(round(places[k][0] + 0.6, 4), places[k][1])], c.loose_cuts
    g = vias.gate(c, [])
    assert not g.ok and "1 via1 cuts outside met1/met2" in g.summary(), g.summary()


# ================================================================ STA over corners
SPEC = Spec.load()
VERILOG = Path(__file__).parent / "cases" / f"{SPEC.top}.v"
TIMED = [c.name for c in SPEC.timed()]
TERMS = ("setup", "hold", "max slew", "max capacitance", "max fanout")
LIMIT_KEY = {"max slew": "limits.max_transition_ns", "max capacitance": "limits.max_capacitance_pf"}
# Each raises its term's slack one for one: the period (setup), and the
# output's minimum delay, whose negative is the capturing flop's hold
# requirement (hold).
SLACK_KEY = {"setup": "clock.period_ns", "hold": "io.output_delay_min_ns"}
# the port whose own limit is moved (it drives one adder pin); not the first
PORT = "rb_7"


def failing(res: sta.StaResult) -> set[str]:
    """The terms of one corner's verdict that fail (as the block's sign-off
    test judges them)."""
    out = {t for t, met in (("setup", res.setup.met), ("hold", res.hold.met)) if not met}
    return out | {check for check, n in res.violations.items() if n}


def verdict(results: dict[str, sta.StaResult]) -> dict[str, set[str]]:
    """Corner -> failing terms, for every corner that fails."""
    assert set(results) == set(TIMED), sorted(results)
    return {c: f for c, r in results.items() if (f := failing(r))}


@pytest.fixture(scope="module")
def sta_base(block, library, run_dir):
    """The routed block extracted at each timed corner's RC and timed there
    with the spec: (SPEF per corner, result per corner)."""
    pnr, _, _ = block
    spef = {}
    for c in SPEC.timed():
        if c.rc not in spef:
            spef[c.rc] = rcx.extract(pnr.def_file, library["lef"], run_dir / "single" / "rcx", c.rc, SPEC).spef
    timed = {c.name: sta.time_block(None, VERILOG, None, run_dir / "single" / "sta" / c.name, c.name, SPEC,
                                    spef=spef[c.rc]) for c in SPEC.timed()}
    assert verdict(timed) == {}, {c: failing(r) for c, r in timed.items()}
    return {c.name: spef[c.rc] for c in SPEC.timed()}, timed


def _time(spef: dict, corner: str, folder: Path, spec: Spec = SPEC, sdc: str | None = None) -> sta.StaResult:
    return sta.time_block(None, VERILOG, None, folder, corner, spec, spef=spef[corner], sdc_text=sdc)


# ---- on a copy of OpenSTA's report ----------------------------------------
def _edit_slack(text: str, start: str, end: str, value: str) -> str:
    i, j = text.index(start), text.index(end)
    part, n = re.subn(r"^(\s*)-?[\d.]+(\s+slack \()(?:MET|VIOLATED)\)",
                      lambda m: f"{m.group(1)}{value}{m.group(2)}"
                                f"{'VIOLATED' if value.startswith('-') else 'MET'})",
                      text[i:j], count=1, flags=re.M)
    assert n == 1, f"no slack line in {start}"
    return text[:i] + part + text[j:]


def _edit_limit(text: str, check: str, past: bool) -> str:
    """The worst pin of `check` in the verbose report (report_check_types
    -verbose) set just past its limit (one unit of the report: 1e-6, or one
    fanout) or exactly at it; a fanout past its limit is listed by
    -violators too (an overshoot of 1e-6 ns or pF is below OpenSTA's
    tolerance for that list)."""
    i, j = text.index("OVIS_LIMITS"), text.index("OVIS_NETS")
    body = text[i:j]
    k = body.index(f"\n{check}\n")
    stop = min((body.index(f"\n{o}\n", k + 1) for o in sta.CHECKS if f"\n{o}\n" in body[k + 1:]),
               default=len(body))
    block = body[k:stop]
    value = check.split()[1]
    limit = float(re.search(rf"^{check}\s+(-?[\d.]+)\s*$", block, re.M).group(1))
    unit = 1 if check == "max fanout" else 1e-6
    got = limit + unit if past else limit
    fmt = (lambda v: f"{v:g}") if check == "max fanout" else (lambda v: f"{v:.6f}")
    block = re.sub(rf"^({value}\s+)-?[\d.]+\s*$", lambda m: m.group(1) + fmt(got), block, count=1, flags=re.M)
    block = re.sub(r"^(Slack\s+)-?[\d.]+ \((?:MET|VIOLATED)\)",
                   lambda m: m.group(1) + (f"-{fmt(unit)} (VIOLATED)" if past else f"{fmt(0)} (MET)"),
                   block, count=1, flags=re.M)
    text = text[:i] + body[:k] + block + body[stop:] + text[j:]
    if past and check == "max fanout":
        pin = re.search(r"^Pin (\S+)", block, re.M).group(1)
        row = (f"{check}\n\nPin Limit Fanout Slack\n---\n"
               f"{pin} {fmt(limit)} {fmt(got)} -{fmt(unit)} (VIOLATED)\n\n")
        at = text.index("OVIS_VIOLATORS\n") + len("OVIS_VIOLATORS\n")
        text = text[:at] + row + text[at:]
    return text


def _reparse(monkeypatch, res: sta.StaResult, spef: Path, text: str, folder: Path) -> sta.StaResult:
    """time_block on a copy of a real run's report: the tool is not run
    again, its report is `text` (the run's own SDC read-back beside it)."""
    def fake_run(cmd, cwd, log, **kw):
        Path(cwd, log).write_text(text)
        shutil.copyfile(res.used_sdc, Path(cwd) / res.used_sdc.name)
        return text
    monkeypatch.setattr(sta, "run", fake_run)
    return sta.time_block(None, VERILOG, None, folder, res.corner, SPEC, spef=spef)


@BLOCK
@pytest.mark.parametrize("past", [True, False], ids=["past", "at"])
@pytest.mark.parametrize("term", TERMS)
@pytest.mark.parametrize("corner", TIMED)
def test_report_copy_one_corner_one_term(sta_base, run_dir, monkeypatch, corner, term, past):
    """A copy of one corner's report with one value moved to one unit past
    its limit (slack -0.000001 ns; the worst pin's slew or capacitance
    1e-6 over, its fanout one over): that corner fails on that term alone,
    the other corner passes on its own report; at the limit (slack 0,
    value equal to the limit) both pass."""
    spef, timed = sta_base
    text = Path(timed[corner].report).read_text()
    value = "-0.000001" if past else "0.000000"
    if term == "setup":
        edited = _edit_slack(text, "OVIS_SETUP", "OVIS_HOLD", value)
    elif term == "hold":
        edited = _edit_slack(text, "OVIS_HOLD", "OVIS_VIOLATORS", value)
    else:
        edited = _edit_limit(text, term, past)
    assert edited != text
    folder = run_dir / "single" / "copy" / f"{corner}_{term.replace(' ', '_')}_{past}"
    mine = _reparse(monkeypatch, timed[corner], spef[corner], edited, folder)
    got = verdict({**timed, corner: mine})
    assert got == ({corner: {term}} if past else {}), got
    if term in sta.CHECKS and past:
        assert mine.violations[term] == 1, mine.violations


# ---- real OpenSTA runs ----------------------------------------------------
def _one_spec(timed, term: str, past: bool) -> tuple[Spec, str]:
    """A spec copy (both corners) whose `term` fails at the corner with the
    least margin by one step and passes at the other; returns the copy and
    that corner."""
    if term in ("setup", "hold"):
        slack = {c: getattr(r, term).slack_ns for c, r in timed.items()}
        worst = min(slack, key=slack.get)
        assert all(s - slack[worst] > 0.001 for c, s in slack.items() if c != worst), slack
        delta = -0.001 if past else 0.001
        return SPEC.replaced(SLACK_KEY[term], round(SPEC.get(SLACK_KEY[term]) + delta - slack[worst], 6)), worst
    value = {c: r.worst[term] for c, r in timed.items()}
    worst = max(value, key=value.get)
    step = 0.001 if term == "max slew" else 0.000001
    assert all(value[worst] - v > step for c, v in value.items() if c != worst), value
    return SPEC.replaced(LIMIT_KEY[term], round(value[worst] - step if past else value[worst] + step, 6)), worst


@BLOCK
@pytest.mark.parametrize("past", [True, False], ids=["past", "inside"])
@pytest.mark.parametrize("term", ["setup", "hold", "max slew", "max capacitance"])
def test_one_spec_fails_one_corner(sta_base, run_dir, term, past):
    """One spec copy for every corner, its `term` moved to one step past the
    corner with the least margin (setup: ss, the slow corner; hold: the
    corner whose short path is fastest; slew and capacitance: ss, max RC):
    that corner fails on that term alone and the other passes; one step
    inside, both pass. (Fanout is the same netlist at every corner.)"""
    spef, timed = sta_base
    spec, worst = _one_spec(timed, term, past)
    folder = run_dir / "single" / "one_spec" / f"{term.replace(' ', '_')}_{past}"
    got = verdict({c: _time(spef, c, folder / c, spec) for c in TIMED})
    assert got == ({worst: {term}} if past else {}), (worst, got)


def _corner_sdc(timed, spef, corner: str, term: str, past: bool, folder: Path) -> str:
    """The SDC of `corner` alone with `term` one step past its limit (or one
    step inside): the period or the hold requirement for the worst path, a
    limit on the one port PORT for slew, capacitance and fanout."""
    base = sdc_text(SPEC, corner)
    if term in ("setup", "hold"):
        slack = getattr(timed[corner], term).slack_ns
        delta = -0.001 if past else 0.001
        return sdc_text(SPEC.replaced(SLACK_KEY[term], round(SPEC.get(SLACK_KEY[term]) + delta - slack, 6)), corner)
    port = f"[get_ports {PORT}]"
    if term == "max slew":   # a port's slew is the spec's input transition
        value, step = SPEC.get("io.input_transition_ns"), 0.001
        limit = round(value - step, 6) if past else value
        return base + f"set_max_transition {limit} {port}\n"
    if term == "max fanout":
        return base + f"set_max_fanout {0.999 if past else 1} {port}\n"
    # capacitance: the port's net, read from a run where its limit binds
    probe = _time(spef, corner, folder / "probe", sdc=base + f"set_max_capacitance 0.0001 {port}\n")
    value = probe.worst["max capacitance"]
    assert probe.violations["max capacitance"] == 1 and value > 0.001, (probe.violations, probe.worst)
    return base + f"set_max_capacitance {round(value - 0.000001 if past else value + 0.000001, 6)} {port}\n"


@BLOCK
@pytest.mark.parametrize("past", [True, False], ids=["past", "inside"])
@pytest.mark.parametrize("term", TERMS)
@pytest.mark.parametrize("corner", TIMED)
def test_one_corner_sdc_one_item(sta_base, run_dir, corner, term, past):
    """`corner` timed from an SDC copy with one item one step past its limit
    (the worst path's slack -1 ps; one port's slew, capacitance or fanout
    over a limit set on that port alone), the other corner from the spec:
    the verdict fails at that corner on that term alone, one pin for the
    limits; one step inside (or at the limit) nothing fails."""
    spef, timed = sta_base
    folder = run_dir / "single" / "one_sdc" / f"{corner}_{term.replace(' ', '_')}_{past}"
    sdc = _corner_sdc(timed, spef, corner, term, past, folder)
    mine = _time(spef, corner, folder / "run", sdc=sdc)
    got = verdict({**timed, corner: mine})
    assert got == ({corner: {term}} if past else {}), got
    if term in ("setup", "hold"):
        path = getattr(mine, term)
        assert abs(path.slack_ns - (-0.001 if past else 0.001)) <= 2e-6, path
    elif past:
        assert mine.violations[term] == 1, mine.violations

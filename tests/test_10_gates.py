"""Gates just past and just inside their limits, on CS-C0 x1 between taps:

- each kind of kit rule the generator relies on (width, spacing, enclosure,
  extension, area): a damage that the deck(s) checking it catch, by name,
  and the same edit at the rule that both decks pass;
- LVS: one device's W off by +-1.5% fails (netgen's 1%), +-0.5% passes;
- the vector test: a Verilog model with one output value flipped fails on
  that vector; the real model passes on the same netlist.
"""
from __future__ import annotations

import re
from pathlib import Path

import klayout.db as kdb
import pytest

import damage
import damage_rules
from conftest import case_gds
from ovis import library as lib
from ovis.description import load
from ovis.generator import build, write_gds
from ovis.library import CDL
from ovis.rules import Rules
from ovis.signoff import klayout_drc, lvs, magic
from ovis.signoff.vectors import VectorMismatch, euler_sequence, vector_test

CELL, TAP = "ovis_csc0_1", "ovis_tap_1"
R = Rules()


@pytest.fixture(scope="module")
def csc0():
    return build("csc0", 1)


@pytest.fixture(scope="module")
def base(run_dir, csc0):
    gds = run_dir / "gates" / "base.gds"
    write_gds([csc0, build("tap", 1)], gds)
    return gds


def _poly_end(gds: Path, x: float) -> tuple[float, float]:
    """(bottom of the gate poly at x, bottom of the diffusion it crosses), um."""
    ly = kdb.Layout()
    ly.read(str(gds))
    c = ly.cell(CELL)
    at = kdb.Region(kdb.Box(round(x * 1000) - 1, -10**6, round(x * 1000) + 1, 10**6))
    poly = kdb.Region(c.shapes(ly.layer(*R.layers["poly"]))).interacting(at).bbox()
    diff = kdb.Region(c.shapes(ly.layer(*R.layers["diff"]))).interacting(at).bbox()
    return poly.bottom / 1000, diff.bottom / 1000


def _pad_end(gds: Path, pad) -> float:
    """li1 end enclosure of the top licon under a gate pad, um."""
    ly = kdb.Layout()
    ly.read(str(gds))
    c = ly.cell(CELL)
    win = kdb.Region(kdb.Box(*(round(v * 1000) for v in pad)))
    licons = kdb.Region(c.shapes(ly.layer(*R.layers["licon1"]))).inside(win)
    return round(pad[3] - licons.bbox().top / 1000, 3)


# ---------------------------------------------------------------- kit rules
# kind -> (kit rule in our rule table, edit past the limit, edit at the limit
# (None: the cell itself draws the rule's minimum), the name each deck reports
# it under, or None where the deck does not catch it). Measured with
# sky130A's Magic tech and sky130A_mr.drc.
def _kinds(csc0, base):
    gx = csc0.notes["gate_x"][0]
    hw = R.devices["gate_length_um"] / 2     # a gate line is drawn at the device length
    pad = csc0.pins["C0"][0][1]
    enc = _pad_end(base, pad)                # the pad's li1 end beyond its top licon, as drawn
    li5 = R.rule("li1_enc_licon_end").min
    poly_bottom, diff_bottom = _poly_end(base, gx)
    endcap = round(diff_bottom - poly_bottom, 3)
    # the notch sits on the bare gate poly just above the n diffusion
    notch = R.pitch["ndiff_window_um"][1] + 0.20
    a = R.rule("met1_area").min
    w = R.rule("met1_width").min
    # met1 island w wide; lengths on the grid just below and just above the area
    short = R.snap(a / w - R.grid / 2)
    long_ = round(short + R.grid, 3)
    assert w * short < a <= w * long_, (w, short, long_)

    def trim_end(cap):
        return dict(cut=[("poly", (gx - hw, poly_bottom, gx + hw, diff_bottom - cap))])

    def trim_pad(e):
        return dict(cut=[("li1", (pad[0], round(pad[3] - (enc - e), 3), pad[2], pad[3]))])

    def island(length):
        return dict(add=[("met1", (1.0, 2.5, 1.0 + w, 2.5 + length))])

    return {
        # a 0.005 notch in the gate poly between diffusion and pad: 0.145 wide
        "width": ("poly_width", dict(cut=[("poly", (gx + hw - R.grid, notch, gx + hw, notch + 0.30))]), None,
                  {"magic": "(poly.1a)", "klayout": "poly.1a"}),
        # the Y route widened toward the C0 pad: 0.165 from it, then 0.17
        "spacing": ("li1_space", ("li1_gap", R.rule("li1_space").min - R.grid), ("li1_gap", R.rule("li1_space").min),
                    {"magic": "(li.3)", "klayout": "li.3"}),
        # the C0 pad's li1 end 0.005 short of its licon's 0.08 end enclosure
        # (the li1 pin shape over the pad cut with it: Magic reads it as li1)
        "enclosure": ("li1_enc_licon_end", trim_pad(li5 - R.grid), trim_pad(li5) if enc > li5 else None,
                      {"magic": "(li.5)", "klayout": "li.5"}),
        # the gate poly's end beyond the n diffusion: 0.125, then 0.13
        "extension": ("poly_endcap", trim_end(R.rule("poly_endcap").min - R.grid),
                      trim_end(R.rule("poly_endcap").min) if endcap > R.rule("poly_endcap").min else None,
                      {"magic": "(poly.8)", "klayout": None}),
        # a lone met1 island just below and just above m1.6
        "area": ("met1_area", island(short), island(long_), {"magic": "(met1.6)", "klayout": "m1.6"}),
    }


def _damaged(csc0, base, run_dir, kind, edit, tag):
    out = run_dir / "gates" / f"{kind}_{tag}.gds"
    if isinstance(edit, tuple) and edit[0] == "li1_gap":
        pad = csc0.pins["C0"][0][1]
        return damage.li1_spacing_cut(base, CELL, TAP, pad[0], pad, out, "ovis_d", gap=edit[1])
    return damage.edit(base, CELL, TAP, out, "ovis_d", **edit)


def _decks(gds, run_dir, tag):
    return {"magic": magic.drc(gds, "ovis_d", run_dir / "gates" / f"{tag}_magic"),
            "klayout": klayout_drc.drc(gds, "ovis_d", run_dir / "gates" / f"{tag}_klayout")}


KINDS = ["width", "spacing", "enclosure", "extension", "area"]


@pytest.mark.parametrize("kind", KINDS)
def test_kit_rule_past_the_limit(csc0, base, run_dir, kind):
    rule, past, _, names = _kinds(csc0, base)[kind]
    assert any(names.values()), f"{kind}: no deck catches it"
    gds = _damaged(csc0, base, run_dir, kind, past, "past")
    for deck, res in _decks(gds, run_dir, f"{kind}_past").items():
        name = names[deck]
        if name is None:
            # Coverage fact for the README table: this deck misses it.
            assert res.count == 0, f"{deck} now catches {kind} ({R.rule(rule).kit}): update the coverage table; {res.summary()}"
            continue
        assert res.count > 0, f"{deck} missed {kind} ({R.rule(rule).kit}) past the limit"
        other = [i for i in res.items if name not in i[0]]
        assert not other, f"{deck}: {kind} damage also hit {other}"


@pytest.mark.parametrize("kind", KINDS)
def test_kit_rule_at_the_limit(csc0, base, run_dir, kind):
    """The same edit at the rule passes both decks; where the cell already
    draws the kit minimum, the cell itself is that case (checked here)."""
    rule, _, at, _ = _kinds(csc0, base)[kind]
    if at is None:
        gds, tag = damage.edit(base, CELL, TAP, run_dir / "gates" / "clean.gds", "ovis_d"), "clean"
        assert rule in ("poly_width", "li1_enc_licon_end", "poly_endcap")
        drawn = R.devices["gate_length_um"] if rule == "poly_width" else getattr(R, rule)
        assert drawn == R.rule(rule).min, f"{rule} is not drawn at its minimum"
    else:
        gds, tag = _damaged(csc0, base, run_dir, kind, at, "at"), f"{kind}_at"
    for deck, res in _decks(gds, run_dir, tag).items():
        assert res.count == 0, f"{deck} at the {kind} limit: {res.summary()}"


# ------------------------------------------------ coverage facts of the README
# Rows of the README's rule-coverage table marked (m): each damage is applied
# here, with the metal gone from every layer Magic reads as that conductor
# (damage.cut_conductor), and each deck must give the row's verdict (else the
# table is stale).
def _rail_mcon(base) -> tuple[float, float, float, float]:
    """The first mcon of the VGND rail (centred on y = 0), um."""
    ly = kdb.Layout()
    ly.read(str(base))
    c = ly.cell(CELL)
    cuts = sorted(b for b in (p.bbox() for p in kdb.Region(c.shapes(ly.layer(*R.layers["mcon"]))).each())
                  if b.bottom < 0 < b.top)
    assert cuts, "no mcon on the VGND rail"
    b = cuts[0]
    return b.left / 1000, b.bottom / 1000, b.right / 1000, b.top / 1000


def _coverage(csc0, base, what: str, end: float):
    """(damage, the name each deck reports it under, or None where it misses it)."""
    if what == "li.5 pad end":
        pad = csc0.pins["C0"][0][1]
        enc = _pad_end(base, pad)
        return (dict(cut=[("li1", (pad[0], round(pad[3] - (enc - end), 3), pad[2], pad[3]))]),
                {"magic": "(li.5)", "klayout": "li.5"})
    x0, y0, x1, y1 = _rail_mcon(base)
    # the rail's met1 cut back to `end` above the mcon over a window wider than the
    # cut, so only the top side of its enclosure drops (its sides keep m1.5's 0.06)
    return (dict(cut=[("met1", (x0 - 0.2, round(y1 + end, 3), x1 + 0.2, 1.0))]),
            {"magic": "(met1.4)", "klayout": "m1.4"})


@pytest.mark.parametrize("what,end", [("li.5 pad end", 0.075), ("li.5 pad end", 0.04), ("li.5 pad end", 0.0),
                                      ("m1.4", 0.025)])
def test_deck_coverage_fact(csc0, base, run_dir, what, end):
    """README: li.5 on a pad's end (cut to 0.075, 0.04 or 0) and m1.4 at
    0.025 are caught by both decks, by that rule only."""
    edit, names = _coverage(csc0, base, what, end)
    tag = f"cover_{what.split()[0]}_{end:g}".replace(".", "p")
    gds = damage.edit(base, CELL, TAP, run_dir / "gates" / f"{tag}.gds", "ovis_d", **edit)
    for deck, res in _decks(gds, run_dir, tag).items():
        if names[deck] is None:
            assert res.count == 0, f"{deck} now catches {what} at {end}: update the README table; {res.summary()}"
            continue
        assert res.count > 0 and all(names[deck] in i[0] for i in res.items), f"{deck}: {res.summary()}"


# The README's row "vertical plan": each plan line of the cell moved one grid
# step each way (damage_rules.move_line: what leaves a conductor leaves its
# pin shape too). Neither deck knows the plan; the one thing they see is a
# li1 rail cut back, which opens a slit under the li1 that joins the rail
# (li.3 in both).
PLAN_LINES = ["nwell bottom", "nwell overhang", "implant edge", "nsdm overhang", "psdm overhang",
              "VGND rail edge", "VPWR rail shift", "VGND li1 rail edge", "VPWR li1 rail shift",
              "npc band bottom", "npc band top"]
# (line, step) -> the rules each deck names (the first of them always);
# every other move passes both. Magic adds its core li1 spacing (li.c2).
_SLIT = {"magic": ("(li.3)", "(li.c2)"), "klayout": ("li.3",)}
PLAN_SEEN = {("VGND li1 rail edge", -R.grid): _SLIT, ("VPWR li1 rail shift", R.grid): _SLIT}


@pytest.mark.parametrize("d", [-R.grid, R.grid], ids=["down", "up"])
@pytest.mark.parametrize("what", PLAN_LINES)
def test_plan_line_coverage_fact(base, run_dir, what, d):
    moves = damage_rules.PLAN_MOVES[what]
    tag = f"plan_{what}_{'up' if d > 0 else 'down'}".replace(" ", "_")
    gds = damage_rules.move_plan(base, CELL, moves, d, run_dir / "gates" / f"{tag}.gds", "ovis_d")
    seen = PLAN_SEEN.get((what, d), {})
    for deck, res in _decks(gds, run_dir, tag).items():
        if deck not in seen:
            assert res.count == 0, f"{deck} now catches {what} moved {d:+g}: update the README table; {res.summary()}"
            continue
        names = seen[deck]
        assert res.count > 0 and any(names[0] in i[0] for i in res.items), f"{deck}: {res.summary()}"
        assert all(any(n in i[0] for n in names) for i in res.items), f"{deck}: {res.summary(30)}"


# Case c-pin-shape-under-cut: a cut on the drawing layer alone leaves the
# pin-purpose shape over the place, which Magic reads as the same metal.
PIN_CASE = Path(__file__).parent / "fixtures" / "cases" / "c-pin-shape-under-cut"


def _drawing_only(base, layer: str, box, out: Path) -> Path:
    """The old damage, kept here only to show what it did: `box` cut from
    the drawing layer alone, the cell between two taps."""
    ly = kdb.Layout()
    ly.read(str(base))
    c = ly.cell(CELL)
    shapes = c.shapes(ly.layer(*R.layers[layer]))
    reg = kdb.Region(shapes) - kdb.Region(kdb.Box(*(round(v * 1000) for v in box)))
    shapes.clear()
    shapes.insert(reg)
    assert damage.conductor_faults(ly), "the drawing-only cut left no pin shape off the metal"
    top = ly.create_cell("ovis_d")
    x = 0
    for inst in (TAP, CELL, TAP):
        top.insert(kdb.CellInstArray(ly.cell(inst).cell_index(), kdb.Trans(x, 0)))
        x += round(damage.cell_width(ly, inst) * 1000)
    out.parent.mkdir(parents=True, exist_ok=True)
    ly.write(str(out))
    return out


def test_case_pin_shape_under_cut_cell(csc0, base, run_dir):
    """The case's four rows: csc0_1 between taps, the C0 pad's li1 cut 0.04
    at its top end, and the VGND rail's met1 cut back to 0.025 above its
    first mcon; on the drawing layer alone Magic passes both (the pin shape
    is still metal to it), on every layer Magic reads as that metal it
    flags li.5 four times and met1.4 once; KLayout flags each once either way."""
    assert (PIN_CASE / "README.md").is_file()
    pad = csc0.pins["C0"][0][1]
    x0, y0, x1, y1 = _rail_mcon(base)
    rows = {"li1": ((pad[0], round(pad[3] - 0.04, 3), pad[2], pad[3]), "(li.5)", 4, "li.5"),
            "met1": ((x0 - 0.2, round(y1 + 0.025, 3), x1 + 0.2, 1.0), "(met1.4)", 1, "m1.4")}
    for layer, (box, mname, mcount, kname) in rows.items():
        tag = f"pincase_{layer}"
        only = _drawing_only(base, layer, box, run_dir / "gates" / f"{tag}_drawing.gds")
        whole = damage.edit(base, CELL, TAP, run_dir / "gates" / f"{tag}_both.gds", "ovis_d", cut=[(layer, box)])
        assert not damage.conductor_faults(damage_rules.open_gds(whole))
        drawing, both = _decks(only, run_dir, f"{tag}_drawing"), _decks(whole, run_dir, f"{tag}_both")
        assert drawing["magic"].count == 0, drawing["magic"].summary()
        assert both["magic"].count == mcount and all(mname in i[0] for i in both["magic"].items), \
            both["magic"].summary()
        for res in (drawing["klayout"], both["klayout"]):
            assert res.count == 1 and kname in res.items[0][0], res.summary()


def _flagged(res, xs: list[float]) -> list[float]:
    """The structures (each from its x, 5 um or more apart, rightwards) that
    hold a marker: a marker belongs to the last structure starting left of it
    (a pad is centred on its x, hence 1 um of slack)."""
    return sorted({max(x for x in xs if x <= (b[0] + b[2]) / 2 + 1.0) for _, b in res.items})


def test_case_pin_shape_under_cut_structures(run_dir):
    """The case's stand-alone structures: a pad end cut to 0.04 or 0, a rail
    met1 cut to 0.025 over an mcon; each deck flags each cut, except Magic
    where an uncut pin shape still covers it. The copy check names exactly
    the structures whose pin shape lies off the drawn metal."""
    pads, rails = (case_gds(PIN_CASE / f"{n}.gds", run_dir / "gates") for n in ("pads_li5", "rail_m14"))
    px, rx = [0.0, 5.0, 10.0, 15.0, 20.0], [0.0, 10.0, 20.0]
    m = magic.drc(pads, "li5", run_dir / "gates" / "pincase_pads_magic")
    k = klayout_drc.drc(pads, "li5", run_dir / "gates" / "pincase_pads_klayout")
    assert all("(li.5)" in i[0] for i in m.items) and all("li.5" in i[0] for i in k.items)
    assert _flagged(m, px) == [5.0, 10.0] and _flagged(k, px) == [5.0, 10.0, 15.0, 20.0]
    m = magic.drc(rails, "m14b", run_dir / "gates" / "pincase_rails_magic")
    k = klayout_drc.drc(rails, "m14b", run_dir / "gates" / "pincase_rails_klayout")
    assert all("(met1.4)" in i[0] for i in m.items) and all("m1.4" in i[0] for i in k.items)
    assert _flagged(m, rx) == [10.0] and _flagged(k, rx) == [10.0, 20.0]
    off = damage.conductor_faults(damage_rules.open_gds(pads))
    assert len(off) == 2 and all("67/16 off drawn li1" in f for f in off), off
    off = damage.conductor_faults(damage_rules.open_gds(rails))
    assert len(off) == 1 and "68/16 off drawn met1" in off[0], off


# ---------------------------------------------------------------- LVS
@pytest.fixture(scope="module")
def layout_net(base, run_dir):
    return magic.extract_lvs(base, CELL, run_dir / "gates" / "lvs_ext")


def _cdl_with_w(run_dir, device: str, factor: float, tag: str) -> Path:
    """The hand-written CDL with one device's W scaled, in the run folder."""
    text = (CDL / f"{CELL}.cdl").read_text()
    pat = re.compile(rf"^({device}\s.*\bw=)(\S+)", re.M)
    m = pat.search(text)
    assert m, f"no {device} with a w= in {CELL}.cdl"
    w = float(m.group(2)) * factor
    out = run_dir / "gates" / f"{CELL}_w{tag}.cdl"
    out.write_text(pat.sub(lambda mm: f"{mm.group(1)}{w:.6g}", text, count=1))
    return out


@pytest.mark.parametrize("device", ["XMP0", "XMN0"])
@pytest.mark.parametrize("pct,match", [(+1.5, False), (-1.5, False), (+0.5, True), (-0.5, True)])
def test_lvs_width_tolerance(layout_net, run_dir, device, pct, match):
    cdl = _cdl_with_w(run_dir, device, 1 + pct / 100, f"{device}_{pct:+g}")
    res = lvs.lvs(layout_net, CELL, [cdl], CELL, run_dir / "gates" / f"lvs_{device}_{pct:+g}",
                  ports=load("csc0").ports)
    assert res.match == match, f"{device} W {pct:+g}%: {res.summary()}"
    if not match:
        assert any("property errors" in r for r in res.reasons), res.reasons


# ---------------------------------------------------------------- vectors
@pytest.fixture(scope="module")
def rc_net(base, run_dir):
    return magic.extract_rc(base, CELL, run_dir / "gates" / "rc_ext")


def _flipped_model(run_dir, cell, v: dict) -> Path:
    """views/ovis.v with Y of the x1 model inverted at the one legal vector v,
    in the run folder."""
    text = (lib.VIEWS / "ovis.v").read_text()
    head = f"module {cell.lib_name(1)} "
    start = text.index(head)
    end = text.index("endmodule", start)
    body = text[start:end]
    expr = f"({cell.function})"
    term = " & ".join(p if v[p] else f"!{p}" for p in cell.inputs)
    assert text.count(head) == 1 and body.count(expr) == 1, f"{expr} found {body.count(expr)} times in {head}"
    out = run_dir / "gates" / "flipped.v"
    out.write_text(text[:start] + body.replace(expr, f"(({cell.function}) ^ ({term}))") + text[end:])
    return out


def test_flipped_model_value_fails_on_that_vector(rc_net, run_dir):
    cell = load("csc0")
    seq = euler_sequence(cell)
    v = {"C0": 0, "C1": 1, "CIN": 1}
    assert cell.legal(v), v
    k = seq.index(v)
    model = _flipped_model(run_dir, cell, v)
    with pytest.raises(VectorMismatch) as e:
        vector_test(cell, 1, rc_net, model, "tt_025C_1v80", run_dir / "gates" / "vec_flipped")
    msg = str(e.value)
    assert f": vector {k} {v}" in msg, msg
    want = cell.evaluate(v)
    assert f"function {want}, spice {want}, verilog {1 - want}" in msg, msg
    # the real model on the same netlist passes
    n = vector_test(cell, 1, rc_net, lib.VIEWS / "ovis.v", "tt_025C_1v80", run_dir / "gates" / "vec_real")
    assert n == len(seq)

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
        "enclosure": ("li1_enc_licon_end", trim_pad(li5 - R.grid), trim_pad(li5) if enc > li5 else None,
                      {"magic": None, "klayout": "li.5"}),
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
# Rows of the README's rule-coverage table marked (m) for a deck that misses a
# damage: each such damage is applied here and the deck that misses it must
# still miss it (else the table is stale), the other must name it.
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
    """(damaged layout, deck that misses it, deck that names it, its name)."""
    if what == "li.5 pad end":
        pad = csc0.pins["C0"][0][1]
        enc = _pad_end(base, pad)
        return (dict(cut=[("li1", (pad[0], round(pad[3] - (enc - end), 3), pad[2], pad[3]))]),
                "magic", "klayout", "li.5")
    x0, y0, x1, y1 = _rail_mcon(base)
    # the rail's met1 cut back to `end` above the mcon over a window wider than the
    # cut, so only the top side of its enclosure drops (its sides keep m1.5's 0.06)
    return (dict(cut=[("met1", (x0 - 0.2, round(y1 + end, 3), x1 + 0.2, 1.0))]), "magic", "klayout", "m1.4")


@pytest.mark.parametrize("what,end", [("li.5 pad end", 0.04), ("li.5 pad end", 0.0), ("m1.4", 0.025)])
def test_deck_coverage_fact(csc0, base, run_dir, what, end):
    edit, misses, names, rule = _coverage(csc0, base, what, end)
    tag = f"cover_{rule}_{end:g}".replace(".", "p")
    gds = damage.edit(base, CELL, TAP, run_dir / "gates" / f"{tag}.gds", "ovis_d", **edit)
    res = _decks(gds, run_dir, tag)
    assert res[misses].count == 0, f"{misses} now catches {what} at {end}: update the README table; {res[misses].summary()}"
    assert res[names].count > 0 and all(rule in i[0] for i in res[names].items), res[names].summary()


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

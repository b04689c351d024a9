"""OVIS's own rule checks, for what neither kit deck checks in our cells.

Our cells sit outside areaid.sc and areaid.core, where Magic regenerates npc
and never checks a drawn one, the KLayout deck checks npc only inside
areaid.core, and neither deck checks the implant enclosure of a tap. Nor does
any deck know the fixed vertical plan that lets any two cells abut.

Two entry points, both klayout.db region operations in the file's own
database unit (limits are converted from um; a limit that is not a whole
number of database units is an error, never rounded):

- `check(gds, top)`: enclosures on the flattened layout (a cell, an abutment
  array, a routed block): npc around poly licons (licon.15), npc to gates
  (npc.4), nsdm/psdm around diffusion (nsd.5a) and around taps (nsd.5b).
- `check_plan(gds, cell, kind)`: one library cell's vertical plan (nwell,
  implant edge and overhangs, met1 and li1 rails) and its prBoundary.
  `check_masters(gds, top)` runs it on every library cell a layout places.

Every limit is the rule's kit minimum: the generator may draw relaxed
values, the check is the sign-off limit. Items carry the rule as the rule
table names it, e.g. `npc_enc_polylicon (licon.15)` or `nwell_bottom_um (plan)`,
and a box in um.
"""
from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as kdb

from ovis.rules import Rules
from ovis.stream import read_layout
from ovis.signoff.results import Box, DrcResult

KINDS = ("logic", "tap", "fill")
_EUCLID = kdb.Metrics.Euclidian


class RuleCheckError(ValueError):
    """Bad input: a missing file or cell, an unknown kind, a limit off the dbu grid."""


@dataclass
class RuleResult(DrcResult):
    cell: str = ""
    seen: dict[str, int] = field(default_factory=dict)   # shapes each rule looked at

    def summary(self, first: int = 5) -> str:
        return f"{self.cell}: " + super().summary(first).replace("DRC errors", "rule errors")


class _Layout:
    """A layout read once, with um <-> dbu conversion that never rounds a limit."""

    def __init__(self, gds: Path, rules: Rules):
        gds = Path(gds)
        if not gds.is_file():
            raise RuleCheckError(f"rulecheck: cannot read {gds}")
        self.ly = read_layout(gds, "rulecheck")
        self.gds = gds
        self.r = rules
        self.dbu = self.ly.dbu

    def cell(self, name: str) -> kdb.Cell:
        if not self.ly.has_cell(name):
            raise RuleCheckError(f"rulecheck: cell {name} is not in {self.gds}")
        return self.ly.cell(name)

    def d(self, um: float) -> int:
        n = um / self.dbu
        if abs(n - round(n)) > 1e-6:
            raise RuleCheckError(f"rulecheck: {um} um is not a whole number of database units ({self.dbu} um)")
        return round(n)

    def region(self, cell: kdb.Cell, name: str) -> kdb.Region:
        idx = self.ly.find_layer(*self.r.layers[name])
        if idx is None:
            return kdb.Region()
        return kdb.Region(cell.begin_shapes_rec(idx)).merged()

    def box(self, b: kdb.Box) -> Box:
        u = self.dbu
        return (round(b.left * u, 6), round(b.bottom * u, 6), round(b.right * u, 6), round(b.top * u, 6))


def _name(r: Rules, rule: str) -> str:
    return f"{rule} ({r.rule(rule).kit})"


def _pairs(lay: _Layout, name: str, pairs: kdb.EdgePairs) -> list[tuple[str, Box]]:
    return [(name, lay.box(ep.bbox())) for ep in pairs.each()]


def _pieces(lay: _Layout, name: str, region: kdb.Region) -> list[tuple[str, Box]]:
    return [(name, lay.box(p.bbox())) for p in region.each_merged()]


# ------------------------------------------------------------ enclosures
def _enclosure(lay: _Layout, name: str, outer: kdb.Region, inner: kdb.Region, d: int,
               exempt: kdb.Edges | None = None) -> list[tuple[str, Box]]:
    """inner enclosed by outer by at least d (Euclidean, as the kit decks
    measure); parts of inner outside outer are violations too (the edge check
    does not see an inner edge that crosses the outer one)."""
    pairs = outer.enclosing_check(inner, d, False, _EUCLID)
    if exempt is not None and not exempt.is_empty():
        pairs = kdb.EdgePairs([ep for ep in pairs.each() if not (kdb.Edges([ep.second]) - exempt).is_empty()])
    return _pairs(lay, name, pairs) + _pieces(lay, name, inner - outer)


def _implant(lay: _Layout, name: str, devices: kdb.Region, nsdm: kdb.Region, psdm: kdb.Region, d: int,
             exempt: kdb.Edges) -> list[tuple[str, Box]]:
    """Each diffusion (or tap) piece takes the implant it overlaps and must be
    enclosed by it; one covered by neither, or overlapping both, fails."""
    items = []
    for implant in (nsdm, psdm):
        items += _enclosure(lay, name, implant, devices.overlapping(implant), d, exempt)
    items += _pieces(lay, name, devices.not_overlapping(nsdm).not_overlapping(psdm))
    return items


def check(gds: Path, top: str, rules: Rules | None = None) -> RuleResult:
    """npc and implant enclosures on the flattened layout under `top`."""
    r = rules or Rules()
    lay = _Layout(gds, r)
    cell = lay.cell(top)
    reg = {n: lay.region(cell, n) for n in ("diff", "tap", "poly", "licon1", "npc", "nsdm", "psdm")}
    diff, tap, poly, npc = reg["diff"], reg["tap"], reg["poly"], reg["npc"]
    items: list[tuple[str, Box]] = []
    # poly licons: licon1 on poly, away from diffusion and tap
    polylicon = reg["licon1"].interacting(poly).not_interacting(diff).not_interacting(tap)
    items += _enclosure(lay, _name(r, "npc_enc_polylicon"), npc, polylicon,
                        lay.d(r.rule("npc_enc_polylicon").min))
    gates = poly & diff
    space = lay.d(r.rule("npc_space_gate").min)
    items += _pairs(lay, _name(r, "npc_space_gate"), npc.separation_check(gates, space, False, _EUCLID))
    items += _pieces(lay, _name(r, "npc_space_gate"), npc & gates)
    # nsd.5a/5b hold "except for butting edge": where tap meets diffusion
    # each implant ends on the shared edge (nsd.6, enclosure 0)
    butting = tap.edges() & diff.edges()
    items += _implant(lay, _name(r, "implant_enc_diff"), diff, reg["nsdm"], reg["psdm"],
                      lay.d(r.rule("implant_enc_diff").min), butting)
    items += _implant(lay, _name(r, "implant_enc_tap"), tap, reg["nsdm"], reg["psdm"],
                      lay.d(r.rule("implant_enc_tap").min), butting)
    seen = {"poly licons": polylicon.count(), "gates": gates.count(), "diffusions": diff.count(),
            "taps": tap.count()}
    # sorted: region iteration order is not stable across database units
    return RuleResult(len(items), sorted(items), cell=top, seen=seen)


# ------------------------------------------------------------ vertical plan
def _plan(key: str) -> str:
    return f"{key} (plan)"


def _xor(lay: _Layout, have: kdb.Region, want: kdb.Region, window: kdb.Region,
         lines: list[tuple[int, str]]) -> list[tuple[str, Box]]:
    """Pieces where `have` differs from `want` inside `window`, each named by
    the plan line it touches (else the nearest one)."""
    items = []
    for p in ((have & window) ^ (want & window)).each_merged():
        b = p.bbox()
        touching = [n for y, n in lines if b.bottom <= y <= b.top]
        name = touching[0] if touching else min(lines, key=lambda t: min(abs(b.bottom - t[0]), abs(b.top - t[0])))[1]
        items.append((name, lay.box(b)))
    return items


def _rail(lay: _Layout, layer: kdb.Region, y: int, width: int, space: int, w: int, x_lo: int, x_hi: int,
          name: str) -> list[tuple[str, Box]]:
    """A rail of `width` centred on y across [0, w]: fully drawn, and no
    horizontal edge within `space` of it other than its own two edges (a
    widened, narrowed or shifted rail moves one); connections that leave the
    rail vertically are allowed."""
    lo, hi = y - width // 2, y + width - width // 2
    want = kdb.Region(kdb.Box(0, lo, w, hi))
    items = _pieces(lay, name, want - layer)
    reach = width // 2 + space
    window = kdb.Box(x_lo, y - reach, x_hi, y + reach)
    items += _pieces(lay, name, (layer & kdb.Region(window)) - kdb.Region(kdb.Box(0, y - reach, w, y + reach)))
    for e in layer.edges().each():
        if e.dy() != 0 or not (y - reach < e.y1 < y + reach):
            continue
        if e.y1 in (lo, hi):
            continue
        items.append((name, lay.box(e.bbox())))
    return items


def check_plan(gds: Path, cell_name: str, kind: str, rules: Rules | None = None) -> RuleResult:
    """The fixed vertical plan of one library cell and its prBoundary."""
    if kind not in KINDS:
        raise RuleCheckError(f"rulecheck: unknown cell kind {kind!r} (known: {', '.join(KINDS)})")
    r = rules or Rules()
    lay = _Layout(gds, r)
    cell = lay.cell(cell_name)
    pt = r.pitch
    h = lay.d(r.height)
    site = lay.d(pt["site_width_um"])
    items: list[tuple[str, Box]] = []

    bnd = lay.region(cell, "prboundary")
    if bnd.is_empty():
        return RuleResult(1, [(_plan("prboundary"), lay.box(cell.bbox()))], cell=cell_name)
    bb = bnd.bbox()
    if bnd.count() != 1 or not bnd.is_box():
        items.append((_plan("prboundary"), lay.box(bb)))
    if bb.left != 0 or bb.bottom != 0:
        items.append((_plan("prboundary"), lay.box(bb)))
    if bb.height() != h:
        items.append((_plan("height_tracks"), lay.box(bb)))
    if bb.width() < site or bb.width() % site:
        items.append((_plan("site_width_um"), lay.box(bb)))
    w = bb.right
    around = cell.bbox() + bb
    x_lo, x_hi = around.left - lay.d(1.0), around.right + lay.d(1.0)
    y_lo, y_hi = around.bottom - lay.d(1.0), around.top + lay.d(1.0)

    def band(y0, y1):
        return kdb.Region(kdb.Box(x_lo, y0, x_hi, y1))

    def full(y0, y1):
        return kdb.Region(kdb.Box(0, y0, w, y1))

    # nwell: one band from nwell_bottom to the top edge + overhang, past each
    # side edge by the same overhang
    nw0, nov = lay.d(pt["nwell_bottom_um"]), lay.d(pt["nwell_overhang_um"])
    items += _xor(lay, lay.region(cell, "nwell"), kdb.Region(kdb.Box(-nov, nw0, w + nov, h + nov)), band(y_lo, y_hi),
                  [(nw0, _plan("nwell_bottom_um")), (h + nov, _plan("nwell_overhang_um"))])

    # implants: nsdm directly below and psdm directly above the implant edge,
    # nsdm past the bottom edge and psdm past the top edge, full width. Near
    # each of these lines (half the implant width either side) every kind must
    # match; a tap may stripe its implants in between, other cells may not.
    ie, iov = lay.d(pt["implant_edge_um"]), lay.d(pt["implant_overhang_um"])
    half = lay.d(r.rule("implant_width").min) // 2
    nsdm, psdm = lay.region(cell, "nsdm"), lay.region(cell, "psdm")
    edge, over = _plan("implant_edge_um"), _plan("implant_overhang_um")
    lines = [(-iov, over), (ie, edge), (h + iov, over)]
    windows = [band(-iov - half, -iov + half), band(ie - half, ie + half), band(h + iov - half, h + iov + half)]
    near = windows[0] + windows[1] + windows[2]
    outside = band(y_lo, y_hi) - near - band(-iov + half, h + iov - half)
    inside = band(-iov + half, h + iov - half) - near
    want_n, want_p = full(-iov, ie), full(ie, h + iov)
    for have, want in ((nsdm, want_n), (psdm, want_p)):
        items += _xor(lay, have, want, near + outside, lines)
        if kind != "tap":
            items += _xor(lay, have, want, inside, lines)
        else:
            # stripes stay within the cell's width
            items += _xor(lay, have - full(y_lo, y_hi), kdb.Region(), inside, lines)

    # npc: logic cells carry one band across their width between the diffusion
    # windows, npc.4 (relaxed) from the gates, at the same height in every cell
    if kind == "logic":
        n0 = lay.d(pt["ndiff_window_um"][1] + r.npc_space_gate)
        n1 = lay.d(pt["pdiff_window_um"][0] - r.npc_space_gate)
        items += _xor(lay, lay.region(cell, "npc"), full(n0, n1), band(y_lo, y_hi),
                      [(n0, "npc band (plan: ndiff window + npc_space_gate)"),
                       (n1, "npc band (plan: pdiff window - npc_space_gate)")])

    # rails: met1 in every cell, li1 where the cell has one (the fill has none)
    rw = lay.d(pt["rail_width_um"])
    lw = lay.d(pt["li1_rail_width_um"])
    m1, li = lay.region(cell, "met1"), lay.region(cell, "li1")
    m1_space, li_space = lay.d(r.rule("met1_space").min), lay.d(r.rule("li1_space").min)
    for y in (0, h):
        items += _rail(lay, m1, y, rw, m1_space, w, x_lo, x_hi, _plan("rail_width_um"))
        reach = lw // 2 + li_space
        if kind != "fill" or not (li & band(y - reach, y + reach)).is_empty():
            items += _rail(lay, li, y, lw, li_space, w, x_lo, x_hi, _plan("li1_rail_width_um"))
    return RuleResult(len(items), sorted(items), cell=cell_name)


def library_kinds() -> dict[str, str]:
    """Library cell name -> kind, from the cell descriptions."""
    from ovis.description import all_cells
    return {c.lib_name(d): c.kind for c in all_cells() for d in c.drives}


def check_masters(gds: Path, top: str, rules: Rules | None = None,
                  kinds: dict[str, str] | None = None) -> dict[str, RuleResult]:
    """check_plan on every library cell placed under `top` (others, such as
    the router's via cells, are not library cells and have no plan)."""
    kinds = kinds or library_kinds()
    lay = _Layout(gds, rules or Rules())
    cell = lay.cell(top)
    masters = sorted({lay.ly.cell(i).name for i in cell.called_cells()} & set(kinds))
    if not masters:
        raise RuleCheckError(f"rulecheck: {top} in {gds} places no library cell")
    return {m: check_plan(gds, m, kinds[m], rules) for m in masters}

"""How much of a cell is drawn at the relaxed rule values: measured on the GDS.

The rule table gives every rule a kit minimum and a relaxed value. This
module measures the drawn geometry of one cell (flattened, in the file's own
database unit; limits converted from um, a limit that is not a whole number
of database units is an error, never rounded) and sorts every *rule
instance* into one of three classes:

- at relaxed: measured >= relaxed (counted, not listed);
- between: min <= measured < relaxed (listed: rule, kit rule, value, place);
- error: measured < min (listed likewise).

Each rule kind has an interaction range R = 2 x the rule's relaxed value
(for an enclosure, 2 x the relaxed value of its end rule): geometry farther
apart than R does not form an instance (spacing, width) or counts as at
relaxed (enclosure, extension).

Rule instances, by kind:

- spacing (one layer: diff+tap, poly, licon1, li1, mcon, met1, via): a pair
  of facing edges of two shapes, or of one shape across a notch, whose
  projections overlap, closer than R (measured perpendicular); and a pair
  of shapes that face only corner to corner closer than R (measured corner
  to corner, counted once per pair of corners).
- separation (two layers, same definition): poly.4 poly off diffusion to
  diffusion, parallel edges only, as Magic's corner_ok (a touching pair is
  the gate itself and no instance); licon.11 diffusion/tap licon to gate
  (poly over diffusion); licon.14 poly licon to diffusion/tap; npc.4 npc to
  gate. For the last three an overlap is an error of value 0.
- width (diff, tap, poly, li1, met1, met2, npc, nsdm, psdm): a pair of
  opposite edges of one shape closer than R, facing inward with overlapping
  projections. A poly pair whose poly crosses diffusion is a gate line: its
  width is the device length ([devices] gate_length_um), not a layout margin,
  so it is no poly_width instance (below the kit minimum it is still an
  error).
- enclosure of a cut (licon1, mcon, via) by a layer: one side of one cut.
  The two sides of one axis are held to the `_end` rule, the two of the
  other axis to the plain rule; the axis is the one that serves the cut
  better (fewer errors, then fewer sides below relaxed, then the smaller
  total shortfall from relaxed). That is the kit's
  "one of two adjacent edges" (li.5, m1.5, licon.5c, licon.7, licon.8a,
  via.5a, m2.5): KLayout's deck flags a corner whose two sides both fall
  short, which no axis pair avoids unless one axis holds on both sides.
  Pairs: diff/licon (licon.5a, 5c), tap/licon (licon.5a, 7), poly/licon
  (licon.8, 8a; a poly licon is a licon on poly off diffusion and tap),
  li1/licon (li.5 on the end sides; the other two sides must only be
  covered, below 0 they are an error of li.5), npc/poly licon (licon.15,
  all four sides), met1/mcon (m1.4, m1.5), met1/via (via.4a, 5a),
  met2/via (m2.4, m2.5).
- enclosure of diffusion and tap by their implant (nsd.5a, nsd.5b): one
  edge of one diffusion or tap polygon against the nsdm or psdm it
  overlaps; edges where tap butts diffusion are exempt (nsd.6).
- extension, per gate (poly over diffusion): the two gate sides on the
  diffusion boundary give poly.8 (poly beyond diffusion), the two on the
  poly boundary poly.7 (diffusion beyond the gate).
- area (li1, met1): one polygon.

Enclosures and extensions are measured perpendicular from the inner side
to the nearest boundary edge of the outer layer that is parallel to it,
faces the same way and overlaps it in projection (the minimum over the
side, as a projection enclosure check measures). Where part of the inner
shape lies outside the outer layer, that edge lies inside the inner shape
and the value is negative, on the side it faces only; a shape that no
outer edge crosses but that is not covered has every side it touches
uncovered to the depth of the bare part.

Not measured: the fixed cut sizes (min = relaxed), the well rules (nwell
width and enclosures: the nwell merges along a row, a lone cell ends it at
its side edge) and anything that spans two cells: a lone cell shows only
its own geometry, so spacing across an abutment is not seen.

`measure(gds, cell)` returns a `Result`; `report(gds, cells)` a short
markdown text.
"""
from __future__ import annotations

import math
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as kdb

from ovis.rules import Rules
from ovis.stream import read_layout

_PROJ = kdb.Metrics.Projection
_EUCLID = kdb.Metrics.Euclidian

AT_RELAXED, BETWEEN, ERROR = "relaxed", "between", "error"

# rule -> layer (or merged layers) of a one-layer spacing check
SPACING = {"diff_space": ("diff", "tap"), "poly_space": ("poly",), "licon_space": ("licon1",),
           "li1_space": ("li1",), "mcon_space": ("mcon",), "met1_space": ("met1",), "via_space": ("via",)}
# rule -> layer(s) of a width check
WIDTH = {"diff_width": ("diff",), "tap_width": ("tap",), "poly_width": ("poly",), "li1_width": ("li1",),
         "met1_width": ("met1",), "met2_width": ("met2",), "npc_width": ("npc",),
         "implant_width": ("nsdm", "psdm")}
AREA = {"li1_area": "li1", "met1_area": "met1"}


class RelaxedError(ValueError):
    """Bad input: a missing file or cell, a limit off the database grid."""


@dataclass(frozen=True)
class Instance:
    """One rule instance drawn below its relaxed value."""
    rule: str           # as the rule table names it
    kit: str            # the kit rule
    kind: str           # spacing, width, enclosure, extension, area
    value: float        # measured, um (area: um2)
    x: float            # place, um
    y: float
    level: str          # BETWEEN or ERROR

    def line(self) -> str:
        unit = "um2" if self.kind == "area" else "um"
        return f"({self.x:.3f}, {self.y:.3f}) {self.rule} ({self.kit}): {self.value:g} {unit}, {self.level}"


@dataclass
class Count:
    relaxed: int = 0    # at or above relaxed
    between: int = 0    # min <= value < relaxed
    error: int = 0      # below min

    @property
    def total(self) -> int:
        return self.relaxed + self.between + self.error


@dataclass
class Result:
    cell: str
    counts: dict[str, Count] = field(default_factory=dict)    # rule -> counts
    instances: list[Instance] = field(default_factory=list)   # below relaxed, sorted by place

    @property
    def total(self) -> int:
        return sum(c.total for c in self.counts.values())

    @property
    def at_relaxed(self) -> int:
        return sum(c.relaxed for c in self.counts.values())

    @property
    def share(self) -> float:
        """Share of all rule instances drawn at relaxed (1.0 for a cell with none)."""
        return self.at_relaxed / self.total if self.total else 1.0

    @property
    def between(self) -> list[Instance]:
        return [i for i in self.instances if i.level == BETWEEN]

    @property
    def errors(self) -> list[Instance]:
        return [i for i in self.instances if i.level == ERROR]

    def of(self, rule: str) -> list[Instance]:
        return [i for i in self.instances if i.rule == rule]


# ------------------------------------------------------------ layout
class _Layout:
    """One cell of a GDS read once, flattened per layer, with um <-> dbu
    conversion that never rounds a limit."""

    def __init__(self, gds: Path, cell: str, rules: Rules):
        gds = Path(gds)
        if not gds.is_file():
            raise RelaxedError(f"relaxed: cannot read {gds}")
        self.ly = read_layout(gds, "relaxed")
        if not self.ly.has_cell(cell):
            raise RelaxedError(f"relaxed: cell {cell} is not in {gds}")
        self.top = self.ly.cell(cell)
        self.r = rules
        self.dbu = self.ly.dbu
        self._reg: dict[str, kdb.Region] = {}

    def d(self, um: float, power: int = 1) -> int:
        n = um / self.dbu ** power
        if abs(n - round(n)) > 1e-6:
            raise RelaxedError(f"relaxed: {um} is not a whole number of database units ({self.dbu} um)")
        return round(n)

    def um(self, v: float) -> float:
        return round(v * self.dbu, 6)

    def region(self, *names: str) -> kdb.Region:
        out = kdb.Region()
        for name in names:
            if name not in self._reg:
                idx = self.ly.find_layer(*self.r.layers[name])
                self._reg[name] = kdb.Region() if idx is None else kdb.Region(self.top.begin_shapes_rec(idx)).merged()
            out += self._reg[name]
        return out.merged()


class _Tally:
    """Classifies measured values (in dbu, area in dbu2) against a rule."""

    def __init__(self, lay: _Layout, result: Result):
        self.lay, self.res = lay, result

    def limits(self, rule: str, power: int = 1) -> tuple[int, int]:
        r = self.lay.r.rule(rule)
        return self.lay.d(r.min, power), self.lay.d(r.relaxed, power)

    def add(self, rule: str, kind: str, value: float, place: tuple[float, float], power: int = 1,
            lo: int | None = None, hi: int | None = None):
        lo_, hi_ = self.limits(rule, power)
        lo = lo_ if lo is None else lo
        hi = hi_ if hi is None else hi
        c = self.res.counts.setdefault(rule, Count())
        if value >= hi:
            c.relaxed += 1
            return
        level = BETWEEN if value >= lo else ERROR
        if level == BETWEEN:
            c.between += 1
        else:
            c.error += 1
        scale = self.lay.dbu ** power
        self.res.instances.append(Instance(rule, self.lay.r.rule(rule).kit, kind, round(value * scale, 6),
                                           self.lay.um(place[0]), self.lay.um(place[1]), level))

    def touch(self, rule: str):
        """A rule that was looked at has a row even with no instance."""
        self.res.counts.setdefault(rule, Count())


# ------------------------------------------------------------ edge geometry
def _unit(e: kdb.Edge) -> tuple[float, float, float]:
    dx, dy = e.dx(), e.dy()
    n = math.hypot(dx, dy)
    return dx / n, dy / n, n


def _outward(e: kdb.Edge) -> tuple[float, float]:
    """A polygon edge's outward normal (klayout keeps the inside on the right)."""
    ux, uy, _ = _unit(e)
    return -uy, ux


def _overlap(a: kdb.Edge, b: kdb.Edge) -> float:
    """Length over which b's projection onto a's line overlaps a."""
    ux, uy, n = _unit(a)
    t = sorted(((p.x - a.p1.x) * ux + (p.y - a.p1.y) * uy) for p in (b.p1, b.p2))
    return min(n, t[1]) - max(0.0, t[0])


def _closest(a: kdb.Edge, b: kdb.Edge) -> tuple[tuple[int, int], tuple[int, int]]:
    """The two closest end points of two edges that face only past a corner."""
    best = None
    for p in (a.p1, a.p2):
        for q in (b.p1, b.p2):
            d = (p.x - q.x) ** 2 + (p.y - q.y) ** 2
            if best is None or d < best[0]:
                best = (d, (p.x, p.y), (q.x, q.y))
    return best[1], best[2]


def _centre(b: kdb.Box) -> tuple[float, float]:
    return (b.left + b.right) / 2, (b.bottom + b.top) / 2


def _pairs(projected: kdb.EdgePairs, euclid: kdb.EdgePairs, rng: int) -> list[tuple[float, tuple[float, float]]]:
    """Facing pairs (projection) plus corner-to-corner pairs, as (distance, place)."""
    out = [(ep.distance(), _centre(ep.bbox())) for ep in projected.each()]
    seen = set()
    for ep in euclid.each():
        if _overlap(ep.first, ep.second) > 0 or _overlap(ep.second, ep.first) > 0:
            continue
        p, q = _closest(ep.first, ep.second)
        key = tuple(sorted((p, q)))
        d = math.hypot(p[0] - q[0], p[1] - q[1])
        if key in seen or d >= rng:
            continue
        seen.add(key)
        out.append((d, ((p[0] + q[0]) / 2, (p[1] + q[1]) / 2)))
    return out


def _enclose(inner: kdb.Polygon, sides: list[kdb.Edge], outer: kdb.Region,
             rng: int) -> list[tuple[float, tuple[float, float]]]:
    """For each side of `inner` (outward-oriented edges of it): how far
    `outer` continues beyond it, up to rng, and where it stops first.

    The value is the distance to the nearest boundary edge of `outer` that
    is parallel to the side, faces the same way and overlaps it in
    projection: where the outer layer ends past the side (>= 0), or, when
    part of `inner` lies outside `outer`, where it ends inside `inner`
    (negative: the depth left uncovered). An `inner` not covered across any
    side (no outer edge inside it) has each side it touches uncovered to
    the depth of the bare part."""
    box = inner.bbox()
    depth = max(box.width(), box.height())
    near = outer & kdb.Region(box.enlarged(rng + 1, rng + 1))
    edges = list(near.edges().each())
    bare = kdb.Region(inner) - outer
    out = []
    for e in sides:
        ux, uy, n = _unit(e)
        nx, ny = _outward(e)
        exposed = not bare.interacting(kdb.Edges([e])).is_empty()
        best = None
        for f in edges:
            fx, fy = _outward(f)
            if abs(fx - nx) > 1e-9 or abs(fy - ny) > 1e-9:
                continue
            s = (f.p1.x - e.p1.x) * nx + (f.p1.y - e.p1.y) * ny
            if not (-depth < s < rng) or (s < 0 and not exposed):
                continue
            ts = sorted((p.x - e.p1.x) * ux + (p.y - e.p1.y) * uy for p in (f.p1, f.p2))
            lo, hi = max(0.0, ts[0]), min(n, ts[1])
            if hi > lo and (best is None or (s, (lo + hi) / 2) < best):
                best = (s, (lo + hi) / 2)
        s, t = best if best is not None else (rng, n / 2)
        out.append((s, (e.p1.x + ux * t + nx * s / 2, e.p1.y + uy * t + ny * s / 2)))
    if not bare.is_empty() and all(v >= 0 for v, _ in out):
        for k, e in enumerate(sides):
            touching = bare.interacting(kdb.Edges([e]))
            if touching.is_empty():
                continue
            ux, uy, n = _unit(e)
            nx, ny = _outward(e)
            b = touching.bbox()
            d = max(-((x - e.p1.x) * nx + (y - e.p1.y) * ny) for x in (b.left, b.right) for y in (b.bottom, b.top))
            ts = [max(0.0, min(n, (x - e.p1.x) * ux + (y - e.p1.y) * uy))
                  for x in (b.left, b.right) for y in (b.bottom, b.top)]
            t = (min(ts) + max(ts)) / 2
            out[k] = (-d, (e.p1.x + ux * t - nx * d / 2, e.p1.y + uy * t - ny * d / 2))
    return out


def _sides(box: kdb.Box) -> dict[str, kdb.Edge]:
    """A cut's four sides as outward-oriented edges, by name."""
    edges = {}
    for e in kdb.Polygon(box).each_edge():
        name = "left" if e.dy() > 0 else "right" if e.dy() < 0 else "top" if e.dx() > 0 else "bottom"
        edges[name] = e
    return edges


# ------------------------------------------------------------ kinds
def _spacing(lay: _Layout, t: _Tally):
    for rule, layers in SPACING.items():
        t.touch(rule)
        reg = lay.region(*layers)
        rng = 2 * t.limits(rule)[1]
        for d, place in _pairs(reg.space_check(rng, False, _PROJ), reg.space_check(rng, False, _EUCLID), rng):
            t.add(rule, "spacing", d, place)


def _separation(lay: _Layout, t: _Tally, gates: kdb.Region, polylicon: kdb.Region, difflicon: kdb.Region):
    diff, tap, poly, npc = lay.region("diff"), lay.region("tap"), lay.region("poly"), lay.region("npc")
    field_poly = poly - diff
    checks = [
        # rule, a, b, corners counted, overlap is an error
        ("poly_space_diff", field_poly, diff, False, False),
        ("licon_space_gate", difflicon, gates, True, True),
        ("polylicon_space_diff", polylicon, diff + tap, True, True),
        ("npc_space_gate", npc, gates, True, True),
    ]
    for rule, a, b, corners, overlap in checks:
        t.touch(rule)
        rng = 2 * t.limits(rule)[1]
        euclid = a.separation_check(b, rng, False, _EUCLID) if corners else kdb.EdgePairs()
        for d, place in _pairs(a.separation_check(b, rng, False, _PROJ), euclid, rng):
            if d == 0 and not overlap:
                continue    # poly leaving its own gate
            t.add(rule, "spacing", d, place)
        if overlap:
            for p in (a & b).each():
                t.add(rule, "spacing", 0, _centre(p.bbox()))


def _width(lay: _Layout, t: _Tally):
    diff = lay.region("diff")
    for rule, layers in WIDTH.items():
        t.touch(rule)
        lo, hi = t.limits(rule)
        rng = 2 * hi
        for layer in layers:
            for ep in lay.region(layer).width_check(rng, False, _PROJ).each():
                d, place = ep.distance(), _centre(ep.bbox())
                if rule == "poly_width" and not (kdb.Region(ep.polygon(0)) & diff).is_empty():
                    if d < lo:   # a gate line: only the kit minimum applies
                        t.add(rule, "width", d, place)
                    continue
                t.add(rule, "width", d, place)


# (outer layer, cuts, end rule or None, side rule or None)
def _cut_pairs(lay: _Layout, polylicon, difflicon, taplicon):
    return [
        ("diff", difflicon, "diff_enc_licon_end", "diff_enc_licon"),
        ("tap", taplicon, "tap_enc_licon_end", "diff_enc_licon"),
        ("poly", polylicon, "poly_enc_licon_end", "poly_enc_licon"),
        ("li1", lay.region("licon1"), "li1_enc_licon_end", None),
        ("npc", polylicon, None, "npc_enc_polylicon"),
        ("met1", lay.region("mcon"), "met1_enc_mcon_end", "met1_enc_mcon"),
        ("met1", lay.region("via"), "met1_enc_via_end", "met1_enc_via"),
        ("met2", lay.region("via"), "met2_enc_via_end", "met2_enc_via"),
    ]


def _grade(value: float, lo: int, hi: int) -> int:
    return 2 if value < lo else 1 if value < hi else 0


def _end_axis(got: dict[str, float], end_lim: tuple[int, int],
              side_lim: tuple[int, int]) -> tuple[tuple[str, ...], tuple[str, ...]]:
    """(end sides, other sides) of a cut whose four sides `got` (name ->
    enclosure) are held to an end rule and a side rule: the axis that serves
    the cut better, the one with the fewest errors, then the fewest sides
    below relaxed, then the least total shortfall from relaxed."""
    options = []
    for end_axis in (("bottom", "top"), ("left", "right")):
        side_axis = tuple(k for k in got if k not in end_axis)
        held = [(got[k], end_lim) for k in end_axis] + [(got[k], side_lim) for k in side_axis]
        grades = [_grade(v, *lim) for v, lim in held]
        short = sum(max(0, lim[1] - v) for v, lim in held)
        options.append(((grades.count(2), grades.count(1), short), end_axis, side_axis))
    _, end_axis, side_axis = min(options, key=lambda o: o[0])
    return end_axis, side_axis


def _cut_enclosure(lay: _Layout, t: _Tally, polylicon, difflicon, taplicon):
    for outer_name, cuts, end, side in _cut_pairs(lay, polylicon, difflicon, taplicon):
        for rule in (end, side):
            if rule:
                t.touch(rule)
        outer = lay.region(outer_name)
        end_lim = t.limits(end) if end else None
        side_lim = t.limits(side) if side else (0, 0)    # li.5: the other two sides only covered
        rng = 2 * max(end_lim[1] if end else 0, side_lim[1])
        for cut in cuts.each():
            box = cut.bbox()
            names, sides = zip(*_sides(box).items())
            got = dict(zip(names, _enclose(kdb.Polygon(box), list(sides), outer, rng)))
            if end is None:
                for v, place in got.values():
                    t.add(side, "enclosure", v, place)
                continue
            end_axis, side_axis = _end_axis({k: v for k, (v, _) in got.items()}, end_lim, side_lim)
            for k in end_axis:
                t.add(end, "enclosure", got[k][0], got[k][1])
            for k in side_axis:
                v, place = got[k]
                if side:
                    t.add(side, "enclosure", v, place)
                elif v < 0:      # li1 must at least cover the cut
                    t.add(end, "enclosure", v, place, lo=0, hi=0)


def _implant_enclosure(lay: _Layout, t: _Tally):
    diff, tap = lay.region("diff"), lay.region("tap")
    butting = tap.edges() & diff.edges()
    for rule, devices in (("implant_enc_diff", diff), ("implant_enc_tap", tap)):
        t.touch(rule)
        rng = 2 * t.limits(rule)[1]
        for implant in (lay.region("nsdm"), lay.region("psdm")):
            for piece in devices.overlapping(implant).each():
                sides = list((kdb.Edges(list(piece.each_edge())) - butting).each())
                for v, place in _enclose(piece, sides, implant, rng):
                    t.add(rule, "enclosure", v, place)
        for piece in devices.not_overlapping(lay.region("nsdm")).not_overlapping(lay.region("psdm")).each():
            t.add(rule, "enclosure", -min(piece.bbox().width(), piece.bbox().height()), _centre(piece.bbox()))


def _extension(lay: _Layout, t: _Tally, gates: kdb.Region):
    poly, diff = lay.region("poly"), lay.region("diff")
    for rule in ("poly_endcap", "diff_ext_gate"):
        t.touch(rule)
    rng_cap = 2 * t.limits("poly_endcap")[1]
    rng_ext = 2 * t.limits("diff_ext_gate")[1]
    for g in gates.each():
        caps, exts = [], []
        for e in g.each_edge():
            nx, ny = _outward(e)
            mid = kdb.Point(round((e.p1.x + e.p2.x) / 2 + nx), round((e.p1.y + e.p2.y) / 2 + ny))
            probe = kdb.Region(kdb.Box(mid.x, mid.y, mid.x, mid.y).enlarged(1, 1))
            # the poly ends here: diffusion beyond the gate; else the diffusion ends: poly endcap
            (exts if not (probe & diff).is_empty() and (probe & poly).is_empty() else caps).append(e)
        for v, place in _enclose(g, exts, diff, rng_ext):
            t.add("diff_ext_gate", "extension", v, place)
        for v, place in _enclose(g, caps, poly, rng_cap):
            t.add("poly_endcap", "extension", v, place)


def _area(lay: _Layout, t: _Tally):
    for rule, layer in AREA.items():
        t.touch(rule)
        for p in lay.region(layer).each():
            t.add(rule, "area", p.area(), _centre(p.bbox()), power=2)


def measure(gds: Path, cell: str, rules: Rules | None = None) -> Result:
    """Every rule instance of `cell` in `gds`, classified against min and relaxed."""
    r = rules or Rules()
    lay = _Layout(gds, cell, r)
    res = Result(cell)
    t = _Tally(lay, res)
    diff, tap, poly, licon = lay.region("diff"), lay.region("tap"), lay.region("poly"), lay.region("licon1")
    gates = poly & diff
    polylicon = licon.interacting(poly).not_interacting(diff).not_interacting(tap)
    difflicon = licon.interacting(diff)
    taplicon = licon.interacting(tap).not_interacting(diff)
    _spacing(lay, t)
    _separation(lay, t, gates, polylicon, difflicon)
    _width(lay, t)
    _cut_enclosure(lay, t, polylicon, difflicon, taplicon)
    _implant_enclosure(lay, t)
    _extension(lay, t, gates)
    _area(lay, t)
    res.instances.sort(key=lambda i: (i.y, i.x, i.rule, i.value))
    return res


def report(gds: Path, cells: list[str], rules: Rules | None = None) -> str:
    """Short markdown: per cell the share at relaxed and counts per rule, then
    the instances below relaxed by place."""
    lines = ["# Rules drawn at their relaxed value", "",
             f"Measured on `{Path(gds).name}`; an instance is at relaxed when its measured value is at least the "
             "rule's relaxed value (definitions: `ovis/signoff/relaxed.py`).", ""]
    r = rules or Rules()
    for cell in cells:
        res = measure(gds, cell, r)
        lines += [f"## {cell}: {100 * res.share:.1f}% at relaxed ({res.at_relaxed} of {res.total}; "
                  f"{len(res.between)} between min and relaxed, {len(res.errors)} below min)", "",
                  "| rule | kit | min | relaxed | at relaxed | between | below min |",
                  "| --- | --- | --- | --- | --- | --- | --- |"]
        for rule, c in sorted(res.counts.items()):
            k = r.rule(rule)
            lines.append(f"| {rule} | {k.kit} | {k.min:g} | {k.relaxed:g} | {c.relaxed} | {c.between} | {c.error} |")
        lines.append("")
        if res.instances:
            lines += ["| x, y (um) | rule | kit | measured | class |", "| --- | --- | --- | --- | --- |"]
            for i in res.instances:
                lines.append(f"| {i.x:.3f}, {i.y:.3f} | {i.rule} | {i.kit} | {i.value:g} | {i.level} |")
            lines.append("")
    return "\n".join(lines)

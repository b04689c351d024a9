"""Contact audit: LVS cannot see a missing redundant contact, so count them.

Nodes, from the layout alone:
- diffusion node: a piece of diff or tap left when the gates are cut out;
- poly node: a connected piece of poly;
- li1/met1 and met1/met2 junctions: each pair of touching conductors
  joined by at least one cut, or meeting at a landing.
A node with exactly one cut is a single contact. A diffusion node with no
cut is legal only inside a series stack (between two gates, no li1 above
it); a poly node with no cut is a floating gate. Both are errors.

Two metals may overlap without a cut only where they cross: met1 input
trunks pass over li1 routes (ovis/routing.py). A piece of the overlap is a
pure crossing when it is a rectangle and each shape passes through the
other: one runs on beyond both of the piece's opposite sides, the other
beyond the other two. Every other piece (T, L, end-on, one rail over
another) is a landing and must hold a cut; a landing with none is an error.
A piece narrower than the cut in x or y cannot hold one, so it is an
incidental overlap (a gate pad's end under a trunk of another net), not a
landing that lost its cut.
"""
from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as kdb

from ..rules import Rules
from ..stream import read_layout


@dataclass
class Audit:
    singles: list[str] = field(default_factory=list)
    errors: list[str] = field(default_factory=list)
    # overlaps of two metals too small to hold a cut: not landings
    incidental: list[str] = field(default_factory=list)
    nodes: int = 0

    def summary(self) -> str:
        return (f"{self.nodes} nodes, {len(self.singles)} single-contact, {len(self.errors)} uncontacted"
                + "".join(f"; {m}" for m in (self.errors + self.singles)[:6]))


def _where(poly: kdb.Polygon) -> str:
    c = poly.bbox().center()
    return f"({c.x / 1000:.3f}, {c.y / 1000:.3f})"


def audit(gds: Path, top: str, rules: Rules | None = None) -> Audit:
    r = rules or Rules()
    ly = read_layout(gds, "audit")
    if not ly.has_cell(top):
        raise ValueError(f"audit: no cell {top} in {gds}")
    cell = ly.cell(top)

    def reg(name):
        return kdb.Region(cell.begin_shapes_rec(ly.layer(*r.layers[name]))).merged()

    diff, tap, poly, licon = reg("diff"), reg("tap"), reg("poly"), reg("licon1")
    li1, mcon, met1, via, met2 = reg("li1"), reg("mcon"), reg("met1"), reg("via"), reg("met2")
    gates = poly & diff
    out = Audit()

    def count(node_poly, cuts):
        return (cuts & kdb.Region(node_poly)).merged().count()

    for kind, nodes in (("diffusion", (diff - poly)), ("tap", tap)):
        for node in nodes.each_merged():
            out.nodes += 1
            n = count(node, licon)
            where = f"{kind} node at {_where(node)}"
            if n == 1:
                out.singles.append(f"{where}: 1 licon")
            elif n == 0:
                touching = gates.interacting(kdb.Region(node).sized(1)).count()
                covered = not (li1 & kdb.Region(node)).is_empty()
                if kind == "tap" or touching < 2 or covered:
                    out.errors.append(f"{where}: no licon")
    for node in poly.each_merged():
        out.nodes += 1
        n = count(node, licon)
        if n == 1:
            out.singles.append(f"poly node at {_where(node)}: 1 licon")
        elif n == 0:
            out.errors.append(f"poly node at {_where(node)}: no licon (floating gate)")
    # A shape passes through only if it runs on beyond the piece by at least
    # its own minimum width: a shorter stub is an end cap, i.e. a landing
    # (a met1 trunk ends 0.06 past the pad it drops onto).
    layers = {"li1": li1, "met1": met1, "met2": met2, "mcon": mcon, "via": via}
    for lo, up, cut in (("li1", "met1", "mcon"), ("met1", "met2", "via")):
        lower, upper, cuts = layers[lo], layers[up], layers[cut]
        beyond = [round(r.rule(f"{m}_width").min * 1000) for m in (lo, up)]
        # A square of the cut's size fits where the piece survives shrinking
        # by just under half the cut.
        half = round(getattr(r, f"{cut}_size") * 1000) // 2 - 1
        for a in lower.each_merged():
            ra = kdb.Region(a)
            for b in upper.interacting(ra).each_merged():
                rb = kdb.Region(b)
                both = (ra & rb).merged()
                n, bare = 0, []
                for piece in both.each():
                    k = (cuts & kdb.Region(piece)).merged().count()
                    n += k
                    if k or _crossing(piece, ra, rb, *beyond):
                        continue
                    if kdb.Region(piece).sized(-half).is_empty():
                        out.incidental.append(f"{lo} under {up} at {_where(piece)}")
                    else:
                        bare.append(piece)
                if n == 0 and not bare:
                    continue
                out.nodes += 1
                for piece in bare:
                    out.errors.append(f"{cut} landing at {_where(piece)}: no {cut} "
                                      f"({piece.bbox().width() / 1000:.3f} x {piece.bbox().height() / 1000:.3f} um)")
                if n == 1:
                    held = (cuts & both).merged()
                    out.singles.append(f"{cut} junction at {_where(kdb.Polygon(held.bbox()))}: 1 {cut}")
    return out


def _crossing(piece: kdb.Polygon, a: kdb.Region, b: kdb.Region, da: int, db: int) -> bool:
    """Each shape passes through the other: one covers the strips beyond
    two opposite sides of the rectangular piece (da deep for a, db for b),
    the other the strips beyond the other two."""
    if not piece.is_box():
        return False
    box = piece.bbox()
    l, btm, r, top = box.left, box.bottom, box.right, box.top

    def covers(reg, t, sides):
        strips = {"n": kdb.Box(l, top, r, top + t), "s": kdb.Box(l, btm - t, r, btm),
                  "e": kdb.Box(r, btm, r + t, top), "w": kdb.Box(l - t, btm, l, top)}
        return all((kdb.Region(strips[s]) - reg).is_empty() for s in sides)

    return ((covers(a, da, "ns") and covers(b, db, "ew")) or (covers(a, da, "ew") and covers(b, db, "ns")))

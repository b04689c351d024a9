"""Contact audit: LVS cannot see a missing redundant contact, so count them.

Nodes, from the layout alone:
- diffusion node: a piece of diff or tap left when the gates are cut out;
- poly node: a connected piece of poly;
- li1/met1 and met1/met2 junctions: each overlap of two conductors joined
  by at least one cut.
A node with exactly one cut is a single contact. A diffusion node with no
cut is legal only inside a series stack (between two gates, no li1 above
it); a poly node with no cut is a floating gate. Both are errors.
"""
from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as kdb

from ..rules import Rules


@dataclass
class Audit:
    singles: list[str] = field(default_factory=list)
    errors: list[str] = field(default_factory=list)
    nodes: int = 0

    def summary(self) -> str:
        return (f"{self.nodes} nodes, {len(self.singles)} single-contact, {len(self.errors)} uncontacted"
                + "".join(f"; {m}" for m in (self.errors + self.singles)[:6]))


def _where(poly: kdb.Polygon) -> str:
    c = poly.bbox().center()
    return f"({c.x / 1000:.3f}, {c.y / 1000:.3f})"


def audit(gds: Path, top: str, rules: Rules | None = None) -> Audit:
    r = rules or Rules()
    ly = kdb.Layout()
    ly.read(str(gds))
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
    for lower, upper, cuts, cname in ((li1, met1, mcon, "mcon"), (met1, met2, via, "via")):
        for a in lower.each_merged():
            for b in upper.interacting(kdb.Region(a)).each_merged():
                both = kdb.Region(a) & kdb.Region(b)
                n = (cuts & both).merged().count()
                if n == 0:
                    continue
                out.nodes += 1
                if n == 1:
                    out.singles.append(f"{cname} junction at {_where(kdb.Polygon(both.bbox()))}: 1 {cname}")
    return out

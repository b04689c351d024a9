"""Placement: from stages to one diffusion strip per row.

Each stage's networks become two multigraphs (nets are nodes, devices are
edges labelled by their gate). A row of devices that share diffusion is a
trail through its graph; a gate column is one poly line through both rows,
so both rows must take the same gate at every column: the placer looks for
a common Euler path of the two graphs, gate by gate. Where no device can
continue a row, the row is broken (a diffusion gap). The search is a
depth-first branch and bound on the number of breaks, bounded by a count
of expanded states, deterministic; it keeps every order with the fewest
breaks (up to a count) and the caller picks by width and wire length.
Stages go left to right in description order, sharing a rail region where
one ends and the next begins on the same rail.

Fingers: at drive d a stage whose widest device (W * d) exceeds its row's
diffusion window is drawn as nf parallel copies of both its networks, nf
the same for both rows, each device W * d / nf; copies share only rails,
the stage output and gates. The hand CDL follows the same convention.
"""
from __future__ import annotations

import math
from dataclasses import dataclass

from .description import Cell, Device, Parallel, Series, Stage
from .rules import FitError, Rules

MAX_STATES = 200_000      # expanded search states per stage
MAX_ORDERS = 64           # orders kept per stage with the fewest breaks


@dataclass(frozen=True)
class Edge:
    gate: str
    a: str
    b: str
    w: float
    key: int


@dataclass(frozen=True)
class Column:
    """One gate column: the device in each row, oriented left -> right."""
    gate: str
    p: tuple[str, str, float]     # (left net, right net, width)
    n: tuple[str, str, float]


@dataclass(frozen=True)
class Placement:
    columns: tuple[Column, ...]
    fingers: dict                 # stage output -> nf
    private: frozenset            # internal series nodes (never pins)
    breaks: int

    def regions(self, row: str) -> list[tuple[str, str]]:
        """Per slot (G + 1 of them): (net on the left side, net on the right
        side); equal unless the row is broken there. End slots repeat the
        one net."""
        cols = self.columns
        out = [(getattr(cols[0], row)[0],) * 2]
        for i in range(1, len(cols)):
            out.append((getattr(cols[i - 1], row)[1], getattr(cols[i], row)[0]))
        out.append((getattr(cols[-1], row)[1],) * 2)
        return out

    @property
    def gates(self) -> tuple[str, ...]:
        return tuple(c.gate for c in self.columns)


def _expand(net, a: str, b: str, name: str, edges: list, w_scale: float, rules: Rules):
    """Edges of a series-parallel network between nodes a and b."""
    if isinstance(net, Device):
        edges.append(Edge(net.gate, a, b, rules.snap(net.w * w_scale), len(edges)))
        return
    if isinstance(net, Parallel):
        for i, p in enumerate(net.parts):
            _expand(p, a, b, f"{name}p{i}", edges, w_scale, rules)
        return
    assert isinstance(net, Series)
    nodes = [a] + [f"{name}s{i}" for i in range(1, len(net.parts))] + [b]
    for i, p in enumerate(net.parts):
        _expand(p, nodes[i], nodes[i + 1], f"{name}s{i}_", edges, w_scale, rules)


def fingers(stage: Stage, drive: int, rules: Rules) -> int:
    from .description import leaves
    pw, nw = rules.pitch["pdiff_window_um"], rules.pitch["ndiff_window_um"]
    k = stage.drive_scale(drive)
    need = [math.ceil(d.w * k / (pw[1] - pw[0]) - 1e-9) for d in leaves(stage.pullup)]
    need += [math.ceil(d.w * k / (nw[1] - nw[0]) - 1e-9) for d in leaves(stage.pulldown)]
    return max(need)


def stage_edges(stage: Stage, drive: int, rules: Rules) -> tuple[list[Edge], list[Edge], int]:
    nf = fingers(stage, drive, rules)
    scale = stage.drive_scale(drive)
    if nf > rules.devices["max_fingers"]:
        raise FitError(f"stage {stage.output} needs {nf} fingers at drive {drive}")
    p: list[Edge] = []
    n: list[Edge] = []
    for k in range(nf):
        _expand(stage.pullup, "VPWR", stage.output, f"_{stage.output}_p{k}_", p, scale / nf, rules)
        _expand(stage.pulldown, "VGND", stage.output, f"_{stage.output}_n{k}_", n, scale / nf, rules)
    for kind, edges, wmin in (("p", p, rules.devices["pfet_min_w_um"]), ("n", n, rules.devices["nfet_min_w_um"])):
        for e in edges:
            if e.w < wmin - 1e-9:
                raise FitError(f"device {e.gate} is {e.w} um wide, below the {wmin} um minimum")
    pg = sorted(e.gate for e in p)
    ng = sorted(e.gate for e in n)
    if pg != ng:
        odd = sorted(set(g for g in pg + ng if pg.count(g) != ng.count(g)))
        raise FitError(f"stage {stage.output}: gates {odd} have unequal device counts in the two networks; "
                       "every gate column here holds one pfet and one nfet")
    return p, n, nf


def _orders(p: list[Edge], n: list[Edge], limit_states: int = MAX_STATES, keep: int = MAX_ORDERS):
    """Common gate orders of the two edge sets with the fewest breaks:
    lists of Column, deterministic."""
    best = [math.inf]
    found: list[tuple[int, tuple]] = []
    states = [0]
    seen: set = set()

    def moves(edges, used, cur):
        """(edge, from, to, breaks) for each unused edge, continuing at cur
        when one can."""
        out = []
        for e in edges:
            if e.key in used:
                continue
            for a, b in ((e.a, e.b), (e.b, e.a)):
                if a == b and (b, a) != (e.a, e.b):
                    continue
                if cur is None or a == cur:
                    out.append((e, a, b, 0))
                else:
                    out.append((e, a, b, 1))
        return out

    def rec(pcur, ncur, pused, nused, cols, breaks):
        if breaks > best[0] or len(found) >= keep and breaks == best[0]:
            return
        states[0] += 1
        if states[0] > limit_states:
            return
        if len(cols) == len(p):
            if breaks < best[0]:
                best[0] = breaks
                found.clear()
            found.append((breaks, tuple(cols)))
            return
        key = (pcur, ncur, frozenset(pused), frozenset(nused))
        if key in seen:
            return
        seen.add(key)
        pm, nm = moves(p, pused, pcur), moves(n, nused, ncur)
        options = []
        for pe, pa, pb, pbr in pm:
            for ne, na, nb, nbr in nm:
                if pe.gate != ne.gate:
                    continue
                options.append((pbr + nbr, pe.gate, pe.key, ne.key, pa, na, pe, pb, ne, nb))
        options.sort(key=lambda o: o[:6])
        # a break is taken only when no column continues both rows
        if options and options[0][0] == 0:
            options = [o for o in options if o[0] == 0]
        for br, gate, _, _, pa, na, pe, pb, ne, nb in options:
            cols.append(Column(gate, (pa, pb, pe.w), (na, nb, ne.w)))
            rec(pb, nb, pused | {pe.key}, nused | {ne.key}, cols, breaks + br)
            cols.pop()

    rec(None, None, frozenset(), frozenset(), [], 0)
    if not found:
        raise FitError(f"no common gate order found within {limit_states} search states")
    return [c for _, c in found]


def _breaks(cols) -> int:
    return sum((a.p[1] != b.p[0]) + (a.n[1] != b.n[0]) for a, b in zip(cols, cols[1:]))


def _flip(cols) -> tuple:
    return tuple(Column(c.gate, (c.p[1], c.p[0], c.p[2]), (c.n[1], c.n[0], c.n[2])) for c in reversed(cols))


def candidates(cell: Cell, drive: int, rules: Rules, keep: int = MAX_ORDERS) -> list[Placement]:
    """Placements with the fewest diffusion breaks, in a fixed order."""
    per_stage = []
    nfs = {}
    private = set()
    for s in cell.stages:
        p, n, nf = stage_edges(s, drive, rules)
        nfs[s.output] = nf
        private |= {x for e in p + n for x in (e.a, e.b) if x.startswith("_")}
        orders = _orders(p, n)
        both = list(dict.fromkeys(orders + [_flip(o) for o in orders]))
        per_stage.append(both)
    combos = [((), 0)]
    for orders in per_stage:
        grown = []
        for cols, _ in combos:
            for o in orders:
                joined = cols + o
                grown.append((joined, _breaks(joined)))
        grown.sort(key=lambda t: t[1])
        fewest = grown[0][1]
        combos = [g for g in grown if g[1] == fewest][:keep]
    return [Placement(cols, nfs, frozenset(private), br) for cols, br in combos]

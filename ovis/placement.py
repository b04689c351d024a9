"""Placement: from branches to one diffusion strip per row.

All branches of a single-stage BBL cell join a rail to the output, so a
row of branches laid side by side, every other one mirrored, shares each
contacted region between two neighbours: rail | b1 | out | b2' | rail ...
The placer tries every order and orientation of the branches in both rows
and keeps those whose gate sequences agree column by column, so each gate
is one poly line through both rows.
"""
from __future__ import annotations

import itertools
import math
from dataclasses import dataclass

from .description import Branch, Cell, Device
from .rules import FitError, Rules

MAX_BRANCHES_PER_ROW = 8


@dataclass(frozen=True)
class Row:
    gates: tuple[str, ...]            # input on each gate column, left to right
    widths: tuple[float, ...]         # device width on each gate column
    regions: tuple[str | None, ...]   # net of each diffusion region; None = uncontacted series node


@dataclass(frozen=True)
class Placement:
    p: Row
    n: Row
    fingers: dict


def _fingered(branches, drive: int, window: float, rules: Rules, wmin: float):
    """Scale widths by the drive; a branch wider than the row splits into
    parallel fingers, each a copy of the branch."""
    out = []
    for b in branches:
        widest = max(d.w for d in b.devices) * drive
        nf = max(1, math.ceil(widest / window - 1e-9))
        if nf > rules.devices["max_fingers"]:
            raise FitError(f"branch {[d.gate for d in b.devices]} needs {nf} fingers at drive {drive}")
        devs = []
        for d in b.devices:
            w = rules.snap(d.w * drive / nf)
            if w < wmin:
                raise FitError(f"device {d.gate} is {w} um wide, below the {wmin} um minimum")
            devs.append(Device(d.gate, w))
        out.extend([Branch(tuple(devs))] * nf)
    return out, nf


def _strips(branches, rail: str, out: str):
    """Every strip of these branches: (gates, widths, regions)."""
    seen = set()
    for order in itertools.permutations(range(len(branches))):
        for start_at_rail in (True, False):
            gates, widths, regions = [], [], []
            at_rail = start_at_rail
            regions.append(rail if at_rail else out)
            for k, i in enumerate(order):
                devs = list(branches[i].devices)
                if not at_rail:
                    devs.reverse()
                for j, d in enumerate(devs):
                    gates.append(d.gate)
                    widths.append(d.w)
                    if j < len(devs) - 1:
                        regions.append(None)
                at_rail = not at_rail
                regions.append(rail if at_rail else out)
            key = (tuple(gates), tuple(widths), tuple(regions))
            if key not in seen:
                seen.add(key)
                yield key


def _cost(p: Row, n: Row, out: str) -> tuple:
    """Prefer strips whose output regions line up (short output trunks)."""
    ps = [i for i, r in enumerate(p.regions) if r == out]
    ns = [i for i, r in enumerate(n.regions) if r == out]
    span = max(ps + ns) - min(ps + ns)
    shared = len(set(ps) & set(ns))
    return (span, -shared, p.gates, p.regions, n.regions)


def place(cell: Cell, drive: int, rules: Rules) -> Placement:
    pw = rules.pitch["pdiff_window_um"]
    nw = rules.pitch["ndiff_window_um"]
    up, fp = _fingered(cell.pullup, drive, pw[1] - pw[0], rules, rules.devices["pfet_min_w_um"])
    down, fn = _fingered(cell.pulldown, drive, nw[1] - nw[0], rules, rules.devices["nfet_min_w_um"])
    if max(len(up), len(down)) > MAX_BRANCHES_PER_ROW:
        raise FitError(f"{cell.name} x{drive}: more than {MAX_BRANCHES_PER_ROW} branches in a row")
    pstrips = {}
    for g, w, r in _strips(up, "VPWR", cell.output):
        pstrips.setdefault(g, []).append(Row(g, w, r))
    best = None
    for g, w, r in _strips(down, "VGND", cell.output):
        nrow = Row(g, w, r)
        for prow in pstrips.get(g, []):
            c = _cost(prow, nrow, cell.output)
            if best is None or c < best[0]:
                best = (c, prow, nrow)
    if best is None:
        raise FitError(f"{cell.name} x{drive}: no order of branches gives the same gate sequence in both rows")
    return Placement(best[1], best[2], {"p": fp, "n": fn})

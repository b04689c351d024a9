"""Cell widths against the project's lower bound, and the rows they owe the
figures-not-met list.

The bound of a cell is `compaction.bound` of its placement: every rule at
its kit minimum, only devices, contacts and diffusion ends counted (no
poly heads, pads or routing links), rounded up to whole sites. No layout of
that placement can be narrower. A cell drawn wider than its bound is a row
of FIGURES_NOT_MET.md; the check here compares that list with the cells.
"""
from __future__ import annotations

import re
from pathlib import Path

from .generator import Built

ROW = re.compile(r"^\|\s*width of (\S+)\s*\|\s*(\d+) sites \(bound\)\s*\|\s*(\d+) sites\s*\|")


def table(builts: list[Built], shares: dict[str, float]) -> str:
    lines = ["# Cell widths", "",
             "Width in sites (0.46 um) beside the lower bound the generator computes from the rule table",
             "and the cell's placement (every rule at minimum; devices, contacts and diffusion ends only).",
             "Share at relaxed: the share of rule instances drawn at the rule's relaxed value or above,",
             "measured on the drawn GDS by ovis/signoff/relaxed.py.", "",
             "| cell | sites | bound | over | links | li1 lanes n+p | met1 pieces | instances lowered | share at relaxed |",
             "| --- | --- | --- | --- | --- | --- | --- | --- | --- |"]
    for b in builts:
        n = b.notes
        lines.append(f"| {b.name} | {n['sites']} | {n['bound_sites']} | {n['sites'] - n['bound_sites']} | "
                     f"{len(n['links'])} | {n['lanes'][0]}+{n['lanes'][1]} | {n['met1']} | {len(b.at_minimum)} | "
                     f"{shares[b.name]:.3f} |")
    return "\n".join(lines) + "\n"


def owed(builts: list[Built]) -> dict[str, tuple[int, int]]:
    """Cells above their bound: name -> (bound, sites)."""
    return {b.name: (b.notes["bound_sites"], b.notes["sites"]) for b in builts
            if b.notes["sites"] > b.notes["bound_sites"]}


def check(figures_text: str, builts: list[Built]) -> list[str]:
    """Differences between the width rows of the figures-not-met list and
    the cells: each missing, stale or wrong row, one line each."""
    listed = {}
    for line in figures_text.splitlines():
        m = ROW.match(line)
        if m:
            listed[m.group(1)] = (int(m.group(2)), int(m.group(3)))
    want = owed(builts)
    out = []
    for name, (bound, sites) in sorted(want.items()):
        if name not in listed:
            out.append(f"{name} is {sites} sites against a bound of {bound} and has no row in FIGURES_NOT_MET.md")
        elif listed[name] != (bound, sites):
            out.append(f"{name}: FIGURES_NOT_MET.md says bound {listed[name][0]}, {listed[name][1]} sites; "
                       f"the build gives bound {bound}, {sites} sites")
    for name in sorted(set(listed) - set(want)):
        out.append(f"{name} has a width row in FIGURES_NOT_MET.md but meets its bound (or is not built)")
    return out


def rows(builts: list[Built]) -> str:
    """The rows the list owes, to paste into FIGURES_NOT_MET.md."""
    return "\n".join(f"| width of {name} | {bound} sites (bound) | {sites} sites | reports/widths.md |"
                     for name, (bound, sites) in sorted(owed(builts).items()))


def figures_file() -> Path:
    return Path(__file__).resolve().parents[1] / "FIGURES_NOT_MET.md"

"""Damaged copies aimed at OVIS's own rule checks (ovis.signoff.rulecheck).

Like damage.py: each function edits the named cell of a GDS (klayout.db) and
writes the result with the cell placed between two taps under `top`. Unlike
damage.py every coordinate goes through the file's own database unit, so the
same damage can be made in a layout written at another dbu.

Enclosures are cut with a narrow notch in the outer layer at exactly `e` um
from one edge of the target shape; plan lines are moved by `d` um across the
cell's full width.
"""
from __future__ import annotations

from pathlib import Path

import klayout.db as kdb

from damage import cut_conductor, require_fab_metal
from ovis.rules import Rules

R = Rules()
NOTCH = 0.05      # width of a notch cut into an enclosing layer
MARGIN = 0.30     # a notch runs this far past the target's corners (more than any rule checked)


def open_gds(gds: Path) -> kdb.Layout:
    ly = kdb.Layout()
    ly.read(str(gds))
    return ly


def _idx(ly: kdb.Layout, name: str) -> int:
    return ly.layer(*R.layers[name])


def region(ly: kdb.Layout, cell: str, name: str) -> kdb.Region:
    return kdb.Region(ly.cell(cell).begin_shapes_rec(_idx(ly, name))).merged()


def dboxes(ly: kdb.Layout, reg: kdb.Region) -> list[kdb.DBox]:
    return sorted((p.bbox().to_dtype(ly.dbu) for p in reg.each_merged()), key=lambda b: (b.left, b.bottom))


def width(ly: kdb.Layout, cell: str) -> float:
    return region(ly, cell, "prboundary").bbox().to_dtype(ly.dbu).width()


def save(ly: kdb.Layout, cell: str, out: Path, top: str, tap: str = "ovis_tap_1", dbu: float | None = None) -> Path:
    """`cell` between two `tap`s under `top`; written at `dbu` if given."""
    c, t = ly.cell(cell), ly.cell(tap)
    tc = ly.create_cell(top)
    x = 0.0
    for inst in (t, c, t):
        tc.insert(kdb.DCellInstArray(inst.cell_index(), kdb.DTrans(x, 0)))
        x += width(ly, inst.name)
    require_fab_metal(ly, out)
    out.parent.mkdir(parents=True, exist_ok=True)
    opt = kdb.SaveLayoutOptions()
    if dbu is not None:
        opt.dbu = dbu
    ly.write(str(out), opt)
    return out


def rewrite(gds: Path, out: Path, dbu: float) -> Path:
    """The same layout written with another database unit."""
    ly = open_gds(gds)
    opt = kdb.SaveLayoutOptions()
    opt.dbu = dbu
    out.parent.mkdir(parents=True, exist_ok=True)
    ly.write(str(out), opt)
    return out


def edit(ly: kdb.Layout, cell: str, name: str, add=(), sub=(), replace: kdb.DBox | None = None):
    """Add and subtract boxes (um) on one layer of `cell`, or replace the layer by one box."""
    shapes = ly.cell(cell).shapes(_idx(ly, name))
    reg = kdb.Region(shapes)
    if replace is not None:
        reg = kdb.Region(replace.to_itype(ly.dbu))
    for b in add:
        reg += kdb.Region(b.to_itype(ly.dbu))
    shapes.clear()
    shapes.insert(reg.merged())
    # what is cut from a conductor goes from every layer Magic reads as it
    for b in sub:
        cut_conductor(ly, ly.cell(cell), name, kdb.Region(b.to_itype(ly.dbu)))


# ------------------------------------------------------------ features
def poly_licons(ly, cell) -> list[kdb.DBox]:
    diff, tap, poly = region(ly, cell, "diff"), region(ly, cell, "tap"), region(ly, cell, "poly")
    return dboxes(ly, region(ly, cell, "licon1").interacting(poly).not_interacting(diff).not_interacting(tap))


def gates(ly, cell) -> list[kdb.DBox]:
    return dboxes(ly, region(ly, cell, "poly") & region(ly, cell, "diff"))


def implanted(ly, cell, what: str, implant: str) -> list[kdb.DBox]:
    """diff or tap pieces under nsdm or psdm."""
    return dboxes(ly, region(ly, cell, what).interacting(region(ly, cell, implant)))


def notch(target: kdb.DBox, side: str, e: float) -> kdb.DBox:
    """A notch whose near edge lies exactly e from `side` of target."""
    t, n, m = target, NOTCH, MARGIN
    return {"left": kdb.DBox(t.left - e - n, t.bottom - m, t.left - e, t.top + m),
            "right": kdb.DBox(t.right + e, t.bottom - m, t.right + e + n, t.top + m),
            "bottom": kdb.DBox(t.left - m, t.bottom - e - n, t.right + m, t.bottom - e),
            "top": kdb.DBox(t.left - m, t.top + e, t.right + m, t.top + e + n)}[side]


# ------------------------------------------------------------ damages
def cut_enclosure(gds, cell, layer: str, target: kdb.DBox, side: str, e: float, out, top, dbu=None):
    """Pull `layer` back to e um from one side of target."""
    ly = open_gds(gds)
    edit(ly, cell, layer, sub=[notch(target, side, e)])
    return save(ly, cell, out, top, dbu=dbu)


def npc_toward_gate(gds, cell, gate: kdb.DBox, side: str, s: float, out, top):
    """A small npc patch s um from one side of a gate (s < 0: over the gate)."""
    ly = open_gds(gds)
    g, k = gate, 0.05
    cx, cy = g.center().x, g.center().y
    patch = {"left": kdb.DBox(g.left - s - k, cy - 0.15, g.left - s, cy + 0.15),
             "right": kdb.DBox(g.right + s, cy - 0.15, g.right + s + k, cy + 0.15),
             "bottom": kdb.DBox(cx - 0.15, g.bottom - s - k, cx + 0.15, g.bottom - s),
             "top": kdb.DBox(cx - 0.15, g.top + s, cx + 0.15, g.top + s + k)}[side]
    edit(ly, cell, "npc", add=[patch])
    return save(ly, cell, out, top)


def remove_layer(gds, cell, layer: str, out, top):
    ly = open_gds(gds)
    if region(ly, cell, layer).is_empty():
        raise AssertionError(f"damage: {cell} has no {layer} to remove")
    gone = kdb.Region(ly.cell(cell).shapes(_idx(ly, layer)))
    ly.cell(cell).shapes(_idx(ly, layer)).clear()
    cut_conductor(ly, ly.cell(cell), layer, gone)
    return save(ly, cell, out, top)


# The cell's plan lines: what -> moves as (layer, y of its edge, the layer
# lies below the line), from the rule table's pitch plan.
_P, _H = R.pitch, R.height
_NW0, _NOV = _P["nwell_bottom_um"], _P["nwell_overhang_um"]
_IE, _IOV = _P["implant_edge_um"], _P["implant_overhang_um"]
_RW, _LW = _P["rail_width_um"] / 2, _P["li1_rail_width_um"] / 2
PLAN_MOVES = {
    "nwell bottom": [("nwell", _NW0, False)],
    "nwell overhang": [("nwell", _H + _NOV, True)],
    "implant edge": [("nsdm", _IE, True), ("psdm", _IE, False)],
    "nsdm overhang": [("nsdm", -_IOV, False)],
    "psdm overhang": [("psdm", _H + _IOV, True)],
    "VGND rail edge": [("met1", _RW, True)],
    "VPWR rail edge": [("met1", _H - _RW, False)],
    "VGND rail shift": [("met1", _RW, True), ("met1", -_RW, False)],
    "VPWR rail shift": [("met1", _H + _RW, True), ("met1", _H - _RW, False)],
    "VGND li1 rail edge": [("li1", _LW, True)],
    "VPWR li1 rail edge": [("li1", _H - _LW, False)],
    "VGND li1 rail shift": [("li1", _LW, True), ("li1", -_LW, False)],
    "VPWR li1 rail shift": [("li1", _H + _LW, True), ("li1", _H - _LW, False)],
    "npc band bottom": [("npc", _P["ndiff_window_um"][1] + R.npc_space_gate, False)],
    "npc band top": [("npc", _P["pdiff_window_um"][0] - R.npc_space_gate, True)],
}


def move_line(ly, cell, layer: str, y: float, d: float, below: bool):
    """Move the horizontal edge of `layer` at y by d across the cell's width;
    `below`: the layer lies below the line (the line is its top edge)."""
    w = width(ly, cell)
    lo, hi = sorted((y, y + d))
    strip = kdb.DBox(0, lo, w, hi)
    if d == 0:
        return
    grow = (d > 0) == below
    edit(ly, cell, layer, add=[strip] if grow else [], sub=[] if grow else [strip])


def move_plan(gds, cell, moves: list[tuple[str, float, bool]], d: float, out, top):
    """Apply move_line for each (layer, y, below) by d."""
    ly = open_gds(gds)
    for layer, y, below in moves:
        move_line(ly, cell, layer, y, d, below)
    return save(ly, cell, out, top)


def prboundary(gds, cell, box: kdb.DBox, out, top):
    """Replace the cell's prBoundary by `box`."""
    ly = open_gds(gds)
    edit(ly, cell, "prboundary", replace=box)
    return save(ly, cell, out, top)

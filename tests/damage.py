"""Damaged copies of a cell, each aimed at the check that must catch it.

Each function edits the named cell of a GDS in place (klayout.db) and writes
the result, with the cell placed between two taps under `top`.

KLayout writes a cell's labels layer by layer, while Magic takes a cell's
port order from the order of its labels in the file: each copy is written
again with every label where the source had it (by layer and place), so a
copy differs from its source only by its damage.
"""
from __future__ import annotations

from pathlib import Path

import gdstk
import klayout.db as kdb

from ovis.rules import Rules

R = Rules()
_SOURCE: dict[int, Path] = {}       # id of an open layout -> the GDS it was read from


def _um(v: float) -> int:
    return round(v * 1000)


def _open(gds: Path):
    ly = kdb.Layout()
    ly.read(str(gds))
    _SOURCE[id(ly)] = Path(gds)
    return ly


def _layer(ly, name):
    return ly.layer(*R.layers[name])


def _save(ly, cell: str, tap: str, out: Path, top: str) -> Path:
    c, t = ly.cell(cell), ly.cell(tap)
    tc = ly.create_cell(top)
    x = 0
    for inst in (t, c, t):
        tc.insert(kdb.CellInstArray(inst.cell_index(), kdb.Trans(x, 0)))
        x += _um(cell_width(ly, inst.name))
    out.parent.mkdir(parents=True, exist_ok=True)
    ly.write(str(out))
    source = _SOURCE.pop(id(ly), None)
    if source is not None:
        keep_label_order(source, out)
    return out


def _key(lb) -> tuple:
    return lb.layer, lb.texttype, round(lb.origin[0], 4), round(lb.origin[1], 4)


def keep_label_order(source: Path, out: Path) -> None:
    """Rewrite `out` with each cell's labels in the order `source` has them
    (a label matched by layer and place, so a renamed label keeps its
    place; labels the source lacks go last)."""
    rank = {c.name: {_key(lb): k for k, lb in reversed(list(enumerate(c.labels)))}
            for c in gdstk.read_gds(str(source)).cells}
    lib = gdstk.read_gds(str(out))
    for c in lib.cells:
        if c.name in rank and c.labels:
            labels = list(c.labels)
            c.remove(*labels)
            c.add(*sorted(labels, key=lambda lb: rank[c.name].get(_key(lb), len(labels) + 10**6)))
    lib.write_gds(str(out))


def cell_width(ly, name) -> float:
    bnd = kdb.Region(ly.cell(name).shapes(_layer(ly, "prboundary")))
    return bnd.bbox().width() / 1000


def li1_spacing_cut(gds, cell, tap, x_pad: float, pad_box, out, top, gap: float = 0.10):
    """An li1 rectangle `gap` um beside a gate pad (li.3 asks 0.17)."""
    ly = _open(gds)
    x0 = pad_box[2] + gap
    ly.cell(cell).shapes(_layer(ly, "li1")).insert(
        kdb.Box(_um(x0), _um(pad_box[1]), _um(x0 + 0.17), _um(pad_box[3])))
    return _save(ly, cell, tap, out, top)


def remove_cuts(gds, cell, tap, x: float, y0: float, y1: float, out, top, keep: int = 0):
    """Delete the licon1 cuts centred on column x between y0 and y1, keeping the first `keep`."""
    ly = _open(gds)
    shapes = ly.cell(cell).shapes(_layer(ly, "licon1"))
    hits = sorted((s for s in shapes.each() if abs(s.bbox().center().x - _um(x)) < 5
                   and _um(y0) <= s.bbox().center().y <= _um(y1)), key=lambda s: s.bbox().center().y)
    if len(hits) <= keep:
        raise AssertionError(f"damage: found {len(hits)} cuts at x={x}, cannot remove any")
    for s in hits[keep:]:
        shapes.erase(s)
    return _save(ly, cell, tap, out, top), len(hits) - keep


def swap_labels(gds, cell, tap, a: str, b: str, out, top):
    ly = _open(gds)
    n = 0
    for li in ly.layer_indexes():
        for s in ly.cell(cell).shapes(li).each():
            if s.is_text() and s.text_string in (a, b):
                s.text_string = b if s.text_string == a else a
                n += 1
    if n < 2:
        raise AssertionError(f"damage: labels {a}/{b} not found")
    return _save(ly, cell, tap, out, top)


def cut_diff(gds, cell, tap, x: float, y0: float, y1: float, out, top, gap: float = 0.10):
    """Cut the diffusion across [y0, y1] with a gap centred on x."""
    ly = _open(gds)
    shapes = ly.cell(cell).shapes(_layer(ly, "diff"))
    reg = kdb.Region(shapes)
    cut = kdb.Region(kdb.Box(_um(x - gap / 2), _um(y0), _um(x + gap / 2), _um(y1)))
    if (reg & cut).is_empty():
        raise AssertionError(f"damage: no diffusion to cut at x={x}")
    shapes.clear()
    shapes.insert(reg - cut)
    return _save(ly, cell, tap, out, top)


def _box(b) -> kdb.Box:
    return kdb.Box(_um(b[0]), _um(b[1]), _um(b[2]), _um(b[3]))


def edit(gds, cell, tap, out, top, add=(), cut=()):
    """Cut boxes out of and add boxes to layers of the cell; each entry is
    (layer name, (x0, y0, x1, y1) in um)."""
    ly = _open(gds)
    c = ly.cell(cell)
    for name, box in cut:
        shapes = c.shapes(_layer(ly, name))
        reg, hole = kdb.Region(shapes), kdb.Region(_box(box))
        if (reg & hole).is_empty():
            raise AssertionError(f"damage: no {name} to cut at {box}")
        shapes.clear()
        shapes.insert(reg - hole)
    for name, box in add:
        c.shapes(_layer(ly, name)).insert(_box(box))
    return _save(ly, cell, tap, out, top)


def gate(gds, cell, x: float, row: str) -> tuple[tuple[float, float, float, float], tuple[float, float]]:
    """((x0, y0, x1, y1), (bottom, top)) um: the gate (poly over diffusion)
    at gate column x in row "p" (the upper one) or "n", and the extent of
    the poly through it."""
    ly = _open(gds)
    _SOURCE.pop(id(ly), None)
    c = ly.cell(cell)
    at = kdb.Region(kdb.Box(_um(x) - 1, -10**7, _um(x) + 1, 10**7))
    poly = kdb.Region(c.shapes(_layer(ly, "poly"))).merged().interacting(at)
    gates = (poly & kdb.Region(c.shapes(_layer(ly, "diff")))).interacting(at)
    boxes = sorted((g.bbox() for g in gates.each()), key=lambda b: b.center().y)
    if len(boxes) != 2:
        raise AssertionError(f"damage: {len(boxes)} gates at x={x} in {cell}, expected a p and an n gate")
    b = boxes[1 if row == "p" else 0]
    return (b.left / 1000, b.bottom / 1000, b.right / 1000, b.top / 1000), \
        (poly.bbox().bottom / 1000, poly.bbox().top / 1000)


# A W edit runs this far past each side of the gate: the gate takes its new
# W on both source/drain edges, and the contacts (licon.11 keeps them at
# least 0.055 um from a gate) are left alone.
SD_REACH = 0.04
assert SD_REACH < R.rule("licon_space_gate").min
# A L edit runs from the poly's end past the row's outer edge (no endcap
# left narrower or wider than the gate) to this far past its channel-side edge.
L_REACH = 0.05


def device_size(gds, cell, tap, x: float, row: str, out, top, dw: float = 0.0, dl: float = 0.0):
    """One device's W changed by dw (its diffusion's channel-side edge moved,
    over the gate and SD_REACH each side) or its L by dl (the gate poly's
    right edge moved, from the poly end over the diffusion to L_REACH past it)."""
    (x0, y0, x1, y1), (p0, p1) = gate(gds, cell, x, row)
    edits = {"add": [], "cut": []}
    if dw:
        # the p row's channel side is its bottom, the n row's its top
        y = y0 if row == "p" else y1
        band = (y - dw, y) if row == "p" else (y, y + dw)
        edits["add" if dw > 0 else "cut"].append(("diff", (x0 - SD_REACH, min(band), x1 + SD_REACH, max(band))))
    if dl:
        span = (y0 - L_REACH, p1) if row == "p" else (p0, y1 + L_REACH)
        edits["add" if dl > 0 else "cut"].append(("poly", (min(x1, x1 + dl), span[0], max(x1, x1 + dl), span[1])))
    return edit(gds, cell, tap, out, top, **edits)


def remove_shapes(gds, cell, tap, layer: str, window, out, top, keep: int = 0):
    """Delete the `layer` shapes centred inside window (um), keeping the
    first `keep` of them (ordered by x, then y)."""
    ly = _open(gds)
    shapes = ly.cell(cell).shapes(_layer(ly, layer))
    win = _box(window)
    hits = sorted((s for s in shapes.each() if win.contains(s.bbox().center())),
                  key=lambda s: (s.bbox().center().x, s.bbox().center().y))
    if len(hits) <= keep:
        raise AssertionError(f"damage: found {len(hits)} {layer} shapes in {window}, cannot remove any")
    for s in hits[keep:]:
        shapes.erase(s)
    return _save(ly, cell, tap, out, top), len(hits) - keep

"""Damaged copies of a cell, each aimed at the check that must catch it.

Each function edits the named cell of a GDS in place (klayout.db) and writes
the result, with the cell placed between two taps under `top`.

A copy stands for a layout a fab could make, with less (or more) of a
layer: a cut into a conductor cuts every GDS layer that Magic's tech reads
as that conductor (its pin purpose, 67/16 over a pad, 68/16 over a rail, is
metal to Magic and nothing to the fab), and every copy is checked for a
shape Magic reads as a conductor that lies off the drawn layer
(`conductor_faults`) before it is written.

KLayout writes a cell's labels layer by layer, while Magic takes a cell's
port order from the order of its labels in the file: each copy is written
again with every label where the source had it (by layer and place), so a
copy differs from its source only by its damage.
"""
from __future__ import annotations

import re
from functools import cache
from pathlib import Path

import gdstk
import klayout.db as kdb

from ovis.kit import kit
from ovis.rules import Rules

R = Rules()
_SOURCE: dict[int, Path] = {}       # id of an open layout -> the GDS it was read from


@cache
def conductor_layers() -> dict[str, tuple[tuple[int, int], ...]]:
    """Rule-table layer -> every GDS (layer, datatype) that Magic's kit tech
    reads as the same conductor: the names of each cifinput `layer` statement
    (first style) that starts with the drawing layer's name, as the tech's
    `calma` lines place them (li1: LI, LITXT, LIPIN -> 67/20, 67/5, 67/16)."""
    text = (kit().tech / "magic" / f"{kit().name}.tech").read_text()
    body = text[text.index("\ncifinput"):]
    body = body[:re.search(r"^end\s*$", body, re.M).start()]
    starts = [m.start() for m in re.finditer(r"^\s*style\s", body, re.M)] + [len(body)]
    first = body[starts[0]:starts[1]]
    calma = {m.group(1): (int(m.group(2)), int(m.group(3)))
             for m in re.finditer(r"^\s*calma\s+(\w+)\s+(\d+)\s+(\d+)", first, re.M)}
    by_gds = {v: k for k, v in calma.items()}
    drawn = {n: g for n, g in R.layers.items() if not n.endswith(("_pin", "_label"))}
    out = {}
    for name, gds in drawn.items():
        own = by_gds.get(gds)
        if own is None:
            continue
        names = {own}
        for m in re.finditer(r"^\s*layer\s+\S+\s+([\w,]+)\s*$", first, re.M):
            parts = m.group(1).split(",")
            if parts[0] == own:
                names |= {n for n in parts if n in calma}
        # another drawn layer in the list (TAP,DIFF) is a layer of its own
        out[name] = tuple(sorted(calma[n] for n in names
                                 if calma[n] == gds or calma[n] not in drawn.values()))
    return out


def _polygons(shapes) -> kdb.Region:
    reg = kdb.Region()
    for s in shapes.each():
        if s.is_polygon() or s.is_box() or s.is_path():
            reg.insert(s.polygon)
    return reg


def _cut_layer(cell, li: int, hole: kdb.Region) -> bool:
    """Cut `hole` out of the polygons of one layer, keeping its texts; True if
    there was something to cut."""
    shapes = cell.shapes(li)
    reg = _polygons(shapes)
    if (reg & hole).is_empty():
        return False
    for s in [s for s in shapes.each() if not s.is_text()]:
        shapes.erase(s)
    shapes.insert(reg - hole)
    return True


def cut_conductor(ly, cell, name: str, hole: kdb.Region) -> bool:
    """Cut `hole` out of the rule-table layer `name` and of every layer Magic
    reads as the same conductor; True if the drawn layer had something there."""
    drawn = _cut_layer(cell, _layer(ly, name), hole)
    for gds in conductor_layers().get(name, ()):
        if gds != R.layers[name] and ly.find_layer(*gds) is not None:
            _cut_layer(cell, ly.find_layer(*gds), hole)
    return drawn


def conductor_faults(ly) -> list[str]:
    """Shapes that Magic reads as a conductor lying off that conductor's drawn
    layer, in any cell: metal to Magic that the fab would not make."""
    out = []
    for name, layers in conductor_layers().items():
        drawn_li = ly.find_layer(*R.layers[name])
        for gds in layers:
            if gds == R.layers[name] or ly.find_layer(*gds) is None:
                continue
            for c in ly.each_cell():
                extra = _polygons(c.shapes(ly.find_layer(*gds)))
                if extra.is_empty():
                    continue
                # the drawn layer of the cell and of all it places (a top
                # cell's pin shape over a placed cell's metal is on metal)
                drawn = kdb.Region(c.begin_shapes_rec(drawn_li)) if drawn_li is not None else kdb.Region()
                for piece in (extra - drawn).each_merged():
                    b = piece.bbox()
                    out.append(f"{c.name}: {gds[0]}/{gds[1]} off drawn {name} at "
                               f"({b.left / 1000:.3f}, {b.bottom / 1000:.3f}; {b.right / 1000:.3f}, {b.top / 1000:.3f})")
    return out


def _um(v: float) -> int:
    return round(v * 1000)


def _open(gds: Path):
    ly = kdb.Layout()
    ly.read(str(gds))
    _SOURCE[id(ly)] = Path(gds)
    return ly


def require_fab_metal(ly, out: Path) -> None:
    """Fail before `out` is written while it would hold a conductor shape
    Magic reads and the fab would not make (`conductor_faults`)."""
    faults = conductor_faults(ly)
    if faults:
        raise AssertionError(f"damage: {Path(out).name} holds conductor Magic reads and the fab "
                             f"would not make: {faults[:3]}")


def _layer(ly, name):
    return ly.layer(*R.layers[name])


def _save(ly, cell: str, tap: str, out: Path, top: str) -> Path:
    c, t = ly.cell(cell), ly.cell(tap)
    tc = ly.create_cell(top)
    x = 0
    for inst in (t, c, t):
        tc.insert(kdb.CellInstArray(inst.cell_index(), kdb.Trans(x, 0)))
        x += _um(cell_width(ly, inst.name))
    require_fab_metal(ly, out)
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
        if not cut_conductor(ly, c, name, kdb.Region(_box(box))):
            raise AssertionError(f"damage: no {name} to cut at {box}")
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
    gone = kdb.Region([s.polygon for s in hits[keep:]])
    for s in hits[keep:]:
        shapes.erase(s)
    cut_conductor(ly, ly.cell(cell), layer, gone)
    return _save(ly, cell, tap, out, top), len(hits) - keep

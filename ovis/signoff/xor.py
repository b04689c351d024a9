"""Proof that an OVIS cell is not a copy of a kit cell: XOR against the hd library."""
from __future__ import annotations

from functools import cache
from pathlib import Path

import klayout.db as kdb

from ovis.kit import kit
from ovis.stream import read_layout

# The layers that carry a cell's design; implants and wells are too
# generic to tell cells apart.
XOR_LAYERS = {"diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "li1": (67, 20), "met1": (68, 20)}
_DBU = 0.001  # regions are compared in this grid whatever the file's dbu

Shapes = dict[str, kdb.Region]


def cell_shapes(layout: kdb.Layout, cell: kdb.Cell) -> Shapes:
    """Flattened, merged shapes of the XOR layers, at the cell's own origin."""
    mag = layout.dbu / _DBU
    out = {}
    for name, (layer, dt) in XOR_LAYERS.items():
        idx = layout.find_layer(layer, dt)
        region = kdb.Region() if idx is None else kdb.Region(cell.begin_shapes_rec(idx))
        if abs(mag - 1) > 1e-9:
            region = region.transformed(kdb.ICplxTrans(mag))
        out[name] = region.merged()
    return out


def shapes_equal(a: Shapes, b: Shapes) -> bool:
    return all((a[n] ^ b[n]).is_empty() for n in XOR_LAYERS)


def _read(gds: Path) -> kdb.Layout:
    return read_layout(gds, "xor")


def _cell(layout: kdb.Layout, top: str, gds: Path) -> kdb.Cell:
    if not layout.has_cell(top):
        raise ValueError(f"cell {top} is not in {gds}")
    return layout.cell(top)


def cells_equal(gds_a: Path, top_a: str, gds_b: Path, top_b: str) -> bool:
    """One pair: True if the two cells are identical on every XOR layer."""
    la, lb = _read(gds_a), _read(gds_b)
    return shapes_equal(cell_shapes(la, _cell(la, top_a, gds_a)),
                        cell_shapes(lb, _cell(lb, top_b, gds_b)))


@cache
def _kit_shapes(gds: Path) -> dict[str, Shapes]:
    layout = _read(gds)
    return {c.name: cell_shapes(layout, c) for c in layout.each_cell()}


def equal_kit_cells(gds: Path, top: str) -> list[str]:
    """Names of the hd kit cells identical to `top` on all XOR layers (want: [])."""
    layout = _read(gds)
    ours = cell_shapes(layout, _cell(layout, top, gds))
    return sorted(name for name, theirs in _kit_shapes(kit().hd_gds).items()
                  if shapes_equal(ours, theirs))

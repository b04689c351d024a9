"""Test layouts built from cells: a cell between taps, and abutment arrays.

Rows alternate orientation as a placer lays them: row k is mirrored about
x when k is odd, so neighbouring rows share a rail.
"""
from __future__ import annotations

import gdstk

from .generator import Built


def row_of(top: gdstk.Cell, cells: list[Built], y: float, flipped: bool, height: float) -> float:
    x = 0.0
    for b in cells:
        top.add(gdstk.Reference(b.cell, origin=(x, y + height if flipped else y), x_reflection=flipped))
        x = round(x + b.width, 6)
    return x


def between_taps(name: str, cell: Built, tap: Built) -> gdstk.Cell:
    top = gdstk.Cell(name)
    row_of(top, [tap, cell, tap], 0.0, False, cell.height)
    return top


def abutment_array(name: str, rows: list[list[Built]]) -> gdstk.Cell:
    """rows[k] is laid left to right at row k; odd rows are flipped."""
    top = gdstk.Cell(name)
    h = rows[0][0].height
    for k, cells in enumerate(rows):
        row_of(top, cells, k * h, k % 2 == 1, h)
    return top


def with_top_pins(top: gdstk.Cell, placed: Built, x: float, nets: list[str], rules) -> gdstk.Cell:
    """Copy the pins of the cell placed at x (unflipped) to the top level, so
    a flat extraction of `top` has those nets as ports."""
    for net in nets:
        for layer, box in placed.pins[net][:1]:
            lay, dt = rules.layers[f"{layer}_pin"]
            top.add(gdstk.rectangle((box[0] + x, box[1]), (box[2] + x, box[3]), layer=lay, datatype=dt))
            lay, dt = rules.layers[f"{layer}_label"]
            top.add(gdstk.Label(net, ((box[0] + box[2]) / 2 + x, (box[1] + box[3]) / 2), layer=lay, texttype=dt))
    return top

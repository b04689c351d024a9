"""Test layouts built from cells: a cell between taps, and abutment arrays.

Rows alternate orientation as a placer lays them: row k is mirrored about
x when k is odd, so neighbouring rows share a rail.
"""
from __future__ import annotations

import math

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


def every_pair(cells: list[Built]) -> list[Built]:
    """A sequence in which every ordered pair of the cells (a cell beside
    itself too) stands side by side once: an Euler circuit of the complete
    directed graph with loops, walked greedily (Hierholzer)."""
    n = len(cells)
    left = {i: list(range(n)) for i in range(n)}
    stack, walk = [0], []
    while stack:
        v = stack[-1]
        if left[v]:
            stack.append(left[v].pop())
        else:
            walk.append(stack.pop())
    return [cells[i] for i in reversed(walk)]


def with_taps(sequence: list[Built], tap: Built, reach: float) -> list[Built]:
    """The sequence with a tap wherever the run since the last tap would pass
    `reach` um, the cell before each inserted tap repeated after it so that no
    neighbouring pair of the sequence is lost."""
    out, run = [tap], 0.0
    for b in sequence:
        if run + b.width > reach and out[-1] is not tap:
            out += [tap, out[-1]]
            run = out[-1].width
        out.append(b)
        run = 0.0 if b is tap else run + b.width
    return out + [tap]


def oriented_rows(name: str, sequence: list[Built], rows: int) -> gdstk.Cell:
    """`rows` rows of the sequence, rows alternately flipped about x (as a
    placer lays them: R0, MX); in rows 2 and 3 of every four the cells are
    also mirrored about their own vertical axis (MY, R180), so each pair
    meets in all four orientations a row allows."""
    top = gdstk.Cell(name)
    h = sequence[0].height
    for k in range(rows):
        flipped, mirrored = k % 2 == 1, (k // 2) % 2 == 1
        y = k * h
        x = 0.0
        for b in sequence:
            if not mirrored:
                ref = gdstk.Reference(b.cell, origin=(x, y + h if flipped else y), x_reflection=flipped)
            elif not flipped:     # MY: reflect about x, then turn half way
                ref = gdstk.Reference(b.cell, origin=(x + b.width, y), rotation=math.pi, x_reflection=True)
            else:                 # R180
                ref = gdstk.Reference(b.cell, origin=(x + b.width, y + h), rotation=math.pi)
            top.add(ref)
            x = round(x + b.width, 6)
    return top

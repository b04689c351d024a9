"""A thin layer over a gdstk cell: rectangles and labels by layer name."""
from __future__ import annotations

import gdstk

from .rules import Rules


class Canvas:
    def __init__(self, name: str, rules: Rules):
        self.rules = rules
        self.cell = gdstk.Cell(name)

    def rect(self, layer: str, x0: float, y0: float, x1: float, y1: float):
        s = self.rules.snap
        x0, x1, y0, y1 = s(min(x0, x1)), s(max(x0, x1)), s(min(y0, y1)), s(max(y0, y1))
        if x1 - x0 <= 0 or y1 - y0 <= 0:
            raise ValueError(f"empty {layer} rectangle at ({x0}, {y0})")
        lay, dt = self.rules.layers[layer]
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=lay, datatype=dt))
        return (x0, y0, x1, y1)

    def label(self, layer: str, text: str, x: float, y: float):
        lay, dt = self.rules.layers[layer]
        self.cell.add(gdstk.Label(text, (self.rules.snap(x), self.rules.snap(y)), layer=lay, texttype=dt))

    def pin(self, layer: str, text: str, box):
        """Pin shape plus its label at the shape's centre, on the kit's pin/label purposes."""
        self.rect(f"{layer}_pin", *box)
        self.label(f"{layer}_label", text, (box[0] + box[2]) / 2, (box[1] + box[3]) / 2)

"""LEF: the custom site and one MACRO per cell, written from the layout data.

Pins are the shapes the generator marked as pins; every other li1 and met1
shape goes into OBS, so the router keeps off the cell's own wiring.
lef_read reads a LEF back and lef_check compares it with the GDS and the
descriptions.
"""
from __future__ import annotations

import klayout.db as kdb

from ..generator import Built
from ..rules import Rules

DIRECTION = {"VPWR": ("INOUT", "POWER"), "VGND": ("INOUT", "GROUND"),
             "VPB": ("INOUT", "POWER"), "VNB": ("INOUT", "GROUND")}
LEF_LAYER = {"li1": "li1", "met1": "met1", "nwell": "nwell", "pwell": "pwell"}
CLASS = {"logic": "CORE", "tap": "CORE WELLTAP", "fill": "CORE SPACER"}


def _f(x: float) -> str:
    return f"{x:.3f}"


def _rect(box) -> str:
    return "RECT " + " ".join(_f(v) for v in box) + " ;"


def _region(b: Built, layer: str, r: Rules) -> kdb.Region:
    lay, dt = r.layers[layer]
    reg = kdb.Region()
    for poly in b.cell.get_polygons(layer=lay, datatype=dt):
        reg.insert(kdb.Polygon([kdb.Point(round(x * 1000), round(y * 1000)) for x, y in poly.points]))
    return reg.merged()


def _rects(reg: kdb.Region):
    out = []
    for poly in reg.each_merged():
        for t in poly.decompose_trapezoids(kdb.Polygon.TD_simple):
            bb = t.bbox()
            out.append((bb.left / 1000, bb.bottom / 1000, bb.right / 1000, bb.top / 1000))
    return sorted(out, key=lambda b: (b[1], b[0]))


def macro(b: Built, kind: str, r: Rules, inputs=(), outputs=()) -> str:
    lines = [f"MACRO {b.name}", f"  CLASS {CLASS[kind]} ;", f"  FOREIGN {b.name} ;",
             "  ORIGIN 0.000 0.000 ;", f"  SIZE {_f(b.width)} BY {_f(b.height)} ;",
             "  SYMMETRY X Y ;", f"  SITE {r.pitch['site_name']} ;"]
    pin_boxes = {}
    for net in sorted(b.pins):
        if net in inputs:
            d, use = "INPUT", "SIGNAL"
        elif net in outputs:
            d, use = "OUTPUT", "SIGNAL"
        else:
            d, use = DIRECTION[net]
        lines += [f"  PIN {net}", f"    DIRECTION {d} ;", f"    USE {use} ;"]
        if net in ("VPWR", "VGND"):
            lines.append("    SHAPE ABUTMENT ;")
        lines.append("    PORT")
        for layer, box in b.pins[net]:
            lines += [f"      LAYER {LEF_LAYER[layer]} ;", f"        {_rect(box)}"]
            pin_boxes.setdefault(layer, []).append(box)
        lines += ["    END", f"  END {net}"]
    obs = []
    for layer in ("li1", "met1"):
        reg = _region(b, layer, r)
        for box in pin_boxes.get(layer, []):
            reg -= kdb.Region(kdb.Box(*(round(v * 1000) for v in box)))
        rects = _rects(reg)
        if rects:
            obs.append(f"    LAYER {layer} ;")
            obs += [f"      {_rect(x)}" for x in rects]
    if obs:
        lines += ["  OBS"] + obs + ["  END"]
    lines.append(f"END {b.name}")
    return "\n".join(lines) + "\n"


def library(cells: list[tuple[Built, str, tuple, tuple]], r: Rules,
            database_microns: int | None = None) -> str:
    """The whole LEF. Without `database_microns` there is no UNITS block and
    readers take the technology LEF's (the kit's: 1000)."""
    pt = r.pitch
    head = ["VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', ""]
    if database_microns:
        head += ["UNITS", f"  DATABASE MICRONS {database_microns} ;", "END UNITS", ""]
    head += [f"SITE {pt['site_name']}", "  CLASS CORE ;", "  SYMMETRY Y ;",
             f"  SIZE {_f(pt['site_width_um'])} BY {_f(r.height)} ;", f"END {pt['site_name']}", ""]
    body = [macro(b, kind, r, ins, outs) for b, kind, ins, outs in cells]
    return "\n".join(head) + "\n".join(body) + "\nEND LIBRARY\n"

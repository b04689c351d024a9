"""Device primitives: contacted diffusion, gates with poly heads, taps.

Every function draws on a Canvas and returns where its terminals landed,
so the router can reach them. Contact columns take as many cuts as fit;
fewer than two is a FitError when `strict`, so the caller can first lower
rules to their minimum and only then accept (and report) a single cut.
"""
from __future__ import annotations

import math
from dataclasses import dataclass

from .canvas import Canvas
from .rules import FitError, Rules


@dataclass
class Contact:
    """A column of cuts and the li1 that covers them."""
    x: float
    cuts: int
    li1: tuple[float, float, float, float]


def _li1_over(cv: Canvas, x: float, ys: list[float]) -> Contact:
    """li1 over a column of licons, enclosing the end cuts along the column
    (li.5), as wide as li1's relaxed width (li.1) unless the cell lowered it."""
    r = cv.rules
    half = r.licon_size / 2
    w = max(r.licon_size, r.li1_width) / 2
    li = cv.rect("li1", x - w, ys[0] - half - r.li1_enc_licon_end, x + w, ys[-1] + half + r.li1_enc_licon_end)
    return Contact(x, len(ys), li)


def cut_count(span: float, size: float, space: float) -> int:
    return max(0, math.floor((span + space) / (size + space) + 1e-9))


def cut_column(cv: Canvas, layer: str, x: float, y0: float, y1: float, size: float, space: float):
    """Cuts of `size` stacked in y, centred in [y0, y1]; returns their y centres."""
    n = cut_count(y1 - y0, size, space)
    used = n * size + (n - 1) * space
    start = cv.rules.snap((y0 + y1) / 2 - used / 2)
    ys = []
    for k in range(n):
        yb = start + k * (size + space)
        cv.rect(layer, x - size / 2, yb, x + size / 2, yb + size)
        ys.append(yb + size / 2)
    return ys


def diff_contact(cv: Canvas, x: float, y0: float, y1: float, node: str, strict: bool,
                 singles: list[str], at_min: list[str] | None = None) -> Contact:
    """licon1 cuts on diffusion spanning [y0, y1], covered by li1. The end
    enclosure (licon.5c) is relaxed when two cuts fit with it, else the
    minimum, and that instance is listed in `at_min`."""
    r = cv.rules
    rule = r.rule("diff_enc_licon_end")
    for enc in (r.diff_enc_licon_end, rule.min):
        lo, hi = y0 + enc, y1 - enc
        n = cut_count(hi - lo, r.licon_size, r.licon_space)
        if n >= 2:
            break
    if n < 1:
        raise FitError(f"diffusion node {node} is too narrow for one licon")
    if enc < r.diff_enc_licon_end and at_min is not None:
        at_min.append(f"diff_enc_licon_end ({rule.kit}) = {rule.min} at diffusion {node} x={x:.3f}")
    if n < 2:
        if strict:
            raise FitError(f"diffusion node {node} takes only one licon")
        singles.append(f"diffusion {node} at x={x:.3f}")
    ys = cut_column(cv, "licon1", x, lo, hi, r.licon_size, r.licon_space)
    return _li1_over(cv, x, ys)


def poly_head(cv: Canvas, x: float, yc: float, node: str, strict: bool, singles: list[str], cuts: int = 2,
              side_enc: float | None = None) -> Contact:
    """A widened poly pad with `cuts` licon1 stacked along the gate, and its
    li1 pad; `side_enc` is the poly enclosure of the licons across the gate
    (licon.8), relaxed unless the caller lowered it."""
    r = cv.rules
    if cuts < 2:
        if strict:
            raise FitError(f"poly node {node} takes only one licon")
        singles.append(f"poly {node} at x={x:.3f}")
    hw, hh = poly_head_extent(r, cuts)
    if side_enc is not None:
        hw = r.licon_size / 2 + side_enc
    cv.rect("poly", x - hw, yc - hh, x + hw, yc + hh)
    lo, hi = yc - hh + r.poly_enc_licon_end, yc + hh - r.poly_enc_licon_end
    ys = cut_column(cv, "licon1", x, lo, hi, r.licon_size, r.licon_space)
    return _li1_over(cv, x, ys)


def poly_head_extent(r: Rules, cuts: int = 2) -> tuple[float, float]:
    """Half width and half height of a poly head, for planning."""
    span = cuts * r.licon_size + (cuts - 1) * r.licon_space
    return r.licon_size / 2 + r.poly_enc_licon, span / 2 + r.poly_enc_licon_end


def tap(cv: Canvas, x0: float, x1: float, y0: float, y1: float, node: str, singles: list[str]) -> Contact:
    """A tap diffusion with licon1 stacked along y, covered by li1."""
    r = cv.rules
    cv.rect("tap", x0, y0, x1, y1)
    x = (x0 + x1) / 2
    lo, hi = y0 + r.tap_enc_licon_end, y1 - r.tap_enc_licon_end
    if cut_count(hi - lo, r.licon_size, r.licon_space) < 2:
        singles.append(f"tap {node} at x={x:.3f}")
    ys = cut_column(cv, "licon1", x, lo, hi, r.licon_size, r.licon_space)
    if not ys:
        raise FitError(f"tap {node} is too short for one licon")
    return _li1_over(cv, x, ys)

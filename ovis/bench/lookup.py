"""The bench's own table lookup: bilinear in (index_1, index_2), linear for
one-axis tables, extrapolating from the edge cell as STA tools do."""
from __future__ import annotations


def _segment(axis: list[float], x: float) -> tuple[int, float]:
    if len(axis) < 2:
        raise ValueError(f"table axis {axis} has fewer than 2 values")
    k = 0
    while k < len(axis) - 2 and x >= axis[k + 1]:
        k += 1
    return k, (x - axis[k]) / (axis[k + 1] - axis[k])


def linear(axis: list[float], values: list[float], x: float) -> float:
    if len(axis) != len(values):
        raise ValueError(f"{len(values)} values for an axis of {len(axis)}")
    k, f = _segment(axis, x)
    return values[k] + f * (values[k + 1] - values[k])


def value_at(table: dict, x: float, y: float | None = None) -> float:
    """Table value at index_1 = x (and index_2 = y for a 2-D table)."""
    v, xs, ys = table["values"], table["index_1"], table["index_2"]
    if not ys:
        # one axis: a single row, or one value per row
        row = v[0] if len(v) == 1 else [r[0] for r in v]
        return linear(xs, row, x)
    if y is None:
        raise ValueError("a 2-D table needs both indices")
    if len(v) != len(xs) or any(len(r) != len(ys) for r in v):
        raise ValueError(f"table values are not {len(xs)}x{len(ys)}")
    i, fx = _segment(xs, x)
    lo = linear(ys, v[i], y)
    hi = linear(ys, v[i + 1], y)
    return lo + fx * (hi - lo)

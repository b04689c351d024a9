"""Measurements on sampled waveforms (time points as ngspice chose them):
threshold crossings by linear interpolation between samples, integrals by
the trapezoid rule with the window's ends interpolated."""
from __future__ import annotations

import numpy as np


def crossing(t: np.ndarray, v: np.ndarray, level: float, rising: bool, start: float, stop: float) -> float | None:
    """Time of the first crossing of `level` in the given direction inside
    [start, stop], or None."""
    lo, hi = np.searchsorted(t, start), np.searchsorted(t, stop, side="right")
    if hi - lo < 2:
        return None
    tt, vv = t[lo:hi], v[lo:hi]
    a, b = vv[:-1], vv[1:]
    hit = (a < level) & (b >= level) if rising else (a > level) & (b <= level)
    idx = np.flatnonzero(hit)
    if idx.size == 0:
        return None
    k = idx[0]
    return float(tt[k] + (level - a[k]) * (tt[k + 1] - tt[k]) / (b[k] - a[k]))


def at(t: np.ndarray, v: np.ndarray, time: float) -> float:
    return float(np.interp(time, t, v))


def integral(t: np.ndarray, y: np.ndarray, start: float, stop: float) -> float:
    lo, hi = np.searchsorted(t, start, side="right"), np.searchsorted(t, stop)
    tt = np.concatenate(([start], t[lo:hi], [stop]))
    yy = np.concatenate(([at(t, y, start)], y[lo:hi], [at(t, y, stop)]))
    return float(np.sum((yy[1:] + yy[:-1]) * np.diff(tt)) / 2)

"""Measurements on simulated waveforms, and table lookup as OpenSTA does it.

crossing_time: the time a sampled waveform crosses a level, by linear interpolation
between the two samples that straddle it.  table_lookup: bilinear interpolation in a
2-D table, with linear extrapolation from the edge interval outside the index range
(the way OpenSTA's table models evaluate a point).
"""
from __future__ import annotations

from typing import Iterable, Sequence

import numpy as np


class MeasureError(RuntimeError):
    """A waveform does not do what the measurement needs (no crossing, not settled)."""


def crossing_time(t: np.ndarray, v: np.ndarray, level: float, rising: bool,
                  after: float = -np.inf, before: float = np.inf) -> float:
    """First time in (after, before) at which v crosses `level` in the given direction."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.shape != v.shape or t.ndim != 1 or len(t) < 2:
        raise MeasureError("time and value vectors must be 1-D, of equal length >= 2")
    a, b = v[:-1], v[1:]
    if rising:
        hit = (a < level) & (b >= level)
    else:
        hit = (a > level) & (b <= level)
    hit &= (t[1:] > after) & (t[:-1] < before)
    idx = np.flatnonzero(hit)
    for i in idx:
        tc = t[i] + (level - a[i]) * (t[i + 1] - t[i]) / (b[i] - a[i])
        if after < tc < before:
            return float(tc)
    raise MeasureError(f"no {'rising' if rising else 'falling'} crossing of {level:.6g} "
                       f"between {after:.6g} and {before:.6g}")


def crossing_times(t, v, levels: Iterable[float], rising: bool, after: float = -np.inf,
                   before: float = np.inf) -> np.ndarray:
    """Crossing times of several levels on one edge: each the first crossing after `after`."""
    return np.array([crossing_time(t, v, lv, rising, after, before) for lv in levels])


def _bracket(axis: np.ndarray, x: float) -> int:
    """Index i of the interval [axis[i], axis[i+1]] used for x (edge intervals outside)."""
    n = len(axis)
    if n < 2:
        raise ValueError("an axis needs at least two points")
    if np.any(np.diff(axis) <= 0):
        raise ValueError("an axis must increase strictly")
    i = int(np.searchsorted(axis, x, side="right")) - 1
    return min(max(i, 0), n - 2)


def interp1(axis: Sequence[float], values: Sequence[float], x: float) -> float:
    ax = np.asarray(axis, dtype=float)
    vals = np.asarray(values, dtype=float)
    if vals.shape != ax.shape:
        raise ValueError(f"{vals.shape} values for an axis of {ax.shape}")
    i = _bracket(ax, x)
    f = (x - ax[i]) / (ax[i + 1] - ax[i])
    return float(vals[i] * (1 - f) + vals[i + 1] * f)


def table_lookup(index_1: Sequence[float], index_2: Sequence[float], values, x1: float, x2: float) -> float:
    """Bilinear lookup in values[i1][i2] at (x1, x2); linear extrapolation outside the grid."""
    a1 = np.asarray(index_1, dtype=float)
    a2 = np.asarray(index_2, dtype=float)
    v = np.asarray(values, dtype=float)
    if v.shape != (len(a1), len(a2)):
        raise ValueError(f"table shape {v.shape} does not match its indices ({len(a1)}, {len(a2)})")
    i = _bracket(a1, x1)
    j = _bracket(a2, x2)
    f1 = (x1 - a1[i]) / (a1[i + 1] - a1[i])
    f2 = (x2 - a2[j]) / (a2[j + 1] - a2[j])
    return float(v[i, j] * (1 - f1) * (1 - f2) + v[i + 1, j] * f1 * (1 - f2)
                 + v[i, j + 1] * (1 - f1) * f2 + v[i + 1, j + 1] * f1 * f2)


def settled(v: np.ndarray, target: float, vdd: float, frac: float = 0.02) -> bool:
    return abs(float(v) - target) <= frac * vdd

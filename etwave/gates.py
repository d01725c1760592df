"""The specification's accuracy limits and the functions that judge against them.

Limits (etwave specification, section "CI must run this check on every landing"):
- kit median: the median absolute relative error of a quantity against the kit's
  shipped table is at most 10% for an extracted netlist and 25% for the plain one;
- unseen points: against direct transistor-level runs, the worst error over points the
  tables were not made from is at most 5% or 2 ps, whichever is larger;
- timed paths: at most 10% over a whole timed path (no multi-cell path is timed yet: the
  unmet list; the four-flop OpenSTA check, etwave.stapaths, times single arcs and is
  judged at the unseen-point limit).
No limit is widened.  The specification allows a wider bound with a measured reason, one
figure for a class of arcs; etwave raises none: a table that misses leaves its cell out of
that netlist's written library and stands on the unmet list by name with its measured
error (etwave.job.LISTED_MISSES, etwave.conjob.LISTED_MISSES).

Every judged figure is a worst (largest) value: `worst_point` returns the point with the
largest error measured in units of its own allowance, so a swapped min/max fails tests.
"""
from __future__ import annotations

from dataclasses import dataclass, field

import numpy as np

KIT_MEDIAN_LIMIT = {"extracted": 0.10, "plain": 0.25}
UNSEEN_REL = 0.05
UNSEEN_ABS_S = 2e-12
PATH_REL = 0.10


@dataclass
class Figure:
    gate: str
    subject: str          # e.g. 'extracted cell_rise'
    value: float          # the judged figure (a relative error, or a worst excess ratio)
    limit: float
    ok: bool
    detail: str = ""


@dataclass
class GateResult:
    name: str
    figures: list[Figure] = field(default_factory=list)
    problems: list[str] = field(default_factory=list)   # anything that kept the gate from deciding

    @property
    def ok(self) -> bool:
        return bool(self.figures) and not self.problems and all(f.ok for f in self.figures)


def allowance(ref, rel: float = UNSEEN_REL, abs_limit: float = UNSEEN_ABS_S):
    """The allowed absolute error at a reference value: rel * |ref| or abs_limit, the larger."""
    return np.maximum(rel * np.abs(np.asarray(ref, dtype=float)), abs_limit)


def _pair(model, ref) -> tuple[np.ndarray, np.ndarray]:
    """model and ref as flat float arrays; their shapes must be equal and not empty."""
    if np.shape(model) != np.shape(ref):
        raise ValueError(f"model and reference shapes differ: {np.shape(model)} vs {np.shape(ref)}")
    m = np.asarray(model, dtype=float).ravel()
    r = np.asarray(ref, dtype=float).ravel()
    if m.size == 0:
        raise ValueError("no value to judge")
    return m, r


def worst_point(model, ref, rel: float = UNSEEN_REL, abs_limit: float = UNSEEN_ABS_S) -> tuple[int, float]:
    """(index, ratio) of the point whose |model - ref| is largest relative to its allowance.

    ratio <= 1 passes.  Values in seconds (abs_limit is in seconds).  Any non-finite value
    is an error, never a pass."""
    m, r = _pair(model, ref)
    if not (np.all(np.isfinite(m)) and np.all(np.isfinite(r))):
        raise ValueError("a model or reference value is not finite")
    ratio = np.abs(m - r) / allowance(r, rel, abs_limit)
    k = int(np.argmax(ratio))
    return k, float(ratio[k])


def judge_unseen(model, ref, rel: float = UNSEEN_REL, abs_limit: float = UNSEEN_ABS_S) -> tuple[bool, int, float]:
    k, ratio = worst_point(model, ref, rel, abs_limit)
    return ratio <= 1.0, k, ratio


def median_rel_error(model, ref) -> float:
    m, r = _pair(model, ref)
    if not (np.all(np.isfinite(m)) and np.all(np.isfinite(r))) or np.any(r == 0):
        raise ValueError("a value is not finite, or a reference is zero")
    return float(np.median(np.abs(m - r) / np.abs(r)))


def judge_kit_median(model, ref, kind: str) -> tuple[bool, float, float]:
    """(ok, median, limit): the median |relative error| against the kind's limit."""
    limit = KIT_MEDIAN_LIMIT[kind]
    med = median_rel_error(model, ref)
    return med <= limit, med, limit


def signed_rel(model, ref) -> np.ndarray:
    return (np.asarray(model, dtype=float) - np.asarray(ref, dtype=float)) / np.abs(np.asarray(ref, dtype=float))

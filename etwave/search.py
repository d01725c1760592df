"""The one search routine of etwave's constraints: bisection on an offset or a pulse width.

A constraint (setup, hold, recovery, removal, non_seq_setup, non_seq_hold, min_pulse_width)
is the least value v of a stimulus offset or width at which a probe passes: a transient
whose output meets the push-out criterion (etwave.constraint, PUSHOUT).  Larger values are
easier: a probe that passes at v passes at every larger v.  The search keeps a bracket
[lo, hi] with a failed probe at lo and a passed probe at hi and halves it until it is no
wider than the resolution; the answer is hi, a value at which a probe passed.

Limits are counts: the resolution gives the number of halvings, ceil(log2((hi - lo) /
resolution)), and that number may not exceed max_steps (an error, never a shorter search).
A probe returns True (pass), False (fail) or raises; a failed capture and a metastable
settle are a fail of that probe (the caller decides and returns False), never a default
value.  A run that did not finish is neither: the caller stops the search (closes the
generator) and the point has no value (etwave.constraint, could not run).  Ends that do not bracket (the upper end fails: no value
passes; the lower end passes: the pass region may extend below it) raise SearchError,
unless the caller says that the lower end is a floor that no stimulus can go below (a
pulse cannot be narrower than its own edges), in which case a passing lower end is the
answer and the result says so.

The search is written as a generator so that many searches can run side by side, one
probe of each per round of simulation (etwave.constraint.run_searches): it yields the value
to probe and receives the verdict through send().
"""
from __future__ import annotations

import math
from dataclasses import dataclass, field
from typing import Callable, Generator


class SearchError(ValueError):
    """A search whose ends do not bracket a pass/fail boundary, or that would need more steps
    than allowed; the message names the search."""


@dataclass
class SearchResult:
    value: float              # the least passing value found (hi at the end)
    lo: float                 # the last failing value (lo end of the final bracket)
    steps: int                # probes simulated, the two ends included
    floor: bool = False       # True: the lower end passed and is a floor (see module docstring)
    probes: list[tuple[float, bool]] = field(default_factory=list)   # (value, passed) in order


def halvings(lo: float, hi: float, resolution: float) -> int:
    """The number of halvings that bring the bracket [lo, hi] to at most resolution."""
    if not (resolution > 0 and hi > lo):
        raise SearchError(f"bad bracket [{lo!r}, {hi!r}] or resolution {resolution!r}")
    return max(0, math.ceil(math.log2((hi - lo) / resolution) - 1e-9))


def bisect(lo: float, hi: float, resolution: float, max_steps: int, name: str = "search",
           floor: bool = False, reference: float | None = None,
           limits: tuple[float, float] | None = None,
           check_ends: bool = True) -> Generator[float, bool, SearchResult]:
    """The bisection as a generator: yields each value to probe, receives True/False.

    reference: a value probed first that must pass (the relaxed probe whose delay the
    push-out criterion compares with); without it the upper end is probed first and serves.
    limits: (least, greatest) values the bracket may move to.  With limits, a bracket whose
    upper end fails moves up (its upper end becomes the new lower end, the width doubles)
    and one whose lower end passes moves down the same way, until it brackets or reaches a
    limit; without them (or at a limit) that is an error, except a passing lower end at the
    floor (floor=True).
    check_ends False (a bracket around a good guess): the halvings start at once, and an end
    is probed only if no probe inside the bracket gave its verdict (no fail: the lower end
    must fail; no pass: the upper end must pass), so that a guess that holds the boundary
    costs no end probes; a bracket that does not hold it moves as above."""
    lim_lo, lim_hi = limits if limits is not None else (lo, hi)
    if not (lim_lo <= lo < hi <= lim_hi):
        raise SearchError(f"{name}: the bracket [{lo!r}, {hi!r}] is not inside its limits [{lim_lo!r}, {lim_hi!r}]")
    if not resolution > 0:
        raise SearchError(f"{name}: resolution {resolution!r}")
    probes: list[tuple[float, bool]] = []
    if reference is not None:
        ok = yield reference
        probes.append((reference, bool(ok)))
        if not ok:
            raise SearchError(f"{name}: the probe fails at the relaxed value {reference:.6g}: no value passes")
    need = len(probes) + (2 if check_ends else 0) + halvings(lo, hi, resolution)
    if need > max_steps:
        raise SearchError(f"{name}: the bracket [{lo:.6g}, {hi:.6g}] at resolution {resolution:.3g} needs "
                          f"{need} probes, more than the {max_steps} allowed")
    width = hi - lo
    hi_passes = lo_fails = False          # verdicts known at the current ends
    check = check_ends                    # probe the ends before halving (always after a move)
    while True:
        if (check or hi - lo <= resolution * (1 + 1e-9)) and not hi_passes:
            if len(probes) >= max_steps:
                raise SearchError(f"{name}: {max_steps} probes spent before the upper end {hi:.6g} passed")
            ok = yield hi
            probes.append((hi, bool(ok)))
            if ok:
                hi_passes = True
                continue
            if hi >= lim_hi:
                raise SearchError(f"{name}: the probe fails at the upper end {hi:.6g}: no value in the "
                                  f"bracket passes (no crossing)")
            width *= 2
            lo, lo_fails = hi, True
            hi, hi_passes = min(hi + width, lim_hi), False
            check = True
            continue
        if (check or hi - lo <= resolution * (1 + 1e-9)) and not lo_fails:
            if len(probes) >= max_steps:
                raise SearchError(f"{name}: {max_steps} probes spent before the lower end {lo:.6g} failed")
            ok = yield lo
            probes.append((lo, bool(ok)))
            if not ok:
                lo_fails = True
                continue
            if lo <= lim_lo:
                if floor:
                    return SearchResult(lo, lo, len(probes), True, probes)
                raise SearchError(f"{name}: the probe passes at the lower end {lo:.6g}: the boundary is not "
                                  f"inside the bracket (monotonic the wrong way, or no crossing)")
            width *= 2
            hi, hi_passes = lo, True
            lo, lo_fails = max(lo - width, lim_lo), False
            check = True
            continue
        if hi - lo <= resolution * (1 + 1e-9):
            return SearchResult(hi, lo, len(probes), False, probes)
        if len(probes) >= max_steps:
            raise SearchError(f"{name}: {max_steps} probes spent before the bracket [{lo:.6g}, {hi:.6g}] "
                              f"reached {resolution:.3g}")
        m = 0.5 * (lo + hi)
        ok = yield m
        probes.append((m, bool(ok)))
        if ok:
            hi, hi_passes = m, True
        else:
            lo, lo_fails = m, True


def search(probe: Callable[[float], bool], lo: float, hi: float, resolution: float,
           max_steps: int, name: str = "search", floor: bool = False, reference: float | None = None,
           limits: tuple[float, float] | None = None, check_ends: bool = True) -> SearchResult:
    """Run one bisection with a probe function (tests and single searches)."""
    gen = bisect(lo, hi, resolution, max_steps, name, floor, reference, limits, check_ends)
    value = next(gen)
    while True:
        try:
            value = gen.send(bool(probe(value)))
        except StopIteration as stop:
            return stop.value

"""The one search routine of etwave's constraints: bisection on an offset or a pulse width,
with false-position steps where the probes give a score.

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

The verdict is True/False, or (True/False, score): a score is the criterion's measure in a form
that grows with the value and is >= 0 exactly where the probe passes (etwave.constraint.score:
ln(PUSHOUT / push-out)).  Where both ends of the bracket carry a score, the next probe is the
bracket's false position (the Illinois rule: an end kept twice in a row counts half its score),
moved 0.4 of the resolution towards the bracket's larger side so that a good estimate closes the
bracket in two probes, and kept at least a quarter of the resolution inside it; where the ends
are not both scored (a bracket around a guess, whose ends are not probed), the zero of the line
through the last two scored probes, where it lies inside the bracket.  A step that
does not halve the bracket twice in a row is followed by a halving, and when the probes left
would only just cover the halvings plus SCORED_SLACK the search halves to its end: a scored
search needs at most SCORED_SLACK probes more than halving would, and it ends as halving does, on a bracket no wider than the
resolution with a probed pass at its upper end and a probed fail at its lower end.  Without
scores the search is the plain bisection.
"""
from __future__ import annotations

import math
from dataclasses import dataclass, field
from typing import Callable, Generator


# A scored search may spend at most this many probes more than halving would (its false-position
# steps stop when the probes left only cover the halvings): a count, never a time.
SCORED_SLACK = 2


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
    f_lo = f_hi = None                    # scores probed at the current ends (None: not scored)
    kept = 0                              # +1: the lower end kept by the last steps, -1 the upper
    w_lo = w_hi = 1.0                     # Illinois weights of the ends' scores
    slow = 0                              # interior steps in a row that did not halve the bracket
    scores: list[tuple[float, float]] = []    # (value, score) of every scored probe but the reference
    if not (lim_lo <= lo < hi <= lim_hi):
        raise SearchError(f"{name}: the bracket [{lo!r}, {hi!r}] is not inside its limits [{lim_lo!r}, {lim_hi!r}]")
    if not resolution > 0:
        raise SearchError(f"{name}: resolution {resolution!r}")
    probes: list[tuple[float, bool]] = []
    if reference is not None:
        ok, _ = _verdict((yield reference))
        probes.append((reference, bool(ok)))
        if not ok:
            raise SearchError(f"{name}: the probe fails at the relaxed value {reference:.6g}: no value passes")
    need = len(probes) + (2 if check_ends else 0) + halvings(lo, hi, resolution)
    if need > max_steps:
        raise SearchError(f"{name}: the bracket [{lo:.6g}, {hi:.6g}] at resolution {resolution:.3g} needs "
                          f"{need} probes, more than the {max_steps} allowed")
    width = hi - lo
    budget = need                         # the probes halving would spend on the first bracket
    hi_passes = lo_fails = False          # verdicts known at the current ends
    check = check_ends                    # probe the ends before halving (always after a move)
    while True:
        if (check or hi - lo <= resolution * (1 + 1e-9)) and not hi_passes:
            if len(probes) >= max_steps:
                raise SearchError(f"{name}: {max_steps} probes spent before the upper end {hi:.6g} passed")
            ok, sc = _verdict((yield hi))
            probes.append((hi, bool(ok)))
            if sc is not None and (sc >= 0) == bool(ok):
                scores.append((hi, sc))
            if ok:
                hi_passes, f_hi, w_hi = True, sc, 1.0
                continue
            if hi >= lim_hi:
                raise SearchError(f"{name}: the probe fails at the upper end {hi:.6g}: no value in the "
                                  f"bracket passes (no crossing)")
            width *= 2
            lo, lo_fails, f_lo, w_lo = hi, True, sc, 1.0
            hi, hi_passes, f_hi = min(hi + width, lim_hi), False, None
            check = True
            continue
        if (check or hi - lo <= resolution * (1 + 1e-9)) and not lo_fails:
            if len(probes) >= max_steps:
                raise SearchError(f"{name}: {max_steps} probes spent before the lower end {lo:.6g} failed")
            ok, sc = _verdict((yield lo))
            probes.append((lo, bool(ok)))
            if sc is not None and (sc >= 0) == bool(ok):
                scores.append((lo, sc))
            if not ok:
                lo_fails, f_lo, w_lo = True, sc, 1.0
                continue
            if lo <= lim_lo:
                if floor:
                    return SearchResult(lo, lo, len(probes), True, probes)
                raise SearchError(f"{name}: the probe passes at the lower end {lo:.6g}: the boundary is not "
                                  f"inside the bracket (monotonic the wrong way, or no crossing)")
            width *= 2
            hi, hi_passes, f_hi, w_hi = lo, True, sc, 1.0
            lo, lo_fails, f_lo = max(lo - width, lim_lo), False, None
            check = True
            continue
        if hi - lo <= resolution * (1 + 1e-9):
            return SearchResult(hi, lo, len(probes), False, probes)
        if len(probes) >= max_steps:
            raise SearchError(f"{name}: {max_steps} probes spent before the bracket [{lo:.6g}, {hi:.6g}] "
                              f"reached {resolution:.3g}")
        m = 0.5 * (lo + hi)
        # the false position where both ends are scored, unless the probes left only just cover
        # the halvings (and the end probes still owed) or the last two steps were slow
        owed = (0 if hi_passes else 1) + (0 if lo_fails else 1)
        room = min(budget + SCORED_SLACK, max_steps) - len(probes) > halvings(lo, hi, resolution) + owed
        if f_lo is not None and f_hi is not None and slow < 2 and room:
            m = _false_position(lo, hi, w_lo * f_lo, w_hi * f_hi, resolution)
        elif len(scores) >= 2 and slow < 2 and room:
            m = _secant_inside(scores[-2], scores[-1], lo, hi, resolution)
        elif slow >= 2:
            slow = 0
        before = hi - lo
        ok, sc = _verdict((yield m))
        probes.append((m, bool(ok)))
        if sc is not None and (sc >= 0) == bool(ok):
            scores.append((m, sc))
        if ok:
            hi, hi_passes, f_hi, w_hi = m, True, sc, 1.0
            kept, w_lo = (kept + 1 if kept > 0 else 1), (0.5 * w_lo if kept > 0 else 1.0)
        else:
            lo, lo_fails, f_lo, w_lo = m, True, sc, 1.0
            kept, w_hi = (kept - 1 if kept < 0 else -1), (0.5 * w_hi if kept < 0 else 1.0)
        slow = slow + 1 if hi - lo > 0.5 * before else 0


def _verdict(sent) -> tuple[bool, float | None]:
    """(passed, score) from what the caller sent: a verdict, or (verdict, score or None)."""
    if isinstance(sent, tuple):
        ok, sc = sent
        return bool(ok), (None if sc is None else float(sc))
    return bool(sent), None


def _false_position(lo: float, hi: float, f_lo: float, f_hi: float, resolution: float) -> float:
    """The next probe of a scored bracket (see the module docstring): the zero of the line
    through (lo, f_lo) and (hi, f_hi), moved 0.4 resolution towards the larger side and kept
    a quarter resolution inside the bracket; the middle where the scores do not bracket a zero
    (a fail scored >= 0 or a pass < 0: the score is not the verdict's)."""
    mid = 0.5 * (lo + hi)
    if not (f_lo < 0 <= f_hi) or not (math.isfinite(f_lo) and math.isfinite(f_hi)):
        return mid
    x = lo + (hi - lo) * (-f_lo) / (f_hi - f_lo)
    x += 0.4 * resolution if x < mid else -0.4 * resolution
    return min(max(x, lo + 0.25 * resolution), hi - 0.25 * resolution)


def _secant_inside(a: tuple[float, float], b: tuple[float, float], lo: float, hi: float,
                   resolution: float) -> float:
    """The next probe from the last two scored probes where the bracket's ends are not both
    scored: the zero of the line through them, where it lies inside the bracket (moved and kept
    inside as _false_position does); else the middle."""
    mid = 0.5 * (lo + hi)
    (xa, fa), (xb, fb) = a, b
    if xa == xb or fa == fb or not (math.isfinite(fa) and math.isfinite(fb)):
        return mid
    x = xb - fb * (xb - xa) / (fb - fa)
    if not lo + 0.25 * resolution < x < hi - 0.25 * resolution:
        return mid
    x += 0.4 * resolution if x < mid else -0.4 * resolution
    return min(max(x, lo + 0.25 * resolution), hi - 0.25 * resolution)


def search(probe: Callable, lo: float, hi: float, resolution: float,
           max_steps: int, name: str = "search", floor: bool = False, reference: float | None = None,
           limits: tuple[float, float] | None = None, check_ends: bool = True) -> SearchResult:
    """Run one search with a probe function (tests and single searches): the probe returns a
    verdict, or (verdict, score) for the scored search."""
    gen = bisect(lo, hi, resolution, max_steps, name, floor, reference, limits, check_ends)
    value = next(gen)
    while True:
        try:
            got = probe(value)
            value = gen.send(got if isinstance(got, tuple) else bool(got))
        except StopIteration as stop:
            return stop.value

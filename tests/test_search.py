"""The one search routine (etwave.search): bisection with a pass/fail probe, on made-up probe
functions with known answers."""
import math

import pytest

from etwave.search import SCORED_SLACK, SearchError, bisect, halvings, search

RES = 0.25e-12


def step_at(x0):
    """Passes at and above x0 (a constraint: larger is easier)."""
    return lambda v: v >= x0


@pytest.mark.parametrize("x0", [-0.3e-9, -1.7e-12, 0.0, 3.3e-12, 0.4123e-9])
def test_finds_the_boundary_within_the_resolution(x0):
    r = search(step_at(x0), -1e-9, 1e-9, RES, 24)
    assert x0 <= r.value <= x0 + RES          # the answer is a passing value, at most RES above
    assert r.lo < x0 <= r.value and r.value - r.lo <= RES
    assert not r.floor
    assert r.steps == 2 + halvings(-1e-9, 1e-9, RES) == len(r.probes)


def test_the_answer_is_the_passing_end_not_the_failing_one():
    # min for max: the answer must be the upper (passing) end of the final bracket
    r = search(step_at(0.1e-9), -1e-9, 1e-9, RES, 24)
    assert step_at(0.1e-9)(r.value) and not step_at(0.1e-9)(r.lo)
    assert r.value > r.lo


def test_first_probes_are_the_upper_then_the_lower_end():
    r = search(step_at(0.0), -1e-9, 1e-9, RES, 24)
    assert r.probes[0] == (1e-9, True) and r.probes[1] == (-1e-9, False)


def test_monotonic_the_wrong_way_raises():
    with pytest.raises(SearchError, match="upper end"):
        search(lambda v: v <= 0.0, -1e-9, 1e-9, RES, 24, name="wrong way")


def test_never_passing_raises():
    with pytest.raises(SearchError, match="no crossing"):
        search(lambda v: False, -1e-9, 1e-9, RES, 24)


def test_always_passing_raises_without_a_floor():
    with pytest.raises(SearchError, match="lower end"):
        search(lambda v: True, -1e-9, 1e-9, RES, 24)


def test_always_passing_with_a_floor_is_the_floor():
    r = search(lambda v: True, 0.05e-9, 1e-9, RES, 24, floor=True)
    assert r.floor and r.value == 0.05e-9 and r.steps == 2


def test_too_few_steps_raises_before_a_shorter_search():
    n = halvings(-1e-9, 1e-9, RES)
    with pytest.raises(SearchError, match="more than"):
        search(step_at(0.0), -1e-9, 1e-9, RES, n + 1)
    assert search(step_at(0.0), -1e-9, 1e-9, RES, n + 2).steps == n + 2


def test_a_failing_reference_raises():
    with pytest.raises(SearchError, match="relaxed"):
        search(step_at(2e-9), -1e-9, 1e-9, RES, 30, reference=1e-9)


@pytest.mark.parametrize("x0", [-0.61e-9, -20e-12, 7e-12, 0.55e-9])
def test_a_narrow_bracket_moves_to_the_boundary_within_its_limits(x0):
    r = search(step_at(x0), -8e-12, 8e-12, RES, 40, reference=1e-9, limits=(-1e-9, 1e-9))
    assert x0 <= r.value <= x0 + RES
    assert r.probes[0] == (1e-9, True)


def test_a_narrow_bracket_cannot_leave_its_limits():
    with pytest.raises(SearchError):
        search(step_at(1.5e-9), -8e-12, 8e-12, RES, 40, limits=(-1e-9, 1e-9))
    with pytest.raises(SearchError):
        search(step_at(-1.5e-9), -8e-12, 8e-12, RES, 40, limits=(-1e-9, 1e-9))


def test_a_bad_bracket_is_refused():
    with pytest.raises(SearchError):
        search(step_at(0.0), 1e-9, -1e-9, RES, 24)
    with pytest.raises(SearchError):
        search(step_at(0.0), -1e-9, 1e-9, 0.0, 24)
    with pytest.raises(SearchError):
        next(bisect(-2e-9, 1e-9, RES, 24, limits=(-1e-9, 1e-9)))


def test_halvings_is_a_count():
    assert halvings(0.0, 1.0, 1.0) == 0
    assert halvings(0.0, 1.0, 0.5) == 1
    assert halvings(0.0, 1.0, 0.3) == math.ceil(math.log2(1 / 0.3))


@pytest.mark.parametrize("x0", [-2.1e-12, 0.0, 1.3e-12])
def test_a_guess_that_holds_the_boundary_costs_no_end_probe(x0):
    r = search(step_at(x0), -4e-12, 4e-12, RES, 40, reference=1e-9, limits=(-1e-9, 1e-9), check_ends=False)
    assert x0 <= r.value <= x0 + RES
    assert r.steps == 1 + halvings(-4e-12, 4e-12, RES)          # the relaxed probe and the halvings


@pytest.mark.parametrize("x0", [-0.5e-9, -9e-12, 8.5e-12, 0.61e-9])
def test_a_guess_that_misses_moves_and_still_finds_it(x0):
    r = search(step_at(x0), -4e-12, 4e-12, RES, 60, reference=1e-9, limits=(-1e-9, 1e-9), check_ends=False)
    assert x0 <= r.value <= x0 + RES and r.lo < x0
    # the answer is bracketed by a probed pass and a probed fail
    assert (r.value, True) in r.probes and (r.lo, False) in r.probes


def test_unchecked_ends_still_refuse_no_crossing_and_keep_the_floor():
    with pytest.raises(SearchError):
        search(lambda v: False, -4e-12, 4e-12, RES, 60, limits=(-1e-9, 1e-9), check_ends=False)
    with pytest.raises(SearchError):
        search(lambda v: True, -4e-12, 4e-12, RES, 60, limits=(-1e-9, 1e-9), check_ends=False)
    r = search(lambda v: True, 0.2e-9, 0.21e-9, RES, 60, limits=(0.1e-9, 1e-9), floor=True, check_ends=False)
    assert r.floor and r.value == 0.1e-9


# ---------------------------------------------------------------- the scored search (false position)

PUSHOUT = 0.10


def scored(push):
    """A probe from a push-out function of the value: passes where push <= PUSHOUT, scored as
    etwave.constraint.score does (ln(PUSHOUT / push), push at least 1e-4); a push of None is a
    failed capture (no output crossing), a fail with no score."""
    def probe(v):
        p = push(v)
        if p is None:
            return False, None
        return p <= PUSHOUT, math.log(PUSHOUT / max(p, 1e-4))
    return probe


def metastable(x0, tau=8e-12):
    """Push-out that grows as the value nears a metastable point 8 ps below x0 (logarithmic, as
    a flop's clock-to-output delay does), equal to PUSHOUT at x0; below the metastable point the
    output does not change (None: no crossing)."""
    vm = x0 - tau
    return lambda v: None if v <= vm else max(0.0, PUSHOUT * (1 - math.log((v - vm) / tau)))


def kink(x0):
    """Push-out linear in the value with a kink (slope x 20) just above the boundary."""
    return lambda v: PUSHOUT + (x0 - v) * 1e10 if v < x0 + 1e-12 else PUSHOUT - 1e-2 - (v - x0 - 1e-12) * 2e11


def flat(x0):
    """Push-out that stays at 12% (failing, the same score) over 40 ps below the boundary, then
    drops below 10% at x0 and stays flat at 5% above it."""
    return lambda v: 0.12 if v < x0 else 0.05


CASES = {"metastable": metastable, "kink": kink, "flat": flat}


@pytest.mark.parametrize("shape", sorted(CASES))
@pytest.mark.parametrize("x0", [-0.3e-9, -1.7e-12, 0.0, 3.3e-12, 0.4123e-9])
def test_scored_search_finds_the_boundary_bracketed(shape, x0):
    probe = scored(CASES[shape](x0))
    r = search(probe, -1e-9, 1e-9, RES, 24)
    passes = [v for v, ok in r.probes if ok]
    fails = [v for v, ok in r.probes if not ok]
    assert r.value == min(passes) and r.lo == max(fails) and r.value - r.lo <= RES
    assert x0 - RES <= r.lo < r.value <= x0 + RES + 1e-24
    assert probe(r.value)[0] and not probe(r.lo)[0]
    # at most SCORED_SLACK more probes than halving: the two ends and the halvings
    assert r.steps <= 2 + halvings(-1e-9, 1e-9, RES) + SCORED_SLACK


def test_scored_search_needs_fewer_probes_around_a_guess():
    """Around a guess (a bracket of +-8 ps, as the constraint tables' later levels search), on
    a smooth push-out: fewer probes than halving over boundaries spread through the bracket and
    beyond it, each within SCORED_SLACK of halving, each answer within the resolution of
    halving's."""
    scored_n = halved_n = 0
    for k in range(-12, 13):
        x0 = k * 0.71e-12
        r = search(scored(metastable(x0)), -8e-12, 8e-12, RES, 24, reference=1e-9, limits=(-1e-9, 1e-9),
                   check_ends=False)
        b = search(lambda v: scored(metastable(x0))(v)[0], -8e-12, 8e-12, RES, 24, reference=1e-9,
                   limits=(-1e-9, 1e-9), check_ends=False)
        assert r.steps <= b.steps + SCORED_SLACK and abs(r.value - b.value) < RES
        scored_n += r.steps
        halved_n += b.steps
    assert scored_n < 0.87 * halved_n, (scored_n, halved_n)      # measured 164 against 195


@pytest.mark.parametrize("x0", [-2.1e-12, 0.0, 1.3e-12])
def test_scored_guess_bracket(x0):
    """A bracket around a guess (levels 1 to 3 of the constraint tables): the relaxed probe,
    then at most the halvings, bracketed by a probed pass and a probed fail."""
    r = search(scored(metastable(x0)), -8e-12, 8e-12, RES, 24, reference=1e-9, limits=(-1e-9, 1e-9),
               check_ends=False)
    assert (r.value, True) in r.probes and (r.lo, False) in r.probes and r.value - r.lo <= RES
    assert r.lo < x0 + 1e-24 and r.value >= x0 - 1e-24
    assert r.steps <= 1 + halvings(-8e-12, 8e-12, RES) + SCORED_SLACK


def test_scores_that_contradict_the_verdict_are_not_used():
    """A pass scored < 0 or a fail scored >= 0: the steps are halvings, the answer the same."""
    x0 = 1.3e-12
    r = search(lambda v: (v >= x0, -1.0 if v >= x0 else 5.0), -1e-9, 1e-9, RES, 24)
    b = search(step_at(x0), -1e-9, 1e-9, RES, 24)
    assert r.probes == b.probes


def test_unscored_probes_fall_back_to_halving():
    """Probes with no score (a failed capture has none): the steps are halvings."""
    x0 = 0.2e-9
    push = metastable(x0)
    r = search(lambda v: (scored(push)(v)[0], None), -1e-9, 1e-9, RES, 24)
    b = search(lambda v: scored(push)(v)[0], -1e-9, 1e-9, RES, 24)
    assert r.probes == b.probes


@pytest.mark.parametrize("fn,match", [(lambda v: (v <= 0.0, 1.0 if v <= 0 else -1.0), "upper end"),
                                      (lambda v: (False, -1.0), "upper end"),
                                      (lambda v: (True, 1.0), "lower end")],
                         ids=["wrong way", "never passes", "always passes"])
def test_scored_search_still_refuses_no_crossing(fn, match):
    with pytest.raises(SearchError, match=match):
        search(fn, -1e-9, 1e-9, RES, 24)


@pytest.mark.parametrize("shape", sorted(CASES))
def test_scored_search_within_a_tight_probe_budget(shape):
    """With exactly the probes halving needs (2 ends + halvings), a scored search ends too:
    its false-position steps stop where the probes left only cover the halvings."""
    x0 = 0.123e-9
    n = 2 + halvings(-1e-9, 1e-9, RES)
    r = search(scored(CASES[shape](x0)), -1e-9, 1e-9, RES, n)
    assert r.value - r.lo <= RES and r.steps <= n

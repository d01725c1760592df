"""The one search routine (etwave.search): bisection with a pass/fail probe, on made-up probe
functions with known answers."""
import math

import pytest

from etwave.search import SearchError, bisect, halvings, search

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

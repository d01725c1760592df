"""The functions that judge figures against the specification's accuracy limits, on
made-up values (seconds for times).

Each limit gets a case just past it on each side (model above and below the
reference) and for each kind (the relative 5 % term and the absolute 2 ps term of the
unseen-point limit; the extracted and plain kit-median limits), one case just inside,
a case in which one point of several fails while the rest pass, and unequal inputs in
both orders so that a minimum taken for a maximum fails (etwave specification, section
"CI must run this check on every landing", and section "Min/max tests").  No limit is
widened: judge_kit_median takes no other limit than the kind's.  No simulation is run and
no kit file is read.
"""
from __future__ import annotations

import numpy as np
import pytest

from etwave import gates
from etwave.arcs import DELAY_TYPES
from etwave.gates import (Figure, GateResult, allowance, judge_kit_median, judge_unseen,
                          median_rel_error, worst_point)

PS = 1e-12


# ---------------------------------------------------------------- the limits themselves

def test_limits_are_the_specifications():
    # etwave specification, section "CI must run this check on every landing":
    # median error at most 10% (extracted netlists) or 25% (plain) against the kit's
    # shipped tables; worst error at most 5% or 2 ps, whichever is larger, over unseen
    # points; 10% over whole timed paths.
    assert gates.KIT_MEDIAN_LIMIT == {"extracted": 0.10, "plain": 0.25}
    assert gates.UNSEEN_REL == 0.05
    assert gates.UNSEEN_ABS_S == 2e-12
    assert gates.PATH_REL == 0.10


def test_allowance_is_the_larger_term():
    assert allowance(500 * PS) == pytest.approx(25 * PS, rel=1e-12)
    assert allowance(-500 * PS) == pytest.approx(25 * PS, rel=1e-12)
    assert allowance(20 * PS) == pytest.approx(2 * PS, rel=1e-12)
    assert allowance(40 * PS) == pytest.approx(2 * PS, rel=1e-12)   # both terms equal
    np.testing.assert_allclose(allowance([10 * PS, 100 * PS]), [2 * PS, 5 * PS], rtol=1e-12)


# ---------------------------------------------------------------- one point, each side, each kind

REF_REL = 500 * PS    # 5% = 25 ps > 2 ps: the relative term decides
REF_ABS = 20 * PS     # 5% = 1 ps < 2 ps: the absolute term decides

SINGLE = [
    ("relative high just past", REF_REL * (1 + 0.0501), REF_REL, False),
    ("relative low just past", REF_REL * (1 - 0.0501), REF_REL, False),
    ("relative high just inside", REF_REL * (1 + 0.0499), REF_REL, True),
    ("relative low just inside", REF_REL * (1 - 0.0499), REF_REL, True),
    ("absolute high just past", REF_ABS + 2.01 * PS, REF_ABS, False),
    ("absolute low just past", REF_ABS - 2.01 * PS, REF_ABS, False),
    ("absolute high just inside", REF_ABS + 1.99 * PS, REF_ABS, True),
    ("absolute low just inside", REF_ABS - 1.99 * PS, REF_ABS, True),
]


@pytest.mark.parametrize("name,model,ref,passes", SINGLE, ids=[c[0] for c in SINGLE])
def test_unseen_single_point(name, model, ref, passes):
    ok, k, ratio = judge_unseen([model], [ref])
    assert bool(ok) == passes
    assert k == 0
    assert (ratio <= 1.0) == passes
    k2, ratio2 = worst_point([model], [ref])
    assert (k2, ratio2) == (k, ratio)
    # the ratio is the error in units of the allowance
    assert ratio == pytest.approx(abs(model - ref) / max(0.05 * abs(ref), 2 * PS), rel=1e-9)


def test_absolute_term_is_not_relative_to_a_small_reference():
    # 1.5 ps on a 20 ps reference is 7.5 %, over 5 %, but under 2 ps: passes
    ok, _, _ = judge_unseen([REF_ABS + 1.5 * PS], [REF_ABS])
    assert ok
    # 20 ps on a 500 ps reference is 4 %: passes although far over 2 ps
    ok, _, _ = judge_unseen([REF_REL + 20 * PS], [REF_REL])
    assert ok


# ---------------------------------------------------------------- several points, one fails

REFS_REL = np.array([300, 450, 500, 620, 800, 1000]) * PS        # every 5% term > 2 ps
REFS_ABS = np.array([5, 12, 20, 25, 33, 38]) * PS                 # every 5% term < 2 ps
INSIDE_REL = np.array([0.031, -0.022, 0.044, -0.040, 0.012, -0.035])   # relative errors, all < 5%
INSIDE_ABS = np.array([-1.2, 1.7, -0.4, 1.9, -1.6, 0.8]) * PS          # absolute errors, all < 2 ps


@pytest.mark.parametrize("bad", [0, 3, 5])
@pytest.mark.parametrize("side", [+1, -1], ids=["high", "low"])
def test_unseen_one_point_past_relative(bad, side):
    model = REFS_REL * (1 + INSIDE_REL)
    assert judge_unseen(model, REFS_REL)[0]          # all inside: passes
    model[bad] = REFS_REL[bad] * (1 + side * 0.0501)
    ok, k, ratio = judge_unseen(model, REFS_REL)
    assert not ok
    assert k == bad
    assert ratio == pytest.approx(0.0501 / 0.05, rel=1e-6)


@pytest.mark.parametrize("bad", [0, 2, 5])
@pytest.mark.parametrize("side", [+1, -1], ids=["high", "low"])
def test_unseen_one_point_past_absolute(bad, side):
    model = REFS_ABS + INSIDE_ABS
    assert judge_unseen(model, REFS_ABS)[0]
    model[bad] = REFS_ABS[bad] + side * 2.01 * PS
    ok, k, ratio = judge_unseen(model, REFS_ABS)
    assert not ok
    assert k == bad
    assert ratio == pytest.approx(2.01 / 2.0, rel=1e-6)


def test_unseen_2d_tables_index_is_row_major():
    ref = REFS_REL.reshape(2, 3)
    model = ref * (1 + INSIDE_REL.reshape(2, 3))
    model[1, 0] = ref[1, 0] * 1.06
    ok, k, _ = judge_unseen(model, ref)
    assert not ok and k == 3


# ---------------------------------------------------------------- min/max in both orders

@pytest.mark.parametrize("ref", [REF_REL, REF_ABS], ids=["relative", "absolute"])
def test_worst_is_the_largest_in_both_orders(ref):
    a = float(allowance(ref))
    small = ref + 0.5 * a          # ratio 0.5
    big = ref - 1.2 * a            # ratio 1.2
    ok, k, ratio = judge_unseen([small, big], [ref, ref])
    assert (ok, k) == (False, 1) and ratio == pytest.approx(1.2, rel=1e-9)
    ok, k, ratio = judge_unseen([big, small], [ref, ref])
    assert (ok, k) == (False, 0) and ratio == pytest.approx(1.2, rel=1e-9)


def test_worst_is_the_largest_in_both_orders_when_both_pass():
    refs = np.array([REF_REL, REF_ABS])
    a = allowance(refs)
    model = refs + np.array([0.3, -0.9]) * a
    ok, k, ratio = judge_unseen(model, refs)
    assert ok and k == 1 and ratio == pytest.approx(0.9, rel=1e-9)
    ok, k, ratio = judge_unseen(model[::-1], refs[::-1])
    assert ok and k == 0 and ratio == pytest.approx(0.9, rel=1e-9)


# ---------------------------------------------------------------- inputs that cannot be judged

BAD_INPUTS = [
    ("nan model", [REF_REL, np.nan], [REF_REL, REF_REL]),
    ("nan reference", [REF_REL, REF_REL], [np.nan, REF_REL]),
    ("inf model", [np.inf], [REF_REL]),
    ("-inf reference", [REF_REL], [-np.inf]),
    ("empty", [], []),
    ("lengths differ", [REF_REL] * 3, [REF_REL] * 4),
]


@pytest.mark.parametrize("name,model,ref", BAD_INPUTS, ids=[c[0] for c in BAD_INPUTS])
def test_unseen_cannot_decide_raises(name, model, ref):
    with pytest.raises(ValueError):
        judge_unseen(model, ref)
    with pytest.raises(ValueError):
        worst_point(model, ref)


@pytest.mark.parametrize("name,model,ref", BAD_INPUTS, ids=[c[0] for c in BAD_INPUTS])
def test_median_cannot_decide_raises(name, model, ref):
    with pytest.raises(ValueError):
        judge_kit_median(model, ref, "plain")


def test_transposed_table_shape_raises():
    # a 2x3 table judged against a 3x2 reference holds the same number of values but
    # is another table: the judging functions must refuse it, not flatten both
    model = np.arange(1.0, 7.0).reshape(2, 3) * 100 * PS
    ref = model.T.copy()
    with pytest.raises(ValueError):
        worst_point(model, ref)
    with pytest.raises(ValueError):
        median_rel_error(model, ref)


# ---------------------------------------------------------------- kit median

OTHERS_BELOW = [0.01, 0.02, 0.03, 0.04]
# order in which the nine points are listed (the median point is not in the middle)
ORDER = [6, 0, 8, 4, 2, 7, 1, 5, 3]
REFS9 = np.array([41.0, 57.0, 63.0, 88.0, 120.0, 150.0, 210.0, 330.0, 470.0]) * PS


def _nine(errors, side):
    """Model values whose absolute relative errors against REFS9 are `errors` (listed in
    ORDER), all above the reference (side +1) or all below it (side -1)."""
    e = np.array(errors)[ORDER]
    return REFS9 * (1 + side * e)


def _errors(limit, median):
    return OTHERS_BELOW + [median] + [limit + 0.02, limit + 0.05, limit + 0.1, limit + 0.2]


@pytest.mark.parametrize("kind", ["extracted", "plain"])
@pytest.mark.parametrize("side", [+1, -1], ids=["high", "low"])
def test_kit_median_just_past_fails(kind, side):
    limit = gates.KIT_MEDIAN_LIMIT[kind]
    ok, med, lim = judge_kit_median(_nine(_errors(limit, limit + 0.001), side), REFS9, kind)
    assert not ok
    assert lim == limit
    assert med == pytest.approx(limit + 0.001, rel=1e-9)


@pytest.mark.parametrize("kind", ["extracted", "plain"])
@pytest.mark.parametrize("side", [+1, -1], ids=["high", "low"])
def test_kit_median_just_inside_passes(kind, side):
    limit = gates.KIT_MEDIAN_LIMIT[kind]
    ok, med, _ = judge_kit_median(_nine(_errors(limit, limit - 0.001), side), REFS9, kind)
    assert ok
    assert med == pytest.approx(limit - 0.001, rel=1e-9)


@pytest.mark.parametrize("kind", ["extracted", "plain"])
@pytest.mark.parametrize("side", [+1, -1], ids=["high", "low"])
def test_kit_median_only_the_median_point_moves(kind, side):
    limit = gates.KIT_MEDIAN_LIMIT[kind]
    fixed_low = [0.01, 0.02, 0.03, 0.04]
    fixed_high = [0.4, 0.5, 0.6, 0.7]          # past either limit, and they stay there
    inside = _nine(fixed_low + [limit - 0.001] + fixed_high, side)
    past = _nine(fixed_low + [limit + 0.001] + fixed_high, side)
    moved = np.flatnonzero(inside != past)
    assert list(moved) == [ORDER.index(4)]      # only the median point differs
    assert judge_kit_median(inside, REFS9, kind)[0]
    assert not judge_kit_median(past, REFS9, kind)[0]


def test_kit_median_mixed_sides():
    # signs mixed: the median is of |error|, so four small errors of either sign, one
    # at the limit of 'plain' plus 0.001 below the reference, four large above
    e = np.array([0.01, -0.02, 0.03, -0.04, -0.251, 0.3, 0.4, 0.5, 0.6])[ORDER]
    ok, med, _ = judge_kit_median(REFS9 * (1 + e), REFS9, "plain")
    assert not ok and med == pytest.approx(0.251, rel=1e-9)


def test_kit_median_zero_reference_raises():
    ref = REFS9.copy()
    ref[3] = 0.0
    with pytest.raises(ValueError):
        judge_kit_median(REFS9, ref, "plain")


def test_kit_median_unknown_kind_raises():
    with pytest.raises(KeyError):
        judge_kit_median(REFS9, REFS9, "nokind")


# ---------------------------------------------------------------- no wider bound
# The specification allows a wider kit-median bound with a measured reason; etwave raises
# none (the integrity issue): every table is judged at its kind's limit.

def test_no_wider_bound_exists_and_none_can_be_passed():
    assert not hasattr(gates, "WIDER_KIT_MEDIAN")
    with pytest.raises(TypeError):
        judge_kit_median(REFS9, REFS9, "extracted", 0.15)      # noqa - no limit argument


@pytest.mark.parametrize("side", [+1, -1], ids=["high", "low"])
def test_twelve_percent_misses_the_extracted_limit(side):
    """What the removed 15% bound passed (the extracted scan flops' clock arcs, 11-13%)."""
    model = _nine(_errors(0.10, 0.12), side)
    ok, med, lim = judge_kit_median(model, REFS9, "extracted")
    assert not ok and lim == 0.10 and med == pytest.approx(0.12, rel=1e-9)


# ---------------------------------------------------------------- GateResult.ok

def _fig(ok: bool) -> Figure:
    return Figure("g", "made-up", 0.5 if ok else 1.5, 1.0, ok)


def test_gate_result_ok():
    assert not GateResult("no figures").ok
    assert GateResult("all pass", [_fig(True), _fig(True)]).ok
    assert not GateResult("one fails last", [_fig(True), _fig(False)]).ok
    assert not GateResult("one fails first", [_fig(False), _fig(True)]).ok
    assert not GateResult("problem", [_fig(True), _fig(True)], ["the report could not be read"]).ok
    assert not GateResult("problem, no figures", [], ["x"]).ok

"""Crossing times on sampled waveforms and table lookup, on made-up numbers
(etwave specification, section "Interpolation tests": waveform crossing-time and
table lookup, off-grid in both axes and in the last interval).

The 4x5 table below is not bilinear in (x1, x2) and every entry differs, so a lookup
that picks the wrong interval, swaps the axes, clamps instead of extrapolating or
weights the corners wrongly gives another number.  The expected values are written
out here as two one-dimensional interpolations, with the interval of each point named
computed in the test itself, not found by the code under test.  No simulation is run.
"""
from __future__ import annotations

import numpy as np
import pytest

from etwave.measure import MeasureError, crossing_time, crossing_times, interp1, table_lookup

# ---------------------------------------------------------------- crossing_time


def test_crossing_linear_between_samples_rising():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    v = np.array([0.0, 0.1, 0.4, 0.9, 1.0])
    # 0.6 lies between v=0.4 (t=2) and v=0.9 (t=3): 2 + (0.6-0.4)/(0.9-0.4) = 2.4
    assert crossing_time(t, v, 0.6, rising=True) == pytest.approx(2.4, abs=1e-12)
    # not the nearer sample, not the midpoint of the interval
    assert crossing_time(t, v, 0.6, rising=True) not in (2.0, 2.5, 3.0)


def test_crossing_linear_between_samples_falling_uneven_steps():
    t = np.array([0.0, 1e-12, 3.5e-12, 4e-12, 10e-12])
    v = np.array([1.2, 1.1, 0.35, 0.1, 0.0])
    # 0.6 lies between 1.1 (1 ps) and 0.35 (3.5 ps): 1 + (1.1-0.6)/(1.1-0.35)*2.5 ps
    want = 1e-12 + (1.1 - 0.6) / (1.1 - 0.35) * 2.5e-12
    assert crossing_time(t, v, 0.6, rising=False) == pytest.approx(want, rel=1e-12)


def test_crossing_rising_vs_falling_on_one_pulse():
    t = np.arange(6.0)
    v = np.array([0.0, 0.0, 1.0, 1.0, 0.0, 0.0])
    # level 0.25: rising between t=1 and 2 -> 1.25; falling between t=3 and 4 -> 3.75
    assert crossing_time(t, v, 0.25, rising=True) == pytest.approx(1.25, abs=1e-12)
    assert crossing_time(t, v, 0.25, rising=False) == pytest.approx(3.75, abs=1e-12)


def test_crossing_after_before_windows():
    t = np.arange(7.0)
    v = np.array([0.0, 1.0, 0.0, 1.0, 0.0, 1.0, 0.0])
    # rising crossings of 0.3 at 0.3, 2.3, 4.3; falling crossings at 1.7, 3.7, 5.7
    assert crossing_time(t, v, 0.3, True) == pytest.approx(0.3)
    assert crossing_time(t, v, 0.3, True, after=1.0) == pytest.approx(2.3)
    # 'after' inside the interval of the first crossing but past the crossing itself
    assert crossing_time(t, v, 0.3, True, after=0.5) == pytest.approx(2.3)
    # 'after' inside the interval and before the crossing: that crossing counts
    assert crossing_time(t, v, 0.3, True, after=2.1) == pytest.approx(2.3)
    assert crossing_time(t, v, 0.3, True, after=2.4) == pytest.approx(4.3)
    assert crossing_time(t, v, 0.3, False, after=2.0) == pytest.approx(3.7)
    assert crossing_time(t, v, 0.3, True, before=0.5) == pytest.approx(0.3)
    with pytest.raises(MeasureError):
        crossing_time(t, v, 0.3, True, after=0.5, before=2.2)
    with pytest.raises(MeasureError):
        crossing_time(t, v, 0.3, True, before=0.2)
    with pytest.raises(MeasureError):
        crossing_time(t, v, 0.3, False, after=5.8)


def test_crossing_times_several_levels():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    v = np.array([0.0, 0.2, 0.8, 1.0])
    got = crossing_times(t, v, [0.1, 0.5, 0.9], rising=True)
    np.testing.assert_allclose(got, [0.5, 1.5, 2.5], atol=1e-12)
    got = crossing_times(t, v[::-1], [0.9, 0.5, 0.1], rising=False)
    np.testing.assert_allclose(got, [0.5, 1.5, 2.5], atol=1e-12)


def test_crossing_none_raises():
    t = np.arange(5.0)
    v = np.array([0.0, 0.2, 0.3, 0.2, 0.1])
    with pytest.raises(MeasureError):
        crossing_time(t, v, 0.5, rising=True)
    with pytest.raises(MeasureError):
        crossing_time(t, v, 0.5, rising=False)
    # only a falling crossing of 0.25 exists after the peak; no rising one after it
    with pytest.raises(MeasureError):
        crossing_time(t, v, 0.25, rising=True, after=2.0)
    assert crossing_time(t, v, 0.25, rising=False) == pytest.approx(2.5)


def test_crossing_bad_shapes_raise():
    with pytest.raises(MeasureError):
        crossing_time(np.arange(4.0), np.arange(5.0), 0.5, True)
    with pytest.raises(MeasureError):
        crossing_time(np.arange(6.0).reshape(2, 3), np.arange(6.0).reshape(2, 3), 0.5, True)
    with pytest.raises(MeasureError):
        crossing_time(np.array([0.0]), np.array([1.0]), 0.5, True)
    with pytest.raises(MeasureError):
        crossing_time(np.array([]), np.array([]), 0.5, True)


# ---------------------------------------------------------------- table_lookup

I1 = [0.5, 1.0, 2.5, 4.0]
I2 = [0.25, 0.75, 1.5, 3.0, 5.0]
# distinct made-up offsets, one per entry
NOISE = np.array([[0.013, -0.021, 0.034, -0.047, 0.055],
                  [-0.062, 0.071, -0.089, 0.093, -0.108],
                  [0.117, -0.125, 0.139, -0.141, 0.152],
                  [-0.166, 0.173, -0.188, 0.194, -0.203]])
VALS = np.array([[x1 ** 2 + 3 * x2 ** 1.5 + 7 * x1 * x2 + NOISE[i, j]
                  for j, x2 in enumerate(I2)] for i, x1 in enumerate(I1)])


def test_table_entries_all_differ():
    assert len(set(np.round(VALS.ravel(), 9))) == VALS.size


def _by_hand(i: int, j: int, x1: float, x2: float) -> float:
    """Bilinear value in the cell [I1[i], I1[i+1]] x [I2[j], I2[j+1]] (i, j named by the
    caller), written as interpolation along index_2 on both rows, then along index_1.
    Outside the cell the same straight lines are continued (extrapolation)."""
    def line(xa, xb, ya, yb, x):
        return ya + (yb - ya) * (x - xa) / (xb - xa)
    row_lo = line(I2[j], I2[j + 1], VALS[i][j], VALS[i][j + 1], x2)
    row_hi = line(I2[j], I2[j + 1], VALS[i + 1][j], VALS[i + 1][j + 1], x2)
    return line(I1[i], I1[i + 1], row_lo, row_hi, x1)


# (x1, x2, interval of axis 1, interval of axis 2), every point off the grid in both axes
CASES = [
    ("interior", 1.7, 1.1, 1, 1),
    ("first interval of both", 0.8, 0.4, 0, 0),
    ("last interval of axis 1", 3.1, 1.1, 2, 1),
    ("last interval of axis 2", 1.7, 4.2, 1, 3),
    ("last interval of both", 3.1, 4.2, 2, 3),
]


@pytest.mark.parametrize("name,x1,x2,i,j", CASES, ids=[c[0] for c in CASES])
def test_table_off_grid(name, x1, x2, i, j):
    assert x1 not in I1 and x2 not in I2
    want = _by_hand(i, j, x1, x2)
    assert table_lookup(I1, I2, VALS, x1, x2) == pytest.approx(want, rel=1e-12)
    # the table is not bilinear: a neighbouring interval would give another number,
    # so this point can tell a wrong interval from the right one
    for di, dj in ((-1, 0), (1, 0), (0, -1), (0, 1)):
        ii, jj = i + di, j + dj
        if 0 <= ii <= len(I1) - 2 and 0 <= jj <= len(I2) - 2:
            assert abs(_by_hand(ii, jj, x1, x2) - want) > 1e-3 * abs(want)


def test_table_last_interval_worked_number():
    # last interval of both axes, written out: corners v[2][3], v[2][4], v[3][3], v[3][4]
    x1, x2 = 3.1, 4.2
    f1 = (3.1 - 2.5) / (4.0 - 2.5)     # 0.4
    f2 = (4.2 - 3.0) / (5.0 - 3.0)     # 0.6
    want = (VALS[2][3] * 0.6 * 0.4 + VALS[3][3] * 0.4 * 0.4
            + VALS[2][4] * 0.6 * 0.6 + VALS[3][4] * 0.4 * 0.6)
    assert (f1, f2) == pytest.approx((0.4, 0.6))
    assert table_lookup(I1, I2, VALS, x1, x2) == pytest.approx(want, rel=1e-12)


def test_table_transposed_differs():
    x1, x2 = 1.7, 1.1
    right = table_lookup(I1, I2, VALS, x1, x2)
    # the same table stored the other way round, asked the same question: same value
    assert table_lookup(I2, I1, VALS.T, x2, x1) == pytest.approx(right, rel=1e-12)
    # axes swapped but the point not: another value
    wrong = table_lookup(I2, I1, VALS.T, x1, x2)
    assert abs(wrong - right) > 1e-2 * abs(right)
    # a table of the transposed shape does not fit the indices
    with pytest.raises(ValueError):
        table_lookup(I1, I2, VALS.T, x1, x2)


EXTRA = [
    ("axis 1 low", 0.3, 1.1, 0, 1),
    ("axis 1 high", 5.2, 1.1, 2, 1),
    ("axis 2 low", 1.7, 0.1, 1, 0),
    ("axis 2 high", 1.7, 6.5, 1, 3),
    ("both low", 0.3, 0.1, 0, 0),
    ("both high", 5.2, 6.5, 2, 3),
    ("axis 1 low, axis 2 high", 0.3, 6.5, 0, 3),
]


@pytest.mark.parametrize("name,x1,x2,i,j", EXTRA, ids=[c[0] for c in EXTRA])
def test_table_extrapolates_linearly_from_edge_interval(name, x1, x2, i, j):
    want = _by_hand(i, j, x1, x2)
    got = table_lookup(I1, I2, VALS, x1, x2)
    assert got == pytest.approx(want, rel=1e-12)
    # not clamped to the edge of the grid
    clamped = table_lookup(I1, I2, VALS, min(max(x1, I1[0]), I1[-1]), min(max(x2, I2[0]), I2[-1]))
    assert abs(got - clamped) > 1e-3 * abs(clamped)


def test_table_extrapolation_on_grid_line_worked_number():
    # x2 on the grid line I2[1]; x1 = 5.2 above the last index: the line through
    # (2.5, v[2][1]) and (4.0, v[3][1]) continued to 5.2
    want = VALS[3][1] + (VALS[3][1] - VALS[2][1]) * (5.2 - 4.0) / (4.0 - 2.5)
    assert table_lookup(I1, I2, VALS, 5.2, 0.75) == pytest.approx(want, rel=1e-12)
    # x1 = 0.3 below the first index
    want = VALS[0][1] - (VALS[1][1] - VALS[0][1]) * (0.5 - 0.3) / (1.0 - 0.5)
    assert table_lookup(I1, I2, VALS, 0.3, 0.75) == pytest.approx(want, rel=1e-12)


def test_table_on_grid_exact():
    for i, x1 in enumerate(I1):
        for j, x2 in enumerate(I2):
            assert table_lookup(I1, I2, VALS, x1, x2) == VALS[i][j], (i, j)


def test_table_bad_shapes_and_axes_raise():
    with pytest.raises(ValueError):
        table_lookup(I1, I2, VALS[:, :4], 1.0, 1.0)
    with pytest.raises(ValueError):
        table_lookup(I1, I2, VALS[:3], 1.0, 1.0)
    with pytest.raises(ValueError):
        table_lookup(I1, I2, VALS.ravel(), 1.0, 1.0)
    with pytest.raises(ValueError):          # decreasing axis 1
        table_lookup(I1[::-1], I2, VALS, 1.0, 1.0)
    with pytest.raises(ValueError):          # repeated value in axis 2
        table_lookup(I1, [0.25, 0.75, 0.75, 3.0, 5.0], VALS, 1.0, 1.0)
    with pytest.raises(ValueError):          # one-point axis
        table_lookup([1.0], I2, VALS[:1], 1.0, 1.0)


# ---------------------------------------------------------------- interp1

AX = [0.5, 1.0, 2.5, 4.0]
YS = [3.0, -1.0, 7.0, 2.0]


def _line(xa, xb, ya, yb, x):
    return ya + (yb - ya) * (x - xa) / (xb - xa)


def test_interp1_off_grid_and_last_interval():
    assert interp1(AX, YS, 0.7) == pytest.approx(_line(0.5, 1.0, 3.0, -1.0, 0.7), rel=1e-12)
    assert interp1(AX, YS, 1.9) == pytest.approx(_line(1.0, 2.5, -1.0, 7.0, 1.9), rel=1e-12)
    # last interval: 2.5..4.0, f = 0.4 -> 7 + 0.4*(2-7) = 5.0
    assert interp1(AX, YS, 3.1) == pytest.approx(5.0, rel=1e-12)


def test_interp1_extrapolation_and_grid():
    # low side: line through (0.5, 3) and (1.0, -1) at 0.2 -> 3 + 0.3*8 = 5.4
    assert interp1(AX, YS, 0.2) == pytest.approx(5.4, rel=1e-12)
    # high side: line through (2.5, 7) and (4, 2) at 5.5 -> 2 - 1.5*(5/1.5) = -3
    assert interp1(AX, YS, 5.5) == pytest.approx(-3.0, rel=1e-12)
    for x, y in zip(AX, YS):
        assert interp1(AX, YS, x) == y


def test_interp1_bad_axis_raises():
    with pytest.raises(ValueError):
        interp1([1.0, 0.5, 2.0], [1.0, 2.0, 3.0], 0.7)
    with pytest.raises(ValueError):
        interp1([1.0], [1.0], 1.0)


def test_interp1_length_mismatch_raises():
    # more values than axis points: must not silently use the first ones
    with pytest.raises(ValueError):
        interp1([0.0, 1.0, 2.0], [1.0, 2.0, 3.0, 4.0], 1.5)
    # fewer values than axis points
    with pytest.raises(ValueError):
        interp1([0.0, 1.0, 2.0, 3.0], [1.0, 2.0, 3.0], 2.5)

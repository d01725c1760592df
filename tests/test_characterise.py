"""measure_clk_to_q on made-up waveforms (no ngspice run).

The header is tests/cases/liberty/header_skewed.lib: made-up thresholds that differ
for rise and fall (input 45/55 %, output 40/60 %, slew 25-65 % rising and 10-75 %
falling), slew_derate_from_library 0.6 and a 10 ps time unit.  CLK and Q are
piecewise-linear waveforms sampled on a grid that holds every breakpoint, so each
threshold crossing is known exactly; Q changes slope part-way up and down, so a
threshold taken from the wrong edge or the wrong entry moves the answer.  Expected
values are worked out here from the breakpoints:
- cell_rise / cell_fall: Q crossing output_threshold_pct_rise / _fall minus CLK
  (rising both times) crossing input_threshold_pct_rise;
- transitions: the time between the slew_lower and slew_upper thresholds of the edge's
  own direction, divided by slew_derate_from_library (a Liberty table value times the
  derate is the measured threshold-to-threshold time);
- ECSM: the time of each voltage fraction's crossing from the CLK threshold crossing.
All in the library time unit.
"""
from __future__ import annotations

from pathlib import Path

import numpy as np
import pytest

from etwave.characterise import ECSM_FALL, ECSM_RISE, clk_to_q_point, measure_clk_to_q
from etwave.corner import Corner
from etwave.liberty import parse_file, read_header
from etwave.measure import MeasureError

CASES = Path(__file__).parent / "cases" / "liberty"
PS = 1e-12
CORNER = Corner(name="etw_skewed", kit_lib="etw_skewed_lib", mos_section="mos_made_up",
                vdd=0.95, temp=37.5)
SLEW, LOAD = 5.0, 2.0        # library units: 50 ps, 2 fF


@pytest.fixture(scope="module")
def header():
    return read_header(parse_file(CASES / "header_skewed.lib"))


@pytest.fixture(scope="module")
def point(header):
    return clk_to_q_point(SLEW, LOAD, header, CORNER)


def test_skewed_header_is_skewed(header):
    # the test below relies on these made-up numbers
    assert (header.input_threshold_pct_rise, header.input_threshold_pct_fall) == (45, 55)
    assert (header.output_threshold_pct_rise, header.output_threshold_pct_fall) == (40, 60)
    assert (header.slew_lower_threshold_pct_rise, header.slew_upper_threshold_pct_rise) == (25, 65)
    assert (header.slew_lower_threshold_pct_fall, header.slew_upper_threshold_pct_fall) == (10, 75)
    assert header.slew_derate_from_library == 0.6
    assert header.time_unit == pytest.approx(10 * PS, rel=1e-12)


def _time_at(bps, level, rising):
    """Time at which the piecewise-linear waveform with breakpoints bps [(t, v), ...]
    first crosses `level` in the given direction, by hand from its segments."""
    for (t0, v0), (t1, v1) in zip(bps, bps[1:]):
        if rising and v0 < level <= v1 or not rising and v0 > level >= v1:
            return t0 + (level - v0) / (v1 - v0) * (t1 - t0)
    raise AssertionError(f"no crossing of {level}")


class Waves:
    """CLK and Q breakpoints for one point; Q's edges are set from keyword numbers."""

    def __init__(self, point, rise=(20 * PS, 0.35, 30 * PS, 55 * PS),
                 fall=(25 * PS, 0.7, 18 * PS, 70 * PS), q_rise_at=None, q_fall=True):
        p = dict(point.params)
        self.p = p
        vdd = CORNER.vdd
        ramp, tc1, tc2, tc3 = p["ramp"], p["tc1"], p["tc2"], p["tc3"]
        self.tstop = point.tstop
        self.clk = [(0.0, 0.0), (tc1, 0.0), (tc1 + ramp, vdd), (tc2, vdd), (tc2 + ramp, 0.0),
                    (tc3, 0.0), (tc3 + ramp, vdd), (self.tstop, vdd)]
        # the CLK rising crossings of input_threshold_pct_rise (45 %)
        self.tclk1 = tc1 + 0.45 * ramp
        self.tclk3 = tc3 + 0.45 * ramp
        d, knee, a, b = rise
        qa = self.tclk1 + d if q_rise_at is None else q_rise_at
        q = [(0.0, 0.0), (qa, 0.0), (qa + a, knee * vdd), (qa + a + b, vdd)]
        self.q_rise = q[1:]
        if q_fall:
            d, knee, a, b = fall
            fa = self.tclk3 + d
            self.q_fall = [(fa, vdd), (fa + a, knee * vdd), (fa + a + b, 0.0)]
            q += self.q_fall
        if q[-1][0] < self.tstop:
            q.append((self.tstop, q[-1][1]))
        self.q = q

    def result(self, n=20001):
        pts = [t for t, _ in self.clk + self.q if t <= self.tstop]
        t = np.unique(np.concatenate([np.linspace(0.0, self.tstop, n), pts]))
        ct, cv = zip(*self.clk)
        qt, qv = zip(*self.q)
        return {"time": t, "v(clk)": np.interp(t, ct, cv), "v(q)": np.interp(t, qt, qv)}


def test_clk_to_q_values(header, point):
    w = Waves(point)
    m = measure_clk_to_q(w.result(), point, header, CORNER)
    vdd, tu, d = CORNER.vdd, 10 * PS, 0.6
    r, f = w.q_rise, w.q_fall
    want = {
        "cell_rise": (_time_at(r, 0.40 * vdd, True) - w.tclk1) / tu,
        "rise_transition": (_time_at(r, 0.65 * vdd, True) - _time_at(r, 0.25 * vdd, True)) / d / tu,
        "cell_fall": (_time_at(f, 0.60 * vdd, False) - w.tclk3) / tu,
        "fall_transition": (_time_at(f, 0.10 * vdd, False) - _time_at(f, 0.75 * vdd, False)) / d / tu,
    }
    for q, v in want.items():
        assert m[q] == pytest.approx(v, rel=1e-9), q
    np.testing.assert_allclose(
        m["ecsm_rise"], [(_time_at(r, x * vdd, True) - w.tclk1) / tu for x in ECSM_RISE], rtol=1e-9)
    np.testing.assert_allclose(
        m["ecsm_fall"], [(_time_at(f, x * vdd, False) - w.tclk3) / tu for x in ECSM_FALL], rtol=1e-9)


def test_clk_to_q_wrong_readings_differ(header, point):
    """The made-up numbers tell the right reading from the usual wrong ones."""
    w = Waves(point)
    m = measure_clk_to_q(w.result(), point, header, CORNER)
    vdd, tu, ramp = CORNER.vdd, 10 * PS, dict(point.params)["ramp"]
    r, f = w.q_rise, w.q_fall
    wrong = {
        # CLK at input_threshold_pct_fall on the Q-fall edge (CLK rises there too)
        "cell_fall": [(_time_at(f, 0.60 * vdd, False) - (w.tclk3 + 0.10 * ramp)) / tu,
                      # Q at output_threshold_pct_rise on the falling edge
                      (_time_at(f, 0.40 * vdd, False) - w.tclk3) / tu],
        "cell_rise": [(_time_at(r, 0.60 * vdd, True) - w.tclk1) / tu,
                      (_time_at(r, 0.40 * vdd, True) - w.tclk1) * 1e12],   # seconds as ps
        # derate multiplied, or not applied, or the other edge's thresholds
        "rise_transition": [(_time_at(r, 0.65 * vdd, True) - _time_at(r, 0.25 * vdd, True)) * 0.6 / tu,
                            (_time_at(r, 0.65 * vdd, True) - _time_at(r, 0.25 * vdd, True)) / tu,
                            (_time_at(r, 0.75 * vdd, True) - _time_at(r, 0.10 * vdd, True)) / 0.6 / tu],
        "fall_transition": [(_time_at(f, 0.25 * vdd, False) - _time_at(f, 0.65 * vdd, False)) / 0.6 / tu],
    }
    for q, values in wrong.items():
        for v in values:
            assert abs(m[q] - v) > 0.02 * abs(m[q]), (q, v)
    # ECSM times from the CLK crossing, not from the start of the CLK ramp
    start = [(_time_at(r, x * vdd, True) - dict(point.params)["tc1"]) / tu for x in ECSM_RISE]
    assert np.all(np.abs(m["ecsm_rise"] - start) > 0.1)


def test_q_not_settled_before_next_edge(header, point):
    p = dict(point.params)
    # Q rises to 90 % of VDD by 1 ps before the next CLK edge (tc3) and reaches VDD only
    # 40 ps after it; the Q-fall edge itself is normal
    w = Waves(point)
    vdd = CORNER.vdd
    w.q = ([(0.0, 0.0), (w.tclk1 + 20 * PS, 0.0), (w.tclk1 + 70 * PS, 0.5 * vdd),
            (p["tc3"] - 1 * PS, 0.9 * vdd), (p["tc3"] + 40 * PS, vdd)] + w.q_fall + [(w.tstop, 0.0)])
    with pytest.raises(MeasureError, match="rise.*not settled"):
        measure_clk_to_q(w.result(), point, header, CORNER)
    # the same with Q at VDD 1 ps before tc3 is measured
    w.q[3:5] = [(p["tc3"] - 1 * PS, vdd)]
    measure_clk_to_q(w.result(), point, header, CORNER)


def test_q_fall_not_settled_at_end(header, point):
    w = Waves(point, fall=(25 * PS, 0.7, 18 * PS, 5e-9))      # the fall ends after tstop
    assert w.q_fall[-1][0] > w.tstop
    with pytest.raises(MeasureError, match="fall.*not settled"):
        measure_clk_to_q(w.result(), point, header, CORNER)


def test_q_never_rises(header, point):
    w = Waves(point, q_fall=False)
    w.q = [(0.0, 0.0), (w.tstop, 0.0)]
    with pytest.raises(MeasureError, match="rise.*not settled"):
        measure_clk_to_q(w.result(), point, header, CORNER)


def test_q_never_falls(header, point):
    w = Waves(point, q_fall=False)        # Q rises and stays high to the end
    with pytest.raises(MeasureError, match="fall.*not settled"):
        measure_clk_to_q(w.result(), point, header, CORNER)


def test_q_moves_before_the_clock_crossing(header, point):
    # Q rises wholly between the start of the CLK ramp and its threshold crossing:
    # there is no Q crossing after the CLK crossing
    p = dict(point.params)
    w = Waves(point, rise=(0.0, 0.5, 5 * PS, 5 * PS), q_rise_at=p["tc1"] + 2 * PS)
    assert w.q_rise[-1][0] < w.tclk1
    with pytest.raises(MeasureError, match="no rising crossing"):
        measure_clk_to_q(w.result(), point, header, CORNER)

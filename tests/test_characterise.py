"""etwave.characterise: point parameters, deck text, measure_plan on made-up waveforms,
check_event, tables_from_events, combine_default / default_values, and one small ngspice
run against an independent batch ngspice deck.

Made-up flop etw_dffr (pins CLK rising edge, D, RN active-low clear; Q = IQ, QN = IQN),
its arcs written out literally and its plans built by etwave.stimulus.build:
- plan Q: CLK->Q rise (t1), CLK->Q fall (t4), a set-up clock edge (t7, Q rises, not
  measured), RN->Q clear (t10, Q falls);
- plan QN: CLK->QN fall (t1), rise (t4), a set-up edge (t7, QN falls), RN->QN preset
  (t10, QN rises).
So every combination of related and output edge is measured.

Header: tests/cases/characterise/header_edges.lib (made-up): input thresholds 45 % rise,
55 % fall; output 40 % rise, 60 % fall; slew thresholds 25-65 % rising and 35-75 % falling
(the same 40 % span, so one ramp serves both edges: point_params refuses a header whose
spans differ, tests/cases/liberty/header_skewed.lib); slew_derate_from_library 0.6; time
unit 10 ps.

Waveforms: every input is the piecewise-linear waveform the plan's PWL sources describe
(built here from the plan's transitions and the point's parameters); the output has one
edge per switching step, each with a knee (two slopes), so a threshold taken from the
wrong edge gives another number.  They are sampled on a grid that holds every breakpoint,
so every crossing is known exactly; the expected values are worked out here from the
breakpoints (_time_at), not by etwave.measure.
"""
from __future__ import annotations

import os
import re
import shutil
import subprocess
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from etwave import kit
from etwave.arcs import Arc, ArcResult
from etwave.characterise import (ECSM_FALL, ECSM_FRACTIONS, ECSM_RISE, EventValues, check_event,
                                 combine_default, default_values, measure_plan, plan_deck,
                                 plan_point, point_params, run_plans, tables_from_events)
from etwave.corner import TYP_1P20V_25C, Corner
from etwave.derive import derive
from etwave.liberty import parse_file, read_header
from etwave.logic import cell_logic
from etwave.measure import MeasureError
from etwave.stimulus import RAMP_FAST, SETTLE_BASE, SETTLE_PER_F, build, plans_for_cell

CASES = Path(__file__).parent / "cases"
PS = 1e-12
FF = 1e-15
TU = 10 * PS                  # the header's time unit
DERATE = 0.6
CORNER = Corner(name="etw_edges", kit_lib="etw_edges_lib", mos_section="mos_made_up", vdd=0.95, temp=37.5)
SLEW, LOAD = 5.0, 2.0         # library units: 50 ps, 2 fF -> ramp 5 * 10 ps * 0.6 / 0.40 = 75 ps
RAMP = 75 * PS
# thresholds of the header case, as fractions of VDD, by the direction of the signal
IN = {"rise": 0.45, "fall": 0.55}
OUT = {"rise": 0.40, "fall": 0.60}
SLEW_TH = {"rise": (0.25, 0.65), "fall": (0.75, 0.35)}     # (first crossed, second crossed)

CELL = "etw_dffr"
INPUTS = ["CLK", "D", "RN"]
CLK_Q = Arc(CELL, "Q", "CLK", "rising_edge", "non_unate", related_edge="rise", out_edges=("rise", "fall"),
            data_pin="D", side_inputs=(("RN", 1),))
RN_Q = Arc(CELL, "Q", "RN", "clear", "positive_unate", related_edge="fall", out_edges=("fall",),
           side_inputs=(("CLK", 0), ("D", 0)))
CLK_QN = replace(CLK_Q, pin="QN")
RN_QN = Arc(CELL, "QN", "RN", "preset", "negative_unate", related_edge="fall", out_edges=("rise",),
            side_inputs=(("CLK", 0), ("D", 0)))
ARCS = [CLK_Q, RN_Q, CLK_QN, RN_QN]


def plan_q():
    return build(CLK_Q, [RN_Q], INPUTS, False, 0, ("RN", 0, 0))


def plan_qn():
    return build(CLK_QN, [RN_QN], INPUTS, True, 0, ("RN", 0, 0))


@pytest.fixture(scope="module")
def header():
    return read_header(parse_file(CASES / "characterise" / "header_edges.lib"))


def test_header_case_is_what_the_tests_assume(header):
    assert (header.input_threshold_pct_rise, header.input_threshold_pct_fall) == (45, 55)
    assert (header.output_threshold_pct_rise, header.output_threshold_pct_fall) == (40, 60)
    assert (header.slew_lower_threshold_pct_rise, header.slew_upper_threshold_pct_rise) == (25, 65)
    assert (header.slew_lower_threshold_pct_fall, header.slew_upper_threshold_pct_fall) == (35, 75)
    assert header.slew_derate_from_library == DERATE
    assert header.time_unit == pytest.approx(TU, rel=1e-12)
    assert header.capacitive_load_unit == pytest.approx(FF, rel=1e-12)


def test_plans_are_what_the_tests_assume():
    for plan, edges in ((plan_q(), ["rise", "fall", "fall"]), (plan_qn(), ["fall", "rise", "rise"])):
        assert [e.param for e in plan.events] == ["t1", "t4", "t10"]
        assert [e.out_edge for e in plan.events] == edges
        assert [s.window for s in plan.steps if s.window != "prep"] == ["measure", "measure", "settle", "measure"]


# ---------------------------------------------------------------- point_params, plan_point, plan_deck


def test_point_params_values(header):
    plan = plan_q()
    p, tstop = point_params(plan, SLEW, LOAD, header, CORNER)
    assert p["ramp"] == pytest.approx(RAMP, rel=1e-12)       # 5 x 10 ps x 0.6 / 0.40
    assert p["rampf"] == RAMP_FAST
    assert p["cl"] == pytest.approx(2 * FF, rel=1e-12)
    assert p["vdd"] == 0.95
    times, t2 = plan.times(RAMP, 2 * FF)
    assert tstop == pytest.approx(t2, rel=1e-12)
    for k, v in times.items():
        assert p[k] == pytest.approx(v, rel=1e-12)


def test_point_params_refuses_unequal_slew_spans():
    skewed = read_header(parse_file(CASES / "liberty" / "header_skewed.lib"))   # spans 40 % and 65 %
    with pytest.raises(ValueError, match="slew thresholds differ"):
        point_params(plan_q(), SLEW, LOAD, skewed, CORNER)


@pytest.mark.parametrize("delta,ok", [(2e-6, False), (0.5e-6, True), (-2e-6, False), (-0.5e-6, True)])
def test_point_params_ramp_match_limit(header, delta, ok):
    # the falling span made 40 % x (1 + delta): the ramps differ by about |delta| (limit 1e-6)
    h = replace(header, slew_upper_threshold_pct_fall=35 + 40 * (1 + delta))
    if ok:
        point_params(plan_q(), SLEW, LOAD, h, CORNER)
    else:
        with pytest.raises(ValueError, match="slew thresholds differ"):
            point_params(plan_q(), SLEW, LOAD, h, CORNER)


def test_plan_point(header):
    plan = plan_q()
    pt = plan_point(plan, SLEW, LOAD, header, CORNER, label="x ")
    p, tstop = point_params(plan, SLEW, LOAD, header, CORNER)
    assert dict(pt.params) == p
    assert pt.tstop == tstop
    assert pt.vectors == ("time", "v(q)", "v(clk)", "v(rn)")
    assert pt.label == "x slew=5 load=2"
    # maximum step: a tenth of 20 ps + 4 ps/fF x load, at most 9.7 ps
    assert pt.tran == f"tran 1p {tstop!r} 0 2.8e-12"
    assert plan_point(plan, SLEW, 19.0, header, CORNER).tran.endswith(" 0 9.6e-12")
    assert plan_point(plan, SLEW, 20.0, header, CORNER).tran.endswith(" 0 9.7e-12")
    assert plan_point(plan, SLEW, 300.0, header, CORNER).tran.endswith(" 0 9.7e-12")


def test_plan_deck_text():
    plan = plan_q()
    d = plan_deck(plan, CASES / "characterise" / "etw_dffr.sp", CORNER, "plain")
    assert d.name == "seq_etw_dffr_Q_always_plain_etw_edges"
    assert d.param_line == ".param vdd=1.2 ramp=100p rampf=50p cl=10f " + " ".join(f"{p}=1n" for p in plan.params)
    for line in (plan.sources(), "X1 CLK D RN Q QN VDD VSS etw_dffr", "CL Q 0 {cl}", ".temp 37.5",
                 f".lib {kit.corner_lib_file()} mos_made_up", ".subckt etw_dffr CLK D RN Q QN VDD VSS"):
        assert line in d.text
    # renamed output node and another load line
    d2 = plan_deck(plan, CASES / "characterise" / "etw_dffr.sp", CORNER, "plain", nodes={"Q": "DQ"},
                   load="CL DQ 0 {cl}")
    assert "X1 CLK D RN DQ QN VDD VSS etw_dffr" in d2.text and "CL DQ 0 {cl}" in d2.text


def test_plan_deck_refuses_pins_not_in_netlist():
    plan = build(replace(CLK_Q, pin="QX"), [], INPUTS, False, 0, ("RN", 0, 0))
    with pytest.raises(ValueError, match=r"etw_dffr: plan pins \['QX'\] are not ports"):
        plan_deck(plan, CASES / "characterise" / "etw_dffr.sp", CORNER, "plain")


# ---------------------------------------------------------------- made-up waveforms


def _time_at(bps, level, rising, after=-np.inf):
    """First time after `after` at which the piecewise-linear waveform bps [(t, v), ...]
    crosses `level` in the given direction, computed here from its segments, not by the code under test."""
    for (t0, v0), (t1, v1) in zip(bps, bps[1:]):
        if t1 <= after:
            continue
        if rising and v0 < level <= v1 or not rising and v0 > level >= v1:
            tc = t0 + (level - v0) / (v1 - v0) * (t1 - t0)
            if tc > after:
                return tc
    raise AssertionError(f"no crossing of {level}")


RISE_SHAPE = (40 * PS, 0.50, 30 * PS, 55 * PS)   # start after the step, knee, time to knee, knee to rail
FALL_SHAPE = (45 * PS, 0.70, 18 * PS, 70 * PS)


class Waves:
    """Inputs from the plan's transitions; the output switches once in every 'measure' and
    'settle' step, starting at its step time + d, with a knee: shapes {param: (d, knee, a, b)}."""

    def __init__(self, plan, point, shapes=None, out_start=None):
        p = dict(point.params)
        self.p, self.plan, self.tstop = p, plan, point.tstop
        vdd = p["vdd"]
        self.inputs = {}
        for pin in plan.inputs:
            lv = plan.initial[pin]
            bps = [(0.0, lv * vdd)]
            trs = [(plan.release_param, 1 - lv, p["rampf"])] if pin == plan.release_pin else []
            for s in plan.steps:
                for tr in s.transitions:
                    if tr.pin == pin:
                        trs.append((tr.param, tr.level, p["rampf"] if tr.fast else p["ramp"]))
            for prm, new, r in trs:
                bps += [(p[prm], lv * vdd), (p[prm] + r, new * vdd)]
                lv = new
            bps.append((self.tstop, lv * vdd))
            self.inputs[pin] = bps
        shapes = shapes or {}
        level = (1 if plan.inverted else 0) if out_start is None else out_start   # cleared at start
        out = [(0.0, level * vdd)]
        self.edges = {}
        for s in plan.steps:
            if s.window == "prep":
                continue
            prm = s.transitions[0].param
            d, knee, a, b = shapes.get(prm, FALL_SHAPE if level else RISE_SHAPE)
            t = p[prm] + d
            new = 1 - level
            edge = [(t, level * vdd), (t + a, knee * vdd), (t + a + b, new * vdd)]
            self.edges[prm] = edge
            out += edge
            level = new
        out.append((max(self.tstop, out[-1][0]), level * vdd))
        self.out = out

    def result(self, n=40001):
        pts = [t for bps in [self.out, *self.inputs.values()] for t, _ in bps if t <= self.tstop]
        t = np.unique(np.concatenate([np.linspace(0.0, self.tstop, n), pts]))
        res = {"time": t, f"v({self.plan.pin.lower()})": np.interp(t, *zip(*self.out))}
        for pin, bps in self.inputs.items():
            res[f"v({pin.lower()})"] = np.interp(t, *zip(*bps))
        return res


@pytest.fixture(scope="module", params=["Q", "QN"])
def case(request, header):
    plan = plan_q() if request.param == "Q" else plan_qn()
    point = plan_point(plan, SLEW, LOAD, header, CORNER)
    return plan, point


def _expected(w, ev):
    """(cell, transition, ecsm) in library units from the breakpoints, computed here, not by the code under test."""
    vdd = w.p["vdd"]
    t0 = w.p[ev.param]
    rel = w.inputs[ev.arc.related_pin]
    tin = _time_at(rel, IN[ev.related_edge] * vdd, ev.related_edge == "rise", after=t0 - 1e-15)
    edge = w.edges[ev.param]
    rising = ev.out_edge == "rise"
    tq = _time_at(edge, OUT[ev.out_edge] * vdd, rising)
    a, b = SLEW_TH[ev.out_edge]
    tr = (_time_at(edge, b * vdd, rising) - _time_at(edge, a * vdd, rising)) / DERATE
    ecsm = [(_time_at(edge, f * vdd, rising) - tin) / TU for f in ECSM_FRACTIONS[ev.out_edge]]
    return (tq - tin) / TU, tr / TU, np.array(ecsm), tin


def test_measure_plan_values(case, header):
    plan, point = case
    w = Waves(plan, point)
    vals = measure_plan(plan, w.result(), point, header, CORNER)
    assert [v.arc for v in vals] == [e.arc for e in plan.events]
    for ev, v in zip(plan.events, vals):
        cell, tr, ecsm, _ = _expected(w, ev)
        assert v.cell == pytest.approx(cell, rel=1e-9, abs=1e-9), ev.arc.label
        assert v.transition == pytest.approx(tr, rel=1e-9), ev.arc.label
        np.testing.assert_allclose(v.ecsm, ecsm, rtol=1e-9, atol=1e-9)
        assert (v.observed_related, v.observed_out) == (ev.related_edge, ev.out_edge)
        assert (v.related_edge, v.out_edge) == (ev.related_edge, ev.out_edge)
        check_event(v)
    # the fractions are in crossing order
    assert ECSM_FRACTIONS == {"rise": ECSM_RISE, "fall": ECSM_FALL}
    assert list(ECSM_RISE) == sorted(ECSM_RISE) and list(ECSM_FALL) == sorted(ECSM_FALL, reverse=True)


def test_measure_plan_wrong_readings_differ(case, header):
    """The made-up numbers tell the right reading from the usual wrong ones, for every event."""
    plan, point = case
    w = Waves(plan, point)
    vals = measure_plan(plan, w.result(), point, header, CORNER)
    vdd, t = w.p["vdd"], w.p
    other = {"rise": "fall", "fall": "rise"}
    for ev, v in zip(plan.events, vals):
        rising = ev.out_edge == "rise"
        edge = w.edges[ev.param]
        rel = w.inputs[ev.arc.related_pin]
        tin = _time_at(rel, IN[ev.related_edge] * vdd, ev.related_edge == "rise", after=t[ev.param] - 1e-15)
        tin_wrong = _time_at(rel, IN[other[ev.related_edge]] * vdd, ev.related_edge == "rise",
                             after=t[ev.param] - 1e-15)
        tq = _time_at(edge, OUT[ev.out_edge] * vdd, rising)
        tq_wrong = _time_at(edge, OUT[other[ev.out_edge]] * vdd, rising)
        wrong_cell = [(tq - tin_wrong) / TU, (tq_wrong - tin) / TU, (tq - t[ev.param]) / TU]
        for x in wrong_cell:
            assert abs(v.cell - x) > 0.02 * abs(v.cell), (ev.arc.label, ev.out_edge, x)
        a, b = SLEW_TH[ev.out_edge]
        wa, wb = SLEW_TH[other[ev.out_edge]]
        right = _time_at(edge, b * vdd, rising) - _time_at(edge, a * vdd, rising)
        # the other edge's slew thresholds, in this edge's crossing order
        lo, hi = sorted((wa, wb))
        first, second = (lo, hi) if rising else (hi, lo)
        wrong_tr = [right * DERATE / TU, right / TU,
                    (_time_at(edge, second * vdd, rising) - _time_at(edge, first * vdd, rising)) / DERATE / TU]
        for x in wrong_tr:
            assert abs(v.transition - x) > 0.02 * abs(v.transition), (ev.arc.label, ev.out_edge, x)
        # ECSM times from the related pin's threshold crossing, not from its ramp's start
        from_start = np.array([(_time_at(edge, f * vdd, rising) - t[ev.param]) / TU
                               for f in ECSM_FRACTIONS[ev.out_edge]])
        assert np.all(np.abs(v.ecsm - from_start) > 0.1)


def test_output_not_settled_within_window(header):
    plan = plan_q()
    point = plan_point(plan, SLEW, LOAD, header, CORNER)
    # the CLK->Q fall (t4) reaches 0 V only 5 ns later: past its window (ramp + 1.03 ns)
    w = Waves(plan, point, shapes={"t4": (45 * PS, 0.7, 18 * PS, 5e-9)})
    with pytest.raises(MeasureError, match=r"CLK->Q rising_edge \(fall\).*not settled"):
        measure_plan(plan, w.result(), point, header, CORNER)
    # the same edge ending just inside the window is measured
    p = dict(point.params)
    end = p["t4"] + p["ramp"] + SETTLE_BASE + SETTLE_PER_F * p["cl"]
    b = end - 2 * PS - (p["t4"] + 45 * PS + 18 * PS)
    w = Waves(plan, point, shapes={"t4": (45 * PS, 0.7, 18 * PS, b)})
    measure_plan(plan, w.result(), point, header, CORNER)


@pytest.mark.parametrize("prm,frac,ok", [("t1", 0.979, False), ("t1", 0.981, True),
                                         ("t4", 0.021, False), ("t4", 0.019, True)])
def test_settle_limit_at_window_end(header, prm, frac, ok):
    """The output at the end of its window (1 ps before) must be within 2 % of VDD of its
    rail: an edge still 2.1 % away fails, one 1.9 % away is measured."""
    plan = plan_q()
    point = plan_point(plan, SLEW, LOAD, header, CORNER)
    p = dict(point.params)
    end = p[prm] + p["ramp"] + SETTLE_BASE + SETTLE_PER_F * p["cl"]
    d, knee, a, _ = RISE_SHAPE if prm == "t1" else FALL_SHAPE
    tau = end - 1 * PS - (p[prm] + d + a)          # time from the knee to the window's end - 1 ps
    # after the knee the edge is linear to the other rail in b: choose b to be at frac there
    b = tau * (1 - knee) / (frac - knee) if prm == "t1" else tau / (1 - frac / knee)
    w = Waves(plan, point, shapes={prm: (d, knee, a, b)})
    assert np.interp(end - PS, *zip(*w.out)) == pytest.approx(frac * p["vdd"], rel=1e-9)
    if ok:
        measure_plan(plan, w.result(), point, header, CORNER)
    else:
        with pytest.raises(MeasureError, match="not settled"):
            measure_plan(plan, w.result(), point, header, CORNER)


def test_output_not_settled_before_event(header):
    plan = plan_q()
    point = plan_point(plan, SLEW, LOAD, header, CORNER)
    p = dict(point.params)
    vdd = p["vdd"]
    # the unmeasured set-up edge (t7) is still rising when RN falls (t10): it starts 1 ns
    # before t10, reaches its knee (35 %) 30 ps later and VDD at t10 + 40 ps (the clear edge
    # starts at t10 + 45 ps), so at t10 - 1 ps Q is at 0.35 + 0.65 x (1 - 41 ps / b) of
    # VDD, about 97.2 %: outside 2 % of the rail
    d = p["t10"] - p["t7"] - 1e-9
    b = p["t10"] + 40 * PS - (p["t7"] + d + 30 * PS)
    w = Waves(plan, point, shapes={"t7": (d, 0.35, 30 * PS, b)})
    level = 0.35 + 0.65 * (1 - 41 * PS / b)
    assert level < 0.975
    assert np.interp(p["t10"] - PS, *zip(*w.out)) == pytest.approx(level * vdd, rel=1e-9)
    with pytest.raises(MeasureError, match=r"RN->Q clear \(fall\).*not settled"):
        measure_plan(plan, w.result(), point, header, CORNER)
    # the same edge reaching VDD at t10 - 2 ps is measured
    b = p["t10"] - 2 * PS - (p["t7"] + d + 30 * PS)
    w = Waves(plan, point, shapes={"t7": (d, 0.35, 30 * PS, b)})
    measure_plan(plan, w.result(), point, header, CORNER)


def test_output_never_switches(header):
    plan = plan_q()
    point = plan_point(plan, SLEW, LOAD, header, CORNER)
    w = Waves(plan, point)
    w.out = [(0.0, 0.0), (w.tstop, 0.0)]
    with pytest.raises(MeasureError, match=r"CLK->Q rising_edge \(rise\).*no full swing"):
        measure_plan(plan, w.result(), point, header, CORNER)


def test_missing_output_crossing(header):
    # Q rises wholly between t1 - 1 ps and t1: settled low at t1 - 1 ps, but no crossing
    # after the related pin starts
    plan = plan_q()
    point = plan_point(plan, SLEW, LOAD, header, CORNER)
    w = Waves(plan, point, shapes={"t1": (-0.9 * PS, 0.5, 0.3 * PS, 0.3 * PS)})
    with pytest.raises(MeasureError, match="no rising crossing"):
        measure_plan(plan, w.result(), point, header, CORNER)


def test_missing_related_crossing(header):
    # CLK's t1 edge moved past the end of its ramp: CLK is high by t1 + ramp + 1 ps but
    # crosses its threshold only after t1 + ramp
    plan = plan_q()
    point = plan_point(plan, SLEW, LOAD, header, CORNER)
    w = Waves(plan, point)
    p = dict(point.params)
    vdd = p["vdd"]
    clk = w.inputs["CLK"]
    k = clk.index((p["t1"], 0.0))
    assert clk[k + 1] == (p["t1"] + p["ramp"], vdd)
    clk[k + 1] = (p["t1"] + p["ramp"] + 0.2 * PS, 0.0)
    clk.insert(k + 2, (p["t1"] + p["ramp"] + 0.8 * PS, vdd))
    with pytest.raises(MeasureError, match="no rising crossing"):
        measure_plan(plan, w.result(), point, header, CORNER)


def test_wrong_output_direction_fails_check_event(header):
    # Q starts high and every edge goes the other way: measured, then refused by check_event
    plan = plan_q()
    point = plan_point(plan, SLEW, LOAD, header, CORNER)
    w = Waves(plan, point, out_start=1)
    vals = measure_plan(plan, w.result(), point, header, CORNER)
    assert [v.observed_out for v in vals] == ["fall", "rise", "rise"]
    for v in vals:
        with pytest.raises(MeasureError, match="the plan expects"):
            check_event(v)


def test_wrong_related_direction_fails_check_event(header):
    plan = plan_q()
    point = plan_point(plan, SLEW, LOAD, header, CORNER)
    w = Waves(plan, point)
    vals = measure_plan(plan, w.result(), point, header, CORNER)
    v = vals[0]
    check_event(v)
    with pytest.raises(MeasureError, match="simulated fall -> rise, the plan expects rise -> rise"):
        check_event(replace(v, observed_related="fall"))
    with pytest.raises(MeasureError, match="simulated rise -> fall, the plan expects rise -> rise"):
        check_event(replace(v, observed_out="fall"))
    with pytest.raises(MeasureError, match="the plan expects"):
        check_event(replace(v, observed_related="fall", observed_out="fall"))


def test_measure_plan_missing_vector(header):
    plan = plan_q()
    point = plan_point(plan, SLEW, LOAD, header, CORNER)
    res = Waves(plan, point).result()
    del res["v(rn)"]
    with pytest.raises((KeyError, MeasureError)):
        measure_plan(plan, res, point, header, CORNER)


# ---------------------------------------------------------------- tables_from_events


I1, I2 = [0.1, 0.5], [1.0, 4.0, 9.0]       # 2 x 3: a transposed placement cannot fit


def _ev(arc, out_edge, related_edge, k, e_i, obs=None):
    """Made-up EventValues of point k (row-major), event e_i."""
    nv = len(ECSM_FRACTIONS[out_edge])
    return EventValues(arc, out_edge, related_edge, 100.0 + 10 * k + e_i, 500.0 + 10 * k + e_i,
                       np.arange(nv) + 1000.0 * (k + 1) + e_i,
                       obs[0] if obs else related_edge, obs[1] if obs else out_edge)


def _rows(plan, n=len(I1) * len(I2)):
    return [[_ev(e.arc, e.out_edge, e.related_edge, k, i) for i, e in enumerate(plan.events)] for k in range(n)]


def test_tables_from_events_places_row_major():
    plans = [plan_q(), plan_qn()]
    found = tables_from_events(ARCS, plans, [_rows(p) for p in plans], I1, I2)
    assert set(found) == {a.key for a in ARCS}
    r = found[CLK_Q.key]
    assert r.index_1 == I1 and r.index_2 == I2
    for i in range(2):
        for j in range(3):
            k = i * 3 + j
            assert r.tables["cell_rise"][i, j] == 100 + 10 * k + 0
            assert r.tables["rise_transition"][i, j] == 500 + 10 * k + 0
            assert r.tables["cell_fall"][i, j] == 100 + 10 * k + 1
            assert r.tables["fall_transition"][i, j] == 500 + 10 * k + 1
            np.testing.assert_array_equal(r.ecsm["rise"][i, j], np.arange(len(ECSM_FRACTIONS["rise"])) + 1000 * (k + 1))
    assert r.ecsm_fractions == {"rise": ECSM_RISE, "fall": ECSM_FALL}
    rq = found[RN_Q.key]
    assert set(rq.tables) == {"cell_fall", "fall_transition"}
    assert rq.tables["cell_fall"][1, 2] == 100 + 50 + 2
    rqn = found[RN_QN.key]
    assert set(rqn.tables) == {"cell_rise", "rise_transition"}
    assert rqn.tables["cell_rise"][0, 1] == 100 + 10 + 2
    assert not np.isnan(r.tables["cell_rise"]).any()


def test_tables_from_events_arc_measured_twice():
    plans = [plan_q(), plan_q()]
    with pytest.raises(ValueError, match="two events measure its rise edge"):
        tables_from_events(ARCS, plans, [_rows(p) for p in plans], I1, I2)


def test_tables_from_events_arc_not_measured():
    plans = [plan_q()]
    with pytest.raises(ValueError, match="CLK->QN rising_edge: no plan measured it"):
        tables_from_events(ARCS, plans, [_rows(p) for p in plans], I1, I2)
    # a plan that measures only the rise edge of an arc with two edges
    p = plan_q()
    p.events = [e for e in p.events if e.out_edge == "rise"]
    with pytest.raises(ValueError, match="its fall edge was not measured"):
        tables_from_events([CLK_Q], [p], [[[r[0]] for r in _rows(plan_q())]], I1, I2)


def test_tables_from_events_skips_default_arcs():
    # an unconditional arc that stands for conditional ones is not looked for
    dflt = replace(CLK_Q, when=None, default_of=("S", "!S"), related_pin="CLKX")
    plans = [plan_q(), plan_qn()]
    found = tables_from_events(ARCS + [dflt], plans, [_rows(p) for p in plans], I1, I2)
    assert dflt.key not in found


def test_tables_from_events_leaves_directions_to_the_sense_gate():
    """An event whose simulated output edge is not the one the plan expects is not refused
    here: its observed edges go to the sense gate (etwave.job.gate_sense), which judges the
    written timing_sense and timing_type against them; check_event still names the clash."""
    from etwave import job
    plans = [plan_q()]
    rows = _rows(plans[0])
    rows[4][1] = replace(rows[4][1], observed_out="rise")
    tables_from_events([CLK_Q, RN_Q], plans, [rows], I1, I2)
    with pytest.raises(MeasureError, match="the plan expects rise -> fall"):
        check_event(rows[4][1])
    # what the sense gate sees for that arc: the clock edge moved the output up twice
    observed = {(v.observed_related, v.observed_out) for row in rows for v in row[:2]}
    assert job.observed_type(observed) == "rising_edge"
    assert job.observed_type({("rise", "rise")}) == "preset" != CLK_Q.timing_type


@pytest.mark.parametrize("n", [len(I1) * len(I2) - 1, len(I1) * len(I2) + 1])
def test_tables_from_events_wrong_number_of_points(n):
    """Values for fewer or more points than the grid has must be refused, never left as NaN
    in a table (fewer) or fail as a bare IndexError (more)."""
    plans = [plan_q()]
    with pytest.raises(ValueError, match="points"):
        tables_from_events([CLK_Q, RN_Q], plans, [_rows(plans[0], n)], I1, I2)


# ---------------------------------------------------------------- combine_default, default_values


DFLT = Arc("etw_sdff", "Q", "CLK", "rising_edge", "non_unate", related_edge="rise", out_edges=("rise", "fall"),
           default_of=("SE", "!SE"))


def _cond(when, cell_rise, cell_fall, tag, i1=I1, i2=I2):
    r = ArcResult(replace(DFLT, when=when, default_of=()), list(i1), list(i2))
    r.tables = {"cell_rise": np.array(cell_rise, float), "rise_transition": np.full((2, 3), tag + 1.0),
                "cell_fall": np.array(cell_fall, float), "fall_transition": np.full((2, 3), tag + 2.0)}
    r.ecsm = {"rise": np.full((2, 3, len(ECSM_RISE)), tag + 3.0), "fall": np.full((2, 3, len(ECSM_FALL)), tag + 4.0)}
    r.ecsm_fractions = {"rise": ECSM_RISE, "fall": ECSM_FALL}
    return r


A_RISE = [[1.0, 5.0, 3.0], [4.0, 2.0, 6.0]]
B_RISE = [[2.0, 4.0, 3.5], [3.0, 7.0, 1.0]]
A_FALL = [[9.0, 1.0, 1.0], [1.0, 1.0, 9.0]]
B_FALL = [[1.0, 9.0, 2.0], [8.0, 0.5, 8.0]]


@pytest.mark.parametrize("order", ["ab", "ba"])
def test_combine_default_takes_larger_delay(order):
    a, b = _cond("SE", A_RISE, A_FALL, 10.0), _cond("!SE", B_RISE, B_FALL, 20.0)
    # transitions that cross the delays: the larger transition is not always the slower arc's
    a.tables["rise_transition"] = np.array(B_RISE) + 0.25
    b.tables["rise_transition"] = np.array(A_RISE) + 0.5
    a.tables["fall_transition"] = np.array(A_FALL) * 2.0
    b.tables["fall_transition"] = np.array(B_FALL) * 3.0
    r = combine_default(DFLT, [a, b] if order == "ab" else [b, a])
    assert r.arc == DFLT and r.index_1 == I1 and r.index_2 == I2
    for cell_q, tr_q, edge, ta, tb in (("cell_rise", "rise_transition", "rise", A_RISE, B_RISE),
                                       ("cell_fall", "fall_transition", "fall", A_FALL, B_FALL)):
        ta, tb = np.array(ta), np.array(tb)
        a_wins = ta > tb
        np.testing.assert_array_equal(r.tables[cell_q], np.where(a_wins, ta, tb))
        # not the smaller one (inputs differ at every point)
        assert np.all(r.tables[cell_q] != np.minimum(ta, tb))
        # the transition is its own worst: the larger at each point, wherever the delay came from
        xa, xb = np.array(a.tables[tr_q]), np.array(b.tables[tr_q])
        np.testing.assert_array_equal(r.tables[tr_q], np.maximum(xa, xb))
        assert np.all(r.tables[tr_q] != np.minimum(xa, xb))
        # the waveform comes from the conditional arc whose delay was taken
        np.testing.assert_array_equal(r.ecsm[edge], np.where(a_wins[:, :, None], a.ecsm[edge], b.ecsm[edge]))
        assert r.ecsm_fractions[edge] == ECSM_FRACTIONS[edge]
    # the rise and fall winners differ at some point: picked per edge
    assert np.any((np.array(A_RISE) > np.array(B_RISE)) != (np.array(A_FALL) > np.array(B_FALL)))


def test_combine_default_refuses_mismatched_grids():
    a = _cond("SE", A_RISE, A_FALL, 10.0)
    with pytest.raises(ValueError, match="different grids"):
        combine_default(DFLT, [a, _cond("!SE", B_RISE, B_FALL, 20.0, i1=[0.1, 0.6])])
    with pytest.raises(ValueError, match="different grids"):
        combine_default(DFLT, [a, _cond("!SE", B_RISE, B_FALL, 20.0, i2=[1.0, 4.0, 9.5])])
    with pytest.raises(ValueError, match="no conditional arc"):
        combine_default(DFLT, [])


@pytest.mark.parametrize("order", ["ab", "ba"])
def test_default_values_takes_larger_delay(order):
    a = {"cell_rise": 5.0, "rise_transition": 11.0, "cell_fall": 1.0, "fall_transition": 12.0}
    b = {"cell_rise": 4.0, "rise_transition": 21.0, "cell_fall": 3.0, "fall_transition": 22.0}
    out = default_values(DFLT, [a, b] if order == "ab" else [b, a])
    # each quantity its own worst: the larger delay and the larger transition
    assert out == {"cell_rise": 5.0, "rise_transition": 21.0, "cell_fall": 3.0, "fall_transition": 22.0}
    c = {"cell_rise": 4.0, "rise_transition": 9.0, "cell_fall": 3.0, "fall_transition": 8.0}
    out = default_values(DFLT, [a, c] if order == "ab" else [c, a])
    assert out == {"cell_rise": 5.0, "rise_transition": 11.0, "cell_fall": 3.0, "fall_transition": 12.0}


# ---------------------------------------------------------------- one ngspice run against a batch deck


SLEW_LOADS = [(0.043, 0.0037), (0.31, 0.052)]     # ns, pF: off the kit's grid


def _oracle_cell_rise(tmp: Path, header, slew: float, load: float) -> float:
    """CLK->Q cell_rise (s) of sg13g2_dfrbp_1 by a batch ngspice deck written out here with
    explicit PWL numbers and measured by .meas (read from ngspice's printed output)."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    root = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2"
    spice = root / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
    corner_lib = root / "libs.tech" / "ngspice" / "models" / "cornerMOSlv.lib"
    text = spice.read_text()
    m = re.search(r"(?im)^\.subckt\s+sg13g2_dfrbp_1\s+(.*)$", text)
    assert m, "no sg13g2_dfrbp_1 in the kit's netlist"
    ports = m[1].split()
    vdd = 1.2
    lo, hi = header.slew_lower_threshold_pct_rise / 100, header.slew_upper_threshold_pct_rise / 100
    ramp = slew * header.time_unit * header.slew_derate_from_library / (hi - lo)
    th_in = header.input_threshold_pct_rise / 100 * vdd
    th_out = header.output_threshold_pct_rise / 100 * vdd
    cl = load * header.capacitive_load_unit
    t1 = 1e-9
    tstop = t1 + ramp + 1.0e-9
    nodes = {"CLK": "clk", "D": "d", "RESET_B": "rb", "Q": "q", "Q_N": "qn", "VDD": "vdd", "VSS": "0"}
    deck = "\n".join([
        "* independent check: sg13g2_dfrbp_1 CLK->Q rise, explicit numbers",
        f".lib {corner_lib} mos_tt",
        f".include {spice}",
        ".temp 25",
        f"vsup vdd 0 {vdd}",
        f"vrb rb 0 PWL(0 0 200p 0 250p {vdd})",
        f"vd d 0 {vdd}",
        f"vclk clk 0 PWL(0 0 {t1:.6e} 0 {t1 + ramp:.6e} {vdd})",
        f"x1 {' '.join(nodes[p] for p in ports)} sg13g2_dfrbp_1",
        f"cl q 0 {cl:.6e}",
        f".tran 0.1p {tstop:.6e} 0 0.37p",
        f".meas tran crise TRIG v(clk) VAL={th_in} RISE=1 TARG v(q) VAL={th_out} RISE=1",
        ".end", ""])
    tmp.mkdir(parents=True, exist_ok=True)
    shutil.copy(root / "libs.tech" / "ngspice" / ".spiceinit", tmp / ".spiceinit")
    (tmp / "deck.sp").write_text(deck)
    env = dict(os.environ, PDK="ihp-sg13g2")
    p = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp, env=env, capture_output=True, text=True,
                       timeout=300)
    out = p.stdout + p.stderr
    (tmp / "ngspice.log").write_text(out)
    assert p.returncode == 0, f"ngspice -b exited {p.returncode}:\n{out[-2000:]}"
    assert not re.search(r"(?i)^\s*error", out, re.M), out[-2000:]
    hits = re.findall(r"(?m)^\s*crise\s*=\s*([-+0-9.eE]+)", out)
    assert len(hits) == 1, f"no single .meas result in the output:\n{out[-2000:]}"
    return float(hits[0])


def test_run_plans_against_batch_ngspice(tmp_path):
    if os.environ.get("PDK") != "ihp-sg13g2":
        pytest.fail("PDK must be ihp-sg13g2")
    from etwave import netlists
    shipped = parse_file(kit.liberty(TYP_1P20V_25C.kit_lib))
    hdr = read_header(shipped)
    lg = cell_logic(shipped, "sg13g2_dfrbp_1")
    plans = plans_for_cell(lg, derive(lg))
    (plan,) = [p for p in plans if p.pin == "Q"]
    assert plan.events[0].arc.related_pin == "CLK" and plan.events[0].out_edge == "rise"
    net = netlists.plain("sg13g2_dfrbp_1", tmp_path / "net")
    vals = run_plans([(plan, net, SLEW_LOADS)], "plain", TYP_1P20V_25C, hdr, tmp_path / "run", workers=2)
    for k, (slew, load) in enumerate(SLEW_LOADS):
        ours = vals[0][k][0]
        assert (ours.arc.related_pin, ours.out_edge) == ("CLK", "rise")
        check_event(ours)
        want = _oracle_cell_rise(tmp_path / f"oracle{k}", hdr, slew, load) / hdr.time_unit
        print(f"slew {slew} ns load {load} pF: run_plans cell_rise {ours.cell:.6f} ns, batch ngspice {want:.6f} ns, "
              f"ratio {ours.cell / want - 1:+.3%}")
        assert ours.cell == pytest.approx(want, rel=0.01), (slew, load, ours.cell, want)

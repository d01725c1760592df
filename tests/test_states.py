"""Arcs measured in every state of the logic (Arc.states; the issue on clear and preset
tables written at the faster side state).

A clear can arrive with the clock at either level and next_state at either value; a clock
gate's clock edge with either enable.  The tables hold, at each point, the largest delay and
the largest transition over those states (etwave.characterise.worst_over_states), the
direct values of the unseen-point gate the same (etwave.job._values_by_key), the OpenSTA
path check's ngspice the same over one transient per state (etwave.stapaths), and the
playback plays each point's waveform against the state it came from (playback.state_keep).
Every worst here is tested on unequal inputs in both orders, so that min for max fails.
No simulation is run (the shared case c-01 runs ngspice: tests/test_case_c01.py).
"""
from __future__ import annotations

from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from etwave import kit
from etwave.arcs import Arc
from etwave.characterise import ECSM_FRACTIONS, EventValues, tables_from_events, worst_over_states
from etwave.derive import derive
from etwave.liberty import parse_file
from etwave.logic import cell_logic
from etwave.stimulus import build

TYP = "sg13g2_stdcell_typ_1p20V_25C"


@pytest.fixture(scope="module")
def typ():
    return parse_file(kit.liberty(TYP))


def _arc(lib, cell, rel, pin, tt=None):
    lg = cell_logic(lib, cell)
    arcs = derive(lg)
    return lg, arcs, next(a for a in arcs if a.is_delay and a.related_pin == rel and a.pin == pin
                          and (tt is None or a.timing_type == tt))


# ---------------------------------------------------------------- derive: the states


def test_flop_clear_states_are_clock_by_next_state(typ):
    lg, _, a = _arc(typ, "sg13g2_dfrbp_1", "RESET_B", "Q")
    assert [dict(s) for e, s in a.states] == [{"CLK": 0, "D": 0}, {"CLK": 0, "D": 1},
                                              {"CLK": 1, "D": 0}, {"CLK": 1, "D": 1}]
    assert all(e == "fall" for e, _ in a.states)
    assert a.states_of("fall")[0] == a.side()          # the first is the arc's side inputs


@pytest.mark.parametrize("cell", ["sg13g2_dfrbp_1", "sg13g2_dfrbpq_2", "sg13g2_sdfrbpq_1", "sg13g2_sdfbbp_1"])
def test_every_flop_async_arc_covers_each_clock_level_and_next_state(typ, cell):
    """Each clear and preset arc of the four flops: the four (clock level, next_state value)
    pairs, each once, with the arc's pin the only active asynchronous input (judged here
    by evaluating the ff group's expressions)."""
    lg = cell_logic(typ, cell)
    ff = lg.ff
    clk = str(ff.clocked_on).strip("!'")
    for a in derive(lg):
        if a.timing_type not in ("clear", "preset"):
            continue
        seen = set()
        for edge, st in a.states:
            v = dict(st)
            assert edge == a.out_edges[0]
            assert set(v) == set(lg.inputs) - {a.related_pin}, a.label
            before_q = 1 if (a.out_edges[0] == "fall") != (str(lg.pin(a.pin).function) == ff.iqn) else 0
            vals = {**v, ff.iq: before_q, ff.iqn: 1 - before_q}
            asserted = 1 if a.related_edge == "rise" else 0
            on, off = {**vals, a.related_pin: asserted}, {**vals, a.related_pin: 1 - asserted}
            active = [e for e in (ff.clear, ff.preset) if e is not None]
            assert sum(e.evaluate(on) for e in active) == 1, f"{a.label} {v}"
            assert sum(e.evaluate(off) for e in active) == 0, f"{a.label} {v}"
            seen.add((v[clk], ff.next_state.evaluate(vals)))
        assert seen == {(0, 0), (0, 1), (1, 0), (1, 1)}, a.label
        assert len(a.states) == 4, a.label


def test_scan_flop_states_vary_the_fewest_inputs(typ):
    """next_state 1 with the clock low is D=1 (SCE at its first level), not SCE and SCD
    both moved."""
    _, _, a = _arc(typ, "sg13g2_sdfrbpq_1", "RESET_B", "Q")
    assert [dict(s) for _, s in a.states] == [
        {"CLK": 0, "D": 0, "SCD": 0, "SCE": 0}, {"CLK": 0, "D": 1, "SCD": 0, "SCE": 0},
        {"CLK": 1, "D": 0, "SCD": 0, "SCE": 0}, {"CLK": 1, "D": 1, "SCD": 0, "SCE": 0}]


def test_latch_and_clock_gate_states(typ):
    _, _, clr = _arc(typ, "sg13g2_dllrq_1", "RESET_B", "Q", "clear")
    assert [dict(s) for _, s in clr.states] == [{"D": 0, "GATE_N": 1}, {"D": 1, "GATE_N": 0},
                                                {"D": 1, "GATE_N": 1}]
    _, _, g = _arc(typ, "sg13g2_slgcp_1", "CLK", "GCLK")
    # the enable latched high for a rising GCLK; any enable level once the clock is high
    assert [dict(s) for s in g.states_of("rise")] == [{"GATE": 1, "SCE": 0}, {"GATE": 0, "SCE": 1},
                                                      {"GATE": 1, "SCE": 1}]
    assert [dict(s) for s in g.states_of("fall")] == [{"GATE": 1, "SCE": 0}, {"GATE": 0, "SCE": 0},
                                                      {"GATE": 0, "SCE": 1}, {"GATE": 1, "SCE": 1}]
    # a clock arc of a flop has one state: its side inputs
    _, _, ck = _arc(typ, "sg13g2_dfrbp_1", "CLK", "Q")
    assert ck.states == () and ck.states_of("rise") == [{"RESET_B": 1}]


# ---------------------------------------------------------------- the worst over the states


CELL = "etw_dffr"
CLK_Q = Arc(CELL, "Q", "CLK", "rising_edge", "non_unate", related_edge="rise", out_edges=("rise", "fall"),
            data_pin="D", side_inputs=(("RN", 1),))
S_LO, S_HI = (("CLK", 0), ("D", 0)), (("CLK", 1), ("D", 0))
RN_Q = Arc(CELL, "Q", "RN", "clear", "positive_unate", related_edge="fall", out_edges=("fall",),
           side_inputs=S_LO, states=(("fall", S_LO), ("fall", S_HI)))
I1, I2 = [0.1, 0.5], [1.0, 4.0, 9.0]
# per point (row-major): the delays and transitions of the two states cross each other
D_LO = [5.0, 1.0, 7.0, 2.0, 9.0, 3.0]
D_HI = [4.0, 6.0, 1.0, 8.0, 2.0, 5.0]
T_LO = [1.0, 9.0, 9.0, 2.0, 1.0, 9.0]
T_HI = [8.0, 1.0, 2.0, 9.0, 9.0, 1.0]


def _plan():
    return build(CLK_Q, [RN_Q], ["CLK", "D", "RN"], False, 0, ("RN", 0, 0))


def _rows(plan, order):
    """EventValues per point: the clock events made up, each clear event by its state."""
    vals = {S_LO: (D_LO, T_LO, 100.0), S_HI: (D_HI, T_HI, 200.0)}
    rows = []
    for k in range(len(I1) * len(I2)):
        row = []
        for e in plan.events:
            nv = len(ECSM_FRACTIONS[e.out_edge])
            if e.state:
                d, t, tag = vals[e.state]
                row.append(EventValues(e.arc, e.out_edge, e.related_edge, d[k], t[k], np.full(nv, tag + k),
                                       e.related_edge, e.out_edge))
            else:
                row.append(EventValues(e.arc, e.out_edge, e.related_edge, 1.0, 1.0, np.arange(nv) + 0.5,
                                       e.related_edge, e.out_edge))
        rows.append(row)
    if order == "hi_first":          # the same values, the plan's events in the other order
        plan.events = plan.events[:2] + plan.events[2:][::-1]
        rows = [r[:2] + r[2:][::-1] for r in rows]
    return rows


@pytest.mark.parametrize("order", ["lo_first", "hi_first"])
def test_tables_take_the_worst_state_at_each_point(order):
    plan = _plan()
    assert [e.state for e in plan.events[2:]] == [S_LO, S_HI]
    rows = _rows(plan, order)
    r = tables_from_events([CLK_Q, RN_Q], [plan], [rows], I1, I2)[RN_Q.key]
    want_d = np.maximum(D_LO, D_HI).reshape(2, 3)
    want_t = np.maximum(T_LO, T_HI).reshape(2, 3)
    np.testing.assert_array_equal(r.tables["cell_fall"], want_d)
    np.testing.assert_array_equal(r.tables["fall_transition"], want_t)
    assert np.all(r.tables["cell_fall"] != np.minimum(D_LO, D_HI).reshape(2, 3))
    assert np.all(r.tables["fall_transition"] != np.minimum(T_LO, T_HI).reshape(2, 3))
    # the waveform of the state whose delay was taken, and the pick names that state
    hi = (np.array(D_HI) > np.array(D_LO)).reshape(2, 3)
    for i in range(2):
        for j in range(3):
            k = 3 * i + j
            assert r.states["fall"][r.state_pick["fall"][i, j]] == (S_HI if hi[i, j] else S_LO)
            assert r.ecsm["fall"][i, j, 0] == (200.0 if hi[i, j] else 100.0) + k


def test_tables_refuse_a_missing_state():
    plan = _plan()
    rows = _rows(plan, "lo_first")
    plan.events = plan.events[:3]
    rows = [r[:3] for r in rows]
    with pytest.raises(ValueError, match="not in every state of the logic"):
        tables_from_events([CLK_Q, RN_Q], [plan], [rows], I1, I2)


@pytest.mark.parametrize("order", [0, 1])
def test_worst_over_states_both_orders(order):
    a = (np.array([[1.0, 4.0]]), np.array([[3.0, 1.0]]), np.array([[[10.0], [11.0]]]))
    b = (np.array([[2.0, 3.0]]), np.array([[1.0, 5.0]]), np.array([[[20.0], [21.0]]]))
    per = [a, b] if order == 0 else [b, a]
    cell, tr, wave, pick = worst_over_states(per)
    np.testing.assert_array_equal(cell, [[2.0, 4.0]])
    np.testing.assert_array_equal(tr, [[3.0, 5.0]])
    np.testing.assert_array_equal(wave, [[[20.0], [11.0]]])
    assert [per[pick[0, j]] is x for j, x in ((0, b), (1, a))] == [True, True]
    with pytest.raises(ValueError, match="not measured"):
        worst_over_states([a, (np.array([[np.nan, 1.0]]), b[1], b[2])])


@pytest.mark.parametrize("order", ["lo_first", "hi_first"])
def test_direct_values_take_the_worst_state(order):
    """The unseen-point gate's direct values: the same worst over the states as the tables."""
    from etwave.job import _values_by_key
    plan = _plan()
    rows = _rows(plan, order)
    got = _values_by_key([plan], [rows])[(CELL, RN_Q.key)]
    assert [g["cell_fall"] for g in got] == list(np.maximum(D_LO, D_HI))
    assert [g["fall_transition"] for g in got] == list(np.maximum(T_LO, T_HI))
    assert all(g["edges"] == {("fall", "fall")} for g in got)


@pytest.mark.parametrize("order", ["lo_first", "hi_first"])
def test_playback_keeps_the_state_of_each_points_waveform(order):
    from etwave.playback import state_keep
    plan = _plan()
    rows = _rows(plan, order)
    r = tables_from_events([CLK_Q, RN_Q], [plan], [rows], I1, I2)
    keep = state_keep(list(r.values()), len(I2))
    hi = (np.array(D_HI) > np.array(D_LO))
    for k in range(6):
        kept = [e.state for e in plan.events if e.arc == RN_Q and keep(e, k)]
        assert kept == [S_HI if hi[k] else S_LO]
        # the clock arc's events (one state) are always played
        assert all(keep(e, k) for e in plan.events if e.arc == CLK_Q)
    with pytest.raises(Exception, match="load axis"):
        state_keep(list(r.values()), 4)


# ---------------------------------------------------------------- the OpenSTA path check


@pytest.mark.parametrize("order", [0, 1])
def test_stapaths_worst_of_states(order):
    from etwave.stapaths import StaPathsError, worst_of_states
    k = ("u", "Q", "RESET_B", "fall")
    c = ("u", "Q", "CLK", "rise")
    lo = {k: (0.52, 0.040), c: (0.30, 0.02)}
    hi = {k: (0.61, 0.031), c: (0.30, 0.02)}
    got = worst_of_states([lo, hi] if order == 0 else [hi, lo])
    assert got[k] == (0.61, 0.040) and got[c] == (0.30, 0.02)
    with pytest.raises(StaPathsError):
        worst_of_states([lo, {c: (0.3, 0.02)}])
    with pytest.raises(StaPathsError):
        worst_of_states([])


def test_stapaths_plans_assert_the_clear_in_each_state(typ):
    """One transient per state: in a state with the clock high the clock stays at its active
    level from the third edge on, and every other input moves to the state's level at 3.6 P
    (the preset's at 4.7 P)."""
    from etwave import job, stapaths
    from etwave.liberty import read_header
    header = read_header(typ)
    lg = cell_logic(typ, "sg13g2_sdfbbp_1")
    spec = job.flop_spec(lg, derive(lg))
    assert len(spec.async_states) == 4 and stapaths.state_count([spec]) == 4
    for k, (cs, ps) in enumerate(spec.async_states):
        plan = stapaths.plan_flop(spec, 0, header, state=k)
        P = plan.slot
        src = {line.split()[0]: line for line in plan.sources}
        clk_high = dict(cs)["CLK"] == 1
        clk = src["V0_CLK"]
        times = [float(t) for t in clk[clk.index("(") + 1:-1].split()[0::2]]
        # the clock's last move: back to idle at 3.5 P, or its edge at 3 P when it stays high
        assert (max(times) < 3.5 * P) == clk_high, (k, clk)
        for p, v in cs:
            if p in ("CLK", "RESET_B", "SET_B"):
                continue
            line = src[f"V0_{p}"]
            if "PWL" in line:
                pts = line[line.index("(") + 1:-1].split()
                # the level after the last move before 4 P is the state's
                moves = [(float(pts[i]), pts[i + 1]) for i in range(0, len(pts), 2)]
                last = [lv for t, lv in moves if t < 4 * P][-1]
                assert last == ("{vdd}" if v else "0"), (k, p, line)
            else:
                assert line.endswith("{vdd}" if v else " 0"), (k, p, line)
    bad = replace(spec, async_states=((spec.async_states[0][0], spec.async_states[2][1]),))
    with pytest.raises(stapaths.StaPathsError, match="holds the clock"):
        stapaths.plan_flop(bad, 0, header, state=0)


def test_direct_values_refuse_a_state_without_a_value():
    """A state whose value is not finite is an error, never dropped from the worst."""
    from etwave.job import _values_by_key
    plan = _plan()
    rows = _rows(plan, "lo_first")
    ev = rows[2][3]
    rows[2][3] = EventValues(ev.arc, ev.out_edge, ev.related_edge, float("nan"), ev.transition, ev.ecsm,
                             ev.observed_related, ev.observed_out)
    with pytest.raises(ValueError, match="no finite value"):
        _values_by_key([plan], [rows])

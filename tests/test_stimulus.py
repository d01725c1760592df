"""Stimulus plans (etwave.stimulus) checked by replaying them through the cell's logic.

For the four shipped flops (sg13g2_dfrbp_1, sg13g2_dfrbpq_2, sg13g2_sdfrbpq_1,
sg13g2_sdfbbp_1; their ff groups read from the shipped typ library at run time, arcs
from etwave.derive) and five made-up flops of tests/cases/logic/flops.lib (a falling-edge
clock, preset-only, an active-high clear, an enable flop, clear winning over preset),
plans_for_cell must give one plan per output pin and clock condition.  Each plan is
replayed here by a small simulator written in this file: the input levels start at
plan.initial and change at every transition of the plan (the initial asynchronous release,
then the steps, in the order of plan.times); a clock edge (clocked_on going 0 -> 1) loads
next_state evaluated with the levels just before the edge; clear/preset then force the
state (ff.forced).  From that replay:
- every measured event's related pin moves, in its related_edge direction, and alone;
- the output (the pin's function of the state) changes across the event, to the edge the
  event names; an asynchronous event starts from the state opposite to the one it drives;
- the event's state (the side inputs it is measured in) holds across the event, and the
  output does not change during a 'prep' step (one that has no settling window);
- every (arc, output edge, state of Arc.states) that is simulated is measured exactly once
  over the cell's plans (a clear with the clock at either level and next_state at either
  value, each a state of the ff's logic);
- every pin's PWL in plan.sources() alternates levels, starts at plan.initial, uses the
  point's ramp exactly for measured transitions, and its times increase;
- params are unique, their times increase in order, and measured windows grow with the
  ramp and the load (ramp + SETTLE_BASE + SETTLE_PER_F x load).
Bad inputs raise PlanError.  No simulation is run.
"""
from __future__ import annotations

import re
from dataclasses import replace
from pathlib import Path

import pytest

from etwave import kit
from etwave.derive import derive
from etwave.liberty import parse_file
from etwave.logic import cell_logic
from etwave.stimulus import (PREP_GAP, RAMP_FAST, SETTLE_BASE, SETTLE_PER_F, T_FIRST, T_RELEASE,
                             PlanError, build, plans_for_cell)

TYP = "sg13g2_stdcell_typ_1p20V_25C"
FOUR_FLOPS = ("sg13g2_dfrbp_1", "sg13g2_dfrbpq_2", "sg13g2_sdfrbpq_1", "sg13g2_sdfbbp_1")
MADEUP = ("madeup_dffn_1", "madeup_dffs_1", "madeup_dffr_1", "madeup_dffe_1", "madeup_dfrs_1")
LOGIC_CASES = Path(__file__).parent / "cases" / "logic"
RAMP, LOAD = 120e-12, 7e-15          # s, F: the point used for the replay


@pytest.fixture(scope="module")
def typ():
    return parse_file(kit.liberty(TYP))


@pytest.fixture(scope="module")
def madeup():
    return parse_file(LOGIC_CASES / "flops.lib")


def _cell(lib, name):
    lg = cell_logic(lib, name)
    arcs = derive(lg)
    return lg, arcs, plans_for_cell(lg, arcs)


@pytest.fixture(scope="module")
def cells(typ, madeup):
    out = {c: _cell(typ, c) for c in FOUR_FLOPS}
    out.update({c: _cell(madeup, c) for c in MADEUP})
    return out


ALL = FOUR_FLOPS + MADEUP


# ---------------------------------------------------------------- the replay


def groups(plan, ramp, load):
    """[(time, ramp of its transitions, [(pin, level after, param)])] in time order."""
    times, tstop = plan.times(ramp, load)
    out = []
    if plan.release_param:
        out.append((times[plan.release_param], RAMP_FAST,
                    [(plan.release_pin, 1 - plan.initial[plan.release_pin], plan.release_param)]))
    for s in plan.steps:
        ts = {times[tr.param] for tr in s.transitions}
        assert len(ts) == 1, "the transitions of one step start together"
        fast = {tr.fast for tr in s.transitions}
        assert len(fast) == 1
        out.append((ts.pop(), RAMP_FAST if fast.pop() else ramp,
                    [(tr.pin, tr.level, tr.param) for tr in s.transitions]))
    assert [g[0] for g in out] == sorted(g[0] for g in out)
    return out


def _with_state(ff, levels, s):
    return {**levels, ff.iq: s, ff.iqn: 1 - s}


def _eval_state_expr(fn, ff, levels, state):
    """fn evaluated with the inputs and the state; None if the state is unknown and matters."""
    if state is not None:
        return fn(_with_state(ff, levels, state))
    a, b = fn(_with_state(ff, levels, 0)), fn(_with_state(ff, levels, 1))
    return a if a == b else None


def _forced(ff, levels, state):
    def f(values):
        r = ff.forced(values)
        return None if r is None else r[ff.iq]
    return _eval_state_expr(f, ff, levels, state)


def replay(plan, lg, ramp=RAMP, load=LOAD):
    """{param: (levels before, levels after, state before, state after)} of every transition."""
    ff = lg.ff
    levels = dict(plan.initial)
    assert set(levels) == set(lg.inputs)
    state = _forced(ff, levels, None)
    rec = {}
    for _, _, trs in groups(plan, ramp, load):
        before, s_before = dict(levels), state
        for pin, lv, _ in trs:
            assert levels[pin] != lv, f"{pin} moves to the level it has"
            levels[pin] = lv
        if ff.clocked_on.evaluate(before) == 0 and ff.clocked_on.evaluate(levels) == 1:
            # the clock moves alone: no data pin changes with its edge
            assert [p for p, _, _ in trs] == [plan_clock(lg)]
            state = _eval_state_expr(ff.next_state.evaluate, ff, before, state)
        f = _forced(ff, levels, state)
        if f is not None:
            state = f
        for _, _, p in trs:
            rec[p] = (before, dict(levels), s_before, state)
    return rec


def plan_clock(lg):
    (clk,) = lg.ff.clocked_on.variables()
    return clk


def out_level(lg, plan, state):
    if state is None:
        return None
    return lg.pin(plan.pin).function.evaluate({lg.ff.iq: state, lg.ff.iqn: 1 - state})


# ---------------------------------------------------------------- tests on every flop


@pytest.mark.parametrize("name", ALL)
def test_one_plan_per_output_and_clock_condition(cells, name):
    lg, arcs, plans = cells[name]
    clock_arcs = [a for a in arcs if a.is_delay and a.timing_type in ("rising_edge", "falling_edge")
                  and not a.default_of]
    want = sorted((a.pin, a.when or "") for a in clock_arcs)
    got = sorted((p.pin, p.events[0].arc.when or "") for p in plans)
    assert got == want
    for p in plans:
        # the clock events of a plan all belong to one clock arc: the one of its condition
        keys = {e.arc.key for e in p.events if e.arc.timing_type in ("rising_edge", "falling_edge")}
        assert len(keys) == 1
        assert p.inverted == (str(lg.pin(p.pin).function) == lg.ff.iqn)


@pytest.mark.parametrize("name", ALL)
def test_every_simulated_edge_measured_once(cells, name):
    lg, arcs, plans = cells[name]
    # in every state of the logic in which the arc happens (Arc.states), each once
    got = [(e.arc.key, e.out_edge, e.state or tuple(e.arc.side_inputs)) for p in plans for e in p.events]
    want = [(a.key, e, tuple(sorted(st.items()))) for a in arcs if a.is_delay and not a.default_of
            for e in a.out_edges for st in a.states_of(e)]
    assert len(got) == len(set(got)), "an (arc, edge, state) measured twice"
    assert sorted(got, key=repr) == sorted(want, key=repr)
    # the unconditional arcs that stand for conditional ones are not simulated
    assert not any(e.arc.default_of for p in plans for e in p.events)


@pytest.mark.parametrize("name", ALL)
def test_events_follow_the_logic(cells, name):
    lg, arcs, plans = cells[name]
    for plan in plans:
        rec = replay(plan, lg)
        steps = {tr.param: s for s in plan.steps for tr in s.transitions}
        for ev in plan.events:
            where = f"{ev.arc.label} {ev.out_edge}"
            step = steps[ev.param]
            assert step.window == "measure", where
            assert len(step.transitions) == 1, f"{where}: another pin moves with the related pin"
            (tr,) = step.transitions
            before, after, s0, s1 = rec[ev.param]
            # the related pin moves in its related_edge direction
            assert tr.pin == ev.arc.related_pin, where
            assert ev.related_edge == ev.arc.related_edge, where
            assert (before[tr.pin], after[tr.pin]) == ((0, 1) if ev.related_edge == "rise" else (1, 0)), where
            assert not tr.fast, f"{where}: a measured transition must use the point's ramp"
            # the output edge follows from the logic
            o0, o1 = out_level(lg, plan, s0), out_level(lg, plan, s1)
            assert o0 is not None and o1 is not None, f"{where}: state unknown"
            assert o0 != o1, f"{where}: the output does not switch"
            assert ev.out_edge == ("rise" if o1 else "fall"), where
            assert ev.out_edge in ev.arc.out_edges, where
            if ev.arc.timing_type in ("clear", "preset"):
                drives = 0 if ev.arc.timing_type == "clear" else 1
                assert (o0, o1) == (1 - drives, drives), f"{where}: the state before is not the opposite"
            else:
                # a clock edge captures the data pin's value
                assert s1 == before[ev.arc.data_pin], where
            # the event's state (its side inputs) holds across the event
            for p, v in (ev.state or ev.arc.side_inputs):
                assert before[p] == v and after[p] == v, f"{where}: side input {p} is not {v}"


@pytest.mark.parametrize("name", ALL)
def test_output_still_in_prep_steps(cells, name):
    lg, _, plans = cells[name]
    for plan in plans:
        rec = replay(plan, lg)
        for s in plan.steps:
            if s.window == "prep":
                for tr in s.transitions:
                    _, _, s0, s1 = rec[tr.param]
                    assert out_level(lg, plan, s0) == out_level(lg, plan, s1), \
                        f"{plan.cell}/{plan.pin}: {tr.pin} -> {tr.level} switches the output in a prep step"
        # before the first measured event the state is known (initialised)
        first = plan.events[0].param
        assert rec[first][2] is not None


def _parse_sources(text):
    out = {}
    for line in text.splitlines():
        m = re.fullmatch(r"V_(\S+) (\S+) 0 PWL\((.*)\)", line)
        assert m, f"unparsed source line {line!r}"
        assert m[1] == m[2]
        toks = m[3].split()
        assert len(toks) % 2 == 0
        out[m[1]] = list(zip(toks[0::2], toks[1::2]))
    return out


@pytest.mark.parametrize("name", ALL)
def test_sources_alternate_and_increase(cells, name):
    lg, _, plans = cells[name]
    for plan in plans:
        srcs = _parse_sources(plan.sources())
        assert sorted(srcs) == sorted(plan.inputs) == sorted(lg.inputs)
        measured = {e.param for e in plan.events}
        times, _ = plan.times(RAMP, LOAD)
        # the plan's own transitions of each pin, in time order
        moves = {p: [] for p in plan.inputs}
        for _, _, trs in groups(plan, RAMP, LOAD):
            for pin, lv, param in trs:
                moves[pin].append((param, lv))
        for pin, pairs in srcs.items():
            where = f"{plan.cell}/{plan.pin} V_{pin}"
            lvl = {"0": 0, "{vdd}": 1}
            assert pairs[0][0] == "0" and pairs[0][1] in lvl, where
            level = lvl[pairs[0][1]]
            assert level == plan.initial[pin], where
            t_prev = 0.0
            seen = []
            for (ta, la), (tb, lb) in zip(pairs[1::2], pairs[2::2]):
                ma = re.fullmatch(r"\{(t\d+)\}", ta)
                mb = re.fullmatch(r"\{(t\d+)\+(ramp|rampf)\}", tb)
                assert ma and mb and ma[1] == mb[1], (where, ta, tb)
                p = ma[1]
                assert lvl[la] == level and lvl[lb] == 1 - level, f"{where}: levels do not alternate at {p}"
                assert mb[2] == ("ramp" if p in measured else "rampf"), f"{where}: ramp of {p}"
                r = RAMP if mb[2] == "ramp" else RAMP_FAST
                assert t_prev < times[p] < times[p] + r, f"{where}: time does not increase at {p}"
                t_prev = times[p] + r
                level = 1 - level
                seen.append((p, level))
            assert seen == moves[pin], where


@pytest.mark.parametrize("name", ALL)
def test_params_unique_and_times_increase(cells, name):
    _, _, plans = cells[name]
    for plan in plans:
        ps = plan.params
        assert len(ps) == len(set(ps))
        assert ps == [f"t{k}" for k in range(0 if plan.release_param else 1, len(ps) + (0 if plan.release_param else 1))]
        for ramp, load in ((10e-12, 0.0), (RAMP, LOAD), (2e-9, 300e-15)):
            times, tstop = plan.times(ramp, load)
            assert set(times) == set(ps)
            seq = [times[p] for p in ps] + [tstop]
            assert all(a <= b for a, b in zip(seq, seq[1:])), (plan.pin, ramp, load, seq)
            # the transitions of one step start together; the steps follow one another
            starts = []
            for st in plan.steps:
                assert len({times[t.param] for t in st.transitions}) == 1, st
                starts.append(times[st.transitions[0].param])
            starts.append(tstop)
            assert all(a < b for a, b in zip(starts, starts[1:])), (plan.pin, ramp, load, starts)
            if plan.release_param:
                assert times[plan.release_param] == T_RELEASE
            # every step's ramp ends before the next step starts
            g = groups(plan, ramp, load)
            for (t0, r, _), (t1, _, _) in zip(g, g[1:]):
                assert t0 + r < t1
            assert g[-1][0] + g[-1][1] < tstop


def _windows(plan, ramp, load):
    """Length of each step's window (s), from plan.times."""
    times, tstop = plan.times(ramp, load)
    starts = [times[s.transitions[0].param] for s in plan.steps] + [tstop]
    return [(s.window, b - a) for s, a, b in zip(plan.steps, starts, starts[1:])]


@pytest.mark.parametrize("name", ("sg13g2_dfrbp_1", "sg13g2_sdfbbp_1", "madeup_dffn_1"))
def test_windows_grow_with_load_and_ramp(cells, name):
    _, _, plans = cells[name]
    for plan in plans:
        assert plan.times(RAMP, LOAD)[0].get(plan.steps[0].transitions[0].param) == T_FIRST
        base = _windows(plan, 50e-12, 5e-15)
        more_load = _windows(plan, 50e-12, 80e-15)
        more_ramp = _windows(plan, 400e-12, 5e-15)
        for (w, a), (_, b), (_, c) in zip(base, more_load, more_ramp):
            if w == "measure":
                assert b > a and c > a
                assert a == pytest.approx(50e-12 + SETTLE_BASE + SETTLE_PER_F * 5e-15, rel=1e-12)
                assert b == pytest.approx(50e-12 + SETTLE_BASE + SETTLE_PER_F * 80e-15, rel=1e-12)
                assert c == pytest.approx(400e-12 + SETTLE_BASE + SETTLE_PER_F * 5e-15, rel=1e-12)
            elif w == "settle":
                assert b > a and c == pytest.approx(a, rel=1e-12)
                assert a == pytest.approx(RAMP_FAST + SETTLE_BASE + SETTLE_PER_F * 5e-15, rel=1e-12)
            else:
                assert w == "prep"
                for x in (a, b, c):
                    assert x == pytest.approx(RAMP_FAST + PREP_GAP, rel=1e-9)
        assert plan.times(50e-12, 80e-15)[1] > plan.times(50e-12, 5e-15)[1]
        assert plan.times(400e-12, 5e-15)[1] > plan.times(50e-12, 5e-15)[1]


# ---------------------------------------------------------------- bad inputs


def _dfrbp(cells):
    lg, arcs, _ = cells["sg13g2_dfrbp_1"]
    get = {(a.pin, a.related_pin): a for a in arcs if a.is_delay}
    return lg, get


def test_build_good_call_for_reference(cells):
    # the call the bad ones below vary: it builds
    lg, get = _dfrbp(cells)
    p = build(get[("Q", "CLK")], [get[("Q", "RESET_B")]], list(lg.inputs), False, 0, ("RESET_B", 0, 0))
    # the clear in each of its four states (clock at either level, next_state at either value)
    assert [e.out_edge for e in p.events] == ["rise", "fall", "fall", "fall", "fall", "fall"]
    assert [dict(e.state) for e in p.events[2:]] == [{"CLK": 0, "D": 0}, {"CLK": 0, "D": 1},
                                                     {"CLK": 1, "D": 0}, {"CLK": 1, "D": 1}]


def test_build_refuses_non_clock_arc_as_clock_arc(cells):
    lg, get = _dfrbp(cells)
    with pytest.raises(PlanError, match="not a clock arc"):
        build(get[("Q", "RESET_B")], [], list(lg.inputs), False, 0, ("RESET_B", 0, 0))
    # a clock arc without its data pin
    with pytest.raises(PlanError, match="not a clock arc"):
        build(replace(get[("Q", "CLK")], data_pin=None), [], list(lg.inputs), False, 0, ("RESET_B", 0, 0))


def test_build_refuses_missing_side_level(cells):
    lg, get = _dfrbp(cells)
    with pytest.raises(PlanError, match="no side-input level for RESET_B"):
        build(replace(get[("Q", "CLK")], side_inputs=()), [], list(lg.inputs), False, 0, ("RESET_B", 0, 0))


def test_build_refuses_async_arc_of_another_pin(cells):
    lg, get = _dfrbp(cells)
    with pytest.raises(PlanError, match="not an asynchronous arc of Q"):
        build(get[("Q", "CLK")], [get[("Q_N", "RESET_B")]], list(lg.inputs), False, 0, ("RESET_B", 0, 0))
    # a clock arc given as an asynchronous arc
    with pytest.raises(PlanError, match="not an asynchronous arc of Q"):
        build(get[("Q", "CLK")], [get[("Q", "CLK")]], list(lg.inputs), False, 0, ("RESET_B", 0, 0))


def test_build_refuses_clock_idle_against_edge(cells):
    lg, get = _dfrbp(cells)
    with pytest.raises(PlanError, match="disagree"):
        build(get[("Q", "CLK")], [], list(lg.inputs), False, 1, ("RESET_B", 0, 0))


def test_build_refuses_bad_initialisation(cells):
    lg, get = _dfrbp(cells)
    for init in (("CLK", 0, 0), ("D", 0, 0), ("RESET_B", 0, 2), ("RESET_B", 3, 0)):
        with pytest.raises(PlanError, match="cannot initialise"):
            build(get[("Q", "CLK")], [], list(lg.inputs), False, 0, init)


def test_build_refuses_async_arc_without_edge(cells):
    lg, get = _dfrbp(cells)
    with pytest.raises(PlanError, match="no related edge"):
        build(get[("Q", "CLK")], [replace(get[("Q", "RESET_B")], related_edge=None)], list(lg.inputs),
              False, 0, ("RESET_B", 0, 0))


def test_plans_for_cell_sends_a_latch_to_the_level_planner(madeup):
    from etwave.derive import derive
    lg = cell_logic(madeup, "madeup_dlat_1")
    (plan,) = plans_for_cell(lg, derive(lg))
    assert [e.arc.timing_type for e in plan.events] == ["combinational"] * 2 + ["rising_edge"] * 2


def test_plans_for_cell_refuses_unmeasured_arcs(cells):
    lg, arcs, _ = cells["sg13g2_dfrbp_1"]
    # an output with only a clear arc (its clock arc removed)
    no_clock = [a for a in arcs if not (a.pin == "Q" and a.related_pin == "CLK")]
    with pytest.raises(PlanError, match="Q: arcs no plan measures: no clock arc"):
        plans_for_cell(lg, no_clock)
    # a delay arc of a kind no plan measures
    extra = arcs + [replace(arcs[0], related_pin="D", timing_type="combinational")]
    with pytest.raises(PlanError, match="arcs no plan measures"):
        plans_for_cell(lg, extra)

"""Tests of the level-sensitive cells' logic (etwave.logic: statetable, stable_state,
output_value), their arcs (etwave.derive.derive_level) and their stimulus plans
(etwave.stimulus.plans_for_level_cell).

The shipped latches' and clock gates' derived arc keys are compared with the shipped typ
library's (read at run time).  The latch arcs' stimulus is checked with Yosys's own
evaluation of the latch groups (tests/yosys_logic.py), not with our evaluator; Yosys cannot
read a statetable without -lib (tests/test_logic.py shows it), so the clock gate's
statetable is checked against the transistor netlist at DC instead
(tests/test_statetable_dc.py).
"""
from __future__ import annotations

import re
from pathlib import Path

import pytest

from etwave import kit
from etwave.arcs import CONSTRAINT_TYPES, DELAY_TYPES
from etwave.derive import DeriveError, derive
from etwave.liberty import parse_file, subset, write_file
from etwave.logic import (LogicError, cell_logic, output_value, parse_statetable, stable_state,
                          state_space, statetable_next)
from etwave.stimulus import PlanError, plans_for_cell, plans_for_level_cell
from yosys_logic import oracle

CASES = Path(__file__).parent / "cases" / "logic"
TYP = "sg13g2_stdcell_typ_1p20V_25C"
LEVEL = ("sg13g2_dlhq_1", "sg13g2_dllrq_1", "sg13g2_slgcp_1")
GATE_TABLE = "L L L : - : L, L L H : - : H, L H L : - : H, L H H : - : H, H - - : - : N"


@pytest.fixture(scope="module")
def typ():
    return parse_file(kit.liberty(TYP))


@pytest.fixture(scope="module")
def cases():
    return parse_file(CASES / "statetables.lib")


# ---------------------------------------------------------------------------- the statetable itself
def test_parse_statetable_rows_and_names():
    st = parse_statetable("CLK GATE SCE", "int_GATE", GATE_TABLE)
    assert st.inputs == ("CLK", "GATE", "SCE") and st.nodes == ("int_GATE",)
    assert len(st.rows) == 5
    assert st.rows[0].inputs == ("L", "L", "L") and st.rows[0].current == ("-",) and st.rows[0].next == ("L",)
    assert st.rows[4].text == "H - - : - : N"


def test_continuation_lines_are_read():
    st = parse_statetable("A", "q", "L : - : L,\\\n   H : - : H")
    assert [r.next for r in st.rows] == [("L",), ("H",)]


def test_statetable_next_every_point():
    st = parse_statetable("CLK GATE SCE", "int_GATE", GATE_TABLE)
    for clk in (0, 1):
        for g in (0, 1):
            for s in (0, 1):
                for cur in (0, 1):
                    got = statetable_next(st, {"CLK": clk, "GATE": g, "SCE": s}, {"int_GATE": cur})
                    want = cur if clk else (g | s)
                    assert got == {"int_GATE": want}, (clk, g, s, cur)


def test_statetable_next_x_and_gap():
    st = parse_statetable("A", "q", "H : - : X, L : H : L")
    assert statetable_next(st, {"A": 1}, {"q": 0}) == {"q": None}
    assert statetable_next(st, {"A": 0}, {"q": 1}) == {"q": 0}
    with pytest.raises(LogicError, match="no row covers inputs {'A': 0} with current {'q': 0}"):
        statetable_next(st, {"A": 0}, {"q": 0})
    with pytest.raises(LogicError, match="no 0/1 value for 'A'"):
        statetable_next(st, {"A": 2}, {"q": 0})
    with pytest.raises(LogicError, match="no 0/1 value for 'q'"):
        statetable_next(st, {"A": 1}, {})


@pytest.mark.parametrize("inputs,nodes,table,msg", [
    ("A B", "q", "L L : - : Z", r"next value\(s\) \['Z'\] are not modelled"),
    ("A B", "q", "L/H L : - : L", r"input value\(s\) \['L/H'\] are not modelled"),
    ("A B", "q", "L L : N : L", r"current value\(s\) \['N'\] are not modelled"),
    ("A B", "q", "L : - : L", "1 input values for 2 names"),
    ("A B", "q", "L L : - - : L", "2 current values for 1 names"),
    ("A B", "q", "L L : - : L : H", "needs 'inputs : current : next'"),
    ("A B", "q", "L L : - : L,", "row 2 is empty"),
    ("A A", "q", "L L : - : L", "input names given twice: A"),
    ("A B", "A", "L L : - : L", "A are both input and internal node"),
    ("", "q", ": - : L", "needs input and internal node names"),
    ("A", "q", "L : - : L, - : - : H", "both match {'A': 0}"),
])
def test_parse_statetable_errors(inputs, nodes, table, msg):
    with pytest.raises(LogicError, match=msg):
        parse_statetable(inputs, nodes, table, "cell nokit_x statetable")


BAD_CELLS = {
    "bad_st_symbol": r"input value\(s\) \['R'\] are not modelled",
    "bad_st_count": "3 input values for 2 names",
    "bad_st_overlap": "both match",
    "bad_st_no_colon": "needs 'inputs : current : next'",
    "bad_st_empty_row": "row 2 is empty",
    "bad_st_no_table": "statetable without a table",
    "bad_st_node_undeclared": "are not the pins' internal_node values",
    "bad_st_unknown_input": "statetable inputs EX are neither input pins nor internal nodes",
    "bad_st_function_unknown": "state_function 'CK&iz' uses iz",
    "bad_st_and_latch": "both a statetable and a group latch",
    "bad_st_role_value": "clock_gate_clock_pin is 'maybe'",
}


def test_bad_cases_all_listed(cases):
    names = {c.name for c in cases.cells() if c.name.startswith("bad_")}
    assert names == set(BAD_CELLS)


@pytest.mark.parametrize("cell,msg", sorted(BAD_CELLS.items()))
def test_bad_statetable_cells_raise(cases, cell, msg):
    with pytest.raises(LogicError) as e:
        cell_logic(cases, cell)
    assert re.search(msg, str(e.value)) and f"cell {cell}" in str(e.value), str(e.value)


@pytest.mark.parametrize("cell,msg", [("odd_st_oscillates", "does not settle"),
                                      ("odd_st_unknown", r"unknown \(X\)"),
                                      ("odd_st_gap", "no row covers")])
def test_cells_whose_state_is_undecided_are_not_derived(cases, cell, msg):
    lg = cell_logic(cases, cell)          # read: the rows themselves are well formed
    with pytest.raises(DeriveError, match=msg):
        derive(lg)


def test_shipped_clock_gates_read(typ):
    for name in ("sg13g2_slgcp_1", "sg13g2_lgcp_1"):
        c = cell_logic(typ, name)
        assert c.statetable is not None and c.ff is None and c.latch is None
        assert c.state_vars == ("int_GATE",)
        assert str(c.pin("GCLK").state_function) == "CLK&int_GATE"
        assert c.role("clock_gate_clock_pin") == ("CLK",) and c.role("clock_gate_enable_pin") == ("GATE",)
        assert c.role("clock_gate_out_pin") == ("GCLK",)
    assert cell_logic(typ, "sg13g2_slgcp_1").role("clock_gate_test_pin") == ("SCE",)
    with pytest.raises(LogicError, match="unknown pin role"):
        cell_logic(typ, "sg13g2_slgcp_1").role("clock")


# ---------------------------------------------------------------------------- settling and outputs
def test_stable_state_of_the_clock_gate(typ):
    c = cell_logic(typ, "sg13g2_slgcp_1")
    for clk in (0, 1):
        for g in (0, 1):
            for s in (0, 1):
                for cur in (0, 1):
                    st = stable_state(c, {"CLK": clk, "GATE": g, "SCE": s}, {"int_GATE": cur})
                    want = cur if clk else (g | s)
                    assert st == {"int_GATE": want}
                    assert output_value(c, "GCLK", {"CLK": clk, "GATE": g, "SCE": s}, st) == clk & want


def test_stable_state_of_a_latch_with_clear(typ):
    c = cell_logic(typ, "sg13g2_dllrq_1")
    assert state_space(c) == [{"IQ": 0, "IQN": 1}, {"IQ": 1, "IQN": 0}]
    q0, q1 = state_space(c)
    assert stable_state(c, {"D": 1, "GATE_N": 0, "RESET_B": 1}, q0) == q1       # open: follows D
    assert stable_state(c, {"D": 0, "GATE_N": 1, "RESET_B": 1}, q1) == q1       # closed: holds
    assert stable_state(c, {"D": 1, "GATE_N": 0, "RESET_B": 0}, q1) == q0       # clear wins
    assert output_value(c, "Q", {"D": 0, "GATE_N": 1, "RESET_B": 1}, q1) == 1


def test_state_space_of_a_flop_is_refused(typ):
    with pytest.raises(LogicError, match="neither a latch group nor a statetable"):
        state_space(cell_logic(typ, "sg13g2_dfrbp_1"))


# ---------------------------------------------------------------------------- arcs against the shipped file
def keys(lib, cell):
    delay, cons = set(), set()
    for t in cell_logic(lib, cell).timing:
        tt = t.timing_type or "combinational"        # Liberty's default timing_type
        if tt in DELAY_TYPES:
            delay.add((t.related_pin, t.pin, tt, t.timing_sense, t.when))
        elif tt in CONSTRAINT_TYPES:
            cons.add((t.related_pin, t.pin, tt, t.when))
        else:
            raise AssertionError(f"{cell}: timing type {tt!r}")
    return delay, cons


# A kit finding: the shipped sg13g2_dlhr_1 and sg13g2_dlhrq_1 (latches with an active-low
# clear, not cells of the specification) declare no RESET_B release arc through the open
# latch, which sg13g2_dllrq_1 declares and the logic of all three gives.
RELEASE_ARCS_NOT_SHIPPED = {
    "sg13g2_dlhr_1": {("RESET_B", "Q", "preset", "positive_unate", None),
                      ("RESET_B", "Q_N", "clear", "negative_unate", None)},
    "sg13g2_dlhrq_1": {("RESET_B", "Q", "preset", "positive_unate", None)},
}


@pytest.mark.parametrize("cell", LEVEL + ("sg13g2_lgcp_1", "sg13g2_dlhr_1", "sg13g2_dlhrq_1",
                                          "sg13g2_dlygate4sd1_1"))
def test_derived_keys_equal_shipped(typ, cell):
    if cell == "sg13g2_dlygate4sd1_1":      # combinational cells are refused, not guessed
        with pytest.raises(DeriveError, match="no ff, latch or statetable group"):
            derive(cell_logic(typ, cell))
        return
    arcs = derive(cell_logic(typ, cell))
    d = {(a.related_pin, a.pin, a.timing_type, a.timing_sense, a.when) for a in arcs if a.is_delay}
    c = {(a.related_pin, a.pin, a.timing_type, a.when) for a in arcs if not a.is_delay}
    sd, sc = keys(typ, cell)
    assert sd and (d - sd, sd - d) == (RELEASE_ARCS_NOT_SHIPPED.get(cell, set()), set())
    assert sc and c == sc, (c - sc, sc - c)


def test_level_arcs_of_the_three_cells(typ):
    got = {}
    for cell in LEVEL:
        for a in derive(cell_logic(typ, cell)):
            if a.is_delay:
                got[a.label] = (a.timing_sense, a.related_edge, a.out_edges, a.data_pin, a.side_inputs)
    assert got == {
        "sg13g2_dlhq_1 D->Q combinational": ("positive_unate", None, ("rise", "fall"), None, (("GATE", 1),)),
        "sg13g2_dlhq_1 GATE->Q rising_edge": ("non_unate", "rise", ("rise", "fall"), "D", ()),
        "sg13g2_dllrq_1 D->Q combinational": ("positive_unate", None, ("rise", "fall"), None,
                                              (("GATE_N", 0), ("RESET_B", 1))),
        "sg13g2_dllrq_1 GATE_N->Q falling_edge": ("non_unate", "fall", ("rise", "fall"), "D", (("RESET_B", 1),)),
        # the clear with the latch closed (holding 1); the preset: RESET_B released into an
        # open latch with D high
        "sg13g2_dllrq_1 RESET_B->Q clear": ("positive_unate", "fall", ("fall",), None, (("D", 0), ("GATE_N", 1))),
        "sg13g2_dllrq_1 RESET_B->Q preset": ("positive_unate", "rise", ("rise",), None, (("D", 1), ("GATE_N", 0))),
        # the test pin SCE held at 0, its functional level; GATE enables
        "sg13g2_slgcp_1 CLK->GCLK combinational": ("positive_unate", None, ("rise", "fall"), None,
                                                   (("GATE", 1), ("SCE", 0))),
    }


def test_madeup_level_cells(cases):
    got = {a.label: (a.timing_sense, a.related_edge, a.out_edges, a.data_pin, a.side_inputs)
           for n in ("good_gate_neg", "good_latch_preset") for a in derive(cell_logic(cases, n))}
    assert got["good_gate_neg CK->GCK combinational"] == ("negative_unate", None, ("rise", "fall"), None, (("EN", 1),))
    assert got["good_gate_neg CK->EN setup_falling"][0] is None
    assert got["good_latch_preset D->Q combinational"][0] == "negative_unate"
    assert got["good_latch_preset P->Q preset"] == ("positive_unate", "rise", ("rise",), None, (("D", 0), ("G", 0)))
    assert got["good_latch_preset P->Q clear"] == ("positive_unate", "fall", ("fall",), None, (("D", 1), ("G", 1)))
    assert "good_latch_preset G->P recovery_falling" in got


# ---------------------------------------------------------------------------- latch stimulus by Yosys
@pytest.fixture(scope="module")
def yosys_latches(typ, tmp_path_factory):
    wd = tmp_path_factory.mktemp("yosys_latch")
    names = ["sg13g2_dlhq_1", "sg13g2_dllrq_1"]
    lib = wd / "latches.lib"
    write_file(subset(typ, names), lib)
    return oracle(lib, names, wd)


def yosys_settle(yc, values: dict, q: int) -> int:
    """The latch state Yosys's model gives with inputs `values` held, from IQ = q:
    forced by clear/preset, else D while the enable is active, else q."""
    v = {**values, "IQ": q, "IQN": 1 - q}
    f = yc.forced(v, "IQ")
    if f is not None:
        return f
    return yc.next_state(v, "IQ") if yc.clock(v, "IQ") == 1 else q


def yosys_check(arc, yc) -> list[str]:
    """What Yosys's evaluation says is wrong with a latch arc's stimulus: under the side
    inputs, toggling the related pin (after its level before the edge) must give each
    output edge from some state and data value, and never another edge."""
    side = dict(arc.side_inputs)
    others = sorted(set(yc.inputs) - {arc.related_pin} - ({arc.data_pin} if arc.data_pin else set()))
    if sorted(side) != others:
        return [f"side inputs {sorted(side)} are not {others}"]
    seen = set()
    befores = (0, 1) if arc.related_edge is None else ((0,) if arc.related_edge == "rise" else (1,))
    for b in befores:
        for d in ((0, 1) if arc.data_pin else (None,)):
            for q in (0, 1):
                v0 = {**side, arc.related_pin: b, **({arc.data_pin: d} if arc.data_pin else {})}
                s0 = yosys_settle(yc, v0, q)
                if s0 != q:
                    continue                       # not a resting configuration
                v1 = {**v0, arc.related_pin: 1 - b}
                s1 = yosys_settle(yc, v1, s0)
                o0 = yc.output({**v0, "IQ": s0, "IQN": 1 - s0}, arc.pin)
                o1 = yc.output({**v1, "IQ": s1, "IQN": 1 - s1}, arc.pin)
                if o0 != o1:
                    seen.add(("rise" if b == 0 else "fall", "rise" if o1 else "fall"))
    outs = {o for _, o in seen}
    bad = []
    if outs != set(arc.out_edges):
        bad.append(f"Yosys gives output edges {sorted(outs)}, arc says {arc.out_edges}")
    rel = {r for r, _ in seen}
    same = {p for p in seen if p[0] == p[1]}
    if arc.timing_type == "combinational":
        sense = "positive_unate" if same == seen else "negative_unate" if not same else "non_unate"
        if rel != {"rise", "fall"} or sense != arc.timing_sense:
            bad.append(f"Yosys: edges {sorted(seen)}, arc {arc.timing_type}/{arc.timing_sense}")
    elif arc.timing_type in ("rising_edge", "falling_edge"):
        want = "rise" if arc.timing_type == "rising_edge" else "fall"
        if rel != {want} or arc.timing_sense != "non_unate":
            bad.append(f"Yosys: edges {sorted(seen)}, arc {arc.timing_type}/{arc.timing_sense}")
    else:
        want = "clear" if outs == {"fall"} else "preset"
        sense = "positive_unate" if same == seen else "negative_unate"
        if arc.timing_type != want or arc.timing_sense != sense:
            bad.append(f"Yosys: edges {sorted(seen)}, arc {arc.timing_type}/{arc.timing_sense}")
    return bad


def test_latch_stimulus_by_yosys(typ, yosys_latches):
    n = 0
    for cell in ("sg13g2_dlhq_1", "sg13g2_dllrq_1"):
        for a in derive(cell_logic(typ, cell)):
            if a.is_delay:
                assert yosys_check(a, yosys_latches[cell]) == [], a.label
                n += 1
    assert n == 6


def test_yosys_latch_check_catches_wrong_fields(typ, yosys_latches):
    import dataclasses
    arcs = {a.label: a for a in derive(cell_logic(typ, "sg13g2_dllrq_1"))}
    yc = yosys_latches["sg13g2_dllrq_1"]
    dq = arcs["sg13g2_dllrq_1 D->Q combinational"]
    en = arcs["sg13g2_dllrq_1 GATE_N->Q falling_edge"]
    clr = arcs["sg13g2_dllrq_1 RESET_B->Q clear"]
    pre = arcs["sg13g2_dllrq_1 RESET_B->Q preset"]
    wrong = [
        dataclasses.replace(dq, timing_sense="negative_unate"),
        dataclasses.replace(dq, side_inputs=(("GATE_N", 1), ("RESET_B", 1))),    # latch closed
        dataclasses.replace(dq, side_inputs=(("GATE_N", 0), ("RESET_B", 0))),    # clear active
        dataclasses.replace(en, timing_type="rising_edge", related_edge="rise"),
        dataclasses.replace(en, side_inputs=(("RESET_B", 0),)),
        dataclasses.replace(clr, timing_type="preset"),
        dataclasses.replace(clr, side_inputs=(("D", 0), ("GATE_N", 0))),         # open latch, D=0: no edge
        dataclasses.replace(pre, side_inputs=(("D", 0), ("GATE_N", 0))),         # D low: Q stays low
        dataclasses.replace(pre, timing_sense="negative_unate"),
    ]
    for w in wrong:
        assert yosys_check(w, yc), w


# ---------------------------------------------------------------------------- stimulus plans
def plan_check(lg, plan):
    """Replay a plan with the cell's logic: the output before and after each measured
    step, and the pins moved at once."""
    levels = dict(plan.initial)
    ends = {tuple(sorted(stable_state(lg, levels, s).items())) for s in state_space(lg)}
    assert len(ends) == 1, "the start levels do not decide the state"
    state = dict(ends.pop())
    ev = {e.param: e for e in plan.events}
    seen = []
    for step in plan.steps:
        assert len(step.transitions) == 1, "two pins move in one step"
        (t,) = step.transitions
        before = output_value(lg, plan.pin, levels, state)
        levels = {**levels, t.pin: t.level}
        state = stable_state(lg, levels, state)
        after = output_value(lg, plan.pin, levels, state)
        if step.window == "measure":
            e = ev[t.param]
            assert t.pin == e.arc.related_pin and not t.fast
            assert (before, after) == ((0, 1) if e.out_edge == "rise" else (1, 0)), e.arc.label
            if e.arc.timing_type == "combinational" or e.arc.timing_type in ("clear", "preset"):
                # the event's state (its side inputs) holds during the event
                assert all(levels[p] == v for p, v in e.state), e.arc.label
            assert dict(e.state) in e.arc.states_of(e.out_edge), e.arc.label
            seen.append((e.arc.label, e.out_edge, e.state))
        else:
            assert t.fast and t.param not in ev
            assert (step.window == "settle") == (before != after)
    return seen


@pytest.mark.parametrize("cell", LEVEL)
def test_plans_measure_every_edge_of_every_arc_once(typ, cell):
    lg = cell_logic(typ, cell)
    arcs = derive(lg)
    plans = plans_for_cell(lg, arcs)
    assert len(plans) == 1
    seen = plan_check(lg, plans[0])
    want = [(a.label, e, tuple(sorted(st.items()))) for a in arcs if a.is_delay for e in a.out_edges
            for st in a.states_of(e)]
    assert seen == want


def test_latch_d_to_q_is_measured_with_the_latch_held_open(typ):
    lg = cell_logic(typ, "sg13g2_dlhq_1")
    (plan,) = plans_for_cell(lg, derive(lg))
    # D moves twice with GATE at 1 the whole time, and GATE does not move between them
    steps = [(s.transitions[0].pin, s.transitions[0].level, s.window) for s in plan.steps]
    assert plan.initial == {"D": 0, "GATE": 1}
    assert steps[:2] == [("D", 1, "measure"), ("D", 0, "measure")]
    assert steps[2:5] == [("GATE", 0, "prep"), ("D", 1, "prep"), ("GATE", 1, "measure")]


def test_plan_of_a_madeup_cell_and_refusals(cases, typ):
    for n in ("good_gate_neg", "good_latch_preset"):
        lg = cell_logic(cases, n)
        arcs = derive(lg)
        (plan,) = plans_for_cell(lg, arcs)
        assert plan_check(lg, plan) == [(a.label, e, tuple(sorted(st.items()))) for a in arcs if a.is_delay
                                        for e in a.out_edges for st in a.states_of(e)]
    import dataclasses
    lg = cell_logic(typ, "sg13g2_dlhq_1")
    arcs = derive(lg)
    dq = arcs[0]
    with pytest.raises(PlanError, match="does not give Q|no sequence"):
        plans_for_level_cell(lg, [dataclasses.replace(dq, side_inputs=(("GATE", 0),), states=())])
    with pytest.raises(PlanError, match="does not give Q|no sequence"):
        # one state of Arc.states that the logic does not allow (the latch closed)
        plans_for_level_cell(lg, [dataclasses.replace(dq, states=dq.states + (("rise", (("GATE", 0),)),))])
    with pytest.raises(PlanError, match="standing for conditional ones"):
        plans_for_level_cell(lg, [dataclasses.replace(dq, default_of=("GATE",))])

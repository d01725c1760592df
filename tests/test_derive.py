"""Tests of etwave.derive: timing arcs derived from a flip-flop's logic (latches and clock
gates: tests/test_statetable.py).

1. For sg13g2_dfrbp_1, sg13g2_dfrbpq_2, sg13g2_sdfrbpq_1 and sg13g2_sdfbbp_1 the
   derived keys equal the keys the shipped typ library declares (read from the
   shipped file at run time): (related_pin, pin, timing_type, timing_sense, when)
   of the delay arcs and (related_pin, pin, timing_type, when) of the constraint
   arcs.  The shipped sg13g2_sdfbbp_1 declares CLK->Q and CLK->Q_N with when "SCE"
   and unconditionally but not with when "!SCE" (sg13g2_sdfrbpq_1 declares all
   three); the derivation follows one rule for every cell, so that cell's delay
   test is an expected failure naming the difference, and a second test checks
   that the difference is exactly those two keys.
2. The stimulus of every delay arc (side inputs, data pin, related edge, output
   edge) is checked against Yosys's evaluation of the same cell (tests/yosys_logic.py),
   not against our own expression evaluator.
3. Made-up cells in tests/cases/logic/flops.lib: a falling-edge clock, a preset-only
   flop, an active-high clear, an enable flop, a flop whose clear wins over preset,
   and cells that derive must refuse.
"""
from __future__ import annotations

import re
from pathlib import Path

import pytest

from etwave import kit
from etwave.arcs import CONSTRAINT_TYPES, DELAY_TYPES, Arc
from etwave.derive import DeriveError, derive
from etwave.liberty import parse_file, subset, write_file
from etwave.logic import LogicError, cell_logic
from yosys_logic import oracle

CASES = Path(__file__).parent / "cases" / "logic"
TYP = "sg13g2_stdcell_typ_1p20V_25C"
FOUR_FLOPS = ("sg13g2_dfrbp_1", "sg13g2_dfrbpq_2", "sg13g2_sdfrbpq_1", "sg13g2_sdfbbp_1")
MADEUP_OK = ("madeup_dffn_1", "madeup_dffs_1", "madeup_dffr_1", "madeup_dffe_1", "madeup_dfrs_1")

# The one known difference between the derived and the shipped delay arcs (a kit
# finding): the shipped sg13g2_sdfbbp_1 has no CLK->Q / CLK->Q_N arc with when "!SCE".
SDFBBP_MISSING = {("CLK", "Q", "rising_edge", "non_unate", "!SCE"),
                  ("CLK", "Q_N", "rising_edge", "non_unate", "!SCE")}


@pytest.fixture(scope="module")
def typ():
    return parse_file(kit.liberty(TYP))


@pytest.fixture(scope="module")
def madeup():
    return parse_file(CASES / "flops.lib")


def shipped_keys(lib, cell: str) -> tuple[set, set]:
    """(delay keys, constraint keys) the shipped cell declares; a timing_type that is
    neither (or missing) fails."""
    delay, cons = set(), set()
    for t in cell_logic(lib, cell).timing:
        if t.timing_type in DELAY_TYPES:
            delay.add((t.related_pin, t.pin, t.timing_type, t.timing_sense, t.when))
        elif t.timing_type in CONSTRAINT_TYPES:
            cons.add((t.related_pin, t.pin, t.timing_type, t.when))
        else:
            raise AssertionError(f"{cell}: timing type {t.timing_type!r} of {t.related_pin}->{t.pin} "
                                 f"is neither a delay nor a constraint type")
    return delay, cons


def derived_keys(arcs: list[Arc]) -> tuple[set, set]:
    delay = {(a.related_pin, a.pin, a.timing_type, a.timing_sense, a.when) for a in arcs if a.is_delay}
    cons = {(a.related_pin, a.pin, a.timing_type, a.when) for a in arcs if not a.is_delay}
    return delay, cons


def key_diff(derived: set, shipped: set) -> tuple[set, set]:
    """(derived but not shipped, shipped but not derived)."""
    return derived - shipped, shipped - derived


# ---------------------------------------------------------------------------- against the shipped file


DELAY_PARAMS = [pytest.param(c, marks=pytest.mark.xfail(
    strict=True, reason="kit finding: the shipped sg13g2_sdfbbp_1 declares CLK->Q and CLK->Q_N "
                        "with when SCE and unconditionally but not with when !SCE; derived: all three"))
    if c == "sg13g2_sdfbbp_1" else c for c in FOUR_FLOPS]


@pytest.mark.parametrize("cell", DELAY_PARAMS)
def test_delay_arcs_equal_shipped(typ, cell):
    derived, _ = derived_keys(derive(cell_logic(typ, cell)))
    shipped, _ = shipped_keys(typ, cell)
    assert shipped and derived == shipped, key_diff(derived, shipped)


def test_sdfbbp_differs_from_shipped_by_exactly_the_not_sce_arcs(typ):
    derived, _ = derived_keys(derive(cell_logic(typ, "sg13g2_sdfbbp_1")))
    shipped, _ = shipped_keys(typ, "sg13g2_sdfbbp_1")
    assert key_diff(derived, shipped) == (SDFBBP_MISSING, set())


@pytest.mark.parametrize("cell", FOUR_FLOPS)
def test_constraint_arcs_equal_shipped(typ, cell):
    _, derived = derived_keys(derive(cell_logic(typ, cell)))
    _, shipped = shipped_keys(typ, cell)
    assert shipped and derived == shipped, key_diff(derived, shipped)


@pytest.mark.parametrize("cell", FOUR_FLOPS)
def test_sdf_cond_equals_shipped_where_declared(typ, cell):
    arcs = {a.key: a for a in derive(cell_logic(typ, cell))}
    seen = 0
    for t in cell_logic(typ, cell).timing:
        if t.when is not None and t.timing_type in DELAY_TYPES:
            assert arcs[t.key].sdf_cond == t.sdf_cond, t
            seen += 1
    assert seen == {"sg13g2_sdfrbpq_1": 2, "sg13g2_sdfbbp_1": 2}.get(cell, 0)


def test_key_comparison_catches_a_changed_set(typ):
    """The comparison used above fails when the shipped set loses or gains one key."""
    derived, _ = derived_keys(derive(cell_logic(typ, "sg13g2_dfrbp_1")))
    shipped, _ = shipped_keys(typ, "sg13g2_dfrbp_1")
    assert key_diff(derived, shipped) == (set(), set())
    one = sorted(shipped)[0]
    assert key_diff(derived, shipped - {one}) == ({one}, set())
    extra = ("CLK", "Q", "rising_edge", "positive_unate", None)
    assert key_diff(derived, shipped | {extra}) == (set(), {extra})


# ---------------------------------------------------------------------------- the arcs themselves


def test_dfrbp_1_arcs(typ):
    arcs = derive(cell_logic(typ, "sg13g2_dfrbp_1"))
    delay = [(a.pin, a.related_pin, a.timing_type, a.timing_sense, a.related_edge, a.out_edges,
              a.data_pin, a.side_inputs) for a in arcs if a.is_delay]
    assert delay == [
        ("Q", "CLK", "rising_edge", "non_unate", "rise", ("rise", "fall"), "D", (("RESET_B", 1),)),
        ("Q", "RESET_B", "clear", "positive_unate", "fall", ("fall",), None, (("CLK", 0), ("D", 0))),
        ("Q_N", "CLK", "rising_edge", "non_unate", "rise", ("rise", "fall"), "D", (("RESET_B", 1),)),
        ("Q_N", "RESET_B", "preset", "negative_unate", "fall", ("rise",), None, (("CLK", 0), ("D", 0))),
    ]
    assert all(a.cell == "sg13g2_dfrbp_1" for a in arcs)


def test_sdfbbp_1_arcs(typ):
    arcs = [a for a in derive(cell_logic(typ, "sg13g2_sdfbbp_1")) if a.pin == "Q" and a.is_delay]
    got = [(a.related_pin, a.when, a.sdf_cond, a.data_pin, a.side_inputs, a.default_of) for a in arcs]
    assert got == [
        ("CLK", "SCE", "SCE == 1'b1", "SCD", (("D", 0), ("RESET_B", 1), ("SCE", 1), ("SET_B", 1)), ()),
        ("CLK", "!SCE", "SCE == 1'b0", "D", (("RESET_B", 1), ("SCD", 0), ("SCE", 0), ("SET_B", 1)), ()),
        ("CLK", None, None, None, (), ("SCE", "!SCE")),
        ("RESET_B", None, None, None, (("CLK", 0), ("D", 0), ("SCD", 0), ("SCE", 0), ("SET_B", 1)), ()),
        ("SET_B", None, None, None, (("CLK", 0), ("D", 0), ("RESET_B", 1), ("SCD", 0), ("SCE", 0)), ()),
    ]
    non_seq = [(a.related_pin, a.pin, a.timing_type) for a in derive(cell_logic(typ, "sg13g2_sdfbbp_1"))
               if a.timing_type.startswith("non_seq")]
    assert non_seq == [("RESET_B", "SET_B", "non_seq_setup_rising"), ("RESET_B", "SET_B", "non_seq_hold_rising")]


def test_every_shipped_ff_cell_derives(typ):
    """Every ff cell of the typ library goes through derive (no per-cell rule)."""
    names = [c.name for c in typ.cells() if c.find("ff")]
    assert len(names) == 9
    for n in names:
        arcs = derive(cell_logic(typ, n))
        assert len({a.key for a in arcs}) == len(arcs), n     # keys are unique


# ---------------------------------------------------------------------------- stimulus checked by Yosys


@pytest.fixture(scope="module")
def yosys_ff(typ, tmp_path_factory):
    wd = tmp_path_factory.mktemp("yosys_ff")
    names = [c.name for c in typ.cells() if c.find("ff")]
    lib = wd / "ff.lib"
    write_file(subset(typ, names), lib)
    return oracle(lib, names, wd)


@pytest.fixture(scope="module")
def yosys_madeup(tmp_path_factory):
    wd = tmp_path_factory.mktemp("yosys_madeup")
    lib = parse_file(CASES / "flops.lib")
    return oracle(CASES / "flops.lib", [c.name for c in lib.cells()], wd)


def when_level(when: str) -> tuple[str, int]:
    """The pin and level of a when string of the form "S" or "!S" (read here without
    etwave's parser)."""
    m = re.fullmatch(r"(!?)([A-Za-z_][A-Za-z0-9_]*)", when)
    assert m, f"when {when!r} is not a single pin or its complement"
    return m.group(2), 0 if m.group(1) else 1


def check_stimulus(arc: Arc, yc, state: tuple[str, ...]) -> list[str]:
    """What is wrong with the stimulus of one delay arc, judged from Yosys's tables
    (``state``: the names of IQ and IQN)."""
    bad = []
    side = dict(arc.side_inputs)
    others = sorted(set(yc.inputs) - {arc.related_pin} - ({arc.data_pin} if arc.data_pin else set()))
    if arc.default_of:
        return [] if (arc.data_pin is None and not arc.side_inputs) else ["default arc has a stimulus"]
    if sorted(side) != others or list(side) != sorted(side):
        return [f"side inputs {arc.side_inputs} do not cover, in order, {others}"]
    if arc.timing_type in ("rising_edge", "falling_edge"):
        if arc.when is not None:
            pin, level = when_level(arc.when)
            if side.get(pin) != level:
                bad.append(f"when {arc.when} does not hold under {side}")
        for clk in (0, 1):
            for d in (0, 1):
                for iq in (0, 1):
                    for iqn in (0, 1):
                        v = {**side, arc.related_pin: clk, arc.data_pin: d, state[0]: iq, state[1]: iqn}
                        for var in state:
                            if yc.forced(v, var) is not None:
                                bad.append(f"{var} forced by clear/preset at {v}")
                        if yc.next_state(v, state[0]) != d:
                            bad.append(f"next state {yc.next_state(v, state[0])} != {arc.data_pin}={d} at {v}")
                        level = yc.clock(v, state[0])
                        # the related pin's edge named by the arc is the clock's active edge
                        want = clk if arc.related_edge == "rise" else 1 - clk
                        if level != want:
                            bad.append(f"related edge {arc.related_edge} is not the active clock edge")
        if arc.out_edges != ("rise", "fall") or arc.timing_sense != "non_unate":
            bad.append(f"clock arc with out_edges {arc.out_edges}, sense {arc.timing_sense}")
        return bad
    # clear / preset: related pin before and after its edge
    before = 1 if arc.related_edge == "fall" else 0
    for iq, iqn in ((0, 1), (1, 0)):
        off = {**side, arc.related_pin: before, state[0]: iq, state[1]: iqn}
        on = {**off, arc.related_pin: 1 - before}
        if any(yc.forced(off, var) is not None for var in state):
            bad.append(f"an asynchronous input is active before the {arc.related_edge} of {arc.related_pin}: {off}")
        forced = {var: yc.forced(on, var) for var in state}
        if None in forced.values():
            bad.append(f"{arc.related_pin} {arc.related_edge} forces no state: {on}")
            continue
        after = yc.output({**on, **forced}, arc.pin)
        want = 1 if arc.out_edges == ("rise",) else 0
        if arc.out_edges not in (("rise",), ("fall",)) or after != want:
            bad.append(f"{arc.pin} goes to {after} after {arc.related_pin} {arc.related_edge}, arc says {arc.out_edges}")
        if yc.clock(on, state[0]) != 0:
            bad.append(f"clock not at its level before its active edge: {on}")
    want_type = "preset" if arc.out_edges == ("rise",) else "clear"
    want_sense = "positive_unate" if (arc.related_edge == arc.out_edges[0]) else "negative_unate"
    if arc.timing_type != want_type or arc.timing_sense != want_sense:
        bad.append(f"{arc.timing_type}/{arc.timing_sense}, expected {want_type}/{want_sense}")
    return bad


def stimulus_report(lib, names, ys) -> dict:
    report = {}
    checked = 0
    for name in names:
        yc = ys[name]
        ours = cell_logic(lib, name)
        for arc in derive(ours):
            if not arc.is_delay:
                continue
            bad = check_stimulus(arc, yc, ours.state_vars)
            checked += 1
            if bad:
                report[arc.label] = bad[:3]
    return report, checked


def test_stimulus_of_shipped_ff_arcs_by_yosys(typ, yosys_ff):
    names = [c.name for c in typ.cells() if c.find("ff")]
    report, checked = stimulus_report(typ, names, yosys_ff)
    assert not report, report
    assert checked >= 40


def test_stimulus_of_madeup_arcs_by_yosys(madeup, yosys_madeup):
    report, checked = stimulus_report(madeup, MADEUP_OK, yosys_madeup)
    assert not report, report
    assert checked >= 12


def test_stimulus_check_catches_wrong_fields(typ, yosys_ff):
    """check_stimulus has teeth: each field made wrong in turn is found."""
    import dataclasses
    ours = cell_logic(typ, "sg13g2_sdfbbp_1")
    yc = yosys_ff["sg13g2_sdfbbp_1"]
    arcs = {(a.pin, a.related_pin, a.when): a for a in derive(ours)}
    sce = arcs[("Q", "CLK", "SCE")]
    clr = arcs[("Q", "RESET_B", None)]
    pre = arcs[("Q_N", "RESET_B", None)]
    for a in (sce, clr, pre):
        assert check_stimulus(a, yc, ours.state_vars) == []

    def flip(arc, pin):
        return tuple((p, 1 - v if p == pin else v) for p, v in arc.side_inputs)

    wrong = [
        dataclasses.replace(sce, data_pin="D", side_inputs=(("RESET_B", 1), ("SCD", 0), ("SCE", 1), ("SET_B", 1))),
        dataclasses.replace(sce, side_inputs=flip(sce, "SCE")),          # when no longer holds
        dataclasses.replace(sce, side_inputs=flip(sce, "RESET_B")),      # clear active
        dataclasses.replace(sce, side_inputs=flip(sce, "SET_B")),        # preset active
        dataclasses.replace(sce, related_edge="fall"),
        dataclasses.replace(sce, side_inputs=sce.side_inputs[1:]),       # a side input missing
        dataclasses.replace(clr, side_inputs=flip(clr, "SET_B")),        # other async active
        dataclasses.replace(clr, side_inputs=flip(clr, "CLK")),          # clock after its edge
        dataclasses.replace(clr, related_edge="rise"),
        dataclasses.replace(clr, out_edges=("rise",)),
        dataclasses.replace(clr, timing_sense="negative_unate"),
        dataclasses.replace(pre, timing_type="clear"),
    ]
    for w in wrong:
        assert check_stimulus(w, yc, ours.state_vars), w


# ---------------------------------------------------------------------------- made-up cells


def keys(arcs):
    return [(a.related_pin, a.pin, a.timing_type, a.timing_sense, a.when, a.related_edge, a.out_edges,
             a.data_pin, a.side_inputs) for a in arcs]


def test_falling_edge_clock(madeup):
    arcs = derive(cell_logic(madeup, "madeup_dffn_1"))
    assert keys(arcs) == [
        ("CLK_N", "Q", "falling_edge", "non_unate", None, "fall", ("rise", "fall"), "D", ()),
        ("CLK_N", "Q_N", "falling_edge", "non_unate", None, "fall", ("rise", "fall"), "D", ()),
        ("CLK_N", "D", "setup_falling", None, None, None, (), None, ()),
        ("CLK_N", "D", "hold_falling", None, None, None, (), None, ()),
        ("CLK_N", "CLK_N", "min_pulse_width", None, None, None, (), None, ()),
    ]


def test_preset_only(madeup):
    arcs = derive(cell_logic(madeup, "madeup_dffs_1"))
    d = [(a.related_pin, a.pin, a.timing_type, a.timing_sense, a.related_edge, a.out_edges, a.side_inputs)
         for a in arcs if a.related_pin == "SET_B" and a.is_delay]
    assert d == [("SET_B", "Q", "preset", "negative_unate", "fall", ("rise",), (("CLK", 0), ("D", 0))),
                 ("SET_B", "Q_N", "clear", "positive_unate", "fall", ("fall",), (("CLK", 0), ("D", 0)))]
    cons = {(a.related_pin, a.pin, a.timing_type) for a in arcs if not a.is_delay}
    assert cons == {("CLK", "D", "setup_rising"), ("CLK", "D", "hold_rising"),
                    ("CLK", "SET_B", "recovery_rising"), ("CLK", "SET_B", "removal_rising"),
                    ("CLK", "CLK", "min_pulse_width"), ("SET_B", "SET_B", "min_pulse_width")}


def test_active_high_clear_and_postfix_falling_clock(madeup):
    arcs = derive(cell_logic(madeup, "madeup_dffr_1"))
    d = [(a.related_pin, a.pin, a.timing_type, a.timing_sense, a.related_edge, a.out_edges, a.side_inputs)
         for a in arcs if a.is_delay]
    assert d == [("CLKB", "Q", "falling_edge", "non_unate", "fall", ("rise", "fall"), (("R", 0),)),
                 ("R", "Q", "clear", "negative_unate", "rise", ("fall",), (("CLKB", 1), ("D", 0)))]
    assert {a.timing_type for a in arcs if a.pin == "R" and a.related_pin == "CLKB"} == {
        "recovery_falling", "removal_falling"}


def test_enable_flop_has_no_condition(madeup):
    arcs = derive(cell_logic(madeup, "madeup_dffe_1"))
    clk = [a for a in arcs if a.timing_type == "rising_edge"]
    assert [(a.when, a.data_pin, a.side_inputs, a.default_of) for a in clk] == [(None, "D", (("EN", 1),), ())]
    assert {a.pin for a in arcs if a.timing_type == "setup_rising"} == {"D", "EN"}


def test_clear_wins_gives_non_seq_on_the_clear_pin(madeup):
    arcs = derive(cell_logic(madeup, "madeup_dfrs_1"))
    assert [(a.related_pin, a.pin, a.timing_type) for a in arcs if a.timing_type.startswith("non_seq")] == [
        ("SET_B", "RESET_B", "non_seq_setup_rising"), ("SET_B", "RESET_B", "non_seq_hold_rising")]


REFUSED = {
    "madeup_dfll_1": "neither wins, so the non_seq arcs are undecided",
    "madeup_dfnv_1": "clear_preset_var for IQ is not given; so the non_seq arcs are undecided",
    "madeup_mux4_1": "has data paths A0, A1, A2, A3, S0, S1 and no single mux select",
    "madeup_dfqn_1": "output Q_N has function !IQ, not a state variable",
    "madeup_dfgc_1": "clocked_on CLK&EN is not a single input pin",
}
LEVEL_MADEUP = ("madeup_dlat_1",)     # a latch: derived by derive_level


def test_madeup_cells_all_listed(madeup):
    assert sorted(c.name for c in madeup.cells()) == sorted(set(MADEUP_OK) | set(REFUSED) | set(LEVEL_MADEUP))


def test_madeup_latch_derives(madeup):
    arcs = derive(cell_logic(madeup, "madeup_dlat_1"))
    assert {(a.related_pin, a.pin, a.timing_type) for a in arcs if a.is_delay} == {
        ("D", "Q", "combinational"), ("GATE", "Q", "rising_edge")}


@pytest.mark.parametrize("cell,msg", sorted(REFUSED.items()))
def test_derive_refuses(madeup, cell, msg):
    with pytest.raises(DeriveError) as e:
        derive(cell_logic(madeup, cell))
    assert f"cell {cell}: " in str(e.value) and msg in str(e.value), str(e.value)
    assert isinstance(e.value, LogicError)


def test_shipped_latch_and_clock_gate_derive_level_arcs(typ):
    """Latches and clock gates go to derive_level (tests/test_statetable.py checks them)."""
    for cell in ("sg13g2_dlhq_1", "sg13g2_slgcp_1"):
        assert any(a.timing_type == "combinational" for a in derive(cell_logic(typ, cell)))

"""Tests of etwave.logic: the Liberty function parser and the typed cell model.

The oracle for every function, ff and latch expression of the shipped typ library
is Yosys (tests/yosys_logic.py): its own Liberty front end builds each cell and its
``eval`` command prints the truth tables; our parser is compared with those, never
with itself.  Yosys cannot read the clock gates sg13g2_lgcp_1 and sg13g2_slgcp_1
without -lib (their output GCLK is described by a statetable, and read_liberty
stops with "Missing function on output"); those two, by name, are the only cells
left out, and a test checks that.

Parser unit tests compare with truth tables written out here as Python lambdas
(the Liberty Reference Manual's precedence: inversion, then XOR, then AND, then
OR).  Made-up inputs are in tests/cases/logic/.
"""
from __future__ import annotations

import dataclasses
import re
from pathlib import Path

import pytest

from etwave import kit
from etwave.liberty import parse_file, subset, write_file
from etwave.logic import (FF, And, CellLogic, Const, LogicError, Not, Or, Var, Xor, cell_logic,
                          equivalent, parse_expr, truth_table)
from yosys_logic import OracleError, all_rows, oracle, read_liberty_log
import yosys_logic

CASES = Path(__file__).parent / "cases" / "logic"
TYP = "sg13g2_stdcell_typ_1p20V_25C"
# Cells Yosys cannot read without -lib: the clock gates, whose GCLK is a statetable.
LEFT_OUT = {"sg13g2_lgcp_1", "sg13g2_slgcp_1"}
FOUR_FLOPS = ("sg13g2_dfrbp_1", "sg13g2_dfrbpq_2", "sg13g2_sdfrbpq_1", "sg13g2_sdfbbp_1")


# ---------------------------------------------------------------------------- parser


def table(f, names):
    """The truth table of a Python function, in the order of etwave.logic.truth_table."""
    import itertools
    return tuple(int(bool(f(*bits))) for bits in itertools.product((0, 1), repeat=len(names)))


PRECEDENCE = [
    ("A+B*C", "ABC", lambda a, b, c: a | (b & c)),
    ("A*B+C", "ABC", lambda a, b, c: (a & b) | c),
    ("A^B*C", "ABC", lambda a, b, c: (a ^ b) & c),          # XOR binds tighter than AND
    ("A*B^C", "ABC", lambda a, b, c: a & (b ^ c)),
    ("A+B^C", "ABC", lambda a, b, c: a | (b ^ c)),
    ("A B + C", "ABC", lambda a, b, c: (a & b) | c),        # juxtaposition is AND
    ("A + B C", "ABC", lambda a, b, c: a | (b & c)),
    ("A|B&C", "ABC", lambda a, b, c: a | (b & c)),
    ("!A*B", "AB", lambda a, b: (1 - a) & b),
    ("A'*B", "AB", lambda a, b: (1 - a) & b),
    ("(A+B)'", "AB", lambda a, b: 1 - (a | b)),
    ("!(A+B) C", "ABC", lambda a, b, c: (1 - (a | b)) & c),
    ("!A'", "A", lambda a: a),
    ("A''", "A", lambda a: a),
    ("!!A", "A", lambda a: a),
    ("A !B", "AB", lambda a, b: a & (1 - b)),
    ("(A)(B)", "AB", lambda a, b: a & b),
    ("A^B^C", "ABC", lambda a, b, c: a ^ b ^ c),
    ("A (B+C) D'", "ABCD", lambda a, b, c, d: a & (b | c) & (1 - d)),
    ("(A*1)+(B*0)+!C", "ABC", lambda a, b, c: a | (1 - c)),
    ("A^!B C", "ABC", lambda a, b, c: (a ^ (1 - b)) & c),
    ("A&B|C&D", "ABCD", lambda a, b, c, d: (a & b) | (c & d)),
    ("(SCE*SCD)+(!SCE*D)", ("D", "SCD", "SCE"), lambda d, scd, sce: scd if sce else d),
]


@pytest.mark.parametrize("text,names,f", PRECEDENCE, ids=[p[0] for p in PRECEDENCE])
def test_precedence(text, names, f):
    names = tuple(names)
    assert truth_table(parse_expr(text), names) == (names, table(f, names))


@pytest.mark.parametrize("text", [p[0] for p in PRECEDENCE])
def test_printed_form_parses_to_same_tree(text):
    e = parse_expr(text)
    assert parse_expr(str(e)) == e


def test_tree_shapes():
    assert parse_expr("A+B*C") == Or(Var("A"), And(Var("B"), Var("C")))
    assert parse_expr("A^B*C") == And(Xor(Var("A"), Var("B")), Var("C"))
    assert parse_expr("A B") == And(Var("A"), Var("B"))
    assert parse_expr("A'") == parse_expr("!A") == Not(Var("A"))
    assert parse_expr("1") == Const(1) and parse_expr(" 0 ") == Const(0)
    # left to right
    assert parse_expr("A+B+C") == Or(Or(Var("A"), Var("B")), Var("C"))
    assert parse_expr("A B C") == And(And(Var("A"), Var("B")), Var("C"))


def test_both_not_forms_agree():
    for a, b in [("!A", "A'"), ("!(A*B)", "(A*B)'"), ("!A*!B", "A'*B'"), ("!(A^B)", "(A^B)'")]:
        assert equivalent(parse_expr(a), parse_expr(b))
    assert not equivalent(parse_expr("!A*B"), parse_expr("(A*B)'"))


def test_identifiers_and_variables():
    e = parse_expr("IQ*!RESET_B + A[3] q_n1")
    assert e.variables() == {"IQ", "RESET_B", "A[3]", "q_n1"}
    assert parse_expr("1+0").variables() == set()


def test_whitespace_and_continuation():
    assert parse_expr("A\t*\nB") == parse_expr("A*B")
    assert parse_expr("A*\\\nB") == parse_expr("A*B")


def test_truth_table_order_first_name_most_significant():
    e = parse_expr("A*!B")
    assert truth_table(e, ("A", "B")) == (("A", "B"), (0, 0, 1, 0))
    assert truth_table(e, ("B", "A")) == (("B", "A"), (0, 1, 0, 0))
    assert truth_table(e) == (("A", "B"), (0, 0, 1, 0))         # default: sorted variables
    assert truth_table(e, ("A", "B", "C"))[1] == (0, 0, 0, 0, 1, 1, 0, 0)   # unused name allowed
    with pytest.raises(LogicError, match="B"):
        truth_table(e, ("A",))


BAD = [
    ("", 0, "empty expression"),
    ("   ", 3, "empty expression"),
    ("(A", 0, "unbalanced '\\('"),
    ("((A+B)", 0, "unbalanced '\\('"),
    ("A)", 1, "unbalanced '\\)'"),
    ("(A))", 3, "unbalanced '\\)'"),
    ("A+", 2, "dangling operator"),
    ("A*", 2, "dangling operator"),
    ("A^", 2, "dangling operator"),
    ("!", 1, "dangling operator"),
    ("*A", 0, "unexpected '\\*'"),
    ("A++B", 2, "unexpected '\\+'"),
    ("A*|B", 2, "unexpected '\\|'"),
    ("'A", 0, "unexpected \"'\""),
    ("()", 1, "empty parentheses"),
    ("A $ B", 2, "unknown character '\\$'"),
    ("A = B", 2, "unknown character '='"),
    ("A & ~B", 4, "unknown character '~'"),
    ("2", 0, "constant '2'"),
    ("A*10", 2, "constant '10'"),
    ("(A+B]", 4, "unknown character"),
]


@pytest.mark.parametrize("text,pos,msg", BAD, ids=[repr(b[0]) for b in BAD])
def test_bad_expressions_raise_with_text_and_position(text, pos, msg):
    with pytest.raises(LogicError) as e:
        parse_expr(text, "cell X pin Y function")
    s = str(e.value)
    assert re.search(msg, s), s
    assert f"at position {pos} in expression {text!r}" in s
    assert s.startswith("cell X pin Y function: ")


def test_not_a_string():
    with pytest.raises(LogicError):
        parse_expr(None)   # type: ignore[arg-type]


def test_evaluate_errors():
    e = parse_expr("A*B")
    assert e.evaluate({"A": 1, "B": True}) == 1
    with pytest.raises(LogicError, match="'B'"):
        e.evaluate({"A": 1})
    with pytest.raises(LogicError, match="not 0 or 1"):
        e.evaluate({"A": 1, "B": 2})


# ---------------------------------------------------------------------------- shipped library


@pytest.fixture(scope="module")
def typ_path():
    return kit.liberty(TYP)


@pytest.fixture(scope="module")
def typ(typ_path):
    return parse_file(typ_path)


def test_cell_logic_dfrbp_1(typ):
    c = cell_logic(typ, "sg13g2_dfrbp_1")
    assert c.inputs == ("CLK", "D", "RESET_B") and c.outputs == ("Q", "Q_N")
    assert c.pin("CLK").clock and not c.pin("D").clock
    assert c.pin("Q").function == Var("IQ") and c.pin("Q_N").function == Var("IQN")
    assert c.ff == FF("IQ", "IQN", Var("CLK"), Var("D"), Not(Var("RESET_B")), None, None, None)
    assert c.latch is None and c.state_vars == ("IQ", "IQN")
    keys = {(t.pin, t.related_pin, t.timing_type, t.timing_sense, t.when) for t in c.timing}
    assert ("Q", "CLK", "rising_edge", "non_unate", None) in keys
    assert ("Q_N", "RESET_B", "preset", "negative_unate", None) in keys
    assert ("D", "CLK", "setup_rising", None, None) in keys
    with pytest.raises(LogicError, match="no pin 'X'"):
        c.pin("X")


def test_cell_logic_sdfbbp_1(typ):
    c = cell_logic(typ, "sg13g2_sdfbbp_1")
    ff = c.ff
    assert (ff.clear_preset_var1, ff.clear_preset_var2) == ("H", "L")
    assert ff.preset == Not(Var("SET_B"))
    assert equivalent(ff.next_state, parse_expr("SCE SCD + !SCE D"))
    conds = {(t.pin, t.when, t.sdf_cond) for t in c.timing if t.when and t.timing_type == "rising_edge"}
    assert conds == {("Q", "SCE", "SCE == 1'b1"), ("Q_N", "SCE", "SCE == 1'b1")}
    # forced state: clear alone, preset alone, both (clear_preset_var1 H, var2 L), none
    assert ff.forced({"RESET_B": 0, "SET_B": 1}) == {"IQ": 0, "IQN": 1}
    assert ff.forced({"RESET_B": 1, "SET_B": 0}) == {"IQ": 1, "IQN": 0}
    assert ff.forced({"RESET_B": 0, "SET_B": 0}) == {"IQ": 1, "IQN": 0}
    assert ff.forced({"RESET_B": 1, "SET_B": 1}) is None


def test_forced_state_codes():
    base = FF("IQ", "IQN", Var("C"), Var("D"), Var("R"), Var("S"))
    both = {"R": 1, "S": 1, "IQ": 1, "IQN": 0}
    for v1, v2, want in [("L", "H", {"IQ": 0, "IQN": 1}), ("H", "L", {"IQ": 1, "IQN": 0}),
                         ("L", "L", {"IQ": 0, "IQN": 0}), ("N", "N", {"IQ": 1, "IQN": 0}),
                         ("T", "T", {"IQ": 0, "IQN": 1}), ("X", "X", {"IQ": None, "IQN": None})]:
        assert dataclasses.replace(base, clear_preset_var1=v1, clear_preset_var2=v2).forced(both) == want
    with pytest.raises(LogicError, match="clear_preset_var"):
        base.forced(both)


def test_cell_logic_errors_on_shipped(typ):
    for name in sorted(LEFT_OUT):       # read now; their statetables: tests/test_statetable.py
        assert cell_logic(typ, name).statetable is not None
    with pytest.raises(LogicError, match="has no cell 'nokit_dff_1'"):
        cell_logic(typ, "nokit_dff_1")


def test_cell_logic_latch(typ):
    c = cell_logic(typ, "sg13g2_dllrq_1")
    assert c.ff is None and c.latch is not None
    assert c.latch.enable == Not(Var("GATE_N")) and c.latch.data_in == Var("D")
    assert c.latch.clear == Not(Var("RESET_B"))


GARBLED = {
    "bad_ff_one_var": "ff group needs two state variable names",
    "bad_ff_no_next_state": "missing next_state",
    "bad_ff_no_clocked_on": "missing clocked_on",
    "bad_function_unknown_pin": "pin Q function 'IQ&E' uses E",
    "bad_next_state_unknown_pin": "next_state 'DD' uses DD",
    "bad_expr_unbalanced": "next_state: unbalanced '\\(' .* at position 0 in expression '\\(D\\*E'",
    "bad_clear_preset_var": "clear_preset_var1 is 'Q'",
    "bad_two_ff": "2 ff/latch groups",
    "bad_direction": "pin Q: direction is 'sideways'",
    "bad_no_direction": "pin Q: direction is None",
    "bad_when": "when: .*\\(dangling operator\\) at position 2 in expression 'D\\+'",
    "bad_related_pin": "related_pin 'CK' is not a pin",
    "bad_no_related_pin": "timing group without related_pin",
    "bad_pin_twice": "declared twice: Q",
    "bad_state_is_pin": "state variable\\(s\\) D have the name of a pin",
    "bad_bus": "bus groups are not modelled yet",
    "bad_ff_bank": "ff_bank groups are not modelled yet",
    "bad_latch_also": "enable_also, data_in_also are not modelled yet",
    "bad_latch_no_data_in": "missing data_in",
    "bad_clock_value": "clock is 'yes'",
}


def test_garbled_cases_all_listed():
    lib = parse_file(CASES / "garbled.lib")
    assert sorted(c.name for c in lib.cells()) == sorted(GARBLED)


@pytest.mark.parametrize("cell,msg", sorted(GARBLED.items()))
def test_garbled_cells_raise(cell, msg):
    lib = parse_file(CASES / "garbled.lib")
    with pytest.raises(LogicError) as e:
        cell_logic(lib, cell)
    assert re.search(msg, str(e.value)), str(e.value)
    assert f"cell {cell}" in str(e.value)


# ---------------------------------------------------------------------------- Yosys as oracle


def compare_with_yosys(ours: CellLogic, yc) -> tuple[int, list[str]]:
    """(number of values compared, mismatches) between our model of a cell and Yosys's
    evaluation of it: every output function (and three_state), and for a flip-flop or
    latch, for each state variable: next_state/data_in, clocked_on/enable and the
    state forced by clear/preset (with clear_preset_var), over every row of Yosys's
    table (all inputs and state variables)."""
    bad: list[str] = []
    n = 0
    if yc.inputs != ours.inputs:
        bad.append(f"inputs: Yosys {yc.inputs}, ours {ours.inputs}")
    if yc.outputs != ours.outputs:
        bad.append(f"outputs: Yosys {yc.outputs}, ours {ours.outputs}")
    if tuple(sorted(yc.state)) != tuple(sorted(ours.state_vars)):
        bad.append(f"state variables: Yosys {yc.state}, ours {ours.state_vars}")
    if bad:
        return n, bad
    g = ours.ff if ours.ff is not None else ours.latch
    for v in all_rows(yc.columns):
        for o in ours.outputs:
            p = ours.pin(o)
            if p.function is None:
                bad.append(f"{o}: no function")
                continue
            want = p.function.evaluate(v)
            if p.three_state is not None and p.three_state.evaluate(v):
                want = "z"
            got = yc.output(v, o)
            n += 1
            if got != want:
                bad.append(f"{o} at {v}: Yosys {got}, ours {want}")
        if g is None:
            continue
        data = g.next_state if ours.ff is not None else g.data_in
        clock = g.clocked_on if ours.ff is not None else g.enable
        forced = g.forced(v)
        for var, inv in ((g.iq, 0), (g.iqn, 1)):
            checks = [("next state", yc.next_state(v, var), data.evaluate(v) ^ inv),
                      ("clock/enable", yc.clock(v, var), clock.evaluate(v)),
                      ("forced", yc.forced(v, var), None if forced is None else forced[var])]
            for what, got, want in checks:
                n += 1
                if got != want:
                    bad.append(f"{var} {what} at {v}: Yosys {got}, ours {want}")
    return n, bad


@pytest.fixture(scope="module")
def yosys_typ(typ, tmp_path_factory):
    """Yosys's evaluation of every cell of the shipped typ library it can read without -lib."""
    wd = tmp_path_factory.mktemp("yosys_typ")
    names = [c.name for c in typ.cells() if c.name not in LEFT_OUT]
    lib = wd / "typ_readable.lib"
    write_file(subset(typ, names), lib)
    return oracle(lib, names, wd)


def test_yosys_cannot_read_the_statetable_cells_and_only_those(typ, typ_path, yosys_typ, tmp_path):
    # the whole file stops on a clock gate's statetable
    rc, out = read_liberty_log(typ_path, tmp_path, "whole")
    assert "ERROR" in out and "Missing function on output" in out, out[-1500:]
    # each left-out cell alone fails the same way
    for name in sorted(LEFT_OUT):
        one = tmp_path / f"{name}.lib"
        write_file(subset(typ, [name]), one)
        rc, out = read_liberty_log(one, tmp_path, name)
        assert "ERROR" in out and "Missing function on output int_GATE" in out, out[-1500:]
    # they are exactly the cells holding a statetable
    assert {c.name for c in typ.cells() if c.find("statetable")} == LEFT_OUT
    # and every other cell was imported and evaluated
    assert {c.name for c in typ.cells()} - set(yosys_typ) == LEFT_OUT


def test_every_ff_cell_matches_yosys(typ, yosys_typ):
    ff_cells = [c.name for c in typ.cells() if c.find("ff")]
    assert set(FOUR_FLOPS) <= set(ff_cells) and len(ff_cells) == 9, ff_cells
    report = {}
    for name in ff_cells:
        ours = cell_logic(typ, name)
        n, bad = compare_with_yosys(ours, yosys_typ[name])
        assert n >= 2 ** len(yosys_typ[name].columns) * (len(ours.outputs) + 6), name
        if bad:
            report[name] = bad[:5]
    assert not report, report


def test_every_latch_cell_matches_yosys(typ, yosys_typ):
    cells = [c.name for c in typ.cells() if c.find("latch")]
    assert {"sg13g2_dlhq_1", "sg13g2_dllrq_1"} <= set(cells) and len(cells) == 5, cells
    report = {}
    for name in cells:
        n, bad = compare_with_yosys(cell_logic(typ, name), yosys_typ[name])
        assert n > 0
        if bad:
            report[name] = bad[:5]
    assert not report, report


def test_every_combinational_function_matches_yosys(typ, yosys_typ):
    cells = [c.name for c in typ.cells()
             if not (c.find("ff") or c.find("latch") or c.find("statetable"))]
    compared = expected = 0
    report = {}
    for name in cells:
        ours = cell_logic(typ, name)
        if not ours.outputs:
            continue      # fillers, decaps, antenna, sighold (inout only): no function
        n, bad = compare_with_yosys(ours, yosys_typ[name])
        compared += n
        expected += 2 ** len(ours.inputs) * len(ours.outputs)
        if bad:
            report[name] = bad[:5]
    assert not report, report
    # xor/xnor, mux4, tie cells and three-state cells are among those compared
    for must in ("sg13g2_xor2_1", "sg13g2_xnor2_1", "sg13g2_mux4_1", "sg13g2_tiehi", "sg13g2_tielo",
                 "sg13g2_ebufn_2", "sg13g2_einvn_2"):
        assert must in cells and yosys_typ[must].rows, must
    assert compared == expected and compared > 400


def test_precedence_cases_match_yosys(tmp_path):
    path = CASES / "precedence.lib"
    lib = parse_file(path)
    names = [c.name for c in lib.cells()]
    ys = oracle(path, names, tmp_path)
    for name in names:
        ours = cell_logic(lib, name)
        n, bad = compare_with_yosys(ours, ys[name])
        assert n == 2 ** len(ours.inputs) * len(ours.outputs) and not bad, (name, bad)
    # the made-up functions hold the cases of PRECEDENCE that stress precedence
    texts = {str(p.function) for name in names for p in cell_logic(lib, name).pins if p.function}
    assert str(parse_expr("A^B*C")) in texts and str(parse_expr("A*B^C")) in texts


# the comparison has teeth: one wrong term at a time must be found


WRONG = {
    "next_state": lambda c: dataclasses.replace(c, ff=dataclasses.replace(c.ff, next_state=parse_expr("(SCE*D)+(!SCE*SCD)"))),
    "clocked_on": lambda c: dataclasses.replace(c, ff=dataclasses.replace(c.ff, clocked_on=parse_expr("!CLK"))),
    "clear": lambda c: dataclasses.replace(c, ff=dataclasses.replace(c.ff, clear=parse_expr("RESET_B"))),
    "preset": lambda c: dataclasses.replace(c, ff=dataclasses.replace(c.ff, preset=None)),
    "clear_preset_var1": lambda c: dataclasses.replace(c, ff=dataclasses.replace(c.ff, clear_preset_var1="L")),
    "clear_preset_var2": lambda c: dataclasses.replace(c, ff=dataclasses.replace(c.ff, clear_preset_var2="H")),
    "function": lambda c: dataclasses.replace(c, pins=tuple(
        dataclasses.replace(p, function=Var("IQN")) if p.name == "Q" else p for p in c.pins)),
}


@pytest.mark.parametrize("term", sorted(WRONG))
def test_comparison_finds_one_wrong_term(typ, yosys_typ, term):
    good = cell_logic(typ, "sg13g2_sdfbbp_1")
    assert compare_with_yosys(good, yosys_typ["sg13g2_sdfbbp_1"])[1] == []
    n, bad = compare_with_yosys(WRONG[term](good), yosys_typ["sg13g2_sdfbbp_1"])
    assert bad, term


def test_comparison_finds_wrong_three_state(typ, yosys_typ):
    good = cell_logic(typ, "sg13g2_ebufn_2")
    wrong = dataclasses.replace(good, pins=tuple(
        dataclasses.replace(p, three_state=parse_expr("!TE_B")) if p.three_state else p for p in good.pins))
    assert compare_with_yosys(good, yosys_typ["sg13g2_ebufn_2"])[1] == []
    assert compare_with_yosys(wrong, yosys_typ["sg13g2_ebufn_2"])[1]


# the oracle fails when it cannot run or cannot understand Yosys


def test_oracle_fails_without_yosys(monkeypatch, tmp_path):
    monkeypatch.setattr(yosys_logic, "YOSYS", "nokit-yosys-absent")
    with pytest.raises(OracleError, match="not on PATH"):
        oracle(CASES / "precedence.lib", ["madeup_prec_1", "madeup_prec_2"], tmp_path)


def test_oracle_fails_on_junk_and_on_wrong_cell_list(tmp_path):
    junk = tmp_path / "junk.lib"
    junk.write_text("this is not liberty\n")
    with pytest.raises(OracleError):
        oracle(junk, ["madeup_prec_1"], tmp_path / "a")
    # a cell asked for that the file does not hold: the imported count differs
    with pytest.raises(OracleError, match="imported counts"):
        oracle(CASES / "precedence.lib", ["madeup_prec_1"], tmp_path / "b")
    empty = tmp_path / "empty.lib"
    empty.write_text("")
    with pytest.raises(OracleError):
        oracle(empty, [], tmp_path / "c")


def test_oracle_fails_on_a_cell_yosys_cannot_read(typ, tmp_path):
    one = tmp_path / "gate.lib"
    write_file(subset(typ, ["sg13g2_slgcp_1"]), one)
    with pytest.raises(OracleError, match="failed"):
        oracle(one, ["sg13g2_slgcp_1"], tmp_path / "w")

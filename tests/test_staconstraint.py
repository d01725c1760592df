"""Tests of the OpenSTA constraint checks (etwave/staconstraint.py).

Inputs: the written Liberty sample of sg13g2_dfrbp_1 and sg13g2_dllrq_1 (samples/, files the
writer made), copied at run time with constraint timing groups put in by ``with_constraints``
below in the shape the writer uses (etwave_constraint_<n1>x<n2> and etwave_mpw_<n1>
templates; a timing group per key on the constrained pin, before its delay groups).  The
fast tests use made-up constraint tables (a plane in the two slews, MADEUP below: no value
of them is anyone's measurement); the end-to-end test uses the tables of CI's constraint sample
from the session's sample job (our own ngspice, extracted netlist).
The real `sta` and ngspice run here; a missing tool fails a test, none is skipped.
"""
from __future__ import annotations

import math
import re
import time
from pathlib import Path

import numpy as np
import pytest

from etwave import constraint, derive, kit, logic, netlists, staconstraint as sc
from etwave.arcs import CONSTRAINT_TYPES
from etwave.corner import get as get_corner
from etwave.liberty import Attr, Complex, Group, Value, parse_file, read_header, write_file
from etwave.ngspice import RunStats

ROOT = Path(__file__).resolve().parents[1]
SAMPLES = ROOT / "samples"
FLOP, LATCH = "sg13g2_dfrbp_1", "sg13g2_dllrq_1"
AXIS = [0.0186, 0.51636, 1.263, 2.5074]     # the kit's constraint axes (ns)


FLOP_KEYS = [(FLOP, "D", "CLK", "setup_rising", "rise_constraint"),
             (FLOP, "D", "CLK", "setup_rising", "fall_constraint"),
             (FLOP, "D", "CLK", "hold_rising", "rise_constraint"),
             (FLOP, "D", "CLK", "hold_rising", "fall_constraint"),
             (FLOP, "CLK", "CLK", "min_pulse_width", "rise_constraint"),
             (FLOP, "CLK", "CLK", "min_pulse_width", "fall_constraint")]
LATCH_KEYS = [(LATCH, "D", "GATE_N", "setup_rising", "rise_constraint"),
              (LATCH, "D", "GATE_N", "hold_rising", "fall_constraint")]


def madeup(key, index_1, index_2):
    """A made-up table: a plane in the two slews (so that OpenSTA's bilinear lookup is exact),
    different per key; pulse widths above twice their slew (above the probe's floor)."""
    n = (FLOP_KEYS + LATCH_KEYS).index(tuple(key))
    if index_2 is None:
        return np.array([0.15 + 0.01 * n + 2.0 * s for s in index_1])
    sign = 1.0 if "setup" in key[3] else -1.0
    return np.array([[sign * (0.05 + 0.01 * n) + 0.15 * a - 0.07 * b for b in index_2] for a in index_1])


def _row(values) -> Value:
    return Value(", ".join(f"{float(x):.6g}" for x in values), True)


def with_constraints(base: Path, cell: str, tables: dict, out: Path, name: str | None = None) -> Path:
    """A copy of the written library ``base`` with the constraint tables ``tables`` ({key:
    (index_1, index_2 or None, values)}, key (cell, pin, related_pin, timing_type, table)) put
    in, in the writer's shape; any constraint group or template it had is taken out first."""
    tree = parse_file(base)
    tree.items = [i for i in tree.items if not (isinstance(i, Group) and i.kind == "lu_table_template"
                                                and re.match(r"etwave_(constraint|mpw)_", i.name or ""))]
    cg = tree.cell(cell)
    two = [v for k, v in tables.items() if v[1] is not None]
    one = [v for k, v in tables.items() if v[1] is None]
    last = max(i for i, it in enumerate(tree.items) if isinstance(it, Group) and it.kind == "lu_table_template")
    tpls = []
    if two:
        i1, i2, _ = two[0]
        tpls.append(Group("lu_table_template", [Value(f"etwave_constraint_{len(i1)}x{len(i2)}")], [
            Attr("variable_1", Value("constrained_pin_transition")),
            Attr("variable_2", Value("related_pin_transition")),
            Complex("index_1", [_row(i1)]), Complex("index_2", [_row(i2)])]))
    if one:
        i1 = one[0][0]
        tpls.append(Group("lu_table_template", [Value(f"etwave_mpw_{len(i1)}")], [
            Attr("variable_1", Value("constrained_pin_transition")), Complex("index_1", [_row(i1)])]))
    tree.items[last + 1:last + 1] = tpls
    for p in cg.find("pin"):
        p.items = [i for i in p.items if not (isinstance(i, Group) and i.kind == "timing"
                                              and i.get("timing_type") is not None
                                              and i.get("timing_type").text in CONSTRAINT_TYPES)]
    groups: dict[tuple, Group] = {}
    for key, (i1, i2, v) in tables.items():
        c, pin, rel, tt, table = key
        assert c == cell
        g = groups.get((pin, rel, tt))
        if g is None:
            g = Group("timing", [], [Attr("related_pin", Value(rel, True)), Attr("timing_type", Value(tt))])
            groups[(pin, rel, tt)] = g
            (pg,) = cg.find("pin", pin)
            first = next((k for k, it in enumerate(pg.items) if isinstance(it, Group) and it.kind == "timing"),
                         len(pg.items))
            pg.items.insert(first, g)
        tpl = f"etwave_mpw_{len(i1)}" if i2 is None else f"etwave_constraint_{len(i1)}x{len(i2)}"
        vals = [_row(v)] if i2 is None else [_row(r) for r in np.asarray(v)]
        g.items.append(Group(table, [Value(tpl)], [Complex("values", vals)]))
    if name:
        tree.args[0] = Value(name, tree.args[0].quoted)
    out.parent.mkdir(parents=True, exist_ok=True)
    write_file(tree, out)
    return out


def _madeup_tables(keys):
    return {k: (AXIS, None if k[3] == "min_pulse_width" else AXIS,
                madeup(k, AXIS, None if k[3] == "min_pulse_width" else AXIS)) for k in keys}


@pytest.fixture(scope="module")
def libs(tmp_path_factory):
    d = tmp_path_factory.mktemp("staconstraint_libs")
    flop = with_constraints(SAMPLES / f"{FLOP}__typ_1p20V_25C.lib", FLOP, _madeup_tables(FLOP_KEYS),
                            d / "flop.lib", "etwave_test_flop")
    latch = with_constraints(SAMPLES / f"{LATCH}__typ_1p20V_25C.lib", LATCH, _madeup_tables(LATCH_KEYS),
                             d / "latch.lib", "etwave_test_latch")
    return {"dir": d, FLOP: flop, LATCH: latch}


@pytest.fixture(scope="module")
def header():
    return read_header(parse_file(kit.liberty("sg13g2_stdcell_typ_1p20V_25C")))


@pytest.fixture(scope="module")
def roles_of(libs):
    out = {}
    for cell in (FLOP, LATCH):
        cl = logic.cell_logic(parse_file(libs[cell]), cell)
        for k in FLOP_KEYS + LATCH_KEYS:
            if k[0] == cell:
                out[k] = sc.roles(cl, k)
    return out


# ---------------------------------------------------------------- the verdict on made-up inputs

VERDICTS = [
    # (what, side, OpenSTA slack ns, ngspice passes, ok)
    ("met side, slack just below 0, ngspice passes", "met", -1e-6, True, False),
    ("missed side, slack just above 0, ngspice fails", "missed", +1e-6, False, False),
    ("met side, slack just above 0, ngspice passes", "met", +1e-6, True, True),
    ("missed side, slack just below 0, ngspice fails", "missed", -1e-6, False, True),
    ("met side, slack 0 (a latch borrowing), ngspice passes", "met", 0.0, True, True),
    ("met side, slack above 0, ngspice fails", "met", +1e-6, False, False),
    ("missed side, slack below 0, ngspice passes", "missed", -1e-6, True, False),
    ("missed side, both say met (the slack has the wrong sign)", "missed", +1e-6, True, False),
    ("met side, both say violated (the slack has the wrong sign)", "met", -1e-6, False, False),
]


@pytest.mark.parametrize("what, side, slack, spice, ok", VERDICTS, ids=[v[0] for v in VERDICTS])
def test_judge_just_past_each_side(what, side, slack, spice, ok):
    got, why = sc.judge(side, slack, spice)
    assert got is ok
    assert (why == "") is ok


@pytest.mark.parametrize("args", [("both", 0.1, True), ("met", math.nan, True), ("met", math.inf, True),
                                  ("met", 0.1, None), ("met", 0.1, "pass")])
def test_judge_refuses_what_it_cannot_judge(args):
    with pytest.raises(ValueError):
        sc.judge(*args)


def _fake_row(case, slack, spice_pass):
    rd = sc.StaReading(0.1, 0.1 + slack, slack)
    return sc.Row(case, 0.1, 0.005, rd, spice_pass, "" if spice_pass else "push-out 12.0%")


def test_one_failing_case_among_passing_ones_fails_the_gate():
    cs = sc.cases(FLOP_KEYS)
    rows = [_fake_row(c, 0.005 if c.side == "met" else -0.005, c.side == "met") for c in cs]
    good = sc.gate(sc.Result("plain", rows=list(rows)))
    assert good.ok and len(good.figures) == len(cs) and good.name == "OpenSTA constraint checks (plain)"
    k = 5
    rows[k] = _fake_row(cs[k], rows[k].sta.slack, not rows[k].spice_pass)
    bad = sc.gate(sc.Result("plain", rows=rows))
    assert not bad.ok and not bad.problems
    assert [f.ok for f in bad.figures].count(False) == 1
    assert not bad.figures[k].ok and cs[k].label in bad.figures[k].subject


def test_gate_without_rows_or_with_a_problem_fails():
    assert not sc.gate(sc.Result("plain")).ok
    assert sc.gate(sc.Result("plain")).problems
    rows = [_fake_row(c, 0.005 if c.side == "met" else -0.005, c.side == "met") for c in sc.cases(FLOP_KEYS)]
    g = sc.gate(sc.Result("plain", rows=rows, problems=["one table could not be read"]))
    assert all(f.ok for f in g.figures) and not g.ok


@pytest.mark.parametrize("side", sc.SIDES)
def test_an_ngspice_probe_that_could_not_run_is_a_problem_not_a_verdict(libs, header, tmp_path, monkeypatch, side):
    """OpenSTA runs for real; the ngspice side is made up: every probe passes at or above the
    constraint OpenSTA reports, and the probe of one case (on each side in turn) could not run.
    That case has no row and the gate cannot decide: neither OpenSTA's verdict nor the other
    side's may stand in for it."""
    key = FLOP_KEYS[0]
    target = next(c for c in sc.cases([key]) if c.side == side)

    def run_checks(checks, net, kind, corner, hdr, root, workers=None, stats=None, progress=None):
        for ch in checks:
            ch.relaxed = constraint.ProbeOutcome(True, 1e-10, "", 0.0)
            ch.outcome = constraint.ProbeOutcome(True, 1e-10, "", 0.0)
        bad = checks[sc.cases([key]).index(target)]          # the checks come in the order of the cases
        bad.outcome = constraint.could_not_run("made up", type("D", (), {"name": "deck_x"})(), bad.value,
                                               RuntimeError("Timestep too small"))
        return checks
    monkeypatch.setattr(sc, "run_checks", run_checks)
    res = sc.run("plain", [key], [libs[FLOP]], {FLOP: tmp_path / "net.spice"}, get_corner("typ_1p20V_25C"),
                 header, tmp_path / "check", progress=lambda *a: None)
    assert target not in [w.case for w in res.rows]
    assert len(res.rows) == len(sc.cases([key])) - 1
    assert any("could not run" in p and "deck_x" in p for p in res.problems), res.problems
    g = sc.gate(res)
    assert not g.ok and g.problems


def test_cases_and_pairs():
    cs = sc.cases(FLOP_KEYS)
    # four setup/hold tables x two pairs x two sides + two pulse tables x one slew x two sides
    assert len(cs) == 4 * 2 * 2 + 2 * len(sc.PULSE_SLEWS) * 2
    assert {c.side for c in cs} == set(sc.SIDES)
    sc.check_pairs(AXIS, AXIS)
    sc.check_pairs(AXIS, None)
    for pairs in ((("inside", 0.51636, 0.8),), (("inside", 0.2, 3.0),), (("last", 1.0, 2.0),)):
        with pytest.raises(sc.StaConstraintError):
            sc.check_pairs(AXIS, AXIS, pairs)
    with pytest.raises(sc.StaConstraintError):
        sc.check_pairs(AXIS, None, pulse_slews=(("x", 3.0),))


# ---------------------------------------------------------------- roles from the logic


def test_roles_from_the_cells_logic(roles_of):
    r = roles_of[FLOP_KEYS[0]]
    assert (r.data, r.clock, r.held, r.latch, r.kind, r.data_edge) == ("D", "CLK", (("RESET_B", 1),), False,
                                                                        "setup", "rise")
    assert roles_of[FLOP_KEYS[3]].kind == "hold" and roles_of[FLOP_KEYS[3]].data_edge == "fall"
    p = roles_of[FLOP_KEYS[4]]
    assert (p.kind, p.clock, p.held) == ("pulse", "CLK", (("D", 1), ("RESET_B", 1)))
    la = roles_of[LATCH_KEYS[0]]
    assert (la.data, la.clock, la.held, la.latch) == ("D", "GATE_N", (("RESET_B", 1),), True)
    assert "module etwave_staconstraint" in sc.verilog_top(la) and ".GATE_N(p_gate_n)" in sc.verilog_top(la)


def test_keys_the_check_does_not_cover(libs):
    cl = logic.cell_logic(parse_file(libs[FLOP]), FLOP)
    assert all(sc.covered(cl, k) for k in FLOP_KEYS)
    for key in [(FLOP, "RESET_B", "CLK", "recovery_rising", "rise_constraint"),     # not covered
                (FLOP, "RESET_B", "RESET_B", "min_pulse_width", "fall_constraint"),  # an asynchronous pulse
                (FLOP, "D", "CLK", "setup_falling", "rise_constraint"),            # not derived
                (FLOP, "D", "CLK", "setup_rising", "cell_rise")]:                  # not a constraint table
        with pytest.raises(sc.StaConstraintError):
            sc.roles(cl, key)
        assert not sc.covered(cl, key)


# ---------------------------------------------------------------- OpenSTA on the made-up tables


@pytest.mark.parametrize("key", FLOP_KEYS + LATCH_KEYS, ids=[sc.key_label(k) for k in FLOP_KEYS + LATCH_KEYS])
def test_opensta_reads_the_table_and_the_planned_separation(key, libs, roles_of, tmp_path):
    """Pass 1 reads the file's table at the slews (the made-up plane: the lookup is exact);
    pass 2 at the delay or width planned gives the separation C +- a and the slack's sign."""
    r = roles_of[key]
    lib = libs[key[0]]
    table = sc.find_table(parse_file(lib), key)
    for name, s_c, s_r in sc._pairs(r.kind, sc.SLEW_PAIRS, sc.PULSE_SLEWS):
        rd1, _, _ = sc.run_sta(lib, r, s_c, s_r, tmp_path / name, delay=sc.PASS1_DELAY_NS, width=sc.PULSE_PASS1_NS)
        assert rd1.constraint == pytest.approx(sc.table_value(table, s_c, s_r), abs=2e-6)
        assert rd1.constraint == pytest.approx(float(madeup(key, [s_c], None if r.kind == "pulse" else [s_r])
                                                     .ravel()[0]), abs=2e-6)
        a = float(gates_allowance(rd1.constraint))
        for side, sign in (("met", 1), ("missed", -1)):
            target = rd1.constraint + sign * a
            if r.kind == "pulse":
                rd, _, _ = sc.run_sta(lib, r, s_c, s_r, tmp_path / f"{name}_{side}", width=target)
            else:
                dly = sc._delay_for(r.kind, sc.PASS1_DELAY_NS, rd1.separation, target)
                rd, _, _ = sc.run_sta(lib, r, s_c, s_r, tmp_path / f"{name}_{side}", delay=dly)
            assert rd.separation == pytest.approx(target, abs=4e-6)
            assert rd.constraint == pytest.approx(rd1.constraint, abs=2e-6)
            assert rd.met is (side == "met")
            if not (r.latch and r.kind == "setup" and side == "met"):
                assert rd.slack == pytest.approx(sign * a, abs=4e-6)
            else:
                assert rd.slack == 0.0           # the latch borrows: slack 0 up to the closing edge - setup


def gates_allowance(c_ns: float) -> float:
    from etwave.gates import allowance
    return float(allowance(c_ns * 1e-9)) * 1e9


# ---------------------------------------------------------------- garbled output and missing tables


@pytest.fixture(scope="module")
def outputs(libs, roles_of, tmp_path_factory):
    """sta's printed output of one report of each kind (flop setup, flop hold, latch setup with
    its time borrowing, latch hold, pulse width), on the made-up tables."""
    d = tmp_path_factory.mktemp("sta_outputs")
    out = {}
    for name, key, kw in (("setup", FLOP_KEYS[0], {"delay": 9.9}), ("hold", FLOP_KEYS[3], {"delay": 0.0}),
                          ("latch setup", LATCH_KEYS[0], {"delay": 3.0}),
                          ("latch hold", LATCH_KEYS[1], {"delay": 0.0}),
                          ("pulse", FLOP_KEYS[4], {"width": 0.3})):
        r = roles_of[key]
        rd, text, _ = sc.run_sta(libs[key[0]], r, 0.2137, 0.2137 if r.kind == "pulse" else 0.8121,
                                 d / name.replace(" ", "_"), **kw)
        out[name] = (key, text, rd)
    return out


def _sub(pattern, repl, count=1):
    def f(text):
        new, n = re.subn(pattern, repl, text, count=count, flags=re.M)
        assert n >= 1, pattern
        return new
    return f


GARBLES = [
    ("a Warning line", lambda t: t.replace("ETWAVE_BEGIN CHECK", "ETWAVE_BEGIN CHECK\nWarning: something", 1)),
    ("an unknown line in the report", _sub(r"^(.*(data arrival time|open edge arrival time))$",
                                           r"\1\n   a line nobody knows")),
    ("the end marker missing", _sub(r"^ETWAVE_END CHECK\n", "")),
    ("the final marker missing", _sub(r"^ETWAVE_STA_DONE\n?", "")),
    ("units in ps", _sub(r"^ time 1ns$", " time 1ps")),
    ("a number out of its column", _sub(r"^(\s*)(-?\d+\.\d+)(\s+-?\d+\.\d+\s+clock etw_clk)", r"\1 \2\3")),
    ("the slack word flipped", lambda t: t.replace("(MET)", "(VIOLATED)") if "(MET)" in t
     else t.replace("(VIOLATED)", "(MET)")),
    ("the slack changed", _sub(r"^(\s*)(-?\d+\.\d+)(\s+slack)", r"\g<1>7.123456\3")),
    ("a section twice", lambda t: t.replace("ETWAVE_STA_DONE",
                                            "ETWAVE_BEGIN CHECK\nETWAVE_END CHECK\nETWAVE_STA_DONE")),
    ("output cut after the header", lambda t: t.split("Description")[0]),
    ("empty output", lambda t: ""),
]
SETUP_HOLD_GARBLES = [
    ("the library time line removed", _sub(r"^.*library (setup|hold) time\n", "")),
    ("a slew other than the one set", _sub(r"0\.213700", "0.213800")),
    ("the clock pin row removed", _sub(r"^.*[\^v] u/(CLK|GATE_N) .*\n", "")),
]


@pytest.mark.parametrize("which", ["setup", "hold", "latch setup", "latch hold", "pulse"])
@pytest.mark.parametrize("what, garble", GARBLES + SETUP_HOLD_GARBLES,
                         ids=[g[0] for g in GARBLES + SETUP_HOLD_GARBLES])
def test_garbled_output_fails(outputs, roles_of, which, what, garble):
    key, text, rd = outputs[which]
    r = roles_of[key]
    s_r = 0.2137 if r.kind == "pulse" else 0.8121
    assert sc.parse_output(text, r, 0.2137, s_r) == rd          # the unchanged output parses
    if (what, garble) in SETUP_HOLD_GARBLES and which == "pulse":
        garble = {"the library time line removed": _sub(r"^.*required pulse width.*\n", ""),
                  "a slew other than the one set": _sub(r"^(\s*)(-?\d+\.\d+)(\s+actual pulse width)",
                                                        r"\g<1>4.000000\3"),
                  "the clock pin row removed": _sub(r"^.*   u/CLK\n", "")}[what]
    if what == "the library time line removed" and which == "latch setup":
        garble = _sub(r"^library setup time.*\n", "")
    try:
        bad = garble(text)
    except AssertionError:
        pytest.fail(f"the garble {what!r} does not apply to the {which} output")
    with pytest.raises(sc.StaConstraintError):
        sc.parse_output(bad, r, 0.2137, s_r)


def test_latch_borrowing_block_garbled(outputs, roles_of):
    key, text, _ = outputs["latch setup"]
    r = roles_of[key]
    for bad in (_sub(r"^max time borrow.*\n", "")(text),
                _sub(r"nominal pulse width(\s+)5\.0", r"nominal pulse width\g<1>4.0")(text),
                text.replace("Time Borrowing Information", "Time Lending Information")):
        with pytest.raises(sc.StaConstraintError):
            sc.parse_output(bad, r, 0.2137, 0.8121)


def test_pulse_block_of_the_other_polarity_is_not_taken(outputs, roles_of):
    key, text, _ = outputs["pulse"]
    r = roles_of[key]
    blocks = text.split("Pin: ")
    high = [b for b in blocks if "required pulse width (high)" in b]
    assert len(high) == 1
    with pytest.raises(sc.StaConstraintError, match=r"no pulse width check"):
        sc.parse_output(text.replace("Pin: " + high[0], ""), r, 0.2137, 0.2137)


def _without(libs, tmp_path, keep):
    tabs = {k: v for k, v in _madeup_tables(FLOP_KEYS).items() if k in keep}
    return with_constraints(SAMPLES / f"{FLOP}__typ_1p20V_25C.lib", FLOP, tabs, tmp_path / "without.lib",
                            "etwave_test_without")


@pytest.mark.parametrize("missing", [FLOP_KEYS[0], FLOP_KEYS[2], FLOP_KEYS[5]], ids=sc.key_label)
def test_library_without_the_constraint_fails(libs, tmp_path, missing, roles_of, header):
    """The table (or its whole timing group) absent: the file read finds it missing, and
    OpenSTA itself, run on that file, has no check to report: a problem, never a pass."""
    keep = [k for k in FLOP_KEYS if k != missing and (missing[3] == "min_pulse_width" or k[3] != missing[3])]
    lib = _without(libs, tmp_path, keep)
    g = sc.check("plain", [missing], [lib], {FLOP: tmp_path / "unused.sp"}, get_corner("typ_1p20V_25C"),
                 header, tmp_path / "work")
    assert not g.ok and not g.figures and any("absent" in p for p in g.problems)
    r = roles_of[missing]
    with pytest.raises(sc.StaConstraintError, match="absent"):
        sc.run_sta(lib, r, 0.2137, 0.2137 if r.kind == "pulse" else 0.8121, tmp_path / "sta",
                   delay=sc.PASS1_DELAY_NS, width=sc.PULSE_PASS1_NS)


def test_missing_sta_fails(libs, tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path / "no-tools-here"))
    g = sc.check("plain", FLOP_KEYS[:1], [libs[FLOP]], {FLOP: tmp_path / "unused.sp"},
                 get_corner("typ_1p20V_25C"), None, tmp_path / "work")
    assert not g.ok and not g.figures and any("sta" in p for p in g.problems)


def test_no_table_and_no_file_fail(libs, tmp_path):
    g = sc.check("plain", [], [libs[FLOP]], {}, get_corner("typ_1p20V_25C"), None, tmp_path / "w1")
    assert not g.ok and g.problems
    g = sc.check("plain", FLOP_KEYS[:1], [tmp_path / "nothing.lib"], {}, get_corner("typ_1p20V_25C"), None,
                 tmp_path / "w2")
    assert not g.ok and g.problems


def test_pulse_narrower_than_its_ramps_is_a_problem(libs, tmp_path, header):
    """A pulse width (made-up, 0.1 ns at every slew) narrower than the ramps of a 1.5 ns slew:
    no full-swing pulse of that width can be made, so the case is a problem, not a verdict."""
    key = FLOP_KEYS[4]
    tabs = {**_madeup_tables(FLOP_KEYS[:1]), key: (AXIS, None, np.full(4, 0.1))}
    lib = with_constraints(SAMPLES / f"{FLOP}__typ_1p20V_25C.lib", FLOP, tabs, tmp_path / "narrow.lib")
    g = sc.check("plain", [key], [lib], {FLOP: tmp_path / "unused.sp"}, get_corner("typ_1p20V_25C"), header,
                 tmp_path / "work", pulse_slews=(("wide", 1.5),))
    assert not g.ok and not g.figures
    assert len(g.problems) == 2 and all("narrower than the narrowest" in p for p in g.problems)


def test_pulse_width_of_a_cell_without_setup_or_hold_reads_as_zero(libs, tmp_path, header):
    """OpenSTA 3.1.0 measured: a flop whose file holds min_pulse_width but no setup or hold
    group gets a required pulse width of 0 (its table is not used); the check's comparison
    with the file's table makes that a problem, never a pass."""
    key = FLOP_KEYS[4]
    lib = with_constraints(SAMPLES / f"{FLOP}__typ_1p20V_25C.lib", FLOP, _madeup_tables([key]),
                           tmp_path / "mpw_only.lib")
    g = sc.check("plain", [key], [lib], {FLOP: tmp_path / "unused.sp"}, get_corner("typ_1p20V_25C"), header,
                 tmp_path / "work")
    assert not g.ok and not g.figures
    assert len(g.problems) == 1 and "OpenSTA's constraint 0.0 ns is not the file's rise_constraint" in g.problems[0]


# ---------------------------------------------------------------- end to end, on our own ngspice

E2E_KEYS = [(FLOP, "D", "CLK", "setup_rising", "rise_constraint"),
            (FLOP, "D", "CLK", "hold_rising", "fall_constraint"),
            (FLOP, "CLK", "CLK", "min_pulse_width", "rise_constraint")]


@pytest.fixture(scope="module")
def e2e(sample, tmp_path_factory, header):
    """The three sg13g2_dfrbp_1 tables of CI's constraint sample (etwave.conjob.SAMPLE), characterised
    on the extracted netlist of sg13g2_dfrbp_1 by the session's sample job and put into a copy of its
    written file (with_constraints: a listed-miss table is not in the written file); the whole
    check on it; and, for every setup and hold case's slews, the constraint found there by a
    direct search (the same probe and criterion), which says what ngspice must answer."""
    from etwave import conjob
    assert set(E2E_KEYS) == {k for k in conjob.SAMPLE if k[0] == FLOP}
    d = tmp_path_factory.mktemp("staconstraint_e2e")
    out = ROOT / "build" / "test-sample"
    recs = {r["table"]: r for r in sample["constraints"]["extracted"]}
    written = {}
    for key in E2E_KEYS:
        r = recs[conjob.label(key)]
        written[key] = (r["index_1"], r["index_2"], np.asarray(r["values"]))
    base = out / sample["files"]["extracted"][FLOP]["path"]
    stripped = d / "base.lib"
    tree = parse_file(base)
    for pin in tree.cell(FLOP).find("pin"):      # the written tables come back from `written`
        pin.items = [i for i in pin.items if not (isinstance(i, Group) and i.kind == "timing" and
                                                  i.get("timing_type").text in CONSTRAINT_TYPES)]
    tree.items = [i for i in tree.items if not (isinstance(i, Group) and i.kind == "lu_table_template"
                                                and i.name.startswith(("etwave_constraint", "etwave_mpw")))]
    write_file(tree, stripped)
    lib = with_constraints(stripped, FLOP, written, d / "flop.lib", "etwave_test_e2e")
    cl = logic.cell_logic(parse_file(lib), FLOP)
    specs = [s for s in constraint.probe_specs(cl, derive.derive(cl), states=False)
             if (FLOP, s.arc.pin, s.arc.related_pin, s.arc.timing_type, s.table) in E2E_KEYS]
    corner = get_corner("typ_1p20V_25C")
    net = next((out / "extracted" / "netlist" / FLOP).rglob(f"{FLOP}_sim.spice"))
    stats = RunStats()
    t0 = time.perf_counter()
    res = sc.run("extracted", E2E_KEYS, [lib], {FLOP: net}, corner, header, d / "check", stats=stats,
                 progress=lambda *a: None)
    t_check = time.perf_counter() - t0
    jobs = {}
    for s in specs:
        if s.floor:
            continue
        deck = constraint.probe_deck(s, net, corner, "extracted")
        for name, s_c, s_r in sc.SLEW_PAIRS:
            jobs[(s.arc.timing_type, name)] = constraint.SearchJob(
                s, deck, s_c, s_r, constraint.geometry(s, s_c, s_r, header), f"{s.label} truth {name}")
    constraint.run_searches(list(jobs.values()), header, corner, d / "truth", progress=lambda *a: None)
    return {"res": res, "lib": lib, "truth": {k: j.result for k, j in jobs.items()}, "stats": stats,
            "t_char": 0.0, "t_check": t_check}


def test_end_to_end_every_verdict_is_the_one_the_search_predicts(e2e):
    res = e2e["res"]
    assert res.problems == []
    assert [w.case for w in res.rows] == sc.cases(E2E_KEYS)
    g = sc.gate(res)
    assert not g.problems and len(g.figures) == len(res.rows)
    assert g.ok is all(f.ok for f in g.figures)
    lib = parse_file(e2e["lib"])
    for w, f in zip(res.rows, g.figures):
        c = w.case
        where = f"{c.label}: {f.detail}"
        assert w.sta.met is (c.side == "met"), where
        assert w.constraint_ns == pytest.approx(sc.table_value(sc.find_table(lib, c.key), c.slew_c, c.slew_r),
                                                abs=4e-6), where
        if c.kind == "pulse":
            # at the grid point the written value is the searched one, and off the grid beside it
            # the pulse axis's points every 10 ps hold it within the allowance: both sides agree
            assert f.ok, where
            continue
        truth = e2e["truth"][(c.key[3], c.pair)]
        s = w.sta.separation * 1e-9
        assert s >= truth.value or s <= truth.lo, f"{where}: within the search's last bracket"
        assert w.spice_pass is (s >= truth.value), where
        # a failing figure is the table's interpolation error: the searched constraint lies
        # more than the allowance from the value OpenSTA interpolates
        if not f.ok:
            assert abs(w.constraint_ns * 1e-9 - truth.value) > w.allowance_ns * 1e-9, where
        if c.pair == "last":
            assert f.ok, where


# ---------------------------------------------------------------- OpenSTA's single-precision times

FLOAT32_FIXTURE = Path(__file__).parent / "fixtures" / "sta" / "sdfrbpq_1_scd_setup_float32_slack.txt"
FLOAT32_KEY = ("sg13g2_sdfrbpq_1", "SCD", "CLK", "setup_rising", "fall_constraint")


@pytest.fixture(scope="module")
def float32_case():
    shipped = parse_file(kit.liberty(get_corner("typ_1p20V_25C").kit_lib))
    return FLOAT32_FIXTURE.read_text(), sc.roles(logic.cell_logic(shipped, FLOAT32_KEY[0]), FLOAT32_KEY)


@pytest.mark.parametrize("slack,ok", [("-0.008654", True), ("-0.008655", True), ("-0.008649", True),
                                      ("-0.008657", False), ("-0.008647", False)],
                         ids=["as printed (2.0e-6 off)", "3.0e-6 below", "3.0e-6 above", "5.0e-6 below",
                              "5.0e-6 above"])
def test_slack_of_single_precision_times(float32_case, slack, ok):
    """OpenSTA's own output (sg13g2_sdfrbpq_1 CLK->SCD setup, extracted netlist; the fixture):
    required 9.826919 - arrival 9.835571 = -0.008652, slack printed -0.008654, a float32
    rounding (TIME_TOL_NS).  A slack within TIME_TOL_NS of required - arrival parses, on
    either side; one past it on either side is refused."""
    text, r = float32_case
    assert sc.TIME_TOL_NS == 4e-6
    assert "-0.008654   slack (VIOLATED)" in text
    edited = text.replace("-0.008654   slack", f"{slack}   slack")
    if ok:
        rd = sc.parse_output(edited, r, 0.2137, 0.8121)
        assert rd.slack == float(slack) and rd.separation == pytest.approx(10.0 - 9.835571, abs=1e-9)
        assert rd.constraint == pytest.approx(0.173082, abs=1e-9)     # the setup time, printed subtracted
    else:
        with pytest.raises(sc.StaConstraintError, match="is not required - arrival"):
            sc.parse_output(edited, r, 0.2137, 0.8121)


# ---------------------------------------------------------------- side states on the ngspice side

def _chk(spec, passed, push):
    c = constraint.Check(spec, 0.3, 0.3, 1e-10)
    c.relaxed = constraint.ProbeOutcome(True, 1e-10, "", 0.0)
    c.outcome = constraint.ProbeOutcome(passed, 1e-10 * (1 + push), "" if passed else f"push-out {push:.1%}", push)
    return c


@pytest.mark.parametrize("order", [0, 1])
def test_a_separation_passes_only_where_every_state_passes(roles_of, order):
    """spice_row over two states of sg13g2_dfrbp_1's CLK high pulse (D=1 and D=0): both pass
    -> pass with the larger push-out; one fails -> fail naming that state; in either order."""
    r = roles_of[FLOP_KEYS[4]]
    assert len(r.states) == 2 and r.states[0] == r.spec
    a, b = r.states
    rows = [_chk(a, True, 0.02), _chk(b, True, 0.07)][::1 if order == 0 else -1]
    ok, why, push = sc.spice_row(rows)
    assert ok and why == "" and push == pytest.approx(0.07)
    rows = [_chk(a, True, 0.02), _chk(b, False, 0.12)][::1 if order == 0 else -1]
    ok, why, push = sc.spice_row(rows)
    assert not ok and b.state_label in why and a.state_label not in why and push == pytest.approx(0.12)


@pytest.mark.parametrize("bad_state", [0, 1])
def test_one_state_failing_a_met_case_fails_the_check(libs, header, tmp_path, monkeypatch, roles_of, bad_state):
    """OpenSTA runs for real on the CLK high pulse; the ngspice side is made up: a probe passes
    at or above the file's constraint, except that one state (each in turn) fails everywhere.
    With no bad state every row agrees; with one, every met row fails on that state alone and
    the gate fails."""
    key = FLOP_KEYS[4]
    table = _madeup_tables([key])[key]
    seen: dict = {}

    def fake(bad):
        def run_checks(checks, net, kind, corner, hdr, root, workers=None, stats=None, progress=None):
            for ch in checks:
                ch.relaxed = constraint.ProbeOutcome(True, 1e-10, "", 0.0)
                cons = sc.table_value(table, ch.slew_c * hdr.time_unit * 1e9, ch.slew_r * hdr.time_unit * 1e9)
                passes = ch.value >= cons * 1e-9 and ch.spec != bad
                seen[ch.spec] = seen.get(ch.spec, 0) + 1
                ch.outcome = constraint.ProbeOutcome(passes, 1e-10, "" if passes else "push-out 20.0%",
                                                     0.0 if passes else 0.2)
            return checks
        return run_checks
    monkeypatch.setattr(sc, "run_checks", fake(None))
    res = sc.run("plain", [key], [libs[FLOP]], {FLOP: tmp_path / "net.spice"}, get_corner("typ_1p20V_25C"),
                 header, tmp_path / "check", progress=lambda *a: None)
    assert res.rows and sc.gate(res).ok and set(seen) == set(roles_of[key].states)
    bad = roles_of[key].states[bad_state]
    monkeypatch.setattr(sc, "run_checks", fake(bad))
    res = sc.run("plain", [key], [libs[FLOP]], {FLOP: tmp_path / "net.spice"}, get_corner("typ_1p20V_25C"),
                 header, tmp_path / "check2", progress=lambda *a: None)
    met = [w for w in res.rows if w.case.side == "met"]
    assert met and not any(w.spice_pass for w in met) and all(bad.state_label in w.spice_why for w in met)
    assert not sc.gate(res).ok

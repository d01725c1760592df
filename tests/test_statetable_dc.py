"""The clock gate's statetable against a truth table measured at DC on its transistor netlist.

Yosys cannot be the oracle of a statetable: ``read_liberty`` without -lib stops on the clock
gate sg13g2_slgcp_1 ("Missing function on output int_GATE"), and with -lib it imports the
cell as a black box without reading the statetable.  This is shown here by running Yosys
both ways (test_yosys_without_lib_refuses_the_statetable).  So the statetable of the shipped
typ library is checked instead against the kit's plain SPICE netlist of the cell
(etwave.netlists.plain), simulated with ngspice at the typ corner (1.20 V, 25 C):

* one transient with piecewise-constant inputs CLK, GATE and SCE: edges of 10 ps, flat steps
  of 2 ns, one input changing per step.  For every previous state s of the internal node
  and every input assignment the sequence loads s (CLK low, GATE = s, SCE low), closes the
  latch (CLK high), sets GATE then SCE to the assignment while CLK is high, and then sets
  CLK to its value in the assignment;
* at the end of every step the voltages of GCLK, of the internal node int_GATE (a node of
  the kit netlist) and of the three inputs are sampled and decided: below 0.2 VDD is 0,
  above 0.8 VDD is 1, anything between is undecided, and an undecided sample fails;
* every step after the first is a point of the DC truth table: (its inputs, the node's
  value at the end of the step before) -> the node's value at its end, with GCLK.  Every one
  of the 2**3 x 2 points must be observed, and a point observed twice must give the same
  result both times;
* each point is compared with the statetable's evaluation (etwave.logic.statetable_next on
  the table read by etwave.logic.cell_logic) and GCLK with the state_function of GCLK
  evaluated on the measured node.

The case that must fail: tests/cases/logic/slgcp_statetable_flipped_row.txt, the cell's
statetable with one row's next state flipped, put in place of the cell's own, disagrees with
the DC table at exactly the points of that row.  The thresholds have cases just past each
side, and an undecided sample, a missing point, a point observed two ways and a missing
vector each fail.
"""
from __future__ import annotations

import itertools
import re
from pathlib import Path

import numpy as np
import pytest

from etwave import corner, kit, netlists
from etwave.liberty import parse, parse_file, subset, write_file
from etwave.logic import LogicError, cell_logic, statetable_next
from etwave.netlists import subckt_ports
from etwave.ngspice import Deck, Point, simulate
from etwave import tools
from yosys_logic import read_liberty_log

CELL = "sg13g2_slgcp_1"
TYP = "sg13g2_stdcell_typ_1p20V_25C"
CASES = Path(__file__).parent / "cases" / "logic"
FLIPPED = CASES / "slgcp_statetable_flipped_row.txt"
FLIPPED_ROW = 1                 # 0-based: the row the case file flips
NODE_VEC = "v(x1.int_gate)"     # the kit netlist's internal node int_GATE in instance X1
STEP = 2e-9                     # s, each flat step
EDGE = 10e-12                   # s, each input edge
LOAD = 5e-15                    # F on GCLK
LO, HI = 0.2, 0.8               # fractions of VDD: below LO is 0, above HI is 1
C = corner.TYP_1P20V_25C


# ---------------------------------------------------------------- the table and the cell

@pytest.fixture(scope="module")
def cut(tmp_path_factory):
    """sg13g2_slgcp_1 alone, cut from the shipped typ library into a temporary file."""
    path = tmp_path_factory.mktemp("cut") / f"{CELL}.lib"
    write_file(subset(parse_file(kit.liberty(TYP)), [CELL]), path)
    return path


@pytest.fixture(scope="module")
def logic(cut):
    cl = cell_logic(parse_file(cut), CELL)
    assert cl.statetable is not None
    return cl


def test_yosys_without_lib_refuses_the_statetable(cut, tmp_path):
    """Yosys's read_liberty without -lib stops on the clock gate's statetable; with -lib it
    imports the cell (a black box: the statetable is not read).  So Yosys cannot check this
    statetable and the DC truth table below does."""
    rc, out = read_liberty_log(cut, tmp_path, "no_lib")
    assert "ERROR: Missing function on output int_GATE" in out, out[-1500:]
    v = tools.yosys_import_check(cut, CELL, workdir=tmp_path / "lib")
    assert v.ok, v.problems
    assert "holds a statetable" in v.detail and "only with -lib" in v.detail


def test_the_table_read_is_the_shipped_one(logic):
    st = logic.statetable
    assert st.inputs == ("CLK", "GATE", "SCE") and st.nodes == ("int_GATE",)
    assert [r.text for r in st.rows] == ["L L L : - : L", "L L H : - : H", "L H L : - : H",
                                         "L H H : - : H", "H - - : - : N"]
    assert str(logic.pin("GCLK").state_function) in ("CLK*int_GATE", "CLK&int_GATE")


# ---------------------------------------------------------------- stimulus and deck

def dc_sequence(inputs: tuple[str, ...]) -> list[dict[str, int]]:
    """The input values of every step (see the module docstring), one input changing per
    step: a move that changes several inputs is made one input at a time, GATE, then SCE,
    then CLK; a step that would change nothing is left out."""
    clk, gate, sce = inputs
    steps: list[dict[str, int]] = []

    def add(**v):
        want = {clk: v["c"], gate: v["g"], sce: v["s"]}
        if not steps:
            steps.append(want)
            return
        for name in (gate, sce, clk):
            if steps[-1][name] != want[name]:
                steps.append({**steps[-1], name: want[name]})

    for prev in (0, 1):
        for c, g, s in itertools.product((0, 1), repeat=3):
            add(c=0, g=prev, s=0)        # load prev
            add(c=1, g=prev, s=0)        # close the latch
            add(c=1, g=g, s=0)
            add(c=1, g=g, s=s)
            add(c=c, g=g, s=s)           # the point
    return steps


def _pwl(values: list[int], vdd: float) -> str:
    pts = [(0.0, values[0])]
    for k in range(1, len(values)):
        if values[k] != values[k - 1]:
            t = k * STEP
            pts += [(t, values[k - 1]), (t + EDGE, values[k])]
    return " ".join(f"{t!r} {v * vdd!r}" for t, v in pts)


def dc_deck(netlist: Path, steps: list[dict[str, int]]) -> tuple[Deck, Point]:
    text = netlist.read_text()
    ports = subckt_ports(text, CELL)
    assert ports == ["GCLK", "CLK", "GATE", "SCE", "VDD", "VSS"], ports
    param_line = f".param vdd={C.vdd!r}"
    lines = [f"* etwave test: {CELL} (plain netlist), piecewise-constant inputs, DC truth table",
             f".lib {kit.corner_lib_file()} {C.mos_section}",
             text.strip(), param_line, f".temp {C.temp!r}",
             "VDD VDD 0 {vdd}", "VSS VSS 0 0"]
    for pin in ("CLK", "GATE", "SCE"):
        lines.append(f"V{pin} {pin} 0 PWL({_pwl([s[pin] for s in steps], C.vdd)})")
    lines += [f"X1 {' '.join(ports)} {CELL}", f"CL GCLK 0 {LOAD!r}", ".end", ""]
    tstop = len(steps) * STEP
    point = Point(label=f"{len(steps)} steps of {STEP:g} s", params=(("vdd", C.vdd),),
                  tran=f"tran 1p {tstop!r} 0 9.7p", tstop=tstop,
                  vectors=("time", "v(gclk)", NODE_VEC, "v(clk)", "v(gate)", "v(sce)"))
    return Deck(name=f"dc_table_{CELL}", text="\n".join(lines), param_line=param_line), point


@pytest.fixture(scope="module")
def run(logic, tmp_path_factory):
    """The steps and the sampled voltages of the one transient (through the ngspice cache)."""
    wd = tmp_path_factory.mktemp("dc")
    steps = dc_sequence(logic.statetable.inputs)
    deck, point = dc_deck(netlists.plain(CELL, wd), steps)
    res = simulate([(deck, point)], wd / "run", workers=1, progress=lambda *a: None)[0]
    return steps, res


# ---------------------------------------------------------------- from voltages to a table

def decide(v: float, vdd: float) -> int | None:
    """0 below LO*VDD, 1 above HI*VDD, None (undecided) between."""
    if v < LO * vdd:
        return 0
    if v > HI * vdd:
        return 1
    return None


def samples(res: dict, n_steps: int) -> list[dict[str, float]]:
    """The voltages at the end of every step (one edge before the next step starts).  A
    missing vector raises KeyError."""
    t = res["time"]
    names = {"CLK": "v(clk)", "GATE": "v(gate)", "SCE": "v(sce)", "GCLK": "v(gclk)",
             "int_GATE": NODE_VEC}
    at = [(k + 1) * STEP - EDGE for k in range(n_steps)]
    if t[-1] < at[-1]:
        raise ValueError(f"the transient ends at {t[-1]:g} s, before the last sample")
    return [{n: float(np.interp(x, t, res[vec])) for n, vec in names.items()} for x in at]


def dc_table(steps: list[dict[str, int]], sampled: list[dict[str, float]], inputs, node: str,
             vdd: float):
    """{(input bits, previous node bit): (next node bit, GCLK bit)} from the decided samples,
    and the problems: an undecided sample, an input not at its stimulus level, a point
    observed with two results, a point of the full space not observed."""
    problems: list[str] = []
    table: dict[tuple, tuple[int, int]] = {}
    prev = None
    for k, (s, v) in enumerate(zip(steps, sampled)):
        bits = {n: decide(x, vdd) for n, x in v.items()}
        und = sorted(n for n, b in bits.items() if b is None)
        if und:
            problems.append(f"step {k}: undecided {', '.join(f'{n}={v[n]:.3f} V' for n in und)}")
        wrong = [n for n in inputs if bits[n] is not None and bits[n] != s[n]]
        if wrong:
            problems.append(f"step {k}: inputs {wrong} not at their stimulus levels {s}")
        if k > 0 and prev is not None and not und and not wrong:
            key = (tuple(s[n] for n in inputs), prev)
            got = (bits[node], bits["GCLK"])
            if key in table and table[key] != got:
                problems.append(f"step {k}: point {key} gave {got}, and {table[key]} before")
            table.setdefault(key, got)
        prev = bits[node]
    for key in itertools.product(itertools.product((0, 1), repeat=len(inputs)), (0, 1)):
        if key not in table:
            problems.append(f"point {key} (inputs, previous {node}) was not observed")
    return table, problems


def disagreements(cl, table: dict) -> list[tuple[tuple, str, int, int | None]]:
    """(point, quantity, DC value, table value) wherever the statetable's evaluation or
    GCLK's state_function differs from the DC table."""
    st = cl.statetable
    node = st.nodes[0]
    fn = cl.pin("GCLK").state_function
    out = []
    for key, (nxt, gclk) in sorted(table.items()):
        ins = dict(zip(st.inputs, key[0]))
        want = statetable_next(st, ins, {node: key[1]})[node]
        if want != nxt:
            out.append((key, node, nxt, want))
        g = fn.evaluate({**ins, node: nxt})
        if g != gclk:
            out.append((key, "GCLK", gclk, g))
    return out


def row_points(st, row) -> set[tuple]:
    """The points (input bits, previous node bit) a row of the statetable covers."""
    pts = set()
    for key in itertools.product(itertools.product((0, 1), repeat=len(st.inputs)), (0, 1)):
        ok = all(sym == "-" or (sym == "H") == bool(b) for sym, b in zip(row.inputs, key[0]))
        ok = ok and all(sym == "-" or (sym == "H") == bool(key[1]) for sym in row.current)
        if ok:
            pts.add(key)
    return pts


# ---------------------------------------------------------------- the checks

@pytest.fixture(scope="module")
def measured(run, logic):
    steps, res = run
    st = logic.statetable
    return dc_table(steps, samples(res, len(steps)), st.inputs, st.nodes[0], C.vdd)


def test_sequence_covers_every_point_one_input_at_a_time():
    steps = dc_sequence(("CLK", "GATE", "SCE"))
    assert all(sum(a[k] != b[k] for k in a) == 1 for a, b in zip(steps, steps[1:]))
    assert steps[0] == {"CLK": 0, "GATE": 0, "SCE": 0}
    # which points it reaches is checked on the statetable's own evaluation
    # (test_judge_passes_ideal_samples) and on the simulation (test_dc_table_is_complete_and_decided)


def test_dc_table_is_complete_and_decided(measured):
    table, problems = measured
    assert problems == []
    assert len(table) == 16


def test_shipped_statetable_agrees_with_the_dc_table_point_by_point(measured, logic):
    table, problems = measured
    assert problems == []
    assert disagreements(logic, table) == []
    # every row of the table was met at every point it covers, previous state included
    st = logic.statetable
    for row in st.rows:
        assert row_points(st, row) <= set(table), row.text


def _with_statetable(cut: Path, group_text: str) -> str:
    text = cut.read_text()
    m = re.search(r"statetable \(.*?\n\s*\}\n", text, re.S)
    assert m and "table :" in m.group(0)
    return text.replace(m.group(0), group_text.strip() + "\n", 1)


def test_flipped_row_disagrees_at_exactly_that_row(measured, logic, cut):
    table, problems = measured
    assert problems == []
    body = re.sub(r"/\*.*?\*/", "", FLIPPED.read_text(), flags=re.S)
    bad = cell_logic(parse(_with_statetable(cut, body), str(FLIPPED)), CELL)
    good_rows, bad_rows = logic.statetable.rows, bad.statetable.rows
    # the case is the shipped table with one row's next state changed
    assert len(good_rows) == len(bad_rows)
    differ = [k for k, (a, b) in enumerate(zip(good_rows, bad_rows)) if a != b]
    assert differ == [FLIPPED_ROW]
    a, b = good_rows[FLIPPED_ROW], bad_rows[FLIPPED_ROW]
    assert (a.inputs, a.current) == (b.inputs, b.current) and a.next != b.next
    found = disagreements(bad, table)
    assert found
    assert {f[1] for f in found} == {"int_GATE"}
    assert {f[0] for f in found} == row_points(bad.statetable, b)
    for key, _, dc, want in found:
        assert dc == 1 and want == 0


# ---------------------------------------------------------------- the judge on made-up samples

@pytest.mark.parametrize("frac, bit", [(LO - 0.01, 0), (LO + 0.01, None), (0.5, None),
                                       (HI - 0.01, None), (HI + 0.01, 1)])
def test_decide_thresholds_on_each_side(frac, bit):
    assert decide(frac * C.vdd, C.vdd) == bit


def _ideal(steps, node_bits):
    """Made-up samples at the rails: the inputs at their stimulus levels, the node as given,
    GCLK = CLK * node."""
    out = []
    for s, bit in zip(steps, node_bits):
        v = {n: s[n] * C.vdd for n in ("CLK", "GATE", "SCE")}
        v["int_GATE"] = bit * C.vdd
        v["GCLK"] = (s["CLK"] & bit) * C.vdd
        out.append(v)
    return out


def _model_bits(logic, steps):
    """The node's value at every step by the statetable itself, from 0 before the first."""
    bits, cur = [], 0
    for s in steps:
        cur = statetable_next(logic.statetable, s, {"int_GATE": cur})["int_GATE"]
        bits.append(cur)
    return bits


def test_judge_passes_ideal_samples(logic):
    steps = dc_sequence(logic.statetable.inputs)
    table, problems = dc_table(steps, _ideal(steps, _model_bits(logic, steps)),
                               logic.statetable.inputs, "int_GATE", C.vdd)
    assert problems == [] and len(table) == 16
    assert disagreements(logic, table) == []


def test_judge_fails_an_undecided_sample(logic):
    steps = dc_sequence(logic.statetable.inputs)
    bits = _model_bits(logic, steps)
    sampled = _ideal(steps, bits)
    sampled[7]["int_GATE"] = 0.5 * C.vdd
    _, problems = dc_table(steps, sampled, logic.statetable.inputs, "int_GATE", C.vdd)
    assert any(p.startswith("step 7: undecided int_GATE=0.600 V") for p in problems), problems


def test_judge_fails_a_point_seen_two_ways_and_a_missing_point(logic):
    steps = dc_sequence(logic.statetable.inputs)
    bits = _model_bits(logic, steps)
    # the hold at the end: flip the node at the last step only
    bits2 = bits[:-1] + [1 - bits[-1]]
    _, problems = dc_table(steps, _ideal(steps, bits2), logic.statetable.inputs, "int_GATE", C.vdd)
    assert any("gave" in p and "before" in p for p in problems), problems
    # a sequence cut short leaves points unobserved
    _, problems = dc_table(steps[:10], _ideal(steps[:10], bits[:10]), logic.statetable.inputs,
                           "int_GATE", C.vdd)
    assert any("was not observed" in p for p in problems), problems


def test_judge_fails_an_input_off_its_level(logic):
    steps = dc_sequence(logic.statetable.inputs)
    sampled = _ideal(steps, _model_bits(logic, steps))
    sampled[3]["SCE"] = C.vdd - sampled[3]["SCE"]
    _, problems = dc_table(steps, sampled, logic.statetable.inputs, "int_GATE", C.vdd)
    assert any(p.startswith("step 3: inputs ['SCE']") for p in problems), problems


def test_missing_node_vector_fails(run):
    steps, res = run
    cut = {k: v for k, v in res.items() if k != NODE_VEC}
    with pytest.raises(KeyError):
        samples(cut, len(steps))
    short = {k: v[: len(v) // 2] for k, v in res.items()}
    with pytest.raises(ValueError, match="before the last sample"):
        samples(short, len(steps))


def test_statetable_of_a_cell_without_one_cannot_be_checked(cut):
    text = cut.read_text()
    m = re.search(r"statetable \(.*?\n\s*\}\n", text, re.S)
    with pytest.raises(LogicError):
        cell_logic(parse(text.replace(m.group(0), ""), "no statetable"), CELL)

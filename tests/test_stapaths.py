"""Tests of the multi-flop OpenSTA check (etwave/stapaths.py).

Inputs are in tests/cases/stapaths/ (README there): a made-up Liberty of the four flops
whose table values come from the formula in this file (a test checks the file against
it), the printed output of sta on it, and garbled copies of that output.  The test
that runs the whole check reads the kit's shipped typ Liberty at run time as a test
input only (never a pass mark of our models) and simulates the kit's plain netlists.
The real `sta` and ngspice run here; a missing tool fails a test, none is skipped.
"""
from __future__ import annotations

import dataclasses
import math
import re
import time
from pathlib import Path

import numpy as np
import pytest

from etwave import kit, netlists, stapaths, tools
from etwave.corner import get as get_corner
from etwave.liberty import parse_file, read_header
from etwave.stapaths import (OFF_GRID, Comparison, FlopSpec, StaPathsError, compare,
                             expected_keys)

CASES = Path(__file__).parent / "cases" / "stapaths"
MADEUP = CASES / "madeup_four.lib"
CAPTURED = CASES / "madeup_sta_output.txt"

# The four flops, written out from the cells' logic (ff groups of the kit's cells):
# sdfrbpq_1 is held at SCE=0 (D is captured), sdfbbp_1 at SCE=1 (SCD is captured), so
# both conditional CLK arcs of a scan flop are reported.
SPECS = [
    FlopSpec("sg13g2_dfrbp_1", clock="CLK", clock_edge="rise", data="D", clear="RESET_B",
             clear_level=0, outputs=(("Q", False), ("Q_N", True))),
    FlopSpec("sg13g2_dfrbpq_2", clock="CLK", clock_edge="rise", data="D", clear="RESET_B",
             clear_level=0, outputs=(("Q", False),)),
    FlopSpec("sg13g2_sdfrbpq_1", clock="CLK", clock_edge="rise", data="D", clear="RESET_B",
             clear_level=0, side=(("SCD", 0), ("SCE", 0)), outputs=(("Q", False),)),
    FlopSpec("sg13g2_sdfbbp_1", clock="CLK", clock_edge="rise", data="SCD", clear="RESET_B",
             clear_level=0, preset="SET_B", preset_level=0, side=(("D", 0), ("SCE", 1)),
             outputs=(("Q", False), ("Q_N", True))),
]
SCE_OF = {"sg13g2_sdfrbpq_1": 0, "sg13g2_sdfbbp_1": 1}


# ---------------------------------------------------------------- the made-up library

# (cell, output, related pin, timing_type, timing_sense, when) of every timing group in
# madeup_four.lib, in file order.
MADEUP_ARCS = [
    ("sg13g2_dfrbp_1", "Q", "CLK", "rising_edge", "non_unate", None),
    ("sg13g2_dfrbp_1", "Q", "RESET_B", "clear", "positive_unate", None),
    ("sg13g2_dfrbp_1", "Q_N", "CLK", "rising_edge", "non_unate", None),
    ("sg13g2_dfrbp_1", "Q_N", "RESET_B", "preset", "negative_unate", None),
    ("sg13g2_dfrbpq_2", "Q", "CLK", "rising_edge", "non_unate", None),
    ("sg13g2_dfrbpq_2", "Q", "RESET_B", "clear", "positive_unate", None),
    ("sg13g2_sdfrbpq_1", "Q", "CLK", "rising_edge", "non_unate", "SCE"),
    ("sg13g2_sdfrbpq_1", "Q", "CLK", "rising_edge", "non_unate", "!SCE"),
    ("sg13g2_sdfrbpq_1", "Q", "CLK", "rising_edge", "non_unate", None),
    ("sg13g2_sdfrbpq_1", "Q", "RESET_B", "clear", "positive_unate", None),
    ("sg13g2_sdfbbp_1", "Q", "CLK", "rising_edge", "non_unate", "SCE"),
    ("sg13g2_sdfbbp_1", "Q", "CLK", "rising_edge", "non_unate", "!SCE"),
    ("sg13g2_sdfbbp_1", "Q", "CLK", "rising_edge", "non_unate", None),
    ("sg13g2_sdfbbp_1", "Q", "RESET_B", "clear", "positive_unate", None),
    ("sg13g2_sdfbbp_1", "Q", "SET_B", "preset", "negative_unate", None),
    ("sg13g2_sdfbbp_1", "Q_N", "CLK", "rising_edge", "non_unate", "SCE"),
    ("sg13g2_sdfbbp_1", "Q_N", "CLK", "rising_edge", "non_unate", "!SCE"),
    ("sg13g2_sdfbbp_1", "Q_N", "CLK", "rising_edge", "non_unate", None),
    ("sg13g2_sdfbbp_1", "Q_N", "RESET_B", "preset", "negative_unate", None),
    ("sg13g2_sdfbbp_1", "Q_N", "SET_B", "clear", "positive_unate", None),
]
IDX1 = (0.01, 2.6)      # input_net_transition, ns: every OFF_GRID slew lies inside
IDX2 = (0.001, 0.31)    # total_output_net_capacitance, pF: every OFF_GRID load lies inside


def madeup_table(a: int, quantity: str) -> list[list[float]]:
    """The made-up 2x2 table of arc number a: every corner differs, and the
    unconditional CLK arcs of the scan flops are the slowest of their cell."""
    arc = MADEUP_ARCS[a]
    default_scan = arc[3] == "rising_edge" and arc[0].startswith("sg13g2_sdf") and arc[5] is None
    if quantity.startswith("cell_"):
        b = 0.11 + 0.013 * a + (0.4 if default_scan else 0.0) + (0.005 if quantity == "cell_fall" else 0.0)
        t = [[b, b + 0.21], [b + 0.37, b + 0.61]]
    else:
        b = 0.021 + 0.003 * a + (0.002 if quantity == "fall_transition" else 0.0)
        t = [[b, b + 0.41], [b + 0.05, b + 0.47]]
    return [[round(v, 4) for v in row] for row in t]


def _quantities(arc) -> tuple[str, ...]:
    _, _, _, ttype, sense, _ = arc
    if ttype == "rising_edge":
        return ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
    if ttype == "clear":
        return ("cell_fall", "fall_transition")
    return ("cell_rise", "rise_transition")


PIN_CAPS = {"CLK": 0.0031, "D": 0.0022, "RESET_B": 0.0027, "SCD": 0.0021, "SCE": 0.0034, "SET_B": 0.0029}
CELL_PINS = {
    "sg13g2_dfrbp_1": (("CLK", "D", "RESET_B"), ("Q", "Q_N"), '"D"', None),
    "sg13g2_dfrbpq_2": (("CLK", "D", "RESET_B"), ("Q",), '"D"', None),
    "sg13g2_sdfrbpq_1": (("CLK", "D", "RESET_B", "SCD", "SCE"), ("Q",), '"(SCE*SCD)+(!SCE*D)"', None),
    "sg13g2_sdfbbp_1": (("CLK", "D", "RESET_B", "SCD", "SCE", "SET_B"), ("Q", "Q_N"),
                        '"(SCE*SCD)+(!SCE*D)"', '"!SET_B"'),
}


def madeup_liberty_text() -> str:
    out = ["/* etwave test input: a made-up library of four flops with made-up numbers, written",
           "   by tests/test_stapaths.py (madeup_liberty_text); no value is taken from a kit file. */",
           "library (etwave_madeup_four) {",
           "  delay_model : table_lookup;", "  capacitive_load_unit (1,pf);",
           '  current_unit : "1uA";', '  leakage_power_unit : "1pW";',
           '  pulling_resistance_unit : "1kohm";', '  time_unit : "1ns";', '  voltage_unit : "1V";',
           "  input_threshold_pct_fall : 50;", "  input_threshold_pct_rise : 50;",
           "  output_threshold_pct_fall : 50;", "  output_threshold_pct_rise : 50;",
           "  slew_derate_from_library : 1;",
           "  slew_lower_threshold_pct_fall : 20;", "  slew_lower_threshold_pct_rise : 20;",
           "  slew_upper_threshold_pct_fall : 80;", "  slew_upper_threshold_pct_rise : 80;",
           "  nom_process : 1;", "  nom_temperature : 25;", "  nom_voltage : 1.2;",
           "  default_max_transition : 2.6;", "  default_max_capacitance : 0.31;",
           "  operating_conditions (etwave_madeup_four) {",
           "    process : 1;", "    temperature : 25;", "    voltage : 1.2;", "  }",
           "  default_operating_conditions : etwave_madeup_four;",
           "  lu_table_template (madeup_2x2) {",
           "    variable_1 : input_net_transition;",
           "    variable_2 : total_output_net_capacitance;",
           f'    index_1 ("{IDX1[0]}, {IDX1[1]}");',
           f'    index_2 ("{IDX2[0]}, {IDX2[1]}");', "  }"]
    for cell, (ins, outs, next_state, preset) in CELL_PINS.items():
        out += [f"  cell ({cell}) {{", "    area : 50;", "    ff (IQ, IQN) {",
                f"      next_state : {next_state};", '      clocked_on : "CLK";', '      clear : "!RESET_B";']
        if preset:
            out += [f"      preset : {preset};", '      clear_preset_var1 : "H";',
                    '      clear_preset_var2 : "L";']
        out += ["    }"]
        for p in ins:
            out += [f"    pin ({p}) {{", "      direction : input;"]
            if p == "CLK":
                out += ["      clock : true;"]
            out += [f"      capacitance : {PIN_CAPS[p]};", "    }"]
        for o in outs:
            out += [f"    pin ({o}) {{", "      direction : output;",
                    f'      function : "{"IQ" if o == "Q" else "IQN"}";', "      max_capacitance : 0.31;"]
            for a, arc in enumerate(MADEUP_ARCS):
                if arc[0] != cell or arc[1] != o:
                    continue
                out += ["      timing () {", f'        related_pin : "{arc[2]}";',
                        f"        timing_type : {arc[3]};", f"        timing_sense : {arc[4]};"]
                if arc[5]:
                    cond = arc[5]
                    sdf = f"{cond.lstrip('!')} == 1'b{0 if cond.startswith('!') else 1}"
                    out += [f'        when : "{cond}";', f'        sdf_cond : "{sdf}";']
                for q in _quantities(arc):
                    t = madeup_table(a, q)
                    rows = ", ".join('"' + ", ".join(f"{v:.4f}" for v in r) + '"' for r in t)
                    out += [f"        {q} (madeup_2x2) {{", f"          values ({rows});", "        }"]
                out += ["      }"]
            out += ["    }"]
        out += ["  }"]
    out += ["}"]
    return "\n".join(out) + "\n"


def bilinear(table, x, y):
    """Bilinear interpolation on the 2x2 made-up table, written out for the test."""
    tx = (x - IDX1[0]) / (IDX1[1] - IDX1[0])
    ty = (y - IDX2[0]) / (IDX2[1] - IDX2[0])
    assert 0 < tx < 1 and 0 < ty < 1, "test point must be off the grid"
    low = table[0][0] + (table[0][1] - table[0][0]) * ty
    high = table[1][0] + (table[1][1] - table[1][0]) * ty
    return low + (high - low) * tx


def test_madeup_library_is_the_formula():
    assert MADEUP.read_text() == madeup_liberty_text()
    # every corner of every table differs from the others of that table
    for a, arc in enumerate(MADEUP_ARCS):
        for q in _quantities(arc):
            vals = [v for r in madeup_table(a, q) for v in r]
            assert len(set(vals)) == 4, (arc, q)


def test_hand_bilinear_sample():
    # arc 0 cell_rise: [[0.11, 0.32], [0.48, 0.72]] at slew 0.88 ns, load 0.0512 pF:
    # tx = 0.87/2.59 = 0.335907; ty = 0.0502/0.309 = 0.162460
    # low = 0.11 + 0.21*0.162460 = 0.144117; high = 0.48 + 0.24*0.162460 = 0.518990
    # value = 0.144117 + 0.374874*0.335907 = 0.270040
    assert madeup_table(0, "cell_rise") == [[0.11, 0.32], [0.48, 0.72]]
    assert bilinear(madeup_table(0, "cell_rise"), 0.88, 0.0512) == pytest.approx(0.270040, abs=2e-6)


def _arc_index(cell, out, rel, when):
    return next(a for a, arc in enumerate(MADEUP_ARCS)
                if arc[:3] == (cell, out, rel) and arc[5] == when)


def expected_madeup(spec: FlopSpec, key, when_of_clock) -> tuple[float, float]:
    """Arrival and slew of one arc of the made-up library for a key, computed here, not by the code under test."""
    _, out, rel, edge = key
    og = OFF_GRID[spec.cell]
    when = when_of_clock if rel == spec.clock else None
    a = _arc_index(spec.cell, out, rel, when)
    slew_in, load = dict(og.slews)[rel], dict(og.loads)[out]
    return (bilinear(madeup_table(a, f"cell_{edge}"), slew_in, load),
            bilinear(madeup_table(a, f"{edge}_transition"), slew_in, load))


def expected_sta(spec: FlopSpec, key) -> tuple[float, float]:
    """What OpenSTA reports (measured behaviour, see etwave.stapaths): the arrival of the
    arc the case values select; the slew of that arc, except for a scan flop's CLK arcs,
    where it is the worst over the SCE, !SCE and unconditional arcs."""
    arr, slew = expected_madeup(spec, key, _when_for(spec))
    if spec.cell in SCE_OF and key[2] == spec.clock:
        slew = max(expected_madeup(spec, key, w)[1] for w in ("SCE", "!SCE", None))
    return arr, slew


def _when_for(spec: FlopSpec) -> str | None:
    if spec.cell not in SCE_OF:
        return None
    return "SCE" if SCE_OF[spec.cell] else "!SCE"


# ---------------------------------------------------------------- off-grid constants


def test_off_grid_points_lie_between_the_kit_grid_points():
    from etwave.libwrite import read_table
    shipped = parse_file(kit.liberty("sg13g2_stdcell_typ_1p20V_25C"))
    slews, loads = [], []
    for s in SPECS:
        pin = shipped.cell(s.cell).find("pin", "Q")[0]
        timing = [g for g in pin.find("timing") if g.get("related_pin").text == "CLK"][0]
        i1, i2, _ = read_table(timing.find("cell_rise")[0])
        og = OFF_GRID[s.cell]
        for p in s.driven():
            v = og.slew(s.cell, p)
            assert i1[0] < v < i1[-1] and v not in i1, (s.cell, p, v, i1)
            slews.append((v, int(np.searchsorted(i1, v))))
        for p, _ in s.outputs:
            v = og.load(s.cell, p)
            assert i2[0] < v < i2[-1] and v not in i2, (s.cell, p, v, i2)
            loads.append((v, int(np.searchsorted(i2, v))))
        assert len(i1) == 7 and len(i2) == 7
    # different per flop, and every interval of both axes used (the last ones included)
    assert len({v for v, _ in slews}) == len(slews)
    assert len({v for v, _ in loads}) == len(loads)
    assert {k for _, k in slews} >= set(range(1, 7))
    assert {k for _, k in loads} >= set(range(1, 7))


# ---------------------------------------------------------------- OpenSTA on the made-up library


@pytest.fixture(scope="module")
def madeup_run(tmp_path_factory):
    return stapaths.run_sta_full([MADEUP], SPECS, tmp_path_factory.mktemp("sta_madeup"))


def test_sta_reads_every_key_with_the_hand_values(madeup_run):
    vals = madeup_run.values
    assert sorted(vals) == sorted(expected_keys(SPECS))
    assert len(vals) == 20
    for s in SPECS:
        for key in expected_keys([s]):
            want = expected_sta(s, key)
            got = vals[key]
            assert got[0] == pytest.approx(want[0], abs=2e-6), key
            assert got[1] == pytest.approx(want[1], abs=2e-6), key


def test_when_arcs_under_case_analysis(madeup_run):
    """SCE=0 picks the '!SCE' arc, SCE=1 the 'SCE' arc; the unconditional arc (the slowest
    in the made-up library) is disabled although it is enabled by no condition."""
    vals = madeup_run.values
    for cell, sce in SCE_OF.items():
        s = next(x for x in SPECS if x.cell == cell)
        for key in [k for k in expected_keys([s]) if k[2] == "CLK"]:
            picked = expected_madeup(s, key, "SCE" if sce else "!SCE")
            other = expected_madeup(s, key, "!SCE" if sce else "SCE")
            default = expected_madeup(s, key, None)
            assert vals[key][0] == pytest.approx(picked[0], abs=2e-6)
            assert abs(vals[key][0] - other[0]) > 1e-3
            assert abs(vals[key][0] - default[0]) > 0.3
            # the slew is the worst of the three arcs (the unconditional one here), although
            # the unconditional arc is disabled for the arrival
            assert default[1] > max(picked[1], other[1]) + 1e-3
            assert vals[key][1] == pytest.approx(default[1], abs=2e-6)


def test_when_arcs_without_case_analysis_take_the_worst(tmp_path):
    """With no case value on SCE, every CLK arc is enabled and the report takes the worst
    (the unconditional arc, the slowest here)."""
    net = tmp_path / f"{stapaths.TOP}.v"
    net.write_text(stapaths.verilog_top(SPECS))
    script = stapaths.sta_script([MADEUP], SPECS, net)
    assert script.count("set_case_analysis") == 4
    script = "\n".join(ln for ln in script.splitlines() if not ln.startswith("set_case_analysis"))
    run = tools.run_sta(script, tmp_path, 120)
    vals = stapaths.parse_sta_output(run.output, SPECS)
    for cell in SCE_OF:
        s = next(x for x in SPECS if x.cell == cell)
        for key in [k for k in expected_keys([s]) if k[2] == "CLK"]:
            assert vals[key][0] == pytest.approx(expected_madeup(s, key, None)[0], abs=2e-6)


def test_pin_slew_is_the_worst_arc_and_arc_slew_its_own(madeup_run):
    """OpenSTA keeps one slew per pin and edge, the worst over the arcs into it (measured
    here): the path slew of an arc whose own slew is smaller shows the larger one."""
    sec = madeup_run.sections
    s = SPECS[0]
    k_clk = (s.instance, "Q", "CLK", "fall")
    k_clr = (s.instance, "Q", "RESET_B", "fall")
    own_clk = expected_madeup(s, k_clk, None)[1]
    own_clr = expected_madeup(s, k_clr, None)[1]
    assert own_clk != pytest.approx(own_clr, abs=1e-4)
    assert sec.arc_slew[k_clk] == pytest.approx(own_clk, abs=2e-6)
    assert sec.arc_slew[k_clr] == pytest.approx(own_clr, abs=2e-6)
    worst = max(own_clk, own_clr)
    assert sec.pin_slew[k_clk] == pytest.approx(worst, abs=2e-6)
    assert sec.pin_slew[k_clr] == pytest.approx(worst, abs=2e-6)


def test_captured_output_parses_to_the_live_values(madeup_run):
    assert stapaths.parse_sta_output(CAPTURED.read_text(), SPECS) == madeup_run.values


@pytest.mark.parametrize("name, pattern", [
    ("madeup_sta_output_missing_section.txt", "missing"),
    ("madeup_sta_output_unparsed_line.txt", "unparsed line"),
    ("madeup_sta_output_warning.txt", "Warning"),
])
def test_garbled_captured_outputs_raise(name, pattern):
    with pytest.raises(StaPathsError, match=pattern):
        stapaths.parse_sta_output((CASES / name).read_text(), SPECS)


EXT_LINE = "                           0.000000    0.000000 v input external delay\n"
CLOCK_NET_LINE = "                           0.000000    0.000000   clock network delay (ideal)\n"


def _garble(text: str, old: str, new: str, count: int = 1) -> str:
    assert old in text
    return text.replace(old, new, count)


@pytest.mark.parametrize("how, pattern", [
    ("no final marker", "final marker"),
    ("line outside", "outside the report sections"),
    ("section twice", "appears twice"),
    ("units missing", "UNITS"),
    ("wrong slew", "slew at"),
    ("wrong load", "load at"),
    ("wrong edge", "edge"),
    ("external delay not zero", "input external delay"),
    ("external delay wrong edge", "input external delay edge rise, not fall"),
    ("external delay missing", "expected 1 'input external delay'"),
    ("external delay on a clock path", "expected 0 'input external delay'"),
    ("external delay garbled", "unparsed line"),
    ("no paths", "expected one path"),
    ("arc arrival differs", "differs"),
    ("empty", "final marker"),
])
def test_garbled_output_raises(how, pattern):
    text = CAPTURED.read_text()
    if how == "no final marker":
        text = _garble(text, tools.STA_DONE, "")
    elif how == "line outside":
        text = _garble(text, "ETWAVE_UNITS_END\n", "ETWAVE_UNITS_END\nsomething else\n")
    elif how == "section twice":
        i = text.index("ETWAVE_BEGIN PATH")
        j = text.index("ETWAVE_BEGIN ARC")
        text = text[:j] + text[i:j] + text[j:]
    elif how == "units missing":
        text = re.sub(r"ETWAVE_UNITS_BEGIN.*?ETWAVE_UNITS_END\n", "", text, flags=re.S)
    elif how == "wrong slew":
        text = _garble(text, "0.041200    0.000000    0.000000 ^ u_sg13g2_dfrbp_1/CLK",
                       "0.041300    0.000000    0.000000 ^ u_sg13g2_dfrbp_1/CLK")
    elif how == "wrong load":
        text = re.sub(r"   0\.015700(\s+\S+\s+\S+\s+\S+ \^ u_sg13g2_dfrbp_1/Q )", r"   0.015800\1", text, count=1)
    elif how == "wrong edge":
        text = re.sub(r"(\S+ )\^( f0_q \(out\))", r"\1v\2", text, count=1)
    elif how == "external delay not zero":
        text = _garble(text, "0.000000    0.000000 v input external delay",
                       "0.100000    0.100000 v input external delay")
    elif how == "external delay wrong edge":
        text = _garble(text, EXT_LINE, EXT_LINE.replace(" v ", " ^ "))
    elif how == "external delay missing":
        text = _garble(text, EXT_LINE, "")
    elif how == "external delay on a clock path":
        # the first section is PATH u_sg13g2_dfrbp_1 Q CLK rise; its first clock network line
        assert text.index("ETWAVE_BEGIN PATH u_sg13g2_dfrbp_1 Q CLK rise") < text.index(CLOCK_NET_LINE)
        text = _garble(text, CLOCK_NET_LINE, CLOCK_NET_LINE + EXT_LINE)
    elif how == "external delay garbled":
        text = _garble(text, EXT_LINE, EXT_LINE.replace(" v ", "   "))
    elif how == "no paths":
        i = text.index("Startpoint:")
        j = text.index("ETWAVE_END PATH")
        text = text[:i] + "No paths found.\n" + text[j:]
    elif how == "arc arrival differs":
        m = re.search(r"ETWAVE_BEGIN ARC .*?\n(.*?)ETWAVE_END ARC", text, flags=re.S)
        body = m.group(1)
        new = body.replace("data arrival time", "data arrival time", 1)
        new = re.sub(r"(\d+\.\d+)(\s+)(\d+\.\d+)( [\^v] u_sg13g2_dfrbp_1/Q )",
                     lambda mm: f"{float(mm.group(1)) + 0.01:.6f}{mm.group(2)}{float(mm.group(3)) + 0.01:.6f}{mm.group(4)}",
                     new, count=1)
        assert new != body
        text = text.replace(body, new, 1)
    elif how == "empty":
        text = ""
    with pytest.raises(StaPathsError, match=pattern):
        stapaths.parse_sta_output(text, SPECS)


@pytest.mark.parametrize("delay, time, passes", [
    ("-0.000003", "0.000000", False),      # delay just past the 2e-6 ns limit, each side
    (" 0.000003", "0.000000", False),
    ("-0.000002", "0.000000", True),       # and at the limit
    (" 0.000002", "0.000000", True),
    ("0.000000", "-0.000003", False),      # time just past, each side
    ("0.000000", " 0.000003", False),
    ("0.000000", "-0.000002", True),
    ("0.000000", " 0.000002", True),
])
def test_external_delay_limit(delay, time, passes):
    """The input external delay row must show the 0 ns input delay the script sets,
    within TIME_TOL_NS (2e-6 ns, the last digit of -digits 6 and one more)."""
    text = CAPTURED.read_text()
    line = EXT_LINE.replace("   0.000000    0.000000 v",
                            f"  {delay:>9}   {time:>9} v")
    assert len(line) == len(EXT_LINE) and line != EXT_LINE
    text = _garble(text, EXT_LINE, line)
    if passes:
        assert stapaths.parse_sta_output(text, SPECS) == stapaths.parse_sta_output(CAPTURED.read_text(), SPECS)
    else:
        with pytest.raises(StaPathsError, match="input external delay .* not the 0 asked for"):
            stapaths.parse_sta_output(text, SPECS)


def test_missing_liberty_raises(tmp_path):
    with pytest.raises(StaPathsError, match="Liberty file missing"):
        stapaths.run_sta([tmp_path / "nokit.lib"], SPECS, tmp_path)


def test_garbled_liberty_raises(tmp_path):
    bad = tmp_path / "garbled.lib"
    bad.write_text(MADEUP.read_text().replace("values (", "values ((", 1))
    with pytest.raises(tools.ToolError):
        stapaths.run_sta([bad], SPECS, tmp_path / "w")


def test_library_missing_a_cell_raises(tmp_path):
    """A Liberty without one of the flops: sta cannot link (it prints a warning or error)."""
    text = MADEUP.read_text()
    i = text.index("  cell (sg13g2_dfrbpq_2)")
    j = text.index("  cell (sg13g2_sdfrbpq_1)")
    lib = tmp_path / "three.lib"
    lib.write_text(text[:i] + text[j:])
    with pytest.raises(tools.ToolError):
        stapaths.run_sta([lib], SPECS, tmp_path / "w")


def test_library_missing_an_arc_is_a_miss_not_a_crash(tmp_path):
    """Without the SET_B->Q preset arc OpenSTA finds no such path: that is a verdict (OpenSTA
    disagrees with ngspice, which shows the path), so the comparison fails on exactly those
    rows, by an infinite ratio, while the other rows stand; never a pass."""
    text = MADEUP.read_text()
    a = _arc_index("sg13g2_sdfbbp_1", "Q", "SET_B", None)
    t = madeup_table(a, "cell_rise")
    row = '"' + ", ".join(f"{v:.4f}" for v in t[0]) + '"'
    k = text.index(row)
    i = text.rindex("      timing () {", 0, k)
    j = text.index("\n      }\n", k) + len("\n      }\n")
    lib = tmp_path / "no_preset.lib"
    lib.write_text(text[:i] + text[j:])
    got = stapaths.run_sta([lib], SPECS, tmp_path / "w")
    gone = [k for k, v in got.items() if v == (None, None)]
    assert gone and all(k[1] == "Q" and k[2] == "SET_B" for k in gone), gone
    spice = {k: (v if v != (None, None) else (0.3, 0.05)) for k, v in got.items()}
    c = stapaths.compare(got, spice)
    bad = [r for r in c.rows if not r.ok]
    assert {r.key for r in bad} == set(gone) and all(r.ratio == float("inf") for r in bad)
    assert all(r.ok for r in c.rows if r.key not in gone)
    g = stapaths.gate(c, "plain")
    assert not g.ok and not g.problems
    assert all("OpenSTA times no such path" in f.detail for f in g.figures if not f.ok)


def test_a_no_path_section_beside_a_timed_one_raises():
    """'No paths found.' in the PATH section while the ARC section times the path: OpenSTA
    contradicts itself, and the report cannot be read (covered by the garbled cases too)."""
    text = CAPTURED.read_text()
    i = text.index("Startpoint:")
    j = text.index("ETWAVE_END PATH")
    with pytest.raises(StaPathsError, match="expected one path"):
        stapaths.parse_sta_output(text[:i] + "No paths found.\n" + text[j:], SPECS)


def test_missing_sta_raises(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(tools.ToolMissingError):
        stapaths.run_sta([MADEUP], SPECS, tmp_path / "w")


def test_spec_without_off_grid_point_raises(tmp_path):
    other = dataclasses.replace(SPECS[0], cell="sg13g2_dfrbp_2")
    with pytest.raises(StaPathsError, match="OFF_GRID"):
        stapaths.run_sta([MADEUP], [other], tmp_path)


def test_spec_errors_raise(tmp_path):
    with pytest.raises(StaPathsError, match="twice"):
        stapaths.sta_script([MADEUP], [SPECS[0], SPECS[0]], tmp_path / "x.v")
    with pytest.raises(StaPathsError, match="clock_edge"):
        stapaths.sta_script([MADEUP], [dataclasses.replace(SPECS[0], clock_edge="up")], tmp_path / "x.v")
    with pytest.raises(StaPathsError, match="no flop"):
        stapaths.sta_script([MADEUP], [], tmp_path / "x.v")


# ---------------------------------------------------------------- the verdict


def _vals(arr_ns: float, slew_ns: float, n: int = 5):
    return {("u", f"Q{i}", "CLK", "rise"): (arr_ns + 0.01 * i, slew_ns + 0.01 * i) for i in range(n)}


# (what, reference ns, model ns, passes): just past and just inside each term, each side.
ONE_ROW = [
    ("relative term, too slow, just past", 0.2, 0.2 * 1.0501, False),
    ("relative term, too fast, just past", 0.2, 0.2 * 0.9499, False),
    ("relative term, too slow, just inside", 0.2, 0.2 * 1.0499, True),
    ("relative term, too fast, just inside", 0.2, 0.2 * 0.9501, True),
    ("absolute term, too slow, just past", 0.02, 0.02 + 0.00201, False),
    ("absolute term, too fast, just past", 0.02, 0.02 - 0.00201, False),
    ("absolute term, too slow, just inside", 0.02, 0.02 + 0.00199, True),
    ("absolute term, too fast, just inside", 0.02, 0.02 - 0.00199, True),
]


@pytest.mark.parametrize("what, ref, model, passes", ONE_ROW, ids=[r[0] for r in ONE_ROW])
@pytest.mark.parametrize("quantity", ["arrival", "slew"])
def test_one_arc_of_one_flop_decides_the_verdict(what, ref, model, passes, quantity):
    spice = {k: (0.3 + 0.01 * n, 0.1 + 0.01 * n) for n, k in enumerate(expected_keys(SPECS))}
    sta = dict(spice)
    key = expected_keys(SPECS)[7]          # one arc of one flop (sdfrbpq_1 or another)
    if quantity == "arrival":
        spice[key], sta[key] = (ref, spice[key][1]), (model, spice[key][1])
    else:
        spice[key], sta[key] = (spice[key][0], ref), (spice[key][0], model)
    c = compare(sta, spice)
    assert c.ok is passes
    bad = [r for r in c.rows if not r.ok]
    assert len(bad) == (0 if passes else 1)
    if not passes:
        assert bad[0].key == key and bad[0].quantity == quantity
        assert c.worst is bad[0]
    assert len(c.rows) == 2 * len(expected_keys(SPECS))


def test_worst_row_in_both_orders():
    k1, k2 = ("u", "Q", "CLK", "rise"), ("u", "Q", "CLK", "fall")
    spice = {k1: (0.5, 0.1), k2: (0.5, 0.1)}
    small = {k1: (0.51, 0.1), k2: (0.53, 0.1)}     # k2 the worse
    c = compare(small, spice)
    assert c.worst.key == k2 and c.worst.quantity == "arrival"
    swapped = {k1: (0.53, 0.1), k2: (0.51, 0.1)}   # k1 the worse
    c = compare(swapped, spice)
    assert c.worst.key == k1
    # the smaller error never stands for the worst
    assert c.worst.ratio == max(r.ratio for r in c.rows)
    assert c.worst.ratio > min(r.ratio for r in c.rows)


def test_factor_of_two_fails():
    spice = _vals(0.3, 0.1)
    sta = dict(spice)
    k = next(iter(sta))
    sta[k] = (2 * spice[k][0], spice[k][1])
    assert not compare(sta, spice).ok


@pytest.mark.parametrize("side", ["sta", "spice"])
def test_missing_key_on_either_side_raises(side):
    a = _vals(0.3, 0.1)
    b = dict(a)
    del b[next(iter(b))]
    with pytest.raises(StaPathsError, match="one side only"):
        compare(b, a) if side == "sta" else compare(a, b)


def test_nothing_to_compare_and_not_finite_raise():
    with pytest.raises(StaPathsError):
        compare({}, {})
    a = _vals(0.3, 0.1, 1)
    k = next(iter(a))
    with pytest.raises(StaPathsError, match="finite"):
        compare({k: (float("nan"), 0.1)}, a)
    assert not Comparison([]).ok


def test_gate_has_one_figure_per_row():
    spice = _vals(0.3, 0.1)
    c = compare(spice, spice)
    g = stapaths.gate(c, "plain")
    assert g.ok and len(g.figures) == len(c.rows) == 10


# ---------------------------------------------------------------- ngspice measurement on made-up waveforms


@pytest.fixture(scope="module")
def header():
    h = read_header(parse_file(MADEUP))
    # unequal thresholds and a derate, so that each is used where it belongs
    return dataclasses.replace(h, input_threshold_pct_rise=45.0, input_threshold_pct_fall=55.0,
                               output_threshold_pct_rise=40.0, output_threshold_pct_fall=60.0,
                               slew_lower_threshold_pct_rise=10.0, slew_upper_threshold_pct_rise=90.0,
                               slew_lower_threshold_pct_fall=30.0, slew_upper_threshold_pct_fall=70.0,
                               slew_derate_from_library=0.5)


VDD = 1.2
OUT_START, OUT_RAMP = 0.31e-9, 0.2e-9     # each output edge starts 0.31 ns after its event, lasts 0.2 ns


def _pwl_eval(src: str, t: np.ndarray) -> np.ndarray:
    m = re.search(r"PWL\((.*)\)", src)
    vals = [VDD if v == "{vdd}" else float(v) for v in m.group(1).split()]
    xs, ys = vals[0::2], vals[1::2]
    return np.interp(t, xs, ys)


def _synthetic(plans, t_end):
    t = np.linspace(0, t_end, 400001)
    res = {"time": t}
    for plan in plans:
        for src in plan.sources:
            name, node = src.split()[:2]
            res[f"v({node})"] = _pwl_eval(src, t) if "PWL" in src else np.full_like(t, VDD if "{vdd}" in src else 0.0)
        cps = plan.checkpoints
        for out, inv in plan.spec.outputs:
            pts_t, pts_v = [0.0], [VDD if inv else 0.0]
            for (t0, s0), (t1, s1) in zip(cps, cps[1:]):
                if s0 != s1:
                    start = t0 + OUT_START
                    pts_t += [start, start + OUT_RAMP]
                    pts_t_v = (VDD if (bool(s1) != inv) else 0.0)
                    pts_v += [pts_v[-1], pts_t_v]
            pts_t.append(t_end)
            pts_v.append(pts_v[-1])
            res[f"v({plan.nodes[out]})"] = np.interp(t, pts_t, pts_v)
    return res


def _plans(header):
    return [stapaths.plan_flop(s, i, header) for i, s in enumerate(SPECS)]


def test_measure_on_made_up_waveforms(header):
    plans = _plans(header)
    t_end = max(p.stop for p in plans)
    res = _synthetic(plans, t_end)
    got = stapaths.measure_plans(res, plans, header, VDD)
    assert sorted(got) == sorted(expected_keys(SPECS))
    for plan in plans:
        for ev in plan.events:
            fin = (0.45 if ev.rel_rising else 0.55)
            t_in = ev.start + (fin if ev.rel_rising else 1 - fin) * ev.ramp
            fout = 0.40 if ev.out_rising else 0.60
            t_out = ev.start + OUT_START + (fout if ev.out_rising else 1 - fout) * OUT_RAMP
            span = 0.8 if ev.out_rising else 0.4
            arr, slew = got[ev.key]
            assert arr == pytest.approx((t_out - t_in) * 1e9, abs=1e-5), ev.key
            assert slew == pytest.approx(span * OUT_RAMP / 0.5 * 1e9, abs=1e-5), ev.key


def test_measure_unsettled_output_raises(header):
    plans = _plans(header)
    res = _synthetic(plans, max(p.stop for p in plans))
    t = res["time"]
    p = plans[3]
    node = f"v({p.nodes['Q_N']})"
    v = res[node].copy()
    # Q_N stops at 90% of its swing after the preset edge (state 1: Q_N falls to 0)
    sel = t > 5 * p.slot + OUT_START + OUT_RAMP
    v[sel] = 0.1 * VDD
    res[node] = v
    with pytest.raises(StaPathsError, match="not settled"):
        stapaths.measure_plans(res, plans, header, VDD)


def test_measure_missing_crossing_raises(header):
    plans = _plans(header)
    res = _synthetic(plans, max(p.stop for p in plans))
    t = res["time"]
    p = plans[0]
    node = f"v({p.nodes['CLK']})"
    v = res[node].copy()
    # the first CLK edge stops at 40%: no crossing of the 45% input threshold
    sel = (t > p.slot) & (t < 1.5 * p.slot)
    v[sel] = np.minimum(v[sel], 0.4 * VDD)
    res[node] = v
    with pytest.raises(StaPathsError, match="no rising crossing"):
        stapaths.measure_plans(res, plans, header, VDD)


def test_measure_missing_vector_raises(header):
    plans = _plans(header)
    res = _synthetic(plans, max(p.stop for p in plans))
    del res[f"v({plans[2].nodes['Q']})"]
    with pytest.raises(StaPathsError, match="no vector"):
        stapaths.measure_plans(res, plans, header, VDD)


def test_measure_short_transient_raises(header):
    plans = _plans(header)
    res = _synthetic(plans, max(p.stop for p in plans))
    n = len(res["time"]) // 2
    res = {k: v[:n] for k, v in res.items()}
    with pytest.raises(StaPathsError):
        stapaths.measure_plans(res, plans, header, VDD)


def test_deck_port_errors(tmp_path):
    h = read_header(parse_file(MADEUP))
    corner = get_corner("typ_1p20V_25C")
    nets = {s.cell: netlists.plain(s.cell, tmp_path) for s in SPECS}
    deck, point, plans = stapaths.build_deck(nets, "plain", corner, h, SPECS)
    assert point.tstop == max(p.stop for p in plans)
    assert deck.text.count("\n.subckt") + deck.text.startswith(".subckt") == 4
    with pytest.raises(StaPathsError, match="no netlist"):
        stapaths.build_deck({k: v for k, v in nets.items() if k != "sg13g2_dfrbpq_2"}, "plain",
                            corner, h, SPECS)
    with pytest.raises(StaPathsError, match="no role"):
        stapaths.build_deck(nets, "plain", corner, h,
                            [dataclasses.replace(SPECS[2], side=(("SCD", 0),))] + [SPECS[0]])
    with pytest.raises(StaPathsError, match="no port"):
        stapaths.build_deck(nets, "plain", corner, h,
                            [dataclasses.replace(SPECS[0], side=(("SCE", 0),))])
    missing = tmp_path / "gone.sp"
    with pytest.raises(StaPathsError, match="missing"):
        stapaths.build_deck({**nets, "sg13g2_dfrbp_1": missing}, "plain", corner, h, SPECS)
    other = tmp_path / "other.sp"
    other.write_text(nets["sg13g2_dfrbpq_2"].read_text())    # holds no sg13g2_dfrbp_1
    with pytest.raises(StaPathsError, match="no .subckt sg13g2_dfrbp_1"):
        stapaths.build_deck({**nets, "sg13g2_dfrbp_1": other}, "plain", corner, h, SPECS)


# ---------------------------------------------------------------- the whole check


def test_whole_check_shipped_typ_library_plain_netlists(tmp_path_factory):
    """The shipped typ Liberty (a test input, read at run time) against direct ngspice of
    the kit's plain netlists: every key on both sides, the table printed.  The verdict is
    reported, not asserted: the plain netlist with linear ramps is not the kit's own
    characterisation.  What is asserted is the spec's plain kit-median bound on the median
    error (etwave specification, section "CI must run this check on every landing")."""
    lib = kit.liberty("sg13g2_stdcell_typ_1p20V_25C")
    header = read_header(parse_file(lib))
    corner = get_corner("typ_1p20V_25C")
    work = tmp_path_factory.mktemp("stapaths_check")
    nets = {s.cell: netlists.plain(s.cell, work / "net") for s in SPECS}
    t0 = time.perf_counter()
    r = stapaths.check([lib], nets, "plain", corner, header, SPECS, work)
    wall = time.perf_counter() - t0
    c = r.comparison
    assert sorted({row.key for row in c.rows}) == sorted(expected_keys(SPECS))
    assert all(math.isfinite(row.ratio) for row in c.rows)
    errs = [abs(row.rel_error) for row in c.rows]
    print("\n" + c.table())
    print(f"verdict: {'pass' if c.ok else 'FAIL'}; {sum(not x.ok for x in c.rows)} of {len(c.rows)} rows "
          f"past the limit; worst {c.worst.key} {c.worst.quantity} ratio {c.worst.ratio:.3f}")
    print(f"median |error| {100 * float(np.median(errs)):.2f}%, max {100 * max(errs):.2f}%")
    print(f"time: sta {r.sta.seconds:.2f} s, ngspice {r.spice.seconds:.2f} s "
          f"({r.spice.stats.cached} of {r.spice.stats.points} from cache), whole check {wall:.2f} s")
    assert float(np.median(errs)) <= 0.25

"""Tests of the OpenSTA and Yosys checks (etwave/tools.py).

Inputs are in tests/cases/sta/: a made-up Liberty (library etwave_madeup_typ,
cell sg13g2_dfrbp_1, made-up table numbers, every table cell distinct) and
variants of it, a one-flop netlist with SPEF, and a captured sta report.
These tests run the real `sta` and `yosys` from PATH; if either is missing the
tests that need it fail (they are not skipped).
"""
from __future__ import annotations

import re
import shutil
from pathlib import Path

import pytest

from etwave import tools
from etwave.tools import ToolError, ToolMissingError

CASES = Path(__file__).parent / "cases" / "sta"
GOOD = CASES / "madeup_dfrbp.lib"
CELL = "sg13g2_dfrbp_1"
PINS = {"clk": "CLK", "d": "D", "rst_n": "RESET_B", "q": "Q"}

# The CLK->Q tables of pin Q in madeup_dfrbp.lib, written out again here so that
# the expected values below do not come from project code.
# index_1 input_net_transition (ns), index_2 total_output_net_capacitance (pF).
IDX1 = (0.01, 0.1, 0.5)
IDX2 = (0.001, 0.01, 0.1)
CELL_RISE = ((0.1011, 0.1137, 0.2243), (0.1162, 0.1289, 0.2398), (0.1731, 0.1866, 0.2989))
RISE_TR = ((0.0213, 0.0391, 0.2647), (0.0242, 0.0427, 0.2681), (0.0359, 0.0543, 0.2793))
CELL_FALL = ((0.0919, 0.1043, 0.1958), (0.1071, 0.1196, 0.2117), (0.1638, 0.1762, 0.2694))
FALL_TR = ((0.0187, 0.0329, 0.2011), (0.0216, 0.0358, 0.2046), (0.0324, 0.0471, 0.2159))


def test_tables_in_test_match_case_file():
    text = "".join(GOOD.read_text().replace("\\\n", "").split())
    for t in (CELL_RISE, RISE_TR, CELL_FALL, FALL_TR):
        rows = ",".join('"' + ",".join(f"{v:.4f}" for v in r) + '"' for r in t)
        assert f"values({rows});" in text
    assert 'index_1("0.01,0.1,0.5");' in text and 'index_2("0.001,0.01,0.1");' in text
    # every table cell distinct
    allv = [v for t in (CELL_RISE, RISE_TR, CELL_FALL, FALL_TR) for r in t for v in r]
    assert len(set(allv)) == len(allv)


def bilinear(table, x, y):
    """Bilinear interpolation written out step by step for the test."""
    i = 0 if x <= IDX1[1] else 1
    j = 0 if y <= IDX2[1] else 1
    x0, x1 = IDX1[i], IDX1[i + 1]
    y0, y1 = IDX2[j], IDX2[j + 1]
    tx = (x - x0) / (x1 - x0)
    ty = (y - y0) / (y1 - y0)
    assert 0 < tx < 1 and 0 < ty < 1, "test point must be off the grid"
    v00, v01 = table[i][j], table[i][j + 1]
    v10, v11 = table[i + 1][j], table[i + 1][j + 1]
    low = v00 + (v01 - v00) * ty   # along the load axis at x0
    high = v10 + (v11 - v10) * ty  # along the load axis at x1
    return low + (high - low) * tx


def test_hand_interpolation_sample():
    # one value worked fully by hand: slew 0.237 ns, load 0.0437 pF (last interval
    # of both axes): tx = 0.137/0.4 = 0.3425, ty = 0.0337/0.09 = 0.374444...
    # low = 0.1289 + 0.1109*0.374444 = 0.170427; high = 0.1866 + 0.1123*0.374444 = 0.228650
    # cell_rise = 0.170427 + 0.058223*0.3425 = 0.190368
    assert bilinear(CELL_RISE, 0.237, 0.0437) == pytest.approx(0.190368, abs=2e-6)


# --------------------------------------------------------------------------
# sta_read_check


def test_sta_reads_good_library():
    v = tools.sta_read_check([GOOD])
    assert v.ok, v.problems
    assert v.problems == []
    assert tools.STA_DONE in v.output


@pytest.mark.parametrize("extra", ["one_flop.spef", "one_flop.sdf"])
def test_sta_reads_good_library_with_netlist_and(extra):
    v = tools.sta_read_check([GOOD], [CASES / "one_flop.v", CASES / extra], top="top")
    assert v.ok, v.problems


@pytest.mark.parametrize("extra,bad_name", [("one_flop_bad_pin.spef", "ff:QX"),    # SPEF: unknown pin
                                            ("one_flop_bad_port.sdf", "CLKX")])    # SDF: unknown port
def test_sta_extra_file_naming_unknown_object_fails(extra, bad_name):
    v = tools.sta_read_check([GOOD], [CASES / "one_flop.v", CASES / extra], top="top")
    assert not v.ok
    assert any("Warning" in p and bad_name in p for p in v.problems), v.problems


def test_sta_spef_without_netlist_is_refused():
    with pytest.raises(ValueError):
        tools.sta_read_check([GOOD], [CASES / "one_flop.spef"])


def test_sta_garbled_library_fails():
    v = tools.sta_read_check([CASES / "madeup_garbled.lib"])
    assert not v.ok
    assert any("syntax error" in p for p in v.problems), v.problems
    assert any("final marker" in p for p in v.problems), v.problems


def test_sta_warning_fails():
    # a cell_rise row with 2 values on a 3-point axis: sta 3.1.0 prints Warning 1259
    v = tools.sta_read_check([CASES / "madeup_short_row.lib"])
    assert not v.ok
    assert len(v.problems) == 1 and "Warning" in v.problems[0], v.problems
    assert "row has 2 columns but axis has 3" in v.problems[0]


def _renamed_copy(src, tmp_path, libname):
    dst = tmp_path / f"{libname}.lib"
    text = src.read_text()
    assert text.count("library (etwave_madeup_typ)") == 1
    dst.write_text(text.replace("library (etwave_madeup_typ)", f"library ({libname})"))
    return dst


def test_sta_two_good_files_with_distinct_library_names_pass(tmp_path):
    other = _renamed_copy(GOOD, tmp_path, "etwave_madeup_other")
    v = tools.sta_read_check([GOOD, other])
    assert v.ok, v.problems


def test_sta_warning_in_one_of_two_files_fails(tmp_path):
    other = _renamed_copy(CASES / "madeup_short_row.lib", tmp_path, "etwave_madeup_other")
    v = tools.sta_read_check([GOOD, other])
    assert not v.ok and len(v.problems) == 1, v.problems
    assert "row has 2 columns but axis has 3" in v.problems[0]


def test_sta_two_files_with_the_same_library_name_warn():
    # sta 3.1.0 prints "Warning 1140: ... library etwave_madeup_typ already exists."
    # so files sharing a library name cannot be read in one run without failing.
    v = tools.sta_read_check([GOOD, CASES / "madeup_two_cells.lib"])
    assert not v.ok
    assert any("already exists" in p for p in v.problems), v.problems


@pytest.mark.parametrize("name", ["junk_group.lib", "empty.lib", "junk_text.lib"])
def test_sta_junk_fails(name):
    # junk_group.lib is read by sta with no message at all; the check still fails
    # because no library came from it.
    v = tools.sta_read_check([CASES / name])
    assert not v.ok, v.output


def test_sta_missing_file_fails():
    v = tools.sta_read_check([CASES / "no_such_file.lib"])
    assert not v.ok and "missing" in v.problems[0]


def test_sta_hang_guard_is_a_failure():
    v = tools.sta_read_check([GOOD], timeout_s=1e-4)
    assert not v.ok
    assert any("hang guard" in p for p in v.problems), v.problems


# --------------------------------------------------------------------------
# sta_clk_to_q


@pytest.mark.parametrize("slew,load", [
    (0.043, 0.0042),   # first interval of both axes, off grid
    (0.237, 0.0437),   # last interval of both axes, off grid
    (0.31, 0.0063),    # last interval of the slew axis, first of the load axis
])
def test_sta_clk_to_q_matches_hand_interpolation(slew, load, tmp_path):
    r = tools.sta_clk_to_q(GOOD, CELL, slew, load, workdir=tmp_path)
    d_rise, s_rise = r["rise"]
    d_fall, s_fall = r["fall"]
    assert d_rise == pytest.approx(bilinear(CELL_RISE, slew, load), abs=1e-4)
    assert s_rise == pytest.approx(bilinear(RISE_TR, slew, load), abs=1e-4)
    assert d_fall == pytest.approx(bilinear(CELL_FALL, slew, load), abs=1e-4)
    assert s_fall == pytest.approx(bilinear(FALL_TR, slew, load), abs=1e-4)
    # rise and fall differ in these tables by more than the tolerance
    assert abs(d_rise - d_fall) > 1e-3
    assert "data arrival time" in r["report"]


def test_sta_clk_to_q_missing_library_raises(tmp_path):
    with pytest.raises(ToolError, match="missing"):
        tools.sta_clk_to_q(tmp_path / "none.lib", CELL, 0.1, 0.01)


def test_sta_clk_to_q_on_library_with_warning_raises():
    with pytest.raises(ToolError, match="Warning"):
        tools.sta_clk_to_q(CASES / "madeup_short_row.lib", CELL, 0.237, 0.0437)


def test_sta_clk_to_q_on_garbled_library_raises():
    with pytest.raises(ToolError):
        tools.sta_clk_to_q(CASES / "madeup_garbled.lib", CELL, 0.237, 0.0437)


def test_sta_clk_to_q_unknown_cell_raises():
    with pytest.raises(ToolError):
        tools.sta_clk_to_q(GOOD, "sg13g2_nosuchcell", 0.237, 0.0437)


# parser tests on captured and garbled report text (slew 0.237 ns, load 0.0437 pF)

REPORT = (CASES / "clk_to_q_report.txt").read_text()


def test_parse_captured_report():
    r = tools.parse_clk_to_q_output(REPORT, 0.237, 0.0437)
    assert r["rise"] == pytest.approx((0.190368, 0.131021), abs=1e-6)
    assert r["fall"] == pytest.approx((0.173613, 0.102876), abs=1e-6)


def test_parse_report_missing_data_arrival_raises():
    text = (CASES / "clk_to_q_report_no_arrival.txt").read_text()
    with pytest.raises(ToolError):
        tools.parse_clk_to_q_output(text, 0.237, 0.0437)


def _replace_once(text, old, new):
    assert text.count(old) >= 1, old
    return text.replace(old, new, 1)


@pytest.mark.parametrize("garble", [
    # unknown line inside the data arrival section
    lambda t: _replace_once(t, "   clock network delay (ideal)\n",
                            "   clock network delay (ideal)\n   something new here\n"),
    # a number shifted out of its column
    lambda t: _replace_once(t, "   0.043700    0.131021", "  0.043700     0.131021"),
    # a word in a number column
    lambda t: _replace_once(t, "0.131021    0.190368", "0.131021    n/a     "),
    # whole fall section missing
    lambda t: t[:t.index("ETWAVE_REPORT_BEGIN fall")] + t[t.index(tools.STA_DONE):],
    # no path
    lambda t: re.sub(r"(ETWAVE_REPORT_BEGIN rise\n).*?(ETWAVE_REPORT_END rise)",
                     r"\1No paths found.\n\2", t, flags=re.S),
    # a warning anywhere
    lambda t: "Warning 1234: something\n" + t,
    # final marker missing
    lambda t: t.replace(tools.STA_DONE, ""),
    # units section missing
    lambda t: t.replace("ETWAVE_UNITS_BEGIN\n", ""),
    # time unit not ns
    lambda t: t.replace(" time 1ns", " time 1ps"),
    # CLK pin slew not the one asked for
    lambda t: _replace_once(t, "0.237000    0.000000    0.000000 ^ ff/CLK",
                            "0.000000    0.000000    0.000000 ^ ff/CLK"),
    # Q edge not the one asked for
    lambda t: _replace_once(t, "0.190368 ^ ff/Q", "0.190368 v ff/Q"),
    # a different start pin (e.g. a reset path)
    lambda t: _replace_once(t, "^ ff/CLK (", "^ ff/RESET_B ("),
    # delay column disagreeing with the arrival times
    lambda t: _replace_once(t, "0.131021    0.190368    0.190368 ^ ff/Q",
                            "0.131021    0.180368    0.190368 ^ ff/Q"),
    # load on Q not the one asked for
    lambda t: _replace_once(t, "   0.043700    0.131021", "   0.004370    0.131021"),
])
def test_parse_garbled_report_raises(garble):
    bad = garble(REPORT)
    assert bad != REPORT
    with pytest.raises(ToolError):
        tools.parse_clk_to_q_output(bad, 0.237, 0.0437)


def test_parse_path_report_missing_section_raises():
    with pytest.raises(ToolError):
        tools.parse_path_report(["Startpoint: ff", "Endpoint: q"])


# --------------------------------------------------------------------------
# yosys_check


def test_yosys_good_library_passes():
    v = tools.yosys_check(GOOD, CELL, expect_pins=PINS)
    assert v.ok, v.problems
    assert v.imported_cells == [CELL]
    assert v.mapped_cells == {CELL: 1}
    assert v.connections == PINS


def test_yosys_wrong_cell_name_fails():
    v = tools.yosys_check(GOOD, "sg13g2_dfrbp_2")
    assert not v.ok


@pytest.mark.parametrize("name", ["junk_group.lib", "junk_text.lib", "empty.lib"])
def test_yosys_junk_fails(name):
    v = tools.yosys_check(CASES / name, CELL)
    assert not v.ok
    assert v.imported_cells == []
    assert any("imported 0 cells" in p or "Imported N cell types" in p for p in v.problems), \
        v.problems


def test_yosys_junk_group_imports_zero_with_exit_0():
    # the case the import count exists for: yosys exits 0 and imports nothing
    v = tools.yosys_check(CASES / "junk_group.lib", CELL)
    assert any("imported 0 cells, not exactly one" in p for p in v.problems), v.problems


def test_yosys_two_cells_fails():
    v = tools.yosys_check(CASES / "madeup_two_cells.lib", CELL)
    assert not v.ok
    assert any("imported 2 cells" in p for p in v.problems), v.problems


def test_yosys_flop_without_clear_fails_mapping():
    v = tools.yosys_check(CASES / "madeup_no_clear.lib", CELL)
    assert not v.ok
    assert v.imported_cells == [CELL]  # part (a) alone would pass
    assert any("dfflibmap" in p for p in v.problems), v.problems
    assert v.mapped_cells == {}


def test_yosys_expected_wiring_mismatch_fails():
    v = tools.yosys_check(GOOD, CELL, expect_pins={**PINS, "d": "RESET_B", "rst_n": "D"})
    assert not v.ok


def test_yosys_missing_file_fails(tmp_path):
    v = tools.yosys_check(tmp_path / "none.lib", CELL)
    assert not v.ok


def test_yosys_hang_guard_is_a_failure():
    v = tools.yosys_check(GOOD, CELL, timeout_s=1e-4)
    assert not v.ok
    assert any("hang guard" in p for p in v.problems), v.problems


# --------------------------------------------------------------------------
# missing executables


def test_missing_sta_raises(tmp_path, monkeypatch):
    empty = tmp_path / "emptybin"
    empty.mkdir()
    monkeypatch.setenv("PATH", str(empty))
    with pytest.raises(ToolMissingError, match="sta"):
        tools.sta_read_check([GOOD])
    with pytest.raises(ToolMissingError, match="sta"):
        tools.sta_clk_to_q(GOOD, CELL, 0.237, 0.0437)


def test_missing_yosys_raises(tmp_path, monkeypatch):
    empty = tmp_path / "emptybin"
    empty.mkdir()
    monkeypatch.setenv("PATH", str(empty))
    with pytest.raises(ToolMissingError, match="yosys"):
        tools.yosys_check(GOOD, CELL)


def test_tools_are_on_path():
    # the checks above need both tools; say so plainly if they are absent
    assert shutil.which("sta"), "sta (OpenSTA) is not on PATH"
    assert shutil.which("yosys"), "yosys is not on PATH"

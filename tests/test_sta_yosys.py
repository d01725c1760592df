"""Tests of the OpenSTA and Yosys checks (etwave/tools.py).

Inputs are in tests/cases/sta/ (README there): a made-up Liberty (library
etwave_madeup_typ, cell sg13g2_dfrbp_1, made-up table numbers) and variants of it, a
one-flop netlist with SPEF and SDF, and two captured report_checks paths (one from a
clock pin, one from an input port) for parse_path_report.
These tests run the real `sta` and `yosys` from PATH; if either is missing the
tests that need it fail (they are not skipped).
"""
from __future__ import annotations

import copy
import dataclasses
import json
import re
import shutil
from pathlib import Path

import pytest

from etwave import tools
from etwave.liberty import parse, parse_file
from etwave.tools import ToolError, ToolMissingError

CASES = Path(__file__).parent / "cases" / "sta"
GOOD = CASES / "madeup_dfrbp.lib"
CELL = "sg13g2_dfrbp_1"
PINS = {"clk": "CLK", "d": "D", "rst_n": "RESET_B", "q": "Q"}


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
# parse_path_report on captured paths (sta 3.1.0, report_checks -format full
# -fields {slew cap input_pins} -digits 6; see tests/cases/sta/README.md)

FROM_CLOCK = CASES / "path_from_clock.txt"
FROM_PORT = CASES / "path_from_port.txt"
EXT_LINE = "                           0.000000    0.000000 v input external delay\n"


def _row(desc, *, cap=None, slew=None, delay=None, time=None, edge=None, ref=None):
    return {"cap": cap, "slew": slew, "delay": delay, "time": time, "edge": edge,
            "desc": desc, "ref": ref}


CLOCK_ROWS = [_row("clock clk_f0 (rise edge)", slew=0.0412, delay=0.0, time=0.0),
              _row("clock network delay (ideal)", delay=0.0, time=0.0)]


def test_captured_paths_are_those_of_the_stapaths_capture():
    whole = (Path(__file__).parent / "cases" / "stapaths" / "madeup_sta_output.txt").read_text()
    for f, name in ((FROM_CLOCK, "u_sg13g2_dfrbp_1 Q CLK rise"),
                    (FROM_PORT, "u_sg13g2_dfrbp_1 Q RESET_B fall")):
        assert f"ETWAVE_BEGIN PATH {name}\n{f.read_text()}ETWAVE_END PATH {name}\n" in whole


def test_parse_path_from_clock_pin():
    p = tools.parse_path_report(FROM_CLOCK.read_text().splitlines())
    assert p["startpoint"] == "u_sg13g2_dfrbp_1 (rising edge-triggered flip-flop clocked by clk_f0)"
    assert p["endpoint"] == "f0_q (output port clocked by clk_f0)"
    assert p["data_arrival"] == 0.124465
    assert p["arrival"] == CLOCK_ROWS + [
        _row("u_sg13g2_dfrbp_1/CLK", slew=0.0412, delay=0.0, time=0.0, edge="rise", ref="sg13g2_dfrbp_1"),
        _row("u_sg13g2_dfrbp_1/Q", cap=0.0157, slew=0.041113, delay=0.124465, time=0.124465,
             edge="rise", ref="sg13g2_dfrbp_1"),
        _row("f0_q", slew=0.041113, delay=0.0, time=0.124465, edge="rise", ref="out"),
    ]


def test_parse_path_from_input_port_with_external_delay_row():
    text = FROM_PORT.read_text()
    assert text.count(EXT_LINE) == 1
    p = tools.parse_path_report(text.splitlines())
    assert p["startpoint"] == "f0_reset_b (input port clocked by clk_f0)"
    assert p["data_arrival"] == 0.156203
    assert p["arrival"] == CLOCK_ROWS + [
        _row("input external delay", delay=0.0, time=0.0, edge="fall"),
        _row("f0_reset_b", cap=0.0027, slew=0.137, delay=0.0, time=0.0, edge="fall", ref="in"),
        _row("u_sg13g2_dfrbp_1/RESET_B", slew=0.137, delay=0.0, time=0.0, edge="fall",
             ref="sg13g2_dfrbp_1"),
        _row("u_sg13g2_dfrbp_1/Q", cap=0.0157, slew=0.04798, delay=0.156203, time=0.156203,
             edge="fall", ref="sg13g2_dfrbp_1"),
        _row("f0_q", slew=0.04798, delay=0.0, time=0.156203, edge="fall", ref="out"),
    ]


@pytest.mark.parametrize("line, delay, time, edge", [
    # made-up values, different in the two columns, so a swap of columns shows
    ("                           0.000300    0.000500 ^ input external delay\n", 0.0003, 0.0005, "rise"),
    ("                          -0.000500    0.000300 v input external delay\n", -0.0005, 0.0003, "fall"),
])
def test_external_delay_row_columns_and_edge(line, delay, time, edge):
    text = FROM_PORT.read_text().replace(EXT_LINE, line)
    ext = [r for r in tools.parse_path_report(text.splitlines())["arrival"]
           if r["desc"] == "input external delay"]
    assert ext == [_row("input external delay", delay=delay, time=time, edge=edge)]


@pytest.mark.parametrize("line, pattern", [
    # no edge mark
    ("                           0.000000    0.000000   input external delay\n", "unparsed line"),
    # an edge mark that is not ^ or v
    ("                           0.000000    0.000000 r input external delay\n", "unparsed line"),
    # delay column empty
    ("                                       0.000000 v input external delay\n", "unparsed line"),
    # time column empty (the number under the delay column only)
    ("                           0.000000             v input external delay\n", "unparsed line"),
    # a number in the slew column
    ("               0.137000    0.000000    0.000000 v input external delay\n", "unparsed line"),
    # a number in the cap column
    ("   0.002700                0.000000    0.000000 v input external delay\n", "unparsed line"),
    # a word in a number column
    ("                           n/a         0.000000 v input external delay\n", "unparsed line"),
    # a number shifted out of its column
    ("                          0.000000     0.000000 v input external delay\n", "not under a column"),
    # text after the description
    ("                           0.000000    0.000000 v input external delay x\n", "unparsed line"),
])
def test_garbled_external_delay_row_raises(line, pattern):
    text = FROM_PORT.read_text().replace(EXT_LINE, line)
    assert text != FROM_PORT.read_text()
    with pytest.raises(ToolError, match=pattern):
        tools.parse_path_report(text.splitlines())


def _replace_once(text, old, new):
    assert text.count(old) == 1, old
    return text.replace(old, new)


@pytest.mark.parametrize("garble, pattern", [
    # unknown line inside the data arrival section
    (lambda t: _replace_once(t, "0.000000    0.000000   clock network delay (ideal)\n",
                             "0.000000    0.000000   clock network delay (ideal)\n   something new here\n"),
     "unparsed line"),
    # a number shifted out of its column
    (lambda t: _replace_once(t, "   0.015700    0.041113", "  0.015700     0.041113"), "not under a column"),
    # a word in a number column
    (lambda t: _replace_once(t, "0.041113    0.124465    0.124465",
                             "0.041113    n/a         0.124465"), "unparsed line"),
    # a pin row without its delay
    (lambda t: _replace_once(t, "0.041113    0.124465    0.124465",
                             "0.041113                0.124465"), "unparsed line"),
    # a pin row without its edge mark
    (lambda t: _replace_once(t, "0.124465 ^ u_sg13g2_dfrbp_1/Q", "0.124465   u_sg13g2_dfrbp_1/Q"),
     "unparsed line"),
    # data arrival time missing
    (lambda t: _replace_once(t, "                                       0.124465   data arrival time\n", ""),
     "blank line"),
    # data arrival time line with a delay
    (lambda t: _replace_once(t, "                                       0.124465   data arrival time\n",
                             "                           0.000000    0.124465   data arrival time\n"),
     "unparsed line"),
    # column header missing
    (lambda t: _replace_once(t, "        Cap        Slew       Delay        Time   Description\n", ""),
     "column header"),
    # dash line missing
    (lambda t: t.replace("-" * 87 + "\n", "", 1), "dash line"),
    # no path
    (lambda t: "No paths found.\n", "expected one path"),
    # two paths
    (lambda t: t + t, "expected one path"),
])
def test_garbled_path_raises(garble, pattern):
    good = FROM_CLOCK.read_text()
    bad = garble(good)
    assert bad != good
    with pytest.raises(ToolError, match=pattern):
        tools.parse_path_report(bad.splitlines())


def test_parse_path_report_truncated_raises():
    lines = FROM_CLOCK.read_text().splitlines()
    with pytest.raises(ToolError, match="data arrival time"):
        tools.parse_path_report(lines[:lines.index("                                       "
                                                   "0.124465   data arrival time")])
    with pytest.raises(ToolError):
        tools.parse_path_report(["Startpoint: ff", "Endpoint: q"])
    with pytest.raises(ToolError):
        tools.parse_path_report([])


def test_parse_units():
    assert tools.parse_units([" time 1ns", " capacitance 1pF", "", " voltage 1v"]) == \
        {"time": "1ns", "capacitance": "1pF", "voltage": "1v"}
    with pytest.raises(ToolError, match="unparsed"):
        tools.parse_units([" time 1 ns"])


# --------------------------------------------------------------------------
# the helpers given to other OpenSTA checks


def test_run_sta_returns_what_sta_printed(tmp_path):
    r = tools.run_sta(f'puts "hello"\nputs "{tools.STA_DONE}"\n', tmp_path, 60)
    assert not r.timed_out and r.returncode == 0
    assert r.output.split() == ["hello", tools.STA_DONE]


def test_run_sta_hang_guard_is_reported(tmp_path):
    assert tools.run_sta('puts "x"\n', tmp_path, 1e-4).timed_out


def test_bad_lines_and_tcl_path(tmp_path):
    out = "fine\nWarning 1140: x\nan ERROR here\nterror-free\n"
    assert tools.bad_lines(out) == ["Warning 1140: x", "an ERROR here"]
    assert tools.tcl_path(tmp_path) == "{" + str(tmp_path.resolve()) + "}"
    with pytest.raises(ToolError, match="Tcl"):
        tools.tcl_path(tmp_path / "a{b")


# --------------------------------------------------------------------------
# yosys_import_check and yosys_map_check


def chain(pins=PINS, flops=3, extra=None) -> dict[str, str]:
    """The wiring yosys_map_check reports for a good chain of a cell with these pins."""
    out = {}
    for k in range(flops):
        out[f"q[{k}].{pins['clk']}"] = "clk"
        out[f"q[{k}].{pins['rst_n']}"] = "rst_n"
        out[f"q[{k}].{pins['d']}"] = "d" if k == 0 else f"q[{k - 1}]"
        out[f"q[{k}].{pins['q']}"] = f"q[{k}]"
        for pin, to in (extra or {}).items():
            out[f"q[{k}].{pin}"] = to
    return dict(sorted(out.items()))


def test_yosys_good_library_passes(tmp_path):
    v = tools.yosys_import_check(GOOD, CELL, workdir=tmp_path / "read")
    assert v.ok, v.problems
    assert v.imported_cells == [CELL]
    v = tools.yosys_map_check([GOOD], expect={CELL: 3}, workdir=tmp_path / "map")
    assert v.ok, v.problems
    assert v.mapped_cells == {CELL: 3}
    assert v.connections == chain()
    # the files the judgement came from are kept in the workdir given
    assert (tmp_path / "map" / "etwave_map_net.json").is_file()


@pytest.mark.parametrize("flops", [1, 5])
def test_yosys_map_other_chain_lengths(flops):
    v = tools.yosys_map_check([GOOD], flops=flops, expect={CELL: flops})
    assert v.ok, v.problems
    assert v.connections == chain(flops=flops)


def test_yosys_wrong_cell_name_fails():
    v = tools.yosys_import_check(GOOD, "sg13g2_dfrbp_2")
    assert not v.ok
    assert any("not ['sg13g2_dfrbp_2']" in p for p in v.problems), v.problems


def test_yosys_map_expect_other_cell_fails():
    v = tools.yosys_map_check([GOOD], expect={"sg13g2_dfrbp_2": 3})
    assert not v.ok
    assert any("expected {'sg13g2_dfrbp_2': 3}" in p for p in v.problems), v.problems


@pytest.mark.parametrize("name", ["junk_group.lib", "junk_text.lib", "empty.lib"])
def test_yosys_junk_fails(name):
    v = tools.yosys_import_check(CASES / name, CELL)
    assert not v.ok
    assert v.imported_cells == []
    assert any("imported 0 cells" in p or "Imported N cell types" in p for p in v.problems), \
        v.problems
    v = tools.yosys_map_check([CASES / name])
    assert not v.ok
    assert v.mapped_cells == {} and v.connections == {}


def test_yosys_junk_group_imports_zero_with_exit_0():
    # the case the import count exists for: yosys exits 0 and imports nothing
    v = tools.yosys_import_check(CASES / "junk_group.lib", CELL)
    assert any("imported 0 cells, not exactly one" in p for p in v.problems), v.problems
    assert not any("exited with code" in p for p in v.problems), v.problems


def test_yosys_garbled_library_fails():
    v = tools.yosys_import_check(CASES / "madeup_garbled.lib", CELL)
    assert not v.ok
    assert any("final marker" in p for p in v.problems), v.problems
    v = tools.yosys_map_check([CASES / "madeup_garbled.lib"])
    assert not v.ok
    assert any("cannot list the cells" in p for p in v.problems), v.problems
    # a garbled file next to a good one still fails
    assert not tools.yosys_map_check([GOOD, CASES / "madeup_garbled.lib"]).ok


def test_yosys_two_cells():
    v = tools.yosys_import_check(CASES / "madeup_two_cells.lib", CELL)
    assert not v.ok
    assert any("imported 2 cells" in p for p in v.problems), v.problems
    # mapping is given whole libraries: a file of two flops maps the chain to one of them
    v = tools.yosys_map_check([CASES / "madeup_two_cells.lib"])
    assert v.ok, v.problems
    assert v.imported_cells == ["sg13g2_dfrbp_1", "sg13g2_dfrbp_2"]
    assert sum(v.mapped_cells.values()) == 3 and set(v.mapped_cells) <= set(v.imported_cells)


def test_yosys_flop_without_clear_fails_mapping():
    v = tools.yosys_import_check(CASES / "madeup_no_clear.lib", CELL)
    assert v.ok, v.problems                 # the import alone passes
    assert v.imported_cells == [CELL]
    v = tools.yosys_map_check([CASES / "madeup_no_clear.lib"])
    assert not v.ok
    assert any("dfflibmap" in p for p in v.problems), v.problems
    assert v.mapped_cells == {}


def test_yosys_flop_with_preset_maps_with_preset_tied_off():
    v = tools.yosys_map_check([CASES / "madeup_dfrbp_set.lib"], expect={CELL: 3})
    assert v.ok, v.problems
    assert v.connections == chain(extra={"SET_B": "constant 1"})


def _garbled_lib(tmp_path, old, new) -> Path:
    text = GOOD.read_text()
    assert text.count(old) == 1, old
    p = tmp_path / "garbled_roles.lib"
    p.write_text(text.replace(old, new))
    return p


@pytest.mark.parametrize("old,new,why", [
    ('clear : "!RESET_B";', 'clear : "RESET_B";', "clear 'RESET_B' is not an active-low pin"),
    ('clocked_on : "CLK";', 'clocked_on : "!CLK";', "clocked_on '!CLK' is not a plain pin"),
    ('function : "IQ";', 'function : "IQN";', "0 pins with function 'IQ'"),
])
def test_yosys_map_flop_needing_inverters_fails(tmp_path, old, new, why):
    # yosys maps these with an inverter ($_NOT_) per flop; the roles are not plain either
    v = tools.yosys_map_check([_garbled_lib(tmp_path, old, new)], workdir=tmp_path)
    assert not v.ok
    assert any("internal (unmapped) cells: ['$_NOT_']" in p for p in v.problems), v.problems
    assert any(why in p for p in v.problems), v.problems


def test_yosys_map_postfix_active_low_clear_passes(tmp_path):
    p = _garbled_lib(tmp_path, 'clear : "!RESET_B";', "clear : \"RESET_B'\";")
    v = tools.yosys_map_check([p], workdir=tmp_path)
    assert v.ok, v.problems
    assert v.connections == chain()


# --- flop_pins: the roles read from the ff group

def _cell(old=None, new=None, path=GOOD):
    text = path.read_text()
    if old is not None:
        assert text.count(old) == 1, old
        text = text.replace(old, new)
    return parse(text, "made-up").cell(CELL)


def test_flop_pins_of_the_cases():
    assert tools.flop_pins(_cell()) == tools.FlopPins("CLK", "RESET_B", "D", "Q")
    assert tools.flop_pins(_cell(path=CASES / "madeup_dfrbp_set.lib")) == \
        tools.FlopPins("CLK", "RESET_B", "D", "Q", preset="SET_B", preset_off="1")
    assert tools.flop_pins(_cell('preset : "!SET_B";', 'preset : "SET_B";',
                                 CASES / "madeup_dfrbp_set.lib")).preset_off == "0"
    assert tools.flop_pins(_cell('clear : "!RESET_B";', "clear : \"RESET_B'\";")).clear == "RESET_B"


@pytest.mark.parametrize("old,new,match", [
    ('clear : "!RESET_B";', "", "has no clear"),
    ('clocked_on : "CLK";', "", "has no clocked_on"),
    ('next_state : "D";', "", "has no next_state"),
    ('clear : "!RESET_B";', 'clear : "RESET_B";', "not an active-low pin"),
    ('clear : "!RESET_B";', 'clear : "!RESET_B&!D";', "not an active-low pin"),
    ('clocked_on : "CLK";', 'clocked_on : "CLK\'";', "not a plain pin"),
    ('next_state : "D";', 'next_state : "D*RESET_B";', "not a plain pin"),
    ('next_state : "D";', 'next_state : "CLK";', "one pin in two roles"),
    ('function : "IQ";', 'function : "IQN";', "0 pins with function 'IQ'"),
    ('function : "IQN";', 'function : "IQ";', "2 pins with function 'IQ'"),
    ("ff (IQ, IQN) {", "latch (IQ, IQN) {", "0 ff groups"),
])
def test_flop_pins_refuses_unclear_roles(old, new, match):
    with pytest.raises(ToolError, match=re.escape(match)) as e:
        tools.flop_pins(_cell(old, new))
    assert CELL in str(e.value)


def test_flop_pins_refuses_a_bad_preset():
    with pytest.raises(ToolError, match="preset"):
        tools.flop_pins(_cell('preset : "!SET_B";', 'preset : "!SET_B+D";',
                              CASES / "madeup_dfrbp_set.lib"))


# --- chain_wiring: wrong wiring, judged from write_json

@pytest.fixture(scope="module")
def good_net(tmp_path_factory):
    """The write_json module of the good chain, mapped with madeup_dfrbp_set.lib (so that a
    preset pin is there to garble too), and its cells' roles."""
    wd = tmp_path_factory.mktemp("net")
    v = tools.yosys_map_check([CASES / "madeup_dfrbp_set.lib"], workdir=wd)
    assert v.ok, v.problems
    module = json.loads((wd / "etwave_map_net.json").read_text())["modules"]["etwave_top"]
    pins = tools.flop_pins(parse_file(CASES / "madeup_dfrbp_set.lib").cell(CELL))
    return module, {CELL: pins}


def _inst(module, k):
    """The instance whose Q drives q[k]."""
    bit = module["ports"]["q"]["bits"][k]
    return next(c for c in module["cells"].values() if c["connections"]["Q"] == [bit])


def test_chain_wiring_good(good_net):
    module, cells = good_net
    problems, wiring = tools.chain_wiring(module, cells, 3)
    assert problems == []
    assert wiring == chain(extra={"SET_B": "constant 1"})


def _swap(module, k, a, b):
    c = _inst(module, k)["connections"]
    c[a], c[b] = c[b], c[a]


@pytest.mark.parametrize("garble,expect", [
    (lambda m: _swap(m, 1, "CLK", "D"), ["clock pin CLK is wired to q[0], not clk",
                                         "data pin D is wired to clk, not q[0]"]),
    (lambda m: _swap(m, 0, "CLK", "RESET_B"), ["clock pin CLK is wired to rst_n, not clk",
                                               "clear pin RESET_B is wired to clk, not rst_n"]),
    (lambda m: _swap(m, 2, "RESET_B", "SET_B"), ["clear pin RESET_B is wired to constant 1",
                                                 "preset pin SET_B is wired to rst_n, not constant 1"]),
    (lambda m: _inst(m, 1)["connections"].update(SET_B=["0"]), ["preset pin SET_B is wired to constant 0, not constant 1"]),
    (lambda m: _inst(m, 2)["connections"].update(D=m["ports"]["d"]["bits"]),
     ["data pin D is wired to d, not q[1]", "port d reaches 2 cell pins, not 1"]),
    (lambda m: _inst(m, 1)["connections"].update(D=m["ports"]["q"]["bits"][1:2]),
     ["data pin D is wired to q[1], not q[0]"]),
    (lambda m: _inst(m, 0)["connections"].update(Q=[99]),
     ["drives net 99, not a bit of port q", "no flop drives ['q[0]']"]),
    (lambda m: _inst(m, 0)["connections"].update(Q=m["ports"]["q"]["bits"][1:2]),
     ["q[1] is driven by", "no flop drives ['q[0]']"]),
    (lambda m: _inst(m, 0)["connections"].pop("RESET_B"),
     ["pins ['RESET_B'] not connected", "port rst_n reaches 2 cell pins, not 3"]),
    (lambda m: _inst(m, 0)["connections"].update(Q_N=m["ports"]["clk"]["bits"]),
     ["port clk reaches 4 cell pins, not 3"]),
    (lambda m: _inst(m, 0).update(type="sg13g2_other_1"),
     ["its pins' roles are unknown: sg13g2_other_1 is not a cell of the given libraries"]),
    (lambda m: m["ports"]["q"]["bits"].pop(), ["port q has 2 bits, not 3"]),
])
def test_chain_wiring_wrong_wiring_fails(good_net, garble, expect):
    module, cells = copy.deepcopy(good_net)
    garble(module)
    problems, _ = tools.chain_wiring(module, cells, 3)
    for e in expect:
        assert any(e in p for p in problems), (e, problems)


def test_chain_wiring_unknown_roles_fail(good_net):
    module, _ = good_net
    problems, wiring = tools.chain_wiring(module, {CELL: "made-up reason"}, 3)
    assert len(problems) >= 3 and all("made-up reason" in p or "no flop drives" in p for p in problems)
    assert wiring == {}
    # a role read wrongly (D and Q exchanged) is caught by the wiring
    wrong = dataclasses.replace(good_net[1][CELL], data="Q", q="D")
    problems, _ = tools.chain_wiring(module, {CELL: wrong}, 3)
    assert problems


def test_chain_wiring_flop_count_must_match(good_net):
    module, cells = good_net
    problems, _ = tools.chain_wiring(module, cells, 4)
    assert any("port q has 3 bits, not 4" in p for p in problems), problems


def test_yosys_missing_file_fails(tmp_path):
    assert not tools.yosys_import_check(tmp_path / "none.lib", CELL).ok
    v = tools.yosys_map_check([GOOD, tmp_path / "none.lib"])
    assert not v.ok
    assert any("Liberty file missing" in p for p in v.problems), v.problems
    with pytest.raises(ValueError):
        tools.yosys_map_check([])


def test_yosys_hang_guard_is_a_failure():
    v = tools.yosys_import_check(GOOD, CELL, timeout_s=1e-4)
    assert not v.ok
    assert any("hang guard" in p for p in v.problems), v.problems
    v = tools.yosys_map_check([GOOD], timeout_s=1e-4)
    assert not v.ok
    assert any("hang guard" in p for p in v.problems), v.problems


def test_yosys_check_is_gone():
    # one mapping script: the single-flop check was replaced by the chain map check
    assert not hasattr(tools, "yosys_check") and not hasattr(tools, "ASYNC_RESET_FLOP_V")


# --------------------------------------------------------------------------
# missing executables


def test_missing_sta_raises(tmp_path, monkeypatch):
    empty = tmp_path / "emptybin"
    empty.mkdir()
    monkeypatch.setenv("PATH", str(empty))
    with pytest.raises(ToolMissingError, match="sta"):
        tools.sta_read_check([GOOD])
    with pytest.raises(ToolMissingError, match="sta"):
        tools.run_sta(f'puts "{tools.STA_DONE}"\n', tmp_path, 60)


def test_missing_yosys_raises(tmp_path, monkeypatch):
    empty = tmp_path / "emptybin"
    empty.mkdir()
    monkeypatch.setenv("PATH", str(empty))
    with pytest.raises(ToolMissingError, match="yosys"):
        tools.yosys_import_check(GOOD, CELL)
    with pytest.raises(ToolMissingError, match="yosys"):
        tools.yosys_map_check([GOOD])


def test_tools_are_on_path():
    # the checks above need both tools; say so plainly if they are absent
    assert shutil.which("sta"), "sta (OpenSTA) is not on PATH"
    assert shutil.which("yosys"), "yosys is not on PATH"


# --------------------------------------------------------------------------
# yosys_latch_map_check, latch_pins, latch_wiring and the import of a statetable cell.
# Inputs: per-cell files of sg13g2_dlhq_1, sg13g2_dllrq_1 and sg13g2_slgcp_1 cut from the
# kit's shipped typ library at test time (etwave.liberty subset + write_file) into a
# temporary folder, and variants of them made by one text replacement each; no copy of a
# shipped table is stored in the repository.

DLHQ, DLLRQ, SLGCP = "sg13g2_dlhq_1", "sg13g2_dllrq_1", "sg13g2_slgcp_1"
BOTH = {DLHQ: 1, DLLRQ: 1}
LATCH_WIRING = {"q0.D": "d0", "q0.GATE": "g", "q0.Q": "q0",
                "q1.D": "d1", "q1.GATE_N": "gn", "q1.Q": "q1", "q1.RESET_B": "rst_n"}


@pytest.fixture(scope="module")
def kit_cells(tmp_path_factory):
    """{cell: path of a file holding that cell alone, cut from the shipped typ library},
    and "typ": the shipped typ library itself."""
    from etwave import kit
    from etwave.liberty import subset, write_file
    typ_path = kit.liberty("sg13g2_stdcell_typ_1p20V_25C")
    typ = parse_file(typ_path)
    wd = tmp_path_factory.mktemp("kit_cells")
    out = {"typ": typ_path}
    for c in (DLHQ, DLLRQ, SLGCP, CELL):
        out[c] = wd / f"{c}.lib"
        write_file(subset(typ, [c]), out[c])
    return out


def _variant(src: Path, tmp_path: Path, old: str, new: str, name: str | None = None) -> Path:
    text = src.read_text()
    assert text.count(old) == 1, old
    dst = tmp_path / (name or f"variant_{src.name}")
    dst.write_text(text.replace(old, new))
    return dst


def test_latch_map_good_cells_pass(kit_cells, tmp_path):
    v = tools.yosys_latch_map_check([kit_cells[DLHQ], kit_cells[DLLRQ]], expect=BOTH,
                                    workdir=tmp_path)
    assert v.ok, v.problems
    assert v.mapped_cells == BOTH
    assert v.connections == LATCH_WIRING
    assert v.imported_cells == [DLHQ, DLLRQ]
    # the files the judgement came from are kept in the workdir given
    assert (tmp_path / "etwave_latch_net.json").is_file()
    assert (tmp_path / "etwave_latch_stat.json").is_file()
    # yosys said it inferred the two latches and mapped each to its cell
    assert "mapped 1 $_DLATCH_P_ cells to \\sg13g2_dlhq_1 cells." in v.output
    assert "mapped 1 $_DLATCH_NN0_ cells to \\sg13g2_dllrq_1 cells." in v.output


def test_latch_map_file_order_and_other_cells_do_not_matter(kit_cells):
    # the clock gate and a flop beside the latches: dfflibmap picks the latch cells
    v = tools.yosys_latch_map_check([kit_cells[SLGCP], kit_cells[DLLRQ], kit_cells[CELL],
                                     kit_cells[DLHQ]], expect=BOTH)
    assert v.ok, v.problems
    assert v.connections == LATCH_WIRING


def test_latch_map_with_the_shipped_typ_library(kit_cells):
    # every latch of the shipped library offered: dfflibmap still picks these two
    v = tools.yosys_latch_map_check([kit_cells["typ"]], expect=BOTH)
    assert v.ok, v.problems
    assert v.connections == LATCH_WIRING


@pytest.mark.parametrize("present, why", [
    # no negative-enable latch with reset: yosys emulates the reset with a plain latch and
    # logic, and warns
    ((DLHQ,), ["Emulating async reset latch", "internal (unmapped) cells",
               "the latch driving q1 needs an active-low enable",
               "the latch driving q1 needs a clear; the cell has none"]),
    # no positive-enable latch: the reset latch with an inverter on its enable and the
    # reset tied off
    ((DLLRQ,), ["internal (unmapped) cells: ['$_NOT_']",
                "the latch driving q0 needs an active-high enable; the cell's enable GATE_N is active-low",
                "enable pin GATE_N is wired to net"]),
])
def test_latch_map_library_lacking_a_latch_cell_fails(kit_cells, present, why):
    v = tools.yosys_latch_map_check([kit_cells[c] for c in present], expect=BOTH)
    assert not v.ok
    assert any(f"expected {BOTH}" in p for p in v.problems), v.problems
    for w in why:
        assert any(w in p for p in v.problems), (w, v.problems)


def test_latch_map_with_the_clock_gate_alone_fails(kit_cells):
    # dfflibmap never maps a statetable cell: with no latch cell offered yosys stops
    v = tools.yosys_latch_map_check([kit_cells[SLGCP]], expect=BOTH)
    assert not v.ok
    assert any("yosys (dfflibmap) printed: ERROR" in p for p in v.problems), v.problems
    assert any("wrote no file" in p for p in v.problems), v.problems
    assert v.mapped_cells == {} and v.connections == {}


@pytest.mark.parametrize("cell, old, new, why", [
    # the positive latch's enable flipped: it maps to the same cell with an inverter
    (DLHQ, 'enable : "GATE";', 'enable : "!GATE";',
     ["the latch driving q0 needs an active-high enable; the cell's enable GATE is active-low",
      "enable pin GATE is wired to net"]),
    # the negative latch's enable flipped
    (DLLRQ, 'enable : "!GATE_N";', 'enable : "GATE_N";',
     ["the latch driving q1 needs an active-low enable; the cell's enable GATE_N is active-high",
      "enable pin GATE_N is wired to net"]),
    # the negative latch's clear made active-high
    (DLLRQ, 'clear : "!RESET_B";', 'clear : "RESET_B";',
     ["the latch driving q1 needs an active-low clear; the cell's clear RESET_B is active-high",
      "clear pin RESET_B is wired to net"]),
])
def test_latch_map_one_latch_wrong_other_right_fails(kit_cells, tmp_path, cell, old, new, why):
    """One cell's polarity flipped, the other cell as shipped: the counts by type still
    equal the design's, but an inverter is left and the flipped cell's pin is wired to it;
    the other latch's wiring stays right."""
    libs = {DLHQ: kit_cells[DLHQ], DLLRQ: kit_cells[DLLRQ]}
    libs[cell] = _variant(kit_cells[cell], tmp_path, old, new)
    v = tools.yosys_latch_map_check(list(libs.values()), expect=BOTH)
    assert not v.ok
    assert v.mapped_cells == {"$_NOT_": 1, **BOTH}
    assert any("internal (unmapped) cells: ['$_NOT_']" in p for p in v.problems), v.problems
    for w in why:
        assert any(w in p for p in v.problems), (w, v.problems)
    other = "q0" if cell == DLLRQ else "q1"
    assert {k: w for k, w in v.connections.items() if k.startswith(other)} == \
        {k: w for k, w in LATCH_WIRING.items() if k.startswith(other)}
    assert not any(f"driving {other}" in p for p in v.problems), v.problems


@pytest.mark.parametrize("expect", [{DLHQ: 2}, {DLLRQ: 2}, {DLHQ: 1}, {DLHQ: 1, DLLRQ: 2},
                                    {DLHQ: 2, DLLRQ: 1}, {**BOTH, SLGCP: 1}])
def test_latch_map_expect_count_mismatch_fails(kit_cells, expect):
    v = tools.yosys_latch_map_check([kit_cells[DLHQ], kit_cells[DLLRQ]], expect=expect)
    assert not v.ok
    assert v.problems == [f"yosys dfflibmap gave {BOTH}, expected {expect}"]


@pytest.mark.parametrize("expect", [{}, {DLHQ: 0}, {DLHQ: True}, {DLHQ: 1.0}, [DLHQ], None])
def test_latch_map_malformed_expect_is_refused(kit_cells, expect):
    with pytest.raises(ValueError, match="expect="):
        tools.yosys_latch_map_check([kit_cells[DLHQ]], expect=expect)


def test_latch_map_garbled_file_fails(kit_cells, tmp_path):
    garbled = _variant(kit_cells[DLLRQ], tmp_path, 'data_in : "D";', 'data_in :: "D";')
    v = tools.yosys_latch_map_check([kit_cells[DLHQ], garbled], expect=BOTH)
    assert not v.ok
    assert any("cannot list the cells" in p for p in v.problems), v.problems
    assert any("yosys (dfflibmap) printed: ERROR" in p for p in v.problems), v.problems


@pytest.mark.parametrize("name", ["junk_group.lib", "junk_text.lib", "empty.lib", "madeup_garbled.lib"])
def test_latch_map_junk_fails(name):
    v = tools.yosys_latch_map_check([CASES / name], expect=BOTH)
    assert not v.ok
    assert v.connections == {}
    assert not any(p.startswith("yosys: instance") and "sg13g2_dl" in p for p in v.problems)


def test_latch_map_missing_file_hang_guard_and_no_file(kit_cells, tmp_path):
    v = tools.yosys_latch_map_check([kit_cells[DLHQ], tmp_path / "none.lib"], expect=BOTH)
    assert not v.ok and any("Liberty file missing" in p for p in v.problems), v.problems
    v = tools.yosys_latch_map_check([kit_cells[DLHQ], kit_cells[DLLRQ]], expect=BOTH, timeout_s=1e-4)
    assert not v.ok and any("hang guard" in p for p in v.problems), v.problems
    with pytest.raises(ValueError):
        tools.yosys_latch_map_check([], expect=BOTH)


def test_latch_map_missing_yosys_raises(kit_cells, tmp_path, monkeypatch):
    empty = tmp_path / "emptybin"
    empty.mkdir()
    monkeypatch.setenv("PATH", str(empty))
    with pytest.raises(ToolMissingError, match="yosys"):
        tools.yosys_latch_map_check([kit_cells[DLHQ]], expect=BOTH)


# --- latch_pins: the roles read from the latch group

def _kit_cell(kit_cells, cell, old=None, new=None):
    text = kit_cells[cell].read_text()
    if old is not None:
        assert text.count(old) == 1, old
        text = text.replace(old, new)
    return parse(text, "cut").cell(cell)


def test_latch_pins_of_the_kit_latches(kit_cells):
    assert tools.latch_pins(_kit_cell(kit_cells, DLHQ)) == tools.LatchPins("GATE", 1, "D", "Q")
    assert tools.latch_pins(_kit_cell(kit_cells, DLLRQ)) == \
        tools.LatchPins("GATE_N", 0, "D", "Q", clear="RESET_B", clear_on=0)
    assert tools.latch_pins(_kit_cell(kit_cells, DLLRQ, 'enable : "!GATE_N";',
                                      "enable : \"GATE_N'\";")).enable_on == 0
    assert tools.latch_pins(_kit_cell(kit_cells, DLLRQ, 'clear : "!RESET_B";',
                                      'preset : "RESET_B";')) == \
        tools.LatchPins("GATE_N", 0, "D", "Q", preset="RESET_B", preset_on=1)


@pytest.mark.parametrize("cell, old, new, match", [
    (DLHQ, 'enable : "GATE";', "", "has no enable"),
    (DLHQ, 'data_in : "D";', "", "has no data_in"),
    (DLHQ, 'enable : "GATE";', 'enable : "GATE*D";', "is not a pin"),
    (DLHQ, 'data_in : "D";', 'data_in : "!D";', "not a plain pin"),
    (DLHQ, 'data_in : "D";', 'data_in : "GATE";', "one pin in two roles"),
    (DLLRQ, 'clear : "!RESET_B";', 'clear : "!RESET_B+D";', "clear '!RESET_B+D' is not a pin"),
    (DLHQ, 'function : "IQ";', 'function : "IQN";', "0 pins with function 'IQ'"),
    (DLHQ, "latch (IQ, IQN) {", "ff (IQ, IQN) {", "0 latch groups"),
])
def test_latch_pins_refuses_unclear_roles(kit_cells, cell, old, new, match):
    with pytest.raises(ToolError, match=re.escape(match)) as e:
        tools.latch_pins(_kit_cell(kit_cells, cell, old, new))
    assert cell in str(e.value)


def test_latch_pins_refuses_a_flop_and_the_clock_gate(kit_cells):
    for c in (CELL, SLGCP):
        with pytest.raises(ToolError, match="0 latch groups"):
            tools.latch_pins(_kit_cell(kit_cells, c))


# --- latch_wiring: wrong wiring, judged from write_json

@pytest.fixture(scope="module")
def latch_net(kit_cells, tmp_path_factory):
    """The write_json module of the good latch design and its cells' roles."""
    wd = tmp_path_factory.mktemp("latch_net")
    v = tools.yosys_latch_map_check([kit_cells[DLHQ], kit_cells[DLLRQ]], expect=BOTH, workdir=wd)
    assert v.ok, v.problems
    module = json.loads((wd / "etwave_latch_net.json").read_text())["modules"][tools.LATCH_TOP]
    cells = {c: tools.latch_pins(_kit_cell(kit_cells, c)) for c in (DLHQ, DLLRQ)}
    return module, cells


def _latch(module, q):
    bit = module["ports"][q]["bits"][0]
    return next(c for c in module["cells"].values() if c["connections"]["Q"] == [bit])


def _lswap(module, q, a, b):
    c = _latch(module, q)["connections"]
    c[a], c[b] = c[b], c[a]


def test_latch_wiring_good(latch_net):
    module, cells = latch_net
    assert tools.latch_wiring(module, cells) == ([], LATCH_WIRING)


@pytest.mark.parametrize("garble, expect", [
    # q0 wrong, q1 right
    (lambda m: _lswap(m, "q0", "GATE", "D"), ["enable pin GATE is wired to d0, not g",
                                              "data pin D is wired to g, not d0"]),
    (lambda m: _latch(m, "q0")["connections"].update(GATE=m["ports"]["gn"]["bits"]),
     ["enable pin GATE is wired to gn, not g", "port gn reaches 2 cell pins, not 1",
      "port g reaches 0 cell pins, not 1"]),
    (lambda m: _latch(m, "q0")["connections"].update(D=m["ports"]["d1"]["bits"]),
     ["data pin D is wired to d1, not d0"]),
    # q1 wrong, q0 right
    (lambda m: _lswap(m, "q1", "RESET_B", "GATE_N"), ["clear pin RESET_B is wired to gn, not rst_n",
                                                      "enable pin GATE_N is wired to rst_n, not gn"]),
    (lambda m: _latch(m, "q1")["connections"].update(RESET_B=["1"]),
     ["clear pin RESET_B is wired to constant 1, not rst_n"]),
    (lambda m: _latch(m, "q1")["connections"].pop("RESET_B"),
     ["pins ['RESET_B'] not connected", "no latch drives ['q1']"]),
    # outputs
    (lambda m: _latch(m, "q0")["connections"].update(Q=m["ports"]["q1"]["bits"]),
     ["q1 is driven by", "no latch drives ['q0']"]),
    (lambda m: _latch(m, "q1")["connections"].update(Q=[99]),
     ["drives net 99, not q0 or q1", "no latch drives ['q1']"]),
    # the cell types exchanged: each latch on the other's cell
    (lambda m: [c.update(type=DLLRQ if c["type"] == DLHQ else DLHQ) for c in m["cells"].values()],
     ["pins ['GATE_N', 'RESET_B'] not connected", "pins ['GATE'] not connected"]),
    (lambda m: _latch(m, "q0").update(type="sg13g2_other_1"),
     ["its pins' roles are unknown: sg13g2_other_1 is not a cell of the given libraries"]),
    (lambda m: m["ports"]["d1"]["bits"].append(99), ["port d1 has 2 bits, not 1"]),
    (lambda m: m["ports"].update(extra={"direction": "input", "bits": [98]}),
     ["ports ['extra'] are not the design's"]),
])
def test_latch_wiring_wrong_wiring_fails(latch_net, garble, expect):
    module, cells = copy.deepcopy(latch_net)
    garble(module)
    problems, _ = tools.latch_wiring(module, cells)
    for e in expect:
        assert any(e in p for p in problems), (e, problems)


def test_latch_wiring_roles_read_wrongly_fail(latch_net):
    module, cells = latch_net
    # D and Q exchanged in the roles: caught by the wiring
    wrong = {**cells, DLHQ: dataclasses.replace(cells[DLHQ], data="Q", q="D")}
    assert tools.latch_wiring(module, wrong)[0]
    # the negative latch's enable read as active-high: caught by the polarity
    wrong = {**cells, DLLRQ: dataclasses.replace(cells[DLLRQ], enable_on=1)}
    problems, _ = tools.latch_wiring(module, wrong)
    assert any("the latch driving q1 needs an active-low enable" in p for p in problems), problems
    problems, wiring = tools.latch_wiring(module, {DLHQ: "made-up reason", DLLRQ: cells[DLLRQ]})
    assert any("made-up reason" in p for p in problems) and any("no latch drives ['q0']" in p for p in problems)


# --- the import check of a statetable cell (the clock gate)

def test_import_of_the_clock_gate_is_with_lib_and_says_so(kit_cells, tmp_path):
    v = tools.yosys_import_check(kit_cells[SLGCP], SLGCP, workdir=tmp_path)
    assert v.ok, v.problems
    assert v.imported_cells == [SLGCP]
    assert (tmp_path / "etwave_read.ys").read_text().startswith(f"read_liberty -lib ")
    assert v.detail.startswith(f"read_liberty -lib imported ['{SLGCP}']; the cell holds a statetable "
                               "(inputs CLK GATE SCE; internal node(s) int_GATE; 5 rows)"), v.detail
    assert "only with -lib" in v.detail and "not its logic" in v.detail


def test_import_of_a_latch_detail_names_no_statetable(kit_cells):
    v = tools.yosys_import_check(kit_cells[DLHQ], DLHQ)
    assert v.ok, v.problems
    assert v.detail == f"read_liberty -lib imported ['{DLHQ}']"


ROW = "L L H : - : H"


@pytest.mark.parametrize("old, new, why", [
    # garbles Yosys -lib does not see (it imports the cell): etwave.logic refuses the table
    (ROW, "L Q H : - : H", "input value(s) ['Q'] are not modelled"),
    (ROW, "L L : - : H", "2 input values for 3 names"),
    (ROW, "L L H : - : H : L", "needs 'inputs : current : next'"),
    (ROW, "L L H : - : R", "next value(s) ['R'] are not modelled"),
    # an added row that overlaps the hold row and gives another next state
    ("H - - : - : N", "H - - : - : N,\\\n               H L L : - : H", "disagree"),
    ('statetable ("CLK GATE SCE", "int_GATE")', 'statetable ("CLK GATE SCE", "int_X")',
     "are not the pins' internal_node values"),
    ('internal_node : "int_GATE";', "", "are not the pins' internal_node values"),
    ('state_function : "CLK * int_GATE";', 'state_function : "CLK * int_GAT";', "uses int_GAT"),
    # a garble Yosys sees too: a syntax error
    ('table : "L L L', 'table :: "L L L', "ERROR: Syntax error in liberty file"),
])
def test_import_of_a_garbled_statetable_fails(kit_cells, tmp_path, old, new, why):
    text = kit_cells[SLGCP].read_text()
    bad = _variant(kit_cells[SLGCP], tmp_path, old, new)
    assert bad.read_text() != text
    v = tools.yosys_import_check(bad, SLGCP)
    assert not v.ok
    assert any(why in p for p in v.problems), v.problems


def test_import_of_the_clock_gate_without_its_statetable_fails(kit_cells, tmp_path):
    text = kit_cells[SLGCP].read_text()
    m = re.search(r"\n\s*statetable \(.*?\n\s*\}\n", text, re.S)
    assert m and "table :" in m.group(0)
    bad = tmp_path / "no_statetable.lib"
    bad.write_text(text.replace(m.group(0), "\n", 1))
    v = tools.yosys_import_check(bad, SLGCP)
    assert not v.ok
    # Yosys imports it; the check fails on the node no statetable defines
    assert not any(p.startswith("yosys") for p in v.problems), v.problems
    assert any("uses int_GATE, which is not a pin or state variable" in p for p in v.problems), v.problems


def test_import_count_of_a_statetable_file_is_checked(kit_cells, tmp_path):
    from etwave.liberty import subset, write_file
    two = tmp_path / "two.lib"
    write_file(subset(parse_file(kit_cells["typ"]), [DLHQ, SLGCP]), two)
    v = tools.yosys_import_check(two, SLGCP)
    assert not v.ok
    assert any("imported 2 cells, not exactly one" in p for p in v.problems), v.problems
    v = tools.yosys_import_check(kit_cells[SLGCP], "sg13g2_lgcp_1")
    assert not v.ok
    assert any("not ['sg13g2_lgcp_1']" in p for p in v.problems), v.problems


# ---- a design of one latch kind (the other kind's cell left out of a written library)
@pytest.mark.parametrize("latches, cell, pins", [
    (("q0",), DLHQ, {"q0.D": "d0", "q0.GATE": "g", "q0.Q": "q0"}),
    (("q1",), DLLRQ, {"q1.D": "d1", "q1.GATE_N": "gn", "q1.Q": "q1", "q1.RESET_B": "rst_n"}),
])
def test_latch_map_of_one_latch_kind(kit_cells, latches, cell, pins):
    v = tools.yosys_latch_map_check([kit_cells[DLHQ], kit_cells[DLLRQ]], expect={cell: 1}, latches=latches)
    assert v.ok, v.problems
    assert v.mapped_cells == {cell: 1} and v.connections == pins
    other = ("q1",) if latches == ("q0",) else ("q0",)
    assert f"output reg {other[0]}" not in tools.latch_design_v(latches)


def test_latch_map_of_the_reset_latch_alone_with_only_its_cell(kit_cells):
    v = tools.yosys_latch_map_check([kit_cells[DLLRQ]], expect={DLLRQ: 1}, latches=("q1",))
    assert v.ok, v.problems
    # the positive-enable latch alone, offered only the reset latch: inverter and tie-off, fails
    v = tools.yosys_latch_map_check([kit_cells[DLLRQ]], expect={DLLRQ: 1}, latches=("q0",))
    assert not v.ok and any("internal (unmapped) cells" in p for p in v.problems), v.problems


@pytest.mark.parametrize("latches", [(), ("q1", "q0"), ("q0", "q0"), ("q2",)])
def test_latch_design_refuses_a_bad_choice(latches):
    with pytest.raises(ValueError, match="sorted choice"):
        tools.latch_design_v(latches)

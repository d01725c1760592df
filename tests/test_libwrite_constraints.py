"""Constraint tables in etwave's per-cell Liberty files (etwave.libwrite, issue 7): written,
read back, read and used by OpenSTA, imported by Yosys, refused when wrong, and the size of
the largest cell's file.

The arcs and their tables (which constrained edges get a table) come from the cells' logic:
etwave.derive on the kit's shipped typ 1.20 V Liberty, then etwave.constraint.probe_specs
(logic only, no simulation).  Every number is made up by made_up_constraints() below: table
k of a file is +-0.0417 * exp(0.29 i + 0.17 j) * 1.07**k on the 2-D grid (negative for
hold, removal and non_seq_hold) and 0.0917 * exp(0.31 i) * 1.07**k on the
min_pulse_width axis, so within a table every entry (its four corners too) differs, and
any two tables of a file differ by at least 7 % at every point.  The constrained-pin axis
C1 and the related-pin axis C2 hold different values, so a swapped axis gives other
numbers.  The size of the largest cell's file is taken on the job's refined grids with
values of the magnitude and sign expected of the searches, made up by
realistic_constraints() below.  Written constraint values are within 0.1 % or 0.05 ps of
the given ones, whichever is larger (etwave.libwrite's module docstring).  The delay
results and pin capacitances are the made-up ones of tests/test_libwrite.py.  No ngspice
run is made; `sta` and `yosys` run from PATH (a missing tool fails).

Measured with OpenSTA 3.1.0 (these tests hold it):
* With an ideal clock OpenSTA takes the clock's ideal slew (0), not the CLK port's
  set_input_transition, for the setup and hold lookups; the tests therefore set
  propagated clocks, with which the CLK pin's slew is the port's input transition.
* The full report's "library setup time" line holds minus the setup value (the required
  time is the clock edge minus setup) and "library hold time" the hold value itself.
* report_check_types -min_pulse_width -verbose -max_count 4 prints both CLK pulses:
  "required pulse width (high)" is the rise_constraint table and "(low)" the
  fall_constraint table.  Each is looked up at the slew of the edge that closes the pulse
  (high: the falling edge's slew); with one slew for both edges, as etwave's probes use,
  that is the clock's slew.  Only ff/CLK's two pulses are reported: RESET_B's
  min_pulse_width table is read but not reported in this set-up.
"""
from __future__ import annotations

import dataclasses
import re
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from etwave import characterise, constraint, derive, job, kit, libwrite, logic, tools
from etwave.arcs import CONSTRAINT_TYPES
from etwave.libwrite import LibWriteError
from etwave.liberty import Attr, Group, Value, parse, parse_file
from etwave.measure import interp1, table_lookup
from test_libwrite import (CELLS, CORNER, LEVEL, _cut_last_number, _group_end, _nth_row_after, _with_row,
                           level_results, made_up_pincaps, made_up_results)

ALL = CELLS + LEVEL
FLOP = "sg13g2_dfrbp_1"
BIG = "sg13g2_sdfbbp_1"
# made-up axes (ns), neither the kit's nor each other's
C1 = [0.0213, 0.0871, 0.157, 0.342, 0.893, 1.61, 2.47]     # constrained pin transition
C2 = [0.0155, 0.0631, 0.211, 0.477, 1.03, 1.87, 2.93]      # related pin transition
NEGATIVE = ("hold", "removal", "non_seq_hold")
BOUND = libwrite.REL_TOL
ABS_NS = libwrite.CONSTRAINT_ABS_S / 1e-9     # the kit's time unit is 1 ns (test_constraint_abs_tol)
TOP = Path(__file__).resolve().parent / "cases" / "libwrite_constraints" / "dfrbp_top.v"
STA_TOL = 1e-3            # ns: OpenSTA's constraint against our lookup of the written table
MARK = "ETWAVE_REPORT"
NUM = r"-?\d+(?:\.\d+)?"


# ---------------------------------------------------------------- made-up inputs

def _kind(timing_type: str) -> str:
    return timing_type if timing_type == libwrite.MPW else timing_type.rsplit("_", 1)[0]


def specs_of(shipped, cell):
    cl = logic.cell_logic(shipped, cell)
    return constraint.probe_specs(cl, derive.derive(cl), states=False)


def made_up_constraints(specs, c1=C1, c2=C2) -> list[constraint.ConstraintTable]:
    out = []
    n1, n2 = len(c1), len(c2)
    for k, s in enumerate(specs):
        scale = 1.07 ** k
        if s.arc.timing_type == libwrite.MPW:
            v = 0.0917 * np.exp(0.31 * np.arange(n1)) * scale
            out.append(constraint.ConstraintTable(s, list(c1), None, v, np.ones(n1, dtype=int)))
        else:
            v = 0.0417 * np.exp(0.29 * np.arange(n1)[:, None] + 0.17 * np.arange(n2)[None, :]) * scale
            if _kind(s.arc.timing_type) in NEGATIVE:
                v = -v
            out.append(constraint.ConstraintTable(s, list(c1), list(c2), v, np.ones((n1, n2), dtype=int)))
    return out


def delay_results(shipped, cell):
    return level_results(shipped, cell) if cell in LEVEL else made_up_results(cell)


def write(shipped, cell, path, cons=None, results=None, **kw) -> Path:
    cons = made_up_constraints(specs_of(shipped, cell)) if cons is None else cons
    results = delay_results(shipped, cell) if results is None else results
    return libwrite.write_cell_liberty(shipped, CORNER, cell, results, made_up_pincaps(shipped, cell),
                                       path, constraints=cons, **kw)


def by_key(cons) -> dict[tuple, dict[str, constraint.ConstraintTable]]:
    out: dict = {}
    for t in cons:
        out.setdefault(libwrite.constraint_key(t.spec.arc), {})[t.spec.table] = t
    return out


@pytest.fixture(scope="module")
def shipped():
    # the kit's typ Liberty, read at run time for the cells' logic (KitError if missing)
    return parse_file(kit.liberty(CORNER.kit_lib))


@pytest.fixture(scope="module")
def written(shipped, tmp_path_factory) -> dict[str, Path]:
    d = tmp_path_factory.mktemp("cons")
    return {c: write(shipped, c, d / f"{c}__{CORNER.name}.lib") for c in ALL}


# ---------------------------------------------------------------- the made-up numbers discriminate

@pytest.mark.parametrize("cell", ALL)
def test_made_up_constraints_discriminate(shipped, cell):
    cons = made_up_constraints(specs_of(shipped, cell))
    assert cons, cell
    texts = []
    for t in cons:
        w = np.vectorize(lambda v: libwrite.fmt(v, abs_tol=ABS_NS))(t.values)
        assert len(set(w.ravel())) == w.size, t.spec.label          # every entry, so every corner
        texts.append(w.ravel())
        if t.index_2 is not None:
            corners = {w[i, j] for i in (0, -1) for j in (0, -1)}
            assert len(corners) == 4
    for a in range(len(texts)):
        for b in range(a + 1, len(texts)):
            if len(texts[a]) == len(texts[b]):
                assert np.all(texts[a] != texts[b])
    assert C1 != C2 and len(C1) == len(C2)


# ---------------------------------------------------------------- round trip

def test_round_trip_covers_every_constraint_type(shipped):
    # the six 2-D kinds of the brief and min_pulse_width are all among the written arcs
    types = {s.arc.timing_type for c in ALL for s in specs_of(shipped, c)}
    assert {"setup_rising", "hold_rising", "recovery_rising", "removal_rising",
            "non_seq_setup_rising", "non_seq_hold_rising", "min_pulse_width"} <= types
    assert types <= set(CONSTRAINT_TYPES)


@pytest.mark.parametrize("cell", ALL)
def test_roundtrip(shipped, written, cell):
    cons = made_up_constraints(specs_of(shipped, cell))
    want = by_key(cons)
    back = libwrite.read_cell(written[cell], cell)
    assert set(back.constraints) == set(want)
    worst = 0.0
    for key, tables in want.items():
        got = back.constraints[key]
        assert set(got) == set(tables), key
        for q, t in tables.items():
            i1, i2, v = got[q]
            assert i1 == t.index_1 and i2 == t.index_2, (key, q)
            assert v.shape == np.shape(t.values)
            # within 0.1 % or 0.05 ps, whichever is larger (the module docstring)
            excess = np.max(np.abs(v - t.values) / np.maximum(BOUND * np.abs(t.values), ABS_NS))
            assert excess <= 1, (key, q, excess)
            worst = max(worst, excess)
    assert worst > 0          # the values were rounded as written, not copied
    # the delay arcs and capacitances read back as before
    assert set(back.arcs) == {r.arc.key for r in delay_results(shipped, cell)}
    assert set(back.pincaps) == set(made_up_pincaps(shipped, cell))


def test_roundtrip_with_indices_in_the_tables(shipped, tmp_path):
    cons = made_up_constraints(specs_of(shipped, FLOP))
    p = write(shipped, FLOP, tmp_path / "idx.lib", cons, write_indices=True)
    text = p.read_text()
    # the delay template's, the constraint template's and one per 2-D table (delay and constraint)
    n2d = sum(1 for t in cons if t.index_2 is not None)
    assert text.count("index_2 (") == 2 + n2d + text.count("cell_rise (") + text.count("cell_fall (") + \
        text.count("rise_transition (") + text.count("fall_transition (")
    back = libwrite.read_cell(p, FLOP)
    assert set(back.constraints) == set(by_key(cons))
    for key, tables in by_key(cons).items():
        for q, t in tables.items():
            got = back.constraints[key][q][2]
            assert np.all(np.abs(got - t.values) <= np.maximum(BOUND * np.abs(t.values), ABS_NS)), (key, q)


def test_no_constraints_no_constraint_templates(shipped, tmp_path):
    # without constraints the file is the one written before the keyword existed; with
    # min_pulse_width tables only, only their template is written
    plain = libwrite.write_cell_liberty(shipped, CORNER, FLOP, made_up_results(FLOP),
                                        made_up_pincaps(shipped, FLOP), tmp_path / "plain.lib")
    assert write(shipped, FLOP, tmp_path / "empty.lib", cons=[]).read_text() == plain.read_text()
    assert "constrained_pin_transition" not in plain.read_text()
    assert libwrite.read_cell(plain, FLOP).constraints == {}
    mpw = [t for t in made_up_constraints(specs_of(shipped, FLOP)) if t.index_2 is None]
    assert len(mpw) == 3
    lib = parse(write(shipped, FLOP, tmp_path / "mpw.lib", cons=mpw).read_text())
    assert [t.name for t in lib.find("lu_table_template")] == ["etwave_delay_7x7", "etwave_mpw_7"]
    twod = [t for t in made_up_constraints(specs_of(shipped, FLOP)) if t.index_2 is not None]
    lib = parse(write(shipped, FLOP, tmp_path / "2d.lib", cons=twod).read_text())
    assert [t.name for t in lib.find("lu_table_template")] == ["etwave_delay_7x7", "etwave_constraint_7x7"]


# ---------------------------------------------------------------- layout

def test_templates(written):
    lib = parse_file(written[FLOP])
    tm = {t.name: t for t in lib.find("lu_table_template")}
    assert list(tm) == ["etwave_delay_7x7", "etwave_constraint_7x7", "etwave_mpw_7"]
    c = tm["etwave_constraint_7x7"]
    assert (c.get("variable_1").text, c.get("variable_2").text) == libwrite.CONSTRAINT_VARIABLES
    assert c.attrs("index_1")[0].values[0].as_floats() == C1
    assert c.attrs("index_2")[0].values[0].as_floats() == C2
    m = tm["etwave_mpw_7"]
    assert m.get("variable_1").text == "constrained_pin_transition" and m.get("variable_2") is None
    assert m.attrs("index_1")[0].values[0].as_floats() == C1 and not m.attrs("index_2")


def test_groups_on_the_constrained_pin_in_order(written):
    lib = parse_file(written[BIG])
    cell = lib.cell(BIG)
    seen = {}
    for pin in cell.find("pin"):
        names = [i.kind if isinstance(i, Group) else i.name for i in pin.items]
        if "timing" not in names:
            continue
        first = names.index("timing")
        assert "fall_capacitance" in names[:first] or pin.get("direction").text == "output", pin.name
        groups = [t for t in pin.find("timing") if t.get("timing_type").text in CONSTRAINT_TYPES]
        if not groups:
            continue
        assert pin.get("direction").text == "input"
        seen[pin.name] = [(t.get("timing_type").text, t.get("related_pin").text) for t in groups]
        for t in groups:
            items = [i.kind if isinstance(i, Group) else i.name for i in t.items]
            assert items[:2] == ["related_pin", "timing_type"]
            assert items[2:] in (["rise_constraint", "fall_constraint"], ["rise_constraint"], ["fall_constraint"])
            for g in t.groups():
                assert not g.attrs("index_1") and not g.attrs("index_2")    # the template's apply
    assert seen == {
        "CLK": [("min_pulse_width", "CLK")],
        "D": [("setup_rising", "CLK"), ("hold_rising", "CLK")],
        "RESET_B": [("recovery_rising", "CLK"), ("removal_rising", "CLK"), ("min_pulse_width", "RESET_B")],
        "SCD": [("setup_rising", "CLK"), ("hold_rising", "CLK")],
        "SCE": [("setup_rising", "CLK"), ("hold_rising", "CLK")],
        "SET_B": [("recovery_rising", "CLK"), ("removal_rising", "CLK"), ("non_seq_setup_rising", "RESET_B"),
                  ("non_seq_hold_rising", "RESET_B"), ("min_pulse_width", "SET_B")],
    }


def test_order_does_not_depend_on_the_input_order(shipped, written, tmp_path):
    cons = made_up_constraints(specs_of(shipped, BIG))
    p = write(shipped, BIG, tmp_path / "rev.lib", list(reversed(cons)))
    assert p.read_text() == written[BIG].read_text()


def test_related_pin_orders_groups_of_one_type(shipped, tmp_path):
    # two setup_rising arcs on D (the second with a made-up related pin RESET_B): CLK first
    cons = made_up_constraints(specs_of(shipped, FLOP))
    extra = []
    for t in cons[:2]:
        a = dataclasses.replace(t.spec.arc, related_pin="RESET_B")
        s = dataclasses.replace(t.spec, arc=a)
        extra.append(dataclasses.replace(t, spec=s, states=[s], values=t.values * 1.5))
    for order in (cons + extra, extra + cons):
        back = libwrite.read_cell(write(shipped, FLOP, tmp_path / "two.lib", order), FLOP)
        d = [k for k in back.constraints if k[0] == "D"]
        assert d == [("D", "CLK", "setup_rising"), ("D", "RESET_B", "setup_rising"), ("D", "CLK", "hold_rising")]


# ---------------------------------------------------------------- OpenSTA

def _sta(lib: Path, workdir: Path, body: list[str]) -> dict[str, list[str]]:
    """Run sta on the one-flop netlist with ``lib``; the lines printed after each
    ``puts "ETWAVE_REPORT <name>"`` by name.  A Warning/Error line, a non-zero exit, a
    time-out or a missing final marker fails."""
    workdir.mkdir(parents=True, exist_ok=True)
    script = "\n".join([f"read_liberty {tools.tcl_path(lib)}", f"read_verilog {tools.tcl_path(TOP)}",
                        "link_design top", *body, f'puts "{tools.STA_DONE}"', ""])
    run = tools.run_sta(script, workdir, 120)
    assert not run.timed_out and run.returncode == 0, run.output
    assert tools.bad_lines(run.output) == [], run.output
    lines = run.output.splitlines()
    assert lines.count(tools.STA_DONE) == 1, run.output
    out: dict[str, list[str]] = {}
    cur = None
    for ln in lines:
        if ln.startswith(MARK + " "):
            cur = ln[len(MARK) + 1:]
            out[cur] = []
        elif cur is not None:
            out[cur].append(ln)
    return out


CHECKS = (("setup", "rise", "max"), ("setup", "fall", "max"), ("hold", "rise", "min"), ("hold", "fall", "min"))


def sta_setup_hold(lib: Path, workdir: Path, d_slew: float, clk_slew: float) -> dict[tuple, float]:
    """{(setup|hold, rise|fall): the constraint OpenSTA used} for D's edge, from the "library
    setup time" (minus the setup) and "library hold time" lines of report_checks."""
    body = ["create_clock -name clk -period 10 [get_ports CLK]", "set_propagated_clock [all_clocks]",
            f"set_input_transition {d_slew} [get_ports D]", f"set_input_transition {clk_slew} [get_ports CLK]",
            "set_input_transition 0.05 [get_ports RESET_B]",
            "set_input_delay 1.0 -clock clk [get_ports {D RESET_B}]"]
    for check, edge, pd in CHECKS:
        body += [f'puts "{MARK} {check} {edge}"',
                 f"report_checks -path_delay {pd} -{edge}_to [get_pins ff/D] -format full -fields {{slew}} -digits 6"]
    sec = _sta(lib, workdir, body)
    vals = {}
    for check, edge, _ in CHECKS:
        lines = sec[f"{check} {edge}"]
        lib_lines = [m for ln in lines if (m := re.fullmatch(rf"\s*({NUM})\s+({NUM})\s+library {check} time\s*", ln))]
        assert len(lib_lines) == 1, lines
        d_row = re.compile(rf"\s*({NUM})\s+({NUM})\s+({NUM})\s+([\^v])\s+ff/D \(sg13g2_dfrbp_1\)\s*")
        d = [m for ln in lines if (m := d_row.fullmatch(ln))]
        assert len(d) == 1, lines
        assert d[0].group(4) == ("^" if edge == "rise" else "v")
        assert float(d[0].group(1)) == pytest.approx(d_slew, abs=1e-6)
        v = float(lib_lines[0].group(1))
        vals[(check, edge)] = -v if check == "setup" else v
    return vals


def _ours(back, d_slew, clk_slew) -> dict[tuple, float]:
    out = {}
    for check, edge, _ in CHECKS:
        i1, i2, v = back.constraints[("D", "CLK", f"{check}_rising")][f"{edge}_constraint"]
        out[(check, edge)] = table_lookup(i1, i2, v, d_slew, clk_slew)
    return out


def _swap_template_axes(src: Path, dst: Path) -> Path:
    text = src.read_text()
    i = text.index("lu_table_template (etwave_constraint_7x7)")
    j = text.index("}", i)
    blk = text[i:j]
    a = re.search(r'index_1 \("[^"]*"\)', blk).group(0)
    b = re.search(r'index_2 \("[^"]*"\)', blk).group(0)
    blk = (blk.replace(a, "@A").replace(b, a.replace("index_1", "index_2"))
           .replace("@A", b.replace("index_2", "index_1")))
    dst.write_text(text[:i] + blk + text[j:])
    return dst


@pytest.mark.parametrize("cell", ALL)
def test_opensta_reads_with_no_warning(written, cell, tmp_path):
    v = tools.sta_read_check([written[cell]], workdir=tmp_path)
    assert v.ok, v.problems


def test_opensta_warns_on_a_short_constraint_row(written, tmp_path):
    # the read check fails on a written file with one constraint row cut short
    text = written[FLOP].read_text()
    marker = "rise_constraint (etwave_constraint_7x7)"
    row = _nth_row_after(text, marker, 2)
    bad = tmp_path / "short.lib"
    bad.write_text(_with_row(text, marker, 2, _cut_last_number(row)))
    assert not tools.sta_read_check([bad], workdir=tmp_path).ok


# (D slew, CLK slew): off the grid in both axes; the second in the last interval of each
# axis (C1: 1.61-2.47, C2: 1.87-2.93); the others in the first or inner intervals
POINTS = [(0.5, 0.7), (2.0, 2.5), (0.05, 2.5), (2.0, 0.04)]


@pytest.mark.parametrize("d_slew, clk_slew", POINTS)
def test_opensta_uses_the_setup_and_hold_tables(written, tmp_path, d_slew, clk_slew):
    assert d_slew not in C1 and clk_slew not in C2
    back = libwrite.read_cell(written[FLOP], FLOP)
    ours = _ours(back, d_slew, clk_slew)
    sta = sta_setup_hold(written[FLOP], tmp_path / "a", d_slew, clk_slew)
    for k in ours:
        assert sta[k] == pytest.approx(ours[k], abs=STA_TOL), (k, sta[k], ours[k])
    assert ours[("setup", "rise")] > 0 > ours[("hold", "rise")]          # the sign convention is tested
    # the four tables differ at this point by more than twice the tolerance: a swapped edge or
    # check shows
    vals = sorted(ours.values())
    assert min(np.diff(vals)) > 2 * STA_TOL
    # with the template's axes swapped, every lookup moves by more than the tolerance
    swapped = _swap_template_axes(written[FLOP], tmp_path / "swapped.lib")
    sw = sta_setup_hold(swapped, tmp_path / "b", d_slew, clk_slew)
    for k in ours:
        assert abs(sw[k] - ours[k]) > STA_TOL, (k, sw[k], ours[k])


def sta_mpw(lib: Path, workdir: Path, rise_slew: float, fall_slew: float) -> dict[str, float]:
    """{high|low: required pulse width} OpenSTA prints for ff/CLK."""
    body = ["create_clock -name clk -period 10 -waveform {0 2} [get_ports CLK]",
            "set_propagated_clock [all_clocks]",
            f"set_input_transition -rise {rise_slew} [get_ports CLK]",
            f"set_input_transition -fall {fall_slew} [get_ports CLK]",
            "set_input_transition 0.05 [get_ports {D RESET_B}]",
            f'puts "{MARK} mpw"', "report_check_types -min_pulse_width -verbose -digits 6 -max_count 4"]
    lines = _sta(lib, workdir, body)["mpw"]
    pins = [ln.split(":", 1)[1].strip() for ln in lines if ln.startswith("Pin:")]
    assert pins == ["ff/CLK", "ff/CLK"], lines
    out = {}
    for ln in lines:
        m = re.fullmatch(rf"\s*({NUM})\s+required pulse width \((high|low)\)\s*", ln)
        if m:
            assert m.group(2) not in out
            out[m.group(2)] = float(m.group(1))
    assert set(out) == {"high", "low"}, lines
    return out


def _mpw_tables(back):
    t = back.constraints[("CLK", "CLK", "min_pulse_width")]
    return {q: (t[q][0], t[q][2]) for q in ("rise_constraint", "fall_constraint")}


@pytest.mark.parametrize("slew", [0.7, 2.1, 0.05])
def test_opensta_uses_the_min_pulse_width_tables(written, tmp_path, slew):
    # rise_constraint is the high pulse, fall_constraint the low one; 2.1 is in the last interval
    assert slew not in C1
    tabs = _mpw_tables(libwrite.read_cell(written[FLOP], FLOP))
    hi = interp1(*tabs["rise_constraint"], slew)
    lo = interp1(*tabs["fall_constraint"], slew)
    assert abs(hi - lo) > 10 * STA_TOL
    got = sta_mpw(written[FLOP], tmp_path / "a", slew, slew)
    assert got["high"] == pytest.approx(hi, abs=STA_TOL)
    assert got["low"] == pytest.approx(lo, abs=STA_TOL)
    # the two tables swapped in the file: the two widths swap
    text = written[FLOP].read_text()
    i = text.index("timing_type : min_pulse_width;")
    j = _group_end(text, text.index("fall_constraint (etwave_mpw_7)", i))
    blk = (text[i:j].replace("rise_constraint (", "@R (").replace("fall_constraint (", "rise_constraint (")
           .replace("@R (", "fall_constraint ("))
    sw = tmp_path / "swapped.lib"
    sw.write_text(text[:i] + blk + text[j:])
    got = sta_mpw(sw, tmp_path / "b", slew, slew)
    assert got["high"] == pytest.approx(lo, abs=STA_TOL) and got["low"] == pytest.approx(hi, abs=STA_TOL)


def test_opensta_min_pulse_width_takes_the_closing_edge_slew(written, tmp_path):
    # measured behaviour (the module docstring): with different rise and fall slews the high
    # pulse is looked up at the fall slew and the low pulse at the rise slew
    tabs = _mpw_tables(libwrite.read_cell(written[FLOP], FLOP))
    got = sta_mpw(written[FLOP], tmp_path, 0.3, 1.2)
    assert got["high"] == pytest.approx(interp1(*tabs["rise_constraint"], 1.2), abs=STA_TOL)
    assert got["low"] == pytest.approx(interp1(*tabs["fall_constraint"], 0.3), abs=STA_TOL)
    assert abs(got["high"] - interp1(*tabs["rise_constraint"], 0.3)) > 10 * STA_TOL


def test_opensta_reads_the_same_numbers_as_from_the_old_layout(shipped, written, tmp_path):
    # the layout (no indent, rows on one line) and the number lists without the 0 before
    # the decimal point change nothing OpenSTA reads: setup, hold, both pulse widths and
    # CLK->Q arrival and slew are the same, to the printed digit, as from the same tree in
    # the old layout with the 0s (etwave.liberty's COMPACT layout)
    from test_libwrite import _sta_clk_to_q
    new = written[FLOP]
    old = tmp_path / "old.lib"
    old.write_text(_old_layout(new.read_text()))
    assert parse_file(old) != parse_file(new)           # the number texts differ ...
    assert "\\\n" in old.read_text() and '",.' not in old.read_text()
    back_new, back_old = libwrite.read_cell(new, FLOP), libwrite.read_cell(old, FLOP)
    for key, tables in back_new.constraints.items():    # ... the numbers do not
        for q, (_i1, _i2, v) in tables.items():
            assert np.array_equal(v, back_old.constraints[key][q][2])
    assert sta_setup_hold(new, tmp_path / "sn", 0.5, 0.7) == sta_setup_hold(old, tmp_path / "so", 0.5, 0.7)
    assert sta_mpw(new, tmp_path / "mn", 0.3, 1.2) == sta_mpw(old, tmp_path / "mo", 0.3, 1.2)
    assert (_sta_clk_to_q(new, FLOP, 0.5, 0.07, tmp_path / "cn")
            == _sta_clk_to_q(old, FLOP, 0.5, 0.07, tmp_path / "co"))


# ---------------------------------------------------------------- Yosys

@pytest.mark.parametrize("cell", ALL)
def test_yosys_imports_one_cell(written, cell, tmp_path):
    v = tools.yosys_import_check(written[cell], cell, workdir=tmp_path)
    assert v.ok, v.problems
    assert v.imported_cells == [cell]


# ---------------------------------------------------------------- size

# The refined constraint grids of the job for sg13g2_sdfbbp_1 (etwave.conjob.our_axis and
# pulse_axis of the kit's constraint axis): 9 points on both 2-D axes, 30 on the
# min_pulse_width axis.
AX9 = [0.0186, 0.0966, 0.174, 0.3294, 0.51636, 0.85, 1.263, 1.8, 2.5074]
TARGET_BYTES = 48_500     # the largest file's aim: MAX_BYTES less a margin for real values
SIZE_SEED = 20261219


def realistic_constraints(specs, axis, pulse, seed: int = SIZE_SEED) -> list[constraint.ConstraintTable]:
    """Made-up constraint values of the magnitude and sign expected of the searches (ns; a
    fixed seed): setup, recovery and non_seq_setup 0.04 + 0.28 c^0.9 - 0.09 r^0.8, hold,
    removal and non_seq_hold -0.012 - 0.25 c^0.9 + 0.07 r^0.8 (c the constrained and r the
    related pin's slew), each point moved by up to +-6 ps; min_pulse_width 0.09 + 1.6 s,
    moved by up to +-10 ps.  So they lie between about -0.6 and +4.2 ns, most within
    -0.4..0.8, some within 0.02 ns of zero, and most need 3 or 4 significant digits (the
    moves are not round numbers).  test_realistic_constraints_as_described holds this."""
    rng = np.random.default_rng(seed)
    c = np.array(axis)[:, None]
    r = np.array(axis)[None, :]
    out = []
    for s in specs:
        if s.arc.timing_type == libwrite.MPW:
            x = np.array(pulse)
            v = 0.09 + 1.6 * x + rng.uniform(-0.01, 0.01, x.shape)
            out.append(constraint.ConstraintTable(s, list(pulse), None, v, np.ones(len(pulse), dtype=int)))
            continue
        if _kind(s.arc.timing_type) in NEGATIVE:
            v = -0.012 - 0.25 * c ** 0.9 + 0.07 * r ** 0.8
        else:
            v = 0.04 + 0.28 * c ** 0.9 - 0.09 * r ** 0.8
        v = v + rng.uniform(-0.006, 0.006, v.shape)
        out.append(constraint.ConstraintTable(s, list(axis), list(axis), v, np.ones(v.shape, dtype=int)))
    return out


def _old_layout(text: str) -> str:
    """The same tree in the layout written before (the etwave.liberty writer's COMPACT
    layout: one space of indent per level, one row per line with backslash continuations)
    and with the 0 before the decimal point in the number lists."""
    from etwave.liberty.write import COMPACT, write as liberty_text
    zeros = re.sub(r'(?<=[",])(-?)\.(?=\d)', r'\g<1>0.', text)
    return liberty_text(parse(zeros), **COMPACT)


@pytest.fixture(scope="module")
def big_inputs(shipped):
    """sg13g2_sdfbbp_1's made-up delay results on the job's delay grid (etwave.job.our_grid
    of the kit's axes, the job's ECSM voltage points), its pin capacitances and every derived
    constraint table on the refined grids."""
    from etwave import conjob
    ki1, ki2 = job.kit_axes(shipped, BIG)
    i1, i2 = job.our_grid(ki1, ki2)
    k1, k2 = conjob.kit_axes(shipped, BIG)
    assert k1 == k2 and conjob.our_axis(k1) == AX9
    pulse = conjob.pulse_axis(k1)
    assert len(pulse) == 30
    specs = specs_of(shipped, BIG)
    return made_up_results(BIG, i1, i2, characterise.ECSM_RISE), realistic_constraints(specs, AX9, pulse), pulse


def test_realistic_constraints_as_described(shipped, big_inputs):
    _, cons, pulse = big_inputs
    v = np.concatenate([np.ravel(t.values) for t in cons])
    assert v.size == 18 * 81 + 4 * 30
    assert -0.62 < v.min() < -0.5 and 4.0 < v.max() < 4.2
    assert np.mean((v > -0.4) & (v < 0.8)) > 0.8
    assert np.sum(np.abs(v) < 0.02) > 100
    # the numbers need their digits: at most a few of them are written with fewer than 3
    # significant digits under the rule for constraints
    texts = [libwrite.fmt(x, abs_tol=ABS_NS) for x in v]
    assert sum(len(t.lstrip("-0.")) >= 3 for t in texts) > 0.8 * v.size


def test_size_of_the_largest_cell(shipped, big_inputs, tmp_path, capsys, monkeypatch):
    """sg13g2_sdfbbp_1 with all its derived constraint tables (18 on the refined 9x9 grid,
    4 min_pulse_width on the 30-point pulse axis) of realistic made-up values, plus its
    delay tables and ECSM waveforms on the job's delay grid: written under the
    specification's 50 KB limit (MAX_BYTES), under TARGET_BYTES even; the same tree in the
    old layout is over the limit.  Each side of the limit: at its own size the file is
    written, one byte less refuses it, and a constraint grid of 11x11 is refused at the
    limit itself."""
    res, cons, pulse = big_inputs
    specs = specs_of(shipped, BIG)
    assert sum(1 for s in specs if s.arc.timing_type != libwrite.MPW) == 18
    assert sorted((s.arc.pin, s.table) for s in specs if s.arc.timing_type == libwrite.MPW) == [
        ("CLK", "fall_constraint"), ("CLK", "rise_constraint"), ("RESET_B", "fall_constraint"),
        ("SET_B", "fall_constraint")]
    p = write(shipped, BIG, tmp_path / "big.lib", cons, res)
    size = p.stat().st_size
    text = p.read_text()
    plain = len(libwrite.library_text(libwrite.library(shipped, CORNER, BIG, res,
                                                       made_up_pincaps(shipped, BIG))).encode())
    old = len(_old_layout(text).encode())
    with capsys.disabled():
        print(f"\n[size] {BIG}: delay tables and ECSM on the job grid {plain} bytes; with the 9x9 "
              f"and 30-point constraint tables {size} bytes (limit {libwrite.MAX_BYTES}, aim "
              f"{TARGET_BYTES}); the same tree in the old layout {old} bytes")
    assert size == len(text.encode())
    assert plain < size < TARGET_BYTES < libwrite.MAX_BYTES < old
    back = libwrite.read_cell(p, BIG)
    assert len(back.constraints) == len(by_key(cons))
    for t in cons:
        got = back.constraints[libwrite.constraint_key(t.spec.arc)][t.spec.table][2]
        assert np.all(np.abs(got - t.values) <= np.maximum(BOUND * np.abs(t.values), ABS_NS)), t.spec.label
    # each side of the limit
    monkeypatch.setattr(libwrite, "MAX_BYTES", size)
    assert write(shipped, BIG, tmp_path / "at.lib", cons, res).stat().st_size == size
    monkeypatch.setattr(libwrite, "MAX_BYTES", size - 1)
    with pytest.raises(LibWriteError, match=f"{size} bytes, over the specification's {size - 1}-byte limit"):
        write(shipped, BIG, tmp_path / "past.lib", cons, res)
    assert not (tmp_path / "past.lib").exists()
    monkeypatch.undo()
    # a finer constraint grid (11x11) does not fit: refused at the limit, nothing written
    ax11 = sorted(AX9 + [0.7, 2.2])
    big = realistic_constraints(specs, ax11, pulse)
    n11 = len(libwrite.library_text(libwrite.library(shipped, CORNER, BIG, res, made_up_pincaps(shipped, BIG),
                                                     constraints=big)).encode())
    assert n11 > libwrite.MAX_BYTES
    with pytest.raises(LibWriteError, match="50000-byte limit"):
        write(shipped, BIG, tmp_path / "eleven.lib", big, res)
    assert not (tmp_path / "eleven.lib").exists()


def test_size_limit_counts_the_constraints(shipped, tmp_path, monkeypatch):
    n = len(libwrite.library_text(libwrite.library(
        shipped, CORNER, FLOP, made_up_results(FLOP), made_up_pincaps(shipped, FLOP),
        constraints=made_up_constraints(specs_of(shipped, FLOP)))).encode())
    monkeypatch.setattr(libwrite, "MAX_BYTES", n)
    assert write(shipped, FLOP, tmp_path / "at.lib").stat().st_size == n
    monkeypatch.setattr(libwrite, "MAX_BYTES", n - 1)
    with pytest.raises(LibWriteError, match="byte limit"):
        write(shipped, FLOP, tmp_path / "past.lib")
    assert not (tmp_path / "past.lib").exists()
    # without the constraints the same file is smaller than the limit just passed
    monkeypatch.setattr(libwrite, "MAX_BYTES", n - 1)
    write(shipped, FLOP, tmp_path / "plain.lib", cons=[])


# ---------------------------------------------------------------- refused tables

def _with_arc(t, **kw):
    s = dataclasses.replace(t.spec, arc=dataclasses.replace(t.spec.arc, **kw))
    return dataclasses.replace(t, spec=s, states=[s])


def _bad(shipped, kind):
    """The flop's constraint tables with one fault; the index of the faulty table."""
    cons = made_up_constraints(specs_of(shipped, FLOP))
    k2 = 0                                                   # D setup_rising rise_constraint
    km = next(i for i, t in enumerate(cons) if t.index_2 is None)   # CLK min_pulse_width rise
    t2, tm = cons[k2], cons[km]
    v2 = np.array(t2.values)
    vm = np.array(tm.values)
    k = k2
    if kind == "nan_2d":
        v2[3, 4] = np.nan
        cons[k2] = dataclasses.replace(t2, values=v2)
    elif kind == "inf_mpw":
        vm[6] = np.inf
        cons[km], k = dataclasses.replace(tm, values=vm), km
    elif kind == "narrow_2d":
        cons[k2] = dataclasses.replace(t2, values=v2[:, :-1])
    elif kind == "wide_2d":
        cons[k2] = dataclasses.replace(t2, values=np.hstack([v2, v2[:, :1] * 3]))
    elif kind == "short_mpw":
        cons[km], k = dataclasses.replace(tm, values=vm[:-1]), km
    elif kind == "mpw_values_2d":
        cons[km], k = dataclasses.replace(tm, values=np.outer(vm, np.ones(7))), km
    elif kind == "duplicate":
        cons.append(dataclasses.replace(t2, values=v2 * 1.1))
        k = len(cons) - 1
    elif kind == "output_pin":
        cons[k2] = _with_arc(t2, pin="Q")
    elif kind == "unknown_pin":
        cons[k2] = _with_arc(t2, pin="DX")
    elif kind == "related_output":
        cons[k2] = _with_arc(t2, related_pin="Q_N")
    elif kind == "delay_type":
        cons[k2] = _with_arc(t2, timing_type="rising_edge")
    elif kind == "unknown_type":
        cons[k2] = _with_arc(t2, timing_type="setup_rise")
    elif kind == "mpw_related_other":
        cons[km], k = _with_arc(tm, related_pin="D"), km
    elif kind == "no_index_2":
        cons[k2] = dataclasses.replace(t2, index_2=None)
    elif kind == "mpw_with_index_2":
        cons[km], k = dataclasses.replace(tm, index_2=list(C2)), km
    elif kind == "other_grid_1":
        cons[3] = dataclasses.replace(cons[3], index_1=C1[:-1] + [2.4701])
        k = 3
    elif kind == "other_grid_2":
        cons[3] = dataclasses.replace(cons[3], index_2=[0.01549] + C2[1:])
        k = 3
    elif kind == "other_mpw_axis":
        km2 = len(cons) - 1                                  # RESET_B min_pulse_width fall
        assert cons[km2].index_2 is None and km2 != km
        cons[km2], k = dataclasses.replace(cons[km2], index_1=C1[:-1] + [2.48]), km2
    elif kind == "other_cell":
        cons[k2] = _with_arc(t2, cell="sg13g2_dfrbpq_2")
    elif kind == "conditional":
        cons[k2] = _with_arc(t2, when="RESET_B", sdf_cond="RESET_B == 1'b1")
    elif kind == "delay_table_name":
        cons[k2] = SimpleNamespace(spec=SimpleNamespace(arc=t2.spec.arc, table="cell_rise"),
                                   index_1=t2.index_1, index_2=t2.index_2, values=t2.values)
    elif kind == "not_a_table":
        cons[k2] = made_up_results(FLOP)[0]
        return cons, None
    else:
        raise AssertionError(kind)
    return cons, k


REFUSED = ["nan_2d", "inf_mpw", "narrow_2d", "wide_2d", "short_mpw", "mpw_values_2d", "duplicate",
           "output_pin", "unknown_pin", "related_output", "delay_type", "unknown_type",
           "mpw_related_other", "no_index_2", "mpw_with_index_2", "other_grid_1", "other_grid_2",
           "other_mpw_axis", "other_cell", "conditional", "delay_table_name", "not_a_table"]


@pytest.mark.parametrize("kind", REFUSED)
def test_bad_constraint_refused(shipped, tmp_path, kind):
    cons, k = _bad(shipped, kind)
    p = tmp_path / "bad.lib"
    with pytest.raises(LibWriteError) as e:
        write(shipped, FLOP, p, cons)
    assert not p.exists()
    msg = str(e.value)
    assert msg.startswith(f"{FLOP}: "), msg
    if k is not None:
        t = cons[k]
        assert f"constraint arc {t.spec.arc.label} {t.spec.table}" in msg, msg


def test_the_unchanged_tables_are_written(shipped, tmp_path):
    # the other side of every refusal: the same tables without the fault are written
    cons = made_up_constraints(specs_of(shipped, FLOP))
    assert write(shipped, FLOP, tmp_path / "ok.lib", cons).is_file()


# ---------------------------------------------------------------- the constraint values' resolution

def test_constraint_abs_tol(shipped):
    # 0.05 ps in the shipped header's time unit: 1 ns in the kit; 1 ps in a copy that says so
    import copy
    assert shipped.get("time_unit").text == "1ns"
    assert libwrite.constraint_abs_tol(shipped) == pytest.approx(ABS_NS, rel=1e-12) == pytest.approx(5e-5)
    ps = copy.deepcopy(shipped)
    ps.items = [Attr("time_unit", Value("1ps", True)) if isinstance(i, Attr) and i.name == "time_unit" else i
                for i in ps.items]
    assert libwrite.constraint_abs_tol(ps) == pytest.approx(0.05, rel=1e-12)
    ps.items = [i for i in ps.items if not (isinstance(i, Attr) and i.name == "time_unit")]
    with pytest.raises(LibWriteError, match="time_unit"):
        libwrite.constraint_abs_tol(ps)


# planted values of the setup table's rise_constraint: (point, value, its written text)
PLANTED = [((0, 0), -0.012345, "-.0123"),       # 4.5e-5 ns off: within 0.05 ps
           ((0, 1), 0.0123449, ".0123"),        # 4.49e-5 off
           ((0, 2), 4.9e-5, "0"),               # within 0.05 ps of zero
           ((0, 3), 5.1e-5, "5e-05"),           # just past it
           ((0, 4), 0.0014449, ".0014"),        # 4.49e-5 off
           ((0, 5), 0.40051, ".4005"),          # above 0.05 ns: 0.1 % alone
           ((0, 6), -1.2345678, "-1.235")]


def test_constraint_values_written_to_the_absolute_resolution(shipped, tmp_path):
    cons = made_up_constraints(specs_of(shipped, FLOP))
    t = cons[0]
    assert (t.spec.arc.timing_type, t.spec.table) == ("setup_rising", "rise_constraint")
    v = np.array(t.values)
    for k, x, _ in PLANTED:
        v[k] = x
    cons[0] = dataclasses.replace(t, values=v)
    p = write(shipped, FLOP, tmp_path / "planted.lib", cons)
    text = p.read_text()
    first = _nth_row_after(text, "rise_constraint (etwave_constraint_7x7)", 0)
    assert first == '"' + ",".join(w for _, _, w in PLANTED) + '"'
    got = libwrite.read_cell(p, FLOP).constraints[("D", "CLK", "setup_rising")]["rise_constraint"][2]
    err = np.abs(got - v)
    assert np.all(err <= np.maximum(BOUND * np.abs(v), ABS_NS))
    assert err[0, 0] > BOUND * abs(v[0, 0])       # the absolute resolution is what held it
    # the delay tables of the same file keep 0.1 % alone: a delay value of 0.0123449 ns is
    # written with its 4th digit
    res = made_up_results(FLOP)
    tab = np.array(res[0].tables["cell_rise"])
    tab[0, 0] = 0.0123449
    res[0].tables["cell_rise"] = tab
    text = write(shipped, FLOP, tmp_path / "delay.lib", cons, res).read_text()
    assert _nth_row_after(text, "cell_rise (", 0).startswith('".01234,')


# ---------------------------------------------------------------- garbled files

def _group_span(text: str, start: str) -> tuple[int, int]:
    """The text span of the timing group holding ``start`` (one constraint timing group)."""
    s = text.index(start)
    i = text.rindex("\ntiming () {", 0, s) + 1
    return i, _group_end(text, i)


GARBLED = [
    ("short_row", "values"),
    ("missing_row", "values"),
    ("short_mpw_row", "one row of 7"),
    ("not_a_number", "not a list of numbers"),
    ("unknown_entry", "unexpected entry sdf_edges"),
    ("unknown_group", "unexpected group"),
    ("entry_in_table", "unexpected entries"),
    ("duplicate_group", "two constraint timing groups"),
    ("two_rise_tables", "2 rise_constraint tables"),
    ("no_tables", "no rise_constraint or fall_constraint"),
    ("template_variables_swapped", "variables"),
    ("mpw_on_2d_template", "variables"),
    ("2d_on_mpw_template", "variables"),
    ("missing_constraint_template", "no lu_table_template"),
    ("table_index_not_template", "not its template's"),
    ("mpw_index_2", "unexpected entries"),
    ("mpw_related_other", "related pin must be its pin"),
    ("related_output", "not an input pin"),
    ("garbled_timing_type", "templates"),
]


@pytest.mark.parametrize("what, match", GARBLED)
def test_garbled_constraint_group_fails_to_read(written, tmp_path, what, match):
    p = written[FLOP]
    text = p.read_text()
    new = None
    setup_rise = "rise_constraint (etwave_constraint_7x7)"
    if what == "short_row":
        row = _nth_row_after(text, setup_rise, 2)
        new = _with_row(text, setup_rise, 2, _cut_last_number(row))
    elif what == "missing_row":
        new = _with_row(text, setup_rise, 3, None)
    elif what == "short_mpw_row":
        i = text.index("rise_constraint (etwave_mpw_7)")
        m = re.compile(r'values \("([^"]*)"\);').search(text, i)
        new = text[:m.start(1)] + _cut_last_number('"' + m.group(1) + '"')[1:-1] + text[m.end(1):]
    elif what == "not_a_number":
        row = _nth_row_after(text, setup_rise, 1)
        new = _with_row(text, setup_rise, 1, row.replace(",", ",x", 1))
    elif what == "unknown_entry":
        new = text.replace("timing_type : setup_rising;", "timing_type : setup_rising;\n    sdf_edges : both_edges;", 1)
    elif what == "unknown_group":
        new = text.replace("fall_constraint (etwave_constraint_7x7)", "fall_power (etwave_constraint_7x7)", 1)
    elif what == "entry_in_table":
        i = text.index(setup_rise)
        j = text.index("\n", i) + 1
        new = text[:j] + "     sigma_type : early;\n" + text[j:]
    elif what == "duplicate_group":
        i, j = _group_span(text, "timing_type : setup_rising;")
        new = text[:j] + text[i:j] + text[j:]
    elif what == "two_rise_tables":
        i = text.index(setup_rise)
        j = _group_end(text, i)
        new = text[:j] + text[i:j] + text[j:]
    elif what == "no_tables":
        i, j = _group_span(text, "timing_type : removal_rising;")
        blk = text[i:j]
        k = blk.index("\nrise_constraint") + 1
        new = text[:i] + blk[:k] + "}\n" + text[j:]
    elif what == "template_variables_swapped":
        new = text.replace("variable_1 : constrained_pin_transition;\nvariable_2 : related_pin_transition;",
                           "variable_1 : related_pin_transition;\nvariable_2 : constrained_pin_transition;", 1)
    elif what == "mpw_on_2d_template":
        new = text.replace("rise_constraint (etwave_mpw_7)", "rise_constraint (etwave_constraint_7x7)", 1)
    elif what == "2d_on_mpw_template":
        new = text.replace(setup_rise, "rise_constraint (etwave_mpw_7)", 1)
    elif what == "missing_constraint_template":
        i = text.index("\nlu_table_template (etwave_constraint_7x7)") + 1
        new = text[:i] + text[_group_end(text, i):]
    elif what == "table_index_not_template":
        i = text.index(setup_rise)
        j = text.index("\n", i) + 1
        new = text[:j] + '     index_1 ("' + ",".join(f"{x:g}" for x in C2) + '");\n' + text[j:]
    elif what == "mpw_index_2":
        i = text.index("rise_constraint (etwave_mpw_7)")
        j = text.index("\n", i) + 1
        new = text[:j] + '     index_2 ("' + ",".join(f"{x:g}" for x in C2) + '");\n' + text[j:]
    elif what == "mpw_related_other":
        old = 'related_pin : "CLK";\ntiming_type : min_pulse_width;'
        assert old in text
        new = text.replace(old, 'related_pin : "D";\ntiming_type : min_pulse_width;', 1)
    elif what == "related_output":
        old = 'related_pin : "CLK";\ntiming_type : setup_rising;'
        assert old in text
        new = text.replace(old, 'related_pin : "Q";\ntiming_type : setup_rising;', 1)
    elif what == "garbled_timing_type":
        new = text.replace("timing_type : setup_rising;", "timing_type : setup_risin;", 1)
    assert new is not None and new != text, what
    bad = tmp_path / "garbled.lib"
    bad.write_text(new)
    with pytest.raises(LibWriteError, match=match) as e:
        libwrite.read_cell(bad, FLOP)
    assert str(bad) in str(e.value) and FLOP in str(e.value)


def test_ungarbled_file_reads(written):
    # the other side of the garbled cases: the file as written reads, with its 7 groups
    back = libwrite.read_cell(written[FLOP], FLOP)
    assert list(back.constraints) == [
        ("CLK", "CLK", "min_pulse_width"), ("D", "CLK", "setup_rising"), ("D", "CLK", "hold_rising"),
        ("RESET_B", "CLK", "recovery_rising"), ("RESET_B", "CLK", "removal_rising"),
        ("RESET_B", "RESET_B", "min_pulse_width")]

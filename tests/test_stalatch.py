"""Tests of the OpenSTA latch path check (etwave/stalatch.py).

Inputs: the kit's shipped typ Liberty, read at run time as a test input only (never a pass
mark of our models): the four cells of the check are taken out of it (liberty.subset) into a
file in the test's temporary folder, and the copies that the tests change (a table scaled, a
timing_sense or data_in changed, an arc removed) are made from that tree at run time.  No
figure of the shipped tables is kept in a project file.  The direct ngspice run is one
transient of the kit's plain netlists, cached (etwave.ngspice).

Where a test needs a reference that passes, it is OpenSTA's own result on the unchanged
file ("the unchanged run"): the shipped tables are not our characterisation and are not
within the limit of our ngspice on every row, so a whole-gate pass against ngspice needs
the Liberty the writer will make.  The tests that use the real ngspice judge the rows of
the arc they are about.  The real `sta` and ngspice run here; a missing tool fails a test,
none is skipped.
"""
from __future__ import annotations

import copy
import dataclasses
import math
import re
import shutil
import subprocess
import time
from pathlib import Path

import numpy as np
import pytest

from etwave import gates, kit, netlists, stalatch, tools
from etwave.corner import get as get_corner
from etwave.liberty import Attr, Value, parse_file, read_header, subset, write_file
from etwave.libwrite import read_table
from etwave.ngspice import RunStats
from etwave.stalatch import (CELLS, LATCHES, OFF_GRID, StaLatchError, compare, expected_keys, gate, inst)
from test_stapaths import ONE_ROW     # just past and just inside each term, each side

ROOT = Path(__file__).resolve().parents[1]
PATCH = ROOT / "tests" / "patches" / "wrong_timing_sense_latch_d_q.patch"
DLHQ, DLLRQ = LATCHES
KIND = "plain"


# ---------------------------------------------------------------- Liberty copies


def _lib_tree():
    return parse_file(kit.liberty("sg13g2_stdcell_typ_1p20V_25C"))


def _write(tree, path: Path, name: str | None = None) -> Path:
    t = copy.deepcopy(tree)
    if name:
        t.args[0] = Value(name, t.args[0].quoted)
    write_file(t, path)
    return path


def _timing(tree, cell: str, pin: str, related: str, ttype: str | None = None):
    found = []
    for t in tree.cell(cell).find("pin", pin)[0].find("timing"):
        tt = t.get("timing_type")
        if t.get("related_pin").text == related and (ttype is None or (tt and tt.text == ttype)):
            found.append(t)
    assert len(found) == 1, (cell, pin, related, ttype, len(found))
    return found[0]


def _set_attr(group, name: str, text: str, quoted: bool = False) -> None:
    hits = [i for i in group.items if isinstance(i, Attr) and i.name == name]
    assert len(hits) == 1, name
    hits[0].value = Value(text, quoted)


def _scale(timing_group, table: str, k: float) -> None:
    (t,) = timing_group.find(table)
    (vals,) = t.attrs("values")
    rows = [[float(x) * k for x in v.as_floats()] for v in vals.values]
    vals.values = [Value(", ".join(f"{x:.9g}" for x in r), True) for r in rows]


@pytest.fixture(scope="module")
def base(tmp_path_factory):
    d = tmp_path_factory.mktemp("stalatch_libs")
    tree = subset(_lib_tree(), CELLS)
    four = _write(tree, d / "four.lib", "etwave_test_four")
    return {"dir": d, "tree": tree, "four": four, "roles": stalatch.roles([four])}


@pytest.fixture(scope="module")
def base_run(base, tmp_path_factory):
    return stalatch.run_sta_full([base["four"]], base["roles"], tmp_path_factory.mktemp("sta_base"))


def _changed(base, tmp_path: Path, edit, name: str) -> Path:
    tree = copy.deepcopy(base["tree"])
    edit(tree)
    return _write(tree, tmp_path / f"{name}.lib", f"etwave_test_{name}")


@pytest.fixture(scope="module")
def header():
    return read_header(_lib_tree())


@pytest.fixture(scope="module")
def spice_run(base, header, tmp_path_factory):
    """The one ngspice transient of the kit's plain netlists (cached)."""
    work = tmp_path_factory.mktemp("stalatch_spice")
    nets = {c: netlists.plain(c, work / "net") for c in CELLS}
    corner = get_corner("typ_1p20V_25C")
    t0 = time.perf_counter()
    run = stalatch.run_ngspice_full(nets, KIND, corner, header, base["roles"], work / "ngspice", stats=RunStats())
    run.wall = time.perf_counter() - t0
    return run


# ---------------------------------------------------------------- roles from the logic


def test_roles_from_the_cells_logic(base):
    r = base["roles"]
    assert r.gate == stalatch.GateRoles("sg13g2_slgcp_1", "CLK", "GATE", "SCE", "GCLK", ("CLK",))
    assert r.flop == stalatch.FlopRoles("sg13g2_dfrbp_1", "CLK", "D", "RESET_B", 0, "Q", ("Q", "Q_N"),
                                        ("CLK", "RESET_B"),
                                        ((("CLK", 0), ("D", 0)), (("CLK", 0), ("D", 1)),
                                         (("CLK", 1), ("D", 0)), (("CLK", 1), ("D", 1))))
    assert r.latches == (
        stalatch.LatchRoles(DLHQ, "GATE", 1, "D", None, None, None, None, "Q", ("D", "GATE")),
        stalatch.LatchRoles(DLLRQ, "GATE_N", 0, "D", "RESET_B", 0, None, None, "Q", ("D", "GATE_N", "RESET_B")))
    assert [l.open_edge for l in r.latches] == ["rise", "fall"]
    assert r.latches[1].held() == (("RESET_B", 1),)


def test_roles_follow_the_file(base, tmp_path):
    """The roles are read, not listed: an enable written active-low makes the latch open on
    the falling edge."""
    def edit(tree):
        (lg,) = tree.cell(DLHQ).find("latch")
        _set_attr(lg, "enable", "!GATE", True)
    r = stalatch.roles([_changed(base, tmp_path, edit, "gate_low")])
    assert r.latches[0].enable_level == 0 and r.latches[0].open_edge == "fall"


def test_per_cell_files_are_found_by_cell_name(base, base_run, tmp_path):
    files = [_write(subset(base["tree"], [c]), tmp_path / f"{c}.lib", f"etwave_test_{c}") for c in CELLS]
    other = _write(subset(_lib_tree(), ["sg13g2_dfrbp_2"]), tmp_path / "other.lib", "etwave_test_other")
    libs = [other] + files[::-1]
    r = stalatch.roles(libs)
    assert r == base["roles"]
    assert stalatch.run_sta(libs, r, tmp_path / "w") == base_run.values


@pytest.mark.parametrize("how, pattern", [
    ("missing file", "Liberty file missing"),
    ("no cell", "holds"),
    ("twice", "more than one Liberty file"),
    ("no enable attribute", "clock_gate_enable_pin"),
    ("data_in inverted", "inverted"),
    ("garbled", "four_garbled"),
    ("nothing", "no Liberty file"),
])
def test_liberty_errors(base, tmp_path, how, pattern):
    four = base["four"]
    if how == "missing file":
        libs = [tmp_path / "nokit.lib"]
    elif how == "no cell":
        libs = [_write(subset(base["tree"], [c for c in CELLS if c != DLLRQ]), tmp_path / "three.lib", "t3")]
    elif how == "twice":
        libs = [four, _write(subset(base["tree"], [DLHQ]), tmp_path / "one.lib", "t1")]
    elif how == "no enable attribute":
        def edit(tree):
            (p,) = tree.cell("sg13g2_slgcp_1").find("pin", "GATE")
            p.items = [i for i in p.items if not (isinstance(i, Attr) and i.name == "clock_gate_enable_pin")]
        libs = [_changed(base, tmp_path, edit, "no_enable")]
    elif how == "data_in inverted":
        def edit(tree):
            (lg,) = tree.cell(DLHQ).find("latch")
            _set_attr(lg, "data_in", "!D", True)
        libs = [_changed(base, tmp_path, edit, "data_in_low")]
    elif how == "garbled":
        bad = tmp_path / "four_garbled.lib"
        bad.write_text(four.read_text().replace("values (", "values ((", 1))
        libs = [bad]
    else:
        libs = []
    with pytest.raises(StaLatchError, match=pattern):
        stalatch.roles(libs)


# ---------------------------------------------------------------- off-grid constants


def test_off_grid_points_lie_between_the_kit_grid_points(base):
    """Every input transition, every wire load and every net's total load (wire plus the pin
    capacitances it drives: capacitance, rise_capacitance and fall_capacitance) lies strictly
    inside one interval of the kit's delay-table axes of these cells, the total in the wire's
    interval; no two transitions and no two wire loads are equal."""
    tree = base["tree"]
    r = base["roles"]
    axes = set()
    for c, out, rel, tt in ((r.gate.cell, r.gate.out, r.gate.clock, None), (FLOP_, "Q", "CLK", "rising_edge"),
                            (DLHQ, "Q", "D", None), (DLLRQ, "Q", "D", None)):
        a1, a2, _ = read_table(_timing(tree, c, out, rel, tt).find("cell_rise")[0])
        axes.add((tuple(a1), tuple(a2)))
    assert len(axes) == 1          # the four cells share their axes
    ((i1, i2),) = axes
    slews = list(stalatch._slews(r, OFF_GRID).values())
    wires = stalatch._loads(r, OFF_GRID)
    for v in slews:
        assert i1[0] < v < i1[-1] and v not in i1, v
    assert len(set(slews)) == len(slews) == 5
    assert len(set(wires.values())) == len(wires) == 4

    def caps(cell, pin):
        (p,) = tree.cell(cell).find("pin", pin)
        return [p.get(a).as_float() for a in ("capacitance", "rise_capacitance", "fall_capacitance")]

    d = stalatch.Design(r)
    pins_on = {d.gclk: [(r.flop.cell, r.flop.clock)], d.ffq: [(l.cell, l.data) for l in r.latches]}
    for net, w in wires.items():
        assert i2[0] < w < i2[-1] and w not in i2, (net, w)
        for k in range(3):
            total = w + sum(caps(c, p)[k] for c, p in pins_on.get(net, []))
            assert total not in i2 and np.searchsorted(i2, total) == np.searchsorted(i2, w), (net, w, total)


FLOP_ = "sg13g2_dfrbp_1"


# ---------------------------------------------------------------- OpenSTA on the shipped tables


def test_sta_gives_every_key_with_like_edges_paired(base, base_run):
    r = base["roles"]
    p = base_run.parsed
    assert sorted(base_run.values) == sorted(expected_keys(r))
    assert len(base_run.values) == 13
    for key, d_edge in p.d_edge_of.items():
        assert d_edge == key[3], key
    # the D fall arrives clearly later than the D rise in OpenSTA's frame (the clear's input
    # delay); the figure itself goes in the report, not here
    assert p.d_separation > 0.2
    for v in base_run.values.values():
        assert all(math.isfinite(x) and x > 0 for x in v)


def test_timing_sense_of_a_latch_d_q_arc_is_not_used_by_opensta(base, base_run, tmp_path):
    """The planted fault of issue 6 item 6 (tests/patches/wrong_timing_sense_latch_d_q.patch
    writes a latch's D->Q arc negative_unate): in a copy of the Liberty with that change on
    both latches OpenSTA 3.1.0 gives every arrival and slew unchanged, because it takes a
    latch's D->Q sense from the latch group's data_in.  So this check cannot catch that
    fault; it passes on it (the sense gate catches it, tests/test_faults.py).  (Measured; if
    a later OpenSTA reads the attribute, this test fails and the fault's catch can move
    here.)"""
    def edit(tree):
        for latch in (DLHQ, DLLRQ):
            _set_attr(_timing(tree, latch, "Q", "D"), "timing_sense", "negative_unate")
    lib = _changed(base, tmp_path, edit, "dq_negative")
    assert "negative_unate" in lib.read_text()
    run = stalatch.run_sta_full([lib], base["roles"], tmp_path / "w")
    assert run.values == base_run.values
    assert run.parsed.d_edge_of == base_run.parsed.d_edge_of
    assert gate(compare(run.values, base_run.values), KIND).ok


def test_planted_fault_patch_applies_to_the_writer(tmp_path):
    head = "\n".join(PATCH.read_text().splitlines()[:5]).lower()
    assert "deliberate test bug" in head
    (tmp_path / "etwave").mkdir()
    shutil.copy2(ROOT / "etwave" / "libwrite.py", tmp_path / "etwave" / "libwrite.py")
    r = subprocess.run(["patch", "-p1", "-i", str(PATCH)], cwd=tmp_path, capture_output=True, text=True,
                       timeout=60)
    assert r.returncode == 0, r.stdout + r.stderr
    text = (tmp_path / "etwave" / "libwrite.py").read_text()
    assert 'a.cell == "sg13g2_dllrq_1" and a.related_pin == "D"' in text
    compile(text, "libwrite.py", "exec")


@pytest.fixture(scope="module")
def flipped_run(base, tmp_path_factory):
    """OpenSTA on a copy whose sg13g2_dlhq_1 latch group reads data_in "!D" (what OpenSTA
    pairs a latch's D->Q edges by), with the roles of the unchanged file."""
    d = tmp_path_factory.mktemp("flipped")

    def edit(tree):
        (lg,) = tree.cell(DLHQ).find("latch")
        _set_attr(lg, "data_in", "!D", True)
    return stalatch.run_sta_full([_changed(base, d, edit, "data_in_flipped")], base["roles"], d / "w")


def test_opposite_d_q_pairing_gives_a_wrong_arrival_not_a_missing_path(base, base_run, flipped_run):
    r = base["roles"]
    dq = [k for k in expected_keys(r) if k[0] == inst(DLHQ) and k[2] == "D"]
    for k in dq:
        assert flipped_run.parsed.d_edge_of[k] != k[3]
    c = compare(flipped_run.values, base_run.values)
    bad = {(row.key, row.quantity) for row in c.rows if not row.ok}
    assert {(k, "arrival") for k in dq} <= bad
    assert {k for k, _ in bad} <= set(dq)
    g = gate(c, KIND)
    assert not g.ok
    for k in dq:
        # off by about the D separation: the D edges arrive that far apart
        err = flipped_run.values[k][0] - base_run.values[k][0]
        sep = base_run.parsed.d_separation
        assert abs(abs(err) - sep) < 0.35 * sep, (k, err, sep)
        row = next(x for x in c.rows if x.key == k and x.quantity == "arrival")
        assert row.ratio > 3


def test_opposite_pairing_against_ngspice(base_run, flipped_run, spice_run):
    """Against the direct ngspice run: the sg13g2_dlhq_1 D->Q arrival rows pass with the
    unchanged file and fail with the flipped pairing."""
    for key in [k for k in spice_run.values if k[0] == inst(DLHQ) and k[2] == "D"]:
        good = compare({key: base_run.values[key]}, {key: spice_run.values[key]})
        bad = compare({key: flipped_run.values[key]}, {key: spice_run.values[key]})
        arr = {row.quantity: row for row in good.rows}, {row.quantity: row for row in bad.rows}
        assert arr[0]["arrival"].ok, (key, arr[0]["arrival"])
        assert not arr[1]["arrival"].ok and arr[1]["arrival"].ratio > 3, (key, arr[1]["arrival"])


# ---------------------------------------------------------------- a D->Q table just past the limit


SCALED = [(q, e, side, m) for q in ("arrival", "slew") for e in ("rise", "fall")
          for side in (1, -1) for m in (1.02, 0.98)]


@pytest.mark.parametrize("quantity, edge, side, margin", SCALED,
                         ids=[f"{q}-{e}-{'slower' if s > 0 else 'faster'}-{'past' if m > 1 else 'inside'}"
                              for q, e, s, m in SCALED])
def test_d_q_table_scaled_to_the_limit(base, base_run, tmp_path, quantity, edge, side, margin):
    """The sg13g2_dllrq_1 D->Q table of one edge scaled so that the OpenSTA value moves by
    `margin` times its allowance (5% of the value: every value on this netlist is above
    40 ps, so the 2 ps side applies to none; the synthetic tests below take that side),
    slower or faster, against the unchanged run: 1.02 fails on that row only, 0.98 passes."""
    key = (inst(DLLRQ), "Q", "D", edge)
    arr, slew = base_run.values[key]
    ref = arr if quantity == "arrival" else slew
    assert ref > 0.04
    move = side * margin * float(gates.allowance(ref * 1e-9)) * 1e9
    if quantity == "arrival":
        k = 1 + move / base_run.parsed.arc_delay[key]
        table = f"cell_{edge}"
    else:
        k = 1 + move / slew
        table = f"{edge}_transition"

    def edit(tree):
        _scale(_timing(tree, DLLRQ, "Q", "D"), table, k)
    run = stalatch.run_sta_full([_changed(base, tmp_path, edit, "scaled")], base["roles"], tmp_path / "w")
    got = run.values[key][0 if quantity == "arrival" else 1]
    assert got - ref == pytest.approx(move, rel=1e-3, abs=3e-6)
    c = compare(run.values, base_run.values)
    bad = [(row.key, row.quantity) for row in c.rows if not row.ok]
    if margin > 1:
        assert bad == [(key, quantity)]
        assert not gate(c, KIND).ok
    else:
        assert bad == [] and gate(c, KIND).ok


def test_one_path_fails_and_the_rest_pass(base, base_run, tmp_path):
    def edit(tree):
        _scale(_timing(tree, DLLRQ, "Q", "GATE_N"), "cell_fall", 1.2)
    run = stalatch.run_sta_full([_changed(base, tmp_path, edit, "one_arc")], base["roles"], tmp_path / "w")
    c = compare(run.values, base_run.values)
    bad = [(row.key, row.quantity) for row in c.rows if not row.ok]
    assert bad == [((inst(DLLRQ), "Q", "GATE_N", "fall"), "arrival")]
    g = gate(c, KIND)
    assert not g.ok and len(g.figures) == 26 and sum(not f.ok for f in g.figures) == 1


def test_library_without_the_latch_d_q_arc_fails(base, tmp_path):
    def edit(tree):
        (p,) = tree.cell(DLHQ).find("pin", "Q")
        t = _timing(tree, DLHQ, "Q", "D")
        p.items = [i for i in p.items if i is not t]
    with pytest.raises(StaLatchError, match="printed no arc|expected one path"):
        stalatch.run_sta([_changed(base, tmp_path, edit, "no_dq")], base["roles"], tmp_path / "w")


def test_missing_sta_fails(base, tmp_path, monkeypatch, header):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(tools.ToolMissingError):
        stalatch.run_sta([base["four"]], base["roles"], tmp_path / "w")
    with pytest.raises(tools.ToolMissingError):
        stalatch.check([base["four"]], {}, KIND, get_corner("typ_1p20V_25C"), header, tmp_path / "c")


# ---------------------------------------------------------------- garbled or removed output


def _sec(text: str, name: str) -> tuple[int, int]:
    i = text.index(f"ETWAVE_BEGIN {name}\n")
    j = text.index(f"ETWAVE_END {name}\n", i) + len(f"ETWAVE_END {name}\n")
    return i, j


def _garble(text: str, old: str, new: str, within: str | None = None) -> str:
    if within:
        i, j = _sec(text, within)
        part = text[i:j]
        assert old in part, (old, within)
        return text[:i] + part.replace(old, new, 1) + text[j:]
    assert old in text
    return text.replace(old, new, 1)



def _shift_latch_path(text: str, name: str, dt: float) -> str:
    """Section `name` with the time given to the startpoint and every time from the data pin
    on moved by dt (a path that is consistent in itself)."""
    i, j = _sec(text, name)
    out, moved, done = [], False, False
    for ln in text[i:j].splitlines(keepends=True):
        if "time given to startpoint" in ln:
            ln = re.sub(r"\d+\.\d{6}", lambda m: f"{float(m.group(0)) + dt:.6f}", ln)
            moved = True
        elif moved and not done and re.search(r" [\^v] \S+ \(", ln):
            ln = re.sub(r"(\d+\.\d{6})( [\^v] )", lambda m: f"{float(m.group(1)) + dt:.6f}{m.group(2)}", ln)
        elif moved and not done and ln.strip().endswith("data arrival time"):
            ln = re.sub(r"\d+\.\d{6}", lambda m: f"{float(m.group(0)) + dt:.6f}", ln)
            done = True
        out.append(ln)
    assert done
    return text[:i] + "".join(out) + text[j:]

L0D = f"PATH {inst(DLHQ)} D rise"
GARBLED = [
    ("empty", "final marker"),
    ("no final marker", "final marker"),
    ("warning", "Warning"),
    ("line outside", "outside the report sections"),
    ("section removed", "missing"),
    ("dcalc section removed", "missing"),
    ("units missing", "UNITS"),
    ("no path", "expected one path"),
    ("time given removed", "no 'time given"),
    ("time given garbled", "unparsed line"),
    ("time given wrong", "does not lead"),
    ("data arrival inconsistent", "not the latest"),
    ("wrong enable slew", "slew at"),
    ("wrong load", "load at"),
    ("wrong clock edge time", "launched by"),
    ("dcalc garbled", "unparsed line"),
    ("dcalc delay differs", "differs from the path"),
    ("external delay wrong", "input external delay"),
    ("arc arrival differs", "differs from"),
]


@pytest.mark.parametrize("how, pattern", GARBLED, ids=[g[0] for g in GARBLED])
def test_garbled_output_fails(base, base_run, how, pattern):
    text = base_run.output
    r = base["roles"]
    assert stalatch.parse_sta_output(text, r).values == base_run.values
    if how == "empty":
        text = ""
    elif how == "no final marker":
        text = text.replace(tools.STA_DONE, "")
    elif how == "warning":
        text = _garble(text, "ETWAVE_UNITS_BEGIN\n", "Warning: made up by the test\nETWAVE_UNITS_BEGIN\n")
    elif how == "line outside":
        text = _garble(text, "ETWAVE_UNITS_END\n", "ETWAVE_UNITS_END\nsomething else\n")
    elif how == "section removed":
        i, j = _sec(text, L0D)
        text = text[:i] + text[j:]
    elif how == "dcalc section removed":
        i, j = _sec(text, f"DCALC {inst(DLLRQ)} D")
        text = text[:i] + text[j:]
    elif how == "units missing":
        text = re.sub(r"ETWAVE_UNITS_BEGIN.*?ETWAVE_UNITS_END\n", "", text, flags=re.S)
    elif how == "no path":
        i, j = _sec(text, L0D)
        text = text[:i] + f"ETWAVE_BEGIN {L0D}\nNo paths found.\nETWAVE_END {L0D}\n" + text[j:]
    elif how == "time given removed":
        i, j = _sec(text, L0D)
        part = re.sub(r"[^\n]*time given to startpoint\n", "", text[i:j])
        text = text[:i] + part + text[j:]
    elif how == "time given garbled":
        text = _garble(text, "time given to startpoint", "time given to the start", L0D)
    elif how == "time given wrong":
        i, j = _sec(text, L0D)
        part = re.sub(r"(\d+\.\d+)(\s+\d+\.\d+\s+time given to startpoint)",
                      lambda m: f"{float(m.group(1)) + 0.01:.6f}{m.group(2)}", text[i:j], count=1)
        text = text[:i] + part + text[j:]
    elif how == "data arrival inconsistent":
        # the latch path's data pin, and Q after it, 10 ps later than the flop's path gives
        text = _shift_latch_path(text, L0D, 0.01)
    elif how == "wrong enable slew":
        text = _garble(text, "0.118000    0.000000    1.900000 ^ l0_gate (in)",
                       "0.118100    0.000000    1.900000 ^ l0_gate (in)", L0D)
    elif how == "wrong load":
        text = _garble(text, "0.029700", "0.029800", L0D)
    elif how == "wrong clock edge time":
        text = _garble(text, "2.000000   clock clk (rise edge)", "2.100000   clock clk (rise edge)",
                       "PATH up CLK rise")
    elif how == "dcalc garbled":
        text = _garble(text, "Table value =", "Table value is", f"DCALC {inst(DLHQ)} D")
    elif how == "dcalc delay differs":
        i, j = _sec(text, f"DCALC {inst(DLHQ)} D")
        part = re.sub(r"Delay = (\d+\.\d+)", lambda m: f"Delay = {float(m.group(1)) + 0.01:.6f}", text[i:j], count=1)
        text = text[:i] + part + text[j:]
    elif how == "external delay wrong":
        text = _garble(text, "0.500000    2.500000 v input external delay",
                       "0.400000    2.400000 v input external delay", "PATH up RESET_B fall")
    elif how == "arc arrival differs":
        name = f"ARC {inst(DLLRQ)} GATE_N rise"
        i, j = _sec(text, name)
        part = re.sub(r"(\d+\.\d{6})(\s+)(\d+\.\d{6})( \^ u_sg13g2_dllrq_1/Q )",
                      lambda m: f"{float(m.group(1)) + 0.01:.6f}{m.group(2)}{float(m.group(3)) + 0.01:.6f}{m.group(4)}",
                      text[i:j], count=1)
        part = re.sub(r"(\d+\.\d{6})( \^ l1_q \(out\))", lambda m: f"{float(m.group(1)) + 0.01:.6f}{m.group(2)}",
                      part, count=1)
        part = re.sub(r"(\d+\.\d{6})(   data arrival time)", lambda m: f"{float(m.group(1)) + 0.01:.6f}{m.group(2)}",
                      part, count=1)
        text = text[:i] + part + text[j:]
    assert text != base_run.output
    with pytest.raises(StaLatchError, match=pattern):
        stalatch.parse_sta_output(text, r)


# ---------------------------------------------------------------- the verdict (synthetic values)


def _vals(roles, arr=0.5, slew=0.1):
    return {k: (arr + 0.01 * n, slew + 0.003 * n) for n, k in enumerate(expected_keys(roles))}




@pytest.mark.parametrize("what, ref, model, passes", ONE_ROW, ids=[r[0] for r in ONE_ROW])
@pytest.mark.parametrize("quantity", ["arrival", "slew"])
def test_one_row_decides_the_gate(base, what, ref, model, passes, quantity):
    spice = _vals(base["roles"])
    sta = dict(spice)
    key = (inst(DLHQ), "Q", "D", "rise")
    if quantity == "arrival":
        spice[key], sta[key] = (ref, spice[key][1]), (model, spice[key][1])
    else:
        spice[key], sta[key] = (spice[key][0], ref), (spice[key][0], model)
    c = compare(sta, spice)
    g = gate(c, KIND)
    assert g.ok is passes and c.ok is passes
    bad = [f for f in g.figures if not f.ok]
    assert len(bad) == (0 if passes else 1)
    if not passes:
        assert bad[0].subject == f"{KIND} {inst(DLHQ)} D->Q rise {quantity}"
        assert c.worst.key == key and c.worst.quantity == quantity
    assert len(g.figures) == 26 and g.name == f"OpenSTA latch paths ({KIND})"


def test_worst_row_in_both_orders(base):
    spice = _vals(base["roles"])
    k1, k2 = (inst(DLHQ), "Q", "D", "rise"), (inst(DLLRQ), "Q", "GATE_N", "fall")
    a = dict(spice)
    a[k1] = (spice[k1][0] * 1.02, spice[k1][1])
    a[k2] = (spice[k2][0] * 1.04, spice[k2][1])
    assert compare(a, spice).worst.key == k2
    b = dict(spice)
    b[k1] = (spice[k1][0] * 1.04, spice[k1][1])
    b[k2] = (spice[k2][0] * 1.02, spice[k2][1])
    assert compare(b, spice).worst.key == k1
    for c in (compare(a, spice), compare(b, spice)):
        assert c.worst.ratio == max(r.ratio for r in c.rows) > min(r.ratio for r in c.rows)


def test_latest_in_both_orders():
    assert stalatch.latest([2.5, 2.8]) == 2.8
    assert stalatch.latest([2.8, 2.5]) == 2.8
    with pytest.raises(StaLatchError):
        stalatch.latest([])


def test_gate_without_rows_and_missing_keys(base):
    g = gate(stalatch.LatchComparison([]), KIND)
    assert not g.ok and g.problems
    spice = _vals(base["roles"])
    sta = dict(spice)
    del sta[next(iter(sta))]
    with pytest.raises(stalatch.StaPathsError, match="one side only"):
        compare(sta, spice)


# ---------------------------------------------------------------- ngspice measurement on made-up waveforms


VDD = 1.2
OUT_START, OUT_RAMP = 0.23e-9, 0.17e-9


def _pwl_eval(src: str, t: np.ndarray) -> np.ndarray:
    m = re.search(r"PWL\((.*)\)", src)
    vals = [VDD if v == "{vdd}" else float(v) for v in m.group(1).split()]
    return np.interp(t, vals[0::2], vals[1::2])


def _synthetic(pl):
    t = np.linspace(0, pl.stop, 600001)
    res = {"time": t}
    for src in pl.sources:
        node = src.split()[1]
        res[f"v({node})"] = _pwl_eval(src, t) if "PWL" in src else np.full_like(t, VDD if "{vdd}" in src else 0.0)
    nets = pl.checkpoints[0][1].keys()
    for n in nets:
        xs, ys = [0.0], [VDD * pl.checkpoints[0][1][n]]
        for (t0, s0), (_, s1) in zip([(0.0, pl.checkpoints[0][1])] + pl.checkpoints[:-1], pl.checkpoints):
            if s0[n] != s1[n]:
                xs += [t0 + OUT_START, t0 + OUT_START + OUT_RAMP]
                ys += [ys[-1], VDD * s1[n]]
        xs.append(pl.stop)
        ys.append(ys[-1])
        res[f"v({n})"] = np.interp(t, xs, ys)
    return res


@pytest.fixture(scope="module")
def odd_header(header):
    return dataclasses.replace(header, input_threshold_pct_rise=45.0, input_threshold_pct_fall=55.0,
                               output_threshold_pct_rise=40.0, output_threshold_pct_fall=60.0,
                               slew_lower_threshold_pct_rise=10.0, slew_upper_threshold_pct_rise=90.0,
                               slew_lower_threshold_pct_fall=30.0, slew_upper_threshold_pct_fall=70.0,
                               slew_derate_from_library=0.5)


def test_measure_on_made_up_waveforms(base, odd_header):
    pl = stalatch.plan(base["roles"], odd_header)
    got = stalatch.measure_plan(_synthetic(pl), pl, odd_header, VDD)
    assert sorted(got) == sorted(expected_keys(base["roles"]))
    for ev in pl.events:
        fin = 0.45 if ev.rel_rising else 0.55
        t_in = ev.start + (fin if ev.rel_rising else 1 - fin) * ev.ramp
        fout = 0.40 if ev.out_rising else 0.60
        t_out = ev.start + OUT_START + (fout if ev.out_rising else 1 - fout) * OUT_RAMP
        span = 0.8 if ev.out_rising else 0.4
        arr, slew = got[ev.key]
        assert arr == pytest.approx((t_out - t_in) * 1e9, abs=2e-5), ev.key
        assert slew == pytest.approx(span * OUT_RAMP / 0.5 * 1e9, abs=2e-5), ev.key


def test_plan_is_one_transient_with_every_event_in_its_window(base, header):
    pl = stalatch.plan(base["roles"], header)
    assert len(pl.events) == 13
    assert pl.slot >= 2 * max(ev.ramp for ev in pl.events)
    for ev in pl.events:
        assert ev.end - ev.start == pytest.approx(0.5 * pl.slot)
        assert any(abs(tc - ev.end) < 1e-15 for tc, _ in pl.checkpoints), ev.key


@pytest.mark.parametrize("how, pattern", [
    ("unsettled", "not settled"), ("no crossing", "no rising crossing"), ("no vector", "no vector"),
    ("short", "stops at"), ("no time", "no time vector")])
def test_measure_errors(base, header, how, pattern):
    pl = stalatch.plan(base["roles"], header)
    res = _synthetic(pl)
    t = res["time"]
    if how == "unsettled":
        v = res["v(l1_q)"].copy()
        v[t > 9 * pl.slot + OUT_START + OUT_RAMP] = 0.1 * VDD       # stops at 90% of its fall
        res["v(l1_q)"] = v
    elif how == "no crossing":
        v = res["v(clk)"].copy()
        sel = (t > pl.slot) & (t < 1.5 * pl.slot)
        v[sel] = np.minimum(v[sel], 0.4 * VDD)
        res["v(clk)"] = v
    elif how == "no vector":
        del res["v(ffq)"]
    elif how == "short":
        n = len(t) // 2
        res = {k: v[:n] for k, v in res.items()}
    else:
        del res["time"]
    with pytest.raises(StaLatchError, match=pattern):
        stalatch.measure_plan(res, pl, header, VDD)


def test_deck_errors(base, header, tmp_path):
    corner = get_corner("typ_1p20V_25C")
    r = base["roles"]
    nets = {c: netlists.plain(c, tmp_path) for c in CELLS}
    deck, point, pl = stalatch.build_deck(nets, KIND, corner, header, r)
    assert sum(ln.lower().startswith(".subckt") for ln in deck.text.splitlines()) == 4
    assert point.tstop == pl.stop and point.tran.split()[2] == repr(pl.stop)
    with pytest.raises(StaLatchError, match="no netlist"):
        stalatch.build_deck({k: v for k, v in nets.items() if k != DLHQ}, KIND, corner, header, r)
    with pytest.raises(StaLatchError, match="missing"):
        stalatch.build_deck({**nets, DLHQ: tmp_path / "gone.sp"}, KIND, corner, header, r)
    other = tmp_path / "other.sp"
    other.write_text(nets[DLLRQ].read_text())
    with pytest.raises(StaLatchError, match=f"no .subckt {DLHQ}"):
        stalatch.build_deck({**nets, DLHQ: other}, KIND, corner, header, r)
    odd = tmp_path / "odd.sp"
    odd.write_text(nets[DLHQ].read_text().replace(" GATE ", " GATE EXTRA ", 1))
    with pytest.raises(StaLatchError, match="no role"):
        stalatch.build_deck({**nets, DLHQ: odd}, KIND, corner, header, r)


# ---------------------------------------------------------------- the whole check


def test_whole_check_shipped_typ_library_plain_netlists(base, base_run, spice_run, header, tmp_path):
    """The four cells of the shipped typ Liberty (a test input, read at run time) against
    the direct ngspice transients of the kit's plain netlists (one per state of the flop's
    clear): every key on both sides, the table printed.  The verdict is reported, not
    asserted: the shipped tables are not our characterisation.  Asserted: one transient per
    state, every row finite, and the spec's plain
    kit-median bound on the median error (etwave specification, section "CI must run this
    check on every landing")."""
    assert spice_run.stats.points == stalatch.state_count(base["roles"]) == 4
    corner = get_corner("typ_1p20V_25C")
    nets = {c: netlists.plain(c, tmp_path / "net") for c in CELLS}
    t0 = time.perf_counter()
    c = stalatch.check([base["four"]], nets, KIND, corner, header, tmp_path / "w", workers=1, stats=RunStats())
    wall = time.perf_counter() - t0
    assert c.spice.stats.cached == 4                      # the same transients as the fixture's
    assert c.spice.values == spice_run.values and c.sta.values == base_run.values
    assert sorted({row.key for row in c.rows}) == sorted(expected_keys(base["roles"]))
    assert len(c.rows) == 26 and all(math.isfinite(row.ratio) for row in c.rows)
    errs = [abs(row.rel_error) for row in c.rows]
    g = gate(c, KIND)
    print("\n" + c.table())
    print(f"verdict: {'pass' if g.ok else 'FAIL'}; {sum(not f.ok for f in g.figures)} of {len(g.figures)} rows past "
          f"the limit; worst {c.worst.key} {c.worst.quantity} ratio {c.worst.ratio:.3f}")
    print(f"median |error| {100 * float(np.median(errs)):.2f}%, max {100 * max(errs):.2f}%; "
          f"D fall - D rise in OpenSTA's frame {c.sta.parsed.d_separation:.4f} ns")
    print(f"ngspice: one transient of {spice_run.tstop * 1e9:.1f} ns, {spice_run.time_points} time points, "
          f"{spice_run.wall:.2f} s (first run in this session, {spice_run.stats.cached} from cache); "
          f"sta {c.sta.seconds:.2f} s; whole check from cache {wall:.2f} s")
    assert float(np.median(errs)) <= 0.25


def test_roles_of_one_latch_and_bad_latch_choices(base):
    r = stalatch.roles([base["four"]], latches=(DLLRQ,))
    assert [l.cell for l in r.latches] == [DLLRQ] and r.cells() == (stalatch.CLOCK_GATE, stalatch.FLOP, DLLRQ)
    for bad in ((), (DLLRQ, DLLRQ), ("sg13g2_dfrbp_1",)):
        with pytest.raises(stalatch.StaLatchError, match="one or both of"):
            stalatch.roles([base["four"]], latches=bad)


def _range_scaled(tree, k: float) -> None:
    """The upper end of both latches' D-pin capacitance ranges times k."""
    for latch in (DLHQ, DLLRQ):
        pin = tree.cell(latch).find("pin", "D")[0]
        for name in ("rise_capacitance_range", "fall_capacitance_range"):
            (rng,) = pin.attrs(name)
            lo, hi = (v.as_float() for v in rng.values)
            rng.values = [Value(f"{lo:.9g}", False), Value(f"{hi * k:.9g}", False)]


def test_capacitance_range_of_the_latch_pins_is_what_the_driver_slew_sees(base, spice_run, tmp_path):
    """OpenSTA takes the upper end of a pin's capacitance range for max paths: the flop's Q
    slew into the two latch D pins follows it.  With the ranges as given the row is judged
    against ngspice; with their upper ends doubled it misses (a factor of 2 in that Liberty
    entry is caught by a value)."""
    key = (inst(stalatch.FLOP), "Q", "CLK", "rise")
    rows = {}
    for k in (1.0, 2.0):
        lib = _changed(base, tmp_path, lambda t: _range_scaled(t, k), f"range_{k:g}")
        run = stalatch.run_sta_full([lib], base["roles"], tmp_path / f"w{k:g}")
        rows[k] = {r.quantity: r for r in compare({key: run.values[key]}, {key: spice_run.values[key]}).rows}
    assert rows[2.0]["slew"].sta_ns > rows[1.0]["slew"].sta_ns
    assert not rows[2.0]["slew"].ok and rows[2.0]["slew"].ratio > 1.5, rows[2.0]["slew"]
    assert rows[1.0]["slew"].ratio < rows[2.0]["slew"].ratio / 2


# ---------------------------------------------------------------- the flop's clear states


@pytest.mark.parametrize("order", [0, 1])
def test_worst_of_runs_takes_the_largest_in_both_orders(order):
    k, g = ("u_f", "Q", "RESET_B", "fall"), ("u_g", "GCLK", "CLK", "fall")
    lo = {k: (0.30, 0.09), g: (0.05, 0.02)}
    hi = {k: (0.33, 0.08)}                       # the clock high at the clear: no gated clock fall
    got = stalatch.worst_of_runs([lo, hi] if order == 0 else [hi, lo])
    assert got == {k: (0.33, 0.09), g: (0.05, 0.02)}
    with pytest.raises(stalatch.StaLatchError, match="every key"):
        stalatch.worst_of_runs([{k: (0.3, 0.1)}, {g: (0.05, 0.02)}])
    with pytest.raises(stalatch.StaLatchError):
        stalatch.worst_of_runs([])


def test_plan_of_each_clear_state(base, header):
    """In a state with the clock high the clock port's first fall moves from 1.5 to 2.6 slots
    (the clear at 2 comes with the clock high) and the gated clock's fall is not measured
    there; in a state with the data 0 the flop's data falls at 1.7 and rises at 2.7."""
    r = base["roles"]
    for k, st in enumerate(r.flop.clear_states):
        st = dict(st)
        pl = stalatch.plan(r, header, state=k)
        P = pl.slot
        src = {ln.split()[0]: ln for ln in pl.sources}
        clk = [float(t) for t in src["Vclk"][src["Vclk"].index("(") + 1:-1].split()[0::2]]
        falls_at = [t for t in clk if abs(t - 1.5 * P) < 0.2 * P or abs(t - 2.6 * P) < 0.2 * P]
        assert falls_at and (falls_at[0] > 2 * P) == (st["CLK"] == 1), (k, src["Vclk"])
        keys = {e.key for e in pl.events}
        assert (("u_sg13g2_slgcp_1", "GCLK", "CLK", "fall") in keys) == (st["CLK"] == 0)
        d = [float(t) for t in src["Vff_d"][src["Vff_d"].index("(") + 1:-1].split()[0::2]]
        assert any(abs(t - 1.7 * P) < 1e-15 for t in d) == (st["D"] == 0), (k, src["Vff_d"])
    with pytest.raises(stalatch.StaLatchError, match="clear state"):
        bad = dataclasses.replace(r, flop=dataclasses.replace(r.flop, clear_states=((("CLK", 2), ("D", 0)),)))
        stalatch.plan(bad, header, state=0)

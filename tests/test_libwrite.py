"""Writing the Liberty file of each of the four flops and reading it back (etwave.libwrite),
and the Yosys import and map checks on the written files (etwave.tools).

The cells' logic (pins, ff and test_cell groups) comes from the kit's shipped typ 1.20 V
Liberty, read at run time as the functional description (the tests fail, not skip, when
the kit is missing); the area from the kit's LEF.  Every number written here is made up
by made_up_results() below: every table entry differs from every other one of the file,
rise and fall differ by more than 10 % everywhere, every ECSM row differs, so a
transposed table, a swapped edge or a wrong waveform row reads back as another number.
The arc lists are typed here from the task's list of delay arcs (per output: CLK
rising_edge non_unate, on the scan flops three times: when SCE, when !SCE and
unconditional, the unconditional one standing for the two (Arc.default_of, as
etwave.derive makes it); RESET_B clear/preset; on sg13g2_sdfbbp_1 also SET_B
preset/clear).  ECSM waveforms are written on every arc of pin Q, the unconditional arc that
stands for conditional ones included (etwave.libwrite.writes_ecsm).
The OpenSTA and Yosys tests run `sta` and `yosys` from PATH (a missing tool fails).
No ngspice run is made.
"""
from __future__ import annotations

import dataclasses
import re
from pathlib import Path

import numpy as np
import pytest

from etwave import characterise, job, kit, libwrite, stapaths, tools
from etwave.arcs import EDGE_TABLES, Arc, ArcResult, PinCap
from etwave.corner import TYP_1P20V_25C
from etwave.libwrite import LibWriteError
from etwave.liberty import Attr, parse, parse_file, read_header

CORNER = TYP_1P20V_25C
CELLS = ("sg13g2_dfrbp_1", "sg13g2_dfrbpq_2", "sg13g2_sdfrbpq_1", "sg13g2_sdfbbp_1")
# A made-up 7x7 grid (not the kit's), slews in ns and loads in pF.
I1 = [0.0213, 0.0871, 0.157, 0.342, 0.893, 1.61, 2.47]
I2 = [0.00117, 0.0102, 0.0278, 0.0514, 0.0937, 0.152, 0.283]
FR11 = (0.05, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 0.95)
FR9 = (0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9)
FR13 = (0.02,) + FR11 + (0.98,)
SCAN = ("sg13g2_sdfrbpq_1", "sg13g2_sdfbbp_1")
BOUND = 1e-3          # writing then reading changes no value by more than 0.1 %


# ---------------------------------------------------------------- made-up inputs

def arcs_of(cell: str) -> list[Arc]:
    out = []
    scan = cell.startswith("sg13g2_sdf")
    outputs = ("Q", "Q_N") if cell in ("sg13g2_dfrbp_1", "sg13g2_sdfbbp_1") else ("Q",)
    for pin in outputs:
        conds = [("SCE", "SCE == 1'b1", ()), ("!SCE", "SCE == 1'b0", ()), (None, None, ("SCE", "!SCE"))] \
            if scan else [(None, None, ())]
        for when, sdf, dflt in conds:
            out.append(Arc(cell=cell, pin=pin, related_pin="CLK", timing_type="rising_edge",
                           timing_sense="non_unate", when=when, sdf_cond=sdf, related_edge="rise",
                           out_edges=("rise", "fall"), default_of=dflt))
        clear_rel, preset_rel = ("RESET_B", "SET_B") if pin == "Q" else ("SET_B", "RESET_B")
        for typ, rel, sense, edge in (("clear", clear_rel, "positive_unate", "fall"),
                                      ("preset", preset_rel, "negative_unate", "rise")):
            if rel == "SET_B" and cell != "sg13g2_sdfbbp_1":
                continue
            out.append(Arc(cell=cell, pin=pin, related_pin=rel, timing_type=typ, timing_sense=sense,
                           related_edge="fall", out_edges=(edge,)))
    return out


def made_up_results(cell: str, i1=I1, i2=I2, fractions=FR11) -> list[ArcResult]:
    """Table t of the file (4 per arc: cell_rise, rise_transition, cell_fall, fall_transition)
    is base(i, j) * 1.025**t, times 0.62 for a transition and 1.3 for a falling edge, with
    base(i, j) = 0.0731 * exp(0.37 i + 0.05 j): the entries of a table differ by at least
    5 %, and two tables differ by at least 0.6 % at every point.  Every arc, the
    unconditional arc standing for conditional ones too, is given waveforms (as
    etwave.characterise.combine_default gives it); which are written is the writer's choice."""
    n1, n2 = len(i1), len(i2)
    base = 0.0731 * np.exp(0.37 * np.arange(n1)[:, None] + 0.05 * np.arange(n2)[None, :])
    x = np.array(fractions)                                     # progress of the edge, increasing
    res = []
    for a_i, arc in enumerate(arcs_of(cell)):
        r = ArcResult(arc=arc, index_1=list(i1), index_2=list(i2))
        for e in arc.out_edges:
            t = 4 * a_i + (0 if e == "rise" else 2)
            edge = 1.0 if e == "rise" else 1.3
            delay = base * 1.025 ** t * edge
            tran = 0.62 * base * 1.025 ** (t + 1) * edge
            r.tables[EDGE_TABLES[e][0]] = delay
            r.tables[EDGE_TABLES[e][1]] = tran
            r.ecsm[e] = delay[:, :, None] + (x[None, None, :] - 0.5) * tran[:, :, None] / 0.6
            r.ecsm_fractions[e] = tuple(fractions) if e == "rise" else tuple(1 - f for f in fractions)
        res.append(r)
    return res


def made_up_pincaps(shipped, cell: str) -> dict[str, PinCap]:
    pins = [p.name for p in shipped.cell(cell).find("pin") if p.get("direction").text == "input"]
    return {p: PinCap(cell=cell, pin=p, rise=0.00131 + 0.00071 * n, fall=(0.00131 + 0.00071 * n) * 1.17,
                      state="made up") for n, p in enumerate(pins)}


@pytest.fixture(scope="module")
def shipped():
    # reading the kit's typ Liberty at run time for the cells' logic (KitError if missing)
    return parse_file(kit.liberty(CORNER.kit_lib))


def write(shipped, cell, path, results=None, **kw) -> Path:
    results = made_up_results(cell) if results is None else results
    return libwrite.write_cell_liberty(shipped, CORNER, cell, results, made_up_pincaps(shipped, cell),
                                       path, **kw)


@pytest.fixture(scope="module")
def written(shipped, tmp_path_factory) -> dict[str, Path]:
    d = tmp_path_factory.mktemp("libs")
    return {cell: write(shipped, cell, d / f"{cell}__{CORNER.name}.lib") for cell in CELLS}


def worst_rel_error(results, pincaps, back) -> float:
    """Greatest |read - given| / |given| over every table entry, ECSM time and capacitance."""
    errs = []

    def rel(a, b):
        a, b = np.asarray(a, float), np.asarray(b, float)
        assert a.shape == b.shape
        errs.append(float(np.max(np.abs(a - b) / np.abs(b))))

    for r in results:
        got = back.arcs[r.arc.key]
        for q, t in r.tables.items():
            rel(got.tables[q], t)
        for e, w in r.ecsm.items():
            if libwrite.writes_ecsm(r.arc, libwrite.ECSM_PINS):
                rel(got.ecsm[e], w)
    for p, pc in pincaps.items():
        rel([back.pincaps[p].rise, back.pincaps[p].fall], [pc.rise, pc.fall])
    return max(errs)


def test_worst_rel_error_takes_the_greatest(shipped, written):
    # the test's own reduction, on unequal errors in both orders
    cell = "sg13g2_dfrbpq_2"
    back = libwrite.read_cell(written[cell], cell)
    res = made_up_results(cell)
    caps = made_up_pincaps(shipped, cell)
    base = worst_rel_error(res, caps, back)
    for first in (0, 1):
        r2 = made_up_results(cell)
        r2[first].tables["cell_fall"] = r2[first].tables["cell_fall"] * 1.05
        r2[1 - first].tables["cell_fall"] = r2[1 - first].tables["cell_fall"] * 1.01
        got = worst_rel_error(r2, caps, back)
        # the 5 % one (0.05 / 1.05 off, give or take the written rounding), not the 1 % one
        assert got == pytest.approx(0.05 / 1.05, abs=1.1e-3) and base <= BOUND


# ---------------------------------------------------------------- the made-up numbers discriminate

@pytest.mark.parametrize("cell", CELLS)
def test_made_up_numbers_are_distinct(written, cell):
    # as written: within a table every entry differs, and any two tables of the file differ
    # at every point, so a transposed or swapped table reads back as other numbers
    tables = []
    for r in made_up_results(cell):
        for q, t in r.tables.items():
            w = np.vectorize(libwrite.fmt)(t)
            assert len(set(w.ravel())) == w.size, (r.arc.label, q)
            tables.append(w)
        if r.arc.pin == "Q":
            for e in r.arc.out_edges:
                ecsm_rows = {",".join(libwrite.fmt(v) for v in row) for row in r.ecsm[e].reshape(-1, len(FR11))}
                assert len(ecsm_rows) == len(I1) * len(I2)
        for e in r.arc.out_edges:
            assert np.all(np.diff(r.ecsm[e], axis=2) > 0)
    for a in range(len(tables)):
        for b in range(a + 1, len(tables)):
            assert np.all(tables[a] != tables[b])
    for r in made_up_results(cell):
        if r.arc.timing_type == "rising_edge":
            assert np.all(r.tables["cell_fall"] > 1.1 * r.tables["cell_rise"])
            assert np.all(r.tables["fall_transition"] > 1.1 * r.tables["rise_transition"])


# ---------------------------------------------------------------- round trip

@pytest.mark.parametrize("cell", CELLS)
def test_roundtrip(shipped, written, cell):
    res = made_up_results(cell)
    caps = made_up_pincaps(shipped, cell)
    back = libwrite.read_cell(written[cell], cell)
    assert back.cell == cell and back.library == libwrite.library_name(CORNER, cell) == f"{CORNER.lib_name}__{cell}"
    assert back.time_unit_s == pytest.approx(1e-9, rel=1e-12)
    assert back.cap_unit_f == pytest.approx(1e-12, rel=1e-12)
    assert back.vdd == pytest.approx(1.2, rel=1e-12)
    assert back.index_1 == I1 and back.index_2 == I2
    assert back.template == "etwave_delay_7x7"
    assert set(back.arcs) == {r.arc.key for r in res}
    for r in res:
        got = back.arcs[r.arc.key]
        for f in ("pin", "related_pin", "timing_type", "timing_sense", "when", "sdf_cond", "out_edges"):
            assert getattr(got.arc, f) == getattr(r.arc, f), (r.arc.label, f)
        assert set(got.tables) == set(r.tables)
        if r.arc.pin == "Q":
            assert set(got.ecsm) == set(r.arc.out_edges)
            for e in r.arc.out_edges:
                assert got.ecsm_fractions[e] == pytest.approx(r.ecsm_fractions[e], abs=1e-12)
        else:
            # waveforms on pin Q only
            assert got.ecsm == {} and got.ecsm_fractions == {}
    assert set(back.pincaps) == set(caps)
    worst = worst_rel_error(res, caps, back)
    assert 0 < worst <= BOUND
    for p, pc in back.pincaps.items():
        assert pc.capacitance == pytest.approx(caps[p].capacitance, rel=BOUND)


def test_roundtrip_three_digits_misses_the_bound(shipped, tmp_path):
    cell = "sg13g2_sdfrbpq_1"
    res = made_up_results(cell)
    caps = made_up_pincaps(shipped, cell)
    p = write(shipped, cell, tmp_path / "three.lib", digits=3)
    worst = worst_rel_error(res, caps, libwrite.read_cell(p, cell))
    assert BOUND < worst <= 5e-3


def test_fmt_bound_over_magnitudes():
    x = np.concatenate([np.geomspace(1e-6, 1e3, 20011), -np.geomspace(1e-4, 10, 997)])
    for digits, tol, most in ((4, libwrite.REL_TOL, BOUND), (4, 0.0, 5e-4)):
        err = np.array([abs(float(libwrite.fmt(v, digits, tol)) - v) / abs(v) for v in x])
        assert err.max() <= most, (digits, tol)
    err3 = np.array([abs(float(libwrite.fmt(v, 3, 0.0)) - v) / abs(v) for v in x])
    assert err3.max() > BOUND


@pytest.mark.parametrize("value, text", [
    (1.00099, "1"),            # 0.099 % off: the shorter text is allowed
    (1.00101, "1.001"),        # 0.101 % off as "1": needs the 4th digit
    (0.50049, "0.5"),
    (0.50051, "0.501"),        # 0.102 % off as "0.5", 0.098 % as "0.501"
    (9.9949, "10"),            # 0.051 % off as "10" ("1e+01" is not shorter than "9.995")
    (0.0, "0"),
    (-0.0, "0"),
    (-0.012341, "-0.01234"),   # 0.33 % off as "-0.0123"
])
def test_fmt_each_side_of_the_bound(value, text):
    assert libwrite.fmt(value) == text


@pytest.mark.parametrize("bad", [np.nan, np.inf, -np.inf])
def test_fmt_refuses_non_finite(bad):
    with pytest.raises(LibWriteError):
        libwrite.fmt(bad)


ABS = 5e-5          # 0.05 ps in ns: the constraint values' absolute tolerance


@pytest.mark.parametrize("value, abs_tol, text", [
    (0.0123449, ABS, "0.0123"),          # 4.49e-5 off as "0.0123": within 0.05 ps
    (0.0123449, 4.48e-5, "0.01234"),     # just past that: needs the 4th digit (0.1 % would too)
    (-0.012345, ABS, "-0.0123"),
    (0.0123449, 0.0, "0.01234"),         # no absolute tolerance: 0.1 % alone
    (4.9e-5, ABS, "0"),                  # within 0.05 ps of zero
    (5.1e-5, ABS, "5e-05"),              # just past it: 1e-6 off as 5e-05
    (0.001234, ABS, "0.0012"),           # 3.4e-5 off
    (0.001256, ABS, "0.0013"),           # 4.4e-5 off
    (0.0012449, ABS, "0.0012"),          # 4.49e-5 off
    (0.0012449, 4.48e-5, "0.00124"),     # just past that: a 3rd digit
    (1.2345678, ABS, "1.235"),           # above 0.05 ns, 0.1 % is the larger tolerance
    (0.40051, ABS, "0.4005"),            # 0.4 would be 0.13 % and 5.1e-4 off
])
def test_fmt_absolute_tolerance_each_side(value, abs_tol, text):
    assert libwrite.fmt(value, abs_tol=abs_tol) == text


def test_fmt_absolute_bound_over_magnitudes():
    # written within 0.05 ps or 0.1 %, whichever is larger; from 0.05 ns up the text is the
    # one of 0.1 % alone; below, never longer than it
    x = np.concatenate([np.geomspace(1e-7, 5, 20011), -np.geomspace(1e-7, 1, 4999)])
    for v in x:
        t = libwrite.fmt(v, abs_tol=ABS)
        assert abs(float(t) - v) <= max(ABS, libwrite.REL_TOL * abs(v)) * (1 + 1e-12), (v, t)
        plain = libwrite.fmt(v)
        assert t == plain if abs(v) >= 0.05 else len(t) <= len(plain), (v, t, plain)


@pytest.mark.parametrize("bad", [-1e-5, np.nan, np.inf])
def test_fmt_refuses_a_bad_absolute_tolerance(bad):
    with pytest.raises(LibWriteError, match="absolute tolerance"):
        libwrite.fmt(0.1, abs_tol=bad)


@pytest.mark.parametrize("text, short", [
    ("0.352", ".352"), ("-0.0123", "-.0123"), ("0", "0"), ("1.18", "1.18"), ("-1.5", "-1.5"),
    ("10", "10"), ("5e-05", "5e-05"), ("-5e-05", "-5e-05"), ("0.0001", ".0001")])
def test_list_number_leaves_out_the_leading_zero(text, short):
    assert libwrite.list_number(text) == short
    assert float(short) == float(text)


# ---------------------------------------------------------------- layout

def test_layout_rows_on_one_line_no_indent(shipped, written):
    # every values on one line, its rows joined by commas; no continuation, no indent; the
    # tree is the one library() builds, and the 0 before a decimal point is left out in
    # the quoted number lists only
    cell = "sg13g2_dfrbp_1"
    text = written[cell].read_text()
    lib = libwrite.library(shipped, CORNER, cell, made_up_results(cell), made_up_pincaps(shipped, cell))
    assert parse(text) == lib
    assert "\\" not in text
    lines = text.splitlines()
    assert not [ln for ln in lines if ln != ln.lstrip()]
    vals = [ln for ln in lines if ln.startswith("values (")]
    assert vals and all(ln.endswith(");") for ln in vals)
    # one values line per table and waveform set: its rows as one line each in the tree
    n_rows = sum(len(c.values) for c in _all_values(lib))
    assert len(vals) == len(_all_values(lib)) and n_rows == sum(ln.count('"') // 2 for ln in vals)
    assert not re.search(r'[",]-?0\.', text)
    assert len(re.findall(r'[",]-?\.\d', text)) > 100
    assert re.search(r"\ncapacitance : 0\.\d+;", text)


def _all_values(g) -> list:
    out = list(g.attrs("values"))
    for sub in g.groups():
        out += _all_values(sub)
    return out


def test_library_text_is_the_writer_layout_with_rows_joined(shipped):
    # library_text is etwave.liberty's writer with LAYOUT, each multi-row values joined onto
    # its line: the same tree reads back from both, escaped quotes and newlines in rows too
    from etwave.liberty import Complex, Group, Value
    from etwave.liberty.write import write as liberty_text
    rows = [Value("0.1, 0.2", True), Value('a\\"b', True), Value("c\\\nd", True)]
    tree = Group("library", [Value("x")], [Group("cell", [Value("c")], [
        Complex("values", rows), Complex("values", [Value("1", True)]), Complex("index_1", rows[:2])])])
    text = libwrite.library_text(tree)
    assert parse(text) == tree == parse(liberty_text(tree, **libwrite.LAYOUT))
    assert text.count("values (") == 2 and "\\\n" not in text.replace("c\\\nd", "")
    assert 'values ("0.1, 0.2","a\\"b","c\\\nd");' in text


def test_library_text_refuses_rows_it_cannot_join(monkeypatch):
    # a multi-row values the joining does not match (here: a pattern that matches nothing)
    # is an error, not a file with continuations left in
    from etwave.liberty import Complex, Group, Value
    tree = Group("library", [Value("x")], [Complex("values", [Value("1", True), Value("2", True)])])
    assert libwrite.library_text(tree) == 'library (x) {\nvalues ("1","2");\n}\n'
    monkeypatch.setattr(libwrite, "_MULTI_ROW", re.compile("(?!)"))
    with pytest.raises(LibWriteError, match="multi-row values"):
        libwrite.library_text(tree)


def test_timing_groups_in_fixed_order(shipped, written, tmp_path):
    cell = "sg13g2_sdfbbp_1"
    res = made_up_results(cell)
    p = write(shipped, cell, tmp_path / "reversed.lib", results=list(reversed(res)))
    assert p.read_text() == written[cell].read_text()
    keys = list(libwrite.read_cell(p, cell).arcs)
    assert keys == [
        ("Q", "CLK", "rising_edge", "!SCE"), ("Q", "CLK", "rising_edge", "SCE"),
        ("Q", "CLK", "rising_edge", None), ("Q", "RESET_B", "clear", None), ("Q", "SET_B", "preset", None),
        ("Q_N", "CLK", "rising_edge", "!SCE"), ("Q_N", "CLK", "rising_edge", "SCE"),
        ("Q_N", "CLK", "rising_edge", None), ("Q_N", "SET_B", "clear", None),
        ("Q_N", "RESET_B", "preset", None)]


def test_one_template_and_no_table_indices(written):
    text = written["sg13g2_sdfbbp_1"].read_text()
    lib = parse(text)
    assert [t.name for t in lib.find("lu_table_template")] == ["etwave_delay_7x7"]
    assert text.count("index_2") == 1                   # the template's only
    # index_1: the template's and one per ECSM set (the voltage points)
    assert text.count("index_1") == 1 + text.count("ecsm_waveform_set (etwave_delay_7x7)")
    # Q: the 2 conditional clock arcs and the unconditional one standing for the two, x 2
    # edges, clear, preset
    assert text.count("ecsm_waveform_set (") == 8


def test_ecsm_rows_are_row_major(written):
    # row k of a set is point (k // n2, k % n2), read here without read_cell
    cell = "sg13g2_dfrbp_1"
    r = made_up_results(cell)[0]
    lib = parse_file(written[cell])
    t = lib.cell(cell).find("pin", "Q")[0].find("timing")[0]
    for q, e in (("rise_transition", "rise"), ("fall_transition", "fall")):
        s = t.find(q)[0].find("ecsm_waveform_set")[0]
        assert s.attrs("index_1")[0].values[0].as_floats() == pytest.approx(r.ecsm_fractions[e])
        rows = [v.as_floats() for v in s.attrs("values")[0].values]
        assert len(rows) == len(I1) * len(I2)
        for kk, row in enumerate(rows):
            np.testing.assert_allclose(row, r.ecsm[e][kk // len(I2), kk % len(I2)], rtol=BOUND)


def test_header_and_logic_from_shipped(shipped, written):
    for cell, p in written.items():
        lib = parse_file(p)
        for name in libwrite.HEADER_ATTRS:
            assert lib.attrs(name) == shipped.attrs(name), name
        assert lib.find("operating_conditions") == shipped.find("operating_conditions")
        h = read_header(lib)
        assert h.default_operating_conditions == read_header(shipped).default_operating_conditions
        c, sc = lib.cell(cell), shipped.cell(cell)
        for kind in ("ff", "test_cell"):
            assert c.find(kind) == sc.find(kind), (cell, kind)
        assert [p.name for p in c.find("pin")] == [p.name for p in sc.find("pin")]
        for pin in c.find("pin"):
            spin = sc.find("pin", pin.name)[0]
            for a in libwrite.PIN_ATTRS:
                assert pin.get(a) == spin.get(a), (cell, pin.name, a)
        for a in libwrite.CELL_ATTRS:
            assert c.get(a) == sc.get(a)
        assert c.get("area").as_float() == pytest.approx(libwrite.lef_area(cell), rel=1e-6)


def _rows_of(g) -> list[tuple[float, ...]]:
    """Every values row of a group and the groups inside it, as numbers."""
    out = []
    for c in g.attrs("values"):
        out += [tuple(v.as_floats()) for v in c.values]
    for sub in g.groups():
        out += _rows_of(sub)
    return out


def test_no_shipped_timing_numbers(shipped, written):
    # no row of the shipped cell's tables stands in the written file (compared as numbers:
    # the written rows leave out the 0 before the decimal point)
    for cell, p in written.items():
        ours = set(_rows_of(parse_file(p).cell(cell)))
        assert len(ours) > 100
        sc = shipped.cell(cell)
        theirs = {r for pin in sc.find("pin") for t in pin.find("timing") for r in _rows_of(t)}
        assert theirs and not ours & theirs


def test_header_items_missing_entry_raises(shipped):
    import copy
    lib = copy.deepcopy(shipped)
    lib.items = [i for i in lib.items if not (isinstance(i, Attr) and i.name == "slew_derate_from_library")]
    with pytest.raises(LibWriteError, match="slew_derate_from_library"):
        libwrite.header_items(lib)


# ---------------------------------------------------------------- size

SIZE_CELL = "sg13g2_sdfbbp_1"


def _size(shipped, n1, n2, fractions) -> int:
    i1 = (I1 + [3.1, 3.7])[:n1]
    i2 = (I2 + [0.41, 0.52])[:n2]
    res = made_up_results(SIZE_CELL, i1, i2, fractions)
    lib = libwrite.library(shipped, CORNER, SIZE_CELL, res, made_up_pincaps(shipped, SIZE_CELL))
    return len(libwrite.library_text(lib).encode())


def test_size_recommended_grid_under_limit(written):
    # the recommended grid: 7x7 with 11 ECSM voltage points, 3 clock arcs per output
    assert libwrite.MAX_BYTES == 50_000
    assert written[SIZE_CELL].stat().st_size < libwrite.MAX_BYTES
    assert all(p.stat().st_size < libwrite.MAX_BYTES for p in written.values())


def test_size_over_limit_refused(shipped, tmp_path):
    # 9x9 with 13 voltage points does not fit: refused, nothing written
    assert _size(shipped, 9, 9, FR13) > libwrite.MAX_BYTES
    res = made_up_results(SIZE_CELL, I1 + [3.1, 3.7], I2 + [0.41, 0.52], FR13)
    p = tmp_path / "big.lib"
    with pytest.raises(LibWriteError, match="50000-byte limit"):
        libwrite.write_cell_liberty(shipped, CORNER, SIZE_CELL, res, made_up_pincaps(shipped, SIZE_CELL), p)
    assert not p.exists()


def test_size_limit_each_side(shipped, tmp_path, monkeypatch):
    n = written_size = len(libwrite.library_text(libwrite.library(
        shipped, CORNER, "sg13g2_dfrbpq_2", made_up_results("sg13g2_dfrbpq_2"),
        made_up_pincaps(shipped, "sg13g2_dfrbpq_2"))).encode())
    monkeypatch.setattr(libwrite, "MAX_BYTES", n)
    assert write(shipped, "sg13g2_dfrbpq_2", tmp_path / "at.lib").stat().st_size == written_size
    monkeypatch.setattr(libwrite, "MAX_BYTES", n - 1)
    with pytest.raises(LibWriteError):
        write(shipped, "sg13g2_dfrbpq_2", tmp_path / "past.lib")
    assert not (tmp_path / "past.lib").exists()


# ---------------------------------------------------------------- refused results

def _bad(kind):
    cell = "sg13g2_sdfrbpq_1"
    res = made_up_results(cell)
    r = res[1]                                   # Q, CLK, when !SCE
    if kind == "nan_table":
        r.tables["cell_fall"][3, 4] = np.nan
    elif kind == "inf_transition":
        r.tables["rise_transition"][6, 6] = np.inf
    elif kind == "nan_ecsm":
        r.ecsm["fall"][2, 1, 4] = np.nan
    elif kind == "short_table":
        r.tables["cell_rise"] = r.tables["cell_rise"][:, :-1]
    elif kind == "transposed_table":
        r.tables["cell_rise"] = np.vstack([r.tables["cell_rise"], r.tables["cell_rise"][:1]])[:, :6].T
    elif kind == "short_ecsm":
        r.ecsm["rise"] = r.ecsm["rise"][:, :, :-1]
    elif kind == "other_grid_1":
        r.index_1 = I1[:-1] + [2.48]
    elif kind == "other_grid_2":
        r.index_2 = [0.00118] + I2[1:]
    elif kind == "missing_table":
        del r.tables["fall_transition"]
    elif kind == "extra_table":
        res[3].tables["cell_rise"] = res[3].tables["cell_fall"]       # the clear arc has no rise
    elif kind == "missing_ecsm":
        del r.ecsm["fall"]
    elif kind == "rise_fractions_decreasing":
        r.ecsm_fractions["rise"] = tuple(reversed(r.ecsm_fractions["rise"]))
    elif kind == "duplicate_key":
        res.append(made_up_results(cell)[1])
    elif kind == "other_cell":
        res[0] = ArcResult(Arc(**{**res[0].arc.__dict__, "cell": "sg13g2_dfrbp_1"}), I1, I2,
                           res[0].tables, res[0].ecsm, res[0].ecsm_fractions)
    elif kind == "input_as_output":
        res[0] = ArcResult(Arc(**{**res[0].arc.__dict__, "pin": "D"}), I1, I2,
                           res[0].tables, res[0].ecsm, res[0].ecsm_fractions)
    elif kind == "no_sense":
        res[0] = ArcResult(Arc(**{**res[0].arc.__dict__, "timing_sense": None}), I1, I2,
                           res[0].tables, res[0].ecsm, res[0].ecsm_fractions)
    elif kind == "constraint":
        res[0] = ArcResult(Arc(**{**res[0].arc.__dict__, "timing_type": "setup_rising"}), I1, I2,
                           res[0].tables, res[0].ecsm, res[0].ecsm_fractions)
    elif kind == "empty":
        res = []
    return cell, res


@pytest.mark.parametrize("kind", [
    "nan_table", "inf_transition", "nan_ecsm", "short_table", "transposed_table", "short_ecsm",
    "other_grid_1", "other_grid_2", "missing_table", "extra_table", "missing_ecsm",
    "rise_fractions_decreasing", "duplicate_key", "other_cell", "input_as_output", "no_sense",
    "constraint", "empty"])
def test_bad_result_refused(shipped, tmp_path, kind):
    cell, res = _bad(kind)
    p = tmp_path / "bad.lib"
    with pytest.raises(LibWriteError):
        libwrite.write_cell_liberty(shipped, CORNER, cell, res, made_up_pincaps(shipped, cell), p)
    assert not p.exists()


@pytest.mark.parametrize("kind", ["missing_pin", "extra_pin", "nan", "zero", "other_pin"])
def test_bad_pincap_refused(shipped, tmp_path, kind):
    cell = "sg13g2_dfrbp_1"
    caps = made_up_pincaps(shipped, cell)
    if kind == "missing_pin":
        del caps["D"]
    elif kind == "extra_pin":
        caps["Q"] = PinCap(cell, "Q", 0.001, 0.001, "made up")
    elif kind == "nan":
        caps["D"] = PinCap(cell, "D", np.nan, 0.001, "made up")
    elif kind == "zero":
        caps["CLK"] = PinCap(cell, "CLK", 0.001, 0.0, "made up")
    elif kind == "other_pin":
        caps["D"] = PinCap(cell, "CLK", 0.001, 0.002, "made up")
    p = tmp_path / "bad.lib"
    with pytest.raises(LibWriteError):
        libwrite.write_cell_liberty(shipped, CORNER, cell, made_up_results(cell), caps, p)
    assert not p.exists()


def test_ecsm_of_other_pins_not_written(shipped, written):
    # Q_N results carry waveforms too; only pin Q's are written
    cell = "sg13g2_dfrbp_1"
    assert any(r.ecsm for r in made_up_results(cell) if r.arc.pin == "Q_N")
    lib = parse_file(written[cell])
    qn = lib.cell(cell).find("pin", "Q_N")[0]
    assert "ecsm_waveform_set" not in str([g.groups() for t in qn.find("timing") for g in t.groups()])


# ---------------------------------------------------------------- the arc standing for conditional ones

def _default_and_conditionals(cell, pin="Q"):
    res = made_up_results(cell)
    dflt = [r for r in res if r.arc.pin == pin and r.arc.default_of]
    conds = [r for r in res if r.arc.pin == pin and r.arc.timing_type == "rising_edge" and r.arc.when]
    return dflt, conds


@pytest.mark.parametrize("arc,want", [
    (dict(pin="Q"), True),
    (dict(pin="Q", when="SCE"), True),
    (dict(pin="Q", default_of=("SCE", "!SCE")), True),
    (dict(pin="Q_N"), False),
    (dict(pin="Q_N", when="!SCE"), False),
], ids=["Q", "Q-conditional", "Q-default", "Q_N", "Q_N-conditional"])
def test_writes_ecsm(arc, want):
    a = Arc(cell="sg13g2_sdfbbp_1", related_pin="CLK", timing_type="rising_edge", timing_sense="non_unate",
            out_edges=("rise", "fall"), **arc)
    assert libwrite.writes_ecsm(a, libwrite.ECSM_PINS) is want
    # with Q_N among the ECSM pins, its arcs are written too, the default one included
    assert libwrite.writes_ecsm(a, ("Q", "Q_N")) is True
    assert libwrite.writes_ecsm(a, ()) is False


@pytest.mark.parametrize("cell", SCAN)
def test_default_arc_written_with_the_waveforms_of_its_slower_condition(written, cell):
    # in the file: the unconditional CLK->Q group and the SCE and !SCE groups each have one
    # ECSM set in each transition table; read back, the unconditional arc's waveforms are the
    # ones it was given (etwave.characterise.combine_default's, which take at each point the
    # waveform of the slower condition), within the writing bound
    dflt, conds = _default_and_conditionals(cell)
    assert len(dflt) == 1 and dflt[0].ecsm and sorted(r.arc.when for r in conds) == ["!SCE", "SCE"]
    lib = parse_file(written[cell])
    by_when = {}
    for t in lib.cell(cell).find("pin", "Q")[0].find("timing"):
        if t.get("related_pin").text == "CLK":
            w = t.get("when")
            by_when[w.text if w else None] = t
    assert set(by_when) == {None, "SCE", "!SCE"}
    for when, t in by_when.items():
        for q in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
            g = t.find(q)
            assert len(g) == 1, (when, q)
            n_sets = len(g[0].find("ecsm_waveform_set"))
            assert n_sets == (1 if q.endswith("_transition") else 0), (when, q)
    back = libwrite.read_cell(written[cell], cell)
    for r in dflt + conds:
        g = back.arcs[r.arc.key]
        assert set(g.ecsm) == {"rise", "fall"}
        for e in ("rise", "fall"):
            assert g.ecsm_fractions[e] == pytest.approx(r.ecsm_fractions[e], abs=1e-12)
            assert g.ecsm[e].shape == r.ecsm[e].shape
            np.testing.assert_allclose(g.ecsm[e], r.ecsm[e], rtol=BOUND)
    for q, t in dflt[0].tables.items():
        np.testing.assert_allclose(back.arcs[dflt[0].arc.key].tables[q], t, rtol=BOUND)


@pytest.mark.parametrize("drop", ["both", "rise", "fall"])
@pytest.mark.parametrize("cell", SCAN)
def test_writer_requires_waveforms_on_a_default_arc(shipped, tmp_path, cell, drop):
    # the default arc given no waveforms, or one edge's only: nothing is written, as for any
    # other Q arc
    res = made_up_results(cell)
    r = next(x for x in res if x.arc.default_of)
    for e in (("rise", "fall") if drop == "both" else (drop,)):
        del r.ecsm[e], r.ecsm_fractions[e]
    p = tmp_path / "bad.lib"
    with pytest.raises(LibWriteError, match="ECSM waveforms"):
        write(shipped, cell, p, results=res)
    assert not p.exists()


@pytest.mark.parametrize("cell,when", [("sg13g2_dfrbp_1", None), ("sg13g2_dfrbpq_2", None),
                                       ("sg13g2_sdfrbpq_1", "SCE"), ("sg13g2_sdfbbp_1", "!SCE")])
@pytest.mark.parametrize("drop", ["rise", "fall"])
def test_writer_still_requires_waveforms_on_other_q_arcs(shipped, tmp_path, cell, when, drop):
    # a Q clock arc that stands for no other arc (a plain flop's, or a conditional one)
    # must carry its waveforms: without one edge's, nothing is written
    res = made_up_results(cell)
    r = next(x for x in res if x.arc.pin == "Q" and x.arc.timing_type == "rising_edge" and x.arc.when == when)
    assert not r.arc.default_of
    del r.ecsm[drop]
    p = tmp_path / "bad.lib"
    with pytest.raises(LibWriteError, match="ECSM waveforms"):
        write(shipped, cell, p, results=res)
    assert not p.exists()


def test_size_of_the_job_grid_under_limit(shipped, tmp_path, capsys):
    # sg13g2_sdfbbp_1 on the job's grid: the kit's 7 slews x the kit's 7 loads and the 2 that
    # split the first load interval (etwave.job.our_grid), with the job's ECSM voltage points
    # (etwave.characterise.ECSM_RISE); made-up numbers written as the writer writes them.
    # Every arc of Q carries waveforms, the two unconditional clock arcs too: eight sets
    fr = characterise.ECSM_RISE
    assert len(fr) == 6 and characterise.ECSM_FALL == tuple(reversed(fr))
    ki1, ki2 = job.kit_axes(shipped, SIZE_CELL)
    i1, i2 = job.our_grid(ki1, ki2)
    assert (len(ki1), len(ki2)) == (7, 7) and (len(i1), len(i2)) == (7, 9)
    res = made_up_results(SIZE_CELL, i1, i2, fr)
    p = write(shipped, SIZE_CELL, tmp_path / f"{SIZE_CELL}.lib", results=res)
    size = p.stat().st_size
    back = libwrite.read_cell(p, SIZE_CELL)
    assert (back.index_1, back.index_2) == (i1, i2)
    assert worst_rel_error(res, made_up_pincaps(shipped, SIZE_CELL), back) <= BOUND
    assert p.read_text().count("ecsm_waveform_set (") == 8
    with capsys.disabled():
        print(f"\n[size] {SIZE_CELL} on {len(i1)}x{len(i2)} with {len(fr)} ECSM voltage points: "
              f"{size} bytes (limit {libwrite.MAX_BYTES})")
    assert size < libwrite.MAX_BYTES


# ---------------------------------------------------------------- garbled files

def _garble(path: Path, tmp_path: Path, old: str, new: str, count: int = 1) -> Path:
    text = path.read_text()
    assert old in text, old
    out = tmp_path / "garbled.lib"
    out.write_text(text.replace(old, new, count))
    return out


def _garbled(tmp_path: Path, text: str) -> Path:
    out = tmp_path / "garbled.lib"
    out.write_text(text)
    return out


def _cut_last_number(row: str) -> str:
    q = row.rindex('"')
    return row[:row.rindex(",", 0, q)] + row[q:]


ROW = re.compile(r'"[^"]*"')


def _values_span(text: str, marker: str) -> tuple[int, int]:
    """Where the rows of the first values after ``marker`` stand: between "values (" and
    ");" (all rows of one values are on its line, joined by commas)."""
    j = text.index("values (", text.index(marker)) + len("values (")
    k = text.index(");", j)
    assert "\n" not in text[j:k]
    return j, k


def _nth_row_after(text: str, marker: str, n: int = 0) -> str:
    j, k = _values_span(text, marker)
    return ROW.findall(text[j:k])[n]


def _with_row(text: str, marker: str, n: int, new: str | None) -> str:
    """The text with row n of the first values after ``marker`` replaced by ``new``, or
    removed (None)."""
    j, k = _values_span(text, marker)
    rows = ROW.findall(text[j:k])
    assert n < len(rows) and ",".join(rows) == text[j:k]
    if new is None:
        del rows[n]
    else:
        rows[n] = new
    return text[:j] + ",".join(rows) + text[k:]


def _group_end(text: str, i: int) -> int:
    """The index just past the closing brace (and its newline) of the group opened at i."""
    depth = 0
    for m in re.finditer(r'"(?:[^"\\]|\\[\s\S])*"|[{}]', text[i:]):
        if m.group(0) == "{":
            depth += 1
        elif m.group(0) == "}":
            depth -= 1
            if depth == 0:
                return i + m.end() + 1
    raise AssertionError("group not closed")


@pytest.mark.parametrize("what, match", [
    ("short_values_row", "values"),
    ("missing_values_row", "values"),
    ("missing_ecsm_row", "waveform rows"),
    ("short_ecsm_row", "times for"),
    ("missing_template", "no lu_table_template"),
    ("other_template_name", "templates"),
    ("template_variables_swapped", "variables"),
    ("missing_capacitance", "rise_capacitance"),
    ("capacitance_not_mean", "not the mean"),
    ("unpaired_table", "without its pair"),
    ("unknown_entry", "unexpected"),
    ("duplicate_timing", "two timing groups"),
    ("no_timing_sense", "no timing_sense"),
    ("not_a_number", "not a list of numbers"),
    ("truncated", r"garbled\.lib:\d+:\d+"),
])
def test_garbled_file_fails_to_read(written, tmp_path, what, match):
    cell = "sg13g2_dfrbp_1"
    p = written[cell]
    text = p.read_text()
    if what == "short_values_row":
        row = _nth_row_after(text, "cell_fall (", 2)
        bad = _garbled(tmp_path, _with_row(text, "cell_fall (", 2, _cut_last_number(row)))
    elif what == "missing_values_row":
        bad = _garbled(tmp_path, _with_row(text, "cell_rise (", 3, None))
    elif what == "missing_ecsm_row":
        bad = _garbled(tmp_path, _with_row(text, "ecsm_waveform_set", 10, None))
    elif what == "short_ecsm_row":
        row = _nth_row_after(text, "ecsm_waveform_set", 10)
        bad = _garbled(tmp_path, _with_row(text, "ecsm_waveform_set", 10, _cut_last_number(row)))
    elif what == "missing_template":
        i = text.index("\nlu_table_template (") + 1
        bad = _garbled(tmp_path, text[:i] + text[_group_end(text, i):])
    elif what == "other_template_name":
        bad = _garble(p, tmp_path, "cell_fall (etwave_delay_7x7)", "cell_fall (etwave_delay_7x6)")
    elif what == "template_variables_swapped":
        bad = _garble(p, tmp_path, "variable_1 : input_net_transition", "variable_1 : total_output_net_capacitance")
    elif what == "missing_capacitance":
        bad = _garble(p, tmp_path, "rise_capacitance", "rise_capacitance_x")
    elif what == "capacitance_not_mean":
        i = text.index("\ncapacitance : ")
        j = text.index(";", i)
        bad = _garbled(tmp_path, text[:i] + "\ncapacitance : " + libwrite.fmt(1.01 * float(text[i + 15:j])) + text[j:])
    elif what == "unpaired_table":
        # the last rise_transition is the Q_N preset arc's, which has no fall tables
        i = text.rindex("rise_transition (")
        bad = tmp_path / "garbled.lib"
        bad.write_text(text[:i] + "fall" + text[i + 4:])
    elif what == "unknown_entry":
        bad = _garble(p, tmp_path, "timing_type : clear;", "timing_type : clear;\n sdf_edges : start_edge;")
    elif what == "duplicate_timing":
        i = text.index("\ntiming () {") + 1
        j = _group_end(text, i)
        bad = _garbled(tmp_path, text[:j] + text[i:j] + text[j:])
    elif what == "no_timing_sense":
        bad = _garble(p, tmp_path, "timing_sense : positive_unate;\n", "")
    elif what == "not_a_number":
        row = _nth_row_after(text, "cell_fall (", 1)
        bad = _garbled(tmp_path, _with_row(text, "cell_fall (", 1, row.replace(",", ",x", 1)))
    elif what == "truncated":
        bad = tmp_path / "garbled.lib"
        bad.write_text(text[: len(text) // 2])
    with pytest.raises(LibWriteError, match=match) as e:
        libwrite.read_cell(bad, cell)
    assert str(bad) in str(e.value)
    if what != "truncated":
        assert cell in str(e.value)


def test_missing_file_and_missing_cell_fail(written, tmp_path):
    with pytest.raises(LibWriteError, match="none.lib"):
        libwrite.read_cell(tmp_path / "none.lib", "sg13g2_dfrbp_1")
    with pytest.raises(LibWriteError, match="sg13g2_dfrbp_2"):
        libwrite.read_cell(written["sg13g2_dfrbp_1"], "sg13g2_dfrbp_2")


def test_swapped_rise_fall_is_visible(written, tmp_path):
    cell = "sg13g2_dfrbpq_2"
    p = written[cell]
    text = p.read_text()
    swapped = (text.replace("cell_rise (", "@R (", 1).replace("cell_fall (", "cell_rise (", 1)
               .replace("@R (", "cell_fall (", 1))
    bad = tmp_path / "swapped.lib"
    bad.write_text(swapped)
    key = ("Q", "CLK", "rising_edge", None)
    back = libwrite.read_cell(bad, cell).arcs[key]
    truth = next(r for r in made_up_results(cell) if r.arc.key == key)
    np.testing.assert_allclose(back.tables["cell_rise"], truth.tables["cell_fall"], rtol=BOUND)
    np.testing.assert_allclose(back.tables["cell_fall"], truth.tables["cell_rise"], rtol=BOUND)
    assert np.all(np.abs(back.tables["cell_rise"] / truth.tables["cell_rise"] - 1) > 0.1)


def test_wrong_sense_is_visible(written, tmp_path):
    cell = "sg13g2_dfrbp_1"
    bad = _garble(written[cell], tmp_path, "timing_sense : positive_unate;", "timing_sense : negative_unate;")
    arcs = libwrite.read_cell(bad, cell).arcs
    assert arcs[("Q", "RESET_B", "clear", None)].arc.timing_sense == "negative_unate"
    good = libwrite.read_cell(written[cell], cell).arcs
    assert good[("Q", "RESET_B", "clear", None)].arc.timing_sense == "positive_unate"


# ---------------------------------------------------------------- OpenSTA

@pytest.mark.parametrize("cell", CELLS)
def test_opensta_reads_with_no_warning(written, cell, tmp_path):
    v = tools.sta_read_check([written[cell]], workdir=tmp_path)
    assert v.ok, v.problems
    assert re.search(rf"ETWAVE_LIB 1 .*{cell}", v.output)


def test_opensta_warns_on_a_short_row(written, tmp_path):
    # the same check fails on a written file garbled by one short row
    p = written["sg13g2_dfrbp_1"]
    row = _nth_row_after(p.read_text(), "cell_fall (", 2)
    bad = _garbled(tmp_path, _with_row(p.read_text(), "cell_fall (", 2, _cut_last_number(row)))
    v = tools.sta_read_check([bad], workdir=tmp_path)
    assert not v.ok


def _bilinear(i1, i2, t, x, y):
    i = int(np.searchsorted(i1, x)) - 1
    j = int(np.searchsorted(i2, y)) - 1
    assert 0 <= i < len(i1) - 1 and 0 <= j < len(i2) - 1
    tx = (x - i1[i]) / (i1[i + 1] - i1[i])
    ty = (y - i2[j]) / (i2[j + 1] - i2[j])
    assert 0 < tx < 1 and 0 < ty < 1, "point must be off the grid"
    lo = t[i, j] + (t[i, j + 1] - t[i, j]) * ty
    hi = t[i + 1, j] + (t[i + 1, j + 1] - t[i + 1, j]) * ty
    return lo + (hi - lo) * tx


def _sta_clk_to_q(lib, cell, slew, load, workdir):
    """OpenSTA's CLK->Q (arrival, slew) in ns of the flop, by edge of Q, at CLK slew
    ``slew`` and load ``load`` on Q and Q_N (etwave.stapaths on this one flop)."""
    spec = stapaths.FlopSpec(cell, clock="CLK", clock_edge="rise", data="D", clear="RESET_B",
                             clear_level=0, outputs=(("Q", False), ("Q_N", True)))
    og = {cell: stapaths.OffGrid(slews=(("CLK", slew), ("D", 0.05), ("RESET_B", 0.05)),
                                 loads=(("Q", load), ("Q_N", load)))}
    vals = stapaths.run_sta([lib], [spec], workdir, off_grid=og)
    return {e: vals[(spec.instance, "Q", "CLK", e)] for e in ("rise", "fall")}


@pytest.mark.parametrize("slew, load", [(0.5, 0.07), (2.0, 0.2), (0.05, 0.2), (2.0, 0.005)])
def test_opensta_same_delays_without_table_indices(shipped, written, tmp_path, slew, load):
    # off the grid in both axes; (2.0, 0.2) in the last interval of both, the others in one
    cell = "sg13g2_dfrbp_1"
    with_idx = write(shipped, cell, tmp_path / "with_indices.lib", write_indices=True)
    assert with_idx.read_text().count("index_2") > 1
    a = _sta_clk_to_q(written[cell], cell, slew, load, tmp_path / "a")
    b = _sta_clk_to_q(with_idx, cell, slew, load, tmp_path / "b")
    back = libwrite.read_cell(written[cell], cell).arcs[("Q", "CLK", "rising_edge", None)]
    t = back.tables
    corners = [t["cell_rise"][i, j] for i in (0, -1) for j in (0, -1)]
    assert len(set(corners)) == 4
    for e, (cq, tq) in (("rise", ("cell_rise", "rise_transition")), ("fall", ("cell_fall", "fall_transition"))):
        assert a[e] == b[e]
        assert a[e][0] == pytest.approx(_bilinear(I1, I2, t[cq], slew, load), abs=2e-6)
        assert a[e][1] == pytest.approx(_bilinear(I1, I2, t[tq], slew, load), abs=2e-6)


# ---------------------------------------------------------------- Yosys

@pytest.mark.parametrize("cell", CELLS)
def test_yosys_imports_one_cell(written, cell, tmp_path):
    v = tools.yosys_import_check(written[cell], cell, workdir=tmp_path)
    assert v.ok, v.problems
    assert v.imported_cells == [cell]


def test_yosys_import_wrong_name_fails(written, tmp_path):
    v = tools.yosys_import_check(written["sg13g2_dfrbp_1"], "sg13g2_dfrbpq_2", workdir=tmp_path)
    assert not v.ok


def test_yosys_import_two_cells_fails(written, tmp_path):
    text = written["sg13g2_dfrbpq_2"].read_text()
    i = text.index("\ncell (sg13g2_dfrbpq_2)")
    cell_text = text[i:text.rindex("}")]
    two = tmp_path / "two.lib"
    two.write_text(text[:text.rindex("}")] + cell_text.replace("sg13g2_dfrbpq_2", "sg13g2_dfrbpq_9", 1) + "}\n")
    v = tools.yosys_import_check(two, "sg13g2_dfrbpq_2", workdir=tmp_path)
    assert not v.ok
    assert any("imported 2 cells" in p for p in v.problems), v.problems


@pytest.mark.parametrize("content", ["", "junk (x) { }\n", "this is no liberty\n"])
def test_yosys_import_junk_fails(tmp_path, content):
    p = tmp_path / "junk.lib"
    p.write_text(content)
    v = tools.yosys_import_check(p, "sg13g2_dfrbp_1", workdir=tmp_path)
    assert not v.ok
    assert v.imported_cells == []


def test_yosys_import_missing_file_fails(tmp_path):
    assert not tools.yosys_import_check(tmp_path / "none.lib", "sg13g2_dfrbp_1").ok


def test_yosys_maps_with_every_written_file(written, tmp_path):
    v = tools.yosys_map_check(list(written.values()), workdir=tmp_path)
    assert v.ok, v.problems
    assert sum(v.mapped_cells.values()) == 3
    assert set(v.mapped_cells) <= set(CELLS)
    assert sorted(v.imported_cells) == sorted(CELLS)


@pytest.mark.parametrize("order", [("sg13g2_dfrbp_1", "sg13g2_dfrbpq_2"), ("sg13g2_dfrbpq_2", "sg13g2_dfrbp_1")])
def test_yosys_reads_every_liberty_given(written, tmp_path, order):
    # both files are read whichever comes first: dfflibmap takes the smaller-area match
    # (sg13g2_dfrbpq_2, 50.80 um^2 in the LEF, against 52.62 for sg13g2_dfrbp_1)
    v = tools.yosys_map_check([written[c] for c in order], expect={"sg13g2_dfrbpq_2": 3}, workdir=tmp_path)
    assert v.ok, v.problems
    v1 = tools.yosys_map_check([written["sg13g2_dfrbp_1"]], expect={"sg13g2_dfrbp_1": 3}, workdir=tmp_path)
    assert v1.ok, v1.problems


def test_yosys_map_expect_mismatch_fails(written, tmp_path):
    v = tools.yosys_map_check([written["sg13g2_dfrbp_1"]], expect={"sg13g2_dfrbp_1": 2}, workdir=tmp_path)
    assert not v.ok


@pytest.mark.parametrize("cell", ["sg13g2_sdfbbp_1", "sg13g2_sdfrbpq_1"])
def test_yosys_map_without_a_plain_reset_flop_fails(written, tmp_path, cell):
    # sg13g2_sdfbbp_1 is dont_use (as in the kit), sg13g2_sdfrbpq_1's next_state is a mux
    v = tools.yosys_map_check([written[cell]], workdir=tmp_path)
    assert not v.ok


def test_yosys_map_missing_or_junk_file_fails(written, tmp_path):
    v = tools.yosys_map_check([written["sg13g2_dfrbp_1"], tmp_path / "none.lib"], workdir=tmp_path)
    assert not v.ok
    junk = tmp_path / "junk.lib"
    junk.write_text("junk (x) { }\n")
    v = tools.yosys_map_check([junk], workdir=tmp_path)
    assert not v.ok


def test_yosys_map_hang_guard_fails(written, tmp_path):
    v = tools.yosys_map_check([written["sg13g2_dfrbp_1"]], timeout_s=1e-4, workdir=tmp_path)
    assert not v.ok
    assert any("hang guard" in p for p in v.problems), v.problems


@pytest.mark.parametrize("flops", [0, -1, True, 2.0])
def test_yosys_map_bad_flop_count_raises(flops):
    with pytest.raises(ValueError):
        tools.async_reset_chain_v(flops)


def test_chain_design_has_the_flops():
    v = tools.async_reset_chain_v(3)
    assert v.count("always @(posedge clk or negedge rst_n)") == 3
    assert v.count("<= 1'b0;") == 3


# ---------------------------------------------------------------- latches and the clock gate
LEVEL = ("sg13g2_dlhq_1", "sg13g2_dllrq_1", "sg13g2_slgcp_1")


def level_results(shipped, cell):
    """Made-up tables (as made_up_results) on the arcs derived from the cell's logic."""
    from etwave import derive, logic
    arcs = [a for a in derive.derive(logic.cell_logic(shipped, cell)) if a.is_delay]
    n1, n2 = len(I1), len(I2)
    base = 0.0731 * np.exp(0.37 * np.arange(n1)[:, None] + 0.05 * np.arange(n2)[None, :])
    x = np.array(FR9)
    res = []
    for a_i, arc in enumerate(arcs):
        r = ArcResult(arc=arc, index_1=list(I1), index_2=list(I2))
        for e in arc.out_edges:
            t = 4 * a_i + (0 if e == "rise" else 2)
            delay = base * 1.025 ** t * (1.0 if e == "rise" else 1.3)
            tran = 0.62 * delay * 1.025
            r.tables[EDGE_TABLES[e][0]] = delay
            r.tables[EDGE_TABLES[e][1]] = tran
            r.ecsm[e] = delay[:, :, None] + (x[None, None, :] - 0.5) * tran[:, :, None] / 0.6
            r.ecsm_fractions[e] = tuple(FR9) if e == "rise" else tuple(1 - f for f in FR9)
        res.append(r)
    return res


@pytest.fixture(scope="module")
def level_written(shipped, tmp_path_factory):
    d = tmp_path_factory.mktemp("level")
    return {c: write(shipped, c, d / f"{c}__{CORNER.name}.lib", results=level_results(shipped, c)) for c in LEVEL}


@pytest.mark.parametrize("cell", LEVEL)
def test_level_cell_logic_read_back_equals_shipped(shipped, level_written, cell):
    """The written latch and clock gate keep their logic: the typed model etwave reads from
    the written file equals the one from the shipped file (pins with function,
    state_function, internal_node and clock-gating roles; latch or statetable), and so
    does the derivation."""
    from etwave import derive, logic
    lib = parse_file(level_written[cell])
    w, s = logic.cell_logic(lib, cell), logic.cell_logic(shipped, cell)
    assert (w.pins, w.ff, w.latch, w.statetable) == (s.pins, s.ff, s.latch, s.statetable)
    assert [a for a in derive.derive(w)] == [a for a in derive.derive(s)]
    c, sc = lib.cell(cell), shipped.cell(cell)
    for a in libwrite.CELL_ATTRS:
        assert c.get(a) == sc.get(a), a
    for kind in ("latch", "statetable"):
        assert c.find(kind) == sc.find(kind)


@pytest.mark.parametrize("cell", LEVEL)
def test_level_cell_read_back_within_the_bound(shipped, level_written, cell):
    res = level_results(shipped, cell)
    back = libwrite.read_cell(level_written[cell], cell)
    assert set(back.arcs) == {r.arc.key for r in res}
    for r in res:
        b = back.arcs[r.arc.key]
        assert (b.arc.timing_type, b.arc.timing_sense) == (r.arc.timing_type, r.arc.timing_sense)
        for q, t in r.tables.items():
            assert np.max(np.abs(b.tables[q] / t - 1)) <= BOUND, (r.arc.label, q)
        # every arc of Q and GCLK carries its waveforms
        assert set(b.ecsm) == set(r.arc.out_edges)


@pytest.mark.parametrize("cell", LEVEL)
def test_level_cell_opensta_reads_with_no_warning(level_written, cell, tmp_path):
    v = tools.sta_read_check([level_written[cell]], workdir=tmp_path)
    assert v.ok, v.problems


def test_clock_gate_arc_written_with_its_type(level_written):
    text = level_written["sg13g2_slgcp_1"].read_text()
    assert re.search(r'clock_gating_integrated_cell : "?latch_posedge_precontrol"?;', text)
    assert text.count("timing_type : combinational") == 1
    assert "state_function" in text and "internal_node" in text


# ---------------------------------------------------------------- capacitance ranges
def _with_ranges(shipped, cell, lo=0.93, hi=1.37):
    caps = made_up_pincaps(shipped, cell)
    return {p: dataclasses.replace(c, rise_range=(c.rise * lo, c.rise * hi), fall_range=(c.fall * lo, c.fall * hi))
            for p, c in caps.items()}


def test_capacitance_ranges_written_and_read_back(shipped, tmp_path):
    cell = "sg13g2_dfrbp_1"
    caps = _with_ranges(shipped, cell)
    path = libwrite.write_cell_liberty(shipped, CORNER, cell, made_up_results(cell), caps, tmp_path / "r.lib")
    text = path.read_text()
    assert text.count("rise_capacitance_range (") == text.count("fall_capacitance_range (") == len(caps)
    back = libwrite.read_cell(path, cell)
    for p, c in caps.items():
        for edge in ("rise_range", "fall_range"):
            got, want = getattr(back.pincaps[p], edge), getattr(c, edge)
            assert all(abs(g / w - 1) <= BOUND for g, w in zip(got, want)), (p, edge)
    v = tools.sta_read_check([path], workdir=tmp_path / "sta")
    assert v.ok, v.problems


@pytest.mark.parametrize("lo, hi, why", [
    (1.01, 1.37, "min above the value"), (0.93, 0.99, "max below the value"),
    (float("nan"), 1.37, "not finite"), (-0.5, 1.37, "not positive")])
def test_capacitance_range_not_holding_the_value_is_refused(shipped, tmp_path, lo, hi, why):
    cell = "sg13g2_dfrbp_1"
    caps = _with_ranges(shipped, cell)
    p0 = sorted(caps)[0]
    c = caps[p0]
    caps[p0] = dataclasses.replace(c, rise_range=(c.rise * lo, c.rise * hi))
    with pytest.raises(LibWriteError, match="rise_capacitance_range"):
        libwrite.write_cell_liberty(shipped, CORNER, cell, made_up_results(cell), caps, tmp_path / "bad.lib")
    assert not (tmp_path / "bad.lib").exists(), why


def test_capacitance_range_garbled_fails_to_read(shipped, tmp_path):
    cell = "sg13g2_dfrbp_1"
    path = libwrite.write_cell_liberty(shipped, CORNER, cell, made_up_results(cell), _with_ranges(shipped, cell),
                                       tmp_path / "r.lib")
    text = path.read_text()
    m = re.search(r"rise_capacitance_range \(([^,]+), ([^)]+)\)", text)
    bad = tmp_path / "g.lib"
    bad.write_text(text.replace(m.group(0), f"rise_capacitance_range ({m.group(2)}, {m.group(1)})", 1))
    with pytest.raises(LibWriteError, match="rise_capacitance_range is not two numbers"):
        libwrite.read_cell(bad, cell)

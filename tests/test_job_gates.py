"""The gates of the main job (etwave.job's gate_* functions), its grid helpers (our_grid,
unseen_points, kit_axes, shipped_timing), what the simulated edges say about an arc
(observed_sense, observed_type), the flop descriptions it derives (pin_states, flop_spec),
and the report (etwave.report.worst and write_report), on made-up inputs.

Each gate has a case just past its limit for each side and each term of the verdict (the
relative 5 % and the absolute 2 ps term of the unseen-point limit, the same for the ECSM
playback and the pin-capacitance inverter check; the 10 % extracted and 25 % plain
kit-median limits, model above and below the reference; no bound is widened), a case just
inside that passes,
cases in which a single cell, arc, quantity, point, crossing, pin or file fails while the
rest pass, unequal inputs in both orders wherever a worst value is judged or reported, and
inputs removed or garbled (missing key, NaN, wrong shape, empty) that must not pass
(etwave specification, section "CI must run this check on every landing").

No simulation is run, no kit file is read and no tool is started.  Two made-up flops
(madeup_dfr_a, madeup_dfr_b, no kit's cells) have tables made from exactly bilinear
functions of (slew, load), so that a bilinear lookup off the grid gives the function's
value; the "shipped" Liberty they are compared with is written here from the same
functions on a made-up kit grid; the tool functions of etwave.tools are replaced by
stand-ins whose verdicts are given.  The judging functions of etwave.gates and
etwave.pincap have their own tests (tests/test_gates.py, tests/test_pincap.py); the tools'
parsers and etwave.job.run end to end are not tested here.
"""
from __future__ import annotations

import dataclasses
import itertools
import json
import math
from dataclasses import asdict
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from etwave import derive, gates, job, libwrite, logic, playback, tools
from etwave.arcs import EDGE_TABLES, Arc, ArcResult
from etwave.gates import GateResult
from etwave.liberty import parse, parse_file
from etwave.pincap import InverterRow
from etwave.report import worst, write_report

CASES = Path(__file__).parent / "cases"
PS = 1e-12
REL_PAST, REL_INSIDE = 0.0502, 0.049       # relative error, against the 5 % term
ABS_PAST, ABS_INSIDE = 2.05, 1.95          # ps, against the 2 ps term
SIDES = [+1, -1]
SIDE_IDS = ["high", "low"]
KINDS = ["extracted", "plain"]


def _does_not_pass(call) -> bool:
    """True when the gate cannot decide on garbled or missing input: it returns a result that
    names a problem (could not run: the job exits 2), or raises one of the errors the job maps
    to could-not-run with a message.  Any other exception is a crash, not the expected outcome:
    it propagates and fails the test."""
    try:
        g = call()
    except job.COULD_NOT_RUN as e:
        return bool(str(e))
    return not g.ok and bool(g.problems)


def _fig(g, subject):
    hits = [f for f in g.figures if f.subject == subject]
    assert len(hits) == 1, f"{len(hits)} figures named {subject!r} in {[f.subject for f in g.figures]}"
    return hits[0]


def _failing(g):
    return sorted(f.subject for f in g.figures if not f.ok)


# =====================================================================================
# the made-up cells, arcs, grids and tables
# =====================================================================================

A, B = "madeup_dfr_a", "madeup_dfr_b"
CELLS = (A, B)


def _arc(cell, pin, rel, ttype, sense, edges, when=None):
    return Arc(cell=cell, pin=pin, related_pin=rel, timing_type=ttype, timing_sense=sense, when=when,
               out_edges=edges)


ARCS = {
    A: [_arc(A, "Q", "CLK", "rising_edge", "non_unate", ("rise", "fall")),
        _arc(A, "Q", "RESET_B", "clear", "positive_unate", ("fall",)),
        _arc(A, "Q_N", "CLK", "rising_edge", "non_unate", ("rise", "fall")),
        _arc(A, "Q_N", "RESET_B", "preset", "negative_unate", ("rise",))],
    B: [_arc(B, "Q", "CLK", "rising_edge", "non_unate", ("rise", "fall")),
        _arc(B, "Q", "CLK", "rising_edge", "non_unate", ("rise", "fall"), when="!SE"),
        _arc(B, "Q", "RESET_B", "clear", "positive_unate", ("fall",)),
        _arc(B, "Q", "CLK", "rising_edge", "non_unate", ("rise", "fall"), when="SE")],
}
ALL_ARCS = [a for c in CELLS for a in ARCS[c]]
KIT_LACKS = {(B, ("Q", "CLK", "rising_edge", "!SE"))}      # the shipped library has no such group
# the kit's grid per cell (slew ns, load pF) and ours: the first load interval [a, b] split
# in three geometrically, two more loads a*r and a*r*r with r = (b/a)**(1/3), rounded to
# 0.1 fF (etwave.job.our_grid), worked out here, not by the code under test: A: r = 20**(1/3) = 2.714, 2.714 and
# 7.368 fF; B: r = 30**(1/3) = 3.107, 3.107 and 9.655 fF
KIT = {A: ([0.02, 0.1, 0.5, 2.0], [0.001, 0.02, 0.08, 0.3]),
       B: ([0.03, 0.15, 0.6, 1.5], [0.001, 0.03, 0.12, 0.6])}
OURS = {A: (KIT[A][0], [0.001, 0.0027, 0.0074, 0.02, 0.08, 0.3]),
        B: (KIT[B][0], [0.001, 0.0031, 0.0097, 0.03, 0.12, 0.6])}
KIT_J = {c: [OURS[c][1].index(x) for x in KIT[c][1]] for c in CELLS}     # kit loads among ours
EXTRA_J = {c: [j for j in range(len(OURS[c][1])) if j not in KIT_J[c]] for c in CELLS}   # our extra loads
# a + b*slew + c*load + d*slew*load (ns); rise and fall differ by far more than 5 %
COEF = {
    "cell_rise": (0.30, 0.25, 2.0, 0.4),
    "rise_transition": (0.012, 0.05, 1.5, 0.2),
    "cell_fall": (0.52, 0.35, 2.9, 1.3),
    "fall_transition": (0.008, 0.06, 2.6, 0.1),
}


def quantities(arc):
    return [q for e in arc.out_edges for q in EDGE_TABLES[e]]


def arc_no(cell, key):
    return next(n for n, a in enumerate(ALL_ARCS) if a.cell == cell and a.key == key)


def f_ns(cell, key, q, s, c):
    """The made-up true value (ns) of quantity q of an arc at slew s (ns), load c (pF)."""
    n = arc_no(cell, key)
    a, b, cc, d = COEF[q]
    m = 1.0 + 0.07 * n
    return m * (a + b * s + cc * c) + d * (1.0 + 0.3 * n) * s * c


def subject(kind, arc, q):
    return f"{kind} {arc.label} {q}"


def arc_of(cell, k):
    return ARCS[cell][k]


def written(tu=1e-9, err=None, extra=None):
    """The written cells as read back (etwave.libwrite.CellLiberty), tables in library units
    of time unit tu.  err(cell, key, q): the relative error (scalar or a kit-grid-shaped
    array) put on the kit's grid points, or None; extra='nan' puts NaN in our extra load
    columns (which the kit-median gate must not read)."""
    out = {}
    for cell in CELLS:
        i1, i2 = OURS[cell]
        cl = libwrite.CellLiberty(path=Path(f"{cell}.lib"), library=f"made_up_{cell}", cell=cell,
                                  time_unit_s=tu, cap_unit_f=1e-12, vdd=1.2, template="made_up",
                                  index_1=list(i1), index_2=list(i2))
        for a in ARCS[cell]:
            tables = {}
            for q in quantities(a):
                t = np.array([[f_ns(cell, a.key, q, s, c) * 1e-9 / tu for c in i2] for s in i1])
                e = None if err is None else err(cell, a.key, q)
                if e is not None:
                    e = np.broadcast_to(np.asarray(e, dtype=float), (len(i1), len(KIT_J[cell])))
                    t[:, KIT_J[cell]] *= 1.0 + e
                if extra == "nan":
                    t[:, EXTRA_J[cell]] = math.nan
                tables[q] = t
            cl.arcs[a.key] = ArcResult(arc=a, index_1=list(i1), index_2=list(i2), tables=tables)
        out[cell] = cl
    return out


def _row_text(values):
    return ", ".join(repr(float(v)) for v in values)


def _table_text(q, i1, i2, vals, garble=False):
    rows = [_row_text(r) for r in vals]
    if garble:
        rows[1] = rows[1].replace(",", ", x0.3,", 1)
    body = ", \\\n".join(f'"{r}"' for r in rows)
    return (f'        {q} (made_up_{len(i1)}x{len(i2)}) {{\n'
            f'          index_1 ("{_row_text(i1)}");\n          index_2 ("{_row_text(i2)}");\n'
            f'          values ({body});\n        }}\n')


def shipped_text(skip=(), axes=None, dup=False, garble=None, zero=None):
    """A made-up 'shipped' library: every arc of ARCS except KIT_LACKS, tables on KIT from
    f_ns (no kit's value), and a setup constraint on D on other axes (which shipped_timing
    and kit_axes must pass over).  skip: {(cell, key, q)} tables left out; axes:
    {(cell, key, q): (i1, i2)} tables on other axes; dup: a second CLK->Q group in cell A;
    garble: (cell, key, q) whose values hold a word; zero: (cell, key, q) with a 0 value."""
    axes = axes or {}
    out = ["library (etwave_madeup_shipped) {", '  time_unit : "1ns";', "  capacitive_load_unit (1, pf);"]
    for cell in CELLS:
        out.append(f"  cell ({cell}) {{")
        for pin in ("Q", "Q_N"):
            arcs = [a for a in ARCS[cell] if a.pin == pin and (cell, a.key) not in KIT_LACKS]
            if not arcs:
                continue
            out.append(f"    pin ({pin}) {{\n      direction : output;")
            if dup and cell == A and pin == "Q":
                arcs = arcs + [arcs[0]]
            for a in arcs:
                out.append(f'      timing () {{\n        related_pin : "{a.related_pin}";\n'
                           f"        timing_sense : {a.timing_sense};\n        timing_type : {a.timing_type};")
                if a.when:
                    out.append(f'        when : "{a.when}";')
                for q in quantities(a):
                    if (cell, a.key, q) in skip:
                        continue
                    i1, i2 = axes.get((cell, a.key, q), KIT[cell])
                    vals = np.array([[f_ns(cell, a.key, q, s, c) for c in i2] for s in i1])
                    if zero == (cell, a.key, q):
                        vals[1, 2] = 0.0
                    out.append(_table_text(q, i1, i2, vals, garble == (cell, a.key, q)))
                out.append("      }")
            out.append("    }")
        out.append('    pin (D) {\n      direction : input;\n      timing () {\n        related_pin : "CLK";\n'
                   "        timing_type : setup_rising;\n"
                   + _table_text("rise_constraint", [0.01, 0.2, 1.0], [0.01, 0.3, 0.9],
                                 np.full((3, 3), 0.05)) + "      }\n    }")
        out.append("  }")
    out.append("}")
    return "\n".join(out) + "\n"


def shipped(**kw):
    return parse(shipped_text(**kw), "made-up shipped library")


def test_made_up_inputs_are_what_they_claim():
    for cell in CELLS:
        assert job.our_grid(*KIT[cell]) == (list(OURS[cell][0]), list(OURS[cell][1]))
        assert EXTRA_J[cell] == [1, 2]
        for a in ARCS[cell]:
            for q in quantities(a):       # all corners of every table differ
                t = written()[cell].arcs[a.key].tables[q]
                assert len({t[0, 0], t[0, -1], t[-1, 0], t[-1, -1]}) == 4
    # no two arcs or quantities have the same table, rise and fall differ by over 10 %
    tabs = [t for cl in written().values() for r in cl.arcs.values() for t in r.tables.values()]
    assert len({t.tobytes() for t in tabs}) == len(tabs)
    for cell in CELLS:
        for s in KIT[cell][0]:
            for c in KIT[cell][1]:
                key = ARCS[cell][0].key
                assert abs(f_ns(cell, key, "cell_rise", s, c) / f_ns(cell, key, "cell_fall", s, c) - 1) > 0.1
    # the shipped text parses, and a table read back is the function on the kit grid
    lib = shipped()
    t = lib.cell(B).find("pin", "Q")[0].find("timing")[0].find("cell_fall")[0]
    i1, i2, v = libwrite.read_table(t)
    assert (i1, i2) == KIT[B]
    assert v[3, 2] == f_ns(B, ARCS[B][0].key, "cell_fall", i1[3], i2[2])


# =====================================================================================
# grid helpers: our_grid, unseen_points, shipped_timing, kit_axes
# =====================================================================================

def _split_by_hand(a, b):
    """The two loads that split [a, b] in three geometrically, rounded to 0.1 fF (4 decimals of pF)."""
    r = (b / a) ** (1 / 3)
    return [round(a * r, 4), round(a * r * r, 4)]


def test_our_grid_splits_in_three():
    assert job.REFINE_SPLIT == 3


@pytest.mark.parametrize("cell", CELLS)
def test_our_grid_keeps_the_kit_points_and_adds_two_in_the_first_interval(cell):
    ki1, ki2 = KIT[cell]
    i1, i2 = job.our_grid(ki1, ki2)
    assert i1 == list(ki1)
    assert set(ki2) <= set(i2) and len(i2) == len(ki2) + 2 and i2 == sorted(set(i2))
    extra = sorted(set(i2) - set(ki2))
    a, b = ki2[0], ki2[1]
    assert all(a < x < b for x in extra)
    assert extra == _split_by_hand(a, b) == [OURS[cell][1][j] for j in EXTRA_J[cell]]
    # geometric: each of the three parts spans about a third of log(b/a) (the rounding to
    # 0.1 fF moves a point by at most 0.05 fF)
    for k, x in enumerate(extra, start=1):
        assert abs(x - a * (b / a) ** (k / 3)) <= 0.5e-4 + 1e-12


@pytest.mark.parametrize("i2,want", [
    ([0.001, 0.0013, 0.01], [0.001, 0.0011, 0.0012, 0.0013, 0.01]),   # 0.3 fF wide: 0.1 fF steps
    ([0.001, 0.0014, 0.01], [0.001, 0.0011, 0.0013, 0.0014, 0.01]),
    ([0.002, 0.5], [0.002, 0.0126, 0.0794, 0.5]),                      # a two-point load axis
], ids=["0.3fF-wide", "0.4fF-wide", "two-points"])
def test_our_grid_extra_loads_strictly_inside_for_narrow_and_wide_first_intervals(i2, want):
    i1, got = job.our_grid([0.1, 0.2], i2)
    assert got == want
    assert got[1:3] == _split_by_hand(i2[0], i2[1])


@pytest.mark.parametrize("i2", [[0.001, 0.00105, 0.01],   # both round onto the first load
                                [0.001, 0.0011, 0.01],    # one onto the first load, one onto the second
                                [0.001, 0.0012, 0.01],    # both round to 0.0011: not distinct
                                [0.02, 0.001, 0.3],       # a decreasing first interval
                                [0.001, 0.001, 0.3],      # a repeated load point
                                [0.0, 0.02, 0.3],         # a zero first load
                                [-0.001, 0.02, 0.3]],     # a negative first load
                         ids=["rounds-onto-the-first", "rounds-onto-both-ends", "rounds-together",
                              "decreasing", "repeated", "zero", "negative"])
def test_our_grid_refuses_a_first_interval_it_cannot_refine(i2):
    with pytest.raises(job.JobError, match="first load interval"):
        job.our_grid([0.1, 0.2], i2)


@pytest.mark.parametrize("i1,i2", [([0.1, 0.2], []), ([0.1, 0.2], [0.001]), ([0.1], [0.001, 0.02]),
                                   ([], [0.001, 0.02])],
                         ids=["empty-load", "one-load", "one-slew", "empty-slew"])
def test_our_grid_refuses_a_short_axis(i1, i2):
    with pytest.raises(job.JobError, match="fewer than two points"):
        job.our_grid(i1, i2)


def _cell_of(axis, x):
    """Index i of the open interval (axis[i], axis[i+1]) holding x; None if x is on no open
    interval (on a grid line or outside)."""
    for i in range(len(axis) - 1):
        if axis[i] < x < axis[i + 1]:
            return i
    return None


@pytest.mark.parametrize("cell", CELLS)
def test_unseen_points_one_strictly_inside_every_grid_cell(cell):
    i1, i2 = OURS[cell]
    pts = job.unseen_points(i1, i2)
    assert len(pts) == (len(i1) - 1) * (len(i2) - 1)
    cells = [(_cell_of(i1, s), _cell_of(i2, c)) for s, c in pts]
    assert None not in itertools.chain.from_iterable(cells), f"a point on a grid line: {pts}"
    # row-major by grid cell, each cell once: the last interval of each axis is covered
    assert cells == [(i, j) for i in range(len(i1) - 1) for j in range(len(i2) - 1)]
    for s, c in pts:
        assert s not in i1 and c not in i2
        i, j = _cell_of(i1, s), _cell_of(i2, c)
        for x, lo, hi in ((s, i1[i], i1[i + 1]), (c, i2[j], i2[j + 1])):
            w = hi - lo
            assert lo + (job.UNSEEN_MARGIN - 1e-6) * w <= x <= hi - (job.UNSEEN_MARGIN - 1e-6) * w


def test_unseen_points_fixed_for_a_fixed_seed_and_different_for_another():
    i1, i2 = OURS[A]
    p = job.unseen_points(i1, i2)
    assert p == job.unseen_points(list(i1), list(i2)) == job.unseen_points(i1, i2, seed=job.UNSEEN_SEED)
    other = job.unseen_points(i1, i2, seed=job.UNSEEN_SEED + 1)
    assert len(other) == len(p)
    assert all(a != b for a, b in zip(p, other))      # every point moves with the seed
    # the other seed's points still keep the rules
    assert [(_cell_of(i1, s), _cell_of(i2, c)) for s, c in other] == \
        [(i, j) for i in range(len(i1) - 1) for j in range(len(i2) - 1)]


@pytest.mark.parametrize("how", ["one-point slew axis", "empty load axis", "decreasing slew axis"])
def test_unseen_points_on_a_garbled_grid_never_pass_the_gate(how):
    # a grid with an interval missing or reversed: no point set that the unseen-point gate
    # judges as passing may come out of it (unseen_points may refuse, or the gate must)
    i1, i2 = list(OURS[A][0]), list(OURS[A][1])
    if how == "one-point slew axis":
        i1 = i1[:1]
    elif how == "empty load axis":
        i2 = []
    else:
        i1 = i1[::-1]

    def run():
        pts = job.unseen_points(i1, i2)
        w = written()
        w[A].index_1, w[A].index_2 = i1, i2
        direct = {(A, a.key): [{q: 1.0 for q in quantities(a)} for _ in pts] for a in ARCS[A]}
        return job.gate_unseen("plain", {A: w[A]}, direct, {A: pts})
    assert _does_not_pass(run)


def test_shipped_timing_keys_are_the_delay_groups():
    lib = shipped()
    for cell in CELLS:
        t = job.shipped_timing(lib, cell)
        assert set(t) == {a.key for a in ARCS[cell] if (cell, a.key) not in KIT_LACKS}


def test_shipped_timing_refuses_two_groups_of_one_key():
    with pytest.raises(job.JobError, match="two timing groups"):
        job.shipped_timing(shipped(dup=True), A)


@pytest.mark.parametrize("cell", CELLS)
def test_kit_axes_are_the_delay_tables_axes(cell):
    # the setup table's other axes are passed over
    assert job.kit_axes(shipped(), cell) == KIT[cell]


def test_kit_axes_refuse_a_table_on_other_axes():
    key = ARCS[B][2].key
    bad = {(B, key, "fall_transition"): (KIT[B][0], KIT[B][1][:-1] + [0.7])}
    assert job.kit_axes(shipped(axes=bad), A) == KIT[A]
    with pytest.raises(job.JobError, match="other axes"):
        job.kit_axes(shipped(axes=bad), B)


def test_kit_axes_refuse_a_cell_without_delay_tables():
    every = {(c, a.key, q) for c in CELLS for a in ARCS[c] for q in quantities(a)}
    with pytest.raises(job.JobError, match="no delay table"):
        job.kit_axes(shipped(skip=every), A)


# =====================================================================================
# kit median
# =====================================================================================

KIT_GRIDS = {c: KIT[c] for c in CELLS}
JUDGED = [(c, a, q) for c in CELLS for a in ARCS[c] if (c, a.key) not in KIT_LACKS for q in quantities(a)]


def _mixed(mag, cell):
    """A kit-grid-shaped pattern of errors of magnitude mag with both signs."""
    n1, n2 = len(KIT[cell][0]), len(KIT[cell][1])
    sign = np.where((np.arange(n1 * n2).reshape(n1, n2) * 7) % 3 == 0, -1.0, 1.0)
    return mag * sign


def kit_median(kind, err, lib=None, grids=None, w=None):
    nj = []
    w = w if w is not None else written(err=err, extra="nan")
    g = job.gate_kit_median(kind, w, lib if lib is not None else shipped(), grids or KIT_GRIDS, nj)
    return g, nj


@pytest.mark.parametrize("kind", KINDS)
@pytest.mark.parametrize("side", SIDES, ids=SIDE_IDS)
@pytest.mark.parametrize("past", [True, False], ids=["past", "inside"])
def test_kit_median_every_table(kind, side, past):
    limit = gates.KIT_MEDIAN_LIMIT[kind]
    e = limit + 0.002 if past else limit - 0.002
    g, nj = kit_median(kind, lambda c, k, q: side * e)
    assert not g.problems
    assert sorted(f.subject for f in g.figures) == sorted(subject(kind, a, q) for _, a, q in JUDGED)
    assert _failing(g) == (sorted(f.subject for f in g.figures) if past else [])
    assert g.ok is (not past)
    for f in g.figures:
        assert f.value == pytest.approx(e, rel=1e-9) and f.limit == limit
    assert len(nj) == 1


# ---- listed misses: a listed cell is left out while it misses, and the gate fails once it passes


def listed(monkeypatch, kind, err, cells=(A,)):
    monkeypatch.setattr(job, "LISTED_MISSES", {(kind, c): "kit median" for c in cells})
    w = written(err=err, extra="nan")
    res = {"not_judged": [], "listed_misses": []}
    g, out = job.gate_listed_misses(kind, {c: w[c] for c in cells}, shipped(), KIT_GRIDS, res)
    return g, out, res


@pytest.mark.parametrize("kind", KINDS)
@pytest.mark.parametrize("side", SIDES, ids=SIDE_IDS)
@pytest.mark.parametrize("past", [True, False], ids=["still misses", "passes now"])
def test_listed_miss_left_out_only_while_it_misses(monkeypatch, kind, side, past):
    limit = gates.KIT_MEDIAN_LIMIT[kind]
    e = limit + 0.002 if past else limit - 0.002
    g, out, res = listed(monkeypatch, kind, lambda c, k, q: side * e)
    assert out == ([A] if past else [])
    (f,) = g.figures
    assert f.subject == f"{kind} {A} still misses as listed, left out of the written library"
    assert f.ok is past and g.ok is past
    assert f.value == pytest.approx(e / limit, rel=1e-9) and f.limit == 1.0
    assert ("write the cell again" in f.detail) is (not past)
    # every table's own kit-median figure is kept for the report
    assert len(res["listed_misses"]) == len([j for j in JUDGED if j[0] == A])


@pytest.mark.parametrize("order", [0, 1], ids=["miss first", "miss last"])
def test_listed_miss_one_table_missing_is_enough(monkeypatch, order):
    limit = gates.KIT_MEDIAN_LIMIT["extracted"]
    tables = [(c, a, q) for c, a, q in JUDGED if c == A]
    bad = tables[0] if order == 0 else tables[-1]

    def err(c, k, q):
        return limit + 0.01 if (c, k, q) == (bad[0], bad[1].key, bad[2]) else limit - 0.05
    g, out, _ = listed(monkeypatch, "extracted", err)
    assert out == [A] and g.ok
    assert subject("extracted", bad[1], bad[2])[len("extracted ") + len(A) + 1:] in g.figures[0].detail
    # the figure is the greatest median over its limit (the least would be (limit - 0.05) / limit)
    limits = {gates.KIT_MEDIAN_LIMIT["extracted"]}
    assert g.figures[0].value == pytest.approx((limit + 0.01) / limit, rel=1e-9) and len(limits) == 1


def test_listed_misses_two_cells_one_passes_now(monkeypatch):
    limit = gates.KIT_MEDIAN_LIMIT["extracted"]
    g, out, _ = listed(monkeypatch, "extracted", lambda c, k, q: limit + (0.01 if c == A else -0.01),
                       cells=(A, B))
    assert out == [A] and not g.ok
    assert _failing(g) == [f"extracted {B} still misses as listed, left out of the written library"]


def test_listed_miss_not_listed_or_not_judged_is_a_problem(monkeypatch):
    w = written(err=lambda c, k, q: 0.5, extra="nan")
    monkeypatch.setattr(job, "LISTED_MISSES", {})
    g, out = job.gate_listed_misses("plain", {A: w[A]}, shipped(), KIT_GRIDS,
                                    {"not_judged": [], "listed_misses": []})
    assert not g.ok and out == [] and "not listed" in g.problems[0]
    monkeypatch.setattr(job, "LISTED_MISSES", {("plain", A): "kit median"})
    every = {(A, a.key, q) for a in ARCS[A] for q in quantities(a)}
    g, out = job.gate_listed_misses("plain", {A: w[A]}, shipped(skip=every), KIT_GRIDS,
                                    {"not_judged": [], "listed_misses": []})
    assert not g.ok and out == []


@pytest.mark.parametrize("kind", KINDS)
def test_kit_median_mixed_signs_inside_passes(kind):
    limit = gates.KIT_MEDIAN_LIMIT[kind]
    g, _ = kit_median(kind, lambda c, k, q: _mixed(limit - 0.002, c))
    assert g.ok
    for f in g.figures:
        assert f.value == pytest.approx(limit - 0.002, rel=1e-9)
        assert f"from {-(limit - 0.002):+.3f} to {limit - 0.002:+.3f}" in f.detail


# one table of one arc of one cell past the limit while the rest stand at half of it
ONE_TABLE = [(A, 0, "cell_rise"), (A, 1, "fall_transition"), (A, 3, "cell_rise"), (B, 0, "fall_transition"),
             (B, 2, "cell_fall"), (B, 3, "rise_transition")]


@pytest.mark.parametrize("kind", KINDS)
@pytest.mark.parametrize("side", SIDES, ids=SIDE_IDS)
@pytest.mark.parametrize("cell,k,q", ONE_TABLE, ids=[f"{c[-1]}{k}-{q}" for c, k, q in ONE_TABLE])
def test_kit_median_one_table_past(kind, side, cell, k, q):
    limit = gates.KIT_MEDIAN_LIMIT[kind]
    key = arc_of(cell, k).key

    def err(c, kk, qq):
        return side * (limit + 0.002) if (c, kk, qq) == (cell, key, q) else _mixed(0.5 * limit, c)
    g, _ = kit_median(kind, err)
    assert _failing(g) == [subject(kind, arc_of(cell, k), q)]
    assert not g.ok and not g.problems
    assert _fig(g, subject(kind, arc_of(cell, k), q)).value == pytest.approx(limit + 0.002, rel=1e-9)


def test_kit_median_limits_follow_the_kind():
    # 15 % everywhere: past the extracted limit, inside the plain one
    assert not kit_median("extracted", lambda c, k, q: 0.15)[0].ok
    assert kit_median("plain", lambda c, k, q: 0.15)[0].ok


@pytest.mark.parametrize("big", [7, 8, 9], ids=["7-of-16", "8-of-16", "9-of-16"])
def test_kit_median_is_the_median(big):
    # of 16 points, `big` are 0.9 off and the rest 0.05: the median passes while the
    # large errors are fewer than half, and fails from half on (a mean or a max would not)
    def err(c, k, q):
        e = np.full((4, 4), 0.05)
        e.ravel()[:big] = 0.9
        return e
    g, _ = kit_median("extracted", err)
    assert g.ok is (big < 8)
    assert all(f.value == pytest.approx(0.05 if big < 8 else 0.475 if big == 8 else 0.9) for f in g.figures)


def test_kit_median_reads_only_the_kit_points_of_our_grid():
    # our extra load column is NaN: the gate must pass over it (a NaN read would raise),
    # and the kit columns, read in the right places, are exact
    g, _ = kit_median("extracted", None)
    assert g.ok and all(f.value == 0.0 for f in g.figures)


@pytest.mark.parametrize("order", ["min first", "max first"])
def test_kit_median_detail_names_least_and_greatest_signed_error(order):
    def err(c, k, q):
        e = np.full((4, 4), 0.01)
        lo, hi = ((0, 1), (3, 2)) if order == "min first" else ((3, 2), (0, 1))
        e[lo], e[hi] = -0.3, 0.2
        return e
    g, _ = kit_median("plain", err)
    for f in g.figures:
        assert "from -0.300 to +0.200" in f.detail, f.detail


def test_kit_median_arc_the_kit_lacks_is_not_judged_and_listed():
    g, nj = kit_median("plain", None)
    (lack_cell, lack_key), = KIT_LACKS
    lab = next(a.label for a in ARCS[lack_cell] if a.key == lack_key)
    assert nj == [f"plain {lab}: no shipped timing group of this key, so no kit median"]
    assert not [f for f in g.figures if lab in f.subject]
    assert g.ok


@pytest.mark.parametrize("how", ["one kit load not on ours", "kit slew not on ours"])
def test_kit_median_kit_grid_not_on_ours_is_a_problem(how):
    grids = dict(KIT_GRIDS)
    i1, i2 = KIT[B]
    grids[B] = (i1, i2[:-1] + [0.55]) if how == "one kit load not on ours" else ([0.031] + i1[1:], i2)
    g, _ = kit_median("plain", None, grids=grids)
    assert not g.ok
    assert g.problems == [f"{B}: the kit's grid points are not all on our grid"]
    # the other cell is still judged, and passes
    assert {f.subject.split()[1] for f in g.figures} == {A} and all(f.ok for f in g.figures)


def test_kit_median_shipped_table_on_other_axes_is_a_problem():
    a = arc_of(A, 2)
    lib = shipped(axes={(A, a.key, "rise_transition"): (KIT[A][0], KIT[A][1][:-1] + [0.31])})
    g, _ = kit_median("extracted", None, lib=lib)
    assert not g.ok
    assert g.problems == [f"{a.label} rise_transition: the shipped table has other axes"]
    assert len(g.figures) == len(JUDGED) - 1 and all(f.ok for f in g.figures)


def test_kit_median_shipped_table_missing_is_a_problem():
    a = arc_of(B, 2)
    g, _ = kit_median("extracted", None, lib=shipped(skip={(B, a.key, "cell_fall")}))
    assert not g.ok
    assert g.problems == [f"{a.label}: the shipped group has 0 cell_fall tables"]


@pytest.mark.parametrize("garble", ["NaN in ours", "our table a column short", "our table empty",
                                    "no kit grid for a cell", "shipped value a word",
                                    "shipped value zero", "shipped cell missing"])
def test_kit_median_garbled_input_fails(garble):
    w = written(extra="nan")
    lib_kw, grids = {}, dict(KIT_GRIDS)
    a = arc_of(A, 0)
    if garble == "NaN in ours":
        w[A].arcs[a.key].tables["cell_fall"][2, 3] = math.nan
    elif garble == "our table a column short":
        w[A].arcs[a.key].tables["cell_fall"] = w[A].arcs[a.key].tables["cell_fall"][:, :-1]
    elif garble == "our table empty":
        w[A].arcs[a.key].tables["cell_fall"] = np.zeros((0, 0))
    elif garble == "no kit grid for a cell":
        del grids[A]
    elif garble == "shipped value a word":
        lib_kw["garble"] = (A, a.key, "cell_fall")
    elif garble == "shipped value zero":
        lib_kw["zero"] = (A, a.key, "cell_fall")

    def run():
        lib = shipped(**lib_kw)
        if garble == "shipped cell missing":
            lib.items = [i for i in lib.items if getattr(i, "name", None) != B]
        return job.gate_kit_median("plain", w, lib, grids, [])
    assert _does_not_pass(run)


def test_kit_median_nothing_written_fails():
    assert not job.gate_kit_median("plain", {}, shipped(), KIT_GRIDS, []).ok


# ---------------------------------------------------------------- no wider bound for the extracted clock arcs
# Every extracted table is judged at 10% (the integrity issue removed the 15% bound these arcs
# had); the plain netlist's median and the shift against it are information in the detail.

CLOCK_JUDGED = [(c, a, q) for c, a, q in JUDGED if a.timing_type == "rising_edge"]
OTHER_JUDGED = [(c, a, q) for c, a, q in JUDGED if a.timing_type != "rising_edge"]


def test_made_up_arcs_hold_clock_and_clear_or_preset_arcs():
    assert gates.KIT_MEDIAN_LIMIT["extracted"] == 0.10
    assert {c for c, _, _ in CLOCK_JUDGED} == {c for c, _, _ in OTHER_JUDGED} == set(CELLS)
    assert {a.timing_type for _, a, _ in OTHER_JUDGED} == {"clear", "preset"}


def with_plain(err, plain_err=None, kind="extracted", plain_w=None):
    """gate_kit_median of `kind` with its tables off the kit by err(cell, key, q) and the plain
    netlist's off by plain_err (None: no plain netlist given).  The extra load columns are NaN
    in both (they must not be read)."""
    plain = plain_w if plain_w is not None else (
        None if plain_err is None else written(err=plain_err, extra="nan"))
    return job.gate_kit_median(kind, written(err=err, extra="nan"), shipped(), KIT_GRIDS, [], plain=plain)


def _on_clock(clock, other=0.05):
    """err: `clock` on the clock arcs' tables, `other` on the clear and preset arcs'."""
    def err(c, k, q):
        a = next(x for x in ARCS[c] if x.key == k)
        return clock if a.timing_type == "rising_edge" else other
    return err


@pytest.mark.parametrize("past", [True, False], ids=["past", "inside"])
@pytest.mark.parametrize("side", SIDES, ids=SIDE_IDS)
def test_extracted_clock_tables_judged_at_10_percent_with_an_exact_plain_netlist(side, past):
    """The case the removed bound passed: the plain netlist exactly the kit's, the extracted
    clock tables slower (or faster) by just past or just inside 10%."""
    m = 0.10 + 0.002 if past else 0.10 - 0.002
    g = with_plain(_on_clock(side * m), plain_err=lambda c, k, q: 0.0)
    assert not g.problems and g.ok is (not past)
    assert _failing(g) == (sorted(subject("extracted", a, q) for _, a, q in CLOCK_JUDGED) if past else [])
    for f in g.figures:
        assert f.limit == 0.10 and "wider" not in f.detail


def test_the_plain_shift_is_information_only():
    g = with_plain(_on_clock(0.12), plain_err=lambda c, k, q: 0.0)
    for c, a, q in CLOCK_JUDGED:
        f = _fig(g, subject("extracted", a, q))
        assert not f.ok and f.limit == 0.10 and f.value == pytest.approx(0.12, rel=1e-9)
        # a uniform +12% against an exact plain table: the shift's median is +12%
        assert f.detail.endswith("; plain netlist against the kit 0.00%, this netlist against plain +12.00%"), f.detail
    g = with_plain(_on_clock(0.12), plain_err=None)
    assert all("plain netlist" not in f.detail for f in g.figures)
    g = with_plain(lambda c, k, q: 0.2, plain_err=lambda c, k, q: 0.0, kind="plain")
    assert g.ok and all(f.limit == 0.25 and "plain netlist" not in f.detail for f in g.figures)


@pytest.mark.parametrize("cell,k,q", [(A, 0, "cell_rise"), (B, 3, "cell_fall")])
def test_one_clock_table_of_one_cell_past_10_percent(cell, k, q):
    key = arc_of(cell, k).key
    g = with_plain(lambda c, kk, qq: 0.102 if (c, kk, qq) == (cell, key, q) else 0.098,
                   plain_err=lambda c, kk, qq: 0.0)
    assert _failing(g) == [subject("extracted", arc_of(cell, k), q)]


@pytest.mark.parametrize("garble", ["plain table a column short", "plain table empty",
                                    "plain grid without a kit load", "plain arc without the quantity"])
def test_a_garbled_plain_table_leaves_the_gate_undecided(garble):
    plain = written(err=lambda c, k, q: 0.0, extra="nan")
    a = arc_of(A, 0)
    t = plain[A].arcs[a.key].tables
    if garble == "plain table a column short":
        t["cell_rise"] = t["cell_rise"][:, :-1]
    elif garble == "plain table empty":
        t["cell_rise"] = np.zeros((0, 0))
    elif garble == "plain grid without a kit load":
        plain[A].index_2 = plain[A].index_2[:-1] + [0.31]
    else:
        del t["cell_rise"]
    assert with_plain(_on_clock(0.05), plain_w=written(err=lambda c, k, q: 0.0, extra="nan")).ok
    assert _does_not_pass(lambda: with_plain(_on_clock(0.05), plain_w=plain))


# =====================================================================================
# unseen points
# =====================================================================================

POINTS = {c: job.unseen_points(*OURS[c]) for c in CELLS}


def _base(cell, n, k):
    """A small relative error (0.5 % to 1 %, both signs) of the table against the direct run."""
    return 0.01 * (-1) ** (k + n) * (0.5 + 0.5 * ((7 * k + 3 * n) % 5) / 4)


def direct_runs(tu=1e-9, base=True):
    """'Direct ngspice' at every unseen point (library units): the true value divided by
    (1 + a small error), so that (table - direct) / direct is that error."""
    out = {}
    for cell in CELLS:
        for n, a in enumerate(ARCS[cell]):
            out[(cell, a.key)] = [{q: f_ns(cell, a.key, q, s, c) * 1e-9 / tu / (1 + (_base(cell, n, k) if base else 0))
                                   for q in quantities(a)} for k, (s, c) in enumerate(POINTS[cell])]
    return out


def unseen(kind="plain", tu=1e-9, direct=None, w=None, points=None):
    return job.gate_unseen(kind, w if w is not None else written(tu), direct if direct is not None
                           else direct_runs(tu), points if points is not None else POINTS)


@pytest.mark.parametrize("tu", [1e-9, 1e-12], ids=["ns", "ps"])
def test_unseen_exact_tables_pass_with_zero_error(tu):
    g = unseen(tu=tu, direct=direct_runs(tu, base=False))
    assert g.ok and not g.problems
    assert sorted(f.subject for f in g.figures) == sorted(subject("plain", a, q) for a in ALL_ARCS
                                                          for q in quantities(a))
    for f in g.figures:
        assert f.value < 1e-9 and f.limit == 1.0


@pytest.mark.parametrize("tu", [1e-9, 1e-12], ids=["ns", "ps"])
def test_unseen_all_inside_pass(tu):
    g = unseen(tu=tu)
    assert g.ok, [(f.subject, f.value, f.detail) for f in g.figures]
    for f in g.figures:
        assert 0.05 < f.value < 0.5


# (cell, arc, quantity, which point, term): 'rel' cases have a direct value whose 5 % is over
# 2 ps, 'abs' cases one whose 5 % is under 2 ps; 'last' is the point in the last interval of
# both axes, 'last slew' the one in the last slew and first load interval
UNSEEN_CASES = [
    (A, 0, "cell_rise", "last", "rel"),
    (A, 0, "fall_transition", "first", "abs"),
    (A, 1, "cell_fall", "middle", "rel"),
    (A, 3, "rise_transition", "first", "abs"),
    (A, 2, "rise_transition", "last slew", "rel"),
    (B, 0, "cell_fall", "last", "rel"),
    (B, 1, "rise_transition", "first", "abs"),
    (B, 2, "fall_transition", "first", "abs"),
    (B, 3, "cell_rise", "last", "rel"),
]


def _point_index(cell, which):
    n2 = len(OURS[cell][1]) - 1
    return {"first": 0, "last": len(POINTS[cell]) - 1, "middle": len(POINTS[cell]) // 2,
            "last slew": len(POINTS[cell]) - n2}[which]


@pytest.mark.parametrize("tu", [1e-9, 1e-12], ids=["ns", "ps"])
@pytest.mark.parametrize("side", SIDES, ids=SIDE_IDS)
@pytest.mark.parametrize("cell,n,q,which,term", UNSEEN_CASES,
                         ids=[f"{c[-1]}{n}-{q}-{w}-{t}" for c, n, q, w, t in UNSEEN_CASES])
@pytest.mark.parametrize("past", [True, False], ids=["past", "inside"])
def test_unseen_one_point_of_one_table(cell, n, q, which, term, side, past, tu):
    a = arc_of(cell, n)
    k = _point_index(cell, which)
    s, c = POINTS[cell][k]
    if which in ("last", "last slew"):
        assert s > OURS[cell][0][-2]
    if which == "last":
        assert c > OURS[cell][1][-2]
    true = f_ns(cell, a.key, q, s, c) * 1e-9 / tu
    # the case is in the regime it claims
    assert (0.05 * true * tu > 2.1 * PS) if term == "rel" else (0.05 * true * tu < 1.9 * PS)
    amount = {("rel", True): REL_PAST, ("rel", False): REL_INSIDE,
              ("abs", True): ABS_PAST, ("abs", False): ABS_INSIDE}[term, past]
    direct = direct_runs(tu)
    d = true / (1 + side * amount) if term == "rel" else true - side * amount * PS / tu
    direct[(cell, a.key)][k][q] = d
    g = unseen("extracted", tu, direct)
    sub = subject("extracted", a, q)
    assert _failing(g) == ([sub] if past else [])
    assert g.ok is (not past) and not g.problems
    f = _fig(g, sub)
    assert f.value == pytest.approx(amount / 0.05 if term == "rel" else amount / 2.0, rel=1e-6)
    assert f"worst at slew {s} load {c}:" in f.detail          # the planted point is the worst
    err_ps = (true - d) * tu / PS
    assert f"({err_ps:+.2f} ps," in f.detail                    # sign: table minus ngspice
    for other in g.figures:
        if other.subject != sub:
            assert other.value < 0.5


@pytest.mark.parametrize("order", ["as drawn", "reversed", "shuffled"])
def test_unseen_worst_point_in_both_orders(order):
    # two points of one table off by 0.6 and 1.2 of their allowance: the 1.2 one is judged
    # and named, whichever order the points come in; then the larger one inside
    a, q = arc_of(A, 0), "cell_fall"
    npts = len(POINTS[A])
    perm = {"as drawn": list(range(npts)), "reversed": list(range(npts))[::-1],
            "shuffled": [5, 12, 4, 11, 3, 10, 2, 9, 1, 8, 0, 7, 14, 6, 13]}[order]
    assert sorted(perm) == list(range(npts))

    def run(plants):
        base = direct_runs(base=False)
        for i, frac in plants:
            s, c = POINTS[A][i]
            base[(A, a.key)][i][q] = f_ns(A, a.key, q, s, c) / (1 + frac * 0.05)
        direct = dict(base)
        direct[(A, a.key)] = [base[(A, a.key)][i] for i in perm]
        points = dict(POINTS)
        points[A] = [POINTS[A][i] for i in perm]
        return _fig(unseen(direct=direct, points=points), subject("plain", a, q))

    for plants, big, ok in (([(2, 0.6), (9, 1.2)], 9, False), ([(2, -1.2), (9, 0.6)], 2, False),
                            ([(2, 0.3), (9, -0.9)], 9, True), ([(2, 0.9), (9, 0.3)], 2, True)):
        f = run(plants)
        frac = dict(plants)[big]
        assert f.ok is ok and f.value == pytest.approx(abs(frac), rel=1e-6)
        s, c = POINTS[A][big]
        assert f"worst at slew {s} load {c}:" in f.detail, f.detail


def test_unseen_direct_values_missing_for_one_arc_is_a_problem():
    direct = direct_runs()
    a = arc_of(B, 1)
    del direct[(B, a.key)]
    g = unseen(direct=direct)
    assert not g.ok
    assert g.problems == [f"{a.label}: 0 direct values for {len(POINTS[B])} unseen points"]
    assert not [f for f in g.figures if f.subject.startswith(f"plain {a.label} ")]
    assert len(g.figures) == sum(len(quantities(x)) for x in ALL_ARCS) - len(quantities(a))


def test_unseen_direct_one_point_short_is_a_problem():
    direct = direct_runs()
    a = arc_of(A, 2)
    direct[(A, a.key)] = direct[(A, a.key)][:-1]
    g = unseen(direct=direct)
    assert not g.ok
    assert g.problems == [f"{a.label}: {len(POINTS[A]) - 1} direct values for {len(POINTS[A])} unseen points"]


@pytest.mark.parametrize("q", ["cell_rise", "fall_transition"])
def test_unseen_direct_quantity_missing_is_a_problem(q):
    direct = direct_runs()
    a = arc_of(A, 0)
    del direct[(A, a.key)][4][q]
    g = unseen(direct=direct)
    assert not g.ok
    assert g.problems == [f"{a.label}: no direct {q}"]


@pytest.mark.parametrize("garble", ["NaN in direct", "NaN in table", "inf in direct", "table a row short",
                                    "table transposed", "no points for a cell", "points empty",
                                    "direct value a word"])
def test_unseen_garbled_input_fails(garble):
    direct, w, points = direct_runs(), written(), dict(POINTS)
    a = arc_of(B, 0)
    t = w[B].arcs[a.key].tables
    if garble == "NaN in direct":
        direct[(B, a.key)][3]["rise_transition"] = math.nan
    elif garble == "inf in direct":
        direct[(B, a.key)][3]["rise_transition"] = math.inf
    elif garble == "NaN in table":
        t["cell_fall"][:] = math.nan
    elif garble == "table a row short":
        t["cell_fall"] = t["cell_fall"][:-1]
    elif garble == "table transposed":
        t["cell_fall"] = t["cell_fall"].T.copy()
    elif garble == "no points for a cell":
        del points[B]
    elif garble == "points empty":
        points[B] = []
        for ar in ARCS[B]:
            direct[(B, ar.key)] = []
    else:
        direct[(B, a.key)][3]["cell_rise"] = "0.3"
    assert _does_not_pass(lambda: unseen(direct=direct, w=w, points=points))


def test_unseen_nothing_written_fails():
    assert not job.gate_unseen("plain", {}, direct_runs(), POINTS).ok


# =====================================================================================
# sense and type: observed_sense, observed_type, gate_sense
# =====================================================================================

RR, RF, FR, FF = ("rise", "rise"), ("rise", "fall"), ("fall", "rise"), ("fall", "fall")
# every non-empty set of (related edge, output edge): (sense, type), a type None where the
# edges cannot come from one arc (the output moved both ways on both related edges; two
# pairs with each related edge moving the output one way, opposite ways, are combinational)
OBSERVED = {
    (RR,): ("positive_unate", "preset"),
    (RF,): ("negative_unate", "clear"),
    (FR,): ("negative_unate", "preset"),
    (FF,): ("positive_unate", "clear"),
    (RR, RF): ("non_unate", "rising_edge"),
    (RR, FR): ("non_unate", "preset"),
    (RR, FF): ("positive_unate", "combinational"),
    (RF, FR): ("negative_unate", "combinational"),
    (RF, FF): ("non_unate", "clear"),
    (FR, FF): ("non_unate", "falling_edge"),
    (RR, RF, FR): ("non_unate", None),
    (RR, RF, FF): ("non_unate", None),
    (RR, FR, FF): ("non_unate", None),
    (RF, FR, FF): ("non_unate", None),
    (RR, RF, FR, FF): ("non_unate", None),
}


def test_observed_table_covers_every_combination():
    every = {frozenset(c) for n in range(1, 5) for c in itertools.combinations((RR, RF, FR, FF), n)}
    assert {frozenset(k) for k in OBSERVED} == every


@pytest.mark.parametrize("pairs", list(OBSERVED), ids=["+".join(r[0] + o[0] for r, o in k) for k in OBSERVED])
def test_observed_sense_and_type_on_every_combination(pairs):
    sense, ttype = OBSERVED[pairs]
    for order in (list(pairs), list(pairs)[::-1]):
        assert job.observed_sense(order) == sense
        assert job.observed_sense(set(order)) == sense
        if ttype is None:
            with pytest.raises(ValueError, match="both ways on both related edges"):
                job.observed_type(order)
        else:
            assert job.observed_type(order) == ttype


GARBAGE = {
    "empty": [],
    "unknown output edge": [("rise", "up")],
    "unknown related edge": [("up", "fall")],
    "unknown related edge, both outputs": [("x", "rise"), ("x", "fall")],
    "capitalised": [("Rise", "Fall")],
    "one good, one bad": [RR, ("rise", "sideways")],
    "three-element pair": [("rise", "fall", "rise")],
}


@pytest.mark.parametrize("what", list(GARBAGE))
def test_observed_sense_refuses_garbage(what):
    with pytest.raises(ValueError):
        job.observed_sense(GARBAGE[what])


@pytest.mark.parametrize("what", list(GARBAGE))
def test_observed_type_refuses_garbage(what):
    with pytest.raises(ValueError):
        job.observed_type(GARBAGE[what])


def observed_ok():
    obs = {}
    for a in ALL_ARCS:
        obs[(a.cell, a.key)] = {"rising_edge": {RR, RF}, "clear": {FF}, "preset": {FR}}[a.timing_type]
    return obs


def test_observed_ok_matches_the_written_arcs():
    for a in ALL_ARCS:
        pairs = observed_ok()[(a.cell, a.key)]
        assert (job.observed_sense(pairs), job.observed_type(pairs)) == (a.timing_sense, a.timing_type)


def test_sense_all_agree_passes():
    g = job.gate_sense("plain", written(), observed_ok())
    assert g.ok and not g.problems
    assert sorted(f.subject for f in g.figures) == sorted(f"plain {a.label}" for a in ALL_ARCS)


# one arc written with another sense or type than its simulation showed
SENSE_CASES = [(A, 0, "timing_sense", "positive_unate"), (A, 1, "timing_sense", "negative_unate"),
               (A, 3, "timing_sense", "positive_unate"), (B, 1, "timing_type", "falling_edge"),
               (A, 1, "timing_type", "preset"), (B, 2, "timing_type", "rising_edge")]


@pytest.mark.parametrize("cell,n,attr,value", SENSE_CASES,
                         ids=[f"{c[-1]}{n}-{at}-{v}" for c, n, at, v in SENSE_CASES])
def test_sense_one_arc_written_wrong_fails(cell, n, attr, value):
    w = written()
    r = w[cell].arcs[arc_of(cell, n).key]
    r.arc = dataclasses.replace(r.arc, **{attr: value})
    g = job.gate_sense("extracted", w, observed_ok())
    assert _failing(g) == [f"extracted {r.arc.label}"]
    assert not g.ok and not g.problems
    assert f"written {r.arc.timing_type}/{r.arc.timing_sense}" in _fig(g, f"extracted {r.arc.label}").detail


# one arc whose simulation showed other edges than the written sense and type
EDGE_CASES = [(A, 0, {RR, RF, FR}), (A, 0, {FR, FF}), (A, 1, {FR}), (A, 3, {FF}), (B, 2, {RF, FF}),
              (B, 1, {RR})]


@pytest.mark.parametrize("cell,n,pairs", EDGE_CASES,
                         ids=[f"{c[-1]}{n}-{'+'.join(r[0] + o[0] for r, o in sorted(p))}" for c, n, p in EDGE_CASES])
def test_sense_one_arc_simulated_otherwise_fails(cell, n, pairs):
    obs = observed_ok()
    a = arc_of(cell, n)
    obs[(cell, a.key)] = set(pairs)
    g = job.gate_sense("plain", written(), obs)
    assert not g.ok
    if g.problems:          # edges that no arc can show are a problem, not a figure
        assert g.problems == [f"{a.label}: the output moved both ways on both related edges: {sorted(pairs)}"]
        assert not _failing(g)
    else:
        assert _failing(g) == [f"plain {a.label}"]


@pytest.mark.parametrize("garble", ["missing", "empty", "unknown edge", "None"])
def test_sense_observed_garbled_is_a_problem(garble):
    obs = observed_ok()
    a = arc_of(B, 0)
    if garble == "missing":
        del obs[(B, a.key)]
    elif garble == "empty":
        obs[(B, a.key)] = set()
    elif garble == "unknown edge":
        obs[(B, a.key)] = {("rise", "up"), RR}
    else:
        obs[(B, a.key)] = None
    g = job.gate_sense("plain", written(), obs)
    assert not g.ok and len(g.problems) == 1 and g.problems[0].startswith(a.label + ":")
    assert not _failing(g)


def test_sense_nothing_written_fails():
    assert not job.gate_sense("plain", {}, observed_ok()).ok


# =====================================================================================
# ECSM playback
# =====================================================================================

NAMES = playback.NAMES
PB_ARCS = [ARCS[A][0].label, ARCS[A][2].label, ARCS[B][0].label]
PB_POINTS = [(0.05, 0.01), (0.7, 0.15), (1.8, 0.25)]
# reference crossing times (s): D@10 % and Db@50 % in the 2 ps regime, the others in the 5 %
PB_REF = {"D@10%": 26 * PS, "D@50%": 90 * PS, "D@90%": 150 * PS, "Db@50%": 21 * PS}


def test_playback_names_are_the_fixed_crossings():
    assert NAMES == ("D@10%", "D@50%", "D@90%", "Db@50%")


def playback_rows():
    rows = []
    for ai, label in enumerate(PB_ARCS):
        for edge in ("rise", "fall"):
            for pi, (s, c) in enumerate(PB_POINTS):
                m = 1 + 0.1 * pi + 0.05 * ai + (0.02 if edge == "fall" else 0)
                ref = {n: PB_REF[n] * m for n in NAMES}
                pwl = {n: ref[n] * (1 + 0.01 * (-1) ** (pi + ni + ai)) for ni, n in enumerate(NAMES)}
                rows.append(dict(arc=label, key=None, edge=edge, slew=s, load=c, ref=ref, pwl=pwl))
    return rows


def _pb_row(rows, label, edge, pi):
    (r,) = [r for r in rows if r["arc"] == label and r["edge"] == edge and (r["slew"], r["load"]) == PB_POINTS[pi]]
    return r


def test_playback_all_inside_passes():
    g = job.gate_playback("plain", playback_rows())
    assert g.ok and not g.problems
    assert sorted(f.subject for f in g.figures) == sorted(f"plain {a} {e} waveform" for a in PB_ARCS
                                                          for e in ("rise", "fall"))
    assert all(0.05 < f.value < 0.5 and f"{len(PB_POINTS)} points;" in f.detail for f in g.figures)


PB_CASES = [(0, "rise", 0, "D@50%", "rel"), (0, "fall", 2, "D@90%", "rel"), (1, "rise", 1, "D@10%", "abs"),
            (2, "fall", 0, "Db@50%", "abs"), (2, "rise", 2, "Db@50%", "abs"), (1, "fall", 1, "D@90%", "rel")]


@pytest.mark.parametrize("side", SIDES, ids=SIDE_IDS)
@pytest.mark.parametrize("ai,edge,pi,name,term", PB_CASES,
                         ids=[f"arc{a}-{e}-p{p}-{n}-{t}" for a, e, p, n, t in PB_CASES])
@pytest.mark.parametrize("past", [True, False], ids=["past", "inside"])
def test_playback_one_crossing(ai, edge, pi, name, term, side, past):
    rows = playback_rows()
    r = _pb_row(rows, PB_ARCS[ai], edge, pi)
    ref = r["ref"][name]
    assert (0.05 * ref > 2.1 * PS) if term == "rel" else (0.05 * ref < 1.9 * PS)
    if term == "rel":
        amount = REL_PAST if past else REL_INSIDE
        r["pwl"][name] = ref * (1 + side * amount)
        expect = amount / 0.05
    else:
        amount = ABS_PAST if past else ABS_INSIDE
        r["pwl"][name] = ref + side * amount * PS
        expect = amount / 2.0
    g = job.gate_playback("extracted", rows)
    sub = f"extracted {PB_ARCS[ai]} {edge} waveform"
    assert _failing(g) == ([sub] if past else [])
    assert g.ok is (not past) and not g.problems
    f = _fig(g, sub)
    assert f.value == pytest.approx(expect, rel=1e-6)
    s, c = PB_POINTS[pi]
    assert f"worst {name} at slew {s} load {c}:" in f.detail, f.detail
    assert f"({side * amount * (ref / PS if term == 'rel' else 1):+.2f} ps)" in f.detail


@pytest.mark.parametrize("big_first", [True, False])
def test_playback_worst_in_both_row_orders(big_first):
    # two planted errors on one waveform, 0.7 and 1.3 of the allowance: the 1.3 one is named
    rows = playback_rows()
    label = PB_ARCS[1]
    big, small = (0, "D@90%"), (2, "Db@50%")
    if not big_first:
        big, small = small, big
    for (pi, n), frac in ((big, 1.3), (small, 0.7)):
        r = _pb_row(rows, label, "rise", pi)
        r["pwl"][n] = r["ref"][n] + frac * gates.allowance(r["ref"][n])
    s, c = PB_POINTS[big[0]]
    for order in (rows, rows[::-1], rows[5:] + rows[:5]):
        f = _fig(job.gate_playback("plain", order), f"plain {label} rise waveform")
        assert not f.ok and f.value == pytest.approx(1.3, rel=1e-6)
        assert f"worst {big[1]} at slew {s} load {c}:" in f.detail, f.detail


@pytest.mark.parametrize("side", ["pwl", "ref"])
@pytest.mark.parametrize("pi", [0, 2])
def test_playback_crossing_missing_in_one_row_is_a_problem(side, pi):
    rows = playback_rows()
    del _pb_row(rows, PB_ARCS[2], "fall", pi)[side]["D@90%"]
    g = job.gate_playback("plain", rows)
    assert not g.ok
    assert g.problems == [f"{PB_ARCS[2]} fall: crossing 'D@90%' missing"]
    assert len(g.figures) == 2 * len(PB_ARCS) - 1 and all(f.ok for f in g.figures)


@pytest.mark.parametrize("garble", ["NaN", "inf", "no rows", "edge dict missing", "crossing a word"])
def test_playback_garbled_input_fails(garble):
    rows = playback_rows()
    r = _pb_row(rows, PB_ARCS[0], "fall", 1)
    if garble == "NaN":
        r["pwl"]["D@50%"] = math.nan
    elif garble == "inf":
        r["ref"]["Db@50%"] = math.inf
    elif garble == "no rows":
        rows = []
    elif garble == "edge dict missing":
        del r["pwl"]
    else:
        r["ref"]["D@10%"] = "26p"
    assert _does_not_pass(lambda: job.gate_playback("plain", rows))


def test_playback_no_rows_is_a_problem():
    g = job.gate_playback("plain", [])
    assert not g.ok and g.problems == ["no waveform was played back"]


# =====================================================================================
# pin capacitance (the inverter check's rows)
# =====================================================================================

PC_PINS = {A: ["CLK", "D", "RESET_B"], B: ["CLK", "D"]}
FRACTIONS = (0.1, 0.5, 0.9)
# pin-driven times (s): the first in the 2 ps regime, the last in the 5 %
PC_TIMES = (9 * PS, 24 * PS, 66 * PS)


def inverter_rows(kind="plain"):
    out = {}
    for cell in CELLS:
        rows = []
        for pi, pin in enumerate(PC_PINS[cell]):
            for edge in ("rise", "fall"):
                m = 1 + 0.1 * pi + (0.03 if edge == "fall" else 0)
                pt = tuple(t * m for t in PC_TIMES)
                ct = tuple(t * (1 + 0.01 * (-1) ** (i + pi)) for i, t in enumerate(pt))
                rows.append(InverterRow(cell=cell, kind=kind, pin=pin, edge=edge,
                                        cap=0.0021 + 0.0001 * pi + (0.0002 if edge == "fall" else 0),
                                        fractions=FRACTIONS, pin_times=pt, cap_times=ct))
        out[cell] = rows
    return out


def _pc_set(rows, cell, pin, edge, i, value):
    k = next(k for k, r in enumerate(rows[cell]) if r.pin == pin and r.edge == edge)
    ct = list(rows[cell][k].cap_times)
    ct[i] = value
    rows[cell][k] = dataclasses.replace(rows[cell][k], cap_times=tuple(ct))
    return rows[cell][k]


def test_pincap_all_inside_passes():
    g = job.gate_pincap("plain", inverter_rows())
    assert g.ok and not g.problems
    assert sorted(f.subject for f in g.figures) == sorted(f"plain {c} {p} inverter check" for c in CELLS
                                                          for p in PC_PINS[c])
    assert all(0.05 < f.value < 0.5 for f in g.figures)


PC_CASES = [(A, "CLK", "rise", 2, "rel"), (A, "RESET_B", "fall", 0, "abs"), (B, "D", "rise", 0, "abs"),
            (B, "CLK", "fall", 2, "rel")]


@pytest.mark.parametrize("side", SIDES, ids=SIDE_IDS)
@pytest.mark.parametrize("cell,pin,edge,i,term", PC_CASES,
                         ids=[f"{c[-1]}-{p}-{e}-{i}-{t}" for c, p, e, i, t in PC_CASES])
@pytest.mark.parametrize("past", [True, False], ids=["past", "inside"])
def test_pincap_one_time_of_one_pin(cell, pin, edge, i, term, side, past):
    rows = inverter_rows()
    k = next(k for k, r in enumerate(rows[cell]) if r.pin == pin and r.edge == edge)
    ref = rows[cell][k].pin_times[i]
    assert (0.05 * ref > 2.1 * PS) if term == "rel" else (0.05 * ref < 1.9 * PS)
    if term == "rel":
        amount = REL_PAST if past else REL_INSIDE
        row = _pc_set(rows, cell, pin, edge, i, ref * (1 + side * amount))
        expect = amount / 0.05
    else:
        amount = ABS_PAST if past else ABS_INSIDE
        row = _pc_set(rows, cell, pin, edge, i, ref + side * amount * PS)
        expect = amount / 2.0
    g = job.gate_pincap("extracted", rows)
    sub = f"extracted {cell} {pin} inverter check"
    assert _failing(g) == ([sub] if past else [])
    assert g.ok is (not past)
    f = _fig(g, sub)
    assert f.value == pytest.approx(expect, rel=1e-6)
    assert f.detail == f"worst: inverter output {edge}, capacitor {row.cap:.5g} pF"


@pytest.mark.parametrize("big_first", [True, False])
def test_pincap_worst_row_in_both_orders(big_first):
    rows = inverter_rows()
    big, small = ("rise", 2), ("fall", 0)
    if not big_first:
        big, small = small, big
    planted = {}
    for (edge, i), frac in ((big, 1.3), (small, 0.7)):
        k = next(k for k, r in enumerate(rows[A]) if r.pin == "D" and r.edge == edge)
        pt = rows[A][k].pin_times[i]
        planted[edge] = _pc_set(rows, A, "D", edge, i, pt - frac * float(gates.allowance(pt)))
    for order in (rows[A], rows[A][::-1]):
        g = job.gate_pincap("plain", {A: list(order), B: rows[B]})
        f = _fig(g, f"plain {A} D inverter check")
        assert not f.ok and f.value == pytest.approx(1.3, rel=1e-6)
        assert f.detail == f"worst: inverter output {big[0]}, capacitor {planted[big[0]].cap:.5g} pF"
        assert _failing(g) == [f"plain {A} D inverter check"]


@pytest.mark.parametrize("garble", ["no cells", "NaN", "a time short", "no times"])
def test_pincap_garbled_input_fails(garble):
    rows = inverter_rows()
    r = rows[B][1]
    if garble == "no cells":
        rows = {}
    elif garble == "NaN":
        _pc_set(rows, B, r.pin, r.edge, 1, math.nan)
    elif garble == "a time short":
        rows[B][1] = dataclasses.replace(r, cap_times=r.cap_times[:-1])
    else:
        rows[B][1] = dataclasses.replace(r, cap_times=(), pin_times=())
    assert _does_not_pass(lambda: job.gate_pincap("plain", rows))


def test_pincap_cell_without_rows_fails():
    # a cell handed to the gate with no inverter-check row was not checked: never a pass
    rows = inverter_rows()
    rows[B] = []
    assert _does_not_pass(lambda: job.gate_pincap("plain", rows))


# =====================================================================================
# OpenSTA read and Yosys (the tool functions replaced by stand-ins)
# =====================================================================================

class FakeTools:
    """Stand-ins for etwave.tools' checks: each returns the verdict given for its file."""

    def __init__(self, monkeypatch, bad_read=(), bad_import=(), map_ok=True, raise_in=None, latch_ok=True):
        self.bad_read, self.bad_import, self.map_ok, self.raise_in = set(bad_read), set(bad_import), map_ok, raise_in
        self.latch_ok = latch_ok
        self.calls = []
        monkeypatch.setattr(tools, "sta_read_check", self.sta_read_check)
        monkeypatch.setattr(tools, "yosys_import_check", self.yosys_import_check)
        monkeypatch.setattr(tools, "yosys_map_check", self.yosys_map_check)
        monkeypatch.setattr(tools, "yosys_latch_map_check", self.yosys_latch_map_check)

    def yosys_latch_map_check(self, libs, *, expect, latches=("q0", "q1"), workdir=None, timeout_s=None):
        libs = [Path(p) for p in libs]
        self.calls.append(("yosys_latch_map", libs, expect, workdir, latches))
        self._raise("yosys_latch_map")
        return tools.YosysVerdict(self.latch_ok, [] if self.latch_ok else ["yosys left internal (unmapped) "
                                                                           "cells: ['$_NOT_']"], "", [],
                                  dict(expect) if self.latch_ok else {"$_NOT_": 1})

    def _raise(self, what):
        if self.raise_in == what:
            raise tools.ToolError(f"{what}: the stand-in's tool did not reach its final marker")

    def sta_read_check(self, lib_paths, extra=(), *, top=None, timeout_s=None, workdir=None):
        lib_paths = [Path(p) for p in lib_paths]
        self.calls.append(("sta_read", lib_paths, list(extra), workdir))
        self._raise("sta_read")
        bad = [p for p in lib_paths if p.stem in self.bad_read]
        return tools.ToolVerdict(not bad, [f"sta printed: Warning: {p} line 12, made up." for p in bad], "")

    def yosys_import_check(self, lib_path, cell, *, timeout_s=None, workdir=None):
        self.calls.append(("yosys_import", Path(lib_path), cell, workdir))
        self._raise("yosys_import")
        ok = cell not in self.bad_import
        return tools.YosysVerdict(ok, [] if ok else [f"yosys imported [], not [{cell!r}]"], "",
                                  [cell] if ok else [])

    def yosys_map_check(self, libs, *, flops=3, expect=None, timeout_s=None, workdir=None):
        libs = [Path(p) for p in libs]
        self.calls.append(("yosys_map", libs, expect, workdir))
        if not libs:
            raise ValueError("yosys_map_check needs at least one Liberty file")
        self._raise("yosys_map")
        return tools.YosysVerdict(self.map_ok, [] if self.map_ok else ["yosys left internal (unmapped) cells: "
                                                                       "['$_DFF_PN0_']"], "", [],
                                  {A: 3} if self.map_ok else {"$_DFF_PN0_": 3})


def _libs(tmp_path):
    return {c: tmp_path / f"{c}.lib" for c in CELLS}


@pytest.mark.parametrize("bad", [(), (A,), (B,), (A, B)], ids=["none", "a", "b", "both"])
def test_sta_read_verdict_is_the_figure(monkeypatch, tmp_path, bad):
    fake = FakeTools(monkeypatch, bad_read=bad)
    g = job.gate_sta_read("plain", _libs(tmp_path), tmp_path / "sta")
    assert [f.subject for f in g.figures] == [f"plain {c} read with no warning or error" for c in CELLS]
    assert _failing(g) == sorted(f"plain {c} read with no warning or error" for c in bad)
    assert g.ok is (not bad)
    for c in bad:
        assert "Warning:" in _fig(g, f"plain {c} read with no warning or error").detail
    # each file is read on its own, in its own work folder
    assert fake.calls == [("sta_read", [tmp_path / f"{c}.lib"], [], tmp_path / "sta" / c) for c in CELLS]


def test_sta_read_tool_error_fails(monkeypatch, tmp_path):
    FakeTools(monkeypatch, raise_in="sta_read")
    assert _does_not_pass(lambda: job.gate_sta_read("plain", _libs(tmp_path), tmp_path / "sta"))


def test_sta_read_nothing_to_read_fails(monkeypatch, tmp_path):
    FakeTools(monkeypatch)
    assert not job.gate_sta_read("plain", {}, tmp_path / "sta").ok


@pytest.mark.parametrize("bad_import,map_ok", [((), True), ((A,), True), ((B,), True), ((), False),
                                               ((A,), False)],
                         ids=["all pass", "a import", "b import", "map", "a import and map"])
def test_yosys_verdicts_are_the_figures(monkeypatch, tmp_path, bad_import, map_ok):
    fake = FakeTools(monkeypatch, bad_import=bad_import, map_ok=map_ok)
    libs = _libs(tmp_path)
    g = job.gate_yosys("extracted", libs, tmp_path / "yosys")
    map_sub = "extracted async-reset flops map through dfflibmap"
    assert [f.subject for f in g.figures] == [f"extracted {c} imports one cell" for c in CELLS] + [map_sub]
    want = sorted([f"extracted {c} imports one cell" for c in bad_import] + ([] if map_ok else [map_sub]))
    assert _failing(g) == want
    assert g.ok is (not want)
    if map_ok:
        assert f"mapped {{'{A}': 3}}" in _fig(g, map_sub).detail
    else:
        assert "unmapped" in _fig(g, map_sub).detail
    # one import per file, and one map run given every file
    assert fake.calls[:2] == [("yosys_import", libs[c], c, tmp_path / "yosys" / c) for c in CELLS]
    assert fake.calls[2][:2] == ("yosys_map", [libs[c] for c in CELLS])
    assert fake.calls[2][3] == tmp_path / "yosys" / "map"


@pytest.mark.parametrize("where", ["yosys_import", "yosys_map", "yosys_latch_map"])
def test_yosys_tool_error_fails(monkeypatch, tmp_path, where):
    FakeTools(monkeypatch, raise_in=where)
    assert _does_not_pass(lambda: job.gate_yosys("plain", _libs(tmp_path), tmp_path / "yosys",
                                                 latches=({A: 1, B: 1}, ("q0", "q1"))))


@pytest.mark.parametrize("latch_ok,map_ok", [(True, True), (False, True), (True, False)],
                         ids=["both", "latch map fails", "flop map fails"])
def test_yosys_latch_map_is_its_own_figure(monkeypatch, tmp_path, latch_ok, map_ok):
    fake = FakeTools(monkeypatch, latch_ok=latch_ok, map_ok=map_ok)
    libs = _libs(tmp_path)
    g = job.gate_yosys("extracted", libs, tmp_path / "yosys", latches=({A: 1, B: 1}, ("q0", "q1")))
    sub = f"extracted latches q0, q1 map through dfflibmap to {A}, {B}"
    assert _fig(g, sub).ok is latch_ok and g.ok is (latch_ok and map_ok)
    assert ("$_NOT_" in _fig(g, sub).detail) is (not latch_ok)
    call = [c for c in fake.calls if c[0] == "yosys_latch_map"]
    assert call == [("yosys_latch_map", [libs[c] for c in CELLS], {A: 1, B: 1}, tmp_path / "yosys" / "map_latches",
                     ("q0", "q1"))]


def test_latch_design_follows_the_written_cells():
    from etwave import kit, logic
    from etwave.liberty import parse_file
    lib = parse_file(kit.liberty("sg13g2_stdcell_typ_1p20V_25C"))
    cells = ["sg13g2_dfrbp_1", "sg13g2_dlhq_1", "sg13g2_dllrq_1", "sg13g2_slgcp_1"]
    info = {c: {"logic": logic.cell_logic(lib, c)} for c in cells}
    nj = []
    assert job.latch_design(info, cells, cells, "plain", nj) == (
        {"sg13g2_dlhq_1": 1, "sg13g2_dllrq_1": 1}, ("q0", "q1")) and nj == []
    left = [c for c in cells if c != "sg13g2_dlhq_1"]
    assert job.latch_design(info, cells, left, "extracted", nj) == ({"sg13g2_dllrq_1": 1}, ("q1",))
    assert len(nj) == 1 and "q0 latch" in nj[0] and "sg13g2_dlhq_1 is left out" in nj[0]
    assert job.latch_design(info, ["sg13g2_dfrbp_1"], ["sg13g2_dfrbp_1"], "plain", []) == ({}, ())


def test_latch_roles_from_the_logic():
    from etwave import kit, logic
    from etwave.liberty import parse_file
    lib = parse_file(kit.liberty("sg13g2_stdcell_typ_1p20V_25C"))
    got = {c: job.latch_roles(logic.cell_logic(lib, c)) for c in
           ("sg13g2_dlhq_1", "sg13g2_dllrq_1", "sg13g2_dlhr_1", "sg13g2_slgcp_1", "sg13g2_dfrbp_1")}
    assert got == {"sg13g2_dlhq_1": "enable", "sg13g2_dllrq_1": "enable_n clear_n", "sg13g2_dlhr_1": None,
                   "sg13g2_slgcp_1": None, "sg13g2_dfrbp_1": None}


def test_yosys_nothing_to_read_fails(monkeypatch, tmp_path):
    FakeTools(monkeypatch)
    assert _does_not_pass(lambda: job.gate_yosys("plain", {}, tmp_path / "yosys"))


@pytest.mark.parametrize("lvs_ok,same", [(True, True), (True, False), (False, True), (False, False)],
                         ids=["both ok", "devices differ", "lvs fails", "both fail"])
def test_lvs(lvs_ok, same):
    result = SimpleNamespace(ok=lvs_ok, reasons=[] if lvs_ok else ["netgen: netlists do not match"])
    why = [] if same else ["M3: L 0.13 um against 0.26 um"]
    g = GateResult("LVS (extracted)")
    g.figures += job.gate_lvs(A, result, same, why)
    g.figures += job.gate_lvs(B, SimpleNamespace(ok=True, reasons=[]), True, [])
    assert g.ok is (lvs_ok and same)
    assert [f.ok for f in g.figures] == [lvs_ok, same, True, True]
    assert [f.subject for f in g.figures[:2]] == [f"{A} layout against the kit's CDL",
                                                  f"{A} simulated netlist's devices equal the LVS'd netlist's"]
    assert ("do not match" in g.figures[0].detail) is (not lvs_ok)
    assert ("0.26 um" in g.figures[1].detail) is (not same)


# =====================================================================================
# pin_states and flop_spec (tests/cases/logic/flops.lib, made-up flops)
# =====================================================================================

@pytest.fixture(scope="module")
def flops_lib():
    return parse_file(CASES / "logic" / "flops.lib")


def test_pin_states_clear_and_preset(flops_lib):
    lg = logic.cell_logic(flops_lib, "madeup_dfrs_1")
    st = job.pin_states(lg)
    assert sorted(st) == ["CLK", "D", "RESET_B", "SET_B"]
    for p, s in st.items():
        # clock at its idle level, clear and preset inactive, other inputs 0; the state set
        # to 0 by asserting the clear at the start
        assert s.levels == {"CLK": 0, "D": 0, "RESET_B": 1, "SET_B": 1}
        assert s.init == {"CLK": 0, "D": 0, "RESET_B": 0, "SET_B": 1}
        assert s.outputs == ("Q", "Q_N")
        assert "IQ=0" in s.description and "RESET_B=0" in s.description


def test_pin_states_falling_clock_active_high_clear(flops_lib):
    st = job.pin_states(logic.cell_logic(flops_lib, "madeup_dffr_1"))
    assert {p: (s.levels, s.init) for p, s in st.items()} == {
        p: ({"CLKB": 1, "D": 0, "R": 0}, {"CLKB": 1, "D": 0, "R": 1}) for p in ("CLKB", "D", "R")}


@pytest.mark.parametrize("cell", ["madeup_dffs_1", "madeup_dffn_1"])
def test_pin_states_refuse_a_flop_without_clear(flops_lib, cell):
    with pytest.raises(job.JobError, match=f"{cell}: no clear"):
        job.pin_states(logic.cell_logic(flops_lib, cell))


def test_flop_spec_of_made_up_flops(flops_lib):
    lg = logic.cell_logic(flops_lib, "madeup_dfrs_1")
    s = job.flop_spec(lg, derive.derive(lg))
    assert (s.cell, s.clock, s.clock_edge, s.data, s.clear, s.clear_level, s.preset, s.preset_level, s.side,
            s.outputs) == ("madeup_dfrs_1", "CLK", "rise", "D", "RESET_B", 0, "SET_B", 0, (),
                           (("Q", False), ("Q_N", True)))
    lg = logic.cell_logic(flops_lib, "madeup_dffr_1")
    s = job.flop_spec(lg, derive.derive(lg))
    assert (s.clock, s.clock_edge, s.clear, s.clear_level, s.preset, s.outputs) == \
        ("CLKB", "fall", "R", 1, None, (("Q", False),))


def test_flop_spec_without_clock_arcs_fails(flops_lib):
    lg = logic.cell_logic(flops_lib, "madeup_dfrs_1")
    with pytest.raises(Exception):      # noqa: B017 - any refusal; a spec must not come out
        job.flop_spec(lg, [a for a in derive.derive(lg) if a.timing_type not in ("rising_edge", "falling_edge")])


@pytest.mark.parametrize("cell", ["madeup_dffs_1", "madeup_dffn_1"])
def test_flop_spec_refuses_a_flop_without_clear_with_a_job_error(flops_lib, cell):
    lg = logic.cell_logic(flops_lib, cell)
    with pytest.raises(job.JobError, match=cell):
        job.flop_spec(lg, derive.derive(lg))


# =====================================================================================
# the report: worst and write_report
# =====================================================================================

def _f(value, limit, ok=True, subject="s", gate="unseen points (plain)"):
    return dict(gate=gate, subject=subject, value=value, limit=limit, ok=ok, detail="")


@pytest.mark.parametrize("figs,want", [
    ([_f(0.3, 1.0, subject="a"), _f(1.2, 1.0, ok=False, subject="b")], "b"),
    ([_f(0.09, 0.10, subject="a"), _f(0.20, 0.25, subject="b")], "a"),      # 0.9 against 0.8 of the limit
    ([_f(0.0, 0.0, subject="a"), _f(1.0, 0.0, ok=False, subject="b")], "b"),  # verdict figures, limit 0
    ([_f(-0.5, 1.0, subject="a"), _f(0.1, 1.0, subject="b")], "b"),
], ids=["ratio", "median over its limit", "pass-fail", "negative value"])
def test_report_worst_in_both_orders(figs, want):
    assert worst(figs)["subject"] == want
    assert worst(figs[::-1])["subject"] == want


def test_report_worst_ties_keep_the_first_and_empty_is_none():
    assert worst([_f(0.5, 1.0, subject="a"), _f(0.5, 1.0, subject="b")])["subject"] == "a"
    assert worst([_f(0.5, 1.0, subject="b"), _f(0.5, 1.0, subject="a")])["subject"] == "b"
    assert worst([]) is None


def _results(gate_list, not_judged=()):
    """The results dict as etwave.job.run builds it from its gates (etwave.job.run)."""
    return {"cells": list(CELLS), "corner": "typ_1p20V_25C", "commit": "0000000",
            "command": "made up in tests/test_job_gates.py",
            "grids": {c: {"index_1": OURS[c][0], "index_2": OURS[c][1], "kit_index_1": KIT[c][0],
                          "kit_index_2": KIT[c][1]} for c in CELLS},
            "unseen_points": POINTS, "unseen_seed": job.UNSEEN_SEED,
            "constraint_arcs_not_built": [], "not_judged": list(not_judged), "files": {}, "pincaps": {},
            "parasitics": {},
            "gates": [dict(name=g.name, ok=g.ok, problems=g.problems, figures=[asdict(f) for f in g.figures])
                      for g in gate_list],
            "ok": all(g.ok for g in gate_list),
            "run": dict(points=0, cached=0, workers=0, cpu_seconds=0.0, solve_seconds=0.0, wall_seconds=0.0)}


def _report_gates(monkeypatch, tmp_path, reverse=False):
    """Every gate on made-up inputs: one unseen figure of arc A0 past (1.004), kit-median
    tables of A0 at 4, 8 (worst) and 6 % (extracted), a sense mismatch on B2, one playback
    crossing of A2 at 0.6, one pin of B past, OpenSTA read failing for A, a Yosys problem."""
    a0, a2, b2 = arc_of(A, 0), arc_of(A, 2), arc_of(B, 2)
    direct = direct_runs()
    s, c = POINTS[A][-1]
    direct[(A, a0.key)][-1]["cell_rise"] = f_ns(A, a0.key, "cell_rise", s, c) / (1 + REL_PAST)
    med = {"cell_rise": 0.04, "rise_transition": 0.08, "cell_fall": 0.06, "fall_transition": 0.02}

    def err(cell, key, q):
        return med[q] if (cell, key) == (A, a0.key) else 0.01
    w = written()
    w[B].arcs[b2.key].arc = dataclasses.replace(w[B].arcs[b2.key].arc, timing_sense="negative_unate")
    rows = playback_rows()
    r = _pb_row(rows, a2.label, "fall", 1)
    r["pwl"]["D@90%"] = r["ref"]["D@90%"] * (1 + 0.6 * 0.05)
    pc = inverter_rows("extracted")
    pt = pc[B][0].pin_times[2]
    _pc_set(pc, B, pc[B][0].pin, pc[B][0].edge, 2, pt * 1.06)
    FakeTools(monkeypatch, bad_read=(A,))
    nj: list[str] = []
    lvs = GateResult("LVS (extracted)")
    lvs.figures += job.gate_lvs(A, SimpleNamespace(ok=True, reasons=[]), True, [])
    gl = [lvs,
          job.gate_pincap("extracted", pc),
          job.gate_kit_median("extracted", written(err=err), shipped(), KIT_GRIDS, nj),
          job.gate_unseen("extracted", written(), direct, POINTS),
          job.gate_sense("extracted", w, observed_ok()),
          job.gate_playback("extracted", rows),
          job.gate_sta_read("extracted", _libs(tmp_path), tmp_path / "sta"),
          GateResult("Yosys (extracted)", [], ["yosys dfflibmap: made-up refusal to decide"])]
    if reverse:
        for g in gl:
            g.figures.reverse()
    return gl, nj


def _table_row(text, kind, arc_label):
    hits = [ln for ln in text.splitlines() if ln.startswith(f"| {kind} | {arc_label} |")]
    assert len(hits) == 1, (arc_label, hits)
    return [x.strip() for x in hits[0].strip("|").split("|")]


@pytest.mark.parametrize("reverse", [False, True], ids=["figures as made", "figures reversed"])
def test_report_on_made_up_results(monkeypatch, tmp_path, reverse):
    gl, nj = _report_gates(monkeypatch, tmp_path, reverse)
    res = _results(gl, nj)
    assert res["ok"] is False
    json.loads(json.dumps(res, default=job._json))          # what the job writes to results.json
    write_report(res, tmp_path / "report.md")
    text = (tmp_path / "report.md").read_text()
    assert "Verdict: at least one gate FAILED." in text and "every gate passed" not in text
    a0, a2, b2 = arc_of(A, 0), arc_of(A, 2), arc_of(B, 2)
    # worst per arc: the kit median's worst table of A0 is rise_transition (8 %, inside 10 %)
    pb = {f.subject: f.value for g in gl for f in g.figures if g.name.startswith("ECSM playback")}
    pb_a0 = max(pb[f"extracted {a0.label} {e} waveform"] for e in ("rise", "fall"))
    assert _table_row(text, "extracted", a0.label) == ["extracted", a0.label, "8.00% of 10%", "1.004x FAIL", "pass",
                                                       f"{pb_a0:.3f}x"]
    row = _table_row(text, "extracted", a2.label)
    assert row[2] == "1.00% of 10%" and row[4] == "pass" and row[5] == "0.600x"
    row = _table_row(text, "extracted", b2.label)
    assert row[4] == "FAIL" and row[5] == "-"
    # every arc of every cell has its row
    for a in ALL_ARCS:
        _table_row(text, "extracted", a.label)
    # failed figures and undecided checks are listed
    sub = subject("extracted", a0, "cell_rise")
    assert any(ln.startswith(f"- FAIL unseen points (extracted): {sub}: 1.004x FAIL (worst at slew")
               for ln in text.splitlines())
    assert f"- FAIL sense (extracted): extracted {b2.label}: FAIL (written clear/negative_unate" in text
    assert f"- FAIL pin capacitance (extracted): extracted {B} CLK inverter check: 1.200x FAIL" in text
    assert f"- FAIL OpenSTA read (extracted): extracted {A} read with no warning or error: FAIL (" in text
    assert "- COULD NOT DECIDE Yosys (extracted): yosys dfflibmap: made-up refusal to decide" in text
    assert sum(ln.startswith("- FAIL ") for ln in text.splitlines()) == 4
    # the arc the kit lacks is listed as not judged
    assert f"- extracted {arc_of(B, 1).label}: no shipped timing group of this key, so no kit median" in text
    # other gates, each with its worst figure
    other = {ln.split("|")[1].strip(): ln for ln in text.splitlines() if ln.startswith("| ") and " figures) |" in ln}
    assert "1.200x FAIL (5 figures)" in other["pin capacitance (extracted)"]
    assert f"{B} CLK inverter check" in other["pin capacitance (extracted)"]
    assert "FAIL (2 figures)" in other["OpenSTA read (extracted)"]
    assert "- (0 figures)" in other["Yosys (extracted)"]
    assert "pass (2 figures)" in other["LVS (extracted)"]


def test_report_all_pass(tmp_path):
    res = _results([job.gate_unseen("plain", written(), direct_runs(), POINTS),
                    job.gate_sense("plain", written(), observed_ok())])
    assert res["ok"] is True
    write_report(res, tmp_path / "report.md")
    text = (tmp_path / "report.md").read_text()
    assert "every gate passed" in text and "FAIL" not in text
    assert "## Figures that failed and checks that could not decide\n\nNone." in text


def test_report_states_each_cells_grid_and_the_number_of_unseen_points(tmp_path):
    res = _results([job.gate_unseen("plain", written(), direct_runs(), POINTS)])
    write_report(res, tmp_path / "report.md")
    text = (tmp_path / "report.md").read_text()
    grid = [ln for ln in text.splitlines() if "Grid" in ln or "grid" in ln.split(":")[0]]
    assert "None" not in "\n".join(grid), grid
    for c in CELLS:
        assert str(OURS[c][1]) in text and str(KIT[c][1]) in text
    n = sum(len(p) for p in POINTS.values())
    assert f"Unseen points: {n}" in text


@pytest.mark.parametrize("i1,i2", [
    ([0.1, 0.2], [0.001, 0.02, 0.08, 0.08, 0.3]),     # a repeated kit load
    ([0.1, 0.2], [0.001, 0.02, 0.3, 0.08]),           # kit loads out of order
    ([0.2, 0.1], [0.001, 0.02, 0.3]),                 # a decreasing slew axis
    ([0.1, 0.1, 0.2], [0.001, 0.02, 0.3]),            # a repeated slew
], ids=["repeated-load", "loads-out-of-order", "decreasing-slews", "repeated-slew"])
def test_our_grid_refuses_a_kit_axis_not_strictly_increasing(i1, i2):
    with pytest.raises(job.JobError):
        job.our_grid(i1, i2)


# ---- the sense gate judges every grid point, not the union of their edges
@pytest.mark.parametrize("bad_point", [0, 3, 6])
@pytest.mark.parametrize("k", [0, 1])
def test_sense_one_point_of_one_arc_against_the_written_sense_fails(bad_point, k):
    """Per point: the clock arc shows both output edges from a rising CLK at every point but
    one, where it shows one edge only; the clear arc shows Q falling everywhere but at one
    point, where it rises.  The union over points would hide both; the gate must not."""
    good = observed_ok()
    obs = {key: [set(v) for _ in range(7)] for key, v in good.items()}
    a = arc_of(A, k)
    flip = {"rising_edge": {RR}, "clear": {FR}, "preset": {FF}}[a.timing_type]
    obs[(a.cell, a.key)][bad_point] = flip
    g = job.gate_sense("plain", written(), obs)
    assert not g.ok and not g.problems
    failing = [f for f in g.figures if not f.ok]
    assert [f.subject for f in failing] == [f"plain {a.label}"]
    assert f"at 1 of 7 points, e.g. point {bad_point}" in failing[0].detail
    # every point agreeing passes
    obs[(a.cell, a.key)][bad_point] = set(good[(a.cell, a.key)])
    assert job.gate_sense("plain", written(), obs).ok


def test_sense_a_point_without_edges_is_a_problem():
    obs = {key: [set(v), set(v), set()] for key, v in observed_ok().items()}
    g = job.gate_sense("plain", written(), obs)
    assert not g.ok and g.problems


# ---- the playback gate requires every written waveform at every grid point
def test_playback_a_written_waveform_not_played_is_a_problem():
    w = written()
    cell = A
    cl = w[cell]
    key, res = next((k, r) for k, r in cl.arcs.items() if r.arc.timing_type == "rising_edge")
    npts = len(cl.index_1) * len(cl.index_2)
    res.ecsm = {"rise": np.zeros((len(cl.index_1), len(cl.index_2), 9))}
    other = {c: x for c, x in w.items() if c == cell}
    for r in other[cell].arcs.values():
        if r is not res:
            r.ecsm = {}
    rows = [dict(arc=res.arc.label, key=key, edge="rise", slew=0.1, load=0.01,
                 ref={n: 1e-10 for n in NAMES}, pwl={n: 1e-10 for n in NAMES}) for _ in range(npts)]
    assert job.gate_playback("plain", rows, other).ok
    g = job.gate_playback("plain", rows[:-1], other)
    assert not g.ok and any(f"{npts - 1} of the {npts} written waveforms" in p for p in g.problems)
    g = job.gate_playback("plain", [], other)
    assert not g.ok


# ---- exit status: 2 when the job cannot run, with a results.json that says so
def test_job_that_cannot_run_exits_2_and_says_why(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK", "ihp-sg13g2")
    out = tmp_path / "out"
    (out).mkdir()
    (out / "results.json").write_text('{"ok": true}')       # an earlier run's verdict
    assert job.main(["sample", "--corner", "nokit", "--out", str(out)]) == 2
    res = json.loads((out / "results.json").read_text())
    assert res["ok"] is False and res["verdict"].startswith("could not run: JobError: unknown corner 'nokit'")
    for bad, why in ((["sample", "--cells", "sg13g2_inv_1", "--out", str(out)], "cells ['sg13g2_inv_1']"),
                     (["sample", "--kinds", "nokit", "--out", str(out)], "netlist kinds ['nokit']")):
        (out / "results.json").write_text('{"ok": true}')
        assert job.main(bad) == 2
        res = json.loads((out / "results.json").read_text())
        assert res["ok"] is False and res["verdict"].startswith(f"could not run: {why}"), res


@pytest.mark.parametrize("exc,cause", [
    (OSError(28, "No space left on device"), "could not run: OSError: [Errno 28] No space left on device"),
    (PermissionError(13, "Permission denied"), "could not run: PermissionError: [Errno 13] Permission denied"),
    (KeyError("Q_N"), "could not run: KeyError: 'Q_N' (a crash"),
    (ZeroDivisionError("division by zero"), "could not run: ZeroDivisionError: division by zero (a crash"),
])
def test_every_exception_class_is_could_not_run_with_exit_2(tmp_path, monkeypatch, exc, cause):
    """A full disk, a read-only folder or a crash of any class is could-not-run (exit 2, never
    the status of a gate miss), with a results.json that says so."""
    def boom(*a, **k):
        raise exc
    monkeypatch.setattr(job, "run", boom)
    out = tmp_path / "out"
    assert job.main(["sample", "--out", str(out)]) == 2
    res = json.loads((out / "results.json").read_text())
    assert res["ok"] is False and res["verdict"].startswith(cause), res["verdict"]


def test_a_folder_that_cannot_be_written_still_exits_2(tmp_path, monkeypatch, capsys):
    def boom(*a, **k):
        raise OSError(28, "No space left on device")
    monkeypatch.setattr(job, "run", boom)
    blocker = tmp_path / "file"
    blocker.write_text("a file where the output folder should be")
    assert job.main(["sample", "--out", str(blocker / "out")]) == 2
    err = capsys.readouterr().err
    assert "could not run: OSError" in err and "results.json could not be written" in err


def _g(name, figures=(), problems=()):
    return gates.GateResult(name, list(figures), list(problems))


@pytest.mark.parametrize("order", [0, 1])
def test_three_outcomes_of_a_run(order):
    """Every gate passed: 0; a gate missed: 1; a gate that could not decide: 2, even beside a
    miss, and never counted as a pass or a miss."""
    ok = gates.Figure("g", "s", 0.5, 1.0, True)
    bad = gates.Figure("g", "s", 1.001, 1.0, False)
    runs = [([_g("a", [ok]), _g("b", [ok])], 0, "every gate passed"),
            ([_g("a", [ok]), _g("b", [bad])], 1, "a gate missed: b"),
            ([_g("a", [ok]), _g("b", [ok], ["a probe could not run"])], 2, "could not run: b"),
            ([_g("a", [bad]), _g("b", [ok], ["a probe could not run"])], 2, "could not run: b"),
            ([_g("a", [ok]), _g("b")], 2, "could not run: b")]          # a gate that judged nothing
    for gl, status, verdict in runs:
        gl = gl[::-1] if order else gl
        res = {"ok": all(g.ok for g in gl), "verdict": job.verdict(gl)}
        assert res["verdict"] == verdict and job.exit_status(res) == status
    assert job.exit_status({"ok": True, "verdict": ""}) == 1          # no verdict is never a pass


def test_report_shows_a_listed_miss_in_the_arc_table_and_its_section(monkeypatch, tmp_path):
    limit = gates.KIT_MEDIAN_LIMIT["extracted"]
    monkeypatch.setattr(job, "LISTED_MISSES", {("extracted", A): "kit median"})
    w = written(err=lambda c, k, q: limit + 0.01, extra="nan")
    res_ = {"not_judged": [], "listed_misses": []}
    lm, out = job.gate_listed_misses("extracted", {A: w[A]}, shipped(), KIT_GRIDS, res_)
    res = _results([lm])
    res.update(listed_misses=res_["listed_misses"], left_out={"extracted": out})
    write_report(res, tmp_path / "report.md")
    text = (tmp_path / "report.md").read_text()
    assert "every gate passed" in text
    assert f"{(limit + 0.01) * 100:.2f}% of {limit * 100:.0f}% (listed miss: not written)" in text
    assert f"Left out of the written library (listed misses, on the unmet list): extracted: {A}." in text
    assert text.count("(misses)") == len(res_["listed_misses"])


def test_gate_or_problem():
    from etwave import measure
    ok = GateResult("x")
    assert job.gate_or_problem("x", lambda: ok) is ok

    def boom(e):
        def f():
            raise e
        return f
    for e in (tools.ToolError("sta said no"), measure.MeasureError("no crossing")):
        g = job.gate_or_problem("OpenSTA latch paths (plain)", boom(e))
        assert g.name == "OpenSTA latch paths (plain)" and not g.ok and g.problems == [str(e)]
    with pytest.raises(tools.ToolMissingError):
        job.gate_or_problem("x", boom(tools.ToolMissingError("sta is not on PATH")))


def test_parts_table_of_the_report():
    """The report's table of simulation per part: each part's points, cached points, CPU and
    its share of the CPU, in the order the run recorded them; nothing without parts."""
    from etwave.report import parts_table
    assert parts_table({}) == []
    t = parts_table({"extracted delay arcs": dict(points=10, cached=4, cpu_seconds=30.0, wall_seconds=5.0),
                     "extracted ECSM playback": dict(points=3, cached=0, cpu_seconds=10.0, wall_seconds=2.5)})
    assert t[2] == "| extracted delay arcs | 10 (4) | 30.0 | 75.0% | 5.0 |"
    assert t[3] == "| extracted ECSM playback | 3 (0) | 10.0 | 25.0% | 2.5 |"
    assert t[-1] == ""

"""The gate wiring of the sample job: etwave.job's gate_* functions and the report, on
made-up inputs.

Each gate gets a case just past its limit on each side and for each term of the verdict
(the relative 5 % and the absolute 2 ps term of the unseen-point limit; the extracted and
plain kit-median limits), a case just inside, cases in which a single quantity, point,
crossing or edge fails while the rest pass, unequal inputs in both orders where a worst,
least or greatest value is judged or reported, and inputs removed or garbled, which must
not pass (etwave specification, section "CI must run this check on every landing").

No simulation is run, no kit file is read and no tool is started: the tables are made from
exactly bilinear functions (so that bilinear lookup off the grid gives the function's value),
the tool functions of etwave.tools are replaced by stand-ins that return given verdicts and
values, and LVS results are plain objects.  The judging functions of etwave.gates have
their own tests in tests/test_gates.py and are not tested again here; nor are the tools'
parsers, nor etwave.job.run end to end.
"""
from __future__ import annotations

import math
from dataclasses import asdict
from types import SimpleNamespace

import numpy as np
import pytest

from etwave import gates, job, tools
from etwave.characterise import QUANTITIES, ArcTables
from etwave.report import write_report

PS = 1e-12
REL_PAST, REL_INSIDE = 0.0502, 0.049       # relative error, against the 5 % term
ABS_PAST, ABS_INSIDE = 2.05, 1.95          # ps, against the 2 ps term
SIDES = [+1, -1]
SIDE_IDS = ["high", "low"]


def _does_not_pass(call) -> bool:
    """True when the gate raises or returns a result that is not ok."""
    try:
        g = call()
    except Exception:       # noqa: BLE001 - any refusal to decide is a failure, never a pass
        return True
    return not g.ok


def _fig(g, subject):
    hits = [f for f in g.figures if f.subject == subject]
    assert len(hits) == 1, f"{len(hits)} figures named {subject!r} in {[f.subject for f in g.figures]}"
    return hits[0]


def _failing(g):
    return sorted(f.subject for f in g.figures if not f.ok)


# =====================================================================================
# made-up tables: exactly bilinear in (slew ns, load pF), in ns
# =====================================================================================

INDEX_1 = [0.02, 0.1, 0.5, 2.0]              # slew, ns
INDEX_2 = [0.001, 0.02, 0.08, 0.3, 0.6]      # load, pF
# a + b*slew + c*load + d*slew*load (ns); rise and fall differ by far more than 5 %
COEF = {
    "cell_rise": (0.30, 0.25, 2.0, 0.4),
    "rise_transition": (0.012, 0.05, 1.5, 0.2),
    "cell_fall": (0.52, 0.35, 2.9, 1.3),
    "fall_transition": (0.008, 0.06, 2.6, 0.1),
}
# off-grid points (slew ns, load pF): both axes off the grid; points 3, 5 in the last slew
# interval, 4, 5 in the last load interval (5 in both)
POINTS = ((0.05, 0.01), (0.3, 0.05), (0.7, 0.15), (1.5, 0.04), (0.07, 0.45), (1.8, 0.5))
# relative errors of the table against the direct run at each point, all well inside
BASE = {
    "cell_rise": (0.012, -0.018, 0.02, -0.007, 0.015, -0.022),
    "rise_transition": (-0.01, 0.021, -0.016, 0.009, -0.024, 0.013),
    "cell_fall": (0.019, 0.006, -0.021, 0.017, -0.011, 0.024),
    "fall_transition": (-0.023, -0.008, 0.014, -0.019, 0.022, 0.01),
}


def f_true(q, s, c):
    a, b, cc, d = COEF[q]
    return a + b * s + cc * c + d * s * c


def written_arc(tu=1e-9):
    scale = 1e-9 / tu                       # library units per ns
    w = {"index_1": list(INDEX_1), "index_2": list(INDEX_2), "time_unit_s": tu}
    for q in QUANTITIES:
        w[q] = np.array([[f_true(q, s, c) * scale for c in INDEX_2] for s in INDEX_1])
    return w


def direct_runs(tu=1e-9, base=True):
    """The 'direct ngspice' values at POINTS (library units): the table's value divided by
    (1 + BASE error), so that (table - direct) / direct is exactly the BASE error."""
    scale = 1e-9 / tu
    out = []
    for k, (s, c) in enumerate(POINTS):
        out.append({q: f_true(q, s, c) * scale / (1 + (BASE[q][k] if base else 0.0)) for q in QUANTITIES})
    return out


def test_made_up_inputs_are_what_they_claim():
    for s, c in POINTS:
        assert s not in INDEX_1 and c not in INDEX_2
        assert INDEX_1[0] < s and INDEX_2[0] < c
    assert [p for p in POINTS if p[0] > INDEX_1[-2]] and [p for p in POINTS if p[1] > INDEX_2[-2]]
    assert any(s > INDEX_1[-2] and c > INDEX_2[-2] for s, c in POINTS)
    w = written_arc()
    for q in QUANTITIES:            # all corners of every table differ
        t = w[q]
        assert len({t[0, 0], t[0, -1], t[-1, 0], t[-1, -1]}) == 4
    # rise and fall differ by more than the tolerance everywhere
    for s, c in POINTS:
        assert abs(f_true("cell_rise", s, c) / f_true("cell_fall", s, c) - 1) > 0.1
        assert abs(f_true("rise_transition", s, c) / f_true("fall_transition", s, c) - 1) > 0.1


def test_unseen_exact_tables_pass_with_zero_error():
    g = job.gate_unseen("extracted", written_arc(), direct_runs(base=False), POINTS)
    assert g.ok and len(g.figures) == len(QUANTITIES)
    for f in g.figures:
        assert f.value < 1e-9 and f.limit == 1.0


@pytest.mark.parametrize("tu", [1e-9, 1e-12], ids=["ns", "ps"])
def test_unseen_all_inside_pass(tu):
    g = job.gate_unseen("plain", written_arc(tu), direct_runs(tu), POINTS)
    assert g.ok, [(f.subject, f.value, f.detail) for f in g.figures]
    assert [f.subject for f in g.figures] == [f"plain {q}" for q in QUANTITIES]
    for f in g.figures:
        assert 0.1 < f.value < 0.5


# (quantity, point index, term): relative cases have a reference whose 5 % is over 2 ps,
# absolute cases one whose 5 % is under 2 ps
UNSEEN_CASES = [
    ("cell_rise", 1, "rel"),
    ("cell_fall", 5, "rel"),
    ("rise_transition", 2, "rel"),
    ("fall_transition", 4, "rel"),
    ("cell_rise", 3, "rel"),
    ("rise_transition", 0, "abs"),
    ("fall_transition", 0, "abs"),
]


def _plant(direct, q, k, term, side, amount, tu):
    """Set direct[k][q] so that the table is above (side +1) or below (-1) it by `amount`:
    a relative error (of the direct value) for term 'rel', picoseconds for 'abs'."""
    true = direct_runs(tu, base=False)[k][q]
    if term == "rel":
        direct[k][q] = true / (1 + side * amount)
    else:
        direct[k][q] = true - side * amount * PS / tu
    return direct


@pytest.mark.parametrize("tu", [1e-9, 1e-12], ids=["ns", "ps"])
@pytest.mark.parametrize("side", SIDES, ids=SIDE_IDS)
@pytest.mark.parametrize("q,k,term", UNSEEN_CASES, ids=[f"{q}-p{k}-{t}" for q, k, t in UNSEEN_CASES])
@pytest.mark.parametrize("past", [True, False], ids=["past", "inside"])
def test_unseen_one_point_of_one_quantity(q, k, term, side, past, tu):
    direct = direct_runs(tu)
    true_s = direct_runs(tu, base=False)[k][q] * tu
    # the case is in the regime it claims
    assert (0.05 * true_s > 2 * PS * 1.05) if term == "rel" else (0.05 * true_s < 2 * PS * 0.95)
    amount = {("rel", True): REL_PAST, ("rel", False): REL_INSIDE,
              ("abs", True): ABS_PAST, ("abs", False): ABS_INSIDE}[term, past]
    _plant(direct, q, k, term, side, amount, tu)
    g = job.gate_unseen("extracted", written_arc(tu), direct, POINTS)
    assert _failing(g) == ([f"extracted {q}"] if past else [])
    assert g.ok is (not past)
    f = _fig(g, f"extracted {q}")
    assert f.value == pytest.approx(amount / 0.05 if term == "rel" else amount / 2.0, rel=1e-6)
    s, c = POINTS[k]
    assert f"worst at slew {s} load {c}:" in f.detail          # the planted point is the worst
    err_ps = side * (amount * direct[k][q] * tu / PS if term == "rel" else amount)
    assert f"({err_ps:+.2f} ps," in f.detail                    # sign: table minus ngspice
    for other in QUANTITIES:
        if other != q:
            assert _fig(g, f"extracted {other}").value < 0.5


def test_unseen_worst_point_in_both_orders():
    # two points of one quantity off by 0.6 and 1.2 of their allowance: the 1.2 one is
    # named, whichever order the points come in
    q = "cell_fall"

    def run(points_order):
        pts = [POINTS[i] for i in points_order]
        direct = [direct_runs(base=False)[i] for i in points_order]
        for i, frac in ((1, 0.6 * 0.05), (4, 1.2 * 0.05)):
            j = points_order.index(i)
            direct[j][q] = f_true(q, *POINTS[i]) / (1 + frac)
        return job.gate_unseen("plain", written_arc(), direct, pts)

    for order in ([0, 1, 2, 3, 4, 5], [5, 4, 3, 2, 1, 0], [4, 0, 1, 2, 3, 5]):
        g = run(order)
        f = _fig(g, f"plain {q}")
        assert not f.ok and f.value == pytest.approx(1.2, rel=1e-6)
        assert f"worst at slew {POINTS[4][0]} load {POINTS[4][1]}:" in f.detail
    # and the larger on the other point
    direct = direct_runs(base=False)
    direct[1][q] = f_true(q, *POINTS[1]) / (1 - 0.9 * 0.05)
    direct[4][q] = f_true(q, *POINTS[4]) / (1 + 0.3 * 0.05)
    f = _fig(job.gate_unseen("plain", written_arc(), direct, POINTS), f"plain {q}")
    assert f.ok and f.value == pytest.approx(0.9, rel=1e-6)
    assert f"worst at slew {POINTS[1][0]} load {POINTS[1][1]}:" in f.detail


def test_unseen_nan_in_direct_raises():
    direct = direct_runs()
    direct[3]["rise_transition"] = math.nan
    with pytest.raises(ValueError):
        job.gate_unseen("plain", written_arc(), direct, POINTS)


def test_unseen_nan_in_table_raises():
    w = written_arc()
    w["cell_fall"][2, 3] = math.nan        # used by point 2 (0.7, 0.15)
    with pytest.raises(ValueError):
        job.gate_unseen("plain", w, direct_runs(), POINTS)


@pytest.mark.parametrize("q", QUANTITIES)
def test_unseen_missing_quantity_in_direct_raises(q):
    direct = direct_runs()
    del direct[2][q]
    with pytest.raises(KeyError):
        job.gate_unseen("plain", written_arc(), direct, POINTS)


@pytest.mark.parametrize("key", list(QUANTITIES) + ["index_1", "index_2", "time_unit_s"])
def test_unseen_missing_key_in_written_raises(key):
    w = written_arc()
    del w[key]
    with pytest.raises(KeyError):
        job.gate_unseen("plain", w, direct_runs(), POINTS)


def test_unseen_direct_one_point_short_fails():
    assert _does_not_pass(lambda: job.gate_unseen("plain", written_arc(), direct_runs()[:-1], POINTS))


def test_unseen_no_points_fails():
    assert _does_not_pass(lambda: job.gate_unseen("plain", written_arc(), [], ()))


def test_unseen_table_of_wrong_shape_fails():
    w = written_arc()
    w["cell_rise"] = w["cell_rise"][:, :-1]
    assert _does_not_pass(lambda: job.gate_unseen("plain", w, direct_runs(), POINTS))


def test_job_points_are_off_the_grid_they_claim():
    # the job's own unseen and STA points: STA_POINT is one of the unseen points
    assert job.STA_POINT in job.UNSEEN_POINTS
    assert len(set(job.UNSEEN_POINTS)) == len(job.UNSEEN_POINTS)


# =====================================================================================
# kit median
# =====================================================================================

def kit_ref():
    """A made-up reference shaped like job.kit_arc's return value (library units)."""
    r = {"index_1": list(INDEX_1), "index_2": list(INDEX_2)}
    for q in QUANTITIES:
        r[q] = np.array([[f_true(q, s, c) for c in INDEX_2] for s in INDEX_1])
    return r


def arc_with_errors(errors: dict, kind="extracted", ref=None):
    """ArcTables whose tables are ref * (1 + errors[q]) (errors: scalar or 4x5 array)."""
    ref = ref or kit_ref()
    tables = {q: ref[q] * (1 + np.broadcast_to(np.asarray(errors.get(q, 0.0), dtype=float), ref[q].shape))
              for q in QUANTITIES}
    return ArcTables(cell="sg13g2_dfrbp_1", kind=kind, corner="typ_1p20V_25C",
                     index_1=list(ref["index_1"]), index_2=list(ref["index_2"]), tables=tables)


def _mixed_signs(mag):
    """A 4x5 pattern of errors of magnitude `mag` with both signs."""
    sign = np.where((np.arange(20).reshape(4, 5) * 7) % 3 == 0, -1.0, 1.0)
    return mag * sign


@pytest.mark.parametrize("kind", ["extracted", "plain"])
@pytest.mark.parametrize("side", SIDES, ids=SIDE_IDS)
def test_kit_median_every_quantity_past_fails(kind, side):
    limit = gates.KIT_MEDIAN_LIMIT[kind]
    g = job.gate_kit_median(kind, arc_with_errors({q: side * (limit + 0.002) for q in QUANTITIES}, kind),
                            kit_ref())
    assert not g.ok and not g.problems
    assert _failing(g) == sorted(f"{kind} {q}" for q in QUANTITIES)
    for f in g.figures:
        assert f.value == pytest.approx(limit + 0.002, rel=1e-6) and f.limit == limit


@pytest.mark.parametrize("kind", ["extracted", "plain"])
@pytest.mark.parametrize("side", SIDES, ids=SIDE_IDS)
def test_kit_median_every_quantity_inside_passes(kind, side):
    limit = gates.KIT_MEDIAN_LIMIT[kind]
    g = job.gate_kit_median(kind, arc_with_errors({q: side * (limit - 0.002) for q in QUANTITIES}, kind),
                            kit_ref())
    assert g.ok
    for f in g.figures:
        assert f.value == pytest.approx(limit - 0.002, rel=1e-6)


@pytest.mark.parametrize("kind", ["extracted", "plain"])
def test_kit_median_mixed_signs_inside_passes(kind):
    limit = gates.KIT_MEDIAN_LIMIT[kind]
    g = job.gate_kit_median(kind, arc_with_errors({q: _mixed_signs(limit - 0.002) for q in QUANTITIES}, kind),
                            kit_ref())
    assert g.ok


@pytest.mark.parametrize("kind", ["extracted", "plain"])
@pytest.mark.parametrize("side", SIDES, ids=SIDE_IDS)
@pytest.mark.parametrize("q", QUANTITIES)
def test_kit_median_one_quantity_past(kind, side, q):
    limit = gates.KIT_MEDIAN_LIMIT[kind]
    errors = {o: _mixed_signs(0.5 * limit) for o in QUANTITIES}
    errors[q] = side * (limit + 0.002)
    g = job.gate_kit_median(kind, arc_with_errors(errors, kind), kit_ref())
    assert _failing(g) == [f"{kind} {q}"]
    assert not g.ok
    assert _fig(g, f"{kind} {q}").value == pytest.approx(limit + 0.002, rel=1e-6)


def test_kit_median_limits_follow_the_kind():
    # 0.15 everywhere: past the extracted limit, inside the plain one
    assert not job.gate_kit_median("extracted", arc_with_errors({q: 0.15 for q in QUANTITIES}), kit_ref()).ok
    assert job.gate_kit_median("plain", arc_with_errors({q: 0.15 for q in QUANTITIES}), kit_ref()).ok


@pytest.mark.parametrize("axis", ["index_1", "index_2"])
@pytest.mark.parametrize("how", ["one value", "one point short"])
def test_kit_median_other_grid_is_a_problem(axis, how):
    arc = arc_with_errors({})
    ref = kit_ref()
    if how == "one value":
        ref[axis] = list(ref[axis])
        ref[axis][-1] *= 1.01
    else:
        setattr(arc, axis, list(getattr(arc, axis))[:-1])
    g = job.gate_kit_median("plain", arc, ref)
    assert not g.ok
    assert g.problems and "grid" in g.problems[0]


@pytest.mark.parametrize("lo,hi", [(-0.20, 0.30), (-0.30, 0.20)], ids=["max larger", "min larger"])
@pytest.mark.parametrize("swap", [False, True], ids=["min first", "max first"])
def test_kit_median_detail_is_min_then_max(lo, hi, swap):
    e = np.zeros((4, 5))
    a, b = (1, 3), (2, 0)
    e[a], e[b] = (hi, lo) if swap else (lo, hi)
    g = job.gate_kit_median("plain", arc_with_errors({"cell_fall": e}), kit_ref())
    f = _fig(g, "plain cell_fall")
    assert f.ok                                     # the median is 0
    assert f"from {lo:+.3f} to {hi:+.3f}" in f.detail, f.detail


def test_kit_median_nan_in_table_raises():
    arc = arc_with_errors({})
    arc.tables["rise_transition"][1, 2] = math.nan
    with pytest.raises(ValueError):
        job.gate_kit_median("plain", arc, kit_ref())


def test_kit_median_zero_reference_raises():
    ref = kit_ref()
    ref["cell_rise"][0, 0] = 0.0
    with pytest.raises(ValueError):
        job.gate_kit_median("plain", arc_with_errors({}), ref)


@pytest.mark.parametrize("where", ["arc", "ref"])
def test_kit_median_missing_quantity_raises(where):
    arc, ref = arc_with_errors({}), kit_ref()
    if where == "arc":
        del arc.tables["fall_transition"]
    else:
        del ref["fall_transition"]
    with pytest.raises(KeyError):
        job.gate_kit_median("plain", arc, ref)


def test_kit_median_table_of_other_shape_fails():
    arc = arc_with_errors({})
    arc.tables["cell_fall"] = arc.tables["cell_fall"][:, :4]
    assert _does_not_pass(lambda: job.gate_kit_median("plain", arc, kit_ref()))


# =====================================================================================
# ECSM playback
# =====================================================================================

NAMES = ("D@10%", "D@50%", "D@90%", "Db@50%")
SLEW_LOAD = ((0.1, 0.02), (0.5, 0.08), (2.0, 0.3))
REF_PS = {   # per row, per crossing; D@10% is under 40 ps (the 2 ps term decides), the rest over
    "rise": ((28, 95, 210, 520), (31, 120, 260, 610), (36, 180, 390, 780)),
    "fall": ((22, 80, 170, 450), (26, 105, 230, 540), (33, 150, 330, 690)),
}
ERR = {      # relative errors of the playback, all well inside
    "rise": ((0.01, -0.012, 0.008, -0.02), (-0.015, 0.018, -0.004, 0.011), (0.02, -0.006, 0.013, -0.017)),
    "fall": ((-0.018, 0.009, -0.014, 0.016), (0.012, -0.021, 0.005, -0.009), (-0.007, 0.015, -0.019, 0.02)),
}


def playback_rows(err=True):
    rows = []
    for i, (s, c) in enumerate(SLEW_LOAD):
        r = {"i": i, "j": i, "slew": s, "load": c}
        for edge in ("rise", "fall"):
            ref = {n: REF_PS[edge][i][k] * PS for k, n in enumerate(NAMES)}
            r[f"ref_{edge}"] = ref
            r[f"pwl_{edge}"] = {n: ref[n] * (1 + (ERR[edge][i][k] if err else 0.0)) for k, n in enumerate(NAMES)}
        rows.append(r)
    return rows


def test_playback_equal_passes():
    g = job.gate_playback("plain", playback_rows(err=False))
    assert g.ok and [f.subject for f in g.figures] == ["plain Q rise waveform", "plain Q fall waveform"]
    assert all(f.value == 0.0 for f in g.figures)


def test_playback_inside_passes():
    g = job.gate_playback("plain", playback_rows())
    assert g.ok and all(0.2 < f.value < 0.5 for f in g.figures)


# (edge, row, crossing, term)
PLAYBACK_CASES = [
    ("rise", 1, "Db@50%", "rel"),
    ("rise", 0, "D@50%", "rel"),
    ("fall", 2, "D@90%", "rel"),
    ("fall", 0, "Db@50%", "rel"),
    ("rise", 2, "D@10%", "abs"),
    ("fall", 1, "D@10%", "abs"),
]


@pytest.mark.parametrize("side", SIDES, ids=SIDE_IDS)
@pytest.mark.parametrize("edge,row,name,term", PLAYBACK_CASES,
                         ids=[f"{e}-r{r}-{n}-{t}" for e, r, n, t in PLAYBACK_CASES])
@pytest.mark.parametrize("past", [True, False], ids=["past", "inside"])
def test_playback_one_crossing(edge, row, name, term, side, past):
    rows = playback_rows()
    ref = rows[row][f"ref_{edge}"][name]
    assert (0.05 * ref > 2.1 * PS) if term == "rel" else (0.05 * ref < 1.9 * PS)
    if term == "rel":
        amount = REL_PAST if past else REL_INSIDE
        rows[row][f"pwl_{edge}"][name] = ref * (1 + side * amount)
        expect = amount / 0.05
    else:
        amount = ABS_PAST if past else ABS_INSIDE
        rows[row][f"pwl_{edge}"][name] = ref + side * amount * PS
        expect = amount / 2.0
    g = job.gate_playback("extracted", rows)
    other = "fall" if edge == "rise" else "rise"
    f, fo = _fig(g, f"extracted Q {edge} waveform"), _fig(g, f"extracted Q {other} waveform")
    assert f.ok is (not past) and fo.ok and g.ok is (not past)
    assert f.value == pytest.approx(expect, rel=1e-6)
    s, c = SLEW_LOAD[row]
    assert f"worst {name} at slew {s} load {c}:" in f.detail, f.detail


@pytest.mark.parametrize("big_first", [True, False])
def test_playback_worst_in_both_row_orders(big_first):
    # two planted errors on the rise edge: 0.7 and 1.3 of the allowance; the 1.3 one is named
    rows = playback_rows(err=False)
    big, small = (0, "D@90%"), (2, "Db@50%")
    if not big_first:
        big, small = small, big
    for (r, n), frac in ((big, 1.3), (small, 0.7)):
        ref = rows[r]["ref_rise"][n]
        rows[r]["pwl_rise"][n] = ref * (1 - frac * 0.05)
    s, c = SLEW_LOAD[big[0]]
    for order in (rows, rows[::-1], [rows[1], rows[2], rows[0]]):
        f = _fig(job.gate_playback("plain", order), "plain Q rise waveform")
        assert not f.ok and f.value == pytest.approx(1.3, rel=1e-6)
        assert f"worst {big[1]} at slew {s} load {c}:" in f.detail, f.detail


def test_playback_nan_raises():
    rows = playback_rows()
    rows[1]["pwl_fall"]["D@50%"] = math.nan
    with pytest.raises(ValueError):
        job.gate_playback("plain", rows)


@pytest.mark.parametrize("row", [0, 1, 2])
@pytest.mark.parametrize("side", ["pwl", "ref"])
def test_playback_crossing_missing_in_one_row_fails(row, side):
    # one crossing is removed from one row's playback or reference: the gate must not pass
    rows = playback_rows()
    del rows[row][f"{side}_rise"]["D@90%"]
    assert _does_not_pass(lambda: job.gate_playback("plain", rows))


@pytest.mark.parametrize("row", [0, 1, 2])
def test_playback_crossing_missing_in_both_of_one_row_fails(row):
    # the same crossing removed from one row's reference and playback alike: that row is
    # not measured as the others are, and the gate must not pass
    rows = playback_rows()
    del rows[row]["ref_fall"]["Db@50%"]
    del rows[row]["pwl_fall"]["Db@50%"]
    assert _does_not_pass(lambda: job.gate_playback("plain", rows))


def test_playback_no_rows_fails():
    assert _does_not_pass(lambda: job.gate_playback("plain", []))


def test_playback_edge_missing_fails():
    rows = playback_rows()
    del rows[2]["pwl_fall"]
    assert _does_not_pass(lambda: job.gate_playback("plain", rows))


# =====================================================================================
# OpenSTA (tool functions replaced)
# =====================================================================================

BIG = {"cell_rise": 0.48, "rise_transition": 0.23, "cell_fall": 0.57, "fall_transition": 0.16}    # ns
SMALL = {"cell_rise": 0.031, "rise_transition": 0.018, "cell_fall": 0.026, "fall_transition": 0.035}  # ns


class FakeSta:
    def __init__(self, monkeypatch, verdict, clk):
        self.verdict, self.clk, self.calls = verdict, clk, []
        monkeypatch.setattr(tools, "sta_read_check", self.read_check)
        monkeypatch.setattr(tools, "sta_clk_to_q", self.clk_to_q)

    def read_check(self, lib_paths, extra=(), **kw):
        self.calls.append(("read", [str(p) for p in lib_paths]))
        return self.verdict

    def clk_to_q(self, lib_path, cell, clk_slew_ns, load_pf, **kw):
        self.calls.append(("clk_to_q", str(lib_path), cell, clk_slew_ns, load_pf))
        if isinstance(self.clk, Exception):
            raise self.clk
        return self.clk


def _clk(direct_ns, **change):
    """sta_clk_to_q's return value equal to direct_ns, with changes {edge_what: value}."""
    r = {"rise": (direct_ns["cell_rise"], direct_ns["rise_transition"]),
         "fall": (direct_ns["cell_fall"], direct_ns["fall_transition"]), "report": ""}
    for key, v in change.items():
        edge, what = key.split("_")
        d, s = r[edge]
        r[edge] = (v, s) if what == "arrival" else (d, v)
    return r


def _ok_verdict():
    return tools.ToolVerdict(True, [], "")


STA_SUBJECTS = ["read with no warning or error", "CLK->Q rise arrival", "Q rise slew",
                "CLK->Q fall arrival", "Q fall slew"]


@pytest.mark.parametrize("tu", [1e-9, 1e-12], ids=["ns", "ps"])
def test_sta_all_equal_passes(monkeypatch, tmp_path, tu):
    fake = FakeSta(monkeypatch, _ok_verdict(), _clk(BIG))
    direct = {q: v * 1e-9 / tu for q, v in BIG.items()}           # library units
    g = job.gate_sta("plain", tmp_path / "x.lib", "sg13g2_dfrbp_1", direct, tu, tmp_path)
    assert g.ok, [(f.subject, f.value, f.detail) for f in g.figures]
    assert [f.subject for f in g.figures] == [f"plain {s}" for s in STA_SUBJECTS]
    assert all(f.value < 1e-9 for f in g.figures)
    # the job's STA point and the given library are what OpenSTA is asked about
    assert fake.calls[0] == ("read", [str(tmp_path / "x.lib")])
    assert fake.calls[1] == ("clk_to_q", str(tmp_path / "x.lib"), "sg13g2_dfrbp_1", *job.STA_POINT)


STA_CASES = [(e, w) for e in ("rise", "fall") for w in ("arrival", "slew")]
STA_Q = {("rise", "arrival"): "cell_rise", ("rise", "slew"): "rise_transition",
         ("fall", "arrival"): "cell_fall", ("fall", "slew"): "fall_transition"}


@pytest.mark.parametrize("side", SIDES, ids=SIDE_IDS)
@pytest.mark.parametrize("term", ["rel", "abs"])
@pytest.mark.parametrize("edge,what", STA_CASES, ids=[f"{e}-{w}" for e, w in STA_CASES])
@pytest.mark.parametrize("past", [True, False], ids=["past", "inside"])
def test_sta_one_figure(monkeypatch, tmp_path, edge, what, term, side, past):
    base = BIG if term == "rel" else SMALL
    q = STA_Q[edge, what]
    ref_ns = base[q]
    assert (0.05 * ref_ns * 1e-9 > 2.1 * PS) if term == "rel" else (0.05 * ref_ns * 1e-9 < 1.9 * PS)
    if term == "rel":
        amount = REL_PAST if past else REL_INSIDE
        value, expect = ref_ns * (1 + side * amount), amount / 0.05
    else:
        amount = ABS_PAST if past else ABS_INSIDE
        value, expect = ref_ns + side * amount * 1e-3, amount / 2.0
    FakeSta(monkeypatch, _ok_verdict(), _clk(base, **{f"{edge}_{what}": value}))
    g = job.gate_sta("extracted", tmp_path / "x.lib", "sg13g2_dfrbp_1", dict(base), 1e-9, tmp_path)
    subject = f"extracted CLK->Q {edge} arrival" if what == "arrival" else f"extracted Q {edge} slew"
    assert _failing(g) == ([subject] if past else [])
    assert g.ok is (not past)
    assert _fig(g, subject).value == pytest.approx(expect, rel=1e-6)


def test_sta_read_warning_fails_only_the_read_figure(monkeypatch, tmp_path):
    warn = "sta printed: Warning: x.lib line 12, default_max_transition is 0.0."
    FakeSta(monkeypatch, tools.ToolVerdict(False, [warn], warn), _clk(BIG))
    g = job.gate_sta("plain", tmp_path / "x.lib", "sg13g2_dfrbp_1", dict(BIG), 1e-9, tmp_path)
    assert _failing(g) == ["plain read with no warning or error"]
    assert not g.ok
    assert warn in _fig(g, "plain read with no warning or error").detail


@pytest.mark.parametrize("err", [tools.ToolError("no data arrival time in the report"),
                                 tools.ToolMissingError("sta is not on PATH")], ids=["ToolError", "missing"])
def test_sta_clk_to_q_error_is_a_problem(monkeypatch, tmp_path, err):
    FakeSta(monkeypatch, _ok_verdict(), err)
    g = job.gate_sta("plain", tmp_path / "x.lib", "sg13g2_dfrbp_1", dict(BIG), 1e-9, tmp_path)
    assert not g.ok
    assert g.problems and str(err) in g.problems[0]


@pytest.mark.parametrize("garble", ["nan delay", "no fall", "direct missing quantity"])
def test_sta_garbled_input_fails(monkeypatch, tmp_path, garble):
    clk = _clk(BIG)
    direct = dict(BIG)
    if garble == "nan delay":
        clk["rise"] = (math.nan, clk["rise"][1])
    elif garble == "no fall":
        del clk["fall"]
    else:
        del direct["fall_transition"]
    FakeSta(monkeypatch, _ok_verdict(), clk)
    assert _does_not_pass(lambda: job.gate_sta("plain", tmp_path / "x.lib", "sg13g2_dfrbp_1",
                                               direct, 1e-9, tmp_path))


# =====================================================================================
# Yosys (tool function replaced) and LVS
# =====================================================================================

@pytest.mark.parametrize("ok", [True, False])
def test_yosys_verdict_is_the_figure(monkeypatch, tmp_path, ok):
    calls = []

    def fake(lib_path, cell, **kw):
        calls.append((str(lib_path), cell, kw.get("expect_pins")))
        return tools.YosysVerdict(ok, [] if ok else ["dfflibmap mapped 0 instances of sg13g2_dfrbp_1"], "")

    monkeypatch.setattr(tools, "yosys_check", fake)
    g = job.gate_yosys("plain", tmp_path / "x.lib", "sg13g2_dfrbp_1", tmp_path)
    assert g.ok is ok and len(g.figures) == 1 and g.figures[0].ok is ok
    if not ok:
        assert "dfflibmap" in g.figures[0].detail
    assert calls == [(str(tmp_path / "x.lib"), "sg13g2_dfrbp_1",
                      {"clk": "CLK", "d": "D", "rst_n": "RESET_B", "q": "Q"})]


def test_yosys_check_raising_fails(monkeypatch, tmp_path):
    def fake(lib_path, cell, **kw):
        raise tools.ToolError("yosys did not reach its final marker")

    monkeypatch.setattr(tools, "yosys_check", fake)
    assert _does_not_pass(lambda: job.gate_yosys("plain", tmp_path / "x.lib", "sg13g2_dfrbp_1", tmp_path))


@pytest.mark.parametrize("lvs_ok,same,passes", [(True, True, True), (True, False, False),
                                                (False, True, False), (False, False, False)],
                         ids=["both ok", "devices differ", "lvs fails", "both fail"])
def test_lvs(lvs_ok, same, passes):
    result = SimpleNamespace(ok=lvs_ok, reasons=[] if lvs_ok else ["netgen: netlists do not match"])
    why = [] if same else ["M3: L 0.13 um against 0.26 um"]
    g = job.gate_lvs(result, same, why)
    assert g.ok is passes
    assert [f.ok for f in g.figures] == [lvs_ok, same]
    if not lvs_ok:
        assert "do not match" in g.figures[0].detail
    if not same:
        assert "0.26 um" in g.figures[1].detail


# =====================================================================================
# the report
# =====================================================================================

def _results(gate_list):
    """The results dict as etwave.job.run builds it from its gates."""
    return {"cell": "sg13g2_dfrbp_1", "corner": "typ_1p20V_25C", "commit": "0000000",
            "command": "made up in tests/test_job_gates.py",
            "gates": [dict(name=g.name, ok=g.ok, problems=g.problems, figures=[asdict(f) for f in g.figures])
                      for g in gate_list],
            "ok": all(g.ok for g in gate_list),
            "run": dict(points=0, cached=0, workers=0, cpu_seconds=0.0, solve_seconds=0.0, wall_seconds=0.0),
            "unseen_points": POINTS}


def _row(text, gate, subject):
    hits = [ln for ln in text.splitlines() if ln.startswith(f"| {gate} | {subject} |")]
    assert len(hits) == 1, (gate, subject, hits)
    return hits[0]


def test_report_with_a_failing_figure_and_a_problem(monkeypatch, tmp_path):
    direct = _plant(direct_runs(), "cell_rise", 1, "rel", +1, REL_PAST, 1e-9)
    unseen = job.gate_unseen("plain", written_arc(), direct, POINTS)
    FakeSta(monkeypatch, _ok_verdict(), tools.ToolError("no data arrival time in the report"))
    sta = job.gate_sta("plain", tmp_path / "x.lib", "sg13g2_dfrbp_1", dict(BIG), 1e-9, tmp_path)
    lvs = job.gate_lvs(SimpleNamespace(ok=True, reasons=[]), True, [])
    res = _results([lvs, unseen, sta])
    assert res["ok"] is False
    write_report(res, tmp_path / "report.md")
    text = (tmp_path / "report.md").read_text()
    assert "at least one gate FAILED" in text and "every gate passed" not in text
    bad = _row(text, "unseen points (plain)", "plain cell_rise")
    assert "| FAIL |" in bad and "1.004" in bad
    for q in ("rise_transition", "cell_fall", "fall_transition"):
        assert "| pass |" in _row(text, "unseen points (plain)", f"plain {q}")
    prob = _row(text, "OpenSTA (plain)", "(could not decide)")
    assert "| FAIL |" in prob and "no data arrival time in the report" in prob
    assert "| pass |" in _row(text, "OpenSTA (plain)", "plain read with no warning or error")


def test_report_all_pass(tmp_path):
    res = _results([job.gate_lvs(SimpleNamespace(ok=True, reasons=[]), True, []),
                    job.gate_unseen("plain", written_arc(), direct_runs(), POINTS)])
    assert res["ok"] is True
    write_report(res, tmp_path / "report.md")
    text = (tmp_path / "report.md").read_text()
    assert "every gate passed" in text and "FAIL" not in text


def test_report_keeps_a_problem_only_gate_failed(tmp_path):
    # a gate with a problem and no figure is still a failing row of the report
    g = gates.GateResult("OpenSTA (plain)", [], ["report_checks could not be read: made up"])
    res = _results([job.gate_lvs(SimpleNamespace(ok=True, reasons=[]), True, []), g])
    write_report(res, tmp_path / "report.md")
    text = (tmp_path / "report.md").read_text()
    assert "at least one gate FAILED" in text
    assert "| FAIL |" in _row(text, "OpenSTA (plain)", "(could not decide)")


def test_results_are_json_ready(monkeypatch, tmp_path):
    # what the job writes to results.json: every gate's figures survive a JSON round trip
    import json
    FakeSta(monkeypatch, _ok_verdict(), _clk(BIG))
    gate_list = [job.gate_unseen("plain", written_arc(), direct_runs(), POINTS),
                 job.gate_kit_median("plain", arc_with_errors({q: 0.1 for q in QUANTITIES}), kit_ref()),
                 job.gate_playback("plain", playback_rows()),
                 job.gate_sta("plain", tmp_path / "x.lib", "sg13g2_dfrbp_1", dict(BIG), 1e-9, tmp_path)]
    res = _results(gate_list)
    again = json.loads(json.dumps(res))
    assert again["gates"] == res["gates"]

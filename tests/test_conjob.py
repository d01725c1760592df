"""The constraint gates of the job (etwave.conjob) on made-up tables and probe outcomes: just
past each limit on each side, a single table failing among passing ones, garbled or missing
input, and the worst value in both orders."""
from __future__ import annotations

from pathlib import Path

import numpy as np
import pytest

from etwave import conjob, constraint as con, kit
from etwave.derive import derive
from etwave.liberty import parse_file
from etwave.logic import cell_logic

TYP = "sg13g2_stdcell_typ_1p20V_25C"
AX = [0.0186, 0.51636, 1.263, 2.5074]


@pytest.fixture(scope="module")
def typ():
    return parse_file(kit.liberty(TYP))


@pytest.fixture(scope="module")
def specs(typ):
    lg = cell_logic(typ, "sg13g2_dfrbp_1")
    return {(s.arc.pin, s.arc.timing_type, s.table): s for s in con.probe_specs(lg, derive(lg), states=False)}


def table(spec, values):
    v = np.asarray(values, dtype=float)
    return con.ConstraintTable(spec, AX, None if v.ndim == 1 else AX, v, np.zeros(v.shape, dtype=int))


KIT = np.array([[0.10, 0.05, 0.02, -0.03], [0.2, 0.15, 0.12, 0.08],
                [0.3, 0.25, 0.22, 0.18], [0.4, 0.35, 0.32, 0.28]])


def test_the_sample_holds_every_timing_type_and_every_form_of_the_criterion(typ):
    """CI's sample holds one table of every timing_type the seven cells derive (the
    constraints issue, item 7), every form of the criterion (push-out launched by the first
    and by the second transition, the glitch form, a pulse), and setup and hold tables of a
    flop and of a latch (the OpenSTA constraint check)."""
    types, forms = set(), set()
    for cell in ("sg13g2_dfrbp_1", "sg13g2_dfrbpq_2", "sg13g2_sdfrbpq_1", "sg13g2_sdfbbp_1",
                 "sg13g2_dlhq_1", "sg13g2_dllrq_1", "sg13g2_slgcp_1"):
        lg = cell_logic(typ, cell)
        types |= {a.timing_type for a in derive(lg) if not a.is_delay}
        for s in con.probe_specs(lg, derive(lg)):
            if conjob.table_key(s) in conjob.SAMPLE:
                forms.add("pulse" if s.floor else s.launch)
    assert forms == {1, 2, None, "pulse"}
    assert types == {k[3] for k in conjob.SAMPLE} and len(types) == 9
    assert len(conjob.SAMPLE) == len(set(conjob.SAMPLE)) == 9
    for tt in ("setup", "hold"):
        for cell in ("sg13g2_dfrbp_1", "sg13g2_dlhq_1"):
            assert [k for k in conjob.SAMPLE if k[0] == cell and k[3].startswith(tt)], (cell, tt)


def test_the_sample_selects_exactly_its_tables(typ):
    got = set()
    for cell in {k[0] for k in conjob.SAMPLE}:
        lg = cell_logic(typ, cell)
        got |= {conjob.table_key(s) for s in conjob.select(con.probe_specs(lg, derive(lg)), "sample")}
    assert got == set(conjob.SAMPLE)
    with pytest.raises(conjob.ConJobError):
        conjob.select([], "most")


def test_kit_axes_are_the_shipped_constraint_axes(typ):
    assert conjob.kit_axes(typ, "sg13g2_dfrbp_1") == (AX, AX)


@pytest.mark.parametrize("rel,ok", [(0.0999, True), (0.1001, False), (-0.0999, True), (-0.1001, False)])
def test_kit_median_just_either_side_of_the_extracted_limit(specs, rel, ok):
    s = specs[("D", "setup_rising", "rise_constraint")]
    key = conjob.table_key(s)
    g = conjob.gate_kit_median("extracted", [table(s, KIT * (1 + rel))], {key: KIT}, [])
    assert g.ok is ok and g.figures[0].value == pytest.approx(abs(rel))


def test_kit_median_counts_the_near_zero_points(specs):
    s = specs[("D", "setup_rising", "rise_constraint")]
    kv = KIT.copy()
    kv[0, 2] = 0.004
    kv[0, 3] = -0.009
    g = conjob.gate_kit_median("plain", [table(s, kv * 1.05)], {conjob.table_key(s): kv}, [])
    assert "2 of 16 shipped values within 10 ps of zero" in g.figures[0].detail


def test_one_table_missing_among_passing_ones_fails_the_gate(specs):
    a = specs[("D", "setup_rising", "rise_constraint")]
    b = specs[("D", "hold_rising", "fall_constraint")]
    kit_ = {conjob.table_key(a): KIT, conjob.table_key(b): KIT}
    g = conjob.gate_kit_median("extracted", [table(a, KIT * 1.02), table(b, KIT * 1.2)], kit_, [])
    assert not g.ok and [f.ok for f in g.figures] == [True, False]


def test_kit_median_without_a_shipped_table_is_not_judged_and_a_garbled_one_is_a_problem(specs):
    s = specs[("D", "setup_rising", "rise_constraint")]
    nj = []
    g = conjob.gate_kit_median("extracted", [table(s, KIT)], {}, nj)
    assert not g.ok and nj and not g.figures
    g = conjob.gate_kit_median("extracted", [table(s, KIT)], {conjob.table_key(s): KIT[:2]}, [])
    assert not g.ok and g.problems


def outcome(passed, metric):
    return con.ProbeOutcome(passed, None, "" if passed else "x", metric)


@pytest.mark.parametrize("m,ok", [(0.0999, True), (0.1001, False)])
def test_side_ratio_on_the_side_that_must_pass(m, ok):
    r, req = conjob.side_ratio(outcome(m <= con.PUSHOUT, m), True)
    assert req is ok and (r <= 1) is ok


@pytest.mark.parametrize("m,ok", [(0.1001, True), (0.0999, False)])
def test_side_ratio_on_the_side_that_must_fail(m, ok):
    r, req = conjob.side_ratio(outcome(m <= con.PUSHOUT, m), False)
    assert req is ok and (r < 1) is ok


def test_side_ratio_of_a_wrong_output():
    assert conjob.side_ratio(outcome(False, None), True) == (float("inf"), False)
    assert conjob.side_ratio(outcome(False, None), False) == (0.0, True)


def check(spec, passed, metric, value=1e-11):
    c = con.Check(spec, 0.3, 0.3, value)
    c.outcome = outcome(passed, metric)
    return c


@pytest.mark.parametrize("order", [0, 1])
def test_unseen_worst_is_the_largest_ratio_in_both_orders(specs, order):
    s = specs[("D", "setup_rising", "rise_constraint")]
    pairs = [(check(s, True, 0.02), check(s, False, 0.5)),      # ratios 0.2 and 0.2
             (check(s, True, 0.07), check(s, False, 0.2))]      # ratios 0.7 and 0.5
    if order:
        pairs = pairs[::-1]
    g = conjob.gate_unseen("extracted", {conjob.table_key(s): pairs})
    assert g.ok and g.figures[0].value == pytest.approx(0.7)


def test_unseen_a_plus_side_failing_or_a_minus_side_passing_fails(specs):
    s = specs[("D", "setup_rising", "rise_constraint")]
    key = conjob.table_key(s)
    good = (check(s, True, 0.05), check(s, False, 0.3))
    g = conjob.gate_unseen("extracted", {key: [good, (check(s, False, 0.1001), check(s, False, 0.3))]})
    assert not g.ok
    g = conjob.gate_unseen("extracted", {key: [good, (check(s, True, 0.05), check(s, True, 0.0999))]})
    assert not g.ok


def test_unseen_one_table_failing_among_passing_ones(specs):
    a = specs[("D", "setup_rising", "rise_constraint")]
    b = specs[("D", "hold_rising", "fall_constraint")]
    g = conjob.gate_unseen("extracted", {
        conjob.table_key(a): [(check(a, True, 0.05), check(a, False, 0.3))],
        conjob.table_key(b): [(check(b, True, 0.05), check(b, True, 0.05))]})
    assert not g.ok and [f.ok for f in g.figures] == [True, False]


def test_unseen_without_pairs_or_outcomes_cannot_pass(specs):
    s = specs[("D", "setup_rising", "rise_constraint")]
    assert not conjob.gate_unseen("extracted", {conjob.table_key(s): []}).ok
    c = con.Check(s, 0.3, 0.3, 1e-11)
    assert not conjob.gate_unseen("extracted", {conjob.table_key(s): [(c, c)]}).ok


def test_unseen_pairs_lie_one_in_every_grid_cell_and_off_the_grid():
    pts = conjob.unseen_pairs(AX, AX)
    assert len(pts) == 9
    cells = {(int(np.searchsorted(AX, a)) - 1, int(np.searchsorted(AX, b)) - 1) for a, b in pts}
    assert cells == {(i, j) for i in range(3) for j in range(3)}
    assert not {a for a, _ in pts} & set(AX) and not {b for _, b in pts} & set(AX)
    sl = conjob.unseen_slews(AX)
    assert len(sl) == 3 and all(AX[i] < x < AX[i + 1] for i, x in enumerate(sl))


def test_plan_unseen_brackets_the_interpolated_value_by_the_allowance(specs, typ):
    from etwave.liberty import read_header
    header = read_header(typ)
    s = specs[("D", "setup_rising", "rise_constraint")]
    t = table(s, KIT)
    plan = conjob.plan_unseen([t], header)[conjob.table_key(s)]
    for plus, minus in plan:
        assert len(plus) == len(minus) == 1           # one side state (RESET_B=1)
        plus, minus = plus[0], minus[0]
        c = conjob.lookup(t, plus.slew_c, plus.slew_r) * header.time_unit
        a = max(0.05 * abs(c), 2e-12)
        assert plus.value == pytest.approx(c + a) and minus.value == pytest.approx(c - a)


def test_lookup_off_grid_in_both_axes_and_in_the_last_interval(specs):
    s = specs[("D", "setup_rising", "rise_constraint")]
    t = table(s, KIT)
    x, y = 2.0, 1.9                  # last interval of index_1, middle of index_2's last-but-one
    u = (x - AX[2]) / (AX[3] - AX[2])
    v = (y - AX[2]) / (AX[3] - AX[2])
    want = ((1 - u) * (1 - v) * KIT[2, 2] + (1 - u) * v * KIT[2, 3] + u * (1 - v) * KIT[3, 2]
            + u * v * KIT[3, 3])
    assert conjob.lookup(t, x, y) == pytest.approx(want)
    mp = table(specs[("CLK", "min_pulse_width", "rise_constraint")], [0.1, 0.8, 2.0, 4.1])
    assert conjob.lookup(mp, 2.0, 0) == pytest.approx(2.0 + (2.0 - 1.263) / (2.5074 - 1.263) * 2.1)


def test_written_tables_come_back_from_the_file_and_a_missing_one_is_a_problem(specs, typ):
    from etwave.liberty import read_header
    s = specs[("D", "setup_rising", "rise_constraint")]
    t = table(s, KIT)

    class Cl:                         # what libwrite.read_cell gives, for the one table
        constraints = {("D", "CLK", "setup_rising"): {"rise_constraint": (AX, AX, KIT * 1.001)}}
    probs = []
    got = conjob.written_tables([t], {"sg13g2_dfrbp_1": Cl()}, probs)
    assert not probs and isinstance(got[0], conjob.WrittenTable)
    assert conjob.table_key(got[0]) == conjob.table_key(t)
    assert np.allclose(got[0].values, KIT * 1.001)          # the file's values, not ours
    plan = conjob.plan_unseen(got, read_header(typ), coarse=AX)
    assert len(plan[conjob.table_key(t)]) == 9 + 3     # every coarse cell, then every interval
    Cl.constraints = {}
    assert conjob.written_tables([t], {"sg13g2_dfrbp_1": Cl()}, probs) == [] and probs
    # a cell left out of the written library: our own table is judged
    assert conjob.written_tables([t], {}, []) == [t]


@pytest.mark.parametrize("rel,still", [(0.1001, True), (0.0999, False)])
def test_a_listed_table_passes_the_gate_while_it_misses_and_fails_it_once_within(specs, monkeypatch, rel, still):
    s = specs[("D", "setup_rising", "rise_constraint")]
    key = conjob.table_key(s)
    monkeypatch.setattr(conjob, "LISTED_MISSES", {("extracted", *key): "kit median 10.0%",
                                                  ("extracted", "sg13g2_x", "D", "CLK", "setup_rising",
                                                   "fall_constraint"): "kit median 12.0%"})
    km = conjob.gate_kit_median("extracted", [table(s, KIT * (1 + rel))], {key: KIT}, [])
    res = {"listed_misses": []}
    g, left = conjob.gate_listed_misses("extracted", km, res, {key})
    assert g.ok is still and (left == [key]) is still
    assert g.name == "constraint listed misses (extracted)"
    assert len(g.figures) == 1 and res["listed_misses"]       # the other listed table was not run: not judged
    g, _ = conjob.gate_listed_misses("extracted", conjob.gate_kit_median("extracted", [], {}, []), res, {key})
    assert not g.ok and g.problems                            # a listed table without its figure


@pytest.mark.parametrize("plus,minus,still", [
    ((False, 0.1001), (False, 0.3), True),       # the +a side fails just past the criterion: still misses
    ((True, 0.05), (True, 0.0999), True),        # the -a side passes just inside it: still misses
    ((True, 0.0999), (False, 0.1001), False),    # both sides as required, just: it passes now
])
def test_a_table_listed_by_its_unseen_pairs(specs, monkeypatch, plus, minus, still):
    s = specs[("D", "setup_rising", "rise_constraint")]
    h = specs[("D", "hold_rising", "fall_constraint")]
    key, hkey = conjob.table_key(s), conjob.table_key(h)
    monkeypatch.setattr(conjob, "LISTED_MISSES", {("plain", *key): "unseen pairs 1.004"})
    assert conjob.listed_for("plain", key, "unseen pairs") and not conjob.listed_for("plain", key, "kit median")
    assert not conjob.listed_for("extracted", key, "unseen pairs") and not conjob.listed_for("plain", hkey, "unseen pairs")
    good = [(check(h, True, 0.05), check(h, False, 0.3))]
    res = {"listed_misses": []}
    lg = conjob.gate_unseen("plain", {key: [(check(s, True, 0.02), check(s, False, 0.5)), (check(s, *plus), check(s, *minus))]})
    g, left = conjob.gate_listed_misses("plain", lg, res, {key}, gate="unseen pairs")
    assert g.name == "constraint listed unseen misses (plain)"
    assert g.ok is still and (left == [key]) is still and len(g.figures) == 1
    # the table listed by its unseen pairs is not judged by the kit-median listing, and the
    # unlisted table beside it keeps its own gate
    g2, left2 = conjob.gate_listed_misses("plain", lg, {"listed_misses": []}, {key}, gate="kit median")
    assert not g2.figures and left2 == []
    assert conjob.gate_unseen("plain", {hkey: good}).ok


@pytest.mark.parametrize("why", ["kit median", "kit mean 3%", "kit median 3%; kit median 4%", "", "unseen pairs"])
def test_a_garbled_listing_is_refused(why):
    with pytest.raises(conjob.ConJobError):
        conjob.listed_figures(why)
    assert conjob.listed_figures("kit median 28.0%; unseen pairs 1.004") == {"kit median": "28.0%",
                                                                           "unseen pairs": "1.004"}


def test_every_listing_names_a_gate_and_a_figure():
    for key, why in conjob.LISTED_MISSES.items():
        assert key[0] in ("plain", "extracted") and len(key) == 6
        assert conjob.listed_figures(why)


def test_the_report_shows_each_listed_table_by_the_gate_that_lists_it():
    """The report's constraint section: a table listed by its kit median shows that figure as a
    listed miss and its unseen pairs from the gate; one listed by its unseen pairs the other way."""
    from etwave.report import constraint_section

    def fig(gate, subj, value, limit, ok):
        return {"gate": gate, "subject": subj, "value": value, "limit": limit, "ok": ok, "detail": ""}
    a, b = "sg13g2_x CLK->D setup_rising rise_constraint", "sg13g2_x CLK->D hold_rising fall_constraint"
    rec = {"values": [[1.0, 2.0], [3.0, 4.0]], "probes": 40, "floors": 0, "failed_runs": 0}
    r = {"constraint_scope": "all", "constraints": {"plain": [dict(rec, table=a), dict(rec, table=b)]},
         "gates": [{"name": "constraint kit median (plain)", "figures": [fig("constraint kit median (plain)",
                                                                            f"plain {b}", 0.031, 0.25, True)]},
                   {"name": "constraint unseen pairs (plain)", "figures": [fig("constraint unseen pairs (plain)",
                                                                              f"plain {a}", 0.52, 1.0, True)]}],
         "listed_misses": [fig("constraint listed kit median (plain)", f"plain {a}", 0.284, 0.25, False),
                           fig("constraint unseen pairs (plain)", f"plain {b}", 1.004, 1.0, False)]}
    rows = {line.split(" | ")[1]: line for line in constraint_section(r) if line.startswith("| plain |")}
    assert "| 28.40% of 25% MISS (listed miss: not written) | 0.520x |" in rows[a]
    assert "| 3.10% of 25% | 1.004x FAIL (listed miss: not written) |" in rows[b]


@pytest.mark.parametrize("side", ["plus", "minus"])
def test_unseen_a_probe_that_could_not_run_is_a_problem_on_either_side(specs, side):
    """A could-not-run probe is neither the pass the +a side needs nor the fail the -a side
    needs: the gate cannot decide, whatever the other probes say."""
    s = specs[("D", "setup_rising", "rise_constraint")]
    err = con.ProbeOutcome(False, None, "could not run", None, "made up: deck d at 12.000 ps could not run: x")
    plus, minus = check(s, True, 0.05), check(s, False, 0.3)
    (plus if side == "plus" else minus).outcome = err
    g = conjob.gate_unseen("extracted", {conjob.table_key(s): [(check(s, True, 0.02), check(s, False, 0.5)),
                                                               (plus, minus)]})
    assert not g.ok and any("could not run" in p for p in g.problems)
    with pytest.raises(conjob.ConJobError):
        conjob.side_ratio(err, side == "plus")


def test_a_table_that_could_not_be_characterised_is_not_judged_or_written(typ, specs, monkeypatch, tmp_path):
    """A table with a point that could not run comes back from con.characterise with its errors:
    the kit-median gate cannot decide (a problem naming the point), the table is neither judged
    nor returned for writing, and the other tables are judged as usual."""
    lg = cell_logic(typ, "sg13g2_dfrbp_1")
    info = {"sg13g2_dfrbp_1": {"logic": lg, "arcs": derive(lg)}}
    kit_tabs = conjob.shipped_tables(typ, "sg13g2_dfrbp_1")
    ax = conjob.our_axis(AX)

    def characterise(sp, nets, kind, corner, header, i1, i2, root, **k):
        out = []
        for grp in con.table_groups(sp):          # one table per group of side states
            s = grp[0]
            a1 = conjob.pulse_axis(AX) if s.floor else ax
            a2 = None if s.floor else ax
            kv = kit_tabs[conjob.table_key(s)]
            v = np.interp(a1, AX, kv) if a2 is None else np.array(
                [[conjob.measure.table_lookup(AX, AX, kv, x, y) for y in a2] for x in a1])
            t = con.ConstraintTable(s, a1, a2, v, np.ones(v.shape, dtype=int), states=list(grp))
            if s.arc.timing_type == "hold_rising" and s.table == "fall_constraint":
                t.values[1, 1] = np.nan
                t.errors = ["sg13g2_dfrbp_1 hold: deck d at 12.000 ps could not run: Timestep too small"]
                t.failed_runs = 1
            out.append(t)
        return out
    monkeypatch.setattr(con, "characterise", characterise)
    monkeypatch.setattr(conjob, "LISTED_MISSES", {})
    res = {"not_judged": [], "listed_misses": []}
    tables, gl, left = conjob.characterise_kind("plain", ["sg13g2_dfrbp_1"], info, {"sg13g2_dfrbp_1": "n"}, None,
                                                None, typ, tmp_path, 1, None, "sample", res)
    bad = ("sg13g2_dfrbp_1", "D", "CLK", "hold_rising", "fall_constraint")
    assert bad not in [conjob.table_key(t) for t in tables] and len(tables) == 2
    km = gl[0]
    assert not km.ok and any("could not run" in p and "hold_rising" in p for p in km.problems)
    assert all(f.ok for f in km.figures) and len(km.figures) == 2
    rec = next(r for r in res["constraints"]["plain"] if r["table"] == conjob.label(bad))
    assert rec["could_not_run"] and rec["values"][1][1] is None


# ---------------------------------------------------------------- side states at the unseen pairs

# (side, two states' (passed, push-out) as required, the side's ratio; two states not as required, its ratio).
# The side that must pass takes the largest state's ratio and needs every state to pass: push-outs
# 0.03 and 0.08 give 0.8; one state at 0.1001 fails it.  The side that must fail takes the smallest
# state's ratio and needs one state to fail: 0.4 (fails, ratio 0.25) with 0.05 (passes, ratio 2)
# gives 0.25; 0.099 and 0.05 both passing fail it with ratio 0.1 / 0.099.
SIDES_OF_STATES = [
    (True, [(True, 0.03), (True, 0.08)], 0.8, [(True, 0.03), (False, 0.1001)], 1.001),
    (False, [(False, 0.4), (True, 0.05)], 0.25, [(True, 0.099), (True, 0.05)], 0.1 / 0.099),
]


@pytest.mark.parametrize("order", [0, 1])
@pytest.mark.parametrize("must,good,r_good,bad,r_bad", SIDES_OF_STATES)
def test_a_side_over_states_in_either_order(specs, order, must, good, r_good, bad, r_bad):
    s = specs[("D", "setup_rising", "rise_constraint")]
    flip = slice(None, None, 1 if order == 0 else -1)
    r, ok, c = conjob.side_of_states([check(s, p, m) for p, m in good][flip], must)
    # either way the deciding state is the one with the larger push-out
    assert ok and r == pytest.approx(r_good) and c.outcome.metric == max(m for _, m in good)
    r, ok, _ = conjob.side_of_states([check(s, p, m) for p, m in bad][flip], must)
    assert not ok and r == pytest.approx(r_bad)


def test_unseen_gate_over_states_one_state_failing_on_each_side(specs):
    """A table with two states: a pair where one state fails at +a fails the gate; a pair where
    every state passes at -a fails it; a pair where one state fails at -a and every state passes
    at +a passes."""
    s = specs[("D", "setup_rising", "rise_constraint")]
    key = conjob.table_key(s)
    good = ([check(s, True, 0.02), check(s, True, 0.06)], [check(s, False, 0.3), check(s, True, 0.01)])
    assert conjob.gate_unseen("extracted", {key: [good]}).ok
    plus_bad = ([check(s, True, 0.02), check(s, False, 0.1001)], good[1])
    assert not conjob.gate_unseen("extracted", {key: [good, plus_bad]}).ok
    minus_bad = (good[0], [check(s, True, 0.0999), check(s, True, 0.01)])
    assert not conjob.gate_unseen("extracted", {key: [good, minus_bad]}).ok
    # a state whose probe could not run: the gate cannot decide
    c = check(s, True, 0.02)
    c.outcome = con.ProbeOutcome(False, None, "could not run", None, "deck x could not run")
    g = conjob.gate_unseen("extracted", {key: [([check(s, True, 0.02), c], good[1])]})
    assert not g.ok and g.problems

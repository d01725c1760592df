"""Constraint probes (etwave.constraint) without simulation: the logic stepping, the probe
stimulus derived from it, the constrained edges against the shipped tables, the timeline of a
probe, and the push-out criterion on made-up waveforms just either side of its limits."""
from __future__ import annotations

import math

import numpy as np
import pytest

from etwave import constraint as con
from etwave import kit
from etwave.derive import derive
from etwave.liberty import parse_file, read_header
from etwave.logic import cell_logic

TYP = "sg13g2_stdcell_typ_1p20V_25C"
CELLS = ("sg13g2_dfrbp_1", "sg13g2_dfrbpq_2", "sg13g2_sdfrbpq_1", "sg13g2_sdfbbp_1",
         "sg13g2_dlhq_1", "sg13g2_dllrq_1", "sg13g2_slgcp_1")


@pytest.fixture(scope="module")
def typ():
    return parse_file(kit.liberty(TYP))


@pytest.fixture(scope="module")
def header(typ):
    return read_header(typ)


def specs_of(typ, cell):
    lg = cell_logic(typ, cell)
    return lg, con.probe_specs(lg, derive(lg), states=False)


def shipped_tables(typ, cell) -> set:
    out = set()
    for pin in typ.cell(cell).find("pin"):
        for t in pin.find("timing"):
            tt = t.get("timing_type").text if t.get("timing_type") is not None else "combinational"
            if tt in ("rising_edge", "falling_edge", "clear", "preset", "combinational"):
                continue
            for q in ("rise_constraint", "fall_constraint"):
                if t.find(q):
                    out.add((pin.name, t.get("related_pin").text, tt, q))
    return out


@pytest.mark.parametrize("cell", CELLS)
def test_derived_constraint_tables_equal_the_shipped_ones(typ, cell):
    """Every (constrained pin, related pin, timing_type, rise/fall table) the logic derives is
    one the shipped cell declares, and the other way round (51 timing groups, both edges of
    the constrained pin where the shipped cell has both)."""
    _, specs = specs_of(typ, cell)
    derived = {(s.arc.pin, s.arc.related_pin, s.arc.timing_type, s.table) for s in specs}
    assert derived == shipped_tables(typ, cell)


def test_the_seven_cells_have_51_constraint_groups(typ):
    groups = set()
    for cell in CELLS:
        _, specs = specs_of(typ, cell)
        groups |= {(cell, s.arc.key) for s in specs}
    assert len(groups) == 51


@pytest.mark.parametrize("cell", CELLS)
def test_every_probe_order_matters_in_the_logic(typ, cell):
    """In each probe's start configuration the two orders of the timed transitions end with
    different outputs (a pulse: the pulse changes the output), by the cell's logic."""
    lg, specs = specs_of(typ, cell)
    for s in specs:
        lv, st = con.start(lg)
        for pin, level, _ in s.prep:
            lv, st = con.step(lg, lv, st, pin, level)
        assert lv == {**dict(s.initial), **{p: lvl for p, lvl, _ in s.prep}}
        order = [(s.first.pin, s.first.level), (s.second.pin, s.second.level)]
        outs, _, _ = con._outcome(lg, s.out, lv, st, order)
        assert tuple(outs) == s.out_levels
        if s.first.pin != s.second.pin:
            rev, _, _ = con._outcome(lg, s.out, lv, st, order[::-1])
            assert rev[-1] != outs[-1], s.describe()
        else:
            assert outs[0] != outs[1] or outs[1] != outs[2]


def test_flop_setup_and_hold_use_push_out_and_latch_hold_the_glitch_form(typ):
    _, specs = specs_of(typ, "sg13g2_dfrbp_1")
    by = {(s.arc.timing_type, s.table): s for s in specs if s.arc.pin != "RESET_B" or s.arc.related_pin != "RESET_B"}
    su = by[("setup_rising", "rise_constraint")]
    assert (su.first.pin, su.first.level, su.second.pin, su.second.level) == ("D", 1, "CLK", 1)
    assert su.launch == 2 and su.out == "Q" and su.out_levels == (0, 0, 1)
    ho = by[("hold_rising", "fall_constraint")]
    assert (ho.first.pin, ho.second.pin, ho.second.level) == ("CLK", "D", 0) and ho.launch == 1
    assert by[("removal_rising", "rise_constraint")].launch is None
    mp = by[("min_pulse_width", "fall_constraint")]
    assert mp.floor and (mp.first.level, mp.second.level) == (0, 1) and mp.launch == 2
    _, lspecs = specs_of(typ, "sg13g2_dlhq_1")
    lby = {(s.arc.timing_type, s.table): s for s in lspecs}
    assert lby[("hold_falling", "rise_constraint")].launch is None
    assert lby[("setup_falling", "rise_constraint")].launch == 1     # D -> Q through the open latch


def test_non_seq_setup_releases_the_winner_first(typ):
    _, specs = specs_of(typ, "sg13g2_sdfbbp_1")
    ns = [s for s in specs if s.arc.timing_type == "non_seq_setup_rising"]
    assert len(ns) == 1
    s = ns[0]
    assert (s.first.pin, s.second.pin) == ("SET_B", "RESET_B") and s.launch == 1
    assert s.out_levels == (1, 0, 0)          # both asserted: preset wins; SET_B released: clear acts


def test_step_of_a_flop_captures_on_the_active_edge_only(typ):
    lg = cell_logic(typ, "sg13g2_dfrbp_1")
    lv, st = con.start(lg)
    assert lv["RESET_B"] == 0 and st == {"IQ": 0, "IQN": 1}
    lv, st = con.step(lg, lv, st, "D", 1)
    lv, st = con.step(lg, lv, st, "CLK", 1)       # reset still asserted: no capture
    assert st["IQ"] == 0
    lv, st = con.step(lg, lv, st, "RESET_B", 1)
    assert st["IQ"] == 0
    lv, st = con.step(lg, lv, st, "CLK", 0)       # falling edge: no capture
    assert st["IQ"] == 0
    lv, st = con.step(lg, lv, st, "CLK", 1)       # rising edge: captures D
    assert st["IQ"] == 1


# ------------------------------------------------------------------------- the timeline

def spec_named(typ, cell, tt, table):
    _, specs = specs_of(typ, cell)
    return next(s for s in specs if s.arc.timing_type == tt and s.table == table)


@pytest.mark.parametrize("value", [-0.9e-9, -12e-12, 0.0, 37e-12, 0.8e-9])
def test_the_timed_transitions_cross_at_the_asked_separation(typ, header, value):
    s = spec_named(typ, "sg13g2_dfrbp_1", "setup_rising", "rise_constraint")
    g = con.geometry(s, 0.51636, 1.263, header)
    ta, tb, t_end = g.times(value)
    assert min(ta, tb) == pytest.approx(g.t_base)
    assert (tb + g.f2 * g.r2) - (ta + g.f1 * g.r1) == pytest.approx(value, abs=1e-18)
    assert t_end > max(ta + g.r1, tb + g.r2)


def test_a_pulse_floor_is_where_its_ramps_meet(typ, header):
    s = spec_named(typ, "sg13g2_dfrbp_1", "min_pulse_width", "rise_constraint")
    g = con.geometry(s, 1.263, 1.263, header)
    ta, tb, _ = g.times(g.lo)
    assert tb - (ta + g.r1) == pytest.approx(con.FLOOR_EXTRA_S, abs=1e-18)


# ------------------------------------------------------------------------- the criterion

VDD = 1.2


def waves(spec, g, value, out_cross_after_launch, out_from, out_to, glitch=0.0, end_level=None):
    """Made-up vectors: linear input ramps at the probe's times, the output a fast ramp whose
    50% crossing is out_cross_after_launch after the launching input's 50% crossing (or, with
    out_from == out_to, a flat rail with a triangular glitch of the given size)."""
    ta, tb, t_end = g.times(value)
    t = np.linspace(0, t_end + 0.2e-9, 200001)

    def ramp(t0, r, lvl):
        x = np.clip((t - t0) / r, 0, 1)
        return VDD * (x if lvl == 1 else 1 - x)

    res = {"time": t}
    v1 = ramp(ta, g.r1, spec.first.level)
    v2 = ramp(tb, g.r2, spec.second.level)
    if spec.first.pin == spec.second.pin:
        res[f"v({spec.first.pin.lower()})"] = np.where(t < tb, v1, v2)
    else:
        res[f"v({spec.first.pin.lower()})"] = v1
        res[f"v({spec.second.pin.lower()})"] = v2
    if out_from != out_to:
        launch_cross = (ta + g.f1 * g.r1) if spec.launch == 1 else (tb + g.f2 * g.r2)
        edge = 20e-12
        tq = launch_cross + out_cross_after_launch
        x = np.clip((t - (tq - edge / 2)) / edge, 0, 1)
        y = VDD * (out_from + (out_to - out_from) * x)
    else:
        y = np.full_like(t, VDD * out_from)
        mid = 0.5 * (ta + tb) + 0.3e-9
        tri = np.clip(1 - np.abs(t - mid) / 50e-12, 0, None)
        y = y + (glitch * VDD * tri if out_from == 0 else -glitch * VDD * tri)
    if end_level is not None:
        y = np.where(t > t_end - 0.05e-9, VDD * end_level, y)
    res[f"v({spec.out.lower()})"] = y
    return res


@pytest.fixture(scope="module")
def setup_spec(typ):
    return spec_named(typ, "sg13g2_dfrbp_1", "setup_rising", "rise_constraint")


@pytest.mark.parametrize("push,ok", [(0.0999, True), (0.1001, False), (0.0, True), (0.5, False)])
def test_push_out_just_either_side_of_the_limit(header, setup_spec, push, ok):
    s = setup_spec
    g = con.geometry(s, 0.0186, 0.0186, header)
    ref = 150e-12
    res = waves(s, g, 0.1e-9, ref * (1 + push), 0, 1)
    o = con.evaluate(s, g, 0.1e-9, res, VDD, header, ref)
    assert o.passed is ok
    assert o.metric == pytest.approx(push, abs=2e-4)


def test_the_relaxed_probe_gives_the_reference(header, setup_spec):
    g = con.geometry(setup_spec, 0.0186, 0.0186, header)
    res = waves(setup_spec, g, g.hi, 150e-12, 0, 1)
    o = con.evaluate(setup_spec, g, g.hi, res, VDD, header, None)
    assert o.passed and o.delay == pytest.approx(150e-12, abs=0.05e-12)


def test_a_wrong_end_level_or_a_missing_crossing_fails(header, setup_spec):
    g = con.geometry(setup_spec, 0.0186, 0.0186, header)
    o = con.evaluate(setup_spec, g, 0.1e-9, waves(setup_spec, g, 0.1e-9, 150e-12, 0, 1, end_level=0),
                     VDD, header, 150e-12)
    assert not o.passed and o.metric is None and "end" in o.why
    flat = waves(setup_spec, g, 0.1e-9, 0, 0, 0)         # the output never moves: no crossing
    o = con.evaluate(setup_spec, g, 0.1e-9, flat, VDD, header, 150e-12)
    assert not o.passed and o.metric is None


@pytest.mark.parametrize("glitch,ok", [(0.0999, True), (0.1001, False)])
def test_glitch_form_just_either_side_of_the_limit(typ, header, glitch, ok):
    s = spec_named(typ, "sg13g2_dfrbp_1", "removal_rising", "rise_constraint")
    assert s.launch is None and s.out_levels == (0, 0, 0)
    g = con.geometry(s, 0.51636, 0.51636, header)
    res = waves(s, g, 0.05e-9, 0, 0, 0, glitch=glitch)
    o = con.evaluate(s, g, 0.05e-9, res, VDD, header, None)
    assert o.passed is ok and o.metric == pytest.approx(glitch, abs=1e-4)


def test_a_separation_other_than_asked_is_an_error(header, setup_spec):
    g = con.geometry(setup_spec, 0.0186, 0.0186, header)
    res = waves(setup_spec, g, 0.1e-9 + 1e-12, 150e-12, 0, 1)     # the inputs 1 ps off
    with pytest.raises(con.ConstraintError, match="separation"):
        con.evaluate(setup_spec, g, 0.1e-9, res, VDD, header, 150e-12)


def test_the_criterion_constants_are_the_reports():
    assert con.PUSHOUT == 0.10
    assert con.RESOLUTION_S == 0.25e-12


# ---- a probe that could not run is neither a pass nor a fail (three outcomes)

class _Pool:
    workers = 1

    def __init__(self, *a, **k):
        pass

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        return None


def _fake_searches(monkeypatch, boundary: dict, bad):
    """characterise without ngspice: a probe passes at or above the spec's made-up boundary (s);
    bad(spec, value) says which probe's run fails in ngspice."""
    from types import SimpleNamespace
    from etwave.ngspice import SimulationError
    monkeypatch.setattr(con, "WorkerPool", _Pool)
    monkeypatch.setattr(con, "probe_deck", lambda s, net, corner, kind: SimpleNamespace(name=f"deck_{s.label}"))
    monkeypatch.setattr(con, "probe_point", lambda s, g, v, corner, lab: SimpleNamespace(spec=s, value=v, label=lab))
    seen = []

    def simulate(sims, run_root, **k):
        out = []
        for deck, pt in sims:
            seen.append((pt.spec, pt.value))
            out.append(SimulationError(f"Timestep too small at {pt.label}") if bad(pt.spec, pt.value)
                       else {"value": pt.value})
        return out

    def evaluate(s, g, v, res, vdd, header, ref):
        b = boundary[s]
        ok = v >= (b(g) if callable(b) else b)     # a callable: the boundary at the point's geometry
        return con.ProbeOutcome(ok, 1e-10 if ok else None, "" if ok else "push-out", 0.0 if ok else 1.0)
    monkeypatch.setattr(con, "simulate", simulate)
    monkeypatch.setattr(con, "evaluate", evaluate)
    return seen


def test_a_probe_that_could_not_run_stops_its_table_and_is_named(typ, header, monkeypatch, tmp_path):
    from etwave.corner import get
    setup = spec_named(typ, "sg13g2_dfrbp_1", "setup_rising", "rise_constraint")
    hold = spec_named(typ, "sg13g2_dfrbp_1", "hold_rising", "fall_constraint")
    boundary = {setup: 60e-12, hold: 20e-12}
    ax = [0.0186, 0.51636, 1.263, 2.5074]
    first = {}

    def bad(s, v):          # the setup table's third probe of its first search fails to run
        first.setdefault(s, []).append(v)
        return s is setup and len(first[s]) == 3
    seen = _fake_searches(monkeypatch, boundary, bad)
    tabs = con.characterise([setup, hold], {"sg13g2_dfrbp_1": tmp_path / "net.spice"}, "extracted",
                            get("typ_1p20V_25C"), header, ax, ax, tmp_path, coarse=ax)
    ts, th = tabs
    # the hold table is whole and at its boundary (within the resolution), without errors
    assert not th.errors and th.failed_runs == 0 and not np.isnan(th.values).any()
    assert np.all(np.abs(th.values * header.time_unit - 20e-12) <= con.RESOLUTION_S * 1.0001)
    # the setup table stopped: one error naming the deck and the separation, no value there,
    # and no probe of it after its level
    assert ts.failed_runs == 1 and len(ts.errors) == 1
    v_bad = first[setup][2]
    assert "deck deck_" in ts.errors[0] and f"{v_bad * 1e12:.3f} ps could not run" in ts.errors[0]
    assert "Timestep too small" in ts.errors[0]
    assert np.isnan(ts.values).sum() >= 1
    assert sum(1 for s, _ in seen if s is setup) < sum(1 for s, _ in seen if s is hold)


def test_a_direct_check_that_could_not_run_carries_its_error(typ, header, monkeypatch, tmp_path):
    from etwave.corner import get
    setup = spec_named(typ, "sg13g2_dfrbp_1", "setup_rising", "rise_constraint")
    _fake_searches(monkeypatch, {setup: 60e-12}, lambda s, v: abs(v - 50e-12) < 1e-15)
    cs = [con.Check(setup, 0.3, 0.3, 50e-12), con.Check(setup, 0.3, 0.3, 70e-12)]
    con.run_checks(cs, tmp_path / "net.spice", "extracted", get("typ_1p20V_25C"), header, tmp_path)
    assert cs[0].outcome.error is not None and "50.000 ps could not run" in cs[0].outcome.error
    assert cs[1].outcome.error is None and cs[1].outcome.passed


@pytest.mark.parametrize("metric,want", [(0.10, 0.0), (0.05, math.log(2.0)), (0.20, -math.log(2.0)),
                                         (0.0, math.log(0.10 / 1e-4)), (-0.03, math.log(0.10 / 1e-4)),
                                         (None, None)])
def test_score_of_a_probe(metric, want):
    """The search's score: ln(PUSHOUT / metric), 0 at the criterion, >= 0 exactly where the
    probe passes it, larger for an easier probe; a metric below SCORE_FLOOR (a push-out of 0 or
    below) scores as the floor; no metric, no score."""
    assert con.PUSHOUT == 0.10 and con.SCORE_FLOOR == 1e-4
    got = con.score(con.ProbeOutcome(metric is not None and metric <= 0.10, None, "", metric))
    if want is None:
        assert got is None
    else:
        assert got == pytest.approx(want, rel=1e-12, abs=1e-15)
        assert (got >= 0) == (metric <= con.PUSHOUT)


# ---------------------------------------------------------------- the interpolation of the level before
# etwave.constraint._interp_guess: the centre of each narrow first bracket of levels 1 to 3
# (bilinear on the sub-grid of the points solved so far; linear for a pulse width's one axis).
# Off the grid in both axes, in the first and the last interval of each, on tables whose
# corners all differ; a copy with the two axes' weights swapped fails here
# (tests/patches/interp_guess_axes_swapped.patch, tests/test_faults.py).

from etwave.constraint import _interp_guess  # noqa: E402

AX1 = [0.1, 0.2, 0.5, 1.0, 2.0]          # sub-grid 0, 2, 4: index 1 in the first interval, 3 in the last
AX2 = [0.05, 0.3, 0.9, 1.2, 1.7]         # sub-grid 0, 2, 4: index 1 in the first interval, 3 in the last
SUB1, SUB2 = [0, 2, 4], [0, 2, 4]


def _bilinear(x, y):
    """A function that bilinear interpolation reproduces exactly, with unequal weights on
    the two axes (so a swap of u and v changes every off-grid value)."""
    return 3.0 + 5.0 * x + 11.0 * y + 7.0 * x * y


@pytest.mark.parametrize("p", [(1, 1), (1, 3), (3, 1), (3, 3), (0, 3), (3, 0), (4, 1), (1, 4)])
def test_interp_guess_bilinear_off_grid(p):
    solved = {(i, j): _bilinear(AX1[i], AX2[j]) for i in SUB1 for j in SUB2}
    assert len(set(solved.values())) == len(solved)          # every corner differs
    got = _interp_guess(AX1, AX2, solved, SUB1, SUB2, p)
    assert got == pytest.approx(_bilinear(AX1[p[0]], AX2[p[1]]), rel=1e-12)


def test_interp_guess_one_cell_by_its_weights():
    """One cell, corners 1, 2, 4, 8, at u = 0.25 (axis 1) and v = 0.75 (axis 2):
    0.75*0.25*1 + 0.75*0.75*2 + 0.25*0.25*4 + 0.25*0.75*8 = 3.0625 (with u and v swapped it
    would be 4.0625)."""
    ax1, ax2 = [0.0, 0.25, 1.0], [0.0, 0.75, 1.0]
    solved = {(0, 0): 1.0, (0, 2): 2.0, (2, 0): 4.0, (2, 2): 8.0}
    assert _interp_guess(ax1, ax2, solved, [0, 2], [0, 2], (1, 1)) == pytest.approx(3.0625, rel=1e-12)
    # on the sub-grid it gives the solved value itself
    for (i, j), v in solved.items():
        assert _interp_guess(ax1, ax2, solved, [0, 2], [0, 2], (i, j)) == pytest.approx(v, rel=1e-12)


@pytest.mark.parametrize("i", [1, 3])
def test_interp_guess_linear_off_grid(i):
    """The one-axis form (a pulse width), in the first and the last interval."""
    solved = {(k,): 2.0 + 9.0 * AX1[k] for k in SUB1}
    got = _interp_guess(AX1, AX2, solved, SUB1, None, (i, 0))
    assert got == pytest.approx(2.0 + 9.0 * AX1[i], rel=1e-12)
    # and it reads axis 1, not axis 2
    assert got != pytest.approx(2.0 + 9.0 * AX2[i], rel=1e-3)

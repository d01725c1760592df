"""Constraint tables over the side states the logic allows (etwave.constraint.state_specs and
characterise): which states each table has, what each state's probe holds, and that a table
takes, at every point, the least separation that passes in every state, whichever state is
the worst there, in either order of the states (searches run without ngspice on made-up
boundaries: tests/test_constraint.py's _fake_searches)."""
from __future__ import annotations

import numpy as np
import pytest

from etwave import constraint as con
from etwave.corner import get
from etwave.derive import derive
from etwave.logic import cell_logic

from test_constraint import CELLS, TYP, _fake_searches, header, typ  # noqa: F401  (fixtures)


def groups_of(typ, cell):
    lg = cell_logic(typ, cell)
    return lg, con.table_groups(con.probe_specs(lg, derive(lg)))


def group_named(typ, cell, pin, tt, table):
    _, gs = groups_of(typ, cell)
    return next(g for g in gs if (g[0].arc.pin, g[0].arc.timing_type, g[0].table) == (pin, tt, table))


def test_the_scan_enable_setup_has_both_states_of_d_and_scd(typ):
    """sg13g2_sdfrbpq_1 CLK->SCE setup_rising rise_constraint: SCE in time and SCE late end
    differently only where D and SCD differ, so the two states are D=0 SCD=1 and D=1 SCD=0
    (RESET_B released in both); the first is probe_spec's."""
    lg = cell_logic(typ, "sg13g2_sdfrbpq_1")
    g = group_named(typ, "sg13g2_sdfrbpq_1", "SCE", "setup_rising", "rise_constraint")
    assert [s.state for s in g] == [(("D", 0), ("RESET_B", 1), ("SCD", 1)), (("D", 1), ("RESET_B", 1), ("SCD", 0))]
    arc = g[0].arc
    assert g[0] == con.probe_spec(lg, arc, "rise")
    # SCE rises then CLK: Q takes SCD (rises with SCD=1, falls with SCD=0), launched by CLK
    assert [s.out_levels for s in g] == [(0, 0, 1), (1, 1, 0)] and all(s.launch == 2 for s in g)


def _levels(s):
    lv = dict(s.initial)
    for p, v, _ in s.prep:
        lv[p] = v
    return lv


@pytest.mark.parametrize("cell", CELLS)
def test_every_state_holds_its_side_levels_and_the_order_matters_in_it(typ, cell):
    """Every state's probe: its set-up ends at the state's side levels with the timed pins at
    their levels before; the two orders of the timed transitions end at different outputs (a
    pulse changes the output); no two states of a table share side levels; and every side
    assignment left out is one where no stored state makes the order matter."""
    lg, gs = groups_of(typ, cell)
    for g in gs:
        assert len({s.state for s in g}) == len(g)
        first, second = g[0].first, g[0].second
        side = [p for p in lg.inputs if p not in (first.pin, second.pin)]
        for s in g:
            lv = _levels(s)
            assert tuple(sorted((p, lv[p]) for p in side)) == s.state
            assert lv[first.pin] == 1 - first.level
            if second.pin != first.pin:
                assert lv[second.pin] == 1 - second.level
        # a left-out assignment: no stored state of the logic lets the order matter there
        from etwave.logic import assignments, state_space, stable_state
        got = {s.state for s in g}
        for a in assignments(side):
            key = tuple(sorted(a.items()))
            if key in got:
                continue
            lv = {**a, first.pin: 1 - first.level, second.pin: 1 - second.level}
            space = ([{lg.ff.iq: 0, lg.ff.iqn: 1}, {lg.ff.iq: 1, lg.ff.iqn: 0}] if lg.ff is not None
                     else state_space(lg))
            for st in space:
                if lg.ff is None:
                    st = stable_state(lg, lv, st)
                elif lg.ff.forced({**lv, **st}) is not None:
                    st = lg.ff.forced({**lv, **st})
                assert not con._fits(lg, g[0].out, first, second, lv, st, False), (g[0].label, key, st)


def test_the_seven_cells_have_260_side_states_in_80_tables(typ):
    n = [len(g) for c in CELLS for g in groups_of(typ, c)[1]]
    assert len(n) == 80 and sum(n) == 260


AX = [0.0186, 0.51636, 1.263, 2.5074]


def _boundaries(g):
    """Two made-up boundaries (s) that cross inside the grid: the first state's grows with the
    first timed ramp, the second's falls with it."""
    return {g[0]: lambda geo: 100e-12 + 50e-12 * geo.r1 / 1e-9,
            g[1]: lambda geo: 150e-12 - 30e-12 * geo.r1 / 1e-9 + 5e-12 * geo.r2 / 1e-9}


@pytest.mark.parametrize("order", [0, 1])
def test_the_table_is_the_worst_state_at_every_point_in_either_order(typ, header, monkeypatch, tmp_path, order):
    g = group_named(typ, "sg13g2_sdfrbpq_1", "SCE", "setup_rising", "rise_constraint")
    bound = _boundaries(g)
    specs = list(g) if order == 0 else list(g)[::-1]
    seen = _fake_searches(monkeypatch, bound, lambda s, v: False)
    (t,) = con.characterise(specs, {"sg13g2_sdfrbpq_1": tmp_path / "n.spice"}, "plain", get("typ_1p20V_25C"),
                            header, AX, AX, tmp_path, coarse=AX[::3])
    assert not t.errors and t.states == specs and t.spec == specs[0]
    tu = header.time_unit
    low = high = 0
    for i, sc in enumerate(AX):
        for j, sr in enumerate(AX):
            want = {s: bound[s](con.geometry(s, sc, sr, header)) for s in specs}
            worst = max(want, key=want.get)
            v = t.values[i, j] * tu
            assert want[worst] <= v <= want[worst] + con.RESOLUTION_S * 1.0001, (i, j)
            assert t.states[t.pick[i, j]] is worst
            low += worst is g[0]
            high += worst is g[1]
    assert low and high                       # the worst state changes across the grid
    assert {s for s, _ in seen} == set(specs)


def test_a_state_that_never_is_the_worst_costs_two_probes_a_point_after_the_corners(typ, header, monkeypatch,
                                                                                      tmp_path):
    g = group_named(typ, "sg13g2_sdfrbpq_1", "SCE", "setup_rising", "rise_constraint")
    bound = {g[0]: 200e-12, g[1]: 120e-12}
    seen = _fake_searches(monkeypatch, bound, lambda s, v: False)
    (t,) = con.characterise(list(g), {"sg13g2_sdfrbpq_1": tmp_path / "n.spice"}, "plain", get("typ_1p20V_25C"),
                            header, AX, AX, tmp_path, coarse=AX[::3])
    assert np.all(t.pick == 0) and np.allclose(t.values * header.time_unit, 200e-12, atol=con.RESOLUTION_S * 1.0001)
    # the corners searched in both states; the other 12 points: a relaxed probe and one at the value
    second = [v for s, v in seen if s is g[1]]
    assert len(second) <= 4 * con.MAX_PROBES and sum(1 for v in second if abs(v - 200e-12) < con.RESOLUTION_S) >= 12


def test_a_state_that_could_not_run_at_the_value_stops_its_table(typ, header, monkeypatch, tmp_path):
    g = group_named(typ, "sg13g2_sdfrbpq_1", "SCE", "setup_rising", "rise_constraint")
    bound = {g[0]: 200e-12, g[1]: 120e-12}
    n = {"k": 0}

    def bad(s, v):               # the second state's first probe after the corners fails to run
        if s is g[1]:
            n["k"] += 1
        return s is g[1] and n["k"] == 60
    _fake_searches(monkeypatch, bound, bad)
    (t,) = con.characterise(list(g), {"sg13g2_sdfrbpq_1": tmp_path / "n.spice"}, "plain", get("typ_1p20V_25C"),
                            header, AX, AX, tmp_path, coarse=AX[::3])
    assert t.errors and "could not run" in t.errors[0] and np.isnan(t.values).all()

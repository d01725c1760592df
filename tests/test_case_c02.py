"""Shared case c-02 (a constraint table at its worst side state), run by CI.

The case's two decks (tests/fixtures/c-02-scan-enable-side-state, copied by command from the
shared cases; where the shared folder sits beside the clone, as in CI, the copies must equal
it) run here with the ngspice executable in batch (`ngspice -b`, the kit's .spiceinit beside
them, PDK=ihp-sg13g2), not through etwave's deck code, and are read by the raw reader of
tests/test_case_c01.py.  sg13g2_sdfrbpq_1 from the kit's plain netlist: SCE rises, then CLK,
CLK's 50% crossing 235 ps after SCE's, at the slew pair (0.0629, 0.0348) ns; with D=0, SCD=1 the
flop captures SCD (Q rises), with D=1, SCD=0 it captures D (Q keeps 1): SCE was in time in the
first state and too late in the second.

What etwave must give, judged here:
* its probes of that table (etwave.constraint.state_specs) have exactly these two states;
* its search at the case's slew pair, on the same plain netlist, in each state, lies within the
  allowance (5% or 2 ps, whichever is larger) of the case README's least passing separation of
  that state (209.5 and 261.7 ps, bisections run outside the project), and the table built by
  etwave.constraint.characterise on the 2 x 2 grid around the point takes the second state's
  value there (the worst), which is not within the allowance of the first state's: a table of
  the first state alone fails here;
* the written extracted-netlist table (samples/, read by tests/libreader.py, looked up
  bilinearly as OpenSTA does) lies within the allowance of the least passing separation in
  the worst state at the case README's extracted pairs (measured outside the project on a Magic
  extraction at pre_layout=0), and so does sg13g2_sdfrbpq_1 CLK->D setup_rising fall_constraint
  at the issue's pair (0.4377, 2.1918) ns (SCD=1, the worse state there); or the table is a
  listed miss and absent from the file (that second table is: its kit median misses since it
  holds the worse state).
"""
from __future__ import annotations

from pathlib import Path

import numpy as np
import pytest

from etwave import constraint as con
from etwave import conjob, gates, kit, netlists
from etwave.corner import get
from etwave.derive import derive
from etwave.liberty import parse_file, read_header
from etwave.logic import cell_logic

from libreader import bilinear, read_table
from test_case_c01 import run_deck

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "fixtures" / "c-02-scan-enable-side-state"
SHARED = ROOT.parent / "shared" / "cases" / "c-02-scan-enable-side-state"
DECKS = {"D=0 SCD=1": "sdfrbpq_1_sce_d0_scd1_sep235ps.sp", "D=1 SCD=0": "sdfrbpq_1_sce_d1_scd0_sep235ps.sp"}
CELL = "sg13g2_sdfrbpq_1"
PAIR = (0.0629, 0.0348)                      # ns: (SCE, CLK) transitions
# the case README's least passing separations on the plain netlist (ps), per state
PLAIN_NEEDED = {"D=0 SCD=1": 209.5, "D=1 SCD=0": 261.7}
# the case README's extracted pairs: (SCE slew, CLK slew) ns -> least passing separation in the
# worst state (D=1, SCD=0), ps
EXTRACTED_NEEDED = {(0.0629, 0.0348): 295.3, (0.1505, 0.1318): 284.5, (0.7574, 0.1284): 392.6,
                    (1.9173, 0.0456): 537.8, (2.4495, 0.1823): 523.4}
# the second table: CLK->D setup_rising fall_constraint, worst state SCD=1
D_FALL_NEEDED = {(0.4377, 2.1918): 84.2}
SAMPLE_LIB = ROOT / "samples" / f"{CELL}__typ_1p20V_25C.lib"


def test_fixture_copies_equal_the_shared_case():
    assert sorted(p.name for p in CASE.iterdir()) == ["README.md", *sorted(DECKS.values())]
    if SHARED.is_dir():
        for f in sorted(SHARED.iterdir()):
            assert (CASE / f.name).read_bytes() == f.read_bytes(), f.name


@pytest.fixture(scope="module")
def direct(tmp_path_factory):
    where = tmp_path_factory.mktemp("c02")
    return {st: run_deck(CASE / deck, where / deck.split(".")[0]) for st, deck in DECKS.items()}


def _at(res, t):
    return float(np.interp(t, res["time"], res["v(q)"]))


def test_direct_runs_capture_scd_in_one_state_and_d_in_the_other(direct):
    """At 235 ps: D=0, SCD=1 captures SCD (Q from 0 to 1.2 V); D=1, SCD=0 captures D (Q stays
    at 1.2 V, where capturing SCD would bring it to 0)."""
    a, b = direct["D=0 SCD=1"], direct["D=1 SCD=0"]
    assert _at(a, 2.9e-9) < 0.1 and _at(a, 6.9e-9) > 1.1
    assert _at(b, 2.9e-9) > 1.1 and _at(b, 6.9e-9) > 1.1
    # Q moved in the first state (a CLK->Q edge after CLK), and never fell in the second
    t = b["time"]
    assert float(np.min(b["v(q)"][t > 3.0e-9])) > 1.0


@pytest.fixture(scope="module")
def typ():
    return parse_file(kit.liberty("sg13g2_stdcell_typ_1p20V_25C"))


@pytest.fixture(scope="module")
def states(typ):
    lg = cell_logic(typ, CELL)
    arc = next(a for a in derive(lg) if (a.pin, a.related_pin, a.timing_type) == ("SCE", "CLK", "setup_rising"))
    return con.state_specs(lg, arc, "rise")


def _name(spec) -> str:
    d = dict(spec.state)
    return f"D={d['D']} SCD={d['SCD']}"


def test_the_table_has_the_two_states_of_the_case(states):
    assert sorted(_name(s) for s in states) == sorted(DECKS) and all(dict(s.state)["RESET_B"] == 1 for s in states)


@pytest.fixture(scope="module")
def ours(states, typ):
    """etwave's table on the 2 x 2 grid of the case's pair and one more slew on each axis,
    every point searched in both states (the grid's four points are its corners)."""
    header = read_header(typ)
    out = ROOT / "build" / "test-case-c02"
    net = netlists.plain(CELL, out / "netlist")
    corner = get("typ_1p20V_25C")
    tu = header.time_unit
    ax1, ax2 = [PAIR[0], 0.1505], [PAIR[1], 0.1318]
    (t,) = con.characterise(list(states), net, "plain", corner, header, ax1, ax2, out / "runs")
    assert not t.errors, t.errors
    jobs = []
    for s in states:
        sc, sr = PAIR[0] * 1e-9 / tu, PAIR[1] * 1e-9 / tu
        jobs.append(con.SearchJob(s, con.probe_deck(s, net, corner, "plain"), sc, sr,
                                  con.geometry(s, sc, sr, header), f"{CELL} c-02 {s.state_label}"))
    con.run_searches(jobs, header, corner, out / "runs")
    return t, {_name(j.spec): j.result.value for j in jobs}, tu


def test_each_state_agrees_with_the_case(ours):
    _, by_state, _ = ours
    for st, want in PLAIN_NEEDED.items():
        ok, _, ratio = gates.judge_unseen([by_state[st]], [want * 1e-12])
        assert ok, f"state {st}: etwave {by_state[st] * 1e12:.2f} ps, the case {want} ps (ratio {ratio:.2f})"


def test_the_table_takes_the_worse_state(ours, states):
    t, _, tu = ours
    got = float(t.values[0, 0]) * tu
    assert _name(t.states[int(t.pick[0, 0])]) == "D=1 SCD=0"
    ok, _, ratio = gates.judge_unseen([got], [PLAIN_NEEDED["D=1 SCD=0"] * 1e-12])
    assert ok, f"table {got * 1e12:.2f} ps against {PLAIN_NEEDED['D=1 SCD=0']} ps (ratio {ratio:.2f})"
    ok, _, _ = gates.judge_unseen([got], [PLAIN_NEEDED["D=0 SCD=1"] * 1e-12])
    assert not ok, "the table lies within the allowance of the better state too"


# ------------------------------------------------------------------ the written extracted table

def test_the_reader_and_lookup_on_a_made_up_table(tmp_path):
    f = tmp_path / "x.lib"
    f.write_text('library (x) { lu_table_template (t) { variable_1 : constrained_pin_transition; '
                 'index_1 ("0.1, 1.0"); index_2 ("0.2, 2.0"); }\n cell (c) { pin (D) { timing () { '
                 'related_pin : "CLK"; timing_type : setup_rising; rise_constraint (t) { values ("1.0, 2.0", \\\n'
                 '"3.0, 7.0"); } } } } }')
    i1, i2, v = read_table(f, "c", "D", "CLK", "setup_rising", "rise_constraint")
    assert i1 == [0.1, 1.0] and i2 == [0.2, 2.0] and v.tolist() == [[1, 2], [3, 7]]
    # off the grid in both axes, in the last interval: corners that all differ
    assert bilinear(i1, i2, v, 0.55, 1.1) == pytest.approx(0.25 * (1 + 2 + 3 + 7))
    assert bilinear(i1, i2, v, 1.0, 2.0) == pytest.approx(7.0)
    assert read_table(f, "c", "D", "CLK", "hold_rising", "rise_constraint") is None


@pytest.mark.parametrize("pin,table,needed", [("SCE", "rise_constraint", EXTRACTED_NEEDED),
                                              ("D", "fall_constraint", D_FALL_NEEDED)])
def test_the_written_extracted_table_holds_the_worst_state(pin, table, needed):
    """The case's expectation: the written table lies within the allowance of the worst state's
    least passing separation, or it is left out of the written library and listed with its
    measured error (etwave.conjob.LISTED_MISSES)."""
    got = read_table(SAMPLE_LIB, CELL, pin, "CLK", "setup_rising", table)
    listed = conjob.LISTED_MISSES.get(("extracted", CELL, pin, "CLK", "setup_rising", table))
    if listed is not None:
        assert got is None, f"{SAMPLE_LIB.name} holds the listed miss {pin} setup_rising {table} ({listed})"
        return
    assert got is not None, f"{SAMPLE_LIB.name} holds no {pin} setup_rising {table}, and it is not listed"
    i1, i2, v = got
    misses = []
    for (sc, sr), want in needed.items():
        c = bilinear(i1, i2, v, sc, sr) * 1e-9
        ok, _, ratio = gates.judge_unseen([c], [want * 1e-12])
        if not ok:
            misses.append(f"({sc}, {sr}): written {c * 1e12:.1f} ps, needed {want} ps (ratio {ratio:.2f})")
    assert not misses, misses

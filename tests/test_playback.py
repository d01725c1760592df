"""etwave.playback helpers on made-up numbers: waveform_at, pwl_points, the PWL that
run_playback builds, and the playback of an unconditional arc that stands for conditional
ones (default_jobs: its PWL, the conditional arc whose driver run it is compared with at
each point); simulations are replaced by stand-ins that record the decks or return made-up
crossings, so no ngspice run is made here.

waveform_at: a 3 x 3 grid with three voltage points; every voltage point's table has all
corners different and is not bilinear, so a wrong interval, swapped axes, clamping or a
mixed-up voltage point gives another number.  The expected values come from a bilinear
formula written out below (interval named literally), and one value is worked out in the test.
"""
from __future__ import annotations

import dataclasses
import re
from pathlib import Path

import numpy as np
import pytest

from etwave import netlists, playback
from etwave.arcs import EDGE_TABLES, Arc, ArcResult
from etwave.characterise import ECSM_FALL, ECSM_RISE, combine_default
from etwave.corner import Corner
from etwave.liberty import parse_file, read_header
from etwave.playback import PlaybackError, default_jobs, pwl_points, run_playback, source_condition, waveform_at
from etwave.stimulus import build

CASES = Path(__file__).parent / "cases" / "characterise"
PS = 1e-12

I1 = [0.1, 0.4, 1.0]          # slew (library units)
I2 = [1.0, 5.0, 20.0]         # load (library units)
# values[k][i][j]: voltage point k, slew i, load j; all 27 numbers differ
W = np.array([
    [[3.0, 7.0, 19.0], [5.0, 10.0, 20.0], [11.0, 30.0, 50.0]],
    [[4.0, 9.0, 23.0], [6.0, 13.0, 29.0], [12.0, 31.0, 61.0]],
    [[8.0, 14.0, 33.0], [15.0, 21.0, 41.0], [17.0, 40.0, 77.0]],
])
ARC = Arc("etw_dffr", "Q", "CLK", "rising_edge", "non_unate", related_edge="rise", out_edges=("rise", "fall"),
          data_pin="D", side_inputs=(("RN", 1),))


def _written(waves=None):
    r = ArcResult(ARC, list(I1), list(I2))
    r.ecsm["rise"] = np.moveaxis(W, 0, 2) if waves is None else waves    # (n1, n2, nv)
    r.ecsm_fractions["rise"] = (0.2, 0.5, 0.8)
    return r


def bilinear(i1, i2, v, x1, x2, i, j):
    """Bilinear value in cell [i, i+1] x [j, j+1] (named by the caller), extended linearly
    outside it."""
    f1 = (x1 - i1[i]) / (i1[i + 1] - i1[i])
    f2 = (x2 - i2[j]) / (i2[j + 1] - i2[j])
    return (v[i][j] * (1 - f1) * (1 - f2) + v[i + 1][j] * f1 * (1 - f2)
            + v[i][j + 1] * (1 - f1) * f2 + v[i + 1][j + 1] * f1 * f2)


# (slew, load, slew interval, load interval): off the grid in both axes, in the first and
# the last interval of each axis, and beyond the last load and the last slew
POINTS = [(0.25, 3.0, 0, 0), (0.7, 12.0, 1, 1), (0.25, 12.0, 0, 1), (0.7, 3.0, 1, 0),
          (0.55, 24.5, 1, 1), (1.3, 8.0, 1, 1), (0.05, 0.5, 0, 0)]


@pytest.mark.parametrize("slew,load,i,j", POINTS)
def test_waveform_at_bilinear_per_voltage_point(slew, load, i, j):
    got = waveform_at(_written(), "rise", slew, load)
    want = [bilinear(I1, I2, W[k], slew, load, i, j) for k in range(3)]
    np.testing.assert_allclose(got, want, rtol=1e-12)
    # another interval or swapped axes would give other numbers
    other = [bilinear(I1, I2, W[k], slew, load, 1 - i, 1 - j) for k in range(3)]
    assert np.all(np.abs(np.array(got) - other) > 1e-3)


def test_waveform_at_worked_out():
    # voltage point 0 at slew 0.55, load 8.75: cell [0.4, 1.0] x [5, 20], f1 = 0.15/0.6 = 0.25,
    # f2 = 3.75/15 = 0.25; corners 10 (0.4, 5), 30 (1.0, 5), 20 (0.4, 20), 50 (1.0, 20):
    # 10 x 0.75 x 0.75 + 30 x 0.25 x 0.75 + 20 x 0.75 x 0.25 + 50 x 0.25 x 0.25
    # = 5.625 + 5.625 + 3.75 + 3.125 = 18.125
    assert waveform_at(_written(), "rise", 0.55, 8.75)[0] == pytest.approx(18.125, rel=1e-12)


def test_waveform_at_beyond_last_load_extrapolates():
    # the playback looks up at the grid load plus the receiver's capacitance, so at the last
    # grid load it is beyond the grid: linear from the last load interval, not clamped
    rx = 1.7
    got = waveform_at(_written(), "rise", 1.0, 20.0 + rx)
    # at slew 1.0 (the last slew): values 30 (load 5) and 50 (load 20) for voltage point 0
    assert got[0] == pytest.approx(50.0 + (50.0 - 30.0) / 15.0 * rx, rel=1e-12)
    assert got[0] > waveform_at(_written(), "rise", 1.0, 20.0)[0]


def test_waveform_at_shape_errors():
    with pytest.raises(PlaybackError, match=r"shape \(3, 2, 3\) for a 3x3 grid"):
        waveform_at(_written(np.moveaxis(W, 0, 2)[:, :2, :]), "rise", 0.5, 5.0)
    with pytest.raises(PlaybackError, match="for a 3x3 grid"):
        waveform_at(_written(W[0]), "rise", 0.5, 5.0)              # one table, no voltage axis
    with pytest.raises(PlaybackError, match=r"shape \(2, 3, 3\) for a 3x3 grid"):
        waveform_at(_written(np.moveaxis(W, 0, 2)[:2]), "rise", 0.5, 5.0)   # a slew row missing
    with pytest.raises(KeyError):
        waveform_at(_written(), "fall", 0.5, 5.0)                   # no falling waveform


# ---------------------------------------------------------------- pwl_points


def test_pwl_points_rising_by_hand():
    # points 10, 20, 40 ps at 10, 50, 90 %; time zero 1 ns; VDD 1.2 V.  First slope 40 % per
    # 10 ps: 0 % at 10 - 2.5 = 7.5 ps.  Last slope 40 % per 20 ps: 100 % at 40 + 5 = 45 ps.
    pts = pwl_points([10 * PS, 20 * PS, 40 * PS], [0.1, 0.5, 0.9], 1.2, True, 1e-9)
    want = [(1.0075e-9, 0.0), (1.010e-9, 0.12), (1.020e-9, 0.6), (1.040e-9, 1.08), (1.045e-9, 1.2)]
    assert len(pts) == len(want)
    for (t, v), (tw, vw) in zip(pts, want):
        assert t == pytest.approx(tw, rel=1e-12) and v == pytest.approx(vw, rel=1e-12, abs=1e-15)


def test_pwl_points_falling_by_hand():
    # 90 % at 5 ps, 30 % at 35 ps, 10 % at 45 ps, time zero 0, VDD 0.95 V.  First slope 60 %
    # per 30 ps: 100 % at 5 - 5 = 0 ps.  Last slope 20 % per 10 ps: 0 % at 45 + 5 = 50 ps.
    pts = pwl_points([5 * PS, 35 * PS, 45 * PS], [0.9, 0.3, 0.1], 0.95, False, 0.0)
    want = [(0.0, 0.95), (5 * PS, 0.855), (35 * PS, 0.285), (45 * PS, 0.095), (50 * PS, 0.0)]
    for (t, v), (tw, vw) in zip(pts, want):
        assert t == pytest.approx(tw, abs=1e-18) and v == pytest.approx(vw, rel=1e-12)


@pytest.mark.parametrize("times,fracs,rising,msg", [
    ([10 * PS, 10 * PS, 40 * PS], [0.1, 0.5, 0.9], True, "increasing"),       # two points at one time
    ([10 * PS, 30 * PS, 20 * PS], [0.1, 0.5, 0.9], True, "increasing"),       # time goes back
    ([10 * PS], [0.5], True, "at least two"),
    ([10 * PS, 20 * PS], [0.1, 0.5, 0.9], True, "at least two"),             # lengths differ
    ([10 * PS, np.nan, 40 * PS], [0.1, 0.5, 0.9], True, "finite"),
    ([10 * PS, 20 * PS, np.inf], [0.1, 0.5, 0.9], True, "finite"),
    ([10 * PS, 20 * PS, 40 * PS], [0.9, 0.5, 0.1], True, "against its edge"),  # falling points, rising edge
    ([10 * PS, 20 * PS, 40 * PS], [0.1, 0.5, 0.9], False, "against its edge"),
])
def test_pwl_points_refuses(times, fracs, rising, msg):
    with pytest.raises(PlaybackError, match=msg):
        pwl_points(times, fracs, 1.2, rising, 0.0)


@pytest.mark.parametrize("fracs,rising", [([0.1, 0.5, 0.3, 0.9], True), ([0.9, 0.5, 0.7, 0.1], False)])
def test_pwl_points_refuses_non_monotonic_voltage_points(fracs, rising):
    """Voltage points that turn back part-way (first and last segment the right way) are not
    a waveform of one edge either."""
    with pytest.raises(PlaybackError):
        pwl_points([10 * PS, 20 * PS, 30 * PS, 40 * PS], fracs, 1.2, rising, 0.0)


# ---------------------------------------------------------------- run_playback's PWL


RN_Q = Arc("etw_dffr", "Q", "RN", "clear", "positive_unate", related_edge="fall", out_edges=("fall",),
           side_inputs=(("CLK", 0), ("D", 0)))
CORNER = Corner(name="etw_edges", kit_lib="etw_edges_lib", mos_section="mos_tt", vdd=0.95, temp=37.5)


class _Stop(Exception):
    pass


def _arc_result(arc, edges, base):
    r = ArcResult(arc, list(I1), list(I2))
    for n, e in enumerate(edges):
        fr = ECSM_RISE if e == "rise" else ECSM_FALL
        # crossing times grow with the voltage point, the slew and the load; all differ
        k = np.arange(len(fr))[None, None, :]
        s = np.array(I1)[:, None, None]
        c = np.array(I2)[None, :, None]
        r.ecsm[e] = base + 10.0 * n + (1.0 + 0.3 * s + 0.07 * c) * (k + 1) + 2.0 * s + 0.5 * c + 0.01 * s * c * k
        r.ecsm_fractions[e] = fr
    return r


def _segments(pts, n):
    """Every run of n consecutive PWL points, as (times from its first point, volts)."""
    out = []
    for a in range(len(pts) - n + 1):
        run = pts[a:a + n]
        out.append((np.array([t - run[0][0] for t, _ in run]), np.array([v for _, v in run])))
    return out


def test_run_playback_plays_at_load_plus_receiver_cap(tmp_path, monkeypatch):
    """The PWL run plays each waveform interpolated at the grid slew and at the load plus the
    receiver's capacitance of that edge (rise for a rising waveform, fall for a falling one)."""
    header = read_header(parse_file(CASES / "header_edges.lib"))
    plan = build(ARC, [RN_Q], ["CLK", "D", "RN"], False, 0, ("RN", 0, 0))
    rx_net = netlists.plain(playback.RECEIVER, tmp_path / "rx")
    tu, cu, vdd = 10 * PS, 1e-15, 0.95
    written = {ARC.key: _arc_result(ARC, ("rise", "fall"), 5.0), RN_Q.key: _arc_result(RN_Q, ("fall",), 8.0),
               "time_unit_s": tu, "cap_unit_f": cu, "vdd": vdd}
    rx_cap = {"rise": 1.3e-15, "fall": 2.9e-15}
    seen = {}

    def fake_simulate(jobs, run_root, **kw):
        seen["jobs"] = jobs
        raise _Stop

    monkeypatch.setattr(playback, "simulate", fake_simulate)
    slew, load = 0.4, 20.0                                      # the last grid load
    with pytest.raises(_Stop):
        run_playback(plan, CASES / "etw_dffr.sp", "plain", rx_net, CORNER, header, written, rx_cap,
                     [(slew, load)], tmp_path / "run")
    (ddeck, dpoint), (pdeck, ppoint) = seen["jobs"]
    assert "etwave_receiver" in ddeck.text and "etwave_receiver" in pdeck.text
    m = re.search(r"^VP DQ 0 PWL\((.*)\)$", pdeck.text, re.M)
    assert m, "no PWL source in the playback deck"
    nums = [float(x) for x in m[1].split()]
    pts = list(zip(nums[0::2], nums[1::2]))
    assert all(a[0] < b[0] for a, b in zip(pts, pts[1:])), "PWL times do not increase"
    events = [(ARC.key, "rise"), (ARC.key, "fall"), (RN_Q.key, "fall")]
    for key, edge in events:
        r = written[key]
        fr = r.ecsm_fractions[edge]

        def seg(extra):
            times = waveform_at(r, edge, slew, load + extra) * tu
            s = pwl_points(times, fr, vdd, edge == "rise", 0.0)
            return np.array([t for t, _ in s]) - s[0][0], np.array([v for _, v in s])

        right = seg(rx_cap[edge] / cu)
        wrong = [seg(0.0), seg(rx_cap["fall" if edge == "rise" else "rise"] / cu)]
        runs = _segments(pts, len(right[0]))

        def found(want):
            return any(np.allclose(t, want[0], rtol=0, atol=1e-18) and np.allclose(v, want[1], atol=1e-12)
                       for t, v in runs)

        assert found(right), f"{key} {edge}: the waveform at load + receiver cap is not in the PWL"
        for w in wrong:
            assert not found(w), f"{key} {edge}: a waveform at another load is in the PWL"
    # the PWL run stops after its last waveform
    assert ppoint.tstop > pts[-1][0]


def test_run_playback_refuses_nothing_to_play(tmp_path):
    header = read_header(parse_file(CASES / "header_edges.lib"))
    plan = build(ARC, [RN_Q], ["CLK", "D", "RN"], False, 0, ("RN", 0, 0))
    rx_net = netlists.plain(playback.RECEIVER, tmp_path / "rx")
    written = {"time_unit_s": 10 * PS, "cap_unit_f": 1e-15, "vdd": 0.95}
    with pytest.raises(PlaybackError, match="no written waveform to play back"):
        run_playback(plan, CASES / "etw_dffr.sp", "plain", rx_net, CORNER, header, written,
                     {"rise": 1e-15, "fall": 1e-15}, [(0.4, 5.0)], tmp_path / "run")


# ---------------------------------------------------------------- the unconditional arc's playback

SE_ON = Arc("etw_dffr", "Q", "CLK", "rising_edge", "non_unate", when="SE", related_edge="rise",
            out_edges=("rise", "fall"), data_pin="D", side_inputs=(("RN", 1),))
SE_OFF = dataclasses.replace(SE_ON, when="!SE")
DFLT = dataclasses.replace(SE_ON, when=None, default_of=("SE", "!SE"))


def _default_and_conditions(order):
    """Two conditional arcs with different waveforms everywhere, and the unconditional arc
    that takes, per point and edge, the one with the larger cell delay (combine_default):
    SE slower at slew index 0 for a rising output and at load index 2 for a falling one,
    !SE elsewhere."""
    on, off = _arc_result(SE_ON, ("rise", "fall"), 5.0), _arc_result(SE_OFF, ("rise", "fall"), 7.0)
    for r, slow in ((on, "SE"), (off, "!SE")):
        for e in ("rise", "fall"):
            first = np.zeros((3, 3), bool)
            if e == "rise":
                first[0, :] = True
            else:
                first[:, 2] = True
            wins = first if slow == "SE" else ~first
            r.tables[EDGE_TABLES[e][0]] = np.where(wins, 2.0, 1.0)
            r.tables[EDGE_TABLES[e][1]] = np.ones((3, 3))
    conds = [on, off] if order == "SE first" else [off, on]
    return combine_default(DFLT, conds), conds


@pytest.mark.parametrize("order", ["SE first", "!SE first"])
def test_source_condition_is_the_one_whose_waveform_the_default_carries(order):
    dflt, conds = _default_and_conditions(order)
    for i in range(3):
        for j in range(3):
            assert source_condition(dflt, conds, "rise", i, j) == (SE_ON.label if i == 0 else SE_OFF.label)
            assert source_condition(dflt, conds, "fall", i, j) == (SE_ON.label if j == 2 else SE_OFF.label)


def test_source_condition_refuses_a_waveform_of_no_condition():
    dflt, conds = _default_and_conditions("SE first")
    dflt.ecsm["rise"] = dflt.ecsm["rise"].copy()
    dflt.ecsm["rise"][1, 1, 2] += 1e-6
    with pytest.raises(PlaybackError, match=r"at grid point \(1, 1\) is none of its conditional arcs"):
        source_condition(dflt, conds, "rise", 1, 1)
    assert source_condition(dflt, conds, "rise", 1, 0) == SE_OFF.label


def test_default_jobs_play_its_waveforms_and_compare_with_the_source_condition(tmp_path):
    """At each grid point one PWL run plays the unconditional arc's rising and falling
    waveforms at the load plus the receiver's capacitance; each edge's crossings are compared
    with the driver run of the conditional arc it carries there."""
    dflt, conds = _default_and_conditions("!SE first")
    rx_net = netlists.plain(playback.RECEIVER, tmp_path / "rx")
    tu, cu, vdd = 10 * PS, 1e-15, 0.95
    rx_cap = {"rise": 1.3e-15, "fall": 2.9e-15}
    b = default_jobs(dflt, conds, rx_net, CORNER, {"time_unit_s": tu, "cap_unit_f": cu, "vdd": vdd}, rx_cap)
    assert len(b.jobs) == 9 and b.edges == ("rise", "fall")
    for (deck, point), (slew, load, zeros, source) in zip(b.jobs, b.meta):
        i, j = I1.index(slew), I2.index(load)
        assert source == {"rise": SE_ON.label if i == 0 else SE_OFF.label,
                          "fall": SE_ON.label if j == 2 else SE_OFF.label}
        assert "etwave_receiver" in deck.text and "driver" not in deck.name
        m = re.search(r"^VP DQ 0 PWL\((.*)\)$", deck.text, re.M)
        nums = [float(x) for x in m[1].split()]
        pts = list(zip(nums[0::2], nums[1::2]))
        for e, z in zip(("rise", "fall"), zeros):
            times = waveform_at(dflt, e, slew, load + rx_cap[e] / cu) * tu
            seg = pwl_points(times, dflt.ecsm_fractions[e], vdd, e == "rise", z)
            k = pts.index(seg[0])
            np.testing.assert_allclose(pts[k:k + len(seg)], seg, rtol=0, atol=1e-18)
    # rows: each edge's reference is the source condition's driver crossings at that point
    plan_rows = []
    for c in conds:
        for s in I1:
            for l in I2:
                for e in ("rise", "fall"):
                    plan_rows.append(dict(arc=c.arc.label, edge=e, slew=s, load=l,
                                          ref={n: hash((c.arc.label, e, s, l, n)) % 997 * PS for n in playback.NAMES}))
    res = []
    for (deck, point), (slew, load, zeros, source) in zip(b.jobs, b.meta):
        t = np.arange(0.0, point.tstop, 1 * PS)
        # a 20 ps ramp up after the rising waveform's zero, one down after the falling one's:
        # each crosses 50 % 30 ps after its zero
        def up(z):
            return np.clip((t - z - 20 * PS) / (20 * PS), 0.0, 1.0)
        d = vdd * (up(zeros[0]) - up(zeros[1]))
        res.append({"time": t, "v(dq)": d, "v(x2.db)": vdd - d})
    rows = b.rows(res, plan_rows)
    assert len(rows) == 18
    for r in rows:
        i, j = I1.index(r["slew"]), I2.index(r["load"])
        want = SE_ON.label if (i == 0 if r["edge"] == "rise" else j == 2) else SE_OFF.label
        assert r["arc"] == DFLT.label and r["source"] == want
        assert r["ref"] == next(p["ref"] for p in plan_rows if (p["arc"], p["edge"], p["slew"], p["load"])
                                == (want, r["edge"], r["slew"], r["load"]))
        assert r["pwl"]["D@50%"] == pytest.approx(30 * PS, abs=0.1 * PS)
    # a missing driver run of the source condition is an error, never a row
    short = [p for p in plan_rows if not (p["arc"] == SE_OFF.label and p["slew"] == I1[1])]
    with pytest.raises(PlaybackError, match="no driver run of"):
        b.rows(res, short)


def test_default_jobs_refuse_nothing_to_play(tmp_path):
    dflt, conds = _default_and_conditions("SE first")
    rx_net = netlists.plain(playback.RECEIVER, tmp_path / "rx")
    w = {"time_unit_s": 10 * PS, "cap_unit_f": 1e-15, "vdd": 0.95}
    cap = {"rise": 1e-15, "fall": 1e-15}
    with pytest.raises(PlaybackError, match="no conditional arc"):
        default_jobs(dflt, [], rx_net, CORNER, w, cap)
    dflt.ecsm, dflt.ecsm_fractions = {}, {}
    with pytest.raises(PlaybackError, match="no written waveform"):
        default_jobs(dflt, conds, rx_net, CORNER, w, cap)

"""Input pin capacitance (etwave.pincap): the charge integration on made-up waveforms with
known answers, linear capacitors measured in ngspice, the inverter check and its judge,
and the shipped values read for the report.

Made-up waveforms (no ngspice): a pin ramps linearly over r while the current into it is
piecewise linear through known points (a level I1 over the first half of the ramp, I2
over the second, a triangular tail after it), sampled on a grid that holds every
breakpoint, so the trapezoid integral is exact and the expected values are worked out
here, not by the code under test:
  settled window:  Q = r (0.5 I1 + 0.65 I2), C = Q / VDD;
  threshold at a fraction f (0.1 <= f <= 0.5) of the swing: Q = (f - 0.05) r I1,
  C = Q / (f VDD).
Every judged limit has a case just past it on each side, and each check a garbled or
missing input that must raise.

ngspice runs (the kit's corner models are loaded; the made-up cell has no transistor):
tests/cases/pincap/etw_caps.sp.tpl, linear capacitors of 2 fF and 5 fF, and a pin whose
first edge sees 5 fF and second 2 fF (a switch opens between the windows), started low
and started high, so a factor of 2 or a rise/fall swap moves a value far outside 1 %.
Then the inverter check on those capacitors and on sg13g2_dfrbp_1 (kit's plain netlist).
"""
from __future__ import annotations

import importlib.util
from pathlib import Path
from string import Template

import numpy as np
import pytest

from etwave import kit, netlists, pincap
from etwave.arcs import PinCap
from etwave.corner import TYP_1P20V_25C
from etwave.liberty import parse_file, read_header
from etwave.pincap import InverterRow, PinCapError, PinState

CASES = Path(__file__).parent / "cases"
PINCASES = CASES / "pincap"
PS, FF = 1e-12, 1e-15
VDD = 1.2
R = 100 * PS
T0 = 1e-9
END = T0 + R + 1.5e-9


def _flop_states_module():
    spec = importlib.util.spec_from_file_location("etw_flop_states", PINCASES / "flop_states.py")
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


# ---------------------------------------------------------------- made-up waveforms
def _edge_points(t0, r, i1, i2, rising, vdd=VDD, pre=0.0, post=0.0, v_off=0.0, v_end_off=0.0):
    """Breakpoints (t, v) of the pin and (t, i_src) of its source for one edge.
    pre: a constant current magnitude before the window (ending 1 ps before it), post: one
    over the window's last 0.2 ns; v_off / v_end_off move the pin off its rails at the
    window's start / end."""
    s = -1.0 if rising else 1.0          # the source current is minus the current into the pin
    mag = [(0.0, pre), (t0 - 1 * PS, pre), (t0, 0.0), (t0 + 0.1 * r, i1), (t0 + 0.5 * r, i1),
           (t0 + 0.6 * r, i2), (t0 + r, i2), (t0 + 1.4 * r, 0.0)]
    if post:
        mag += [(END - 0.2e-9 - 1 * PS, 0.0), (END - 0.2e-9, post), (END + 0.5e-9, post)]
    else:
        mag += [(END + 0.5e-9, 0.0)]
    v0, v1 = (0.0, vdd) if rising else (vdd, 0.0)
    sign0 = 1 if rising else -1
    v = [(0.0, v0 + sign0 * v_off), (t0, v0 + sign0 * v_off), (t0 + r, v1 - sign0 * v_end_off),
         (END + 0.5e-9, v1 - sign0 * v_end_off)]
    return v, [(t, s * m) for t, m in mag]


def _sample(*curves):
    bps = sorted({t for c in curves for t, _ in c})
    t = np.unique(np.concatenate([np.linspace(0.0, bps[-1], 4001), bps]))
    return [t] + [np.interp(t, [a for a, _ in c], [b for _, b in c]) for c in curves]


def _settled(i1, i2, r=R, vdd=VDD):
    return r * (0.5 * i1 + 0.65 * i2) / vdd


def _threshold(i1, f, r=R, vdd=VDD):
    return (f - 0.05) * r * i1 / (f * vdd)


def _cap(rising=True, i1=10e-6, i2=30e-6, to=None, **kw):
    v, i = _edge_points(T0, R, i1, i2, rising, **kw)
    t, vv, ii = _sample(v, i)
    return pincap.edge_capacitance(t, vv, ii, T0, END, rising, VDD, "etw test", to_level=to)


@pytest.mark.parametrize("rising", [True, False])
def test_integration_known_answer(rising):
    assert _cap(rising) == pytest.approx(_settled(10e-6, 30e-6), rel=1e-9)
    assert _cap(rising) == pytest.approx(2.0416667 * FF, rel=1e-6)
    # threshold window at 50 % and at 40 % of the swing
    lv = 0.5
    assert _cap(rising, to=lv) == pytest.approx(_threshold(10e-6, 0.5), rel=1e-9)
    lv = 0.4 if rising else 0.6
    assert _cap(rising, to=lv) == pytest.approx(_threshold(10e-6, 0.4), rel=1e-9)


def test_integrate_off_sample_window():
    t = np.array([0.0, 1.0, 2.0, 4.0])
    y = np.array([0.0, 2.0, 2.0, 6.0])
    # from 0.5 to 3: 0.75 + 2 + (2 + 4) / 2 = 5.75
    assert pincap.integrate(t, y, 0.5, 3.0) == pytest.approx(5.75, rel=1e-12)
    with pytest.raises(PinCapError):
        pincap.integrate(t, y, -0.1, 3.0)
    with pytest.raises(PinCapError):
        pincap.integrate(t, y, 1.0, 4.5)


@pytest.mark.parametrize("rising", [True, False])
def test_settling_limit_each_side(rising):
    peak = 30e-6
    ok = pincap.SETTLE_FRAC * peak * 0.99
    bad = pincap.SETTLE_FRAC * peak * 1.01
    _cap(rising, post=ok)
    _cap(rising, pre=ok)
    with pytest.raises(PinCapError, match="not settled"):
        _cap(rising, post=bad)
    with pytest.raises(PinCapError, match="not settled"):
        _cap(rising, pre=bad)


@pytest.mark.parametrize("i1,i2", [(10e-6, 30e-6), (30e-6, 10e-6)])
def test_settling_peak_is_the_largest(i1, i2):
    # a tail of half the limit of the larger level passes in both orders; it is 1.5x the
    # limit of the smaller level, so a peak taken as a least value fails this test
    tail = 0.5 * pincap.SETTLE_FRAC * max(i1, i2)
    assert tail > pincap.SETTLE_FRAC * min(i1, i2)
    _cap(True, i1=i1, i2=i2, post=tail)
    _cap(False, i1=i1, i2=i2, pre=tail)


@pytest.mark.parametrize("rising", [True, False])
def test_level_limit_each_side(rising):
    ok, bad = 0.99 * pincap.LEVEL_FRAC * VDD, 1.01 * pincap.LEVEL_FRAC * VDD
    _cap(rising, v_off=ok)
    _cap(rising, v_end_off=ok)
    with pytest.raises(PinCapError, match="at the start"):
        _cap(rising, v_off=bad)
    with pytest.raises(PinCapError, match="at the end"):
        _cap(rising, v_end_off=bad)


@pytest.mark.parametrize("rising", [True, False])
def test_min_cap_each_side(rising):
    base = _settled(10e-6, 30e-6)
    for target, ok in ((1.01 * pincap.MIN_CAP_F, True), (0.99 * pincap.MIN_CAP_F, False)):
        k = target / base
        if ok:
            assert _cap(rising, i1=10e-6 * k, i2=30e-6 * k) == pytest.approx(target, rel=1e-9)
        else:
            with pytest.raises(PinCapError, match="drives nothing"):
                _cap(rising, i1=10e-6 * k, i2=30e-6 * k)


@pytest.mark.parametrize("rising", [True, False])
def test_wrong_sign_raises(rising):
    v, i = _edge_points(T0, R, 10e-6, 30e-6, rising)
    t, vv, ii = _sample(v, i)
    with pytest.raises(PinCapError, match="wrong sign"):
        pincap.edge_capacitance(t, vv, -ii, T0, END, rising, VDD, "etw test")


def test_garbled_waveforms_raise():
    v, i = _edge_points(T0, R, 10e-6, 30e-6, True)
    t, vv, ii = _sample(v, i)
    bad_i = ii.copy()
    bad_i[len(bad_i) // 2] = np.nan
    with pytest.raises(PinCapError, match="not finite"):
        pincap.edge_capacitance(t, vv, bad_i, T0, END, True, VDD, "etw test")
    with pytest.raises(PinCapError, match="points"):
        pincap.edge_capacitance(t, vv, ii[:-1], T0, END, True, VDD, "etw test")
    t_bad = t.copy()
    t_bad[10] = t_bad[9]
    with pytest.raises(PinCapError, match="increasing"):
        pincap.edge_capacitance(t_bad, vv, ii, T0, END, True, VDD, "etw test")
    with pytest.raises(PinCapError, match="not inside the run"):
        pincap.edge_capacitance(t, vv, ii, T0, t[-1] + 1e-9, True, VDD, "etw test")
    # no current at all
    with pytest.raises(PinCapError, match="no current"):
        pincap.edge_capacitance(t, vv, 0 * ii, T0, END, True, VDD, "etw test")
    # a threshold that is no fraction
    with pytest.raises(PinCapError, match="fraction"):
        pincap.edge_capacitance(t, vv, ii, T0, END, True, VDD, "etw test", to_level=1.2)


def _inv_result(p, vdd, out_delay=20 * PS, out_ramp=40 * PS, settle_out=True):
    """Made-up inverter-check vectors: the input follows the point's parameters, the output
    is its complement delayed by out_delay with a ramp of out_ramp."""
    vin = [(0.0, p["vi0"]), (p["tset"], p["vi0"]), (p["tset"] + p["tsr"], p["vi1"]),
           (p["t1"], p["vi1"]), (p["t1"] + p["r1"], p["vi2"]), (p["t2"], p["vi2"]),
           (p["t2"] + p["r2"], p["vi1"]), (p["t2"] + p["r2"] + 2e-9, p["vi1"])]
    vout = [(0.0, vdd - p["vi0"]), (p["tset"], vdd - p["vi0"]), (p["tset"] + p["tsr"], vdd - p["vi1"])]
    for k, (a, b) in ((1, (p["vi1"], p["vi2"])), (2, (p["vi2"], p["vi1"]))):
        tm = p[f"t{k}"] + out_delay
        end = vdd - b if settle_out or k == 1 else 0.5 * vdd
        vout += [(tm, vdd - a), (tm + out_ramp, end)]
    vout += [(vin[-1][0], vout[-1][1])]
    t, a, b = _sample(vin, vout)
    return {"time": t, "v(inv_a)": a, "v(out)": b}


def test_inverter_times_known_and_garbled(skewed):
    vdd = TYP_1P20V_25C.vdd
    st = PinState(init={"A": 0}, levels={"A": 0}, description="etw", outputs=())
    p, tm = pincap._inv_stimulus("A", st, TYP_1P20V_25C, skewed)
    res = _inv_result(p, vdd)
    # output rising (first edge): the input falls and crosses input_threshold_pct_fall (55 %)
    fr, times = pincap._inv_times(res, "v(out)", p, skewed, vdd, True, "etw")
    t_in = p["t1"] + 0.45 * p["r1"]
    assert fr == (0.25, 0.40, 0.65)      # slew lower, output threshold, slew upper (rising)
    want = [p["t1"] + 20 * PS + f * 40 * PS - t_in for f in fr]
    assert times == pytest.approx(want, rel=1e-9)
    fr, times = pincap._inv_times(res, "v(out)", p, skewed, vdd, False, "etw")
    t_in = p["t2"] + 0.45 * p["r2"]
    assert fr == (0.75, 0.60, 0.10)
    want = [p["t2"] + 20 * PS + (1 - f) * 40 * PS - t_in for f in fr]
    assert times == pytest.approx(want, rel=1e-9)
    with pytest.raises(PinCapError, match="lacks vector"):
        pincap._inv_times({k: v for k, v in res.items() if k != "v(inv_a)"}, "v(out)", p, skewed,
                          vdd, True, "etw")
    with pytest.raises(PinCapError, match="not settled"):
        pincap._inv_times(_inv_result(p, vdd, settle_out=False), "v(out)", p, skewed, vdd, False, "etw")
    flat = dict(res, **{"v(inv_a)": np.full_like(res["time"], p["vi1"])})
    with pytest.raises(PinCapError, match="no .* crossing"):
        pincap._inv_times(flat, "v(out)", p, skewed, vdd, True, "etw")


# ---------------------------------------------------------------- one point's result, skewed header
@pytest.fixture(scope="module")
def skewed():
    return read_header(parse_file(CASES / "liberty" / "header_skewed.lib"))


def test_timing_ramps_follow_the_header(skewed):
    # skewed header: time unit 10 ps, derate 0.6, 25-65 % rising, 10-75 % falling
    r_rise = 96.6 * PS * 0.6 / 0.40
    r_fall = 96.6 * PS * 0.6 / 0.65
    tm = pincap.timing(skewed, True)
    assert (tm["r1"], tm["r2"]) == pytest.approx((r_rise, r_fall), rel=1e-9)
    tm = pincap.timing(skewed, False)
    assert (tm["r1"], tm["r2"]) == pytest.approx((r_fall, r_rise), rel=1e-9)
    assert tm["t2"] == pytest.approx(tm["w1"] + pincap.GAP_S, rel=1e-12)
    kit_hdr = read_header(parse_file(kit.liberty(TYP_1P20V_25C.kit_lib)))
    assert pincap.timing(kit_hdr, True)["r1"] == pytest.approx(161 * PS, rel=1e-9)


def _two_edge_result(point, pin, rise_levels, fall_levels, vdd):
    """Vectors of a run whose measured pin rises at t1 and falls at t2 (or the other way),
    as the point's parameters say, with the made-up currents of each edge."""
    p = dict(point.params)
    first_rising = p[f"l_{pin.lower()}"] < 0.5 * vdd
    vs, is_ = [], []
    for k, rising in ((1, first_rising), (2, not first_rising)):
        t0, r = p[f"t{k}"], p[f"r{k}"]
        i1, i2 = rise_levels if rising else fall_levels
        s = -1.0 if rising else 1.0
        is_ += [(t0 - 1 * PS, 0.0), (t0, 0.0), (t0 + 0.1 * r, s * i1), (t0 + 0.5 * r, s * i1),
                (t0 + 0.6 * r, s * i2), (t0 + r, s * i2), (t0 + 1.4 * r, 0.0)]
        a, b = (0.0, vdd) if rising else (vdd, 0.0)
        vs += [(t0, a), (t0 + r, b)]
    start = vs[0][1]
    v = [(0.0, start)] + vs + [(point.tstop, start)]
    i = [(0.0, 0.0)] + is_ + [(point.tstop, 0.0)]
    t, vv, ii = _sample(v, i)
    return {"time": t, f"v({pin.lower()})": vv, f"i(vp_{pin.lower()})": ii}


@pytest.mark.parametrize("start", [0, 1])
def test_caps_from_result_edges_and_thresholds(skewed, start):
    st = PinState(init={"A": start, "B": 1}, levels={"A": start, "B": 0}, description="etw", outputs=("Y",))
    pt = pincap.pincap_point("etw_cell", "A", ["A", "B"], st, TYP_1P20V_25C, skewed)
    vdd = TYP_1P20V_25C.vdd
    rise_lv, fall_lv = (10e-6, 30e-6), (20e-6, 15e-6)
    res = _two_edge_result(pt, "A", rise_lv, fall_lv, vdd)
    p = dict(pt.params)
    r_rise = 96.6 * PS * 0.6 / 0.40
    r_fall = 96.6 * PS * 0.6 / 0.65
    rise, fall = pincap.caps_from_result(res, pt, "A", vdd, "etw", skewed, "settled")
    assert rise == pytest.approx(_settled(*rise_lv, r=r_rise, vdd=vdd), rel=1e-9)
    assert fall == pytest.approx(_settled(*fall_lv, r=r_fall, vdd=vdd), rel=1e-9)
    # threshold window: input_threshold_pct_rise 45 % for the rising edge, _fall 55 % for
    # the falling edge (0.45 of its swing from VDD)
    rise, fall = pincap.caps_from_result(res, pt, "A", vdd, "etw", skewed, "threshold")
    assert rise == pytest.approx(_threshold(rise_lv[0], 0.45, r=r_rise, vdd=vdd), rel=1e-9)
    assert fall == pytest.approx(_threshold(fall_lv[0], 0.45, r=r_fall, vdd=vdd), rel=1e-9)
    assert p["m_a"] == pytest.approx((1 - start) * vdd) and p["m_b"] == p["l_b"] == 0.0
    assert p["i_b"] == vdd


def test_caps_from_result_missing_vector(skewed):
    st = PinState(init={"A": 0}, levels={"A": 0}, description="etw", outputs=())
    pt = pincap.pincap_point("etw_cell", "A", ["A"], st, TYP_1P20V_25C, skewed)
    res = _two_edge_result(pt, "A", (10e-6, 30e-6), (20e-6, 15e-6), TYP_1P20V_25C.vdd)
    for name in list(res):
        cut = {k: v for k, v in res.items() if k != name}
        with pytest.raises(PinCapError, match="lacks vector"):
            pincap.caps_from_result(cut, pt, "A", TYP_1P20V_25C.vdd, "etw")
    with pytest.raises(PinCapError, match="unknown window"):
        pincap.caps_from_result(res, pt, "A", TYP_1P20V_25C.vdd, "etw", skewed, "mean")
    with pytest.raises(PinCapError, match="needs the library header"):
        pincap.caps_from_result(res, pt, "A", TYP_1P20V_25C.vdd, "etw", None, "threshold")


# ---------------------------------------------------------------- states against the ports
PORTS = ["Y", "A", "B", "S", "VDD", "VSS"]


@pytest.mark.parametrize("init,levels,outputs,msg", [
    ({"A": 0, "B": 0}, {"A": 0, "B": 0}, ("Y",), "the cell has"),              # S missing
    ({"A": 0, "B": 0, "S": 0, "Z": 0}, {"A": 0, "B": 0, "S": 0, "Z": 0}, ("Y",), "the cell has"),
    ({"A": 0, "B": 0, "S": 0}, {"A": 0, "B": 0, "S": 0}, (), "the cell has"),   # Y not named
    ({"A": 0, "B": 0}, {"A": 0, "B": 0, "S": 0}, ("Y",), "init and levels"),
    ({"A": 0, "B": 0, "S": 0}, {"A": 0, "B": 2, "S": 0}, ("Y",), "0 or 1"),
    ({"A": 0, "B": 0, "S": 0, "Y": 0}, {"A": 0, "B": 0, "S": 0, "Y": 0}, ("Y",), "both inputs and outputs"),
])
def test_state_must_match_the_ports(init, levels, outputs, msg):
    st = PinState(init=init, levels=levels, description="etw", outputs=outputs)
    with pytest.raises(PinCapError, match=msg):
        pincap._inputs("etw_caps", PORTS, "A", st)


def test_state_of_an_output_or_without_supply_raises():
    st = PinState(init={"A": 0, "B": 0, "S": 0}, levels={"A": 0, "B": 0, "S": 0},
                  description="etw", outputs=("Y",))
    assert pincap._inputs("etw_caps", PORTS, "A", st) == ["A", "B", "S"]
    with pytest.raises(PinCapError, match="not an input"):
        pincap._inputs("etw_caps", PORTS, "Y", st)
    with pytest.raises(PinCapError, match="no port VSS"):
        pincap._inputs("etw_caps", [p for p in PORTS if p != "VSS"], "A", st)


def test_flop_states_helper():
    fs = _flop_states_module()
    st = fs.flop_states(["Q", "Q_N", "CLK", "D", "RESET_B", "SCD", "SCE", "SET_B", "VDD", "VSS"])
    assert list(st) == ["CLK", "D", "RESET_B", "SCD", "SCE", "SET_B"]
    for pin, s in st.items():
        assert s.levels == {"CLK": 0, "D": 0, "RESET_B": 1, "SCD": 0, "SCE": 0, "SET_B": 1}
        assert s.init == dict(s.levels, RESET_B=0)
        assert s.outputs == ("Q", "Q_N")
    with pytest.raises(KeyError):
        fs.flop_states(["Q", "CLK", "EN", "VDD", "VSS"])


# ---------------------------------------------------------------- the judge of the inverter check
def _row(pin_times, cap_times, pin="A", edge="rise"):
    return InverterRow(cell="etw_cell", kind="plain", pin=pin, edge=edge, cap=0.002,
                       fractions=(0.2, 0.5, 0.8)[:len(pin_times)], pin_times=tuple(pin_times),
                       cap_times=tuple(cap_times))


REF_REL = 100 * PS      # 5 % = 5 ps > 2 ps
REF_ABS = 20 * PS       # 5 % = 1 ps < 2 ps


@pytest.mark.parametrize("model,ref,ok", [
    (REF_REL * 1.0501, REF_REL, False), (REF_REL * 0.9499, REF_REL, False),
    (REF_REL * 1.0499, REF_REL, True), (REF_REL * 0.9501, REF_REL, True),
    (REF_ABS + 2.01 * PS, REF_ABS, False), (REF_ABS - 2.01 * PS, REF_ABS, False),
    (REF_ABS + 1.99 * PS, REF_ABS, True), (REF_ABS - 1.99 * PS, REF_ABS, True),
])
def test_judge_limit_each_side_and_kind(model, ref, ok):
    # one threshold of one row past (or inside) the limit, the others exact
    row = _row([30 * PS, ref, 60 * PS], [30 * PS, model, 60 * PS])
    got, k, ratio = pincap.judge_inverter_check([_row([40 * PS], [40 * PS], pin="B"), row])
    assert got is ok
    assert (ratio > 1) is (not ok)
    if not ok:
        assert k == 1


def test_judge_one_row_fails_among_several():
    good = [_row([30 * PS, 50 * PS], [30.5 * PS, 50.5 * PS], pin=p) for p in "ABC"]
    bad = _row([30 * PS, 50 * PS], [30 * PS, 53 * PS], pin="D", edge="fall")   # 3 ps > 2.5 ps
    rows = good[:2] + [bad] + good[2:]
    ok, k, ratio = pincap.judge_inverter_check(rows)
    assert not ok and k == 2 and ratio == pytest.approx(3 / 2.5, rel=1e-9)


@pytest.mark.parametrize("order", [0, 1])
def test_judge_takes_the_worst_row(order):
    small = _row([40 * PS], [41 * PS], pin="A")     # ratio 0.5
    large = _row([40 * PS], [41.8 * PS], pin="B")   # ratio 0.9
    rows = [small, large] if order == 0 else [large, small]
    ok, k, ratio = pincap.judge_inverter_check(rows)
    assert ok and rows[k].pin == "B" and ratio == pytest.approx(0.9, rel=1e-9)


def test_judge_garbled_rows_raise():
    with pytest.raises(PinCapError, match="no row"):
        pincap.judge_inverter_check([])
    with pytest.raises(PinCapError, match="times"):
        pincap.judge_inverter_check([_row([40 * PS, 50 * PS], [40 * PS])])
    with pytest.raises(PinCapError, match="times"):
        pincap.judge_inverter_check([_row([], [])])
    with pytest.raises(PinCapError, match="cannot be judged"):
        pincap.judge_inverter_check([_row([40 * PS], [float("nan")])])


# ---------------------------------------------------------------- shipped values (report only)
def test_shipped_caps_and_relative_errors():
    lib = parse_file(PINCASES / "shipped_like.lib")
    got = pincap.shipped_caps(lib, "etw_flop")
    assert got == {"CK": (0.003, 0.0032, 0.0028), "D": (0.0015, 0.0014, 0.0016),
                   "RN": (0.005, 0.0051, 0.0049)}
    caps = {"CK": PinCap("etw_flop", "CK", 0.0036, 0.0021, "etw"),
            "D": PinCap("etw_flop", "D", 0.0014, 0.0016, "etw"),
            "RN": PinCap("etw_flop", "RN", 0.0051, 0.0049 * 2, "etw")}
    rel = pincap.relative_errors(caps, got)
    assert rel["CK"]["rise"] == pytest.approx(0.125) and rel["CK"]["fall"] == pytest.approx(-0.25)
    assert rel["CK"]["capacitance"] == pytest.approx((0.00285 - 0.003) / 0.003)
    assert rel["D"] == pytest.approx({"rise": 0.0, "fall": 0.0, "capacitance": 0.0}, abs=1e-12)
    assert rel["RN"]["fall"] == pytest.approx(1.0)
    with pytest.raises(PinCapError, match="differ"):
        pincap.relative_errors({k: v for k, v in caps.items() if k != "D"}, got)


@pytest.mark.parametrize("cell,msg", [("etw_nofall", "no fall_capacitance"),
                                      ("etw_badnum", "not a number"), ("nokit_cell", "no cell")])
def test_shipped_caps_garbled(cell, msg):
    lib = parse_file(PINCASES / "shipped_like.lib")
    with pytest.raises(PinCapError, match=msg):
        pincap.shipped_caps(lib, cell)


# ---------------------------------------------------------------- ngspice: linear capacitors
@pytest.fixture(scope="module")
def kit_header():
    return read_header(parse_file(kit.liberty(TYP_1P20V_25C.kit_lib)))


def _caps_netlist(tmp: Path, header, s_start: int) -> Path:
    """The made-up cell with its switch opening between the two windows of S's run."""
    tm = pincap.timing(header, s_start == 0)
    t_open = tm["w1"] + pincap.GAP_S / 4
    text = Template((PINCASES / "etw_caps.sp.tpl").read_text()).substitute(
        t_open=repr(t_open), t_off=repr(t_open + 10 * PS))
    if not t_open + 10 * PS < tm["t2"] - pincap.TAIL_S:
        raise AssertionError("the switch must open in the gap between the windows")
    path = tmp / f"etw_caps_s{s_start}.sp"
    path.write_text(text)
    return path


def _caps_states(s_start: int) -> dict[str, PinState]:
    lv = {"A": 0, "B": 0, "S": s_start}
    return {p: PinState(init=lv, levels=lv, description=f"etw, S starts at {s_start}", outputs=("Y",))
            for p in ("A", "B", "S")}


@pytest.fixture(scope="module")
def linear(tmp_path_factory, kit_header):
    tmp = tmp_path_factory.mktemp("pincap_linear")
    out = {}
    for s_start in (0, 1):
        net = _caps_netlist(tmp, kit_header, s_start)
        for window in pincap.WINDOWS:
            out[(s_start, window)] = (net, pincap.measure_pin_caps(
                "etw_caps", net, "plain", TYP_1P20V_25C, kit_header, _caps_states(s_start),
                tmp / "run", window=window))
    return tmp, out


@pytest.mark.parametrize("window", pincap.WINDOWS)
@pytest.mark.parametrize("s_start", [0, 1])
def test_linear_caps_give_their_values(linear, window, s_start):
    _, out = linear
    caps = out[(s_start, window)][1]
    unit_ff = 1e-3          # the kit's capacitance unit is 1 pF: 1 fF is 0.001
    expect = {"A": (2, 2), "B": (5, 5), "S": (5, 2) if s_start == 0 else (2, 5)}
    for pin, (rise, fall) in expect.items():
        assert caps[pin].rise == pytest.approx(rise * unit_ff, rel=0.01), (pin, "rise")
        assert caps[pin].fall == pytest.approx(fall * unit_ff, rel=0.01), (pin, "fall")
        assert caps[pin].pin == pin and caps[pin].cell == "etw_caps"


def test_measure_rejects_a_bad_state_before_running(tmp_path, kit_header):
    net = _caps_netlist(tmp_path, kit_header, 0)
    st = dict(_caps_states(0))
    st["B"] = PinState(init={"A": 0, "B": 0}, levels={"A": 0, "B": 0}, description="etw", outputs=("Y", "S"))
    with pytest.raises(PinCapError, match="pin B"):
        pincap.measure_pin_caps("etw_caps", net, "plain", TYP_1P20V_25C, kit_header, st, tmp_path / "run")
    with pytest.raises(PinCapError, match="no pin"):
        pincap.measure_pin_caps("etw_caps", net, "plain", TYP_1P20V_25C, kit_header, {}, tmp_path / "run")
    with pytest.raises(PinCapError, match="unknown window"):
        pincap.measure_pin_caps("etw_caps", net, "plain", TYP_1P20V_25C, kit_header, st,
                                tmp_path / "run", window="peak")
    with pytest.raises(PinCapError, match="no .subckt"):
        pincap.measure_pin_caps("etw_nocell", net, "plain", TYP_1P20V_25C, kit_header, st,
                                tmp_path / "run")


def _scaled(caps, pin, k_rise, k_fall):
    c = caps[pin]
    return PinCap(c.cell, c.pin, c.rise * k_rise, c.fall * k_fall, c.state)


def test_inverter_check_on_linear_caps(linear, kit_header):
    tmp, out = linear
    net, caps = out[(0, "settled")]
    states = _caps_states(0)
    rows = pincap.inverter_check("etw_caps", net, "plain", TYP_1P20V_25C, kit_header, caps,
                                 states, tmp / "run")
    assert [(r.pin, r.edge) for r in rows] == [(p, e) for p in "ABS" for e in ("rise", "fall")]
    ok, k, ratio = pincap.judge_inverter_check(rows)
    assert ok, (rows[k].label, ratio)
    for r in rows:
        assert r.fractions == ((0.2, 0.5, 0.8) if r.edge == "rise" else (0.8, 0.5, 0.2))
        assert r.cap == pytest.approx(caps[r.pin].rise if r.edge == "rise" else caps[r.pin].fall)
    # a factor of 2 either way on A and B, and S's rise and fall swapped: every row fails
    for a, b in ((2.0, 0.5), (0.5, 2.0)):
        wrong = {"A": _scaled(caps, "A", a, a), "B": _scaled(caps, "B", b, b),
                 "S": PinCap("etw_caps", "S", caps["S"].fall, caps["S"].rise, "swapped")}
        rows = pincap.inverter_check("etw_caps", net, "plain", TYP_1P20V_25C, kit_header, wrong,
                                     states, tmp / "run")
        for r in rows:
            ok, _, ratio = pincap.judge_inverter_check([r])
            assert not ok, (r.label, a, b, ratio)


def test_inverter_check_refuses_bad_input(linear, kit_header):
    tmp, out = linear
    net, caps = out[(0, "settled")]
    states = _caps_states(0)
    with pytest.raises(PinCapError, match="not positive"):
        pincap.inverter_check("etw_caps", net, "plain", TYP_1P20V_25C, kit_header,
                              {"A": _scaled(caps, "A", 1.0, -1.0)}, states, tmp / "run")
    with pytest.raises(PinCapError, match="no state"):
        pincap.inverter_check("etw_caps", net, "plain", TYP_1P20V_25C, kit_header, caps,
                              {"A": states["A"]}, tmp / "run")
    with pytest.raises(PinCapError, match="no pin capacitance"):
        pincap.inverter_check("etw_caps", net, "plain", TYP_1P20V_25C, kit_header, {}, states,
                              tmp / "run")


# ---------------------------------------------------------------- ngspice: a kit flop
@pytest.fixture(scope="module")
def dfrbp(tmp_path_factory, kit_header):
    tmp = tmp_path_factory.mktemp("pincap_dfrbp")
    cell = "sg13g2_dfrbp_1"
    net = netlists.plain(cell, tmp)
    states = _flop_states_module().flop_states(netlists.subckt_ports(net.read_text(), cell))
    caps = {w: pincap.measure_pin_caps(cell, net, "plain", TYP_1P20V_25C, kit_header, states,
                                       tmp / "run", window=w) for w in pincap.WINDOWS}
    return tmp, cell, net, states, caps


def test_flop_threshold_caps_pass_the_inverter_check(dfrbp, kit_header):
    tmp, cell, net, states, caps = dfrbp
    th = caps["threshold"]
    assert set(th) == {"CLK", "D", "RESET_B"}
    rows = pincap.inverter_check(cell, net, "plain", TYP_1P20V_25C, kit_header, th, states, tmp / "run")
    ok, k, ratio = pincap.judge_inverter_check(rows)
    assert ok, (rows[k].label, ratio)
    for factor in (2.0, 0.5):
        wrong = {p: _scaled(th, p, factor, factor) for p in th}
        rows = pincap.inverter_check(cell, net, "plain", TYP_1P20V_25C, kit_header, wrong, states,
                                     tmp / "run")
        for r in rows:
            ok, _, ratio = pincap.judge_inverter_check([r])
            assert not ok, (r.label, factor, ratio)


def test_flop_settled_caps_miss_the_inverter_check_on_clk(dfrbp, kit_header):
    # A measured finding kept as a test (module docstring of etwave.pincap): the 'settled'
    # window counts charge that reaches CLK after the ramp, and a linear capacitor of that
    # value loads the inverter more than the pin does (ratio about 2.2 on this netlist).
    tmp, cell, net, states, caps = dfrbp
    st = caps["settled"]
    assert st["CLK"].rise > caps["threshold"]["CLK"].rise
    rows = pincap.inverter_check(cell, net, "plain", TYP_1P20V_25C, kit_header, {"CLK": st["CLK"]},
                                 {"CLK": states["CLK"]}, tmp / "run")
    ok, _, ratio = pincap.judge_inverter_check(rows)
    assert not ok and ratio > 1.5


@pytest.mark.parametrize("pin,msg", [("A", "not settled"), ("B", "drives nothing")])
def test_ngspice_unsettled_and_empty_pins_raise(tmp_path, kit_header, pin, msg):
    lv = {"A": 0, "B": 0}
    st = {pin: PinState(init=lv, levels=lv, description="etw", outputs=())}
    with pytest.raises(PinCapError, match=msg) as e:
        pincap.measure_pin_caps("etw_bad", PINCASES / "etw_bad.sp", "plain", TYP_1P20V_25C,
                                kit_header, st, tmp_path / "run")
    assert f"etw_bad (plain netlist) pin {pin}" in str(e.value)


@pytest.mark.parametrize("s_start", [0, 1])
def test_ranges_hold_both_windows_of_the_same_run(linear, s_start):
    """With the 'threshold' window each pin also gets (min, max) of the threshold and the
    settled value of the same edge: on linear capacitors both are the capacitor, so the
    range is narrow; its ends are the two windows' values, least first."""
    _, out = linear
    thr, st = out[(s_start, "threshold")][1], out[(s_start, "settled")][1]
    for pin, c in thr.items():
        for edge, rng in (("rise", c.rise_range), ("fall", c.fall_range)):
            a, b = getattr(c, edge), getattr(st[pin], edge)
            assert rng == (min(a, b), max(a, b)), (pin, edge)
            assert rng[0] <= getattr(c, edge) <= rng[1]
    # the 'settled' window gives no range
    assert all(c.rise_range is None and c.fall_range is None for c in st.values())


def test_range_ends_follow_min_and_max_in_both_orders():
    """The range is (lesser, greater) whichever window gives more charge."""
    from etwave.arcs import PinCap as PC
    for thr, settled in ((2.0, 2.8), (2.8, 2.0)):
        c = PC("x", "A", thr, thr, "s", rise_range=(min(thr, settled), max(thr, settled)))
        assert c.rise_range == (2.0, 2.8)

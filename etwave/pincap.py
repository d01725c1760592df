"""Input pin capacitance from ngspice, and an independent check of it with a kit inverter.

Measurement (measure_pin_caps).  One transient per measured pin, with the cell in a stated
condition (PinState): every input is an ideal source.  The inputs start at their `init`
levels, and at TSET_S all of them move (linear ramp of TSR_S) to their `levels`; the
measured pin moves to its own entry in `levels`, its starting level.  From T1_S the
measured pin makes two linear 0-100 % ramps, away from its starting level and back.  The
ramp of each edge is the one whose Liberty transition is PIN_SLEW_S (0.0966 ns, a point of
the kit's 7-point transition axis), by the header's slew thresholds and derate
(LibHeader.slew_to_ramp); at the kit's 20-80 % thresholds that is a 161 ps ramp.  The
outputs are left open.

For each edge, the charge Q the measured pin's source delivers into the pin is the
integral of its current (trapezoids on ngspice's own time points, numpy) over one of two
windows, chosen by the caller:
- 'settled': from the start of the ramp to its end + SETTLE_S; capacitance = Q / VDD;
- 'threshold': from the start of the ramp to the pin's crossing of the library's input
  threshold of the edge (input_threshold_pct_rise / _fall); capacitance = Q / (the
  pin's swing to that threshold).  This is the linear capacitance that takes the same
  charge as the pin by the time the pin reaches the threshold.
On linear capacitors in ngspice (tests/test_pincap.py) 'settled' gives the value back
within 0.001 % and 'threshold' 0.49 % low: the current jumps at the ramp's corner, and
the trapezoids spread the jump over ngspice's first time step after it (about 0.8 ps);
over the 'settled' window the same error at the ramp's other corner cancels it.
Checked, never assumed (both windows; the settling window is simulated either way):
- the pin's voltage is at the start rail at the window's start and at the end rail at its
  end (within LEVEL_FRAC of VDD);
- the current has decayed: its largest magnitude over the last TAIL_S of the window, and
  over the TAIL_S before the window, is at most SETTLE_FRAC of its largest magnitude in the
  window;
- the charge has the sign of the edge (into the pin on a rising edge, out of it on a
  falling one) and gives at least MIN_CAP_F.
The deck integrates with gear (decks/pincap.sp says why).
rise_capacitance comes from the rising edge and fall_capacitance from the falling one
(the charge out of the pin, so both are positive), in the library's capacitance unit.
Anything else raises PinCapError (a MeasureError) naming the cell, the pin and the point.

What the 'settled' window gives: with every node settled, the charge is the change of
the pin node's total charge between two settled states.  When the second edge brings the
cell back to the state it started in, rise and fall capacitance are equal up to numerical
error; they differ where an edge changes the cell's state (e.g. SET_B falling on a
cleared flop sets it).  Measured on the four flops (typ 1.20 V 25 C): the pins' charge
comes late in the ramp (CLK of sg13g2_dfrbp_1, plain netlist: 37 % of it by the ramp's
50 % point), so a linear capacitor of the 'settled' value loads the check inverter more
than the pin does, and the inverter check misses on CLK and D of every flop and on other
pins (worst ratios 2.20 to 2.53 per cell and netlist); with the 'threshold' window it
passes on every pin (worst ratio 0.69).

Inverter check (inverter_check).  A kit sg13g2_inv_1 (plain netlist) driven by an ideal
linear ramp on its input (Liberty transition INV_SLEW_S, 0.0966 ns) drives (a) the pin, the
cell in the same state as in the measurement, and (b) a linear capacitor of the written
value: rise_capacitance for the inverter output's rising edge, fall_capacitance for its
falling edge.  Each row holds the times, from the inverter input's crossing of the
library's input threshold, at which the inverter output crosses the slew thresholds and
the output threshold, in (a) and in (b).  judge_inverter_check applies the unseen-point
limit of etwave.gates (5 % or 2 ps, whichever is larger; etwave specification, section
"CI must run this check on every landing") to every (b) time against its (a) time.
"""
from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path
from string import Template
from typing import Mapping

import numpy as np

from . import gates, kit, netlists
from .arcs import PinCap
from .corner import Corner
from .measure import MeasureError, crossing_time
from .ngspice import Deck, Point, RunStats, simulate

DECKS = Path(__file__).resolve().parent / "decks"
SUPPLIES = ("VDD", "VSS")
INVERTER = "sg13g2_inv_1"

PIN_SLEW_S = 0.0966e-9    # Liberty transition of the measured pin's ramps (a point of the kit's axis)
INV_SLEW_S = 0.0966e-9    # Liberty transition of the ramp on the check inverter's input
TSET_S = 0.2e-9           # the inputs leave their init levels here ...
TSR_S = 0.1e-9            # ... with a linear ramp of this length
T1_S = 1.0e-9             # start of the first measured ramp
SETTLE_S = 1.5e-9         # each window: the ramp plus this
GAP_S = 0.2e-9            # between the first window's end and the second ramp
TAIL_S = 0.1e-9           # the settling check looks at the last TAIL_S of a window
SETTLE_FRAC = 1e-3        # |i| over the tail at most this fraction of the window's peak |i|
LEVEL_FRAC = 0.01         # the pin at its rail within this fraction of VDD at a window's ends
MIN_CAP_F = 1e-17         # less charge than 0.01 fF * VDD is no load at all: an error
OUT_SETTLE_FRAC = 0.02    # inverter check: its output within 2 % of VDD of its rail at a window's ends
WINDOWS = ("settled", "threshold")
TMAX_MAX = 9.7e-12        # the largest time step (non-round: shared tool notes "Facts about the tools on this machine kind", ngspice section)


class PinCapError(MeasureError):
    """A pin capacitance measurement or its check could not give a trustworthy value."""


@dataclass(frozen=True)
class PinState:
    """The cell's condition while one input pin is measured.

    init: level (0/1) of every input at time 0, before TSET_S (sets the stored state, e.g.
    RESET_B=0 clears a flop).  levels: level of every input from TSET_S + TSR_S on; the
    measured pin's entry is its starting level.  outputs: the cell's output pins, left open.
    Every port of the cell but VDD and VSS is in exactly one of levels and outputs."""
    init: Mapping[str, int]
    levels: Mapping[str, int]
    description: str
    outputs: tuple[str, ...] = ()


# ---------------------------------------------------------------- waveform measurements
def _check_vectors(t, *vs, where: str) -> tuple[np.ndarray, ...]:
    t = np.asarray(t, dtype=float)
    out = [t]
    if t.ndim != 1 or len(t) < 3:
        raise PinCapError(f"{where}: the time vector has {t.size} points")
    if not np.all(np.isfinite(t)) or np.any(np.diff(t) <= 0):
        raise PinCapError(f"{where}: the time vector is not finite and strictly increasing")
    for v in vs:
        v = np.asarray(v, dtype=float)
        if v.shape != t.shape:
            raise PinCapError(f"{where}: a vector has {v.shape} points for {t.shape} time points")
        if not np.all(np.isfinite(v)):
            raise PinCapError(f"{where}: a vector holds a value that is not finite")
        out.append(v)
    return tuple(out)


def _at(t: np.ndarray, y: np.ndarray, x: float) -> float:
    return float(np.interp(x, t, y))


def integrate(t, y, a: float, b: float) -> float:
    """Integral of the sampled y(t) from a to b: trapezoids on the samples inside (a, b)
    and on the values linearly interpolated at a and b."""
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    if not (t[0] <= a < b <= t[-1]):
        raise PinCapError(f"integration window {a:.6g}..{b:.6g} s is not inside the run "
                          f"({t[0]:.6g}..{t[-1]:.6g} s)")
    inside = (t > a) & (t < b)
    tt = np.concatenate(([a], t[inside], [b]))
    yy = np.concatenate(([_at(t, y, a)], y[inside], [_at(t, y, b)]))
    return float(np.trapezoid(yy, tt))


def _peak(t: np.ndarray, y: np.ndarray, a: float, b: float) -> float:
    """Largest |y| over [a, b], the interpolated end values included."""
    inside = (t >= a) & (t <= b)
    vals = np.concatenate((np.abs(y[inside]), [abs(_at(t, y, a)), abs(_at(t, y, b))]))
    return float(np.max(vals))


def edge_capacitance(t, v_pin, i_src, start: float, end: float, rising: bool, vdd: float,
                     where: str, to_level: float | None = None) -> float:
    """Capacitance (farads) of one edge: the charge into the pin over [start, end] / vdd
    (window 'settled'); or, given to_level (a fraction of vdd), the charge from start to the
    pin's crossing of to_level * vdd over the swing to that level (window 'threshold').

    i_src is the ngspice current of the driving source (positive when current flows into
    its + terminal, so the charge into the pin is minus its integral).  Checks (each a
    PinCapError naming `where`): the pin at its rails at start and end, the current
    settled before and at the end of the window, the charge's sign and size."""
    edge = "rising" if rising else "falling"
    t, v_pin, i_src = _check_vectors(t, v_pin, i_src, where=where)
    if not (t[0] <= start - TAIL_S and end <= t[-1] and start + TAIL_S < end):
        raise PinCapError(f"{where}: the {edge} window {start:.6g}..{end:.6g} s (with its "
                          f"settling tail) is not inside the run ({t[0]:.6g}..{t[-1]:.6g} s)")
    v0, v1 = (0.0, vdd) if rising else (vdd, 0.0)
    for when, x, want in (("start", start, v0), ("end", end, v1)):
        got = _at(t, v_pin, x)
        if abs(got - want) > LEVEL_FRAC * vdd:
            raise PinCapError(f"{where}: the pin is at {got:.4f} V at the {when} of its {edge} "
                              f"window, not at {want:.4f} V")
    peak = _peak(t, i_src, start, end)
    if not peak > 0:
        raise PinCapError(f"{where}: no current flows into the pin on its {edge} edge")
    before = _peak(t, i_src, start - TAIL_S, start)
    after = _peak(t, i_src, end - TAIL_S, end)
    for when, val in (("before the", before), ("at the end of the", after)):
        if val > SETTLE_FRAC * peak:
            raise PinCapError(f"{where}: the pin current {when} {edge} window is {val:.4g} A, "
                              f"{val / peak:.3g} of its peak {peak:.4g} A (allowed "
                              f"{SETTLE_FRAC:g}): not settled")
    if to_level is None:
        stop, swing = end, vdd
    else:
        if not 0 < to_level < 1:
            raise PinCapError(f"{where}: threshold {to_level!r} is not a fraction of VDD")
        try:
            stop = crossing_time(t, v_pin, to_level * vdd, rising, after=start, before=end)
        except MeasureError as e:
            raise PinCapError(f"{where}: the pin's {edge} edge: {e}") from None
        swing = abs(to_level * vdd - v0)
    q_in = -integrate(t, i_src, start, stop)
    cap = q_in / swing if rising else -q_in / swing
    if q_in == 0 or (q_in > 0) != rising:
        raise PinCapError(f"{where}: the charge into the pin over its {edge} edge is "
                          f"{q_in:.4g} C, of the wrong sign")
    if cap < MIN_CAP_F:
        raise PinCapError(f"{where}: the {edge} edge moves {q_in:.4g} C over {swing:.4g} V, "
                          f"less than {MIN_CAP_F:g} F: the pin drives nothing")
    return cap


# ---------------------------------------------------------------- stimulus
def _vec_names(pin: str) -> tuple[str, str]:
    return f"v({pin.lower()})", f"i(vp_{pin.lower()})"


def _pname(prefix: str, pin: str) -> str:
    return f"{prefix}_{pin.lower()}"


def _ramps(header, first_rising: bool, slew_s: float) -> tuple[float, float]:
    """(r1, r2): 0-100 % ramp lengths (s) of the first and the second edge."""
    rise = header.slew_to_ramp(slew_s / header.time_unit, rise=True)
    fall = header.slew_to_ramp(slew_s / header.time_unit, rise=False)
    return (rise, fall) if first_rising else (fall, rise)


def timing(header, first_rising: bool, slew_s: float = PIN_SLEW_S) -> dict[str, float]:
    """The times (s) of a run whose first measured edge is rising (or falling): tset, tsr,
    t1, r1, t2, r2, the windows' ends w1, w2 and tstop."""
    r1, r2 = _ramps(header, first_rising, slew_s)
    t1 = T1_S
    w1 = t1 + r1 + SETTLE_S
    t2 = w1 + GAP_S
    w2 = t2 + r2 + SETTLE_S
    return dict(tset=TSET_S, tsr=TSR_S, t1=t1, r1=r1, t2=t2, r2=r2, w1=w1, w2=w2, tstop=w2)


def _tran(tm: dict[str, float]) -> str:
    tmax = min(tm["r1"], tm["r2"]) / 20.3
    tmax = min(tmax, TMAX_MAX)
    return f"tran 1p {tm['tstop']!r} 0 {tmax:.3g}"


def _param_line(names: list[str]) -> str:
    return ".param " + " ".join(f"{n}=0" for n in names)


def _source(pin: str, ramps: bool) -> str:
    i, l, m = (_pname(p, pin) for p in ("i", "l", "m"))
    wave = f"0 {{{i}}} {{tset}} {{{i}}} {{tset+tsr}} {{{l}}}"
    if ramps:
        wave += f" {{t1}} {{{l}}} {{t1+r1}} {{{m}}} {{t2}} {{{m}}} {{t2+r2}} {{{l}}}"
    return f"VP_{pin} {pin} 0 PWL({wave})"


_PIN_NAME = re.compile(r"^[A-Za-z][A-Za-z0-9_]*$")


def _inputs(cell: str, ports: list[str], pin: str, st: PinState) -> list[str]:
    """The cell's inputs (in port order), after checking `st` against the ports."""
    where = f"{cell} pin {pin}"
    for s in SUPPLIES:
        if s not in ports:
            raise PinCapError(f"{cell}: the netlist has no port {s}")
    signal = [p for p in ports if p not in SUPPLIES]
    for p in signal:
        if not _PIN_NAME.match(p):
            raise PinCapError(f"{cell}: port name {p!r} cannot name a deck parameter")
    if set(st.init) != set(st.levels):
        raise PinCapError(f"{where}: the state's init and levels name different pins "
                          f"({sorted(st.init)} vs {sorted(st.levels)})")
    both = set(st.levels) & set(st.outputs)
    if both:
        raise PinCapError(f"{where}: pins {sorted(both)} are both inputs and outputs in the state")
    named = set(st.levels) | set(st.outputs)
    if named != set(signal):
        raise PinCapError(f"{where}: the state names pins {sorted(named)}, the cell has "
                          f"{sorted(signal)}")
    if pin not in st.levels:
        raise PinCapError(f"{where}: the measured pin is not an input of the state")
    for name, d in (("init", st.init), ("levels", st.levels)):
        bad = {p: v for p, v in d.items() if v not in (0, 1) or isinstance(v, bool)}
        if bad:
            raise PinCapError(f"{where}: state {name} levels must be 0 or 1, not {bad}")
    return [p for p in signal if p in st.levels]


def _cell_text(cell: str, netlist: Path) -> tuple[str, list[str]]:
    text = Path(netlist).read_text()
    try:
        ports = netlists.subckt_ports(text, cell)
    except kit.KitError as e:
        raise PinCapError(f"{netlist}: {e}") from None
    return text, ports


def pincap_deck(cell: str, netlist: Path, kind: str, corner: Corner, inputs: list[str]) -> Deck:
    text, ports = _cell_text(cell, netlist)
    names = ["vdd", "tset", "tsr", "t1", "r1", "t2", "r2"]
    names += [_pname(p, pin) for pin in inputs for p in ("i", "l", "m")]
    param_line = _param_line(names)
    body = Template((DECKS / "pincap.sp").read_text()).substitute(
        cell=cell, kind=kind, corner=corner.name, corner_lib=str(kit.corner_lib_file()),
        section=corner.mos_section, netlist=text.strip(), param_line=param_line,
        temp=repr(corner.temp), sources="\n".join(_source(p, True) for p in inputs),
        ports=" ".join(ports))
    return Deck(name=f"pincap_{cell}_{kind}_{corner.name}", text=body, param_line=param_line)


def pincap_point(cell: str, pin: str, inputs: list[str], st: PinState, corner: Corner,
                 header) -> Point:
    vdd = corner.vdd
    first_rising = st.levels[pin] == 0
    tm = timing(header, first_rising)
    p: dict[str, float] = dict(vdd=vdd, **{k: tm[k] for k in ("tset", "tsr", "t1", "r1", "t2", "r2")})
    for q in inputs:
        p[_pname("i", q)] = st.init[q] * vdd
        p[_pname("l", q)] = st.levels[q] * vdd
        p[_pname("m", q)] = (1 - st.levels[q]) * vdd if q == pin else st.levels[q] * vdd
    return Point(label=f"{cell} pin {pin} ({st.description})", params=tuple(p.items()),
                 tran=_tran(tm), tstop=tm["tstop"], vectors=("time",) + _vec_names(pin))


def caps_from_result(res: Mapping[str, np.ndarray], point: Point, pin: str, vdd: float,
                     where: str, header=None, window: str = "settled") -> tuple[float, float]:
    """(rise, fall) capacitance in farads of one measured pin from its run's vectors.
    window 'threshold' needs the header (its input thresholds)."""
    if window not in WINDOWS:
        raise PinCapError(f"{where}: unknown window {window!r}; known: {', '.join(WINDOWS)}")
    if window == "threshold" and header is None:
        raise PinCapError(f"{where}: window 'threshold' needs the library header")
    p = dict(point.params)
    vname, iname = _vec_names(pin)
    missing = [n for n in ("time", vname, iname) if n not in res]
    if missing:
        raise PinCapError(f"{where}: the result lacks vector(s) {', '.join(missing)}")
    first_rising = p[_pname("l", pin)] < 0.5 * vdd
    windows = [(p["t1"], p["t1"] + p["r1"] + SETTLE_S, first_rising),
               (p["t2"], p["t2"] + p["r2"] + SETTLE_S, not first_rising)]
    out = {}
    for start, end, rising in windows:
        to = header.threshold_fractions(rise=rising)[0] if window == "threshold" else None
        out[rising] = edge_capacitance(res["time"], res[vname], res[iname], start, end, rising,
                                       vdd, where, to_level=to)
    return out[True], out[False]


def measure_pin_caps(cell: str, netlist: Path, kind: str, corner: Corner, header,
                     states: Mapping[str, PinState], run_root: Path, workers: int | None = None,
                     stats: RunStats | None = None, *, window: str = "settled") -> dict[str, PinCap]:
    """rise and fall capacitance (library capacitance unit) of every pin named in `states`.
    window: 'settled' (charge over the ramp and the settling window / VDD) or 'threshold'
    (charge up to the pin's input-threshold crossing / the swing to it); module docstring.
    With 'threshold' each PinCap also holds rise_range and fall_range: (the lesser, the
    greater) of the 'threshold' and the 'settled' value of the same edge of the same run."""
    if window not in WINDOWS:
        raise PinCapError(f"{cell}: unknown window {window!r}; known: {', '.join(WINDOWS)}")
    if not states:
        raise PinCapError(f"{cell}: no pin to measure")
    _, ports = _cell_text(cell, netlist)
    pins = list(states)
    inputs = _inputs(cell, ports, pins[0], states[pins[0]])
    for pin in pins[1:]:
        ins = _inputs(cell, ports, pin, states[pin])
        if ins != inputs:
            raise PinCapError(f"{cell} pin {pin}: its state names other inputs ({ins}) than "
                              f"pin {pins[0]}'s ({inputs})")
    deck = pincap_deck(cell, netlist, kind, corner, inputs)
    points = [pincap_point(cell, pin, inputs, states[pin], corner, header) for pin in pins]
    results = simulate([(deck, pt) for pt in points], Path(run_root), workers=workers, stats=stats)
    unit = header.capacitive_load_unit
    out = {}
    for pin, pt, res in zip(pins, points, results):
        where = f"{cell} ({kind} netlist) pin {pin}, point {pt.label}"
        rise, fall = caps_from_result(res, pt, pin, corner.vdd, where, header, window)
        ranges = {}
        if window == "threshold":
            # the same edges' whole charge (window 'settled'): the range's other end
            s_rise, s_fall = caps_from_result(res, pt, pin, corner.vdd, where, header, "settled")
            ranges = dict(rise_range=(min(rise, s_rise) / unit, max(rise, s_rise) / unit),
                          fall_range=(min(fall, s_fall) / unit, max(fall, s_fall) / unit))
        out[pin] = PinCap(cell=cell, pin=pin, rise=rise / unit, fall=fall / unit,
                          state=states[pin].description, **ranges)
    return out


# ---------------------------------------------------------------- the inverter check
@dataclass(frozen=True)
class InverterRow:
    """One edge of the check inverter's output on one pin.  Times in seconds from the
    inverter input's crossing of the library's input threshold, at the output voltage
    fractions `fractions` (in the order the edge crosses them)."""
    cell: str
    kind: str
    pin: str
    edge: str                          # the inverter output's (the pin's) edge: 'rise' or 'fall'
    cap: float                         # the written capacitance used in (b), library unit
    fractions: tuple[float, ...]
    pin_times: tuple[float, ...]       # (a): the inverter drives the pin
    cap_times: tuple[float, ...]       # (b): the inverter drives the linear capacitor

    @property
    def label(self) -> str:
        return f"{self.cell} ({self.kind}) pin {self.pin} {self.edge}"


def _inv_netlist(run_root: Path) -> tuple[str, str]:
    path = netlists.plain(INVERTER, Path(run_root) / "inverter")
    text = path.read_text()
    ports = netlists.subckt_ports(text, INVERTER)
    want = {"A", "Y", "VDD", "VSS"}
    if set(ports) != want:
        raise PinCapError(f"{INVERTER}: ports {ports}, expected {sorted(want)}")
    return text, " ".join(ports)


def _inv_deck(what: str, name: str, corner: Corner, cell_text: str, inv_text: str,
              inv_ports: str, out_node: str, sources: list[str], load: str, load_words: str,
              extra_params: list[str]) -> Deck:
    names = ["vdd", "tset", "tsr", "t1", "r1", "t2", "r2", "vi0", "vi1", "vi2"] + extra_params
    param_line = _param_line(names)
    ports = " ".join({"A": "INV_A", "Y": out_node}.get(x, x) for x in inv_ports.split())
    body = Template((DECKS / "pincap_inv.sp").read_text()).substitute(
        what=what, corner=corner.name, corner_lib=str(kit.corner_lib_file()),
        section=corner.mos_section, netlist=cell_text.strip(), inv_netlist=inv_text.strip(),
        param_line=param_line, temp=repr(corner.temp), inv_ports=ports,
        sources="\n".join(sources), load=load, load_words=load_words)
    return Deck(name=name, text=body, param_line=param_line)


def _inv_stimulus(pin: str, st: PinState, corner: Corner, header) -> tuple[dict[str, float], dict]:
    """Parameters of the inverter input and the run's times: the inverter output follows
    the measured pin's history of the measurement (init level, starting level, away, back)."""
    vdd = corner.vdd
    out_first_rising = st.levels[pin] == 0
    tm = timing(header, not out_first_rising, INV_SLEW_S)   # the inverter input's edges
    p = dict(vdd=vdd, **{k: tm[k] for k in ("tset", "tsr", "t1", "r1", "t2", "r2")})
    p.update(vi0=(1 - st.init[pin]) * vdd, vi1=(1 - st.levels[pin]) * vdd, vi2=st.levels[pin] * vdd)
    return p, tm


def _inv_times(res, out_vec: str, p: dict, header, vdd: float, out_rising: bool,
               where: str) -> tuple[tuple[float, ...], tuple[float, ...]]:
    """(fractions, times) of the inverter output's edge in one run (see InverterRow)."""
    missing = [n for n in ("time", "v(inv_a)", out_vec) if n not in res]
    if missing:
        raise PinCapError(f"{where}: the result lacks vector(s) {', '.join(missing)}")
    t, vin, vout = _check_vectors(res["time"], res["v(inv_a)"], res[out_vec], where=where)
    out_first_rising = p["vi1"] > 0.5 * vdd
    k = 1 if out_rising == out_first_rising else 2
    start, ramp = p[f"t{k}"], p[f"r{k}"]
    end = start + ramp + SETTLE_S
    in_rising = not out_rising
    edge = "rising" if out_rising else "falling"
    in_frac = header.threshold_fractions(rise=in_rising)[0]
    _, out_frac, lo, hi = header.threshold_fractions(rise=out_rising)
    fr = (lo, out_frac, hi) if out_rising else (hi, out_frac, lo)
    v0, v1 = (0.0, vdd) if out_rising else (vdd, 0.0)
    for when, x, want in (("start", start, v0), ("end", end, v1)):
        got = _at(t, vout, x)
        if abs(got - want) > OUT_SETTLE_FRAC * vdd:
            raise PinCapError(f"{where}: the inverter output is {got:.4f} V at the {when} of its "
                              f"{edge} window, not settled at {want:.4f} V")
    try:
        t_in = crossing_time(t, vin, in_frac * vdd, in_rising, after=start - 1e-15,
                             before=start + ramp + 1e-15)
        times = tuple(crossing_time(t, vout, f * vdd, out_rising, after=start, before=end) - t_in
                      for f in fr)
    except MeasureError as e:
        raise PinCapError(f"{where}, inverter output {edge}: {e}") from None
    return fr, times


def inverter_check(cell: str, netlist: Path, kind: str, corner: Corner, header,
                   caps: Mapping[str, PinCap], states: Mapping[str, PinState], run_root: Path,
                   workers: int | None = None, stats: RunStats | None = None) -> list[InverterRow]:
    """Rows of the inverter check (see the module docstring), for every pin in `caps`,
    rising edge first."""
    if not caps:
        raise PinCapError(f"{cell}: no pin capacitance to check")
    if cell == INVERTER:
        raise PinCapError(f"{cell}: the check inverter cannot check itself")
    cell_text, ports = _cell_text(cell, netlist)
    inv_text, inv_ports = _inv_netlist(run_root)
    unit = header.capacitive_load_unit
    cap_deck = _inv_deck("the inverter drives a linear capacitor", f"pincap_inv_cap_{corner.name}",
                         corner, "* (no cell in this deck)", inv_text, inv_ports, "OUT", [],
                         "CL OUT 0 {cl}", "a linear capacitor cl", ["cl"])
    jobs, plan = [], []
    for pin, pc in caps.items():
        if pin not in states:
            raise PinCapError(f"{cell} pin {pin}: no state for the inverter check")
        st = states[pin]
        inputs = _inputs(cell, ports, pin, st)
        if pc.cell != cell or pc.pin != pin:
            raise PinCapError(f"{cell} pin {pin}: the capacitance given is {pc.cell} pin {pc.pin}'s")
        p, tm = _inv_stimulus(pin, st, corner, header)
        others = [q for q in inputs if q != pin]
        pin_deck = _inv_deck(f"the inverter drives {cell} pin {pin} ({kind} netlist)",
                             f"pincap_inv_{cell}_{kind}_{corner.name}_{pin}", corner, cell_text,
                             inv_text, inv_ports, pin, [_source(q, False) for q in others],
                             f"X1 {' '.join(ports)} {cell}", f"pin {pin} of {cell}",
                             [_pname(x, q) for q in others for x in ("i", "l")])
        pa = dict(p)
        for q in others:
            pa[_pname("i", q)] = st.init[q] * corner.vdd
            pa[_pname("l", q)] = st.levels[q] * corner.vdd
        label = f"{cell} pin {pin} ({st.description})"
        tran = _tran(tm)
        jobs.append((pin_deck, Point(label=f"{label}, inverter drives the pin", params=tuple(pa.items()),
                                     tran=tran, tstop=tm["tstop"],
                                     vectors=("time", "v(inv_a)", f"v({pin.lower()})"))))
        plan.append(("pin", pin, None))
        for edge, value in (("rise", pc.rise), ("fall", pc.fall)):
            if not (np.isfinite(value) and value > 0):
                raise PinCapError(f"{cell} pin {pin}: written {edge}_capacitance {value!r} is not positive")
            pb = dict(p, cl=value * unit)
            jobs.append((cap_deck, Point(label=f"{label}, inverter drives {value:.6g} x "
                                         f"{unit:g} F ({edge})", params=tuple(pb.items()),
                                         tran=tran, tstop=tm["tstop"],
                                         vectors=("time", "v(inv_a)", "v(out)"))))
            plan.append(("cap", pin, edge))
    results = simulate(jobs, Path(run_root), workers=workers, stats=stats)
    by_pin: dict[str, Mapping] = {}
    by_cap: dict[tuple[str, str], tuple] = {}
    for (what, pin, edge), (deck, pt), res in zip(plan, jobs, results):
        if what == "pin":
            by_pin[pin] = (res, pt)
        else:
            by_cap[(pin, edge)] = (res, pt)
    rows = []
    for pin, pc in caps.items():
        res_a, pt_a = by_pin[pin]
        pa = dict(pt_a.params)
        for edge in ("rise", "fall"):
            rising = edge == "rise"
            res_b, pt_b = by_cap[(pin, edge)]
            fa, ta = _inv_times(res_a, f"v({pin.lower()})", pa, header, corner.vdd, rising,
                                f"{cell} ({kind}) pin {pin}, point {pt_a.label}")
            fb, tb = _inv_times(res_b, "v(out)", dict(pt_b.params), header, corner.vdd, rising,
                                f"{cell} ({kind}) pin {pin}, point {pt_b.label}")
            rows.append(InverterRow(cell=cell, kind=kind, pin=pin, edge=edge,
                                    cap=pc.rise if rising else pc.fall, fractions=fa,
                                    pin_times=ta, cap_times=tb))
    return rows


def judge_inverter_check(rows: list[InverterRow]) -> tuple[bool, int, float]:
    """(ok, index of the worst row, its ratio): every capacitor-driven time (b) against the
    pin-driven time (a), each within 5 % or 2 ps, whichever is larger (etwave.gates.judge_unseen).
    The ratio is the worst error over its allowance over all rows and thresholds; at most 1
    passes.  No row, or rows of unequal lengths, is an error."""
    if not rows:
        raise PinCapError("the inverter check has no row to judge")
    model, ref, owner = [], [], []
    for k, r in enumerate(rows):
        if len(r.pin_times) != len(r.cap_times) or not r.pin_times:
            raise PinCapError(f"inverter check row {r.label}: {len(r.pin_times)} pin-driven and "
                              f"{len(r.cap_times)} capacitor-driven times")
        model += list(r.cap_times)
        ref += list(r.pin_times)
        owner += [k] * len(r.pin_times)
    try:
        ok, i, ratio = gates.judge_unseen(model, ref)
    except ValueError as e:
        raise PinCapError(f"the inverter check cannot be judged: {e}") from None
    return ok, owner[i], ratio


# ---------------------------------------------------------------- the shipped values (report only)
def shipped_caps(shipped_lib_group, cell: str) -> dict[str, tuple[float, float, float]]:
    """{pin: (capacitance, rise_capacitance, fall_capacitance)} of every input pin of `cell`
    in a parsed shipped Liberty library (its capacitance unit), read at run time for the
    report.  A missing or unreadable entry raises PinCapError."""
    try:
        cg = shipped_lib_group.cell(cell)
    except KeyError as e:
        raise PinCapError(str(e)) from None
    out = {}
    for pg in cg.find("pin"):
        d = pg.get("direction")
        if d is None:
            raise PinCapError(f"shipped {cell} pin {pg.name}: no direction")
        if d.text != "input":
            continue
        vals = []
        for name in ("capacitance", "rise_capacitance", "fall_capacitance"):
            v = pg.get(name)
            if v is None:
                raise PinCapError(f"shipped {cell} pin {pg.name}: no {name}")
            try:
                vals.append(v.as_float())
            except ValueError as e:
                raise PinCapError(f"shipped {cell} pin {pg.name} {name}: {e}") from None
        out[pg.name] = tuple(vals)
    if not out:
        raise PinCapError(f"shipped {cell}: no input pin")
    return out


def relative_errors(caps: Mapping[str, PinCap],
                    shipped: Mapping[str, tuple[float, float, float]]) -> dict[str, dict[str, float]]:
    """{pin: {'capacitance', 'rise', 'fall': (ours - shipped) / shipped}}; both must name the
    same pins (same capacitance unit)."""
    if set(caps) != set(shipped):
        raise PinCapError(f"measured pins {sorted(caps)} differ from the shipped {sorted(shipped)}")
    out = {}
    for pin, pc in caps.items():
        c, r, f = shipped[pin]
        if min(c, r, f) <= 0:
            raise PinCapError(f"shipped pin {pin}: a capacitance is not positive ({c}, {r}, {f})")
        out[pin] = {"capacitance": (pc.capacitance - c) / c, "rise": (pc.rise - r) / r,
                    "fall": (pc.fall - f) / f}
    return out

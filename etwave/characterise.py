"""Characterisation of the delay arcs of a cell over an input-slew x load grid.

Each stimulus plan (etwave.stimulus) is one deck; each (slew, load) point of the grid is
one transient of it.  From each measured event of a transient:
- cell_rise / cell_fall: the output crossing the output threshold minus the related pin
  crossing the input threshold (thresholds of each signal's own direction, from the
  shipped Liberty header);
- rise_transition / fall_transition: time between the slew thresholds, divided by
  slew_derate_from_library (a table transition times the derate is the
  threshold-to-threshold time);
- the ECSM voltage waveform: the times, from the related pin's input-threshold crossing,
  at which the output crosses each voltage fraction of VDD in ECSM_RISE / ECSM_FALL;
- the observed edges: the related pin's and the output's direction, from the levels
  before and after the event (checked against the arc's timing_sense and timing_type by
  the job's sense gate).
All values are in the library's time and capacitance units.  An output that does not
settle within its window, a missing crossing or an edge in the wrong direction is an
error naming the deck and the point; nothing gets a default.

An arc measured in several states of the logic (Arc.states: a clear with the clock at
either level, a clock gate's clock with either enable) takes at each grid point and output
edge the largest delay and the largest transition over its states, and the waveform of the
state whose delay it took (worst_over_states).  An unconditional arc that stands for
conditional ones (Arc.default_of) is not simulated: it takes the same worst over its
conditional arcs (combine_default).
"""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path
from string import Template

import numpy as np

from . import kit, measure
from .arcs import EDGE_TABLES, Arc, ArcResult
from .corner import Corner
from .ngspice import Deck, Point, RunStats, simulate
from .netlists import subckt_ports
from .stimulus import RAMP_FAST, SETTLE_BASE, SETTLE_PER_F, Plan

DECKS = Path(__file__).resolve().parent / "decks"
# Voltage points of the ECSM waveforms, as fractions of VDD, in the order the output crosses them.
# Six points, symmetric about 50 %: every arc of Q and GCLK carries waveforms, the scan flops'
# unconditional CLK->Q arcs included, and sg13g2_sdfbbp_1's file with them and all its
# constraint tables must stay under the 50 KB per file of the etwave specification, section
# "Release 1: parse, subset, merge and write" (nine points, 0.1 to 0.9, would make it about
# 55 KB).  Chosen by the ECSM playback of sg13g2_dfrbpq_2 and sg13g2_slgcp_1 (extracted, 1,260
# crossings) against nine points: worst crossing error unchanged (5.56 ps), median 0.52 ps
# against 0.32, 95th percentile 3.09 ps against 2.76; five points (0.1 to 0.9 by 0.2) gave a
# worst of 8.34 ps (the issue 14 report, section "ECSM on the unconditional scan arcs").
ECSM_RISE = (0.1, 0.3, 0.45, 0.55, 0.7, 0.9)
ECSM_FALL = tuple(reversed(ECSM_RISE))
ECSM_FRACTIONS = {"rise": ECSM_RISE, "fall": ECSM_FALL}
QUANTITIES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
# Maximum time step: a tenth of a rough estimate of the output edge (20 ps + 4 ps per fF),
# between 1.9 ps and 9.7 ps.  Non-round numbers: a round maximum step has given 'Timestep too small'.
TMAX_MIN, TMAX_MAX = 1.9e-12, 9.7e-12
SETTLE_FRAC = 0.02   # the output must be within 2% of VDD of its rail before and after each event


def plan_deck(plan: Plan, netlist: Path, corner: Corner, kind: str, nodes: dict[str, str] | None = None,
              load: str | None = None, extra: str = "", name: str | None = None) -> Deck:
    """The deck of a plan.  nodes renames ports of the cell (e.g. its output to a net shared
    with a receiver); load is the capacitor line (default: cl on the output)."""
    text = Path(netlist).read_text()
    ports = subckt_ports(text, plan.cell)
    nodes = nodes or {}
    missing = [p for p in plan.inputs if p not in ports] + ([plan.pin] if plan.pin not in ports else [])
    if missing:
        raise ValueError(f"{plan.cell}: plan pins {missing} are not ports of the netlist")
    params = "vdd=1.2 ramp=100p rampf=50p cl=10f " + " ".join(f"{p}=1n" for p in plan.params)
    out = nodes.get(plan.pin, plan.pin)
    body = Template((DECKS / "flop_seq.sp").read_text()).substitute(
        title=f"{plan.cell} output {plan.pin}", kind=kind, corner=corner.name, out=out,
        corner_lib=str(kit.corner_lib_file()), section=corner.mos_section,
        netlist=text.strip(), params=params, temp=repr(corner.temp), sources=plan.sources(),
        ports=" ".join(nodes.get(p, p) for p in ports), cell=plan.cell,
        load=(load if load is not None else f"CL {out} 0 {{cl}}") + (("\n" + extra) if extra else ""))
    param_line = next(line for line in body.splitlines() if line.startswith(".param vdd="))
    sens = plan.events[0].arc.when or "always"
    return Deck(name=name or f"seq_{plan.cell}_{plan.pin}_{_safe(sens)}_{kind}_{corner.name}",
                text=body, param_line=param_line)


def _safe(s: str) -> str:
    return "".join(c if c.isalnum() else "_" for c in s)


def point_params(plan: Plan, slew: float, load: float, header, corner: Corner) -> tuple[dict[str, float], float]:
    """Parameter values (s, F, V) and stop time of one (slew, load) point (library units)."""
    ramp_r = header.slew_to_ramp(slew, rise=True)
    ramp_f = header.slew_to_ramp(slew, rise=False)
    if abs(ramp_r - ramp_f) > 1e-6 * ramp_r:
        raise ValueError("rising and falling slew thresholds differ: one ramp per point cannot serve both")
    cl = load * header.capacitive_load_unit
    times, tstop = plan.times(ramp_r, cl)
    p = dict(vdd=corner.vdd, ramp=ramp_r, rampf=RAMP_FAST, cl=cl, **times)
    return {k: float(v) for k, v in p.items()}, float(tstop)


def plan_point(plan: Plan, slew: float, load: float, header, corner: Corner, vectors=None,
               label: str = "") -> Point:
    p, tstop = point_params(plan, slew, load, header, corner)
    edge = 20e-12 + 4.0e3 * p["cl"]
    tmax = min(max(edge / 10, TMAX_MIN), TMAX_MAX)
    if vectors is None:
        vectors = ("time", f"v({plan.pin.lower()})",
                   *sorted({f"v({e.arc.related_pin.lower()})" for e in plan.events}))
    return Point(label=f"{label}slew={slew:g} load={load:g}", params=tuple(p.items()),
                 tran=f"tran 1p {tstop!r} 0 {tmax:.3g}", tstop=tstop, vectors=tuple(vectors))


@dataclass
class EventValues:
    arc: Arc
    out_edge: str
    related_edge: str
    cell: float            # library time unit
    transition: float      # library time unit
    ecsm: np.ndarray       # library time unit, ECSM_FRACTIONS[out_edge]
    observed_related: str  # 'rise'/'fall' as simulated
    observed_out: str


def measure_plan(plan: Plan, res: dict[str, np.ndarray], point: Point, header, corner: Corner,
                 out_vec: str | None = None) -> list[EventValues]:
    """The values of every measured event of one transient."""
    p = dict(point.params)
    vdd = corner.vdd
    tu = header.time_unit
    yname = out_vec or f"v({plan.pin.lower()})"
    if "time" not in res or yname not in res:
        raise measure.MeasureError(f"{plan.cell}/{plan.pin} at {point.label}: vector time or {yname} is "
                                   f"not in the result")
    t = res["time"]
    y = res[yname]
    settle = SETTLE_BASE + SETTLE_PER_F * p["cl"]
    out = []
    for ev in plan.events:
        t0 = p[ev.param]
        end = t0 + p["ramp"] + settle
        where = f"{ev.arc.label} ({ev.out_edge}) at {point.label}"
        name = f"v({ev.arc.related_pin.lower()})"
        if name not in res:
            raise measure.MeasureError(f"{where}: vector {name} is not in the result")
        x = res[name]
        rel_rising = ev.related_edge == "rise"
        # the related pin's direction and the output's, as simulated
        x0, x1 = _at(t, x, t0 - 1e-12), _at(t, x, t0 + p["ramp"] + 1e-12)
        y0, y1 = _at(t, y, t0 - 1e-12), _at(t, y, end - 1e-12)
        obs_rel = _direction(x0, x1, vdd)
        obs_out = _direction(y0, y1, vdd)
        if obs_rel is None or obs_out is None:
            raise measure.MeasureError(f"{where}: no full swing (related {x0:.3f}->{x1:.3f} V, "
                                       f"output {y0:.3f}->{y1:.3f} V): not settled within the window")
        out_rising = obs_out == "rise"
        in_frac = header.threshold_fractions(rise=rel_rising)[0]
        _, out_frac, lo_frac, hi_frac = header.threshold_fractions(rise=out_rising)
        tin = measure.crossing_time(t, x, in_frac * vdd, rel_rising, after=t0 - 1e-15,
                                    before=t0 + p["ramp"] + 1e-15)
        tq = measure.crossing_time(t, y, out_frac * vdd, out_rising, after=t0, before=end)
        first, second = (lo_frac, hi_frac) if out_rising else (hi_frac, lo_frac)
        t_a = measure.crossing_time(t, y, first * vdd, out_rising, after=t0, before=end)
        t_b = measure.crossing_time(t, y, second * vdd, out_rising, after=t0, before=end)
        fr = ECSM_FRACTIONS[obs_out]
        wave = measure.crossing_times(t, y, [f * vdd for f in fr], out_rising, after=t0, before=end)
        out.append(EventValues(ev.arc, ev.out_edge, ev.related_edge, (tq - tin) / tu,
                               (t_b - t_a) / header.slew_derate_from_library / tu,
                               (wave - tin) / tu, obs_rel, obs_out))
    return out


def _at(t: np.ndarray, v: np.ndarray, when: float) -> float:
    return float(np.interp(when, t, v))


def _direction(v0: float, v1: float, vdd: float) -> str | None:
    lo = lambda v: measure.settled(v, 0.0, vdd, SETTLE_FRAC)   # noqa: E731
    hi = lambda v: measure.settled(v, vdd, vdd, SETTLE_FRAC)   # noqa: E731
    if lo(v0) and hi(v1):
        return "rise"
    if hi(v0) and lo(v1):
        return "fall"
    return None


def check_event(ev: EventValues) -> None:
    """The simulated edges must be the ones the plan asked for."""
    if (ev.observed_related, ev.observed_out) != (ev.related_edge, ev.out_edge):
        raise measure.MeasureError(
            f"{ev.arc.label}: simulated {ev.observed_related} -> {ev.observed_out}, the plan expects "
            f"{ev.related_edge} -> {ev.out_edge}")


def run_plans(jobs: list[tuple[Plan, Path, list]], kind: str, corner: Corner, header, run_root: Path,
              workers: int | None = None, stats: RunStats | None = None,
              progress=None) -> list[list[list[EventValues]]]:
    """Simulate every (plan, netlist, [(slew, load), ...]) at its points, all in one parallel
    run; [job][point] -> event values."""
    sims = []
    for plan, netlist, pts in jobs:
        deck = plan_deck(plan, netlist, corner, kind)
        for s, c in pts:
            sims.append((deck, plan_point(plan, s, c, header, corner)))
    results = simulate(sims, run_root, workers=workers, stats=stats, progress=progress)
    out: list[list[list[EventValues]]] = []
    k = 0
    for plan, _, pts in jobs:
        rows = []
        for _ in pts:
            deck, point = sims[k]
            try:
                rows.append(measure_plan(plan, results[k], point, header, corner))
            except measure.MeasureError as e:
                raise measure.MeasureError(f"deck {deck.name}: {e}") from None
            k += 1
        out.append(rows)
    return out


def tables_from_events(arcs: list[Arc], plans: list[Plan], values, index_1, index_2) -> dict:
    """ArcResults of every simulated arc from run_plans' values on the grid index_1 x index_2.

    An arc measured in several states (Arc.states; events tagged with their state) gets, at
    each point and output edge, the LARGEST cell delay and the LARGEST transition over its
    states, and the waveform of the state whose delay was taken (ArcResult.states and
    state_pick say which); see worst_over_states."""
    n1, n2 = len(index_1), len(index_2)
    if len(values) != len(plans):
        raise ValueError(f"{len(values)} lists of values for {len(plans)} plans")
    measured: dict[tuple, dict] = {}          # (key, edge) -> {state: (cell, tr, ecsm) arrays}
    arc_of: dict[tuple, Arc] = {}
    for plan, rows in zip(plans, values):
        if len(rows) != n1 * n2:
            raise ValueError(f"{plan.cell}/{plan.pin}: values of {len(rows)} points for a {n1}x{n2} grid "
                             f"({n1 * n2} points)")
        for ev_i, ev in enumerate(plan.events):
            key = ev.arc.key
            arc_of[key] = ev.arc
            per_state = measured.setdefault((key, ev.out_edge), {})
            if ev.state in per_state:
                raise ValueError(f"{ev.arc.label}: two events measure its {ev.out_edge} edge in the state "
                                 f"{dict(ev.state) or 'of its side inputs'}")
            cell = np.full((n1, n2), np.nan)
            tr = np.full((n1, n2), np.nan)
            wave = np.full((n1, n2, len(ECSM_FRACTIONS[ev.out_edge])), np.nan)
            for k, row in enumerate(rows):
                i, j = divmod(k, n2)
                v = row[ev_i]
                cell[i, j], tr[i, j], wave[i, j] = v.cell, v.transition, v.ecsm
            per_state[ev.state] = (cell, tr, wave)
    found: dict[tuple, ArcResult] = {}
    for (key, edge), per_state in measured.items():
        r = found.get(key)
        if r is None:
            r = found[key] = ArcResult(arc_of[key], list(index_1), list(index_2))
        states = list(per_state)
        cell_q, tr_q = EDGE_TABLES[edge]
        cell, tr, wave, pick = worst_over_states([per_state[s] for s in states])
        r.tables[cell_q], r.tables[tr_q], r.ecsm[edge] = cell, tr, wave
        r.ecsm_fractions[edge] = ECSM_FRACTIONS[edge]
        r.states[edge] = states
        r.state_pick[edge] = pick
    for a in arcs:
        if not a.is_delay or a.default_of:
            continue
        r = found.get(a.key)
        if r is None:
            raise ValueError(f"{a.label}: no plan measured it")
        for e in a.out_edges:
            if EDGE_TABLES[e][0] not in r.tables:
                raise ValueError(f"{a.label}: its {e} edge was not measured")
            if a.states:
                want = {tuple(sorted(st.items())) for st in a.states_of(e)}
                if set(r.states[e]) != want:
                    raise ValueError(f"{a.label}: its {e} edge was measured in the states "
                                     f"{[dict(s) for s in r.states[e]]}, not in every state of the logic "
                                     f"{[dict(s) for s in sorted(want)]}")
    return found


def worst_over_states(per_state: list) -> tuple[np.ndarray, np.ndarray, np.ndarray, np.ndarray]:
    """(cell, transition, waveform, pick) over the states of one arc and output edge:
    per_state holds one (cell (n1, n2), transition (n1, n2), waveform (n1, n2, nv)) per state.
    At each point the LARGEST cell delay and the LARGEST transition (each its own worst), and
    the waveform of the state with the largest cell delay (pick: its index, the first of
    equal ones)."""
    if not per_state:
        raise ValueError("no state to take the worst of")
    cells = np.stack([c for c, _, _ in per_state])                      # (k, n1, n2)
    trs = np.stack([t for _, t, _ in per_state])
    waves = np.stack([w for _, _, w in per_state])                      # (k, n1, n2, nv)
    if np.isnan(cells).any() or np.isnan(trs).any():
        raise ValueError("a state's table has a point that was not measured")
    pick = np.argmax(cells, axis=0)
    return (cells.max(axis=0), trs.max(axis=0), np.take_along_axis(waves, pick[None, :, :, None], 0)[0], pick)


def combine_default(arc: Arc, conditional: list[ArcResult]) -> ArcResult:
    """The unconditional arc that stands for conditional ones: at each point and output edge,
    the LARGEST cell delay and the LARGEST transition of the conditional arcs (each its own
    worst), and the waveform of the conditional arc whose delay was taken."""
    if not conditional:
        raise ValueError(f"{arc.label}: no conditional arc to stand for")
    first = conditional[0]
    for c in conditional:
        if c.index_1 != first.index_1 or c.index_2 != first.index_2:
            raise ValueError(f"{arc.label}: conditional arcs on different grids")
    r = ArcResult(arc, list(first.index_1), list(first.index_2))
    for e in arc.out_edges:
        cell_q, tr_q = EDGE_TABLES[e]
        delays = np.stack([c.tables[cell_q] for c in conditional])       # (k, n1, n2)
        pick = np.argmax(delays, axis=0)                                  # the slower condition
        r.tables[cell_q] = np.take_along_axis(delays, pick[None], 0)[0]
        r.tables[tr_q] = np.stack([c.tables[tr_q] for c in conditional]).max(axis=0)   # its own worst
        have = [e in c.ecsm for c in conditional]
        if any(have) and not all(have):
            raise ValueError(f"{arc.label}: some conditional arcs have a {e} waveform and some do not")
        if all(have):
            waves = np.stack([c.ecsm[e] for c in conditional])            # (k, n1, n2, nv)
            r.ecsm[e] = np.take_along_axis(waves, pick[None, :, :, None], 0)[0]
            r.ecsm_fractions[e] = first.ecsm_fractions[e]
    return r


def default_values(arc: Arc, conditional: list[dict[str, float]]) -> dict[str, float]:
    """combine_default for single points: {quantity: value} dicts of the conditional arcs
    (same order of points); per edge the largest cell delay and the largest transition."""
    out: dict[str, float] = {}
    for e in arc.out_edges:
        cell_q, tr_q = EDGE_TABLES[e]
        out[cell_q] = max(c[cell_q] for c in conditional)
        out[tr_q] = max(c[tr_q] for c in conditional)
    return out

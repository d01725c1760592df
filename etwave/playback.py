"""ECSM playback: every written output waveform, played back as a PWL source into the D
pin of an sg13g2_dfrbp_1, against the same receiver driven by the transistor-level cell.

For one stimulus plan (etwave.stimulus) and one grid point (slew, load):
- the driver run: the plan's transient of the cell (its netlist), with its output on the
  receiver's D pin and the capacitor `load` (the characterisation deck with the receiver
  added);
- the PWL run: the receiver alone, its D pin driven by an ideal source that plays, one
  after the other, the ECSM waveform of each measured event of the plan as the written
  Liberty file gives it (its time unit, the ecsm voltage fractions and times, and the
  nominal voltage of its operating conditions).

The driver sees the receiver's input capacitance as well as `load`, and the waveforms were
characterised with `load` alone.  So the PWL run plays each waveform interpolated (per
voltage point, bilinearly in slew and load, as measure.table_lookup) at the grid slew and
at the load the driver actually sees: the grid load plus the receiver's D-pin capacitance
(its rise_capacitance for a rising waveform, fall_capacitance for a falling one, measured
by etwave.pincap on the receiver's netlist).  Both runs use the same receiver (the kit's
plain netlist, whose internal node Db is named) with its CLK low and RESET_B high.
For each event, crossing times from the event's time zero (the related pin's input
threshold crossing in the driver run, the waveform's time zero in the PWL run) are
compared: the D node at 10%, 50% and 90% of VDD and the receiver's Db node at 50%.
"""
from __future__ import annotations

import hashlib
import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import kit, measure
from .characterise import plan_deck, plan_point
from .corner import Corner
from .netlists import subckt_ports
from .ngspice import Deck, Point, simulate
from .stimulus import SETTLE_BASE, SETTLE_PER_F, Plan

RECEIVER = "sg13g2_dfrbp_1"
RX = "etwave_receiver"   # the receiver's subcircuit name inside the playback decks
D_LEVELS = (0.1, 0.5, 0.9)
GAP = 2e-9               # s between two waveforms in the PWL run
T0 = 1e-9                # s: time zero of the first waveform in the PWL run
MOVE = 100e-12           # s: a level change between two waveforms of the PWL run
# Maximum time step of the PWL run (the source's corners are breakpoints).  Measured on
# sg13g2_dfrbp_1 (plain) at two small-load points: 4.9 ps moves every crossing by at most
# 0.03 ps against 1.9 ps, and takes about a third of the time.
PWL_TMAX = 4.9e-12
NAMES = tuple(f"D@{int(lv * 100)}%" for lv in D_LEVELS) + ("Db@50%",)


class PlaybackError(ValueError):
    """A waveform that cannot be played (not monotonic, no points) or a missing input."""


def receiver_text(receiver_netlist: Path) -> tuple[str, str]:
    """The receiver's .subckt renamed RX, and its instance line on nodes DQ (D), RC (CLK),
    RR (RESET_B), RQ, RQN."""
    rtext = Path(receiver_netlist).read_text()
    rports = subckt_ports(rtext, RECEIVER)
    rtext = re.sub(rf"(?im)^(\.subckt\s+){re.escape(RECEIVER)}(\s)", rf"\g<1>{RX}\g<2>", rtext, count=1)
    pinmap = {"D": "DQ", "CLK": "RC", "RESET_B": "RR", "Q": "RQ", "Q_N": "RQN", "VDD": "VDD", "VSS": "VSS"}
    missing = [p for p in rports if p not in pinmap]
    if missing:
        raise PlaybackError(f"receiver ports {missing} are not known to the playback deck")
    inst = f"X2 {' '.join(pinmap[p] for p in rports)} {RX}"
    return rtext.strip(), inst


RX_SOURCES = "VRR RR 0 {vdd}\nVRC RC 0 0"


def driver_deck(plan: Plan, netlist: Path, kind: str, receiver_netlist: Path, corner: Corner) -> Deck:
    rtext, inst = receiver_text(receiver_netlist)
    return plan_deck(plan, netlist, corner, kind, nodes={plan.pin: "DQ"}, load="CL DQ 0 {cl}",
                     extra="\n".join([rtext, inst, RX_SOURCES]),
                     name=f"playback_driver_{plan.cell}_{plan.pin}_{_sens(plan)}_{kind}_{corner.name}")


def _sens(plan: Plan) -> str:
    w = plan.events[0].arc.when or "always"
    return "".join(c if c.isalnum() else "_" for c in w)


def pwl_deck(receiver_netlist: Path, corner: Corner, pwl: str, name: str) -> Deck:
    rtext, inst = receiver_text(receiver_netlist)
    text = "\n".join([
        "* etwave deck: ECSM playback, PWL run: the written waveforms into the D pin of the receiver",
        f".lib {kit.corner_lib_file()} {corner.mos_section}",
        rtext,
        ".param vdd=1.2",
        f".temp {corner.temp!r}",
        "VDD VDD 0 {vdd}", "VSS VSS 0 0", RX_SOURCES,
        f"VP DQ 0 PWL({pwl})",
        inst, ".end", ""])
    return Deck(name=name, text=text, param_line=".param vdd=1.2")


def pwl_points(times_s, fractions, vdd: float, rising: bool, t0: float) -> list[tuple[float, float]]:
    """PWL (time, volt) pairs of one ECSM waveform starting at time zero t0, extended
    linearly from its first two points to the start rail and from its last two to the end
    rail (the ECSM waveform itself stops at its first and last voltage point)."""
    t = np.asarray(times_s, dtype=float) + t0
    f = np.asarray(fractions, dtype=float)
    if len(t) < 2 or len(t) != len(f) or np.any(np.diff(t) <= 0) or not np.all(np.isfinite(t)):
        raise PlaybackError("an ECSM waveform needs at least two points at increasing, finite times")
    start, end = (0.0, 1.0) if rising else (1.0, 0.0)
    if np.any(np.diff(f) <= 0) if rising else np.any(np.diff(f) >= 0):
        raise PlaybackError("an ECSM waveform's voltage points run against its edge")
    slope0 = (f[1] - f[0]) / (t[1] - t[0])
    slope1 = (f[-1] - f[-2]) / (t[-1] - t[-2])
    t_start = t[0] - (f[0] - start) / slope0
    t_end = t[-1] + (end - f[-1]) / slope1
    pts = [(t_start, start * vdd)] + [(ti, fi * vdd) for ti, fi in zip(t, f)] + [(t_end, end * vdd)]
    return [(float(a), float(b)) for a, b in pts]


def waveform_at(written_arc, edge: str, slew: float, load: float) -> np.ndarray:
    """The ECSM crossing times (library unit) of one edge of a written arc, interpolated per
    voltage point at (slew, load) (library units) as measure.table_lookup does."""
    waves = np.asarray(written_arc.ecsm[edge], dtype=float)
    i1, i2 = written_arc.index_1, written_arc.index_2
    if waves.ndim != 3 or waves.shape[:2] != (len(i1), len(i2)):
        raise PlaybackError(f"{written_arc.arc.label}: ECSM {edge} waveforms of shape {waves.shape} "
                            f"for a {len(i1)}x{len(i2)} grid")
    return np.array([measure.table_lookup(i1, i2, waves[:, :, k], slew, load) for k in range(waves.shape[2])])


def _crossings(t, d, db, vdd, t_zero, rising, before) -> dict[str, float]:
    out = {}
    for lv in D_LEVELS:
        out[f"D@{int(lv * 100)}%"] = measure.crossing_time(t, d, lv * vdd, rising, after=t_zero - 1e-9,
                                                          before=before) - t_zero
    out["Db@50%"] = measure.crossing_time(t, db, 0.5 * vdd, not rising, after=t_zero - 1e-9,
                                          before=before) - t_zero
    return out


def run_playback(plan: Plan, netlist: Path, kind: str, receiver_netlist: Path, corner: Corner, header,
                 written: dict, rx_cap: dict[str, float], points_xy, run_root: Path,
                 workers: int | None = None, stats=None, progress=None) -> list[dict]:
    """For each (slew, load) point (library units): per measured event of the plan whose arc
    has written waveforms, the reference (driver) and playback (PWL) crossing times (s).
    See playback_jobs for the arguments; this runs one plan on its own."""
    batch = playback_jobs(plan, netlist, kind, receiver_netlist, corner, header, written, rx_cap, points_xy)
    res = simulate(batch.jobs, run_root, workers=workers, stats=stats, progress=progress)
    return batch.rows(res)


@dataclass
class PlaybackBatch:
    """The simulations of one plan's playback and how to read them (so that the playbacks of
    many plans can share one parallel run)."""
    plan: Plan
    header: object
    corner: Corner
    events: list
    jobs: list = field(default_factory=list)
    meta: list = field(default_factory=list)

    def rows(self, res: list[dict]) -> list[dict]:
        if len(res) != len(self.jobs):
            raise PlaybackError(f"{len(res)} results for {len(self.jobs)} playback runs")
        plan, header, corner = self.plan, self.header, self.corner
        out = []
        for k, (slew, load, prm, zeros, tstop, events) in enumerate(self.meta):
            ref, pw = res[2 * k], res[2 * k + 1]
            t, tp = ref["time"], pw["time"]
            for n, e in enumerate(events):
                rising_in = e.related_edge == "rise"
                thr = header.threshold_fractions(rise=rising_in)[0] * corner.vdd
                x = ref[f"v({e.arc.related_pin.lower()})"]
                ts = prm[e.param]
                tz = measure.crossing_time(t, x, thr, rising_in, after=ts - 1e-15,
                                           before=ts + prm["ramp"] + 1e-15)
                before = ts + prm["ramp"] + SETTLE_BASE + SETTLE_PER_F * prm["cl"]   # the event's window
                r_c = _crossings(t, ref["v(dq)"], ref["v(x2.db)"], corner.vdd, tz, e.out_edge == "rise", before)
                p_end = zeros[n + 1] if n + 1 < len(zeros) else tp[-1]
                p_c = _crossings(tp, pw["v(dq)"], pw["v(x2.db)"], corner.vdd, zeros[n], e.out_edge == "rise", p_end)
                out.append(dict(arc=e.arc.label, key=e.arc.key, edge=e.out_edge, slew=slew, load=load,
                                ref=r_c, pwl=p_c))
        return out


def pwl_sequence(pieces, vdd: float) -> tuple[list[tuple[float, float]], list[float], float]:
    """The PWL (time, volt) points that play ECSM waveforms one after the other, their time
    zeros and the stop time.  pieces: (crossing times in s from the waveform's time zero,
    voltage fractions, rising) per waveform, in the order played.  The first waveform's zero
    is T0; each next one starts GAP after the previous one ends, and where its start level is
    not the previous end level (a state change between two measured events) the source rests
    GAP, moves to the new level in MOVE, and the waveform starts GAP later."""
    if not pieces:
        raise PlaybackError("no waveform to play")
    pts: list[tuple[float, float]] = [(0.0, 0.0 if pieces[0][2] else vdd)]
    zeros = []
    t0 = T0
    for times, fractions, rising in pieces:
        seg = pwl_points(times, fractions, vdd, rising, t0)
        if abs(seg[0][1] - pts[-1][1]) > 1e-9:
            # the state changed between two measured events (an unmeasured clock edge):
            # the source moves to the next waveform's start level in MOVE, then rests GAP
            pts.append((pts[-1][0] + GAP, pts[-1][1]))
            pts.append((pts[-1][0] + MOVE, seg[0][1]))
        if seg[0][0] <= pts[-1][0] + GAP:
            t0 += pts[-1][0] + GAP - seg[0][0]
            seg = pwl_points(times, fractions, vdd, rising, t0)
        zeros.append(t0)
        pts += seg
        t0 = seg[-1][0] + GAP
    return pts, zeros, t0


def pwl_job(receiver_netlist: Path, corner: Corner, pts, tstop: float, vdd: float, label: str):
    """(deck, point) of one PWL run: the receiver alone, its D pin driven by the points."""
    pwl = " ".join(f"{a!r} {b!r}" for a, b in pts)
    deck = pwl_deck(receiver_netlist, corner, pwl, f"playback_pwl_{hashlib.sha256(pwl.encode()).hexdigest()[:12]}")
    # maximum step PWL_TMAX (or tstop / 20000 for very long runs, so that a waveform in a
    # wrong unit still runs in a bounded number of steps)
    tmax = max(PWL_TMAX, tstop / 20000.0)
    return deck, Point(label=label, params=(("vdd", vdd),), tran=f"tran 1p {tstop!r} 0 {tmax:.3g}", tstop=tstop,
                       vectors=("time", "v(dq)", "v(x2.db)"))


def playback_jobs(plan: Plan, netlist: Path, kind: str, receiver_netlist: Path, corner: Corner, header,
                  written: dict, rx_cap: dict[str, float], points_xy, keep=None) -> PlaybackBatch:
    """The driver and PWL runs of one plan at every (slew, load) point (library units).

    written: {arc key: ArcResult read back from the Liberty file}, with 'time_unit_s',
    'cap_unit_f' and 'vdd' entries.  rx_cap: the receiver D pin's {'rise': F, 'fall': F}.
    keep(event, k): whether the event is played at the k-th point (default: every event).
    An arc measured in several states carries at each grid point the waveform of one of
    them (etwave.characterise.worst_over_states): its event in that state is played there,
    against the driver run's event in the same state, and its other states' events are not
    (see state_keep)."""
    tu = written["time_unit_s"]
    cu = written["cap_unit_f"]
    vdd = written["vdd"]
    ddeck = driver_deck(plan, netlist, kind, receiver_netlist, corner)
    events = [e for e in plan.events if e.arc.key in written and e.out_edge in written[e.arc.key].ecsm]
    if not events:
        raise PlaybackError(f"{plan.cell}/{plan.pin}: no written waveform to play back")
    batch = PlaybackBatch(plan, header, corner, events)
    jobs, meta = batch.jobs, batch.meta
    for k, (slew, load) in enumerate(points_xy):
        p = plan_point(plan, slew, load, header, corner, label="driver ")
        ref_point = Point(label=p.label, params=p.params, tran=p.tran, tstop=p.tstop,
                          vectors=("time", "v(dq)", "v(x2.db)",
                                   *sorted({f"v({e.arc.related_pin.lower()})" for e in events})))
        jobs.append((ddeck, ref_point))
        here = [e for e in events if keep is None or keep(e, k)]
        if not here:
            raise PlaybackError(f"{plan.cell}/{plan.pin}: no waveform to play at slew {slew} load {load}")
        pieces = []
        for e in here:
            r = written[e.arc.key]
            extra = rx_cap[e.out_edge] / cu
            times = waveform_at(r, e.out_edge, slew, load + extra) * tu
            pieces.append((times, r.ecsm_fractions[e.out_edge], e.out_edge == "rise"))
        pts, zeros, tstop = pwl_sequence(pieces, vdd)
        jobs.append(pwl_job(receiver_netlist, corner, pts, tstop, vdd,
                            f"pwl {plan.cell}/{plan.pin} slew={slew:g} load={load:g}"))
        meta.append((slew, load, dict(ref_point.params), zeros, tstop, here))
    return batch


def state_keep(results, n2: int):
    """playback_jobs' keep for a cell's characterised arcs (ArcResults on the grid whose load
    axis has n2 points): an event of an arc measured in several states is played at the
    grid point (i, j) = divmod(k, n2) only in the state whose waveform the table took there."""
    picks = {}
    for r in results:
        for e, states in r.states.items():
            if len(states) > 1:
                pick = np.asarray(r.state_pick[e])
                if pick.shape[1] != n2:
                    raise PlaybackError(f"{r.arc.label} {e}: state picks of shape {pick.shape} for a load "
                                        f"axis of {n2} points")
                picks[(r.arc.key, e)] = (states, pick)

    def keep(ev, k: int) -> bool:
        got = picks.get((ev.arc.key, ev.out_edge))
        if got is None:
            return True
        states, pick = got
        i, j = divmod(k, n2)
        return states[int(pick[i, j])] == ev.state
    return keep


@dataclass
class DefaultBatch:
    """The PWL runs of an unconditional arc that stands for conditional ones (its waveform at
    each grid point and edge is that of the conditional arc with the larger cell delay there,
    etwave.characterise.combine_default).  At each grid point its written waveforms are
    played one after the other, and the reference of each is the driver run of the
    conditional arc whose written waveform it carries at that point (those runs are the
    conditional arcs' own playback, so no driver run is added)."""
    label: str
    key: tuple
    corner: Corner
    edges: tuple
    jobs: list = field(default_factory=list)
    meta: list = field(default_factory=list)

    def rows(self, res: list[dict], plan_rows: list[dict]) -> list[dict]:
        if len(res) != len(self.jobs):
            raise PlaybackError(f"{len(res)} results for {len(self.jobs)} playback runs of {self.label}")
        refs = {(r["arc"], r["edge"], r["slew"], r["load"]): r["ref"] for r in plan_rows}
        out = []
        for k, (slew, load, zeros, source) in enumerate(self.meta):
            pw = res[k]
            tp = pw["time"]
            for n, edge in enumerate(self.edges):
                ref = refs.get((source[edge], edge, slew, load))
                if ref is None:
                    raise PlaybackError(f"{self.label} {edge}: no driver run of {source[edge]} at slew {slew} "
                                        f"load {load} to compare with")
                p_end = zeros[n + 1] if n + 1 < len(zeros) else tp[-1]
                p_c = _crossings(tp, pw["v(dq)"], pw["v(x2.db)"], self.corner.vdd, zeros[n], edge == "rise", p_end)
                out.append(dict(arc=self.label, key=self.key, edge=edge, slew=slew, load=load, ref=ref, pwl=p_c,
                                source=source[edge]))
        return out


def source_condition(default, conditional: list, edge: str, i: int, j: int) -> str:
    """The label of the conditional arc whose written waveform the unconditional arc carries
    at grid point (i, j): equal in every voltage point (both are written from the same
    numbers); the first such arc if several are equal.  PlaybackError if none is."""
    mine = np.asarray(default.ecsm[edge], dtype=float)[i, j]
    for c in conditional:
        if edge in c.ecsm and c.ecsm_fractions.get(edge) == default.ecsm_fractions.get(edge) \
                and np.array_equal(np.asarray(c.ecsm[edge], dtype=float)[i, j], mine):
            return c.arc.label
    raise PlaybackError(f"{default.arc.label} {edge}: its waveform at grid point ({i}, {j}) is none of its "
                        f"conditional arcs' ({', '.join(c.arc.label for c in conditional)})")


def default_jobs(default, conditional: list, receiver_netlist: Path, corner: Corner, written: dict,
                 rx_cap: dict[str, float]) -> DefaultBatch:
    """The PWL runs of an unconditional arc (an ArcResult read back, with waveforms) that
    stands for the conditional ones (read back too) at every grid point of its file; see
    DefaultBatch.  written: 'time_unit_s', 'cap_unit_f' and 'vdd' as for playback_jobs."""
    tu, cu, vdd = written["time_unit_s"], written["cap_unit_f"], written["vdd"]
    edges = tuple(e for e in ("rise", "fall") if e in default.ecsm)
    if not edges:
        raise PlaybackError(f"{default.arc.label}: no written waveform to play back")
    if not conditional:
        raise PlaybackError(f"{default.arc.label}: no conditional arc whose driver runs it could be compared with")
    batch = DefaultBatch(default.arc.label, default.arc.key, corner, edges)
    for i, slew in enumerate(default.index_1):
        for j, load in enumerate(default.index_2):
            source = {e: source_condition(default, conditional, e, i, j) for e in edges}
            pieces = [(waveform_at(default, e, slew, load + rx_cap[e] / cu) * tu, default.ecsm_fractions[e], e == "rise")
                      for e in edges]
            pts, zeros, tstop = pwl_sequence(pieces, vdd)
            batch.jobs.append(pwl_job(receiver_netlist, corner, pts, tstop, vdd,
                                      f"pwl {default.arc.label} slew={slew:g} load={load:g}"))
            batch.meta.append((slew, load, zeros, source))
    return batch

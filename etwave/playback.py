"""ECSM playback: a written Q waveform, played back as a PWL source into the D pin of an
sg13g2_dfrbp_1, against the same receiver driven by the transistor-level driver flop at
the same input slew and load.

Both runs use the same receiver (the kit's plain netlist, whose internal node Db is
named) with its CLK low and RESET_B high.  The driver run gives the reference; the PWL
run is built only from what the Liberty file says (its time unit, the ecsm_waveform
voltage fractions and times, and the nominal voltage of its operating conditions).
For Q rising and Q falling, crossing times from the edge's time zero (the CLK input
threshold crossing in the driver run, the waveform's time zero in the PWL run) are
compared: the D node at 10%, 50% and 90% of VDD and the receiver's Db node at 50%.

The driver run's Q carries the receiver's D pin as well as the capacitor `cl`; the ECSM
waveform was made with `cl` alone.  The difference is the receiver's input capacitance,
and it is part of what this gate measures.
"""
from __future__ import annotations

import hashlib
import re
from pathlib import Path
from string import Template

import numpy as np

from . import kit, measure
from .characterise import DECKS, clk_to_q_point, stimulus_text
from .corner import Corner
from .netlists import subckt_ports
from .ngspice import Deck, Point, simulate

RECEIVER = "sg13g2_dfrbp_1"
D_LEVELS = (0.1, 0.5, 0.9)
GAP = 2e-9    # seconds between the rise and the fall waveform in the PWL run


RX = "etwave_receiver"   # the receiver's subcircuit name inside the playback decks


def _deck(mode: str, cell: str, netlist: Path | None, kind: str, receiver_netlist: Path, corner: Corner,
          driver_text: str, name: str) -> Deck:
    """A playback deck.  The receiver's subcircuit is renamed RX so that it cannot clash with
    the driver's (both may be sg13g2_dfrbp_1 from different netlists)."""
    rtext = Path(receiver_netlist).read_text()
    rports = subckt_ports(rtext, RECEIVER)
    rtext = re.sub(rf"(?im)^(\.subckt\s+){re.escape(RECEIVER)}(\s)", rf"\g<1>{RX}\g<2>", rtext, count=1)
    pinmap = {"D": "DQ", "CLK": "RC", "RESET_B": "RR", "Q": "RQ", "Q_N": "RQN", "VDD": "VDD", "VSS": "VSS"}
    missing = [p for p in rports if p not in pinmap]
    if missing:
        raise ValueError(f"receiver ports {missing} are not known to the playback deck")
    text = Template((DECKS / "playback.sp").read_text()).substitute(
        receiver=RX, mode=mode, cell=cell, kind=kind,
        corner_lib=str(kit.corner_lib_file()), section=corner.mos_section,
        netlist=Path(netlist).read_text().strip() if netlist else "* (no driver netlist in this mode)",
        receiver_netlist=rtext.strip(),
        vdd=repr(corner.vdd), temp=repr(corner.temp), driver=driver_text,
        receiver_ports=" ".join(pinmap[p] for p in rports))
    param_line = next(line for line in text.splitlines() if line.startswith(".param vdd="))
    return Deck(name=name, text=text, param_line=param_line)


def driver_deck(cell: str, netlist: Path, kind: str, receiver_netlist: Path, corner: Corner) -> Deck:
    ports = subckt_ports(Path(netlist).read_text(), cell)
    node = {"Q": "DQ", "Q_N": "DQN"}
    drv = "\n".join([
        stimulus_text(),
        f"X1 {' '.join(node.get(p, p) for p in ports)} {cell}",
        "CL DQ 0 {cl}",
    ])
    return _deck("driver", cell, netlist, kind, receiver_netlist, corner, drv,
                 f"playback_driver_{cell}_{kind}_{corner.name}")


def pwl_points(times_s, fractions, vdd: float, rising: bool, t0: float) -> list[tuple[float, float]]:
    """PWL (time, volt) pairs of one ECSM waveform starting at time zero t0, extended
    linearly from its first two points to the start rail and from its last two to the end
    rail (the ECSM waveform itself stops at its first and last voltage point)."""
    t = np.asarray(times_s, dtype=float) + t0
    f = np.asarray(fractions, dtype=float)
    if len(t) < 2 or np.any(np.diff(t) <= 0):
        raise ValueError("an ECSM waveform needs at least two points at increasing times")
    start, end = (0.0, 1.0) if rising else (1.0, 0.0)
    slope0 = (f[1] - f[0]) / (t[1] - t[0])
    slope1 = (f[-1] - f[-2]) / (t[-1] - t[-2])
    t_start = t[0] - (f[0] - start) / slope0
    t_end = t[-1] + (end - f[-1]) / slope1
    pts = [(t_start, start * vdd)] + [(ti, fi * vdd) for ti, fi in zip(t, f)] + [(t_end, end * vdd)]
    return [(float(a), float(b)) for a, b in pts]


def pwl_deck(cell: str, netlist: Path, kind: str, receiver_netlist: Path, corner: Corner,
             rise_times_s, rise_fracs, fall_times_s, fall_fracs, vdd: float, t0: float = 1e-9):
    """The PWL-run deck, and the time zeros of its rise and fall waveforms and its stop time."""
    rise = pwl_points(rise_times_s, rise_fracs, vdd, True, t0)
    t0_fall = rise[-1][0] + GAP
    if t0_fall < t0 + GAP:
        t0_fall = t0 + GAP
    fall = pwl_points(fall_times_s, fall_fracs, vdd, False, t0_fall)
    pts = [(0.0, 0.0)] + rise + fall
    if rise[0][0] <= 0 or fall[0][0] <= rise[-1][0]:
        raise ValueError("the ECSM waveform starts before time zero of the PWL run")
    pwl = " ".join(f"{t!r} {v!r}" for t, v in pts)
    tstop = fall[-1][0] + GAP
    deck = _deck("pwl", cell, None, kind, receiver_netlist, corner, f"VP DQ 0 PWL({pwl})",
                 f"playback_pwl_{cell}_{kind}_{corner.name}_{hashlib.sha256(pwl.encode()).hexdigest()[:10]}")
    return deck, t0, t0_fall, tstop


def _crossings(t, d, db, vdd, t_zero, rising, before) -> dict[str, float]:
    out = {}
    for lv in D_LEVELS:
        out[f"D@{int(lv * 100)}%"] = measure.crossing_time(t, d, lv * vdd, rising, after=t_zero - 1e-9, before=before) - t_zero
    out["Db@50%"] = measure.crossing_time(t, db, 0.5 * vdd, not rising, after=t_zero - 1e-9, before=before) - t_zero
    return out


def run_playback(cell: str, netlist: Path, kind: str, receiver_netlist: Path, corner: Corner, header,
                 liberty_arc: dict, points_ij: list[tuple[int, int]], run_root: Path,
                 workers: int | None = None, stats=None) -> list[dict]:
    """For each table point (i, j): reference and playback crossing times (seconds) for
    Q rising and Q falling."""
    tu = liberty_arc["time_unit_s"]
    cu = liberty_arc["cap_unit_f"]
    vdd = liberty_arc["vdd"]
    jobs = []
    meta = []
    ddeck = driver_deck(cell, netlist, kind, receiver_netlist, corner)
    for (i, j) in points_ij:
        slew = liberty_arc["index_1"][i]
        load = liberty_arc["index_2"][j]
        # reference: the same stimulus as the characterisation at this point
        p = clk_to_q_point(slew, load, header, corner)
        ref_point = Point(label=f"driver slew={slew:g} load={load:g}", params=p.params, tran=p.tran,
                          tstop=p.tstop, vectors=("time", "v(clk)", "v(dq)", "v(x2.db)"))
        jobs.append((ddeck, ref_point))
        deck, t0r, t0f, tstop = pwl_deck(
            cell, netlist, kind, receiver_netlist, corner,
            np.asarray(liberty_arc["ecsm_rise"][i, j]) * tu, liberty_arc["ecsm_rise_fractions"],
            np.asarray(liberty_arc["ecsm_fall"][i, j]) * tu, liberty_arc["ecsm_fall_fractions"], vdd)
        tmax = max(min(tstop / 2000.0, 9.7e-12), 1.9e-12) if tstop < 1e-7 else tstop / 2000.0
        pw_point = Point(label=f"pwl slew={slew:g} load={load:g}", params=tuple(dict(ref_point.params).items()),
                         tran=f"tran 1p {tstop!r} 0 {tmax:.3g}", tstop=tstop,
                         vectors=("time", "v(dq)", "v(x2.db)"))
        jobs.append((deck, pw_point))
        meta.append((i, j, slew, load, dict(p.params), t0r, t0f, tstop))
    res = simulate(jobs, run_root, workers=workers, stats=stats)
    out = []
    for k, (i, j, slew, load, prm, t0r, t0f, tstop) in enumerate(meta):
        ref, pw = res[2 * k], res[2 * k + 1]
        vdd_c = corner.vdd
        clk_in = header.threshold_fractions(rise=True)[0]
        t = ref["time"]
        tc1 = measure.crossing_time(t, ref["v(clk)"], clk_in * vdd_c, True, after=prm["tc1"] - 1e-15,
                                    before=prm["tc1"] + prm["ramp"] + 1e-15)
        tc3 = measure.crossing_time(t, ref["v(clk)"], clk_in * vdd_c, True, after=prm["tc3"] - 1e-15,
                                    before=prm["tc3"] + prm["ramp"] + 1e-15)
        r_rise = _crossings(t, ref["v(dq)"], ref["v(x2.db)"], vdd_c, tc1, True, prm["tc3"])
        r_fall = _crossings(t, ref["v(dq)"], ref["v(x2.db)"], vdd_c, tc3, False, t[-1])
        tp = pw["time"]
        p_rise = _crossings(tp, pw["v(dq)"], pw["v(x2.db)"], vdd_c, t0r, True, t0f)
        p_fall = _crossings(tp, pw["v(dq)"], pw["v(x2.db)"], vdd_c, t0f, False, tp[-1])
        out.append(dict(i=i, j=j, slew=slew, load=load, ref_rise=r_rise, pwl_rise=p_rise,
                        ref_fall=r_fall, pwl_fall=p_fall))
    return out

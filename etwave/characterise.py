"""CLK->Q characterisation of a flip-flop over an input-slew x load grid.

For each grid point one transient gives the Q waveform for Q rising (first CLK rising
edge, D=1) and Q falling (second edge, D=0).  From each waveform:
- cell_rise / cell_fall: Q crossing the output threshold minus CLK crossing the input
  threshold (both from the shipped Liberty header);
- rise_transition / fall_transition: time between the slew thresholds,
  divided by slew_derate_from_library (a table transition times the derate is the
  threshold-to-threshold time);
- the ECSM voltage waveform: the times, from the CLK input-threshold crossing, at which Q
  crosses each voltage fraction of VDD in ECSM_RISE / ECSM_FALL.
All values are in the library's time and capacitance units.
"""
from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path
from string import Template

import numpy as np

from . import kit, measure
from .corner import Corner
from .ngspice import Deck, Point, simulate, RunStats
from .netlists import subckt_ports

DECKS = Path(__file__).resolve().parent / "decks"
# Voltage points of the ECSM waveforms, as fractions of VDD, in the order Q crosses them.
ECSM_RISE = (0.05, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 0.95)
ECSM_FALL = tuple(reversed(ECSM_RISE))
QUANTITIES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
# Maximum time step: a tenth of a rough estimate of the Q edge (20 ps + 4 ps per fF), between
# 1.9 ps and 9.7 ps.  Non-round numbers: a round maximum step has given 'Timestep too small'.
TMAX_MIN, TMAX_MAX = 1.9e-12, 9.7e-12
SETTLE_FRAC = 0.02   # Q must be within 2% of VDD of its rail before the next edge and at the end


@dataclass
class ArcTables:
    """CLK->Q tables of one cell, one netlist, one corner (library units)."""
    cell: str
    kind: str
    corner: str
    index_1: list[float]          # input slew (library time unit)
    index_2: list[float]          # output load (library capacitance unit)
    tables: dict[str, np.ndarray] = field(default_factory=dict)   # QUANTITIES -> (n1, n2)
    ecsm_rise: np.ndarray | None = None    # (n1, n2, len(ECSM_RISE)) times, library unit
    ecsm_fall: np.ndarray | None = None


def stimulus_text() -> str:
    """The CLK->Q stimulus sources (decks/clk_stimulus.sp), driven by the parameters of stimulus()."""
    return (DECKS / "clk_stimulus.sp").read_text().strip()


def clk_to_q_deck(cell: str, netlist: Path, corner: Corner, kind: str) -> Deck:
    text = Path(netlist).read_text()
    ports = subckt_ports(text, cell)
    tpl = Template((DECKS / "clk_to_q.sp").read_text())
    body = tpl.substitute(cell=cell, kind=kind, corner=corner.name,
                          corner_lib=str(kit.corner_lib_file()), section=corner.mos_section,
                          netlist=text.strip(), vdd=repr(corner.vdd),
                          temp=repr(corner.temp), ports=" ".join(ports), stimulus=stimulus_text())
    param_line = next(line for line in body.splitlines() if line.startswith(".param vdd="))
    return Deck(name=f"clk_to_q_{cell}_{kind}_{corner.name}", text=body, param_line=param_line)


def stimulus(slew: float, load: float, header, corner: Corner) -> tuple[dict[str, float], float]:
    """Parameter values (seconds, farads, volts) and stop time for one grid point.

    slew and load are in library units (time_unit, capacitive_load_unit)."""
    ramp = header.slew_to_ramp(slew, rise=True)
    cl = load * header.capacitive_load_unit
    settle = 1.0e-9 + cl * 3.0e4           # 1 ns + 30 ns per pF; measure_clk_to_q checks Q settled
    tc1 = 1.0e-9
    td = tc1 + ramp + 0.5e-9
    tc2 = max(tc1 + ramp + settle, td + 0.3e-9)
    tc3 = tc2 + ramp + 1.0e-9
    tstop = tc3 + ramp + settle
    p = dict(vdd=corner.vdd, ramp=ramp, cl=cl, tc1=tc1, td=td, tc2=tc2, tc3=tc3)
    return p, tstop


def clk_to_q_point(slew: float, load: float, header, corner: Corner) -> Point:
    p, tstop = stimulus(slew, load, header, corner)
    q_edge = 20e-12 + 4.0e3 * p["cl"]   # 4 ps per fF is 4e3 s/F
    tmax = min(max(q_edge / 10, TMAX_MIN), TMAX_MAX)
    return Point(label=f"slew={slew:g} load={load:g}",
                 params=tuple(p.items()),
                 tran=f"tran 1p {tstop!r} 0 {tmax:.3g}", tstop=tstop,
                 vectors=("time", "v(clk)", "v(q)"))


def measure_clk_to_q(res: dict[str, np.ndarray], point: Point, header, corner: Corner) -> dict:
    """cell_rise, rise_transition, cell_fall, fall_transition (library time unit) and the
    ECSM waveforms of Q of one point.  Raises MeasureError if Q did not settle."""
    p = dict(point.params)
    t, clk, q = res["time"], res["v(clk)"], res["v(q)"]
    vdd = corner.vdd
    tu = header.time_unit
    out: dict = {}
    for edge, (t_edge, rising) in {"rise": (p["tc1"], True), "fall": (p["tc3"], False)}.items():
        in_frac, out_frac, lo_frac, hi_frac = header.threshold_fractions(rise=rising)
        clk_in = header.threshold_fractions(rise=True)[0]  # the CLK edge is rising
        tclk = measure.crossing_time(t, clk, clk_in * vdd, True, after=t_edge - 1e-15,
                                     before=t_edge + p["ramp"] + 1e-15)
        start_level = 0.0 if rising else vdd
        i0 = int(np.searchsorted(t, t_edge)) - 1
        if not measure.settled(q[max(i0, 0)], start_level, vdd, SETTLE_FRAC):
            raise measure.MeasureError(f"{point.label}: Q is {q[max(i0, 0)]:.3f} V before the "
                                       f"{edge} edge, not settled at {start_level} V")
        end = p["tc3"] if rising else t[-1]
        iend = int(np.searchsorted(t, end)) - 1
        if not measure.settled(q[iend], vdd if rising else 0.0, vdd, SETTLE_FRAC):
            raise measure.MeasureError(f"{point.label}: Q is {q[iend]:.3f} V at the end of the "
                                       f"{edge} window, not settled")
        tq = measure.crossing_time(t, q, out_frac * vdd, rising, after=tclk, before=end)
        t_lo = measure.crossing_time(t, q, (lo_frac if rising else hi_frac) * vdd, rising, after=tclk, before=end)
        t_hi = measure.crossing_time(t, q, (hi_frac if rising else lo_frac) * vdd, rising, after=tclk, before=end)
        fr = ECSM_RISE if rising else ECSM_FALL
        wave = measure.crossing_times(t, q, [f * vdd for f in fr], rising, after=t_edge, before=end)
        out[f"cell_{edge}"] = (tq - tclk) / tu
        out[f"{edge}_transition"] = (t_hi - t_lo) / header.slew_derate_from_library / tu
        out[f"ecsm_{edge}"] = (wave - tclk) / tu
    return out


def characterise_clk_to_q(cell: str, netlist: Path, kind: str, corner: Corner, header,
                          index_1, index_2, run_root: Path, workers: int | None = None,
                          stats: RunStats | None = None, progress=None) -> ArcTables:
    deck = clk_to_q_deck(cell, netlist, corner, kind)
    grid = [(i, j) for i in range(len(index_1)) for j in range(len(index_2))]
    points = [clk_to_q_point(index_1[i], index_2[j], header, corner) for i, j in grid]
    results = simulate([(deck, p) for p in points], run_root, workers=workers, stats=stats,
                       progress=progress)
    n1, n2 = len(index_1), len(index_2)
    arc = ArcTables(cell=cell, kind=kind, corner=corner.name, index_1=list(index_1), index_2=list(index_2))
    for q in QUANTITIES:
        arc.tables[q] = np.full((n1, n2), np.nan)
    arc.ecsm_rise = np.full((n1, n2, len(ECSM_RISE)), np.nan)
    arc.ecsm_fall = np.full((n1, n2, len(ECSM_FALL)), np.nan)
    for (i, j), point, res in zip(grid, points, results):
        m = measure_clk_to_q(res, point, header, corner)
        for q in QUANTITIES:
            arc.tables[q][i, j] = m[q]
        arc.ecsm_rise[i, j] = m["ecsm_rise"]
        arc.ecsm_fall[i, j] = m["ecsm_fall"]
    return arc


def direct_clk_to_q(cell: str, netlist: Path, kind: str, corner: Corner, header, points_xy,
                    run_root: Path, workers: int | None = None, stats: RunStats | None = None,
                    progress=None) -> list[dict]:
    """Direct transistor-level values at arbitrary (slew, load) points (library units)."""
    deck = clk_to_q_deck(cell, netlist, corner, kind)
    points = [clk_to_q_point(s, c, header, corner) for s, c in points_xy]
    results = simulate([(deck, p) for p in points], run_root, workers=workers, stats=stats,
                       progress=progress)
    return [measure_clk_to_q(r, p, header, corner) for r, p in zip(results, points)]

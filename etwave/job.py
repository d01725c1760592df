"""The main job: characterise every delay arc of the cells (the flip-flops, the latches and
the clock gate) at one corner, from the kit's plain netlist and from the netlist extracted
from its layout, write one Liberty file per cell and netlist, and judge every gate.

    python -m etwave sample [--out DIR] [--cells a,b] [--kinds plain,extracted] [--workers N]

Writes DIR/<kind>/<cell>__<corner>.lib, DIR/results.json (every figure and verdict) and
DIR/report.md.  Exit status 0 only when every gate passed, 1 when a gate missed, 2 when the
job could not run (a missing tool, kit file or input).

What comes from where: the cells' logic (ff, latch or statetable group, pin functions,
timing keys) is read from the shipped Liberty of the corner and the arcs are derived from
it (etwave.derive);
the slew axis and the load axis of the tables are the shipped delay tables' index values,
the load axis refined by REFINE_LOADS; every table value is from our ngspice runs.
"""
from __future__ import annotations

import argparse
import json
import os
import subprocess
import sys
import time
import traceback
from dataclasses import asdict, dataclass, replace
from pathlib import Path

import numpy as np

from . import characterise as ch
from . import conjob, derive, gates, kit, libwrite, logic, measure, netlists, pincap, playback, stalatch, stapaths, staconstraint, tools
from .arcs import DELAY_TYPES, EDGE_TABLES, ArcResult, PinCap
from .corner import Corner, get as get_corner
from .gates import Figure, GateResult
from .liberty import parse_file, read_header
from .ngspice import RunStats, SimulationError, simulate
from .logic import literal, output_inverted
from .stimulus import PlanError, plans_for_cell

FLOPS = ("sg13g2_dfrbp_1", "sg13g2_dfrbpq_2", "sg13g2_sdfrbpq_1", "sg13g2_sdfbbp_1")
LEVEL_CELLS = ("sg13g2_dlhq_1", "sg13g2_dllrq_1", "sg13g2_slgcp_1")   # two latches, a clock gate
CELLS = FLOPS + LEVEL_CELLS
DEFAULT_CORNER = "typ_1p20V_25C"
# The load axis is the kit's (per cell: sg13g2_dfrbpq_2's goes to 0.6 pF, the others' to
# 0.3 pF) with its first interval [a, b] split in three geometrically: a*r and a*r*r with
# r = (b/a)**(1/3) (rounded to 0.1 fF).  Measured reason (report "Issue 5 figures", section "How the figures were reached"): on the kit's 7x7
# grid the transition tables miss the unseen-point limit in the first load interval
# (sg13g2_dfrbp_1 Q_N fall_transition: 2.04 of the allowance, plain netlist); with one point
# at a third of it, sg13g2_sdfbbp_1 SET_B->Q_N fall_transition still missed (1.007 at slew
# 1.95 ns, load 2.8 fF); a sweep of 11 loads in the first interval at 5 slews gave 0.41 of
# the allowance for two points at about 3 and 8.5 fF.
REFINE_SPLIT = 3
# One unseen point in every cell of the grid: positions drawn once with this fixed seed,
# uniformly inside each cell between UNSEEN_MARGIN and 1 - UNSEEN_MARGIN of its width.
UNSEEN_SEED = 20261217
UNSEEN_MARGIN = 0.15
# Pin capacitance: the charge into the pin up to the library's input threshold, over the swing
# to it (etwave.pincap, window 'threshold').  Measured reason: the charge over the whole ramp
# and its settling, over VDD, fails the inverter check on every flop (2.2 to 2.5 of the
# allowance: the pins take most of their charge late in the ramp), this one passes it.
PINCAP_WINDOW = "threshold"
PLAIN_SCOPES = ("full", "kit")
# Cells whose model misses a limit of the etwave specification at this corner, listed by
# name with the figure that misses (the unmet list holds each with its measured error).  Each is
# characterised and judged again in every run ("listed misses" gate: the gate fails once the
# cell no longer misses, so that the list cannot go stale); while it misses it is left out
# of the written library of that netlist kind (etwave specification, section "CI must run
# this check on every landing": "A cell, arc or corner whose model misses is left out of the
# written library ... and stands on the list by name with its measured error until it
# passes").  Its tables are still judged against direct ngspice (unseen points) and by the
# sense gate.  A cell not listed here that misses fails its gate as always.
# None is listed now.  The four cells listed before (sg13g2_dlhq_1, sg13g2_dllrq_1,
# sg13g2_sdfbbp_1 and sg13g2_sdfrbpq_1, extracted netlist, kit median against 10%) missed
# while the extracted netlist was simulated with the model's layout allowance on; with
# pre_layout=0 (etwave.layout.PRE_LAYOUT) each is within 2.5% to 5.0% of the kit's tables
# (the issue 22/23 report).
LISTED_MISSES: dict[tuple[str, str], str] = {}
# The OpenSTA paths check holds each scan flop in one condition (its case analysis): the
# two scan flops in different ones, so that both conditional clock arcs are judged once.
STA_CONDITION = {"sg13g2_sdfrbpq_1": "!SCE", "sg13g2_sdfbbp_1": "SCE"}


class JobError(RuntimeError):
    """The job cannot run: a missing or inconsistent input."""


def log(msg: str) -> None:
    print(f"[etwave {time.strftime('%H:%M:%S')}] {msg}", file=sys.stderr, flush=True)


# ---------------------------------------------------------------- inputs from the shipped library
def check_corner(corner: Corner, header) -> None:
    oc = header.conditions()
    if abs(oc.voltage - corner.vdd) > 1e-9 or abs(oc.temperature - corner.temp) > 1e-9:
        raise JobError(f"corner {corner.name} ({corner.vdd} V, {corner.temp} C) does not match the "
                       f"shipped header ({oc.voltage} V, {oc.temperature} C)")


def shipped_timing(shipped, cell: str) -> dict[tuple, object]:
    """The shipped cell's delay timing groups by key (pin, related_pin, timing_type, when)."""
    out = {}
    for pin in shipped.cell(cell).find("pin"):
        for t in pin.find("timing"):
            tt = t.get("timing_type")
            ttype = "combinational" if tt is None else tt.text    # Liberty's default timing_type
            if ttype not in DELAY_TYPES:
                continue
            w = t.get("when")
            key = (pin.name, t.get("related_pin").text, ttype, w.text if w else None)
            if key in out:
                raise JobError(f"shipped {cell}: two timing groups {key}")
            out[key] = t
    return out


def kit_axes(shipped, cell: str) -> tuple[list[float], list[float]]:
    """The index values of the shipped delay tables of a cell (every one must use the same)."""
    axes = None
    for key, t in shipped_timing(shipped, cell).items():
        for q in ch.QUANTITIES:
            for g in t.find(q):
                i1, i2, _ = libwrite.read_table(g)
                if axes is None:
                    axes = (i1, i2)
                elif (i1, i2) != axes:
                    raise JobError(f"shipped {cell} {key} {q}: other axes than its first table's")
    if axes is None:
        raise JobError(f"shipped {cell}: no delay table to take the axes from")
    return axes


def our_grid(kit_i1, kit_i2) -> tuple[list[float], list[float]]:
    """The kit's axes with the first load interval split geometrically in REFINE_SPLIT."""
    if len(kit_i1) < 2 or len(kit_i2) < 2:
        raise JobError(f"an axis of the kit's grid has fewer than two points: {kit_i1}, {kit_i2}")
    a, b = kit_i2[0], kit_i2[1]
    if not 0 < a < b:
        raise JobError(f"the kit's first load interval {kit_i2[:2]} is not positive and increasing")
    for name, ax in (("slew", kit_i1), ("load", kit_i2)):
        if any(y <= x for x, y in zip(ax, ax[1:])):
            raise JobError(f"the kit's {name} axis {list(ax)} is not strictly increasing")
    r = (b / a) ** (1.0 / REFINE_SPLIT)
    extra = [round(a * r ** k, 4) for k in range(1, REFINE_SPLIT)]
    if not all(a < x < b for x in extra) or len(set(extra)) != len(extra):
        raise JobError(f"the refining loads {extra} are not distinct points inside the first load "
                       f"interval {kit_i2[:2]}")
    return list(kit_i1), sorted(set(kit_i2) | set(extra))


def unseen_points(index_1, index_2, seed: int = UNSEEN_SEED) -> list[tuple[float, float]]:
    """One off-grid (slew, load) point in every cell of the grid, row-major by cell."""
    rng = np.random.default_rng(seed)
    pts = []
    for i in range(len(index_1) - 1):
        for j in range(len(index_2) - 1):
            u, v = rng.uniform(UNSEEN_MARGIN, 1 - UNSEEN_MARGIN, 2)
            pts.append((round(float(index_1[i] + u * (index_1[i + 1] - index_1[i])), 6),
                        round(float(index_2[j] + v * (index_2[j + 1] - index_2[j])), 6)))
    return pts


def pin_states(lg) -> dict[str, pincap.PinState]:
    """The state in which every input pin's capacitance is measured, from the cell's logic:
    the clock at its idle level, clear and preset inactive, every other input at 0, the
    stored state 0 (set at the start by asserting the clear; a flop without a clear is
    refused)."""
    ff = lg.ff
    if ff is None and logic.is_level_sensitive(lg):
        return level_pin_states(lg)
    if ff is None:
        raise JobError(f"{lg.name}: no ff, latch or statetable group; no pin states")
    clk, active = literal(ff.clocked_on, f"{lg.name} clocked_on")
    levels = {p: 0 for p in lg.inputs}
    levels[clk] = 1 - active
    asyncs = {}
    for what, e in (("clear", ff.clear), ("preset", ff.preset)):
        if e is not None:
            p, lv = literal(e, f"{lg.name} {what}")
            levels[p] = 1 - lv
            asyncs[what] = (p, lv)
    if "clear" not in asyncs:
        raise JobError(f"{lg.name}: no clear to set the state for the pin-capacitance runs")
    init = dict(levels)
    cp, clv = asyncs["clear"]
    init[cp] = clv
    outs = tuple(lg.outputs)
    desc = ", ".join(f"{p}={v}" for p, v in sorted(levels.items())) + f", state {ff.iq}=0 (set by {cp}={clv})"
    return {p: pincap.PinState(init=init, levels=levels, description=desc, outputs=outs) for p in lg.inputs}


def level_pin_states(lg) -> dict[str, pincap.PinState]:
    """Pin states of a latch or statetable cell, from its logic: the input that opens the
    state (a latch's enable, a clock gate's clock) at the level where the state holds,
    clear and preset inactive, every other input at 0, the stored state 0.  The start
    levels (init) differ from these in the fewest pins such that they decide the state
    as 0 and moving those pins to their levels, in any order, keeps it 0."""
    from itertools import combinations, permutations
    asyncs = derive.level_asyncs(lg)
    ens = [e for e in derive.enables(lg, asyncs) if e[0] not in asyncs]
    if len(ens) != 1:
        raise JobError(f"{lg.name}: {len(ens)} inputs open the state; pin states need one")
    en, open_level = ens[0]
    levels = {p: 0 for p in lg.inputs}
    levels[en] = 1 - open_level
    for p, kind in asyncs.items():
        _, lv = literal(getattr(lg.latch, kind), f"{lg.name} {kind}")
        levels[p] = 1 - lv
    zero = logic.state_space(lg)[0]
    init = None
    for k in range(len(lg.inputs) + 1):
        for pins in combinations(lg.inputs, k):
            cand = {**levels, **{p: 1 - levels[p] for p in pins}}
            ends = [logic.stable_state(lg, cand, s) for s in logic.state_space(lg)]
            if any(e != zero for e in ends):
                continue
            ok = True
            for order in permutations(pins):
                st, cur = dict(zero), dict(cand)
                for p in order:
                    cur[p] = levels[p]
                    st = logic.stable_state(lg, cur, st)
                ok = ok and st == zero
            if ok:
                init = cand
                break
        if init is not None:
            break
    if init is None:
        raise JobError(f"{lg.name}: no start levels set the state to 0 for the pin-capacitance runs")
    desc = (", ".join(f"{p}={v}" for p, v in sorted(levels.items())) + ", state "
            + ", ".join(f"{n}={v}" for n, v in zero.items()) + " (set by "
            + ", ".join(f"{p}={init[p]}" for p in sorted(init) if init[p] != levels[p]) + ")")
    return {p: pincap.PinState(init=init, levels=levels, description=desc, outputs=tuple(lg.outputs))
            for p in lg.inputs}


def flop_spec(lg, arcs) -> stapaths.FlopSpec:
    """The OpenSTA-paths check's description of a flop, from its logic and one sensitisation
    of its clock arc: STA_CONDITION[cell] if named there, else the first (unconditional, or
    the first conditional arc by its when string)."""
    ff = lg.ff
    if ff is None or ff.clear is None:
        raise JobError(f"{lg.name}: the OpenSTA paths check needs a flip-flop with a clear")
    clk, active = literal(ff.clocked_on, f"{lg.name} clocked_on")
    cp, clv = literal(ff.clear, f"{lg.name} clear")
    pp = pl = None
    if ff.preset is not None:
        pp, pl = literal(ff.preset, f"{lg.name} preset")
    clocks = sorted((a for a in arcs if a.timing_type in ("rising_edge", "falling_edge") and not a.default_of),
                    key=lambda a: (a.when is not None, a.when or ""))
    if not clocks:
        raise JobError(f"{lg.name}: no clock arc for the OpenSTA paths check")
    want = STA_CONDITION.get(lg.name)
    c = next((a for a in clocks if a.when == want), None) if want else clocks[0]
    if c is None:
        raise JobError(f"{lg.name}: no clock arc with when {want!r} for the OpenSTA paths check")
    side = tuple((p, v) for p, v in c.side_inputs if p not in (clk, cp, pp, c.data_pin))
    outs = [(o, output_inverted(lg, o)) for o in lg.outputs]
    # the states of the logic in which the clear and the preset arcs happen (Arc.states): the
    # written tables hold the worst over them, so the check's ngspice takes the worst too
    o0 = lg.outputs[0]

    def states(pin):
        if pin is None:
            return None
        a = next((a for a in arcs if a.is_delay and a.pin == o0 and a.related_pin == pin), None)
        if a is None:
            raise JobError(f"{lg.name}: no arc {pin}->{o0} for the OpenSTA paths check")
        return [tuple(sorted(st.items())) for st in a.states_of(a.out_edges[0])]
    cst, pst = states(cp), states(pp)
    if pst is not None and len(pst) != len(cst):
        raise JobError(f"{lg.name}: {len(cst)} states of the clear and {len(pst)} of the preset")
    async_states = tuple((cs, pst[k] if pst is not None else None) for k, cs in enumerate(cst))
    return stapaths.FlopSpec(cell=lg.name, clock=clk, clock_edge="rise" if active else "fall",
                             data=c.data_pin, clear=cp, clear_level=clv, preset=pp, preset_level=pl,
                             side=side, outputs=tuple(outs), async_states=async_states)


def git_commit() -> str:
    try:
        top = Path(__file__).resolve().parent.parent
        out = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True,
                             cwd=top, timeout=30)
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], capture_output=True,
                               text=True, cwd=top, timeout=30)
        if out.returncode != 0:
            return "unknown (not a git checkout)"
        return out.stdout.strip() + (" with uncommitted changes" if dirty.stdout.strip() else "")
    except (OSError, subprocess.SubprocessError):
        return "unknown"


# ---------------------------------------------------------------- gates
def _qlabel(r_or_arc, q: str) -> str:
    arc = getattr(r_or_arc, "arc", r_or_arc)
    return f"{arc.label} {q}"


def gate_kit_median(kind: str, written: dict[str, libwrite.CellLiberty], shipped, kit_grids: dict,
                    not_judged: list[str], plain: dict[str, libwrite.CellLiberty] | None = None) -> GateResult:
    """Median |relative error| of every table of every written arc against the shipped
    table of the same key, on the kit's grid points (a subset of ours).

    Every table is judged at the kind's limit (10% extracted, 25% plain; no wider bound).  With
    `plain` (the plain netlist's cells of the same run), the figure's detail also gives, as
    information only, the plain table's median against the kit and the median shift of this
    table against the plain one over the kit's grid."""
    g = GateResult(f"kit median ({kind})")
    for cell, cl in written.items():
        try:
            _kit_median_cell(g, kind, cell, cl, shipped, kit_grids, not_judged, plain)
        except GARBLED as e:
            g.problems.append(f"{cell}: garbled or missing input: {type(e).__name__}: {e}")
    return g


# input that a gate cannot read (a short table, a missing key, a word for a number): a problem
# of the gate (could not run), never a crash and never a verdict
GARBLED = (IndexError, KeyError, TypeError, ValueError)


def _kit_median_cell(g: GateResult, kind, cell, cl, shipped, kit_grids, not_judged, plain) -> None:
    ref = shipped_timing(shipped, cell)
    kit_i1, kit_i2 = kit_grids[cell]
    try:
        ii = [cl.index_1.index(x) for x in kit_i1]
        jj = [cl.index_2.index(x) for x in kit_i2]
    except ValueError:
        g.problems.append(f"{cell}: the kit's grid points are not all on our grid")
        return
    for key, r in cl.arcs.items():
        if key not in ref:
            not_judged.append(f"{kind} {r.arc.label}: no shipped timing group of this key, so no kit median")
            continue
        for q, table in r.tables.items():
            found = ref[key].find(q)
            if len(found) != 1:
                g.problems.append(f"{r.arc.label}: the shipped group has {len(found)} {q} tables")
                continue
            i1, i2, kv = libwrite.read_table(found[0])
            if (i1, i2) != (list(kit_i1), list(kit_i2)):
                g.problems.append(f"{r.arc.label} {q}: the shipped table has other axes")
                continue
            ours = np.asarray(table)[np.ix_(ii, jj)]
            why = _plain_shift(kind, cell, key, q, ours, kv, plain, kit_i1, kit_i2)
            ok, med, limit = gates.judge_kit_median(ours, kv, kind)
            e = gates.signed_rel(ours, kv)
            g.figures.append(Figure(g.name, f"{kind} {_qlabel(r, q)}", med, limit, ok,
                                    f"signed relative error from {e.min():+.3f} to {e.max():+.3f}{why}"))


def gate_listed_misses(kind: str, tables: dict, shipped, kit_grids: dict, results: dict,
                       plain=None) -> tuple[GateResult, list[str]]:
    """The cells of LISTED_MISSES (their tables, not written): each is judged by the kit
    median as any cell (its figures go to results["listed_misses"]); the gate's figure per
    cell passes while the cell still misses as listed (value: its worst median over its
    limit, more than 1), and fails once every table of the cell is within its limit, so that
    a listed cell that passes is written again and taken off the list.  Returns the gate and
    the cells to leave out of the written library (those that still miss)."""
    g = GateResult(f"listed misses ({kind})")
    km = gate_kit_median(kind, tables, shipped, kit_grids, results["not_judged"], plain=plain)
    g.problems += km.problems
    results["listed_misses"] += [asdict(f) for f in km.figures]
    out = []
    for cell in tables:
        if LISTED_MISSES.get((kind, cell)) != "kit median":
            g.problems.append(f"{cell}: not listed as a kit-median miss for the {kind} netlist")
            continue
        mine = [f for f in km.figures if f.subject.startswith(f"{kind} {cell} ")]
        if not mine:
            g.problems.append(f"{cell}: no kit-median figure to judge the listed miss by")
            continue
        ratio = max(f.value / f.limit for f in mine)
        misses = [f for f in mine if not f.ok]
        still = bool(misses)
        detail = ("; ".join(f"{f.subject[len(kind) + len(cell) + 2:]} {f.value:.2%} (limit {f.limit:.0%})"
                            for f in misses) if still else
                  "every kit-median figure is within its limit now: write the cell again and take it "
                  "off LISTED_MISSES and UNMET.md")
        g.figures.append(Figure(g.name, f"{kind} {cell} still misses as listed, left out of the written library",
                                ratio, 1.0, still, detail))
        if still:
            out.append(cell)
    return g, out


def _plain_shift(kind, cell, key, q, ours, kv, plain, kit_i1, kit_i2) -> str:
    """Information for the figure's detail (never a limit): the plain netlist's median against
    the kit and this table's median shift against the plain one, where the run has both."""
    if kind == "plain" or plain is None or cell not in plain or key not in plain[cell].arcs:
        return ""
    pc = plain[cell]
    pt = np.asarray(pc.arcs[key].tables[q])[np.ix_([pc.index_1.index(x) for x in kit_i1],
                                                   [pc.index_2.index(x) for x in kit_i2])]
    return (f"; plain netlist against the kit {gates.median_rel_error(pt, kv):.2%}, this netlist against "
            f"plain {float(np.median(ours / pt - 1.0)):+.2%}")


def gate_unseen(kind: str, written: dict[str, libwrite.CellLiberty], direct: dict[tuple, list[dict]],
                points_of: dict[str, list]) -> GateResult:
    """Every table of every written arc, looked up at the unseen points as OpenSTA does,
    against direct ngspice at those points (direct[(cell, key)] is one {quantity: value}
    dict per point, library time unit)."""
    g = GateResult(f"unseen points ({kind})")
    for cell, cl in written.items():
        try:
            _unseen_cell(g, kind, cell, cl, direct, points_of)
        except GARBLED as e:
            g.problems.append(f"{cell}: garbled or missing input: {type(e).__name__}: {e}")
    return g


def _unseen_cell(g: GateResult, kind, cell, cl, direct, points_of) -> None:
    tu = cl.time_unit_s
    points = points_of.get(cell) or []
    if not points:
        g.problems.append(f"{cell}: no unseen point")
        return
    for key, r in cl.arcs.items():
        d = direct.get((cell, key))
        if d is None or len(d) != len(points):
            g.problems.append(f"{r.arc.label}: {0 if d is None else len(d)} direct values for "
                              f"{len(points)} unseen points")
            continue
        for q, table in r.tables.items():
            model = [measure.table_lookup(cl.index_1, cl.index_2, table, s, c) * tu for s, c in points]
            try:
                ref = [row[q] * tu for row in d]
            except KeyError:
                g.problems.append(f"{r.arc.label}: no direct {q}")
                continue
            ok, k, ratio = gates.judge_unseen(model, ref)
            s, c = points[k]
            g.figures.append(Figure(g.name, f"{kind} {_qlabel(r, q)}", ratio, 1.0, ok,
                                    f"worst at slew {s} load {c}: table {model[k]*1e12:.2f} ps, "
                                    f"ngspice {ref[k]*1e12:.2f} ps ({(model[k]-ref[k])*1e12:+.2f} ps, "
                                    f"{(model[k]-ref[k])/ref[k]*100:+.2f}%)"))


def observed_sense(pairs) -> str:
    """timing_sense from the (related edge, output edge) pairs that a simulation showed: the
    output moves with the related pin (positive_unate), against it (negative_unate), or both."""
    pairs = set(pairs)
    if not pairs or not pairs <= {(r, o) for r in ("rise", "fall") for o in ("rise", "fall")}:
        raise ValueError(f"no usable observed edges: {sorted(pairs)}")
    same = {p for p in pairs if p[0] == p[1]}
    if same == pairs:
        return "positive_unate"
    if not same:
        return "negative_unate"
    return "non_unate"


def observed_type(pairs) -> str:
    """timing_type from what a simulation showed: each related edge moving the output one
    way, the two edges opposite ways, is combinational; one related edge that moved the
    output both ways is an edge-triggered arc (rising_edge or falling_edge); a related pin
    that drove the output one way only is clear (to low) or preset (to high)."""
    pairs = set(pairs)
    if not pairs or not pairs <= {(r, o) for r in ("rise", "fall") for o in ("rise", "fall")}:
        raise ValueError(f"no usable observed edges: {sorted(pairs, key=str)}")
    rel = {r for r, _ in pairs}
    outs = {o for _, o in pairs}
    if rel == {"rise", "fall"} and len(pairs) == 2 and outs == {"rise", "fall"}:
        return "combinational"      # each related edge moves the output one way
    if outs == {"rise", "fall"}:
        if len(rel) != 1:
            raise ValueError(f"the output moved both ways on both related edges: {sorted(pairs)}")
        return "rising_edge" if rel == {"rise"} else "falling_edge"
    if outs == {"fall"}:
        return "clear"
    if outs == {"rise"}:
        return "preset"
    raise ValueError(f"no observed output edge: {sorted(pairs)}")


def gate_sense(kind: str, written: dict, observed: dict) -> GateResult:
    """Each written timing_sense and timing_type against the edges of the simulation that
    measured the arc, at every grid point: observed[(cell, key)] is one set of (related edge,
    output edge) pairs per point (a single set is taken as one point).  The arc passes only
    if every point shows the written sense and type."""
    g = GateResult(f"sense ({kind})")
    for cell, cl in written.items():
        for key, r in cl.arcs.items():
            per_point = observed.get((cell, key))
            if isinstance(per_point, (set, frozenset)):
                per_point = [per_point]
            if not per_point or not all(per_point):
                g.problems.append(f"{r.arc.label}: no simulated edge to check its sense against")
                continue
            try:
                seen = [(observed_type(p), observed_sense(p)) for p in per_point]
            except ValueError as e:
                g.problems.append(f"{r.arc.label}: {e}")
                continue
            want = (r.arc.timing_type, r.arc.timing_sense)
            bad = [k for k, ts in enumerate(seen) if ts != want]
            ok = not bad
            shown = seen[bad[0]] if bad else seen[0]
            where = (f"at {len(bad)} of {len(seen)} points, e.g. point {bad[0]} with edges "
                     f"{sorted(per_point[bad[0]])}" if bad else f"at all {len(seen)} points, edges "
                     f"{sorted(set().union(*per_point))}")
            g.figures.append(Figure(g.name, f"{kind} {r.arc.label}", 0.0 if ok else 1.0, 0.0, ok,
                                    f"written {want[0]}/{want[1]}, simulated {shown[0]}/{shown[1]} {where}"))
    return g


def gate_playback(kind: str, rows: list[dict], written: dict | None = None) -> GateResult:
    """Per arc and edge, the worst crossing over every played grid point against the
    driver run.  With `written` (the cells read back), every waveform a file holds must have
    been played at every grid point: one left out is a problem."""
    g = GateResult(f"ECSM playback ({kind})")
    groups: dict[tuple, list[dict]] = {}
    for r in rows:
        groups.setdefault((r["arc"], r["edge"]), []).append(r)
    if not groups:
        g.problems.append("no waveform was played back")
    for cell, cl in (written or {}).items():
        npts = len(cl.index_1) * len(cl.index_2)
        for key, res in cl.arcs.items():
            for edge in res.ecsm:
                n = len(groups.get((res.arc.label, edge), []))
                if n != npts:
                    g.problems.append(f"{res.arc.label} {edge}: {n} of the {npts} written waveforms played back")
    for (label, edge), rs in sorted(groups.items()):
        try:
            model = [r["pwl"][n] for r in rs for n in playback.NAMES]
            ref = [r["ref"][n] for r in rs for n in playback.NAMES]
        except KeyError as e:
            g.problems.append(f"{label} {edge}: crossing {e} missing")
            continue
        where = [(r["slew"], r["load"], n) for r in rs for n in playback.NAMES]
        ok, k, ratio = gates.judge_unseen(model, ref)
        s, c, n = where[k]
        g.figures.append(Figure(g.name, f"{kind} {label} {edge} waveform", ratio, 1.0, ok,
                                f"{len(rs)} points; worst {n} at slew {s} load {c}: playback "
                                f"{model[k]*1e12:.2f} ps, driver {ref[k]*1e12:.2f} ps "
                                f"({(model[k]-ref[k])*1e12:+.2f} ps)"))
    return g


def gate_pincap(kind: str, rows_by_cell: dict[str, list]) -> GateResult:
    g = GateResult(f"pin capacitance ({kind})")
    if not rows_by_cell:
        g.problems.append("no cell's inverter check to judge")
    for cell, rows in rows_by_cell.items():
        if not rows:
            g.problems.append(f"{cell}: no inverter-check row")
            continue
        by_pin: dict[str, list] = {}
        for r in rows:
            by_pin.setdefault(r.pin, []).append(r)
        for pin, rs in sorted(by_pin.items()):
            ok, k, ratio = pincap.judge_inverter_check(rs)
            w = rs[k]
            g.figures.append(Figure(g.name, f"{kind} {cell} {pin} inverter check", ratio, 1.0, ok,
                                    f"worst: inverter output {w.edge}, capacitor {w.cap:.5g} pF"))
    return g


def gate_sta_read(kind: str, libs: dict[str, Path], workdir: Path) -> GateResult:
    g = GateResult(f"OpenSTA read ({kind})")
    if not libs:
        g.problems.append("no Liberty file to read")
    for cell, lib in libs.items():
        try:
            v = tools.sta_read_check([lib], workdir=workdir / cell)
        except tools.ToolMissingError:
            raise
        except tools.ToolError as e:
            g.problems.append(f"{cell}: {e}")
            continue
        g.figures.append(Figure(g.name, f"{kind} {cell} read with no warning or error", 0.0 if v.ok else 1.0,
                                0.0, v.ok, "; ".join(v.problems[:5])))
    return g


def latch_roles(lg) -> str | None:
    """'enable' for a latch with an active-high enable and no clear or preset; 'enable_n
    clear_n' for one with an active-low enable and an active-low clear only; None otherwise
    (the two kinds the Yosys latch design of tools.latch_design_v needs)."""
    la = lg.latch
    if la is None or la.preset is not None:
        return None
    _, en = literal(la.enable, f"{lg.name} enable")
    if la.clear is None:
        return "enable" if en == 1 else None
    _, cl = literal(la.clear, f"{lg.name} clear")
    return "enable_n clear_n" if (en, cl) == (0, 0) else None


def latch_paths(kind, cells, wcells, libs, nets, corner, header, workdir, workers, stats, gate_list,
                not_judged) -> None:
    """The OpenSTA latch path check (etwave.stalatch: clock gate -> flop -> latches) when the
    clock gate, the flop and at least one latch of it have a file in this run (wcells: the
    written ones and the check copies of left-out cells, libs their files); the latches it
    drives are those.  A run holding only some of its cells is said in not_judged."""
    ours = [c for c in stalatch.CELLS if c in cells]
    if not ours:
        return
    lat = [c for c in stalatch.LATCHES if c in wcells]
    absent = [c for c in stalatch.CELLS if c not in cells]
    if absent or not lat:
        not_judged.append(f"{kind} OpenSTA latch paths: not run, the cells {', '.join(absent)} are not in this "
                          f"run" if absent else f"{kind} OpenSTA latch paths: not run, no latch is written")
        return
    for c in stalatch.CELLS:
        if c not in wcells:
            not_judged.append(f"{kind} OpenSTA latch paths: {c} is left out of the written library "
                              f"(listed miss), so its paths are not timed")
    if not all(c in wcells for c in (stalatch.CLOCK_GATE, stalatch.FLOP)):
        return
    gate_list.append(gate_or_problem(f"OpenSTA latch paths ({kind})", lambda: stalatch.gate(
        stalatch.check([libs[c] for c in wcells], nets, kind, corner, header, workdir,
                       workers=workers, stats=stats, latches=lat), kind)))


def gate_or_problem(name: str, make) -> GateResult:
    """make() (a GateResult); a tool or measurement error that keeps the check from deciding
    becomes the problem of a gate of that name (a missing tool is raised: the job cannot run)."""
    try:
        return make()
    except tools.ToolMissingError:
        raise
    except (tools.ToolError, measure.MeasureError) as e:
        g = GateResult(name)
        g.problems.append(str(e))
        return g


LATCH_OF_ROLE = {"enable": "q0", "enable_n clear_n": "q1"}   # tools.latch_design_v's latches


def latch_design(info, cells, wcells, kind: str, not_judged: list) -> tuple[dict[str, int], tuple[str, ...]]:
    """(cell -> count, latches of tools.latch_design_v) for the Yosys latch mapping: each
    latch of the design whose kind (latch_roles) a written cell has, that cell once.  A
    latch kind whose only cell of the run was left out (LISTED_MISSES) is said in
    not_judged."""
    expect, qs = {}, []
    for c in cells:
        r = latch_roles(info[c]["logic"])
        if r is None:
            continue
        if c in wcells:
            expect[c] = 1
            qs.append(LATCH_OF_ROLE[r])
        else:
            not_judged.append(f"{kind} Yosys latch mapping: the design's {LATCH_OF_ROLE[r]} latch "
                              f"({r.replace('_n', ' active-low').replace(' clear', ', clear')}) is "
                              f"not mapped, its cell {c} is left out of the written library (listed miss)")
    if len(set(qs)) != len(qs):
        return {}, ()
    return expect, tuple(sorted(qs))


def gate_yosys(kind: str, libs: dict[str, Path], workdir: Path, mappable=None,
               latches: tuple[dict[str, int], tuple[str, ...]] | None = None) -> GateResult:
    """Each file imports one cell (a statetable cell with -lib: Yosys cannot build its
    logic; the import check then reads the statetable with etwave.logic, and says so); a
    design of three active-low asynchronous-reset flops maps through dfflibmap to the
    written cells (all files together), and to each cell of `mappable` (the flops whose
    next_state is one pin) alone; with `latches` ((cell -> count), the design's latches),
    a design of those latches (a positive-enable latch, a negative-enable latch with an
    active-low clear, or both) maps to those cells, given every written file.  The scan flops (a mux next_state) and the
    clock gate (a statetable) are checked by import count only: dfflibmap maps neither."""
    g = GateResult(f"Yosys ({kind})")
    try:
        for cell, lib in libs.items():
            v = tools.yosys_import_check(lib, cell, workdir=workdir / cell)
            g.figures.append(Figure(g.name, f"{kind} {cell} imports one cell", 0.0 if v.ok else 1.0, 0.0, v.ok,
                                    "; ".join(v.problems[:5]) or v.detail))
        if latches and latches[0]:
            expect, qs = latches
            lv = tools.yosys_latch_map_check(list(libs.values()), expect=expect, latches=qs,
                                             workdir=workdir / "map_latches")
            g.figures.append(Figure(g.name, f"{kind} latches {', '.join(qs)} map through dfflibmap to "
                                    f"{', '.join(sorted(expect))}", 0.0 if lv.ok else 1.0, 0.0, lv.ok,
                                    "; ".join(lv.problems[:5]) or f"mapped {lv.mapped_cells}"))
        v = tools.yosys_map_check(list(libs.values()), workdir=workdir / "map")
        for cell in mappable or ():
            one = tools.yosys_map_check([libs[cell]], expect={cell: 3}, workdir=workdir / f"map_{cell}")
            g.figures.append(Figure(g.name, f"{kind} async-reset flops map to {cell} alone", 0.0 if one.ok else 1.0,
                                    0.0, one.ok, "; ".join(one.problems[:5]) or f"mapped {one.mapped_cells}"))
    except tools.ToolMissingError:
        raise
    except (tools.ToolError, ValueError) as e:
        g.problems.append(str(e))
        return g
    g.figures.append(Figure(g.name, f"{kind} async-reset flops map through dfflibmap", 0.0 if v.ok else 1.0,
                            0.0, v.ok, "; ".join(v.problems[:5]) or f"mapped {v.mapped_cells}"))
    return g


def gate_lvs(cell: str, result, same: bool, why: list[str]) -> list[Figure]:
    name = "LVS (extracted)"
    return [Figure(name, f"{cell} layout against the kit's CDL", 0.0 if result.ok else 1.0, 0.0, result.ok,
                   "; ".join(result.reasons[:5])),
            Figure(name, f"{cell} simulated netlist's devices equal the LVS'd netlist's", 0.0 if same else 1.0,
                   0.0, same, "; ".join(why[:5]))]


# ---------------------------------------------------------------- the job
def _values_by_key(plans, vals) -> dict[tuple, list[dict]]:
    """run_plans' values as {(cell, arc key): [{quantity: value, 'edges': (rel, out)}, per point]};
    an arc measured in several states (Arc.states) gets at each point the largest delay and
    the largest transition over them, as its table does (characterise.worst_over_states)."""
    out: dict[tuple, list[dict]] = {}
    for plan, rows in zip(plans, vals):
        for ev_i, ev in enumerate(plan.events):
            lst = out.setdefault((plan.cell, ev.arc.key), [{} for _ in rows])
            for k, row in enumerate(rows):
                v = row[ev_i]
                cq, tq = EDGE_TABLES[ev.out_edge]
                if not (np.isfinite(v.cell) and np.isfinite(v.transition)):
                    # a state without a value must not drop out of the worst: it is an error
                    raise ValueError(f"{ev.arc.label} {ev.out_edge} in state {dict(ev.state)}: no finite "
                                     f"value at point {k}")
                lst[k][cq] = max(lst[k].get(cq, -np.inf), v.cell)
                lst[k][tq] = max(lst[k].get(tq, -np.inf), v.transition)
                lst[k].setdefault("edges", set()).add((v.observed_related, v.observed_out))
    return out


def characterise_kind(kind, cells, info, nets, corner, header, run_root, workers, stats, grids, unseen):
    """Tables of every arc of every cell on its grid (grids[cell]), and direct values at its
    unseen points (unseen[cell]), in one parallel run."""
    plans, jobs, ngrid = [], [], []
    for cell in cells:
        i1, i2 = grids[cell]
        grid_pts = [(a, b) for a in i1 for b in i2]
        for p in info[cell]["plans"]:
            plans.append(p)
            jobs.append((p, nets[cell], grid_pts + unseen[cell]))
            ngrid.append(len(grid_pts))
    vals = ch.run_plans(jobs, kind, corner, header, run_root, workers=workers, stats=stats)
    grid_vals = [rows[:n] for rows, n in zip(vals, ngrid)]
    unseen_vals = [rows[n:] for rows, n in zip(vals, ngrid)]
    results: dict[str, list[ArcResult]] = {}
    observed: dict[tuple, set] = {}
    for cell in cells:
        idx = [k for k, p in enumerate(plans) if p.cell == cell]
        cp = [plans[k] for k in idx]
        found = ch.tables_from_events(info[cell]["arcs"], cp, [grid_vals[k] for k in idx], *grids[cell])
        for a in info[cell]["arcs"]:
            if a.is_delay and a.default_of:
                conds = [found[(a.pin, a.related_pin, a.timing_type, w)] for w in a.default_of]
                found[a.key] = ch.combine_default(a, conds)
        results[cell] = [found[a.key] for a in info[cell]["arcs"] if a.is_delay]
        for key, lst in _values_by_key(cp, [grid_vals[k] for k in idx]).items():
            observed[key] = [d["edges"] for d in lst]          # one set of edge pairs per point
    direct = _values_by_key(plans, unseen_vals) if any(unseen[c] for c in cells) else {}
    for cell in cells:
        for a in info[cell]["arcs"]:
            if a.is_delay and a.default_of:
                if direct:
                    conds = [direct[(cell, (a.pin, a.related_pin, a.timing_type, w))] for w in a.default_of]
                    direct[(cell, a.key)] = [ch.default_values(a, list(pt)) for pt in zip(*conds)]
                conds = [observed[(cell, (a.pin, a.related_pin, a.timing_type, w))] for w in a.default_of]
                observed[(cell, a.key)] = [set().union(*pts) for pts in zip(*conds)]
    return results, direct, observed


def playback_kind(kind, cells, info, nets, written, rx_net, rx_cap, corner, header, run_root, workers, stats,
                  *, results):
    """Every written waveform at every grid point, both edges, every ECSM arc: one parallel run.
    results[cell]: the characterised ArcResults, which say from which state each point's
    waveform of an arc measured in several states comes (playback.state_keep)."""
    batches = []
    for cell in cells:
        cl = written[cell]
        wr = dict(cl.arcs)
        wr.update(time_unit_s=cl.time_unit_s, cap_unit_f=cl.cap_unit_f, vdd=cl.vdd)
        pts = [(a, b) for a in cl.index_1 for b in cl.index_2]
        keep = playback.state_keep(results[cell], len(cl.index_2))
        for plan in info[cell]["plans"]:
            if not any(e.arc.key in cl.arcs and e.out_edge in cl.arcs[e.arc.key].ecsm for e in plan.events):
                continue
            batches.append(playback.playback_jobs(plan, nets[cell], kind, rx_net, corner, header, wr, rx_cap, pts,
                                                  keep=keep))
    # an unconditional arc that stands for conditional ones in the same file (the scan flops'
    # CLK->Q): its own PWL runs, compared with its conditional arcs' driver runs
    defaults = []
    for cell in cells:
        cl = written[cell]
        wr = dict(time_unit_s=cl.time_unit_s, cap_unit_f=cl.cap_unit_f, vdd=cl.vdd)
        for key, r in cl.arcs.items():
            conds = [c for k, c in cl.arcs.items() if k[:3] == key[:3] and k[3] is not None]
            if key[3] is None and r.ecsm and conds:
                defaults.append(playback.default_jobs(r, conds, rx_net, corner, wr, rx_cap))
    jobs = [j for b in batches + defaults for j in b.jobs]
    res = simulate(jobs, run_root, workers=workers, stats=stats)
    rows, k = [], 0
    for b in batches:
        rows += b.rows(res[k:k + len(b.jobs)])
        k += len(b.jobs)
    plan_rows = list(rows)
    for b in defaults:
        rows += b.rows(res[k:k + len(b.jobs)], plan_rows)
        k += len(b.jobs)
    return rows


@dataclass
class Tables:
    """A cell's tables that are not written to a file (the plain netlist in the 'kit' scope),
    with the attributes of libwrite.CellLiberty that the kit-median and sense gates read."""
    index_1: list[float]
    index_2: list[float]
    arcs: dict
    time_unit_s: float


def inputs(corner_name: str, cells, seed: int = UNSEEN_SEED):
    """(corner, shipped library, header, info per cell): the corner, the shipped Liberty of
    its kit corner and its header, and per cell its logic, arcs, stimulus plans, pin states,
    grids and unseen points (drawn with seed)."""
    try:
        corner = get_corner(corner_name)
    except KeyError as e:
        raise JobError(e.args[0]) from None
    log(f"reading the shipped Liberty of {corner.kit_lib}")
    shipped = parse_file(kit.liberty(corner.kit_lib))
    header = read_header(shipped)
    check_corner(corner, header)
    info = {}
    for cell in cells:
        lg = logic.cell_logic(shipped, cell)
        arcs = derive.derive(lg)
        kit_grid = kit_axes(shipped, cell)
        grid = our_grid(*kit_grid)
        info[cell] = dict(logic=lg, arcs=arcs, plans=plans_for_cell(lg, arcs), states=pin_states(lg),
                          spec=flop_spec(lg, arcs) if lg.ff is not None else None,
                          kit_grid=kit_grid, grid=grid, unseen=unseen_points(*grid, seed=seed))
    return corner, shipped, header, info


def netlist_of(kind: str, cell: str, where: Path) -> Path:
    """The transistor netlist of a cell: the kit's plain netlist, or the one extracted from its layout."""
    return netlists.extracted(cell, where) if kind == "extracted" else netlists.plain(cell, where)


def run(out: Path, cells=CELLS, corner_name: str = DEFAULT_CORNER, kinds=("plain", "extracted"),
        workers: int | None = None, command: str = "etwave.job.run()", plain_scope: str = "full",
        constraints: str = "none") -> dict:
    """plain_scope 'full': the plain netlist gets every gate, like the extracted one; 'kit':
    its tables on the kit's grid only, judged by the kit median and the sense gate (the
    sample CI runs; README, section "CI and its sample").  constraints: the scope of the
    constraint arcs (etwave.conjob.SCOPES: all, sample, none), characterised on every
    netlist kind whose tables are written (not on the plain netlist in the 'kit' scope)."""
    if plain_scope not in PLAIN_SCOPES:
        raise JobError(f"plain scope {plain_scope!r}: known {', '.join(PLAIN_SCOPES)}")
    if constraints not in conjob.SCOPES:
        raise JobError(f"constraint scope {constraints!r}: known {', '.join(conjob.SCOPES)}")
    t_start = time.perf_counter()
    from .checktools import problems as missing_tools
    missing = missing_tools(load_library=False)
    if missing:
        raise tools.ToolMissingError("missing: " + "; ".join(missing))
    out = Path(out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    # no file of an earlier run may be taken for this run's
    for stale in [out / "results.json", out / "report.md", *out.glob("*/*.lib")]:
        stale.unlink(missing_ok=True)
    corner, shipped, header, info = inputs(corner_name, cells)
    stats = RunStats()
    results: dict = {"cells": list(cells), "corner": corner.name, "commit": git_commit(), "command": command,
                     "kinds": list(kinds), "plain_scope": plain_scope,
                     "grids": {c: {"index_1": info[c]["grid"][0], "index_2": info[c]["grid"][1],
                                   "kit_index_1": info[c]["kit_grid"][0], "kit_index_2": info[c]["kit_grid"][1]}
                               for c in cells},
                     "unseen_points": {c: info[c]["unseen"] for c in cells}, "unseen_seed": UNSEEN_SEED,
                     "constraint_scope": constraints, "constraints": {}, "constraints_left_out": {},
                     "gates": [], "not_judged": [],
                     "listed_misses": [], "left_out": {}, "check_copies": {},
                     "files": {}, "pincaps": {}, "parasitics": {}}
    gate_list: list[GateResult] = []
    parts: dict[str, dict] = {}          # simulation spent per part of the run (results["run"]["parts"])
    current: list = [None, None]

    def part(name: str | None, msg: str | None = None) -> None:
        """Close the running part (its points, cached points, worker CPU and wall seconds) and
        open the next one, logging msg."""
        now = (stats.points, stats.cached, stats.cpu_seconds, time.perf_counter())
        if current[0] is not None:
            d = parts.setdefault(current[0], dict(points=0, cached=0, cpu_seconds=0.0, wall_seconds=0.0))
            for k, a, b in zip(("points", "cached", "cpu_seconds", "wall_seconds"), current[1], now):
                d[k] += b - a
        current[:] = [name, now]
        if msg:
            log(msg)

    part("receiver pin capacitance")
    rx_net = netlists.plain(playback.RECEIVER, out / "receiver")
    rx_lg = logic.cell_logic(shipped, playback.RECEIVER)
    rx_caps = pincap.measure_pin_caps(playback.RECEIVER, rx_net, "plain", corner, header,
                                      {"D": pin_states(rx_lg)["D"]}, out / "receiver" / "runs",
                                      workers=workers, stats=stats, window=PINCAP_WINDOW)
    rx_cap = {"rise": rx_caps["D"].rise * header.capacitive_load_unit,
              "fall": rx_caps["D"].fall * header.capacitive_load_unit}
    results["receiver_d_cap_pF"] = {"rise": rx_caps["D"].rise, "fall": rx_caps["D"].fall}
    written_by_kind: dict[str, dict] = {}
    for kind in sorted(kinds, key=lambda k: k != "plain"):     # plain first: its shift is reported
        kdir = out / kind
        part(f"{kind} netlists and LVS", f"{kind}: preparing the netlists of {len(cells)} cells")
        nets = {}
        lvs_g = GateResult("LVS (extracted)")
        for cell in cells:
            nets[cell] = netlist_of(kind, cell, kdir / "netlist" / cell)
            if kind == "extracted":
                from . import layout
                lvs_net = layout.extract(cell, kdir / "netlist" / cell / "lvs", style="lvs").netlist
                lvs = layout.lvs(lvs_net, kit.cdl_netlist(), cell, kdir / "netlist" / cell / "lvs")
                same, why = layout.same_devices(nets[cell], lvs_net, cell)
                lvs_g.figures += gate_lvs(cell, lvs, same, why)
                ps = layout.parasitic_summary(nets[cell])
                results["parasitics"][cell] = (f"{ps.count} non-zero capacitors (and {ps.zero_count} written "
                                               f"as 0), {ps.total_fF:.2f} fF in all")
        if kind == "extracted":
            gate_list.append(lvs_g)
        kit_only = kind == "plain" and plain_scope == "kit"
        grids = {c: info[c]["kit_grid"] if kit_only else info[c]["grid"] for c in cells}
        unseen = {c: [] if kit_only else info[c]["unseen"] for c in cells}
        npts = sum(len(info[c]["plans"]) * (len(grids[c][0]) * len(grids[c][1]) + len(unseen[c])) for c in cells)
        part(f"{kind} delay arcs", f"{kind}: characterising {sum(len(info[c]['plans']) for c in cells)} stimulus "
             f"plans, {npts} transients ({'the kit grid only' if kit_only else 'grid and unseen points'})")
        res, direct, observed = characterise_kind(kind, cells, info, nets, corner, header, kdir / "runs",
                                                  workers, stats, grids, unseen)
        left: dict[str, Tables] = {}
        if not kit_only and any((kind, c) in LISTED_MISSES for c in cells):
            mem = {c: Tables(list(grids[c][0]), list(grids[c][1]), {r.arc.key: r for r in res[c]},
                             header.time_unit) for c in cells if (kind, c) in LISTED_MISSES}
            lm, out_cells = gate_listed_misses(kind, mem, shipped, {c: info[c]["kit_grid"] for c in mem},
                                               results, plain=written_by_kind.get("plain"))
            gate_list.append(lm)
            left = {c: mem[c] for c in out_cells}
            results["left_out"][kind] = sorted(left)
        wcells = [c for c in cells if c not in left]
        if kit_only:
            # the CI sample's plain netlist: its tables on the kit's grid, judged by the kit
            # median and the sense gate only, and not written (README, "CI and its sample")
            tables = {c: Tables(list(grids[c][0]), list(grids[c][1]), {r.arc.key: r for r in res[c]},
                                header.time_unit) for c in cells}
            gate_list.append(gate_kit_median(kind, tables, shipped, {c: info[c]["kit_grid"] for c in cells},
                                             results["not_judged"]))
            gate_list.append(gate_sense(kind, tables, observed))
            written_by_kind[kind] = tables
            continue
        ctables, cleft = [], []
        if constraints != "none":
            part(f"{kind} constraint tables", f"{kind}: constraint arcs ({constraints})")
            ctables, cgates, cleft = conjob.characterise_kind(kind, cells, info, nets, corner, header, shipped,
                                                              kdir / "runs", workers, stats, constraints, results)
            gate_list += cgates
            results["constraints_left_out"][kind] = [conjob.label(k) for k in cleft]
        part(f"{kind} pin capacitances", f"{kind}: pin capacitances")
        caps: dict[str, dict[str, PinCap]] = {}
        inv_rows = {}
        for cell in cells:             # a left-out cell too: its check copy below needs them
            caps[cell] = pincap.measure_pin_caps(cell, nets[cell], kind, corner, header, info[cell]["states"],
                                                 kdir / "runs", workers=workers, stats=stats,
                                                 window=PINCAP_WINDOW)
            inv_rows[cell] = pincap.inverter_check(cell, nets[cell], kind, corner, header, caps[cell],
                                                   info[cell]["states"], kdir / "runs", workers=workers,
                                                   stats=stats)
            shipped_c = pincap.shipped_caps(shipped, cell)
            rel = pincap.relative_errors(caps[cell], shipped_c)
            results["pincaps"].setdefault(kind, {})[cell] = {
                p: {"rise": c.rise, "fall": c.fall, "capacitance": c.capacitance, "state": c.state,
                    "rise_range": c.rise_range, "fall_range": c.fall_range,
                    "shipped": list(shipped_c[p]), "rel_error": rel[p]} for p, c in caps[cell].items()}
        gate_list.append(gate_pincap(kind, inv_rows))
        part(f"{kind} writing and judging", f"{kind}: writing {len(wcells)} Liberty files" +
             (f" ({', '.join(left)} left out: listed misses)" if left else ""))
        libs, written = {}, {}
        for cell in wcells:
            mine = [t for t in ctables if t.spec.arc.cell == cell and conjob.table_key(t) not in cleft]
            lib = libwrite.write_cell_liberty(shipped, corner, cell, res[cell], caps[cell],
                                              kdir / f"{cell}__{corner.name}.lib", constraints=mine)
            libs[cell] = lib
            written[cell] = libwrite.read_cell(lib, cell)
            results["files"].setdefault(kind, {})[cell] = {"path": str(lib.relative_to(out)),
                                                           "bytes": lib.stat().st_size}
        # A left-out cell (a listed miss) is not in the written library, but the OpenSTA checks
        # of OpenSTA's reading of its tables against ngspice do not depend on the kit: they read
        # a check copy of its file in the run folder (results["check_copies"], the report).
        check_libs = {}
        for cell in sorted(left):
            check_libs[cell] = libwrite.write_cell_liberty(
                shipped, corner, cell, res[cell], caps[cell], kdir / "check_libs" / f"{cell}__{corner.name}.lib",
                constraints=[t for t in ctables if t.spec.arc.cell == cell])
            results["check_copies"].setdefault(kind, []).append(cell)
        timed = {**libs, **check_libs}
        tcells = [c for c in cells if c in timed]
        gate_list.append(gate_kit_median(kind, written, shipped, {c: info[c]["kit_grid"] for c in wcells},
                                         results["not_judged"], plain=written_by_kind.get("plain")))
        written_by_kind[kind] = written
        # the left-out cells' tables are judged against ngspice too, as their check copies hold them
        copies = {c: libwrite.read_cell(f, c) for c, f in check_libs.items()}
        gate_list.append(gate_unseen(kind, {**written, **copies}, direct, {c: info[c]["unseen"] for c in cells}))
        gate_list.append(gate_sense(kind, {**written, **copies}, observed))
        if ctables:
            part(f"{kind} constraint unseen pairs", f"{kind}: constraint tables at unseen slew pairs")
            coarse = conjob.kit_axes(shipped, ctables[0].spec.arc.cell)[0]
            gate_list += conjob.unseen_kind(kind, ctables, {**written, **copies}, nets, corner, header, kdir / "runs",
                                            workers, stats, results, coarse=coarse, left=cleft)
            part(f"{kind} OpenSTA constraint checks", f"{kind}: OpenSTA constraint checks")
            gate_list.append(constraint_checks(kind, ctables, tcells, timed, info, nets, shipped, corner, header,
                                               kdir, workers, stats, results["not_judged"]))
        part(f"{kind} ECSM playback", f"{kind}: ECSM playback of every written waveform")
        rows = playback_kind(kind, wcells, info, nets, written, rx_net, rx_cap, corner, header,
                             kdir / "runs", workers, stats, results=res)
        gate_list.append(gate_playback(kind, rows, written))
        part(f"{kind} OpenSTA and Yosys", f"{kind}: OpenSTA and Yosys (paths against ngspice)")
        gate_list.append(gate_sta_read(kind, libs, kdir / "sta_read"))
        def flop_paths():
            specs = [info[c]["spec"] for c in tcells if info[c]["spec"] is not None]
            if not specs:
                raise tools.ToolError("no flip-flop among the cells for the OpenSTA paths check")
            chk = stapaths.check([timed[c] for c in tcells if info[c]["spec"] is not None], nets, kind, corner,
                                 header, specs, kdir / "sta_paths", workers=workers, stats=stats)
            return stapaths.gate(chk.comparison, kind)
        gate_list.append(gate_or_problem(f"OpenSTA paths ({kind})", flop_paths))
        latch_paths(kind, cells, tcells, timed, nets, corner, header, kdir / "sta_latch", workers, stats,
                    gate_list, results["not_judged"])
        latches = latch_design(info, cells, wcells, kind, results["not_judged"])
        gate_list.append(gate_yosys(kind, libs, kdir / "yosys",
                                    mappable=[c for c in wcells if info[c]["logic"].ff is not None
                                              and len(info[c]["logic"].ff.next_state.variables()) == 1],
                                    latches=latches))
    part(None)
    results["gates"] = [dict(name=g.name, ok=g.ok, problems=g.problems,
                             figures=[asdict(f) for f in g.figures]) for g in gate_list]
    results["ok"] = all(g.ok for g in gate_list)
    results["could_not_run"] = [f"{g.name}: {p}" for g in gate_list for p in g.problems]
    results["verdict"] = verdict(gate_list)
    results["run"] = dict(points=stats.points, cached=stats.cached, workers=stats.workers, retries=stats.retries,
                          cpu_seconds=stats.cpu_seconds, solve_seconds=stats.solve_seconds,
                          wall_seconds=time.perf_counter() - t_start, parts=parts)
    (out / "results.json").write_text(json.dumps(results, indent=1, default=_json))
    from .report import write_report
    write_report(results, out / "report.md")
    log(f"done: {results['verdict']}; {out / 'report.md'}")
    return results


def constraint_checks(kind, ctables, wcells, libs, info, nets, shipped, corner, header, kdir, workers, stats,
                      not_judged) -> GateResult:
    """OpenSTA's setup, hold and pulse-width checks against ngspice (etwave.staconstraint) on
    every characterised table it covers, of the cells with a file in this run (wcells, libs:
    the written ones and the check copies of cells left out of the written library).  A table left out
    of the written library (a listed miss) is checked from a check copy of its cell's file
    that holds it (in the run folder, not the written library): the check is of OpenSTA's
    reading of our table against ngspice, which does not depend on the kit."""
    keys, copies = [], {}
    for t in ctables:
        key = conjob.table_key(t)
        cell = key[0]
        if cell not in wcells:
            not_judged.append(f"{kind} {conjob.label(key)}: its cell is left out of the written library, so "
                              f"no OpenSTA constraint check")
            continue
        if not staconstraint.covered(info[cell]["logic"], key):
            not_judged.append(f"{kind} {conjob.label(key)}: the OpenSTA constraint check does not cover "
                              f"this timing_type (recovery, removal, non_seq and asynchronous pulses)")
            continue
        keys.append(key)
    if not keys:
        return GateResult(staconstraint.gate_name(kind), problems=["no characterised table that the OpenSTA "
                                                                    "constraint check covers"])
    paths = []
    for cell in sorted({k[0] for k in keys}):
        lib_cl = libwrite.read_cell(libs[cell], cell)
        have = {(p, r, tt, q) for (p, r, tt), tabs in lib_cl.constraints.items() for q in tabs}
        mine = [t for t in ctables if t.spec.arc.cell == cell]
        if all(conjob.table_key(t)[1:] in have for t in mine):
            paths.append(libs[cell])
            continue
        # the check copy: the cell's written content with every characterised table of the cell
        copies[cell] = kdir / "sta_constraint" / "check_libs" / libs[cell].name
        copies[cell].parent.mkdir(parents=True, exist_ok=True)
        libwrite.write_cell_liberty(shipped, corner, cell, list(lib_cl.arcs.values()), lib_cl.pincaps,
                                    copies[cell], constraints=mine)
        paths.append(copies[cell])
    g = staconstraint.check(kind, keys, paths, nets, corner, header, kdir / "sta_constraint", workers, stats)
    for i, f in enumerate(g.figures):
        cell = next((c for c in copies if c in f.subject), None)
        if cell is not None:
            g.figures[i] = replace(f, detail=f"{f.detail} (read from the check copy of {cell}'s file, which "
                                             f"holds its tables left out of the written library)")
    return g


def verdict(gate_list: list[GateResult]) -> str:
    """Three outcomes: 'could not run: ...' when any gate could not decide (a probe or a check
    that did not run, a missing report section..., or nothing judged at all), else 'a gate missed: ...', else 'every
    gate passed'.  A gate that could not run is never counted as a pass or as a miss."""
    cnr = [g.name for g in gate_list if g.problems or not g.figures]     # nothing judged: undecided
    if cnr:
        return f"could not run: {', '.join(cnr)}"
    missed = [g.name for g in gate_list if not g.ok]
    return f"a gate missed: {', '.join(missed)}" if missed else "every gate passed"


def exit_status(results: dict) -> int:
    """0 every gate passed, 1 a gate missed, 2 could not run."""
    v = results.get("verdict", "")
    if v.startswith("could not run"):
        return 2
    return 0 if results.get("ok") and v == "every gate passed" else 1


def _json(o):
    if isinstance(o, (set, tuple)):
        return list(o)
    if isinstance(o, np.generic):
        return o.item()
    raise TypeError(f"not JSON: {type(o)}")


# Errors that mean the job could not run (exit status 2), as against a gate that missed (1).
COULD_NOT_RUN = (kit.KitError, tools.ToolError, JobError, conjob.ConJobError, measure.MeasureError, SimulationError,
                 libwrite.LibWriteError, playback.PlaybackError, PlanError, logic.LogicError, ValueError)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m etwave")
    sub = ap.add_subparsers(dest="cmd", required=True)
    s = sub.add_parser("sample", help="characterise the default sample and judge every gate")
    s.add_argument("--out", default="out/sample")
    s.add_argument("--cells", default=",".join(CELLS))
    s.add_argument("--corner", default=DEFAULT_CORNER)
    s.add_argument("--kinds", default="plain,extracted")
    s.add_argument("--workers", type=int, default=None)
    s.add_argument("--plain", default="full", choices=PLAIN_SCOPES,
                   help="full: every gate on the plain netlist too; kit: its kit median and sense only")
    s.add_argument("--constraints", default="sample", choices=conjob.SCOPES,
                   help="constraint arcs: all, CI's sample (etwave.conjob.SAMPLE: one table per "
                        "timing_type), or none")
    a = ap.parse_args(argv)
    if a.cmd != "sample":
        return 2
    cmd = "python -m etwave " + " ".join(sys.argv[1:] if argv is None else argv)
    out = Path(a.out)
    cells = tuple(c for c in a.cells.split(",") if c)
    unknown = [c for c in cells if c not in CELLS]
    if unknown or not cells:
        return could_not_run(out, cmd, f"cells {unknown or '(none)'} are not among the cells etwave "
                                       f"characterises: {', '.join(CELLS)}")
    kinds = tuple(k for k in a.kinds.split(",") if k)
    bad = [k for k in kinds if k not in netlists.KINDS]
    if bad or not kinds:
        return could_not_run(out, cmd, f"netlist kinds {bad or '(none)'}: known {', '.join(netlists.KINDS)}")
    try:
        res = run(out, cells, a.corner, kinds, a.workers, cmd, plain_scope=a.plain, constraints=a.constraints)
    except COULD_NOT_RUN as e:
        return could_not_run(out, cmd, f"{type(e).__name__}: {e}")
    except OSError as e:             # a full disk, a read-only folder, a missing file: never a gate miss
        return could_not_run(out, cmd, f"{type(e).__name__}: {e}")
    except Exception as e:           # noqa: BLE001  a crash is could-not-run too (exit 2), with its traceback
        traceback.print_exc()
        return could_not_run(out, cmd, f"{type(e).__name__}: {e} (a crash: the traceback is above)")
    return exit_status(res)


def could_not_run(out: Path, cmd: str, cause: str) -> int:
    """Say why the job could not run, on stderr and in out/results.json (verdict "could not
    run: <cause>"), and give exit status 2.  Where even that file cannot be written (a full
    disk), stderr says so too; the status is 2 all the same."""
    print(f"etwave: could not run: {cause}", file=sys.stderr)
    try:
        out.mkdir(parents=True, exist_ok=True)
        tmp = out / f".results.json.{os.getpid()}.tmp"
        tmp.write_text(json.dumps({"ok": False, "verdict": f"could not run: {cause}", "command": cmd,
                                   "commit": git_commit(), "gates": []}, indent=1))
        os.replace(tmp, out / "results.json")
    except OSError as e:
        print(f"etwave: and results.json could not be written in {out}: {e}", file=sys.stderr)
    return 2

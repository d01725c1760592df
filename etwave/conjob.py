"""The constraint arcs in the main job: which tables are characterised, and their gates.

Scopes (`python -m etwave sample --constraints SCOPE`):
  all     every constraint table the cells' logic derives (etwave.constraint.probe_specs);
  sample  the fixed sample CI runs, SAMPLE below: one table of every timing_type the seven
          cells derive;
  none    no constraint arc.

Grid: the kit's constraint axis of the cell (the shipped CONSTRAINT and mpw templates' index_1
and index_2, which must be equal for every constraint table of a cell), with REFINE_SLEWS
added, on both axes.

Gates, per netlist kind:
  constraint kit median     median |relative error| of each table against the shipped table of
                            the same key and edge, limit the kind's (10% extracted, 25% plain);
                            the figure's detail gives the number of shipped points within
                            NEAR_ZERO_NS of zero and the median without them (the limit is
                            not changed, etwave specification, section "CI must run this check
                            on every landing");
  constraint unseen pairs   at unseen slew pairs (one in every cell of the kit's grid and one
                            more in every interval of each refined axis, positions drawn with a
                            fixed seed; one slew in every interval for a pulse width): a
                            probe at the written value + the allowance (5% or 2 ps, whichever is
                            larger) must pass the push-out criterion in every side state of the
                            table (etwave.constraint.state_specs) and one at the written value
                            - the allowance must fail it in at least one state (the worst); see
                            side_ratio and side_of_states for the figure;
  constraint listed misses  the tables of LISTED_MISSES (left out of the written library), as the
                            cells' listed misses in etwave.job.
"""
from __future__ import annotations

from dataclasses import asdict, dataclass, field
from pathlib import Path

import numpy as np

from . import constraint as con
from . import gates, libwrite, measure
from .gates import Figure, GateResult

SCOPES = ("all", "sample", "none")
# CI's sample (`--constraints sample`): (cell, constrained pin, related pin, timing_type, table).
# One table of every timing_type the seven cells derive, on the cheapest cell that has it
# (etwave specification, CI paragraph: a fixed sample; the constraints issue: one per
# timing_type when the full set does not fit), so every form of the criterion (push-out
# launched by the second and by the first transition, the glitch form, a pulse) and the
# OpenSTA constraint check of a flop and of a latch (sg13g2_dlhq_1; a cell left out of the
# written library is timed from its check copy) are judged in every run.  `make constraints`
# runs every table.
SAMPLE = (
    ("sg13g2_dfrbp_1", "D", "CLK", "setup_rising", "rise_constraint"),
    ("sg13g2_dfrbp_1", "D", "CLK", "hold_rising", "fall_constraint"),
    ("sg13g2_dfrbp_1", "CLK", "CLK", "min_pulse_width", "rise_constraint"),
    ("sg13g2_dlhq_1", "D", "GATE", "setup_falling", "fall_constraint"),
    ("sg13g2_dlhq_1", "D", "GATE", "hold_falling", "rise_constraint"),
    ("sg13g2_dllrq_1", "RESET_B", "GATE_N", "recovery_rising", "rise_constraint"),
    ("sg13g2_dllrq_1", "RESET_B", "GATE_N", "removal_rising", "rise_constraint"),
    ("sg13g2_sdfbbp_1", "SET_B", "RESET_B", "non_seq_setup_rising", "rise_constraint"),
    ("sg13g2_sdfbbp_1", "SET_B", "RESET_B", "non_seq_hold_rising", "rise_constraint"),
)
NEAR_ZERO_NS = 0.010
# The constraint axes: the kit's four slews with REFINE_SLEWS added (ns): 0.0966, 0.174 and
# 0.3294 are slews of the kit's own delay axis, 0.85 and 1.8 lie near the geometric middles
# of the kit's last two intervals.  Measured reason (report "Issue 7 figures", section "Grid"):
# on the kit's 4x4 grid the unseen-pair gate missed on ten of eleven sampled tables (extracted,
# side ratios up to 22); on a 10-point axis (these and 0.0576) three plain tables were searched,
# and their interpolation from the 4-point axis was 7 to 11 allowances off at the held-out
# points, from these 9 points 0.5 to 0.8, and the unseen-pair gate passed at 27 pairs per
# table (every probe at +a passed, every one at -a failed).
REFINE_SLEWS = (0.0966, 0.174, 0.3294, 0.85, 1.8)
# A pulse width's axis: the constraint axis and every PULSE_STEP_NS from the kit's first slew up
# to PULSE_DENSE_TO_NS.  Measured reason (report "Issue 7 figures", section "Grid"): a pulse
# width is the larger of what the cell needs and the pulse's own edges (its floor, which grows
# with the slew), a kink that linear interpolation on the 9-point axis overshot (sg13g2_dfrbp_1
# CLK high pulse, extracted: the probe at the written value minus the allowance passed at slew
# 0.042 ns, side ratio 1.79).
PULSE_STEP_NS = 0.01
PULSE_DENSE_TO_NS = 0.25
UNSEEN_SEED = 20261218
UNSEEN_MARGIN = 0.15
# Tables whose model misses a limit, listed by name with the gate and the figure that misses
# (the unmet list holds each with its measured error): (kind, cell, pin, related_pin, timing_type,
# table) -> "<gate> <figure>", the gate one of LISTED_GATES ("; " between two gates where a
# table misses both).  A listed table is left out of the written library; every run that holds
# it judges it again (kit median: "constraint listed misses"; unseen pairs: "constraint listed
# unseen misses"), and that gate fails once it passes.
# Extracted netlist: the full extracted run with every table the worst over its side states
# (the issue 28/29 report, `python -m etwave sample --constraints all --kinds extracted`, each
# transistor at pre_layout=0), which judged 80 tables: 41 miss the kit median's 10% (two of them,
# sg13g2_sdfbbp_1 CLK->SCE setup_rising rise_constraint and CLK->SET_B recovery, also their unseen
# pairs).  Against the run before the side states (the issue 22/23 report): sg13g2_sdfrbpq_1
# CLK->D and CLK->SCD setup_rising fall_constraint miss now, sg13g2_sdfbbp_1 CLK->SCE hold_rising
# fall_constraint passes now.
# Plain netlist (report "Issue 7 figures", section "Every table on the plain netlist", run
# `python -m etwave sample --constraints all --kinds plain` at 9d99fa4, before the side states:
# each table then held its first side state only; the plain netlist's full run was not made
# again since, unmet list U50): the scan-enable tables of the scan flops miss the kit median's
# 25%, and one recovery table misses its unseen pairs.
LISTED_GATES = ("kit median", "unseen pairs")
LISTED_MISSES: dict[tuple, str] = {
    ('extracted', 'sg13g2_dfrbp_1', 'D', 'CLK', 'hold_rising', 'fall_constraint'): "kit median 11.6%",
    ('extracted', 'sg13g2_dfrbp_1', 'D', 'CLK', 'hold_rising', 'rise_constraint'): "kit median 21.3%",
    ('extracted', 'sg13g2_dfrbp_1', 'D', 'CLK', 'setup_rising', 'fall_constraint'): "kit median 22.4%",
    ('extracted', 'sg13g2_dfrbp_1', 'D', 'CLK', 'setup_rising', 'rise_constraint'): "kit median 34.8%",
    ('extracted', 'sg13g2_dfrbp_1', 'RESET_B', 'CLK', 'recovery_rising', 'rise_constraint'): "kit median 23.8%",
    ('extracted', 'sg13g2_dfrbp_1', 'RESET_B', 'CLK', 'removal_rising', 'rise_constraint'): "kit median 16.5%",
    ('extracted', 'sg13g2_dfrbpq_2', 'D', 'CLK', 'hold_rising', 'rise_constraint'): "kit median 19.3%",
    ('extracted', 'sg13g2_dfrbpq_2', 'D', 'CLK', 'setup_rising', 'fall_constraint'): "kit median 19.1%",
    ('extracted', 'sg13g2_dfrbpq_2', 'D', 'CLK', 'setup_rising', 'rise_constraint'): "kit median 34.0%",
    ('extracted', 'sg13g2_dfrbpq_2', 'RESET_B', 'CLK', 'recovery_rising', 'rise_constraint'): "kit median 23.7%",
    ('extracted', 'sg13g2_dfrbpq_2', 'RESET_B', 'CLK', 'removal_rising', 'rise_constraint'): "kit median 12.2%",
    ('extracted', 'sg13g2_dlhq_1', 'D', 'GATE', 'hold_falling', 'fall_constraint'): "kit median 27.5%",
    ('extracted', 'sg13g2_dlhq_1', 'D', 'GATE', 'setup_falling', 'fall_constraint'): "kit median 29.0%",
    ('extracted', 'sg13g2_dllrq_1', 'D', 'GATE_N', 'setup_rising', 'rise_constraint'): "kit median 10.6%",
    ('extracted', 'sg13g2_dllrq_1', 'RESET_B', 'GATE_N', 'recovery_rising', 'rise_constraint'): "kit median 15.0%",
    ('extracted', 'sg13g2_dllrq_1', 'RESET_B', 'GATE_N', 'removal_rising', 'rise_constraint'): "kit median 14.6%",
    ('extracted', 'sg13g2_sdfbbp_1', 'D', 'CLK', 'hold_rising', 'fall_constraint'): "kit median 14.6%",
    ('extracted', 'sg13g2_sdfbbp_1', 'D', 'CLK', 'hold_rising', 'rise_constraint'): "kit median 17.1%",
    ('extracted', 'sg13g2_sdfbbp_1', 'D', 'CLK', 'setup_rising', 'fall_constraint'): "kit median 15.6%",
    ('extracted', 'sg13g2_sdfbbp_1', 'D', 'CLK', 'setup_rising', 'rise_constraint'): "kit median 17.5%",
    ('extracted', 'sg13g2_sdfbbp_1', 'RESET_B', 'CLK', 'recovery_rising', 'rise_constraint'): "kit median 26.2%",
    ('extracted', 'sg13g2_sdfbbp_1', 'RESET_B', 'CLK', 'removal_rising', 'rise_constraint'): "kit median 38.7%",
    ('extracted', 'sg13g2_sdfbbp_1', 'SCE', 'CLK', 'hold_rising', 'rise_constraint'): "kit median 34.4%",
    ('extracted', 'sg13g2_sdfbbp_1', 'SCE', 'CLK', 'setup_rising', 'fall_constraint'): "kit median 17.9%",
    ('extracted', 'sg13g2_sdfbbp_1', 'SCE', 'CLK', 'setup_rising', 'rise_constraint'): "kit median 15.7%; unseen pairs 1.094",
    ('extracted', 'sg13g2_sdfbbp_1', 'SET_B', 'CLK', 'recovery_rising', 'rise_constraint'): "kit median 14.6%; unseen pairs 1.013",
    ('extracted', 'sg13g2_sdfbbp_1', 'SET_B', 'CLK', 'removal_rising', 'rise_constraint'): "kit median 10.2%",
    ('extracted', 'sg13g2_sdfrbpq_1', 'D', 'CLK', 'setup_rising', 'fall_constraint'): "kit median 12.5%",
    ('extracted', 'sg13g2_sdfrbpq_1', 'D', 'CLK', 'setup_rising', 'rise_constraint'): "kit median 13.9%",
    ('extracted', 'sg13g2_sdfrbpq_1', 'RESET_B', 'CLK', 'recovery_rising', 'rise_constraint'): "kit median 15.8%",
    ('extracted', 'sg13g2_sdfrbpq_1', 'RESET_B', 'CLK', 'removal_rising', 'rise_constraint'): "kit median 12.0%",
    ('extracted', 'sg13g2_sdfrbpq_1', 'SCD', 'CLK', 'setup_rising', 'fall_constraint'): "kit median 16.3%",
    ('extracted', 'sg13g2_sdfrbpq_1', 'SCD', 'CLK', 'setup_rising', 'rise_constraint'): "kit median 14.2%",
    ('extracted', 'sg13g2_sdfrbpq_1', 'SCE', 'CLK', 'hold_rising', 'rise_constraint'): "kit median 18.7%",
    ('extracted', 'sg13g2_sdfrbpq_1', 'SCE', 'CLK', 'setup_rising', 'fall_constraint'): "kit median 47.2%",
    ('extracted', 'sg13g2_slgcp_1', 'GATE', 'CLK', 'hold_rising', 'fall_constraint'): "kit median 12.8%",
    ('extracted', 'sg13g2_slgcp_1', 'GATE', 'CLK', 'hold_rising', 'rise_constraint'): "kit median 13.9%",
    ('extracted', 'sg13g2_slgcp_1', 'GATE', 'CLK', 'setup_rising', 'fall_constraint'): "kit median 12.5%",
    ('extracted', 'sg13g2_slgcp_1', 'GATE', 'CLK', 'setup_rising', 'rise_constraint'): "kit median 25.7%",
    ('extracted', 'sg13g2_slgcp_1', 'SCE', 'CLK', 'setup_rising', 'fall_constraint'): "kit median 10.7%",
    ('extracted', 'sg13g2_slgcp_1', 'SCE', 'CLK', 'setup_rising', 'rise_constraint'): "kit median 20.4%",
    ("plain", "sg13g2_sdfbbp_1", "SCE", "CLK", "setup_rising", "rise_constraint"): "kit median 46.5%",
    ("plain", "sg13g2_sdfbbp_1", "SCE", "CLK", "hold_rising", "rise_constraint"): "kit median 45.3%",
    ("plain", "sg13g2_sdfbbp_1", "SCE", "CLK", "hold_rising", "fall_constraint"): "kit median 30.8%",
    ("plain", "sg13g2_sdfrbpq_1", "SCE", "CLK", "setup_rising", "fall_constraint"): "kit median 28.0%",
    ("plain", "sg13g2_sdfrbpq_1", "SCE", "CLK", "hold_rising", "rise_constraint"): "kit median 27.8%",
    ("plain", "sg13g2_sdfbbp_1", "SET_B", "CLK", "recovery_rising", "rise_constraint"): "unseen pairs 1.004",
}


class ConJobError(RuntimeError):
    pass


def table_key(t: con.ConstraintTable | con.ProbeSpec) -> tuple:
    s = t.spec if hasattr(t, "spec") else t      # a table (ours or as written) or a spec
    a = s.arc
    return (a.cell, a.pin, a.related_pin, a.timing_type, s.table)


def label(key: tuple) -> str:
    cell, pin, rel, tt, table = key
    return f"{cell} {rel}->{pin} {tt} {table}"


def select(specs: list[con.ProbeSpec], scope: str) -> list[con.ProbeSpec]:
    if scope not in SCOPES:
        raise ConJobError(f"constraint scope {scope!r}: known {', '.join(SCOPES)}")
    if scope == "all":
        return list(specs)
    if scope == "none":
        return []
    return [s for s in specs if table_key(s) in SAMPLE]


def kit_axes(shipped, cell: str) -> tuple[list[float], list[float]]:
    """The shipped constraint templates' axes used by the cell (index_1 of every one equal,
    index_2 of the 2-D ones equal to it)."""
    temps = {}
    for t in shipped.groups():
        if t.kind == "lu_table_template":
            temps[t.name] = t
    i1s, i2s = set(), set()
    for pin in shipped.cell(cell).find("pin"):
        for tg in pin.find("timing"):
            tt = tg.get("timing_type")
            if tt is None or tt.text not in con_types():
                continue
            for q in ("rise_constraint", "fall_constraint"):
                for g in tg.find(q):
                    tmp = temps.get(g.name)
                    if tmp is None:
                        raise ConJobError(f"shipped {cell}: template {g.name} missing")
                    a1 = tmp.attrs("index_1")
                    a2 = tmp.attrs("index_2")
                    i1s.add(tuple(_floats(a1[0])))
                    if a2:
                        i2s.add(tuple(_floats(a2[0])))
    if len(i1s) != 1 or len(i2s) > 1:
        raise ConJobError(f"shipped {cell}: constraint axes differ between tables: {i1s} / {i2s}")
    i1 = list(i1s.pop())
    i2 = list(i2s.pop()) if i2s else i1
    return i1, i2


def con_types():
    from .arcs import CONSTRAINT_TYPES
    return CONSTRAINT_TYPES


def _floats(c) -> list[float]:
    out = []
    for v in c.values:
        out += [float(x) for x in v.text.replace(",", " ").split()]
    return out


def shipped_tables(shipped, cell: str) -> dict[tuple, np.ndarray]:
    """{table_key: values} of the shipped constraint tables of a cell."""
    out = {}
    for pin in shipped.cell(cell).find("pin"):
        for tg in pin.find("timing"):
            tt = tg.get("timing_type")
            if tt is None or tt.text not in con_types():
                continue
            rel = tg.get("related_pin").text
            for q in ("rise_constraint", "fall_constraint"):
                for g in tg.find(q):
                    vals = g.attrs("values")
                    if len(vals) != 1:
                        raise ConJobError(f"shipped {cell} {pin.name} {tt.text} {q}: {len(vals)} values entries")
                    rows = [[float(x) for x in v.text.replace(",", " ").split()] for v in vals[0].values]
                    key = (cell, pin.name, rel, tt.text, q)
                    if key in out:
                        raise ConJobError(f"shipped {cell}: two tables {label(key)}")
                    out[key] = np.array(rows if len(rows) > 1 else rows[0])
    return out


def our_axis(kit_axis) -> list[float]:
    """The kit's constraint axis with REFINE_SLEWS added (each inside it, none on it)."""
    k = [float(x) for x in kit_axis]
    if any(b <= a for a, b in zip(k, k[1:])):
        raise ConJobError(f"the kit's constraint axis {k} is not strictly increasing")
    bad = [x for x in REFINE_SLEWS if not k[0] < x < k[-1] or x in k]
    if bad:
        raise ConJobError(f"refining slews {bad} are not inside the kit's axis {k} or lie on it")
    return sorted(set(k) | set(REFINE_SLEWS))


def pulse_axis(kit_axis) -> list[float]:
    ax = our_axis(kit_axis)
    dense = [round(kit_axis[0] + k * PULSE_STEP_NS, 4) for k in range(1, 1000)
             if kit_axis[0] + k * PULSE_STEP_NS < PULSE_DENSE_TO_NS]
    return sorted(set(ax) | {x for x in dense if all(abs(x - a) > 0.5 * PULSE_STEP_NS for a in ax)})


def unseen_pairs(index_1, index_2, seed: int = UNSEEN_SEED, coarse=None) -> list[tuple[float, float]]:
    """Off-grid (constrained slew, related slew) pairs: one in every cell of the coarse grid
    (the kit's; default: the axes themselves), then one more in every interval of each axis:
    the k-th interval of index_1 with the (3k + 1)-th of index_2 (mod their number), so that
    every interval of both axes holds a pair.  Positions inside a cell: drawn with a fixed seed
    between UNSEEN_MARGIN and 1 - UNSEEN_MARGIN of its width."""
    rng = np.random.default_rng(seed)
    c1 = list(coarse) if coarse is not None else list(index_1)
    c2 = list(coarse) if coarse is not None else list(index_2)

    def at(ax, i, u):
        return round(float(ax[i] + u * (ax[i + 1] - ax[i])), 6)
    out = []
    for i in range(len(c1) - 1):
        for j in range(len(c2) - 1):
            u, v = rng.uniform(UNSEEN_MARGIN, 1 - UNSEEN_MARGIN, 2)
            out.append((at(c1, i, u), at(c2, j, v)))
    if coarse is not None:
        n1, n2 = len(index_1) - 1, len(index_2) - 1
        for k in range(max(n1, n2)):
            u, v = rng.uniform(UNSEEN_MARGIN, 1 - UNSEEN_MARGIN, 2)
            out.append((at(index_1, k % n1, u), at(index_2, (3 * k + 1) % n2, v)))
    return out


def unseen_slews(index_1, seed: int = UNSEEN_SEED + 1) -> list[float]:  # noqa: D401
    """One off-grid slew in every interval of a pulse width's axis."""
    rng = np.random.default_rng(seed)
    return [round(float(index_1[i] + rng.uniform(UNSEEN_MARGIN, 1 - UNSEEN_MARGIN) * (index_1[i + 1] - index_1[i])), 6)
            for i in range(len(index_1) - 1)]


def lookup(t, slew_c: float, slew_r: float) -> float:
    """A written table's value (library unit) at a slew pair, interpolated as OpenSTA does
    (linear in each axis, extrapolated beyond the ends); t has index_1, index_2, values."""
    if t.index_2 is None:
        return measure.interp1(t.index_1, t.values, slew_c)
    return measure.table_lookup(t.index_1, t.index_2, t.values, slew_c, slew_r)


# ------------------------------------------------------------------------------- gates

def _index(axis, x: float) -> int:
    for i, a in enumerate(axis):
        if abs(a - x) <= 1e-9:
            return i
    raise ValueError(f"the kit's slew {x} is not on our axis {list(axis)}")


def gate_kit_median(kind: str, tables: list, kit: dict[tuple, np.ndarray], not_judged: list[str],
                    name: str | None = None, kit_axis=None) -> GateResult:
    """One figure per table: the median |relative error| of our values at the kit's grid
    points (kit_axis; default our own axis) against the shipped table of the same key."""
    g = GateResult(name or f"constraint kit median ({kind})")
    for t in tables:
        key = table_key(t)
        kv = kit.get(key)
        kit_axis = t.index_1 if kit_axis is None else kit_axis
        if kv is None:
            not_judged.append(f"{kind} {label(key)}: no shipped table of this key, so no kit median")
            continue
        ours = np.asarray(t.values, dtype=float)
        try:                 # our values at the kit's grid points (the kit's axis is in ours)
            ii = [_index(t.index_1, x) for x in kit_axis]
            ours = ours[ii] if t.index_2 is None else ours[np.ix_(ii, [_index(t.index_2, x) for x in kit_axis])]
        except ValueError as e:
            g.problems.append(f"{label(key)}: {e}")
            continue
        if ours.shape != kv.shape:
            g.problems.append(f"{label(key)}: our table at the kit's points {ours.shape}, the kit's {kv.shape}")
            continue
        try:
            ok, med, limit = gates.judge_kit_median(ours, kv, kind)
        except ValueError as e:
            g.problems.append(f"{label(key)}: {e}")
            continue
        near = np.abs(kv) < NEAR_ZERO_NS
        rel = np.abs(ours - kv) / np.abs(kv)
        rest = rel[~near]
        without = f"{np.median(rest):.2%}" if rest.size else "no point left"
        g.figures.append(Figure(g.name, f"{kind} {label(key)}", med, limit, ok,
                                f"{int(near.sum())} of {kv.size} shipped values within {NEAR_ZERO_NS * 1e3:g} ps "
                                f"of zero; median without them {without}; signed error "
                                f"{(ours - kv).min() * 1e3:+.1f} to {(ours - kv).max() * 1e3:+.1f} ps"))
    return g


def side_ratio(outcome: con.ProbeOutcome, must_pass: bool) -> tuple[float, bool]:
    """(ratio, as required) of one side of an unseen pair.

    The ratio is the criterion's measure over its limit (PUSHOUT) on the side that must pass
    (at most 1 passes), and the limit over the measure on the side that must fail (below 1:
    it failed by that margin); an output that did not do what the logic says (no crossing,
    wrong end level) is infinitely far on the side that must pass and 0 on the side that must
    fail.  'As required' is the probe's own verdict against the side.  A probe that could not
    run has no ratio (an error: gate_unseen makes it a problem of the gate first)."""
    if outcome.error is not None:
        raise ConJobError(f"a probe that could not run has no side ratio: {outcome.error}")
    m = outcome.metric
    if must_pass:
        if m is None:
            return float("inf"), outcome.passed
        return max(m, 0.0) / con.PUSHOUT, outcome.passed
    if m is None:
        return 0.0, not outcome.passed
    return (con.PUSHOUT / m if m > 0 else float("inf")), not outcome.passed


def _states(side) -> list[con.Check]:
    """One side of an unseen pair as a list of checks, one per side state (a single check is
    a list of one)."""
    return [side] if isinstance(side, con.Check) else list(side)


def side_of_states(checks: list[con.Check], must_pass: bool) -> tuple[float, bool, con.Check]:
    """(ratio, as required, the check that decides) of one side of an unseen pair over every
    side state of its table (each check a state's probe at the same slews and value).

    The table's value must be the least separation that passes in every state: on the side
    that must pass every state must pass, so the side's ratio is the largest state's and it is
    as required only when each state is; on the side that must fail the worst state must fail,
    so the side's ratio is the smallest state's and it is as required when some state fails.
    A state whose probe could not run, or was not judged, is an error (the gate makes it a
    problem first)."""
    if not checks:
        raise ConJobError("an unseen pair's side without a probe")
    got = []
    for c in checks:
        if c.outcome is None:
            raise ConJobError(f"{c.spec.label} [{c.spec.state_label}]: a probe was not judged")
        r, ok = side_ratio(c.outcome, must_pass)
        got.append((r, ok, c))
    if must_pass:
        r, _, c = max(got, key=lambda x: x[0])
        return r, all(ok for _, ok, _ in got), c
    r, _, c = min(got, key=lambda x: x[0])
    return r, any(ok for _, ok, _ in got), c


def gate_unseen(kind: str, checks_by_table: dict[tuple, list[tuple]]) -> GateResult:
    """One figure per table: the worst side ratio over its pairs; ok when every probe at +a
    passed in every side state and every probe at -a failed in some state (side_of_states).
    Each side of a pair is a Check or a list of them, one per side state.  A pulse width whose
    written value minus the allowance is narrower than the pulse's own edges at that slew (its
    floor, where the ramps meet) has no -a probe: no such pulse exists; the figure's detail
    counts these pairs."""
    g = GateResult(f"constraint unseen pairs ({kind})")
    for key, pairs in checks_by_table.items():
        if not pairs:
            g.problems.append(f"{label(key)}: no unseen pair")
            continue
        worst, where, all_ok = -1.0, "", True
        floors = sum(1 for _, m in pairs if m is None)
        if floors and not all(_states(p)[0].spec.floor for p, m in pairs if m is None):
            g.problems.append(f"{label(key)}: a pair without its -allowance probe that is not a pulse floor")
        nstates = max(len(_states(p)) for p, _ in pairs)
        for plus, minus in pairs:
            for side, must in ((plus, True), (minus, False)):
                if side is None:
                    continue
                cs = _states(side)
                bad = [c for c in cs if c.outcome is None or c.outcome.error is not None]
                if bad:                     # neither side of the verdict: the gate cannot decide
                    for c in bad:
                        g.problems.append(f"{label(key)} [{c.spec.state_label}] ({'+' if must else '-'}allowance "
                                          f"side): {'a probe was not judged' if c.outcome is None else c.outcome.error}")
                    all_ok = False
                    continue
                r, ok, c = side_of_states(cs, must)
                all_ok &= ok
                if r > worst:
                    worst = r
                    where = (f"slews {c.slew_c:g}/{c.slew_r:g} ns at {c.value * 1e12:.2f} ps "
                             f"({'+' if must else '-'}allowance, state {c.spec.state_label}): "
                             f"{c.outcome.why or 'passed'}")
        fl = f" ({floors} at a pulse floor: no -allowance probe)" if floors else ""
        g.figures.append(Figure(g.name, f"{kind} {label(key)}", worst, 1.0, all_ok and worst <= 1.0,
                                f"{len(pairs)} pairs in {nstates} side state{'s' if nstates != 1 else ''}{fl}; "
                                f"worst {where}"))
    return g


def plan_unseen(tables: list, header, coarse=None, seed: int = UNSEEN_SEED) -> dict[tuple, list[tuple]]:
    """The +a/-a checks of every table at its unseen pairs, in every side state of the table
    (values from the table given: the written one, read back); coarse: the kit's axis
    (unseen_pairs); seed: the draw's (the gate's fixed one; the fresh-seed score passes its
    own).  Each side of a pair is a list of checks, one per state (the table's states)."""
    tu = header.time_unit
    out = {}
    for t in tables:
        if t.index_2 is None:
            pts = [(s, s) for s in unseen_slews(t.index_1, seed=seed + 1)]
        else:
            pts = unseen_pairs(t.index_1, t.index_2, seed=seed, coarse=coarse)
        states = list(getattr(t, "states", None) or [t.spec])
        pairs = []
        for sc, sr in pts:
            c = lookup(t, sc, sr) * tu
            a = float(gates.allowance(c))
            minus = [con.Check(s, sc, sr, c - a) for s in states]
            if t.spec.floor and c - a < con.geometry(t.spec, sc, sr, header).lo:
                minus = None     # narrower than the pulse's own edges: no such pulse (see gate_unseen)
            pairs.append(([con.Check(s, sc, sr, c + a) for s in states], minus))
        out[table_key(t)] = pairs
    return out


def plan_checks(plan: dict[tuple, list[tuple]]) -> list[con.Check]:
    """Every check of a plan (plan_unseen), every side and state, in order."""
    return [c for pairs in plan.values() for pair in pairs for side in pair if side is not None
            for c in _states(side)]


def listed_figures(why: str) -> dict[str, str]:
    """{gate: figure} of one LISTED_MISSES entry ("kit median 45.2%; unseen pairs 1.004")."""
    out = {}
    for part in (x.strip() for x in why.split(";")):
        gate = next((g for g in LISTED_GATES if part.startswith(g + " ")), None)
        if gate is None or gate in out or not part[len(gate):].strip():
            raise ConJobError(f"a listed miss {why!r}: each part must be one of {', '.join(LISTED_GATES)} "
                              f"with its figure, each gate once")
        out[gate] = part[len(gate):].strip()
    return out


def listed_for(kind: str, key: tuple, gate: str) -> bool:
    """Whether the table key stands in LISTED_MISSES for that netlist kind and gate."""
    why = LISTED_MISSES.get((kind, *key))
    return why is not None and gate in listed_figures(why)


LISTED_GATE_NAMES = {"kit median": "constraint listed misses", "unseen pairs": "constraint listed unseen misses"}


def gate_listed_misses(kind: str, judged: GateResult, results: dict, run_keys,
                       gate: str = "kit median") -> tuple[GateResult, list[tuple]]:
    """Tables of LISTED_MISSES for this gate characterised in this run (run_keys: their table
    keys), judged by that gate (judged: its result on those tables alone; figures to
    results['listed_misses']); the listed gate's figure passes while the table still misses,
    and fails once it is within its limit.  Returns the listed gate and the keys that still
    miss (left out of the written library)."""
    if gate not in LISTED_GATE_NAMES:
        raise ConJobError(f"no listed-miss gate for {gate!r}")
    g = GateResult(f"{LISTED_GATE_NAMES[gate]} ({kind})")
    g.problems += [f"{gate}: {p}" for p in judged.problems]
    results["listed_misses"] += [asdict(f) for f in judged.figures]
    out = []
    for key, why in LISTED_MISSES.items():
        if key[0] != kind or key[1:] not in run_keys or gate not in listed_figures(why):
            continue
        f = [x for x in judged.figures if x.subject == f"{kind} {label(key[1:])}"]
        if len(f) != 1:
            g.problems.append(f"{label(key[1:])}: no {gate} figure to judge the listed miss by")
            continue
        still = not f[0].ok
        measured = (f"{f[0].value:.2%} against {f[0].limit:.0%}" if gate == "kit median" else
                    f"worst side ratio {f[0].value:.3f} against {f[0].limit:g}: {f[0].detail}")
        g.figures.append(Figure(g.name, f"{kind} {label(key[1:])} still misses as listed, left out of the "
                                f"written library", f[0].value / f[0].limit, 1.0, still,
                                measured if still else
                                f"within its limit now ({measured}): write it again and take it off "
                                f"LISTED_MISSES and UNMET.md"))
        if still:
            out.append(key[1:])
    return g, out


# ------------------------------------------------------------------------------- the job's steps

@dataclass
class WrittenTable:
    """A constraint table as written (read back from the file), with the specs it came from
    (spec: the first side state's; states: every side state's, spec first)."""
    spec: con.ProbeSpec
    index_1: list[float]
    index_2: list[float] | None
    values: np.ndarray
    states: list[con.ProbeSpec] = field(default_factory=list)

    def __post_init__(self):
        if not self.states:
            self.states = [self.spec]


def record(t: con.ConstraintTable) -> dict:
    pick = np.asarray(t.pick if t.pick is not None else np.zeros(np.shape(t.values), dtype=int))
    return {"table": label(table_key(t)), "index_1": t.index_1, "index_2": t.index_2,
            "values": np.where(np.isnan(t.values), None, np.asarray(t.values, dtype=object)).tolist(),
            "steps": np.asarray(t.steps).tolist(),
            "probes": int(np.sum(t.steps)), "floors": t.floors, "failed_runs": t.failed_runs,
            "could_not_run": list(t.errors),
            "stimulus": t.spec.describe(),
            "states": [s.state_label for s in t.states],
            "state_stimulus": [s.describe() for s in t.states],
            "worst_state": pick.tolist(),
            "worst_state_points": {s.state_label: int(np.sum(pick == k)) for k, s in enumerate(t.states)}}


def characterise_kind(kind: str, cells, info: dict, nets: dict, corner, header, shipped, run_root: Path,
                      workers, stats, scope: str, results: dict):
    """The constraint tables of the scope for every cell, their kit-median gate and the
    listed misses.  Returns (tables, gates, keys left out of the written library)."""
    specs = []
    for cell in cells:
        specs += select(con.probe_specs(info[cell]["logic"], info[cell]["arcs"]), scope)
    if not specs:
        return [], [], []
    axes = {s.arc.cell: kit_axes(shipped, s.arc.cell) for s in specs}
    if len({(tuple(a), tuple(b)) for a, b in axes.values()}) != 1:
        raise ConJobError(f"the cells' shipped constraint axes differ: {axes}")
    k1, k2 = next(iter(axes.values()))
    if k1 != k2:
        raise ConJobError(f"the kit's constraint axes differ ({k1} and {k2}); one axis serves both")
    ax = our_axis(k1)
    tables = con.characterise(specs, {c: nets[c] for c in axes}, kind, corner, header, ax, ax,
                              Path(run_root), workers=workers, stats=stats, coarse=k1, pulse_axis=pulse_axis(k1))
    kit = {}
    for cell in axes:
        kit.update(shipped_tables(shipped, cell))
    results.setdefault("constraints", {})[kind] = [record(t) for t in tables]
    # a table with a point that could not run has no values to judge or write: the gate cannot
    # decide on it (the job exits 2), and each such point is named
    failed = [t for t in tables if t.errors]
    tables = [t for t in tables if not t.errors]
    listed = [t for t in tables if listed_for(kind, table_key(t), "kit median")]
    normal = [t for t in tables if t not in listed]
    gl = [gate_kit_median(kind, normal, kit, results["not_judged"], kit_axis=k1)] if normal or failed else []
    for t in failed:
        gl[0].problems += [f"{label(table_key(t))}: could not be characterised: {e}" for e in t.errors]
    left: list[tuple] = []
    if listed:
        lkm = gate_kit_median(kind, listed, kit, results["not_judged"], name=f"constraint listed kit median ({kind})",
                              kit_axis=k1)
        lm, left = gate_listed_misses(kind, lkm, results, {table_key(t) for t in listed})
        gl.append(lm)
    # a table listed by its unseen pairs is left out too; unseen_kind judges it again
    left += [table_key(t) for t in tables if listed_for(kind, table_key(t), "unseen pairs")
             and table_key(t) not in left]
    return tables, gl, left


def written_tables(tables: list[con.ConstraintTable], written: dict, problems: list[str],
                   left: list[tuple] = ()) -> list:
    """The tables as read back from the written files (written: cell -> libwrite.CellLiberty
    with .constraints); a table of a written cell that is not in its file is a problem, unless
    it is left out (left: table keys of listed misses), when our own table is judged."""
    out = []
    for t in tables:
        cell, pin, rel, tt, q = table_key(t)
        cl = written.get(cell)
        if cl is None or table_key(t) in left:
            out.append(t)        # left out of the written library: judge our table
            continue
        got = getattr(cl, "constraints", {}).get((pin, rel, tt), {}).get(q)
        if got is None:
            problems.append(f"{label(table_key(t))}: not in the written file of {cell}")
            continue
        i1, i2, vals = got
        out.append(WrittenTable(t.spec, list(i1), None if i2 is None else list(i2), np.asarray(vals, dtype=float),
                                list(t.states)))
    return out


def unseen_kind(kind: str, tables: list, written: dict, nets: dict, corner, header, run_root: Path,
                workers, stats, results: dict, coarse=None, left: list[tuple] = ()) -> list[GateResult]:
    """The unseen-pair gate of the tables (as written; our own table where it is left out),
    and for the tables listed by their unseen pairs (LISTED_MISSES) the listed gate instead."""
    problems: list[str] = []
    use = written_tables(tables, written, problems, left)
    plan = plan_unseen(use, header, coarse)
    checks = plan_checks(plan)
    if checks:
        con.run_checks(checks, nets, kind, corner, header, Path(run_root), workers=workers, stats=stats)
    listed = {k for k in plan if listed_for(kind, k, "unseen pairs")}
    out = []
    if len(listed) < len(plan) or problems:
        g = gate_unseen(kind, {k: v for k, v in plan.items() if k not in listed})
        g.problems = problems + g.problems
        out.append(g)
    if listed:
        lg = gate_unseen(kind, {k: v for k, v in plan.items() if k in listed})
        out.append(gate_listed_misses(kind, lg, results, listed, gate="unseen pairs")[0])
    return out

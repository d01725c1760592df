"""Constraint arcs: setup, hold, recovery, removal, non_seq_setup, non_seq_hold and
min_pulse_width, each found by one search (etwave.search: bisection with false-position
steps) with one push-out criterion.

Every constraint is one separation between two timed input transitions of one transient:

    value = (threshold crossing of the second transition) - (that of the first)

where "first" and "second" are the order in which the cell's logic needs them to do what it
must (the relaxed order):

  setup, recovery, non_seq_setup   first the constrained pin, then the related pin
  hold, removal, non_seq_hold      first the related pin, then the constrained pin
  min_pulse_width                  the pin's edge into the pulse, then its edge back

A larger value is easier.  Crossings are at the library's input thresholds
(input_threshold_pct_rise/fall of the shipped header); the constrained pin's transition
has the table's index_1 slew, the related pin's index_2 (a pulse's two edges both have the
pin's slew, index_1).

Stimulus, from the cell's logic (etwave.logic), never from pin names: the transient starts
where the logic decides the state (a flip-flop with its clear or preset asserted, a latch
or clock gate at the first input levels that decide it) and is brought, one fast set-up
transition at a time, to the nearest configuration (breadth-first over single-input
changes, evaluated with the logic) in which

  * the two timed pins are at the levels before their edges,
  * the two orders of the timed transitions give different final outputs (the order
    matters: for a pulse, the pulse changes the output), and, where some configuration
    allows it,
  * the output watched changes in the relaxed order, so that its delay can be measured.

The output watched is the first output (by name) that shows the state itself (Q, or GCLK),
with a fixed load PROBE_LOAD_PF.

Side states (state_specs).  A table names two pins; the other inputs (the side inputs) may sit
at any levels the logic allows, and the separation a cell needs depends on them (a scan flop's
SCE setup with D=1, SCD=0 needs more than with D=0, SCD=1).  So every table is probed in every
assignment of its side inputs under which some configuration the logic reaches serves the
probe as above, each reached by the shortest set-up from the same start, and a point's value is
the least separation that passes in all of them: the worst state's (characterise).  Within one
side assignment the stored state before the timed transitions is the one that makes the output
change where the logic allows one; the other stored state is not probed (unmet list).  The
gates draw the same states: a separation passes only where it passes in every state.

The push-out criterion (one constant, PUSHOUT = 0.10).  A probe at value v passes when the
output ends at the level the logic gives for the relaxed order and

  * where that order changes the output (the launching transition is the timed one after
    which it first changes): the delay from the launching transition's input-threshold
    crossing to the output's output-threshold crossing is at most (1 + PUSHOUT) times the
    same delay at the relaxed value (the upper end of the bracket, the first probe of
    every search), and where the output changes twice (a clock gate's output pulse) it
    reaches within PUSHOUT x VDD of the level between;
  * where it does not change the output (a latch's hold, a removal, a non_seq_hold, a
    clock gate's enable falling before the clock): the output never moves more than
    PUSHOUT x VDD from its rail.

The output must be within PUSHOUT x VDD of its final rail at the end of the window (the later
timed transition's ramp plus SETTLE_BASE + SETTLE_PER_F x load); an output still moving
there (a metastable settle) fails the probe.  A missing output crossing fails it.  A run
that ngspice cannot finish is neither a pass nor a fail: it could not run.  In a search it
stops that point (the table is not written; the point is named with its deck, separation and
ngspice's message); in a direct check (run_checks) its outcome says so (ProbeOutcome.error)
and every gate that reads it cannot decide.  Nothing gets a default value.

The search (etwave.search.bisect): bracket [lo, hi] with lo = -(r1 + r2)/2 - LEAD and
hi = (r1 + r2)/2 + RELAX (r1, r2 the two full ramps), resolution RESOLUTION_S, at most
MAX_PROBES probes; each probe's verdict goes with its score (score: ln(PUSHOUT / metric)),
which the search uses for false-position steps between halvings.  For a pulse the lower end is the pulse whose two ramps meet (its
threshold-to-threshold width equals the ramp, plus FLOOR_EXTRA): a pulse cannot be
narrower than its own edges at that slew, so a pass there is the answer, marked as a floor
(SearchResult.floor), and counted in the report.
"""
from __future__ import annotations

import math

from dataclasses import dataclass, field
from pathlib import Path
from string import Template
from typing import Callable, Sequence

import numpy as np

from . import kit, measure
from .arcs import Arc
from .corner import Corner
from .logic import (CellLogic, LogicError, assignments, is_level_sensitive, output_value, shortest_toggles,
                    stable_state, state_space)
from .netlists import subckt_ports
from .ngspice import Deck, Point, RunStats, SimulationError, WorkerPool, simulate
from .search import SearchError, SearchResult, bisect

DECKS = Path(__file__).resolve().parent / "decks"

PUSHOUT = 0.10            # the push-out criterion's one constant (see the module docstring)
RESOLUTION_S = 0.25e-12   # s: the search stops when its bracket is no wider than this
# Probes per search, the two ends included (a count, never a time).  A search that would need
# more stops its run with an error.  The full extracted run at 474cf47 (80 tables) spent up to 24
# on the few level-1 points whose guess was hundreds of ps off (a bracket that moves, doubling);
# 32 leaves room for those.  The limit shapes no search that ends within it.
MAX_PROBES = 32
RELAX_S = 0.5e-9          # s: hi = (r1 + r2) / 2 + RELAX_S
LEAD_S = 0.3e-9           # s: lo = -(r1 + r2) / 2 - LEAD_S
FLOOR_EXTRA_S = 0.1e-12   # s: a pulse's lower end is its ramp plus this (PWL times must increase)
PROBE_LOAD_PF = 0.001     # pF: the output's load in every probe
RAMP_FAST = 50e-12        # s: set-up transitions
PREP_GAP = 0.2e-9         # s: after a set-up transition that leaves the output alone
PREP_SETTLE = 0.35e-9     # s: after a set-up transition that moves the output
SETTLE_BASE = 0.45e-9     # s: a probe's window after its later timed ramp
SETTLE_PER_F = 1.5e4      # s/F
GUARD = 0.1e-9            # s: between the last set-up transition's gap and the earliest timed one
# The probes' maximum time step: TMAX_PER_RAMP of the faster timed ramp, between TMAX_MIN and
# TMAX_MAX (non-round numbers: see etwave.characterise).
TMAX_PER_RAMP = 0.1
TMAX_MIN, TMAX_MAX = 1.9e-12, 9.7e-12
# s: the first bracket's half width around the guess, by level of characterise (the coarse
# axis's points, then every other point, then the rest, whose guess from the finer grid is
# closer).  Sized by the guesses' measured errors (the full extracted run of the issue on half
# the simulation, 80 tables): level 1 median 55 ps, 90th percentile 79 ps; level 2 17.5 and 67
# ps; level 3 3.9 and 7.2 ps.  A bracket that does not hold the boundary moves by doubling,
# which costs more probes than a wider first bracket (at 32 and 16 ps, 71% and 54% moved).
GUESS_HALF_WIDTH_S = {1: 96e-12, 2: 48e-12, 3: 8e-12}
CROSS_TOL_S = 0.5e-12     # s: a simulated separation must be the one asked for within this

FIRST_IS_CONSTRAINED = {"setup": True, "recovery": True, "non_seq_setup": True,
                        "hold": False, "removal": False, "non_seq_hold": False}
CONSTRAINT_TABLES = {"rise": "rise_constraint", "fall": "fall_constraint"}


class ConstraintError(ValueError):
    """A constraint arc that no probe can be built or measured for; the message names it."""


# ------------------------------------------------------------------------------- logic

def _forced_ff(cell: CellLogic, vals: dict) -> dict | None:
    f = cell.ff.forced(vals)
    if f is not None and any(v is None for v in f.values()):
        raise ConstraintError(f"{cell.name}: the state is unknown (X) with {vals}")
    return f


def step(cell: CellLogic, levels: dict, state: dict, pin: str, new: int) -> tuple[dict, dict]:
    """The input levels and state after ``pin`` moves to ``new``: a level-sensitive cell
    settles (logic.stable_state); a flip-flop takes its forced state if clear or preset is
    active, else next_state (of the values just before) on its clock's active edge, else holds."""
    b = {**levels, pin: new}
    if cell.ff is None:
        return b, stable_state(cell, b, state)
    ff = cell.ff
    f = _forced_ff(cell, {**b, **state})
    if f is not None:
        return b, f
    before = {**levels, **state}
    if ff.clocked_on.evaluate(before) == 0 and ff.clocked_on.evaluate({**b, **state}) == 1:
        d = ff.next_state.evaluate(before)
        return b, {ff.iq: d, ff.iqn: 1 - d}
    return b, dict(state)


def start(cell: CellLogic) -> tuple[dict, dict]:
    """The first input levels (names sorted, 0 before 1, the first most significant) that
    decide the state whatever it was: a flip-flop's asserted clear or preset, a latch or
    clock gate's levels whose settled state does not depend on the state before."""
    for a in assignments(cell.inputs):
        if cell.ff is not None:
            f = _forced_ff(cell, {**a, cell.ff.iq: 0, cell.ff.iqn: 1})
            g = _forced_ff(cell, {**a, cell.ff.iq: 1, cell.ff.iqn: 0})
            if f is not None and f == g:
                return dict(a), f
        elif is_level_sensitive(cell):
            ends = [stable_state(cell, a, s) for s in state_space(cell)]
            if all(e == ends[0] for e in ends):
                return dict(a), ends[0]
    raise ConstraintError(f"{cell.name}: no input levels decide the state; no start for a probe")


def watched_output(cell: CellLogic) -> str:
    """The first output (by name) whose level is the stored state itself."""
    for o in cell.outputs:
        p = cell.pin(o)
        f = p.function if p.function is not None else p.state_function
        if f is not None and str(f) in cell.state_vars[:1]:
            return o
    # a clock gate: its output is a function of inputs and state; take the first output
    if cell.statetable is not None and cell.outputs:
        return cell.outputs[0]
    raise ConstraintError(f"{cell.name}: no output shows the state")


def _kind(timing_type: str) -> str:
    return timing_type.rsplit("_", 1)[0] if timing_type != "min_pulse_width" else timing_type


def constraint_edges(cell: CellLogic, arc: Arc) -> tuple[str, ...]:
    """The constrained pin's edges that get a table ('rise' -> rise_constraint, 'fall' ->
    fall_constraint), from the logic:

    * setup and hold: both edges of the constrained pin;
    * recovery, removal, non_seq_setup, non_seq_hold: the edge that deasserts the pin;
    * min_pulse_width (rise: a high pulse, fall: a low pulse): a flip-flop's clock, both;
      an asynchronous pin, the pulse at its asserted level; a latch's or clock gate's
      enabling input, the pulse at its open level, and both where an output also follows
      it directly (a clock gate's clock)."""
    k = _kind(arc.timing_type)
    p = arc.pin
    asserted = _async_levels(cell)
    if k in ("setup", "hold"):
        return ("rise", "fall")
    if k in ("recovery", "removal", "non_seq_setup", "non_seq_hold"):
        if p not in asserted:
            raise ConstraintError(f"{arc.label}: {p} is not an asynchronous pin")
        return ("rise",) if asserted[p] == 0 else ("fall",)
    if k == "min_pulse_width":
        if p in asserted:
            return ("rise",) if asserted[p] == 1 else ("fall",)
        if cell.ff is not None:
            return ("rise", "fall")
        from .derive import enables
        ens = dict(enables(cell, asserted))
        if p not in ens:
            raise ConstraintError(f"{arc.label}: {p} is neither a clock, an enable nor asynchronous")
        if any(t.related_pin == p and (t.timing_type in (None, "combinational"))
               for t in cell.timing) or _follows(cell, p):
            return ("rise", "fall")
        return ("rise",) if ens[p] == 1 else ("fall",)
    raise ConstraintError(f"{arc.label}: not a constraint arc")


def _follows(cell: CellLogic, p: str) -> bool:
    """Whether some output follows input p directly (toggling p alone moves the output both
    ways) in some configuration."""
    for a in assignments(cell.inputs):
        for s in state_space(cell):
            s = stable_state(cell, a, s)
            for o in cell.outputs:
                b = {**a, p: 1 - a[p]}
                t = stable_state(cell, b, s)
                c = {**b, p: a[p]}
                u = stable_state(cell, c, t)
                v0, v1, v2 = (output_value(cell, o, a, s), output_value(cell, o, b, t),
                              output_value(cell, o, c, u))
                if v0 != v1 and v2 == v0:
                    return True
    return False


def _async_levels(cell: CellLogic) -> dict[str, int]:
    """{pin: asserted level} of the clear and preset pins (ff or latch group)."""
    from .derive import level_asyncs
    from .logic import literal
    g = cell.ff or cell.latch
    out = {}
    if g is not None:
        for e in (g.clear, g.preset):
            if e is not None:
                p, lvl = literal(e, f"{cell.name} clear/preset")
                out[p] = lvl
    elif cell.statetable is not None:
        for p, kind in level_asyncs(cell).items():
            out[p] = 0 if kind.endswith("_b") else 1
    return out


# ------------------------------------------------------------------------------- probes

@dataclass(frozen=True)
class Timed:
    pin: str
    level: int            # the level after the transition
    constrained: bool     # True: the constrained pin's slew (index_1); False: the related pin's


@dataclass(frozen=True)
class ProbeSpec:
    arc: Arc
    edge: str                              # the constrained pin's edge: 'rise' or 'fall'
    out: str                               # the output watched
    inputs: tuple[str, ...]
    initial: tuple[tuple[str, int], ...]   # levels at time 0
    prep: tuple[tuple[str, int, bool], ...]   # (pin, level, moves the output) set-up transitions
    first: Timed
    second: Timed
    out_levels: tuple[int, int, int]       # output before, after first, after second (relaxed order)
    launch: int | None                     # 1 or 2: the transition after which the output first
    #                                        changes; None: it does not (the glitch form)
    floor: bool                            # a pulse: its lower end is a floor
    state: tuple[tuple[str, int], ...] = ()   # the side state: the levels of every input other
    #                                        than the timed ones while they move (sorted by pin)

    @property
    def table(self) -> str:
        return CONSTRAINT_TABLES[self.edge]

    @property
    def label(self) -> str:
        return f"{self.arc.label} {self.table}"

    @property
    def state_label(self) -> str:
        """The side state in words ('D=1 SCD=0'), 'no side input' where there is none."""
        return " ".join(f"{p}={v}" for p, v in self.state) or "no side input"

    @property
    def group(self) -> tuple:
        """What the specs of one table's states share: the arc and the constrained edge."""
        return (self.arc, self.edge)

    def describe(self) -> str:
        init = dict(self.initial)
        form = (f"output {self.out} {'changes after the ' + ('first' if self.launch == 1 else 'second') + ' transition (push-out)' if self.launch else 'must not move (glitch)'}")
        return (f"{self.label} [{self.state_label}]: start {init}; set-up {[(p, l) for p, l, _ in self.prep]}; first "
                f"{self.first.pin}->{self.first.level}, second {self.second.pin}->{self.second.level}; {form}")


def _outcome(cell, out, levels, state, order):
    outs = [output_value(cell, out, levels, state)]
    for pin, new in order:
        levels, state = step(cell, levels, state, pin, new)
        outs.append(output_value(cell, out, levels, state))
    return outs, levels, state


def _timed(cell: CellLogic, arc: Arc, edge: str) -> tuple[Timed, Timed]:
    """The (first, second) timed transitions of a table in the relaxed order."""
    k = _kind(arc.timing_type)
    cons_new = 1 if edge == "rise" else 0
    if k == "min_pulse_width":
        if arc.pin != arc.related_pin:
            raise ConstraintError(f"{arc.label}: a pulse width's related pin must be its pin")
        return Timed(arc.pin, cons_new, True), Timed(arc.pin, 1 - cons_new, True)
    if k not in FIRST_IS_CONSTRAINED:
        raise ConstraintError(f"{arc.label}: not a constraint arc")
    rel_edge = arc.timing_type.rsplit("_", 1)[1]
    if rel_edge not in ("rising", "falling"):
        raise ConstraintError(f"{arc.label}: no related edge in {arc.timing_type}")
    c = Timed(arc.pin, cons_new, True)
    r = Timed(arc.related_pin, 1 if rel_edge == "rising" else 0, False)
    return (c, r) if FIRST_IS_CONSTRAINED[k] else (r, c)


def _fits(cell, out, first: Timed, second: Timed, lv, st, need_change: bool) -> bool:
    """Whether a configuration serves the probe: the timed pins at their levels before, the two
    orders ending differently (a pulse: the pulse changes the output), and with need_change the
    output changing in the relaxed order."""
    pulse = first.pin == second.pin
    order = [(first.pin, first.level), (second.pin, second.level)]
    if lv[first.pin] != 1 - first.level or (not pulse and lv[second.pin] != 1 - second.level):
        return False
    outs, _, _ = _outcome(cell, out, lv, st, order)
    if pulse:
        return outs[1] != outs[0] or outs[2] != outs[1]
    rev, _, _ = _outcome(cell, out, lv, st, order[::-1])
    if outs[-1] == rev[-1]:
        return False
    return (outs[1] != outs[0] or outs[2] != outs[1]) if need_change else True


def _spec_along(cell, arc, edge, out, first, second, levels, state, path) -> ProbeSpec:
    """The spec that starts at (levels, state) and takes the set-up toggles of path."""
    pulse = first.pin == second.pin
    order = [(first.pin, first.level), (second.pin, second.level)]
    init = dict(levels)
    prep = []
    for x in path:
        o0 = output_value(cell, out, levels, state)
        levels, state = step(cell, levels, state, x, 1 - levels[x])
        prep.append((x, levels[x], output_value(cell, out, levels, state) != o0))
    outs, _, _ = _outcome(cell, out, levels, state, order)
    launch = 1 if outs[1] != outs[0] else (2 if outs[2] != outs[1] else None)
    side = tuple(sorted((p, v) for p, v in levels.items() if p not in (first.pin, second.pin)))
    return ProbeSpec(arc, edge, out, tuple(cell.inputs), tuple(sorted(init.items())), tuple(prep),
                     first, second, (outs[0], outs[1], outs[2]), launch, pulse, side)


def probe_spec(cell: CellLogic, arc: Arc, edge: str) -> ProbeSpec:
    """The probe stimulus of one constraint table in its first side state (see the module
    docstring): the nearest configuration that serves; state_specs gives every side state."""
    first, second = _timed(cell, arc, edge)
    out = watched_output(cell)
    pulse = first.pin == second.pin
    levels, state = start(cell)
    path = _path(cell, levels, state, lambda lv, st: _fits(cell, out, first, second, lv, st, True))
    if path is None and not pulse:
        path = _path(cell, levels, state, lambda lv, st: _fits(cell, out, first, second, lv, st, False))
    if path is None:
        raise ConstraintError(f"{arc.label} {CONSTRAINT_TABLES[edge]}: no configuration the logic "
                              f"reaches makes the order of {first.pin} and {second.pin} matter")
    return _spec_along(cell, arc, edge, out, first, second, levels, state, path)


def state_specs(cell: CellLogic, arc: Arc, edge: str) -> list[ProbeSpec]:
    """The probe of one constraint table in every side state the logic allows: every
    assignment of the inputs other than the two timed ones (the side inputs) under which some
    configuration the logic reaches serves the probe (the two orders end differently; a pulse
    changes the output).  The first is probe_spec's (the nearest configuration); then the
    other assignments in logic.assignments order, each reached by the shortest set-up from the
    same start.  Within one side state the stored state before the timed transitions (the
    history) is the one that makes the output change in the relaxed order where the logic
    allows one (the push-out form), else one in which the order still matters (the glitch
    form); the other stored state is not probed (the unmet list says so).

    The table is the worst over these states: at each point the least separation that passes
    in every one of them (etwave.constraint.characterise)."""
    lead = probe_spec(cell, arc, edge)
    first, second = lead.first, lead.second
    timed = {first.pin, second.pin}
    side = [p for p in cell.inputs if p not in timed]
    out = lead.out
    pulse = first.pin == second.pin
    levels, state = start(cell)
    specs = [lead]
    for a in assignments(side):
        if tuple(sorted(a.items())) == lead.state:
            continue

        def goal(lv, st, need, a=a):
            return all(lv[p] == v for p, v in a.items()) and _fits(cell, out, first, second, lv, st, need)
        path = _path(cell, levels, state, lambda lv, st: goal(lv, st, True))
        if path is None and not pulse:
            path = _path(cell, levels, state, lambda lv, st: goal(lv, st, False))
        if path is None:
            continue
        specs.append(_spec_along(cell, arc, edge, out, first, second, levels, state, path))
    return specs


def _path(cell, levels, state, goal) -> list[str] | None:
    """The shortest list of single-input toggles to a configuration where goal holds (None if
    none is reachable), stepping with this module's step (flip-flops included)."""
    return shortest_toggles(levels, state, goal, lambda lv, st, x, v: step(cell, lv, st, x, v))


def probe_specs(cell: CellLogic, arcs: Sequence[Arc], states: bool = True) -> list[ProbeSpec]:
    """The probe specs of every constraint arc and constrained edge, in the order of the arcs:
    one per side state (state_specs, the first state first), or with states False only the
    first state's."""
    out = []
    for a in arcs:
        if a.is_delay:
            continue
        for e in constraint_edges(cell, a):
            out += state_specs(cell, a, e) if states else [probe_spec(cell, a, e)]
    return out


def table_groups(specs: Sequence[ProbeSpec]) -> list[list[ProbeSpec]]:
    """The specs grouped by table (ProbeSpec.group), in the order of their first state; one
    side state twice in a group is an error."""
    groups: dict[tuple, list[ProbeSpec]] = {}
    for s in specs:
        g = groups.setdefault(s.group, [])
        if any(x.state == s.state for x in g):
            raise ConstraintError(f"{s.label}: the side state {s.state_label} is given twice")
        g.append(s)
    return list(groups.values())


# ------------------------------------------------------------------------------- decks

def _v(level: int) -> str:
    return "{vdd}" if level else "0"


def prep_times(spec: ProbeSpec, load_f: float) -> tuple[list[float], float]:
    """Start time of every set-up transition, and the time after the last one's gap."""
    t = GUARD
    out = []
    for _, _, moves in spec.prep:
        out.append(t)
        t += RAMP_FAST + (PREP_SETTLE + SETTLE_PER_F * load_f if moves else PREP_GAP)
    return out, t


def probe_deck(spec: ProbeSpec, netlist: Path, corner: Corner, kind: str) -> Deck:
    """The deck of one probe spec: the timed transitions start at params ta and tb with the
    full ramps ra and rb; set-up transitions at fixed times with the ramp rampf."""
    text = Path(netlist).read_text()
    cell = spec.arc.cell
    ports = subckt_ports(text, cell)
    missing = [p for p in (*spec.inputs, spec.out) if p not in ports]
    if missing:
        raise ConstraintError(f"{cell}: probe pins {missing} are not ports of the netlist")
    ptimes, _ = prep_times(spec, PROBE_LOAD_PF * 1e-12)
    init = dict(spec.initial)
    lines = []
    for pin in spec.inputs:
        level = init[pin]
        pts = [f"0 {_v(level)}"]
        for (p, new, _), t0 in zip(spec.prep, ptimes):
            if p == pin:
                pts.append(f"{t0!r} {_v(level)} {t0 + RAMP_FAST!r} {_v(new)}")
                level = new
        for tm, tp, rp in ((spec.first, "ta", "ra"), (spec.second, "tb", "rb")):
            if tm.pin == pin:
                if tm.level == level:
                    raise ConstraintError(f"{spec.label}: {pin} moves to the level it has")
                pts.append(f"{{{tp}}} {_v(level)} {{{tp}+{rp}}} {_v(tm.level)}")
                level = tm.level
        lines.append(f"V_{pin} {pin} 0 PWL({' '.join(pts)})")
    params = "vdd=1.2 cl=1f ta=1n tb=2n ra=100p rb=100p"
    body = Template((DECKS / "flop_seq.sp").read_text()).substitute(
        title=f"{spec.label} probe", kind=kind, corner=corner.name, out=spec.out,
        corner_lib=str(kit.corner_lib_file()), section=corner.mos_section,
        netlist=text.strip(), params=params, temp=repr(corner.temp), sources="\n".join(lines),
        ports=" ".join(ports), cell=cell, load=f"CL {spec.out} 0 {{cl}}")
    param_line = next(line for line in body.splitlines() if line.startswith(".param vdd="))
    st = "".join(f"_{p}{v}" for p, v in spec.state)
    name = "con_" + "".join(ch if ch.isalnum() else "_" for ch in f"{spec.label}{st}_{kind}_{corner.name}")
    return Deck(name=name, text=body, param_line=param_line)


@dataclass(frozen=True)
class Geometry:
    """The fixed part of one (constrained slew, related slew) point of a spec."""
    r1: float            # s: full ramp of the first timed transition
    r2: float            # s: of the second
    f1: float            # input threshold fraction of the first transition's direction
    f2: float
    t_base: float        # s: no timed transition starts before this (the set-up is over)
    lo: float            # s: bracket
    hi: float
    tmax: float          # s: maximum time step

    def times(self, value: float) -> tuple[float, float, float]:
        """(start of the first timed ramp, start of the second, end of the window) of a probe
        at ``value``: the earlier ramp starts at t_base; the window ends SETTLE_BASE +
        SETTLE_PER_F x load after the later ramp ends."""
        d = self.f1 * self.r1 + value - self.f2 * self.r2      # tb - ta
        ta = self.t_base + max(0.0, -d)
        tb = ta + d
        return ta, tb, max(ta + self.r1, tb + self.r2) + SETTLE_BASE + SETTLE_PER_F * PROBE_LOAD_PF * 1e-12


def geometry(spec: ProbeSpec, slew_c: float, slew_r: float, header) -> Geometry:
    """Ramps, bracket and times of one point (slews in library time units)."""
    def ramp(tm: Timed) -> float:
        s = slew_c if tm.constrained else slew_r
        return header.slew_to_ramp(s, rise=tm.level == 1)
    r1, r2 = ramp(spec.first), ramp(spec.second)
    f1 = header.threshold_fractions(rise=spec.first.level == 1)[0]
    f2 = header.threshold_fractions(rise=spec.second.level == 1)[0]
    hi = 0.5 * (r1 + r2) + RELAX_S
    if spec.floor:
        lo = (1 - f1) * r1 + f2 * r2 + FLOOR_EXTRA_S   # the second ramp starts where the first ends
    else:
        lo = -0.5 * (r1 + r2) - LEAD_S
    _, t_prep = prep_times(spec, PROBE_LOAD_PF * 1e-12)
    tmax = min(max(TMAX_PER_RAMP * min(r1, r2), TMAX_MIN), TMAX_MAX)
    return Geometry(float(r1), float(r2), float(f1), float(f2), float(t_prep + GUARD), float(lo), float(hi),
                    float(tmax))


def probe_point(spec: ProbeSpec, g: Geometry, value: float, corner: Corner, label: str) -> Point:
    ta, tb, t_end = g.times(value)
    tstop = float(t_end + GUARD)
    p = dict(vdd=corner.vdd, cl=PROBE_LOAD_PF * 1e-12, ta=ta, tb=tb, ra=g.r1, rb=g.r2)
    vec = ("time", f"v({spec.out.lower()})", f"v({spec.first.pin.lower()})", f"v({spec.second.pin.lower()})")
    return Point(label=f"{label} value={value * 1e12:.3f}ps", params=tuple((k, float(v)) for k, v in p.items()),
                 tran=f"tran 1p {tstop!r} 0 {g.tmax:.3g}", tstop=tstop,
                 vectors=tuple(dict.fromkeys(vec)))


# ------------------------------------------------------------------------------- judging

@dataclass
class ProbeOutcome:
    passed: bool
    delay: float | None      # s: launching crossing to output crossing (None: glitch form or no crossing)
    why: str                 # '' when passed, else the reason
    metric: float | None = None   # the criterion's measure: push-out (delay / reference - 1), or the
    #                               glitch (largest move from the rail / VDD); None when the output
    #                               did not do what the logic says (no crossing, wrong end level)
    error: str | None = None      # the probe could not run (deck, separation, ngspice's message):
    #                               neither a pass nor a fail; passed is False only as a placeholder


def could_not_run(where: str, deck: Deck, value: float, e: Exception) -> ProbeOutcome:
    """The outcome of a probe whose run ngspice could not finish."""
    msg = f"{where}: deck {deck.name} at {value * 1e12:.3f} ps could not run: {e}"
    return ProbeOutcome(False, None, "could not run", None, msg)


def evaluate(spec: ProbeSpec, g: Geometry, value: float, res: dict, vdd: float, header,
             ref_delay: float | None) -> ProbeOutcome:
    """Judge one probe (see the module docstring).  ref_delay None: this is the relaxed
    probe, whose delay becomes the reference; it passes when the output does what the
    logic says."""
    t = res["time"]
    y = res[f"v({spec.out.lower()})"]
    ta, tb, t_end = g.times(value)
    xs = {1: (res[f"v({spec.first.pin.lower()})"], ta, g.r1, spec.first.level == 1, g.f1),
          2: (res[f"v({spec.second.pin.lower()})"], tb, g.r2, spec.second.level == 1, g.f2)}
    cross = {}
    for k, (x, t0, r, rising, f) in xs.items():
        cross[k] = measure.crossing_time(t, x, f * vdd, rising, after=t0 - 1e-15, before=t0 + r + 1e-15)
    if abs((cross[2] - cross[1]) - value) > CROSS_TOL_S:
        raise ConstraintError(f"{spec.label}: simulated separation {(cross[2] - cross[1]) * 1e12:.3f} ps, "
                              f"asked {value * 1e12:.3f} ps")
    t_begin = min(ta, tb)
    o0, o1, o2 = spec.out_levels
    tol = PUSHOUT * vdd
    y_end = float(np.interp(t_end, t, y))
    if abs(y_end - o2 * vdd) > tol:
        return ProbeOutcome(False, None, f"output at {y_end:.3f} V at the end, not at {o2 * vdd:.2f} V")
    win = (t >= t_begin) & (t <= t_end)
    if spec.launch is None:
        dev = float(np.max(np.abs(y[win] - o0 * vdd)))
        if dev > tol:
            return ProbeOutcome(False, None, f"output moved {dev:.3f} V from its rail", dev / vdd)
        return ProbeOutcome(True, None, "", dev / vdd)
    new = spec.out_levels[spec.launch]
    rising = new == 1
    t_l = cross[spec.launch]
    t_start_l = ta if spec.launch == 1 else tb
    frac = header.threshold_fractions(rise=rising)[1]
    try:
        tq = measure.crossing_time(t, y, frac * vdd, rising, after=t_start_l, before=t_end)
    except measure.MeasureError:
        return ProbeOutcome(False, None, "no output crossing")
    delay = tq - t_l
    if spec.launch == 1 and o2 != o1:
        # the output changes twice: it must reach the level between
        seg = (t >= tq) & (t <= t_end)
        peak = float(np.max(y[seg])) if rising else float(np.min(y[seg]))
        if abs(peak - o1 * vdd) > tol:
            return ProbeOutcome(False, delay, f"output reached {peak:.3f} V, not {o1 * vdd:.2f} V")
    if ref_delay is None:
        return ProbeOutcome(True, delay, "", 0.0)
    push = delay / ref_delay - 1
    if push > PUSHOUT:
        return ProbeOutcome(False, delay, f"push-out {push:.1%}", push)
    return ProbeOutcome(True, delay, "", push)


SCORE_FLOOR = 1e-4        # a push-out (or glitch) below this scores as this (a finite score)


def score(o: ProbeOutcome) -> float | None:
    """The search's score of a probe (etwave.search, the false-position steps): ln(PUSHOUT /
    metric), >= 0 exactly where the metric meets the criterion, growing as the probe gets
    easier; None where the probe has no metric (no output crossing, wrong end level)."""
    if o.metric is None:
        return None
    return math.log(PUSHOUT / max(o.metric, SCORE_FLOOR))


# ------------------------------------------------------------------------------- searches

@dataclass
class SearchJob:
    spec: ProbeSpec
    deck: Deck
    slew_c: float
    slew_r: float
    geom: Geometry
    label: str
    guess: float | None = None           # s: levels 1, 2: the bracket is guess +- GUESS_HALF_WIDTH_S[level]
    level: int = 0
    known_fail: float | None = None      # s: a value this spec is known to fail at (a state probed at
    #                                      the value another state needs): the search stays above it
    ref_delay: float | None = None
    failed_runs: int = 0                 # probes that could not run (the first one stops the search)
    result: SearchResult | None = None
    error: str | None = None             # why the search stopped without a value (a probe could not run)

    def generator(self):
        g = self.geom
        if self.guess is None:
            return bisect(g.lo, g.hi, RESOLUTION_S, MAX_PROBES, name=self.label, floor=self.spec.floor)
        w = GUESS_HALF_WIDTH_S[self.level]
        least = g.lo if self.known_fail is None else self.known_fail
        if not g.lo <= least < g.hi:
            raise SearchError(f"{self.label}: the value known to fail, {least!r}, is outside [{g.lo!r}, {g.hi!r})")
        lo = min(max(self.guess - w, least), g.hi - 2 * RESOLUTION_S)
        if lo < least:                   # within two resolutions of the relaxed value
            lo = least
        hi = max(min(self.guess + w, g.hi), min(lo + 2 * RESOLUTION_S, g.hi))
        # the relaxed probe gives the push-out form its reference delay; the glitch form has none
        ref = g.hi if self.spec.launch is not None else None
        return bisect(lo, hi, RESOLUTION_S, MAX_PROBES, name=self.label, floor=self.spec.floor and least == g.lo,
                      reference=ref, limits=(least, g.hi), check_ends=False)


def run_searches(jobs: list[SearchJob], header, corner: Corner, run_root: Path,
                 workers: int | None = None, stats: RunStats | None = None,
                 progress: Callable | None = None) -> list[SearchJob]:
    """Run every search side by side: each round simulates the next probe of every search
    that is not finished, in one parallel ngspice run."""
    gens = {}
    pending: dict[int, float] = {}
    for i, j in enumerate(jobs):
        gen = j.generator()
        gens[i] = gen
        pending[i] = next(gen)
    with WorkerPool(Path(run_root), workers) as pool:
        while pending:
            pending = _round(jobs, gens, pending, header, corner, run_root, pool, stats, progress)
    return jobs


def _round(jobs, gens, pending, header, corner, run_root, pool, stats, progress) -> dict[int, float]:
    """One probe of every unfinished search; the next values to probe."""
    if True:
        order = sorted(pending)
        sims = [(jobs[i].deck, probe_point(jobs[i].spec, jobs[i].geom, pending[i], corner, jobs[i].label))
                for i in order]
        # a few probes of one deck per task, so that a worker loads each deck rarely
        chunk = max(1, len(sims) // (3 * pool.workers))
        results = simulate(sims, run_root, stats=stats, progress=progress, keep_errors=True, pool=pool,
                           chunk=chunk)
        nxt = {}
        for i, res in zip(order, results):
            j = jobs[i]
            v = pending[i]
            if isinstance(res, SimulationError):
                # could not run: never a verdict; the search stops here without a value
                j.failed_runs += 1
                j.error = could_not_run(j.label, j.deck, v, res).error
                gens[i].close()
                continue
            o = evaluate(j.spec, j.geom, v, res, corner.vdd, header, j.ref_delay)
            if j.ref_delay is None and j.spec.launch is not None and o.passed:
                j.ref_delay = o.delay
            ok = o.passed
            try:
                nxt[i] = gens[i].send((ok, score(o)))
            except StopIteration as stop:
                j.result = stop.value
            except SearchError as e:
                raise SearchError(f"{e} (deck {j.deck.name})") from None
        return nxt


@dataclass
class ConstraintTable:
    spec: ProbeSpec                      # the first side state's (table_key, label, axes)
    index_1: list[float]                 # constrained pin transition (library time unit)
    index_2: list[float] | None          # related pin transition; None for a pulse width
    values: np.ndarray                   # library time unit; (n1, n2) or (n1,): the worst state's
    steps: np.ndarray                    # probes per point (every state's)
    floors: int = 0                      # points whose value is the pulse's floor
    failed_runs: int = 0                 # probes whose run ngspice could not finish
    errors: list[str] = field(default_factory=list)   # points that could not run: no table to write
    states: list[ProbeSpec] = field(default_factory=list)   # every side state (state_specs); the
    #                                    first is spec; empty: spec alone
    pick: np.ndarray | None = None       # per point, the index in states of the state whose search
    #                                    gave the value (the worst)

    def __post_init__(self):
        if not self.states:
            self.states = [self.spec]
        if self.states[0] != self.spec:
            raise ConstraintError(f"{self.spec.label}: the first state is not the table's spec")


def _interp_guess(axis1, axis2, solved: dict, sub1: list[int], sub2: list[int] | None, p) -> float:
    """Linear (1-D) or bilinear interpolation of the solved values on the sub-grid
    sub1 x sub2 (indices into the axes) at point p (indices)."""
    x = axis1[p[0]]
    a1 = [axis1[i] for i in sub1]
    k = min(max(int(np.searchsorted(a1, x, side="right")) - 1, 0), len(sub1) - 2)
    u = (x - a1[k]) / (a1[k + 1] - a1[k])
    if sub2 is None:
        return (1 - u) * solved[(sub1[k],)] + u * solved[(sub1[k + 1],)]
    y = axis2[p[1]]
    a2 = [axis2[j] for j in sub2]
    m = min(max(int(np.searchsorted(a2, y, side="right")) - 1, 0), len(sub2) - 2)
    v = (y - a2[m]) / (a2[m + 1] - a2[m])
    c = lambda i, j: solved[(sub1[i], sub2[j])]   # noqa: E731
    return ((1 - u) * (1 - v) * c(k, m) + (1 - u) * v * c(k, m + 1) + u * (1 - v) * c(k + 1, m)
            + u * v * c(k + 1, m + 1))


def characterise(specs: list[ProbeSpec], netlist: "Path | dict[str, Path]", kind: str, corner: Corner, header,
                 index_1: Sequence[float], index_2: Sequence[float], run_root: Path,
                 workers: int | None = None, stats: RunStats | None = None,
                 progress: Callable | None = None, coarse: Sequence[float] | None = None,
                 pulse_axis: Sequence[float] | None = None) -> list[ConstraintTable]:
    """A table per table group of specs (table_groups: one spec per side state) over index_1
    (constrained slew) x index_2 (related slew); a pulse width over pulse_axis (default
    index_1) only.  netlist: one path, or {cell: path} (all cells' searches run side by side).
    Each point's value is the least separation that passes in every side state (the worst
    state's least passing separation), and the table records which state that was (pick).

    In levels.  First the ends of the axes (the corner points of every table) are searched
    over the whole bracket, in every state.  Then the points of the coarse axis (the slews of
    ``coarse`` that lie on the axes, e.g. the kit's), then every other point of the axes, then
    the rest; each from a bracket of GUESS_HALF_WIDTH_S[level] either side of the
    interpolation (bilinear) of the table's values at the points of the level before, after a
    probe at the relaxed value (the whole bracket's upper end) that gives the push-out form its
    reference delay.  Such a bracket's ends are probed only where the halvings inside it did
    not show a pass and a fail; one that does not hold the boundary moves, doubling, within
    the whole bracket (etwave.search.bisect, check_ends False, limits).

    At these later levels one state is searched first: the worst at the nearest point of the
    level before.  Every other state is then probed at the value found (with its own relaxed
    probe): where it passes there, the value holds for it too (a larger value passes wherever
    a smaller one does, the search's own premise); where it fails, it is searched from that
    value up, and the point takes the largest value found.  So every answer is a bracket of
    RESOLUTION_S with a probed pass at its upper end in every state and a probed fail at its
    lower end in the worst state.  A point whose probe could not run stops its table: no later
    level is searched for it, and the table comes back with its errors (each names the point,
    deck, separation and ngspice's message) and NaN values."""
    tu = header.time_unit
    groups = table_groups(specs)
    nets = netlist if isinstance(netlist, dict) else {s.arc.cell: netlist for s in specs}
    decks = {s: probe_deck(s, nets[s.arc.cell], corner, kind) for s in specs}

    def level_axes(ax):
        n = len(ax)
        ends = [0, n - 1]
        mid = sorted(set(ends) | {i for i, x in enumerate(ax) if coarse is not None and
                                  any(abs(x - c) <= 1e-9 for c in coarse)})
        half = sorted(set(mid) | set(range(0, n, 2)))
        return [ends, mid, half, list(range(n))]

    def axes(s):
        """(axis 1, axis 2 or None) of a spec's table: a pulse width's on pulse_axis if given."""
        return (list(pulse_axis) if s.floor and pulse_axis is not None else list(index_1),
                None if s.floor else list(index_2))

    def slews(s, p):
        a1, a2 = axes(s)
        sc = a1[p[0]]
        return sc, (a2[p[1]] if a2 is not None else sc)

    def job(s, p, guess=None, level=0, known_fail=None):
        sc, sr = slews(s, p)
        return SearchJob(s, decks[s], sc, sr, geometry(s, sc, sr, header),
                         f"{s.label} [{s.state_label}] {kind} slew_c={sc:g} slew_r={sr:g}", guess=guess,
                         level=level, known_fail=known_fail)

    # per group: point -> [value (s), picked state, probes, floor]
    solved: list[dict] = [dict() for _ in groups]
    failed = [0] * len(groups)
    stopped: dict[int, list[str]] = {}

    def stop(n, msg):
        stopped.setdefault(n, []).append(msg)

    for lvl in range(4):
        # the points of this level, and the states searched first at each
        todo: list[tuple[int, tuple, float | None, list[int]]] = []
        for n, grp in enumerate(groups):
            if n in stopped:
                continue
            a1, a2 = axes(grp[0])
            L1 = level_axes(a1)
            L2 = level_axes(a2) if a2 is not None else None
            pts = [(i,) for i in L1[lvl]] if a2 is None else [(i, j) for i in L1[lvl] for j in L2[lvl]]
            prev = list(solved[n])
            for p in pts:
                if p in solved[n]:
                    continue
                if lvl == 0:
                    todo.append((n, p, None, list(range(len(grp)))))
                    continue
                vals = {q: v[0] for q, v in solved[n].items()}
                g = _interp_guess(a1, a2, vals, L1[lvl - 1], None if a2 is None else L2[lvl - 1], p)
                near = min(prev, key=lambda q: sum(abs(x - y) for x, y in zip(q, p)))
                todo.append((n, p, g, [solved[n][near][1]]))
        if not todo:
            continue
        # 1. the first states' searches
        batch = [(n, p, k, job(groups[n][k], p, g, lvl)) for n, p, g, ks in todo for k in ks]
        run_searches([j for *_, j in batch], header, corner, run_root, workers, stats, progress)
        found: dict[tuple, dict[int, SearchJob]] = {}
        for n, p, k, j in batch:
            failed[n] += j.failed_runs
            if j.error is not None:
                stop(n, j.error)
            found.setdefault((n, p), {})[k] = j
        # 2. every other state at the value found (levels after the first)
        later = [(n, p, k) for n, p, g, ks in todo if n not in stopped for k in range(len(groups[n]))
                 if k not in ks]
        best = {}
        for (n, p), js in found.items():
            if n in stopped:
                continue
            k, j = max(js.items(), key=lambda kj: (kj[1].result.value, -kj[0]))
            best[(n, p)] = j.result.value
        fails = []
        if later:
            outs = _probe_at([(groups[n][k], decks[groups[n][k]], *slews(groups[n][k], p), best[(n, p)])
                              for n, p, k in later], kind, corner, header, run_root, workers, stats, progress)
            for (n, p, k), (o, relaxed) in zip(later, outs):
                if n in stopped:
                    continue
                if o.error is not None or relaxed.error is not None:
                    failed[n] += 1
                    stop(n, o.error or relaxed.error)
                    continue
                if not relaxed.passed:
                    raise SearchError(f"{groups[n][k].label} [{groups[n][k].state_label}] {kind} at slews "
                                      f"{slews(groups[n][k], p)}: the probe fails at the relaxed value "
                                      f"({relaxed.why}): no value passes")
                found[(n, p)][k] = None                  # passes at the value found: 2 probes
                if not o.passed:
                    fails.append((n, p, k))
        # 3. the states that fail there, searched from that value up
        if fails:
            batch3 = [(n, p, k, job(groups[n][k], p, best[(n, p)] + GUESS_HALF_WIDTH_S[lvl], lvl,
                                    known_fail=best[(n, p)])) for n, p, k in fails]
            run_searches([j for *_, j in batch3], header, corner, run_root, workers, stats, progress)
            for n, p, k, j in batch3:
                failed[n] += j.failed_runs
                if j.error is not None:
                    stop(n, j.error)
                found[(n, p)][k] = j
        for (n, p), js in found.items():
            if n in stopped:
                continue
            searched = {k: j for k, j in js.items() if j is not None}
            k, j = max(searched.items(), key=lambda kj: (kj[1].result.value, -kj[0]))
            probes = sum(j.result.steps for j in searched.values()) + 2 * sum(1 for j in js.values() if j is None)
            solved[n][p] = [j.result.value, k, probes, bool(j.result.floor)]
    out = []
    for n, grp in enumerate(groups):
        s = grp[0]
        a1, a2 = axes(s)
        shape = (len(a1),) if a2 is None else (len(a1), len(a2))
        vals = np.full(shape, np.nan)
        steps = np.zeros(shape, dtype=int)
        pick = np.full(shape, -1, dtype=int)
        floors = 0
        for p, (v, k, probes, fl) in solved[n].items():
            vals[p] = v / tu
            steps[p] = probes
            pick[p] = k
            floors += int(fl)
        if n in stopped:
            vals[:] = np.nan
        out.append(ConstraintTable(s, a1, a2, vals, steps, floors, failed[n], stopped.get(n, []),
                                   list(grp), pick))
    return out


def _probe_at(items, kind, corner, header, run_root, workers, stats, progress) -> list[tuple[ProbeOutcome, ProbeOutcome]]:
    """(outcome at the value, relaxed outcome) of each (spec, deck, slew_c, slew_r, value): one
    relaxed probe and one at the value, judged with the push-out criterion; a run ngspice
    could not finish gives an outcome with its error (could_not_run), never a verdict."""
    sims = []
    geoms = []
    for spec, deck, sc, sr, value in items:
        g = geometry(spec, sc, sr, header)
        geoms.append(g)
        lab = f"{spec.label} [{spec.state_label}] {kind} slew_c={sc:g} slew_r={sr:g}"
        sims.append((deck, probe_point(spec, g, g.hi, corner, lab)))
        sims.append((deck, probe_point(spec, g, value, corner, lab)))
    res = simulate(sims, run_root, workers=workers, stats=stats, progress=progress, keep_errors=True)
    out = []
    for i, ((spec, deck, sc, sr, value), g) in enumerate(zip(items, geoms)):
        where = f"{spec.label} [{spec.state_label}] {kind} slew_c={sc:g} slew_r={sr:g}"
        rel, at = res[2 * i], res[2 * i + 1]
        if isinstance(rel, SimulationError):
            r = could_not_run(where, deck, g.hi, rel)
            out.append((r, r))
            continue
        relaxed = evaluate(spec, g, g.hi, rel, corner.vdd, header, None)
        if isinstance(at, SimulationError):
            out.append((could_not_run(where, deck, value, at), relaxed))
            continue
        out.append((evaluate(spec, g, value, at, corner.vdd, header, relaxed.delay if relaxed.passed else None),
                    relaxed))
    return out


# ------------------------------------------------------------------------------- direct checks

@dataclass
class Check:
    """One direct probe at a given value, with its relaxed probe (for the reference delay)."""
    spec: ProbeSpec
    slew_c: float                 # library time unit
    slew_r: float
    value: float                  # s
    outcome: ProbeOutcome | None = None
    relaxed: ProbeOutcome | None = None


def run_checks(checks: list[Check], netlist: "Path | dict[str, Path]", kind: str, corner: Corner, header, run_root: Path,
               workers: int | None = None, stats: RunStats | None = None,
               progress: Callable | None = None) -> list[Check]:
    """Simulate every check at its value and at the relaxed value of its point (one relaxed
    probe per spec and point), and judge it with the push-out criterion.  A run ngspice
    cannot finish could not run: its outcome carries the error (ProbeOutcome.error), never a
    verdict; a relaxed probe that fails or could not run is an error (the point has no
    reference), never a pass."""
    decks = {}
    index: dict[tuple, int] = {}
    sims = []
    geoms = {}

    def add(spec, g, value, lab) -> int:
        key = (spec, g, value)
        if key not in index:
            index[key] = len(sims)
            sims.append((decks[spec], probe_point(spec, g, value, corner, lab)))
        return index[key]

    refs = []
    nets = netlist if isinstance(netlist, dict) else {c.spec.arc.cell: netlist for c in checks}
    for c in checks:
        if c.spec not in decks:
            decks[c.spec] = probe_deck(c.spec, nets[c.spec.arc.cell], corner, kind)
        g = geometry(c.spec, c.slew_c, c.slew_r, header)
        geoms[id(c)] = g
        lab = f"{c.spec.label} {kind} slew_c={c.slew_c:g} slew_r={c.slew_r:g}"
        refs.append((add(c.spec, g, g.hi, lab), add(c.spec, g, c.value, lab)))
    res = simulate(sims, run_root, workers=workers, stats=stats, progress=progress, keep_errors=True)
    for c, (kr, kv) in zip(checks, refs):
        g = geoms[id(c)]
        rel, at = res[kr], res[kv]
        where = f"{c.spec.label} at slew_c={c.slew_c:g} slew_r={c.slew_r:g}"
        if isinstance(rel, SimulationError):
            raise ConstraintError(f"{where}: the relaxed probe did not run: {rel}")
        c.relaxed = evaluate(c.spec, g, g.hi, rel, corner.vdd, header, None)
        if not c.relaxed.passed:
            raise ConstraintError(f"{where}: the relaxed probe fails ({c.relaxed.why})")
        if isinstance(at, SimulationError):
            c.outcome = could_not_run(where, decks[c.spec], c.value, at)
        else:
            c.outcome = evaluate(c.spec, g, c.value, at, corner.vdd, header, c.relaxed.delay)
    return checks

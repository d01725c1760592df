"""Stimulus plans: the input waveforms of one transient that makes a group of delay arcs
of one output pin happen, built from the arcs' logic (etwave.arcs.Arc), never from pin
names.

A plan covers one output pin and one clock sensitisation (a clock arc with its side
inputs), and optionally the clear and preset arcs of that pin.  In time order:

1. start: every input at the clock arc's side-input level, the clock at its level
   before its active edge, the data pin at the value opposite to the initial state, and
   the initialising asynchronous pin (the clear if the cell has one, else the preset)
   asserted; it is released at 0.2 ns (fast ramp).  The stored state is now s0.
2. clock edge E1 captures 1 - s0, clock edge E2 captures s0: the clock arc's two output
   edges (each a measured event).  Between edges the clock returns to its idle level and
   the data pin changes (fast ramps, together), 0.5 ns before the next active edge.
3. for each asynchronous arc (clear, then preset), once in each state of the logic in
   which it happens (Arc.states: the clock at either level, next_state at either value):
   if the state is already the one the arc drives to, or the arc's state holds the clock
   at its active level, one more clock edge (with the clock arc's side inputs) captures the
   other value (not measured), and the clock stays at its active level if the state asks
   for it; then every other input moves to that state's levels, and the arc's pin is
   asserted with the point's ramp (measured event, tagged with its state) and released
   again (fast).

Measured transitions use the point's ramp (the input slew of the table index); set-up
transitions use a fixed fast ramp RAMP_FAST.  Every transition's start time is a
`.param` (t1, t2, ...), so one loaded deck serves every (slew, load) point through
alterparam.  A measured event's window is its ramp plus SETTLE_BASE + SETTLE_PER_F x load;
the measurement checks that the output settled within it (a window too short is an
error, never a value).
"""
from __future__ import annotations

from dataclasses import dataclass, field

from .arcs import Arc

RAMP_FAST = 50e-12        # s: set-up transitions (data, clock back to idle, async release)
T_RELEASE = 0.2e-9        # s: the initialising asynchronous pin is released here
T_FIRST = 1.0e-9          # s: first step
PREP_GAP = 0.5e-9         # s: after a set-up transition, before the next step
SETTLE_BASE = 0.7e-9      # s: a measured event's window is ramp + SETTLE_BASE + SETTLE_PER_F * load
SETTLE_PER_F = 1.5e4      # s/F (15 ns per pF)


class PlanError(ValueError):
    """Arcs that no plan can be built for (missing stimulus fields, arcs of other pins)."""


@dataclass(frozen=True)
class Transition:
    pin: str
    level: int          # the level after the transition
    param: str          # the .param holding its start time
    fast: bool          # True: RAMP_FAST; False: the point's ramp


@dataclass(frozen=True)
class Event:
    """A measured event: the related pin's transition and the output edge it must cause."""
    arc: Arc
    related_edge: str   # 'rise' or 'fall'
    out_edge: str       # 'rise' or 'fall'
    param: str          # start-time param of the related pin's transition
    state: tuple[tuple[str, int], ...] = ()   # the side-input levels it is measured in


@dataclass(frozen=True)
class Step:
    transitions: tuple[Transition, ...]
    window: str         # 'measure': ramp + settle; 'settle': RAMP_FAST + settle (a set-up
    #                     step that switches the output); 'prep': RAMP_FAST + PREP_GAP


@dataclass
class Plan:
    cell: str
    pin: str                         # the output pin
    inverted: bool                   # True if the pin shows the inverse of the state
    inputs: tuple[str, ...]          # every input pin that gets a source
    initial: dict[str, int]
    steps: list[Step] = field(default_factory=list)
    events: list[Event] = field(default_factory=list)
    release_param: str | None = None  # the initial asynchronous release (at T_RELEASE)
    release_pin: str | None = None

    @property
    def params(self) -> list[str]:
        out = [t.param for s in self.steps for t in s.transitions]
        if self.release_param:
            out.insert(0, self.release_param)
        return out

    def times(self, ramp: float, load: float) -> tuple[dict[str, float], float]:
        """Start time (s) of every transition param, and the stop time, for one point."""
        settle = SETTLE_BASE + SETTLE_PER_F * load
        out: dict[str, float] = {}
        if self.release_param:
            out[self.release_param] = T_RELEASE
        t = T_FIRST
        for s in self.steps:
            for tr in s.transitions:
                out[tr.param] = t
            t += {"measure": ramp + settle, "settle": RAMP_FAST + settle,
                  "prep": RAMP_FAST + PREP_GAP}[s.window]
        return out, t

    def sources(self) -> str:
        """SPICE voltage sources (PWL) of every input, in terms of the params vdd, ramp, rampf."""
        lines = []
        for pin in self.inputs:
            level = self.initial[pin]
            pts = [f"0 {_v(level)}"]
            trs = [(None, self.release_param)] if pin == self.release_pin else []
            for s in self.steps:
                for tr in s.transitions:
                    if tr.pin == pin:
                        trs.append((tr, tr.param))
            for tr, p in trs:
                new = (1 - level) if tr is None else tr.level
                if new == level:
                    raise PlanError(f"plan for {self.cell}/{self.pin}: {pin} moves to the level it has")
                r = "rampf" if tr is None or tr.fast else "ramp"
                pts.append(f"{{{p}}} {_v(level)} {{{p}+{r}}} {_v(new)}")
                level = new
            lines.append(f"V_{pin} {pin} 0 PWL({' '.join(pts)})")
        return "\n".join(lines)


def _v(level: int) -> str:
    return "{vdd}" if level else "0"


def _edge(after: int) -> str:
    return "rise" if after else "fall"


def build(clock_arc: Arc, async_arcs: list[Arc], inputs: list[str], inverted: bool,
          clock_idle: int, init: tuple[str, int, int] | None) -> Plan:
    """The plan of one output pin for a clock arc (with its side inputs) and the clear and
    preset arcs of the same pin (each with its side inputs).

    inverted: the pin shows the inverse of the stored state.  clock_idle: the clock's level
    before its active edge.  init: (async pin, its asserted level, the state it sets) that
    initialises the state (the clear, or the preset), or None if the cell has none.  Asynchronous
    arcs of the output: a 'clear' arc drives the pin low, a 'preset' arc drives it high."""
    a = clock_arc
    if a.timing_type not in ("rising_edge", "falling_edge") or not a.data_pin or a.related_edge is None:
        raise PlanError(f"{a.label}: not a clock arc with a data pin and an edge")
    clk, data = a.related_pin, a.data_pin
    side = a.side()
    for p in inputs:
        if p not in side and p not in (clk, data):
            raise PlanError(f"{a.label}: no side-input level for {p}")
    plan = Plan(cell=a.cell, pin=a.pin, inverted=inverted, inputs=tuple(inputs), initial={})
    levels = {p: side[p] for p in inputs if p in side}
    levels[clk] = clock_idle
    if (clock_idle == 0) != (a.related_edge == "rise"):
        raise PlanError(f"{a.label}: clock idle level {clock_idle} and active edge {a.related_edge} disagree")
    n = [0]

    def param() -> str:
        n[0] += 1
        return f"t{n[0]}"

    def move(pin: str, level: int, fast: bool = True) -> Transition | None:
        if levels[pin] == level:
            return None
        levels[pin] = level
        return Transition(pin, level, param(), fast)

    def prep(changes: dict[str, int]) -> None:
        """Set-up transitions; they join the previous set-up step when it moved none of the
        same pins (the clock going back to idle and the next data value start together)."""
        trs = [t for p, lv in sorted(changes.items()) if (t := move(p, lv)) is not None]
        if not trs:
            return
        last = plan.steps[-1] if plan.steps else None
        if last is not None and last.window == "prep" and not ({t.pin for t in last.transitions}
                                                                 & {t.pin for t in trs}):
            plan.steps[-1] = Step(last.transitions + tuple(trs), "prep")
        else:
            plan.steps.append(Step(tuple(trs), "prep"))

    # state after initialisation
    state: int | None = None
    if init is not None:
        ipin, iasserted, s0 = init
        if ipin in (clk, data) or s0 not in (0, 1) or iasserted not in (0, 1):
            raise PlanError(f"{a.label}: cannot initialise with {init}")
        levels[ipin] = iasserted
        plan.release_param = "t0"
        plan.release_pin = ipin

    def out_level(st: int) -> int:
        return 1 - st if inverted else st

    def clock_in(value: int, arc: Arc | None, stay: bool = False) -> None:
        """The clock's active edge with the data pin at value (the clock arc's side inputs
        set); it goes back to idle unless ``stay``."""
        nonlocal state
        prep({data: value})
        t = move(clk, 1 - clock_idle, fast=arc is None)
        before = state
        plan.steps.append(Step((t,), "measure" if arc is not None else "settle"))
        if arc is not None:
            if before is None or before == value:
                raise PlanError(f"{arc.label}: the captured value does not change the state")
            plan.events.append(Event(arc, a.related_edge, _edge(out_level(value)), t.param))
        state = value
        if not stay:
            prep({clk: clock_idle})

    # the initial levels: the release happens on its own param
    if init is not None:
        levels[data] = 1 - s0
        plan.initial = dict(levels)
        levels[init[0]] = 1 - init[1]
        state = s0
    else:
        levels[data] = 0
        plan.initial = dict(levels)
        clock_in(0, None)
        state = 0
    start = state
    clock_in(1 - start, a)
    clock_in(start, a)
    for arc in async_arcs:
        if arc.pin != a.pin or arc.timing_type not in ("clear", "preset"):
            raise PlanError(f"{arc.label}: not an asynchronous arc of {a.pin}")
        if arc.related_edge is None:
            raise PlanError(f"{arc.label}: no related edge")
        drives_pin_to = 0 if arc.timing_type == "clear" else 1
        to_state = 1 - drives_pin_to if inverted else drives_pin_to
        asserted = 1 if arc.related_edge == "rise" else 0
        # every state of the logic in which the arc happens (Arc.states), one after the other
        for aside in arc.states_of(_edge(drives_pin_to)):
            want_clk = aside.get(clk, clock_idle)
            if want_clk not in (0, 1):
                raise PlanError(f"{arc.label}: no clock level in the state {aside}")
            if state == to_state or want_clk != clock_idle:
                # the stored state must be the other one, captured by a clock edge with the
                # clock arc's side inputs; the clock stays at its active level if the state
                # asks for it (no capture happens as the other inputs then move)
                if levels[clk] != clock_idle:
                    prep({clk: clock_idle})
                prep({p: side[p] for p in side})
                clock_in(1 - to_state, None, stay=want_clk != clock_idle)
            elif levels[clk] != clock_idle:
                prep({clk: clock_idle})
            prep({p: aside[p] for p in inputs if p in aside and p not in (arc.related_pin, clk)})
            t = move(arc.related_pin, asserted, fast=False)
            if t is None:
                raise PlanError(f"{arc.label}: {arc.related_pin} is already asserted")
            plan.steps.append(Step((t,), "measure"))
            plan.events.append(Event(arc, arc.related_edge, _edge(drives_pin_to), t.param,
                                     tuple(sorted({**aside, clk: want_clk}.items()))))
            state = to_state
            prep({arc.related_pin: 1 - asserted})
    if levels[clk] != clock_idle:
        prep({clk: clock_idle})
    return plan



def plans_for_cell(logic, arcs: list[Arc]) -> list[Plan]:
    """The plans that measure every simulated delay arc of a cell (etwave.logic.CellLogic
    and its derived arcs); a latch or statetable cell's come from plans_for_level_cell.  For a
    flip-flop:  One plan per output pin and conditional clock arc; the clear and
    preset arcs of the pin ride on the plan of its first clock arc (unconditional, else the
    first by when string).  Unconditional arcs that stand for conditional ones are not
    simulated (characterise.combine_default)."""
    from .logic import LogicError, is_level_sensitive, literal, output_inverted
    ff = logic.ff
    if ff is None and is_level_sensitive(logic):
        return plans_for_level_cell(logic, arcs)
    if ff is None:
        raise PlanError(f"{logic.name}: no ff, latch or statetable group; no plan")
    try:
        clk_pin, clk_active = literal(ff.clocked_on, f"{logic.name} clocked_on")
        clear = literal(ff.clear, f"{logic.name} clear") if ff.clear is not None else None
        preset = literal(ff.preset, f"{logic.name} preset") if ff.preset is not None else None
    except LogicError as e:
        raise PlanError(str(e)) from None
    clock_idle = 1 - clk_active
    if clear is not None:
        init = (clear[0], clear[1], 0)
    elif preset is not None:
        init = (preset[0], preset[1], 1)
    else:
        init = None
    plans = []
    delay = [a for a in arcs if a.is_delay and not a.default_of]
    for pin in sorted({a.pin for a in delay}):
        try:
            inverted = output_inverted(logic, pin)
        except LogicError as e:
            raise PlanError(str(e)) from None
        mine = [a for a in delay if a.pin == pin]
        clocks = sorted((a for a in mine if a.timing_type in ("rising_edge", "falling_edge")),
                        key=lambda a: (a.when is not None, a.when or ""))
        asyncs = sorted((a for a in mine if a.timing_type in ("clear", "preset")),
                        key=lambda a: (a.timing_type != "clear", a.related_pin))
        other = [a for a in mine if a not in clocks and a not in asyncs]
        if other or not clocks:
            raise PlanError(f"{logic.name}/{pin}: arcs no plan measures: {[a.label for a in other] or 'no clock arc'}")
        for n, c in enumerate(clocks):
            plans.append(build(c, asyncs if n == 0 else [], list(logic.inputs), inverted, clock_idle, init))
    return plans


# ----------------------------------------------------------------------------------------
# Level-sensitive cells (a latch group or a statetable)

def _start_levels(logic) -> tuple[dict[str, int], dict[str, int]]:
    """The first input assignment (names sorted, 0 before 1, the first most significant)
    under which the cell's state is the same from every state it can hold: the transient's
    operating point at time 0 then has one solution (a transparent latch, or a clear)."""
    from .logic import assignments, stable_state, state_space
    for a in assignments(logic.inputs):
        ends = [stable_state(logic, a, s) for s in state_space(logic)]
        if all(e == ends[0] for e in ends):
            return dict(a), ends[0]
    raise PlanError(f"{logic.name}: no input levels decide the stored state; no start for a plan")


def _toggle_out(logic, pin: str, levels: dict, state: dict, x: str) -> tuple[dict, dict, int, int]:
    from .logic import output_value, stable_state
    b = {**levels, x: 1 - levels[x]}
    t = stable_state(logic, b, state)
    return b, t, output_value(logic, pin, levels, state), output_value(logic, pin, b, t)


def _path_to(logic, levels: dict, state: dict, goal) -> list[str]:
    """The shortest list of single-input toggles (breadth first, inputs by name) from
    (levels, state) to a configuration where goal(levels, state) holds."""
    from .logic import shortest_toggles, stable_state

    def step(lv, st, x, v):
        b = {**lv, x: v}
        return b, stable_state(logic, b, st)
    path = shortest_toggles(levels, state, goal, step)
    if path is None:
        raise PlanError(f"{logic.name}: no sequence of input changes reaches the configuration an arc needs")
    return path


def plans_for_level_cell(logic, arcs: list[Arc]) -> list[Plan]:
    """One plan per output pin of a latch or statetable cell, measuring every delay arc of
    that pin, each output edge of each arc once in each state of the logic in which it
    happens (Arc.states), in the order of the arcs.

    The plan starts in the configuration of _start_levels.  Before each measured event the
    inputs are brought, one fast set-up transition per step (no two pins move together, so
    no set-up step races another), to the nearest configuration (breadth-first search over
    single-input changes, evaluated with the cell's logic) in which: every side input of the
    arc is at its level, the related pin is at the level before its edge, and changing the
    related pin moves the output in the event's direction.  So a latch's D->Q events happen
    with the latch held open since the step before (the enable does not move during
    them), and its enable events with D set while the latch was closed.  The logic of each
    step is checked as the plan is built: an event whose output edge the logic does not give
    is an error."""
    delay = [a for a in arcs if a.is_delay]
    if any(a.default_of for a in delay):
        raise PlanError(f"{logic.name}: unconditional arcs standing for conditional ones are not "
                        f"planned for level-sensitive cells")
    plans = []
    for pin in sorted({a.pin for a in delay}):
        levels, state = _start_levels(logic)
        plan = Plan(cell=logic.name, pin=pin, inverted=False, inputs=tuple(logic.inputs),
                    initial=dict(levels))
        n = [0]

        def trans(x: str, new: int, fast: bool) -> Transition:
            n[0] += 1
            return Transition(x, new, f"t{n[0]}", fast)

        for a, out_edge, side in ((a, e, st) for a in delay if a.pin == pin
                                  for e in a.out_edges for st in a.states_of(e)):
            rel = a.related_pin
            if a.related_edge is not None:
                before = 0 if a.related_edge == "rise" else 1
            else:
                before = None

            def goal(lv, st, a=a, side=side, rel=rel, before=before, out_edge=out_edge):
                if any(lv[p] != v for p, v in side.items()):
                    return False
                if before is not None and lv[rel] != before:
                    return False
                _, _, o0, o1 = _toggle_out(logic, pin, lv, st, rel)
                return o0 != o1 and _edge(o1) == out_edge

            for x in _path_to(logic, levels, state, goal):
                b, t, o0, o1 = _toggle_out(logic, pin, levels, state, x)
                plan.steps.append(Step((trans(x, b[x], True),), "settle" if o0 != o1 else "prep"))
                levels, state = b, t
            b, t, o0, o1 = _toggle_out(logic, pin, levels, state, rel)
            if o0 == o1 or _edge(o1) != out_edge:
                raise PlanError(f"{a.label}: the planned change of {rel} does not give {pin} {out_edge}")
            tr = trans(rel, b[rel], False)
            plan.steps.append(Step((tr,), "measure"))
            plan.events.append(Event(a, _edge(b[rel]), out_edge, tr.param, tuple(sorted(side.items()))))
            levels, state = b, t
        plans.append(plan)
    return plans

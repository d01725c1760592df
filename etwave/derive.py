"""The timing arcs of a flip-flop, a latch or a clock gate, derived from its logic
(etwave.logic.CellLogic).  Flip-flops: the rules below; latches and statetable cells:
``derive_level`` (section "Level-sensitive cells" at the end).

Nothing here is listed per cell: every arc and every stimulus level comes from
evaluating the cell's ff expressions and pin functions.  The rules (one for all
cells):

Delay arcs, for each output pin whose function is a state variable (IQ or IQN);
any other output function is an error (``DeriveError``):

* Clock arcs.  related_pin is the pin of ``clocked_on`` ("CLK": rising_edge,
  related edge rise; "!CLK" or "CLK'": falling_edge, related edge fall), sense
  non_unate, output edges rise and fall.  If an input of next_state is a mux
  select (next_state with it at 1 and with it at 0 is each a single input, and the
  two inputs differ), there is one conditional arc per select level, when "S"
  (sdf_cond "S == 1'b1") and when "!S" (sdf_cond "S == 1'b0"), and an unconditional
  arc whose ``default_of`` is ("S", "!S").  More than one select is an error, and so
  is a next_state whose data paths (the inputs it can pass on unchanged with clear
  and preset inactive, the select itself not counted) are not exactly one input (no
  select) or exactly the select's two inputs: a 4:1 mux or an AND of two data inputs is refused, not
  guessed.
* Clear and preset arcs.  For each of clear and preset, to each state-variable
  output: the pin of the expression (which must be one pin or its complement),
  related edge the edge that asserts it, and the output edge the one to the state
  that ff.forced gives for it alone: an output forced to 0 is timing_type clear,
  forced to 1 is preset (so the clear of the ff is clear on an IQ output and
  preset on an IQN output).  Sense: related and output edge the same way,
  positive_unate, opposite ways, negative_unate.

Stimulus fields.  ``data_pin`` of a clock arc is the input that next_state
equals under the arc's side inputs: the first input of next_state (sorted by
name) for which some side-input assignment satisfies the conditions below; the
unconditional arc of a cell with conditional arcs has data_pin None and no side
inputs (it stands for its conditional arcs).  ``side_inputs`` holds every input
except the related pin (and the data pin), sorted by pin, and is the FIRST
assignment in a fixed order (pins sorted by name, each 0 before 1, the first pin
the most significant) such that

* clock arcs: clear and preset are inactive for both clock levels and both data
  values, ``when`` holds, and next_state equals the data pin for both data
  values and every value of the state variables;
* clear/preset arcs: the clock sits at its level before its active edge (0 for
  rising_edge, 1 for falling_edge), the other asynchronous pin at its inactive
  level, and with the related pin asserted this one is the only active async
  input, with it deasserted none is active.

States (``Arc.states``): a delay arc's value can depend on inputs its table does not
name, so every arc carries the states of the logic in which it happens, and each is
measured (etwave.stimulus) and the table holds the worst (etwave.characterise).  A clear or
preset arc of a flop: the ff group sees the inputs only through clocked_on, next_state,
clear and preset, so its states are the four pairs (clock level, next_state's value) with
the arc's pin the only active asynchronous input, each represented by the assignment that
differs least from the arc's side_inputs (which come first).  A clock arc has one state
(its side inputs: next_state is the data pin, clear and preset inactive).  A latch's or
statetable's arc: every assignment of its other inputs under which it gives the edge.

Constraint arcs (keys only: pin, related_pin, timing_type, when None), with the
clock's edge as suffix (rising/falling): setup and hold of every input next_state
depends on, against the clock; recovery and removal of the clear and preset pins
against the clock; min_pulse_width of the clock and of each asynchronous pin
(pin = related_pin = that pin).  Where a cell has both clear and preset:
non_seq_setup and non_seq_hold between them.  When both are active the ff's
clear_preset_var1/2 make one of them win (H/L: preset wins, L/H: clear wins); the
race that matters is the release of the winner against the release of the loser,
so the constrained pin is the winner and related_pin the loser, with the edge
suffix of the loser's deasserting edge.  (The shipped sg13g2_sdfbbp_1 declares
exactly this: pin SET_B, related_pin RESET_B, non_seq_setup_rising and
non_seq_hold_rising.)  If neither wins (both L, both H, N, T or X), or
clear_preset_var is missing, the non_seq arcs are undecided and derive raises
``DeriveError``.

Level-sensitive cells (a latch group or a statetable; ``derive_level``).  Every input is
toggled from every configuration the logic allows (each input assignment with each state
it settles to from a state of logic.state_space), the new state settled
(logic.stable_state) and every output evaluated before and after.  Per output and input:
a clear or preset pin of the latch group gives a clear arc (the output falls) and a preset
arc (it rises), each with its one related edge and the sense of the edge pair (so a
latch's clear released into the open latch with data high is a preset arc); an input that
moves the output on both of its edges is combinational, positive_unate or negative_unate
(non_unate is refused); one that moves it both ways on one edge is rising_edge or
falling_edge, non_unate, with a data pin (the first input, by name, whose level decides
the output edge).  Side inputs: the first assignment of the other inputs (pins sorted,
0 before 1, the first most significant; assignments that hold a pin marked
clock_gate_test_pin at 1 after those that hold it at 0, its functional level) under which
the arc gives each of its output edges.  Constraint keys: setup and hold of every input
that can change the state while the enabling input (``enables``: the one input at whose
one level other inputs can change the state, a latch's enable, a clock gate's clock) is
open, against the enabling input's closing edge; recovery and removal of the clear and
preset pins; min_pulse_width of the enabling input and of the clear and preset pins.

Not derived: combinational cells (``DeriveError``), conditional constraint arcs, and
timing arcs of non-state outputs of flip-flops.
"""
from __future__ import annotations

from itertools import product
from typing import Mapping, Sequence

from .arcs import Arc
from .logic import (CellLogic, Expr, LogicError, Var, assignments, is_level_sensitive, literal,
                    output_value, stable_state, state_space)


class DeriveError(LogicError):
    """A cell whose logic the derivation rules do not cover; the message names the cell."""


def _eval(expr: Expr | None, values: Mapping[str, int]) -> int:
    return 0 if expr is None else expr.evaluate(values)


def _literal(cell: CellLogic, expr: Expr, what: str) -> tuple[str, int]:
    """(pin, level at which expr is 1) for an expression that is one input pin or its complement."""
    try:
        p, lv = literal(expr, what)
    except LogicError:
        p = None
    if p is None or p not in cell.inputs:
        raise DeriveError(f"cell {cell.name}: {what} {expr} is not a single input pin or its "
                          f"complement; derive does not handle it")
    return p, lv


def _depends(expr: Expr, var: str) -> bool:
    others = sorted(expr.variables() - {var})
    return any(expr.evaluate({**a, var: 0}) != expr.evaluate({**a, var: 1}) for a in assignments(others))


def _equals_input(expr: Expr, fixed: Mapping[str, int], d: str, free: Sequence[str]) -> bool:
    """expr == d for both values of d and every assignment of ``free``, with ``fixed`` set."""
    return all(expr.evaluate({**fixed, **a, d: v}) == v for v in (0, 1) for a in assignments(free))


def _selects(cell: CellLogic, ns_inputs: Sequence[str]) -> list[tuple[str, str, str]]:
    """(select, input at select=1, input at select=0) for every mux select of next_state."""
    ns = cell.ff.next_state
    out = []
    for s in ns_inputs:
        rest = sorted(ns.variables() - {s})
        cands = [d for d in rest if d in cell.inputs]
        picks = []
        for level in (1, 0):
            hits = [d for d in cands
                    if _equals_input(ns, {s: level}, d, [v for v in rest if v != d])]
            picks.append(hits[0] if len(hits) == 1 else None)
        if picks[0] is not None and picks[1] is not None and picks[0] != picks[1]:
            out.append((s, picks[0], picks[1]))
    return out


def _edge(level_asserted: int) -> str:
    return "rise" if level_asserted == 1 else "fall"


def _sense(related_edge: str, out_edge: str) -> str:
    return "positive_unate" if related_edge == out_edge else "negative_unate"


def _clock_side(cell: CellLogic, clk: str, when: tuple[str, int] | None,
                d: str) -> tuple[tuple[str, int], ...] | None:
    """The first side-input assignment under which ``d`` is the data pin of a clock arc
    (see the module docstring), or None."""
    ff = cell.ff
    if when is not None and d == when[0]:
        return None
    side = [p for p in cell.inputs if p not in (clk, d)]
    for a in assignments(side):
        if when is not None and a[when[0]] != when[1]:
            continue
        if any(_eval(ff.clear, {**a, clk: c, d: v}) or _eval(ff.preset, {**a, clk: c, d: v})
               for c, v in product((0, 1), (0, 1))):
            continue
        if _equals_input(ff.next_state, {**a, clk: 0}, d, list(ff.state_vars)):
            return tuple(sorted(a.items()))
    return None


def _clock_stimulus(cell: CellLogic, clk: str, when: tuple[str, int] | None,
                    ns_inputs: Sequence[str]) -> tuple[str, tuple[tuple[str, int], ...]]:
    for d in ns_inputs:
        side = _clock_side(cell, clk, when, d)
        if side is not None:
            return d, side
    w = "" if when is None else f" when {'' if when[1] else '!'}{when[0]}"
    raise DeriveError(f"cell {cell.name}: no input that next_state {cell.ff.next_state} equals with "
                      f"clear and preset inactive{w}")


def _async_stimulus(cell: CellLogic, pin: str, level: int, clk: str, clk_before: int,
                    other: tuple[str, int] | None, own: Expr, other_expr: Expr | None
                    ) -> tuple[tuple[str, int], ...]:
    fixed = {clk: clk_before}
    if other is not None:
        fixed[other[0]] = 1 - other[1]
    rest = [p for p in cell.inputs if p != pin and p not in fixed]
    for a in assignments(rest):
        on = {**a, **fixed, pin: level}
        off = {**a, **fixed, pin: 1 - level}
        if _eval(own, on) and not _eval(other_expr, on) and not _eval(own, off) and not _eval(other_expr, off):
            return tuple(sorted({**a, **fixed}.items()))
    raise DeriveError(f"cell {cell.name}: no side-input levels leave {pin} the only active asynchronous input")


def _async_states(cell: CellLogic, pin: str, level: int, clk: str, clk_before: int,
                  other: tuple[str, int] | None, own: Expr, other_expr: Expr | None,
                  before: int, first: tuple[tuple[str, int], ...]) -> tuple[tuple[tuple[str, int], ...], ...]:
    """Every state of the ff's logic in which the clear or preset arc can happen: the ff sees
    the inputs only through clocked_on, next_state, clear and preset, so a state is a pair
    (clock level, next_state's value) with this pin the only active asynchronous input when
    asserted and none when deasserted.  Each state is represented by the assignment of the
    other inputs that gives it and differs from ``first`` (the arc's side_inputs, which comes
    first) in the fewest inputs besides the clock, the first such in the fixed order.  ``before``: the state variable's value before the arc (next_state is evaluated
    with it, should it depend on the state)."""
    ff = cell.ff
    fixed_other = {} if other is None else {other[0]: 1 - other[1]}
    rest = [p for p in cell.inputs if p not in (pin, clk) and p not in fixed_other]
    stvals = {ff.iq: before, **({ff.iqn: 1 - before} if ff.iqn else {})}

    def cls(vals: dict) -> tuple[int, int]:
        return vals[clk], ff.next_state.evaluate({**vals, **stvals})

    base = dict(first)
    out = [first]
    have = {cls(base)}
    for c in (clk_before, 1 - clk_before):
        for v in (0, 1):
            if (c, v) in have:
                continue
            fits = []
            for a in assignments(rest):
                vals = {**a, **fixed_other, clk: c}
                on, off = {**vals, pin: level}, {**vals, pin: 1 - level}
                if (_eval(own, on) and not _eval(other_expr, on) and not _eval(own, off)
                        and not _eval(other_expr, off) and cls(vals) == (c, v)):
                    fits.append(vals)
            if fits:
                # the one that differs from ``first`` in the fewest inputs besides the clock
                # (the first of those in the fixed order)
                vals = min(fits, key=lambda f: sum(f[p] != base[p] for p in rest))
                out.append(tuple(sorted(vals.items())))
                have.add((c, v))
    return tuple(out)


def derive(cell: CellLogic) -> list[Arc]:
    """Delay arcs (with stimulus) and constraint arcs (keys only) of a flip-flop; order:
    delay arcs by output pin (sorted), for each the clock arcs (conditional ones first,
    select level 1 before 0, then the unconditional one) and then the clear/preset arcs
    by related pin; then the constraint arcs (see the module docstring)."""
    ff = cell.ff
    if ff is None and is_level_sensitive(cell):
        return derive_level(cell)
    if ff is None:
        raise DeriveError(f"cell {cell.name}: no ff, latch or statetable group; combinational "
                          f"cells are not derived")
    name = cell.name
    clk, clk_level = _literal(cell, ff.clocked_on, "clocked_on")
    rising = clk_level == 1
    clock_type = "rising_edge" if rising else "falling_edge"
    sfx = "rising" if rising else "falling"
    clk_edge = _edge(clk_level)

    ns_inputs = [v for v in sorted(ff.next_state.variables()) if v in cell.inputs and _depends(ff.next_state, v)]
    if not ns_inputs:
        raise DeriveError(f"cell {name}: next_state {ff.next_state} depends on no input")
    selects = _selects(cell, ns_inputs)
    if len(selects) > 1:
        raise DeriveError(f"cell {name}: next_state {ff.next_state} has {len(selects)} mux selects "
                          f"({', '.join(s for s, _, _ in selects)}); derive handles at most one")

    asyncs: list[tuple[str, str, int, Expr]] = []   # (kind, pin, asserted level, expression)
    for kind in ("clear", "preset"):
        e = getattr(ff, kind)
        if e is not None:
            p, lvl = _literal(cell, e, kind)
            asyncs.append((kind, p, lvl, e))
    if len({a[1] for a in asyncs}) != len(asyncs):
        raise DeriveError(f"cell {name}: clear and preset are the same pin")
    if clk in {a[1] for a in asyncs}:
        raise DeriveError(f"cell {name}: the clock {clk} is also a clear/preset pin")

    state_outputs = []
    for o in cell.outputs:
        f = cell.pin(o).function
        if not (isinstance(f, Var) and f.name in ff.state_vars):
            raise DeriveError(f"cell {name}: output {o} has function {f}, not a state variable "
                              f"({ff.iq} or {ff.iqn}); derive does not handle it")
        state_outputs.append((o, f.name))

    # every input that next_state can pass on unchanged (a data path): one without a
    # select, exactly the select's two inputs with one (the select itself is not counted:
    # with its two inputs at 1 and 0 next_state equals it)
    paths = [d for d in ns_inputs if _clock_side(cell, clk, None, d) is not None
             and not (selects and d == selects[0][0])]
    expected = sorted(selects[0][1:]) if selects else paths[:1]
    if sorted(paths) != expected or not paths:
        how = f"mux select {selects[0][0]}" if selects else "no single mux select"
        raise DeriveError(f"cell {name}: next_state {ff.next_state} has data paths "
                          f"{', '.join(paths) or 'none'} and {how}; derive does not handle it")

    # clock-arc stimuli, shared by every output
    clock_specs = []   # (when, sdf_cond, data_pin, side, default_of)
    if selects:
        s, _, _ = selects[0]
        for level in (1, 0):
            w = s if level else f"!{s}"
            d, side = _clock_stimulus(cell, clk, (s, level), ns_inputs)
            clock_specs.append((w, f"{s} == 1'b{level}", d, side, ()))
        clock_specs.append((None, None, None, (), (s, f"!{s}")))
    else:
        d, side = _clock_stimulus(cell, clk, None, ns_inputs)
        clock_specs.append((None, None, d, side, ()))

    arcs: list[Arc] = []
    for out, var in state_outputs:
        for w, cond, d, side, dflt in clock_specs:
            arcs.append(Arc(name, out, clk, clock_type, "non_unate", w, cond, related_edge=clk_edge,
                            out_edges=("rise", "fall"), data_pin=d, side_inputs=side, default_of=dflt))
        for kind, p, lvl, e in sorted(asyncs, key=lambda a: a[1]):
            other = [(a[1], a[2], a[3]) for a in asyncs if a[1] != p]
            oth = (other[0][0], other[0][1]) if other else None
            oth_e = other[0][2] if other else None
            side = _async_stimulus(cell, p, lvl, clk, 1 - clk_level, oth, e, oth_e)
            forced = ff.forced({**dict(side), p: lvl})
            value = forced[var] if forced else None
            if value not in (0, 1):
                raise DeriveError(f"cell {name}: {kind} {p} does not force {var} to 0 or 1")
            out_edge = "rise" if value else "fall"
            rel_edge = _edge(lvl)
            # the state variable IQ before the arc: the output is at the other level
            iq_to = forced[ff.iq]
            states = _async_states(cell, p, lvl, clk, 1 - clk_level, oth, e, oth_e, 1 - iq_to, side)
            arcs.append(Arc(name, out, p, "preset" if value else "clear", _sense(rel_edge, out_edge),
                            related_edge=rel_edge, out_edges=(out_edge,), side_inputs=side,
                            states=tuple((out_edge, st) for st in states)))

    # constraint arcs, keys only
    cons: list[Arc] = []
    for d in ns_inputs:
        cons += [Arc(name, d, clk, f"setup_{sfx}"), Arc(name, d, clk, f"hold_{sfx}")]
    for _, p, _, _ in sorted(asyncs, key=lambda a: a[1]):
        cons += [Arc(name, p, clk, f"recovery_{sfx}"), Arc(name, p, clk, f"removal_{sfx}")]
    for p in sorted([clk] + [a[1] for a in asyncs]):
        cons.append(Arc(name, p, p, "min_pulse_width"))
    if len(asyncs) == 2:
        (_, cpin, clvl, _), (_, ppin, plvl, _) = asyncs   # clear first, then preset
        both = {cpin: clvl, ppin: plvl}
        try:
            forced = ff.forced(both)
        except LogicError as e:
            raise DeriveError(f"cell {name}: {e}; so the non_seq arcs are undecided") from None
        if forced == {ff.iq: 1, ff.iqn: 0}:
            winner, loser, loser_lvl = ppin, cpin, clvl
        elif forced == {ff.iq: 0, ff.iqn: 1}:
            winner, loser, loser_lvl = cpin, ppin, plvl
        else:
            raise DeriveError(f"cell {name}: with clear and preset both active the state is {forced} "
                              f"(clear_preset_var1 {ff.clear_preset_var1}, clear_preset_var2 "
                              f"{ff.clear_preset_var2}); neither wins, so the non_seq arcs are undecided")
        edge = "rising" if _edge(1 - loser_lvl) == "rise" else "falling"
        cons += [Arc(name, winner, loser, f"non_seq_setup_{edge}"), Arc(name, winner, loser, f"non_seq_hold_{edge}")]
    return arcs + cons


# ----------------------------------------------------------------------------------------
# Level-sensitive cells: latch groups and statetables

def _configs(cell: CellLogic) -> list[tuple[dict[str, int], dict[str, int]]]:
    """Every (input assignment, state) a level-sensitive cell can rest in: for each input
    assignment (fixed order), the state it settles to from each state of state_space, each
    once."""
    out = []
    for a in assignments(cell.inputs):
        seen = []
        for s in state_space(cell):
            t = stable_state(cell, a, s)
            if t not in seen:
                seen.append(t)
                out.append((dict(a), t))
    return out


def _events(cell: CellLogic):
    """(output, toggled input, related edge, output edge, inputs before, state before) for
    every single-input toggle from every configuration that moves an output."""
    ev = []
    for a, s in _configs(cell):
        for x in cell.inputs:
            b = {**a, x: 1 - a[x]}
            t = stable_state(cell, b, s)
            for o in cell.outputs:
                before, after = output_value(cell, o, a, s), output_value(cell, o, b, t)
                if before != after:
                    ev.append((o, x, _edge(b[x]), _edge(after), a, s))
    return ev


def _order(cell: CellLogic, names: Sequence[str]) -> list[dict[str, int]]:
    """Assignments of ``names`` in the fixed order (names sorted, 0 before 1, the first name
    most significant), with every assignment that holds a clock_gate_test_pin at 1 after
    those that hold it at 0 (the test pin's functional level is 0)."""
    test = set(cell.role("clock_gate_test_pin"))
    al = list(assignments(sorted(names)))
    return sorted(al, key=lambda a: sum(a[p] for p in test if p in a))


def level_asyncs(cell: CellLogic) -> dict[str, str]:
    """pin -> 'clear' or 'preset' for a latch's asynchronous pins."""
    out = {}
    if cell.latch is not None:
        for kind in ("clear", "preset"):
            e = getattr(cell.latch, kind)
            if e is not None:
                p, _ = _literal(cell, e, kind)
                out[p] = kind
    return out


def derive_level(cell: CellLogic) -> list[Arc]:
    """Delay arcs (with stimulus) and constraint arcs (keys only) of a latch or a statetable
    cell, from toggling each input in every configuration the cell's logic allows (see the
    module docstring, "Level-sensitive cells")."""
    name = cell.name
    try:
        events = _events(cell)
    except LogicError as e:
        raise DeriveError(f"cell {name}: {e}") from None
    asyncs = level_asyncs(cell)
    arcs: list[Arc] = []
    for o in cell.outputs:
        for x in cell.inputs:
            ev = [e for e in events if e[0] == o and e[1] == x]
            if not ev:
                continue
            if x in asyncs:
                # one arc per output edge: to low is clear, to high is preset
                for out_edge, tt in (("fall", "clear"), ("rise", "preset")):
                    mine = [e for e in ev if e[3] == out_edge]
                    if not mine:
                        continue
                    rels = {e[2] for e in mine}
                    if len(rels) != 1:
                        raise DeriveError(f"cell {name}: {x} moves {o} {out_edge} on both its edges")
                    (rel,) = rels
                    side = _level_side(cell, x, None, mine, (out_edge,))
                    arcs.append(Arc(name, o, x, tt, _sense(rel, out_edge), related_edge=rel,
                                    out_edges=(out_edge,), side_inputs=side,
                                    states=_level_states(cell, x, None, mine, (out_edge,), side)))
                continue
            rels = {e[2] for e in ev}
            outs = {e[3] for e in ev}
            if len(rels) == 2:
                pairs = {(e[2], e[3]) for e in ev}
                same = {p for p in pairs if p[0] == p[1]}
                sense = ("positive_unate" if same == pairs else "negative_unate" if not same
                         else "non_unate")
                if sense == "non_unate":
                    raise DeriveError(f"cell {name}: {x}->{o} is non-unate combinational; derive "
                                      f"does not handle it")
                side = _level_side(cell, x, None, ev, ("rise", "fall"))
                arcs.append(Arc(name, o, x, "combinational", sense, related_edge=None,
                                out_edges=("rise", "fall"), side_inputs=side,
                                states=_level_states(cell, x, None, ev, ("rise", "fall"), side)))
            elif outs == {"rise", "fall"}:
                (rel,) = rels
                d, side = _level_data(cell, x, ev)
                arcs.append(Arc(name, o, x, "rising_edge" if rel == "rise" else "falling_edge",
                                "non_unate", related_edge=rel, out_edges=("rise", "fall"),
                                data_pin=d, side_inputs=side,
                                states=_level_states(cell, x, d, ev, ("rise", "fall"), side)))
            else:
                raise DeriveError(f"cell {name}: {x} moves {o} only {sorted(outs)} on its "
                                  f"{sorted(rels)} edge; derive does not handle it")
    return arcs + _level_constraints(cell, asyncs)


def _level_side(cell: CellLogic, x: str, d: str | None, ev, out_edges) -> tuple[tuple[str, int], ...]:
    """The first assignment (in _order) of every input but x and d under which, from some
    state, toggling x gives each of out_edges."""
    rest = [p for p in cell.inputs if p not in (x, d)]
    for a in _order(cell, rest):
        got = {e[3] for e in ev if all(e[4][p] == v for p, v in a.items())}
        if set(out_edges) <= got:
            return tuple(sorted(a.items()))
    raise DeriveError(f"cell {cell.name}: no side-input levels let {x} give {list(out_edges)}")


def _level_states(cell: CellLogic, x: str, d: str | None, ev, out_edges,
                  first: tuple[tuple[str, int], ...]) -> tuple[tuple[str, tuple[tuple[str, int], ...]], ...]:
    """(output edge, side-input levels) of every state in which toggling x gives that output
    edge from some state the cell can rest in: every assignment (in _order) of the inputs
    but x and d, ``first`` (the arc's side_inputs) first for each edge.  A latch group's or
    statetable's logic sees these inputs directly, so each assignment is a state of it."""
    rest = [p for p in cell.inputs if p not in (x, d)]
    out = []
    for edge in out_edges:
        out.append((edge, first))
        for a in _order(cell, rest):
            st = tuple(sorted(a.items()))
            if st != first and any(e[3] == edge and all(e[4][p] == v for p, v in a.items()) for e in ev):
                out.append((edge, st))
    return tuple(out)


def _level_data(cell: CellLogic, x: str, ev) -> tuple[str, tuple[tuple[str, int], ...]]:
    """An edge arc's data pin (the first input, by name, whose level decides the output edge
    under one assignment of the others) and that assignment."""
    for d in sorted(p for p in cell.inputs if p != x):
        rest = [p for p in cell.inputs if p not in (x, d)]
        for a in _order(cell, rest):
            mine = [e for e in ev if all(e[4][p] == v for p, v in a.items())]
            by = {v: {e[3] for e in mine if e[4][d] == v} for v in (0, 1)}
            if len(by[0]) == 1 and len(by[1]) == 1 and by[0] != by[1]:
                return d, tuple(sorted(a.items()))
    raise DeriveError(f"cell {cell.name}: no input decides the output edge of the {x} arc")


def enables(cell: CellLogic, asyncs) -> list[tuple[str, int]]:
    """(pin, level at which the state can change) of the inputs that open the state: a pin
    p such that some toggle of another input (not an asynchronous pin) changes the state
    with p at one level and none does with p at the other.  A latch's enable; a
    statetable's clock."""
    found = []
    changes = []
    for a, s in _configs(cell):
        for x in cell.inputs:
            if x in asyncs:
                continue
            b = {**a, x: 1 - a[x]}
            if stable_state(cell, b, s) != s:
                changes.append((x, a, b))
    for p in cell.inputs:
        lv = set()
        for x, a, b in changes:
            if x != p and a[p] == b[p]:
                lv.add(a[p])
        if len(lv) == 1:
            found.append((p, lv.pop()))
    return found


def _level_constraints(cell: CellLogic, asyncs: dict[str, str]) -> list[Arc]:
    """Keys of the constraint arcs: setup and hold of every input the stored state depends
    on (other than the enable and the asynchronous pins) against the enable's closing edge;
    recovery and removal of each asynchronous pin against it; min_pulse_width of the
    enable and of each asynchronous pin."""
    name = cell.name
    ens = [e for e in enables(cell, asyncs) if e[0] not in asyncs]
    if len(ens) != 1:
        raise DeriveError(f"cell {name}: {len(ens)} enabling inputs {ens}; derive handles one")
    en, open_level = ens[0]
    sfx = "falling" if open_level == 1 else "rising"     # the edge that closes it
    data = []
    for a, s in _configs(cell):
        for x in cell.inputs:
            if x in (en, *asyncs) or x in data:
                continue
            b = {**a, x: 1 - a[x]}
            if a[en] == open_level and stable_state(cell, b, s) != s:
                data.append(x)
    cons: list[Arc] = []
    for d in sorted(data):
        cons += [Arc(name, d, en, f"setup_{sfx}"), Arc(name, d, en, f"hold_{sfx}")]
    for p in sorted(asyncs):
        cons += [Arc(name, p, en, f"recovery_{sfx}"), Arc(name, p, en, f"removal_{sfx}")]
    for p in sorted([en, *asyncs]):
        cons.append(Arc(name, p, p, "min_pulse_width"))
    return cons

"""OpenSTA through the clock gate into the latches, against ngspice of the same netlist.

The check asked for by issue 6 of this project (item 5): one netlist in which a clock port
drives the clock gate's clock pin (its enable pin held at 1, its test pin at 0, by ports
under case analysis in OpenSTA and by DC sources in ngspice); the gated clock clocks a
flop; the flop's Q drives the data pin of each latch; each latch's enable is a port.
OpenSTA's arrival (and slew, where OpenSTA gives the arc's own) at the gated clock, at
the flop's Q and at each latch's Q, through the latch's data arc (latch transparent when
the data arrives) and through its enable arc (the latch opens after the data has
settled), against ONE direct ngspice transient of the same transistor-level netlist
(the cells' netlists as etwave.netlists gives them).  Judged at the unseen-point limit
of the etwave specification (section "CI must run this check on every landing": 5% or
2 ps, whichever is larger; etwave.gates.judge_unseen), row by row with
etwave.stapaths.compare.

The contract:

* ``check(libs, nets, kind, corner, header, workdir, workers, stats) -> LatchComparison``
  (a ``stapaths.Comparison`` that also holds the two runs): ``libs`` are Liberty files
  (per-cell written files, or one library holding every cell); the ones that hold the
  four cells below are read, each cell from exactly one file.  ``nets`` maps a cell name
  to its transistor netlist.  Anything that keeps the check from deciding raises a
  ``StaLatchError`` (a ``tools.ToolError``); a missing ``sta`` raises
  ``tools.ToolMissingError``.
* ``gate(comparison, kind) -> GateResult`` named "OpenSTA latch paths (<kind>)", one
  figure per row (key and quantity), its value the row's error in units of its
  allowance (<= 1 passes).
* The cells are fixed (``CLOCK_GATE``, ``FLOP``, one or both of ``LATCHES``); their pin roles come from
  the Liberty files checked (``roles``): the flop's from its ``ff`` group and the
  latches' from their ``latch`` group, read by etwave.logic (clock, clear, data and
  enable pins with their active levels, the output whose function is the state), the
  clock gate's from the pin attributes clock_gate_clock_pin, clock_gate_enable_pin,
  clock_gate_test_pin and clock_gate_out_pin.  Only the off-grid constants
  (``OFF_GRID``: input transition per driven pin, wire load per net) and the clock
  waveforms are listed here.

The netlist (instances ``u_<cell>``)::

    clk ---> CLK [clock gate] GCLK --gclk--> CLK [flop] Q --ffq--+--> D [latch 0] Q --> l0_q
             enable=1, test=0        D <- ff_d, clear <- ff_<clear> +--> D [latch 1] Q --> l1_q
                                                 enables <- l0_<enable>, l1_<enable>

The latches are those ``check`` is given (``latches``: both by default; the job passes the
ones it wrote).  The net ffq is also an output port (with set_output_delay 0 and no load
of its own): the paths from the flop are reported to it, because a latch data pin is an
endpoint only when its cell has a setup check, and etwave writes no constraint arc yet.

Each net carries a wire load (``set_load`` on the net or the output port in OpenSTA, a
linear capacitor in ngspice), off-grid and different per net.

The keys judged (instance, output, "from", output edge), each with its arrival and slew:
the gated clock from the clock port (both edges); the flop's Q from its clock (both
edges, the path's arrival from the clock port, through the clock gate) and from its
clear (Q falls); each latch's Q "from D" (both edges: the data arc, the arrival counted
from the event that launched the data edge, see below) and from its enable (both edges:
the enable arc, counted from the enable's opening edge).

The D edge (issue 6, item 6).  The latch data's rise is launched by the flop's clock
(the clock edge at CLOCK_RISE_NS), its fall by the flop's clear, a port with
``set_input_delay CLEAR_DELAY_NS`` after that clock edge (so the flop's clear is a timed
port, released in the stimulus whenever the clock acts, rather than a port held released
by case analysis; with it held, the two D edges would arrive apart only by the difference
of the flop's rise and fall delays), and in OpenSTA's frame the D fall arrives a fixed
amount after the D rise (measured on the shipped typ library: see the
report of the issue; the figure is not kept here).  A latch D->Q arc whose edges OpenSTA
paired the wrong way would so give Q an arrival off by about that amount, a wrong
number, not a missing path.  In ngspice the two edges are separate events (see the
stimulus), each measured from the input that launched it.

What OpenSTA 3.1.0 does with latches (measured on this machine with this netlist and the
kit's shipped typ library read whole, December 2026):

* A path from a flop into a latch's data pin that arrives while the latch is open ends at
  the latch with "time borrowed from endpoint"; OpenSTA continues it as a second path
  whose startpoint is the latch itself: "clock <enable clock> (rise|fall edge)", "clock
  source latency", the enable port and pin, "time given to startpoint" (the borrowed
  time), the data pin at the data's arrival, then Q and the output port.  So Q's arrival
  through D->Q is the data's arrival plus the D->Q delay, on the absolute time axis of
  the clocks; ``report_checks -through <latch>/D -rise_to|-fall_to <port>`` gives it.
* Data that arrives before the latch opens gives no path through D->Q at all ("No paths
  found." for -through D); Q's arrival is then the enable arc's.  ``-from
  <latch>/<enable>`` gives the enable-arc path alone (no borrowed time, no data pin),
  even where the data path's arrival is later.
* ``-to <latch>/Q`` finds no path (Q is no endpoint); ``-through <latch>/Q`` and ``-to``
  the output port do.
* ``-rise_through``/``-fall_through`` on the latch's data pin does not select the data
  edge of the second (latch-started) path: with every pairing asked for it printed the
  same two paths, one per Q edge.
* Disabling the enable arc (``set_disable_timing -from <enable> -to Q``) removes the
  data path through the latch too ("No paths found."), so the D->Q arc's own slew is not
  read from a path: it is read from ``report_dcalc -from <latch>/D -to <latch>/Q``,
  whose Delay must equal the path's D->Q delay.  Disabling D->Q leaves the enable path.
* OpenSTA keeps one slew per pin and edge (the worst over the arcs into it, as
  etwave.stapaths found for the flops); the enable arc's own slew is read with the other
  arcs into Q disabled, the flop's clock and clear arcs likewise.
* Arc roles as report_dcalc names them: "Latch D to Q" (the data arc), "Latch En to Q"
  (the enable arc, non_unate), "Reg Clk to Q" (the flop), "Reg Set/Clr" (clear and
  preset arcs, those of the held latch clear included).
* **A latch's D->Q timing_sense is not used.**  OpenSTA builds a latch's combinational
  D->Q arc ("Latch D to Q") with the sense of the latch group's data_in expression, not
  the timing group's timing_sense: with the sg13g2_dlhq_1 D->Q group changed to
  negative_unate, every arrival and slew was the same to the last printed digit, and
  report_dcalc printed "Arc sense: negative_unate" over the arcs "D ^ -> Q ^" and
  "D v -> Q v"; with data_in changed to "!D" the pairing flipped.
  So a wrong timing_sense on a latch's D->Q arc cannot change any OpenSTA number, and
  this check cannot catch it (tests/test_stalatch.py holds the measurement); a wrong
  pairing as OpenSTA reads it (data_in) is caught by the arrival.
* A negative-enable latch clock given as ``-waveform {5 10.05}`` (its opening fall edge
  past the period) gave a D->Q delay of -19.7 ns; every edge here lies inside the period.
* With ``set_propagated_clock`` the clock port's slew is ``set_input_transition``'s
  (``set_clock_transition`` is for ideal clocks only), and the clock gate's delay is in
  the flop's launch time: ``-format full_clock_expanded`` prints the clock pins as rows.
* The gated clock's fall is on no timed path (the flop takes the rising edge); its
  arrival and slew are read from ``report_dcalc -from <gate>/CLK -to <gate>/GCLK``
  (arrival = the arc's delay: the clock port reaches the gate's clock pin at no delay,
  checked on the rising path); the rising slew is that arc's own too.

Stimulus (times in units of the slot P, twice the largest input ramp plus the settle
window of the three stages, STAGE_BASE + STAGE_PER_F x the stage's wire load each,
rounded up to 0.1 ns): the flop's clear is asserted at 0 (state 0) and released at 0.3;
the latches are open from 0; the flop's data is 1.  1: clock rises (measured: gated clock
rise, flop Q rise and each latch's Q rise through D, all from the clock port); 1.5: clock
falls (gated clock fall); 2: the flop's clear is asserted (flop Q fall and each latch's Q
fall through D, from the clear port); 2.5: released; 3: clock rises (Q=1 again); 3.7: data
0; 4: clock rises (flop Q fall from the clock); 5: the latches close; 5.2: data 1; 6: clock
rises (the flop's Q rises behind the closed latches); 7: the latches open (Q rise from the
enable); 7.5: close; 7.7: data 0; 8: clock rises (Q falls behind the closed latches); 9:
the latches open (Q fall from the enable); end at 9.5.  The clock returns low half a slot
after each rise.  Every net must be within 2% of VDD of its level just before each of
these times (etwave.measure.settled); an unsettled net or a missing crossing raises.  The
arrival is the output's crossing of the library's output threshold minus the launching
input's crossing of its input threshold, the slew the time between the slew thresholds
divided by slew_derate_from_library (thresholds from ``header``), as in etwave.stapaths.

States: the written clear table of the flop holds the worst over the states of the logic in
which its clear happens (etwave.derive, Arc.states: the clock at either level, the data at
either level), so the ngspice side runs one transient per state (FlopRoles.clear_states) and
takes per key the largest arrival and the largest slew (worst_of_runs).  In a state with the
clock high the clock port's first fall comes at 2.6 instead of 1.5 (after the clear's
release), so that transient does not measure the gated clock's fall; in a state with the
data 0 the flop's data falls at 1.7 and rises again at 2.7.  The clock gate's CLK->GCLK
table also holds the worst over its enable states; this check holds the enable at 1 and the
test pin at 0 (one of them) and does not draw the others.

What this check does not do: it judges one off-grid point per arc, the arcs above only
(no constraint arc: setup, hold, recovery, removal, the clock gate's setup and hold on
its enable; no RESET_B arc of a latch: the latch clear is held inactive); the D->Q slew is
the arc's own by report_dcalc, not by a path; ECSM waveforms are not used by OpenSTA.
"""
from __future__ import annotations

import math
import re
import time
from dataclasses import dataclass, field
from pathlib import Path
from string import Template
from typing import Sequence

import numpy as np

from . import kit, logic, measure, stapaths, tools
from .arcs import DELAY_TYPES
from .corner import Corner
from .gates import Figure, GateResult
from .liberty import parse_file
from .liberty.parse import LibertyParseError
from .ngspice import Deck, Point, RunStats, simulate
from .netlists import subckt_ports
from .stapaths import Comparison, OffGrid, Row, StaPathsError, compare   # noqa: F401  (Row re-exported)

HERE = Path(__file__).resolve().parent
DECK_TEMPLATE = HERE / "decks" / "stalatch.sp"
TCL_TEMPLATE = stapaths.TCL_TEMPLATE      # one template for both path checks
TOP = "etwave_stalatch"
SUPPLIES = ("VDD", "VSS")
EDGES = ("rise", "fall")

CLOCK_GATE = "sg13g2_slgcp_1"
FLOP = "sg13g2_dfrbp_1"
LATCHES = ("sg13g2_dlhq_1", "sg13g2_dllrq_1")
CELLS = (CLOCK_GATE, FLOP) + LATCHES

# OpenSTA clocks (ns): one period for all; the clock port rises at CLOCK_RISE_NS; every
# latch is open from OPEN_NS to CLOSE_NS (a positive enable: waveform {OPEN CLOSE}; a
# negative one: {0 OPEN}, so that no edge lies past the period).  The data must arrive inside
# the window, after OPEN_NS: the latch paths' 'time given to startpoint' row is checked.
PERIOD_NS = 10.0
CLOCK_RISE_NS = 2.0
CLOCK_FALL_NS = 7.0
OPEN_NS = 1.9
CLOSE_NS = 6.9
CLEAR_DELAY_NS = 0.5     # set_input_delay of the flop's clear port after the clock edge

# Off-grid stimulus, different per pin and net: input transition (ns) of every driven
# input and wire load (pF) on the net of each output.  Each input transition lies strictly
# between two index points of the kit's 7x7 delay tables of these cells, and each wire
# load too, as does each net's total load (wire plus the pins it drives); tests check it.
OFF_GRID: dict[str, OffGrid] = {
    CLOCK_GATE: OffGrid(slews=(("CLK", 0.0713),), loads=(("GCLK", 0.0173),)),
    FLOP: OffGrid(slews=(("D", 0.0606), ("RESET_B", 0.0552)), loads=(("Q", 0.0281),)),
    "sg13g2_dlhq_1": OffGrid(slews=(("GATE", 0.118),), loads=(("Q", 0.0297),)),
    "sg13g2_dllrq_1": OffGrid(slews=(("GATE_N", 0.213),), loads=(("Q", 0.0512),)),
}

STAGE_BASE = 0.4e-9       # s: settle window of one stage: STAGE_BASE + STAGE_PER_F x its wire load
STAGE_PER_F = 3.0e4       # s/F (30 ns per pF)
SETTLE_FRAC = 0.02
SLOT_ROUND = 0.1e-9
# Maximum time step: etwave.stapaths' rule (a tenth of 20 ps + 4 ps per fF of the smallest
# wire load, between 1.9 and 9.7 ps: 8.9 ps here).  Measured once on the kit's plain
# netlists: 8.9 ps against 3.3 ps moved every arrival and slew by at most 0.69 ps (9,722
# against 26,058 time points, 11 s against 29 s on one thread).
TMAX_MIN, TMAX_MAX = stapaths.TMAX_MIN, stapaths.TMAX_MAX
SLEW_TOL_NS = stapaths.SLEW_TOL_NS
TIME_TOL_NS = stapaths.TIME_TOL_NS

Key = stapaths.Key


class StaLatchError(StaPathsError):
    """The latch path check could not run or gave something it cannot use."""


def inst(cell: str) -> str:
    return f"u_{cell}"


# ---------------------------------------------------------------- pin roles from the Liberty


@dataclass(frozen=True)
class GateRoles:
    cell: str
    clock: str
    enable: str                 # held at 1
    test: str | None            # held at 0
    out: str
    out_related: tuple[str, ...]   # related pins of the delay arcs into out


@dataclass(frozen=True)
class FlopRoles:
    cell: str
    clock: str                  # active on its rising edge
    data: str
    clear: str
    clear_level: int
    q: str                      # the output whose function is the state
    outputs: tuple[str, ...]    # every output (the others are left open)
    q_related: tuple[str, ...]
    # the states of the logic in which its clear arc happens (etwave.derive, Arc.states: the
    # clock and data levels); the ngspice side runs one transient per state (see "States")
    clear_states: tuple[tuple[tuple[str, int], ...], ...] = ()


@dataclass(frozen=True)
class LatchRoles:
    cell: str
    enable: str
    enable_level: int           # the level at which the latch is transparent
    data: str
    clear: str | None
    clear_level: int | None
    preset: str | None
    preset_level: int | None
    q: str
    q_related: tuple[str, ...]

    @property
    def open_edge(self) -> str:
        return "rise" if self.enable_level else "fall"

    def held(self) -> tuple[tuple[str, int], ...]:
        """(pin, level) of the inputs held constant: clear and preset inactive."""
        out = []
        if self.clear:
            out.append((self.clear, 1 - self.clear_level))
        if self.preset:
            out.append((self.preset, 1 - self.preset_level))
        return tuple(out)


@dataclass(frozen=True)
class Roles:
    gate: GateRoles
    flop: FlopRoles
    latches: tuple[LatchRoles, ...]

    def cells(self) -> tuple[str, ...]:
        return (self.gate.cell, self.flop.cell) + tuple(l.cell for l in self.latches)


def _delay_related(cl: logic.CellLogic, pin: str) -> tuple[str, ...]:
    rel = []
    for t in cl.timing_of(pin):
        if (t.timing_type or "combinational") in DELAY_TYPES:
            for r in t.related_pin.split():
                if r not in rel:
                    rel.append(r)
    return tuple(rel)


def _state_output(cl: logic.CellLogic, iq: str) -> str:
    outs = [p.name for p in cl.pins if p.direction == "output" and p.function is not None
            and str(p.function) == iq]
    if len(outs) != 1:
        raise StaLatchError(f"{cl.name}: {len(outs)} outputs whose function is the state {iq}; one is needed")
    return outs[0]


def _literal(expr, what: str) -> tuple[str, int]:
    try:
        return logic.literal(expr, what)
    except logic.LogicError as e:
        raise StaLatchError(f"{what}: {e}") from None


def _cell_logic(lib, cell: str) -> logic.CellLogic:
    try:
        return logic.cell_logic(lib, cell)
    except logic.LogicError as e:
        raise StaLatchError(f"{cell}: {e}") from None


def flop_roles(lib, cell: str) -> FlopRoles:
    cl = _cell_logic(lib, cell)
    ff = cl.ff
    if ff is None:
        raise StaLatchError(f"{cell}: no ff group")
    clk, active = _literal(ff.clocked_on, f"{cell} clocked_on")
    if active != 1:
        raise StaLatchError(f"{cell}: clocked on the falling edge; the gated clock launches on the rising edge")
    if not isinstance(ff.next_state, logic.Var):
        raise StaLatchError(f"{cell}: next_state {ff.next_state} is not one pin; not handled by this check")
    data = ff.next_state.name
    if ff.clear is None:
        raise StaLatchError(f"{cell}: no clear; the latch data's fall is launched by the flop's clear")
    clr, clv = _literal(ff.clear, f"{cell} clear")
    if ff.preset is not None:
        raise StaLatchError(f"{cell}: a preset is not handled by this check")
    q = _state_output(cl, ff.iq)
    extra = sorted(set(cl.inputs) - {clk, data, clr})
    if extra:
        raise StaLatchError(f"{cell}: input(s) {extra} have no role in this check")
    from .derive import DeriveError, derive
    try:
        arc = next(a for a in derive(cl) if a.is_delay and a.pin == q and a.related_pin == clr)
    except (DeriveError, StopIteration) as e:
        raise StaLatchError(f"{cell}: no clear arc {clr}->{q} derived ({e})") from None
    states = tuple(tuple(sorted(st.items())) for st in arc.states_of(arc.out_edges[0]))
    return FlopRoles(cell, clk, data, clr, clv, q, cl.outputs, _delay_related(cl, q), states)


def latch_roles(lib, cell: str) -> LatchRoles:
    cl = _cell_logic(lib, cell)
    lg = cl.latch
    if lg is None:
        raise StaLatchError(f"{cell}: no latch group")
    en, lv = _literal(lg.enable, f"{cell} enable")
    d, dv = _literal(lg.data_in, f"{cell} data_in")
    if dv != 1:
        raise StaLatchError(f"{cell}: data_in {lg.data_in} is inverted; not handled by this check")
    clr = clv = pre = prv = None
    if lg.clear is not None:
        clr, clv = _literal(lg.clear, f"{cell} clear")
    if lg.preset is not None:
        pre, prv = _literal(lg.preset, f"{cell} preset")
    q = _state_output(cl, lg.iq)
    if len(cl.outputs) != 1:
        raise StaLatchError(f"{cell}: outputs {cl.outputs}; a latch with one output is handled")
    extra = sorted(set(cl.inputs) - {en, d} - {p for p in (clr, pre) if p})
    if extra:
        raise StaLatchError(f"{cell}: input(s) {extra} have no role in this check")
    return LatchRoles(cell, en, lv, d, clr, clv, pre, prv, q, _delay_related(cl, q))


def _flag(pin_group, attr: str) -> bool:
    v = pin_group.get(attr)
    if v is None:
        return False
    if v.text not in ("true", "false"):
        raise StaLatchError(f"pin {pin_group.name}: {attr} is {v.text!r}, not true or false")
    return v.text == "true"


def gate_roles(lib, cell: str) -> GateRoles:
    """The clock gate's pins from its Liberty pin attributes (its statetable is not read)."""
    try:
        cg = lib.cell(cell)
    except KeyError as e:
        raise StaLatchError(str(e.args[0])) from None
    kind = cg.get("clock_gating_integrated_cell")
    if kind is None or not kind.text.startswith("latch_posedge"):
        raise StaLatchError(f"{cell}: clock_gating_integrated_cell is "
                            f"{None if kind is None else kind.text!r}, not a latch_posedge kind")
    roles: dict[str, list[str]] = {a: [] for a in ("clock_gate_clock_pin", "clock_gate_enable_pin",
                                                   "clock_gate_test_pin", "clock_gate_out_pin")}
    inputs, pins = [], {}
    for pg in cg.find("pin"):
        for a in pg.args:
            pins[a.text] = pg
            d = pg.get("direction")
            if d is not None and d.text == "input":
                inputs.append(a.text)
            for attr in roles:
                if _flag(pg, attr):
                    roles[attr].append(a.text)
    for attr in ("clock_gate_clock_pin", "clock_gate_enable_pin", "clock_gate_out_pin"):
        if len(roles[attr]) != 1:
            raise StaLatchError(f"{cell}: {len(roles[attr])} pins with {attr}; one is needed")
    if len(roles["clock_gate_test_pin"]) > 1:
        raise StaLatchError(f"{cell}: {len(roles['clock_gate_test_pin'])} pins with clock_gate_test_pin")
    clk, en, out = (roles[a][0] for a in ("clock_gate_clock_pin", "clock_gate_enable_pin", "clock_gate_out_pin"))
    test = roles["clock_gate_test_pin"][0] if roles["clock_gate_test_pin"] else None
    extra = sorted(set(inputs) - {clk, en} - ({test} if test else set()))
    if extra:
        raise StaLatchError(f"{cell}: input(s) {extra} have no role in this check")
    related = []
    for tg in pins[out].find("timing"):
        tt = tg.get("timing_type")
        if (tt.text if tt is not None else "combinational") in DELAY_TYPES:
            rp = tg.get("related_pin")
            if rp is None:
                raise StaLatchError(f"{cell}/{out}: timing group without related_pin")
            related += [r for r in rp.text.split() if r not in related]
    if clk not in related:
        raise StaLatchError(f"{cell}/{out}: no delay arc from the clock pin {clk}")
    return GateRoles(cell, clk, en, test, out, tuple(related))


def find_libs(libs: Sequence[Path], cells: Sequence[str] = CELLS) -> tuple[dict[str, Path], dict[Path, object]]:
    """{cell: the one file that holds it} and the parsed files that hold any of ``cells``."""
    where: dict[str, list[Path]] = {c: [] for c in cells}
    parsed: dict[Path, object] = {}
    if not libs:
        raise StaLatchError("no Liberty file given")
    for p in libs:
        p = Path(p)
        if not p.is_file():
            raise StaLatchError(f"Liberty file missing: {p}")
        text = p.read_text(errors="replace")
        if not any(re.search(rf"\bcell\s*\(\s*\"?{re.escape(c)}\"?\s*\)", text) for c in cells):
            continue
        try:
            lib = parse_file(p)
        except (LibertyParseError, ValueError) as e:
            raise StaLatchError(f"{p}: {e}") from None
        have = {c.name for c in lib.cells()}
        for c in cells:
            if c in have:
                where[c].append(p)
                parsed[p] = lib
    missing = [c for c, ps in where.items() if not ps]
    if missing:
        raise StaLatchError(f"no Liberty file given holds {missing}")
    twice = {c: [str(x) for x in ps] for c, ps in where.items() if len(ps) > 1}
    if twice:
        raise StaLatchError(f"a cell is in more than one Liberty file: {twice}")
    return {c: ps[0] for c, ps in where.items()}, parsed


def roles(libs: Sequence[Path], latches: Sequence[str] = LATCHES) -> Roles:
    """The pin roles of the clock gate, the flop and the latches named (by default both;
    the job names those it wrote), from the Liberty files that hold them."""
    latches = tuple(latches)
    if not latches or any(c not in LATCHES for c in latches) or len(set(latches)) != len(latches):
        raise StaLatchError(f"latches {list(latches)}: one or both of {list(LATCHES)}, each once")
    files, parsed = find_libs(libs, (CLOCK_GATE, FLOP) + latches)
    return Roles(gate_roles(parsed[files[CLOCK_GATE]], CLOCK_GATE),
                 flop_roles(parsed[files[FLOP]], FLOP),
                 tuple(latch_roles(parsed[files[c]], c) for c in latches))


# ---------------------------------------------------------------- the netlist


@dataclass(frozen=True)
class Design:
    """Port and net names of the netlist (all lower case)."""
    roles: Roles

    clock = "clk"
    gclk = "gclk"
    ffq = "ffq"

    def gate_port(self, pin: str) -> str:
        return f"cg_{pin.lower()}"

    def ff_port(self, pin: str) -> str:
        return f"ff_{pin.lower()}"

    def latch_port(self, i: int, pin: str) -> str:
        return f"l{i}_{pin.lower()}"

    def gate_conns(self) -> dict[str, str]:
        g = self.roles.gate
        c = {g.clock: self.clock, g.enable: self.gate_port(g.enable), g.out: self.gclk}
        if g.test:
            c[g.test] = self.gate_port(g.test)
        return c

    def flop_conns(self) -> dict[str, str]:
        f = self.roles.flop
        c = {f.clock: self.gclk, f.data: self.ff_port(f.data), f.clear: self.ff_port(f.clear)}
        for o in f.outputs:
            c[o] = self.ffq if o == f.q else self.ff_port(o)
        return c

    def latch_conns(self, i: int) -> dict[str, str]:
        l = self.roles.latches[i]
        c = {l.enable: self.latch_port(i, l.enable), l.data: self.ffq, l.q: self.latch_port(i, l.q)}
        for p, _ in l.held():
            c[p] = self.latch_port(i, p)
        return c

    def held_ports(self) -> list[tuple[str, int]]:
        g = self.roles.gate
        out = [(self.gate_port(g.enable), 1)]
        if g.test:
            out.append((self.gate_port(g.test), 0))
        for i, l in enumerate(self.roles.latches):
            out += [(self.latch_port(i, p), v) for p, v in l.held()]
        return out

    def inputs(self) -> list[str]:
        r = self.roles
        ins = [self.clock, self.gate_port(r.gate.enable)] + ([self.gate_port(r.gate.test)] if r.gate.test else [])
        ins += [self.ff_port(r.flop.data), self.ff_port(r.flop.clear)]
        for i, l in enumerate(r.latches):
            ins.append(self.latch_port(i, l.enable))
            ins += [self.latch_port(i, p) for p, _ in l.held()]
        return ins

    def outputs(self) -> list[str]:
        return [self.latch_port(i, l.q) for i, l in enumerate(self.roles.latches)]

    def instances(self) -> list[tuple[str, dict[str, str]]]:
        r = self.roles
        return ([(r.gate.cell, self.gate_conns()), (r.flop.cell, self.flop_conns())]
                + [(l.cell, self.latch_conns(i)) for i, l in enumerate(r.latches)])


def _check(roles_: Roles, off_grid: dict[str, OffGrid]) -> None:
    cells = roles_.cells()
    if len(set(cells)) != len(cells):
        raise StaLatchError(f"a cell appears twice: {cells}")
    if len(roles_.latches) < 1:
        raise StaLatchError("no latch")
    for c in cells:
        if c not in off_grid:
            raise StaLatchError(f"{c}: no off-grid stimulus in OFF_GRID")
        if not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", c):
            raise StaLatchError(f"{c!r} is not a plain identifier")
    for s in _slews(roles_, off_grid).values():
        if not stapaths._positive(s):
            raise StaLatchError(f"an off-grid input transition {s!r} is not a number > 0")
    for v in _loads(roles_, off_grid).values():
        if not stapaths._positive(v):
            raise StaLatchError(f"an off-grid load {v!r} is not a number > 0")


def _slews(r: Roles, og: dict[str, OffGrid]) -> dict[str, float]:
    """Input transition (ns) per driven port."""
    d = Design(r)
    out = {d.clock: og[r.gate.cell].slew(r.gate.cell, r.gate.clock),
           d.ff_port(r.flop.data): og[r.flop.cell].slew(r.flop.cell, r.flop.data),
           d.ff_port(r.flop.clear): og[r.flop.cell].slew(r.flop.cell, r.flop.clear)}
    for i, l in enumerate(r.latches):
        out[d.latch_port(i, l.enable)] = og[l.cell].slew(l.cell, l.enable)
    return out


def _loads(r: Roles, og: dict[str, OffGrid]) -> dict[str, float]:
    """Wire load (pF) per net that an output drives."""
    d = Design(r)
    out = {d.gclk: og[r.gate.cell].load(r.gate.cell, r.gate.out),
           d.ffq: og[r.flop.cell].load(r.flop.cell, r.flop.q)}
    for i, l in enumerate(r.latches):
        out[d.latch_port(i, l.q)] = og[l.cell].load(l.cell, l.q)
    return out


def expected_keys(r: Roles) -> list[Key]:
    g, f = r.gate, r.flop
    keys: list[Key] = [(inst(g.cell), g.out, g.clock, "rise"), (inst(g.cell), g.out, g.clock, "fall"),
                       (inst(f.cell), f.q, f.clock, "rise"), (inst(f.cell), f.q, f.clock, "fall"),
                       (inst(f.cell), f.q, f.clear, "fall")]
    for l in r.latches:
        keys += [(inst(l.cell), l.q, l.data, e) for e in EDGES]
        keys += [(inst(l.cell), l.q, l.enable, e) for e in EDGES]
    return keys


def verilog_top(r: Roles) -> str:
    d = Design(r)
    ins, outs = d.inputs(), d.outputs()
    # the flop's Q net is a port too (the monitor): the endpoint of the paths up to the
    # latches' data pins, which are no endpoints themselves when no setup check is written
    wires = [d.gclk] + [d.ff_port(o) for o in r.flop.outputs if o != r.flop.q]
    lines = [f"module {TOP} ({', '.join(ins + outs + [d.ffq])});"]
    lines += [f"  input {p};" for p in ins] + [f"  output {p};" for p in outs + [d.ffq]]
    lines += [f"  wire {w};" for w in wires]
    for cell, conns in d.instances():
        lines.append(f"  {cell} {inst(cell)} ({', '.join(f'.{p}({n})' for p, n in conns.items())});")
    return "\n".join(lines) + "\nendmodule\n"


# ---------------------------------------------------------------- OpenSTA


FORMAT = "-format full_clock_expanded -fields {slew cap input_pins} -digits 6"


def _section(kind: str, *parts: str) -> str:
    return " ".join((kind,) + parts)


def sections(r: Roles) -> list[str]:
    """Every report section the script prints, in order."""
    f = r.flop
    names = []
    for rel, edge in ((f.clock, "rise"), (f.clock, "fall"), (f.clear, "fall")):
        names += [_section("PATH", "up", rel, edge), _section("ARC", "up", rel, edge)]
    for l in r.latches:
        i = inst(l.cell)
        names += [_section("PATH", i, l.data, e) for e in EDGES] + [_section("DCALC", i, l.data)]
        for e in EDGES:
            names += [_section("PATH", i, l.enable, e), _section("ARC", i, l.enable, e)]
    names.append(_section("DCALC", inst(r.gate.cell), r.gate.clock))
    return names


def sta_script(libs: Sequence[Path], r: Roles, verilog: Path,
               off_grid: dict[str, OffGrid] = OFF_GRID) -> str:
    _check(r, off_grid)
    if not libs:
        raise StaLatchError("no Liberty file given")
    d = Design(r)
    slews, loads = _slews(r, off_grid), _loads(r, off_grid)
    f = r.flop
    cons = [f"create_clock -name clk -period {PERIOD_NS!r} -waveform {{{CLOCK_RISE_NS!r} {CLOCK_FALL_NS!r}}} "
            f"[get_ports {d.clock}]"]
    for i, l in enumerate(r.latches):
        wave = f"{OPEN_NS!r} {CLOSE_NS!r}" if l.enable_level else f"0.0 {OPEN_NS!r}"
        cons.append(f"create_clock -name en_l{i} -period {PERIOD_NS!r} -waveform {{{wave}}} "
                    f"[get_ports {d.latch_port(i, l.enable)}]")
    cons.append("set_propagated_clock [all_clocks]")
    for p, s in slews.items():
        cons.append(f"set_input_transition {s!r} [get_ports {p}]")
    for p, v in d.held_ports():
        cons.append(f"set_case_analysis {v} [get_ports {p}]")
    cons.append(f"set_input_delay 0.0 -clock clk [get_ports {d.ff_port(f.data)}]")
    cons.append(f"set_input_delay {CLEAR_DELAY_NS!r} -clock clk [get_ports {d.ff_port(f.clear)}]")
    for p in d.outputs():
        cons.append(f"set_output_delay 0.0 -clock clk [get_ports {p}]")
        cons.append(f"set_load {loads[p]!r} [get_ports {p}]")
    cons.append(f"set_output_delay 0.0 -clock clk [get_ports {d.ffq}]")
    for n in (d.gclk, d.ffq):
        cons.append(f"set_load {loads[n]!r} [get_nets {n}]")

    def block(name: str, cmd: str, disable: Sequence[tuple[str, str, str]] = ()) -> list[str]:
        out = [f"set_disable_timing -from {a} -to {b} [get_cells {{{c}}}]" for a, b, c in disable]
        out += [f'puts "ETWAVE_BEGIN {name}"', cmd, f'puts "ETWAVE_END {name}"']
        out += [f"unset_disable_timing -from {a} -to {b} [get_cells {{{c}}}]" for a, b, c in disable]
        return out

    reps: list[str] = []
    fi = inst(f.cell)
    to_d = f"[get_ports {d.ffq}]"
    for rel, edge in ((f.clock, "rise"), (f.clock, "fall"), (f.clear, "fall")):
        frm = f"-from [get_pins {{{fi}/{rel}}}]" if rel == f.clock else f"-from [get_ports {d.ff_port(rel)}]"
        cmd = f"report_checks -path_delay max {frm} -{edge}_to {to_d} {FORMAT}"
        others = [(p, f.q, fi) for p in f.q_related if p != rel]
        reps += block(_section("PATH", "up", rel, edge), cmd)
        reps += block(_section("ARC", "up", rel, edge), cmd, others)
    for i, l in enumerate(r.latches):
        li = inst(l.cell)
        port = d.latch_port(i, l.q)
        for e in EDGES:
            reps += block(_section("PATH", li, l.data, e),
                          f"report_checks -path_delay max -through [get_pins {{{li}/{l.data}}}] "
                          f"-{e}_to [get_ports {port}] {FORMAT}")
        reps += block(_section("DCALC", li, l.data),
                      f"report_dcalc -from [get_pins {{{li}/{l.data}}}] -to [get_pins {{{li}/{l.q}}}] "
                      f"-max -digits 6")
        for e in EDGES:
            cmd = (f"report_checks -path_delay max -from [get_pins {{{li}/{l.enable}}}] "
                   f"-{e}_to [get_ports {port}] {FORMAT}")
            others = [(p, l.q, li) for p in l.q_related if p != l.enable]
            reps += block(_section("PATH", li, l.enable, e), cmd)
            reps += block(_section("ARC", li, l.enable, e), cmd, others)
    g = r.gate
    reps += block(_section("DCALC", inst(g.cell), g.clock),
                  f"report_dcalc -from [get_pins {{{inst(g.cell)}/{g.clock}}}] "
                  f"-to [get_pins {{{inst(g.cell)}/{g.out}}}] -max -digits 6")
    tpl = Template(TCL_TEMPLATE.read_text())
    return tpl.substitute(read_libs="\n".join(f"read_liberty {tools.tcl_path(Path(p))}" for p in libs),
                          verilog=tools.tcl_path(verilog), top=TOP, constraints="\n".join(cons),
                          reports="\n".join(reps), done=tools.STA_DONE)


def split_output(output: str, names: list[str]) -> tuple[list[str], dict[str, list[str]]]:
    """The units section and one section per name; anything outside them raises
    (etwave.stapaths' splitter, its errors as StaLatchError)."""
    try:
        return stapaths._split_output(output, names)
    except StaLatchError:
        raise
    except StaPathsError as e:
        raise StaLatchError(str(e)) from None


_NUMS = r"(-?\d+(?:\.\d+)?)"
_EXTRA_ROW = re.compile(rf"\s*{_NUMS}\s+{_NUMS}\s+(clock source latency|time given to startpoint)\s*")


def parse_path(lines: list[str], where: str) -> dict:
    """One report_checks path: tools.parse_path_report on the lines, after the rows it does
    not know ("clock source latency": must be 0 ns; "time given to startpoint": kept as
    ``given`` (delay, time), at most one) are read and taken out of the data arrival part."""
    kept, given, latency = [], [], []
    end = next((k for k, ln in enumerate(lines) if ln.strip().endswith("data arrival time")), len(lines))
    for ln in lines[:end]:
        m = _EXTRA_ROW.fullmatch(ln)
        if m:
            (given if m.group(3) == "time given to startpoint" else latency).append(
                (float(m.group(1)), float(m.group(2))))
            continue
        if re.search(r"clock source latency|time given to startpoint", ln):
            raise StaLatchError(f"{where}: unparsed line {ln!r}")
        kept.append(ln)
    kept += lines[end:]
    try:
        path = tools.parse_path_report(kept)
    except tools.ToolError as e:
        raise StaLatchError(f"{where}: {e}") from None
    if len(latency) > 1 or any(abs(x[0]) > TIME_TOL_NS for x in latency):
        raise StaLatchError(f"{where}: expected at most one 'clock source latency' row, of 0 ns; found {latency}")
    if len(given) > 1:
        raise StaLatchError(f"{where}: {len(given)} 'time given to startpoint' rows")
    path["given"] = given[0] if given else None
    return path


def _pins(path: dict) -> list[dict]:
    return [r for r in path["arrival"] if r.get("ref") is not None]


def _clock_row(path: dict, where: str) -> dict:
    rows = [r for r in path["arrival"] if r["desc"] and r["desc"].startswith("clock ")
            and r["desc"].endswith(" edge)")]
    if len(rows) != 1:
        raise StaLatchError(f"{where}: {len(rows)} clock edge rows; one expected")
    return rows[0]


def _near(a: float | None, b: float, tol: float = TIME_TOL_NS) -> bool:
    return a is not None and abs(a - b) <= tol


@dataclass
class UpPath:
    """A path from the flop's clock or clear to the first latch's data pin."""
    d_time: float                  # absolute arrival at the latch's data pin (ns)
    q_arrival: float               # flop Q arrival from the launching edge (ns)
    q_slew: float
    gclk_arrival: float | None     # clock paths: gated clock arrival from the clock edge
    gclk_slew: float | None


def read_up(lines: list[str], r: Roles, rel: str, edge: str, og: dict[str, OffGrid]) -> UpPath:
    d, f, g = Design(r), r.flop, r.gate
    where = f"sta report of the path {rel}->{f.q} {edge} to the flop's Q net (port {d.ffq})"
    path = parse_path(lines, where)
    if path["given"] is not None:
        raise StaLatchError(f"{where}: a 'time given to startpoint' row on a path from the flop")
    from_clock = rel == f.clock
    gi, fi = inst(g.cell), inst(f.cell)
    if from_clock:
        want = [d.clock, f"{gi}/{g.clock}", f"{gi}/{g.out}", f"{fi}/{f.clock}", f"{fi}/{f.q}", d.ffq]
        start = fi
    else:
        want = [d.ff_port(f.clear), f"{fi}/{f.clear}", f"{fi}/{f.q}", d.ffq]
        start = d.ff_port(f.clear)
    pins = _pins(path)
    got = [p["desc"] for p in pins]
    if got != want:
        raise StaLatchError(f"{where}: expected the pins {want} on the path, found {got}")
    if path["startpoint"].split(" ")[0] != start:
        raise StaLatchError(f"{where}: startpoint {path['startpoint']!r}, not {start}")
    if path["endpoint"].split(" ")[0] != d.ffq:
        raise StaLatchError(f"{where}: endpoint {path['endpoint']!r}, not {d.ffq}")
    ck = _clock_row(path, where)
    if ck["desc"] != "clock clk (rise edge)" or not _near(ck["time"], CLOCK_RISE_NS):
        raise StaLatchError(f"{where}: launched by {ck['desc']} at {ck['time']}, not clock clk (rise edge) "
                            f"at {CLOCK_RISE_NS}")
    ext = [x for x in path["arrival"] if x["desc"] == "input external delay"]
    slews = _slews(r, og)
    if from_clock:
        if ext:
            raise StaLatchError(f"{where}: an 'input external delay' row on a path from the clock")
        ref = CLOCK_RISE_NS
        port, rel_edge = pins[0], "rise"
    else:
        if len(ext) != 1 or not _near(ext[0]["delay"], CLEAR_DELAY_NS) or \
                not _near(ext[0]["time"], CLOCK_RISE_NS + CLEAR_DELAY_NS):
            raise StaLatchError(f"{where}: expected one 'input external delay' of {CLEAR_DELAY_NS} ns at "
                                f"{CLOCK_RISE_NS + CLEAR_DELAY_NS}, found {ext}")
        ref = CLOCK_RISE_NS + CLEAR_DELAY_NS
        port = pins[0]
        rel_edge = "fall" if f.clear_level == 0 else "rise"
        if ext[0]["edge"] != rel_edge:
            raise StaLatchError(f"{where}: input external delay edge {ext[0]['edge']}, not {rel_edge}")
    if not _near(port["slew"], slews[port["desc"]], SLEW_TOL_NS):
        raise StaLatchError(f"{where}: slew at {port['desc']} is {port['slew']} ns, not the "
                            f"{slews[port['desc']]} ns asked for")
    if not _near(port["time"], ref):
        raise StaLatchError(f"{where}: {port['desc']} arrives at {port['time']}, not at {ref}")
    n_rel = 4 if from_clock else 2
    for p in pins[:n_rel]:
        if p["edge"] != rel_edge:
            raise StaLatchError(f"{where}: {p['desc']} has edge {p['edge']}, not {rel_edge}")
    for p in pins[n_rel:]:
        if p["edge"] != edge:
            raise StaLatchError(f"{where}: {p['desc']} has edge {p['edge']}, not {edge}")
    q, dpin = pins[-2], pins[-1]
    loads = _loads(r, og)
    if q["cap"] is None or q["cap"] < loads[d.ffq] - SLEW_TOL_NS:
        raise StaLatchError(f"{where}: load at {q['desc']} is {q['cap']} pF, less than the wire load "
                            f"{loads[d.ffq]} pF")
    if not _near(dpin["time"], q["time"]) or not _near(path["data_arrival"], dpin["time"]):
        raise StaLatchError(f"{where}: the data pin's arrival differs from Q's or from the data arrival time")
    gclk_arr = gclk_slew = None
    if from_clock:
        if not _near(pins[1]["time"], ref):
            raise StaLatchError(f"{where}: the clock gate's clock pin is reached at {pins[1]['time']}, "
                                f"not at the clock edge {ref}")
        gc = pins[2]
        if gc["cap"] is None or gc["cap"] < loads[d.gclk] - SLEW_TOL_NS:
            raise StaLatchError(f"{where}: load at {gc['desc']} is {gc['cap']} pF, less than the wire load "
                                f"{loads[d.gclk]} pF")
        gclk_arr, gclk_slew = gc["time"] - ref, gc["slew"]
    return UpPath(dpin["time"], q["time"] - ref, q["slew"], gclk_arr, gclk_slew)


@dataclass
class LatchPath:
    q_time: float          # absolute arrival at the latch's Q (ns)
    q_delay: float         # the last arc's delay
    q_slew: float
    d_edge: str | None     # data path: the data pin's edge; enable path: None
    d_time: float | None
    q_load: float


def read_latch(lines: list[str], r: Roles, i: int, via: str, edge: str, og: dict[str, OffGrid]) -> LatchPath:
    """A path that starts at latch i (its enable clock) and ends at its Q port: through the
    data pin (via == the data pin) or from the enable (via == the enable pin)."""
    d, l = Design(r), r.latches[i]
    li = inst(l.cell)
    port = d.latch_port(i, l.q)
    where = f"sta report of {li} {via}->{l.q} {edge}"
    path = parse_path(lines, where)
    data = via == l.data
    want = [d.latch_port(i, l.enable), f"{li}/{l.enable}"] + ([f"{li}/{l.data}"] if data else []) + \
        [f"{li}/{l.q}", port]
    pins = _pins(path)
    got = [p["desc"] for p in pins]
    if got != want:
        raise StaLatchError(f"{where}: expected the pins {want} on the path, found {got}")
    if path["startpoint"].split(" ")[0] != li:
        raise StaLatchError(f"{where}: startpoint {path['startpoint']!r}, not {li}")
    if path["endpoint"].split(" ")[0] != port:
        raise StaLatchError(f"{where}: endpoint {path['endpoint']!r}, not {port}")
    ck = _clock_row(path, where)
    want_ck = f"clock en_l{i} ({l.open_edge} edge)"
    if ck["desc"] != want_ck or not _near(ck["time"], OPEN_NS):
        raise StaLatchError(f"{where}: the path starts at {ck['desc']} {ck['time']}, not {want_ck} {OPEN_NS}")
    if any(x["desc"] == "input external delay" for x in path["arrival"]):
        raise StaLatchError(f"{where}: an 'input external delay' row on a latch path")
    slew_in = _slews(r, og)[d.latch_port(i, l.enable)]
    for p in pins[:2]:
        if p["edge"] != l.open_edge:
            raise StaLatchError(f"{where}: {p['desc']} has edge {p['edge']}, not {l.open_edge}")
        if not _near(p["time"], OPEN_NS):
            raise StaLatchError(f"{where}: {p['desc']} arrives at {p['time']}, not at {OPEN_NS}")
    if not _near(pins[0]["slew"], slew_in, SLEW_TOL_NS):
        raise StaLatchError(f"{where}: slew at {pins[0]['desc']} is {pins[0]['slew']} ns, not the "
                            f"{slew_in} ns asked for")
    qpin, qport = pins[-2], pins[-1]
    for p in (qpin, qport):
        if p["edge"] != edge:
            raise StaLatchError(f"{where}: {p['desc']} has edge {p['edge']}, not {edge}")
    load = _loads(r, og)[port]
    if qpin["cap"] is None or not _near(qpin["cap"], load, SLEW_TOL_NS):
        raise StaLatchError(f"{where}: load at {qpin['desc']} is {qpin['cap']} pF, not the {load} pF asked for")
    if not _near(qport["time"], qpin["time"]) or not _near(path["data_arrival"], qpin["time"]):
        raise StaLatchError(f"{where}: the output port's arrival differs from Q's or from the data arrival time")
    if not _near(qport["slew"], qpin["slew"], SLEW_TOL_NS):
        raise StaLatchError(f"{where}: slew at the port differs from the slew at Q")
    d_edge = d_time = None
    prev = pins[-3]
    if data:
        if path["given"] is None:
            raise StaLatchError(f"{where}: no 'time given to startpoint' row on the path through the data pin")
        if not _near(path["given"][1], prev["time"]) or not _near(path["given"][1] - path["given"][0], OPEN_NS):
            raise StaLatchError(f"{where}: the time given to the startpoint {path['given']} does not lead from "
                                f"the opening edge {OPEN_NS} to the data pin's arrival {prev['time']}")
        d_edge, d_time = prev["edge"], prev["time"]
    elif path["given"] is not None:
        raise StaLatchError(f"{where}: a 'time given to startpoint' row on the enable path")
    if not _near(qpin["time"] - prev["time"], qpin["delay"]):
        raise StaLatchError(f"{where}: Q's arrival minus {prev['desc']}'s, {qpin['time'] - prev['time']}, "
                            f"differs from the arc delay column {qpin['delay']}")
    return LatchPath(qpin["time"], qpin["delay"], qpin["slew"], d_edge, d_time, qpin["cap"])


_DCALC_ARC = re.compile(r"(\S+) ([\^v]) -> (\S+) ([\^v])")
_DCALC_KNOWN = [re.compile(p) for p in (
    r"P = \S+ V = \S+ T = \S+", r"-+ input_net_transition = \S+", r"\|\s+total_output_net_capacitance = \S+",
    r"\|(\s+-?\d+(\.\d+)?)+", r"v\s+-+", r"-?\d+(\.\d+)? \|(\s+-?\d+(\.\d+)?)+",
    r"Table value = \S+", r"PVT scale factor = \S+", r"Delay = \S+", r"Slew = \S+",
    r"Driver waveform slew = \S+", r"\.{10,}", r"Library: \S+", r"Cell: \S+", r"Arc sense: \S+",
    r"Arc type: .+")]


def parse_dcalc(lines: list[str], cell: str, frm: str, to: str, where: str) -> dict[tuple[str, str], dict]:
    """report_dcalc of one arc set: {(from edge, to edge): {delay, slew, in_slew, load}}.
    Every line must be of a known form; each arc needs exactly one Delay and one Slew."""
    arcs: dict[tuple[str, str], dict] = {}
    cur = None
    cells = []
    for ln in lines:
        s = ln.strip()
        if not s:
            continue
        m = _DCALC_ARC.fullmatch(s)
        if m:
            if (m.group(1), m.group(3)) != (frm, to):
                raise StaLatchError(f"{where}: arc {s!r}, not {frm} -> {to}")
            k = ("rise" if m.group(2) == "^" else "fall", "rise" if m.group(4) == "^" else "fall")
            if k in arcs:
                raise StaLatchError(f"{where}: arc {s!r} printed twice")
            cur = arcs[k] = {"delay": [], "slew": [], "in_slew": [], "load": []}
            continue
        if not any(p.fullmatch(s) for p in _DCALC_KNOWN):
            raise StaLatchError(f"{where}: unparsed line {ln!r}")
        if s.startswith("Cell: "):
            cells.append(s[len("Cell: "):])
        if cur is None:
            continue
        for name, pat in (("delay", r"Delay = (\S+)"), ("slew", r"Slew = (\S+)"),
                          ("in_slew", r"-+ input_net_transition = (\S+)"),
                          ("load", r"\|\s+total_output_net_capacitance = (\S+)")):
            mm = re.fullmatch(pat, s)
            if mm:
                try:
                    cur[name].append(float(mm.group(1)))
                except ValueError:
                    raise StaLatchError(f"{where}: unparsed number in {ln!r}") from None
    if not arcs:
        raise StaLatchError(f"{where}: report_dcalc printed no arc")
    if cells != [cell]:
        raise StaLatchError(f"{where}: report_dcalc names the cell(s) {cells}, not {cell}")
    out = {}
    for k, v in arcs.items():
        if len(v["delay"]) != 1 or len(v["slew"]) != 1 or not v["in_slew"] or not v["load"]:
            raise StaLatchError(f"{where}: arc {k} has {len(v['delay'])} Delay and {len(v['slew'])} Slew lines")
        out[k] = {"delay": v["delay"][0], "slew": v["slew"][0], "in_slew": v["in_slew"][0], "load": v["load"][0]}
    return out


def _by_to_edge(arcs: dict[tuple[str, str], dict], edge: str, where: str) -> tuple[str, dict]:
    found = [(k[0], v) for k, v in arcs.items() if k[1] == edge]
    if len(found) != 1:
        raise StaLatchError(f"{where}: {len(found)} arcs to a {edge} output; one expected")
    return found[0]


def latest(arrivals: Sequence[float]) -> float:
    """The latest of several arrivals (OpenSTA's max path delay)."""
    if not arrivals:
        raise StaLatchError("no arrival to take the latest of")
    return max(arrivals)


@dataclass
class StaValues:
    values: dict[Key, tuple[float, float]]      # (arrival ns, slew ns) judged
    d_arrival: dict[str, float]                 # absolute arrival of the data edge at the latches' D
    d_edge_of: dict[Key, str]                   # latch data keys: the D edge OpenSTA paired with Q's edge
    path_slew: dict[Key, float]                 # latch data keys: the path's slew at Q (worst of Q's arcs)
    arc_delay: dict[Key, float]                 # latch data keys: the D->Q arc's delay on the path

    @property
    def d_separation(self) -> float:
        """D fall arrival minus D rise arrival in OpenSTA's frame (ns)."""
        return self.d_arrival["fall"] - self.d_arrival["rise"]


def parse_sta_output(output: str, r: Roles, off_grid: dict[str, OffGrid] = OFF_GRID) -> StaValues:
    _check(r, off_grid)
    bad = tools.bad_lines(output)
    if bad:
        raise StaLatchError("sta printed warnings/errors:\n" + "\n".join(bad[:20]))
    names = sections(r)
    units_lines, secs = split_output(output, names)
    try:
        units = tools.parse_units(units_lines)
    except tools.ToolError as e:
        raise StaLatchError(str(e)) from None
    if units.get("time") != "1ns" or units.get("capacitance") != "1pF":
        raise StaLatchError(f"sta units are {units}, not time 1ns and capacitance 1pF")
    f, g = r.flop, r.gate
    vals: dict[Key, tuple[float, float]] = {}
    ups: dict[tuple[str, str], UpPath] = {}
    for rel, edge in ((f.clock, "rise"), (f.clock, "fall"), (f.clear, "fall")):
        p = read_up(secs[_section("PATH", "up", rel, edge)], r, rel, edge, off_grid)
        a = read_up(secs[_section("ARC", "up", rel, edge)], r, rel, edge, off_grid)
        if not _near(p.q_arrival, a.q_arrival):
            raise StaLatchError(f"sta report of {f.cell} {rel}->{f.q} {edge}: arrival {a.q_arrival} with the "
                                f"other arcs disabled differs from {p.q_arrival}")
        ups[(rel, edge)] = p
        vals[(inst(f.cell), f.q, rel, edge)] = (p.q_arrival, a.q_slew)
    up_rise = ups[(f.clock, "rise")]
    if not _near(ups[(f.clock, "fall")].gclk_arrival, up_rise.gclk_arrival):
        raise StaLatchError("sta reports: the gated clock's rise arrival differs between the flop's two paths")
    # the data edges at the latches: the latest of the paths that end there with that edge
    d_arr = {"rise": latest([up_rise.d_time]),
             "fall": latest([ups[(f.clock, "fall")].d_time, ups[(f.clear, "fall")].d_time])}
    # which launch each data edge has: rise from the clock edge, fall from the clear
    launch = {"rise": CLOCK_RISE_NS, "fall": CLOCK_RISE_NS + CLEAR_DELAY_NS}
    dcalc_g = parse_dcalc(secs[_section("DCALC", inst(g.cell), g.clock)], g.cell, g.clock, g.out,
                          f"report_dcalc of {g.cell} {g.clock}->{g.out}")
    _, gr = _by_to_edge(dcalc_g, "rise", f"report_dcalc of {g.cell}")
    if not _near(gr["delay"], up_rise.gclk_arrival):
        raise StaLatchError(f"report_dcalc of {g.cell}: rise delay {gr['delay']} differs from the path's "
                            f"{up_rise.gclk_arrival}")
    _, gf = _by_to_edge(dcalc_g, "fall", f"report_dcalc of {g.cell}")
    slew_clk = _slews(r, off_grid)[Design(r).clock]
    for x in (gr, gf):
        if not _near(x["in_slew"], slew_clk, SLEW_TOL_NS):
            raise StaLatchError(f"report_dcalc of {g.cell}: input transition {x['in_slew']}, not {slew_clk}")
    # the arrivals: the rising path's, and the falling arc's delay (the clock port reaches the
    # gate's clock pin at no delay, checked on the rising path); the slews: the arc's own
    vals[(inst(g.cell), g.out, g.clock, "rise")] = (up_rise.gclk_arrival, gr["slew"])
    vals[(inst(g.cell), g.out, g.clock, "fall")] = (gf["delay"], gf["slew"])

    d_edge_of: dict[Key, str] = {}
    path_slew: dict[Key, float] = {}
    arc_delay: dict[Key, float] = {}
    for i, l in enumerate(r.latches):
        li = inst(l.cell)
        where = f"report_dcalc of {li} {l.data}->{l.q}"
        dc = parse_dcalc(secs[_section("DCALC", li, l.data)], l.cell, l.data, l.q, where)
        for e in EDGES:
            key = (li, l.q, l.data, e)
            p = read_latch(secs[_section("PATH", li, l.data, e)], r, i, l.data, e, off_grid)
            if not _near(p.d_time, d_arr[p.d_edge]):
                raise StaLatchError(f"sta report of {li} {l.data}->{l.q} {e}: the data pin's arrival {p.d_time} "
                                    f"is not the latest {p.d_edge} arrival at the data pin {d_arr[p.d_edge]}")
            from_edge, arc = _by_to_edge(dc, e, where)
            if from_edge != p.d_edge:
                raise StaLatchError(f"{where}: the arc to Q {e} is from D {from_edge}, the path's from D {p.d_edge}")
            if not _near(arc["delay"], p.q_delay) or not _near(arc["load"], p.q_load, SLEW_TOL_NS):
                raise StaLatchError(f"{where}: delay {arc['delay']} at load {arc['load']} differs from the path's "
                                    f"{p.q_delay} at {p.q_load}")
            # the arrival is counted from the launch of the data edge the logic pairs with Q's
            # edge (data_in is the data pin, not inverted: the same edge)
            vals[key] = (p.q_time - launch[e], arc["slew"])
            d_edge_of[key] = p.d_edge
            path_slew[key] = p.q_slew
            arc_delay[key] = p.q_delay
        for e in EDGES:
            key = (li, l.q, l.enable, e)
            p = read_latch(secs[_section("PATH", li, l.enable, e)], r, i, l.enable, e, off_grid)
            a = read_latch(secs[_section("ARC", li, l.enable, e)], r, i, l.enable, e, off_grid)
            if not _near(p.q_time, a.q_time):
                raise StaLatchError(f"sta report of {li} {l.enable}->{l.q} {e}: arrival {a.q_time} with the other "
                                    f"arcs disabled differs from {p.q_time}")
            vals[key] = (p.q_time - OPEN_NS, a.q_slew)
    missing = [k for k in expected_keys(r) if k not in vals]
    if missing or len(vals) != len(expected_keys(r)):
        raise StaLatchError(f"sta values missing for {missing}")
    return StaValues(vals, d_arr, d_edge_of, path_slew, arc_delay)


@dataclass
class StaRun:
    values: dict[Key, tuple[float, float]]
    parsed: StaValues
    output: str
    seconds: float


def run_sta_full(libs: Sequence[Path], r: Roles, workdir: Path, *, off_grid: dict[str, OffGrid] = OFF_GRID,
                 timeout_s: float = tools.DEFAULT_TIMEOUT_S) -> StaRun:
    """OpenSTA on the netlist with the Liberty files that hold the four cells."""
    files, _ = find_libs(libs, r.cells())
    use = list(dict.fromkeys(files[c] for c in r.cells()))
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    _check(r, off_grid)
    net = workdir / f"{TOP}.v"
    net.write_text(verilog_top(r))
    script = sta_script(use, r, net, off_grid)
    run, seconds = stapaths.run_script(script, workdir, timeout_s, StaLatchError)
    parsed = parse_sta_output(run.output, r, off_grid)
    return StaRun(parsed.values, parsed, run.output, seconds)


def run_sta(libs: Sequence[Path], r: Roles, workdir: Path, *, off_grid: dict[str, OffGrid] = OFF_GRID,
            timeout_s: float = tools.DEFAULT_TIMEOUT_S) -> dict[Key, tuple[float, float]]:
    return run_sta_full(libs, r, workdir, off_grid=off_grid, timeout_s=timeout_s).values


# ---------------------------------------------------------------- ngspice


@dataclass
class Plan:
    slot: float
    stop: float
    sources: list[str] = field(default_factory=list)
    events: list[stapaths._Event] = field(default_factory=list)
    checkpoints: list[tuple[float, dict[str, int]]] = field(default_factory=list)


def state_count(r: Roles) -> int:
    return max(1, len(r.flop.clear_states))


def plan(r: Roles, header, off_grid: dict[str, OffGrid] = OFF_GRID, state: int | None = None) -> Plan:
    """The stimulus of one transient (see the module docstring); ``state``: the index of the
    flop's clear state (r.flop.clear_states) this transient asserts its clear in, None for
    the clock low and the data 1 (see "States")."""
    _check(r, off_grid)
    d, f = Design(r), r.flop
    tu = header.time_unit
    slews, loads = _slews(r, off_grid), _loads(r, off_grid)

    def ramp(port: str, rising: bool) -> float:
        return header.slew_to_ramp(slews[port] * 1e-9 / tu, rise=rising)

    max_ramp = max(ramp(p, up) for p in slews for up in (True, False))
    lat = [loads[d.latch_port(i, l.q)] for i, l in enumerate(r.latches)]
    settle = sum(STAGE_BASE + STAGE_PER_F * x * 1e-12 for x in (loads[d.gclk], loads[d.ffq], max(lat)))
    P = math.ceil(2.0 * (max_ramp + settle) / SLOT_ROUND - 1e-9) * SLOT_ROUND
    pl = Plan(slot=P, stop=9.5 * P)

    st = dict(f.clear_states[state]) if state is not None else {f.clock: 0, f.data: 1}
    if set(st) != {f.clock, f.data} or any(v not in (0, 1) for v in st.values()):
        raise StaLatchError(f"{f.cell}: clear state {st} does not give the clock and the data a level 0 or 1")
    clock_high = st[f.clock] == 1        # the clear comes with the clock high: it falls at 2.6, not 1.5
    clk_moves = []
    for k in (1, 3, 4, 6, 8):
        fall = 2.6 if (k == 1 and clock_high) else k + 0.5
        clk_moves += [(k * P, 1, ramp(d.clock, True)), (fall * P, 0, ramp(d.clock, False))]
    dport, cport = d.ff_port(f.data), d.ff_port(f.clear)
    d_moves = [(3.7 * P, 0, ramp(dport, False)), (5.2 * P, 1, ramp(dport, True)),
               (7.7 * P, 0, ramp(dport, False))]
    if st[f.data] == 0:                  # the data 0 while the clear comes, 1 again before 3
        d_moves += [(1.7 * P, 0, ramp(dport, False)), (2.7 * P, 1, ramp(dport, True))]
    off = 1 - f.clear_level
    c_moves = [(0.3 * P, off, ramp(cport, bool(off))), (2.0 * P, f.clear_level, ramp(cport, bool(f.clear_level))),
               (2.5 * P, off, ramp(cport, bool(off)))]
    src = [stapaths._pwl("Vclk", d.clock, 0, clk_moves), stapaths._pwl("Vff_d", dport, 1, d_moves),
           stapaths._pwl("Vff_clear", cport, f.clear_level, c_moves)]
    for i, l in enumerate(r.latches):
        port = d.latch_port(i, l.enable)
        op, cl = l.enable_level, 1 - l.enable_level
        moves = [(5.0 * P, cl, ramp(port, bool(cl))), (7.0 * P, op, ramp(port, bool(op))),
                 (7.5 * P, cl, ramp(port, bool(cl))), (9.0 * P, op, ramp(port, bool(op)))]
        src.append(stapaths._pwl(f"Vl{i}_en", port, op, moves))
    for p, v in d.held_ports():
        src.append(f"V{p} {p} 0 {'{vdd}' if v else '0'}")
    pl.sources = src

    lq = [d.latch_port(i, l.q) for i, l in enumerate(r.latches)]

    def state(g: int, q: int, lat_: int) -> dict[str, int]:
        s = {d.gclk: g, d.ffq: q}
        s.update({n: lat_ for n in lq})
        return s

    g_hi = 1 if clock_high else 0
    pl.checkpoints = [(t * P, state(*s)) for t, s in (
        (1.0, (0, 0, 0)), (1.5, (1, 1, 1)), (2.0, (g_hi, 1, 1)), (2.5, (g_hi, 0, 0)), (3.0, (0, 0, 0)),
        (3.5, (1, 1, 1)), (4.0, (0, 1, 1)), (4.5, (1, 0, 0)), (5.0, (0, 0, 0)), (6.0, (0, 0, 0)),
        (6.5, (1, 1, 0)), (7.0, (0, 1, 0)), (7.5, (0, 1, 1)), (8.0, (0, 1, 1)), (8.5, (1, 0, 1)),
        (9.0, (0, 0, 1)), (9.5, (0, 0, 0)))]

    g = r.gate
    clear_rising = bool(f.clear_level)

    def ev(key: Key, rel: str, rel_rising: bool, start: float, out: str, out_rising: bool):
        pl.events.append(stapaths._Event(key=key, rel_node=rel, rel_rising=rel_rising, start=start,
                                         ramp=ramp(rel, rel_rising), end=start + 0.5 * P,
                                         out_node=out, out_rising=out_rising))

    ev((inst(g.cell), g.out, g.clock, "rise"), d.clock, True, 1.0 * P, d.gclk, True)
    if not clock_high:                   # with the clock high at the clear its fall is elsewhere
        ev((inst(g.cell), g.out, g.clock, "fall"), d.clock, False, 1.5 * P, d.gclk, False)
    ev((inst(f.cell), f.q, f.clock, "rise"), d.clock, True, 1.0 * P, d.ffq, True)
    ev((inst(f.cell), f.q, f.clock, "fall"), d.clock, True, 4.0 * P, d.ffq, False)
    ev((inst(f.cell), f.q, f.clear, "fall"), cport, clear_rising, 2.0 * P, d.ffq, False)
    for i, l in enumerate(r.latches):
        li, q, en = inst(l.cell), d.latch_port(i, l.q), d.latch_port(i, l.enable)
        ev((li, l.q, l.data, "rise"), d.clock, True, 1.0 * P, q, True)
        ev((li, l.q, l.data, "fall"), cport, clear_rising, 2.0 * P, q, False)
        ev((li, l.q, l.enable, "rise"), en, bool(l.enable_level), 7.0 * P, q, True)
        ev((li, l.q, l.enable, "fall"), en, bool(l.enable_level), 9.0 * P, q, False)
    return pl


def build_deck(netlists: dict[str, Path], kind: str, corner: Corner, header, r: Roles,
               off_grid: dict[str, OffGrid] = OFF_GRID, state: int | None = None) -> tuple[Deck, Point, Plan]:
    pl = plan(r, header, off_grid, state)
    d = Design(r)
    texts, insts = [], ["* stimulus"] + pl.sources
    for k, (cell, conns) in enumerate(d.instances()):
        if cell not in netlists:
            raise StaLatchError(f"no netlist given for {cell}")
        path = Path(netlists[cell])
        if not path.is_file():
            raise StaLatchError(f"netlist of {cell} missing: {path}")
        text = path.read_text()
        try:
            ports = subckt_ports(text, cell)
        except kit.KitError as e:
            raise StaLatchError(f"{path}: {e}") from None
        by_upper = {p.upper(): p for p in conns}
        nodes = []
        for p in ports:
            if p.upper() in SUPPLIES:
                nodes.append(p.upper())
            elif p.upper() in by_upper:
                nodes.append(conns[by_upper.pop(p.upper())])
            else:
                raise StaLatchError(f"{path}: port {p} of {cell} has no role in this check")
        if by_upper:
            raise StaLatchError(f"{path}: {cell} has no port(s) {sorted(by_upper.values())}")
        texts.append(text.strip())
        insts.append(f"X{k} {' '.join(nodes)} {cell}")
    for n, c in _loads(r, off_grid).items():
        insts.append(f"C_{n} {n} 0 {stapaths._fmt(c * 1e-12)}")
    tpl = Template(DECK_TEMPLATE.read_text())
    body = tpl.substitute(kind=kind, corner=corner.name, corner_lib=str(kit.corner_lib_file()),
                          section=corner.mos_section, netlists="\n".join(texts), vdd=repr(corner.vdd),
                          temp=repr(corner.temp), instances="\n".join(insts))
    param_line = next(ln for ln in body.splitlines() if ln.startswith(".param vdd="))
    deck = Deck(name=f"stalatch_{kind}_{corner.name}" + ("" if state is None else f"_state{state}"),
                text=body, param_line=param_line)
    min_load = min(_loads(r, off_grid).values()) * 1e-12
    tmax = min(max((20e-12 + 4.0e3 * min_load) / 10, TMAX_MIN), TMAX_MAX)
    vectors = ["time"]
    for e in pl.events:
        for n in (e.rel_node, e.out_node):
            if f"v({n})" not in vectors:
                vectors.append(f"v({n})")
    point = Point(label="latch paths", params=(("vdd", corner.vdd),),
                  tran=f"tran 1p {pl.stop!r} 0 {tmax:.3g}", tstop=pl.stop, vectors=tuple(vectors))
    return deck, point, pl


def measure_plan(res: dict[str, np.ndarray], pl: Plan, header, vdd: float) -> dict[Key, tuple[float, float]]:
    """(arrival_ns, slew_ns) of every event; StaLatchError on an unsettled net or a missing crossing."""
    t, vec = stapaths.vectors(res, StaLatchError)

    if t[-1] < pl.stop * (1 - 1e-9):
        raise StaLatchError(f"the transient stops at {t[-1]:.4g} s, before {pl.stop:.4g} s")
    for tc, levels in pl.checkpoints:
        k = min(max(int(np.searchsorted(t, tc)) - 1, 0), len(t) - 1)
        for node, lv in levels.items():
            want = vdd if lv else 0.0
            v = float(vec(node)[k])
            if not measure.settled(v, want, vdd, SETTLE_FRAC):
                raise StaLatchError(f"net {node} is {v:.3f} V at {t[k]:.4g} s (before {tc:.4g} s), "
                                    f"not settled at {want} V")
    out: dict[Key, tuple[float, float]] = {}
    for ev in pl.events:
        out[ev.key] = stapaths.measure_event(t, vec, ev, header, vdd,
                                             f"{ev.key[0]} {ev.key[2]}->{ev.key[1]} {ev.key[3]}", StaLatchError)
    return out


@dataclass
class SpiceRun:
    values: dict[Key, tuple[float, float]]
    seconds: float
    stats: RunStats
    tstop: float
    time_points: int


def run_ngspice_full(netlists: dict[str, Path], kind: str, corner: Corner, header, r: Roles, run_root: Path, *,
                     workers: int | None = None, off_grid: dict[str, OffGrid] = OFF_GRID, use_cache: bool = True,
                     stats: RunStats | None = None, progress=None) -> SpiceRun:
    stats = stats if stats is not None else RunStats()
    states = list(range(len(r.flop.clear_states))) or [None]
    built = [build_deck(netlists, kind, corner, header, r, off_grid, k) for k in states]
    t0 = time.perf_counter()
    res = simulate([(deck, point) for deck, point, _ in built], Path(run_root), workers=workers,
                   use_cache=use_cache, stats=stats, progress=progress)
    seconds = time.perf_counter() - t0
    values = worst_of_runs([measure_plan(x, pl, header, corner.vdd) for x, (_, _, pl) in zip(res, built)])
    return SpiceRun(values, seconds, stats, max(p.tstop for _, p, _ in built), sum(len(x["time"]) for x in res))


def worst_of_runs(runs: Sequence[dict[Key, tuple[float, float]]]) -> dict[Key, tuple[float, float]]:
    """Per key the LARGEST arrival and the LARGEST slew over the transients that measured it
    (one per state of the flop's clear; a transient with the clock high at the clear does not
    measure the gated clock's fall at 1.5).  Some transient must measure every key."""
    if not runs:
        raise StaLatchError("no transient to take the worst of")
    keys = set().union(*runs)
    if not any(set(x) == keys for x in runs):
        raise StaLatchError("no transient measured every key")
    return {k: (max(x[k][0] for x in runs if k in x), max(x[k][1] for x in runs if k in x)) for k in sorted(keys)}


# ---------------------------------------------------------------- the verdict


@dataclass
class LatchComparison(Comparison):
    """stapaths.Comparison (one row per key and quantity) with the two runs behind it."""
    sta: StaRun | None = None
    spice: SpiceRun | None = None


def gate(comparison: Comparison, kind: str) -> GateResult:
    """One figure per row; the gate passes only with every row within the limit."""
    g = GateResult(f"OpenSTA latch paths ({kind})")
    if not comparison.rows:
        g.problems.append("no row to judge")
    for row in comparison.rows:
        i, out, rel, edge = row.key
        g.figures.append(Figure(g.name, f"{kind} {i} {rel}->{out} {edge} {row.quantity}", row.ratio, 1.0,
                                row.ok, f"OpenSTA {row.sta_ns * 1e3:.2f} ps, ngspice {row.spice_ns * 1e3:.2f} ps"))
    return g


def check(libs: Sequence[Path], nets: dict[str, Path], kind: str, corner: Corner, header, workdir: Path,
          workers: int | None = None, stats: RunStats | None = None, *, off_grid: dict[str, OffGrid] = OFF_GRID,
          progress=None, latches: Sequence[str] = LATCHES) -> LatchComparison:
    """The whole check: the roles from ``libs``, OpenSTA on ``libs`` and ngspice on ``nets``,
    one row per key and quantity; ``latches``: the latch cells the flop drives (both by
    default)."""
    workdir = Path(workdir)
    r = roles(libs, latches)
    sta = run_sta_full(libs, r, workdir / "sta", off_grid=off_grid)
    spice = run_ngspice_full(nets, kind, corner, header, r, workdir / "ngspice", workers=workers,
                             off_grid=off_grid, stats=stats, progress=progress)
    try:
        c = compare(sta.values, spice.values)
    except StaLatchError:
        raise
    except StaPathsError as e:
        raise StaLatchError(str(e)) from None
    return LatchComparison(c.rows, sta, spice)

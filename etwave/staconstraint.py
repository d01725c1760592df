"""OpenSTA's setup, hold and min_pulse_width checks against ngspice (issue 7, item 5).

The check asked for: for a flop and a latch with data from an input port, OpenSTA's
report_checks setup and hold slack with set_input_delay at two values, one on either side
of the constraint OpenSTA reports, against the pass or fail that a direct ngspice probe of
the same transistor-level netlist gives at the same separation; and OpenSTA's pulse width
check for a clock whose pulse is just wider and just narrower than the written value, with
ngspice confirming capture or failure.

The contract:

* ``check(kind, cells, libs, nets, corner, header, workdir, workers, stats) -> GateResult``
  named "OpenSTA constraint checks (<kind>)".  ``cells`` are the constraint tables checked,
  one key (cell, constrained pin, related pin, timing_type, table) each (the shape of
  etwave.conjob's table keys), so that the job passes the tables its written library
  holds; ``libs`` the Liberty files (each cell read from the one file that holds it);
  ``nets`` cell -> transistor netlist (etwave.netlists); ``header`` the library header
  (thresholds, slew derating, time unit) for the ngspice probes.  One Figure per case
  (below); the figure is ok when OpenSTA and ngspice agree (OpenSTA's slack >= 0 exactly
  when the ngspice probe passes) and OpenSTA's slack has the sign the case planned.  A case
  or table that cannot be decided is a problem of the gate, never a pass: sta missing, a
  Warning or Error line, a report section missing, an unparsed line, no "library setup
  time"/"library hold time" line or no pulse width check (the constraint is absent from the
  file), a number in the report that contradicts another (slack not required minus arrival,
  a slew other than the one set, a constraint other than the file's table at the slews set),
  an ngspice probe that cannot be judged, a key this check does not cover.
* Covered timing types: setup_rising/falling and hold_rising/falling of a flip-flop (an
  ``ff`` group) or a latch (a ``latch`` group) whose related pin is its clock or enable, and
  min_pulse_width of a flop's clock or a latch's enable.  Recovery, removal, non_seq_* and a
  pulse on an asynchronous pin are not covered (a problem if asked for).
* ``run(...) -> Result`` (the rows, the problems, sta and ngspice counts and times, one
  printed report of each kind) and ``gate(result) -> GateResult`` are the two halves of
  ``check``; ``judge(side, slack_ns, spice_pass)`` is the verdict of one case;
  ``covered(cell_logic, key)`` says whether a key is one this check covers.
* Cases: per setup or hold key, the slew pairs ``SLEW_PAIRS`` (constrained pin transition,
  related pin transition, in ns), one strictly inside the grid, one in the last interval of
  both axes; per pulse width key the clock transitions ``PULSE_SLEWS`` (the table's first
  grid point and one off the grid beside it: see the constant for why); per pair two sides: "met" at the constraint + a
  and "missed" at the constraint - a, where a = max(5% of |constraint|, 2 ps)
  (etwave.gates.allowance) and the constraint is the one OpenSTA reports.  The pairs are
  checked against the file's table axes at run time (a pair on a grid point or outside its
  interval is a problem), and a pulse narrower than the narrowest full-swing pulse of its
  slew (its two ramps meeting: etwave.constraint.geometry) is a problem, not a verdict.

How each case is timed.  One sta run per report (so nothing set for one case stays for the
next); the Verilog top holds one instance ``u`` of the cell with a port per pin (``p_<pin>``);
every input other than the two timed ones is held by set_case_analysis at the level the
first side state's ngspice probe holds it (etwave.constraint.probe_spec: the levels after its
set-up transitions; the written tables have no `when`, so OpenSTA's constraint does not
depend on these levels).  Clock: ``create_clock -period PERIOD_NS -waveform {0 HIGH_NS}`` on the
related pin's port, ``set_propagated_clock``, and ``set_input_transition`` on the clock and
the data ports (with a propagated clock OpenSTA takes the clock pin's slew from
set_input_transition; the report's slew column is checked).  The data port gets
``set_input_delay`` on that clock.  Report: ``report_checks -path_delay max`` (setup) or
``min`` (hold) ``-rise_to``/``-fall_to`` the constrained pin (rise_constraint: the
constrained pin rises) ``-format full_clock_expanded -fields {slew cap input_pins} -digits 6``.

Two passes.  Pass 1 sets the input delay PASS1_DELAY_NS and reads the constraint C and the
separation s0 that the report implies.  The separation is linear in the input delay (slope
-1 for a setup, +1 for a hold) with the clock edges OpenSTA pairs fixed by the clocks, so
pass 2 sets the delay that gives the separation C +- a, and checks that its report gives
the same C and that separation (within TIME_TOL_NS).  The separation is the constraint
module's value (etwave.constraint, the relaxed order's second threshold crossing minus the
first): setup, clock edge minus data arrival; hold, data arrival minus clock edge; a pulse,
its width.  The ngspice probe (etwave.constraint.run_checks) runs at that separation, at the
same slews converted to library time units, once in every side state the logic allows
(etwave.constraint.state_specs), each judged with the push-out criterion; the separation
passes only where every state passes (spice_row), as the table is the least separation that
works in every state.

What OpenSTA 3.1.0 does (measured on this machine, December 2026, with the kit's typ
library and with written files):

* Flop setup: the data launched at the clock's rise at 0 plus the input delay, captured at
  the active edge one period later; the required section holds the clock port and pin rows
  (their slew is the clock's set_input_transition), "library setup time" with the NEGATIVE
  of the table value in the Delay column (required = edge - setup), and the slack is
  required - arrival = s - C.  Flop hold: launch and capture at the same edge (0);
  "library hold time" with the table value itself (required = edge + hold); slack = arrival
  - required = s - C.  Both are bilinear lookups of the table (constrained_pin_transition =
  the data pin's slew, related_pin_transition = the clock pin's) at the slews set.
* Latch setup (setup_falling of the positive-enable sg13g2_dlhq_1, setup_rising of the
  negative-enable sg13g2_dllrq_1): the path is checked against the enable's OPENING edge
  (GATE rise at 0 for a positive enable, GATE_N fall at HIGH_NS for a negative one) with
  time borrowing: the required section holds "time borrowed from endpoint" in place of a
  library row, and a "Time Borrowing Information" block follows the slack: "<clock>
  nominal pulse width" (the open phase), "library setup time" (NEGATIVE of the table value
  of the closing edge's setup table), "max time borrow" = width - setup and "actual time
  borrow" = min(arrival - opening edge, max borrow), not below 0.  So the slack is 0 while
  the data arrives inside the open phase up to the closing edge minus the setup (a met
  case reads 0.000000 (MET)), positive before the opening edge, and negative (VIOLATED,
  = s - C) past the closing edge minus the setup.  The closing edge is the opening edge's
  arrival plus the nominal pulse width, so s = opening edge + width - arrival.
* Latch hold (hold_falling of sg13g2_dlhq_1, hold_rising of sg13g2_dllrq_1): checked at
  the CLOSING edge with "library hold time" (the table value) in the required section, no
  time borrowing.  For the positive-enable latch with the clock {0 HIGH_NS} OpenSTA pairs
  the data launched at the NEXT rise (one period later) with the closing fall at HIGH_NS;
  for the negative-enable latch the data launched at 0 with the closing rise at 0.  Either
  way s = arrival - closing edge and slack = s - C.
* Pulse width: ``report_check_types -min_pulse_width -verbose -max_count N`` prints one
  block per pin and polarity ("required pulse width (high)" or "(low)", the open and close
  edge arrivals, "actual pulse width", slack = actual - required); without -max_count only
  the worst polarity is printed.  report_pulse_width_checks does not exist in 3.1.0.  The
  required width is the table (rise_constraint the high pulse, fall_constraint the low)
  at the clock pin's slew.  The high pulse is set with the waveform {0 W}, the low one with
  {0 PERIOD_NS - W}.
* A library without the timing group prints "No paths found." for the report (no setup or
  hold check exists); without the min_pulse_width group no block for that polarity.
* A flop whose file holds a min_pulse_width group but no setup or hold group on any pin
  gets "required pulse width" 0 for both polarities, whatever the table holds (with a setup
  or a hold group present the table is used).  The check compares every constraint OpenSTA
  reports with the file's table at the slews set, so this is a problem, never a pass.

What a disagreement means.  The ngspice probe uses the same criterion as the search that
made the table (etwave.constraint), so at a grid point the two agree by construction;
between grid points OpenSTA interpolates the table bilinearly, and where the true
constraint bends inside an interval by more than the allowance the case on one side
disagrees (ngspice fails a met setup case, or passes a missed hold case).  That is the
written table's interpolation error, which this check reports as it finds it;
tests/test_staconstraint.py's end-to-end test checks every verdict against a direct search
at the case's slews.

What this check does not do: it judges two slew pairs per table and one separation on each
side of it, not the whole table (etwave.conjob's unseen-pair gate probes more points with
ngspice alone); the clock is ideal in shape (a linear ramp at the port, no clock tree) and
the data comes from a port; no recovery, removal or non-sequential check.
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

from . import gates, kit, measure, stalatch, stapaths, tools
from .constraint import Check, ConstraintError, ProbeSpec, geometry, run_checks, state_specs
from .corner import Corner
from .derive import derive
from .gates import Figure, GateResult
from .liberty import Group
from .logic import CellLogic, LogicError, cell_logic
from .ngspice import RunStats, SimulationError

TCL_TEMPLATE = stapaths.TCL_TEMPLATE     # one template for the OpenSTA checks
TOP = "etwave_staconstraint"
INST = "u"
CLOCK = "etw_clk"
PERIOD_NS = 10.0
HIGH_NS = 5.0             # the setup/hold clock's waveform is {0 HIGH_NS}
PASS1_DELAY_NS = 1.0      # input delay of pass 1 (any value: the separation is read back)
PULSE_PASS1_NS = HIGH_NS  # pass 1 of a pulse width: the waveform {0 HIGH_NS}
MAX_PULSE_BLOCKS = 8      # report_check_types -max_count
# Two printed times that must agree (a sum or difference of other printed times), within this.
# Each printed time is OpenSTA's single-precision value (seconds) printed with -digits 6: near
# the 10 ns of these checks one float32 step is 2**-50 s (0.89e-6 ns), so a time carries up to
# 0.45e-6 ns from the float and 0.5e-6 ns from printing, and a difference of two compared with
# a third up to about 2.9e-6 ns.  Measured: sg13g2_sdfrbpq_1 CLK->SCD setup, required 9.826919,
# arrival 9.835571, slack printed -0.008654 (2.0e-6 from required - arrival; the fixture
# sdfrbpq_1_scd_setup_float32_slack.txt).  An error of parsing is off by far more.
TIME_TOL_NS = 4e-6
SLEW_TOL_NS = 2e-6
# (name, constrained pin transition ns, related pin transition ns): one pair strictly inside
# the kit's 4x4 constraint grid (0.0186, 0.51636, 1.263, 2.5074 ns; first interval of index_1,
# second of index_2), one in the last interval of both axes.
SLEW_PAIRS: tuple[tuple[str, float, float], ...] = (("inside", 0.2137, 0.8121),
                                                     ("last", 1.871, 2.116))
# (name, ns): the clock transitions of a pulse width case: the table's first grid point, where
# the written value is the pulse the search found (not a floor, etwave.constraint), and one off
# the grid in the first interval of the pulse axis (etwave.conjob.pulse_axis, a point every 10
# ps there; the off-grid case passed on sg13g2_dfrbp_1's clock table in the
# integrity report's CI run, and the unseen-slew gate probes every interval of that axis).
# Slower slews are not cases: there the written value is the floor, the pulse whose two ramps
# meet, and a pulse narrower by the allowance cannot be made with full-swing ramps of that slew
# (measured by direct searches at off-grid slews of sg13g2_dfrbp_1's clock, December 2026).
PULSE_SLEWS: tuple[tuple[str, float], ...] = (("grid", 0.0186), ("off-grid", 0.0236))
SIDES = ("met", "missed")       # the separation C + a, C - a
TABLES = ("rise_constraint", "fall_constraint")

TableKey = tuple[str, str, str, str, str]   # (cell, pin, related_pin, timing_type, table)


class StaConstraintError(tools.ToolError):
    """The constraint check could not run or gave something it cannot use."""


def gate_name(kind: str) -> str:
    return f"OpenSTA constraint checks ({kind})"


def check_kind(timing_type: str) -> str:
    """'setup', 'hold' or 'pulse' for a covered timing_type; StaConstraintError otherwise."""
    if timing_type in ("setup_rising", "setup_falling"):
        return "setup"
    if timing_type in ("hold_rising", "hold_falling"):
        return "hold"
    if timing_type == "min_pulse_width":
        return "pulse"
    raise StaConstraintError(f"timing_type {timing_type!r} is not covered by this check "
                             f"(setup_*, hold_* and min_pulse_width are)")


def key_label(key: TableKey) -> str:
    cell, pin, rel, tt, table = key
    return f"{cell} {rel}->{pin} {tt} {table}"


# ---------------------------------------------------------------- cases


@dataclass(frozen=True)
class Case:
    key: TableKey
    pair: str             # name of the slew pair
    slew_c: float         # ns: the constrained pin's transition (the pulse's pin for a pulse width)
    slew_r: float         # ns: the related pin's (a pulse width: equal to slew_c)
    side: str             # 'met' (constraint + a) or 'missed' (constraint - a)

    @property
    def kind(self) -> str:
        return check_kind(self.key[3])

    @property
    def label(self) -> str:
        slews = (f"slew {self.slew_c:g} ns" if self.kind == "pulse"
                 else f"slews {self.slew_c:g}/{self.slew_r:g} ns")
        return f"{key_label(self.key)} {slews} ({self.pair}) {self.side} {'+a' if self.side == 'met' else '-a'}"


def _pairs(kind: str, pairs, pulse_slews) -> list[tuple[str, float, float]]:
    return [(n, float(s), float(s)) for n, s in pulse_slews] if kind == "pulse" else \
        [(n, float(a), float(b)) for n, a, b in pairs]


def cases(keys: Sequence[TableKey], pairs=SLEW_PAIRS, pulse_slews=PULSE_SLEWS) -> list[Case]:
    """Every case of every key: per slew pair (a pulse width: per slew of pulse_slews), the
    met side then the missed side."""
    out = []
    for k in keys:
        for name, sc, sr in _pairs(check_kind(k[3]), pairs, pulse_slews):
            for side in SIDES:
                out.append(Case(tuple(k), name, sc, sr, side))
    return out


def check_pairs(index_1: Sequence[float], index_2: Sequence[float] | None, pairs=SLEW_PAIRS,
                pulse_slews=PULSE_SLEWS) -> None:
    """For a 2-D table (index_2 given): each pair strictly between two grid points of its
    axes, the pair named 'last' in the last interval of both.  For a pulse width (index_2
    None): each slew a point of index_1, or strictly inside it.  StaConstraintError otherwise."""
    if index_2 is None:
        a = list(index_1)
        for name, s in pulse_slews:
            if not (s in a or a[0] < s < a[-1]):
                raise StaConstraintError(f"pulse slew {name}: {s} ns is neither a point of nor inside the "
                                         f"axis {a}")
        return
    for name, sc, sr in pairs:
        for axis, s, what in ((index_1, sc, "constrained"), (index_2, sr, "related")):
            a = list(axis)
            if not (a[0] < s < a[-1]) or s in a:
                raise StaConstraintError(f"slew pair {name}: {what} transition {s} ns is not strictly "
                                         f"inside the axis {a}")
            if name == "last" and not s > a[-2]:
                raise StaConstraintError(f"slew pair {name}: {what} transition {s} ns is not in the "
                                         f"last interval of {a}")


# ---------------------------------------------------------------- the Liberty side


def find_table(lib: Group, key: TableKey) -> tuple[list[float], list[float] | None, np.ndarray]:
    """(index_1, index_2 or None, values) of one constraint table of a parsed library: the
    table's own indices, else its template's; StaConstraintError naming what is missing."""
    cell, pin, rel, tt, table = key
    where = key_label(key)
    try:
        cg = lib.cell(cell)
    except KeyError:
        raise StaConstraintError(f"{where}: the library holds no cell {cell}") from None
    pins = cg.find("pin", pin)
    if len(pins) != 1:
        raise StaConstraintError(f"{where}: {len(pins)} pin groups {pin}")
    found = []
    for t in pins[0].find("timing"):
        r, ty = t.get("related_pin"), t.get("timing_type")
        if r is not None and ty is not None and r.text.split() == [rel] and ty.text == tt:
            found.append(t)
    if len(found) != 1:
        raise StaConstraintError(f"{where}: {len(found)} timing groups with related_pin {rel} and "
                                 f"timing_type {tt} on pin {pin} (the constraint is "
                                 f"{'absent' if not found else 'given twice'})")
    tabs = found[0].find(table)
    if len(tabs) != 1:
        raise StaConstraintError(f"{where}: {len(tabs)} {table} groups (the table is "
                                 f"{'absent' if not tabs else 'given twice'})")
    tg = tabs[0]
    templates = {t.name: t for t in lib.find("lu_table_template")}
    tpl = templates.get(tg.name)

    def axis(name: str) -> list[float] | None:
        for g in (tg, tpl):
            if g is None:
                continue
            c = g.attrs(name)
            if len(c) == 1:
                try:
                    rows = [v.as_floats() for v in c[0].values]
                except ValueError as e:
                    raise StaConstraintError(f"{where}: {name}: {e}") from None
                if len(rows) != 1:
                    raise StaConstraintError(f"{where}: {name} is not one row")
                return rows[0]
        return None

    i1, i2 = axis("index_1"), axis("index_2")
    vals = tg.attrs("values")
    if i1 is None or len(vals) != 1:
        raise StaConstraintError(f"{where}: no index_1 (table or template {tg.name}) or no values")
    try:
        v = np.array([r.as_floats() for r in vals[0].values], dtype=float)
    except ValueError as e:
        raise StaConstraintError(f"{where}: values: {e}") from None
    pulse = check_kind(tt) == "pulse"
    if pulse:
        v = v.reshape(-1)
        if i2 is not None and tpl is not None and tpl.get("variable_2") is not None:
            raise StaConstraintError(f"{where}: a pulse width table with a second variable")
        if v.shape != (len(i1),):
            raise StaConstraintError(f"{where}: {v.size} values for an axis of {len(i1)}")
        return i1, None, v
    if i2 is None or v.shape != (len(i1), len(i2)):
        raise StaConstraintError(f"{where}: values of shape {v.shape} for index_1 x index_2 "
                                 f"{len(i1)} x {None if i2 is None else len(i2)}")
    return i1, i2, v


def table_value(table: tuple, slew_c: float, slew_r: float) -> float:
    """The table at the slews (ns), bilinear (linear for a pulse width), as OpenSTA looks it up."""
    i1, i2, v = table
    if i2 is None:
        return measure.interp1(i1, v, slew_c)
    return measure.table_lookup(i1, i2, v, slew_c, slew_r)


# ---------------------------------------------------------------- roles from the logic


@dataclass(frozen=True)
class Roles:
    """One key's pins: the constrained (data) pin, the related (clock or enable) pin, every
    other input's held level, the cell's pins (inputs then outputs) and whether it is a latch."""
    key: TableKey
    data: str
    clock: str
    held: tuple[tuple[str, int], ...]
    inputs: tuple[str, ...]
    outputs: tuple[str, ...]
    latch: bool
    spec: ProbeSpec
    states: tuple[ProbeSpec, ...] = ()     # every side state's probe (state_specs), spec first

    @property
    def kind(self) -> str:
        return check_kind(self.key[3])

    @property
    def data_edge(self) -> str:
        return "rise" if self.key[4] == "rise_constraint" else "fall"


def roles(cl: CellLogic, key: TableKey) -> Roles:
    """The roles of one key from the cell's logic: the arc must be one etwave.derive derives
    for the cell, and its probe spec (etwave.constraint.probe_spec) gives the held levels."""
    cell, pin, rel, tt, table = key
    kind = check_kind(tt)
    if table not in TABLES:
        raise StaConstraintError(f"{key_label(key)}: table {table!r} is not one of {TABLES}")
    if cl.ff is None and cl.latch is None:
        raise StaConstraintError(f"{key_label(key)}: {cell} has neither an ff nor a latch group")
    try:
        arcs = [a for a in derive(cl) if (a.pin, a.related_pin, a.timing_type, a.when) == (pin, rel, tt, None)]
    except LogicError as e:
        raise StaConstraintError(f"{key_label(key)}: {e}") from None
    if len(arcs) != 1:
        raise StaConstraintError(f"{key_label(key)}: the cell's logic derives {len(arcs)} such arcs")
    try:
        states = state_specs(cl, arcs[0], "rise" if table == "rise_constraint" else "fall")
        spec = states[0]
    except (ConstraintError, LogicError) as e:
        raise StaConstraintError(f"{key_label(key)}: {e}") from None
    g = cl.ff if cl.ff is not None else cl.latch
    clocks = (g.clocked_on if cl.ff is not None else g.enable).variables()
    if len(clocks) != 1 or rel not in clocks:
        raise StaConstraintError(f"{key_label(key)}: related pin {rel} is not the cell's clock or enable "
                                 f"({sorted(clocks)})")
    if kind == "pulse" and pin != rel:
        raise StaConstraintError(f"{key_label(key)}: a pulse width's pin must be its related pin")
    levels = dict(spec.initial)
    for p, lvl, _ in spec.prep:
        levels[p] = lvl
    timed = {spec.first.pin, spec.second.pin}
    if timed != ({pin, rel} if kind != "pulse" else {pin}):
        raise StaConstraintError(f"{key_label(key)}: the probe times {sorted(timed)}, not {pin} and {rel}")
    held = tuple(sorted((p, v) for p, v in levels.items() if p not in timed))
    return Roles(tuple(key), pin, rel, held, tuple(cl.inputs), tuple(cl.outputs), cl.latch is not None, spec,
                 tuple(states))


def covered(cl: CellLogic, key: TableKey) -> bool:
    """Whether this check covers the key (``roles`` succeeds on it): for the job to pick,
    from the tables it wrote, those it passes to ``check``."""
    try:
        roles(cl, key)
    except StaConstraintError:
        return False
    return True


def _port(pin: str) -> str:
    return f"p_{pin.lower()}"


def verilog_top(r: Roles) -> str:
    ins = [_port(p) for p in r.inputs]
    outs = [_port(p) for p in r.outputs]
    conns = ", ".join(f".{p}({_port(p)})" for p in (*r.inputs, *r.outputs))
    return (f"module {TOP} ({', '.join(ins + outs)});\n"
            + "".join(f"  input {p};\n" for p in ins) + "".join(f"  output {p};\n" for p in outs)
            + f"  {r.key[0]} {INST} ({conns});\nendmodule\n")


# ---------------------------------------------------------------- OpenSTA scripts


def _num(x: float) -> str:
    if not math.isfinite(x):
        raise StaConstraintError(f"a value for sta is not finite: {x!r}")
    return repr(float(x))


def sta_script(lib: Path, verilog: Path, r: Roles, slew_c: float, slew_r: float, *,
               delay: float | None = None, width: float | None = None) -> str:
    """One section 'CHECK': a setup or hold report at the input ``delay`` (ns), or the
    pulse width report with the pulse ``width`` (ns)."""
    cons = []
    clk = _port(r.clock)
    if r.kind == "pulse":
        if width is None or not 0 < width < PERIOD_NS:
            raise StaConstraintError(f"{key_label(r.key)}: pulse width {width!r} ns not inside (0, {PERIOD_NS})")
        fall = width if r.key[4] == "rise_constraint" else PERIOD_NS - width
        cons.append(f"create_clock -name {CLOCK} -period {_num(PERIOD_NS)} -waveform {{0.0 {_num(fall)}}} "
                    f"[get_ports {clk}]")
    else:
        if delay is None:
            raise StaConstraintError(f"{key_label(r.key)}: no input delay")
        cons.append(f"create_clock -name {CLOCK} -period {_num(PERIOD_NS)} -waveform {{0.0 {_num(HIGH_NS)}}} "
                    f"[get_ports {clk}]")
    cons.append(f"set_propagated_clock [get_clocks {CLOCK}]")
    cons.append(f"set_input_transition {_num(slew_r if r.kind != 'pulse' else slew_c)} [get_ports {clk}]")
    if r.kind != "pulse":
        cons.append(f"set_input_transition {_num(slew_c)} [get_ports {_port(r.data)}]")
        cons.append(f"set_input_delay {_num(delay)} -clock {CLOCK} [get_ports {_port(r.data)}]")
    for p, v in r.held:
        cons.append(f"set_case_analysis {v} [get_ports {_port(p)}]")
    if r.kind == "pulse":
        rep = f"report_check_types -min_pulse_width -verbose -digits 6 -max_count {MAX_PULSE_BLOCKS}"
    else:
        rep = (f"report_checks -path_delay {'max' if r.kind == 'setup' else 'min'} -{r.data_edge}_to "
               f"[get_pins {{{INST}/{r.data}}}] -format full_clock_expanded -fields {{slew cap input_pins}} "
               f"-digits 6")
    reps = ['puts "ETWAVE_BEGIN CHECK"', rep, 'puts "ETWAVE_END CHECK"']
    return Template(TCL_TEMPLATE.read_text()).substitute(
        read_libs=f"read_liberty {tools.tcl_path(Path(lib))}", verilog=tools.tcl_path(verilog), top=TOP,
        constraints="\n".join(cons), reports="\n".join(reps), done=tools.STA_DONE)


# ---------------------------------------------------------------- reading what sta printed


@dataclass(frozen=True)
class StaReading:
    """What one report gives, in ns."""
    constraint: float       # setup or hold time, or the required pulse width (the table's value)
    separation: float       # clock edge - arrival (setup), arrival - clock edge (hold), or the width
    slack: float
    lines: tuple[str, ...] = ()     # the section as printed

    @property
    def met(self) -> bool:
        return self.slack >= 0


_N = r"-?\d+(?:\.\d+)?"
_DASH = re.compile(r"\s*-{20,}\s*")


def _cols(header: str) -> dict[str, int]:
    return {m.group(0).lower(): m.end() for m in re.finditer(r"Cap|Slew|Delay|Time", header)}


def _row(ln: str, cols: dict[str, int], where: str) -> dict:
    """The numbers of one report row by column (each must end under its column's header) and
    its description."""
    desc_col = cols["time"]
    head, desc = ln[:desc_col], ln[desc_col:].strip()
    row = {k: None for k in cols}
    for m in re.finditer(r"\S+", head):
        col = [c for c, e in cols.items() if e == m.end()]
        if not re.fullmatch(_N, m.group(0)) or len(col) != 1 or row[col[0]] is not None:
            raise StaConstraintError(f"{where}: unparsed line {ln!r}")
        row[col[0]] = float(m.group(0))
    row["desc"] = desc
    return row


def _need(row: dict, have: Sequence[str], ln: str, where: str) -> None:
    for k in row:
        if k == "desc":
            continue
        if (row[k] is None) == (k in have):
            raise StaConstraintError(f"{where}: unparsed line {ln!r}")


def _near(a: float, b: float, tol: float = TIME_TOL_NS) -> bool:
    return abs(a - b) <= tol


_PIN = re.compile(r"([\^v])\s+(\S+)\s+\((\S+)\)")
_CLOCK_EDGE = re.compile(r"clock (\S+) \((rise|fall) edge\)")


def parse_setup_hold(lines: Sequence[str], r: Roles, slew_c: float, slew_r: float) -> StaReading:
    """One report_checks path of a setup or hold check (see the module docstring for the
    lines), strictly: every line must be known, every number where its row needs it, and
    the numbers consistent (slack = required - arrival or its negative, required = clock
    pin + library time or + borrowed time, the slews the ones set, the pins the key's)."""
    where = f"sta report of {key_label(r.key)} at slews {slew_c:g}/{slew_r:g} ns"
    lines = list(lines)
    while lines and not lines[0].strip():
        lines.pop(0)
    while lines and not lines[-1].strip():
        lines.pop()
    if len(lines) == 1 and lines[0].strip() == "No paths found.":
        raise StaConstraintError(f"{where}: 'No paths found.': no {'setup' if r.kind == 'setup' else 'hold'} "
                                 f"check at {INST}/{r.data} (the constraint is absent from the library)")
    it = iter(lines)

    def nxt() -> str:
        try:
            return next(it)
        except StopIteration:
            raise StaConstraintError(f"{where}: the report ends early") from None

    def expect(pattern: str) -> re.Match:
        ln = nxt()
        m = re.fullmatch(pattern, ln.strip())
        if not m:
            raise StaConstraintError(f"{where}: unparsed line {ln!r} (expected {pattern!r})")
        return m

    m = expect(r"Startpoint: (\S+) \(input port clocked by (\S+)\)")
    if m.group(1) != _port(r.data) or m.group(2) != CLOCK:
        raise StaConstraintError(f"{where}: startpoint {m.group(0)!r}, not the port {_port(r.data)}")
    m = expect(r"Endpoint: (\S+) \((.+) clocked by (\S+)\)")
    seq = m.group(2)
    if m.group(1) != INST or m.group(3) != CLOCK:
        raise StaConstraintError(f"{where}: endpoint {m.group(0)!r}, not {INST}")
    want_seq = "level-sensitive latch" if r.latch else "edge-triggered flip-flop"
    if want_seq not in seq:
        raise StaConstraintError(f"{where}: endpoint is a {seq!r}, not a {want_seq}")
    expect(rf"Path Group: {re.escape(CLOCK)}")
    expect(rf"Path Type: {'max' if r.kind == 'setup' else 'min'}")
    expect(r"")
    hdr = nxt()
    if not re.fullmatch(r"\s*Cap\s+Slew\s+Delay\s+Time\s+Description\s*", hdr):
        raise StaConstraintError(f"{where}: column header missing, found {hdr!r}")
    cols = _cols(hdr)
    if not _DASH.fullmatch(nxt()):
        raise StaConstraintError(f"{where}: dash line under the column header missing")

    # data arrival
    data_pin = None
    ext = None
    edge_rows = 0
    while True:
        ln = nxt()
        row = _row(ln, cols, where)
        d = row["desc"]
        if d == "data arrival time":
            _need(row, ("time",), ln, where)
            arrival = row["time"]
            break
        if _CLOCK_EDGE.fullmatch(d):
            _need(row, ("delay", "time"), ln, where)
            edge_rows += 1
        elif d == "clock network delay (propagated)":
            _need(row, ("delay", "time"), ln, where)
            if not _near(row["delay"], 0.0):
                raise StaConstraintError(f"{where}: launch clock network delay {row['delay']}, not 0")
        elif (mm := re.fullmatch(r"([\^v]) input external delay", d)):
            _need(row, ("delay", "time"), ln, where)
            ext = row
        elif (mm := _PIN.fullmatch(d)):
            if row["slew"] is None or row["delay"] is None or row["time"] is None:
                raise StaConstraintError(f"{where}: unparsed line {ln!r}")
            edge = "rise" if mm.group(1) == "^" else "fall"
            if edge != r.data_edge:
                raise StaConstraintError(f"{where}: {mm.group(2)} has edge {edge}, not {r.data_edge}")
            if not abs(row["slew"] - slew_c) <= SLEW_TOL_NS:
                raise StaConstraintError(f"{where}: slew {row['slew']} ns at {mm.group(2)}, not the "
                                         f"{slew_c} ns set")
            if mm.group(2) == f"{INST}/{r.data}":
                data_pin = row
            elif mm.group(2) != _port(r.data):
                raise StaConstraintError(f"{where}: pin {mm.group(2)} on the data path")
        else:
            raise StaConstraintError(f"{where}: unparsed line {ln!r}")
    if ext is None or edge_rows != 1 or data_pin is None or not _near(data_pin["time"], arrival):
        raise StaConstraintError(f"{where}: the data arrival section lacks its clock edge, its input "
                                 f"external delay or the pin {INST}/{r.data} at the arrival time")
    if nxt().strip():
        raise StaConstraintError(f"{where}: no blank line after 'data arrival time'")

    # data required
    lib_name = "library setup time" if r.kind == "setup" else "library hold time"
    clock_pin = lib_row = borrowed = cap_edge = None
    latency = []
    while True:
        ln = nxt()
        row = _row(ln, cols, where)
        d = row["desc"]
        if d == "data required time":
            _need(row, ("time",), ln, where)
            required = row["time"]
            break
        if _CLOCK_EDGE.fullmatch(d):
            _need(row, ("delay", "time"), ln, where)
            if cap_edge is not None:
                raise StaConstraintError(f"{where}: two clock edge rows in the required section")
            cap_edge = row["time"]
        elif d in ("clock source latency", "clock network delay (propagated)",
                   "clock reconvergence pessimism"):
            _need(row, ("delay", "time"), ln, where)
            latency.append(row["delay"])
        elif d in ("library setup time", "library hold time", "time borrowed from endpoint"):
            _need(row, ("delay", "time"), ln, where)
            if d == "time borrowed from endpoint":
                if borrowed is not None:
                    raise StaConstraintError(f"{where}: two time borrowed rows")
                borrowed = row
            else:
                if d != lib_name or lib_row is not None:
                    raise StaConstraintError(f"{where}: unexpected row {ln!r}")
                lib_row = row
        elif (mm := _PIN.fullmatch(d)):
            if row["delay"] is None or row["time"] is None:
                raise StaConstraintError(f"{where}: unparsed line {ln!r}")
            if mm.group(2) == f"{INST}/{r.clock}":
                clock_pin = row
            elif mm.group(2) != _port(r.clock):
                raise StaConstraintError(f"{where}: pin {mm.group(2)} on the clock path")
            if row["slew"] is None or not abs(row["slew"] - slew_r) <= SLEW_TOL_NS:
                raise StaConstraintError(f"{where}: slew {row['slew']} ns at {mm.group(2)}, not the "
                                         f"{slew_r} ns set")
        else:
            raise StaConstraintError(f"{where}: unparsed line {ln!r}")
    if clock_pin is None or cap_edge is None:
        raise StaConstraintError(f"{where}: the clock edge or the clock pin {INST}/{r.clock} is not in the "
                                 f"required section")
    if any(not _near(x, 0.0) for x in latency) or not _near(clock_pin["time"], cap_edge):
        raise StaConstraintError(f"{where}: the clock reaches {INST}/{r.clock} with a latency; this check "
                                 f"needs none")
    latch_setup = r.latch and r.kind == "setup"
    if latch_setup:
        if borrowed is None or lib_row is not None:
            raise StaConstraintError(f"{where}: a latch setup path without its 'time borrowed from "
                                     f"endpoint' row, or with a library row")
        if not _near(required, clock_pin["time"] + borrowed["delay"]):
            raise StaConstraintError(f"{where}: required time is not the clock edge plus the borrowed time")
    else:
        if lib_row is None or borrowed is not None:
            raise StaConstraintError(f"{where}: no '{lib_name}' line in the required section (the "
                                     f"constraint is absent, or OpenSTA timed something else)")
        if not _near(required, clock_pin["time"] + lib_row["delay"]):
            raise StaConstraintError(f"{where}: required time is not the clock edge plus the {lib_name}")
    if not _DASH.fullmatch(nxt()):
        raise StaConstraintError(f"{where}: dash line after 'data required time' missing")
    m1 = _row(nxt(), cols, where)
    m2 = _row(nxt(), cols, where)
    if (m1["desc"], m2["desc"]) != ("data required time", "data arrival time") or \
            not _near(m1["time"], required) or not _near(m2["time"], -arrival):
        raise StaConstraintError(f"{where}: the summary lines do not repeat the required and arrival times")
    if not _DASH.fullmatch(nxt()):
        raise StaConstraintError(f"{where}: dash line before the slack missing")
    ln = nxt()
    row = _row(ln, cols, where)
    mm = re.fullmatch(r"slack \((MET|VIOLATED)\)", row["desc"])
    if not mm:
        raise StaConstraintError(f"{where}: unparsed line {ln!r} (expected the slack)")
    _need(row, ("time",), ln, where)
    slack = row["time"]
    if (mm.group(1) == "MET") != (slack >= 0):
        raise StaConstraintError(f"{where}: slack {slack} marked {mm.group(1)}")
    want = required - arrival if r.kind == "setup" else arrival - required
    if not _near(slack, want):
        how = "required - arrival" if r.kind == "setup" else "arrival - required"
        raise StaConstraintError(f"{where}: slack {slack} is not {how} ({want})")

    rest = list(it)
    if latch_setup:
        width, lib_delay = _borrow_block(rest, where)
        constraint = -lib_delay
        separation = clock_pin["time"] + width - arrival
        if not _near(borrowed["delay"], min(max(arrival - clock_pin["time"], 0.0), width + lib_delay)):
            raise StaConstraintError(f"{where}: the borrowed time {borrowed['delay']} is not the arrival past "
                                     f"the opening edge, up to the maximum borrow")
    else:
        if any(ln.strip() for ln in rest):
            raise StaConstraintError(f"{where}: unparsed line {next(ln for ln in rest if ln.strip())!r}")
        constraint = -lib_row["delay"] if r.kind == "setup" else lib_row["delay"]
        separation = clock_pin["time"] - arrival if r.kind == "setup" else arrival - clock_pin["time"]
        if not _near(slack, separation - constraint, 2 * TIME_TOL_NS):
            raise StaConstraintError(f"{where}: slack {slack} is not the separation {separation} minus "
                                     f"the constraint {constraint}")
    return StaReading(constraint, separation, slack, tuple(lines))


def _borrow_block(rest: list[str], where: str) -> tuple[float, float]:
    """(nominal pulse width, library setup time as printed) of a latch's Time Borrowing
    Information block; every other line must be a known one."""
    body = [ln.strip() for ln in rest if ln.strip()]
    pat = [r"Time Borrowing Information", r"-{20,}", rf"{re.escape(CLOCK)} nominal pulse width\s+({_N})",
           rf"library setup time\s+({_N})", r"-{20,}", rf"max time borrow\s+({_N})",
           rf"actual time borrow\s+({_N})", r"-{20,}"]
    if len(body) != len(pat):
        raise StaConstraintError(f"{where}: the Time Borrowing Information block has {len(body)} lines, "
                                 f"not {len(pat)} (no 'library setup time' line read)")
    got = []
    for ln, p in zip(body, pat):
        m = re.fullmatch(p, ln)
        if not m:
            raise StaConstraintError(f"{where}: unparsed line {ln!r} in the Time Borrowing Information")
        got += [float(x) for x in m.groups()]
    width, lib_delay, max_borrow, _actual = got
    if not _near(max_borrow, width + lib_delay):
        raise StaConstraintError(f"{where}: max time borrow {max_borrow} is not the pulse width {width} "
                                 f"plus the library setup time {lib_delay}")
    return width, lib_delay


def parse_pulse(lines: Sequence[str], r: Roles, slew: float) -> StaReading:
    """The one block of report_check_types -min_pulse_width -verbose for the key's pin and
    polarity (high for rise_constraint, low for fall_constraint), strictly; the other blocks
    must parse too."""
    where = f"sta pulse width report of {key_label(r.key)} at slew {slew:g} ns"
    want_pol = "high" if r.key[4] == "rise_constraint" else "low"
    blocks: list[list[str]] = []
    for ln in lines:
        if ln.startswith("Pin: "):
            blocks.append([ln])
        elif blocks:
            blocks[-1].append(ln)
        elif ln.strip():
            raise StaConstraintError(f"{where}: unparsed line {ln!r}")
    found = {}
    for b in blocks:
        pin, pol, reading = _pulse_block(b, where)
        if (pin, pol) in found:
            raise StaConstraintError(f"{where}: two blocks for {pin} ({pol})")
        found[(pin, pol)] = reading
    key = (f"{INST}/{r.clock}", want_pol)
    if key not in found:
        raise StaConstraintError(f"{where}: no pulse width check of {key[0]} ({want_pol}) (the "
                                 f"min_pulse_width {r.key[4]} is absent from the library)")
    return found[key]


def _pulse_block(b: list[str], where: str) -> tuple[str, str, StaReading]:
    body = list(b)
    while body and not body[-1].strip():
        body.pop()
    m = re.fullmatch(r"Pin: (\S+)", body[0].strip())
    if not m or len(body) < 6:
        raise StaConstraintError(f"{where}: unparsed line {body[0]!r}")
    pin = m.group(1)
    if body[1].strip() != "Check: sequential_clock_pulse_width" or body[2].strip():
        raise StaConstraintError(f"{where}: unparsed line {body[1]!r}")
    hdr = body[3]
    if not re.fullmatch(r"\s*Delay\s+Time\s+Description\s*", hdr) or not _DASH.fullmatch(body[4]):
        raise StaConstraintError(f"{where}: pulse width column header missing, found {hdr!r}")
    cols = _cols(hdr)
    edges, arrivals, tail = [], {}, None
    pin_rows = []
    k = 5
    while k < len(body):
        ln = body[k]
        k += 1
        if not ln.strip():
            continue
        if _DASH.fullmatch(ln):
            tail = body[k:]
            break
        row = _row(ln, cols, where)
        d = row["desc"]
        if (mm := _CLOCK_EDGE.fullmatch(d)):
            _need(row, ("delay", "time"), ln, where)
            edges.append((mm.group(2), row["time"]))
        elif d in ("clock network delay (propagated)", "clock reconvergence pessimism"):
            _need(row, ("delay", "time"), ln, where)
            if not _near(row["delay"], 0.0):
                raise StaConstraintError(f"{where}: {d} {row['delay']}, not 0")
        elif d in ("open edge arrival time", "close edge arrival time"):
            _need(row, ("time",), ln, where)
            arrivals[d.split()[0]] = row["time"]
        elif d == pin:
            _need(row, ("delay", "time"), ln, where)
            pin_rows.append(row["time"])
        else:
            raise StaConstraintError(f"{where}: unparsed line {ln!r}")
    if tail is None or len(edges) != 2 or set(arrivals) != {"open", "close"} or len(pin_rows) != 2:
        raise StaConstraintError(f"{where}: block of {pin} lacks its two clock edges, pin rows or arrivals")
    if not (_near(pin_rows[0], arrivals["open"]) and _near(pin_rows[1], arrivals["close"])
            and _near(edges[0][1], arrivals["open"]) and _near(edges[1][1], arrivals["close"])):
        raise StaConstraintError(f"{where}: {pin}: the edges do not reach the pin at their own times")
    pat = [rf"({_N})\s+required pulse width \((high|low)\)", rf"({_N})\s+actual pulse width", r"-{20,}",
           rf"({_N})\s+slack \((MET|VIOLATED)\)"]
    tail = [ln.strip() for ln in tail if ln.strip()]
    if len(tail) != len(pat):
        raise StaConstraintError(f"{where}: {pin}: the block's last lines are {tail!r}")
    ms = []
    for ln, p in zip(tail, pat):
        mm = re.fullmatch(p, ln)
        if not mm:
            raise StaConstraintError(f"{where}: unparsed line {ln!r}")
        ms.append(mm)
    required, pol = float(ms[0].group(1)), ms[0].group(2)
    actual = float(ms[1].group(1))
    slack, word = float(ms[3].group(1)), ms[3].group(2)
    want_open = "rise" if pol == "high" else "fall"
    if edges[0][0] != want_open or edges[1][0] == want_open:
        raise StaConstraintError(f"{where}: {pin} ({pol}) opens with a {edges[0][0]} edge")
    if not _near(actual, arrivals["close"] - arrivals["open"]):
        raise StaConstraintError(f"{where}: {pin}: actual pulse width {actual} is not close - open")
    if not _near(slack, actual - required) or (word == "MET") != (slack >= 0):
        raise StaConstraintError(f"{where}: {pin}: slack {slack} ({word}) is not actual - required")
    return pin, pol, StaReading(required, actual, slack, tuple(b))


def parse_output(output: str, r: Roles, slew_c: float, slew_r: float) -> StaReading:
    """The whole printed output of one sta_script run: no Warning or Error line, units ns
    and pF, exactly the section CHECK, read with parse_setup_hold or parse_pulse."""
    where = f"sta run of {key_label(r.key)}"
    bad = tools.bad_lines(output)
    if bad:
        raise StaConstraintError(f"{where}: sta printed warnings/errors:\n" + "\n".join(bad[:20]))
    try:
        units_lines, sections = stalatch.split_output(output, ["CHECK"])
        units = tools.parse_units(units_lines)
    except tools.ToolError as e:
        raise StaConstraintError(f"{where}: {e}") from None
    if units.get("time") != "1ns" or units.get("capacitance") != "1pF":
        raise StaConstraintError(f"{where}: sta units are {units}, not time 1ns and capacitance 1pF")
    if r.kind == "pulse":
        return parse_pulse(sections["CHECK"], r, slew_c)
    return parse_setup_hold(sections["CHECK"], r, slew_c, slew_r)


def run_sta(lib: Path, r: Roles, slew_c: float, slew_r: float, workdir: Path, *,
            delay: float | None = None, width: float | None = None,
            timeout_s: float = tools.DEFAULT_TIMEOUT_S) -> tuple[StaReading, str, float]:
    """(reading, printed output, seconds) of one sta run in workdir."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    net = workdir / f"{TOP}.v"
    net.write_text(verilog_top(r))
    script = sta_script(lib, net, r, slew_c, slew_r, delay=delay, width=width)
    run, seconds = stapaths.run_script(script, workdir, timeout_s, StaConstraintError)
    return parse_output(run.output, r, slew_c, slew_r), run.output, seconds


# ---------------------------------------------------------------- the verdict


def judge(side: str, slack_ns: float, spice_pass: bool) -> tuple[bool, str]:
    """(ok, why): a case is ok when OpenSTA's slack >= 0 exactly when ngspice passes, and the
    slack has the sign its side planned (>= 0 for 'met', < 0 for 'missed')."""
    if side not in SIDES:
        raise ValueError(f"side {side!r} is not one of {SIDES}")
    if not isinstance(spice_pass, (bool, np.bool_)):
        raise ValueError(f"ngspice verdict {spice_pass!r} is not True or False")
    if not math.isfinite(float(slack_ns)):
        raise ValueError(f"OpenSTA slack {slack_ns!r} is not finite")
    sta_met = float(slack_ns) >= 0
    why = []
    if sta_met != (side == "met"):
        why.append(f"OpenSTA's slack {slack_ns:+.6f} ns does not have the sign the {side} side planned")
    if sta_met != bool(spice_pass):
        why.append(f"OpenSTA says {'met' if sta_met else 'violated'}, ngspice "
                   f"{'passes' if spice_pass else 'fails'}")
    return not why, "; ".join(why)


@dataclass
class Row:
    """One case: OpenSTA's reading and the ngspice probe at the same separation."""
    case: Case
    constraint_ns: float
    allowance_ns: float
    sta: StaReading
    spice_pass: bool
    spice_why: str = ""
    pushout: float | None = None      # the probe's delay over the relaxed probe's, minus 1

    @property
    def verdict(self) -> tuple[bool, str]:
        return judge(self.case.side, self.sta.slack, self.spice_pass)


@dataclass
class Result:
    kind: str
    rows: list[Row] = field(default_factory=list)
    problems: list[str] = field(default_factory=list)
    sta_runs: int = 0
    sta_seconds: float = 0.0
    spice_seconds: float = 0.0
    probes: int = 0                   # ngspice probes (relaxed ones included; cached ones too)
    example: dict[str, str] = field(default_factory=dict)    # check kind -> one printed section

    def table(self) -> str:
        lines = [f"{'case':<88} {'C ps':>9} {'a ps':>6} {'sep ps':>9} {'slack ps':>9}  ngspice  verdict"]
        for w in self.rows:
            ok, why = w.verdict
            lines.append(f"{w.case.label:<88} {w.constraint_ns * 1e3:9.3f} {w.allowance_ns * 1e3:6.2f} "
                         f"{w.sta.separation * 1e3:9.3f} {w.sta.slack * 1e3:+9.3f}  "
                         f"{'pass' if w.spice_pass else 'fail':<7}  {'ok' if ok else 'FAIL: ' + why}")
        return "\n".join(lines)


def gate(res: Result) -> GateResult:
    """One figure per row (value 0 when ok, 1 when not; limit 0); the result's problems are
    the gate's; no row at all is a problem."""
    g = GateResult(gate_name(res.kind))
    g.problems += res.problems
    if not res.rows and not g.problems:
        g.problems.append("no case was checked")
    for w in res.rows:
        try:
            ok, why = w.verdict
        except ValueError as e:
            g.problems.append(f"{w.case.label}: {e}")
            continue
        push = "" if w.pushout is None else f", push-out {w.pushout:+.1%}"
        spice = "pass" + push if w.spice_pass else f"fail ({w.spice_why}{push})"
        detail = (f"OpenSTA: constraint {w.constraint_ns * 1e3:.3f} ps, a {w.allowance_ns * 1e3:.2f} ps, "
                  f"separation {w.sta.separation * 1e3:.3f} ps, slack {w.sta.slack * 1e3:+.3f} ps; "
                  f"ngspice at that separation: {spice}" + ("" if ok else f"; {why}"))
        g.figures.append(Figure(g.name, f"{res.kind} {w.case.label}", 0.0 if ok else 1.0, 0.0, ok, detail))
    return g


# ---------------------------------------------------------------- the whole check


def _delay_for(kind: str, delay0: float, s0: float, target: float) -> float:
    """The input delay that gives the separation ``target``, from pass 1's delay and separation."""
    return delay0 + (s0 - target) if kind == "setup" else delay0 + (target - s0)


def run(kind: str, cells: Sequence[TableKey], libs: Sequence[Path], nets: dict[str, Path], corner: Corner,
        header, workdir: Path, workers: int | None = None, stats: RunStats | None = None, *,
        pairs=SLEW_PAIRS, pulse_slews=PULSE_SLEWS, progress=None) -> Result:
    """Every case of every key (see the module docstring).  A key that cannot be decided
    (no table, a report that does not parse, a probe that cannot be judged) becomes a
    problem naming it; the other keys go on.  Raises only for what keeps the whole check
    from running (no Liberty file, sta missing)."""
    res = Result(kind)
    workdir = Path(workdir)
    keys = [tuple(k) for k in cells]
    if not keys:
        res.problems.append("no constraint table given to check")
        return res
    if len(set(keys)) != len(keys):
        raise StaConstraintError(f"a table key is given twice: {keys}")
    try:
        files, parsed = stalatch.find_libs(libs, sorted({k[0] for k in keys}))
    except stalatch.StaLatchError as e:
        raise StaConstraintError(str(e)) from None
    stats = stats if stats is not None else RunStats()
    plans: dict[TableKey, tuple[Roles, dict[str, StaReading]]] = {}
    for key in keys:
        cell = key[0]
        try:
            check_kind(key[3])
            lib = parsed[files[cell]]
            table = find_table(lib, key)
            check_pairs(table[0], table[1], pairs, pulse_slews)
            r = roles(cell_logic(lib, cell), key)
        except (StaConstraintError, LogicError) as e:
            res.problems.append(str(e))
            continue
        first: dict[str, StaReading] = {}
        try:
            for name, sc, sr in _pairs(r.kind, pairs, pulse_slews):
                rd, out, sec = run_sta(files[cell], r, sc, sr, workdir / "sta" / _dir(key, name, "pass1"),
                                       delay=PASS1_DELAY_NS, width=PULSE_PASS1_NS)
                res.sta_runs += 1
                res.sta_seconds += sec
                want = table_value(table, sc, sr)
                if not _near(rd.constraint, want, 2 * TIME_TOL_NS):
                    raise StaConstraintError(f"{key_label(key)} at slews {sc:g}/{sr:g} ns: OpenSTA's "
                                             f"constraint {rd.constraint} ns is not the file's {key[4]} there "
                                             f"({want:.6f} ns)")
                first[name] = rd
        except tools.ToolMissingError:
            raise
        except tools.ToolError as e:
            res.problems.append(str(e))
            continue
        plans[key] = (r, first)

    # pass 2: the two sides of every pair
    done: list[tuple[Case, Roles, float, float, StaReading]] = []
    for key, (r, first) in plans.items():
        try:
            for c in cases([key], pairs, pulse_slews):
                rd1 = first[c.pair]
                a = float(gates.allowance(rd1.constraint * 1e-9)) * 1e9
                target = rd1.constraint + (a if c.side == "met" else -a)
                if r.kind == "pulse":
                    rd, out, sec = run_sta(files[key[0]], r, c.slew_c, c.slew_r,
                                           workdir / "sta" / _dir(key, c.pair, c.side), width=target)
                else:
                    dly = _delay_for(r.kind, PASS1_DELAY_NS, rd1.separation, target)
                    rd, out, sec = run_sta(files[key[0]], r, c.slew_c, c.slew_r,
                                           workdir / "sta" / _dir(key, c.pair, c.side), delay=dly)
                res.sta_runs += 1
                res.sta_seconds += sec
                if not _near(rd.constraint, rd1.constraint):
                    raise StaConstraintError(f"{c.label}: OpenSTA's constraint {rd.constraint} ns differs from "
                                             f"pass 1's {rd1.constraint} ns")
                if not _near(rd.separation, target, 2 * TIME_TOL_NS):
                    raise StaConstraintError(f"{c.label}: the separation OpenSTA implies is {rd.separation} ns, "
                                             f"not the {target:.6f} ns planned (it paired other edges)")
                res.example.setdefault(f"{'latch ' if r.latch else ''}{r.kind}", "\n".join(rd.lines))
                done.append((c, r, rd1.constraint, a, rd))
        except tools.ToolMissingError:
            raise
        except tools.ToolError as e:
            res.problems.append(str(e))
            done = [d for d in done if d[0].key != key]

    # ngspice at the same separations: one run_checks per cell (one relaxed probe per spec and
    # slew pair serves both sides)
    tu = header.time_unit if done else None      # s per library time unit
    by_cell: dict[str, list] = {}
    for d in done:
        c, r, _, _, rd = d
        if r.kind == "pulse":
            lo = geometry(r.spec, c.slew_c * 1e-9 / tu, c.slew_c * 1e-9 / tu, header).lo
            if rd.separation * 1e-9 < lo:
                res.problems.append(f"{c.label}: a pulse of {rd.separation * 1e3:.3f} ps is narrower than the "
                                    f"narrowest full-swing pulse of that slew ({lo * 1e12:.3f} ps, its two "
                                    f"ramps meeting): ngspice cannot probe it")
                continue
        by_cell.setdefault(c.key[0], []).append(d)
    for cell, items in by_cell.items():
        if cell not in nets:
            res.problems.append(f"{cell}: no netlist given")
            continue
        t0 = time.perf_counter()
        p0 = stats.points
        # one check per side state: the separation passes only where it passes in every state
        checks = [[Check(st, c.slew_c * 1e-9 / tu, c.slew_r * 1e-9 / tu, rd.separation * 1e-9)
                   for st in (r.states or (r.spec,))] for c, r, _, _, rd in items]
        try:
            run_checks([x for cs in checks for x in cs], Path(nets[cell]), kind, corner, header,
                       workdir / "ngspice", workers=workers, stats=stats, progress=progress)
        except (ConstraintError, SimulationError, measure.MeasureError, LogicError, kit.KitError, OSError) as e:
            res.problems.append(f"{cell}: the ngspice probes could not be judged: {e}")
            continue
        finally:
            res.spice_seconds += time.perf_counter() - t0
            res.probes += stats.points - p0
        for (c, r, cons, a, rd), chs in zip(items, checks):
            errs = [ch.outcome.error for ch in chs if ch.outcome.error is not None]
            if errs:                        # could not run: no verdict for OpenSTA to agree with
                res.problems += [f"{c.label}: the ngspice probe {e}" for e in errs]
                continue
            row = spice_row(chs)
            res.rows.append(Row(c, cons, a, rd, row[0], row[1], row[2]))
    order = {c: i for i, c in enumerate(cases(keys, pairs, pulse_slews))}
    res.rows.sort(key=lambda w: order[w.case])
    return res


def spice_row(checks: Sequence[Check]) -> tuple[bool, str, float | None]:
    """(passes, why, push-out) of one separation over every side state's probe: it passes only
    where every state passes (the table is the least separation that works in every state);
    why names each failing state; the push-out is the largest state's (None where no state has
    one)."""
    if not checks:
        raise StaConstraintError("no ngspice probe to judge")
    fails = [ch for ch in checks if not ch.outcome.passed]
    pushes = [(ch.outcome.delay / ch.relaxed.delay - 1) for ch in checks
              if ch.outcome.delay is not None and ch.relaxed is not None and ch.relaxed.delay]
    why = "; ".join(f"state {ch.spec.state_label}: {ch.outcome.why}" for ch in fails)
    return not fails, why, (max(pushes) if pushes else None)


def _dir(key: TableKey, pair: str, what: str) -> str:
    return "_".join(re.sub(r"[^A-Za-z0-9]+", "_", x) for x in (*key, pair, what))


def check(kind: str, cells: Sequence[TableKey], libs: Sequence[Path], nets: dict[str, Path], corner: Corner,
          header, workdir: Path, workers: int | None = None, stats: RunStats | None = None, *,
          pairs=SLEW_PAIRS, pulse_slews=PULSE_SLEWS, progress=None) -> GateResult:
    """The gate "OpenSTA constraint checks (<kind>)": ``run`` and ``gate``; anything that keeps
    the whole check from running (sta missing included) is the gate's problem."""
    try:
        return gate(run(kind, cells, libs, nets, corner, header, workdir, workers, stats, pairs=pairs,
                        pulse_slews=pulse_slews, progress=progress))
    except tools.ToolError as e:          # ToolMissingError included: never a pass
        g = GateResult(gate_name(kind))
        g.problems.append(str(e))
        return g

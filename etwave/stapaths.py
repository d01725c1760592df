"""OpenSTA on one netlist holding several flops, against ngspice of the same netlist.

The check asked for by issue 5 of this project: one netlist holding all four flops at
off-grid slews and loads, with the clear and preset arcs enabled, OpenSTA's
report_checks arrival (and slew) at each Q and Q_N, from the clock and from the
asynchronous pins, against a direct ngspice run of the same transistor-level netlist.
It is judged at the unseen-point limit of the etwave specification (section "CI must run
this check on every landing": 5% or 2 ps, whichever is larger; etwave.gates.judge_unseen),
stricter than that section's 10% for whole timed paths, which this check does not time.

The parts:

* ``FlopSpec``: one flop's pins by role (clock and its active edge, data pin, clear and
  preset pins with their active levels, the constant level of every other input, and
  each output with whether it shows the state or its inverse).  The caller fills it
  from the cell's logic; nothing here is listed per cell except the off-grid stimulus
  constants ``OFF_GRID`` (input transition per driven pin, load per output).
* ``run_sta(libs, specs, workdir)``: a Verilog top with one instance per flop, each
  with its own ports; a Tcl script (etwave/tcl/stapaths.tcl) that reads every Liberty,
  links, makes one clock per clock port with ``set_clock_transition`` (with an ideal
  clock, OpenSTA takes the clock pin's slew from it, not from set_input_transition),
  ``set_input_transition`` on every other driven port, ``set_input_delay 0`` on the data
  and asynchronous ports, ``set_output_delay 0`` and ``set_load`` on every output,
  ``set_case_analysis`` on every side input, ``set sta_preset_clear_arcs_enabled 1``,
  and per (instance, output, related pin, output edge) two ``report_checks -format full
  -fields {slew cap input_pins} -digits 6``, each between marker lines: PATH with every
  arc enabled (the arrival judged) and ARC with the arcs from the flop's other related
  pins into that output disabled (the slew judged; its arrival must equal PATH's; see
  "slews" below).  Judged by what
  sta printed: no line holding "Warning" or "Error", no line outside the marker
  sections, every section present once, the final marker reached.  Each path is read
  with tools.parse_path_report; this module checks what it gives: the pins on the path,
  the start and end points, the edges, the slew and load asked for, and the "input
  external delay" row (one on a path from a port, none on a path from a clock pin; 0 ns
  delay and time, the related pin's edge).
* ``run_ngspice(netlists, kind, corner, header, specs, run_root)``: ONE transient of ONE
  deck (etwave/decks/stapaths.sp) holding every flop, with ideal linear ramps
  (header.slew_to_ramp of the off-grid transition) and linear load capacitors; the
  arrival is the output's crossing of the library's output threshold minus the related
  input's crossing of the input threshold, the slew the time between the slew
  thresholds divided by slew_derate_from_library (thresholds from the header).
* ``compare(sta, spice)``: one row per key and quantity (arrival, slew), each judged with
  gates.judge_unseen; a key missing on either side raises.

How OpenSTA (sta 3.1.0, measured on this machine with tests/cases/stapaths/
madeup_four.lib in tests/test_stapaths.py) treats ``when`` arcs under case analysis:

* arrivals: a conditional arc whose ``when`` evaluates to 0 with the case values is
  disabled; the unconditional ("default") arc between the same pins is disabled when a
  conditional arc evaluates to 1; with no case value on the pins of the
  condition every arc stays enabled and the report takes the worst (max) of them.  So with
  SCE held by set_case_analysis the arrival is that of the arc "SCE" (SCE=1) or "!SCE"
  (SCE=0), never that of the unconditional arc.  The unconditional CLK arcs of the scan
  flops are therefore not judged here; with one scan flop held at SCE=0 and one at SCE=1
  (the caller's FlopSpecs decide) both conditional arcs are.
* slews: OpenSTA keeps one slew per pin and edge, the worst over every arc into the pin,
  and arcs disabled by their condition still count; only set_disable_timing removes an
  arc from it.  The slew judged here is the one of the ARC report (the arcs from the
  flop's other related pins into the output disabled with set_disable_timing, then
  enabled again), so it is the clock arc's own slew, or the clear's or preset's own;
  for a scan flop's clock it is the worst over all its CLK->output arcs of that edge
  (SCE, !SCE and unconditional), whatever the case value.  The PATH report's slew (every
  arc enabled) is kept as StaValues.pin_slew and not judged.

Stimulus of each flop (times in units of its slot P, which is twice its slowest input
ramp plus the settle window 1 ns + 30 ns/pF x its largest load, rounded up to 0.1 ns):
the clear is asserted at 0 (the state is 0) and released at 0.3; the data pin is 1; the
clock's active edge at 1 captures 1 (measured), the clock returns to idle at 1.5, the data
pin goes to 0 at 1.7; the edge at 2 captures 0 (measured), idle at 2.5, data to 1 at 2.7;
the edge at 3 captures 1 (not measured), idle at 3.5; the clear is asserted at 4
(measured) and released at 4.6; the preset (if any) is asserted at 5 (measured) and
released at 5.6; the flop's run ends at 6 (5 without a preset).  Every output must be
within 2% of VDD of its rail just before each of these times (etwave.measure.settled):
an unsettled output or a missing crossing raises.  Every transition of a pin takes that
pin's ramp (rising or falling).

States: the written clear and preset tables hold the worst over the states of the logic in
which those arcs happen (etwave.derive, Arc.states: the clock at either level, next_state at
either value), so the ngspice side runs one transient per state (FlopSpec.async_states; a
flop with fewer states repeats its last) and takes, per key, the largest arrival and the
largest slew (worst_of_states).  In a transient whose state holds the clock at its active
level, the clock does not go back to idle after the edge at 3 (so the clear and the preset
come with the clock high); every other input moves to the clear's state at 3.6 and to the
preset's at 4.7 (50 ps ramps, not measured; neither moves the state).  Without states (an
empty async_states) one transient runs as described above.

What this check does not do: it judges only the arcs OpenSTA reports for the stated
case values (see above), at one off-grid point per flop; it does not check setup, hold,
recovery or removal, nor any ECSM waveform (OpenSTA ignores them).
"""
from __future__ import annotations

import math
import numbers
import re
import time
from dataclasses import dataclass, field
from pathlib import Path
from string import Template
from typing import Sequence

import numpy as np

from . import gates, kit, measure, tools
from .corner import Corner
from .gates import Figure, GateResult
from .ngspice import Deck, Point, RunStats, simulate
from .netlists import subckt_ports

HERE = Path(__file__).resolve().parent
DECK_TEMPLATE = HERE / "decks" / "stapaths.sp"
TCL_TEMPLATE = HERE / "tcl" / "stapaths.tcl"
TOP = "etwave_stapaths"
SUPPLIES = ("VDD", "VSS")
EDGES = ("rise", "fall")

SETTLE_BASE = 1.0e-9      # s: settle window of a measured event is SETTLE_BASE + SETTLE_PER_F x load
SETTLE_PER_F = 3.0e4      # s/F (30 ns per pF)
SETTLE_FRAC = 0.02        # an output is settled within 2% of VDD of its rail
SLOT_ROUND = 0.1e-9       # s: a flop's slot is rounded up to this
# Maximum time step of the transient: a tenth of a rough estimate of the fastest output
# edge (20 ps + 4 ps per fF of the smallest load), between 1.9 ps and 9.7 ps (the rule of
# etwave.characterise; non-round numbers, as a round step has given 'Timestep too small').
# Measured once on the kit's plain netlists with the test's four flops: 8.28 ps against
# 3.3 ps moved every arrival and slew by at most 0.31 ps.
TMAX_MIN, TMAX_MAX = 1.9e-12, 9.7e-12
SLEW_TOL_NS = 5e-6        # report_checks -digits 6: a slew or load read back equal within this
TIME_TOL_NS = 2e-6


class StaPathsError(tools.ToolError):
    """The multi-flop check could not run or gave something it cannot use."""


# ---------------------------------------------------------------- what the caller gives


@dataclass(frozen=True)
class FlopSpec:
    """One flop's pins by role (filled from the cell's logic by the caller)."""
    cell: str
    clock: str                          # clock pin
    clock_edge: str                     # its active edge: 'rise' or 'fall'
    data: str                           # the input whose value the active edge captures
    clear: str                          # the pin that clears the state (state 0)
    clear_level: int                    # its active level (0 for an active-low clear)
    preset: str | None = None           # the pin that presets the state (state 1), if any
    preset_level: int | None = None     # its active level
    side: tuple[tuple[str, int], ...] = ()       # (pin, level) of every other input
    outputs: tuple[tuple[str, bool], ...] = ()   # (pin, inverted): inverted shows the state's inverse
    # the states of the logic in which the clear and preset arcs are measured, one transient
    # each (see "states" in the module text): per state, the levels of the clock and every
    # other input (not the clear and preset pins) while the clear is asserted, and while the
    # preset is (None without a preset); empty: one transient, the clock idle and the data 1
    async_states: tuple[tuple[tuple[tuple[str, int], ...], tuple[tuple[str, int], ...] | None], ...] = ()

    @property
    def instance(self) -> str:
        return f"u_{self.cell}"

    @property
    def inputs(self) -> tuple[str, ...]:
        """Every input pin, driven ones first."""
        driven = [self.clock, self.data, self.clear] + ([self.preset] if self.preset else [])
        return tuple(driven + [p for p, _ in self.side])

    def driven(self) -> tuple[str, ...]:
        return tuple(p for p in (self.clock, self.data, self.clear, self.preset) if p)

    def related_edge(self, pin: str) -> str:
        """The edge of a related pin that makes its arcs happen."""
        if pin == self.clock:
            return self.clock_edge
        if pin == self.clear:
            return "rise" if self.clear_level else "fall"
        if pin == self.preset:
            return "rise" if self.preset_level else "fall"
        raise StaPathsError(f"{self.cell}: {pin} is not a related pin of a delay arc")


@dataclass(frozen=True)
class OffGrid:
    """The off-grid stimulus of one flop: input transition (ns) of every driven pin and
    load (pF) of every output."""
    slews: tuple[tuple[str, float], ...]
    loads: tuple[tuple[str, float], ...]

    def slew(self, cell: str, pin: str) -> float:
        d = dict(self.slews)
        if pin not in d:
            raise StaPathsError(f"{cell}: no off-grid input transition for pin {pin} in OFF_GRID")
        return d[pin]

    def load(self, cell: str, pin: str) -> float:
        d = dict(self.loads)
        if pin not in d:
            raise StaPathsError(f"{cell}: no off-grid load for output {pin} in OFF_GRID")
        return d[pin]


# Off-grid points, different per flop; each lies strictly between two index points of the
# kit's 7x7 delay tables of its cell (sg13g2_dfrbpq_2 has its own load axis, up to 0.6 pF;
# tests/test_stapaths.py reads the kit's indices at run time and checks), and together
# they fall in every interval of both axes, the last ones included.
OFF_GRID: dict[str, OffGrid] = {
    "sg13g2_dfrbp_1": OffGrid(slews=(("CLK", 0.0412), ("D", 0.0833), ("RESET_B", 0.137)),
                              loads=(("Q", 0.0157), ("Q_N", 0.0291))),
    "sg13g2_dfrbpq_2": OffGrid(slews=(("CLK", 0.243), ("D", 0.121), ("RESET_B", 0.51)),
                               loads=(("Q", 0.207),)),
    "sg13g2_sdfrbpq_1": OffGrid(slews=(("CLK", 1.71), ("D", 0.0691), ("RESET_B", 0.0623)),
                                loads=(("Q", 0.0512),)),
    "sg13g2_sdfbbp_1": OffGrid(slews=(("CLK", 0.93), ("SCD", 0.152), ("RESET_B", 0.286),
                                      ("SET_B", 0.47)),
                               loads=(("Q", 0.139), ("Q_N", 0.226))),
}

Key = tuple[str, str, str, str]     # (instance, output, related input, output edge)

_IDENT = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")


def _positive(v) -> bool:
    return (isinstance(v, numbers.Real) and not isinstance(v, bool) and math.isfinite(float(v))
            and float(v) > 0)


def _check_specs(specs: Sequence[FlopSpec], off_grid: dict[str, OffGrid]) -> None:
    if not specs:
        raise StaPathsError("no flop to check")
    cells = [s.cell for s in specs]
    if len(set(cells)) != len(cells):
        raise StaPathsError(f"a cell appears twice among the flops: {cells}")
    for s in specs:
        w = f"FlopSpec of {s.cell}"
        names = [s.cell, *s.inputs, *(p for p, _ in s.outputs)]
        for n in names:
            if not isinstance(n, str) or not _IDENT.fullmatch(n):
                raise StaPathsError(f"{w}: {n!r} is not a plain identifier")
        pins = list(s.inputs) + [p for p, _ in s.outputs]
        if len({p.lower() for p in pins}) != len(pins):
            raise StaPathsError(f"{w}: a pin is named twice (case-insensitively): {pins}")
        if any(p.upper() in SUPPLIES for p in pins):
            raise StaPathsError(f"{w}: a supply pin is listed as a signal")
        if s.clock_edge not in EDGES:
            raise StaPathsError(f"{w}: clock_edge {s.clock_edge!r} is not 'rise' or 'fall'")
        if s.clear_level not in (0, 1):
            raise StaPathsError(f"{w}: clear_level {s.clear_level!r} is not 0 or 1")
        if (s.preset is None) != (s.preset_level is None):
            raise StaPathsError(f"{w}: preset and preset_level must be given together")
        if s.preset is not None and s.preset_level not in (0, 1):
            raise StaPathsError(f"{w}: preset_level {s.preset_level!r} is not 0 or 1")
        for p, v in s.side:
            if v not in (0, 1):
                raise StaPathsError(f"{w}: side input {p} level {v!r} is not 0 or 1")
        if not s.outputs:
            raise StaPathsError(f"{w}: no output")
        for p, inv in s.outputs:
            if not isinstance(inv, bool):
                raise StaPathsError(f"{w}: output {p} 'inverted' must be True or False")
        if s.cell not in off_grid:
            raise StaPathsError(f"{s.cell}: no off-grid stimulus in OFF_GRID")
        og = off_grid[s.cell]
        for p in s.driven():
            if not _positive(og.slew(s.cell, p)):
                raise StaPathsError(f"{s.cell}: input transition {og.slew(s.cell, p)!r} of {p} "
                                    f"is not a number > 0")
        for p, _ in s.outputs:
            if not _positive(og.load(s.cell, p)):
                raise StaPathsError(f"{s.cell}: load {og.load(s.cell, p)!r} of {p} is not a number > 0")


def expected_keys(specs: Sequence[FlopSpec]) -> list[Key]:
    """Every (instance, output, related input, output edge) the check judges: the clock's
    two output edges, the clear's edge and the preset's edge on each output."""
    keys: list[Key] = []
    for s in specs:
        for out, inv in s.outputs:
            for edge in EDGES:
                keys.append((s.instance, out, s.clock, edge))
            keys.append((s.instance, out, s.clear, "rise" if inv else "fall"))
            if s.preset:
                keys.append((s.instance, out, s.preset, "fall" if inv else "rise"))
    return keys


def _port(i: int, pin: str) -> str:
    return f"f{i}_{pin.lower()}"


# ---------------------------------------------------------------- OpenSTA


def verilog_top(specs: Sequence[FlopSpec]) -> str:
    ports, decl, insts = [], [], []
    for i, s in enumerate(specs):
        ins = [_port(i, p) for p in s.inputs]
        outs = [_port(i, p) for p, _ in s.outputs]
        ports += ins + outs
        decl += [f"  input {p};" for p in ins] + [f"  output {p};" for p in outs]
        conns = [f".{p}({_port(i, p)})" for p in s.inputs] + [f".{p}({_port(i, p)})" for p, _ in s.outputs]
        insts.append(f"  {s.cell} {s.instance} ({', '.join(conns)});")
    return (f"module {TOP} ({', '.join(ports)});\n" + "\n".join(decl) + "\n"
            + "\n".join(insts) + "\nendmodule\n")


def _section_name(key: Key) -> str:
    return " ".join(key)


def sta_script(libs: Sequence[Path], specs: Sequence[FlopSpec], verilog: Path,
               off_grid: dict[str, OffGrid] = OFF_GRID) -> str:
    _check_specs(specs, off_grid)
    if not libs:
        raise StaPathsError("no Liberty file given")
    cons, reps = [], []
    for i, s in enumerate(specs):
        og = off_grid[s.cell]
        clk = f"clk_f{i}"
        cons.append(f"create_clock -name {clk} -period 100 [get_ports {_port(i, s.clock)}]")
        cons.append(f"set_clock_transition {og.slew(s.cell, s.clock)!r} [get_clocks {clk}]")
        others = [p for p in s.driven() if p != s.clock]
        for p in others:
            cons.append(f"set_input_transition {og.slew(s.cell, p)!r} [get_ports {_port(i, p)}]")
        cons.append(f"set_input_delay 0 -clock {clk} [get_ports {{{' '.join(_port(i, p) for p in others)}}}]")
        for p, v in s.side:
            cons.append(f"set_case_analysis {v} [get_ports {_port(i, p)}]")
        for p, _ in s.outputs:
            cons.append(f"set_output_delay 0 -clock {clk} [get_ports {_port(i, p)}]")
            cons.append(f"set_load {og.load(s.cell, p)!r} [get_ports {_port(i, p)}]")
    for key in expected_keys(specs):
        inst, out, rel, edge = key
        i = next(k for k, s in enumerate(specs) if s.instance == inst)
        s = specs[i]
        if rel == s.clock:
            frm = f"-from [get_pins {{{inst}/{rel}}}]"
        else:
            frm = f"-{s.related_edge(rel)}_from [get_ports {_port(i, rel)}]"
        report = (f"report_checks -path_delay max {frm} -{edge}_to [get_ports {_port(i, out)}] "
                  f"-format full -fields {{slew cap input_pins}} -digits 6")
        others = [p for p in (s.clock, s.clear, s.preset) if p and p != rel]
        name = _section_name(key)
        reps += [f'puts "ETWAVE_BEGIN PATH {name}"', report, f'puts "ETWAVE_END PATH {name}"']
        # OpenSTA keeps one slew per pin and edge, the worst over every arc into it; the
        # arc's own output slew shows only with the other arcs into the output disabled.
        reps += [f"set_disable_timing -from {p} -to {out} [get_cells {{{inst}}}]" for p in others]
        reps += [f'puts "ETWAVE_BEGIN ARC {name}"', report, f'puts "ETWAVE_END ARC {name}"']
        reps += [f"unset_disable_timing -from {p} -to {out} [get_cells {{{inst}}}]" for p in others]
    tpl = Template(TCL_TEMPLATE.read_text())
    return tpl.substitute(read_libs="\n".join(f"read_liberty {tools.tcl_path(Path(p))}" for p in libs),
                          verilog=tools.tcl_path(verilog), top=TOP,
                          constraints="\n".join(cons), reports="\n".join(reps), done=tools.STA_DONE)


def _split_output(output: str, names: list[str]) -> tuple[list[str], dict[str, list[str]]]:
    """The units section and one section per name ('PATH <key>' or 'ARC <key>'); any
    line outside them raises."""
    lines = output.splitlines()
    done = [k for k, ln in enumerate(lines) if ln.strip() == tools.STA_DONE]
    if len(done) != 1:
        raise StaPathsError(f"sta did not reach its final marker {tools.STA_DONE} once "
                            f"(found {len(done)} times)")
    if any(ln.strip() for ln in lines[done[0] + 1:]):
        raise StaPathsError(f"sta printed after its final marker: {lines[done[0] + 1:]!r}")
    sections: dict[str, list[str]] = {}
    units: list[str] | None = None
    cur: str | None = None
    buf: list[str] = []
    for ln in lines[:done[0]]:
        s = ln.strip()
        if cur is None:
            if s == "ETWAVE_UNITS_BEGIN":
                if units is not None:
                    raise StaPathsError("sta output: the units section appears twice")
                cur, buf = "units", []
            elif s.startswith("ETWAVE_BEGIN "):
                cur, buf = s[len("ETWAVE_BEGIN "):], []
                if cur in sections:
                    raise StaPathsError(f"sta output: section {cur!r} appears twice")
            elif s:
                raise StaPathsError(f"sta printed a line outside the report sections: {ln!r}")
        else:
            end = "ETWAVE_UNITS_END" if cur == "units" else f"ETWAVE_END {cur}"
            if s == end:
                if cur == "units":
                    units = buf
                else:
                    sections[cur] = buf
                cur = None
            elif s.startswith(("ETWAVE_BEGIN", "ETWAVE_END", "ETWAVE_UNITS")):
                raise StaPathsError(f"sta output: section {cur!r} not closed before {s!r}")
            else:
                buf.append(ln)
    if cur is not None:
        raise StaPathsError(f"sta output: section {cur!r} not closed")
    if units is None:
        raise StaPathsError("sta output: section 'ETWAVE_UNITS_BEGIN' .. 'ETWAVE_UNITS_END' missing")
    missing = [n for n in names if n not in sections]
    if missing:
        raise StaPathsError(f"sta output: report section(s) missing: {missing}")
    extra = [n for n in sections if n not in names]
    if extra:
        raise StaPathsError(f"sta output: report section(s) not asked for: {extra}")
    return units, sections


def _read_path(lines: list[str], key: Key, spec: FlopSpec, i: int, og: OffGrid) -> tuple[float, float]:
    inst, out, rel, edge = key
    where = f"sta report of {inst} {rel}->{out} {edge}"
    rel_edge = spec.related_edge(rel)
    from_port = rel != spec.clock
    try:
        path = tools.parse_path_report(lines)
    except tools.ToolError as e:
        raise StaPathsError(f"{where}: {e}") from None
    ext = [r for r in path["arrival"] if r["desc"] == "input external delay"]
    if len(ext) != (1 if from_port else 0):
        raise StaPathsError(f"{where}: expected {1 if from_port else 0} 'input external delay' "
                            f"line(s), found {len(ext)}")
    for r in ext:
        if abs(r["delay"]) > TIME_TOL_NS or abs(r["time"]) > TIME_TOL_NS:
            raise StaPathsError(f"{where}: input external delay {r['delay']} at {r['time']}, "
                                f"not the 0 asked for")
        if r["edge"] != rel_edge:
            raise StaPathsError(f"{where}: input external delay edge {r['edge']}, not {rel_edge}")
    pins = [r for r in path["arrival"] if r.get("ref") is not None]
    want = ([_port(i, rel)] if from_port else []) + [f"{inst}/{rel}", f"{inst}/{out}", _port(i, out)]
    got = [r["desc"] for r in pins]
    if got != want:
        raise StaPathsError(f"{where}: expected the pins {want} on the path, found {got}")
    start_want = _port(i, rel) if from_port else inst
    if path["startpoint"].split(" ")[0] != start_want:
        raise StaPathsError(f"{where}: startpoint {path['startpoint']!r}, not {start_want}")
    if path["endpoint"].split(" ")[0] != _port(i, out):
        raise StaPathsError(f"{where}: endpoint {path['endpoint']!r}, not {_port(i, out)}")
    rel_rows, out_pin, out_port = pins[:-2], pins[-2], pins[-1]
    for r in rel_rows:
        if r["edge"] != rel_edge:
            raise StaPathsError(f"{where}: {r['desc']} has edge {r['edge']}, not {rel_edge}")
    for r in (out_pin, out_port):
        if r["edge"] != edge:
            raise StaPathsError(f"{where}: {r['desc']} has edge {r['edge']}, not {edge}")
    rel_pin = rel_rows[-1]
    slew_in = og.slew(spec.cell, rel)
    if abs(rel_pin["slew"] - slew_in) > SLEW_TOL_NS:
        raise StaPathsError(f"{where}: slew at {rel_pin['desc']} is {rel_pin['slew']} ns, "
                            f"not the {slew_in} ns asked for")
    load = og.load(spec.cell, out)
    if out_pin["cap"] is None or abs(out_pin["cap"] - load) > SLEW_TOL_NS:
        raise StaPathsError(f"{where}: load at {out_pin['desc']} is {out_pin['cap']} pF, "
                            f"not the {load} pF asked for")
    if abs(rel_pin["time"]) > TIME_TOL_NS:
        raise StaPathsError(f"{where}: {rel_pin['desc']} arrives at {rel_pin['time']}, not at 0")
    arrival = out_pin["time"] - rel_pin["time"]
    if abs(arrival - out_pin["delay"]) > TIME_TOL_NS:
        raise StaPathsError(f"{where}: {out} arrival minus {rel} arrival {arrival} differs from "
                            f"the arc delay column {out_pin['delay']}")
    if abs(out_port["time"] - path["data_arrival"]) > TIME_TOL_NS or \
            abs(out_port["time"] - out_pin["time"]) > TIME_TOL_NS:
        raise StaPathsError(f"{where}: data arrival time differs from the output arrival")
    if abs(out_port["slew"] - out_pin["slew"]) > SLEW_TOL_NS:
        raise StaPathsError(f"{where}: slew at the port differs from the slew at the pin")
    return arrival, out_pin["slew"]


@dataclass
class StaValues:
    """What the report_checks sections gave per key (ns)."""
    arrival: dict[Key, float]          # with every arc enabled
    arc_slew: dict[Key, float]         # the arc's own output slew (other arcs into the output disabled)
    pin_slew: dict[Key, float]         # OpenSTA's slew at the output with every arc enabled (worst of its arcs)

    def values(self) -> dict[Key, tuple[float, float]]:
        return {k: (self.arrival[k], self.arc_slew[k]) for k in self.arrival}


def _no_path(lines: Sequence[str]) -> bool:
    """A report section that holds only OpenSTA's 'No paths found.'"""
    return [ln.strip() for ln in lines if ln.strip()] == ["No paths found."]


def parse_sta_sections(output: str, specs: Sequence[FlopSpec],
                       off_grid: dict[str, OffGrid] = OFF_GRID) -> StaValues:
    _check_specs(specs, off_grid)
    bad = tools.bad_lines(output)
    if bad:
        raise StaPathsError("sta printed warnings/errors:\n" + "\n".join(bad[:20]))
    keys = expected_keys(specs)
    names = [f"{kind} {_section_name(k)}" for k in keys for kind in ("PATH", "ARC")]
    units_lines, sections = _split_output(output, names)
    units = tools.parse_units(units_lines)
    if units.get("time") != "1ns" or units.get("capacitance") != "1pF":
        raise StaPathsError(f"sta units are {units}, not time 1ns and capacitance 1pF")
    res = StaValues({}, {}, {})
    for key in keys:
        i = next(k for k, s in enumerate(specs) if s.instance == key[0])
        spec, og = specs[i], off_grid[specs[i].cell]
        if all(_no_path(sections[f"{kind} {_section_name(key)}"]) for kind in ("PATH", "ARC")):
            # OpenSTA times no such path (its reading of the file has no arc for it), where
            # ngspice shows one: a verdict of compare (a miss), not a report it cannot read
            res.arrival[key] = res.pin_slew[key] = res.arc_slew[key] = None
            continue
        arr, pin_slew = _read_path(sections[f"PATH {_section_name(key)}"], key, spec, i, og)
        arr2, arc_slew = _read_path(sections[f"ARC {_section_name(key)}"], key, spec, i, og)
        if abs(arr - arr2) > TIME_TOL_NS:
            raise StaPathsError(f"sta report of {' '.join(key)}: arrival {arr2} with the other arcs "
                                f"disabled differs from {arr} with every arc enabled")
        res.arrival[key], res.pin_slew[key], res.arc_slew[key] = arr, pin_slew, arc_slew
    return res


def parse_sta_output(output: str, specs: Sequence[FlopSpec],
                     off_grid: dict[str, OffGrid] = OFF_GRID) -> dict[Key, tuple[float, float]]:
    """(arrival_ns, slew_ns) per key from the whole printed output of sta_script: the
    arrival with every arc enabled, the slew of the arc itself."""
    return parse_sta_sections(output, specs, off_grid).values()


@dataclass
class StaRun:
    values: dict[Key, tuple[float, float]]
    sections: StaValues
    output: str
    seconds: float


def run_sta_full(libs: Sequence[Path], specs: Sequence[FlopSpec], workdir: Path, *,
                 off_grid: dict[str, OffGrid] = OFF_GRID,
                 timeout_s: float = tools.DEFAULT_TIMEOUT_S) -> StaRun:
    """run_sta, also giving sta's printed output and the wall time of the sta run."""
    libs = [Path(p) for p in libs]
    for p in libs:
        if not p.is_file():
            raise StaPathsError(f"Liberty file missing: {p}")
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    net = workdir / f"{TOP}.v"
    _check_specs(specs, off_grid)
    net.write_text(verilog_top(specs))
    script = sta_script(libs, specs, net, off_grid)
    run, seconds = run_script(script, workdir, timeout_s)
    sec = parse_sta_sections(run.output, specs, off_grid)
    return StaRun(sec.values(), sec, run.output, seconds)


def run_script(script: str, workdir: Path, timeout_s: float, error=None):
    """(sta's run, seconds) of one script in workdir, its output kept as sta_output.txt; a
    run past the hang guard or with a non-zero exit code raises ``error`` (StaPathsError
    by default)."""
    error = error or StaPathsError
    t0 = time.perf_counter()
    run = tools.run_sta(script, workdir, timeout_s)
    seconds = time.perf_counter() - t0
    (workdir / "sta_output.txt").write_text(run.output)
    if run.timed_out:
        raise error(f"sta did not finish within the {timeout_s:g} s hang guard")
    if run.returncode != 0:
        raise error(f"sta exited with code {run.returncode}:\n{run.output[-3000:]}")
    return run, seconds


def run_sta(libs: list[Path], specs: Sequence[FlopSpec], workdir: Path, *,
            off_grid: dict[str, OffGrid] = OFF_GRID,
            timeout_s: float = tools.DEFAULT_TIMEOUT_S) -> dict[Key, tuple[float, float]]:
    """OpenSTA's (arrival_ns, slew_ns) per (instance, output, related input, output edge)."""
    return run_sta_full(libs, specs, workdir, off_grid=off_grid, timeout_s=timeout_s).values


# ---------------------------------------------------------------- ngspice


@dataclass(frozen=True)
class _Event:
    key: Key
    rel_node: str
    rel_rising: bool
    start: float          # s: the related pin's ramp starts
    ramp: float           # s
    end: float            # s: the window ends (the output must have settled)
    out_node: str
    out_rising: bool


@dataclass
class FlopPlan:
    """The stimulus of one flop in the deck (times in seconds)."""
    spec: FlopSpec
    index: int
    slot: float
    stop: float
    sources: list[str] = field(default_factory=list)
    events: list[_Event] = field(default_factory=list)
    checkpoints: list[tuple[float, int]] = field(default_factory=list)   # (time, state) before it
    nodes: dict[str, str] = field(default_factory=dict)                  # pin -> node


def _fmt(t: float) -> str:
    return f"{t:.9g}"


def _pwl(name: str, node: str, initial: int, moves: list[tuple[float, int, float]]) -> str:
    """A PWL source from its initial level and (start, new level, ramp) moves."""
    pts = [f"0 {'{vdd}' if initial else '0'}"]
    level, last = initial, 0.0
    for start, new, ramp in sorted(moves):
        if new == level:
            raise StaPathsError(f"source {name}: a move to the level {new} it already has at {start:g} s")
        if start <= last or ramp <= 0:
            raise StaPathsError(f"source {name}: moves overlap at {start:g} s")
        v0, v1 = ("{vdd}" if level else "0"), ("{vdd}" if new else "0")
        pts.append(f"{_fmt(start)} {v0} {_fmt(start + ramp)} {v1}")
        level, last = new, start + ramp
    return f"{name} {node} 0 PWL({' '.join(pts)})"


STATE_RAMP = 50e-12       # s: an input moving to a state's level (not a measured transition)


def state_count(specs: Sequence[FlopSpec]) -> int:
    """How many transients the check runs: the most states of any flop (at least one)."""
    return max([1] + [len(s.async_states) for s in specs])


def plan_flop(spec: FlopSpec, i: int, header, off_grid: dict[str, OffGrid] = OFF_GRID,
              state: int = 0) -> FlopPlan:
    """The stimulus of one flop; ``state``: which of spec.async_states the clear and preset
    are asserted in (a flop with fewer states takes its last one)."""
    og = off_grid[spec.cell]
    tu = header.time_unit

    def ramp(pin: str, rising: bool) -> float:
        return header.slew_to_ramp(og.slew(spec.cell, pin) * 1e-9 / tu, rise=rising)

    ramps = [ramp(p, r) for p in spec.driven() for r in (True, False)]
    max_load = max(og.load(spec.cell, p) for p, _ in spec.outputs) * 1e-12
    slot = 2.0 * (max(ramps) + SETTLE_BASE + SETTLE_PER_F * max_load)
    slot = math.ceil(slot / SLOT_ROUND - 1e-9) * SLOT_ROUND
    P = slot
    nodes = {p: _port(i, p) for p in spec.inputs}
    nodes.update({p: _port(i, p) for p, _ in spec.outputs})
    plan = FlopPlan(spec=spec, index=i, slot=P, stop=(6 if spec.preset else 5) * P, nodes=nodes)

    active = 1 if spec.clock_edge == "rise" else 0
    idle = 1 - active
    clear_off = 1 - spec.clear_level
    st_clear: dict[str, int] = {}
    st_preset: dict[str, int] = {}
    if spec.async_states:
        cs, ps = spec.async_states[min(state, len(spec.async_states) - 1)]
        st_clear = dict(cs)
        st_preset = dict(ps) if ps is not None else {}
        for d in (st_clear, st_preset):
            for p in (spec.clear, spec.preset):
                d.pop(p, None)
        want = {p for p in spec.inputs if p not in (spec.clear, spec.preset)}
        if set(st_clear) != want or (spec.preset and set(st_preset) != want) \
                or any(v not in (0, 1) for v in [*st_clear.values(), *st_preset.values()]):
            raise StaPathsError(f"{spec.cell}: state {state} {dict(cs)} / {ps} does not give a level 0 or 1 "
                                f"to each of {sorted(want)}")
        if spec.preset and st_preset[spec.clock] != st_clear[spec.clock]:
            raise StaPathsError(f"{spec.cell}: state {state} holds the clock at {st_clear[spec.clock]} for the "
                                f"clear and {st_preset[spec.clock]} for the preset")
    stay = st_clear.get(spec.clock, idle) == active
    clk_moves = []
    for k in (1, 2, 3):
        clk_moves.append((k * P, active, ramp(spec.clock, bool(active))))
        if not (k == 3 and stay):
            clk_moves.append(((k + 0.5) * P, idle, ramp(spec.clock, bool(idle))))
    d_moves = [(1.7 * P, 0, ramp(spec.data, False)), (2.7 * P, 1, ramp(spec.data, True))]

    def state_moves(pin: str, level: int) -> tuple[int, list[tuple[float, int, float]]]:
        """(level after, moves) of an input that goes to the clear's state at 3.6 P and to
        the preset's at 4.7 P (neither moves the state: the clock is idle or past its edge)."""
        moves = []
        for t, d in ((3.6 * P, st_clear), (4.7 * P, st_preset)):
            if pin in d and d[pin] != level:
                level = d[pin]
                moves.append((t, level, STATE_RAMP))
        return level, moves
    d_moves += state_moves(spec.data, 1)[1]
    clr_moves = [(0.3 * P, clear_off, ramp(spec.clear, bool(clear_off))),
                 (4 * P, spec.clear_level, ramp(spec.clear, bool(spec.clear_level))),
                 (4.6 * P, clear_off, ramp(spec.clear, bool(clear_off)))]
    src = [_pwl(f"V{i}_{spec.clock}", nodes[spec.clock], idle, clk_moves),
           _pwl(f"V{i}_{spec.data}", nodes[spec.data], 1, d_moves),
           _pwl(f"V{i}_{spec.clear}", nodes[spec.clear], spec.clear_level, clr_moves)]
    if spec.preset:
        pre_off = 1 - spec.preset_level
        src.append(_pwl(f"V{i}_{spec.preset}", nodes[spec.preset], pre_off,
                        [(5 * P, spec.preset_level, ramp(spec.preset, bool(spec.preset_level))),
                         (5.6 * P, pre_off, ramp(spec.preset, bool(pre_off)))]))
    for p, v in spec.side:
        moves = state_moves(p, v)[1]
        src.append(_pwl(f"V{i}_{p}", nodes[p], v, moves) if moves
                   else f"V{i}_{p} {nodes[p]} 0 {'{vdd}' if v else '0'}")
    plan.sources = src

    # (time, state) that must hold (settled outputs) just before the time
    plan.checkpoints = [(1 * P, 0), (1.5 * P, 1), (2 * P, 1), (2.5 * P, 0), (3 * P, 0),
                        (3.5 * P, 1), (4 * P, 1), (4.6 * P, 0), (5 * P, 0)]
    if spec.preset:
        plan.checkpoints += [(5.6 * P, 1), (6 * P, 1)]

    measured = [(spec.clock, 1 * P, 1.5 * P, 1, bool(active)),
                (spec.clock, 2 * P, 2.5 * P, 0, bool(active)),
                (spec.clear, 4 * P, 4.6 * P, 0, bool(spec.clear_level))]
    if spec.preset:
        measured.append((spec.preset, 5 * P, 5.6 * P, 1, bool(spec.preset_level)))
    for rel, start, end, state, rel_rising in measured:
        for out, inv in spec.outputs:
            out_rising = bool(state) != inv
            plan.events.append(_Event(key=(spec.instance, out, rel, "rise" if out_rising else "fall"),
                                      rel_node=nodes[rel], rel_rising=rel_rising, start=start,
                                      ramp=ramp(rel, rel_rising), end=end,
                                      out_node=nodes[out], out_rising=out_rising))
    return plan


def build_deck(netlists: dict[str, Path], kind: str, corner: Corner, header,
               specs: Sequence[FlopSpec], off_grid: dict[str, OffGrid] = OFF_GRID, state: int = 0
               ) -> tuple[Deck, Point, list[FlopPlan]]:
    """The deck holding every flop, its one point, and each flop's plan (its clear and
    preset in its state number ``state``)."""
    _check_specs(specs, off_grid)
    texts, insts, plans = [], [], []
    for i, s in enumerate(specs):
        if s.cell not in netlists:
            raise StaPathsError(f"no netlist given for {s.cell}")
        path = Path(netlists[s.cell])
        if not path.is_file():
            raise StaPathsError(f"netlist of {s.cell} missing: {path}")
        text = path.read_text()
        try:
            ports = subckt_ports(text, s.cell)
        except kit.KitError as e:
            raise StaPathsError(f"{path}: {e}") from None
        plan = plan_flop(s, i, header, off_grid, state)
        plans.append(plan)
        signal = {p.upper(): p for p in plan.nodes}
        conns = []
        for p in ports:
            if p.upper() in SUPPLIES:
                conns.append(p.upper())
            elif p.upper() in signal:
                conns.append(plan.nodes[signal.pop(p.upper())])
            else:
                raise StaPathsError(f"{path}: port {p} of {s.cell} has no role in its FlopSpec")
        if signal:
            raise StaPathsError(f"{path}: {s.cell} has no port(s) {sorted(signal.values())} "
                                f"named in its FlopSpec")
        texts.append(text.strip())
        insts.append(f"* {s.cell}")
        insts += plan.sources
        insts.append(f"X{i} {' '.join(conns)} {s.cell}")
        og = off_grid[s.cell]
        for p, _ in s.outputs:
            insts.append(f"C{i}_{p} {plan.nodes[p]} 0 {_fmt(og.load(s.cell, p) * 1e-12)}")
    tpl = Template(DECK_TEMPLATE.read_text())
    body = tpl.substitute(count=len(specs), kind=kind, corner=corner.name,
                          corner_lib=str(kit.corner_lib_file()), section=corner.mos_section,
                          netlists="\n".join(texts), vdd=repr(corner.vdd), temp=repr(corner.temp),
                          instances="\n".join(insts))
    param_line = next(ln for ln in body.splitlines() if ln.startswith(".param vdd="))
    deck = Deck(name=f"stapaths_{kind}_{corner.name}_state{state}", text=body, param_line=param_line)
    tstop = max(p.stop for p in plans)
    min_load = min(off_grid[s.cell].load(s.cell, p) for s in specs for p, _ in s.outputs) * 1e-12
    tmax = min(max((20e-12 + 4.0e3 * min_load) / 10, TMAX_MIN), TMAX_MAX)
    vectors = ["time"]
    for plan in plans:
        for ev in plan.events:
            for n in (ev.rel_node, ev.out_node):
                if f"v({n})" not in vectors:
                    vectors.append(f"v({n})")
    point = Point(label="all flops", params=(("vdd", corner.vdd),),
                  tran=f"tran 1p {tstop!r} 0 {tmax:.3g}", tstop=tstop, vectors=tuple(vectors))
    return deck, point, plans


def vectors(res: dict[str, np.ndarray], error=None):
    """(time vector, vec(node) -> the node's voltage vector) of one transient's results; a
    missing time vector or node vector, or one of another length, raises ``error``
    (StaPathsError by default)."""
    error = error or StaPathsError
    try:
        t = np.asarray(res["time"], dtype=float)
    except KeyError:
        raise error("the transient has no time vector") from None

    def vec(node: str) -> np.ndarray:
        v = res.get(f"v({node})")
        if v is None or len(v) != len(t):
            raise error(f"the transient has no vector v({node}) of the time vector's length")
        return np.asarray(v, dtype=float)
    return t, vec


def measure_plans(res: dict[str, np.ndarray], plans: Sequence[FlopPlan], header,
                  vdd: float) -> dict[Key, tuple[float, float]]:
    """(arrival_ns, slew_ns) of every event of every plan from the transient's vectors.
    Raises StaPathsError on an unsettled output or a missing crossing."""
    t, vec = vectors(res)

    out: dict[Key, tuple[float, float]] = {}
    for plan in plans:
        s = plan.spec
        if t[-1] < plan.stop * (1 - 1e-9):
            raise StaPathsError(f"{s.cell}: the transient stops at {t[-1]:.4g} s, before {plan.stop:.4g} s")
        for tc, state in plan.checkpoints:
            k = min(max(int(np.searchsorted(t, tc)) - 1, 0), len(t) - 1)
            for o, inv in s.outputs:
                want = vdd if (bool(state) != inv) else 0.0
                v = float(vec(plan.nodes[o])[k])
                if not measure.settled(v, want, vdd, SETTLE_FRAC):
                    raise StaPathsError(f"{s.cell}: output {o} is {v:.3f} V at {t[k]:.4g} s (before "
                                        f"{tc:.4g} s), not settled at {want} V")
        for ev in plan.events:
            out[ev.key] = measure_event(t, vec, ev, header, vdd, f"{s.cell} {ev.key[2]}->{ev.key[1]} {ev.key[3]}")
    return out


def measure_event(t, vec, ev, header, vdd: float, where: str, error=None) -> tuple[float, float]:
    """(arrival_ns, slew_ns) of one event (rel_node, out_node, rel_rising, out_rising, start,
    ramp, end): the output's crossing of the output threshold minus the related input's
    crossing of the input threshold, and the time between the slew thresholds over
    slew_derate_from_library (thresholds from the header).  A missing crossing or slew
    crossings out of order raise ``error`` (StaPathsError by default) naming ``where``."""
    error = error or StaPathsError
    in_frac = header.threshold_fractions(rise=ev.rel_rising)[0]
    _, out_frac, lo, hi = header.threshold_fractions(rise=ev.out_rising)
    rel, o = vec(ev.rel_node), vec(ev.out_node)
    try:
        t_in = measure.crossing_time(t, rel, in_frac * vdd, ev.rel_rising,
                                     after=ev.start - 1e-15, before=ev.start + ev.ramp + 1e-15)
        t_out = measure.crossing_time(t, o, out_frac * vdd, ev.out_rising, after=ev.start, before=ev.end)
        t_a = measure.crossing_time(t, o, (lo if ev.out_rising else hi) * vdd, ev.out_rising,
                                    after=ev.start, before=ev.end)
        t_b = measure.crossing_time(t, o, (hi if ev.out_rising else lo) * vdd, ev.out_rising,
                                    after=ev.start, before=ev.end)
    except measure.MeasureError as e:
        raise error(f"{where}: {e}") from None
    if not t_b > t_a:
        raise error(f"{where}: the output crosses its slew thresholds out of order")
    return (t_out - t_in) / 1e-9, (t_b - t_a) / header.slew_derate_from_library / 1e-9


@dataclass
class SpiceRun:
    values: dict[Key, tuple[float, float]]
    seconds: float
    stats: RunStats
    tstop: float


def run_ngspice_full(netlists: dict[str, Path], kind: str, corner: Corner, header,
                     specs: Sequence[FlopSpec], run_root: Path, *, workers: int | None = None,
                     off_grid: dict[str, OffGrid] = OFF_GRID, use_cache: bool = True,
                     stats: RunStats | None = None, progress=None) -> SpiceRun:
    """run_ngspice, also giving the wall time and the run statistics."""
    stats = stats if stats is not None else RunStats()
    built = [build_deck(netlists, kind, corner, header, specs, off_grid, k) for k in range(state_count(specs))]
    t0 = time.perf_counter()
    res = simulate([(deck, point) for deck, point, _ in built], Path(run_root), workers=workers,
                   use_cache=use_cache, stats=stats, progress=progress)
    seconds = time.perf_counter() - t0
    values = worst_of_states([measure_plans(r, plans, header, corner.vdd) for r, (_, _, plans) in zip(res, built)])
    return SpiceRun(values, seconds, stats, max(point.tstop for _, point, _ in built))


def worst_of_states(runs: Sequence[dict[Key, tuple[float, float]]]) -> dict[Key, tuple[float, float]]:
    """Per key the LARGEST arrival and the LARGEST slew over the transients (one per state,
    the same keys in each), as the written tables hold the worst over the states."""
    if not runs:
        raise StaPathsError("no transient to take the worst of")
    keys = set(runs[0])
    if any(set(r) != keys for r in runs):
        raise StaPathsError("the transients of the states measured different keys")
    return {k: (max(r[k][0] for r in runs), max(r[k][1] for r in runs)) for k in sorted(keys)}


def run_ngspice(netlists: dict[str, Path], kind: str, corner: Corner, header,
                specs: Sequence[FlopSpec], run_root: Path, *, workers: int | None = None,
                off_grid: dict[str, OffGrid] = OFF_GRID, stats: RunStats | None = None,
                progress=None) -> dict[Key, tuple[float, float]]:
    """Direct ngspice (arrival_ns, slew_ns) per key, from one transient of one deck."""
    return run_ngspice_full(netlists, kind, corner, header, specs, run_root, workers=workers,
                            off_grid=off_grid, stats=stats, progress=progress).values


# ---------------------------------------------------------------- the verdict


@dataclass(frozen=True)
class Row:
    key: Key
    quantity: str          # 'arrival' or 'slew'
    sta_ns: float
    spice_ns: float
    ratio: float           # |sta - spice| / allowance; <= 1 passes
    ok: bool

    @property
    def rel_error(self) -> float:
        """(OpenSTA - ngspice) / |ngspice| (reported, not judged)."""
        if self.spice_ns == 0:
            return math.inf if self.sta_ns != self.spice_ns else 0.0
        return (self.sta_ns - self.spice_ns) / abs(self.spice_ns)


@dataclass
class Comparison:
    rows: list[Row]

    @property
    def ok(self) -> bool:
        return bool(self.rows) and all(r.ok for r in self.rows)

    @property
    def worst(self) -> Row:
        if not self.rows:
            raise StaPathsError("no row to take the worst of")
        return max(self.rows, key=lambda r: r.ratio)

    def table(self) -> str:
        lines = [f"{'instance':<22} {'output':<5} {'from':<8} {'edge':<5} {'quantity':<8} "
                 f"{'OpenSTA ns':>11} {'ngspice ns':>11} {'error':>8} {'ratio':>6}  verdict"]
        for r in self.rows:
            lines.append(f"{r.key[0]:<22} {r.key[1]:<5} {r.key[2]:<8} {r.key[3]:<5} {r.quantity:<8} "
                         f"{r.sta_ns:11.6f} {r.spice_ns:11.6f} {100 * r.rel_error:7.2f}% "
                         f"{r.ratio:6.3f}  {'pass' if r.ok else 'FAIL'}")
        return "\n".join(lines)


def compare(sta: dict[Key, tuple[float, float]], spice: dict[Key, tuple[float, float]]) -> Comparison:
    """One row per key and quantity, each judged with gates.judge_unseen (times in ns)."""
    only_sta = sorted(set(sta) - set(spice))
    only_spice = sorted(set(spice) - set(sta))
    if only_sta or only_spice:
        raise StaPathsError(f"keys on one side only: OpenSTA only {only_sta}, ngspice only {only_spice}")
    if not sta:
        raise StaPathsError("nothing to compare")
    rows = []
    for key in sorted(sta):
        for q, a, b in (("arrival", sta[key][0], spice[key][0]), ("slew", sta[key][1], spice[key][1])):
            if a is None:        # OpenSTA times no such path: a miss, whatever ngspice gives
                rows.append(Row(key, q, float("nan"), float(b), float("inf"), False))
                continue
            try:
                ok, _, ratio = gates.judge_unseen([a * 1e-9], [b * 1e-9])
            except ValueError as e:
                raise StaPathsError(f"{' '.join(key)} {q}: {e}") from None
            rows.append(Row(key, q, float(a), float(b), ratio, ok))
    return Comparison(rows)


def gate(comparison: Comparison, kind: str) -> GateResult:
    """The comparison as a gate with one figure per row (for the job's report)."""
    g = GateResult(f"OpenSTA paths ({kind})")
    for r in comparison.rows:
        inst, out, rel, edge = r.key
        sta = "OpenSTA times no such path" if r.sta_ns != r.sta_ns else f"OpenSTA {r.sta_ns * 1e3:.2f} ps"
        g.figures.append(Figure(g.name, f"{kind} {inst} {rel}->{out} {edge} {r.quantity}", r.ratio, 1.0,
                                r.ok, f"{sta}, ngspice {r.spice_ns * 1e3:.2f} ps"))
    return g


@dataclass
class CheckResult:
    comparison: Comparison
    sta: StaRun
    spice: SpiceRun


def check(libs: Sequence[Path], netlists: dict[str, Path], kind: str, corner: Corner, header,
          specs: Sequence[FlopSpec], workdir: Path, *, workers: int | None = None,
          off_grid: dict[str, OffGrid] = OFF_GRID, stats: RunStats | None = None,
          progress=None) -> CheckResult:
    """The whole check: OpenSTA and ngspice on the same flops, and the comparison."""
    workdir = Path(workdir)
    sta = run_sta_full(libs, specs, workdir / "sta", off_grid=off_grid)
    spice = run_ngspice_full(netlists, kind, corner, header, specs, workdir / "ngspice",
                             workers=workers, off_grid=off_grid, stats=stats, progress=progress)
    return CheckResult(compare(sta.values, spice.values), sta, spice)

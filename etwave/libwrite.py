"""Write one Liberty file per cell and corner from etwave's own characterisation, and read it back.

What comes from where
- The header (units, thresholds, slew derate, nominal and operating conditions, default
  limits; HEADER_ATTRS) is copied from the parsed shipped Liberty of the corner.
- The cell's logic is copied from the shipped cell: its ff/latch/statetable/test_cell
  groups, the cell attributes dont_touch/dont_use, and on each pin direction, clock,
  function and nextstate_type.  These describe the cell's function, not a measured value.
- The area is computed from the kit's LEF SIZE (lef_area).
- Every number of every table, every ECSM waveform and every input pin capacitance comes
  from etwave's ngspice runs: the ArcResult and PinCap objects (etwave.arcs) and the
  ConstraintTable objects (etwave.constraint) given to write_cell_liberty.  Nothing is
  copied from the shipped timing groups.

Layout of a written file (one library, one cell)
- One `lu_table_template (etwave_delay_<n1>x<n2>)` (variable_1 input_net_transition,
  variable_2 total_output_net_capacitance, index_1 and index_2).  Every table of the file
  uses it: all results of one file must be on one grid.  The tables do not repeat index_1
  and index_2 (the template's apply; a test compares OpenSTA's delays with those from a
  file that writes them).
- Pins in the shipped cell's order.  Input pins carry capacitance (the mean of rise and
  fall), rise_capacitance and fall_capacitance, and where measured rise_capacitance_range
  and fall_capacitance_range (min, max) (etwave.pincap: the charge up to the input
  threshold and the whole edge's charge; OpenSTA takes the max for max-delay paths).  Output pins carry one timing group per
  ArcResult, in a fixed order: timing_type in etwave.arcs.DELAY_TYPES order, then
  related_pin, then the conditional arcs by their when string, the unconditional arc last.
- A timing group holds related_pin, timing_sense, timing_type, when and sdf_cond (the last
  two only on a conditional arc), then cell_rise, rise_transition, cell_fall,
  fall_transition for the arc's output edges (a clear arc has only the fall pair).
- Numbers (fmt): in %g form, without spaces after commas, with the fewest significant
  digits, at most DIGITS (4), that keep the written number within REL_TOL (0.1 %) of the
  value; 4 digits alone would be within 0.05 %.  Writing then reading therefore changes a
  table value, an ECSM time or a capacitance by at most 0.1 %.  The axis points of the
  template, the ECSM voltage points and the area are written with 6 digits, unshortened.
- Constraint values (setup, hold, ..., min_pulse_width) are written to a fixed absolute
  resolution as well: the fewest significant digits, at most DIGITS, that keep the written
  number within CONSTRAINT_ABS_S (0.05 ps, in the library's time unit) of the value OR
  within REL_TOL of it, whichever allows fewer digits (a value within 0.05 ps of zero is
  written 0).  The searches that find them stop at a bracket of 0.25 ps
  (etwave.constraint.RESOLUTION_S), so 0.05 ps is a fifth of what they resolve.  Only
  values under 0.05 ns gain from it (above, 0.1 % is the larger tolerance): a hold of
  -0.012345 ns is written -.0123, not -.01235.  Delay, transition and ECSM values keep
  REL_TOL alone.
- Inside a quoted list of numbers (a table row, an ECSM row, an axis) a 0 before the
  decimal point is left out (.352, -.0123; 1.18 and 0 as they are); simple attributes
  (area, capacitances) keep it.  The numbers read the same: etwave.liberty reads them with
  float(), and OpenSTA (sta 3.1.0) prints the same setup, hold, pulse widths and CLK->Q
  arrival and slew for a file in this layout as for the same tree in the former one with
  the 0s (tests/test_libwrite_constraints.py); Yosys imports the cell (it reads no timing).
- Layout (library_text): no indentation, one entry per line, and all rows of a `values`
  on its line, `values ("r1","r2",...);`, without backslash continuations.  The tree is
  the same as in the etwave.liberty writer's layouts (parse(text) == tree); only the
  spaces, newlines and continuations between entries differ.  These three choices (no
  indent, rows on one line, no leading 0 in lists) and the constraint resolution keep
  sg13g2_sdfbbp_1 with its constraint tables on the refined grids (9x9 and a 30-point
  min_pulse_width axis) under MAX_BYTES; the same tree in the former layout (one space of
  indent per level, one row per line with continuations, the 0s) is over it
  (tests/test_libwrite_constraints.py, test_size_of_the_largest_cell, prints both sizes).

ECSM voltage waveforms (on every arc of the pins in ECSM_PINS, Q and GCLK, the unconditional
arc that stands for conditional ones included, whose waveform at each point is that of the
conditional arc its delay table took; other pins' waveforms are not written; writes_ecsm).  Inside rise_transition (rising output) and fall_transition (falling
output), one group per table:

    ecsm_waveform_set (etwave_delay_<n1>x<n2>) {
    index_1 (".1,.2,...");          voltage points as fractions of VDD, in the order the
                                    output crosses them (rising: increasing; falling: decreasing)
    values ("t,t,...","t,t,...",...);
                                    one row per table point, row-major: row k is the point
                                    (i, j) = (k // n2, k % n2) of index_1 x index_2 of the
                                    template named in the group's argument (all rows on the
    }                               line of values, as in every table: the layout above)

Each time is in the library time unit, from the related pin's input-threshold crossing to
the output's crossing of that voltage.  This replaces one `ecsm_waveform (k)` group per
grid point, which repeats the voltage points at every point.  OpenSTA (sta 3.1.0) reads
the group with no warning (tests/test_libwrite.py) and, as measured earlier on this
machine kind, does not use ECSM groups for delays; Yosys reads no timing.  So neither
tool checks the waveforms: the job's playback in ngspice does.

read_cell() reads such a file back into a CellLiberty: header units, the template, input
pin capacitances and one ArcResult per timing group (keyed by Arc.key), with the
timing_sense, timing_type, when and sdf_cond as written.  Anything it does not expect in a
timing group, a table of the wrong shape, a missing template or waveform row is an error
naming the file, cell, pin and group.

Constraint arcs (setup, hold, recovery, removal, non_seq_setup, non_seq_hold,
min_pulse_width; the `constraints` keyword of library() and write_cell_liberty(), a list of
etwave.constraint.ConstraintTable, read by duck typing: t.spec.arc, t.spec.table, t.index_1,
t.index_2, t.values):
- Templates, only those used, after the delay template: `lu_table_template
  (etwave_constraint_<n1>x<n2>)` (variable_1 constrained_pin_transition, variable_2
  related_pin_transition, index_1, index_2) and `lu_table_template (etwave_mpw_<n1>)`
  (variable_1 constrained_pin_transition, index_1).  All 2-D constraint tables of one file
  share one grid and all min_pulse_width tables one axis.
- On the constrained pin, after its capacitance entries, one timing group per arc key
  (pin, related_pin, timing_type), ordered by timing_type in etwave.arcs.CONSTRAINT_TYPES
  order, then related_pin: related_pin, timing_type, then rise_constraint and
  fall_constraint (those given).  A min_pulse_width group sits on the pin itself with
  related_pin the pin, and its tables are 1-D (one row of n1 values: rise_constraint the
  high pulse, fall_constraint the low pulse).  Numbers with fmt at the constraint values'
  resolution (above), indices not repeated in the tables (unless write_indices).
- Refused (LibWriteError naming the cell and arc, nothing written): a non-finite value, a
  table of the wrong shape or on another grid, two tables for the same (arc key, table), a
  table other than rise_constraint/fall_constraint, a constrained or related pin that is
  not an input of the shipped cell, a timing_type not in CONSTRAINT_TYPES, a conditional
  constraint arc (when or sdf_cond: this layout keys constraints without one), a
  min_pulse_width whose related pin is not its pin, a 2-D table without index_2 and a
  min_pulse_width table with one.
read_cell() gives them back in CellLiberty.constraints: (pin, related_pin, timing_type) ->
{"rise_constraint": (index_1, index_2 or None, values), ...}; anything else in such a
timing group, a template with other variables or another shape, a pin or timing_type the
writer refuses, is an error.

What is not written: power, leakage, conditional constraint arcs, pin limits
(max_transition, min/max_capacitance).
"""
from __future__ import annotations

import copy
import re
from dataclasses import dataclass, field
from pathlib import Path
from types import MappingProxyType
from typing import TYPE_CHECKING

import numpy as np

from . import kit
from .arcs import CONSTRAINT_TYPES, DELAY_TYPES, EDGE_TABLES, EDGES, SENSES, Arc, ArcResult, PinCap
from .corner import Corner
from .liberty import Attr, Complex, Group, Value, parse_file, read_header
from .liberty.write import write as _liberty_text

if TYPE_CHECKING:                 # etwave.constraint is read by duck typing (no import at run time)
    from .constraint import ConstraintTable

# etwave specification, section "Release 1: parse, subset, merge and write": split files
# one per cell and corner, each under 50 KB.
MAX_BYTES = 50_000
DIGITS = 4                  # at most this many significant digits in a written number
REL_TOL = 1e-3              # and a written number differs from the value by at most 0.1 %
# A constraint value may instead differ by at most this much (s), whichever allows fewer
# digits: a fifth of the constraint searches' 0.25 ps resolution (the module docstring).
CONSTRAINT_ABS_S = 0.05e-12
INDEX_DIGITS = 6            # the template's axis points: 6 significant digits, no shortening
TEMPLATE = "etwave_delay_{n1}x{n2}"
ECSM_PINS = ("Q", "GCLK")   # pins whose arcs carry ECSM voltage waveforms
ECSM_GROUP = "ecsm_waveform_set"
# The text layout (library_text): the etwave.liberty writer's options (no indent, rows
# unindented), then the rows of each multi-row values joined onto its line.  A row is a
# quoted string as the writer writes it (escapes, escaped newlines included).
LAYOUT = MappingProxyType({"indent": "", "rows_indent": ""})
_QUOTED_ROW = r'"(?:[^"\\\n]|\\[\s\S])*"'
_ROW = re.compile(_QUOTED_ROW)
_MULTI_ROW = re.compile(r'^values \( \\\n((?:' + _QUOTED_ROW + r',? \\\n)+)\);$', re.M)
_CONTINUED = re.compile(r'^values \( \\$', re.M)
VARIABLES = ("input_net_transition", "total_output_net_capacitance")

# Header entries copied from the shipped library (the values the specification says are
# read from its header), in this order.  Wire-load entries are left out.
HEADER_ATTRS = (
    "delay_model", "time_unit", "voltage_unit", "current_unit", "pulling_resistance_unit",
    "leakage_power_unit", "capacitive_load_unit",
    "input_threshold_pct_rise", "input_threshold_pct_fall",
    "output_threshold_pct_rise", "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall",
    "slew_derate_from_library", "nom_process", "nom_temperature", "nom_voltage",
    "default_max_transition", "default_max_capacitance", "default_max_fanout",
    "default_fanout_load", "default_output_pin_cap",
)
CELL_ATTRS = ("clock_gating_integrated_cell", "dont_touch", "dont_use")   # copied from the shipped cell if present
LOGIC_GROUPS = ("ff", "latch", "statetable", "test_cell")   # copied from the shipped cell
PIN_ATTRS = ("direction", "clock", "function", "state_function", "internal_node", "nextstate_type",
             "clock_gate_clock_pin", "clock_gate_enable_pin", "clock_gate_test_pin", "clock_gate_out_pin")
TABLES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
TIMING_ATTRS = ("related_pin", "timing_sense", "timing_type", "when", "sdf_cond")
# Constraint arcs (the module docstring)
CONSTRAINT_TEMPLATE = "etwave_constraint_{n1}x{n2}"
MPW_TEMPLATE = "etwave_mpw_{n1}"
MPW = "min_pulse_width"
CONSTRAINT_VARIABLES = ("constrained_pin_transition", "related_pin_transition")
MPW_VARIABLES = ("constrained_pin_transition", None)
CONSTRAINT_TABLES = ("rise_constraint", "fall_constraint")
CONSTRAINT_ATTRS = ("related_pin", "timing_type")


class LibWriteError(ValueError):
    """A result that cannot be written, or a written file that cannot be read back."""


# ---------------------------------------------------------------- numbers
def fmt(x: float, digits: int = DIGITS, tol: float = REL_TOL, abs_tol: float = 0.0) -> str:
    """A number as written, in %g form: the fewest significant digits, at most `digits`,
    that change it by at most `tol` relative OR by at most `abs_tol` absolute (whichever
    allows fewer digits) and give a shorter text; a value within `abs_tol` of zero is
    written 0 (tol and abs_tol 0: `digits` digits).  With the defaults (4 digits, 0.1 %,
    no absolute tolerance) the bound always holds: 4 digits change a value by at most
    0.05 %.  With fewer digits allowed than the bound needs, the `digits` rounding is
    written as it is (tests use that to show that 3 digits miss the bound)."""
    x = float(x)
    if not np.isfinite(x):
        raise LibWriteError(f"refusing to write a non-finite value {x!r}")
    if not (np.isfinite(abs_tol) and abs_tol >= 0):
        raise LibWriteError(f"absolute tolerance {abs_tol!r} is not a finite value >= 0")
    s = f"{x:.{digits}g}"
    lim = max(tol * abs(x), abs_tol)
    if abs_tol > 0 and abs(x) <= abs_tol:
        s = "0"
    elif lim > 0:
        for d in range(1, digits):
            t = f"{x:.{d}g}"
            if len(t) < len(s) and abs(float(t) - x) <= lim:
                s = t
                break
    return "0" if s == "-0" else s


def list_number(text: str) -> str:
    """A number's text (fmt) as written inside a quoted list: without the 0 before the
    decimal point (0.352 -> .352, -0.0123 -> -.0123; others unchanged)."""
    if text.startswith("0."):
        return text[1:]
    if text.startswith("-0."):
        return "-" + text[2:]
    return text


def _row(values, digits: int, tol: float = REL_TOL, abs_tol: float = 0.0) -> Value:
    return Value(",".join(list_number(fmt(v, digits, tol, abs_tol)) for v in values), True)


def _q(text: str) -> Value:
    return Value(text, True)


def _w(text: str) -> Value:
    return Value(text, False)


# ---------------------------------------------------------------- kit facts
def lef_area(cell: str) -> float:
    """Cell area in um^2 from the kit's LEF (SIZE w BY h of the MACRO)."""
    lef = kit.stdcell_dir() / "lef" / f"{kit.STDCELL}.lef"
    text = kit._must(lef).read_text()
    m = re.search(rf"^MACRO {re.escape(cell)}\s*$(.*?)^END {re.escape(cell)}\s*$", text, re.M | re.S)
    if not m:
        raise kit.KitError(f"{lef}: no MACRO {cell}")
    s = re.search(r"SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", m.group(1))
    if not s:
        raise kit.KitError(f"{lef}: MACRO {cell} has no SIZE")
    return float(s.group(1)) * float(s.group(2))


def header_items(shipped: Group) -> list:
    """Copies of the shipped header entries (HEADER_ATTRS, operating conditions)."""
    items = []
    for name in HEADER_ATTRS:
        found = shipped.attrs(name)
        if not found:
            raise LibWriteError(f"shipped library {shipped.name} has no {name}")
        items.append(copy.deepcopy(found[-1]))
    ocs = shipped.find("operating_conditions")
    if not ocs:
        raise LibWriteError(f"shipped library {shipped.name} has no operating_conditions")
    items.extend(copy.deepcopy(oc) for oc in ocs)
    doc = shipped.get("default_operating_conditions")
    if doc is None:
        raise LibWriteError(f"shipped library {shipped.name} has no default_operating_conditions")
    items.append(Attr("default_operating_conditions", doc))
    return items


# ---------------------------------------------------------------- checking what is written
def _pin_dirs(shipped_cell: Group) -> dict[str, str]:
    out = {}
    for p in shipped_cell.find("pin"):
        d = p.get("direction")
        out[p.name] = d.text if d is not None else ""
    return out


def _check_axis(name: str, axis, where: str) -> list[float]:
    try:
        a = [float(v) for v in axis]
    except (TypeError, ValueError):
        raise LibWriteError(f"{where}: {name} {axis!r} is not a list of numbers") from None
    if len(a) < 2 or not all(np.isfinite(a)) or a[0] <= 0 or any(b <= c for c, b in zip(a, a[1:])):
        raise LibWriteError(f"{where}: {name} {a} must hold at least two finite, positive, "
                            "strictly increasing values")
    return a


def writes_ecsm(arc: Arc, ecsm_pins) -> bool:
    """Whether the arc's ECSM waveforms are written: every arc of the ECSM pins, an
    unconditional arc that stands for conditional ones (Arc.default_of) too (at each point the
    waveform of the conditional arc whose delay its table took: a tool without case analysis
    reads that arc)."""
    return arc.pin in ecsm_pins


def _check_result(r: ArcResult, cell: str, dirs: dict[str, str], grid, ecsm_pins) -> None:
    a = r.arc
    where = f"{cell}: arc {a.label}"
    if a.cell != cell:
        raise LibWriteError(f"{where}: result of cell {a.cell}, not {cell}")
    if not a.is_delay:
        raise LibWriteError(f"{where}: timing_type {a.timing_type} is not a delay arc")
    if dirs.get(a.pin) != "output":
        raise LibWriteError(f"{where}: {a.pin} is not an output pin of the shipped cell")
    if dirs.get(a.related_pin) != "input":
        raise LibWriteError(f"{where}: related pin {a.related_pin} is not an input pin of the shipped cell")
    if a.timing_sense not in SENSES:
        raise LibWriteError(f"{where}: timing_sense {a.timing_sense!r} is not one of {SENSES}")
    if a.sdf_cond is not None and a.when is None:
        raise LibWriteError(f"{where}: sdf_cond {a.sdf_cond!r} without a when condition")
    edges = tuple(a.out_edges)
    if not edges or len(set(edges)) != len(edges) or any(e not in EDGES for e in edges):
        raise LibWriteError(f"{where}: output edges {edges!r} must be distinct edges of {EDGES}")
    if (list(r.index_1), list(r.index_2)) != (list(grid[0]), list(grid[1])):
        raise LibWriteError(f"{where}: grid {list(r.index_1)} x {list(r.index_2)} is not the "
                            f"file's template grid {list(grid[0])} x {list(grid[1])}")
    shape = (len(grid[0]), len(grid[1]))
    want = {q for e in edges for q in EDGE_TABLES[e]}
    if set(r.tables) != want:
        raise LibWriteError(f"{where}: tables {sorted(r.tables)} do not match its output edges "
                            f"{edges} (expected {sorted(want)})")
    for q in sorted(want):
        t = np.asarray(r.tables[q], dtype=float)
        if t.shape != shape:
            raise LibWriteError(f"{where}: {q} has shape {t.shape}, the grid is {shape}")
        bad = np.argwhere(~np.isfinite(t))
        if len(bad):
            i, j = bad[0]
            raise LibWriteError(f"{where}: {q} has a non-finite value {t[i, j]!r} at point "
                                f"(slew {grid[0][i]}, load {grid[1][j]})")
    if not writes_ecsm(a, ecsm_pins):
        return
    if set(r.ecsm) != set(edges) or set(r.ecsm_fractions) != set(edges):
        raise LibWriteError(f"{where}: ECSM waveforms for {sorted(r.ecsm)} with voltage points for "
                            f"{sorted(r.ecsm_fractions)}; the output edges are {edges}")
    for e in edges:
        fr = [float(f) for f in r.ecsm_fractions[e]]
        step = np.diff(fr) if e == "rise" else -np.diff(fr)
        if len(fr) < 2 or not all(0 < f < 1 for f in fr) or not np.all(step > 0):
            raise LibWriteError(f"{where}: ECSM {e} voltage points {fr} must lie in (0, 1) in "
                                f"crossing order ({'increasing' if e == 'rise' else 'decreasing'})")
        w = np.asarray(r.ecsm[e], dtype=float)
        if w.shape != shape + (len(fr),):
            raise LibWriteError(f"{where}: ECSM {e} waveforms have shape {w.shape}, expected "
                                f"{shape + (len(fr),)}")
        bad = np.argwhere(~np.isfinite(w))
        if len(bad):
            i, j, k = bad[0]
            raise LibWriteError(f"{where}: ECSM {e} has a non-finite time {w[i, j, k]!r} at point "
                                f"(slew {grid[0][i]}, load {grid[1][j]}), voltage {fr[k]}")


def _check_pincaps(pincaps: dict[str, PinCap], cell: str, dirs: dict[str, str]) -> None:
    inputs = sorted(p for p, d in dirs.items() if d == "input")
    if sorted(pincaps) != inputs:
        raise LibWriteError(f"{cell}: pin capacitances given for {sorted(pincaps)}; the input pins "
                            f"are {inputs}")
    for pin, pc in pincaps.items():
        if pc.cell != cell or pc.pin != pin:
            raise LibWriteError(f"{cell}: capacitance of pin {pin} is for {pc.cell}/{pc.pin}")
        for what, v in (("rise", pc.rise), ("fall", pc.fall)):
            if not np.isfinite(v) or v <= 0:
                raise LibWriteError(f"{cell}/{pin}: {what}_capacitance {v!r} is not a finite positive value")
        for what, v, rng in (("rise", pc.rise, pc.rise_range), ("fall", pc.fall, pc.fall_range)):
            if rng is None:
                continue
            lo, hi = rng
            if not (np.isfinite(lo) and np.isfinite(hi) and 0 < lo <= v * (1 + REL_TOL) and
                    hi >= v * (1 - REL_TOL) and lo <= hi):
                raise LibWriteError(f"{cell}/{pin}: {what}_capacitance_range {rng!r} is not a finite "
                                    f"positive (min, max) holding {what}_capacitance {v!r}")


def _order(r: ArcResult):
    a = r.arc
    return (DELAY_TYPES.index(a.timing_type), a.related_pin, a.when is None, a.when or "")


# ---------------------------------------------------------------- checking constraint tables
@dataclass
class _Constraints:
    """The checked constraint tables of one file."""
    grid: tuple[list[float], list[float]] | None = None     # the 2-D tables' (index_1, index_2)
    axis: list[float] | None = None                          # the min_pulse_width tables' index_1
    tables: dict[tuple, dict[str, np.ndarray]] = field(default_factory=dict)   # key -> name -> values


def constraint_key(a: Arc) -> tuple[str, str, str]:
    """The key a constraint arc is written and read back by: (pin, related_pin, timing_type)."""
    return (a.pin, a.related_pin, a.timing_type)


def _constraint_order(key: tuple[str, str, str]):
    return (CONSTRAINT_TYPES.index(key[2]), key[1])


def _check_constraints(constraints, cell: str, dirs: dict[str, str]) -> _Constraints:
    out = _Constraints()
    first_grid = first_axis = ""
    for t in constraints:
        try:
            a, q = t.spec.arc, t.spec.table
            i1, i2, values = t.index_1, t.index_2, t.values
            label = a.label
        except (AttributeError, KeyError) as e:
            raise LibWriteError(f"{cell}: {type(t).__name__} is not a constraint table "
                                f"(spec.arc, spec.table, index_1, index_2, values): {e!r}") from None
        where = f"{cell}: constraint arc {label} {q}"
        if a.cell != cell:
            raise LibWriteError(f"{where}: table of cell {a.cell}, not {cell}")
        if a.timing_type not in CONSTRAINT_TYPES:
            raise LibWriteError(f"{where}: timing_type {a.timing_type!r} is not one of {CONSTRAINT_TYPES}")
        if a.when is not None or a.sdf_cond is not None:
            raise LibWriteError(f"{where}: a conditional constraint arc (when {a.when!r}, sdf_cond "
                                f"{a.sdf_cond!r}) is not written: constraints are keyed without one")
        if q not in CONSTRAINT_TABLES:
            raise LibWriteError(f"{where}: table {q!r} is not one of {CONSTRAINT_TABLES}")
        if dirs.get(a.pin) != "input":
            raise LibWriteError(f"{where}: constrained pin {a.pin} is not an input pin of the shipped cell")
        if dirs.get(a.related_pin) != "input":
            raise LibWriteError(f"{where}: related pin {a.related_pin} is not an input pin of the shipped cell")
        mpw = a.timing_type == MPW
        if mpw:
            if a.related_pin != a.pin:
                raise LibWriteError(f"{where}: a min_pulse_width's related pin must be its pin {a.pin}, "
                                    f"not {a.related_pin}")
            if i2 is not None:
                raise LibWriteError(f"{where}: a min_pulse_width table is 1-D; it has an index_2 {i2!r}")
            ax = _check_axis("index_1", i1, where)
            if out.axis is None:
                out.axis, first_axis = ax, label
            elif ax != out.axis:
                raise LibWriteError(f"{where}: index_1 {ax} is not the file's min_pulse_width axis "
                                    f"{out.axis} (of {first_axis})")
            shape = (len(ax),)
        else:
            if i2 is None:
                raise LibWriteError(f"{where}: a 2-D constraint table without index_2")
            g = (_check_axis("index_1", i1, where), _check_axis("index_2", i2, where))
            if out.grid is None:
                out.grid, first_grid = g, label
            elif g != out.grid:
                raise LibWriteError(f"{where}: grid {g[0]} x {g[1]} is not the file's constraint grid "
                                    f"{out.grid[0]} x {out.grid[1]} (of {first_grid})")
            shape = (len(g[0]), len(g[1]))
        try:
            v = np.asarray(values, dtype=float)
        except (TypeError, ValueError):
            raise LibWriteError(f"{where}: values are not numbers") from None
        if v.shape != shape:
            raise LibWriteError(f"{where}: values have shape {v.shape}, the {'axis' if mpw else 'grid'} "
                                f"gives {shape}")
        bad = np.argwhere(~np.isfinite(v))
        if len(bad):
            k = tuple(int(x) for x in bad[0])
            raise LibWriteError(f"{where}: non-finite value {float(v[k])!r} at point {k}")
        tabs = out.tables.setdefault(constraint_key(a), {})
        if q in tabs:
            raise LibWriteError(f"{where}: two {q} tables for the arc key {constraint_key(a)}")
        tabs[q] = v
    return out


def constraint_abs_tol(shipped: Group) -> float:
    """CONSTRAINT_ABS_S in the time unit of the shipped library's header (which the written
    file copies): the absolute tolerance of a written constraint value."""
    try:
        unit = read_header(shipped).time_unit
    except ValueError as e:                      # HeaderError is a ValueError
        raise LibWriteError(f"shipped library {shipped.name}: {e}") from None
    return CONSTRAINT_ABS_S / unit


# ---------------------------------------------------------------- building the tree
def _table(kind: str, template: str, grid, values, digits: int, write_indices: bool,
           extra=(), abs_tol: float = 0.0) -> Group:
    items: list = []
    if write_indices:
        items += [Complex("index_1", [_row(grid[0], INDEX_DIGITS, 0)]),
                  Complex("index_2", [_row(grid[1], INDEX_DIGITS, 0)])]
    rows = np.asarray(values, dtype=float)
    items.append(Complex("values", [_row(r, digits, REL_TOL, abs_tol) for r in rows]))
    return Group(kind, [_w(template)], items + list(extra))


def _ecsm_set(template: str, fractions, waves, digits: int) -> Group:
    w = np.asarray(waves, dtype=float)
    rows = w.reshape(w.shape[0] * w.shape[1], w.shape[2])     # row k = point (k // n2, k % n2)
    return Group(ECSM_GROUP, [_w(template)], [
        Complex("index_1", [_row(fractions, INDEX_DIGITS, 0)]),
        Complex("values", [_row(r, digits) for r in rows]),
    ])


def _timing(r: ArcResult, template: str, grid, digits: int, ecsm: bool, write_indices: bool) -> Group:
    a = r.arc
    items: list = [Attr("related_pin", _q(a.related_pin)),
                   Attr("timing_sense", _w(a.timing_sense)),
                   Attr("timing_type", _w(a.timing_type))]
    if a.when is not None:
        items.append(Attr("when", _q(a.when)))
    if a.sdf_cond is not None:
        items.append(Attr("sdf_cond", _q(a.sdf_cond)))
    for e in EDGES:                       # rise, then fall
        if e not in a.out_edges:
            continue
        cell_q, tran_q = EDGE_TABLES[e]
        items.append(_table(cell_q, template, grid, r.tables[cell_q], digits, write_indices))
        extra = [_ecsm_set(template, r.ecsm_fractions[e], r.ecsm[e], digits)] if ecsm else []
        items.append(_table(tran_q, template, grid, r.tables[tran_q], digits, write_indices, extra))
    return Group("timing", [], items)


def _constraint_table(q: str, template: str, index_1, values, digits: int, write_indices: bool,
                      abs_tol: float) -> Group:
    """A 1-D (min_pulse_width) table: one row of values."""
    items: list = [Complex("index_1", [_row(index_1, INDEX_DIGITS, 0)])] if write_indices else []
    items.append(Complex("values", [_row(np.asarray(values, dtype=float), digits, REL_TOL, abs_tol)]))
    return Group(q, [_w(template)], items)


def _constraint_timing(key, tables: dict[str, np.ndarray], cons: _Constraints, templates: dict,
                       digits: int, write_indices: bool, abs_tol: float) -> Group:
    """The timing group of one constraint arc key; its values within `abs_tol` (library time
    unit) or REL_TOL (the module docstring)."""
    _pin, rel, tt = key
    items: list = [Attr("related_pin", _q(rel)), Attr("timing_type", _w(tt))]
    for q in CONSTRAINT_TABLES:              # rise, then fall
        if q not in tables:
            continue
        if tt == MPW:
            items.append(_constraint_table(q, templates[MPW], cons.axis, tables[q], digits, write_indices,
                                           abs_tol))
        else:
            items.append(_table(q, templates["2d"], cons.grid, tables[q], digits, write_indices,
                                abs_tol=abs_tol))
    return Group("timing", [], items)


def library(shipped: Group, corner: Corner, cell: str, results: list[ArcResult],
            pincaps: dict[str, PinCap], *, digits: int = DIGITS, ecsm_pins=ECSM_PINS,
            write_indices: bool = False, constraints: "list[ConstraintTable]" = ()) -> Group:
    """The library tree of one cell: header and logic from `shipped`, numbers from ours
    (delay results, pin capacitances and, if given, constraint tables: the module docstring)."""
    try:
        sc = shipped.cell(cell)
    except KeyError as e:
        raise LibWriteError(e.args[0]) from None
    if not results:
        raise LibWriteError(f"{cell}: no arc results to write")
    dirs = _pin_dirs(sc)
    grid = (_check_axis("index_1", results[0].index_1, f"{cell}: arc {results[0].arc.label}"),
            _check_axis("index_2", results[0].index_2, f"{cell}: arc {results[0].arc.label}"))
    keys = set()
    for r in results:
        _check_result(r, cell, dirs, grid, ecsm_pins)
        if r.arc.key in keys:
            raise LibWriteError(f"{cell}: two results for the arc key {r.arc.key}")
        keys.add(r.arc.key)
    _check_pincaps(pincaps, cell, dirs)
    cons = _check_constraints(constraints, cell, dirs)
    abs_tol = constraint_abs_tol(shipped) if cons.tables else 0.0
    template = TEMPLATE.format(n1=len(grid[0]), n2=len(grid[1]))

    items = header_items(shipped)
    items.append(Group("lu_table_template", [_w(template)], [
        Attr("variable_1", _w(VARIABLES[0])), Attr("variable_2", _w(VARIABLES[1])),
        Complex("index_1", [_row(grid[0], INDEX_DIGITS, 0)]),
        Complex("index_2", [_row(grid[1], INDEX_DIGITS, 0)]),
    ]))
    c_templates = {}
    if cons.grid is not None:
        c_templates["2d"] = CONSTRAINT_TEMPLATE.format(n1=len(cons.grid[0]), n2=len(cons.grid[1]))
        items.append(Group("lu_table_template", [_w(c_templates["2d"])], [
            Attr("variable_1", _w(CONSTRAINT_VARIABLES[0])), Attr("variable_2", _w(CONSTRAINT_VARIABLES[1])),
            Complex("index_1", [_row(cons.grid[0], INDEX_DIGITS, 0)]),
            Complex("index_2", [_row(cons.grid[1], INDEX_DIGITS, 0)]),
        ]))
    if cons.axis is not None:
        c_templates[MPW] = MPW_TEMPLATE.format(n1=len(cons.axis))
        items.append(Group("lu_table_template", [_w(c_templates[MPW])], [
            Attr("variable_1", _w(MPW_VARIABLES[0])),
            Complex("index_1", [_row(cons.axis, INDEX_DIGITS, 0)]),
        ]))
    c_items: list = [Attr("area", _w(fmt(lef_area(cell), INDEX_DIGITS, 0)))]
    for name in CELL_ATTRS:
        v = sc.get(name)
        if v is not None:
            c_items.append(Attr(name, copy.deepcopy(v)))
    for g in sc.groups():
        if g.kind in LOGIC_GROUPS:
            c_items.append(copy.deepcopy(g))
    by_pin: dict[str, list[ArcResult]] = {}
    for r in sorted(results, key=_order):
        by_pin.setdefault(r.arc.pin, []).append(r)
    for pin in sc.find("pin"):
        p_items: list = []
        for name in PIN_ATTRS:
            v = pin.get(name)
            if v is not None:
                p_items.append(Attr(name, copy.deepcopy(v)))
        if pin.name in pincaps:
            pc = pincaps[pin.name]
            p_items += [Attr("capacitance", _w(fmt(pc.capacitance, digits))),
                        Attr("rise_capacitance", _w(fmt(pc.rise, digits))),
                        Attr("fall_capacitance", _w(fmt(pc.fall, digits)))]
            for name, rng in (("rise_capacitance_range", pc.rise_range), ("fall_capacitance_range", pc.fall_range)):
                if rng is not None:
                    p_items.append(Complex(name, [_w(fmt(rng[0], digits)), _w(fmt(rng[1], digits))]))
        for key in sorted((k for k in cons.tables if k[0] == pin.name), key=_constraint_order):
            p_items.append(_constraint_timing(key, cons.tables[key], cons, c_templates, digits, write_indices,
                                              abs_tol))
        for r in by_pin.get(pin.name, []):
            p_items.append(_timing(r, template, grid, digits, writes_ecsm(r.arc, ecsm_pins), write_indices))
        c_items.append(Group("pin", [_w(pin.name)], p_items))
    items.append(Group("cell", [_w(cell)], c_items))
    return Group("library", [_w(library_name(corner, cell))], items)


# ---------------------------------------------------------------- compact text
def library_text(lib: Group) -> str:
    """The text of a library tree in etwave's layout (the module docstring): the Liberty
    writer's (etwave.liberty.write) with no indent (LAYOUT), then every multi-row `values`
    put on one line, its rows joined by commas, without the backslash continuations.
    A tree the writer cannot write is a LibWriteError."""
    try:
        text = _liberty_text(lib, **LAYOUT)
    except (TypeError, ValueError) as e:
        raise LibWriteError(str(e)) from None
    out = _MULTI_ROW.sub(lambda m: "values (" + ",".join(_ROW.findall(m.group(1))) + ");", text)
    if _CONTINUED.search(out):
        raise LibWriteError("a multi-row values in a layout this writer does not know")
    return out


def library_name(corner: Corner, cell: str) -> str:
    """The library name of one cell's file: the corner's and the cell's, so that OpenSTA can
    read the files of several cells together (one library name read twice is its Warning 1140)."""
    return f"{corner.lib_name}__{cell}"


def write_cell_liberty(shipped: Group, corner: Corner, cell: str, results: list[ArcResult],
                       pincaps: dict[str, PinCap], path: Path, *, digits: int = DIGITS,
                       ecsm_pins=ECSM_PINS, write_indices: bool = False,
                       constraints: "list[ConstraintTable]" = ()) -> Path:
    """Write the Liberty file of one cell and corner, with its constraint tables if given;
    refuses (LibWriteError, nothing written) a non-finite value, a result or constraint
    table on another grid or of the wrong shape, a missing table, waveform or pin
    capacitance, a constraint table the module docstring lists as refused, and a text over
    MAX_BYTES (the whole file, constraints included)."""
    path = Path(path)
    text = library_text(library(shipped, corner, cell, results, pincaps, digits=digits,
                                ecsm_pins=ecsm_pins, write_indices=write_indices,
                                constraints=constraints))
    size = len(text.encode())
    if size > MAX_BYTES:
        raise LibWriteError(f"{path.name}: {size} bytes, over the specification's {MAX_BYTES}-byte limit")
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


# ---------------------------------------------------------------- reading back
@dataclass
class CellLiberty:
    """One cell of a written file, as read back."""
    path: Path
    library: str
    cell: str
    time_unit_s: float
    cap_unit_f: float
    vdd: float                                  # V, of the default operating conditions
    template: str
    index_1: list[float]
    index_2: list[float]
    pincaps: dict[str, PinCap] = field(default_factory=dict)
    arcs: dict[tuple, ArcResult] = field(default_factory=dict)    # Arc.key -> result, file order
    # (pin, related_pin, timing_type) -> {"rise_constraint"/"fall_constraint": (index_1,
    # index_2 or None for min_pulse_width, values (n1, n2) or (n1,))}, file order
    constraints: dict[tuple, dict[str, tuple[list[float], list[float] | None, np.ndarray]]] = \
        field(default_factory=dict)


def _floats(c: Complex, where: str) -> list[list[float]]:
    try:
        return [v.as_floats() for v in c.values]
    except ValueError as e:
        raise LibWriteError(f"{where}: {e}") from None


def _one(g: Group, name: str, where: str) -> Complex:
    found = g.attrs(name)
    if len(found) != 1 or not isinstance(found[0], Complex):
        raise LibWriteError(f"{where}: {len(found)} {name} entries, expected one '{name} (...)'")
    return found[0]


def _axis(g: Group, name: str, where: str) -> list[float]:
    rows = _floats(_one(g, name, where), f"{where} {name}")
    if len(rows) != 1 or not rows[0]:
        raise LibWriteError(f"{where}: {name} must be one non-empty list of numbers")
    return rows[0]


def templates_of(lib: Group, where: str) -> dict[str, tuple[list[float], list[float] | None]]:
    """The lu_table_template groups of a library: name -> (index_1, index_2); index_2 is
    None for a 1-D template (one with neither variable_2 nor index_2)."""
    out = {}
    for t in lib.find("lu_table_template"):
        w = f"{where}: lu_table_template ({t.name})"
        if t.name in out:
            raise LibWriteError(f"{w}: defined twice")
        two = bool(t.attrs("index_2")) or t.get("variable_2") is not None
        out[t.name] = (_axis(t, "index_1", w), _axis(t, "index_2", w) if two else None)
    return out


def _variables(lib: Group, name: str) -> tuple[str | None, str | None]:
    tg = lib.find("lu_table_template", name)[0]
    return tuple(v.text if v is not None else None for v in (tg.get("variable_1"), tg.get("variable_2")))


def read_table(g: Group, templates: dict | None = None, where: str = "") -> tuple[list[float], list[float], np.ndarray]:
    """index_1, index_2 and values of a 2-D table group.  Indices written in the group
    are used; without them the template named by the group's argument gives them.  A
    values shape that does not match the indices is an error."""
    w = f"{where}{g.kind} ({g.name})"
    tmpl = None
    if templates is not None:
        if g.name not in templates:
            raise LibWriteError(f"{w}: no lu_table_template named {g.name!r} in the file")
        tmpl = templates[g.name]
    i1 = _axis(g, "index_1", w) if g.attrs("index_1") else (tmpl[0] if tmpl else None)
    i2 = _axis(g, "index_2", w) if g.attrs("index_2") else (tmpl[1] if tmpl else None)
    if i1 is None or i2 is None:
        raise LibWriteError(f"{w}: no index_1/index_2 and no template to take them from")
    rows = _floats(_one(g, "values", w), f"{w} values")
    if len(rows) != len(i1) or any(len(r) != len(i2) for r in rows):
        raise LibWriteError(f"{w}: values of {len(rows)} rows of {[len(r) for r in rows]} numbers "
                            f"do not match its indices ({len(i1)}, {len(i2)})")
    return list(i1), list(i2), np.array(rows, dtype=float)


def _read_ecsm(g: Group, templates, grid, where: str) -> tuple[tuple[float, ...], np.ndarray]:
    w = f"{where}{ECSM_GROUP} ({g.name})"
    if g.name not in templates:
        raise LibWriteError(f"{w}: no lu_table_template named {g.name!r} in the file")
    if templates[g.name] != grid:
        raise LibWriteError(f"{w}: its template's grid is not the table's")
    other = [i for i in g.items if not (isinstance(i, Complex) and i.name in ("index_1", "values"))]
    if other:
        raise LibWriteError(f"{w}: unexpected entries {[getattr(i, 'name', None) or i.kind for i in other]}")
    fr = _axis(g, "index_1", w)
    rows = _floats(_one(g, "values", w), f"{w} values")
    n1, n2 = len(grid[0]), len(grid[1])
    if len(rows) != n1 * n2:
        raise LibWriteError(f"{w}: {len(rows)} waveform rows, expected {n1 * n2} ({n1} x {n2} points)")
    short = [k for k, r in enumerate(rows) if len(r) != len(fr)]
    if short:
        k = short[0]
        raise LibWriteError(f"{w}: row {k} (point {k // n2}, {k % n2}) has {len(rows[k])} times for "
                            f"{len(fr)} voltage points")
    return tuple(fr), np.array(rows, dtype=float).reshape(n1, n2, len(fr))


def _text(t: Group, name: str, where: str, required: bool) -> str | None:
    found = t.attrs(name)
    if len(found) > 1 or (found and not isinstance(found[0], Attr)):
        raise LibWriteError(f"{where}: {len(found)} {name} entries")
    if not found:
        if required:
            raise LibWriteError(f"{where}: no {name}")
        return None
    return found[0].value.text


def read_cell(path: Path, cell: str) -> CellLiberty:
    """Read one cell of a file written by write_cell_liberty (see the module docstring)."""
    path = Path(path)
    try:
        lib = parse_file(path)
        hdr = read_header(lib)
        oc = hdr.conditions()
    except (OSError, ValueError) as e:          # LibertyParseError and HeaderError are ValueErrors
        raise LibWriteError(f"{path}: {e}") from None
    try:
        c = lib.cell(cell)
    except KeyError as e:
        raise LibWriteError(f"{path}: {e.args[0]}") from None
    where = f"{path}: {cell}"
    templates = templates_of(lib, str(path))
    kinds = {id(t): _is_constraint(t, f"{where}/{p.name} timing")
             for p in c.find("pin") for t in p.find("timing")}
    used = {g.name for p in c.find("pin") for t in p.find("timing") if not kinds[id(t)] for g in t.groups()}
    if len(used) != 1:
        raise LibWriteError(f"{where}: its delay tables name the templates {sorted(n or '' for n in used)}; "
                            "expected exactly one")
    template = used.pop()
    if template not in templates:
        raise LibWriteError(f"{where}: no lu_table_template named {template!r} in the file")
    grid = templates[template]
    variables = _variables(lib, template)
    if variables != VARIABLES or grid[1] is None:
        raise LibWriteError(f"{where}: lu_table_template ({template}) has variables {variables}, "
                            f"expected {VARIABLES}")
    out = CellLiberty(path=path, library=lib.name, cell=cell, time_unit_s=hdr.time_unit,
                      cap_unit_f=hdr.capacitive_load_unit, vdd=oc.voltage * hdr.voltage_unit,
                      template=template, index_1=list(grid[0]), index_2=list(grid[1]))
    dirs = {p.name: _text(p, "direction", f"{where}/{p.name}", True) for p in c.find("pin")}
    for p in c.find("pin"):
        pw = f"{where}/{p.name}"
        direction = _text(p, "direction", pw, True)
        caps = {n: p.get(n) for n in ("capacitance", "rise_capacitance", "fall_capacitance")}
        if direction == "input":
            missing = [n for n, v in caps.items() if v is None]
            if missing:
                raise LibWriteError(f"{pw}: input pin without {', '.join(missing)}")
            try:
                cap, rise, fall = (caps[n].as_float() for n in caps)
            except ValueError as e:
                raise LibWriteError(f"{pw}: {e}") from None
            if abs(cap - 0.5 * (rise + fall)) > 2 * REL_TOL * abs(cap):
                raise LibWriteError(f"{pw}: capacitance {cap} is not the mean of rise_capacitance "
                                    f"{rise} and fall_capacitance {fall}")
            rng = {}
            for name, key in (("rise_capacitance_range", "rise_range"), ("fall_capacitance_range", "fall_range")):
                g = p.attrs(name)
                if not g:
                    continue
                vals = g[0].values
                try:
                    lo, hi = (v.as_float() for v in vals) if len(vals) == 2 else (None, None)
                except ValueError as e:
                    raise LibWriteError(f"{pw}: {name}: {e}") from None
                if lo is None or not lo <= hi:
                    raise LibWriteError(f"{pw}: {name} is not two numbers (min, max)")
                rng[key] = (lo, hi)
            out.pincaps[p.name] = PinCap(cell=cell, pin=p.name, rise=rise, fall=fall,
                                         state=f"as written in {path.name}", **rng)
        for t in p.find("timing"):
            if kinds[id(t)]:
                key, tables = _read_constraint(t, p.name, dirs, lib, templates, f"{pw} ")
                if key in out.constraints:
                    raise LibWriteError(f"{pw}: two constraint timing groups with the key {key}")
                out.constraints[key] = tables
                continue
            r = _read_timing(t, cell, p.name, templates, grid, f"{pw} ")
            if r.arc.key in out.arcs:
                raise LibWriteError(f"{pw}: two timing groups with the key {r.arc.key}")
            out.arcs[r.arc.key] = r
    return out


def _only(t: Group, groups, attrs, w: str) -> None:
    """A timing group may hold only these groups and entries (LibWriteError naming one other)."""
    for i in t.items:
        if isinstance(i, Group):
            if i.kind not in groups:
                raise LibWriteError(f"{w}: unexpected group {i.kind}")
        elif i.name not in attrs:
            raise LibWriteError(f"{w}: unexpected entry {i.name}")


def _read_timing(t: Group, cell: str, pin: str, templates, grid, where: str) -> ArcResult:
    attrs = {n: _text(t, n, f"{where}timing", n in ("related_pin", "timing_sense", "timing_type"))
             for n in TIMING_ATTRS}
    w = f"{where}timing ({attrs['related_pin']} {attrs['timing_type']}" + \
        (f" when {attrs['when']})" if attrs["when"] else ")")
    _only(t, TABLES, TIMING_ATTRS, w)
    tables: dict[str, np.ndarray] = {}
    ecsm: dict[str, np.ndarray] = {}
    fracs: dict[str, tuple[float, ...]] = {}
    for q in TABLES:
        gs = t.find(q)
        if len(gs) > 1:
            raise LibWriteError(f"{w}: {len(gs)} {q} tables")
        if not gs:
            continue
        g = gs[0]
        i1, i2, vals = read_table(g, templates, f"{w} ")
        if (i1, i2) != grid:
            raise LibWriteError(f"{w}: {q} is on {i1} x {i2}, not the template grid")
        tables[q] = vals
        sets = g.find(ECSM_GROUP)
        others = [i for i in g.items if not (isinstance(i, Complex) and i.name in ("index_1", "index_2", "values"))
                  and not (isinstance(i, Group) and i.kind == ECSM_GROUP)]
        if others or len(sets) > 1 or (sets and not q.endswith("_transition")):
            raise LibWriteError(f"{w}: {q} holds unexpected entries")
        if sets:
            edge = q.split("_")[0]
            fracs[edge], ecsm[edge] = _read_ecsm(sets[0], templates, grid, f"{w} {q} ")
    edges = []
    for e in EDGES:
        have = [q for q in EDGE_TABLES[e] if q in tables]
        if len(have) == 1:
            raise LibWriteError(f"{w}: {have[0]} without its pair {[q for q in EDGE_TABLES[e] if q not in tables][0]}")
        if have:
            edges.append(e)
    if not edges:
        raise LibWriteError(f"{w}: no tables")
    arc = Arc(cell=cell, pin=pin, related_pin=attrs["related_pin"], timing_type=attrs["timing_type"],
              timing_sense=attrs["timing_sense"], when=attrs["when"], sdf_cond=attrs["sdf_cond"],
              out_edges=tuple(edges))
    return ArcResult(arc=arc, index_1=list(grid[0]), index_2=list(grid[1]), tables=tables,
                     ecsm=ecsm, ecsm_fractions=fracs)


# ---------------------------------------------------------------- reading constraint groups
def _is_constraint(t: Group, where: str) -> bool:
    """Whether a timing group is a constraint arc's (its timing_type in CONSTRAINT_TYPES)."""
    return _text(t, "timing_type", where, False) in CONSTRAINT_TYPES


def _read_constraint(t: Group, pin: str, dirs: dict[str, str], lib: Group, templates,
                     where: str) -> tuple[tuple[str, str, str], dict]:
    rel = _text(t, "related_pin", f"{where}timing", True)
    tt = _text(t, "timing_type", f"{where}timing", True)
    w = f"{where}timing ({rel} {tt})"
    _only(t, CONSTRAINT_TABLES, CONSTRAINT_ATTRS, w)
    if dirs.get(pin) != "input":
        raise LibWriteError(f"{w}: constrained pin {pin} is not an input pin")
    if dirs.get(rel) != "input":
        raise LibWriteError(f"{w}: related pin {rel} is not an input pin")
    mpw = tt == MPW
    if mpw and rel != pin:
        raise LibWriteError(f"{w}: a min_pulse_width's related pin must be its pin {pin}")
    tables = {}
    for q in CONSTRAINT_TABLES:
        gs = t.find(q)
        if len(gs) > 1:
            raise LibWriteError(f"{w}: {len(gs)} {q} tables")
        if gs:
            tables[q] = _read_constraint_table(gs[0], mpw, lib, templates, f"{w} ")
    if not tables:
        raise LibWriteError(f"{w}: no rise_constraint or fall_constraint table")
    return (pin, rel, tt), tables


def _read_constraint_table(g: Group, mpw: bool, lib: Group, templates, where: str):
    w = f"{where}{g.kind} ({g.name})"
    if g.name not in templates:
        raise LibWriteError(f"{w}: no lu_table_template named {g.name!r} in the file")
    want = MPW_VARIABLES if mpw else CONSTRAINT_VARIABLES
    variables = _variables(lib, g.name)
    ti1, ti2 = templates[g.name]
    if variables != want or (ti2 is None) != mpw:
        raise LibWriteError(f"{w}: lu_table_template ({g.name}) has variables {variables}"
                            f"{' and an index_2' if ti2 is not None else ''}, expected {want}")
    other = [i for i in g.items if not (isinstance(i, Complex) and i.name in ("index_1", "index_2", "values"))]
    if other or (mpw and g.attrs("index_2")):
        raise LibWriteError(f"{w}: unexpected entries "
                            f"{[getattr(i, 'name', None) or i.kind for i in other] or ['index_2']}")
    i1 = _axis(g, "index_1", w) if g.attrs("index_1") else ti1
    i2 = (_axis(g, "index_2", w) if g.attrs("index_2") else ti2) if not mpw else None
    if (i1, i2) != (ti1, ti2):
        raise LibWriteError(f"{w}: its indices {i1} x {i2} are not its template's {ti1} x {ti2}")
    rows = _floats(_one(g, "values", w), f"{w} values")
    if mpw:
        if len(rows) != 1 or len(rows[0]) != len(i1):
            raise LibWriteError(f"{w}: values of {len(rows)} rows of {[len(r) for r in rows]} numbers; "
                                f"expected one row of {len(i1)}")
        return list(i1), None, np.array(rows[0], dtype=float)
    if len(rows) != len(i1) or any(len(r) != len(i2) for r in rows):
        raise LibWriteError(f"{w}: values of {len(rows)} rows of {[len(r) for r in rows]} numbers "
                            f"do not match its indices ({len(i1)}, {len(i2)})")
    return list(i1), list(i2), np.array(rows, dtype=float)

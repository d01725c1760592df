"""Running OpenSTA and Yosys, and the checks made with them on every Liberty file
etwave writes.

etwave specification, section "OpenSTA and Yosys read the output" and the CI
paragraph ("OpenSTA reads every Liberty, SPEF and SDF file written with no error
or warning; Yosys maps a small design with any cell library written").

Both tools exit 0 on many failures, so every verdict here is taken from what the
tool printed or wrote, never from its exit code alone.

OpenSTA:

* ``sta_read_check``: OpenSTA reads the files; ok only when it printed no line
  holding "Warning" or "Error", printed nothing else that is not expected, every
  Liberty file gave a library with at least one cell, and the script reached its
  final marker line.
* helpers for other OpenSTA checks (etwave.stapaths, the multi-flop check): ``run_sta``
  (run a Tcl script, judge nothing), ``tcl_path`` (a path quoted for Tcl),
  ``bad_lines`` (the printed lines holding "warning" or "error"), ``parse_units``
  (``report_units``) and ``parse_path_report`` (one ``report_checks -format full``
  path: the rows of its data arrival section, pins and ports, clock lines and the
  "input external delay" of a path that starts at a port; any other line there,
  or a number out of its column, raises ``ToolError``).

Yosys:

* ``yosys_import_check``: ``read_liberty -lib`` must import exactly one cell, with the
  given name (judged from the printed import count and module list).  A cell holding a
  statetable (a clock gate) is imported the same way, with -lib: without -lib Yosys stops
  on its statetable, and with -lib it does not read the statetable, so the check also
  reads that cell's statetable with etwave.logic (a table it cannot read fails) and says
  in its ``detail`` that Yosys checked the import only.
* ``yosys_map_check``: a shift register of several active-low asynchronous-reset
  flops (``async_reset_chain_v``) maps with one ``dfflibmap`` given every written
  file (one ``-liberty`` each) to cells of those files only: the cell count equals
  the flop count, no internal ``$`` cell is left, and, judged from ``write_json``
  (``chain_wiring``), every flop's clock and clear pins are wired to the clk and
  rst_n ports, its Q pin to one bit of q and its D pin to d or the previous flop's q.
  The role of each pin comes from the cell's ``ff`` group (``flop_pins``: clocked_on,
  an active-low clear, next_state, and the output whose function is the state); a
  mapped cell whose roles are not in that plain form fails the check.
* ``yosys_latch_map_check``: a positive-enable latch and a negative-enable latch with an
  active-low asynchronous reset (``latch_design_v``) map, after ``synth -run :fine;
  techmap``, with one ``dfflibmap`` to cells of the given files only: the cell counts
  equal ``expect``, no internal ``$`` cell is left, and (``latch_wiring``, from
  ``write_json``) each latch's enable, data, clear and Q pins, read from the cell's
  ``latch`` group (``latch_pins``), are wired to the right ports with the enable and
  clear polarities the latch needs.  dfflibmap never maps a statetable cell, so the
  clock gates are checked by import only.

What these checks do not do: OpenSTA ignores ECSM groups (so nothing here checks
them); no delay is judged here (etwave.stapaths compares OpenSTA's arrivals with
ngspice); Yosys reads the Liberty only with ``read_liberty -lib`` and ``dfflibmap``
(cell functions other than the ff and latch groups are not evaluated, nor a statetable),
and the map checks judge the clock, clear, data, Q and preset pins of a flop (a flop
whose next_state is not a plain pin, such as a scan flop, fails the check as not judged)
and the enable, data, clear, Q and preset pins of a latch.

A missing executable raises ``ToolMissingError``; a hang guard that expires is a
failure (``ok=False`` for the verdict functions; ``run_sta`` reports it as
``timed_out`` for its caller to fail on).
"""
from __future__ import annotations

import json
import os
import re
import shutil
import subprocess
import tempfile
from dataclasses import dataclass, field
from pathlib import Path
from typing import Iterable, Sequence

STA_EXE = "sta"
YOSYS_EXE = "yosys"
STA_DONE = "ETWAVE_STA_DONE"
YOSYS_DONE = "ETWAVE_YOSYS_DONE"
DEFAULT_TIMEOUT_S = 300.0  # guard against hangs only; reaching it is a failure

_BAD_LINE = re.compile(r"\b(warning|error)", re.IGNORECASE)
_IDENT = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")


class ToolError(RuntimeError):
    """A tool run that could not be judged or gave a result that cannot be used."""


class ToolMissingError(ToolError):
    """The executable is not on PATH."""


@dataclass
class ToolVerdict:
    ok: bool
    problems: list[str]
    output: str


@dataclass
class YosysVerdict(ToolVerdict):
    imported_cells: list[str] = field(default_factory=list)   # import: as yosys listed them; map: the files' cells
    mapped_cells: dict[str, int] = field(default_factory=dict)   # map: cell type -> count
    connections: dict[str, str] = field(default_factory=dict)    # map: "q[k].<pin>" -> port bit or net
    detail: str = ""    # import: how the cell was read (says so when it holds a statetable)


# --------------------------------------------------------------------------
# running the tools


def _find_exe(name: str) -> str:
    exe = shutil.which(name, path=os.environ.get("PATH", ""))
    if exe is None:
        raise ToolMissingError(
            f"executable {name!r} not found on PATH={os.environ.get('PATH', '')!r}: "
            f"the {name} check cannot run"
        )
    return exe


def tcl_path(p: Path) -> str:
    """``p`` resolved and braced for a Tcl script; ToolError if it cannot be quoted."""
    s = str(Path(p).resolve())
    if any(c in s for c in "{}\\\n\""):
        raise ToolError(f"path {s!r} holds a character that cannot be quoted for Tcl")
    return "{" + s + "}"


@dataclass
class _Run:
    returncode: int | None
    output: str  # stdout then stderr
    timed_out: bool


def _run(cmd: list[str], cwd: Path, timeout_s: float, env: dict | None = None) -> _Run:
    try:
        cp = subprocess.run(
            cmd, cwd=cwd, env=env, stdin=subprocess.DEVNULL,
            stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True,
            errors="replace", timeout=timeout_s,
        )
    except subprocess.TimeoutExpired as e:
        def _s(b):
            if b is None:
                return ""
            return b.decode(errors="replace") if isinstance(b, bytes) else b
        return _Run(None, _s(e.stdout) + _s(e.stderr), True)
    out = cp.stdout
    if cp.stderr:
        out = out + ("" if out.endswith("\n") or not out else "\n") + cp.stderr
    return _Run(cp.returncode, out, False)


def _workdir(workdir: Path | None):
    """A context giving a folder: the one given (kept) or a temporary one."""
    if workdir is not None:
        workdir = Path(workdir)
        workdir.mkdir(parents=True, exist_ok=True)

        class _Keep:
            def __enter__(self):
                return workdir

            def __exit__(self, *a):
                return False

        return _Keep()

    class _Tmp:
        def __enter__(self):
            self._t = tempfile.TemporaryDirectory(prefix="etwave-tool-")
            return Path(self._t.name)

        def __exit__(self, *a):
            self._t.cleanup()
            return False

    return _Tmp()


def run_sta(script: str, cwd: Path, timeout_s: float) -> _Run:
    """Run the Tcl ``script`` with sta (written to cwd/etwave_sta.tcl) and return its exit
    code and printed output (stdout then stderr), or timed_out.  Judges nothing: the
    caller judges what sta printed.  ToolMissingError if sta is not on PATH."""
    exe = _find_exe(STA_EXE)
    tcl = cwd / "etwave_sta.tcl"
    tcl.write_text(script)
    return _run([exe, "-no_init", "-no_splash", "-exit", str(tcl)], cwd, timeout_s)


def _run_yosys(script: str, cwd: Path, timeout_s: float, name: str) -> _Run:
    exe = _find_exe(YOSYS_EXE)
    ys = cwd / f"{name}.ys"
    ys.write_text(script)
    env = dict(os.environ)
    # yosys-abc has hung with TERM unset and a long TMPDIR; abc is not used here,
    # but keep both harmless.
    env["TMPDIR"] = "/tmp" if os.path.isdir("/tmp") else str(cwd)
    env.setdefault("TERM", "dumb")
    return _run([exe, "-Q", "-T", "-s", str(ys)], cwd, timeout_s, env=env)


def bad_lines(output: str) -> list[str]:
    """The lines of a tool's printed output that hold "warning" or "error" (any case)."""
    return [ln.strip() for ln in output.splitlines() if _BAD_LINE.search(ln)]


# --------------------------------------------------------------------------
# OpenSTA: read check


_STA_EXTRA_CMD = {".v": "read_verilog", ".vg": "read_verilog",
                  ".spef": "read_spef", ".sdf": "read_sdf"}


def sta_read_script(lib_paths: Sequence[Path], extra: Sequence[Path] = (),
                    top: str | None = None) -> str:
    """The Tcl that sta_read_check runs (exposed so that it can be shown)."""
    if not lib_paths:
        raise ValueError("sta_read_check needs at least one Liberty file")
    lines = []
    for p in lib_paths:
        lines.append(f"read_liberty {tcl_path(p)}")
    verilog = [p for p in extra if Path(p).suffix.lower() in (".v", ".vg")]
    post = [p for p in extra if Path(p).suffix.lower() in (".spef", ".sdf")]
    other = [p for p in extra if Path(p).suffix.lower() not in _STA_EXTRA_CMD]
    if other:
        raise ValueError(f"sta_read_check: no reader for {[str(p) for p in other]} "
                         "(known: .v .vg .spef .sdf)")
    if post and not verilog:
        raise ValueError("sta_read_check: SPEF/SDF files need a Verilog netlist in extra")
    if verilog and not (top and re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", top)):
        raise ValueError("sta_read_check: a Verilog netlist needs top=<module name>")
    for p in verilog:
        lines.append(f"read_verilog {tcl_path(p)}")
    if verilog:
        lines.append(f"link_design {top}")
    for p in post:
        lines.append(f"{_STA_EXTRA_CMD[Path(p).suffix.lower()]} {tcl_path(p)}")
    lines += [
        "foreach etwave_lib [get_libs -quiet *] {",
        '  puts "ETWAVE_LIB [llength [get_lib_cells -quiet [get_name $etwave_lib]/*]] '
        '[get_property $etwave_lib filename]"',
        "}",
        f'puts "{STA_DONE}"',
    ]
    return "\n".join(lines) + "\n"


def sta_read_check(lib_paths: Iterable[Path], extra: Iterable[Path] = (), *,
                   top: str | None = None, timeout_s: float = DEFAULT_TIMEOUT_S,
                   workdir: Path | None = None) -> ToolVerdict:
    """OpenSTA reads each Liberty file, then the extra files.

    ``extra``: Verilog netlists (.v/.vg) are read first and linked as ``top``;
    then the SPEF (.spef) and SDF (.sdf) files, in the order given.
    """
    lib_paths = [Path(p) for p in lib_paths]
    extra = [Path(p) for p in extra]
    script = sta_read_script(lib_paths, extra, top)
    problems: list[str] = []
    for p in lib_paths + extra:
        if not p.is_file():
            problems.append(f"input file missing: {p}")
    if problems:
        return ToolVerdict(False, problems, "")
    with _workdir(workdir) as wd:
        run = run_sta(script, wd, timeout_s)
    out = run.output
    if run.timed_out:
        problems.append(f"sta did not finish within the {timeout_s:g} s hang guard")
    elif run.returncode != 0:
        problems.append(f"sta exited with code {run.returncode}")
    problems += [f"sta printed: {ln}" for ln in bad_lines(out)]
    libs_seen: dict[str, int] = {}
    done = 0
    for ln in out.splitlines():
        s = ln.strip()
        if not s:
            continue
        if s == STA_DONE:
            done += 1
            continue
        m = re.fullmatch(r"ETWAVE_LIB (\d+) (.+)", s)
        if m:
            libs_seen[str(Path(m.group(2)).resolve())] = int(m.group(1))
            continue
        if not _BAD_LINE.search(s):
            problems.append(f"sta printed an unexpected line: {s}")
    if done != 1:
        problems.append(f"sta did not reach its final marker {STA_DONE} "
                        f"(seen {done} times)")
    else:
        for p in lib_paths:
            n = libs_seen.get(str(p.resolve()))
            if n is None:
                problems.append(f"sta read no library from {p}")
            elif n == 0:
                problems.append(f"the library read from {p} holds no cell")
    return ToolVerdict(not problems, problems, out)


# --------------------------------------------------------------------------
# OpenSTA: reading its printed reports


_NUM = r"-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?"


def parse_units(lines: Sequence[str]) -> dict[str, str]:
    """{quantity: unit} from the lines ``report_units`` printed; an unknown line raises."""
    units = {}
    for ln in lines:
        if not ln.strip():
            continue
        m = re.fullmatch(r"\s*(\w+)\s+(\S+)\s*", ln)
        if not m:
            raise ToolError(f"sta report_units: unparsed line {ln!r}")
        units[m.group(1)] = m.group(2)
    return units


def parse_path_report(lines: Sequence[str]) -> dict:
    """Parse one ``report_checks -format full -fields {slew cap ...}`` path.

    Returns {'startpoint', 'endpoint', 'arrival': [row...], 'data_arrival'}
    where each row is {'cap','slew','delay','time','edge','desc','ref'} (None where
    empty).  Only the data arrival section (from the column header's dash line
    to "data arrival time") is parsed line by line; an unknown line there raises.
    The rows known, each with the columns it must have:

    * a pin or port: slew, delay, time, an edge mark (^ rise, v fall), the name
      (``desc``) and the cell or direction in parentheses (``ref``); cap optional;
    * ``clock <name> (rise|fall edge)`` and ``clock network delay (ideal|propagated)``:
      delay and time; slew optional;
    * ``input external delay`` (a path that starts at an input port): delay, time
      and an edge mark, nothing in the cap or slew column.  Its values are returned,
      not judged: the caller checks them against the input delay it set.
    """
    lines = list(lines)
    starts = [ln for ln in lines if ln.startswith("Startpoint:")]
    ends = [ln for ln in lines if ln.startswith("Endpoint:")]
    if len(starts) != 1 or len(ends) != 1:
        raise ToolError(f"sta report: expected one path, found {len(starts)} Startpoint "
                        f"and {len(ends)} Endpoint lines")
    hdr_i = next((i for i, ln in enumerate(lines)
                  if re.fullmatch(r"\s*Cap\s+Slew\s+Delay\s+Time\s+Description\s*", ln)), None)
    if hdr_i is None:
        raise ToolError("sta report: column header 'Cap Slew Delay Time Description' missing")
    hdr = lines[hdr_i]
    cols = {m.group(0).lower(): m.end() for m in re.finditer(r"Cap|Slew|Delay|Time", hdr)}
    desc_col = cols["time"]  # numbers end at or before here; edge mark and text follow
    if hdr_i + 1 >= len(lines) or not re.fullmatch(r"-{20,}", lines[hdr_i + 1].strip()):
        raise ToolError("sta report: dash line under the column header missing")
    rows = []
    data_arrival = None
    for ln in lines[hdr_i + 2:]:
        if not ln.strip():
            raise ToolError("sta report: blank line before 'data arrival time'")
        head, desc = ln[:desc_col], ln[desc_col:].strip()
        row = {"cap": None, "slew": None, "delay": None, "time": None, "edge": None,
               "desc": None, "ref": None}
        for m in re.finditer(r"\S+", head):
            tok = m.group(0)
            if not re.fullmatch(_NUM, tok):
                raise ToolError(f"sta report: unparsed line {ln!r}")
            col = [c for c, e in cols.items() if e == m.end()]
            if len(col) != 1:
                raise ToolError(f"sta report: number {tok} not under a column in {ln!r}")
            row[col[0]] = float(tok)
        if desc == "data arrival time":
            if row["time"] is None or any(row[k] is not None for k in ("cap", "slew", "delay")):
                raise ToolError(f"sta report: unparsed line {ln!r}")
            data_arrival = row["time"]
            break
        m = re.fullmatch(r"([\^v])\s+(\S+)\s+\((\S+)\)", desc)
        if m:
            row["edge"] = "rise" if m.group(1) == "^" else "fall"
            row["desc"] = m.group(2)
            row["ref"] = m.group(3)
            if row["slew"] is None or row["delay"] is None or row["time"] is None:
                raise ToolError(f"sta report: unparsed line {ln!r}")
        elif re.fullmatch(r"clock \S+ \((rise|fall) edge\)", desc):
            row["desc"] = desc
            if row["time"] is None or row["delay"] is None:
                raise ToolError(f"sta report: unparsed line {ln!r}")
        elif re.fullmatch(r"clock network delay \((ideal|propagated)\)", desc):
            row["desc"] = desc
            if row["time"] is None or row["delay"] is None:
                raise ToolError(f"sta report: unparsed line {ln!r}")
        elif m := re.fullmatch(r"([\^v])\s+input external delay", desc):
            row["edge"] = "rise" if m.group(1) == "^" else "fall"
            row["desc"] = "input external delay"
            if row["time"] is None or row["delay"] is None or \
                    row["cap"] is not None or row["slew"] is not None:
                raise ToolError(f"sta report: unparsed line {ln!r}")
        else:
            raise ToolError(f"sta report: unparsed line {ln!r}")
        rows.append(row)
    if data_arrival is None:
        raise ToolError("sta report: 'data arrival time' line missing")
    return {"startpoint": starts[0][len("Startpoint:"):].strip(),
            "endpoint": ends[0][len("Endpoint:"):].strip(),
            "arrival": rows, "data_arrival": data_arrival}


# --------------------------------------------------------------------------
# Yosys


def _ys_path(p: Path) -> str:
    s = str(Path(p).resolve())
    if any(c in s for c in " \t\n\";"):
        raise ToolError(f"path {s!r} holds a character that cannot be given to yosys")
    return s


def _import_script(lib: str) -> str:
    return f"read_liberty -lib {lib}\nls =*\nlog {YOSYS_DONE}\n"


def _yosys_run_problems(run: _Run, what: str, timeout_s: float) -> list[str]:
    """A yosys run judged by what it printed: hang guard, exit code, Warning/Error
    lines, and its final marker printed exactly once."""
    problems = []
    if run.timed_out:
        problems.append(f"yosys ({what}) did not finish within the {timeout_s:g} s hang guard")
    elif run.returncode != 0:
        problems.append(f"yosys ({what}) exited with code {run.returncode}")
    problems.extend(f"yosys ({what}) printed: {ln}" for ln in bad_lines(run.output))
    if sum(1 for ln in run.output.splitlines() if ln.strip() == YOSYS_DONE) != 1:
        problems.append(f"yosys ({what}) did not reach its final marker {YOSYS_DONE}")
    return problems


def _yosys_imported(output: str, cell: str, problems: list[str]) -> list[str]:
    """The cells that ``read_liberty -lib`` + ``ls =*`` printed; problems unless exactly
    one cell, named ``cell``, was imported."""
    lines = output.splitlines()
    counts = [int(m.group(1)) for ln in lines
              if (m := re.fullmatch(r"Imported (\d+) cell types? from liberty file\.", ln.strip()))]
    imported: list[str] = []
    if len(counts) != 1:
        problems.append(f"yosys read_liberty: expected one 'Imported N cell types' line, "
                        f"found {len(counts)}")
    elif counts[0] != 1:
        problems.append(f"yosys read_liberty imported {counts[0]} cells, not exactly one")
    idx = [i for i, ln in enumerate(lines) if re.fullmatch(r"\d+ modules?:", ln.strip())]
    if len(idx) == 1:
        n = int(lines[idx[0]].split()[0])
        imported = [ln.strip() for ln in lines[idx[0] + 1: idx[0] + 1 + n]]
    elif not counts or counts[0] != 0:
        problems.append("yosys ls: module list missing")
    if counts and counts[0] == 1 and imported != [cell]:
        problems.append(f"yosys imported {imported}, not [{cell!r}]")
    return imported


_STATETABLE_WORDS = re.compile(r"\b(statetable|state_function|internal_node)\b")


def _statetable_detail(lib_path: Path, cell: str, problems: list[str]) -> str | None:
    """For a file whose text names a statetable, a state_function or an internal_node: the
    cell's statetable read by etwave.logic (cell_logic), described for the verdict's detail;
    a problem when it cannot be read (a garbled table, a missing group, a node no pin
    declares).  None for a file that names none of the three."""
    try:
        text = lib_path.read_text(errors="replace")
    except OSError as e:
        problems.append(f"cannot read {lib_path}: {e}")
        return None
    if not _STATETABLE_WORDS.search(text):
        return None
    from .liberty import parse
    from .logic import cell_logic
    try:
        cl = cell_logic(parse(text, str(lib_path)), cell)
    except ValueError as e:     # LogicError and LibertyParseError are ValueErrors
        problems.append(f"cell {cell}: its statetable cannot be read: {e}")
        return "the file names a statetable; etwave.logic could not read the cell's statetable"
    st = cl.statetable
    if st is None:
        problems.append(f"cell {cell}: the file names a statetable, state_function or internal_node "
                        "but the cell has no statetable group")
        return "a cell with statetable attributes and no statetable group"
    return (f"the cell holds a statetable (inputs {' '.join(st.inputs)}; internal node(s) "
            f"{' '.join(st.nodes)}; {len(st.rows)} rows), read by etwave.logic; Yosys imports such a "
            "cell only with -lib, as a black box (read_liberty without -lib stops on its statetable), "
            "so Yosys checked its import and name, not its logic")


def yosys_import_check(lib_path: Path, cell: str, *, timeout_s: float = DEFAULT_TIMEOUT_S,
                       workdir: Path | None = None) -> YosysVerdict:
    """``read_liberty -lib`` imports exactly one cell, named ``cell`` (judged from the
    printed 'Imported N cell types' line and the module list, never the exit code).

    A cell holding a statetable (a clock gate) is read the same way, with -lib: Yosys
    without -lib stops on a statetable ("Missing function on output"), and with -lib it
    does not read the statetable at all, so a garbled table would pass Yosys.  For a file
    whose text names a statetable, a state_function or an internal_node, the cell's
    statetable is therefore also read with etwave.logic.cell_logic, and a table it cannot
    read (wrong symbol or width, missing group, undeclared node) fails the check.
    ``detail`` says how the cell was read, and for a statetable cell says that Yosys
    checked only its import."""
    lib_path = Path(lib_path)
    if not _IDENT.fullmatch(cell):
        raise ValueError(f"{cell!r} is not a plain cell name")
    if not lib_path.is_file():
        return YosysVerdict(False, [f"Liberty file missing: {lib_path}"], "")
    with _workdir(workdir) as wd:
        run = _run_yosys(_import_script(_ys_path(lib_path)), wd, timeout_s, "etwave_read")
    problems = _yosys_run_problems(run, "read_liberty", timeout_s)
    imported = _yosys_imported(run.output, cell, problems)
    detail = f"read_liberty -lib imported {imported}"
    st = _statetable_detail(lib_path, cell, problems)
    if st is not None:
        detail += f"; {st}"
    return YosysVerdict(not problems, problems, run.output, imported, detail=detail)


def async_reset_chain_v(flops: int) -> str:
    """A shift register of ``flops`` flops, each with an active-low asynchronous reset
    (rst_n) to 0, on clock clk, from input d; output q[flops-1:0]."""
    if isinstance(flops, bool) or not isinstance(flops, int) or flops < 1:
        raise ValueError(f"flops={flops!r} must be an integer >= 1")
    lines = ["module etwave_top (clk, rst_n, d, q);",
             "  input clk;", "  input rst_n;", "  input d;", f"  output [{flops - 1}:0] q;"]
    for k in range(flops):
        src = "d" if k == 0 else f"r{k - 1}"
        lines += [f"  reg r{k};",
                  f"  always @(posedge clk or negedge rst_n)",
                  f"    if (!rst_n) r{k} <= 1'b0;",
                  f"    else r{k} <= {src};",
                  f"  assign q[{k}] = r{k};"]
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


@dataclass(frozen=True)
class FlopPins:
    """The pins of a flop cell by their role in async_reset_chain_v, read from the cell's
    ``ff`` group and pin functions (flop_pins)."""
    clock: str      # clocked_on, a plain pin: rising edge
    clear: str      # clear, an active-low pin (!P or P')
    data: str       # next_state, a plain pin
    q: str          # the output pin whose function is the ff's first state variable
    preset: str | None = None   # preset, a plain pin if the ff has one
    preset_off: str = "1"       # the constant that holds it inactive: "1" for !P or P', else "0"


_PIN_NAME = r"[A-Za-z_][A-Za-z0-9_]*"


def flop_pins(cell) -> FlopPins:
    """The FlopPins of a Liberty cell group (etwave.liberty.Group); ToolError naming the
    cell when a role is not given in the plain form the chain needs: one ``ff`` group on
    the cell, clocked_on and next_state a plain pin name, clear an active-low pin, a
    preset (if any) a pin of either polarity, one output pin with the ff's first
    variable as its function, and no pin in two roles."""
    where = f"cell {cell.name}"
    ffs = cell.find("ff")
    if len(ffs) != 1:
        raise ToolError(f"{where}: {len(ffs)} ff groups, expected one")
    ff = ffs[0]
    if not ff.args:
        raise ToolError(f"{where}: ff group without its state variables")
    state = ff.args[0].text

    def text(name: str) -> str:
        v = ff.get(name)
        if v is None:
            raise ToolError(f"{where}: ff ({state}) has no {name}")
        return v.text.strip()

    clock, data, clear = text("clocked_on"), text("next_state"), text("clear")
    if not re.fullmatch(_PIN_NAME, clock):
        raise ToolError(f"{where}: clocked_on {clock!r} is not a plain pin (rising edge)")
    if not re.fullmatch(_PIN_NAME, data):
        raise ToolError(f"{where}: next_state {data!r} is not a plain pin")
    low = rf"!\s*({_PIN_NAME})|({_PIN_NAME})\s*'"
    m = re.fullmatch(low, clear)
    if not m:
        raise ToolError(f"{where}: clear {clear!r} is not an active-low pin (!P or P')")
    preset, preset_off = None, "1"
    if ff.get("preset") is not None:
        p = text("preset")
        if (mp := re.fullmatch(low, p)):
            preset = mp.group(1) or mp.group(2)
        elif re.fullmatch(_PIN_NAME, p):
            preset, preset_off = p, "0"
        else:
            raise ToolError(f"{where}: preset {p!r} is not a plain pin (P, !P or P')")
    qs = [p.name for p in cell.find("pin")
          if (f := p.get("function")) is not None and f.text.strip() == state]
    if len(qs) != 1:
        raise ToolError(f"{where}: {len(qs)} pins with function {state!r}, expected one")
    used = [clock, m.group(1) or m.group(2), data, qs[0]] + ([preset] if preset else [])
    if len(set(used)) != len(used):
        raise ToolError(f"{where}: one pin in two roles (clocked_on, clear, next_state, "
                        f"output{', preset' if preset else ''}: {used})")
    return FlopPins(clock=clock, clear=m.group(1) or m.group(2), data=data, q=qs[0],
                    preset=preset, preset_off=preset_off)


def _liberty_roles(paths: Sequence[Path], problems: list[str], reader, what: str) -> dict:
    """Every cell of the files: reader(cell group) (its FlopPins or LatchPins), or why they
    are not known (a text); ``what`` names them in that text ('flop', 'latch')."""
    from .liberty import parse_file
    cells: dict = {}
    for p in paths:
        try:
            lib = parse_file(p)
        except (OSError, ValueError) as e:
            problems.append(f"cannot list the cells of {p}: {e}")
            continue
        for c in lib.cells():
            try:
                pins = reader(c)
            except ToolError as e:
                pins = f"{p}: {e}"
            if c.name in cells and cells[c.name] != pins:
                pins = f"cell {c.name} is given twice with different {what} pins"
            cells[c.name] = pins
    return cells


def _liberty_flops(paths: Sequence[Path], problems: list[str]) -> dict[str, FlopPins | str]:
    """Every cell of the files: its FlopPins, or why they are not known (a text)."""
    return _liberty_roles(paths, problems, flop_pins, "flop")


def _instances(module: dict, names: dict[str, str], reach: dict[str, int], cells: dict, problems: list[str]):
    """(instance name, words naming it, {pin: port, constant or net}, its cell's pin roles)
    of every instance of a write_json module whose cell's roles are known (``cells``: type
    -> roles, or why they are unknown, a text; an unknown one is a problem).  ``names``
    maps a net bit to its port name; ``reach`` counts the cell pins each of its ports
    reaches."""
    def named(bits) -> str:
        bits = [str(b) for b in bits]
        if len(bits) != 1:
            return f"{len(bits)} bits {bits}"
        if bits[0] in ("0", "1", "x", "z"):
            return f"constant {bits[0]}"
        return names.get(bits[0], f"net {bits[0]}")

    for inst_name, inst in module["cells"].items():
        conn = {pin: named(bits) for pin, bits in inst["connections"].items()}
        for v in conn.values():
            if v in reach:
                reach[v] += 1
        typ = inst["type"]
        pins = cells.get(typ, f"{typ} is not a cell of the given libraries")
        where = f"yosys: instance {inst_name} ({typ})"
        if isinstance(pins, str):
            problems.append(f"{where}: its pins' roles are unknown: {pins}")
            continue
        yield inst_name, where, conn, pins


def chain_wiring(module: dict, cells: dict[str, FlopPins | str], flops: int) -> tuple[list[str], dict[str, str]]:
    """Judge the wiring of the mapped async_reset_chain_v module (one module of yosys
    ``write_json``) against the flop pins of its cells' types (``cells``: type ->
    FlopPins, or why they are unknown).

    Every instance must be a flop whose pins are known; its clock pin wired to port clk,
    its clear pin to rst_n, its Q pin to one bit q[k] of port q, one instance per bit;
    its D pin to d for k = 0 and to q[k-1] otherwise; a preset pin to the constant that
    holds it inactive.  Ports clk and rst_n reach exactly ``flops`` cell pins, d exactly
    one.  Returns the problems and the wiring found,
    ``{"q[k].<pin>": <port bit or net>}`` for the role pins of the instance driving q[k].
    KeyError/TypeError/ValueError on a module that is not write_json's shape."""
    ports = {name: [str(b) for b in p["bits"]] for name, p in module["ports"].items()}
    problems: list[str] = []
    want = {"clk": 1, "rst_n": 1, "d": 1, "q": flops}
    for name, n in want.items():
        if len(ports.get(name, [])) != n:
            problems.append(f"yosys: port {name} has {len(ports.get(name, []))} bits, not {n}")
    if problems:
        return problems, {}
    names = {ports["clk"][0]: "clk", ports["rst_n"][0]: "rst_n", ports["d"][0]: "d"}
    names.update({b: f"q[{k}]" for k, b in enumerate(ports["q"])})
    reach = {"clk": 0, "rst_n": 0, "d": 0}
    wiring: dict[str, str] = {}
    at: dict[int, str] = {}
    for inst_name, where, conn, pins in _instances(module, names, reach, cells, problems):
        roles = {pins.clock: "clock", pins.clear: "clear", pins.data: "data", pins.q: "output"}
        if pins.preset is not None:
            roles[pins.preset] = "preset"
        missing = [p for p in roles if p not in conn]
        if missing:
            problems.append(f"{where}: pins {missing} not connected")
            continue
        m = re.fullmatch(r"q\[(\d+)\]", conn[pins.q])
        if not m:
            problems.append(f"{where}: its {pins.q} pin (the ff's state) drives {conn[pins.q]}, "
                            "not a bit of port q")
            continue
        k = int(m.group(1))
        if k in at:
            problems.append(f"{where}: q[{k}] is driven by {at[k]} too")
            continue
        at[k] = inst_name
        expect = {pins.clock: "clk", pins.clear: "rst_n", pins.data: "d" if k == 0 else f"q[{k - 1}]",
                  pins.q: f"q[{k}]"}
        if pins.preset is not None:
            expect[pins.preset] = f"constant {pins.preset_off}"
        for pin, port in expect.items():
            wiring[f"q[{k}].{pin}"] = conn[pin]
            if conn[pin] != port:
                problems.append(f"{where}: {roles[pin]} pin {pin} is wired to {conn[pin]}, not {port}")
    lost = [f"q[{k}]" for k in range(flops) if k not in at]
    if lost:
        problems.append(f"yosys: no flop drives {lost}")
    for port, n in reach.items():
        if n != (1 if port == "d" else flops):
            problems.append(f"yosys: port {port} reaches {n} cell pins, not "
                            f"{1 if port == 'd' else flops}")
    return problems, dict(sorted(wiring.items()))


def _run_dfflibmap(libs: Sequence[Path], design: str, vfile: str, read: str, top: str, prep: list[str],
                   stem: str, timeout_s: float, workdir: Path | None):
    """Run yosys on ``design`` (written to ``vfile``, read with ``read``): hierarchy, the
    ``prep`` commands, one ``dfflibmap`` with every file of ``libs``, then ``stat -json``
    and ``write_json`` into <stem>_stat.json and <stem>_net.json.  Returns (the run, the
    stat text, the netlist text), a text None when yosys wrote no such file."""
    with _workdir(workdir) as wd:
        (wd / vfile).write_text(design)
        stat_json = wd / f"{stem}_stat.json"
        net_json = wd / f"{stem}_net.json"
        for f in (stat_json, net_json):
            if f.exists():
                f.unlink()
        script = "\n".join([
            f"{read} {_ys_path(wd / vfile)}",
            f"hierarchy -check -top {top}",
            *prep,
            "dfflibmap " + " ".join(f"-liberty {_ys_path(p)}" for p in libs),
            "opt_clean",
            f"tee -q -o {_ys_path(stat_json)} stat -json",
            f"write_json {_ys_path(net_json)}",
            f"log {YOSYS_DONE}",
        ]) + "\n"
        run = _run_yosys(script, wd, timeout_s, stem)
        stat_txt = stat_json.read_text() if stat_json.is_file() else None
        net_txt = net_json.read_text() if net_json.is_file() else None
    return run, stat_txt, net_txt


def _judge_mapped(stat_txt: str | None, top: str, n: int, what: str, ours, expect, problems: list[str]) -> dict[str, int]:
    """The cell counts of ``top`` from yosys's ``stat -json`` text; problems: no file, an
    unreadable one, other than ``n`` cells (``what``: the design's cells in words), an
    internal ``$`` cell left, a cell not among ``ours``, counts other than ``expect`` (if
    given)."""
    mapped: dict[str, int] = {}
    if stat_txt is None:
        problems.append("yosys stat -json wrote no file")
        return mapped
    try:
        mod = json.loads(stat_txt)["modules"]["\\" + top]
        mapped = {str(k): int(v) for k, v in mod["num_cells_by_type"].items()}
        ncells = int(mod["num_cells"])
    except (ValueError, KeyError, TypeError) as e:
        problems.append(f"yosys stat -json unreadable: {e!r}")
        return mapped
    if ncells != n or sum(mapped.values()) != n:
        problems.append(f"yosys dfflibmap gave {ncells} cells {mapped}, not the design's {what}")
    left = sorted(k for k in mapped if k.startswith("$"))
    if left:
        problems.append(f"yosys left internal (unmapped) cells: {left}")
    foreign = sorted(k for k in mapped if not k.startswith("$") and k not in ours)
    if foreign:
        problems.append(f"yosys mapped to cells {foreign} that are not in the given libraries")
    if expect is not None and mapped != dict(expect):
        problems.append(f"yosys dfflibmap gave {mapped}, expected {dict(expect)}")
    return mapped


def _judge_wiring(net_txt: str | None, judge, problems: list[str]) -> dict[str, str]:
    """judge(the write_json document) -> (problems, wiring); no file or an unreadable one
    is a problem."""
    if net_txt is None:
        problems.append("yosys write_json wrote no file")
        return {}
    try:
        found, wiring = judge(json.loads(net_txt))
    except (ValueError, KeyError, TypeError, AttributeError) as e:
        problems.append(f"yosys write_json unreadable: {e!r}")
        return {}
    problems += found
    return wiring


def yosys_map_check(libs: Sequence[Path], *, flops: int = 3, expect: dict[str, int] | None = None,
                    timeout_s: float = DEFAULT_TIMEOUT_S,
                    workdir: Path | None = None) -> YosysVerdict:
    """A shift register of ``flops`` flops with an active-low asynchronous reset
    (async_reset_chain_v) maps with ``dfflibmap``, given every file of ``libs`` with its
    own ``-liberty``, to cells of those files only, wired as the design says.

    Judged from what yosys printed and wrote (``stat -json``, ``write_json``): the run
    reached its marker with no Warning/Error line; the module holds exactly ``flops``
    cells, every one a cell of ``libs`` (no internal ``$`` cell, no inverter left); every
    instance's clock, clear, data and Q pins (from its cell's ff group, flop_pins) are
    wired to clk, rst_n, d or the previous flop's q, and one bit of q (chain_wiring); and,
    if ``expect`` is given, the cell counts by type equal it.  ``mapped_cells`` holds the
    counts, ``connections`` the wiring found, ``imported_cells`` the cells of ``libs``.
    """
    libs = [Path(p) for p in libs]
    problems: list[str] = []
    if not libs:
        raise ValueError("yosys_map_check needs at least one Liberty file")
    missing = [str(p) for p in libs if not p.is_file()]
    if missing:
        return YosysVerdict(False, [f"Liberty file missing: {m}" for m in missing], "")
    design = async_reset_chain_v(flops)
    ours = _liberty_flops(libs, problems)
    run, stat_txt, net_txt = _run_dfflibmap(libs, design, "etwave_chain.v", "read_verilog", "etwave_top",
                                            ["proc", "opt", "techmap", "opt"], "etwave_map", timeout_s, workdir)
    problems += _yosys_run_problems(run, "dfflibmap", timeout_s)
    mapped = _judge_mapped(stat_txt, "etwave_top", flops, f"{flops} flops", ours, expect, problems)
    wiring = _judge_wiring(net_txt, lambda m: chain_wiring(m["modules"]["etwave_top"], ours, flops), problems)
    output = "=== design ===\n" + design + "=== yosys dfflibmap ===\n" + run.output
    return YosysVerdict(not problems, problems, output, sorted(ours), mapped, wiring)


# --------------------------------------------------------------------------
# Yosys: the latch map check


LATCH_TOP = "etwave_latches"


LATCHES = ("q0", "q1")


def _latch_ports(latches: Sequence[str]) -> list[str]:
    ins = {"q0": ["g", "d0"], "q1": ["gn", "rst_n", "d1"]}
    return [p for q in latches for p in ins[q]]


def latch_design_v(latches: Sequence[str] = LATCHES) -> str:
    """A design of the latches named (both by default), written as SystemVerilog
    always_latch processes:

    * ``q0``: transparent while ``g`` is 1, data ``d0`` (a positive-enable latch);
    * ``q1``: cleared to 0 while ``rst_n`` is 0, else transparent while ``gn`` is 0,
      data ``d1`` (a negative-enable latch with an active-low asynchronous reset).
    """
    latches = _check_latches(latches)
    body = {"q0": ["  always_latch", "    if (g) q0 = d0;"],
            "q1": ["  always_latch", "    if (!rst_n) q1 = 1'b0;", "    else if (!gn) q1 = d1;"]}
    ins = _latch_ports(latches)
    return "\n".join([f"module {LATCH_TOP} ({', '.join(ins + list(latches))});",
                      *(f"  input {p};" for p in ins), *(f"  output reg {q};" for q in latches),
                      *(line for q in latches for line in body[q]), "endmodule"]) + "\n"


def _check_latches(latches: Sequence[str]) -> tuple[str, ...]:
    t = tuple(latches)
    if not t or len(set(t)) != len(t) or any(q not in LATCHES for q in t) or list(t) != sorted(t):
        raise ValueError(f"latches={latches!r}: a non-empty, sorted choice of {LATCHES}")
    return t


# What each latch of latch_design_v needs of the cell that implements it: the enable's
# active level and the port it is wired to, the data port, and for q1 an active-low clear
# on rst_n.
_LATCH_ROLES = {
    "q0": {"enable_on": 1, "enable": "g", "data": "d0", "clear": None},
    "q1": {"enable_on": 0, "enable": "gn", "data": "d1", "clear": "rst_n"},
}
# Yosys warns of every latch it infers, even from always_latch; these two lines (one per
# latch of the design) are expected, any other warning fails the check.
_LATCH_INFERRED = re.compile(
    rf"Warning: Latch inferred for signal `\\{LATCH_TOP}\.\\(q0|q1)' from process .*")


@dataclass(frozen=True)
class LatchPins:
    """The pins of a latch cell by role, read from the cell's ``latch`` group and pin
    functions (latch_pins).  ``*_on`` is the level at which the input is active: 1 for a
    plain pin P, 0 for !P or P'."""
    enable: str
    enable_on: int
    data: str                  # data_in, a plain pin
    q: str                     # the output pin whose function is the latch's first state variable
    clear: str | None = None
    clear_on: int = 0
    preset: str | None = None
    preset_on: int = 0


def _pin_level(text: str) -> tuple[str, int] | None:
    """(pin, active level) of 'P' (1), '!P' or "P'" (0); None for anything else."""
    if re.fullmatch(_PIN_NAME, text):
        return text, 1
    m = re.fullmatch(rf"!\s*({_PIN_NAME})|({_PIN_NAME})\s*'", text)
    if m:
        return m.group(1) or m.group(2), 0
    return None


def latch_pins(cell) -> LatchPins:
    """The LatchPins of a Liberty cell group (etwave.liberty.Group); ToolError naming the
    cell when a role is not in the plain form dfflibmap maps: one ``latch`` group on the
    cell, enable a pin of either polarity (P, !P or P'), data_in a plain pin, clear and
    preset (if any) a pin of either polarity, one output pin with the latch's first state
    variable as its function, and no pin in two roles."""
    where = f"cell {cell.name}"
    groups = cell.find("latch")
    if len(groups) != 1:
        raise ToolError(f"{where}: {len(groups)} latch groups, expected one")
    g = groups[0]
    if not g.args:
        raise ToolError(f"{where}: latch group without its state variables")
    state = g.args[0].text

    def text(name: str) -> str | None:
        v = g.get(name)
        return None if v is None else v.text.strip()

    enable, data = text("enable"), text("data_in")
    if enable is None or data is None:
        raise ToolError(f"{where}: latch ({state}) has no {'enable' if enable is None else 'data_in'}")
    en = _pin_level(enable)
    if en is None:
        raise ToolError(f"{where}: enable {enable!r} is not a pin (P, !P or P')")
    if not re.fullmatch(_PIN_NAME, data):
        raise ToolError(f"{where}: data_in {data!r} is not a plain pin")
    roles: dict[str, tuple[str, int] | None] = {}
    for name in ("clear", "preset"):
        v = text(name)
        if v is None:
            roles[name] = None
            continue
        lv = _pin_level(v)
        if lv is None:
            raise ToolError(f"{where}: {name} {v!r} is not a pin (P, !P or P')")
        roles[name] = lv
    qs = [p.name for p in cell.find("pin")
          if (f := p.get("function")) is not None and f.text.strip() == state]
    if len(qs) != 1:
        raise ToolError(f"{where}: {len(qs)} pins with function {state!r}, expected one")
    used = [en[0], data, qs[0]] + [lv[0] for lv in roles.values() if lv]
    if len(set(used)) != len(used):
        raise ToolError(f"{where}: one pin in two roles (enable, data_in, output, clear/preset: {used})")
    clear, preset = roles["clear"], roles["preset"]
    return LatchPins(enable=en[0], enable_on=en[1], data=data, q=qs[0],
                     clear=clear[0] if clear else None, clear_on=clear[1] if clear else 0,
                     preset=preset[0] if preset else None, preset_on=preset[1] if preset else 0)


def _liberty_latches(paths: Sequence[Path], problems: list[str]) -> dict[str, LatchPins | str]:
    """Every cell of the files: its LatchPins, or why they are not known (a text)."""
    return _liberty_roles(paths, problems, latch_pins, "latch")


def latch_wiring(module: dict, cells: dict[str, LatchPins | str],
                 latches: Sequence[str] = LATCHES) -> tuple[list[str], dict[str, str]]:
    """Judge the wiring of the mapped latch_design_v module (one module of yosys
    ``write_json``) against the latch pins of its cells' types (``cells``: type ->
    LatchPins, or why they are unknown).

    Every instance must be a latch whose pins are known and whose output pin drives q0 or
    q1, one instance each.  The one driving q0 needs an active-high enable wired to g and
    its data pin to d0; the one driving q1 an active-low enable wired to gn, an active-low
    clear wired to rst_n and its data pin to d1; any other clear or preset pin is wired to
    the constant that holds it inactive.  Ports g, gn, rst_n, d0 and d1 reach exactly one
    cell pin each.  Returns the problems and the wiring found, ``{"q0.<pin>": <port or
    net>}``.  KeyError/TypeError/ValueError on a module that is not write_json's shape."""
    latches = _check_latches(latches)
    ports = {name: [str(b) for b in p["bits"]] for name, p in module["ports"].items()}
    problems: list[str] = []
    want = tuple(_latch_ports(latches)) + latches
    for name in want:
        if len(ports.get(name, [])) != 1:
            problems.append(f"yosys: port {name} has {len(ports.get(name, []))} bits, not 1")
    extra = sorted(set(ports) - set(want))
    if extra:
        problems.append(f"yosys: ports {extra} are not the design's")
    if problems:
        return problems, {}
    names = {ports[n][0]: n for n in want}
    reach = {n: 0 for n in _latch_ports(latches)}
    wiring: dict[str, str] = {}
    at: dict[str, str] = {}
    for inst_name, where, conn, pins in _instances(module, names, reach, cells, problems):
        roles = {pins.enable: "enable", pins.data: "data", pins.q: "output"}
        if pins.clear is not None:
            roles[pins.clear] = "clear"
        if pins.preset is not None:
            roles[pins.preset] = "preset"
        missing = [p for p in roles if p not in conn]
        if missing:
            problems.append(f"{where}: pins {missing} not connected")
            continue
        q = conn[pins.q]
        if q not in latches:
            problems.append(f"{where}: its {pins.q} pin (the latch's state) drives {q}, not "
                            f"{' or '.join(latches)}")
            continue
        if q in at:
            problems.append(f"{where}: {q} is driven by {at[q]} too")
            continue
        at[q] = inst_name
        need = _LATCH_ROLES[q]
        level = {1: "active-high", 0: "active-low"}
        if pins.enable_on != need["enable_on"]:
            problems.append(f"{where}: the latch driving {q} needs an {level[need['enable_on']]} "
                            f"enable; the cell's enable {pins.enable} is {level[pins.enable_on]}")
        expect = {pins.enable: need["enable"], pins.data: need["data"], pins.q: q}
        if need["clear"] is not None:
            if pins.clear is None:
                problems.append(f"{where}: the latch driving {q} needs a clear; the cell has none")
            elif pins.clear_on != 0:
                problems.append(f"{where}: the latch driving {q} needs an active-low clear; the "
                                f"cell's clear {pins.clear} is active-high")
            if pins.clear is not None:
                expect[pins.clear] = need["clear"]
        elif pins.clear is not None:
            expect[pins.clear] = f"constant {1 - pins.clear_on}"
        if pins.preset is not None:
            expect[pins.preset] = f"constant {1 - pins.preset_on}"
        for pin, port in expect.items():
            wiring[f"{q}.{pin}"] = conn[pin]
            if conn[pin] != port:
                problems.append(f"{where}: {roles[pin]} pin {pin} is wired to {conn[pin]}, not {port}")
    lost = [q for q in latches if q not in at]
    if lost:
        problems.append(f"yosys: no latch drives {lost}")
    for port, n in reach.items():
        if n != 1:
            problems.append(f"yosys: port {port} reaches {n} cell pins, not 1")
    return problems, dict(sorted(wiring.items()))


def yosys_latch_map_check(libs: Sequence[Path], *, expect: dict[str, int],
                          latches: Sequence[str] = LATCHES, workdir: Path | None = None,
                          timeout_s: float = DEFAULT_TIMEOUT_S) -> YosysVerdict:
    """The latches of latch_design_v(latches) (q0 a positive-enable latch, q1 a
    negative-enable latch with an active-low asynchronous reset to 0; both by default) map, after ``synth -run :fine`` and
    ``techmap``, with one ``dfflibmap`` given every file of ``libs`` with its own
    ``-liberty``, to cells of those files only, wired as the design says.

    Judged from what yosys printed and wrote (``stat -json``, ``write_json``): the run
    reached its marker; it printed no Warning/Error line other than its two "Latch
    inferred" lines for q0 and q1, and both of those; the module holds exactly two cells,
    both cells of ``libs`` (no internal ``$`` cell, no inverter left); the cell counts by
    type equal ``expect``; and each latch's enable, data, clear and Q pins (from its
    cell's latch group, latch_pins) are wired to the design's ports (latch_wiring).
    ``mapped_cells`` holds the counts, ``connections`` the wiring found,
    ``imported_cells`` the cells of ``libs``.
    """
    libs = [Path(p) for p in libs]
    if not libs:
        raise ValueError("yosys_latch_map_check needs at least one Liberty file")
    if not isinstance(expect, dict) or not expect or any(
            not isinstance(k, str) or isinstance(v, bool) or not isinstance(v, int) or v < 1
            for k, v in expect.items()):
        raise ValueError(f"expect={expect!r} must map cell names to counts >= 1")
    missing = [str(p) for p in libs if not p.is_file()]
    if missing:
        return YosysVerdict(False, [f"Liberty file missing: {m}" for m in missing], "")
    problems: list[str] = []
    latches = _check_latches(latches)
    design = latch_design_v(latches)
    ours = _liberty_latches(libs, problems)
    run, stat_txt, net_txt = _run_dfflibmap(libs, design, "etwave_latches.v", "read_verilog -sv", LATCH_TOP,
                                            ["synth -run :fine", "techmap"], "etwave_latch", timeout_s, workdir)
    inferred: list[str] = []
    for prob in _yosys_run_problems(run, "dfflibmap", timeout_s):
        m = _LATCH_INFERRED.fullmatch(prob.split(" printed: ", 1)[-1])
        if prob.startswith("yosys (dfflibmap) printed: ") and m:
            inferred.append(m.group(1))
        else:
            problems.append(prob)
    if not run.timed_out and sorted(inferred) != list(latches):
        problems.append(f"yosys reported inferring latches for {sorted(inferred)}, not once each "
                        f"for {' and '.join(latches)}")
    n = len(latches)
    mapped = _judge_mapped(stat_txt, LATCH_TOP, n, f"{n} latch{'es' if n > 1 else ''}", ours, expect, problems)
    wiring = _judge_wiring(net_txt, lambda m: latch_wiring(m["modules"][LATCH_TOP], ours, latches), problems)
    output = "=== design ===\n" + design + "=== yosys dfflibmap ===\n" + run.output
    return YosysVerdict(not problems, problems, output, sorted(ours), mapped, wiring)

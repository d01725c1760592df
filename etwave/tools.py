"""OpenSTA and Yosys checks run on every Liberty file etwave writes.

etwave specification, section "OpenSTA and Yosys read the output" and the CI
paragraph ("OpenSTA reads every Liberty, SPEF and SDF file written with no error
or warning; Yosys maps a small design with any cell library written").

Both tools exit 0 on many failures, so every verdict here is taken from what the
tool printed or wrote, never from its exit code alone:

* ``sta_read_check``: OpenSTA reads the files; ok only when it printed no line
  holding "Warning" or "Error", printed nothing else that is not expected, every
  Liberty file gave a library with at least one cell, and the script reached its
  final marker line.
* ``sta_clk_to_q``: a one-flop netlist; the CLK->Q delay and Q slew read from
  ``report_checks`` for Q rising and Q falling.  Any line of the data arrival
  section that is not understood, a missing section, or a Warning/Error line
  raises ``ToolError``.
* ``yosys_check``: ``read_liberty -lib`` must import exactly one cell with the
  given name, and a flop with an active-low asynchronous reset must map with
  ``dfflibmap`` to exactly one instance of that cell and nothing else.

What these checks do not do: OpenSTA ignores ECSM groups (so nothing here checks
them), and the Yosys check reads the Liberty with ``-lib`` only (cell functions
other than the ff group used by dfflibmap are not evaluated).

A missing executable raises ``ToolMissingError``; a hang guard that expires is a
failure (``ok=False`` for the verdict functions, ``ToolError`` for
``sta_clk_to_q``).
"""
from __future__ import annotations

import json
import math
import numbers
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
    imported_cells: list[str] = field(default_factory=list)
    mapped_cells: dict[str, int] = field(default_factory=dict)
    connections: dict[str, str] = field(default_factory=dict)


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


def _tcl_path(p: Path) -> str:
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


def _run_sta(script: str, cwd: Path, timeout_s: float) -> _Run:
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


def _bad_lines(output: str) -> list[str]:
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
        lines.append(f"read_liberty {_tcl_path(p)}")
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
        lines.append(f"read_verilog {_tcl_path(p)}")
    if verilog:
        lines.append(f"link_design {top}")
    for p in post:
        lines.append(f"{_STA_EXTRA_CMD[Path(p).suffix.lower()]} {_tcl_path(p)}")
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
        run = _run_sta(script, wd, timeout_s)
    out = run.output
    if run.timed_out:
        problems.append(f"sta did not finish within the {timeout_s:g} s hang guard")
    elif run.returncode != 0:
        problems.append(f"sta exited with code {run.returncode}")
    problems += [f"sta printed: {ln}" for ln in _bad_lines(out)]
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
# OpenSTA: CLK->Q of one flop


_IDENT = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")


def _flop_netlist(cell: str, clk_pin: str, d_pin: str, reset_pin: str, q_pin: str,
                  open_pins: Sequence[str]) -> str:
    for name in (cell, clk_pin, d_pin, reset_pin, q_pin, *open_pins):
        if not _IDENT.fullmatch(name):
            raise ValueError(f"{name!r} is not a plain Verilog identifier")
    conns = [f".{clk_pin}(clk)", f".{d_pin}(d)", f".{reset_pin}(rst_n)", f".{q_pin}(q)"]
    conns += [f".{p}()" for p in open_pins]
    return (
        "module etwave_top (clk, d, rst_n, q);\n"
        "  input clk;\n  input d;\n  input rst_n;\n  output q;\n"
        f"  {cell} ff ({', '.join(conns)});\n"
        "endmodule\n"
    )


def sta_clk_to_q_script(lib_path: Path, netlist: Path, clk_slew_ns: float,
                        load_pf: float, clk_pin: str = "CLK") -> str:
    for name, v in (("clk_slew_ns", clk_slew_ns), ("load_pf", load_pf)):
        if isinstance(v, bool) or not (isinstance(v, numbers.Real) and math.isfinite(float(v)) and float(v) >= 0):
            raise ValueError(f"{name}={v!r} must be a finite number >= 0")
    clk_slew_ns, load_pf = float(clk_slew_ns), float(load_pf)
    # With an ideal clock, set_clock_transition sets the slew at the flop's
    # clock pin; set_input_transition on the clock port does not (measured on
    # sta 3.1.0: the CLK pin slew stays 0 with set_input_transition alone).
    return f"""read_liberty {_tcl_path(lib_path)}
read_verilog {_tcl_path(netlist)}
link_design etwave_top
set_cmd_units -time ns -capacitance pF
puts "ETWAVE_UNITS_BEGIN"
report_units
puts "ETWAVE_UNITS_END"
create_clock -name clk -period 100 [get_ports clk]
set_clock_transition {clk_slew_ns!r} [get_clocks clk]
set_input_delay 0 -clock clk [get_ports {{d rst_n}}]
set_input_transition 0.05 [get_ports {{d rst_n}}]
set_output_delay 0 -clock clk [get_ports q]
set_load {load_pf!r} [get_ports q]
puts "ETWAVE_REPORT_BEGIN rise"
report_checks -path_delay max -from [get_pins ff/{clk_pin}] -rise_to [get_ports q] -format full -fields {{slew cap}} -digits 6
puts "ETWAVE_REPORT_END rise"
puts "ETWAVE_REPORT_BEGIN fall"
report_checks -path_delay max -from [get_pins ff/{clk_pin}] -fall_to [get_ports q] -format full -fields {{slew cap}} -digits 6
puts "ETWAVE_REPORT_END fall"
puts "{STA_DONE}"
"""


_NUM = r"-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?"


def _section(output: str, begin: str, end: str) -> list[str]:
    lines = output.splitlines()
    try:
        i = lines.index(begin)
        j = lines.index(end, i + 1)
    except ValueError:
        raise ToolError(f"sta report: section {begin!r} .. {end!r} missing") from None
    if lines.count(begin) != 1 or lines.count(end) != 1:
        raise ToolError(f"sta report: section {begin!r} appears more than once")
    return lines[i + 1:j]


def parse_units(lines: Sequence[str]) -> dict[str, str]:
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
    """Parse one ``report_checks -format full -fields {slew cap}`` path.

    Returns {'startpoint', 'endpoint', 'arrival': [row...], 'data_arrival'}
    where each row is {'cap','slew','delay','time','edge','desc'} (None where
    empty).  Only the data arrival section (from the column header's dash line
    to "data arrival time") is parsed line by line; an unknown line there raises.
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
        row = {"cap": None, "slew": None, "delay": None, "time": None, "edge": None}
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
        else:
            raise ToolError(f"sta report: unparsed line {ln!r}")
        rows.append(row)
    if data_arrival is None:
        raise ToolError("sta report: 'data arrival time' line missing")
    return {"startpoint": starts[0][len("Startpoint:"):].strip(),
            "endpoint": ends[0][len("Endpoint:"):].strip(),
            "arrival": rows, "data_arrival": data_arrival}


def _clk_to_q_from_path(path: dict, edge: str, clk_pin: str, q_pin: str,
                        clk_slew_ns: float, load_pf: float) -> tuple[float, float]:
    rows = path["arrival"]
    want = [f"ff/{clk_pin}", f"ff/{q_pin}", "q"]
    pins = [r for r in rows if r.get("ref") is not None]
    if [r["desc"] for r in pins] != want:
        raise ToolError(f"sta report: expected the pins {want} on the path, "
                        f"found {[r['desc'] for r in pins]}")
    clk, qpin, qport = pins
    if clk["edge"] != "rise":
        raise ToolError(f"sta report: {clk['desc']} is not a rising clock edge")
    if qpin["edge"] != edge or qport["edge"] != edge:
        raise ToolError(f"sta report: asked for Q {edge}, report shows {qpin['edge']}")
    if abs(clk["slew"] - clk_slew_ns) > 5e-6 + 1e-6 * abs(clk_slew_ns):
        raise ToolError(f"sta report: slew at {clk['desc']} is {clk['slew']} ns, "
                        f"not the {clk_slew_ns} ns asked for")
    if qpin["cap"] is None or abs(qpin["cap"] - load_pf) > 5e-6 + 1e-6 * abs(load_pf):
        raise ToolError(f"sta report: load at {qpin['desc']} is {qpin['cap']} pF, "
                        f"not the {load_pf} pF asked for")
    delay = qpin["time"] - clk["time"]
    if abs(delay - qpin["delay"]) > 2e-6:
        raise ToolError(f"sta report: Q arrival minus CLK arrival {delay} differs from "
                        f"the arc delay column {qpin['delay']}")
    if abs(qport["time"] - path["data_arrival"]) > 2e-6:
        raise ToolError("sta report: data arrival time differs from the q port arrival")
    return delay, qpin["slew"]


def parse_clk_to_q_output(output: str, clk_slew_ns: float, load_pf: float,
                          clk_pin: str = "CLK", q_pin: str = "Q") -> dict:
    """Parse the whole printed output of the sta_clk_to_q script."""
    bad = _bad_lines(output)
    if bad:
        raise ToolError("sta printed warnings/errors:\n" + "\n".join(bad))
    done = [ln for ln in output.splitlines() if ln.strip() == STA_DONE]
    if len(done) != 1:
        raise ToolError(f"sta did not reach its final marker {STA_DONE}")
    units = parse_units(_section(output, "ETWAVE_UNITS_BEGIN", "ETWAVE_UNITS_END"))
    if units.get("time") != "1ns" or units.get("capacitance") != "1pF":
        raise ToolError(f"sta units are {units}, not time 1ns and capacitance 1pF")
    res = {}
    for edge in ("rise", "fall"):
        sec = _section(output, f"ETWAVE_REPORT_BEGIN {edge}", f"ETWAVE_REPORT_END {edge}")
        path = parse_path_report(sec)
        res[edge] = _clk_to_q_from_path(path, edge, clk_pin, q_pin, clk_slew_ns, load_pf)
    res["report"] = output
    return res


def sta_clk_to_q(lib_path: Path, cell: str, clk_slew_ns: float, load_pf: float, *,
                 clk_pin: str = "CLK", d_pin: str = "D", reset_pin: str = "RESET_B",
                 q_pin: str = "Q", open_pins: Sequence[str] = ("Q_N",),
                 timeout_s: float = DEFAULT_TIMEOUT_S,
                 workdir: Path | None = None) -> dict:
    """CLK->Q delay and Q slew (ns) that OpenSTA computes for one flop.

    Returns {'rise': (delay_ns, slew_ns), 'fall': (delay_ns, slew_ns),
    'report': <printed output>}.  Delay = Q pin arrival minus CLK pin arrival,
    with the CLK pin slew equal to clk_slew_ns (checked in the report) and
    load_pf on Q (checked).  Raises ToolError on anything it cannot read.
    """
    lib_path = Path(lib_path)
    if not lib_path.is_file():
        raise ToolError(f"Liberty file missing: {lib_path}")
    with _workdir(workdir) as wd:
        net = wd / "etwave_top.v"
        net.write_text(_flop_netlist(cell, clk_pin, d_pin, reset_pin, q_pin, open_pins))
        run = _run_sta(sta_clk_to_q_script(lib_path, net, clk_slew_ns, load_pf, clk_pin),
                       wd, timeout_s)
    if run.timed_out:
        raise ToolError(f"sta did not finish within the {timeout_s:g} s hang guard")
    if run.returncode != 0:
        raise ToolError(f"sta exited with code {run.returncode}:\n{run.output}")
    return parse_clk_to_q_output(run.output, clk_slew_ns, load_pf, clk_pin, q_pin)


# --------------------------------------------------------------------------
# Yosys


ASYNC_RESET_FLOP_V = """module etwave_top (clk, d, rst_n, q);
  input clk;
  input d;
  input rst_n;
  output reg q;
  always @(posedge clk or negedge rst_n)
    if (!rst_n) q <= 1'b0;
    else q <= d;
endmodule
"""


def _ys_path(p: Path) -> str:
    s = str(Path(p).resolve())
    if any(c in s for c in " \t\n\";"):
        raise ToolError(f"path {s!r} holds a character that cannot be given to yosys")
    return s


def yosys_check(lib_path: Path, cell: str, *, timeout_s: float = DEFAULT_TIMEOUT_S,
                workdir: Path | None = None,
                expect_pins: dict[str, str] | None = None) -> YosysVerdict:
    """(a) read_liberty -lib imports exactly one cell, named ``cell``;
    (b) an active-low async-reset flop maps with dfflibmap to exactly one
    instance of ``cell`` and no other cell.

    ``expect_pins`` (e.g. {'clk': 'CLK', 'd': 'D', 'rst_n': 'RESET_B', 'q': 'Q'})
    also requires each top port to be wired to that pin of the instance.
    """
    lib_path = Path(lib_path)
    problems: list[str] = []
    if not _IDENT.fullmatch(cell):
        raise ValueError(f"{cell!r} is not a plain cell name")
    if not lib_path.is_file():
        return YosysVerdict(False, [f"Liberty file missing: {lib_path}"], "")
    lib = _ys_path(lib_path)
    with _workdir(workdir) as wd:
        # (a) import count
        run_a = _run_yosys(f"read_liberty -lib {lib}\nls =*\nlog {YOSYS_DONE}\n",
                           wd, timeout_s, "etwave_read")
        # (b) mapping
        (wd / "etwave_flop.v").write_text(ASYNC_RESET_FLOP_V)
        stat_json = wd / "etwave_stat.json"
        net_json = wd / "etwave_net.json"
        for f in (stat_json, net_json):
            if f.exists():
                f.unlink()
        script_b = "\n".join([
            f"read_verilog {_ys_path(wd / 'etwave_flop.v')}",
            "hierarchy -check -top etwave_top",
            "proc", "opt", "techmap", "opt",
            f"dfflibmap -liberty {lib}",
            "opt_clean",
            f"tee -q -o {_ys_path(stat_json)} stat -json",
            f"write_json {_ys_path(net_json)}",
            f"log {YOSYS_DONE}",
        ]) + "\n"
        run_b = _run_yosys(script_b, wd, timeout_s, "etwave_map")
        stat_txt = stat_json.read_text() if stat_json.is_file() else None
        net_txt = net_json.read_text() if net_json.is_file() else None
    output = ("=== yosys read_liberty -lib ===\n" + run_a.output +
              "\n=== yosys dfflibmap ===\n" + run_b.output)

    def judge_run(run: _Run, what: str):
        if run.timed_out:
            problems.append(f"yosys ({what}) did not finish within the {timeout_s:g} s hang guard")
        elif run.returncode != 0:
            problems.append(f"yosys ({what}) exited with code {run.returncode}")
        problems.extend(f"yosys ({what}) printed: {ln}" for ln in _bad_lines(run.output))
        if sum(1 for ln in run.output.splitlines() if ln.strip() == YOSYS_DONE) != 1:
            problems.append(f"yosys ({what}) did not reach its final marker {YOSYS_DONE}")

    # (a)
    judge_run(run_a, "read_liberty")
    lines = run_a.output.splitlines()
    counts = [int(m.group(1)) for ln in lines
              if (m := re.fullmatch(r"Imported (\d+) cell types? from liberty file\.", ln.strip()))]
    imported: list[str] = []
    if len(counts) != 1:
        problems.append(f"yosys read_liberty: expected one 'Imported N cell types' line, "
                        f"found {len(counts)}")
    else:
        if counts[0] != 1:
            problems.append(f"yosys read_liberty imported {counts[0]} cells, not exactly one")
    idx = [i for i, ln in enumerate(lines) if re.fullmatch(r"\d+ modules?:", ln.strip())]
    if len(idx) == 1:
        n = int(lines[idx[0]].split()[0])
        imported = [ln.strip() for ln in lines[idx[0] + 1: idx[0] + 1 + n]]
    elif not counts or counts[0] != 0:
        problems.append("yosys ls: module list missing")
    if counts and counts[0] == 1 and imported != [cell]:
        problems.append(f"yosys imported {imported}, not [{cell!r}]")

    # (b)
    judge_run(run_b, "dfflibmap")
    mapped: dict[str, int] = {}
    connections: dict[str, str] = {}
    if stat_txt is None:
        problems.append("yosys stat -json wrote no file")
    else:
        try:
            st = json.loads(stat_txt)
            mod = st["modules"]["\\etwave_top"]
            mapped = {str(k): int(v) for k, v in mod["num_cells_by_type"].items()}
            ncells = int(mod["num_cells"])
        except (ValueError, KeyError, TypeError) as e:
            problems.append(f"yosys stat -json unreadable: {e!r}")
        else:
            if mapped != {cell: 1} or ncells != 1:
                problems.append(f"yosys dfflibmap gave cells {mapped} (total {ncells}), "
                                f"not exactly one {cell}")
            left = [k for k in mapped if k.startswith("$")]
            if left:
                problems.append(f"yosys left internal (unmapped) cells: {left}")
    if net_txt is None:
        problems.append("yosys write_json wrote no file")
    else:
        try:
            nj = json.loads(net_txt)["modules"]["etwave_top"]
            port_bits = {name: tuple(p["bits"]) for name, p in nj["ports"].items()}
            insts = list(nj["cells"].values())
            if len(insts) == 1 and insts[0]["type"] == cell:
                for pin, bits in insts[0]["connections"].items():
                    for port, pb in port_bits.items():
                        if tuple(bits) == pb:
                            if port in connections:
                                problems.append(f"yosys: port {port} wired to two pins")
                            connections[port] = pin
        except (ValueError, KeyError, TypeError) as e:
            problems.append(f"yosys write_json unreadable: {e!r}")
        if mapped == {cell: 1}:
            missing = sorted({"clk", "d", "rst_n", "q"} - set(connections))
            if missing:
                problems.append(f"yosys: ports {missing} not wired straight to the {cell} instance")
            if expect_pins is not None and connections != dict(expect_pins):
                problems.append(f"yosys: instance wiring {connections}, expected {expect_pins}")
    return YosysVerdict(not problems, problems, output, imported, mapped, connections)

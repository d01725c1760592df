"""Layout extraction (Magic) and LVS (netgen) of the kit's standard cells.

extract() runs Magic in batch on the kit's standard-cell GDS and writes a SPICE
netlist of one cell in one of two styles:

  "sim"  the netlist the characterisation simulates in ngspice: each transistor
         is an instance (X...) of the kit's model subcircuit sg13_lv_nmos or
         sg13_lv_pmos with w, l, ad, as, pd, ps as Magic measures them (metres,
         square metres, with SPICE suffixes) and pre_layout=0 (the model's own
         layout allowance off: PRE_LAYOUT), plus the parasitic capacitors
         Magic extracts (area, perimeter and coupling; `ext2spice cthresh 0`,
         so zero-valued ones are written too); no resistances.  The subcircuit
         is named as the cell, its ports are put in the order of the kit's
         plain SPICE netlist, and the substrate and well nodes are placed on
         VSS and VDD (see place_bulk_nodes).
  "lvs"  Magic's `extract style ngspice(lvs)`: M devices with w and l, no
         parasitics, for netgen against the kit's CDL.

lvs() runs netgen in batch with the kit's setup file and judges the result
from the report file and the printed output, never from the exit code
(netgen exits 0 on a failed comparison).  Magic in -noconsole mode also exits
0 after a Tcl error, so extract() judges a run by the files written and the
log.  A missing executable, input or output is a LayoutError, never a pass.

What this module does not do: it does not extract resistances, does not run
DRC, and reads only the kit's GDS (not LEF or other views).
"""
from __future__ import annotations

import os
import re
import shutil
import subprocess
import time
from collections import Counter
from dataclasses import dataclass, field
from pathlib import Path

from . import kit

TCL_DIR = Path(__file__).parent / "tcl"
MAGIC_TEMPLATE = TCL_DIR / "magic_extract.tcl"
STYLES = ("sim", "lvs")
TIMEOUT_S = 300          # guard against a hung tool only; hitting it is a failure

NMOS_MODELS = frozenset({"sg13_lv_nmos", "sg13_hv_nmos"})
PMOS_MODELS = frozenset({"sg13_lv_pmos", "sg13_hv_pmos"})
# Every transistor of the "sim" netlist is written with pre_layout=0.  The kit's MOS model
# subcircuits take pre_layout (default 1): at 1 the model adds a layout allowance (a fringe
# capacitance cfrw, a longer overlap lov and charge-model length dlq) that stands for the
# layout a schematic lacks; a netlist that carries the capacitances extracted from the
# layout counts the layout once only with it at 0 (the shared tool notes, section "ngspice
# 45 with the IHP SG13G2 models"; tests/test_layout.py measures the difference).
PRE_LAYOUT = "0"
GROUND = "VSS"           # the kit's ground port name (the magicrc sets GND VSS)
POWER = "VDD"            # the kit's supply port name (the magicrc sets VDD VDD)


class LayoutError(RuntimeError):
    """A layout tool could not run, failed, or wrote something unusable."""


# --------------------------------------------------------------------------
# results

@dataclass
class Extraction:
    cell: str
    style: str
    netlist: Path                 # the netlist to use (sim: after port order and bulk placement)
    magic_netlist: Path           # the netlist as Magic wrote it
    ext: Path                     # Magic's .ext file of the cell
    script: Path                  # the Magic script that was run
    log: Path                     # Magic's printed output
    seconds: float                # wall time of the Magic run
    substrate: str                # substrate node name in Magic's .ext file
    bulk_nodes: dict = field(default_factory=dict)   # {"nmos": [...], "pmos": [...]} as Magic wrote them
    node_map: dict = field(default_factory=dict)     # Magic node -> node it was placed on (changed ones only)


@dataclass
class LvsResult:
    ok: bool
    reasons: list[str]
    report: Path
    log: Path | None = None
    seconds: float = 0.0


@dataclass(frozen=True)
class ParasiticSummary:
    count: int          # capacitors with a non-zero value
    zero_count: int     # capacitors written with value 0
    total: float        # sum of all capacitor values, F

    @property
    def total_fF(self) -> float:
        return self.total * 1e15


# --------------------------------------------------------------------------
# running tools

def _tool(name: str) -> str:
    path = shutil.which(name)
    if path is None:
        raise LayoutError(
            f"{name}: executable not found on PATH; the layout check cannot run "
            f"(PATH={os.environ.get('PATH', '')!r})")
    return path


def _env() -> dict:
    env = dict(os.environ)
    env["PDK"] = kit.kit_name()          # raises on another kit name
    env["PDK_ROOT"] = str(kit.pdk_root())
    return env


def _run(cmd: list[str], cwd: Path, log: Path, stdin_text: str | None, timeout: float) -> str:
    try:
        proc = subprocess.run(cmd, cwd=cwd, input=stdin_text, stdout=subprocess.PIPE,
                              stderr=subprocess.STDOUT, text=True, timeout=timeout, env=_env())
    except subprocess.TimeoutExpired as exc:
        out = exc.stdout or ""
        if isinstance(out, bytes):
            out = out.decode(errors="replace")
        log.write_text(out)
        raise LayoutError(f"{Path(cmd[0]).name} did not finish within {timeout} s "
                          f"(guard time-out); log: {log}") from None
    except OSError as exc:
        raise LayoutError(f"{cmd[0]}: could not start: {exc}") from None
    log.write_text(proc.stdout)
    return proc.stdout


def _tail(text: str, n: int = 25) -> str:
    return "\n".join(text.splitlines()[-n:])


_SAFE_NAME = re.compile(r"^[A-Za-z0-9_]+$")


def _tcl_word(value: str) -> str:
    if any(c in value for c in "{}\\\n"):
        raise LayoutError(f"cannot pass {value!r} to a Tcl script (braces, backslash or newline)")
    return "{" + value + "}"


# Lines of Magic's output that mean a failure.  A clean run of the kit's cells
# prints none of these (it prints a few "Warning:" lines, which are allowed).
_MAGIC_BAD = re.compile(
    r"ETWAVE-ERROR|\berror\b|couldn't|could not|invalid command|nothing here to extract|"
    r"no such file|can't|cannot|not found|unknown", re.I)


def magic_log_errors(log_text: str) -> list[str]:
    """The lines of a Magic log that report a failure, plus a missing end mark."""
    bad = [ln.strip() for ln in log_text.splitlines() if _MAGIC_BAD.search(ln)]
    if "ETWAVE-DONE" not in log_text:
        bad.append("the script did not reach its end (no ETWAVE-DONE line)")
    return bad


# --------------------------------------------------------------------------
# SPICE netlist reading

_SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3,
           "meg": 1e6, "g": 1e9, "t": 1e12}
_NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[fpnumkgt])?[a-z]*$", re.I)


def spice_value(text: str) -> float:
    """A SPICE number with an optional scale suffix ('420.00n', '0.1626p', '1u', '0')."""
    m = _NUMBER.match(text.strip())
    if not m:
        raise LayoutError(f"cannot read the SPICE value {text!r}")
    scale = _SUFFIX.get((m.group(2) or "").lower(), 1.0)
    return float(m.group(1)) * scale


def _logical_lines(text: str) -> list[str]:
    """Lines with '+' continuations joined; comments and blank lines dropped."""
    out: list[str] = []
    for raw in text.splitlines():
        s = raw.strip()
        if not s or s.startswith("*"):
            continue
        if s.startswith("+"):
            if not out:
                raise LayoutError(f"continuation line with nothing before it: {raw!r}")
            out[-1] += " " + s[1:].strip()
        else:
            out.append(s)
    return out


def _subckt_lines(text: str, cell: str | None) -> tuple[list[str], list[str]]:
    """(header tokens, body lines) of one .subckt: the named cell, or the only one."""
    lines = _logical_lines(text)
    blocks: list[tuple[list[str], list[str]]] = []
    cur: tuple[list[str], list[str]] | None = None
    for ln in lines:
        low = ln.lower()
        if low.startswith(".subckt"):
            if cur is not None:
                raise LayoutError(f"nested .subckt: {ln!r}")
            cur = (ln.split(), [])
        elif low.startswith(".ends"):
            if cur is None:
                raise LayoutError(".ends without .subckt")
            blocks.append(cur)
            cur = None
        elif cur is not None:
            cur[1].append(ln)
    if cur is not None:
        raise LayoutError(f".subckt {cur[0][1] if len(cur[0]) > 1 else ''} has no .ends")
    if cell is None:
        if len(blocks) != 1:
            raise LayoutError(f"expected one .subckt, found {len(blocks)}; name the cell")
        return blocks[0]
    found = [b for b in blocks if len(b[0]) > 1 and b[0][1].lower() == cell.lower()]
    if len(found) != 1:
        raise LayoutError(f"expected one .subckt {cell}, found {len(found)}")
    return found[0]


@dataclass
class _Device:
    name: str
    nodes: list[str]
    model: str
    params: dict[str, str]


def _parse_device(line: str) -> _Device:
    """An X (subcircuit) or M (MOSFET) line: name nodes... model params..."""
    toks = line.split()
    pos = [t for t in toks[1:] if "=" not in t]
    params = {}
    for t in toks[1:]:
        if "=" in t:
            k, _, v = t.partition("=")
            if not k or not v:
                raise LayoutError(f"cannot read the parameter {t!r} in {line!r}")
            params[k.lower()] = v
    # parameters must all come after the positional words
    first_param = next((i for i, t in enumerate(toks[1:]) if "=" in t), len(toks) - 1)
    if any("=" not in t for t in toks[1 + first_param:]):
        raise LayoutError(f"cannot read the device line {line!r}")
    if len(pos) < 2:
        raise LayoutError(f"cannot read the device line {line!r}")
    return _Device(toks[0], pos[:-1], pos[-1], params)


def _text(netlist: str | Path) -> str:
    if isinstance(netlist, Path):
        if not netlist.is_file():
            raise LayoutError(f"netlist missing: {netlist}")
        return netlist.read_text()
    return netlist


def device_summary(netlist: str | Path, cell: str | None = None) -> list[tuple[str, float, float]]:
    """Sorted (model, W, L) of every transistor of one .subckt (W and L in metres).

    Reads X lines (kit plain SPICE, Magic sim style) and M lines (CDL, Magic lvs
    style) whose model is one of the kit's MOS models; a device with m=k counts
    k times.  A device with ng=k fingers counts as k devices of W/k each: in the
    kit's model subcircuits w is the total width of all fingers, and Magic
    extracts each finger as a device of its own (sg13g2_dfrbpq_2's output stage
    is one ng=2 device in the kit's netlists and two in Magic's).  Any other
    element in the subcircuit, except capacitors, is an error (so nothing is
    skipped silently).
    """
    _, body = _subckt_lines(_text(netlist), cell)
    out: list[tuple[str, float, float]] = []
    for ln in body:
        kind = ln[0].upper()
        if kind == "C":
            continue
        if kind not in "XM":
            raise LayoutError(f"device_summary: element not handled: {ln!r}")
        d = _parse_device(ln)
        if d.model not in NMOS_MODELS | PMOS_MODELS:
            raise LayoutError(f"device_summary: not a MOS model of the kit: {ln!r}")
        if "w" not in d.params or "l" not in d.params:
            raise LayoutError(f"device_summary: no w or l in {ln!r}")
        mult = spice_value(d.params.get("m", "1"))
        if mult != int(mult) or mult < 1:
            raise LayoutError(f"device_summary: multiplier not a positive integer in {ln!r}")
        fingers = spice_value(d.params.get("ng", "1"))
        if fingers != int(fingers) or fingers < 1:
            raise LayoutError(f"device_summary: ng not a positive integer in {ln!r}")
        entry = (d.model, round(spice_value(d.params["w"]) / fingers, 12),
                 round(spice_value(d.params["l"]), 12))
        out.extend([entry] * (int(mult) * int(fingers)))
    return sorted(out)


def same_devices(first: str | Path, second: str | Path, cell: str | None = None) -> tuple[bool, list[str]]:
    """Whether two netlists of a cell hold the same multiset of (model, W, L).

    Returns (verdict, differences).  Two netlists with no transistor at all are
    not 'the same devices': that is a failure.
    """
    a = Counter(device_summary(first, cell))
    b = Counter(device_summary(second, cell))
    diffs: list[str] = []
    if not a:
        diffs.append("first netlist has no transistors")
    if not b:
        diffs.append("second netlist has no transistors")
    for key in sorted(set(a) | set(b)):
        if a[key] != b[key]:
            model, w, l = key
            diffs.append(f"{model} W={w * 1e9:g}n L={l * 1e9:g}n: {a[key]} in first, {b[key]} in second")
    return (not diffs, diffs)


def parasitic_summary(netlist: str | Path) -> ParasiticSummary:
    """Number and total of the capacitors (C lines) of a netlist."""
    count = zero = 0
    total = 0.0
    for ln in _logical_lines(_text(netlist)):
        if ln[0].upper() != "C":
            continue
        toks = ln.split()
        if len(toks) < 4:
            raise LayoutError(f"cannot read the capacitor line {ln!r}")
        v = spice_value(toks[3])
        if v < 0:
            raise LayoutError(f"negative capacitor {ln!r}")
        total += v
        if v == 0:
            zero += 1
        else:
            count += 1
    return ParasiticSummary(count, zero, total)


def subckt_ports(netlist: str | Path, cell: str | None = None) -> list[str]:
    """The port names of a .subckt, in order."""
    head, _ = _subckt_lines(_text(netlist), cell)
    return head[2:]


# --------------------------------------------------------------------------
# sim style: port order and substrate / well placement

def place_bulk_nodes(magic_text: str, cell: str, substrate: str, ports: list[str]) -> tuple[str, dict, dict]:
    """Make Magic's sim-style netlist of `cell` ready for ngspice.

    - the .subckt ports are put in the order `ports` (the kit's plain netlist);
      Magic's set of ports must equal it.
    - `substrate` is the substrate node name from Magic's .ext file.  If it is
      not VSS it is renamed VSS (the rows' taps tie the substrate to VSS); a
      substrate that is another port is an error.
    - a node that is only ever a bulk of NMOS devices (and a capacitor end) is
      placed on VSS; one that is only ever a bulk of PMOS devices (an n-well not
      tied inside the cell) is placed on VDD.  A bulk node that is also a
      drain, gate or source, a port other than its rail, or a bulk of both
      kinds cannot be placed: error.
    - afterwards every NMOS bulk must be VSS and every PMOS bulk VDD.
    - a node that is neither a port nor a transistor terminal (it is on
      capacitors only) is floating: error.
    - any element other than the kit's MOS subcircuits and capacitors, and any
      line outside the .subckt other than .end, is an error.
    Returns (netlist text, node map of the renamed nodes, bulk nodes as Magic
    named them).
    """
    head, body = _subckt_lines(magic_text, cell)
    if head[1] != cell:
        raise LayoutError(f"Magic named the subcircuit {head[1]!r}, not {cell!r}")
    magic_ports = head[2:]
    if sorted(magic_ports) != sorted(ports) or len(set(ports)) != len(ports):
        raise LayoutError(f"ports differ: Magic {magic_ports}, kit netlist {ports}")
    for ln in _logical_lines(magic_text):
        low = ln.lower()
        if low.startswith((".subckt", ".ends", ".end")):
            continue
        if ln not in body:
            raise LayoutError(f"line outside the subcircuit not handled: {ln!r}")

    devices: list[_Device] = []
    caps: list[list[str]] = []
    for ln in body:
        kind = ln[0].upper()
        if kind == "X":
            d = _parse_device(ln)
            if d.model not in NMOS_MODELS | PMOS_MODELS:
                raise LayoutError(f"device of an unexpected model: {ln!r}")
            if len(d.nodes) != 4:
                raise LayoutError(f"transistor without 4 terminals: {ln!r}")
            devices.append(d)
        elif kind == "C":
            toks = ln.split()
            if len(toks) != 4:
                raise LayoutError(f"cannot read the capacitor line {ln!r}")
            spice_value(toks[3])
            caps.append(toks)
        else:
            raise LayoutError(f"element not handled in the sim netlist: {ln!r}")
    if not devices:
        raise LayoutError(f"Magic's netlist of {cell} has no transistors")

    bulk_nodes = {"nmos": sorted({d.nodes[3] for d in devices if d.model in NMOS_MODELS}),
                  "pmos": sorted({d.nodes[3] for d in devices if d.model in PMOS_MODELS})}
    node_map: dict[str, str] = {}
    if substrate != GROUND:
        if substrate in ports:
            raise LayoutError(f"Magic's substrate node is the port {substrate!r}, not {GROUND}")
        node_map[substrate] = GROUND

    def m(n: str) -> str:
        return node_map.get(n, n)

    channel = {m(n) for d in devices for n in d.nodes[:3]}
    for kind, rail, other in (("nmos", GROUND, POWER), ("pmos", POWER, GROUND)):
        for b in bulk_nodes[kind]:
            nb = m(b)
            if nb == rail:
                continue
            reason = None
            if nb in ports:
                reason = f"it is the port {nb}"
            elif nb in channel:
                reason = "it is also a drain, gate or source"
            elif nb in {m(x) for x in bulk_nodes["pmos" if kind == "nmos" else "nmos"]}:
                reason = "it is a bulk of both NMOS and PMOS devices"
            if reason:
                raise LayoutError(f"{kind} bulk node {b!r} cannot be placed on {rail}: {reason}")
            node_map[b] = rail
    for d in devices:
        want = GROUND if d.model in NMOS_MODELS else POWER
        if m(d.nodes[3]) != want:
            raise LayoutError(f"{d.name}: bulk {d.nodes[3]!r} is not on {want} after placement")

    known = set(ports) | {m(n) for d in devices for n in d.nodes}
    floating = sorted({m(n) for c in caps for n in c[1:3]} - known)
    if floating:
        raise LayoutError(f"floating node(s) on capacitors only, cannot be placed: {floating}")

    out = [f"* {cell}: Magic extraction (style ngspice()), prepared by etwave.layout",
           f"* ports in the order of the kit's plain netlist; Magic's substrate node: {substrate}",
           "* renamed nodes: " + (", ".join(f"{k} -> {v}" for k, v in sorted(node_map.items())) or "none"),
           f".subckt {cell} {' '.join(ports)}"]
    for d in devices:
        # the netlist carries the layout's own capacitances: the model's layout allowance
        # (pre_layout=1, its default) would count them a second time (PRE_LAYOUT)
        params = " ".join(f"{k}={v}" for k, v in {**d.params, "pre_layout": PRE_LAYOUT}.items())
        out.append(f"{d.name} {' '.join(m(n) for n in d.nodes)} {d.model} {params}")
    dropped = 0
    kept = []
    for c in caps:
        a, b = m(c[1]), m(c[2])
        if a == b:                      # both ends on one node after placement
            dropped += 1
            continue
        kept.append((min(a, b), max(a, b), c[3]))
    # Magic writes the capacitors in an order that changes from run to run; sorted and
    # numbered anew, the same layout always gives the same netlist text (and cache key).
    for k, (a, b, v) in enumerate(sorted(kept)):
        out.append(f"C{k} {a} {b} {v}")
    if dropped:
        out.insert(3, f"* {dropped} capacitor(s) with both ends on one node after renaming left out")
    out += [".ends", ""]
    return "\n".join(out), node_map, bulk_nodes


def _ext_substrate(ext_text: str) -> str:
    names = re.findall(r'^substrate\s+"([^"]+)"', ext_text, re.M)
    if len(names) != 1:
        raise LayoutError(f"Magic's .ext file has {len(names)} substrate lines, expected 1")
    return names[0]


# --------------------------------------------------------------------------
# extraction

def extract(cell: str, outdir: Path, style: str = "sim", *, timeout: float = TIMEOUT_S) -> Extraction:
    """Extract `cell` from the kit's GDS with Magic into `outdir` (see module text)."""
    if style not in STYLES:
        raise ValueError(f"style must be one of {STYLES}, not {style!r}")
    if not _SAFE_NAME.match(cell):
        raise LayoutError(f"not a cell name: {cell!r}")
    outdir = Path(outdir).resolve()
    outdir.mkdir(parents=True, exist_ok=True)
    magic = _tool("magic")
    gds = kit.gds()
    rcfile = kit.magicrc()
    if not MAGIC_TEMPLATE.is_file():
        raise LayoutError(f"Magic script template missing: {MAGIC_TEMPLATE}")

    stem = f"{cell}_{style}"
    magic_netlist = outdir / (f"{stem}.magic.spice" if style == "sim" else f"{stem}.spice")
    netlist = outdir / f"{stem}.spice"
    ext_raw = outdir / f"{cell}.ext"
    ext = outdir / f"{stem}.ext"
    script = outdir / f"{stem}_magic.tcl"
    log = outdir / f"{stem}_magic.log"
    for stale in {magic_netlist, netlist, ext_raw, ext, log}:
        stale.unlink(missing_ok=True)          # an old file must not pass for a new one

    header = "".join(f"set {k} {_tcl_word(v)}\n" for k, v in (
        ("etw_gds", str(gds)), ("etw_cell", cell), ("etw_style", style),
        ("etw_netlist", magic_netlist.name)))
    script.write_text(header + MAGIC_TEMPLATE.read_text())
    stdin = (f"if {{[catch {{source {_tcl_word(str(script))}}} etw_err]}} "
             f"{{puts \"ETWAVE-ERROR: $etw_err\"}}\nquit -noprompt\n")
    t0 = time.perf_counter()
    out = _run([magic, "-dnull", "-noconsole", "-rcfile", str(rcfile)], outdir, log, stdin, timeout)
    seconds = time.perf_counter() - t0

    problems = magic_log_errors(out)
    if not magic_netlist.is_file() or magic_netlist.stat().st_size == 0:
        problems.append(f"no netlist written: {magic_netlist.name}")
    if not ext_raw.is_file():
        problems.append(f"no .ext file written: {ext_raw.name}")
    if problems:
        raise LayoutError(f"Magic extraction of {cell} ({style}) failed: {'; '.join(problems)}\n"
                          f"log {log} ends (without its 'Reading' lines):\n"
                          f"{_tail(chr(10).join(ln for ln in out.splitlines() if not ln.startswith('Reading ')))}")
    ext_raw.replace(ext)
    substrate = _ext_substrate(ext.read_text())

    text = magic_netlist.read_text()
    if style == "sim":
        ports = subckt_ports(kit.spice_netlist(), cell)
        fixed, node_map, bulk_nodes = place_bulk_nodes(text, cell, substrate, ports)
        netlist.write_text(fixed)
    else:
        head, body = _subckt_lines(text, cell)
        devs = [_parse_device(ln) for ln in body if ln[0].upper() == "M"]
        if not devs:
            raise LayoutError(f"Magic's lvs netlist of {cell} has no transistors")
        node_map = {}
        bulk_nodes = {"nmos": sorted({d.nodes[3] for d in devs if d.model in NMOS_MODELS}),
                      "pmos": sorted({d.nodes[3] for d in devs if d.model in PMOS_MODELS})}
    return Extraction(cell=cell, style=style, netlist=netlist, magic_netlist=magic_netlist,
                      ext=ext, script=script, log=log, seconds=seconds, substrate=substrate,
                      bulk_nodes=bulk_nodes, node_map=node_map)


# --------------------------------------------------------------------------
# LVS

def netgen_setup() -> Path:
    """The kit's netgen setup file ($PDK_ROOT/$PDK/libs.tech/netgen/<kit>_setup.tcl)."""
    p = kit.kit_dir() / "libs.tech" / "netgen" / f"{kit.KIT}_setup.tcl"
    if not p.is_file():
        raise LayoutError(f"kit netgen setup file missing: {p}")
    return p


_LVS_BAD = re.compile(
    r"property error|do not match|mismatch|failed pin matching|not equivalent|"
    r"\berror\b|while executing|no such file|cannot|can't|number of devices:\s*0\b|"
    r"\bvs\.\s|delta=", re.I)      # the last two: netgen's lines naming a device and its values
_FINAL = re.compile(r"Final result:", re.I)
_UNIQUE = re.compile(r"^Circuits match uniquely\.?$", re.I)


def _final_verdict(text: str) -> str | None:
    """The first non-empty text after the last 'Final result:', or None."""
    hits = list(_FINAL.finditer(text))
    if not hits:
        return None
    rest = text[hits[-1].end():]
    for ln in rest.splitlines():
        if ln.strip():
            return ln.strip()
    return ""


def lvs_verdict(report_text: str, log_text: str | None = None) -> tuple[bool, list[str]]:
    """Judge a netgen comparison from its report (and printed output, if given).

    Pass only if the report's final result says "Circuits match uniquely", and
    no line of the report or output matches _LVS_BAD: property errors, a
    mismatch, "do not match", failed pin matching, "not equivalent", an error,
    "cannot"/"can't" (e.g. "Cannot find cell"), a circuit with no devices, or
    netgen's lines naming a device pair ("... vs. ...") and a value difference
    ("delta=").  A match with symmetries ("Circuits match correctly") is not a
    pass.  An empty report, or one without a final result, fails (undecided =
    fail).  If the printed output is given it must carry the same final
    verdict and is searched for the same lines.
    """
    reasons: list[str] = []
    sources = []
    if not report_text or not report_text.strip():
        reasons.append("netgen report is missing or empty")
    else:
        sources.append(("report", report_text))
    if log_text is not None:
        sources.append(("netgen output", log_text))
    for src, text in sources:
        final = _final_verdict(text)
        if final is None:
            reasons.append(f"{src}: no 'Final result' section")
        elif not _UNIQUE.match(final):
            reasons.append(f"{src}: final result is {final!r}, not 'Circuits match uniquely'")
        seen = set()
        for ln in text.splitlines():
            s = ln.strip()
            if _LVS_BAD.search(s) and s not in seen:
                seen.add(s)
                reasons.append(f"{src}: {s}")
    return (not reasons, reasons)


def lvs(layout_netlist: Path, schematic: Path, cell: str, outdir: Path, *,
        setup: Path | None = None, timeout: float = TIMEOUT_S) -> LvsResult:
    """Compare `cell` in a layout netlist with `cell` in a schematic (CDL) netlist."""
    if not _SAFE_NAME.match(cell):
        raise LayoutError(f"not a cell name: {cell!r}")
    netgen = _tool("netgen")
    layout_netlist = Path(layout_netlist).resolve()
    schematic = Path(schematic).resolve()
    setup = Path(setup).resolve() if setup is not None else netgen_setup()
    for p in (layout_netlist, schematic, setup):
        if not p.is_file():
            raise LayoutError(f"LVS input missing: {p}")
        if any(c.isspace() or c in "{}\"" for c in str(p)):
            raise LayoutError(f"netgen cannot take this path in its argument list: {p}")
    outdir = Path(outdir).resolve()
    outdir.mkdir(parents=True, exist_ok=True)
    report = outdir / f"{cell}_lvs.report"
    log = outdir / f"{cell}_netgen.log"
    for stale in (report, log):
        stale.unlink(missing_ok=True)
    cmd = [netgen, "-batch", "lvs", f"{layout_netlist} {cell}", f"{schematic} {cell}",
           str(setup), str(report)]
    (outdir / f"{cell}_netgen.cmd").write_text(" ".join(f"'{c}'" for c in cmd) + "\n")
    t0 = time.perf_counter()
    out = _run(cmd, outdir, log, None, timeout)
    seconds = time.perf_counter() - t0
    report_text = report.read_text() if report.is_file() else ""
    ok, reasons = lvs_verdict(report_text, out)
    return LvsResult(ok=ok, reasons=reasons, report=report, log=log, seconds=seconds)


# --------------------------------------------------------------------------
# planted change for tests

def cdl_with_changed_width(src_cdl: Path, cell: str, device: str, new_w: str, dst: Path) -> Path:
    """Copy `src_cdl` to `dst` with the W of one device of one cell changed.

    Only the line of that device changes (its `w=` value); every other byte is
    kept.  The device must occur once in the cell, on one line (no
    continuation), with one `w=` parameter.
    """
    src_cdl, dst = Path(src_cdl), Path(dst)
    with src_cdl.open(newline="") as fh:         # keep the line ends as they are
        lines = fh.read().splitlines(keepends=True)
    start = end = None
    for i, ln in enumerate(lines):
        toks = ln.split()
        if start is None and len(toks) > 1 and toks[0].lower() == ".subckt" and toks[1] == cell:
            start = i
        elif start is not None and toks and toks[0].lower() == ".ends":
            end = i
            break
    if start is None or end is None:
        raise LayoutError(f"{src_cdl}: no complete .subckt {cell}")
    hits = [i for i in range(start + 1, end) if lines[i].split()[:1] == [device]]
    if len(hits) != 1:
        raise LayoutError(f"{src_cdl}: device {device} occurs {len(hits)} times in {cell}")
    i = hits[0]
    if i + 1 < len(lines) and lines[i + 1].lstrip().startswith("+"):
        raise LayoutError(f"{src_cdl}: device {device} continues on the next line; not handled")
    new_line, n = re.subn(r"(?i)(?<=\s)(w\s*=\s*)\S+", lambda mm: mm.group(1) + new_w, lines[i])
    if n != 1:
        raise LayoutError(f"{src_cdl}: device {device} has {n} w= parameters, expected 1")
    if new_line == lines[i]:
        raise LayoutError(f"{src_cdl}: device {device} already has w={new_w}")
    lines[i] = new_line
    with dst.open("w", newline="") as fh:
        fh.write("".join(lines))
    return dst

"""The main job: characterise one flip-flop's CLK->Q arc at one corner from the kit's plain
netlist and from its layout, write a Liberty file for each, and judge every gate.

    python -m etwave sample [--out DIR] [--kinds plain,extracted] [--workers N]

Writes DIR/<kind>/<cell>__<corner>.lib, DIR/results.json (every figure and verdict) and
DIR/report.md.  Exit status 0 only when every gate passed.
"""
from __future__ import annotations

import argparse
import json
import subprocess
import sys
import time
from dataclasses import asdict
from pathlib import Path

import numpy as np

from . import characterise as ch
from . import gates, kit, libwrite, measure, netlists, playback, tools
from .corner import Corner, get as get_corner
from .gates import Figure, GateResult
from .liberty import parse_file, read_header
from .ngspice import RunStats

DEFAULT_CELL = "sg13g2_dfrbp_1"
DEFAULT_CORNER = "typ_1p20V_25C"
# Off-grid (slew ns, load pF) points, never part of any table: both axes off the grid;
# the last three lie in the last interval of the slew axis, of the load axis, and of both.
UNSEEN_POINTS = ((0.05, 0.012), (0.25, 0.05), (0.45, 0.085), (0.9, 0.14),
                 (1.9, 0.03), (0.13, 0.24), (2.0, 0.25))
STA_POINT = (0.45, 0.085)        # one of UNSEEN_POINTS: OpenSTA's CLK->Q against direct ngspice
PLAYBACK_POINTS = ((1, 1), (3, 4), (5, 6))   # (slew index, load index) of the written tables


def log(msg: str) -> None:
    print(f"[etwave {time.strftime('%H:%M:%S')}] {msg}", file=sys.stderr, flush=True)


def kit_arc(shipped, cell: str) -> dict:
    """The shipped CLK->Q tables of `cell` (the reference of the kit-median gate) and their indices."""
    pin = shipped.cell(cell).find("pin", "Q")[0]
    t = [g for g in pin.find("timing") if g.get("related_pin") and g.get("related_pin").text == "CLK"
         and g.get("timing_type") and g.get("timing_type").text == "rising_edge"]
    if len(t) != 1:
        raise KeyError(f"shipped {cell}/Q has {len(t)} rising_edge timing groups from CLK")
    out = {}
    for q in ch.QUANTITIES:
        i1, i2, out[q] = libwrite.read_table(t[0].find(q)[0])
        if out.setdefault("index_1", i1) != i1 or out.setdefault("index_2", i2) != i2:
            raise ValueError(f"shipped {cell}/Q {q} has other indices than its cell_rise")
    return out


def check_corner(corner: Corner, header) -> None:
    oc = header.conditions()
    if abs(oc.voltage - corner.vdd) > 1e-9 or abs(oc.temperature - corner.temp) > 1e-9:
        raise ValueError(f"corner {corner.name} ({corner.vdd} V, {corner.temp} C) does not match the "
                         f"shipped header ({oc.voltage} V, {oc.temperature} C)")


def git_commit() -> str:
    try:
        out = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True,
                             cwd=Path(__file__).resolve().parent.parent, timeout=30)
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], capture_output=True,
                               text=True, cwd=Path(__file__).resolve().parent.parent, timeout=30)
        if out.returncode != 0:
            return "unknown (not a git checkout)"
        return out.stdout.strip() + (" with uncommitted changes" if dirty.stdout.strip() else "")
    except (OSError, subprocess.SubprocessError):
        return "unknown"


# ---------------------------------------------------------------- gates
def gate_kit_median(kind: str, arc: ch.ArcTables, ref: dict) -> GateResult:
    g = GateResult(f"kit median ({kind})")
    if arc.index_1 != ref["index_1"] or arc.index_2 != ref["index_2"]:
        g.problems.append("our grid is not the shipped table's grid")
        return g
    for q in ch.QUANTITIES:
        ok, med, limit = gates.judge_kit_median(arc.tables[q], ref[q], kind)
        e = gates.signed_rel(arc.tables[q], ref[q])
        g.figures.append(Figure(g.name, f"{kind} {q}", med, limit, ok,
                                f"signed relative error from {e.min():+.3f} to {e.max():+.3f}"))
    return g


def gate_unseen(kind: str, written: dict, direct: list[dict], points) -> GateResult:
    g = GateResult(f"unseen points ({kind})")
    tu = written["time_unit_s"]
    for q in ch.QUANTITIES:
        model = [measure.table_lookup(written["index_1"], written["index_2"], written[q], s, c) * tu
                 for s, c in points]
        ref = [d[q] * tu for d in direct]
        ok, k, ratio = gates.judge_unseen(model, ref)
        s, c = points[k]
        g.figures.append(Figure(g.name, f"{kind} {q}", ratio, 1.0, ok,
                                f"worst at slew {s} load {c}: table {model[k]*1e12:.2f} ps, "
                                f"ngspice {ref[k]*1e12:.2f} ps ({(model[k]-ref[k])*1e12:+.2f} ps, "
                                f"{(model[k]-ref[k])/ref[k]*100:+.2f}%)"))
    return g


def gate_playback(kind: str, rows: list[dict]) -> GateResult:
    g = GateResult(f"ECSM playback ({kind})")
    for edge in ("rise", "fall"):
        names = [f"D@{int(lv * 100)}%" for lv in playback.D_LEVELS] + ["Db@50%"]   # every row must have all
        model = [r[f"pwl_{edge}"][n] for r in rows for n in names]
        ref = [r[f"ref_{edge}"][n] for r in rows for n in names]
        labels = [(r["slew"], r["load"], n) for r in rows for n in names]
        ok, k, ratio = gates.judge_unseen(model, ref)
        s, c, n = labels[k]
        g.figures.append(Figure(g.name, f"{kind} Q {edge} waveform", ratio, 1.0, ok,
                                f"worst {n} at slew {s} load {c}: playback {model[k]*1e12:.2f} ps, "
                                f"driver {ref[k]*1e12:.2f} ps ({(model[k]-ref[k])*1e12:+.2f} ps)"))
    return g


def gate_sta(kind: str, lib: Path, cell: str, direct_at_point: dict, tu: float, workdir: Path) -> GateResult:
    g = GateResult(f"OpenSTA ({kind})")
    v = tools.sta_read_check([lib], workdir=workdir / "read")
    g.figures.append(Figure(g.name, f"{kind} read with no warning or error", 0.0 if v.ok else 1.0, 0.0, v.ok,
                            "; ".join(v.problems[:5])))
    try:
        r = tools.sta_clk_to_q(lib, cell, STA_POINT[0], STA_POINT[1], workdir=workdir / "clk_to_q")
    except tools.ToolError as e:
        g.problems.append(f"report_checks could not be read: {e}")
        return g
    for edge, dq, sq in (("rise", "cell_rise", "rise_transition"), ("fall", "cell_fall", "fall_transition")):
        delay_ns, slew_ns = r[edge]
        model = delay_ns * 1e-9
        ref = direct_at_point[dq] * tu
        ok, _, ratio = gates.judge_unseen([model], [ref])
        g.figures.append(Figure(g.name, f"{kind} CLK->Q {edge} arrival", ratio, 1.0, ok,
                                f"slew {STA_POINT[0]} ns load {STA_POINT[1]} pF: OpenSTA {delay_ns*1e3:.2f} ps, "
                                f"ngspice {ref*1e12:.2f} ps"))
        model_s = slew_ns * 1e-9
        ref_s = direct_at_point[sq] * tu
        ok, _, ratio = gates.judge_unseen([model_s], [ref_s])
        g.figures.append(Figure(g.name, f"{kind} Q {edge} slew", ratio, 1.0, ok,
                                f"OpenSTA {slew_ns*1e3:.2f} ps, ngspice {ref_s*1e12:.2f} ps"))
    return g


def gate_yosys(kind: str, lib: Path, cell: str, workdir: Path) -> GateResult:
    g = GateResult(f"Yosys ({kind})")
    v = tools.yosys_check(lib, cell, workdir=workdir,
                          expect_pins={"clk": "CLK", "d": "D", "rst_n": "RESET_B", "q": "Q"})
    g.figures.append(Figure(g.name, f"{kind} import 1 cell, map the async-reset flop", 0.0 if v.ok else 1.0,
                            0.0, v.ok, "; ".join(v.problems[:5])))
    return g


def gate_lvs(result, same: bool, why: list[str]) -> GateResult:
    """LVS of the layout against the kit's CDL, and the simulated netlist's devices (type, W, L)
    against those of the netlist that LVS judged.  A failure is reported, and the job goes on
    to characterise and judge the netlist, so that every other figure is still measured."""
    g = GateResult("LVS (extracted)")
    g.figures.append(Figure(g.name, "layout against the kit's CDL", 0.0 if result.ok else 1.0, 0.0, result.ok,
                            "; ".join(result.reasons[:5])))
    g.figures.append(Figure(g.name, "simulated netlist's devices equal the LVS'd netlist's", 0.0 if same else 1.0,
                            0.0, same, "; ".join(why[:5])))
    return g


# ---------------------------------------------------------------- the job
def run(out: Path, cell: str = DEFAULT_CELL, corner_name: str = DEFAULT_CORNER,
        kinds=("plain", "extracted"), workers: int | None = None, command: str = "etwave.job.run()") -> dict:
    t_start = time.perf_counter()
    out = Path(out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    corner = get_corner(corner_name)
    log(f"reading the shipped Liberty of {corner.kit_lib}")
    shipped = parse_file(kit.liberty(corner.kit_lib))
    header = read_header(shipped)
    check_corner(corner, header)
    ref = kit_arc(shipped, cell)
    stats = RunStats()
    results: dict = {"cell": cell, "corner": corner.name, "commit": git_commit(),
                     "command": command,
                     "gates": [], "tables": {}, "unseen_points": UNSEEN_POINTS}
    gate_list: list[GateResult] = []
    for kind in kinds:
        kdir = out / kind
        log(f"{kind}: preparing the netlist")
        if kind == "extracted":
            from . import layout
            net = netlists.extracted(cell, kdir / "netlist")
            lvs_net = layout.extract(cell, kdir / "netlist" / "lvs", style="lvs").netlist
            lvs = layout.lvs(lvs_net, kit.cdl_netlist(), cell, kdir / "netlist" / "lvs")
            same, why = layout.same_devices(net, lvs_net, cell)
            gate_list.append(gate_lvs(lvs, same, why))
            ps = layout.parasitic_summary(net)
            results["parasitics"] = (f"{ps.count} non-zero capacitors (and {ps.zero_count} written as 0), "
                                     f"{ps.total_fF:.2f} fF in all")
        else:
            net = netlists.plain(cell, kdir / "netlist")
        log(f"{kind}: characterising CLK->Q on the {len(ref['index_1'])}x{len(ref['index_2'])} grid")
        arc = ch.characterise_clk_to_q(cell, net, kind, corner, header, ref["index_1"], ref["index_2"],
                                       kdir / "runs", workers=workers, stats=stats)
        lib = libwrite.write_cell_liberty(shipped, corner, arc, kdir / f"{cell}__{corner.name}.lib")
        log(f"{kind}: wrote {lib} ({lib.stat().st_size} bytes)")
        written = libwrite.read_arc(lib, cell)
        results["tables"][kind] = {q: np.asarray(written[q]).tolist() for q in ch.QUANTITIES}
        gate_list.append(gate_kit_median(kind, arc, ref))
        log(f"{kind}: direct ngspice at {len(UNSEEN_POINTS)} off-grid points")
        direct = ch.direct_clk_to_q(cell, net, kind, corner, header, UNSEEN_POINTS, kdir / "runs",
                                    workers=workers, stats=stats)
        gate_list.append(gate_unseen(kind, written, direct, UNSEEN_POINTS))
        log(f"{kind}: ECSM playback at {len(PLAYBACK_POINTS)} table points")
        rows = playback.run_playback(cell, net, kind, netlists.plain(playback.RECEIVER, kdir / "receiver"),
                                     corner, header, written, list(PLAYBACK_POINTS), kdir / "runs",
                                     workers=workers, stats=stats)
        gate_list.append(gate_playback(kind, rows))
        log(f"{kind}: OpenSTA and Yosys")
        gate_list.append(gate_sta(kind, lib, cell, direct[UNSEEN_POINTS.index(STA_POINT)],
                                  written["time_unit_s"], kdir / "sta"))
        gate_list.append(gate_yosys(kind, lib, cell, kdir / "yosys"))
    results["gates"] = [dict(name=g.name, ok=g.ok, problems=g.problems,
                             figures=[asdict(f) for f in g.figures]) for g in gate_list]
    results["ok"] = all(g.ok for g in gate_list)
    results["run"] = dict(points=stats.points, cached=stats.cached, workers=stats.workers,
                          cpu_seconds=stats.cpu_seconds, solve_seconds=stats.solve_seconds,
                          wall_seconds=time.perf_counter() - t_start)
    (out / "results.json").write_text(json.dumps(results, indent=1))
    from .report import write_report
    write_report(results, out / "report.md")
    log(f"done: {'every gate passed' if results['ok'] else 'GATES FAILED'}; {out / 'report.md'}")
    return results


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m etwave")
    sub = ap.add_subparsers(dest="cmd", required=True)
    s = sub.add_parser("sample", help="characterise the default sample and judge every gate")
    s.add_argument("--out", default="out/sample")
    s.add_argument("--cell", default=DEFAULT_CELL)
    s.add_argument("--corner", default=DEFAULT_CORNER)
    s.add_argument("--kinds", default="plain,extracted")
    s.add_argument("--workers", type=int, default=None)
    a = ap.parse_args(argv)
    if a.cmd == "sample":
        try:
            cmd = "python -m etwave " + " ".join(sys.argv[1:] if argv is None else argv)
            res = run(Path(a.out), a.cell, a.corner, tuple(k for k in a.kinds.split(",") if k), a.workers, cmd)
        except (kit.KitError, tools.ToolMissingError) as e:
            print(f"etwave: {e}", file=sys.stderr)
            return 2
        return 0 if res["ok"] else 1
    return 2

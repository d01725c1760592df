"""The short report of a run: every gate's figures, with the command and commit that made them."""
from __future__ import annotations

from pathlib import Path


def _fmt(fig: dict) -> str:
    if fig["gate"].startswith("kit median"):
        return f"{fig['value']*100:.2f}% (limit {fig['limit']*100:.0f}%)"
    if fig["limit"] == 1.0:     # a worst point's error over its allowance
        return f"{fig['value']:.3f} of the allowance"
    return "pass" if fig["ok"] else "FAIL"


def write_report(results: dict, path: Path) -> None:
    r = results
    run = r.get("run", {})
    lines = [
        f"# etwave run: {r['cell']} CLK->Q, corner {r['corner']}",
        "",
        f"Made by `{r['command']}` at commit {r['commit']}.",
        f"ngspice points: {run.get('points', 0)} ({run.get('cached', 0)} from the cache), "
        f"{run.get('workers', 0)} workers, {run.get('cpu_seconds', 0):.1f} worker CPU s, "
        f"{run.get('solve_seconds', 0):.1f} s inside ngspice's tran command, "
        f"{run.get('wall_seconds', 0):.1f} s wall for the whole job.",
        "",
        f"Verdict: {'every gate passed' if r['ok'] else 'at least one gate FAILED'}.",
        "",
        "Limits are the specification's (etwave specification, section \"CI must run this check on every "
        "landing\"): kit median at most 10% (extracted) or 25% (plain); unseen points, playback and OpenSTA "
        "arrival: worst error at most 5% or 2 ps, whichever is larger. \"x of the allowance\" is the worst "
        "point's error divided by that allowance (at most 1 passes).",
        "",
        "| gate | subject | figure | verdict | worst point / detail |",
        "|---|---|---|---|---|",
    ]
    for g in r["gates"]:
        for f in g["figures"]:
            lines.append(f"| {g['name']} | {f['subject']} | {_fmt(f)} | {'pass' if f['ok'] else 'FAIL'} | "
                         f"{f['detail'].replace('|', '/')} |")
        for p in g["problems"]:
            lines.append(f"| {g['name']} | (could not decide) | - | FAIL | {p} |")
    if "parasitics" in r:
        lines += ["", f"Extracted netlist parasitics: {r['parasitics']}."]
    lines += ["", "Unseen points (slew ns, load pF), never part of a table: "
              + ", ".join(f"({s}, {c})" for s, c in r["unseen_points"]) + "."]
    Path(path).write_text("\n".join(lines) + "\n")

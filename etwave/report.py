"""The short report of a run: per cell and arc the worst figure of each gate, every figure
that failed, pin capacitances, file sizes, with the command and commit that made them.
Every figure of every gate is in results.json beside the report."""
from __future__ import annotations

from pathlib import Path

LIMITS = ("Limits (etwave specification, section \"CI must run this check on every landing\"): kit median at "
          "most 10% (extracted) or 25% (plain), no bound widened (an extracted figure's detail also gives the "
          "plain table's median and the shift against it, as information); unseen points: worst error at most "
          "5% or 2 ps, whichever is larger.  ECSM playback, the pin-capacitance inverter check and OpenSTA "
          "paths are judged at that same limit by this project's choice (the specification names none for "
          "them).  \"x\" figures are the worst point's error divided by that "
          "allowance (at most 1 passes).")


def worst(figures: list[dict]) -> dict | None:
    """The figure with the largest value relative to its limit (a median over its limit, a
    ratio over 1); None for no figure.  Ties keep the first."""
    best = None
    for f in figures:
        scaled = f["value"] / f["limit"] if f["limit"] else f["value"]
        if best is None or scaled > best[0]:
            best = (scaled, f)
    return None if best is None else best[1]


def _fmt(fig: dict | None) -> str:
    if fig is None:
        return "-"
    mark = "" if fig["ok"] else " FAIL"
    if fig["gate"].startswith("kit median"):
        return f"{fig['value']*100:.2f}% of {fig['limit']*100:.0f}%{mark}"
    if fig["limit"] == 1.0:
        return f"{fig['value']:.3f}x{mark}"
    return ("pass" if fig["ok"] else "FAIL")


def _arc_of(subject: str, kind: str) -> str:
    """The arc label inside a figure subject '<kind> <cell> <rel>-><pin> <type>[ when W] <quantity>'."""
    s = subject[len(kind) + 1:] if subject.startswith(kind + " ") else subject
    for tail in (" cell_rise", " cell_fall", " rise_transition", " fall_transition",
                 " rise waveform", " fall waveform"):
        if s.endswith(tail):
            return s[: -len(tail)]
    return s


def parts_table(parts: dict) -> list[str]:
    """The simulation spent per part of the run (results["run"]["parts"]), a table and a blank
    line; nothing for a run that recorded no parts."""
    if not parts:
        return []
    total = sum(p["cpu_seconds"] for p in parts.values()) or 1.0
    out = ["| part of the run | points (from the cache) | worker CPU s | share | wall s |", "|---|---|---|---|---|"]
    for name, p in parts.items():
        out.append(f"| {name} | {p['points']} ({p['cached']}) | {p['cpu_seconds']:.1f} | "
                   f"{p['cpu_seconds'] / total:.1%} | {p['wall_seconds']:.1f} |")
    return out + [""]


def write_report(results: dict, path: Path) -> None:
    r = results
    run = r.get("run", {})
    lines = [
        f"# etwave run: {', '.join(r['cells'])}, corner {r['corner']}",
        "",
        f"Made by `{r['command']}` at commit {r['commit']}.",
        f"ngspice points: {run.get('points', 0)} ({run.get('cached', 0)} from the cache), "
        f"{run.get('workers', 0)} workers, {run.get('cpu_seconds', 0):.1f} worker CPU s, "
        f"{run.get('solve_seconds', 0):.1f} s inside ngspice's tran command, "
        f"{run.get('retries', 0)} runs repeated with a smaller maximum step after 'Timestep too small', "
        f"{run.get('wall_seconds', 0):.1f} s wall for the whole job.",
        "",
        *parts_table(run.get("parts") or {}),
        f"Verdict: {r.get('verdict') or ('every gate passed' if r['ok'] else 'at least one gate FAILED')}.",
        "",
        LIMITS,
        "",
        f"Unseen points: {sum(len(p) for p in r.get('unseen_points', {}).values())}, one in every cell of "
        f"each grid, drawn with seed {r.get('unseen_seed')}.  Grids (input transition ns x load pF; the "
        "kit's axes, the load axis refined in its first interval):",
        "",
        *[f"- {c}: {gr['index_1']} x {gr['index_2']} (kit's load axis {gr['kit_index_2']}), "
          f"{len(r.get('unseen_points', {}).get(c, []))} unseen points" for c, gr in r.get("grids", {}).items()],
        "",
        "## Worst figure per cell and arc",
        "",
        "| netlist | arc | kit median (worst table) | unseen points | sense | ECSM playback |",
        "|---|---|---|---|---|---|",
    ]
    by = {}
    for gate in r["gates"]:
        base, _, kind = gate["name"].rpartition(" (")
        kind = kind.rstrip(")")
        for f in gate["figures"]:
            by.setdefault((kind, _arc_of(f["subject"], kind)), {}).setdefault(base, []).append(f)
    for f in r.get("listed_misses", []):       # a left-out cell's kit-median figures
        kind = f["subject"].split(" ", 1)[0]
        by.setdefault((kind, _arc_of(f["subject"], kind)), {}).setdefault("listed miss", []).append(f)
    for (kind, arc), gs in sorted(by.items()):
        if not any(k in gs for k in ("kit median", "unseen points", "sense", "ECSM playback", "listed miss")):
            continue
        km = _fmt(worst(gs.get("kit median", [])))
        if "listed miss" in gs:
            km = _fmt(worst(gs["listed miss"])).replace(" FAIL", "") + " (listed miss: not written)"
        lines.append(f"| {kind} | {arc} | {km} | "
                     f"{_fmt(worst(gs.get('unseen points', [])))} | {_fmt(worst(gs.get('sense', [])))} | "
                     f"{_fmt(worst(gs.get('ECSM playback', [])))} |")
    lines += ["", "## Other gates", "", "| gate | worst figure | subject | detail |", "|---|---|---|---|"]
    for gate in r["gates"]:
        if gate["name"].split(" (")[0] in ("kit median", "unseen points", "sense", "ECSM playback"):
            continue
        w = worst(gate["figures"])
        lines.append(f"| {gate['name']} | {_fmt(w)} ({len(gate['figures'])} figures) | "
                     f"{w['subject'] if w else '-'} | {(w['detail'] if w else '').replace('|', '/')} |")
    sta = [(gate["name"], f) for gate in r["gates"] if gate["name"].startswith(("OpenSTA paths",
                                                                                 "OpenSTA latch paths"))
           for f in gate["figures"]]
    if sta:
        lines += ["", "OpenSTA paths and latch paths, worst per cell, arc and quantity (arrival and slew at "
                  "the output, both edges):", "", "| netlist | cell and arc | arrival | slew |", "|---|---|---|---|"]
        groups: dict = {}
        for name, f in sta:
            words = f["subject"].split()      # kind u_cell REL->PIN edge quantity
            kind, inst, arc, q = words[0], words[1], words[2], words[-1]
            groups.setdefault((kind, inst, arc), {}).setdefault(q, []).append(f)
        for (kind, inst, arc), qs in sorted(groups.items()):
            lines.append(f"| {kind} | {inst[2:]} {arc} | {_fmt(worst(qs.get('arrival', [])))} | "
                         f"{_fmt(worst(qs.get('slew', [])))} |")
    failed = [(gate["name"], f) for gate in r["gates"] for f in gate["figures"] if not f["ok"]]
    problems = [(gate["name"], p) for gate in r["gates"] for p in gate["problems"]]
    lines += ["", "## Figures that failed and checks that could not decide", ""]
    if not failed and not problems:
        lines.append("None.")
    for name, f in failed:
        lines.append(f"- FAIL {name}: {f['subject']}: {_fmt(f)} ({f['detail']})")
    for name, p in problems:
        lines.append(f"- COULD NOT DECIDE {name}: {p}")
    if r.get("left_out"):
        lines += ["", "Left out of the written library (listed misses, on the unmet list): "
                  + "; ".join(f"{kind}: {', '.join(cells)}" for kind, cells in r["left_out"].items())
                  + ".  Their figures (kit median, and unseen pairs where a table is listed by them), every one:", ""]
        lines += [f"- {f['subject']}: {_fmt(f).replace(' FAIL', '')}{'' if f['ok'] else ' (misses)'}"
                  for f in r.get("listed_misses", [])]
    if r.get("check_copies"):
        lines += ["", "Read by the OpenSTA checks from a check copy in the run folder (left out of the written "
                  "library, so that OpenSTA's reading of their tables is still judged against ngspice): "
                  + "; ".join(f"{kind}: {', '.join(cells)}" for kind, cells in r["check_copies"].items()) + "."]
    if r.get("not_judged"):
        lines += ["", "Not judged, with the reason:", ""]
        lines += [f"- {x}" for x in r["not_judged"]]
    lines += ["", "## Input pin capacitance (pF) and its error against the kit's shipped value", "",
              "rise and fall: the charge up to the input threshold; the ranges' upper ends: the whole "
              "edge's charge (OpenSTA's max-delay value).", "",
              "| netlist | cell | pin | rise | fall | capacitance | shipped | error | rise range max | fall range max |",
              "|---|---|---|---|---|---|---|---|---|---|"]

    def _hi(rng):
        return f"{rng[1]:.5f}" if rng else "-"
    for kind, cells in r.get("pincaps", {}).items():
        for cell, pins in cells.items():
            for pin, c in pins.items():
                lines.append(f"| {kind} | {cell} | {pin} | {c['rise']:.5f} | {c['fall']:.5f} | "
                             f"{c['capacitance']:.5f} | {c['shipped'][0]:.5f} | "
                             f"{c['rel_error']['capacitance']*100:+.1f}% | {_hi(c.get('rise_range'))} | "
                             f"{_hi(c.get('fall_range'))} |")
    lines += ["", "## Files", ""]
    for kind, files in r.get("files", {}).items():
        for cell, f in files.items():
            lines.append(f"- {kind}: {f['path']}, {f['bytes']} bytes")
    if r.get("parasitics"):
        lines += ["", "Extracted netlist parasitics: " + "; ".join(f"{c}: {p}" for c, p in r["parasitics"].items())]
    lines += constraint_section(r)
    Path(path).write_text("\n".join(lines) + "\n")


def constraint_section(r: dict) -> list[str]:
    """Per constraint table: kit median, unseen-pair verdict and worst side ratio, the OpenSTA
    check where it ran, probes spent, pulse floors and failed runs."""
    from .constraint import MAX_PROBES, PUSHOUT, RESOLUTION_S
    scope = r.get("constraint_scope", "none")
    out = ["", "## Constraint arcs", ""]
    if scope == "none" or not r.get("constraints"):
        return out + [f"Scope {scope}: no constraint arc was characterised in this run."]
    out += [f"Scope `{scope}` (etwave.conjob: `sample` is CI's fixed sample, `all` every table the logic "
            f"derives).  Each value: bisection with false-position steps on the push-out (etwave.search) to "
            f"{RESOLUTION_S * 1e12:g} ps, at most "
            f"{MAX_PROBES} probes, push-out criterion {PUSHOUT:.0%} (etwave.constraint).  Unseen pairs: "
            f"the worst side ratio (the criterion's measure over its limit on the side that must pass, "
            f"the limit over the measure on the side that must fail; at most 1 passes).", "",
            "Each value is the worst over the table's side states (etwave.constraint.state_specs): the "
            "states column gives how many, and at how many points each was the worst.", "",
            "| netlist | table | kit median | unseen pairs | side states (worst at points) | probes (per point) | "
            "floors | could not run |",
            "|---|---|---|---|---|---|---|---|"]
    figs: dict = {}
    for gate in r["gates"]:
        base = gate["name"].rsplit(" (", 1)[0]
        if base.startswith("constraint"):
            for f in gate["figures"]:
                figs.setdefault((base, f["subject"]), f)
    for f in r.get("listed_misses", []):     # a listed table's figures, by the gate that judged them
        figs.setdefault(("listed " + f["gate"].rsplit(" (", 1)[0], f["subject"]), f)
    for kind, recs in r["constraints"].items():
        for rec in recs:
            subj = f"{kind} {rec['table']}"
            cells = []
            for gate, listed, fmt in (
                    ("constraint kit median", "listed constraint listed kit median",
                     lambda f: f"{f['value'] * 100:.2f}% of {f['limit'] * 100:.0f}%" + ("" if f["ok"] else " MISS")),
                    ("constraint unseen pairs", "listed constraint unseen pairs",
                     lambda f: f"{f['value']:.3f}x" + ("" if f["ok"] else " FAIL"))):
                f = figs.get((gate, subj))
                if f is None and (listed, subj) in figs:
                    f = figs[(listed, subj)]
                    cells.append(fmt(f) + " (listed miss: not written)")
                else:
                    cells.append("-" if f is None else fmt(f))
            kmt, unt = cells
            n = len(rec["values"]) * (len(rec["values"][0]) if isinstance(rec["values"][0], list) else 1)
            wsp = rec.get("worst_state_points", {})
            sts = f"{len(rec.get('states', []))}: " + ", ".join(f"{k} ({v})" for k, v in wsp.items() if v)
            out.append(f"| {kind} | {rec['table']} | {kmt} | {unt} | {sts} | {rec['probes']} ({rec['probes'] / n:.1f}) | "
                       f"{rec['floors']} | {rec['failed_runs']} |")
    cnr = [e for recs in r["constraints"].values() for rec in recs for e in rec.get("could_not_run", [])]
    if cnr:
        out += ["", f"Points that could not run ({len(cnr)}; their tables are not written):", ""]
        out += [f"- {e}" for e in cnr]
    details = [(k, f) for k, f in figs.items() if k[0] == "constraint kit median"]
    if details:
        out += ["", "Kit median details (shipped values near zero, the median without them):", ""]
        out += [f"- {f['subject']}: {f['detail']}" for _, f in details]
    return out

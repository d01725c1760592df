"""A fresh-seed score: new unseen points and slew pairs, drawn with a seed of the caller's.

    python -m etwave score --seed N [--cells C,...] [--kinds plain,extracted]
                           [--constraints none|sample|all] [--out out/score-N]

The unseen-point and unseen-pair gates of the main job draw their points once, with fixed
seeds, and the constraint grids were refined until that draw passed: those gates no longer
test the grid on points that its refinement never saw.  This command draws other points
with seed N (one off-grid (slew, load) point in every cell of every delay grid; one slew
pair in every cell of the kit's constraint grid and one in every interval of each refined
axis), simulates them directly and prints, per arc and table, the worst fraction of the
allowance (5% or 2 ps, whichever is larger: the etwave specification's limit for points the
fit never saw) with the point behind it.

The tables it judges are characterised as the job characterises them (the same decks: from
the cache after a job has run) and judged as held in memory, before writing rounds them to
4 significant digits (at most 0.1%).  A score is not a gate: it never fails CI and its exit
status is 0 whatever the fractions, 2 when it could not run.  A miss it finds goes on the
unmet list by name, with the seed and the point (README, section "Gates").
"""
from __future__ import annotations

import argparse
import json
import sys
from dataclasses import asdict
from pathlib import Path

from . import conjob, job, netlists
from .gates import GateResult
from .ngspice import RunStats


def delay_score(kind: str, cells, info, nets, corner, header, run_root: Path, workers, stats) -> GateResult:
    """The unseen-point gate's figures at the info's points (drawn with the score's seed)."""
    grids = {c: info[c]["grid"] for c in cells}
    unseen = {c: info[c]["unseen"] for c in cells}
    res, direct, _ = job.characterise_kind(kind, cells, info, nets, corner, header, run_root, workers, stats,
                                           grids, unseen)
    tables = {c: job.Tables(list(grids[c][0]), list(grids[c][1]), {r.arc.key: r for r in res[c]},
                            header.time_unit) for c in cells}
    return job.gate_unseen(kind, tables, direct, unseen)


def constraint_score(kind: str, cells, info, nets, corner, header, shipped, run_root: Path, workers, stats,
                     scope: str, seed: int) -> GateResult | None:
    """The unseen-pair gate's figures at pairs drawn with the score's seed, on the tables of
    the scope as characterised (in memory)."""
    results = {"not_judged": [], "listed_misses": []}
    tables, _, _ = conjob.characterise_kind(kind, cells, info, nets, corner, header, shipped, run_root, workers,
                                            stats, scope, results)
    if not tables:
        return None
    coarse = conjob.kit_axes(shipped, tables[0].spec.arc.cell)[0]
    plan = conjob.plan_unseen(tables, header, coarse, seed=seed)
    checks = conjob.plan_checks(plan)
    conjob.con.run_checks(checks, nets, kind, corner, header, run_root, workers=workers, stats=stats)
    return conjob.gate_unseen(kind, plan)


def lines(g: GateResult) -> list[str]:
    """One line per figure, worst first: fraction of the allowance and the point behind it."""
    out = [f"{g.name}: {len(g.figures)} figures, {sum(not f.ok for f in g.figures)} over 1"]
    for f in sorted(g.figures, key=lambda f: -f.value):
        out.append(f"  {f.value:7.3f}  {'MISS' if not f.ok else 'ok  '}  {f.subject}: {f.detail}")
    out += [f"  COULD NOT DECIDE: {p}" for p in g.problems]
    return out


def score(seed: int, cells, kinds, constraints: str, out: Path, workers=None) -> dict:
    corner, shipped, header, info = job.inputs(job.DEFAULT_CORNER, cells, seed=seed)
    stats = RunStats()
    out = Path(out).resolve()
    gates = []
    for kind in kinds:
        nets = {c: job.netlist_of(kind, c, out / kind / "netlist" / c) for c in cells}
        gates.append(delay_score(kind, cells, info, nets, corner, header, out / kind / "runs", workers, stats))
        if constraints != "none":
            g = constraint_score(kind, cells, info, nets, corner, header, shipped, out / kind / "runs", workers,
                                 stats, constraints, seed)
            if g is not None:
                gates.append(g)
    res = {"seed": seed, "cells": list(cells), "kinds": list(kinds), "constraints": constraints,
           "commit": job.git_commit(), "points": stats.points, "cached": stats.cached,
           "gates": [dict(name=g.name, problems=g.problems, figures=[asdict(f) for f in g.figures]) for g in gates]}
    out.mkdir(parents=True, exist_ok=True)
    (out / "score.json").write_text(json.dumps(res, indent=1, default=job._json))
    for g in gates:
        print("\n".join(lines(g)))
    return res


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m etwave score", description=__doc__.split("\n\n")[0])
    ap.add_argument("--seed", type=int, required=True)
    ap.add_argument("--cells", default=",".join(job.CELLS))
    ap.add_argument("--kinds", default="plain,extracted")
    ap.add_argument("--constraints", default="none", choices=conjob.SCOPES)
    ap.add_argument("--out", default=None)
    ap.add_argument("--workers", type=int, default=None)
    a = ap.parse_args(argv)
    out = Path(a.out or f"out/score-{a.seed}")
    cells = tuple(c for c in a.cells.split(",") if c)
    kinds = tuple(k for k in a.kinds.split(",") if k)
    if not cells or any(c not in job.CELLS for c in cells):
        return job.could_not_run(out, "score", f"cells {list(cells)}: known {', '.join(job.CELLS)}")
    if not kinds or any(k not in netlists.KINDS for k in kinds):
        return job.could_not_run(out, "score", f"netlist kinds {list(kinds)}: known {', '.join(netlists.KINDS)}")
    if a.seed in (job.UNSEEN_SEED, conjob.UNSEEN_SEED):
        return job.could_not_run(out, "score", f"seed {a.seed} is a gate's own draw; a score needs another")
    try:
        score(a.seed, cells, kinds, a.constraints, out, a.workers)
    except (*job.COULD_NOT_RUN, OSError) as e:
        return job.could_not_run(out, "score", f"{type(e).__name__}: {e}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Benchmark: CPU seconds per simulated point of each kind, on fixed counts of points, with an
empty cache, at typ 1.20 V 25 C on sg13g2_dfrbp_1's plain netlist:

- delay points: its stimulus plans (outputs Q and Q_N) on its grid; also points per
  core-second and the share of time outside ngspice's own solve (the tran command);
- constraint probes: D setup_rising rise_constraint at the kit's four constrained slews (the
  related slew 0.0966 ns), each at three separations around its boundary, with the relaxed
  probe of each point;
- ECSM playback driver runs (the cell driving the receiver's D pin: the expensive half of a
  playback point; the PWL run drives the receiver alone) at four grid points;

and, where `make test` left build/test-sample/results.json, that sample job's worker CPU per part
(a clean CI's figures come from a clean clone's run: its report gives the same table).

    python -m etwave.bench [--workers N]

This is a measurement printed for people; no test judges it by time.
"""
from __future__ import annotations

import argparse
import os
import tempfile
import time
from pathlib import Path

from . import characterise as ch, constraint as con, derive, job, kit, logic, netlists, playback
from .ngspice import Point, simulate
from .report import parts_table
from .stimulus import plans_for_cell
from .corner import get
from .liberty import parse_file, read_header
from .ngspice import RunStats, default_workers


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m etwave.bench")
    ap.add_argument("--workers", type=int, default=default_workers())
    a = ap.parse_args(argv)
    corner = get(job.DEFAULT_CORNER)
    shipped = parse_file(kit.liberty(corner.kit_lib))
    header = read_header(shipped)
    cell = job.FLOPS[0]
    lg = logic.cell_logic(shipped, cell)
    plans = plans_for_cell(lg, derive.derive(lg))
    i1, i2 = job.our_grid(*job.kit_axes(shipped, cell))
    pts = [(a, b) for a in i1 for b in i2]
    with tempfile.TemporaryDirectory(prefix="etwave-bench-") as d:
        os.environ["ETWAVE_CACHE"] = str(Path(d) / "cache")     # empty: every point is simulated
        net = netlists.plain(cell, Path(d) / "netlist")
        st = RunStats()
        t0 = time.perf_counter()
        ch.run_plans([(p, net, pts) for p in plans], "plain", corner, header, Path(d) / "runs",
                     workers=a.workers, stats=st, progress=lambda *x: None)
        wall = time.perf_counter() - t0
        # constraint probes: three separations around each point's boundary, and the relaxed one
        spec = next(s for s in con.probe_specs(lg, derive.derive(lg))
                    if (s.arc.pin, s.arc.timing_type, s.table) == ("D", "setup_rising", "rise_constraint"))
        checks = [con.Check(spec, sc, 0.0966, v * 1e-12) for sc in (0.0186, 0.51636, 1.263, 2.5074)
                  for v in (60.0, 120.0, 240.0)]
        sc_st = RunStats()
        con.run_checks(checks, net, "plain", corner, header, Path(d) / "runs_c", workers=a.workers, stats=sc_st,
                       progress=lambda *x: None)
        # playback driver runs: the plan of Q's clock arc with the receiver on its output
        rx = netlists.plain(playback.RECEIVER, Path(d) / "receiver")
        plan = next(p for p in plans if p.pin == "Q")
        deck = playback.driver_deck(plan, net, "plain", rx, corner)
        jobs = []
        for sl, ld in ((i1[0], i2[0]), (i1[2], i2[4]), (i1[4], i2[6]), (i1[-1], i2[-1])):
            pt = ch.plan_point(plan, sl, ld, header, corner, label="driver ")
            # the vectors of playback.playback_jobs' driver run
            vec = ("time", "v(dq)", "v(x2.db)", *sorted({f"v({e.arc.related_pin.lower()})" for e in plan.events}))
            jobs.append((deck, Point(label=pt.label, params=pt.params, tran=pt.tran, tstop=pt.tstop, vectors=vec)))
        pb_st = RunStats()
        simulate(jobs, Path(d) / "runs_p", workers=a.workers, stats=pb_st, progress=lambda *x: None)
    core_s = wall * st.workers
    cores = len(os.sched_getaffinity(0)) if hasattr(os, "sched_getaffinity") else os.cpu_count()
    print(f"delay points: {st.points} simulated with {st.workers} workers on {cores} cores, wall {wall:.1f} s")
    print(f"  worker CPU per delay point: {st.cpu_seconds / st.points:.3f} s")
    print(f"  points per core-second: {st.points / core_s:.3f}")
    print(f"  worker CPU {st.cpu_seconds:.1f} s; inside ngspice's tran command {st.solve_seconds:.1f} s")
    print(f"  share of worker time outside ngspice's solve: {1 - st.solve_seconds / core_s:.1%} "
          f"(of worker CPU time: {max(0.0, 1 - st.solve_seconds / st.cpu_seconds):.1%})")
    print(f"constraint probes: {sc_st.points}; worker CPU per probe: {sc_st.cpu_seconds / sc_st.points:.3f} s")
    print(f"playback driver runs: {pb_st.points}; worker CPU per run: {pb_st.cpu_seconds / pb_st.points:.3f} s")
    ci = Path(__file__).resolve().parent.parent / "build" / "test-sample" / "results.json"
    if ci.is_file():
        import json
        run = json.loads(ci.read_text()).get("run", {})
        print(f"the sample job of the last `make test` in this checkout ({ci}; its cache may have held "
              f"points): {run.get('cpu_seconds', 0):.1f} worker CPU s, by part:")
        print("\n".join(parts_table(run.get("parts") or {})) or "  (that run recorded no parts)")
    else:
        print(f"no CI sample run to split ({ci} is missing: `make test` makes it)")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())

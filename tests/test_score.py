"""The fresh-seed score (etwave.score): its draws differ from the gates' fixed ones and lie one
in every grid cell, its printed order is worst first in both orders of its input, and it
refuses what it cannot run (exit 2).  The score itself simulates; it is run by its command,
never in CI (a random draw is a score, not a gate)."""
from __future__ import annotations

import json

import pytest

from etwave import conjob, job, score
from etwave.gates import Figure, GateResult

I1 = [0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074]
I2 = [0.001, 0.0029, 0.0082, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3]


def _cells_of(pts, a1, a2):
    out = set()
    for s, c in pts:
        i = next(k for k in range(len(a1) - 1) if a1[k] < s < a1[k + 1])
        j = next(k for k in range(len(a2) - 1) if a2[k] < c < a2[k + 1])
        out.add((i, j))
    return out


def test_a_fresh_seed_draws_other_points_one_in_every_grid_cell():
    fixed = job.unseen_points(I1, I2)
    fresh = job.unseen_points(I1, I2, seed=7)
    assert not set(fixed) & set(fresh)
    n = (len(I1) - 1) * (len(I2) - 1)
    assert len(_cells_of(fresh, I1, I2)) == len(fresh) == n
    ax = conjob.our_axis([0.0186, 0.51636, 1.263, 2.5074])
    f1 = conjob.unseen_pairs(ax, ax, coarse=[0.0186, 0.51636, 1.263, 2.5074])
    f2 = conjob.unseen_pairs(ax, ax, seed=7, coarse=[0.0186, 0.51636, 1.263, 2.5074])
    assert len(f1) == len(f2) and not set(f1) & set(f2)


@pytest.mark.parametrize("order", [0, 1])
def test_the_score_prints_the_worst_first(order):
    figs = [Figure("g", "a", 0.40, 1.0, True, "at 1"), Figure("g", "b", 1.20, 1.0, False, "at 2"),
            Figure("g", "c", 0.90, 1.0, True, "at 3")]
    g = GateResult("unseen points (plain)", figs[::-1] if order else figs)
    out = score.lines(g)
    assert out[0] == "unseen points (plain): 3 figures, 1 over 1"
    assert [line.split()[2].rstrip(":") for line in out[1:]] == ["b", "c", "a"]
    assert "MISS" in out[1] and "MISS" not in out[2] + out[3]


@pytest.mark.parametrize("argv,why", [
    (["--seed", str(job.UNSEEN_SEED)], "a gate's own draw"),
    (["--seed", str(conjob.UNSEEN_SEED)], "a gate's own draw"),
    (["--seed", "3", "--cells", "sg13g2_inv_1"], "cells ['sg13g2_inv_1']"),
    (["--seed", "3", "--kinds", "nokit"], "netlist kinds ['nokit']"),
])
def test_the_score_refuses_what_it_cannot_run(tmp_path, argv, why):
    out = tmp_path / "s"
    assert score.main(argv + ["--out", str(out)]) == 2
    assert why in json.loads((out / "results.json").read_text())["verdict"]

"""The README's first command, `make sample`, when the job cannot run: it stops with make's
failure status and leaves a results.json whose verdict says "could not run: <cause>" (the
job's own status is 2; make reports any failing recipe as 2).  No simulation runs: each case
stops before the first ngspice point."""
from __future__ import annotations

import json
import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def make_sample(out: Path, args: str, env_extra: dict | None = None) -> tuple[int, str]:
    env = dict(os.environ)
    env.update(env_extra or {})
    r = subprocess.run(["make", "-C", str(ROOT), "sample", f"OUT={out}", f"ARGS={args}"], env=env,
                       capture_output=True, text=True, timeout=600)
    return r.returncode, r.stdout + r.stderr


def verdict(out: Path) -> str:
    return json.loads((out / "results.json").read_text())["verdict"]


def test_a_bad_cell_name(tmp_path):
    rc, said = make_sample(tmp_path / "out", "--cells nokit_dff_1")
    assert rc == 2, said
    assert verdict(tmp_path / "out").startswith("could not run: cells ['nokit_dff_1'] are not among the cells")
    assert "could not run" in said


def test_a_missing_tool(tmp_path):
    """PATH holds every tool the job uses but OpenSTA: the job stops before simulating."""
    bin_ = tmp_path / "bin"
    bin_.mkdir()
    for t in ("make", "ngspice", "yosys", "magic", "netgen", "git", "ldconfig"):
        w = shutil.which(t) or shutil.which(t, path="/sbin:/usr/sbin")
        assert w, f"{t} is needed for this test"
        (bin_ / t).symlink_to(w)
    rc, said = make_sample(tmp_path / "out", "--cells sg13g2_dfrbp_1 --kinds plain --constraints none",
                           {"PATH": str(bin_)})
    assert rc == 2, said
    v = verdict(tmp_path / "out")
    assert v.startswith("could not run: ToolMissingError: missing: ") and "sta is not on PATH" in v, v


def test_an_output_folder_that_cannot_be_written(tmp_path):
    """A file where the output folder should be: nothing can be written there, not even
    results.json; the job still stops with a could-not-run message and make fails."""
    blocker = tmp_path / "file"
    blocker.write_text("a file, not a folder")
    rc, said = make_sample(blocker / "out", "--cells sg13g2_dfrbp_1 --kinds plain --constraints none")
    assert rc == 2, said
    assert "could not run" in said and "results.json could not be written" in said

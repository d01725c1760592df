"""Planted faults (etwave specification, section "Planted faults", and the CI paragraph).

Each fault is a patch in tests/patches/ that says in its first lines that it is a
deliberate test bug.  A test copies the tracked project files into a temporary folder,
applies the patch there, runs the sample job in the copy on the cell the fault is about, in
the scope CI runs (the extracted netlist, from which the product is made, with every gate;
the plain netlist's kit median and sense gates), and asserts that the job
finished (no simulator error: results.json is written and the exit status is 1, 'a gate
failed') and that the expected gate fails on the faulty arc by a value outside its
tolerance, while the other gates pass.  The copy shares the ngspice cache, so only the
points that the fault changes are simulated again.
"""
from __future__ import annotations

import json
import re
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
PATCHES = ROOT / "tests" / "patches"


def project_copy(dst: Path) -> Path:
    out = subprocess.run(["git", "ls-files", "-z"], cwd=ROOT, capture_output=True, timeout=60)
    if out.returncode != 0:
        pytest.fail(f"git ls-files failed in {ROOT}: {out.stderr.decode()}")
    files = [f for f in out.stdout.decode().split("\0") if f]
    if "etwave/job.py" not in files:
        pytest.fail("etwave/job.py is not tracked: the copy would not be the project")
    for f in files:
        src = ROOT / f
        if src.is_file():
            (dst / f).parent.mkdir(parents=True, exist_ok=True)
            shutil.copy2(src, dst / f)
    return dst


def apply_patch(copy: Path, name: str) -> None:
    """Apply a patch exactly: every hunk at its stated lines, no offset and no fuzz (a patch
    that has drifted from the code fails here, never applies somewhere else)."""
    patch = PATCHES / name
    head = "\n".join(patch.read_text().splitlines()[:5]).lower()
    assert "deliberate test bug" in head, f"{name} does not say in its first lines that it is a deliberate test bug"
    dry = subprocess.run(["patch", "-p1", "--dry-run", "--fuzz=0", "-i", str(patch)], cwd=copy,
                         capture_output=True, text=True, timeout=60)
    said = dry.stdout + dry.stderr
    assert dry.returncode == 0 and "offset" not in said.lower() and "fuzz" not in said.lower(), \
        f"{name} does not apply exactly: {said}"
    r = subprocess.run(["patch", "-p1", "--fuzz=0", "-i", str(patch)], cwd=copy, capture_output=True, text=True,
                       timeout=60)
    assert r.returncode == 0, f"{name} did not apply: {r.stdout}{r.stderr}"


@pytest.mark.parametrize("name", sorted(p.name for p in PATCHES.glob("*.patch")))
def test_every_patch_applies_exactly_to_the_project(tmp_path, name):
    copy = project_copy(tmp_path / "proj")
    apply_patch(copy, name)


def test_a_patch_that_has_drifted_is_refused(tmp_path):
    """The same patch against a file with one more line above its hunk: it would apply with an
    offset, so apply_patch refuses it."""
    copy = project_copy(tmp_path / "proj")
    name = "wrong_timing_sense_dfrbpq_2.patch"
    target = copy / "etwave" / "libwrite.py"
    target.write_text("# one more line\n" + target.read_text())
    with pytest.raises(AssertionError, match="does not apply exactly"):
        apply_patch(copy, name)


def run_sample(copy: Path, out: Path, kinds: str, cells: str, constraints: str = "none",
               env_extra: dict | None = None) -> tuple[int, dict, str]:
    env = dict(os.environ)
    env["ETWAVE_CACHE"] = os.environ.get("ETWAVE_CACHE", str(ROOT / "build" / "cache"))
    env["PDK"] = "ihp-sg13g2"
    env.update(env_extra or {})
    r = subprocess.run([sys.executable, "-m", "etwave", "sample", "--kinds", kinds, "--cells", cells,
                        "--plain", "kit", "--constraints", constraints, "--out", str(out)], cwd=copy, env=env,
                       capture_output=True, text=True, timeout=3600)
    res = out / "results.json"
    assert res.is_file(), f"the job wrote no results (a crash or simulator error?):\n{r.stderr[-3000:]}"
    assert "Traceback" not in r.stderr, r.stderr[-3000:]
    return r.returncode, json.loads(res.read_text()), r.stderr


def gate(results: dict, name: str) -> dict:
    found = [g for g in results["gates"] if g["name"] == name]
    assert len(found) == 1, f"gate {name} ran {len(found)} times"
    return found[0]


def other_gates_pass(res: dict, but: str) -> None:
    for g in res["gates"]:
        if g["name"] != but:
            assert g["ok"], f"{g['name']} should not be what catches this fault: " \
                            f"{[f['subject'] for f in g['figures'] if not f['ok']]} {g['problems']}"


def test_unpatched_copy_passes(tmp_path):
    """The copy mechanism itself: without a patch, every gate passes in the copy (the cell and
    netlist of the ECSM faults below)."""
    copy = project_copy(tmp_path / "proj")
    rc, res, err = run_sample(copy, tmp_path / "out", "plain,extracted", "sg13g2_dfrbpq_2")
    assert rc == 0 and res["ok"], [(g["name"], g["problems"]) for g in res["gates"] if not g["ok"]]


def test_fault_ecsm_time_unit_x1000(tmp_path):
    copy = project_copy(tmp_path / "proj")
    apply_patch(copy, "ecsm_time_unit_x1000.patch")
    rc, res, err = run_sample(copy, tmp_path / "out", "plain,extracted", "sg13g2_dfrbpq_2")
    assert rc == 1 and not res["ok"]
    pb = gate(res, "ECSM playback (extracted)")
    assert not pb["problems"], pb["problems"]
    assert pb["figures"]
    for f in pb["figures"]:
        # crossing times off by about 1000x: far outside the 5 % / 2 ps allowance
        assert not f["ok"] and f["value"] > 100, f
    other_gates_pass(res, "ECSM playback (extracted)")


def test_fault_ecsm_rise_fall_swapped_on_dfrbpq_2(tmp_path):
    copy = project_copy(tmp_path / "proj")
    apply_patch(copy, "ecsm_rise_fall_swapped_dfrbpq_2.patch")
    rc, res, err = run_sample(copy, tmp_path / "out", "plain,extracted", "sg13g2_dfrbpq_2")
    assert rc == 1 and not res["ok"]
    pb = gate(res, "ECSM playback (extracted)")
    assert not pb["problems"], pb["problems"]
    figs = {f["subject"]: f for f in pb["figures"]}
    clk = "extracted sg13g2_dfrbpq_2 CLK->Q rising_edge"
    # the two waveforms of the swapped arc leave the allowance ...
    for edge in ("rise", "fall"):
        f = figs[f"{clk} {edge} waveform"]
        assert not f["ok"] and f["value"] > 1.0, f
    # ... and the clear arc of the same pin, whose waveform is not swapped, stays inside it
    assert figs["extracted sg13g2_dfrbpq_2 RESET_B->Q clear fall waveform"]["ok"]
    other_gates_pass(res, "ECSM playback (extracted)")


def test_fault_nmos_length_doubled(tmp_path):
    copy = project_copy(tmp_path / "proj")
    apply_patch(copy, "nmos_length_doubled.patch")
    rc, res, err = run_sample(copy, tmp_path / "out", "plain,extracted", "sg13g2_dfrbp_1")
    net = (tmp_path / "out" / "extracted" / "netlist" / "sg13g2_dfrbp_1" / "extract" /
           "sg13g2_dfrbp_1_sim.spice").read_text()
    pulldown = [l for l in net.splitlines() if "sg13_lv_nmos" in l and {l.split()[1], l.split()[3]} == {"Q", "VSS"}]
    assert len(pulldown) == 1 and "l=2.6e-07" in pulldown[0], f"the patch did not take effect: {pulldown}"
    assert rc == 1 and not res["ok"]
    km = gate(res, "kit median (extracted)")
    assert not km["problems"], km["problems"]
    figs = {f["subject"].split(" ", 1)[1]: f for f in km["figures"]}
    # Q falling is pulled down by that NMOS: the CLK->Q fall_transition leaves the extracted
    # netlist's limit of 10% ...
    f = figs["sg13g2_dfrbp_1 CLK->Q rising_edge fall_transition"]
    assert not f["ok"] and f["limit"] == 0.10 and f["value"] > 0.10, f
    # ... and Q rising, which that NMOS does not drive, stays inside it, as does Q_N
    for q in ("cell_rise", "rise_transition"):
        assert figs[f"sg13g2_dfrbp_1 CLK->Q rising_edge {q}"]["ok"]
    for name, fig in figs.items():
        if "->Q_N" in name:
            assert fig["ok"], name
    # LVS judges the layout (not patched) and passes; the netlist the job simulated no
    # longer has the LVS'd devices, and that figure fails too.
    lvs = {f["subject"]: f["ok"] for f in gate(res, "LVS (extracted)")["figures"]}
    assert lvs == {"sg13g2_dfrbp_1 layout against the kit's CDL": True,
                   "sg13g2_dfrbp_1 simulated netlist's devices equal the LVS'd netlist's": False}


def test_fault_wrong_timing_sense(tmp_path):
    copy = project_copy(tmp_path / "proj")
    apply_patch(copy, "wrong_timing_sense_dfrbpq_2.patch")
    rc, res, err = run_sample(copy, tmp_path / "out", "plain,extracted", "sg13g2_dfrbpq_2")
    assert rc == 1 and not res["ok"]
    se = gate(res, "sense (extracted)")
    assert not se["problems"], se["problems"]
    figs = {f["subject"]: f for f in se["figures"]}
    bad = figs["extracted sg13g2_dfrbpq_2 RESET_B->Q clear"]
    # the simulation shows Q falling as RESET_B falls: positive_unate, not what was written
    assert not bad["ok"] and "written clear/negative_unate, simulated clear/positive_unate" in bad["detail"], bad
    assert figs["extracted sg13g2_dfrbpq_2 CLK->Q rising_edge"]["ok"]
    # the tables are untouched: the accuracy gates and the playback pass on every arc
    for name in ("kit median (extracted)", "unseen points (extracted)", "ECSM playback (extracted)"):
        assert gate(res, name)["ok"], name
    # OpenSTA reads a flop's clear sense: with the wrong one it times no RESET_B->Q fall path,
    # where ngspice shows one, and the path check misses on that arc alone (a verdict, not a
    # report it could not read: the job's status is 1, not 2)
    st = gate(res, "OpenSTA paths (extracted)")
    assert not st["problems"], st["problems"]
    assert sorted(f["subject"] for f in st["figures"] if not f["ok"]) == [
        "extracted u_sg13g2_dfrbpq_2 RESET_B->Q fall arrival", "extracted u_sg13g2_dfrbpq_2 RESET_B->Q fall slew"]
    assert res["verdict"].startswith("a gate missed")


def test_fault_wrong_timing_sense_on_a_latch_d_to_q(tmp_path):
    """Issue 6's fault: the D->Q arc of sg13g2_dllrq_1 written negative_unate.  The sense
    gate catches it by the simulated edges at every grid point, on the file the writer wrote
    (sg13g2_dllrq_1 is left out of the extracted library, a listed miss: the gates read its
    check copy, which the same writer writes).  The OpenSTA latch path check, run here on the
    same files, does not: OpenSTA 3.1.0 takes a latch's D->Q sense from its latch group's
    data_in (UNMET.md), and this test asserts that it passes, so that a change of that
    behaviour shows."""
    copy = project_copy(tmp_path / "proj")
    apply_patch(copy, "wrong_timing_sense_latch_d_q.patch")
    cells = "sg13g2_dfrbp_1,sg13g2_dlhq_1,sg13g2_dllrq_1,sg13g2_slgcp_1"
    rc, res, err = run_sample(copy, tmp_path / "out", "plain,extracted", cells)
    assert rc == 1 and not res["ok"]
    se = gate(res, "sense (extracted)")
    assert not se["problems"], se["problems"]
    figs = {f["subject"]: f for f in se["figures"]}
    bad = figs["extracted sg13g2_dllrq_1 D->Q combinational"]
    assert not bad["ok"] and bad["value"] > bad["limit"]
    assert "written combinational/negative_unate, simulated combinational/positive_unate" in bad["detail"], bad
    assert [s for s, f in figs.items() if not f["ok"]] == ["extracted sg13g2_dllrq_1 D->Q combinational"]
    assert gate(res, "OpenSTA latch paths (extracted)")["ok"]
    other_gates_pass(res, "sense (extracted)")



# ---- a run that could not run is never a verdict (the integrity issue, item 1)
# one_run_could_not_run.patch makes the runs of chosen points end as if ngspice could not finish
# them; the job must name each and exit 2 (could not run), never 0 or 1.  The copy shares the
# cache, so the other points of sg13g2_dfrbp_1 (CI's sample cell of these checks) are not
# simulated again.
SETUP = "sg13g2_dfrbp_1 CLK->D setup_rising rise_constraint"
HOLD = "sg13g2_dfrbp_1 CLK->D hold_rising fall_constraint"
STATE = "[RESET_B=1]"            # the one side state of both tables: probes and problems name it


def _first_unseen_pair() -> tuple[float, float]:
    from etwave import conjob, kit
    from etwave.liberty import parse_file
    k1, _ = conjob.kit_axes(parse_file(kit.liberty("sg13g2_stdcell_typ_1p20V_25C")), "sg13g2_dfrbp_1")
    ax = conjob.our_axis(k1)
    return conjob.unseen_pairs(ax, ax, coarse=k1)[0]


def _could_not_run(tmp_path, chosen: list[str], constraints="sample"):
    copy = project_copy(tmp_path / "proj")
    apply_patch(copy, "one_run_could_not_run.patch")
    return run_sample(copy, tmp_path / "out", "extracted", "sg13g2_dfrbp_1", constraints,
                      {"ETWAVE_TEST_FAIL": ";;".join(chosen)})


def test_a_delay_point_that_could_not_run_exits_2(tmp_path):
    rc, res, err = _could_not_run(tmp_path, ["slew=0.0186 load=0.001|first"], constraints="none")
    assert rc == 2 and res["ok"] is False, (rc, res.get("verdict"))
    assert res["verdict"].startswith("could not run: SimulationError: deck seq_sg13g2_dfrbp_1_"), res["verdict"]
    assert "slew=0.0186 load=0.001" in res["verdict"] and "deliberate test bug" in res["verdict"]


def test_a_search_an_unseen_side_and_an_opensta_case_that_could_not_run(tmp_path):
    """One run, three points that could not run: the first probe of the hold table's search at
    its corner (2.5074, 2.5074) ns, the setup table's probe at its first unseen pair plus the
    allowance, and the OpenSTA check's ngspice probe of the setup table's inside pair on the
    side that must fail.  Each gate that reads one cannot decide; the hold table is not
    written; the job exits 2.  The delay gates are untouched and pass."""
    sc_, sr_ = _first_unseen_pair()
    rc, res, err = _could_not_run(tmp_path, [
        f"{HOLD} {STATE} extracted slew_c=2.5074 slew_r=2.5074 value=|first",
        f"{SETUP} extracted slew_c={sc_:g} slew_r={sr_:g} value=|mid",
        f"{SETUP} extracted slew_c=0.2137 slew_r=0.8121 value=|min"])
    assert rc == 2 and res["verdict"].startswith("could not run: "), (rc, res["verdict"])
    km = gate(res, "constraint kit median (extracted)")
    assert any(p.startswith(f"{HOLD}: could not be characterised: ") and "could not run" in p
               and "2.5074" in p for p in km["problems"]), km["problems"]
    rec = next(r for r in res["constraints"]["extracted"] if r["table"] == HOLD)
    assert rec["could_not_run"] and rec["failed_runs"] == 1
    un = gate(res, "constraint unseen pairs (extracted)")
    assert [p for p in un["problems"] if p.startswith(f"{SETUP} {STATE} (+allowance side): ")], un["problems"]
    assert not [p for p in un["problems"] if "-allowance side" in p]
    st = gate(res, "OpenSTA constraint checks (extracted)")
    assert [p for p in st["problems"] if "setup_rising" in p and "could not run" in p], st["problems"]
    from etwave import libwrite
    lib = tmp_path / "out" / res["files"]["extracted"]["sg13g2_dfrbp_1"]["path"]
    cl = libwrite.read_cell(lib, "sg13g2_dfrbp_1")
    assert ("D", "CLK", "hold_rising") not in cl.constraints
    for name in ("kit median (extracted)", "unseen points (extracted)", "sense (extracted)",
                 "ECSM playback (extracted)"):
        g = gate(res, name)
        assert g["ok"], (name, g["problems"])


def test_the_unseen_side_that_must_fail_could_not_run(tmp_path):
    sc_, sr_ = _first_unseen_pair()
    rc, res, err = _could_not_run(tmp_path, [f"{SETUP} extracted slew_c={sc_:g} slew_r={sr_:g} value=|min"])
    assert rc == 2 and res["verdict"] == "could not run: constraint unseen pairs (extracted)", res["verdict"]
    un = gate(res, "constraint unseen pairs (extracted)")
    assert [p for p in un["problems"] if p.startswith(f"{SETUP} {STATE} (-allowance side): ")], un["problems"]


def _caught_by_tests(tmp_path, patch: str, test_file: str, k: str) -> list[str]:
    """Apply a deliberate-bug patch to a copy of the project, run the tests of test_file selected
    by k there and in the project itself; the copy's run must fail by an assertion and the
    project's pass.  Returns the names of the tests that failed in the copy."""
    copy = project_copy(tmp_path / "proj")
    apply_patch(copy, patch)
    cmd = [sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider", test_file, "-k", k]
    env = {**os.environ, "PYTHONDONTWRITEBYTECODE": "1"}
    r = subprocess.run(cmd, cwd=copy, capture_output=True, text=True, timeout=600, env=env)
    out = r.stdout + r.stderr
    assert r.returncode == 1, out
    assert "AssertionError" in out or "assert " in out, out
    ok = subprocess.run(cmd, cwd=ROOT, capture_output=True, text=True, timeout=600, env=env)
    assert ok.returncode == 0, ok.stdout + ok.stderr
    return sorted(set(re.findall(re.escape(f"FAILED {test_file}::") + r"(test_[\w\[\]]+)", out)))


def test_fault_interp_guess_axes_swapped(tmp_path):
    """The constraint search's bilinear guess with its two axes' weights swapped: the
    interpolation tests of tests/test_constraint.py fail in the patched copy, by their values
    (off the grid in both axes), and pass in the project itself."""
    failed = _caught_by_tests(tmp_path, "interp_guess_axes_swapped.patch", "tests/test_constraint.py", "interp_guess")
    assert sorted({f.split("[")[0] for f in failed}) == ["test_interp_guess_bilinear_off_grid",
                                                         "test_interp_guess_one_cell_by_its_weights"]


def test_fault_constraint_best_state_taken(tmp_path):
    """A constraint table that takes the least separation over its side states (the best state)
    where it must take the largest: the worst-state tests of tests/test_constraint_states.py
    fail in the patched copy, by their values (the table below the worse state's boundary), and
    pass in the project itself."""
    failed = _caught_by_tests(tmp_path, "constraint_best_state_taken.patch", "tests/test_constraint_states.py",
                              "worst_state_at_every_point")
    assert failed == ["test_the_table_is_the_worst_state_at_every_point_in_either_order[0]",
                      "test_the_table_is_the_worst_state_at_every_point_in_either_order[1]"]

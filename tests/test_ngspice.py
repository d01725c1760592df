"""The libngspice runner: one load serves many points (alterparam + reset), results are
cached under the hash of the point's full deck text and the kit files, a failed run is an
error naming the deck and the point, and a missing library is a clear error.

The circuit is an RC low-pass driven by a step, whose 50% crossing is R*C*ln 2 exactly:
an independent check of what the runner returns."""
from __future__ import annotations

import math
from pathlib import Path

import numpy as np
import pytest

from etwave import ngspice
from etwave.measure import crossing_time
from etwave.ngspice import Deck, Point, RunStats, SimulationError, simulate

RC_DECK = """* etwave test: RC low-pass
.param r=1k c=1p
VIN in 0 PWL(0 0 1p 1 1 1)
R1 in out {r}
C1 out 0 {c}
.end
"""


def rc_deck(text=RC_DECK, name="rc"):
    return Deck(name=name, text=text, param_line=".param r=1k c=1p")


def rc_point(r, c, label=None, vectors=("time", "v(out)"), tstop=None):
    tau = r * c
    tstop = tstop if tstop is not None else 5 * tau
    return Point(label=label or f"r={r} c={c}", params=(("r", r), ("c", c)),
                 tran=f"tran {tau/1000!r} {5*tau!r} 0 {tau/200!r}", tstop=tstop, vectors=vectors)


@pytest.fixture
def cache(tmp_path, monkeypatch):
    monkeypatch.setenv("ETWAVE_CACHE", str(tmp_path / "cache"))
    monkeypatch.setenv("PDK", "ihp-sg13g2")
    return tmp_path / "cache"


def half_time(res):
    return crossing_time(res["time"], res["v(out)"], 0.5, True)


def test_many_points_one_load_and_cache(cache, tmp_path):
    values = [(1e3, 1e-12), (2e3, 1e-12), (1e3, 3e-12), (5e2, 7e-13)]
    jobs = [(rc_deck(), rc_point(r, c)) for r, c in values]
    st = RunStats()
    res = simulate(jobs, tmp_path / "run1", workers=2, stats=st, progress=lambda *a: None)
    assert st.cached == 0 and st.points == 4
    for (r, c), out in zip(values, res):
        assert half_time(out) == pytest.approx(r * c * math.log(2), rel=5e-3)
    st2 = RunStats()
    res2 = simulate(jobs, tmp_path / "run2", workers=2, stats=st2, progress=lambda *a: None)
    assert st2.cached == 4 and st2.workers == 0
    for a, b in zip(res, res2):
        assert np.array_equal(a["v(out)"], b["v(out)"])
    assert any(cache.rglob("*.npz"))


def test_cache_key_follows_the_deck_and_the_point():
    d = rc_deck()
    p1, p2 = rc_point(1e3, 1e-12), rc_point(2e3, 1e-12)
    assert ngspice.point_key(d, p1) == ngspice.point_key(d, rc_point(1e3, 1e-12))
    assert ngspice.point_key(d, p1) != ngspice.point_key(d, p2)
    d2 = rc_deck(RC_DECK.replace("C1 out 0 {c}", "C1 out 0 {c}\nC2 out 0 1f"))
    assert ngspice.point_key(d, p1) != ngspice.point_key(d2, p1)


def test_point_deck_text_holds_the_point():
    text = ngspice.point_deck_text(rc_deck(), rc_point(2e3, 1e-12))
    assert ".param r=2000.0 c=1e-12" in text and "tran " in text
    with pytest.raises(SimulationError):
        ngspice.point_deck_text(Deck("bad", RC_DECK, ".param nothere=1"), rc_point(1e3, 1e-12))


def test_bad_deck_names_the_deck(cache, tmp_path):
    bad = rc_deck(RC_DECK.replace("R1 in out {r}", "X1 in out nosuchsubckt"), name="broken_rc")
    with pytest.raises(SimulationError, match="broken_rc"):
        simulate([(bad, rc_point(1e3, 1e-12))], tmp_path / "run", workers=1, progress=lambda *a: None)


def test_missing_vector_names_the_point(cache, tmp_path):
    p = rc_point(1e3, 1e-12, label="the-point", vectors=("time", "v(nothere)"))
    with pytest.raises(SimulationError, match="the-point"):
        simulate([(rc_deck(), p)], tmp_path / "run", workers=1, progress=lambda *a: None)


def test_early_stop_is_an_error(cache, tmp_path):
    p = rc_point(1e3, 1e-12, label="short-run", tstop=1e-6)   # the tran stops at 5 ns
    with pytest.raises(SimulationError, match="short-run"):
        simulate([(rc_deck(), p)], tmp_path / "run", workers=1, progress=lambda *a: None)


def test_missing_library_is_a_clear_error(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK", "ihp-sg13g2")
    monkeypatch.setattr(ngspice, "LIBNAME", "libnosuchngspice.so.0")
    cwd = __import__("os").getcwd()
    try:
        with pytest.raises(SimulationError, match="cannot load"):
            ngspice.NgSpice(tmp_path / "w")
    finally:
        __import__("os").chdir(cwd)


def test_wrong_kit_is_refused(tmp_path, monkeypatch):
    from etwave import kit
    monkeypatch.setenv("PDK", "nokit")
    with pytest.raises(kit.KitError, match="nokit"):
        ngspice.NgSpice(tmp_path / "w")


def test_broken_spiceinit_is_an_error(tmp_path):
    """A kit whose .spiceinit cannot load its OSDI model stops the worker with the error lines
    (run in a separate process: libngspice is loaded once per process)."""
    import os
    import subprocess
    import sys
    fake = tmp_path / "root" / "ihp-sg13g2" / "libs.tech" / "ngspice"
    fake.mkdir(parents=True)
    (fake / ".spiceinit").write_text("osdi '/nonexistent/etwave-test.osdi'\n")
    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(tmp_path / "root"))
    code = ("from pathlib import Path; from etwave.ngspice import NgSpice\n"
            f"NgSpice(Path({str(tmp_path / 'w')!r}))\n")
    r = subprocess.run([sys.executable, "-c", code], env=env, capture_output=True, text=True, timeout=120,
                       cwd=str(__import__("pathlib").Path(__file__).resolve().parents[1]))
    assert r.returncode != 0
    assert "SimulationError" in r.stderr and "spiceinit" in r.stderr, r.stderr[-2000:]


# ---------------------------------------------------------------- 'Timestep too small' retries
def test_scaled_max_step():
    from etwave.ngspice import _scaled_max_step
    assert _scaled_max_step("tran 1p 2.4166e-08 0 2.8e-12", 0.987, "here") == "tran 1p 2.4166e-08 0 2.764e-12"
    assert _scaled_max_step("tran 1p 1e-08 0 9.7e-12", 0.951, "here") == "tran 1p 1e-08 0 9.225e-12"
    for bad in ("tran 1p 1e-08", "tran 1p 1e-08 0 x", "op", "tran 1p 1e-08 0 1p 2"):
        with pytest.raises(SimulationError, match="here"):
            _scaled_max_step(bad, 0.987, "here")


def test_timestep_too_small_is_run_again_with_a_smaller_step(tmp_path, monkeypatch):
    """tests/cases/ngspice/too_small_sources.sp stops ngspice with 'Timestep too small' at a
    maximum step of 2.8 ps.  The runner repeats it once with 0.987 of that step, counts the
    repeat, and returns what a run at that step gives; a run at a step that works is not
    repeated."""
    from etwave import kit
    from etwave.ngspice import Deck, Point, RunStats, STEP_RETRY, simulate
    monkeypatch.setenv("PDK", "ihp-sg13g2")
    monkeypatch.setenv("ETWAVE_CACHE", str(tmp_path / "cache"))
    src = (Path(__file__).parent / "cases" / "ngspice" / "too_small_sources.sp").read_text()
    body = (f".lib {kit.corner_lib_file()} mos_tt\n" + kit.subckt_text(kit.spice_netlist(), "sg13g2_sdfbbp_1")
            + src)
    pl = next(ln for ln in body.splitlines() if ln.startswith(".param vdd="))
    deck = Deck("too_small_case", body, pl)
    params = tuple((k, float(v)) for k, v in (x.split("=") for x in pl.split()[1:]))

    def run(tmax):
        st = RunStats()
        p = Point(f"tmax {tmax}", params, f"tran 1p 2.4166e-08 0 {tmax}", 2.4166e-08, ("time", "v(q)"))
        return simulate([(deck, p)], tmp_path / "runs", workers=1, use_cache=False, stats=st)[0], st

    res, st = run("2.8e-12")
    assert st.retries == 1
    again, st2 = run(f"{2.8e-12 * STEP_RETRY[0]:.4g}")
    assert st2.retries == 0
    assert np.array_equal(res["time"], again["time"]) and np.array_equal(res["v(q)"], again["v(q)"])


def test_default_workers_follows_the_environment_and_the_affinity(monkeypatch):
    import os
    monkeypatch.delenv("ETWAVE_WORKERS", raising=False)
    assert ngspice.default_workers() == len(os.sched_getaffinity(0))
    monkeypatch.setenv("ETWAVE_WORKERS", "3")
    assert ngspice.default_workers() == 3
    for bad in ("0", "-2", "two", ""):
        monkeypatch.setenv("ETWAVE_WORKERS", bad)
        if bad == "":
            assert ngspice.default_workers() == len(os.sched_getaffinity(0))
        else:
            with pytest.raises(SimulationError, match="ETWAVE_WORKERS"):
                ngspice.default_workers()


def test_est_cost_orders_long_fine_runs_first():
    long_fine = Point("a", (), "tran 1p 2e-08 0 1.9e-12", 2e-8, ("time",))
    short = Point("b", (), "tran 1p 5e-09 0 9.7e-12", 5e-9, ("time",))
    suffixed = Point("c", (), "tran 1p 5n 0 2p", 5e-9, ("time",))
    no_step = Point("d", (), "tran 1p 5e-09", 5e-9, ("time",))
    assert ngspice.est_cost(long_fine) == pytest.approx(2e-8 / 1.9e-12)
    assert ngspice.est_cost(suffixed) == pytest.approx(2500)
    assert ngspice.est_cost(no_step) == 5e-9           # no maximum step: the stop time alone
    assert ngspice.est_cost(long_fine) > ngspice.est_cost(suffixed) > ngspice.est_cost(short)


def test_results_keep_their_order_whatever_the_run_order(cache, tmp_path):
    # points submitted longest first still come back in the order asked for
    values = [(5e2, 7e-13), (3e3, 2e-12), (1e3, 1e-12), (2e3, 3e-12)]
    jobs = [(rc_deck(), rc_point(r, c)) for r, c in values]
    res = simulate(jobs, tmp_path / "run", workers=2, progress=lambda *a: None)
    for (r, c), out in zip(values, res):
        assert half_time(out) == pytest.approx(r * c * math.log(2), rel=5e-3)


def test_the_libngspice_file_of_the_cache_key_is_found_or_an_error(monkeypatch, tmp_path):
    """The cache key holds libngspice's file: found through LD_LIBRARY_PATH first, else the
    loader's cache; with neither (no ldconfig anywhere) an error, never a quiet other key."""
    from etwave import ngspice
    found = ngspice._libngspice_path()
    assert found.is_file() and found.name.startswith("libngspice")
    d = tmp_path / "lib"
    d.mkdir()
    (d / ngspice.LIBNAME).write_bytes(b"not a library, but the file the loader would take first")
    monkeypatch.setenv("LD_LIBRARY_PATH", str(d))
    assert ngspice._libngspice_path() == (d / ngspice.LIBNAME).resolve()
    monkeypatch.delenv("LD_LIBRARY_PATH")
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    monkeypatch.setattr(ngspice.Path, "is_file", lambda self: False)
    with pytest.raises(ngspice.SimulationError, match="cannot find the file of libngspice"):
        ngspice._libngspice_path()

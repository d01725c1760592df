"""Shared case c-01 (a clear arc's table at its slowest side state), run by CI.

The case's two decks (tests/fixtures/c-01-clear-side-state, copied by command from the
shared cases; where the shared folder sits beside the project, as it does in CI, the copies
must equal it) are run here with the ngspice executable in batch (`ngspice -b`, the kit's
.spiceinit beside them, PDK=ihp-sg13g2), not through etwave's deck or library code, and
read from their raw files by a reader written in this file.  They give sg13g2_dfrbp_1
RESET_B->Q cell_fall (RESET_B 50% to Q 50%) at slew 1.405 ns, load 6.983 fF with CLK
low and with CLK high.

The written library: the plain netlist's tables of sg13g2_dfrbp_1, sg13g2_dfrbpq_2 and
sg13g2_sdfrbpq_1, characterised on the job's grid and written by etwave.libwrite as
`make sample` writes them (the kit grid's points come from the cache of the CI sample's
plain run), read back and looked up bilinearly as OpenSTA does.  Each must lie within 5% or
2 ps, whichever is larger, of the slower state: at the decks' point the slower of the two
transients run here; at the case's further points the values its README gives (direct
ngspice of the kit's netlist run outside the project, worst state CLK high).  The table at
the decks' point must also not lie within that allowance of the faster state only (so a
table of the faster state fails here).
"""
from __future__ import annotations

import os
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from etwave import gates, kit, measure

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "fixtures" / "c-01-clear-side-state"
SHARED = ROOT.parent / "shared" / "cases" / "c-01-clear-side-state"
DECKS = {"CLK low": "dfrbp_1_reset_clk0.sp", "CLK high": "dfrbp_1_reset_clk1.sp"}
CASE_POINT = (1.405, 0.006983)                  # ns, pF
# the case README's values (ns), measured outside the project
CASE_CLK_LOW, CASE_CLK_HIGH = 0.522, 0.615
# the case README's further points: (cell, output, quantity, slew ns, load pF, slowest state ns)
FURTHER = [("sg13g2_dfrbp_1", "Q", "cell_fall", 2.193, 0.01173, 0.7335),
           ("sg13g2_dfrbp_1", "Q_N", "cell_rise", 2.123, 0.01152, 0.7023),
           ("sg13g2_dfrbpq_2", "Q", "cell_fall", 2.305, 0.06918, 0.7870),
           ("sg13g2_dfrbpq_2", "Q", "cell_fall", 1.068, 0.02343, 0.5586),
           ("sg13g2_sdfrbpq_1", "Q", "fall_transition", 2.353, 0.03599, 0.1474)]
CELLS = ("sg13g2_dfrbp_1", "sg13g2_dfrbpq_2", "sg13g2_sdfrbpq_1")


def read_raw(path: Path) -> dict[str, np.ndarray]:
    """The vectors of an ngspice raw file (binary or ascii, real, one plot)."""
    data = path.read_bytes()
    names, npts, nvars, k = [], None, None, 0
    lines = data.split(b"\n")
    pos = 0
    for ln in lines:
        pos += len(ln) + 1
        text = ln.decode("latin-1").strip()
        if text.startswith("No. Variables:"):
            nvars = int(text.split(":")[1])
        elif text.startswith("No. Points:"):
            npts = int(text.split(":")[1])
        elif text.startswith("Flags:") and "complex" in text:
            raise ValueError(f"{path}: complex data")
        elif text == "Variables:":
            k = -1
        elif k == -1 and len(names) < (nvars or 0) and text and text[0].isdigit():
            names.append(text.split()[1])
        elif text in ("Binary:", "Values:"):
            if nvars is None or npts is None or len(names) != nvars:
                raise ValueError(f"{path}: header not read ({nvars} variables, {len(names)} names)")
            if text == "Binary:":
                arr = np.frombuffer(data[pos:pos + 8 * nvars * npts], dtype="<f8")
                if arr.size != nvars * npts:
                    raise ValueError(f"{path}: {arr.size} values for {nvars} x {npts}")
                arr = arr.reshape(npts, nvars)
            else:
                vals = data[pos:].decode().split()
                arr = np.array([float(v) for i, v in enumerate(vals) if i % (nvars + 1) != 0]).reshape(npts, nvars)
            return {n.lower(): arr[:, i] for i, n in enumerate(names)}
    raise ValueError(f"{path}: no data section")


def run_deck(deck: Path, where: Path) -> dict[str, np.ndarray]:
    ng = shutil.which("ngspice")
    if ng is None:
        pytest.fail("ngspice is not on PATH: the case cannot run")
    where.mkdir(parents=True, exist_ok=True)
    shutil.copy(deck, where / deck.name)
    shutil.copy(kit.spiceinit(), where / ".spiceinit")
    raw = where / (deck.stem + ".raw")
    env = {**os.environ, "PDK": "ihp-sg13g2"}
    p = subprocess.run([ng, "-b", deck.name, "-r", raw.name], cwd=where, env=env, capture_output=True,
                       text=True, timeout=600)
    bad = [ln for ln in (p.stdout + p.stderr).splitlines() if ln.lower().startswith(("error", "fatal"))]
    if p.returncode != 0 or bad or not raw.is_file():
        pytest.fail(f"ngspice on {deck.name}: exit {p.returncode}, {bad[:3]}, raw written: {raw.is_file()}")
    return read_raw(raw)


def clear_delay(res: dict[str, np.ndarray]) -> float:
    """RESET_B 50% to Q 50% (s) of the clear asserted at 6 ns (both falling)."""
    t, rb, q = res["time"], res["v(rb)"], res["v(q)"]
    t_in = measure.crossing_time(t, rb, 0.6, False, after=6e-9, before=6e-9 + 1.405e-9 / 0.6 + 1e-12)
    t_out = measure.crossing_time(t, q, 0.6, False, after=6e-9, before=14e-9)
    return t_out - t_in


def test_fixture_copies_equal_the_shared_case():
    """Where the shared cases sit beside the clone (CI), the copies equal them; elsewhere the
    committed copies are the case (and hold its two decks and README)."""
    assert sorted(p.name for p in CASE.iterdir()) == ["README.md", *sorted(DECKS.values())]
    if SHARED.is_dir():
        for f in sorted(SHARED.iterdir()):
            assert (CASE / f.name).read_bytes() == f.read_bytes(), f.name


def test_read_raw_refuses_a_cut_file(tmp_path):
    bad = tmp_path / "cut.raw"
    bad.write_bytes(b"Title: x\nFlags: real\nNo. Variables: 2\nNo. Points: 3\nVariables:\n"
                    b"\t0\ttime\ttime\n\t1\tv(q)\tvoltage\nBinary:\n" + b"\0" * 40)
    with pytest.raises(ValueError, match="values for"):
        read_raw(bad)
    bad.write_bytes(b"Title: x\nNo. Variables: 2\n")
    with pytest.raises(ValueError, match="no data section"):
        read_raw(bad)


@pytest.fixture(scope="module")
def direct(tmp_path_factory):
    where = tmp_path_factory.mktemp("c01")
    return {state: clear_delay(run_deck(CASE / deck, where / state.replace(" ", "_")))
            for state, deck in DECKS.items()}


def test_direct_runs_give_the_case_values(direct):
    """The case's decks, run here, give the README's numbers (to 0.5%: the README rounds
    to the picosecond)."""
    assert direct["CLK low"] * 1e9 == pytest.approx(CASE_CLK_LOW, rel=5e-3)
    assert direct["CLK high"] * 1e9 == pytest.approx(CASE_CLK_HIGH, rel=5e-3)
    assert direct["CLK high"] > direct["CLK low"]


@pytest.fixture(scope="module")
def written(sample, tmp_path_factory):
    """The plain netlist's Liberty files of CELLS as the job writes them (after the CI sample
    job, whose plain run on the kit's grid fills the cache for most of these points)."""
    from etwave import job, libwrite, netlists, pincap
    out = ROOT / "build" / "test-case-c01"
    corner, shipped, header, info = job.inputs(job.DEFAULT_CORNER, CELLS)
    nets = {c: netlists.plain(c, out / "netlist" / c) for c in CELLS}
    grids = {c: info[c]["grid"] for c in CELLS}
    res, _, _ = job.characterise_kind("plain", CELLS, info, nets, corner, header, out / "runs", None, None,
                                      grids, {c: [] for c in CELLS})
    files = {}
    for c in CELLS:
        caps = pincap.measure_pin_caps(c, nets[c], "plain", corner, header, info[c]["states"], out / "runs",
                                       window=job.PINCAP_WINDOW)
        path = libwrite.write_cell_liberty(shipped, corner, c, res[c], caps, out / f"{c}__{corner.name}.lib")
        files[c] = libwrite.read_cell(path, c)
    return files


def _lookup(cl, out: str, q: str, slew: float, load: float) -> float:
    (r,) = [r for k, r in cl.arcs.items() if k[0] == out and k[1] == "RESET_B"]
    return measure.table_lookup(cl.index_1, cl.index_2, r.tables[q], slew, load) * cl.time_unit_s


def test_written_clear_table_holds_the_slower_state(direct, written):
    got = _lookup(written["sg13g2_dfrbp_1"], "Q", "cell_fall", *CASE_POINT)
    slow, fast = max(direct.values()), min(direct.values())
    ok, _, ratio = gates.judge_unseen([got], [slow])
    assert ok, f"written {got * 1e9:.4f} ns against the slower state {slow * 1e9:.4f} ns (ratio {ratio:.2f})"
    # and it is not the faster state's value (the fault the case was filed for)
    ok_fast, _, _ = gates.judge_unseen([got], [fast])
    assert not ok_fast, f"written {got * 1e9:.4f} ns lies within the allowance of the faster state too"


@pytest.mark.parametrize("cell,out,q,slew,load,want", FURTHER)
def test_written_tables_at_the_case_further_points(written, cell, out, q, slew, load, want):
    got = _lookup(written[cell], out, q, slew, load)
    ok, _, ratio = gates.judge_unseen([got], [want * 1e-9])
    assert ok, f"{cell} RESET_B->{out} {q} at ({slew}, {load}): written {got * 1e9:.4f} ns, slowest state " \
               f"{want} ns (ratio {ratio:.2f})"

"""The sample job end to end: sg13g2_dfrbp_1 CLK->Q at typ 1.20 V 25 C from the kit's plain
netlist and from its layout; every gate of issue 2 must pass (each gate's own tests, with
planted values just past its limits, are in test_gates.py, test_sta_yosys.py,
test_layout.py and test_faults.py)."""
from __future__ import annotations

from pathlib import Path

import numpy as np
import pytest

from etwave import characterise as ch, job, libwrite
from etwave.liberty import parse_file

EXPECTED_GATES = {
    "LVS (extracted)",
    *(f"{g} ({k})" for k in ("plain", "extracted")
      for g in ("kit median", "unseen points", "ECSM playback", "OpenSTA", "Yosys")),
}


def _failing(g):
    return [f"{f['subject']}: {f['value']:.4g} (limit {f['limit']}) {f['detail']}" for f in g["figures"] if not f["ok"]]


def test_every_gate_ran(sample):
    names = {g["name"] for g in sample["gates"]}
    assert names == EXPECTED_GATES


@pytest.mark.parametrize("gate", sorted(EXPECTED_GATES))
def test_gate_passes(sample, gate):
    g = next(g for g in sample["gates"] if g["name"] == gate)
    assert g["figures"], f"{gate}: no figure was judged"
    assert not g["problems"], f"{gate} could not decide: {g['problems']}"
    assert g["ok"], f"{gate} failed: {_failing(g)}"


def test_each_quantity_judged(sample):
    for kind in ("plain", "extracted"):
        for gate in ("kit median", "unseen points"):
            g = next(g for g in sample["gates"] if g["name"] == f"{gate} ({kind})")
            assert sorted(f["subject"] for f in g["figures"]) == sorted(f"{kind} {q}" for q in ch.QUANTITIES)


def test_written_libraries(sample):
    out = Path(__file__).resolve().parents[1] / "build" / "test-sample"
    for kind in ("plain", "extracted"):
        lib = out / kind / f"{sample['cell']}__{sample['corner']}.lib"
        assert lib.is_file()
        assert lib.stat().st_size < libwrite.MAX_BYTES
        tree = parse_file(lib)
        assert [c.name for c in tree.cells()] == [sample["cell"]]
        arc = libwrite.read_arc(lib, sample["cell"])
        assert arc["timing_type"] == "rising_edge" and arc["timing_sense"] == "non_unate"
        # Q rising and Q falling differ at every point: a swapped edge would be visible
        for a, b in (("cell_rise", "cell_fall"), ("rise_transition", "fall_transition")):
            assert np.all(np.abs(arc[a] - arc[b]) > 0)


def test_second_run_hits_the_cache(sample, tmp_path):
    """Running the plain characterisation again simulates nothing: every point comes from the cache."""
    from etwave import netlists
    from etwave.corner import get
    from etwave.liberty import read_header
    from etwave import kit
    from etwave.ngspice import RunStats
    corner = get(job.DEFAULT_CORNER)
    shipped = parse_file(kit.liberty(corner.kit_lib))
    header = read_header(shipped)
    ref = job.kit_arc(shipped, job.DEFAULT_CELL)
    net = netlists.plain(job.DEFAULT_CELL, tmp_path / "netlist")
    stats = RunStats()
    arc = ch.characterise_clk_to_q(job.DEFAULT_CELL, net, "plain", corner, header, ref["index_1"],
                                   ref["index_2"], tmp_path / "runs", stats=stats)
    n = len(ref["index_1"]) * len(ref["index_2"])
    assert stats.points == n and stats.cached == n and stats.workers == 0
    assert np.allclose(arc.tables["cell_rise"], np.array(sample["tables"]["plain"]["cell_rise"]), rtol=1e-5)


def test_written_header_equals_shipped(sample):
    """Units, thresholds, slew derate, nominal and operating conditions and the default limits
    of each written file equal the shipped file's (both read at run time)."""
    from etwave import kit
    from etwave.corner import get
    from etwave.liberty import read_header
    shipped = parse_file(kit.liberty(get(sample["corner"]).kit_lib))
    hs = read_header(shipped)
    out = Path(__file__).resolve().parents[1] / "build" / "test-sample"
    for kind in ("plain", "extracted"):
        written = parse_file(out / kind / f"{sample['cell']}__{sample['corner']}.lib")
        hw = read_header(written)
        for name in libwrite.HEADER_ATTRS:
            assert [a for a in written.attrs(name)] == [shipped.attrs(name)[-1]], name
        for field in ("time_unit", "capacitive_load_unit", "voltage_unit", "slew_derate_from_library",
                      "default_max_transition", "default_max_capacitance", "operating_conditions",
                      "default_operating_conditions", "nom_voltage", "nom_temperature", "nom_process"):
            assert getattr(hw, field) == getattr(hs, field), field
        for rise in (True, False):
            assert hw.threshold_fractions(rise) == hs.threshold_fractions(rise)


def test_written_area_equals_the_kits(sample):
    """The area we write (from the kit's LEF SIZE) against the area in the kit's shipped Liberty,
    an independent source read at run time."""
    from etwave import kit
    from etwave.corner import get
    shipped = parse_file(kit.liberty(get(sample["corner"]).kit_lib))
    out = Path(__file__).resolve().parents[1] / "build" / "test-sample"
    written = parse_file(out / "extracted" / f"{sample['cell']}__{sample['corner']}.lib")
    a_w = written.cell(sample["cell"]).get("area").as_float()
    a_s = shipped.cell(sample["cell"]).get("area").as_float()
    assert a_w == pytest.approx(a_s, rel=1e-5)

"""The sample job end to end, in the scope CI runs (README, "CI and its sample"): every delay
arc of the seven cells (four flip-flops, two latches, a clock gate) at typ 1.20 V 25 C from the netlist extracted from the kit's
layout with every gate, and from the kit's plain netlist on the kit's grid with the kit
median and sense gates; every gate must pass (each gate's own tests, with planted values
just past its limits, are in test_job_gates.py, test_gates.py, test_stapaths.py,
test_pincap.py, test_sta_yosys.py, test_layout.py and test_faults.py).  `make sample` runs
every gate on both netlists."""
from __future__ import annotations

from pathlib import Path

import numpy as np
import pytest

from etwave import conjob, derive, job, kit, libwrite, logic
from etwave.arcs import EDGE_TABLES
from etwave.corner import get
from etwave.liberty import parse_file, read_header

OUT = Path(__file__).resolve().parents[1] / "build" / "test-sample"
KINDS = ("plain", "extracted")
GATES = ("kit median", "unseen points", "sense", "ECSM playback", "pin capacitance", "OpenSTA read",
         "OpenSTA paths", "OpenSTA latch paths", "Yosys")
PLAIN_KIT_GATES = ("kit median", "sense")
CONSTRAINT_GATES = ("constraint kit median", "constraint unseen pairs", "OpenSTA constraint checks")
EXPECTED_GATES = {"LVS (extracted)", *(f"{g} (extracted)" for g in GATES),
                  *(["listed misses (extracted)"] if any(k == "extracted" for k, _ in job.LISTED_MISSES) else []),
                  *(f"{g} (plain)" for g in PLAIN_KIT_GATES), *(f"{g} (extracted)" for g in CONSTRAINT_GATES),
                  *(f"{conjob.LISTED_GATE_NAMES[g]} (extracted)" for g in conjob.LISTED_GATES
                    if any(k[0] == "extracted" and k[1:] in conjob.SAMPLE and conjob.listed_for(k[0], k[1:], g)
                           for k in conjob.LISTED_MISSES))}
# the cells left out of the written library (job.LISTED_MISSES; none at present)
LEFT_OUT = {k: sorted(c for kk, c in job.LISTED_MISSES if kk == k) for k in sorted({k for k, _ in job.LISTED_MISSES})}


@pytest.fixture(scope="module")
def shipped():
    return parse_file(kit.liberty(get(job.DEFAULT_CORNER).kit_lib))


@pytest.fixture(scope="module")
def derived(shipped):
    return {c: derive.derive(logic.cell_logic(shipped, c)) for c in job.CELLS}


def _failing(g):
    return [f"{f['subject']}: {f['value']:.4g} (limit {f['limit']}) {f['detail']}" for f in g["figures"] if not f["ok"]]


def _gate(sample, name):
    found = [g for g in sample["gates"] if g["name"] == name]
    assert len(found) == 1, f"gate {name} ran {len(found)} times"
    return found[0]


def test_the_sample_is_the_seven_cells(sample):
    assert sample["cells"] == list(job.CELLS) and len(job.CELLS) == 7
    assert sample["kinds"] == list(KINDS) and sample["plain_scope"] == "kit"


def test_every_gate_ran(sample):
    assert {g["name"] for g in sample["gates"]} == EXPECTED_GATES


@pytest.mark.parametrize("gate", sorted(EXPECTED_GATES))
def test_gate_passes(sample, gate):
    g = _gate(sample, gate)
    assert g["figures"], f"{gate}: no figure was judged"
    assert not g["problems"], f"{gate} could not decide: {g['problems']}"
    assert g["ok"], f"{gate} failed: {_failing(g)}"


@pytest.mark.parametrize("kind", KINDS)
def test_every_table_of_every_delay_arc_is_judged(sample, derived, kind, shipped):
    """kit median (where the kit has the arc) and sense: one figure per arc and table, on both
    netlists; unseen points (one figure per arc and table) and the playback (both edges of
    every arc of pin Q that carries waveforms) on the extracted one."""
    left = set(sample["left_out"].get(kind, []))
    km = {f["subject"] for f in _gate(sample, f"kit median ({kind})")["figures"]}
    lm = {f["subject"] for f in sample["listed_misses"] if f["subject"].startswith(f"{kind} ")}
    se = {f["subject"] for f in _gate(sample, f"sense ({kind})")["figures"]}
    full = kind == "extracted"
    un = {f["subject"] for f in _gate(sample, f"unseen points ({kind})")["figures"]} if full else set()
    pb = {f["subject"] for f in _gate(sample, f"ECSM playback ({kind})")["figures"]} if full else set()
    for cell, arcs in derived.items():
        ref = job.shipped_timing(shipped, cell)
        for a in arcs:
            if not a.is_delay:
                continue
            assert f"{kind} {a.label}" in se
            for e in a.out_edges:
                for q in EDGE_TABLES[e]:
                    # a left-out cell's tables are judged against ngspice all the same
                    assert not full or f"{kind} {a.label} {q}" in un
                    if a.key in ref:
                        assert f"{kind} {a.label} {q}" in (lm if cell in left else km)
                    else:
                        assert f"{kind} {a.label} {q}" not in km | lm
                if full and libwrite.writes_ecsm(a, libwrite.ECSM_PINS):
                    assert (f"{kind} {a.label} {e} waveform" in pb) is (cell not in left)


def test_not_judged_is_exactly_the_kit_finding_and_the_listed_misses(sample):
    """The kit's sg13g2_sdfbbp_1 lacks the CLK arcs 'when !SCE' (UNMET.md); those alone have no
    kit-median figure, for each netlist; the listed misses leave the Yosys latch mapping of the
    extracted library without latches; the OpenSTA constraint check does not cover recovery,
    removal and non_seq tables.  Left-out cells are still timed by the OpenSTA checks from
    check copies (results' check_copies)."""
    left = LEFT_OUT.get("extracted", [])
    want = sorted([f"{k} sg13g2_sdfbbp_1 CLK->{p} rising_edge when !SCE: no shipped timing group of this key, "
                   f"so no kit median" for k in KINDS for p in ("Q", "Q_N")] + [
        "extracted Yosys latch mapping: the design's q0 latch (enable) is not mapped, its cell sg13g2_dlhq_1 "
        "is left out of the written library (listed miss)"] * ("sg13g2_dlhq_1" in left) + [
        "extracted Yosys latch mapping: the design's q1 latch (enable active-low, clear active-low) is not "
        "mapped, its cell sg13g2_dllrq_1 is left out of the written library (listed miss)"] * ("sg13g2_dllrq_1" in left) + [
        f"extracted {conjob.label(k)}: the OpenSTA constraint check does not cover this timing_type "
        f"(recovery, removal, non_seq and asynchronous pulses)" for k in conjob.SAMPLE
        if k[3].startswith(("recovery", "removal", "non_seq"))])
    assert sorted(sample["not_judged"]) == want
    assert sample["check_copies"] == LEFT_OUT


def test_every_unseen_point_is_in_its_own_grid_cell(sample):
    for cell in job.CELLS:
        g = sample["grids"][cell]
        pts = sample["unseen_points"][cell]
        cells = set()
        for s, c in pts:
            i = int(np.searchsorted(g["index_1"], s)) - 1
            j = int(np.searchsorted(g["index_2"], c)) - 1
            assert g["index_1"][i] < s < g["index_1"][i + 1] and g["index_2"][j] < c < g["index_2"][j + 1]
            cells.add((i, j))
        assert len(cells) == len(pts) == (len(g["index_1"]) - 1) * (len(g["index_2"]) - 1)


def test_left_out_is_the_listed_miss(sample):
    assert sample["left_out"] == LEFT_OUT
    assert {(k, c) for k, cs in LEFT_OUT.items() for c in cs} == set(job.LISTED_MISSES)
    for cell in LEFT_OUT.get("extracted", []):
        assert cell not in sample["files"]["extracted"]
        assert not (OUT / "extracted" / f"{cell}__typ_1p20V_25C.lib").exists()
    # each still misses by the kit median, and by nothing the specification compares with ngspice
    lm = [f for f in sample["listed_misses"] if not f["ok"] and not f["gate"].startswith("constraint")]
    assert {f["subject"].split()[1] for f in lm} == set(LEFT_OUT.get("extracted", []))
    assert all(f["subject"].startswith("extracted ") and f["limit"] == 0.10 for f in lm)
    # the constraint tables listed (conjob.LISTED_MISSES) miss by the kit median, and pass at
    # the unseen pairs
    clm = [f for f in sample["listed_misses"] if f["gate"].startswith("constraint")]
    want = {f"extracted {conjob.label(k[1:])}" for k in conjob.LISTED_MISSES
            if k[0] == "extracted" and k[1:] in conjob.SAMPLE and conjob.listed_for("extracted", k[1:], "kit median")}
    assert {f["subject"] for f in clm} == want and not any(f["ok"] for f in clm)
    assert set(sample["constraints_left_out"]["extracted"]) == {s[len("extracted "):] for s in want}
    un = {f["subject"]: f for f in _gate(sample, "constraint unseen pairs (extracted)")["figures"]}
    assert all(un[s]["ok"] for s in want)
    for name in ("unseen points (extracted)", "sense (extracted)"):
        for cell in LEFT_OUT.get("extracted", []):
            subs = [f for f in _gate(sample, name)["figures"] if f" {cell} " in f["subject"]]
            assert subs and all(f["ok"] for f in subs), (name, cell)


@pytest.mark.parametrize("kind", ["extracted"])
def test_written_files(sample, derived, kind):
    for cell in [c for c in job.CELLS if c not in LEFT_OUT.get(kind, [])]:
        f = OUT / sample["files"][kind][cell]["path"]
        assert f.stat().st_size < libwrite.MAX_BYTES
        tree = parse_file(f)
        assert [c.name for c in tree.cells()] == [cell]
        cl = libwrite.read_cell(f, cell)
        want = {a.key: a for a in derived[cell] if a.is_delay}
        assert set(cl.arcs) == set(want)
        for key, r in cl.arcs.items():
            assert (r.arc.timing_type, r.arc.timing_sense, r.arc.when, r.arc.sdf_cond) == \
                (want[key].timing_type, want[key].timing_sense, want[key].when, want[key].sdf_cond)
        g = sample["grids"][cell]
        assert (cl.index_1, cl.index_2) == (g["index_1"], g["index_2"])
        assert set(g["kit_index_2"]) < set(g["index_2"]) and g["kit_index_1"] == g["index_1"]
        # rise and fall differ by more than 1% at most points of every clock arc (they may
        # cross at a few): a table written under the other edge's name would show
        for r in cl.arcs.values():
            if len(r.arc.out_edges) == 2:
                for a, b in (("cell_rise", "cell_fall"), ("rise_transition", "fall_transition")):
                    differ = np.abs(r.tables[a] / r.tables[b] - 1) > 0.01
                    assert differ.mean() > 0.5, (r.arc.label, a, b, differ.mean())
        assert set(cl.pincaps) == set(logic.cell_logic(parse_file(f), cell).inputs)


def test_written_header_equals_shipped(sample, shipped):
    """Units, thresholds, slew derate, nominal and operating conditions and the default limits
    of each written file equal the shipped file's (both read at run time)."""
    hs = read_header(shipped)
    for kind in ("extracted",):
        for cell in [c for c in job.CELLS if c not in LEFT_OUT.get(kind, [])]:
            written = parse_file(OUT / sample["files"][kind][cell]["path"])
            hw = read_header(written)
            for name in libwrite.HEADER_ATTRS:
                assert [a for a in written.attrs(name)] == [shipped.attrs(name)[-1]], name
            for field in ("time_unit", "capacitive_load_unit", "voltage_unit", "slew_derate_from_library",
                          "default_max_transition", "default_max_capacitance", "operating_conditions",
                          "default_operating_conditions", "nom_voltage", "nom_temperature", "nom_process"):
                assert getattr(hw, field) == getattr(hs, field), field
            for rise in (True, False):
                assert hw.threshold_fractions(rise) == hs.threshold_fractions(rise)


def test_written_area_equals_the_kits(sample, shipped):
    """The area we write (from the kit's LEF SIZE) against the area in the kit's shipped Liberty."""
    for cell in [c for c in job.CELLS if c not in LEFT_OUT.get("extracted", [])]:
        written = parse_file(OUT / sample["files"]["extracted"][cell]["path"])
        a_w = written.cell(cell).get("area").as_float()
        a_s = shipped.cell(cell).get("area").as_float()
        assert a_w == pytest.approx(a_s, rel=1e-5)


def test_the_constraint_sample_is_characterised_and_judged(sample):
    """Every table of conjob.SAMPLE is characterised on the extracted netlist (and no other),
    judged by the kit median (or as a listed miss) and at unseen slew pairs, and written to
    its cell's file unless it is a listed miss or its cell is left out."""
    assert sample["constraint_scope"] == "sample"
    recs = sample["constraints"]["extracted"]
    want = {conjob.label(k) for k in conjob.SAMPLE}
    assert {r["table"] for r in recs} == want and set(sample["constraints"]) == {"extracted"}
    km = {f["subject"] for f in _gate(sample, "constraint kit median (extracted)")["figures"]}
    lm = {f["subject"] for f in sample["listed_misses"]}
    un = {f["subject"] for f in _gate(sample, "constraint unseen pairs (extracted)")["figures"]}
    for t in want:
        assert (f"extracted {t}" in km) != (f"extracted {t}" in lm), t
        assert f"extracted {t}" in un, t
    left = set(sample["constraints_left_out"]["extracted"])
    for key in conjob.SAMPLE:
        cell, pin, rel, tt, q = key
        if cell in LEFT_OUT.get("extracted", []):
            continue
        cl = libwrite.read_cell(OUT / sample["files"]["extracted"][cell]["path"], cell)
        written = q in cl.constraints.get((pin, rel, tt), {})
        assert written != (conjob.label(key) in left), key
        if written:
            rec = next(r for r in recs if r["table"] == conjob.label(key))
            i1, i2, vals = cl.constraints[(pin, rel, tt)][q]
            assert np.allclose(vals, rec["values"], rtol=1.1e-3, atol=6e-5)   # libwrite: 0.1% or 0.05 ps


def test_plain_tables_are_not_written_in_the_ci_scope(sample):
    assert "plain" not in sample["files"] and not (OUT / "plain" / "sg13g2_dfrbp_1__typ_1p20V_25C.lib").exists()


def test_second_run_hits_the_cache(sample, tmp_path):
    """Running the sample again for one cell simulates nothing new."""
    res = job.run(tmp_path / "again", cells=("sg13g2_dfrbpq_2",), kinds=("extracted",),
                  command="pytest tests/test_sample.py::test_second_run_hits_the_cache")
    assert res["ok"]
    assert res["run"]["points"] > 0 and res["run"]["cached"] == res["run"]["points"], res["run"]


def test_run_records_the_simulation_per_part(sample):
    """results["run"]["parts"]: the points and worker CPU of each part of the run (issue on
    half the simulation, item 6), which add up to the run's."""
    run = sample["run"]
    parts = run["parts"]
    assert {"receiver pin capacitance", "plain delay arcs", "extracted delay arcs", "extracted constraint tables",
            "extracted pin capacitances", "extracted constraint unseen pairs", "extracted OpenSTA constraint checks",
            "extracted ECSM playback", "extracted OpenSTA and Yosys"} <= set(parts)
    assert sum(p["points"] for p in parts.values()) == run["points"]
    assert sum(p["cached"] for p in parts.values()) == run["cached"]
    assert sum(p["cpu_seconds"] for p in parts.values()) == pytest.approx(run["cpu_seconds"], rel=1e-9)
    assert all(p["points"] > 0 for n, p in parts.items() if n.endswith(("delay arcs", "ECSM playback")))


SAMPLES = Path(__file__).resolve().parents[1] / "samples"


def test_the_committed_samples_are_what_this_run_writes(sample):
    """samples/ (written by the full extracted run, every constraint table) against the files
    CI's run of the product just wrote (build/test-sample/extracted, CI's sample of constraint
    tables): the same delay arcs with equal tables and waveforms, equal pin capacitances, and
    every constraint table CI wrote equal in the sample; a committed file that the product no
    longer writes fails here (tests/test_samples.py checks the constraint tables CI does not
    run)."""
    diffs = []
    for cell in [c for c in job.CELLS if c not in LEFT_OUT.get("extracted", [])]:
        ci = libwrite.read_cell(OUT / sample["files"]["extracted"][cell]["path"], cell)
        ours = libwrite.read_cell(SAMPLES / f"{cell}__typ_1p20V_25C.lib", cell)
        if (ours.index_1, ours.index_2) != (ci.index_1, ci.index_2) or set(ours.arcs) != set(ci.arcs):
            diffs.append(f"{cell}: grid or arcs differ")
            continue
        for k, r in ci.arcs.items():
            o = ours.arcs[k]
            for q in set(r.tables) | set(o.tables):
                if q not in r.tables or q not in o.tables or not np.array_equal(r.tables[q], o.tables[q]):
                    diffs.append(f"{cell} {r.arc.label} {q}")
            for e in set(r.ecsm) | set(o.ecsm):
                if e not in r.ecsm or e not in o.ecsm or not np.array_equal(r.ecsm[e], o.ecsm[e]):
                    diffs.append(f"{cell} {r.arc.label} ECSM {e}")
        if {p: (c.rise, c.fall) for p, c in ci.pincaps.items()} != {p: (c.rise, c.fall) for p, c in ours.pincaps.items()}:
            diffs.append(f"{cell}: pin capacitances")
        for key, tabs in ci.constraints.items():
            for q, (i1, i2, v) in tabs.items():
                got = ours.constraints.get(key, {}).get(q)
                if got is None or got[0] != i1 or got[1] != i2 or not np.array_equal(got[2], v):
                    diffs.append(f"{cell} {key} {q}")
    assert not diffs, f"samples/ differs from what the product writes: {diffs[:20]}"

"""Layout extraction (Magic) and LVS (netgen) of the seven cells, run for real.

The cells are the four flip-flops sg13g2_dfrbp_1, sg13g2_dfrbpq_2, sg13g2_sdfrbpq_1 and
sg13g2_sdfbbp_1, the latches sg13g2_dlhq_1 and sg13g2_dllrq_1 and the clock gate
sg13g2_slgcp_1 (the cells of the etwave specification, section "Cells").  Each test that
runs a tool runs it on the kit's files found through $PDK_ROOT (PDK=ihp-sg13g2).  A missing
tool or kit file makes these tests fail, not skip.  Each cell is extracted once per style
(module fixture).  What is not checked here: resistances (none are extracted) and whether
the parasitic values are right (only that some are non-zero); the ngspice tests only check
that each extracted netlist loads and holds a known state (a flop's reset, a latch
transparent to D low or cleared, the clock gate with CLK low) through a 1 ns transient with
its inputs tied to the rails.
"""
from __future__ import annotations

import os
import re
import shutil
import subprocess
from collections import Counter
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import pytest

from etwave import corner, kit, layout
from etwave.layout import LayoutError
from etwave.ngspice import Deck, Point, SimulationError, simulate

CELL = "sg13g2_dfrbp_1"
CASES = Path(__file__).parent / "cases" / "layout"


@dataclass(frozen=True)
class LayoutCell:
    device: str          # the CDL device whose W the planted change alters: the output's pull-down NMOS
    new_w: str           # the W written into the CDL copy
    layout_w: str        # that device's W in the layout as netgen prints it (fingers summed)
    cdl_w: str           # new_w as netgen prints it
    ties: tuple          # (input port, 1/0): inputs tied to VDD/VSS in the ngspice run
    low: tuple           # output ports that the ties hold low (left open in the ngspice run)
    high: tuple = ()     # output ports that the ties hold high (left open in the ngspice run)

    @property
    def outputs(self) -> tuple:
        return self.low + self.high


FLOPS = {
    "sg13g2_dfrbp_1": LayoutCell("MN16", "900.00n", "7.4e-07", "9e-07",
                                 (("CLK", 0), ("D", 0), ("RESET_B", 0)), ("Q",), ("Q_N",)),
    # MN15 has ng=2: Magic extracts two fingers, netgen adds their W (parallel {w add})
    "sg13g2_dfrbpq_2": LayoutCell("MN15", "1.80u", "1.48e-06", "1.8e-06",
                                  (("CLK", 0), ("D", 0), ("RESET_B", 0)), ("Q",)),
    "sg13g2_sdfrbpq_1": LayoutCell("MN20", "900.00n", "7.4e-07", "9e-07",
                                   (("CLK", 0), ("D", 0), ("RESET_B", 0), ("SCD", 0), ("SCE", 0)), ("Q",)),
    "sg13g2_sdfbbp_1": LayoutCell("MN23", "900.00n", "7.4e-07", "9e-07",
                                  (("CLK", 0), ("D", 0), ("RESET_B", 0), ("SCD", 0), ("SCE", 0), ("SET_B", 1)),
                                  ("Q",), ("Q_N",)),
    # the latches and the clock gate: the changed device drives the output (Q, GCLK) low
    # latch transparent (GATE high) with D low: Q low
    "sg13g2_dlhq_1": LayoutCell("MN8", "900.00n", "7.4e-07", "9e-07",
                                (("GATE", 1), ("D", 0)), ("Q",)),
    # latch cleared (RESET_B low): Q low
    "sg13g2_dllrq_1": LayoutCell("MN9", "900.00n", "7.4e-07", "9e-07",
                                 (("GATE_N", 0), ("D", 0), ("RESET_B", 0)), ("Q",)),
    # clock gate with CLK low: GCLK = CLK * int_GATE low
    "sg13g2_slgcp_1": LayoutCell("MN10", "900.00n", "7.4e-07", "9e-07",
                                 (("CLK", 0), ("GATE", 0), ("SCE", 0)), ("GCLK",)),
}
CELLS = list(FLOPS)


@pytest.fixture(scope="module")
def extracted(tmp_path_factory):
    """extracted(cell, style) -> layout.Extraction, each (cell, style) extracted once."""
    done: dict = {}

    def get(cell: str, style: str) -> layout.Extraction:
        if (cell, style) not in done:
            done[(cell, style)] = layout.extract(cell, tmp_path_factory.mktemp(f"{style}_{cell}"), style)
        return done[(cell, style)]
    return get


@pytest.fixture(scope="module")
def sim(extracted):
    return extracted(CELL, "sim")


@pytest.fixture(scope="module")
def lvsnet(extracted):
    return extracted(CELL, "lvs")


def _kit_plain_devices(cell):
    devs = layout.device_summary(kit.spice_netlist(), cell)
    assert devs, f"kit plain netlist gave no transistors for {cell}"
    return devs


# ---------------------------------------------------------------- extraction

@pytest.mark.parametrize("cell", CELLS)
def test_sim_extraction_has_the_kit_plain_netlists_devices(extracted, cell):
    sim = extracted(cell, "sim")
    kit_devs = _kit_plain_devices(cell)
    ext_devs = layout.device_summary(sim.netlist, cell)
    assert len(ext_devs) == len(kit_devs)
    assert Counter(ext_devs) == Counter(kit_devs)
    ok, diffs = layout.same_devices(sim.netlist, kit.subckt_text(kit.spice_netlist(), cell))
    assert ok, diffs


@pytest.mark.parametrize("cell", CELLS)
def test_sim_extraction_devices_are_kit_model_instances(extracted, cell):
    text = extracted(cell, "sim").netlist.read_text()
    head, body = layout._subckt_lines(text, cell)
    devs = [ln for ln in body if not ln.startswith("C")]
    assert devs and all(ln.startswith("X") for ln in devs)
    for ln in devs:
        toks = ln.split()
        assert toks[5] in ("sg13_lv_nmos", "sg13_lv_pmos"), ln
        for p in ("w=", "l=", "ad=", "as=", "pd=", "ps="):
            assert f" {p}" in ln, (p, ln)
        # the layout's capacitances are in the netlist: the model's allowance is off
        assert re.findall(r"\bpre_layout=(\S+)", ln) == ["0"], ln


@pytest.mark.parametrize("cell", CELLS)
def test_sim_extraction_has_parasitic_capacitors(extracted, cell):
    ps = layout.parasitic_summary(extracted(cell, "sim").netlist)
    assert ps.count >= 1
    assert ps.total > 0


@pytest.mark.parametrize("cell", CELLS)
def test_sim_extraction_ports_in_kit_plain_order(extracted, cell):
    sim = extracted(cell, "sim")
    assert layout.subckt_ports(sim.netlist, cell) == layout.subckt_ports(kit.spice_netlist(), cell)


@pytest.mark.parametrize("cell", CELLS)
def test_sim_extraction_bulks_on_rails(extracted, cell):
    sim = extracted(cell, "sim")
    _, body = layout._subckt_lines(sim.netlist.read_text(), cell)
    for ln in body:
        if ln.startswith("X"):
            toks = ln.split()
            want = "VSS" if toks[5].endswith("nmos") else "VDD"
            assert toks[4] == want, ln
    assert sim.substrate                       # the name read from Magic's .ext file
    assert sim.script.is_file() and sim.log.is_file()


@pytest.mark.parametrize("cell", CELLS)
def test_sim_and_lvs_extractions_have_same_devices(extracted, cell):
    ok, diffs = layout.same_devices(extracted(cell, "sim").netlist, extracted(cell, "lvs").netlist, cell)
    assert ok, diffs


@pytest.mark.parametrize("cell", CELLS)
def test_sim_and_lvs_extractions_of_different_cells_differ(extracted, cell):
    """same_devices must see a swapped cell: each cell's sim netlist against the next cell's
    lvs netlist (its subcircuit renamed) is not the same devices."""
    other = CELLS[(CELLS.index(cell) + 1) % len(CELLS)]
    text = extracted(other, "lvs").netlist.read_text()
    renamed = re.sub(rf"(?im)^(\.subckt\s+){other}\b", rf"\g<1>{cell}", text)
    assert renamed != text
    ok, diffs = layout.same_devices(extracted(cell, "sim").netlist, renamed, cell)
    assert not ok and diffs


def test_same_devices_sees_one_changed_width(sim):
    text = sim.netlist.read_text()
    changed, n = re.subn(r"(?m)^(X0 .*?\bw=)(\S+)", r"\g<1>0.99u", text)
    assert n == 1
    ok, diffs = layout.same_devices(sim.netlist, changed, CELL)
    assert not ok and len(diffs) == 2


def test_same_devices_with_no_transistors_is_not_a_pass():
    empty = ".subckt x A B\nC0 A B 1f\n.ends\n"
    ok, diffs = layout.same_devices(empty, empty)
    assert not ok and diffs


_ONE_NG2 = ".subckt x Y A VDD VSS\nXN1 Y A VSS VSS sg13_lv_nmos w=1.48u l=130.00n ng=2 m=1\n.ends\n"


def test_device_with_fingers_counts_as_its_fingers():
    """ng=2, w=1.48u (w is the total of the fingers) is two devices of 0.74u: equal to two
    single-finger 0.74u devices, not to one 1.48u device, not to one 0.74u device."""
    assert layout.device_summary(_ONE_NG2) == [("sg13_lv_nmos", 7.4e-07, 1.3e-07)] * 2
    two = ".subckt x Y A VDD VSS\nX1 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u\n" \
          "X2 VSS A Y VSS sg13_lv_nmos w=0.74u l=0.13u\n.ends\n"
    assert layout.same_devices(_ONE_NG2, two) == (True, [])
    for other in (_ONE_NG2.replace("ng=2", "ng=1"), _ONE_NG2.replace("w=1.48u", "w=0.74u").replace("ng=2", "ng=1")):
        ok, diffs = layout.same_devices(_ONE_NG2, other)
        assert not ok and diffs, other
    assert layout.device_summary(_ONE_NG2.replace("m=1", "m=3")) == [("sg13_lv_nmos", 7.4e-07, 1.3e-07)] * 6


@pytest.mark.parametrize("ng", ["0", "1.5", "-2"])
def test_device_with_bad_finger_count_is_an_error(ng):
    with pytest.raises(LayoutError, match="ng not a positive integer"):
        layout.device_summary(_ONE_NG2.replace("ng=2", f"ng={ng}"))


def test_extract_of_a_cell_not_in_the_gds_fails(tmp_path):
    with pytest.raises(LayoutError, match="not in"):
        layout.extract("sg13g2_no_such_cell", tmp_path, "sim")


def test_magic_log_reader():
    assert layout.magic_log_errors("Reading \"x\".\nWarning: Calma reading is not undoable!\nETWAVE-DONE\n") == []
    assert layout.magic_log_errors('invalid command name "bogus"\nETWAVE-DONE\n')
    assert layout.magic_log_errors("Reading \"x\".\n")          # did not reach the end


# ---------------------------------------------------------------- substrate / well placement

def test_substrate_and_well_nodes_are_placed():
    text = (CASES / "magic_vsubs.spice").read_text()
    out, node_map, bulks = layout.place_bulk_nodes(text, "inv_cell", "VSUBS", ["A", "Y", "VDD", "VSS"])
    assert node_map == {"VSUBS": "VSS", "w_0_600#": "VDD"}
    assert bulks == {"nmos": ["VSUBS"], "pmos": ["w_0_600#"]}
    assert layout.subckt_ports(out) == ["A", "Y", "VDD", "VSS"]
    body = "\n".join(ln for ln in out.splitlines() if not ln.startswith("*"))
    assert "VSUBS" not in body and "w_0_600#" not in body
    assert " VSS VSS sg13_lv_nmos" in out and " VDD VDD sg13_lv_pmos" in out
    assert layout.parasitic_summary(out).count == 3            # VSS-VSS capacitor left out


def test_bulk_on_a_signal_node_cannot_be_placed():
    text = (CASES / "magic_bulk_signal.spice").read_text()
    with pytest.raises(LayoutError, match="cannot be placed"):
        layout.place_bulk_nodes(text, "inv_cell", "VSS", ["A", "Y", "VDD", "VSS"])


def test_floating_node_is_an_error():
    text = (CASES / "magic_floating.spice").read_text()
    with pytest.raises(LayoutError, match="floating"):
        layout.place_bulk_nodes(text, "inv_cell", "VSS", ["A", "Y", "VDD", "VSS"])


def test_substrate_on_another_port_is_an_error():
    text = (CASES / "magic_vsubs.spice").read_text().replace("VSUBS", "A")
    with pytest.raises(LayoutError):
        layout.place_bulk_nodes(text, "inv_cell", "A", ["A", "Y", "VDD", "VSS"])


def test_port_set_must_match():
    text = (CASES / "magic_vsubs.spice").read_text()
    with pytest.raises(LayoutError, match="ports differ"):
        layout.place_bulk_nodes(text, "inv_cell", "VSUBS", ["A", "Y", "VDD", "VSS", "B"])


# ---------------------------------------------------------------- LVS

@pytest.mark.parametrize("cell", CELLS)
def test_lvs_of_lvs_extraction_against_kit_cdl_passes(extracted, cell, tmp_path):
    res = layout.lvs(extracted(cell, "lvs").netlist, kit.cdl_netlist(), cell, tmp_path)
    assert res.ok, res.reasons
    assert res.reasons == []
    assert res.report.is_file()
    report = res.report.read_text()
    assert "Circuits match uniquely" in report and "Property errors" not in report


def test_cdl_with_changed_width_changes_one_line(tmp_path):
    dst = layout.cdl_with_changed_width(kit.cdl_netlist(), CELL, "MN16", "900.00n", tmp_path / "c.cdl")
    a = kit.cdl_netlist().read_text().splitlines()
    b = dst.read_text().splitlines()
    assert len(a) == len(b)
    changed = [(x, y) for x, y in zip(a, b) if x != y]
    assert len(changed) == 1
    assert changed[0][0].split()[0] == "MN16" and "w=900.00n" in changed[0][1]
    with pytest.raises(LayoutError):
        layout.cdl_with_changed_width(kit.cdl_netlist(), CELL, "MN99", "900.00n", tmp_path / "d.cdl")


@pytest.mark.parametrize("cell", CELLS)
def test_lvs_with_one_changed_width_fails(extracted, cell, tmp_path):
    """The W of the output's pull-down NMOS (Q, or GCLK of the clock gate) changed in a CDL
    copy: a property error on that device, with the layout's W on the circuit1 side and the
    CDL copy's on circuit2."""
    f = FLOPS[cell]
    bad = layout.cdl_with_changed_width(kit.cdl_netlist(), cell, f.device, f.new_w, tmp_path / "bad.cdl")
    res = layout.lvs(extracted(cell, "lvs").netlist, bad, cell, tmp_path / "out")
    assert not res.ok
    assert any("property error" in r.lower() for r in res.reasons), res.reasons
    # netgen names a CDL device without its leading M (MN16 -> N16)
    assert any(f"sg13_lv_nmos:{f.device[1:]}:" in r for r in res.reasons), res.reasons
    w_line = re.compile(rf"W circuit1: {re.escape(f.layout_w)}\s+circuit2: {re.escape(f.cdl_w)}\s")
    assert any(w_line.search(r) for r in res.reasons), res.reasons


# The kit's netgen setup compares W with a relative tolerance of 1% (netgen prints
# "cutoff=1%", the difference over the mean of the two values).  sg13g2_dfrbp_1's MN16
# has W=740n in the layout: 732n and 748n are just past the tolerance on each side and
# must fail; 733n and 747n are just inside it and pass.  These pin the limit the LVS
# check applies; they do not widen it.
@pytest.mark.parametrize("new_w, ok", [("732.00n", False), ("733.00n", True),
                                       ("747.00n", True), ("748.00n", False)])
def test_lvs_width_tolerance_on_each_side(lvsnet, tmp_path, new_w, ok):
    cdl = layout.cdl_with_changed_width(kit.cdl_netlist(), CELL, "MN16", new_w, tmp_path / "w.cdl")
    res = layout.lvs(lvsnet.netlist, cdl, CELL, tmp_path / "out")
    assert res.ok is ok, res.reasons
    if not ok:
        assert any("sg13_lv_nmos:N16:" in r for r in res.reasons), res.reasons
        assert any("cutoff=1%" in r for r in res.reasons), res.reasons


def _without_first_device(text: str) -> tuple[str, str]:
    """The netlist text with its first M device (and its continuation lines) removed."""
    lines = text.splitlines(keepends=True)
    i = next(k for k, ln in enumerate(lines) if ln.startswith("M"))
    j = i + 1
    while j < len(lines) and lines[j].lstrip().startswith("+"):
        j += 1
    return "".join(lines[:i] + lines[j:]), lines[i].split()[0]


@pytest.mark.parametrize("cell", CELLS)
def test_lvs_with_one_layout_device_removed_fails(extracted, cell, tmp_path):
    text = extracted(cell, "lvs").netlist.read_text()
    cut, name = _without_first_device(text)
    assert name not in cut.split()
    net = tmp_path / "cut.spice"
    net.write_text(cut)
    res = layout.lvs(net, kit.cdl_netlist(), cell, tmp_path / "out")
    assert not res.ok
    assert any(re.search(r"mismatch|property error", r, re.I) for r in res.reasons), res.reasons


@pytest.mark.parametrize("cell", CELLS)
def test_lvs_of_another_cells_layout_fails(extracted, cell, tmp_path):
    """The next cell's layout netlist, its subcircuit renamed to this cell, against this
    cell's CDL: not a match."""
    other = CELLS[(CELLS.index(cell) + 1) % len(CELLS)]
    text = extracted(other, "lvs").netlist.read_text()
    renamed = re.sub(rf"(?im)^(\.subckt\s+){other}\b", rf"\g<1>{cell}", text)
    assert renamed != text
    net = tmp_path / "other.spice"
    net.write_text(renamed)
    res = layout.lvs(net, kit.cdl_netlist(), cell, tmp_path / "out")
    assert not res.ok
    assert any("mismatch" in r.lower() for r in res.reasons), res.reasons


def test_lvs_with_garbled_layout_netlist_fails(tmp_path):
    junk = tmp_path / "junk.spice"
    junk.write_text("this is not a netlist\n")
    res = layout.lvs(junk, kit.cdl_netlist(), CELL, tmp_path / "out")
    assert not res.ok and res.reasons


def test_lvs_with_missing_input_is_an_error(tmp_path):
    with pytest.raises(LayoutError, match="missing"):
        layout.lvs(tmp_path / "none.spice", kit.cdl_netlist(), CELL, tmp_path)


# ---------------------------------------------------------------- verdict reader

def _verdict(name):
    return layout.lvs_verdict((CASES / name).read_text())


def test_verdict_good_report_passes():
    ok, reasons = _verdict("lvs_good.report")
    assert ok and reasons == []


def test_verdict_unique_match_with_property_errors_fails():
    ok, reasons = _verdict("lvs_property_errors.report")
    assert not ok
    assert any("Property errors were found" in r for r in reasons)


def test_verdict_without_final_section_fails():
    ok, reasons = _verdict("lvs_no_final.report")
    assert not ok and any("Final result" in r for r in reasons)


def test_verdict_empty_report_fails():
    assert (CASES / "lvs_empty.report").read_text() == ""
    ok, reasons = _verdict("lvs_empty.report")
    assert not ok and reasons


def test_verdict_no_match_fails():
    ok, reasons = _verdict("lvs_no_match.report")
    assert not ok


def test_verdict_reads_the_printed_output_too():
    good = (CASES / "lvs_good.report").read_text()
    assert layout.lvs_verdict(good, "Final result: \nCircuits match uniquely.\n")[0]
    assert not layout.lvs_verdict(good, "Error in SPICE file read: No file x\n")[0]
    assert not layout.lvs_verdict(good, "Final result: \nCircuits match uniquely.\nProperty errors were found.\n")[0]


# ---------------------------------------------------------------- missing tools

def test_missing_magic_is_an_error(tmp_path, monkeypatch):
    empty = tmp_path / "bin"
    empty.mkdir()
    monkeypatch.setenv("PATH", str(empty))
    with pytest.raises(LayoutError, match="magic: executable not found"):
        layout.extract(CELL, tmp_path / "out", "sim")


def test_missing_netgen_is_an_error(tmp_path, monkeypatch):
    net = tmp_path / "x.spice"
    net.write_text(".subckt x A\n.ends\n")
    empty = tmp_path / "bin"
    empty.mkdir()
    monkeypatch.setenv("PATH", str(empty))
    with pytest.raises(LayoutError, match="netgen: executable not found"):
        layout.lvs(net, kit.cdl_netlist(), CELL, tmp_path / "out")


# ---------------------------------------------------------------- ngspice

def test_sim_netlist_loads_in_ngspice(sim, tmp_path):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice not found on PATH: this check cannot run"
    c = corner.TYP_1P20V_25C
    shutil.copy(kit.spiceinit(), tmp_path / ".spiceinit")
    ports = layout.subckt_ports(sim.netlist, CELL)
    assert ports == ["Q", "Q_N", "CLK", "D", "RESET_B", "VDD", "VSS"]
    deck = tmp_path / "op.sp"
    deck.write_text(f"""* extracted {CELL}: operating point with RESET_B low
.lib {kit.corner_lib_file()} {c.mos_section}
.include {sim.netlist}
.temp {c.temp}
VDD vdd 0 {c.vdd}
VCLK clk 0 0
VD d 0 0
VR rb 0 0
X1 q qn clk d rb vdd 0 {CELL}
.control
op
print v(q) v(qn)
.endc
.end
""")
    env = dict(os.environ, PDK=kit.KIT)
    proc = subprocess.run([ngspice, "-b", deck.name], cwd=tmp_path, env=env, capture_output=True,
                          text=True, timeout=120)
    out = proc.stdout + proc.stderr
    bad = [ln for ln in out.splitlines() if re.search(r"error|warning|unknown|can't|cannot", ln, re.I)]
    assert not bad, out
    vals = dict(re.findall(r"^v\((q|qn)\)\s*=\s*(\S+)", out, re.M))
    assert set(vals) == {"q", "qn"}, out
    assert float(vals["q"]) < 0.1 * c.vdd          # reset: Q low
    assert float(vals["qn"]) > 0.9 * c.vdd         # Q_N high


TIED_STOP = 1e-9      # s: the transient of the tied-input runs


def _tied_deck(cell: str, netlist_text: str, name: str) -> Deck:
    """A deck of the cell (netlist text written in) with every input tied to VDD or VSS as
    FLOPS says and the outputs open, at the typ 1.20 V 25 C corner."""
    f = FLOPS[cell]
    c = corner.TYP_1P20V_25C
    ports = layout.subckt_ports(netlist_text, cell)
    assert sorted(ports) == sorted([p for p, _ in f.ties] + list(f.outputs) + ["VDD", "VSS"]), ports
    param_line = f".param vdd={c.vdd!r}"
    lines = [f"* etwave test: extracted {cell}, inputs tied to the rails, outputs open",
             f".lib {kit.corner_lib_file()} {c.mos_section}",
             netlist_text.strip(),
             param_line,
             f".temp {c.temp!r}",
             "VDD VDD 0 {vdd}",
             "VSS VSS 0 0"]
    lines += [f"V{pin} {pin} 0 {'{vdd}' if level else '0'}" for pin, level in f.ties]
    lines += [f"X1 {' '.join(ports)} {cell}", ".end", ""]
    return Deck(name=name, text="\n".join(lines), param_line=param_line)


def _tied_point(cell: str) -> Point:
    outs = tuple(f"v({o.lower()})" for o in FLOPS[cell].outputs)
    return Point(label=f"{cell} inputs tied, 1 ns", params=(("vdd", corner.TYP_1P20V_25C.vdd),),
                 tran=f"tran 1p {TIED_STOP!r} 0 9.7p", tstop=TIED_STOP, vectors=("time",) + outs)


@pytest.fixture(scope="module")
def tied_runs(extracted, tmp_path_factory):
    """One 1 ns transient of each cell's extracted sim netlist through etwave.ngspice.simulate,
    run afresh (no cache read; results cached in a scratch folder)."""
    root = tmp_path_factory.mktemp("tied")
    jobs = [(_tied_deck(cell, extracted(cell, "sim").netlist.read_text(), f"tied_{cell}"), _tied_point(cell))
            for cell in CELLS]
    with pytest.MonkeyPatch.context() as mp:
        mp.setenv("ETWAVE_CACHE", str(root / "cache"))
        results = simulate(jobs, root / "run", use_cache=False, progress=lambda *a: None)
    return dict(zip(CELLS, results))


@pytest.mark.parametrize("cell", CELLS)
def test_sim_netlist_runs_in_ngspice_with_inputs_tied(tied_runs, cell):
    """Loads and runs with no ngspice error (simulate raises on any), and holds the state the
    ties give: every output FLOPS lists as low below 10% of VDD and every one listed as high
    above 90%, at every time point."""
    vdd = corner.TYP_1P20V_25C.vdd
    res = tied_runs[cell]
    t = res["time"]
    assert t[0] == 0 and abs(t[-1] - TIED_STOP) <= 1e-3 * TIED_STOP and len(t) > 10
    f = FLOPS[cell]
    assert f.low
    for out in f.low:
        v = res[f"v({out.lower()})"]
        assert len(v) == len(t) and np.all(np.isfinite(v))
        assert v.max() < 0.1 * vdd, (cell, out, v.max())
    for out in f.high:
        v = res[f"v({out.lower()})"]
        assert len(v) == len(t) and np.all(np.isfinite(v))
        assert v.min() > 0.9 * vdd, (cell, out, v.min())


def test_garbled_sim_netlist_fails_in_ngspice(sim, tmp_path, monkeypatch):
    """The same run with one transistor's model renamed to one the kit does not have must
    raise, not give a waveform."""
    text = sim.netlist.read_text()
    garbled, n = re.subn(r"(?m)^(X\S+(?: \S+){4}) sg13_lv_nmos ", r"\1 sg13_no_such_nmos ", text, count=1)
    assert n == 1
    monkeypatch.setenv("ETWAVE_CACHE", str(tmp_path / "cache"))
    with pytest.raises(SimulationError, match=r"(?s)did not load.*unknown subckt.*sg13_no_such_nmos"):
        simulate([(_tied_deck(CELL, garbled, "tied_garbled"), _tied_point(CELL))], tmp_path / "run",
                 workers=1, use_cache=False, progress=lambda *a: None)


def test_sim_extraction_is_the_same_text_every_run(tmp_path, monkeypatch):
    """Magic orders its capacitors differently from run to run; the prepared netlist must not
    change (it is part of every deck's cache key)."""
    monkeypatch.setenv("PDK", "ihp-sg13g2")
    texts = [Path(layout.extract("sg13g2_dfrbp_1", tmp_path / f"r{i}", style="sim").netlist).read_text()
             for i in range(3)]
    assert texts[0] == texts[1] == texts[2]


def test_pre_layout_0_takes_effect_in_ngspice(sim, tmp_path, monkeypatch):
    """The extracted netlist's pre_layout=0 is read by the kit's model: CLK->Q of the
    extracted sg13g2_dfrbp_1 at 0.0966 ns / 5 fF is faster by more than 10% than the same
    netlist with pre_layout=1 (the model's default, its layout allowance on top of the
    extracted capacitances; the shared tool notes measured 207/205 ps against 254/244 ps),
    and the netlist without the parameter gives the default's delays."""
    from etwave import job
    from etwave import characterise as ch
    monkeypatch.setenv("ETWAVE_CACHE", str(tmp_path / "cache"))
    c, shipped, header, info = job.inputs(job.DEFAULT_CORNER, [CELL])
    plan = next(p for p in info[CELL]["plans"] if p.pin == "Q")
    text = sim.netlist.read_text()
    assert text.count(" pre_layout=0") == len(layout.device_summary(sim.netlist, CELL))
    nets = {"0": sim.netlist}
    for name, new in (("1", " pre_layout=1"), ("none", "")):
        nets[name] = tmp_path / f"{CELL}_{name}.spice"
        nets[name].write_text(text.replace(" pre_layout=0", new))
    keys = ("0", "1", "none")
    vals = ch.run_plans([(plan, nets[k], [(0.0966, 0.005)]) for k in keys], "extracted", c, header,
                        tmp_path / "run", progress=lambda *a: None)
    clk = {k: {e.out_edge: v.cell for e, v in zip(plan.events, rows[0]) if e.arc.related_pin == "CLK"}
           for k, rows in zip(keys, vals)}
    for edge in ("rise", "fall"):
        assert clk["0"][edge] < 0.9 * clk["1"][edge], (edge, clk)
        assert clk["none"][edge] == pytest.approx(clk["1"][edge], rel=1e-6), (edge, clk)

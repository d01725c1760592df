"""Layout extraction (Magic) and LVS (netgen) of sg13g2_dfrbp_1, run for real.

Each test that runs a tool runs it on the kit's files found through $PDK_ROOT
(PDK=ihp-sg13g2).  A missing tool or kit file makes these tests fail, not skip.
What is not checked here: resistances (none are extracted), other cells than
sg13g2_dfrbp_1, and whether the parasitic values are right (only that some are
non-zero); the ngspice test only checks that the netlist loads and gives the
reset state at one operating point.
"""
from __future__ import annotations

import os
import re
import shutil
import subprocess
from collections import Counter
from pathlib import Path

import pytest

from etwave import corner, kit, layout
from etwave.layout import LayoutError

CELL = "sg13g2_dfrbp_1"
CASES = Path(__file__).parent / "cases" / "layout"


@pytest.fixture(scope="module")
def sim(tmp_path_factory):
    return layout.extract(CELL, tmp_path_factory.mktemp("sim"), "sim")


@pytest.fixture(scope="module")
def lvsnet(tmp_path_factory):
    return layout.extract(CELL, tmp_path_factory.mktemp("lvs"), "lvs")


def _kit_plain_devices():
    devs = layout.device_summary(kit.spice_netlist(), CELL)
    assert devs, "kit plain netlist gave no transistors for the cell"
    return devs


# ---------------------------------------------------------------- extraction

def test_sim_extraction_has_the_kit_plain_netlists_devices(sim):
    kit_devs = _kit_plain_devices()
    ext_devs = layout.device_summary(sim.netlist, CELL)
    assert len(ext_devs) == len(kit_devs)
    assert Counter(ext_devs) == Counter(kit_devs)
    ok, diffs = layout.same_devices(sim.netlist, kit.subckt_text(kit.spice_netlist(), CELL))
    assert ok, diffs


def test_sim_extraction_devices_are_kit_model_instances(sim):
    text = sim.netlist.read_text()
    head, body = layout._subckt_lines(text, CELL)
    devs = [ln for ln in body if not ln.startswith("C")]
    assert devs and all(ln.startswith("X") for ln in devs)
    for ln in devs:
        toks = ln.split()
        assert toks[5] in ("sg13_lv_nmos", "sg13_lv_pmos"), ln
        for p in ("w=", "l=", "ad=", "as=", "pd=", "ps="):
            assert f" {p}" in ln, (p, ln)


def test_sim_extraction_has_parasitic_capacitors(sim):
    ps = layout.parasitic_summary(sim.netlist)
    assert ps.count >= 1
    assert ps.total > 0


def test_sim_extraction_ports_in_kit_plain_order(sim):
    assert layout.subckt_ports(sim.netlist, CELL) == layout.subckt_ports(kit.spice_netlist(), CELL)


def test_sim_extraction_bulks_on_rails(sim):
    _, body = layout._subckt_lines(sim.netlist.read_text(), CELL)
    for ln in body:
        if ln.startswith("X"):
            toks = ln.split()
            want = "VSS" if toks[5].endswith("nmos") else "VDD"
            assert toks[4] == want, ln
    assert sim.substrate                       # the name read from Magic's .ext file
    assert sim.script.is_file() and sim.log.is_file()


def test_sim_and_lvs_extractions_have_same_devices(sim, lvsnet):
    ok, diffs = layout.same_devices(sim.netlist, lvsnet.netlist, CELL)
    assert ok, diffs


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

def test_lvs_of_lvs_extraction_against_kit_cdl_passes(lvsnet, tmp_path):
    res = layout.lvs(lvsnet.netlist, kit.cdl_netlist(), CELL, tmp_path)
    assert res.ok, res.reasons
    assert res.reasons == []
    assert res.report.is_file()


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


def test_lvs_with_one_changed_width_fails(lvsnet, tmp_path):
    bad = layout.cdl_with_changed_width(kit.cdl_netlist(), CELL, "MN16", "900.00n", tmp_path / "bad.cdl")
    res = layout.lvs(lvsnet.netlist, bad, CELL, tmp_path / "out")
    assert not res.ok
    assert any("property error" in r.lower() for r in res.reasons), res.reasons
    assert any("N16" in r for r in res.reasons), res.reasons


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


def test_sim_extraction_is_the_same_text_every_run(tmp_path, monkeypatch):
    """Magic orders its capacitors differently from run to run; the prepared netlist must not
    change (it is part of every deck's cache key)."""
    monkeypatch.setenv("PDK", "ihp-sg13g2")
    texts = [Path(layout.extract("sg13g2_dfrbp_1", tmp_path / f"r{i}", style="sim").netlist).read_text()
             for i in range(3)]
    assert texts[0] == texts[1] == texts[2]

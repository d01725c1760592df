"""Writing one cell's Liberty file and reading its arc back, on made-up tables.

The 'shipped' library here is a tiny made-up one (made-up header numbers, one
flip-flop cell named sg13g2_dfrbp_1 with its pins and ff group), and the tables are
made-up numbers: every entry differs, rise and fall differ by far more than any
tolerance, and each ECSM waveform differs from every other, so a transposed table, a
swapped edge or a wrong waveform numbering (k = j*n1 + i for k = i*n2 + j) reads back
as another number.  The cell area comes from a stand-in for lef_area (the kit's LEF
is not read here).  One test reads the kit's shipped typ 1.20 V Liberty at run time
(header_items on the real header); it fails, not skips, when the kit is missing.
No simulation is run.
"""
from __future__ import annotations

import re
from pathlib import Path

import numpy as np
import pytest

from etwave import kit, libwrite
from etwave.characterise import ECSM_FALL, ECSM_RISE, QUANTITIES, ArcTables
from etwave.corner import Corner
from etwave.liberty import Attr, Complex, Group, parse, parse_file, read_header, write_file

CELL = "sg13g2_dfrbp_1"
MADE_UP_AREA = 47.125

# A made-up library: header numbers differ from any kit's (skewed thresholds, a derate
# of 0.7), one cell with the pins and ff group of an async-reset flip-flop and a stray
# timing group that must not be copied.
SHIPPED_TEXT = """
library (etw_madeup_shipped) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ns";
  voltage_unit : "1V";
  default_fanout_load : 1.5;
  default_max_capacitance : 0.41;
  default_max_fanout : 11;
  default_max_transition : 1.875;
  default_output_pin_cap : 0.002;
  input_threshold_pct_fall : 52;
  input_threshold_pct_rise : 48;
  nom_process : 1;
  nom_temperature : 31;
  nom_voltage : 1.05;
  output_threshold_pct_fall : 55;
  output_threshold_pct_rise : 45;
  slew_derate_from_library : 0.7;
  slew_lower_threshold_pct_fall : 15;
  slew_lower_threshold_pct_rise : 25;
  slew_upper_threshold_pct_fall : 85;
  slew_upper_threshold_pct_rise : 75;
  operating_conditions (etw_oc_madeup) {
    process : 1;
    temperature : 31;
    voltage : 1.05;
  }
  default_operating_conditions : etw_oc_madeup;
  cell (sg13g2_dfrbp_1) {
    area : 99.5;
    pin (Q) {
      direction : "output";
      function : "IQ";
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        cell_rise (scalar) {
          values ("9.99");
        }
      }
    }
    pin (Q_N) {
      direction : "output";
      function : "IQN";
    }
    pin (CLK) {
      clock : true;
      direction : "input";
    }
    pin (D) {
      direction : "input";
      nextstate_type : "data";
    }
    pin (RESET_B) {
      direction : "input";
    }
    ff (IQ,IQN) {
      clear : "!RESET_B";
      clocked_on : "CLK";
      next_state : "D";
    }
  }
}
"""

CORNER = Corner(name="etw_made_up", kit_lib="etw_madeup_shipped", mos_section="mos_made_up",
                vdd=1.05, temp=31.0)

I1 = [0.0213, 0.157, 0.893]                 # 3 slews (ns)
I2 = [0.00117, 0.0102, 0.0514, 0.203]       # 4 loads (pF)


def _arc() -> ArcTables:
    s = np.array(I1)[:, None]
    c = np.array(I2)[None, :]
    n = np.arange(12.0).reshape(3, 4)       # distinct per entry
    tables = {
        "cell_rise": 0.1234567 + 0.31 * s + 4.17 * c + 0.000731 * n,
        "rise_transition": 0.0456789 + 0.52 * s + 7.93 * c + 0.000417 * n,
    }
    tables["cell_fall"] = 1.4 * tables["cell_rise"] + 0.0312345       # far from cell_rise
    tables["fall_transition"] = 1.7 * tables["rise_transition"] + 0.0211111
    k = np.arange(len(ECSM_RISE))
    base_r = tables["cell_rise"][:, :, None]
    base_f = tables["cell_fall"][:, :, None]
    # increasing in k (crossing order), distinct for every (i, j)
    ecsm_rise = base_r + (k - 5) * 0.0131 * (1 + n[:, :, None] / 7) + 0.00037 * n[:, :, None] * k
    ecsm_fall = base_f + (k - 5) * 0.0173 * (1 + n[:, :, None] / 5) + 0.00041 * n[:, :, None] * k
    return ArcTables(cell=CELL, kind="plain", corner=CORNER.name, index_1=list(I1), index_2=list(I2),
                     tables={q: tables[q] for q in QUANTITIES},
                     ecsm_rise=ecsm_rise, ecsm_fall=ecsm_fall)


def _six(a) -> np.ndarray:
    """The numbers as written: 6 significant digits."""
    return np.vectorize(lambda x: float(f"{x:.6g}"))(np.asarray(a, dtype=float))


@pytest.fixture
def shipped() -> Group:
    return parse(SHIPPED_TEXT, "made-up shipped library")


@pytest.fixture
def no_lef(monkeypatch):
    monkeypatch.setattr(libwrite, "lef_area", lambda cell: MADE_UP_AREA)


@pytest.fixture
def written(tmp_path, shipped, no_lef) -> Path:
    return libwrite.write_cell_liberty(shipped, CORNER, _arc(), tmp_path / f"{CELL}__{CORNER.name}.lib")


def test_made_up_tables_are_discriminating():
    arc = _arc()
    for q in QUANTITIES:
        assert len(set(_six(arc.tables[q]).ravel())) == 12, q
    # rise and fall differ by far more than 5 % or 2 ps everywhere
    assert np.all(np.abs(arc.tables["cell_fall"] - arc.tables["cell_rise"]) > 0.1 * arc.tables["cell_rise"])
    assert np.all(np.abs(arc.tables["fall_transition"] - arc.tables["rise_transition"])
                  > 0.1 * arc.tables["rise_transition"])
    for w in (arc.ecsm_rise, arc.ecsm_fall):
        rows = {tuple(_six(w[i, j])) for i in range(3) for j in range(4)}
        assert len(rows) == 12
        assert np.all(np.diff(w, axis=2) > 0)


def test_roundtrip_tables_and_ecsm(written):
    arc = _arc()
    back = libwrite.read_arc(written, CELL)
    assert back["index_1"] == I1 and back["index_2"] == I2
    for q in QUANTITIES:
        assert back[q].shape == (3, 4), q
        np.testing.assert_array_equal(back[q], _six(arc.tables[q]), err_msg=q)
        np.testing.assert_allclose(back[q], arc.tables[q], rtol=5e-6, err_msg=q)
    assert back["ecsm_rise"].shape == (3, 4, len(ECSM_RISE))
    assert back["ecsm_fall"].shape == (3, 4, len(ECSM_FALL))
    np.testing.assert_array_equal(back["ecsm_rise"], _six(arc.ecsm_rise))
    np.testing.assert_array_equal(back["ecsm_fall"], _six(arc.ecsm_fall))
    assert back["ecsm_rise_fractions"] == list(ECSM_RISE)
    assert back["ecsm_fall_fractions"] == list(ECSM_FALL)
    assert all(np.diff(back["ecsm_rise_fractions"]) > 0)
    assert all(np.diff(back["ecsm_fall_fractions"]) < 0)
    assert back["timing_type"] == "rising_edge"
    assert back["timing_sense"] == "non_unate"
    assert back["time_unit_s"] == pytest.approx(1e-9, rel=1e-12)
    assert back["cap_unit_f"] == pytest.approx(1e-12, rel=1e-12)
    assert back["vdd"] == pytest.approx(1.05, rel=1e-12)


def test_ecsm_numbering_is_row_major(written):
    # waveform k belongs to point (k // n2, k % n2), read here without read_arc
    arc = _arc()
    lib = parse_file(written)
    q = lib.cell(CELL).find("pin", "Q")[0]
    t = q.find("timing")[0]
    for kind, waves in (("rise_transition", arc.ecsm_rise), ("fall_transition", arc.ecsm_fall)):
        groups = t.find(kind)[0].find("ecsm_waveform")
        assert sorted(int(g.name) for g in groups) == list(range(12))
        for g in groups:
            k = int(g.name)
            i, j = k // 4, k % 4
            got = g.attrs("values")[0].values[0].as_floats()
            np.testing.assert_array_equal(got, _six(waves[i, j]), err_msg=f"{kind} ({k})")


def test_header_copied(written, shipped):
    src = read_header(shipped)
    out = read_header(parse_file(written))
    for f in ("time_unit", "time_unit_text", "capacitive_load_unit", "voltage_unit", "current_unit",
              "leakage_power_unit", "pulling_resistance_unit", "delay_model",
              "input_threshold_pct_rise", "input_threshold_pct_fall",
              "output_threshold_pct_rise", "output_threshold_pct_fall",
              "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
              "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall",
              "slew_derate_from_library", "nom_process", "nom_temperature", "nom_voltage",
              "default_max_transition", "default_max_capacitance",
              "operating_conditions", "default_operating_conditions"):
        assert getattr(out, f) == getattr(src, f), f
    lib = parse_file(written)
    for name in libwrite.HEADER_ATTRS:
        assert lib.attrs(name) == shipped.attrs(name), name
    assert out.library == CORNER.lib_name


def test_cell_logic_copied_and_stray_timing_not(written):
    c = parse_file(written).cell(CELL)
    assert c.get("area").as_float() == MADE_UP_AREA
    pins = {p.name: p for p in c.find("pin")}
    assert set(pins) == {"Q", "Q_N", "CLK", "D", "RESET_B"}
    assert pins["CLK"].get("clock").text == "true"
    assert pins["Q"].get("function").text == "IQ"
    assert pins["Q_N"].get("function").text == "IQN"
    assert pins["D"].get("nextstate_type").text == "data"
    ff = c.find("ff")
    assert len(ff) == 1 and [a.text for a in ff[0].args] == ["IQ", "IQN"]
    assert ff[0].get("clear").text == "!RESET_B" and ff[0].get("next_state").text == "D"
    # the made-up scalar 9.99 of the source's timing group is not in the written file
    assert "9.99" not in written.read_text()
    assert len(pins["Q"].find("timing")) == 1


def test_file_size(written):
    assert written.stat().st_size < 50_000
    assert libwrite.MAX_BYTES == 50_000


def test_over_size_refuses(tmp_path, shipped, no_lef, monkeypatch):
    monkeypatch.setattr(libwrite, "MAX_BYTES", 1000)
    path = tmp_path / "big.lib"
    with pytest.raises(ValueError):
        libwrite.write_cell_liberty(shipped, CORNER, _arc(), path)
    assert not path.exists()


@pytest.mark.parametrize("where", ["cell_fall", "rise_transition", "ecsm_rise", "ecsm_fall"])
def test_non_finite_refuses(tmp_path, shipped, no_lef, where):
    arc = _arc()
    if where.startswith("ecsm"):
        getattr(arc, where)[2, 1, 4] = np.nan
    else:
        arc.tables[where][1, 2] = np.inf if where == "rise_transition" else np.nan
    path = tmp_path / "nan.lib"
    with pytest.raises(ValueError):
        libwrite.write_cell_liberty(shipped, CORNER, arc, path)
    assert not path.exists()


# ---------------------------------------------------------------- garbled files read back

def _edit_tree(written: Path, edit) -> Path:
    lib = parse_file(written)
    t = lib.cell(CELL).find("pin", "Q")[0].find("timing")[0]
    edit(t)
    out = written.with_name("edited.lib")
    write_file(lib, out)
    return out


def test_read_arc_missing_ecsm_group_raises(written):
    def drop(t):
        g = t.find("fall_transition")[0]
        w = g.find("ecsm_waveform", "5")[0]
        g.items.remove(w)
    with pytest.raises(ValueError):
        libwrite.read_arc(_edit_tree(written, drop), CELL)


def test_read_arc_duplicate_ecsm_group_raises(written):
    # twelve groups, but (3) twice and (7) missing
    def dup(t):
        g = t.find("rise_transition")[0]
        w = g.find("ecsm_waveform", "7")[0]
        w.args[0] = type(w.args[0])("3", w.args[0].quoted)
    with pytest.raises(ValueError):
        libwrite.read_arc(_edit_tree(written, dup), CELL)


def test_read_arc_short_ecsm_times_raises(written):
    def short(t):
        w = t.find("rise_transition")[0].find("ecsm_waveform", "2")[0]
        vals = w.attrs("values")[0]
        text = vals.values[0].text
        vals.values[0] = type(vals.values[0])(text.rsplit(",", 1)[0], True)
    with pytest.raises(ValueError):
        libwrite.read_arc(_edit_tree(written, short), CELL)


def test_read_arc_short_values_row_raises(written):
    def short(t):
        vals = t.find("cell_fall")[0].attrs("values")[0]
        text = vals.values[1].text
        vals.values[1] = type(vals.values[1])(text.rsplit(",", 1)[0], True)
    with pytest.raises(ValueError):
        libwrite.read_arc(_edit_tree(written, short), CELL)


def test_read_arc_missing_table_raises(written):
    def drop(t):
        t.items.remove(t.find("cell_rise")[0])
    with pytest.raises(KeyError):
        libwrite.read_arc(_edit_tree(written, drop), CELL)


def test_rise_fall_swapped_reads_back_swapped(written):
    arc = _arc()
    text = written.read_text()
    assert text.count("cell_rise (") == 1 and text.count("cell_fall (") == 1
    swapped = (text.replace("cell_rise (", "@@RISE@@ (").replace("cell_fall (", "cell_rise (")
               .replace("@@RISE@@ (", "cell_fall ("))
    path = written.with_name("swapped.lib")
    path.write_text(swapped)
    back = libwrite.read_arc(path, CELL)
    np.testing.assert_array_equal(back["cell_rise"], _six(arc.tables["cell_fall"]))
    np.testing.assert_array_equal(back["cell_fall"], _six(arc.tables["cell_rise"]))
    # and a comparison with the true tables notices: every entry off by more than 10 %
    assert np.all(np.abs(back["cell_rise"] / arc.tables["cell_rise"] - 1) > 0.1)


# ---------------------------------------------------------------- the real header

def test_header_items_of_shipped_typ(monkeypatch):
    monkeypatch.setenv("PDK", "ihp-sg13g2")
    lib = parse_file(kit.liberty("sg13g2_stdcell_typ_1p20V_25C"))   # KitError if missing
    items = libwrite.header_items(lib)
    names = [i.name if isinstance(i, (Attr, Complex)) else i.kind for i in items]
    for name in libwrite.HEADER_ATTRS:
        assert names.count(name) == 1, name
        got = next(i for i in items if isinstance(i, (Attr, Complex)) and i.name == name)
        assert got == lib.attrs(name)[-1], name
    ocs = [i for i in items if isinstance(i, Group) and i.kind == "operating_conditions"]
    assert ocs == lib.find("operating_conditions") and ocs
    doc = [i for i in items if isinstance(i, Attr) and i.name == "default_operating_conditions"]
    assert len(doc) == 1 and doc[0].value == lib.get("default_operating_conditions")
    # the items are copies, not the shipped objects
    assert all(i is not j for i in items for j in lib.items)


def test_header_items_missing_entry_raises(shipped):
    shipped.items = [i for i in shipped.items
                     if not (isinstance(i, Attr) and i.name == "slew_derate_from_library")]
    with pytest.raises(KeyError):
        libwrite.header_items(shipped)

"""The corner definitions against the kit's shipped Liberty header and its model library,
and the typ 1.20 V header's thresholds, derate and units against the values typed below.

The shipped file (kit.liberty(corner.kit_lib)) and cornerMOSlv.lib are read at run
time from $PDK_ROOT with PDK=ihp-sg13g2; a missing variable or file fails the test
with its name (no skip).  Also: a wrong kit name (the made-up name nokit) and an unset
PDK_ROOT are errors.
"""
from __future__ import annotations

import re

import pytest

from etwave import corner, kit
from etwave.job import JobError, check_corner
from etwave.liberty import parse_file, read_header

TYP = corner.TYP_1P20V_25C


@pytest.fixture(scope="module")
def typ_header():
    mp = pytest.MonkeyPatch()
    mp.setenv("PDK", "ihp-sg13g2")
    try:
        return read_header(parse_file(kit.liberty(TYP.kit_lib)))   # KitError if missing
    finally:
        mp.undo()


def test_corner_table():
    assert corner.CORNERS == {"typ_1p20V_25C": TYP}
    assert corner.get("typ_1p20V_25C") is TYP
    assert TYP.lib_name == "etwave_typ_1p20V_25C"
    with pytest.raises(KeyError):
        corner.get("nocorner")


def test_typ_corner_matches_shipped_header(typ_header):
    h = typ_header
    assert h.library == TYP.kit_lib
    oc = h.conditions()
    assert oc.voltage * h.voltage_unit == TYP.vdd
    assert oc.temperature == TYP.temp
    assert h.nom_voltage * h.voltage_unit == TYP.vdd
    assert h.nom_temperature == TYP.temp
    check_corner(TYP, h)          # the job's own check agrees


def test_check_corner_refuses_other_supply_or_temperature(typ_header):
    for vdd, temp in ((TYP.vdd + 0.05, TYP.temp), (TYP.vdd, TYP.temp + 10.0)):
        other = corner.Corner(name="etw_other", kit_lib=TYP.kit_lib, mos_section=TYP.mos_section,
                              vdd=vdd, temp=temp)
        with pytest.raises(JobError, match="does not match the shipped header"):
            check_corner(other, typ_header)


def test_mos_section_exists(monkeypatch):
    monkeypatch.setenv("PDK", "ihp-sg13g2")
    assert TYP.mos_section == "mos_tt"          # the typical MOS section for the typ corner
    text = kit.corner_lib_file().read_text()
    opens = [m.group(1) for m in re.finditer(r"^\s*\.lib\s+(\S+)\s*$", text, re.I | re.M)]
    ends = [m.group(1) for m in re.finditer(r"^\s*\.endl\s+(\S+)\s*$", text, re.I | re.M)]
    assert opens, "cornerMOSlv.lib has no .LIB sections"
    assert opens.count(TYP.mos_section) == 1, (TYP.mos_section, opens)
    assert ends.count(TYP.mos_section) == 1


def test_typ_header_against_typed_values(typ_header):
    h = typ_header
    # Thresholds, slew derate and units of this corner, typed here.  The specification
    # (etwave specification, section "Release 2: ECSM characterisation") says these are
    # read from the shipped header and matched; its text gives no numbers for them.
    assert h.input_threshold_pct_rise == 50 and h.input_threshold_pct_fall == 50
    assert h.output_threshold_pct_rise == 50 and h.output_threshold_pct_fall == 50
    assert h.slew_lower_threshold_pct_rise == 20 and h.slew_upper_threshold_pct_rise == 80
    assert h.slew_lower_threshold_pct_fall == 20 and h.slew_upper_threshold_pct_fall == 80
    assert h.slew_derate_from_library == 1
    assert h.time_unit == pytest.approx(1e-9, rel=1e-12)             # 1 ns
    assert h.capacitive_load_unit == pytest.approx(1e-12, rel=1e-12)  # 1 pF
    assert h.voltage_unit == pytest.approx(1.0, rel=1e-12)           # 1 V
    # The default limits (default_max_transition, default_max_capacitance) are not typed
    # here: test_sample.py::test_written_header_equals_shipped compares the written file's
    # limits with the shipped file's, both read at run time.
    assert h.default_max_transition > 0 and h.default_max_capacitance > 0


def test_wrong_kit_name(monkeypatch):
    monkeypatch.setenv("PDK", "nokit")
    with pytest.raises(kit.KitError, match="PDK='nokit'"):
        kit.kit_name()
    with pytest.raises(kit.KitError):
        kit.liberty(TYP.kit_lib)


def test_pdk_root_unset(monkeypatch):
    monkeypatch.setenv("PDK", "ihp-sg13g2")
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(kit.KitError):
        kit.pdk_root()
    with pytest.raises(kit.KitError):
        kit.liberty(TYP.kit_lib)
    monkeypatch.setenv("PDK_ROOT", "")
    with pytest.raises(kit.KitError):
        kit.pdk_root()


def test_pdk_root_without_kit(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK", "ihp-sg13g2")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(kit.KitError):
        kit.kit_dir()


def test_pdk_unset_is_an_error_that_names_the_variable(monkeypatch):
    """No default kit: an unset PDK is refused like a wrong one (the machine's environment may
    name another kit, and a run must not guess)."""
    monkeypatch.delenv("PDK", raising=False)
    with pytest.raises(kit.KitError, match="PDK is not set"):
        kit.kit_name()
    with pytest.raises(kit.KitError, match="PDK is not set"):
        kit.liberty(TYP.kit_lib)

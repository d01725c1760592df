"""The typed Liberty header: the shipped typ 1.20 V file and a made-up skewed header.

The skewed header (tests/cases/liberty/header_skewed.lib) has different rise and
fall thresholds, lower/upper thresholds not symmetric about 50 %, a derate of 0.6
and a 10 ps time unit, so a formula with the derate inverted, the threshold span
wrong, the time unit ignored or rise and fall swapped gives another number.
"""
from __future__ import annotations

import dataclasses
from pathlib import Path

import pytest

from etwave import kit
from etwave.liberty import LibHeader, OperatingConditions, parse_file, read_header

CASES = Path(__file__).parent / "cases" / "liberty"


@pytest.fixture(scope="module")
def skewed() -> LibHeader:
    return read_header(parse_file(CASES / "header_skewed.lib"))


def test_shipped_typ_header_types():
    h = read_header(parse_file(kit.liberty("sg13g2_stdcell_typ_1p20V_25C")))
    assert h.library == "sg13g2_stdcell_typ_1p20V_25C"
    for f in dataclasses.fields(h):
        v = getattr(h, f.name)
        if f.name in ("library", "delay_model", "time_unit_text", "default_operating_conditions"):
            assert isinstance(v, str) and v, f.name
        elif f.name == "operating_conditions":
            assert isinstance(v, tuple) and v and all(isinstance(c, OperatingConditions) for c in v)
        else:
            assert isinstance(v, float), f"{f.name} is {type(v).__name__}"
    for c in h.operating_conditions:
        assert isinstance(c.name, str) and all(isinstance(x, float) for x in (c.process, c.temperature, c.voltage))
    # internal consistency only; the values themselves are compared with the
    # corner definitions in tests/test_corner.py, not here
    assert h.conditions().name == h.default_operating_conditions
    assert h.conditions().voltage == h.nom_voltage
    assert h.time_unit > 0 and h.capacitive_load_unit > 0 and h.slew_derate_from_library > 0
    for rise in (True, False):
        fr = h.threshold_fractions(rise)
        assert all(0.0 <= x <= 1.0 for x in fr) and fr[2] < fr[3]
    with pytest.raises(dataclasses.FrozenInstanceError):
        h.time_unit = 1.0


def test_skewed_units(skewed):
    assert skewed.library == "etw_skewed_lib"
    assert skewed.time_unit_text == "10ps"
    assert skewed.time_unit == pytest.approx(10e-12, rel=1e-12)
    assert skewed.capacitive_load_unit == pytest.approx(1e-15, rel=1e-12)
    assert skewed.voltage_unit == pytest.approx(1e-3, rel=1e-12)
    assert skewed.current_unit == pytest.approx(100e-6, rel=1e-12)
    assert skewed.leakage_power_unit == pytest.approx(1e-9, rel=1e-12)
    assert skewed.pulling_resistance_unit == pytest.approx(1.0, rel=1e-12)
    assert skewed.default_max_transition == 3.25 and skewed.default_max_capacitance == 0.45
    assert skewed.operating_conditions == (OperatingConditions("etw_oc_a", 1.0, 37.5, 0.95),
                                           OperatingConditions("etw_oc_b", 1.5, -10.0, 1.05))
    assert skewed.conditions() == skewed.operating_conditions[0]
    assert skewed.conditions("etw_oc_b").temperature == -10.0


def test_threshold_fractions_rise_and_fall(skewed):
    assert skewed.threshold_fractions(True) == pytest.approx((0.45, 0.40, 0.25, 0.65))
    assert skewed.threshold_fractions(False) == pytest.approx((0.55, 0.60, 0.10, 0.75))


def test_slew_to_ramp_rise(skewed):
    # 2.0 library units = 20 ps; times derate 0.6 = 12 ps between 25 % and 65 %;
    # a linear ramp crosses 40 % of the swing in 12 ps, so 0-100 % takes 30 ps.
    assert skewed.slew_to_ramp(2.0, rise=True) == pytest.approx(30e-12, rel=1e-9)


def test_slew_to_ramp_fall(skewed):
    # 20 ps * 0.6 = 12 ps between 10 % and 75 %: 65 % of the swing; 12 / 0.65 ps.
    assert skewed.slew_to_ramp(2.0, rise=False) == pytest.approx(12e-12 / 0.65, rel=1e-9)


def test_slew_to_ramp_discriminates(skewed):
    """The snippet tells the right formula from the likely wrong ones by far more
    than the tolerance used above."""
    right_rise = 30e-12
    wrong = {
        "derate inverted": 2.0 * 10e-12 / 0.6 / 0.40,
        "no derate": 2.0 * 10e-12 / 0.40,
        "fall thresholds": 2.0 * 10e-12 * 0.6 / 0.65,
        "time unit ns": 2.0 * 1e-9 * 0.6 / 0.40,
        "no span": 2.0 * 10e-12 * 0.6,
    }
    for name, w in wrong.items():
        assert abs(w - right_rise) > 0.1 * right_rise, name
    # linear in the slew, and zero at zero
    assert skewed.slew_to_ramp(0.0, True) == 0.0
    assert skewed.slew_to_ramp(4.0, True) == pytest.approx(2 * skewed.slew_to_ramp(2.0, True))

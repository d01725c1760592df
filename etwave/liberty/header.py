"""The typed header of a Liberty library: units, thresholds, derate, conditions.

read_header() takes the parsed ``library`` group.  Every field below is
required: a missing entry, or one that does not read as its type, raises
HeaderError naming the entry (no Liberty default is filled in silently).
Units are converted to SI (seconds, farads, volts, amperes, watts, ohms);
thresholds stay in percent as written; default_max_transition is in library
time units and default_max_capacitance in library capacitance units.
"""
from __future__ import annotations

import re
from dataclasses import dataclass

from .model import Complex, Group, Value


class HeaderError(ValueError):
    """A required header entry is missing or cannot be read."""


_PREFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0, "k": 1e3, "M": 1e6}


def _unit(entry: str, text: str, base: str) -> float:
    """'1ns' -> 1e-9 (base 's'); '10ps' -> 1e-11; '1kohm' -> 1e3 (base 'ohm')."""
    m = re.fullmatch(r"\s*([0-9.]+(?:[eE][-+]?[0-9]+)?)\s*([fpnumkM]?)" + re.escape(base) + r"\s*", text)
    if not m:
        raise HeaderError(f"header entry {entry}: cannot read {text!r} as a unit of {base}")
    return float(m.group(1)) * _PREFIX[m.group(2)]


@dataclass(frozen=True)
class OperatingConditions:
    name: str
    process: float
    temperature: float   # degrees C
    voltage: float       # V


@dataclass(frozen=True)
class LibHeader:
    library: str
    delay_model: str
    time_unit: float                  # s
    time_unit_text: str               # as written, e.g. "1ns"
    capacitive_load_unit: float       # F
    voltage_unit: float               # V
    current_unit: float               # A
    leakage_power_unit: float         # W
    pulling_resistance_unit: float    # ohm
    input_threshold_pct_rise: float
    input_threshold_pct_fall: float
    output_threshold_pct_rise: float
    output_threshold_pct_fall: float
    slew_lower_threshold_pct_rise: float
    slew_lower_threshold_pct_fall: float
    slew_upper_threshold_pct_rise: float
    slew_upper_threshold_pct_fall: float
    slew_derate_from_library: float
    nom_process: float
    nom_temperature: float
    nom_voltage: float
    operating_conditions: tuple[OperatingConditions, ...]
    default_operating_conditions: str
    default_max_transition: float     # library time units
    default_max_capacitance: float    # library capacitance units

    def conditions(self, name: str | None = None) -> OperatingConditions:
        """The operating_conditions group of this name (default: default_operating_conditions)."""
        want = self.default_operating_conditions if name is None else name
        for oc in self.operating_conditions:
            if oc.name == want:
                return oc
        raise HeaderError(f"library {self.library}: no operating_conditions ({want})")

    def threshold_fractions(self, rise: bool) -> tuple[float, float, float, float]:
        """(input_delay, output_delay, slew_lower, slew_upper) thresholds of a rising
        (rise=True) or falling edge, as fractions of the supply (50 % -> 0.5).
        Liberty names the _rise/_fall thresholds by the direction of the signal they
        are applied to, so for a falling edge all four are the *_fall entries."""
        if rise:
            p = (self.input_threshold_pct_rise, self.output_threshold_pct_rise,
                 self.slew_lower_threshold_pct_rise, self.slew_upper_threshold_pct_rise)
        else:
            p = (self.input_threshold_pct_fall, self.output_threshold_pct_fall,
                 self.slew_lower_threshold_pct_fall, self.slew_upper_threshold_pct_fall)
        return tuple(x / 100.0 for x in p)

    def slew_to_ramp(self, slew_lib_units: float, rise: bool) -> float:
        """Duration in seconds of the full 0-100 % linear ramp whose Liberty transition
        (a table index or value, in library time units) is ``slew_lib_units``.

        Liberty semantics of slew_derate_from_library (d): a transition value T in the
        library, multiplied by d, gives the time measured between the slew_lower and
        slew_upper thresholds (L, U in percent).  Example: a cell measured 30-70 % and
        stored as its 10-90 % equivalent has d = (70-30)/(90-10) = 0.5; the table holds
        twice the measured 30-70 time, and T * d gives it back.  So

            t_measured = T * time_unit * d                   (L to U crossing time)
            ramp       = t_measured / ((U - L) / 100)         (0 to 100 %, linear)

        because a linear ramp crosses (U - L) % of the swing in that fraction of its
        full duration.  Rising ramps use the *_rise thresholds, falling the *_fall."""
        _, _, lo, hi = self.threshold_fractions(rise)
        return slew_lib_units * self.time_unit * self.slew_derate_from_library / (hi - lo)


def _attr(g: Group, name: str, where: str) -> Value:
    v = g.get(name)
    if v is None:
        raise HeaderError(f"{where}: header entry {name} is missing")
    return v


def _num(g: Group, name: str, where: str) -> float:
    v = _attr(g, name, where)
    try:
        return float(v.text)
    except ValueError:
        raise HeaderError(f"{where}: header entry {name} = {v.text!r} is not a number") from None


def _cap_unit(lib: Group, where: str) -> float:
    found = [a for a in lib.attrs("capacitive_load_unit") if isinstance(a, Complex)]
    if not found:
        raise HeaderError(f"{where}: header entry capacitive_load_unit is missing")
    vals = found[-1].values
    try:
        if len(vals) != 2:
            raise ValueError
        scale = float(vals[0].text)
        prefix = vals[1].text.strip().lower()
        if not prefix.endswith("f") or prefix[:-1] not in ("f", "p", "n", "u", "m", ""):
            raise ValueError
    except ValueError:
        text = ", ".join(v.text for v in vals)
        raise HeaderError(f"{where}: header entry capacitive_load_unit ({text}) is not (number, ff|pf|nf|uf|mf|f)") from None
    return scale * _PREFIX[prefix[:-1]]


def read_header(lib: Group) -> LibHeader:
    """The typed header of a parsed ``library`` group (see the module docstring)."""
    if lib.kind != "library" or not lib.name:
        raise HeaderError(f"not a library group with a name: {lib.kind} ({lib.name})")
    where = f"library {lib.name}"
    units = {}
    for entry, base in (("time_unit", "s"), ("voltage_unit", "V"), ("current_unit", "A"),
                        ("leakage_power_unit", "W"), ("pulling_resistance_unit", "ohm")):
        units[entry] = _unit(f"{entry} of {where}", _attr(lib, entry, where).text, base)
    conds = []
    for oc in lib.find("operating_conditions"):
        w = f"{where}, operating_conditions ({oc.name})"
        conds.append(OperatingConditions(oc.name or "", _num(oc, "process", w),
                                         _num(oc, "temperature", w), _num(oc, "voltage", w)))
    if not conds:
        raise HeaderError(f"{where}: header entry operating_conditions is missing")
    nums = {n: _num(lib, n, where) for n in (
        "input_threshold_pct_rise", "input_threshold_pct_fall",
        "output_threshold_pct_rise", "output_threshold_pct_fall",
        "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
        "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall",
        "slew_derate_from_library", "nom_process", "nom_temperature", "nom_voltage",
        "default_max_transition", "default_max_capacitance")}
    for edge in ("rise", "fall"):
        lo, hi = nums[f"slew_lower_threshold_pct_{edge}"], nums[f"slew_upper_threshold_pct_{edge}"]
        if not 0 <= lo < hi <= 100:
            raise HeaderError(f"{where}: header entries slew_lower/upper_threshold_pct_{edge} "
                              f"= {lo}, {hi}: need 0 <= lower < upper <= 100")
    if not nums["slew_derate_from_library"] > 0:
        raise HeaderError(f"{where}: header entry slew_derate_from_library must be > 0")
    h = LibHeader(
        library=lib.name,
        delay_model=_attr(lib, "delay_model", where).text,
        time_unit_text=_attr(lib, "time_unit", where).text,
        capacitive_load_unit=_cap_unit(lib, where),
        operating_conditions=tuple(conds),
        default_operating_conditions=_attr(lib, "default_operating_conditions", where).text,
        **units, **nums)
    if h.default_operating_conditions not in {c.name for c in conds}:
        raise HeaderError(f"{where}: header entry default_operating_conditions names "
                          f"{h.default_operating_conditions!r}, which is no operating_conditions group")
    return h

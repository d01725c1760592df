"""Write one Liberty file per cell and corner from etwave's own characterisation.

The header (units, thresholds, slew derate, nominal conditions, operating conditions,
default limits) is taken from the parsed shipped Liberty of the corner; every table is
from our own ngspice runs.  The cell's function (ff group, pin directions, function
strings, timing_type and timing_sense) is taken from the shipped cell: it is the
cell's logic, not a measured value.  The area is computed from the kit's LEF SIZE.

ECSM voltage waveforms are written inside the rise_transition and fall_transition
groups, one `ecsm_waveform (k)` group per table point (k = i * len(index_2) + j, the
row-major position of the point in the table):

    ecsm_waveform (k) {
      index_1 ("0.05, 0.1, ...");   voltage points as fractions of VDD, in crossing order
      values ("t1, t2, ...");       times (library time unit) from the related pin's
    }                               input-threshold crossing to each voltage crossing

What is not written yet (it stands on the unmet list): input pin capacitances, power,
setup/hold/recovery/removal, the RESET_B->Q and Q_N arcs.
"""
from __future__ import annotations

import copy
import re
from pathlib import Path

import numpy as np

from . import kit
from .characterise import ArcTables, ECSM_FALL, ECSM_RISE
from .corner import Corner
from .liberty import Attr, Complex, Group, Value, parse_file, write

MAX_BYTES = 50_000          # the specification's limit for one split file
TEMPLATE = "etwave_clkq_{n1}x{n2}"

# Header entries copied from the shipped library (the values the specification says are
# read from its header), in this order.  Wire-load entries are left out.
HEADER_ATTRS = (
    "delay_model", "time_unit", "voltage_unit", "current_unit", "pulling_resistance_unit",
    "leakage_power_unit", "capacitive_load_unit",
    "input_threshold_pct_rise", "input_threshold_pct_fall",
    "output_threshold_pct_rise", "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall",
    "slew_derate_from_library", "nom_process", "nom_temperature", "nom_voltage",
    "default_max_transition", "default_max_capacitance", "default_max_fanout",
    "default_fanout_load", "default_output_pin_cap",
)


def _q(text: str) -> Value:
    return Value(text, True)


def _w(text: str) -> Value:
    return Value(text, False)


def fmt(x: float) -> str:
    """A number as written to the tables: 6 significant digits."""
    if not np.isfinite(x):
        raise ValueError(f"refusing to write a non-finite value {x!r}")
    return f"{x:.6g}"


def _row(values) -> Value:
    return _q(", ".join(fmt(v) for v in values))


def lef_area(cell: str) -> float:
    """Cell area in um^2 from the kit's LEF (SIZE w BY h of the MACRO)."""
    lef = kit.stdcell_dir() / "lef" / f"{kit.STDCELL}.lef"
    text = kit._must(lef).read_text()
    m = re.search(rf"^MACRO {re.escape(cell)}\s*$(.*?)^END {re.escape(cell)}\s*$", text, re.M | re.S)
    if not m:
        raise kit.KitError(f"{lef}: no MACRO {cell}")
    s = re.search(r"SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", m.group(1))
    if not s:
        raise kit.KitError(f"{lef}: MACRO {cell} has no SIZE")
    return float(s.group(1)) * float(s.group(2))


def header_items(shipped: Group) -> list:
    items = []
    for name in HEADER_ATTRS:
        found = shipped.attrs(name)
        if not found:
            raise KeyError(f"shipped library {shipped.name} has no {name}")
        items.append(copy.deepcopy(found[-1]))
    for oc in shipped.find("operating_conditions"):
        items.append(copy.deepcopy(oc))
    doc = shipped.get("default_operating_conditions")
    if doc is None:
        raise KeyError(f"shipped library {shipped.name} has no default_operating_conditions")
    items.append(Attr("default_operating_conditions", doc))
    return items


def _table(kind: str, template: str, arc: ArcTables, values: np.ndarray, extra=()) -> Group:
    items = [Complex("index_1", [_row(arc.index_1)]), Complex("index_2", [_row(arc.index_2)]),
             Complex("values", [_row(r) for r in values])]
    return Group(kind, [_w(template)], items + list(extra))


def _ecsm(arc: ArcTables, waves: np.ndarray, fractions) -> list[Group]:
    n1, n2 = len(arc.index_1), len(arc.index_2)
    out = []
    for i in range(n1):
        for j in range(n2):
            out.append(Group("ecsm_waveform", [_w(str(i * n2 + j))], [
                Complex("index_1", [_row(fractions)]),
                Complex("values", [_row(waves[i, j])]),
            ]))
    return out


def cell_group(shipped_cell: Group, arc: ArcTables, template: str) -> Group:
    """The cell with its logic from the shipped cell and its CLK->Q timing from `arc`."""
    cell = arc.cell
    items: list = [Attr("area", _w(fmt(lef_area(cell))))]
    for ff in shipped_cell.find("ff"):
        items.append(copy.deepcopy(ff))
    for pin in shipped_cell.find("pin"):
        p_items: list = []
        for name in ("direction", "clock", "function", "nextstate_type"):
            v = pin.get(name)
            if v is not None:
                p_items.append(Attr(name, v))
        if pin.name == "Q":
            p_items.append(Group("timing", [], [
                Attr("related_pin", _q("CLK")),
                Attr("timing_sense", _w("non_unate")),
                Attr("timing_type", _w("rising_edge")),
                _table("cell_rise", template, arc, arc.tables["cell_rise"]),
                _table("rise_transition", template, arc, arc.tables["rise_transition"],
                       _ecsm(arc, arc.ecsm_rise, ECSM_RISE)),
                _table("cell_fall", template, arc, arc.tables["cell_fall"]),
                _table("fall_transition", template, arc, arc.tables["fall_transition"],
                       _ecsm(arc, arc.ecsm_fall, ECSM_FALL)),
            ]))
        items.append(Group("pin", [_w(pin.name)], p_items))
    return Group("cell", [_w(cell)], items)


def library(shipped: Group, corner: Corner, arcs: list[ArcTables]) -> Group:
    items = header_items(shipped)
    templates = {}
    for arc in arcs:
        name = TEMPLATE.format(n1=len(arc.index_1), n2=len(arc.index_2))
        key = (name, tuple(arc.index_1), tuple(arc.index_2))
        if name in {k[0] for k in templates} and key not in templates:
            raise ValueError(f"two arcs share template name {name} with other indices")
        templates[key] = name
    for (name, i1, i2) in templates:
        items.append(Group("lu_table_template", [_w(name)], [
            Attr("variable_1", _w("input_net_transition")),
            Attr("variable_2", _w("total_output_net_capacitance")),
            Complex("index_1", [_row(i1)]), Complex("index_2", [_row(i2)]),
        ]))
    for arc in arcs:
        name = templates[(TEMPLATE.format(n1=len(arc.index_1), n2=len(arc.index_2)),
                          tuple(arc.index_1), tuple(arc.index_2))]
        items.append(cell_group(shipped.cell(arc.cell), arc, name))
    return Group("library", [_w(corner.lib_name)], items)


def write_cell_liberty(shipped: Group, corner: Corner, arc: ArcTables, path: Path) -> Path:
    text = write(library(shipped, corner, [arc]))
    size = len(text.encode())
    if size > MAX_BYTES:
        raise ValueError(f"{path.name}: {size} bytes, over the specification's {MAX_BYTES}-byte limit")
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


# ---------------------------------------------------------------- reading back
def read_table(g: Group) -> tuple[list[float], list[float], np.ndarray]:
    """index_1, index_2 and values of a 2-D table group; a values shape that does not match
    the indices is an error."""
    i1 = g.attrs("index_1")[0].values[0].as_floats()
    i2 = g.attrs("index_2")[0].values[0].as_floats()
    vals = np.array([v.as_floats() for v in g.attrs("values")[0].values])
    if vals.shape != (len(i1), len(i2)):
        raise ValueError(f"{g.kind} values {vals.shape} do not match its indices ({len(i1)}, {len(i2)})")
    return i1, i2, vals


def read_arc(path: Path, cell: str, related_pin: str = "CLK", pin: str = "Q") -> dict:
    """The written tables and ECSM waveforms of one arc, read back from a Liberty file.

    Returns {'index_1', 'index_2', quantities..., 'ecsm_rise', 'ecsm_fall',
    'ecsm_rise_fractions', 'ecsm_fall_fractions', 'time_unit_s', 'cap_unit_f'}."""
    from .liberty import read_header
    lib = parse_file(path)
    hdr = read_header(lib)
    c = lib.cell(cell)
    pins = c.find("pin", pin)
    if len(pins) != 1:
        raise KeyError(f"{path}: cell {cell} has {len(pins)} pin {pin} groups")
    timings = [t for t in pins[0].find("timing")
               if t.get("related_pin") is not None and t.get("related_pin").text == related_pin]
    if len(timings) != 1:
        raise KeyError(f"{path}: {cell}/{pin} has {len(timings)} timing groups related to {related_pin}")
    t = timings[0]
    out: dict = {"time_unit_s": hdr.time_unit, "cap_unit_f": hdr.capacitive_load_unit,
                 "vdd": hdr.conditions().voltage * hdr.voltage_unit,
                 "timing_type": t.get("timing_type").text if t.get("timing_type") else None,
                 "timing_sense": t.get("timing_sense").text if t.get("timing_sense") else None}
    for q in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
        g = t.find(q)
        if len(g) != 1:
            raise KeyError(f"{path}: {cell}/{pin} timing has {len(g)} {q} tables")
        g = g[0]
        try:
            i1, i2, vals = read_table(g)
        except ValueError as e:
            raise ValueError(f"{path}: {e}") from None
        out.setdefault("index_1", i1)
        out.setdefault("index_2", i2)
        if out["index_1"] != i1 or out["index_2"] != i2:
            raise ValueError(f"{path}: {q} has other indices than the arc's first table")
        out[q] = vals
        if q.endswith("_transition"):
            edge = q.split("_")[0]
            waves = g.find("ecsm_waveform")
            n = len(i1) * len(i2)
            if len(waves) != n:
                raise ValueError(f"{path}: {q} has {len(waves)} ecsm_waveform groups, expected {n}")
            arr = None
            fracs = None
            for w in waves:
                k = int(w.name)
                fr = w.attrs("index_1")[0].values[0].as_floats()
                tv = w.attrs("values")[0].values[0].as_floats()
                if len(fr) != len(tv):
                    raise ValueError(f"{path}: ecsm_waveform ({k}) has {len(fr)} voltages and {len(tv)} times")
                if fracs is None:
                    fracs = fr
                    arr = np.full((len(i1), len(i2), len(fr)), np.nan)
                elif fr != fracs:
                    raise ValueError(f"{path}: ecsm_waveform ({k}) has other voltage points")
                arr[k // len(i2), k % len(i2)] = tv
            if np.isnan(arr).any():
                raise ValueError(f"{path}: {q} is missing ecsm_waveform groups")
            out[f"ecsm_{edge}"] = arr
            out[f"ecsm_{edge}_fractions"] = fracs
    return out

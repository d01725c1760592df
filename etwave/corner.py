"""The corners etwave characterises, each defined once.

A corner names the shipped Liberty it is compared with, the cornerMOSlv.lib
section that gives its transistor models, its supply and its temperature.
tests/test_corner.py compares these with the header of the shipped file.
"""
from __future__ import annotations

from dataclasses import dataclass


@dataclass(frozen=True)
class Corner:
    name: str          # our name of the corner
    kit_lib: str       # shipped Liberty (library name and file stem) it is compared with
    mos_section: str   # section of cornerMOSlv.lib
    vdd: float         # supply, V
    temp: float        # temperature, C

    @property
    def lib_name(self) -> str:
        return f"etwave_{self.name}"


TYP_1P20V_25C = Corner(
    name="typ_1p20V_25C",
    kit_lib="sg13g2_stdcell_typ_1p20V_25C",
    mos_section="mos_tt",
    vdd=1.20,
    temp=25.0,
)

CORNERS = {c.name: c for c in (TYP_1P20V_25C,)}


def get(name: str) -> Corner:
    try:
        return CORNERS[name]
    except KeyError:
        raise KeyError(f"unknown corner {name!r}; known: {', '.join(sorted(CORNERS))}") from None

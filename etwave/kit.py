"""Where the IHP SG13G2 kit's files are, read from $PDK_ROOT (and PDK=ihp-sg13g2).

Every path is built at run time from the environment; no machine path is stored
in the project.  A missing variable, a wrong kit name or a missing file is an
error that names what is missing.
"""
from __future__ import annotations

import os
from pathlib import Path

KIT = "ihp-sg13g2"
STDCELL = "sg13g2_stdcell"


class KitError(RuntimeError):
    """The kit, or one of its files, is not where the environment says."""


def kit_name() -> str:
    """PDK, which must name this kit.  Unset is an error too (never a default): the machine's
    environment may carry another kit's name, and a run must not guess."""
    pdk = os.environ.get("PDK")
    if pdk is None:
        raise KitError(f"PDK is not set: etwave characterises the {KIT} kit; set PDK={KIT}")
    if pdk != KIT:
        raise KitError(f"PDK={pdk!r}: etwave characterises the {KIT} kit only; set PDK={KIT}")
    return pdk


def pdk_root() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set: it must name the folder that holds the ihp-sg13g2 kit")
    return Path(root)


def kit_dir() -> Path:
    d = pdk_root() / kit_name()
    if not d.is_dir():
        raise KitError(f"kit folder {d} does not exist (PDK_ROOT/PDK)")
    return d


def _must(p: Path) -> Path:
    if not p.exists():
        raise KitError(f"kit file missing: {p}")
    return p


def stdcell_dir() -> Path:
    return kit_dir() / "libs.ref" / STDCELL


def liberty(corner_lib: str) -> Path:
    """The shipped Liberty file of a corner, e.g. 'sg13g2_stdcell_typ_1p20V_25C'."""
    return _must(stdcell_dir() / "lib" / f"{corner_lib}.lib")


def spice_netlist() -> Path:
    return _must(stdcell_dir() / "spice" / f"{STDCELL}.spice")


def cdl_netlist() -> Path:
    return _must(stdcell_dir() / "cdl" / f"{STDCELL}.cdl")


def gds() -> Path:
    return _must(stdcell_dir() / "gds" / f"{STDCELL}.gds")


def ngspice_dir() -> Path:
    return _must(kit_dir() / "libs.tech" / "ngspice")


def spiceinit() -> Path:
    return _must(ngspice_dir() / ".spiceinit")


def corner_lib_file() -> Path:
    """cornerMOSlv.lib, the file whose sections define the MOS corners."""
    return _must(ngspice_dir() / "models" / "cornerMOSlv.lib")


def magicrc() -> Path:
    return _must(kit_dir() / "libs.tech" / "magic" / "ihp-sg13g2.magicrc")


def subckt_text(path: Path, cell: str) -> str:
    """The .subckt ... .ends block of one cell from a SPICE or CDL file (case-insensitive keywords)."""
    lines = Path(path).read_text().splitlines()
    out: list[str] = []
    inside = False
    for line in lines:
        low = line.strip().lower()
        if not inside and low.startswith(".subckt") and len(low.split()) > 1 and low.split()[1] == cell.lower():
            inside = True
        if inside:
            out.append(line)
            if low.startswith(".ends"):
                return "\n".join(out) + "\n"
    if inside:
        raise KitError(f"{path}: .subckt {cell} has no .ends")
    raise KitError(f"{path}: no .subckt {cell}")

"""The transistor netlists that etwave simulates: the kit's plain SPICE netlist of a cell,
and the netlist extracted from the kit's layout (etwave.layout).

Each is written into the run folder as a file that holds the cell's .subckt only.
"""
from __future__ import annotations

from pathlib import Path

from . import kit

KINDS = ("plain", "extracted")


def subckt_ports(text: str, cell: str) -> list[str]:
    """Port names of `.subckt cell ...` in a netlist text (continuation lines '+' joined)."""
    lines = text.splitlines()
    for i, line in enumerate(lines):
        parts = line.split()
        if len(parts) >= 2 and parts[0].lower() == ".subckt" and parts[1].lower() == cell.lower():
            ports = parts[2:]
            j = i + 1
            while j < len(lines) and lines[j].lstrip().startswith("+"):
                ports += lines[j].lstrip()[1:].split()
                j += 1
            return [p for p in ports if "=" not in p]
    raise kit.KitError(f"no .subckt {cell} in the netlist")


def plain(cell: str, outdir: Path) -> Path:
    """The kit's plain SPICE netlist of `cell`, written to outdir/<cell>.plain.sp."""
    text = kit.subckt_text(kit.spice_netlist(), cell)
    outdir.mkdir(parents=True, exist_ok=True)
    path = outdir / f"{cell}.plain.sp"
    path.write_text(f"* {cell}: the kit's plain SPICE netlist (schematic view)\n" + text)
    return path


def extracted(cell: str, outdir: Path) -> Path:
    """The netlist extracted from the kit's layout with parasitic capacitances (Magic)."""
    from . import layout
    return Path(layout.extract(cell, outdir / "extract", style="sim").netlist)


def prepare(cell: str, kind: str, outdir: Path) -> Path:
    if kind == "plain":
        return plain(cell, outdir)
    if kind == "extracted":
        return extracted(cell, outdir)
    raise ValueError(f"unknown netlist kind {kind!r}; known: {', '.join(KINDS)}")

"""Check that the tools and the kit etwave runs are on this machine; name every one missing.

    python -m etwave.checktools      (exit 0: all found; 2: something is missing)
"""
from __future__ import annotations

import ctypes
import os
import shutil
import subprocess
import sys
from pathlib import Path

TOOLS = ("ngspice", "sta", "yosys", "magic", "netgen", "git")


def problems(load_library: bool = True) -> list[str]:
    """Everything missing, one line each.  load_library False: libngspice is not loaded into this
    process (the job's own processes load it in their workers; a failure there is theirs)."""
    out = []
    if sys.version_info[:2] != (3, 11):
        out.append(f"Python is {sys.version.split()[0]}; etwave's stack is Python 3.11")
    for t in TOOLS:
        if shutil.which(t) is None:
            out.append(f"{t} is not on PATH")
    if shutil.which("ngspice"):
        v = subprocess.run(["ngspice", "--version"], capture_output=True, text=True, timeout=60).stdout
        if "ngspice-45" not in v:
            out.append(f"ngspice is not version 45: {v.strip().splitlines()[:2]}")
    if load_library:
        try:
            ctypes.CDLL("libngspice.so.0")
        except OSError as e:
            out.append(f"libngspice.so.0 (ngspice's shared library) cannot be loaded: {e}")
    root = os.environ.get("PDK_ROOT")
    if not root:
        out.append("PDK_ROOT is not set")
    elif not (Path(root) / "ihp-sg13g2").is_dir():
        out.append(f"the ihp-sg13g2 kit is not under PDK_ROOT ({root})")
    if os.environ.get("PDK") != "ihp-sg13g2":
        out.append(f"PDK is {os.environ.get('PDK')!r}; set PDK=ihp-sg13g2 (the Makefile does)")
    return out


def main() -> int:
    p = problems()
    for line in p:
        print(f"etwave: missing: {line}", file=sys.stderr)
    if p:
        print("etwave: install what is missing (see README.md, 'What it needs') and run again", file=sys.stderr)
        return 2
    print("etwave: tools and kit found")
    return 0


if __name__ == "__main__":
    sys.exit(main())

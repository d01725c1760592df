"""A small Liberty reader for tests, written apart from etwave.liberty (brace matching and
regular expressions): the constraint tables of a cell, so that the written files and the kit's
can be read by something other than the parser that wrote or reads them in the product."""
from __future__ import annotations

import re
from pathlib import Path

import numpy as np


def _block(s: str, start: int) -> tuple[str, int]:
    """The text inside the braces that open after ``start``, and the index after the closing one."""
    depth, i = 0, s.index("{", start)
    for j in range(i, len(s)):
        c = s[j]
        if c == "{":
            depth += 1
        elif c == "}":
            depth -= 1
            if depth == 0:
                return s[i + 1:j], j + 1
    raise ValueError("unbalanced braces")


def _rows(s: str, name: str) -> list[list[float]] | None:
    m = re.search(r"\b" + name + r"\s*\(\s*\\?\s*((?:\"[^\"]*\"\s*,?\s*\\?\s*)+)\)", s)
    if not m:
        return None
    return [[float(x) for x in r.split(",")] for r in re.findall(r"\"([^\"]*)\"", m.group(1))]


def _children(s: str, kind: str):
    """(argument, body) of every group ``kind (arg) { ... }`` directly or deeper in s, in order,
    not looking inside a group once found."""
    pat = re.compile(r"\b" + kind + r"\s*\(\s*\"?([\w]*)\"?\s*\)\s*\{")
    pos = 0
    while True:
        m = pat.search(s, pos)
        if m is None:
            return
        body, end = _block(s, m.start())
        yield m.group(1), body
        pos = end


def constraint_tables(path: Path, cell: str) -> dict[tuple, tuple[list[float], list[float] | None, np.ndarray]]:
    """{(pin, related_pin, timing_type, table): (index_1, index_2 or None, values)} of every
    rise_constraint and fall_constraint of ``cell`` in the file; axes from the table, else from
    its template."""
    text = Path(path).read_text()
    temps = {name: body for name, body in _children(text, "lu_table_template")}
    cells = [body for name, body in _children(text, "cell") if name == cell]
    if len(cells) != 1:
        raise ValueError(f"{path}: {len(cells)} cells named {cell}")
    out = {}
    for pin, pbody in _children(cells[0], "pin"):
        for _, tg in _children(pbody, "timing"):
            rel = re.search(r"related_pin\s*:\s*\"?(\w+)\"?\s*;", tg)
            tt = re.search(r"timing_type\s*:\s*\"?(\w+)\"?\s*;", tg)
            if rel is None or tt is None:
                continue
            for q in ("rise_constraint", "fall_constraint"):
                for tmp, body in _children(tg, q):
                    t = temps.get(tmp, "")
                    i1 = (_rows(body, "index_1") or _rows(t, "index_1"))[0]
                    i2r = _rows(body, "index_2") or _rows(t, "index_2")
                    rows = _rows(body, "values")
                    if rows is None:
                        raise ValueError(f"{path}: {cell} {pin} {tt.group(1)} {q}: no values read")
                    vals = np.array(rows, dtype=float)
                    key = (pin, rel.group(1), tt.group(1), q)
                    if key in out:
                        raise ValueError(f"{path}: {cell} holds two tables {key}")
                    out[key] = (i1, i2r[0] if i2r else None, vals if i2r else vals.reshape(-1))
    return out


def read_table(path: Path, cell: str, pin: str, related: str, timing_type: str, table: str):
    """One constraint table (index_1, index_2, values), or None where the file has none."""
    return constraint_tables(path, cell).get((pin, related, timing_type, table))


def bilinear(i1, i2, v, x, y) -> float:
    """OpenSTA's lookup: linear in each axis, extrapolated past the ends."""
    i = min(max(int(np.searchsorted(i1, x)) - 1, 0), len(i1) - 2)
    j = min(max(int(np.searchsorted(i2, y)) - 1, 0), len(i2) - 2)
    u = (x - i1[i]) / (i1[i + 1] - i1[i])
    w = (y - i2[j]) / (i2[j + 1] - i2[j])
    return float((1 - u) * (1 - w) * v[i, j] + (1 - u) * w * v[i, j + 1] + u * (1 - w) * v[i + 1, j]
                 + u * w * v[i + 1, j + 1])

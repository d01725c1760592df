"""Write the tree of etwave.liberty.model as readable Liberty text.

Layout: two spaces of indent per level, one attribute per line, groups as
``kind (args) {`` ... ``}``, and a ``values`` attribute with more than one row
written one row per line with backslash continuations::

    values ( \\
      "1, 2", \\
      "3, 4" \\
    );

Values are written with the text they were read with (numbers are not
reformatted; quoted text, escapes and continuations inside strings included),
so ``parse(write(t)) == t`` for every tree ``t`` that parse() returns.

Comments are not kept: the parser drops them, so the writer cannot write them.
"""
from __future__ import annotations

import re
from pathlib import Path

from .model import Attr, Complex, Group, Value

INDENT = "  "
# The same token shapes as grammar.lark: what the parser would read back.
_WORD = re.compile(r"(?:[A-Za-z0-9_.$!'+\-]|\[[0-9:]*\])+")
_QUOTED = re.compile(r'(?:[^"\\\n]|\\[\s\S])*')


def _v(v: Value) -> str:
    if v.quoted:
        if not _QUOTED.fullmatch(v.text):
            raise ValueError(f"cannot write {v.text!r} quoted: bare quote, newline or trailing backslash")
        return f'"{v.text}"'
    if not _WORD.fullmatch(v.text):
        raise ValueError(f"cannot write {v.text!r} unquoted: not a Liberty word; quote it")
    return v.text


def _name(n: str) -> str:
    if not _WORD.fullmatch(n):
        raise ValueError(f"{n!r} is not a Liberty name")
    return n


def _item(item, depth: int, out: list[str]) -> None:
    pad = INDENT * depth
    if isinstance(item, Group):
        out.append(f"{pad}{_name(item.kind)} ({', '.join(_v(a) for a in item.args)}) {{")
        for child in item.items:
            _item(child, depth + 1, out)
        out.append(f"{pad}}}")
    elif isinstance(item, Attr):
        out.append(f"{pad}{_name(item.name)} : {_v(item.value)};")
    elif isinstance(item, Complex):
        if item.name == "values" and len(item.values) > 1:
            out.append(f"{pad}{item.name} ( \\")
            rows = [_v(v) for v in item.values]
            for i, row in enumerate(rows):
                out.append(f"{pad}{INDENT}{row}{',' if i < len(rows) - 1 else ''} \\")
            out.append(f"{pad});")
        else:
            out.append(f"{pad}{_name(item.name)} ({', '.join(_v(v) for v in item.values)});")
    else:
        raise TypeError(f"not a Liberty item: {item!r}")


def write(group: Group) -> str:
    """Liberty text of a top group (normally ``library``), ending with a newline."""
    out: list[str] = []
    _item(group, 0, out)
    return "\n".join(out) + "\n"


def write_file(group: Group, path) -> None:
    Path(path).write_text(write(group), encoding="utf-8")

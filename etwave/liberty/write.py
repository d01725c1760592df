"""Write the tree of etwave.liberty.model as readable Liberty text.

Default layout: two spaces of indent per level (INDENT), one attribute per line,
groups as ``kind (args) {`` ... ``}``, and a ``values`` attribute with more than
one row written one row per line with backslash continuations, the rows one
level deeper than the ``values`` line::

    values ( \\
      "1, 2", \\
      "3, 4" \\
    );

Two keyword options of write() change the layout and nothing else: ``indent``,
the text of one level of indent (spaces or tabs), and ``rows_indent``, the text
put before every row of a multi-row ``values`` whatever its depth (None, the
default: one ``indent`` deeper than the ``values`` line).  COMPACT: one space per
level and the rows unindented (etwave.libwrite writes its files with no indent and
each table's rows joined onto one line, etwave.libwrite.library_text).

Values are written with the text they were read with (numbers are not
reformatted; quoted text, escapes and continuations inside strings included),
so ``parse(write(t)) == t`` for every tree ``t`` that parse() returns, in every
layout.

Comments are not kept: the parser drops them, so the writer cannot write them.
"""
from __future__ import annotations

import re
from pathlib import Path
from types import MappingProxyType

from .model import Attr, Complex, Group, Value

INDENT = "  "
# COMPACT: one space per level, rows of a multi-row values unindented.
COMPACT = MappingProxyType({"indent": " ", "rows_indent": ""})
_BLANK = re.compile(r"[ \t]*")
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


def _item(item, depth: int, out: list[str], indent: str, rows_indent: str | None) -> None:
    pad = indent * depth
    if isinstance(item, Group):
        out.append(f"{pad}{_name(item.kind)} ({', '.join(_v(a) for a in item.args)}) {{")
        for child in item.items:
            _item(child, depth + 1, out, indent, rows_indent)
        out.append(f"{pad}}}")
    elif isinstance(item, Attr):
        out.append(f"{pad}{_name(item.name)} : {_v(item.value)};")
    elif isinstance(item, Complex):
        if item.name == "values" and len(item.values) > 1:
            out.append(f"{pad}{item.name} ( \\")
            rows = [_v(v) for v in item.values]
            lead = pad + indent if rows_indent is None else rows_indent
            for i, row in enumerate(rows):
                out.append(f"{lead}{row}{',' if i < len(rows) - 1 else ''} \\")
            out.append(f"{pad});")
        else:
            out.append(f"{pad}{_name(item.name)} ({', '.join(_v(v) for v in item.values)});")
    else:
        raise TypeError(f"not a Liberty item: {item!r}")


def _blank(name: str, text) -> str:
    if not isinstance(text, str) or not _BLANK.fullmatch(text):
        raise ValueError(f"{name}={text!r}: an indent must be text of spaces and tabs only")
    return text


def write(group: Group, *, indent: str = INDENT, rows_indent: str | None = None) -> str:
    """Liberty text of a top group (normally ``library``), ending with a newline.

    ``indent``: one level of indent; ``rows_indent``: the text before every row of a
    multi-row ``values`` (None: one ``indent`` deeper than its ``values`` line).  Both
    must be spaces and tabs only (ValueError otherwise)."""
    indent = _blank("indent", indent)
    if rows_indent is not None:
        rows_indent = _blank("rows_indent", rows_indent)
    out: list[str] = []
    _item(group, 0, out, indent, rows_indent)
    return "\n".join(out) + "\n"


def write_file(group: Group, path, *, indent: str = INDENT, rows_indent: str | None = None) -> None:
    Path(path).write_text(write(group, indent=indent, rows_indent=rows_indent), encoding="utf-8")

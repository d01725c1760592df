"""The Liberty tree: plain dataclasses compared by value.

A file is one top group (``library (name) { ... }``) holding groups, simple
attributes (``name : value ;``) and complex attributes (``name (v1, v2) ;``).
``define (...)`` and ``define_group (...)`` are complex attributes named
``define`` / ``define_group``.  No schema is applied: unknown entries are kept.

Every value keeps its original text and whether it was quoted, so a number is
written back exactly as read (0.0186 stays 0.0186).  The text of a quoted
value is what stood between the quotes, escapes and backslash-newline
continuations included.
"""
from __future__ import annotations

import copy
from dataclasses import dataclass, field
from typing import Iterable, Union


@dataclass(frozen=True)
class Value:
    text: str
    quoted: bool = False

    def as_float(self) -> float:
        """The value as a number; ValueError naming the text if it is not one."""
        try:
            return float(self.text)
        except ValueError:
            raise ValueError(f"Liberty value {self.text!r} is not a number") from None

    def as_floats(self) -> list[float]:
        """A comma-separated list of numbers, as in index_1 ("0.1, 0.2") or one table row."""
        flat = self.text.replace("\\\n", " ").replace("\\\r\n", " ")
        parts = [p.strip() for p in flat.split(",")]
        try:
            return [float(p) for p in parts if p]
        except ValueError:
            raise ValueError(f"Liberty value {self.text!r} is not a list of numbers") from None

    def __str__(self) -> str:
        return self.text


@dataclass
class Attr:
    """Simple attribute ``name : value ;``."""
    name: str
    value: Value


@dataclass
class Complex:
    """Complex attribute ``name (v1, v2, ...) ;``."""
    name: str
    values: list[Value] = field(default_factory=list)


@dataclass
class Group:
    """Group ``kind (args) { items }``."""
    kind: str
    args: list[Value] = field(default_factory=list)
    items: list["Item"] = field(default_factory=list)

    @property
    def name(self) -> str | None:
        """The first argument's text (cell, pin or library name), or None."""
        return self.args[0].text if self.args else None

    def groups(self) -> list["Group"]:
        return [i for i in self.items if isinstance(i, Group)]

    def find(self, kind: str, name: str | None = None) -> list["Group"]:
        """Child groups of this kind (direct children only), optionally with this first argument."""
        return [g for g in self.items
                if isinstance(g, Group) and g.kind == kind and (name is None or g.name == name)]

    def get(self, attr_name: str) -> Value | None:
        """The value of simple attribute ``attr_name``, or None.  If it occurs more
        than once the last one is returned (a later entry overrides an earlier one)."""
        found = None
        for i in self.items:
            if isinstance(i, Attr) and i.name == attr_name:
                found = i.value
        return found

    def attrs(self, name: str) -> list[Union[Attr, Complex]]:
        """All simple and complex attributes named ``name``, in file order."""
        return [i for i in self.items if isinstance(i, (Attr, Complex)) and i.name == name]

    def cells(self) -> list["Group"]:
        return self.find("cell")

    def cell(self, name: str) -> "Group":
        """The cell group of this name; KeyError naming it if absent or duplicated."""
        found = self.find("cell", name)
        if len(found) != 1:
            what = "no" if not found else f"{len(found)}"
            raise KeyError(f"library {self.name!r} has {what} cell {name!r}")
        return found[0]


Item = Union[Group, Attr, Complex]


def subset(library: Group, cell_names: Iterable[str]) -> Group:
    """A new library group with every non-cell item of ``library`` (the header,
    templates, wire loads, ...) and only the named cells, in the library's order.
    The result is a deep copy; an unknown cell name is a KeyError naming it."""
    wanted = list(cell_names)
    have = {c.name for c in library.cells()}
    missing = [n for n in wanted if n not in have]
    if missing:
        raise KeyError(f"library {library.name!r} has no cell(s): {', '.join(missing)}")
    keep = set(wanted)
    items = [copy.deepcopy(i) for i in library.items
             if not (isinstance(i, Group) and i.kind == "cell" and i.name not in keep)]
    return Group(library.kind, copy.deepcopy(library.args), items)

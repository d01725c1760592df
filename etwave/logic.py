"""Cell logic read from Liberty: Boolean expressions and the typed model of a cell.

Expressions (Liberty Reference Manual, the ``function`` attribute and its table of
Boolean operators): identifiers (pin names and state variables such as IQ, IQN, with
an optional bus index ``A[3]``), the constants 0 and 1, parentheses, and

    ``'``  postfix NOT        ``!``  prefix NOT
    ``^``  XOR
    ``*``, ``&`` or juxtaposition (two operands side by side, e.g. ``A B``)  AND
    ``+``, ``|``  OR

with the manual's precedence: inversion first, then XOR, then AND, then OR, each
binary operator grouping left to right.  So ``A^B*C`` is ``(A^B)*C`` and
``A+B C`` is ``A+(B*C)``.  The parser is a small recursive-descent one (no
lark grammar is needed for six operators); any text it cannot read raises
``LogicError`` naming the text and the 0-based character position.

The typed model (``cell_logic``) holds a cell's pins (direction, function,
three_state, clock flag), its ``ff`` group (the two state variables, clocked_on,
next_state, clear, preset, clear_preset_var1/2) or its ``latch`` group (enable,
data_in, clear, preset, clear_preset_var1/2), and the functional keys of every
timing group (pin, related_pin, timing_type, timing_sense, when, sdf_cond); no
table value is read.  A ``statetable`` group (input node names, internal node names and
its rows) is read with the pins' ``internal_node`` and ``state_function`` attributes and
the clock-gating pin roles (``clock_gate_clock_pin``, ``clock_gate_enable_pin``,
``clock_gate_test_pin``, ``clock_gate_out_pin``); see ``Statetable``.  ``latch_bank`` and
``ff_bank`` groups, a latch's enable_also/data_in_also, and ``bus``/``bundle`` pins are not
modelled yet: a cell holding one raises ``LogicError`` saying so.

Level-sensitive cells (a latch group or a statetable) have ``stable_state``: the state the
cell settles to with its inputs held, from a given state, and ``output_value``: an output's
level in a configuration.  etwave.derive builds their arcs by toggling one input at a time
from every configuration these give.  The ``test_cell`` group (the scan-test view of
a scan flop) is not read.

Every error raised here is a ``LogicError``; its message names the file (when
known), cell, pin or attribute, and the text.
"""
from __future__ import annotations

import itertools
import re
from dataclasses import dataclass, field
from typing import Iterable, Mapping, Sequence

from .liberty.model import Group


class LogicError(ValueError):
    """An expression or a cell's functional description that cannot be read or used."""


# ----------------------------------------------------------------------------------------
# Expression tree


class Expr:
    """A Boolean expression.  Subclasses are frozen dataclasses, compared by structure."""

    def evaluate(self, values: Mapping[str, int]) -> int:
        raise NotImplementedError

    def variables(self) -> set[str]:
        raise NotImplementedError

    def _prec(self) -> int:   # binding strength, for printing with the fewest parentheses
        return 5

    def _wrap(self, child: "Expr") -> str:
        s = str(child)
        return f"({s})" if child._prec() < self._prec() else s


@dataclass(frozen=True)
class Const(Expr):
    value: int

    def evaluate(self, values):
        return self.value

    def variables(self):
        return set()

    def __str__(self):
        return str(self.value)


@dataclass(frozen=True)
class Var(Expr):
    name: str

    def evaluate(self, values):
        try:
            v = values[self.name]
        except KeyError:
            raise LogicError(f"no value given for variable {self.name!r}") from None
        if v not in (0, 1):   # True/False compare equal to 1/0
            raise LogicError(f"value {v!r} of variable {self.name!r} is not 0 or 1")
        return int(v)

    def variables(self):
        return {self.name}

    def __str__(self):
        return self.name


@dataclass(frozen=True)
class Not(Expr):
    arg: Expr

    def evaluate(self, values):
        return 1 - self.arg.evaluate(values)

    def variables(self):
        return self.arg.variables()

    def _prec(self):
        return 4

    def __str__(self):
        return "!" + self._wrap(self.arg)


@dataclass(frozen=True)
class _Binary(Expr):
    left: Expr
    right: Expr
    _op = "?"
    _p = 0

    def variables(self):
        return self.left.variables() | self.right.variables()

    def _prec(self):
        return self._p

    def __str__(self):
        # left-associative: the right operand of equal strength needs parentheses
        r = str(self.right)
        if self.right._prec() <= self._prec():
            r = f"({r})"
        return f"{self._wrap(self.left)}{self._op}{r}"


@dataclass(frozen=True)
class Xor(_Binary):
    _op, _p = "^", 3

    def evaluate(self, values):
        return self.left.evaluate(values) ^ self.right.evaluate(values)


@dataclass(frozen=True)
class And(_Binary):
    _op, _p = "&", 2

    def evaluate(self, values):
        return self.left.evaluate(values) & self.right.evaluate(values)


@dataclass(frozen=True)
class Or(_Binary):
    _op, _p = "|", 1

    def evaluate(self, values):
        return self.left.evaluate(values) | self.right.evaluate(values)


# ----------------------------------------------------------------------------------------
# Parser

_TOKEN = re.compile(r"""
    (?P<ws>(?:[ \t\r\n]|\\\r?\n)+)
  | (?P<ident>[A-Za-z_][A-Za-z0-9_]*(?:\[[0-9]+\])?)
  | (?P<num>[0-9]+)
  | (?P<op>[!'^*&+|()])
""", re.VERBOSE)


@dataclass(frozen=True)
class _Tok:
    kind: str   # 'ident', 'const', or the operator character; 'end' at the end
    text: str
    pos: int


def _tokens(text: str, where: str) -> list[_Tok]:
    out: list[_Tok] = []
    pos = 0
    while pos < len(text):
        m = _TOKEN.match(text, pos)
        if m is None:
            raise _err(where, text, pos, f"unknown character {text[pos]!r}")
        kind = m.lastgroup
        s = m.group()
        if kind == "ident":
            out.append(_Tok("ident", s, pos))
        elif kind == "num":
            if s not in ("0", "1"):
                raise _err(where, text, pos, f"constant {s!r} is not 0 or 1")
            out.append(_Tok("const", s, pos))
        elif kind == "op":
            out.append(_Tok(s, s, pos))
        pos = m.end()
    out.append(_Tok("end", "", len(text)))
    return out


def _err(where: str, text: str, pos: int, msg: str) -> LogicError:
    w = f"{where}: " if where else ""
    return LogicError(f"{w}{msg} at position {pos} in expression {text!r}")


_OPERAND_START = ("ident", "const", "(", "!")


class _Parser:
    def __init__(self, text: str, where: str):
        self.text, self.where = text, where
        self.toks = _tokens(text, where)
        self.i = 0

    def peek(self) -> _Tok:
        return self.toks[self.i]

    def take(self) -> _Tok:
        t = self.toks[self.i]
        self.i += 1
        return t

    def fail(self, tok: _Tok, msg: str) -> LogicError:
        return _err(self.where, self.text, tok.pos, msg)

    def parse(self) -> Expr:
        if self.peek().kind == "end":
            raise self.fail(self.peek(), "empty expression")
        e = self.or_()
        t = self.peek()
        if t.kind != "end":
            what = "unbalanced ')'" if t.kind == ")" else f"unexpected {t.text!r}"
            raise self.fail(t, what)
        return e

    def or_(self) -> Expr:
        e = self.and_()
        while self.peek().kind in ("+", "|"):
            self.take()
            e = Or(e, self.and_())
        return e

    def and_(self) -> Expr:
        e = self.xor()
        while True:
            k = self.peek().kind
            if k in ("*", "&"):
                self.take()
                e = And(e, self.xor())
            elif k in _OPERAND_START:     # juxtaposition: AND
                e = And(e, self.xor())
            else:
                return e

    def xor(self) -> Expr:
        e = self.unary()
        while self.peek().kind == "^":
            self.take()
            e = Xor(e, self.unary())
        return e

    def unary(self) -> Expr:
        if self.peek().kind == "!":
            self.take()
            return Not(self.unary())
        e = self.primary()
        while self.peek().kind == "'":
            self.take()
            e = Not(e)
        return e

    def primary(self) -> Expr:
        t = self.take()
        if t.kind == "ident":
            return Var(t.text)
        if t.kind == "const":
            return Const(int(t.text))
        if t.kind == "(":
            if self.peek().kind == ")":
                raise self.fail(self.peek(), "empty parentheses")
            e = self.or_()
            close = self.peek()
            if close.kind != ")":
                if close.kind == "end":
                    raise self.fail(t, "unbalanced '(' (no matching ')')")
                raise self.fail(close, f"unexpected {close.text!r} (expected ')')")
            self.take()
            return e
        if t.kind == "end":
            raise self.fail(t, "expression ends where an operand is expected (dangling operator)")
        raise self.fail(t, f"unexpected {t.text!r} where an operand is expected")


def parse_expr(text: str, where: str = "") -> Expr:
    """The expression tree of a Liberty function string; ``where`` (e.g. "cell X pin Q
    function") is put in front of any error message."""
    if not isinstance(text, str):
        raise LogicError(f"{where}: expression must be a string, not {type(text).__name__}")
    return _Parser(text, where).parse()


def truth_table(expr: Expr, names: Sequence[str] | None = None) -> tuple[tuple[str, ...], tuple[int, ...]]:
    """(names, outputs): the expression's value for every assignment of ``names`` (default:
    its variables, sorted), in counting order with the first name most significant, so row
    k gives name i the bit (k >> (n-1-i)) & 1.  A variable of the expression missing from
    ``names`` raises LogicError; names the expression does not use are allowed."""
    names = tuple(sorted(expr.variables())) if names is None else tuple(names)
    missing = expr.variables() - set(names)
    if missing:
        raise LogicError(f"truth table of {expr}: variables {sorted(missing)} are not among {list(names)}")
    rows = tuple(expr.evaluate(dict(zip(names, bits)))
                 for bits in itertools.product((0, 1), repeat=len(names)))
    return names, rows


def equivalent(a: Expr, b: Expr) -> bool:
    """True when the two expressions give the same value for every assignment."""
    names = sorted(a.variables() | b.variables())
    return truth_table(a, names)[1] == truth_table(b, names)[1]


def assignments(names: Sequence[str]) -> Iterable[dict[str, int]]:
    """Every 0/1 assignment of ``names`` in the order used throughout etwave: the names
    as given, 0 before 1, the first name most significant (itertools.product order)."""
    for bits in itertools.product((0, 1), repeat=len(names)):
        yield dict(zip(names, bits))


# ----------------------------------------------------------------------------------------
def literal(expr: Expr, what: str = "expression") -> tuple[str, int]:
    """(pin, level at which expr is 1) for an expression that is one variable or its
    complement, such as "CLK" or "!RESET_B"; LogicError otherwise."""
    names = sorted(expr.variables())
    if len(names) != 1:
        raise LogicError(f"{what} {expr} is not a single pin or its complement")
    (p,) = names
    lo, hi = expr.evaluate({p: 0}), expr.evaluate({p: 1})
    if lo == hi:
        raise LogicError(f"{what} {expr} is constant")
    return p, (1 if hi else 0)


def output_inverted(cell: "CellLogic", pin: str) -> bool:
    """Whether an output pin shows the inverse of the ff's state (function IQN) rather than
    the state (function IQ); LogicError for any other function."""
    if cell.ff is None:
        raise LogicError(f"cell {cell.name}: no ff group")
    fn = cell.pin(pin).function
    text = str(fn) if fn is not None else ""
    if text == cell.ff.iq:
        return False
    if text == cell.ff.iqn:
        return True
    raise LogicError(f"cell {cell.name}/{pin}: function {text!r} is not a state variable")


# Typed model of a cell

CLEAR_PRESET_VARS = ("L", "H", "N", "T", "X")
NOT_MODELLED = ("latch_bank", "ff_bank", "bus", "bundle")
CLOCK_GATE_ROLES = ("clock_gate_clock_pin", "clock_gate_enable_pin", "clock_gate_test_pin",
                    "clock_gate_out_pin")


@dataclass(frozen=True)
class Pin:
    name: str
    direction: str                  # input, output, inout or internal
    function: Expr | None = None
    three_state: Expr | None = None
    clock: bool = False             # Liberty "clock : true"
    state_function: Expr | None = None   # an output's value from inputs and internal nodes
    internal_node: str | None = None     # an internal pin's statetable node
    roles: frozenset = frozenset()       # the CLOCK_GATE_ROLES attributes that are true


@dataclass(frozen=True)
class FF:
    """A Liberty ``ff (iq, iqn)`` group."""
    iq: str
    iqn: str
    clocked_on: Expr
    next_state: Expr
    clear: Expr | None = None
    preset: Expr | None = None
    clear_preset_var1: str | None = None    # L, H, N, T or X: IQ when clear and preset are both active
    clear_preset_var2: str | None = None    # the same for IQN

    @property
    def state_vars(self) -> tuple[str, str]:
        return (self.iq, self.iqn)

    def forced(self, values: Mapping[str, int]) -> dict[str, int | None] | None:
        """The state the asynchronous inputs force under ``values``; see ``forced_state``."""
        return forced_state(self, values)


@dataclass(frozen=True)
class Latch:
    """A Liberty ``latch (iq, iqn)`` group (enable_also/data_in_also are not modelled)."""
    iq: str
    iqn: str
    enable: Expr
    data_in: Expr
    clear: Expr | None = None
    preset: Expr | None = None
    clear_preset_var1: str | None = None
    clear_preset_var2: str | None = None

    @property
    def state_vars(self) -> tuple[str, str]:
        return (self.iq, self.iqn)

    def forced(self, values: Mapping[str, int]) -> dict[str, int | None] | None:
        """The state the asynchronous inputs force under ``values``; see ``forced_state``."""
        return forced_state(self, values)


def forced_state(g: "FF | Latch", values: Mapping[str, int]) -> dict[str, int | None] | None:
    """The state that clear and preset of an ff or latch group force under ``values``
    ({iq: v, iqn: v}), or None when neither is active.  Clear alone gives IQ=0, IQN=1;
    preset alone IQ=1, IQN=0; both follow clear_preset_var1/2 (L 0, H 1, N keep the
    value of the state variable in ``values``, T its complement, X None: unknown).
    Both active with no clear_preset_var given raises LogicError."""
    c = g.clear.evaluate(values) if g.clear is not None else 0
    p = g.preset.evaluate(values) if g.preset is not None else 0
    if not c and not p:
        return None
    if c and not p:
        return {g.iq: 0, g.iqn: 1}
    if p and not c:
        return {g.iq: 1, g.iqn: 0}
    out: dict[str, int | None] = {}
    for var, code in ((g.iq, g.clear_preset_var1), (g.iqn, g.clear_preset_var2)):
        if code is None:
            raise LogicError(f"({g.iq},{g.iqn}): clear and preset are both active "
                             f"and clear_preset_var for {var} is not given")
        if code == "L":
            out[var] = 0
        elif code == "H":
            out[var] = 1
        elif code == "N":
            out[var] = Var(var).evaluate(values)
        elif code == "T":
            out[var] = 1 - Var(var).evaluate(values)
        else:
            out[var] = None
    return out


# Statetable (Liberty Reference Manual, the statetable group and its table attribute)

STATETABLE_INPUT = ("L", "H", "-")           # input node values modelled: low, high, don't care
STATETABLE_CURRENT = ("L", "H", "-")         # current internal node values modelled
STATETABLE_NEXT = ("L", "H", "N", "X")       # next values modelled: low, high, no change, unknown
# The manual's other symbols (L/H, H/L, R, F, ~R, ~F and '-' as a next value) are refused
# by name, not guessed.


@dataclass(frozen=True)
class StateRow:
    inputs: tuple[str, ...]     # one symbol per input node
    current: tuple[str, ...]    # one symbol per internal node
    next: tuple[str, ...]       # one symbol per internal node
    text: str                   # the row as written


@dataclass(frozen=True)
class Statetable:
    """A Liberty ``statetable ("in1 in2 ...", "node1 ...")`` group and its rows."""
    inputs: tuple[str, ...]
    nodes: tuple[str, ...]
    rows: tuple[StateRow, ...]

    @property
    def state_vars(self) -> tuple[str, ...]:
        return self.nodes


def _symbol_ok(sym: str, value: int) -> bool:
    return sym == "-" or (sym == "H") == bool(value)


def parse_statetable(inputs: str, nodes: str, table: str, where: str = "") -> Statetable:
    """The typed statetable of the group's two names and its table text (rows separated by
    commas, each 'inputs : current : next' with one symbol per node, whitespace between
    symbols; backslash-newline continuations allowed).  Anything else raises LogicError
    naming the row."""
    w = f"{where}: " if where else ""
    ins = tuple(inputs.split())
    nds = tuple(nodes.split())
    if not ins or not nds:
        raise LogicError(f"{w}statetable needs input and internal node names, got {inputs!r}, {nodes!r}")
    for names, what in ((ins, "input"), (nds, "internal node")):
        dup = sorted({n for n in names if names.count(n) > 1})
        if dup:
            raise LogicError(f"{w}statetable {what} names given twice: {', '.join(dup)}")
    both = sorted(set(ins) & set(nds))
    if both:
        raise LogicError(f"{w}statetable names {', '.join(both)} are both input and internal node")
    text = re.sub(r"\\\r?\n", " ", table)
    rows = []
    for k, raw in enumerate(text.split(",")):
        row = raw.strip()
        if not row:
            raise LogicError(f"{w}statetable row {k + 1} is empty (a stray comma?) in {table!r}")
        parts = [p.split() for p in row.split(":")]
        if len(parts) != 3:
            raise LogicError(f"{w}statetable row {k + 1} {row!r}: needs 'inputs : current : next'")
        pi, pc, pn = parts
        for got, names, allowed, what in ((pi, ins, STATETABLE_INPUT, "input"),
                                          (pc, nds, STATETABLE_CURRENT, "current"),
                                          (pn, nds, STATETABLE_NEXT, "next")):
            if len(got) != len(names):
                raise LogicError(f"{w}statetable row {k + 1} {row!r}: {len(got)} {what} values for "
                                 f"{len(names)} names {list(names)}")
            bad = [g for g in got if g not in allowed]
            if bad:
                raise LogicError(f"{w}statetable row {k + 1} {row!r}: {what} value(s) {bad} are not "
                                 f"modelled (known: {', '.join(allowed)})")
        rows.append(StateRow(tuple(pi), tuple(pc), tuple(pn), row))
    st = Statetable(ins, nds, tuple(rows))
    _check_overlaps(st, w)
    return st


def _matches(row: StateRow, st: Statetable, inputs: Mapping[str, int], current: Mapping[str, int]) -> bool:
    return (all(_symbol_ok(s, inputs[n]) for s, n in zip(row.inputs, st.inputs))
            and all(_symbol_ok(s, current[n]) for s, n in zip(row.current, st.nodes)))


def _check_overlaps(st: Statetable, w: str) -> None:
    """Two rows that match one point must give the same next values."""
    for a in assignments(st.inputs):
        for c in assignments(st.nodes):
            hits = [r for r in st.rows if _matches(r, st, a, c)]
            if len({r.next for r in hits}) > 1:
                raise LogicError(f"{w}statetable rows {hits[0].text!r} and "
                                 f"{next(r for r in hits if r.next != hits[0].next).text!r} both match "
                                 f"{dict(a)} with current {dict(c)} and disagree")


def statetable_next(st: Statetable, inputs: Mapping[str, int], current: Mapping[str, int]) -> dict[str, int | None]:
    """The next value of every internal node (None for X) for the input and current node
    values; a point no row covers raises LogicError."""
    for n in (*st.inputs, *st.nodes):
        src = inputs if n in st.inputs else current
        if n not in src or src[n] not in (0, 1):
            raise LogicError(f"statetable {list(st.inputs)}: no 0/1 value for {n!r}")
    for r in st.rows:
        if _matches(r, st, inputs, current):
            out: dict[str, int | None] = {}
            for sym, n in zip(r.next, st.nodes):
                out[n] = {"L": 0, "H": 1, "N": current[n], "X": None}[sym]
            return out
    raise LogicError(f"statetable {list(st.inputs)}: no row covers inputs "
                     f"{dict(sorted(inputs.items()))} with current {dict(sorted(current.items()))}")


# ----------------------------------------------------------------------------------------
# Level-sensitive cells: latch groups and statetables

def is_level_sensitive(cell: "CellLogic") -> bool:
    return cell.latch is not None or cell.statetable is not None


def state_space(cell: "CellLogic") -> list[dict[str, int]]:
    """The states a level-sensitive cell can hold: a latch's (IQ, IQN) as (0, 1) or (1, 0);
    every assignment of a statetable's internal nodes."""
    if cell.latch is not None:
        q, qn = cell.latch.state_vars
        return [{q: 0, qn: 1}, {q: 1, qn: 0}]
    if cell.statetable is not None:
        return list(assignments(cell.statetable.nodes))
    raise LogicError(f"cell {cell.name}: neither a latch group nor a statetable")


def stable_state(cell: "CellLogic", inputs: Mapping[str, int], state: Mapping[str, int]) -> dict[str, int]:
    """The state a level-sensitive cell settles to with ``inputs`` held, from ``state``.

    Latch: clear and preset force the state (forced_state); else an active enable passes
    data_in (IQ = data_in, IQN its complement); else the state holds.  Statetable: the rows
    are applied until the nodes stop changing.  An unknown (X) result, or a state that does
    not settle within 2**nodes + 1 applications, raises LogicError."""
    cur = dict(state)
    limit = 2 ** len(cur) + 1
    for _ in range(limit):
        vals = {**inputs, **cur}
        if cell.latch is not None:
            g = cell.latch
            nxt: dict[str, int | None]
            forced = forced_state(g, vals)
            if forced is not None:
                nxt = forced
            elif g.enable.evaluate(vals):
                d = g.data_in.evaluate(vals)
                nxt = {g.iq: d, g.iqn: 1 - d}
            else:
                nxt = dict(cur)
        elif cell.statetable is not None:
            nxt = statetable_next(cell.statetable, inputs, cur)
        else:
            raise LogicError(f"cell {cell.name}: neither a latch group nor a statetable")
        if any(v is None for v in nxt.values()):
            raise LogicError(f"cell {cell.name}: the state is unknown (X) with inputs {dict(inputs)} "
                             f"from {dict(cur)}")
        if nxt == cur:
            return cur
        cur = dict(nxt)   # type: ignore[arg-type]
    raise LogicError(f"cell {cell.name}: the state does not settle with inputs {dict(inputs)}")


def shortest_toggles(levels: Mapping[str, int], state: Mapping[str, int], goal, step) -> list[str] | None:
    """The shortest list of single-input toggles (breadth first, inputs by name) from (levels,
    state) to a configuration where goal(levels, state) holds; None if none is reachable.
    step(levels, state, pin, new_level) -> (levels, state) is the cell's logic for one change."""
    key = lambda lv, st: (tuple(sorted(lv.items())), tuple(sorted(st.items())))   # noqa: E731
    seen = {key(levels, state)}
    frontier = [(dict(levels), dict(state), [])]
    while frontier:
        nxt = []
        for lv, st, path in frontier:
            if goal(lv, st):
                return path
            for x in sorted(lv):
                b, t = step(lv, st, x, 1 - lv[x])
                kk = key(b, t)
                if kk not in seen:
                    seen.add(kk)
                    nxt.append((b, t, path + [x]))
        frontier = nxt
    return None


def output_value(cell: "CellLogic", pin: str, inputs: Mapping[str, int], state: Mapping[str, int]) -> int:
    """An output's level: its function, or its state_function, of the inputs and state."""
    p = cell.pin(pin)
    f = p.function if p.function is not None else p.state_function
    if f is None:
        raise LogicError(f"cell {cell.name}/{pin}: no function or state_function")
    return f.evaluate({**inputs, **state})


@dataclass(frozen=True)
class TimingGroup:
    """The functional keys of one timing group (no table is read).  Values are the
    file's text; an absent attribute is None (Liberty's default timing_type,
    combinational, is not filled in)."""
    pin: str
    related_pin: str
    timing_type: str | None
    timing_sense: str | None
    when: str | None
    sdf_cond: str | None

    @property
    def key(self) -> tuple[str, str, str | None, str | None]:
        return (self.pin, self.related_pin, self.timing_type, self.when)

    def when_expr(self) -> Expr | None:
        return None if self.when is None else parse_expr(self.when, f"timing {self.related_pin}->{self.pin} when")


@dataclass(frozen=True)
class CellLogic:
    name: str
    pins: tuple[Pin, ...]
    ff: FF | None = None
    timing: tuple[TimingGroup, ...] = field(default=())
    latch: Latch | None = None
    statetable: Statetable | None = None

    def pin(self, name: str) -> Pin:
        for p in self.pins:
            if p.name == name:
                return p
        raise LogicError(f"cell {self.name}: no pin {name!r}")

    @property
    def inputs(self) -> tuple[str, ...]:
        """Input pin names, sorted."""
        return tuple(sorted(p.name for p in self.pins if p.direction == "input"))

    @property
    def outputs(self) -> tuple[str, ...]:
        """Output pin names, sorted."""
        return tuple(sorted(p.name for p in self.pins if p.direction == "output"))

    @property
    def state_vars(self) -> tuple[str, ...]:
        g = self.ff or self.latch or self.statetable
        return g.state_vars if g is not None else ()

    def role(self, role: str) -> tuple[str, ...]:
        """The pins whose Liberty attribute ``role`` (one of CLOCK_GATE_ROLES) is true, sorted."""
        if role not in CLOCK_GATE_ROLES:
            raise LogicError(f"unknown pin role {role!r}: known {', '.join(CLOCK_GATE_ROLES)}")
        return tuple(sorted(p.name for p in self.pins if role in p.roles))

    def timing_of(self, pin: str) -> tuple[TimingGroup, ...]:
        return tuple(t for t in self.timing if t.pin == pin)


def _text(g: Group, attr: str) -> str | None:
    v = g.get(attr)
    return None if v is None else v.text


def _expr_attr(g: Group, attr: str, where: str) -> Expr | None:
    t = _text(g, attr)
    return None if t is None else parse_expr(t, f"{where} {attr}")


def _read_state_group(g: Group, where: str) -> FF | Latch:
    """An ff group (clocked_on, next_state required) or latch group (enable, data_in
    required); clear, preset and clear_preset_var1/2 are optional in both."""
    kind = g.kind
    if len(g.args) != 2:
        raise LogicError(f"{where}: {kind} group needs two state variable names, got "
                         f"{[a.text for a in g.args]}")
    iq, iqn = (a.text for a in g.args)
    w = f"{where} {kind} ({iq},{iqn})"
    if iq == iqn:
        raise LogicError(f"{w}: the two state variables have the same name")
    needed = ("clocked_on", "next_state") if kind == "ff" else ("enable", "data_in")
    if kind == "latch":
        extra = [a for a in ("enable_also", "data_in_also") if g.get(a) is not None]
        if extra:
            raise LogicError(f"{w}: {', '.join(extra)} are not modelled yet")
    exprs = [_expr_attr(g, a, w) for a in needed]
    missing = [a for a, e in zip(needed, exprs) if e is None]
    if missing:
        raise LogicError(f"{w}: missing {', '.join(missing)}")
    vars_ = []
    for a in ("clear_preset_var1", "clear_preset_var2"):
        t = _text(g, a)
        if t is not None and t not in CLEAR_PRESET_VARS:
            raise LogicError(f"{w}: {a} is {t!r}, not one of {', '.join(CLEAR_PRESET_VARS)}")
        vars_.append(t)
    cls = FF if kind == "ff" else Latch
    return cls(iq, iqn, exprs[0], exprs[1], _expr_attr(g, "clear", w), _expr_attr(g, "preset", w),
               vars_[0], vars_[1])


def _check_vars(expr: Expr | None, allowed: set[str], what: str) -> None:
    if expr is None:
        return
    unknown = sorted(expr.variables() - allowed)
    if unknown:
        raise LogicError(f"{what} {str(expr)!r} uses {', '.join(unknown)}, which is not a pin or "
                         f"state variable of the cell")


def cell_logic(lib_group: Group, cell_name: str) -> CellLogic:
    """The typed logic of cell ``cell_name`` of a parsed Liberty library group."""
    found = lib_group.find("cell", cell_name)
    if len(found) != 1:
        what = "no" if not found else f"{len(found)}"
        raise LogicError(f"library {lib_group.name!r} has {what} cell {cell_name!r}")
    cell = found[0]
    where = f"cell {cell_name}"
    for kind in NOT_MODELLED:
        if cell.find(kind):
            raise LogicError(f"{where}: {kind} groups are not modelled yet (only pins, ff and "
                             f"timing keys are read)")
    pins: list[Pin] = []
    timing: list[TimingGroup] = []
    for pg in cell.find("pin"):
        if not pg.args:
            raise LogicError(f"{where}: pin group without a name")
        for arg in pg.args:
            name = arg.text
            pw = f"{where} pin {name}"
            direction = _text(pg, "direction")
            if direction not in ("input", "output", "inout", "internal"):
                raise LogicError(f"{pw}: direction is {direction!r}, not input, output, inout or internal")
            clock = _text(pg, "clock")
            if clock not in (None, "true", "false"):
                raise LogicError(f"{pw}: clock is {clock!r}, not true or false")
            roles = []
            for r in CLOCK_GATE_ROLES:
                v = _text(pg, r)
                if v not in (None, "true", "false"):
                    raise LogicError(f"{pw}: {r} is {v!r}, not true or false")
                if v == "true":
                    roles.append(r)
            pins.append(Pin(name, direction, _expr_attr(pg, "function", pw),
                            _expr_attr(pg, "three_state", pw), clock == "true",
                            _expr_attr(pg, "state_function", pw), _text(pg, "internal_node"),
                            frozenset(roles)))
            for tg in pg.find("timing"):
                rel = _text(tg, "related_pin")
                if rel is None:
                    raise LogicError(f"{pw}: timing group without related_pin")
                t = TimingGroup(name, rel, _text(tg, "timing_type"), _text(tg, "timing_sense"),
                                _text(tg, "when"), _text(tg, "sdf_cond"))
                timing.append(t)
    names = [p.name for p in pins]
    dup = sorted({n for n in names if names.count(n) > 1})
    if dup:
        raise LogicError(f"{where}: pin(s) declared twice: {', '.join(dup)}")
    groups = cell.find("ff") + cell.find("latch")
    if len(groups) > 1:
        raise LogicError(f"{where}: {len(groups)} ff/latch groups; one is modelled")
    sg = _read_state_group(groups[0], where) if groups else None
    ff = sg if isinstance(sg, FF) else None
    latch = sg if isinstance(sg, Latch) else None
    state = set(sg.state_vars) if sg else set()
    clash = sorted(state & set(names))
    if clash:
        raise LogicError(f"{where}: state variable(s) {', '.join(clash)} have the name of a pin")
    st = None
    sts = cell.find("statetable")
    if len(sts) > 1:
        raise LogicError(f"{where}: {len(sts)} statetable groups; one is modelled")
    if sts:
        if sg is not None:
            raise LogicError(f"{where}: both a statetable and a group {groups[0].kind}; one is modelled")
        g = sts[0]
        if len(g.args) != 2:
            raise LogicError(f"{where}: statetable needs two name lists, got {[a.text for a in g.args]}")
        tab = _text(g, "table")
        if tab is None:
            raise LogicError(f"{where}: statetable without a table")
        st = parse_statetable(g.args[0].text, g.args[1].text, tab, f"{where} statetable")
        state = set(st.nodes)
        declared = {p.internal_node for p in pins if p.internal_node is not None}
        if declared != state:
            raise LogicError(f"{where}: the statetable's internal nodes {sorted(state)} are not the "
                             f"pins' internal_node values {sorted(declared)}")
    pin_names = set(names)
    inputs = {p.name for p in pins if p.direction in ("input", "inout")}
    if st is not None:
        unknown = sorted(set(st.inputs) - inputs - state)
        if unknown:
            raise LogicError(f"{where}: statetable inputs {', '.join(unknown)} are neither input pins "
                             f"nor internal nodes")
    for p in pins:
        _check_vars(p.function, inputs | state | {q.name for q in pins if q.direction == "internal"},
                    f"{where} pin {p.name} function")
        _check_vars(p.state_function, inputs | state, f"{where} pin {p.name} state_function")
        _check_vars(p.three_state, inputs | state, f"{where} pin {p.name} three_state")
    if sg is not None:
        fw = f"{where} {groups[0].kind} ({sg.iq},{sg.iqn})"
        data, rest = (("next_state", ("clocked_on", "clear", "preset")) if ff else
                      ("data_in", ("enable", "clear", "preset")))
        _check_vars(getattr(sg, data), inputs | state, f"{fw} {data}")
        for a in rest:
            _check_vars(getattr(sg, a), inputs, f"{fw} {a}")
    for t in timing:
        tw = f"{where} pin {t.pin} timing (related_pin {t.related_pin}, {t.timing_type})"
        for rp in t.related_pin.split():
            if rp not in pin_names:
                raise LogicError(f"{tw}: related_pin {rp!r} is not a pin of the cell")
        if t.when is not None:
            _check_vars(parse_expr(t.when, f"{tw} when"), pin_names | state, f"{tw} when")
    return CellLogic(cell_name, tuple(pins), ff, tuple(timing), latch, st)

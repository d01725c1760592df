"""Read Liberty text into the tree of etwave.liberty.model.

The grammar (grammar.lark) is run by lark's LALR parser with the contextual
lexer, and the tree is built while parsing (no intermediate parse tree).
Comments are skipped.  Any error raises LibertyParseError with file, line,
column and the offending text; no partial tree is ever returned.
"""
from __future__ import annotations

from functools import lru_cache
from pathlib import Path

from lark import Lark, Transformer, UnexpectedCharacters, UnexpectedInput, UnexpectedToken

from .model import Attr, Complex, Group, Value


class LibertyParseError(ValueError):
    """A Liberty text that cannot be parsed: where, and what was found there."""

    def __init__(self, message: str, filename: str, line: int, column: int, text: str):
        self.message, self.filename, self.line, self.column, self.text = message, filename, line, column, text
        super().__init__(f"{filename}:{line}:{column}: {message}: {text!r}")


class _Build(Transformer):
    def value(self, c):
        t = c[0]
        if t.type == "STRING":
            return Value(t.value[1:-1], True)
        return Value(t.value, False)

    def simple(self, c):
        return Attr(c[0].value, c[1])

    def complex(self, c):
        return Complex(c[0].value, c[1:])

    def group(self, c):
        args = [x for x in c[1:] if isinstance(x, Value)]
        items = [x for x in c[1:] if not isinstance(x, Value)]
        return Group(c[0].value, args, items)

    def start(self, c):
        return c[0]


@lru_cache(maxsize=1)
def _parser() -> Lark:
    grammar = (Path(__file__).with_name("grammar.lark")).read_text()
    return Lark(grammar, parser="lalr", lexer="contextual", transformer=_Build(),
                maybe_placeholders=False)


def _error(e: UnexpectedInput, text: str, filename: str) -> LibertyParseError:
    lines = text.splitlines() or [""]
    line = getattr(e, "line", None)
    col = getattr(e, "column", None)
    if isinstance(e, UnexpectedCharacters):
        found = text[e.pos_in_stream:e.pos_in_stream + 20].split("\n")[0]
        msg = "unexpected character"
    elif isinstance(e, UnexpectedToken) and e.token.type != "$END":
        found = str(e.token)
        expected = ", ".join(sorted(e.expected))
        msg = f"unexpected {e.token.type} (expected one of: {expected})"
    else:  # end of input reached inside a group or before any group
        found = "end of file"
        msg = "unexpected end of file" if text.strip() else "empty file: no library group"
        line, col = len(lines), len(lines[-1]) + 1
    if not isinstance(line, int) or line < 1:
        line, col = len(lines), len(lines[-1]) + 1
    if not isinstance(col, int) or col < 1:
        col = 1
    return LibertyParseError(msg, filename, line, col, found)


def parse(text: str, filename: str = "<string>") -> Group:
    """The top group (normally ``library``) of a Liberty text."""
    try:
        return _parser().parse(text)
    except UnexpectedInput as e:
        raise _error(e, text, filename) from None


def parse_file(path) -> Group:
    """Parse a Liberty file; a missing file raises the usual OSError naming it.
    Bytes that are not UTF-8 are replaced, so a binary file is a parse error."""
    p = Path(path)
    return parse(p.read_text(encoding="utf-8", errors="replace"), str(p))

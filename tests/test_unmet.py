"""The unmet list is whole and readable; a garbled or missing list is an error, never an empty list."""
from __future__ import annotations

import pytest

from etwave import unmet


def test_the_list_reads():
    rows = unmet.read()
    assert rows, "the list is empty: only allowed when every row of the specification is met"
    assert all(r["reason"] for r in rows)


def test_missing_list_fails(tmp_path):
    with pytest.raises(unmet.UnmetError, match="missing"):
        unmet.read(tmp_path / "UNMET.md")


@pytest.mark.parametrize("text", [
    "no table at all\n",
    "| id | area | item | state |\n|---|---|---|---|\n| U1 | a | b | c |\n",
    "| id | area | item | state | reason |\n|---|---|---|---|---|\n| U1 | a | b | c |\n",
    "| id | area | item | state | reason |\n|---|---|---|---|---|\n| U1 | a | b | c |  |\n",
    "| id | area | item | state | reason |\n|---|---|---|---|---|\n| U1 | a | b | c | d |\n| U1 | a | b | c | d |\n",
])
def test_garbled_list_fails(tmp_path, text):
    p = tmp_path / "UNMET.md"
    p.write_text(text)
    with pytest.raises(unmet.UnmetError):
        unmet.read(p)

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


def test_every_listed_miss_stands_on_the_list():
    """A cell left out of the written library (etwave.job.LISTED_MISSES) stands on the unmet
    list by name, with its netlist kind, as 'left out of the written library'."""
    from etwave import job
    rows = unmet.read()
    for kind, cell in job.LISTED_MISSES:
        hits = [r for r in rows if r["area"] == "cell" and cell in r["item"] and kind in r["item"]
                and "left out" in r["state"]]
        assert len(hits) == 1, (kind, cell)


def test_every_listed_constraint_table_stands_on_the_list():
    """A constraint table left out of the written library (etwave.conjob.LISTED_MISSES) stands
    on the unmet list by name, with its netlist kind and its measured figure."""
    from etwave import conjob
    rows = unmet.read()
    for key, why in conjob.LISTED_MISSES.items():
        for gate, figure in conjob.listed_figures(why).items():
            hits = [r for r in rows if r["area"] == "arc" and key[0] in r["item"] and "left out" in r["state"]
                    and f"{conjob.label(key[1:])} {figure}" in r["item"]]
            assert len(hits) == 1, (key, gate)


def test_listed_miss_check_has_teeth(tmp_path, monkeypatch):
    from etwave import job
    p = tmp_path / "UNMET.md"
    p.write_text("| id | area | item | state | reason |\n|---|---|---|---|---|\n"
                 "| U1 | cell | sg13g2_dlhq_1 (latch), plain netlist | not built | made up |\n"
                 "| U2 | cell | sg13g2_dllrq_1 (latch), extracted netlist | model misses: left out of the written "
                 "library | made up |\n")
    rows = unmet.read(p)
    # a listed miss (made up here: none is listed at present) whose row names another netlist
    # kind and another state is not found; one whose row names it is
    monkeypatch.setattr(job, "LISTED_MISSES", {("extracted", "sg13g2_dlhq_1"): "kit median",
                                               ("extracted", "sg13g2_dllrq_1"): "kit median"})
    found = {(kind, cell) for r in rows for kind, cell in job.LISTED_MISSES
             if cell in r["item"] and kind in r["item"] and "left out" in r["state"]}
    assert found == {("extracted", "sg13g2_dllrq_1")}

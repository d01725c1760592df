"""parse -> write -> parse of every shipped sg13g2_stdcell corner gives an equal tree
(etwave specification, section "Release 1: parse, subset, merge and write"), and a
made-up snippet keeps the awkward spots of the syntax.

The shipped files come from $PDK_ROOT at run time; a missing variable or file fails
the test with its name (no skip).  Comments are dropped by the parser, so the
written text is not compared with the shipped text, only the trees.
"""
from __future__ import annotations

import re
import time
from functools import lru_cache
from pathlib import Path

import pytest

from etwave import kit
from etwave.liberty import Attr, Complex, Group, Value, parse, parse_file, subset, write, write_file
from etwave.liberty.write import COMPACT

CASES = Path(__file__).parent / "cases" / "liberty"

SHIPPED = (
    "sg13g2_stdcell_fast_1p32V_m40C",
    "sg13g2_stdcell_fast_1p65V_m40C",
    "sg13g2_stdcell_slow_1p08V_125C",
    "sg13g2_stdcell_slow_1p35V_125C",
    "sg13g2_stdcell_typ_1p20V_25C",
    "sg13g2_stdcell_typ_1p50V_25C",
)

# A 'cell (' that is not the end of a longer name such as test_cell.
CELL_RE = re.compile(r'(?<![A-Za-z0-9_])cell\s*\(\s*"?([^")\s]+)"?\s*\)')

PARSE_SECONDS: dict[str, float] = {}


@lru_cache(maxsize=None)
def _shipped(stem: str) -> tuple[str, Group]:
    path = kit.liberty(stem)          # KitError naming PDK_ROOT or the file if missing
    text = path.read_text()
    t0 = time.perf_counter()
    tree = parse(text, str(path))
    PARSE_SECONDS[stem] = time.perf_counter() - t0
    return text, tree


def test_shipped_corner_list_is_complete():
    lib_dir = kit.stdcell_dir() / "lib"
    assert lib_dir.is_dir(), f"kit Liberty folder missing: {lib_dir}"
    found = {p.stem for p in lib_dir.glob("*.lib")}
    assert found == set(SHIPPED), (f"shipped corners differ from the list in this test: "
                                   f"missing {sorted(set(SHIPPED) - found)}, new {sorted(found - set(SHIPPED))}")


@pytest.mark.parametrize("stem", SHIPPED)
def test_shipped_roundtrip(stem):
    text, tree = _shipped(stem)
    assert tree.kind == "library" and tree.name == stem
    again = parse(write(tree), f"write({stem})")
    assert again == tree, f"{stem}: parse(write(parse(x))) differs from parse(x)"
    # nothing lost: the cells of the tree are the 'cell (' of the raw text, in order
    raw_names = CELL_RE.findall(text)
    assert len(raw_names) > 0, f"{stem}: no 'cell (' in the raw text"
    assert len(tree.cells()) == len(raw_names), f"{stem}: {len(tree.cells())} cells parsed, {len(raw_names)} in the text"
    assert [c.name for c in tree.cells()] == raw_names


@pytest.mark.parametrize("stem", SHIPPED)
def test_shipped_dfrbp_1(stem):
    _, tree = _shipped(stem)
    cell = tree.cell("sg13g2_dfrbp_1")
    ff = cell.find("ff")
    assert len(ff) == 1 and [a.text for a in ff[0].args] == ["IQ", "IQN"]
    assert ff[0].get("clocked_on") == Value("CLK", True)
    assert ff[0].get("clear") is not None
    pins = {p.name for p in cell.find("pin")}
    assert {"CLK", "D", "RESET_B", "Q", "Q_N"} <= pins, pins
    q = cell.find("pin", "Q")[0]
    clk_arcs = [t for t in q.find("timing")
                if t.get("timing_type") == Value("rising_edge", False) and t.get("related_pin") == Value("CLK", True)]
    assert len(clk_arcs) == 1
    tables = {g.kind for g in clk_arcs[0].groups()}
    assert {"cell_rise", "cell_fall", "rise_transition", "fall_transition"} <= tables
    rows = clk_arcs[0].find("cell_rise")[0].attrs("values")[0].values
    assert len(rows) > 1 and all(len(r.as_floats()) == len(rows[0].as_floats()) for r in rows)


def test_shipped_parse_time_report():
    """Records the parse time of each shipped file (printed with -s); no time limit is judged."""
    for stem in SHIPPED:
        _shipped(stem)
    total = sum(PARSE_SECONDS.values())
    print(f"\nparse seconds per shipped file: "
          + ", ".join(f"{k}={v:.2f}" for k, v in PARSE_SECONDS.items()) + f"; total {total:.2f}")
    assert len(PARSE_SECONDS) == len(SHIPPED)


# --- made-up snippet with the traps of the syntax -----------------------------------

@pytest.fixture(scope="module")
def traps():
    return parse_file(CASES / "traps.lib")


def test_traps_roundtrip(traps, tmp_path):
    assert parse(write(traps)) == traps
    out = tmp_path / "traps_out.lib"
    write_file(traps, out)
    assert parse_file(out) == traps


def test_traps_wire_load_from_area(traps):
    sel = traps.find("wire_load_selection", "etw_sel")[0]
    rows = [c.values for c in sel.attrs("wire_load_from_area")]
    assert rows[0] == [Value("0", False), Value("635", False), Value("0_1k", False)]
    assert rows[1][1].text == "1.27008e+06" and rows[1][1].as_float() == 1.27008e06
    assert rows[2][1].as_float() == 3.5e-3
    assert "wire_load_from_area (0, 635, 0_1k);" in write(traps)
    with pytest.raises(ValueError, match="0_1k"):
        rows[0][2].as_float()


def test_traps_strings_and_words(traps):
    cell = traps.cell("etw_dff")
    lp = cell.find("leakage_power")[0]
    assert lp.get("when") == Value("!CLK&D&RESET_B&!Q*Q_N", True)
    assert lp.get("value").text == "-0.125" and lp.get("value").as_float() == -0.125
    timing = cell.find("pin", "Q")[0].find("timing")[0]
    assert timing.get("sdf_cond") == Value("RESET_B == 1'b1", True)
    assert timing.get("when") == Value("(D * !RESET_B)", True)
    qn = cell.find("pin", "QN")[0]
    assert qn.get("etw_note").text == 'escaped \\"quote\\" and back\\\\slash'
    assert qn.get("etw_level") == Value("VDD", False)
    assert qn.get("etw_const") == Value("1'b0", False)
    assert qn.get("etw_bus") == Value("D[3:0]", False)
    # quoted and unquoted are kept apart
    assert cell.find("pin", "D")[0].get("direction") == Value("input", False)
    assert cell.find("pin", "Q")[0].get("direction") == Value("output", True)


def test_traps_continuations(traps):
    timing = traps.cell("etw_dff").find("pin", "Q")[0].find("timing")[0]
    rows = timing.find("cell_rise")[0].attrs("values")[0].values
    assert [r.as_floats() for r in rows] == [[0.11, 0.42], [0.13, 0.47]]
    rows = timing.find("rise_transition")[0].attrs("values")[0].values
    assert [r.text for r in rows] == ["1, 2", "3, 4"]
    table = traps.cell("etw_dff").find("statetable")[0]
    assert [a.text for a in table.args] == ["CLK E", "int_E"]
    t = table.get("table").text
    assert t.startswith("L L : - : L ,\\\n") and t.endswith("H - : - : N ")
    assert 'values ( \\\n            "0.11, 0.42", \\\n            "0.13, 0.47" \\\n          );' in write(traps)


def test_traps_unknown_groups_and_defines(traps):
    assert traps.attrs("define")[0] == Complex("define", [Value("etw_flag"), Value("cell"), Value("string")])
    assert isinstance(traps.attrs("define_group")[0], Complex)
    cell = traps.cell("etw_dff")
    assert cell.get("etw_flag") == Value("kept as written", True)
    assert cell.find("pg_pin", "VDD")[0].get("pg_type") == Value("primary_power", False)
    wf = cell.find("pin", "Q")[0].find("timing")[0].find("ecsm_waveform_set")[0].find("ecsm_waveform")[0]
    assert wf.attrs("index_3")[0].values[0].as_floats() == [0.1, 0.5, 0.9]
    assert traps.cell("etw_latch").find("latch")[0].get("enable") == Value("GATE", True)
    assert traps.get("delay_model") == Value("table_lookup", False)
    assert traps.get("no_such_attr") is None


def test_comments_dropped(traps):
    text = write(traps)
    assert "/*" not in text and "//" not in text


def test_cell_lookup_errors(traps):
    with pytest.raises(KeyError, match="etw_nothing"):
        traps.cell("etw_nothing")


def test_subset(traps):
    sub = subset(traps, ["etw_latch"])
    assert [c.name for c in sub.cells()] == ["etw_latch"]
    non_cells = [i for i in traps.items if not (isinstance(i, Group) and i.kind == "cell")]
    assert [i for i in sub.items if not (isinstance(i, Group) and i.kind == "cell")] == non_cells
    assert sub.kind == "library" and sub.args == traps.args
    assert parse(write(sub)) == sub
    # a deep copy: changing the subset leaves the source alone
    sub.items[0] = Attr("delay_model", Value("other"))
    assert traps.get("delay_model") == Value("table_lookup", False)
    with pytest.raises(KeyError, match="etw_nothing"):
        subset(traps, ["etw_dff", "etw_nothing"])


def test_writer_refuses_unwritable_values():
    bad = Group("library", [Value("x")], [Attr("a", Value("two words"))])
    with pytest.raises(ValueError, match="two words"):
        write(bad)
    bad = Group("library", [Value("x")], [Attr("a", Value('say "hi"', True))])
    with pytest.raises(ValueError):
        write(bad)


# --- layouts: write()'s indent options ------------------------------------------------

def _values_rows(text: str) -> list[str]:
    """The row lines of every multi-row values attribute of a written text."""
    lines = text.split("\n")
    rows = []
    for i, ln in enumerate(lines):
        if ln.lstrip().startswith("values ( \\"):
            j = i + 1
            while not lines[j].lstrip().startswith(");"):
                rows.append(lines[j])
                j += 1
    return rows


def test_compact_layout_roundtrip(traps):
    text = write(traps, **COMPACT)
    assert parse(text) == traps
    rows = _values_rows(text)
    assert len(rows) >= 4, rows                  # traps.lib has multi-row values
    assert all(r.startswith('"') for r in rows), rows       # unindented
    # one space per level, as etwave.libwrite writes; other lines keep their depth
    assert ' values ( \\\n"0.11, 0.42", \\\n"0.13, 0.47" \\\n' in text
    assert "\n cell (etw_dff) {\n  " in text
    assert text != write(traps)


@pytest.mark.parametrize("stem", ["sg13g2_stdcell_typ_1p20V_25C"])
def test_compact_layout_roundtrip_shipped(stem):
    _, tree = _shipped(stem)
    text = write(tree, **COMPACT)
    assert parse(text, f"write({stem}, compact)") == tree
    assert all(r.startswith('"') for r in _values_rows(text))
    assert len(text) < len(write(tree))


def test_default_layout_rows_one_level_deeper(traps):
    text = write(traps)
    assert write(traps, indent="  ", rows_indent=None) == text
    lines = text.split("\n")
    heads = [i for i, ln in enumerate(lines) if ln.lstrip().startswith("values ( \\")]
    assert len(heads) >= 2, heads
    for i in heads:
        pad = lines[i][:len(lines[i]) - len(lines[i].lstrip())]
        assert lines[i + 1].startswith(pad + '  "'), lines[i:i + 2]


def test_other_layouts_roundtrip(traps):
    for kw in ({"indent": "\t"}, {"indent": "", "rows_indent": ""}, {"indent": "   ", "rows_indent": "\t "}):
        text = write(traps, **kw)
        assert parse(text) == traps, kw
    assert all(r.startswith('\t "') for r in _values_rows(write(traps, indent="   ", rows_indent="\t ")))


@pytest.mark.parametrize("kw", [{"indent": "x"}, {"indent": " \n"}, {"rows_indent": "/*"}, {"indent": 2}])
def test_layout_refuses_a_non_blank_indent(traps, kw):
    with pytest.raises(ValueError, match="indent"):
        write(traps, **kw)


def test_libwrite_text_is_its_layout(traps):
    # etwave.libwrite's layout: the writer with libwrite.LAYOUT (no indent), then each
    # multi-row values joined onto its line; the same tree reads back
    from etwave import libwrite
    text = libwrite.library_text(traps)
    assert parse(text) == traps == parse(write(traps, **libwrite.LAYOUT))
    assert not _values_rows(text)
    assert 'values ("0.11, 0.42","0.13, 0.47");' in text
    assert "\ncell (etw_dff) {\n" in text
    bad = Group("library", [Value("x")], [Attr("a", Value("two words"))])
    with pytest.raises(libwrite.LibWriteError, match="two words"):
        libwrite.library_text(bad)

"""Garbled Liberty input raises LibertyParseError with a line number, and a header
missing a required entry raises HeaderError naming it.

Each garbled text is the made-up tests/cases/liberty/small.lib with one edit, so the
error is known to come from that edit (the unedited file parses).
"""
from __future__ import annotations

from pathlib import Path

import pytest

from etwave.liberty import HeaderError, LibertyParseError, parse, parse_file, read_header

CASES = Path(__file__).parent / "cases" / "liberty"
SMALL = (CASES / "small.lib").read_text()
SKEWED = (CASES / "header_skewed.lib").read_text()


def _line_of(text: str, needle: str) -> int:
    assert needle in text, needle
    return text[: text.index(needle)].count("\n") + 1


def _edit(old: str, new: str) -> str:
    assert SMALL.count(old) == 1, old
    return SMALL.replace(old, new)


def test_small_parses():
    assert parse(SMALL).cell("etw_buf").get("area").text == "7.25"


def _expect_error(text: str, line: int | None, name: str = "garbled.lib") -> LibertyParseError:
    with pytest.raises(LibertyParseError) as info:
        parse(text, name)
    e = info.value
    assert e.filename == name and isinstance(e.line, int) and e.line >= 1 and e.column >= 1
    assert f"{name}:{e.line}:" in str(e)
    if line is not None:
        assert e.line == line, str(e)
    return e


def test_missing_colon():
    text = _edit("area : 7.25;", "area 7.25;")
    e = _expect_error(text, _line_of(text, "area 7.25;"))
    assert e.text == "7.25"


def test_stray_character():
    text = _edit("direction : input;", "direction : in@put;")
    e = _expect_error(text, _line_of(text, "in@put"))
    assert e.text.startswith("@")


def test_unbalanced_brace_extra():
    text = _edit("      direction : output;\n", "      direction : output;\n    }\n")
    # the extra '}' closes pin (X) early; the next attribute then sits in the cell
    # and the file's last '}' is one too many
    _expect_error(text, None)


def test_unbalanced_brace_missing():
    assert SMALL.rstrip().endswith("}")
    text = SMALL.rstrip()[:-1]      # ends with the newline after the cell's '}'
    e = _expect_error(text, len(text.splitlines()))
    assert "end of file" in e.message


def test_truncated_file():
    cut = SMALL.index("related_pin")
    text = SMALL[:cut + 9]          # stops inside 'related_pin'
    e = _expect_error(text, _line_of(SMALL, "related_pin"))
    assert "end of file" in e.message


def test_unterminated_string():
    text = _edit('function : "A";', 'function : "A;')
    _expect_error(text, _line_of(text, 'function : "A;'))


def test_missing_semicolon():
    text = _edit("area : 7.25;", "area : 7.25")
    _expect_error(text, _line_of(text, "area : 7.25") + 1)


def test_empty_file():
    e = _expect_error("", 1)
    assert "empty" in e.message
    _expect_error("  \n /* only a comment */\n", None)


def test_junk_file():
    _expect_error("\x00\x01 junk ]]] ;;; {{{ \xff\n", 1)
    _expect_error("this is not Liberty at all\n", 1)


def test_two_top_groups():
    _expect_error(SMALL + SMALL, _line_of(SMALL, "library (") + SMALL.count("\n"))


def test_parse_file_names_the_file(tmp_path):
    p = tmp_path / "bad.lib"
    p.write_bytes(b"library (x) {\n  a : 1;\n  \xfe\xfe\n}\n")
    with pytest.raises(LibertyParseError) as info:
        parse_file(p)
    assert info.value.filename == str(p) and info.value.line == 3


# --- header -------------------------------------------------------------------------

def test_header_missing_time_unit():
    line = '  time_unit : "10ps";\n'
    assert SKEWED.count(line) == 1
    lib = parse(SKEWED.replace(line, ""))
    with pytest.raises(HeaderError, match="time_unit"):
        read_header(lib)


@pytest.mark.parametrize("entry", [
    "delay_model", "voltage_unit", "current_unit", "leakage_power_unit", "pulling_resistance_unit",
    "input_threshold_pct_rise", "input_threshold_pct_fall", "output_threshold_pct_rise",
    "output_threshold_pct_fall", "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall", "slew_derate_from_library",
    "nom_process", "nom_temperature", "nom_voltage", "default_max_transition",
    "default_max_capacitance", "default_operating_conditions", "capacitive_load_unit",
])
def test_header_missing_entry(entry):
    lines = SKEWED.splitlines(keepends=True)
    hit = [l for l in lines if l.startswith(f"  {entry} ")]
    assert len(hit) == 1, entry
    lib = parse("".join(l for l in lines if l is not hit[0]))
    with pytest.raises(HeaderError, match=entry):
        read_header(lib)


@pytest.mark.parametrize("old,new,entry", [
    ('time_unit : "10ps";', 'time_unit : "10 fortnights";', "time_unit"),
    ("slew_derate_from_library : 0.6;", "slew_derate_from_library : fast;", "slew_derate_from_library"),
    ("capacitive_load_unit (1, ff);", "capacitive_load_unit (1, kg);", "capacitive_load_unit"),
    ("slew_upper_threshold_pct_fall : 75;", "slew_upper_threshold_pct_fall : 5;", "slew_lower/upper_threshold_pct_fall"),
    ("default_operating_conditions : etw_oc_a;", "default_operating_conditions : etw_oc_z;", "default_operating_conditions"),
    ("    voltage : 1.05;\n", "", "voltage"),
])
def test_header_unreadable_entry(old, new, entry):
    assert SKEWED.count(old) == 1, old
    with pytest.raises(HeaderError, match=entry.replace("/", ".")):
        read_header(parse(SKEWED.replace(old, new)))


def test_header_no_operating_conditions():
    start = SKEWED.index("  operating_conditions (etw_oc_a)")
    end = SKEWED.index("  default_operating_conditions")
    with pytest.raises(HeaderError, match="operating_conditions"):
        read_header(parse(SKEWED[:start] + SKEWED[end:]))

"""Liberty parse, write, subset and typed header (etwave specification, section "Release 1: parse, subset, merge and write")."""
from .model import Attr, Complex, Group, Item, Value, subset
from .parse import LibertyParseError, parse, parse_file
from .write import write, write_file
from .header import HeaderError, LibHeader, OperatingConditions, read_header

__all__ = [
    "Attr", "Complex", "Group", "Item", "Value", "subset",
    "LibertyParseError", "parse", "parse_file",
    "write", "write_file",
    "HeaderError", "LibHeader", "OperatingConditions", "read_header",
]

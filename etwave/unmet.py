"""Print the unmet list (UNMET.md), after checking that every row is whole.

    python -m etwave.unmet

Exit status 0 when the list was read and printed (rows on it do not fail CI), 2 when the
file is missing or a row cannot be read (a check that cannot run fails).
"""
from __future__ import annotations

import sys
from pathlib import Path

FILE = Path(__file__).resolve().parent.parent / "UNMET.md"
COLUMNS = ["id", "area", "item", "state", "reason"]


class UnmetError(ValueError):
    pass


def read(path: Path = FILE) -> list[dict]:
    if not path.is_file():
        raise UnmetError(f"the unmet list {path} is missing")
    rows: list[dict] = []
    header_seen = False
    for n, line in enumerate(path.read_text().splitlines(), 1):
        if not line.startswith("|"):
            continue
        cells = [c.strip() for c in line.strip().strip("|").split("|")]
        if not header_seen:
            if [c.lower() for c in cells] != COLUMNS:
                raise UnmetError(f"{path}:{n}: the table header must be {' | '.join(COLUMNS)}")
            header_seen = True
            continue
        if all(set(c) <= set("-: ") for c in cells):
            continue
        if len(cells) != len(COLUMNS) or not all(cells):
            raise UnmetError(f"{path}:{n}: a row needs {len(COLUMNS)} non-empty cells: {line}")
        rows.append(dict(zip(COLUMNS, cells)))
    if not header_seen:
        raise UnmetError(f"{path}: no table")
    ids = [r["id"] for r in rows]
    if len(ids) != len(set(ids)):
        raise UnmetError(f"{path}: an id stands twice")
    return rows


def main() -> int:
    try:
        rows = read()
    except UnmetError as e:
        print(f"UNMET LIST UNREADABLE: {e}", flush=True)
        return 2
    print(f"==== etwave unmet list: {len(rows)} rows (no release while it holds a row) ====")
    for r in rows:
        print(f"{r['id']} [{r['area']}] {r['item']}: {r['state']} - {r['reason']}")
    print("==== end of the unmet list ====", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())

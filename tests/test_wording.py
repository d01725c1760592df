"""No tracked file says that a person did what was done here (the etwave specification, CI
paragraph): every text file git tracks is searched for the phrases that say so.  The
phrases are built from parts, so that this file does not hold them itself."""
from __future__ import annotations

import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
HAND = "h" + "and"
PHRASES = [rf"\b{HAND}[- ]?(written|made|typed|edited|picked|crafted|tuned|computed|checked|drawn)\b",
           rf"\bby {HAND}\b", r"\bmanual" + r"ly\b", rf"\b{HAND}written\b"]
PATTERN = re.compile("|".join(PHRASES), re.I)


def tracked_text_files() -> list[Path]:
    out = subprocess.run(["git", "ls-files", "-z"], cwd=ROOT, capture_output=True, timeout=60)
    if out.returncode != 0:
        pytest.fail(f"git ls-files failed: {out.stderr.decode()}")
    files = []
    for name in out.stdout.decode().split("\0"):
        p = ROOT / name
        if name and p.is_file():
            data = p.read_bytes()
            if b"\0" not in data[:4096]:
                files.append(p)
    return files


def hits(text: str) -> list[str]:
    return [m.group(0) for m in PATTERN.finditer(text)]


def test_the_pattern_finds_each_phrase():
    for s in (f"{HAND.capitalize()}-written, small.", f'(PROGRAM "{HAND} written")', f"made up by {HAND}",
              "edited " + "manual" + "ly", f"{HAND}written notes"):
        assert hits(s), s
    for s in ("written for these tests", "the Liberty Reference Manual", "a handle", "on the other hand"):
        assert not hits(s), s


def test_no_tracked_file_says_a_person_did_the_work():
    files = tracked_text_files()
    assert len(files) > 50, "git lists too few files: not the project"
    bad = []
    for p in files:
        for n, line in enumerate(p.read_text(errors="replace").splitlines(), 1):
            if hits(line):
                bad.append(f"{p.relative_to(ROOT)}:{n}: {line.strip()[:100]}")
    assert not bad, "\n".join(bad)

"""Shared fixtures.  The sample job (etwave.job.run) runs once per test session, into
build/test-sample, with ngspice results cached in build/cache (or $ETWAVE_CACHE), in the
scope CI runs (README, "CI and its sample"): every gate on the extracted netlist, the kit
median and sense gates on the plain netlist on the kit's grid."""
from __future__ import annotations

import os
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))


@pytest.fixture(scope="session")
def sample():
    from etwave import job
    if os.environ.get("PDK") != "ihp-sg13g2":
        pytest.fail("PDK must be ihp-sg13g2 for the sample job (the Makefile sets it)")
    out = ROOT / "build" / "test-sample"
    return job.run(out, command="pytest tests (the session fixture sample in tests/conftest.py)",
                   plain_scope=CI_PLAIN_SCOPE, constraints=CI_CONSTRAINTS)


CI_PLAIN_SCOPE = "kit"
CI_CONSTRAINTS = "sample"

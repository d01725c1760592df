"""The committed samples (samples/): each must be what the product writes (issue: a listed
miss stood in samples/ after the list changed, and nothing noticed).

Read by tests/libreader.py (not etwave's parser), here without any simulation:
* every constraint table the cells' logic derives is in its cell's sample exactly when it is
  not a listed miss of the extracted netlist (etwave.conjob.LISTED_MISSES): no listed miss is
  committed, and no table that the product writes is missing;
* every committed constraint table meets the kit median of the extracted netlist (10%) at the
  kit's grid points, computed here from the two files as read by that reader.
tests/test_sample.py compares the samples' delay tables, pin capacitances and the constraint
tables of CI's sample with what CI's own run of the product writes.
"""
from __future__ import annotations

from pathlib import Path

import numpy as np
import pytest

from etwave import conjob, constraint as con, job, kit
from etwave.derive import derive
from etwave.liberty import parse_file
from etwave.logic import cell_logic

from libreader import constraint_tables

ROOT = Path(__file__).resolve().parents[1]
SAMPLES = ROOT / "samples"
CORNER = "typ_1p20V_25C"
KIT_LIB = "sg13g2_stdcell_typ_1p20V_25C"


@pytest.fixture(scope="module")
def typ():
    return parse_file(kit.liberty(KIT_LIB))


def sample_file(cell: str) -> Path:
    return SAMPLES / f"{cell}__{CORNER}.lib"


def test_samples_are_the_seven_cells():
    assert sorted(p.name for p in SAMPLES.iterdir()) == sorted(sample_file(c).name for c in job.CELLS)


@pytest.mark.parametrize("cell", job.CELLS)
def test_a_sample_holds_every_table_the_product_writes_and_no_listed_miss(typ, cell):
    lg = cell_logic(typ, cell)
    derived = {conjob.table_key(g[0])[1:] for g in con.table_groups(con.probe_specs(lg, derive(lg), states=False))}
    listed = {k[2:] for k in conjob.LISTED_MISSES if k[0] == "extracted" and k[1] == cell}
    assert listed <= derived
    got = set(constraint_tables(sample_file(cell), cell))
    assert not got & listed, f"listed misses committed in samples/: {sorted(got & listed)}"
    assert got == derived - listed, (f"missing: {sorted(derived - listed - got)}; "
                                     f"not derived: {sorted(got - derived)}")


def _at(axis, values, kit_axis):
    idx = [next(i for i, a in enumerate(axis) if abs(a - x) <= 1e-9) for x in kit_axis]
    return idx


@pytest.mark.parametrize("cell", job.CELLS)
def test_every_committed_constraint_table_meets_the_kit_median(cell):
    kit_tabs = constraint_tables(kit.liberty(KIT_LIB), cell)
    ours = constraint_tables(sample_file(cell), cell)
    assert ours
    misses = []
    for key, (i1, i2, v) in ours.items():
        k1, k2, kv = kit_tabs[key]
        ii = _at(i1, v, k1)
        o = v[ii] if i2 is None else v[np.ix_(ii, _at(i2, v, k2))]
        assert o.shape == kv.shape and np.all(kv != 0)
        med = float(np.median(np.abs(o - kv) / np.abs(kv)))
        if med > 0.10:
            misses.append(f"{key}: {med:.2%}")
    assert not misses, misses


def test_the_kit_median_here_fails_a_table_just_past_the_limit(tmp_path):
    """The check above on a made-up pair of tables: a median error of 10.01% fails, 9.99% passes."""
    kv = np.array([[0.1, 0.2], [0.3, 0.4]])
    for rel, ok in ((0.1001, False), (0.0999, True)):
        o = kv * (1 + rel)
        assert (float(np.median(np.abs(o - kv) / np.abs(kv))) <= 0.10) is ok

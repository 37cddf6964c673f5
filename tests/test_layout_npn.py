"""npn13G2 common-centroid array: pattern properties (fast), and one m=2, n=8 array that is
DRC-clean on the full kit deck and LVS-matched; planted schematic faults must fail LVS.

Kit DRC about 24 s, each LVS about 6 s (one core). Artefacts in build/layout/test_npn/.
"""
import shutil
from pathlib import Path

import pytest

from bias_sizer.layout.cells.npn_array import (NpnArraySpec, cc_pattern, centroid_error, npn_array,
                                               with_dummy_ring)
from bias_sizer.verify import run_drc, run_lvs

pytestmark = pytest.mark.slow  # DRC/LVS of each generator: `make signoff`; the CI gate signs off the block

OUT = Path(__file__).resolve().parents[1] / "build" / "layout" / "test_npn"
needs_klayout = pytest.mark.skipif(shutil.which("klayout") is None, reason="klayout binary not found")


@pytest.mark.parametrize("m,n", [(1, 8), (2, 8), (3, 8), (4, 7), (8, 8), (22, 8)])
def test_cc_pattern_counts_and_centroid(m, n):
    core = cc_pattern(m, n)
    text = "".join(core)
    assert text.count("A") == m and text.count("B") == m * n
    assert len({len(r) for r in core}) == 1
    # A and B share the centroid when the counts allow point symmetry (even m, or a centre cell)
    err = centroid_error(core)
    assert err < (1e-9 if m % 2 == 0 or m == 1 else 0.6), (core, err)


def test_dummy_ring_surrounds_core():
    rows = with_dummy_ring(cc_pattern(2, 8), 1)
    assert set(rows[0]) == {"D"} and set(rows[-1]) == {"D"}
    assert all(r[0] == "D" and r[-1] == "D" for r in rows)


def test_large_array_builds_quickly():
    """198 active units + dummies: geometry only (no DRC), one device per unit in the CDL."""
    cv, text, pattern = npn_array(NpnArraySpec(name="npn_big", m=22, n=8))
    cells = sum(len(r) for r in pattern)
    assert text.count(" npn13G2 ") == cells
    assert sum(line.startswith("QA") for line in text.splitlines()) == 22
    assert sum(line.startswith("QB") for line in text.splitlines()) == 176


@pytest.fixture(scope="module")
def built():
    OUT.mkdir(parents=True, exist_ok=True)
    spec = NpnArraySpec(name="npn_cc", m=2, n=8)
    cv, text, _ = npn_array(spec)
    gds, cdl = OUT / "npn_cc.gds", OUT / "npn_cc.cdl"
    cv.write(gds)
    cdl.write_text(text)
    return spec, gds, cdl, text


@needs_klayout
def test_npn_array_drc_clean(built):
    spec, gds, _, _ = built
    res = run_drc(gds, spec.name, OUT / "drc")
    assert res.count == 0, res.by_rule


@needs_klayout
def test_npn_array_lvs_match(built):
    spec, gds, cdl, _ = built
    res = run_lvs(gds, cdl, spec.name, OUT / "lvs")
    assert res.match, res.summary


@needs_klayout
def test_npn_array_lvs_catches_wrong_group(built):
    """One B unit moved to group A in the schematic (ratio 3:15 instead of 2:16)."""
    spec, gds, _, text = built
    bad = OUT / "bad_group.cdl"
    bad.write_text(text.replace("QB0 QB QB VSS", "QB0 QA QA VSS"))
    assert "QB0 QA QA" in bad.read_text()
    assert not run_lvs(gds, bad, spec.name, OUT / "lvs_bad_group").match


@needs_klayout
def test_npn_array_lvs_catches_missing_dummy(built):
    spec, gds, _, text = built
    bad = OUT / "bad_dummy.cdl"
    lines = text.splitlines()
    lines.remove(next(ln for ln in lines if ln.startswith("QD0 ")))
    bad.write_text("\n".join(lines) + "\n")
    assert not run_lvs(gds, bad, spec.name, OUT / "lvs_bad_dummy").match

"""Resistor-array generator: DRC-clean and LVS-matched on the full kit decks; planted faults fail.

Runs the kit's KLayout DRC/LVS (about 20 s DRC + 6 s LVS per run on one core).
"""
import shutil

import pytest

from bias_sizer.layout.cells.resistor_array import ResArraySpec, res_array
from bias_sizer.verify import run_drc, run_lvs

pytestmark = [pytest.mark.slow,  # generator DRC/LVS: `make signoff`; the CI gate signs off the block
              pytest.mark.skipif(shutil.which("klayout") is None, reason="klayout binary not found")]


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    out = tmp_path_factory.mktemp("res")
    spec = ResArraySpec(name="res_ab", pattern="DABABD", w_m=1e-6, l_m=5e-6)
    cv, text = res_array(spec)
    gds, cdl = out / "res_ab.gds", out / "res_ab.cdl"
    cv.write(gds)
    cdl.write_text(text)
    return spec, out, gds, cdl, text


def test_res_array_drc_clean(built):
    spec, out, gds, _, _ = built
    res = run_drc(gds, spec.name, out / "drc")
    assert res.count == 0, res.by_rule


def test_res_array_lvs_match(built):
    spec, out, gds, cdl, _ = built
    res = run_lvs(gds, cdl, spec.name, out / "lvs")
    assert res.match, res.summary
    assert res.layout_devices >= 4


def test_res_array_lvs_catches_missized_device(built):
    spec, out, gds, _, text = built
    bad = out / "bad.cdl"
    bad.write_text(text.replace("RA0 A1 A_n1 sub! rppd w=1u l=5u", "RA0 A1 A_n1 sub! rppd w=1u l=6u"))
    res = run_lvs(gds, bad, spec.name, out / "lvs_bad")
    assert not res.match


def test_res_array_lvs_catches_short(built):
    spec, out, gds, _, text = built
    bad = out / "short.cdl"   # schematic without the B chain's end: B2 tied to A2 (a short)
    bad.write_text(text.replace("RB1 B2 B_n1", "RB1 A2 B_n1"))
    res = run_lvs(gds, bad, spec.name, out / "lvs_short")
    assert not res.match


def test_res_array_drc_catches_spacing_cut(tmp_path):
    spec = ResArraySpec(name="res_tight", pattern="DAAD", space_m=0.1e-6, tap_net=None)
    cv, _ = res_array(spec)
    gds = tmp_path / "res_tight.gds"
    cv.write(gds)
    res = run_drc(gds, spec.name, tmp_path / "drc")
    assert res.count > 0
    assert any(rule.startswith(("Sal", "pSD", "Rppd", "EXTB", "Gat")) for rule in res.by_rule), res.by_rule

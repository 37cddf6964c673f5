"""cap_cmim cell: DRC-clean and LVS-matched; a schematic with the plates swapped must fail (the
kit's MIM class does not swap mim_top / mim_btm). DRC about 20 s, LVS about 6 s."""
import shutil
from pathlib import Path

import pytest

from bias_sizer.layout.cells.cmim import CmimSpec, cmim
from bias_sizer.verify import run_drc, run_lvs

OUT = Path(__file__).resolve().parents[1] / "build" / "layout" / "test_cmim"
pytestmark = [pytest.mark.slow,  # generator DRC/LVS: `make signoff`; the CI gate signs off the block
              pytest.mark.skipif(shutil.which("klayout") is None, reason="klayout binary not found")]


@pytest.fixture(scope="module")
def built():
    OUT.mkdir(parents=True, exist_ok=True)
    spec = CmimSpec(name="cref", w_m=12e-6, l_m=8e-6, plus_net="VREF", minus_net="VSS")
    cv, text = cmim(spec)
    gds, cdl = OUT / "cref.gds", OUT / "cref.cdl"
    cv.write(gds)
    cdl.write_text(text)
    return spec, gds, cdl, text


def test_cmim_drc_clean(built):
    spec, gds, _, _ = built
    res = run_drc(gds, spec.name, OUT / "drc")
    assert res.count == 0, res.by_rule


def test_cmim_lvs_match(built):
    spec, gds, cdl, _ = built
    res = run_lvs(gds, cdl, spec.name, OUT / "lvs")
    assert res.match, res.summary


def test_cmim_lvs_catches_swapped_plates(built):
    spec, gds, _, text = built
    bad = OUT / "swapped.cdl"
    bad.write_text(text.replace("CC0 VREF VSS", "CC0 VSS VREF"))
    assert not run_lvs(gds, bad, spec.name, OUT / "lvs_swapped").match


def test_cmim_lvs_catches_wrong_size(built):
    spec, gds, _, text = built
    bad = OUT / "size.cdl"
    bad.write_text(text.replace("w=12u l=8u", "w=12u l=9u"))
    assert not run_lvs(gds, bad, spec.name, OUT / "lvs_size").match

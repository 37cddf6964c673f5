"""MOS row generator: an NMOS mirror (ng=2, ptap1 guard ring, diode-connected gate joined across
channels) and a PMOS mirror load (NWell + ntap1 ring) are DRC-clean on the full kit deck and
LVS-matched; planted faults (wrong L, missing diode connection, too-small device gap) must fail.

Each DRC about 20 s, each LVS about 6 s. Artefacts in build/layout/test_mos/.
"""
import re
import shutil
from pathlib import Path

import pytest

from bias_sizer.layout.cells.block import read_devices
from bias_sizer.layout.cells.mos_row import (MosRowSpec, device_nets, mos_row, row_spec_from_devices,
                                          symmetric_pattern)
from bias_sizer.verify import run_drc, run_lvs

OUT = Path(__file__).resolve().parents[1] / "build" / "layout" / "test_mos"
pytestmark = [pytest.mark.slow,  # generator DRC/LVS: `make signoff`; the CI gate signs off the block
              pytest.mark.skipif(shutil.which("klayout") is None, reason="klayout binary not found")]

SPECS = {
    "mir_n": MosRowSpec(name="mir_n", kind="nmos", w_m=2e-6, l_m=1e-6, ng=2, pattern="DABBAD",
                        nets={"A": ("DA", "DA", "VSS"), "B": ("DB", "DA", "VSS")}),
    "load_p": MosRowSpec(name="load_p", kind="pmos", w_m=1e-6, l_m=0.5e-6, ng=1, pattern="DABBAD",
                         nets={"A": ("OUTM", "OUTM", "VDD"), "B": ("OUT", "OUTM", "VDD")},
                         dummy_net="VDD", tap_net="VDD"),
}


def test_symmetric_pattern():
    assert symmetric_pattern({"A": 2, "B": 2}) == "DABBAD"
    assert symmetric_pattern({"A": 1, "B": 4}) == "DBBABBD"
    p = symmetric_pattern({"A": 4, "B": 8}, dummies=2)
    for ch in "AB":   # centroid of each letter at the row centre
        pos = [i for i, c in enumerate(p) if c == ch]
        assert sum(pos) / len(pos) == (len(p) - 1) / 2


def test_row_spec_from_netlist_devices():
    text = """.subckt m VDD VSS a b
XM1 a a VSS VSS sg13_lv_nmos w=2u l=1u ng=1 m=2
XM2 b a VSS VSS sg13_lv_nmos w=2u l=1u ng=1 m=4
.ends m"""
    spec = row_spec_from_devices("m", read_devices(text, "m"), {"XM1": "A", "XM2": "B"})
    assert spec.pattern == "DABBBBAD" and spec.nets["B"] == ("b", "a", "VSS") and spec.l_m == 1e-6
    assert spec.ng == 1
    wide = row_spec_from_devices("m", read_devices(text.replace("w=2u", "w=12u"), "m"), {"XM1": "A", "XM2": "B"})
    assert wide.ng == 3 and wide.w_m == pytest.approx(12e-6)


def test_device_nets_follow_pattern():
    tags = [t for t, *_ in device_nets(SPECS["mir_n"])]
    assert tags == ["D0", "A0", "B0", "B1", "A1", "D1"]


@pytest.fixture(scope="module", params=sorted(SPECS))
def built(request):
    spec = SPECS[request.param]
    out = OUT / spec.name
    out.mkdir(parents=True, exist_ok=True)
    cv, text = mos_row(spec)
    gds, cdl = out / f"{spec.name}.gds", out / f"{spec.name}.cdl"
    cv.write(gds)
    cdl.write_text(text)
    return spec, out, gds, cdl, text


def test_mos_row_drc_clean(built):
    spec, out, gds, _, _ = built
    res = run_drc(gds, spec.name, out / "drc")
    assert res.count == 0, res.by_rule


def test_mos_row_lvs_match(built):
    spec, out, gds, cdl, _ = built
    res = run_lvs(gds, cdl, spec.name, out / "lvs")
    assert res.match, res.summary


def test_mos_row_lvs_catches_wrong_length(built):
    spec, out, gds, _, text = built
    bad = out / "bad_l.cdl"
    line = next(ln for ln in text.splitlines() if ln.startswith("MA0 "))
    wrong = f" L={spec.l_m * 1e6 + 0.1:g}u "                       # L + 100 nm
    bad.write_text(text.replace(line, re.sub(r" L=\S+ ", wrong, line)))
    assert wrong in bad.read_text()
    assert not run_lvs(gds, bad, spec.name, out / "lvs_bad_l").match


def test_mirror_lvs_catches_missing_diode_connection(tmp_path):
    """Schematic where A's gate is not tied to its drain: the layout's channel join must show up."""
    spec = SPECS["mir_n"]
    out = OUT / spec.name
    out.mkdir(parents=True, exist_ok=True)
    cv, text = mos_row(spec)
    gds = out / "mir_n_fault.gds"
    cv.write(gds)
    bad = out / "bad_diode.cdl"
    bad.write_text(text.replace("MA0 DA DA VSS", "MA0 DX DA VSS").replace("MA1 DA DA VSS", "MA1 DX DA VSS")
                   .replace(".SUBCKT mir_n DA", ".SUBCKT mir_n DX DA"))
    assert not run_lvs(gds, bad, spec.name, out / "lvs_bad_diode").match


def test_mos_row_drc_catches_tight_gap():
    spec = MosRowSpec(name="mir_tight", kind="nmos", pattern="AB", gap_nm=100,
                      nets={"A": ("DA", "DA", "VSS"), "B": ("DB", "DA", "VSS")})
    out = OUT / spec.name
    out.mkdir(parents=True, exist_ok=True)
    cv, _ = mos_row(spec)
    gds = out / "mir_tight.gds"
    cv.write(gds)
    res = run_drc(gds, spec.name, out / "drc")
    assert res.count > 0
    assert any(rule.startswith(("Act", "M1", "M2", "V1", "Cnt", "Gat")) for rule in res.by_rule), res.by_rule

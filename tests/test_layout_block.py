"""Block-from-netlist helper: netlist flattening (fast) and a three-row 5-transistor OTA block
(NMOS tail row, NMOS pair row, PMOS mirror-load row, each with its guard ring) composed and routed
by net name; full-deck DRC clean, LVS match, a planted schematic fault fails.

DRC about 25 s, each LVS about 6 s. Artefacts in build/layout/test_block/.
"""
import shutil
from pathlib import Path

import pytest

from bias_sizer.layout.cells.block import Placed, compose_block, device_summary, read_devices
from bias_sizer.layout.cells.mos_row import MosRowSpec, mos_row
from bias_sizer.verify import run_drc, run_lvs

pytestmark = pytest.mark.slow  # DRC/LVS of each generator: `make signoff`; the CI gate signs off the block

OUT = Path(__file__).resolve().parents[1] / "build" / "layout" / "test_block"
CASES = Path(__file__).resolve().parent / "cases"
needs_klayout = pytest.mark.skipif(shutil.which("klayout") is None, reason="klayout binary not found")

HIER = """.subckt ota inp inn out VDD VSS
XM1 d1 inp t VSS sg13_lv_nmos w=1u l=2u ng=1 m=2
XM2 out inn t VSS sg13_lv_nmos w=1u l=2u ng=1 m=2
.ends ota
.subckt top a b c VDD VSS
XO1 a b mid VDD VSS ota
VP mid c 0
XC1 c VSS cap_cmim w=5u l=5u
.ends top
"""


def test_read_devices_flattens_and_merges_probes():
    devs = {d.name: d for d in read_devices(HIER, "top")}
    assert set(devs) == {"XO1.XM1", "XO1.XM2", "XC1"}
    assert devs["XO1.XM1"].nets == ["XO1.d1", "a", "XO1.t", "VSS"]
    assert devs["XO1.XM2"].nets[0] == "c"             # 0 V probe VP merged mid into port c
    assert devs["XO1.XM2"].params["l"] == pytest.approx(2e-6)
    assert device_summary(list(devs.values())) == {"nmos": 4, "cmim": 1}


def test_read_devices_standin_bias_top():
    devs = read_devices((CASES / "standin_bias_top.sp").read_text(), "bias_top")
    counts = device_summary(devs)
    assert counts["npn13G2"] == 1 and counts["cmim"] == 1 and counts["nmos"] >= 5
    nets = {n for d in devs for n in d.nets}
    assert not {"nd", "ndg"} <= nets          # VLOOP_BG (0 V) joins the two nets


def ota_rows():
    tail = MosRowSpec(name="tail", kind="nmos", pattern="DTTD", w_m=2e-6, l_m=1e-6,
                      nets={"T": ("TAIL", "VBN", "VSS")})
    pair = MosRowSpec(name="pair", kind="nmos", pattern="DABBAD", w_m=2e-6, l_m=0.5e-6,
                      nets={"A": ("OUTM", "INP", "TAIL"), "B": ("OUT", "INN", "TAIL")})
    load = MosRowSpec(name="load", kind="pmos", pattern="DABBAD", w_m=2e-6, l_m=1e-6,
                      nets={"A": ("OUTM", "OUTM", "VDD"), "B": ("OUT", "OUTM", "VDD")},
                      dummy_net="VDD", tap_net="VDD")
    return [[Placed(s.name, *mos_row(s))] for s in (tail, pair, load)]


@pytest.fixture(scope="module")
def built():
    OUT.mkdir(parents=True, exist_ok=True)
    cv, text = compose_block("ota5", ota_rows(), ["VDD", "VSS", "INP", "INN", "OUT", "VBN"])
    gds, cdl = OUT / "ota5.gds", OUT / "ota5.cdl"
    cv.write(gds)
    cdl.write_text(text)
    return gds, cdl, text


@needs_klayout
def test_block_drc_clean(built):
    gds, _, _ = built
    res = run_drc(gds, "ota5", OUT / "drc")
    assert res.count == 0, res.by_rule


@needs_klayout
def test_block_lvs_match(built):
    gds, cdl, _ = built
    res = run_lvs(gds, cdl, "ota5", OUT / "lvs")
    assert res.match, res.summary


@needs_klayout
def test_block_lvs_catches_crossed_input(built):
    gds, _, text = built
    bad = OUT / "crossed.cdl"
    bad.write_text(text.replace("Mpair_A0 OUTM INP TAIL", "Mpair_A0 OUTM INN TAIL"))
    assert "Mpair_A0 OUTM INN" in bad.read_text()
    assert not run_lvs(gds, bad, "ota5", OUT / "lvs_crossed").match

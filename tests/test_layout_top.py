"""Whole-block bias_top layout: generated from a rendered netlist, full-deck DRC 0, LVS match,
guard-ring checker passes, every layout fault caught; a second sizing (fewer npn units, other
resistor segment counts) is also DRC clean and LVS matched.

The netlists are rendered from circuits/bias_top.sp.j2 with the saved sizing
(build/sizing/default/design.json, else the parameters below) with resistor dimensions put on the
kit's 5 nm grid and the rhigh Rset segment at the Rhi.a minimum (0.5 um) - see the layout notes.
About 6-8 min on 2 cores (DRC ~75 s per block at --mp=2..4). Artefacts in build/layout/test_top/.
"""
import json
import shutil
from pathlib import Path

import pytest

from bias_sizer.layout.bias_top import layout_bias_top
from bias_sizer.layout.check_rings import check_rings
from bias_sizer.layout.faults import apply_layout_edit
from bias_sizer.sim.runner import render
from bias_sizer.verify import run_drc, run_lvs

ROOT = Path(__file__).resolve().parents[1]
OUT = ROOT / "build" / "layout" / "test_top"
needs_klayout = pytest.mark.skipif(shutil.which("klayout") is None, reason="klayout binary not found")
MP = 4

BASE = {  # fallback sizing (the hand design of Dec 2026) when no saved design.json exists
    "ota_win": 1.59, "ota_lin": 40.0, "ota_min": 1, "ota_wld": 4.08, "ota_lld": 8.0, "ota_mld": 1,
    "nb_w": 1.19, "nb_l": 4.0, "nb_m": 2, "ota_mtail": 1, "rb_w": 0.5, "rb_l": 13.88, "rb_seg": 10,
    "sw_w": 0.5, "sw_l": 0.13, "pc_w": 9.8, "pc_l": 4.0, "pc_m": 1, "r_model": "rppd", "ru_w": 1.0,
    "ru_l": 18.035, "r12_seg": 64, "r3_seg": 29, "r3_par": 4, "r4_seg": 36, "q1_units": 32, "n_ratio": 8,
    "cref_w": 25.4, "cg_w": 20.0, "cg2_w": 20.0, "su1_w": 2.0, "su1_l": 1.0, "su2_w": 0.15, "su2_l": 40.0,
    "su3_w": 1.0, "su3_l": 0.5, "pm_w": 22.99, "pm_l": 2.0, "pmc_w": 36.26, "pmc_l": 1.0,
    "master_units": 5, "copy_units": 1, "nm_w": 3.62, "nm_l": 2.0, "nc_w": 5.49, "nc_l": 1.0,
    "ncb_w": 2.0, "ncb_l": 4.0, "pcb_w": 6.59, "pcb_l": 4.0, "rsp_w": 2.0, "rsp_l": 3.855, "rsp_seg": 4,
    "rsh_w": 2.85, "rsh_l": 0.5, "rsh_seg": 1}


def grid_legal(params: dict) -> dict:
    """Resistor w/l on the 10 nm grid (the PCell centres the body), rhigh l >= Rhi.a (0.5 um)."""
    p = dict(params)
    for k in ("rb_w", "rb_l", "ru_w", "ru_l", "rsp_w", "rsp_l", "rsh_w", "rsh_l"):
        p[k] = round(p[k] / 0.01) * 0.01
    p["rsh_l"] = max(p["rsh_l"], 0.5)
    return p


def netlist(**changes) -> str:
    saved = ROOT / "build" / "sizing" / "default" / "design.json"
    params = json.loads(saved.read_text()) if saved.is_file() else dict(BASE)
    params = grid_legal({**params, **changes})
    return render("circuits/bias_top.sp.j2", d=type("D", (), params), loop_probe=False)


@pytest.fixture(scope="module")
def block():
    return layout_bias_top(netlist(), OUT / "a" / "bias_top.gds")


@pytest.fixture(scope="module")
def block_b():
    """A different sizing: 16 diode units (n=8), R1/R2 of 48 segments, R4 of 30."""
    return layout_bias_top(netlist(q1_units=16, r12_seg=48, r4_seg=30, r3_seg=22), OUT / "b" / "bias_top.gds")


def test_block_report(block):
    assert block.gds.is_file() and block.cdl.is_file()
    x0, y0, x1, y1 = block.bbox_um
    assert abs((x1 - x0) * (y1 - y0) * 1e-6 - block.area_mm2) < 1e-6
    assert ".SUBCKT bias_top VDD VSS VSSM PD VREF" in block.cdl.read_text()


@needs_klayout
def test_block_drc_clean(block):
    res = run_drc(block.gds, "bias_top", OUT / "a" / "drc", mp=MP)
    assert res.count == 0, res.by_rule


@needs_klayout
def test_block_lvs_match(block):
    res = run_lvs(block.gds, block.cdl, "bias_top", OUT / "a" / "lvs")
    assert res.match, res.summary


def test_rings_pass(block):
    results = check_rings(block.gds)
    assert all(r.ok for r in results), [r.line() for r in results]


LVS_FAULTS = {
    "startup_open": {"open_net": {"net": "sux"}},
    "net_short": {"short_nets": {"a": "vbn", "b": "VSS"}},
    "net_open": {"open_net": {"net": "vbn"}},
    "device_missized": {"shrink_device": {"device": "XP2", "frac": 0.3}},
}


@needs_klayout
@pytest.mark.parametrize("fid", sorted(LVS_FAULTS))
def test_layout_fault_caught_by_lvs(block, fid):
    bad = apply_layout_edit(block.gds, OUT / "faults" / fid / "bias_top.gds", LVS_FAULTS[fid])
    assert not run_lvs(bad, block.cdl, "bias_top", OUT / "faults" / fid / "lvs").match


def test_layout_fault_ring_deleted(block):
    bad = apply_layout_edit(block.gds, OUT / "faults" / "ring" / "bias_top.gds", {"delete_logic_ring": {}})
    results = {r.name: r.ok for r in check_rings(bad)}
    assert not results["logic-side (west) substrate ring"]
    assert results["NMOS guard rings"] and results["PMOS guard rings"]   # only the planted miss


@needs_klayout
def test_layout_fault_resistor_spacing(block):
    bad = apply_layout_edit(block.gds, OUT / "faults" / "res_space" / "bias_top.gds",
                            {"move_device": {"device": "XR4", "index": 3, "dx_um": 0.8}})
    res = run_drc(bad, "bias_top", OUT / "faults" / "res_space" / "drc", mp=MP)
    assert res.count > 0


@needs_klayout
def test_second_sizing_clean(block_b, block):
    assert block_b.area_mm2 < block.area_mm2          # fewer npn units and segments: smaller block
    drc = run_drc(block_b.gds, "bias_top", OUT / "b" / "drc", mp=MP)
    lvs = run_lvs(block_b.gds, block_b.cdl, "bias_top", OUT / "b" / "lvs")
    assert drc.count == 0, drc.by_rule
    assert lvs.match, lvs.summary
    assert all(r.ok for r in check_rings(block_b.gds))

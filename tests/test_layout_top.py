"""Whole-block bias_top layout from the hand sizing of a spec file: full-deck DRC 0, LVS match,
guard-ring checker passes, every layout fault caught (slow: the CI gate proves the same on the
trimmed design); a second spec (Vref 0.55 V, 40 uA) gives a different block that is also DRC clean
and LVS matched (runs in CI). Artefacts in build/layout/test_top/.
"""
import shutil
from pathlib import Path

import pytest

from bias_sizer.layout.bias_top import layout_bias_top
from bias_sizer.layout.check_rings import check_rings
from bias_sizer.layout.faults import apply_layout_edit
from bias_sizer.verify import run_drc, run_lvs

ROOT = Path(__file__).resolve().parents[1]
OUT = ROOT / "build" / "layout" / "test_top"
needs_klayout = pytest.mark.skipif(shutil.which("klayout") is None, reason="klayout binary not found")
MP = 4

def netlist(spec_file: str) -> str:
    """The hand design (sizing equations from the characterisation data, no simulation) of a spec
    file, rendered: the layout sees exactly what the sizing produces, with no saved state."""
    from bias_sizer.characterise import load_device_data
    from bias_sizer.flow import sizing_targets
    from bias_sizer.sizing import hand_design, netlist_text
    from bias_sizer.specs.table import load_spec
    design = hand_design(sizing_targets(load_spec(ROOT / "specs" / spec_file)), load_device_data())
    return netlist_text(design)


def hand_netlist_devices(spec_file: str) -> list[str]:
    return sorted(ln for ln in netlist(spec_file).splitlines() if ln[:1] in "XMRQC")


@pytest.fixture(scope="module")
def block():
    return layout_bias_top(netlist("bias_top.yaml"), OUT / "a" / "bias_top.gds")


@pytest.fixture(scope="module")
def block_b():
    """A different spec (Vref 0.55 V, 40 uA master): a different sizing, hence a different layout."""
    return layout_bias_top(netlist("variants/vref055.yaml"), OUT / "b" / "bias_top.gds")


@pytest.mark.slow
def test_block_report(block):
    assert block.gds.is_file() and block.cdl.is_file()
    x0, y0, x1, y1 = block.bbox_um
    assert abs((x1 - x0) * (y1 - y0) * 1e-6 - block.area_mm2) < 1e-6
    assert ".SUBCKT bias_top VDD VSS VSSM PD VREF" in block.cdl.read_text()


@pytest.mark.slow
@needs_klayout
def test_block_drc_clean(block):
    res = run_drc(block.gds, "bias_top", OUT / "a" / "drc", mp=MP)
    assert res.count == 0, res.by_rule


@pytest.mark.slow
@needs_klayout
def test_block_lvs_match(block):
    res = run_lvs(block.gds, block.cdl, "bias_top", OUT / "a" / "lvs")
    assert res.match, res.summary


@pytest.mark.slow
def test_rings_pass(block):
    results = check_rings(block.gds)
    assert all(r.ok for r in results), [r.line() for r in results]


LVS_FAULTS = {
    "startup_open": {"open_net": {"net": "sux"}},
    "net_short": {"short_nets": {"a": "vbn", "b": "VSS"}},
    "net_open": {"open_net": {"net": "vbn"}},
    "device_missized": {"shrink_device": {"device": "XP2", "frac": 0.3}},
    "trim_switch_gate_opened": {"open_gate": {"device": "XTV1_0aN"}},
    "ladder_segment_shorted": {"short_device": {"segment": "XR4_14"}},
}


@pytest.mark.slow
@needs_klayout
@pytest.mark.parametrize("fid", sorted(LVS_FAULTS))
def test_layout_fault_caught_by_lvs(block, fid):
    bad = apply_layout_edit(block.gds, OUT / "faults" / fid / "bias_top.gds", LVS_FAULTS[fid])
    assert not run_lvs(bad, block.cdl, "bias_top", OUT / "faults" / fid / "lvs").match


@pytest.mark.slow
def test_layout_fault_ring_deleted(block):
    bad = apply_layout_edit(block.gds, OUT / "faults" / "ring" / "bias_top.gds", {"delete_logic_ring": {}})
    results = {r.name: r.ok for r in check_rings(bad)}
    assert not results["logic-side (west) substrate ring"]
    assert results["NMOS guard rings"] and results["PMOS guard rings"]   # only the planted miss


@pytest.mark.slow
@needs_klayout
def test_layout_fault_resistor_spacing(block):
    bad = apply_layout_edit(block.gds, OUT / "faults" / "res_space" / "bias_top.gds",
                            {"move_device": {"device": "XR4", "index": 3, "dx_um": 0.8}})
    res = run_drc(bad, "bias_top", OUT / "faults" / "res_space" / "drc", mp=MP)
    assert res.count > 0


@needs_klayout
def test_second_sizing_clean(block_b):
    default = hand_netlist_devices("bias_top.yaml")
    assert hand_netlist_devices("variants/vref055.yaml") != default  # another spec: another sizing
    drc = run_drc(block_b.gds, "bias_top", OUT / "b" / "drc", mp=MP)
    lvs = run_lvs(block_b.gds, block_b.cdl, "bias_top", OUT / "b" / "lvs")
    assert drc.count == 0, drc.by_rule
    assert lvs.match, lvs.summary
    assert all(r.ok for r in check_rings(block_b.gds))

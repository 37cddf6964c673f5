"""Sizing tests: infeasible rows refused, a different spec gives a different design, Vref at typ."""
from pathlib import Path

import pytest

from bias_sizer.characterise.store import load_device_data
from bias_sizer.kit.binding import ToolError
from bias_sizer.sizing import hand_design, netlist_text, size_design


@pytest.fixture(scope="module")
def dev():
    return load_device_data()


def test_infeasible_supply_refused(dev):
    with pytest.raises(ToolError, match="supply"):
        hand_design({"vdd_min_v": 0.85, "vdd_max_v": 1.32}, dev)


def test_infeasible_vref_refused(dev):
    with pytest.raises(ToolError, match="Vref"):
        hand_design({"vref_v": 1.0}, dev)


def test_other_spec_other_design(dev):
    base = hand_design({}, dev).params
    low_vref = hand_design({"vref_v": 0.55}, dev).params
    low_i = hand_design({"imaster_a": 40e-6}, dev).params
    assert low_vref["r4_seg"] < base["r4_seg"]
    assert low_i["master_units"] == 4 and base["master_units"] == 5


def test_netlist_ports_and_probe(dev):
    d = hand_design({}, dev)
    text = netlist_text(d)
    assert ".subckt bias_top VDD VSS VSSM PD VREF ISNK1 ISNK2 ISNK3 ISNK4 ISRC1 ISRC2" in text
    assert "VLOOP_BG" not in text and ".lib" not in text
    assert text.count("npn13G2 Nx=1") == d.params["q1_units"] * (1 + d.params["n_ratio"])
    probed = netlist_text(d, loop_probe=True)
    assert "VLOOP_BG" in probed and "VLOOP_CG" in probed


def test_sized_vref_at_typ(tmp_path: Path):
    d = size_design({}, tmp_path)
    s = d.report["simulated_typ"]
    assert abs(s["vref_mean_v"] / 0.6 - 1) < 0.05
    assert s["tc_box_ppm"] < 40
    assert s["loop_err_max_v"] < 2e-3

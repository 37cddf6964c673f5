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
    assert low_vref["r4_seg"] * low_vref["r4_l"] < base["r4_seg"] * base["r4_l"]
    assert low_i["master_units"] == 4 and base["master_units"] == 5


def test_netlist_ports_and_probe(dev):
    d = hand_design({}, dev)
    text = netlist_text(d)
    assert ".subckt bias_top VDD VSS VSSM PD VREF ISNK1 ISNK2 ISNK3 ISNK4 ISRC1 ISRC2" in text
    assert "VLOOP_BG" not in text and ".lib" not in text
    assert text.count("npn13G2 Nx=1") == d.params["q1_units"] * (1 + d.params["n_ratio"])
    probed = netlist_text(d, loop_probe=True)
    assert "VLOOP_BG" in probed and "VLOOP_CG" in probed


@pytest.mark.slow  # the CI gate sizes the default spec and checks it on every bench
def test_sized_vref_at_typ(tmp_path: Path):
    d = size_design({}, tmp_path)
    s = d.report["simulated_typ"]
    assert abs(s["vref_mean_v"] / 0.6 - 1) < 0.05
    assert s["tc_box_ppm"] < 40
    assert s["loop_err_max_v"] < 2e-3
    assert s["cg_err_max_v"] < 5e-3
    assert 47e-6 < s["imaster_min_a"] <= s["imaster_max_a"] < 52e-6


DIM_KEYS_MIN_UM = {"ru_w": 0.5, "ru_l": 0.5, "r3_l": 0.5, "r4_l": 0.5, "rb_w": 0.5, "rb_l": 0.5,
                   "rsp_w": 0.5, "rsp_l": 0.5, "rsh_w": 0.5, "rsh_l": 0.5}


@pytest.mark.parametrize("spec", [{}, {"vref_v": 0.55}, {"imaster_a": 40e-6}])
def test_dimensions_on_grid(dev, spec):
    """Every w/l (um) on the 10 nm grid; resistor widths/lengths at least the kit minimum (0.5 um)."""
    from bias_sizer.sizing.design import on_grid
    p = hand_design(spec, dev).params
    dims = {k: v for k, v in p.items() if k.endswith(("_w", "_l", "_lin", "_win", "_wld", "_lld"))
            and isinstance(v, float)}
    assert len(dims) > 30
    off = {k: v for k, v in dims.items() if not on_grid(v)}
    assert not off, off
    small = {k: p[k] for k, lo in DIM_KEYS_MIN_UM.items() if p[k] < lo - 1e-9}
    assert not small, small
    # and the rendered netlist carries the same numbers (no reformatting off the grid)
    import re
    for w in re.findall(r"\b[wl]=([0-9.]+)u", netlist_text(hand_design(spec, dev))):
        assert on_grid(float(w)), w


def test_rset_trim_refuses_unregulated(dev, tmp_path):
    from bias_sizer.sizing.refine import trim_rset
    d = hand_design({}, dev)
    bad = dict(loop_err_max_v=0.05, cg_err_max_v=0.2, imaster_min_a=20e-6, imaster_max_a=40e-6)
    with pytest.raises(ToolError, match="regulation"):
        trim_rset(d, bad, tmp_path, 1.2, dev, verbose=False)

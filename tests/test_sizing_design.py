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
    p = d.params
    assert text.count("npn13G2 Nx=1\n") == p["q1_units"]
    assert text.count(f"npn13G2 Nx={p['qn_nx']}\n") == p["qn_units"]
    # the density ratio n is the emitter-count ratio of the two groups
    assert p["qn_units"] * p["qn_nx"] == p["n_ratio"] * p["q1_units"]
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


def test_npn_split_uses_wide_units_and_fits_footprint(dev):
    """Qn from multi-emitter units (one mismatch draw per instance, PCell far smaller than Nx units):
    the split beats the all-Nx=1 array of the same footprint and stays within its cap."""
    from bias_sizer.sizing.design import branch_current_a, merged_spec, npn_sigma_vref_v, npn_split, size_core
    spec = merged_spec({})
    i_br, _ = branch_current_a(spec)
    split = npn_split(spec, dev.npn, i_br, 13_800.0)
    assert split["footprint_um2"] <= 13_800.0 and split["qn_nx"] > 1
    # the old array: 32 Nx=1 units against 256 (n = 8), 288 * 47.6 um2 = 13,720 um2
    core8 = size_core(spec, dev.npn, i_br, 32, 8)
    old = npn_sigma_vref_v(dev.npn, core8, 32, 256, 1)
    assert split["sigma_vref_v"] < 0.85 * old


def test_allocation_meets_target_or_area():
    """The Lagrange split meets its variance target at the least weighted area, respects bounds, and
    falls back to the area allowance (with a larger sigma) when the target needs more."""
    import math
    from bias_sizer.sizing.allocation import Group, allocate
    groups = [Group("a", 4.0, 1.0, 1.0, 100.0), Group("b", 1.0, 2.0, 1.0, 100.0), Group("c", 9.0, 1.0, 5.0, 5.0)]
    out = allocate(groups, sigma_target_v=math.sqrt(4.0), block_allowance_um2=1e9)
    assert out["limited_by"] == "mismatch" and abs(out["sigma_v"] - 2.0) < 1e-9
    assert out["areas"]["c"] == 5.0
    # free groups at A ~ sqrt(c/w): a/b = sqrt(4/1)/sqrt(1/2)
    assert abs(out["areas"]["a"] / out["areas"]["b"] - 2 / math.sqrt(0.5)) < 1e-9
    tight = allocate(groups, sigma_target_v=math.sqrt(4.0), block_allowance_um2=0.85 * out["block_um2"])
    assert tight["limited_by"] == "area" and tight["sigma_v"] > 2.0
    assert abs(tight["block_um2"] - 0.85 * out["block_um2"]) < 1e-3 * out["block_um2"]
    # below the groups' least areas (5 + 1 + 2*1): every group at its minimum, reported over the allowance
    floor = allocate(groups, sigma_target_v=math.sqrt(4.0), block_allowance_um2=6.0)
    assert floor["block_um2"] == 8.0 and floor["limited_by"] == "area"

"""Checks on the committed characterisation data (data/characterisation): physics and kit plausibility."""
import math

import numpy as np
import pytest

from bias_sizer.characterise import load_device_data
from bias_sizer.characterise.fits import thermal_voltage_v


@pytest.fixture(scope="module")
def data():
    return load_device_data()


def test_dvbe8_matches_nf_kt_ln8(data):
    """dVBE(n=8) at 27 C within 3 % of nf*kT/q*ln 8 with the model card's nf (~1.018)."""
    n = data.npn
    assert 1.0 < n.nf_model < 1.05
    expected = n.nf_model * thermal_voltage_v(27.0) * math.log(8)
    got = float(np.interp(27.0, n.temps_c, n.dvbe_v[8]))
    assert abs(got / expected - 1) < 0.03
    assert abs(n.nf / n.nf_model - 1) < 0.03


def test_dvbe_ptat_and_ordered(data):
    n = data.npn
    for ratio, tc in n.dvbe_tc_v_per_k.items():
        ideal = n.nf_model * 1.380649e-23 / 1.602176634e-19 * math.log(ratio)
        assert 0.9 * ideal < tc < 1.15 * ideal, ratio
    v27 = [float(np.interp(27.0, n.temps_c, n.dvbe_v[r])) for r in sorted(n.dvbe_v)]
    assert v27 == sorted(v27)


def test_vbe_values_and_slope(data):
    n = data.npn
    for corner in ("typ", "bcs", "wcs"):
        slopes = n.vbe_slope_v_per_k[corner]
        assert np.all(slopes < -1e-3) and np.all(slopes > -2e-3), corner
    assert 0.69 < n.vbe(5e-6, 27.0) < 0.73
    assert n.vbe(1e-6, 27.0) < n.vbe(10e-6, 27.0)
    assert n.vbe(5e-6, -10.0) > n.vbe(5e-6, 100.0)
    # VBE increases by about nf*kT/q*ln(10) per decade of current
    decade = n.vbe(10e-6, 27.0) - n.vbe(1e-6, 27.0)
    assert 0.055 < decade < 0.065


def test_npn_mismatch_averages_with_units(data):
    s = data.npn.dvbe_sigma_v
    units = sorted(s)
    assert s[units[0]] > s[units[-1]] * 2
    assert s[1] > s[4] > s[16]
    # kit: 10 % area sigma per instance -> unit VBE sigma ~ kT/q * 0.1 ~ 2.6 mV
    assert 1.8e-3 < data.npn.vbe_unit_sigma_v < 3.5e-3
    assert data.npn.dvbe_sigma(1, 8) < data.npn.dvbe_sigma(1, 1)
    # the kit draws one area factor per instance: a multi-emitter unit matches no better than Nx=1
    by_nx = data.npn.vbe_unit_sigma_by_nx_v
    assert set(by_nx) >= {1, 4, 8}
    assert all(abs(s / by_nx[1] - 1) < 0.15 for s in by_nx.values())
    # while its PCell grows by far less than Nx unit cells
    assert data.npn.footprint_um2(8) < 4 * data.npn.footprint_um2(1)


def test_resistor_tc_signs_and_rsheet(data):
    r = data.res
    assert r["rppd"].tc1_per_k > 0
    assert r["rhigh"].tc1_per_k < 0
    assert r["rsil"].tc1_per_k > 0
    assert 200 < r["rppd"].rsheet_ohm_sq < 330
    assert 1000 < r["rhigh"].rsheet_ohm_sq < 1800
    assert 4 < r["rsil"].rsheet_ohm_sq < 12


@pytest.mark.parametrize("name", ["rppd", "rhigh", "rsil"])
def test_resistor_corner_spread_sign(data, name):
    f = data.res[name].corner_frac
    assert -0.4 < f["bcs"] < -0.02
    assert 0.02 < f["wcs"] < 0.4
    r = data.res[name]
    assert r.r_ohm(1e-6, 20e-6, corner="bcs") < r.r_ohm(1e-6, 20e-6) < r.r_ohm(1e-6, 20e-6, corner="wcs")
    assert r.ratio_sigma_coeff_um > 0
    areas = sorted(r.ratio_sigma_by_area)
    assert r.ratio_sigma_by_area[areas[0]] > r.ratio_sigma_by_area[areas[-1]]


def test_r_ohm_temperature(data):
    rppd, rhigh = data.res["rppd"], data.res["rhigh"]
    assert rppd.r_ohm(1e-6, 20e-6, 100.0) > rppd.r_ohm(1e-6, 20e-6, -10.0)
    assert rhigh.r_ohm(1e-6, 20e-6, 100.0) < rhigh.r_ohm(1e-6, 20e-6, -10.0)
    # about 20 squares of rppd
    assert 4500 < rppd.r_ohm(1e-6, 20e-6) < 6000


@pytest.mark.parametrize("name", ["sg13_lv_nmos", "sg13_lv_pmos"])
def test_gmid_table(data, name):
    m = data.mos[name]
    for l_m in (m.l_m[0], 1e-6, m.l_m[-1]):
        vgs = [m.lookup(l_m, g)["vgs"] for g in (6.0, 10.0, 14.0)]
        assert vgs[0] > vgs[1] > vgs[2], (l_m, vgs)        # gm/ID falls as VGS rises
        idw = [m.lookup(l_m, g)["id_per_w"] for g in (6.0, 10.0, 14.0)]
        assert idw[0] > idw[1] > idw[2]
    q = m.lookup(1e-6, 10.0)
    assert 0.3 < q["vgs"] < 0.7 and q["ft_hz"] > 1e7 and 0 < q["gds_per_id"] < 5


def test_gmid_range_at_sensible_points(data):
    """The stored sweep (tt, 27 C, L=1 um, highest VDS): gm/ID between 5 and 30 /V at moderate-inversion points."""
    m = data.mos["sg13_lv_nmos"]
    row = m.rows[("tt", 27.0, 1.0, m.vds_v[-1])]
    ok = np.isfinite(row["vgs"])
    g = m.gm_id[ok]
    assert g.max() > 20 and g.min() <= 5
    assert np.all(np.diff(row["vgs"][ok]) < 0)


def test_avt_plausible(data):
    """Kit mismatch: delvto sigma = 3.9 (nmos) / 2.2 (pmos) mV*um / sqrt(WL)."""
    assert 2.5e-3 < data.mos["sg13_lv_nmos"].avt_vum < 5.5e-3
    assert 1.4e-3 < data.mos["sg13_lv_pmos"].avt_vum < 3.2e-3
    for m in data.mos.values():
        a = sorted(m.vt_sigma_v_by_area)
        assert m.vt_sigma_v_by_area[a[0]] > m.vt_sigma_v_by_area[a[-1]]


def test_mos_corners_order(data):
    """ss needs more VGS than ff for the same gm/ID (where stored)."""
    m = data.mos["sg13_lv_nmos"]
    if {"ss", "ff"} <= set(m.corners):
        assert m.lookup(1e-6, 10.0, "ss")["vgs"] > m.lookup(1e-6, 10.0, "ff")["vgs"]


def test_data_small():
    from bias_sizer.characterise.store import default_data_dir
    files = list(default_data_dir().iterdir())
    assert sum(f.stat().st_size for f in files) < 900_000
    assert all(f.stat().st_size < 200_000 for f in files if f.suffix == ".png")

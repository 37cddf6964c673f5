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


# ------------------------------------------------------------ temperature range and fit window
def test_committed_data_covers_wide_range_with_fixed_fit_window(data):
    """-40..125 C tables (npn sweep, every MOS corner), every fit over the brief's -10..100 C."""
    assert data.temp_range_c == (-40.0, 125.0)
    assert data.npn.temps_c[0] == -40.0 and data.npn.temps_c[-1] == 125.0
    assert np.allclose(np.diff(data.npn.temps_c), 5.0)
    for m in data.mos.values():
        for corner in m.corners:
            assert sorted({k[1] for k in m.rows if k[0] == corner}) == [-40.0, -10.0, 27.0, 100.0, 125.0]
    assert data.npn.fit_window_c == (-10.0, 100.0)
    for r in data.res.values():
        assert r.fit_window_c == (-10.0, 100.0)


@pytest.mark.parametrize("corner", ["typ", "bcs", "wcs"])
def test_vbe_lookup_inside_range_only(data, corner):
    from bias_sizer.kit.binding import ToolError
    n = data.npn
    assert n.vbe(5e-6, -40.0, corner) > n.vbe(5e-6, 125.0, corner)
    assert n.vbe(5e-6, -40.0 - 5e-7, corner) == n.vbe(5e-6, -40.0, corner)   # within the 1e-6 C tolerance
    for t in (-40.01, 125.01, float("nan")):
        with pytest.raises(ToolError) as exc:
            n.vbe(5e-6, t, corner)
        msg = str(exc.value)
        assert "\n" not in msg and "-40..125 C" in msg and "bias-sizer characterise --spec" in msg


@pytest.mark.parametrize("name", ["sg13_lv_nmos", "sg13_lv_pmos"])
def test_mos_lookup_inside_range_only(data, name):
    from bias_sizer.kit.binding import ToolError
    m = data.mos[name]
    for corner in m.corners:
        cold, hot = m.lookup(1e-6, 10.0, corner, -40.0), m.lookup(1e-6, 10.0, corner, 125.0)
        assert cold["vgs"] > hot["vgs"] > 0                      # VT falls with temperature
        for t in (-40.01, 125.01):
            with pytest.raises(ToolError, match=r"-40\.\.125 C.*bias-sizer characterise --spec"):
                m.lookup(1e-6, 10.0, corner, t)


def test_temperature_tables_physical_at_range_ends(data):
    """VBE falls ~1.2-1.5 mV/C out to both ends; the weak-inversion gm/ID ceiling ~1/(n kT/q) drops when hot."""
    n = data.npn
    for t0, t1 in ((-40.0, -10.0), (100.0, 125.0)):
        slope = (n.vbe(5e-6, t1) - n.vbe(5e-6, t0)) / (t1 - t0)
        assert -1.5e-3 < slope < -1.1e-3, (t0, t1, slope)
    m = data.mos["sg13_lv_nmos"]
    reach = {t: m.gm_id[np.isfinite(m.rows[("tt", t, 1.0, m.vds_v[-1])]["vgs"])].max() for t in (-40.0, 125.0)}
    assert reach[125.0] < reach[-40.0]


def test_old_json_without_fit_window_loads(tmp_path):
    """Data written before fit_window_c existed still loads (the field is None then)."""
    import json
    import shutil
    from bias_sizer.characterise.store import NPN_FILE, RES_FILE, default_data_dir
    for f in default_data_dir().iterdir():
        shutil.copy(f, tmp_path / f.name)
    for name in (NPN_FILE, RES_FILE):
        d = json.loads((tmp_path / name).read_text())
        d.pop("fit_window_c", None)
        for v in d.values():
            if isinstance(v, dict):
                v.pop("fit_window_c", None)
        (tmp_path / name).write_text(json.dumps(d))
    old, new = load_device_data(tmp_path), load_device_data()
    assert old.npn.fit_window_c is None and all(r.fit_window_c is None for r in old.res.values())
    assert old.npn.nf == new.npn.nf and old.npn.vbe(5e-6, 27.0) == new.npn.vbe(5e-6, 27.0)
    assert old.res["rppd"].r_ohm(1e-6, 20e-6, 60.0) == new.res["rppd"].r_ohm(1e-6, 20e-6, 60.0)

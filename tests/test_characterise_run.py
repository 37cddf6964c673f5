"""Runs the short (CI) characterisation through the runner and checks it against physics and the committed data."""
import math

import numpy as np
import pytest

from bias_sizer.characterise import characterise, load_device_data
from bias_sizer.characterise.fits import tc_fit, thermal_voltage_v
from bias_sizer.characterise.plan import Plan
from bias_sizer.characterise import npn
from bias_sizer.sim.runner import run_jobs


@pytest.fixture(scope="module")
def short_run(tmp_path_factory):
    out = tmp_path_factory.mktemp("char")
    summary = characterise(out_dir=out / "data", work_dir=out / "work", short=True, progress=False)
    return summary, load_device_data(out / "data")


def test_short_run_summary(short_run):
    summary, data = short_run
    assert summary["runs"] > 10 and summary["wall_s"] < 120
    text = "\n".join(summary["lines"])
    for word in ("VBE", "dVBE n=8", "nf", "rppd", "rhigh", "rsil", "gm/ID"):
        assert word in text


def test_short_run_agrees_with_committed(short_run):
    _, short = short_run
    full = load_device_data()
    assert abs(short.npn.vbe(5e-6, 27.0) - full.npn.vbe(5e-6, 27.0)) < 1e-3
    assert abs(short.npn.nf - full.npn.nf) < 0.005
    for name in ("rppd", "rhigh", "rsil"):
        assert short.res[name].rsheet_ohm_sq == pytest.approx(full.res[name].rsheet_ohm_sq, rel=0.01)
        assert short.res[name].tc1_per_k == pytest.approx(full.res[name].tc1_per_k, rel=0.05)
    q_s = short.mos["sg13_lv_nmos"].lookup(1e-6, 10.0)
    q_f = full.mos["sg13_lv_nmos"].lookup(1e-6, 10.0)
    assert q_s["vgs"] == pytest.approx(q_f["vgs"], abs=0.01)


def test_tiny_npn_bench(tmp_path):
    """One VBE/dVBE sweep: dVBE(8) = nf*kT/q*ln 8 within 3 % at every temperature."""
    plan = Plan(ic_a=[1e-6, 10e-6], dvbe_ratios=[8], t_start_c=-10.0, t_stop_c=100.0, t_step_c=55.0)
    res = run_jobs([npn.vbe_job(plan, "typ")], tmp_path, progress=False)[0].table()
    expected = npn.model_nf() * thermal_voltage_v(res["temp-sweep"]) * math.log(8)
    assert np.all(np.abs(res["dvbe8"] / expected - 1) < 0.03)
    assert np.all(res["vbe1"] < res["vbe2"])


def test_tc_fit_recovers_known_polynomial():
    t = np.linspace(-10, 100, 12)
    r0, tc1, tc2 = tc_fit(t, 1000 * (1 + 2e-3 * (t - 27) + 1e-6 * (t - 27) ** 2))
    assert r0 == pytest.approx(1000) and tc1 == pytest.approx(2e-3) and tc2 == pytest.approx(1e-6)


def test_resistor_model_matches_raw_sweep(short_run, tmp_path_factory):
    """r_ohm(w, l) (sheet + width bias + ends, fitted) reproduces every simulated geometry within 0.5 %."""
    from bias_sizer.characterise.res import geoms
    from bias_sizer.sim.results import read_wrdata
    summary, data = short_run
    work = __import__("pathlib").Path(summary["out_dir"]).parent / "work" / "short"
    for name in ("rppd", "rhigh", "rsil"):
        t = read_wrdata(work / f"res_{name}_typ" / "r.txt")
        i = int(np.argmin(np.abs(t["temp-sweep"] - 27.0)))
        for k, (w, l) in enumerate(geoms(Plan.make(True))):
            model = data.res[name].r_ohm(w * 1e-6, l * 1e-6, float(t["temp-sweep"][i]))
            assert model == pytest.approx(t[f"r{k + 1}"][i], rel=5e-3), (name, w, l)


# ------------------------------------------------------------ temperature range of the plan, fit window
from bias_sizer.characterise.fits import window_mask  # noqa: E402
from bias_sizer.characterise.plan import (CHAR_T_MAX_C, CHAR_T_MIN_C, FIT_WINDOW_C,  # noqa: E402
                                          ngspice_temp_points)


def _sweep(plan):
    return ngspice_temp_points(plan.t_start_c, plan.t_stop_c, plan.t_step_c)


@pytest.mark.parametrize("short", [False, True])
def test_plan_default_range(short):
    plan = Plan.make(short)
    assert (plan.t_start_c, plan.t_stop_c) == (CHAR_T_MIN_C, CHAR_T_MAX_C) == (-40.0, 125.0)
    assert plan.t_step_c == (15.0 if short else 5.0)
    pts = _sweep(plan)
    assert pts[0] == -40.0 and pts[-1] == 125.0 and len(pts) == (12 if short else 34)
    assert {-40.0, 27.0, 125.0} <= set(plan.mos_temps_c)
    if not short:
        assert plan.mos_temps_c == [-40.0, -10.0, 27.0, 100.0, 125.0]
    assert plan.fit_window_c == FIT_WINDOW_C == (-10.0, 100.0)
    assert Plan.make(short, (-10.0, 100.0)) == plan          # a spec inside the default changes nothing


@pytest.mark.parametrize("short", [False, True])
@pytest.mark.parametrize("spec_range", [(-55.0, 150.0), (-42.0, 127.0), (-42.5, 127.3), (-20.0, 175.0)])
def test_plan_covers_spec_range(short, spec_range):
    """The sweep runs from the union's low end to its high end in the step ngspice actually takes; the MOS
    temperatures hold both ends; the fit window does not move."""
    plan = Plan.make(short, spec_range)
    lo, hi = min(spec_range[0], -40.0), max(spec_range[1], 125.0)
    assert (plan.t_start_c, plan.t_stop_c) == (lo, hi)
    pts = _sweep(plan)
    assert pts[0] == lo and abs(pts[-1] - hi) < 1e-9
    assert plan.t_step_c <= (15.0 if short else 5.0) + 1e-12
    if not short and ((hi - lo) / 5.0).is_integer():
        assert plan.t_step_c == 5.0 and -10.0 in pts and 100.0 in pts
    assert lo in plan.mos_temps_c and hi in plan.mos_temps_c and 27.0 in plan.mos_temps_c
    assert {-40.0, 125.0} <= set(plan.mos_temps_c)
    assert plan.temp_range_c == (lo, hi)
    assert plan.fit_window_c == (-10.0, 100.0)


def test_plan_rejects_bad_range():
    from bias_sizer.kit.binding import ToolError
    with pytest.raises(ToolError):
        Plan.make(False, (100.0, -10.0))


def test_real_sweep_ends_on_an_inexact_range(tmp_path):
    """ngspice itself: a span 5 C does not divide still gives exactly the planned points, ending on both ends."""
    from bias_sizer.characterise import res
    plan = Plan.make(True, (-42.5, 127.3))
    plan.res_w_um, plan.res_l_um, plan.res_ref_um = [1.0], [20.0], (1.0, 20.0)
    t = run_jobs([res.tc_job(plan, "rppd", "typ")], tmp_path, progress=False)[0].table()["temp-sweep"]
    assert len(t) == len(_sweep(plan))
    assert abs(t[0] + 42.5) < 1e-6 and abs(t[-1] - 127.3) < 1e-6


def test_window_mask():
    t = np.array([-40.0, -10.0 - 5e-7, 0.0, 50.0, 100.0 + 5e-7, 100.01, 125.0])
    assert window_mask(t, (-10.0, 100.0)).tolist() == [False, True, True, True, True, False, False]
    with pytest.raises(ValueError):
        window_mask(np.array([-40.0, 0.0, 125.0]), (-10.0, 100.0))


def _synthetic_npn(temps):
    """VBE [ic, T] per corner with a cubic term, dVBE from a temperature-dependent nf (outside the window too)."""
    dt = temps - 27.0
    vbe = {c: np.array([0.70 + 0.06 * k - (1.3e-3 + 1e-5 * k) * dt + 2e-7 * dt ** 2 + 1e-10 * dt ** 3
                        for k in range(4)]) + off for c, off in (("typ", 0.0), ("bcs", -0.006), ("wcs", 0.008))}
    dvbe = {n: 1.02 * (1 + 1e-6 * dt ** 2) * thermal_voltage_v(temps) * math.log(n) for n in (8, 24, 48)}
    return vbe, dvbe


def _perturb_outside(temps, arr, seed):
    """arr with every point outside FIT_WINDOW_C scaled by a random 1 +- 5 %; the points inside untouched."""
    out = np.array(arr, float, copy=True)
    outside = ~window_mask(temps, FIT_WINDOW_C)
    out[..., outside] *= 1 + np.random.default_rng(seed).normal(0, 0.05, out[..., outside].shape)
    return out


def _assert_same_fits(a, b):
    assert a.keys() == b.keys()
    for k in a:
        if isinstance(a[k], dict):
            assert a[k].keys() == b[k].keys()
            for key in a[k]:
                assert np.array_equal(a[k][key], b[k][key]), (k, key)
        else:
            assert a[k] == b[k], k


def test_npn_fits_ignore_points_outside_window():
    """nf, the VBE slope/curvature and the dVBE TC from a -55..150 sweep equal those from the -10..100 points
    alone, bit for bit, and do not move when the points outside the window are perturbed."""
    wide = np.arange(-55.0, 150.0 + 1e-9, 5.0)
    inside = window_mask(wide, FIT_WINDOW_C)
    vbe, dvbe = _synthetic_npn(wide)
    ref = npn.fit_npn(wide[inside], {c: v[:, inside] for c, v in vbe.items()},
                      {n: v[inside] for n, v in dvbe.items()}, FIT_WINDOW_C)
    fit = npn.fit_npn(wide, vbe, dvbe, FIT_WINDOW_C)
    bent = npn.fit_npn(wide, {c: _perturb_outside(wide, v, 1) for c, v in vbe.items()},
                       {n: _perturb_outside(wide, v, 2) for n, v in dvbe.items()}, FIT_WINDOW_C)
    _assert_same_fits(ref, fit)
    _assert_same_fits(ref, bent)
    assert fit["nf"] == pytest.approx(1.02, rel=2e-3)
    assert fit["vbe_slope_v_per_k"]["typ"][0] == pytest.approx(-1.3e-3, rel=1e-2)
    # a fit over the whole wide sweep would differ (the synthetic data is not quadratic)
    whole = npn.fit_npn(wide, vbe, dvbe, (-55.0, 150.0))
    assert whole["nf"] != fit["nf"]


def test_resistor_fits_ignore_points_outside_window():
    from bias_sizer.characterise import res
    plan = Plan.make(False, (-55.0, 150.0))
    wide = np.arange(-55.0, 150.0 + 1e-9, 5.0)
    inside = window_mask(wide, plan.fit_window_c)
    dt = wide - 27.0
    g = res.geoms(plan)
    r = {c: np.array([(250.0 * l / (w + 0.012) + 0.07 / w) * (1 + f) *
                      (1 + 1.5e-4 * dt + 4e-7 * dt ** 2 + 1e-10 * dt ** 3) for w, l in g])
         for c, f in (("typ", 0.0), ("bcs", -0.1), ("wcs", 0.1))}
    ref = res.fit_res(plan, wide[inside], {c: v[:, inside] for c, v in r.items()})
    fit = res.fit_res(plan, wide, r)
    bent = res.fit_res(plan, wide, {c: _perturb_outside(wide, v, 3) for c, v in r.items()})
    _assert_same_fits(ref, fit)
    _assert_same_fits(ref, bent)
    assert fit["rsheet_ohm_sq"] == pytest.approx(250.0, rel=1e-3)
    assert fit["corner_frac"]["wcs"] == pytest.approx(0.1, rel=1e-9)


def test_cli_characterise_spec_range(tmp_path, monkeypatch):
    """`bias-sizer characterise --spec F` characterises over F's design.temp_min_c..temp_max_c."""
    import yaml
    import bias_sizer.characterise as char_pkg
    from bias_sizer import cli
    doc = yaml.safe_load(cli.DEFAULT_SPEC.read_text())
    doc["design"]["temp_min_c"], doc["design"]["temp_max_c"] = -55.0, 150.0
    spec = tmp_path / "wide.yaml"
    spec.write_text(yaml.safe_dump(doc))
    seen = []

    def fake(**kw):
        seen.append(kw)
        return {"lines": [], "runs": 0, "wall_s": 0.0, "workers": 1}

    monkeypatch.setattr(char_pkg, "characterise", fake)
    out = tmp_path / "data"
    assert cli.main(["--build", str(tmp_path), "characterise", "--spec", str(spec), "--out", str(out)]) == 0
    assert cli.main(["--build", str(tmp_path), "characterise", "--out", str(out)]) == 0
    assert seen[0]["temp_range_c"] == (-55.0, 150.0) and seen[1]["temp_range_c"] is None
    assert cli.main(["--build", str(tmp_path), "characterise", "--spec", str(tmp_path / "none.yaml")]) == 2


def test_short_run_covers_range(short_run):
    _, data = short_run
    assert data.temp_range_c == (-40.0, 125.0)
    assert data.npn.fit_window_c == (-10.0, 100.0)

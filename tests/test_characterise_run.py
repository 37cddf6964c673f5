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
    plan = Plan(ic_a=[1e-6, 10e-6], dvbe_ratios=[8], t_step_c=55.0)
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

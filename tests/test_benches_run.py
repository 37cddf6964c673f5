"""Benches run through the runner: ideal-loop probe (known answer) and the stand-in bias_top."""
from pathlib import Path

import numpy as np
import pytest

from bias_sizer.benches import measure as M
from bias_sizer.kit.binding import Corner
from bias_sizer.sim.runner import run_jobs

CASES = Path(__file__).parent / "cases"
STANDIN = CASES / "standin_bias_top.sp"


@pytest.fixture(scope="module")
def work(tmp_path_factory):
    return tmp_path_factory.mktemp("benches")


def test_loop_bench_recovers_known_loop_gain_both_orientations(work):
    text = (CASES / "ideal_loop_bias_top.sp").read_text()
    job = M.loop_job(text, M.Condition(Corner(), 27.0, 1.2), plus_is_input=None, libs=[])
    res = run_jobs([job], work / "loop", progress=False)[0]
    m = M.measure_loop(res)
    f = m["bg"]["f"]
    s = 2j * np.pi * f
    t_true = 100 / (1 + s / (2 * np.pi * 1e3)) * 5 / (1 + s / (2 * np.pi * 200e3))
    pm_true, _, fu_true = M.margins(f, t_true)
    for name, plus_in in (("bg", True), ("cg", False)):   # opposite probe orientations
        assert m[name]["plus_is_input"] is plus_in
        np.testing.assert_allclose(m[name]["t"][:150], t_true[:150], rtol=1e-3)
        assert m[name]["pm"] == pytest.approx(pm_true, abs=0.2)
        assert m[name]["fu"] == pytest.approx(fu_true, rel=1e-3)


def test_standin_dc_mc_startup(work):
    text = STANDIN.read_text()
    typ = Corner()
    cond = M.Condition(typ, 27.0, 1.2)
    mc_a = M.mc_job(text, 1.2, n_runs=4, seed=3)
    mc_b = M.mc_job(text, 1.2, n_runs=4, seed=3)
    mc_b.name += "_again"
    jobs = [M.dc_temp_job(text, typ, 1.2, t_step_c=10), mc_a, mc_b,
            M.startup_job(text, cond, 10e-6, settle_window_s=20e-6, nodeset_zero=True)]
    dc, ma, mb, su = run_jobs(jobs, work / "standin", progress=False)
    d = M.measure_dc_temp(dc, M.walk_dut(text)["npn"])
    assert d["ok"].all() and len(d["temp_c"]) == 12
    assert 0.6 < d["vref"].min() < d["vref"].max() < 0.85        # VBE + I R of the stand-in
    assert d["npn_seen"] == 1 and 0.6 < d["npn_junction_max_v"] < 0.9
    assert 30e-6 < d["imaster"].min() and d["imaster"].max() < 70e-6
    assert d["box_tc_ppm"] > 100                                   # the stand-in is no bandgap
    a, b = M.measure_mc(ma), M.measure_mc(mb)
    np.testing.assert_array_equal(a["vref"], b["vref"])            # fixed seed: repeatable
    assert np.ptp(a["vref"]) > 0                                   # each reset re-draws
    s = M.measure_startup(su, 10e-6)
    assert s["ok_end"] and s["op_ok"] and s["settle_s"] < 20e-6

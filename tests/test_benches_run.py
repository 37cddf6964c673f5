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


def test_delivered_current_at_compliance_twin(work):
    """The delivered-current rows' compliance points (a fresh op with the outputs altered to 0.35 V
    and VDD - 0.35 V) against an independent method, the Rout bench's DC sweep read at the same
    voltages; the stand-in has no cascodes, so the current moves with the voltage and a sink/source
    or hold/compliance swap shows."""
    text = STANDIN.read_text()
    typ = Corner()
    dc_job = M.dc_temp_job(text, typ, 1.2, 27.0, 27.0, 1.0, op_points=True, libs=None)
    rout = M.rout_job(text, M.Condition(typ, 27.0, 1.2), 0.01)
    dc, sweep = run_jobs([dc_job, rout], work / "compliance", progress=False)
    d = M.measure_dc_temp(dc, M.walk_dut(text)["npn"])
    r = M.measure_rout(sweep)
    for j, n in enumerate(M.OUTPUTS):
        v_comp = 0.35 if n in M.SINKS else 1.2 - 0.35
        i_sweep = float(np.interp(v_comp, r[n]["v"], r[n]["i"]))
        assert d["iouts_comp"][j][0] == pytest.approx(i_sweep, rel=2e-4), n
        i_hold = float(np.interp(0.6, r[n]["v"], r[n]["i"]))
        assert d["iouts"][j][0] == pytest.approx(i_hold, rel=2e-4), n
        assert abs(d["iouts_comp"][j][0] / d["iouts"][j][0] - 1) > 1e-3, n   # the points differ


def test_ripple_peak_converged_in_the_time_step(work, monkeypatch):
    """The ripple row's instantaneous peak at the bench's step (edge/5) against the same bench at a
    four times finer step (edge/20): the peak is resolved, not a sampling accident."""
    text = STANDIN.read_text()
    cond = M.Condition(Corner(), 27.0, 1.2)
    coarse = M.ripple_job(text, cond, 50e6, 0.1, 1e-9)
    monkeypatch.setattr(M, "RIPPLE_STEPS_PER_EDGE", 20)
    fine = M.ripple_job(text, cond, 50e6, 0.1, 1e-9)
    fine.name += "_fine"
    assert fine.deck != coarse.deck
    a, b = (M.measure_ripple(r) for r in run_jobs([coarse, fine], work / "ripple", progress=False))
    for n in M.OUTPUTS:
        assert a["dev_inst"][n] > 0.1                                   # the edge moves them
        assert a["dev_inst"][n] == pytest.approx(b["dev_inst"][n], rel=0.01), n
        assert a["dev"][n] < a["dev_inst"][n]                           # the average is smaller

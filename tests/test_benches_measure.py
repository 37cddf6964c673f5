"""Measurement maths of the bench suite on synthetic data (no simulator)."""
import math
from pathlib import Path

import numpy as np
import pytest

from bias_sizer.benches import measure as M

SPEC = Path(__file__).resolve().parents[1] / "specs" / "bias_top.yaml"


def test_box_tc_of_known_parabola():
    t = np.linspace(-10, 100, 111)
    v = 0.6 * (1 + 20e-6 * (t - 45)) + 0.0 * t  # linear 20 ppm/C: box TC = 20 ppm/C
    assert M.box_tc_ppm(t, v) == pytest.approx(20.0, rel=1e-3)
    v2 = 0.6 - 1e-6 * (t - 45) ** 2  # (max-min) = 1e-6 * 55^2, mean known
    expect = (1e-6 * 55 ** 2) / (np.mean(v2) * 110) * 1e6
    assert M.box_tc_ppm(t, v2) == pytest.approx(expect, rel=1e-9)


def test_three_sigma_and_copy_error():
    x = np.array([0.99, 1.01] * 20)
    assert M.three_sigma_pct(x) == pytest.approx(3 * np.std(x, ddof=1) * 100, rel=1e-9)
    assert M.copy_error_pct(np.array([10.1e-6]), np.array([50e-6]))[0] == pytest.approx(1.0)


def test_regulation_flags_bad_points():
    vref = np.array([0.6, 0.02, 0.6])
    im = np.array([50e-6, 50e-6, 5e-6])
    iouts = np.full((6, 3), 10e-6)
    assert list(M.regulation_ok(vref, im, iouts)) == [True, False, False]


def test_settle_time_of_exponential():
    t = np.linspace(0, 100e-6, 100001)
    tau = 2e-6
    x = 1.0 - np.exp(-np.maximum(t - 10e-6, 0) / tau)
    # within 1 %: exp(-dt/tau) = 0.01 -> dt = tau ln 100
    assert M.settle_time_s(t, x, 10e-6) == pytest.approx(tau * math.log(100), rel=1e-3)
    assert M.settle_time_s(t, np.zeros_like(t), 10e-6) == math.inf


def test_startup_settle_is_inf_when_stuck_in_a_wrong_state():
    """A trace that sits still on a non-regulating value (zero state) is not 'settled'."""
    t = np.linspace(0, 60e-6, 601)
    vref, im = np.full_like(t, 0.074), np.full_like(t, 1e-10)
    assert M.startup_settle_s(t, vref, im, 1e-6, regulating_at_end=False) == math.inf
    tau = 2e-6
    vref_ok = 0.6 * (1 - np.exp(-t / tau))
    im_ok = 50e-6 * (1 - np.exp(-np.maximum(t - 4e-6, 0) / tau))
    ts = M.startup_settle_s(t, vref_ok, im_ok, 0.0, regulating_at_end=True)
    assert ts == pytest.approx(4e-6 + tau * math.log(100), abs=0.2e-6)  # the later of the two


def test_ripple_peak_of_square_wave():
    t = np.linspace(0, 4e-6, 40001)
    x = 1.0 + 0.02 * np.sign(np.sin(2 * np.pi * 1e6 * t))
    assert M.ripple_peak_pct(t, x, 0.25e-6, 2e-6) == pytest.approx(2.0, rel=1e-2)


def test_rout_min_of_known_slope():
    v = np.linspace(0.35, 1.2, 86)
    i = 10e-6 + (v - 0.6) / 2e6 + 1e-6 * np.maximum(0.5 - v, 0) ** 2 * 0  # 2 Mohm everywhere
    assert M.rout_min_ohm(v, i) == pytest.approx(2e6, rel=1e-6)
    i2 = np.where(v < 0.5, 10e-6 + (v - 0.5) / 1e5, 10e-6 + (v - 0.5) / 5e6)
    assert M.rout_min_ohm(v, i2) == pytest.approx(1e5, rel=0.05)


def _two_pole(f):
    s = 2j * np.pi * f
    return 100 / (1 + s / (2 * np.pi * 1e3)) * 5 / (1 + s / (2 * np.pi * 200e3))


def test_margins_of_analytic_loop():
    f = np.logspace(0, 9, 1801)
    t = _two_pole(f)
    pm, gm, fu = M.margins(f, t)
    # |T| = 1 solved numerically on a fine grid; PM = 180 - atan(fu/1k) - atan(fu/200k)
    fine = np.logspace(4, 7, 300001)
    fu_true = fine[np.argmin(np.abs(np.abs(_two_pole(fine)) - 1))]
    pm_true = 180 - np.degrees(np.arctan(fu_true / 1e3) + np.arctan(fu_true / 200e3))
    assert fu == pytest.approx(fu_true, rel=1e-3)
    assert pm == pytest.approx(pm_true, abs=0.05)
    assert gm == math.inf  # two poles never reach -180
    def three_pole(ff):
        return _two_pole(ff) / (1 + 1j * ff / 2e6)  # third pole at 2 MHz: finite gain margin
    pm3, gm3, _ = M.margins(f, three_pole(f))
    ph = np.degrees(np.unwrap(np.angle(three_pole(fine))))
    f180 = fine[np.argmin(np.abs(ph + 180))]
    assert gm3 == pytest.approx(-20 * np.log10(abs(three_pole(f180))), abs=0.05)
    assert 0 < gm3 < 40 and pm3 < pm
    assert M.margins(f, 0.5 * np.ones_like(f, dtype=complex))[0] == -math.inf  # no regulation


@pytest.mark.parametrize("plus_is_input", [True, False])
def test_tian_recovers_loop_gain_of_bilateral_two_port(plus_is_input):
    """Two-port at the break: in side (admittance Gin), out side (Zo, driven by G*v_in).
    Probe measurements computed by nodal analysis; T_true = G * (Zo || Rin)."""
    f = np.logspace(0, 8, 200)
    s = 2j * np.pi * f
    gin = 1 / 10e3
    g = 1e-3 * 100e3 / (1 + s * 100e3 * 1.5915e-9) * 1e-3     # gm1 R1(s) gm2
    yo = 1 / 10e3 + s * 159.15e-12
    # admittance matrix with x = probe + node, y = - node
    if plus_is_input:
        y11, y12, y21, y22 = gin, 0 * s, g, yo
    else:
        y11, y12, y21, y22 = yo, g, 0 * s, gin
    # voltage run: vy = vx - 1; (y11 + y21) vx + (y12 + y22) vy = 0
    vx = (y12 + y22) / (y11 + y21 + y12 + y22)
    # current run: vx = vy = v, 1 A in: v = 1 / sum(Y); current through probe = iy_in
    v = 1 / (y11 + y12 + y21 + y22)
    i2 = (y21 + y22) * v
    t_true = g / (yo + gin)
    t = M.tian_loop_gain(vx, i2, plus_is_input)
    np.testing.assert_allclose(t, t_true, rtol=1e-9)
    t_auto, orient = M.tian_either_way(vx, i2)
    assert orient == plus_is_input
    np.testing.assert_allclose(t_auto, t_true, rtol=1e-9)
    # a voltage-only measurement would be wrong here (the input side loads the loop)
    tv = -(vx - 1) / vx if plus_is_input else -vx / (vx - 1)
    assert abs(tv[0] / t_true[0] - 1) > 0.5


def test_walk_dut_flattens_hierarchy():
    text = """
.subckt core a b vout
XQ1 a a 0 0 npn13G2 Nx=1
VLOOP_BG vout_ota vout 0
.ends core
.subckt bias_top VDD VSS VSSM PD VREF ISNK1 ISNK2 ISNK3 ISNK4 ISRC1 ISRC2
XC n1 VREF vg core
XQ2 n2 n1 VSS VSS npn13G2
+ Nx=1
.ends bias_top
"""
    w = M.walk_dut(text)
    assert {"inst": "xdut.xc.xq1", "c": "xdut.n1", "b": "xdut.n1", "e": "0"} in w["npn"]
    assert {"inst": "xdut.xq2", "c": "xdut.n2", "b": "xdut.n1", "e": "0"} in w["npn"]
    assert w["probes"] == [{"name": "vloop_bg", "vsrc": "v.xdut.xc.vloop_bg",
                            "node": "xdut.xc.vout_ota", "node_n": "xdut.vg"}]


def test_junction_max_from_node_table():
    nodes = {"v(xdut.n1)": np.array([0.7, 0.75]), "v(xdut.n2)": np.array([1.2, 2.0])}
    npn = [{"inst": "q", "c": "xdut.n2", "b": "xdut.n1", "e": "0"},
           {"inst": "q2", "c": "xdut.missing", "b": "xdut.n1", "e": "0"}]
    vmax, seen = M.npn_junction_max_v(nodes, npn)
    assert vmax == pytest.approx(2.0) and seen == 1


def test_lib_lines_mismatch_keeps_only_mismatch_sections():
    from bias_sizer.kit.binding import Corner
    lines = M.lib_lines(Corner("ss", "wcs", "bcs", mismatch=True))
    assert lines and all(ln.endswith("_mismatch") for ln in lines)
    assert any("mos_ss_mismatch" in ln for ln in lines)


@pytest.mark.edge("regulation")
def test_loop_error_needs_every_pair():
    """Both loops' errors, the larger per point; a table without one loop's nodes gives None (the
    point is then not regulating), never the other loop's error alone."""
    nodes = {"xdut.va": np.array([0.70, 0.70]), "xdut.vb": np.array([0.70, 0.58]),
             "xdut.vset": np.array([0.6, 0.6]), "vref": np.array([0.61, 0.6])}
    np.testing.assert_allclose(M.loop_error_v(nodes), [0.01, 0.12])
    nodes["xdut.vitap"] = np.array([0.6, 0.45])      # the tap, when the block has it, before VREF
    np.testing.assert_allclose(M.loop_error_v(nodes), [0.0, 0.15])
    del nodes["xdut.vset"]
    assert M.loop_error_v(nodes) is None
    assert M.loop_error_v({"vref": np.array([0.6])}) is None


def test_moving_average_removes_a_spike_keeps_a_step():
    """A 1 ns spike of +30 % averages to 1.5 % over 20 ns; a lasting +2 % step stays 2 %."""
    t = np.concatenate([np.linspace(0, 1e-6, 2001), [1.0005e-6, 1.0015e-6], np.linspace(1.002e-6, 2e-6, 2001)])
    spike = np.where((t > 1e-6) & (t < 1.0015e-6), 1.3, 1.0)
    ta, xa = M.moving_average(t, spike, 20e-9)
    assert 1.005 < xa.max() < 1.03
    step = np.where(t > 1e-6, 1.02, 1.0)
    ta, xa = M.moving_average(t, step, 20e-9)
    assert xa[-1] == pytest.approx(1.02, rel=1e-4) and xa[0] == pytest.approx(1.0, rel=1e-4)


def test_sweep_disagreement_flags_a_branch_carried_along():
    t = np.arange(-10.0, 101.0, 5.0)
    down = {"temp-sweep": t, "v(vref)": np.full_like(t, 0.5975)}
    up_ok = {"temp-sweep": t, "v(vref)": np.full_like(t, 0.5975) + 2e-4}
    up_bad = {"temp-sweep": t, "v(vref)": np.where(t > -10, 0.575, 0.5975)}  # stuck low after -10 C
    assert M.sweep_disagreement_v(down, up_ok).max() <= M.SWEEP_AGREE_V
    bad = M.sweep_disagreement_v(down, up_bad) > M.SWEEP_AGREE_V
    assert not bad[0] and bad[1:].all()
    assert not M.sweep_disagreement_v(down, None).any()


def _ports(v, i_src1):
    """A port table: sweep column v, every output at 10 uA except isrc1."""
    n = len(v)
    tab = {"v-sweep": np.asarray(v, float), "v(vref)": np.full(n, 0.6), "i(vssm)": np.full(n, 50e-6),
           "i(vdd)": np.full(n, -100e-6)}
    for s in M.SINKS:
        tab[f"i(v{s[1:]})"] = np.full(n, -10e-6)
    for s in M.SOURCES:
        tab[f"i(v{s[1:]})"] = np.full(n, 10e-6)
    tab["i(vsrc1)"] = np.asarray(i_src1, float)
    return tab


def _result(job, tables):
    from pathlib import Path

    from bias_sizer.sim.runner import SimResult
    return SimResult(job, tables, {}, Path("."), 0.0)


def test_rout_refuses_a_sweep_that_disagrees_with_its_way_down():
    from bias_sizer.kit.binding import Corner
    job = M.rout_job("", M.Condition(Corner(), 27.0, 1.2), 0.1, ("isrc1",))
    v_up, v_down = np.arange(0.0, 0.851, 0.1), np.arange(0.6, -0.001, -0.1)
    good = 10e-6 - 1e-8 * v_up                   # 100 MOhm
    down = 10e-6 - 1e-8 * v_down
    ok = M.measure_rout(_result(job, {"rout_vsrc1.txt": _ports(v_up, good),
                                      "rout_vsrc1_down.txt": _ports(v_down, down)}))["isrc1"]
    assert ok["disagree"] < M.ROUT_AGREE and ok["rout_min"] == pytest.approx(1e8, rel=1e-6)
    stuck = good.copy()
    stuck[0] = 20e-6                             # a non-converged first point
    bad = M.measure_rout(_result(job, {"rout_vsrc1.txt": _ports(v_up, stuck),
                                       "rout_vsrc1_down.txt": _ports(v_down, down)}))["isrc1"]
    assert bad["disagree"] > M.ROUT_AGREE


def test_dc_temp_op_points_are_stacked_in_temperature_order():
    from bias_sizer.kit.binding import Corner
    job = M.dc_temp_job("", Corner(), 1.2, -10.0, 100.0, 55.0, op_points=True)
    assert job.meta["temps_c"] == [-10.0, 45.0, 100.0]
    assert "option temp = 45.0" in job.deck and "dc temp" not in job.deck
    tables = {}
    for k, t in enumerate(job.meta["temps_c"]):
        p = _ports([0.0], [10e-6])
        p["v(vref)"] = np.array([0.6 + 1e-5 * t])
        tables[f"ports_{k}.txt"], tables[f"nodes_{k}.txt"] = p, {"xdut.va": np.array([0.6])}
        tables[f"comp_{k}.txt"] = _ports([0.0], [9e-6 + 1e-9 * t])
    ports, nodes, comp = M.dc_temp_tables(_result(job, tables))
    assert list(ports["temp-sweep"]) == [-10.0, 45.0, 100.0]
    assert ports["v(vref)"] == pytest.approx([0.5999, 0.60045, 0.601])
    assert len(nodes["xdut.va"]) == 3
    assert list(comp["temp-sweep"]) == [-10.0, 45.0, 100.0]
    # the compliance ops: sinks at 0.35 V, sources at VDD - 0.35 V, then back to VDD/2
    assert "alter vsnk1 dc = 0.35" in job.deck and "alter vsrc2 dc = 0.85" in job.deck
    assert "alter vsnk1 dc = 0.6" in job.deck


def test_extracted_view_decks_use_the_sparse_solver():
    """Extracted netlists are solved with KLU (the default solver's op failed on one node order of
    the extracted block); schematic decks keep the default solver their figures were measured with.
    The short form's DC corners include the HBT/RES anti-correlated pairs, its AC benches do not."""
    from bias_sizer.benches import measure as M
    dut = ".subckt bias_top VDD VSS VSSM PD VREF ISNK1 ISNK2 ISNK3 ISNK4 ISRC1 ISRC2\n.ends\n"
    decks = {}
    for view in ("schematic", "extracted"):
        plan = M.suite_plan(M.short_dc_corners(), [-10.0, 27.0, 100.0], [1.08, 1.32], True, view,
                            default_short=True)
        jobs = M.build_jobs(dut, dut, plan)
        decks[view] = [j.deck for j in jobs]
        assert jobs and len({j.name for j in jobs}) == len(jobs)
    assert all(".options method=gear klu" in d for d in decks["extracted"])
    assert not any("klu" in d for d in decks["schematic"])
    plan = M.suite_plan(M.short_dc_corners(), [-10.0, 27.0, 100.0], [1.08, 1.32], True, "schematic",
                        default_short=True)
    assert {c.name for c in plan.corners} >= {"ss/wcs/bcs", "ff/bcs/wcs"}
    assert {c.corner.name for c in plan.conditions()} == {c.name for c in M.short_corners()}


def test_a_loop_without_crossover_fails_as_no_crossover():
    """|T| above 1 over the whole band reads PM = +inf from margins(); the row takes -inf with the
    reason 'no crossover', a FAIL of the >= 50 deg row, never a pass."""
    from bias_sizer.specs.table import check, load_spec
    f = np.logspace(0, 10, 201)
    high = 1e9 / (1 + 1j * f / 1e3)            # |T| = 100 at 10 GHz: no unity-gain crossover
    pm, _, fu = M.margins(f, high)
    assert pm == math.inf and math.isnan(fu)
    value, where = M.margin_point({"pm": pm, "fu": fu}, "typ, 27 C, 1.2 V")
    assert value == -math.inf and "no crossover" in where
    spec = load_spec(SPEC)
    v = {x.row.id: x for x in check(spec, {"pm_bg_deg": M._row([(value, where)], "min")})}
    assert v["pm_bg"].status == "FAIL" and "no crossover" in v["pm_bg"].where
    low = M.margin_point({"pm": -math.inf, "fu": math.nan}, "typ")
    assert low[0] == -math.inf and "below 1" in low[1]
    assert M.margin_point({"pm": 61.0, "fu": 1e5}, "typ") == (61.0, "typ")


def _job_of(kind, **meta):
    from bias_sizer.kit.binding import Corner
    from bias_sizer.sim.runner import SimJob
    return SimJob(f"{kind}_x", "", [], {"kind": kind, "cond": M.Condition(Corner(), 27.0, 1.2)} | meta)


def test_a_failed_run_leaves_its_rows_runs_failed():
    """A run that did not finish gives each row it feeds 'runs failed' (never a value past a limit,
    which a fault gate would count as caught)."""
    from bias_sizer.sim.runner import FailedRun
    from bias_sizer.specs.table import check, load_spec
    rows, _ = M.aggregate([FailedRun(_job_of("rout"), "timestep too small"),
                           FailedRun(_job_of("loop", probes=[]), "no convergence")], [])
    assert rows["rout_min_ohm"]["failed"] and rows["pm_bg_deg"]["failed"]
    assert "failed" not in rows["psrr_10k_db"]
    spec = load_spec(SPEC)
    v = {x.row.id: x for x in check(spec, rows)}
    assert v["rout"].status == "runs failed" and v["pm_bg"].status == "runs failed"
    assert v["psrr_10k"].status == "not measured"


def test_monte_carlo_with_failed_runs_is_runs_failed_not_a_3sigma():
    from bias_sizer.specs.table import check, load_spec
    n = 6
    tables = {}
    for k in range(1, n + 1):
        p = _ports([0.0], [10e-6])
        p["v(vref)"] = np.array([0.6 + 1e-3 * k])
        if k == 3:
            p["v(vref)"] = np.array([0.01])            # a draw that found the zero state
        tables[f"mc_{k}.txt"] = p
        tables[f"mcn_{k}.txt"] = {"xdut.va": np.array([0.6]), "xdut.vb": np.array([0.6]),
                                  "xdut.vset": np.array([0.6]), "vref": p["v(vref)"]}
    from bias_sizer.sim.runner import SimJob
    job = SimJob("mc_x", "", [f"mc{x}_{k}.txt" for x in ("", "n") for k in range(1, n + 1)],
                 {"kind": "mc", "cond": M.Condition(M.Corner(mismatch=True), 27.0, 1.2), "seed": 1})
    rows, _ = M.aggregate([_result(job, tables)], [])
    failed = rows["vref_mismatch_3sigma_pct"]["failed"]
    assert len(failed) == 1 and failed[0].endswith("seed 1, 6 runs: 1 of 6 MC runs not regulating")
    spec = load_spec(SPEC)
    v = {x.row.id: x for x in check(spec, rows)}
    assert v["vref_mismatch"].status == "runs failed" and "1 of 6" in v["vref_mismatch"].where


def test_ripple_step_resolves_the_edge():
    """The transient's maximum time step is a fifth of the edge (200 ps for 1 ns) at every
    frequency; the old period/20 cap gave 50 ns at 1 MHz."""
    from bias_sizer.kit.binding import Corner
    for f_hz in (1e6, 50e6):
        job = M.ripple_job("", M.Condition(Corner(), 27.0, 1.2), f_hz, 0.1, 1e-9)
        tran = next(ln for ln in job.deck.splitlines() if ln.startswith("tran "))
        assert float(tran.split()[-1]) == pytest.approx(2e-10)


def test_delivered_current_points_at_hold_and_compliance():
    m = {"temp_c": np.array([-10.0, 100.0]), "compliance_v": 0.35,
         "iouts": np.full((6, 2), 10e-6), "iouts_comp": np.array([[9.1e-6, 9.2e-6]] * 6)}
    pts = M.delivered_points(m, M.Condition(M.Corner(), None, 1.2))
    assert len(pts) == 24
    assert (9.1e-6, "isnk1 at 0.35 V, tt/typ/typ, -10 C, 1.2 V") in pts
    assert (9.1e-6, "isrc1 at 0.85 V, tt/typ/typ, -10 C, 1.2 V") in pts
    assert (10e-6, "isnk4 at 0.6 V, tt/typ/typ, 100 C, 1.2 V") in pts
    row = M._row(pts, f"far:{M.IOUT_NOM_A}")
    assert row["min"] == 9.1e-6 and row["max"] == 10e-6 and "0.35 V" in row["min_where"]

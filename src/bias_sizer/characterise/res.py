"""Resistor benches (rppd, rhigh, rsil): R(T) over a W x L grid per corner, ratio mismatch Monte Carlo."""
from __future__ import annotations

import numpy as np

from ..sim.runner import SimJob, render
from .fits import area_coeff, tc_fit, window_mask
from .plan import Plan, check_sweep, lib_line


def geoms(plan: Plan) -> list[tuple[float, float]]:
    """The W x L grid (um); the TC reference geometry is part of it."""
    grid = [(w, l) for w in plan.res_w_um for l in plan.res_l_um]
    return grid if plan.res_ref_um in grid else grid + [plan.res_ref_um]


def tc_job(plan: Plan, device: str, corner: str) -> SimJob:
    deck = render("characterise/res_tc.sp.j2", lib_line=lib_line("res", corner), device=device,
                  geoms=geoms(plan), v_bias_v=plan.res_v_bias_v, t_start_c=plan.t_start_c,
                  t_stop_c=plan.t_stop_c, t_step_c=plan.t_step_c, out="r.txt")
    return SimJob(f"res_{device}_{corner}", deck, ["r.txt"],
                  meta={"corner": corner, "device": device, "kind": "res_tc"})


def mc_job(plan: Plan, device: str) -> SimJob:
    pairs = [(f"g{i}", w, l) for i, (w, l) in enumerate(plan.res_mc_geoms_um)]
    copies = [(f"{name}_{k}", w, l) for name, w, l in pairs for k in range(plan.res_mc_pairs)]
    # dR/R of a pair = (Ia - Ib)/mean: both biased at the same voltage, R = V/I
    vectors = [(f"d_{n}", f"2*(i(vb{n})-i(va{n}))/(i(va{n})+i(vb{n}))") for n, _, _ in copies]
    deck = render("characterise/res_mc.sp.j2", lib_line=lib_line("res", "typ", mismatch=True), device=device,
                  pairs=copies, v_bias_v=plan.res_v_bias_v, seed=plan.mc_seed, draws=plan.mc_draws,
                  mc_vectors=vectors, out="mc.txt")
    return SimJob(f"res_{device}_mc", deck, ["mc.txt"], meta={"device": device, "kind": "res_mc"})


def jobs(plan: Plan) -> list[SimJob]:
    return ([tc_job(plan, d, c) for d in plan.res_devices for c in plan.res_corners] +
            [mc_job(plan, d) for d in plan.res_devices])


def geometry_fit(plan: Plan, r27: np.ndarray) -> tuple[float, float, float]:
    """rsheet (ohm/sq), dw (m), rend (ohm*m) from R = rsheet*l/(w+dw) + rend/w at 27 C.

    Per width, R is linear in l: slope = rsheet/(w+dw), intercept = rend/w. 1/slope is linear in w.
    """
    g = geoms(plan)
    slopes, rend_w = [], []
    for w in plan.res_w_um:
        idx = [g.index((w, l)) for l in plan.res_l_um]
        ls = np.array([g[i][1] for i in idx]) * 1e-6
        slope, icept = np.polyfit(ls, r27[idx], 1)
        slopes.append(slope)
        rend_w.append(icept * w * 1e-6)
    w_m = np.array(plan.res_w_um) * 1e-6
    k, c = np.polyfit(w_m, 1.0 / np.array(slopes), 1)   # 1/slope = (w + dw)/rsheet
    rsheet = 1.0 / k
    return float(rsheet), float(c * rsheet), float(np.mean(rend_w))


def fit_res(plan: Plan, temps_c, r_by_corner: dict) -> dict:
    """The fitted resistor scalars of one device, each from the sweep points inside plan.fit_window_c
    only: rsheet_ohm_sq, dw_m, rend_ohm_m (geometry fit of the typ R27s, each R27 from a quadratic
    R(T) fit), tc1/tc2 per corner at the reference geometry, and corner_frac (R at the window point
    nearest 27 C against typ). r_by_corner[corner] is [geometry of :func:`geoms`, temp]."""
    w = window_mask(temps_c, plan.fit_window_c)
    t = np.asarray(temps_c, float)[w]
    r = {c: np.asarray(rc, float)[:, w] for c, rc in r_by_corner.items()}
    ref = geoms(plan).index(plan.res_ref_um)
    i27 = int(np.argmin(np.abs(t - 27.0)))
    r27 = np.array([tc_fit(t, row)[0] for row in r["typ"]])
    rsheet, dw, rend = geometry_fit(plan, r27)
    tcs = {c: tc_fit(t, rc[ref]) for c, rc in r.items()}
    return {"rsheet_ohm_sq": rsheet, "dw_m": dw, "rend_ohm_m": rend,
            "tc1_per_k": tcs["typ"][1], "tc2_per_k2": tcs["typ"][2],
            "tc1_by_corner": {c: x[1] for c, x in tcs.items()},
            "tc2_by_corner": {c: x[2] for c, x in tcs.items()},
            "corner_frac": {c: float(rc[ref][i27] / r["typ"][ref][i27] - 1.0) for c, rc in r.items() if c != "typ"}}


def analyse(plan: Plan, results: list) -> dict:
    """ResData fields per device (JSON-ready dict)."""
    out = {}
    for device in plan.res_devices:
        sweeps = {r.job.meta["corner"]: r.table() for r in results
                  if r.job.meta["kind"] == "res_tc" and r.job.meta["device"] == device}
        for corner, t in sweeps.items():
            check_sweep(t["temp-sweep"], plan, f"{device} R(T) sweep ({corner})")
        temps = next(iter(sweeps.values()))["temp-sweep"]
        n = len(geoms(plan))
        r = {c: np.array([t[f"r{i + 1}"] for i in range(n)]) for c, t in sweeps.items()}
        mc = next(x.table() for x in results if x.job.meta["kind"] == "res_mc" and x.job.meta["device"] == device)
        areas, sigmas = [], []
        for i, (w, l) in enumerate(plan.res_mc_geoms_um):
            samples = np.concatenate([mc[f"d_g{i}_{k}"] for k in range(plan.res_mc_pairs)])
            areas.append(w * l)
            sigmas.append(float(np.std(samples, ddof=1)))
        out[device] = {
            **fit_res(plan, temps, r),
            "ratio_sigma_coeff_um": area_coeff(areas, sigmas),
            "tc_ref_w_m": plan.res_ref_um[0] * 1e-6, "tc_ref_l_m": plan.res_ref_um[1] * 1e-6,
            "ratio_sigma_by_area": dict(zip(areas, sigmas)),
            "fit_window_c": list(plan.fit_window_c),
        }
    return out

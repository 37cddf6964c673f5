"""MOS benches: gm/ID sweeps per corner and temperature, threshold mismatch Monte Carlo (avt)."""
from __future__ import annotations

import math

import numpy as np

from ..sim.runner import SimJob, render
from .fits import area_coeff
from .plan import Plan, lib_line


def sign(device: str) -> int:
    """+1 for NMOS, -1 for PMOS (bench voltages are sign * magnitude)."""
    return -1 if "pmos" in device else 1


def gmid_job(plan: Plan, device: str, corner: str, temp_c: float) -> SimJob:
    deck = render("characterise/mos_gmid.sp.j2", lib_line=lib_line("mos", corner), device=device,
                  sign=sign(device), w_um=plan.mos_w_um, l_um_list=plan.mos_l_um, vds_list_v=plan.mos_vds_v,
                  vgs_stop_v=plan.vgs_stop_v, vgs_step_v=plan.vgs_step_v, temp_c=temp_c, out="g.txt")
    return SimJob(f"mos_{device}_{corner}_{temp_c:g}C", deck, ["g.txt"],
                  meta={"corner": corner, "device": device, "temp_c": temp_c, "kind": "mos_gmid"})


def mc_job(plan: Plan, device: str) -> SimJob:
    geoms = [(f"g{i}", w, l) for i, (w, l) in enumerate(plan.mos_mc_geoms_um)]
    vectors = [(f"vt{name}_{k}", f"@n.xm{name}_{k}.n{device}[vth]")
               for name, _, _ in geoms for k in range(plan.mos_mc_copies)]
    deck = render("characterise/mos_mc.sp.j2", lib_line=lib_line("mos", "tt", mismatch=True), device=device,
                  sign=sign(device), geoms=geoms, copies=plan.mos_mc_copies, vgs_v=plan.mos_mc_vgs_v,
                  vds_v=plan.mos_mc_vds_v, seed=plan.mc_seed, draws=plan.mos_mc_draws, mc_vectors=vectors,
                  out="mc.txt")
    return SimJob(f"mos_{device}_mc", deck, ["mc.txt"], meta={"device": device, "kind": "mos_mc"})


def jobs(plan: Plan) -> list[SimJob]:
    return ([gmid_job(plan, d, c, t) for d in plan.mos_devices for c in plan.mos_corners
             for t in plan.mos_temps_c] + [mc_job(plan, d) for d in plan.mos_devices])


def resample(vgs, i_d, gm, gds, cgg, vdss, grid) -> dict:
    """Quantities of one VGS sweep resampled onto a gm/ID grid (1/V).

    Uses the branch from the gm/ID maximum (weak inversion) towards strong inversion, where gm/ID falls
    monotonically with VGS; grid points outside that branch are NaN.
    """
    ok = i_d > 1e-12
    vgs, i_d, gm, gds, cgg, vdss = (np.asarray(a)[ok] for a in (vgs, i_d, gm, gds, cgg, vdss))
    gmid = gm / i_d
    k0 = int(np.argmax(gmid))
    sl = slice(k0, None)
    x = gmid[sl][::-1]                      # ascending gm/ID
    keep = np.concatenate([[True], np.diff(x) > 0])
    x = x[keep]

    def on_grid(y):
        return np.interp(grid, x, np.asarray(y)[sl][::-1][keep], left=np.nan, right=np.nan)

    return {"vgs": on_grid(np.abs(vgs)), "id_per_w": on_grid(i_d), "gds_per_id": on_grid(gds / i_d),
            "ft_hz": on_grid(gm / (2 * math.pi * np.abs(cgg))), "vdsat": on_grid(vdss)}


def analyse(plan: Plan, results: list) -> dict:
    """Per device: {'rows': [table rows], 'meta': MosTable JSON fields}."""
    grid = np.array(plan.gm_id_grid, float)
    w_m = plan.mos_w_um * 1e-6
    out = {}
    for device in plan.mos_devices:
        rows = []
        for r in results:
            m = r.job.meta
            if m["kind"] != "mos_gmid" or m["device"] != device:
                continue
            t = r.table()
            for d, vds in enumerate(plan.mos_vds_v, 1):
                for j, l_um in enumerate(plan.mos_l_um, 1):
                    tag = f"{d}_{j}"
                    q = resample(t["v-sweep"], t[f"id{tag}"], t[f"gm{tag}"], t[f"gds{tag}"], t[f"cgg{tag}"],
                                 t[f"vdss{tag}"], grid)
                    q["id_per_w"] = q["id_per_w"] / w_m
                    for g_i, g in enumerate(grid):
                        rows.append({"corner": m["corner"], "temp_c": m["temp_c"], "l_um": l_um, "vds_v": vds,
                                     "gm_id": g, **{k: float(v[g_i]) for k, v in q.items()}})
        mc = next(x.table() for x in results if x.job.meta["kind"] == "mos_mc" and x.job.meta["device"] == device)
        areas, sigmas = [], []
        for i, (w, l) in enumerate(plan.mos_mc_geoms_um):
            samples = np.concatenate([mc[f"vtg{i}_{k}"] for k in range(plan.mos_mc_copies)])
            areas.append(w * l)
            sigmas.append(float(np.std(samples, ddof=1)))
        out[device] = {"rows": rows, "meta": {"w_m": w_m, "avt_vum": area_coeff(areas, sigmas),
                                              "vt_sigma_v_by_area": dict(zip(areas, sigmas)),
                                              "mc_draws": plan.mos_mc_draws, "mc_copies": plan.mos_mc_copies}}
    return out

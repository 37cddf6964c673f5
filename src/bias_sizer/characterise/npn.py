"""npn13G2 benches: VBE(T, IC) per HBT corner, dVBE(T) for ratios n, and a mismatch Monte Carlo."""
from __future__ import annotations

import re

import numpy as np

from ..kit.binding import find_kit
from ..sim.runner import SimJob, render
from .fits import fit_nf, quad_about, slope_through_origin, window_mask
from .plan import Plan, check_sweep, lib_line

T_REF_C = 27.0


def vbe_job(plan: Plan, corner: str) -> SimJob:
    """VBE and dVBE temperature sweep at one HBT corner."""
    deck = render("characterise/npn_vbe.sp.j2", lib_line=lib_line("hbt", corner), currents_a=plan.ic_a,
                  ratios=plan.dvbe_ratios, ic_dvbe_a=plan.dvbe_ic_a, t_start_c=plan.t_start_c,
                  t_stop_c=plan.t_stop_c, t_step_c=plan.t_step_c, out="vbe.txt")
    return SimJob(f"npn_vbe_{corner}", deck, ["vbe.txt"], meta={"corner": corner, "kind": "npn_vbe"})


def mc_configs(plan: Plan) -> list[tuple[str, int, int, int]]:
    """(name, units side A, units side B, Nx of every unit): matched u:u pairs and 1:n ratio pairs of
    Nx=1 units, and u:u pairs of multi-emitter units (Nx = k, ``plan.npn_mc_nx``)."""
    return ([(f"u{u}", u, u, 1) for u in plan.npn_mc_units] +
            [(f"r{n}", 1, n, 1) for n in plan.npn_mc_ratios] +
            [(f"x{k}", plan.npn_mc_nx_units, plan.npn_mc_nx_units, k) for k in plan.npn_mc_nx])


def mc_pairs(plan: Plan) -> list[tuple[str, int, int, int]]:
    """Every configuration in plan.npn_mc_copies independent copies (more samples per draw)."""
    return [(f"{name}c{k}", a, b, nx) for name, a, b, nx in mc_configs(plan) for k in range(plan.npn_mc_copies)]


def mc_job(plan: Plan, chunk: int = 0) -> SimJob:
    """Fixed-seed mismatch Monte Carlo (typ + hbt mismatch section) of all pairs in one deck.

    The draws are split into chunks of plan.mc_chunk_draws, each its own job with seed mc_seed + chunk,
    so they run in parallel.

    Side B of a 1:n pair carries n times side A's current (equal current per unit), so the
    systematic dVBE is zero and the spread is pure mismatch.
    """
    pairs = mc_pairs(plan)
    vectors = [(f"d_{name}", f"v(ba{name})-v(bb{name})") for name, *_ in pairs]
    deck = render("characterise/npn_mc.sp.j2", lib_line=lib_line("hbt", "typ", mismatch=True),
                  seed=plan.mc_seed + chunk, draws=plan.mc_chunk_draws, ic_a=plan.dvbe_ic_a, pairs=pairs,
                  mc_vectors=vectors, out="mc.txt")
    return SimJob(f"npn_mc{chunk}", deck, ["mc.txt"], meta={"corner": "typ+mm", "kind": "npn_mc"})


def jobs(plan: Plan) -> list[SimJob]:
    chunks = -(-plan.mc_draws // plan.mc_chunk_draws)
    return [vbe_job(plan, c) for c in plan.hbt_corners] + [mc_job(plan, k) for k in range(chunks)]


def pcell_footprints_um2(nx_values=range(1, 11)) -> dict:
    """Bounding-box area (um^2) of the kit's npn13G2 PCell for each Nx (the emitter count grows the
    cell in x only): what a unit costs in the layout, read from the kit's own PCell code."""
    from ..layout.tech.pcells import new_layout, pcell   # needs the kit's SG13_dev PCell library
    ly = new_layout()
    out = {}
    for nx in nx_values:
        box = pcell(ly, "npn13G2", {"Nx": nx}).bbox()
        out[nx] = box.width() * box.height() * 1e-6
    return out


def model_nf() -> float:
    """The npn13G2 model card's nf, read from the kit (for comparison with the fitted value)."""
    text = (find_kit().models / "sg13g2_hbt_mod.lib").read_text(encoding="latin-1")
    m = re.search(r"^\+\s*nf\s*=\s*([0-9.eE+-]+)", text, re.MULTILINE)
    return float(m.group(1)) if m else float("nan")


def fit_npn(temps_c, vbe_by_corner: dict, dvbe_typ: dict, window_c: tuple[float, float]) -> dict:
    """The fitted npn scalars, each from the sweep points inside window_c (degC) only:
    vbe_slope_v_per_k / vbe_curv_v_per_k2 [corner] (quadratic about 27 C, per current), nf (dVBE =
    nf*kT/q*ln n over every ratio) and dvbe_tc_v_per_k [n] (linear). vbe_by_corner[corner] is
    [ic, temp]; dvbe_typ[n] is over temps_c."""
    w = window_mask(temps_c, window_c)
    t = np.asarray(temps_c, float)[w]
    out = {"vbe_slope_v_per_k": {}, "vbe_curv_v_per_k2": {}}
    for corner, vbe in vbe_by_corner.items():
        fits = [quad_about(t, np.asarray(row)[w], T_REF_C) for row in vbe]
        out["vbe_slope_v_per_k"][corner] = np.array([f[1] for f in fits])
        out["vbe_curv_v_per_k2"][corner] = np.array([f[2] for f in fits])
    dvbe = {n: np.asarray(v)[w] for n, v in dvbe_typ.items()}
    out["nf"] = fit_nf(t, dvbe)
    out["dvbe_tc_v_per_k"] = {n: float(np.polyfit(t, v, 1)[0]) for n, v in dvbe.items()}
    return out


def analyse(plan: Plan, results: list) -> dict:
    """Turn the npn results into the NpnData fields (JSON-ready dict)."""
    sweeps = {r.job.meta["corner"]: r.table() for r in results if r.job.meta["kind"] == "npn_vbe"}
    tables = [r.table() for r in results if r.job.meta["kind"] == "npn_mc"]
    mc = {k: np.concatenate([t[k] for t in tables]) for k in tables[0]}
    temps = sweeps[plan.hbt_corners[0]]["temp-sweep"]
    for corner, t in sweeps.items():
        check_sweep(t["temp-sweep"], plan, f"npn13G2 VBE sweep ({corner})")
    out = {"temps_c": temps, "ic_a": np.array(plan.ic_a), "vbe_v": {}, "dvbe_by_corner_v": {},
           "vbe_slope_v_per_k": {}, "vbe_curv_v_per_k2": {}, "dvbe_ic_a": plan.dvbe_ic_a}
    for corner, t in sweeps.items():
        out["vbe_v"][corner] = np.array([t[f"vbe{i + 1}"] for i in range(len(plan.ic_a))])
        out["dvbe_by_corner_v"][corner] = {n: t[f"dvbe{n}"] for n in plan.dvbe_ratios}
    typ = "typ" if "typ" in sweeps else plan.hbt_corners[0]
    out["dvbe_v"] = out["dvbe_by_corner_v"][typ]
    fitted = fit_npn(temps, out["vbe_v"], out["dvbe_v"], plan.fit_window_c)
    out["vbe_slope_v_per_k"], out["vbe_curv_v_per_k2"] = fitted["vbe_slope_v_per_k"], fitted["vbe_curv_v_per_k2"]
    out["nf"] = fitted["nf"]
    out["nf_model"] = model_nf()
    out["dvbe_tc_v_per_k"] = fitted["dvbe_tc_v_per_k"]
    out["fit_window_c"] = list(plan.fit_window_c)
    # Monte Carlo: sample std (ddof=1) of each pair's VBE difference
    sig = {name: float(np.std(np.concatenate([mc[f"d_{name}c{k}"] for k in range(plan.npn_mc_copies)]), ddof=1))
           for name, *_ in mc_configs(plan)}
    out["dvbe_sigma_v"] = {u: sig[f"u{u}"] for u in plan.npn_mc_units}
    out["dvbe_ratio_sigma_v"] = {n: sig[f"r{n}"] for n in plan.npn_mc_ratios}
    # sigma(a:b) = s_unit*sqrt(1/a + 1/b): fit s_unit over every pair of Nx=1 units
    unit_cfgs = [c for c in mc_configs(plan) if c[3] == 1]
    x = [np.sqrt(1 / a + 1 / b) for _, a, b, _ in unit_cfgs]
    out["vbe_unit_sigma_v"] = slope_through_origin(x, [sig[name] for name, *_ in unit_cfgs])
    # one multi-emitter instance: sigma = sigma(u:u) / sqrt(2/u)
    out["vbe_unit_sigma_by_nx_v"] = {1: out["vbe_unit_sigma_v"]}
    out["vbe_unit_sigma_by_nx_v"].update({nx: sig[name] / np.sqrt(2 / a) for name, a, _, nx in mc_configs(plan)
                                          if nx > 1})
    out["footprint_um2_by_nx"] = pcell_footprints_um2()
    out["mc_draws"], out["mc_seed"] = len(tables) * plan.mc_chunk_draws * plan.npn_mc_copies, plan.mc_seed
    return out

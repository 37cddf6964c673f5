"""ngspice-in-the-loop trim of the hand design at typ (R2/R3 for TC, R4 for Vref), and the entry points.

``size_design(spec, work_dir)`` -> :class:`Design`; ``write_netlist(design, path)``.
"""
from __future__ import annotations

import json
import math
from dataclasses import replace
from pathlib import Path

import numpy as np

from ..characterise.store import load_device_data
from ..kit.binding import Corner, ToolError
from ..sim.runner import SimJob, render, run_jobs
from .design import R3_PAR_MAX, Design, dvbe_v, hand_design, N_RATIO

TEMPS = (-10, 100, 5)
REFINE_ROUNDS = 3
LOOP_ERR_MAX_V = 2e-3       # |Va - Vb| above this = not in regulation


def netlist_text(design: Design, loop_probe: bool = False) -> str:
    """The plain subcircuit text (no .lib lines): usable for simulation includes and as CDL source."""
    return render("circuits/bias_top.sp.j2", d=design.as_template(), loop_probe=loop_probe)


def write_netlist(design: Design, path: Path, loop_probe: bool = False) -> Path:
    """Write the rendered subcircuits to ``path`` (parent folders created)."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(netlist_text(design, loop_probe))
    return path


def nodeset_guess(design: Design) -> dict:
    """DC initial guesses from the hand analysis (results are still checked for regulation)."""
    core = design.report.get("core", {})
    vbe = core.get("vbe_v", 0.65)
    return {"xdut.va": round(vbe, 3), "xdut.vb": round(vbe, 3),
            "vref": design.report.get("spec", {}).get("vref_v", 0.6)}


def dc_job(design: Design, name: str, corner: Corner, vdd_v: float, temps=TEMPS, pd_v: float = 0.0,
           temp_c: float = 27.0) -> SimJob:
    """A quick_dc bench job (temperature sweep when temps is given)."""
    deck = render("benches/quick_dc.sp.j2", lib_lines=corner.lib_lines(), dut=netlist_text(design),
                  vdd_v=vdd_v, temp_c=temp_c, temps=temps, pd_v=pd_v, out="dc.txt", vsnk_v=0.6,
                  vsrc_drop_v=0.6, nodeset=nodeset_guess(design))
    return SimJob(name, deck, ["dc.txt"], {"corner": corner, "vdd_v": vdd_v})


def summarise(table: dict) -> dict:
    """Vref mean/min/max, box TC (ppm/C), max loop error, master current range, Iq range."""
    vref = table["v(vref)"]
    span_t = (table["temp-sweep"][-1] - table["temp-sweep"][0]) if "temp-sweep" in table else 1.0
    err = np.abs(table["v(xdut.va)"] - table["v(xdut.vb)"])
    slope = float(np.polyfit(table["temp-sweep"], vref, 1)[0]) if "temp-sweep" in table else 0.0
    return dict(vref_mean_v=float(vref.mean()), vref_min_v=float(vref.min()), vref_max_v=float(vref.max()),
                tc_box_ppm=float((vref.max() - vref.min()) / vref.mean() / span_t * 1e6),
                slope_v_per_k=slope, loop_err_max_v=float(err.max()),
                imaster_min_a=float(table["imaster"].min()), imaster_max_a=float(table["imaster"].max()),
                iq_max_a=float(table["iq"].max()),
                isnk_a=float(np.mean(table["i(vsnk1)"])), isrc_a=float(np.mean(table["i(vsrc1)"])))


def r3_choices(r3_units: float) -> list[tuple[int, int]]:
    """The (r3_seg, r3_par) pairs nearest r3_units (one from each parallel count)."""
    out = {(max(1, round(r3_units * p)), p) for p in range(1, R3_PAR_MAX + 1)}
    return sorted(out, key=lambda sp: abs(sp[0] / sp[1] - r3_units))[:3]


def score(summary: dict, vref_target_v: float) -> float:
    """Box TC (ppm/C) + Vref error weighted (1 % = 10 ppm/C), huge if out of regulation."""
    if summary["loop_err_max_v"] > LOOP_ERR_MAX_V:
        return 1e6
    return summary["tc_box_ppm"] + 1000 * abs(summary["vref_mean_v"] / vref_target_v - 1)


def refine(design: Design, work_dir: Path, dev, verbose: bool = True) -> Design:
    """Trim R2/R3 (TC) and R4 (Vref) at typ, 1.2 V by Newton steps on the simulated slope.

    d(slope)/d(R2/R3) = R4/R2 * d(dVBE)/dT  (brief's Vref equation differentiated in T);
    R4_new = R4 * Vref_target / Vref_mean.
    """
    spec = design.report["spec"]
    vdd = 0.5 * (spec["vdd_min_v"] + spec["vdd_max_v"])
    target = spec["vref_v"]
    d_dvbe_dt = dvbe_v(dev.npn, N_RATIO, 28) - dvbe_v(dev.npn, N_RATIO, 27)
    best, best_score, best_sum, history = design, math.inf, None, []
    candidates = [design]
    for rnd in range(REFINE_ROUNDS):
        jobs = [dc_job(c, f"refine_r{rnd}_{i}", Corner(), vdd) for i, c in enumerate(candidates)]
        results = run_jobs(jobs, work_dir, progress=False)
        for cand, res in zip(candidates, results):
            s = summarise(res.table())
            sc = score(s, target)
            history.append(dict(round=rnd, r3_seg=cand.params["r3_seg"], r3_par=cand.params["r3_par"],
                                r4_seg=cand.params["r4_seg"], score=sc, **s))
            if sc < best_score:
                best, best_score, best_sum = cand, sc, s
        if verbose:
            print(f"refine round {rnd}: best score {best_score:.1f} (TC {best_sum['tc_box_ppm']:.1f} ppm/C, "
                  f"Vref {best_sum['vref_mean_v']:.4f} V, r3 {best.params['r3_seg']}/{best.params['r3_par']}, "
                  f"r4 {best.params['r4_seg']})" if best_sum else f"refine round {rnd}: no regulated point")
        if best_sum is None:
            raise ToolError("sizing: no candidate in regulation at typ (loop error above "
                            f"{LOOP_ERR_MAX_V*1e3:.0f} mV); see {work_dir}")
        p = best.params
        k = p["r12_seg"] * p["r3_par"] / p["r3_seg"]
        k_new = k - best_sum["slope_v_per_k"] / (p["r4_seg"] / p["r12_seg"] * d_dvbe_dt)
        # Vref scales with R4 and (for a fixed Vbg) with R4/R2 * k
        r4_new = p["r4_seg"] * target / best_sum["vref_mean_v"]
        vbg = best_sum["vref_mean_v"] * p["r12_seg"] / p["r4_seg"]
        r4_new *= vbg / (vbg + (k_new - k) * (vbg - design.report["core"]["vbe_v"]) / k)
        candidates = []
        for seg, par in r3_choices(p["r12_seg"] / k_new):
            for r4 in {math.floor(r4_new), math.ceil(r4_new)}:
                cand = replace(best, params={**p, "r3_seg": seg, "r3_par": par, "r4_seg": int(r4)},
                               report=dict(best.report))
                if all(cand.params != h.params for h in [best]):
                    candidates.append(cand)
        if not candidates:
            break
    best = trim_rset(best, best_sum, work_dir, vdd, verbose)
    best.report["refine_history"] = history
    return best


def trim_rset(design: Design, summary: dict, work_dir: Path, vdd_v: float, verbose: bool) -> Design:
    """Scale the Rset segment lengths by Imaster_sim/Imaster_target (Imaster = Vref/Rset), re-simulate."""
    target = design.report["spec"]["imaster_a"]
    i_mean = 0.5 * (summary["imaster_min_a"] + summary["imaster_max_a"])
    scale = i_mean / target
    p = dict(design.params)
    p["rsp_l"] = round(p["rsp_l"] * scale, 3)
    p["rsh_l"] = round(p["rsh_l"] * scale, 3)
    trimmed = replace(design, params=p, report=dict(design.report))
    res = run_jobs([dc_job(trimmed, "refine_rset", Corner(), vdd_v)], work_dir, progress=False)[0]
    s = summarise(res.table())
    if verbose:
        print(f"Rset trim x{scale:.4f}: Imaster {s['imaster_min_a']*1e6:.2f}..{s['imaster_max_a']*1e6:.2f} uA, "
              f"Vref {s['vref_mean_v']:.4f} V, TC {s['tc_box_ppm']:.1f} ppm/C")
    trimmed.report["simulated_typ"] = s
    return trimmed


def size_design(spec: dict, work_dir: Path, verbose: bool = True) -> Design:
    """Hand design from characterisation data, ngspice trim at typ, netlist and report in work_dir."""
    work_dir = Path(work_dir)
    dev = load_device_data()
    design = hand_design(spec, dev)
    design = refine(design, work_dir / "refine", dev, verbose)
    write_netlist(design, work_dir / "bias_top.sp")
    write_report(design, work_dir / "sizing_report.md")
    (work_dir / "design.json").write_text(json.dumps(design.params, indent=1))
    return design


def write_report(design: Design, path: Path) -> Path:
    """Markdown sizing report: chosen values and why, hand-predicted vs simulated Vref and TC."""
    r = design.report
    core, sim = r["core"], r.get("simulated_typ", {})
    p = design.params
    lines = [
        "# Bias generator sizing report", "",
        f"Spec: Vref {r['spec']['vref_v']:.3f} V, Imaster {r['spec']['imaster_a']*1e6:.1f} uA, "
        f"VDD {r['spec']['vdd_min_v']}..{r['spec']['vdd_max_v']} V", "",
        "| quantity | value | why |", "|---|---|---|",
        f"| core branch current | {r['i_branch_a']*1e6:.2f} uA | quiescent budget after master and copies |",
        f"| n, Q1 units | {p['n_ratio']}, {p['q1_units']} (QN {p['n_ratio']*p['q1_units']}) | "
        f"3-sigma dVBE mismatch x R4/R3 within {r['spec']['mc_3sigma_frac']*100:.1f} % share |",
        f"| R2/R3 (hand) | {core['k_r2_r3']:.3f} | -dVBE/dT / d(dVBE)/dT |",
        f"| R2/R3 (trimmed) | {p['r12_seg']*p['r3_par']/p['r3_seg']:.3f} | ngspice slope Newton steps |",
        f"| R4/R2 | {p['r4_seg']/p['r12_seg']:.4f} | Vref / Vbg |",
        f"| unit resistor | {p['r_model']} {p['ru_w']} x {p['ru_l']} um ({r['resistors']['ru_ohm']/1e3:.2f} kohm) | |",
        f"| Rset | {r['rset']['rset_ohm']/1e3:.2f} kohm, rhigh share {r['rset']['x_rhigh']*100:.1f} % | zero first-order TC |",
        f"| OTA input area | {r['ota_input_area_um2']:.0f} um^2 each | offset share of the MC budget |",
        f"| mirror unit | {r['i_unit_a']*1e6:.1f} uA (master {p['master_units']}, copy {p['copy_units']}) | |",
        "", "| | hand | simulated (typ, mid VDD) |", "|---|---|---|",
        f"| Vref | {r['predicted_vref_v']:.4f} V | {sim.get('vref_mean_v', float('nan')):.4f} V |",
        f"| box TC | 0 (first order) | {sim.get('tc_box_ppm', float('nan')):.1f} ppm/C |",
        f"| sigma Vref (mismatch) | {r['predicted_sigma_vref_v']*1e3:.2f} mV | - |",
        f"| Imaster | {r['spec']['imaster_a']*1e6:.1f} uA | {sim.get('imaster_min_a', 0)*1e6:.2f}..{sim.get('imaster_max_a', 0)*1e6:.2f} uA |",
        f"| resistor corner spread (Imaster cannot beat it) | +-{r['rset']['corner_spread']*100:.1f} % | |",
        "", "## Parameters", "", "```", json.dumps(p, indent=1), "```",
    ]
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return path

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
from ..sim.netlist import collapse_parallel, nodeset_at, trim_levels, trim_ports
from ..sim.runner import FailedRun, SimJob, render, run_jobs
from .trim import report_lines as trim_report_lines
from .design import (GRID_UM, RES_FIXED, RES_MIN_UM, Design, dvbe_v, hand_design, snap_um,
                     unit_length_m)

T_STEP_C = 5.0              # temperature step of the sizing's DC sweeps (C)
REFINE_ROUNDS = 4
LOOP_ERR_MAX_V = 5e-3       # |Va - Vb| above this = not in regulation (latched cores: 60..190 mV)
CG_ERR_MAX_V = 5e-3         # |Vset - Vref| above this = current generator not in regulation


def netlist_text(design: Design, loop_probe: bool = False, trim: bool = True) -> str:
    """The plain subcircuit text (no .lib lines): the one sized netlist that the benches simulate and
    the layout, LVS and extraction draw from. With the trim DACs once the sizing has them
    (``report['trim']``); ``trim=False``: without them, as the refine rounds simulate the block
    before the DACs are sized."""
    t = (design.report.get("trim") or {}).get("template") if trim else None
    return render("circuits/bias_top.sp.j2", d=design.as_template(), loop_probe=loop_probe, t=t)


def write_netlist(design: Design, path: Path, loop_probe: bool = False) -> Path:
    """Write the rendered subcircuits to ``path`` (parent folders created)."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(netlist_text(design, loop_probe))
    return path


NODESET_NODES = ("xdut.va", "xdut.vb", "vref", "xdut.vg", "xdut.vg2", "xdut.vset", "xdut.vcpc",
                 "xdut.vcn", "xdut.vgn", "xdut.vbn", "xdut.vbp", "xdut.vbc")
# PMOS gate and cascode-gate nodes: a fixed VSG below VDD, so their guesses move with the supply
VDD_REFERENCED_NODES = ("xdut.vg", "xdut.vg2", "xdut.vcpc", "xdut.vbp")


def nodeset_guess(design: Design) -> dict:
    """DC initial guesses: the simulated typical operating point at 27 C, mid supply, once the
    trim has run (``report['op_27c']``), else the hand analysis (Va, Vb, Vref). Every bench still
    checks each point for regulation."""
    if design.report.get("op_27c"):
        out = {k: round(v, 3) for k, v in design.report["op_27c"].items()}
        out["_vdd_v"] = design.report["op_27c_vdd_v"]
        out["_vdd_nodes"] = [n for n in VDD_REFERENCED_NODES if n in out]
        return out
    core = design.report.get("core", {})
    vbe = core.get("vbe_v", 0.65)
    return {"xdut.va": round(vbe, 3), "xdut.vb": round(vbe, 3),
            "vref": design.report.get("spec", {}).get("vref_v", 0.6)}


def op_at_27c(table: dict) -> dict:
    """Node voltages (V) at 27 C from a quick_dc temperature sweep table."""
    t = table["temp-sweep"]
    return {n: float(np.interp(27.0, t, table[f"v({n})"])) for n in NODESET_NODES if f"v({n})" in table}


def sweep_temps(spec: dict) -> tuple[float, float, float]:
    """(start, stop, step) C of a DC sweep over the spec's temperature range: the step nearest
    T_STEP_C that lands on both ends."""
    lo, hi = float(spec["temp_min_c"]), float(spec["temp_max_c"])
    steps = max(1, math.ceil((hi - lo) / T_STEP_C - 1e-9))
    return lo, hi, round((hi - lo) / steps, 6)


def dc_job(design: Design, name: str, corner: Corner, vdd_v: float, temps=None, pd_v: float = 0.0,
           temp_c: float = 27.0, codes: dict | None = None) -> SimJob:
    """A quick_dc bench job: a temperature sweep over the spec's range (``temps`` = (start, stop,
    step), default sweep_temps of the design's spec), or an op at temp_c when temps is False;
    trim DACs (if the design has them) at ``codes``, else at their default codes."""
    if temps is None:
        temps = sweep_temps(design.report["spec"])
    text = netlist_text(design)
    trim = trim_levels(trim_ports(text), codes)
    # identical parallel npn units as one m=count instance: exact without mismatch, ~10x faster
    deck = render("benches/quick_dc.sp.j2", lib_lines=corner.lib_lines(), dut=collapse_parallel(text),
                  vdd_v=vdd_v, temp_c=temp_c, temps=temps or None, pd_v=pd_v, out="dc.txt", vsnk_v=0.6,
                  vsrc_drop_v=0.6, nodeset=nodeset_at(nodeset_guess(design), vdd_v), trim=trim)
    return SimJob(name, deck, ["dc.txt"], {"corner": corner, "vdd_v": vdd_v})


def summarise(table: dict) -> dict:
    """Vref mean/min/max, box TC (ppm/C), max loop errors (bandgap Va-Vb, current generator
    Vset-Vref), master current range, Iq range."""
    vref = table["v(vref)"]
    span_t = (table["temp-sweep"][-1] - table["temp-sweep"][0]) if "temp-sweep" in table else 1.0
    err = np.abs(table["v(xdut.va)"] - table["v(xdut.vb)"])
    cg_ref = table.get("v(xdut.vitap)", vref)   # the current generator's reference: a tap with the trim
    cg_err = np.abs(table["v(xdut.vset)"] - cg_ref)
    slope = float(np.polyfit(table["temp-sweep"], vref, 1)[0]) if "temp-sweep" in table else 0.0
    return dict(vref_mean_v=float(vref.mean()), vref_min_v=float(vref.min()), vref_max_v=float(vref.max()),
                tc_box_ppm=float((vref.max() - vref.min()) / vref.mean() / span_t * 1e6),
                slope_v_per_k=slope, loop_err_max_v=float(err.max()), cg_err_max_v=float(cg_err.max()),
                imaster_min_a=float(table["imaster"].min()), imaster_max_a=float(table["imaster"].max()),
                iq_max_a=float(table["iq"].max()),
                isnk_a=float(np.mean(table["i(vsnk1)"])), isrc_a=float(np.mean(table["i(vsrc1)"])))


def regulated(summary: dict) -> bool:
    """Both loops hold their inputs equal within LOOP_ERR_MAX_V at every swept point."""
    return summary["loop_err_max_v"] <= LOOP_ERR_MAX_V and summary["cg_err_max_v"] <= CG_ERR_MAX_V


def score(summary: dict, vref_target_v: float) -> float:
    """Box TC (ppm/C) + Vref error weighted (1 % = 10 ppm/C), huge if out of regulation."""
    if not regulated(summary):
        return 1e6
    return summary["tc_box_ppm"] + 1000 * abs(summary["vref_mean_v"] / vref_target_v - 1)


def length_for_ohm(res, r_ohm: float, w_um: float) -> float:
    """Segment length (um, on the grid, >= RES_MIN_UM) of r_ohm at width w_um."""
    return snap_um(unit_length_m(res, r_ohm, w_um * 1e-6) * 1e6, RES_MIN_UM)


def segment_ohm(res, w_um: float, l_um: float) -> float:
    return res.r_ohm(w_um * 1e-6, l_um * 1e-6)


def next_candidates(best: Design, summary: dict, dev, target_v: float) -> list[Design]:
    """Newton step on R2/R3 (slope) and R4 (Vref mean), realised as R3/R4 segment lengths.

    d(slope)/d(R2/R3) = R4/R2 * d(dVBE)/dT  (brief's Vref equation differentiated in T);
    Vref = R4/R2 * Vbg and Vbg = VBE1 + k dVBE, so R4_new = R4 * target/Vref * Vbg/Vbg_new.
    Candidates: the rounded lengths and one grid step either side of R3's.
    """
    r2, r3, r4 = core_ohms(best, dev)
    k = r2 / r3
    d_dvbe_dt = dvbe_v(dev.npn, best.params["n_ratio"], 28) - dvbe_v(dev.npn, best.params["n_ratio"], 27)
    return k_candidates(best, summary, dev, target_v, k - summary["slope_v_per_k"] / (r4 / r2 * d_dvbe_dt))


def core_ohms(design: Design, dev) -> tuple[float, float, float]:
    """(R2, R3, R4) in ohm at typ, 27 C, from the segment counts and lengths."""
    res, p = dev.res[design.params["r_model"]], design.params
    w = p["ru_w"]
    return (p["r12_seg"] * segment_ohm(res, w, p["ru_l"]), p["r3_seg"] * segment_ohm(res, w, p["r3_l"]),
            p["r4_seg"] * segment_ohm(res, w, p["r4_l"]))


def k_candidates(best: Design, summary: dict, dev, target_v: float, k_new: float,
                 hold_r4: bool = False) -> list[Design]:
    """R2/R3 = k_new realised as R3's segment length (and one grid step either side), with R4
    re-trimmed for the Vref target: Vref = R4/R2 * Vbg and Vbg = VBE1 + k dVBE, so
    R4_new = R4 * target/Vref * Vbg/Vbg_new with Vbg_new = Vbg + (k_new - k) dVBE."""
    res, p = dev.res[best.params["r_model"]], best.params
    w = p["ru_w"]
    r2, r3, r4 = core_ohms(best, dev)
    k = r2 / r3
    vbg = summary["vref_mean_v"] * r2 / r4
    vbe = best.report["core"]["vbe_v"]
    vbg_new = vbg + (k_new - k) * (vbg - vbe) / k
    r4_new = r4 * target_v / summary["vref_mean_v"] * vbg / vbg_new
    l3 = length_for_ohm(res, r2 / k_new / p["r3_seg"], w)
    l4 = p["r4_l"] if hold_r4 else length_for_ohm(res, r4_new / p["r4_seg"], w)
    out = []
    for dl3 in (0.0, -GRID_UM, GRID_UM):
        params = {**p, "r3_l": round(l3 + dl3, 4), "r4_l": l4}
        if params != p:
            out.append(replace(best, params=params, report=dict(best.report)))
    return out


def refine(design: Design, work_dir: Path, dev, verbose: bool = True) -> Design:
    """Trim R2/R3 (TC) and R4 (Vref) at typ, mid supply, by Newton steps on the simulated slope,
    then Rset (master current), all in 10 nm length steps."""
    spec = design.report["spec"]
    vdd = 0.5 * (spec["vdd_min_v"] + spec["vdd_max_v"])
    target = spec["vref_v"]
    best, best_score, best_sum, history = design, math.inf, None, []
    candidates = [design]
    for rnd in range(REFINE_ROUNDS):
        jobs = [dc_job(c, f"refine_r{rnd}_{i}", Corner(), vdd) for i, c in enumerate(candidates)]
        results = run_jobs(jobs, work_dir, progress=False)
        for cand, res in zip(candidates, results):
            s = summarise(res.table())
            sc = score(s, target)
            history.append(dict(round=rnd, r3_l=cand.params["r3_l"], r4_l=cand.params["r4_l"], score=sc, **s))
            if sc < best_score:
                best, best_score, best_sum = cand, sc, s
        if best_sum is None:
            raise ToolError("sizing: no candidate in regulation at typ (loop error above "
                            f"{LOOP_ERR_MAX_V*1e3:.0f} mV); see {work_dir}")
        if verbose:
            print(f"refine round {rnd}: best score {best_score:.1f} (TC {best_sum['tc_box_ppm']:.1f} ppm/C, "
                  f"Vref {best_sum['vref_mean_v']:.4f} V, r3_l {best.params['r3_l']}, r4_l {best.params['r4_l']})")
        candidates = [c for c in next_candidates(best, best_sum, dev, target)
                      if all(c.params != h.params for h in [best])]
        if not candidates:
            break
    best, best_sum = balance_corner_tc(best, best_sum, work_dir, vdd, dev, verbose)
    best = trim_rset(best, best_sum, work_dir, vdd, dev, verbose)
    best.report["refine_history"] = history
    best.report["corner_tc"] = corner_summary(corner_sweeps(best, work_dir, "final"))
    trimmed = size_trim(best, work_dir, dev, verbose)
    # the signed-off block is the one with the DACs (default codes): its own corner sweeps are the
    # sizing's predictions (box TC per corner; the drawn block's stay beside them)
    trimmed.report["corner_tc_drawn"] = best.report["corner_tc"]
    # the DACs' switch leakage tilts Vref a little at the hot end (sizing/trim.py SW_W_MIN_UM): when
    # that leaves a corner above the row, R2/R3 is balanced again with R4 (the ladder) held
    vdd = 0.5 * (trimmed.report["spec"]["vdd_min_v"] + trimmed.report["spec"]["vdd_max_v"])
    trimmed, typ = balance_corner_tc(trimmed, trimmed.report["trim"]["simulated_typ"], work_dir, vdd, dev,
                                     verbose, hold_r4=True, key="corner_balance_trim")
    trimmed.report["trim"]["simulated_typ"] = typ
    trimmed.report["corner_tc"] = corner_summary(corner_sweeps(trimmed, work_dir, "trimmed"))
    return trimmed


def size_trim(design: Design, work_dir: Path, dev, verbose: bool = True) -> Design:
    """The trim DACs (sizing/trim.py): the rule from the spec windows, the corner sweeps' drift and
    process spread and the device budget's mismatch; the ladder that realises it with R below the
    default Vref tap = the sized R4; switches; Rset for the spec's Imaster at the default code
    (Imaster = Vref * R(TRIMI tap)/R4 / Rset). Checked on the block with the DACs at typ, mid supply:
    it must regulate and give the drawn block's Vref and the spec's Imaster at the default codes."""
    from . import trim
    r, p = design.report, design.params
    spec = r["spec"]
    proc_i, drift_i = trim.sweep_figures(r["corner_tc"], "imaster")
    proc_v, drift_v = trim.sweep_figures(r["corner_tc"], "vref")
    rule_i = trim.dac_rule("TRIMI", "imaster", spec["imaster_tol"], drift_i, proc_i,
                           trim.imaster_mismatch_3sigma(r, p, dev))
    rule_v = trim.dac_rule("TRIMV", "vref", spec["vref_tol"], drift_v, proc_v,
                           3 * r["predicted_sigma_vref_v"] / spec["vref_v"], spec["mc_3sigma_frac"])
    res, ppd = dev.res[p["r_model"]], dev.res["rppd"]
    r4 = p["r4_seg"] * segment_ohm(res, p["ru_w"], p["r4_l"])
    ladder = trim.build_ladder(res, r4, p["r4_l"], p["ru_w"], rule_i, rule_v)
    fig = trim.ladder_figures(ladder, res, rule_i.default_code, rule_v.default_code)
    vref = r["simulated_typ"]["vref_mean_v"]
    i_r, v_r, _ = ladder.below_ohm(res)
    v_per_ohm = vref / fig["r_vref_ohm"]
    sw_i = trim.size_switch(dev, spec, [x * v_per_ohm for x in i_r], fig["r_iref_ohm"], rule_i.bits)
    sw_v = trim.size_switch(dev, spec, [x * v_per_ohm for x in v_r], fig["r_vref_ohm"], rule_v.bits)
    sim = r["simulated_typ"]
    i_sim = 0.5 * (sim["imaster_min_a"] + sim["imaster_max_a"])
    scale = fig["r_iref_ohm"] / fig["r_vref_ohm"] * i_sim / spec["imaster_a"]
    rsp_l = length_for_ohm(ppd, segment_ohm(ppd, p["rsp_w"], p["rsp_l"]) * scale, p["rsp_w"])
    template = trim.trim_template(ladder, p["r_model"], rule_i, rule_v, sw_i, sw_v, rsp_l)
    report = dict(r, trim=dict(template=template, rules=[vars(rule_i), vars(rule_v)], figures=fig,
                               ladder=vars(ladder), switches={"TRIMI": sw_i, "TRIMV": sw_v},
                               rset_scale=scale, r4_ohm=r4))
    trimmed = replace(design, report=report)
    vdd = 0.5 * (spec["vdd_min_v"] + spec["vdd_max_v"])
    out = run_jobs([dc_job(trimmed, "trim_check", Corner(), vdd)], work_dir, progress=False)[0]
    s = summarise(out.table())
    if not regulated(s):
        raise ToolError(f"trim sizing: the block with the trim DACs does not regulate at typ, {vdd:g} V "
                        f"(bandgap error {s['loop_err_max_v'] * 1e3:.1f} mV, current generator "
                        f"{s['cg_err_max_v'] * 1e3:.1f} mV); see {work_dir}")
    trimmed.report["trim"]["simulated_typ"] = s
    if verbose:
        for rule in (rule_i, rule_v):
            print(f"trim rule {rule.name} ({rule.quantity}): " + "; ".join(rule.why))
        print(f"trim DACs: TRIMI {rule_i.bits} bits, LSB {fig['i_lsb_frac'] * 100:.2f} %; TRIMV {rule_v.bits} "
              f"bits, LSB {fig['v_lsb_frac'] * 100:.2f} %; default codes: Vref {s['vref_mean_v']:.4f} V "
              f"(drawn {vref:.4f} V), Imaster {s['imaster_min_a'] * 1e6:.2f}..{s['imaster_max_a'] * 1e6:.2f} uA")
    return trimmed


def corner_sweeps(design: Design, work_dir: Path, tag: str) -> list[tuple[Corner, float, dict | None]]:
    """(corner, VDD, quick DC table or None when the run failed) over the spec's temperature range
    at each of the spec's short-form DC corners (tc_corners), at the lowest and highest supply."""
    spec = design.report["spec"]
    conds = [(Corner.parse(c), v) for c in spec["tc_corners"] for v in (spec["vdd_min_v"], spec["vdd_max_v"])]
    jobs = [dc_job(design, f"corner_{tag}_{i}", c, v) for i, (c, v) in enumerate(conds)]
    results = run_jobs(jobs, work_dir, progress=False, keep_going=True)
    return [(c, v, None if isinstance(r, FailedRun) else r.table()) for (c, v), r in zip(conds, results)]


def corner_summary(sweeps: list) -> list[dict]:
    """Box TC, Vref range and regulation per corner sweep; a sweep out of regulation (or failed)
    has no box TC (NaN)."""
    out = []
    for corner, vdd, tab in sweeps:
        s = summarise(tab) if tab is not None else None
        ok = s is not None and regulated(s)
        out.append(dict(corner=corner.name, vdd_v=vdd, box_tc_ppm=s["tc_box_ppm"] if ok else math.nan,
                        vref_min_v=s["vref_min_v"] if ok else math.nan,
                        vref_max_v=s["vref_max_v"] if ok else math.nan, regulated=ok,
                    **(at_27c(tab) if ok else {})))
    return out


def at_27c(tab: dict) -> dict:
    """Vref and Imaster of a quick DC sweep at 27 C and over the sweep (the trim rule's inputs)."""
    t = tab["temp-sweep"]
    return dict(vref_27=float(np.interp(27.0, t, tab["v(vref)"])), vref_min=float(tab["v(vref)"].min()),
                vref_max=float(tab["v(vref)"].max()), imaster_27=float(np.interp(27.0, t, tab["imaster"])),
                imaster_min=float(tab["imaster"].min()), imaster_max=float(tab["imaster"].max()))


def corner_tc_or_inf(c: dict) -> float:
    """A corner sweep's box TC (ppm/C) as the worst-corner check reads it: inf when the sweep is out
    of regulation or gave no figure (NaN), so that it is the worst whatever order the corners are in."""
    x = c["box_tc_ppm"]
    return x if c["regulated"] and not math.isnan(x) else math.inf


def worst_corner_tc(summary: list[dict]) -> float:
    """The largest box TC (ppm/C) over the corner sweeps; inf when one is out of regulation or has
    no figure."""
    return max(corner_tc_or_inf(c) for c in summary)


BALANCE_ROUNDS = 2
BALANCE_GAIN_PPM = 0.1     # a further balance round runs only when it predicts this much less worst-corner TC


def balance_corner_tc(design: Design, summary: dict, work_dir: Path, vdd_v: float, dev,
                      verbose: bool, hold_r4: bool = False, key: str = "corner_balance") -> tuple[Design, dict]:
    """When the typ trim leaves a corner's box TC above the row, set R2/R3 for the least worst-corner
    box TC instead (and R4 again for Vref): a change dk of R2/R3 adds (R4/R2) dk dVBE(T) to Vref at
    every corner alike, so the corners' opposite tilts are balanced about typ. The dk that minimises
    the predicted worst corner (ternary search, the worst of convex functions is convex) is realised
    in 10 nm steps of R3 and simulated at every corner; BALANCE_ROUNDS rounds. A design whose corners
    already meet the row is returned unchanged. Returns (design, its typ summary). hold_r4: R4 (the
    trim ladder, built on it) stays; Vref moves by (R4/R2) dk dVBE only (~0.1 % for a few ppm/C).
    key: the report entry of the balance's before/after figures."""
    spec = design.report["spec"]
    sweeps = corner_sweeps(design, work_dir, "b0")
    worst = worst_corner_tc(corner_summary(sweeps))
    if worst <= spec["tc_max_ppm"]:
        return design, summary
    best, best_sum, best_worst = design, summary, worst
    for rnd in range(BALANCE_ROUNDS):
        r2, r3, r4 = core_ohms(best, dev)
        k, gain = r2 / r3, r4 / r2
        tabs = [t for _, _, t in sweeps if t is not None]

        def predicted(dk: float) -> float:
            return max(float(np.ptp(t["v(vref)"] + gain * dk * np.array([dvbe_v(dev.npn, best.params["n_ratio"], x)
                                                                        for x in t["temp-sweep"]])))
                       / float(np.mean(t["v(vref)"])) / float(np.ptp(t["temp-sweep"])) * 1e6 for t in tabs)
        lo, hi = -0.1 * k, 0.1 * k
        for _ in range(50):
            a, b = lo + (hi - lo) / 3, hi - (hi - lo) / 3
            lo, hi = (lo, b) if predicted(a) < predicted(b) else (a, hi)
        dk = 0.5 * (lo + hi)
        if rnd and predicted(dk) > best_worst - BALANCE_GAIN_PPM:   # nothing left to gain: no more sims
            break
        cands = k_candidates(best, best_sum, dev, spec["vref_v"], k + dk, hold_r4)
        improved = False
        for i, cand in enumerate(cands):
            c_sweeps = corner_sweeps(cand, work_dir, f"b{rnd + 1}_{i}")
            typ = summarise(run_jobs([dc_job(cand, f"balance_typ_{rnd}_{i}", Corner(), vdd_v)], work_dir,
                                     progress=False)[0].table())
            c_worst = worst_corner_tc(corner_summary(c_sweeps))
            if regulated(typ) and c_worst + 1000 * abs(typ["vref_mean_v"] / spec["vref_v"] - 1) < best_worst:
                best, best_sum, best_worst, sweeps, improved = cand, typ, c_worst, c_sweeps, True
        if verbose:
            print(f"corner balance round {rnd}: worst corner box TC {best_worst:.1f} ppm/C (typ "
                  f"{best_sum['tc_box_ppm']:.1f} ppm/C, r3_l {best.params['r3_l']}, r4_l {best.params['r4_l']})")
        if not improved:
            break
    best.report[key] = dict(worst_before_ppm=worst, worst_after_ppm=best_worst)
    return best, best_sum


def imaster_target_a(design: Design) -> float:
    """Typical master current that centres the resistor-corner window on the spec value.

    Imaster = Vref/Rset and Rset moves by the characterised fractions f_bcs, f_wcs of the series
    combination, so I_typ = 2 I_spec / (1/(1+f_bcs) + 1/(1+f_wcs)) puts both corners equally far
    from I_spec (the +-12 % window is only ~1 % wider than the +-10.8 % Rset spread)."""
    spec_i = design.report["spec"]["imaster_a"]
    frac = design.report["rset"]["corner_frac"]
    return 2 * spec_i / sum(1 / (1 + f) for f in frac.values())


def trim_rset(design: Design, summary: dict, work_dir: Path, vdd_v: float, dev, verbose: bool) -> Design:
    """Scale the Rset segment lengths by Imaster_sim/Imaster_target (Imaster = Vref/Rset), re-simulate.

    Refuses (ToolError) when the simulated point is not regulating: a master current read from an
    unregulated loop says nothing about Rset.
    """
    if not regulated(summary):
        raise ToolError(f"Rset trim refused: loops not in regulation at typ, {vdd_v:g} V (bandgap error "
                        f"{summary['loop_err_max_v']*1e3:.1f} mV, current generator error "
                        f"{summary['cg_err_max_v']*1e3:.1f} mV)")
    target = imaster_target_a(design)
    i_mean = 0.5 * (summary["imaster_min_a"] + summary["imaster_max_a"])
    scale = i_mean / target
    p = dict(design.params)
    ppd, hi = dev.res["rppd"], dev.res["rhigh"]
    # each part scaled in ohms, realised in length grid steps
    p["rsp_l"] = length_for_ohm(ppd, segment_ohm(ppd, p["rsp_w"], p["rsp_l"]) * scale, p["rsp_w"])
    if p["rsh_seg"] > 0:
        p["rsh_l"] = length_for_ohm(hi, segment_ohm(hi, p["rsh_w"], p["rsh_l"]) * scale, p["rsh_w"])
    trimmed = replace(design, params=p, report=dict(design.report))
    res = run_jobs([dc_job(trimmed, "refine_rset", Corner(), vdd_v)], work_dir, progress=False)[0]
    s = summarise(res.table())
    if not regulated(s):
        raise ToolError("Rset trim: the trimmed design left regulation at typ")
    if verbose:
        print(f"Rset trim x{scale:.4f} (target {target*1e6:.2f} uA): Imaster {s['imaster_min_a']*1e6:.2f}.."
              f"{s['imaster_max_a']*1e6:.2f} uA, Vref {s['vref_mean_v']:.4f} V, TC {s['tc_box_ppm']:.1f} ppm/C")
    trimmed.report["simulated_typ"] = s
    trimmed.report["op_27c"] = op_at_27c(res.table())
    trimmed.report["op_27c_vdd_v"] = vdd_v
    trimmed.report["imaster_target_a"] = target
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
    write_predictions(design, work_dir / PREDICTIONS_FILE)
    check_trimmed_tc(design, work_dir)
    return design


PREDICTIONS_FILE = "predictions.json"


def write_predictions(design: Design, path: Path) -> Path:
    """The sizing's own predictions of figures the benches measure, for the twin check
    (flow.prediction_twins): box TC per corner sweep and the quiescent current at the worst
    resistor corner (hand), with the core resistor type and the P2..P4 VSD."""
    r = design.report
    out = {"corner_tc": r.get("corner_tc", []), "iq_worst_a": float(r["iq_budget"].get("iq_worst_a", math.nan)),
           "core_resistor": r["core_resistor"], "p_vsd_v": float(r["headroom"]["p_vsd_v"]),
           "box_tc_hand_ppm": {k: float(v) for k, v in r["box_tc_hand"]["by_corner_ppm"].items()},
           "temp_range_c": [r["spec"]["temp_min_c"], r["spec"]["temp_max_c"]],
           "trim": {t["name"]: {**{k: t[k] for k in ("bits", "lsb_frac", "range_frac", "step_max_frac", "tol_frac")},
                                "lsb_ladder_frac": r["trim"]["figures"][("i" if t["name"] == "TRIMI" else "v") + "_lsb_frac"]}
                    for t in (r.get("trim") or {}).get("rules", [])}}
    path.write_text(json.dumps(out, indent=1))
    return path


def check_trimmed_tc(design: Design, work_dir: Path) -> None:
    """Refuse the spec, naming the row, when no R2/R3 the sizing can set (the typ trim, then the
    balance over the corners) brings the box TC of every corner sweep within the row: R2/R3 is the
    only lever of an untrimmed first-order Banba on it. The netlist and report stay written for
    inspection."""
    spec, corners = design.report["spec"], design.report["corner_tc"]
    worst = max(corners, key=corner_tc_or_inf)
    value = worst_corner_tc(corners)
    if value > spec["tc_max_ppm"]:
        figure = f"{value:.1f} ppm/C" if math.isfinite(value) else "no regulation"
        raise ToolError(f"spec row 'box_tc' (<= {spec['tc_max_ppm']:g} ppm/C) cannot be met over "
                        f"{spec['temp_min_c']:g}..{spec['temp_max_c']:g} C: with R2/R3 balanced over the corners "
                        f"the sized block reads {figure} at {worst['corner']}, {worst['vdd_v']:g} V (typ "
                        f"{design.report['simulated_typ']['tc_box_ppm']:.1f} ppm/C); design and report left in {work_dir}")


def allocation_lines(alloc: dict) -> list[str]:
    """Markdown table of the mismatch allocation (sizing/allocation.py): area, share and sigma per group."""
    sigma = alloc["sigma_v"]
    lines = ["## Mismatch allocation (least block area for the Vref sigma target)", "",
             f"Target sigma {alloc['sigma_target_v']*1e3:.2f} mV; allocated {sigma*1e3:.2f} mV with "
             f"{alloc['block_um2']:.0f} um^2 of block for these cells (limited by {alloc['limited_by']}).", "",
             "| group | device area | share of Vref variance | sigma(Vref) |", "|---|---|---|---|"]
    for name, area in alloc["areas"].items():
        share = float(alloc["shares"][name])
        lines.append(f"| {name} | {area:.0f} um^2 | {share*100:.1f} % | {sigma*share**0.5*1e3:.2f} mV |")
    return lines


def corner_tc_lines(report: dict) -> list[str]:
    """Markdown: the box TC predicted over the corners, by hand (design.box_tc_prediction, HBT x RES
    corners with the typ trim) and simulated on the sized block (predict_corner_tc)."""
    sp, hand = report["spec"], report["box_tc_hand"]
    lines = [f"## Box TC over {sp['temp_min_c']:g}..{sp['temp_max_c']:g} C, predicted over the corners "
             f"(limit {sp['tc_max_ppm']:g} ppm/C)", "",
             f"Hand (first-order model, PTAT diode current, typ trim k = {hand['k_trimmed']:.3f}; no MOS "
             f"corners): typ {hand['floor_ppm']:.1f} ppm/C, worst {hand['worst_ppm']:.1f} ppm/C at "
             f"HBT/RES {hand['worst_at']}; " + ", ".join(f"{c} {v:.1f}" for c, v in hand["by_corner_ppm"].items()),
             "", "Simulated on the sized block (quick DC sweeps; the verify benches judge the row)" + (
                 f", after R2/R3 was balanced over the corners: the typ trim left {report['corner_balance']['worst_before_ppm']:.1f} "
                 f"ppm/C at the worst corner, the balance {report['corner_balance']['worst_after_ppm']:.1f} ppm/C"
                 if "corner_balance" in report else "") + (
                 f"; with the trim DACs (their switches leak into the ladder at the hot end) R2/R3 was balanced "
                 f"again, R4 held: {report['corner_balance_trim']['worst_before_ppm']:.1f} -> "
                 f"{report['corner_balance_trim']['worst_after_ppm']:.1f} ppm/C at the worst corner"
                 if "corner_balance_trim" in report else "") + ". The block with the trim DACs at their default "
                 "codes:", "",
             "| corner | VDD | box TC | Vref range |", "|---|---|---|---|"]
    for c in report.get("corner_tc", []):
        tc = f"{c['box_tc_ppm']:.1f} ppm/C" if c["regulated"] else "not regulating"
        lines.append(f"| {c['corner']} | {c['vdd_v']:g} V | {tc} | {c['vref_min_v']:.4f}..{c['vref_max_v']:.4f} V |")
    return lines


def write_report(design: Design, path: Path) -> Path:
    """Markdown sizing report: chosen values and why, hand-predicted vs simulated Vref and TC."""
    r = design.report
    core, sim = r["core"], r.get("simulated_typ", {})
    p = design.params
    sp = r["spec"]
    lines = [
        "# Bias generator sizing report", "",
        f"Spec: Vref {sp['vref_v']:.3f} V, Imaster {sp['imaster_a']*1e6:.1f} uA, "
        f"VDD {sp['vdd_min_v']:g}..{sp['vdd_max_v']:g} V (nominal {sp['vdd_nom_v']:g} V), "
        f"{sp['temp_min_c']:g}..{sp['temp_max_c']:g} C, core resistors '{sp['resistor']}'", "",
        f"Core resistors R1..R4: {r['core_resistor_why']}. Rset and Rb are {RES_FIXED} whatever the core uses "
        f"(Imaster = Vref/Rset must hold +-2 % over temperature: rppd drifts +155 ppm/C, rhigh -2300 ppm/C).", "",
        "| quantity | value | why |", "|---|---|---|",
        f"| core branch current | {r['i_branch_a']*1e6:.2f} uA | quiescent budget after master and copies "
        f"({r['iq_budget']['i_branch_typ_share_a']*1e6:.2f} uA), no more than keeps Iq at the worst resistor corner "
        f"under the limit ({r['iq_budget']['i_branch_worst_corner_a']*1e6:.2f} uA; predicted Iq there "
        f"{r['iq_budget']['iq_worst_a']*1e6:.1f} uA) |",
        f"| P2..P4 VSD | {r['headroom']['p_vsd_v']*1e3:.0f} mV | VDD_min - VBE({sp['temp_min_c']:g} C, wcs) "
        f"= {r['headroom']['headroom_v']*1e3:.0f} mV less the cascode's VDSsat and margin (P2 VDSsat "
        f"{r['headroom']['p2_vdsat_v']*1e3:.0f} mV) |",
        f"| bias unit (beta multiplier) | {r['i_bias_unit_a']*1e6:.2f} uA, Rb {r['rb_ohm']/1e3:.1f} kohm rppd, K {p['b_k']} | I = n VT ln K / Rb |",
        f"| n; Q1; Qn | {p['n_ratio']}; {p['q1_units']} x npn13G2 Nx=1; {p['qn_units']} x Nx={p['qn_nx']} "
        f"({r['npn_split']['footprint_um2']:.0f} um^2 of PCells) | least npn share of the Vref sigma "
        f"({r['npn_split']['sigma_vref_v']*1e3:.2f} mV) within the array's footprint; one mismatch draw per instance |",
        f"| R2/R3 (hand) | {core['k_r2_r3']:.3f} | -dVBE/dT / d(dVBE)/dT |",
        f"| R3, R4 segments | {p['r3_seg']} x {p['r3_l']} um, {p['r4_seg']} x {p['r4_l']} um | trimmed lengths (TC, Vref) |",
        f"| unit resistor R1/R2 | {p['r_model']} {p['ru_w']} x {p['ru_l']} um ({r['resistors']['ru_ohm']/1e3:.2f} kohm) x {p['r12_seg']}, OTA taps {p['r12_seg'] - p['tap_seg']}/{p['r12_seg']} | width from the mismatch allocation; taps: tap-ratio offset vs the OTA pair's VDS |",
        f"| Rset | {r['rset']['rset_ohm']/1e3:.2f} kohm rppd ({p['rsp_seg']} x {p['rsp_w']} x {p['rsp_l']} um) | Vref/Imaster |",
        f"| bandgap OTA input area | {r['ota_area_um2']:.0f} um^2 each ({p['ot_win']} x {p['ot_lin']} um) | mismatch allocation |",
        f"| offset gain OTA input -> Vref | {r['gain_ota_in_to_vref']:.2f} | (R4/R3 + R4/R2) over the tap fraction |",
        f"| mirror unit | {r['i_unit_a']*1e6:.1f} uA (master {p['master_units']}, copy {p['copy_units']}) | |",
        f"| Vref filter C1 | {r['c_ref_f']*1e12:.2f} pF | R4*C1 pole |",
        "", "| | hand | simulated (typ, mid VDD) |", "|---|---|---|",
        f"| Vref | {r['predicted_vref_v']:.4f} V | {sim.get('vref_mean_v', float('nan')):.4f} V |",
        f"| box TC | 0 (first order) | {sim.get('tc_box_ppm', float('nan')):.1f} ppm/C |",
        f"| sigma Vref (mismatch allocation, hand) | {r['predicted_sigma_vref_v']*1e3:.2f} mV "
        f"(target {r['allocation']['sigma_target_v']*1e3:.2f} mV; limited by {r['allocation']['limited_by']}) | "
        f"see the allocation and the simulated budget below |",
        f"| Imaster (typ target centring the corner window) | {r.get('imaster_target_a', 0)*1e6:.2f} uA | {sim.get('imaster_min_a', 0)*1e6:.2f}..{sim.get('imaster_max_a', 0)*1e6:.2f} uA |",
        f"| resistor corner spread (Imaster cannot beat it) | +-{r['rset']['corner_spread']*100:.1f} % | |",
        "", *allocation_lines(r["allocation"]),
        "", *corner_tc_lines(r),
        *(["", *trim_report_lines(r["trim"])] if r.get("trim") else []),
        "", "## Parameters", "", "```", json.dumps(p, indent=1), "```",
    ]
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return path

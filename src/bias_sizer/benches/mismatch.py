"""Mismatch budget of Vref and Imaster by device: which transistor, npn group or resistor chain the
3-sigma Vref spread comes from, so a designer knows where area buys matching.

Method (typ corner, 27 C, nominal supply): one DC operating point per perturbation, all in one
ngspice run through the runner.
- MOS: a 0 V source in series with every gate; dVref/dVT from a 1 mV step, times the device's
  sigma(VT) = Avt / sqrt(W L m) (Avt from the characterisation).
- npn: a 0 V source in series with the diode node of each group (Q1 units, n-units);
  dVref/dVBE times sigma(VBE) of the group = unit sigma / sqrt(units) (the kit draws the mismatch
  per instance, characterised).
- resistors: each chain of kit resistor segments (``XR1A_1 .. XR1A_16``: one group) gets a series
  analysis resistor ``RPB_<group>`` (1 Ohm, stepped up by 0.1 % of the chain's resistance);
  dVref/(dR/R) times sigma(dR/R) of the chain = coefficient / sqrt(2 W L) per segment (the
  characterised ratio coefficient is for a pair) over sqrt(segments). The R1/R2 chains are split at
  the OTA taps, so their tap-ratio error (an input offset of the OTA) is in here.
The contributions are independent; their root-sum-square is the predicted sigma. The Monte Carlo
bench measures the whole: it also holds the MOS current-factor and npn beta mismatch, so it reads
somewhat higher. The analysis elements exist only in this bench's copy of the netlist.
"""
from __future__ import annotations

import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from ..kit.binding import Corner
from ..sim.netlist import collapse_parallel, trim_instance
from ..sim.runner import FailedRun, SimJob, run_jobs
from ..sizing.allocation import Group, least_area_split

# the trim DACs' switches and code inverters (sizing/trim.py): no DC current flows through a switch
# (Kelvin taps) and the inverters drive gates only, so their offsets cannot move Vref or Imaster
TRIM_SWITCHES = re.compile(r"^X(T[IV]\d|INV_TRIM)", re.IGNORECASE)
MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
RES_MODELS = ("rppd", "rhigh", "rsil")
STEP_V = 1e-3
STEP_R = 1e-3              # relative resistor step of a chain
R_IDLE_OHM = 1.0           # the analysis resistor at rest (1 ohm: ~1e-5 of a chain; a micro-ohm
                           # element made every following op point re-converge slowly)
_SEG = re.compile(r"^(.*?)(_\d+)?$")
_PARAM = re.compile(r"\b([wlm]|[Nn]x)=([0-9.eE+-]+)(u?)")


@dataclass
class Term:
    """One contribution: name, sensitivity (Vref per unit of the perturbation), sigma of the
    perturbation (V or fraction), and the resulting sigma of Vref (V) and of Imaster (fraction)."""

    name: str
    kind: str
    sens_v: float
    sigma: float
    vref_sigma_v: float
    imaster_sigma: float
    layout_name: str = ""   # the device name in the layout info ('XOTA_BG_XML2', chain 'XR1A'); '' for npn
    units: int = 1          # npn units of the group
    nx: int = 1             # emitters per npn unit of the group


def _params(line: str) -> dict:
    out = {}
    for key, val, unit in _PARAM.findall(line):
        out[key.lower()] = float(val) * (1e-6 if unit else 1.0)
    return out


def _is_res(tok: list[str]) -> bool:
    return len(tok) > 4 and tok[0].upper().startswith("X") and tok[4] in RES_MODELS


def resistor_chains(lines: list[str]) -> dict[int, dict]:
    """Series chains of kit resistor segments, keyed by the line index of each chain's first segment.

    Segments are grouped by instance name without its ``_<k>`` suffix within one subcircuit; a group
    whose segments do not follow node to node (segment k's second node = segment k+1's first) is
    split into one chain per segment. Each chain: group name, model, segment (w, l) in m, line indices.
    """
    groups: dict[tuple, list[int]] = {}
    sub = None
    for i, line in enumerate(lines):
        tok = line.split()
        if tok and tok[0].lower() == ".subckt":
            sub = tok[1]
        if sub and tok and _is_res(tok):
            groups.setdefault((sub, _SEG.match(tok[0][1:]).group(1)), []).append(i)
    chains = {}
    for (_, name), idx in groups.items():
        toks = [lines[i].split() for i in idx]
        series = all(a[2] == b[1] for a, b in zip(toks, toks[1:]))
        parts = [(name, idx)] if series else [(lines[i].split()[0][1:], [i]) for i in idx]
        for label, members in parts:
            segs = [(_params(lines[i])["w"], _params(lines[i])["l"]) for i in members]
            chains[members[0]] = dict(name=label, model=lines[members[0]].split()[4], segs=segs, lines=members)
    return chains


def instrument(text: str) -> tuple[str, list[dict]]:
    """The netlist with a 0 V source in series with every MOS gate (``VOS_<inst>``) and every npn
    group's collector/base node (``VQ_<inst>``), a 1 Ohm analysis resistor (``RPB_<chain>``) at the
    start of every resistor chain, and the list of perturbations (one per source or resistor)."""
    lines = text.splitlines()
    chains = resistor_chains(lines)
    out, perts, sub = [], [], None
    for i, line in enumerate(lines):
        tok = line.split()
        if tok and tok[0].lower() == ".subckt":
            sub = tok[1]
        if sub and tok and tok[0].upper().startswith("X") and len(tok) > 5 and tok[5] in MOS_MODELS \
                and not TRIM_SWITCHES.match(tok[0]):
            src = f"VOS_{tok[0][1:]}"
            tok[2], gate = f"gos_{tok[0]}", tok[2]
            out += [f"{src} {tok[2]} {gate} 0", " ".join(tok)]
            perts.append(dict(sub=sub, src=src, kind="mos", model=tok[5], inst=tok[0], **_params(line)))
            continue
        if sub and tok and tok[0].upper().startswith("X") and len(tok) > 5 and tok[5] == "npn13G2":
            src = f"VQ_{tok[0][1:]}"
            node = f"qn_{tok[0]}"
            out += [f"{src} {tok[1]} {node} 0", f"{tok[0]} {node} {node} {' '.join(tok[3:])}"]
            prm = _params(line)
            perts.append(dict(sub=sub, src=src, kind="npn", inst=tok[0], m=prm.get("m", 1),
                              nx=int(prm.get("nx", 1))))
            continue
        if i in chains:
            ch = chains[i]
            src = f"RPB_{ch['name']}"
            tok[1], start = f"rpb_{ch['name'].lower()}", tok[1]
            out += [f"{src} {start} {tok[1]} {R_IDLE_OHM:g}", " ".join(tok)]
            perts.append(dict(sub=sub, src=src, kind="res", inst=ch["name"], model=ch["model"], segs=ch["segs"]))
            continue
        out.append(line)
    return "\n".join(out), perts


def chain_sigma(res, segs: list[tuple[float, float]]) -> tuple[float, float]:
    """Resistance (ohm) of a series chain of (w, l) segments (m) and the sigma of its relative
    value: each segment's sigma(dR/R) is ResData.segment_sigma, independent segments add as
    R_i * sigma_i."""
    r = [res.r_ohm(w, l) for w, l in segs]
    s = [res.segment_sigma(w, l) for w, l in segs]
    return sum(r), math.sqrt(sum((ri * si) ** 2 for ri, si in zip(r, s))) / sum(r)


def _instances(text: str) -> dict[str, list[str]]:
    """Subcircuit name -> flattened instance paths in bias_top (``xdut`` or ``xdut.xota_bg``)."""
    paths = {"bias_top": ["xdut"]}
    for line in text.splitlines():
        tok = line.split()
        if tok and tok[0].upper().startswith("X") and tok[-1].startswith("bias_") and tok[-1] != "bias_top":
            paths.setdefault(tok[-1], []).append(f"xdut.{tok[0].lower()}")
    return paths


def budget_deck(text: str, vdd_v: float, corner: Corner, nodeset: dict | None = None) -> tuple[str, list]:
    """ngspice deck stepping every perturbation once; echoes ``S <name> <vref> <imaster>``."""
    lines = [f"* mismatch budget of bias_top, {corner.name}, 27 C, {vdd_v:g} V", *corner.lib_lines(),
             ".include dut.sp", ".temp 27", ".options method=gear"]
    lines += [f".nodeset v({n})={v}" for n, v in (nodeset or {}).items()]
    inst, trim = trim_instance(text)   # trim DACs (if any) at their default codes
    lines += [inst, *trim, f"VDD vdd 0 {vdd_v}", "VSSM vssm 0 0", "VPD pd 0 0"]
    lines += [f"V{n[1:]} {n} 0 {vdd_v / 2:g}" for n in ("isnk1", "isnk2", "isnk3", "isnk4", "isrc1", "isrc2")]
    return "\n".join(lines), []


def mismatch_budget(netlist_text: str, dev, work_dir: Path, vdd_v: float = 1.2,
                    nodeset: dict | None = None) -> list[Term]:
    """Per-device Vref/Imaster sigma contributions (see module docstring), largest first."""
    text, perts = instrument(collapse_parallel(netlist_text))
    paths = _instances(text)
    corner = Corner()
    head, _ = budget_deck(text, vdd_v, corner, nodeset)
    ctl = [".control", "op", "echo BASE $&v(vref) $&i(vssm)"]
    runs = []
    for p in perts:
        for path in paths.get(p["sub"], []):
            name = f"{path}.{p['src'].lower()}"
            if p["kind"] == "res":
                r_ohm, _ = chain_sigma(dev.res[p["model"]], p["segs"])
                elem, step, rest = f"@r.{name}[resistance]", f"{R_IDLE_OHM + STEP_R * r_ohm:.6g}", f"{R_IDLE_OHM:g}"
            else:
                elem, step, rest = f"@v.{name}[dc]", f"{STEP_V}", "0"
            ctl += [f"alter {elem} = {step}", "op", f"echo S {name} $&v(vref) $&i(vssm)",
                    f"alter {elem} = {rest}"]
            runs.append((name, p))
    ctl += [".endc", ".end"]
    job = SimJob("mismatch_budget", head + "\n" + "\n".join(ctl), [], {"corner": corner}, {"dut.sp": text},
                 timeout_s=900)
    log = (run_jobs([job], Path(work_dir), progress=False)[0].run_dir / "ngspice.log").read_text()
    base = next(l.split() for l in log.splitlines() if l.startswith("BASE"))
    v0, i0 = float(base[1]), float(base[2])
    got = {l.split()[1]: (float(l.split()[2]), float(l.split()[3])) for l in log.splitlines() if l.startswith("S ")}
    terms = []
    npn = dev.npn
    for name, p in runs:
        if name not in got:
            continue
        v, i = got[name]
        step = STEP_R if p["kind"] == "res" else STEP_V
        sens = (v - v0) / step
        isens = (i - i0) / step / i0
        if p["kind"] == "res":
            r_ohm, sigma = chain_sigma(dev.res[p["model"]], p["segs"])
            w, l = p["segs"][0]
            label = (f"{p['inst']} ({p['model']} chain of {len(p['segs'])} x {w * 1e6:.2f}/{l * 1e6:.2f}, "
                     f"{r_ohm / 1e3:.1f} kOhm)")
        elif p["kind"] == "mos":
            sigma = dev.mos[p["model"]].avt_vum * 1e-6 / math.sqrt(p["w"] * p["l"] * p.get("m", 1))
            label = f"{p['inst']} ({p['model'][-4:]} {p['w'] * 1e6:.2f}/{p['l'] * 1e6:.2f} m={int(p.get('m', 1))})"
        else:
            sigma = npn.instance_sigma(p["nx"]) / math.sqrt(p["m"])   # one mismatch draw per instance
            label = f"{p['inst']} (npn13G2 group of {int(p['m'])} x Nx={p['nx']})"
        terms.append(Term(f"{name.split('.', 1)[1]}: {label}", p["kind"], sens, sigma, abs(sens) * sigma,
                          abs(isens) * sigma, layout_name(name, p), int(p.get("m", 1)) if p["kind"] == "npn" else 1,
                          int(p.get("nx", 1)) if p["kind"] == "npn" else 1))
    terms.sort(key=lambda t: -t.vref_sigma_v)
    return terms


def layout_name(name: str, pert: dict) -> str:
    """The layout info's device name of a perturbed MOS or resistor chain: the flattened instance
    path in upper case (``xdut.xota_bg`` + ``XML2`` -> ``XOTA_BG_XML2``; chain ``R1A`` -> ``XR1A``,
    whose segments are ``XR1A_<k>``). npn groups: '' (the layout names npn cells by array tag; their
    footprint is units x cell)."""
    if pert["kind"] == "npn":
        return ""
    inst = "X" + pert["inst"] if pert["kind"] == "res" else pert["inst"]
    return "_".join([x.upper() for x in name.split(".")[1:-1]] + [inst])


def format_budget(terms: list[Term], vref_v: float, top: int = 15) -> str:
    """Markdown table of the largest terms and the root-sum-square total."""
    tot = budget_sigma_v(terms)
    toti = math.sqrt(sum(t.imaster_sigma ** 2 for t in terms))
    lines = [f"Predicted from device sensitivities: sigma(Vref) = {tot * 1e3:.2f} mV "
             f"(3-sigma {3 * tot / vref_v * 100:.2f} %), sigma(Imaster) = {toti * 100:.2f} %", "",
             "X is a gate or diode voltage (dVref/dX in V/V, sigma in mV) or a resistor chain's relative "
             "value (dVref/dX in mV per %, sigma in %).", "",
             "| device | dVref/dX | sigma(X) | sigma(Vref) | share of variance |", "|---|---|---|---|---|"]
    for t in terms[:top]:
        sens, sig = ((f"{t.sens_v * 10:.2f} mV/%", f"{t.sigma * 100:.3f} %") if t.kind == "res"
                     else (f"{t.sens_v:.2f}", f"{t.sigma * 1e3:.3f} mV"))
        lines.append(f"| {t.name} | {sens} | {sig} | {t.vref_sigma_v * 1e3:.2f} mV | "
                     f"{(t.vref_sigma_v / tot) ** 2 * 100:.1f} % |")
    lines += ["", "By kind: " + ", ".join(
        f"{kind} {math.sqrt(sum(t.vref_sigma_v ** 2 for t in terms if t.kind == kind)) * 1e3:.2f} mV"
        for kind in ("npn", "mos", "res") if any(t.kind == kind for t in terms))]
    return "\n".join(lines)


def budget_sigma_v(terms: list[Term]) -> float:
    """Root-sum-square sigma (V) of Vref over the independent terms of the budget."""
    return math.sqrt(sum(t.vref_sigma_v ** 2 for t in terms))


Z_95 = 1.959964   # two-sided 95 % point of the standard normal


def sample_sigma_interval(n_runs: int, z: float = Z_95) -> tuple[float, float]:
    """The 95 % range of s/sigma for the sample standard deviation s of n_runs normal draws:
    sqrt(chi2_{n-1}(p) / (n-1)) at p = 2.5 % and 97.5 %, with the Wilson-Hilferty approximation
    chi2_k(p) = k (1 - 2/(9k) + z_p sqrt(2/(9k)))^3 (within 0.1 % of the exact quantile for k >= 9;
    40 runs: 0.78..1.22)."""
    k = n_runs - 1
    c = 2.0 / (9.0 * k)
    return tuple(math.sqrt((1.0 - c + zz * math.sqrt(c)) ** 3) for zz in (-z, z))


def mc_against_budget(mc_pct: float, budget_pct: float, n_runs: int) -> tuple[float, bool, str]:
    """(MC / budget, inside the n-run 95 % range, text): a Monte Carlo's 3-sigma beside the device
    budget, so a draw far from the prediction is visible (the row is still judged on the MC)."""
    lo, hi = sample_sigma_interval(n_runs)
    ratio = mc_pct / budget_pct
    inside = lo <= ratio <= hi
    text = (f"MC {mc_pct:.3g} % / budget {budget_pct:.3g} % = {ratio:.2f}, "
            f"{'inside' if inside else 'OUTSIDE'} the {n_runs}-run 95 % range {lo:.2f}..{hi:.2f}")
    return ratio, inside, text


# ---- what area the row would take: each term's variance falls as 1/area ----------------------------
def term_footprints(terms: list[Term], devices: list[dict], npn_footprint_um2=None) -> list[float | None]:
    """Layout footprint (um^2) behind each term, from the layout info's device boxes (nm): a MOS by
    its name (all its fingers), a resistor chain by its segments (``<name>_<k>``), an npn group as
    units x its unit's PCell footprint (``npn_footprint_um2(nx)``, default the characterised one;
    dummies not counted). None where the layout has no such device."""
    def box(d):
        x0, y0, x1, y1 = d["bbox"]
        return (x1 - x0) * (y1 - y0) * 1e-6
    if npn_footprint_um2 is None:
        from ..characterise.store import load_device_data
        npn_footprint_um2 = load_device_data().npn.footprint_um2
    npn = [box(d) for d in devices if d["kind"] == "npn13G2"]
    by_name: dict[str, float] = {}
    for d in devices:
        if d.get("design"):
            by_name[d["design"]] = by_name.get(d["design"], 0.0) + box(d)
    out = []
    for t in terms:
        if t.kind == "npn":
            out.append(t.units * npn_footprint_um2(t.nx) if npn else None)
            continue
        area = sum(a for n, a in by_name.items() if n == t.layout_name or n.startswith(t.layout_name + "_"))
        out.append(area or None)
    return out


def area_to_meet(terms: list[Term], footprints: list[float | None], sigma_target_v: float) -> dict:
    """Least device footprint (um^2) for which the root-sum-square of the terms reaches
    sigma_target_v, every term's variance scaling as 1/area (Pelgrom for MOS and resistors; the npn's
    per-instance sigma averages as 1/units, i.e. 1/area at a fixed cell).

    With k_i = v_i a_i (variance times present footprint), minimising sum(a_i) subject to
    sum(k_i / a_i) = s_t^2 - v_fixed (Lagrange) gives a_i = sqrt(k_i) S / (s_t^2 - v_fixed) and a
    total of S^2 / (s_t^2 - v_fixed), S = sum(sqrt(k_i)). Terms without a footprint keep their
    variance v_fixed. The npn groups count as one term (their unit ratio n is fixed). Returns present
    and needed footprint (um^2), the optimal area per kind, and the sigma (V) that the best split of
    the present footprint would give (sqrt(v_fixed + S^2 / present))."""
    fixed = sum(t.vref_sigma_v ** 2 for t, a in zip(terms, footprints) if a is None)
    room = sigma_target_v ** 2 - fixed
    pairs = [(t, a) for t, a in zip(terms, footprints) if a is not None and t.kind != "npn"]
    npn = [(t, a) for t, a in zip(terms, footprints) if a is not None and t.kind == "npn"]
    if npn:   # the npn groups scale together: n (the unit ratio) sets dVBE and every sensitivity
        pairs.append((Term("npn groups", "npn", 0.0, 0.0, math.sqrt(sum(t.vref_sigma_v ** 2 for t, _ in npn)), 0.0),
                      sum(a for _, a in npn)))
    present = sum(a for _, a in pairs)
    total = sum(math.sqrt(t.vref_sigma_v ** 2 * a) for t, a in pairs)
    best_now = math.sqrt(fixed + total ** 2 / present) if present else math.inf
    if room <= 0:
        return {"present_um2": present, "needed_um2": math.inf, "by_kind_um2": {}, "best_sigma_now_v": best_now}
    # the sizing's least-area split (sizing/allocation.py), every term unbounded and at unit weight
    groups = [Group(str(i), t.vref_sigma_v ** 2 * a, 1.0, 0.0, math.inf) for i, (t, a) in enumerate(pairs)]
    need = least_area_split(groups, room)
    by_kind: dict[str, list[float]] = {}
    for i, (t, a) in enumerate(pairs):
        now, req = by_kind.setdefault(t.kind, [0.0, 0.0])
        by_kind[t.kind] = [now + a, req + need[str(i)]]
    return {"present_um2": present, "needed_um2": sum(need.values()), "by_kind_um2": by_kind,
            "best_sigma_now_v": best_now}


def format_area_bound(bound: dict, sigma_target_v: float, block_mm2: float, footprint_um2: float,
                      area_limit_mm2: float | None) -> str:
    """Markdown: the extra device area the mismatch row needs at this topology's sensitivities, and
    the block it implies at the present packing (block bounding box per device footprint)."""
    packing = block_mm2 * 1e6 / footprint_um2
    extra = bound["needed_um2"] - bound["present_um2"]
    lines = [f"Area the row needs at these sensitivities (sigma(Vref) <= {sigma_target_v * 1e3:.2f} mV, "
             "each term's variance ~ 1/area, optimal split):", "",
             "| kind | footprint now | footprint needed |", "|---|---|---|"]
    for kind, (now, need) in bound["by_kind_um2"].items():
        lines.append(f"| {kind} | {now:.0f} um2 | {need:.0f} um2 |")
    lines.append(f"| total | {bound['present_um2']:.0f} um2 | {bound['needed_um2']:.0f} um2 |")
    block = block_mm2 + max(0.0, extra) * packing * 1e-6
    limit = f" against the area row's {area_limit_mm2:g} mm2" if area_limit_mm2 else ""
    lines += ["", f"At the present packing ({packing:.2f} um2 of block per um2 of device) the block would be "
              f"at least {block:.4f} mm2{limit} (now {block_mm2:.4f} mm2).",
              f"The best split of the present footprint would give sigma(Vref) = "
              f"{bound['best_sigma_now_v'] * 1e3:.2f} mV.",
              "This bound lets every device grow; the loop does not: the OTA input pair and loads are "
              "held by the bandgap loop's phase margin (their gates are its second pole and mirror pole). "
              "The sizing's mismatch allocation (sizing report) keeps those bounds."]
    return "\n".join(lines)


# ---- measured split: Monte Carlo with one device class's mismatch at a time -----------------------
MC_CLASSES = ("all", "mos", "hbt", "res")


def class_lib_lines(cls: str) -> list[str]:
    """Typical-corner ``.lib`` lines with the ``*_mismatch`` section for ``cls`` only (``all``: every
    class's mismatch section, as the spec row's Monte Carlo)."""
    from ..kit.binding import DEVICE_CLASSES
    plain, mm = Corner().lib_lines(), Corner(mismatch=True).lib_lines()
    return [m if cls in ("all", c) else p for c, p, m in zip(DEVICE_CLASSES, plain, mm)]


def class_split_mc(dut_text: str, work_dir: Path, vdd_v: float = 1.2, n_runs: int = 40,
                   seed: int = 1) -> dict[str, dict]:
    """3-sigma of Vref (%) and Imaster (%) with every class's mismatch, then with each class's alone
    (same seed, typ, 27 C): which class the spec row's spread comes from, measured rather than
    predicted. Classes are independent, so the three class variances add to about the whole."""
    from .measure import measure_mc, mc_job
    jobs = [mc_job(dut_text, vdd_v, n_runs=n_runs, seed=seed, libs=class_lib_lines(c),
                   extra_name=f"_{c}", nodeset=None) for c in MC_CLASSES]
    out = {}
    for cls, res in zip(MC_CLASSES, run_jobs(jobs, Path(work_dir), label="class-split MC", keep_going=True)):
        if isinstance(res, FailedRun):
            out[cls] = {"error": res.error}
            continue
        m = measure_mc(res)
        out[cls] = {"vref_3sigma_pct": m["vref_3sigma_pct"], "imaster_3sigma_pct": m["imaster_3sigma_pct"],
                    "vref_sigma_mv": float(np.std(m["vref"], ddof=1) * 1e3), "valid_runs": int(m["ok"].sum()),
                    "runs": n_runs}
    return out


def format_class_split(split: dict[str, dict], seed: int, vdd_v: float) -> str:
    """Markdown table of the class-split Monte Carlo."""
    lines = [f"Monte Carlo, typ, 27 C, {vdd_v:g} V, seed {seed}: mismatch of every class, then of one class alone", "",
             "| mismatch in | runs (valid) | sigma(Vref) | 3-sigma Vref | 3-sigma Imaster |", "|---|---|---|---|---|"]
    for cls, r in split.items():
        if "error" in r:
            lines.append(f"| {cls} | failed: {r['error'][:80]} | | | |")
            continue
        lines.append(f"| {cls} | {r['runs']} ({r['valid_runs']}) | {r['vref_sigma_mv']:.2f} mV | "
                     f"{r['vref_3sigma_pct']:.2f} % | {r['imaster_3sigma_pct']:.2f} % |")
    return "\n".join(lines)

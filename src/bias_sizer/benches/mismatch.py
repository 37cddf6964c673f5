"""Mismatch budget of Vref and Imaster by device: which transistor, npn group or resistor chain the
3-sigma Vref spread comes from, so a designer knows where area buys matching.

Method (typ corner, 27 C, nominal supply): one DC operating point per perturbation, all in one
ngspice run through the runner.
- MOS: a 0 V source in series with every gate; dVref/dVT from a 1 mV step, times the device's
  sigma(VT) = Avt / sqrt(W L m) (Avt from the characterisation).
- npn: a 0 V source in series with the diode node of each group (Q1 units, n-units);
  dVref/dVBE times sigma(VBE) of the group = unit sigma / sqrt(units) (the kit draws the mismatch
  per instance, characterised).
The contributions are independent; their root-sum-square is the predicted sigma. The Monte Carlo
bench measures the whole: it also holds the resistors' mismatch and the other model parameters'
(current factor, npn beta), so it reads somewhat higher.
"""
from __future__ import annotations

import math
import re
from dataclasses import dataclass
from pathlib import Path

from ..kit.binding import Corner
from ..sim.netlist import collapse_parallel
from ..sim.runner import SimJob, run_jobs

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
STEP_V = 1e-3
_PARAM = re.compile(r"\b([wlm])=([0-9.eE+-]+)(u?)")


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


def _params(line: str) -> dict:
    out = {}
    for key, val, unit in _PARAM.findall(line):
        out[key] = float(val) * (1e-6 if unit else 1.0)
    return out


def instrument(text: str) -> tuple[str, list[dict]]:
    """The netlist with a 0 V source in series with every MOS gate (``VOS_<inst>``) and every npn
    group's collector/base node (``VQ_<inst>``), and the list of perturbations (one per source)."""
    out, perts, sub = [], [], None
    for line in text.splitlines():
        tok = line.split()
        if tok and tok[0].lower() == ".subckt":
            sub = tok[1]
        if sub and tok and tok[0].upper().startswith("X") and len(tok) > 5 and tok[5] in MOS_MODELS:
            src = f"VOS_{tok[0][1:]}"
            tok[2], gate = f"gos_{tok[0]}", tok[2]
            out += [f"{src} {tok[2]} {gate} 0", " ".join(tok)]
            perts.append(dict(sub=sub, src=src, kind="mos", model=tok[5], inst=tok[0], **_params(line)))
            continue
        if sub and tok and tok[0].upper().startswith("X") and len(tok) > 5 and tok[5] == "npn13G2":
            src = f"VQ_{tok[0][1:]}"
            node = f"qn_{tok[0]}"
            out += [f"{src} {tok[1]} {node} 0", f"{tok[0]} {node} {node} {' '.join(tok[3:])}"]
            perts.append(dict(sub=sub, src=src, kind="npn", inst=tok[0], m=_params(line).get("m", 1)))
            continue
        out.append(line)
    return "\n".join(out), perts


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
    lines += ["XDUT vdd 0 vssm pd vref isnk1 isnk2 isnk3 isnk4 isrc1 isrc2 bias_top",
              f"VDD vdd 0 {vdd_v}", "VSSM vssm 0 0", "VPD pd 0 0"]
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
            ctl += [f"alter @v.{name}[dc] = {STEP_V}", "op", f"echo S {name} $&v(vref) $&i(vssm)",
                    f"alter @v.{name}[dc] = 0"]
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
        sens = (v - v0) / STEP_V
        isens = (i - i0) / STEP_V / i0
        if p["kind"] == "mos":
            sigma = dev.mos[p["model"]].avt_vum * 1e-6 / math.sqrt(p["w"] * p["l"] * p.get("m", 1))
            label = f"{p['inst']} ({p['model'][-4:]} {p['w'] * 1e6:.2f}/{p['l'] * 1e6:.2f} m={int(p.get('m', 1))})"
        else:
            sigma = npn.vbe_unit_sigma_v / math.sqrt(p["m"])
            label = f"{p['inst']} (npn13G2 group of {int(p['m'])})"
        terms.append(Term(f"{name.split('.', 1)[1]}: {label}", p["kind"], sens, sigma, abs(sens) * sigma,
                          abs(isens) * sigma))
    terms.sort(key=lambda t: -t.vref_sigma_v)
    return terms


def format_budget(terms: list[Term], vref_v: float, top: int = 15) -> str:
    """Markdown table of the largest terms and the root-sum-square total."""
    tot = math.sqrt(sum(t.vref_sigma_v ** 2 for t in terms))
    toti = math.sqrt(sum(t.imaster_sigma ** 2 for t in terms))
    lines = [f"Predicted from device sensitivities: sigma(Vref) = {tot * 1e3:.2f} mV "
             f"(3-sigma {3 * tot / vref_v * 100:.2f} %), sigma(Imaster) = {toti * 100:.2f} %", "",
             "| device | dVref/dX | sigma(X) | sigma(Vref) | share of variance |", "|---|---|---|---|---|"]
    for t in terms[:top]:
        lines.append(f"| {t.name} | {t.sens_v:.2f} | {t.sigma * 1e3:.3f} mV | {t.vref_sigma_v * 1e3:.2f} mV | "
                     f"{(t.vref_sigma_v / tot) ** 2 * 100:.1f} % |")
    return "\n".join(lines)

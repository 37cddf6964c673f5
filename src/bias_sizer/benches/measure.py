"""Test-bench suite of ``bias_top``: job builders, measurement maths and the orchestration API.

Every bench is one jinja2 template in this folder (``dc_temp``, ``mc``, ``psrr``, ``loop``,
``ripple``, ``rout``, ``startup``); this module fills them, runs all jobs at once through
:func:`bias_sizer.sim.runner.run_jobs` and turns the tables into figures. A figure row is
``{'value': x, 'where': 'ss/wcs/bcs, 100 C, 1.08 V', 'values': [{'value', 'where'}, ...]}``
(``vref_v`` and ``imaster_a`` also carry ``min``/``max``). Row ids follow the lead's spec table.

Port conventions of the benches (see ``_common.sp.j2``): I(VSSM) is the master current,
-I(VSNKk) sink k, I(VSRCk) source k, -I(VDD) the supply current. All values SI.
"""
from __future__ import annotations

import math
import re
import time
from dataclasses import dataclass, field
from pathlib import Path

import jinja2
import numpy as np

from ..kit.binding import Corner, ToolError
from ..specs.schema import DEFAULT_CORNERS
from ..sim.netlist import collapse_parallel, default_trim_codes, nodeset_at, trim_levels, trim_ports, trim_taps
from ..sim.runner import PACKAGE_DIR, FailedRun, SimJob, SimResult, render, run_jobs

# ---------------------------------------------------------------------------------------------
# Nominal design values the checks are relative to (brief: 50 uA master, 10 uA copies, 0.6 V).
# ---------------------------------------------------------------------------------------------
IMASTER_NOM_A = 50e-6
IOUT_NOM_A = 10e-6
VREF_NOM_V = 0.60
SINKS = ("isnk1", "isnk2", "isnk3", "isnk4")
SOURCES = ("isrc1", "isrc2")
OUTPUTS = SINKS + SOURCES
BENCH_NETS = ("vdd", "0", "vssm", "pd", "vref") + OUTPUTS  # bias_top port order in the benches
COMPLIANCE_V = 0.35     # default output compliance (V); the spec's design.compliance_v reaches the plan
DUT_FILE = "dut.sp"
# Node pairs an OTA holds equal in regulation (Banba core Va = Vb; current generator Vset = Vref).
# A latched core shows a large error. Both views must have them (the extracted drop-in keeps the
# schematic net names through the LVS cross-reference); if not, dc_regulation_ok fails.
# With the trim DACs the current generator forces its reference tap vitap (TRIMI's choice), not VREF:
# the first node of a tuple found in the table is taken.
LOOP_ERROR_PAIRS = (("xdut.va", "xdut.vb"), ("xdut.vset", ("xdut.vitap", "vref")))
# circuits/bias_top.sp.j2 writes "VLOOP_x <OTA output> <gate net> 0": + node on the driving side.
PROBE_PLUS_IS_INPUT = False
LOOP_ERROR_MAX_V = 0.025  # latched cores show 60..190 mV (kit-notes); OTA offset stays below
T_REF_C = 27.0


@dataclass(frozen=True)
class Condition:
    """Where a point was simulated: corner, temperature (C) and supply (V)."""

    corner: Corner
    temp_c: float | None
    vdd_v: float

    def where(self, temp_c: float | None = None) -> str:
        t = self.temp_c if temp_c is None else temp_c
        t_txt = f"{t:g} C, " if t is not None else ""
        return f"{self.corner.name}, {t_txt}{self.vdd_v:g} V"


# ---------------------------------------------------------------------------------------------
# DUT netlist: loading and hierarchy walk (npn13G2 terminals, loop probes)
# ---------------------------------------------------------------------------------------------
def load_dut(netlist_path: str | Path, loop_probe: bool = False, params: dict | None = None) -> str:
    """DUT netlist text: a ``.sp`` file as is, or a ``.j2`` template rendered with
    ``loop_probe`` (inserts VLOOP_BG/VLOOP_CG) and ``params``."""
    path = Path(netlist_path).resolve()
    if not path.is_file():
        raise ToolError(f"DUT netlist {path} not found")
    if path.suffix != ".j2":
        return path.read_text()
    params = dict(params or {}, loop_probe=loop_probe)
    try:
        return render(str(path.relative_to(PACKAGE_DIR)), **params)
    except ValueError:  # template outside the package
        env = jinja2.Environment(loader=jinja2.FileSystemLoader(str(path.parent)),
                                 undefined=jinja2.StrictUndefined, trim_blocks=True,
                                 lstrip_blocks=True)
        return env.get_template(path.name).render(**params)


def _logical_lines(text: str) -> list[list[str]]:
    """Netlist lines joined over ``+`` continuations, comments dropped, lower-cased tokens."""
    out: list[str] = []
    for raw in text.splitlines():
        line = raw.split(";")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and out:
            out[-1] += " " + line[1:]
        else:
            out.append(line)
    return [ln.lower().split() for ln in out]


def _subckts(text: str) -> dict[str, tuple[list[str], list[list[str]]]]:
    """name -> (ports, body lines) of every ``.subckt`` in the text."""
    subs, cur = {}, None
    for tok in _logical_lines(text):
        if tok[0] == ".subckt":
            ports = [t for t in tok[2:] if "=" not in t]
            cur = (tok[1], ports, [])
        elif tok[0] == ".ends" and cur:
            subs[cur[0]] = (cur[1], cur[2])
            cur = None
        elif cur:
            cur[2].append(tok)
    return subs


def walk_dut(text: str, top: str = "bias_top", inst: str = "xdut",
             nets: tuple[str, ...] = BENCH_NETS) -> dict:
    """Flatten the DUT's hierarchy the way ngspice names things.

    Returns ``{'npn': [{'inst', 'c', 'b', 'e'}], 'probes': [{'name', 'vsrc', 'node', 'node_n'}]}``
    where nodes are flattened names (``xdut.n1``, ``xdut.xcore.n2``, or bench nets for ports).
    A probe's ``node`` is its + node (current injection point).
    """
    subs = _subckts(text)
    if top not in subs:
        raise ToolError(f"DUT netlist has no .subckt {top}")
    found = {"npn": [], "probes": []}

    def visit(name: str, path: str, bind: dict[str, str]) -> None:
        ports, body = subs[name]

        def net(n: str) -> str:
            if n in ("0", "gnd"):
                return "0"
            return bind.get(n, f"{path}.{n}")

        for tok in body:
            head = tok[0]
            if head.startswith("x"):
                pins = [t for t in tok[1:] if "=" not in t]
                model = pins[-1]
                pins = pins[:-1]
                if model == "npn13g2":
                    found["npn"].append({"inst": f"{path}.{head}", "c": net(pins[0]),
                                         "b": net(pins[1]), "e": net(pins[2])})
                elif model in subs:
                    sub_ports = subs[model][0]
                    visit(model, f"{path}.{head}", dict(zip(sub_ports, (net(p) for p in pins))))
            elif head.startswith("vloop_"):
                found["probes"].append({"name": head, "vsrc": f"v.{path}.{head}",
                                        "node": net(tok[1]), "node_n": net(tok[2])})

    visit(top, inst, dict(zip(subs[top][0], nets)))
    return found


# ---------------------------------------------------------------------------------------------
# Measurement maths (pure functions on arrays; unit-tested on synthetic data)
# ---------------------------------------------------------------------------------------------
def box_tc_ppm(temp_c: np.ndarray, value: np.ndarray) -> float:
    """Box temperature coefficient (ppm/C) = (max - min) / (mean * (Tmax - Tmin)) * 1e6."""
    span_c = float(np.max(temp_c) - np.min(temp_c))
    if span_c == 0:             # one temperature (a single DC point): no box TC
        return math.nan
    return float((np.max(value) - np.min(value)) / (np.mean(value) * span_c) * 1e6)


def three_sigma_pct(x: np.ndarray) -> float:
    """3 sigma (sample std, ddof=1) in % of the mean."""
    x = np.asarray(x, dtype=float)
    return float(3.0 * np.std(x, ddof=1) / abs(np.mean(x)) * 100.0)


def copy_error_pct(iout_a: np.ndarray, imaster_a: np.ndarray,
                   ratio: float = IOUT_NOM_A / IMASTER_NOM_A) -> np.ndarray:
    """Copy error (%) of an output against the ideal copy ratio * master current."""
    return (np.asarray(iout_a) / (ratio * np.asarray(imaster_a)) - 1.0) * 100.0


def regulation_ok(vref_v: np.ndarray, imaster_a: np.ndarray, iouts_a: np.ndarray,
                  vref_min_v: float = 0.5 * VREF_NOM_V, tol: float = 0.5) -> np.ndarray:
    """Per-point validity of a DC solution: Vref not near 0 and every branch current within
    +-tol (fraction) of nominal. ``iouts_a`` is (n_outputs, n_points). Bool array per point."""
    ok = np.asarray(vref_v) > vref_min_v
    ok &= np.abs(np.asarray(imaster_a) / IMASTER_NOM_A - 1.0) < tol
    ok &= np.all(np.abs(np.atleast_2d(iouts_a) / IOUT_NOM_A - 1.0) < tol, axis=0)
    return ok


def npn_junction_max_v(nodes: dict[str, np.ndarray], npn: list[dict]) -> tuple[float, int]:
    """Max of |VBE|, |VBC|, |VCE| over every npn13G2 and point; also how many devices were found
    in the table (devices whose nodes are missing are skipped, never guessed)."""
    worst, seen = 0.0, 0

    def v(n: str):
        return np.zeros(1) if n == "0" else nodes.get(n, nodes.get(f"v({n})"))

    for q in npn:
        vc, vb, ve = v(q["c"]), v(q["b"]), v(q["e"])
        if vc is None or vb is None or ve is None:
            continue
        seen += 1
        worst = max(worst, float(np.max(np.abs(vb - ve))), float(np.max(np.abs(vb - vc))),
                    float(np.max(np.abs(vc - ve))))
    return worst, seen


def loop_error_v(nodes: dict[str, np.ndarray], pairs=LOOP_ERROR_PAIRS) -> np.ndarray | None:
    """Per point, the largest |V(a) - V(b)| over the regulated node pairs; None when a pair is not
    in the table (e.g. an extracted netlist with renamed nodes, or a block without the loop): a
    loop whose error cannot be read is never taken as regulating (the callers fail the point)."""
    errs = []

    def get(name):
        for n in (name if isinstance(name, tuple) else (name,)):
            v = nodes.get(n, nodes.get(f"v({n})"))
            if v is not None:
                return v
        return None

    for a, b in pairs:
        va, vb = get(a), get(b)
        if va is None or vb is None:
            return None
        errs.append(np.abs(va - vb))
    return np.max(errs, axis=0) if errs else None


def interp_log(f_hz: np.ndarray, y: np.ndarray, f0_hz: float) -> float:
    """Linear interpolation of y over log10(f) at f0."""
    return float(np.interp(np.log10(f0_hz), np.log10(f_hz), y))


def psrr_db(vref_ac: np.ndarray) -> np.ndarray:
    """PSRR (dB) for a 1 V AC supply source: -20 log10 |vref|."""
    return -20.0 * np.log10(np.maximum(np.abs(vref_ac), 1e-30))


def tian_loop_gain(vx_v: np.ndarray, ix_i: np.ndarray, plus_is_input: bool = True) -> np.ndarray:
    """Loop gain T by double injection (Middlebrook 1975; Tian et al. 2001 is the same identity).

    Two AC runs at one series probe source (+ node x, - node y, V(x) - V(y) = vz):
    run V: vz = 1 V AC, vx_v = V(x); run I: 1 A AC injected from ground into x, ix_i = current
    through the probe from x to y (ngspice i(probe)).
    With "in" the side feeding the loop input and "out" the side driven by the loop:
      Tv = -v_out / v_in (voltage run),  Ti = i_out / i_in (current run, currents into each side),
      T = (Tv Ti - 1) / (Tv + Ti + 2).
    plus_is_input: the probe's + node is on the input side (else on the output side).
    T > 0 at DC for a negative-feedback loop. Verified on a known bilateral loop in the tests.
    """
    vx, i2 = np.asarray(vx_v), np.asarray(ix_i)
    if plus_is_input:
        tv, ti = -(vx - 1.0) / vx, i2 / (1.0 - i2)
    else:
        tv, ti = -vx / (vx - 1.0), (1.0 - i2) / i2
    return (tv * ti - 1.0) / (tv + ti + 2.0)


def tian_either_way(vx_v: np.ndarray, ix_i: np.ndarray) -> tuple[np.ndarray, bool]:
    """Loop gain when the probe's orientation is unknown: the orientation with the larger
    low-frequency |T| (the wrong one gives roughly 1/T). Returns (T, plus_is_input)."""
    t_in, t_out = tian_loop_gain(vx_v, ix_i, True), tian_loop_gain(vx_v, ix_i, False)
    if abs(t_in[0]) >= abs(t_out[0]):
        return t_in, True
    return t_out, False


def margins(f_hz: np.ndarray, t: np.ndarray) -> tuple[float, float, float]:
    """Phase margin (deg), gain margin (dB) and unity-gain frequency (Hz) of a loop gain T(f)
    (T > 0 at DC for negative feedback). PM = 180 + phase at |T| = 1 (first crossing down);
    GM = -|T|dB where the phase first reaches -180; no -180 crossing: GM = +inf.
    |T| < 1 already at the lowest frequency means the loop does not regulate: PM = -inf (a
    failing value, never a silent pass)."""
    mag_db = 20.0 * np.log10(np.maximum(np.abs(t), 1e-30))
    ph = np.degrees(np.unwrap(np.angle(t)))
    ph -= 360.0 * np.round(ph[0] / 360.0)  # start near 0 (or near +-180 for positive feedback)
    pm, fu = (-math.inf if mag_db[0] < 0 else math.inf), math.nan
    idx = np.where((mag_db[:-1] >= 0) & (mag_db[1:] < 0))[0]
    if mag_db[0] >= 0 and len(idx):
        k = idx[0]
        w = mag_db[k] / (mag_db[k] - mag_db[k + 1])
        lf = np.log10(f_hz[k]) + w * (np.log10(f_hz[k + 1]) - np.log10(f_hz[k]))
        fu = 10 ** lf
        pm = 180.0 + float(ph[k] + w * (ph[k + 1] - ph[k]))
    gm = math.inf
    idx = np.where((ph[:-1] > -180) & (ph[1:] <= -180))[0]
    if len(idx):
        k = idx[0]
        w = (ph[k] + 180) / (ph[k] - ph[k + 1])
        gm = -float(mag_db[k] + w * (mag_db[k + 1] - mag_db[k]))
    return pm, gm, fu


def settle_time_s(t_s: np.ndarray, x: np.ndarray, t0_s: float, tol: float = 0.01,
                  final: float | None = None) -> float:
    """Time after t0 until x stays within tol (fraction) of its final value (last sample unless
    given). 0 if already settled at t0; inf if the final value is ~0 (never started)."""
    final = float(x[-1]) if final is None else final
    if abs(final) < 1e-15:
        return math.inf
    bad = np.where((t_s >= t0_s) & (np.abs(x - final) > tol * abs(final)))[0]
    if not len(bad):
        return 0.0
    k = bad[-1]
    if k + 1 >= len(t_s):
        return math.inf
    return float(t_s[k + 1] - t0_s)


def startup_settle_s(t_s: np.ndarray, vref_v: np.ndarray, imaster_a: np.ndarray, t_ref_s: float,
                     regulating_at_end: bool, tol: float = 0.01) -> float:
    """Start-up time (s) after t_ref: the later of Vref and master current settling to tol of their
    last sample. inf when the last sample is not a regulating state: a block stuck in the zero or
    a partial-current state is 'settled' on a wrong value and must never pass."""
    if not regulating_at_end:
        return math.inf
    return max(settle_time_s(t_s, vref_v, t_ref_s, tol), settle_time_s(t_s, imaster_a, t_ref_s, tol))


def ripple_peak_pct(t_s: np.ndarray, x: np.ndarray, t_from_s: float,
                    t_mean_from_s: float | None = None) -> float:
    """Peak deviation (%) of x over t >= t_from from its settled value, the time-weighted mean
    over t >= t_mean_from (default t_from); time weighting because the adaptive steps cluster
    at the edges."""
    t_mean_from_s = t_from_s if t_mean_from_s is None else t_mean_from_s
    w = t_s >= t_mean_from_s
    settled = np.trapezoid(x[w], t_s[w]) / (t_s[w][-1] - t_s[w][0])
    sel = t_s >= t_from_s
    return float(np.max(np.abs(x[sel] - settled)) / abs(settled) * 100.0)


def moving_average(t_s: np.ndarray, x: np.ndarray, window_s: float) -> tuple[np.ndarray, np.ndarray]:
    """Trailing time-weighted average of x over window_s (non-uniform time steps), on a uniform grid
    of window_s/20 from t_s[0] + window_s. Returns (t, average)."""
    t_s, x = np.asarray(t_s, float), np.asarray(x, float)
    area = np.concatenate([[0.0], np.cumsum(0.5 * (x[1:] + x[:-1]) * np.diff(t_s))])
    grid = np.arange(t_s[0] + window_s, t_s[-1], window_s / 20)
    if not len(grid):
        return t_s, x
    return grid, (np.interp(grid, t_s, area) - np.interp(grid - window_s, t_s, area)) / window_s


def rout_min_ohm(v_v: np.ndarray, i_a: np.ndarray) -> float:
    """Minimum small-signal output resistance |dV/dI| (ohm) over a swept range."""
    di_dv = np.gradient(np.asarray(i_a), np.asarray(v_v))
    return float(1.0 / np.max(np.abs(di_dv)))


# ---------------------------------------------------------------------------------------------
# Bench helpers
# ---------------------------------------------------------------------------------------------
def lib_lines(corner: Corner) -> list[str]:
    """Corner .lib lines (the binding loads only the mismatch sections when asked)."""
    return corner.lib_lines()


def _port_currents(tab: dict) -> dict[str, np.ndarray]:
    """Vref (V), master, supply, delivered output currents (A) from a table of port vectors."""
    out = {"vref": tab["v(vref)"], "imaster": tab["i(vssm)"], "isupply": -tab["i(vdd)"]}
    for n in SINKS:
        out[n] = -tab[f"i(v{n[1:]})"]
    for n in SOURCES:
        out[n] = tab[f"i(v{n[1:]})"]
    out["iq"] = out["isupply"] - sum(out[n] for n in SOURCES)
    return out


def _base(cond: Condition, title: str, libs: list[str] | None = None,
          nodeset: dict | None = None, solver: str = "") -> dict:
    """Placeholders every bench shares (outputs held at VDD/2); solver: extra .options words."""
    vdd = cond.vdd_v
    return dict(title=f"{title} {cond.where()}", nodeset=nodeset_at(nodeset, vdd), solver=solver,
                lib_lines=lib_lines(cond.corner) if libs is None else libs,
                dut_file=DUT_FILE, temp_c=cond.temp_c if cond.temp_c is not None else T_REF_C,
                vdd_v=vdd, vsnk_v=round(vdd / 2, 4), vsrc_v=round(vdd / 2, 4))


def _job_name(kind: str, cond: Condition, extra: str = "") -> str:
    c = re.sub(r"[^a-z0-9]+", "_", cond.corner.name.lower()).strip("_")
    t = "" if cond.temp_c is None else f"_t{cond.temp_c:g}".replace("-", "m")
    return f"{kind}_{c}{t}_v{cond.vdd_v:g}{extra}".replace(".", "p").replace("+", "")


def _job(kind: str, cond: Condition, dut_text: str, outputs: list[str], extra_name: str = "",
         libs: list[str] | None = None, title: str = "bias_top", meta: dict | None = None,
         nodeset: dict | None = None, solver: str = "", **params) -> SimJob:
    """Render ``benches/<kind>.sp.j2`` (bench kinds share templates: pd uses startup).
    nodeset: DC guesses (node -> V), ignored by the start-up benches (they start from zero);
    solver: extra .options words (EXTRACTED_SOLVER on extracted netlists)."""
    template = {"pd": "startup"}.get(kind, kind)
    if template == "startup":
        nodeset = None
    # trim-code ports of the DUT (none for the drawn block and its extraction): at ``codes``, the
    # default code of each DAC where not given
    codes = params.pop("codes", None)
    if "trim" not in params:
        params["trim"] = trim_levels(trim_ports(dut_text), codes)
    deck = render(f"benches/{template}.sp.j2", **(_base(cond, title, libs, nodeset, solver) | params))
    return SimJob(_job_name(kind, cond, extra_name), deck, outputs,
                  {"kind": kind, "cond": cond, "corner": cond.corner} | (meta or {}),
                  {DUT_FILE: dut_text})


def dc_temp_job(dut_text: str, corner: Corner, vdd_v: float, t_lo_c: float = -10.0,
                t_hi_c: float = 100.0, t_step_c: float = 1.0, op_points: bool = False,
                compliance_v: float = COMPLIANCE_V, trim_state: str | None = None, **kw) -> SimJob:
    """DC temperature sweep t_lo..t_hi (C) at one corner and supply; ``op_points``: a fresh op at
    every temperature instead (no continuation from the previous point: the schematic form, ~0.3 s
    a point; the extracted netlist takes minutes per fresh op and keeps the two-way sweep).
    The outputs are held at VDD/2, and again at the compliance limit (sinks at compliance_v,
    sources at VDD - compliance_v: ``comp*`` tables) for the delivered-current rows."""
    cond = Condition(corner, None, vdd_v)
    comp = {"vsnk_comp_v": round(compliance_v, 4), "vsrc_comp_v": round(vdd_v - compliance_v, 4)}
    # trim_state: None (a DUT without a trim), 'default' (every DAC at its default code: the
    # untrimmed block) or 'trimmed' (the codes the trim bench chose at this corner, in kw['codes'])
    meta = {"compliance_v": compliance_v, "trim": trim_state, "codes": kw.get("codes")}
    extra = f"_{trim_state}" if trim_state else ""
    if op_points:
        temps = [round(float(t), 4) for t in np.arange(t_lo_c, t_hi_c + t_step_c / 2, t_step_c)]
        files = [f"{kind}_{k}.txt" for k in range(len(temps)) for kind in ("ports", "nodes", "comp")]
        return _job("dc_temp", cond, dut_text, files, extra, meta=meta | {"temps_c": temps},
                    t_start_c=t_lo_c, t_stop_c=t_hi_c, t_step_c=t_step_c, temps_c=temps, **comp, **kw)
    return _job("dc_temp", cond, dut_text, ["ports.txt", "nodes.txt", "ports_up.txt", "comp.txt"], extra,
                meta=meta, t_start_c=t_lo_c, t_stop_c=t_hi_c, t_step_c=t_step_c, temps_c=[], **comp, **kw)


def trim_dacs(ports: list[str]) -> list[dict]:
    """The DACs of a DUT's trim ports: name ('trimi'), bit nets (LSB first), code count, default
    code (2^(bits-1), sim/netlist.default_trim_codes)."""
    defaults = default_trim_codes(ports)
    out = []
    for name, default in defaults.items():
        nets = sorted((p.lower() for p in ports if p.upper().startswith(name) and p[len(name):].isdigit()),
                      key=lambda n: int(n[len(name):]))
        out.append({"name": name.lower(), "nets": nets, "codes": 2 ** len(nets), "default": default})
    return out


TRIM_QUANTITY = {"trimi": "imaster", "trimv": "vref"}   # what each DAC trims (a _port_currents key)


def trim_job(dut_text: str, cond: Condition, targets: dict, **kw) -> SimJob:
    """The trim procedure at one corner (cond: the trim point, 27 C and the nominal supply): every
    code of each DAC, the other at its default (benches/trim.sp.j2). targets: {'trimi': A, 'trimv': V}."""
    ports = trim_ports(dut_text)
    dacs = trim_dacs(ports)
    files = [f"{d['name']}_{c}.txt" for d in dacs for c in range(d["codes"])]
    return _job("trim", cond, dut_text, files, meta={"dacs": dacs, "targets": dict(targets)}, dacs=dacs,
                trim=[(p.lower(), 0) for p in ports], **kw)


def dac_figures(y: np.ndarray, default: int, target: float) -> dict:
    """Code sweep y (per code, SI) of one DAC -> the trim's choice and the DAC's quality.

    LSB = (y[last] - y[0]) / (codes - 1) (end-point LSB, signed: the design's codes raise the
    quantity); step_min = smallest y[k+1] - y[k] over |LSB| (> 0: monotonic, rising); DNL_k =
    (y[k+1] - y[k]) / LSB - 1; INL_k = (y[k] - (y[0] + k LSB)) / LSB; code = the code nearest the
    target; margins (%): how far the range reaches beyond the target at each end."""
    y = np.asarray(y, float)
    n = len(y)
    lsb = (y[-1] - y[0]) / (n - 1)
    steps = np.diff(y) / abs(lsb) if lsb != 0 else np.full(n - 1, -math.inf)
    dnl = np.diff(y) / lsb - 1 if lsb != 0 else np.full(n - 1, math.inf)
    inl = (y - (y[0] + lsb * np.arange(n))) / lsb if lsb != 0 else np.full(n, math.inf)
    code = int(np.argmin(np.abs(y - target)))
    up, down = (y[-1] / target - 1) * 100, (1 - y[0] / target) * 100
    return {"y": y, "code": code, "trimmed": float(y[code]), "untrimmed": float(y[default]),
            "default": default, "lsb": float(lsb), "lsb_pct": float(lsb / y[default] * 100),
            "step_min_lsb": float(np.min(steps)), "dnl_max_lsb": float(np.max(np.abs(dnl))),
            "inl_max_lsb": float(np.max(np.abs(inl))), "dnl": dnl, "inl": inl,
            "up_pct": float(up), "down_pct": float(down), "margin_pct": float(min(up, down)),
            "error_pct": float((y[code] / target - 1) * 100)}


def measure_trim(res: SimResult) -> dict:
    """Per DAC (by name): the code sweep's figures (dac_figures) and whether every code regulated."""
    out = {}
    targets = res.job.meta["targets"]
    for d in res.job.meta["dacs"]:
        tabs = [_port_currents(res.tables[f"{d['name']}_{c}.txt"]) for c in range(d["codes"])]
        y = np.array([float(t[TRIM_QUANTITY[d['name']]][0]) for t in tabs])
        ok = all(bool(regulation_ok(t["vref"][:1], t["imaster"][:1], np.array([t[n][:1] for n in OUTPUTS]))[0])
                 for t in tabs)
        out[d["name"]] = dac_figures(y, d["default"], targets[d["name"]]) | {"ok": ok}
    return out


def trim_table(trim_detail: list) -> list[dict]:
    """One row per trim corner and DAC (the trim bench's detail): the code it needs, untrimmed and
    trimmed value, LSB, DNL/INL and the range's reach beyond the target."""
    out = []
    for item in trim_detail:
        for name, f in item["m"].items():
            out.append({"corner": item["cond"].corner.name, "vdd_v": item["cond"].vdd_v, "dac": name.upper(), "code": f["code"],
                        "codes": len(f["y"]), "default": f["default"], "untrimmed": f["untrimmed"],
                        "trimmed": f["trimmed"], "error_pct": f["error_pct"], "lsb_pct": f["lsb_pct"],
                        "dnl_lsb": f["dnl_max_lsb"], "inl_lsb": f["inl_max_lsb"], "step_min_lsb": f["step_min_lsb"],
                        "down_pct": f["down_pct"], "up_pct": f["up_pct"]})
    return out


def format_trim_table(rows: list[dict]) -> str:
    """Markdown table of trim_table rows."""
    lines = ["| DAC | corner | code needed | untrimmed | trimmed | error | LSB | smallest step | max abs DNL "
             "| max abs INL | reach (below..above the target) |", "|---|---|---|---|---|---|---|---|---|---|---|"]
    for r in rows:
        unit, k = ("uA", 1e6) if r["dac"] == "TRIMI" else ("V", 1.0)
        lines.append(f"| {r['dac']} | {r['corner']} | {r['code']} of 0..{r['codes'] - 1} (default {r['default']}) "
                     f"| {r['untrimmed'] * k:.4g} {unit} | {r['trimmed'] * k:.4g} {unit} | {r['error_pct']:+.2f} % "
                     f"| {r['lsb_pct']:.2f} % | {r['step_min_lsb']:.3f} LSB | {r['dnl_lsb']:.3f} LSB | {r['inl_lsb']:.3f} LSB "
                     f"| -{r['down_pct']:.1f} .. +{r['up_pct']:.1f} % |")
    return "\n".join(lines)


def trim_codes(trim_results: list) -> dict:
    """{corner: {'TRIMI': code, 'TRIMV': code}} from the trim jobs that ran (a failed one is left
    out: its corner's benches then run at the default codes, and the trim rows say so)."""
    out = {}
    for res in trim_results:
        if isinstance(res, FailedRun):
            continue
        m = measure_trim(res)
        out[res.job.meta["cond"].corner] = {name.upper(): f["code"] for name, f in m.items()}
    return out


def mc_job(dut_text: str, vdd_v: float, temp_c: float = T_REF_C, n_runs: int = 40, seed: int = 1,
           corner: Corner | None = None, run_s: float = 20.0, **kw) -> SimJob:
    """Fixed-seed mismatch Monte Carlo (n_runs op points in one ngspice process); run_s: the
    timeout's allowance per run (s)."""
    corner = corner or Corner(mismatch=True)
    cond = Condition(corner, temp_c, vdd_v)
    taps = trim_taps(dut_text)
    job = _job("mc", cond, dut_text, [f"mc{x}_{k}.txt" for x in ("", "n") for k in range(1, n_runs + 1)],
               meta={"seed": seed, "taps": taps, "dacs": trim_dacs(trim_ports(dut_text)),
                     "targets": kw.pop("targets", None)}, seed=seed, n_runs=n_runs, **kw)
    job.timeout_s = 60.0 + run_s * n_runs  # every separate npn13G2 instance is simulated: ~1-3 s a run
    return job


def psrr_job(dut_text: str, cond: Condition, **kw) -> SimJob:
    """AC supply rejection of Vref, 10 Hz .. 1 GHz."""
    return _job("psrr", cond, dut_text, ["psrr.txt"], f_start_hz=10, f_stop_hz=1e9,
                points_per_dec=20, **kw)


def loop_job(probe_text: str, cond: Condition, plus_is_input: bool | None = PROBE_PLUS_IS_INPUT,
             **kw) -> SimJob | None:
    """Tian loop probe at every VLOOP_* source of the DUT (None when it has none)."""
    probes = walk_dut(probe_text)["probes"]
    if not probes:
        return None
    return _job("loop", cond, probe_text, [f"{q['name']}_{m}.txt" for q in probes for m in "vi"],
                meta={"probes": probes, "plus_is_input": plus_is_input}, f_start_hz=1, f_stop_hz=1e10, points_per_dec=20,
                probes=probes, **kw)


RIPPLE_STEPS_PER_EDGE = 5   # maximum time step = edge / 5 (200 ps for the brief's 1 ns edge)


def ripple_job(dut_text: str, cond: Condition, f_hz: float, ripple_v: float = 0.1,
               edge_s: float = 1e-9, **kw) -> SimJob:
    """Square ripple (peak-peak ripple_v, edges edge_s) at f_hz on VDD; long enough for a
    settled mean over the last periods (>= 4 periods and >= 0.5 us). The maximum time step resolves
    the edge (RIPPLE_STEPS_PER_EDGE steps in it): at 1 MHz the old period/20 cap (50 ns) left 196
    time points in 4 us. Measured on the default design, the instantaneous peaks at edge/5, edge/10
    and edge/20 agree within 0.05 % of the current (isrc1 9.40 / 9.41 / 9.41 %)."""
    period = 1.0 / f_hz
    t_stop = max(4 * period, 0.5e-6)
    return _job("ripple", cond, dut_text, ["ripple.txt"], f"_f{f_hz:g}",
                meta={"f_hz": f_hz, "t_stop_s": t_stop, "period_s": period, "edge_s": edge_s,
                      "ripple_v": ripple_v},
                ripple_v=ripple_v, f_hz=f_hz, t_edge_s=edge_s, t_stop_s=t_stop,
                t_step_s=min(period / 200, edge_s / RIPPLE_STEPS_PER_EDGE),
                t_max_s=min(period / 20, edge_s / RIPPLE_STEPS_PER_EDGE), **kw)


def rout_job(dut_text: str, cond: Condition, v_step_v: float = 0.01,
             outputs: tuple[str, ...] = OUTPUTS, compliance_v: float = COMPLIANCE_V, **kw) -> SimJob:
    """Sweep each of ``outputs``: sinks compliance..VDD, sources 0..VDD-compliance, each from its
    held value (VDD/2) down to the start first (rout.sp.j2)."""
    hold = round(cond.vdd_v / 2, 4)
    sweeps = ([{"src": f"V{n[1:].upper()}", "start": compliance_v, "stop": cond.vdd_v, "hold": hold}
               for n in SINKS if n in outputs]
              + [{"src": f"V{n[1:].upper()}", "start": 0.0, "stop": round(cond.vdd_v - compliance_v, 4),
                  "hold": hold} for n in SOURCES if n in outputs])
    files = [f"rout_{s['src'].lower()}{d}.txt" for s in sweeps for d in ("", "_down")]
    return _job("rout", cond, dut_text, files,
                meta={"outputs": [n for n in OUTPUTS if n in outputs]},
                v_step_v=v_step_v, sweeps=sweeps, **kw)


def startup_job(dut_text: str, cond: Condition, ramp_s: float, settle_window_s: float = 60e-6,
                nodeset_zero: bool = False, settle_tol: float = 0.01, **kw) -> SimJob:
    """VDD ramp 0 -> VDD in ramp_s from the all-zero state (UIC), then settle_window_s; settled
    within settle_tol (fraction) of the final value."""
    return _job("startup", cond, dut_text, ["startup.txt"] + (["op.txt"] if nodeset_zero else []),
                f"_r{ramp_s:g}", meta={"ramp_s": ramp_s, "settle_tol": settle_tol}, ramp_s=ramp_s,
                t_stop_s=ramp_s + settle_window_s,
                # step cap: ramp/20 for fast ramps, 100 ns (0.5 % of the 20 us budget) up to
                # ramp/2000 for slow ones (a 1 ms ramp would otherwise take 10^4 steps)
                t_max_s=min(ramp_s / 20, max(100e-9, ramp_s / 2000)),
                pd_high_until_s=0, nodeset_zero=nodeset_zero, **kw)


def pd_job(dut_text: str, cond: Condition, t_release_s: float = 20e-6,
           settle_window_s: float = 40e-6, settle_tol: float = 0.01, **kw) -> SimJob:
    """PD high while VDD ramps (1 us) until t_release, then released: off current and restart."""
    return _job("pd", cond, dut_text, ["startup.txt"],
                meta={"t_release_s": t_release_s, "settle_tol": settle_tol},
                ramp_s=1e-6, t_stop_s=t_release_s + settle_window_s, t_max_s=100e-9,
                pd_high_until_s=t_release_s, nodeset_zero=False, **kw)


@dataclass
class Plan:
    """Conditions of one suite run."""

    corners: list[Corner]
    temps_c: list[float]
    vdds_v: list[float]
    mc_runs: int = 40
    mc_seed: int = 1
    solver: str = ""           # extra .options words of every deck (EXTRACTED_SOLVER on extracted netlists)
    ripple_hz: tuple[float, ...] = (50e6, 1e6)
    ripple_v: float = 0.1          # peak-peak ripple on VDD (V) and its edge time (s)
    ripple_edge_s: float = 1e-9
    ramps_s: tuple[float, ...] = (1e-6, 10e-6, 100e-6, 1e-3)
    settle_tol: float = 0.01       # start-up: settled within this fraction of the final value
    compliance_v: float = COMPLIANCE_V
    tran_corners: list[Corner] | None = None  # corners of ripple/rout/startup/pd (None: all)
    tran_pairs: list[tuple[float, float]] | None = None  # (temp C, vdd V) of those (None: all)
    mc_vdds_v: list[float] | None = None  # supplies of the Monte Carlo runs (None: all)
    mc_run_s: float = 20.0  # Monte Carlo timeout allowance per run (s); extracted runs take 20-45 s each
    dc_step_c: float = 5.0  # 23 points over -10..100 C; a 290-BJT core costs ~1 s per point
    dc_op_points: bool = True  # a fresh op per temperature (schematic); False: two-way sweeps
    rout_step_v: float = 0.01
    rout_outputs: tuple[str, ...] = OUTPUTS

    ac_conditions: list[Condition] | None = None  # conditions of the AC/transient benches (None: all)
    vdd_nom_v: float = 1.2         # the trim point's supply (with 27 C)
    trim_targets: dict = field(default_factory=lambda: {"trimi": IMASTER_NOM_A, "trimv": VREF_NOM_V})

    def conditions(self) -> list[Condition]:
        if self.ac_conditions is not None:
            return list(self.ac_conditions)
        return [Condition(c, t, v) for c in self.corners for t in self.temps_c for v in self.vdds_v]


def short_corners(names: list[str] | None = None) -> list[Corner]:
    """The short form's AC/transient corners: the spec's ``design.corners.short`` (default: typical
    plus two extreme combinations, slow MOS / worst HBT+RES and the opposite)."""
    return [Corner.parse(n) for n in (names or DEFAULT_CORNERS["short"])]


def short_dc_corners(short: list[str] | None = None, extra: list[str] | None = None) -> list[Corner]:
    """The short form's DC corners: the short corners plus the spec's ``design.corners.short_dc``
    (default: the HBT/RES anti-correlated pairs; they set the box TC, since a VBE corner shift tilts
    VBE's slope by dVBE/T, and the Imaster window in the full form, which the three short corners
    never visit: 45 ppm/C at ss/wcs/bcs was found only there)."""
    ac = short_corners(short)
    return ac + [c for c in (Corner.parse(n) for n in (extra or DEFAULT_CORNERS["short_dc"])) if c not in ac]


def build_jobs(dut_text: str, probe_text: str, plan: Plan, title: str = "bias_top",
               nodeset: dict | None = None, codes: dict | None = None) -> list[SimJob]:
    """Every job of the suite (dc_temp, mc, psrr, loop, ripple, rout, startup, pd).

    codes: {corner: {'TRIMI': c, 'TRIMV': c}}, the trim bench's choice per corner, for a DUT with
    trim DACs: the DC bench then runs twice per corner and supply, at the default codes (the
    untrimmed block: the Vref rows) and at the corner's codes (the master-current and delivered
    rows); every other bench at its corner's codes, the Monte Carlo at the default codes (each
    run's own trim is computed from its taps: mc_trim)."""
    kw = {"title": title, "nodeset": nodeset, "solver": plan.solver}
    has_trim = bool(trim_ports(dut_text))

    def at(corner):
        return {"codes": (codes or {}).get(corner)} if has_trim else {}
    # Monte Carlo keeps every separate instance (mismatch is drawn per instance); every other
    # bench simulates identical parallel npn13G2 units as one instance with m=count (exact
    # without mismatch, ~10x faster; sim/netlist.py).
    mc_text = dut_text
    dut_text, probe_text = collapse_parallel(dut_text), collapse_parallel(probe_text)
    # the DC sweep covers the plan's temperature range (the spec's temp_min_c..temp_max_c)
    t_lo, t_hi = min(plan.temps_c), max(plan.temps_c)
    # DC temperature points take no 27 C nodesets (from a 27 C guess at -10 C a sweep landed 9 mV
    # off): fresh ops per temperature on the schematic, two-way sweeps on the extracted netlist
    states = (("default", lambda c: {}), ("trimmed", at)) if has_trim else ((None, lambda c: {}),)
    jobs = [dc_temp_job(dut_text, c, v, t_lo, t_hi, plan.dc_step_c, plan.dc_op_points,
                        plan.compliance_v, trim_state=state, **(kw | {'nodeset': None} | codes_of(c)))
            for c in plan.corners for v in plan.vdds_v for state, codes_of in states]
    t_mc = T_REF_C if T_REF_C in plan.temps_c else plan.temps_c[0]
    # Monte Carlo ops start without nodesets: with them one draw of 40 (seed 1, 1.2 V) found no
    # operating point (gmin and source stepping failed); without, all 40 converge at every supply
    jobs += [mc_job(mc_text, v, t_mc, plan.mc_runs, plan.mc_seed, run_s=plan.mc_run_s,
                    **(kw | {'nodeset': None, 'targets': plan.trim_targets}))
             for v in (plan.mc_vdds_v or plan.vdds_v)]
    for cond in plan.conditions():
        kc = kw | at(cond.corner)
        jobs.append(psrr_job(dut_text, cond, **kc))
        if (job := loop_job(probe_text, cond, **kc)) is not None:
            jobs.append(job)
        if plan.tran_corners is not None and cond.corner not in plan.tran_corners:
            continue
        if plan.tran_pairs is not None and (cond.temp_c, cond.vdd_v) not in plan.tran_pairs:
            continue
        jobs += [ripple_job(dut_text, cond, f, plan.ripple_v, plan.ripple_edge_s, **kc)
                 for f in plan.ripple_hz]
        jobs.append(rout_job(dut_text, cond, plan.rout_step_v, plan.rout_outputs, plan.compliance_v, **kc))
        jobs += [startup_job(dut_text, cond, r, nodeset_zero=(k == 0), settle_tol=plan.settle_tol, **kc)
                 for k, r in enumerate(plan.ramps_s)]
        jobs.append(pd_job(dut_text, cond, settle_tol=plan.settle_tol, **kc))
    return jobs


def trim_jobs(dut_text: str, plan: Plan, title: str = "bias_top", nodeset: dict | None = None) -> list[SimJob]:
    """The trim procedure (trim_job) at every corner the suite visits, at 27 C and the nominal
    supply; none for a DUT without trim DACs."""
    if not trim_ports(dut_text):
        return []
    corners = list(dict.fromkeys(list(plan.corners) + [c.corner for c in plan.conditions()]))
    kw = {"title": title, "nodeset": nodeset, "solver": plan.solver}
    return [trim_job(collapse_parallel(dut_text), Condition(c, T_REF_C, plan.vdd_nom_v), plan.trim_targets, **kw)
            for c in corners]


# ---------------------------------------------------------------------------------------------
# Per-job measurements -> points {row_id: value} tagged with 'where'
# ---------------------------------------------------------------------------------------------
def measure_dc_temp(res: SimResult, npn: list[dict]) -> dict:
    """Vref(T), master current(T), Iq(T), regulation flags (branch currents, Vref, and the OTA
    loop errors where the nodes are visible), junction maximum, box TC."""
    tab, nodes, comp = dc_temp_tables(res)
    pc = _port_currents(tab)
    temp = tab["temp-sweep"]
    iouts = np.array([pc[n] for n in OUTPUTS])
    pc_comp = _port_currents(comp)
    iouts_comp = np.array([np.interp(temp, comp["temp-sweep"], pc_comp[n]) for n in OUTPUTS])
    ok = regulation_ok(pc["vref"], pc["imaster"], iouts)
    lerr = loop_error_v(nodes)
    if lerr is not None:
        ok &= lerr < LOOP_ERROR_MAX_V
    disagree = sweep_disagreement_v(tab, res.tables.get("ports_up.txt"))   # zeros for op points
    ok &= disagree <= SWEEP_AGREE_V
    jmax, seen = npn_junction_max_v(nodes, npn)
    return {"loop_error_v": lerr, "sweep_disagree_v": disagree, "temp_c": temp, "vref": pc["vref"],
            "imaster": pc["imaster"], "iq": pc["iq"], "iouts": iouts, "iouts_comp": iouts_comp,
            "compliance_v": res.job.meta.get("compliance_v", COMPLIANCE_V), "ok": ok,
            "box_tc_ppm": box_tc_ppm(temp, pc["vref"]),
            "npn_junction_max_v": jmax, "npn_seen": seen}


def dc_temp_tables(res: SimResult) -> tuple[dict, dict, dict]:
    """(ports, nodes, compliance ports) tables of a dc_temp job in ascending temperature
    ('temp-sweep' column): the hot-to-cold sweeps reordered, or the per-temperature op files stacked."""
    temps = res.job.meta.get("temps_c")
    if temps:
        def stack(kind):
            rows = [res.tables[f"{kind}_{k}.txt"] for k in range(len(temps))]
            return {n: np.array([float(r[n][0]) for r in rows]) for n in rows[0]} | \
                {"temp-sweep": np.array(temps, float)}
        return stack("ports"), stack("nodes"), stack("comp")

    def ascending(name):
        tab = res.tables[name]
        order = np.argsort(tab["temp-sweep"])      # the sweeps run hot to cold
        return {k: np.asarray(v)[order] for k, v in tab.items()}
    return ascending("ports.txt"), ascending("nodes.txt"), ascending("comp.txt")


SWEEP_AGREE_V = 1e-3   # Vref of the hot-to-cold and cold-to-hot sweeps must agree to 1 mV at every point


def sweep_disagreement_v(down: dict, up: dict | None) -> np.ndarray:
    """|Vref(down sweep) - Vref(up sweep)| (V) at the temperatures of ``down`` (ascending); zeros
    when the deck made no second sweep."""
    if up is None:
        return np.zeros_like(down["temp-sweep"])
    return np.abs(down["v(vref)"] - np.interp(down["temp-sweep"], up["temp-sweep"], up["v(vref)"]))


def measure_mc(res: SimResult) -> dict:
    """3-sigma of Vref (%), master current (%), copy error of each output (% points), and the
    per-run validity (branch currents, Vref, OTA loop errors)."""
    n_runs = len(res.job.outputs) // 2
    rows = [_port_currents(res.tables[f"mc_{k}.txt"]) for k in range(1, n_runs + 1)]
    vref = np.array([float(r["vref"][0]) for r in rows])
    im = np.array([float(r["imaster"][0]) for r in rows])
    iout = {n: np.array([float(r[n][0]) for r in rows]) for n in OUTPUTS}
    ok = regulation_ok(vref, im, np.array([iout[n] for n in OUTPUTS]))
    no_loop = np.zeros(n_runs, bool)
    for k in range(n_runs):
        lerr = loop_error_v(res.tables[f"mcn_{k + 1}.txt"])
        if lerr is None:      # a run whose OTA inputs are not in its table is not shown to regulate
            no_loop[k] = True
            ok[k] = False
        elif float(lerr[0]) >= LOOP_ERROR_MAX_V:
            ok[k] = False
    copy = {n: float(3.0 * np.std(copy_error_pct(iout[n], im), ddof=1)) for n in OUTPUTS}  # % points
    out = {"vref": vref, "imaster": im, "iout": iout, "ok": ok,
           "vref_3sigma_pct": three_sigma_pct(vref), "imaster_3sigma_pct": three_sigma_pct(im),
           "copy_3sigma_pct": copy, "loop_error_missing": int(no_loop.sum())}
    if res.job.meta.get("taps"):
        nodes = [res.tables[f"mcn_{k}.txt"] for k in range(1, n_runs + 1)]
        try:
            out["trim"] = mc_trim(res.job.meta, nodes, vref, im)
        except ToolError as exc:         # a tap node the run did not write: the trimmed row fails
            out["trim_error"] = str(exc)
    return out


TAP_CHECK_V = 1e-4   # the default code's tap against the pin, every Monte Carlo run


def _node(table: dict, name: str) -> float:
    """A DUT node's voltage in a Monte Carlo run's all-node table; ToolError when the table lacks it
    (a tap the netlist does not name is never read as 0 V)."""
    if name.upper() == "VSS":
        return 0.0
    col = table.get(f"v(xdut.{name.lower()})", table.get(f"xdut.{name.lower()}"))
    if col is None:
        raise ToolError(f"Monte Carlo trim: node {name} of the DUT is not in the run's node table")
    return float(col[0])


def mc_trim(meta: dict, nodes: list[dict], vref: np.ndarray, imaster: np.ndarray) -> dict:
    """The trim procedure per Monte Carlo run, from that run's own operating point (taps carry no DC
    current, so every code's value is read at once): Vref(c) = V(TRIMV tap c), exactly (the pin is
    the tap); Imaster(c) = Imaster * (V(TRIMI tap c) + Vos) / V(vset), Vos = V(vset) - V(vitap) the
    current generator's offset (the OTA forces tap + offset across Rset). The code nearest the
    target is chosen per run; returns the trimmed values, codes and 3-sigma (%)."""
    targets = meta.get("targets") or {"trimi": IMASTER_NOM_A, "trimv": VREF_NOM_V}
    taps = meta["taps"]
    vt = np.array([[_node(n, t) for t in taps["TRIMV"]] for n in nodes])
    it = np.array([[_node(n, t) for t in taps["TRIMI"]] for n in nodes])
    vset = np.array([_node(n, "vset") for n in nodes])
    vitap = np.array([_node(n, "vitap") for n in nodes])
    i_codes = imaster[:, None] * (it + (vset - vitap)[:, None]) / vset[:, None]
    cv = np.argmin(np.abs(vt - targets["trimv"]), axis=1)
    ci = np.argmin(np.abs(i_codes - targets["trimi"]), axis=1)
    rows = np.arange(len(nodes))
    v_tr, i_tr = vt[rows, cv], i_codes[rows, ci]
    return {"vref": v_tr, "imaster": i_tr, "codes_v": cv, "codes_i": ci,
            "vref_3sigma_pct": three_sigma_pct(v_tr), "imaster_3sigma_pct": three_sigma_pct(i_tr),
            # the pin is the default code's tap (no DC current through the mux): reading the taps
            # must reproduce each run's Vref, else the tap names or the code order are wrong
            "tap_check_v": float(np.max(np.abs(vt[:, int(len(taps["TRIMV"]) // 2)] - vref)))}


def measure_loop(res: SimResult, plus_is_input: bool | None = None) -> dict:
    """Phase and gain margin per probe name (vloop_bg -> bg). plus_is_input: probe orientation
    (None: job meta, else auto-detect by the larger low-frequency |T|)."""
    if plus_is_input is None:
        plus_is_input = res.job.meta.get("plus_is_input")
    out = {}
    for q in res.job.meta["probes"]:
        tv, ti = res.tables[f"{q['name']}_v.txt"], res.tables[f"{q['name']}_i.txt"]
        node, src = f"v({q['node']})", f"i({q['vsrc']})"
        f = tv["frequency"].real
        if plus_is_input is None:
            t, plus_in = tian_either_way(tv[node], ti[src])
        else:
            t, plus_in = tian_loop_gain(tv[node], ti[src], plus_is_input), plus_is_input
        pm, gm, fu = margins(f, t)
        out[q["name"].removeprefix("vloop_")] = {"f": f, "t": t, "pm": pm, "gm": gm, "fu": fu,
                                                 "plus_is_input": plus_in}
    return out


RIPPLE_AVG_S = 20e-9   # output currents are judged averaged over 20 ns (see measure_ripple)


def measure_ripple(res: SimResult) -> dict:
    """Peak deviation (%) of Vref, master current and every output from the first edge on.

    Vref is taken as it is (its node carries the filter capacitor). An output current is taken
    averaged over RIPPLE_AVG_S: each 1 ns, 100 mV edge pushes a displacement charge C*dV through the
    drain/well capacitance of a PMOS source (~30 fF -> 3 fC, a 1 ns spike of ~30 % of 10 uA) that
    carries no bias information; what a biased circuit sees is the current averaged over its own
    time constant (>= 20 ns here), and a rectified (average) shift of the bias is what the row
    guards. The instantaneous peak is reported beside it (``dev_inst``)."""
    tab = res.tables["ripple.txt"]
    pc = _port_currents(tab)
    t = tab["time"]
    period = res.job.meta["period_s"]
    t_mean = res.job.meta["t_stop_s"] - 2 * period  # settled value: mean of the last 2 periods
    dev, dev_inst = {}, {}
    for n in ("vref", "imaster") + OUTPUTS:
        dev_inst[n] = ripple_peak_pct(t, pc[n], period / 4, t_mean)
        if n == "vref":
            dev[n] = dev_inst[n]
        else:
            ta, xa = moving_average(t, pc[n], RIPPLE_AVG_S)
            dev[n] = ripple_peak_pct(ta, xa, period / 4, t_mean)
    return {"t": t, "pc": pc, "dev": dev, "dev_inst": dev_inst}


ROUT_AGREE = 1e-3   # the down and up sweeps of an output must agree to 0.1 % of its current


def measure_rout(res: SimResult) -> dict:
    """Output current vs voltage, min |dV/dI| per output, and the largest relative difference of
    the up sweep from the down sweep (``disagree``) at the voltages both cover."""
    out = {}
    for n in res.job.meta.get("outputs", OUTPUTS):
        src = f"rout_v{n[1:]}"
        tab, down = res.tables[f"{src}.txt"], res.tables[f"{src}_down.txt"]
        v = tab["v-sweep"] if "v-sweep" in tab else next(iter(tab.values()))
        vd = down["v-sweep"] if "v-sweep" in down else next(iter(down.values()))
        i, i_down = _port_currents(tab)[n], _port_currents(down)[n]
        order = np.argsort(vd)
        both = v <= vd.max() + 1e-9
        disagree = float(np.max(np.abs(i[both] - np.interp(v[both], vd[order], i_down[order])))
                         / np.max(np.abs(i))) if both.any() else 0.0
        out[n] = {"v": v, "i": i, "rout_min": rout_min_ohm(v, i), "disagree": disagree}
    return out


def measure_startup(res: SimResult, t_ref_s: float, tol: float = 0.01) -> dict:
    """Settling time of Vref and master current after t_ref (band: tol of the final value), final
    validity."""
    tab = res.tables["startup.txt"]
    pc = _port_currents(tab)
    t = tab["time"]
    ok_end = bool(regulation_ok(pc["vref"][-1:], pc["imaster"][-1:],
                                np.array([pc[n][-1:] for n in OUTPUTS]))[0])
    ts = startup_settle_s(t, pc["vref"], pc["imaster"], t_ref_s, ok_end, tol)
    out = {"t": t, "pc": pc, "settle_s": ts, "ok_end": ok_end}
    if "op.txt" in res.tables:
        op = _port_currents(res.tables["op.txt"])
        out["op_ok"] = bool(regulation_ok(op["vref"], op["imaster"],
                                          np.array([op[n] for n in OUTPUTS]))[0])
    return out


# ---------------------------------------------------------------------------------------------
# Aggregation into spec rows
# ---------------------------------------------------------------------------------------------
def _row(points: list[tuple[float, str]], worst: str, failed: list[str] | None = None) -> dict:
    """Row from (value, where) points; worst = 'max' | 'min' | 'far:<nominal>'. ``failed``: where
    runs of this row failed (the checker then reports the row as 'runs failed', never PASS)."""
    vals = [{"value": float(v), "where": w} for v, w in points]
    extra = {"failed": list(failed)} if failed else {}
    if not vals:
        return {"value": math.nan, "where": "no data", "values": []} | extra
    arr = np.array([p["value"] for p in vals])
    if worst == "max":
        k = int(np.nanargmax(arr)) if not np.all(np.isnan(arr)) else 0
    elif worst == "min":
        k = int(np.nanargmin(arr)) if not np.all(np.isnan(arr)) else 0
    else:
        nom = float(worst.split(":")[1])
        k = int(np.nanargmax(np.abs(arr - nom)))
    row = {"value": vals[k]["value"], "where": vals[k]["where"], "values": vals} | extra
    if worst.startswith("far"):
        kmin, kmax = int(np.nanargmin(arr)), int(np.nanargmax(arr))
        row["min"], row["min_where"] = vals[kmin]["value"], vals[kmin]["where"]
        row["max"], row["max_where"] = vals[kmax]["value"], vals[kmax]["where"]
    return row


# The measured keys each bench kind feeds: a run of that kind that failed (no result, no
# convergence) makes each of them 'runs failed' in the table, never a value past a limit.
FEEDS = {
    "dc_temp": ("vref_v", "box_tc_ppm", "imaster_a", "imaster_temp_pct", "iq_a", "iout_a",
                "npn_junction_max_v", "dc_regulation_ok", "imaster_untrimmed_a", "vref_trimmed_v"),
    "trim": ("trim_step_min_lsb", "trim_range_margin_pct", "trim_dnl_lsb", "trim_inl_lsb"),
    "mc": ("vref_mismatch_3sigma_pct", "imaster_mismatch_3sigma_pct", "copy_err_3sigma_pct",
           "vref_trimmed_3sigma_pct"),
    "psrr": ("psrr_10k_db", "psrr_10m_db"),
    "loop": ("pm_bg_deg", "pm_cg_deg", "gm_bg_db", "gm_cg_db"),
    "ripple": ("ripple_vref_pct", "ripple_iout_pct", "ripple_iout_inst_pct"),
    "rout": ("rout_min_ohm",),
    "startup": ("startup_s", "zero_state_ok"),
    "pd": ("pd_current_a", "startup_s", "zero_state_ok"),
}
ROW_KEYS = tuple(dict.fromkeys(k for keys in FEEDS.values() for k in keys))
# the rows judged on the block after its trim (the DC bench at the trim bench's codes)
TRIMMED_KEYS = ("imaster_a", "iout_a", "vref_trimmed_v", "imaster_temp_pct")
# The worst point each measured key is reduced to (_row): the point farthest from the nominal for the
# windows (their min and max ride along), the least for rows with a lower limit, else the greatest.
ROW_WORST = {"vref_v": f"far:{VREF_NOM_V}", "imaster_a": f"far:{IMASTER_NOM_A}",
             "vref_trimmed_v": f"far:{VREF_NOM_V}", "imaster_untrimmed_a": f"far:{IMASTER_NOM_A}",
             "trim_step_min_lsb": "min", "trim_range_margin_pct": "min",
             "iout_a": f"far:{IOUT_NOM_A}", "psrr_10k_db": "min",
             "psrr_10m_db": "min", "pm_bg_deg": "min", "pm_cg_deg": "min", "gm_bg_db": "min",
             "gm_cg_db": "min", "rout_min_ohm": "min", "zero_state_ok": "min", "dc_regulation_ok": "min"}


def row_worst(key: str) -> str:
    """How aggregate reduces a measured key's points: 'far:<nominal>', 'min' or 'max'."""
    return ROW_WORST.get(key, "max")


PSRR_LF_HZ, PSRR_HF_HZ = 1e4, 1e7   # the brief's "at 10 kHz" and "at 10 MHz"


def margin_point(r: dict, where: str) -> tuple[float, str]:
    """(phase margin, where) of one loop: a loop gain that never crosses unity in the swept band
    (|T| > 1 throughout) or that is below unity from the start has no phase margin: -inf, with
    the reason, a FAIL of the row (never +inf, which would pass a >= limit)."""
    if math.isfinite(r["fu"]):
        return r["pm"], where
    if r["pm"] == -math.inf:
        return -math.inf, f"{where}: loop gain below 1 at the lowest frequency (no regulation)"
    return -math.inf, f"{where}: no crossover (|T| > 1 over the whole swept band)"


def aggregate(results: list[SimResult], npn: list[dict]) -> tuple[dict, dict]:
    """Spec rows and the per-job measurements (for plots) from all suite results."""
    pts: dict[str, list] = {k: [] for k in ROW_KEYS}
    fails: dict[str, list[str]] = {k: [] for k in ROW_KEYS}
    detail: dict[str, list] = {}
    for res in results:
        meta = res.job.meta
        kind, cond = meta["kind"], meta["cond"]
        if isinstance(res, FailedRun):
            # a run that did not finish (e.g. 'timestep too small' in a transient) leaves its rows
            # without a figure: 'runs failed', never a silent pass and never a caught fault
            for key in FEEDS[kind]:
                if key == "imaster_temp_pct" and cond.corner != Corner():
                    continue
                fails[key].append(f"{cond.where()}: {kind} run failed ({res.error[:80]})")
            continue
        if kind == "dc_temp":
            m = measure_dc_temp(res, npn)
            state = meta.get("trim")      # None: no trim DACs; 'default' or 'trimmed'
            if state == "trimmed":
                codes = meta.get("codes") or {}
                cw = (f", trimmed (TRIMI {codes['TRIMI']}, TRIMV {codes['TRIMV']})" if codes
                      else ", trim bench failed: default codes")
                if not codes:   # the block ran untrimmed: its figures are no trimmed figures
                    for key in TRIMMED_KEYS:
                        fails[key].append(f"{cond.where()}: the trim bench gave no codes at this corner, "
                                          f"so the 'trimmed' DC run held the default codes")
            else:
                cw = ", default codes" if state == "default" else ""
            for k in np.where(~m["ok"])[0]:
                why = (f" (up/down sweeps differ by {m['sweep_disagree_v'][k] * 1e3:.1f} mV)"
                       if m["sweep_disagree_v"][k] > SWEEP_AGREE_V else "")
                pts["dc_regulation_ok"].append((0, cond.where(m["temp_c"][k]) + cw + why))
            if m["ok"].all():
                pts["dc_regulation_ok"].append((1, cond.where() + cw))
            # the Vref rows are untrimmed (the brief); the master current and the delivered copies
            # are judged after the trim, with the untrimmed master current beside them
            vref_key = "vref_trimmed_v" if state == "trimmed" else "vref_v"
            i_key = "imaster_untrimmed_a" if state == "default" else "imaster_a"
            for x, t in zip(m["vref"], m["temp_c"]):
                pts[vref_key].append((x, cond.where(t) + cw))
            for x, t in zip(m["imaster"], m["temp_c"]):
                pts[i_key].append((x, cond.where(t) + cw))
                if state is None:   # a block without trim DACs is its own untrimmed figure
                    pts["imaster_untrimmed_a"].append((x, cond.where(t) + ", no trim DACs"))
            if state != "default":
                pts["iout_a"] += [(x, w + cw) for x, w in delivered_points(m, cond)]
            k = int(np.argmax(m["iq"]))
            pts["iq_a"].append((m["iq"][k], cond.where(m["temp_c"][k]) + cw))
            pts["box_tc_ppm"].append((m["box_tc_ppm"], cond.where() + cw))
            if not m["ok"].all():   # a box TC over points out of regulation is no box TC
                bad = ", ".join(f"{t:g}" for t in m["temp_c"][~m["ok"]][:4])
                fails["box_tc_ppm"].append(f"{cond.where()}{cw}: not regulating at {bad} C")
            if m["npn_seen"] < len(npn):  # never a silent pass on devices whose nodes are missing
                fails["npn_junction_max_v"].append(
                    f"{cond.where()}: {len(npn) - m['npn_seen']} of {len(npn)} npn13G2 not "
                    f"measurable (nodes not in the table)")
            elif npn:
                pts["npn_junction_max_v"].append((m["npn_junction_max_v"], cond.where() + cw))
            if m["loop_error_v"] is None:
                pts["dc_regulation_ok"].append((0, f"{cond.where()}: OTA loop error not measurable "
                                                   f"(nodes {LOOP_ERROR_PAIRS} not in the table)"))
            if cond.corner == Corner() and state != "default":
                i27 = float(np.interp(T_REF_C, m["temp_c"], m["imaster"]))
                dev = np.abs(m["imaster"] / i27 - 1) * 100
                k = int(np.argmax(dev))
                pts["imaster_temp_pct"].append((dev[k], cond.where(m["temp_c"][k]) + cw))
        elif kind == "trim":
            m = measure_trim(res)
            for name, f in m.items():
                w = f"{name.upper()} at {cond.corner.name}: code {f['code']} of 0..{len(f['y']) - 1}"
                pts["trim_step_min_lsb"].append((f["step_min_lsb"], w))
                pts["trim_range_margin_pct"].append((f["margin_pct"], w + f" (reach {-f['down_pct']:+.1f}.."
                                                                          f"{f['up_pct']:+.1f} % of the target)"))
                pts["trim_dnl_lsb"].append((f["dnl_max_lsb"], w))
                pts["trim_inl_lsb"].append((f["inl_max_lsb"], w))
                if not f["ok"]:
                    for key in FEEDS["trim"]:
                        fails[key].append(f"{w}: a code did not regulate")
        elif kind == "mc":
            m = measure_mc(res)
            where = cond.where() + f", seed {meta['seed']}, {len(m['vref'])} runs"
            pts["vref_mismatch_3sigma_pct"].append((m["vref_3sigma_pct"], where))
            if "trim_error" in m:
                fails["vref_trimmed_3sigma_pct"].append(f"{where}: {m['trim_error']}")
            if "trim" in m:
                t = m["trim"]
                if t["tap_check_v"] > TAP_CHECK_V:
                    fails["vref_trimmed_3sigma_pct"].append(
                        f"{where}: the default TRIMV tap differs from the VREF pin by {t['tap_check_v'] * 1e3:.2f} mV")
                pts["vref_trimmed_3sigma_pct"].append(
                    (t["vref_3sigma_pct"], where + f", each run trimmed (TRIMV codes {int(t['codes_v'].min())}.."
                                                   f"{int(t['codes_v'].max())}, TRIMI {int(t['codes_i'].min())}.."
                                                   f"{int(t['codes_i'].max())})"))
            pts["imaster_mismatch_3sigma_pct"].append((m["imaster_3sigma_pct"], where))
            for n, v in m["copy_3sigma_pct"].items():
                pts["copy_err_3sigma_pct"].append((v, f"{n}, {where}"))
            bad = int((~m["ok"]).sum())
            if bad:   # a 3-sigma over runs that did not regulate is no measured 3-sigma
                why = (f" ({m['loop_error_missing']} without the OTA loop-error nodes in their tables)"
                       if m.get("loop_error_missing") else "")
                for key in FEEDS["mc"]:
                    fails[key].append(f"{where}: {bad} of {len(m['ok'])} MC runs not regulating{why}")
                pts["dc_regulation_ok"].append((0, f"{where}: {bad} MC runs not regulating"))
        elif kind == "psrr":
            tab = res.tables["psrr.txt"]
            f, p = tab["frequency"].real, psrr_db(tab["v(vref)"])
            m = {"f": f, "psrr": p}
            pts["psrr_10k_db"].append((interp_log(f, p, PSRR_LF_HZ), cond.where()))
            pts["psrr_10m_db"].append((interp_log(f, p, PSRR_HF_HZ), cond.where()))
        elif kind == "loop":
            m = measure_loop(res)
            for name, r in m.items():
                if f"pm_{name}_deg" in pts:
                    pts[f"pm_{name}_deg"].append(margin_point(r, cond.where()))
                    pts[f"gm_{name}_db"].append((r["gm"], cond.where()))
        elif kind == "ripple":
            m = measure_ripple(res)
            w = cond.where() + f", {meta['f_hz'] / 1e6:g} MHz"
            pts["ripple_vref_pct"].append((m["dev"]["vref"], w))
            for n in OUTPUTS:
                pts["ripple_iout_pct"].append((m["dev"][n], f"{n}, {w}"))
                pts["ripple_iout_inst_pct"].append((m["dev_inst"][n], f"{n}, {w}"))
        elif kind == "rout":
            m = measure_rout(res)
            for n, r in m.items():
                pts["rout_min_ohm"].append((r["rout_min"], f"{n}, {cond.where()}"))
                if r["disagree"] > ROUT_AGREE:   # a sweep that carried a non-converged point
                    fails["rout_min_ohm"].append(f"{n}, {cond.where()}: up/down sweeps differ by "
                                                 f"{r['disagree'] * 100:.2f} % of the current")
        elif kind == "startup":
            m = measure_startup(res, meta["ramp_s"], meta.get("settle_tol", 0.01))
            w = cond.where() + f", ramp {meta['ramp_s']:g} s"
            pts["startup_s"].append((m["settle_s"], w))
            pts["zero_state_ok"].append((1 if m["ok_end"] else 0, w))
            if "op_ok" in m:
                pts["zero_state_ok"].append((1 if m["op_ok"] else 0, cond.where() + ", DC op from 0 V nodeset"))
        elif kind == "pd":
            m = measure_startup(res, meta["t_release_s"], meta.get("settle_tol", 0.01))
            t, isup = m["t"], m["pc"]["isupply"]
            sel = (t > 0.5 * meta["t_release_s"]) & (t < meta["t_release_s"])
            pts["pd_current_a"].append((float(np.max(np.abs(isup[sel]))), cond.where()))
            pts["startup_s"].append((m["settle_s"], cond.where() + ", PD release"))
            pts["zero_state_ok"].append((1 if m["ok_end"] else 0, cond.where() + ", PD release"))
        else:  # pragma: no cover
            continue
        detail.setdefault(kind, []).append({"cond": cond, "meta": meta, "m": m})
    rows = {k: _row(v, row_worst(k), fails[k]) for k, v in pts.items()}
    return rows, detail


def delivered_points(m: dict, cond: Condition) -> list[tuple[float, str]]:
    """(current, where) of every output at every temperature of a dc_temp measurement: held at
    VDD/2 and at its compliance limit (sinks at the compliance voltage, sources at VDD minus it)."""
    hold_v, comp_v = cond.vdd_v / 2, m["compliance_v"]
    out = []
    for j, n in enumerate(OUTPUTS):
        v_comp = comp_v if n in SINKS else cond.vdd_v - comp_v
        for label, table in ((f"{hold_v:.3g} V", m["iouts"]), (f"{v_comp:.3g} V", m["iouts_comp"])):
            out += [(float(x), f"{n} at {label}, {cond.where(t)}") for x, t in zip(table[j], m["temp_c"])]
    return out


# Extracted netlists (thousands of ~20 ohm wire resistors beside 10 kOhm segments) are solved with
# KLU: with the default solver the extracted loop bench's op failed gmin and source stepping and its
# transient op ran past 600 s for one node order of the same circuit (another order converged); KLU:
# 6 s. The schematic benches keep the default solver their figures were measured with.
EXTRACTED_SOLVER = "klu"
MC_RUNS = 40                   # the spec row's Monte Carlo (fixed seed), schematic in both forms
MC_RUNS_EXTRACTED_SHORT = 10   # extracted CI form: an extracted run takes 20-45 s


CONDITION_KEYS = ("ramps_s", "ripple_v", "ripple_edge_s", "settle_tol", "compliance_v", "mc_runs",
                  "mc_seed", "temps_c", "vdds_v", "corners", "targets")
# where the conditions leave them out: the brief's temperatures and supplies (min, nom, max)
DEFAULT_TEMPS_C = (-10.0, T_REF_C, 100.0)
DEFAULT_VDDS_V = (1.08, 1.2, 1.32)


def suite_plan(corners: list[Corner], temps: list[float], vdds: list[float], short: bool, view: str,
               mc_runs: int | None = None, mc_seed: int | None = None, full_transients: bool = False,
               default_short: bool = False, conditions: dict | None = None) -> Plan:
    """The conditions and bench settings of one :func:`run_suite` call (see its docstring);
    default_short: the short form's own corners (AC benches at the short corners only);
    conditions: the spec's bench conditions (``flow.bench_conditions``: VDD ramps, ripple amplitude
    and edge, settling band, compliance, Monte Carlo runs and seed, temperatures, supplies (min, nom,
    max) and corner names), else the brief's defaults. Explicit mc_runs / mc_seed win over the
    conditions."""
    cond = dict(conditions or {})
    unknown = set(cond) - set(CONDITION_KEYS)
    if unknown:
        raise ToolError(f"unknown bench condition(s) {sorted(unknown)} (known: {', '.join(CONDITION_KEYS)})")
    cond.pop("temps_c", None)
    spec_vdds = sorted(cond.pop("vdds_v", DEFAULT_VDDS_V))
    vdd_nom = float(spec_vdds[len(spec_vdds) // 2])      # (min, nom, max): the middle one
    ac_corners = short_corners((cond.pop("corners", None) or {}).get("short"))
    targets = cond.pop("targets", None)
    spec_runs = int(cond.pop("mc_runs", MC_RUNS))
    seed = int(mc_seed if mc_seed is not None else cond.pop("mc_seed", 1))
    cond.pop("mc_seed", None)
    plan = Plan(corners, temps, vdds, mc_runs or (MC_RUNS_EXTRACTED_SHORT if short and view == "extracted"
                                                  else spec_runs), seed)
    for key, value in cond.items():
        setattr(plan, key, tuple(value) if key == "ramps_s" else float(value))
    plan.vdd_nom_v = vdd_nom
    if targets:
        plan.trim_targets = dict(targets)
    plan.dc_op_points = view != "extracted"
    if view == "extracted":
        plan.solver = EXTRACTED_SOLVER
        plan.mc_run_s = 90.0   # 21 s a run alone, 43 s with the CI's other jobs on the cores
    if not short and not full_transients:
        plan.tran_corners = [c for c in ac_corners if c in corners] or corners[:1]
    if short and view == "extracted":
        # Extracted CI form (each job costs ~10-30x the schematic's): DC sweeps at every short-form
        # corner at the lowest supply, the AC and transient benches at typ, 27 C, nominal supply.
        plan.vdds_v = [min(vdds)]
        plan.ac_conditions = [Condition(Corner(), T_REF_C, vdd_nom)]
        plan.ramps_s = (min(plan.ramps_s), max(plan.ramps_s))
        plan.ripple_hz = (50e6,)
        plan.mc_vdds_v = [vdd_nom]
        # one sink and one source (all outputs share one layout structure per kind), 20 mV steps:
        # each extracted DC point costs ~2.5 s
        plan.rout_outputs, plan.rout_step_v = ("isnk1", "isrc1"), 0.02
    elif short:
        # CI form: transients at the two stress points (cold at low supply, hot at high supply)
        # and the Monte Carlo at both supply ends (the row's 40 runs each: with the trim DACs the
        # full form read 1.497 % at 1.08 V and 1.504 % at 1.32 V, so one end alone can pass a row
        # the block does not meet); DC benches at every corner, AC benches at the short corners x
        # temperatures x supplies.
        plan.tran_pairs = [(min(temps), min(vdds)), (max(temps), max(vdds))]
        plan.mc_vdds_v = sorted({min(vdds), max(vdds)})   # one run when the plan has one supply
        if default_short:
            plan.ac_conditions = [Condition(c, t, v) for c in ac_corners for t in temps for v in vdds]
    return plan


def resolve_plan(short: bool, view: str = "schematic", conditions: dict | None = None,
                 corners: list[Corner] | None = None, temps: list[float] | None = None,
                 vdds: list[float] | None = None, mc_runs: int | None = None, mc_seed: int | None = None,
                 full_transients: bool = False) -> Plan:
    """The plan of a :func:`run_suite` call without running it: corners, temperatures and supplies
    from the arguments, else from the spec's conditions (short form: the short DC corners and the
    supply ends; full form: the full corner list and min/nom/max), else the brief's defaults."""
    from ..kit.binding import all_process_corners
    cond = conditions or {}
    names = cond.get("corners") or {}
    corners_given = corners
    if not corners:
        corners = (short_dc_corners(names.get("short"), names.get("short_dc")) if short else
                   [Corner.parse(n) for n in names["full"]] if names.get("full") else all_process_corners())
    temps = list(temps or cond.get("temps_c") or DEFAULT_TEMPS_C)
    spec_vdds = list(cond.get("vdds_v") or DEFAULT_VDDS_V)
    vdds = list(vdds or ([min(spec_vdds), max(spec_vdds)] if short else spec_vdds))
    return suite_plan(corners, temps, vdds, short, view, mc_runs, mc_seed, full_transients,
                      default_short=short and corners_given is None, conditions=conditions)


def run_suite(netlist_path: str | Path | None = None, corners: list[Corner] | None = None,
              temps: list[float] | None = None, vdds: list[float] | None = None,
              short: bool = True, work_dir: str | Path = "build/benches/suite",
              view: str = "schematic", dut_params: dict | None = None,
              mc_runs: int | None = None, mc_seed: int | None = None, plots_dir: str | Path | None = None,
              return_detail: bool = False, dut_text: str | None = None,
              probe_text: str | None = None, nodeset: dict | None = None,
              full_transients: bool = False, conditions: dict | None = None,
              kinds: tuple[str, ...] | None = None):
    """Run every bench on a DUT and return ``{row_id: {'value', 'where', 'values', ...}}``.

    DUT: ``netlist_path`` to a ``.sp`` holding ``.subckt bias_top`` (used for every bench; the loop
    bench probes its VLOOP_* sources if any) or to a ``.sp.j2`` template (rendered with
    ``dut_params`` and ``loop_probe=False``, and ``loop_probe=True`` for the loop bench); or the
    texts themselves (``dut_text``, optional ``probe_text``).
    short: typical + two extreme corners (DC also at the anti-correlated HBT/RES pairs),
    -10/27/100 C, 1.08/1.32 V (DC and AC benches), the transients at (-10 C, 1.08 V) and
    (100 C, 1.32 V), one 40-run MC at 1.08 V (the row's own definition; 10 runs on the extracted
    view, whose runs take 20-45 s each); long: all 45 MOS x HBT x RES corners, 1.08/1.2/1.32 V,
    40 MC runs. The spec's conditions (``temps_c``, ``vdds_v`` = (min, nom, max), ``corners`` =
    {full, short, short_dc} names) replace those defaults; explicit corners/temps/vdds override.
    view labels the result (the netlist decides what is simulated); with ``view='extracted'`` and
    no ``probe_text``, the loop bench gets VLOOP_BG/VLOOP_CG spliced in at the OTA output devices
    of the extracted drop-in (verify.pex.insert_loop_probes). On any view, OTA loop-error nodes
    missing from the DC table fail row ``dc_regulation_ok`` and npn13G2 whose nodes are missing
    make ``npn_junction_max_v`` 'runs failed' (never a silent pass).
    nodeset: DC guesses such as ``{'xdut.va': 0.65}``; every DC point is still checked (branch
    currents, Vref, OTA loop errors) and flagged in row ``dc_regulation_ok`` when not regulating.
    full_transients: in the long form, run ripple/rout/start-up/PD at every corner too (by
    default they run at the short-form corners only: they cost ~20x a DC/AC job).
    conditions: the spec's bench conditions (see :func:`suite_plan`).
    kinds: run only these bench kinds (e.g. ``('dc_temp',)``); the rows of the others are empty.
    Row ``_run`` holds the job count, wall time and conditions.
    """
    plan = resolve_plan(short, view, conditions, corners, temps, vdds, mc_runs, mc_seed, full_transients)
    corners, temps = plan.corners, plan.temps_c
    if dut_text is None:
        if netlist_path is None:
            raise ToolError("run_suite needs netlist_path or dut_text")
        dut_text = load_dut(netlist_path, False, dut_params)
        if probe_text is None and str(netlist_path).endswith(".j2"):
            probe_text = load_dut(netlist_path, True, dut_params)
    if probe_text is None and view == "extracted":
        # an extracted drop-in has no VLOOP_* sources: splice them in at the OTA output devices
        from ..verify.pex import insert_loop_probes
        probe_text = insert_loop_probes(dut_text)
    probe_text = probe_text or dut_text
    t0 = time.perf_counter()
    title = f"bias_top [{view}]"
    # stage 1, the trim procedure (DUTs with trim DACs): each corner's codes at 27 C, nominal supply
    tjobs = trim_jobs(dut_text, plan, title, nodeset)
    trim_results = run_jobs(tjobs, Path(work_dir), label=f"trim ({len(tjobs)} jobs)", keep_going=True) if tjobs else []
    codes = trim_codes(trim_results)
    # stage 2, every bench at those codes (the DC bench also at the default codes)
    jobs = build_jobs(dut_text, probe_text, plan, title=title, nodeset=nodeset, codes=codes)
    if kinds is not None:
        jobs = [j for j in jobs if j.meta["kind"] in kinds]
    results = run_jobs(jobs, Path(work_dir), label=f"benches ({len(jobs)} jobs)", keep_going=True)
    rows, detail = aggregate(list(trim_results) + list(results), walk_dut(dut_text)["npn"])
    rows["_run"] = {"jobs": len(jobs) + len(tjobs), "wall_s": time.perf_counter() - t0, "view": view,
                    "netlist": str(netlist_path or "<text>"), "mc_seed": plan.mc_seed,
                    "mc_runs": plan.mc_runs, "corners": [c.name for c in corners],
                    "temps_c": temps, "vdds_v": list(plan.vdds_v),   # the supplies the DC benches ran
                    "trim_codes": {c.name: v for c, v in codes.items()}}
    rows["_trim"] = trim_table(detail.get("trim", []))
    if plots_dir is not None:
        from .plots import plot_all
        rows["_run"]["plots"] = [str(p) for p in plot_all(detail, Path(plots_dir))]
    return (rows, detail) if return_detail else rows

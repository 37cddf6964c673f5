"""Resistor-trim DACs of the master current (TRIMI) and of Vref (TRIMV): sizing rule, ladder, switches.

Topology (circuits/trim_dac.sp.j2, instanced by circuits/bias_top.sp.j2 when the design has a trim):
R4 becomes a tapped ladder from VSS to ``vtop`` (the P4 cascode's drain), and both DACs are Kelvin
taps on it, selected by binary trees of sg13_lv transmission gates:

- TRIMV picks the node that drives the VREF pin: Vref(code) = I_branch * R_below(tap). C1 sits on
  the pin: with it on vtop the switch gates (at the code levels, i.e. at VDD) coupled the supply
  into the unfiltered pin, 22.7 dB PSRR at 10 MHz and 7.8 % Vref ripple at ss/wcs/wcs, -10 C;
  on the pin 54.4 dB and 0.09 %.
- TRIMI picks the node the current-generator OTA forces across Rset (its reference input):
  Imaster(code) = I_branch * R_below(tap) / Rset.

Neither tree carries DC current (each ends on a MOS gate or the VREF pin), so the switch resistance
and its spread over corners and temperature are not in the step at all: a Kelvin position. The
obvious alternative, a tapped Rset with the OTA sensing a tap, needs the resistance above the tap in
series with the master PMOS: at the +-15 % range below that is ~0.1 V of the 0.48 V left at 1.08 V.

Every ladder segment has R4's drawn length (the rppd contact heads carry a lower TC than the body:
a 5.4 um segment of the same width drifts 129 ppm/C against 172 ppm/C at 27 um, measured with the
kit's model), so Vref's temperature coefficient is the one the sizing trimmed; the resistance per
segment is set by its width. The TRIMV steps are finer than a segment: a string of 2^N_V unit
segments in parallel with the top coarse segment(s) interpolates them (voltage falls linearly along
both strings).

The rule (:func:`dac_rule`, equations below) takes the spec's window of the trimmed quantity, its
drift over temperature and supply (the sizing's corner sweeps), its process spread at the corners
and its mismatch 3-sigma (the sizing's device budget), and gives range, step and bits.
"""
from __future__ import annotations

import math
from dataclasses import dataclass

import numpy as np

from ..kit.binding import ToolError
from .design import GRID_UM, RES_MIN_UM, snap_um

RANGE_MARGIN = 0.15          # the range covers (process + mismatch) * (1 + RANGE_MARGIN): the rest of
                             # the corner models' spread beyond the short-form corners the sweeps visit
QUANT_SHARE = 0.5            # of the accuracy left after drift, this share is quantisation (LSB/2);
                             # the rest is margin for the ladder's own mismatch (DNL) and the trim's
                             # measurement at the tester
BITS_MIN, BITS_MAX = 2, 6    # a 1-bit trim has no default code in the middle; 6 bits = 64 taps
SW_L_UM = 0.13               # trim switches: minimum length
SW_W_MIN_UM = 0.3            # and as narrow as the on-resistance allows: no DC current flows through a
                             # switch, but its junction leakage does, into the ladder, and grows with
                             # temperature. Measured at ss/wcs/bcs, 1.32 V: TG widths 0.3 / 2.4 / 9.6 um
                             # tilt Vref by +0.3 / +2.2 / +8.6 ppm/C against the block without the DACs
SW_RON_SHARE = 1.0           # the mux path (depth switches in series) at most the tap's own source
                             # resistance (the ladder below it) at the worst corner and temperature end:
                             # the pin's filter pole with C1 (designed as R4*C1) stays within a factor 2
INV_W_UM, INV_L_UM = 0.3, 0.13   # code-bit inverters (static CMOS, no current at rest)
W_LADDER_MIN_UM = RES_MIN_UM     # rppd minimum width
FINE_MAX_COARSE = 8          # the interpolating string spans at most this many coarse segments


@dataclass
class DacRule:
    """Range, step and bits of one trim DAC (fractions of the trimmed quantity's target)."""

    name: str                 # 'TRIMI' | 'TRIMV'
    quantity: str             # 'Imaster' | 'Vref'
    tol_frac: float           # the spec window, half width
    drift_frac: float         # temperature + supply drift from the trim point (27 C, nominal VDD)
    process_frac: float       # process spread at the corners (27 C)
    mismatch_frac: float      # mismatch 3-sigma
    sigma3_frac: float | None # a 3-sigma row of the trimmed quantity (trimmed spread = quantisation)
    range_frac: float         # the range each side of the default code must reach
    step_max_frac: float      # the largest LSB the accuracy allows
    bits: int
    lsb_frac: float           # the rule's LSB: the range over the codes above the default
    why: list

    @property
    def codes(self) -> int:
        return 2 ** self.bits

    @property
    def default_code(self) -> int:
        return 2 ** (self.bits - 1)


def dac_rule(name: str, quantity: str, tol_frac: float, drift_frac: float, process_frac: float,
             mismatch_frac: float, sigma3_frac: float | None = None) -> DacRule:
    """The trim DAC's range, step and bits from the spec (fractions of the target).

    range = (process + mismatch) * (1 + RANGE_MARGIN)         [issue 15: 3-sigma process spread +
                                                              mismatch 3-sigma + margin]
    step <= (tol - drift) * 2 * QUANT_SHARE                    [after one trim the error is drift plus
                                                              quantisation LSB/2; QUANT_SHARE of what
                                                              the window leaves is the LSB/2]
    step <= sqrt(12) * sigma3 / 3 (when a 3-sigma row exists) [a trimmed spread is the quantisation,
                                                              uniform over one LSB: sigma = LSB/sqrt 12]
    bits: the fewest with (2^(N-1) - 1) * step_max >= range   [default code 2^(N-1): the range above it
                                                              is one LSB shorter than below]
    lsb = range / (2^(N-1) - 1)                               [the finest step that still reaches]
    """
    why = []
    rng = (process_frac + mismatch_frac) * (1 + RANGE_MARGIN)
    why.append(f"range +-{rng * 100:.2f} %: process {process_frac * 100:.2f} % + mismatch 3-sigma "
               f"{mismatch_frac * 100:.2f} %, plus {RANGE_MARGIN:.0%}")
    left = tol_frac - drift_frac
    if left <= 0:
        raise ToolError(f"spec row '{quantity}' window +-{tol_frac * 100:g} % is used up by its drift over "
                        f"temperature and supply ({drift_frac * 100:.2f} %): no trim step meets it")
    step_max = left * 2 * QUANT_SHARE
    why.append(f"step <= {step_max * 100:.2f} %: window +-{tol_frac * 100:g} % less drift "
               f"{drift_frac * 100:.2f} %, LSB/2 = {QUANT_SHARE:.0%} of the rest")
    if sigma3_frac is not None:
        s = math.sqrt(12) * sigma3_frac / 3
        if s < step_max:
            step_max = s
            why.append(f"step <= {s * 100:.2f} %: a trimmed 3-sigma within the {sigma3_frac * 100:g} % row "
                       f"(quantisation sigma = LSB/sqrt 12)")
    bits = next((n for n in range(BITS_MIN, BITS_MAX + 1) if (2 ** (n - 1) - 1) * step_max >= rng), None)
    if bits is None:
        raise ToolError(f"spec row '{quantity}': a trim range of +-{rng * 100:.1f} % in steps of "
                        f"{step_max * 100:.2f} % needs more than {BITS_MAX} bits")
    lsb = rng / (2 ** (bits - 1) - 1)
    why.append(f"{bits} bits: {2 ** (bits - 1) - 1} codes above the default reach the range in steps of "
               f"{lsb * 100:.2f} %")
    return DacRule(name, quantity, tol_frac, drift_frac, process_frac, mismatch_frac, sigma3_frac,
                   rng, step_max, bits, lsb, why)


# ---- what the rule needs, from the sizing's corner sweeps and its device budget -----------------
def sweep_figures(sweeps: list[dict], key: str) -> tuple[float, float]:
    """(process spread, drift) of a quantity over the sizing's corner sweeps (fractions).

    Each sweep holds ``<key>_27`` (its value at 27 C) and ``<key>_min``/``<key>_max`` (over the
    temperature range), per corner and supply. Trim point: 27 C, the mean of the supply ends.
    process = max |X27(corner)/X27(typ) - 1|; drift = max |X(T, VDD)/X27(corner) - 1|."""
    by_corner: dict[str, list[dict]] = {}
    for s in sweeps:
        if s.get("regulated"):
            by_corner.setdefault(s["corner"], []).append(s)
    typ = by_corner.get("tt/typ/typ") or by_corner.get("typ")
    if not typ:
        raise ToolError("trim sizing: the sizing's corner sweeps hold no regulated typical sweep")
    x27_typ = float(np.mean([s[f"{key}_27"] for s in typ]))
    process, drift = 0.0, 0.0
    for runs in by_corner.values():
        x27 = float(np.mean([s[f"{key}_27"] for s in runs]))
        process = max(process, abs(x27 / x27_typ - 1))
        for s in runs:
            drift = max(drift, abs(s[f"{key}_min"] / x27 - 1), abs(s[f"{key}_max"] / x27 - 1))
    return process, drift


def imaster_mismatch_3sigma(report: dict, params: dict, dev) -> float:
    """3-sigma of Imaster from mismatch (fraction): Vref's budget sigma, Rset's segments, the current
    generator's input pair (offset over the voltage it forces), added in power."""
    vref = report["spec"]["vref_v"]
    s_vref = report["predicted_sigma_vref_v"] / vref
    ppd = dev.res["rppd"]
    s_rset = ppd.segment_sigma(params["rsp_w"] * 1e-6, params["rsp_l"] * 1e-6) / math.sqrt(params["rsp_seg"])
    avt = dev.mos["sg13_lv_nmos"].avt_vum
    s_os = math.sqrt(2) * avt / math.sqrt(params["o5_win"] * params["o5_lin"]) / vref if math.isfinite(avt) else 0.0
    return 3 * math.sqrt(s_vref ** 2 + s_rset ** 2 + s_os ** 2)


# ---- the ladder --------------------------------------------------------------------------------
def raw_width_um(res, r_ohm: float, l_um: float) -> float:
    """Width (um, unrounded) of an rppd segment of length l_um and r_ohm: R = rsh*L/(W+dW) + rend/W,
    i.e. R W^2 + (R dW - rsh L - rend) W - rend dW = 0."""
    a, b = r_ohm, r_ohm * res.dw_m - res.rsheet_ohm_sq * l_um * 1e-6 - res.rend_ohm_m
    c = -res.rend_ohm_m * res.dw_m
    return (-b + math.sqrt(b * b - 4 * a * c)) / (2 * a) * 1e6


def width_for_ohm_um(res, r_ohm: float, l_um: float) -> float:
    """raw_width_um on the grid; refuses a width below the kit's minimum."""
    w = raw_width_um(res, r_ohm, l_um)
    if w < W_LADDER_MIN_UM - GRID_UM / 2:
        raise ToolError(f"trim sizing: a {r_ohm / 1e3:.1f} kohm ladder segment {l_um:g} um long would be "
                        f"{w:.2f} um wide, below the {W_LADDER_MIN_UM:g} um minimum")
    return snap_um(w, W_LADDER_MIN_UM)


def seg_ohm(res, w_um: float, l_um: float) -> float:
    return res.r_ohm(w_um * 1e-6, l_um * 1e-6)


@dataclass
class Ladder:
    """R4 as a tapped ladder: coarse segments from VSS up (width per segment, one length), a fine
    string of ``fine`` unit segments across the top ``span`` coarse segments, and the tap of each
    code of each DAC (node names)."""

    l_um: float
    coarse_w_um: list         # bottom to top
    fine_w_um: float
    fine: int                 # fine segments (2^N_V)
    span: int                 # coarse segments the fine string spans (the top ones)
    i_taps: list              # coarse node index per TRIMI code (0 = VSS)
    v_taps: list              # fine node index per TRIMV code (0 = the span's bottom)

    def ohms(self, res) -> tuple[list, float]:
        """(coarse segment ohms, fine segment ohm) at typ, 27 C."""
        return [seg_ohm(res, w, self.l_um) for w in self.coarse_w_um], seg_ohm(res, self.fine_w_um, self.l_um)

    def below_ohm(self, res) -> tuple[list, list, float]:
        """(R below each TRIMI tap, R below each TRIMV tap, R below vtop), ohm: the fine string in
        parallel with the top ``span`` coarse segments divides their voltage linearly."""
        rc, rf = self.ohms(res)
        n = len(rc)
        cum = np.concatenate([[0.0], np.cumsum(rc)])
        a = n - self.span
        r_coarse_span = cum[n] - cum[a]
        r_span = 1.0 / (1.0 / r_coarse_span + 1.0 / (self.fine * rf))
        i_r = [float(cum[j]) if j <= a else float(cum[a] + r_span * (cum[j] - cum[a]) / r_coarse_span)
               for j in self.i_taps]
        v_r = [float(cum[a] + r_span * k / self.fine) for k in self.v_taps]
        return i_r, v_r, float(cum[a] + r_span)


def build_ladder(res, r4_ohm: float, l_um: float, w_unit_um: float, rule_i: DacRule, rule_v: DacRule) -> Ladder:
    """The ladder that realises both rules with R below the default TRIMV tap = r4_ohm (the sized
    R4, so the untrimmed Vref is the sized one) and every segment l_um long.

    TRIMV: fine string of 2^N_V unit segments (w_unit_um) across ``span`` coarse segments; one
    fine step is r_span / 2^N_V with r_span = (span R_c) || (2^N_V R_u), chosen = LSB_V * r4_ohm;
    span: the fewest coarse segments at or above the minimum width.
    TRIMI: coarse taps every segment, R_step = LSB_I * R(default tap); the top TRIMI tap is the
    span's bottom node, the segments below the lowest tap are near the unit width."""
    r_u = seg_ohm(res, w_unit_um, l_um)
    fine = rule_v.codes
    step_v = rule_v.lsb_frac * r4_ohm
    r_span = fine * step_v
    if r_span >= fine * r_u:
        raise ToolError("trim sizing: the Vref step needs a fine string of higher-ohm units than R4's")
    r_coarse_span = r_span * fine * r_u / (fine * r_u - r_span)
    span = next((c for c in range(1, FINE_MAX_COARSE + 1)
                 if raw_width_um(res, r_coarse_span / c, l_um) >= W_LADDER_MIN_UM - GRID_UM / 2), None)
    if span is None:
        raise ToolError("trim sizing: the Vref step needs more than "
                        f"{FINE_MAX_COARSE} coarse segments under the fine string")
    w_span = width_for_ohm_um(res, r_coarse_span / span, l_um)
    r_vbottom = r4_ohm - step_v * rule_v.default_code
    # TRIMI: default tap R_I0 with the top code at the span's bottom
    k_up = rule_i.codes - 1 - rule_i.default_code
    r_i0 = r_vbottom / (1 + k_up * rule_i.lsb_frac)
    r_step = rule_i.lsb_frac * r_i0
    w_step = width_for_ohm_um(res, r_step, l_um)
    r_base = r_i0 - rule_i.default_code * r_step
    n_base = max(1, round(r_base / r_u))
    w_base = width_for_ohm_um(res, r_base / n_base, l_um)
    coarse = [w_base] * n_base + [w_step] * (rule_i.codes - 1) + [w_span] * span
    i_taps = [n_base + c for c in range(rule_i.codes)]
    return Ladder(l_um, coarse, w_unit_um, fine, span, i_taps, list(range(rule_v.codes)))


def ladder_figures(ladder: Ladder, res, i_default: int, v_default: int) -> dict:
    """Realised figures of the ladder (typ, 27 C): per DAC the LSB (fraction of the default code's
    value) and the reach above and below the default (fractions)."""
    i_r, v_r, r_top = ladder.below_ohm(res)
    out = {"r_top_ohm": r_top, "r_vref_ohm": v_r[v_default], "r_iref_ohm": i_r[i_default]}
    for name, r, d in (("i", i_r, i_default), ("v", v_r, v_default)):
        steps = np.diff(r) / r[d]
        out[f"{name}_lsb_frac"] = float(np.mean(steps))
        out[f"{name}_lsb_max_frac"] = float(np.max(steps))
        out[f"{name}_up_frac"] = r[-1] / r[d] - 1
        out[f"{name}_down_frac"] = 1 - r[0] / r[d]
    return out


# ---- switches ----------------------------------------------------------------------------------
def gm_per_w_at_vgs(table, vgs_v: float, l_m: float, corner: str, temp_c: float) -> float:
    """Channel conductance per width (S/m) at |VGS| = vgs_v, VDS -> 0, from the gm/ID table: in
    triode at small VDS the conductance is beta (VGS - VT), the saturation gm at the same VGS
    (square law; the table's weak-inversion end gives its gm there). 0 below the table's VGS range."""
    grid = [g for g in table.gm_id]
    pts = [table.lookup(l_m, g, corner, temp_c) for g in grid]
    vgs = np.array([p["vgs"] for p in pts])
    gmw = np.array([g * p["id_per_w"] for g, p in zip(grid, pts)])
    ok = np.isfinite(vgs) & np.isfinite(gmw)
    vgs, gmw = vgs[ok], gmw[ok]
    order = np.argsort(vgs)
    if vgs_v < vgs[order][0]:
        return 0.0
    return float(np.interp(vgs_v, vgs[order], gmw[order]))


def switch_ron_ohm(dev, w_um: float, v_tap_v: float, vdd_v: float, corner: str, temp_c: float) -> float:
    """On-resistance (ohm) of one transmission gate (NMOS gate at VDD, PMOS gate at 0) passing v_tap_v."""
    n, p = dev.mos["sg13_lv_nmos"], dev.mos["sg13_lv_pmos"]
    l_m = SW_L_UM * 1e-6
    g = (gm_per_w_at_vgs(n, vdd_v - v_tap_v, l_m, corner, temp_c)
         + gm_per_w_at_vgs(p, v_tap_v, l_m, corner, temp_c)) * w_um * 1e-6
    return math.inf if g <= 0 else 1.0 / g


def size_switch(dev, spec: dict, v_taps: list, r_source_ohm: float, depth: int) -> dict:
    """Smallest TG width whose mux path (``depth`` gates in series) stays below SW_RON_SHARE of the
    tap's source resistance at the worst MOS corner, temperature end and tap voltage at VDD_min."""
    temps = (spec["temp_min_c"], spec["temp_max_c"])
    worst = None
    for corner in ("ss", "sf", "fs", "tt", "ff"):
        for t in temps:
            for v in (min(v_taps), max(v_taps)):
                r1 = switch_ron_ohm(dev, 1.0, v, spec["vdd_min_v"], corner, t)
                if worst is None or r1 > worst[0]:
                    worst = (r1, corner, t, v)
    r1, corner, t, v = worst
    if not math.isfinite(r1):
        raise ToolError(f"trim sizing: a transmission gate does not conduct at {v:.2f} V with VDD "
                        f"{spec['vdd_min_v']:g} V ({corner}, {t:g} C)")
    w_raw = depth * r1 / (SW_RON_SHARE * r_source_ohm)
    w = max(SW_W_MIN_UM, round(math.ceil(w_raw / GRID_UM - 1e-9) * GRID_UM, 4))   # up to the grid
    return {"w_um": w, "l_um": SW_L_UM, "ron_ohm": r1 / w, "path_ohm": depth * r1 / w,
            "worst": f"{corner}, {t:g} C, {v:.3f} V, VDD {spec['vdd_min_v']:g} V",
            "limit_ohm": SW_RON_SHARE * r_source_ohm}


# ---- netlist structure (rendered by circuits/trim_dac.sp.j2) -------------------------------------
def mux_tree(prefix: str, inputs: list, out: str, bits: list, bits_b: list, w_um: float, l_um: float) -> list:
    """Transmission-gate lines of a binary mux tree: code c connects inputs[c] to out. Level k
    selects by bit k between neighbouring nodes of the level below (bit high: the odd one).
    Each TG: NMOS gated by the select, PMOS by its complement, bulk at the rails."""
    lines, level = [], list(inputs)
    for k in range(len(bits)):
        nxt = []
        for j in range(0, len(level), 2):
            node = out if len(level) == 2 else f"{prefix.lower()}_l{k + 1}_{j // 2}"
            for side, src, gn, gp in (("a", level[j], bits_b[k], bits[k]), ("b", level[j + 1], bits[k], bits_b[k])):
                name = f"X{prefix}{k}_{j // 2}{side}"
                lines.append(dict(name=f"{name}N", d=node, g=gn, s=src, b="VSS", model="sg13_lv_nmos", w=w_um, l=l_um))
                lines.append(dict(name=f"{name}P", d=node, g=gp, s=src, b="VDD", model="sg13_lv_pmos", w=w_um, l=l_um))
            nxt.append(node)
        level = nxt
    return lines


def inverters(port: str, bits: int) -> tuple[list, list, list]:
    """(bit nets, complement nets, MOS lines) of the code-bit inverters of one DAC port."""
    nets = [f"{port}{k}" for k in range(bits)]
    comp = [f"{port.lower()}_b{k}" for k in range(bits)]
    lines = []
    for a, y in zip(nets, comp):
        lines.append(dict(name=f"XINV_{a}P", d=y, g=a, s="VDD", b="VDD", model="sg13_lv_pmos", w=INV_W_UM, l=INV_L_UM))
        lines.append(dict(name=f"XINV_{a}N", d=y, g=a, s="VSS", b="VSS", model="sg13_lv_nmos", w=INV_W_UM, l=INV_L_UM))
    return nets, comp, lines


def ladder_lines(ladder: Ladder, model: str) -> tuple[list, dict, dict]:
    """(resistor lines, TRIMI tap nodes by code, TRIMV tap nodes by code). Coarse nodes r4n<j>
    (r4n0 = VSS, the top = vtop), fine nodes r4f<k> (r4f0 = the span's bottom coarse node, the last =
    vtop). Coarse segments keep R4's instance names XR4_<j> (bottom up)."""
    n = len(ladder.coarse_w_um)
    a = n - ladder.span

    def cnode(j):
        return "VSS" if j == 0 else "vtop" if j == n else f"r4n{j}"

    def fnode(k):
        return cnode(a) if k == 0 else "vtop" if k == ladder.fine else f"r4f{k}"

    lines = [dict(name=f"XR4_{j}", a=cnode(j - 1), b=cnode(j), model=model, w=w, l=ladder.l_um)
             for j, w in enumerate(ladder.coarse_w_um, start=1)]
    lines += [dict(name=f"XR4F_{k}", a=fnode(k - 1), b=fnode(k), model=model, w=ladder.fine_w_um, l=ladder.l_um)
              for k in range(1, ladder.fine + 1)]
    return lines, {c: cnode(j) for c, j in enumerate(ladder.i_taps)}, {c: fnode(k) for c, k in enumerate(ladder.v_taps)}


def trim_template(ladder: Ladder, model: str, rule_i: DacRule, rule_v: DacRule, sw_i: dict, sw_v: dict,
                  rsp_l_um: float) -> dict:
    """Everything circuits/trim_dac.sp.j2 renders: ports, resistor and MOS lines, tap node names."""
    res_lines, i_nodes, v_nodes = ladder_lines(ladder, model)
    bi, bi_b, inv_i = inverters("TRIMI", rule_i.bits)
    bv, bv_b, inv_v = inverters("TRIMV", rule_v.bits)
    mos = inv_i + inv_v
    mos += mux_tree("TI", [i_nodes[c] for c in range(rule_i.codes)], "vitap", bi, bi_b, sw_i["w_um"], sw_i["l_um"])
    mos += mux_tree("TV", [v_nodes[c] for c in range(rule_v.codes)], "VREF", bv, bv_b, sw_v["w_um"], sw_v["l_um"])
    return dict(ports=bi + bv, res=res_lines, mos=mos, i_nodes=[i_nodes[c] for c in range(rule_i.codes)],
                v_nodes=[v_nodes[c] for c in range(rule_v.codes)], rsp_l=rsp_l_um,
                bits_i=rule_i.bits, bits_v=rule_v.bits, default_i=rule_i.default_code,
                default_v=rule_v.default_code)



def report_lines(tr: dict) -> list[str]:
    """Markdown section of the sizing report: each DAC's rule (range, step, bits and why), the
    ladder that realises it, the switches, Rset at the default code and the check simulation."""
    fig, sw, lad = tr["figures"], tr["switches"], tr["ladder"]
    lines = ["## Trim DACs (issue 15): range, step and bits from the spec", "",
             "Both DACs are Kelvin taps on the R4 ladder (no DC current through a switch, so the switch "
             "resistance and its spread are not in the step): TRIMV picks the VREF pin's tap, TRIMI the "
             "tap the current generator forces across Rset. Codes rise with the quantity; the default "
             "code 2^(N-1) is the untrimmed block.", "",
             "| DAC | window | drift (T, VDD) | process (corners, 27 C) | mismatch 3-sigma | range (each side) "
             "| step limit | bits | LSB (rule) | LSB (ladder) | reach (ladder) |", "|---|---|---|---|---|---|---|---|---|---|---|"]
    for rule in tr["rules"]:
        k = "i" if rule["name"] == "TRIMI" else "v"
        lines.append(
            f"| {rule['name']} ({rule['quantity']}) | +-{rule['tol_frac'] * 100:g} % | {rule['drift_frac'] * 100:.2f} % "
            f"| {rule['process_frac'] * 100:.2f} % | {rule['mismatch_frac'] * 100:.2f} % | +-{rule['range_frac'] * 100:.2f} % "
            f"| {rule['step_max_frac'] * 100:.2f} % | {rule['bits']} | {rule['lsb_frac'] * 100:.2f} % "
            f"| {fig[k + '_lsb_frac'] * 100:.2f} % (largest {fig[k + '_lsb_max_frac'] * 100:.2f} %) "
            f"| -{fig[k + '_down_frac'] * 100:.1f} .. +{fig[k + '_up_frac'] * 100:.1f} % |")
    lines += [""] + [f"- {rule['name']}: " + "; ".join(rule["why"]) for rule in tr["rules"]]
    n_coarse = len(lad["coarse_w_um"])
    lines += ["", f"Ladder: {n_coarse} coarse rppd segments of {lad['l_um']:g} um (R4's length, so R4's TC; widths "
              f"{', '.join(f'{w:g}' for w in dict.fromkeys(lad['coarse_w_um']))} um bottom up), a fine string of "
              f"{lad['fine']} x {lad['fine_w_um']:g} um across the top {lad['span']}; R below the default TRIMV tap "
              f"{fig['r_vref_ohm'] / 1e3:.2f} kohm (sized R4 {tr['r4_ohm'] / 1e3:.2f} kohm), below the default TRIMI "
              f"tap {fig['r_iref_ohm'] / 1e3:.2f} kohm. Rset scaled x{tr['rset_scale']:.4f} for the spec's Imaster "
              f"at the default code.", ""]
    for name, s in sw.items():
        lines.append(f"- {name} switches: transmission gates W {s['w_um']:g} / L {s['l_um']:g} um; worst on-resistance "
                     f"{s['ron_ohm'] / 1e3:.2f} kohm each ({s['worst']}, gm/ID tables), mux path "
                     f"{s['path_ohm'] / 1e3:.2f} kohm against the limit {s['limit_ohm'] / 1e3:.1f} kohm "
                     f"({SW_RON_SHARE:.0%} of the tap's source resistance)")
    sim = tr.get("simulated_typ", {})
    if sim:
        lines += ["", f"Check at typ, mid supply, default codes: Vref {sim['vref_mean_v']:.4f} V, Imaster "
                  f"{sim['imaster_min_a'] * 1e6:.2f}..{sim['imaster_max_a'] * 1e6:.2f} uA over the temperature range, "
                  f"box TC {sim['tc_box_ppm']:.1f} ppm/C."]
    return lines

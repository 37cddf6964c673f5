"""Hand sizing of the Banba bandgap + current generator + bias distribution, then an ngspice trim.

Spec in (dict, SI units), characterisation data in (``load_device_data()``), a :class:`Design` out.
Every device number comes from the characterisation data; the constants below are design choices
(gm/ID targets, lengths, budgets), not device data.

Topology (circuits/bias_top.sp.j2): P2..P4 equal cascoded PMOS branches, Q1 = m separate Nx=1 units
with R1 across them, R3 in series with n*m units and R2 across that branch, R4 at the output;
Vref = R4/R2 * (VBE1 + R2/R3 * dVBE) (brief's equation). The bandgap OTA is a telescopic NMOS stage
fed from taps on R1/R2, biased with the other OTA by a beta multiplier; the current generator forces
Vref across Rset (5-transistor OTA, cascoded master) and cascode mirrors deliver the copies.
"""
from __future__ import annotations

import math

import numpy as np
from dataclasses import asdict, dataclass, field
from fractions import Fraction

from ..kit.binding import ToolError

T_COLD_C, T_REF_C, T_HOT_C = -10.0, 27.0, 100.0

# ---- design choices (not device data) -------------------------------------------------------
DEFAULT_SPEC = dict(
    vref_v=0.600, vref_tol=0.05, imaster_a=50e-6, icopy_a=10e-6, vdd_min_v=1.08, vdd_max_v=1.32,
    tc_max_ppm=40.0, mc_3sigma_frac=0.015, iq_max_a=100e-6, psrr_lf_db=50.0, psrr_hf_db=25.0,
    temp_min_c=-10.0, temp_max_c=100.0, vbe_max_v=1.5, compliance_v=0.35,
)
N_RATIO = 8                 # n: 8 units around 1 in a 3x3 common-centroid cell
R12_SEGMENTS = 64           # unit segments of R1 (= R2): sets the ratio resolution of R3, R4
TAP_FRACTION = 0.75         # OTA inputs at x*Va, x*Vb (taps on R1, R2): keeps the NMOS pair's tail
                            # in saturation at 100 C (Va 0.46 V) and its drain below the cascode at -10 C
R3_PAR_MAX = 4              # R3 = r3_seg/r3_par units: finer R2/R3 steps
Q1_UNITS_MAX = 32           # cap on the npn array (area and layout)
MC_SHARE_NPN = 0.7          # share of the Vref sigma budget given to npn dVBE mismatch
MC_SHARE_OTA = 0.5          # share given to the OTA input pair (shares add in quadrature, <= 1 total)
GMID_CORE_PMOS = 10.0       # P2..P4: moderate inversion, low mismatch gain, VDSsat fits headroom
GMID_OTA_IN = 16.0          # OTA input pairs: moderate inversion; their VGS sets the room d1 - x*Va + VGS
                            # that the pair and its cascode share at -10 C, 1.08 V
GMID_OTA_CASC_MAX = 26.0    # bandgap OTA cascodes: the deepest characterised weak inversion, and
OTA_CASC_WI_FACTOR = 2.0    # twice that width: their VGS must sit well below the pair's (measured
                            # ~60-70 mV at 100 C), because the pair's VDS is (1-x)*Va + VGS(in) - VGS(casc)
GMID_BIAS_N = 22.0          # NMOS bias unit (beta multiplier, tails, cascode-bias sinks)
GMID_CASC_P = 18.0          # core PMOS cascodes
GMID_MASTER_PMOS = 12.0     # master and copy mirrors: low VSG leaves the CG OTA output headroom
GMID_NMOS_MIRROR = 12.0     # sink mirror: VDSsat ~0.17 V, so mirror + cascode fit 0.35 V compliance
GMID_CASC = 22.0            # distribution cascodes: VDSsat ~0.12 V
# P2..P4 at L = 10 um: gds/ID low, and W*L ~270 um^2 keeps the P4-vs-P2 copy error inside its share.
L_CORE_M, L_OTA_IN_M, L_MIRROR_M, L_CASC_M = 10e-6, 10e-6, 2e-6, 1e-6
L_CASC_PM_M = 0.35e-6       # master/copy PMOS cascodes: short, so their drain-to-well capacitance (the
                            # output node of a source against its VDD well) is small: each 1 ns, 100 mV
                            # VDD edge pushes C*dV into the output (ripple row; Rout stays >= 3 MOhm)
L_BIAS_M = 4e-6             # NMOS bias unit and cascode-bias diodes
L_OTA_LOAD_M = 10e-6        # bandgap OTA loads at P2 density (W/L) and L. Their mismatch is
                            # the largest MOS term of Vref (sensitivity ~4.9 V/V, sizing report)
GRID_UM = 0.01              # every w/l on a 10 nm grid (kit manufacturing grid 5 nm, PCells centre bodies)
RES_MIN_UM = 0.5            # rppd/rhigh: Rppd.a/Rhi.a min width 0.50, Rppd.e/Rhi.f min SalBlock length 0.50
HEADROOM_MARGIN_V = 0.03     # supply check: margin above the cascode VDSsat (ss, -10 C)
VSD_CORE_V = 0.25           # VSD held on P2..P4 by their cascodes: > VDSsat (0.19 V), and the cascode
                            # keeps >= 0.15 V at 1.08 V with Va = 0.65 V (-10 C)
VDS_NMIRROR_V = 0.17        # NMOS sink mirror VDS: its VDSsat, so the sink cascode keeps its own VDSsat
                            # at 0.35 V compliance (Rout >= 1 MOhm there)
BIAS_K = 8                  # beta-multiplier width ratio
N_SLOPE = 1.3               # weak-inversion slope factor of sg13_lv_nmos (I = n VT ln K / Rb)
RB_SEGMENTS = 4
RU_W_M = 0.65e-6            # core resistor unit width. The R1/R2 tap ratios are an OTA input offset
                            # (tap_offset_sigma_v); its share falls as 1/W at a fixed resistance, the
                            # arrays grow as W^2. Measured (40-run MC, seed 1; layout bbox): 0.5 um
                            # 2.59 % / 0.0384 mm2, 0.65 um 2.31 % / 0.0393 mm2, 0.75 um 2.21 % /
                            # 0.0401 mm2 (over the area row); 0.7 um found no routable packing
RSET_SEGMENTS_PPD = 4
RSET_W_PPD_M, RSET_W_HI_M = 2e-6, 1e-6
I_BRANCH_MAX_A = 5e-6
IQ_MARGIN = 0.55            # share of the quiescent budget left after master and reference copy that
                            # the sizing spends (the rest is margin for the PTAT bias at 100 C / ff)
CG_F = 2.4e-12              # core gate (vg) to VDD: with the P2..P4 gates it is the bandgap loop's
                            # dominant pole (phase margin >= 50 deg at ff/wcs/wcs, -10 C, 1.32 V needs ~2.4 pF)
CG2_F = 2.6e-12             # master gate (vg2) to VDD: the current-generator loop's dominant pole, and
                            # the master/copy gates follow VDD edges (ripple row; 0.6 pF left 2.1 %)
CCP_F = 3.0e-12             # PMOS cascode gate (vcpc) to VDD: the cascodes of master, copies and core
                            # follow VDD edges (ripple row: without it the sources moved 1.9 %)
F_VREF_POLE_HZ = 0.5e6      # Vref filter pole R4*C1: PSRR at 10 MHz, above the loop bandwidth


@dataclass
class Design:
    """Every template parameter (lengths/widths in um for the kit; see bias_top.sp.j2) plus a report."""

    params: dict
    report: dict = field(default_factory=dict)

    def as_template(self):
        """Object with attribute access for the jinja template."""
        return type("DesignParams", (), dict(self.params))


def merged_spec(spec: dict | None) -> dict:
    """The spec with defaults filled in; unknown keys are refused."""
    out = dict(DEFAULT_SPEC)
    for key, value in (spec or {}).items():
        if key not in DEFAULT_SPEC:
            raise ToolError(f"spec key '{key}' unknown (known: {', '.join(DEFAULT_SPEC)})")
        out[key] = float(value)
    return out


def snap_um(x_um: float, minimum_um: float = GRID_UM) -> float:
    """x (um) rounded to the GRID_UM grid, and not below minimum_um (itself rounded up to the grid)."""
    steps = max(round(x_um / GRID_UM), math.ceil(minimum_um / GRID_UM - 1e-9))
    return round(steps * GRID_UM, 4)


def on_grid(x_um: float) -> bool:
    """True when x (um) is a multiple of GRID_UM (1 pm tolerance)."""
    return abs(x_um / GRID_UM - round(x_um / GRID_UM)) < 1e-4


# ---- bandgap core ---------------------------------------------------------------------------
def vbe_slope_v_per_k(npn, ic_a: float) -> float:
    """dVBE/dT (V/K) of one unit at ic_a between T_COLD_C and T_HOT_C (box slope)."""
    return (npn.vbe(ic_a, T_HOT_C) - npn.vbe(ic_a, T_COLD_C)) / (T_HOT_C - T_COLD_C)


def dvbe_v(npn, n: int, temp_c: float) -> float:
    """dVBE = nf * kT/q * ln(n) (V) at equal unit currents."""
    k_over_q = 8.617333e-5
    return npn.nf * k_over_q * (temp_c + 273.15) * math.log(n)


def ptat_ratio(npn, n: int, ic_unit_a: float) -> float:
    """R2/R3 = -dVBE1/dT / d(dVBE)/dT: zero first-order TC of VBE1 + R2/R3*dVBE."""
    d_dvbe_dt = dvbe_v(npn, n, T_REF_C + 1) - dvbe_v(npn, n, T_REF_C)
    return -vbe_slope_v_per_k(npn, ic_unit_a) / d_dvbe_dt


def size_core(spec: dict, npn, i_branch_a: float, q1_units: int, n: int = N_RATIO) -> dict:
    """Branch split and resistor values (ohm) for one branch current.

    I_Q = dVBE/R3 (diode current), I_R = VBE1/R1, I_branch = I_Q + I_R.
    With k = R2/R3: I_branch = I_Q * Vbg/(k dVBE)  ->  I_Q = I_branch * k dVBE / Vbg.
    Vbg = VBE1 + k dVBE;  R4/R2 = Vref/Vbg.
    """
    i_q = i_branch_a / 2
    for _ in range(4):  # VBE depends (weakly) on the diode current: fixed-point
        ic_unit = i_q / q1_units
        vbe = npn.vbe(ic_unit, T_REF_C)
        k = ptat_ratio(npn, n, ic_unit)
        dv = dvbe_v(npn, n, T_REF_C)
        vbg = vbe + k * dv
        i_q = i_branch_a * k * dv / vbg
    r3 = dv / i_q
    r2 = k * r3
    r4 = spec["vref_v"] / vbg * r2
    return dict(i_q_a=i_q, ic_unit_a=i_q / q1_units, vbe_v=vbe, dvbe_v=dv, k_r2_r3=k, vbg_v=vbg,
                r2_ohm=r2, r3_ohm=r3, r4_ohm=r4, gain_os_to_vref=r4 / r3)


def q1_units_for_mismatch(spec: dict, npn, gain_os_to_vref: float, n: int = N_RATIO) -> int:
    """Smallest m with 3*sigma(dVBE(m, n*m))*R4/R3 <= MC_SHARE_NPN * 3-sigma budget.

    sigma(dVBE) = sigma_unit * sqrt(1/m + 1/(n m)) (separate units; kit mismatch per instance).
    """
    budget_v = MC_SHARE_NPN * spec["mc_3sigma_frac"] * spec["vref_v"] / 3
    for m in range(1, Q1_UNITS_MAX + 1):
        if npn.dvbe_sigma(m, n * m) * gain_os_to_vref <= budget_v:
            return m
    return Q1_UNITS_MAX


def tap_offset_sigma_v(res, va_v: float, w_m: float, l_m: float, r12_seg: int, tap_seg: int) -> float:
    """Sigma (V) of the bandgap OTA's input offset that the R1/R2 tap ratios add.

    Each of R1, R2 is tap_seg segments above the tap and r12_seg - tap_seg below; the tap sits at
    x*Va with x = below/total, and dx = (1-x)*(dR_below/R_below - dR_above/R_above). The OTA forces
    x1*Va = x2*Vb, so Va - Vb moves by Va*(dx1 - dx2): sigma = sqrt(2) * Va * (1-x) * sqrt(s_a^2 + s_b^2),
    with s = coeff / sqrt(2 W L) / sqrt(segments) (characterised rppd ratio coefficient, per resistor).
    """
    s_seg = res.ratio_sigma_coeff_um / math.sqrt(2 * w_m * l_m * 1e12)
    s_above, s_below = s_seg / math.sqrt(tap_seg), s_seg / math.sqrt(r12_seg - tap_seg)
    x = (r12_seg - tap_seg) / r12_seg
    return math.sqrt(2) * va_v * (1 - x) * math.hypot(s_above, s_below)


def quantise_resistors(core: dict, res, w_m: float = RU_W_M) -> dict:
    """Segments on the grid: R1 = R2 = R12_SEGMENTS units of length ru_l; R3 and R4 the nearest
    integer number of segments of their own length (r3_l, r4_l, within ~half a unit of ru_l).

    R3 and R4 get their own segment length so the ratios R2/R3 (TC) and R4/R2 (Vref) trim in 10 nm
    steps of length instead of whole units (the old R3 = 23/3 units used 69 segments for 7.7 units).
    Lengths in um.
    """
    ru_ohm = core["r2_ohm"] / R12_SEGMENTS
    ru_l = snap_um(unit_length_m(res, ru_ohm, w_m) * 1e6)
    out = dict(r12_seg=R12_SEGMENTS, ru_ohm=ru_ohm, ru_l=ru_l, r3_par=1)
    for name, r_ohm in (("r3", core["r3_ohm"]), ("r4", core["r4_ohm"])):
        seg = max(1, round(r_ohm / ru_ohm))
        out[f"{name}_seg"] = seg
        out[f"{name}_l"] = snap_um(unit_length_m(res, r_ohm / seg, w_m) * 1e6, RES_MIN_UM)
    return out


def unit_length_m(res, r_ohm: float, w_m: float) -> float:
    """Length (m) of a resistor of r_ohm at width w_m: R = rsheet*L/(W+dW) + rend/W."""
    return (r_ohm - res.rend_ohm_m / w_m) * (w_m + res.dw_m) / res.rsheet_ohm_sq


# ---- MOS by gm/ID ---------------------------------------------------------------------------
def width_m(table, i_a: float, gm_id: float, l_m: float, corner: str = "tt") -> float:
    """W (m) = I / (ID/W at gm/ID, L). Beyond the longest characterised L the long-channel scaling
    ID/W ~ 1/L is applied (the table lookup clamps L)."""
    l_max = max(table.l_m)
    point = table.lookup(min(l_m, l_max), gm_id, corner)
    if not math.isfinite(point["id_per_w"]):
        raise ToolError(f"{table.name}: gm/ID {gm_id} outside the characterised range at L={l_m:g} m")
    return i_a / (point["id_per_w"] * min(1.0, l_max / l_m))


def vgs_v(table, gm_id: float, l_m: float, corner: str = "tt", temp_c: float = T_REF_C) -> float:
    """|VGS| (V) at gm/ID and L (the longest characterised L stands in for longer devices)."""
    return float(table.lookup(min(l_m, max(table.l_m)), gm_id, corner, temp_c)["vgs"])


def width_for_vgs(table, i_a: float, vgs_target_v: float, l_m: float, corner: str = "tt") -> float:
    """W (m) of a diode carrying i_a at |VGS| = vgs_target_v: the gm/ID whose characterised VGS is
    vgs_target_v (interpolated), then W from that gm/ID."""
    grid = [g for g in table.gm_id if math.isfinite(vgs_v(table, g, l_m, corner))]
    vgs = [vgs_v(table, g, l_m, corner) for g in grid]   # falls with gm/ID
    gm_id = float(np.interp(vgs_target_v, vgs[::-1], grid[::-1]))
    return width_m(table, i_a, gm_id, l_m, corner)


def check_core_headroom(spec: dict, npn, pmos, ic_unit_a: float) -> dict:
    """Row 'supply 1.08 V': VDD_min - VBE1(cold, wcs) must hold the P2 branch (VSD_CORE_V) and its
    cascode (VDSsat + HEADROOM_MARGIN_V)."""
    vbe_cold = npn.vbe(ic_unit_a, spec["temp_min_c"], "wcs")
    vdsat_c = pmos.lookup(L_CASC_M, GMID_CASC_P, "ss", spec["temp_min_c"])["vdsat"]
    headroom = spec["vdd_min_v"] - vbe_cold
    need = VSD_CORE_V + vdsat_c + HEADROOM_MARGIN_V
    if headroom < need:
        raise ToolError(f"spec row 'supply {spec['vdd_min_v']:.2f} V' infeasible: VBE at "
                        f"{spec['temp_min_c']:.0f} C is {vbe_cold:.3f} V, leaving {headroom*1e3:.0f} mV "
                        f"for the cascoded PMOS branch that needs {need*1e3:.0f} mV")
    return dict(vbe_cold_v=vbe_cold, p_vsd_v=VSD_CORE_V, pc_vdsat_v=vdsat_c, headroom_v=headroom)


def ota_input_area_um2(spec: dict, nmos, gain_os_to_vref: float) -> float:
    """W*L (um^2) of each OTA input device: sigma_os = Avt*sqrt(2/(W L)) <= the OTA's share of the
    3-sigma Vref budget, referred to the inputs through gain_os_to_vref (R4/R3 over the tap fraction)."""
    sigma_os_v = MC_SHARE_OTA * spec["mc_3sigma_frac"] * spec["vref_v"] / 3 / gain_os_to_vref
    return 2 * (nmos.avt_vum / sigma_os_v) ** 2


def mirror_units(imaster_a: float, icopy_a: float) -> tuple[int, int, float]:
    """Unit current i_u with integer master/copy counts: i_u = gcd(imaster, icopy)."""
    frac = Fraction(round(imaster_a * 1e9), round(icopy_a * 1e9))
    master, copy = frac.numerator, frac.denominator
    if master > 40 or copy > 8:
        raise ToolError(f"spec row 'master current': {imaster_a*1e6:g} uA / {icopy_a*1e6:g} uA "
                        "needs too many mirror units")
    return master, copy, imaster_a / master


def rset_split(spec: dict, res_data: dict, x_hi: float = 0.0) -> dict:
    """Rset = Vref/Imaster in rppd (plus an rhigh share x_hi if asked: x_hi*tc_hi + (1-x_hi)*tc_ppd).

    rppd alone: its corner spread (+-9.9 %) is the smallest of the kit and its +155 ppm/C drift moves
    Imaster by only ~+-1 % over -10..100 C (row +-2 %), so the default uses no rhigh (rhigh would add
    its +-25 % corner spread to the Imaster window)."""
    ppd, hi = res_data["rppd"], res_data["rhigh"]
    rset = spec["vref_v"] / spec["imaster_a"]
    w_ppd, w_hi = RSET_W_PPD_M, RSET_W_HI_M
    l_ppd = snap_um(unit_length_m(ppd, rset * (1 - x_hi) / RSET_SEGMENTS_PPD, w_ppd) * 1e6, RES_MIN_UM)
    out = dict(rset_ohm=rset, x_rhigh=x_hi, rsp_w=snap_um(w_ppd * 1e6), rsp_l=l_ppd,
               rsp_seg=RSET_SEGMENTS_PPD, rsh_w=snap_um(w_hi * 1e6), rsh_l=RES_MIN_UM, rsh_seg=0)
    if x_hi > 0:
        # R = rsheet*l/(w+dw) + rend/w falls with w at a fixed l: widen until l >= RES_MIN_UM
        l_hi = unit_length_m(hi, rset * x_hi, w_hi) * 1e6
        while l_hi < RES_MIN_UM and w_hi < 20e-6:
            w_hi = snap_um(w_hi * 1e6 + 0.05) * 1e-6
            l_hi = unit_length_m(hi, rset * x_hi, w_hi) * 1e6
        out.update(rsh_w=snap_um(w_hi * 1e6), rsh_l=snap_um(l_hi, RES_MIN_UM), rsh_seg=1)
    spread = {c: (1 - x_hi) * ppd.corner_frac[c] + x_hi * hi.corner_frac[c] for c in ppd.corner_frac}
    out.update(corner_frac=spread, corner_spread=max(abs(v) for v in spread.values()))
    return out


def check_spec_rows(spec: dict) -> None:
    """Refuse rows that no sizing can meet (one clear line naming the row)."""
    if not 0.3 <= spec["vref_v"] <= spec["vdd_min_v"] - 0.25:
        raise ToolError(f"spec row 'Vref {spec['vref_v']:.3f} V' infeasible: the output PMOS needs "
                        f">= 0.25 V below VDD_min {spec['vdd_min_v']:.2f} V and Vref >= 0.3 V")
    if spec["vdd_min_v"] > spec["vdd_max_v"]:
        raise ToolError("spec row 'supply': vdd_min_v above vdd_max_v")
    if spec["imaster_a"] > 0.8 * spec["iq_max_a"]:
        raise ToolError(f"spec row 'quiescent current <= {spec['iq_max_a']*1e6:g} uA' infeasible with a "
                        f"{spec['imaster_a']*1e6:g} uA master current (core, OTAs and start-up need the rest)")
    if spec["compliance_v"] < 0.2:
        raise ToolError(f"spec row 'compliance {spec['compliance_v']:.2f} V' infeasible: two stacked "
                        "saturated devices need >= 0.2 V")


# ---- the block, part by part (each returns template parameters in um, plus report entries) -----
def branch_current_a(spec: dict) -> float:
    """Core branch current (A) from the quiescent budget.

    Iq = Imaster + Icopy(NMOS reference) + 3 I_br (P2..P4) + I_br (vcn bias) + 7 I_u (bias cell 2,
    P5 + vcpc diode 2, bandgap OTA 2, CG OTA 1) with I_u = I_br/4, i.e. 6 I_br;
    IQ_MARGIN of what is left is spent."""
    i_left = spec["iq_max_a"] - spec["imaster_a"] - spec["icopy_a"]
    i_branch = min(I_BRANCH_MAX_A, IQ_MARGIN * i_left / 6.0)
    if i_branch < 0.5e-6:
        raise ToolError(f"spec row 'quiescent current <= {spec['iq_max_a']*1e6:g} uA' infeasible: "
                        f"{i_branch*1e6:.2f} uA per core branch is too little")
    return i_branch


def size_bias_cell(nmos, pmos, res, i_u: float, pc_w_m: float, i_branch: float) -> dict:
    """Beta multiplier: I_u = N_SLOPE*VT*ln(K)/Rb (weak inversion, PTAT) -> Rb; NMOS unit at
    GMID_BIAS_N and L_BIAS_M; PMOS mirror at the core PMOS density (same VSG as P2)."""
    vt = 8.617333e-5 * (T_REF_C + 273.15)
    rb = N_SLOPE * vt * math.log(BIAS_K) / i_u
    rb_w_m = RES_MIN_UM * 1e-6
    return dict(
        nb_w=width_m(nmos, i_u, GMID_BIAS_N, L_BIAS_M), nb_l=L_BIAS_M,
        bp_w=pc_w_m * i_u / i_branch, bp_l=L_CORE_M,
        b_k=BIAS_K, rb_w=rb_w_m, rb_l=unit_length_m(res, rb / RB_SEGMENTS, rb_w_m), rb_seg=RB_SEGMENTS,
        _rb_ohm=rb)


def size_core_pmos(pmos, nmos, i_branch: float, i_u: float) -> dict:
    """P2..P4 at GMID_CORE_PMOS; cascodes at GMID_CASC_P; cascode gate from a PMOS diode whose
    VSG = VSG(cascode) + VSD_CORE_V (so P2..P4 sit at VSD_CORE_V), fed by the copy P5 (I_u)."""
    pc_w = width_m(pmos, i_branch, GMID_CORE_PMOS, L_CORE_M)
    vsg_pcc = vgs_v(pmos, GMID_CASC_P, L_CASC_M)
    return dict(pc_w=pc_w, pc_l=L_CORE_M, pc_m=1,
                pcc_w=width_m(pmos, i_branch, GMID_CASC_P, L_CASC_M), pcc_l=L_CASC_M,
                p5_w=pc_w * i_u / i_branch, nb5_w=width_m(nmos, i_u, GMID_CORE_PMOS, L_BIAS_M),
                pccb_w=width_for_vgs(pmos, i_u, vsg_pcc + VSD_CORE_V, L_CORE_M), pccb_l=L_CORE_M)


def size_bg_ota(spec: dict, nmos, i_u: float, pc_w_m: float, i_branch: float, gain: float) -> dict:
    """Telescopic bandgap OTA: tail 2 I_u; input W*L from the offset budget at GMID_OTA_IN
    (L = sqrt(A / (W/L)), at least L_OTA_IN_M); cascodes at GMID_OTA_CASC; PMOS loads at the P2..P4
    density, so the OTA's output sits at VDD - VSG(P2) with zero input (no systematic offset)."""
    i_side = i_u
    area = ota_input_area_um2(spec, nmos, gain / TAP_FRACTION)
    lin = L_OTA_IN_M
    for _ in range(3):
        w_over_l = width_m(nmos, i_side, GMID_OTA_IN, lin) / lin
        lin = max(L_OTA_IN_M, math.sqrt(area / w_over_l) * 1e-6)
    # cascode gate = Va, input gate = x*Va: the pair keeps VDS = (1-x)*Va + VGS(in) - VGS(casc)
    return dict(ot_mtail=2, ot_win=w_over_l * lin, ot_lin=lin,
                ot_wc=OTA_CASC_WI_FACTOR * width_m(nmos, i_side, GMID_OTA_CASC_MAX, L_CASC_M),
                ot_lc=L_CASC_M,
                ot_wl=pc_w_m * i_side / i_branch * L_OTA_LOAD_M / L_CORE_M, ot_ll=L_OTA_LOAD_M,
                _ota_area_um2=area)


def size_master(pmos, nmos, i_unit: float, i_u: float, i_branch: float) -> dict:
    """Master/copy PMOS (GMID_MASTER_PMOS) with cascodes (GMID_CASC); NMOS sink mirror
    (GMID_NMOS_MIRROR) with cascodes; current-generator 5T OTA (tail I_u, loads at the master's
    density); the master/copy PMOS cascodes (L_CASC_PM_M) share the core's vcpc (same GMID_CASC_P, so the master
    sits at VSD_CORE_V); NMOS wide-swing bias: a diode at the cascode's L with
    VGS = VGS(cascode) + VDS_NMIRROR_V, fed by a master copy (follows the 10 uA unit)."""
    pm_w = width_m(pmos, i_unit, GMID_MASTER_PMOS, L_MIRROR_M)
    vgs_nc = vgs_v(nmos, GMID_CASC, L_CASC_M)
    i_vcn = i_branch
    return dict(
        pm_w=pm_w, pm_l=L_MIRROR_M, pmc_w=width_m(pmos, i_unit, GMID_CASC_P, L_CASC_PM_M), pmc_l=L_CASC_PM_M,
        nm_w=width_m(nmos, i_unit, GMID_NMOS_MIRROR, L_MIRROR_M), nm_l=L_MIRROR_M,
        nc_w=width_m(nmos, i_unit, GMID_CASC, L_CASC_M), nc_l=L_CASC_M,
        o5_mtail=1, o5_win=width_m(nmos, i_u / 2, GMID_OTA_IN, L_OTA_IN_M), o5_lin=L_OTA_IN_M,
        o5_wl=pm_w * (i_u / 2) / i_unit, o5_ll=L_MIRROR_M,
        pcn_w=pm_w * i_vcn / i_unit, ncb_w=width_for_vgs(nmos, i_vcn, vgs_nc + VDS_NMIRROR_V, L_CASC_M),
        ncb_l=L_CASC_M)


def size_caps(cmim, r4_ohm: float) -> dict:
    """cmim squares: Vref filter C1 = 1/(2 pi R4 F_VREF_POLE_HZ); gate-to-VDD holds of vg, vg2, vcpc."""
    c_ref = 1 / (2 * math.pi * r4_ohm * F_VREF_POLE_HZ)
    return dict(cref_w=cmim.square_side_m(c_ref), cg_w=cmim.square_side_m(CG_F),
                cg2_w=cmim.square_side_m(CG2_F), ccp_w=cmim.square_side_m(CCP_F), _c_ref_f=c_ref)


START_UP_UM = dict(
    # MS1 (VREF sense, weak: trip ~0.4 V, between the resistor-only state and the lowest regulated
    # Vref), MS2/MS5 weak PMOS loads (off in power-down), MS3 inverter pull, MS6 injector into va
    # (a few uA: enough to turn the OTA towards 'more current', small enough not to overshoot)
    su1_w=0.5, su1_l=4.0, su2_w=0.15, su2_l=40.0, su3_w=0.5, su3_l=2.0, inj_w=0.5, inj_l=2.0,
    # power-down switches: L = 0.5 um, so the off switches on high-impedance nodes (vcpc, vg) leak
    # little (at L = 0.13 um the vcpc switch's leakage spread was 0.3 mV of Vref sigma)
    sw_w=0.5, sw_l=0.5)


def hand_design(spec_in: dict | None, dev) -> Design:
    """All template parameters from equations and characterisation data (no simulation)."""
    spec = merged_spec(spec_in)
    check_spec_rows(spec)
    npn, pmos, nmos = dev.npn, dev.mos["sg13_lv_pmos"], dev.mos["sg13_lv_nmos"]
    res = dev.res["rppd"]
    cmim = dev.cap["cap_cmim"] if dev.cap else None
    if cmim is None:
        raise ToolError("no cap_cmim characterisation (data/characterisation/cmim.json): run the characterisation")
    master_units, copy_units, i_unit = mirror_units(spec["imaster_a"], spec["icopy_a"])
    i_branch = branch_current_a(spec)
    i_u = i_branch / 4
    core = size_core(spec, npn, i_branch, 8)
    q1 = q1_units_for_mismatch(spec, npn, core["gain_os_to_vref"])
    core = size_core(spec, npn, i_branch, q1)
    head = check_core_headroom(spec, npn, pmos, core["ic_unit_a"])
    quant = quantise_resistors(core, res)
    m = {}   # metres
    m.update(size_core_pmos(pmos, nmos, i_branch, i_u))
    m.update(size_bias_cell(nmos, pmos, res, i_u, m["pc_w"], i_branch))
    m.update(size_bg_ota(spec, nmos, i_u, m["pc_w"], i_branch, core["gain_os_to_vref"]))
    m.update(size_master(pmos, nmos, i_unit, i_u, i_branch))
    m.update(size_caps(cmim, core["r4_ohm"]))
    rset = rset_split(spec, dev.res)
    report_extra = {k.lstrip("_"): m.pop(k) for k in [k for k in m if k.startswith("_")]}
    counts = {k: v for k, v in m.items() if isinstance(v, int)}
    params = {k: snap_um(v * 1e6, 0.15) for k, v in m.items() if not isinstance(v, int)}
    params.update(counts)
    for k in ("rb_w", "rb_l"):
        params[k] = snap_um(m[k] * 1e6, RES_MIN_UM)
    params.update(
        r_model="rppd", ru_w=snap_um(RU_W_M * 1e6, RES_MIN_UM), ru_l=quant["ru_l"],
        r12_seg=quant["r12_seg"], r3_seg=quant["r3_seg"], r3_par=quant["r3_par"], r4_seg=quant["r4_seg"],
        r3_w=snap_um(RU_W_M * 1e6, RES_MIN_UM), r3_l=quant["r3_l"], r4_l=quant["r4_l"],
        tap_seg=round(quant["r12_seg"] * (1 - TAP_FRACTION)),
        q1_units=q1, n_ratio=N_RATIO, master_units=master_units, copy_units=copy_units,
        rsp_w=rset["rsp_w"], rsp_l=rset["rsp_l"], rsp_seg=rset["rsp_seg"],
        rsh_w=rset["rsh_w"], rsh_l=rset["rsh_l"], rsh_seg=rset["rsh_seg"], **START_UP_UM)
    gain_in = core["gain_os_to_vref"] / TAP_FRACTION
    sig_npn = npn.dvbe_sigma(q1, N_RATIO * q1) * core["gain_os_to_vref"]
    sig_ota = nmos.avt_vum * math.sqrt(2 / (params["ot_win"] * params["ot_lin"])) * gain_in
    sig_tap = tap_offset_sigma_v(res, core["vbe_v"], params["ru_w"] * 1e-6, params["ru_l"] * 1e-6,
                                 params["r12_seg"], params["tap_seg"]) * core["gain_os_to_vref"]
    report = dict(spec=spec, i_branch_a=i_branch, i_bias_unit_a=i_u, core=core, headroom=head,
                  resistors=quant, rset=rset, i_unit_a=i_unit, predicted_vref_v=spec["vref_v"],
                  gain_ota_in_to_vref=gain_in,
                  predicted_sigma_vref_v=math.sqrt(sig_npn ** 2 + sig_ota ** 2 + sig_tap ** 2),
                  sigma_vref_npn_v=sig_npn, sigma_vref_ota_in_v=sig_ota, sigma_vref_r_taps_v=sig_tap,
                  **report_extra)
    return Design(params=params, report=report)


def design_dict(design: Design) -> dict:
    return asdict(design)

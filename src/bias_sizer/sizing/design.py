"""Hand sizing of the Banba bandgap + current generator + bias distribution, then an ngspice trim.

Spec in (dict, SI units), characterisation data in (``load_device_data()``), a :class:`Design` out.
Every device number comes from the characterisation data; the constants below are design choices
(gm/ID targets, lengths, budgets), not device data.

Topology (circuits/bias_top.sp.j2): P2..P4 equal cascoded PMOS branches, Q1 = m separate Nx=1 units
with R1 across them, R3 in series with Qn (u separate units of Nx = k emitters, n = u*k/m) and R2
across that branch, R4 at the output;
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
from .allocation import Group, allocate, branch_sensitivities_v, c_core_branches, c_mos_pair_offset

T_REF_C = 27.0              # trim and reference temperature (the spec's range holds it)

# ---- design choices (not device data) -------------------------------------------------------
DEFAULT_SPEC = dict(
    vref_v=0.600, vref_tol=0.05, imaster_a=50e-6, imaster_tol=0.08, icopy_a=10e-6, vdd_min_v=1.08, vdd_nom_v=1.20,
    vdd_max_v=1.32, tc_max_ppm=40.0, mc_3sigma_frac=0.015, iq_max_a=100e-6, psrr_lf_db=50.0,
    psrr_hf_db=25.0, temp_min_c=-10.0, temp_max_c=100.0, vbe_max_v=1.5, compliance_v=0.35,
    resistor="auto", tc_corners=("tt/typ/typ", "ss/wcs/wcs", "ff/bcs/bcs", "ss/wcs/bcs", "ff/bcs/wcs"),
)
CORE_RESISTORS = ("rppd", "rhigh")   # the brief: "npn13G2 with rppd or rhigh resistors"
RES_FIXED = "rppd"          # Rset (master current) and Rb (bias cell) stay rppd whatever the core uses:
                            # Imaster = Vref/Rset must hold +-2 % over temperature, and rppd drifts
                            # +155 ppm/C against rhigh's -2300 ppm/C (25 % over 110 C)
IQ_WORST_MARGIN = 0.03      # the quiescent current at the worst resistor corner and temperature (hand
                            # estimate, within 0.3 uA of the simulated 91.7 uA of the rppd design) must stay
                            # this fraction below the row's limit
N_RATIO_RANGE = (4, 32)      # n searched by npn_split (dVBE = VT ln n from 36 to 90 mV)
QN_NX_MAX = 10              # npn13G2 emitters per instance: the model card's valid range is Nx = 1..10
NPN_FOOTPRINT_MAX_UM2 = 13_800.0   # largest npn PCell area (dummy ring not counted) the allocation may
                            # give the array: the 0.0393 mm2 layout of the old design held 288 Nx=1 units
NPN_SPLIT_TIE = 0.01        # splits within 1 % of the best npn sigma count as equal: the largest n wins
R12_SEGMENTS = 32           # unit segments of R1 (= R2): the tap resolution (x = 28/32) and the unit of
                            # R3, R4 (whose own segment lengths trim in 10 nm steps). 32 longer segments
                            # instead of 64: R1..R4 cells 5,508 -> 4,655 um2 at the same W*L (fewer heads)
TAP_FRACTION = 0.875        # OTA inputs at x*Va, x*Vb (taps on R1, R2): the NMOS pair's tail stays in
                            # saturation at 100 C, and the pair keeps VDS = (1-x)*Va + VGS(in) - VGS(casc).
                            # The tap ratios are an input offset ~ Va*sqrt((1-x) + (1-x)^2/x)*sigma(R):
                            # x = 0.75 -> 0.875 cut the tap terms by 57 % in variance and the OTA's own
                            # terms by (0.75/0.875)^2, with every short-form row still passing
MC_MARGIN = 0.93            # sizing target sigma = MC_MARGIN * the row's limit: a 40-run Monte Carlo reads
                            # sigma with a relative spread of ~11 %, the device budget is a linear estimate
# mismatch allocation (sizing/allocation.py): block um^2 per um^2 of the group's area (npn: PCell
# footprint; MOS and resistors: W*L), measured on a 0.0379 mm2 block of this sizing flow (21 x Nx=1 /
# 63 x Nx=9; 32-segment R1/R2 of 0.68 um units): npn array 15,177 / 10,631; R1..R4 arrays 4,655 / 1,432
# (heads and spacing of narrow segments: 3.85 with 64 segments); P2..P4 and OTA input cells 5,104 / 2,907
W_NPN, W_RES, W_MOS = 1.43, 3.25, 1.76
MATCHED_BLOCK_ALLOWANCE_UM2 = 26_400.0   # block area for those cells: 0.04 mm2 less the rest of the
                            # block and the packer's seed-to-seed spread (~600 um2). Calibrated on layouts of
                            # this flow: 26,400 um2 -> 0.0380 mm2 block, sigma budget 3.17 mV; 27,400 um2 ->
                            # 0.0394 mm2, 3.15 mV (the optimum is flat: the area margin is worth more)
OTA_IN_AREA_MAX_UM2 = 1_400.0   # bandgap OTA input pair (both devices): their gate capacitance on the tap
                            # nodes (R_th ~33 kOhm) is the loop's second pole; measured at x = 0.875:
                            # 2 x 704 um2 -> phase margin 55.5 deg (P2..P4 at L = 15 um), 2 x 490 um2 with
                            # P2..P4 at L = 10 um -> 43 deg
L_CORE_MAX_M = 30e-6        # P2..P4 longest L the allocation may choose (beyond it the cell is a strip)
RU_W_MAX_M = 2.0e-6         # widest core resistor unit the allocation may choose
GMID_CORE_PMOS = 10.0       # P2..P4: moderate inversion, low mismatch gain, VDSsat fits headroom
GMID_OTA_IN = 12.0          # OTA input pairs: moderate inversion. With the taps at 7/8 the pair's VDS is
                            # (1-x)*Va + VGS(in) - VGS(casc); at gm/ID 16 its offset drifted with T at the
                            # slow MOS corner (+4.6 uV/K of Vref at ss/typ/typ, box TC 45 ppm/C at
                            # ss/wcs/bcs); gm/ID 12 (more VGS) with 8x cascodes: 37.7 ppm/C. The lower OTA
                            # gm also buys phase margin (56.8 vs 53.8 deg) for 2-3 dB of 10 kHz PSRR
GMID_OTA_CASC_MAX = 26.0    # bandgap OTA cascodes: the deepest characterised weak inversion, and
OTA_CASC_WI_FACTOR = 8.0    # eight times that width: their VGS must sit well below the pair's, because the
                            # pair's VDS is (1-x)*Va + VGS(in) - VGS(casc) and (1-x)*Va is only ~60 mV at
                            # 100 C with x = 0.875 (2x was enough at x = 0.75)
GMID_BIAS_N = 22.0          # NMOS bias unit (beta multiplier, tails, cascode-bias sinks)
GMID_CASC_P = 18.0          # core PMOS cascodes
GMID_MASTER_PMOS = 12.0     # master and copy mirrors: low VSG leaves the CG OTA output headroom
GMID_NMOS_MIRROR = 12.0     # sink mirror: VDSsat ~0.17 V, so mirror + cascode fit 0.35 V compliance
GMID_CASC = 22.0            # distribution cascodes: VDSsat ~0.12 V
# L_CORE_M: shortest P2..P4 (gds/ID low); the mismatch allocation makes them longer at the same W/L.
L_CORE_M, L_OTA_IN_M, L_MIRROR_M, L_CASC_M = 10e-6, 10e-6, 2e-6, 1e-6
L_CASC_PM_M = 0.35e-6       # master/copy PMOS cascodes: short, so their drain-to-well capacitance (the
                            # output node of a source against its VDD well) is small: each 1 ns, 100 mV
                            # VDD edge pushes C*dV into the output (ripple row; Rout stays >= 3 MOhm)
L_BIAS_M = 4e-6             # NMOS bias unit and cascode-bias diodes
L_OTA_LOAD_M = 10e-6        # bandgap OTA loads at P2 density (W/L) and L, not allocated: their gates are
                            # the OTA's mirror pole, and L = 14 um cost 5 deg of phase margin and 4 dB of
                            # 10 kHz PSRR (at 10.9 % of the Vref variance they are the cheapest term left)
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
RU_W_M = 0.65e-6            # core resistor unit width at which the allocation takes the resistors'
                            # variance coefficient (core_res_sigma_area); the allocation then sets the width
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
    """The spec with defaults filled in; unknown keys are refused (numbers as float, the resistor
    choice as text)."""
    out = dict(DEFAULT_SPEC)
    for key, value in (spec or {}).items():
        if key not in DEFAULT_SPEC:
            raise ToolError(f"spec key '{key}' unknown (known: {', '.join(DEFAULT_SPEC)})")
        out[key] = value if isinstance(DEFAULT_SPEC[key], (str, tuple)) else float(value)
    if out["resistor"] not in CORE_RESISTORS + ("auto",):
        raise ToolError(f"spec key 'resistor' = {out['resistor']!r} unknown (known: rppd, rhigh, auto)")
    return out


def snap_um(x_um: float, minimum_um: float = GRID_UM) -> float:
    """x (um) rounded to the GRID_UM grid, and not below minimum_um (itself rounded up to the grid)."""
    steps = max(round(x_um / GRID_UM), math.ceil(minimum_um / GRID_UM - 1e-9))
    return round(steps * GRID_UM, 4)


def on_grid(x_um: float) -> bool:
    """True when x (um) is a multiple of GRID_UM (1 pm tolerance)."""
    return abs(x_um / GRID_UM - round(x_um / GRID_UM)) < 1e-4


# ---- bandgap core ---------------------------------------------------------------------------
def vbe_slope_v_per_k(npn, ic_a: float, t_cold_c: float, t_hot_c: float) -> float:
    """dVBE/dT (V/K) of one unit at ic_a between t_cold_c and t_hot_c (box slope over the spec's
    temperature range)."""
    return (npn.vbe(ic_a, t_hot_c) - npn.vbe(ic_a, t_cold_c)) / (t_hot_c - t_cold_c)


def dvbe_v(npn, n: int, temp_c: float) -> float:
    """dVBE = nf * kT/q * ln(n) (V) at equal unit currents."""
    k_over_q = 8.617333e-5
    return npn.nf * k_over_q * (temp_c + 273.15) * math.log(n)


def ptat_ratio(npn, n: int, ic_unit_a: float, spec: dict) -> float:
    """R2/R3 = -dVBE1/dT / d(dVBE)/dT: zero first-order TC of VBE1 + R2/R3*dVBE over the spec's
    temperature range (the box slope of VBE from temp_min_c to temp_max_c)."""
    d_dvbe_dt = dvbe_v(npn, n, T_REF_C + 1) - dvbe_v(npn, n, T_REF_C)
    return -vbe_slope_v_per_k(npn, ic_unit_a, spec["temp_min_c"], spec["temp_max_c"]) / d_dvbe_dt


def size_core(spec: dict, npn, i_branch_a: float, q1_units: int, n: float) -> dict:
    """Branch split and resistor values (ohm) for one branch current.

    I_Q = dVBE/R3 (diode current), I_R = VBE1/R1, I_branch = I_Q + I_R.
    With k = R2/R3: I_branch = I_Q * Vbg/(k dVBE)  ->  I_Q = I_branch * k dVBE / Vbg.
    Vbg = VBE1 + k dVBE;  R4/R2 = Vref/Vbg.
    """
    i_q = i_branch_a / 2
    for _ in range(4):  # VBE depends (weakly) on the diode current: fixed-point
        ic_unit = i_q / q1_units
        vbe = npn.vbe(ic_unit, T_REF_C)
        k = ptat_ratio(npn, n, ic_unit, spec)
        dv = dvbe_v(npn, n, T_REF_C)
        vbg = vbe + k * dv
        i_q = i_branch_a * k * dv / vbg
    r3 = dv / i_q
    r2 = k * r3
    r4 = spec["vref_v"] / vbg * r2
    return dict(i_q_a=i_q, ic_unit_a=i_q / q1_units, vbe_v=vbe, dvbe_v=dv, k_r2_r3=k, vbg_v=vbg,
                r2_ohm=r2, r3_ohm=r3, r4_ohm=r4, gain_os_to_vref=r4 / r3)


def npn_sigma_vref_v(npn, core: dict, q1_units: int, qn_units: int, qn_nx: int) -> float:
    """Sigma (V) of Vref from npn13G2 mismatch (brief's equation differentiated in each VBE):

    dVref/dVBE1 = R4/R2 + R4/R3,  dVref/dVBEn = -R4/R3;  each group's VBE sigma is the per-instance
    sigma s(Nx) over sqrt(instances) (the kit draws one area factor per instance, whatever its Nx)."""
    g_n = core["gain_os_to_vref"]
    g_1 = g_n + core["r4_ohm"] / core["r2_ohm"]
    return math.hypot(g_1 * npn.instance_sigma(1) / math.sqrt(q1_units),
                      g_n * npn.instance_sigma(qn_nx) / math.sqrt(qn_units))


def npn_split(spec: dict, npn, i_branch_a: float, footprint_max_um2: float | None = None) -> dict:
    """Q1 and Qn as separate instances: m Nx=1 units against u units of k emitters (n = u k / m).

    Only the instance count averages the kit's npn mismatch, while an Nx=k PCell costs far less than k
    Nx=1 cells (characterised footprints). So Qn is made of few wide units and the area saved goes to
    more Q1 units, whose sigma dominates (gain R4/R2 + R4/R3). Searched: every integer n in
    N_RATIO_RANGE, m, and k | n m with k <= QN_NX_MAX, within footprint_max_um2 of PCells. Kept: the
    least npn sigma of Vref; among splits within NPN_SPLIT_TIE of it, the largest n (the smallest R4/R3,
    which every other input offset of the loop is multiplied by), then the smallest footprint."""
    footprint_max_um2 = footprint_max_um2 or NPN_FOOTPRINT_MAX_UM2
    a1 = npn.footprint_um2(1)
    cands = []
    for n in range(N_RATIO_RANGE[0], N_RATIO_RANGE[1] + 1):
        for m in range(1, int(footprint_max_um2 // a1) + 1):
            core = None
            for k in range(1, QN_NX_MAX + 1):
                if (n * m) % k:
                    continue
                u = n * m // k
                area = m * a1 + u * npn.footprint_um2(k)
                if area > footprint_max_um2:
                    continue
                core = core or size_core(spec, npn, i_branch_a, m, n)
                cands.append((npn_sigma_vref_v(npn, core, m, u, k), n, m, u, k, area))
    if not cands:
        raise ToolError(f"spec row 'area': no npn13G2 pair fits {footprint_max_um2:.0f} um^2")
    best = min(c[0] for c in cands)
    sig, n, m, u, k, area = min((c for c in cands if c[0] <= best * (1 + NPN_SPLIT_TIE)),
                                key=lambda c: (-c[1], c[5]))
    return dict(n_ratio=n, q1_units=m, qn_units=u, qn_nx=k, footprint_um2=area, sigma_vref_v=sig,
                candidates=len(cands))


def tap_offset_sigma_v(res, va_v: float, w_m: float, l_m: float, r12_seg: int, tap_seg: int) -> float:
    """Sigma (V) of the bandgap OTA's input offset that the R1/R2 tap ratios add.

    Each of R1, R2 is tap_seg segments above the tap and r12_seg - tap_seg below; the tap sits at
    x*Va with x = below/total, and dx = (1-x)*(dR_below/R_below - dR_above/R_above). The OTA forces
    x1*Va = x2*Vb, so Va - Vb moves by Va*(dx1 - dx2): sigma = sqrt(2) * Va * (1-x) * sqrt(s_a^2 + s_b^2),
    with s = coeff / sqrt(2 W L) / sqrt(segments) (characterised rppd ratio coefficient, per resistor).
    """
    s_seg = res.segment_sigma(w_m, l_m)
    s_above, s_below = s_seg / math.sqrt(tap_seg), s_seg / math.sqrt(r12_seg - tap_seg)
    x = (r12_seg - tap_seg) / r12_seg
    return math.sqrt(2) * va_v * (1 - x) * math.hypot(s_above, s_below)


def quantise_resistors(core: dict, res, w_m: float | None = None) -> dict:
    """Segments on the grid: R1 = R2 = R12_SEGMENTS units of length ru_l; R3 and R4 the nearest
    integer number of segments of their own length (r3_l, r4_l, within ~half a unit of ru_l).

    R3 and R4 get their own segment length so the ratios R2/R3 (TC) and R4/R2 (Vref) trim in 10 nm
    steps of length instead of whole units (the old R3 = 23/3 units used 69 segments for 7.7 units).
    Lengths in um.
    """
    w_m = w_m or RU_W_M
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
    """Row 'supply': VDD_min - VBE1(cold, wcs) must hold the P2 branch and its cascode
    (VDSsat + HEADROOM_MARGIN_V). P2..P4 get VSD_CORE_V, or what the headroom leaves them when that
    is less (a colder spec: VBE rises ~1.6 mV/C), down to their own VDSsat (ss, cold) plus
    HEADROOM_MARGIN_V; below that the spec is refused, naming the row."""
    t_cold = spec["temp_min_c"]
    vbe_cold = npn.vbe(ic_unit_a, t_cold, "wcs")
    vdsat_c = pmos.lookup(L_CASC_M, GMID_CASC_P, "ss", t_cold)["vdsat"]
    vdsat_p2 = pmos.lookup(L_CORE_M, GMID_CORE_PMOS, "ss", t_cold)["vdsat"]
    headroom = spec["vdd_min_v"] - vbe_cold
    vsd = min(VSD_CORE_V, headroom - vdsat_c - HEADROOM_MARGIN_V)
    vsd_min = vdsat_p2 + HEADROOM_MARGIN_V
    if vsd < vsd_min:
        raise ToolError(f"spec row 'supply' ({spec['vdd_min_v']:.2f} V) cannot be met: VBE at "
                        f"{t_cold:g} C (wcs) is {vbe_cold:.3f} V, leaving {headroom*1e3:.0f} mV for the "
                        f"cascoded PMOS branch that needs {(vsd_min + vdsat_c + HEADROOM_MARGIN_V)*1e3:.0f} mV "
                        f"(P2 VDSsat {vdsat_p2*1e3:.0f} mV, cascode VDSsat {vdsat_c*1e3:.0f} mV, 2 x "
                        f"{HEADROOM_MARGIN_V*1e3:.0f} mV margin)")
    return dict(vbe_cold_v=vbe_cold, p_vsd_v=vsd, pc_vdsat_v=vdsat_c, p2_vdsat_v=vdsat_p2,
                headroom_v=headroom)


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
def current_factor(res, spec: dict, ptat: bool = False) -> float:
    """Largest factor (over the RES corners and the spec's temperatures) by which a current set by
    this resistor type rises above its typical 27 C value: R(typ, 27 C) / R(corner, T), times T/T27
    for a PTAT current (the bias cell: I = n VT ln K / Rb). R(T) from the characterised TC fits at
    the characterisation's reference geometry."""
    w, l = res.tc_ref_w_m, res.tc_ref_l_m
    r27 = res.r_ohm(w, l)
    temps = np.linspace(spec["temp_min_c"], spec["temp_max_c"], 34)
    return max(((t + 273.15) / (T_REF_C + 273.15)) ** int(ptat) * r27 / res.r_ohm(w, l, t, c)
               for c in ("typ", *res.corner_frac) for t in temps)


def iq_worst_a(spec: dict, i_branch: float, k_set: float, k_core: float, k_bias: float) -> float:
    """Quiescent current (A) at the worst resistor corner and temperature, by the share each
    resistor sets: Imaster, the NMOS reference copy and the vcn bias (I_br, a master copy) follow
    Rset (k_set); P2..P4 and P5 + its vcpc diode (3 I_br + 2 I_u) the core resistors (k_core); the
    bias cell and the OTA tails (5 I_u, PTAT) Rb (k_bias); I_u = I_br/4."""
    return ((spec["imaster_a"] + spec["icopy_a"] + i_branch) * k_set + 3.5 * i_branch * k_core
            + 1.25 * i_branch * k_bias)


def branch_current_a(spec: dict, res_data: dict | None = None, core_res: str = RES_FIXED) -> tuple[float, dict]:
    """Core branch current (A) from the quiescent budget, and its report.

    Iq = Imaster + Icopy(NMOS reference) + 3 I_br (P2..P4) + I_br (vcn bias) + 7 I_u (bias cell 2,
    P5 + vcpc diode 2, bandgap OTA 2, CG OTA 1) with I_u = I_br/4, i.e. 6 I_br;
    IQ_MARGIN of what is left is spent, and no more than keeps the quiescent current at the worst
    resistor corner and temperature (iq_worst_a, from the core resistor type's own spread and TC)
    IQ_WORST_MARGIN below the limit."""
    i_left = spec["iq_max_a"] - spec["imaster_a"] - spec["icopy_a"]
    i_branch = min(I_BRANCH_MAX_A, IQ_MARGIN * i_left / 6.0)
    rep = {"i_branch_typ_share_a": i_branch}
    if res_data:
        k = dict(k_set=current_factor(res_data[RES_FIXED], spec), k_core=current_factor(res_data[core_res], spec),
                 k_bias=current_factor(res_data[RES_FIXED], spec, ptat=True))
        iq_allowed = (1 - IQ_WORST_MARGIN) * spec["iq_max_a"]
        fixed = iq_worst_a(spec, 0.0, **k)
        i_worst = (iq_allowed - fixed) / (iq_worst_a(spec, 1.0, **k) - fixed)
        i_branch = min(i_branch, i_worst)
        rep.update(k, i_branch_worst_corner_a=i_worst, iq_worst_a=iq_worst_a(spec, i_branch, **k))
    if i_branch < 0.5e-6:
        raise ToolError(f"spec row 'quiescent current <= {spec['iq_max_a']*1e6:g} uA' infeasible: "
                        f"{i_branch*1e6:.2f} uA per core branch is too little")
    return i_branch, rep


def size_bias_cell(nmos, pmos, res, i_u: float, pc_density: float, i_branch: float) -> dict:
    """Beta multiplier: I_u = N_SLOPE*VT*ln(K)/Rb (weak inversion, PTAT) -> Rb; NMOS unit at
    GMID_BIAS_N and L_BIAS_M; PMOS mirror at L_CORE_M and the core PMOS density pc_density = W/L of
    P2 (same VSG as P2)."""
    vt = 8.617333e-5 * (T_REF_C + 273.15)
    rb = N_SLOPE * vt * math.log(BIAS_K) / i_u
    rb_w_m = RES_MIN_UM * 1e-6
    return dict(
        nb_w=width_m(nmos, i_u, GMID_BIAS_N, L_BIAS_M), nb_l=L_BIAS_M,
        bp_w=pc_density * L_CORE_M * i_u / i_branch, bp_l=L_CORE_M,
        b_k=BIAS_K, rb_w=rb_w_m, rb_l=unit_length_m(res, rb / RB_SEGMENTS, rb_w_m), rb_seg=RB_SEGMENTS,
        _rb_ohm=rb)


def core_pmos_density(pmos, i_branch: float) -> float:
    """W/L of P2..P4 at GMID_CORE_PMOS (long channel: W/L at L_CORE_M holds for longer L)."""
    return width_m(pmos, i_branch, GMID_CORE_PMOS, L_CORE_M) / L_CORE_M


def size_core_pmos(pmos, nmos, i_branch: float, i_u: float, area_each_um2: float,
                   vsd_core_v: float = VSD_CORE_V) -> dict:
    """P2..P4 at GMID_CORE_PMOS with W*L = area_each_um2 (the mismatch allocation), L >= L_CORE_M;
    cascodes at GMID_CASC_P; cascode gate from a PMOS diode whose VSG = VSG(cascode) + vsd_core_v
    (so P2..P4 sit at vsd_core_v: VSD_CORE_V, or less where the headroom check says so), fed by
    the copy P5 (I_u, same L and density as P2)."""
    density = core_pmos_density(pmos, i_branch)
    pc_l = max(L_CORE_M, math.sqrt(area_each_um2 / density) * 1e-6)
    pc_w = density * pc_l
    vsg_pcc = vgs_v(pmos, GMID_CASC_P, L_CASC_M)
    return dict(pc_w=pc_w, pc_l=pc_l, pc_m=1,
                pcc_w=width_m(pmos, i_branch, GMID_CASC_P, L_CASC_M), pcc_l=L_CASC_M,
                p5_w=pc_w * i_u / i_branch, nb5_w=width_m(nmos, i_u, GMID_CORE_PMOS, L_BIAS_M),
                pccb_w=width_for_vgs(pmos, i_u, vsg_pcc + vsd_core_v, L_CORE_M), pccb_l=L_CORE_M)


def ota_input_density(nmos, i_u: float) -> float:
    """W/L of a bandgap OTA input device at GMID_OTA_IN and L_OTA_IN_M (I_u per side)."""
    return width_m(nmos, i_u, GMID_OTA_IN, L_OTA_IN_M) / L_OTA_IN_M


def size_bg_ota(nmos, i_u: float, pc_density: float, i_branch: float, area_each_um2: float) -> dict:
    """Telescopic bandgap OTA: tail 2 I_u; input W*L = area_each_um2 (the mismatch allocation) at
    GMID_OTA_IN (L = sqrt(A / (W/L)), at least L_OTA_IN_M); cascodes at GMID_OTA_CASC; PMOS loads at the
    P2..P4 density pc_density and L_OTA_LOAD_M, so the OTA's output sits at VDD - VSG(P2) with zero
    input (no systematic offset)."""
    i_side = i_u
    area = area_each_um2
    lin = L_OTA_IN_M
    for _ in range(3):
        w_over_l = width_m(nmos, i_side, GMID_OTA_IN, lin) / lin
        lin = max(L_OTA_IN_M, math.sqrt(area / w_over_l) * 1e-6)
    # cascode gate = Va, input gate = x*Va: the pair keeps VDS = (1-x)*Va + VGS(in) - VGS(casc)
    return dict(ot_mtail=2, ot_win=w_over_l * lin, ot_lin=lin,
                ot_wc=OTA_CASC_WI_FACTOR * width_m(nmos, i_side, GMID_OTA_CASC_MAX, L_CASC_M),
                ot_lc=L_CASC_M,
                ot_wl=pc_density * L_OTA_LOAD_M * i_side / i_branch, ot_ll=L_OTA_LOAD_M,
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


# ---- mismatch allocation (sizing/allocation.py) ------------------------------------------------
def loop_gain_to_vref(core: dict) -> float:
    """dVref/dV of an offset between Va and Vb (V/V): R4/R3 + R4/R2 (the brief's equation; the R4/R2
    part because Va itself moves with the offset, as VBE1 does)."""
    return core["r4_ohm"] / core["r3_ohm"] + core["r4_ohm"] / core["r2_ohm"]


def core_res_sigma_area(spec: dict, res, core: dict, w_m: float) -> tuple[float, float]:
    """(sigma of Vref (V) from the core resistors, their total body area W*L (um^2)) at unit width w_m.

    Terms: the R1/R2 tap ratios (an OTA input offset, tap_offset_sigma_v, times loop_gain_to_vref);
    R4 (Vref moves by Vref * dR4/R4); R3 (the PTAT part R4/R3 * dVBE moves by its dR3/R3). A chain
    of N equal segments has sigma(dR/R) = segment_sigma / sqrt(N)."""
    q = quantise_resistors(core, res, w_m)
    w_um = w_m * 1e6
    tap_seg = round(q["r12_seg"] * (1 - TAP_FRACTION))

    def chain(l_um: float, n: int) -> float:
        return res.segment_sigma(w_m, l_um * 1e-6) / math.sqrt(n)

    s_tap = tap_offset_sigma_v(res, core["vbe_v"], w_m, q["ru_l"] * 1e-6, q["r12_seg"], tap_seg) \
        * loop_gain_to_vref(core)
    s_r4 = spec["vref_v"] * chain(q["r4_l"], q["r4_seg"])
    s_r3 = core["gain_os_to_vref"] * core["dvbe_v"] * chain(q["r3_l"], q["r3_seg"])
    area = w_um * (2 * q["r12_seg"] * q["ru_l"] + q["r3_seg"] * q["r3_l"] + q["r4_seg"] * q["r4_l"])
    return math.sqrt(s_tap ** 2 + s_r4 ** 2 + s_r3 ** 2), area


def core_res_width_m(spec: dict, res, core: dict, area_um2: float) -> float:
    """Unit width (m, on the grid) whose core resistors take area_um2 (bisection; area grows with W)."""
    lo, hi = RES_MIN_UM * 1e-6, RU_W_MAX_M
    for _ in range(40):
        mid = 0.5 * (lo + hi)
        lo, hi = (mid, hi) if core_res_sigma_area(spec, res, core, mid)[1] < area_um2 else (lo, mid)
    return snap_um(hi * 1e6, RES_MIN_UM) * 1e-6


def mismatch_groups(spec: dict, dev, core: dict, split: dict, i_branch: float, i_u: float,
                    npn_fixed: bool = False, core_res: str = RES_FIXED) -> list[Group]:
    """The device groups that carry the Vref mismatch, with their variance coefficients (V^2 um^2),
    layout weights and area bounds (um^2). npn_fixed: hold the npn array at the split's footprint;
    core_res: the core resistor type (its own characterised ratio mismatch and sheet resistance;
    the block-area weight W_RES was measured on rppd arrays)."""
    npn, pmos, nmos, res = dev.npn, dev.mos["sg13_lv_pmos"], dev.mos["sg13_lv_nmos"], dev.res[core_res]
    g_in = loop_gain_to_vref(core) / TAP_FRACTION
    pc_d = core_pmos_density(pmos, i_branch)
    a_load = 2 * pc_d * i_u / i_branch * (L_OTA_LOAD_M * 1e6) ** 2
    a_in_min = 2 * ota_input_density(nmos, i_u) * (L_OTA_IN_M * 1e6) ** 2
    s_res, a_res = core_res_sigma_area(spec, res, core, RU_W_M)
    fp = split["footprint_um2"]
    sens = branch_sensitivities_v(core, i_branch, spec["vref_v"], npn.nf)
    return [
        Group("npn", split["sigma_vref_v"] ** 2 * fp, W_NPN, fp if npn_fixed else npn.footprint_um2(1) * 8,
              fp if npn_fixed else NPN_FOOTPRINT_MAX_UM2),
        Group("ota_in", c_mos_pair_offset(g_in, nmos.avt_vum), W_MOS, a_in_min, max(a_in_min, OTA_IN_AREA_MAX_UM2)),
        Group("ota_load", c_mos_pair_offset(g_in, pmos.avt_vum, GMID_CORE_PMOS / GMID_OTA_IN), W_MOS, a_load, a_load),
        Group("core_pmos", c_core_branches(GMID_CORE_PMOS, pmos.avt_vum, sens), W_MOS,
              3 * pc_d * (L_CORE_M * 1e6) ** 2, 3 * pc_d * (L_CORE_MAX_M * 1e6) ** 2),
        Group("core_res", s_res ** 2 * a_res, W_RES, core_res_sigma_area(spec, res, core, RES_MIN_UM * 1e-6)[1],
              core_res_sigma_area(spec, res, core, RU_W_MAX_M)[1]),
    ]


def allocate_mismatch(spec: dict, dev, i_branch: float, i_u: float,
                      core_res: str = RES_FIXED) -> tuple[dict, dict, dict]:
    """(npn split, core, allocation): the npn split at the footprint cap fixes n and the loop gain; the
    allocation then gives every group its area for sigma = MC_MARGIN * the row's limit; if it asks for
    less npn footprint, the split is redone there and the other groups re-solved at its loop gain."""
    sigma_target = MC_MARGIN * spec["mc_3sigma_frac"] * spec["vref_v"] / 3
    split = npn_split(spec, dev.npn, i_branch)
    core = size_core(spec, dev.npn, i_branch, split["q1_units"], split["n_ratio"])
    alloc = allocate(mismatch_groups(spec, dev, core, split, i_branch, i_u, core_res=core_res), sigma_target,
                     MATCHED_BLOCK_ALLOWANCE_UM2)
    if alloc["areas"]["npn"] < 0.99 * split["footprint_um2"]:
        split = npn_split(spec, dev.npn, i_branch, alloc["areas"]["npn"])
        core = size_core(spec, dev.npn, i_branch, split["q1_units"], split["n_ratio"])
    alloc = allocate(mismatch_groups(spec, dev, core, split, i_branch, i_u, npn_fixed=True, core_res=core_res),
                     sigma_target, MATCHED_BLOCK_ALLOWANCE_UM2)
    alloc["sigma_target_v"] = sigma_target
    return split, core, alloc


def core_resistor_choice(spec: dict, dev) -> tuple[str, dict]:
    """The core resistor type (R1..R4) and why: the spec's ``resistor``, or with 'auto' each of
    CORE_RESISTORS sized to the quiescent budget at its own worst corner (branch_current_a) and given
    the block's area allowance by the mismatch allocation; the type with the lower predicted Vref
    sigma wins (rhigh's ratio mismatch per area is ~2.8x rppd's, so for a mismatch row it needs ~8x
    the area). Returns (name, {name: dict(sigma_v, i_branch_a, iq_worst_a, block_um2)})."""
    names = CORE_RESISTORS if spec["resistor"] == "auto" else (spec["resistor"],)
    cands = {}
    for name in names:
        i_branch, iq = branch_current_a(spec, dev.res, name)
        _, _, alloc = allocate_mismatch(spec, dev, i_branch, i_branch / 4, name)
        cands[name] = dict(sigma_v=alloc["sigma_v"], i_branch_a=i_branch, iq_worst_a=iq["iq_worst_a"],
                           block_um2=alloc["block_um2"])
    return min(cands, key=lambda n: cands[n]["sigma_v"]), cands


def resistor_reason(spec: dict, chosen: str, cands: dict) -> str:
    """One sentence: why the core resistors are what they are."""
    figs = "; ".join(f"{n}: predicted sigma(Vref) {c['sigma_v'] * 1e3:.2f} mV in {c['block_um2']:.0f} um^2 "
                     f"of block, {c['i_branch_a'] * 1e6:.2f} uA per branch, Iq {c['iq_worst_a'] * 1e6:.1f} uA "
                     f"at the worst resistor corner" for n, c in cands.items())
    if spec["resistor"] != "auto":
        return f"{chosen}, as the spec asks ({figs})"
    return f"{chosen}: the lower predicted Vref mismatch at the area allowance ({figs})"


# ---- box TC over the spec's range: what the first-order Banba leaves (hand) -----------------------
def vbg_curve_v(spec: dict, dev, core: dict, n_ratio: int, core_res: str, hbt: str = "typ",
                res_corner: str = "typ", k: float | None = None, n_points: int = 34) -> tuple[np.ndarray, np.ndarray]:
    """(temperatures C, Vbg = VBE1 + k dVBE in V) over the spec's range at an HBT and RES corner.

    The diode current is PTAT over the core resistor (I_Q = dVBE/R3): I(T) = I_27 (T/T_27)
    R(typ, 27)/R(corner, T); VBE1 from the characterised tables at that current and corner, dVBE =
    nf VT ln n; k = R2/R3 (default: the hand design's)."""
    res = dev.res[core_res]
    w, l = res.tc_ref_w_m, res.tc_ref_l_m
    r27 = res.r_ohm(w, l)
    temps = np.linspace(spec["temp_min_c"], spec["temp_max_c"], n_points)
    k = core["k_r2_r3"] if k is None else k
    vbg = [dev.npn.vbe(core["ic_unit_a"] * (t + 273.15) / (T_REF_C + 273.15) * r27 / res.r_ohm(w, l, t, res_corner),
                       t, hbt) + k * dvbe_v(dev.npn, n_ratio, t) for t in temps]
    return temps, np.asarray(vbg)


def box_tc_of(temps: np.ndarray, v: np.ndarray) -> float:
    """Box TC (ppm/C) = (max - min) / (mean * span) * 1e6."""
    return float((v.max() - v.min()) / (v.mean() * (temps[-1] - temps[0])) * 1e6)


def trimmed_k(spec: dict, dev, core: dict, n_ratio: int, core_res: str) -> float:
    """R2/R3 that gives the least box TC at typ (what the ngspice trim does, by hand): the box TC
    is convex in k near its optimum, so a ternary search over +-20 % of the hand k."""
    lo, hi = 0.8 * core["k_r2_r3"], 1.2 * core["k_r2_r3"]
    for _ in range(60):
        a, b = lo + (hi - lo) / 3, hi - (hi - lo) / 3
        fa = box_tc_of(*vbg_curve_v(spec, dev, core, n_ratio, core_res, k=a))
        fb = box_tc_of(*vbg_curve_v(spec, dev, core, n_ratio, core_res, k=b))
        lo, hi = (lo, b) if fa < fb else (a, hi)
    return 0.5 * (lo + hi)


def box_tc_prediction(spec: dict, dev, core: dict, n_ratio: int, core_res: str) -> dict:
    """Box TC (ppm/C) over the spec's range by hand: at typ with R2/R3 trimmed (the curvature left
    by a first-order Banba), and at every HBT x RES corner with that typ trim (the tilt a corner's VBE
    and resistor shift bring). A first-order estimate: on the default design it reads 12 ppm/C at
    typ where the trimmed circuit simulates 5 ppm/C, and its corner tilts (up to 36 ppm/C) sit near
    the simulated 38-39 ppm/C; MOS corners (OTA offset drift) are not in it. The sizing's corner
    sweeps (refine.corner_sweeps) simulate the sized block, and the spec is judged on those."""
    k = trimmed_k(spec, dev, core, n_ratio, core_res)
    by_corner = {f"{h}/{r}": box_tc_of(*vbg_curve_v(spec, dev, core, n_ratio, core_res, h, r, k))
                 for h in ("typ", *sorted(dev.npn.vbe_v.keys() - {"typ"})) for r in ("typ", *dev.res[core_res].corner_frac)}
    return dict(k_trimmed=k, floor_ppm=by_corner["typ/typ"], by_corner_ppm=by_corner,
                worst_ppm=max(by_corner.values()), worst_at=max(by_corner, key=by_corner.get))


def hand_design(spec_in: dict | None, dev) -> Design:
    """All template parameters from equations and characterisation data (no simulation)."""
    spec = merged_spec(spec_in)
    check_spec_rows(spec)
    check_characterised(spec, dev)
    npn, pmos, nmos = dev.npn, dev.mos["sg13_lv_pmos"], dev.mos["sg13_lv_nmos"]
    core_res, res_cands = core_resistor_choice(spec, dev)
    res = dev.res[core_res]
    cmim = dev.cap["cap_cmim"] if dev.cap else None
    if cmim is None:
        raise ToolError("no cap_cmim characterisation (data/characterisation/cmim.json): run the characterisation")
    master_units, copy_units, i_unit = mirror_units(spec["imaster_a"], spec["icopy_a"])
    i_branch, iq_report = branch_current_a(spec, dev.res, core_res)
    i_u = i_branch / 4
    split, core, alloc = allocate_mismatch(spec, dev, i_branch, i_u, core_res)
    q1, n_ratio = split["q1_units"], split["n_ratio"]
    head = check_core_headroom(spec, npn, pmos, core["ic_unit_a"])
    tc = box_tc_prediction(spec, dev, core, n_ratio, core_res)
    ru_w = core_res_width_m(spec, res, core, alloc["areas"]["core_res"])
    quant = quantise_resistors(core, res, ru_w)
    pc_density = core_pmos_density(pmos, i_branch)
    m = {}   # metres
    m.update(size_core_pmos(pmos, nmos, i_branch, i_u, alloc["areas"]["core_pmos"] / 3, head["p_vsd_v"]))
    m.update(size_bias_cell(nmos, pmos, dev.res[RES_FIXED], i_u, pc_density, i_branch))
    m.update(size_bg_ota(nmos, i_u, pc_density, i_branch, alloc["areas"]["ota_in"] / 2))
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
        r_model=core_res, ru_w=snap_um(ru_w * 1e6, RES_MIN_UM), ru_l=quant["ru_l"],
        r12_seg=quant["r12_seg"], r3_seg=quant["r3_seg"], r3_par=quant["r3_par"], r4_seg=quant["r4_seg"],
        r3_w=snap_um(ru_w * 1e6, RES_MIN_UM), r3_l=quant["r3_l"], r4_l=quant["r4_l"],
        tap_seg=round(quant["r12_seg"] * (1 - TAP_FRACTION)),
        q1_units=q1, n_ratio=n_ratio, qn_units=split["qn_units"], qn_nx=split["qn_nx"],
        master_units=master_units, copy_units=copy_units,
        rsp_w=rset["rsp_w"], rsp_l=rset["rsp_l"], rsp_seg=rset["rsp_seg"],
        rsh_w=rset["rsh_w"], rsh_l=rset["rsh_l"], rsh_seg=rset["rsh_seg"], **START_UP_UM)
    report = dict(spec=spec, i_branch_a=i_branch, i_bias_unit_a=i_u, core=core, headroom=head, npn_split=split,
                  resistors=quant, rset=rset, i_unit_a=i_unit, predicted_vref_v=spec["vref_v"],
                  gain_ota_in_to_vref=loop_gain_to_vref(core) / TAP_FRACTION, allocation=alloc,
                  predicted_sigma_vref_v=alloc["sigma_v"], core_resistor=core_res,
                  core_resistor_why=resistor_reason(spec, core_res, res_cands), iq_budget=iq_report,
                  box_tc_hand=tc, **report_extra)
    return Design(params=params, report=report)


def check_characterised(spec: dict, dev) -> None:
    """The characterisation must cover the spec's temperatures: a table is never extrapolated."""
    rng = getattr(dev, "temp_range_c", None)
    if rng is None:
        temps = list(dev.npn.temps_c)
        rng = (min(temps), max(temps))
    if spec["temp_min_c"] < rng[0] - 1e-6 or spec["temp_max_c"] > rng[1] + 1e-6:
        raise ToolError(f"the characterisation covers {rng[0]:g}..{rng[1]:g} C, the spec asks "
                        f"{spec['temp_min_c']:g}..{spec['temp_max_c']:g} C: run `bias-sizer characterise "
                        f"--spec <the spec file>` first")


def design_dict(design: Design) -> dict:
    return asdict(design)

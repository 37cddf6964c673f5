"""Hand sizing of the Banba bandgap + current generator + bias distribution, then an ngspice trim.

Spec in (dict, SI units), characterisation data in (``load_device_data()``), a :class:`Design` out.
Every device number comes from the characterisation data; the constants below are design choices
(gm/ID targets, lengths, budgets), not device data.

Topology (circuits/bias_top.sp.j2): P2..P4 equal PMOS branches, Q1 = m separate Nx=1 units with
R1 across them, R3 in series with n*m units and R2 across that branch, R4 at the output;
Vref = R4/R2 * (VBE1 + R2/R3 * dVBE).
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
R3_PAR_MAX = 4              # R3 = r3_seg/r3_par units: finer R2/R3 steps
Q1_UNITS_MAX = 32           # cap on the npn array (area and layout)
MC_SHARE_NPN = 0.7          # share of the Vref sigma budget given to npn dVBE mismatch
MC_SHARE_OTA = 0.5          # share given to the OTA offset (shares add in quadrature, <= 1 total)
GMID_CORE_PMOS = 10.0       # P2..P4: moderate inversion, low mismatch gain, VDSsat fits headroom
GMID_OTA_IN = 17.0          # OTA input pair: moderate inversion so VGS keeps the tail node low at 1.08 V
GMID_MASTER_PMOS = 12.0     # master and copy mirrors: low VSG leaves the CG OTA output headroom
GMID_NMOS_MIRROR = 10.0
# P2..P4 at L = 10 um: gds/ID ~3x lower than at 4 um, so the VDS difference P2/P3 (VDD - VBE, moves
# ~0.2 V over temperature) vs P4 (VDD - Vref, fixed) tilts Vref less (box TC at the corners), and
# W*L ~240 um^2 keeps the P4-vs-P2 copy error (Vref ~ I4) inside its mismatch share.
L_CORE_M, L_OTA_IN_M, L_OTA_LOAD_M, L_MIRROR_M, L_CASC_M = 10e-6, 8e-6, 8e-6, 2e-6, 1e-6
GRID_UM = 0.01              # every w/l on a 10 nm grid (kit manufacturing grid 5 nm, PCells centre bodies)
RES_MIN_UM = 0.5            # rppd/rhigh: Rppd.a/Rhi.a min width 0.50, Rppd.e/Rhi.f min SalBlock length 0.50
VDS_MASTER_V = 0.28         # wide-swing cascode: VDS held on the master/copy PMOS and the NMOS mirror
VDS_NMIRROR_V = 0.16        # NMOS sink mirror VDS (hand model; sim ~0.2 V): lower than the PMOS one so the sink cascode keeps its
                            # VDSsat inside the 0.35 V compliance at ff/100 C/1.32 V (Rout >= 1 MOhm there)
GMID_CASC = 18.0            # cascodes: low VDSsat (~0.13 V) so VDS_MASTER + VDSsat <= VDD_min - Vref
LOAD_DENSITY_GAIN = 1.2     # OTA load current density / P2 density: > 1 makes Va=Vb (diodes off) unstable
RU_W_M = 1e-6               # core resistor unit width
RSET_SEGMENTS_PPD = 4
RSET_W_PPD_M, RSET_W_HI_M = 2e-6, 1e-6
I_OTA_BIAS_FRAC = 0.5       # OTA bias branch current relative to one core branch
I_BRANCH_MAX_A = 5e-6
L_BIAS_M = 4e-6             # cascode-bias diodes
CG_F = 0.6e-12              # gate-to-VDD hold capacitors of the core and master PMOS gates (PSRR at HF)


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
    """W = I / (ID/W at gm/ID, L)."""
    point = table.lookup(l_m, gm_id, corner)
    if not math.isfinite(point["id_per_w"]):
        raise ToolError(f"{table.name}: gm/ID {gm_id} outside the characterised range at L={l_m:g} m")
    return i_a / point["id_per_w"]


def width_for_vgs(table, i_a: float, vgs_v: float, l_m: float, corner: str = "tt") -> float:
    """W (m) of a diode carrying i_a at |VGS| = vgs_v: the gm/ID whose characterised VGS is vgs_v."""
    grid = [g for g in table.gm_id if math.isfinite(table.lookup(l_m, g, corner)["vgs"])]
    vgs = [table.lookup(l_m, g, corner)["vgs"] for g in grid]   # falls with gm/ID
    gm_id = float(np.interp(vgs_v, vgs[::-1], grid[::-1]))
    return width_m(table, i_a, gm_id, l_m, corner)


def check_core_headroom(spec: dict, npn, pmos, ic_unit_a: float) -> dict:
    """Row 'supply 1.08 V': VDD_min - VBE1(cold) must exceed the P2 VDSsat with margin."""
    vbe_cold = npn.vbe(ic_unit_a, spec["temp_min_c"], "wcs")
    vdsat = pmos.lookup(L_CORE_M, GMID_CORE_PMOS, "ss", spec["temp_min_c"])["vdsat"]
    headroom = spec["vdd_min_v"] - vbe_cold
    if headroom < vdsat + 0.05:
        raise ToolError(f"spec row 'supply {spec['vdd_min_v']:.2f} V' infeasible: VBE at "
                        f"{spec['temp_min_c']:.0f} C is {vbe_cold:.3f} V, leaving {headroom*1e3:.0f} mV "
                        f"for the PMOS branch that needs {vdsat*1e3 + 50:.0f} mV")
    return dict(vbe_cold_v=vbe_cold, p_vdsat_v=vdsat, headroom_v=headroom)


def ota_input_area_um2(spec: dict, nmos, gain_os_to_vref: float) -> float:
    """W*L of each input device: sigma_os = Avt*sqrt(2/(WL)) (pair; load adds ~the same) <= share."""
    sigma_os_v = MC_SHARE_OTA * spec["mc_3sigma_frac"] * spec["vref_v"] / 3 / gain_os_to_vref
    return 2 * 2 * (nmos.avt_vum / sigma_os_v) ** 2  # factor 2: pair, factor 2: load contribution


def mirror_units(imaster_a: float, icopy_a: float) -> tuple[int, int, float]:
    """Unit current i_u with integer master/copy counts: i_u = gcd(imaster, icopy)."""
    frac = Fraction(round(imaster_a * 1e9), round(icopy_a * 1e9))
    master, copy = frac.numerator, frac.denominator
    if master > 40 or copy > 8:
        raise ToolError(f"spec row 'master current': {imaster_a*1e6:g} uA / {icopy_a*1e6:g} uA "
                        "needs too many mirror units")
    return master, copy, imaster_a / master


def rset_split(spec: dict, res_data: dict) -> dict:
    """Rset = Vref/Imaster, rppd + rhigh in series with zero first-order TC.

    x_hi * tc_hi + (1 - x_hi) * tc_ppd = 0  ->  x_hi = tc_ppd / (tc_ppd - tc_hi).
    """
    ppd, hi = res_data["rppd"], res_data["rhigh"]
    rset = spec["vref_v"] / spec["imaster_a"]
    x_hi = ppd.tc1_per_k / (ppd.tc1_per_k - hi.tc1_per_k)
    w_ppd, w_hi = RSET_W_PPD_M, RSET_W_HI_M
    l_ppd = snap_um(unit_length_m(ppd, rset * (1 - x_hi) / RSET_SEGMENTS_PPD, w_ppd) * 1e6, RES_MIN_UM)
    # rhigh part: R = rsheet*l/(w+dw) + rend/w falls with w at a fixed l, so a small resistance
    # needs a wider body for a legal length: widen in 50 nm steps until l >= RES_MIN_UM
    l_hi = unit_length_m(hi, rset * x_hi, w_hi) * 1e6
    while l_hi < RES_MIN_UM and w_hi < 20e-6:
        w_hi = snap_um(w_hi * 1e6 + 0.05) * 1e-6
        l_hi = unit_length_m(hi, rset * x_hi, w_hi) * 1e6
    l_hi = snap_um(l_hi, RES_MIN_UM)
    # spread of the series combination: the parts move together with their own corner fractions
    spread = {c: (1 - x_hi) * ppd.corner_frac[c] + x_hi * hi.corner_frac[c] for c in ppd.corner_frac}
    return dict(rset_ohm=rset, x_rhigh=x_hi, rsp_w=snap_um(w_ppd * 1e6), rsp_l=l_ppd,
                rsp_seg=RSET_SEGMENTS_PPD, rsh_w=snap_um(w_hi * 1e6), rsh_l=l_hi, rsh_seg=1,
                corner_frac=spread, corner_spread=max(abs(v) for v in spread.values()))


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


def hand_design(spec_in: dict | None, dev) -> Design:
    """All template parameters from equations and characterisation data (no simulation)."""
    spec = merged_spec(spec_in)
    check_spec_rows(spec)
    npn, pmos, nmos = dev.npn, dev.mos["sg13_lv_pmos"], dev.mos["sg13_lv_nmos"]
    res = dev.res["rppd"]
    master_units, copy_units, i_unit = mirror_units(spec["imaster_a"], spec["icopy_a"])
    # Branch current: what is left of the quiescent budget after master, NMOS reference copy,
    # cascode biases and OTA bias, over 3 core branches + the vcn bias copy (4 copies), halved margin.
    i_left = spec["iq_max_a"] - spec["imaster_a"] - spec["icopy_a"]
    i_branch = min(I_BRANCH_MAX_A, 0.5 * i_left / (4 + 3 * I_OTA_BIAS_FRAC))
    if i_branch < 0.5e-6:
        raise ToolError(f"spec row 'quiescent current <= {spec['iq_max_a']*1e6:g} uA' infeasible: "
                        f"{i_branch*1e6:.2f} uA per core branch is too little")
    core = size_core(spec, npn, i_branch, 8)
    q1 = q1_units_for_mismatch(spec, npn, core["gain_os_to_vref"])
    core = size_core(spec, npn, i_branch, q1)
    head = check_core_headroom(spec, npn, pmos, core["ic_unit_a"])
    quant = quantise_resistors(core, res)
    # P2..P4 (equal), gm/ID sized
    pc_w = width_m(pmos, i_branch, GMID_CORE_PMOS, L_CORE_M)
    # OTA: input area from the offset budget, load density LOAD_DENSITY_GAIN x P2's
    i_ota_bias = I_OTA_BIAS_FRAC * i_branch
    area_in = ota_input_area_um2(spec, nmos, core["gain_os_to_vref"])
    # W/L from gm/ID (VGS high enough for the tail at VCM = VBE), W*L from the offset budget:
    # L = sqrt(A / (W/L)), iterated because ID/W depends on L.
    lin = L_OTA_IN_M
    for _ in range(3):
        w_over_l = width_m(nmos, i_ota_bias / 2, GMID_OTA_IN, lin) / lin
        lin = min(20e-6, max(L_OTA_IN_M, math.sqrt(area_in / w_over_l) * 1e-6))
    win = w_over_l * lin * 1e6
    # load W/L = (P2 W/L) * (I_tail/2)/I_branch / LOAD_DENSITY_GAIN
    wld = pc_w / L_CORE_M * (i_ota_bias / 2) / i_branch / LOAD_DENSITY_GAIN * L_OTA_LOAD_M
    nb_l = 4e-6
    nb_w = width_m(nmos, i_ota_bias, GMID_NMOS_MIRROR, nb_l)
    vgs_nb = nmos.lookup(nb_l, GMID_NMOS_MIRROR)["vgs"]
    rb_ohm = (0.5 * (spec["vdd_min_v"] + spec["vdd_max_v"]) - vgs_nb) / i_ota_bias  # Rb = (VDD-VGS)/I
    rhigh = dev.res["rhigh"]
    rb_seg = 10
    rb_w = RES_MIN_UM * 1e-6
    rb_l = unit_length_m(rhigh, rb_ohm / rb_seg, rb_w)
    # master mirror and copies
    pm_w = width_m(pmos, i_unit, GMID_MASTER_PMOS, L_MIRROR_M)
    pmc_w = width_m(pmos, i_unit, GMID_CASC, L_CASC_M)
    nm_w = width_m(nmos, i_unit, GMID_NMOS_MIRROR, L_MIRROR_M)
    nc_w = width_m(nmos, i_unit, GMID_CASC, L_CASC_M)
    rset = rset_split(spec, dev.res)
    # Wide-swing cascode biases: diode VGS = VGS(cascode at its gm/ID) + VDS_MASTER_V, so the master,
    # copy and NMOS mirror devices sit at VDS = VDS_MASTER_V (> their VDSsat) and the cascode keeps
    # VDD_min - Vref - VDS_MASTER_V >= its VDSsat (current generator in regulation at 1.08 V).
    # The diode's gm/ID comes from the characterised VGS(gm/ID) at the bias length (tt, 27 C);
    # the PMOS diode runs at the OTA-bias mirror current, the NMOS one at a core-branch copy.
    i_pcb = i_ota_bias / 2  # XNCB: one unit of the XNB (nb_m units) mirror
    pcb_w = width_for_vgs(pmos, i_pcb, pmos.lookup(L_CASC_M, GMID_CASC)["vgs"] + VDS_MASTER_V, L_BIAS_M)
    ncb_w = width_for_vgs(nmos, i_branch, nmos.lookup(L_CASC_M, GMID_CASC)["vgs"] + VDS_NMIRROR_V, L_BIAS_M)
    # PSRR filter: Vref pole 1/(2 pi R4 C) a decade below 10 MHz; gate caps hold the PMOS VSG at HF
    r4_ohm = core["r4_ohm"]
    c_ref_f = 1 / (2 * math.pi * r4_ohm * 1e6)
    cmim = dev.cap["cap_cmim"] if dev.cap else None
    if cmim is None:
        raise ToolError("no cap_cmim characterisation (data/characterisation/cmim.json): run the characterisation")
    u = lambda x_m, lo=0.15: snap_um(x_m * 1e6, lo)  # m -> um on the grid (MOS min W 0.15 um)
    params = dict(
        ota_win=u(win * 1e-6), ota_lin=u(lin), ota_min=1,
        ota_wld=u(wld), ota_lld=u(L_OTA_LOAD_M), ota_mld=1,
        nb_w=u(nb_w), nb_l=u(nb_l), nb_m=2, ota_mtail=1,
        rb_w=snap_um(rb_w * 1e6, RES_MIN_UM), rb_l=snap_um(rb_l * 1e6, RES_MIN_UM), rb_seg=rb_seg,
        sw_w=0.5, sw_l=0.13,
        pc_w=u(pc_w), pc_l=u(L_CORE_M), pc_m=1,
        r_model="rppd", ru_w=snap_um(RU_W_M * 1e6, RES_MIN_UM), ru_l=quant["ru_l"],
        r12_seg=quant["r12_seg"], r3_seg=quant["r3_seg"], r3_par=quant["r3_par"], r4_seg=quant["r4_seg"],
        r3_l=quant["r3_l"], r4_l=quant["r4_l"],
        q1_units=q1, n_ratio=N_RATIO,
        cref_w=u(cmim.square_side_m(c_ref_f)), cg_w=u(cmim.square_side_m(CG_F)), cg2_w=u(cmim.square_side_m(CG_F)),
        # start-up: MS1 (VREF sense, weak: trip ~0.4 V, below the lowest regulated Vref 0.57 V and
        # above the resistor-only state ~0.23 V seen with a 2/1 sense device), MS2 weak load, MS3 pull
        su1_w=0.5, su1_l=4.0, su2_w=0.15, su2_l=40.0, su3_w=0.5, su3_l=2.0,
        pm_w=u(pm_w), pm_l=u(L_MIRROR_M), pmc_w=u(pmc_w), pmc_l=u(L_CASC_M),
        master_units=master_units, copy_units=copy_units,
        nm_w=u(nm_w), nm_l=u(L_MIRROR_M), nc_w=u(nc_w), nc_l=u(L_CASC_M),
        ncb_w=u(ncb_w, 0.3), ncb_l=u(L_BIAS_M), pcb_w=u(pcb_w, 0.3), pcb_l=u(L_BIAS_M),
        rsp_w=rset["rsp_w"], rsp_l=rset["rsp_l"], rsp_seg=rset["rsp_seg"],
        rsh_w=rset["rsh_w"], rsh_l=rset["rsh_l"], rsh_seg=rset["rsh_seg"],
    )
    report = dict(spec=spec, i_branch_a=i_branch, core=core, headroom=head, resistors=quant,
                  rset=rset, ota_input_area_um2=area_in, rb_ohm=rb_ohm, i_unit_a=i_unit,
                  predicted_vref_v=spec["vref_v"], c_ref_f=c_ref_f,
                  predicted_sigma_vref_v=math.hypot(npn.dvbe_sigma(q1, N_RATIO * q1) * core["gain_os_to_vref"],
                                                    nmos.avt_vum * 2 / math.sqrt(win * lin * 1e6)
                                                    * core["gain_os_to_vref"]))
    return Design(params=params, report=report)




def design_dict(design: Design) -> dict:
    return asdict(design)

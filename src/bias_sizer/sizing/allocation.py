"""Split the Vref mismatch budget over the device groups that carry it, for the least layout area.

Each group's share of the Vref variance falls as its device area grows (Pelgrom; the kit's npn
mismatch is one draw per instance, and the npn split keeps its sigma ~ 1/sqrt(footprint)):

    sigma_i^2 = c_i / A_i      c_i: variance coefficient (V^2 um^2), A_i: the group's device area (um^2)

Placing A_i um^2 of devices costs w_i * A_i um^2 of block (w_i: cell bounding box per device area,
measured on the generated layout). The least block area that meets sum_i c_i / A_i = V is the
Lagrange optimum

    A_i = sqrt(c_i / w_i) * sum_j sqrt(c_j w_j) / V,

with groups that hit a bound held there and the rest solved again (water filling). When even that
area exceeds the block's allowance, the same split is scaled down to the allowance and the predicted
sigma says by how much the mismatch row will miss.

The c_i come from hand sensitivities of the brief's equation (functions below); the mismatch budget
bench (`benches/mismatch.py`) measures the same terms by simulation and the sizing report prints both.
"""
from __future__ import annotations

import math
from dataclasses import dataclass


@dataclass(frozen=True)
class Group:
    """One device group of the mismatch budget.

    c_v2um2: variance coefficient (V^2 um^2); weight: block um^2 per device um^2;
    a_min_um2 / a_max_um2: bounds on the group's device area (um^2)."""

    name: str
    c_v2um2: float
    weight: float
    a_min_um2: float
    a_max_um2: float

    def variance_v2(self, area_um2: float) -> float:
        return self.c_v2um2 / area_um2


def least_area_split(groups: list[Group], v_target: float) -> dict[str, float]:
    """Areas (um^2) that meet sum c/A = v_target at the least sum w A, within each group's bounds."""
    fixed: dict[str, float] = {}
    while True:
        free = [g for g in groups if g.name not in fixed]
        v_free = v_target - sum(g.variance_v2(fixed[g.name]) for g in groups if g.name in fixed)
        if not free:
            return fixed
        if v_free <= 0:       # the bounded groups alone use up the budget: free groups at their maximum
            fixed.update({g.name: g.a_max_um2 for g in free})
            return fixed
        s = sum(math.sqrt(g.c_v2um2 * g.weight) for g in free)
        areas = {g.name: math.sqrt(g.c_v2um2 / g.weight) * s / v_free for g in free}
        clamped = {g.name: min(max(areas[g.name], g.a_min_um2), g.a_max_um2) for g in free
                   if not g.a_min_um2 <= areas[g.name] <= g.a_max_um2}
        if not clamped:
            return {**fixed, **areas}
        fixed.update(clamped)


def block_area_um2(groups: list[Group], areas: dict[str, float]) -> float:
    """Block area (um^2) the groups' cells take: sum w_i A_i."""
    return sum(g.weight * areas[g.name] for g in groups)


def sigma_v(groups: list[Group], areas: dict[str, float]) -> float:
    """Predicted sigma of Vref (V) at these areas."""
    return math.sqrt(sum(g.variance_v2(areas[g.name]) for g in groups))


def allocate(groups: list[Group], sigma_target_v: float, block_allowance_um2: float) -> dict:
    """Areas for sigma_target_v at the least block area; if that exceeds block_allowance_um2, the
    sigma that the allowance reaches instead (bisection on the variance target).

    Returns dict(areas={name: um^2}, sigma_v, block_um2, limited_by='mismatch' | 'area')."""
    areas = least_area_split(groups, sigma_target_v ** 2)
    limited_by = "mismatch"
    if block_area_um2(groups, areas) > block_allowance_um2:
        lo, hi = sigma_target_v ** 2, sum(g.variance_v2(g.a_min_um2) for g in groups)
        for _ in range(60):
            mid = math.sqrt(lo * hi)
            if block_area_um2(groups, least_area_split(groups, mid)) > block_allowance_um2:
                lo = mid
            else:
                hi = mid
        areas, limited_by = least_area_split(groups, hi), "area"
    return dict(areas=areas, sigma_v=sigma_v(groups, areas), block_um2=block_area_um2(groups, areas),
                limited_by=limited_by,
                shares={g.name: g.variance_v2(areas[g.name]) / sigma_v(groups, areas) ** 2 for g in groups})


# ---- variance coefficients (V^2 um^2) from the brief's equation ----------------------------------
def c_mos_pair_offset(gain_v_per_v: float, avt_vum: float, gm_ratio: float = 1.0) -> float:
    """A differential pair (or mirror pair) of two devices of area A/2 each, offset referred to the
    loop input by gm_ratio (a load's gm over the input's) and to Vref by gain_v_per_v:
    sigma^2 = gain^2 * 2 avt^2 gm_ratio^2 / (A/2)  ->  c = 4 gain^2 avt^2 gm_ratio^2."""
    return 4 * (gain_v_per_v * avt_vum * gm_ratio) ** 2


def c_core_branches(gm_id: float, avt_vum: float, sens_v: tuple[float, ...]) -> float:
    """P2..P4, three equal devices of area A/3 each: a gate offset dV moves its current by
    gm/ID * dV, and Vref by sens_v[k] per unit relative current of branch k:
    sigma^2 = (gm/ID avt)^2 / (A/3) * sum sens^2  ->  c = 3 (gm/ID avt)^2 sum sens^2."""
    return 3 * (gm_id * avt_vum) ** 2 * sum(s * s for s in sens_v)


def branch_sensitivities_v(core: dict, i_branch_a: float, vref_v: float, nf: float) -> tuple[float, float, float]:
    """dVref / (dI/I) of P2, P3, P4 (V): an extra current dI in the Vb branch (P3) flows through
    R3 + 1/gm(Qn) and is an input offset of the loop, dI (R3 + nf VT / I_Q), amplified by
    g1 = R4/R3 + R4/R2; in the Va branch (P2) it sees 1/gm(Q1) = nf VT / I_Q; P4 scales Vref itself."""
    vt = 8.617333e-5 * (27.0 + 273.15) * nf
    g1 = core["r4_ohm"] / core["r3_ohm"] + core["r4_ohm"] / core["r2_ohm"]
    r_q = vt / core["i_q_a"]
    return (g1 * i_branch_a * r_q, g1 * i_branch_a * (core["r3_ohm"] + r_q), vref_v)

"""What to sweep: axes, corners, geometries and Monte Carlo sizes of the characterisation.

Two forms: the full one (every corner) and the short CI one (typ plus a few corners, fewer points).
Numbers here are sweep settings, not device data.

Temperatures: the sweeps cover CHAR_T_MIN_C..CHAR_T_MAX_C, widened to a spec's range when one is given
(:meth:`Plan.make`). Every fitted scalar (nf, VBE slope and curvature, dVBE TC, resistor R27/TC/corner
spread) is fitted over the fixed window FIT_WINDOW_C only, so widening the sweep adds table rows and
leaves every fitted value as it was.
"""
from __future__ import annotations

import math
from dataclasses import dataclass, field

from ..kit.binding import ToolError, corner_table

CHAR_T_MIN_C = -40.0          # default characterised temperature range (degC)
CHAR_T_MAX_C = 125.0
FIT_WINDOW_C = (-10.0, 100.0)  # the brief's range: every fitted scalar uses only sweep points in it
T_STEP_FULL_C = 5.0           # nominal temperature step of the full form (kept where it divides the span)
T_STEP_SHORT_C = 15.0         # nominal step of the short form (-40..125: 12 points)
MOS_TEMPS_FULL_C = (-40.0, -10.0, 27.0, 100.0, 125.0)
MOS_TEMPS_SHORT_C = (-40.0, 27.0, 125.0)
_CTOK = 273.15                # ngspice CONSTCtoK
_NG_STOP_TOL = 2.220446049250313e-16 * 1e3   # ngspice dctrcurv.c: past stop by more than DBL_EPSILON*1e3
_STEP_SHRINK = 1e-12          # relative shortening of an inexact step so the last point is not lost


def ngspice_temp_points(t_start_c: float, t_stop_c: float, t_step_c: float, max_points: int = 100_000) -> list:
    """The temperatures ngspice's ``dc temp start stop step`` visits: it holds the circuit temperature
    in kelvin, adds the step each point and stops once past stop by more than DBL_EPSILON*1e3, so a
    step that divides the span in exact arithmetic can still lose the last point."""
    t, out = t_start_c + _CTOK, []
    while not ((t - _CTOK) - t_stop_c > _NG_STOP_TOL):
        out.append(t - _CTOK)
        if len(out) >= max_points:
            break
        t += t_step_c
    return out


def sweep_step(t_min_c: float, t_max_c: float, nominal_c: float) -> float:
    """A ``dc temp`` step whose sweep starts at t_min_c and ends on t_max_c: nominal_c itself where it
    divides the span (ngspice reaching the end checked), else span/n for the least n intervals not
    coarser than nominal_c, shortened by 1e-12 relative so rounding cannot drop the last point (that
    point then lies within 1e-9 C of t_max_c)."""
    span = t_max_c - t_min_c
    if span <= 0:
        raise ToolError(f"temperature sweep {t_min_c:g}..{t_max_c:g} C is empty")
    n = max(1, math.ceil(span / nominal_c - 1e-9))
    candidates = [span / n * (1.0 - _STEP_SHRINK)]
    if math.isclose(span / n, nominal_c, rel_tol=1e-12):
        candidates.insert(0, nominal_c)
    for step in candidates:
        points = ngspice_temp_points(t_min_c, t_max_c, step, max_points=n + 2)
        if len(points) == n + 1 and abs(points[-1] - t_max_c) <= 1e-9:
            return step
    raise ToolError(f"no temperature step found for {t_min_c:g}..{t_max_c:g} C near {nominal_c:g} C")


def check_sweep(temps_c, plan: "Plan", what: str) -> None:
    """Raise ToolError unless a ``dc temp`` result runs from plan.t_start_c to plan.t_stop_c (1e-6 C)."""
    if len(temps_c) < 2 or abs(temps_c[0] - plan.t_start_c) > 1e-6 or abs(temps_c[-1] - plan.t_stop_c) > 1e-6:
        got = f"{temps_c[0]:g}..{temps_c[-1]:g} C" if len(temps_c) else "no points"
        raise ToolError(f"{what}: temperature sweep gave {got}, asked for {plan.t_start_c:g}..{plan.t_stop_c:g} C")


def _merge_temps(*temps) -> list:
    """Sorted union of temperatures (degC), values within 1e-6 C counted once."""
    out: list = []
    for t in sorted(float(x) for x in temps):
        if not out or t - out[-1] > 1e-6:
            out.append(t)
    return out


def lib_line(device_class: str, corner: str, mismatch: bool = False) -> str:
    """``.lib`` line for one device class and corner, from the kit binding's corner table."""
    entry = corner_table()[device_class]
    pattern = entry["mismatch"] if mismatch else entry["section"]
    return f".lib {entry['lib']} {pattern.format(corner=corner)}"


@dataclass
class Plan:
    """Sweep settings. Temperatures in degC, currents in A, lengths in um (kit instance units)."""

    short: bool = False
    t_start_c: float = CHAR_T_MIN_C
    t_stop_c: float = CHAR_T_MAX_C
    t_step_c: float = T_STEP_FULL_C
    fit_window_c: tuple = FIT_WINDOW_C
    # npn13G2
    hbt_corners: list = field(default_factory=lambda: list(corner_table()["hbt"]["corners"]))
    ic_a: list = field(default_factory=lambda: [0.5e-6, 1e-6, 2e-6, 5e-6, 10e-6, 20e-6])
    dvbe_ratios: list = field(default_factory=lambda: [8, 24, 48])
    dvbe_ic_a: float = 5e-6
    npn_mc_units: list = field(default_factory=lambda: [1, 2, 4, 8, 16])
    npn_mc_ratios: list = field(default_factory=lambda: [8, 24])
    npn_mc_nx: list = field(default_factory=lambda: [4, 8])   # multi-emitter units: u:u pairs of Nx=k
    npn_mc_nx_units: int = 4                                  # (is the per-instance sigma Nx-independent?)
    npn_mc_copies: int = 4
    mc_draws: int = 40
    mc_chunk_draws: int = 5
    mc_seed: int = 1
    # resistors
    res_devices: list = field(default_factory=lambda: ["rppd", "rhigh", "rsil"])
    res_corners: list = field(default_factory=lambda: list(corner_table()["res"]["corners"]))
    res_w_um: list = field(default_factory=lambda: [0.5, 1.0, 2.0, 4.0])
    res_l_um: list = field(default_factory=lambda: [5.0, 10.0, 20.0, 40.0])
    res_ref_um: tuple = (1.0, 20.0)
    res_v_bias_v: float = 0.1
    res_mc_geoms_um: list = field(default_factory=lambda: [(0.5, 5.0), (1.0, 10.0), (2.0, 20.0), (4.0, 40.0)])
    res_mc_pairs: int = 8
    # MOS
    mos_devices: list = field(default_factory=lambda: ["sg13_lv_nmos", "sg13_lv_pmos"])
    mos_corners: list = field(default_factory=lambda: list(corner_table()["mos"]["corners"]))
    mos_temps_c: list = field(default_factory=lambda: list(MOS_TEMPS_FULL_C))
    mos_l_um: list = field(default_factory=lambda: [0.13, 0.5, 1.0, 2.0, 5.0, 10.0])
    mos_w_um: float = 5.0
    mos_vds_v: list = field(default_factory=lambda: [0.3, 0.6])
    vgs_stop_v: float = 1.2
    vgs_step_v: float = 0.005
    gm_id_grid: list = field(default_factory=lambda: [3, 4, 5, 6, 7, 8, 9, 10, 12, 14, 16, 18, 20, 22, 24, 26])
    mos_mc_geoms_um: list = field(default_factory=lambda: [(0.5, 0.5), (1.0, 1.0), (2.0, 2.0), (5.0, 5.0)])
    mos_mc_copies: int = 10
    mos_mc_draws: int = 40
    mos_mc_vgs_v: float = 0.6
    mos_mc_vds_v: float = 0.3
    # cap_cmim: sizes (um) for the area/perimeter fit, AC frequency (Hz), CAP corners
    cap_geoms_um: list = field(default_factory=lambda: [(5.0, 5.0), (10.0, 10.0), (20.0, 20.0), (5.0, 40.0)])
    cap_f_hz: float = 1e6
    cap_corners: list = field(default_factory=lambda: list(corner_table()["cap"]["corners"]))

    @property
    def temp_range_c(self) -> tuple[float, float]:
        """(t_min, t_max) degC that every temperature table of this plan covers."""
        return (max(self.t_start_c, min(self.mos_temps_c)), min(self.t_stop_c, max(self.mos_temps_c)))

    @classmethod
    def make(cls, short: bool, temp_range_c: tuple[float, float] | None = None) -> "Plan":
        """The full plan, or the CI form: typ + extreme corners, coarse temperatures, small MC.

        temp_range_c: a spec's (t_min, t_max) in degC; the sweeps then cover the union of it and
        CHAR_T_MIN_C..CHAR_T_MAX_C, ending exactly on both ends, and the MOS temperatures hold both
        ends. The fit window stays FIT_WINDOW_C.
        """
        t_lo, t_hi = CHAR_T_MIN_C, CHAR_T_MAX_C
        if temp_range_c is not None:
            a, b = (float(x) for x in temp_range_c)
            if not (math.isfinite(a) and math.isfinite(b)) or a >= b:
                raise ToolError(f"temperature range {a:g}..{b:g} C: need finite t_min < t_max")
            t_lo, t_hi = min(t_lo, a), max(t_hi, b)
        mos_temps = _merge_temps(*(MOS_TEMPS_SHORT_C if short else MOS_TEMPS_FULL_C), t_lo, t_hi)
        step = sweep_step(t_lo, t_hi, T_STEP_SHORT_C if short else T_STEP_FULL_C)
        if not short:
            return cls(t_start_c=t_lo, t_stop_c=t_hi, t_step_c=step, mos_temps_c=mos_temps)
        return cls(short=True, t_start_c=t_lo, t_stop_c=t_hi, t_step_c=step, mc_draws=20, res_mc_pairs=6,
                   mos_corners=["tt", "ss", "ff"], mos_temps_c=mos_temps, mos_l_um=[0.13, 1.0, 5.0],
                   vgs_step_v=0.01, mos_mc_draws=8)

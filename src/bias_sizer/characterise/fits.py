"""Small fits shared by the device analyses (pure numpy, SI units)."""
from __future__ import annotations

import math

import numpy as np

K_B = 1.380649e-23      # J/K
Q_E = 1.602176634e-19   # C
T_ZERO_K = 273.15


def thermal_voltage_v(temp_c):
    """kT/q (V) at temp_c (degC)."""
    return K_B * (np.asarray(temp_c, float) + T_ZERO_K) / Q_E


def window_mask(temps_c, window_c: tuple[float, float], tol_c: float = 1e-6, min_points: int = 3) -> np.ndarray:
    """Boolean mask of the sweep temperatures (degC) inside window_c = (lo, hi), ends included within
    tol_c. Fewer than min_points inside is a ValueError (no fit over so few points)."""
    t = np.asarray(temps_c, float)
    lo, hi = window_c
    mask = (t >= lo - tol_c) & (t <= hi + tol_c)
    if int(mask.sum()) < min_points:
        raise ValueError(f"only {int(mask.sum())} sweep points inside the fit window {lo:g}..{hi:g} C")
    return mask


def quad_about(x, y, x0: float) -> tuple[float, float, float]:
    """Fit y = a + b*(x-x0) + c*(x-x0)^2; returns (a, b, c)."""
    c, b, a = np.polyfit(np.asarray(x, float) - x0, np.asarray(y, float), 2)
    return float(a), float(b), float(c)


def tc_fit(temps_c, r_ohm, t_ref_c: float = 27.0) -> tuple[float, float, float]:
    """R(T) = R0*(1 + tc1*dT + tc2*dT^2): returns (R0 ohm, tc1 1/K, tc2 1/K^2)."""
    a, b, c = quad_about(temps_c, r_ohm, t_ref_c)
    return a, b / a, c / a


def slope_through_origin(x, y) -> float:
    """Least-squares k in y = k*x."""
    x, y = np.asarray(x, float), np.asarray(y, float)
    return float(np.dot(x, y) / np.dot(x, x))


def area_coeff(areas_um2, sigmas) -> float:
    """Pelgrom coefficient A in sigma = A / sqrt(area[um^2]) (least squares through the origin)."""
    return slope_through_origin(1.0 / np.sqrt(np.asarray(areas_um2, float)), sigmas)


def fit_nf(temps_c, dvbe_by_n: dict) -> float:
    """Emission coefficient nf from dVBE = nf*kT/q*ln(n) over all temperatures and ratios."""
    x = np.concatenate([thermal_voltage_v(temps_c) * math.log(n) for n in dvbe_by_n])
    y = np.concatenate([np.asarray(v, float) for v in dvbe_by_n.values()])
    return slope_through_origin(x, y)

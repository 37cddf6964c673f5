"""One small PNG per device class (matplotlib Agg, low dpi to keep each file well under 200 kB)."""
from __future__ import annotations

from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

DPI = 70


def _save(fig, path: Path) -> Path:
    fig.tight_layout()
    fig.savefig(path, dpi=DPI)
    plt.close(fig)
    return path


def plot_npn(data, path: Path) -> Path:
    n = data.npn
    fig, ax = plt.subplots(1, 3, figsize=(11, 3.4))
    for i, ic in enumerate(n.ic_a):
        ax[0].plot(n.temps_c, n.vbe_v["typ"][i] * 1e3, label=f"{ic * 1e6:g} uA")
    ax[0].set(xlabel="T (C)", ylabel="VBE (mV)", title="npn13G2 Nx=1, typ")
    ax[0].legend(fontsize=7)
    for ratio, v in n.dvbe_v.items():
        ax[1].plot(n.temps_c, v * 1e3, label=f"n={ratio}")
    ax[1].set(xlabel="T (C)", ylabel="dVBE (mV)", title=f"dVBE at {n.dvbe_ic_a * 1e6:g} uA/branch")
    ax[1].legend(fontsize=7)
    units = sorted(n.dvbe_sigma_v)
    ax[2].loglog(units, [n.dvbe_sigma_v[u] * 1e3 for u in units], "o-", label="u:u MC")
    ax[2].loglog(units, [n.dvbe_sigma(u, u) * 1e3 for u in units], "--", label="fit")
    ax[2].set(xlabel="units per side", ylabel="sigma dVBE (mV)", title="mismatch")
    ax[2].legend(fontsize=7)
    return _save(fig, path)


def plot_res(data, path: Path) -> Path:
    fig, ax = plt.subplots(1, 2, figsize=(8, 3.4))
    t_lo, t_hi = data.temp_range_c
    temps = np.linspace(t_lo, t_hi, max(2, int(round((t_hi - t_lo) / 5.0)) + 1))
    window = next((r.fit_window_c for r in data.res.values() if r.fit_window_c), None)
    if window:   # R(T) is the quadratic fitted there; beyond it the fit extrapolates
        ax[0].axvspan(window[0], window[1], color="0.93", zorder=0)
    for k, (name, r) in enumerate(data.res.items()):
        color = f"C{k}"
        w, l = r.tc_ref_w_m, r.tc_ref_l_m
        for corner, style in (("typ", "-"), ("bcs", ":"), ("wcs", "--")):
            r27 = r.r_ohm(w, l, 27.0, "typ")
            ax[0].plot(temps, [r.r_ohm(w, l, t, corner) / r27 for t in temps], style, color=color,
                       label=f"{name} {corner}" if corner == "typ" else None)
        areas = sorted(r.ratio_sigma_by_area)
        ax[1].loglog(areas, [r.ratio_sigma_by_area[a] * 100 for a in areas], "o-", color=color, label=name)
    ax[0].set(xlabel="T (C)", ylabel="R / R27(typ)", title="resistors (: bcs, -- wcs; grey: fit window)")
    ax[0].legend(fontsize=7)
    ax[1].set(xlabel="W*L (um^2)", ylabel="sigma dR/R (%)", title="pair ratio mismatch")
    ax[1].legend(fontsize=7)
    return _save(fig, path)


def plot_mos(data, path: Path) -> Path:
    fig, ax = plt.subplots(1, 2, figsize=(8, 3.4))
    for k, (name, m) in enumerate(data.mos.items()):
        for l_m in m.l_m:
            rows = m.rows[("tt", 27.0, round(l_m * 1e6, 6), m.vds_v[-1])]
            ax[k].semilogy(m.gm_id, rows["id_per_w"], label=f"L={l_m * 1e6:g} um")
        ax[k].set(xlabel="gm/ID (1/V)", ylabel="ID/W (A/m)", title=f"{name} tt 27 C VDS={m.vds_v[-1]:g} V")
        ax[k].legend(fontsize=7)
    return _save(fig, path)


def plot_all(data, out_dir: Path) -> list[Path]:
    return [plot_npn(data, out_dir / "npn13G2.png"), plot_res(data, out_dir / "resistors.png"),
            plot_mos(data, out_dir / "mos_gmid.png")]

"""Small PNG figures of the bench suite (matplotlib, Agg backend).

Every function takes the ``detail`` dict returned by ``measure.run_suite(..., return_detail=True)``
(kind -> list of {'cond', 'meta', 'm'}) and a folder, and returns the PNG path.
"""
from __future__ import annotations

from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from .measure import OUTPUTS  # noqa: E402

FIGSIZE_IN = (5.0, 3.2)
DPI = 90


def _save(fig, path: Path) -> Path:
    path.parent.mkdir(parents=True, exist_ok=True)
    fig.tight_layout()
    fig.savefig(path, dpi=DPI)
    plt.close(fig)
    return path


def _label(entry: dict) -> str:
    return entry["cond"].where()


def plot_dc_temp(detail: dict, out_dir: Path, key: str = "vref", scale: float = 1.0,
                 ylabel: str = "Vref (V)", name: str = "vref_temp.png", trim: str = "default") -> Path:
    """A DC quantity versus temperature, one line per corner/supply (dashed where not regulating);
    of a DUT with trim DACs the runs at ``trim`` codes ('default': untrimmed, 'trimmed')."""
    fig, ax = plt.subplots(figsize=FIGSIZE_IN)
    for e in detail.get("dc_temp", []):
        if e["meta"].get("trim") not in (None, trim):
            continue
        m = e["m"]
        line, = ax.plot(m["temp_c"], m[key] * scale, lw=1, label=_label(e))
        if not m["ok"].all():
            ax.plot(m["temp_c"][~m["ok"]], m[key][~m["ok"]] * scale, "x", color=line.get_color())
    ax.set_xlabel("T (C)")
    ax.set_ylabel(ylabel)
    ax.grid(alpha=0.3)
    if len(detail.get("dc_temp", [])) <= 8:
        ax.legend(fontsize=6)
    return _save(fig, out_dir / name)


def plot_mc_hist(detail: dict, out_dir: Path) -> Path:
    """Histogram of Vref over the Monte Carlo runs (one per supply)."""
    fig, ax = plt.subplots(figsize=FIGSIZE_IN)
    for e in detail.get("mc", []):
        v = e["m"]["vref"]
        ax.hist(v, bins=max(5, len(v) // 4), alpha=0.6,
                label=f"{_label(e)} (3s {e['m']['vref_3sigma_pct']:.2f} %)")
    ax.set_xlabel("Vref (V)")
    ax.set_ylabel("runs")
    ax.legend(fontsize=6)
    return _save(fig, out_dir / "mc_vref_hist.png")


def plot_psrr(detail: dict, out_dir: Path) -> Path:
    """Vref PSRR versus frequency."""
    fig, ax = plt.subplots(figsize=FIGSIZE_IN)
    for e in detail.get("psrr", []):
        ax.semilogx(e["m"]["f"], e["m"]["psrr"], lw=0.8)
    ax.set_xlabel("f (Hz)")
    ax.set_ylabel("PSRR (dB)")
    ax.grid(alpha=0.3, which="both")
    return _save(fig, out_dir / "psrr.png")


def plot_loop(detail: dict, out_dir: Path) -> Path:
    """Loop gain magnitude and phase of every probe (typical corner first entry)."""
    fig, (a1, a2) = plt.subplots(2, 1, figsize=(FIGSIZE_IN[0], FIGSIZE_IN[1] * 1.4), sharex=True)
    for e in detail.get("loop", []):
        for name, r in e["m"].items():
            a1.semilogx(r["f"], 20 * np.log10(np.abs(r["t"])), lw=0.8, label=name)
            a2.semilogx(r["f"], np.degrees(np.unwrap(np.angle(r["t"]))), lw=0.8)
    a1.axhline(0, color="k", lw=0.5)
    a2.axhline(-180, color="k", lw=0.5)
    a1.set_ylabel("|T| (dB)")
    a2.set_ylabel("phase (deg)")
    a2.set_xlabel("f (Hz)")
    handles, labels = a1.get_legend_handles_labels()
    uniq = dict(zip(labels, handles))
    a1.legend(uniq.values(), uniq.keys(), fontsize=6)
    return _save(fig, out_dir / "loop.png")


def plot_ripple(detail: dict, out_dir: Path) -> Path:
    """Ripple transient of the worst entry: Vref and master current, % from their median."""
    entries = detail.get("ripple", [])
    fig, ax = plt.subplots(figsize=FIGSIZE_IN)
    if entries:
        e = max(entries, key=lambda x: x["m"]["dev"]["imaster"])
        t, pc = e["m"]["t"], e["m"]["pc"]
        for n in ("vref", "imaster"):
            ax.plot(t * 1e6, (pc[n] / np.median(pc[n]) - 1) * 100, lw=0.7, label=n)
        ax.set_title(f"{_label(e)}, {e['meta']['f_hz'] / 1e6:g} MHz", fontsize=7)
    ax.set_xlabel("t (us)")
    ax.set_ylabel("deviation (%)")
    ax.legend(fontsize=6)
    return _save(fig, out_dir / "ripple.png")


def plot_rout(detail: dict, out_dir: Path) -> Path:
    """Output current versus output voltage (every output, first condition)."""
    fig, ax = plt.subplots(figsize=FIGSIZE_IN)
    entries = detail.get("rout", [])
    if entries:
        for n in OUTPUTS:
            r = entries[0]["m"][n]
            ax.plot(r["v"], r["i"] * 1e6, lw=0.8, label=n)
        ax.set_title(_label(entries[0]), fontsize=7)
    ax.set_xlabel("V(out) (V)")
    ax.set_ylabel("I (uA)")
    ax.legend(fontsize=6)
    return _save(fig, out_dir / "rout.png")


def plot_startup(detail: dict, out_dir: Path) -> Path:
    """Start-up waveforms (Vref and master current) of every ramp at the first condition."""
    fig, (a1, a2) = plt.subplots(2, 1, figsize=(FIGSIZE_IN[0], FIGSIZE_IN[1] * 1.4), sharex=True)
    first = None
    for e in detail.get("startup", []):
        if first is None:
            first = e["cond"]
        if e["cond"] != first:
            continue
        t, pc = e["m"]["t"], e["m"]["pc"]
        x = t / e["meta"]["ramp_s"]
        a1.semilogx(x[1:], pc["vref"][1:], lw=0.8, label=f"ramp {e['meta']['ramp_s']:g} s")
        a2.semilogx(x[1:], pc["imaster"][1:] * 1e6, lw=0.8)
    a1.set_ylabel("Vref (V)")
    a2.set_ylabel("Imaster (uA)")
    a2.set_xlabel("t / t_ramp")
    a1.legend(fontsize=6)
    return _save(fig, out_dir / "startup.png")


def plot_all(detail: dict, out_dir: Path) -> list[Path]:
    """Every figure of the suite."""
    out_dir = Path(out_dir)
    return [plot_dc_temp(detail, out_dir),
            plot_dc_temp(detail, out_dir, "imaster", 1e6, "Imaster (uA), trimmed", "imaster_temp.png", "trimmed"),
            plot_mc_hist(detail, out_dir), plot_psrr(detail, out_dir), plot_loop(detail, out_dir),
            plot_ripple(detail, out_dir), plot_rout(detail, out_dir), plot_startup(detail, out_dir)]

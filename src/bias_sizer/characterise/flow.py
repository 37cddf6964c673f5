"""Characterisation entry point: build every bench, run them in parallel, fit, store, plot, summarise."""
from __future__ import annotations

import time
from pathlib import Path

import numpy as np

from ..sim.runner import default_workers, run_jobs
from . import cap, mos, npn, plots, res
from .plan import Plan
from .store import (CAP_FILE, MOS_META_FILE, NPN_FILE, REPO_DIR, RES_FILE, DeviceData, default_data_dir,
                    load_device_data, mos_table_file, write_json, write_mos_table)

DEVICE_MODULES = (npn, res, mos, cap)


def characterise(out_dir: Path | None = None, work_dir: Path | None = None, short: bool = False,
                 workers: int | None = None, progress: bool = True,
                 temp_range_c: tuple[float, float] | None = None) -> dict:
    """Run the characterisation and write ``out_dir`` (default ``<repo>/data/characterisation``).

    short: CI form (typ + extreme corners, coarse temperature and VGS steps, small Monte Carlo).
    temp_range_c: a spec's (t_min, t_max) degC; the tables then cover its union with the default
    -40..125 C (:meth:`Plan.make`). Fitted scalars always come from the fixed fit window.
    Returns a summary: ``runs`` (ngspice runs), ``wall_s``, ``sim_s`` (sum of run times), ``workers``,
    ``out_dir``, ``files`` and ``lines`` (:func:`summary_lines`).
    """
    out_dir = Path(out_dir) if out_dir else default_data_dir()
    work_dir = Path(work_dir) if work_dir else REPO_DIR / "build" / "characterise"
    workers = workers or default_workers()
    plan = Plan.make(short, temp_range_c)
    t0 = time.perf_counter()
    jobs = [job for module in DEVICE_MODULES for job in module.jobs(plan)]
    results = run_jobs(jobs, work_dir / ("short" if short else "full"), workers=workers,
                       label="characterise", progress=progress)
    by_kind = {m: [r for r in results if r.job.name.startswith(p)]
               for m, p in ((npn, "npn_"), (res, "res_"), (mos, "mos_"), (cap, "cap_"))}
    npn_data = npn.analyse(plan, by_kind[npn])
    res_data = res.analyse(plan, by_kind[res])
    mos_data = mos.analyse(plan, by_kind[mos])
    files = write_all(out_dir, npn_data, res_data, mos_data)
    files.append(write_cap(out_dir, cap.analyse(plan, by_kind[cap])))
    data = load_device_data(out_dir)
    files += plots.plot_all(data, out_dir)
    wall = time.perf_counter() - t0
    return {"runs": len(jobs), "wall_s": wall, "sim_s": sum(r.wall_s for r in results), "workers": workers,
            "short": short, "out_dir": str(out_dir), "files": [str(f) for f in files],
            "lines": summary_lines(data)}


def write_all(out_dir: Path, npn_data: dict, res_data: dict, mos_data: dict) -> list[Path]:
    """Write the JSON/CSV files that :func:`load_device_data` reads."""
    out_dir.mkdir(parents=True, exist_ok=True)
    files = [out_dir / NPN_FILE, out_dir / RES_FILE, out_dir / MOS_META_FILE]
    write_json(files[0], npn_data)
    write_json(files[1], res_data)
    write_json(files[2], {name: d["meta"] for name, d in mos_data.items()})
    for name, d in mos_data.items():
        path = out_dir / mos_table_file(name)
        write_mos_table(path, d["rows"])
        files.append(path)
    return files


def write_cap(out_dir: Path, cap_data: dict) -> Path:
    """Write cmim.json (read by :func:`load_device_data` into ``DeviceData.cap``)."""
    out_dir.mkdir(parents=True, exist_ok=True)
    write_json(out_dir / CAP_FILE, cap_data)
    return out_dir / CAP_FILE


def characterise_cap(out_dir: Path | None = None, work_dir: Path | None = None, short: bool = False) -> Path:
    """Only the cap_cmim benches (a few seconds): writes ``cmim.json`` beside the other data."""
    out_dir = Path(out_dir) if out_dir else default_data_dir()
    work_dir = Path(work_dir) if work_dir else REPO_DIR / "build" / "characterise"
    plan = Plan.make(short)
    results = run_jobs(cap.jobs(plan), work_dir / ("short_cap" if short else "full_cap"), progress=False)
    return write_cap(out_dir, cap.analyse(plan, results))


def summary_lines(data: DeviceData) -> list[str]:
    """Human summary of the characterisation (units in the text)."""
    n = data.npn
    i_ref = n.dvbe_ic_a
    lo, hi = data.temp_range_c
    window = n.fit_window_c
    lines = [f"temperatures: tables cover {lo:g}..{hi:g} C; fits over "
             + (f"{window[0]:g}..{window[1]:g} C" if window else "the whole sweep"), "npn13G2 (Nx=1 unit)"]
    for corner in n.vbe_v:
        slope = float(_interp_ic(n, n.vbe_slope_v_per_k[corner], i_ref))
        lines.append(f"  VBE({i_ref * 1e6:g} uA, 27 C) {corner}: {n.vbe(i_ref, 27.0, corner) * 1e3:.1f} mV, "
                     f"slope {slope * 1e3:.3f} mV/C")
    t_lo, t_hi = float(n.temps_c[0]), float(n.temps_c[-1])
    lines.append(f"  VBE({t_lo:g} C) typ at {i_ref * 1e6:g} uA: {n.vbe(i_ref, t_lo) * 1e3:.1f} mV;"
                 f" at {t_hi:g} C: {n.vbe(i_ref, t_hi) * 1e3:.1f} mV")
    lines.append(f"  nf fitted {n.nf:.4f} (model card {n.nf_model:.4f})")
    for ratio, v in n.dvbe_v.items():
        lines.append(f"  dVBE n={ratio} at 27 C: {_at27(n, v) * 1e3:.2f} mV, TC {n.dvbe_tc_v_per_k[ratio] * 1e6:+.1f} uV/C")
    lines.append("  dVBE sigma, u:u separate units per side: " +
                 ", ".join(f"{u}:{u} {s * 1e3:.2f} mV" for u, s in n.dvbe_sigma_v.items()))
    lines.append("  dVBE sigma, 1:n: " + ", ".join(f"1:{r} {s * 1e3:.2f} mV" for r, s in n.dvbe_ratio_sigma_v.items())
                 + f"  (unit VBE sigma {n.vbe_unit_sigma_v * 1e3:.2f} mV, {n.mc_draws} samples = draws x copies, seed {n.mc_seed})")
    if n.vbe_unit_sigma_by_nx_v:
        lines.append("  one instance's VBE sigma by emitter count: " + ", ".join(
            f"Nx={k} {s * 1e3:.2f} mV ({n.footprint_um2(k):.1f} um^2)" for k, s in sorted(n.vbe_unit_sigma_by_nx_v.items())))
    for name, r in data.res.items():
        spread = ", ".join(f"{c} {f * 100:+.1f} %" for c, f in r.corner_frac.items())
        lines.append(f"{name}: rsheet {r.rsheet_ohm_sq:.1f} ohm/sq, TC1 {r.tc1_per_k * 1e6:+.0f} ppm/C, "
                     f"TC2 {r.tc2_per_k2 * 1e6:+.3f} ppm/C^2, corners {spread}, "
                     f"ratio sigma {r.ratio_sigma_coeff_um * 100:.3f} %*um/sqrt(WL)")
    for name, m in data.mos.items():
        lines.append(f"{name}: avt {m.avt_vum * 1e3:.2f} mV*um (single device)")
        for l_m in (1e-6,):
            for gmid in (10.0, 15.0, 20.0):
                q = m.lookup(l_m, gmid, "tt", 27.0)
                lines.append(f"  L={l_m * 1e6:g} um gm/ID={gmid:g}/V tt 27 C: ID/W {q['id_per_w']:.3g} A/m, "
                             f"|VGS| {q['vgs'] * 1e3:.0f} mV, gds/ID {q['gds_per_id']:.3g} /V, fT {q['ft_hz'] / 1e9:.3g} GHz")
    for name, c in data.cap.items():
        lines.append(f"{name}: {c.c_area_f_per_m2 * 1e3:.3f} fF/um^2, {c.c_perim_f_per_m * 1e9:.3f} fF/um perimeter "
                     "(" + ", ".join(f"{k} {v * 1e3:.3f}" for k, v in c.c_area_by_corner.items()) + " fF/um^2)")
    return lines


def _interp_ic(n, values, ic_a: float) -> float:
    return float(np.interp(np.log(ic_a), np.log(n.ic_a), values))


def _at27(n, values) -> float:
    return float(np.interp(27.0, n.temps_c, values))


def main(short: bool = False, workers: int | None = None) -> None:
    """Command-line style run: characterise and print the summary."""
    summary = characterise(short=short, workers=workers)
    print("\n".join(summary["lines"]))
    print(f"{summary['runs']} ngspice runs, {summary['wall_s']:.1f} s wall with {summary['workers']} workers "
          f"({summary['sim_s']:.1f} s of ngspice)")


if __name__ == "__main__":  # pragma: no cover
    import sys
    main(short="--short" in sys.argv, workers=int(sys.argv[sys.argv.index("-j") + 1]) if "-j" in sys.argv else None)

"""``make bench``: wall time of each flow step, serial (1 ngspice process) versus parallel.

Prints one line per step: runs, wall time with 1 worker, with all workers, speed-up.
Results go to build/bench/ (a JSON per run); nothing is committed.
"""
from __future__ import annotations

import argparse
import json
import time
from pathlib import Path

from ..sim.runner import default_workers

REPO = Path(__file__).resolve().parents[3]
BUILD = REPO / "build" / "bench"


def _timed(fn, **kwargs) -> tuple[float, dict]:
    t0 = time.perf_counter()
    out = fn(**kwargs)
    return time.perf_counter() - t0, out


def bench_characterise(workers: int) -> dict:
    """Full characterisation with 1 and with ``workers`` processes (s)."""
    from ..characterise import characterise
    res = {}
    for w in (1, workers):
        wall, summary = _timed(characterise, out_dir=BUILD / f"char_{w}", work_dir=BUILD / f"char_work_{w}",
                               short=False, workers=w, progress=False)
        res[w] = {"wall_s": wall, "runs": summary["runs"]}
    return {"step": "characterise (full)", "runs": res[1]["runs"], "serial_s": res[1]["wall_s"],
            "parallel_s": res[workers]["wall_s"], "workers": workers}


def _paths():
    from ..flow import Paths
    return Paths(BUILD / "flow")


def bench_size(workers: int) -> dict:
    """Sizing of the default spec (hand equations + ngspice trim), all workers."""
    from ..flow import step_size
    from ..specs.table import load_spec
    wall, _ = _timed(step_size, p=_paths(), spec=load_spec(REPO / "specs" / "bias_top.yaml"))
    return {"step": "size (default spec)", "runs": 0, "serial_s": float("nan"), "parallel_s": wall,
            "workers": workers}


def bench_corner_sweep(workers: int) -> dict:
    """DC temperature sweeps over all 45 MOS x HBT x RES corners x 3 supplies, 1 vs all workers."""
    from ..benches import measure as M
    from ..kit.binding import all_process_corners
    from ..sim.netlist import collapse_parallel
    from ..sim.runner import run_jobs
    dut = collapse_parallel(M.load_dut(_paths().netlist))
    jobs = [M.dc_temp_job(dut, c, v) for c in all_process_corners() for v in (1.08, 1.2, 1.32)]
    res = {}
    for w in (1, workers):
        wall, _ = _timed(run_jobs, jobs=jobs, work_dir=BUILD / f"sweep_{w}", workers=w)
        res[w] = wall
    return {"step": "full corner sweep (DC/temp)", "runs": len(jobs), "serial_s": res[1],
            "parallel_s": res[workers], "workers": workers}


def bench_signoff(workers: int) -> dict:
    """Layout generation, DRC, LVS and extraction of the sized block (their own parallelism)."""
    from ..flow import step_drc, step_layout, step_lvs, step_pex
    p = _paths()
    times = {}
    for name, fn, kw in (("layout", step_layout, {}), ("drc", step_drc, {"mp": workers}),
                         ("lvs", step_lvs, {}), ("pex", step_pex, {})):
        times[name], _ = _timed(fn, p=p, **kw)
    print("  " + ", ".join(f"{k} {v:.0f} s" for k, v in times.items()))
    return {"step": "layout+DRC+LVS+PEX", "runs": 4, "serial_s": float("nan"),
            "parallel_s": sum(times.values()), "workers": workers}


STEPS = {"characterise": bench_characterise, "size": bench_size, "sweep": bench_corner_sweep,
         "signoff": bench_signoff}


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="bias-sizer bench")
    ap.add_argument("--steps", default=",".join(STEPS), help="comma list of " + ", ".join(STEPS))
    args = ap.parse_args(argv)
    workers = default_workers()
    BUILD.mkdir(parents=True, exist_ok=True)
    rows = []
    for name in args.steps.split(","):
        row = STEPS[name](workers)
        rows.append(row)
        speed = row["serial_s"] / row["parallel_s"] if row.get("parallel_s") else float("nan")
        print(f"{row['step']:<32} runs {row['runs']:>5}  1 worker {row['serial_s']:7.1f} s  "
              f"{row['workers']} workers {row['parallel_s']:7.1f} s  speed-up {speed:4.1f}x", flush=True)
    (BUILD / "bench.json").write_text(json.dumps(rows, indent=1))
    return 0


if __name__ == "__main__":  # pragma: no cover
    raise SystemExit(main())

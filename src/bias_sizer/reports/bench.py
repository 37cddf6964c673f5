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


STEPS = {"characterise": bench_characterise}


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

"""The one place that runs ngspice.

A :class:`SimJob` is a rendered deck plus the names of the ``wrdata`` tables it writes. ``run_jobs``
runs each job in its own fresh folder (old results deleted first, so nothing stale is ever read),
in parallel processes, with a progress line for anything longer than a few jobs, and turns a failed
or non-converged run into a :class:`SimError` that names the deck and corner.
"""
from __future__ import annotations

import os
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass, field
from pathlib import Path

import jinja2

from ..kit.binding import Corner, ToolError, find_kit
from .results import read_wrdata

PACKAGE_DIR = Path(__file__).resolve().parent.parent
# Fatal messages of ngspice 45 that may still come with exit code 0.
_FATAL = re.compile(
    r"(Error: .*|.*simulation\(s\) aborted.*|Timestep too small.*|.*singular matrix.*|"
    r"Could not find .*|.*unknown subckt.*|.*fatal.*)", re.IGNORECASE)
_MEAS = re.compile(r"^\s*([A-Za-z_][\w]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
_MEAS_FAILED = re.compile(r"^\s*([A-Za-z_][\w]*)\s*=\s*failed", re.IGNORECASE)


class SimError(ToolError):
    """An ngspice run failed or did not converge."""


def template_env() -> jinja2.Environment:
    """jinja2 environment over the package's template folders (``circuits/``, ``benches/``, ...)."""
    loader = jinja2.FileSystemLoader(str(PACKAGE_DIR))
    return jinja2.Environment(loader=loader, undefined=jinja2.StrictUndefined,
                              trim_blocks=True, lstrip_blocks=True, keep_trailing_newline=True)


def render(template: str, **params) -> str:
    """Render a template given as a path below the package, e.g. ``benches/dc_temp.sp.j2``."""
    try:
        return template_env().get_template(template).render(**params)
    except jinja2.TemplateNotFound as exc:
        raise ToolError(f"template {exc} not found below {PACKAGE_DIR}") from None


@dataclass
class SimJob:
    """One ngspice run.

    name: unique folder name; deck: full netlist text; outputs: wrdata files the deck writes;
    meta: anything the caller wants back (corner, temperature, supply, seed ...).
    """

    name: str
    deck: str
    outputs: list[str] = field(default_factory=list)
    meta: dict = field(default_factory=dict)
    extra_files: dict[str, str] = field(default_factory=dict)
    timeout_s: float = 600.0


@dataclass
class SimResult:
    """Tables (name -> {vector -> array}), scalar ``meas`` values from stdout, and the run folder."""

    job: SimJob
    tables: dict
    measures: dict
    run_dir: Path
    wall_s: float

    def table(self, name: str | None = None) -> dict:
        return self.tables[name or self.job.outputs[0]]


def _describe(job: SimJob) -> str:
    corner = job.meta.get("corner")
    corner_txt = corner.name if isinstance(corner, Corner) else (corner or "")
    return f"deck {job.name}" + (f" at corner {corner_txt}" if corner_txt else "")


# A run that stops on 'Timestep too small' is run again with fallbacks, in order, until one finishes;
# each attempt is written to the run folder (retry.txt), never hidden:
# - a tighter relative tolerance (seen: the npn13G2 VBIC self-heating node during slow start-up ramps
#   of the extracted netlist);
# - the deck without its .nodeset guesses (seen: the loop bench's operating point at sf/wcs/wcs,
#   100 C, where the typical 27 C guesses put Va 0.14 V off; gmin, source stepping and the transient
#   op all failed from there, and the op converges with no guess at all).
RETRY_ON = "timestep too small"
RETRY_OPTIONS = ".options reltol=1e-4"


def retry_decks(deck: str) -> list[tuple[str, str]]:
    """(label, deck) fallbacks for a run that stopped on RETRY_ON (see above)."""
    out = [(RETRY_OPTIONS, deck.replace(".control", RETRY_OPTIONS + "\n.control", 1))]
    if ".nodeset" in deck:
        out.append(("no .nodeset guesses", "\n".join(ln for ln in deck.splitlines()
                                                      if not ln.lower().startswith(".nodeset")) + "\n"))
    return out


def run_one(job: SimJob, work_dir: Path) -> SimResult:
    """Run one job in ``work_dir/job.name`` (wiped first); on RETRY_ON, the retry_decks fallbacks."""
    kit = find_kit()
    run_dir = work_dir / job.name
    if run_dir.exists():
        shutil.rmtree(run_dir)
    kit.prepare_run_dir(run_dir)
    for fname, text in job.extra_files.items():
        (run_dir / fname).write_text(text)
    t0 = time.perf_counter()
    try:
        proc = _ngspice(job, run_dir, kit, job.deck)
    except SimError as exc:
        if RETRY_ON not in str(exc).lower() or ".control" not in job.deck:
            raise
        log, proc = [f"first run: {exc}"], None
        for label, deck in retry_decks(job.deck):
            log.append(f"retried with: {label}")
            (run_dir / "retry.txt").write_text("\n".join(log) + "\n")
            try:
                proc = _ngspice(job, run_dir, kit, deck)
                break
            except SimError as again:
                if RETRY_ON not in str(again).lower():
                    raise
                log.append(f"  failed: {again}")
        if proc is None:
            (run_dir / "retry.txt").write_text("\n".join(log) + "\n")
            raise SimError(f"{_describe(job)}: every fallback failed ({', '.join(l for l, _ in retry_decks(job.deck))}); "
                           f"see {run_dir / 'retry.txt'}")
    wall = time.perf_counter() - t0
    tables = {}
    for out in job.outputs:
        path = run_dir / out
        if not path.is_file():
            raise SimError(f"{_describe(job)} wrote no {out} (log {run_dir / 'ngspice.log'})")
        tables[out] = read_wrdata(path)
    measures, failed = {}, []
    for line in proc.stdout.splitlines():
        if (m := _MEAS.match(line)):
            measures[m.group(1).lower()] = float(m.group(2))
        elif (m := _MEAS_FAILED.match(line)):
            failed.append(m.group(1))
    if failed:
        measures["_failed"] = failed
    return SimResult(job, tables, measures, run_dir, wall)


def _ngspice(job: SimJob, run_dir: Path, kit, deck: str) -> subprocess.CompletedProcess:
    """One batch ngspice run of ``deck`` in ``run_dir``; raises SimError on a timeout, a non-zero
    exit or a fatal message in the log (ngspice.log)."""
    (run_dir / "deck.sp").write_text(deck)
    try:
        proc = subprocess.run([kit.ngspice, "-b", "deck.sp"], cwd=run_dir, env=kit.env,
                              capture_output=True, text=True, timeout=job.timeout_s)
    except subprocess.TimeoutExpired:
        raise SimError(f"{_describe(job)} timed out after {job.timeout_s:.0f} s ({run_dir})") from None
    log = proc.stdout + "\n" + proc.stderr
    (run_dir / "ngspice.log").write_text(log)
    fatal = [m.group(0) for m in _FATAL.finditer(log)
             if "no such vector" not in m.group(0).lower() and "warning" not in m.group(0).lower()]
    if proc.returncode != 0 or fatal:
        reason = fatal[0] if fatal else f"exit code {proc.returncode}"
        raise SimError(f"{_describe(job)} failed: {reason.strip()} (log {run_dir / 'ngspice.log'})")
    return proc


def default_workers() -> int:
    """Parallel ngspice processes: ``BIAS_SIZER_JOBS`` or the number of usable cores."""
    env = os.environ.get("BIAS_SIZER_JOBS")
    if env:
        return max(1, int(env))
    try:
        return max(1, len(os.sched_getaffinity(0)))
    except AttributeError:  # pragma: no cover
        return os.cpu_count() or 1


def run_jobs(jobs: list[SimJob], work_dir: Path, workers: int | None = None,
             label: str = "ngspice", progress: bool = True,
             keep_going: bool = False) -> list[SimResult]:
    """Run jobs in parallel (one ngspice process each); results in job order.

    Shows a progress line on stderr when there are more than 4 jobs. Raises the first
    :class:`SimError` after all jobs finished, unless ``keep_going``: then a failed job's place
    holds a :class:`FailedRun` (the error names the deck and corner), for the caller to count as a
    failed measurement.
    """
    names = [j.name for j in jobs]
    if len(set(names)) != len(names):
        raise ToolError(f"{label}: duplicate job names")
    work_dir = Path(work_dir)
    work_dir.mkdir(parents=True, exist_ok=True)
    workers = workers or default_workers()
    show = progress and len(jobs) > 4
    results: dict[int, SimResult] = {}
    errors: list[SimError] = []
    t0 = time.perf_counter()
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {pool.submit(run_one, job, work_dir): i for i, job in enumerate(jobs)}
        for done, fut in enumerate(as_completed(futures), 1):
            try:
                results[futures[fut]] = fut.result()
            except SimError as exc:
                errors.append(exc)
            if show:
                _progress(label, done, len(jobs), time.perf_counter() - t0)
    if show and sys.stderr.isatty():
        sys.stderr.write("\n")
    if errors and not keep_going:
        raise errors[0]
    for i, job in enumerate(jobs):
        if i not in results:
            err = next((e for e in errors if f"deck {job.name} " in str(e)), None)
            results[i] = FailedRun(job, str(err) if err else "failed")
    return [results[i] for i in range(len(jobs))]


@dataclass
class FailedRun:
    """Stands in for the result of a job that failed (``run_jobs(..., keep_going=True)``)."""

    job: SimJob
    error: str


def _progress(label: str, done: int, total: int, elapsed: float) -> None:
    if not sys.stderr.isatty():  # logs: a line at every quarter, not a carriage-return bar
        if done == total or (done * 4) // total != ((done - 1) * 4) // total:
            sys.stderr.write(f"{label}: {done}/{total} runs, {elapsed:.1f} s\n")
        return
    width = 30
    filled = int(width * done / total)
    sys.stderr.write(f"\r{label}: [{'#' * filled}{'.' * (width - filled)}] {done}/{total} "
                     f"{elapsed:5.1f} s")
    sys.stderr.flush()

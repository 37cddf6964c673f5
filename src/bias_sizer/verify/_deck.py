"""Shared helpers: locate kit deck scripts and run them with a logged subprocess."""
from __future__ import annotations

import os
import subprocess
import sys
import time
from pathlib import Path

from ..kit.binding import ToolError, find_kit


def deck_script(kind: str) -> Path:
    """``libs.tech/klayout/tech/<kind>/run_<kind>.py`` of the kit (kind = 'drc' or 'lvs')."""
    path = find_kit().root / "libs.tech" / "klayout" / "tech" / kind / f"run_{kind}.py"
    if not path.is_file():
        raise ToolError(f"kit deck script missing: {path}")
    return path


def run_script(script: Path, args: list[str], run_dir: Path, log_name: str) -> tuple[int, Path, float]:
    """Run a kit deck script with this interpreter (it needs ``klayout.db``; ``klayout`` binary on PATH).

    Returns (exit code, log path, wall time s). stdout+stderr go to ``run_dir/log_name``.
    The run gets its own TMPDIR (kit PCells write temporary files there).
    """
    run_dir.mkdir(parents=True, exist_ok=True)
    log = run_dir / log_name
    env = dict(os.environ)
    tmp = run_dir / "tmp"
    tmp.mkdir(exist_ok=True)
    env["TMPDIR"] = str(tmp)
    t0 = time.time()
    with open(log, "w") as fh:
        proc = subprocess.run([sys.executable, str(script), *args], cwd=run_dir, stdout=fh,
                              stderr=subprocess.STDOUT, env=env)
    return proc.returncode, log, time.time() - t0

"""DRC with the kit deck ``run_drc.py`` (full deck incl. sg13g2_maximal, no density).

``run_drc.py`` exits 1 on violations *and* on crashes, so the count is always read from the
``.lyrdb`` results databases; a run that produced no database, or whose log shows a Ruby/KLayout
error, raises :class:`ToolError` naming the log.
"""
from __future__ import annotations

import re
import shutil
from collections import Counter
from dataclasses import dataclass, field
from pathlib import Path

import klayout.rdb as rdb

from ..kit.binding import ToolError
from ._deck import deck_script, run_script

CRASH_PATTERNS = re.compile(r"(ERROR : |Traceback|RuntimeError|generated an exception|undefined method)")


@dataclass
class DrcResult:
    """Outcome of one DRC run: total violation count, count per rule, the database(s) and log."""
    count: int
    by_rule: dict[str, int]
    report_path: Path
    log_path: Path
    runtime_s: float
    reports: list[Path] = field(default_factory=list)

    @property
    def clean(self) -> bool:
        return self.count == 0


def count_lyrdb(path: Path) -> Counter:
    """Violations per rule (category name) in one KLayout ``.lyrdb``."""
    db = rdb.ReportDatabase("drc")
    db.load(str(path))
    names = {cat.rdb_id(): cat.name() for cat in db.each_category()}
    counts: Counter = Counter()
    for item in db.each_item():
        counts[names.get(item.category_id(), str(item.category_id()))] += 1
    return counts


def run_drc(gds: Path | str, top: str, run_dir: Path | str, mp: int = 1,
            extra_args: list[str] | None = None) -> DrcResult:
    """Run the full SG13G2 DRC deck (``--no_density``) on ``top`` of ``gds`` in a fresh ``run_dir``.

    mp: deck parallelism (1 is fastest for small cells). Raises ToolError if the deck crashed.
    """
    gds, run_dir = Path(gds).resolve(), Path(run_dir).resolve()
    if not gds.is_file():
        raise ToolError(f"DRC: layout {gds} not found")
    if run_dir.exists():
        shutil.rmtree(run_dir)
    args = [f"--path={gds}", f"--topcell={top}", f"--run_dir={run_dir}", "--no_density",
            f"--mp={mp}", *(extra_args or [])]
    code, log, secs = run_script(deck_script("drc"), args, run_dir, "run_drc.stdout.log")
    text = log.read_text(errors="replace")
    reports = sorted(p for p in run_dir.glob("*.lyrdb"))
    # the deck merges per-table databases into a final one; count only per-table ones if both exist
    if code not in (0, 1) or not reports or CRASH_PATTERNS.search(text):
        raise ToolError(f"DRC deck failed (exit {code}, {len(reports)} lyrdb); see {log}")
    final = [p for p in reports if p.stem.endswith("_full")] or reports
    total: Counter = Counter()
    for path in final:
        total.update(count_lyrdb(path))
    count = sum(total.values())
    if code == 1 and count == 0:
        raise ToolError(f"DRC deck exited 1 but databases hold no violation; see {log}")
    return DrcResult(count, dict(total), final[0], log, secs, final)

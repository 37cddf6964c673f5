"""Measured figures on disk: one JSON per view under ``build/results/`` that every step merges into.

Each step (verify, layout, drc, lvs, pex) adds its figures; the spec checker reads them all.
Entries are SI numbers or mappings with value/min/max and where/where_min/where_max.
"""
from __future__ import annotations

import json
from pathlib import Path

from ..kit.binding import ToolError

VIEWS = ("schematic", "extracted")


def results_path(build_dir: Path, view: str) -> Path:
    return Path(build_dir) / "results" / f"{view}.json"


def load_measured(build_dir: Path, view: str) -> dict:
    """The view's figures; {} when no step has written any yet (a step merging into it). A file
    that is not a JSON mapping is one clear error, never an empty table."""
    path = results_path(build_dir, view)
    if not path.is_file():
        return {}
    try:
        data = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as exc:
        raise ToolError(f"results of the {view} view ({path}) are not valid JSON: {exc}") from None
    if not isinstance(data, dict):
        raise ToolError(f"results of the {view} view ({path}) are not a mapping of figures")
    return data


def require_measured(build_dir: Path, view: str) -> dict:
    """The view's figures for a command that judges them (check, unmet): a missing or empty
    results file is one clear error naming it, never a table of rows read as nothing to judge."""
    data = load_measured(build_dir, view)
    if not data:
        raise ToolError(f"no results for the {view} view: {results_path(build_dir, view)} is missing or "
                        f"empty (run `bias-sizer verify --view {view}`"
                        f"{' after `bias-sizer pex`' if view == 'extracted' else ''} first)")
    return data


def merge_measured(build_dir: Path, view: str, figures: dict) -> dict:
    """Merge ``figures`` into the view's JSON (new keys replace old ones) and return the whole."""
    path = results_path(build_dir, view)
    path.parent.mkdir(parents=True, exist_ok=True)
    data = load_measured(build_dir, view)
    data.update(_jsonable(figures))
    path.write_text(json.dumps(data, indent=1, sort_keys=True))
    return data


def _jsonable(obj):
    if isinstance(obj, dict):
        return {str(k): _jsonable(v) for k, v in obj.items()}
    if isinstance(obj, (list, tuple)):
        return [_jsonable(v) for v in obj]
    if hasattr(obj, "item"):  # numpy scalar
        return obj.item()
    return obj

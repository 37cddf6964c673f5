"""Measured figures on disk: one JSON per view under ``build/results/`` that every step merges into.

Each step (verify, layout, drc, lvs, pex) adds its figures; the spec checker reads them all.
Entries are SI numbers or mappings with value/min/max and where/where_min/where_max.
"""
from __future__ import annotations

import json
from pathlib import Path

VIEWS = ("schematic", "extracted")


def results_path(build_dir: Path, view: str) -> Path:
    return Path(build_dir) / "results" / f"{view}.json"


def load_measured(build_dir: Path, view: str) -> dict:
    path = results_path(build_dir, view)
    return json.loads(path.read_text()) if path.is_file() else {}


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

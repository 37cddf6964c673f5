"""The one place that reads simulation results.

Decks write tables with ``set wr_vecnames`` / ``set wr_singlescale`` and ``wrdata FILE vec...``:
a header line of vector names, then whitespace-separated numbers (complex vectors as two
columns, real and imaginary, both headed by the vector's name).
"""
from __future__ import annotations

from pathlib import Path

import numpy as np


def read_wrdata(path: Path) -> dict[str, np.ndarray]:
    """Read an ngspice ``wrdata`` file written with ``wr_vecnames`` and ``wr_singlescale``.

    Returns vector name (lower case) -> 1-D array. Complex vectors (two columns per name) come back
    as complex arrays.
    """
    lines = Path(path).read_text().splitlines()
    if not lines:
        raise ValueError(f"{path} is empty")
    names = [n.lower() for n in lines[0].split()]
    rows = [ln.split() for ln in lines[1:] if ln.strip()]
    data = np.array(rows, dtype=float) if rows else np.zeros((0, len(names)))
    if data.ndim == 1:
        data = data.reshape(1, -1)
    out: dict[str, np.ndarray] = {}
    if data.shape[1] != len(names):
        raise ValueError(f"{path}: {len(names)} names but {data.shape[1]} columns")
    i = 0
    while i < len(names):
        if i + 1 < len(names) and names[i + 1] == names[i]:  # complex: re, im under one name
            out[names[i]] = data[:, i] + 1j * data[:, i + 1]
            i += 2
        else:
            out[names[i]] = data[:, i]
            i += 1
    return out

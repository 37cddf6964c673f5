"""Netlist transforms the benches apply before simulation (never to the signed-off netlist).

:func:`collapse_parallel` merges identical parallel instances (same model, nodes and parameters)
into one instance with ``m=<count>``. Without mismatch this is electrically identical and makes a
block with hundreds of separate npn13G2 units simulate several times faster; Monte Carlo decks must
keep the separate instances (the kit draws mismatch per instance), so they never use it.
"""
from __future__ import annotations

import re
from collections import OrderedDict

_M = re.compile(r"^m=(\d+)$", re.IGNORECASE)


def _key(tokens: list[str]) -> tuple | None:
    """Grouping key of an instance line: everything but its name; None if it has m != 1."""
    rest = tokens[1:]
    if any((m := _M.match(t)) and m.group(1) != "1" for t in rest):
        return None
    return tuple(t for t in rest if not _M.match(t))


def collapse_parallel(text: str, models: tuple[str, ...] = ("npn13G2",)) -> str:
    """Merge identical parallel X-instances of the given models into one with ``m=count``."""
    out: list[str] = []
    groups: "OrderedDict[tuple, list[int]]" = OrderedDict()
    for line in text.splitlines():
        toks = line.split()
        if toks and toks[0][0] in "Xx" and any(t in models for t in toks):
            key = _key(toks)
            if key is not None:
                if key not in groups:
                    groups[key] = [len(out), 0]
                    out.append(line)
                groups[key][1] += 1
                continue
        if toks and toks[0].lower().startswith(".ends"):
            _flush(out, groups)
        out.append(line)
    _flush(out, groups)
    return "\n".join(out) + "\n"


def _flush(out: list[str], groups: "OrderedDict[tuple, list[int]]") -> None:
    for key, (idx, count) in groups.items():
        toks = out[idx].split()
        toks = [t for t in toks if not _M.match(t)]
        out[idx] = " ".join(toks + [f"m={count}"])
    groups.clear()


def nodeset_at(nodeset: dict | None, vdd_v: float) -> dict:
    """Node guesses for a bench at supply vdd_v. A nodeset may carry ``_vdd_v`` (the supply it was
    taken at) and ``_vdd_nodes`` (nodes that sit a fixed VSG below VDD: PMOS gates): those move
    with the supply, the others stay (a 1.2 V gate guess at 1.32 V stalled Monte Carlo op points)."""
    if not nodeset:
        return {}
    ref = nodeset.get("_vdd_v")
    moving = set(nodeset.get("_vdd_nodes", []))
    out = {}
    for node, v in nodeset.items():
        if node.startswith("_"):
            continue
        out[node] = round(v + (vdd_v - ref if ref is not None and node in moving else 0.0), 4)
    return out

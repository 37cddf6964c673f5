"""Shared test hooks: the count of edge cases per gate.

A test marked ``@pytest.mark.edge("<gate>")`` is one edge case of that gate (a figure just past or
just inside a limit, one item alone past it, min and max in both orders, a missing or garbled input,
a planted checker bug). The summary at the end of every run prints, per gate, how many such cases
ran and how many of them failed, and the number of gates; CI's unit step shows it.
"""
from __future__ import annotations

from collections import defaultdict

import pytest

_GATE_OF: dict[str, str] = {}


def pytest_collection_modifyitems(config, items):
    for item in items:
        mark = item.get_closest_marker("edge")
        if mark is None:
            continue
        if not mark.args or not isinstance(mark.args[0], str):
            raise pytest.UsageError(f"{item.nodeid}: @pytest.mark.edge needs the gate's name")
        _GATE_OF[item.nodeid] = mark.args[0]


def edge_counts(stats: dict) -> dict[str, dict[str, int]]:
    """{gate: {'passed': n, 'failed': n}} over the call reports of the marked tests that ran."""
    out: dict[str, dict[str, int]] = defaultdict(lambda: {"passed": 0, "failed": 0})
    for outcome in ("passed", "failed", "error"):
        for rep in stats.get(outcome, []):
            gate = _GATE_OF.get(getattr(rep, "nodeid", ""))
            if gate is None or getattr(rep, "when", "call") not in ("call", "setup"):
                continue
            if outcome == "passed" and rep.when != "call":
                continue
            out[gate]["passed" if outcome == "passed" else "failed"] += 1
    return dict(out)


def pytest_terminal_summary(terminalreporter, exitstatus, config):
    counts = edge_counts(terminalreporter.stats)
    if not counts:
        return
    tr = terminalreporter
    tr.section("edge cases per gate")
    for gate in sorted(counts):
        c = counts[gate]
        tr.write_line(f"{gate:<36} {c['passed'] + c['failed']:4d} cases, {c['failed']} failed")
    tr.write_line(f"{len(counts)} gates, {sum(c['passed'] + c['failed'] for c in counts.values())} edge cases")

"""A figure exactly at a row's limit, the limits read from specs/bias_top.yaml.

A non-strict row (``<=``, ``>=``) PASSes a figure exactly at its limit; a strict row (the
requirements write "less than": ``strict: true``) FAILs it and PASSes a figure just inside. Only
rows of scale 1 are used, so the figure handed to the checker is the limit itself, bit for bit.
"""
from pathlib import Path

import pytest

from bias_sizer.specs.table import check, load_spec

SPEC = Path(__file__).resolve().parents[1] / "specs" / "bias_top.yaml"

# (row id, which limit): rows of scale 1 whose limit is on that side
NON_STRICT = [("box_tc", "max"), ("npn_junction", "max"), ("zero_state", "min"), ("psrr_10k", "min")]
STRICT = [("ripple_iout", "max"), ("trim_monotonic", "min")]


def _at_limit(row_id: str, side: str):
    """(row, the row's limit on ``side`` as the measured SI figure, its verdict)."""
    spec = load_spec(SPEC)
    row = spec.row(row_id)
    assert row.scale == 1.0, f"{row_id}: the at-the-limit figure needs a row of scale 1"
    limit = getattr(row, side)
    assert limit is not None, f"{row_id} has no {side} limit"
    where = f"{row_id} exactly at its limit"
    verdict = {v.row.id: v for v in check(spec, {row.key: {"value": limit, "where": where}})}[row_id]
    assert verdict.value == limit and verdict.where == where
    return row, limit, verdict


@pytest.mark.edge("spec limits")
@pytest.mark.parametrize("row_id, side", NON_STRICT, ids=[r for r, _ in NON_STRICT])
def test_a_figure_at_a_non_strict_limit_passes(row_id, side):
    row, limit, verdict = _at_limit(row_id, side)
    assert not row.strict
    assert row.within(limit)
    assert verdict.status == "PASS"


@pytest.mark.edge("spec limits")
@pytest.mark.parametrize("row_id, side", STRICT, ids=[r for r, _ in STRICT])
def test_a_figure_at_a_strict_limit_fails(row_id, side):
    row, limit, verdict = _at_limit(row_id, side)
    assert row.strict
    assert not row.within(limit)
    assert verdict.status == "FAIL"
    inside = limit - 1e-3 if side == "max" else limit + 1e-3
    assert row.within(inside)


def test_the_limits_used_are_the_requirements_figures():
    """The rows above carry the figures they are meant to (a changed spec file shows here first):
    box TC <= 40 ppm/C, junction <= 1.5 V, zero state >= 1, PSRR at 10 kHz >= 50 dB, output ripple
    < 1 %, trim step > 0 LSB."""
    spec = load_spec(SPEC)
    got = {r: getattr(spec.row(r), side) for r, side in NON_STRICT + STRICT}
    assert got == {"box_tc": 40.0, "npn_junction": 1.5, "zero_state": 1.0, "psrr_10k": 50.0,
                   "ripple_iout": 1.0, "trim_monotonic": 0.0}

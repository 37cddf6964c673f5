"""Every judged figure has its edges: each row of the default spec, each side of its limit.

1. Every row, every side (gate "spec rows"): a figure just past the limit FAILs, one just inside
   PASSes, one exactly at it PASSes (FAILs on a ``strict`` row); an absent entry is "not measured"
   and an entry with failed runs is "runs failed", neither PASS nor met; a row without a limit is
   "info" when measured and never PASS. Figures go in as the benches write them (SI, a dict).
2. One item alone (gate "spec rows"): of several corners reduced by the benches' own ``_row``,
   one item past the limit (first, in the middle, last) FAILs the row, and the row names it.
3. Limits the requirements comparison does not hold (gate "spec limits held"): a table here of
   those limits with the source of each, checked against the spec file; with ``compare`` it holds
   every limit of every limited row.
4. Mutation check (gate "spec limits held"): each limit of a copy of the spec loosened, tightened
   and its strictness flipped is reported by ``limit_report`` (``compare`` plus the table), the
   same function the plain test runs.

Every limit is read from specs/bias_top.yaml; none is retyped here except in the table of item 3,
which exists to hold the spec file to the sources named beside each value.
"""
from __future__ import annotations

import copy
import functools
import math
import re
from pathlib import Path

import pytest
import yaml

from bias_sizer.benches import measure as M
from bias_sizer.kit.binding import ToolError
from bias_sizer.specs import brief as B
from bias_sizer.specs.table import RUNS_FAILED, Row, check, load_spec

REPO = Path(__file__).resolve().parents[1]
SPEC = REPO / "specs" / "bias_top.yaml"
ROWS = load_spec(SPEC).rows
REL = 1e-3          # "just past" / "just inside": one part in a thousand of the limit
ZERO_STEP = 1e-3    # ... or, for a limit of 0, one unit of the last printed digit (row's unit)


# ---------------------------------------------------------------------------------------------
# helpers
# ---------------------------------------------------------------------------------------------
def _limited(row: Row) -> bool:
    return row.min is not None or row.max is not None


def _discrete(row: Row) -> bool:
    """A bool row (0 or 1) or a count: no figure lies strictly inside a limit of 1 (bool) or 0
    (count), so the limit itself is the passing figure of that side."""
    return row.unit in ("bool", "count")


def _bounds(row: Row) -> list[str]:
    return [b for b in ("min", "max") if getattr(row, b) is not None]


def _step(row: Row, limit: float) -> float:
    """The distance of 'just past' and 'just inside' in the row's unit."""
    if row.unit == "bool":
        return 1.0                      # a bool row past its limit 1 is 0
    if limit == 0:
        return 1.0 if row.unit == "count" else ZERO_STEP   # one violation; else 1e-3 of the unit
    return abs(limit) * REL


def _toward_past(bound: str, row: Row | None = None) -> float:
    """+1 when 'past' is above the limit (a max), -1 when below (a min). A range row is the other
    way round: its covered range falls short of a bound (a low end above the min) to be past it."""
    sign = 1.0 if bound == "max" else -1.0
    return -sign if row is not None and row.stat == "range" else sign


def _worst(key: str) -> str:
    """The worst aggregate reduces the key's points to (benches.measure.row_worst)."""
    return M.row_worst(key)


def _entry(row: Row, figure: float, where: str) -> dict:
    """A measured entry in the form the benches write, for a figure in the row's unit (SI = figure
    / scale): value and where; on a key reduced 'far:' from a nominal also min/max with their
    wheres, the other end twice as far from the nominal on the other side, so that the entry's
    value and where (the farthest point) are that other end and the row must read its own stat."""
    si = figure / row.scale
    entry = {"value": si, "where": where, "values": [{"value": si, "where": where}]}
    worst = _worst(row.key)
    if worst.startswith("far:"):
        nominal = float(worst.split(":")[1])
        other, other_where = nominal + 2 * (nominal - si), "the far point on the other side"
        lo, hi = sorted([(si, where), (other, other_where)])
        far = max((si, where), (other, other_where), key=lambda p: abs(p[0] - nominal))
        entry.update({"value": far[0], "where": far[1], "min": lo[0], "min_where": lo[1],
                      "max": hi[0], "max_where": hi[1]})
        entry["values"].append({"value": other, "where": other_where})
    return entry


def _range_entry(row: Row, lo: float, hi: float, where: str) -> dict:
    """A range entry (supply, information ranges) in the row's unit: min/max and where, in SI."""
    return {"min": lo / row.scale, "max": hi / row.scale, "where": where}


DEFAULT = load_spec(SPEC)     # read once: check() does not change the spec


def _verdict(row: Row, measured: dict):
    return next(v for v in check(DEFAULT, measured) if v.row.id == row.id)


# ---------------------------------------------------------------------------------------------
# 1. every row, every side
# ---------------------------------------------------------------------------------------------
def _side_cases():
    """(row, bound, case) for every side of every limited row: past, inside (not on a discrete
    row), at."""
    out = []
    for row in ROWS:
        for bound in _bounds(row):
            for case in ("past", "inside", "at"):
                if case == "inside" and _discrete(row):
                    continue
                out.append(pytest.param(row, bound, case, id=f"{row.id}-{bound}-{case}"))
    return out


SIDE_CASES = _side_cases()


def _side_figure(row: Row, bound: str, case: str) -> float:
    limit = getattr(row, bound)
    if case == "at":
        return limit
    if row.unit == "bool":
        return 0.0 if case == "past" else 1.0
    sign = _toward_past(bound, row) * (1 if case == "past" else -1)
    return limit + sign * _step(row, limit)


def _side_measured(row: Row, bound: str, case: str, where: str) -> dict:
    """The measured dict of one side case. A range row: the tested end moved, the other end 1 %
    beyond its own limit (covered with room), so the margin is the tested end's."""
    x = _side_figure(row, bound, case)
    if row.stat == "range":
        other = "max" if bound == "min" else "min"
        o = getattr(row, other)
        o_fig = None if o is None else o - _toward_past(other, row) * abs(o) * 0.01
        lo, hi = (x, o_fig) if bound == "min" else (o_fig, x)
        return {row.key: _range_entry(row, lo, hi, where)}
    return {row.key: _entry(row, x, where)}


def _expected(row: Row, case: str) -> str:
    if case == "past":
        return "FAIL"
    if case == "at" and row.strict:
        return "FAIL"
    return "PASS"


@pytest.mark.edge("spec rows")
@pytest.mark.parametrize("row, bound, case", SIDE_CASES)
def test_every_side_status_and_where(row, bound, case):
    """Past: FAIL; inside: PASS; at: PASS (FAIL on a strict row); the where is carried."""
    where = f"{row.id} {bound} {case} corner"
    v = _verdict(row, _side_measured(row, bound, case, where))
    want = _expected(row, case)
    assert v.status == want, (f"{row.id} ({row.limit_text} {row.unit}): {case} {bound} figure "
                              f"{_side_figure(row, bound, case)!r} gave {v.status}, not {want}")
    assert v.met == (want == "PASS")
    assert where in v.where, f"{row.id}: where {v.where!r} does not carry {where!r}"
    if row.stat != "range":
        assert v.value == pytest.approx(_side_figure(row, bound, case), rel=1e-12, abs=1e-15)


@pytest.mark.edge("spec rows")
@pytest.mark.parametrize("row, bound, case", SIDE_CASES)
def test_every_side_margin_sign(row, bound, case):
    """The margin (distance to the nearest limit, negative = violated) is negative past the
    limit, zero at it and positive inside it, in the row's unit."""
    v = _verdict(row, _side_measured(row, bound, case, "corner"))
    m = v.margin
    assert m is not None, f"{row.id}: no margin for a measured figure"
    if case == "past":
        assert m < 0, f"{row.id} {bound}: margin {m!r} past the limit is not negative ({v.status})"
    elif case == "inside":
        assert m > 0, f"{row.id} {bound}: margin {m!r} inside the limit is not positive ({v.status})"
    else:
        assert m == pytest.approx(0.0, abs=1e-12), f"{row.id} {bound}: margin {m!r} at the limit is not 0"


def _row_params(rows):
    return [pytest.param(r, id=r.id) for r in rows]


def _inside_figure(row: Row) -> float:
    """A figure inside every limit of a limited row: the middle of a window, 1 % of the bound
    inside it (0.01 of the unit for a limit of 0), or the limit of a discrete row."""
    if row.min is not None and row.max is not None:
        return (row.min + row.max) / 2
    bound = _bounds(row)[0]
    limit = getattr(row, bound)
    if _discrete(row):
        return limit
    return limit - _toward_past(bound) * (abs(limit) * 0.01 if limit != 0 else 0.01)


@pytest.mark.edge("spec rows")
@pytest.mark.parametrize("row", _row_params(ROWS))
def test_absent_entry_is_not_measured(row):
    """No entry, and the entry the benches write for a key without data (``_row`` of no points,
    NaN), are 'not measured'. A range of NaN ends (what the supply row gets out of regulation) is
    no figure: neither PASS nor met, and on an information row 'not measured' as a NaN is there."""
    v = _verdict(row, {})
    assert v.status == "not measured" and not v.met and v.value is None
    if row.stat == "range":
        nan = float("nan")
        v = _verdict(row, {row.key: {"min": nan, "max": nan, "where": "not regulated"}})
        assert v.status != "PASS" and not v.met, f"{row.id}: a range of NaN ends is {v.status}"
        if not _limited(row):
            assert v.status == "not measured", f"{row.id}: a range of NaN ends is {v.status}"
    else:
        v = _verdict(row, {row.key: M._row([], _worst(row.key))})
        assert v.status == "not measured" and not v.met and v.value is None


@pytest.mark.edge("spec rows")
@pytest.mark.parametrize("row", _row_params(ROWS))
def test_failed_runs_are_runs_failed_whatever_the_figure(row):
    """An entry with failed runs (its figure inside every limit) is 'runs failed', not met, with the
    first failure as where and the count of the others."""
    failed = [f"{row.id}: ss/wcs/wcs run failed (timestep too small)", "ff/bcs/bcs run failed"]
    if row.stat == "range":
        lo = row.min if row.min is not None else 1.0
        hi = row.max if row.max is not None else 2.0
        entry = _range_entry(row, lo - abs(lo) * 0.01, hi + abs(hi) * 0.01, "range")
    else:
        entry = _entry(row, _inside_figure(row) if _limited(row) else 1.0, "corner")
    v = _verdict(row, {row.key: dict(entry, failed=failed)})
    assert v.status == RUNS_FAILED and v.status != "PASS" and not v.met
    assert v.where.startswith(failed[0]) and "(+1 more)" in v.where


INFO_ROWS = [r for r in ROWS if not _limited(r)]


@pytest.mark.edge("spec rows")
@pytest.mark.parametrize("row", _row_params(INFO_ROWS))
def test_info_row_measured_is_info_never_pass(row):
    """A row without a limit: 'info' when measured (met, no margin), whatever the figure."""
    for figure in (-1e6, 0.0, 1e6):
        where = f"{row.id} at {figure:g}"
        if row.stat == "range":
            measured = {row.key: _range_entry(row, figure, figure + 1.0, where)}
        else:
            measured = {row.key: _entry(row, figure, where)}
        v = _verdict(row, measured)
        assert v.status == "info", f"{row.id}: a measured information row is {v.status}, not info"
        assert v.met and v.margin is None and where in v.where


def test_the_side_cases_cover_every_row():
    """Every row of the spec is in items 1's cases: a limited row on each side, an information
    row as such (plain check of the parametrisation, not an edge case)."""
    sided = {(p.values[0].id, p.values[1]) for p in SIDE_CASES}
    assert sided == {(r.id, b) for r in ROWS for b in _bounds(r)}
    assert {r.id for r in INFO_ROWS} | {r for r, _ in sided} == {r.id for r in ROWS}
    assert any(r.strict for r in ROWS) and any(r.stat == "range" and _limited(r) for r in ROWS)


# ---------------------------------------------------------------------------------------------
# 2. one item alone, through the benches' reduction
# ---------------------------------------------------------------------------------------------
REDUCED = [r for r in ROWS if _limited(r) and r.stat in ("min", "max")]
POSITIONS = {"first": 0, "middle": 2, "last": 4}


def _alone_cases():
    out = []
    for row in REDUCED:
        for bound in _bounds(row):
            for kind in ("past", "at"):
                if kind == "at" and _discrete(row):
                    continue       # a discrete row's limit is also its inside figure: no 'alone'
                for pos in POSITIONS:
                    out.append(pytest.param(row, bound, kind, pos, id=f"{row.id}-{bound}-{kind}-{pos}"))
    return out


def _inside_points(row: Row, bound: str) -> list[float]:
    """Four figures inside the bound at 0.1 %, 0.5 %, 1 % and 2 % of it (of one unit for a limit
    of 0; a bool row: 1), in the row's unit."""
    limit = getattr(row, bound)
    if row.unit == "bool":
        return [1.0] * 4
    unit = abs(limit) if limit != 0 else 1.0
    return [limit - _toward_past(bound) * unit * f for f in (0.001, 0.005, 0.01, 0.02)]


@pytest.mark.edge("spec rows")
@pytest.mark.parametrize("row, bound, kind, pos", _alone_cases())
def test_one_item_alone_past_the_limit(row, bound, kind, pos):
    """Five corners with distinct wheres, reduced by ``measure._row`` with the worst ``aggregate``
    uses for the key; one item past the limit (or exactly at it) among items inside. Past: FAIL.
    At: FAIL on a strict row, PASS otherwise. Either way the row names that item."""
    assert row.key in M.ROW_KEYS, f"{row.id}: key {row.key} is not reduced by aggregate"
    limit = getattr(row, bound)
    odd = _side_figure(row, bound, "past") if kind == "past" else limit
    figures = _inside_points(row, bound)
    figures.insert(POSITIONS[pos], odd)
    wheres = [f"corner {k}: {row.id} item {k}" for k in range(5)]
    points = [(x / row.scale, w) for x, w in zip(figures, wheres)]
    entry = M._row(points, _worst(row.key))
    v = _verdict(row, {row.key: entry})
    want = "FAIL" if kind == "past" or row.strict else "PASS"
    assert v.status == want, (f"{row.id}: {kind} item {odd!r} {pos} of {figures} (worst "
                              f"{_worst(row.key)!r}) gave {v.status}, not {want}")
    assert v.where == wheres[POSITIONS[pos]], (f"{row.id}: the verdict names {v.where!r}, not the "
                                               f"{kind} item {wheres[POSITIONS[pos]]!r}")
    assert v.value == pytest.approx(odd, rel=1e-12, abs=1e-15)
    assert (v.margin < 0) if kind == "past" else v.margin == pytest.approx(0.0, abs=1e-12)


def test_every_reduced_row_has_its_alone_cases():
    """Plain check of item 2's parametrisation: each reduced limited row on each side."""
    have = {(p.values[0].id, p.values[1]) for p in _alone_cases()}
    assert have == {(r.id, b) for r in REDUCED for b in _bounds(r)} and len(REDUCED) >= 15


# ---------------------------------------------------------------------------------------------
# 3. limits the requirements comparison does not hold
# ---------------------------------------------------------------------------------------------
# (row id, bound, value in the row's unit, strict, where the value comes from)
TABLE = (
    ("trim_monotonic", "min", 0.0, True,
     "the trim DACs' limit as the row states it: monotonic at every corner, every code step rising (> 0 LSB)"),
    ("trim_range", "min", 0.0, True,
     "the trim DACs' limit as the row states it: the range covers the worst corner, a reach beyond the target (> 0 %)"),
    ("ripple_vref", "max", 1.0, True,
     "the ripple limit on Vref as the row states it: '< 1 %', less than, so a figure at 1 % fails"),
    ("pd_current", "max", 1.0, False,
     "the power-down limit the row states; README, 'Results of the default design': <= 1 uA"),
    ("lvs", "min", 1.0, False,
     "the requirements, use case 5 (Layout): the kit's LVS is clean, a match (bool 1)"),
    ("guard_rings", "min", 1.0, False,
     "the requirements, use case 5 (Layout): a script checks the guard rings and shields (bool 1)"),
)
STRICT_WORDS = r"\bless than\b|\bmore than\b|\bfewer than\b|(?<![≤≥])[<>](?!=)"


def _compare_held(text: str) -> set[str]:
    """Spec entries ('row.<id>.<attr>') the requirements comparison fixes."""
    return {e for f in B.FIGURES for e, _ in (f.entries(text) or []) if e.startswith("row.")}


def _same(a, b) -> bool:
    return a is not None and b is not None and math.isclose(a, b, rel_tol=1e-9, abs_tol=1e-12)


def unheld(spec, text: str) -> list[str]:
    """Entries of limited rows that no holder fixes: a bound neither ``compare`` nor the table
    holds, or a strictness none of ``compare``, the table or the inclusive rule holds (the rule:
    a bound ``compare`` fixes from words other than 'less than' is inclusive)."""
    held = _compare_held(text) | {f"row.{r}.{b}" for r, b, *_ in TABLE} | {f"row.{r}.strict" for r, *_ in TABLE}
    out = []
    for row in spec.rows:
        for b in _bounds(row):
            if f"row.{row.id}.{b}" not in held:
                out.append(f"row.{row.id}.{b}")
        if _limited(row) and f"row.{row.id}.strict" not in held \
                and not any(f"row.{row.id}.{b}" in _compare_held(text) for b in _bounds(row)):
            out.append(f"row.{row.id}.strict")
    return out


def table_report(spec, text: str | None = None) -> list[str]:
    """Entries of ``spec`` that differ from the table of this file or from the inclusive rule, and
    entries held by nothing; each line starts with the entry ('row.<id>.<attr>')."""
    text = B.read_brief() if text is None else text
    rows = {r.id: r for r in spec.rows}
    out = []
    for rid, bound, value, strict, _source in TABLE:
        row = rows.get(rid)
        if row is None:
            out.append(f"row.{rid}.{bound}: row missing (the table holds {value})")
            continue
        if not _same(getattr(row, bound), value):
            out.append(f"row.{rid}.{bound}: spec {getattr(row, bound)!r}, the table {value!r}")
        if row.strict != strict:
            out.append(f"row.{rid}.strict: spec {row.strict!r}, the table {strict!r}")
        other = "max" if bound == "min" else "min"
        if getattr(row, other) is not None and f"row.{rid}.{other}" not in _compare_held(text):
            out.append(f"row.{rid}.{other}: spec {getattr(row, other)!r}, the table holds no {other}")
    held = _compare_held(text)
    table_ids = {r for r, *_ in TABLE}
    for row in spec.rows:
        if row.id in table_ids or f"row.{row.id}.strict" in held:
            continue
        if any(f"row.{row.id}.{b}" in held for b in _bounds(row)) and row.strict:
            out.append(f"row.{row.id}.strict: spec True, the requirements' figure is inclusive")
    out += [f"{e}: held by nothing" for e in unheld(spec, text)]
    return out


def limit_report(spec, text: str | None = None) -> list[str]:
    """Every limit holder at once: the requirements comparison's differences and the table's."""
    text = B.read_brief() if text is None else text
    return [f"{d.entry}: {d.line()}" for d in B.compare(spec, text)] + table_report(spec, text)


def _reported(report: list[str], entry: str) -> bool:
    return any(line.split(":")[0] == entry for line in report)


@pytest.mark.edge("spec limits held")
def test_rows_the_comparison_does_not_hold_are_the_table():
    """Computed: the limited rows' bounds ``compare`` does not fix are exactly the table's rows
    (the six named ones among them)."""
    spec, text = load_spec(SPEC), B.read_brief()
    held = _compare_held(text)
    free = {(r.id, b) for r in spec.rows for b in _bounds(r) if f"row.{r.id}.{b}" not in held}
    assert free == {(r, b) for r, b, *_ in TABLE}, free ^ {(r, b) for r, b, *_ in TABLE}
    assert {"lvs", "guard_rings", "ripple_vref", "pd_current", "trim_monotonic", "trim_range"} \
        <= {r for r, _ in free}
    assert all(src.strip() for *_, src in TABLE)


@pytest.mark.edge("spec limits held")
@pytest.mark.parametrize("rid, bound, value, strict, source", [pytest.param(*t, id=t[0]) for t in TABLE])
def test_spec_file_has_exactly_the_table_limit(rid, bound, value, strict, source):
    """The spec file's row has the table's bound and strictness, and no bound the table does not
    hold (source: see the table)."""
    lines = [ln for ln in table_report(load_spec(SPEC)) if ln.startswith(f"row.{rid}.")]
    assert lines == [], f"{rid} ({source}): {lines}"


@pytest.mark.edge("spec limits held")
def test_default_spec_is_held_by_every_holder():
    """The plain test of the holders: no difference from the requirements, none from the table."""
    report = limit_report(load_spec(SPEC))
    assert report == [], report


@pytest.mark.edge("spec limits held")
def test_table_and_comparison_hold_every_limited_row(tmp_path):
    """Every bound and strictness of every limited row has a holder; a new limited row without
    one is reported (a copy of the spec with an added row)."""
    spec, text = load_spec(SPEC), B.read_brief()
    assert unheld(spec, text) == []
    limited = {r.id for r in spec.rows if _limited(r)}
    holders = {e.split(".")[1] for e in _compare_held(text)} | {r for r, *_ in TABLE}
    assert limited <= holders, limited - holders
    # strictness: the requirements write 'less than' exactly where compare fixes a strict row
    strict_entries = [e for f in B.FIGURES for e, v in (f.entries(text) or []) if e.endswith(".strict") and v]
    assert len(re.findall(STRICT_WORDS, text)) == len(strict_entries), strict_entries
    doc = yaml.safe_load(SPEC.read_text())
    doc["rows"].append({"id": "iq_twice", "uc": 1, "text": "a new limited row", "unit": "uA",
                        "scale": 1.0e6, "max": 200, "brief": "(none)", "measure": {"key": "iq_a", "stat": "max"}})
    path = tmp_path / "spec_new_row.yaml"
    path.write_text(yaml.safe_dump(doc))
    report = limit_report(load_spec(path), text)
    assert _reported(report, "row.iq_twice.max") and _reported(report, "row.iq_twice.strict"), report


# ---------------------------------------------------------------------------------------------
# 4. mutation check
# ---------------------------------------------------------------------------------------------
def _moved(raw: float, bound: str, way: str, unit: str) -> float:
    """A limit loosened or tightened: x1.001 / x0.999 of its size, or one unit for a limit of 0 or
    a bool limit."""
    loosen = way == "loosened"
    up = (bound == "max") == loosen          # loosening a max or tightening a min raises it
    if raw == 0 or unit == "bool":
        return raw + (1 if up else -1)
    return raw + (1 if up else -1) * abs(raw) * 1e-3


def _mutations():
    out = []
    for row in ROWS:
        if not _limited(row):
            continue
        for bound in _bounds(row):
            for way in ("loosened", "tightened"):
                out.append(pytest.param(row.id, bound, way, id=f"{row.id}-{bound}-{way}"))
        out.append(pytest.param(row.id, "strict", "flipped", id=f"{row.id}-strict-flipped"))
    return out


@functools.cache
def _spec_doc() -> dict:
    return yaml.safe_load(SPEC.read_text())


_CONTROL: list[list[str]] = []


def _control_report(tmp_path_factory) -> list[str]:
    """``limit_report`` of the unchanged spec written the way the mutated copies are (once)."""
    if not _CONTROL:
        path = tmp_path_factory.mktemp("control") / "spec_control.yaml"
        path.write_text(yaml.safe_dump(_spec_doc()))
        _CONTROL.append(limit_report(load_spec(path)))
    return _CONTROL[0]


@pytest.mark.edge("spec limits held")
@pytest.mark.parametrize("rid, attr, way", _mutations())
def test_a_moved_limit_is_reported(tmp_path, tmp_path_factory, rid, attr, way):
    """A copy of the spec with one limit moved (or its strictness flipped) is reported by
    ``limit_report`` under that entry; the unchanged copy, written the same way, is not."""
    entry = f"row.{rid}.{attr}"
    base = _control_report(tmp_path_factory)
    assert not _reported(base, entry), f"{entry} is reported before any change: {base}"
    new = copy.deepcopy(_spec_doc())
    raw = next(r for r in new["rows"] if r["id"] == rid)
    if attr == "strict":
        raw["strict"] = not raw.get("strict", False)
    else:
        old = raw[attr]
        raw[attr] = _moved(float(old), attr, way, raw.get("unit", ""))
    path = tmp_path / "spec_moved.yaml"
    path.write_text(yaml.safe_dump(new))
    try:
        spec = load_spec(path)
    except ToolError as exc:
        assert f"'{rid}'" in str(exc), (f"{entry} {way}: load_spec refused the copy (which counts as "
                                        f"caught) but for another reason: {exc}")
        return
    report = limit_report(spec)
    assert _reported(report, entry), (f"{entry} {way} ({raw.get(attr)!r}) went unnoticed by the "
                                      f"requirements comparison and the table: {report}")


def test_mutations_cover_every_limited_row():
    """Plain check of item 4's parametrisation: each bound moved both ways, each strictness flipped."""
    got = {p.values for p in _mutations()}
    for row in ROWS:
        if _limited(row):
            assert (row.id, "strict", "flipped") in got
            for b in _bounds(row):
                assert {(row.id, b, "loosened"), (row.id, b, "tightened")} <= got

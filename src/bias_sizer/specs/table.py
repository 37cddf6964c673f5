"""The one specification table and its checker.

``specs/<design>.yaml`` holds the rows (limit, unit, the brief's figure, the paper's figure). Every
limit of the default spec is the brief's own figure (``specs/brief.py`` reads the brief and compares);
nothing revises or eases a limit, and a variant spec states its own targets. :func:`check` holds
measured figures against it and :func:`format_table` prints row, limit, ours (worst case and where),
margin, brief, paper and the status for one or more views (schematic, extracted).

Statuses: PASS, FAIL (a measured figure past its limit), ``runs failed`` (a run that failed, did not
converge or left the circuit out of regulation: no figure, never a PASS and never a caught fault),
``not measured`` and ``info`` (a row without a limit, printed beside the others).
"""
from __future__ import annotations

import math
from dataclasses import dataclass
from pathlib import Path

import yaml

from ..kit.binding import ToolError
from . import schema

STATS = ("min", "max", "value", "range")
TOP_KEYS = ("design", "rows", "extends", "limits")
ROW_KEYS = ("id", "uc", "text", "unit", "min", "max", "strict", "scale", "brief", "paper", "measure",
            "target")
RUNS_FAILED = "runs failed"


@dataclass(frozen=True)
class Row:
    """One specification row; limits are in ``unit`` (measured SI values are multiplied by ``scale``,
    which follows from the unit: specs/schema.py). ``target``: the design key the row's window is
    centred on (vref_v, imaster_a, icopy_a), '' for a row that is its limit alone."""

    id: str
    uc: int
    text: str
    unit: str
    key: str
    stat: str
    min: float | None = None
    max: float | None = None
    scale: float = 1.0
    brief: str = ""
    paper: str = ""
    strict: bool = False     # the brief writes "less than": a figure at the limit FAILs
    target: str = ""

    @property
    def limit_text(self) -> str:
        lo, hi = (">", "<") if self.strict else (">=", "<=")
        if self.min is not None and self.max is not None:
            return f"{_fmt(self.min)}..{_fmt(self.max)}" + (" (open)" if self.strict else "")
        if self.min is not None:
            return f"{lo} {_fmt(self.min)}"
        if self.max is not None:
            return f"{hi} {_fmt(self.max)}"
        return "report"

    def within(self, value: float) -> bool:
        """True when ``value`` (in the row's unit) meets every limit of the row."""
        if self.strict:
            return ((self.min is None or value > self.min) and (self.max is None or value < self.max))
        return (self.min is None or value >= self.min) and (self.max is None or value <= self.max)


@dataclass
class Spec:
    """A validated spec: ``design`` holds every key of specs/schema.py, typed, in its unit, with
    the brief's figure where the file leaves a key out; ``rows`` the table."""

    path: Path
    design: dict
    rows: list[Row]

    def row(self, row_id: str) -> Row:
        for r in self.rows:
            if r.id == row_id:
                return r
        raise ToolError(f"{self.path}: no row '{row_id}'")

    def target_text(self, row: Row) -> str:
        """The row's own target: its design value and the window the rows centred on it give
        ('0.55 V +-5 %'), else its limit with the unit."""
        if not row.target:
            return f"{row.limit_text} {row.unit}".strip() if row.min is not None or row.max is not None \
                else "(reported)"
        centre = float(self.design[row.target]) * row.scale
        sibs = [r for r in self.rows if r.target == row.target]
        lo = min((r.min for r in sibs if r.min is not None), default=None)
        hi = max((r.max for r in sibs if r.max is not None), default=None)
        dn = None if lo is None else (centre - lo) / centre * 100
        up = None if hi is None else (hi - centre) / centre * 100
        if dn is not None and up is not None and math.isclose(dn, up, rel_tol=1e-6, abs_tol=1e-9):
            tol = f"+-{dn:.3g} %"
        else:
            tol = " ".join(t for t in (f"-{dn:.3g} %" if dn is not None else "",
                                       f"+{up:.3g} %" if up is not None else "") if t)
        return f"{_fmt(centre)} {row.unit} {tol}".strip()


def _fmt(x: float) -> str:
    if x is None or (isinstance(x, float) and math.isnan(x)):
        return "-"
    if x == 0 or 1e-3 <= abs(x) < 1e5:
        return f"{x:.4g}"
    return f"{x:.3e}"


def load_spec(path: str | Path) -> Spec:
    """Read and validate a spec file against specs/schema.py; any defect is a one-line
    :class:`ToolError` (the CLI: exit code 2)."""
    path = Path(path)
    if not path.is_file():
        raise ToolError(f"spec file {path} not found")
    doc = _read_yaml(path)
    if isinstance(doc, dict) and "revisions" in doc:
        raise ToolError(f"spec file {path}: 'revisions' is not accepted: every limit is the brief's "
                        f"figure (a variant spec states its own targets)")
    if isinstance(doc, dict) and "extends" in doc:
        doc = _extend(path, doc)
    if not isinstance(doc, dict) or not isinstance(doc.get("rows"), list) or not doc["rows"]:
        raise ToolError(f"spec file {path} has no 'rows' list")
    unknown = sorted(set(doc) - set(TOP_KEYS))
    if unknown:
        raise ToolError(f"spec file {path}: unknown key(s) {', '.join(unknown)} (known: {', '.join(TOP_KEYS)})")
    design = schema.normalise_design(doc.get("design") or {}, path)
    rows, seen = [], set()
    for i, raw in enumerate(doc["rows"]):
        row = _row(raw, i, path, design)
        if row.id in seen:
            raise ToolError(f"spec file {path}: duplicate row '{row.id}'")
        seen.add(row.id)
        rows.append(row)
    _check_rows_against_design(rows, design, path)
    return Spec(path, design, rows)


def _read_yaml(path: Path):
    try:
        return yaml.safe_load(path.read_text())
    except yaml.YAMLError as exc:
        raise ToolError(f"spec file {path} is not valid YAML: {str(exc).splitlines()[0]}") from None


def _row(raw, i: int, path: Path, design: dict) -> Row:
    if not isinstance(raw, dict) or "id" not in raw or "measure" not in raw:
        raise ToolError(f"spec file {path}: row {i + 1} needs 'id' and 'measure'")
    rid = str(raw["id"])
    bad_keys = sorted(set(raw) - set(ROW_KEYS))
    if bad_keys:
        raise ToolError(f"spec file {path}: row '{rid}' has unknown key(s) {', '.join(bad_keys)}")
    meas = raw["measure"]
    if not isinstance(meas, dict) or "key" not in meas or meas.get("stat", "value") not in STATS:
        raise ToolError(f"spec file {path}: row '{rid}' needs measure.key and a stat in {STATS}")
    unit = str(raw.get("unit", ""))
    scale = schema.row_scale(rid, unit, meas["key"], raw.get("scale"), path)
    target = str(raw.get("target", ""))
    if target and target not in schema.FIELDS:
        raise ToolError(f"spec file {path}: row '{rid}' target '{target}' is no design key")
    lo = schema.row_limit(raw.get("min"), rid, "min", unit, path)
    hi = schema.row_limit(raw.get("max"), rid, "max", unit, path)
    if lo is not None and hi is not None and lo > hi:
        raise ToolError(f"spec file {path}: row '{rid}' limits inverted: min {lo:g} is above max {hi:g} {unit}")
    try:
        text = str(raw.get("text", rid)).format(**design)
    except (KeyError, ValueError, IndexError) as exc:
        raise ToolError(f"spec file {path}: row '{rid}' text names no design key ({exc})") from None
    uc = raw.get("uc", 0)
    if isinstance(uc, bool) or not isinstance(uc, int) or not 0 <= uc <= 5:
        raise ToolError(f"spec file {path}: row '{rid}' uc must be a use case 1..5 (0: none), got {uc!r}")
    return Row(id=rid, uc=uc, text=text, unit=unit, key=meas["key"],
               stat=meas.get("stat", "value"), min=lo, max=hi, scale=scale,
               brief=str(raw.get("brief", "")), paper=str(raw.get("paper", "")),
               strict=bool(raw.get("strict", False)), target=target)


def _check_rows_against_design(rows: list[Row], design: dict, path: Path) -> None:
    """The supply row is the design's supply range; a row centred on a design value holds it."""
    for r in rows:
        if r.key == "supply_ok_v" and not (_same(r.min, design["vdd_min_v"]) and _same(r.max, design["vdd_max_v"])):
            raise ToolError(f"spec file {path}: row '{r.id}' limits {_fmt(r.min)}..{_fmt(r.max)} V differ from "
                            f"design.vdd_min_v..vdd_max_v {design['vdd_min_v']:g}..{design['vdd_max_v']:g} V")
        if r.target:
            centre = float(design[r.target]) * r.scale
            if not ((r.min is None or r.min <= centre) and (r.max is None or centre <= r.max)):
                raise ToolError(f"spec file {path}: row '{r.id}' window {r.limit_text} {r.unit} does not hold "
                                f"its target design.{r.target} = {_fmt(centre)} {r.unit} (a variant states "
                                f"its own limits)")


def _same(a: float | None, b: float) -> bool:
    return a is not None and math.isclose(a, b, rel_tol=1e-9, abs_tol=1e-12)


def _extend(path: Path, doc: dict) -> dict:
    """A variant spec: ``extends: <base file>``, ``design:`` overrides, ``limits: {row: {min, max}}``.

    Variants change design targets (e.g. Vref 0.55 V) and state the limits that follow from them;
    the base's rows stay. The brief's and the paper's figures are printed for the brief's own spec
    only (``specs/brief.py``: a spec that differs from the brief prints its own targets instead).
    """
    base_path = (path.parent / str(doc["extends"])).resolve()
    if not base_path.is_file():
        raise ToolError(f"spec file {path}: base {base_path} not found")
    base = _read_yaml(base_path)
    if not isinstance(base, dict):
        raise ToolError(f"spec file {path}: base {base_path} is not a spec")
    if "extends" in base:
        base = _extend(base_path, base)
    extra = sorted(set(doc) - {"extends", "design", "limits"})
    if extra:
        raise ToolError(f"spec file {path}: unknown key(s) {', '.join(extra)} in a variant "
                        f"(known: extends, design, limits)")
    overrides = doc.get("design") or {}
    if not isinstance(overrides, dict):
        raise ToolError(f"spec file {path}: 'design' must be a mapping")
    design = dict(base.get("design") or {})
    if isinstance(overrides.get("corners"), dict) and isinstance(design.get("corners"), dict):
        overrides = dict(overrides, corners={**design["corners"], **overrides["corners"]})
    design.update(overrides)
    limits = doc.get("limits") or {}
    if not isinstance(limits, dict):
        raise ToolError(f"spec file {path}: 'limits' must be a mapping of row ids")
    rows = []
    for raw in base.get("rows") or []:
        raw = dict(raw)
        for bound, value in (limits.get(raw.get("id")) or {}).items():
            if bound not in ("min", "max"):
                raise ToolError(f"spec file {path}: limits of '{raw['id']}' may set min or max only")
            raw[bound] = value
        rows.append(raw)
    unknown = set(limits) - {r.get("id") for r in rows}
    if unknown:
        raise ToolError(f"spec file {path}: limits for unknown rows {sorted(unknown)}")
    return {"design": design, "rows": rows}


# ---------------------------------------------------------------- checking
@dataclass
class Verdict:
    row: Row
    value: float | None      # in the row's unit (a range row: the low end)
    where: str
    status: str              # PASS, FAIL, runs failed, not measured, info
    high: float | None = None  # a range row: the high end

    @property
    def margin(self) -> float | None:
        """Distance to the nearest limit in the row's unit (negative = violated)."""
        if self.value is None:
            return None
        if self.row.stat == "range":   # the measured range must cover the limits: how far beyond each
            if self.high is None or math.isnan(self.value) or math.isnan(self.high):
                return None
            margins = ([self.row.min - self.value] if self.row.min is not None else []) + \
                ([self.high - self.row.max] if self.row.max is not None else [])
            return min(margins) if margins else None
        margins = []
        if self.row.min is not None:
            margins.append(self.value - self.row.min)
        if self.row.max is not None:
            margins.append(self.row.max - self.value)
        return min(margins) if margins else None

    @property
    def met(self) -> bool:
        """PASS, or an information row (no limit) that was measured."""
        return self.status in ("PASS", "info")


def _pick(entry, stat: str) -> tuple[float | None, str, tuple | None]:
    """Return (value, where, range) of a measured entry for a statistic.

    An entry is a number or a dict with 'value'/'min'/'max' and 'where'/'where_min'/'where_max'.
    """
    if entry is None:
        return None, "", None
    if isinstance(entry, (int, float)) and not isinstance(entry, bool):
        return float(entry), "", None
    if isinstance(entry, bool):
        return float(entry), "", None
    if not isinstance(entry, dict):
        raise ToolError(f"measured entry {entry!r} is neither a number nor a mapping")
    if stat == "range":
        lo, hi = entry.get("min"), entry.get("max")
        return None, entry.get("where", ""), (lo, hi) if lo is not None and hi is not None else None
    value = entry.get(stat, entry.get("value"))
    where = entry.get(f"where_{stat}", entry.get(f"{stat}_where", entry.get("where", "")))
    return (None if value is None else float(value)), str(where), None


def failed_runs(entry) -> list[str]:
    """Where the runs behind a measured entry failed (``entry['failed']``: a list of texts)."""
    if isinstance(entry, dict):
        return [str(x) for x in entry.get("failed") or []]
    return []


def check(spec: Spec, measured: dict) -> list[Verdict]:
    """Hold measured figures (SI values keyed by measure key) against every row of the spec.

    A row whose entry lists failed runs is ``runs failed`` (with the first failure as 'where'),
    whatever the runs that did finish gave: a figure over part of the conditions is no figure.
    """
    verdicts = []
    for row in spec.rows:
        entry = measured.get(row.key)
        value, where, rng = _pick(entry, row.stat)
        failed = failed_runs(entry)
        if failed:
            shown = None if value is None or math.isnan(value) else value * row.scale
            more = f" (+{len(failed) - 1} more)" if len(failed) > 1 else ""
            verdicts.append(Verdict(row, shown, failed[0] + more, RUNS_FAILED))
            continue
        if row.stat == "range":
            verdicts.append(_check_range(row, rng, where))
            continue
        if value is None or math.isnan(value):
            verdicts.append(Verdict(row, None, where, "not measured"))
            continue
        scaled = value * row.scale
        limited = row.min is not None or row.max is not None
        status = ("PASS" if row.within(scaled) else "FAIL") if limited else "info"
        verdicts.append(Verdict(row, scaled, where, status))
    return verdicts


def _check_range(row: Row, rng, where: str) -> Verdict:
    """A range row passes when the measured (lo, hi) covers the limit range."""
    if rng is None:
        return Verdict(row, None, where, "not measured")
    lo, hi = float(rng[0]) * row.scale, float(rng[1]) * row.scale
    limited = row.min is not None or row.max is not None
    if not limited and (math.isnan(lo) or math.isnan(hi)):
        return Verdict(row, None, where, "not measured")
    # a limited row with NaN ends (e.g. the supply row: no supply range regulated) FAILs below
    ok = (row.min is None or lo <= row.min + 1e-9) and (row.max is None or hi >= row.max - 1e-9)
    status = ("PASS" if ok else "FAIL") if limited else "info"
    return Verdict(row, lo, f"{_fmt(lo)}..{_fmt(hi)} {where}".strip(), status, hi)


def any_fail(verdicts_by_view: dict[str, list[Verdict]]) -> bool:
    """True when a row FAILs or its runs failed in some view ("not measured" is not a failure
    here: `verify` alone has no layout rows yet; the CI gate requires every row measured)."""
    return any(v.status in ("FAIL", RUNS_FAILED) for vs in verdicts_by_view.values() for v in vs)


def format_table(verdicts_by_view: dict[str, list[Verdict]], title: str = "", spec: Spec | None = None,
                 brief: bool | None = None) -> str:
    """Plain-text table: one line per row, the view columns side by side, then the row's own target
    (from ``spec``) and, for the brief's own spec only, the brief's and the paper's figures: a variant
    prints its own targets, never the brief's figures beside a design made for other ones
    (``specs/brief.py`` decides whether the spec is the brief's, unless ``brief`` says it)."""
    views = list(verdicts_by_view)
    first = verdicts_by_view[views[0]]
    show_brief = brief if brief is not None else (spec is None or is_brief_spec(spec))
    head = ["row", "limit", "unit"]
    for view in views:
        head += [f"ours ({view})", "worst at", "margin", "status"]
    head += ["target"] if spec is not None else []
    head += ["brief", "paper"] if show_brief else []
    lines = []
    for i, v0 in enumerate(first):
        r = v0.row
        cells = [r.id, r.limit_text, r.unit]
        for view in views:
            v = verdicts_by_view[view][i]
            cells += [_fmt(v.value) if v.value is not None else "-", v.where or "-",
                      _fmt(v.margin) if v.margin is not None else "-", v.status]
        cells += [spec.target_text(r)] if spec is not None else []
        cells += [r.brief, r.paper or "-"] if show_brief else []
        lines.append(cells)
    widths = [max(len(str(c)) for c in col) for col in zip(head, *lines)]
    out = [title] if title else []
    if not show_brief:
        out.append(f"(a spec of its own, not the brief's table: the target column holds its targets; the "
                   f"brief's and the paper's figures are printed beside the brief's spec only)")
    out.append("  ".join(h.ljust(w) for h, w in zip(head, widths)))
    out.append("  ".join("-" * w for w in widths))
    out += ["  ".join(str(c).ljust(w) for c, w in zip(cells, widths)) for cells in lines]
    counts = {s: sum(v.status == s for vs in verdicts_by_view.values() for v in vs)
              for s in ("PASS", "FAIL", RUNS_FAILED, "not measured", "info")}
    out.append("spec rows: " + ", ".join(f"{n} {s}" for s, n in counts.items()))
    return "\n".join(out)


def is_brief_spec(spec: Spec) -> bool:
    """True when every figure the brief states agrees with the spec (specs/brief.py)."""
    from .brief import compare, read_brief
    return not compare(spec, read_brief())

"""The one specification table and its checker.

``specs/<design>.yaml`` holds the rows (limit, unit, the brief's figure, the paper's figure) and the
milestone-1 revisions. :func:`check` holds measured figures against it and :func:`format_table`
prints row, limit, ours (worst case and where), margin, brief, paper, PASS/FAIL for one or more
views (schematic, extracted). Rows without a measurement print "not measured", never PASS.
"""
from __future__ import annotations

import math
from dataclasses import dataclass, field
from pathlib import Path

import yaml

from ..kit.binding import ToolError

STATS = ("min", "max", "value", "range")


@dataclass(frozen=True)
class Row:
    """One specification row; limits are in ``unit`` (measured SI values are multiplied by ``scale``)."""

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
    revised: str = ""

    @property
    def limit_text(self) -> str:
        if self.min is not None and self.max is not None:
            return f"{_fmt(self.min)}..{_fmt(self.max)}"
        if self.min is not None:
            return f">= {_fmt(self.min)}"
        if self.max is not None:
            return f"<= {_fmt(self.max)}"
        return "report"


@dataclass
class Spec:
    path: Path
    design: dict
    rows: list[Row]
    revisions: list[dict] = field(default_factory=list)

    def row(self, row_id: str) -> Row:
        for r in self.rows:
            if r.id == row_id:
                return r
        raise ToolError(f"{self.path}: no row '{row_id}'")


def _fmt(x: float) -> str:
    if x is None or (isinstance(x, float) and math.isnan(x)):
        return "-"
    if x == 0 or 1e-3 <= abs(x) < 1e5:
        return f"{x:.4g}"
    return f"{x:.3e}"


def _number(value, what: str, path: Path) -> float | None:
    if value is None:
        return None
    if isinstance(value, str):  # YAML 1.1 reads "1.0e6" as text
        try:
            value = float(value)
        except ValueError:
            pass
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ToolError(f"{path}: {what} must be a number, got {value!r}")
    return float(value)


def load_spec(path: str | Path) -> Spec:
    """Read and validate a spec file; any defect is a one-line :class:`ToolError`."""
    path = Path(path)
    if not path.is_file():
        raise ToolError(f"spec file {path} not found")
    try:
        doc = yaml.safe_load(path.read_text())
    except yaml.YAMLError as exc:
        raise ToolError(f"spec file {path} is not valid YAML: {str(exc).splitlines()[0]}") from None
    if isinstance(doc, dict) and "extends" in doc:
        doc = _extend(path, doc)
    if not isinstance(doc, dict) or not isinstance(doc.get("rows"), list) or not doc["rows"]:
        raise ToolError(f"spec file {path} has no 'rows' list")
    design = doc.get("design") or {}
    if not isinstance(design, dict):
        raise ToolError(f"spec file {path}: 'design' must be a mapping")
    _validate_design(design, path)
    rows, seen = [], set()
    for i, raw in enumerate(doc["rows"]):
        if not isinstance(raw, dict) or "id" not in raw or "measure" not in raw:
            raise ToolError(f"spec file {path}: row {i + 1} needs 'id' and 'measure'")
        rid = str(raw["id"])
        if rid in seen:
            raise ToolError(f"spec file {path}: duplicate row '{rid}'")
        seen.add(rid)
        meas = raw["measure"]
        if not isinstance(meas, dict) or "key" not in meas or meas.get("stat", "value") not in STATS:
            raise ToolError(f"spec file {path}: row '{rid}' needs measure.key and a stat in {STATS}")
        rows.append(Row(id=rid, uc=int(raw.get("uc", 0)), text=str(raw.get("text", rid)),
                        unit=str(raw.get("unit", "")), key=meas["key"], stat=meas.get("stat", "value"),
                        min=_number(raw.get("min"), f"row '{rid}' min", path),
                        max=_number(raw.get("max"), f"row '{rid}' max", path),
                        scale=_number(raw.get("scale", 1.0), f"row '{rid}' scale", path),
                        brief=str(raw.get("brief", "")), paper=str(raw.get("paper", ""))))
    revisions = doc.get("revisions") or []
    spec = Spec(path, design, rows, revisions)
    _apply_revisions(spec)
    return spec


def _extend(path: Path, doc: dict) -> dict:
    """A variant spec: ``extends: <base file>``, ``design:`` overrides, ``limits: {row: {min, max}}``.

    Variants change design targets (e.g. Vref 0.55 V) and the limits that follow from them; the
    base's rows, brief figures and milestone-1 revisions stay.
    """
    base_path = (path.parent / str(doc["extends"])).resolve()
    if not base_path.is_file():
        raise ToolError(f"spec file {path}: base {base_path} not found")
    base = yaml.safe_load(base_path.read_text())
    design = dict(base.get("design") or {})
    design.update(doc.get("design") or {})
    limits = doc.get("limits") or {}
    rows = []
    for raw in base["rows"]:
        raw = dict(raw)
        for bound, value in (limits.get(raw.get("id")) or {}).items():
            if bound not in ("min", "max"):
                raise ToolError(f"spec file {path}: limits of '{raw['id']}' may set min or max only")
            raw[bound] = value
        rows.append(raw)
    unknown = set(limits) - {r.get("id") for r in rows}
    if unknown:
        raise ToolError(f"spec file {path}: limits for unknown rows {sorted(unknown)}")
    revisions = [r for r in base.get("revisions") or [] if r.get("row") not in limits]
    return {"design": design, "rows": rows, "revisions": revisions}


_POSITIVE_DESIGN = ("vref_v", "imaster_a", "vdd_min_v", "vdd_nom_v", "vdd_max_v", "icopy_a",
                    "compliance_v")


def _validate_design(design: dict, path: Path) -> None:
    for key in _POSITIVE_DESIGN:
        if key in design:
            v = _number(design[key], f"design.{key}", path)
            if v <= 0:
                raise ToolError(f"spec file {path}: design.{key} must be positive, got {v:g}")
    if design.get("vdd_min_v", 0) > design.get("vdd_max_v", math.inf):
        raise ToolError(f"spec file {path}: design.vdd_min_v is above vdd_max_v")
    if design.get("temp_min_c", -math.inf) >= design.get("temp_max_c", math.inf):
        raise ToolError(f"spec file {path}: design.temp_min_c must be below temp_max_c")


def _apply_revisions(spec: Spec) -> None:
    """Apply milestone-1 revisions: each names row, bound (min/max), old, new and reason."""
    for rev in spec.revisions:
        for need in ("row", "bound", "old", "new", "reason"):
            if need not in rev:
                raise ToolError(f"{spec.path}: revision {rev} lacks '{need}'")
        if int(rev.get("milestone", 1)) != 1:
            raise ToolError(f"{spec.path}: limits may be revised only at milestone 1 ({rev['row']})")
        if len(str(rev["reason"]).strip()) < 40:
            raise ToolError(f"{spec.path}: revision of '{rev['row']}' needs a written engineering reason")
        row = spec.row(rev["row"])
        bound = rev["bound"]
        if bound not in ("min", "max") or getattr(row, bound) != float(rev["old"]):
            raise ToolError(f"{spec.path}: revision of '{row.id}' {bound}: old value {rev['old']} "
                            f"does not match the table ({getattr(row, bound)})")
        idx = spec.rows.index(row)
        spec.rows[idx] = Row(**{**row.__dict__, bound: float(rev["new"]),
                                "revised": f"M1: {bound} {rev['old']} -> {rev['new']}"})


# ---------------------------------------------------------------- checking
@dataclass
class Verdict:
    row: Row
    value: float | None      # in the row's unit
    where: str
    status: str              # PASS, FAIL, not measured, info

    @property
    def margin(self) -> float | None:
        """Distance to the nearest limit in the row's unit (negative = violated)."""
        if self.value is None:
            return None
        margins = []
        if self.row.min is not None:
            margins.append(self.value - self.row.min)
        if self.row.max is not None:
            margins.append(self.row.max - self.value)
        return min(margins) if margins else None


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


def check(spec: Spec, measured: dict) -> list[Verdict]:
    """Hold measured figures (SI values keyed by measure key) against every row of the spec."""
    verdicts = []
    for row in spec.rows:
        value, where, rng = _pick(measured.get(row.key), row.stat)
        if row.stat == "range":
            verdicts.append(_check_range(row, rng, where))
            continue
        if value is None or math.isnan(value):
            verdicts.append(Verdict(row, None, where, "not measured"))
            continue
        scaled = value * row.scale
        ok = True
        if row.min is not None and scaled < row.min:
            ok = False
        if row.max is not None and scaled > row.max:
            ok = False
        status = ("PASS" if ok else "FAIL") if (row.min is not None or row.max is not None) else "info"
        verdicts.append(Verdict(row, scaled, where, status))
    return verdicts


def _check_range(row: Row, rng, where: str) -> Verdict:
    """A range row passes when the measured (lo, hi) covers the limit range."""
    if rng is None:
        return Verdict(row, None, where, "not measured")
    lo, hi = float(rng[0]) * row.scale, float(rng[1]) * row.scale
    ok = (row.min is None or lo <= row.min + 1e-9) and (row.max is None or hi >= row.max - 1e-9)
    v = Verdict(row, lo, f"{_fmt(lo)}..{_fmt(hi)} {where}".strip(), "PASS" if ok else "FAIL")
    return v


def any_fail(verdicts_by_view: dict[str, list[Verdict]]) -> bool:
    return any(v.status == "FAIL" for vs in verdicts_by_view.values() for v in vs)


def format_table(verdicts_by_view: dict[str, list[Verdict]], title: str = "") -> str:
    """Plain-text table: one line per row, the view columns side by side."""
    views = list(verdicts_by_view)
    first = verdicts_by_view[views[0]]
    head = ["row", "limit", "unit"]
    for view in views:
        head += [f"ours ({view})", "worst at", "margin", "status"]
    head += ["brief", "paper", "revision"]
    lines = []
    for i, v0 in enumerate(first):
        r = v0.row
        cells = [r.id, r.limit_text, r.unit]
        for view in views:
            v = verdicts_by_view[view][i]
            cells += [_fmt(v.value) if v.value is not None else "-", v.where or "-",
                      _fmt(v.margin) if v.margin is not None else "-", v.status]
        cells += [r.brief, r.paper or "-", r.revised or "-"]
        lines.append(cells)
    widths = [max(len(str(c)) for c in col) for col in zip(head, *lines)]
    out = [title] if title else []
    out.append("  ".join(h.ljust(w) for h, w in zip(head, widths)))
    out.append("  ".join("-" * w for w in widths))
    out += ["  ".join(str(c).ljust(w) for c, w in zip(cells, widths)) for cells in lines]
    n_pass = sum(v.status == "PASS" for vs in verdicts_by_view.values() for v in vs)
    n_fail = sum(v.status == "FAIL" for vs in verdicts_by_view.values() for v in vs)
    n_nm = sum(v.status == "not measured" for vs in verdicts_by_view.values() for v in vs)
    out.append(f"spec rows: {n_pass} PASS, {n_fail} FAIL, {n_nm} not measured")
    return "\n".join(out)

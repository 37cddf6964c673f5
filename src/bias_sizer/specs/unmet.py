"""The one list of what is not met: ``specs/unmet.yaml``.

It holds every spec row that does not PASS in a view the CI runs (with its figure, where it
occurs and the run-to-run spread of that figure) and every item of the brief that is not built
yet (each looked for: a file, a planted fault, a bench). An entry is ``open`` or ``out-of-reach``;
an out-of-reach entry names its analysis (a section of a document in the repository) and at least
three recorded attempts (what was tried, the commit, the figure it gave).

:func:`judge` holds the list against the spec table and the repository. It is a gate: it fails
when a row does not PASS and the list lacks it, when a listed row PASSes (stale), when a listed row
is worse than its recorded figure by more than its spread (a listed row is a bound, not an
exemption), when a listed item exists, or when an item of the brief is missing and unlisted.
:func:`release_blockers` names the open entries: no release or tag is cut while there is one.
"""
from __future__ import annotations

import math
import re
import textwrap
from dataclasses import dataclass, field
from pathlib import Path
from typing import Callable

import yaml

from ..kit.binding import ToolError
from .table import RUNS_FAILED, Spec, Verdict, _fmt

REPO = Path(__file__).resolve().parents[3]
UNMET_FILE = REPO / "specs" / "unmet.yaml"
STATUSES = ("open", "out-of-reach")
KINDS = ("row", "item")
MIN_ATTEMPTS = 3


# ------------------------------------------------------------------ the brief's items
@dataclass(frozen=True)
class Item:
    """A deliverable of the brief, and how to tell that it exists."""

    id: str
    text: str
    how: str                                  # what is looked for, in words
    exists: Callable[[Path, Spec], bool]      # (repository, spec) -> found


def _files(*paths: str) -> Callable[[Path, Spec], bool]:
    return lambda repo, spec: all((repo / p).is_file() for p in paths)


def _fault(fault_id: str) -> Callable[[Path, Spec], bool]:
    def planted(repo: Path, spec: Spec) -> bool:
        path = repo / "faults" / "faults.yaml"
        doc = yaml.safe_load(path.read_text()) if path.is_file() else {}
        return any(f.get("id") == fault_id for f in (doc or {}).get("faults", []))
    return planted


def _startup_every_corner(repo: Path, spec: Spec) -> bool:
    """The full form's plan runs the start-up (and ripple) transients at every corner of the spec."""
    from ..benches.measure import suite_plan
    from ..flow import bench_conditions
    from ..kit.binding import Corner
    cond = bench_conditions(spec)
    corners = [Corner.parse(n) for n in cond["corners"]["full"]]
    plan = suite_plan(corners, list(cond["temps_c"]), list(cond["vdds_v"]), short=False, view="schematic",
                      conditions=cond)
    return plan.tran_corners is None or set(plan.tran_corners) >= set(corners)


def _extracted_where_rows_are_set(repo: Path, spec: Spec) -> bool:
    """The extracted short form runs every bench at typ and at least two extreme corners, DC at
    every supply the schematic short form runs, and the Monte Carlo with the row's run count."""
    from ..benches import measure as M
    from ..flow import bench_conditions
    cond = bench_conditions(spec)
    vdds = [min(cond["vdds_v"]), max(cond["vdds_v"])]
    temps = list(cond["temps_c"])
    dc = M.short_dc_corners(cond["corners"]["short"], cond["corners"]["short_dc"])
    ref = M.suite_plan(dc, temps, vdds, True, "schematic", default_short=True, conditions=cond)
    ext = M.suite_plan(dc, temps, vdds, True, "extracted", default_short=True, conditions=cond)
    ac_corners = {c.corner for c in ext.conditions()}
    return (len(ac_corners) >= 3 and set(ext.vdds_v) >= set(ref.vdds_v)
            and ext.mc_runs >= int(cond["mc_runs"]))


def _drawn_finger_counts(repo: Path, spec: Spec) -> bool:
    """Every device of the default design's sized netlist (the committed test input) is drawn with
    the schematic's finger count (layout.bias_top.finger_mismatches)."""
    from ..layout.bias_top import finger_mismatches
    return not finger_mismatches((repo / "tests" / "cases" / "bias_top_sized.sp").read_text())


BRIEF_ITEMS = (
    Item("trim_dac", "resistor-trim DAC with a sizing rule for trim range and step (next release)",
         "circuits/trim_dac.sp.j2 and sizing/trim.py",
         _files("src/bias_sizer/circuits/trim_dac.sp.j2", "src/bias_sizer/sizing/trim.py")),
    Item("trim_dac_layout", "layout of the trim DACs: the tapped R4 ladder and the switch cells",
         "layout/cells/cmos_rows.py (switch cells; the ladder is a resistor array with taps)",
         _files("src/bias_sizer/layout/cells/cmos_rows.py")),
    Item("fault_trim_switch_stuck_on", "planted fault: a trim switch stuck on (issue 15)",
         "faults.yaml id trim_switch_stuck_on", _fault("trim_switch_stuck_on")),
    Item("ptat_topology", "PTAT-current topology sized to the same table, for comparison (next release)",
         "circuits/ptat_current.sp.j2 and sizing/ptat.py",
         _files("src/bias_sizer/circuits/ptat_current.sp.j2", "src/bias_sizer/sizing/ptat.py")),
    Item("symbol", "symbol view (next release)", "views/bias_top.sym", _files("views/bias_top.sym")),
    Item("lef", "LEF view (next release)", "views/bias_top.lef", _files("views/bias_top.lef")),
    Item("verilog_a", "Verilog-A model (next release)", "views/bias_top.va", _files("views/bias_top.va")),
    Item("datasheet", "datasheet (next release)", "docs/datasheet.md", _files("docs/datasheet.md")),
    Item("fault_n_set_to_1", "planted fault: n set to 1", "faults.yaml id n_set_to_1",
         _fault("n_set_to_1")),
    Item("fault_r4_halved", "planted fault: R4 halved in the netlist", "faults.yaml id r4_halved",
         _fault("r4_halved")),
    Item("fault_startup_opened", "planted fault: the start-up branch opened in the layout",
         "faults.yaml id startup_branch_opened", _fault("startup_branch_opened")),
    Item("fault_cascode_shorted", "planted fault: a distribution cascode shorted",
         "faults.yaml id dist_cascode_shorted", _fault("dist_cascode_shorted")),
    Item("fault_ring_deleted", "planted fault: the logic-side guard ring deleted",
         "faults.yaml id logic_ring_deleted", _fault("logic_ring_deleted")),
    Item("fault_spacing_cut", "planted fault: a resistor spacing cut", "faults.yaml id resistor_spacing_cut",
         _fault("resistor_spacing_cut")),
    Item("fault_device_missized", "CI fault: a key device mis-sized", "faults.yaml id key_device_missized",
         _fault("key_device_missized")),
    Item("fault_net_shorted", "CI fault: a net shorted in the layout", "faults.yaml id net_shorted",
         _fault("net_shorted")),
    Item("fault_net_opened", "CI fault: a net opened in the layout", "faults.yaml id net_opened",
         _fault("net_opened")),
    Item("fault_trim_switch_gate_opened", "planted fault: a trim switch's gate net opened (issue 24)",
         "faults.yaml id trim_switch_gate_opened", _fault("trim_switch_gate_opened")),
    Item("fault_ladder_segment_shorted", "planted fault: one ladder segment shorted (issue 24)",
         "faults.yaml id ladder_segment_shorted", _fault("ladder_segment_shorted")),
    Item("startup_every_corner", "start-up within 1 % in <= 20 us 'at every corner' (full form: all 45 corners)",
         "the full form's plan runs the start-up transients at every corner", _startup_every_corner),
    Item("drawn_finger_counts", "the block as drawn is the block as simulated: every device with the schematic's "
         "finger count (the kit's LVS compares total W only)", "layout.bias_top.finger_mismatches of the sized "
         "netlist finds none", _drawn_finger_counts),
    Item("extracted_where_rows_are_set",
         "figures after RC extraction at typ and two extreme corners, every supply, the 40-run Monte Carlo",
         "the extracted short form's plan", _extracted_where_rows_are_set),
)


# ------------------------------------------------------------------ the list on disk
@dataclass(frozen=True)
class Figure:
    """A listed row's figure in one view, in the row's unit; spread: how far it moves from run to
    run (measured), so 'worse' means past the figure by more than the spread."""

    value: float
    where: str
    spread: float
    high: float | None = None   # a range row (supply): the high end of the measured range
    not_measured: bool = False  # 'value: not measured': the view cannot measure the row (reason given)


@dataclass
class Entry:
    kind: str                 # row or item
    id: str
    status: str               # open or out-of-reach
    reason: str
    issue: int | None = None
    figures: dict[str, Figure] = field(default_factory=dict)   # rows: view -> figure
    analysis: str = ""
    attempts: list[dict] = field(default_factory=list)


NOT_MEASURED = "not measured"   # a listed figure the view cannot give (the entry's reason says why)


def load_unmet(path: Path = UNMET_FILE, repo: Path = REPO) -> list[Entry]:
    """Read and validate the list; any defect is one :class:`ToolError` line."""
    path = Path(path)
    if not path.is_file():
        raise ToolError(f"unmet list {path} not found")
    try:
        doc = yaml.safe_load(path.read_text()) or {}
    except yaml.YAMLError as exc:
        raise ToolError(f"unmet list {path} is not valid YAML: {str(exc).splitlines()[0]}") from None
    if not isinstance(doc, dict) or not isinstance(doc.get("unmet", []), list):
        raise ToolError(f"unmet list {path}: needs a top-level 'unmet:' list")
    entries, seen = [], set()
    for raw in doc.get("unmet") or []:
        entries.append(_entry(raw, path, repo))
        key = (entries[-1].kind, entries[-1].id)
        if key in seen:
            raise ToolError(f"unmet list {path}: {key[0]} '{key[1]}' listed twice")
        seen.add(key)
    return entries


def _entry(raw, path: Path, repo: Path) -> Entry:
    if not isinstance(raw, dict):
        raise ToolError(f"unmet list {path}: entry {raw!r} is not a mapping")
    kind = next((k for k in KINDS if k in raw), None)
    if kind is None:
        raise ToolError(f"unmet list {path}: entry {raw} names no 'row' or 'item'")
    eid = str(raw[kind])
    status = raw.get("status")
    if status not in STATUSES:
        raise ToolError(f"unmet list {path}: {kind} '{eid}' status must be one of {STATUSES}, got {status!r}")
    if not str(raw.get("reason", "")).strip():
        raise ToolError(f"unmet list {path}: {kind} '{eid}' needs a reason")
    figures = {}
    if kind == "row":
        figs = raw.get("figures")
        if not isinstance(figs, dict) or not figs:
            raise ToolError(f"unmet list {path}: row '{eid}' needs 'figures' (view: value, where, spread)")
        for view, f in figs.items():
            if not isinstance(f, dict) or not all(k in f for k in ("value", "where", "spread")):
                raise ToolError(f"unmet list {path}: row '{eid}' figure for {view} needs value, where, spread")
            if f["value"] == NOT_MEASURED:
                figures[str(view)] = Figure(math.nan, str(f["where"]), 0.0, None, True)
                continue
            value = _num(f["value"], f"row '{eid}' {view} value", path)
            spread = _num(f["spread"], f"row '{eid}' {view} spread", path)
            if spread < 0:
                raise ToolError(f"unmet list {path}: row '{eid}' {view} spread must not be negative")
            high = _num(f["high"], f"row '{eid}' {view} high", path) if "high" in f else None
            figures[str(view)] = Figure(value, str(f["where"]), spread, high)
    entry = Entry(kind, eid, status, str(raw["reason"]).strip(), raw.get("issue"), figures,
                  str(raw.get("analysis", "")), list(raw.get("attempts") or []))
    if status == "out-of-reach":
        _check_out_of_reach(entry, path, repo)
    return entry


def _num(value, what: str, path: Path) -> float:
    if value in ("inf", "-inf") or isinstance(value, (int, float)) and not isinstance(value, bool):
        return float(value)
    raise ToolError(f"unmet list {path}: {what} must be a number, got {value!r}")


def _check_out_of_reach(e: Entry, path: Path, repo: Path) -> None:
    """An out-of-reach entry: an analysis 'file#heading' that exists, and >= 3 attempts, each with
    what was tried, the commit and the figure it gave."""
    doc, _, heading = e.analysis.partition("#")
    if not doc or not heading:
        raise ToolError(f"unmet list {path}: out-of-reach {e.kind} '{e.id}' needs analysis: <file>#<heading>")
    target = repo / doc
    if not target.is_file() or not any(ln.lstrip("#").strip().startswith(heading.strip())
                                       for ln in target.read_text().splitlines() if ln.startswith("#")):
        raise ToolError(f"unmet list {path}: analysis '{e.analysis}' of '{e.id}' not found")
    if len(e.attempts) < MIN_ATTEMPTS:
        raise ToolError(f"unmet list {path}: out-of-reach {e.kind} '{e.id}' needs {MIN_ATTEMPTS} recorded "
                        f"attempts, has {len(e.attempts)}")
    for a in e.attempts:
        if not isinstance(a, dict) or not all(str(a.get(k, "")).strip() for k in ("tried", "commit", "figure")):
            raise ToolError(f"unmet list {path}: attempt {a!r} of '{e.id}' needs tried, commit and figure")
        if not re.fullmatch(r"[0-9a-f]{7,40}", str(a["commit"])):
            raise ToolError(f"unmet list {path}: attempt commit {a['commit']!r} of '{e.id}' is not a commit hash")


# ------------------------------------------------------------------ judging
def excess(row, value: float, high: float | None = None) -> float:
    """How far a figure lies past the row's violated limit (row unit); <= 0 when within. A range
    row (supply: the measured range must cover the limits) gives the uncovered part."""
    out = -math.inf
    if row.stat == "range":                      # uncovered below the range plus above it
        hi = value if high is None else high
        return (max(0.0, value - row.min) if row.min is not None else 0.0) + \
            (max(0.0, row.max - hi) if row.max is not None else 0.0)
    if row.min is not None:
        out = max(out, row.min - value)
    if row.max is not None:
        out = max(out, value - row.max)
    return out


@dataclass
class Judgement:
    problems: list[str]
    lines: list[str]

    @property
    def ok(self) -> bool:
        return not self.problems


def judge(entries: list[Entry], verdicts_by_view: dict[str, list[Verdict]], spec: Spec,
          repo: Path = REPO, items: tuple[Item, ...] = BRIEF_ITEMS) -> Judgement:
    """Hold the list against the table (the views given) and the repository; see the module doc."""
    rows = {e.id: e for e in entries if e.kind == "row"}
    listed_items = {e.id: e for e in entries if e.kind == "item"}
    problems = []
    spec_ids = {r.id for r in spec.rows}
    for rid in rows:
        if rid not in spec_ids:
            problems.append(f"row '{rid}' is listed but the spec has no such row")
    for view, verdicts in verdicts_by_view.items():
        for v in verdicts:
            problems += _judge_row(v, view, rows.get(v.row.id))
    known = {i.id: i for i in items}
    for iid in listed_items:
        if iid not in known:
            problems.append(f"item '{iid}' is listed but is no item of the brief ({', '.join(known)})")
    for item in items:
        found = item.exists(repo, spec)
        if found and item.id in listed_items:
            problems.append(f"item '{item.id}' exists ({item.how}): stale entry, remove it from the list")
        elif not found and item.id not in listed_items:
            problems.append(f"item '{item.id}' of the brief is missing ({item.how}) and not in the list")
    lines = format_list(entries, spec, verdicts_by_view, {i.id: i for i in items})
    return Judgement(problems, lines)


def _judge_row(v: Verdict, view: str, entry: Entry | None) -> list[str]:
    """Problems of one row in one view against its entry (None: not listed)."""
    fig = entry.figures.get(view) if entry else None
    if fig is not None and fig.not_measured and not v.met:
        return [] if v.status == "not measured" else [
            f"row '{v.row.id}' is listed as not measured in {view} but is {v.status} there ({_shown(v)}): "
            f"list its figure"]
    if v.met:
        if fig is not None:
            return [f"row '{v.row.id}' PASSes in {view} ({_fmt(v.value)} {v.row.unit}) but the list "
                    f"holds it at {_fmt(fig.value)}: stale entry, remove the {view} figure"]
        return []
    if fig is None:
        return [f"row '{v.row.id}' is {v.status} in {view} ({_shown(v)}) and not in the unmet list"]
    if v.status != "FAIL" or v.value is None or math.isnan(v.value):
        return [f"row '{v.row.id}' is {v.status} in {view} ({v.where}); the list holds a measured "
                f"figure {_fmt(fig.value)}"]
    now, then = excess(v.row, v.value, v.high), excess(v.row, fig.value, fig.high)
    if now > then + fig.spread:
        return [f"row '{v.row.id}' got worse in {view}: {_fmt(v.value)} {v.row.unit} ({v.where}) "
                f"against the listed {_fmt(fig.value)} +- {_fmt(fig.spread)}"]
    return []


def _shown(v: Verdict) -> str:
    return f"{_fmt(v.value)} {v.row.unit}, {v.where}" if v.value is not None else v.where or "no figure"


def release_blockers(entries: list[Entry]) -> list[str]:
    """Entries that forbid a release or tag: every 'open' one."""
    return [f"{e.kind} {e.id}" for e in entries if e.status == "open"]


def format_list(entries: list[Entry], spec: Spec | None = None,
                verdicts_by_view: dict[str, list[Verdict]] | None = None,
                items: dict[str, Item] | None = None) -> list[str]:
    """The whole list, two lines an entry (rows: the limit, the listed figure per view and, where
    measured, the figure now; then the reason), then the release verdict."""
    items = items or {i.id: i for i in BRIEF_ITEMS}
    limits = {r.id: f"{r.limit_text} {r.unit}" for r in spec.rows} if spec else {}
    now = {(view, v.row.id): v for view, vs in (verdicts_by_view or {}).items() for v in vs}
    n_open = sum(e.status == "open" for e in entries)
    out = [f"Unmet list (specs/unmet.yaml): {len(entries)} entries, {n_open} open, "
           f"{len(entries) - n_open} out of reach"]
    for e in entries:
        head = f"  {e.status:<12} {e.kind:<4} {e.id:<28}"
        if e.kind == "row":
            figs = []
            for view, f in e.figures.items():
                v = now.get((view, e.id))
                cur = ""
                if v is not None:
                    cur = f", now {_fmt(v.value) if v.value is not None else v.status}"
                figs.append(f"{view} not measured ({f.where}{cur})" if f.not_measured else
                            f"{view} {_fmt(f.value)} +- {_fmt(f.spread)} ({f.where}{cur})")
            out.append(f"{head} limit {limits.get(e.id, '?')}: " + "; ".join(figs))
        else:
            item = items.get(e.id)
            out.append(f"{head} {item.text}: not found ({item.how})" if item else f"{head} (no such item)")
        reason = e.reason + (f" (issue {e.issue})" if e.issue else "")
        out += textwrap.wrap(reason, 120, initial_indent=" " * 8, subsequent_indent=" " * 8)
    blockers = release_blockers(entries)
    out.append(f"release: {'blocked by ' + str(len(blockers)) + ' open entries' if blockers else 'allowed'}")
    return out

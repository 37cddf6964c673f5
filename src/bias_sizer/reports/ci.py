"""The CI gate (``make test`` after the unit tests): re-prove the block end to end, short forms.

Steps, in flow order, each counted as passed or failed (a failed step does not stop the later
independent ones, but the gate fails):
spec against the brief -> size -> verify --short (schematic) -> layout -> DRC -> LVS -> rings ->
PEX -> verify (extracted, reduced) -> spec table with the unmet list (every row PASSes or is held
by specs/unmet.yaml at no worse than its figure) -> planted faults (every one caught).
Prints the spec table, the fault table, the whole unmet list, ``N passed, M failed`` and the wall
time.
"""
from __future__ import annotations

import argparse
import sys
import time
import traceback
from pathlib import Path

from .. import flow
from ..benches.measure import FEEDS
from ..kit.binding import ToolError
from ..specs.brief import copy_problems, format_comparison, original_brief, read_brief
from ..specs.table import check, format_table, load_spec
from ..specs.unmet import format_list, judge, load_unmet

REPO = Path(__file__).resolve().parents[3]


class Gate:
    """Runs named steps, keeps their outcome and time."""

    def __init__(self):
        self.results: list[tuple[str, bool, float, str]] = []

    def step(self, name: str, fn, *args, **kwargs):
        t0 = time.perf_counter()
        print(f"\n=== {name}", flush=True)
        try:
            out = fn(*args, **kwargs)
            ok, note = (out if isinstance(out, tuple) else (out is not False, ""))
        except ToolError as exc:
            ok, note, out = False, str(exc), None
        except Exception as exc:  # a crash is a failed step, with its traceback in the log
            traceback.print_exc()
            ok, note, out = False, f"{type(exc).__name__}: {exc}", None
        wall = time.perf_counter() - t0
        self.results.append((name, ok, wall, note))
        print(f"=== {name}: {'PASS' if ok else 'FAIL'} ({wall:.0f} s){' - ' + note if note else ''}",
              flush=True)
        return out if ok else None

    def summary(self) -> tuple[int, int]:
        lines = [f"  {'PASS' if ok else 'FAIL'}  {name:<34} {wall:7.0f} s  {note}"
                 for name, ok, wall, note in self.results]
        print("\nCI steps:\n" + "\n".join(lines))
        n_pass = sum(ok for _, ok, _, _ in self.results)
        return n_pass, len(self.results) - n_pass


def spec_gate(p: flow.Paths, spec_path: Path, views: list[str]) -> tuple[bool, str]:
    """Prints the spec table; passes when every row PASSes in every view or is held by the unmet
    list (specs/unmet.yaml) at no worse than its recorded figure, no listed entry is stale and
    every missing item of the brief is listed (specs/unmet.py)."""
    spec = load_spec(spec_path)
    verdicts = {v: check(spec, flow.measured(p, v)) for v in views}
    print(format_table(verdicts, f"Specification table ({', '.join(views)})", spec))
    judgement = judge(load_unmet(), verdicts, spec)
    for line in judgement.problems:
        print(f"  UNMET-LIST PROBLEM: {line}")
    return judgement.ok, "; ".join(judgement.problems[:6]) + (" ..." if len(judgement.problems) > 6 else "")


def brief_gate(spec_path: Path) -> tuple[bool, str]:
    """The committed copy of the requirements is theirs (byte copy where the original is reachable,
    the recorded SHA-256 always), then every limit and bench condition of the spec against the
    requirements' own text (specs/brief.py)."""
    problems, what = copy_problems(original=original_brief())
    print(f"copy of the requirements, compared with {what}: " + ("; ".join(problems) or "identical"))
    spec = load_spec(spec_path)
    ok, text = format_comparison(spec, read_brief())
    print(text)
    if problems:
        return False, problems[0]
    return ok, "" if ok else text.splitlines()[1].strip()


def fault_gate(p: flow.Paths, spec_path: Path) -> tuple[bool, str]:
    """Every planted fault must be caught by a check it names (a measured figure past its limit, or
    a DRC/LVS/ring failure); a failed run never counts, and nothing excuses a fault."""
    rows = flow.step_faults(p, load_spec(spec_path))
    print(flow.format_fault_table(rows))
    missed = [r["fault"] for r in rows if not r["caught"]]
    return bool(rows) and not missed, ("not caught: " + ", ".join(missed)) if missed else ""


def print_unmet_list(p: flow.Paths, spec_path: Path, views: list[str]) -> None:
    """The whole unmet list, with the figure each listed row has now (printed on every CI run)."""
    try:
        spec = load_spec(spec_path)
        verdicts = {v: check(spec, flow.measured(p, v)) for v in views}
        print("\n" + "\n".join(format_list(load_unmet(), spec, verdicts)))
    except ToolError as exc:
        print(f"\nUnmet list: cannot be read: {exc}")


def twins_gate(p: flow.Paths) -> tuple[bool, str]:
    """The sizing's predictions against the benches (flow.prediction_twins): box TC of every corner
    sweep against the DC bench at the same corner and supply, the hand Iq at the worst resistor
    corner against the bench's highest, the trim DACs' LSB (ladder against trim bench) and each
    corner's trimmed values (trim bench against the trimmed DC bench)."""
    ok, lines = flow.prediction_twins(p)
    print("\n".join("  " + ln for ln in lines))
    return ok, "" if ok else next(ln for ln in lines if "DISAGREE" in ln or "no " in ln or "not " in ln)


def extracted_trim_twin_gate(p: flow.Paths) -> tuple[bool, str]:
    """Each trim DAC's LSB at typ on the extracted netlist (its trim bench) against the sizing's
    ladder (the characterised resistor model), within flow.TWIN_LSB_REL: the extracted DACs step as
    sized, no tap lost or swapped in the layout (flow.trim_twins)."""
    import json
    from ..sizing.refine import PREDICTIONS_FILE
    pred = json.loads(p.need(p.sizing / PREDICTIONS_FILE, "size").read_text())
    rows = p.build / "reports" / "trim_extracted.json"
    ok, lines = flow.trim_twins(pred, json.loads(rows.read_text()) if rows.is_file() else [], True)
    print("\n".join("  " + ln for ln in lines))
    return ok, "" if ok else next(ln for ln in lines if "DISAGREE" in ln or "no " in ln)


CASES = REPO / "tests" / "cases"
# the re-targeted specs of tests/cases and what the sizing does with each: sized (None) or refused
# naming a row; 'dc': the DC bench then measures it over its own temperature range
RETARGET = (("spec_t40_125.yaml", None, True), ("spec_vref055.yaml", None, False),
            ("spec_imaster40.yaml", None, False), ("spec_imaster40_5pct.yaml", None, False),
            ("spec_rhigh.yaml", "box_tc", False))
# (spec, spec): the trim rule of the first (a tighter master-current window) must give the TRIMI DAC
# a finer step than the second's (issue 15)
TIGHTER_TRIM = ("spec_imaster40_5pct.yaml", "spec_imaster40.yaml")


def trim_rule_lines(p: flow.Paths) -> tuple[dict, list[str]]:
    """The sizing's trim rules of a sized build (predictions.json) and one line per DAC."""
    import json
    from ..sizing.refine import PREDICTIONS_FILE
    rules = json.loads((p.sizing / PREDICTIONS_FILE).read_text()).get("trim", {})
    return rules, [f"{name}: window +-{r['tol_frac'] * 100:g} %, range +-{r['range_frac'] * 100:.2f} %, step <= "
                   f"{r['step_max_frac'] * 100:.2f} %, {r['bits']} bits, LSB {r['lsb_frac'] * 100:.2f} %"
                   for name, r in rules.items()]


def retarget_gate(build: Path, default: flow.Paths) -> tuple[bool, str]:
    """Each re-targeted spec is sized in full (characterised range, resistor choice, trim, corner
    balance): a design of its own, different from every other and from the default's, or refused
    naming the row the case expects. The -40..125 C design is then measured by the DC bench at the
    spec's short-form corners over -40..125 C; its table (its own targets) is printed and the
    sizing's corner sweeps are held against that bench."""
    problems, netlists, trims = [], {"default": default.netlist.read_text()}, {}
    for name, refused_row, dc in RETARGET:
        spec = load_spec(CASES / name)
        p = flow.Paths(build / name.removesuffix(".yaml"))
        try:
            flow.step_size(p, spec)
            outcome = None
        except ToolError as exc:
            outcome = str(exc)
        print(f"  {name}: " + ("sized" if outcome is None else f"refused: {outcome}"))
        if outcome is None:
            trims[name], lines = trim_rule_lines(p)
            print("\n".join("    trim " + ln for ln in lines))
        if refused_row is None and outcome is not None:
            problems.append(f"{name} refused: {outcome[:80]}")
        elif refused_row is not None and (outcome is None or f"spec row '{refused_row}'" not in outcome):
            problems.append(f"{name}: expected a refusal naming '{refused_row}', got {outcome or 'a design'}")
        if outcome is None:
            netlists[name] = p.netlist.read_text()
        if dc and outcome is None:
            flow.step_verify(p, "schematic", True, None, None, spec, kinds=("dc_temp",))
            dc_keys = set(FEEDS["dc_temp"]) | {"supply_ok_v"}
            spec.rows = [r for r in spec.rows if r.key in dc_keys]
            print(format_table({"schematic": check(spec, flow.measured(p, "schematic"))},
                               f"  {name}: DC rows over {spec.design['temp_min_c']:g}..{spec.design['temp_max_c']:g} C",
                               spec, brief=False))
            ok, lines = flow.prediction_twins(p)
            print("\n".join("  " + ln for ln in lines))
            if not ok:
                problems.append(f"{name}: sizing's predictions disagree with the DC bench")
            wheres = " ".join(v["where"] for v in flow.measured(p, "schematic").get("vref_v", {}).get("values", []))
            for t in (spec.design["temp_min_c"], spec.design["temp_max_c"]):
                if f", {t:g} C," not in wheres:
                    problems.append(f"{name}: no DC point at {t:g} C")
    if len(set(netlists.values())) != len(netlists):
        problems.append("two specs gave the same netlist")
    tight, wide = (trims.get(n, {}).get("TRIMI") for n in TIGHTER_TRIM)
    if not (tight and wide and tight["lsb_frac"] < wide["lsb_frac"] and tight["bits"] >= wide["bits"]):
        problems.append(f"{TIGHTER_TRIM[0]}: its trim rule does not give TRIMI a finer step than {TIGHTER_TRIM[1]}'s")
    return not problems, "; ".join(problems)


SIZED_CASE = CASES / "bias_top_sized.sp"   # the default design's sized netlist, committed for the unit tests


def sized_case_gate(p: flow.Paths) -> tuple[bool, str]:
    """The committed copy of the default design's sized netlist (the unit tests plan and extract from
    it) is the netlist this run's sizing wrote, comment lines aside."""
    def body(text: str) -> list[str]:
        return [ln for ln in text.splitlines() if ln.strip() and not ln.lstrip().startswith("*")]
    if not SIZED_CASE.is_file():
        return False, f"{SIZED_CASE} not found"
    same = body(SIZED_CASE.read_text()) == body(p.need(p.netlist, "size").read_text())
    return same, "" if same else f"{SIZED_CASE.name} differs from {p.netlist}: copy it again (its header says how)"


def pex_sanity_gate(p: flow.Paths) -> tuple[bool, str]:
    """Parasitic counts of the CI's extraction, and two deliberate parasitics that must move the
    figures (verify/pex_sanity.py)."""
    from ..verify.pex_sanity import check
    return check(p.need(p.extracted, "pex"), p.build / "benches" / "pex_sanity", flow.nodeset_hints(p))


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python -m bias_sizer.reports.ci")
    ap.add_argument("--build", type=Path, default=REPO / "build" / "ci")
    ap.add_argument("--spec", type=Path, default=REPO / "specs" / "bias_top.yaml")
    ap.add_argument("--no-extracted", action="store_true", help="skip PEX and the extracted view")
    args = ap.parse_args(argv)
    t0 = time.perf_counter()
    p = flow.Paths(args.build)
    spec = load_spec(args.spec)
    gate = Gate()
    gate.step("spec against the brief", brief_gate, args.spec)
    gate.step("size (default spec)", flow.step_size, p, spec)
    gate.step("committed sized netlist is this sizing's", sized_case_gate, p)
    gate.step("verify short (schematic)", flow.step_verify, p, "schematic", True,
              REPO / "build" / "plots", None, spec)
    gate.step("sizing's predictions against the benches", twins_gate, p)
    gate.step("layout", flow.step_layout, p, spec.design["logic_side"])
    gate.step("DRC (kit full deck)", lambda: flow.step_drc(p, mp=2) == 0)
    gate.step("LVS (kit deck)", flow.step_lvs, p)
    gate.step("guard rings / logic ring", flow.step_rings, p, None, spec.design["logic_side"])
    views = ["schematic"]
    if not args.no_extracted:
        gate.step("PEX (KLayout-PEX RC)", flow.step_pex, p)
        gate.step("verify short (extracted)", flow.step_verify, p, "extracted", True, None, None, spec)
        gate.step("trim LSB twin (extracted)", extracted_trim_twin_gate, p)
        gate.step("extraction not vacuous", pex_sanity_gate, p)
        views.append("extracted")
    gate.step("spec table and unmet list", spec_gate, p, args.spec, views)
    gate.step("planted faults", fault_gate, p, args.spec)
    gate.step("re-targeted specs (tests/cases)", retarget_gate, args.build / "retarget", p)
    print_unmet_list(p, args.spec, views)
    n_pass, n_fail = gate.summary()
    print(f"CI gate wall time: {time.perf_counter() - t0:.0f} s")
    print(f"{n_pass} passed, {n_fail} failed")
    return 0 if n_fail == 0 else 1


if __name__ == "__main__":  # pragma: no cover
    sys.exit(main())

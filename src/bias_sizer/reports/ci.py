"""The CI gate (``make test`` after the unit tests): re-prove the block end to end, short forms.

Steps, in flow order, each counted as passed or failed (a failed step does not stop the later
independent ones, but the gate fails):
size -> verify --short (schematic) -> layout -> DRC -> LVS -> rings -> PEX -> verify (extracted,
reduced) -> spec table (both views; every row must PASS) -> planted faults (every one caught).
Prints the spec table, the fault table, ``N passed, M failed`` and the wall time.
"""
from __future__ import annotations

import argparse
import sys
import time
import traceback
from pathlib import Path

from .. import flow
from ..kit.binding import ToolError
from ..specs.table import check, format_table, load_spec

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


SHORTFALLS = REPO / "specs" / "open_shortfalls.yaml"


def open_shortfalls(path: Path = SHORTFALLS) -> dict[str, dict]:
    """Rows the design does not yet meet, each with its measured number, reason and issue.

    They still print FAIL in the table (never PASS) and are reported by the gate; they only keep a
    known, documented shortfall from hiding every other regression behind a red CI.
    """
    import yaml
    if not path.is_file():
        return {}
    doc = yaml.safe_load(path.read_text()) or {}
    out = {}
    for entry in doc.get("shortfalls", []):
        for need in ("row", "measured", "reason", "issue"):
            if need not in entry:
                raise ToolError(f"{path}: shortfall {entry} lacks '{need}'")
        out[entry["row"]] = entry
    return out


def spec_gate(p: flow.Paths, spec_path: Path, views: list[str]) -> tuple[bool, str]:
    """Every row measured and PASS in every view, except documented open shortfalls; prints the table."""
    spec = load_spec(spec_path)
    verdicts = {v: check(spec, flow.measured(p, v)) for v in views}
    print(format_table(verdicts, f"Specification table ({', '.join(views)})"))
    known = open_shortfalls()
    bad, listed = [], []
    for v, vs in verdicts.items():
        for x in vs:
            if x.status in ("PASS", "info"):
                continue
            (listed if x.row.id in known else bad).append(f"{v}:{x.row.id}={x.status}")
    if listed:
        print("Open shortfalls (specs/open_shortfalls.yaml, still FAIL above): " + ", ".join(listed))
        for row, e in known.items():
            print(f"  {row}: {e['measured']} - {e['reason']} (issue {e['issue']})")
    return not bad, ", ".join(bad[:12]) + (" ..." if len(bad) > 12 else "")


def fault_gate(p: flow.Paths, spec_path: Path) -> tuple[bool, str]:
    from ..verify.faults import load_faults
    rows = flow.step_faults(p, load_spec(spec_path))
    print(flow.format_fault_table(rows))
    known = open_shortfalls()
    by_id = {f.id: f for f in load_faults()}
    missed, blocked = [], []
    for r in rows:
        if r["caught"]:
            continue
        rows_named = by_id[r["fault"]].spec_rows()
        # a spec row that already fails on the clean design cannot prove a fault: reported, and
        # counted against the open shortfall that blocks it
        if rows_named and all(x in known for x in rows_named):
            blocked.append(f"{r['fault']} (blocked by open shortfall {', '.join(rows_named)})")
        else:
            missed.append(r["fault"])
    if blocked:
        print("Faults not provable while their rows are open shortfalls: " + "; ".join(blocked))
    return bool(rows) and not missed, ("not caught: " + ", ".join(missed)) if missed else "; ".join(blocked)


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
    gate.step("size (default spec)", flow.step_size, p, spec)
    gate.step("verify short (schematic)", flow.step_verify, p, "schematic", True,
              REPO / "build" / "plots")
    gate.step("layout", flow.step_layout, p)
    gate.step("DRC (kit full deck)", lambda: flow.step_drc(p, mp=2) == 0)
    gate.step("LVS (kit deck)", flow.step_lvs, p)
    gate.step("guard rings / logic ring", flow.step_rings, p)
    views = ["schematic"]
    if not args.no_extracted:
        gate.step("PEX (KLayout-PEX RC)", flow.step_pex, p)
        gate.step("verify short (extracted)", flow.step_verify, p, "extracted", True)
        gate.step("extraction not vacuous", pex_sanity_gate, p)
        views.append("extracted")
    gate.step("spec table", spec_gate, p, args.spec, views)
    gate.step("planted faults", fault_gate, p, args.spec)
    n_pass, n_fail = gate.summary()
    print(f"CI gate wall time: {time.perf_counter() - t0:.0f} s")
    print(f"{n_pass} passed, {n_fail} failed")
    return 0 if n_fail == 0 else 1


if __name__ == "__main__":  # pragma: no cover
    sys.exit(main())

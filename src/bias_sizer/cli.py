"""Command line: ``bias-sizer <step>``, one sub-command per step of the design flow.

Any :class:`ToolError` (missing kit, unknown corner, malformed spec, bad value) prints one line
``bias-sizer: error: ...`` and exits with code 2; a spec FAIL exits with code 1.
"""
from __future__ import annotations

import argparse
import os
import sys
from pathlib import Path

from . import flow
from .kit.binding import Corner, ToolError, check_pdk_env, find_kit
from .specs.measured import VIEWS, load_measured, require_measured
from .specs.table import any_fail, check, format_table, is_brief_spec, load_spec
from .specs.unmet import format_list, judge, load_unmet, release_blockers

REPO = Path(__file__).resolve().parents[2]
DEFAULT_SPEC = REPO / "specs" / "bias_top.yaml"
DEFAULT_BUILD = REPO / "build"


def _positive(text: str) -> float:
    try:
        value = float(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"'{text}' is not a number") from None
    if value <= 0:
        raise argparse.ArgumentTypeError(f"must be positive, got {text}")
    return value


def _corner(text: str) -> Corner:
    try:
        return Corner.parse(text)
    except ToolError as exc:
        raise argparse.ArgumentTypeError(str(exc)) from None


class _Parser(argparse.ArgumentParser):
    def error(self, message):  # one line and exit 2, as for every other bad input
        sys.stderr.write(f"bias-sizer: error: {message}\n")
        sys.exit(2)


def build_parser() -> argparse.ArgumentParser:
    p = _Parser(prog="bias-sizer", description=__doc__.splitlines()[0])
    p.add_argument("--build", type=Path, default=DEFAULT_BUILD, help="build folder (git-ignored)")
    p.add_argument("--pdk", default=None, help="must be ihp-sg13g2 if given")
    p.add_argument("-j", "--jobs", type=int, default=None, help="parallel ngspice processes")
    sub = p.add_subparsers(dest="cmd", required=True, parser_class=_Parser)

    c = sub.add_parser("characterise", help="device sweeps -> data/characterisation")
    c.add_argument("--short", action="store_true", help="CI form: fewer corners and points")
    c.add_argument("--out", type=Path, default=None,
                   help="output folder (default data/characterisation; build/ for --short)")
    c.add_argument("--spec", type=Path, default=None,
                   help="also cover this spec's design.temp_min_c..temp_max_c (default range -40..125 C)")

    k = sub.add_parser("check", help="print the spec table from the measured figures in build/")
    k.add_argument("--spec", type=Path, default=DEFAULT_SPEC)
    k.add_argument("--view", default="schematic", help="schematic, extracted or both (comma list)")
    k.add_argument("--uc", type=int, action="append", help="only rows of these use cases")

    u = sub.add_parser("unmet", help="the one list of what is not met, held against the table in build/")
    u.add_argument("--spec", type=Path, default=DEFAULT_SPEC)
    u.add_argument("--view", default="both", help="schematic, extracted or both (comma list)")
    u.add_argument("--release", action="store_true",
                   help="exit 1 while the list holds an open entry (no release or tag is cut then)")

    z = sub.add_parser("size", help="size the block for a spec file -> build/sizing/bias_top.sp")
    z.add_argument("--spec", type=Path, default=DEFAULT_SPEC)
    v = sub.add_parser("verify", help="bench suite over corners, temperature, supply and MC")
    v.add_argument("--short", action="store_true", help="CI form: typ + two extreme corners")
    v.add_argument("--view", default="schematic", choices=VIEWS)
    v.add_argument("--spec", type=Path, default=DEFAULT_SPEC)
    v.add_argument("--seed", type=int, default=None, help="Monte Carlo seed (default: the spec's mc_seed)")
    v.add_argument("--plots", type=Path, default=None, help="write PNG plots to this folder")

    mm = sub.add_parser("mismatch", help="Vref mismatch by device (budget) and by class (Monte Carlo)")
    mm.add_argument("--spec", type=Path, default=DEFAULT_SPEC)
    mm.add_argument("--runs", type=int, default=None, help="Monte Carlo runs per class (default: the spec's mc_runs)")
    mm.add_argument("--seed", type=int, default=None, help="Monte Carlo seed (default: the spec's mc_seed)")

    lay = sub.add_parser("layout", help="generate build/layout/bias_top.gds from the sized netlist")
    lay.add_argument("--spec", type=Path, default=DEFAULT_SPEC)
    lay.add_argument("--logic-side", default=None, choices=("west", "east"),
                     help="side facing the logic (default: the spec's design.logic_side)")
    d = sub.add_parser("drc", help="kit full DRC deck (no density/fill) on the block")
    d.add_argument("--mp", type=int, default=2, help="DRC deck parallelism")
    sub.add_parser("lvs", help="kit LVS (pins and sizes) on the block")
    r = sub.add_parser("rings", help="guard-ring / logic-side ring / npn dummy checker")
    r.add_argument("--spec", type=Path, default=DEFAULT_SPEC)
    r.add_argument("--logic-side", default=None, choices=("west", "east"),
                   help="side facing the logic (default: the spec's design.logic_side)")
    sub.add_parser("pex", help="RC extraction (KLayout-PEX) of the block")

    f = sub.add_parser("faults", help="apply every planted fault and require its check to catch it")
    f.add_argument("--spec", type=Path, default=DEFAULT_SPEC)
    f.add_argument("--only", action="append", help="only these fault ids")

    s = sub.add_parser("corner", help="show the .lib lines of a corner (mos/hbt/res[/cap])")
    s.add_argument("name", type=_corner)
    return p


def cmd_characterise(args) -> int:
    from .characterise import characterise
    out = args.out or (args.build / "characterisation-short" if args.short
                       else REPO / "data" / "characterisation")
    temp_range = None
    if args.spec is not None:
        design = load_spec(args.spec).design
        temp_range = (float(design["temp_min_c"]), float(design["temp_max_c"]))
    summary = characterise(out_dir=out, work_dir=args.build / "characterise",
                           short=args.short, workers=args.jobs, temp_range_c=temp_range)
    print("\n".join(summary["lines"]))
    print(f"characterisation: {summary['runs']} ngspice runs, {summary['wall_s']:.1f} s wall, "
          f"{summary['workers']} workers -> {out}")
    return 0


def spec_report(spec_path: Path, build: Path, views: list[str], ucs: list[int] | None = None) -> tuple[str, bool]:
    """The spec table text for the given views and whether any row FAILs."""
    spec = load_spec(spec_path)
    brief = is_brief_spec(spec)
    if ucs:
        spec.rows = [r for r in spec.rows if r.uc in ucs]
    verdicts = {v: check(spec, load_measured(build, v)) for v in views}
    title = f"Specification table {spec_path.name} (views: {', '.join(views)})"
    return format_table(verdicts, title, spec, brief), any_fail(verdicts)


def _views(text: str) -> list[str]:
    views = [v.strip() for v in text.split(",")] if text != "both" else list(VIEWS)
    for v in views:
        if v not in VIEWS:
            raise ToolError(f"unknown view '{v}' (known: {', '.join(VIEWS)})")
    return views


def not_measured_line(verdicts_by_view: dict) -> str:
    """One line naming every row a command must judge that has no figure ('' when none)."""
    parts = [f"{view}: {', '.join(v.row.id for v in vs if v.status == 'not measured')}"
             for view, vs in verdicts_by_view.items() if any(v.status == "not measured" for v in vs)]
    return f"not measured, so not judged: {'; '.join(parts)}" if parts else ""


def cmd_check(args) -> int:
    """The spec table of the views given; exit 1 when a row FAILs, its runs failed or a row it
    judges is not measured; exit 2 (one line) when a view has no results at all."""
    views = _views(args.view)
    spec = load_spec(args.spec)
    measured = {v: require_measured(args.build, v) for v in views}
    brief = is_brief_spec(spec)
    if args.uc:
        spec.rows = [r for r in spec.rows if r.uc in args.uc]
    verdicts = {v: check(spec, measured[v]) for v in views}
    print(format_table(verdicts, f"Specification table {Path(args.spec).name} (views: {', '.join(views)})",
                       spec, brief))
    if not args.uc:
        print("\n".join(format_list(load_unmet(), spec, verdicts)))
    missing = not_measured_line(verdicts)
    if missing:
        print(f"check: {missing}")
    return 1 if any_fail(verdicts) or missing else 0


def cmd_unmet(args) -> int:
    """Print the list with the figures measured now; problems of the list (see specs/unmet.py);
    with --release, exit 1 while any entry is open. A view without results is one clear error
    (exit 2): the list is held against figures, never against an empty table."""
    spec = load_spec(args.spec)
    entries = load_unmet()
    views = _views(args.view)
    verdicts = {v: check(spec, require_measured(args.build, v)) for v in views}
    judgement = judge(entries, verdicts, spec)
    print("\n".join(judgement.lines))
    for line in judgement.problems:
        print(f"problem: {line}")
    blockers = release_blockers(entries)
    if args.release and blockers:
        print(f"no release: {len(blockers)} open entries ({', '.join(blockers)})")
        return 1
    return 0 if judgement.ok else 1


def cmd_corner(args) -> int:
    print("\n".join(args.name.lib_lines()))
    return 0


def cmd_size(args) -> int:
    spec = load_spec(args.spec)
    flow.step_size(flow.Paths(args.build), spec)
    return 0


def cmd_verify(args) -> int:
    flow.step_verify(flow.Paths(args.build), args.view, short=args.short, plots_dir=args.plots,
                     mc_seed=args.seed, spec=load_spec(args.spec))
    text, failed = spec_report(args.spec, args.build, [args.view], ucs=[1, 2, 3, 4])
    print(text)
    return 1 if failed else 0


def cmd_mismatch(args) -> int:
    out = flow.step_mismatch(flow.Paths(args.build), load_spec(args.spec), args.runs, args.seed)
    print(out.read_text())
    return 0


def cmd_layout(args) -> int:
    flow.step_layout(flow.Paths(args.build), args.logic_side or load_spec(args.spec).design["logic_side"])
    return 0


def cmd_drc(args) -> int:
    return 1 if flow.step_drc(flow.Paths(args.build), mp=args.mp) else 0


def cmd_lvs(args) -> int:
    return 0 if flow.step_lvs(flow.Paths(args.build)) else 1


def cmd_rings(args) -> int:
    side = args.logic_side or load_spec(args.spec).design["logic_side"]
    return 0 if flow.step_rings(flow.Paths(args.build), logic_side=side) else 1


def cmd_pex(args) -> int:
    flow.step_pex(flow.Paths(args.build))
    return 0


def cmd_faults(args) -> int:
    rows = flow.step_faults(flow.Paths(args.build), load_spec(args.spec), args.only)
    print(flow.format_fault_table(rows))
    return 0 if rows and all(r["caught"] for r in rows) else 1


COMMANDS = {"faults": cmd_faults, "size": cmd_size, "verify": cmd_verify, "characterise": cmd_characterise,
            "check": cmd_check, "unmet": cmd_unmet, "corner": cmd_corner, "mismatch": cmd_mismatch,
            "layout": cmd_layout, "drc": cmd_drc, "lvs": cmd_lvs, "rings": cmd_rings, "pex": cmd_pex}


def main(argv: list[str] | None = None) -> int:
    args = build_parser().parse_args(argv)
    if args.jobs:
        os.environ["BIAS_SIZER_JOBS"] = str(args.jobs)
    try:
        check_pdk_env(args.pdk)
        if args.cmd not in ("check", "corner", "unmet"):
            find_kit()
        return COMMANDS[args.cmd](args)
    except ToolError as exc:
        sys.stderr.write(f"bias-sizer: error: {exc}\n")
        return 2
    except KeyboardInterrupt:  # pragma: no cover
        return 130


if __name__ == "__main__":  # pragma: no cover
    sys.exit(main())

"""The design flow in order: size -> verify (schematic) -> layout -> DRC -> LVS -> rings -> PEX ->
verify (extracted) -> spec check -> planted faults. Each step reads the previous step's files under
``build/`` and merges its measured figures into ``build/results/<view>.json`` for the spec table.

Every step stops at its first failure with the log path in the message (:class:`ToolError`).
"""
from __future__ import annotations

import json
import time
from dataclasses import dataclass
from pathlib import Path

from .kit.binding import ToolError
from .specs.measured import load_measured, merge_measured

TOP = "bias_top"


@dataclass(frozen=True)
class Paths:
    """Where each step reads and writes, below one build folder."""

    build: Path

    @property
    def sizing(self) -> Path:
        return self.build / "sizing"

    @property
    def netlist(self) -> Path:
        return self.sizing / f"{TOP}.sp"

    @property
    def layout(self) -> Path:
        return self.build / "layout"

    @property
    def gds(self) -> Path:
        return self.layout / f"{TOP}.gds"

    @property
    def cdl(self) -> Path:
        return self.layout / f"{TOP}.cdl"

    @property
    def pex(self) -> Path:
        return self.build / "pex"

    @property
    def extracted(self) -> Path:
        return self.pex / f"{TOP}_pex.spice"

    def need(self, path: Path, step: str) -> Path:
        if not path.is_file():
            raise ToolError(f"{path} not found: run `bias-sizer {step}` first")
        return path


def log(msg: str) -> None:
    print(msg, flush=True)


# ------------------------------------------------------------------------------ layout and sign-off
def step_layout(p: Paths, logic_side: str = "west") -> dict:
    """Generate the block's GDS and LVS schematic from the sized netlist; record the area."""
    from .layout.bias_top import run_layout
    res = run_layout(p.need(p.netlist, "size"), p.layout, logic_side)
    fig = {"area_mm2": {"value": res.area_mm2, "where": "layout bounding box"}}
    for view in ("schematic", "extracted"):
        merge_measured(p.build, view, fig)
    x0, y0, x1, y1 = res.bbox_um
    log(f"layout: {res.gds} ({x1 - x0:.1f} x {y1 - y0:.1f} um = {res.area_mm2:.4f} mm2, "
        f"{res.runtime_s:.1f} s)")
    return fig


def step_drc(p: Paths, mp: int = 2, gds: Path | None = None, tag: str = "drc") -> int:
    """Kit full DRC deck (no density/fill) on the block; returns the violation count."""
    from .verify import run_drc
    res = run_drc(gds or p.need(p.gds, "layout"), TOP, p.build / tag, mp=mp)
    if gds is None:
        for view in ("schematic", "extracted"):
            merge_measured(p.build, view, {"drc_violations": {"value": res.count, "where": "full deck"}})
        _write_report(p.build / "reports" / "drc.txt",
                      [f"DRC {TOP}: {res.count} violations ({res.runtime_s:.0f} s)"] +
                      [f"  {k}: {v}" for k, v in sorted(res.by_rule.items())])
    log(f"drc: {res.count} violations in {res.runtime_s:.0f} s ({res.report_path})")
    return res.count


def step_lvs(p: Paths, gds: Path | None = None, tag: str = "lvs") -> bool:
    """Kit LVS with pins and sizes; the verdict comes from the lvsdb (the deck exits 0 on mismatch)."""
    from .verify import run_lvs
    res = run_lvs(gds or p.need(p.gds, "layout"), p.need(p.cdl, "layout"), TOP, p.build / tag)
    if gds is None:
        for view in ("schematic", "extracted"):
            merge_measured(p.build, view, {"lvs_match": {"value": 1 if res.match else 0,
                                                         "where": f"{res.layout_devices} devices"}})
        _write_report(p.build / "reports" / "lvs.txt",
                      [f"LVS {TOP}: {'MATCH' if res.match else 'MISMATCH'} ({res.runtime_s:.0f} s)",
                       res.summary] + [f"  {x}" for x in res.problems[:20]])
    log(f"lvs: {'match' if res.match else 'MISMATCH'} in {res.runtime_s:.0f} s ({res.report_path})")
    return res.match


def step_rings(p: Paths, gds: Path | None = None, logic_side: str = "west") -> bool:
    """Guard rings, logic-side substrate ring, npn dummies: what extraction cannot see."""
    from .layout.check_rings import check_rings
    checks = check_rings(gds or p.need(p.gds, "layout"), TOP, logic_side)
    ok = all(c.ok for c in checks)
    if gds is None:
        for c in checks:
            log("rings: " + c.line())
        for view in ("schematic", "extracted"):
            merge_measured(p.build, view, {"guard_ring_ok": {"value": 1 if ok else 0,
                                                             "where": f"{len(checks)} checks"}})
    return ok


def step_pex(p: Paths) -> dict:
    """RC extraction with KLayout-PEX into ``build/pex``; a drop-in subcircuit with schematic ports."""
    from .verify.pex import extract
    res = extract(p.need(p.gds, "layout"), p.need(p.cdl, "layout"), TOP, p.pex)
    info = {"netlist": str(res.netlist_path), "n_res": res.n_res, "n_cap": res.n_cap,
            "total_cap_f": res.total_cap_f, "wall_s": res.wall_s}
    (p.pex / "summary.json").write_text(json.dumps(info, indent=1))
    log(f"pex: {res.n_res} R, {res.n_cap} C, total {res.total_cap_f * 1e15:.1f} fF in {res.wall_s:.0f} s "
        f"-> {res.netlist_path}")
    return info


def _write_report(path: Path, lines: list[str]) -> None:
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")


def timed(fn, *args, **kwargs):
    t0 = time.perf_counter()
    out = fn(*args, **kwargs)
    return out, time.perf_counter() - t0


def measured(p: Paths, view: str) -> dict:
    return load_measured(p.build, view)

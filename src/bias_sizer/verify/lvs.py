"""LVS with the kit deck ``run_lvs.py --run_mode=deep``.

The deck exits 0 even when the netlists differ, so the verdict comes from the ``.lvsdb``:
every circuit pair must be ``Match`` and no net/device/pin pair may be a mismatch; device
pairs flagged as mismatching (wrong W/L/Nx/...) and circuits without devices (black boxes)
are listed in ``summary``. A run without ``.lvsdb`` or with a KLayout error raises ToolError.
"""
from __future__ import annotations

import shutil
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from ..kit.binding import ToolError
from ._deck import deck_script, run_script

XREF = db.NetlistCrossReference


@dataclass
class LvsResult:
    """LVS verdict with a readable summary and the artefacts."""
    match: bool
    summary: str
    report_path: Path
    log_path: Path
    runtime_s: float
    problems: list[str] = field(default_factory=list)
    layout_devices: int = 0
    schematic_devices: int = 0


def _name(obj) -> str:
    return "-" if obj is None else (obj.expanded_name() if hasattr(obj, "expanded_name") else obj.name)


def compare_lvsdb(path: Path) -> tuple[bool, list[str], int, int]:
    """Read an ``.lvsdb``: (all matched, problem lines, layout device count, schematic device count)."""
    lvs = db.LayoutVsSchematic()
    lvs.read(str(path))
    xref, ref = lvs.xref(), lvs.reference
    problems: list[str] = []
    if xref is None or ref is None:
        return False, ["lvsdb has no cross-reference (comparison did not run)"], 0, 0
    n_lay = sum(c.device_count() if hasattr(c, "device_count") else len(list(c.each_device()))
                for c in lvs.netlist().each_circuit())
    n_sch = sum(len(list(c.each_device())) for c in ref.each_circuit())
    pairs = list(xref.each_circuit_pair())
    if not pairs:
        problems.append("no circuit pairs in cross-reference")
    for cp in pairs:
        a, b = cp.first(), cp.second()
        label = f"{_name(a)} <-> {_name(b)}"
        if cp.status() != XREF.Match:
            problems.append(f"circuit {label}: {cp.status()}")
        for dp in xref.each_device_pair(cp):
            if dp.status() not in (XREF.Match,):
                problems.append(f"  device {_name(dp.first())} <-> {_name(dp.second())}: {dp.status()}")
        for np_ in xref.each_net_pair(cp):
            if np_.status() not in (XREF.Match,):
                problems.append(f"  net {_name(np_.first())} <-> {_name(np_.second())}: {np_.status()}")
        for pp in xref.each_pin_pair(cp):
            if pp.status() not in (XREF.Match,):
                problems.append(f"  pin {_name(pp.first())} <-> {_name(pp.second())}: {pp.status()}")
        for circ in (a, b):
            if circ is not None and not list(circ.each_device()) and not list(circ.each_subcircuit()):
                problems.append(f"  circuit {circ.name} has no devices (black box?)")
    if n_lay == 0:
        problems.append("layout extracted no device")
    return not problems, problems, n_lay, n_sch


def run_lvs(gds: Path | str, cdl: Path | str, top: str, run_dir: Path | str) -> LvsResult:
    """Run LVS of cell ``top`` in ``gds`` against the CDL ``cdl`` (``.SUBCKT top`` inside)."""
    gds, cdl, run_dir = Path(gds).resolve(), Path(cdl).resolve(), Path(run_dir).resolve()
    for path in (gds, cdl):
        if not path.is_file():
            raise ToolError(f"LVS: input {path} not found")
    if run_dir.exists():
        shutil.rmtree(run_dir)
    args = [f"--layout={gds}", f"--netlist={cdl}", f"--topcell={top}", f"--run_dir={run_dir}",
            "--run_mode=deep"]
    code, log, secs = run_script(deck_script("lvs"), args, run_dir, "run_lvs.stdout.log")
    reports = sorted(run_dir.glob("*.lvsdb"))
    if code != 0 or not reports:
        raise ToolError(f"LVS deck failed (exit {code}, {len(reports)} lvsdb); see {log}")
    ok, problems, n_lay, n_sch = compare_lvsdb(reports[0])
    text = log.read_text(errors="replace")
    if "Congratulations! Netlists match." in text and not ok:
        problems.append("log claims match but cross-reference disagrees")
    if "Congratulations! Netlists match." not in text and ok:
        ok, problems = False, problems + ["log does not report a match"]
    summary = (f"LVS {'MATCH' if ok else 'MISMATCH'} top={top}: {n_lay} layout / {n_sch} schematic devices"
               + ("" if ok else "\n" + "\n".join(problems[:40])))
    return LvsResult(ok, summary, reports[0], log, secs, problems, n_lay, n_sch)

"""The design flow in order: size -> verify (schematic) -> layout -> DRC -> LVS -> rings -> PEX ->
verify (extracted) -> spec check -> planted faults. Each step reads the previous step's files under
``build/`` and merges its measured figures into ``build/results/<view>.json`` for the spec table.

Every step stops at its first failure with the log path in the message (:class:`ToolError`).
"""
from __future__ import annotations

import json
import math
import re
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .kit.binding import ToolError
from .specs.measured import load_measured, merge_measured
from .specs.schema import T_REF_C   # trim and reference temperature (C); every spec's range holds it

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
    def probe_netlist(self) -> Path:
        return self.sizing / f"{TOP}_probe.sp"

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


# ------------------------------------------------------------------------------ sizing
def sizing_targets(spec) -> dict:
    """The sizing's targets (SI) from a spec table: design values plus the limits they must meet.
    ``spec.design`` is complete (specs/schema.py fills in the brief's figures)."""
    d = spec.design
    vref = float(d["vref_v"])
    rows = {r.id: r for r in spec.rows}
    tol = min(vref - rows["vref_min"].min, rows["vref_max"].max - vref) / vref
    im, lo, hi = float(d["imaster_a"]), rows["imaster_min"], rows["imaster_max"]
    tol_i = min(im - lo.min / lo.scale, hi.max / hi.scale - im) / im
    return {
        "vref_v": vref, "vref_tol": tol, "imaster_a": im, "imaster_tol": tol_i,
        "icopy_a": float(d["icopy_a"]), "vdd_min_v": float(d["vdd_min_v"]),
        "vdd_nom_v": float(d["vdd_nom_v"]), "vdd_max_v": float(d["vdd_max_v"]),
        "temp_min_c": float(d["temp_min_c"]), "temp_max_c": float(d["temp_max_c"]),
        "compliance_v": float(d["compliance_v"]), "resistor": d["resistor"],
        "tc_corners": tuple(dict.fromkeys(d["corners"]["short"] + d["corners"]["short_dc"])),
        "tc_max_ppm": rows["box_tc"].max, "mc_3sigma_frac": rows["vref_mismatch"].max / 100.0,
        "iq_max_a": rows["iq"].max / rows["iq"].scale, "psrr_lf_db": rows["psrr_10k"].min,
        "psrr_hf_db": rows["psrr_10m"].min, "vbe_max_v": rows["npn_junction"].max,
    }


def bench_conditions(spec) -> dict:
    """The spec's bench conditions (``benches.measure.suite_plan``): VDD ramps in decades from
    design.ramp_min_s to ramp_max_s, ripple amplitude and edge, settling band, output compliance,
    Monte Carlo runs and seed, the temperatures (temp_min_c, 27 C, temp_max_c), the supplies
    (min, nom, max) and the corner names (full, short, short_dc)."""
    d = spec.design
    lo, hi = float(d["ramp_min_s"]), float(d["ramp_max_s"])
    n_dec = math.ceil(math.log10(hi / lo) - 1e-9) if hi > lo else 0   # decades, then hi itself
    out = {"ramps_s": tuple(float(f"{lo * 10 ** k:.6g}") for k in range(n_dec)) + (hi,)}
    for key in ("ripple_v", "ripple_edge_s", "settle_tol", "compliance_v"):
        out[key] = float(d[key])
    for key in ("mc_runs", "mc_seed"):
        out[key] = int(d[key])
    out["temps_c"] = bench_temps_c(spec)
    out["vdds_v"] = (float(d["vdd_min_v"]), float(d["vdd_nom_v"]), float(d["vdd_max_v"]))
    out["corners"] = {k: list(v) for k, v in d["corners"].items()}
    out["targets"] = {"trimi": float(d["imaster_a"]), "trimv": float(d["vref_v"])}   # the trim bench's
    return out


def bench_temps_c(spec) -> tuple[float, ...]:
    """The benches' temperatures: the spec's ends and the 27 C reference between them (C)."""
    d = spec.design
    return tuple(sorted({float(d["temp_min_c"]), T_REF_C, float(d["temp_max_c"])}))


def step_size(p: Paths, spec) -> Path:
    """Size the block for a spec; writes build/sizing/{bias_top.sp, sizing_report.md, design.json}
    and merges the sizing's mismatch budget (information row beside the Monte Carlo) into both
    views' figures."""
    from .sizing import size_design, write_netlist
    from .sizing.refine import nodeset_guess
    (design, wall) = timed(size_design, sizing_targets(spec), p.sizing)
    (p.sizing / "nodeset.json").write_text(json.dumps(nodeset_guess(design)))
    write_netlist(design, p.probe_netlist, loop_probe=True)  # VLOOP_BG/VLOOP_CG for the loop bench
    append_mismatch_budget(p, design)
    log(f"size: {p.netlist} and {p.sizing / 'sizing_report.md'} in {wall:.0f} s")
    return p.netlist


def append_mismatch_budget(p: Paths, design) -> None:
    """Add the per-device Vref mismatch budget (benches/mismatch.py, typ, 27 C, nominal supply) to
    the sizing report, and its 3-sigma as ``vref_mismatch_budget_3sigma_pct`` to both views."""
    from .benches.mismatch import budget_sigma_v, format_budget, mismatch_budget
    from .characterise.store import load_device_data
    from .sim.netlist import nodeset_at
    from .sizing.refine import nodeset_guess
    spec = design.report["spec"]
    vdd = float(spec["vdd_nom_v"])
    terms = mismatch_budget(p.netlist.read_text(), load_device_data(), p.sizing / "mismatch",
                            vdd_v=vdd, nodeset=nodeset_at(nodeset_guess(design), vdd))
    report = p.sizing / "sizing_report.md"
    report.write_text(report.read_text() + f"\n## Vref mismatch budget by device (typ, 27 C, {vdd:g} V)\n\n" +
                      format_budget(terms, spec["vref_v"]) + "\n")
    pct = 3 * budget_sigma_v(terms) / spec["vref_v"] * 100
    fig = {"vref_mismatch_budget_3sigma_pct": {
        "value": pct, "where": f"device budget of the schematic, typ, 27 C, {vdd:g} V ({len(terms)} terms)"}}
    for view in ("schematic", "extracted"):
        merge_measured(p.build, view, fig)


def mc_budget_note(rows: dict, budget: dict | None) -> None:
    """Write the Monte Carlo's distance from the device budget into both rows' 'where' (the
    mismatch row is judged on the Monte Carlo; a draw far from the budget is visible)."""
    from .benches.mismatch import mc_against_budget
    mc = rows.get("vref_mismatch_3sigma_pct") or {}
    runs = (rows.get("_run") or {}).get("mc_runs")
    if not budget or not runs or not isinstance(mc.get("value"), (int, float)) or math.isnan(mc["value"]):
        return
    _, _, text = mc_against_budget(float(mc["value"]), float(budget["value"]), int(runs))
    mc["where"] = f"{mc.get('where', '')}; {text}"
    rows["vref_mismatch_budget_3sigma_pct"] = dict(budget, where=budget["where"].split("; MC")[0] + "; " + text)


def step_mismatch(p: Paths, spec, n_runs: int | None = None, seed: int | None = None,
                  vdd_v: float | None = None) -> Path:
    """Where the Vref spread comes from: the per-device budget (sensitivities) beside the measured
    class-split Monte Carlo (MOS, HBT, RES mismatch alone, and all), and, once a layout exists, the
    device area the mismatch row would need; report -> build/reports/mismatch.md. Runs, seed and
    supply default to the spec's (mc_runs, mc_seed, vdd_nom_v)."""
    from .benches.mismatch import class_split_mc, format_budget, format_class_split, mismatch_budget
    from .characterise.store import load_device_data
    from .sim.netlist import nodeset_at
    n_runs = int(spec.design["mc_runs"]) if n_runs is None else n_runs
    seed = int(spec.design["mc_seed"]) if seed is None else seed
    vdd_v = float(spec.design["vdd_nom_v"]) if vdd_v is None else vdd_v
    netlist = p.need(p.netlist, "size").read_text()
    vref_v = sizing_targets(spec)["vref_v"]
    terms = mismatch_budget(netlist, load_device_data(), p.build / "mismatch" / "budget",
                            vdd_v=vdd_v, nodeset=nodeset_at(nodeset_hints(p), vdd_v))
    split = class_split_mc(netlist, p.build / "mismatch" / "mc", vdd_v, n_runs, seed)
    text = ["# Vref mismatch: predicted by device, measured by class", "",
            format_class_split(split, seed, vdd_v), "", "## Budget by device (typ, 27 C)", "",
            format_budget(terms, vref_v, top=20), "", "## Mismatch row against the area row", "",
            _area_section(p, spec, terms, vref_v)]
    out = p.build / "reports" / "mismatch.md"
    _write_report(out, text)
    log(f"mismatch: {out}")
    return out


def _area_section(p: Paths, spec, terms: list, vref_v: float) -> str:
    """The least device area for the mismatch row (benches.mismatch.area_to_meet) and the block it
    implies at the present packing; needs the layout info and the measured area."""
    from .benches.mismatch import area_to_meet, format_area_bound, term_footprints
    info = p.layout / f"{TOP}.layout.json"
    area = load_measured(p.build, "schematic").get("area_mm2", {}).get("value")
    if not (info.is_file() and area):
        return "No layout yet: run `bias-sizer layout` for the area bound."
    rows = {r.id: r for r in spec.rows}
    devices = json.loads(info.read_text())["devices"]
    sigma_t = rows["vref_mismatch"].max / 100 * vref_v / 3
    bound = area_to_meet(terms, term_footprints(terms, devices), sigma_t)
    footprint = sum((d["bbox"][2] - d["bbox"][0]) * (d["bbox"][3] - d["bbox"][1]) * 1e-6
                    for d in devices if d["kind"] != "cmim")   # the caps sit over the npn array
    return format_area_bound(bound, sigma_t, float(area), footprint, rows["area"].max)


# ------------------------------------------------------------------------------ benches
def step_verify(p: Paths, view: str = "schematic", short: bool = True, plots_dir: Path | None = None,
                mc_seed: int | None = None, spec=None, kinds: tuple[str, ...] | None = None) -> dict:
    """Run the bench suite on the schematic or extracted netlist under the spec's bench conditions
    (the brief's when no spec is given); merge figures into the view's JSON. kinds: only these
    bench kinds (benches.measure.run_suite)."""
    from .benches.measure import run_suite
    netlist = p.need(p.netlist, "size") if view == "schematic" else p.need(p.extracted, "pex")
    nodeset = nodeset_hints(p)
    probe_text = (p.probe_netlist.read_text() if view == "schematic" and p.probe_netlist.is_file()
                  else None)
    rows = run_suite(netlist, short=short, work_dir=p.build / "benches" / view, view=view,
                     plots_dir=plots_dir, mc_seed=mc_seed, nodeset=nodeset, probe_text=probe_text,
                     conditions=bench_conditions(spec) if spec is not None else None, kinds=kinds)
    mc_budget_note(rows, load_measured(p.build, view).get("vref_mismatch_budget_3sigma_pct"))
    run = rows.pop("_run", {})
    trim_rows = rows.pop("_trim", [])
    if trim_rows:
        from .benches.measure import format_trim_table
        text = format_trim_table(trim_rows)
        (p.build / "reports").mkdir(parents=True, exist_ok=True)
        (p.build / "reports" / f"trim_{view}.json").write_text(json.dumps(trim_rows, indent=1))
        _write_report(p.build / "reports" / f"trim_{view}.md",
                      [f"# Trim procedure ({view}, {'short' if short else 'full'} form): the code each corner "
                       f"needs at {T_REF_C:g} C and the nominal supply, and each DAC's code sweep there", "", text])
        log("trim procedure (code each corner needs, DAC quality):\n" + text)
    rows["supply_ok_v"] = supply_range(rows, run)
    merge_measured(p.build, view, rows)
    log(f"verify [{view}, {'short' if short else 'full'}]: {run.get('jobs')} ngspice runs in "
        f"{run.get('wall_s', 0):.0f} s")
    return rows


TWIN_TC_PPM = 0.5      # sizing's corner sweep against the DC bench: box TC (ppm/C) at the same corner and supply
TWIN_IQ_REL = 0.03     # hand quiescent current at the worst resistor corner against the DC bench's highest


def prediction_twins(p: Paths, view: str = "schematic") -> tuple[bool, list[str]]:
    """The sizing's predictions held against the benches' figures, two methods for one quantity:
    box TC of each corner sweep (refine.corner_sweeps: DC sweeps with nodesets) against the DC
    temperature bench (fresh operating points) at the same corner and supply, within TWIN_TC_PPM;
    the hand Iq at the worst resistor corner (design.iq_worst_a) against the bench's highest Iq,
    within TWIN_IQ_REL; each trim DAC's LSB at typ, the sizing's ladder against the trim bench
    (trim_twins); each corner's trimmed Imaster and Vref, the trim bench against the trimmed DC bench
    (trim_point_twins). Returns (agree, one line per comparison)."""
    from .sizing.refine import PREDICTIONS_FILE
    pred = json.loads(p.need(p.sizing / PREDICTIONS_FILE, "size").read_text())
    got = load_measured(p.build, view)
    # the sizing's sweeps are of the block at its default trim codes (untrimmed): the DC bench's
    # points at the default codes, or of a block without trim DACs
    bench_tc = {v["where"].removesuffix(", default codes"): v["value"]
                for v in (got.get("box_tc_ppm") or {}).get("values", []) if "trimmed" not in v["where"]}
    lines, ok = [], True
    for c in pred["corner_tc"]:
        where = f"{c['corner']}, {c['vdd_v']:g} V"
        if where not in bench_tc:   # a corner the sizing swept and the bench did not is no agreement
            ok = False
            lines.append(f"box TC {where}: sizing sweep {c['box_tc_ppm']:.2f} ppm/C, not measured by the DC "
                         f"bench (DISAGREE: no twin)")
            continue
        diff = abs(c["box_tc_ppm"] - bench_tc[where])
        good = math.isfinite(diff) and diff <= TWIN_TC_PPM
        ok &= good
        lines.append(f"box TC {where}: sizing sweep {c['box_tc_ppm']:.2f}, DC bench {bench_tc[where]:.2f} ppm/C "
                     f"({'agree' if good else 'DISAGREE'} within {TWIN_TC_PPM:g})")
    if not lines:
        ok = False
        lines.append("box TC: no corner of the sizing's sweeps was measured by the DC bench")
    trim_json = p.build / "reports" / f"trim_{view}.json"
    trim_rows = json.loads(trim_json.read_text()) if trim_json.is_file() else []
    ok, trim_lines = trim_twins(pred, trim_rows, ok)
    lines += trim_lines
    ok, point_lines = trim_point_twins(got, trim_rows, ok)
    lines += point_lines
    iq = (got.get("iq_a") or {}).get("value")
    if iq is None:
        return False, lines + ["Iq: not measured by the DC bench"]
    rel = abs(pred["iq_worst_a"] / iq - 1)
    ok &= rel <= TWIN_IQ_REL
    lines.append(f"Iq at the worst resistor corner: hand {pred['iq_worst_a'] * 1e6:.1f} uA, DC bench highest "
                 f"{iq * 1e6:.1f} uA ({'agree' if rel <= TWIN_IQ_REL else 'DISAGREE'} within {TWIN_IQ_REL:.0%})")
    return ok, lines


TWIN_LSB_REL = 0.05    # the sizing's ladder LSB (resistor model) against the trim bench's at typ


def trim_twins(pred: dict, rows: list[dict], ok: bool) -> tuple[bool, list[str]]:
    """Each DAC's LSB as the sizing's ladder predicts it (characterised resistor model, typ 27 C)
    against the trim bench's end-point LSB at typ (ngspice code sweep), within TWIN_LSB_REL: a
    ladder tapped at the wrong nodes, a swapped code sense (negative LSB) or a factor 2 shows.
    rows: the trim bench's table (benches.measure.trim_table, build/reports/trim_<view>.json)."""
    lines = []
    for name, rule in (pred.get("trim") or {}).items():
        got = next((r for r in rows if r["dac"] == name and r["corner"] == "tt/typ/typ"), None)
        if got is None:
            ok = False
            lines.append(f"trim {name}: no trim bench at typ to hold the sizing's LSB against")
            continue
        want = rule["lsb_ladder_frac"] * 100
        rel = abs(got["lsb_pct"] / want - 1)
        good = rel <= TWIN_LSB_REL
        ok &= good
        lines.append(f"trim {name} LSB at typ: sizing's ladder {want:.3f} %, trim bench {got['lsb_pct']:.3f} % "
                     f"({'agree' if good else 'DISAGREE'} within {TWIN_LSB_REL:.0%})")
    return ok, lines


TWIN_TRIM_REL = 0.002   # the trim bench's trimmed value against the trimmed DC bench at the trim point
_WHERE = re.compile(r"^(\S+), (-?[\d.]+) C, ([\d.]+) V, trimmed")


def dc_at(values: list[dict], corner: str, temp_c: float, vdd_v: float) -> float | None:
    """A trimmed DC bench figure at (temp_c, vdd_v) of one corner, interpolated linearly in
    temperature and supply between the bench's points ('where': '<corner>, <T> C, <V> V, trimmed
    ...'); None when the points do not bracket it."""
    pts = {}
    for v in values:
        m = _WHERE.match(v["where"])
        if m and m.group(1) == corner:
            pts[(float(m.group(2)), float(m.group(3)))] = v["value"]
    temps = sorted({t for t, _ in pts})
    vdds = sorted({u for _, u in pts})
    if not temps or not vdds or not (temps[0] <= temp_c <= temps[-1]) or not (vdds[0] <= vdd_v <= vdds[-1]):
        return None
    at_v = []
    for u in vdds:
        ts = [t for t in temps if (t, u) in pts]
        at_v.append(float(np.interp(temp_c, ts, [pts[(t, u)] for t in ts])))
    return float(np.interp(vdd_v, vdds, at_v))


def trim_point_twins(got: dict, rows: list[dict], ok: bool, temp_c: float = T_REF_C) -> tuple[bool, list[str]]:
    """The trim bench's trimmed Imaster and Vref at each corner (an operating point at 27 C and the
    nominal supply, at the chosen code) against the trimmed DC temperature bench of the same corner
    interpolated to that point (fresh operating points at other temperatures and supplies), within
    TWIN_TRIM_REL: a code the DC bench did not apply (one TRIMI LSB is 5 %) or a swapped bit shows."""
    lines = []
    for r in rows:
        key = "imaster_a" if r["dac"] == "TRIMI" else "vref_trimmed_v"
        vdd = r.get("vdd_v")
        dc = dc_at((got.get(key) or {}).get("values", []), r["corner"], temp_c, vdd) if vdd else None
        if dc is None:   # a trim corner the trimmed DC bench does not bracket is no agreement
            ok = False
            lines.append(f"trimmed {r['dac']} at {r['corner']}: trim bench {r['trimmed']:.5g}, not measured by the "
                         f"trimmed DC bench at {temp_c:g} C, {vdd} V (DISAGREE: no twin)")
            continue
        rel = abs(dc / r["trimmed"] - 1)
        good = rel <= TWIN_TRIM_REL
        ok &= good
        lines.append(f"trimmed {r['dac']} at {r['corner']}: trim bench {r['trimmed']:.5g}, DC bench at {temp_c:g} C, "
                     f"{vdd:g} V {dc:.5g} ({'agree' if good else 'DISAGREE'} within {TWIN_TRIM_REL:.1%})")
    return ok, lines


def supply_range(rows: dict, run: dict) -> dict:
    """The supply row: the range of supplies over which every DC point of every corner regulated."""
    vdds = run.get("vdds_v") or []
    reg = rows.get("dc_regulation_ok") or {}
    ok = bool(vdds) and reg.get("value") == 1
    nan = float("nan")
    out = {"min": min(vdds) if ok else nan, "max": max(vdds) if ok else nan,
           "where": (f"all DC points regulated at {', '.join(f'{v:g}' for v in vdds)} V" if ok
                     else f"not regulated: {reg.get('where', 'no DC data')}")}
    if reg.get("failed"):
        out["failed"] = list(reg["failed"])
    return out


def nodeset_hints(p: Paths) -> dict | None:
    """Operating-point hints from the sizing (design.json), if the sizing wrote them."""
    path = p.sizing / "nodeset.json"
    return json.loads(path.read_text()) if path.is_file() else None


# ------------------------------------------------------------------------------ layout and sign-off
def step_layout(p: Paths, logic_side: str = "west") -> dict:
    """Generate the block's GDS and LVS schematic from the sized netlist (the one the benches
    simulate, trim DACs included); the area row is the drawn bounding box. Writes the area by cell
    group (layout/area.py) to build/reports/area.md."""
    from .layout.area import area_table, format_area_table
    from .layout.bias_top import finger_mismatches, run_layout
    res = run_layout(p.need(p.netlist, "size"), p.layout, logic_side)
    area_twin(res.gds, res.area_mm2)
    x0, y0, x1, y1 = res.bbox_um
    fig = {"area_mm2": {"value": res.area_mm2, "where": f"layout bounding box {x1 - x0:.1f} x {y1 - y0:.1f} um"}}
    for view in ("schematic", "extracted"):
        merge_measured(p.build, view, fig)
    groups = area_table(json.loads((p.layout / f"{TOP}.layout.json").read_text()))
    _write_report(p.build / "reports" / "area.md", [f"# Where the area of {TOP} went ({res.area_mm2:.5f} mm2)", "",
                                                     format_area_table(groups)])
    log(f"layout: {res.gds} ({x1 - x0:.1f} x {y1 - y0:.1f} um = {res.area_mm2:.4f} mm2, "
        f"{res.runtime_s:.1f} s)")
    other = finger_mismatches(p.netlist.read_text())
    if other:
        log(f"layout: {len(other)} devices drawn with another finger count than the schematic's "
            f"(unmet item drawn_finger_counts): " + "; ".join(other))
    return fig


AREA_TWIN_REL = 1e-6   # the layout step's area against the written GDS read back (one 1 nm grid step is ~5e-6)


def area_twin(gds: Path, area_mm2: float, top: str = TOP) -> float:
    """The area row's figure (the generator's bounding box) against the top cell's bounding box of
    the GDS file as written, read back by klayout: another reading of the delivered view. Returns the
    GDS area (mm2); ToolError when they differ by more than AREA_TWIN_REL or the cell is missing."""
    import klayout.db as db
    ly = db.Layout()
    ly.read(str(gds))
    cell = ly.cell(top)
    if cell is None:
        raise ToolError(f"area twin: {gds} has no cell {top}")
    bb = cell.dbbox()
    got = bb.width() * bb.height() * 1e-6
    if not area_mm2 > 0 or abs(got / area_mm2 - 1) > AREA_TWIN_REL:
        raise ToolError(f"area twin: the layout step reports {area_mm2:.6f} mm2, {gds} reads {got:.6f} mm2")
    return got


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


# ------------------------------------------------------------------------------ planted faults
def step_faults(p: Paths, spec, only: list[str] | None = None) -> list[dict]:
    """Apply every planted fault to a copy and run the check(s) it names; a fault counts as caught
    only if a named check fails on the faulted copy while it passes on the clean design."""
    from .verify.faults import apply_netlist_fault, load_faults
    from .layout.faults import apply_layout_fault
    from .specs.table import check
    rows = []
    for fault in load_faults():
        if only and fault.id not in only:
            continue
        work = p.build / "faults" / fault.id
        work.mkdir(parents=True, exist_ok=True)
        if fault.target == "netlist":
            faulty = work / f"{TOP}.sp"
            faulty.write_text(apply_netlist_fault(p.need(p.netlist, "size").read_text(), fault))
            caught, detail = _spec_catches(p, spec, fault, faulty, work)
        else:
            gds = apply_layout_fault(p.need(p.gds, "layout"), work / f"{TOP}.gds", fault)
            caught, detail = _layout_catches(p, fault, gds, work)
        rows.append({"fault": fault.id, "text": fault.text, "check": ", ".join(fault.caught_by),
                     "caught": caught, "detail": detail})
        log(f"fault {fault.id}: {'caught' if caught else 'NOT CAUGHT'} ({detail})")
    return rows


def _spec_catches(p: Paths, spec, fault, netlist: Path, work: Path) -> tuple[bool, str]:
    """Run the typical-corner benches on a faulted netlist; caught if a named row FAILs there (a
    measured figure past its limit) and passes on the clean design's figures."""
    from .benches.measure import run_suite
    from .kit.binding import Corner
    from .specs.table import check
    clean = check(spec, load_measured(p.build, "schematic"))
    figs = run_suite(netlist, corners=[Corner()], temps=list(bench_temps_c(spec)),
                     vdds=[float(spec.design["vdd_nom_v"])], short=True, work_dir=work / "benches",
                     view="fault", nodeset=nodeset_hints(p), mc_runs=4, conditions=bench_conditions(spec),
                     kinds=bench_kinds(spec, fault.spec_rows()))
    figs.pop("_run", None)
    hits, notes = fault_hits(fault.spec_rows(), clean, check(spec, figs))
    return bool(hits), "; ".join(hits + notes) or "no named row failed"


def bench_kinds(spec, row_ids: list[str]) -> tuple[str, ...]:
    """The bench kinds that measure the named spec rows (benches.measure.FEEDS): a planted netlist
    fault is judged on its named rows only, so the other benches need not run (the trim procedure
    runs whenever the DUT has trim DACs)."""
    from .benches.measure import FEEDS
    keys = {spec.row(r).key for r in row_ids}
    kinds = tuple(k for k, fed in FEEDS.items() if keys & set(fed))
    if not kinds:
        raise ToolError(f"no bench measures the rows {row_ids}")
    return kinds


def fault_hits(rows: list[str], clean: list, faulted: list) -> tuple[list[str], list[str]]:
    """(hits, notes) of a netlist fault: a named row is a hit only when it FAILs on the faulted
    netlist (a measured figure past its limit) and PASSes on the clean design. A run that failed
    or did not converge ('runs failed'), a row not measured, or a row that already fails on the
    clean design is a note, never a catch."""
    clean_by, got_by = {v.row.id: v for v in clean}, {v.row.id: v for v in faulted}
    hits, notes = [], []
    for row in rows:
        got, ref = got_by.get(row), clean_by.get(row)
        if got is None:
            notes.append(f"{row}: no such row")
        elif ref is None or ref.status != "PASS":
            notes.append(f"{row}: {ref.status if ref else 'missing'} on the clean design (proves nothing)")
        elif got.status == "FAIL":
            hits.append(f"{row} {got.value:.4g} {got.row.unit}")
        elif got.status != "PASS":
            notes.append(f"{row}: {got.status} ({got.where[:60]}), not counted")
    return hits, notes


def _layout_catches(p: Paths, fault, gds: Path, work: Path) -> tuple[bool, str]:
    """Run the named layout checks on a faulted GDS copy; the clean layout must pass the same check
    (figures recorded by `bias-sizer drc/lvs/rings`), so a check that always fails catches nothing."""
    clean = load_measured(p.build, "schematic")
    clean_ok = {"drc": _value(clean, "drc_violations") == 0, "lvs": _value(clean, "lvs_match") == 1,
                "guard_rings": _value(clean, "guard_ring_ok") == 1}
    bad = [c for c in fault.caught_by if not clean_ok.get(c, False)]
    if bad:
        return False, f"clean layout does not pass {', '.join(bad)} (run drc/lvs/rings first)"
    hits = []
    for chk in fault.caught_by:
        if chk == "drc":
            n = step_drc(p, mp=2, gds=gds, tag=f"faults/{fault.id}/drc")
            if n > 0:
                hits.append(f"DRC {n} violations")
        elif chk == "lvs":
            if not step_lvs(p, gds=gds, tag=f"faults/{fault.id}/lvs"):
                hits.append("LVS mismatch")
        elif chk == "guard_rings":
            if not step_rings(p, gds=gds):
                hits.append("ring checker failed")
    return bool(hits), "; ".join(hits) or "no named check failed"


def _value(measured: dict, key: str):
    entry = measured.get(key)
    return entry.get("value") if isinstance(entry, dict) else entry


def format_fault_table(rows: list[dict]) -> str:
    head = ("fault", "check expected to catch it", "caught", "detail")
    body = [(r["fault"], r["check"], "yes" if r["caught"] else "NO", r["detail"]) for r in rows]
    widths = [max(len(str(x)) for x in col) for col in zip(head, *body)]
    lines = ["  ".join(h.ljust(w) for h, w in zip(head, widths)), "  ".join("-" * w for w in widths)]
    lines += ["  ".join(str(c).ljust(w) for c, w in zip(r, widths)) for r in body]
    n = sum(r["caught"] for r in rows)
    lines.append(f"faults: {n} of {len(rows)} caught")
    return "\n".join(lines)

"""The post-layout check cannot pass vacuously: the extracted netlist carries parasitics, and a
deliberately added parasitic on a sensitive node moves the figures the benches measure.

Used by the CI gate (on the CI's own extraction) and by ``tests/test_pex_block.py``.
"""
from __future__ import annotations

from pathlib import Path

from ..benches import measure as M
from ..kit.binding import Corner
from ..sim.runner import run_jobs
from .pex import cap_on_net, insert_loop_probes

VDD_V = 1.2
MIN_RES, MIN_CAP = 1000, 300          # a block of ~800 devices: thousands of R after TICER, hundreds of C
VREF_CAP_F = (10e-15, 5e-12)          # wiring capacitance on VREF (the cmim filter is a device, not counted)
R_FAULT_OHM = 100e3                   # series resistor on R1's terminals at va: moves Vref > 50 mV
R_FAULT_NET = "va"                    # the core node R1 hangs from (with the trim DACs VREF is a mux output
                                      # that carries no DC current: a series R there moves nothing)
C_FAULT = "10p"                       # capacitor on the bandgap OTA output: moves its loop, not its DC
VREF_MOVE_V = 0.05


def parasitic_counts(netlist: Path) -> dict:
    """R and C element counts of the drop-in body and the wiring capacitance on VREF (F)."""
    body = [ln for ln in Path(netlist).read_text().splitlines() if ln and ln[0] in "RrCc"]
    return {"n_res": sum(1 for ln in body if ln[0] in "Rr"),
            "n_cap": sum(1 for ln in body if ln[0] in "Cc"),
            "c_vref_f": cap_on_net(Path(netlist), "VREF")}


def add_parasitic(text: str, kind: str) -> str:
    """A deliberate parasitic in the extracted netlist text: ``r_vref`` puts R_FAULT_OHM in series
    with the resistor terminals on ``R_FAULT_NET`` (R1 at the core node va: Vref = (VBE/R1 + dVBE/R3) R4
    moves with it); ``c_vg`` puts C_FAULT from the bandgap OTA output to VSS."""
    lines = text.splitlines()
    end = max(i for i, ln in enumerate(lines) if ln.upper().startswith(".ENDS"))
    if kind == "c_vg":
        return "\n".join(lines[:end] + [f"CFAULT vg VSS {C_FAULT}"] + lines[end:]) + "\n"
    moved = 0
    for i, ln in enumerate(lines[:end]):
        tok = ln.split()
        if tok and tok[0][0] in "Xx" and any(t in ("rppd", "rhigh") for t in tok):
            for k in (1, 2):
                if tok[k].split(".")[0].lower() == R_FAULT_NET:
                    tok[k] = f"{R_FAULT_NET}_fault"
                    moved += 1
            lines[i] = " ".join(tok)
    if not moved:
        raise ValueError(f"no resistor terminal on {R_FAULT_NET} in the extracted netlist")
    return "\n".join(lines[:end] + [f"RFAULT {R_FAULT_NET} {R_FAULT_NET}_fault {R_FAULT_OHM:g}"] + lines[end:]) + "\n"


def _jobs(text: str, tag: str, nodeset: dict | None = None) -> list:
    """DC point and loop probe at typ, 27 C. nodeset: the sizing's operating-point guesses, as the
    benches get them (the extracted loop bench's op found no solution from no guess at all: gmin
    and source stepping failed and the transient op ran past its timeout)."""
    cond = M.Condition(Corner(), 27.0, VDD_V)
    kw = {"nodeset": nodeset, "solver": M.EXTRACTED_SOLVER}
    return [M.dc_temp_job(text, Corner(), VDD_V, 27.0, 27.0, 1.0, title=f"dc {tag}", **kw),
            M.loop_job(insert_loop_probes(text), cond, plus_is_input=None, title=f"loop {tag}", **kw)]


def _measure(text: str, dc_res, loop_res) -> dict:
    dc = M.measure_dc_temp(dc_res, M.walk_dut(text)["npn"])
    loop = M.measure_loop(loop_res)
    return {"vref": float(dc["vref"][0]), "imaster": float(dc["imaster"][0]),
            "loop_err": None if dc["loop_error_v"] is None else float(dc["loop_error_v"][0]),
            "npn_seen": dc["npn_seen"], "pm_bg": loop["bg"]["pm"], "fu_bg": loop["bg"]["fu"]}


def figures_of(texts: dict[str, str], work_dir: Path, nodeset: dict | None = None) -> dict[str, dict]:
    """Typical corner, 27 C, VDD_V, for each ``tag -> netlist text`` (all runs in parallel): Vref
    (V), master current (A), the bandgap OTA loop error (V), npn seen, and the bandgap loop's phase
    margin (deg) and unity-gain frequency (Hz)."""
    jobs = []
    for tag, text in texts.items():
        for j in _jobs(text, tag, nodeset):
            j.name = f"{tag}_{j.name}"
            jobs.append(j)
    res = run_jobs(jobs, Path(work_dir), progress=False)
    return {tag: _measure(text, res[2 * k], res[2 * k + 1]) for k, (tag, text) in enumerate(texts.items())}


def figures(text: str, work_dir: Path, tag: str, nodeset: dict | None = None) -> dict:
    """:func:`figures_of` for one netlist text."""
    return figures_of({tag: text}, work_dir, nodeset)[tag]


def check(netlist: Path, work_dir: Path, nodeset: dict | None = None) -> tuple[bool, str]:
    """Counts, then the clean figures against the two deliberate parasitics. (ok, one-line report)."""
    c = parasitic_counts(netlist)
    text = Path(netlist).read_text()
    f = figures_of({"clean": text, "r_vref": add_parasitic(text, "r_vref"),
                    "c_vg": add_parasitic(text, "c_vg")}, work_dir, nodeset)
    clean, r_bad, c_bad = f["clean"], f["r_vref"], f["c_vg"]
    dv = abs(r_bad["vref"] - clean["vref"])
    loop_moved = c_bad["fu_bg"] < 0.7 * clean["fu_bg"] or abs(c_bad["pm_bg"] - clean["pm_bg"]) > 5
    ok = (c["n_res"] > MIN_RES and c["n_cap"] > MIN_CAP and VREF_CAP_F[0] < c["c_vref_f"] < VREF_CAP_F[1]
          and dv > VREF_MOVE_V and loop_moved and abs(c_bad["vref"] - clean["vref"]) < 1e-3)
    msg = (f"{c['n_res']} R, {c['n_cap']} C, {c['c_vref_f'] * 1e15:.1f} fF wiring on VREF; "
           f"+{R_FAULT_OHM / 1e3:g} kOhm in series with R1 at {R_FAULT_NET} moves Vref {dv * 1e3:.0f} mV; "
           f"+{C_FAULT}F on vg: bandgap loop f_u {clean['fu_bg'] / 1e3:.0f} -> {c_bad['fu_bg'] / 1e3:.0f} kHz, "
           f"PM {clean['pm_bg']:.1f} -> {c_bad['pm_bg']:.1f} deg")
    print("pex sanity: " + msg)
    return ok, msg

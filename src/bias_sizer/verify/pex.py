"""RC parasitic extraction with KLayout-PEX (``kpex``, 2.5D engine) into a drop-in SPICE subcircuit.

``kpex`` needs Python >= 3.12 and lives in its own venv, ``.venv-pex`` at the repository root
(``scripts/install_pex.sh`` makes it). It runs its own LVS first (the cell must match), then
extracts wire R (Metal, Poly, contacts and vias) and C (area, fringe, side wall, to substrate and
net to net). With ``--blackbox true`` the MIM capacitor stays a ``cap_cmim`` device.

How the whole block is extracted (``extract(gds, cdl, cell, out_dir)``, default mode ``R+CC``):

* **Emitter window override.** kpex 0.6.12's ihp_sg13g2 tech info has no layer for the npn13G2
  emitter window (EmWind 33/0), which the LVS deck connects between the emitter pin and Metal1,
  so its R extractor stops ("emwind_drw (33/0): the tech info has no layer derived from it").
  :func:`write_tech_override` writes a copy of kpex's tech file into the run folder with EmWind
  declared as a pin-only layer; kpex then puts each npn terminal where it overlaps the Metal1 of
  its net (its rule for terminal layers without a conductor), i.e. where the emitter connects.
  kpex has no option for the tech file, so a small wrapper written next to it
  (``kpex_override.py``) swaps the path in; nothing inside ``.venv-pex`` is edited, a fresh
  install reproduces it. Lost: only the emitter window's own resistance (in the model card).
* **Per-finger LVS schematic.** kpex runs LVS without device combination (every finger keeps its
  own terminals on the RC network), so the schematic must list every finger: the layout
  generator's device-level CDL (``<cell>.layout.cdl``, dummies included) rewritten one finger per
  line by :func:`per_finger_cdl`. The drop-in still takes its ports from ``cdl``.
* **R and C in two runs, side by side.** kpex ``--mode RC`` distributes each capacitance over the
  R nodes nearest to it; on bias_top that step ran for more than 8 min and was stopped. Instead
  ``--mode R --reduce ticer`` (wire R network; TICER removes the internal nodes of the C-free
  network, exact at DC: 52 k -> 6 k resistors, Vref identical to 1 uV) and ``--mode CC``
  (net-to-net and net-to-substrate C) run in parallel (~1 min and ~3.6 min on one core each);
  :func:`merge_r_and_cc` puts each net's C on the root node of its R network (lumped per net).
  ``mode='RC'`` still selects kpex's single distributed run (fine for small cells).
* **Names.** kpex names nets after the layout (``$N``); :func:`lvs_net_names` maps them back to
  the schematic names through the LVS cross-reference, so internal nets keep their names
  (``va``, ``vb``, ``vg``, ``vset``, ``xota_bg_ota_t``; pieces ``vg.P3.nSD``) and the benches'
  loop-error and junction checks find their nodes. The drop-in has the schematic's name and port
  order; extracted ports the schematic does not have (``sub!``) become internal nodes; ``$``
  (an ngspice comment character) is replaced, a port called ``gnd`` is renamed (ngspice ties any
  node ``gnd`` to global ground, even inside a subcircuit). :func:`cap_on_net` sums the
  capacitance of one schematic net.
* **Loop probes.** :func:`insert_loop_probes` splices ``VLOOP_BG``/``VLOOP_CG`` 0 V sources
  between each OTA's output devices and the rest of its output net, like the schematic template.

Magic (``libs.tech/magic/ihp-sg13g2.magicrc``, extresist) was not needed: kpex keeps the kit
devices, gives the schematic ports and names back through LVS, and runs in ~4 min on the block.
kpex calls the ``klayout`` executable (PATH, or ``KPEX_KLAYOUT_EXE``) for its LVS step.
"""
from __future__ import annotations

import os
import re
import subprocess
import time
from dataclasses import dataclass
from pathlib import Path

from ..kit.binding import ToolError, find_kit

REPO_ROOT = Path(__file__).resolve().parents[3]
BUILD_DIR = REPO_ROOT / "build"
PEX_VENV = REPO_ROOT / ".venv-pex"
KPEX_PDK = "ihp_sg13g2"
_SPICE_SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
                "p": 1e-12, "f": 1e-15, "a": 1e-18}
_NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*$", re.IGNORECASE)


class PexError(ToolError):
    """kpex failed, LVS did not match, or the extracted netlist cannot serve as a drop-in."""


@dataclass
class PexResult:
    """Extraction result.

    netlist_path: drop-in subcircuit (schematic name and port order); raw_netlist_path: kpex's own;
    n_res / n_cap: parasitic R and C elements; total_cap_f: sum of all parasitic C [F];
    wall_s: kpex wall time [s]; ports: the drop-in's port order.
    """

    netlist_path: Path
    n_res: int
    n_cap: int
    total_cap_f: float
    wall_s: float
    raw_netlist_path: Path | None = None
    ports: tuple[str, ...] = ()


def kpex_exe() -> Path:
    """Path of the ``kpex`` executable (``BIAS_SIZER_KPEX`` overrides ``.venv-pex/bin/kpex``)."""
    return Path(os.environ.get("BIAS_SIZER_KPEX", PEX_VENV / "bin" / "kpex"))


def kpex_available() -> bool:
    """True when the kpex venv is installed (``scripts/install_pex.sh``)."""
    return kpex_exe().is_file()


def parse_spice_number(text: str) -> float:
    """SPICE number with scale suffix (``0.16f``, ``2.7k``, ``1meg``) -> float."""
    m = _NUMBER.match(text.strip())
    if not m:
        raise ValueError(f"not a SPICE number: {text!r}")
    return float(m.group(1)) * _SPICE_SCALE.get((m.group(2) or "").lower(), 1.0)


def _logical_lines(text: str) -> list[str]:
    """Join ``+`` continuation lines, drop comments and blank lines."""
    lines: list[str] = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def subckt_ports(netlist: Path | str, cell: str) -> list[str]:
    """Port names of ``.SUBCKT cell`` in a SPICE/CDL file (case-insensitive name match)."""
    text = Path(netlist).read_text() if isinstance(netlist, Path) else netlist
    for line in _logical_lines(text):
        tok = line.split()
        if tok[0].lower() == ".subckt" and len(tok) > 1 and tok[1].lower() == cell.lower():
            return [t for t in tok[2:] if "=" not in t]
    raise PexError(f"no .SUBCKT {cell} in {netlist if isinstance(netlist, Path) else 'netlist text'}")


def safe_node(name: str) -> str:
    """Node/instance name ngspice reads safely: ``\\$5.$1.Metal1`` -> ``_x5._x1.Metal1``.

    A node called ``gnd`` (or ``0``) is global ground in ngspice even inside a subcircuit, which
    would short that port to ground: it becomes ``gnd_net``.
    """
    name = name.replace("\\$", "$").replace("$", "_x")
    return f"{name}_net" if name.lower() in ("gnd", "0") else name


def _element_nodes(tok: list[str]) -> tuple[list[str], list[str]]:
    """Split an element line into (nodes, rest). R/C: 2 nodes; X: all tokens before the model name."""
    kind = tok[0][0].upper()
    if kind in "RC":
        return tok[1:3], tok[3:]
    if kind == "X":
        plain = [i for i, t in enumerate(tok) if i > 0 and "=" not in t]
        model_idx = plain[-1]
        return tok[1:model_idx], tok[model_idx:]
    raise PexError(f"unexpected element in extracted netlist: {' '.join(tok)}")


def lvs_net_names(lvsdb_path: Path) -> dict[str, str]:
    """Layout net name (kpex's ``$N``) -> schematic net name, from the LVS cross-reference.

    kpex names the nets of its netlist after the layout (only labelled nets have names), so
    internal nets such as the Banba core's ``va``/``vb`` or the OTA outputs would otherwise be
    anonymous ``$N``; the LVS pairing gives them back their schematic names.
    """
    import klayout.db as kdb
    lvs = kdb.LayoutVsSchematic()
    lvs.read(str(lvsdb_path))
    xref = lvs.xref()
    names: dict[str, str] = {}
    for cpair in xref.each_circuit_pair():
        for npair in xref.each_net_pair(cpair):
            lay, sch = npair.first(), npair.second()
            if lay is not None and sch is not None and sch.name:
                names[lay.expanded_name()] = sch.name
    return names


def _renamer(net_names: dict[str, str] | None):
    """Node renaming ``$N.<piece>`` -> ``<schematic net>.<piece>`` (lower case), then :func:`safe_node`."""
    lookup = {k.replace("\\$", "$"): v.lower() for k, v in (net_names or {}).items()}

    def rename(node: str) -> str:
        raw = node.replace("\\$", "$")
        base, dot, rest = raw.partition(".")
        if base in lookup and base.startswith("$"):
            raw = lookup[base] + dot + rest
        return safe_node(raw)
    return rename


def make_dropin(raw_text: str, cell: str, schematic_ports: list[str],
                net_names: dict[str, str] | None = None) -> tuple[str, list[str]]:
    """Rewrite kpex's subcircuit into one with the schematic's name and port order.

    ``net_names`` (:func:`lvs_net_names`) gives anonymous layout nets their schematic names.
    Returns (netlist text, element lines). Raises :class:`PexError` if a schematic port is missing.
    """
    lines = _logical_lines(raw_text)
    head = next((ln for ln in lines if ln.lower().startswith(".subckt")), None)
    if head is None:
        raise PexError("extracted netlist has no .SUBCKT")
    ext_ports = [t for t in head.split()[2:] if "=" not in t]
    by_lower = {p.lower(): p for p in ext_ports}
    missing = [p for p in schematic_ports if p.lower() not in by_lower]
    if missing:
        raise PexError(f"ports {missing} of the schematic are not in the extracted netlist "
                       f"(extracted ports: {ext_ports}); label them on Metal1 text 8/25")
    # extracted node name -> drop-in node name (schematic spelling for ports)
    rename = {by_lower[p.lower()]: safe_node(p) for p in schematic_ports}
    node_name = _renamer(net_names)
    body: list[str] = []
    for line in lines[lines.index(head) + 1:]:
        if line.lower().startswith(".ends"):
            break
        tok = line.split()
        nodes, rest = _element_nodes(tok)
        new_nodes = [rename.get(n, node_name(n)) for n in nodes]
        body.append(" ".join([safe_node(tok[0])] + new_nodes + rest))
    extra = [p for p in ext_ports if p.lower() not in {s.lower() for s in schematic_ports}]
    text = "\n".join(
        [f"* drop-in of {cell}: kpex 2.5D RC extraction, ports in schematic order",
         f"* extracted ports made internal: {' '.join(extra) or 'none'}",
         f".SUBCKT {cell} {' '.join(safe_node(p) for p in schematic_ports)}", *body, f".ENDS {cell}", ""])
    return text, body


def _check_under_build(out_dir: Path) -> Path:
    out_dir = out_dir.resolve()
    if BUILD_DIR.resolve() not in (out_dir, *out_dir.parents):
        raise PexError(f"extraction output {out_dir} must be below {BUILD_DIR}")
    return out_dir


# ---------------------------------------------------------------------------------------------
# Run-time overrides (generated into the run folder; nothing inside .venv-pex is edited)
# ---------------------------------------------------------------------------------------------
# The kit's npn13G2 emitter window (EmWind 33/0) is an LVS layer (npn13G2_e_pin <-> emwind_drw
# <-> Metal1) that kpex 0.6.12's ihp_sg13g2 tech info does not know; its R extractor refuses to
# run then ("the tech info has no layer derived from it"). The override declares it as a pin-only
# layer: kpex skips it as a conductor and puts the emitter terminal where it overlaps the Metal1
# of its net (kpex's rule for terminal layers it has no conductor for), which is where the
# emitter really connects. Lost: the emitter window's own resistance (part of the model card).
EMWIND_LAYER = {"purpose": "PURPOSE_CONTACT", "name": "EmWind",
                "description": "npn13G2 emitter window (device-internal; terminal on Metal1)",
                "drw_gds_pair": {"layer": 33}}
EMWIND_COMPUTED = {"kind": "KIND_PIN", "original_layer_name": "EmWind",
                   "layer_info": {"purpose": "PURPOSE_CONTACT", "name": "emwind_drw",
                                  "description": "npn13G2 emitter window", "drw_gds_pair": {"layer": 33}}}
# kpex_cli reads the tech file path from its PDK table; the wrapper swaps in the override.
_WRAPPER = '''"""kpex with a run-time tech override (written by bias_sizer.verify.pex)."""
import sys
import klayout_pex.kpex_cli as cli
TECH = sys.argv.pop(1)
_validate = cli.KpexCLI.validate_args
def validate_args(args):
    _validate(args)
    args.tech_pbjson_path = TECH
cli.KpexCLI.validate_args = staticmethod(validate_args)
from klayout_pex.__main__ import main
sys.argv[0] = "kpex"
main()
'''


def kpex_python() -> Path:
    """Python of the kpex venv (next to the ``kpex`` executable)."""
    return kpex_exe().parent / "python"


def kpex_tech_json() -> Path:
    """kpex's own ihp-sg13g2 tech file inside the kpex venv."""
    hits = sorted(kpex_exe().parent.parent.glob("lib/python3*/site-packages/klayout_pex_protobuf/ihp-sg13g2_tech.pb.json"))
    if not hits:
        raise PexError(f"kpex tech file ihp-sg13g2_tech.pb.json not found in {kpex_exe().parent.parent}")
    return hits[0]


def write_tech_override(run_dir: Path) -> Path:
    """Copy of kpex's ihp-sg13g2 tech info plus the EmWind pin layer -> ``run_dir/sg13g2_tech_override.pb.json``."""
    import json
    tech = json.loads(kpex_tech_json().read_text())
    if not any(layer["name"] == "EmWind" for layer in tech["layers"]):
        tech["layers"].append(EMWIND_LAYER)
    if not any(c["layer_info"]["name"] == "emwind_drw" for c in tech["lvs_computed_layers"]):
        tech["lvs_computed_layers"].append(EMWIND_COMPUTED)
    out = run_dir / "sg13g2_tech_override.pb.json"
    out.write_text(json.dumps(tech, indent=1))
    return out


_MOS_LINE = re.compile(r"^(M\S+)\s+((?:\S+\s+){4})(\S*mos\S*)\s+(.*)$", re.IGNORECASE)


def per_finger_cdl(text: str) -> str:
    """CDL with every MOS of ``ng`` fingers and multiplier ``M`` written as ng*M single-finger
    devices of width W/ng.

    kpex runs its LVS without device combination (each finger keeps its own terminals on the
    RC network), so a schematic device with ng=14 only matches 14 layout devices when the
    schematic lists them one by one. Other lines are kept as they are.
    """
    out = []
    for line in text.splitlines():
        m = _MOS_LINE.match(line.strip())
        if not m:
            out.append(line)
            continue
        name, nodes, model, params = m.group(1), m.group(2).split(), m.group(3), m.group(4).split()
        kv = {p.split("=", 1)[0].lower(): p.split("=", 1)[1] for p in params if "=" in p}
        ng, mult = int(float(kv.pop("ng", "1"))), int(float(kv.pop("m", "1")))
        w_m = parse_spice_number(kv.pop("w")) / ng
        rest = " ".join(f"{k.upper() if k in ('l',) else k}={v}" for k, v in kv.items())
        for k in range(ng * mult):
            suffix = f"_f{k}" if ng * mult > 1 else ""
            out.append(f"{name}{suffix} {' '.join(nodes)} {model} W={w_m * 1e6:.6g}u {rest} ng=1 M=1".rstrip())
    return "\n".join(out) + "\n"


def kpex_command(gds: Path, cdl: Path, cell: str, run_dir: Path, mode: str = "RC",
                 tech_json: Path | None = None) -> list[str]:
    """The kpex command line (2.5D engine, MIM caps kept as devices); with ``tech_json`` it runs
    through the override wrapper (``run_dir/kpex_override.py``)."""
    args = ["extract", "--pdk", KPEX_PDK, "--gds", str(gds), "--schematic", str(cdl),
            "--cell", cell, "--2.5D", "--mode", mode, "--blackbox", "true", "--out-dir", str(run_dir),
            "--cache-lvs", "false"]
    if tech_json is None:
        return [str(kpex_exe()), *args]
    wrapper = run_dir / "kpex_override.py"
    wrapper.write_text(_WRAPPER)
    return [str(kpex_python()), str(wrapper), str(tech_json), *args]


def _raw_netlist(run_dir: Path, cell: str) -> Path:
    """kpex's netlist in ``run_dir`` (the reduced one when kpex wrote it)."""
    hits = (sorted(run_dir.glob(f"*/{cell}_k25d_pex_netlist_reduced.spice"))
            or sorted(run_dir.glob(f"*/{cell}_k25d_pex_netlist.spice")))
    if not hits:
        raise PexError(f"kpex wrote no {cell}_k25d_pex_netlist.spice below {run_dir}")
    return hits[0]


def _lvsdb(run_dir: Path, cell: str) -> Path:
    hits = sorted(run_dir.glob(f"*/{cell}.lvsdb.gz")) or sorted(run_dir.glob(f"*/{cell}.lvsdb"))
    if not hits:
        raise PexError(f"kpex wrote no {cell}.lvsdb(.gz) below {run_dir}")
    return hits[0]


def _lvs_matched(run_dir: Path) -> bool:
    logs = list(run_dir.glob("*/*_lvs.log"))
    return any("Netlists match" in p.read_text(errors="replace") for p in logs)


def lvs_cdl_for(cdl: Path) -> Path:
    """The CDL kpex's LVS should compare against: the layout generator's own device-level CDL
    (``<stem>.layout.cdl``, one line per placed device, dummies included) when it sits next to
    ``cdl``, else ``cdl``."""
    layout_cdl = cdl.with_suffix(".layout.cdl")
    return layout_cdl if layout_cdl.is_file() else cdl


def _start_kpex(gds: Path, cdl: Path, cell: str, run_dir: Path, mode: str, env: dict) -> tuple:
    """Start one kpex run (its own run folder, tech override, per-finger CDL); (proc, cmd, log)."""
    run_dir.mkdir(parents=True, exist_ok=True)
    cmd = kpex_command(gds, cdl, cell, run_dir, mode, write_tech_override(run_dir))
    cmd += ["--log-level", "warning"]  # the info level prints every R and C (minutes on a block)
    if mode != "CC":
        # TICER node elimination: on the C-free R network of --mode R every internal node
        # (no device terminal, no port) goes, exactly at DC (star-mesh), 52k -> 6k R on bias_top
        cmd += ["--reduce", "ticer"]
    log = run_dir.parent / f"kpex_{mode}.log"
    fh = log.open("w")
    fh.write(" ".join(cmd) + "\n")
    fh.flush()
    return subprocess.Popen(cmd, cwd=run_dir.parent, env=env, stdout=fh, stderr=subprocess.STDOUT, text=True), cmd, log


def _dropin_of(run_dir: Path, cell: str, sch_ports: list[str], log: Path) -> tuple[str, list[str]]:
    if not _lvs_matched(run_dir):
        raise PexError(f"LVS of {cell} did not match before extraction (log {log}, {run_dir})")
    raw = _raw_netlist(run_dir, cell)
    return make_dropin(raw.read_text(), cell, sch_ports, lvs_net_names(_lvsdb(run_dir, cell)))


def merge_r_and_cc(r_body: list[str], cc_body: list[str]) -> list[str]:
    """Element lines of the R-only extraction plus the capacitors of the C-only (CC) one.

    The CC run puts each net's capacitance on the net's node (``vg``); the R run has that node
    too (the root of the net's resistor network), so the C lands there, lumped per net pair.
    Raises :class:`PexError` if a capacitor names a node the R netlist does not have.
    """
    nodes = set()
    for ln in r_body:
        tok = ln.split()
        nodes.update(_element_nodes(tok)[0])
    # a net's root node may have been reduced away: then its C goes to another node of the net
    # (the shortest name, i.e. the one nearest the root, e.g. a port or device terminal piece)
    by_net: dict[str, str] = {}
    for n in sorted(nodes, key=lambda x: (len(x), x)):
        by_net.setdefault(n.split(".", 1)[0].lower(), n)
    caps, missing = [], set()
    for ln in cc_body:
        tok = ln.split()
        if tok[0][0].upper() != "C":
            continue
        ends = [n if n in nodes else by_net.get(n.split(".", 1)[0].lower(), "") for n in tok[1:3]]
        missing.update(n for n, e in zip(tok[1:3], ends) if not e)
        caps.append(" ".join([f"Ccc{tok[0][1:]}", *ends, *tok[3:]]))
    if missing:
        raise PexError(f"nets of the CC extraction missing from the R extraction: {sorted(missing)[:10]}")
    return r_body + caps


def extract(gds: Path, cdl: Path, cell: str, out_dir: Path, mode: str = "R+CC",
            timeout_s: float = 1800.0, lvs_cdl: Path | None = None) -> PexResult:
    """Extract ``cell`` of ``gds`` into ``out_dir/<cell>_pex.spice``.

    mode: ``R+CC`` (default) runs kpex ``--mode R`` and ``--mode CC`` side by side and merges
    them (wire R network plus net-to-net and net-to-substrate C lumped at each net's root node);
    ``RC`` is kpex's single run with C distributed over the R nodes (exact, but its C
    distribution step took more than 8 min on bias_top), ``R`` or ``CC`` one of the two.
    ``cdl`` gives the drop-in's port order; kpex's LVS compares against ``lvs_cdl`` (default
    :func:`lvs_cdl_for`) written one finger per device (:func:`per_finger_cdl`). ``out_dir`` must
    be below ``build/``. Raises :class:`PexError` when kpex is missing or fails, when LVS does not
    match, or when a schematic port is missing from the layout.
    """
    if not kpex_available():
        raise PexError(f"kpex not installed at {kpex_exe()}: run scripts/install_pex.sh")
    out_dir = _check_under_build(Path(out_dir))
    gds, cdl = Path(gds).resolve(), Path(cdl).resolve()
    sch_ports = subckt_ports(cdl, cell)
    out_dir.mkdir(parents=True, exist_ok=True)
    fingers_cdl = out_dir / f"{cell}.fingers.cdl"
    fingers_cdl.write_text(per_finger_cdl(Path(lvs_cdl or lvs_cdl_for(cdl)).read_text()))
    env = dict(find_kit().env)  # PDK=ihp-sg13g2, PDK_ROOT
    modes = ("R", "CC") if mode == "R+CC" else (mode,)
    t0 = time.perf_counter()
    runs = {m: _start_kpex(gds, fingers_cdl, cell, out_dir / f"kpex_{m}", m, env) for m in modes}
    for m, (proc, _cmd, log) in runs.items():
        try:
            proc.wait(timeout=max(1.0, timeout_s - (time.perf_counter() - t0)))
        except subprocess.TimeoutExpired:
            for p, _c, _l in runs.values():
                p.kill()
            raise PexError(f"kpex --mode {m} on {cell} timed out after {timeout_s:.0f} s") from None
        if proc.returncode != 0:
            raise PexError(f"kpex --mode {m} on {cell} failed with exit code {proc.returncode} (log {log})")
    wall = time.perf_counter() - t0
    bodies = {m: _dropin_of(out_dir / f"kpex_{m}", cell, sch_ports, log)[1] for m, (_p, _c, log) in runs.items()}
    body = canonical_order(merge_r_and_cc(bodies["R"], bodies["CC"]) if mode == "R+CC" else bodies[mode])
    from ..sim.netlist import taps_note, trim_taps
    text = dropin_text(cell, sch_ports, body, mode,
                       [p for p in _ports_of_raw(out_dir / f"kpex_{modes[0]}", cell) if p.lower() not in {s.lower() for s in sch_ports}],
                       taps_note(trim_taps(cdl.read_text())))
    dropin = out_dir / f"{cell}_pex.spice"
    dropin.write_text(text)
    caps = [parse_spice_number(ln.split()[3]) for ln in body if ln[0].upper() == "C"]
    n_res = sum(1 for ln in body if ln[0].upper() == "R")
    return PexResult(dropin, n_res, len(caps), float(sum(caps)), wall,
                     _raw_netlist(out_dir / f"kpex_{modes[0]}", cell), tuple(sch_ports))


def _ports_of_raw(run_dir: Path, cell: str) -> list[str]:
    head = next(ln for ln in _logical_lines(_raw_netlist(run_dir, cell).read_text()) if ln.lower().startswith(".subckt"))
    return [t for t in head.split()[2:] if "=" not in t]


def canonical_order(body: list[str]) -> list[str]:
    """Element lines in an order that does not depend on kpex's numbering: devices, then R, then C,
    each sorted by model and values, then by the nets of its nodes (the piece numbers kpex adds to a
    net, ``VSS.P4.nSD``, change between runs too), last by the whole line (devices alike in all of
    that sit on the same nets). kpex lists the same elements
    in another order from run to run (measured: two extractions of one GDS); the kit draws mismatch
    per instance in netlist order, so without this a fixed-seed Monte Carlo of the extraction gave
    another 3-sigma each run (1.499 % and 1.485 %)."""
    rank = {"X": 0, "M": 0, "Q": 0, "R": 1, "C": 2}

    def key(ln: str) -> tuple:
        tok = ln.split()
        nodes, rest = _element_nodes(tok)
        base = tuple(re.split(r"\.(?:P\d+|_x\d+)", n, maxsplit=1)[0] for n in nodes)   # net, not kpex's piece
        return (rank.get(ln[:1].upper(), 3), " ".join(rest), base, " ".join(tok[1:]))
    return sorted(body, key=key)


def dropin_text(cell: str, ports: list[str], body: list[str], mode: str, extra_ports: list[str],
                notes: list[str] | tuple = ()) -> str:
    """The drop-in file: header comments (``notes``: e.g. the schematic's trim taps, whose nets keep
    their schematic names through the LVS cross-reference), ``.SUBCKT cell <schematic ports>``,
    elements, ``.ENDS``."""
    return "\n".join(
        [f"* drop-in of {cell}: kpex 2.5D extraction (mode {mode}), ports in schematic order",
         f"* extracted ports made internal: {' '.join(extra_ports) or 'none'}", *notes,
         f".SUBCKT {cell} {' '.join(safe_node(p) for p in ports)}", *body, f".ENDS {cell}", ""])


def _on_net(node: str, net: str) -> bool:
    """A drop-in node belongs to schematic net ``net`` if it is the net itself or a piece ``net.<...>``."""
    node = node.lower()
    base = net.replace("\\$", "$").replace("$", "_x").lower()
    return node in (base, safe_node(net).lower()) or node.startswith(base + ".")


def cap_on_net(netlist: Path, net: str) -> float:
    """Total parasitic capacitance [F] from ``net`` to everything else (substrate and other nets).

    Sums every C element of the drop-in netlist with exactly one terminal on ``net`` (any of its
    ``net.<piece>`` nodes); capacitors between two pieces of the same net are not counted.
    Device capacitance (MOS, cmim) is not included. ``net`` as in the schematic; unnamed nets carry
    kpex's ``$N`` name, written ``_xN``.
    """
    total, seen = 0.0, False
    for line in _logical_lines(Path(netlist).read_text()):
        tok = line.split()
        if tok[0][0].upper() != "C" or len(tok) < 4:
            continue
        a, b = _on_net(tok[1], net), _on_net(tok[2], net)
        seen = seen or a or b
        if a != b:
            total += parse_spice_number(tok[3])
    if not seen:
        raise PexError(f"net {net} has no parasitic capacitor in {netlist}")
    return total


def check_job(name: str, netlist: Path, cell: str, ports: list[str], port_dc: dict[str, float],
              dc_port: str, ac_port: str, freq_hz: float = 1e6, corner=None):
    """A :class:`SimJob` that biases every port of ``cell`` with a DC source and prints the DC
    current into ``dc_port`` [A] (``i_<port>_a``) and the capacitance seen at ``ac_port`` [F]
    (``c_<port>_f``, from the AC admittance at ``freq_hz``). Works on the schematic netlist and on
    the extracted drop-in alike, so the two can be compared.
    """
    from ..kit.binding import Corner
    from ..sim.runner import SimJob, render
    corner = corner or Corner()
    deck = render("verify/pex_bench.sp.j2", cell=cell, netlist=str(Path(netlist).resolve()),
                  lib_lines=corner.lib_lines(), ports=ports, port_dc=port_dc, dc_port=dc_port,
                  ac_port=ac_port, freq_hz=f"{freq_hz:g}")
    return SimJob(name, deck, outputs=["pex_ac.txt"], meta={"corner": corner, "netlist": str(netlist)})


# ---------------------------------------------------------------------------------------------
# Loop-probe variant of an extracted netlist
# ---------------------------------------------------------------------------------------------
# OTA output net and the prefix of the OTA's own (internal) nets, per probe of
# circuits/bias_top.sp.j2 ("VLOOP_x <OTA output> <gate net> 0": + node on the driving side).
LOOP_PROBES = {"VLOOP_BG": ("vg", "xota_bg_"), "VLOOP_CG": ("vg2", "xota_cg_")}
_MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")


def _net_of(node: str) -> str:
    """Schematic net of a drop-in node (``vg.P3.nSD`` -> ``vg``), lower case."""
    return node.split(".", 1)[0].lower()


def insert_loop_probes(text: str, cell: str = "bias_top",
                       probes: dict[str, tuple[str, str]] | None = None) -> str:
    """Probe variant of an extracted drop-in: a 0 V source ``VLOOP_x`` between each OTA's output
    transistors and the rest of the OTA output net, like the schematic template's.

    The OTA output devices are the MOS whose drain or source is on the output net ``out`` and
    that have another terminal on one of the OTA's own nets (prefix ``ota_prefix``: the tail
    node for the input device, the mirror gate for the load), which leaves out the power-down
    switch and the start-up device on the same net. Their terminals on ``out`` move to a new node
    ``<out>_ota``; ``VLOOP_x <out>_ota <node> 0`` joins it to the node where the first of them
    sat. Approximation: the wiring between the fingers of the output devices (a few ohms) is
    shorted. Raises :class:`PexError` if an OTA has no output device or the probe exists.
    """
    probes = probes or LOOP_PROBES
    lines = text.splitlines()
    start = next(i for i, ln in enumerate(lines) if ln.lower().startswith(f".subckt {cell.lower()} "))
    end = next(i for i, ln in enumerate(lines) if i > start and ln.lower().startswith(".ends"))
    extra: list[str] = []
    for vname, (out, prefix) in probes.items():
        if any(ln.split()[:1] == [vname] for ln in lines[start:end]):
            raise PexError(f"{vname} already in the netlist")
        drv_node, anchor, n_dev = f"{out}_ota", None, 0
        for i in range(start + 1, end):
            tok = lines[i].split()
            if not tok or tok[0][0].upper() != "X" or not any(t.lower() in _MOS_MODELS for t in tok):
                continue
            d, g, s = tok[1], tok[2], tok[3]
            nets = [_net_of(n) for n in (d, g, s)]
            if out not in (nets[0], nets[2]) or not any(n.startswith(prefix) for n in nets):
                continue
            for k in (1, 3):  # drain, source
                if _net_of(tok[k]) == out:
                    anchor = anchor or tok[k]
                    tok[k] = drv_node
            lines[i] = " ".join(tok)
            n_dev += 1
        if not n_dev:
            raise PexError(f"{vname}: no output device of the OTA ({prefix}*) on net {out}")
        extra.append(f"{vname} {drv_node} {anchor} 0")
    return "\n".join(lines[:end] + [f"* loop probes: {len(extra)} (extracted view)", *extra] + lines[end:]) + "\n"

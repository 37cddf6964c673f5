"""Planted faults: small edits, kept as data in ``faults/faults.yaml``, applied to copies of views.

Each fault names the checks that must catch it (``spec:<row>``, ``lvs``, ``drc``, ``guard_rings``).
A fault is *caught* when at least one of its named checks fails on the faulted copy. This module
applies netlist edits; layout edits are in :mod:`bias_sizer.layout.faults`.
"""
from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path

import yaml

from ..kit.binding import ToolError

REPO = Path(__file__).resolve().parents[3]
FAULTS_FILE = REPO / "faults" / "faults.yaml"
CHECK_KINDS = ("spec", "lvs", "drc", "guard_rings")


@dataclass(frozen=True)
class Fault:
    id: str
    text: str
    target: str          # netlist or layout
    edit: dict
    caught_by: tuple[str, ...]

    def spec_rows(self) -> list[str]:
        return [c.split(":", 1)[1] for c in self.caught_by if c.startswith("spec:")]


def load_faults(path: Path = FAULTS_FILE) -> list[Fault]:
    """Read and validate the fault list."""
    doc = yaml.safe_load(Path(path).read_text())
    faults = []
    for raw in doc.get("faults", []):
        f = Fault(raw["id"], raw.get("text", raw["id"]), raw["target"], raw["edit"],
                  tuple(raw["caught_by"]))
        if f.target not in ("netlist", "layout"):
            raise ToolError(f"{path}: fault {f.id}: target must be netlist or layout")
        for c in f.caught_by:
            if c.split(":", 1)[0] not in CHECK_KINDS:
                raise ToolError(f"{path}: fault {f.id}: unknown check '{c}'")
        faults.append(f)
    return faults


# ------------------------------------------------------------------ netlist edits
def _instance_lines(text: str):
    """Yield (index, tokens) of every instance line (continuations not used by our netlists)."""
    lines = text.splitlines()
    for i, ln in enumerate(lines):
        s = ln.strip()
        if s and s[0].upper() in "XMRQCDV" and not s.startswith("*"):
            yield i, s.split()


def _params_start(tokens: list[str]) -> int:
    for k, tok in enumerate(tokens):
        if "=" in tok:
            return k
    return len(tokens)


def scale_param(text: str, instances: str, param: str, factor: float) -> str:
    """Multiply ``param=<value>[u]`` of every instance matching the regex by ``factor``."""
    lines, hits = text.splitlines(), 0
    pat = re.compile(instances)
    for i, toks in list(_instance_lines(text)):
        if not pat.search(toks[0]):
            continue
        for k, tok in enumerate(toks):
            m = re.fullmatch(rf"({re.escape(param)})=([-+0-9.eE]+)([a-zA-Z]*)", tok)
            if m:
                toks[k] = f"{m.group(1)}={float(m.group(2)) * factor:.6g}{m.group(3)}"
                hits += 1
        lines[i] = " ".join(toks)
    if not hits:
        raise ToolError(f"fault edit scale_param: no instance matches {instances} with {param}=")
    return "\n".join(lines) + "\n"


def keep_one(text: str, instances: str) -> str:
    """Delete every instance matching the regex except the first."""
    pat = re.compile(instances)
    matched = [i for i, toks in _instance_lines(text) if pat.search(toks[0])]
    if len(matched) < 2:
        raise ToolError(f"fault edit keep_one: fewer than two instances match {instances}")
    drop = set(matched[1:])
    return "\n".join(ln for i, ln in enumerate(text.splitlines()) if i not in drop) + "\n"


def copy_group(text: str, instances: str, like: str) -> str:
    """Rebuild the group of instances matching ``instances`` as a copy of the group matching ``like``:
    as many instances as ``like`` has, each with the ``like`` instance's model and parameters, on the
    first matched instance's nets (e.g. the n-device made identical to the unit device: n = 1)."""
    pat, ref = re.compile(instances), re.compile(like)
    found = list(_instance_lines(text))
    matched = [(i, toks) for i, toks in found if pat.search(toks[0])]
    model_like = [toks for _, toks in found if ref.search(toks[0])]
    if not matched or not model_like:
        raise ToolError(f"fault edit copy_group: no instance matches {instances if not matched else like}")
    first, toks0 = matched[0]
    n_nets = _params_start(toks0) - 2
    nets = toks0[1:1 + n_nets]
    prefix = re.sub(r"\d+$", "", toks0[0])
    copies = [" ".join([f"{prefix}{k + 1}", *nets, *t[1 + n_nets:]]) for k, t in enumerate(model_like)]
    lines = text.splitlines()
    drop = {i for i, _ in matched}
    out = []
    for i, ln in enumerate(lines):
        if i == first:
            out += copies
        elif i not in drop:
            out.append(ln)
    return "\n".join(out) + "\n"


def short(text: str, instance: str, pins: list[int]) -> str:
    """Short the nets on two pins of an instance (0-based) with a 0 V source placed right after it,
    in the same subcircuit: both nets stay connected to everything else, as a metal short would
    leave them (re-wiring the pin instead would float the other net)."""
    lines = text.splitlines()
    for i, toks in _instance_lines(text):
        if toks[0] == instance:
            n_pins = _params_start(toks) - 2  # name ... model
            a, b = pins
            if max(a, b) >= n_pins:
                raise ToolError(f"fault edit short: {instance} has {n_pins} pins")
            lines.insert(i + 1, f"VFAULT_{instance} {toks[1 + a]} {toks[1 + b]} 0")
            return "\n".join(lines) + "\n"
    raise ToolError(f"fault edit short: no instance {instance}")


NETLIST_EDITS = {"scale_param": scale_param, "keep_one": keep_one, "copy_group": copy_group, "short": short}


def apply_netlist_fault(text: str, fault: Fault) -> str:
    """Return a faulted copy of a netlist text; the edit must change it."""
    (op, kwargs), = fault.edit.items()
    if op not in NETLIST_EDITS:
        raise ToolError(f"fault {fault.id}: unknown netlist edit '{op}'")
    out = NETLIST_EDITS[op](text, **kwargs)
    if out == text:
        raise ToolError(f"fault {fault.id}: the edit changed nothing")
    return out

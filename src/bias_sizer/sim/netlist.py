"""Netlist transforms the benches apply before simulation (never to the signed-off netlist).

:func:`collapse_parallel` merges identical parallel instances (same model, nodes and parameters)
into one instance with ``m=<count>``. Without mismatch this is electrically identical and makes a
block with hundreds of separate npn13G2 units simulate several times faster; Monte Carlo decks must
keep the separate instances (the kit draws mismatch per instance), so they never use it.
"""
from __future__ import annotations

import re
from collections import OrderedDict

_M = re.compile(r"^m=(\d+)$", re.IGNORECASE)


def _key(tokens: list[str]) -> tuple | None:
    """Grouping key of an instance line: everything but its name; None if it has m != 1."""
    rest = tokens[1:]
    if any((m := _M.match(t)) and m.group(1) != "1" for t in rest):
        return None
    return tuple(t for t in rest if not _M.match(t))


def collapse_parallel(text: str, models: tuple[str, ...] = ("npn13G2",)) -> str:
    """Merge identical parallel X-instances of the given models into one with ``m=count``."""
    out: list[str] = []
    groups: "OrderedDict[tuple, list[int]]" = OrderedDict()
    for line in text.splitlines():
        toks = line.split()
        if toks and toks[0][0] in "Xx" and any(t in models for t in toks):
            key = _key(toks)
            if key is not None:
                if key not in groups:
                    groups[key] = [len(out), 0]
                    out.append(line)
                groups[key][1] += 1
                continue
        if toks and toks[0].lower().startswith(".ends"):
            _flush(out, groups)
        out.append(line)
    _flush(out, groups)
    return "\n".join(out) + "\n"


def _flush(out: list[str], groups: "OrderedDict[tuple, list[int]]") -> None:
    for key, (idx, count) in groups.items():
        toks = out[idx].split()
        toks = [t for t in toks if not _M.match(t)]
        out[idx] = " ".join(toks + [f"m={count}"])
    groups.clear()


def nodeset_at(nodeset: dict | None, vdd_v: float) -> dict:
    """Node guesses for a bench at supply vdd_v. A nodeset may carry ``_vdd_v`` (the supply it was
    taken at) and ``_vdd_nodes`` (nodes that sit a fixed VSG below VDD: PMOS gates): those move
    with the supply, the others stay (a 1.2 V gate guess at 1.32 V stalled Monte Carlo op points)."""
    if not nodeset:
        return {}
    ref = nodeset.get("_vdd_v")
    moving = set(nodeset.get("_vdd_nodes", []))
    out = {}
    for node, v in nodeset.items():
        if node.startswith("_"):
            continue
        out[node] = round(v + (vdd_v - ref if ref is not None and node in moving else 0.0), 4)
    return out


# ---- trim-code ports of bias_top (issue 15) ----------------------------------------------------
_TRIM_PORT = re.compile(r"^(TRIM[A-Z])(\d+)$", re.IGNORECASE)


def trim_ports(text: str, top: str = "bias_top") -> list[str]:
    """The trim-code ports (``TRIMI0``, ``TRIMV2`` ...) of ``.subckt top``, in port order (none for
    the block as drawn and for its extraction)."""
    for line in text.splitlines():
        toks = line.split()
        if len(toks) > 2 and toks[0].lower() == ".subckt" and toks[1].lower() == top.lower():
            return [t for t in toks[2:] if "=" not in t and _TRIM_PORT.match(t)]
    return []


def default_trim_codes(ports: list[str]) -> dict[str, int]:
    """The default (untrimmed) code of each DAC of the ports: 2^(bits-1), the middle code the trim
    sizing centres the design on (sizing/trim.py)."""
    bits: dict[str, int] = {}
    for port in ports:
        name = _TRIM_PORT.match(port).group(1).upper()
        bits[name] = bits.get(name, 0) + 1
    return {name: 2 ** (n - 1) for name, n in bits.items()}


def trim_levels(ports: list[str], codes: dict[str, int] | None = None) -> list[tuple[str, int]]:
    """(bench net, bit value 0/1) per trim port for codes ``{'TRIMI': 3, 'TRIMV': 4}``: bit k of the
    code on port <name><k>; a DAC without a code given sits at its default code."""
    codes = default_trim_codes(ports) | dict(codes or {})
    out = []
    for port in ports:
        name, bit = _TRIM_PORT.match(port).groups()
        out.append((port.lower(), (int(codes[name.upper()]) >> int(bit)) & 1))
    return out


def trim_instance(text: str, codes: dict[str, int] | None = None) -> tuple[str, list[str]]:
    """(the bench's DUT instance line, its trim sources) for a bias_top netlist text: the trim
    ports (if any) at ``codes`` (default codes where not given), a 1 tied to VDD, a 0 to ground."""
    trim = trim_levels(trim_ports(text), codes)
    line = "XDUT vdd 0 vssm pd vref isnk1 isnk2 isnk3 isnk4 isrc1 isrc2" + "".join(f" {n}" for n, _ in trim) + " bias_top"
    return line, [f"V{n} {n} {'vdd' if b else '0'} DC 0" for n, b in trim]


_TAP_TG = re.compile(r"^M?X(T[IV])0_(\d+)([ab])N\s+\S+\s+\S+\s+(\S+)", re.IGNORECASE)
_TAP_NOTE = re.compile(r"^\*\s*TRIM_TAPS\s+(TRIM[A-Z])\s+(.+)$", re.IGNORECASE)


def trim_taps(text: str) -> dict[str, list[str]]:
    """The ladder node each code of each DAC selects, read from the first level of its mux tree
    (``XTI0_<j>a/bN``, or ``MXTI0_<j>a/bN`` in the LVS schematic: code 2j / 2j+1;
    circuits/trim_dac.sp.j2): ``{'TRIMI': [...], 'TRIMV': [...]}``, node names as in bias_top (none
    for a netlist without a trim). An extracted netlist names its devices after the layout: it
    carries the schematic's taps as ``* TRIM_TAPS <DAC> <node> ...`` lines (:func:`taps_note`)."""
    found: dict[str, dict[int, str]] = {}
    noted: dict[str, list[str]] = {}
    for line in text.splitlines():
        m = _TAP_TG.match(line.strip())
        if m:
            dac = {"TI": "TRIMI", "TV": "TRIMV"}[m.group(1).upper()]
            found.setdefault(dac, {})[2 * int(m.group(2)) + (m.group(3).lower() == "b")] = m.group(4)
        n = _TAP_NOTE.match(line.strip())
        if n:
            noted[n.group(1).upper()] = n.group(2).split()
    return {dac: [nodes[c] for c in sorted(nodes)] for dac, nodes in found.items()} or noted


def taps_note(taps: dict[str, list[str]]) -> list[str]:
    """Comment lines that carry the trim taps into a netlist whose devices lost their schematic
    names (the extracted drop-in): read back by :func:`trim_taps`."""
    return [f"* TRIM_TAPS {dac} {' '.join(nodes)}" for dac, nodes in sorted(taps.items())]

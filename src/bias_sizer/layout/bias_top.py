"""Whole-block layout of ``bias_top`` generated from a sized netlist, and its schematic CDL.

Flow::

    res = layout_bias_top(netlist_text, "build/layout/top/bias_top.gds")   # one flat cell bias_top
    run_drc(res.gds, "bias_top", ...); run_lvs(res.gds, res.cdl, "bias_top", ...)

* :func:`plan_block` groups the netlist devices (deterministic, from the netlist only):
  the npn13G2 units -> one common-centroid array (:func:`npn_groups`: A = the ``m`` diode units of
  ``Nx=nx_a``, B = the ``u`` units of ``Nx=nx_b``, A the group of smaller emitter area) with a
  dummy ring, the ``NPN_SHAPES`` smallest core shapes (rows) whose centroid error is within
  ``NPN_CENTROID_TOL_UM`` of the best offered to the packer; resistor chains of one (model, w, l)
  -> one interleaved multi-row array (serpentine chains joined inside the cell, near-square, other
  row counts offered to the packer, the largest also folded to the height of the npn array,
  :func:`fit_largest_res`), dummies at both ends of every row; MOS of one (kind, w, l) -> one
  cell (devices of a hierarchical instance, e.g. an OTA's input pair, get their own), every m
  unit a separate instance (wide ones split into parallel units), folded into one or more rows
  with a common centroid where the counts allow (:func:`mos_row.row_spec_choices`: matching
  first, then area and shape; a few shapes offered to the packer), one-finger short end dummies,
  ptap1 ring (NMOS) / NWell + ntap1 ring (PMOS); each cmim with Via stacks from both plates down
  to Metal3.
* MIM capacitors are placed over the npn array / resistor arrays / MOS cells where their Metal3
  pads and escapes stay clear of the host's Metal3 (:func:`place_caps_over`; in practice all on
  the npn array, whose Metal3 is only its unit columns); a host's other shapes are offered only
  if its caps fit on them too (:func:`caps_on_shapes`);
* cells are packed into shelves of columns (:func:`column_pack`: each column headed by a tall
  cell, smaller cells stacked above it in sub-rows), :func:`cell_gap` apart; :func:`best_packing`
  anneals over block width, cell order and cell shapes (``PACK_RUNS`` seeded runs, in parallel),
  the ``PACK_TRIALS`` best estimates are composed and the smallest block wins. :func:`compose_block` routes over the cells: Metal3
  escapes to Metal4 tracks, Metal5 verticals between rows; every port a Metal5 pin on the nearer of the north and south edges.
* the logic-side substrate ring: a ptap1 bar along the whole ``logic_side`` edge,
  ``LOGIC_RING_GAP_NM`` west of the cells, tied by a Metal1 strap to the VSS tap ring of the
  west-edge cell that carries the VSS label. ``logic_side='east'`` mirrors the finished block.
* :func:`schematic_cdl` writes the kit-LVS CDL of the design netlist (M/R/Q/C, substrate
  ``sub!``, PMOS bulk = the NWell net of its row) plus the layout-only devices (dummies, taps).

No shield is drawn (Vref runs on Metal3/Metal4 like every other net).
"""
from __future__ import annotations

import dataclasses
import json
import math
import random
import re
import time
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from . import cells  # noqa: F401
from .cells import cdl as cdlmod
from .cells.block import Column, Device, Placed, _metal3, compose_block, gap_of_keys, read_devices, well_key
from .cells.cmim import CmimSpec, cmim
from .cells.cmos_rows import CmosRowsSpec, cmos_rows, tree_order
from .cells.draw import Canvas, PinRef
from .cells.mos_row import mos_row, row_spec_choices
from .cells.npn_array import CENTROID_TOL_UM, NX_RANGE, NpnArraySpec, core_shapes, npn_array
from .cells.resistor_array import ResArraySpec, res_array
from .cells.tap_ring import add_tap_ring
from .tech.grids import metal_spec

TOP = "bias_top"
LETTERS = "ABCEFGHIJKLMNOPQRSTUVWXYZ"   # pattern letters ('D' = dummy)
LOGIC_RING_W_NM = 1000     # width of the logic-side ptap1 bar
LOGIC_RING_GAP_NM = 600    # space between the cells and the logic-side bar (a P+ tap: NBL.f 0.50 um from
                           # the nBuLay of an NWell cell on the west edge + margin; pSD.b 0.31 um otherwise)
LOGIC_RING_STRAP_NM = 1000 # Metal1 strap from the bar to the west cell's VSS ring bar
AREA_LIMIT_MM2 = 0.04
MOS_SHAPES = 3             # shape variants per MOS group offered to the packer
NPN_SHAPES = 7             # npn array core shapes (rows) offered to the packer, smallest arrays first ...
NPN_CENTROID_TOL_UM = CENTROID_TOL_UM   # ... whose A/B centroid error is within this of the best (npn_array)
DUMMY_L_MAX_M = 2e-6       # MOS end dummies: one finger, L capped here (a long-L dummy only costs area;
                           # the outer gates see the same poly/Activ neighbour either way)
EXTRA_RE = re.compile(r"^[MRQ]\S*_(D[\d_]+|tap_\w+)\s")   # layout-only device lines (dummies, taps)


def _clean(name: str) -> str:
    """Hierarchical netlist names (``XOTA_BG.ota_t``) -> CDL-safe names (``XOTA_BG_ota_t``)."""
    return name.replace(".", "_")


def design_devices(netlist_text: str, top: str = TOP) -> tuple[list[str], list[Device]]:
    """(ports, flat devices with CDL-safe names) of subckt ``top``."""
    m = re.search(rf"^\s*\.subckt\s+{top}\s+(.*)$", netlist_text, re.I | re.M)
    if not m:
        raise ValueError(f"netlist has no .subckt {top}")
    ports = [t for t in m.group(1).split() if "=" not in t]
    devs = read_devices(netlist_text, top)
    for d in devs:
        d.name, d.nets = _clean(d.name), [_clean(n) for n in d.nets]
    return ports, devs


# --------------------------------------------------------------------------- planning
@dataclass
class Plan:
    """Cells to place: ``cells`` = [(inst name, kind, spec, port->net map)], ``wells`` = PMOS device
    -> NWell net, ``alts`` = inst -> other specs of the same cell (shapes the packer may choose)."""
    cells: list = field(default_factory=list)
    wells: dict = field(default_factory=dict)
    alts: dict = field(default_factory=dict)


def _size_key(d: Device) -> tuple:
    return (d.kind, round(d.params.get("w", 0) * 1e9), round(d.params.get("l", 0) * 1e9))


MOS_CELL_MAX = len(LETTERS)   # devices of one MOS cell at most (one pattern letter each)
_ROLE = re.compile(r"^([A-Za-z]+)")


def mos_role(name: str) -> str:
    """A device's role: its name's leading letters (``XTI0_0aN`` -> ``XTI``, the TRIMI tree;
    ``XINV_TRIMV1P`` -> ``XINV``, the code inverters; ``XPD3`` -> ``XPD``)."""
    return _ROLE.match(name).group(1)


def mos_groups(devs: list[Device]) -> list[list[Device]]:
    """MOS devices grouped into rows: one (kind, w, l) per row; a size group whose devices all sit in
    hierarchical instances (names with '_' from flattening an X call) is split per instance; a size
    group of more than ``MOS_CELL_MAX`` devices (the trim DACs' switches and inverters, all of one
    size) is split by role (:func:`mos_role`), one cell per mux tree and one for the inverters."""
    groups: dict[tuple, list[Device]] = {}
    for d in devs:
        if d.kind in ("nmos", "pmos"):
            groups.setdefault(_size_key(d), []).append(d)
    out = []
    for key in sorted(groups):
        g = groups[key]
        insts = {d.name.rsplit("_X", 1)[0] if "_X" in d.name else None for d in g}
        if None not in insts and len(insts) > 1:
            for inst in sorted(insts):
                out.append([d for d in g if d.name.rsplit("_X", 1)[0] == inst])
        elif len(g) > MOS_CELL_MAX:
            roles = sorted({mos_role(d.name) for d in g})
            parts = [[d for d in g if mos_role(d.name) == r] for r in roles]
            if any(len(part) > MOS_CELL_MAX for part in parts):
                raise ValueError(f"MOS group {key}: a role holds more than {MOS_CELL_MAX} devices")
            out += parts
        else:
            out.append(g)
    return out


_PAIR = re.compile(r"^(X.+)([NP])$")


def cmos_pairs(devs: list[Device]) -> dict[str, dict[str, Device]]:
    """Complementary pairs of the MOS size groups too large for one row cell (more than
    ``MOS_CELL_MAX`` devices: the trim DACs' switches and code inverters): stem -> {'N': nmos, 'P':
    pmos} for devices named ``<stem>N`` / ``<stem>P`` of one W and L (trim_dac.sp.j2 names each
    transmission gate's and inverter's devices so)."""
    sizes: dict[tuple, int] = {}
    for d in devs:
        if d.kind in ("nmos", "pmos"):
            sizes[_size_key(d)] = sizes.get(_size_key(d), 0) + 1
    out: dict[str, dict[str, Device]] = {}
    for d in devs:
        m = _PAIR.match(d.name)
        if d.kind in ("nmos", "pmos") and m and sizes[_size_key(d)] > MOS_CELL_MAX and \
                (m.group(2) == "N") == (d.kind == "nmos"):
            out.setdefault(m.group(1), {})[m.group(2)] = d
    return {k: v for k, v in out.items() if len(v) == 2 and _size_key(v["N"])[1:] == _size_key(v["P"])[1:]}


def cmos_cells(devs: list[Device], ports: list[str]) -> list[tuple[list[str], list[Device]]]:
    """The complementary pairs (:func:`cmos_pairs`) grouped into cells: pairs joined by a net that
    only the pairs use and that is no block port (a mux node, an inverter's output) share a cell,
    one cell per trim DAC. Returns [(stems in netlist order, devices)]."""
    pairs = cmos_pairs(devs)
    mine = {id(d) for v in pairs.values() for d in v.values()}
    outside = {n for d in devs if id(d) not in mine for n in d.nets} | set(ports)
    parent = {s: s for s in pairs}

    def root(s):
        while parent[s] != s:
            s = parent[s]
        return s
    by_net: dict[str, list[str]] = {}
    for stem, v in pairs.items():
        for d in v.values():
            for n in d.nets[:3]:
                if n not in outside:
                    by_net.setdefault(n, []).append(stem)
    for stems in by_net.values():
        for s in stems[1:]:
            parent[root(s)] = root(stems[0])
    groups: dict[str, list[str]] = {}
    for stem in pairs:
        groups.setdefault(root(stem), []).append(stem)
    return [(stems, [pairs[s][k] for s in stems for k in "NP"]) for stems in groups.values()]


def res_chains(devs: list[Device]) -> dict[tuple, list[tuple[str, list[Device]]]]:
    """Resistor chains (series strings of one netlist prefix, e.g. ``XR1_1..XR1_64``) per (model, l):
    one array per segment length. A chain whose segments differ in width (the R4 trim ladder) is
    split into runs of one width, named ``<prefix>:<first>-<last>`` (segment numbers)."""
    chains: dict[str, list[Device]] = {}
    for d in devs:
        if d.kind in ("rppd", "rhigh", "rsil"):
            chains.setdefault(d.name.rsplit("_", 1)[0], []).append(d)
    out: dict[tuple, list] = {}
    for name, segs in chains.items():
        segs.sort(key=lambda d: int(d.name.rsplit("_", 1)[1]) if d.name.rsplit("_", 1)[1].isdigit() else 0)
        if len({_size_key(s)[2] for s in segs}) != 1:
            raise ValueError(f"resistor chain {name}: segments differ in length")
        runs = [[segs[0]]]
        for s in segs[1:]:
            if _size_key(s) != _size_key(runs[-1][0]):
                runs.append([])
            runs[-1].append(s)
        model, _, l_nm = _size_key(segs[0])
        for run in runs:
            tag = name if len(runs) == 1 else f"{name}:{_seg_no(run[0])}-{_seg_no(run[-1])}"
            out.setdefault((model, l_nm), []).append((tag, run))
    return out


def _seg_no(d: Device) -> str:
    return d.name.rsplit("_", 1)[1]


def chain_design(tag: str) -> str:
    """The netlist chain a run of :func:`res_chains` belongs to (``XR4:12-18`` -> ``XR4``)."""
    return tag.split(":", 1)[0]


def inner_nodes(segs: list[Device]) -> list[str]:
    """Nets between consecutive segments of a series chain (node k joins segment k-1 and k, 1-based)."""
    return [next(n for n in segs[k - 1].nets[:2] if n in segs[k].nets[:2]) for k in range(1, len(segs))]


def chain_taps(segs: list[Device], devs: list[Device]) -> dict[int, str]:
    """{k: net} of a chain's inner nodes that another device connects to (the trim ladder's taps)."""
    own = {id(d) for d in segs}
    used = {n for d in devs if id(d) not in own for n in d.nets}
    return {k: n for k, n in enumerate(inner_nodes(segs), start=1) if n in used}


def chain_ends(segs: list[Device]) -> tuple[str, str]:
    """End nets of a series chain (first segment's free end, last segment's free end)."""
    if len(segs) == 1:
        return segs[0].nets[0], segs[0].nets[1]
    a = next(n for n in segs[0].nets[:2] if n not in segs[1].nets[:2])
    b = next(n for n in segs[-1].nets[:2] if n not in segs[-2].nets[:2])
    return a, b


def interleave(counts: dict[str, int]) -> str:
    """All segments of several chains in one sequence, each chain spread evenly (largest remainder)."""
    total = sum(counts.values())
    done = {k: 0 for k in counts}
    seq = []
    for i in range(total):
        k = max(counts, key=lambda c: ((i + 1) * counts[c] / total - done[c], counts[c], c))
        done[k] += 1
        seq.append(k)
    return "".join(seq)


def res_pattern(seq: str, rows: int) -> str:
    """Fold a chain-order segment sequence into ``rows`` rows (boustrophedon: odd rows are drawn
    right to left), one dummy at both ends of every row; rows joined by '/'."""
    rows = max(1, min(rows, len(seq)))
    cuts = [round(k * len(seq) / rows) for k in range(rows + 1)]
    parts = [seq[cuts[r]:cuts[r + 1]] for r in range(rows)]
    return "/".join("D" + (p if r % 2 == 0 else p[::-1]) + "D" for r, p in enumerate(parts))


RES_ROW_STEPS = (-2, -1, 1, 2)   # resistor arrays: row counts offered to the packer beside the square one


def _res_row_alts(rows: int, n_seg: int) -> list[int]:
    """Other row counts of a resistor array (``RES_ROW_STEPS`` from ``rows``, 1..n_seg)."""
    return [rows + k for k in RES_ROW_STEPS if 1 <= rows + k <= n_seg]


def square_rows(n_seg: int, w_nm: int, l_nm: int) -> int:
    """Row count that makes an array of ``n_seg`` segments near-square: pitch about w + 0.82 um
    across, l + 3 um (heads and a shared channel) along."""
    col_nm, row_nm = w_nm + 820, l_nm + 3000
    return max(1, round(math.sqrt(n_seg * col_nm / row_nm)))


def npn_groups(npn: list[Device], vss: str = "VSS") -> tuple[tuple[str, int, int], tuple[str, int, int]]:
    """The two diode-connected npn13G2 groups as (collector net, units, Nx), A (the smaller total
    emitter count units * Nx: Q1) first. Checked, because the array draws exactly this: two groups
    (collector nets), every unit C = B = its group net and E = ``vss``, one Nx per group (one PCell
    width per column class) in the kit's 1..10, and an emitter-count ratio
    n = u*nx_b / (m*nx_a) > 1 (dVBE = VT ln n; any ratio, integer or not)."""
    groups: dict[str, list[Device]] = {}
    for d in npn:
        groups.setdefault(d.nets[0], []).append(d)
    if len(groups) != 2:
        raise ValueError(f"npn13G2: {len(groups)} collector nets {sorted(groups)}, the array needs two")
    out = []
    for net, ds in groups.items():
        bad = [d.name for d in ds if d.nets[1] != net or d.nets[2] != vss]
        if bad:
            raise ValueError(f"npn group {net}: {', '.join(bad[:3])} not diode-connected with E = {vss}")
        nxs = {int(d.params.get("nx", 1)) for d in ds}
        if len(nxs) != 1 or not set(nxs) <= set(NX_RANGE):
            raise ValueError(f"npn group {net}: Nx {sorted(nxs)}, the array needs one Nx in 1..10 per group")
        out.append((net, sum(int(d.params.get("m", 1)) for d in ds), nxs.pop()))
    a, b = sorted(out, key=lambda g: (g[1] * g[2], g[1], g[0]))
    if a[1] * a[2] == b[1] * b[2]:
        raise ValueError(f"npn groups {a} and {b}: equal emitter counts (n = 1, no dVBE)")
    return a, b


def plan_block(devs: list[Device], ports: list[str] | tuple = ()) -> Plan:
    """Deterministic grouping of the devices into generator cells (see module docstring); ``ports``:
    the block's ports (a CMOS switch cell brings out the ones its devices use)."""
    plan = Plan()
    rails = ("VDD", "VSS")
    paired = cmos_cells(devs, list(ports))
    in_pairs = {id(d) for _, ds in paired for d in ds}
    npn = [d for d in devs if d.kind == "npn13G2"]
    if npn:
        (a_net, m, nx_a), (b_net, u, nx_b) = npn_groups(npn)
        base = NpnArraySpec(name="qarr", m=m, u=u, nx_a=nx_a, nx_b=nx_b, a_net="QA", b_net="QB",
                            vss_net="VSS")
        spec, *alts = [dataclasses.replace(base, rows=r)
                       for r in core_shapes(base, NPN_SHAPES, NPN_CENTROID_TOL_UM)]
        plan.cells.append(("qarr", "npn", spec, {"QA": a_net, "QB": b_net}))
        plan.alts["qarr"] = alts
    # resistor arrays: one multi-row cell per (model, l), chains joined inside the cell; a chain's
    # inner nodes that other devices use (trim taps) are ports of the cell
    for gi, (key, chains) in enumerate(sorted(res_chains(devs).items())):
        model, l_nm = key
        letters = {name: LETTERS[i] for i, (name, _) in enumerate(chains)}
        seq = interleave({letters[n]: len(s) for n, s in chains})
        nets, widths, taps = {}, {}, {}
        for name, segs in chains:
            ch = letters[name]
            a, b = chain_ends(segs)
            nets[f"{ch}1"], nets[f"{ch}2"] = a, b
            widths[ch] = segs[0].params["w"]
            for k, net in chain_taps(segs, devs).items():
                nets[f"{ch}_n{k}"] = net
                taps.setdefault(ch, []).append(k)
        w_common = max(widths.values(), key=lambda w: (list(widths.values()).count(w), -w))
        w_nm = round(max(widths.values()) * 1e9)
        other = tuple(sorted((ch, w) for ch, w in widths.items() if round(w * 1e9) != round(w_common * 1e9)))
        rows = square_rows(len(seq), w_nm, l_nm)
        spec, *alts = [ResArraySpec(name=f"res{gi}", model=model, w_m=w_common, l_m=l_nm * 1e-9,
                                    pattern=res_pattern(seq, r), widths=other,
                                    taps=tuple(sorted((ch, tuple(ks)) for ch, ks in taps.items())))
                       for r in [rows] + _res_row_alts(rows, len(seq))]
        for sp in (spec, *alts):
            object.__setattr__(sp, "_seq", seq)           # for re-folding to a target height
            object.__setattr__(sp, "_letters", {ch: chain_design(name) for name, ch in letters.items()})   # layout_info
            object.__setattr__(sp, "_segments", {letters[name]: [d.name for d in segs] for name, segs in chains})
        plan.cells.append((spec.name, "res", spec, nets))
        plan.alts[spec.name] = alts
    # CMOS switch cells (the trim DACs: transmission-gate trees and code inverters, one cell each)
    for gi, (stems, ds) in enumerate(paired):
        name = f"cmos{gi}"
        mine = {id(d) for d in ds}
        used = {n for d in devs if id(d) not in mine for n in d.nets} | set(ports)
        by = {d.name: d for d in ds}
        columns = [(str(k), tuple(by[st + "N"].nets[:3]), tuple(by[st + "P"].nets[:3])) for k, st in enumerate(stems)]
        order = tree_order(columns, set(rails))
        tags = {}
        for k, st in enumerate(stems):
            tags[f"N{k}"], tags[f"P{k}"] = st + "N", st + "P"
        cports = sorted({n for d in ds for n in d.nets[:3] if n in used} - set(rails)) + list(rails)
        spec = CmosRowsSpec(name=name, w_m=ds[0].params["w"], l_m=ds[0].params["l"], columns=tuple(order),
                            ports=tuple(cports), vss=rails[1], vdd=rails[0])
        object.__setattr__(spec, "_tags", tags)             # for layout_info (design names)
        plan.cells.append((name, "cmos", spec, {}))
        for st in stems:
            plan.wells[st + "P"] = f"{name}_{spec.bulk_p}"     # flat_cdl prefixes internal nets
    # MOS rows
    for gi, group in enumerate(mos_groups([d for d in devs if id(d) not in in_pairs])):
        name = f"mos{gi}"
        letters = {d.name: LETTERS[i] for i, d in enumerate(group)}
        # a lone device (one instance, no matching partner) gets no end dummies
        dummies = 0 if len(group) == 1 and int(group[0].params.get("m", 1)) == 1 else 1
        dummy_l = min(group[0].params["l"], DUMMY_L_MAX_M)
        spec, *alts = row_spec_choices(name, group, letters, MOS_SHAPES, dummies=dummies, dummy_l_m=dummy_l)
        for sp in (spec, *alts):
            object.__setattr__(sp, "_letters", letters)     # for layout_info (design names)
        plan.cells.append((name, "mos", spec, {}))
        plan.alts[name] = alts
        if spec.kind == "pmos":
            for d in group:
                plan.wells[d.name] = f"{name}_{spec.bulk}"     # flat_cdl prefixes internal nets
    # capacitors
    for d in devs:
        if d.kind == "cmim":
            name = "cap_" + d.name.lower()
            spec = CmimSpec(name=name, w_m=d.params["w"], l_m=d.params["l"], plus_net="P", minus_net="M")
            plan.cells.append((name, "cap", spec, {"P": d.nets[0], "M": d.nets[1]}))
    return plan


def finger_mismatches(netlist_text: str, top: str = TOP) -> list[str]:
    """Devices the layout draws with another finger count than the schematic's ``ng`` (per ``m``
    unit: the instances a unit is split into times each instance's fingers). The kit's LVS compares
    total W only, but the PSP model gives another device for another finger count, so such a device
    is not simulated as drawn. Returns one 'name: schematic ng N, drawn U x G' per device."""
    ports, devs = design_devices(netlist_text, top)
    plan = plan_block(devs, ports)
    by = {d.name: d for d in devs}
    out = []
    for _inst, kind, spec, _nets in plan.cells:
        if kind == "mos":
            pattern = spec.pattern.replace("/", "")
            for name, ch in _row_letters(spec).items():
                d = by[name]
                units = pattern.count(ch) // int(d.params.get("m", 1))
                if units * spec.ng != int(d.params.get("ng", 1)):
                    out.append(f"{name}: schematic ng {int(d.params.get('ng', 1))}, drawn {units} x {spec.ng}")
        elif kind == "cmos":
            out += [f"{name}: schematic ng {int(by[name].params.get('ng', 1))}, drawn 1 x 1"
                    for name in getattr(spec, "_tags", {}).values() if int(by[name].params.get("ng", 1)) != 1]
    return out


# --------------------------------------------------------------------------- cells
def cap_cell(spec: CmimSpec, shield: bool = False) -> tuple[Canvas, str]:
    """cmim with both plates brought down to Metal3 pads (candidate pins for the block router).

    Bottom plate (Metal5): a Metal5 tab right of the plate with a Via4/Via3 stack. Top plate
    (TopMetal1): a TopMetal1 strap west onto a separate Metal5 island (TopVia1), then Via4/Via3.
    ``shield``: a Metal4 plate of the top-plate net under the whole bottom plate, joined to the
    island's Metal4 pad (:func:`_shield_box`), so the bottom plate sees its own cap's other net
    instead of the host cell and the tracks below it.
    """
    cv, text = cmim(spec)
    for s in list(cv.cell.each_shape(cv.layout.layer(*_lay("Metal5", "text")))) + \
            list(cv.cell.each_shape(cv.layout.layer(*_lay("TopMetal1", "text")))):
        s.delete()
    dev = cv.devices[0]
    top, bot = dev["pins"]["PLUS"].box, dev["pins"]["MINUS"].box
    # bottom plate tab (Metal5), 2 x 2 um right of the plate, via stack to Metal3 at its centre
    tab = db.Box(bot.right - 10, bot.bottom, bot.right + 2000, bot.bottom + 2000)
    cv.box("Metal5", tab)
    xm, ym = tab.right - 1000, tab.bottom + 1000
    cv.via(xm, ym, 3, 5, stretch="y")
    # top plate: TopMetal1 strap to an island 3 um west of the Metal5 plate
    isl = db.Box(bot.left - 5000, bot.bottom, bot.left - 3000, bot.bottom + 2000)
    cv.box("Metal5", isl)
    cv.box("TopMetal1", db.Box(isl.left, isl.bottom, top.left + 2000, isl.top))
    xt, yt = isl.center().x, isl.center().y
    cv.box("TopVia1", db.Box(xt - 210, yt - 210, xt + 210, yt + 210))
    cv.via(xt, yt, 3, 5, stretch="y")
    if shield:
        for box in _shield_boxes(bot, isl):
            cv.box("Metal4", box)
    h = 145
    cv.pins = [PinRef(spec.plus_net, "Metal3", db.Box(xt - h, yt - h, xt + h, yt + h)),
               PinRef(spec.minus_net, "Metal3", db.Box(xm - h, ym - h, xm + h, ym + h))]
    return cv, text


SHIELD_STRIPE_NM = 20000   # cap shield stripes: at most this tall (Slt.c: no metal wider than 30 um
SHIELD_SLOT_NM = 1000      # without slits) and this far apart (Mn.f 0.6 um between wide lines + margin)


def _shield_boxes(bot: db.Box, island: db.Box) -> list[db.Box]:
    """Metal4 shield under a cap's bottom plate ``bot`` (Metal5): horizontal stripes from the
    top-plate island's west edge to the plate's east edge, at most ``SHIELD_STRIPE_NM`` tall and
    ``SHIELD_SLOT_NM`` apart, joined by a spine as wide as the island along its west edge (the
    island's via stack lands its Metal4 pad in the shield). The bottom-plate tab's Metal4 pad,
    ~0.85 um east of the plate, keeps Mn.b/Mn.e clear (short parallel run, no Mn.f)."""
    n = max(1, -(-(bot.height() + SHIELD_SLOT_NM) // (SHIELD_STRIPE_NM + SHIELD_SLOT_NM)))
    pitch = (bot.height() + SHIELD_SLOT_NM) // n
    pitch -= pitch % 10
    out = [db.Box(island.left, bot.bottom + k * pitch, bot.right,
                  bot.top if k == n - 1 else bot.bottom + (k + 1) * pitch - SHIELD_SLOT_NM) for k in range(n)]
    return out + [db.Box(island.left, bot.bottom, island.right, bot.top)]


def shield_cap(nets: dict[str, str]) -> bool:
    """True if a cap's bottom plate (``M``) should be shielded by its top-plate net (``P``): the top
    plate is a supply (``SHIELD_NETS``) and the bottom plate is not. A supply-decoupled gate (e.g.
    ``vg`` on CG to VDD) must follow the supply; every fF from its Metal5 plate to the host below
    (substrate, VSS, collector lines) divides that against the cap (measured: vg's plate over the
    npn array, 54 fF to VSS/sub!/vq, cost 5 dB of 10 kHz PSRR)."""
    return nets["P"] in SHIELD_NETS and nets["M"] not in SHIELD_NETS


def quiet_nets(plan: Plan) -> tuple[str, ...]:
    """Block nets the router keeps away from neighbour tracks (:func:`compose_block` ``quiet``): the
    bottom plates of shielded caps (:func:`shield_cap`), i.e. gates decoupled to a supply. (Measured:
    vg on a track one pitch from vbc over 120 um, 10 fF, cost 1.3 dB of 10 kHz PSRR.)"""
    return tuple(sorted({nets["M"] for _, kind, _, nets in plan.cells if kind == "cap" and shield_cap(nets)}))


SHIELD_NETS = ("VDD", "VSS")   # supply nets a cap's bottom plate may be shielded with (:func:`shield_cap`)


def _lay(name: str, purpose: str):
    from .tech.kit_layers import layer
    return layer(name, purpose)


def build_cells(plan: Plan) -> list[Placed]:
    """Run the generators of every planned cell."""
    out = []
    for inst, kind, spec, nets in plan.cells:
        if kind == "npn":
            cv, text, _ = npn_array(spec)
        elif kind == "res":
            cv, text = res_array(spec)
        elif kind == "mos":
            cv, text = mos_row(spec)
        elif kind == "cmos":
            cv, text = cmos_rows(spec)
        else:
            cv, text = cap_cell(spec, shield=shield_cap(nets))
        out.append(Placed(inst, cv, text, dict(nets)))
    fit_largest_res(plan, out)
    return out


def cell_choices(plan: Plan, placed: list[Placed]) -> dict[str, list[Placed]]:
    """inst -> [the placed cell, its alternative shapes built] (``plan.alts``), for the packer."""
    kinds = {c[0]: c[1] for c in plan.cells}
    out = {}
    for p in placed:
        gen = {"mos": mos_row, "res": res_array, "npn": _npn_cell}.get(kinds[p.inst])
        alts = [Placed(p.inst, *gen(sp), dict(p.nets)) for sp in plan.alts.get(p.inst, [])] if gen else []
        out[p.inst] = [p] + alts
    return out


def _npn_cell(spec: NpnArraySpec) -> tuple[Canvas, str]:
    """(canvas, CDL) of an npn array (the generator also returns its pattern)."""
    cv, text, _ = npn_array(spec)
    return cv, text


def fit_largest_res(plan: Plan, placed: list[Placed]) -> None:
    """Offer the packer one more shape of the largest resistor cell: re-folded to the height of the
    tallest other cell (the npn array), so it can fill the shelf beside it (more rows while the cell
    stays no taller). The square fold stays the default; every extra row adds a channel, so the
    tall fold is larger (0.5 um x 9 um rppd, 135 segments: 2 rows 2780 um^2, 9 rows 4300 um^2) and
    the packer takes it only where it pays."""
    res = [(i, p) for i, p in enumerate(placed) if plan.cells[i][1] == "res"]
    others = [p.canvas.cell.bbox().height() for i, p in enumerate(placed) if plan.cells[i][1] != "res"]
    if not res or not others:
        return
    i, p = max(res, key=lambda ip: ip[1].canvas.cell.bbox().area())
    inst, kind, spec, nets = plan.cells[i]
    target = max(others)
    rows = max([spec.pattern.count("/")] + [a.pattern.count("/") for a in plan.alts.get(inst, [])]) + 1
    best = None
    while rows < len(spec._seq):
        rows += 1
        cand = _refold(spec, rows)
        cv, text = res_array(cand)
        if cv.cell.bbox().height() > target:
            break
        best = cand
    if best is not None:
        plan.alts.setdefault(inst, []).append(best)


def _refold(spec: ResArraySpec, rows: int) -> ResArraySpec:
    """The same resistor array folded into ``rows`` rows (keeps the plan's private attributes)."""
    cand = dataclasses.replace(spec, pattern=res_pattern(spec._seq, rows))
    object.__setattr__(cand, "_seq", spec._seq)
    object.__setattr__(cand, "_letters", spec._letters)
    return cand


CAP_GAP_NM = 2000          # space between overlay capacitors on one host
CAP_EDGE_NM = 1000         # overlay capacitor inside its host's outline by this much
CAP_STEP_NM = 1000         # search step of overlay positions
CAP_HOSTS = ("npn", "res", "mos")   # cells with Metal3 only in a few columns and no Metal4 and up


def place_caps_over(plan: Plan, placed: list[Placed]) -> list[Placed]:
    """MIM capacitors (Metal5/TopMetal1, via stacks to Metal3 pads) placed over resistor arrays and
    MOS cells (largest cap first, hosts largest first, first fit from the host's south-east
    corner): a position is taken when the cap stays ``CAP_EDGE_NM`` inside the host, ``CAP_GAP_NM``
    from other caps there, and its Metal3 pads and their straight-down escapes keep clear of the
    host's Metal3 and of the other caps' pads and escapes (:func:`_cap_fits`). The caps that find no
    host stay ordinary cells. Marks the hosted ones (``host``, ``rel``)."""
    kinds = {c[0]: c[1] for c in plan.cells}
    hosts = sorted((p for p in placed if kinds[p.inst] in CAP_HOSTS), key=lambda p: -p.canvas.cell.bbox().area())
    caps = sorted((p for p in placed if kinds[p.inst] == "cap"), key=lambda p: -p.canvas.cell.bbox().area())
    taken = {h.inst: [] for h in hosts}     # host -> [(cap bbox, cap Metal3 + escapes)] in host coordinates
    out = []
    for c in caps:
        for h in hosts:
            rel = _cap_position(c, h, taken[h.inst])
            if rel is not None:
                c.host, c.rel = h.inst, rel
                out.append(c)
                break
    return out


def caps_on_shapes(choices: dict[str, list[Placed]], hosted: list[Placed]) -> dict[str, list[Placed]]:
    """Host shapes that carry the same caps: for every host of ``hosted`` caps, keep the variants in
    ``choices`` on which all its caps fit (same first-fit as :func:`place_caps_over`), each with its
    cap positions in ``cap_rels`` (cap inst -> rel); :func:`set_cap_positions` applies them."""
    out = dict(choices)
    for inst in {c.host for c in hosted}:
        caps = sorted((c for c in hosted if c.host == inst), key=lambda c: -c.canvas.cell.bbox().area())
        keep = []
        for v in choices.get(inst, []):
            taken, rels = [], {}
            for c in caps:
                rel = _cap_position(c, v, taken)
                if rel is None:
                    break
                rels[c.inst] = rel
            else:
                v.cap_rels = rels
                keep.append(v)
        out[inst] = keep
    return out


def set_cap_positions(cells: list[Placed], hosted: list[Placed]) -> None:
    """Move the hosted caps to their positions on the host shapes chosen in ``cells``."""
    by_inst = {c.inst: c for c in hosted}
    for p in cells:
        for inst, rel in getattr(p, "cap_rels", {}).items():
            by_inst[inst].rel = rel


def _cap_position(cap: Placed, host: Placed, taken: list) -> tuple[int, int] | None:
    """First free (dx, dy) of the cap's bbox lower-left relative to the host's (dbu), or None."""
    hb, cb = host.canvas.cell.bbox(), cap.canvas.cell.bbox()
    host_m3 = _metal3(host.canvas)
    for y in range(hb.bottom + CAP_EDGE_NM, hb.top - CAP_EDGE_NM - cb.height() + 1, CAP_STEP_NM):
        for x in range(hb.right - CAP_EDGE_NM - cb.width(), hb.left + CAP_EDGE_NM - 1, -CAP_STEP_NM):
            x, y = x - x % 10, y - y % 10
            box = db.Box(x, y, x + cb.width(), y + cb.height())
            if any(box.enlarged(CAP_GAP_NM, CAP_GAP_NM).overlaps(b) for b, _ in taken):
                continue
            own = _cap_metal3(cap, x - cb.left, y - cb.bottom, (hb.bottom, hb.top))
            if _cap_fits(own, host_m3, taken):
                taken.append((box, own))
                return x - hb.left, y - hb.bottom
    return None


def _cap_metal3(cap: Placed, dx: int, dy: int, y_range: tuple[int, int]) -> db.Region:
    """The cap's Metal3 (pads) moved by (dx, dy) plus its pads' escape lines across ``y_range`` (the
    host's height: :func:`compose_block` keeps such a line free of other Metal3)."""
    w3 = metal_spec(3).width_nm
    reg = _metal3(cap.canvas).moved(dx, dy)
    for pin in cap.canvas.pins:
        x = pin.box.moved(dx, dy).center().x
        reg.insert(db.Box(x - w3 // 2, y_range[0], x + w3 // 2, y_range[1]))
    return reg.merged()


def _cap_fits(own: db.Region, host_m3: db.Region, taken: list) -> bool:
    """True if ``own`` (Metal3 + escapes) keeps Metal3 spacing from the host and the other caps."""
    space = round(metal_spec(3).pitch_nm - metal_spec(3).width_nm) + 100    # Mn_b with a margin
    grown = own.sized(space)
    others = host_m3.dup()
    for _, r in taken:
        others += r
    return not grown.interacting(others).count()


def column_pack(cells: list[Placed], width_nm: int, order: list[str] | None = None) -> tuple[list[list], int, int]:
    """Shelves of columns for a block ``width_nm`` wide: each shelf's height is set by its tallest
    remaining cell; the shelf is filled left to right with columns, each headed by the tallest
    remaining cell that still fits the width, with smaller cells stacked above it in sub-rows up to
    the shelf height. Cells, sub-rows and shelves are :func:`cell_gap` apart (routing runs over the
    cells). Cells are taken in ``order`` (instance names; default: tallest first), the order
    :func:`best_packing` searches over. Returns (shelves, width, height) (nm) of the packing."""
    info = {p.inst: _pack_info(p) for p in cells}
    w = lambda p: info[p.inst][0]       # noqa: E731
    h = lambda p: info[p.inst][1]       # noqa: E731
    keys = lambda ps: {info[p.inst][2] for p in ps}     # noqa: E731
    if order is None:
        rem = sorted(cells, key=lambda p: (-h(p), -w(p), p.inst))
    else:
        by_name = {p.inst: p for p in cells}
        rem = [by_name[i] for i in order]
    shelves, est_h, est_w, below = [], 0, 0, set()
    while rem:
        shelf_h = h(rem[0])
        shelf, x, prev, top_h, shelf_keys = [], 0, set(), 0, set()
        while True:
            head = next((p for p in rem if not shelf or x + gap_of_keys(prev, keys([p])) + w(p) <= width_nm), None)
            if head is None:
                break
            rem.remove(head)
            x += gap_of_keys(prev, keys([head])) if shelf else 0
            subrows, top, col_keys = [[head]], h(head), keys([head])
            while True:                       # stack sub-rows above the head inside its width
                sub, sub_w, sub_keys, last = [], 0, set(), keys(subrows[-1])
                for p in list(rem):
                    kp = keys([p])
                    pw = sub_w + (gap_of_keys(sub_keys, kp) if sub else 0) + w(p)
                    if pw <= w(head) and top + gap_of_keys(last, kp) + h(p) <= shelf_h:
                        sub.append(p)
                        sub_w, sub_keys = pw, sub_keys | kp
                        rem.remove(p)
                if not sub:
                    break
                top += gap_of_keys(last, sub_keys) + max(h(p) for p in sub)
                subrows.append(sub)
                col_keys |= sub_keys
            shelf.append(Column(subrows) if len(subrows) > 1 else head)
            top_h = max(top_h, top)
            prev = col_keys
            shelf_keys |= col_keys
            x += w(head)
        est_h += (gap_of_keys(below, shelf_keys) if shelves else 0) + top_h
        below = shelf_keys
        shelves.append(shelf)
        est_w = max(est_w, x)
    return shelves, est_w, est_h


def _pack_info(p: Placed) -> tuple[int, int, object]:
    """(width, height, :func:`well_key`) of a cell (dbu), cached on its canvas for the packer."""
    if getattr(p.canvas, "_pack_info", None) is None:
        bb = p.canvas.cell.bbox()
        p.canvas._pack_info = (bb.width(), bb.height(), well_key(p))
    return p.canvas._pack_info


PACK_SEED = 1              # the packing search is random but reproducible: run k uses seed PACK_SEED + k
PACK_RUNS = 48             # independent simulated-annealing runs of the packing search ...
PACK_STEPS = 4000          # ... and steps per run
PACK_WORKERS = 8           # runs in parallel (forked processes; at most the CPU count)
PACK_T0 = 0.05             # initial temperature (relative area increase accepted with p = 1/e)
PACK_COOL = 0.01 ** (1 / PACK_STEPS)   # temperature factor per step (T0 / 100 at the end of a run)
PACK_JITTER = 0.8          # cell heights scaled by 1..1+PACK_JITTER for the cell order
PACK_ASPECT = 1.2          # blocks more elongated than this are penalised (10 % area per unit of ratio)


def best_packing(cells: list[Placed], keep: int = 1, choices: dict[str, list[Placed]] | None = None) -> list[list[list]]:
    """Seeded simulated annealing over :func:`column_pack`. A state is (block width, a height
    factor per cell that sets the cell order, a shape per cell from ``choices``: inst -> variants);
    a step changes the width, one factor or one shape. The estimated area counts the logic-side
    ring strip. ``PACK_RUNS`` runs (:func:`_anneal`, in parallel where the platform forks) each
    keep their best states; returns the ``keep`` distinct packings of smallest estimated area (a
    block more elongated than ``PACK_ASPECT`` is penalised), best first. (A free permutation of the
    order instead of the height factors searched worse: 0.039-0.041 mm^2 against 0.038-0.039; the
    spread between seeds, ~3 %, is why many short runs beat a few long ones.)"""
    pool = {p.inst: (choices or {}).get(p.inst, [p]) for p in cells}
    for variants in pool.values():
        for q in variants:
            _pack_info(q)                    # cached before the runs fork
    seeds = [PACK_SEED + k for k in range(PACK_RUNS)]
    runs = _map_runs(pool, seeds, keep)
    found = {}
    for score, state in sorted((r for run in runs for r in run), key=lambda r: r[0]):
        shelves = _evaluate(pool, state)[1]
        found.setdefault(repr([[_item_names(it) for it in sh] for sh in shelves]), shelves)
    return list(found.values())[:keep]


def _map_runs(pool: dict[str, list[Placed]], seeds: list[int], keep: int) -> list[list]:
    """:func:`_anneal` for every seed, in forked worker processes when possible, else in turn."""
    import multiprocessing as mp
    import os
    workers = min(PACK_WORKERS, os.cpu_count() or 1, len(seeds))
    if workers > 1 and "fork" in mp.get_all_start_methods():
        global _RUN_POOL
        _RUN_POOL = pool
        try:
            with mp.get_context("fork").Pool(workers) as procs:
                return procs.starmap(_anneal_forked, [(s, keep) for s in seeds])
        finally:
            _RUN_POOL = None
    return [_anneal(pool, s, keep) for s in seeds]


_RUN_POOL = None           # the cell pool handed to forked annealing runs


def _anneal_forked(seed: int, keep: int) -> list:
    return _anneal(_RUN_POOL, seed, keep)


def _evaluate(pool: dict[str, list[Placed]], state: tuple) -> tuple[float, list]:
    """(score, shelves) of a packing state: estimated area (nm^2) incl. the logic-ring strip, with
    the aspect penalty."""
    width, jitter, shape = state
    cells_now = [pool[i][shape[i]] for i in pool]
    order = [p.inst for p in sorted(cells_now, key=lambda p: (-_pack_info(p)[1] * jitter[p.inst],
                                                              -_pack_info(p)[0], p.inst))]
    shelves, ew, eh = column_pack(cells_now, width, order)
    ew += LOGIC_RING_GAP_NM + LOGIC_RING_W_NM
    return ew * eh * (1 + 0.1 * max(0.0, max(ew, eh) / min(ew, eh) - PACK_ASPECT)), shelves


def _anneal(pool: dict[str, list[Placed]], seed: int, keep: int) -> list[tuple[float, tuple]]:
    """One annealing run of ``PACK_STEPS`` steps from a random block width; returns its ``keep``
    best distinct (score, state)."""
    rng = random.Random(seed)
    lo = max(_pack_info(q)[0] for c in pool.values() for q in c)
    side = math.sqrt(sum(_pack_info(c[0])[0] * _pack_info(c[0])[1] for c in pool.values()))
    state = (max(lo, int(side * rng.uniform(1.0, 1.4)) // 1000 * 1000), {i: 1.0 for i in pool}, {i: 0 for i in pool})
    cur, temp = _evaluate(pool, state)[0], PACK_T0
    best: dict[int, tuple] = {round(cur): (cur, state)}
    for _ in range(PACK_STEPS):
        state_new = _pack_step(state, pool, lo, rng)
        new = _evaluate(pool, state_new)[0]
        best.setdefault(round(new), (new, state_new))
        if len(best) > 4 * keep:
            best = dict(sorted(best.items())[:keep])
        if new < cur or rng.random() < math.exp(-(new - cur) / (temp * cur)):
            state, cur = state_new, new
        temp *= PACK_COOL
    return sorted(best.values(), key=lambda r: r[0])[:keep]


def _pack_step(state: tuple, pool: dict[str, list[Placed]], lo: int, rng: random.Random) -> tuple:
    """A random neighbour of a packing state (width, factors, shapes): see :func:`best_packing`."""
    width, jitter, shape = state
    r = rng.random()
    if r < 0.2:
        return max(lo, width + rng.choice((-1, 1)) * rng.randrange(1000, 20000, 1000)), jitter, shape
    multi = [i for i, c in pool.items() if len(c) > 1]
    if r < 0.7 or not multi:
        inst = rng.choice(sorted(pool))
        return width, {**jitter, inst: 1 + rng.uniform(0, PACK_JITTER)}, shape
    inst = rng.choice(multi)
    return width, jitter, {**shape, inst: rng.randrange(len(pool[inst]))}


def _item_names(item) -> list:
    """Instance names and shapes of a shelf item (a cell or a Column), for comparing packings."""
    name = lambda p: (p.inst, p.canvas.cell.bbox().width(), p.canvas.cell.bbox().height())   # noqa: E731
    return [[name(p) for p in sub] for sub in item.subrows] if isinstance(item, Column) else name(item)


PACK_TRIALS = 8            # packings composed for real (smallest estimated areas); the smallest block wins


# --------------------------------------------------------------------------- schematic
def schematic_cdl(netlist_text: str, extra_lines: list[str] | tuple = (), top: str = TOP) -> str:
    """Kit-LVS CDL of the design netlist ``top`` (hierarchy flattened, 0 V probes merged).

    NMOS / npn / resistor substrate -> ``sub!``; PMOS bulk -> the NWell net of the layout row that
    holds it (:func:`plan_block`); every m unit one element line; ``extra_lines`` = the layout-only
    devices (dummies and tap PCells, from :attr:`LayoutResult.extra_lines`) appended as they are.
    """
    ports, devs = design_devices(netlist_text, top)
    wells = plan_block(devs, ports).wells
    lines = []
    for d in devs:
        p = d.params
        for u in range(int(p.get("m", 1))):
            tag = d.name if int(p.get("m", 1)) == 1 else f"{d.name}_u{u}"
            if d.kind in ("nmos", "pmos"):
                dn, g, s, _ = d.nets
                bulk = cdlmod.SUB if d.kind == "nmos" else wells[d.name]
                lines.append(cdlmod.mos(tag, dn, g, s, bulk, p["w"], p["l"],
                                        "sg13_lv_nmos" if d.kind == "nmos" else "sg13_lv_pmos"))
            elif d.kind in ("rppd", "rhigh", "rsil"):
                lines.append(cdlmod.res(tag, d.nets[0], d.nets[1], d.kind, p["w"], p["l"]))
            elif d.kind == "npn13G2":
                lines.append(cdlmod.npn(tag, *d.nets[:3], nx=int(p.get("nx", 1))))
            elif d.kind == "cmim":
                lines.append(cdlmod.cmim(tag, d.nets[0], d.nets[1], p["w"], p["l"]))
            else:
                raise ValueError(f"{d.name}: no CDL form for {d.kind}")
    return cdlmod.subckt(top, ports, lines + list(extra_lines))


# --------------------------------------------------------------------------- block
@dataclass
class LayoutResult:
    """Generated block: GDS and schematic CDL paths, bbox (um), area (mm^2), layout-only CDL lines."""
    gds: Path
    cdl: Path
    bbox_um: tuple[float, float, float, float]
    area_mm2: float
    extra_lines: list[str]
    layout_cdl: Path
    n_cells: int
    runtime_s: float
    logic_side: str

    @property
    def within_limit(self) -> bool:
        return self.area_mm2 <= AREA_LIMIT_MM2


def logic_ring(block: Canvas, side: str = "west") -> list[str]:
    """ptap1 bar along the block's west edge (the whole height), ``LOGIC_RING_GAP_NM`` west of the
    cells, tied by a Metal1 strap to the VSS ring bar of the west-edge cell that carries the VSS
    label (``block.west_tie``, see :func:`compose_block`); returns its CDL line (net VSS,
    substrate ``sub!``)."""
    bb = block.cell.bbox()
    if block.west_tie is None:
        raise ValueError("no VSS ring bar on the block's west edge to tie the logic-side ring to")
    x1 = bb.left - LOGIC_RING_GAP_NM
    x1 -= x1 % 10
    # ring_rects puts the bar left of this, LOGIC_RING_W_NM beyond both its ends: the bar spans the
    # block's height exactly (no overhang past the cells and the port pins on the north and south edges)
    inner = db.Box(x1, bb.bottom + LOGIC_RING_W_NM, x1 + 10, bb.top - LOGIC_RING_W_NM)
    lines = add_tap_ring(block, inner, "VSS", width_nm=LOGIC_RING_W_NM, gap_nm=0, sides=("left",))
    # the tap helper labels the bar; the block has its own VSS port label, drop the duplicate
    txt = block.layout.layer(*_lay("Metal1", "text"))
    for s in list(block.cell.each_shape(txt)):
        if s.is_text() and s.text.string == "VSS" and s.text.x < bb.left:
            s.delete()
    tie = block.west_tie
    yc = tie.center().y - tie.center().y % 10
    half = LOGIC_RING_STRAP_NM // 2
    block.box("Metal1", db.Box(x1 - LOGIC_RING_W_NM // 2, yc - half, tie.center().x, yc + half))
    return [ln.replace("Rtap_left", "Rlogic_tap_left") for ln in lines]


def shelf_cells(shelves: list[list]) -> list[Placed]:
    """All cells of a packing (shelves of cells and :class:`Column` stacks)."""
    return [p for sh in shelves for it in sh for p in (it.cells() if isinstance(it, Column) else [it])]


def layout_bias_top(netlist_text: str, out_gds: Path | str, logic_side: str = "west") -> LayoutResult:
    """Generate the whole block as one flat cell ``bias_top``; write GDS, schematic CDL and the
    generators' own CDL (``*.layout.cdl``) next to it."""
    if logic_side not in ("west", "east"):
        raise ValueError("logic_side must be 'west' or 'east'")
    t0 = time.time()
    out_gds = Path(out_gds)
    out_gds.parent.mkdir(parents=True, exist_ok=True)
    ports, devs = design_devices(netlist_text)
    plan = plan_block(devs, ports)
    placed = build_cells(plan)
    for p in placed:          # the VSS net must be a port of some cell for the VSS label/track
        p.nets.setdefault("VSS", "VSS")
    hosted = place_caps_over(plan, placed)
    quiet = quiet_nets(plan)
    rest = [p for p in placed if p.host is None]
    choices = caps_on_shapes(cell_choices(plan, rest), hosted)   # a host's shapes carry its caps
    block, lay_cdl, chosen = None, None, None
    for shelves in best_packing(rest, keep=PACK_TRIALS, choices=choices):
        set_cap_positions(shelf_cells(shelves), hosted)
        try:
            cand = compose_block(TOP, shelves, list(ports), overlays=hosted, west_net="VSS", quiet=quiet)
        except ValueError:          # no free escape / vertical / track in this packing
            continue
        if block is None or cand[0].cell.bbox().area() < block.cell.bbox().area():
            (block, lay_cdl), chosen = cand, shelves
    if block is None:
        raise ValueError("no packing could be routed")
    set_cap_positions(shelf_cells(chosen), hosted)
    placed = shelf_cells(chosen) + hosted
    ring_lines = logic_ring(block)
    block.cell.flatten(True)          # one flat cell (the ring's PCell too)
    if logic_side == "east":
        block.cell.transform(db.Trans(db.Trans.M90))
    extra = [ln for ln in lay_cdl.splitlines() if EXTRA_RE.match(ln)] + ring_lines
    bb = block.cell.bbox()
    block.write(out_gds)
    info = layout_info(block, plan, placed, mirror=logic_side == "east")
    out_gds.with_suffix(".layout.json").write_text(json.dumps(info, indent=1))
    cdl_path = out_gds.with_suffix(".cdl")
    cdl_path.write_text(schematic_cdl(netlist_text, extra))
    lay_path = out_gds.with_suffix(".layout.cdl")
    lay_path.write_text(lay_cdl.replace(f".ENDS {TOP}", "\n".join(ring_lines) + f"\n.ENDS {TOP}"))
    bbox_um = (bb.left / 1e3, bb.bottom / 1e3, bb.right / 1e3, bb.top / 1e3)
    area = bb.width() * bb.height() * 1e-18 * 1e6
    return LayoutResult(out_gds, cdl_path, bbox_um, area, extra, lay_path, len(placed), time.time() - t0,
                        logic_side)


def layout_info(block: Canvas, plan: Plan, placed: list[Placed], mirror: bool = False) -> dict:
    """Where things are (dbu), for scripted layout edits (layout/faults.py; not used by checks):
    ``devices``: [{inst, tag, kind, design, bbox}], ``tracks``: {net: [[y, x0, x1]]} on
    ``track_layer``, ``logic_ring``: bbox."""
    fx = (lambda x: -x) if mirror else (lambda x: x)   # noqa: E731
    box = lambda b: sorted([fx(b.left), fx(b.right)]) + [b.bottom, b.top]   # noqa: E731
    design = {}
    for inst, kind, spec, nets in plan.cells:
        if kind == "mos":
            design[inst] = {ch: name for name, ch in _row_letters(spec).items()}
        elif kind == "res":
            design[inst] = dict(getattr(spec, "_letters", {}))
        elif kind == "cmos":
            design[inst] = dict(getattr(spec, "_tags", {}))
    segments = {inst: getattr(spec, "_segments", {}) for inst, kind, spec, _ in plan.cells if kind == "res"}
    devices = []
    for p in placed:
        dx, dy = block.offsets[p.inst]
        for d in p.canvas.devices:
            b = d["bbox"].moved(dx, dy)
            x0, x1, y0, y1 = box(b)
            entry = {"inst": p.inst, "tag": d["tag"], "kind": d["kind"],
                     "design": design.get(p.inst, {}).get(d["tag"], design.get(p.inst, {}).get(d["tag"][0])),
                     "bbox": [x0, y0, x1, y1]}
            segs = segments.get(p.inst, {}).get(d["tag"][0])
            if segs and d["tag"][1:].isdigit() and int(d["tag"][1:]) < len(segs):
                entry["segment"] = segs[int(d["tag"][1:])]       # the resistor segment's netlist name
            devices.append(entry)
    tracks = {net: [[y, *sorted([fx(a), fx(b)])] for y, a, b in v] for net, v in block.tracks.items()}
    ring = [d for d in block.devices if d["tag"] == "Tleft"][-1]["bbox"]
    x0, x1, y0, y1 = box(ring)
    bb = block.cell.bbox()          # the finished block (already mirrored for an east logic side)
    bx0, bx1, by0, by1 = bb.left, bb.right, bb.bottom, bb.top
    ladders = sorted(inst for inst, kind, spec, _ in plan.cells if kind == "res" and getattr(spec, "taps", ()))
    return {"devices": devices, "tracks": tracks, "track_layer": f"Metal{block.track_layer}",
            "logic_ring": [x0, y0, x1, y1], "npn_array": _npn_info(block, placed, box),
            "bbox_nm": [bx0, by0, bx1, by1], "ladders": ladders}


def _npn_info(block: Canvas, placed: list[Placed], box) -> dict | None:
    """The npn array as drawn: bbox (dbu, block coordinates, incl. its tap ring), size (um), column
    Nx, pattern rows (top first, incl. the dummy ring) and A/B centroid error (um)."""
    cell = next((p for p in placed if getattr(p.canvas, "pattern", None) is not None), None)
    if cell is None:
        return None
    pat, bb = cell.canvas.pattern, cell.canvas.cell.bbox()
    x0, x1, y0, y1 = box(bb.moved(*block.offsets[cell.inst]))
    return {"inst": cell.inst, "bbox": [x0, y0, x1, y1], "size_um": [bb.width() / 1e3, bb.height() / 1e3],
            "col_nx": list(pat.col_nx), "rows": list(pat.rows), "centroid_error_um": pat.centroid_error_um()}


def _row_letters(spec) -> dict:
    """design device name -> pattern letter of a MOS row (from the spec's nets and plan order)."""
    return dict(getattr(spec, "_letters", {}))


def run_layout(netlist_path: Path | str, build_dir: Path | str, logic_side: str = "west") -> LayoutResult:
    """CLI entry: read the sized netlist file, write ``<build_dir>/bias_top.gds`` (+ .cdl)."""
    text = Path(netlist_path).read_text()
    return layout_bias_top(text, Path(build_dir) / f"{TOP}.gds", logic_side)

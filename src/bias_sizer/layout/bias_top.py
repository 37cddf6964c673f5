"""Whole-block layout of ``bias_top`` generated from a sized netlist, and its schematic CDL.

Flow::

    res = layout_bias_top(netlist_text, "build/layout/top/bias_top.gds")   # one flat cell bias_top
    run_drc(res.gds, "bias_top", ...); run_lvs(res.gds, res.cdl, "bias_top", ...)

* :func:`plan_block` groups the netlist devices (deterministic, from the netlist only):
  the npn13G2 units -> one common-centroid array (A = the ``m`` diode units, B = the ``n*m``
  units) with a dummy ring; resistor chains of one (model, w, l) -> one interleaved multi-row
  array (serpentine chains joined inside the cell, near-square; the largest re-folded to the
  height of the npn array, :func:`fit_largest_res`), dummies at both ends of every row; MOS of one (kind, w, l) -> one row
  (devices of a hierarchical instance, e.g. an OTA's input pair, get their own row), every m
  unit a separate instance, interdigitated with dummies, ptap1 ring (NMOS) / NWell + ntap1 ring
  (PMOS); each cmim with Via stacks from both plates down to Metal3.
* MIM capacitors are stacked over the largest resistor array when they fit (:func:`place_caps_over`);
* cells are packed into shelves of columns (:func:`column_pack`: each column headed by a tall
  cell, smaller cells stacked above it in sub-rows with local channels); :func:`best_packing`
  tries block widths, the ``PACK_TRIALS`` best estimates are composed and the smallest block
  wins. :func:`compose_block` routes: Metal3 escapes down to Metal2 channel tracks shared by
  nets with disjoint spans, Metal4 vertical joins at the nets' own x over the cells.
* the logic-side substrate ring: a ptap1 bar along the whole ``logic_side`` edge, 2 um west of
  the cells, tied by its own Metal2 strap to the VSS track of the bottom channel (which runs to
  the west edge). ``logic_side='east'`` mirrors the finished block.
* :func:`schematic_cdl` writes the kit-LVS CDL of the design netlist (M/R/Q/C, substrate
  ``sub!``, PMOS bulk = the NWell net of its row) plus the layout-only devices (dummies, taps).

No shield is drawn (Vref runs on Metal2/Metal3 channel tracks like every other net).
"""
from __future__ import annotations

import dataclasses
import json
import math
import re
import time
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from . import cells  # noqa: F401
from .cells import cdl as cdlmod
from .cells.block import Column, Device, Placed, compose_block, read_devices
from .cells.cmim import CmimSpec, cmim
from .cells.draw import Canvas, PinRef
from .cells.mos_row import mos_row, row_spec_from_devices
from .cells.npn_array import NpnArraySpec, npn_array
from .cells.resistor_array import ResArraySpec, res_array
from .cells.tap_ring import add_tap_ring
from .tech.grids import metal_spec

TOP = "bias_top"
LETTERS = "ABCEFGHIJKLMNOPQRSTUVWXYZ"   # pattern letters ('D' = dummy)
LOGIC_RING_W_NM = 1000     # width of the logic-side ptap1 bar
LOGIC_RING_GAP_NM = 2000   # space between the join columns and the logic-side bar
AREA_LIMIT_MM2 = 0.04
MAX_FINGER_W_M = 12e-6     # MOS finger width limit: few wide fingers = less row overhead per W
MOS_GAP_NARROW_NM = 1500   # Activ gap between instances of narrow (< 3 um) MOS rows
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
    """Cells to place: ``cells`` = [(inst name, kind, spec, port->net map)], ``wells`` = PMOS device -> NWell net."""
    cells: list = field(default_factory=list)
    wells: dict = field(default_factory=dict)


def _size_key(d: Device) -> tuple:
    return (d.kind, round(d.params.get("w", 0) * 1e9), round(d.params.get("l", 0) * 1e9))


def mos_groups(devs: list[Device]) -> list[list[Device]]:
    """MOS devices grouped into rows: one (kind, w, l) per row; a size group whose devices all sit in
    hierarchical instances (names with '_' from flattening an X call) is split per instance."""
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
        else:
            out.append(g)
    return out


def res_chains(devs: list[Device]) -> dict[tuple, list[tuple[str, list[Device]]]]:
    """Resistor chains (series strings of one netlist prefix, e.g. ``XR1_1..XR1_64``) per (model, w, l)."""
    chains: dict[str, list[Device]] = {}
    for d in devs:
        if d.kind in ("rppd", "rhigh", "rsil"):
            chains.setdefault(d.name.rsplit("_", 1)[0], []).append(d)
    out: dict[tuple, list] = {}
    for name, segs in chains.items():
        segs.sort(key=lambda d: int(d.name.rsplit("_", 1)[1]) if d.name.rsplit("_", 1)[1].isdigit() else 0)
        if len({_size_key(s) for s in segs}) != 1:
            raise ValueError(f"resistor chain {name}: segments differ in size")
        out.setdefault(_size_key(segs[0]), []).append((name, segs))
    return out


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


def square_rows(n_seg: int, w_nm: int, l_nm: int) -> int:
    """Row count that makes an array of ``n_seg`` segments near-square: pitch about w + 0.82 um
    across, l + 3 um (heads and a shared channel) along."""
    col_nm, row_nm = w_nm + 820, l_nm + 3000
    return max(1, round(math.sqrt(n_seg * col_nm / row_nm)))


def plan_block(devs: list[Device]) -> Plan:
    """Deterministic grouping of the devices into generator cells (see module docstring)."""
    plan = Plan()
    # npn array: the group on the smaller count is A (the m diode units), the other B
    npn = [d for d in devs if d.kind == "npn13G2"]
    if npn:
        by_net: dict[str, int] = {}
        for d in npn:
            by_net[d.nets[0]] = by_net.get(d.nets[0], 0) + int(d.params.get("m", 1))
        (a_net, m), (b_net, mn) = sorted(by_net.items(), key=lambda kv: kv[1])
        if mn % m:
            raise ValueError(f"npn groups {by_net}: not a 1:n ratio")
        spec = NpnArraySpec(name="qarr", m=m, n=mn // m, a_net="QA", b_net="QB", vss_net="VSS")
        plan.cells.append(("qarr", "npn", spec, {"QA": a_net, "QB": b_net}))
    # resistor arrays: one multi-row cell per (model, w, l), chains joined inside the cell
    for gi, (key, chains) in enumerate(sorted(res_chains(devs).items())):
        model, w_nm, l_nm = key
        letters = {name: LETTERS[i] for i, (name, _) in enumerate(chains)}
        seq = interleave({letters[n]: len(s) for n, s in chains})
        nets = {}
        for name, segs in chains:
            a, b = chain_ends(segs)
            nets[f"{letters[name]}1"], nets[f"{letters[name]}2"] = a, b
        spec = ResArraySpec(name=f"res{gi}", model=model, w_m=w_nm * 1e-9, l_m=l_nm * 1e-9,
                            pattern=res_pattern(seq, square_rows(len(seq), w_nm, l_nm)))
        object.__setattr__(spec, "_seq", seq)           # for re-folding to a target height
        object.__setattr__(spec, "_letters", {ch: name for name, ch in letters.items()})   # layout_info
        plan.cells.append((spec.name, "res", spec, nets))
    # MOS rows
    for gi, group in enumerate(mos_groups(devs)):
        name = f"mos{gi}"
        letters = {d.name: LETTERS[i] for i, d in enumerate(group)}
        # narrow devices: wider device gap so every port finds its own escape x (Metal3 pitch)
        gap = MOS_GAP_NARROW_NM if group[0].params["w"] < 3e-6 else 400
        # a lone device (one instance, no matching partner) gets no end dummies
        dummies = 0 if len(group) == 1 and int(group[0].params.get("m", 1)) == 1 else 1
        spec = row_spec_from_devices(name, group, letters, max_finger_w_m=MAX_FINGER_W_M, dummies=dummies,
                                     gap_nm=gap)
        object.__setattr__(spec, "_letters", letters)     # for layout_info (design names)
        plan.cells.append((name, "mos", spec, {}))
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


# --------------------------------------------------------------------------- cells
def cap_cell(spec: CmimSpec) -> tuple[Canvas, str]:
    """cmim with both plates brought down to Metal3 pads (candidate pins for the block router).

    Bottom plate (Metal5): a Metal5 tab right of the plate with a Via4/Via3 stack. Top plate
    (TopMetal1): a TopMetal1 strap west onto a separate Metal5 island (TopVia1), then Via4/Via3.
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
    h = 145
    cv.pins = [PinRef(spec.plus_net, "Metal3", db.Box(xt - h, yt - h, xt + h, yt + h)),
               PinRef(spec.minus_net, "Metal3", db.Box(xm - h, ym - h, xm + h, ym + h))]
    return cv, text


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
        else:
            cv, text = cap_cell(spec)
        out.append(Placed(inst, cv, text, dict(nets)))
    fit_largest_res(plan, out)
    return out


def fit_largest_res(plan: Plan, placed: list[Placed]) -> None:
    """Re-fold the largest resistor cell to the height of the tallest other cell (the npn array),
    so it fills the shelf beside it: more rows while the cell stays no taller."""
    res = [(i, p) for i, p in enumerate(placed) if plan.cells[i][1] == "res"]
    others = [p.canvas.cell.bbox().height() for i, p in enumerate(placed) if plan.cells[i][1] != "res"]
    if not res or not others:
        return
    i, p = max(res, key=lambda ip: ip[1].canvas.cell.bbox().area())
    inst, kind, spec, nets = plan.cells[i]
    target = max(others)
    rows = spec.pattern.count("/") + 1
    best = (spec, p.canvas, p.cdl)
    while rows < len(spec._seq):
        rows += 1
        cand = dataclasses.replace(spec, pattern=res_pattern(spec._seq, rows))
        object.__setattr__(cand, "_seq", spec._seq)
        object.__setattr__(cand, "_letters", spec._letters)
        cv, text = res_array(cand)
        if cv.cell.bbox().height() > target:
            break
        best = (cand, cv, text)
    plan.cells[i] = (inst, kind, best[0], nets)
    placed[i] = Placed(inst, best[1], best[2], dict(nets))


CAP_GAP_NM = 2000          # space between stacked overlay capacitors
CAP_STAGGER_NM = 1000      # x step between stacked capacitors (their Metal3 pads never share an x)
CAP_EDGE_NM = 10000        # keep-out from the host's west edge (join columns, ring) and east ring


def place_caps_over(plan: Plan, placed: list[Placed]) -> list[Placed]:
    """MIM capacitors (Metal5/TopMetal1, pads on Metal3) stacked over the largest resistor array
    (which uses only Metal1/Metal2 there), east-aligned, each shifted west by CAP_STAGGER_NM; the
    caps that do not fit stay ordinary cells. Marks the hosted ones (``host``, ``rel``)."""
    kinds = {c[0]: c[1] for c in plan.cells}
    res = [p for p in placed if kinds[p.inst] == "res"]
    caps = sorted((p for p in placed if kinds[p.inst] == "cap"), key=lambda p: -p.canvas.cell.bbox().area())
    if not res or not caps:
        return []
    host = max(res, key=lambda p: p.canvas.cell.bbox().area())
    hb = host.canvas.cell.bbox()
    y, out = CAP_EDGE_NM // 4, []
    for k, c in enumerate(caps):
        cb = c.canvas.cell.bbox()
        x = hb.width() - CAP_EDGE_NM // 4 - cb.width() - k * CAP_STAGGER_NM
        if x < CAP_EDGE_NM or y + cb.height() > hb.height() - CAP_EDGE_NM // 4:
            continue
        c.host, c.rel = host.inst, (x, y)
        y += cb.height() + CAP_GAP_NM
        out.append(c)
    return out


def shelf_rows(cells: list[Placed], gap_nm: int = 2000) -> list[list[Placed]]:
    """Pack cells into rows (shelves): tallest first, each row filled up to a target width
    = max(widest cell, 1.1 * sqrt(total cell area)) (a near-square block)."""
    dims = {id(p): p.canvas.cell.bbox() for p in cells}
    area = sum((b.width() + gap_nm) * (b.height() + 6000) for b in dims.values())
    target = max(max(b.width() for b in dims.values()), 1.1 * math.sqrt(area))
    rows: list[list[Placed]] = []
    widths: list[int] = []
    for p in sorted(cells, key=lambda p: (-dims[id(p)].height(), p.inst)):
        w = dims[id(p)].width() + gap_nm
        for i, rw in enumerate(widths):
            if rw + w <= target:
                rows[i].append(p)
                widths[i] += w
                break
        else:
            rows.append([p])
            widths.append(w)
    return rows


def channel_estimate_nm(cells: list[Placed], shared: bool = True) -> int:
    """Height estimate of the channel under a (sub-)row: 3 pitches margin + one track per net, or
    per two nets in a wide (``shared``) channel, whose tracks serve nets with disjoint spans."""
    nets = {p.net(port) for p in cells for port in p.ports()}
    return (3 + (math.ceil(len(nets) / 2) if shared else len(nets))) * 500


def column_pack(cells: list[Placed], width_nm: int, gap_nm: int = 2000) -> tuple[list[list], int, int]:
    """Shelves of columns for a block ``width_nm`` wide: each shelf's height is set by its tallest
    remaining cell; the shelf is filled left to right with columns, each headed by the tallest
    remaining cell that still fits the width, with smaller cells stacked above it in sub-rows
    (each with its own channel) up to the shelf height. Returns (shelves, est. width, est. height) (nm)."""
    dims = {p.inst: p.canvas.cell.bbox() for p in cells}
    w = lambda p: dims[p.inst].width()       # noqa: E731
    h = lambda p: dims[p.inst].height()      # noqa: E731
    rem = sorted(cells, key=lambda p: (-h(p), -w(p), p.inst))
    shelves, est_h, est_w = [], 0, 0
    while rem:
        shelf_h = h(rem[0])
        shelf, x = [], 0
        while True:
            head = next((p for p in rem if x + w(p) <= width_nm or not shelf), None)
            if head is None:
                break
            rem.remove(head)
            subrows, top = [[head]], h(head)
            while True:                       # stack sub-rows above the head inside its width
                sub, sx = [], 0
                for p in list(rem):
                    ch = channel_estimate_nm(sub + [p], shared=False)
                    if sx + w(p) <= w(head) and top + ch + h(p) <= shelf_h:
                        sub.append(p)
                        sx += w(p) + gap_nm
                        rem.remove(p)
                if not sub:
                    break
                top += channel_estimate_nm(sub, shared=False) + max(h(p) for p in sub)
                subrows.append(sub)
            shelf.append(Column(subrows) if len(subrows) > 1 else head)
            x += w(head) + gap_nm
        shelves.append(shelf)
        base = [it.subrows[0][0] if isinstance(it, Column) else it for it in shelf]
        est_h += shelf_h + channel_estimate_nm(base)
        est_w = max(est_w, x - gap_nm)
    return shelves, est_w, est_h


def best_packing(cells: list[Placed], gap_nm: int = 2000, step_nm: int = 2000, keep: int = 1) -> list[list[list]]:
    """:func:`column_pack` at block widths from the widest cell up to 2 x the square side
    (``step_nm`` apart); returns the ``keep`` distinct packings of smallest estimated area
    (a slightly non-square block is penalised), best first."""
    dims = [p.canvas.cell.bbox() for p in cells]
    side = math.sqrt(sum((b.width() + gap_nm) * (b.height() + 3000) for b in dims))
    lo = max(b.width() for b in dims)
    found = {}
    for width in range(lo, max(lo, int(2 * side)) + step_nm, step_nm):
        shelves, ew, eh = column_pack(cells, width, gap_nm)
        score = ew * eh * (1 + 0.1 * max(0.0, max(ew, eh) / min(ew, eh) - 1.2))
        key = repr([[_item_names(it) for it in sh] for sh in shelves])
        if key not in found or score < found[key][0]:
            found[key] = (score, shelves)
    return [sh for _, sh in sorted(found.values(), key=lambda v: v[0])[:keep]]


def _item_names(item) -> list:
    """Instance names of a shelf item (a cell or a Column), for comparing packings."""
    return [[p.inst for p in sub] for sub in item.subrows] if isinstance(item, Column) else item.inst


PACK_TRIALS = 4            # packings composed for real (smallest estimated areas); the smallest block wins


# --------------------------------------------------------------------------- schematic
def schematic_cdl(netlist_text: str, extra_lines: list[str] | tuple = (), top: str = TOP) -> str:
    """Kit-LVS CDL of the design netlist ``top`` (hierarchy flattened, 0 V probes merged).

    NMOS / npn / resistor substrate -> ``sub!``; PMOS bulk -> the NWell net of the layout row that
    holds it (:func:`plan_block`); every m unit one element line; ``extra_lines`` = the layout-only
    devices (dummies and tap PCells, from :attr:`LayoutResult.extra_lines`) appended as they are.
    """
    ports, devs = design_devices(netlist_text, top)
    wells = plan_block(devs).wells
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
    """ptap1 bar along the block's west edge (the whole height) tied to VSS by a Metal2 strap from
    the lowest VSS channel track; returns its CDL line (net VSS, substrate ``sub!``)."""
    bb = block.cell.bbox()
    m2 = block.layout.layer(*_lay("Metal2", "drawing"))
    w2 = metal_spec(2).width_nm
    x1 = bb.left - LOGIC_RING_GAP_NM
    x1 -= x1 % 10
    inner = db.Box(x1, bb.bottom, x1 + 10, bb.top)          # ring_rects puts the bar left of this
    lines = add_tap_ring(block, inner, "VSS", width_nm=LOGIC_RING_W_NM, gap_nm=0, sides=("left",))
    # the tap helper labels the bar; the block has its own VSS port label, drop the duplicate
    txt = block.layout.layer(*_lay("Metal1", "text"))
    for s in list(block.cell.each_shape(txt)):
        if s.is_text() and s.text.string == "VSS" and s.text.x < bb.left:
            s.delete()
    vss_y, x_end = _vss_track_y(block, bb)
    xr = x1 - LOGIC_RING_W_NM // 2
    block.cell.shapes(m2).insert(db.Box(xr, vss_y - w2 // 2, x_end + 200, vss_y + w2 // 2))
    block.via(xr, vss_y, 1, 2)
    return [ln.replace("Rtap_left", "Rlogic_tap_left") for ln in lines]


def _vss_track_y(block: Canvas, bb: db.Box) -> tuple[int, int]:
    """(y, west end x) of the VSS Metal2 track carrying the VSS port label. A strap at that y
    westwards crosses only Metal3 columns (other nets' tracks and via pads sit at other y)."""
    lay = block.layout.layer(*_lay("Metal2", "text"))
    for s in block.cell.each_shape(lay):
        if s.is_text() and s.text.string == "VSS":
            y = s.text.y
            m2 = db.Region(block.cell.begin_shapes_rec(block.layout.layer(*_lay("Metal2", "drawing"))))
            hit = m2.interacting(db.Region(db.Box(s.text.x - 1, y - 1, s.text.x + 1, y + 1))).merged()
            for poly in hit.each():
                return y, poly.bbox().left
            raise RuntimeError("no Metal2 under the VSS label")
    raise RuntimeError("no VSS label on Metal2")


def layout_bias_top(netlist_text: str, out_gds: Path | str, logic_side: str = "west") -> LayoutResult:
    """Generate the whole block as one flat cell ``bias_top``; write GDS, schematic CDL and the
    generators' own CDL (``*.layout.cdl``) next to it."""
    if logic_side not in ("west", "east"):
        raise ValueError("logic_side must be 'west' or 'east'")
    t0 = time.time()
    out_gds = Path(out_gds)
    out_gds.parent.mkdir(parents=True, exist_ok=True)
    ports, devs = design_devices(netlist_text)
    plan = plan_block(devs)
    placed = build_cells(plan)
    for p in placed:          # the VSS net must be a port of some cell for the VSS label/track
        p.nets.setdefault("VSS", "VSS")
    hosted = place_caps_over(plan, placed)
    rest = [p for p in placed if p.host is None]
    block, lay_cdl = None, None
    for shelves in best_packing(rest, keep=PACK_TRIALS):
        try:
            cand = compose_block(TOP, shelves, list(ports), overlays=hosted, west_net="VSS")
        except ValueError:          # no free x for a vertical join in this packing
            continue
        if block is None or cand[0].cell.bbox().area() < block.cell.bbox().area():
            block, lay_cdl = cand
    if block is None:
        raise ValueError("no packing could be routed")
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
    ``devices``: [{inst, tag, kind, design, bbox}], ``tracks``: {net: [[y, x0, x1]]}, ``logic_ring``: bbox."""
    fx = (lambda x: -x) if mirror else (lambda x: x)   # noqa: E731
    box = lambda b: sorted([fx(b.left), fx(b.right)]) + [b.bottom, b.top]   # noqa: E731
    design = {}
    for inst, kind, spec, nets in plan.cells:
        if kind == "mos":
            design[inst] = {ch: name for name, ch in _row_letters(spec).items()}
        elif kind == "res":
            design[inst] = dict(getattr(spec, "_letters", {}))
    devices = []
    for p in placed:
        dx, dy = block.offsets[p.inst]
        for d in p.canvas.devices:
            b = d["bbox"].moved(dx, dy)
            x0, x1, y0, y1 = box(b)
            devices.append({"inst": p.inst, "tag": d["tag"], "kind": d["kind"],
                            "design": design.get(p.inst, {}).get(d["tag"][0]), "bbox": [x0, y0, x1, y1]})
    tracks = {net: [[y, *sorted([fx(a), fx(b)])] for y, a, b in v] for net, v in block.tracks.items()}
    ring = [d for d in block.devices if d["tag"] == "Tleft"][-1]["bbox"]
    x0, x1, y0, y1 = box(ring)
    return {"devices": devices, "tracks": tracks, "logic_ring": [x0, y0, x1, y1]}


def _row_letters(spec) -> dict:
    """design device name -> pattern letter of a MOS row (from the spec's nets and plan order)."""
    return dict(getattr(spec, "_letters", {}))


def run_layout(netlist_path: Path | str, build_dir: Path | str, logic_side: str = "west") -> LayoutResult:
    """CLI entry: read the sized netlist file, write ``<build_dir>/bias_top.gds`` (+ .cdl)."""
    text = Path(netlist_path).read_text()
    return layout_bias_top(text, Path(build_dir) / f"{TOP}.gds", logic_side)

"""Whole-block layout of ``bias_top`` generated from a sized netlist, and its schematic CDL.

Flow::

    res = layout_bias_top(netlist_text, "build/layout/top/bias_top.gds")   # one flat cell bias_top
    run_drc(res.gds, "bias_top", ...); run_lvs(res.gds, res.cdl, "bias_top", ...)

* :func:`plan_block` groups the netlist devices (deterministic, from the netlist only):
  the npn13G2 units -> one common-centroid array (A = the ``m`` diode units, B = the ``n*m``
  units) with a dummy ring; resistor chains of one (model, w, l) -> one interleaved multi-row
  array (serpentine chains joined inside the cell, near-square, other row counts offered to the
  packer; the largest re-folded to the height of the npn array, :func:`fit_largest_res`), dummies
  at both ends of every row; MOS of one (kind, w, l) -> one cell (devices of a hierarchical
  instance, e.g. an OTA's input pair, get their own), every m unit a separate instance (wide ones
  split into parallel units), folded into one or more rows with a common centroid where the counts
  allow (:func:`mos_row.row_spec_choices`: matching first, then area and shape; a few shapes
  offered to the packer), one-finger short end dummies, ptap1 ring (NMOS) / NWell + ntap1 ring
  (PMOS); each cmim with Via stacks from both plates down to Metal3.
* MIM capacitors are placed over resistor arrays / MOS cells where their Metal3 pads and escapes
  stay clear of the host's Metal3 (:func:`place_caps_over`);
* cells are packed into shelves of columns (:func:`column_pack`: each column headed by a tall
  cell, smaller cells stacked above it in sub-rows), :func:`cell_gap` apart; :func:`best_packing`
  anneals over block width, cell order and cell shapes, the ``PACK_TRIALS`` best estimates are
  composed and the smallest block wins. :func:`compose_block` routes over the cells: Metal3
  escapes to Metal4 tracks, Metal5 verticals between rows.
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
from .cells.block import Column, Device, Placed, _metal3, cell_gap, compose_block, read_devices, row_width
from .cells.cmim import CmimSpec, cmim
from .cells.draw import Canvas, PinRef
from .cells.mos_row import mos_row, row_spec_choices
from .cells.npn_array import NpnArraySpec, npn_array
from .cells.resistor_array import ResArraySpec, res_array
from .cells.tap_ring import add_tap_ring
from .tech.grids import metal_spec

TOP = "bias_top"
LETTERS = "ABCEFGHIJKLMNOPQRSTUVWXYZ"   # pattern letters ('D' = dummy)
LOGIC_RING_W_NM = 1000     # width of the logic-side ptap1 bar
LOGIC_RING_GAP_NM = 1000   # space between the cells and the logic-side bar
LOGIC_RING_STRAP_NM = 1000 # Metal1 strap from the bar to the west cell's VSS ring bar
AREA_LIMIT_MM2 = 0.04
MOS_SHAPES = 3             # shape variants per MOS group offered to the packer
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


RES_ROW_STEPS = (-2, -1, 1, 2)   # resistor arrays: row counts offered to the packer beside the square one


def _res_row_alts(rows: int, n_seg: int) -> list[int]:
    """Other row counts of a resistor array (``RES_ROW_STEPS`` from ``rows``, 1..n_seg)."""
    return [rows + k for k in RES_ROW_STEPS if 1 <= rows + k <= n_seg]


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
        rows = square_rows(len(seq), w_nm, l_nm)
        spec, *alts = [ResArraySpec(name=f"res{gi}", model=model, w_m=w_nm * 1e-9, l_m=l_nm * 1e-9,
                                    pattern=res_pattern(seq, r))
                       for r in [rows] + _res_row_alts(rows, len(seq))]
        for sp in (spec, *alts):
            object.__setattr__(sp, "_seq", seq)           # for re-folding to a target height
            object.__setattr__(sp, "_letters", {ch: name for name, ch in letters.items()})   # layout_info
        plan.cells.append((spec.name, "res", spec, nets))
        plan.alts[spec.name] = alts
    # MOS rows
    for gi, group in enumerate(mos_groups(devs)):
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


def cell_choices(plan: Plan, placed: list[Placed]) -> dict[str, list[Placed]]:
    """inst -> [the placed cell, its alternative shapes built] (``plan.alts``), for the packer."""
    kinds = {c[0]: c[1] for c in plan.cells}
    out = {}
    for p in placed:
        gen = {"mos": mos_row, "res": res_array}.get(kinds[p.inst])
        alts = [Placed(p.inst, *gen(sp), dict(p.nets)) for sp in plan.alts.get(p.inst, [])] if gen else []
        out[p.inst] = [p] + alts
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
    plan.alts[inst] = []              # fitted to the npn array: no other shapes
    placed[i] = Placed(inst, best[1], best[2], dict(nets))


CAP_GAP_NM = 2000          # space between overlay capacitors on one host
CAP_EDGE_NM = 1000         # overlay capacitor inside its host's outline by this much
CAP_STEP_NM = 1000         # search step of overlay positions
CAP_HOSTS = ("res", "mos") # cells with Metal3 only in a few join columns and no Metal4 and up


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


def column_pack(cells: list[Placed], width_nm: int, jitter: dict[str, float] | None = None) -> tuple[list[list], int, int]:
    """Shelves of columns for a block ``width_nm`` wide: each shelf's height is set by its tallest
    remaining cell; the shelf is filled left to right with columns, each headed by the tallest
    remaining cell that still fits the width, with smaller cells stacked above it in sub-rows up to
    the shelf height. Cells, sub-rows and shelves are :func:`cell_gap` apart (routing runs over the
    cells). ``jitter`` = {inst: factor} scales the heights the cells are ordered by (the search in
    :func:`best_packing`). Returns (shelves, width, height) (nm) of the packing."""
    dims = {p.inst: p.canvas.cell.bbox() for p in cells}
    w = lambda p: dims[p.inst].width()       # noqa: E731
    h = lambda p: dims[p.inst].height()      # noqa: E731
    jitter = jitter or {}
    rem = sorted(cells, key=lambda p: (-h(p) * jitter.get(p.inst, 1.0), -w(p), p.inst))
    shelves, est_h, est_w, below = [], 0, 0, []
    while rem:
        shelf_h = h(rem[0])
        shelf, x, prev, top_h = [], 0, [], 0
        while True:
            head = next((p for p in rem if not shelf or x + cell_gap(prev, [p]) + w(p) <= width_nm), None)
            if head is None:
                break
            rem.remove(head)
            x += cell_gap(prev, [head]) if shelf else 0
            subrows, top = [[head]], h(head)
            while True:                       # stack sub-rows above the head inside its width
                sub = []
                for p in list(rem):
                    gap = cell_gap(subrows[-1], [p])
                    if row_width(sub + [p]) <= w(head) and top + gap + h(p) <= shelf_h:
                        sub.append(p)
                        rem.remove(p)
                if not sub:
                    break
                top += cell_gap(subrows[-1], sub) + max(h(p) for p in sub)
                subrows.append(sub)
            shelf.append(Column(subrows) if len(subrows) > 1 else head)
            top_h = max(top_h, top)
            prev = [p for sub in subrows for p in sub]
            x += w(head)
        cells_s = [p for it in shelf for p in (it.cells() if isinstance(it, Column) else [it])]
        est_h += (cell_gap(below, cells_s) if shelves else 0) + top_h
        below = cells_s
        shelves.append(shelf)
        est_w = max(est_w, x)
    return shelves, est_w, est_h


PACK_SEED = 1              # the packing search is random but reproducible
PACK_RESTARTS = 3          # simulated-annealing runs of the packing search ...
PACK_STEPS = 1200          # ... and steps per run
PACK_T0 = 0.05             # initial temperature (relative area increase accepted with p = 1/e)
PACK_COOL = 0.996          # temperature factor per step
PACK_JITTER = 0.8          # cell heights scaled by 1..1+PACK_JITTER for the cell order


def best_packing(cells: list[Placed], keep: int = 1, choices: dict[str, list[Placed]] | None = None) -> list[list[list]]:
    """Seeded simulated annealing over :func:`column_pack`. A state is (block width, a height
    factor per cell that sets the cell order, a shape per cell from ``choices``: inst -> variants);
    a step changes the width, one factor or one shape. Returns the ``keep`` distinct packings of
    smallest estimated area seen (a slightly non-square block is penalised), best first."""
    choices = choices or {}
    pool = {p.inst: choices.get(p.inst, [p]) for p in cells}
    lo = max(q.canvas.cell.bbox().width() for c in pool.values() for q in c)
    rng = random.Random(PACK_SEED)
    found = {}

    def evaluate(state):
        width, jitter, shape = state
        shelves, ew, eh = column_pack([pool[i][shape[i]] for i in pool], width, jitter)
        score = ew * eh * (1 + 0.1 * max(0.0, max(ew, eh) / min(ew, eh) - 1.2))
        key = repr([[_item_names(it) for it in sh] for sh in shelves])
        if key not in found or score < found[key][0]:
            found[key] = (score, shelves)
        return score

    for _ in range(PACK_RESTARTS):
        side = math.sqrt(sum(p.canvas.cell.bbox().area() for p in cells))
        state = (max(lo, int(side * rng.uniform(1.0, 1.4)) // 1000 * 1000), {i: 1.0 for i in pool}, {i: 0 for i in pool})
        cur, temp = evaluate(state), PACK_T0
        for _ in range(PACK_STEPS):
            state_new = _pack_step(state, pool, lo, rng)
            new = evaluate(state_new)
            if new < cur or rng.random() < math.exp(-(new - cur) / (temp * cur)):
                state, cur = state_new, new
            temp *= PACK_COOL
    best = {}                  # one packing per estimated area (equal areas: equal packings, mostly)
    for score, shelves in sorted(found.values(), key=lambda v: v[0]):
        best.setdefault(round(score), shelves)
    return list(best.values())[:keep]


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


PACK_TRIALS = 6            # packings composed for real (smallest estimated areas); the smallest block wins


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
    """ptap1 bar along the block's west edge (the whole height), ``LOGIC_RING_GAP_NM`` west of the
    cells, tied by a Metal1 strap to the VSS ring bar of the west-edge cell that carries the VSS
    label (``block.west_tie``, see :func:`compose_block`); returns its CDL line (net VSS,
    substrate ``sub!``)."""
    bb = block.cell.bbox()
    if block.west_tie is None:
        raise ValueError("no VSS ring bar on the block's west edge to tie the logic-side ring to")
    x1 = bb.left - LOGIC_RING_GAP_NM
    x1 -= x1 % 10
    inner = db.Box(x1, bb.bottom, x1 + 10, bb.top)          # ring_rects puts the bar left of this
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
    choices = {inst: c for inst, c in cell_choices(plan, rest).items()
               if not any(o.host == inst for o in hosted)}      # a host keeps its shape
    block, lay_cdl, chosen = None, None, None
    for shelves in best_packing(rest, keep=PACK_TRIALS, choices=choices):
        try:
            cand = compose_block(TOP, shelves, list(ports), overlays=hosted, west_net="VSS")
        except ValueError:          # no free escape / vertical / track in this packing
            continue
        if block is None or cand[0].cell.bbox().area() < block.cell.bbox().area():
            (block, lay_cdl), chosen = cand, shelves
    if block is None:
        raise ValueError("no packing could be routed")
    placed = [p for sh in chosen for it in sh for p in (it.cells() if isinstance(it, Column) else [it])] + hosted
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
    return {"devices": devices, "tracks": tracks, "track_layer": f"Metal{block.track_layer}",
            "logic_ring": [x0, y0, x1, y1]}


def _row_letters(spec) -> dict:
    """design device name -> pattern letter of a MOS row (from the spec's nets and plan order)."""
    return dict(getattr(spec, "_letters", {}))


def run_layout(netlist_path: Path | str, build_dir: Path | str, logic_side: str = "west") -> LayoutResult:
    """CLI entry: read the sized netlist file, write ``<build_dir>/bias_top.gds`` (+ .cdl)."""
    text = Path(netlist_path).read_text()
    return layout_bias_top(text, Path(build_dir) / f"{TOP}.gds", logic_side)

"""(b) CMOS switch rows: an NMOS row and a PMOS row of one device size, column by column, for the
trim DACs' transmission-gate mux trees and their code inverters.

Column ``k`` holds an NMOS and a PMOS device (either may be absent) at the same x; a transmission
gate is one column (both devices on the same drain and source nets), an inverter one column (drains
on the output). Geometry, bottom to top::

    NMOS gate channel | NMOS row | NMOS S/D channel || PMOS S/D channel | PMOS row | PMOS gate channel
    `-------- ptap1 ring (substrate, tied to VSS) --'  `--- NWell + ntap1 ring (tied to VDD) ------'

* The NMOS half is drawn like :func:`mos_row.mos_row`'s row (S/D channel below, gate contacts and
  gate channel above) and mirrored in y, so both S/D channels face each other across the rings.
* Channel tracks are shared by nets whose x spans do not overlap (left-edge packing,
  :func:`draw.share_tracks`), so a tree whose nets are local (columns in an order with few tracks,
  :func:`tree_order`) needs a few tracks, not one per net.
* A net on several channels (a mux node, a tap, a code bit, an inverter's output) is joined by one
  Metal3 vertical (:func:`choose_verticals`, at least ``PITCH_NM`` from every other) with a Via2
  on each of its tracks; a port's vertical runs the cell's whole height and is its only pin, so the
  block router's Metal3 escape runs along it (the router keeps escapes clear of every other Metal3
  of the cell).
* ``ports``: the nets other cells reach; the others stay inside (the block router never sees
  them). The rails are tied to the ring bars.
"""
from __future__ import annotations

import itertools
from dataclasses import dataclass

import klayout.db as db

from ..tech.grids import metal_spec, via_spec
from ..tech.pcells import si_to_param
from . import cdl
from .draw import Canvas, PinRef, share_tracks, snap_up, tie_track
from .mos_row import MODEL, RING_GAP_NM, gate_contact, nm
from .tap_ring import add_tap_ring

PITCH_NM = 500             # Metal2 track / Metal3 column pitch
TRACK_GAP_NM = 500         # end-to-end space of two nets sharing a track (via pads + Mn_b)
COL_GAP_NM = 300           # Activ-to-Activ space between columns (Act.b 0.21 um; the Via1 pads of neighbouring strips 0.6 um apart)
HALF_GAP_NM = 600          # ptap1 ring of the NMOS half to the PMOS half's NWell (NBL.f 0.50 um + margin)
PAD_NM = 290               # Via2/Via3 landing pad width on Metal3 (the verticals' width)
MIN_TRACK_NM = 500         # a track at least this long (Mn.d: 0.144 um^2 at its 0.29 um pad height)
RING_W_NM = 600
ORDER_PASSES = 6           # column-order improvement passes (deterministic)


@dataclass(frozen=True)
class CmosRowsSpec:
    """Device size (SI, every device), columns ((tag, n (d, g, s) or None, p (d, g, s) or None), ...),
    the ports (nets other cells reach) and the rails."""
    name: str
    w_m: float
    l_m: float
    columns: tuple
    ports: tuple
    vss: str = "VSS"
    vdd: str = "VDD"

    @property
    def bulk_p(self) -> str:
        """The PMOS half's NWell net in the CDL (internal; tied to ``vdd`` by the ntap1 ring)."""
        return f"{self.name}_nw"


def _channels(columns: list) -> list[list[tuple[str, int]]]:
    """(net, column position) pins per channel for a column order: N gate, N S/D, P S/D, P gate
    (S/D: source then drain of each device)."""
    ch = [[], [], [], []]
    for k, (_, n, p) in enumerate(columns):
        for half, dev in ((0, n), (1, p)):
            if dev is None:
                continue
            d, g, s = dev
            ch[half * 3].append((g, 2 * k + 1))
            ch[1 + half].extend([(s, 2 * k), (d, 2 * k + 2)])
    return ch


def order_cost(columns: list, rails: set) -> int:
    """Tracks the four channels need for a column order: left-edge packing of each net's span in
    strip units (a net on several channels spans all its pins there, its vertical lies among
    them); rails run the whole width."""
    chans = _channels(columns)
    every: dict[str, list[int]] = {}
    for c in chans:
        for net, x in c:
            every.setdefault(net, []).append(x)
    total = 0
    for c in chans:
        iv = {}
        for net in {n for n, _ in c}:
            if net in rails:
                iv[net] = (-10**6, 10**6)
            elif len(every[net]) > 1:
                iv[net] = (min(every[net]), max(every[net]))
        total += 1 + max(share_tracks(iv, 1).values(), default=-1)
    return total


def tree_order(columns: list, rails: set, passes: int = ORDER_PASSES) -> list:
    """Columns reordered to need fewer channel tracks: from the given order, move single columns
    to the position that lowers :func:`order_cost`, ``passes`` sweeps (deterministic; the
    switches are not matched devices, so their order is free)."""
    cur = list(columns)
    best = order_cost(cur, rails)
    for _ in range(passes):
        improved = False
        for i, j in itertools.permutations(range(len(cur)), 2):
            cand = cur[:i] + cur[i + 1:]
            cand.insert(j, cur[i])
            c = order_cost(cand, rails)
            if c < best:
                cur, best, improved = cand, c, True
        if not improved:
            break
    return cur


def _place_half(cv: Canvas, spec: CmosRowsSpec, half: str, pitch: int) -> tuple[list[PinRef], list[PinRef]]:
    """One half's devices at y = 0 (column k at x = k * pitch), gate contacts above; returns (S/D
    pins, gate pins) (Metal1). Strip 0 = source, strip 1 = drain."""
    kind = "nmos" if half == "n" else "pmos"
    params = {"w": si_to_param(spec.w_m), "l": si_to_param(spec.l_m), "ng": "1"}
    sd, gates = [], []
    for k, (tag, n, p) in enumerate(spec.columns):
        dev = n if half == "n" else p
        if dev is None:
            continue
        d, g, s = dev
        placed = cv.place(kind, params, k * pitch, 0, {}, f"{half.upper()}{tag}")
        strips = sorted((q for key, q in placed["pins"].items() if key.startswith("SD")), key=lambda q: q.box.left)
        for i, q in enumerate(strips):
            sd.append(PinRef(s if i % 2 == 0 else d, "Metal1", q.box))
        gates.append(PinRef(g, "Metal1", gate_contact(cv, placed)))
    return sd, gates


def _route(cv: Canvas, pins: list[PinRef], side: str, edge_y: int, full: set, extra_x: dict[str, int]) -> dict[str, int]:
    """Tracks for ``pins`` in a channel above (``side='top'``) or below ``edge_y``, shared by nets
    whose spans do not overlap: nets in ``full`` span the row (rail ties); a net with a vertical
    (``extra_x``: net -> its x) reaches it; other nets with one pin get no track. Metal1 stubs
    from the pins, Via1, Metal2 tracks. Returns {net: y}."""
    m1w = metal_spec(1).width_nm
    h = via_spec(1).size_nm // 2 + via_spec(1).enc_upper_end_nm
    xs: dict[str, list[int]] = {}
    for p in pins:
        xs.setdefault(p.net, []).append(p.box.center().x)
    for net, x in extra_x.items():
        if net in xs:
            xs[net].append(x)
    spans = {}
    for net, v in xs.items():
        if net in full:
            spans[net] = (-10**9, 10**9)
        elif len(v) > 1:
            lo, hi = min(v) - h, max(v) + h
            grow = max(0, MIN_TRACK_NM - (hi - lo)) // 2
            spans[net] = (lo - grow, hi + grow)
    tracks = share_tracks(spans, TRACK_GAP_NM)
    sign = 1 if side == "top" else -1
    base = snap_up(edge_y, PITCH_NM) if side == "top" else -snap_up(-edge_y, PITCH_NM)
    out = {}
    for net, t in tracks.items():
        y = base + sign * (t + 1) * PITCH_NM
        out[net] = y
        for p in pins:
            if p.net == net:
                x = p.box.center().x
                lo, hi = sorted((p.box.center().y, y))
                cv.box("Metal1", db.Box(x - m1w // 2, lo, x + m1w // 2, hi))
                cv.via(x, y, 1, 2)
        lo, hi = spans[net] if net not in full else (min(xs[net]) - h, max(xs[net]) + h)
        cv.box("Metal2", db.Box(lo, y - h, hi, y + h))
    return out


def _half(spec: CmosRowsSpec, half: str, pitch: int, verticals: dict[str, int]) -> tuple:
    """Draw one half in its own canvas; returns (canvas, [(S/D tracks, pins), (gate tracks, pins)])."""
    cv = Canvas(f"{spec.name}_{half}")
    sd, gates = _place_half(cv, spec, half, pitch)
    rail = spec.vss if half == "n" else spec.vdd
    lo = _route(cv, sd, "bottom", min(p.box.bottom for p in sd), {rail}, verticals)
    hi = _route(cv, gates, "top", max(p.box.top for p in gates), set(), verticals)
    if half == "p":
        cv.box("pSD", db.Box(min(d["bbox"].left for d in cv.devices), min(d["bbox"].bottom for d in cv.devices),
                             max(d["bbox"].right for d in cv.devices), max(d["bbox"].top for d in cv.devices)))
    return cv, [(lo, sd), (hi, gates)]


def _paste(dst: Canvas, src: Canvas, trans: db.Trans) -> None:
    """Copy ``src`` (cell tree, devices, pins) into ``dst`` through ``trans``."""
    sub = dst.layout.create_cell(f"{src.name}_h{len(dst.devices)}")
    sub.copy_tree(src.cell)
    dst.cell.insert(db.CellInstArray(sub.cell_index(), trans))
    for d in src.devices:
        dst.devices.append({**d, "bbox": d["bbox"].transformed(trans),
                            "pins": {k: p.moved(trans) for k, p in d["pins"].items()}})


def _ring(cv: Canvas, inner: db.Box, kind: str, net: str, well: str) -> tuple[list[str], db.Box]:
    """Tap ring round ``inner`` (and the NWell over it for ntap1); returns (CDL lines, outline)."""
    lines = add_tap_ring(cv, inner, net, width_nm=RING_W_NM, gap_nm=RING_GAP_NM, kind=kind, well=well)
    ring = inner.enlarged(RING_GAP_NM + RING_W_NM, RING_GAP_NM + RING_W_NM)
    if kind == "ntap1":
        ring = ring.enlarged(nm("NW_e"), nm("NW_e"))
        cv.box("NWell", ring)
    return lines, ring


def pin_xs(spec: CmosRowsSpec, pitch: int, strips: tuple[int, int], gate_x: int) -> list[dict[str, list[int]]]:
    """Pin x (dbu) of every net per channel (N gate, N S/D, P S/D, P gate) for columns at ``pitch``
    with source/drain strip centres ``strips`` and gate centre ``gate_x`` (device frame)."""
    out = [{}, {}, {}, {}]
    for k, (_, n, p) in enumerate(spec.columns):
        for half, dev in ((0, n), (1, p)):
            if dev is None:
                continue
            d, g, s = dev
            x0 = k * pitch
            out[half * 3].setdefault(g, []).append(x0 + gate_x)
            out[1 + half].setdefault(s, []).append(x0 + strips[0])
            out[1 + half].setdefault(d, []).append(x0 + strips[1])
    return out


def choose_verticals(chans: list[dict[str, list[int]]], nets: list[str]) -> dict[str, int]:
    """One Metal3 vertical x per net of ``nets``, at one of its pins (a pin x found on the most
    channels first), ``PITCH_NM`` from every other; nets with the fewest choices pick first.
    Raises ValueError if a net finds no x."""
    def cands(net):
        xs = [x for c in chans for x in c.get(net, [])]
        mid = sorted(xs)[len(xs) // 2]
        between = [x for x in range(min(xs), max(xs) + 1, 50) if x not in xs]   # tracks extended to it
        return sorted(set(xs), key=lambda x: (-xs.count(x), x)) + sorted(between, key=lambda x: (abs(x - mid), x))
    out: dict[str, int] = {}
    for net in sorted(nets, key=lambda n: (len(cands(n)), n)):      # the fewest choices first
        x = next((x for x in cands(net) if all(abs(x - b) >= PITCH_NM for b in out.values())), None)
        if x is None:
            raise ValueError(f"no free x for the vertical of {net}")
        out[net] = x
    return out


def cmos_rows(spec: CmosRowsSpec) -> tuple[Canvas, str]:
    """Draw the cell; returns (canvas, CDL text). See the module docstring."""
    probe = Canvas(spec.name + "_probe")
    params = {"w": si_to_param(spec.w_m), "l": si_to_param(spec.l_m), "ng": "1"}
    devs = [probe.place(k, params, 0, 0, {}, k) for k in ("nmos", "pmos")]
    act = max((d["pins"]["ACT"].box for d in devs), key=lambda b: b.width())
    pitch = snap_up(act.width() + COL_GAP_NM, 10)
    strips = sorted(q.box.center().x for k, q in devs[0]["pins"].items() if k.startswith("SD"))
    gate_x = devs[0]["pins"]["G"].box.center().x
    chans = pin_xs(spec, pitch, tuple(strips), gate_x)
    rails = {spec.vss, spec.vdd}
    where = {n: sum(n in c for c in chans) for c in chans for n in c}
    ports = set(spec.ports) - rails
    need = sorted({n for n, k in where.items() if (k > 1 or n in ports) and n not in rails})
    verticals = choose_verticals(chans, need)
    ncv, n_ch = _half(spec, "n", pitch, verticals)
    pcv, p_ch = _half(spec, "p", pitch, verticals)
    cv = Canvas(spec.name)
    # NMOS half mirrored in y: its S/D channel on top; its ring round it
    mirror = db.Trans(db.Trans.M0, 0, 0)
    nb = ncv.cell.bbox().transformed(mirror)
    _paste(cv, ncv, mirror)
    n_lines, n_ring = _ring(cv, nb, "ptap1", spec.vss, cdl.SUB)
    # PMOS half above: its S/D channel facing the NMOS one across both rings
    pb = pcv.cell.bbox()
    dy = snap_up(n_ring.top + HALF_GAP_NM + RING_GAP_NM + RING_W_NM + nm("NW_e") - pb.bottom, PITCH_NM)
    up = db.Trans(0, dy)
    _paste(cv, pcv, up)
    p_lines, p_ring = _ring(cv, pb.moved(0, dy), "ntap1", spec.vdd, spec.bulk_p)
    cv.well_net = spec.vdd

    def mv(tracks, t):
        return {n: t.trans(db.Point(0, y)).y for n, y in tracks.items()}
    tracks = [mv(n_ch[1][0], mirror), mv(n_ch[0][0], mirror), mv(p_ch[0][0], up), mv(p_ch[1][0], up)]
    # verticals: Via2 on each of the net's tracks; a port's runs the cell's height (its pin)
    w3 = PAD_NM       # as wide as the via pads on it: no notch between a pad and the line (M3.b)
    cell_y = (n_ring.bottom, p_ring.top)
    pins = []
    for net, x in sorted(verticals.items()):
        ys = [t[net] for t in tracks if net in t]
        for y in ys:
            cv.via(x, y, 2, 3)
        y0, y1 = (cell_y if net in ports else (min(ys), max(ys)))
        box = db.Box(x - w3 // 2, y0, x + w3 // 2, y1)
        cv.box("Metal3", box)
        if net in ports:
            pins.append(PinRef(net, "Metal3", box))
    # rails: S/D tracks tied to the ring bars on both sides
    for t, rail, ring in ((tracks[1], spec.vss, n_ring), (tracks[2], spec.vdd, p_ring)):
        if rail in t:
            xl = ring.left + (RING_W_NM // 2 if rail == spec.vss else nm("NW_e") + RING_W_NM // 2)
            xr = ring.right - (RING_W_NM // 2 if rail == spec.vss else nm("NW_e") + RING_W_NM // 2)
            tie_track(cv, t[rail], ring.center().x, xl)
            tie_track(cv, t[rail], ring.center().x, xr)
    cv.pins = pins + [p for p in cv.pins if p.net in rails]
    for pin in pins:
        cv.label(pin.net, pin.layer, pin.box)
    body = []
    for tag, n, p in spec.columns:
        for half, dev, bulk in (("N", n, cdl.SUB), ("P", p, spec.bulk_p)):
            if dev is not None:
                d, g, s = dev
                body.append(cdl.mos(f"{half}{tag}", d, g, s, bulk, spec.w_m, spec.l_m,
                                    MODEL["nmos" if half == "N" else "pmos"]))
    ring_lines = [ln.replace("Rtap_", "Rtap_n") for ln in n_lines] + [ln.replace("Rtap_", "Rtap_p") for ln in p_lines]
    return cv, cdl.subckt(spec.name, list(spec.ports), body + ring_lines)

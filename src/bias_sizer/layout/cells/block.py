"""(d) Block from netlist: read a SPICE/CDL subcircuit into device records, place generated cells
in rows and connect their ports by net name on Metal2 channels and Metal3 escapes/columns.

Flow (see tests/test_layout_block.py)::

    devs = read_devices(spice_text, "bias_top")            # flat device list, SI values
    cells = [Placed("pair", *mos_row(spec_a)), ...]        # any generator: (canvas, cdl text)
    cv, cdl = compose_block("ota", [[cells...], [cells...]], ports=[...])

Routing model (all cells keep their own guard ring), see :func:`compose_block`:

* shelves are stacked bottom-up; below each shelf is a Metal2 channel; a shelf item may be a
  :class:`Column` whose upper sub-rows get local channels as wide as the column;
* each cell port is reached at one of its candidate pins (``Canvas.pins``, the lowest first) by
  a via stack up to Metal3 and a Metal3 *escape* running straight down out of the cell to its
  track; escapes of one channel keep >= one Metal3 pitch apart (other candidate points are tried);
* channel tracks are shared by nets whose spans do not overlap (left-edge algorithm);
* a net with tracks in several channels is joined by a Metal4 vertical at a free x near its
  own escapes (Via2+Via3 at each track), running over the cells.

Cells must leave Metal3 free below their pins (true for mos_row, res_array, npn_array whose
Metal3 columns end at the channel tracks the escapes start from) and Metal4 free (cells with
Metal4, e.g. cmim via stacks, keep the verticals M4_KEEP_NM away over their whole x range).
"""
from __future__ import annotations

import re
from dataclasses import dataclass, field

import klayout.db as db

from ..tech.grids import metal_spec
from ..tech.kit_layers import layer_map
from . import cdl as cdlmod
from .draw import Canvas, PinRef

PITCH = 500          # Metal2/Metal3 routing pitch (nm), = metal_spec(2).pitch_nm
ROW_GAP_NM = 2000    # space between neighbouring cells in a row (rings: NWell / pSD spacing)
LAYER_INDEX = {"Metal1": 1, "Metal2": 2, "Metal3": 3}
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
KINDS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos", "npn13G2": "npn13G2", "rppd": "rppd",
         "rhigh": "rhigh", "rsil": "rsil", "cap_cmim": "cmim", "ptap1": "ptap1", "ntap1": "ntap1"}
NODES = {"nmos": 4, "pmos": 4, "npn13G2": 4, "rppd": 3, "rhigh": 3, "rsil": 3, "cmim": 2}


# --------------------------------------------------------------------------- netlist reading
@dataclass
class Device:
    """One primitive device: instance path, kind (nmos, pmos, npn13G2, rppd, cmim, ...), nets, params (SI)."""
    name: str
    kind: str
    nets: list[str]
    params: dict[str, float]


def spice_value(text: str) -> float:
    """SPICE number with scale suffix, e.g. ``'2.5u'`` -> 2.5e-6."""
    m = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)(meg|[fpnumkg])?\w*", text.strip().lower())
    if not m:
        raise ValueError(f"not a SPICE number: {text!r}")
    return float(m.group(1)) * SCALE.get(m.group(2) or "", 1.0)


def _logical_lines(text: str) -> list[str]:
    out: list[str] = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip() if not raw.lstrip().startswith("$") else ""
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and out:
            out[-1] += " " + line.lstrip()[1:]
        else:
            out.append(line.strip())
    return out


def read_subckts(text: str) -> dict[str, tuple[list[str], list[list[str]]]]:
    """{subckt name (lower case): (ports, element lines as token lists)}."""
    subs, cur = {}, None
    for line in _logical_lines(text):
        tok = line.split()
        head = tok[0].lower()
        if head == ".subckt":
            cur = tok[1].lower()
            subs[cur] = ([t for t in tok[2:] if "=" not in t], [])
        elif head == ".ends":
            cur = None
        elif cur is not None and not head.startswith("."):
            subs[cur][1].append(tok)
    return subs


def read_devices(text: str, top: str, prefix: str = "", nets: dict | None = None) -> list[Device]:
    """Flatten subcircuit ``top`` of ``text`` into primitive devices (X calls of kit models or of
    subcircuits in the same text; M/R/Q/C lines too). Internal nets of sub-instances become
    ``<inst>.<net>``; global nets (``!`` suffix) and ports keep their names; a 0 V source
    (loop probe) merges its two nets."""
    subs = read_subckts(text)
    ports, body = subs[top.lower()]
    nets = nets or {p: p for p in ports}
    ren = lambda n: nets.get(n, n if n.endswith("!") or not prefix else f"{prefix}{n}")  # noqa: E731
    out: list[Device] = []
    shorts: list[tuple[str, str]] = []
    for tok in body:
        pos = [t for t in tok[1:] if "=" not in t]
        params = {k.lower(): v for k, v in (t.split("=", 1) for t in tok[1:] if "=" in t)}
        model = pos[-1]
        name = prefix + tok[0]
        if model.lower() in subs and model not in KINDS:
            sub_ports = subs[model.lower()][0]
            inner = {p: ren(n) for p, n in zip(sub_ports, pos[:-1])}
            out += read_devices(text, model, f"{name}.", inner)
            continue
        kind = KINDS.get(model)
        if kind is None:
            if tok[0][0].upper() == "V" and len(pos) == 3 and spice_value(pos[2]) == 0.0:
                shorts.append((ren(pos[0]), ren(pos[1])))   # 0 V probe: one net in the layout
                continue
            raise ValueError(f"{name}: unknown model {model}")
        vals = {}
        for k, v in params.items():
            try:
                vals[k] = spice_value(v)
            except ValueError:
                pass
        out.append(Device(name, kind, [ren(n) for n in pos[:-1]], vals))
    keep = set(nets.values())
    for a, b in shorts:                       # merge b into a (a port name wins)
        a, b = (b, a) if b in keep and a not in keep else (a, b)
        for dev in out:
            dev.nets = [a if n == b else n for n in dev.nets]
    return out


def device_summary(devs: list[Device]) -> dict[str, int]:
    """Count of devices per kind (what the block layout must place)."""
    counts: dict[str, int] = {}
    for d in devs:
        counts[d.kind] = counts.get(d.kind, 0) + int(d.params.get("m", 1))
    return counts


# --------------------------------------------------------------------------- composition
@dataclass
class Placed:
    """A generated cell to place: instance name, its canvas and CDL, port -> block net map."""
    inst: str
    canvas: Canvas
    cdl: str
    nets: dict[str, str] = field(default_factory=dict)
    host: str | None = None          # overlay: drawn over cell ``host`` (same row) at ``rel`` (dbu,
    rel: tuple[int, int] = (0, 0)    # own bbox lower-left relative to the host's bbox lower-left)

    def ports(self) -> list[str]:
        return re.search(r"^\.SUBCKT\s+\S+\s+(.*)$", self.cdl, re.M | re.I).group(1).split()

    def net(self, port: str) -> str:
        return self.nets.get(port, port)


def flat_cdl(placed: Placed) -> list[str]:
    """Device lines of a cell's CDL with ports mapped to block nets, internal nets prefixed."""
    ports = set(placed.ports())
    out = []
    for line in placed.cdl.splitlines():
        tok = line.split()
        if not tok or tok[0].startswith("."):
            continue
        n_nodes = {"M": 4, "Q": 4, "R": 3 if "ptap1" not in line and "ntap1" not in line else 2, "C": 2}[tok[0][0].upper()]
        nodes = [placed.net(n) if n in ports else (n if n.endswith("!") else f"{placed.inst}_{n}")
                 for n in tok[1:1 + n_nodes]]
        out.append(" ".join([tok[0][0] + placed.inst + "_" + tok[0][1:], *nodes, *tok[1 + n_nodes:]]))
    return out


def _copy_into(block: Canvas, placed: Placed, dx: int, dy: int) -> None:
    """Copy the cell's hierarchy into the block layout at offset (dx, dy)."""
    sub = block.layout.create_cell(placed.inst)
    sub.copy_tree(placed.canvas.cell)
    block.cell.insert(db.CellInstArray(sub.cell_index(), db.Trans(dx, dy)))


def _escape_point(pins: list[PinRef], used_x: list[int]) -> tuple[PinRef, int, int] | None:
    """Lowest pin with a point on the 5 nm grid >= one pitch from all used escape x."""
    # Metal2 track pins first (a via on a Metal1 ring bar can land on a tie via of the cell)
    for pin in sorted(pins, key=lambda p: (p.layer != "Metal2", p.box.bottom, p.box.left)):
        if pin.layer not in LAYER_INDEX:
            continue
        b = pin.box
        xc = b.center().x - b.center().x % 5
        half = max(0, (b.width() - 290) // 2)
        for k in range(0, 2 * (half // PITCH) + 2):
            x = xc + (k + 1) // 2 * PITCH * (1 if k % 2 else -1)
            if abs(x - xc) > half:
                continue
            if all(abs(x - u) >= PITCH for u in used_x):
                y = b.center().y - b.center().y % 5
                return pin, x, y
    return None


@dataclass
class Column:
    """Cells stacked in a shelf: ``subrows[0]`` sits on the shelf's channel, every further
    sub-row gets its own local channel (only as wide as the column) under it."""
    subrows: list[list[Placed]]


@dataclass
class _Channel:
    """A Metal2 channel: x range (dbu), shelf index, escapes [(net, x, pin y in cell coords,
    layer, cell key)], vertical-join pads {net: x}, tracks {net: (track, lo, hi)}."""
    x0: int
    x1: int
    shelf: int
    level: int
    esc: list = field(default_factory=list)
    pads: dict = field(default_factory=dict)
    track: dict = field(default_factory=dict)
    n_tracks: int = 0
    y0: int = 0


TRACK_GAP_NM = 500     # end-to-end space of two nets sharing a channel track (> Mn_b, fault-op margin)
M4_KEEP_NM = 500       # x keep-out of a vertical join from Metal4 already in a cell (cmim via stacks)


def compose_block(name: str, rows: list[list], ports: list[str],
                  overlays: list[Placed] = (), west_net: str | None = None) -> tuple[Canvas, str]:
    """Place cells in shelves (row 0 at the bottom), route every cell port to its block net,
    label ``ports``; returns (flat canvas, CDL text of the flat block).

    A shelf is a list of :class:`Placed` cells and :class:`Column` stacks. Routing:

    * every cell port escapes straight down on Metal3 to its net's Metal2 track in the channel
      under its (sub-)row; escapes of one channel keep >= one Metal3 pitch apart;
    * channel tracks are shared by nets whose x spans do not overlap (left-edge algorithm), so a
      channel is as tall as its largest span overlap, not its net count;
    * a net in several channels is joined by Metal4 verticals at its own x (Via2+Via3 onto a
      Metal3 pad on each track, the Metal4 runs over the cells, which use Metal4 only in cmim via
      stacks); a column's local channel is joined to its shelf's channel inside the column.
    * ``west_net``: its track in the bottom channel runs to the block's west edge (for a strap).

    ``overlays`` (e.g. MIM capacitors, Metal3 pads and up) are drawn over their ``host`` cell;
    their ports escape first, straight down across the host (which must leave Metal3 free
    there), and the host's escapes keep one pitch away from them."""
    block = Canvas(name)
    block.offsets = {}          # cell instance -> (dx, dy) of its copy (dbu)
    block.tracks = {}           # net -> [(y, x0, x1)] of its Metal2 channel tracks (dbu)
    w2, w3, w4 = metal_spec(2).width_nm, metal_spec(3).width_nm, metal_spec(4).width_nm
    shelves = [[it if isinstance(it, Column) else Column([[it]]) for it in shelf] for shelf in rows]
    # --- phase 1: x placement, escapes per channel (y relative to the cell's own bottom)
    channels: list[_Channel] = []
    placements = []             # (cell, dx, channel index, y offset of an overlay over its host's dy)
    col_of = []                 # (shelf, column) of each placement
    width = 0
    for s, shelf in enumerate(shelves):
        base = len(channels)
        channels.append(_Channel(0, 0, s, 0))
        x = 0
        for cj, col in enumerate(shelf):
            col_w = max(sum(p.canvas.cell.bbox().width() + ROW_GAP_NM for p in sub) - ROW_GAP_NM
                        for sub in col.subrows)
            for lev, sub in enumerate(col.subrows):
                if lev:
                    channels.append(_Channel(x, x + col_w, s, lev))
                ci = base if lev == 0 else len(channels) - 1
                used = [e[1] for e in channels[ci].esc]
                xc = x
                for p in sub:
                    bb = p.canvas.cell.bbox()
                    dx = xc - bb.left
                    dx -= dx % 10
                    for o in [o for o in overlays if o.host == p.inst] + [p]:
                        odx, oy = dx, 0          # oy: overlay dy relative to the host's dy
                        if o is not p:
                            ob = o.canvas.cell.bbox()
                            odx = dx + bb.left + o.rel[0] - ob.left
                            oy = bb.bottom + o.rel[1] - ob.bottom
                            odx, oy = odx - odx % 10, oy - oy % 10
                        placements.append((o, odx, ci, oy))
                        col_of.append((s, cj))
                        _escapes(o, odx, 0, used, channels[ci].esc, key=len(placements) - 1)
                    xc = dx + bb.right + ROW_GAP_NM
            x += col_w + ROW_GAP_NM
        width = max(width, x - ROW_GAP_NM)
    for ch in channels:
        if ch.level == 0:
            ch.x1 = width
    # --- phase 2: vertical joins (Metal4) between the channels of every net
    m4_block = _metal4_x(placements)
    links = _plan_links(channels, west_net)
    verticals = []              # (net, x, [channel indices], (shelf lo, shelf hi))
    for net, chs, (lo, hi) in links:
        span = (min(channels[c].shelf for c in chs), max(channels[c].shelf for c in chs))
        x = _vertical_x(net, chs, lo, hi, span, channels, verticals, m4_block)
        verticals.append((net, x, chs, span))
        for c in chs:
            channels[c].pads.setdefault(net, []).append(x)
    # --- phase 3: tracks (left-edge interval packing per channel)
    for ci, ch in enumerate(channels):
        spans = {}
        for net, ex, *_ in ch.esc:
            spans.setdefault(net, []).append(ex)
        for net, xs in ch.pads.items():
            spans.setdefault(net, []).extend(xs)
        if ci == 0 and west_net in spans:
            spans[west_net].append(0)
        ivs = []
        for net, xs in spans.items():
            lo, hi = min(xs), max(xs)
            lo, hi = (lo - 145, hi + 145) if hi - lo >= 430 else (lo - 360, hi + 360)   # Mn_d min area
            ivs.append((lo, hi, net))
        ends: list[int] = []
        for lo, hi, net in sorted(ivs):
            t = next((k for k, e in enumerate(ends) if e + TRACK_GAP_NM <= lo), len(ends))
            if t == len(ends):
                ends.append(hi)
            ends[t] = hi
            ch.track[net] = (t, lo, hi)
        ch.n_tracks = len(ends)
    # --- phase 4: y placement (shelf channel, then each column's stacked sub-rows)
    y = 0
    dys: dict[int, int] = {}
    by_ch: dict[int, list[int]] = {}
    for k, (_, _, ci, _) in enumerate(placements):
        by_ch.setdefault(ci, []).append(k)
    ci = 0
    for s, shelf in enumerate(shelves):
        top = y
        base = ci
        ci += 1
        col_chs = []
        for col in shelf:
            chs = [base] + list(range(ci, ci + len(col.subrows) - 1))
            ci += len(col.subrows) - 1
            col_chs.append(chs)
        for cj, chs in enumerate(col_chs):
            y_ch = y
            for c in chs:
                ch = channels[c]
                ch.y0 = y_ch + PITCH
                row_bottom = ch.y0 + (ch.n_tracks + 2) * PITCH
                sub_top = row_bottom
                for k in by_ch.get(c, []):
                    p = placements[k][0]
                    if p.host is None and col_of[k] == (s, cj):
                        bb = p.canvas.cell.bbox()
                        dy = row_bottom - bb.bottom
                        dy -= dy % 10
                        dys[k] = dy
                        sub_top = max(sub_top, dy + bb.top)
                y_ch = sub_top
            top = max(top, y_ch)
        y = top
    for k, (p, dx, _, oy) in enumerate(placements):
        if p.host is not None:
            hk = next(j for j, q in enumerate(placements) if q[0].inst == p.host)
            dys[k] = dys[hk] + oy
    for k, (p, dx, _, _) in enumerate(placements):
        _copy_into(block, p, dx, dys[k])
        block.offsets[p.inst] = (dx, dys[k])
    block.channels = channels   # for reports: tracks per channel
    block.cell.flatten(True)
    _drop_sub_labels(block)
    # --- drawing: escapes, tracks, vertical joins
    def track_y(ch: _Channel, net: str) -> int:
        return ch.y0 + ch.track[net][0] * PITCH

    for ch in channels:
        for net, ex, py, lay, k in ch.esc:
            ey = py + dys[k]
            yt = track_y(ch, net)
            if lay < 3:
                block.via(ex, ey, lay, 3, stretch="y")
            block.box("Metal3", db.Box(ex - w3 // 2, yt, ex + w3 // 2, ey))
            block.via(ex, yt, 2, 3)
        for net, (t, lo, hi) in ch.track.items():
            yt = track_y(ch, net)
            block.box("Metal2", db.Box(lo, yt - w2 // 2, hi, yt + w2 // 2))
            block.tracks.setdefault(net, []).append((yt, lo, hi))
    for net, x, chs, _ in verticals:
        ys = [track_y(channels[c], net) for c in chs]
        for yt in ys:
            block.via(x, yt, 2, 4, stretch="y")
        block.box("Metal4", db.Box(x - w4 // 2, min(ys), x + w4 // 2, max(ys)))
    for net in ports:
        ch = next((c for c in channels if c.level == 0 and net in c.track), None) or \
            next(c for c in channels if net in c.track)
        xs = [e[1] for e in ch.esc if e[0] == net] + ch.pads.get(net, [])
        yt = track_y(ch, net)
        block.label(net, "Metal2", db.Box(xs[0] - 145, yt - w2 // 2, xs[0] + 145, yt + w2 // 2))
    cells = [p for shelf in shelves for col in shelf for sub in col.subrows for p in sub]
    lines = [ln for p in cells for ln in flat_cdl(p)] + [ln for o in overlays for ln in flat_cdl(o)]
    return block, cdlmod.subckt(name, ports, lines)


def _metal4_x(placements: list) -> list[tuple[int, int]]:
    """x intervals (block coordinates, dbu) holding Metal4 in any placed cell (kept free of joins)."""
    out = []
    for p, dx, _, _ in placements:
        li = p.canvas.layout.find_layer(*layer_map()["Metal4.drawing"])
        if li is None:
            continue
        for sh in _rec_shapes(p.canvas, li):
            out.append((sh.left + dx - M4_KEEP_NM, sh.right + dx + M4_KEEP_NM))
    return out


def _rec_shapes(cv: Canvas, li: int) -> list[db.Box]:
    """Boxes of all shapes on layer ``li`` in a canvas' cell tree (cell coordinates)."""
    it = cv.cell.begin_shapes_rec(li)
    out = []
    while not it.at_end():
        out.append(it.shape().bbox().transformed(it.trans()))
        it.next()
    return out


def _plan_links(channels: list[_Channel], west_net: str | None) -> list[tuple[str, list[int], tuple[int, int]]]:
    """Vertical joins [(net, channel indices, allowed x range)]: each local (column) channel of a
    net to its shelf's channel, inside the column; then all shelf channels of the net in one."""
    where: dict[str, set[int]] = {}
    for ci, ch in enumerate(channels):
        for e in ch.esc:
            where.setdefault(e[0], set()).add(ci)
    if west_net in where:
        where[west_net].add(0)
    shelf_ch = {ch.shelf: ci for ci, ch in enumerate(channels) if ch.level == 0}
    links = []
    for net in sorted(where):
        full = {c for c in where[net] if channels[c].level == 0}
        cols: dict[tuple, list[int]] = {}        # local channels per column (same shelf and x range)
        for c in sorted(where[net] - full):
            cols.setdefault((channels[c].shelf, channels[c].x0, channels[c].x1), []).append(c)
        for (shelf, x0, x1), chs in cols.items():
            base = shelf_ch[shelf]
            full.add(base)
            if len(cols) == 1:                    # one column: the trunk joins inside it too
                links.append((net, sorted(full | set(chs)), (x0, x1)))
                full = set()
            else:
                links.append((net, [base] + chs, (x0, x1)))
        if len(full) > 1:
            links.append((net, sorted(full), (0, channels[0].x1)))
    return links


def _vertical_x(net: str, chs: list[int], lo: int, hi: int, span: tuple[int, int], channels: list[_Channel],
                verticals: list, m4_block: list) -> int:
    """x of a Metal4 vertical joining ``chs``: nearest free point to the net's own escapes.

    Free = >= one pitch from every escape and join pad in those channels, from every other
    vertical whose shelf span overlaps, and outside the cells' Metal4 keep-outs."""
    own = sorted(e[1] for c in chs for e in channels[c].esc if e[0] == net)
    want = own[len(own) // 2] if own else (lo + hi) // 2
    blocked = [e[1] for c in chs for e in channels[c].esc] + \
        [x for c in chs for xs in channels[c].pads.values() for x in xs] + \
        [v[1] for v in verticals if v[3][0] <= span[1] and span[0] <= v[3][1]]
    lo, hi = lo + 400, hi - 400
    want = min(max(want - want % 10, lo), hi)
    for k in range(0, 2 * (hi - lo) // 10 + 2):
        x = want + (k + 1) // 2 * 10 * (1 if k % 2 else -1)
        if not lo <= x <= hi:
            continue
        if all(abs(x - b) >= PITCH for b in blocked) and not any(a <= x <= b for a, b in m4_block):
            return x
    raise ValueError(f"no free x for the vertical join of net {net}")


def _escapes(p: Placed, dx: int, dy: int, used: list[int], esc: list[tuple], key=None) -> None:
    """Pick an escape point per port of cell ``p`` placed at (dx, dy); appends to ``used``/``esc``."""
    cand = {port: [PinRef(q.net, q.layer, q.box.moved(dx, dy)) for q in p.canvas.pins if q.net == port]
            for port in p.ports()}
    # ports with the fewest escape choices (narrowest widest pin) pick first
    for port in sorted(p.ports(), key=lambda n: max((q.box.width() for q in cand[n]), default=0)):
        hit = _escape_point(cand[port], used)
        if hit is None:
            raise ValueError(f"{p.inst}: no free escape point for port {port}")
        pin, ex, ey = hit
        used.append(ex)
        esc.append((p.net(port), ex, ey, LAYER_INDEX[pin.layer], key))


def _drop_sub_labels(block: Canvas) -> None:
    """Remove the cells' metal pin texts (``<metal>.text``) so only block ports carry names;
    device recognition texts (TEXT.drawing, e.g. ptap1) stay."""
    for key, (lay, dt) in layer_map().items():
        if key.endswith(".text") and key.split(".")[0].startswith(("Metal", "TopMetal")):
            li = block.layout.find_layer(lay, dt)
            if li is not None:
                block.cell.shapes(li).clear()

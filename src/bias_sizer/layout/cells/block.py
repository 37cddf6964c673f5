"""(d) Block from netlist: read a SPICE/CDL subcircuit into device records, place generated cells
in shelves and connect their ports by net name over the cells (Metal3 escapes, Metal4 tracks,
Metal5 verticals).

Flow (see tests/test_layout_block.py)::

    devs = read_devices(spice_text, "bias_top")            # flat device list, SI values
    cells = [Placed("pair", *mos_row(spec_a)), ...]        # any generator: (canvas, cdl text)
    cv, cdl = compose_block("ota", [[cells...], [cells...]], ports=[...])

Routing model (all cells keep their own guard ring), see :func:`compose_block`:

* shelves are stacked bottom-up, :func:`cell_gap` apart (0.4 um between ptap-ringed cells,
  0.6 um next to an NWell cell, 1.5 um between NWells on one net, 1.8 um otherwise), no channels;
  a shelf item may be a :class:`Column` whose upper sub-rows stack in it;
  every (sub-)row is a routing *band*;
* each cell port is reached at one of its candidate pins (``Canvas.pins``) by a via stack up to
  Metal3 and a Metal3 *escape* to its net's Metal4 track; the escape x is one where a Metal3 line
  across the whole cell is clear of the cell's own Metal3 (MOS / resistor join columns, npn
  columns, overlay pads), >= one pitch from the band's other escapes;
* Metal4 tracks run over the cells (which use Metal1..Metal3 only; cmim Metal4 is kept clear):
  one per net and band, inside the y range of the cells it serves, on one y grid shared by all
  bands, nets with disjoint spans sharing a y;
* a net in several bands is joined by Metal5 verticals at a free x near its escapes (Via4 onto
  its track in each band), clear of cmim upper metal.
* a net that finds no single track in a band (its span crosses cap Metal4, or the shortest cell
  it serves has no grid y left) gets one track per group of its cells there, x-neighbours joined
  by a Metal5 vertical (:func:`_split_track`).

Cells must draw no Metal4/Metal5 except in caps (kept clear of tracks and verticals) and keep their
Metal3 in a few columns (escapes avoid it).
"""
from __future__ import annotations

import re
from dataclasses import dataclass, field

import klayout.db as db

from ..tech.grids import metal_spec
from ..tech.kit_layers import layer_map
from ..tech.rules import rule_um
from . import cdl as cdlmod
from .draw import Canvas, PinRef

PITCH = 500          # Metal3..Metal5 routing pitch (nm), = metal_spec(3).pitch_nm
CELL_GAP_NM = 400    # space between neighbouring cells without NWell (ptap1 rings, pSD at the outline:
                     # pSD.b 0.31 um + margin)
WELL_EDGE_GAP_NM = 600   # ... between an NWell cell and one without (the ntap1 nBuLay reaches the
                         # NWell outline: NBL.f 0.50 um to the other cell's P+ tap Activ + margin)
WELL_GAP_NM = 1800   # ... between two cells with an NWell each (NW.b1: wells of different nets)
SAME_WELL_GAP_NM = round(1000 * max(rule_um("NW_b"), rule_um("NBL_b")))  # 1500: ... whose wells are tied to one block net: DRC joins them through the ntap1
                         # rings and the routing, so NW.b (0.62 um) applies, but the ntap1 PCells'
                         # nBuLay reaches the NWell edge and NBL.b (same net) is 1.50 um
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


@dataclass
class Column:
    """Cells stacked in a shelf: ``subrows[0]`` sits on the shelf's band, every further sub-row
    is a band of its own (only as wide as the column), :func:`cell_gap` above the one below."""
    subrows: list[list[Placed]]

    def cells(self) -> list[Placed]:
        return [p for sub in self.subrows for p in sub]


def has_nwell(p: Placed) -> bool:
    """True if the cell draws NWell (PMOS rows: the NWell is the cell's outline)."""
    if getattr(p.canvas, "_nwell", None) is None:
        li = p.canvas.layout.find_layer(*layer_map()["NWell.drawing"])
        p.canvas._nwell = li is not None and not db.Region(p.canvas.cell.begin_shapes_rec(li)).is_empty()
    return p.canvas._nwell


def well_net(p: Placed) -> str | None:
    """Block net the cell's NWell is tied to by its ntap1 ring (``canvas.well_net``, a cell port set
    by the MOS generator), None if unknown."""
    net = getattr(p.canvas, "well_net", None)
    return p.net(net) if net else None


def well_key(p: Placed):
    """What the spacing of cell ``p`` to other cells depends on: None (no NWell), its well net, or
    the cell itself (an NWell of unknown net)."""
    if not has_nwell(p):
        return None
    return well_net(p) or ("?", p.inst)


def gap_of_keys(a: set, b: set) -> int:
    """:func:`cell_gap` from the :func:`well_key` sets of two groups."""
    wa, wb = a - {None}, b - {None}
    if wa and wb:
        both = wa | wb
        return SAME_WELL_GAP_NM if len(both) == 1 and isinstance(next(iter(both)), str) else WELL_GAP_NM
    return WELL_EDGE_GAP_NM if wa or wb else CELL_GAP_NM


def cell_gap(a: list[Placed], b: list[Placed]) -> int:
    """Space (dbu) between cell groups ``a`` and ``b`` placed side by side or one above the other:
    if both hold NWell cells ``SAME_WELL_GAP_NM`` when all those wells are tied to one net, else
    ``WELL_GAP_NM``; ``WELL_EDGE_GAP_NM`` if one of them does; ``CELL_GAP_NM`` otherwise."""
    return gap_of_keys({well_key(p) for p in a}, {well_key(p) for p in b})


def row_width(cells: list[Placed]) -> int:
    """Width (dbu) of cells placed side by side :func:`cell_gap` apart."""
    return sum(p.canvas.cell.bbox().width() for p in cells) + \
        sum(cell_gap([a], [b]) for a, b in zip(cells, cells[1:]))


@dataclass
class _Band:
    """A routing band = one (sub-)row of cells; its Metal4 tracks run over those cells.
    x range (dbu), shelf index, sub-row level, escapes [(net, x, pin y, pin layer, placement,
    (y lo, y hi) of the escape's free line)] with y in the placement's own frame, vertical-join
    pads {net: [x]}, tracks {net: (y, lo, hi)} (block coordinates), y0 / y1 = bottom / top of the
    band's cells."""
    x0: int
    x1: int
    shelf: int
    level: int
    esc: list = field(default_factory=list)
    pads: dict = field(default_factory=dict)
    track: dict = field(default_factory=dict)
    y0: int = 0
    y1: int = 0


TRACK_LAYER = 4        # horizontal block tracks: Metal4 over the cells (cells use Metal1..3 only)
VERTICAL_LAYER = 5     # vertical joins between bands: Metal5
TRACK_GAP_NM = 500     # end-to-end space of two nets sharing a track (> Mn_b, fault-op margin)
TRACK_MARGIN_NM = 500  # tracks keep this far inside the y range of the cells they serve
UPPER_KEEP_NM = 500    # x keep-out of a vertical join from Metal4/Metal5 in a cell (cmim)
TRACK_KEEP_NM = 210 + 100   # track space from Metal4 already in a cell (Mn_b + margin)
WIDE_KEEP_NM = round(1000 * rule_um("Mn_f")) + 100   # ... from wide cell Metal4 (cap shields: Mn.f + margin)


def compose_block(name: str, rows: list[list], ports: list[str],
                  overlays: list[Placed] = (), west_net: str | None = None,
                  quiet: tuple = ()) -> tuple[Canvas, str]:
    """Place cells in shelves (row 0 at the bottom), route every cell port to its block net,
    label ``ports``; returns (flat canvas, CDL text of the flat block).

    A shelf is a list of :class:`Placed` cells and :class:`Column` stacks; shelves and sub-rows
    are :func:`cell_gap` apart (no channels). Routing over the cells (which use Metal1..Metal3):

    * every cell port escapes on Metal3 from one of its pins to its net's Metal4 track in the
      band of its (sub-)row; the escape x is chosen where a Metal3 line across the whole cell
      keeps clear of the cell's own Metal3 (join columns, npn columns, overlay pads) and >= one
      pitch from the band's other escapes;
    * a band's tracks are shared by nets whose x spans do not overlap; each net's track lies
      inside the y range of every cell it serves and clear of Metal4 in the cells;
    * a net in several bands is joined by Metal5 verticals (Via4 onto its track in each band) at
      a free x near its escapes, tracks extended to it; all tracks share one y grid and one
      occupancy map, so a track may run over any cell;
    * a net with no single track in a band is split there: one track per group of its cells,
      joined by Metal5 verticals (:func:`_split_track`);
    * ``west_net``: its label sits on the escape of the westmost cell of the bottom shelf that has
      a ``west_net`` Metal1 pin on its west edge (a tap-ring bar); ``block.west_tie`` = that pin
      (block coordinates) for a strap from a logic-side ring.

    ``quiet`` nets (high-impedance nodes held to a supply by a cap, e.g. a core gate) get no
    neighbour track one pitch above or below theirs and no neighbour vertical one pitch beside.

    Every port is a Metal5 pin on the block's north or south edge, the nearer one: a Metal5 line
    from its track to the top or the bottom of the cells (:func:`_edge_pins`).

    ``overlays`` (e.g. MIM capacitors, Metal3 pads and up) are drawn over their ``host`` cell;
    their ports escape first across the host, and the host's escapes keep clear of them."""
    block = Canvas(name)
    block.offsets = {}          # cell instance -> (dx, dy) of its copy (dbu)
    block.tracks = {}           # net -> [(y, x0, x1)] of its tracks (dbu)
    block.track_layer = TRACK_LAYER
    shelves = [[it if isinstance(it, Column) else Column([[it]]) for it in shelf] for shelf in rows]
    bands, placements, col_of, width = _place_x(shelves, overlays)
    dys = _place_y(shelves, bands, placements, col_of)
    # vertical joins between the bands of every net, then the tracks
    keep = _upper_metal_keep(placements, dys)
    verticals = []              # (net, x, [band indices], (y lo, y hi) of the bands)
    for net, bis in _plan_links(bands):
        yr = (min(bands[b].y0 for b in bis), max(bands[b].y1 for b in bis))
        x = _vertical_x(net, bis, yr, width, bands, verticals, keep, quiet)
        verticals.append((net, x, bis, yr))
        for b in bis:
            bands[b].pads.setdefault(net, []).append(x)
    edge = _edge_pins(ports, bands, width, verticals, keep, quiet)
    _assign_tracks(bands, dys, _upper_metal(placements, dys, TRACK_LAYER), set(quiet), verticals, keep)
    for k, (p, dx, _, _) in enumerate(placements):
        _copy_into(block, p, dx, dys[k])
        block.offsets[p.inst] = (dx, dys[k])
    block.channels = bands      # for reports: the routing bands
    block.cell.flatten(True)
    _drop_sub_labels(block)
    _draw_routes(block, bands, verticals, dys, {(net, x): y for net, x, y in edge})
    _label_ports(block, bands, ports, placements, dys, west_net, edge)
    cells = [p for shelf in shelves for col in shelf for sub in col.subrows for p in sub]
    lines = [ln for p in cells for ln in flat_cdl(p)] + [ln for o in overlays for ln in flat_cdl(o)]
    return block, cdlmod.subckt(name, ports, lines)


def _place_x(shelves: list[list[Column]], overlays: list[Placed]) -> tuple[list[_Band], list, list, int]:
    """x placement of every cell (and its overlays) and its escapes; returns (bands, placements
    [(cell, dx, band, overlay dy over the host)], (shelf, column) per placement, block width)."""
    bands: list[_Band] = []
    placements, col_of = [], []
    width = 0
    for s, shelf in enumerate(shelves):
        base = len(bands)
        bands.append(_Band(0, 0, s, 0))
        x, prev_col = 0, None
        for cj, col in enumerate(shelf):
            if prev_col is not None:
                x += cell_gap(prev_col.cells(), col.cells())
            prev_col = col
            col_w = max(row_width(sub) for sub in col.subrows)
            for lev, sub in enumerate(col.subrows):
                if lev:
                    bands.append(_Band(x, x + col_w, s, lev))
                bi = base if lev == 0 else len(bands) - 1
                used = [e[1] for e in bands[bi].esc]
                xc, prev = x, None
                for p in sub:
                    if prev is not None:
                        xc += cell_gap([prev], [p])
                    prev = p
                    bb = p.canvas.cell.bbox()
                    dx = xc - bb.left
                    dx += (-dx) % 10
                    group = [o for o in overlays if o.host == p.inst] + [p]
                    frames = {}
                    for o in group:
                        odx, oy = dx, 0          # oy: overlay dy relative to the host's dy
                        if o is not p:
                            ob = o.canvas.cell.bbox()
                            odx = dx + bb.left + o.rel[0] - ob.left
                            oy = bb.bottom + o.rel[1] - ob.bottom
                            odx, oy = odx - odx % 10, oy - oy % 10
                        frames[o.inst] = (odx, oy)
                    obstacles = db.Region()
                    for o in group:
                        obstacles += _metal3(o.canvas).moved(*frames[o.inst])
                    for o in group:
                        placements.append((o, frames[o.inst][0], bi, frames[o.inst][1]))
                        col_of.append((s, cj))
                        _escapes(o, frames[o.inst], used, bands[bi].esc, len(placements) - 1, obstacles,
                                 (bb.bottom, bb.top))
                    xc = dx + bb.right
            x += col_w
        width = max(width, x)
    for band in bands:
        if band.level == 0:
            band.x1 = width
    return bands, placements, col_of, width


def _place_y(shelves: list[list[Column]], bands: list[_Band], placements: list, col_of: list) -> dict[int, int]:
    """y offset of every placement: shelves bottom-up, each column's sub-rows stacked in it,
    :func:`cell_gap` apart; sets each band's ``y0`` / ``y1``. Overlays follow their host."""
    dys: dict[int, int] = {}
    by_band: dict[int, list[int]] = {}
    for k, (_, _, bi, _) in enumerate(placements):
        by_band.setdefault(bi, []).append(k)
    y, bi = 0, 0
    for s, shelf in enumerate(shelves):
        if s:
            y += cell_gap([p for col in shelves[s - 1] for p in col.cells()], [p for col in shelf for p in col.cells()])
        top, base = y, bi
        bi += 1
        for cj, col in enumerate(shelf):
            chain = [base] + list(range(bi, bi + len(col.subrows) - 1))
            bi += len(col.subrows) - 1
            y_sub = y
            for lev, b in enumerate(chain):
                if lev:
                    y_sub += cell_gap(col.subrows[lev - 1], col.subrows[lev])
                bands[b].y0 = y if b == base else y_sub
                sub_top = y_sub
                for k in by_band.get(b, []):
                    p = placements[k][0]
                    if p.host is None and col_of[k] == (s, cj):
                        bb = p.canvas.cell.bbox()
                        dy = y_sub - bb.bottom
                        dy += (-dy) % 10
                        dys[k] = dy
                        sub_top = max(sub_top, dy + bb.top)
                bands[b].y1 = max(bands[b].y1, sub_top)
                y_sub = sub_top
            top = max(top, y_sub)
        y = top
    for k, (p, _, _, oy) in enumerate(placements):
        if p.host is not None:
            hk = next(j for j, q in enumerate(placements) if q[0].inst == p.host)
            dys[k] = dys[hk] + oy
    return dys


def _assign_tracks(bands: list[_Band], dys: dict[int, int], m4: db.Region, quiet: set = frozenset(),
                   verticals: list | None = None, keep: list[db.Box] = ()) -> None:
    """Tracks of all bands on one y grid (``PITCH``): each band's net gets its x span (escapes, join
    pads) on the lowest grid y inside the y range of all the cells it serves there
    (``TRACK_MARGIN_NM`` in; a net with join pads only: the band's range), free of other tracks at
    that y (``TRACK_GAP_NM`` end gap) and ``TRACK_KEEP_NM`` from cell Metal4. ``quiet`` nets go
    first and also need the grid y above and below free over their span, which then stays empty
    (no neighbour track one pitch away); then the nets with the tightest y range.

    A net that finds no such track (its span crosses cell Metal4, e.g. caps on the npn array, or
    the shortest cell it serves has no grid y left) is split (:func:`_split_track`, needs
    ``verticals`` and the vertical keep-outs ``keep``): one track per group of its cells, joined
    by Metal5 verticals appended to ``verticals``. Raises ValueError if that fails too."""
    items = []
    for bi, band in enumerate(bands):
        spans: dict[str, list[int]] = {}
        ylim: dict[str, tuple[int, int]] = {}
        for net, ex, _, _, k, (ylo, yhi) in band.esc:
            spans.setdefault(net, []).append(ex)
            ylim[net] = _clip(ylim.get(net), _esc_range(ylo, yhi, dys[k]))
        for net, xs in band.pads.items():
            spans.setdefault(net, []).extend(xs)
            ylim.setdefault(net, (band.y0 + TRACK_MARGIN_NM, band.y1 - TRACK_MARGIN_NM))
        items += [(ylim[n][1] - ylim[n][0], bi, n, spans[n], ylim[n]) for n in spans]
    grid = _TrackGrid(_track_keepout(m4), quiet)
    for _, bi, net, xs, ylim in sorted(items, key=lambda it: (it[2] not in quiet, *it[:3])):
        y = grid.find(net, xs, ylim)
        if y is not None:
            bands[bi].track[net] = grid.take(net, y, xs)
            continue
        if verticals is None or not _split_track(bands, bi, net, dys, grid, verticals, keep):
            band = bands[bi]
            raise ValueError(f"no Metal{TRACK_LAYER} track for net {net} in band {band.shelf}/{band.level}")


def _esc_range(ylo: int, yhi: int, dy: int) -> tuple[int, int]:
    """y range (dbu, block) where an escape's track may lie: its host cell's range, ``TRACK_MARGIN_NM`` in."""
    return ylo + dy + TRACK_MARGIN_NM, yhi + dy - TRACK_MARGIN_NM


def _clip(a: tuple[int, int] | None, b: tuple[int, int]) -> tuple[int, int]:
    """Intersection of two y ranges (``a`` None: no limit yet)."""
    return b if a is None else (max(a[0], b[0]), min(a[1], b[1]))


class _TrackGrid:
    """Occupancy of the shared track grid: {y: [(lo, hi, owner id)]} (dbu) of tracks and of the
    empty neighbour rows reserved by ``quiet`` nets; ``keep`` = where no track may run."""

    def __init__(self, keep: db.Region, quiet: set):
        self.keep, self.quiet = keep, quiet
        self.used: dict[int, list[tuple[int, int, int]]] = {}
        self.width = metal_spec(TRACK_LAYER).width_nm
        self._next = 0
        self._strips: dict[int, list[tuple[int, int]]] = {}

    @staticmethod
    def span(xs: list[int]) -> tuple[int, int]:
        """x extent (dbu) of a track through via pads at ``xs`` (pad half 145 nm; a short one
        grown to Mn_d min area)."""
        lo, hi = min(xs), max(xs)
        return (lo - 145, hi + 145) if hi - lo >= 430 else (lo - 360, hi + 360)

    def rows(self, net: str) -> tuple[int, ...]:
        """Grid rows (dy, dbu) a track of ``net`` occupies: its own, and both neighbours if quiet."""
        return (-PITCH, 0, PITCH) if net in self.quiet else (0,)

    def free(self, net: str, y: int, lo: int, hi: int, owner: int | None = None) -> bool:
        """True if a track of ``net`` at ``y`` over ``lo..hi`` keeps ``TRACK_GAP_NM`` from the
        other tracks (not ``owner``'s) and ``TRACK_KEEP_NM`` from cell Metal4."""
        for d in self.rows(net):
            if any(o != owner and not (hi + TRACK_GAP_NM <= a or b + TRACK_GAP_NM <= lo)
                   for a, b, o in self.used.get(y + d, [])):
                return False
        box = db.Box(lo, y - self.width // 2, hi, y + self.width // 2)
        return not self.keep.interacting(db.Region(box)).count()

    def reach(self, net: str, y: int, lo: int, hi: int, owner: int | None = None) -> tuple[int, int] | None:
        """How far a track of ``net`` at ``y`` over ``lo..hi`` could be widened: (x min, x max) (dbu)
        of the widest free span holding it (other tracks, not ``owner``'s, ``TRACK_GAP_NM`` off;
        cell Metal4 keep-out taken by its x extent in the track's strip, a conservative
        :meth:`free`), or None if ``lo..hi`` itself is not free."""
        xl, xr = -10**12, 10**12
        for d in self.rows(net):
            for a, b, o in self.used.get(y + d, []):
                if o == owner:
                    continue
                if b + TRACK_GAP_NM <= lo:
                    xl = max(xl, b + TRACK_GAP_NM)
                elif hi + TRACK_GAP_NM <= a:
                    xr = min(xr, a - TRACK_GAP_NM)
                else:
                    return None
        for a, b in self._keep_strip(y):
            if b < lo:
                xl = max(xl, b + 1)
            elif hi < a:
                xr = min(xr, a - 1)
            else:
                return None
        return xl, xr

    def _keep_strip(self, y: int) -> list[tuple[int, int]]:
        """x extents (dbu) of the keep-out where it meets a track at ``y`` (1 nm margin), cached."""
        if y not in self._strips:
            h = self.width // 2 + 1
            strip = self.keep & db.Region(db.Box(-10**9, y - h, 10**9, y + h))
            self._strips[y] = [(p.bbox().left, p.bbox().right) for p in strip.each()]
        return self._strips[y]

    def find(self, net: str, xs: list[int], ylim: tuple[int, int]) -> int | None:
        """Lowest free grid y (dbu) in ``ylim`` for a track of ``net`` through ``xs``, or None."""
        lo, hi = self.span(xs)
        y = ylim[0] + (-ylim[0]) % PITCH
        while y <= ylim[1]:
            if self.free(net, y, lo, hi):
                return y
            y += PITCH
        return None

    def take(self, net: str, y: int, xs: list[int]) -> tuple[int, int, int]:
        """Occupy the track (and a quiet net's neighbour rows); returns (y, lo, hi)."""
        lo, hi = self.span(xs)
        self._next += 1
        for d in self.rows(net):
            self.used.setdefault(y + d, []).append((lo, hi, self._next))
        return y, lo, hi

    def owner(self, y: int, lo: int, hi: int) -> int:
        """Owner id of the track entry at ``y`` spanning exactly ``lo..hi``."""
        return next(o for a, b, o in self.used[y] if (a, b) == (lo, hi))

    def extend(self, net: str, track: tuple[int, int, int], x: int) -> tuple[int, int, int] | None:
        """``track`` (y, lo, hi) widened to carry a via pad at ``x``, if still free (occupancy
        updated); None (nothing changed) if not."""
        y, lo, hi = track
        nlo, nhi = min(lo, self.span([x])[0]), max(hi, self.span([x])[1])
        if (nlo, nhi) == (lo, hi):
            return track
        owner = self.owner(y, lo, hi)
        if not self.free(net, y, nlo, nhi, owner):
            return None
        for d in self.rows(net):
            self.used[y + d] = [(nlo, nhi, o) if o == owner else (a, b, o) for a, b, o in self.used[y + d]]
        return y, nlo, nhi


def _split_track(bands: list[_Band], bi: int, net: str, dys: dict[int, int], grid: _TrackGrid,
                 verticals: list, keep: list[db.Box]) -> bool:
    """Fallback for a net without a track in band ``bi``: its escapes and join pads there are
    grouped (:func:`_track_groups`, x-neighbours merged while one track serves them), and each group
    west to east gets a track joined to the previous group's by a Metal5 vertical
    (:func:`_join_next`; the first group's track is placed with the first join). The first group
    stays in ``bi``, the others become bands of their own (the verticals landing on them
    re-pointed). Returns False (occupancy may be partly taken) if a group finds no track or join."""
    groups = _merge_groups(_track_groups(bands[bi], net, dys), net, grid)
    if len(groups) < 2:
        return False
    blocked = [e[1] for e in bands[bi].esc] + [x for xs in bands[bi].pads.values() for x in xs]
    prev = (groups[0][1] + groups[0][2], groups[0][3], None)     # (via xs, y range, track or None)
    tracks, joins = [], []
    for _, ex, pads, ylim in groups[1:]:
        hit = _join_next(net, prev, (ex + pads, ylim), grid, verticals, keep, blocked)
        if hit is None:
            return False
        x, before, cur = hit
        tracks[-1:] = [before, cur]
        joins.append(x)
        blocked.append(x)
        prev = (ex + pads + [x], ylim, cur)
    _apply_split(bands, bi, net, groups, tracks, joins, verticals)
    return True


def _apply_split(bands: list[_Band], bi: int, net: str, groups: list, tracks: list, joins: list,
                 verticals: list) -> None:
    """Record a split net (:func:`_split_track`): groups after the first move to new bands with
    their tracks and join pads, verticals of ``net`` landing on a moved pad are re-pointed to its
    band, and a vertical (net, x, [band, next band], y range) is appended per join x."""
    home = bands[bi]
    idx = []
    for g, (esc, _, pads, _) in enumerate(groups):
        if g == 0:
            b = bi
        else:
            home.esc = [e for e in home.esc if e not in esc]
            xs = [e[1] for e in esc] + pads
            bands.append(_Band(min(xs), max(xs), home.shelf, home.level, esc=list(esc), y0=home.y0, y1=home.y1))
            b = len(bands) - 1
            for v, (n, x, bis, yr) in enumerate(verticals):
                if n == net and x in pads and bi in bis:
                    verticals[v] = (n, x, [b if i == bi else i for i in bis], yr)
        bands[b].pads[net] = list(pads)
        bands[b].track[net] = tracks[g]
        idx.append(b)
    for g, x in enumerate(joins):
        a, b = idx[g], idx[g + 1]
        for i in (a, b):
            bands[i].pads[net].append(x)
        ya, yb = bands[a].track[net][0], bands[b].track[net][0]
        verticals.append((net, x, [a, b], (min(ya, yb), max(ya, yb))))


def _track_groups(band: _Band, net: str, dys: dict[int, int]) -> list[tuple]:
    """[(escapes, escape xs, join pad xs, y range)] of ``net`` in ``band``, west to east: runs of
    escapes from cells with one y range (:func:`_esc_range`), each join pad a run of its own (the
    band's range)."""
    band_r = (band.y0 + TRACK_MARGIN_NM, band.y1 - TRACK_MARGIN_NM)
    pts = [(e[1], e, _esc_range(*e[5], dys[e[4]])) for e in band.esc if e[0] == net]
    pts += [(x, None, band_r) for x in band.pads.get(net, [])]
    runs: list[tuple] = []
    for x, e, r in sorted(pts, key=lambda p: (p[0], p[1] is None)):
        if runs and runs[-1][3] == r and (e is None) == (runs[-1][1] == []):
            esc, ex, pads, _ = runs[-1]
            runs[-1] = (esc + [e], ex + [x], pads, r) if e else (esc, ex, pads + [x], r)
        else:
            runs.append(([e], [x], [], r) if e else ([], [], [x], r))
    return runs


def _merge_groups(groups: list[tuple], net: str, grid: _TrackGrid) -> list[tuple]:
    """:func:`_track_groups` with x-neighbours merged while one free track still serves both (fewer
    joins)."""
    out: list[tuple] = []
    for g in groups:
        if out:
            esc, ex, pads, r = out[-1]
            both = (esc + g[0], ex + g[1], pads + g[2], _clip(r, g[3]))
            if both[3][0] <= both[3][1] and grid.find(net, both[1] + both[2], both[3]) is not None:
                out[-1] = both
                continue
        out.append(g)
    return out


JOIN_STEP_NM = 10       # search step of a split net's join x


def _join_next(net: str, prev: tuple, cur: tuple, grid: _TrackGrid, verticals: list, keep: list[db.Box],
               blocked: list[int]) -> tuple | None:
    """Tracks for two x-neighbouring groups of a split net joined by a Metal5 vertical: ``prev`` =
    (via xs, y range, its track (y, lo, hi) or None if not placed yet), ``cur`` = (via xs, y range).
    Join x candidates by least widening of the two tracks (both run to it), then nearest the group
    with the narrower y range (its track, the harder one to place, stays short); per x the lowest
    free y of each (:func:`_join_ys`; a placed ``prev`` keeps its y and is widened). The x keeps
    one pitch from ``blocked`` (the band's escapes and pads); the vertical keeps clear of other
    verticals and upper metal (:func:`_vertical_clear`). Returns (x, prev track, cur track) with
    the occupancy taken, or None."""
    pxs, pyl, placed = prev
    xs, ylim = cur
    ext = lambda x, v: max(0, min(v) - x, x - max(v))          # noqa: E731
    tight = xs if ylim[1] - ylim[0] <= pyl[1] - pyl[0] else pxs
    lo, hi = min(pxs + xs), max(pxs + xs)
    key = lambda x: (ext(x, pxs) + ext(x, xs), ext(x, tight), x)   # noqa: E731
    if placed is None:
        rows_a = _reaches(net, pxs, pyl, grid)
    else:
        rows_a = {placed[0]: grid.reach(net, placed[0], placed[1], placed[2], grid.owner(*placed))}
    rows_b = _reaches(net, xs, ylim, grid)
    for x in sorted(range(lo - lo % JOIN_STEP_NM, hi + 1, JOIN_STEP_NM), key=key):
        if any(abs(x - u) < PITCH for u in blocked):
            continue
        for y0, y1 in _join_ys(net, x, (pxs, rows_a), (xs, rows_b), grid, verticals, keep):
            own = grid.owner(*placed) if placed else None
            if grid.free(net, y0, *grid.span(pxs + [x]), own) and grid.free(net, y1, *grid.span(xs + [x])):
                before = grid.extend(net, placed, x) if placed else grid.take(net, y0, pxs + [x])
                return x, before, grid.take(net, y1, xs + [x])
    return None


def _reaches(net: str, xs: list[int], ylim: tuple[int, int], grid: _TrackGrid) -> dict[int, tuple[int, int]]:
    """{grid y: :meth:`_TrackGrid.reach`} of a track through ``xs`` at every free y in ``ylim``."""
    lo, hi = grid.span(xs)
    out = {y: grid.reach(net, y, lo, hi) for y in _grid_ys(ylim)}
    return {y: r for y, r in out.items() if r is not None}


def _join_ys(net: str, x: int, prev: tuple, cur: tuple, grid: _TrackGrid, verticals: list,
             keep: list[db.Box]):
    """(prev y, cur y) pairs, lowest first, of tracks of two split-net groups (``prev`` / ``cur`` =
    (via xs, {y: reach})) that can both be widened to a join at ``x`` and whose vertical is clear
    (:func:`_vertical_clear`)."""
    def fits(xs: list[int], r: tuple[int, int]) -> bool:
        lo, hi = grid.span(xs + [x])
        return r[0] <= lo and hi <= r[1]
    ya = [y for y, r in sorted(prev[1].items()) if fits(prev[0], r)]
    yb = [y for y, r in sorted(cur[1].items()) if fits(cur[0], r)] if ya else []
    for y0 in ya:
        for y1 in yb:
            if y1 != y0 and _vertical_clear(net, x, (min(y0, y1), max(y0, y1)), verticals, keep, grid.quiet):
                yield y0, y1


def _grid_ys(r: tuple[int, int]) -> range:
    """Track grid ys (dbu) inside the y range ``r``."""
    return range(r[0] + (-r[0]) % PITCH, r[1] + 1, PITCH)


def _vertical_clear(net: str, x: int, yr: tuple[int, int], verticals: list, keep: list[db.Box],
                    quiet: set) -> bool:
    """True if a Metal5 vertical of ``net`` at ``x`` over ``yr`` keeps one pitch from the other
    verticals overlapping in y (two next to a quiet net) and out of the upper-metal keep-outs."""
    for n, vx, _, (a, b) in verticals:
        if a <= yr[1] and yr[0] <= b and abs(x - vx) < (2 if net in quiet or n in quiet else 1) * PITCH:
            return False
    return not any(k.left <= x <= k.right for k in keep if k.bottom < yr[1] and yr[0] < k.top)


def _track_keepout(m4: db.Region) -> db.Region:
    """Where no track may run: cell Metal4 grown by ``TRACK_KEEP_NM``, its wide parts (wider than
    Mn_f_w, e.g. cap shields) by Mn.f + a margin (``WIDE_KEEP_NM``: a track runs > Mn_f_cr beside
    them)."""
    half = round(500 * rule_um("Mn_f_w"))
    wide = m4.sized(-half).sized(half) & m4
    return (m4.sized(TRACK_KEEP_NM) + wide.sized(WIDE_KEEP_NM)).merged()


def _draw_routes(block: Canvas, bands: list[_Band], verticals: list, dys: dict[int, int],
                 edge_ends: dict | None = None) -> None:
    """Escapes (via stack at the pin, Metal3 to the track, Via3), tracks, vertical joins, and the
    ports' lines to the block edge (``edge_ends``: (net, x) -> the edge's y)."""
    w3, wt, wv = (metal_spec(n).width_nm for n in (3, TRACK_LAYER, VERTICAL_LAYER))
    for band in bands:
        for net, ex, py, lay, k, _ in band.esc:
            ey = py + dys[k]
            yt = band.track[net][0]
            if lay < 3:
                block.via(ex, ey, lay, 3, stretch="y")
            block.box("Metal3", _escape_box(ex, ey, yt, w3))
            block.via(ex, yt, 3, TRACK_LAYER)
        for net, (yt, lo, hi) in band.track.items():
            block.box(f"Metal{TRACK_LAYER}", db.Box(lo, yt - wt // 2, hi, yt + wt // 2))
            block.tracks.setdefault(net, []).append((yt, lo, hi))
    for net, x, bis, yr in verticals:
        ys = [bands[b].track[net][0] for b in bis]
        for yt in ys:
            block.via(x, yt, TRACK_LAYER, VERTICAL_LAYER)
        ends = ys + [(edge_ends or {})[(net, x)]] if (net, x) in (edge_ends or {}) else ys
        block.box(f"Metal{VERTICAL_LAYER}", db.Box(x - wv // 2, min(ends), x + wv // 2, max(ends)))


def _escape_box(x: int, y_pin: int, y_track: int, w3: int) -> db.Box:
    """Metal3 of an escape between its two via pads: a ``w3`` line, or, when the pads are closer
    than ``ESCAPE_SHORT_NM`` (no notch between them), one pad-wide box at least Mn_d in area."""
    lo, hi = sorted((y_pin, y_track))
    if hi - lo >= ESCAPE_SHORT_NM:
        return db.Box(x - w3 // 2, lo, x + w3 // 2, hi)
    h = PAD_NM // 2
    ext = max(h, -(-(500 - (hi - lo)) // 10) * 5)   # 290 x 500 nm >= Mn_d (0.144 um2), 5 nm grid
    return db.Box(x - h, lo - ext, x + h, hi + ext)


def _edge_pins(ports: list[str], bands: list[_Band], width: int, verticals: list, keep: list[db.Box],
               quiet: tuple) -> list[tuple[str, int, int]]:
    """A Metal5 line per port from its track to the nearer of the block's north and south edges
    (the top and the bottom of the cells): from its topmost band up, or from its bottommost band
    down, whichever band's middle is nearer its edge (a long line over the block couples to the
    tracks it crosses), at a free x as a vertical join finds it (:func:`_vertical_x`); appended to
    ``verticals`` (later joins keep clear of it) with a pad on the band's track. Returns
    [(net, x, edge y)]. A port that reaches no cell is left to :func:`_label_ports`."""
    top, bottom = max(b.y1 for b in bands), min(b.y0 for b in bands)
    out = []
    for net in ports:
        bis = [i for i, b in enumerate(bands) if any(e[0] == net for e in b.esc)]
        if not bis:
            continue
        hi = max(bis, key=lambda i: (bands[i].y1, i))
        lo = min(bis, key=lambda i: (bands[i].y0, i))
        up = top - (bands[hi].y0 + bands[hi].y1) // 2
        down = (bands[lo].y0 + bands[lo].y1) // 2 - bottom
        bi, yr, edge_y = (hi, (bands[hi].y0, top), top) if up <= down else (lo, (bottom, bands[lo].y1), bottom)
        x = _vertical_x(net, [bi], yr, width, bands, verticals, keep, quiet)
        verticals.append((net, x, [bi], yr))
        bands[bi].pads.setdefault(net, []).append(x)
        out.append((net, x, edge_y))
    return out


EDGE_PIN_NM = 400   # the Metal5 pin shape at the north end of a port's edge line (length)


def _label_ports(block: Canvas, bands: list[_Band], ports: list[str], placements: list, dys: dict[int, int],
                 west_net: str | None, edge: list = ()) -> None:
    """A Metal5 pin per port at the block edge, on the end of its edge line (:func:`_edge_pins`;
    :func:`_draw_routes` draws it with the verticals); ``west_net``: ``block.west_tie`` = the Metal1
    pin on the west-edge cell found by :func:`_west_tie` (for the logic-side ring's strap)."""
    block.west_tie = None
    tie = _west_tie(placements, dys, west_net) if west_net else None
    if tie is not None:
        block.west_tie = tie[1]
    at = {net: (x, edge_y) for net, x, edge_y in edge}     # drawn by _draw_routes
    wv = metal_spec(VERTICAL_LAYER).width_nm
    top = max(b.y1 for b in bands)
    for net in ports:
        if not any(e[0] == net for b in bands for e in b.esc) or net not in at:
            raise ValueError(f"port {net} reaches no cell")
        x, y = at[net]
        y0, y1 = (y - EDGE_PIN_NM, y) if y == top else (y, y + EDGE_PIN_NM)
        block.label(net, f"Metal{VERTICAL_LAYER}", db.Box(x - wv // 2, y0, x + wv // 2, y1))


def _west_tie(placements: list, dys: dict[int, int], net: str) -> tuple[int, db.Box] | None:
    """(placement index, pin box in block coordinates) of a Metal1 ``net`` pin on the west edge
    (within 1 um of x = 0) of a cell, lowest cell first."""
    best = None
    for k, (p, dx, _, _) in enumerate(placements):
        if p.host is not None or p.canvas.cell.bbox().left + dx > 0:
            continue
        for q in p.canvas.pins:
            b = q.box.moved(dx, dys[k])
            if q.net == net and q.layer == "Metal1" and b.left <= 1000 and b.height() > b.width():
                if best is None or b.bottom < best[1].bottom:
                    best = (k, b)
    return best


def _upper_metal(placements: list, dys: dict[int, int], n: int) -> db.Region:
    """Metal<n> of every placed cell in block coordinates."""
    out = db.Region()
    for k, (p, dx, _, _) in enumerate(placements):
        li = p.canvas.layout.find_layer(*layer_map()[f"Metal{n}.drawing"])
        if li is not None:
            out += db.Region(p.canvas.cell.begin_shapes_rec(li)).moved(dx, dys[k])
    return out.merged()


def _upper_metal_keep(placements: list, dys: dict[int, int]) -> list[db.Box]:
    """Boxes (block coordinates) holding Metal4/Metal5/TopMetal1 in any placed cell (cmim),
    ``UPPER_KEEP_NM`` larger: vertical joins keep out of them."""
    out = []
    for k, (p, dx, _, _) in enumerate(placements):
        for lname in (f"Metal{TRACK_LAYER}", f"Metal{VERTICAL_LAYER}", "TopMetal1"):
            li = p.canvas.layout.find_layer(*layer_map()[f"{lname}.drawing"])
            if li is None:
                continue
            for sh in _rec_shapes(p.canvas, li):
                out.append(sh.moved(dx, dys[k]).enlarged(UPPER_KEEP_NM, UPPER_KEEP_NM))
    return out


def _rec_shapes(cv: Canvas, li: int) -> list[db.Box]:
    """Boxes of all shapes on layer ``li`` in a canvas' cell tree (cell coordinates)."""
    it = cv.cell.begin_shapes_rec(li)
    out = []
    while not it.at_end():
        out.append(it.shape().bbox().transformed(it.trans()))
        it.next()
    return out


def _plan_links(bands: list[_Band]) -> list[tuple[str, list[int]]]:
    """Vertical joins [(net, band indices)]: each local (column) band of a net to its shelf's
    band; then all shelf bands of the net in one (a net in one column only: one join for all)."""
    where: dict[str, set[int]] = {}
    for bi, band in enumerate(bands):
        for e in band.esc:
            where.setdefault(e[0], set()).add(bi)
    shelf_band = {b.shelf: bi for bi, b in enumerate(bands) if b.level == 0}
    links = []
    for net in sorted(where):
        full = {b for b in where[net] if bands[b].level == 0}
        cols: dict[tuple, list[int]] = {}        # local bands per column (same shelf and x range)
        for b in sorted(where[net] - full):
            cols.setdefault((bands[b].shelf, bands[b].x0, bands[b].x1), []).append(b)
        for (shelf, _, _), bis in cols.items():
            base = shelf_band[shelf]
            full.add(base)
            if len(cols) == 1:                    # one column: the trunk joins there too
                links.append((net, sorted(full | set(bis))))
                full = set()
            else:
                links.append((net, [base] + bis))
        if len(full) > 1:
            links.append((net, sorted(full)))
    return links


def _vertical_x(net: str, bis: list[int], yr: tuple[int, int], width: int, bands: list[_Band],
                verticals: list, keep: list[db.Box], quiet: tuple = ()) -> int:
    """x of a Metal5 vertical joining bands ``bis`` (y range ``yr``): the free point nearest to the
    median of the net's own escapes. Free = >= one pitch from every escape and join pad in those
    bands (no pad notches on a track) and from every other vertical whose y range overlaps, and outside the cells' upper-metal keep-outs that
    overlap ``yr``. The tracks are extended to it (they may run over any cell)."""
    own = sorted(e[1] for b in bis for e in bands[b].esc if e[0] == net)
    want = own[len(own) // 2] if own else width // 2
    blocked = [e[1] for b in bis for e in bands[b].esc] + \
        [x for b in bis for xs in bands[b].pads.values() for x in xs] + \
        [v[1] for v in verticals if v[3][0] <= yr[1] and yr[0] <= v[3][1]]
    # a quiet net's vertical and any other vertical keep two pitches (no neighbour one pitch away)
    far = [v[1] for v in verticals if v[3][0] <= yr[1] and yr[0] <= v[3][1] and (net in quiet or v[0] in quiet)]
    keep_x = [(k.left, k.right) for k in keep if k.bottom < yr[1] and yr[0] < k.top]
    lo, hi = 400, width - 400
    want = min(max(want - want % 10, lo), hi)
    for k in range(0, 2 * (hi - lo) // 10 + 2):
        x = want + (k + 1) // 2 * 10 * (1 if k % 2 else -1)
        if not lo <= x <= hi:
            continue
        if all(abs(x - b) >= PITCH for b in blocked) and all(abs(x - b) >= 2 * PITCH for b in far) \
                and not any(a <= x <= b for a, b in keep_x):
            return x
    raise ValueError(f"no free x for the vertical join of net {net}")


def _escapes(p: Placed, frame: tuple[int, int], used: list[int], esc: list[tuple], key: int,
             obstacles: db.Region, host_y: tuple[int, int]) -> None:
    """Pick an escape point per port of cell ``p`` placed at ``frame`` = (dx, dy over its host's
    frame); appends to ``used``/``esc`` (pin y in the cell's own frame). The escape's Metal3 line
    spans the host's y range ``host_y`` (host frame) clear of ``obstacles`` (host frame)."""
    dx, oy = frame
    cand = {port: [PinRef(q.net, q.layer, q.box.moved(dx, oy)) for q in p.canvas.pins if q.net == port]
            for port in p.ports()}
    # ports with the fewest escape choices (narrowest widest pin) pick first
    for port in sorted(p.ports(), key=lambda n: max((q.box.width() for q in cand[n]), default=0)):
        hit = _escape_point(cand[port], used, obstacles, host_y)
        if hit is None:
            raise ValueError(f"{p.inst}: no free escape point for port {port}")
        pin, ex, ey = hit
        used.append(ex)
        esc.append((p.net(port), ex, ey - oy, LAYER_INDEX[pin.layer], key, (host_y[0] - oy, host_y[1] - oy)))


def _escape_point(pins: list[PinRef], used_x: list[int], obstacles: db.Region,
                  y_range: tuple[int, int]) -> tuple[PinRef, int, int] | None:
    """A pin and an escape x on the 5 nm grid >= one pitch from all used escape x, whose Metal3
    line across ``y_range`` is clear of ``obstacles`` (:func:`_escape_free`); Metal2 pins first,
    then the lowest."""
    # Metal2 track pins first (a via on a Metal1 ring bar can land on a tie via of the cell)
    for pin in sorted(pins, key=lambda p: (p.layer != "Metal2", p.box.bottom, p.box.left)):
        if pin.layer not in LAYER_INDEX:
            continue
        b = pin.box
        xc = b.center().x - b.center().x % 5
        half = max(0, (b.width() - 290) // 2)
        y = b.center().y - b.center().y % 5
        for k in range(0, 2 * (half // PITCH) + 2):
            x = xc + (k + 1) // 2 * PITCH * (1 if k % 2 else -1)
            if abs(x - xc) > half:
                continue
            if all(abs(x - u) >= PITCH for u in used_x) and _escape_free(x, y, y_range, pin, obstacles):
                return pin, x, y
    return None


ESCAPE_CLEAR_NM = 145 + 210 - 1   # half a via landing pad (anywhere on the line: the track via) + Mn_b
ESCAPE_SHORT_NM = 700             # pin-to-track distance below which the escape is one pad-wide box
PAD_NM = 290                      # Metal3 via landing pad width


def _escape_free(x: int, y: int, y_range: tuple[int, int], pin: PinRef, obstacles: db.Region) -> bool:
    """True if a Metal3 line at ``x`` across ``y_range`` (with a via pad at the pin) meets no
    obstacle shape, except, for a Metal3 pin, the pin's own shape."""
    if obstacles.is_empty():
        return True
    c = ESCAPE_CLEAR_NM
    probe = db.Region(db.Box(x - c, y_range[0], x + c, y_range[1])) + db.Region(db.Box(x - c, y - c, x + c, y + c))
    hits = obstacles.interacting(probe)
    if pin.layer == "Metal3":
        hits -= hits.interacting(db.Region(db.Box(x - 1, y - 1, x + 1, y + 1)))
    return hits.is_empty()


def _metal3(cv: Canvas) -> db.Region:
    """Merged Metal3 of a canvas' cell tree (cell coordinates), cached on the canvas."""
    if getattr(cv, "_m3", None) is None:
        li = cv.layout.find_layer(*layer_map()["Metal3.drawing"])
        cv._m3 = db.Region() if li is None else db.Region(cv.cell.begin_shapes_rec(li)).merged()
    return cv._m3


def _drop_sub_labels(block: Canvas) -> None:
    """Remove the cells' metal pin texts (``<metal>.text``) so only block ports carry names;
    device recognition texts (TEXT.drawing, e.g. ptap1) stay."""
    for key, (lay, dt) in layer_map().items():
        if key.endswith(".text") and key.split(".")[0].startswith(("Metal", "TopMetal")):
            li = block.layout.find_layer(lay, dt)
            if li is not None:
                block.cell.shapes(li).clear()

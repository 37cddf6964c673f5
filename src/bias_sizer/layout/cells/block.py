"""(d) Block from netlist: read a SPICE/CDL subcircuit into device records, place generated cells
in rows and connect their ports by net name on Metal2 channels and Metal3 escapes/columns.

Flow (see tests/test_layout_block.py)::

    devs = read_devices(spice_text, "bias_top")            # flat device list, SI values
    cells = [Placed("pair", *mos_row(spec_a)), ...]        # any generator: (canvas, cdl text)
    cv, cdl = compose_block("ota", [[cells...], [cells...]], ports=[...])

Routing model (all cells keep their own guard ring):

* rows are stacked bottom-up; below each row is a channel with one horizontal Metal2 track per
  net that has a pin in that row;
* each cell port is reached at one of its candidate pins (``Canvas.pins``, the lowest first) by
  a via stack up to Metal3 and a Metal3 *escape* running straight down out of the cell to its
  track; escapes of one row keep >= one Metal3 pitch apart (other candidate points are tried);
* a net with tracks in several channels is joined by a Metal3 column left of the block.

Cells must leave Metal3 free below their pins (true for mos_row, res_array, npn_array whose
Metal3 columns end at the channel tracks the escapes start from). cmim pins are on Metal5 /
TopMetal1: place capacitors above the block and connect them with Via3/Via4 stacks (not done).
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


def compose_block(name: str, rows: list[list[Placed]], ports: list[str],
                  overlays: list[Placed] = ()) -> tuple[Canvas, str]:
    """Place cells in rows (row 0 at the bottom), route every cell port to its block net,
    label ``ports``; returns (flat canvas, CDL text of the flat block).

    ``overlays`` (e.g. MIM capacitors, Metal3 pads and up) are drawn over their ``host`` cell of a
    row; their ports escape first, straight down across the host (which must leave Metal3 free
    there), and the host's escapes keep one pitch away from them."""
    block = Canvas(name)
    block.offsets = {}          # cell instance -> (dx, dy) of its copy (dbu)
    block.tracks = {}           # net -> [(y, x0, x1)] of its Metal2 channel tracks (dbu)
    w2, w3 = metal_spec(2).width_nm, metal_spec(3).width_nm
    y = 0
    channels: list[dict] = []    # per row: {net: track y}, escapes [(net, x, y_pin, pin layer)]
    escapes: list[list[tuple]] = []
    for row in rows:
        row_nets = []
        for p in row + [o for o in overlays if o.host in {q.inst for q in row}]:
            for port in p.ports():
                if p.net(port) not in row_nets:
                    row_nets.append(p.net(port))
        chan_y0 = y + PITCH
        tracks = {net: chan_y0 + k * PITCH for k, net in enumerate(row_nets)}
        row_bottom = chan_y0 + len(row_nets) * PITCH + 2 * PITCH
        x, used, esc = 0, [], []
        for p in row:
            bb = p.canvas.cell.bbox()
            dx, dy = x - bb.left, row_bottom - bb.bottom
            dx -= dx % 10
            dy -= dy % 10
            mine = [o for o in overlays if o.host == p.inst]
            for o in mine + [p]:
                if o is p:
                    odx, ody = dx, dy
                else:
                    ob = o.canvas.cell.bbox()
                    odx, ody = dx + bb.left + o.rel[0] - ob.left, dy + bb.bottom + o.rel[1] - ob.bottom
                    odx, ody = odx - odx % 10, ody - ody % 10
                _copy_into(block, o, odx, ody)
                block.offsets[o.inst] = (odx, ody)
                _escapes(o, odx, ody, used, esc)
            x = dx + bb.right + ROW_GAP_NM
        channels.append(tracks)
        escapes.append(esc)
        y = max(row_bottom + p.canvas.cell.bbox().height() for p in row)
    block.cell.flatten(True)
    _drop_sub_labels(block)
    # escapes and channel tracks
    spans: dict[tuple[int, str], list[int]] = {}
    for r, esc in enumerate(escapes):
        for net, ex, ey, lay in esc:
            yt = channels[r][net]
            if lay < 3:
                block.via(ex, ey, lay, 3, stretch="y")
            block.box("Metal3", db.Box(ex - w3 // 2, yt, ex + w3 // 2, ey))
            block.via(ex, yt, 2, 3)
            spans.setdefault((r, net), []).append(ex)
    multi = sorted({n for (_, n) in spans if sum(k[1] == n for k in spans) > 1})
    x_left = block.cell.bbox().left - 2 * PITCH
    col_x = {net: x_left - k * PITCH for k, net in enumerate(multi)}
    for (r, net), xs in spans.items():
        yt = channels[r][net]
        lo, hi = min(xs), max(xs)
        if net in col_x:
            lo = col_x[net]
            block.via(lo, yt, 2, 3)
        lo, hi = (lo - 145, hi + 145) if hi - lo >= 430 else (lo - 360, hi + 360)   # Mn_d min area
        block.box("Metal2", db.Box(lo, yt - w2 // 2, hi, yt + w2 // 2))
        block.tracks.setdefault(net, []).append((yt, lo, hi))
    for net, xc in col_x.items():
        ys = [channels[r][n] for (r, n) in spans if n == net]
        block.box("Metal3", db.Box(xc - w3 // 2, min(ys), xc + w3 // 2, max(ys)))
    for net in ports:
        r = next(r for (r, n) in spans if n == net)
        xs, yt = spans[(r, net)], channels[r][net]
        block.label(net, "Metal2", db.Box(xs[0] - 145, yt - w2 // 2, xs[0] + 145, yt + w2 // 2))
    lines = [ln for row in rows for p in row for ln in flat_cdl(p)] + [ln for o in overlays for ln in flat_cdl(o)]
    return block, cdlmod.subckt(name, ports, lines)


def _escapes(p: Placed, dx: int, dy: int, used: list[int], esc: list[tuple]) -> None:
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
        esc.append((p.net(port), ex, ey, LAYER_INDEX[pin.layer]))


def _drop_sub_labels(block: Canvas) -> None:
    """Remove the cells' metal pin texts (``<metal>.text``) so only block ports carry names;
    device recognition texts (TEXT.drawing, e.g. ptap1) stay."""
    for key, (lay, dt) in layer_map().items():
        if key.endswith(".text") and key.split(".")[0].startswith(("Metal", "TopMetal")):
            li = block.layout.find_layer(lay, dt)
            if li is not None:
                block.cell.shapes(li).clear()

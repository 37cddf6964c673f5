"""Drawing canvas shared by the generators: PCell placement through laygo2, via stacks,
laygo2 routing objects realised as klayout shapes, channel routing of nets, pin labels.

All coordinates are database units (1 nm).
"""
from __future__ import annotations

from dataclasses import dataclass, field

import klayout.db as db
import numpy as np
from laygo2.object.physical import Instance as L2Instance
from laygo2.object.physical import Rect as L2Rect

from ..tech.grids import get_tech, metal_spec, via_spec
from ..tech.kit_layers import layer
from ..tech.rules import rule_um
from ..tech.pcells import PinRect, device_pins, new_layout, pcell


@dataclass
class PinRef:
    """A device pin placed in the canvas: net name, layer and box (dbu)."""
    net: str
    layer: str
    box: db.Box


@dataclass
class Canvas:
    """A klayout top cell plus bookkeeping of placed devices and their pins."""
    name: str
    layout: db.Layout = field(default_factory=new_layout)
    pins: list[PinRef] = field(default_factory=list)
    devices: list[dict] = field(default_factory=list)

    def __post_init__(self):
        self.cell = self.layout.create_cell(self.name)
        self.tech = get_tech()

    # -- primitives -------------------------------------------------------------------
    def box(self, lname: str, box: db.Box, purpose: str = "drawing") -> None:
        self.cell.shapes(self.layout.layer(*layer(lname, purpose))).insert(box)

    def label(self, net: str, lname: str, box: db.Box) -> None:
        """Pin: text on ``<layer>.text`` plus the shape on ``<layer>.pin`` (kit LVS reads the text)."""
        self.cell.shapes(self.layout.layer(*layer(lname, "text"))).insert(db.Text(net, db.Trans(box.center())))
        self.box(lname, box, "pin")

    def place(self, kind: str, params: dict, x_nm: int, y_nm: int, nets: dict[str, str], tag: str) -> dict:
        """Place a kit PCell with its origin on placement-grid point (x, y); record device and pins.

        ``nets`` maps pin names of :func:`device_pins` (``SD0``, ``SD1``.. for MOS strips) to nets.
        """
        grid = self.tech.placement
        mn = grid.mn(np.array([x_nm, y_nm]))
        if mn is None or any(v is None for v in np.atleast_1d(mn)):
            raise ValueError(f"{tag}: ({x_nm}, {y_nm}) nm is off the {grid.name} grid")
        xy = grid[mn]  # laygo2 placement-grid -> physical (identity on the 5 nm grid)
        cell = pcell(self.layout, kind, params)
        trans = db.Trans(int(xy[0]), int(xy[1]))
        self.cell.insert(db.CellInstArray(cell.cell_index(), trans))
        pins = {}
        for pname, rects in device_pins(cell, kind).items():
            for i, rect in enumerate(rects):
                key = pname if len(rects) == 1 else f"{pname}{i}"
                pins[key] = rect.moved(trans)
        dev = {"kind": kind, "params": params, "tag": tag, "pins": pins, "bbox": cell.bbox().transformed(trans),
               "nets": nets}
        self.devices.append(dev)
        for pname, net in nets.items():
            if net is not None:
                self.pins.append(PinRef(net, pins[pname].layer, pins[pname].box))
        return dev

    def via(self, x: int, y: int, lower: int, upper: int, stretch: str = "x") -> None:
        """Via stack Metal<lower>..Metal<upper> centred on (x, y) with rule enclosures (end enclosure on x).

        Intermediate metals of a stack (only landing pads) are stretched along ``stretch`` ('x'/'y')
        to the metal's minimum area (M1_d 0.09 um2, Mn_d 0.144 um2)."""
        for k in range(lower, upper):
            v = via_spec(k)
            h = v.size_nm // 2
            self.box(v.name, db.Box(x - h, y - h, x + h, y + h))
            for mname, side, end in ((v.lower, v.enc_lower_nm, v.enc_lower_end_nm),
                                     (v.upper, v.enc_upper_nm, v.enc_upper_end_nm)):
                idx = int(mname[5:])
                mw = metal_spec(idx).width_nm
                half_x = h + end
                half_y = max(h + side, mw // 2, h + end)  # both axes get end enclosure: simple & legal
                if lower < idx < upper:   # landing pad only: meet min area (rounded up to 10 nm)
                    area_nm2 = round(rule_um("M1_d" if idx == 1 else "Mn_d") * 1e6)
                    other = 2 * (half_y if stretch == "x" else half_x)
                    need = -(-(-(-area_nm2 // other)) // 10) * 5   # half length, 5 nm grid, rounded up
                    if stretch == "x":
                        half_x = max(half_x, need)
                    else:
                        half_y = max(half_y, need)
                self.box(mname, db.Box(x - half_x, y - half_y, x + half_x, y + half_y))

    def realise(self, objs) -> None:
        """Draw laygo2 routing output: Rects (centre line + extensions) and via Instances."""
        for obj in objs if isinstance(objs, (list, tuple)) else [objs]:
            if isinstance(obj, L2Rect):
                (x0, y0), (x1, y1) = np.sort(obj.xy, axis=0)
                self.box(obj.layer[0], db.Box(int(x0 - obj.hextension), int(y0 - obj.vextension),
                                              int(x1 + obj.hextension), int(y1 + obj.vextension)))
            elif isinstance(obj, L2Instance):
                lower = int(obj.cellname.removeprefix("via"))
                self.via(int(obj.xy[0]), int(obj.xy[1]), lower, lower + 1)
            else:
                raise TypeError(f"cannot realise laygo2 object {obj!r}")

    def write(self, path) -> None:
        self.layout.write(str(path))


def snap(value: int, pitch: int) -> int:
    """Round to the nearest multiple of ``pitch`` (dbu)."""
    return int(round(value / pitch)) * pitch


def snap_up(value: int, pitch: int) -> int:
    return -(-value // pitch) * pitch


SHARE_GAP_NM = 500    # end-to-end space of two nets sharing a channel track (via pads + Mn_b, rounded up)


def share_tracks(spans: dict[str, tuple[int, int]], gap_nm: int = SHARE_GAP_NM) -> dict[str, int]:
    """Left-edge packing of channel tracks: net -> track index; nets whose x spans (dbu) stay
    ``gap_nm`` apart share a track (fewest tracks for interval spans)."""
    ends: list[int] = []
    out = {}
    for net in sorted(spans, key=lambda n: (spans[n][0], spans[n][1], n)):
        lo, hi = spans[net]
        t = next((k for k, e in enumerate(ends) if e + gap_nm <= lo), None)
        if t is None:
            t = len(ends)
            ends.append(0)
        ends[t] = hi
        out[net] = t
    return out


def route_channel(cv: Canvas, pins: list[PinRef], side: str, edge_y: int, grid_name: str = "route_m1m2",
                  first_track: int = 1, always: set | None = None,
                  spans: dict[str, tuple[int, int]] | None = None) -> dict[str, int]:
    """Connect pins of the same net with one horizontal track each in a channel above (side='top')
    or below (side='bottom') ``edge_y``.

    Metal1 pins get a Metal1 stub from the pin to the track, then a Via1 and the Metal2 track
    (laygo2 ``route`` on the m1m2 grid). Returns {net: track y (dbu)}. Pin x centres are snapped to
    the routing grid pitch; the stub jogs on Metal1 where the pin centre is off-grid.
    Nets in ``always`` get a track even with one pin (to be joined to another channel).
    ``spans``: net -> the x extent (dbu) its track will finally take (joins and stubs the caller
    adds included); given, nets whose extents do not overlap share a track (:func:`share_tracks`),
    else every net has a track of its own.
    """
    g = cv.tech.routing[grid_name]
    pitch = int(g.hgrid.range[1])
    nets = []
    for p in pins:
        if p.net not in nets and (sum(q.net == p.net for q in pins) > 1 or p.net in (always or ())):
            nets.append(p.net)
    sign = 1 if side == "top" else -1
    base = snap_up(edge_y, pitch) if side == "top" else -snap_up(-edge_y, pitch)
    tracks = {}
    m1w = metal_spec(1).width_nm
    if spans is not None:
        h = via_spec(1).size_nm // 2 + via_spec(1).enc_upper_end_nm
        own = {n: [p.box.center().x for p in pins if p.net == n] for n in nets}
        full = {n: (min(spans.get(n, (min(v), max(v)))[0], min(v)) - h, max(spans.get(n, (min(v), max(v)))[1], max(v)) + h)
                for n, v in own.items()}
        index = share_tracks(full)
    else:
        index = {n: k for k, n in enumerate(nets)}
    for net in nets:
        k = index[net]
        y = base + sign * (first_track + k) * pitch
        tracks[net] = y
        group = [p for p in pins if p.net == net]
        xs = []
        for p in group:
            x = p.box.center().x
            y_pin = p.box.top if side == "top" else p.box.bottom
            y_in = p.box.center().y
            lo, hi = sorted((y_in, y))
            cv.box("Metal1", db.Box(x - m1w // 2, lo, x + m1w // 2, hi))
            xs.append(x)
        xs = sorted(xs)
        on_grid = all(x % pitch == 0 for x in xs) and y % pitch == 0
        if on_grid and len(xs) > 1:
            # laygo2: Metal2 track with Via1 at both ends, plus Via1 at every inner pin crossing
            mn = [[xs[0] // pitch, y // pitch], [xs[-1] // pitch, y // pitch]]
            cv.realise(g.route(mn=mn, via_tag=[True, True]))
            for x in xs[1:-1]:
                cv.realise(g.via(mn=np.array([x // pitch, y // pitch])))
        else:  # off-grid pins (PCell geometry not on the routing pitch): klayout on the same tracks
            for x in xs:
                cv.via(x, y, 1, 2)
            if len(xs) > 1:   # track as tall as the via pads: no notches between close pads
                h = via_spec(1).size_nm // 2 + via_spec(1).enc_upper_end_nm
                cv.box("Metal2", db.Box(xs[0], y - h, xs[-1], y + h))
    return tracks


def tie_track(cv: Canvas, y: int, x_from: int, x_to: int) -> None:
    """Extend a Metal2 track at ``y`` from ``x_from`` to ``x_to`` and drop a Via1 onto Metal1 there
    (used to tie a channel track to a tap ring bar)."""
    w = metal_spec(2).width_nm
    lo, hi = sorted((x_from, x_to))
    cv.box("Metal2", db.Box(lo, y - w // 2, hi, y + w // 2))
    cv.via(x_to, y, 1, 2)

"""Layout faults: small scripted edits applied to a COPY of a generated GDS.

Entries of ``faults/faults.yaml`` with ``target: layout`` carry ``edit: {<op>: {kwargs}}``; ops
(coordinates in um, layers by kit name such as ``Metal2``, ``Via2``, ``Activ``):

* ``delete_shapes: {layer, box_um: [x0, y0, x1, y1]}``    delete the layer's shapes touching a box
* ``move_shapes: {layer, box_um, dx_um, dy_um}``           move the layer's shapes inside a box
* ``add_rect: {layer, box_um}``                            add a rectangle (e.g. a short)
* ``open_net: {net, layer}``                               delete the vias on the net's tracks (default:
  the vias the escapes land with, Via3 on Metal4 tracks): every cell of the net is cut off its track
* ``short_nets: {a, b}``                                   bar on the metal above the tracks + vias
  between the two nets' tracks where both run side by side
* ``delete_logic_ring: {}``                                delete the logic-side substrate ring
* ``move_device: {device, index: 0, dx_um}``               move every shape inside a device outline
  (``device`` = design name such as ``XR4`` or ``XP2``; ``index`` = which unit/segment)
* ``shrink_device: {device, index: 0, frac, layer: Activ}`` cut the bottom ``frac`` of a device's
  Activ (W of a MOS drawn smaller: a mis-sized device for LVS)
* ``open_gate: {device, index: 0}``                    delete the contacts of the device's gate poly
  outside its Activ (the GatPoly bar's Cont): the gate is left floating (an open gate net for LVS)
* ``short_device: {segment}``                           a Metal1 strap along a resistor segment's centre
  line from its bottom head to its top head (``segment`` = netlist name such as ``XR4_14``, the
  ``segment`` key of a resistor array's device in the layout info): the segment shorted for LVS
* ``replace_pcell: {...}`` is not available: the block is flat, so PCell parameters cannot be edited
  in place; ``shrink_device`` is the geometric equivalent.

Ops that name nets or devices read ``<gds>.layout.json`` (written by :func:`layout_bias_top`)
to find positions; the checks never read that file.
"""
from __future__ import annotations

import json
import shutil
from pathlib import Path

import klayout.db as db

from ..kit.binding import ToolError
from .tech.grids import metal_spec
from .tech.kit_layers import layer

FAULT_LAYERS = ("Activ", "GatPoly", "Cont", "Metal1", "Via1", "Metal2", "Via2", "Metal3", "pSD", "nSD",
                "NWell", "SalBlock", "EXTBlock", "PolyRes", "RES", "TEXT", "Substrate")


class Edit:
    """An open copy of a layout (flat top cell) plus its position info."""

    def __init__(self, gds: Path, top: str):
        self.layout = db.Layout()
        self.layout.read(str(gds))
        self.top = self.layout.cell(top)
        info = Path(gds).with_suffix(".layout.json")
        self.info = json.loads(info.read_text()) if info.is_file() else {}

    def li(self, name: str) -> int:
        return self.layout.layer(*layer(name))

    def shapes(self, name: str):
        return self.top.shapes(self.li(name))


def _box(box_um) -> db.Box:
    x0, y0, x1, y1 = (round(v * 1000) for v in box_um)
    return db.Box(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))


def _select(ed: Edit, lname: str, box: db.Box, inside: bool) -> list:
    out = []
    for s in ed.shapes(lname).each():
        b = s.bbox()
        if (box.contains(b.p1) and box.contains(b.p2)) if inside else b.touches(box):
            out.append(s)
    return out


def delete_shapes(ed: Edit, layer: str, box_um) -> int:
    hits = _select(ed, layer, _box(box_um), inside=False)
    for s in hits:
        ed.shapes(layer).erase(s)
    return len(hits)


def move_shapes(ed: Edit, layer: str, box_um, dx_um: float = 0.0, dy_um: float = 0.0) -> int:
    hits = _select(ed, layer, _box(box_um), inside=True)
    t = db.Trans(round(dx_um * 1000), round(dy_um * 1000))
    for s in hits:
        s.transform(t)
    return len(hits)


def add_rect(ed: Edit, layer: str, box_um) -> int:
    ed.shapes(layer).insert(_box(box_um))
    return 1


def _tracks(ed: Edit, net: str) -> list:
    tracks = ed.info.get("tracks", {}).get(net)
    if not tracks:
        raise ToolError(f"layout fault: net {net} has no channel track in the layout info")
    return tracks


def _track_metal(ed: Edit) -> int:
    """Metal index of the block's net tracks (``track_layer`` in the layout info; Metal2 before)."""
    return int(ed.info.get("track_layer", "Metal2").removeprefix("Metal"))


def open_net(ed: Edit, net: str, layer: str | None = None) -> int:
    """Delete every via of ``layer`` sitting on the net's tracks (default: the via from the metal
    below onto the track layer, which every escape lands with)."""
    layer = layer or f"Via{_track_metal(ed) - 1}"
    n = 0
    for y, x0, x1 in _tracks(ed, net):
        n += delete_shapes(ed, layer, [(x0 - 300) / 1e3, (y - 50) / 1e3, (x1 + 300) / 1e3, (y + 50) / 1e3])
    if not n:
        raise ToolError(f"layout fault open_net: no {layer} on the tracks of {net}")
    return n


def short_nets(ed: Edit, a: str, b: str) -> int:
    """A bar on the metal above the tracks, with vias at both ends, between tracks of ``a`` and
    ``b`` whose x ranges overlap."""
    k = _track_metal(ed)
    for ya, a0, a1 in _tracks(ed, a):
        for yb, b0, b1 in _tracks(ed, b):
            lo, hi = max(a0, b0) + 400, min(a1, b1) - 400
            if hi > lo and abs(ya - yb) < 20000:
                x = (lo + hi) // 2
                x -= x % 10
                w = metal_spec(k + 1).width_nm // 2
                ed.shapes(f"Metal{k + 1}").insert(db.Box(x - w, min(ya, yb) - 150, x + w, max(ya, yb) + 150))
                for y in (ya, yb):
                    ed.shapes(f"Via{k}").insert(db.Box(x - 95, y - 95, x + 95, y + 95))
                return 1
    raise ToolError(f"layout fault short_nets: no channel where {a} and {b} run side by side")


def delete_logic_ring(ed: Edit) -> int:
    ring = ed.info.get("logic_ring")
    if not ring:
        raise ToolError("layout fault delete_logic_ring: no logic ring in the layout info")
    box = [v / 1e3 for v in ring]
    n = 0
    for lname in ("Activ", "pSD", "Cont", "Metal1", "Substrate", "TEXT"):
        n += delete_shapes(ed, lname, box)
    return n


def _device(ed: Edit, device: str, index: int = 0) -> db.Box:
    devs = [d for d in ed.info.get("devices", []) if d.get("design") == device]
    if len(devs) <= index:
        raise ToolError(f"layout fault: device {device} unit {index} not in the layout info ({len(devs)} found)")
    x0, y0, x1, y1 = devs[index]["bbox"]
    return db.Box(x0, y0, x1, y1)


def move_device(ed: Edit, device: str, dx_um: float, index: int = 0, dy_um: float = 0.0) -> int:
    """Move every shape lying inside the device outline (all layers) by (dx, dy)."""
    b = _device(ed, device, index)
    box_um = [b.left / 1e3, b.bottom / 1e3, b.right / 1e3, b.top / 1e3]
    return sum(move_shapes(ed, lname, box_um, dx_um, dy_um) for lname in FAULT_LAYERS)


def shrink_device(ed: Edit, device: str, frac: float, index: int = 0, layer: str = "Activ") -> int:
    """Remove the bottom ``frac`` of the device's ``layer`` (Activ: the MOS is drawn narrower)."""
    b = _device(ed, device, index)
    reg = db.Region(ed.shapes(layer)) & db.Region(b)
    if reg.is_empty():
        raise ToolError(f"layout fault shrink_device: {device} has no {layer}")
    rb = reg.bbox()
    cut = db.Box(rb.left - 10, rb.bottom - 10, rb.right + 10, rb.bottom + round(rb.height() * frac))
    keep = db.Region(ed.shapes(layer)) - db.Region(cut)
    ed.shapes(layer).clear()
    ed.shapes(layer).insert(keep)
    return 1


def gate_contacts(ed: Edit, device: str, index: int = 0) -> list:
    """The Cont shapes on the device's gate poly outside its Activ: the contacts of the poly
    connected to the device's channel (GatPoly over Activ wholly inside its outline)."""
    b = _device(ed, device, index)
    act = db.Region(ed.shapes("Activ"))
    poly = db.Region(ed.shapes("GatPoly")).merged()
    channel = (poly & act).inside(db.Region(b))
    if channel.is_empty():
        raise ToolError(f"layout fault open_gate: {device} has no gate channel (GatPoly over Activ) in its outline")
    gate = poly.interacting(channel)
    out = []
    for s in ed.shapes("Cont").each_overlapping(gate.bbox()):
        cut = db.Region(s.bbox())
        if not cut.inside(gate).is_empty() and cut.interacting(act).is_empty():
            out.append(s)
    return out


def open_gate(ed: Edit, device: str, index: int = 0) -> int:
    """Delete the contacts of the device's gate poly (the GatPoly bar outside its Activ): the poly
    keeps no link to the Metal1 gate stub, so the gate floats (every device sharing that poly
    too: one device for the switch rows)."""
    hits = gate_contacts(ed, device, index)
    if not hits:
        raise ToolError(f"layout fault open_gate: {device} has no contact on its gate poly")
    for s in hits:
        ed.shapes("Cont").erase(s)
    return len(hits)


def _segment(ed: Edit, segment: str) -> db.Box:
    """Outline (dbu) of the resistor segment whose netlist name is ``segment``."""
    hits = [d for d in ed.info.get("devices", []) if d.get("segment") == segment]
    if len(hits) != 1:
        raise ToolError(f"layout fault: resistor segment {segment} not in the layout info ({len(hits)} found)")
    return db.Box(*hits[0]["bbox"])


def segment_heads(ed: Edit, segment: str) -> tuple[db.Box, db.Box]:
    """(bottom, top) Metal1 head of a resistor segment: the lowest and the highest Metal1 shape
    wholly inside its outline (the PCell's two terminal pins)."""
    b = _segment(ed, segment)
    m1 = [s.bbox() for s in _select(ed, "Metal1", b, inside=True)]
    if len(m1) < 2:
        raise ToolError(f"layout fault short_device: {segment} has {len(m1)} Metal1 head(s) in its outline, not 2")
    lo, hi = min(m1, key=lambda q: q.bottom), max(m1, key=lambda q: q.top)
    if lo.top >= hi.bottom:
        raise ToolError(f"layout fault short_device: the Metal1 heads of {segment} overlap in y")
    return lo, hi


def short_device(ed: Edit, segment: str, width_um: float | None = None) -> int:
    """A Metal1 strap (default width: the Metal1 minimum) along the segment's centre line from its
    bottom head to its top head. Raises ToolError if the strap would come within the Metal1
    spacing of any Metal1 other than the segment's own heads and what touches them (a second,
    unplanned short)."""
    lo, hi = segment_heads(ed, segment)
    m1 = metal_spec(1)
    w = round(width_um * 1000) if width_um else m1.width_nm
    xc = (lo.center().x + hi.center().x) // 2
    strap = db.Box(xc - w // 2, lo.bottom, xc - w // 2 + w, hi.top)
    heads = db.Region([lo, hi])
    near = db.Region([s.polygon for s in ed.shapes("Metal1").each_overlapping(strap.enlarged(m1.space_nm, m1.space_nm))
                      if s.polygon is not None])
    others = near.merged().not_interacting(heads) & db.Region(strap.enlarged(m1.space_nm - 1, m1.space_nm - 1))
    if not others.is_empty():
        raise ToolError(f"layout fault short_device: a strap over {segment} comes near other Metal1 at {others.bbox()}")
    ed.shapes("Metal1").insert(strap)
    return 1


LAYOUT_EDITS = {"delete_shapes": delete_shapes, "move_shapes": move_shapes, "add_rect": add_rect,
                "open_net": open_net, "short_nets": short_nets, "delete_logic_ring": delete_logic_ring,
                "move_device": move_device, "shrink_device": shrink_device, "open_gate": open_gate,
                "short_device": short_device}


def apply_layout_edit(gds: Path | str, out_gds: Path | str, edit: dict, top: str = "bias_top") -> Path:
    """Copy ``gds`` (and its .cdl / .layout.json) to ``out_gds`` with ``edit`` ({op: kwargs}) applied."""
    gds, out_gds = Path(gds), Path(out_gds)
    out_gds.parent.mkdir(parents=True, exist_ok=True)
    (op, kwargs), = edit.items()
    if op not in LAYOUT_EDITS:
        raise ToolError(f"unknown layout edit '{op}' (known: {', '.join(LAYOUT_EDITS)})")
    ed = Edit(gds, top)
    if LAYOUT_EDITS[op](ed, **(kwargs or {})) == 0:
        raise ToolError(f"layout edit {op} {kwargs}: changed nothing")
    ed.layout.write(str(out_gds))
    for suffix in (".cdl", ".layout.json"):
        src = gds.with_suffix(suffix)
        if src.is_file():
            shutil.copyfile(src, out_gds.with_suffix(suffix))
    return out_gds


def apply_layout_fault(gds: Path | str, out_gds: Path | str, fault) -> Path:
    """Apply a :class:`bias_sizer.verify.faults.Fault` with ``target: layout``."""
    if fault.target != "layout":
        raise ToolError(f"fault {fault.id} is not a layout fault")
    return apply_layout_edit(gds, out_gds, fault.edit)

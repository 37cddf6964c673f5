"""(b) MOS current-mirror / differential-pair rows: separate sg13_lv_nmos / sg13_lv_pmos devices in
a pattern such as ``"DABBAD"``, drawn gate contacts, S/D/G routing, guard ring.

* Each letter is one device instance (``ng`` fingers, total width ``w_m``); ``D`` = dummy with
  gate, source, drain on ``dummy_net``. Device X's nets come from ``nets[X] = (d, g, s)``.
* S/D strips of the PCell alternate source/drain from the left (strip 0 = source).
* Gate contact (the PCell has none): a GatPoly bar above the Activ joining all fingers of one
  device, one row of contacts, Metal1 over the bar (the gate pin).
* Routing: S/D pins -> Metal1 stubs -> Metal2 tracks in a channel below the row; gate bars ->
  Metal2 tracks in a channel above; a net with pins in both channels (diode-connected mirror) is
  joined by a Metal3 column left of the row (:func:`join_channels`).
* Guard ring: NMOS -> ptap1 ring tied to ``tap_net`` (substrate = ``sub!``); PMOS -> one NWell
  over the row and an ntap1 ring tied to ``tap_net`` (the well is the net ``<name>_nw`` in CDL).
"""
from __future__ import annotations

import math
from dataclasses import dataclass, field

import klayout.db as db

from ..tech.grids import contact_pitch_nm, metal_spec
from ..tech.pcells import si_to_param
from ..tech.rules import rule_um
from . import cdl
from .draw import Canvas, PinRef, route_channel, snap_up, tie_track
from .tap_ring import add_tap_ring

MODEL = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}


def nm(rule: str) -> int:
    """A rule value (um) in nm."""
    return round(rule_um(rule) * 1000)


@dataclass(frozen=True)
class MosRowSpec:
    """Row parameters (SI): device kind, per-instance total width, length, fingers, pattern, nets."""
    name: str = "mirror"
    kind: str = "nmos"
    w_m: float = 2e-6
    l_m: float = 1e-6
    ng: int = 1
    pattern: str = "DABBAD"
    nets: dict = field(default_factory=lambda: {"A": ("DA", "DA", "VSS"), "B": ("DB", "DA", "VSS")})
    dummy_net: str = "VSS"
    tap_net: str = "VSS"
    gap_nm: int = 400          # Activ-to-Activ space between instances (>= Act_b, via pads fit)

    @property
    def bulk(self) -> str:
        """Bulk net in the CDL: substrate for NMOS, the row's NWell net for PMOS."""
        return cdl.SUB if self.kind == "nmos" else f"{self.name}_nw"


def device_nets(spec: MosRowSpec) -> list[tuple[str, str, str, str]]:
    """(tag, d, g, s) per pattern letter, tags like ``A0``, ``B1``, ``D0``."""
    seen: dict[str, int] = {}
    out = []
    for ch in spec.pattern:
        k = seen.get(ch, 0)
        seen[ch] = k + 1
        d, g, s = (spec.dummy_net,) * 3 if ch == "D" else spec.nets[ch]
        out.append((f"{ch}{k}", d, g, s))
    return out


def ports(spec: MosRowSpec) -> list[str]:
    names: list[str] = []
    for _, d, g, s in device_nets(spec):
        for n in (d, g, s):
            if n not in names:
                names.append(n)
    for n in (spec.dummy_net, spec.tap_net):
        if n not in names:
            names.append(n)
    return names


def gate_contact(cv: Canvas, dev: dict) -> db.Box:
    """GatPoly bar over the finger tops + contacts + Metal1; returns the Metal1 gate pin box."""
    gates = [p.box for k, p in dev["pins"].items() if k.startswith("G")]
    act = dev["pins"]["ACT"].box
    cnt, enc = nm("Cnt_a"), nm("Cnt_d")               # contact size, GatPoly enclosure of contact
    h = cnt + 2 * enc                                   # bar height 300 nm
    y0 = max(g.top for g in gates)                      # finger ends (Activ top + Gat_c)
    y0 = max(y0, act.top + nm("M1_b"))                  # Metal1 bar clear of the S/D strips
    x0, x1 = min(g.left for g in gates), max(g.right for g in gates)
    if x1 - x0 < h:                                     # short single finger: widen the bar
        xc = (x0 + x1) // 2
        x0, x1 = xc - h // 2, xc + h // 2
    bar = db.Box(x0, y0 - 0, x1, y0 + h)
    cv.box("GatPoly", db.Box(x0, min(g.top for g in gates) - 10, x1, y0 + h))
    pitch = contact_pitch_nm()
    n = max(1, (x1 - x0 - 2 * enc + nm("Cnt_b")) // pitch)
    start = (x0 + x1) // 2 - (n * pitch - nm("Cnt_b")) // 2
    start -= start % 5
    for i in range(n):
        xa = start + i * pitch
        cv.box("Cont", db.Box(xa, y0 + enc, xa + cnt, y0 + enc + cnt))
    cv.box("Metal1", bar)
    return bar


def join_channels(cv: Canvas, tracks_lo: dict, tracks_hi: dict, x_left: int, pins_lo: list[PinRef],
                  pins_hi: list[PinRef]) -> int:
    """Metal3 columns left of ``x_left`` joining a net's Metal2 track in the lower channel to its
    track in the upper channel (each track extended from the net's leftmost pin in that channel).
    Returns the leftmost x used."""
    pitch = metal_spec(3).pitch_nm
    w2, w3 = metal_spec(2).width_nm, metal_spec(3).width_nm
    x = x_left
    for k, net in enumerate(n for n in tracks_lo if n in tracks_hi):
        x = x_left - (k + 1) * pitch
        ylo, yhi = tracks_lo[net], tracks_hi[net]
        for y, pins in ((ylo, pins_lo), (yhi, pins_hi)):
            x_pin = min(p.box.center().x for p in pins if p.net == net)   # track starts there
            cv.box("Metal2", db.Box(x, y - w2 // 2, x_pin, y + w2 // 2))
            cv.via(x, y, 2, 3)
        cv.box("Metal3", db.Box(x - w3 // 2, ylo, x + w3 // 2, yhi))
    return x


def track_pins(cv: Canvas, tracks: dict, pins: list[PinRef], min_len_nm: int = 2000) -> None:
    """Offer every S/D channel track as a Metal2 candidate pin for a block router (a net with one
    S/D strip gets a Metal2 stub of ``min_len_nm`` on its own track, so closely spaced strips of
    short devices still get escape points one Metal3 pitch apart)."""
    w2 = metal_spec(2).width_nm
    for net, y in tracks.items():
        xs = sorted(p.box.center().x for p in pins if p.net == net)
        lo, hi = xs[0], max(xs[-1], xs[0] + min_len_nm)
        lo, hi = lo - lo % 5, hi - hi % 5
        box = db.Box(lo - 145, y - w2 // 2, hi + 145, y + w2 // 2)
        cv.box("Metal2", box)
        cv.pins.append(PinRef(net, "Metal2", box))


def mos_row(spec: MosRowSpec) -> tuple[Canvas, str]:
    """Draw the row; returns (canvas, CDL text)."""
    cv = Canvas(spec.name)
    params = {"w": si_to_param(spec.w_m), "l": si_to_param(spec.l_m), "ng": str(spec.ng)}
    x = 0
    sd_pins, g_pins = [], []
    for tag, d, g, s in device_nets(spec):
        dev = cv.place(spec.kind, params, x, 0, {}, tag)
        act = dev["pins"]["ACT"].box
        strips = sorted((p for k, p in dev["pins"].items() if k.startswith("SD")), key=lambda p: p.box.left)
        for i, p in enumerate(strips):
            sd_pins.append(PinRef(s if i % 2 == 0 else d, "Metal1", p.box))
        g_pins.append(PinRef(g, "Metal1", gate_contact(cv, dev)))
        x = snap_up(act.right + spec.gap_nm, 10)
    if spec.kind == "pmos":   # one pSD over the row (separate PCell pSD boxes would violate pSD.b)
        cv.box("pSD", db.Box(min(d["bbox"].left for d in cv.devices), min(d["bbox"].bottom for d in cv.devices),
                             max(d["bbox"].right for d in cv.devices), max(d["bbox"].top for d in cv.devices)))
    cv.pins.extend(sd_pins + g_pins)      # candidate connection points for a block router
    both = {p.net for p in sd_pins} & {p.net for p in g_pins}
    lo = route_channel(cv, sd_pins, "bottom", min(p.box.bottom for p in sd_pins),
                       always={p.net for p in sd_pins})
    hi = route_channel(cv, g_pins, "top", max(p.box.top for p in g_pins), always=both)
    x_left = cv.cell.bbox().left
    join_channels(cv, lo, hi, x_left, sd_pins, g_pins)
    track_pins(cv, lo, sd_pins)
    for net in ports(spec):
        pins = [p for p in sd_pins + g_pins if p.net == net]
        if pins and net != spec.tap_net:
            cv.label(net, "Metal1", pins[0].box)
    bbox = cv.cell.bbox()
    gap = 700 if spec.kind == "nmos" else nm("NW_c") + 700   # ring clear of the PMOS PCells' NWell
    lines = add_tap_ring(cv, bbox, spec.tap_net, gap_nm=gap, kind="ptap1" if spec.kind == "nmos" else "ntap1",
                         well=spec.bulk)
    ring = bbox.enlarged(gap + 600, gap + 600)
    if spec.kind == "pmos":   # one NWell over row and ring (NW_c: NWell enclosure of the p+ Activ)
        cv.box("NWell", ring.enlarged(nm("NW_e"), nm("NW_e")))
    for chan in (lo, hi):      # dummy / tap net tracks tied to both ring bars
        for net, y in chan.items():
            if net in (spec.tap_net, spec.dummy_net):
                tie_track(cv, y, bbox.center().x, bbox.left - gap - 300)
                tie_track(cv, y, bbox.center().x, bbox.right + gap + 300)
    body = [cdl.mos(tag, d, g, s, spec.bulk, spec.w_m, spec.l_m, MODEL[spec.kind], ng=spec.ng)
            for tag, d, g, s in device_nets(spec)]
    return cv, cdl.subckt(spec.name, ports(spec), body + lines)


def symmetric_pattern(counts: dict[str, int], dummies: int = 1) -> str:
    """Interdigitated, mirror-symmetric row pattern, e.g. ``{'A': 2, 'B': 2}`` -> ``'DABBAD'``.

    Half of each letter's units go round-robin into the left half, which is mirrored to the right;
    odd remainders sit in the middle (so each letter's centroid is the row centre when at most one
    count is odd)."""
    left = {k: v // 2 for k, v in counts.items()}
    half = []
    while any(left.values()):
        for k in sorted(left):
            if left[k]:
                half.append(k)
                left[k] -= 1
    centre = [k for k in sorted(counts) if counts[k] % 2]
    return "D" * dummies + "".join(half) + "".join(centre) + "".join(reversed(half)) + "D" * dummies


def fold_fingers(w_m: float, ng_min: int, grid_nm: int = 5, ng_max: int = 64) -> int:
    """Smallest finger count >= ``ng_min`` whose finger width w/ng lies on the PCell's 5 nm grid
    (the PCell snaps the finger width, so a total W of e.g. 36.26 um in 8 fingers would be drawn
    as 36.24 um and fail LVS). Falls back to ``ng_min`` if no count up to ``ng_max`` divides."""
    w_nm = round(w_m * 1e9)
    for ng in range(ng_min, ng_max + 1):
        if w_nm % (ng * grid_nm) == 0:
            return ng
    return ng_min


def row_spec_from_devices(name: str, devices: list, letters: dict[str, str], max_finger_w_m: float = 5e-6,
                          dummies: int = 1, **kw) -> MosRowSpec:
    """A :class:`MosRowSpec` from netlist devices (``block.Device``: nets d g s b, params w l ng m)
    that share kind, w, l, ng; ``letters`` maps device name -> pattern letter. Each of a device's
    ``m`` units becomes a separate instance (the kit LVS adds parallel widths back up). Wide devices
    are folded into ``ng = ceil(w / max_finger_w_m)`` fingers: the kit LVS compares total W and L,
    not ng (checked: an ng=2 layout matches an ng=1 schematic line of the same W)."""
    kinds = {d.kind for d in devices}
    sizes = {(round(d.params["w"], 12), round(d.params["l"], 12), int(d.params.get("ng", 1))) for d in devices}
    if len(kinds) != 1 or len(sizes) != 1:
        raise ValueError(f"{name}: devices differ in kind/size {kinds} {sizes}; one row per size")
    (w, l_, ng), = sizes
    ng = fold_fingers(w, max(ng, math.ceil(w / max_finger_w_m - 1e-9)))
    counts = {letters[d.name]: int(d.params.get("m", 1)) for d in devices}
    nets = {letters[d.name]: tuple(d.nets[:3]) for d in devices}
    kind = kinds.pop()
    rail = "VSS" if kind == "nmos" else "VDD"
    kw.setdefault("dummy_net", rail)
    kw.setdefault("tap_net", rail)
    return MosRowSpec(name=name, kind=kind, w_m=w, l_m=l_, ng=ng, pattern=symmetric_pattern(counts, dummies),
                      nets=nets, **kw)


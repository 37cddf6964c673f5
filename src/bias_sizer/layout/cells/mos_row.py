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
ROW_SPACE_NM = 500         # space between one row's gate channel and the next row's S/D channel
RING_GAP_NM = 400          # cell contents (channels, join columns, PMOS pSD) -> tap ring Activ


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
    dummy_l_m: float = 0.0     # dummy length (one finger of the device's finger width); 0 = l_m

    @property
    def dummy_l(self) -> float:
        """Dummy gate length (m): the device's L unless ``dummy_l_m`` is set."""
        return self.dummy_l_m or self.l_m

    @property
    def bulk(self) -> str:
        """Bulk net in the CDL: substrate for NMOS, the row's NWell net for PMOS."""
        return cdl.SUB if self.kind == "nmos" else f"{self.name}_nw"


def device_nets(spec: MosRowSpec) -> list[tuple[str, str, str, str]]:
    """(tag, d, g, s) per pattern letter, tags like ``A0``, ``B1``, ``D0``."""
    seen: dict[str, int] = {}
    out = []
    for ch in spec.pattern.replace("/", ""):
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


def join_channels(cv: Canvas, channels: list[tuple[dict, list[PinRef]]], x_left: int) -> int:
    """Metal3 columns left of ``x_left`` joining the Metal2 tracks of a net that has a track in
    several channels (``channels`` = [(tracks {net: y}, pins)]); each track is extended from the
    net's leftmost pin in that channel to its column. Returns the leftmost x used."""
    pitch = metal_spec(3).pitch_nm
    w2, w3 = metal_spec(2).width_nm, metal_spec(3).width_nm
    nets = []
    for tracks, _ in channels:
        nets += [n for n in tracks if n not in nets and sum(n in t for t, _ in channels) > 1]
    x = x_left
    for k, net in enumerate(nets):
        x = x_left - (k + 1) * pitch
        ys = []
        for tracks, pins in channels:
            if net in tracks:
                y = tracks[net]
                x_pin = min(p.box.center().x for p in pins if p.net == net)   # track starts there
                cv.box("Metal2", db.Box(x, y - w2 // 2, x_pin, y + w2 // 2))
                cv.via(x, y, 2, 3)
                ys.append(y)
        cv.box("Metal3", db.Box(x - w3 // 2, min(ys), x + w3 // 2, max(ys)))
    return x


def track_pins(cv: Canvas, tracks: dict, pins: list[PinRef], min_len_nm: int = 2000) -> None:   # = STUB_NM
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


def _draw_row(spec: MosRowSpec, devs: list[tuple[str, str, str, str]], always_gate: set) -> tuple:
    """One row of devices (``devs`` = (tag, d, g, s) from :func:`device_nets`) drawn at y = 0 in a
    Canvas of its own, with its S/D channel below and its gate channel above; returns
    (canvas, S/D tracks {net: y}, gate tracks {net: y}, S/D pins, gate pins). Dummies are one
    finger of the device's finger width and length ``spec.dummy_l``."""
    cv = Canvas(spec.name)
    params = {"w": si_to_param(spec.w_m), "l": si_to_param(spec.l_m), "ng": str(spec.ng)}
    dummy = {"w": si_to_param(spec.w_m / spec.ng), "l": si_to_param(spec.dummy_l), "ng": "1"}
    x = 0
    sd_pins, g_pins = [], []
    for tag, d, g, s in devs:
        dev = cv.place(spec.kind, dummy if tag[0] == "D" else params, x, 0, {}, tag)
        act = dev["pins"]["ACT"].box
        strips = sorted((p for k, p in dev["pins"].items() if k.startswith("SD")), key=lambda p: p.box.left)
        for i, p in enumerate(strips):
            sd_pins.append(PinRef(s if i % 2 == 0 else d, "Metal1", p.box))
        g_pins.append(PinRef(g, "Metal1", gate_contact(cv, dev)))
        x = snap_up(act.right + spec.gap_nm, 10)
    both = ({p.net for p in sd_pins} & {p.net for p in g_pins}) | always_gate
    lo = route_channel(cv, sd_pins, "bottom", min(p.box.bottom for p in sd_pins),
                       always={p.net for p in sd_pins}, spans=_final_spans(spec, sd_pins, always_gate, STUB_NM))
    hi = route_channel(cv, g_pins, "top", max(p.box.top for p in g_pins), always=both,
                       spans=_final_spans(spec, g_pins, always_gate, 0))
    return cv, lo, hi, sd_pins, g_pins


STUB_NM = 2000             # S/D channel tracks are offered to the block router at least this long (track_pins)
FAR_NM = 10 ** 9


def _final_spans(spec: MosRowSpec, pins: list[PinRef], joined: set, stub_nm: int) -> dict[str, tuple[int, int]]:
    """The x extent (dbu) each channel track finally takes, for sharing tracks between nets: a net
    joined to another channel runs to the join columns west of the row, the tap and dummy nets are
    tied to both ring bars (the whole width), an S/D track is at least ``stub_nm`` long."""
    out = {}
    for net in {p.net for p in pins}:
        xs = [p.box.center().x for p in pins if p.net == net]
        lo, hi = min(xs), max(max(xs), min(xs) + stub_nm)
        if net in (spec.tap_net, spec.dummy_net):
            lo, hi = -FAR_NM, FAR_NM
        elif net in joined:
            lo = -FAR_NM
        out[net] = (lo, hi)
    return out


def _paste(dst: Canvas, src: Canvas, dy: int) -> None:
    """Copy ``src`` (cell tree, devices, pins) into ``dst`` moved up by ``dy`` (dbu)."""
    sub = dst.layout.create_cell(f"{src.name}_r{len(dst.devices)}")
    sub.copy_tree(src.cell)
    dst.cell.insert(db.CellInstArray(sub.cell_index(), db.Trans(0, dy)))
    t = db.Trans(0, dy)
    for d in src.devices:
        dst.devices.append({**d, "bbox": d["bbox"].transformed(t),
                            "pins": {k: p.moved(t) for k, p in d["pins"].items()}})
    dst.pins.extend(PinRef(p.net, p.layer, p.box.transformed(t)) for p in src.pins)


def row_patterns(spec: MosRowSpec) -> list[str]:
    """The rows of a pattern (rows separated by '/', row 0 at the bottom)."""
    return spec.pattern.split("/")


def mos_row(spec: MosRowSpec) -> tuple[Canvas, str]:
    """Draw the row(s) inside one guard ring; returns (canvas, CDL text).

    Rows of a multi-row pattern are stacked bottom-up, ``ROW_SPACE_NM`` between one row's gate
    channel and the next row's S/D channel (dy a multiple of the routing pitch); a net in several
    channels (diode connections, gates and dummy rails of all rows) is joined by Metal3 columns
    left of all rows."""
    cv = Canvas(spec.name)
    pitch = metal_spec(2).pitch_nm
    rows = row_patterns(spec)
    devs = device_nets(spec)
    row_devs, k = [], 0
    for pat in rows:
        row_devs.append(devs[k:k + len(pat)])
        k += len(pat)
    chan_nets = [c for row in row_devs for c in ({n for _, d, _, s in row for n in (d, s)}, {g for _, _, g, _ in row})]
    multi = {n for c in chan_nets for n in c if sum(n in o for o in chan_nets) > 1}   # nets in several channels
    channels = []                 # [(tracks {net: y}, pins)] of every channel, bottom-up
    sd_all, g_all = [], []
    y = 0
    for r, row in enumerate(row_devs):
        rcv, lo, hi, sd_pins, g_pins = _draw_row(spec, row, multi)
        dy = 0 if r == 0 else snap_up(y + ROW_SPACE_NM - rcv.cell.bbox().bottom, pitch)
        _paste(cv, rcv, dy)
        mv = lambda pins: [PinRef(p.net, p.layer, p.box.moved(0, dy)) for p in pins]   # noqa: E731
        sd_pins, g_pins = mv(sd_pins), mv(g_pins)
        channels += [({n: v + dy for n, v in lo.items()}, sd_pins), ({n: v + dy for n, v in hi.items()}, g_pins)]
        sd_all += sd_pins
        g_all += g_pins
        y = rcv.cell.bbox().top + dy
    cv.pins = sd_all + g_all      # candidate connection points for a block router
    if spec.kind == "pmos":   # one pSD over all rows (separate PCell pSD boxes would violate pSD.b)
        cv.box("pSD", db.Box(min(d["bbox"].left for d in cv.devices), min(d["bbox"].bottom for d in cv.devices),
                             max(d["bbox"].right for d in cv.devices), max(d["bbox"].top for d in cv.devices)))
    join_channels(cv, channels, cv.cell.bbox().left)
    for tracks, pins in channels[0::2]:
        track_pins(cv, tracks, pins)
    for net in ports(spec):
        pins = [p for p in sd_all + g_all if p.net == net]
        if pins and net != spec.tap_net:
            cv.label(net, "Metal1", pins[0].box)
    bbox = cv.cell.bbox()
    gap = RING_GAP_NM
    lines = add_tap_ring(cv, bbox, spec.tap_net, gap_nm=gap, kind="ptap1" if spec.kind == "nmos" else "ntap1",
                         well=spec.bulk)
    ring = bbox.enlarged(gap + 600, gap + 600)
    if spec.kind == "pmos":   # one NWell over row and ring (NW_c: NWell enclosure of the p+ Activ)
        cv.box("NWell", ring.enlarged(nm("NW_e"), nm("NW_e")))
        cv.well_net = spec.tap_net      # the well's tie (port): block.cell_gap spaces same-net wells closer
    for tracks, _ in channels:      # dummy / tap net tracks tied to both ring bars
        for net, ty in tracks.items():
            if net in (spec.tap_net, spec.dummy_net):
                tie_track(cv, ty, bbox.center().x, bbox.left - gap - 300)
                tie_track(cv, ty, bbox.center().x, bbox.right + gap + 300)
    body = [cdl.mos(tag, d, g, s, spec.bulk, spec.w_m / spec.ng, spec.dummy_l, MODEL[spec.kind])
            if tag[0] == "D" else cdl.mos(tag, d, g, s, spec.bulk, spec.w_m, spec.l_m, MODEL[spec.kind], ng=spec.ng)
            for tag, d, g, s in devs]
    return cv, cdl.subckt(spec.name, ports(spec), body + lines)


def symmetric_pattern(counts: dict[str, int], dummies: int = 1) -> str:
    """Interdigitated, mirror-symmetric row pattern, e.g. ``{'A': 2, 'B': 2}`` -> ``'DABBAD'``.

    Half of each letter's units go round-robin into the left half, which is mirrored to the right;
    odd remainders sit in the middle (so each letter's centroid is the row centre when at most one
    count is odd)."""
    half = _round_robin({k: v // 2 for k, v in counts.items()})
    centre = [k for k in sorted(counts) if counts[k] % 2]
    return "D" * dummies + "".join(half) + "".join(centre) + "".join(reversed(half)) + "D" * dummies


def cc_pattern(counts: dict[str, int], rows: int = 1, dummies: int = 1) -> str | None:
    """Interdigitated pattern of ``rows`` rows ('/'-separated, row 0 at the bottom) whose every
    letter has its centroid at the array centre, or None if ``counts`` cannot do that in ``rows``.

    One row: :func:`symmetric_pattern`. Several rows: half of each letter's units in round-robin
    order fill the lower rows; row ``R-1-k`` is row ``k`` reversed (point symmetry, common centroid
    in x and y); an odd row count has a mirror-symmetric middle row holding the rest and at most
    one letter's odd unit at its centre. Every row gets ``dummies`` dummies at both ends."""
    if rows == 1:
        return symmetric_pattern(counts, dummies)
    odd = [k for k in sorted(counts) if counts[k] % 2]
    if len(odd) > (rows % 2):
        return None
    half = _round_robin({k: v // 2 for k, v in counts.items()})
    n_row = -(-sum(counts.values()) // rows)
    lower = [half[k * n_row:(k + 1) * n_row] for k in range(rows // 2)]
    rest = half[(rows // 2) * n_row:]
    if rows % 2 == 0 and rest or any(not r for r in lower):
        return None
    middle = [rest + odd + rest[::-1]] if rows % 2 else []
    if middle and not middle[0]:
        return None
    grid = lower + middle + [r[::-1] for r in reversed(lower)]
    return "/".join("D" * dummies + "".join(r) + "D" * dummies for r in grid)


def folded_pattern(counts: dict[str, int], rows: int, dummies: int = 1) -> str | None:
    """:func:`symmetric_pattern` cut into ``rows`` near-equal rows (boustrophedon): for groups that
    have no common-centroid form in ``rows`` rows (e.g. two single devices: ``DAD/DBD``); each
    letter stays clustered about the array centre. None if a row would be empty."""
    seq = symmetric_pattern(counts, 0)
    if rows > len(seq):
        return None
    cuts = [round(k * len(seq) / rows) for k in range(rows + 1)]
    parts = [seq[cuts[r]:cuts[r + 1]] for r in range(rows)]
    return "/".join("D" * dummies + (p if r % 2 == 0 else p[::-1]) + "D" * dummies for r, p in enumerate(parts))


def _round_robin(counts: dict[str, int]) -> list[str]:
    """Letters in round-robin order (``{'A': 2, 'B': 1}`` -> A B A)."""
    left, out = dict(counts), []
    while any(left.values()):
        for k in sorted(left):
            if left[k]:
                out.append(k)
                left[k] -= 1
    return out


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
                          dummies: int = 1, units: int = 1, rows: int = 1, ng: int | None = None,
                          **kw) -> MosRowSpec:
    """A :class:`MosRowSpec` from netlist devices (``block.Device``: nets d g s b, params w l ng m)
    that share kind, w, l, ng; ``letters`` maps device name -> pattern letter. Each of a device's
    ``m`` units becomes ``units`` separate instances of width w / ``units`` (the kit LVS adds
    parallel widths back up), laid out in ``rows`` rows by :func:`cc_pattern`. Wide instances are
    folded into ``ng`` fingers (default ``ceil(w / units / max_finger_w_m)``, moved up to a count
    whose finger width is on the 5 nm grid): the kit LVS compares total W and L, not ng (checked: an
    ng=2 layout matches an ng=1 schematic line of the same W). Raises ValueError if the pattern
    cannot fill ``rows`` rows (:func:`folded_pattern` is used where no common centroid exists)."""
    kinds = {d.kind for d in devices}
    sizes = {(round(d.params["w"], 12), round(d.params["l"], 12), int(d.params.get("ng", 1))) for d in devices}
    if len(kinds) != 1 or len(sizes) != 1:
        raise ValueError(f"{name}: devices differ in kind/size {kinds} {sizes}; one row per size")
    (w, l_, ng0), = sizes
    w_unit = w / units
    if round(w_unit * 1e9) % 5:
        raise ValueError(f"{name}: w = {w * 1e6:g} um does not split into {units} units on the 5 nm grid")
    ng = fold_fingers(w_unit, ng or max(ng0, math.ceil(w_unit / max_finger_w_m - 1e-9)))
    counts = {letters[d.name]: int(d.params.get("m", 1)) * units for d in devices}
    pattern = cc_pattern(counts, rows, dummies) or folded_pattern(counts, rows, dummies)
    if pattern is None:
        raise ValueError(f"{name}: {counts} does not fill {rows} rows")
    nets = {letters[d.name]: tuple(d.nets[:3]) for d in devices}
    kind = kinds.pop()
    rail = "VSS" if kind == "nmos" else "VDD"
    kw.setdefault("dummy_net", rail)
    kw.setdefault("tap_net", rail)
    return MosRowSpec(name=name, kind=kind, w_m=w_unit, l_m=l_, ng=ng, pattern=pattern, nets=nets, **kw)


MIN_UNIT_W_M = 0.5e-6      # a device is split into parallel units only down to this width
MAX_UNITS = 4              # ... and into at most this many units per m
MAX_ROWS = 4               # rows of one folded MOS group
FINGER_W_M = (1e-6, 30e-6)  # finger widths the chooser considers (a narrower device keeps its w)
ASPECT_FREE = 2.5          # cells up to this aspect ratio are not penalised
ASPECT_WEIGHT = 0.25       # score = area * (1 + weight * (aspect - ASPECT_FREE)) above that
CENTROID_TOL_UM = 1.0     # variants this much worse in centroid error than the best are not used
CANDIDATES_DRAWN = 4       # best estimated variants drawn for real; the best drawn one wins


def estimate_um(spec: MosRowSpec) -> tuple[float, float]:
    """Rough (width, height) in um of :func:`mos_row`'s cell: PCell Activ = ng (L + 0.38) + 0.3 um
    per instance, one S/D and one gate track per net per row, ring and join columns."""
    l_, dl = spec.l_m * 1e6, spec.dummy_l * 1e6
    rows = row_patterns(spec)
    nets = {n for _, *ns in device_nets(spec) for n in ns}
    ring = 2 * (1.3 + (0.9 if spec.kind == "pmos" else 0))
    widths = [sum((dl + 0.68) if ch == "D" else spec.ng * (l_ + 0.38) + 0.3 for ch in r)
              + (len(r) - 1) * spec.gap_nm / 1e3 for r in rows]
    joins = len(nets) if len(rows) > 1 else 2
    row_h = spec.w_m / spec.ng * 1e6 + 1.2 + 0.5 * (len(nets) + 3)
    return max(widths) + 0.5 * joins + ring, len(rows) * row_h + (len(rows) - 1) * 0.5 + ring


def _instance_xy(spec: MosRowSpec) -> list[tuple[str, float, float]]:
    """(letter, x, y) centre of every instance in um, from the same rough geometry as
    :func:`estimate_um` (row pitch = estimated row height)."""
    l_, dl = spec.l_m * 1e6, spec.dummy_l * 1e6
    rows = row_patterns(spec)
    row_h = (estimate_um(spec)[1] - 2.6) / len(rows)
    out = []
    for r, pat in enumerate(rows):
        x = 0.0
        for ch in pat:
            w = (dl + 0.68) if ch == "D" else spec.ng * (l_ + 0.38) + 0.3
            out.append((ch, x + w / 2, r * row_h))
            x += w + spec.gap_nm / 1e3
    return out


def centroid_error_um(spec: MosRowSpec) -> float:
    """Largest distance between two letters' centroids (um, estimated geometry): 0 for a
    common-centroid pattern, about one device pitch for ``DABD``."""
    pos: dict[str, list] = {}
    for ch, x, y in _instance_xy(spec):
        if ch != "D":
            pos.setdefault(ch, []).append((x, y))
    cen = [(sum(p[0] for p in v) / len(v), sum(p[1] for p in v) / len(v)) for v in pos.values()]
    return max((math.dist(a, b) for a in cen for b in cen), default=0.0)


def shape_score(w: float, h: float) -> float:
    """Area with a penalty for long thin cells (they pack badly)."""
    aspect = max(w, h) / min(w, h)
    return w * h * (1 + ASPECT_WEIGHT * max(0.0, aspect - ASPECT_FREE))


def row_variants(name: str, devices: list, letters: dict[str, str], **kw) -> list[MosRowSpec]:
    """Every legal (units, ng, rows) variant of a MOS group (see :func:`row_spec_from_devices`)."""
    w = devices[0].params["w"]
    w_nm = round(w * 1e9)
    out = []
    for units in range(1, MAX_UNITS + 1):
        if units > 1 and (w / units < MIN_UNIT_W_M or (w_nm // units) % 5 or w_nm % units):
            continue
        w_unit = w / units
        ngs = {ng for ng in range(1, 17) if (w_nm // units) % (5 * ng) == 0
               and (FINGER_W_M[0] <= w_unit / ng <= FINGER_W_M[1] or ng == 1 and w_unit < FINGER_W_M[0])}
        for ng in sorted(ngs):
            for rows in range(1, MAX_ROWS + 1):
                try:
                    out.append(row_spec_from_devices(name, devices, letters, units=units, rows=rows, ng=ng, **kw))
                except ValueError:
                    pass
    return out


LU_MAX_UM = 20.0           # kit LU.a / LU.b: any P+ (N+) Activ within 20 um of its NWell (substrate) tie
LU_MARGIN_UM = 2.0         # ... less the ring's offset from the contents and the estimate's error


def latchup_ok(w_um: float, h_um: float) -> bool:
    """A cell whose only tie is its ring keeps every point within LU_MAX_UM of it when its shorter
    side is at most 2 * (LU_MAX_UM - LU_MARGIN_UM). (Seen: P2..P4 at L ~15 um as a 2 x 2 cell of
    58.7 x 50.8 um put the inner device corners 21-25 um from the ring: 4 LU.a errors.)"""
    return min(w_um, h_um) <= 2 * (LU_MAX_UM - LU_MARGIN_UM)


SHAPE_AREA_SLACK = 1.3     # shape alternatives may be this much larger (estimated) than the best
SHAPE_ASPECT_STEP = 1.4    # ... and differ from each other in aspect ratio by at least this factor


def row_spec_choices(name: str, devices: list, letters: dict[str, str], n: int = 1, **kw) -> list[MosRowSpec]:
    """Up to ``n`` variants of :func:`row_variants` for a packer to choose from, best first.

    Only variants whose :func:`centroid_error_um` is within ``CENTROID_TOL_UM`` of the best
    achievable are used (matching first), and of those only the ones that keep the latch-up rule
    (:func:`latchup_ok`, estimated and then drawn) where any does. The first is the best :func:`shape_score` of the
    ``CANDIDATES_DRAWN`` best by :func:`estimate_um`, drawn and measured; the others are the next
    best estimates within ``SHAPE_AREA_SLACK`` of its area whose aspect ratios differ by
    ``SHAPE_ASPECT_STEP`` from every variant taken."""
    specs = row_variants(name, devices, letters, **kw)
    best_err = min(centroid_error_um(s) for s in specs)
    specs = sorted((s for s in specs if centroid_error_um(s) <= best_err + CENTROID_TOL_UM),
                   key=lambda s: shape_score(*estimate_um(s)))
    specs = [s for s in specs if latchup_ok(*estimate_um(s))] or specs

    def drawn(spec):
        cv, _ = mos_row(spec)
        b = cv.cell.bbox()
        w, h = b.width() / 1e3, b.height() / 1e3
        return shape_score(w, h) * (1 if latchup_ok(w, h) else 1e3)

    def aspect(spec):
        w, h = estimate_um(spec)
        return w / h

    out = [min(specs[:CANDIDATES_DRAWN], key=drawn)]
    w0, h0 = estimate_um(out[0])
    for spec in specs:
        if len(out) >= n:
            break
        w, h = estimate_um(spec)
        if w * h <= SHAPE_AREA_SLACK * w0 * h0 and \
                all(abs(math.log(aspect(spec) / aspect(o))) >= math.log(SHAPE_ASPECT_STEP) for o in out):
            out.append(spec)
    return out


def best_row_spec(name: str, devices: list, letters: dict[str, str], **kw) -> MosRowSpec:
    """The best variant of :func:`row_spec_choices`."""
    return row_spec_choices(name, devices, letters, 1, **kw)[0]

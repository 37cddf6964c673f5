"""(a) Common-centroid npn13G2 array for a 1:n bandgap pair, with a ring of dummy devices.

Every unit is a separate ``npn13G2 Nx=1`` (kit mismatch only averages over instances).
Group A (``m`` units) and group B (``m*n`` units) are diode-connected: collector = base = the
group net (``a_net`` / ``b_net``), emitter to ``vss_net``; dummies have C = B = E = ``vss_net``.
All substrate terminals are the substrate (``sub!``), tied to ``vss_net`` by a ptap1 ring.

Routing (per unit, local coordinates of the PCell origin, which is the emitter centre):
Metal1 strap on the left joins the base bar (bottom) to the collector bar (top) = diode;
a Metal1 riser from the collector bar up to ``RISER_Y_NM`` then Via1+Via2 onto the Metal3
column track of the unit's net; the emitter's Metal2 plate gets a Via2 onto the ``vss_net``
column track. Column tracks (Metal3, vertical: a_net at -500 nm, vss at 0, b_net at +500 nm
from the column centre) run down to a Metal2 channel below the array with one horizontal
track per net; the ``vss_net`` track is tied to the ptap1 ring bars.
"""
from __future__ import annotations

import math
from dataclasses import dataclass

import klayout.db as db

from ..tech.grids import metal_spec
from . import cdl
from .draw import Canvas, PinRef, tie_track
from .tap_ring import add_tap_ring

RISER_Y_NM = 2000            # collector riser via height above the emitter centre (free area of the PCell)
MIN_TRACK_NM = 1000       # shortest channel track (Metal2 min area 0.144 um2 at 0.2 um width)
TRACK_DX_NM = {"A": -500, "V": 0, "B": 500}   # Metal3 column track offsets (pitch 500 = Mn routing pitch)
RING_GAP_NM = 400             # array (incl. its channel) -> ptap1 ring


@dataclass(frozen=True)
class NpnArraySpec:
    """Array parameters: ``m`` units in group A, ``m*n`` in group B, ``dummy_ring`` rows/cols of dummies."""
    name: str = "npn_cc"
    m: int = 2
    n: int = 8
    a_net: str = "QA"
    b_net: str = "QB"
    vss_net: str = "VSS"
    dummy_ring: int = 1
    gap_nm: int = 0            # extra space between PCell outlines (0 = abutted outlines)
    cols: int | None = None    # core columns (without the dummy ring); None = near-square


def _mirror(p, rows, cols):
    return (rows - 1 - p[0], cols - 1 - p[1])


def _pick_symmetric(cands, count, rows, cols, taken):
    """Pick ``count`` cells from ``cands`` (ordered) in point-symmetric pairs about the array centre."""
    out = []
    for p in cands:
        if len(out) >= count:
            break
        q = _mirror(p, rows, cols)
        if p in taken or q in taken:
            continue
        if p == q:                       # centre cell: a singleton, use only for an odd remainder
            if (count - len(out)) % 2 == 1:
                out.append(p)
                taken.add(p)
            continue
        if count - len(out) >= 2:
            out += [p, q]
            taken |= {p, q}
    for p in cands:                       # odd remainder and no centre cell: closest free cell
        if len(out) >= count:
            break
        if p not in taken:
            out.append(p)
            taken.add(p)
    return out


def cc_pattern(m: int, n: int, cols: int | None = None) -> list[str]:
    """Core pattern (no dummy ring) as rows of letters: ``A`` (m units), ``B`` (m*n units), ``D`` fill.

    Columns = ``cols`` (default ceil(sqrt(total))), rows = ceil(total / cols); A units are the cells nearest the centre and fill cells the
    farthest, both taken in point-symmetric pairs, so A and B share their centroid whenever the
    counts allow (see :func:`centroid_error`).
    """
    total = m * (n + 1)
    cols = cols or math.ceil(math.sqrt(total))
    rows = math.ceil(total / cols)
    cy, cx = (rows - 1) / 2, (cols - 1) / 2
    cells = [(r, c) for r in range(rows) for c in range(cols)]
    by_dist = sorted(cells, key=lambda p: ((p[0] - cy) ** 2 + (p[1] - cx) ** 2, p))
    taken: set = set()
    fill = _pick_symmetric(list(reversed(by_dist)), rows * cols - total, rows, cols, taken)
    a_cells = _pick_symmetric(by_dist, m, rows, cols, taken)
    grid = [["B"] * cols for _ in range(rows)]
    for r, c in fill:
        grid[r][c] = "D"
    for r, c in a_cells:
        grid[r][c] = "A"
    return ["".join(row) for row in grid]


def core_shapes(m: int, n: int, max_fill: float, max_aspect: float = 1.5) -> list[int]:
    """Core column counts whose rectangle holds the ``m*(n+1)`` units with at most ``max_fill`` of
    them as fill dummies and columns within ``max_aspect`` of the near-square count (which is
    always offered), near-square first."""
    total = m * (n + 1)
    square = math.ceil(math.sqrt(total))
    fits = [c for c in range(max(1, math.ceil(square / max_aspect)), math.floor(square * max_aspect) + 1)
            if c * math.ceil(total / c) - total <= max_fill * total]
    return sorted(set(fits) | {square}, key=lambda c: (abs(c - square), c))


def with_dummy_ring(core: list[str], ring: int) -> list[str]:
    """Surround a pattern with ``ring`` rows/columns of ``D``."""
    cols = len(core[0]) + 2 * ring
    pad = ["D" * cols] * ring
    return pad + ["D" * ring + row + "D" * ring for row in core] + pad


def centroid_error(pattern: list[str]) -> float:
    """Distance (in unit pitches) between the centroids of the A and B cells."""
    def cen(ch):
        pts = [(r, c) for r, row in enumerate(pattern) for c, x in enumerate(row) if x == ch]
        return (sum(p[0] for p in pts) / len(pts), sum(p[1] for p in pts) / len(pts))
    (ra, ca), (rb, cb) = cen("A"), cen("B")
    return math.hypot(ra - rb, ca - cb)


def unit_nets(spec: NpnArraySpec, ch: str) -> tuple[str, str]:
    """(collector/base net, emitter net) of a unit with pattern letter ``ch``."""
    net = {"A": spec.a_net, "B": spec.b_net}.get(ch, spec.vss_net)
    return net, spec.vss_net


def _unit_wiring(cv: Canvas, dev: dict, track: str, x0: int, y0: int) -> tuple[int, int]:
    """Diode strap, collector riser and vias of one unit placed at (x0, y0) (= emitter centre,
    on the 5 nm grid; the emitter pin box centre itself is 7.5 nm off); returns (track x, riser y)."""
    pins = dev["pins"]
    b, c, e = pins["B"].box, pins["C"].box, pins["E"].box
    m1w = metal_spec(1).width_nm
    # diode strap on Metal1, left of the emitter stack (emitter Metal1 is |x| <= 350 nm)
    cv.box("Metal1", db.Box(c.left, b.bottom, c.left + m1w, c.top))
    xt = x0 + TRACK_DX_NM[track]
    y_riser = y0 + RISER_Y_NM
    cv.box("Metal1", db.Box(xt - m1w // 2, c.bottom, xt + m1w // 2, y_riser))
    cv.via(xt, y_riser, 1, 3)
    cv.via(x0, y0, 2, 3)
    return xt, y_riser


def npn_array(spec: NpnArraySpec) -> tuple[Canvas, str, list[str]]:
    """Draw the array; returns (canvas, CDL text, pattern rows incl. dummies)."""
    pattern = with_dummy_ring(cc_pattern(spec.m, spec.n, spec.cols), spec.dummy_ring)
    cv = Canvas(spec.name)
    probe = cv.layout.create_cell("probe_tmp")
    from ..tech.pcells import pcell
    box = pcell(cv.layout, "npn13G2", {"Nx": 1}).bbox()
    probe.delete()
    px, py = box.width() + spec.gap_nm, box.height() + spec.gap_nm
    px, py = -(-px // 10) * 10, -(-py // 10) * 10
    rows = len(pattern)
    lines, columns = [], {}   # columns[(col, track)] -> (x, [y of vias])
    count = {"A": 0, "B": 0, "D": 0}
    for r, row in enumerate(pattern):
        for c, ch in enumerate(row):
            cb, e = unit_nets(spec, ch)
            tag = f"{ch}{count[ch]}"
            count[ch] += 1
            x, y = c * px, (rows - 1 - r) * py
            dev = cv.place("npn13G2", {"Nx": 1}, x, y, {}, tag)
            track = ch if ch in "AB" else "V"
            xt, yr = _unit_wiring(cv, dev, track, x, y)
            columns.setdefault((c, track), [xt, []])[1].append(yr)
            columns.setdefault((c, "V"), [x, []])[1].append(y)
            lines.append(cdl.npn(f"{ch}{count[ch] - 1}", cb, cb, e))
    # channel below the array: Metal2 track per net, Metal3 columns down to it
    bottom = cv.cell.bbox().bottom
    pitch = metal_spec(2).pitch_nm
    track_y = {k: bottom - (i + 1) * pitch for i, k in enumerate(("A", "B", "V"))}
    w2, w3 = metal_spec(2).width_nm, metal_spec(3).width_nm
    span = {}
    for (col, track), (x, ys) in columns.items():
        yt = track_y[track]
        cv.box("Metal3", db.Box(x - w3 // 2, yt, x + w3 // 2, max(ys)))
        cv.via(x, yt, 2, 3)
        lo, hi = span.get(track, (x, x))
        span[track] = (min(lo, x), max(hi, x))
    names = {"A": spec.a_net, "B": spec.b_net, "V": spec.vss_net}
    for track, (lo, hi) in span.items():
        y = track_y[track]
        half_min = max(145, (MIN_TRACK_NM - (hi - lo)) // 2)   # Mn_d minimum area on short tracks
        cv.box("Metal2", db.Box(lo - half_min, y - w2 // 2, hi + half_min, y + w2 // 2))
        end = db.Box(lo - 145, y - w2 // 2, lo + 145, y + w2 // 2)   # left end, centred on a column
        cv.pins.append(PinRef(names[track], "Metal2", db.Box(lo - half_min, y - w2 // 2, hi + half_min,
                                                             y + w2 // 2)))   # the whole track

        if track != "V":
            cv.label(names[track], "Metal2", end)
    bbox = cv.cell.bbox()
    gap = RING_GAP_NM
    lines += add_tap_ring(cv, bbox, spec.vss_net, gap_nm=gap)
    yv = track_y["V"]
    tie_track(cv, yv, bbox.center().x, bbox.left - gap - 300)
    tie_track(cv, yv, bbox.center().x, bbox.right + gap + 300)
    text = cdl.subckt(spec.name, [spec.a_net, spec.b_net, spec.vss_net], lines)
    return cv, text, pattern

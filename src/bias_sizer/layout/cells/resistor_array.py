"""(b) Interdigitated poly-resistor arrays: unit segments side by side in one or more rows, each
resistor a series chain joined locally (serpentine), dummies at the row ends.

``pattern`` is one letter per column, rows separated by ``/`` (row 0 at the bottom), e.g.
``"DABABD/DBABAD"``: ``D`` = dummy (both ends on ``dummy_net``), any other letter = a segment of
that resistor. A chain runs through its segments row by row, left to right in even rows and right
to left in odd rows (boustrophedon), so a chain that continues in the next row does so at the same
end. Resistor ``X`` has terminals ``X1`` (chain start) and ``X2`` (chain end); internal nodes are
``X_n<k>``.

Routing (only Metal1/Metal2 inside the rows, Metal3 only in join columns west of the array):

* each segment's two heads lie in the channels below / above its row; channel ``c`` lies between
  rows ``c-1`` and ``c`` (shared by both), odd rows are shifted by half a column pitch so Metal1
  stubs from below and from above never share an x;
* consecutive segments of a chain alternate their orientation, so each joint is in one channel:
  a Metal2 strap there over just the columns it joins (tracks reused along x: left-edge interval
  packing), i.e. only as many tracks as overlapping joints;
* a joint whose two heads fall in different channels (chain changing rows with the wrong parity)
  gets a Metal3 join column west of the array;
* a chain end (port) gets a short Metal2 stub (an escape range for the block router);
* dummies at row ends are strapped on Metal1 to the ptap1 bar beside them (no channel tracks).

Segments of different widths (``widths``: letter -> w) share one array of one length: every
column has the pitch of the widest segment and each segment sits centred in its column, so
every segment sees the same neighbours at the same distance. A chain's inner nodes named in
``taps`` (letter -> inner node indices k, node ``X_n<k>`` after the k-th segment) are ports: a
tapped ladder (the R4 trim ladder) is one array whose taps the block router reaches on the
joint's Metal2 strap.
"""
from __future__ import annotations

from dataclasses import dataclass

import klayout.db as db

from ..tech.grids import metal_spec, via_spec
from ..tech.pcells import si_to_param
from ..tech.rules import rule_um
from . import cdl
from .draw import Canvas, PinRef, tie_track
from .tap_ring import add_tap_ring

PITCH_NM = 500            # Metal2 track pitch / Metal3 column pitch (Mn routing pitch)
TRACK_GAP_NM = 500        # min x gap between two straps on one track (pads + Mn_b, rounded up)
PORT_STUB_NM = 2000       # half length of a port's Metal2 stub
RING_GAP_NM = 400         # array edge -> ptap1 bar
RING_W_NM = 600


@dataclass(frozen=True)
class ResArraySpec:
    """Parameters (SI): unit segment w/l (m), model, pattern (rows split by '/'), spacing, nets."""
    name: str = "res_array"
    model: str = "rppd"
    w_m: float = 1e-6
    l_m: float = 5e-6
    pattern: str = "DAAAAD"
    space_m: float | None = None   # body-to-body spacing; None = SalBlock space rule (Sal_b)
    dummy_net: str = "VSS"
    tap_net: str | None = "VSS"    # ptap1 bar net; None = no bars
    widths: tuple = ()             # ((letter, w_m), ...): segments of another width than w_m
    taps: tuple = ()               # ((letter, (k, ...)), ...): inner nodes X_n<k> that are ports

    @property
    def rows(self) -> list[str]:
        return self.pattern.split("/")

    def width_of(self, letter: str) -> float:
        """Width (m) of the segments of ``letter`` (dummies: ``w_m``)."""
        return dict(self.widths).get(letter, self.w_m)

    @property
    def w_max_m(self) -> float:
        """The widest segment (m): it sets the column pitch."""
        return max([self.w_m] + [w for _, w in self.widths])


def chain_order(spec: ResArraySpec) -> list[tuple[int, int, str]]:
    """(row, column, letter) of every column in chain order (odd rows right to left)."""
    out = []
    for r, row in enumerate(spec.rows):
        cols = range(len(row)) if r % 2 == 0 else range(len(row) - 1, -1, -1)
        out += [(r, c, row[c]) for c in cols]
    return out


def _orient(segs: list[tuple[int, int]], first_bottom: bool) -> tuple[list[bool], int]:
    """Entry side per segment (True = entry at the bottom head) for a chain whose segments are at
    rows ``segs``; returns (entry sides, number of joints whose heads sit in different channels)."""
    entry, misses = [first_bottom], 0
    for k in range(1, len(segs)):
        r0, r1 = segs[k - 1][0], segs[k][0]
        exit_ch = r0 + (1 if entry[-1] else 0)          # exit = the side opposite the entry
        if exit_ch == r1:
            entry.append(True)
        elif exit_ch == r1 + 1:
            entry.append(False)
        else:
            entry.append(True)
            misses += 1
    return entry, misses


def segment_nets(spec: ResArraySpec) -> dict[tuple[int, int], tuple[str, str, str]]:
    """{(row, col): (tag, bottom net, top net)} following the series chains."""
    order = chain_order(spec)
    out = {}
    for ch in sorted({x[2] for x in order} - {"D"}):
        segs = [(r, c) for r, c, x in order if x == ch]
        n = len(segs)
        options = [_orient(segs, fb) for fb in (True, False)]
        entry = min(options, key=lambda o: o[1])[0]    # fewer cross-channel joints; bottom on ties
        node = lambda k: f"{ch}1" if k == 0 else (f"{ch}2" if k == n else f"{ch}_n{k}")  # noqa: E731
        for k, rc in enumerate(segs):
            a, b = node(k), node(k + 1)
            out[rc] = (f"{ch}{k}", a, b) if entry[k] else (f"{ch}{k}", b, a)
    for r, c, x in order:
        if x == "D":
            out[(r, c)] = (f"D{r}_{c}" if len(spec.rows) > 1 else f"D{c}", spec.dummy_net, spec.dummy_net)
    return out


def ports(spec: ResArraySpec) -> list[str]:
    names = sorted({ch for ch in spec.pattern if ch not in "D/"})
    taps = dict(spec.taps)
    extra = sorted({spec.dummy_net} | ({spec.tap_net} if spec.tap_net else set()))
    return [p for ch in names for p in (f"{ch}1", f"{ch}2", *(f"{ch}_n{k}" for k in taps.get(ch, ())))] + extra


def column_pitch_nm(spec: ResArraySpec, w_a_m: float | None = None, w_b_m: float | None = None) -> int:
    """Minimum legal pitch (10 nm grid) between two neighbouring columns of widths ``w_a``, ``w_b``
    (default: the widest segment): (w_a + w_b)/2 + 2*Sal_c (SalBlock overhang) + Sal_b (SalBlock space)."""
    w_nm = round(((w_a_m or spec.w_max_m) + (w_b_m or spec.w_max_m)) / 2 * 1e9)
    space = round((spec.space_m if spec.space_m is not None else rule_um("Sal_b") * 1e-6) * 1e9)
    col = w_nm + 2 * round(rule_um("Sal_c") * 1000) + space
    return -(-col // 10) * 10


def column_x_nm(spec: ResArraySpec) -> list[int]:
    """Centre x (dbu) of every column: each pitch the least that the segments of every row in the
    two columns need (:func:`column_pitch_nm`), so an array of one width has one pitch."""
    rows = spec.rows
    xs = [0]
    for c in range(max(len(r) for r in rows) - 1):
        need = [column_pitch_nm(spec, spec.width_of(r[c]), spec.width_of(r[c + 1]))
                for r in rows if c + 1 < len(r)]
        xs.append(xs[-1] + max(need))
    return xs


def pack_tracks(intervals: list[tuple[str, int, int]]) -> dict[int, int]:
    """Left-edge packing: interval index -> track number (intervals on one track >= TRACK_GAP_NM apart)."""
    ends: list[int] = []
    out = {}
    for i in sorted(range(len(intervals)), key=lambda i: intervals[i][1]):
        _, x0, x1 = intervals[i]
        t = next((t for t, e in enumerate(ends) if e + TRACK_GAP_NM <= x0), None)
        if t is None:
            t = len(ends)
            ends.append(0)
        ends[t] = x1
        out[i] = t
    return out


def _channel_nets(pins_by_ch: dict[int, list[PinRef]], port_nets: set, skip: set) -> dict[str, set]:
    """net -> channels where it has pins (nets in ``skip`` excluded)."""
    where: dict[str, set] = {}
    for c, pins in pins_by_ch.items():
        for p in pins:
            if p.net not in skip:
                where.setdefault(p.net, set()).add(c)
    return where


def res_array(spec: ResArraySpec) -> tuple[Canvas, str]:
    """Draw the array; returns (canvas, CDL text)."""
    cv = Canvas(spec.name)
    col_x = column_x_nm(spec)
    col = min([b - a for a, b in zip(col_x, col_x[1:])] or [column_pitch_nm(spec)])
    half = (col // 2) - (col // 2) % 10      # odd rows' shift: half the narrowest pitch

    def params_of(letter: str) -> dict:
        return {"w": si_to_param(spec.width_of(letter)), "l": si_to_param(spec.l_m), "b": "0", "ps": "0.18u", "m": "1"}

    def w_nm_of(letter: str) -> int:
        return round(spec.width_of(letter) * 1e9)

    nets = segment_nets(spec)
    rows = spec.rows
    w2 = metal_spec(2).width_nm
    pad_h = via_spec(1).size_nm // 2 + via_spec(1).enc_upper_end_nm      # track half height (via pad)
    ends_only = all(ch != "D" or c in (0, len(row) - 1) for row in rows for c, ch in enumerate(row))
    strap_dummies = spec.tap_net is not None and spec.tap_net == spec.dummy_net and ends_only
    # --- pass 1: rows at provisional y to learn the head geometry, then real y with channel heights
    # the head geometry (y) is the same for every width; x is centred per segment (x_of)
    probe = Canvas(spec.name + "_probe")
    probe.place(spec.model, params_of("D"), 0, 0, {"PLUS": "a", "MINUS": "b"}, "p")
    pb = probe.devices[0]
    head_lo, head_hi = pb["pins"]["PLUS"].box, pb["pins"]["MINUS"].box
    bbox = pb["bbox"]
    w0 = w_nm_of("D")

    def x_of(r: int, c: int) -> int:
        """Origin of a w_m-wide segment centred in row r, column c (the head pins' frame)."""
        return col_x[c] + (half if r % 2 else 0) - w0 // 2

    def x_place(r: int, c: int) -> int:
        """PCell origin of the segment in row r, column c: its own width centred in the column (5 nm grid)."""
        dw = w_nm_of(rows[r][c]) - w0
        return x_of(r, c) - (dw // 2 - (dw // 2) % 5)

    # pins per channel from the column plan (relative to row origin)
    def pins_of(r: int, y0: int) -> list[tuple[int, PinRef]]:
        out = []
        for c in range(len(rows[r])):
            tag, bot, top = nets[(r, c)]
            x = x_of(r, c)
            out.append((r, PinRef(bot, "Metal1", head_lo.moved(x, y0))))
            out.append((r + 1, PinRef(top, "Metal1", head_hi.moved(x, y0))))
        return out

    end_dummy = {(r, c) for r in range(len(rows)) for c in (0, len(rows[r]) - 1) if rows[r][c] == "D"}
    skip = {spec.dummy_net} if strap_dummies else set()
    # channel contents (nets only; x is independent of y)
    by_ch: dict[int, list[PinRef]] = {}
    for r in range(len(rows)):
        for c, p in pins_of(r, 0):
            by_ch.setdefault(c, []).append(p)
    where = _channel_nets(by_ch, set(ports(spec)), skip)
    multi = sorted(n for n, cs in where.items() if len(cs) > 1)
    x_min = min(x_place(r, 0) for r in range(len(rows))) + bbox.left
    join_x = {n: x_min - (k + 1) * PITCH_NM - 300 for k, n in enumerate(multi)}
    # intervals and tracks per channel
    port_set = set(ports(spec))
    tapped = {f"{ch}_n{k}" for ch, ks in spec.taps for k in ks}   # joints that are ports: their strap is a pin
    chan_tracks: dict[int, list[tuple[str, int, int, int]]] = {}    # c -> [(net, x0, x1, track)]
    for c, pins in by_ch.items():
        ivs = []
        for net in dict.fromkeys(p.net for p in pins):
            if net in skip:
                continue
            xs = [p.box.center().x for p in pins if p.net == net]
            if net in join_x:
                xs.append(join_x[net])
            if len(xs) == 1 and net in port_set:
                xs += [xs[0] - PORT_STUB_NM, xs[0] + PORT_STUB_NM]
            if len(xs) > 1 or net in port_set:
                ivs.append((net, min(xs) - pad_h, max(xs) + pad_h))
        if c == 0 and strap_dummies:     # one dummy-net track joins the two ptap1 bars
            x_hi = max(p.box.right for p in pins)
            ivs.insert(0, (spec.dummy_net, min([x_min] + list(join_x.values())) - pad_h, x_hi + pad_h))
        tr = pack_tracks(ivs)
        chan_tracks[c] = [(net, x0 + pad_h, x1 - pad_h, tr[i]) for i, (net, x0, x1) in enumerate(ivs)]
    n_tr = {c: 1 + max((t[3] for t in chan_tracks.get(c, [])), default=-1) for c in range(len(rows) + 1)}
    cv.n_tracks, cv.join_x = n_tr, join_x          # for reports: tracks per channel, join columns
    # row y: channel c spans (n_tr + 1) pitches between the head edges (>= 800 nm for implant spacing)
    head_h = head_hi.top - head_lo.bottom

    def gap(c: int) -> int:
        return max((n_tr[c] + 1) * PITCH_NM, 800)

    row_y, y = [], 0
    for r in range(len(rows)):
        row_y.append(y)
        y += head_h + gap(r + 1)
    # track y: channel c's first track PITCH above the head edge below it
    def track_y(c: int, t: int) -> int:
        if c == 0:
            return head_lo.bottom - (t + 1) * PITCH_NM
        return row_y[c - 1] + head_hi.top + (t + 1) * PITCH_NM

    # --- place devices
    for r in range(len(rows)):
        for c in range(len(rows[r])):
            tag, bot, top = nets[(r, c)]
            cv.place(spec.model, params_of(rows[r][c]), x_place(r, c), row_y[r], {"PLUS": bot, "MINUS": top}, tag)
    m1w = metal_spec(1).width_nm
    # --- channel straps
    for c, tracks in chan_tracks.items():
        for net, x0, x1, t in tracks:
            yt = track_y(c, t)
            pins = [p for p in cv.pins if p.net == net and _pin_channel(p, c, row_y, head_lo, head_hi)]
            if net in skip:
                pins = []
            for p in pins:
                x, yc = p.box.center().x, p.box.center().y
                lo, hi = sorted((yc, yt))
                cv.box("Metal1", db.Box(x - m1w // 2, lo, x + m1w // 2, hi))
                cv.via(x, yt, 1, 2)
            cv.box("Metal2", db.Box(x0, yt - pad_h, x1, yt + pad_h))
            if net in join_x:
                cv.via(join_x[net], yt, 2, 3)
            if net in port_set and (len(pins) == 1 or net in tapped):
                cv.pins.append(PinRef(net, "Metal2", db.Box(x0, yt - w2 // 2, x1, yt + w2 // 2)))
    w3 = metal_spec(3).width_nm
    for net, xj in join_x.items():
        ys = [track_y(c, t) for c, tr in chan_tracks.items() for n, _, _, t in tr if n == net]
        cv.box("Metal3", db.Box(xj - w3 // 2, min(ys), xj + w3 // 2, max(ys)))
    for net in ports(spec):
        if net == spec.tap_net and net != spec.dummy_net:
            continue
        pin = next((p for p in cv.pins if p.net == net), None)
        if pin is not None:
            cv.label(net, pin.layer, pin.box)
    lines = []
    if spec.tap_net:
        bb = cv.cell.bbox()
        lines = add_tap_ring(cv, bb, spec.tap_net, width_nm=RING_W_NM, gap_nm=RING_GAP_NM,
                             sides=("left", "right"))
        bars = cv.cell.bbox()
        for r, c in sorted(end_dummy) if strap_dummies else []:
            dev = next(d for d in cv.devices if d["tag"] == nets[(r, c)][0])
            x_bar = bars.left + RING_W_NM // 2 if c == 0 else bars.right - RING_W_NM // 2
            for pin in (dev["pins"]["PLUS"].box, dev["pins"]["MINUS"].box):
                lo, hi = sorted((pin.center().x, x_bar))
                cv.box("Metal1", db.Box(lo, pin.center().y - m1w // 2 - 40, hi, pin.center().y + m1w // 2 + 40))
        for c, tracks in chan_tracks.items():    # dummy-net tracks tied to both bars
            for net, x0, x1, t in tracks:
                if net == spec.tap_net:
                    tie_track(cv, track_y(c, t), x0, bars.left + RING_W_NM // 2)
                    tie_track(cv, track_y(c, t), x1, bars.right - RING_W_NM // 2)
    body = [cdl.res(nets[rc][0], nets[rc][1], nets[rc][2], spec.model, spec.width_of(rows[rc[0]][rc[1]]), spec.l_m)
            for rc in sorted(nets)]
    text = cdl.subckt(spec.name, ports(spec), body + lines)
    return cv, text


def _pin_channel(p: PinRef, c: int, row_y: list[int], head_lo: db.Box, head_hi: db.Box) -> bool:
    """True if head pin ``p`` lies in channel ``c`` (bottom heads of row c or top heads of row c-1)."""
    y = p.box.center().y
    if c < len(row_y) and y == row_y[c] + head_lo.center().y:
        return True
    return c > 0 and y == row_y[c - 1] + head_hi.center().y

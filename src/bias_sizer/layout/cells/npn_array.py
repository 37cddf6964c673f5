"""(a) Common-centroid npn13G2 array for a bandgap pair, with a ring of dummy devices.

Group A is ``m`` separate ``npn13G2 Nx=nx_a`` instances, group B ``u`` separate ``Nx=nx_b``
instances. The kit's mismatch model draws one area factor per instance whatever Nx is (measured
VBE sigma of one instance: 2.64 / 2.62 / 2.63 mV at Nx = 1 / 4 / 8), so only the instance count
averages; an Nx=k PCell is 6.70 + 1.85*(k-1) um wide and 7.11 um tall for every k, with its origin
at the first emitter. Both groups are diode-connected: collector = base = the group net
(``a_net`` / ``b_net``), emitter to ``vss_net``; dummies have C = B = E = ``vss_net``. All
substrate terminals are the substrate (``sub!``), tied to ``vss_net`` by a ptap1 ring.

Arrangement (:func:`cc_pattern`), core rows all one unit tall:

* column-typed: every column holds units of one PCell width (one Nx). With ``nx_a != nx_b`` the
  A columns hold A units and the B columns B units; with ``nx_a == nx_b`` every column holds both.
* the column sequence is mirror-symmetric (:func:`column_sequences`); of the symmetric sequences
  the ``SEQ_TRIALS`` whose A and B columns have the closest x second moments (the mean offset a
  parabolic gradient gives each group) get the letter assignment, and the one with the smallest
  centroid error wins (the second moment breaks ties).
* inside each column class the letters are point-symmetric about the array centre: fill dummies
  (counts that do not fill the columns) farthest from the centre, A units nearest (shared
  columns), in mirrored pairs; an odd remainder takes the centre cell, or else the cell that
  minimises the A/B centroid distance (:func:`_odd_cells`). :meth:`Pattern.centroid_error_um`
  reports the residue in um (0 whenever the counts allow).
* a full ring of dummies (:meth:`Pattern.with_ring`): the top and bottom ring rows carry each
  column's own Nx (the column's width and tracks continue, and every active unit sees the same
  unit above and below as inside the column); the left and right ring columns are Nx=1
  (``SIDE_NX``): an edge unit's nearest foreign emitter is then 6.70 um away across the outline,
  exactly as next to any other column, whatever the neighbour's Nx (every PCell has its first and
  last emitter 3.35 um inside its outline), and an Nx=k side column would only add
  2 * 1.85*(k-1) um * the array height of area.

Routing (per unit, local coordinates of the PCell origin = first emitter centre; the PCell's C and
B bars and E plate span all k emitters, :func:`~bias_sizer.layout.tech.pcells.device_pins`):
Metal1 strap on the left joins the base bar (bottom) to the collector bar (top) = diode;
a Metal1 riser from the collector bar up to ``RISER_Y_NM`` then Via1+Via2 onto the Metal3
column track of the unit's net; the emitter's Metal2 plate gets a Via2 onto the ``vss_net``
column track. Column tracks (Metal3, vertical: a_net at -500 nm, vss at 0, b_net at +500 nm
from the column's first emitter) run down to a Metal2 channel below the array with one horizontal
track per net; the ``vss_net`` track is tied to the ptap1 ring bars. A wide column keeps its
three lines at its west end, so the lanes for cap pads (bias_top ``CAP_HOSTS``) widen with it.
"""
from __future__ import annotations

import itertools
import math
from dataclasses import dataclass, replace
from functools import lru_cache

import klayout.db as db
import numpy as np

from ..tech.grids import metal_spec
from ..tech.pcells import new_layout, pcell
from . import cdl
from .draw import Canvas, PinRef, tie_track
from .tap_ring import add_tap_ring

RISER_Y_NM = 2000            # collector riser via height above the emitter centre (free area of the PCell)
MIN_TRACK_NM = 1000       # shortest channel track (Metal2 min area 0.144 um2 at 0.2 um width)
TRACK_DX_NM = {"A": -500, "V": 0, "B": 500}   # Metal3 column track offsets (pitch 500 = Mn routing pitch)
RING_GAP_NM = 400             # array (incl. its channel) -> ptap1 ring
NX_RANGE = range(1, 11)       # the kit PCell's Nx range (RangeConstraint(1, 10) in npn13G2_code.py)
SIDE_NX = 1                   # left/right dummy-ring columns (module docstring)
SEQ_ENUM_MAX = 5000           # symmetric column orders enumerated per shape (the evenly spread one first)
SEQ_TRIALS = 8                # ... of which the best by second moment get the full letter assignment
MAX_ASPECT = 3.0              # array outlines (incl. ring) more elongated than this are not offered
SHAPE_POOL = 16               # smallest shapes whose centroid error is computed (core_shapes)
CENTROID_TOL_UM = 0.25        # shapes offered: A/B centroid error within this of the best shape's (at
                              # -2 mV/K and a 1 K/mm gradient, 0.25 um is 0.5 uV of dVBE, against the
                              # kit's 2.6 mV VBE sigma per instance; the 27 + 81 x Nx=9 array's shapes
                              # err by 0.07..0.52 um)


@dataclass(frozen=True)
class NpnArraySpec:
    """Array parameters: ``m`` units of ``Nx=nx_a`` in group A, ``u`` units of ``Nx=nx_b`` in group
    B, ``rows`` core rows (without the ring; None = the smallest well-centred array, :func:`cc_pattern`),
    ``dummy_ring`` rows/columns of dummies round the core, ``gap_nm`` between PCell outlines."""
    name: str = "npn_cc"
    m: int = 2
    u: int = 16
    nx_a: int = 1
    nx_b: int = 1
    a_net: str = "QA"
    b_net: str = "QB"
    vss_net: str = "VSS"
    dummy_ring: int = 1
    gap_nm: int = 0            # extra space between PCell outlines (0 = abutted outlines)
    rows: int | None = None    # core rows (without the dummy ring); None = see cc_pattern

    def __post_init__(self):
        if self.m < 1 or self.u < 1:
            raise ValueError(f"npn array {self.name}: group sizes must be >= 1 (m={self.m}, u={self.u})")
        if self.nx_a not in NX_RANGE or self.nx_b not in NX_RANGE:
            raise ValueError(f"npn array {self.name}: Nx must be in 1..10 (nx_a={self.nx_a}, nx_b={self.nx_b})")


# --------------------------------------------------------------------------- unit geometry
@lru_cache(maxsize=None)
def unit_outline_nm(nx: int) -> db.Box:
    """Outline (bbox, dbu) of the npn13G2 PCell with ``nx`` emitters, relative to its origin (the
    first emitter centre); read from the kit PCell (6.70 + 1.85*(nx-1) x 7.11 um)."""
    ly = new_layout()                     # kept alive until the bbox is read
    return db.Box(pcell(ly, "npn13G2", {"Nx": nx}).bbox())


def _up10(v: int) -> int:
    return -(-v // 10) * 10


def column_pitch_nm(nx: int, gap_nm: int = 0) -> int:
    """Width of a column of Nx=``nx`` units (outline + gap, rounded up to 10 nm)."""
    return _up10(unit_outline_nm(nx).width() + gap_nm)


def row_pitch_nm(gap_nm: int = 0) -> int:
    """Height of a row (the PCell height is the same for every Nx), rounded up to 10 nm."""
    return _up10(unit_outline_nm(1).height() + gap_nm)


# --------------------------------------------------------------------------- pattern
@dataclass(frozen=True)
class Pattern:
    """Letters per row (top row first: ``A``/``B`` units, ``D`` dummies) and the Nx of every column."""
    rows: tuple[str, ...]
    col_nx: tuple[int, ...]
    gap_nm: int = 0

    def col_x_nm(self) -> list[int]:
        """Origin x (first emitter) of every column, column 0 at 0 (dbu)."""
        xs, x = [], 0
        for nx in self.col_nx:
            xs.append(x)
            x += column_pitch_nm(nx, self.gap_nm)
        return xs

    def row_y_nm(self) -> list[int]:
        """Origin y of every row (row 0 = top row, the bottom row at 0) (dbu)."""
        py = row_pitch_nm(self.gap_nm)
        return [(len(self.rows) - 1 - r) * py for r in range(len(self.rows))]

    def unit_centres_nm(self) -> dict[str, list[tuple[float, float]]]:
        """Letter -> outline centres of its units (= their emitter centroids, the emitters being
        evenly spaced in the outline) (dbu)."""
        xs, ys = self.col_x_nm(), self.row_y_nm()
        out: dict[str, list] = {}
        for r, row in enumerate(self.rows):
            for c, ch in enumerate(row):
                ob = unit_outline_nm(self.col_nx[c])
                out.setdefault(ch, []).append((xs[c] + (ob.left + ob.right) / 2, ys[r] + (ob.bottom + ob.top) / 2))
        return out

    def centroid_error_um(self) -> float:
        """Distance (um) between the centroids of the A and B units."""
        pts = self.unit_centres_nm()
        (xa, ya), (xb, yb) = (_mean(pts[k]) for k in "AB")
        return math.hypot(xa - xb, ya - yb) / 1000

    def size_um(self) -> tuple[float, float]:
        """(width, height) of the units' outlines, um."""
        w, h = _array_size_nm(self.col_nx, len(self.rows), self.gap_nm)
        return w / 1000, h / 1000

    def with_ring(self, ring: int) -> "Pattern":
        """Surrounded by ``ring`` rows/columns of ``D``: ring rows keep each column's Nx, ring
        columns are Nx=``SIDE_NX`` (module docstring)."""
        cols = len(self.col_nx) + 2 * ring
        pad = ("D" * cols,) * ring
        rows = pad + tuple("D" * ring + row + "D" * ring for row in self.rows) + pad
        return Pattern(rows, (SIDE_NX,) * ring + self.col_nx + (SIDE_NX,) * ring, self.gap_nm)

    def text(self) -> str:
        """The pattern as printable rows with the column Nx above them."""
        return "\n".join(["Nx " + " ".join(str(n) for n in self.col_nx)] +
                         ["   " + " ".join(row) for row in self.rows])


def _mean(pts: list[tuple[float, float]]) -> tuple[float, float]:
    return sum(p[0] for p in pts) / len(pts), sum(p[1] for p in pts) / len(pts)


def _array_size_nm(col_nx: tuple[int, ...], rows: int, gap_nm: int) -> tuple[int, int]:
    """(width, height) of the units' outlines of a grid of columns ``col_nx`` x ``rows`` (dbu)."""
    return (sum(column_pitch_nm(nx, gap_nm) for nx in col_nx) - gap_nm,
            rows * row_pitch_nm(gap_nm) - gap_nm)


def column_counts(spec: NpnArraySpec, rows: int) -> dict[int, int]:
    """Nx -> number of core columns of that width for ``rows`` core rows. One Nx for both groups:
    ceil((m+u)/rows) shared columns. Two: ceil(m/rows) A and ceil(u/rows) B columns; if both are
    odd no sequence is mirror-symmetric, so the narrower class gets one more column."""
    if spec.nx_a == spec.nx_b:
        return {spec.nx_a: math.ceil((spec.m + spec.u) / rows)}
    ca, cb = math.ceil(spec.m / rows), math.ceil(spec.u / rows)
    if ca % 2 and cb % 2:
        ca, cb = (ca + 1, cb) if spec.nx_a < spec.nx_b else (ca, cb + 1)
    return {spec.nx_a: ca, spec.nx_b: cb}


def column_sequences(counts: dict[int, int]) -> list[tuple[int, ...]]:
    """Mirror-symmetric column sequences (Nx per column) with ``counts`` columns of each Nx: the
    class with an odd count (at most one, :func:`column_counts`) takes the middle column, the left
    half holds half of each class in every order (up to ``SEQ_ENUM_MAX`` orders, the evenly spread
    one first) and the right half mirrors it."""
    if len(counts) == 1:
        (nx, c), = counts.items()
        return [(nx,) * c]
    (na, ca), (nb, cb) = sorted(counts.items(), key=lambda kv: (kv[1] % 2, kv[0]))   # even class first
    mid = (nb,) if cb % 2 else ()
    half = (ca + cb) // 2
    k = ca // 2
    spread = tuple(sorted({min(half - 1, int((i + 0.5) * half / k)) for i in range(k)})) if k else ()
    orders = [spread] if len(spread) == k else []
    orders += [p for p in itertools.islice(itertools.combinations(range(half), k), SEQ_ENUM_MAX) if p != spread]
    out = []
    for pos in orders:
        left = tuple(na if i in pos else nb for i in range(half))
        out.append(left + mid + left[::-1])
    return out


def _moment_mismatch_um2(seq: tuple[int, ...], nx_a: int, nx_b: int, gap_nm: int) -> float:
    """|mean x^2 of the A columns - mean x^2 of the B columns| about the array centre (um^2): the
    mean offset a parabolic gradient across the array gives each group (0 with one shared class)."""
    if nx_a == nx_b:
        return 0.0
    xs = Pattern(("",), seq, gap_nm).col_x_nm()
    centre = [x + (unit_outline_nm(n).left + unit_outline_nm(n).right) / 2 for x, n in zip(xs, seq)]
    mid = (centre[0] + centre[-1]) / 2
    m2 = {nx: [((x - mid) / 1000) ** 2 for x, n in zip(centre, seq) if n == nx] for nx in (nx_a, nx_b)}
    return abs(sum(m2[nx_a]) / len(m2[nx_a]) - sum(m2[nx_b]) / len(m2[nx_b]))


@dataclass(frozen=True)
class _Class:
    """Cells of one column width: cells (r, c), letters placed there in order (fill ``D`` first,
    the last letter takes the rest) and their counts."""
    cells: tuple
    letters: str
    counts: dict


def _classes(spec: NpnArraySpec, seq: tuple[int, ...], rows: int) -> list[_Class]:
    """The column classes of a sequence: one shared class (A nearest the centre, then B) or an A
    class and a B class."""
    groups = {spec.nx_a: "A", spec.nx_b: "B"} if spec.nx_a != spec.nx_b else {spec.nx_a: "AB"}
    need = {"A": spec.m, "B": spec.u}
    out = []
    for nx, letters in groups.items():
        cells = tuple((r, c) for r in range(rows) for c, n in enumerate(seq) if n == nx)
        fill = len(cells) - sum(need[ch] for ch in letters)
        out.append(_Class(cells, "D" + letters, {"D": fill, **{ch: need[ch] for ch in letters}}))
    return out


def _offsets_nm(seq: tuple[int, ...], rows: int, gap_nm: int) -> dict[tuple[int, int], tuple[float, float]]:
    """(r, c) -> unit centre relative to the array centre (dbu)."""
    pat = Pattern(("?" * len(seq),) * rows, seq, gap_nm)
    xs, ys = pat.col_x_nm(), pat.row_y_nm()
    cen = {(r, c): (xs[c] + (unit_outline_nm(n).left + unit_outline_nm(n).right) / 2, ys[r])
           for r in range(rows) for c, n in enumerate(seq)}
    xm = (cen[(0, 0)][0] + cen[(0, len(seq) - 1)][0]) / 2
    ym = (ys[0] + ys[-1]) / 2
    return {k: (x - xm, y - ym) for k, (x, y) in cen.items()}


def _preferred(cls: _Class, letter: str, off: dict) -> list[tuple[int, int]]:
    """Cells of a class in the order ``letter`` takes them: fill farthest from the centre first,
    units nearest first (ties broken by position, deterministic)."""
    far = letter == "D"
    return sorted(cls.cells, key=lambda p: ((-1 if far else 1) * round(math.hypot(*off[p])), p))


def _odd_cells(classes: list[_Class], off: dict, counts: dict[str, int]) -> dict[tuple[int, str], tuple]:
    """For every letter with an odd count that is not the last of its class (the mirrored pairs
    leave one cell over): the cell it takes, chosen so the A and B centroids are closest. A letter's
    offset sum is then its odd cell's offset v (0 for the centre cell) and the last letter of the
    class gets -v, so the A-B centroid distance is |sum of k_d * v_d| with k_d = (1/m if the
    letter is A) - (1/u if it is B) - (1/m if the class's last letter is A) + (1/u if it is B).
    Ties (to 1 nm) go to the cells the letters prefer (:func:`_preferred`). At most two decisions
    arise (fill and A in a shared class, or the fill of each of two classes)."""
    decisions = [(i, ch) for i, cl in enumerate(classes) for ch in cl.letters[:-1] if cl.counts[ch] % 2]
    if not decisions:
        return {}
    weight = {"A": 1 / counts["A"], "B": -1 / counts["B"]}
    err = np.zeros((1,) * len(decisions) + (2,))
    rank = np.zeros((1,) * len(decisions))
    cells = []
    for d, (i, ch) in enumerate(decisions):
        k = weight.get(ch, 0.0) - weight.get(classes[i].letters[-1], 0.0)
        pref = _preferred(classes[i], ch, off)
        shape = [1] * len(decisions)
        shape[d] = len(pref)
        err = err + k * np.array([off[p] for p in pref]).reshape(shape + [2])
        rank = rank + np.arange(len(pref)).reshape(shape)
        cells.append(pref)
    score = np.round(np.hypot(err[..., 0], err[..., 1])) * (rank.size + 1) + rank
    if len(decisions) == 2 and classes[decisions[0][0]] is classes[decisions[1][0]]:
        same = np.array([[p == q for q in cells[1]] for p in cells[0]])
        score = np.where(same, np.inf, score)                 # one cell cannot take two letters
    best = np.unravel_index(np.argmin(score), score.shape)
    return {dec: cells[d][best[d]] for d, dec in enumerate(decisions)}


def _mirror(p: tuple[int, int], rows: int, cols: int) -> tuple[int, int]:
    return (rows - 1 - p[0], cols - 1 - p[1])


def _fill_class(grid: list[list[str]], cls: _Class, off: dict, odd: dict, ci: int) -> None:
    """Write a class's letters into ``grid``: each letter but the last takes its odd cell (if any)
    and then mirrored pairs in its preferred order; the last letter takes the rest."""
    rows, cols = len(grid), len(grid[0])
    taken = set(odd.get((ci, ch)) for ch in cls.letters if (ci, ch) in odd)
    for ch in cls.letters[:-1]:
        want = cls.counts[ch]
        mine = [odd[(ci, ch)]] if (ci, ch) in odd else []
        for p in _preferred(cls, ch, off):
            if len(mine) >= want:
                break
            q = _mirror(p, rows, cols)
            if p != q and p not in taken and q not in taken and want - len(mine) >= 2:
                mine += [p, q]
                taken |= {p, q}
        if len(mine) != want:
            raise ValueError(f"npn pattern: cannot place {want} '{ch}' cells symmetrically")
        for r, c in mine:
            grid[r][c] = ch
    for r, c in cls.cells:
        if (r, c) not in taken:
            grid[r][c] = cls.letters[-1]


def _assign(spec: NpnArraySpec, seq: tuple[int, ...], rows: int) -> Pattern:
    """Letters of a core of ``rows`` rows over the column sequence ``seq`` (module docstring)."""
    classes = _classes(spec, seq, rows)
    off = _offsets_nm(seq, rows, spec.gap_nm)
    odd = _odd_cells(classes, off, {"A": spec.m, "B": spec.u})
    grid = [["?"] * len(seq) for _ in range(rows)]
    for ci, cls in enumerate(classes):
        _fill_class(grid, cls, off, odd, ci)
    return Pattern(tuple("".join(r) for r in grid), seq, spec.gap_nm)


@lru_cache(maxsize=64)
def cc_pattern(spec: NpnArraySpec) -> Pattern:
    """Core pattern (no dummy ring) of ``spec.rows`` rows (default: the smallest array whose
    centroid error is within ``CENTROID_TOL_UM`` of the best, :func:`core_shapes`): of the
    mirror-symmetric column sequences (:func:`column_sequences`), the ``SEQ_TRIALS`` with the
    closest A/B second moments get the letter assignment, and the one with the smallest centroid
    error (then second-moment mismatch) wins."""
    rows = spec.rows or core_shapes(spec, 1, CENTROID_TOL_UM)[0]
    seqs = column_sequences(column_counts(spec, rows))
    seqs = sorted(seqs, key=lambda s: _moment_mismatch_um2(s, spec.nx_a, spec.nx_b, spec.gap_nm))[:SEQ_TRIALS]
    pats = [_assign(spec, s, rows) for s in seqs]
    return min(pats, key=lambda p: (round(p.centroid_error_um(), 3),
                                    _moment_mismatch_um2(p.col_nx, spec.nx_a, spec.nx_b, spec.gap_nm)))


def core_shapes(spec: NpnArraySpec, count: int | None = None, centroid_tol_um: float | None = None,
                max_aspect: float = MAX_ASPECT) -> list[int]:
    """Core row counts, smallest array (incl. the dummy ring) first, whose outline is at most
    ``max_aspect`` : 1 (the near-square one always offered). With ``centroid_tol_um``, only the
    shapes whose A/B centroid error is within that of the best of the ``SHAPE_POOL`` smallest;
    at most ``count`` of them."""
    ring = spec.dummy_ring
    side = column_pitch_nm(SIDE_NX, spec.gap_nm) * 2 * ring
    shapes = []
    for rows in range(1, spec.m + spec.u + 1):
        counts = column_counts(spec, rows)
        w = sum(column_pitch_nm(nx, spec.gap_nm) * c for nx, c in counts.items()) + side
        h = (rows + 2 * ring) * row_pitch_nm(spec.gap_nm)
        shapes.append((w * h, max(w, h) / min(w, h), rows))
    square = min(shapes, key=lambda s: (s[1], s[0]))
    out = [rows for area, aspect, rows in sorted(shapes) if aspect <= max_aspect or rows == square[2]]
    if centroid_tol_um is not None:
        pool = out[:SHAPE_POOL]
        err = {r: cc_pattern(replace(spec, rows=r)).centroid_error_um() for r in pool}
        out = [r for r in pool if err[r] <= min(err.values()) + centroid_tol_um]
    return out[:count] if count else out


def unit_nets(spec: NpnArraySpec, ch: str) -> tuple[str, str]:
    """(collector/base net, emitter net) of a unit with pattern letter ``ch``."""
    net = {"A": spec.a_net, "B": spec.b_net}.get(ch, spec.vss_net)
    return net, spec.vss_net


# --------------------------------------------------------------------------- drawing
def _unit_wiring(cv: Canvas, dev: dict, track: str, x0: int, y0: int) -> tuple[int, int]:
    """Diode strap, collector riser and vias of one unit placed at (x0, y0) (= first emitter centre,
    on the 5 nm grid; the emitter pin box centre itself is 7.5 nm off); returns (track x, riser y).
    The C/B bars and the E plate of an Nx=k PCell span all its emitters, so one strap, riser and
    emitter via at the first emitter serve the whole unit."""
    pins = dev["pins"]
    b, c = pins["B"].box, pins["C"].box
    m1w = metal_spec(1).width_nm
    # diode strap on Metal1, left of the emitter stack (emitter Metal1 is |x| <= 350 nm)
    cv.box("Metal1", db.Box(c.left, b.bottom, c.left + m1w, c.top))
    xt = x0 + TRACK_DX_NM[track]
    y_riser = y0 + RISER_Y_NM
    cv.box("Metal1", db.Box(xt - m1w // 2, c.bottom, xt + m1w // 2, y_riser))
    cv.via(xt, y_riser, 1, 3)
    cv.via(x0, y0, 2, 3)
    return xt, y_riser


def _place_units(cv: Canvas, spec: NpnArraySpec, pattern: Pattern) -> tuple[list[str], dict]:
    """Place and wire every unit; returns (CDL lines, {(column, track): [x, [via ys]]})."""
    xs, ys = pattern.col_x_nm(), pattern.row_y_nm()
    lines, columns = [], {}
    count = {"A": 0, "B": 0, "D": 0}
    for r, row in enumerate(pattern.rows):
        for c, ch in enumerate(row):
            nx = pattern.col_nx[c]
            cb, e = unit_nets(spec, ch)
            tag = f"{ch}{count[ch]}"
            count[ch] += 1
            dev = cv.place("npn13G2", {"Nx": nx}, xs[c], ys[r], {}, tag)
            track = ch if ch in "AB" else "V"
            xt, yr = _unit_wiring(cv, dev, track, xs[c], ys[r])
            columns.setdefault((c, track), [xt, []])[1].append(yr)
            columns.setdefault((c, "V"), [xs[c], []])[1].append(ys[r])
            lines.append(cdl.npn(tag, cb, cb, e, nx=nx))
    return lines, columns


def _draw_channel(cv: Canvas, spec: NpnArraySpec, columns: dict) -> int:
    """Metal3 column tracks down to a Metal2 channel below the array (one track per net, each
    the net's pin); returns the y of the ``vss_net`` track."""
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
        box = db.Box(lo - half_min, y - w2 // 2, hi + half_min, y + w2 // 2)
        cv.box("Metal2", box)
        cv.pins.append(PinRef(names[track], "Metal2", box))   # the whole track
        if track != "V":
            cv.label(names[track], "Metal2", db.Box(lo - 145, y - w2 // 2, lo + 145, y + w2 // 2))
    return track_y["V"]


def npn_array(spec: NpnArraySpec) -> tuple[Canvas, str, Pattern]:
    """Draw the array; returns (canvas, CDL text, pattern incl. the dummy ring)."""
    pattern = cc_pattern(spec).with_ring(spec.dummy_ring)
    cv = Canvas(spec.name)
    lines, columns = _place_units(cv, spec, pattern)
    yv = _draw_channel(cv, spec, columns)
    bbox = cv.cell.bbox()
    lines += add_tap_ring(cv, bbox, spec.vss_net, gap_nm=RING_GAP_NM)
    tie_track(cv, yv, bbox.center().x, bbox.left - RING_GAP_NM - 300)
    tie_track(cv, yv, bbox.center().x, bbox.right + RING_GAP_NM + 300)
    text = cdl.subckt(spec.name, [spec.a_net, spec.b_net, spec.vss_net], lines)
    cv.pattern = pattern          # for the block's layout info (bias_top.layout_info)
    return cv, text, pattern

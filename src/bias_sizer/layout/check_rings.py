"""Guard-ring checker: reads a GDS (flat or hierarchical) and checks, from geometry and labels only:

1. every NMOS gate (GatPoly & Activ outside NWell) lies inside a closed p-tap ring
   (p+ Activ outside NWell); every PMOS gate (inside NWell) inside a closed n-tap ring
   (Activ in NWell without pSD). "Closed": the tap shapes, grown by ``BRIDGE_NM`` (the ring's
   corner gaps are Activ/pSD spaces bridged on Metal1), form a polygon with a hole holding the gate;
* 2. the logic-side substrate ring: a p-tap bar within ``EDGE_NM`` of the chosen block edge spanning
   >= 90 % of the block height, whose Metal1 is connected (Metal1/Via1/Metal2/Via2/Metal3) to the net that
   carries the ``VSS`` label;
3. the npn array's dummy ring: the npn13G2 devices (one TRANS marker each, as the kit LVS sees
   them; an Nx=k device has k EmWind windows) form a full rectangular grid of rows and columns
   (columns may differ in width), every device on its outer ring has its base on the VSS net
   (C = B = E = VSS dummies), inner devices exist whose base is not on VSS, and the active devices
   (base not on VSS) match the netlist's active npn13G2 lines in number per Nx (the schematic CDL
   beside the GDS, ``<gds>.cdl``, unless another netlist is given).

No shield check: the generator draws no shield (see layout/bias_top.py).

CLI: ``python -m bias_sizer.layout.check_rings X.gds [--top bias_top] [--logic-side west] [--netlist X.cdl]``;
prints one line per check and exits 1 on any miss.
"""
from __future__ import annotations

import argparse
import sys
from collections import Counter
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from .tech.kit_layers import layer

BRIDGE_NM = 250          # tap growth that closes the ring's corner gaps (370 nm) and nothing wider
EDGE_NM = 6000           # logic-side ring: within this distance of the block edge
# the whole routing stack: the block routes over the cells on Metal4/Metal5, so a net may reach its
# label only up there (a Metal1..Metal3 netlister read a VSS-tied dummy ring as unnamed nets)
CONNECT = ["Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4", "Metal5",
           "TopVia1", "TopMetal1"]


@dataclass
class Check:
    name: str
    ok: bool
    detail: str

    def line(self) -> str:
        return f"[{'PASS' if self.ok else 'FAIL'}] {self.name}: {self.detail}"


class Geometry:
    """Flattened layer regions of one top cell."""

    def __init__(self, gds: Path | str, top: str | None = None):
        self.layout = db.Layout()
        self.layout.read(str(gds))
        self.top = self.layout.cell(top) if top else self.layout.top_cell()
        if self.top is None:
            raise ValueError(f"{gds}: no cell {top}")

    def li(self, name: str, purpose: str = "drawing") -> int:
        return self.layout.layer(*layer(name, purpose))

    def region(self, name: str, purpose: str = "drawing") -> db.Region:
        return db.Region(self.top.begin_shapes_rec(self.li(name, purpose))).merged()


def _holes(region: db.Region) -> db.Region:
    """The holes of a region's polygons as filled polygons."""
    out = db.Region()
    for poly in region.each_merged():
        for h in range(poly.holes()):
            out.insert(db.Polygon(list(poly.each_point_hole(h))))
    return out


def check_mos_rings(g: Geometry) -> list[Check]:
    """Check 1 (see module docstring): one result line for NMOS, one for PMOS."""
    activ, nwell, psd, gat = g.region("Activ"), g.region("NWell"), g.region("pSD"), g.region("GatPoly")
    gates = gat & activ
    ptap = (activ & psd) - nwell
    ntap = (activ & nwell) - psd - gat.sized(400)       # n+ in the well away from gates
    out = []
    for kind, gate_set, taps in (("NMOS", gates - nwell, ptap), ("PMOS", gates & nwell, ntap)):
        holes = _holes(taps.sized(BRIDGE_NM).merged())
        n = gate_set.count()
        enclosed = gate_set.inside(holes)
        missing = gate_set - enclosed
        rings = holes.interacting(gate_set).count()
        detail = f"{enclosed.count()}/{n} gates enclosed by {rings} closed {'p' if kind == 'NMOS' else 'n'}-tap rings"
        if missing.count():
            bb = missing.bbox()
            detail += f"; open/missing near ({bb.left / 1e3:.1f}, {bb.bottom / 1e3:.1f}) um"
        out.append(Check(f"{kind} guard rings", n > 0 and missing.count() == 0, detail))
    return out


def _netlister(g: Geometry):
    """A LayoutToNetlist with the routing stack connected and the metal texts as net names."""
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(g.layout, g.top, []))
    regs = {n: l2n.make_layer(g.li(n), n) for n in CONNECT}
    for a, b in zip(CONNECT, CONNECT[1:]):
        l2n.connect(regs[a])
        l2n.connect(regs[a], regs[b])
    for m in ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5"):     # the block's port pins are on Metal5
        txt = l2n.make_text_layer(g.li(m, "text"), f"{m}_txt")
        l2n.connect(regs[m], txt)
    l2n.extract_netlist()
    return l2n, regs


def _net_name(l2n, reg, point: db.Point) -> str | None:
    net = l2n.probe_net(reg, db.DPoint(point.x * 1e-3, point.y * 1e-3))
    return None if net is None else net.expanded_name()


def check_logic_ring(g: Geometry, side: str = "west", l2n=None) -> Check:
    """Check 2: the logic-side p-tap bar exists and is on the VSS net."""
    psd, activ, nwell = g.region("pSD"), g.region("Activ"), g.region("NWell")
    bb = g.top.bbox()
    ptap = (activ & psd) - nwell
    edge = (db.Box(bb.left, bb.bottom, bb.left + EDGE_NM, bb.top) if side == "west"
            else db.Box(bb.right - EDGE_NM, bb.bottom, bb.right, bb.top))
    bars = [p for p in (ptap & db.Region(edge)).each_merged() if p.bbox().height() >= 0.9 * bb.height()]
    if not bars:
        return Check(f"logic-side ({side}) substrate ring", False, "no p-tap bar along the edge")
    l2n, regs = l2n or _netlister(g)
    m1 = g.region("Metal1") & db.Region(bars[0].bbox())
    if m1.is_empty():
        return Check(f"logic-side ({side}) substrate ring", False, "p-tap bar has no Metal1")
    pt = next(m1.each_merged()).bbox().center()
    name = _net_name(l2n, regs["Metal1"], pt)
    ok = name is not None and "VSS" in name.split(",")
    return Check(f"logic-side ({side}) substrate ring", ok,
                 f"bar {bars[0].bbox().height() / 1e3:.1f} um long on net {name}")


@dataclass
class NpnUnit:
    """One npn13G2 device of the layout: its TRANS marker box (dbu), emitter window count, the
    centre of its first (westmost) emitter window, and the net of its base (None if unnamed)."""
    box: db.Box
    nx: int
    emitter: db.Point
    base: str | None = None


def npn_units(g: Geometry) -> list[NpnUnit]:
    """The npn13G2 devices: merged TRANS markers holding emitter windows (the kit LVS's device
    marker ``npn_mk`` is TRANS; one marker per PCell, whatever its Nx)."""
    em = g.region("EmWind")
    out = []
    for mk in g.region("TRANS").each_merged():
        wins = [p.bbox() for p in em.interacting(db.Region(mk)).each_merged()]
        if wins:
            out.append(NpnUnit(mk.bbox(), len(wins), min(wins, key=lambda b: b.left).center()))
    return out


def _base_net(unit: NpnUnit, pins: db.Region, l2n, reg) -> str | None:
    """Net of the base bar: the Metal1 pin right below the unit's first emitter window."""
    c = unit.emitter
    probe = db.Region(db.Box(c.x - 1, c.y - 3000, c.x + 1, c.y))
    below = [p.bbox() for p in pins.interacting(probe).each_merged() if p.bbox().top < c.y]
    if not below:
        return None
    return _net_name(l2n, reg, max(below, key=lambda b: b.top).center())


def netlist_active_npn(netlist: Path, vss: str = "VSS") -> Counter:
    """Nx -> number of npn13G2 devices whose base is not ``vss`` in a CDL/SPICE netlist (``Q c b e
    [s] npn13G2 ... Nx= m=`` lines, and ``X... c b e s npn13G2 Nx=`` calls)."""
    out: Counter = Counter()
    for line in netlist.read_text().splitlines():
        tok = line.split()
        if len(tok) < 4 or tok[0][0].upper() not in "QX" or "npn13G2" not in tok:
            continue
        params = {k.lower(): v for k, v in (t.split("=", 1) for t in tok if "=" in t)}
        if tok[2] != vss:
            out[int(float(params.get("nx", 1)))] += int(float(params.get("m", 1)))
    return out


def check_npn_dummy_ring(g: Geometry, l2n=None, netlist: Path | None = None) -> Check:
    """Check 3: npn devices on a full grid, outer ring = dummies (base on VSS), the active devices
    as in the netlist (per Nx)."""
    units = npn_units(g)
    if not units:
        return Check("npn dummy ring", False, "no npn13G2 device found")
    xs = sorted({u.box.center().x for u in units})
    ys = sorted({u.box.center().y for u in units})
    full = len({(u.box.center().x, u.box.center().y) for u in units}) == len(units) == len(xs) * len(ys)
    pins = g.region("Metal1", "pin")
    l2n, regs = l2n or _netlister(g)
    outer_bad, active = 0, Counter()
    for u in units:
        u.base = _base_net(u, pins, l2n, regs["Metal1"])
        on_vss = u.base is not None and "VSS" in u.base.split(",")
        outer = u.box.center().x in (xs[0], xs[-1]) or u.box.center().y in (ys[0], ys[-1])
        outer_bad += outer and not on_vss
        if not on_vss:
            active[u.nx] += 1
    inner_active = sum(active.values()) - outer_bad
    want = netlist_active_npn(netlist) if netlist is not None and netlist.is_file() else None
    counts_ok = want is not None and active == want
    nx_text = lambda c: ", ".join(f"{n} x Nx={k}" for k, n in sorted(c.items())) or "none"   # noqa: E731
    detail = (f"{len(units)} devices ({sum(u.nx for u in units)} emitters) on a {len(xs)}x{len(ys)} grid "
              f"({'full' if full else 'NOT full'}), {outer_bad} outer devices not dummies, "
              f"{inner_active} active inner devices ({nx_text(active)}); netlist: "
              + (nx_text(want) if want is not None else f"none found ({netlist})"))
    return Check("npn dummy ring", full and not outer_bad and inner_active > 0 and counts_ok, detail)


def check_rings(gds: Path | str, top: str | None = "bias_top", logic_side: str = "west",
                netlist: Path | str | None = None) -> list[Check]:
    """All checks of the module docstring on ``top`` of ``gds``; ``netlist`` (default: the CDL
    beside the GDS) gives check 3 the active npn count."""
    g = Geometry(gds, top)
    net = _netlister(g)
    netlist = Path(netlist) if netlist else Path(gds).with_suffix(".cdl")
    return [*check_mos_rings(g), check_logic_ring(g, logic_side, net), check_npn_dummy_ring(g, net, netlist)]


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("gds")
    ap.add_argument("--top", default="bias_top")
    ap.add_argument("--logic-side", default="west", choices=("west", "east"))
    ap.add_argument("--netlist", default=None, help="CDL with the design's npn13G2 (default: <gds>.cdl)")
    a = ap.parse_args(argv)
    results = check_rings(a.gds, a.top, a.logic_side, a.netlist)
    for r in results:
        print(r.line())
    print("shields: none drawn by the generator, not checked")
    return 0 if all(r.ok for r in results) else 1


if __name__ == "__main__":
    sys.exit(main())

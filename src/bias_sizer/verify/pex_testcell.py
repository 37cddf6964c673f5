"""A small SG13G2 test cell (rppd + lv nmos + ptap1 with metal routing) to prove the RC extraction flow.

Layout is made with ``klayout.db`` placing the kit's ``SG13_dev`` PCells; routing is plain Metal1
plus a long Metal1 feed line on port A so that the extracted netlist has visible wire R and C.
Coordinates are in database units (1 nm).
"""
from __future__ import annotations

import sys
from pathlib import Path

from ..kit.binding import find_kit

CELL = "pextest"
# Port order of the schematic on purpose differs from the order in which the layout pins are made,
# so that the port-order check of pex.extract() is exercised.
PORTS = ("VSS", "A", "G")
FEED_LEN_NM = 60_000      # long Metal1 feed on A (60 um x 0.5 um ~ 120 sq)
FEED_W_NM = 500

# (layer, datatype) pairs from the kit's sg13g2.lyp
L_GATPOLY = (5, 0)
L_CONT = (6, 0)
L_METAL1 = (8, 0)
L_METAL1_PIN = (8, 2)
L_METAL1_TEXT = (8, 25)
# Metal1 .. Metal5 with the vias between them (Via1..Via4), then TopVia1 / TopMetal1
L_STACK = ((8, 0), (19, 0), (10, 0), (29, 0), (30, 0), (49, 0), (50, 0), (66, 0), (67, 0))
L_TOPVIA1 = (125, 0)
L_TOPMETAL1 = (126, 0)
VIA_NM = 190
CMIM_ORIGIN_NM = (-10000, 5000)


def _import_pcells():
    """Make the kit's PCell library importable with the pip ``klayout`` module (kit-notes KLayout)."""
    import klayout.db as db
    py = find_kit().klayout_tech / "python"
    for p in (py, py / "pycell4klayout-api" / "source" / "python"):
        if str(p) not in sys.path:
            sys.path.append(str(p))
    sys.modules.setdefault("pya", db)
    import sg13g2_pycell_lib  # noqa: F401  (registers the SG13_dev library)
    return db


def _box(cell, layout, layer, x1, y1, x2, y2):
    cell.shapes(layout.layer(*layer)).insert(_db().Box(x1, y1, x2, y2))


def _db():
    import klayout.db as db
    return db


def _pin(cell, layout, name, x1, y1, x2, y2):
    """Metal1 pin shape plus label text (8/25) at its centre."""
    db = _db()
    _box(cell, layout, L_METAL1_PIN, x1, y1, x2, y2)
    cell.shapes(layout.layer(*L_METAL1_TEXT)).insert(db.Text(name, db.Trans((x1 + x2) // 2, (y1 + y2) // 2)))


def _via_stack(cell, layout, x, y):
    """Metal1..Metal5 landing pads (x, y lower-left) joined by one 0.19 um via per level."""
    enc = 100
    for layer in L_STACK:
        if layer in ((19, 0), (29, 0), (49, 0), (66, 0)):
            _box(cell, layout, layer, x, y, x + VIA_NM, y + VIA_NM)
        else:
            _box(cell, layout, layer, x - enc, y - enc, x + VIA_NM + enc, y + VIA_NM + enc)


def _add_cmim(top, ly, db):
    """cmim 5 x 5 um between G (top plate) and VSS (bottom plate), both brought down to Metal1."""
    cap = ly.create_cell("cmim", "SG13_dev", {"w": "5u", "l": "5u"})
    cx, cy = CMIM_ORIGIN_NM
    top.insert(db.CellInstArray(cap.cell_index(), db.Trans(cx, cy)))   # Metal5 -600..5600, TopMetal1 -20..5020
    # bottom plate (Metal5) -> VSS: stack in the Metal5 margin left of the MIM, Metal1 to the ptap
    sx, sy = cx - 480, cy + 2000
    _via_stack(top, ly, sx, sy)
    _box(top, ly, L_METAL1, sx - 100, 300, sx + VIA_NM + 100, sy + VIA_NM + 100)
    _box(top, ly, L_METAL1, sx - 100, 300, -1920, 700)
    # top plate (TopMetal1) -> G: TopMetal1 strap right to a Metal5 island, TopVia1, stack, Metal1 to G
    ix1, iy1, ix2, iy2 = cx + 6600, cy + 2100, cx + 7400, cy + 2900
    _box(top, ly, L_TOPMETAL1, cx + 4000, cy + 2000, ix2, iy2 + 100)
    _box(top, ly, L_TOPVIA1, ix1 + 190, iy1 + 190, ix1 + 610, iy1 + 610)
    _box(top, ly, (67, 0), ix1, iy1, ix2, iy2)
    _via_stack(top, ly, ix1 + 300, iy1 + 300)
    _box(top, ly, L_METAL1, ix1, iy1 + 200, 990, iy1 + 600)
    _box(top, ly, L_METAL1, 690, 2290, 990, iy1 + 600)


def build_gds(out_gds: Path, rppd_l_m: float = 10e-6, rppd_w_m: float = 1e-6) -> Path:
    """Write the test cell GDS; returns its path."""
    db = _import_pcells()
    ly = db.Layout()
    ly.dbu = 0.001
    top = ly.create_cell(CELL)
    l_nm = round(rppd_l_m * 1e9)
    res = ly.create_cell("rppd", "SG13_dev", {"w": f"{rppd_w_m * 1e6:g}u", "l": f"{rppd_l_m * 1e6:g}u",
                                               "b": "0", "m": "1"})
    mos = ly.create_cell("nmos", "SG13_dev", {"w": "2u", "l": "1u", "ng": "1"})
    tap = ly.create_cell("ptap1", "SG13_dev", {"w": "1u", "l": "1u"})
    top.insert(db.CellInstArray(mos.cell_index(), db.Trans(0, 0)))        # S x70..230, D x1450..1610
    top.insert(db.CellInstArray(res.cell_index(), db.Trans(3000, 0)))     # terminals y-430..-130, l+130..l+430
    top.insert(db.CellInstArray(tap.cell_index(), db.Trans(-2000, 0)))    # M1 x-1920..-1080, y80..920
    # gate contact above the channel: poly pad, contact, Metal1
    _box(top, ly, L_GATPOLY, 640, 2180, 1040, 2600)
    _box(top, ly, L_CONT, 760, 2360, 920, 2520)
    _box(top, ly, L_METAL1, 690, 2290, 990, 2590)
    _pin(top, ly, "G", 690, 2290, 990, 2590)
    # drain -> rppd bottom terminal (net MID)
    _box(top, ly, L_METAL1, 1450, -430, 1610, 0)
    _box(top, ly, L_METAL1, 1450, -430, 3020, -130)
    # source -> ptap (VSS)
    _box(top, ly, L_METAL1, -1080, 300, 70, 700)
    _pin(top, ly, "VSS", -1920, 80, -1080, 920)
    _add_cmim(top, ly, db)
    # rppd top terminal -> long feed line to pin A
    y_top = l_nm + 130
    _box(top, ly, L_METAL1, 3020, y_top, 3020 + FEED_LEN_NM, y_top + FEED_W_NM)
    x_end = 3020 + FEED_LEN_NM
    _pin(top, ly, "A", x_end - 500, y_top, x_end, y_top + FEED_W_NM)
    out_gds.parent.mkdir(parents=True, exist_ok=True)
    ly.write(str(out_gds))
    return out_gds


def cdl_text(rppd_l_m: float = 10e-6, rppd_w_m: float = 1e-6) -> str:
    """The LVS schematic (CDL) of the test cell, ports in ``PORTS`` order."""
    return "\n".join([
        f".SUBCKT {CELL} {' '.join(PORTS)}",
        "M1 MID G VSS sub! sg13_lv_nmos w=2u l=1u ng=1 m=1",
        f"R1 A MID sub! rppd w={rppd_w_m * 1e6:g}u l={rppd_l_m * 1e6:g}u b=0 m=1",
        "R2 VSS sub! ptap1 A=1p P=4u",
        "C1 G VSS cap_cmim w=5u l=5u m=1",
        ".ENDS",
        ""])


def sim_schematic_text(rppd_l_m: float = 10e-6, rppd_w_m: float = 1e-6) -> str:
    """Pre-layout simulation netlist of the test cell (kit subcircuit instances, no parasitics)."""
    return "\n".join([
        f".SUBCKT {CELL} {' '.join(PORTS)}",
        "XM1 MID G VSS sub sg13_lv_nmos w=2u l=1u ng=1 m=1",
        f"XR1 A MID sub rppd w={rppd_w_m * 1e6:g}u l={rppd_l_m * 1e6:g}u b=0 m=1",
        "XR2 VSS sub ptap1",
        "XC1 G VSS cap_cmim w=5u l=5u m=1",
        f".ENDS {CELL}",
        ""])


def write_testcell(out_dir: Path) -> tuple[Path, Path]:
    """Write ``pextest.gds`` and ``pextest.cdl`` into ``out_dir``; returns (gds, cdl)."""
    out_dir.mkdir(parents=True, exist_ok=True)
    gds = build_gds(out_dir / f"{CELL}.gds")
    cdl = out_dir / f"{CELL}.cdl"
    cdl.write_text(cdl_text())
    return gds, cdl

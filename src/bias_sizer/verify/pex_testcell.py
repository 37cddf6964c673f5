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
PORTS = ("GND", "A", "G")
FEED_LEN_NM = 60_000      # long Metal1 feed on A (60 um x 0.5 um ~ 120 sq)
FEED_W_NM = 500

# (layer, datatype) pairs from the kit's sg13g2.lyp
L_GATPOLY = (5, 0)
L_CONT = (6, 0)
L_METAL1 = (8, 0)
L_METAL1_PIN = (8, 2)
L_METAL1_TEXT = (8, 25)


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
    # source -> ptap (GND)
    _box(top, ly, L_METAL1, -1080, 300, 70, 700)
    _pin(top, ly, "GND", -1920, 80, -1080, 920)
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
        "M1 MID G GND sub! sg13_lv_nmos w=2u l=1u ng=1 m=1",
        f"R1 A MID sub! rppd w={rppd_w_m * 1e6:g}u l={rppd_l_m * 1e6:g}u b=0 m=1",
        "R2 GND sub! ptap1 A=1p P=4u",
        ".ENDS",
        ""])


def write_testcell(out_dir: Path) -> tuple[Path, Path]:
    """Write ``pextest.gds`` and ``pextest.cdl`` into ``out_dir``; returns (gds, cdl)."""
    out_dir.mkdir(parents=True, exist_ok=True)
    gds = build_gds(out_dir / f"{CELL}.gds")
    cdl = out_dir / f"{CELL}.cdl"
    cdl.write_text(cdl_text())
    return gds, cdl

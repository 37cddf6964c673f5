"""Binding to the kit's SG13_dev PCell library (KLayout python PCells) and their pin geometry.

Pins are read from each PCell's own shapes (not hard-coded offsets):
MOS source/drain are the Metal1 strips (left to right, even index = the first S/D of finger 0),
gates the GatPoly fingers; npn13G2 C/B are the Metal1 pin rectangles above/below the emitter,
E the Metal2 pin; rppd/rhigh ends are the two Metal1 pins (PLUS = lower y, MINUS = upper y);
ptap1/ntap1 the Metal1 area; cmim PLUS = TopMetal1 (top plate), MINUS = Metal5 (bottom plate).
"""
from __future__ import annotations

import sys
from dataclasses import dataclass
from functools import lru_cache

import klayout.db as db

from .kit_layers import klayout_tech_dir, layer

DBU_UM = 0.001  # database unit in um (kit standard)
LIB_NAME = "SG13_dev"


@lru_cache(maxsize=1)
def load_pcell_library() -> db.Library:
    """Import the kit's ``sg13g2_pycell_lib`` with the pip klayout module standing in for ``pya``."""
    py = klayout_tech_dir().parent / "python"
    for path in (py, py / "pycell4klayout-api" / "source" / "python"):
        if str(path) not in sys.path:
            sys.path.append(str(path))
    sys.modules.setdefault("pya", db)
    import sg13g2_pycell_lib  # noqa: F401  (registers SG13_dev)
    lib = db.Library.library_by_name(LIB_NAME)
    if lib is None:
        raise RuntimeError("SG13_dev PCell library did not register")
    return lib


def new_layout() -> db.Layout:
    """An empty layout with the kit's database unit, PCell library loaded."""
    load_pcell_library()
    ly = db.Layout()
    ly.dbu = DBU_UM
    return ly


def um(value: float) -> int:
    """um -> database units (rounded to the 1 nm grid)."""
    return int(round(value / DBU_UM))


def si_to_param(value_m: float) -> str:
    """SI length (m) -> kit PCell string such as ``'2u'`` (nm resolution)."""
    return f"{round(value_m * 1e6, 3):g}u"


def pcell(ly: db.Layout, name: str, params: dict) -> db.Cell:
    """A (cached) SG13_dev PCell variant, e.g. ``pcell(ly, 'nmos', {'w': '2u', 'l': '1u', 'ng': 2})``."""
    cell = ly.create_cell(name, LIB_NAME, {k: (str(v) if not isinstance(v, str) else v) for k, v in params.items()})
    if cell is None:
        raise ValueError(f"PCell {name} {params} could not be created")
    return cell


@dataclass(frozen=True)
class PinRect:
    """A pin shape of a cell: layer name and box (dbu) in the cell's coordinates."""
    layer: str
    box: db.Box

    def moved(self, trans: db.Trans) -> "PinRect":
        return PinRect(self.layer, self.box.transformed(trans))


def _boxes(cell: db.Cell, lname: str, purpose: str = "drawing") -> list[db.Box]:
    ly = cell.layout()
    li = ly.find_layer(*layer(lname, purpose))
    if li is None:
        return []
    out = []
    it = cell.begin_shapes_rec(li)
    while not it.at_end():
        shape = it.shape()
        if not shape.is_text():
            out.append(shape.bbox().transformed(it.trans()))
        it.next()
    return out


def _merged(boxes: list[db.Box]) -> list[db.Box]:
    region = db.Region()
    for b in boxes:
        region.insert(b)
    return sorted((p.bbox() for p in region.merged().each()), key=lambda b: (b.left, b.bottom))


def device_pins(cell: db.Cell, kind: str) -> dict[str, list[PinRect]]:
    """Named pin rectangles of a kit PCell of type ``kind`` (see module docstring)."""
    if kind in ("nmos", "pmos"):
        sd = [PinRect("Metal1", b) for b in _merged(_boxes(cell, "Metal1"))]
        gates = [PinRect("GatPoly", b) for b in _merged(_boxes(cell, "GatPoly"))]
        act = _merged(_boxes(cell, "Activ"))
        return {"SD": sd, "G": gates, "ACT": [PinRect("Activ", act[0])]}
    if kind == "npn13G2":
        m1 = sorted(_boxes(cell, "Metal1", "pin"), key=lambda b: b.bottom)
        m2 = _boxes(cell, "Metal2", "pin")
        return {"B": [PinRect("Metal1", m1[0])], "C": [PinRect("Metal1", m1[-1])],
                "E": [PinRect("Metal2", m2[0])]}
    if kind in ("rppd", "rhigh", "rsil"):
        m1 = sorted(_merged(_boxes(cell, "Metal1", "pin")), key=lambda b: b.bottom)
        return {"PLUS": [PinRect("Metal1", m1[0])], "MINUS": [PinRect("Metal1", m1[-1])]}
    if kind in ("ptap1", "ntap1"):
        return {"TAP": [PinRect("Metal1", b) for b in _merged(_boxes(cell, "Metal1"))]}
    if kind == "cmim":
        # kit LVS: first CDL terminal = mim_top (TopMetal1), second = mim_btm (Metal5); not swappable
        return {"PLUS": [PinRect("TopMetal1", _merged(_boxes(cell, "TopMetal1"))[0])],
                "MINUS": [PinRect("Metal5", _merged(_boxes(cell, "Metal5"))[0])]}
    raise KeyError(f"no pin reader for PCell kind {kind}")

"""(e) Substrate-tap ring (ptap1 PCells) round a region, or a tap bar on one chosen 'logic side'."""
from __future__ import annotations

import klayout.db as db

from ..tech.kit_layers import layer
from ..tech.pcells import si_to_param
from ..tech.rules import rule_um
from . import cdl
from .draw import Canvas

SIDES = ("bottom", "top", "left", "right")


def ring_rects(inner: db.Box, width_nm: int, gap_nm: int, sides=SIDES) -> list[tuple[str, db.Box]]:
    """Tap rectangles (Activ) of a ring ``gap_nm`` outside ``inner``; left/right full height,
    top/bottom between them with an Activ-space (Act_b) gap at the corners so each is one ptap1."""
    # corner gap: pSD space (pSD_b) plus the PCell's pSD overhang on both taps (pSD_c1), >= Act_b
    gap_um = max(rule_um("Act_b"), rule_um("pSD_b") + 2 * rule_um("pSD_c1"))
    corner = int(-(-round(gap_um * 1000) // 10)) * 10
    o = inner.enlarged(gap_nm, gap_nm)
    rects = []
    x0, x1 = o.left - width_nm, o.right + width_nm
    for side in sides:
        if side == "left":
            rects.append((side, db.Box(x0, o.bottom - width_nm, o.left, o.top + width_nm)))
        elif side == "right":
            rects.append((side, db.Box(o.right, o.bottom - width_nm, x1, o.top + width_nm)))
        else:
            xa = o.left + (corner if "left" in sides else -width_nm)
            xb = o.right - (corner if "right" in sides else -width_nm)
            y = o.bottom - width_nm if side == "bottom" else o.top
            rects.append((side, db.Box(xa, y, xb, y + width_nm)))
    return rects


def add_tap_ring(cv: Canvas, inner: db.Box, net: str, width_nm: int = 600, gap_nm: int = 1000,
                 sides=SIDES, kind: str = "ptap1", well: str = cdl.SUB) -> list[str]:
    """Place ptap1 (or ntap1) PCells as a ring; tie them with Metal1 bridges; label ``net``.

    Returns the CDL lines of the tap devices (each PCell is a device for the kit LVS); ``well`` is
    the CDL net of the tapped body (``sub!`` for ptap1, the NWell net for ntap1).
    """
    lines, boxes = [], []
    # snap the enclosed box outward to 10 nm (PCell outlines may end on odd 5 nm steps)
    inner = db.Box(inner.left - inner.left % 10, inner.bottom - inner.bottom % 10,
                   inner.right + (-inner.right) % 10, inner.top + (-inner.top) % 10)
    for i, (side, r) in enumerate(ring_rects(inner, width_nm, gap_nm, sides)):
        w_m, l_m = r.width() * 1e-9, r.height() * 1e-9
        cv.place(kind, {"w": si_to_param(w_m), "l": si_to_param(l_m)}, r.left, r.bottom, {}, f"T{side}")
        lines.append(cdl.tap(f"tap_{side}", net, w_m, l_m, model=kind, well=well))
        boxes.append(r)
    m1 = db.Region()
    for r in boxes:
        m1.insert(r.enlarged(-80, -80))
    if len(boxes) > 1:  # Metal1 bridges across the corner gaps
        for r in boxes:
            if r.width() > r.height():
                m1.insert(db.Box(r.left - 600, r.bottom + 80, r.right + 600, r.top - 80))
    for poly in m1.merged().each():
        cv.cell.shapes(cv.layout.layer(*layer("Metal1"))).insert(poly)
    cv.label(net, "Metal1", boxes[0].enlarged(-80, -80))
    for r in boxes:
        from .draw import PinRef
        cv.pins.append(PinRef(net, "Metal1", r.enlarged(-80, -80)))
    return lines

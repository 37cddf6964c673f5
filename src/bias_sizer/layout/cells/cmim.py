"""(c) MIM capacitor ``cap_cmim`` (w x l) with labelled pins.

The MIM sits between Metal5 (bottom electrode) and TopMetal1 (top electrode). The kit LVS class
has terminals ``mim_top`` (first CDL node) and ``mim_btm`` (second) and does NOT swap them, so
the CDL line ``C plus minus cap_cmim w= l= m=1`` means PLUS = TopMetal1, MINUS = Metal5 (as read
by :func:`bias_sizer.layout.tech.pcells.device_pins`). Put the quiet/reference node on TopMetal1
only if the Metal5 plate's larger substrate capacitance belongs on the other node. Labels go on Metal5.text and
TopMetal1.text over the plates (both read by the kit LVS); the caller routes from there.
"""
from __future__ import annotations

from dataclasses import dataclass

import klayout.db as db

from ..tech.pcells import si_to_param
from . import cdl
from .draw import Canvas


@dataclass(frozen=True)
class CmimSpec:
    """Capacitor parameters (SI): MIM width/length (m) and the two pin nets."""
    name: str = "cmim"
    w_m: float = 10e-6
    l_m: float = 10e-6
    plus_net: str = "PLUS"     # TopMetal1 (top plate)
    minus_net: str = "MINUS"   # Metal5 (bottom plate)


def cmim(spec: CmimSpec) -> tuple[Canvas, str]:
    """Draw the capacitor; returns (canvas, CDL text)."""
    cv = Canvas(spec.name)
    dev = cv.place("cmim", {"w": si_to_param(spec.w_m), "l": si_to_param(spec.l_m)}, 0, 0,
                   {"PLUS": spec.plus_net, "MINUS": spec.minus_net}, "C0")
    for pname, net in (("PLUS", spec.plus_net), ("MINUS", spec.minus_net)):
        pin = dev["pins"][pname]
        c = pin.box.center()
        # TopMetal1 label at the centre; Metal5 label on the plate's left margin (outside the MIM)
        cv.label(net, pin.layer, db.Box(c.x - 500, c.y - 500, c.x + 500, c.y + 500)
                 if pin.layer == "TopMetal1" else db.Box(pin.box.left, pin.box.bottom, pin.box.left + 500, pin.box.top))
    line = cdl.cmim("C0", spec.plus_net, spec.minus_net, spec.w_m, spec.l_m)
    return cv, cdl.subckt(spec.name, [spec.plus_net, spec.minus_net], [line])

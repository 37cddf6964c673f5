"""laygo2 technology for SG13G2, built by code from the kit's rule table.

Units inside laygo2 are database units (1 nm). Grids:

* ``placement``: 5 nm placement grid (kit manufacturing grid) for PCell instances.
* ``route_m1m2``: Metal1 vertical / Metal2 horizontal; ``route_m2m3``: Metal2 horizontal /
  Metal3 vertical; ``route_m3m4``, ``route_m4m5`` likewise. Pitches are
  width + space of the kit rules rounded up to the 10 nm grid, and never below the via pitch
  (via size + via space), so a via may sit on every crossing.

Vias are ``NativeInstanceTemplate`` with cellname ``via<n>`` (n = lower metal index); they are
realised by :func:`bias_sizer.layout.cells.draw.via_stack` from the rule values in :func:`via_spec`.
"""
from __future__ import annotations

import math
from dataclasses import dataclass
from functools import lru_cache

import numpy as np
from laygo2.object.grid import CircularMapping as CM
from laygo2.object.grid import CircularMappingArray as CMA
from laygo2.object.grid import OneDimGrid, PlacementGrid, RoutingGrid
from laygo2.object.template import NativeInstanceTemplate

from .rules import rule_um

GRID_NM = 5  # manufacturing grid (nm)


def snap_up_nm(value_um: float, step_nm: int = 10) -> int:
    """um -> nm rounded up to ``step_nm``."""
    return int(math.ceil(round(value_um * 1000, 3) / step_nm) * step_nm)


@dataclass(frozen=True)
class MetalSpec:
    """Width / space / pitch (nm) of one routing metal."""
    name: str
    width_nm: int
    space_nm: int
    pitch_nm: int


@dataclass(frozen=True)
class ViaSpec:
    """Cut size/space and metal enclosures (nm) of one via (Via<n> between Metal<n> and Metal<n+1>)."""
    name: str
    lower: str
    upper: str
    size_nm: int
    space_nm: int
    enc_lower_nm: int      # side enclosure by lower metal
    enc_lower_end_nm: int  # end-of-line enclosure by lower metal (at least on one axis)
    enc_upper_nm: int
    enc_upper_end_nm: int


def metal_spec(index: int) -> MetalSpec:
    """Metal<index> (1..5) width/space from rules M1_a/M1_b, Mn_a/Mn_b; pitch also fits a via per track."""
    w, s = (rule_um("M1_a"), rule_um("M1_b")) if index == 1 else (rule_um("Mn_a"), rule_um("Mn_b"))
    via = via_spec(1)
    # pitch = max(wire width + space, via landing (size + 2 end enclosures) + space)
    land = via.size_nm + 2 * via.enc_lower_end_nm
    pitch = max(snap_up_nm(w + s), land + snap_up_nm(s))
    return MetalSpec(f"Metal{index}", snap_up_nm(w, GRID_NM), snap_up_nm(s, GRID_NM), pitch)


def via_spec(index: int) -> ViaSpec:
    """Via<index> (1..4): V1_* rules for Via1, Vn_* for Via2..4; metal end enclosure V*_c1."""
    p = "V1" if index == 1 else "Vn"
    return ViaSpec(f"Via{index}", f"Metal{index}", f"Metal{index + 1}",
                   snap_up_nm(rule_um(f"{p}_a"), GRID_NM), snap_up_nm(rule_um(f"{p}_b"), GRID_NM),
                   snap_up_nm(rule_um(f"{p}_c"), GRID_NM), snap_up_nm(rule_um(f"{p}_c1"), GRID_NM),
                   snap_up_nm(rule_um("Vn_c"), GRID_NM), snap_up_nm(rule_um("Vn_c1"), GRID_NM))


def contact_pitch_nm() -> int:
    """PCell contact pitch: contact size Cnt_a + space Cnt_b (0.34 um)."""
    return snap_up_nm(rule_um("Cnt_a") + rule_um("Cnt_b"), GRID_NM)


def _routing_grid(lower: int, vertical_lower: bool, span_tracks: int = 1) -> RoutingGrid:
    """A laygo2 routing grid between Metal<lower> and Metal<lower+1>."""
    lo, hi = metal_spec(lower), metal_spec(lower + 1)
    v, h = (lo, hi) if vertical_lower else (hi, lo)
    pitch_v = max(v.pitch_nm, hi.pitch_nm if v is lo else lo.pitch_nm)
    pitch_h = pitch_v
    gv = OneDimGrid(name=f"g{lower}v", scope=[0, pitch_v], elements=[0])
    gh = OneDimGrid(name=f"g{lower}h", scope=[0, pitch_h], elements=[0])
    via = NativeInstanceTemplate(libname="sg13g2_vias", cellname=f"via{lower}")
    lay = lambda m: CM([[m.name, "drawing"]], dtype=object)  # noqa: E731
    pin = lambda m: CM([[m.name, "pin"]], dtype=object)  # noqa: E731
    ext = via_spec(lower).size_nm // 2 + via_spec(lower).enc_lower_end_nm
    return RoutingGrid(name=f"route_m{lower}m{lower + 1}", vgrid=gv, hgrid=gh,
                       vwidth=CM([v.width_nm]), hwidth=CM([h.width_nm]),
                       vextension=CM([ext]), hextension=CM([ext]),
                       vlayer=lay(v), hlayer=lay(h), pin_vlayer=pin(v), pin_hlayer=pin(h),
                       viamap=CMA(elements=[[via]], dtype=object),
                       xcolor=CM([None], dtype=object), ycolor=CM([None], dtype=object),
                       primary_grid="horizontal", vextension0=CM([ext]), hextension0=CM([ext]))


@dataclass
class Sg13Tech:
    """The grids of the technology, by name (laygo2 objects)."""
    placement: PlacementGrid
    routing: dict

    def grid(self, name: str):
        return self.placement if name == "placement" else self.routing[name]


@lru_cache(maxsize=1)
def get_tech() -> Sg13Tech:
    """Build the placement grid and the Metal1..Metal5 routing grids."""
    g = OneDimGrid(name="pg", scope=[0, GRID_NM], elements=[0])
    placement = PlacementGrid(name="placement", vgrid=g, hgrid=g)
    routing = {
        "route_m1m2": _routing_grid(1, vertical_lower=True),
        "route_m2m3": _routing_grid(2, vertical_lower=False),
        "route_m3m4": _routing_grid(3, vertical_lower=True),
        "route_m4m5": _routing_grid(4, vertical_lower=False),
    }
    return Sg13Tech(placement, routing)

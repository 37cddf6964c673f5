"""SG13G2 layout technology built by code from the kit (layers, rules, grids, PCell templates)."""
from .kit_layers import layer_map, layer
from .rules import rules, rule_um
from .pcells import new_layout, pcell, PinRect, device_pins

from .grids import Sg13Tech, get_tech, metal_spec, via_spec, contact_pitch_nm

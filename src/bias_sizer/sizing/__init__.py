"""Sizing: hand equations (design.py) and the ngspice trim plus entry points (refine.py)."""
from .design import Design, hand_design
from .refine import size_design, write_netlist, netlist_text

__all__ = ["Design", "hand_design", "size_design", "write_netlist", "netlist_text"]

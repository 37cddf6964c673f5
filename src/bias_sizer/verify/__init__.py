"""DRC and LVS wrappers around the kit's KLayout decks, returning real counts."""
from .drc import DrcResult, run_drc
from .lvs import LvsResult, run_lvs

"""DRC rule values read from the kit's DRC deck table
``libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json`` (values in um).

Rule names are the deck's, e.g. ``M1_a`` (Metal1 min width), ``M1_b`` (Metal1 space),
``V1_a`` (Via1 size), ``V1_c1`` (Metal1 end enclosure of Via1), ``Cnt_a`` (contact size).
"""
from __future__ import annotations

import json
from functools import lru_cache

from .kit_layers import klayout_tech_dir


@lru_cache(maxsize=1)
def rules() -> dict[str, float]:
    """All numeric DRC rule values (um) from the deck's default table."""
    path = klayout_tech_dir() / "drc" / "rule_decks" / "sg13g2_tech_default.json"
    table = json.loads(path.read_text())["drc_rules"]
    return {k: float(v) for k, v in table.items() if isinstance(v, (int, float))}


def rule_um(name: str) -> float:
    """One rule value in um (KeyError if the deck has no such rule)."""
    return rules()[name]

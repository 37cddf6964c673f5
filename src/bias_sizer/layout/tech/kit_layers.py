"""Layer map parsed from the kit's ``libs.tech/klayout/tech/sg13g2.lyp``.

``layer_map()['Metal1.drawing'] == (8, 0)``; ``layer('Metal1')`` is the drawing purpose,
``layer('Metal1', 'pin')`` another purpose.
"""
from __future__ import annotations

import xml.etree.ElementTree as ET
from functools import lru_cache
from pathlib import Path

from ...kit.binding import find_kit


def klayout_tech_dir() -> Path:
    """The kit's ``libs.tech/klayout/tech`` folder."""
    return find_kit().root / "libs.tech" / "klayout" / "tech"


@lru_cache(maxsize=1)
def layer_map() -> dict[str, tuple[int, int]]:
    """Map ``Name.purpose`` -> (GDS layer, datatype), read from ``sg13g2.lyp``."""
    tree = ET.parse(klayout_tech_dir() / "sg13g2.lyp")
    table: dict[str, tuple[int, int]] = {}
    for prop in tree.getroot().iter("properties"):
        name, source = prop.findtext("name"), prop.findtext("source")
        if not name or not source or "/" not in source:
            continue
        lay, dt = source.split("@")[0].strip().split("/")
        table[name.strip()] = (int(lay), int(dt))
    return table


def layer(name: str, purpose: str = "drawing") -> tuple[int, int]:
    """(layer, datatype) of ``name.purpose``; KeyError names the missing entry."""
    key = f"{name}.{purpose}"
    try:
        return layer_map()[key]
    except KeyError as exc:
        raise KeyError(f"layer {key} not in sg13g2.lyp") from exc

"""Area of the trim DACs until they are drawn (issue 15: their layout follows in a later issue).

The drawn block is the one without the DACs (sizing/refine.py DRAWN_NETLIST). The DACs add, over
it: the R4 ladder's segments beyond the drawn R4 chain, and the switches and code inverters. Each is
costed at the footprint its kind takes in the drawn layout (``bias_top.layout.json``: an rppd
segment occupies its body plus RPPD_PAD_UM across and RPPD_HEAD_UM along; a small MOS its W, L plus
MOS_PAD_UM), times the drawn block's own packing (its bounding box over the sum of its device
footprints). The area row prints the drawn box plus this, marked as an estimate.
"""
from __future__ import annotations

import json
import re
from pathlib import Path

RPPD_PAD_UM = 0.82    # across: the drawn R4 segments (W 0.69 um) sit on a 1.51 um pitch
RPPD_HEAD_UM = 1.22   # along: contact heads (the drawn 27.09 um segments are 28.31 um long)
MOS_PAD_UM = (0.68, 0.36)   # the drawn power-down switches (W 0.5, L 0.5 um) occupy 1.18 x 0.86 um
_RES = re.compile(r"^(XR4F?_\d+)\s+\S+\s+\S+\s+\S+\s+\S+\s+w=([\d.]+)u\s+l=([\d.]+)u", re.IGNORECASE)
_MOS = re.compile(r"^(XT[IV]\d\S*|XINV_TRIM\S*)\s+(?:\S+\s+){5}w=([\d.]+)u\s+l=([\d.]+)u", re.IGNORECASE)


def _res_um2(w: float, l: float) -> float:
    return (w + RPPD_PAD_UM) * (l + RPPD_HEAD_UM)


def _mos_um2(w: float, l: float) -> float:
    return (w + MOS_PAD_UM[0]) * (l + MOS_PAD_UM[1])


def device_footprint_um2(text: str) -> tuple[float, float]:
    """(R4 resistors, trim MOS) footprints (um^2) of a bias_top netlist text."""
    res = sum(_res_um2(float(m.group(2)), float(m.group(3))) for m in map(_RES.match, text.splitlines()) if m)
    mos = sum(_mos_um2(float(m.group(2)), float(m.group(3))) for m in map(_MOS.match, text.splitlines()) if m)
    return res, mos


def packing(layout_json: Path, area_um2: float) -> float:
    """The drawn block's bounding box over the sum of its device footprints (caps and taps, which sit
    over or around devices, not counted)."""
    devs = json.loads(Path(layout_json).read_text())["devices"]
    total = sum((d["bbox"][2] - d["bbox"][0]) * (d["bbox"][3] - d["bbox"][1]) * 1e-6
                for d in devs if d["kind"] not in ("cmim", "ptap1", "ntap1"))
    return area_um2 / total


def dac_estimate_mm2(drawn_text: str, dac_text: str, layout_json: Path, drawn_area_mm2: float) -> dict:
    """The DACs' area over the drawn block (mm^2), and how it was reached."""
    r_drawn, _ = device_footprint_um2(drawn_text)
    r_dac, mos = device_footprint_um2(dac_text)
    k = packing(layout_json, drawn_area_mm2 * 1e6)
    extra_um2 = k * (max(0.0, r_dac - r_drawn) + mos)
    return {"dac_mm2": extra_um2 * 1e-6, "ladder_extra_um2": r_dac - r_drawn, "mos_um2": mos, "packing": k}

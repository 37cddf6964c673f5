"""Where the block's area went: each generator cell's outline (its devices and rings, from
``bias_top.layout.json``) summed per cell group, and the rest of the bounding box (routing, the
gaps between cells and the logic-side ring).

Groups: the npn array, the resistor arrays, the R4 trim ladder (the resistor array with taps), the
MOS rows, the trim DACs' switch cells, the capacitors (drawn over other cells: their area is not
added) and routing. Figures in um^2 and as a share of the bounding box.
"""
from __future__ import annotations

GROUPS = ("npn array", "resistor arrays", "R4 array (the trim ladder)", "MOS rows", "trim DAC switch cells",
          "capacitors (over other cells)", "logic-side ring", "routing and gaps")


def cell_outlines_um2(devices: list[dict]) -> dict[str, float]:
    """Area (um^2) of each cell's outline: the bounding box of its devices (rings included)."""
    boxes: dict[str, list[int]] = {}
    for d in devices:
        x0, y0, x1, y1 = d["bbox"]
        b = boxes.setdefault(d["inst"], [x0, y0, x1, y1])
        b[:] = [min(b[0], x0), min(b[1], y0), max(b[2], x1), max(b[3], y1)]
    return {inst: (b[2] - b[0]) * (b[3] - b[1]) * 1e-6 for inst, b in boxes.items()}


def group_of(inst: str, ladders: set) -> str:
    """The cell group of a generator cell (by its instance name, as plan_block names them)."""
    if inst == "qarr":
        return "npn array"
    if inst.startswith("cmos"):
        return "trim DAC switch cells"
    if inst.startswith("res"):
        return "R4 array (the trim ladder)" if inst in ladders else "resistor arrays"
    if inst.startswith("mos"):
        return "MOS rows"
    if inst.startswith("cap_"):
        return "capacitors (over other cells)"
    raise ValueError(f"area: cell {inst} belongs to no group")


def area_table(info: dict) -> dict[str, float]:
    """Area (um^2) per group of a layout info (``layout_info``: devices, bbox_nm, ladders,
    logic_ring); 'routing and gaps' is the bounding box less every cell outline and the ring.
    Raises ValueError when the info lacks what the table needs."""
    for key in ("devices", "bbox_nm", "logic_ring"):
        if key not in info:
            raise ValueError(f"area: layout info has no '{key}'")
    ladders = set(info.get("ladders", []))
    out = {g: 0.0 for g in GROUPS}
    for inst, a in cell_outlines_um2(info["devices"]).items():
        out[group_of(inst, ladders)] += a
    r = info["logic_ring"]
    out["logic-side ring"] = (r[2] - r[0]) * (r[3] - r[1]) * 1e-6
    x0, y0, x1, y1 = info["bbox_nm"]
    total = (x1 - x0) * (y1 - y0) * 1e-6
    placed = sum(v for g, v in out.items() if g != "capacitors (over other cells)")
    out["routing and gaps"] = total - placed
    out["bounding box"] = total
    return out


def format_area_table(after: dict[str, float], before: dict[str, float] | None = None,
                      names: tuple[str, str] = ("before", "after")) -> str:
    """Markdown table of :func:`area_table` results (one column, or before and after)."""
    total = after["bounding box"]
    if before is None:
        lines = ["| cell group | um^2 | share of the box |", "|---|---|---|"]
        lines += [f"| {g} | {after[g]:.0f} | {after[g] / total:.1%} |" for g in GROUPS]
        lines.append(f"| **bounding box** | **{total:.0f}** ({total * 1e-6:.5f} mm^2) | 100 % |")
        return "\n".join(lines)
    lines = [f"| cell group | {names[0]}, um^2 | {names[1]}, um^2 | change, um^2 |", "|---|---|---|---|"]
    lines += [f"| {g} | {before[g]:.0f} | {after[g]:.0f} | {after[g] - before[g]:+.0f} |" for g in GROUPS]
    b = before["bounding box"]
    lines.append(f"| **bounding box** | **{b:.0f}** ({b * 1e-6:.5f} mm^2) | **{total:.0f}** ({total * 1e-6:.5f} mm^2) "
                 f"| {total - b:+.0f} |")
    return "\n".join(lines)

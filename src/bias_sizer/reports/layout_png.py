"""A small PNG of the generated block: every placed device coloured by kind, each generator cell
outlined and named, the block bounding box and area in the title (from ``bias_top.layout.json``,
which the layout step writes beside the GDS; the GDS itself is never committed).

    python -m bias_sizer.reports.layout_png build/layout/bias_top.layout.json docs/bias_top_layout.png
"""
from __future__ import annotations

import json
import sys
from pathlib import Path

COLOURS = {"npn13G2": "#4c9f70", "rppd": "#b07aa1", "rhigh": "#9c6ade", "rsil": "#d4a6c8",
           "nmos": "#e15759", "pmos": "#4e79a7", "cmim": "#9aa0a6", "ptap1": "#f2b447", "ntap1": "#76b7b2"}


def cell_boxes(devices: list[dict]) -> dict[str, list[float]]:
    """Bounding box (um) of each generator cell from its devices' boxes (nm)."""
    out: dict[str, list[float]] = {}
    for d in devices:
        x0, y0, x1, y1 = (v / 1000 for v in d["bbox"])
        b = out.setdefault(d["inst"], [x0, y0, x1, y1])
        b[:] = [min(b[0], x0), min(b[1], y0), max(b[2], x1), max(b[3], y1)]
    return out


def area_by_kind(devices: list[dict]) -> dict[str, float]:
    """Drawn device area (um^2) per device kind: what the block spends its area on."""
    out: dict[str, float] = {}
    for d in devices:
        x0, y0, x1, y1 = d["bbox"]
        out[d["kind"]] = out.get(d["kind"], 0.0) + (x1 - x0) * (y1 - y0) / 1e6
    return out


def plot(info_path: Path, png_path: Path, title: str = "bias_top") -> Path:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.patches import Rectangle
    info = json.loads(Path(info_path).read_text())
    devs = info["devices"]
    cells = cell_boxes(devs)
    boxes = list(cells.values())
    if info.get("logic_ring"):   # the logic-side tap bar lies outside every cell but inside the block
        boxes.append([v / 1000 for v in info["logic_ring"]])
    xs = [b[0] for b in boxes] + [b[2] for b in boxes]
    ys = [b[1] for b in boxes] + [b[3] for b in boxes]
    bbox = info.get("bbox_um") or [min(xs), min(ys), max(xs), max(ys)]
    fig, ax = plt.subplots(figsize=(6.2, 6.2), dpi=90)
    for d in devs:
        x0, y0, x1, y1 = (v / 1000 for v in d["bbox"])
        ax.add_patch(Rectangle((x0, y0), x1 - x0, y1 - y0, lw=0, color=COLOURS.get(d["kind"], "#cccccc"),
                               alpha=0.85))
    for name, (x0, y0, x1, y1) in cells.items():
        ax.add_patch(Rectangle((x0, y0), x1 - x0, y1 - y0, fill=False, lw=0.6, ec="black"))
        ax.text(x0 + 0.5, y1 - 0.5, name, fontsize=5, va="top")
    ax.add_patch(Rectangle((bbox[0], bbox[1]), bbox[2] - bbox[0], bbox[3] - bbox[1], fill=False, lw=1.2,
                           ec="red"))
    area = (bbox[2] - bbox[0]) * (bbox[3] - bbox[1]) / 1e6
    ax.set_title(f"{title}: {bbox[2] - bbox[0]:.1f} x {bbox[3] - bbox[1]:.1f} um = {area:.4f} mm2", fontsize=8)
    ax.set_xlim(bbox[0] - 2, bbox[2] + 2)
    ax.set_ylim(bbox[1] - 2, bbox[3] + 2)
    ax.set_aspect("equal")
    ax.tick_params(labelsize=6)
    handles = [Rectangle((0, 0), 1, 1, color=c) for k, c in COLOURS.items() if any(d["kind"] == k for d in devs)]
    labels = [k for k in COLOURS if any(d["kind"] == k for d in devs)]
    ax.legend(handles, labels, fontsize=5, loc="lower right")
    png_path = Path(png_path)
    png_path.parent.mkdir(parents=True, exist_ok=True)
    fig.tight_layout()
    fig.savefig(png_path)
    plt.close(fig)
    return png_path


if __name__ == "__main__":  # pragma: no cover
    print(plot(Path(sys.argv[1]), Path(sys.argv[2])))

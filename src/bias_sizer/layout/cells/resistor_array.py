"""(b) Interdigitated poly-resistor arrays: unit segments side by side, each resistor a series
chain connected on Metal1 stubs / Metal2 tracks, dummies at both ends.

``pattern`` is one letter per column, e.g. ``"DABABABAD"``: ``D`` = dummy (both ends on
``dummy_net``), any other letter = a segment of that resistor, chained left to right.
Resistor ``X`` has terminals ``X1`` (chain start) and ``X2`` (chain end); the internal
nodes are ``X_n<k>``.
"""
from __future__ import annotations

from dataclasses import dataclass

from ..tech.grids import get_tech
from ..tech.pcells import si_to_param
from ..tech.rules import rule_um
from . import cdl
from .draw import Canvas, route_channel, snap_up, tie_track
from .tap_ring import add_tap_ring


@dataclass(frozen=True)
class ResArraySpec:
    """Parameters (SI): unit segment w/l (m), model, pattern, extra spacing, dummy net, tap net."""
    name: str = "res_array"
    model: str = "rppd"
    w_m: float = 1e-6
    l_m: float = 5e-6
    pattern: str = "DAAAAD"
    space_m: float | None = None   # body-to-body spacing; None = SalBlock space rule (Sal_b)
    dummy_net: str = "VSS"
    tap_net: str | None = "VSS"    # ptap1 ring net; None = no ring


def segment_nets(spec: ResArraySpec) -> list[tuple[str, str, str]]:
    """Per column (tag, bottom net, top net) following the series chains."""
    counts = {ch: spec.pattern.count(ch) for ch in set(spec.pattern) if ch != "D"}
    seen = {ch: 0 for ch in counts}
    node = lambda ch, k: f"{ch}1" if k == 0 else (f"{ch}2" if k == counts[ch] else f"{ch}_n{k}")  # noqa: E731
    out = []
    for col, ch in enumerate(spec.pattern):
        if ch == "D":
            out.append((f"D{col}", spec.dummy_net, spec.dummy_net))
            continue
        k = seen[ch]
        seen[ch] += 1
        a, b = node(ch, k), node(ch, k + 1)
        out.append((f"{ch}{k}", a, b) if k % 2 == 0 else (f"{ch}{k}", b, a))
    return out


def ports(spec: ResArraySpec) -> list[str]:
    names = sorted({ch for ch in spec.pattern if ch != "D"})
    extra = sorted({spec.dummy_net} | ({spec.tap_net} if spec.tap_net else set()))
    return [p for ch in names for p in (f"{ch}1", f"{ch}2")] + extra




def res_array(spec: ResArraySpec) -> tuple[Canvas, str]:
    """Draw the array; returns (canvas, CDL text). Column pitch is a multiple of the m1m2 pitch."""
    cv = Canvas(spec.name)
    pitch = int(get_tech().routing["route_m1m2"].vgrid.range[1])
    w_nm, l_nm = round(spec.w_m * 1e9), round(spec.l_m * 1e9)
    sal_ext = round(rule_um("Sal_c") * 1000)  # SalBlock overhang of the PCell body (bbox growth)
    space = round((spec.space_m if spec.space_m is not None else rule_um("Sal_b") * 1e-6) * 1e9)
    col = w_nm + 2 * sal_ext + space
    col = snap_up(col, pitch) if spec.space_m is None else col
    params = {"w": si_to_param(spec.w_m), "l": si_to_param(spec.l_m), "b": "0", "ps": "0.18u", "m": "1"}
    for i, (tag, bot, top) in enumerate(segment_nets(spec)):
        x = i * col - w_nm // 2  # body centre on the routing grid
        cv.place(spec.model, params, x, 0, {"PLUS": bot, "MINUS": top}, tag)
    bot_pins = [p for p in cv.pins if p.box.top < 0]
    top_pins = [p for p in cv.pins if p.box.bottom > 0]
    tracks = [route_channel(cv, bot_pins, "bottom", min(p.box.bottom for p in bot_pins)),
              route_channel(cv, top_pins, "top", max(p.box.top for p in top_pins))]
    for net in ports(spec):
        if net == spec.tap_net and net != spec.dummy_net:
            continue
        pin = next(p for p in cv.pins if p.net == net)
        cv.label(net, pin.layer, pin.box)
    lines = []
    if spec.tap_net:
        bbox = cv.cell.bbox()
        lines = add_tap_ring(cv, bbox, spec.tap_net, gap_nm=700, sides=("left", "right"))
        for chan in tracks:  # tie the tap-net / dummy-net tracks to both ring bars
            for net, y in chan.items():
                if net in (spec.tap_net, spec.dummy_net):
                    tie_track(cv, y, bbox.center().x, bbox.left - 700 - 300)   # bar: gap 700, width 600
                    tie_track(cv, y, bbox.center().x, bbox.right + 700 + 300)
    body = [cdl.res(tag, bot, top, spec.model, spec.w_m, spec.l_m) for tag, bot, top in segment_nets(spec)]
    text = cdl.subckt(spec.name, ports(spec), body + lines)
    return cv, text

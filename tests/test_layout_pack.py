"""Area work on the whole block (fast, no DRC): common-centroid MOS folding, MOS shape choice,
escape geometry and the shelf/column packer on stand-in cells."""
import klayout.db as db
import pytest

from bias_sizer.layout.bias_top import caps_on_shapes, column_pack, set_cap_positions, shelf_cells
from bias_sizer.layout.cells.block import (CELL_GAP_NM, SAME_WELL_GAP_NM, WELL_EDGE_GAP_NM, WELL_GAP_NM, Column,
                                           Device, Placed, _escape_box, cell_gap)
from bias_sizer.layout.cells.draw import Canvas
from bias_sizer.layout.cells.draw import PinRef
from bias_sizer.layout.cells.npn_array import NpnArraySpec, core_shapes
from bias_sizer.layout.cells.npn_array import cc_pattern as npn_pattern
from bias_sizer.layout.cells.mos_row import (cc_pattern, centroid_error_um, folded_pattern, row_patterns,
                                          row_spec_choices)


def centroids(pattern: str) -> dict[str, tuple[float, float]]:
    """Letter -> centroid of its units, each row centred on x = 0, rows centred on y = 0."""
    rows = pattern.split("/")
    pos: dict[str, list] = {}
    for r, row in enumerate(rows):
        for i, ch in enumerate(row):
            pos.setdefault(ch, []).append((i - (len(row) - 1) / 2, r - (len(rows) - 1) / 2))
    return {k: (sum(p[0] for p in v) / len(v), sum(p[1] for p in v) / len(v)) for k, v in pos.items() if k != "D"}


@pytest.mark.parametrize("counts, rows", [({"A": 2, "B": 2}, 2), ({"A": 16, "B": 2, "C": 4, "E": 2}, 4),
                                          ({"A": 8, "B": 1, "C": 2}, 3), ({"A": 10, "B": 2, "C": 2, "E": 2}, 3)])
def test_cc_pattern_common_centroid(counts, rows):
    p = cc_pattern(counts, rows)
    assert len(p.split("/")) == rows
    assert {ch: p.count(ch) for ch in counts} == counts
    for cx, cy in centroids(p).values():
        assert cx == pytest.approx(0) and cy == pytest.approx(0)


def test_cc_pattern_refuses_what_cannot_be_centred():
    assert cc_pattern({"A": 1, "B": 1}, 2) is None            # odd counts in an even row count
    assert cc_pattern({"A": 1, "B": 1, "C": 1}, 3) is None     # two odd letters off centre
    assert folded_pattern({"A": 1, "B": 1}, 2) == "DAD/DBD"    # the fallback keeps both near the centre


def test_input_pair_gets_a_cross_coupled_quad():
    """A long-L pair (the bandgap OTA input) is split into units so that both devices share one
    centroid; the end dummies are single short fingers."""
    devs = [Device(f"XMI{k}", "nmos", [f"d{k}", f"g{k}", "t", "VSS"], {"w": 18.79e-6, "l": 32.57e-6, "m": 1})
            for k in (1, 2)]
    spec, *alts = row_spec_choices("pair", devs, {"XMI1": "A", "XMI2": "B"}, 3, dummy_l_m=2e-6)
    assert centroid_error_um(spec) == pytest.approx(0)
    assert all(centroid_error_um(a) <= 1.0 for a in alts)
    assert len(row_patterns(spec)) >= 2 and spec.dummy_l == 2e-6
    assert spec.w_m * spec.pattern.count("A") == pytest.approx(18.79e-6)   # units add up to W


def test_escape_box_meets_min_area_without_notches():
    for d in (0, 100, 300, 650):
        b = _escape_box(1000, 5000, 5000 + d, 200)
        assert b.width() == 290 and b.area() >= 144000 and b.height() >= d
        assert all(v % 5 == 0 for v in (b.left, b.bottom, b.right, b.top))
    assert _escape_box(1000, 5000, 6000, 200).width() == 200


def _stand_in(name: str, w_um: float, h_um: float) -> Placed:
    cv = Canvas(name)
    cv.box("Metal1", db.Box(0, 0, int(w_um * 1000), int(h_um * 1000)))
    return Placed(name, cv, f".SUBCKT {name} a\n.ENDS {name}\n")


def test_column_pack_keeps_cells_apart_and_inside():
    cells = [_stand_in("big", 100, 100)] + [_stand_in(f"c{k}", 10 + 7 * k, 30 - 3 * k) for k in range(8)]
    shelves, w, h = column_pack(cells, 150_000)
    placed = [p for sh in shelves for it in sh for p in (it.cells() if isinstance(it, Column) else [it])]
    assert sorted(p.inst for p in placed) == sorted(p.inst for p in cells)
    assert w <= 150_000 and w * h >= sum(p.canvas.cell.bbox().area() for p in cells)
    assert cell_gap(cells[:1], cells[1:]) == CELL_GAP_NM           # no NWell: the plain gap


def test_column_pack_follows_the_given_order():
    cells = [_stand_in("big", 100, 100)] + [_stand_in(f"c{k}", 20, 10) for k in range(3)]
    shelves, _, _ = column_pack(cells, 300_000, order=["c0", "big", "c1", "c2"])
    assert shelf_cells(shelves)[0].inst == "c0"                  # the first cell heads the first shelf
    assert sorted(p.inst for p in shelf_cells(shelves)) == sorted(p.inst for p in cells)


def _well_cell(name: str, net: str | None) -> Placed:
    """Stand-in PMOS cell: NWell outline, well tied to port ``w`` mapped to block net ``net``."""
    p = _stand_in(name, 10, 10)
    p.canvas.box("NWell", db.Box(0, 0, 10_000, 10_000))
    if net:
        p.canvas.well_net, p.nets = "w", {"w": net}
    return p


def test_cell_gap_follows_the_well_nets():
    """Same-net wells: NBL.b (the ntap1 nBuLay reaches the outline), not NW.b1; unknown or different
    nets keep NW.b1; a ptap-ringed cell next to a well keeps the NBL.f margin."""
    a, b, c, d = _well_cell("a", "VDD"), _well_cell("b", "VDD"), _well_cell("c", "VX"), _well_cell("d", None)
    plain = _stand_in("p", 10, 10)
    assert SAME_WELL_GAP_NM == 1500 and WELL_GAP_NM == 1800
    assert cell_gap([a], [b]) == SAME_WELL_GAP_NM
    assert cell_gap([a], [c]) == WELL_GAP_NM and cell_gap([a], [d]) == WELL_GAP_NM
    assert cell_gap([a], [plain]) == WELL_EDGE_GAP_NM and cell_gap([plain, a], [b]) == SAME_WELL_GAP_NM


def test_npn_core_shapes_keep_the_common_centroid():
    """288 Nx=1 units: the smallest arrays first (16 x 18 and 18 x 16 cores, 0 fill), the exact
    fits 12 and 24 rows among them, all with A and B on one centroid."""
    spec = NpnArraySpec(m=32, u=256)
    shapes = core_shapes(spec, 7, 0.25)
    assert shapes[:2] == [16, 18] and {12, 24} <= set(shapes)
    for rows in shapes:
        p = npn_pattern(NpnArraySpec(m=32, u=256, rows=rows))
        assert len(p.rows) == rows and "".join(p.rows).count("A") == 32 and "".join(p.rows).count("B") == 256
        assert p.centroid_error_um() == pytest.approx(0)


def test_npn_core_shapes_of_a_mixed_array():
    """27 x Nx=1 + 81 x Nx=9: columns of two widths; the shapes offered differ in width (the
    packer's choice) and stay within the centroid tolerance of the best."""
    spec = NpnArraySpec(m=27, u=81, nx_a=1, nx_b=9)
    shapes = core_shapes(spec, 7, 0.25)
    widths = {npn_pattern(NpnArraySpec(m=27, u=81, nx_a=1, nx_b=9, rows=r)).size_um()[0] for r in shapes}
    assert len(widths) >= 4
    errs = [npn_pattern(NpnArraySpec(m=27, u=81, nx_a=1, nx_b=9, rows=r)).centroid_error_um() for r in shapes]
    assert max(errs) <= min(errs) + 0.25


def _cap_stand_in(name: str, w_um: float) -> Placed:
    """Stand-in cap: a Metal5 plate with two Metal3 pads as its pins."""
    cv = Canvas(name)
    w = int(w_um * 1000)
    cv.box("Metal5", db.Box(0, 0, w, w))
    pins = []
    for net, x in (("P", 1000), ("M", w - 1000)):
        box = db.Box(x - 145, 1000 - 145, x + 145, 1000 + 145)
        cv.box("Metal3", box)
        pins.append(PinRef(net, "Metal3", box))
    cv.pins = pins
    return Placed(name, cv, f".SUBCKT {name} P M\n.ENDS {name}\n")


def test_caps_follow_their_host_shape():
    """A host's shapes are offered only where its caps fit; the chosen shape sets the cap position."""
    big, small = _stand_in("h", 60, 60), _stand_in("h", 15, 15)
    cap = _cap_stand_in("cap", 20)
    cap.host = "h"
    kept = caps_on_shapes({"h": [big, small]}, [cap])["h"]
    assert kept == [big] and set(big.cap_rels) == {"cap"}
    set_cap_positions([big], [cap])
    assert cap.rel == big.cap_rels["cap"]

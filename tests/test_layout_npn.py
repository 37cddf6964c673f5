"""npn13G2 common-centroid array: pattern properties (fast), the PCell pins of wide (Nx>1) units,
the block plan's npn groups, a small mixed-Nx array (m=4 Nx=1 vs u=6 Nx=4) that is DRC-clean on
the full kit deck, LVS-matched (Nx compared) and passes the ring checker (fast enough for CI: DRC
about 20 s, each LVS about 5 s), and one Nx=1 m=2, u=16 array, DRC clean and LVS matched, with
planted schematic faults that must fail LVS (slow).

Artefacts in build/layout/test_npn/.
"""
import shutil
from pathlib import Path

import klayout.db as db
import pytest

from bias_sizer.layout.bias_top import npn_groups, plan_block, schematic_cdl
from bias_sizer.layout.cells.block import Device, read_devices
from bias_sizer.layout.cells.npn_array import (SIDE_NX, NpnArraySpec, cc_pattern, column_pitch_nm, core_shapes,
                                               npn_array, unit_outline_nm)
from bias_sizer.layout.check_rings import Geometry, check_npn_dummy_ring, check_rings
from bias_sizer.layout.tech.kit_layers import layer
from bias_sizer.layout.tech.pcells import _boxes, device_pins, new_layout, pcell
from bias_sizer.verify import run_drc, run_lvs

OUT = Path(__file__).resolve().parents[1] / "build" / "layout" / "test_npn"
needs_klayout = pytest.mark.skipif(shutil.which("klayout") is None, reason="klayout binary not found")


def letters_in_columns(pattern) -> list[set]:
    """The set of letters of every column of a pattern."""
    return [{row[c] for row in pattern.rows} for c in range(len(pattern.col_nx))]


@pytest.mark.parametrize("m,u", [(1, 8), (2, 16), (3, 24), (4, 28), (8, 64), (22, 176), (32, 256)])
def test_shared_columns_counts_and_centroid(m, u):
    """One Nx for both groups: every column holds both; A and B share their centroid."""
    core = cc_pattern(NpnArraySpec(m=m, u=u))
    text = "".join(core.rows)
    assert text.count("A") == m and text.count("B") == u
    assert len({len(r) for r in core.rows}) == 1 and set(core.col_nx) == {1}
    assert core.centroid_error_um() == pytest.approx(0, abs=1e-9), core.text()


@pytest.mark.parametrize("m,u,nx_a,nx_b", [(4, 6, 1, 4), (8, 20, 1, 5), (1, 8, 1, 8), (10, 30, 1, 3),
                                           (27, 81, 1, 9), (5, 7, 1, 10)])
def test_mixed_nx_columns_are_typed_and_symmetric(m, u, nx_a, nx_b):
    """Two Nx: every column holds one unit type (A columns: A + fill, B columns: B + fill), the
    column sequence is mirror-symmetric, the counts are exact, and the centroid error is 0 where
    the counts allow point symmetry (the frozen 27 + 81 design: both counts odd, 0.09 um)."""
    core = cc_pattern(NpnArraySpec(m=m, u=u, nx_a=nx_a, nx_b=nx_b))
    text = "".join(core.rows)
    assert text.count("A") == m and text.count("B") == u
    assert core.col_nx == core.col_nx[::-1]
    for nx, letters in zip(core.col_nx, letters_in_columns(core)):
        assert letters <= ({"A", "D"} if nx == nx_a else {"B", "D"})
    err = core.centroid_error_um()
    if m % 2 == 0 and u % 2 == 0 or (m, u) == (1, 8):
        assert err == pytest.approx(0, abs=1e-9), core.text()
    elif (m, u) == (27, 81):
        assert err < 0.1
    else:
        assert err < 2.5          # 5 + 7 x Nx=10: tiny odd counts, the best symmetric residue


def test_odd_counts_choose_the_closest_centroid():
    """27 A + 81 B in 14 rows: fill 1 A + 3 B (no centre cell, both odd); the odd fill cells are
    chosen for the smallest centroid distance (a farthest-first pick of both gives 1.30 um)."""
    core = cc_pattern(NpnArraySpec(m=27, u=81, nx_a=1, nx_b=9, rows=14))
    assert "".join(core.rows).count("D") == 4
    assert core.centroid_error_um() == pytest.approx(0.0914, abs=0.001)


def test_dummy_ring_surrounds_core():
    """Ring rows keep each column's Nx, ring columns are Nx=1 (SIDE_NX), every ring cell a dummy."""
    core = cc_pattern(NpnArraySpec(m=4, u=6, nx_a=1, nx_b=4))
    ring = core.with_ring(1)
    assert set(ring.rows[0]) == {"D"} and set(ring.rows[-1]) == {"D"}
    assert all(r[0] == "D" and r[-1] == "D" for r in ring.rows)
    assert ring.col_nx == (SIDE_NX,) + core.col_nx + (SIDE_NX,) and SIDE_NX == 1
    assert ring.centroid_error_um() == pytest.approx(core.centroid_error_um(), abs=1e-9)


def test_unit_outline_follows_nx():
    """The PCell outline: 6.70 + 1.85*(k-1) um wide, 7.11 um tall for every Nx."""
    for k in (1, 4, 9, 10):
        box = unit_outline_nm(k)
        assert (box.width(), box.height()) == (6700 + 1850 * (k - 1), 7110)
        assert column_pitch_nm(k) == box.width()


@pytest.mark.parametrize("nx", [1, 4, 9])
def test_pins_of_wide_units_span_every_emitter(nx):
    """device_pins of an Nx=k PCell: the C bar (above) and B bar (below) and the E plate (Metal2)
    cover all k emitter windows, so one strap/riser/via at the first emitter serves the unit."""
    ly = new_layout()
    cell = pcell(ly, "npn13G2", {"Nx": nx})
    pins = device_pins(cell, "npn13G2")
    emitters = _boxes(cell, "EmWind")
    assert len(emitters) == nx
    b, c, e = pins["B"][0].box, pins["C"][0].box, pins["E"][0].box
    for w in emitters:
        assert b.left <= w.left and w.right <= b.right and b.top < w.bottom
        assert c.left <= w.left and w.right <= c.right and c.bottom > w.top
        assert e.left <= w.left and w.right <= e.right and e.bottom <= w.bottom and w.top <= e.top


def test_core_shapes_smallest_first_and_centred():
    spec = NpnArraySpec(m=27, u=81, nx_a=1, nx_b=9)
    shapes = core_shapes(spec, 7, 0.25)
    assert shapes[0] == 14 and len(shapes) == 7
    errs = [cc_pattern(NpnArraySpec(m=27, u=81, nx_a=1, nx_b=9, rows=r)).centroid_error_um() for r in shapes]
    assert max(errs) <= min(errs) + 0.25
    areas = []
    for r in shapes:
        w, h = cc_pattern(NpnArraySpec(m=27, u=81, nx_a=1, nx_b=9, rows=r)).with_ring(1).size_um()
        areas.append(w * h)
        assert max(w, h) / min(w, h) <= 3.0
    assert areas == sorted(areas)


def _npn(name, c, nx, m=1):
    return Device(name, "npn13G2", [c, c, "VSS", "VSS"], {"nx": nx, "m": m})


def test_npn_groups_from_netlist():
    """A = the group of smaller emitter count (here fewer units too), Nx read per group."""
    devs = [_npn(f"XQ1_{k}", "va", 1) for k in range(3)] + [_npn(f"XQN{k}", "vq", 4) for k in range(5)]
    assert npn_groups(devs) == (("va", 3, 1), ("vq", 5, 4))
    # 8 x Nx=1 against 3 x Nx=4: B (vq) has fewer units but more emitters; no integer unit ratio needed
    devs = [_npn(f"XQ1_{k}", "va", 1) for k in range(8)] + [_npn(f"XQN{k}", "vq", 4) for k in range(3)]
    assert npn_groups(devs) == (("va", 8, 1), ("vq", 3, 4))


@pytest.mark.parametrize("devs, msg", [
    ([_npn("XQ1", "va", 1), _npn("XQ2", "vq", 1), _npn("XQ3", "vq", 4)], "Nx"),
    ([_npn("XQ1", "va", 2), _npn("XQ2", "vq", 2)], "equal emitter"),
    ([_npn("XQ1", "va", 1), _npn("XQ2", "vq", 12)], "Nx"),
    ([_npn("XQ1", "va", 1), Device("XQ2", "npn13G2", ["vq", "vb", "VSS", "VSS"], {"nx": 4})], "diode"),
    ([_npn("XQ1", "va", 1)], "two"),
])
def test_npn_groups_refuse_what_the_array_cannot_draw(devs, msg):
    with pytest.raises(ValueError, match=msg):
        npn_groups(devs)


NETLIST = """.subckt bias_top va vq VSS
XQ1_1 va va VSS VSS npn13G2 Nx=1
XQ1_2 va va VSS VSS npn13G2 Nx=1
XQN1 vq vq VSS VSS npn13G2 Nx=9
XQN2 vq vq VSS VSS npn13G2 Nx=9
XQN3 vq vq VSS VSS npn13G2 Nx=9
.ends bias_top
"""


def test_plan_and_schematic_carry_nx():
    """plan_block reads Nx per group into the array spec; the schematic CDL writes Nx per device."""
    plan = plan_block(read_devices(NETLIST, "bias_top"))
    (inst, kind, spec, nets), = plan.cells
    assert kind == "npn" and (spec.m, spec.u, spec.nx_a, spec.nx_b) == (2, 3, 1, 9)
    assert nets == {"QA": "va", "QB": "vq"}
    q = [ln for ln in schematic_cdl(NETLIST).splitlines() if ln.startswith("Q")]
    assert sum(ln.endswith("Nx=9") and " vq vq VSS " in ln for ln in q) == 3
    assert sum(ln.endswith("Nx=1") and " va va VSS " in ln for ln in q) == 2


def test_large_mixed_array_builds():
    """The frozen design's counts (27 x Nx=1 + 81 x Nx=9): geometry only (no DRC), one device per
    unit in the CDL with its column's Nx, columns as wide as their PCells."""
    spec = NpnArraySpec(name="npn_big", m=27, u=81, nx_a=1, nx_b=9)
    cv, text, pattern = npn_array(spec)
    lines = text.splitlines()
    assert sum(" npn13G2 " in ln for ln in lines) == sum(len(r) for r in pattern.rows)
    assert sum(ln.startswith("QA") and ln.endswith("Nx=1") for ln in lines) == 27
    assert sum(ln.startswith("QB") and ln.endswith("Nx=9") for ln in lines) == 81
    for dev in cv.devices:
        if dev["kind"] == "npn13G2":
            assert dev["bbox"].width() == unit_outline_nm(int(dev["params"]["Nx"])).width()
    w, h = pattern.size_um()
    assert (w, h) == pytest.approx((155.8, 113.76))


# --------------------------------------------------------------------------- mixed-Nx sign-off
MIXED = NpnArraySpec(name="npn_mixed", m=4, u=6, nx_a=1, nx_b=4)


@pytest.fixture(scope="module")
def mixed():
    OUT.mkdir(parents=True, exist_ok=True)
    cv, text, pattern = npn_array(MIXED)
    gds, cdl = OUT / "npn_mixed.gds", OUT / "npn_mixed.cdl"
    cv.write(gds)
    cdl.write_text(text)
    return gds, cdl, text, pattern


def test_mixed_array_pattern(mixed):
    *_, pattern = mixed
    assert pattern.centroid_error_um() == pytest.approx(0, abs=1e-9)
    assert set(pattern.col_nx) == {1, 4}


@needs_klayout
def test_mixed_array_drc_clean(mixed):
    gds, *_ = mixed
    res = run_drc(gds, MIXED.name, OUT / "drc_mixed")
    assert res.count == 0, res.by_rule


@needs_klayout
def test_mixed_array_lvs_match(mixed):
    gds, cdl, *_ = mixed
    res = run_lvs(gds, cdl, MIXED.name, OUT / "lvs_mixed")
    assert res.match, res.summary


@needs_klayout
def test_mixed_array_lvs_compares_nx(mixed):
    """One B unit written as Nx=3 in the schematic: the kit LVS compares Nx, so it must not match."""
    gds, _, text, _ = mixed
    bad = OUT / "npn_mixed_bad_nx.cdl"
    line = next(ln for ln in text.splitlines() if ln.startswith("QB0 "))
    bad.write_text(text.replace(line, line.replace("Nx=4", "Nx=3")))
    assert "Nx=3" in bad.read_text()
    assert not run_lvs(gds, bad, MIXED.name, OUT / "lvs_mixed_bad_nx").match


def test_mixed_array_ring_check(mixed):
    """Check 3 counts devices (an Nx=4 unit is one device with 4 emitter windows): a full grid with
    columns of two widths, dummies all round, actives as in the netlist; a netlist with one active
    unit fewer fails."""
    gds, cdl, text, pattern = mixed
    res = {r.name: r for r in check_rings(gds, MIXED.name)}["npn dummy ring"]
    assert res.ok, res.detail
    cells = sum(len(r) for r in pattern.rows)
    assert f"{cells} devices" in res.detail and "4 x Nx=1, 6 x Nx=4" in res.detail
    short = OUT / "npn_mixed_short.cdl"
    short.write_text("\n".join(ln for ln in text.splitlines() if not ln.startswith("QB0 ")) + "\n")
    assert not check_npn_dummy_ring(Geometry(gds, MIXED.name), netlist=short).ok


def test_ring_check_catches_an_active_outer_unit(mixed, tmp_path):
    """A ring dummy's base cut off VSS (its Metal1 riser to the column track removed and a label
    of another net put on its base bar) must fail check 3."""
    gds, cdl, *_ = mixed
    ly = db.Layout()
    ly.read(str(gds))
    top = ly.cell(MIXED.name)
    top.flatten(True)
    m1 = ly.layer(*layer("Metal1"))
    trans = db.Region(top.begin_shapes_rec(ly.layer(*layer("TRANS"))))
    pins = db.Region(top.begin_shapes_rec(ly.layer(*layer("Metal1", "pin")))).interacting(trans)
    # the bottom-left ring dummy: its base bar is the lowest-left device pin; cut its strap and riser
    base = min((p.bbox() for p in pins.each()), key=lambda b: (b.bottom, b.left))
    cut = db.Box(base.left - 200, base.bottom, base.right + 600, base.bottom + 5000)
    metal1 = db.Region(top.shapes(m1))
    keep = metal1 - (metal1 & (db.Region(cut) - db.Region(base)))
    top.shapes(m1).clear()
    top.shapes(m1).insert(keep)
    top.shapes(ly.layer(*layer("Metal1", "text"))).insert(db.Text("QX", db.Trans(base.center())))
    bad = tmp_path / "ring_cut.gds"
    ly.write(str(bad))
    res = check_npn_dummy_ring(Geometry(bad, MIXED.name), netlist=cdl)
    assert not res.ok and "1 outer devices not dummies" in res.detail, res.detail


# --------------------------------------------------------------------------- Nx=1 array (slow)
@pytest.fixture(scope="module")
def built():
    OUT.mkdir(parents=True, exist_ok=True)
    spec = NpnArraySpec(name="npn_cc", m=2, u=16)
    cv, text, _ = npn_array(spec)
    gds, cdl = OUT / "npn_cc.gds", OUT / "npn_cc.cdl"
    cv.write(gds)
    cdl.write_text(text)
    return spec, gds, cdl, text


@pytest.mark.slow
@needs_klayout
def test_npn_array_drc_clean(built):
    spec, gds, _, _ = built
    res = run_drc(gds, spec.name, OUT / "drc")
    assert res.count == 0, res.by_rule


@pytest.mark.slow
@needs_klayout
def test_npn_array_lvs_match(built):
    spec, gds, cdl, _ = built
    res = run_lvs(gds, cdl, spec.name, OUT / "lvs")
    assert res.match, res.summary


@pytest.mark.slow
@needs_klayout
def test_npn_array_lvs_catches_wrong_group(built):
    """One B unit moved to group A in the schematic (ratio 3:15 instead of 2:16)."""
    spec, gds, _, text = built
    bad = OUT / "bad_group.cdl"
    bad.write_text(text.replace("QB0 QB QB VSS", "QB0 QA QA VSS"))
    assert "QB0 QA QA" in bad.read_text()
    assert not run_lvs(gds, bad, spec.name, OUT / "lvs_bad_group").match


@pytest.mark.slow
@needs_klayout
def test_npn_array_lvs_catches_missing_dummy(built):
    spec, gds, _, text = built
    bad = OUT / "bad_dummy.cdl"
    lines = text.splitlines()
    lines.remove(next(ln for ln in lines if ln.startswith("QD0 ")))
    bad.write_text("\n".join(lines) + "\n")
    assert not run_lvs(gds, bad, spec.name, OUT / "lvs_bad_dummy").match

"""The trim DACs in the layout, fast checks (no DRC/LVS, no simulation): shared channel tracks, the
resistor-array column pitches of mixed widths, the chains of the tapped R4 ladder, the block plan
of the real sized netlist (tests/cases/bias_top_sized.sp), the switch-cell column order, the
area table and a small CMOS switch cell's pins and CDL. The sign-off of the cells (DRC, LVS) is in
tests/test_layout_dac_signoff.py (slow).
"""
import random
import re
from pathlib import Path

import klayout.db as db
import pytest

from bias_sizer.layout import area as A
from bias_sizer.layout.bias_top import (chain_design, chain_ends, chain_taps, design_devices, inner_nodes,
                                        plan_block, res_chains, schematic_cdl)
from bias_sizer.layout.cells.block import read_devices
from bias_sizer.layout.cells.cmos_rows import (CmosRowsSpec, TRACK_GAP_NM, cmos_rows, order_cost,
                                               tree_order)
from bias_sizer.layout.cells.draw import SHARE_GAP_NM, share_tracks
from bias_sizer.layout.cells.resistor_array import ResArraySpec, column_pitch_nm, column_x_nm, ports

FIXTURE = Path(__file__).resolve().parent / "cases" / "bias_top_sized.sp"
RAILS = {"VDD", "VSS"}


# ---- shared channel tracks -------------------------------------------------------------------
PACKERS = [pytest.param(lambda s, g: share_tracks(s, g), id="share_tracks")]


@pytest.mark.parametrize("pack", PACKERS)
def test_disjoint_spans_share_a_track_overlapping_ones_do_not(pack):
    got = pack({"a": (0, 1000), "b": (2000, 3000), "c": (500, 2500)}, 500)
    assert got["a"] == got["b"] == 0          # 1000 nm apart: one track
    assert got["c"] == 1                      # overlaps both: a track of its own
    assert pack({"a": (0, 1000), "b": (900, 3000)}, 0) == {"a": 0, "b": 1}
    # a run of pairwise overlapping spans needs one track each
    assert sorted(pack({f"n{k}": (k * 10, 1000 + k * 10) for k in range(5)}, 0).values()) == [0, 1, 2, 3, 4]
    assert pack({}, 500) == {}


@pytest.mark.parametrize("pack", PACKERS)
def test_the_gap_at_its_limit(pack):
    gap = 500
    assert pack({"a": (0, 1000), "b": (1000 + gap, 2000)}, gap) == {"a": 0, "b": 0}        # exactly gap apart
    assert pack({"a": (0, 1000), "b": (1000 + gap - 1, 2000)}, gap) == {"a": 0, "b": 1}    # one nm less
    # the defaults are the kit's end-to-end space of two nets on a track
    assert share_tracks({"a": (0, 1000), "b": (1000 + SHARE_GAP_NM, 2000)}) == {"a": 0, "b": 0}
    assert share_tracks({"a": (0, 1000), "b": (1000 + SHARE_GAP_NM - 1, 2000)}) == {"a": 0, "b": 1}
    assert TRACK_GAP_NM == SHARE_GAP_NM       # the switch cells' channels share tracks at the same space


@pytest.mark.parametrize("pack", PACKERS)
def test_packing_is_deterministic(pack):
    rng = random.Random(7)
    spans = {f"n{k}": (x, x + rng.randrange(100, 3000)) for k, x in
             enumerate(rng.randrange(0, 20000, 10) for _ in range(40))}
    spans["twin"] = spans["n3"]                # equal spans: the net name breaks the tie
    first = pack(spans, 500)
    for seed in range(5):
        keys = list(spans)
        random.Random(seed).shuffle(keys)
        assert pack({k: spans[k] for k in keys}, 500) == first
    # and it is a legal packing: nets on one track keep the gap
    for t in set(first.values()):
        on = sorted(spans[n] for n in first if first[n] == t)
        assert all(a[1] + 500 <= b[0] for a, b in zip(on, on[1:]))
    assert len(set(first.values())) < len(spans)


# ---- resistor-array column pitches ------------------------------------------------------------
def _pitches(spec: ResArraySpec) -> list[int]:
    xs = column_x_nm(spec)
    return [b - a for a, b in zip(xs, xs[1:])]


def test_one_width_has_one_pitch():
    spec = ResArraySpec(pattern="DAAAAD", w_m=1e-6, l_m=5e-6)
    assert _pitches(spec) == [column_pitch_nm(spec)] * 5
    two_rows = ResArraySpec(pattern="DABD/DBAD", w_m=0.69e-6, l_m=5e-6)
    assert set(_pitches(two_rows)) == {column_pitch_nm(two_rows)}
    assert column_pitch_nm(spec) % 10 == 0


def test_a_wider_letter_widens_only_its_two_neighbouring_pitches():
    base = column_pitch_nm(ResArraySpec(w_m=1e-6))
    spec = ResArraySpec(pattern="DAABAAD", w_m=1e-6, l_m=5e-6, widths=(("B", 2e-6),))
    p = _pitches(spec)
    assert p[2] == p[3] == column_pitch_nm(spec, 1e-6, 2e-6) > base
    assert p[:2] + p[4:] == [base] * 4
    # the neighbouring pitch grows by half the extra width (10 nm grid)
    assert abs((p[2] - base) - 500) <= 10
    # the widest segment sets the pitch of two wide neighbours
    assert column_pitch_nm(spec) == column_pitch_nm(spec, 2e-6, 2e-6)


def test_wide_first_and_wide_last_give_mirrored_pitches():
    widths = (("B", 0.92e-6), ("C", 0.81e-6))
    first = ResArraySpec(pattern="DBCAAAD", w_m=0.69e-6, l_m=5e-6, widths=widths)
    last = ResArraySpec(pattern="DAAACBD", w_m=0.69e-6, l_m=5e-6, widths=widths)
    assert _pitches(first) == _pitches(last)[::-1]
    assert _pitches(first) != _pitches(last)
    # a column's pitch is the most any row needs there
    rows = ResArraySpec(pattern="DABD/DAAD", w_m=1e-6, l_m=5e-6, widths=(("B", 2e-6),))
    assert _pitches(rows) == [column_pitch_nm(rows, 1e-6, 1e-6), column_pitch_nm(rows, 1e-6, 2e-6),
                              column_pitch_nm(rows, 2e-6, 1e-6)]


def test_taps_are_ports_of_the_array():
    spec = ResArraySpec(pattern="DAABAD", w_m=0.69e-6, widths=(("B", 0.92e-6),), taps=(("A", (1, 2)),))
    assert ports(spec) == ["A1", "A2", "A_n1", "A_n2", "B1", "B2", "VSS"]


# ---- chains of a tapped ladder ----------------------------------------------------------------
LADDER = """* a tapped ladder of mixed widths (segments 1-9 narrow, 10-11 wide, 12 narrow), a fine
* string beside it, a second chain of another length and two switches on the ladder's taps
.subckt lad top bot out g RA RB
XR_1 bot n1 VSS rppd w=0.5u l=10u b=0 m=1
XR_2 n1 n2 VSS rppd w=0.5u l=10u b=0 m=1
XR_3 n2 n3 VSS rppd w=0.5u l=10u b=0 m=1
XR_4 n3 n4 VSS rppd w=0.5u l=10u b=0 m=1
XR_5 n4 n5 VSS rppd w=0.5u l=10u b=0 m=1
XR_6 n5 n6 VSS rppd w=0.5u l=10u b=0 m=1
XR_7 n6 n7 VSS rppd w=0.5u l=10u b=0 m=1
XR_8 n7 n8 VSS rppd w=0.5u l=10u b=0 m=1
XR_9 n8 n9 VSS rppd w=0.5u l=10u b=0 m=1
XR_10 n9 n10 VSS rppd w=0.8u l=10u b=0 m=1
XR_11 n10 n11 VSS rppd w=0.8u l=10u b=0 m=1
XR_12 n11 top VSS rppd w=0.5u l=10u b=0 m=1
XRF_1 n9 f1 VSS rppd w=0.5u l=10u b=0 m=1
XRF_2 f1 top VSS rppd w=0.5u l=10u b=0 m=1
XQ_1 RA q1 VSS rppd w=1u l=4u b=0 m=1
XQ_2 q1 RB VSS rppd w=1u l=4u b=0 m=1
XS_1 out g n3 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XS_2 out g n10 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XS_3 out g f1 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
.ends lad
"""


def _chains(text: str = LADDER) -> dict:
    return {k: dict(v) for k, v in res_chains(read_devices(text, "lad")).items()}


def test_runs_split_by_width_in_segment_order():
    ch = _chains()
    assert sorted(ch) == [("rppd", 4000), ("rppd", 10000)]        # one array per (model, l)
    runs = ch[("rppd", 10000)]
    assert list(runs) == ["XR:1-9", "XR:10-11", "XR:12-12", "XRF"]   # 10 after 9: numeric order
    assert [d.name for d in runs["XR:1-9"]] == [f"XR_{k}" for k in range(1, 10)]
    assert {round(d.params["w"] * 1e9) for d in runs["XR:10-11"]} == {800}
    assert list(ch[("rppd", 4000)]) == ["XQ"]                     # one width: no run suffix
    assert {chain_design(t) for t in runs} == {"XR", "XRF"}
    assert chain_ends(runs["XR:1-9"]) == ("bot", "n9") and chain_ends(runs["XR:12-12"]) == ("n11", "top")


def test_taps_are_the_inner_nodes_other_devices_use():
    devs = read_devices(LADDER, "lad")
    runs = dict(res_chains(devs)[("rppd", 10000)])
    whole = [d for d in devs if d.name.startswith("XR_")]
    whole.sort(key=lambda d: int(d.name.split("_")[1]))
    assert inner_nodes(whole) == [f"n{k}" for k in range(1, 12)]
    # n3, n10 (switches) and n9 (the fine string's foot); not the untouched inner nodes
    assert chain_taps(whole, devs) == {3: "n3", 9: "n9", 10: "n10"}
    # per run: only the run's own inner nodes (its ends are the array's ports anyway)
    assert chain_taps(runs["XR:1-9"], devs) == {3: "n3"}
    assert chain_taps(runs["XR:10-11"], devs) == {1: "n10"}
    assert chain_taps(runs["XR:12-12"], devs) == {}
    assert chain_taps(runs["XRF"], devs) == {1: "f1"}


def test_plan_gives_the_ladder_one_array_with_widths_and_taps():
    ports, devs = design_devices(LADDER, "lad")
    res = [(spec, nets) for _, kind, spec, nets in plan_block(devs, ports).cells if kind == "res"]
    ladder = next((s, n) for s, n in res if s.l_m == pytest.approx(10e-6))
    spec, nets = ladder
    letters = {v: k for k, v in spec._letters.items()}
    assert sorted(spec._letters.values()) == ["XR", "XR", "XR", "XRF"]
    assert spec.w_m == pytest.approx(0.5e-6) and [w for _, w in spec.widths] == [pytest.approx(0.8e-6)]
    tapped = {nets[f"{ch}_n{k}"] for ch, ks in spec.taps for k in ks}
    assert tapped == {"n3", "n10", "f1"}
    assert letters["XRF"] in dict(spec.taps)
    assert sum(c not in "D/" for c in spec.pattern) == 14          # every segment drawn once


def test_a_chain_of_mixed_lengths_is_refused():
    bad = LADDER.replace("XR_11 n10 n11 VSS rppd w=0.8u l=10u", "XR_11 n10 n11 VSS rppd w=0.8u l=12u")
    with pytest.raises(ValueError, match="XR.*differ in length"):
        res_chains(read_devices(bad, "lad"))


# ---- the block plan of the real sized netlist ---------------------------------------------------
@pytest.fixture(scope="module")
def sized():
    ports, devs = design_devices(FIXTURE.read_text())
    return ports, devs, plan_block(devs, ports)


def _switch(name: str) -> bool:
    return name.startswith(("XT", "XINV_"))


def test_two_cmos_cells_hold_every_trim_switch_and_inverter(sized):
    ports, devs, plan = sized
    cmos = [(inst, spec) for inst, kind, spec, _ in plan.cells if kind == "cmos"]
    assert [inst for inst, _ in cmos] == ["cmos0", "cmos1"]
    names = [n for _, spec in cmos for n in spec._tags.values()]
    want = sorted(d.name for d in devs if _switch(d.name))
    assert len(want) == 68 and sorted(names) == want                # 14 gates + 3 inverters per DAC, N and P
    for inst, spec in cmos:
        assert len(spec.columns) == 17 and all(n is not None and p is not None for _, n, p in spec.columns)
        dac = "TRIMI" if any(n.startswith("XTI") for n in spec._tags.values()) else "TRIMV"
        assert all(n.startswith(("XT" + dac[-1], f"XINV_{dac}")) for n in spec._tags.values())
        # the code bits and the DAC's output are ports, the mux nodes and inverted bits are not
        assert {f"{dac}{k}" for k in range(3)} <= set(spec.ports) and spec.ports[-2:] == ("VDD", "VSS")
        assert not [p for p in spec.ports if re.match(r"^(t[iv]_l|trim[iv]_b)", p)]
        assert ("vitap" if dac == "TRIMI" else "VREF") in spec.ports
    # every PMOS of the cells sits in its cell's NWell
    assert {plan.wells[n] for _, spec in cmos for n in spec._tags.values() if n.endswith("P")} == \
        {"cmos0_cmos0_nw", "cmos1_cmos1_nw"}


def test_the_r4_ladder_is_one_res_cell_with_taps(sized):
    ports, devs, plan = sized
    res = [(spec, nets) for _, kind, spec, nets in plan.cells if kind == "res"]
    r4 = [(s, n) for s, n in res if {"XR4", "XR4F"} & set(s._letters.values())]
    assert len(r4) == 1
    spec, nets = r4[0]
    assert set(spec._letters.values()) == {"XR4", "XR4F"} and spec.taps and spec.widths
    assert [s for s, _ in res if s.taps] == [spec]                  # no other array has taps
    tapped = {nets[f"{ch}_n{k}"] for ch, ks in spec.taps for k in ks}
    # the taps are the ladder nodes the switch cells reach (the inner ones; r4n11/r4n18 are run ends)
    on_switches = {p for _, kind, s, _ in plan.cells if kind == "cmos" for p in s.ports if p.startswith("r4")}
    ends = {n for k, n in nets.items() if not re.search(r"_n\d+$", k)}
    assert tapped == on_switches - ends
    assert tapped == {f"r4n{k}" for k in range(12, 18)} | {f"r4f{k}" for k in range(1, 8)}
    # every XR4/XR4F segment once, the segment lists in ladder order
    segs = [n for lst in spec._segments.values() for n in lst]
    assert sorted(segs) == sorted(d.name for d in devs if d.name.startswith("XR4"))
    assert sum(c not in "D/" for c in spec.pattern) == len(segs) == 28


def test_every_device_is_placed_exactly_once(sized):
    ports, devs, plan = sized
    placed = []
    n_npn = 0
    for inst, kind, spec, nets in plan.cells:
        if kind == "npn":
            n_npn += spec.m + spec.u
        elif kind == "res":
            placed += [n for lst in spec._segments.values() for n in lst]
        elif kind == "mos":
            placed += list(spec._letters)
        elif kind == "cmos":
            placed += list(spec._tags.values())
        elif kind == "cap":
            placed.append(next(d.name for d in devs if "cap_" + d.name.lower() == inst))
    non_npn = [d.name for d in devs if d.kind != "npn13G2"]
    assert len(placed) == len(set(placed)) and sorted(placed) == sorted(non_npn)
    assert n_npn == sum(int(d.params.get("m", 1)) for d in devs if d.kind == "npn13G2")
    # the LVS schematic has one device line per netlist device (each m unit one line)
    cdl = schematic_cdl(FIXTURE.read_text())
    lines = [ln for ln in cdl.splitlines() if ln[:1] in "MRQC"]
    assert len(lines) == sum(int(d.params.get("m", 1)) for d in devs)
    assert len([ln for ln in lines if ln.startswith(("MXT", "MXINV_"))]) == 68


# ---- switch-column order ------------------------------------------------------------------------
def mux_tree(bits: int, port: str = "t") -> list:
    """Columns of a ``bits``-bit transmission-gate tree (trim_dac.sp.j2's form): inverters for the
    code bits, then level k's gates joining pairs of level k-1's nodes (taps at level 0)."""
    cols = [(f"i{k}", (f"{port}_b{k}", f"{port}{k}", "VSS"), (f"{port}_b{k}", f"{port}{k}", "VDD"))
            for k in range(bits)]
    below = [f"tap{j}" for j in range(2 ** bits)]
    for k in range(bits):
        out = [f"l{k + 1}_{j}" for j in range(len(below) // 2)] if k < bits - 1 else ["out"]
        for j, node in enumerate(out):
            a, b = below[2 * j], below[2 * j + 1]
            cols.append((f"{k}_{j}a", (node, f"{port}_b{k}", a), (node, f"{port}{k}", a)))
            cols.append((f"{k}_{j}b", (node, f"{port}{k}", b), (node, f"{port}_b{k}", b)))
        below = out
    return cols


def _single_moves(cols: list):
    for i in range(len(cols)):
        for j in range(len(cols)):
            if i != j:
                cand = cols[:i] + cols[i + 1:]
                cand.insert(j, cols[i])
                yield cand


def test_tree_order_never_raises_the_cost_and_lowers_a_shuffled_tree():
    tree = mux_tree(3)
    assert len(tree) == 17
    # the level-by-level order (inverters, then each level's gates) and a shuffle of it: lowered
    assert order_cost(tree_order(tree, RAILS), RAILS) < order_cost(tree, RAILS)
    shuffled = list(tree)
    random.Random(1).shuffle(shuffled)
    assert order_cost(tree_order(shuffled, RAILS), RAILS) < order_cost(shuffled, RAILS)
    for seed in range(10):
        cols = list(tree)
        random.Random(seed).shuffle(cols)
        better = tree_order(cols, RAILS)
        assert sorted(better) == sorted(cols)                        # a permutation
        assert order_cost(better, RAILS) <= order_cost(cols, RAILS)  # never worse
        assert tree_order(cols, RAILS) == better                     # deterministic
        # a local search: no single column move lowers the cost any further (the shuffle of seed 0
        # is such a minimum already, at 30 tracks where the level order reaches 18)
        best = order_cost(better, RAILS)
        assert all(order_cost(c, RAILS) >= best for c in _single_moves(better))
    assert tree_order(tree, RAILS, passes=0) == tree


def test_the_planned_switch_columns_are_in_tree_order(sized):
    _, _, plan = sized
    for _, kind, spec, _ in plan.cells:
        if kind == "cmos":
            cols = list(spec.columns)
            assert tree_order(cols, RAILS) == cols
            assert order_cost(cols, RAILS) <= order_cost(sorted(cols, key=lambda c: int(c[0])), RAILS)


def test_order_cost_counts_a_rail_as_a_full_width_track():
    # NMOS only: VSS on the S/D strips of column 0, net x on those of column 2; the gates on g
    cols = [("0", ("VSS", "g", "VSS"), None), ("1", None, None), ("2", ("x", "g", "x"), None)]
    assert order_cost(cols, set()) == 2              # S/D: VSS and x share one track; gate: one
    assert order_cost(cols, {"VSS"}) == 3            # a rail spans the row: a track of its own
    inv = [("0", ("o", "i", "VSS"), ("o", "i", "VDD"))]
    assert order_cost(inv, RAILS) == order_cost(inv, set()) + 2      # one rail per S/D channel
    # the cost of an order is the sum of each channel's packed tracks
    assert order_cost([], RAILS) == 0


# ---- the area table -----------------------------------------------------------------------------
def _dev(inst: str, x0: int, y0: int, x1: int, y1: int, tag: str = "A0") -> dict:
    return {"inst": inst, "tag": tag, "kind": "k", "design": None, "bbox": [x0, y0, x1, y1]}


INFO = {"bbox_nm": [0, 0, 100_000, 50_000], "logic_ring": [-2_000, 0, -1_000, 50_000], "ladders": ["res2"],
        "devices": [_dev("qarr", 0, 0, 20_000, 20_000), _dev("res0", 30_000, 0, 40_000, 10_000),
                    _dev("res2", 0, 30_000, 30_000, 40_000),
                    _dev("mos0", 50_000, 0, 52_000, 4_000), _dev("mos0", 58_000, 6_000, 60_000, 10_000, "B0"),
                    _dev("mos1", 70_000, 0, 71_000, 1_000),
                    _dev("cmos0", 80_000, 0, 90_000, 5_000), _dev("cmos1", 80_000, 10_000, 85_000, 20_000),
                    _dev("cap_xc1", 1_000, 1_000, 11_000, 11_000)]}


def test_area_table_routing_is_the_box_less_outlines_and_ring():
    t = A.area_table(INFO)
    assert t["bounding box"] == pytest.approx(100 * 50)
    assert t["npn array"] == pytest.approx(400) and t["resistor arrays"] == pytest.approx(100)
    assert t["R4 array (the trim ladder)"] == pytest.approx(300)
    assert t["MOS rows"] == pytest.approx(10 * 10 + 1)                 # the outline of mos0, not its devices
    assert t["trim DAC switch cells"] == pytest.approx(50 + 50)
    assert t["capacitors (over other cells)"] == pytest.approx(100)     # drawn over: not subtracted
    assert t["logic-side ring"] == pytest.approx(50)
    cells = 400 + 100 + 300 + 101 + 100
    assert t["routing and gaps"] == pytest.approx(5000 - cells - 50)
    assert sum(t[g] for g in A.GROUPS if not g.startswith("capacitors")) == pytest.approx(t["bounding box"])
    text = A.format_area_table(t)
    assert all(g in text for g in A.GROUPS) and "0.00500 mm^2" in text


def test_area_table_refuses_an_incomplete_info():
    for key in ("bbox_nm", "devices", "logic_ring"):
        with pytest.raises(ValueError, match=key):
            A.area_table({k: v for k, v in INFO.items() if k != key})
    with pytest.raises(ValueError, match="no group"):
        A.group_of("xyz0", set())
    with pytest.raises(ValueError, match="no group"):
        A.area_table(dict(INFO, devices=INFO["devices"] + [_dev("logic9", 0, 0, 1, 1)]))
    assert A.group_of("res2", {"res2"}) == "R4 array (the trim ladder)" and A.group_of("res2", set()) == "resistor arrays"


def test_area_table_does_not_depend_on_device_order():
    forward = A.area_table(INFO)
    backward = A.area_table(dict(INFO, devices=INFO["devices"][::-1]))
    assert forward == backward
    for seed in range(3):
        devs = list(INFO["devices"])
        random.Random(seed).shuffle(devs)
        assert A.area_table(dict(INFO, devices=devs)) == forward
    # unequal cells of one group: their sum either way round
    a = [_dev("mos0", 0, 0, 3_000, 1_000), _dev("mos1", 0, 0, 1_000, 7_000)]
    assert A.cell_outlines_um2(a) == A.cell_outlines_um2(a[::-1]) == {"mos0": 3.0, "mos1": 7.0}
    one = dict(INFO, devices=a)
    assert A.area_table(one)["MOS rows"] == A.area_table(dict(one, devices=a[::-1]))["MOS rows"] == 10.0


# ---- a small CMOS switch cell ---------------------------------------------------------------------
def small_mux() -> CmosRowsSpec:
    """A 2-level mux of four taps as the trim DACs draw it: two code inverters and six gates (8
    columns), in the order plan_block gives them (:func:`tree_order`)."""
    cols = tree_order(mux_tree(2), RAILS)
    ports = ("out", "t0", "t1", "tap0", "tap1", "tap2", "tap3", "VDD", "VSS")
    return CmosRowsSpec(name="mux2", w_m=0.3e-6, l_m=0.13e-6, columns=tuple(cols), ports=ports)


@pytest.fixture(scope="module")
def mux():
    spec = small_mux()
    cv, text = cmos_rows(spec)
    return spec, cv, text


def test_cmos_cell_has_one_metal3_pin_per_port(mux):
    spec, cv, _ = mux
    m3 = [p for p in cv.pins if p.layer == "Metal3"]
    assert sorted(p.net for p in m3) == sorted(set(spec.ports) - RAILS)
    bb = cv.cell.bbox()
    heights = {p.box.height() for p in m3}
    assert len(heights) == 1                        # every port's vertical runs the cell's height
    assert all(bb.contains(p.box.p1) and bb.contains(p.box.p2) for p in m3)
    xs = sorted(p.box.center().x for p in m3)
    assert all(b - a >= 500 for a, b in zip(xs, xs[1:]))       # Metal3 pitch between verticals
    assert {p.net for p in cv.pins if p.layer != "Metal3"} == RAILS
    # each port pin carries its label on Metal3
    lay = cv.layout
    texts = {s.text.string for li in lay.layer_indexes() for s in cv.cell.shapes(li).each(db.Shapes.STexts)
             if lay.get_info(li).datatype != 0}
    assert set(spec.ports) - RAILS <= texts


def test_cmos_cell_cdl_ports_and_devices(mux):
    spec, cv, text = mux
    head = text.splitlines()[0].split()
    assert head[:2] == [".SUBCKT", "mux2"] and head[2:] == list(spec.ports)
    mos = [ln.split() for ln in text.splitlines() if ln.startswith("M")]
    assert len(mos) == 2 * len(spec.columns) == 16
    assert sum(t[5] == "sg13_lv_nmos" for t in mos) == sum(t[5] == "sg13_lv_pmos" for t in mos) == 8
    assert all(t[4] == "sub!" for t in mos if t[5] == "sg13_lv_nmos")
    assert all(t[4] == spec.bulk_p for t in mos if t[5] == "sg13_lv_pmos")
    assert all("W=0.3u" in t and "L=0.13u" in t for t in mos)
    assert sum(d["kind"] in ("nmos", "pmos") for d in cv.devices) == 16
    # a device per column and half, with its column's nets (d g s)
    by = {t[0]: t[1:4] for t in mos}
    for tag, n, p in spec.columns:
        assert tuple(by[f"MN{tag}"]) == n and tuple(by[f"MP{tag}"]) == p
    # the inner nodes stay inside: no port, but on the devices
    inner = {"l1_0", "l1_1", "t_b0", "t_b1"}
    assert inner & set(head) == set() and inner <= {x for t in mos for x in t}
    # the taps of the two rings (ptap1 to VSS, ntap1 to the NWell net)
    assert any(ln.startswith("R") and "ptap1" in ln for ln in text.splitlines())
    assert any(ln.startswith("R") and "ntap1" in ln and spec.bulk_p in ln for ln in text.splitlines())


def test_finger_counts_against_the_schematic():
    """finger_mismatches lists the devices drawn with another finger count than the schematic's ng:
    on the sized default design the 28 outside the trim DACs (the row chooser folds them for area
    and matching), none of the 68 DAC devices; a narrow one-device netlist drawn as written lists
    none, the same device written ng=2 is listed, and so is a 2 um one the chooser folds."""
    from bias_sizer.layout.bias_top import finger_mismatches
    got = finger_mismatches(FIXTURE.read_text())
    names = {g.split(":")[0] for g in got}
    assert len(got) == 28 and "XP2: schematic ng 8, drawn 2 x 1" in got
    assert not {n for n in names if n.startswith(("XT", "XINV_"))}
    one = ".subckt bias_top VDD VSS\nXM1 VDD VDD VSS VSS sg13_lv_nmos w=0.500u l=1.000u ng=1 m=1\n.ends bias_top\n"
    assert finger_mismatches(one) == []
    assert finger_mismatches(one.replace("ng=1", "ng=2")) == ["XM1: schematic ng 2, drawn 1 x 1"]
    # a 2 um device written ng=1: the row chooser folds it into 1 um fingers
    assert finger_mismatches(one.replace("w=0.500u", "w=2.000u")) == ["XM1: schematic ng 1, drawn 1 x 2"]


def test_every_port_is_a_pin_on_the_nearer_edge():
    """compose_block puts each port's Metal5 pin on the north or south edge of the cells, the nearer
    one: a three-row OTA (tail at the bottom, load at the top) brings VBN out south and VDD north,
    each label on a Metal5 line that reaches the edge."""
    from bias_sizer.layout.cells.block import Placed, compose_block
    from bias_sizer.layout.cells.mos_row import MosRowSpec, mos_row
    from bias_sizer.layout.tech.kit_layers import layer
    tail = MosRowSpec(name="tail", kind="nmos", pattern="DTTD", w_m=2e-6, l_m=1e-6, nets={"T": ("TAIL", "VBN", "VSS")})
    pair = MosRowSpec(name="pair", kind="nmos", pattern="DABBAD", w_m=2e-6, l_m=0.5e-6,
                      nets={"A": ("OUTM", "INP", "TAIL"), "B": ("OUT", "INN", "TAIL")})
    load = MosRowSpec(name="load", kind="pmos", pattern="DABBAD", w_m=2e-6, l_m=1e-6,
                      nets={"A": ("OUTM", "OUTM", "VDD"), "B": ("OUT", "OUTM", "VDD")}, dummy_net="VDD", tap_net="VDD")
    ports = ["VDD", "VSS", "INP", "INN", "OUT", "VBN"]
    cv, _ = compose_block("ota5", [[Placed(s.name, *mos_row(s))] for s in (tail, pair, load)], ports)
    bb = cv.cell.bbox()
    li = cv.layout.find_layer(*layer("Metal5", "text"))
    texts = {s.text.string: s.text for s in cv.cell.shapes(li).each() if s.is_text()}
    assert set(texts) == set(ports)
    m5 = db.Region(cv.cell.shapes(cv.layout.find_layer(*layer("Metal5"))))
    side = {}
    for net, t in texts.items():
        line = [p.bbox() for p in m5.each() if p.bbox().contains(db.Point(t.x, t.y))]
        assert line, net
        north, south = abs(line[0].top - bb.top) <= 100, abs(line[0].bottom - bb.bottom) <= 100
        assert north or south, (net, line[0], bb)
        side[net] = "north" if north else "south"
    assert side["VBN"] == "south" and side["VDD"] == "north"

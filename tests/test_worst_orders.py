"""Worst, least and greatest figures on unequal inputs, in both orders (no simulator).

Every figure that is judged or reported as a worst case is picked here from unequal inputs, once
with the extreme first and once with it last: a min() and max() (or argmin/argmax) that changed
places fails in either order, and so does a pick that merely takes the first or the last entry.
Each test checks the value and the ``where`` text it names. The bench results are synthetic tables
fed through ``measure.aggregate`` as the suite feeds it, so the picks inside ``aggregate`` (the Iq
point over temperature, the master-current drift, the junction maximum, the worst output of the
ripple, Rout and delivered-current rows, the latest start-up) are checked where they are made.
"""
from pathlib import Path

import numpy as np
import pytest

from bias_sizer import flow
from bias_sizer.benches import measure as M
from bias_sizer.kit.binding import Corner, ToolError
from bias_sizer.sim.runner import SimResult
from bias_sizer.specs.table import check, load_spec
from fakes import fake_result as _result
from fakes import ports_table as _ports

SPEC = Path(__file__).resolve().parents[1] / "specs" / "bias_top.yaml"
TT = Corner()
SS = Corner("ss", "wcs", "bcs")
TEMPS = (-10.0, 27.0, 100.0)


def _verdicts(rows: dict) -> dict:
    return {v.row.id: v for v in check(load_spec(SPEC), rows)}


def _dc_result(corner: Corner, vdd: float, imaster=50e-6, iq=60e-6, iouts=None, iouts_comp=None,
               nodes: dict | None = None) -> SimResult:
    """A regulating dc_temp sweep at TEMPS (two-way form without the up sweep) at one corner and
    supply; ``nodes``: extra node columns (npn terminals)."""
    job = M.dc_temp_job("", corner, vdd, min(TEMPS), max(TEMPS), 5.0)
    n = len(TEMPS)
    t = np.array(TEMPS)
    ports = _ports(n, imaster=imaster, iq=iq, iouts=iouts) | {"temp-sweep": t}
    comp = _ports(n, imaster=imaster, iq=iq, iouts=iouts_comp) | {"temp-sweep": t}
    node_tab = {"temp-sweep": t, "xdut.va": np.full(n, 0.7), "xdut.vb": np.full(n, 0.7)}
    node_tab |= {k: np.asarray(v, float) for k, v in (nodes or {}).items()}
    return _result(job, {"ports.txt": ports, "nodes.txt": node_tab, "comp.txt": comp})


def _orders(*cases):
    """Each case as given and reversed (the extreme first, then last)."""
    out = []
    for i, (points, expected) in enumerate(cases):
        out.append(pytest.param(list(points), expected, id=f"case{i}-as-given"))
        out.append(pytest.param(list(points)[::-1], expected, id=f"case{i}-reversed"))
    return out


# ------------------------------------------------------------------------------------ _row itself
ROW_POINTS = [(7.5, "hot, 1.32 V"), (5.0, "typ, 1.2 V"), (3.0, "cold, 1.08 V")]


@pytest.mark.edge("worst corner")
@pytest.mark.parametrize("points", [ROW_POINTS, ROW_POINTS[::-1]], ids=["largest-first", "largest-last"])
def test_row_max_takes_the_largest(points):
    row = M._row(points, "max")
    assert (row["value"], row["where"]) == (7.5, "hot, 1.32 V")
    assert [p["value"] for p in row["values"]] == [v for v, _ in points]   # every point kept, in order
    assert "min" not in row and "max" not in row


@pytest.mark.edge("worst corner")
@pytest.mark.parametrize("points", [ROW_POINTS, ROW_POINTS[::-1]], ids=["least-last", "least-first"])
def test_row_min_takes_the_least(points):
    row = M._row(points, "min")
    assert (row["value"], row["where"]) == (3.0, "cold, 1.08 V")
    assert "min" not in row and "max" not in row


@pytest.mark.edge("worst corner")
@pytest.mark.parametrize("points, expected", _orders(
    # the farthest from 10 is the lowest point
    ([(9.0, "isnk1, ss"), (10.4, "isnk2, tt"), (10.8, "isrc1, ff")],
     {"value": (9.0, "isnk1, ss"), "min": (9.0, "isnk1, ss"), "max": (10.8, "isrc1, ff")}),
    # the farthest from 10 is the highest point
    ([(9.6, "isnk1, ss"), (10.3, "isnk2, tt"), (11.5, "isrc1, ff")],
     {"value": (11.5, "isrc1, ff"), "min": (9.6, "isnk1, ss"), "max": (11.5, "isrc1, ff")}),
))
def test_row_far_takes_the_farthest_and_both_ends(points, expected):
    row = M._row(points, "far:10")
    assert (row["value"], row["where"]) == expected["value"]
    assert (row["min"], row["min_where"]) == expected["min"]
    assert (row["max"], row["max_where"]) == expected["max"]


@pytest.mark.edge("worst corner")
@pytest.mark.parametrize("points", [[(0.585, "ss, -10 C"), (0.603, "tt, 27 C"), (0.612, "ff, 100 C")],
                                    [(0.612, "ff, 100 C"), (0.603, "tt, 27 C"), (0.585, "ss, -10 C")]],
                         ids=["lowest-first", "lowest-last"])
def test_vref_rows_report_the_ends_of_the_far_row(points):
    """The Vref rows judge the least and the greatest Vref of the far row, each with its own place."""
    row = M._row(points, f"far:{M.VREF_NOM_V}")
    assert (row["value"], row["where"]) == (0.585, "ss, -10 C")
    v = _verdicts({"vref_v": row})
    assert (v["vref_min"].value, v["vref_min"].where, v["vref_min"].status) == (0.585, "ss, -10 C", "PASS")
    assert (v["vref_max"].value, v["vref_max"].where, v["vref_max"].status) == (0.612, "ff, 100 C", "PASS")


# ---------------------------------------------------------------------- picks inside aggregate()
@pytest.mark.edge("worst corner")
@pytest.mark.parametrize("tt_first", [True, False], ids=["tt-first", "ss-first"])
@pytest.mark.parametrize("peak_cold", [True, False], ids=["peak-cold", "peak-hot"])
def test_iq_row_is_the_highest_point_over_temperature_and_corners(tt_first, peak_cold):
    """Per sweep the temperature of the highest Iq, then the highest over the sweeps."""
    tt_iq = [80e-6, 70e-6, 60e-6] if peak_cold else [60e-6, 70e-6, 80e-6]
    ss_iq = [90e-6, 75e-6, 65e-6] if not peak_cold else [65e-6, 75e-6, 90e-6]
    res = [_dc_result(TT, 1.2, iq=tt_iq), _dc_result(SS, 1.2, iq=ss_iq)]
    rows, _ = M.aggregate(res if tt_first else res[::-1], [])
    ss_t, tt_t = ("100", "-10") if peak_cold else ("-10", "100")
    points = {(round(p["value"] * 1e12), p["where"]) for p in rows["iq_a"]["values"]}
    assert points == {(80_000_000, f"tt/typ/typ, {tt_t} C, 1.2 V"), (90_000_000, f"ss/wcs/bcs, {ss_t} C, 1.2 V")}
    assert rows["iq_a"]["value"] == pytest.approx(90e-6, rel=1e-12)
    assert rows["iq_a"]["where"] == f"ss/wcs/bcs, {ss_t} C, 1.2 V"
    v = _verdicts(rows)["iq"]
    assert v.value == pytest.approx(90.0, rel=1e-9) and v.where == rows["iq_a"]["where"] and v.status == "PASS"


@pytest.mark.edge("worst corner")
@pytest.mark.parametrize("imaster, t_worst", [([50.5e-6, 50.0e-6, 49.2e-6], "100"),
                                              ([49.2e-6, 50.0e-6, 50.5e-6], "-10")],
                         ids=["largest-drift-hot", "largest-drift-cold"])
def test_master_current_drift_is_the_largest_deviation_from_27c(imaster, t_worst):
    """|I(T)/I(27 C) - 1| at typ: 1.0 % on one side, 1.6 % on the other, 0 at 27 C; the row is
    the 1.6 % and its temperature. The far row of the master current keeps both ends."""
    rows, _ = M.aggregate([_dc_result(TT, 1.2, imaster=imaster)], [])
    drift = rows["imaster_temp_pct"]
    assert drift["value"] == pytest.approx(1.6, rel=1e-9)
    assert drift["where"] == f"tt/typ/typ, {t_worst} C, 1.2 V"
    i_row = rows["imaster_a"]
    assert (i_row["min"], i_row["min_where"]) == (pytest.approx(49.2e-6, rel=1e-12), f"tt/typ/typ, {t_worst} C, 1.2 V")
    t_hi = "-10" if t_worst == "100" else "100"
    assert (i_row["max"], i_row["max_where"]) == (pytest.approx(50.5e-6, rel=1e-12), f"tt/typ/typ, {t_hi} C, 1.2 V")
    v = _verdicts(rows)
    assert v["imaster_temp"].value == pytest.approx(1.6, rel=1e-9) and v["imaster_temp"].where == drift["where"]
    assert v["imaster_min"].where == i_row["min_where"] and v["imaster_max"].where == i_row["max_where"]


NPN = [{"inst": "xdut.q1", "c": "xdut.c1", "b": "xdut.b1", "e": "0"},
       {"inst": "xdut.q2", "c": "xdut.c2", "b": "xdut.b2", "e": "xdut.e2"}]


def _npn_nodes(scale: float, reverse: bool) -> dict:
    """q1: largest junction VCE = 1.2 V * scale at one end of the sweep; q2: VCE 1.35 V * scale."""
    nodes = {"xdut.b1": [0.70, 0.75, 0.80], "xdut.c1": [1.0 * scale, 1.1 * scale, 1.2 * scale],
             "xdut.b2": [0.70, 0.72, 0.74], "xdut.c2": [1.45 * scale, 1.3 * scale, 1.25 * scale],
             "xdut.e2": [0.10 * scale, 0.10 * scale, 0.10 * scale]}
    return {k: np.array(v[::-1] if reverse else v) for k, v in nodes.items()}


@pytest.mark.edge("worst corner")
@pytest.mark.parametrize("npn", [NPN, NPN[::-1]], ids=["q1-first", "q2-first"])
@pytest.mark.parametrize("reverse", [False, True], ids=["points-as-given", "points-reversed"])
def test_npn_junction_max_of_devices_and_points(npn, reverse):
    """The largest |VBE|, |VBC|, |VCE| over devices and points: q2's VCE 1.35 V, not q1's 1.2 V
    nor any smaller junction."""
    vmax, seen = M.npn_junction_max_v(_npn_nodes(1.0, reverse), npn)
    assert vmax == pytest.approx(1.35, rel=1e-12) and seen == 2


@pytest.mark.edge("worst corner")
@pytest.mark.parametrize("ss_first", [True, False], ids=["ss-first", "tt-first"])
def test_npn_junction_row_is_the_highest_sweep(ss_first):
    """Two sweeps (tt at 1.08 V; ss at 1.32 V, every collector and emitter 10 % higher): the row is
    the ss sweep's 1.485 V (q2's VCE), judged against the 1.5 V row."""
    res = [_dc_result(SS, 1.32, nodes=_npn_nodes(1.1, False)), _dc_result(TT, 1.08, nodes=_npn_nodes(1.0, True))]
    rows, _ = M.aggregate(res if ss_first else res[::-1], NPN)
    row = rows["npn_junction_max_v"]
    assert row["value"] == pytest.approx(1.485, rel=1e-12)
    assert row["where"] == "ss/wcs/bcs, 1.32 V"
    assert sorted(round(p["value"], 6) for p in row["values"]) == [1.35, 1.485]
    v = _verdicts(rows)["npn_junction"]
    assert v.value == pytest.approx(1.485, rel=1e-12) and v.where == "ss/wcs/bcs, 1.32 V" and v.status == "PASS"


@pytest.mark.edge("worst corner")
@pytest.mark.parametrize("low_out, high_out, low_where, high_where, far", [
    ("isnk2", "isrc1", "isnk2 at 0.6 V, tt/typ/typ, -10 C, 1.2 V",
     "isrc1 at 0.85 V, tt/typ/typ, 100 C, 1.2 V", "low"),
    ("isrc1", "isnk2", "isrc1 at 0.85 V, tt/typ/typ, 100 C, 1.2 V",
     "isnk2 at 0.6 V, tt/typ/typ, -10 C, 1.2 V", "high"),
], ids=["low-is-isnk2-held", "low-is-isrc1-at-compliance"])
def test_delivered_current_rows_take_the_worst_output(low_out, high_out, low_where, high_where, far):
    """isnk2 held at VDD/2 and isrc1 at its compliance voltage carry the extremes (each at one end
    of the sweep); every other output delivers 10 uA. The rows' least and greatest name them."""
    sweep_cold_first = [9.5e-6, 9.8e-6, 9.9e-6] if far == "low" else [10.6e-6, 10.2e-6, 10.1e-6]
    sweep_hot_last = [10.1e-6, 10.2e-6, 10.4e-6] if far == "low" else [9.9e-6, 9.8e-6, 9.7e-6]
    iouts, iouts_comp = {"isnk2": sweep_cold_first}, {"isrc1": sweep_hot_last}
    rows, _ = M.aggregate([_dc_result(TT, 1.2, iouts=iouts, iouts_comp=iouts_comp)], [])
    row = rows["iout_a"]
    lo, hi = (9.5e-6, 10.4e-6) if far == "low" else (9.7e-6, 10.6e-6)
    assert (row["min"], row["min_where"]) == (pytest.approx(lo, rel=1e-12), low_where)
    assert (row["max"], row["max_where"]) == (pytest.approx(hi, rel=1e-12), high_where)
    far_value, far_where = (lo, low_where) if far == "low" else (hi, high_where)
    assert (row["value"], row["where"]) == (pytest.approx(far_value, rel=1e-12), far_where)
    v = _verdicts(rows)
    assert v["iout_min"].where == low_where and v["iout_min"].value == pytest.approx(lo * 1e6, rel=1e-9)
    assert v["iout_max"].where == high_where and v["iout_max"].value == pytest.approx(hi * 1e6, rel=1e-9)
    assert (v["iout_min"].status, v["iout_max"].status) == ("PASS", "PASS")


def _ripple_result(cond: M.Condition, bumps: dict) -> SimResult:
    """A 50 MHz ripple run: each output in ``bumps`` (fraction) rises by that much of its 10 uA
    from 100 to 300 ns (after the first edge, before the settled window of the last two periods)."""
    job = M.ripple_job("", cond, 50e6)
    t = np.linspace(0.0, job.meta["t_stop_s"], 5001)
    on = (t >= 100e-9) & (t <= 300e-9)
    iouts = {o: 10e-6 * (1 + h * on) for o, h in bumps.items()}
    return _result(job, {"ripple.txt": _ports(len(t), iouts=iouts) | {"time": t}})


@pytest.mark.edge("worst corner")
@pytest.mark.parametrize("bumps, worst", [({"isnk3": 0.004, "isrc2": 0.007}, "isrc2"),
                                          ({"isnk3": 0.007, "isrc2": 0.004}, "isnk3")],
                         ids=["larger-on-the-later-output", "larger-on-the-earlier-output"])
def test_ripple_rows_take_the_worst_output(bumps, worst):
    rows, _ = M.aggregate([_ripple_result(M.Condition(TT, 27.0, 1.2), bumps)], [])
    where = f"{worst}, tt/typ/typ, 27 C, 1.2 V, 50 MHz"
    for key in ("ripple_iout_inst_pct", "ripple_iout_pct"):
        assert rows[key]["value"] == pytest.approx(0.7, rel=1e-6), key
        assert rows[key]["where"] == where, key
        assert len(rows[key]["values"]) == len(M.OUTPUTS)
    v = _verdicts(rows)["ripple_iout"]
    assert v.value == pytest.approx(0.7, rel=1e-6) and v.where == where and v.status == "PASS"


def _rout_result(cond: M.Condition, rout: dict) -> SimResult:
    """Rout sweeps of isnk1 and isrc1, each a straight line of slope 1/rout[output] through
    10 uA at VDD/2, up and down alike."""
    job = M.rout_job("", cond, 0.05, tuple(rout))
    hold = cond.vdd_v / 2
    tables = {}
    for o, r in rout.items():
        start, stop = (M.COMPLIANCE_V, cond.vdd_v) if o in M.SINKS else (0.0, cond.vdd_v - M.COMPLIANCE_V)
        for suffix, v in (("", np.linspace(start, stop, 18)), ("_down", np.linspace(hold, start, 6))):
            tab = _ports(len(v), iouts={o: 10e-6 + (v - hold) / r}) | {"v-sweep": v}
            tables[f"rout_v{o[1:]}{suffix}.txt"] = tab
    return _result(job, tables)


@pytest.mark.edge("worst corner")
@pytest.mark.parametrize("rout, worst", [({"isnk1": 5e6, "isrc1": 2e6}, "isrc1"),
                                         ({"isnk1": 2e6, "isrc1": 5e6}, "isnk1")],
                         ids=["least-on-the-source", "least-on-the-sink"])
def test_rout_row_takes_the_least_output(rout, worst):
    rows, _ = M.aggregate([_rout_result(M.Condition(TT, 27.0, 1.2), rout)], [])
    row = rows["rout_min_ohm"]
    assert row["value"] == pytest.approx(2e6, rel=1e-6) and row["where"] == f"{worst}, tt/typ/typ, 27 C, 1.2 V"
    assert sorted(round(p["value"]) for p in row["values"]) == [2_000_000, 5_000_000]
    v = _verdicts(rows)["rout"]
    assert v.value == pytest.approx(2.0, rel=1e-6) and v.where == row["where"] and v.status == "PASS"


def _startup_result(cond: M.Condition, ramp_s: float, delay_s: float) -> SimResult:
    """A start-up run: Vref and the master current at 0 until ramp_s + delay_s, then at their
    final values (every output regulating at the end): settles delay_s after the ramp."""
    job = M.startup_job("", cond, ramp_s)
    t_on = ramp_s + delay_s
    t = np.unique(np.concatenate([np.linspace(0.0, ramp_s + 60e-6, 2001), [t_on]]))
    up = t >= t_on
    tab = _ports(len(t), vref=np.where(up, 0.6, 0.0), imaster=np.where(up, 50e-6, 0.0)) | {"time": t}
    return _result(job, {"startup.txt": tab})


@pytest.mark.edge("worst corner")
@pytest.mark.parametrize("ramps", [((1e-6, 12e-6), (1e-5, 5e-6), (1e-4, 3e-6)),
                                   ((1e-6, 3e-6), (1e-5, 5e-6), (1e-4, 12e-6))],
                         ids=["latest-on-the-fastest-ramp", "latest-on-the-slowest-ramp"])
def test_latest_startup_is_the_row(ramps):
    cond = M.Condition(TT, -10.0, 1.08)
    rows, _ = M.aggregate([_startup_result(cond, r, d) for r, d in ramps], [])
    slow_ramp = max(ramps, key=lambda rd: rd[1])[0]
    where = f"tt/typ/typ, -10 C, 1.08 V, ramp {slow_ramp:g} s"
    row = rows["startup_s"]
    assert row["value"] == pytest.approx(12e-6, rel=1e-9) and row["where"] == where
    assert sorted(round(p["value"] * 1e6, 6) for p in row["values"]) == [3.0, 5.0, 12.0]
    v = _verdicts(rows)["startup"]
    assert v.value == pytest.approx(12.0, rel=1e-9) and v.where == where and v.status == "PASS"


# ------------------------------------------------------------------------------ the supply range
@pytest.mark.edge("worst corner")
@pytest.mark.parametrize("vdds", [[1.32, 1.2, 1.08], [1.08, 1.2, 1.32]], ids=["highest-first", "lowest-first"])
def test_supply_range_is_the_least_and_greatest_supply(vdds):
    reg = {"value": 1, "where": "tt/typ/typ, 1.2 V"}
    row = flow.supply_range({"dc_regulation_ok": reg}, {"vdds_v": vdds})
    assert (row["min"], row["max"]) == (1.08, 1.32)
    assert row["where"] == f"all DC points regulated at {', '.join(f'{v:g}' for v in vdds)} V"
    v = _verdicts({"supply_ok_v": row})["supply"]
    assert (v.value, v.high, v.status) == (1.08, 1.32, "PASS")


@pytest.mark.edge("worst corner")
@pytest.mark.parametrize("vdds", [[1.32, 1.15], [1.15, 1.32]], ids=["highest-first", "lowest-first"])
def test_supply_range_short_at_the_low_end_fails(vdds):
    """Regulating only from 1.15 V: the range's low end is 1.15 V whichever supply came first,
    and the 1.08..1.32 V row FAILs on it."""
    row = flow.supply_range({"dc_regulation_ok": {"value": 1, "where": "x"}}, {"vdds_v": vdds})
    assert (row["min"], row["max"]) == (1.15, 1.32)
    v = _verdicts({"supply_ok_v": row})["supply"]
    assert (v.value, v.high, v.status) == (1.15, 1.32, "FAIL")


# -------------------------------------------------------------------------- the sizing's box TC
SIZING_SPEC = {"tc_max_ppm": 40.0, "temp_min_c": -10.0, "temp_max_c": 100.0}


def _sized(corners):
    from bias_sizer.sizing.design import Design
    return Design({}, {"spec": SIZING_SPEC, "corner_tc": corners, "simulated_typ": {"tc_box_ppm": 5.0}})


def _corner(name, vdd, tc, regulated=True):
    return {"corner": name, "vdd_v": vdd, "box_tc_ppm": tc, "regulated": regulated}


@pytest.mark.edge("worst corner")
@pytest.mark.parametrize("corners", [[_corner("ss/wcs/bcs", 1.32, 45.0), _corner("tt/typ/typ", 1.08, 12.0),
                                      _corner("ff/bcs/wcs", 1.08, 30.0)],
                                     [_corner("ff/bcs/wcs", 1.08, 30.0), _corner("tt/typ/typ", 1.08, 12.0),
                                      _corner("ss/wcs/bcs", 1.32, 45.0)]],
                         ids=["worst-first", "worst-last"])
def test_sizing_box_tc_names_the_worst_corner(tmp_path, corners):
    from bias_sizer.sizing.refine import check_trimmed_tc, worst_corner_tc
    assert worst_corner_tc(corners) == 45.0
    with pytest.raises(ToolError, match=r"reads 45\.0 ppm/C at ss/wcs/bcs, 1\.32 V \(typ 5\.0 ppm/C\)"):
        check_trimmed_tc(_sized(corners), tmp_path)


@pytest.mark.edge("worst corner")
@pytest.mark.parametrize("corners", [[_corner("ss/wcs/bcs", 1.32, 38.0), _corner("tt/typ/typ", 1.08, 12.0)],
                                     [_corner("tt/typ/typ", 1.08, 12.0), _corner("ss/wcs/bcs", 1.32, 38.0)]],
                         ids=["worst-first", "worst-last"])
def test_sizing_box_tc_within_the_row_is_kept(tmp_path, corners):
    from bias_sizer.sizing.refine import check_trimmed_tc, worst_corner_tc
    assert worst_corner_tc(corners) == 38.0
    assert check_trimmed_tc(_sized(corners), tmp_path) is None


@pytest.mark.edge("worst corner")
@pytest.mark.parametrize("corners", [[_corner("ff/bcs/wcs", 1.08, 3.0, regulated=False), _corner("tt/typ/typ", 1.08, 12.0),
                                      _corner("ss/wcs/bcs", 1.32, 30.0)],
                                     [_corner("ss/wcs/bcs", 1.32, 30.0), _corner("tt/typ/typ", 1.08, 12.0),
                                      _corner("ff/bcs/wcs", 1.08, 3.0, regulated=False)]],
                         ids=["unregulated-first", "unregulated-last"])
def test_sizing_box_tc_corner_out_of_regulation_is_the_worst(tmp_path, corners):
    """A corner out of regulation has no box TC (its 3.0 ppm/C, the least figure here, is not one):
    it is the worst corner, whatever its figure and place."""
    from bias_sizer.sizing.refine import check_trimmed_tc, worst_corner_tc
    assert worst_corner_tc(corners) == float("inf")
    with pytest.raises(ToolError, match=r"reads no regulation at ff/bcs/wcs, 1\.08 V"):
        check_trimmed_tc(_sized(corners), tmp_path)


@pytest.mark.edge("worst corner")
@pytest.mark.parametrize("order", [0, 1])
def test_a_regulated_corner_without_a_box_tc_is_the_worst_in_either_order(tmp_path, order):
    """A regulated sweep whose box TC is NaN (no figure, e.g. one temperature) is the worst corner
    whichever comes first: the sizing refuses the spec, naming that corner."""
    import math
    from bias_sizer.kit.binding import ToolError
    from bias_sizer.sizing.design import Design
    from bias_sizer.sizing.refine import check_trimmed_tc, worst_corner_tc
    corners = [{"corner": "tt/typ/typ", "vdd_v": 1.08, "box_tc_ppm": 45.0, "regulated": True},
               {"corner": "ss/wcs/bcs", "vdd_v": 1.32, "box_tc_ppm": math.nan, "regulated": True}]
    corners = corners[::-1] if order else corners
    assert worst_corner_tc(corners) == math.inf
    design = Design({}, {"spec": {"tc_max_ppm": 40.0, "temp_min_c": -10.0, "temp_max_c": 100.0},
                         "corner_tc": corners, "simulated_typ": {"tc_box_ppm": 5.0}})
    with pytest.raises(ToolError, match="at ss/wcs/bcs, 1.32 V"):
        check_trimmed_tc(design, tmp_path)

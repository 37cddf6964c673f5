"""One item alone past a limit: rows reduced over corners, supplies, ramps, runs and DACs FAIL when
a single item is just past the limit while the rest pass, and the verdict's 'where' names that
item, for each side of the limit and each term of a compound verdict (supply: regulation at each
end; start-up: settle time and the zero-current state; Monte Carlo: the 3-sigma figure and runs
that do not regulate; trim: monotonic and the range at each end). The figures go through the
benches' own reduction (benches.measure.aggregate) from fake ngspice tables, then the checker."""
from pathlib import Path

import numpy as np
import pytest

from bias_sizer import flow
from bias_sizer.benches import measure as M
from bias_sizer.kit.binding import Corner
from bias_sizer.sim.runner import SimJob
from bias_sizer.specs.table import check, load_spec
from fakes import fake_result, ports_table

SPEC = load_spec(Path(__file__).resolve().parents[1] / "specs" / "bias_top.yaml")
TEMPS = (-10.0, 27.0, 100.0)
VDDS = (1.08, 1.2, 1.32)


def _ports(n=1, vref=0.6, imaster=50e-6, iout=10e-6):
    """A port table of n points with every output at iout."""
    return ports_table(n, vref, imaster, iouts={o: iout for o in M.OUTPUTS})


def _result(kind, cond, tables, **meta):
    return fake_result(SimJob(f"{kind}_{len(tables)}", "", list(tables), {"kind": kind, "cond": cond} | meta), tables)


def _loop_nodes(err_v=0.0):
    return {"xdut.va": np.array([0.7]), "xdut.vb": np.array([0.7 - err_v]),
            "xdut.vset": np.array([0.6]), "xdut.vitap": np.array([0.6])}


def _dc(vdd, corner=Corner(), bad_temp=None, trim=None, codes=None):
    """A DC temperature result of fresh op points at TEMPS; at bad_temp the bandgap loop's error is
    100 mV (a latched core)."""
    tables = {}
    for k, t in enumerate(TEMPS):
        tables[f"ports_{k}.txt"] = _ports()
        tables[f"comp_{k}.txt"] = _ports()
        tables[f"nodes_{k}.txt"] = _loop_nodes(0.1 if t == bad_temp else 0.0)
    return _result("dc_temp", M.Condition(corner, None, vdd), tables, temps_c=list(TEMPS), trim=trim,
                   codes=codes, compliance_v=0.35)


def _verdict(rows, row_id):
    return {v.row.id: v for v in check(SPEC, rows)}[row_id]


def _orders(items, k):
    """The list with its odd item k first, in the middle and last (k is moved)."""
    rest = items[:k] + items[k + 1:]
    return [[items[k]] + rest, rest[:1] + [items[k]] + rest[1:], rest + [items[k]]]


# ---------------------------------------------------------------- supply: regulation at each end
@pytest.mark.edge("one item alone")
@pytest.mark.parametrize("bad_vdd", [VDDS[0], VDDS[-1]])
@pytest.mark.parametrize("order", [0, 1, 2])
def test_supply_fails_when_one_end_does_not_regulate(bad_vdd, order):
    results = _orders([_dc(v, bad_temp=27.0 if v == bad_vdd else None) for v in VDDS], VDDS.index(bad_vdd))[order]
    rows, _ = M.aggregate(results, [])
    rows["supply_ok_v"] = flow.supply_range(rows, {"vdds_v": list(VDDS)})
    v = _verdict(rows, "supply")
    assert v.status == "FAIL" and f"27 C, {bad_vdd:g} V" in v.where, v.where
    ok_rows, _ = M.aggregate([_dc(x) for x in VDDS], [])
    ok_rows["supply_ok_v"] = flow.supply_range(ok_rows, {"vdds_v": list(VDDS)})
    assert _verdict(ok_rows, "supply").status == "PASS"


@pytest.mark.edge("one item alone")
def test_supply_range_short_of_an_end_fails():
    """Every point regulates, but the supplies simulated stop short of an end: FAIL."""
    rows, _ = M.aggregate([_dc(v) for v in (1.08, 1.2)], [])
    rows["supply_ok_v"] = flow.supply_range(rows, {"vdds_v": [1.08, 1.2]})
    assert _verdict(rows, "supply").status == "FAIL"


# ---------------------------------------------------------------- start-up: settle time, zero state
def _startup(ramp_s, settle_s, end_ok=True, op_ok=None, t_ref_s=None):
    """A start-up result: Vref and the master current step to their final values settle_s after
    the end of the ramp (t_ref); end_ok False leaves the block in the zero-current state."""
    t_ref_s = ramp_s if t_ref_s is None else t_ref_s
    t = np.round(np.arange(0.0, t_ref_s + 60e-6, 10e-9), 12)
    up = t >= t_ref_s + settle_s - 1e-15
    tab = _ports(len(t))
    tab["time"] = t
    tab["v(vref)"] = np.where(up, 0.6, 0.3) if end_ok else np.full(len(t), 0.01)
    tab["i(vssm)"] = np.where(up, 50e-6, 20e-6) if end_ok else np.full(len(t), 1e-9)
    tables = {"startup.txt": tab}
    if op_ok is not None:
        tables["op.txt"] = _ports() if op_ok else _ports(vref=0.01, imaster=1e-9, iout=1e-9)
    return _result("startup", M.Condition(Corner(), 27.0, 1.2), tables, ramp_s=ramp_s, settle_tol=0.01)


RAMPS = (1e-6, 1e-5, 1e-4)


@pytest.mark.edge("one item alone")
@pytest.mark.parametrize("settle_us, status", [(20.02, "FAIL"), (19.98, "PASS")])
@pytest.mark.parametrize("order", [0, 1, 2])
def test_startup_one_ramp_settles_just_past_the_limit(settle_us, status, order):
    limit_us = SPEC.row("startup").max
    assert limit_us == 20.0
    results = _orders([_startup(r, (settle_us if r == 1e-5 else 5.0) * 1e-6, op_ok=True) for r in RAMPS], 1)[order]
    rows, _ = M.aggregate(results, [])
    v = _verdict(rows, "startup")
    assert v.status == status and v.value == pytest.approx(settle_us, abs=0.011)
    assert "ramp 1e-05 s" in v.where, v.where
    assert _verdict(rows, "zero_state").status == "PASS"


@pytest.mark.edge("one item alone")
@pytest.mark.parametrize("order", [0, 1, 2])
def test_zero_state_one_ramp_stays_at_zero(order):
    """One ramp ends in the zero-current state: zero_state FAILs naming it (and its start-up time is
    no time: FAIL too), the rest are fine."""
    results = _orders([_startup(r, 5e-6, end_ok=(r != 1e-4)) for r in RAMPS], 2)[order]
    rows, _ = M.aggregate(results, [])
    z = _verdict(rows, "zero_state")
    assert z.status == "FAIL" and "ramp 0.0001 s" in z.where
    s = _verdict(rows, "startup")
    assert s.status == "FAIL" and "ramp 0.0001 s" in s.where


@pytest.mark.edge("one item alone")
@pytest.mark.parametrize("order", [0, 1, 2])
def test_zero_state_one_op_from_zero_nodeset_is_stuck(order):
    """Every ramp settles in time, but one DC operating point from the 0 V nodeset is the zero
    state: zero_state FAILs naming the op, start-up PASSes."""
    results = _orders([_startup(r, 5e-6, op_ok=(r != 1e-6)) for r in RAMPS], 0)[order]
    rows, _ = M.aggregate(results, [])
    z = _verdict(rows, "zero_state")
    assert z.status == "FAIL" and "DC op from 0 V nodeset" in z.where
    assert _verdict(rows, "startup").status == "PASS"


# ---------------------------------------------------------------- Monte Carlo: 3-sigma, regulation
_Z = np.array([-1.5, -1.0, -0.5, 0.0, 0.5, 1.0, 1.5])
_Z = _Z / np.std(_Z, ddof=1)      # unit sample sigma, zero mean


def _mc(vdd, sigma3_pct, bad_run=None, loop_nodes=True):
    """A Monte Carlo result whose Vref 3-sigma is sigma3_pct of 0.6 V; bad_run: a run in the zero
    state; loop_nodes False: the runs' tables lack the OTA loop-error nodes."""
    tables = {}
    vref = 0.6 * (1 + _Z * sigma3_pct / 300)
    for k, x in enumerate(vref, start=1):
        tables[f"mc_{k}.txt"] = _ports(vref=0.01 if k == bad_run else x)
        tables[f"mcn_{k}.txt"] = _loop_nodes() if loop_nodes else {"vref": np.array([x])}
    return _result("mc", M.Condition(Corner(mismatch=True), 27.0, vdd), tables, seed=1)


@pytest.mark.edge("one item alone")
@pytest.mark.parametrize("past", [True, False])
@pytest.mark.parametrize("order", [0, 1])
def test_mc_one_supply_just_past_the_3sigma_limit(past, order):
    limit = SPEC.row("vref_mismatch").max
    odd = limit * (1.001 if past else 0.999)
    results = [_mc(1.08, 1.0), _mc(1.32, odd)]
    rows, _ = M.aggregate(results[::-1] if order else results, [])
    v = _verdict(rows, "vref_mismatch")
    assert v.value == pytest.approx(odd, rel=1e-9) and "1.32 V" in v.where
    assert v.status == ("FAIL" if past else "PASS")


@pytest.mark.edge("one item alone")
@pytest.mark.parametrize("order", [0, 1])
def test_mc_one_run_out_of_regulation_is_runs_failed(order):
    results = [_mc(1.08, 1.0), _mc(1.32, 1.0, bad_run=4)]
    rows, _ = M.aggregate(results[::-1] if order else results, [])
    v = _verdict(rows, "vref_mismatch")
    assert v.status == "runs failed" and "1.32 V" in v.where and "1 of 7 MC runs" in v.where


@pytest.mark.edge("regulation")
def test_mc_runs_without_loop_error_nodes_are_not_regulating():
    """Runs whose node tables lack the OTA inputs are not shown to regulate: runs failed, saying why."""
    rows, _ = M.aggregate([_mc(1.2, 1.0, loop_nodes=False)], [])
    v = _verdict(rows, "vref_mismatch")
    assert v.status == "runs failed" and "7 of 7" in v.where and "loop-error nodes" in v.where
    rows, _ = M.aggregate([_mc(1.2, 1.0)], [])
    assert _verdict(rows, "vref_mismatch").status == "PASS"


# ---------------------------------------------------------------- trim: monotonic, range at each end
def _trim(corner, y):
    """A trim result of one 8-code TRIMI DAC whose code sweep gives master currents y (A)."""
    tables = {f"trimi_{c}.txt": _ports(imaster=x) for c, x in enumerate(y)}
    dacs = [{"name": "trimi", "nets": ["trimi0", "trimi1", "trimi2"], "codes": len(y), "default": len(y) // 2}]
    return _result("trim", M.Condition(corner, 27.0, 1.2), tables, dacs=dacs, targets={"trimi": 50e-6})


def _ramp(lo_frac, hi_frac, n=8):
    """Code sweep from (1 + lo_frac) to (1 + hi_frac) times the 50 uA target."""
    return list(50e-6 * (1 + np.linspace(lo_frac, hi_frac, n)))


CORNERS = (Corner(), Corner("ss", "wcs", "wcs"), Corner("ff", "bcs", "bcs"))


@pytest.mark.edge("one item alone")
@pytest.mark.parametrize("order", [0, 1, 2])
def test_trim_one_corner_not_monotonic(order):
    y = _ramp(-0.2, 0.2)
    y[4], y[5] = y[5], y[4]                      # one falling step
    results = _orders([_trim(c, y if c == CORNERS[1] else _ramp(-0.2, 0.2)) for c in CORNERS], 1)[order]
    rows, _ = M.aggregate(results, [])
    v = _verdict(rows, "trim_monotonic")
    assert v.status == "FAIL" and "ss/wcs/wcs" in v.where
    assert _verdict(rows, "trim_range").status == "PASS"


@pytest.mark.edge("one item alone")
@pytest.mark.parametrize("end", ["top", "bottom"])
@pytest.mark.parametrize("past", [True, False])
@pytest.mark.parametrize("order", [0, 1, 2])
def test_trim_range_one_corner_short_at_one_end(end, past, order):
    """The range must reach beyond the target at both ends (strict > 0 %): one corner whose top
    (or bottom) code lands 0.1 % short of the target FAILs naming it; 0.1 % beyond PASSes."""
    reach = -0.001 if past else 0.001
    odd = _ramp(-0.2, reach) if end == "top" else _ramp(-reach, 0.2)
    results = _orders([_trim(c, odd if c == CORNERS[2] else _ramp(-0.2, 0.2)) for c in CORNERS], 2)[order]
    rows, _ = M.aggregate(results, [])
    v = _verdict(rows, "trim_range")
    assert v.status == ("FAIL" if past else "PASS") and "ff/bcs/bcs" in v.where, v.where
    assert v.value == pytest.approx(reach * 100, abs=1e-6)


# ---------------------------------------------------------------- a failed trim bench
@pytest.mark.edge("missing input")
def test_a_failed_trim_bench_makes_the_trimmed_rows_runs_failed():
    """A corner whose trim bench gave no codes ran its 'trimmed' DC bench at the default codes: the
    trimmed master-current and delivered rows are runs failed, naming the corner; with codes they
    are measured."""
    ss = Corner("ss", "wcs", "wcs")
    results = [_dc(1.2, trim="default"), _dc(1.2, trim="trimmed", codes={"TRIMI": 3, "TRIMV": 4}),
               _dc(1.2, ss, trim="default"), _dc(1.2, ss, trim="trimmed", codes=None)]
    rows, _ = M.aggregate(results, [])
    for rid in ("imaster_min", "imaster_max", "iout_min", "iout_max", "vref_trimmed"):
        v = _verdict(rows, rid)
        assert v.status == "runs failed" and "ss/wcs/wcs" in v.where and "no codes" in v.where, (rid, v.where)
    assert _verdict(rows, "vref_min").status == "PASS"            # the untrimmed rows stand
    rows, _ = M.aggregate(results[:3] + [_dc(1.2, ss, trim="trimmed", codes={"TRIMI": 2, "TRIMV": 4})], [])
    assert _verdict(rows, "imaster_min").status == "PASS"

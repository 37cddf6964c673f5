"""The trim DACs (issue 15): the sizing rule, the ladder, the switches, the netlist they render, the
DAC figures and the per-run Monte Carlo trim. No simulation here (the CI gate runs the benches)."""
import math
import re

import numpy as np
import pytest

from bias_sizer.benches import measure as M
from bias_sizer.characterise.store import load_device_data
from bias_sizer.kit.binding import ToolError
from bias_sizer.sim.netlist import default_trim_codes, trim_instance, trim_levels, trim_ports, trim_taps
from bias_sizer.sizing import hand_design, netlist_text
from bias_sizer.sizing import trim as T
from bias_sizer.specs.table import check, load_spec

# the default design's own inputs to the rule (sizing report of the default spec): drift, process
# spread and mismatch 3-sigma of Imaster and of Vref, as fractions
I_FIG = dict(drift_frac=0.0156, process_frac=0.1215, mismatch_frac=0.0185)
V_FIG = dict(drift_frac=0.0032, process_frac=0.0108, mismatch_frac=0.0163)


@pytest.fixture(scope="module")
def dev():
    return load_device_data()


def rules(tol_i=0.08, tol_v=0.05):
    return (T.dac_rule("TRIMI", "imaster", tol_i, **I_FIG),
            T.dac_rule("TRIMV", "vref", tol_v, sigma3_frac=0.015, **V_FIG))


# ---- the rule ---------------------------------------------------------------------------------
def test_rule_equations_for_the_default_spec():
    ri, rv = rules()
    assert ri.range_frac == pytest.approx((0.1215 + 0.0185) * (1 + T.RANGE_MARGIN))
    assert ri.step_max_frac == pytest.approx((0.08 - 0.0156) * 2 * T.QUANT_SHARE)
    assert ri.bits == 3 and ri.default_code == 4 and ri.codes == 8
    assert ri.lsb_frac == pytest.approx(ri.range_frac / 3) and ri.lsb_frac <= ri.step_max_frac
    # the fewest bits: one bit fewer does not reach the range in steps of step_max
    assert (2 ** (ri.bits - 2) - 1) * ri.step_max_frac < ri.range_frac
    # Vref: the 3-sigma row sets the step (LSB/sqrt 12 per sigma), not the +-5 % window
    assert rv.step_max_frac == pytest.approx(math.sqrt(12) * 0.015 / 3)
    assert rv.bits == 3 and rv.lsb_frac == pytest.approx(rv.range_frac / 3)


def test_a_tighter_window_gets_a_finer_step_and_more_bits():
    """Issue 15: a spec with another tolerance (40 uA +-5 %) gets another range and step."""
    wide, _ = rules(tol_i=0.08)
    tight, _ = rules(tol_i=0.05)
    assert tight.step_max_frac == pytest.approx(0.05 - 0.0156)
    assert tight.bits == 4 and wide.bits == 3
    assert tight.lsb_frac < wide.lsb_frac / 2
    assert tight.range_frac == pytest.approx(wide.range_frac)       # the range follows the spread


def test_window_used_up_by_drift_is_refused():
    with pytest.raises(ToolError, match="spec row 'imaster'.*drift"):
        T.dac_rule("TRIMI", "imaster", 0.0156, 0.0156, 0.12, 0.02)
    T.dac_rule("TRIMI", "imaster", 0.0157, 0.0156, 0.0, 0.0)        # just inside: a design


def test_more_than_six_bits_is_refused():
    with pytest.raises(ToolError, match="more than 6 bits"):
        T.dac_rule("TRIMI", "imaster", 0.02, 0.0156, 0.12, 0.02)


# ---- the ladder and the switches ---------------------------------------------------------------
def test_ladder_realises_both_rules(dev):
    res = dev.res["rppd"]
    ri, rv = rules()
    r4 = 17 * T.seg_ohm(res, 0.69, 27.09)
    lad = T.build_ladder(res, r4, 27.09, 0.69, ri, rv)
    fig = T.ladder_figures(lad, res, ri.default_code, rv.default_code)
    assert fig["r_vref_ohm"] == pytest.approx(r4, rel=0.01)          # untrimmed Vref = the sized one
    for k, rule in (("i", ri), ("v", rv)):
        assert fig[f"{k}_lsb_max_frac"] <= rule.step_max_frac
        assert fig[f"{k}_up_frac"] >= rule.range_frac * 0.98 and fig[f"{k}_down_frac"] >= rule.range_frac
    assert all(w >= T.W_LADDER_MIN_UM for w in lad.coarse_w_um)
    assert lad.i_taps[-1] == len(lad.coarse_w_um) - lad.span      # top TRIMI tap = the fine string's foot


def test_switch_rule_uses_the_worst_corner(dev):
    spec = {"temp_min_c": -10.0, "temp_max_c": 100.0, "vdd_min_v": 1.08}
    sw = T.size_switch(dev, spec, [0.5, 0.62], 150e3, 3)
    assert sw["path_ohm"] <= sw["limit_ohm"] and sw["w_um"] >= T.SW_W_MIN_UM
    # a tap twice as stiff needs a wider gate (or the minimum already meets it)
    stiff = T.size_switch(dev, spec, [0.5, 0.62], 30e3, 3)
    assert stiff["w_um"] > sw["w_um"]
    assert stiff["path_ohm"] <= stiff["limit_ohm"] < sw["limit_ohm"]
    # the gate conducts less at the low supply than at the nominal one
    assert T.switch_ron_ohm(dev, 1.0, 0.6, 1.08, "ss", 100) > T.switch_ron_ohm(dev, 1.0, 0.6, 1.2, "ss", 100)


def _dac_design(dev):
    d = hand_design({}, dev)
    res = dev.res[d.params["r_model"]]
    ri, rv = rules()
    r4 = d.params["r4_seg"] * T.seg_ohm(res, d.params["ru_w"], d.params["r4_l"])
    lad = T.build_ladder(res, r4, d.params["r4_l"], d.params["ru_w"], ri, rv)
    sw = {"w_um": 0.3, "l_um": 0.13}
    d.report["trim"] = {"template": T.trim_template(lad, d.params["r_model"], ri, rv, sw, sw, 20.0)}
    return d, lad, ri, rv


def _selected(text: str, port: str, code: int, bits: int, out: str) -> set:
    """Ladder nodes an ideal-switch reading of the mux lines connects to ``out`` at ``code``."""
    high = {f"{port}{k}".lower() for k in range(bits) if (code >> k) & 1}
    high |= {f"{port}_b{k}".lower() for k in range(bits) if not (code >> k) & 1}
    edges = []
    for line in text.splitlines():
        m = re.match(r"^(XT[IV]\S+)N\s+(\S+)\s+(\S+)\s+(\S+)\s", line)
        if m and m.group(3).lower() in high:         # NMOS of a gate that is on
            edges.append((m.group(2).lower(), m.group(4).lower()))
    reach, grew = {out.lower()}, True
    while grew:
        grew = False
        for a, b in edges:
            if (a in reach) != (b in reach):
                reach |= {a, b}
                grew = True
    return reach


def test_dac_netlist_ports_taps_and_mux_logic(dev):
    d, lad, ri, rv = _dac_design(dev)
    text, plain = netlist_text(d), netlist_text(d, trim=False)
    assert trim_ports(plain) == []
    assert trim_ports(text) == ["TRIMI0", "TRIMI1", "TRIMI2", "TRIMV0", "TRIMV1", "TRIMV2"]
    assert default_trim_codes(trim_ports(text)) == {"TRIMI": 4, "TRIMV": 4}
    taps = trim_taps(text)
    tpl = d.report["trim"]["template"]
    assert taps == {"TRIMI": tpl["i_nodes"], "TRIMV": tpl["v_nodes"]}
    for port, dac, out in (("trimi", "TRIMI", "vitap"), ("trimv", "TRIMV", "VREF")):
        for code in range(8):
            got = _selected(text, port, code, 3, out)
            assert taps[dac][code].lower() in got
            assert not ({t.lower() for t in taps[dac]} - {taps[dac][code].lower()}) & got
    # R4 keeps its instance names (the planted fault r4_halved), one length for every segment
    segs = re.findall(r"^XR4F?_\d+ .* l=([\d.]+)u", text, re.M)
    assert len(segs) == len(lad.coarse_w_um) + lad.fine and set(segs) == {f"{d.params['r4_l']:.3f}"}
    # the current generator forces its reference tap, the P4 branch feeds the ladder top
    assert re.search(r"^XOTA_CG vset vitap ", text, re.M) and re.search(r"^XP4C vtop ", text, re.M)
    # without the DACs (trim=False, as the refine rounds simulate the block) the loop forces Vref
    assert re.search(r"^XOTA_CG vset VREF ", plain, re.M)


def test_bench_instance_ties_bits_to_the_rails():
    text = ".subckt bias_top VDD VSS VSSM PD VREF ISNK1 ISNK2 ISNK3 ISNK4 ISRC1 ISRC2 TRIMI0 TRIMI1 TRIMV0\n.ends\n"
    line, sources = trim_instance(text, {"TRIMI": 2})
    assert line.endswith("isrc2 trimi0 trimi1 trimv0 bias_top")
    assert sources == ["Vtrimi0 trimi0 0 DC 0", "Vtrimi1 trimi1 vdd DC 0", "Vtrimv0 trimv0 vdd DC 0"]
    assert trim_levels(trim_ports(text)) == [("trimi0", 0), ("trimi1", 1), ("trimv0", 1)]
    assert trim_instance(".subckt bias_top VDD VSS\n.ends\n")[1] == []


# ---- DAC figures, rows and the Monte Carlo trim -------------------------------------------------
def test_dac_figures_of_an_ideal_and_a_broken_ladder():
    y = 50e-6 * (1 + 0.05 * (np.arange(8) - 4))
    f = M.dac_figures(y, 4, 46e-6)
    assert f["code"] == 2 and f["step_min_lsb"] == pytest.approx(1.0) and f["dnl_max_lsb"] < 1e-9
    assert f["untrimmed"] == pytest.approx(50e-6) and f["lsb_pct"] == pytest.approx(5.0)
    assert f["margin_pct"] == pytest.approx(min((y[-1] / 46e-6 - 1), (1 - y[0] / 46e-6)) * 100)
    # the top gate of the lower half stuck on: the upper half averages with the lower one
    bad = y.copy()
    bad[4:] = 0.6 * y[:4] + 0.4 * y[4:]
    g = M.dac_figures(bad, 4, 50e-6)
    assert g["step_min_lsb"] < 0 and g["dnl_max_lsb"] > 1
    # a DAC whose codes run the wrong way is not monotonic (rising) either
    assert M.dac_figures(y[::-1], 4, 50e-6)["step_min_lsb"] < 0


@pytest.mark.parametrize("row,key,value,status", [
    ("trim_monotonic", "trim_step_min_lsb", 0.0, "FAIL"), ("trim_monotonic", "trim_step_min_lsb", 1e-4, "PASS"),
    ("trim_range", "trim_range_margin_pct", 0.0, "FAIL"), ("trim_range", "trim_range_margin_pct", 0.01, "PASS"),
    ("imaster_min", "imaster_a", 45.999e-6, "FAIL"), ("imaster_min", "imaster_a", 46.0e-6, "PASS"),
    ("imaster_max", "imaster_a", 54.001e-6, "FAIL"), ("imaster_max", "imaster_a", 54.0e-6, "PASS"),
])
def test_trim_rows_at_their_edges(row, key, value, status):
    spec = load_spec("specs/bias_top.yaml")
    got = {v.row.id: v for v in check(spec, {key: {"value": value, "where": "edge", "min": value,
                                                    "max": value, "values": []}})}
    assert got[row].status == status


def test_monte_carlo_trim_reads_every_code_from_the_taps():
    taps = {"TRIMI": ["r4n1", "r4n2"], "TRIMV": ["r4n2", "r4f1"]}
    nodes = [{"v(xdut.r4n1)": np.array([0.50]), "v(xdut.r4n2)": np.array([0.55]), "v(xdut.r4f1)": np.array([0.60]),
              "v(xdut.vset)": np.array([0.552]), "v(xdut.vitap)": np.array([0.55])},
             {"v(xdut.r4n1)": np.array([0.47]), "v(xdut.r4n2)": np.array([0.59]), "v(xdut.r4f1)": np.array([0.64]),
              "v(xdut.vset)": np.array([0.471]), "v(xdut.vitap)": np.array([0.47])}]
    meta = {"taps": taps, "targets": {"trimi": 50e-6, "trimv": 0.6}}
    t = M.mc_trim(meta, nodes, np.array([0.55, 0.62]), np.array([55.2e-6, 51.9e-6]))
    assert list(t["codes_v"]) == [1, 0] and list(t["vref"]) == [0.60, 0.59]
    # run 1 sits at code 1 (vitap = tap 1, offset 2 mV); code 0 gives 55.2 uA * (0.50 + 0.002) / 0.552
    assert list(t["codes_i"]) == [0, 0]
    assert t["imaster"][0] == pytest.approx(55.2e-6 * 0.502 / 0.552)
    assert t["imaster"][1] == pytest.approx(51.9e-6)
    # the pin must be the default code's tap: here it is not (0.55 V against 0.60 V), and it shows
    assert t["tap_check_v"] == pytest.approx(0.05) and t["tap_check_v"] > M.TAP_CHECK_V


@pytest.mark.parametrize("bench_lsb_pct,agree", [(5.38, True), (5.38 * 1.049, True), (5.38 * 1.051, False),
                                                  (5.38 * 2, False), (-5.38, False)])
def test_trim_lsb_twin(tmp_path, bench_lsb_pct, agree):
    """The sizing's ladder LSB against the trim bench's at typ: 5 % apart passes, a factor 2 or a
    swapped code sense fails, and a missing bench fails."""
    import json
    from bias_sizer import flow
    pred = {"trim": {"TRIMI": {"lsb_ladder_frac": 0.0538}}}
    ok, lines = flow.trim_twins(pred, [{"dac": "TRIMI", "corner": "tt/typ/typ", "lsb_pct": bench_lsb_pct}], True)
    assert ok is agree and ("agree" in lines[0]) is agree
    assert flow.trim_twins(pred, [], True)[0] is False


def _dc_values(corner="ss/wcs/bcs", i0=50e-6):
    """Trimmed DC points of one corner: 25 and 30 C at 1.08 and 1.32 V (linear in T and VDD)."""
    return [{"value": i0 * (1 + 1e-4 * (t - 27) + 1e-3 * (v - 1.2)),
             "where": f"{corner}, {t:g} C, {v:g} V, trimmed (TRIMI 2, TRIMV 3)"}
            for t in (25.0, 30.0) for v in (1.08, 1.32)]


@pytest.mark.parametrize("bench_factor,agree", [(1.0, True), (1.0019, True), (1.0021, False), (0.9979, False),
                                                 (1.0537, False)])
def test_trimmed_point_twin(tmp_path, bench_factor, agree):
    """The trim bench's trimmed Imaster against the trimmed DC bench interpolated to 27 C and the
    nominal supply: 0.19 % apart passes, 0.21 % (either side) or one TRIMI LSB fails."""
    import json
    from bias_sizer import flow
    got = {"imaster_a": {"values": _dc_values()}}
    assert flow.dc_at(got["imaster_a"]["values"], "ss/wcs/bcs", 27.0, 1.2) == pytest.approx(50e-6)
    assert flow.dc_at(got["imaster_a"]["values"], "ss/wcs/bcs", 40.0, 1.2) is None      # not bracketed
    rows = [{"dac": "TRIMI", "corner": "ss/wcs/bcs", "vdd_v": 1.2, "trimmed": 50e-6 * bench_factor}]
    ok, lines = flow.trim_point_twins(got, rows, True)
    assert ok is agree, lines
    rows = [{"dac": "TRIMI", "corner": "ff/bcs/wcs", "vdd_v": 1.2, "trimmed": 50e-6}]
    assert flow.trim_point_twins(got, rows, True)[0] is False                            # nothing to compare


def test_short_form_monte_carlo_at_both_supply_ends_once_each():
    """The short form runs the row's Monte Carlo at both supply ends; a plan of one supply (the
    planted-fault runs) runs it once, and the jobs have distinct names."""
    from bias_sizer import flow
    from bias_sizer.kit.binding import Corner
    cond = flow.bench_conditions(load_spec("specs/bias_top.yaml"))
    assert M.resolve_plan(True, "schematic", cond).mc_vdds_v == [1.08, 1.32]
    one = M.resolve_plan(True, "schematic", cond, corners=[Corner()], vdds=[1.2])
    assert one.mc_vdds_v == [1.2]
    jobs = M.build_jobs(".subckt bias_top VDD VSS\n.ends\n", ".subckt bias_top VDD VSS\n.ends\n", one)
    names = [j.name for j in jobs]
    assert len(names) == len(set(names)) and sum(j.meta["kind"] == "mc" for j in jobs) == 1


@pytest.mark.edge("twins")
@pytest.mark.parametrize("order", [0, 1])
def test_a_trim_corner_the_dc_bench_missed_fails_the_twin(order):
    """One trim corner bracketed by the trimmed DC bench and agreeing, another not measured there:
    the twin fails and names the missing corner, whichever comes first."""
    from bias_sizer import flow
    got = {"imaster_a": {"values": _dc_values()}}
    rows = [{"dac": "TRIMI", "corner": "ss/wcs/bcs", "vdd_v": 1.2, "trimmed": 50e-6},
            {"dac": "TRIMI", "corner": "ff/bcs/wcs", "vdd_v": 1.2, "trimmed": 50e-6}]
    ok, lines = flow.trim_point_twins(got, rows[::-1] if order else rows, True)
    assert ok is False
    bad = [ln for ln in lines if "DISAGREE" in ln]
    assert len(bad) == 1 and "ff/bcs/wcs" in bad[0] and "not measured" in bad[0], lines

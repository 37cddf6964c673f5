"""Re-targeting by spec: the temperature range, supplies, corners, Monte Carlo and the resistor type
reach the sizing, the bench decks and the table; a variant prints its own targets; the mismatch row
shows the device budget beside the Monte Carlo. The spec files are in tests/cases/ (the CI gate
sizes them in full: reports/ci.py, 're-targeted specs')."""
from pathlib import Path

import pytest

from bias_sizer import flow
from bias_sizer.benches import measure as M
from bias_sizer.benches.mismatch import mc_against_budget, sample_sigma_interval
from bias_sizer.characterise.store import load_device_data
from bias_sizer.kit.binding import Corner, ToolError
from bias_sizer.sizing import hand_design
from bias_sizer.sizing.design import RES_MIN_UM
from bias_sizer.specs.table import check, format_table, is_brief_spec, load_spec

REPO = Path(__file__).resolve().parents[1]
SPEC = REPO / "specs" / "bias_top.yaml"
CASES = Path(__file__).parent / "cases"
STANDIN = (CASES / "standin_bias_top.sp").read_text()


@pytest.fixture(scope="module")
def dev():
    return load_device_data()


@pytest.fixture(scope="module")
def default(dev):
    return hand_design(flow.sizing_targets(load_spec(SPEC)), dev)


def _hand(name: str, dev):
    return hand_design(flow.sizing_targets(load_spec(CASES / name)), dev)


def test_wide_range_reaches_every_bench_deck():
    """-40..125 C: the DC bench sweeps -40..125 C with a fresh op at both ends, every AC and transient
    bench runs at -40 and at 125 C, the Monte Carlo at 27 C; the default spec stays at -10..100 C."""
    for name, ends in (("spec_t40_125.yaml", (-40.0, 125.0)), (str(SPEC), (-10.0, 100.0))):
        cond = flow.bench_conditions(load_spec(CASES / name))
        assert cond["temps_c"] == (ends[0], 27.0, ends[1])
        plan = M.resolve_plan(True, "schematic", cond)
        jobs = M.build_jobs(STANDIN, STANDIN, plan)
        dc = [j for j in jobs if j.meta["kind"] == "dc_temp"]
        assert dc and all(j.meta["temps_c"][0] == ends[0] and j.meta["temps_c"][-1] == ends[1] for j in dc)
        assert all(f"option temp = {ends[0]:g}" in j.deck.replace(".0\n", "\n") or f"option temp = {ends[0]}" in j.deck
                   for j in dc)
        for kind in ("psrr", "loop", "ripple", "startup"):
            temps = {j.meta["cond"].temp_c for j in jobs if j.meta["kind"] == kind}
            assert {ends[0], ends[1]} <= temps, (kind, temps)
            decks = [j.deck for j in jobs if j.meta["kind"] == kind]
            assert any(f".temp {ends[0]:g}" in d for d in decks) and any(f".temp {ends[1]:g}" in d for d in decks)
        assert {j.meta["cond"].temp_c for j in jobs if j.meta["kind"] == "mc"} == {27.0}


def test_wide_range_gives_another_design(dev, default):
    """-40..125 C: VBE at -40 C (wcs) leaves less headroom, so P2..P4 get a smaller VSD (still above
    their VDSsat); the PTAT ratio is set over the wider range."""
    wide = _hand("spec_t40_125.yaml", dev)
    assert wide.report["spec"]["temp_min_c"] == -40.0
    h, h0 = wide.report["headroom"], default.report["headroom"]
    assert h["vbe_cold_v"] > h0["vbe_cold_v"] + 0.03
    assert h["p2_vdsat_v"] + 0.03 <= h["p_vsd_v"] < h0["p_vsd_v"] == 0.25
    assert wide.params != default.params and wide.params["pccb_w"] != default.params["pccb_w"]
    assert wide.report["core"]["k_r2_r3"] != default.report["core"]["k_r2_r3"]


def test_headroom_gate_at_its_edge(dev):
    """The supply row's hand gate: P2..P4 keep their VDSsat + margin at the cold end, or the spec is
    refused naming the row; a supply 1 mV above the edge passes, 1 mV below is refused."""
    base = flow.sizing_targets(load_spec(CASES / "spec_t40_125.yaml"))
    h = _hand("spec_t40_125.yaml", dev).report["headroom"]
    spare = h["p_vsd_v"] - (h["p2_vdsat_v"] + 0.03)        # what the -40 C design has left over its edge
    edge = base["vdd_min_v"] - spare
    ok = hand_design(dict(base, vdd_min_v=edge + 1e-3), dev).report["headroom"]
    assert ok["p_vsd_v"] == pytest.approx(ok["p2_vdsat_v"] + 0.03, abs=1.5e-3)
    with pytest.raises(ToolError, match="spec row 'supply' .* cannot be met: VBE at -40 C"):
        hand_design(dict(base, vdd_min_v=edge - 1e-3), dev)


def test_beyond_the_characterisation_is_refused(dev):
    spec = flow.sizing_targets(load_spec(SPEC))
    with pytest.raises(ToolError, match="characterisation covers -40..125 C.*characterise --spec"):
        hand_design(dict(spec, temp_min_c=-40.01), dev)
    with pytest.raises(ToolError, match="characterisation covers -40..125 C.*characterise --spec"):
        hand_design(dict(spec, temp_max_c=125.01), dev)
    hand_design(dict(spec, temp_max_c=125.0), dev)           # the edge of the tables is characterised


def test_rhigh_is_sized_from_rhigh_data(dev, default):
    """Forced rhigh: R1..R4 in rhigh with lengths from rhigh's own sheet resistance and the allocation
    from its ratio mismatch; the branch current held so that Iq at rhigh's -25 % corner stays under
    the limit; Rset and Rb stay rppd. (The full sizing refuses it naming box_tc: the CI gate.)"""
    d = _hand("spec_rhigh.yaml", dev)
    p, hi = d.params, dev.res["rhigh"]
    assert p["r_model"] == "rhigh" and default.params["r_model"] == "rppd"
    r_unit = hi.r_ohm(p["ru_w"] * 1e-6, p["ru_l"] * 1e-6)
    assert r_unit == pytest.approx(d.report["resistors"]["ru_ohm"], rel=0.01)     # rhigh's rsheet, dW, ends
    squares = p["ru_l"] / p["ru_w"] / (default.params["ru_l"] / default.params["ru_w"])
    assert squares == pytest.approx(dev.res["rppd"].rsheet_ohm_sq / hi.rsheet_ohm_sq, rel=0.25)   # ~1/5.2
    assert p["ru_w"] >= RES_MIN_UM
    iq = d.report["iq_budget"]
    assert iq["k_core"] > 1.5 > iq["k_set"] and d.report["i_branch_a"] < default.report["i_branch_a"]
    assert iq["iq_worst_a"] == pytest.approx(0.97 * 100e-6, rel=1e-6)
    assert d.report["allocation"]["sigma_v"] > default.report["allocation"]["sigma_v"]
    assert "rhigh, as the spec asks" in d.report["core_resistor_why"]
    assert "rppd" in netlist_models(d, "XRSET_P") and "rppd" in netlist_models(d, "XRB")


def netlist_models(design, prefix: str) -> set[str]:
    from bias_sizer.sizing import netlist_text
    return {ln.split()[4] for ln in netlist_text(design).splitlines() if ln.startswith(prefix)}


def test_auto_chooses_and_says_why(dev, default):
    """auto sizes both types and keeps the lower predicted Vref sigma (rppd for the brief's table);
    rppd forced gives the very same design."""
    assert default.report["spec"]["resistor"] == "auto" and default.params["r_model"] == "rppd"
    why = default.report["core_resistor_why"]
    assert why.startswith("rppd: the lower predicted Vref mismatch") and "rhigh: predicted" in why
    forced = hand_design(dict(flow.sizing_targets(load_spec(SPEC)), resistor="rppd"), dev)
    assert forced.params == default.params


def test_variants_are_other_designs(dev, default):
    low_v, low_i = _hand("spec_vref055.yaml", dev), _hand("spec_imaster40.yaml", dev)
    assert low_v.params["r4_seg"] * low_v.params["r4_l"] < default.params["r4_seg"] * default.params["r4_l"]
    assert low_i.params["master_units"] == 4 and default.params["master_units"] == 5
    assert low_i.params["rsp_l"] > default.params["rsp_l"]          # Rset = Vref / 40 uA
    assert len({str(sorted(d.params.items())) for d in (default, low_v, low_i)}) == 3


@pytest.mark.parametrize("name, own, other", [
    ("spec_vref055.yaml", "0.55 V +-5 %", "0.6 V +-5 %"),
    ("spec_imaster40.yaml", "40 uA +-8 %", "50 uA +-8 %"),
])
def test_variant_table_prints_its_own_targets(name, own, other):
    spec = load_spec(CASES / name)
    assert not is_brief_spec(spec)
    text = format_table({"schematic": check(spec, {})}, "t", spec)
    head = text.splitlines()[2]
    assert "target" in head and "brief" not in head and "paper" not in head
    assert own in text and other not in text and "630 mV" not in text and "0.60 V +-5 %" not in text
    base = load_spec(SPEC)
    assert is_brief_spec(base)
    base_text = format_table({"schematic": check(base, {})}, "t", base)
    assert "630 mV" in base_text and "0.6 V +-5 %" in base_text and "brief" in base_text.splitlines()[1]


def test_row_texts_follow_the_spec():
    wide = load_spec(CASES / "spec_t40_125.yaml")
    assert wide.row("box_tc").text == "Vref box TC, -40..125 C"
    assert load_spec(SPEC).row("box_tc").text == "Vref box TC, -10..100 C"
    assert "40-run" in wide.row("vref_mismatch").text


def test_mc_against_budget_interval():
    """The 95 % range of a sample sigma from n normal draws (Wilson-Hilferty) against the exact
    chi-square quantiles (k = 39: 23.654 and 58.120; k = 9: 2.700 and 19.023); a Monte Carlo far
    from the budget is marked OUTSIDE (the 0.55 V variant's 1.24 % against 1.65 %)."""
    lo, hi = sample_sigma_interval(40)
    assert lo == pytest.approx((23.654 / 39) ** 0.5, rel=2e-3) and hi == pytest.approx((58.120 / 39) ** 0.5, rel=2e-3)
    lo10, hi10 = sample_sigma_interval(10)
    assert lo10 == pytest.approx((2.700 / 9) ** 0.5, rel=5e-3) and hi10 == pytest.approx((19.023 / 9) ** 0.5, rel=5e-3)
    assert not mc_against_budget(1.24, 1.65, 40)[1]
    assert mc_against_budget(1.763, 1.66, 40)[1]
    assert mc_against_budget(lo * 1.001, 1.0, 40)[1] and not mc_against_budget(lo * 0.999, 1.0, 40)[1]
    assert mc_against_budget(hi * 0.999, 1.0, 40)[1] and not mc_against_budget(hi * 1.001, 1.0, 40)[1]


def test_budget_row_is_printed_beside_the_mc_and_judged_as_information():
    spec = load_spec(SPEC)
    rows = {"vref_mismatch_3sigma_pct": {"value": 1.24, "where": "tt/typ/typ+mm, 27 C, 1.08 V, seed 1, 40 runs"},
            "_run": {"mc_runs": 40}}
    budget = {"value": 1.65, "where": "device budget of the schematic, typ, 27 C, 1.2 V (80 terms)"}
    flow.mc_budget_note(rows, budget)
    assert "OUTSIDE the 40-run 95 % range" in rows["vref_mismatch_3sigma_pct"]["where"]
    assert "OUTSIDE" in rows["vref_mismatch_budget_3sigma_pct"]["where"]
    flow.mc_budget_note(rows, rows["vref_mismatch_budget_3sigma_pct"])      # a second verify: one note
    assert rows["vref_mismatch_budget_3sigma_pct"]["where"].count("MC 1.24") == 1
    v = {x.row.id: x for x in check(spec, rows)}
    assert v["vref_mismatch"].status == "PASS" and v["vref_mismatch_budget"].status == "info"
    ids = [r.id for r in spec.rows]
    assert ids.index("vref_mismatch_budget") == ids.index("vref_mismatch") + 1


def test_spec_corners_reach_the_plan():
    """The spec's corner names decide the short form's corners and the full form's."""
    cond = flow.bench_conditions(load_spec(SPEC))
    cond["corners"] = {"full": ["tt/typ/typ", "ss/wcs/wcs"], "short": ["tt/typ/typ", "sf/wcs/wcs", "fs/bcs/bcs"],
                       "short_dc": ["ss/wcs/bcs"]}
    short = M.resolve_plan(True, "schematic", cond)
    assert [c.name for c in short.corners] == ["tt/typ/typ", "sf/wcs/wcs", "fs/bcs/bcs", "ss/wcs/bcs"]
    assert {c.corner.name for c in short.conditions()} == {"tt/typ/typ", "sf/wcs/wcs", "fs/bcs/bcs"}
    full = M.resolve_plan(False, "schematic", cond)
    assert full.corners == [Corner(), Corner("ss", "wcs", "wcs")] and full.vdds_v == [1.08, 1.2, 1.32]


def _twin_build(tmp_path, sweep_ppm: float, bench_ppm: float, iq_hand_a: float, iq_bench_a: float):
    """A build folder holding one sizing prediction and one bench figure of each kind."""
    import json
    from bias_sizer.specs.measured import merge_measured
    p = flow.Paths(tmp_path)
    p.sizing.mkdir(parents=True)
    (p.sizing / "predictions.json").write_text(json.dumps({
        "corner_tc": [{"corner": "ss/wcs/bcs", "vdd_v": 1.32, "box_tc_ppm": sweep_ppm, "regulated": True}],
        "iq_worst_a": iq_hand_a}))
    merge_measured(tmp_path, "schematic", {
        "box_tc_ppm": {"value": bench_ppm, "values": [{"value": bench_ppm, "where": "ss/wcs/bcs, 1.32 V"}]},
        "iq_a": {"value": iq_bench_a}})
    return p


@pytest.mark.parametrize("sweep, iq_hand, agree", [
    (37.66 + flow.TWIN_TC_PPM * 0.99, 91.2e-6, True), (37.66 + flow.TWIN_TC_PPM * 1.01, 91.2e-6, False),
    (37.66 - flow.TWIN_TC_PPM * 1.01, 91.2e-6, False), (2 * 37.66, 91.2e-6, False),
    (37.66, 91.2e-6 * (1 + flow.TWIN_IQ_REL * 0.99), True), (37.66, 91.2e-6 * (1 + flow.TWIN_IQ_REL * 1.01), False),
    (37.66, 91.2e-6 * (1 - flow.TWIN_IQ_REL * 1.01), False),
])
def test_prediction_twins_at_their_limits(tmp_path, sweep, iq_hand, agree):
    """The sizing's corner sweep against the DC bench (0.5 ppm/C) and the hand Iq against the bench's
    highest (3 %): just inside agrees, just past on either side disagrees, a factor 2 disagrees."""
    ok, lines = flow.prediction_twins(_twin_build(tmp_path, sweep, 37.66, iq_hand, 91.2e-6))
    assert ok is agree, lines


def test_box_tc_refusal_at_its_limit(tmp_path):
    """The sizing refuses a spec naming box_tc when its worst corner sweep is past the row (40.01
    ppm/C, or a corner out of regulation), and keeps one at the limit (40.0)."""
    from bias_sizer.sizing.design import Design
    from bias_sizer.sizing.refine import check_trimmed_tc

    def design(worst, regulated=True):
        corners = [{"corner": "tt/typ/typ", "vdd_v": 1.08, "box_tc_ppm": 5.0, "regulated": True},
                   {"corner": "ss/wcs/bcs", "vdd_v": 1.32, "box_tc_ppm": worst, "regulated": regulated}]
        return Design({}, {"spec": {"tc_max_ppm": 40.0, "temp_min_c": -10.0, "temp_max_c": 100.0},
                           "corner_tc": corners, "simulated_typ": {"tc_box_ppm": 5.0}})
    check_trimmed_tc(design(40.0), tmp_path)
    with pytest.raises(ToolError, match=r"spec row 'box_tc' .* reads 40.0 ppm/C at ss/wcs/bcs, 1.32 V"):
        check_trimmed_tc(design(40.01), tmp_path)
    with pytest.raises(ToolError, match="no regulation at ss/wcs/bcs"):
        check_trimmed_tc(design(float("nan"), regulated=False), tmp_path)


def test_worst_corner_iq_holds_the_branch_current(dev):
    """The branch current is the typical share of the Iq budget unless the worst resistor corner
    needs less: rppd leaves it (bound 4.48 uA above 3.67), rhigh takes the bound, which puts the hand
    Iq at the worst corner exactly IQ_WORST_MARGIN under the row."""
    from bias_sizer.sizing.design import IQ_WORST_MARGIN, branch_current_a, merged_spec
    spec = merged_spec({})
    i_ppd, rep_ppd = branch_current_a(spec, dev.res, "rppd")
    i_hi, rep_hi = branch_current_a(spec, dev.res, "rhigh")
    assert i_ppd == rep_ppd["i_branch_typ_share_a"] < rep_ppd["i_branch_worst_corner_a"]
    assert i_hi == rep_hi["i_branch_worst_corner_a"] < rep_hi["i_branch_typ_share_a"]
    assert rep_hi["iq_worst_a"] == pytest.approx((1 - IQ_WORST_MARGIN) * spec["iq_max_a"], rel=1e-9)
    assert rep_ppd["iq_worst_a"] < (1 - IQ_WORST_MARGIN) * spec["iq_max_a"]


@pytest.mark.edge("twins")
@pytest.mark.parametrize("bench_ppm, agree", [(37.66 + 0.49, True), (37.66 + 0.51, False), (37.66 - 0.51, False),
                                              (37.66 + 1.0, False)])
def test_box_tc_twin_tolerance_is_half_a_ppm(tmp_path, bench_ppm, agree):
    """The box-TC twin's tolerance in figures, not in the constant's terms: 0.49 ppm/C apart agrees,
    0.51 ppm/C (either side) and 1 ppm/C disagree (a tolerance ten times looser would pass them)."""
    ok, lines = flow.prediction_twins(_twin_build(tmp_path, 37.66, bench_ppm, 91.2e-6, 91.2e-6))
    assert ok is agree, lines


@pytest.mark.edge("twins")
@pytest.mark.parametrize("order", [0, 1])
def test_a_sizing_corner_the_bench_did_not_measure_fails_the_twin(tmp_path, order):
    """Two corner sweeps, one measured by the DC bench and agreeing, the other not measured: the
    twin fails and names the missing corner, whichever comes first."""
    import json
    p = _twin_build(tmp_path, 37.66, 37.66, 91.2e-6, 91.2e-6)
    pred = json.loads((p.sizing / "predictions.json").read_text())
    corners = [pred["corner_tc"][0], {"corner": "ff/bcs/wcs", "vdd_v": 1.08, "box_tc_ppm": 12.0, "regulated": True}]
    pred["corner_tc"] = corners[::-1] if order else corners
    (p.sizing / "predictions.json").write_text(json.dumps(pred))
    ok, lines = flow.prediction_twins(p)
    assert ok is False
    bad = [ln for ln in lines if "DISAGREE" in ln]
    assert len(bad) == 1 and "ff/bcs/wcs, 1.08 V" in bad[0] and "not measured" in bad[0]

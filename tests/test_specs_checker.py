"""The spec checker: rows pass and fail on the right side of the limit; bad spec files are refused."""
from pathlib import Path

import pytest

from bias_sizer.kit.binding import ToolError
from bias_sizer.specs.table import any_fail, check, format_table, load_spec

REPO = Path(__file__).resolve().parents[1]
SPEC = REPO / "specs" / "bias_top.yaml"
CASES = Path(__file__).parent / "cases"


def test_every_brief_row_present_with_brief_figure():
    spec = load_spec(SPEC)
    ids = {r.id for r in spec.rows}
    for must in ("supply", "vref_min", "vref_max", "box_tc", "imaster_min", "imaster_max",
                 "imaster_temp", "vref_mismatch", "iq", "area", "npn_junction"):
        assert must in ids
    assert all(r.brief for r in spec.rows)
    assert spec.row("vref_max").paper == "630 mV"
    assert spec.row("box_tc").paper == "29 ppm/C"
    assert spec.row("area").paper == "0.038 mm2"


def test_row_outside_limit_fails_and_inside_passes():
    spec = load_spec(SPEC)
    good = {"vref_v": {"min": 0.595, "max": 0.605, "where_min": "ss/wcs/bcs"}, "box_tc_ppm": 25.0}
    bad = {"vref_v": {"min": 0.50, "max": 0.605}, "box_tc_ppm": 41.0}
    v_good = {v.row.id: v for v in check(spec, good)}
    v_bad = {v.row.id: v for v in check(spec, bad)}
    assert v_good["vref_min"].status == "PASS" and v_good["vref_min"].where == "ss/wcs/bcs"
    assert v_good["box_tc"].status == "PASS"
    assert v_bad["vref_min"].status == "FAIL" and v_bad["vref_min"].margin < 0
    assert v_bad["box_tc"].status == "FAIL"
    assert any_fail({"schematic": check(spec, bad)})
    assert not any_fail({"schematic": check(spec, good)})


def test_scaled_units_and_not_measured():
    spec = load_spec(SPEC)
    verdicts = {v.row.id: v for v in check(spec, {"imaster_a": {"min": 43e-6, "max": 50e-6}})}
    assert verdicts["imaster_min"].status == "FAIL"
    assert verdicts["imaster_min"].value == pytest.approx(43.0)
    assert verdicts["imaster_max"].status == "PASS"
    assert verdicts["iq"].status == "not measured"
    text = format_table({"schematic": check(spec, {})})
    assert "PASS" not in text.split("spec rows")[0]


def test_supply_range_row():
    spec = load_spec(SPEC)
    v = {x.row.id: x for x in check(spec, {"supply_ok_v": {"min": 1.08, "max": 1.32}})}
    assert v["supply"].status == "PASS"
    v = {x.row.id: x for x in check(spec, {"supply_ok_v": {"min": 1.15, "max": 1.32}})}
    assert v["supply"].status == "FAIL"


@pytest.mark.parametrize("name, message", [
    ("spec_malformed.yaml", "not valid YAML"),
    ("spec_negative_current.yaml", "imaster_a = -5e-06 is outside"),
    ("spec_no_rows.yaml", "no 'rows'"),
    ("spec_bad_revision.yaml", "'revisions' is not accepted"),
    ("spec_unknown_key.yaml", "unknown key"),
])
def test_bad_spec_files_refused(name, message):
    with pytest.raises(ToolError, match=message):
        load_spec(CASES / name)


def test_master_current_rows_hold_the_brief_window_after_one_trim():
    """The master-current rows are the brief's 50 uA +-8 % (46..54 uA). The characterised corner
    spread of every kit resistor is wider than 8 %, so an untrimmed Rset cannot hold it: the rows are
    judged after one trim (a design fact, not a reason to ease the limit), and the untrimmed span is
    an information row beside them. A trimmed figure just past the window FAILs."""
    from bias_sizer.characterise import load_device_data
    data = load_device_data()
    tightest = min(max(abs(f) for f in r.corner_frac.values()) for r in data.res.values())
    assert tightest > 0.08
    spec = load_spec(SPEC)
    assert spec.row("imaster_min").min == 46.0 and spec.row("imaster_max").max == 54.0
    assert "after one trim" in spec.row("imaster_min").text and "after one trim" in spec.row("imaster_max").text
    assert spec.row("imaster_untrimmed").key == "imaster_untrimmed_a"
    got = {v.row.id: v for v in check(spec, {"imaster_a": {"min": 45.99e-6, "max": 54.01e-6},
                                             "imaster_untrimmed_a": {"min": 44e-6, "max": 56e-6}})}
    assert got["imaster_min"].status == "FAIL" and got["imaster_max"].status == "FAIL"


def test_strict_limit_fails_at_the_limit():
    """The brief writes 'less than 1 %' for the output ripple: 1.0 % FAILs, 0.999 % PASSes; a
    '<=' row passes at its limit."""
    spec = load_spec(SPEC)
    assert spec.row("ripple_iout").strict and spec.row("ripple_iout").limit_text == "< 1"
    for value, status in ((1.0, "FAIL"), (1.001, "FAIL"), (0.999, "PASS")):
        v = {x.row.id: x for x in check(spec, {"ripple_iout_inst_pct": value, "box_tc_ppm": 40.0})}
        assert v["ripple_iout"].status == status, value
        assert v["box_tc"].status == "PASS"


def test_failed_runs_are_their_own_status():
    """A row whose runs failed is 'runs failed' (not FAIL, not PASS), whatever the finished runs
    gave; a 3-sigma from runs that did not regulate is not a measured 3-sigma."""
    spec = load_spec(SPEC)
    measured = {"vref_mismatch_3sigma_pct": {"value": 0.9, "where": "typ", "failed": ["3 of 40 MC runs not regulating"]},
                "box_tc_ppm": {"value": 20.0, "failed": ["ss/wcs/wcs: dc_temp run failed (timestep too small)"]}}
    v = {x.row.id: x for x in check(spec, measured)}
    assert v["vref_mismatch"].status == "runs failed" and "3 of 40" in v["vref_mismatch"].where
    assert v["box_tc"].status == "runs failed"
    assert any_fail({"schematic": check(spec, measured)})
    assert "2 runs failed" in format_table({"schematic": check(spec, measured)})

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
    ("spec_negative_current.yaml", "must be positive"),
    ("spec_no_rows.yaml", "no 'rows'"),
    ("spec_bad_revision.yaml", "engineering reason"),
])
def test_bad_spec_files_refused(name, message):
    with pytest.raises(ToolError, match=message):
        load_spec(CASES / name)


def test_milestone1_revision_is_backed_by_characterised_spread():
    """The +-8 % -> +-12 % Imaster revision stands only while no kit resistor spreads less than 8 %."""
    from bias_sizer.characterise import load_device_data
    data = load_device_data()
    tightest = min(max(abs(f) for f in r.corner_frac.values()) for r in data.res.values())
    assert tightest > 0.08
    spec = load_spec(SPEC)
    assert spec.row("imaster_min").min == 44.0 and spec.row("imaster_min").revised
    assert all(len(r["reason"]) > 100 for r in spec.revisions)

"""The spec's schema: every key known, typed and in its unit; each gate refuses a value just past
its limit and accepts one at it; bad spec files give one line and exit code 2."""
import os
import subprocess
import sys
from pathlib import Path

import pytest
import yaml

from bias_sizer.benches import measure as M
from bias_sizer.kit.binding import ToolError
from bias_sizer.specs import schema as S
from bias_sizer.specs.table import load_spec

REPO = Path(__file__).resolve().parents[1]
SPEC = REPO / "specs" / "bias_top.yaml"
CASES = Path(__file__).parent / "cases"
P = Path("test.yaml")


def _cli(*args):
    return subprocess.run([sys.executable, "-m", "bias_sizer.cli", *args], capture_output=True, text=True,
                          env=dict(os.environ))


@pytest.mark.parametrize("case, message", [
    ("spec_design_unknown_key.yaml", "unknown key(s) design.vref_mv"),
    ("spec_unknown_corner.yaml", "design.corners.short: unknown mos corner 'xx'"),
    ("spec_wrong_unit.yaml", "design.vref_v = '50 uA' is a current, the key takes voltage (V)"),
    ("spec_inverted_range.yaml", "temperature range inverted"),
    ("spec_unknown_resistor.yaml", "design.resistor = 'rsil' is unknown"),
    ("spec_row_wrong_unit.yaml", "row 'box_tc' unit 'uA' is a unit of A"),
])
@pytest.mark.parametrize("command", ["check", "size"])
def test_bad_spec_is_one_line_and_exit_2(case, message, command, tmp_path):
    """Before anything is simulated: `check` and `size` refuse the file with one line, exit code 2."""
    proc = _cli("--build", str(tmp_path), command, "--spec", str(CASES / case))
    lines = [ln for ln in proc.stderr.splitlines() if ln.strip()]
    assert proc.returncode == 2 and len(lines) == 1, proc.stderr
    assert lines[0].startswith("bias-sizer: error:") and message in lines[0], lines[0]
    assert not (tmp_path / "sizing").exists()


@pytest.mark.parametrize("field", [f for f in S.DESIGN_FIELDS if f.unit in ("V", "A", "s", "C", "1")],
                         ids=lambda f: f.key)
def test_each_number_key_accepts_its_range_ends_and_refuses_just_past(field):
    span = field.hi - field.lo
    for ok in (field.lo, field.hi):
        assert S._field_value(field, ok, P) == pytest.approx(ok)
    for bad in (field.lo - 1e-6 * span, field.hi + 1e-6 * span):
        with pytest.raises(ToolError, match=f"design.{field.key} = .* is outside"):
            S._field_value(field, bad, P)


@pytest.mark.parametrize("key, text, value", [
    ("vref_v", "600 mV", 0.6), ("vref_v", "0.55 V", 0.55), ("imaster_a", "50 uA", 50e-6),
    ("imaster_a", "50 µA", 50e-6), ("temp_min_c", "-40 C", -40.0), ("temp_max_c", "125 °C", 125.0),
    ("settle_tol", "1 %", 0.01), ("ripple_edge_s", "1 ns", 1e-9), ("ramp_max_s", "1 ms", 1e-3),
])
def test_text_with_a_unit_is_converted(key, text, value):
    assert S._field_value(S.FIELDS[key], text, P) == pytest.approx(value)


@pytest.mark.parametrize("key, text, message", [
    ("vref_v", "600 mA", "is a current"), ("imaster_a", "50 uV", "is a voltage"),
    ("temp_min_c", "-40 K", "unknown unit 'K'"), ("ramp_min_s", "1 uA", "is a current"),
    ("vref_v", "600", "outside 0.3..1 V"),          # a bare number meant as mV
    ("vref_v", "50 uV", "outside"), ("mc_runs", 40.5, "whole number"), ("n_sinks", 3, "built for 4"),
    ("logic_side", "north", "unknown"), ("resistor", "rsil", "unknown"), ("vref_v", True, "must be a number"),
])
def test_wrong_unit_or_type_refused(key, text, message):
    with pytest.raises(ToolError, match=message):
        S._field_value(S.FIELDS[key], text, P)


def _design(**kw) -> dict:
    return S.normalise_design(kw, P)


def test_inverted_and_empty_ranges_at_their_edges():
    assert _design(vdd_min_v=1.2, vdd_nom_v=1.2)["vdd_min_v"] == 1.2          # nominal at the low end
    with pytest.raises(ToolError, match="supply range inverted"):
        _design(vdd_nom_v=1.3201)
    with pytest.raises(ToolError, match="supply range empty"):
        _design(vdd_min_v=1.2, vdd_nom_v=1.2, vdd_max_v=1.2)
    with pytest.raises(ToolError, match="temperature range inverted"):
        _design(temp_min_c=100.0, temp_max_c=100.0)
    assert _design(temp_min_c=27.0)["temp_min_c"] == 27.0                    # 27 C at the edge: held
    with pytest.raises(ToolError, match="must hold 27 C"):
        _design(temp_min_c=27.01)
    assert _design(temp_max_c=27.0)["temp_max_c"] == 27.0
    with pytest.raises(ToolError, match="must hold 27 C"):
        _design(temp_max_c=26.99)
    assert _design(ramp_min_s=1e-3)["ramp_min_s"] == 1e-3                    # one ramp time
    with pytest.raises(ToolError, match="ramp range inverted"):
        _design(ramp_min_s=1.0001e-3)


def _variant(tmp_path, doc: dict) -> Path:
    path = tmp_path / "v.yaml"
    path.write_text(yaml.safe_dump({"extends": str(SPEC), **doc}))
    return path


def test_row_limits_inverted_and_windows_that_miss_their_target(tmp_path):
    # a window may end at its target, not short of it
    assert load_spec(_variant(tmp_path, {"limits": {"imaster_min": {"min": 50.0}}})).row("imaster_min").min == 50.0
    with pytest.raises(ToolError, match="row 'imaster_min' window >= 50.01 uA does not hold its target"):
        load_spec(_variant(tmp_path, {"limits": {"imaster_min": {"min": 50.01}}}))
    assert load_spec(_variant(tmp_path, {"limits": {"imaster_max": {"max": 50.0}}})).row("imaster_max").max == 50.0
    with pytest.raises(ToolError, match="row 'imaster_max' window <= 49.99 uA does not hold its target"):
        load_spec(_variant(tmp_path, {"limits": {"imaster_max": {"max": 49.99}}}))
    with pytest.raises(ToolError, match="limits inverted"):
        load_spec(_variant(tmp_path, {"limits": {"supply": {"min": 1.33}}}))
    with pytest.raises(ToolError, match="window >= 0.57 V does not hold its target design.vref_v = 0.55"):
        load_spec(_variant(tmp_path, {"design": {"vref_v": 0.55}}))
    with pytest.raises(ToolError, match="row 'supply' limits 1.08..1.32 V differ from design"):
        load_spec(_variant(tmp_path, {"design": {"vdd_min_v": 1.0}}))
    ok = load_spec(_variant(tmp_path, {"design": {"vdd_min_v": 1.0}, "limits": {"supply": {"min": 1.0}}}))
    assert ok.row("supply").min == 1.0 and ok.design["vdd_min_v"] == 1.0


def test_row_units_follow_the_measured_quantity(tmp_path):
    def one_row(**row):
        path = tmp_path / "r.yaml"
        path.write_text(yaml.safe_dump({"rows": [dict({"id": "r", "measure": {"key": "imaster_a", "stat": "max"}},
                                                      **row)]}))
        return load_spec(path).rows[0]
    assert one_row(unit="uA", max="54 uA").scale == 1e6 and one_row(unit="uA", max="54 uA").max == pytest.approx(54)
    assert one_row(unit="mA", max=0.054).scale == 1e3
    with pytest.raises(ToolError, match="scale 1 does not convert A to uA"):
        one_row(unit="uA", scale=1.0, max=54)
    with pytest.raises(ToolError, match="unit 'furlong' is unknown"):
        one_row(unit="furlong", max=54)
    with pytest.raises(ToolError, match="is a voltage"):
        one_row(unit="uA", max="54 mV")
    path = tmp_path / "k.yaml"
    path.write_text(yaml.safe_dump({"rows": [{"id": "r", "unit": "V", "measure": {"key": "vref_mv", "stat": "max"}}]}))
    with pytest.raises(ToolError, match="measures 'vref_mv', which no step measures"):
        load_spec(path)


def test_every_measured_key_has_a_quantity_and_is_known():
    """The schema's list of measured keys holds every figure the benches, the layout steps and the
    sizing write, and each key's quantity follows from its name."""
    produced = set(M.ROW_KEYS) | {"supply_ok_v", "area_mm2", "drc_violations", "lvs_match", "guard_ring_ok",
                                  "vref_mismatch_budget_3sigma_pct"}
    assert produced == set(S.MEASURE_KEYS)
    assert all(S.measure_dimension(k) is not None for k in S.MEASURE_KEYS)
    assert {r.key for r in load_spec(SPEC).rows} <= set(S.MEASURE_KEYS)


def test_corner_lists():
    full = S.corner_lists({"full": "all"}, P)
    assert len(full["full"]) == 45 and full["short"] == ["tt/typ/typ", "ss/wcs/wcs", "ff/bcs/bcs"]
    two = S.corner_lists({"full": ["typ"], "short": ["typ", "ss/wcs/wcs", "ff/bcs/bcs"]}, P)
    assert two["full"] == ["tt/typ/typ"]
    with pytest.raises(ToolError, match="must hold typ and at least two"):
        S.corner_lists({"short": ["typ", "ss/wcs/wcs", "ff/typ/bcs"]}, P)        # one extreme only
    with pytest.raises(ToolError, match="must hold typ and at least two"):
        S.corner_lists({"short": ["ss/wcs/wcs", "ff/bcs/bcs"]}, P)               # no typ
    with pytest.raises(ToolError, match="unknown hbt corner 'hot'"):
        S.corner_lists({"short_dc": ["ss/hot/bcs"]}, P)
    with pytest.raises(ToolError, match="unknown key.*design.corners.ac"):
        S.corner_lists({"ac": ["typ"]}, P)

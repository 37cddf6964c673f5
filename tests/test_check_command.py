"""`bias-sizer check`: the table judges every row it prints; a row with no figure, a view with no
results or a garbled results file is never a pass."""
import json
import subprocess
import sys
from pathlib import Path

import pytest

from bias_sizer.cli import not_measured_line
from bias_sizer.specs.measured import merge_measured, results_path
from bias_sizer.specs.table import load_spec

REPO = Path(__file__).resolve().parents[1]
SPEC = REPO / "specs" / "bias_top.yaml"


def _cli(*args):
    return subprocess.run([sys.executable, "-m", "bias_sizer.cli", *args], capture_output=True, text=True)


def passing_figures(spec) -> dict:
    """A figure inside every row of the spec, in SI units, as the benches write them: a limited row
    at the middle of its window (or 1 % inside a one-sided limit), an information row at 1."""
    out = {}
    for r in spec.rows:
        lo, hi = r.min, r.max
        if r.stat == "range":
            lo, hi = (1.0 if lo is None else lo), (2.0 if hi is None else hi)
            out[r.key] = {"min": lo / r.scale, "max": hi / r.scale, "where": "all supplies"}
            continue
        if lo is not None and hi is not None:
            x = (lo + hi) / 2
        elif lo is not None:
            x = lo + max(abs(lo) * 0.01, 0.01) if r.unit != "bool" else lo
        elif hi is not None:
            x = hi - max(abs(hi) * 0.01, 0.01) if r.unit != "count" else hi
        else:
            x = 1.0
        entry = out.setdefault(r.key, {"where": f"at {r.id}"})
        entry["value" if r.stat == "value" else r.stat] = x / r.scale
        entry.setdefault("value", x / r.scale)
    return out


def _write(build, figures, views=("schematic",)):
    for view in views:
        merge_measured(build, view, figures)


def test_every_row_passing_exits_0(tmp_path):
    _write(tmp_path, passing_figures(load_spec(SPEC)))
    proc = _cli("--build", str(tmp_path), "check")
    assert proc.returncode == 0, proc.stdout[-2000:] + proc.stderr
    assert "0 FAIL, 0 runs failed, 0 not measured" in proc.stdout


@pytest.mark.edge("check command")
@pytest.mark.parametrize("row_id", ["box_tc", "lvs", "vref_mismatch", "supply"])
def test_one_row_not_measured_exits_1_naming_it(tmp_path, row_id):
    spec = load_spec(SPEC)
    figures = passing_figures(spec)
    del figures[spec.row(row_id).key]
    _write(tmp_path, figures)
    proc = _cli("--build", str(tmp_path), "check")
    assert proc.returncode == 1, proc.stdout[-2000:]
    last = [ln for ln in proc.stdout.splitlines() if ln.startswith("check: ")]
    assert len(last) == 1 and "not measured" in last[0] and row_id in last[0]


def test_the_not_measured_line_names_each_view_and_row():
    from bias_sizer.specs.table import check
    spec = load_spec(SPEC)
    figures = passing_figures(spec)
    assert not_measured_line({"schematic": check(spec, figures)}) == ""
    del figures["iq_a"]
    line = not_measured_line({"schematic": check(spec, figures), "extracted": check(spec, {})})
    assert line.startswith("not measured, so not judged: schematic: iq; extracted: supply, ")


@pytest.mark.edge("check command")
def test_one_row_failing_exits_1(tmp_path):
    spec = load_spec(SPEC)
    figures = passing_figures(spec)
    figures["box_tc_ppm"] = {"value": spec.row("box_tc").max * 1.001, "where": "ss/wcs/bcs, 1.32 V"}
    _write(tmp_path, figures)
    proc = _cli("--build", str(tmp_path), "check")
    assert proc.returncode == 1 and "1 FAIL" in proc.stdout


@pytest.mark.edge("check command")
@pytest.mark.parametrize("view, present", [("schematic", ()), ("both", ("schematic",)), ("both", ("extracted",)),
                                           ("extracted", ("schematic",))])
def test_a_view_without_results_is_one_line_and_exit_2(tmp_path, view, present):
    _write(tmp_path, passing_figures(load_spec(SPEC)), present)
    proc = _cli("--build", str(tmp_path), "check", "--view", view)
    lines = [ln for ln in proc.stderr.splitlines() if ln.strip()]
    assert proc.returncode == 2 and len(lines) == 1, proc.stderr
    missing = next(v for v in ("schematic", "extracted") if v not in present)
    assert f"no results for the {missing} view" in lines[0] and f"{missing}.json" in lines[0]


@pytest.mark.edge("check command")
@pytest.mark.parametrize("text", ["{\"vref_v\": ", "[1, 2]", ""])
def test_garbled_results_are_one_line_and_exit_2(tmp_path, text):
    path = results_path(tmp_path, "schematic")
    path.parent.mkdir(parents=True)
    path.write_text(text)
    proc = _cli("--build", str(tmp_path), "check")
    lines = [ln for ln in proc.stderr.splitlines() if ln.strip()]
    assert proc.returncode == 2 and len(lines) == 1, proc.stderr
    assert "schematic" in lines[0]


def test_use_case_filter_judges_only_its_rows(tmp_path):
    """--uc 5: the layout rows alone; the other rows' missing figures do not count."""
    spec = load_spec(SPEC)
    figures = {k: v for k, v in passing_figures(spec).items()
               if k in {r.key for r in spec.rows if r.uc == 5}}
    _write(tmp_path, figures)
    assert _cli("--build", str(tmp_path), "check", "--uc", "5").returncode == 0
    del figures["lvs_match"]
    results_path(tmp_path, "schematic").write_text(json.dumps(figures))
    proc = _cli("--build", str(tmp_path), "check", "--uc", "5")
    assert proc.returncode == 1 and "lvs" in proc.stdout.splitlines()[-1]

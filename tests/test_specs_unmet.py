"""The one unmet list against the spec table, both ways, and against the repository."""
from pathlib import Path

import pytest
import yaml

from bias_sizer.kit.binding import ToolError
from bias_sizer.specs import unmet as U
from bias_sizer.specs.table import check, load_spec

REPO = Path(__file__).resolve().parents[1]
SPEC = REPO / "specs" / "bias_top.yaml"


def _spec():
    return load_spec(SPEC)


def _list(tmp_path, entries, name="unmet.yaml"):
    path = tmp_path / name
    path.write_text(yaml.safe_dump({"unmet": entries}))
    return U.load_unmet(path, repo=REPO)


ROW = {"row": "imaster_min", "status": "open", "reason": "untrimmed rppd", "issue": 15,
       "figures": {"schematic": {"value": 44.13, "where": "ff/bcs/wcs", "spread": 0.05}}}


def _judge(entries, measured, items=()):
    spec = _spec()
    return U.judge(entries, {"schematic": check(spec, measured)}, spec, REPO, items)


def _ids(judgement, rid):
    return [p for p in judgement.problems if f"'{rid}'" in p]


def test_a_failing_row_the_list_lacks_fails_the_gate(tmp_path):
    j = _judge(_list(tmp_path, []), {"imaster_a": {"min": 44.13e-6, "max": 50e-6}})
    assert _ids(j, "imaster_min") and "not in the unmet list" in _ids(j, "imaster_min")[0]


def test_a_listed_row_that_passes_is_stale(tmp_path):
    j = _judge(_list(tmp_path, [ROW]), {"imaster_a": {"min": 46.5e-6, "max": 50e-6}})
    assert "stale" in _ids(j, "imaster_min")[0]


@pytest.mark.parametrize("imaster_ua, ok", [(44.13, True), (44.09, True), (44.07, False), (25.0, False),
                                            (45.9, True)])
def test_a_listed_row_is_a_bound_not_an_exemption(tmp_path, imaster_ua, ok):
    """Listed at 44.13 uA +- 0.05: 44.09 is within the spread, 44.07 is worse, 25 uA far worse;
    45.9 is better (still FAIL, still listed)."""
    j = _judge(_list(tmp_path, [ROW]), {"imaster_a": {"min": imaster_ua * 1e-6, "max": 50e-6}})
    assert (not _ids(j, "imaster_min")) is ok, j.problems


def test_max_rows_get_worse_upwards(tmp_path):
    entry = dict(ROW, row="vref_mismatch",
                 figures={"schematic": {"value": 1.76, "where": "typ", "spread": 0.02}})
    lst = _list(tmp_path, [entry])
    assert not _ids(_judge(lst, {"vref_mismatch_3sigma_pct": 1.77}), "vref_mismatch")
    assert not _ids(_judge(lst, {"vref_mismatch_3sigma_pct": 1.6}), "vref_mismatch")
    assert _ids(_judge(lst, {"vref_mismatch_3sigma_pct": 1.79}), "vref_mismatch")
    assert _ids(_judge(lst, {"vref_mismatch_3sigma_pct": 9.0}), "vref_mismatch")
    failed = {"vref_mismatch_3sigma_pct": {"value": 1.7, "failed": ["2 of 40 MC runs not regulating"]}}
    assert "runs failed" in _ids(_judge(lst, failed), "vref_mismatch")[0]


def test_the_real_list_catches_25_ua_and_9_percent():
    """The two examples of the list as a bound: with the committed list, Imaster at 25 uA (a row no
    view lists: a new failure) and a 9 % mismatch (listed at 1.504 %: worse than its figure) fail
    the gate in the schematic view."""
    spec, entries = _spec(), U.load_unmet()
    j = U.judge(entries, {"schematic": check(spec, {"imaster_a": {"min": 25e-6, "max": 50e-6}})}, spec)
    assert any("not in the unmet list" in p for p in _ids(j, "imaster_min")), j.problems
    j = U.judge(entries, {"schematic": check(spec, {"vref_mismatch_3sigma_pct": 9.0})}, spec)
    assert any("got worse" in p for p in _ids(j, "vref_mismatch")), j.problems


def test_a_listed_view_figure_is_needed_per_view(tmp_path):
    """A row listed for the schematic that FAILs in the extracted view is a new failure there."""
    spec = _spec()
    fail = check(spec, {"imaster_a": {"min": 44.13e-6, "max": 50e-6}})
    j = U.judge(_list(tmp_path, [ROW]), {"schematic": fail, "extracted": fail}, spec, REPO, ())
    assert any("in extracted" in p and "not in the unmet list" in p for p in j.problems)


def test_supply_range_row_worse_when_it_covers_less(tmp_path):
    entry = dict(ROW, row="supply", figures={"extracted": {"value": 1.08, "high": 1.2, "where": "DC at 1.08, 1.2 V",
                                                           "spread": 0.0}})
    spec = _spec()
    lst = _list(tmp_path, [entry])

    def run(lo, hi):
        return U.judge(lst, {"extracted": check(spec, {"supply_ok_v": {"min": lo, "max": hi}})}, spec, REPO, ())
    assert not _ids(run(1.08, 1.2), "supply")
    assert _ids(run(1.08, 1.08), "supply")                      # covers less: worse
    assert _ids(run(1.10, 1.2), "supply")
    assert "stale" in _ids(run(1.08, 1.32), "supply")[0]        # covers the range: PASS


def test_items_both_ways(tmp_path):
    have = U.Item("have", "built", "a file that exists", lambda repo, spec: True)
    miss = U.Item("miss", "not built", "a file that does not exist", lambda repo, spec: False)
    entry = {"item": "miss", "status": "open", "reason": "next release"}
    spec = _spec()
    ok = U.judge(_list(tmp_path, [entry]), {}, spec, REPO, (have, miss))
    assert ok.ok, ok.problems
    unlisted = U.judge(_list(tmp_path, []), {}, spec, REPO, (have, miss))
    assert any("'miss'" in p and "not in the list" in p for p in unlisted.problems)
    stale = U.judge(_list(tmp_path, [entry, dict(entry, item="have")]), {}, spec, REPO, (have, miss))
    assert any("'have'" in p and "stale" in p for p in stale.problems)


def test_the_committed_list_matches_the_repository():
    """Every item of the brief is listed exactly when it is missing; every listed row exists."""
    spec = _spec()
    j = U.judge(U.load_unmet(), {}, spec)
    assert j.ok, j.problems
    listed = {e.id for e in U.load_unmet() if e.kind == "item"}
    # trim_dac_layout is listed exactly while its item check finds it missing (the judge above)
    assert {"ptat_topology", "symbol", "lef", "verilog_a", "datasheet"} <= listed
    assert "trim_dac" not in listed      # built by issue 15


def test_out_of_reach_needs_analysis_and_three_attempts(tmp_path):
    attempts = [{"tried": f"try {k}", "commit": "0e7c76e", "figure": f"{1.9 - k / 10} %"} for k in range(3)]
    base = dict(ROW, status="out-of-reach", analysis="docs/design-notes.md#4. Vref mismatch", attempts=attempts)
    entry = U.load_unmet(_write(tmp_path, [base]), repo=REPO)[0]
    assert entry.status == "out-of-reach"
    assert U.release_blockers([entry]) == []
    for bad, message in ((dict(base, attempts=attempts[:2]), "needs 3 recorded attempts"),
                         (dict(base, analysis="docs/design-notes.md"), "analysis"),
                         (dict(base, analysis="docs/design-notes.md#No such section"), "not found"),
                         (dict(base, attempts=[dict(a, commit="yesterday") for a in attempts]), "commit"),
                         (dict(ROW, status="closed"), "status"),
                         (dict(ROW, figures={"schematic": {"value": 44.1}}), "value, where, spread")):
        with pytest.raises(ToolError, match=message):
            U.load_unmet(_write(tmp_path, [bad]), repo=REPO)


def _write(tmp_path, entries):
    path = tmp_path / "list.yaml"
    path.write_text(yaml.safe_dump({"unmet": entries}))
    return path


def test_open_entries_block_a_release(tmp_path):
    entries = _list(tmp_path, [ROW, {"item": "lef", "status": "open", "reason": "next release"}])
    assert U.release_blockers(entries) == ["row imaster_min", "item lef"]
    text = "\n".join(U.format_list(entries))
    assert "release: blocked by 2 open entries" in text and "imaster_min" in text


def _cli(*args):
    import subprocess
    import sys
    return subprocess.run([sys.executable, "-m", "bias_sizer.cli", *args], capture_output=True, text=True)


def test_release_command_refuses_while_entries_are_open(tmp_path):
    from bias_sizer.specs.measured import merge_measured
    for view in ("schematic", "extracted"):
        merge_measured(tmp_path, view, {"vref_v": {"value": 0.6, "min": 0.6, "max": 0.6, "where": "typ"}})
    proc = _cli("--build", str(tmp_path), "unmet", "--release")
    assert proc.returncode == 1, proc.stderr
    assert "no release:" in proc.stdout and "Unmet list (specs/unmet.yaml)" in proc.stdout


@pytest.mark.edge("unmet list")
@pytest.mark.parametrize("present", [(), ("schematic",), ("extracted",)])
def test_unmet_on_a_view_without_results_fails_with_one_line(tmp_path, present):
    """An empty build, or one view without results: exit 2 and one line naming the missing file,
    never a list held against nothing."""
    from bias_sizer.specs.measured import merge_measured
    for view in present:
        merge_measured(tmp_path, view, {"vref_v": {"value": 0.6, "min": 0.6, "max": 0.6, "where": "typ"}})
    proc = _cli("--build", str(tmp_path), "unmet")
    missing = next(v for v in ("schematic", "extracted") if v not in present)
    lines = [ln for ln in proc.stderr.splitlines() if ln.strip()]
    assert proc.returncode == 2 and len(lines) == 1, proc.stderr
    assert f"no results for the {missing} view" in lines[0] and f"{missing}.json" in lines[0]


NOT_MEASURED = {"row": "trim_monotonic", "status": "open", "reason": "no DAC in the view measured", "issue": 15,
                "figures": {"schematic": {"value": "not measured", "where": "no DAC", "spread": 0}}}


@pytest.mark.parametrize("step_lsb, problem", [(None, None), (-0.5, "list its figure"), (0.0, "list its figure"),
                                               (0.9, "stale")])
def test_a_row_listed_as_not_measured(tmp_path, step_lsb, problem):
    """A view that cannot measure a row may list it as 'not measured'; once the row is measured there
    (FAIL: list the figure; PASS: the entry is stale) the gate says so."""
    measured = {} if step_lsb is None else {"trim_step_min_lsb": {"value": step_lsb, "where": "typ"}}
    found = _ids(_judge(_list(tmp_path, [NOT_MEASURED]), measured), "trim_monotonic")
    assert (not found) if problem is None else (found and problem in found[0])
    # unlisted, a row the view does not measure fails the gate
    assert _ids(_judge(_list(tmp_path, []), {}), "trim_monotonic")

"""The spec file against the customer's brief: every limit, range and bench condition the brief
states is read from the brief's own text and compared; a changed figure in a copy of the spec, or
in the brief, is a difference."""
import copy
from pathlib import Path

import pytest
import yaml

from bias_sizer.kit.binding import ToolError
from bias_sizer.specs import brief as B
from bias_sizer.specs.table import load_spec

REPO = Path(__file__).resolve().parents[1]
SPEC = REPO / "specs" / "bias_top.yaml"


def test_fixture_is_the_requirements_verbatim():
    """tests/fixtures/brief.md is the requirements' byte copy (make brief-copy): its SHA-256 is the
    one recorded from the original, and where the original is on this machine (beside this checkout
    or the one it was cloned from) the bytes are compared too."""
    original = B.original_brief()
    problems, what = B.copy_problems(original=original)
    assert problems == [], problems
    assert ("byte for byte" in what) is (original is not None)


@pytest.mark.edge("requirements copy")
@pytest.mark.parametrize("damage", ["missing copy", "one byte changed", "no record", "garbled record",
                                    "original differs"])
def test_a_missing_or_different_copy_of_the_requirements_fails(tmp_path, damage):
    import shutil
    fixture, sha, original = tmp_path / "brief.md", tmp_path / "brief.md.sha256", tmp_path / "original.md"
    shutil.copy(B.FIXTURE_BRIEF, fixture)
    shutil.copy(B.BRIEF_SHA256, sha)
    shutil.copy(B.FIXTURE_BRIEF, original)
    assert B.copy_problems(fixture, sha, original)[0] == []
    if damage == "missing copy":
        fixture.unlink()
    elif damage == "one byte changed":
        data = bytearray(fixture.read_bytes())
        data[100] ^= 1
        fixture.write_bytes(bytes(data))
        original.write_bytes(bytes(data))          # the original changed too: the record still tells
    elif damage == "no record":
        sha.unlink()
    elif damage == "garbled record":
        sha.write_text("not a hash\n")
    else:
        original.write_text(original.read_text().replace("40 ppm", "45 ppm"))
    problems, _ = B.copy_problems(fixture, sha, original)
    assert len(problems) == 1, problems


def test_the_original_is_found_through_a_local_origin(tmp_path):
    """A clone (CI's clean clone) finds the requirements beside the checkout it was cloned from; a
    checkout with neither a shared folder nor a local origin finds none."""
    import subprocess
    origin, shared = tmp_path / "work" / "main", tmp_path / "work" / "shared" / "refs" / "brief.md"
    shared.parent.mkdir(parents=True)
    shared.write_bytes(B.FIXTURE_BRIEF.read_bytes())
    origin.mkdir()
    clone = tmp_path / "ci" / "p"
    subprocess.run(["git", "init", "-q", str(clone)], check=True)
    subprocess.run(["git", "-C", str(clone), "remote", "add", "origin", str(origin)], check=True)
    assert B.original_brief(clone) == shared
    lone = tmp_path / "lone" / "p"
    subprocess.run(["git", "init", "-q", str(lone)], check=True)
    assert B.original_brief(lone) is None


def test_default_spec_equals_the_brief():
    diffs = B.compare(load_spec(SPEC), B.read_brief())
    assert diffs == [], [d.line() for d in diffs]


def test_every_statement_found_and_covers_the_issue_list():
    """Limits, temperature range, supply range, ramp times, ripple amplitude and edge, compliance,
    number and size of the outputs and the Monte Carlo run count are all compared."""
    text = B.read_brief()
    entries = {e for f in B.FIGURES for e, _ in (f.entries(text) or [])}
    assert all(f.entries(text) is not None for f in B.FIGURES)
    must = {"design.temp_min_c", "design.temp_max_c", "design.vdd_min_v", "design.vdd_max_v",
            "design.ramp_min_s", "design.ramp_max_s", "design.ripple_v", "design.ripple_edge_s",
            "design.compliance_v", "design.n_sinks", "design.n_sources", "design.icopy_a",
            "design.mc_runs", "design.settle_tol"}
    assert must <= entries
    spec = load_spec(SPEC)
    limited = {r.id for r in spec.rows if (r.min is not None or r.max is not None)
               and not r.brief.startswith("(")}     # rows the brief itself gives a figure
    compared = {e.split(".")[1] for e in entries if e.startswith("row.")}
    assert limited - {"lvs", "guard_rings"} <= compared, limited - compared


def _mutations(doc: dict, text: str):
    """(label, mutated spec doc) for every spec entry a statement of the brief fixes."""
    for fig in B.FIGURES:
        for entry, value in fig.entries(text):
            kind, _, rest = entry.partition(".")
            new = copy.deepcopy(doc)
            if kind == "design":
                old = new["design"][rest]
                new["design"][rest] = type(old)(old * 1.01) if not isinstance(old, int) else old + 1
            else:
                rid, _, attr = rest.partition(".")
                row = next(r for r in new["rows"] if r["id"] == rid)
                if attr == "strict":
                    row["strict"] = not row.get("strict", False)
                elif attr == "paper":
                    row["paper"] = row["paper"] + "x"
                else:
                    row[attr] = row[attr] * 1.001 + (0.001 if row[attr] == 0 else 0)
            yield f"{fig.name}: {entry}", new


def test_a_changed_figure_in_a_copy_of_the_spec_fails(tmp_path):
    """Each changed entry is a difference from the brief, or the schema refuses the spec (a supply
    row that no longer matches design.vdd_min_v, an output count the circuit does not have)."""
    doc = yaml.safe_load(SPEC.read_text())
    text = B.read_brief()
    n = refused = 0
    for label, new in _mutations(doc, text):
        path = tmp_path / "spec.yaml"
        path.write_text(yaml.safe_dump(new))
        try:
            spec = load_spec(path)
        except ToolError:
            refused += 1
            continue
        assert B.compare(spec, text), f"changing {label} went unnoticed"
        n += 1
    assert n + refused >= 40 and n >= 30


@pytest.mark.parametrize("old, new", [("box TC ≤ 40 ppm", "box TC ≤ 45 ppm"),
                                      ("±8 % over corners", "±12 % over corners"),
                                      ("1 ns-edge", "2 ns-edge"),
                                      ("40-run fixed-seed", "200-run fixed-seed")])
def test_a_changed_brief_no_longer_matches_the_spec(old, new):
    text = B.read_brief()
    assert old in text
    assert B.compare(load_spec(SPEC), text.replace(old, new))


def test_a_statement_missing_from_the_brief_is_a_difference():
    text = B.read_brief().replace("no junction of npn13G2 above", "junctions below")
    diffs = B.compare(load_spec(SPEC), text)
    assert [d.figure for d in diffs] == ["npn junction"]


def test_bench_conditions_follow_the_spec(tmp_path):
    """The benches run the spec's conditions: ramps in decades, ripple and edge, settle band,
    compliance, Monte Carlo runs and seed; a changed spec changes the decks."""
    from bias_sizer import flow
    from bias_sizer.benches import measure as M
    from bias_sizer.kit.binding import Corner
    cond = flow.bench_conditions(load_spec(SPEC))
    corners = cond.pop("corners")
    assert cond == {"ramps_s": (1e-6, 1e-5, 1e-4, 1e-3), "ripple_v": 0.1, "ripple_edge_s": 1e-9,
                    "settle_tol": 0.01, "compliance_v": 0.35, "mc_runs": 40, "mc_seed": 1,
                    "temps_c": (-10.0, 27.0, 100.0), "vdds_v": (1.08, 1.2, 1.32),
                    "targets": {"trimi": 50e-6, "trimv": 0.6}}
    assert len(corners["full"]) == 45 and corners["short"] == ["tt/typ/typ", "ss/wcs/wcs", "ff/bcs/bcs"]
    assert corners["short_dc"] == ["ss/wcs/bcs", "ff/bcs/wcs"]
    plan = M.suite_plan([Corner()], [27.0], [1.2], True, "schematic", conditions=cond)
    assert plan.mc_runs == 40 and plan.ramps_s == cond["ramps_s"] and plan.compliance_v == 0.35
    dut = ".subckt bias_top VDD VSS VSSM PD VREF ISNK1 ISNK2 ISNK3 ISNK4 ISRC1 ISRC2\n.ends\n"
    other = dict(cond, ripple_v=0.2, ripple_edge_s=2e-9, compliance_v=0.3, mc_runs=7, mc_seed=5)
    jobs = M.build_jobs(dut, dut, M.suite_plan([Corner()], [27.0], [1.2], True, "schematic",
                                               conditions=other))
    ripple = next(j for j in jobs if j.meta["kind"] == "ripple")
    assert "PULSE(1.1 1.3" in ripple.deck and ripple.meta["edge_s"] == 2e-9
    assert "tran 4e-10" in ripple.deck or "4e-10" in ripple.deck     # step = edge / 5
    mc = next(j for j in jobs if j.meta["kind"] == "mc")
    assert "repeat 7" in mc.deck and "setseed 5" in mc.deck
    rout = next(j for j in jobs if j.meta["kind"] == "rout")
    assert "dc VSNK1 0.6 0.3" in rout.deck
    with pytest.raises(Exception, match="unknown bench condition"):
        M.suite_plan([Corner()], [27.0], [1.2], True, "schematic", conditions={"ripple_mv": 100})


def test_short_form_corners_are_the_briefs():
    """'at typ and at least two extreme corners': the CI short form's AC/transient corners are typ
    plus at least that many corners with every device class at an extreme, and its DC corners
    contain them (the pairs of corner and extracted view are an item of the unmet list until the
    extracted view runs them: specs/unmet.py, extracted_where_rows_are_set)."""
    import re
    from bias_sizer.benches import measure as M
    from bias_sizer.kit.binding import Corner
    m = re.search(r"at typ and at least (\w+) extreme corners", B.read_brief())
    n = B._count(m.group(1))
    corners = M.short_corners()
    extremes = [c for c in corners if c.mos in ("ss", "ff") and c.hbt != "typ" and c.res != "typ"]
    assert Corner() in corners and len(extremes) >= n
    assert set(corners) <= set(M.short_dc_corners())

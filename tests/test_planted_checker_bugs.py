"""Planted checker bugs: the unit tests must catch each deliberate bug of tests/patches/.

Every entry of PLANTED is a patch holding one deliberate bug in the checker and the unit tests
(node ids) that must catch it. For each, the test copies what those tests need (src, tests, specs,
pyproject.toml; never .venv, build or .git) into a temporary folder, runs the node ids there on the
unpatched copy (they must PASS: exit code 0), applies the patch to the copy (a patch that no longer
applies FAILs this test) and runs them again (they must FAIL: exit code 1, at least one failed).
The real tree is never patched. Each run imports the copy's package (PYTHONPATH=<copy>/src); a
small plugin records the file of every ``bias_sizer`` module the run imported, and the test
requires them all inside the copy, the patched modules among them.

To add a planted bug: put its patch under tests/patches/ (header lines before the ``---`` line
saying "Deliberate test bug: ..." and what it breaks) and add (file, node ids) to PLANTED.
"""
from __future__ import annotations

import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parents[1]
PATCH_DIR = REPO / "tests" / "patches"
COPIED = ("src", "tests", "specs", "pyproject.toml")
IGNORED = shutil.ignore_patterns(".venv", "build", ".git", "__pycache__", "*.egg-info", ".pytest_cache",
                                 "*.pyc", "*.rej", "*.orig")

# (patch file under tests/patches/, node ids that must catch it)
PLANTED: tuple[tuple[str, tuple[str, ...]], ...] = (
    ("minmax_swapped_in_row.patch", (
        "tests/test_worst_orders.py::test_row_max_takes_the_largest",
        "tests/test_worst_orders.py::test_row_min_takes_the_least",
        "tests/test_worst_orders.py::test_latest_startup_is_the_row",
        "tests/test_worst_orders.py::test_rout_row_takes_the_least_output",
    )),
    ("limit_inclusive_made_strict.patch", (
        "tests/test_limit_at_edge.py::test_a_figure_at_a_non_strict_limit_passes",
    )),
    ("unmet_ignores_a_row_that_got_worse.patch", (
        "tests/test_specs_unmet.py::test_a_listed_row_is_a_bound_not_an_exemption",
        "tests/test_specs_unmet.py::test_max_rows_get_worse_upwards",
    )),
    ("check_counts_not_measured_as_pass.patch", (
        "tests/test_check_command.py::test_one_row_not_measured_exits_1_naming_it",
        "tests/test_check_command.py::test_the_not_measured_line_names_each_view_and_row",
    )),
    ("twin_tolerance_times_ten.patch", (
        "tests/test_specs_retarget.py::test_box_tc_twin_tolerance_is_half_a_ppm",
    )),
)

PROBE = '''\
"""Records the file of every bias_sizer module this pytest run imported (planted-bug runs)."""
import json
import os
import sys


def pytest_sessionfinish(session, exitstatus):
    mods = {name: getattr(mod, "__file__", None) for name, mod in list(sys.modules.items())
            if name == "bias_sizer" or name.startswith("bias_sizer.")}
    with open(os.environ["PLANTED_PROBE_OUT"], "w") as fh:
        json.dump(mods, fh)
'''


def _copy_tree(dest: Path) -> Path:
    dest.mkdir(parents=True)
    for name in COPIED:
        src = REPO / name
        if src.is_dir():
            shutil.copytree(src, dest / name, ignore=IGNORED)
        else:
            shutil.copy2(src, dest / name)
    return dest


def _patched_paths(patch: Path) -> list[str]:
    """Paths (relative to the tree) the patch changes, from its '+++ b/...' lines."""
    return [m.group(1) for m in re.finditer(r"^\+\+\+ b/(\S+)", patch.read_text(), re.M)]


def _apply(patch: Path, tree: Path) -> None:
    """Apply the patch to the copy with patch(1) (git apply where patch is missing); no fuzz,
    no reversed patches, no reject files. Not applying is a failure of the calling test."""
    if shutil.which("patch"):
        cmd = ["patch", "-p1", "--no-backup-if-mismatch", "--fuzz=0", "--batch", "--forward",
               "--reject-file=-", "-d", str(tree), "-i", str(patch)]
    elif shutil.which("git"):
        cmd = ["git", "apply", "-p1", str(patch)]
    else:
        pytest.fail("neither patch nor git is installed: the planted bugs cannot be applied")
    r = subprocess.run(cmd, cwd=tree, capture_output=True, text=True)
    assert r.returncode == 0, f"{patch.name} no longer applies:\n{r.stdout}{r.stderr}"


def _run(tree: Path, node_ids: tuple[str, ...], probe_dir: Path, label: str) -> tuple[int, dict, str, dict]:
    """Run the node ids with the copy's package; (exit code, outcome counts, output, imported modules)."""
    out = probe_dir / f"imported_{label}.json"
    env = {k: v for k, v in os.environ.items() if k not in ("PYTEST_ADDOPTS", "PYTEST_PLUGINS")}
    env |= {"PYTHONPATH": os.pathsep.join([str(tree / "src"), str(probe_dir)]),
            "PYTHONDONTWRITEBYTECODE": "1", "PLANTED_PROBE_OUT": str(out)}
    cmd = [sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider", "-p", "planted_probe",
           f"--basetemp={probe_dir / ('tmp_' + label)}", *node_ids]
    r = subprocess.run(cmd, cwd=tree, env=env, capture_output=True, text=True)
    text = r.stdout + r.stderr
    counts = {k: int(m.group(1)) if (m := re.search(rf"(\d+) {k}", text)) else 0
              for k in ("passed", "failed", "error")}
    assert out.is_file(), f"the {label} run wrote no list of imported modules:\n{text[-3000:]}"
    return r.returncode, counts, text, json.loads(out.read_text())


def _assert_imports_the_copy(mods: dict, tree: Path, patched: list[str], label: str) -> None:
    src = (tree / "src").resolve()
    assert "bias_sizer" in mods, f"{label}: the run did not import bias_sizer"
    outside = {n: f for n, f in mods.items() if f and not Path(f).resolve().is_relative_to(src)}
    assert not outside, f"{label}: modules imported from outside the copy: {outside}"
    files = {Path(f).resolve() for f in mods.values() if f}
    for rel in patched:
        if rel.startswith("src/") and rel.endswith(".py"):
            assert (tree / rel).resolve() in files, f"{label}: the run did not import {rel} of the copy"


def test_every_patch_is_planted_and_says_what_it_is():
    """Every patch file is in PLANTED (none lies unused), exists, opens with 'Deliberate test bug:'
    before its first '---' line, and names files that exist in the source tree."""
    files = sorted(p.name for p in PATCH_DIR.glob("*.patch"))
    assert files == sorted(name for name, _ in PLANTED)
    for name, node_ids in PLANTED:
        text = (PATCH_DIR / name).read_text()
        header = text.split("\n--- ", 1)[0]
        assert header.startswith("Deliberate test bug: ") and "breaks" in header, name
        assert node_ids and all("::" in n for n in node_ids), name
        paths = _patched_paths(PATCH_DIR / name)
        assert paths and all((REPO / p).is_file() for p in paths), (name, paths)


@pytest.mark.edge("planted checker bugs")
@pytest.mark.parametrize("patch_name, node_ids", PLANTED, ids=[name.removesuffix(".patch") for name, _ in PLANTED])
def test_planted_bug_is_caught(tmp_path, patch_name, node_ids):
    patch = PATCH_DIR / patch_name
    assert patch.is_file(), f"{patch} is missing"
    tree = _copy_tree(tmp_path / "tree")
    probe_dir = tmp_path / "probe"
    probe_dir.mkdir()
    (probe_dir / "planted_probe.py").write_text(PROBE)
    patched = _patched_paths(patch)

    rc, counts, text, mods = _run(tree, node_ids, probe_dir, "unpatched")
    assert rc == 0 and counts["failed"] == 0 and counts["passed"] >= len(node_ids), \
        f"the node ids do not pass on the unpatched copy (exit {rc}):\n{text[-3000:]}"
    _assert_imports_the_copy(mods, tree, patched, "unpatched")

    before = {p: (tree / p).read_bytes() for p in patched}
    _apply(patch, tree)
    assert all((tree / p).read_bytes() != before[p] for p in patched), f"{patch_name} changed nothing"
    assert not list(tree.rglob("*.rej")) and not list(tree.rglob("*.orig"))

    rc, counts, text, mods = _run(tree, node_ids, probe_dir, "patched")
    assert rc == 1 and counts["failed"] >= 1, \
        f"{patch_name} was not caught by {node_ids} (exit {rc}, {counts}):\n{text[-3000:]}"
    _assert_imports_the_copy(mods, tree, patched, "patched")

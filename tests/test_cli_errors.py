"""Bad inputs give one clear line and exit code 2, never a traceback."""
import os
import subprocess
import sys
from pathlib import Path

CASES = Path(__file__).parent / "cases"


def _run(args, env=None):
    return subprocess.run([sys.executable, "-m", "bias_sizer.cli", *args], capture_output=True,
                          text=True, env={**os.environ, **(env or {})})


def _one_line_error(proc):
    assert proc.returncode == 2, proc.stderr
    lines = [ln for ln in proc.stderr.splitlines() if ln.strip()]
    assert len(lines) == 1 and lines[0].startswith("bias-sizer: error:"), proc.stderr
    return lines[0]


def test_unknown_corner():
    assert "unknown mos corner" in _one_line_error(_run(["corner", "xx/typ/typ"]))


def test_missing_kit():
    assert "kit not found" in _one_line_error(_run(["characterise", "--short"], {"PDK_ROOT": "/nonexistent"}))


def test_wrong_pdk():
    assert "not supported" in _one_line_error(_run(["--pdk", "nokit", "check"]))


def test_malformed_spec():
    assert "not valid YAML" in _one_line_error(_run(["check", "--spec", str(CASES / "spec_malformed.yaml")]))


def test_negative_current():
    assert "imaster_a = -5e-06 is outside" in _one_line_error(_run(["check", "--spec", str(CASES / "spec_negative_current.yaml")]))


def test_revision_of_a_limit_refused():
    assert "'revisions' is not accepted" in _one_line_error(
        _run(["check", "--spec", str(CASES / "spec_bad_revision.yaml")]))


def test_unknown_spec_key_refused():
    assert "unknown key(s) resistor" in _one_line_error(_run(["check", "--spec", str(CASES / "spec_unknown_key.yaml")]))

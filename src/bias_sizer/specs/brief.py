"""The spec table against the customer's own words.

Every limit and bench condition of the default spec is read back from the brief's text (a verbatim
copy: ``../shared/refs/brief.md``, committed as ``tests/fixtures/brief.md`` by ``make brief-copy``)
and compared: a spec that eases, tightens or drops a figure of the brief is refused by
:func:`compare`. Each :class:`Figure` is one statement of the brief, found by a pattern, and the
spec entries it fixes (``design.<key>`` or ``row.<id>.<min|max|strict|paper>``).
"""
from __future__ import annotations

import math
import re
from dataclasses import dataclass
from pathlib import Path
from typing import Callable

from ..kit.binding import ToolError
from .table import Spec

REPO = Path(__file__).resolve().parents[3]
SHARED_BRIEF = REPO.parent / "shared" / "refs" / "brief.md"
FIXTURE_BRIEF = REPO / "tests" / "fixtures" / "brief.md"
_NUM = r"(-?\d+(?:\.\d+)?)"
_WORDS = {"one": 1, "two": 2, "three": 3, "four": 4, "five": 5, "six": 6, "seven": 7, "eight": 8}


BRIEF_SHA256 = FIXTURE_BRIEF.with_name(FIXTURE_BRIEF.name + ".sha256")   # written by `make brief-copy`


def brief_path() -> Path:
    """The brief where the machine keeps it (``../shared/refs``), else the committed verbatim copy."""
    return SHARED_BRIEF if SHARED_BRIEF.is_file() else FIXTURE_BRIEF


def original_brief(repo: Path = REPO) -> Path | None:
    """The requirements themselves: ``../shared/refs/brief.md`` beside this checkout, else beside the
    checkout it was cloned from (a local ``origin``: CI's clean clone); None on a machine that has
    neither (the hash recorded from the original then stands for it)."""
    import subprocess
    shared = repo.parent / "shared" / "refs" / "brief.md"
    if shared.is_file():
        return shared
    try:
        url = subprocess.run(["git", "-C", str(repo), "config", "--get", "remote.origin.url"],
                             capture_output=True, text=True, check=False).stdout.strip()
    except OSError:
        return None
    url = url.removeprefix("file://")
    if not url.startswith("/"):        # a remote origin, or none: no local original
        return None
    cand = Path(url).parent / "shared" / "refs" / "brief.md"
    return cand if cand.is_file() else None


def copy_problems(fixture: Path = FIXTURE_BRIEF, sha_file: Path = BRIEF_SHA256,
                  original: Path | None = None) -> tuple[list[str], str]:
    """(problems, what was compared) of the committed copy of the requirements: it must exist, its
    SHA-256 must be the one recorded from the original when it was copied, and where the original
    is on this machine, the copy must be its byte copy (and the record its hash)."""
    import hashlib
    problems = []
    if not fixture.is_file():
        return [f"the copy of the requirements {fixture} is missing (make brief-copy)"], "nothing"
    digest = hashlib.sha256(fixture.read_bytes()).hexdigest()
    recorded = sha_file.read_text().split()[0] if sha_file.is_file() and sha_file.read_text().split() else ""
    if len(recorded) != 64 or any(c not in "0123456789abcdef" for c in recorded):
        problems.append(f"no SHA-256 of the requirements recorded in {sha_file} (make brief-copy)")
    elif digest != recorded:
        problems.append(f"the copy {fixture.name} (SHA-256 {digest[:12]}..) is not the requirements recorded "
                        f"({recorded[:12]}..)")
    what = f"the SHA-256 recorded in {sha_file.name}"
    if original is not None:
        what = f"{original} byte for byte, and {what}"
        if original.read_bytes() != fixture.read_bytes():
            problems.append(f"the copy {fixture} differs from the requirements {original} (make brief-copy)")
    return problems, what


def _count(word: str) -> int:
    return _WORDS[word.lower()] if word.lower() in _WORDS else int(word)


@dataclass(frozen=True)
class Figure:
    """One statement of the brief: ``pattern`` finds it, ``fixes`` maps its groups (texts) to the
    spec entries it determines, in the spec's units (a mapping, or (entry, value) pairs where one
    entry is fixed twice)."""

    name: str
    pattern: str
    fixes: Callable[[tuple[str, ...]], dict[str, object] | list[tuple[str, object]]]

    def entries(self, brief_text: str) -> list[tuple[str, object]] | None:
        """(spec entry, the brief's value) pairs, or None when the statement is not in the text."""
        m = re.search(self.pattern, brief_text)
        if not m:
            return None
        fixed = self.fixes(m.groups())
        return list(fixed.items()) if isinstance(fixed, dict) else list(fixed)


def _pct_window(centre: float, pct: float, scale: float = 1.0) -> tuple[float, float]:
    """(low, high) of centre +-pct %, times scale."""
    return centre * (1 - pct / 100) * scale, centre * (1 + pct / 100) * scale


FIGURES = (
    Figure("temperature range", rf"across {_NUM} to {_NUM} °C",
           lambda g: {"design.temp_min_c": float(g[0]), "design.temp_max_c": float(g[1])}),
    Figure("supply range", rf"supply {_NUM} to {_NUM} V",
           lambda g: {"design.vdd_min_v": float(g[0]), "design.vdd_max_v": float(g[1]),
                      "row.supply.min": float(g[0]), "row.supply.max": float(g[1])}),
    Figure("Vref untrimmed", rf"Vref {_NUM} V ±{_NUM} % untrimmed",
           lambda g: {"design.vref_v": float(g[0]),
                      "row.vref_min.min": _pct_window(float(g[0]), float(g[1]))[0],
                      "row.vref_max.max": _pct_window(float(g[0]), float(g[1]))[1]}),
    Figure("box TC", rf"box TC ≤ {_NUM} ppm/°C", lambda g: {"row.box_tc.max": float(g[0])}),
    Figure("master current", rf"master current {_NUM} µA ±{_NUM} % over corners, ±{_NUM} % over "
                             rf"temperature at typ",
           lambda g: {"design.imaster_a": float(g[0]) * 1e-6,
                      "row.imaster_min.min": _pct_window(float(g[0]), float(g[1]))[0],
                      "row.imaster_max.max": _pct_window(float(g[0]), float(g[1]))[1],
                      "row.imaster_temp.max": float(g[2])}),
    Figure("Vref mismatch", rf"3σ Vref mismatch ≤ {_NUM} % in a (\d+)-run fixed-seed Monte Carlo",
           lambda g: {"row.vref_mismatch.max": float(g[0]), "design.mc_runs": int(g[1])}),
    Figure("quiescent current", rf"quiescent current ≤ {_NUM} µA excluding delivered copies",
           lambda g: {"row.iq.max": float(g[0])}),
    Figure("area", rf"area ≤ {_NUM} mm²", lambda g: {"row.area.max": float(g[0])}),
    Figure("npn junction", rf"no junction of npn13G2 above {_NUM} V",
           lambda g: {"row.npn_junction.max": float(g[0])}),
    Figure("paper's figures", rf"paper's {_NUM} mV, {_NUM} ppm/°C and {_NUM} mm²",
           lambda g: {"row.vref_min.paper": f"{g[0]} mV", "row.vref_max.paper": f"{g[0]} mV",
                      "row.box_tc.paper": f"{g[1]} ppm/C", "row.area.paper": f"{g[2]} mm2"}),
    Figure("PSRR", rf"PSRR ≥ {_NUM} dB at 10 kHz and ≥ {_NUM} dB at 10 MHz",
           lambda g: {"row.psrr_10k.min": float(g[0]), "row.psrr_10m.min": float(g[1])}),
    Figure("phase margin", rf"phase margin ≥ {_NUM}°",
           lambda g: {"row.pm_bg.min": float(g[0]), "row.pm_cg.min": float(g[0])}),
    Figure("ripple", rf"with {_NUM} mV, {_NUM} ns-edge digital ripple on VDD moves every output "
                     rf"current by less than {_NUM} %",
           lambda g: {"design.ripple_v": float(g[0]) * 1e-3, "design.ripple_edge_s": float(g[1]) * 1e-9,
                      "row.ripple_iout.max": float(g[2]), "row.ripple_iout.strict": True}),
    Figure("outputs", rf"(\w+) {_NUM} µA sinks and (\w+) {_NUM} µA sources",
           lambda g: [("design.n_sinks", _count(g[0])), ("design.n_sources", _count(g[2])),
                      ("design.icopy_a", float(g[1]) * 1e-6), ("design.icopy_a", float(g[3]) * 1e-6)]),
    Figure("delivered current window", rf"master current {_NUM} µA ±{_NUM} % over corners"
                                       rf"[\s\S]*?(\w+) {_NUM} µA sinks",
           lambda g: {"row.iout_min.min": _pct_window(float(g[3]), float(g[1]))[0],
                      "row.iout_max.max": _pct_window(float(g[3]), float(g[1]))[1]}),
    Figure("output resistance", rf"output resistance ≥ {_NUM} MΩ down to {_NUM} V compliance",
           lambda g: {"row.rout.min": float(g[0]), "design.compliance_v": float(g[1])}),
    Figure("start-up", rf"VDD ramps from {_NUM} µs to {_NUM} ms, and the circuit reaches within "
                       rf"{_NUM} % of final in ≤ {_NUM} µs",
           lambda g: {"design.ramp_min_s": float(g[0]) * 1e-6, "design.ramp_max_s": float(g[1]) * 1e-3,
                      "design.settle_tol": float(g[2]) / 100, "row.startup.max": float(g[3])}),
    Figure("no zero-current state", r"with (no) zero-current state",
           lambda g: {"row.zero_state.min": 1.0}),
    Figure("DRC", r"(zero) errors on the kit's full DRC deck", lambda g: {"row.drc.max": 0.0}),
)


def spec_value(spec: Spec, path: str):
    """The spec entry named by ``design.<key>`` or ``row.<id>.<field>`` (None when absent)."""
    kind, _, rest = path.partition(".")
    if kind == "design":
        value = spec.design.get(rest)
        return float(value) if isinstance(value, (int, float, str)) and _is_number(value) else value
    if kind == "row":
        rid, _, attr = rest.partition(".")
        rows = {r.id: r for r in spec.rows}
        return getattr(rows[rid], attr) if rid in rows else None
    raise ToolError(f"brief figure names an unknown spec entry '{path}'")


def _is_number(value) -> bool:
    try:
        float(value)
        return True
    except (TypeError, ValueError):
        return False


def _same(expected, got) -> bool:
    if isinstance(expected, bool) or isinstance(expected, str):
        return got == expected
    if got is None or isinstance(got, (bool, str)):
        return False
    return math.isclose(float(got), float(expected), rel_tol=1e-9, abs_tol=1e-12)


@dataclass(frozen=True)
class Difference:
    figure: str
    entry: str
    brief: object
    spec: object

    def line(self) -> str:
        return f"{self.figure}: spec {self.entry.strip()} = {self.spec!r}, the brief says {self.brief!r}"


def read_brief(path: Path | None = None) -> str:
    path = Path(path or brief_path())
    if not path.is_file():
        raise ToolError(f"brief {path} not found (copy it with `make brief-copy`)")
    return path.read_text()


def compare(spec: Spec, brief_text: str) -> list[Difference]:
    """Every spec entry that differs from the brief's figure; a statement of the brief that is not
    found is a difference too (the brief text changed, or the pattern broke)."""
    out = []
    for fig in FIGURES:
        pairs = fig.entries(brief_text)
        if pairs is None:
            out.append(Difference(fig.name, "(pattern)", fig.pattern, "not found in the brief"))
            continue
        for entry, expected in pairs:
            got = spec_value(spec, entry)
            if not _same(expected, got):
                out.append(Difference(fig.name, entry, expected, got))
    return out


def format_comparison(spec: Spec, brief_text: str) -> tuple[bool, str]:
    """(agree, text): one line per figure of the brief with the spec entries it fixes."""
    diffs = compare(spec, brief_text)
    n_entries = sum(len(f.entries(brief_text) or []) for f in FIGURES)
    lines = [f"spec {spec.path.name} against the brief: {len(FIGURES)} statements, {n_entries} entries, "
             f"{len(diffs)} differences"]
    lines += [f"  DIFFERS  {d.line()}" for d in diffs]
    return not diffs, "\n".join(lines)

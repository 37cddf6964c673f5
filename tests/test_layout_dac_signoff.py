"""Sign-off of the trim DACs' cells on the full kit decks: the two CMOS switch cells that plan_block
makes of the real sized netlist (tests/cases/bias_top_sized.sp), a small resistor array of mixed
widths with taps, and the R4 ladder array of that netlist are DRC-clean and LVS-matched against
their own CDL; a switch cell's CDL with one device 5 nm wider must not match.

Slow (`make signoff`): each DRC about 20 s, each LVS about 6 s. Artefacts in build/layout/test_dac/.
"""
import functools
import re
from pathlib import Path

import pytest

from bias_sizer.layout.bias_top import design_devices, interleave, plan_block, res_pattern
from bias_sizer.layout.cells.cmos_rows import cmos_rows
from bias_sizer.layout.cells.resistor_array import ResArraySpec, res_array
from bias_sizer.verify import run_drc, run_lvs

pytestmark = pytest.mark.slow
ROOT = Path(__file__).resolve().parents[1]
OUT = ROOT / "build" / "layout" / "test_dac"
FIXTURE = ROOT / "tests" / "cases" / "bias_top_sized.sp"

# three chains of three widths in two rows (odd row shifted), inner nodes of A and B tapped
SMALL_RES = ResArraySpec(name="res_wt", model="rppd", w_m=0.69e-6, l_m=5e-6,
                         pattern=res_pattern(interleave({"A": 4, "B": 3, "C": 2}), 2),
                         widths=(("B", 0.92e-6), ("C", 0.81e-6)), taps=(("A", (1, 2, 3)), ("B", (1, 2))))


@functools.lru_cache(maxsize=1)
def _plan_specs() -> dict:
    """The switch cells and the R4 array that plan_block makes of the sized netlist (built when a
    test asks, not at collection: the fast suite imports this module too)."""
    ports, devs = design_devices(FIXTURE.read_text())
    plan = plan_block(devs, ports)
    out = {inst: spec for inst, kind, spec, _ in plan.cells if kind == "cmos"}
    out["r4"] = next(spec for _, kind, spec, _ in plan.cells if kind == "res" and spec.taps)
    return out


def cell_spec(name: str):
    return SMALL_RES if name == "res_wt" else _plan_specs()[name]


CELLS = ("cmos0", "cmos1", "r4", "res_wt")


@pytest.fixture(scope="module", params=CELLS)
def built(request):
    spec = cell_spec(request.param)
    out = OUT / request.param
    out.mkdir(parents=True, exist_ok=True)
    cv, text = cmos_rows(spec) if request.param.startswith("cmos") else res_array(spec)
    gds, cdl = out / f"{spec.name}.gds", out / f"{spec.name}.cdl"
    cv.write(gds)
    cdl.write_text(text)
    return spec, out, gds, cdl, text


def test_dac_cell_drc_clean(built):
    spec, out, gds, _, _ = built
    res = run_drc(gds, spec.name, out / "drc")
    assert res.count == 0, res.by_rule


def test_dac_cell_lvs_match(built):
    spec, out, gds, cdl, text = built
    res = run_lvs(gds, cdl, spec.name, out / "lvs")
    assert res.match, res.summary
    assert res.layout_devices == res.schematic_devices > 0
    if not isinstance(spec, ResArraySpec):   # every switch a device of its own (the taps joined per net)
        n_mos = sum(1 for ln in text.splitlines() if ln.startswith("M"))
        assert n_mos == 2 * len(spec.columns) and n_mos < res.layout_devices <= n_mos + 8


def test_the_small_array_has_its_widths_and_taps():
    """The spec the sign-off above draws really mixes widths and brings taps out (not a plain array)."""
    cv, text = res_array(SMALL_RES)
    widths = {m.group(1) for m in re.finditer(r"^R[ABC]\d+ .* w=(\S+) ", text, re.M)}
    assert widths == {"0.69u", "0.92u", "0.81u"}
    head = text.splitlines()[0].split()
    assert {"A_n1", "A_n2", "A_n3", "B_n1", "B_n2"} <= set(head)
    assert {p.net for p in cv.pins if p.layer == "Metal2"} >= {"A_n1", "A_n2", "A_n3", "B_n1", "B_n2"}
    assert "/" in SMALL_RES.pattern


@pytest.mark.parametrize("inst", ["cmos0"])
def test_switch_cell_lvs_catches_a_5nm_wider_device(inst):
    spec = cell_spec(inst)
    out = OUT / f"{inst}_w5"
    out.mkdir(parents=True, exist_ok=True)
    cv, text = cmos_rows(spec)
    gds = out / f"{spec.name}.gds"
    cv.write(gds)
    line = next(ln for ln in text.splitlines() if ln.startswith("MN"))
    assert " W=0.3u " in line
    bad = out / "bad.cdl"
    bad.write_text(text.replace(line, line.replace(" W=0.3u ", " W=0.305u "), 1))
    assert bad.read_text() != text
    res = run_lvs(gds, bad, spec.name, out / "lvs_bad")
    assert not res.match, res.summary
    # the mismatch is the device's parameter (the nets agree), named in the report
    tag = line.split()[0][1:]           # MN0 -> the device N0
    assert any(p.strip().endswith(f"<-> {tag}: MatchWithWarning") for p in res.problems), res.problems

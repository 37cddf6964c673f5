"""RC extraction of the whole bias_top block (kpex R + CC, drop-in with schematic ports) and the
benches on it: the extracted netlist really carries parasitics, keeps the schematic's internal
net names (loop-error and junction checks find their nodes), gets loop probes spliced in, and a
deliberately added parasitic moves the bench figures (the post-layout check cannot pass vacuously).

Slow: layout (~10 s) + extraction (~4 min on 2 cores) + a few extracted-netlist simulations
(~1 min). Artefacts in build/pex/test_block/.
"""
from pathlib import Path

import numpy as np
import pytest

from bias_sizer.benches import measure as M
from bias_sizer.verify import pex
from bias_sizer.verify import pex_sanity as sanity

pytestmark = [pytest.mark.slow,
              pytest.mark.skipif(not pex.kpex_available(),
                                 reason="KLayout-PEX not installed (.venv-pex): run scripts/install_pex.sh")]
ROOT = Path(__file__).resolve().parents[1]
OUT = pex.BUILD_DIR / "pex" / "test_block"
SIZED = ROOT / "build" / "sizing" / "bias_top.sp"        # the one sized netlist (trim DACs included)
FIXTURE = ROOT / "tests" / "cases" / "bias_top_sized.sp"   # a committed copy (see its header)
PORTS = ["VDD", "VSS", "VSSM", "PD", "VREF", "ISNK1", "ISNK2", "ISNK3", "ISNK4", "ISRC1", "ISRC2",
         "TRIMI0", "TRIMI1", "TRIMI2", "TRIMV0", "TRIMV1", "TRIMV2"]
VDD_V = 1.2


def _sized_netlist() -> str:
    """The sized block the layout draws: build/sizing/bias_top.sp, else the committed fixture."""
    return (SIZED if SIZED.is_file() else FIXTURE).read_text()


@pytest.fixture(scope="module")
def extracted():
    from bias_sizer.layout.bias_top import layout_bias_top
    lay = layout_bias_top(_sized_netlist(), OUT / "layout" / "bias_top.gds")
    return pex.extract(lay.gds, lay.cdl, "bias_top", OUT / "extract")


def test_parasitics_present(extracted):
    assert extracted.ports == tuple(PORTS)
    assert pex.subckt_ports(extracted.netlist_path, "bias_top") == PORTS
    # a block of ~800 devices: thousands of wire/via resistors (after TICER), hundreds of net C
    assert extracted.n_res > 1000 and extracted.n_cap > 300
    assert 1e-12 < extracted.total_cap_f < 1e-9
    c_vref = pex.cap_on_net(extracted.netlist_path, "VREF")
    assert 10e-15 < c_vref < 5e-12, c_vref
    text = extracted.netlist_path.read_text()
    # every kit device model of the schematic survives extraction
    kit_models = {"sg13_lv_nmos", "sg13_lv_pmos", "npn13G2", "rppd", "rhigh", "rsil", "cap_cmim"}
    used = {tok for line in _sized_netlist().splitlines() for tok in line.split() if tok in kit_models}
    assert {"sg13_lv_nmos", "sg13_lv_pmos", "npn13G2", "rppd", "cap_cmim"} <= used
    for model in used:
        assert model in text, model
    assert "$" not in text


def test_internal_names_and_probes(extracted):
    text = extracted.netlist_path.read_text()
    walk = M.walk_dut(pex.insert_loop_probes(text))
    assert sorted(q["name"] for q in walk["probes"]) == ["vloop_bg", "vloop_cg"]
    assert len(walk["npn"]) > 100
    nodes = {n for q in walk["npn"] for n in (q["c"], q["b"], q["e"])}
    assert "xdut.va" in nodes or any(n.startswith("xdut.va.") for n in nodes)


def _figures(text: str, tag: str) -> dict:
    return sanity.figures(text, OUT / "sim", tag)


@pytest.fixture(scope="module")
def clean(extracted):
    return _figures(extracted.netlist_path.read_text(), "clean")


def test_extracted_regulates(clean, extracted):
    assert 0.5 < clean["vref"] < 0.7 and 30e-6 < clean["imaster"] < 70e-6
    # the loop-error nodes exist in the extracted view and the loop is in regulation
    assert clean["loop_err"] is not None and clean["loop_err"] < M.LOOP_ERROR_MAX_V
    assert clean["npn_seen"] == len(M.walk_dut(extracted.netlist_path.read_text())["npn"])
    assert np.isfinite(clean["pm_bg"])


def test_series_resistor_on_vref_moves_dc(clean, extracted):
    bad = _figures(sanity.add_parasitic(extracted.netlist_path.read_text(), "r_vref"), "r_vref")
    assert abs(bad["vref"] - clean["vref"]) > 0.05, (clean, bad)


def test_cap_on_ota_output_moves_loop(clean, extracted):
    bad = _figures(sanity.add_parasitic(extracted.netlist_path.read_text(), "c_vg"), "c_vg")
    assert abs(bad["vref"] - clean["vref"]) < 1e-3  # DC unchanged by a capacitor
    assert bad["fu_bg"] < 0.7 * clean["fu_bg"] or abs(bad["pm_bg"] - clean["pm_bg"]) > 5, (clean, bad)

"""KLayout-PEX on a generated rppd + nmos + cmim cell: R and C present, ports in schematic order,
and the drop-in simulates in ngspice next to the schematic."""
from pathlib import Path

import pytest

from bias_sizer.verify import pex
from bias_sizer.verify import pex_testcell as tc

pytestmark = pytest.mark.skipif(not pex.kpex_available(),
                                reason="KLayout-PEX not installed (.venv-pex): run scripts/install_pex.sh")
WORK = pex.BUILD_DIR / "pex" / "pytest"
BIAS_V = {"VSS": 0.0, "A": 1.2, "G": 0.9}


@pytest.fixture(scope="module")
def extracted():
    gds, cdl = tc.write_testcell(WORK / "cell")
    return pex.extract(gds, cdl, tc.CELL, WORK / "extract")


def test_parasitics_present_and_plausible(extracted):
    assert extracted.n_res > 0 and extracted.n_cap > 0
    # whole cell ~12 fF: 60 x 0.5 um Metal1 feed (~6 fF) plus short routes and via stacks
    assert 3e-15 < extracted.total_cap_f < 50e-15
    # feed line: area ~30 um2 plus ~120 um of fringe at a few 10 aF/um
    assert 2e-15 < pex.cap_on_net(extracted.netlist_path, "A") < 15e-15


def test_dropin_ports_and_devices(extracted):
    assert extracted.ports == tc.PORTS
    assert pex.subckt_ports(extracted.netlist_path, tc.CELL) == list(tc.PORTS)
    text = extracted.netlist_path.read_text()
    assert "cap_cmim" in text and "rppd" in text and "sg13_lv_nmos" in text  # cmim blackboxed
    assert "$" not in text


def test_dropin_simulates_like_schematic_plus_parasitics(extracted):
    from bias_sizer.sim.runner import run_jobs
    sch = WORK / "sim" / "pextest_sch.spice"
    sch.parent.mkdir(parents=True, exist_ok=True)
    sch.write_text(tc.sim_schematic_text())
    jobs = [pex.check_job(name, net, tc.CELL, list(tc.PORTS), BIAS_V, "A", "G")
            for name, net in (("sch", sch), ("pex", extracted.netlist_path))]
    pre, post = (r.measures for r in run_jobs(jobs, WORK / "sim" / "runs", progress=False))
    # wire R in series with the ~2.6 kOhm rppd: slightly less current, well within 2 %
    assert 0 < pre["i_a_a"] - post["i_a_a"] < 0.02 * pre["i_a_a"]
    # extra capacitance at G equals the extracted wire C on G (swapped ports would break both checks)
    c_wire = pex.cap_on_net(extracted.netlist_path, "G")
    assert post["c_g_f"] - pre["c_g_f"] == pytest.approx(c_wire, rel=0.2)

"""Netlist fault edits change exactly what they claim to change."""
from pathlib import Path

import pytest

from bias_sizer.kit.binding import ToolError
from bias_sizer.verify.faults import Fault, apply_netlist_fault, load_faults

NET = """.subckt t a b VSS
XR4_1 a n1 VSS rppd w=1.000u l=20.000u b=0 m=1
XR4_2 n1 VSS VSS rppd w=1.000u l=20.000u b=0 m=1
XQ1_1 a a VSS VSS npn13G2 Nx=1
XQ1_2 a a VSS VSS npn13G2 Nx=1
XQN1 q q VSS VSS npn13G2 Nx=8
XQN2 q q VSS VSS npn13G2 Nx=8
XQN3 q q VSS VSS npn13G2 Nx=8
XMC d g s VSS sg13_lv_nmos w=2.000u l=1.000u ng=1 m=1
.ends
"""


def _f(edit):
    return Fault("x", "x", "netlist", edit, ("spec:vref_min",))


def test_scale_param_halves_resistor_length():
    out = apply_netlist_fault(NET, _f({"scale_param": {"instances": "^XR4_\\d+$", "param": "l", "factor": 0.5}}))
    assert out.count("l=10u") == 2 and "l=20.000u" not in out


def test_keep_one_leaves_single_unit():
    out = apply_netlist_fault(NET, _f({"keep_one": {"instances": "^XQN\\d+$"}}))
    assert out.count("npn13G2 Nx=8") == 1


def test_copy_group_sets_n_to_one():
    """The n-device becomes the unit device's twin: Q1's count and Nx, on the n-device's own nets."""
    out = apply_netlist_fault(NET, _f({"copy_group": {"instances": "^XQN\\d+$", "like": "^XQ1_\\d+$"}}))
    qn = [ln.split() for ln in out.splitlines() if ln.startswith("XQN")]
    assert [t[0] for t in qn] == ["XQN1", "XQN2"]
    assert all(t[1:5] == ["q", "q", "VSS", "VSS"] and t[5:] == ["npn13G2", "Nx=1"] for t in qn)
    assert "Nx=8" not in out and out.count("XQ1_") == 2


def test_short_drain_source():
    out = apply_netlist_fault(NET, _f({"short": {"instance": "XMC", "pins": [0, 2]}}))
    lines = out.splitlines()
    k = next(i for i, ln in enumerate(lines) if ln.startswith("XMC "))
    assert lines[k].split()[1:4] == NET.split("XMC ")[1].split()[:3]   # the device is untouched
    d, s_ = lines[k].split()[1], lines[k].split()[3]
    assert lines[k + 1] == f"VFAULT_XMC {d} {s_} 0"                     # and its D and S are shorted


def test_edit_that_matches_nothing_is_an_error():
    with pytest.raises(ToolError):
        apply_netlist_fault(NET, _f({"scale_param": {"instances": "^XNOPE", "param": "l", "factor": 0.5}}))


def test_fault_list_is_valid_data():
    faults = load_faults()
    assert {"n_set_to_1", "r4_halved", "dist_cascode_shorted"} <= {f.id for f in faults}
    assert all(f.caught_by for f in faults)


def test_a_failed_run_is_never_a_caught_fault():
    """Only a measured figure past its limit on the faulted netlist, with the row passing on the
    clean design, catches a fault; a failed or non-converged run, a row not measured, or a row that
    already fails on the clean design proves nothing."""
    from bias_sizer.flow import fault_hits
    from bias_sizer.specs.table import check, load_spec
    spec = load_spec(Path(__file__).resolve().parents[1] / "specs" / "bias_top.yaml")
    clean = check(spec, {"rout_min_ohm": 1.7e6, "vref_v": {"min": 0.595, "max": 0.606},
                         "imaster_a": {"min": 44e-6, "max": 50e-6}})
    measured_past = check(spec, {"rout_min_ohm": 0.2e6})
    hits, _ = fault_hits(["rout"], clean, measured_past)
    assert hits == ["rout 0.2 MOhm"]
    failed_run = check(spec, {"rout_min_ohm": {"value": 0.0, "failed": ["rout run failed (timestep too small)"]}})
    hits, notes = fault_hits(["rout"], clean, failed_run)
    assert hits == [] and "runs failed" in notes[0]
    hits, notes = fault_hits(["rout", "vref_min"], clean, check(spec, {}))
    assert hits == [] and all("not measured" in n for n in notes)
    hits, notes = fault_hits(["imaster_min"], clean, check(spec, {"imaster_a": {"min": 20e-6, "max": 50e-6}}))
    assert hits == [] and "on the clean design" in notes[0]

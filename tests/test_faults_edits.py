"""Fault edits (netlist and layout) change exactly what they claim to change."""
import json
from pathlib import Path

import klayout.db as kdb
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


# ------------------------------------------------------------------ layout edits (small cells)
def _tree_columns(bits: int) -> list:
    """A mux tree like a trim DAC's: a code inverter per bit, then transmission gates level by level
    (column tag ``<level>_<j>a|b``; NMOS gate on the bit or its inverse, PMOS on the other)."""
    cols = [(f"i{k}", (f"b{k}", f"t{k}", "VSS"), (f"b{k}", f"t{k}", "VDD")) for k in range(bits)]
    nodes = [f"x{i}" for i in range(2 ** bits)]
    for lev in range(bits):
        up = [f"l{lev}_{j}" if lev < bits - 1 else "y" for j in range(len(nodes) // 2)]
        for j, n in enumerate(up):
            cols.append((f"{lev}_{j}a", (n, f"b{lev}", nodes[2 * j]), (n, f"t{lev}", nodes[2 * j])))
            cols.append((f"{lev}_{j}b", (n, f"t{lev}", nodes[2 * j + 1]), (n, f"b{lev}", nodes[2 * j + 1])))
        nodes = up
    return cols


def _write_cell(cv, out: Path, design) -> Path:
    """Flatten a generated cell into ``out/<name>.gds`` with a hand-made ``.layout.json`` (device
    outlines; ``design(tag)`` -> the entry's extra keys)."""
    cv.cell.flatten(True)
    gds = out / f"{cv.name}.gds"
    cv.write(gds)
    devices = [{"inst": cv.name, "tag": d["tag"], "kind": d["kind"],
                "bbox": [d["bbox"].left, d["bbox"].bottom, d["bbox"].right, d["bbox"].top], **design(d["tag"])}
               for d in cv.devices]
    gds.with_suffix(".layout.json").write_text(json.dumps({"devices": devices}))
    return gds


def _boxes(gds: Path, top: str, lname: str) -> list:
    from bias_sizer.layout.tech.kit_layers import layer
    ly = kdb.Layout()
    ly.read(str(gds))
    return sorted(s.bbox() for s in ly.cell(top).shapes(ly.layer(*layer(lname))).each())


@pytest.fixture(scope="module")
def mux(tmp_path_factory):
    """A 2-bit switch tree drawn by cmos_rows; design names ``XT<level>_<j><a|b><N|P>``."""
    from bias_sizer.layout.cells.cmos_rows import CmosRowsSpec, cmos_rows, tree_order
    cols = tree_order(_tree_columns(2), {"VDD", "VSS"})
    spec = CmosRowsSpec(name="mux", w_m=0.3e-6, l_m=0.13e-6, columns=tuple(cols),
                        ports=("x0", "x1", "x2", "x3", "y", "t0", "t1", "VDD", "VSS"))
    cv, _ = cmos_rows(spec)
    return _write_cell(cv, tmp_path_factory.mktemp("mux"), lambda tag: {"design": f"XT{tag[1:]}{tag[0]}"})


@pytest.fixture(scope="module")
def ladder(tmp_path_factory):
    """A resistor array of two interleaved chains; segment names ``XR<letter>_<k+1>``."""
    from bias_sizer.layout.cells.resistor_array import ResArraySpec, res_array
    cv, _ = res_array(ResArraySpec(name="lad", pattern="DABABD", w_m=1e-6, l_m=5e-6))

    def design(tag):
        return {} if tag[0] in "DT" else {"design": f"XR{tag[0]}", "segment": f"XR{tag[0]}_{int(tag[1:]) + 1}"}
    return _write_cell(cv, tmp_path_factory.mktemp("lad"), design)


def _outline(gds: Path, key: str, name: str) -> kdb.Box:
    info = json.loads(gds.with_suffix(".layout.json").read_text())
    return kdb.Box(*next(d["bbox"] for d in info["devices"] if d.get(key) == name))


def test_open_gate_deletes_only_that_gates_contacts(mux, tmp_path):
    """The contacts on the GatPoly bar of XT1_0aN (level 1 of the tree) go, nothing else does:
    every other device keeps its gate contact, and Metal1/Via1 (the stub to the track) stay."""
    from bias_sizer.layout.faults import Edit, gate_contacts
    from bias_sizer.layout.faults import apply_layout_edit
    ed = Edit(mux, "mux")
    cut = sorted(s.bbox() for s in gate_contacts(ed, "XT1_0aN"))
    assert cut, "the switch has a gate contact"
    box = _outline(mux, "design", "XT1_0aN")
    assert all(box.left <= c.left and c.right <= box.right for c in cut)   # in its own column
    assert all(c.top <= box.bottom or c.bottom >= box.top for c in cut)    # off its Activ (the bar)
    others = [d for d in ("XT1_0bN", "XT0_1aN", "XT1_0aP") if gate_contacts(ed, d)]
    assert len(others) == 3
    bad = apply_layout_edit(mux, tmp_path / "mux.gds", {"open_gate": {"device": "XT1_0aN"}}, top="mux")
    before, after = _boxes(mux, "mux", "Cont"), _boxes(bad, "mux", "Cont")
    assert sorted(set(before) - set(after)) == cut and len(before) - len(after) == len(cut)
    for lname in ("GatPoly", "Metal1", "Via1", "Metal2"):
        assert _boxes(bad, "mux", lname) == _boxes(mux, "mux", lname)
    assert not gate_contacts(Edit(bad, "mux"), "XT1_0aN")


def test_short_device_straps_the_segment_heads(ladder, tmp_path):
    """A Metal1 strap from the bottom head to the top head of XRB_2 (one segment of chain B),
    inside its outline: after it the two heads are one Metal1 shape; the neighbours' heads are not."""
    from bias_sizer.layout.faults import Edit, apply_layout_edit, segment_heads
    lo, hi = segment_heads(Edit(ladder, "lad"), "XRB_2")
    bad = apply_layout_edit(ladder, tmp_path / "lad.gds", {"short_device": {"segment": "XRB_2"}}, top="lad")
    before, after = _boxes(ladder, "lad", "Metal1"), _boxes(bad, "lad", "Metal1")
    added = [b for b in after if b not in before]
    assert len(after) == len(before) + 1 and len(added) == 1
    strap, box = added[0], _outline(ladder, "segment", "XRB_2")
    assert strap.bottom == lo.bottom and strap.top == hi.top
    assert box.left < strap.left and strap.right < box.right and strap.width() <= lo.width()
    merged = kdb.Region(after).merged()
    assert merged.interacting(kdb.Region(lo)).interacting(kdb.Region(hi)).count() == 1
    for seg in ("XRA_2", "XRB_1"):                        # the others stay unshorted
        a, b = segment_heads(Edit(bad, "lad"), seg)
        assert merged.interacting(kdb.Region(a)).interacting(kdb.Region(b)).is_empty()


def test_short_device_refuses_a_second_short(ladder, tmp_path):
    """Other Metal1 on the segment's centre line (here a bar put there first) stops the edit."""
    from bias_sizer.layout.faults import Edit, apply_layout_edit, segment_heads
    lo, hi = segment_heads(Edit(ladder, "lad"), "XRB_2")
    xc, ym = lo.center().x / 1e3, (lo.top + hi.bottom) / 2e3
    near = apply_layout_edit(ladder, tmp_path / "near.gds",
                             {"add_rect": {"layer": "Metal1", "box_um": [xc - 0.1, ym, xc + 0.1, ym + 0.5]}}, top="lad")
    with pytest.raises(ToolError, match="other Metal1"):
        apply_layout_edit(near, tmp_path / "bad.gds", {"short_device": {"segment": "XRB_2"}}, top="lad")


@pytest.mark.parametrize("edit", [{"open_gate": {"device": "XT9_0aN"}}, {"short_device": {"segment": "XR4_99"}},
                                  {"short_device": {"segment": "XRB"}}])
def test_layout_edit_of_unknown_device_is_an_error(mux, ladder, tmp_path, edit):
    from bias_sizer.layout.faults import apply_layout_edit
    gds, top = (mux, "mux") if "open_gate" in edit else (ladder, "lad")
    with pytest.raises(ToolError, match="not in the layout info"):
        apply_layout_edit(gds, tmp_path / "x.gds", edit, top=top)
    assert not (tmp_path / "x.gds").exists()


def test_layout_faults_of_issue_24_are_listed():
    """Both trim faults are layout edits of the new ops, caught by LVS."""
    faults = {f.id: f for f in load_faults()}
    gate, seg = faults["trim_switch_gate_opened"], faults["ladder_segment_shorted"]
    assert gate.target == seg.target == "layout" and gate.caught_by == seg.caught_by == ("lvs",)
    assert gate.edit == {"open_gate": {"device": "XTV1_0aN"}}
    assert seg.edit == {"short_device": {"segment": "XR4_14"}}


def test_fault_benches_are_the_ones_that_measure_its_rows():
    """A planted netlist fault runs the bench kinds that measure the rows it names (it is judged on
    those rows only); a row no bench measures is refused, not judged on nothing."""
    from bias_sizer import flow
    from bias_sizer.kit.binding import ToolError
    from bias_sizer.specs.table import load_spec
    spec = load_spec(Path(__file__).resolve().parents[1] / "specs" / "bias_top.yaml")
    assert flow.bench_kinds(spec, ["vref_min", "box_tc"]) == ("dc_temp",)
    assert flow.bench_kinds(spec, ["rout"]) == ("rout",)
    assert set(flow.bench_kinds(spec, ["trim_monotonic", "imaster_min"])) == {"dc_temp", "trim"}
    assert set(flow.bench_kinds(spec, ["startup"])) == {"startup", "pd"}
    with pytest.raises(ToolError):
        flow.bench_kinds(spec, ["area"])

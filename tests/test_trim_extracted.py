"""The trim on the extracted netlist (issue 24): the drop-in carries the schematic's trim taps, the
Monte Carlo reads them, a tap node a run did not write fails the trimmed row (never 0 V), and the
extraction's deliberate series parasitic lands on R1 at va. No simulation here."""
import numpy as np
import pytest

from bias_sizer.benches import measure as M
from bias_sizer.kit.binding import ToolError
from bias_sizer.sim.netlist import taps_note, trim_taps
from bias_sizer.verify import pex_sanity
from bias_sizer.verify.pex import dropin_text

TAPS = {"TRIMI": ["r4n11", "r4n12"], "TRIMV": ["r4n12", "r4f1"]}
CDL = """.SUBCKT bias_top VDD VSS VREF TRIMI0 TRIMV0
MXTI0_0aN vitap trimi_b0 r4n11 sub! sg13_lv_nmos W=0.3u L=0.13u ng=1 M=1
MXTI0_0aP vitap TRIMI0 r4n11 bias_top_nw sg13_lv_pmos W=0.3u L=0.13u ng=1 M=1
MXTI0_0bN vitap TRIMI0 r4n12 sub! sg13_lv_nmos W=0.3u L=0.13u ng=1 M=1
MXTV0_0aN VREF trimv_b0 r4n12 sub! sg13_lv_nmos W=0.3u L=0.13u ng=1 M=1
MXTV0_0bN VREF TRIMV0 r4f1 sub! sg13_lv_nmos W=0.3u L=0.13u ng=1 M=1
.ENDS bias_top
"""


def test_taps_from_the_lvs_schematic_and_from_the_note():
    assert trim_taps(CDL) == TAPS                         # the CDL form of the mux's first level
    body = ["X_x1 vitap trimi_b0 r4n11 sub! sg13_lv_nmos w=3e-07 l=1.3e-07"]   # layout device names
    assert trim_taps("\n".join(body)) == {}               # an extraction alone names no tap
    text = dropin_text("bias_top", ["VDD", "VSS"], body, "R+CC", [], taps_note(TAPS))
    assert trim_taps(text) == TAPS                        # the note carries them, in code order
    assert text.index("* TRIM_TAPS") < text.index(".SUBCKT")


def test_instance_lines_win_over_a_note():
    text = "\n".join(taps_note({"TRIMI": ["a", "b"]})) + "\n" + CDL
    assert trim_taps(text) == TAPS


def _nodes(*runs):
    return [{f"v(xdut.{k})": np.array([v]) for k, v in r.items()} for r in runs]


def test_a_missing_tap_node_is_an_error_never_zero_volts():
    runs = _nodes({"r4n11": 0.50, "r4n12": 0.55, "vset": 0.552, "vitap": 0.55})      # r4f1 not written
    meta = {"taps": TAPS, "targets": {"trimi": 50e-6, "trimv": 0.6}}
    with pytest.raises(ToolError, match="r4f1"):
        M.mc_trim(meta, runs, np.array([0.55]), np.array([50e-6]))
    full = _nodes({"r4n11": 0.50, "r4n12": 0.55, "r4f1": 0.60, "vset": 0.552, "vitap": 0.55})
    assert M.mc_trim(meta, full, np.array([0.55]), np.array([50e-6]))["vref"][0] == pytest.approx(0.60)


def test_series_parasitic_sits_on_r1_at_va():
    text = "\n".join([".SUBCKT bias_top VDD VSS VREF",
                      "X_x1 va.P2.GatPoly res1_a_n1 sub! rppd w=6.9e-07 l=2.498e-05",
                      "X_x2 vb res1_b_n1 sub! rppd w=6.9e-07 l=2.498e-05",
                      "X_x3 va vb vq sub! npn13G2",
                      ".ENDS bias_top"])
    out = pex_sanity.add_parasitic(text, "r_vref")
    assert "X_x1 va_fault res1_a_n1" in out and "X_x2 vb res1_b_n1" in out
    assert "X_x3 va vb vq" in out                          # only resistor terminals move
    assert f"RFAULT va va_fault {pex_sanity.R_FAULT_OHM:g}" in out
    with pytest.raises(ValueError, match="va"):
        pex_sanity.add_parasitic(text.replace("va", "vz"), "r_vref")


def test_extracted_trim_twin_fails_without_its_bench_and_on_a_factor_two(tmp_path):
    """The extracted trim bench's LSB at typ against the sizing's ladder: agreeing passes, a missing
    bench table fails, an LSB twice the ladder's fails."""
    import json
    from bias_sizer import flow
    from bias_sizer.reports.ci import extracted_trim_twin_gate
    from bias_sizer.sizing.refine import PREDICTIONS_FILE
    p = flow.Paths(tmp_path)
    p.sizing.mkdir(parents=True)
    (p.sizing / PREDICTIONS_FILE).write_text(json.dumps({"trim": {"TRIMI": {"lsb_ladder_frac": 0.0538}}}))
    assert extracted_trim_twin_gate(p)[0] is False                     # no extracted trim bench
    (p.build / "reports").mkdir()
    table = p.build / "reports" / "trim_extracted.json"
    for lsb, ok in ((5.36, True), (2 * 5.38, False)):
        table.write_text(json.dumps([{"dac": "TRIMI", "corner": "tt/typ/typ", "lsb_pct": lsb}]))
        assert extracted_trim_twin_gate(p)[0] is ok


def test_area_twin_reads_the_gds_back(tmp_path):
    """The area row against the written GDS: the same box passes, one grid step wider fails, a file
    without the top cell fails."""
    import klayout.db as db
    from bias_sizer import flow
    ly = db.Layout()
    ly.dbu = 0.001
    cell = ly.create_cell("bias_top")
    cell.shapes(ly.layer(8, 0)).insert(db.Box(0, 0, 200000, 100000))
    gds = tmp_path / "bias_top.gds"
    ly.write(str(gds))
    assert flow.area_twin(gds, 0.02) == pytest.approx(0.02)
    with pytest.raises(ToolError):
        flow.area_twin(gds, 0.02 * (1 + 5e-6))
    with pytest.raises(ToolError):
        flow.area_twin(gds, 0.02, top="other")


def test_sized_case_gate(tmp_path, monkeypatch):
    """The committed copy of the sized netlist against the run's sizing: equal but for comments
    passes, one changed line fails, a missing copy fails."""
    from bias_sizer import flow
    from bias_sizer.reports import ci
    p = flow.Paths(tmp_path)
    p.sizing.mkdir(parents=True)
    case = tmp_path / "case.sp"
    p.netlist.write_text(".subckt bias_top A B\nR1 A B 1k\n.ends bias_top\n")
    case.write_text("* a copy\n.subckt bias_top A B\nR1 A B 1k\n.ends bias_top\n")
    monkeypatch.setattr(ci, "SIZED_CASE", case)
    assert ci.sized_case_gate(p)[0] is True
    case.write_text("* a copy\n.subckt bias_top A B\nR1 A B 2k\n.ends bias_top\n")
    assert ci.sized_case_gate(p)[0] is False
    case.unlink()
    assert ci.sized_case_gate(p)[0] is False

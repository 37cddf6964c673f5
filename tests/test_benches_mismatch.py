"""Mismatch budget: the instrumented netlist keeps the circuit and adds one source per device."""
from bias_sizer.benches.mismatch import instrument

NET = """.subckt bias_top VDD VSS a
XP2 d g VDD VDD sg13_lv_pmos w=27.040u l=10.000u ng=6 m=1
XQ1_1 va va VSS VSS npn13G2 Nx=1 m=32
XR1 a VSS VSS rppd w=1u l=4u b=0 m=1
.ends bias_top
"""


def test_instrument_adds_gate_and_diode_sources():
    text, perts = instrument(NET)
    assert "VOS_P2 gos_XP2 g 0" in text and "XP2 d gos_XP2 VDD VDD sg13_lv_pmos" in text
    assert "VQ_Q1_1 va qn_XQ1_1 0" in text and "XQ1_1 qn_XQ1_1 qn_XQ1_1 VSS VSS npn13G2" in text
    assert "XR1 a VSS VSS rppd" in text          # resistors untouched
    kinds = {p["inst"]: p for p in perts}
    assert kinds["XP2"]["kind"] == "mos" and abs(kinds["XP2"]["w"] - 27.04e-6) < 1e-12
    assert kinds["XQ1_1"]["kind"] == "npn" and kinds["XQ1_1"]["m"] == 32

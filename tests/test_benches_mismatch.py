"""Mismatch budget: the instrumented netlist keeps the circuit and adds one source per device and
one analysis resistor per resistor chain; chain sigmas follow the characterised area law."""
import math

import pytest

from bias_sizer.benches.mismatch import chain_sigma, instrument, resistor_chains
from bias_sizer.characterise.store import load_device_data

NET = """.subckt bias_top VDD VSS a
XP2 d g VDD VDD sg13_lv_pmos w=27.040u l=10.000u ng=6 m=1
XQ1_1 va va VSS VSS npn13G2 Nx=1 m=32
XR1A_1 va xr1a_n1 VSS rppd w=0.5u l=8u b=0
XR1A_2 xr1a_n1 r1t VSS rppd w=0.5u l=8u b=0
XRP_1 a VSS VSS rppd w=1u l=4u b=0
XRP_2 a VSS VSS rppd w=1u l=4u b=0
.ends bias_top
"""


def test_instrument_adds_gate_and_diode_sources():
    text, perts = instrument(NET)
    assert "VOS_P2 gos_XP2 g 0" in text and "XP2 d gos_XP2 VDD VDD sg13_lv_pmos" in text
    assert "VQ_Q1_1 va qn_XQ1_1 0" in text and "XQ1_1 qn_XQ1_1 qn_XQ1_1 VSS VSS npn13G2" in text
    kinds = {p["inst"]: p for p in perts}
    assert kinds["XP2"]["kind"] == "mos" and abs(kinds["XP2"]["w"] - 27.04e-6) < 1e-12
    assert kinds["XQ1_1"]["kind"] == "npn" and kinds["XQ1_1"]["m"] == 32


def test_series_chain_gets_one_analysis_resistor_at_its_start():
    text, perts = instrument(NET)
    assert "RPB_R1A va rpb_r1a 1" in text
    assert "XR1A_1 rpb_r1a xr1a_n1 VSS rppd" in text and "XR1A_2 xr1a_n1 r1t VSS rppd" in text
    chain = next(p for p in perts if p["inst"] == "R1A")
    assert chain["kind"] == "res" and chain["segs"] == [(0.5e-6, 8e-6)] * 2


def test_parallel_segments_are_separate_chains():
    chains = resistor_chains(NET.splitlines())
    names = sorted(c["name"] for c in chains.values())
    assert names == ["R1A", "RP_1", "RP_2"]


def test_chain_sigma_averages_over_segments():
    res = load_device_data().res["rppd"]
    r1, s1 = chain_sigma(res, [(0.5e-6, 8e-6)])
    r16, s16 = chain_sigma(res, [(0.5e-6, 8e-6)] * 16)
    assert r16 == pytest.approx(16 * r1)
    assert s16 == pytest.approx(s1 / 4)
    assert s1 == pytest.approx(res.ratio_sigma_coeff_um / math.sqrt(2 * 0.5 * 8))


def _term(kind, sigma_mv, units=1):
    from bias_sizer.benches.mismatch import Term
    return Term("t", kind, 1.0, 1.0, sigma_mv * 1e-3, 0.0, "X", units)


def test_area_bound_is_the_lagrange_optimum():
    from bias_sizer.benches.mismatch import area_to_meet
    # two equal terms of 2 mV on 100 um2 each: 2.83 mV; to reach 1 mV each must grow 8x (800 um2)
    terms = [_term("mos", 2.0), _term("res", 2.0)]
    got = area_to_meet(terms, [100.0, 100.0], 1e-3)
    assert got["needed_um2"] == pytest.approx(1600.0)
    assert got["best_sigma_now_v"] == pytest.approx(math.sqrt(8) * 1e-3)
    # a term that is 4x as costly per unit of variance gets twice the area, not four times
    got = area_to_meet([_term("mos", 2.0), _term("res", 2.0)], [100.0, 400.0], 1e-3)
    need = got["by_kind_um2"]
    assert need["res"][1] == pytest.approx(2 * need["mos"][1])


def test_area_bound_keeps_npn_groups_together_and_unplaced_terms_fixed():
    from bias_sizer.benches.mismatch import area_to_meet
    terms = [_term("npn", 2.0, 32), _term("npn", 1.0, 256), _term("mos", 3.0)]
    got = area_to_meet(terms, [100.0, 800.0, None], 1e-3)
    assert got["needed_um2"] == math.inf            # the unplaced 3 mV alone exceeds 1 mV
    got = area_to_meet(terms[:2], [100.0, 800.0], 1e-3)
    assert got["needed_um2"] == pytest.approx(900.0 * 5.0)   # 5 mV^2 on 900 um2 -> 1 mV^2

"""Drop-in rewriting of a kpex netlist (no kpex needed): port order, gnd renaming, counts."""
import pytest

from bias_sizer.verify.pex import PexError, make_dropin, parse_spice_number, subckt_ports

RAW = """* kpex
.SUBCKT cell G A GND sub!
X$1 GND.P0.pSD sub! ptap1
X$2 \\$4 A.P0.GatPoly sub! rppd w=1e-06 l=1e-05 ps=0 b=0 m=1
X$3 \\$4.P0.nSD G.P0.GatPoly GND.P0.nSD sub! sg13_lv_nmos w=2e-06 l=1e-06
+ as=6.8e-13 ad=6.8e-13
Cext_1 \\$4 sub! 0.163581f
Cext_2 A G 1.5f
Rext_1 A A.P0.GatPoly 13.0394
.ENDS cell
"""


def test_ports_follow_schematic_and_gnd_is_renamed():
    text, body = make_dropin(RAW, "cell", ["GND", "A", "G"])
    assert ".SUBCKT cell GND_net A G" in text
    assert "sub!" not in text.split(".SUBCKT")[1].splitlines()[0]  # substrate made internal
    assert "$" not in "\n".join(body)
    mos = next(ln for ln in body if "sg13_lv_nmos" in ln)
    assert mos.split()[1:5] == ["_x4.P0.nSD", "G.P0.GatPoly", "GND.P0.nSD", "sub!"]
    assert "as=6.8e-13" in mos  # continuation line joined
    assert sum(ln.startswith("C") for ln in body) == 2 and sum(ln.startswith("R") for ln in body) == 1


def test_missing_port_is_an_error():
    with pytest.raises(PexError, match="VDD"):
        make_dropin(RAW, "cell", ["GND", "A", "VDD"])


def test_subckt_ports_and_numbers():
    assert subckt_ports(".subckt cell a b\n+ c\n.ends", "CELL") == ["a", "b", "c"]
    assert parse_spice_number("0.163581f") == pytest.approx(0.163581e-15)
    assert parse_spice_number("2.2meg") == pytest.approx(2.2e6)
    assert parse_spice_number("13.0394") == pytest.approx(13.0394)


def test_canonical_order_does_not_depend_on_kpex_numbering():
    """Two extractions of one GDS list the same elements in another order and number the pieces of
    a net differently; the drop-in's device order (the order the kit draws mismatch in) is the same."""
    from bias_sizer.verify.pex import canonical_order
    run1 = ["X_x1 VSS.P4.nSD g.P0.GatPoly a.P3.nSD sub! sg13_lv_nmos w=5e-07 l=2e-06",
            "X_x2 VSS.P6.nSD g.P1.GatPoly b.P5.nSD sub! sg13_lv_nmos w=1.7e-05 l=1e-06",
            "Rred_1 a.P3.nSD a 20.5", "Cccext_1 a b 0.1f",
            "X_x3 va.P2.GatPoly res1_a_n1 sub! rppd w=6.9e-07 l=2.498e-05 ps=0 b=0 m=1"]
    run2 = ["Cccext_7 a b 0.1f",
            "X_x9 va.P9.GatPoly res1_a_n1 sub! rppd w=6.9e-07 l=2.498e-05 ps=0 b=0 m=1",
            "X_x5 VSS.P1.nSD g.P7.GatPoly b.P2.nSD sub! sg13_lv_nmos w=1.7e-05 l=1e-06",
            "Rred_4 a.P8.nSD a 20.5",
            "X_x4 VSS.P3.nSD g.P2.GatPoly a.P9.nSD sub! sg13_lv_nmos w=5e-07 l=2e-06"]

    def devices(body):
        return [" ".join(t for t in ln.split()[1:] if "." not in t or "=" in t) for ln in canonical_order(body)]
    assert devices(run1) == devices(run2)
    order = canonical_order(run1)
    assert [ln[0] for ln in order] == ["X", "X", "X", "R", "C"]
    assert canonical_order(list(reversed(run1))) == order

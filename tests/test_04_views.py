import pytest

from epb import catalogue, views
from epb.geometry import CellError


def test_schematic_repeats_fingers():
    text = views.schematic(catalogue.describe("epb_inv_4"))
    assert ".subckt epb_inv_4 Y A VDD VSS" in text
    assert text.count("sg13_lv_nmos w=0.74u l=0.13u") == 4
    assert text.count("sg13_lv_pmos w=1.035u l=0.13u") == 4
    assert " m=" not in text


def test_tap_schematic_is_empty():
    text = views.schematic(catalogue.describe("epb_tap_1"))
    assert ".subckt epb_tap_1 VDD VSS\n.ends" in text


def test_verilog_function():
    text = views.verilog(catalogue.describe("epb_inv_1"))
    assert "module epb_inv_1 (Y, A);" in text
    assert "assign Y = ~A;" in text
    assert "specify" not in text


def test_verilog_delays_keep_their_edges():
    text = views.verilog(catalogue.describe("epb_inv_2"), ({"Y": (0.031, 0.027)}, 0.04, 0.02),
                         "typ_1p20V_25C")
    assert "(A => Y) = (0.031, 0.027);" in text
    assert "typ_1p20V_25C at 0.04 ns input slew and 0.02 pF" in text


def test_tap_verilog_has_no_ports():
    text = views.verilog(catalogue.describe("epb_tap_1"))
    assert "module epb_tap_1 ();" in text


LEF = """VERSION 5.7 ;
MACRO epb_inv_1
  PIN A
    DIRECTION INPUT ;
    PORT
      LAYER GatPoly ;
        RECT 0.655 0.340 0.785 0.520 ;
      LAYER Metal1 ;
        RECT 0.315 1.420 0.615 1.940 ;
    END
  END A
END epb_inv_1
END LIBRARY
"""


def test_lef_drops_gate_poly_from_pins():
    text = views.clean_lef(LEF, "epb_inv_1")
    assert "GatPoly" not in text
    assert "RECT 0.655" not in text
    assert "RECT 0.315 1.420 0.615 1.940 ;" in text


def test_lef_truncated():
    with pytest.raises(CellError, match="no END LIBRARY"):
        views.clean_lef(LEF.replace("END LIBRARY\n", ""), "epb_inv_1")


def test_lef_of_another_cell():
    with pytest.raises(CellError, match="no MACRO epb_inv_2"):
        views.clean_lef(LEF, "epb_inv_2")


def test_unknown_cell():
    with pytest.raises(CellError, match="unknown cell 'epb_inv_3'"):
        catalogue.describe("epb_inv_3")

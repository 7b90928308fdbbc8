import pytest

from epb import compare, inverter, kit
from epb.geometry import CellError


@pytest.mark.parametrize("name,fingers,sites", [
    (name, *size) for name, size in inverter.SIZES.items()])
def test_sizes(name, fingers, sites):
    cell = inverter.inverter(name, fingers, sites)
    assert cell.drawing.sites == sites
    nmos = [d for d in cell.devices if d.model == "sg13_lv_nmos"]
    pmos = [d for d in cell.devices if d.model == "sg13_lv_pmos"]
    assert len(nmos) == len(pmos) == fingers
    assert {(d.w, d.l) for d in nmos} == {(0.74, 0.13)}
    assert {(d.w, d.l) for d in pmos} == {(1.035, 0.13)}
    assert len(cell.drawing.boxes("poly")) == fingers + 1
    assert cell.function == {"Y": "!A"}


def test_widths_match_the_kit_inverters():
    lef = kit.kit_root() / compare.KIT_LEF
    for name, (fingers, sites) in inverter.SIZES.items():
        width, _ = compare.lef_size(lef.read_text(), name.replace("epb_", "sg13g2_"), str(lef))
        assert sites == round(width / kit.SITE_WIDTH), name
        assert sites * kit.SITE_WIDTH == pytest.approx(width), name


def test_too_many_fingers_for_the_width():
    # sixteen fingers need 8.46 um of diffusion, 18 sites are 8.64 um
    inverter.inverter("epb_inv_16", 16, 19)
    with pytest.raises(CellError, match="more than 18 sites hold"):
        inverter.inverter("epb_inv_16", 16, 18)


def test_no_fingers():
    with pytest.raises(CellError, match="at least one finger"):
        inverter.inverter("epb_inv_0", 0, 3)


def test_contact_rows_at_the_limit():
    # 0.30 um holds exactly one cut with 0.07 um of Activ each side
    assert inverter.contact_rows(1.0, 1.30) == [1.07]
    with pytest.raises(CellError, match="holds no contact"):
        inverter.contact_rows(1.0, 1.295)
    assert len(inverter.contact_rows(0.52, 1.26)) == 2
    assert len(inverter.contact_rows(2.10, 3.22)) == 3


def test_pins_clear_of_each_other():
    cell = inverter.inverter("epb_inv_4", 4, 6)
    pins = {pin.name: pin.box for pin in cell.drawing.pins}
    assert pins["Y"].x1 - pins["A"].x2 >= 0.18

import pytest

from epb import cml, converters, magic, place, views
from epb.cell import Device, Port, Resistor
from epb.geometry import CellError
from epb.place import Stack

PORTS = (Port("Y", "output"), Port("A", "input"),
         Port("VDD", "inout", "power"), Port("VSS", "inout", "ground"))


def inverter_devices(nmos_w=0.74, pmos_w=1.0):
    return [Device("MN", "sg13_lv_nmos", "Y", "A", "VSS", "VSS", nmos_w, 0.13),
            Device("MP", "sg13_lv_pmos", "Y", "A", "VDD", "VDD", pmos_w, 0.13)]


def test_small_inverter_places_and_routes():
    cell = place.draw("epb_test_inv", inverter_devices(), PORTS, [Stack(("MN",)), Stack(("MP",), align="MN")])
    assert {pin.name for pin in cell.drawing.pins} == {"Y", "A", "VDD", "VSS"}
    assert cell.drawing.boxes("m2")


def test_unknown_device_in_a_stack():
    with pytest.raises(CellError, match="no device matches 'MX'"):
        place.draw("epb_test_inv", inverter_devices(), PORTS, [Stack(("MN", "MX")), Stack(("MP",))])


def test_device_left_out():
    with pytest.raises(CellError, match="devices MP are in no stack"):
        place.draw("epb_test_inv", inverter_devices(), PORTS, [Stack(("MN",))])


def test_port_on_no_device():
    ports = PORTS + (Port("B", "input"),)
    with pytest.raises(CellError, match="port B is on no device"):
        place.draw("epb_test_inv", inverter_devices(), ports, [Stack(("MN",)), Stack(("MP",))])


def test_stack_mixing_halves():
    with pytest.raises(CellError, match="mixes devices of both halves"):
        place.draw("epb_test_inv", inverter_devices(), PORTS, [Stack(("MN", "MP"))])


def test_finger_narrower_than_a_contact():
    with pytest.raises(CellError, match="narrower than the kit"):
        place.draw("epb_test_inv", inverter_devices(nmos_w=0.1), PORTS,
                   [Stack(("MN",)), Stack(("MP",))])


def test_resistor_wider_than_the_half():
    devices = inverter_devices() + [Resistor("RL", "rhigh", "VDD", "Y", "VDD", 1.5, 2.0)]
    with pytest.raises(CellError, match="RL: an rhigh of 1.5 um is wider"):
        place.draw("epb_test_inv", devices, PORTS,
                   [Stack(("MN",)), Stack(("MP",)), Stack(("RL",))])


def test_resistor_over_the_substrate_is_narrow():
    # bulk VSS puts the unit in the lower half, which holds 0.58 um
    devices = inverter_devices() + [Resistor("RL", "rhigh", "VDD", "Y", "VSS", 1.0, 2.0)]
    with pytest.raises(CellError, match="RL: an rhigh of 1 um is wider than the 0.58 um"):
        place.draw("epb_test_inv", devices, PORTS,
                   [Stack(("MN",)), Stack(("MP",)), Stack(("RL",))])


def test_resistor_bulk_is_a_rail():
    devices = inverter_devices() + [Resistor("RL", "rhigh", "VDD", "Y", "A", 1.0, 2.0)]
    with pytest.raises(CellError, match="bulk is VSS or VDD, not A"):
        place.draw("epb_test_inv", devices, PORTS,
                   [Stack(("MN",)), Stack(("MP",)), Stack(("RL",))])


def test_wide_fingers_are_split():
    # 1.0 um does not fit the 0.89 um of the lower half, so it is drawn as two of 0.5 um
    fingers = place.fold([Device("MN", "sg13_lv_nmos", "Y", "A", "VSS", "VSS", 1.0, 0.13)])
    assert [f.w for f in fingers] == [0.5, 0.5]


@pytest.fixture(scope="module")
def transmitter():
    return converters.transmitter()


def test_transmitter_pins(transmitter):
    pins = {pin.name: pin for pin in transmitter.drawing.pins}
    assert set(pins) == {port.name for port in cml.TRANSMITTER_PORTS}
    for name, pin in pins.items():
        assert pin.layer == "m1"
        assert min(pin.box.width, pin.box.height) >= 0.26, name
        assert 0 <= pin.box.x1 and pin.box.x2 <= transmitter.width, name
    assert transmitter.drawing.sites * 0.48 == pytest.approx(transmitter.width)


def test_transmitter_schematic_lists_every_device(transmitter):
    netlist = views.schematic(transmitter)
    cards = [line.split()[0] for line in netlist.splitlines() if line.startswith("X")]
    assert cards == [f"X{device.name}" for device in cml.transmitter_devices(cml.DEFAULT)]
    assert ".subckt epb_cmos2cml_1 YP YN A VBN VDD VSS" in netlist


def test_transmitter_resistors_for_magic(transmitter):
    script = magic.tcl(transmitter)
    for name in ("RLP", "RLN"):
        assert f"magic::gencell sg13g2::rhigh {name} " in script
    assert "MASKHINTS_EXTBLOCK" not in script
    assert "writeall force" in script
    assert len(transmitter.drawing.nsd) == 2
    assert transmitter.drawing.extblock == transmitter.drawing.nsd
    implants = magic.nsd_tcl(transmitter)
    assert implants.count("paint NSD") == 2 and implants.count("paint EXTBLOCK") == 2


def test_bias_pins_and_schematic():
    cell = converters.bias()
    assert {pin.name for pin in cell.drawing.pins} == {port.name for port in cml.BIAS_PORTS}
    cards = [line.split()[0] for line in views.schematic(cell).splitlines() if line.startswith("X")]
    assert cards == [f"X{device.name}" for device in cml.bias_devices(cml.DEFAULT)]


def test_converters_are_characterised():
    from epb import catalogue
    assert {"epb_cmos2cml_1", "epb_bias_1"} <= set(catalogue.library_names())

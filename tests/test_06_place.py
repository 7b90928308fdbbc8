import pytest

from epb import cml, converters, magic, place, rx, views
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
    with pytest.raises(CellError, match="RL: a resistor of 1.5 um is wider"):
        place.draw("epb_test_inv", devices, PORTS,
                   [Stack(("MN",)), Stack(("MP",)), Stack(("RL",))])


def test_resistor_over_the_substrate_is_narrow():
    # bulk VSS puts the unit in the lower half, which holds 0.58 um
    devices = inverter_devices() + [Resistor("RL", "rhigh", "VDD", "Y", "VSS", 1.0, 2.0)]
    with pytest.raises(CellError, match="RL: a resistor of 1 um is wider than the 0.58 um"):
        place.draw("epb_test_inv", devices, PORTS,
                   [Stack(("MN",)), Stack(("MP",)), Stack(("RL",))])


def test_resistor_bulk_is_a_rail():
    devices = inverter_devices() + [Resistor("RL", "rhigh", "VDD", "Y", "A", 1.0, 2.0)]
    with pytest.raises(CellError, match="bulk is VSS or VDD, not A"):
        place.draw("epb_test_inv", devices, PORTS,
                   [Stack(("MN",)), Stack(("MP",)), Stack(("RL",))])


def resistor_cell(model):
    devices = inverter_devices() + [Resistor("RL", model, "VDD", "Y", "VDD", 1.0, 2.0)]
    return place.draw("epb_test_inv", devices, PORTS, [Stack(("MN",)), Stack(("MP",)), Stack(("RL",))])


def test_rppd_unit_gets_extblock_and_no_nsd():
    cell = resistor_cell("rppd")
    assert cell.drawing.extblock and not cell.drawing.nsd
    script = magic.tcl(cell)
    assert "magic::gencell sg13g2::rppd RL w 1 l 2 " in script
    assert "sg13g2::rhigh" not in script
    layers = magic.layers_tcl(cell)
    assert "paint EXTBLOCK" in layers and "paint NSD" not in layers


def test_rhigh_unit_gets_nsd_and_extblock():
    cell = resistor_cell("rhigh")
    assert cell.drawing.nsd == cell.drawing.extblock
    assert "magic::gencell sg13g2::rhigh RL w 1 l 2 " in magic.tcl(cell)
    layers = magic.layers_tcl(cell)
    assert "paint EXTBLOCK" in layers and "paint NSD" in layers


def test_resistor_of_another_model_is_refused():
    with pytest.raises(CellError, match="RL: resistor model rsil is not one of rhigh, rppd"):
        resistor_cell("rsil")


def test_wide_fingers_are_split():
    # 1.0 um does not fit the 0.89 um of the lower half, so it is drawn as two of 0.5 um
    fingers = place.fold([Device("MN", "sg13_lv_nmos", "Y", "A", "VSS", "VSS", 1.0, 0.13)])
    assert [f.w for f in fingers] == [0.5, 0.5]


def mirror_devices():
    return [Device("MA", "sg13_lv_nmos", "A", "A", "VSS", "VSS", 1.0, 0.3),
            Device("MB", "sg13_lv_nmos", "Y", "A", "VSS", "VSS", 1.0, 0.3)]


def test_common_centroid_pattern():
    stack = Stack(("MA", "MB"), pattern="ABBA")
    layout = place.Layout("epb_test_mirror", mirror_devices(), PORTS, [stack])
    order = [f.device.name for f in layout.fingers(stack, mirror_devices())]
    assert order == ["MA", "MB", "MB", "MA"]


def test_pattern_shares_one_island():
    # the mirror's fingers meet at VSS, so ABBA stays one diffusion
    cell = place.draw("epb_test_mirror", mirror_devices() + inverter_devices()[1:], PORTS,
                      [Stack(("MA", "MB"), pattern="ABBA"), Stack(("MP",))])
    assert len(cell.drawing.boxes("ndiff")) == 1


def test_pattern_blocks_get_equal_fingers():
    # 2 um folds into three fingers, which ABBA cannot split evenly, so each device gets four
    devices = [Device("MA", "sg13_lv_nmos", "A", "A", "VSS", "VSS", 2.0, 0.3),
               Device("MB", "sg13_lv_nmos", "Y", "A", "VSS", "VSS", 2.0, 0.3)]
    stack = Stack(("MA", "MB"), pattern="ABBA")
    layout = place.Layout("epb_test_mirror", devices, PORTS, [stack])
    fingers = layout.fingers(stack, devices)
    assert [f.device.name for f in fingers] == ["MA", "MA", "MB", "MB", "MB", "MB", "MA", "MA"]
    assert {f.w for f in fingers} == {0.5}


def test_receiver_mirror_stays_one_common_centroid_island():
    devices = [d for d in rx.receiver_devices() if d.name.startswith(("MMA", "MMO"))]
    layout = place.Layout("epb_test_mirror", devices, PORTS, [Stack(("MMA*", "MMO*"), pattern="ABBA")])
    layout.place()
    island, = layout.islands
    assert [f.device.name[:3] for f in island.fingers] == ["MMA"] * 2 + ["MMO"] * 4 + ["MMA"] * 2


def test_pattern_needs_a_letter_per_group():
    with pytest.raises(CellError, match="pattern ABCA must use exactly the letters AB"):
        place.draw("epb_test_mirror", mirror_devices(), PORTS,
                   [Stack(("MA", "MB"), pattern="ABCA")])


def test_wide_feed_keeps_the_lower_half_clear():
    # 1.4 um is more than the upper half holds, so the unit reaches down to the NWell edge
    devices = inverter_devices() + [Resistor("RL", "rhigh", "VDD", "Y", "VDD", 1.4, 2.8),
                                    Device("MN2", "sg13_lv_nmos", "Y", "A", "VSS", "VSS", 0.74, 0.13)]
    layout = place.Layout("epb_test_inv", devices, PORTS,
                          [Stack(("MN",)), Stack(("MP",), align="MN"), Stack(("RL",)),
                           Stack(("MN2",))])
    layout.place()
    (_, poly), = layout.resistors
    assert poly.y1 == pytest.approx(1.83)
    assert layout.islands[-1].x > poly.x2 + 0.5


def test_lone_resistor_keeps_the_lower_half_clear():
    devices = inverter_devices() + [Resistor("RL", "rhigh", "VDD", "Y", "VDD", 1.0, 2.0),
                                    Device("MN2", "sg13_lv_nmos", "Y", "A", "VSS", "VSS", 0.74, 0.13)]
    ends = {}
    for alone in (False, True):
        layout = place.Layout("epb_test_inv", devices, PORTS,
                              [Stack(("MN",)), Stack(("MP",), align="MN"), Stack(("RL",), alone=alone),
                               Stack(("MN2",))])
        layout.place()
        (_, poly), = layout.resistors
        ends[alone] = (poly.x2, layout.islands[-1].x)
    assert ends[False][1] < ends[False][0]
    assert ends[True][1] > ends[True][0] + 0.5


def test_turned_resistor_swaps_its_heads():
    devices = inverter_devices() + [Resistor("RL", "rhigh", "VDD", "Y", "VDD", 1.0, 2.0)]
    left = {}  # net of the left head
    for turned in (False, True):
        layout = place.Layout("epb_test_inv", devices, PORTS,
                              [Stack(("MN",)), Stack(("MP",), align="MN"),
                               Stack(("RL",), turned=turned)])
        layout.build("")
        heads = sorted((t.box.x1, t.net) for t in layout.terminals if t.kind == "head")
        left[turned] = heads[0][1]
    assert left == {False: "VDD", True: "Y"}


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
        assert f"magic::gencell sg13g2::rppd {name} " in script
    assert "MASKHINTS_EXTBLOCK" not in script
    assert "writeall force" in script
    assert not transmitter.drawing.nsd and len(transmitter.drawing.extblock) == 2
    layers = magic.layers_tcl(transmitter)
    assert "paint NSD" not in layers and layers.count("paint EXTBLOCK") == 2


def test_bias_pins_and_schematic():
    cell = converters.bias()
    assert {pin.name for pin in cell.drawing.pins} == {port.name for port in cml.BIAS_PORTS}
    cards = [line.split()[0] for line in views.schematic(cell).splitlines() if line.startswith("X")]
    assert cards == [f"X{device.name}" for device in cml.bias_devices(cml.DEFAULT)]


def test_converters_are_characterised():
    from epb import catalogue
    assert {"epb_cmos2cml_1", "epb_bias_1", "epb_cml2cmos_1"} <= set(catalogue.library_names())


# receiver

@pytest.fixture(scope="module")
def receiver():
    return converters.receiver()


def test_receiver_pins(receiver):
    pins = {pin.name: pin for pin in receiver.drawing.pins}
    assert set(pins) == {port.name for port in rx.PORTS}
    assert pins["VSST"].use == "ground" and not pins["VSST"].abutment
    for name, pin in pins.items():
        assert pin.layer == "m1"
        assert min(pin.box.width, pin.box.height) >= 0.26, name
        assert 0 <= pin.box.x1 and pin.box.x2 <= receiver.width, name
    assert receiver.drawing.sites * 0.48 == pytest.approx(receiver.width)
    assert receiver.function == {"Y": "AP"} and receiver.biased_by == "epb_bias_1"


def test_receiver_schematic_lists_every_device(receiver):
    netlist = views.schematic(receiver)
    cards = [line.split()[0] for line in netlist.splitlines() if line.startswith("X")]
    assert cards == [f"X{device.name}" for device in rx.receiver_devices()]
    assert ".subckt epb_cml2cmos_1 Y AP AN VBN VDD VSS VSST" in netlist
    assert " m=" not in netlist


def test_receiver_resistors_for_magic(receiver):
    resistors = [d for d in rx.receiver_devices() if d.model == "rhigh"]
    assert len(receiver.drawing.nsd) == len(resistors)
    assert receiver.drawing.extblock == receiver.drawing.nsd
    script = magic.tcl(receiver)
    for device in resistors:
        assert f"magic::gencell sg13g2::rhigh {device.name} " in script


# A listed miss (epb:case:rx_floorplan_counts): without the cross-coupled pair the TAIL
# strap finds no free Metal2 row at the 5 um feedback resistors.
@pytest.mark.parametrize("change", [
    {"leaf_fingers": 0},
    pytest.param({"cross_fingers": 0}, marks=pytest.mark.xfail(
        reason="no free Metal2 row joins TAIL (epb:case:rx_floorplan_counts)", raises=place.Unrouted,
        strict=True)),
    {"pair_fingers": 4}], ids=["no leaf", "no cross-coupled pair", "pair of 4"])
def test_receiver_floorplan_follows_the_counts(change):
    sizes = rx.DEFAULT.changed(**change)
    cell = converters.receiver(sizes=sizes)
    assert {pin.name for pin in cell.drawing.pins} == {port.name for port in rx.PORTS}
    cards = [line.split()[0] for line in views.schematic(cell).splitlines() if line.startswith("X")]
    assert cards == [f"X{device.name}" for device in rx.receiver_devices(sizes)]

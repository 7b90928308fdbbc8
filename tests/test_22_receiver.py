import math
import re
import tomllib

import pytest
from liberty.parser import parse_liberty

from epb import catalogue, characterise, corners, liberty, library, rx, views
from epb.cell import Cell, Port
from epb.corners import Corner
from epb.geometry import Box, Drawing

TYP = Corner("typ_1p20V_25C", "tt", 1.2, 25)
SLEWS = (0.01, 0.04)
LOADS = (0.001, 0.004)
POINT = (1, 1)
PAIR = ("AP", "AN")
LOW, HIGH = 0.84, 1.2


def receiver_cell(function=None, ports=rx.PORTS):
    """The receiver's description on a placeholder drawing, until the drawn cell exists."""
    drawing = Drawing("epb_cml2cmos_1", 140 * 0.48)
    for i, port in enumerate(ports):
        drawing.pin(port.name, "metal1", Box(i, 1, i + 0.2, 1.2), port.direction, port.use)
    return Cell("epb_cml2cmos_1", ports, drawing, rx.receiver_devices(), function or {"Y": "AP"},
                "CML to CMOS receiver", biased_by="epb_bias_1")


@pytest.fixture(scope="module")
def receiver():
    return receiver_cell()


@pytest.fixture(scope="module")
def bias():
    return catalogue.describe("epb_bias_1")


def copy_values(k, **over):
    """One copy's results: the output rises on the rising true wire."""
    values = {
        "cell_rise": 250e-12, "rise_tr": 40e-12, "cell_fall": 240e-12, "fall_tr": 35e-12,
        "y_up": 1.2, "y_down": 0.0,
        "q_up": -(4.6e-13 * 2.0 + 3e-14 + LOADS[k] * 1e-12 * 1.2), "q_down": -(4.5e-13 * 2.0 + 2e-14),
        "supply_up": -4.6e-4, "supply_down": -4.5e-4,
        "qp_up": -3.6e-15, "qp_down": 3.4e-15, "qn_up": 3.3e-15, "qn_down": -3.5e-15,
        "p_up": HIGH, "p_down": LOW, "n_up": LOW, "n_down": HIGH,
    }
    values.update(over)
    return {f"{name}_{k}": value for name, value in values.items()}


def deck_values(bias_pin=True, vbn_low=0.47, vbn_high=0.4704, **over):
    values = {"vbn_low": vbn_low, "vbn_high": vbn_high}
    if bias_pin:
        values.update({"qb_rise": -6e-15, "qb_fall": 5.4e-15})
    for k in range(len(LOADS)):
        values.update(copy_values(k, **over))
    return values


def decks():
    """Values of both slews' decks; the second holds the capacitance point."""
    return [deck_values(bias_pin=False), deck_values()]


def reduce(results=None, follows=True, point=POINT):
    return characterise.reduce_rx("epb_cml2cmos_1", TYP, SLEWS, LOADS, PAIR, "Y", follows, "VBN",
                                  results or decks(), point)


def window(slew):
    return (characterise.ramp_ns(slew) + characterise.RX_SETTLE_NS) * 1e-9


# reducer

def test_delays_and_slews_in_ns():
    arcs = reduce().outputs["Y"]
    assert arcs.cell_rise == [[pytest.approx(0.25)] * 2] * 2
    assert arcs.cell_fall[1][0] == pytest.approx(0.24)
    assert arcs.rise_transition[0][1] == pytest.approx(0.04)
    assert arcs.fall_transition[1][1] == pytest.approx(0.035)


def test_energy_is_supply_charge_less_settled_current_and_load():
    arcs = reduce().outputs["Y"]
    # 2 ns of settled current is taken off, not the whole window
    extra = (4.6e-4 * window(0.01) - 4.6e-13 * 2.0)
    assert arcs.rise_power[0][0] == pytest.approx((3e-14 - extra) * 1.2 * 1e12)
    extra = (4.5e-4 * window(0.04) - 4.5e-13 * 2.0)
    assert arcs.fall_power[1][1] == pytest.approx((2e-14 - extra) * 1.2 * 1e12)


def test_capacitance_is_charge_over_each_wire_swing():
    record = reduce()
    swing = HIGH - LOW
    assert record.pins["AP"] == (pytest.approx(3.6e-3 / swing), pytest.approx(3.4e-3 / swing))
    # the complement falls while the true wire rises
    assert record.pins["AN"] == (pytest.approx(3.5e-3 / swing), pytest.approx(3.3e-3 / swing))
    assert record.pins["VBN"] == (pytest.approx(5e-3), pytest.approx(4.5e-3))


def test_static_power_by_state():
    record = reduce()
    assert record.leakage == {"AP&!AN": pytest.approx(5.52e8), "!AP&AN": pytest.approx(5.4e8)}
    assert record.pairs == {"AP": "AN"}


def test_inverted_output_takes_the_other_windows():
    # Y = !AP rises while the true wire falls, so the rise takes the second window's charge
    results = [deck_values(bias_pin=False, y_up=0.0, y_down=1.2), deck_values(y_up=0.0, y_down=1.2)]
    arcs = reduce(results, follows=False).outputs["Y"]
    rise_charge = 4.5e-13 * 2.0 + 2e-14 - 4.5e-4 * window(0.01) - LOADS[0] * 1e-12 * 1.2
    assert arcs.rise_power[0][0] == pytest.approx(rise_charge * 1.2 * 1e12)
    fall_charge = 4.6e-13 * 2.0 + 3e-14 + LOADS[0] * 1e-12 * 1.2 - 4.6e-4 * window(0.01)
    assert arcs.fall_power[0][0] == pytest.approx(fall_charge * 1.2 * 1e12)


def test_inverted_output_that_follows_the_input_fails():
    with pytest.raises(characterise.CharacterisationError, match="not settled"):
        reduce(follows=False)


@pytest.mark.parametrize("name,inside,outside", [("y_up", 1.1401, 1.1399), ("y_down", 0.0599, 0.0601)])
def test_output_settled_just_inside_and_outside(name, inside, outside):
    reduce([deck_values(bias_pin=False, **{name: inside}), deck_values()])
    with pytest.raises(characterise.CharacterisationError, match="load 0 the output is not settled"):
        reduce([deck_values(bias_pin=False, **{name: outside}), deck_values()])


@pytest.mark.parametrize("name,stated,sign", [("p_down", LOW, 1), ("p_up", HIGH, -1),
                                              ("n_up", LOW, 1), ("n_down", HIGH, -1)])
def test_input_swing_just_inside_and_outside(name, stated, sign):
    reduce([deck_values(bias_pin=False, **{name: stated + sign * 0.0009}), deck_values()])
    with pytest.raises(characterise.CharacterisationError, match=f"input {name} at load 0"):
        reduce([deck_values(bias_pin=False, **{name: stated + sign * 0.0011}), deck_values()])


def test_bias_that_moves_fails():
    reduce([deck_values(bias_pin=False, vbn_high=0.4709), deck_values()])
    with pytest.raises(characterise.CharacterisationError, match="VBN moved 1.10 mV at slew 0.01"):
        reduce([deck_values(bias_pin=False, vbn_high=0.4711), deck_values()])


@pytest.mark.parametrize("name", ["cell_rise", "cell_fall", "rise_tr", "fall_tr"])
@pytest.mark.parametrize("value", [-1e-12, 0.0])
def test_delay_or_slew_not_positive_fails(name, value):
    with pytest.raises(characterise.CharacterisationError, match="at slew 0.01 ns, load 0"):
        reduce([deck_values(bias_pin=False, **{name: value}), deck_values()])


@pytest.mark.parametrize("name", ["cell_fall_1", "q_up_0", "supply_down_1", "qn_down_1", "vbn_high", "qb_rise"])
def test_missing_result_fails(name):
    values = deck_values()
    del values[name]
    with pytest.raises(characterise.CharacterisationError, match=f"result {name} is missing"):
        reduce([deck_values(bias_pin=False), values])


@pytest.mark.parametrize("value", [math.nan, math.inf])
def test_garbled_result_fails(value):
    with pytest.raises(characterise.CharacterisationError, match="result cell_rise_0 is"):
        reduce([deck_values(bias_pin=False, cell_rise=value), deck_values()])


def test_a_deck_per_slew():
    with pytest.raises(characterise.CharacterisationError, match="1 decks for 2 slews"):
        reduce([deck_values()])


def test_capacitance_point_outside_the_table_fails():
    with pytest.raises(characterise.CharacterisationError, match=r"point \(2, 1\) is outside"):
        reduce(point=(2, 1))


@pytest.mark.parametrize("over,message", [({"qp_up": 1e-16}, "AP rise capacitance"),
                                          ({"qn_up": -1e-16}, "AN fall capacitance"),
                                          ({"supply_down": 0.0}, "static power, AP low")])
def test_wrong_sign_fails(over, message):
    with pytest.raises(characterise.CharacterisationError, match=message):
        reduce([deck_values(bias_pin=False), deck_values(**over)])


# deck

def test_deck_shares_one_bias_cell_and_places_ports_by_name(receiver):
    deck, names = characterise.rx_arc_deck(receiver, "epb_bias_1", ["/x/r.spice", "/x/b.spice"], TYP,
                                           [], 0.64, LOADS, PAIR, "Y", True, "VBN")
    assert deck.count(" epb_bias_1\n") == 1
    assert "x1 y1 p1 n1 vbn vdd1 0 0 epb_cml2cmos_1" in deck
    assert "vb_pin" not in deck
    assert characterise.ERROR_CONTROL in deck
    assert len(names) == len(LOADS) * len(characterise.RX_QUANTITIES) + len(characterise.RX_DECK)


def test_deck_drives_the_wires_as_complements(receiver):
    deck, _ = characterise.rx_arc_deck(receiver, "epb_bias_1", [], TYP, [], 0.06, LOADS, PAIR, "Y",
                                       True, "VBN")
    up, down, stop = characterise.rx_edges(0.06)
    assert f"vp0 p0 0 pwl(0 0.84 {up:.6g}n 0.84 {up + 0.1:.6g}n 1.2 " in deck
    assert f"vn0 n0 0 pwl(0 1.2 {up:.6g}n 1.2 {up + 0.1:.6g}n 0.84 " in deck
    assert "ed0 d0 0 p0 n0 1" in deck
    # delay from the crossing, searched from each edge
    assert f"meas tran cell_fall_0 trig v(d0) val=0 fall=1 td={down:.6g}n targ v(y0) val=0.6 fall=1" in deck
    assert f"tran 1p {round(stop, 2) + 0.05:.6g}n 0 50p" in deck


def test_window_outlasts_the_slowest_delay():
    # the slow corner's longest delay is some 0.5 ns from the crossing, half a ramp in
    up, down, _ = characterise.rx_edges(0.64)
    assert down - up - characterise.ramp_ns(0.64) / 2 > 1.5


def test_only_the_point_deck_drives_vbn(receiver, tmp_path):
    runs = characterise.rx_jobs(receiver, "epb_bias_1", [], TYP, tmp_path, PAIR, "Y", True, "VBN",
                                slews=SLEWS, loads=LOADS, point=POINT)
    assert ["vb_pin" in deck for deck, _, _ in runs] == [False, True]
    assert f"cl_pin y_pin 0 {LOADS[1]}p" in runs[1][0]
    assert set(characterise.RX_BIAS_PIN) <= set(runs[1][2])


def test_port_with_no_net_fails():
    cell = receiver_cell(ports=rx.PORTS + (Port("EN", "input"),))
    with pytest.raises(characterise.CharacterisationError, match="port EN has no net"):
        characterise.rx_instance(cell, 0, {"Y": "y", "AP": "p", "AN": "n", "VBN": "vbn"})


def test_levels_are_the_transmitter_swing():
    assert characterise.rx_levels(1.08) == (pytest.approx(0.756), 1.08)


# library

def test_receiver_is_known_by_its_pair(receiver, bias):
    assert library.cml_pair(receiver, bias) == (("AP", "AN"), "VBN")
    assert library.cml_outputs(receiver, "AP") == {"Y": True}
    assert library.cml_pair(catalogue.describe("epb_cmos2cml_1"), bias) is None


@pytest.mark.parametrize("names", [("AP", "BN"), ("AP", "AQ"), ("A", "B")])
def test_two_inputs_that_are_no_pair_are_refused(names, bias):
    ports = (Port("Y", "output"), Port(names[0], "input"), Port(names[1], "input")) + rx.PORTS[3:]
    cell = receiver_cell({"Y": names[0]}, ports)
    assert library.cml_pair(cell, bias) is None
    with pytest.raises(ValueError, match="one logic input or one CML pair"):
        library.cml_pins(cell, bias)


def test_receiver_function_of_the_complement_is_refused(bias, tmp_path):
    cell = receiver_cell({"Y": "AN"})
    (tmp_path / "epb_cml2cmos_1.spice").write_text("")
    (tmp_path / "epb_bias_1.spice").write_text("")
    with pytest.raises(ValueError, match="Y = AN is neither AP nor !AP"):
        library.plan_cell(cell, TYP, tmp_path, tmp_path / "char", "ihp-sg13g2", {"epb_bias_1": bias})


def test_plan_of_a_receiver(receiver, bias, tmp_path):
    (tmp_path / "epb_cml2cmos_1.spice").write_text("")
    (tmp_path / "epb_bias_1.spice").write_text("")
    reducer, runs = library.plan_cell(receiver, TYP, tmp_path, tmp_path / "char", "ihp-sg13g2",
                                      {"epb_bias_1": bias})
    assert len(runs) == len(characterise.SLEWS_NS)
    assert [("vb_pin" in deck) for deck, _, _ in runs].count(True) == 1
    assert all(f".include {tmp_path / 'epb_bias_1.spice'}" in deck for deck, _, _ in runs)


def test_receiver_without_bias_netlist_fails(receiver, bias, tmp_path):
    (tmp_path / "epb_cml2cmos_1.spice").write_text("")
    with pytest.raises(FileNotFoundError, match="epb_bias_1.spice"):
        library.plan_cell(receiver, TYP, tmp_path, tmp_path / "char", "ihp-sg13g2", {"epb_bias_1": bias})


def test_verilog_of_the_receiver(receiver, monkeypatch):
    monkeypatch.setattr(library, "SPECIFY_POINT", (1, 0))
    paths, slew, load = library.verilog_delays(receiver, reduce())
    assert paths == {"Y": (pytest.approx(0.25), pytest.approx(0.24))}
    text = views.verilog(receiver, (paths, slew, load), "typ_1p20V_25C")
    assert "module epb_cml2cmos_1 (Y, AP, AN, VBN);" in text
    assert "assign Y = AP;" in text
    assert "(AP => Y) = (0.25, 0.24);" in text
    assert "AN =>" not in text and "VSST" not in text


# Liberty

def written(receiver, bias, record=None):
    measured = {receiver.name: record or reduce(),
                bias.name: characterise.reduce_supply(bias.name, TYP, {"supply": 6.5e-5})}
    return liberty.write("epb_cells_typ_1p20V_25C", TYP, [receiver, bias], measured, 0.64)


def test_receiver_reads_back(receiver, bias):
    cell = parse_liberty(written(receiver, bias)).get_group("cell", "epb_cml2cmos_1")
    pin = cell.get_group("pin", "Y")
    assert pin["function"] == "AP"
    timing = pin.get_group("timing")
    assert timing["related_pin"] == "AP"
    assert timing["timing_sense"] == "positive_unate"
    assert pin.get_group("internal_power")["related_pin"] == "AP"
    for name in ("AP", "AN", "VBN"):
        assert cell.get_group("pin", name)["direction"] == "input"
    assert cell.get_group("pin", "AN")["rise_capacitance"] == pytest.approx(3.5e-3 / 0.36, rel=1e-5)
    states = {group["when"]: group["value"] for group in cell.get_groups("leakage_power")}
    assert states == {"AP&!AN": pytest.approx(5.52e8), "!AP&AN": pytest.approx(5.4e8)}
    assert cell["cell_leakage_power"] == pytest.approx(5.46e8)


def test_receiver_without_capacitance_fails(receiver, bias):
    record = reduce()
    del record.pins["AN"]
    with pytest.raises(ValueError, match="input AN has no measured capacitance"):
        written(receiver, bias, record)


def test_receiver_without_arcs_fails(receiver, bias):
    record = reduce()
    record.outputs = {}
    with pytest.raises(ValueError, match="output Y has no arcs"):
        written(receiver, bias, record)


def test_receiver_timed_from_the_complement_fails(bias):
    with pytest.raises(ValueError, match="Y = AN is not a function of a CML pair's true wire"):
        written(receiver_cell({"Y": "AN"}), bias)


# signoff drives the inputs at the levels of the cell's entry

def evaluate(level, vdd):
    text = str(level).replace("vdd", f"({vdd})")
    assert re.fullmatch(r"[-+*/().\d\s]+", text), f"level {level} is not arithmetic on vdd"
    return eval(text)


def test_signoff_levels_are_those_characterised(root):
    config = tomllib.loads((root / "signoff" / "epb_cells.toml").read_text())
    entries = {entry["name"]: entry for entry in config.get("cell", [])}
    listed = "epb_cml2cmos_1" in config["library"]["cells"]
    entry = entries.get("epb_cml2cmos_1")
    if not listed and entry is None:
        return
    assert entry is not None and "levels" in entry, "the receiver is listed with no levels"
    assert entry.get("legal", "").replace(" ", "") == "AP^AN"
    for corner in corners.load(root=root):
        stated = characterise.rx_levels(corner.vdd)
        for pin in PAIR:
            low, high = (evaluate(level, corner.vdd) for level in entry["levels"][pin])
            assert (low, high) == (pytest.approx(stated[0], abs=1e-6), pytest.approx(stated[1])), \
                f"{pin} at {corner.name}"

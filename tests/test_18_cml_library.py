import pytest
from liberty.parser import parse_liberty

from epb import catalogue, characterise, liberty, library, views
from epb.cell import Cell, Port
from epb.corners import Corner
from epb.geometry import CellError

TYP = Corner("typ_1p20V_25C", "tt", 1.2, 25)
SLEWS = (0.01, 0.04)
LOADS = (0.001, 0.004)
OUTPUTS = {"YP": True, "YN": False}


@pytest.fixture(scope="module")
def transmitter():
    return catalogue.describe("epb_cmos2cml_1")


@pytest.fixture(scope="module")
def bias():
    return catalogue.describe("epb_bias_1")


def cml_values(**over):
    values = {"qa_rise": -2.1e-14, "qa_fall": 2.0e-14, "qb_rise": -7.6e-14, "qb_fall": 7.4e-14,
              "yp_high": 1.2, "yn_high": 0.84, "yp_low": 0.84, "yn_low": 1.2,
              "supply_low": -1.24e-4, "supply_high": -1.25e-4}
    values.update(over)
    return values


def arc_values(slew=SLEWS[0], **over):
    t1, t2, ramp = characterise.cml_edges(slew)
    values = {}
    for name, follows in OUTPUTS.items():
        rise_at, fall_at = (t1, t2) if follows else (t2, t1)
        for k in range(len(LOADS)):
            values.update({f"cell_rise_{name.lower()}_{k}": 50e-12, f"rise_tr_{name.lower()}_{k}": 40e-12,
                           f"cell_fall_{name.lower()}_{k}": 45e-12, f"fall_tr_{name.lower()}_{k}": 20e-12,
                           f"high_{name.lower()}_{k}": 1.2, f"low_{name.lower()}_{k}": 0.84,
                           f"rise_end_{name.lower()}_{k}": (rise_at + ramp + 0.1) * 1e-9,
                           f"fall_end_{name.lower()}_{k}": (fall_at + ramp + 0.1) * 1e-9})
    values.update(over)
    return values


def arc_decks(**over):
    """Values of every slew's deck, the first slew's with the changes given."""
    return [arc_values(SLEWS[0], **over)] + [arc_values(slew) for slew in SLEWS[1:]]


def static(**over):
    record = characterise.reduce_cml("epb_cmos2cml_1", "A", "VBN", TYP, cml_values(**over))
    record.outputs = characterise.reduce_cml_arcs("epb_cmos2cml_1", TYP, SLEWS, LOADS, OUTPUTS,
                                                  arc_decks())
    return record


# characteriser

def test_capacitance_is_charge_over_the_swing():
    record = characterise.reduce_cml("x", "A", "VBN", TYP, cml_values())
    assert record.pins["A"] == (pytest.approx(0.0175), pytest.approx(0.016667, rel=1e-4))
    assert record.capacitance("VBN") == pytest.approx(0.0625)


def test_static_power_by_input_state():
    record = characterise.reduce_cml("x", "A", "VBN", TYP, cml_values())
    assert record.leakage == {"!A": pytest.approx(1.488e8), "A": pytest.approx(1.5e8)}


@pytest.mark.parametrize("over", [{"yp_high": 0.9}, {"yn_low": 0.9}, {"yp_low": 1.2, "yn_low": 1.2}])
def test_outputs_that_do_not_follow_fail(over):
    with pytest.raises(characterise.CharacterisationError, match="do not follow A"):
        characterise.reduce_cml("x", "A", "VBN", TYP, cml_values(**over))


def test_swing_just_inside_the_limit():
    # 0.1 VDD is 120 mV at 1.2 V
    characterise.reduce_cml("x", "A", "VBN", TYP, cml_values(yn_high=1.079, yp_low=1.079))
    with pytest.raises(characterise.CharacterisationError, match="do not follow"):
        characterise.reduce_cml("x", "A", "VBN", TYP, cml_values(yn_high=1.081))


@pytest.mark.parametrize("name", ["qb_fall", "supply_high", "yn_low"])
def test_missing_cml_result_fails(name):
    values = cml_values()
    del values[name]
    with pytest.raises(characterise.CharacterisationError, match=f"result {name} is missing"):
        characterise.reduce_cml("x", "A", "VBN", TYP, values)


def test_wrong_sign_of_charge_fails():
    with pytest.raises(characterise.CharacterisationError, match="A rise capacitance"):
        characterise.reduce_cml("x", "A", "VBN", TYP, cml_values(qa_rise=1e-15))


def test_supply_that_delivers_nothing_fails():
    with pytest.raises(characterise.CharacterisationError, match="static power, A low"):
        characterise.reduce_cml("x", "A", "VBN", TYP, cml_values(supply_low=0.0))


def test_arcs_of_each_output():
    arcs = characterise.reduce_cml_arcs("x", TYP, SLEWS, LOADS, OUTPUTS, arc_decks())
    assert set(arcs) == {"YP", "YN"}
    assert arcs["YN"].cell_fall == [[pytest.approx(0.045)] * 2] * 2
    assert arcs["YP"].rise_transition[1][0] == pytest.approx(0.04)


def test_arcs_need_a_deck_per_slew():
    with pytest.raises(characterise.CharacterisationError, match="1 decks for 2 slews"):
        characterise.reduce_cml_arcs("x", TYP, SLEWS, LOADS, OUTPUTS, [arc_values()])


def test_arc_with_too_little_swing_fails():
    values = arc_values(SLEWS[1], low_yn_1=1.1)
    with pytest.raises(characterise.CharacterisationError, match="YN swings 0.100 V at load 1"):
        characterise.reduce_cml_arcs("x", TYP, SLEWS, LOADS, OUTPUTS, [arc_values(), values])


def test_negative_arc_delay_fails():
    with pytest.raises(characterise.CharacterisationError, match="YP cell_fall at load 0"):
        characterise.reduce_cml_arcs("x", TYP, SLEWS, LOADS, OUTPUTS, arc_decks(cell_fall_yp_0=-3e-9))


def test_missing_arc_result_fails():
    values = arc_values()
    del values["fall_tr_yn_1"]
    with pytest.raises(characterise.CharacterisationError, match="result fall_tr_yn_1 is missing"):
        characterise.reduce_cml_arcs("x", TYP, SLEWS, LOADS, OUTPUTS, [values, arc_values(SLEWS[1])])


def test_arc_deck_gives_each_copy_its_own_bias_cell():
    deck, names = characterise.cml_arc_deck("epb_cmos2cml_1", "epb_bias_1", ["/x/t.spice", "/x/b.spice"],
                                            TYP, [], 0.64, LOADS, OUTPUTS)
    assert deck.count(" epb_bias_1\n") == len(LOADS)
    assert "x1 yp1 yn1 a1 vbn1 vdd1 0 epb_cmos2cml_1" in deck
    assert len(names) == len(LOADS) * len(OUTPUTS) * len(characterise.CML_ARC_QUANTITIES)
    # the inverted output rises on the falling input
    assert "meas tran cell_rise_yn_0 trig v(a0) val=0.6 fall=1" in deck


@pytest.mark.parametrize("slew, spacing_ps", [(0.01, 2.0), (0.02, 2.0 * 5 / 3), (0.64, 8.0)])
def test_fine_steps_only_over_the_edges(slew, spacing_ps):
    deck, _ = characterise.cml_arc_deck("epb_cmos2cml_1", "epb_bias_1", ["/x/t.spice"], TYP, [],
                                        slew, LOADS, OUTPUTS)
    t1, t2, ramp = characterise.cml_edges(slew)
    corners = characterise.guide_corners(slew)
    assert f"vguide guide 0 pwl(0 0 {corners[0]:.6g}n 0 " in deck
    first = [time for time in corners if time < (t1 + t2) / 2]
    second = [time for time in corners if time > (t1 + t2) / 2]
    for edge, times in ((t1, first), (t2, second)):
        assert times[0] == pytest.approx(edge)
        assert times[-1] >= edge + ramp + characterise.CML_EDGE_NS
        assert times[-1] < edge + ramp + characterise.CML_EDGE_NS + spacing_ps / 1000
        steps = [later - earlier for earlier, later in zip(times, times[1:])]
        assert steps == pytest.approx([spacing_ps / 1000] * len(steps), abs=2e-6)
    stop = t2 + ramp + characterise.CML_EDGE_NS
    tran = next(line for line in deck.splitlines() if line.startswith("tran "))
    assert tran.endswith(" 0 20p")
    assert 0.04 <= float(tran.split()[2][:-1]) - stop <= 0.06


@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("output", ["yp", "yn"])
def test_edge_that_ends_past_the_fine_steps_fails(edge, output):
    t1, t2, ramp = characterise.cml_edges(SLEWS[0])
    follows = OUTPUTS[output.upper()]
    at = t1 if (edge == "rise") == follows else t2
    limit = at + ramp + characterise.CML_EDGE_NS
    inside = {f"{edge}_end_{output}_1": (limit - 1e-4) * 1e-9}
    characterise.reduce_cml_arcs("x", TYP, SLEWS, LOADS, OUTPUTS, arc_decks(**inside))
    past = {f"{edge}_end_{output}_1": (limit + 1e-4) * 1e-9}
    with pytest.raises(characterise.CharacterisationError,
                       match=f"{output.upper()} {edge} at slew 0.01 ns, load 1 ends 0.700 ns after"):
        characterise.reduce_cml_arcs("x", TYP, SLEWS, LOADS, OUTPUTS, arc_decks(**past))


def test_missing_edge_end_fails():
    values = arc_values()
    del values["rise_end_yn_0"]
    with pytest.raises(characterise.CharacterisationError, match="result rise_end_yn_0 is missing"):
        characterise.reduce_cml_arcs("x", TYP, SLEWS, LOADS, OUTPUTS, [values, arc_values(SLEWS[1])])


def test_arc_deck_reads_where_each_edge_ends():
    deck, _ = characterise.cml_arc_deck("epb_cmos2cml_1", "epb_bias_1", ["/x/t.spice"], TYP, [],
                                        0.01, LOADS, OUTPUTS)
    t1, t2, _ = characterise.cml_edges(0.01)
    # the inverted output falls on the rising input
    assert f"meas tran fall_end_yn_1 when v(yn1)=$&lower_yn_1 fall=1 td={t1:.6g}n" in deck
    assert f"meas tran rise_end_yn_1 when v(yn1)=$&upper_yn_1 rise=1 td={t2:.6g}n" in deck


def test_cml_deck_keeps_the_bias_cell_on_its_own_supply():
    deck, names = characterise.cml_deck("epb_cmos2cml_1", "epb_bias_1", ["/x/t.spice"], TYP, [])
    assert "xbias vbn vdd_bias 0 epb_bias_1" in deck
    assert "x1 yp1 yn1 0 b vdd_pin 0 epb_cmos2cml_1" in deck
    assert set(names) == set(characterise.CML_QUANTITIES + characterise.CML_STATIC)


def test_supply_deck_leaves_outputs_open(bias):
    deck, names = characterise.supply_deck(bias, "/x/b.spice", TYP, [])
    assert "x0 vbn vdd 0 epb_bias_1" in deck
    assert names == ["supply"]


def test_supply_deck_refuses_an_input(transmitter):
    with pytest.raises(characterise.CharacterisationError, match="input A has no level"):
        characterise.supply_deck(transmitter, "/x/t.spice", TYP, [])


def test_supply_power():
    record = characterise.reduce_supply("epb_bias_1", TYP, {"supply": 6.5e-5})
    assert record.leakage == {"": pytest.approx(7.8e7)}
    with pytest.raises(characterise.CharacterisationError, match="static power is -1.2e-06"):
        characterise.reduce_supply("epb_bias_1", TYP, {"supply": -1e-6})


# library

def test_pins_of_a_cml_cell(transmitter, bias):
    assert library.cml_pins(transmitter, bias) == ("A", "VBN")
    assert library.cml_outputs(transmitter, "A") == OUTPUTS


def test_bias_cell_that_drives_no_input_is_refused(transmitter):
    tap = catalogue.describe("epb_tap_1")
    with pytest.raises(ValueError, match="epb_tap_1 must have one output"):
        library.cml_pins(transmitter, tap)


def test_cml_function_of_another_input_is_refused(transmitter):
    cell = Cell(transmitter.name, transmitter.ports, transmitter.drawing, transmitter.devices,
                {"YP": "A", "YN": "VBN"}, biased_by="epb_bias_1")
    with pytest.raises(ValueError, match="YN = VBN is neither A nor !A"):
        library.cml_outputs(cell, "A")


def test_verilog_delays_of_each_output(transmitter, monkeypatch):
    monkeypatch.setattr(library, "SPECIFY_POINT", (1, 0))
    paths, slew, load = library.verilog_delays(transmitter, static())
    assert paths == {"YP": (pytest.approx(0.05), pytest.approx(0.045)),
                     "YN": (pytest.approx(0.05), pytest.approx(0.045))}
    assert (slew, load) == (0.04, 0.001)
    assert library.verilog_delays(transmitter, None) is None


# Liberty

def written(transmitter, bias, record=None):
    cells = [transmitter, bias]
    measured = {transmitter.name: record or static(),
                bias.name: characterise.reduce_supply(bias.name, TYP, {"supply": 6.5e-5})}
    return liberty.write("epb_cells_typ_1p20V_25C", TYP, cells, measured, 0.64)


def test_cml_cell_reads_back(transmitter, bias):
    lib = parse_liberty(written(transmitter, bias))
    cell = lib.get_group("cell", "epb_cmos2cml_1")
    assert cell["area"] == pytest.approx(transmitter.area, rel=1e-5)
    pin_a = cell.get_group("pin", "A")
    assert pin_a["capacitance"] == pytest.approx(0.017083, rel=1e-4)
    assert cell.get_group("pin", "VBN")["direction"] == "input"
    for name, sense in (("YP", "positive_unate"), ("YN", "negative_unate")):
        pin = cell.get_group("pin", name)
        assert pin["direction"] == "output"
        assert pin.get("function") is None
        timing = pin.get_group("timing")
        assert timing["related_pin"] == "A"
        assert timing["timing_sense"] == sense
        assert not pin.get_groups("internal_power")


def test_bias_cell_reads_back(transmitter, bias):
    cell = parse_liberty(written(transmitter, bias)).get_group("cell", "epb_bias_1")
    assert cell["cell_leakage_power"] == pytest.approx(7.8e7)
    assert cell["dont_use"] == "true"
    pin = cell.get_group("pin", "VBN")
    assert pin["direction"] == "output"
    assert not pin.get_groups("timing")


def test_cml_cell_without_arcs_fails(transmitter, bias):
    record = static()
    record.outputs = {"YP": record.outputs["YP"]}
    with pytest.raises(ValueError, match="output YN has no arcs"):
        written(transmitter, bias, record)


def test_cml_cell_without_capacitance_fails(transmitter, bias):
    record = static()
    del record.pins["VBN"]
    with pytest.raises(ValueError, match="input VBN has no measured capacitance"):
        written(transmitter, bias, record)


def test_cml_cell_not_characterised_fails(transmitter):
    with pytest.raises(ValueError, match="is a CML cell but was not characterised"):
        liberty.write("x", TYP, [transmitter], {}, 0.64)


def test_bias_cell_without_static_power_fails(bias):
    with pytest.raises(ValueError, match="epb_bias_1 has devices but no measured static power"):
        liberty.write("x", TYP, [bias], {}, 0.64)


def test_cell_with_no_logic_and_an_input_fails(bias):
    cell = Cell(bias.name, (Port("VBN", "input"),) + bias.ports[1:], bias.drawing, bias.devices)
    with pytest.raises(ValueError, match="input VBN of a cell with no logic"):
        liberty.physical_cell(cell, characterise.Static(bias.name, TYP.name, leakage={"": 1.0}))


# Verilog

def test_transmitter_verilog(transmitter):
    text = views.verilog(transmitter, ({"YP": (0.05, 0.045), "YN": (0.06, 0.04)}, 0.04, 0.01),
                         "typ_1p20V_25C")
    assert "module epb_cmos2cml_1 (YP, YN, A, VBN);" in text
    assert "  input VBN;" in text
    assert "assign YP = A;" in text and "assign YN = ~A;" in text
    assert "(A => YP) = (0.05, 0.045);" in text
    assert "(A => YN) = (0.06, 0.04);" in text
    assert "VBN =>" not in text


def test_bias_verilog_has_no_logic(bias):
    text = views.verilog(bias)
    assert "module epb_bias_1 (VBN);" in text
    assert "output VBN;" in text
    assert "assign" not in text and "specify" not in text


def test_verilog_delays_of_an_unknown_output(transmitter):
    with pytest.raises(CellError, match=r"delays for \['Y'\]"):
        views.verilog(transmitter, ({"Y": (0.05, 0.04)}, 0.04, 0.01))


def test_receiver_verilog():
    text = views.verilog(catalogue.describe("epb_cml2cmos_1"))
    assert "module epb_cml2cmos_1 (Y, AP, AN, VBN);" in text
    assert "assign Y = AP;" in text
    assert "VSST" not in text

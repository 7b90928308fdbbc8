import math

import pytest

from epb import characterise
from epb.corners import Corner

TYP = Corner("typ_1p20V_25C", "tt", 1.2, 25)
LOADS = (0.001, 0.004)


def point(k, **over):
    values = {
        f"cell_fall_{k}": 20e-12, f"fall_tr_{k}": 15e-12,
        f"cell_rise_{k}": 25e-12, f"rise_tr_{k}": 18e-12,
        f"q_fall_{k}": -1e-15, f"q_rise_{k}": -(1e-15 + LOADS[k] * 1e-12 * 1.2),
        f"qa_rise_{k}": -3.6e-15, f"qa_fall_{k}": 3.0e-15,
        f"y_low_{k}": 0.001, f"y_high_{k}": 1.199,
    }
    values.update({f"{key}_{k}": value for key, value in over.items()})
    return values


def deck_values(**over):
    values = {"leak_low": 50e-12, "leak_high": 80e-12, "leak_in_high": 10e-12}
    for k in range(len(LOADS)):
        values.update(point(k, **over))
    return values


def test_ramp_is_the_full_swing_of_the_slew():
    assert characterise.ramp_ns(0.06) == pytest.approx(0.1)


def test_loads_scale_with_drive():
    assert characterise.loads_for(4) == tuple(round(4 * load, 6) for load in characterise.LOADS_PF)


def test_settled_just_inside_and_outside():
    values = point(0, y_low=0.0599, y_high=1.1401)
    characterise.settle_check(values, 0, 1.2)
    with pytest.raises(characterise.CharacterisationError, match="not settled"):
        characterise.settle_check(point(0, y_low=0.0601), 0, 1.2)
    with pytest.raises(characterise.CharacterisationError, match="not settled"):
        characterise.settle_check(point(0, y_high=1.1399), 0, 1.2)


@pytest.mark.parametrize("key", ["y_low", "y_high"])
@pytest.mark.parametrize("level", [math.nan, math.inf, -math.inf])
def test_non_finite_level_is_not_settled(key, level):
    with pytest.raises(characterise.CharacterisationError, match=f"result {key}_0 is"):
        characterise.settle_check(point(0, **{key: level}), 0, 1.2)


def test_row_keeps_rise_and_fall_apart():
    row = characterise.reduce_row(1.2, 0.01, LOADS, deck_values(), 0.0, 0.0)
    assert row["cell_rise"] == pytest.approx([0.025, 0.025])
    assert row["cell_fall"] == pytest.approx([0.020, 0.020])
    assert row["rise_transition"] == pytest.approx([0.018, 0.018])
    assert row["fall_transition"] == pytest.approx([0.015, 0.015])


def test_energy_less_leakage_and_load():
    # supply gave 1 fC beyond the load on each edge: 1.2 fJ, less 10 ns of leakage
    leak = 1e-9
    row = characterise.reduce_row(1.2, 0.01, LOADS, deck_values(y_low=0.0, y_high=1.2), leak, 2 * leak)
    window = characterise.window_ns(0.01) * 1e-9
    assert row["rise_power"][1] == pytest.approx((1.2e-15 - leak * window) * 1e12, rel=1e-3)
    assert row["fall_power"][1] == pytest.approx((1.2e-15 - 2 * leak * window) * 1e12, rel=1e-3)


def test_energy_uses_the_load_charge_actually_moved():
    values = deck_values(y_low=0.05, y_high=1.15)
    row = characterise.reduce_row(1.2, 0.01, LOADS, values, 0.0, 0.0)
    moved = LOADS[1] * 1e-12 * 1.1
    expected = ((1e-15 + LOADS[1] * 1e-12 * 1.2) - moved) * 1.2 * 1e12
    assert row["rise_power"][1] == pytest.approx(expected, rel=1e-6)


@pytest.mark.parametrize("key", ["cell_fall", "fall_tr", "cell_rise", "rise_tr"])
def test_non_positive_delay_fails(key):
    with pytest.raises(characterise.CharacterisationError, match="is 0"):
        characterise.reduce_row(1.2, 0.01, LOADS, deck_values(**{key: 0.0}), 0.0, 0.0)


def test_nan_delay_fails():
    with pytest.raises(characterise.CharacterisationError, match="result cell_rise_0 is nan"):
        characterise.reduce_row(1.2, 0.01, LOADS, deck_values(cell_rise=math.nan), 0.0, 0.0)


def test_reduce_needs_a_deck_per_slew():
    with pytest.raises(characterise.CharacterisationError, match="1 decks for 2 slews"):
        characterise.reduce("epb_inv_1", TYP, (0.01, 0.02), LOADS, [deck_values()])


@pytest.mark.parametrize("name", ["cell_rise_1", "q_fall_0", "y_high_1"])
def test_truncated_table_fails(name):
    values = deck_values()
    del values[name]
    with pytest.raises(characterise.CharacterisationError, match=f"result {name} is missing"):
        characterise.reduce_row(1.2, 0.01, LOADS, values, 0.0, 0.0)


def test_missing_leakage_fails(monkeypatch):
    monkeypatch.setattr(characterise, "CAPACITANCE_POINT", (0, 0))
    values = deck_values()
    del values["leak_in_high"]
    with pytest.raises(characterise.CharacterisationError, match="result leak_in_high is missing"):
        characterise.reduce("epb_inv_1", TYP, (0.01,), LOADS, [values])


def test_capacitance_and_leakage(monkeypatch):
    monkeypatch.setattr(characterise, "CAPACITANCE_POINT", (1, 1))
    decks = [deck_values(), deck_values(qa_rise=-2.4e-15, qa_fall=3.6e-15)]
    arcs = characterise.reduce("epb_inv_1", TYP, (0.01, 0.02), LOADS, decks)
    assert arcs.rise_capacitance == pytest.approx(0.002)
    assert arcs.fall_capacitance == pytest.approx(0.003)
    assert arcs.capacitance == pytest.approx(0.0025)
    assert arcs.leakage["!A"] == pytest.approx(50e-12 * 1.2 * 1e12)
    assert arcs.leakage["A"] == pytest.approx(90e-12 * 1.2 * 1e12)
    assert len(arcs.cell_rise) == 2 and len(arcs.cell_rise[0]) == 2


def test_capacitance_point_outside_the_table():
    with pytest.raises(characterise.CharacterisationError, match="outside the 1 by 2 table"):
        characterise.reduce("epb_inv_1", TYP, (0.01,), LOADS, [deck_values()])


def test_negative_capacitance_fails(monkeypatch):
    monkeypatch.setattr(characterise, "CAPACITANCE_POINT", (0, 0))
    with pytest.raises(characterise.CharacterisationError, match="rise capacitance"):
        characterise.reduce("epb_inv_1", TYP, (0.01,), LOADS, [deck_values(qa_rise=1e-15)])


def test_zero_leakage_fails(monkeypatch):
    monkeypatch.setattr(characterise, "CAPACITANCE_POINT", (0, 0))
    values = deck_values()
    values["leak_low"] = 0.0
    with pytest.raises(characterise.CharacterisationError, match="leakage, A low"):
        characterise.reduce("epb_inv_1", TYP, (0.01,), LOADS, [values])


def test_deck_measures_every_load_and_leaks_once():
    deck, names = characterise.tran_deck("epb_inv_1", "/x/epb_inv_1.spice", TYP, [".lib m mos_tt"],
                                         0.04, LOADS, leakage=True)
    assert len(names) == len(LOADS) * len(characterise.QUANTITIES) + 3
    assert deck.startswith("* tran_epb_inv_1_typ_1p20V_25C")
    assert "cl1 y1 0 0.004p" in deck
    assert deck.count("dc va0") == 1
    _, names = characterise.tran_deck("epb_inv_1", "/x/n.spice", TYP, [], 0.04, LOADS)
    assert "leak_low" not in names


@pytest.mark.parametrize("slew", characterise.SLEWS_NS)
def test_leaf_deck_steps_by_error_control_under_one_cap(slew):
    deck, _ = characterise.tran_deck("epb_inv_1", "/x/n.spice", TYP, [], slew, LOADS)
    assert characterise.ERROR_CONTROL in deck.splitlines()
    (tran,) = [line for line in deck.splitlines() if line.startswith("tran ")]
    assert tran.split()[-1] == "20p"

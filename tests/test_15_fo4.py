import math
import re

import pytest

from epb import fo4
from epb.corners import Corner

TYP = Corner("typ_1p20V_25C", "tt", 1.2, 25)
CHAINS = [fo4.Chain("ours", "epb_inv_1", "/x/epb_inv_1.spice"),
          fo4.Chain("kit", "sg13g2_inv_1", "/x/sg13g2_inv_1.spice")]


def values(**over):
    base = {"rise": 45e-12, "fall": 40e-12, "slew_in_rise": 18e-12, "slew_in_fall": 14e-12,
            "q_rise": -10e-15, "q_fall": -2e-15, "qin_rise": 4e-15, "qin_fall": -3.6e-15,
            "y_low": 0.001, "y_high": 1.199, "leak_low": 40e-12, "leak_high": 80e-12}
    out = {}
    for i in range(len(CHAINS)):
        for key, value in base.items():
            out[f"{key}_{i}"] = value
    out.update(over)
    return out


def test_figures_of_each_chain():
    first, second = fo4.reduce(CHAINS, TYP, values(rise_1=60e-12))
    assert (first.rise_ps, first.fall_ps) == (pytest.approx(45), pytest.approx(40))
    assert second.rise_ps == pytest.approx(60)
    assert first.mean_ps == pytest.approx(42.5)
    assert first.input_ff == pytest.approx(3.8 / 1.2)
    window = fo4.WINDOW_NS * 1e-9
    expected = (12e-15 * 1.2 - 120e-12 * window) / 2 * 1e15
    assert first.energy_fj == pytest.approx(expected)
    assert first.leakage_pw == {"A": pytest.approx(80), "!A": pytest.approx(40)}


@pytest.mark.parametrize("key,value", [("y_high_0", 1.1399), ("y_low_0", 0.0601)])
def test_unsettled_output(key, value):
    with pytest.raises(fo4.BenchError, match="ours: output not settled"):
        fo4.reduce(CHAINS, TYP, values(**{key: value}))


def test_settled_just_inside():
    fo4.reduce(CHAINS, TYP, values(y_high_0=1.1401, y_low_0=0.0599))


@pytest.mark.parametrize("key", ["rise_1", "fall_1", "slew_in_rise_1", "slew_in_fall_1"])
def test_non_positive_time(key):
    with pytest.raises(fo4.BenchError, match="kit"):
        fo4.reduce(CHAINS, TYP, values(**{key: -1e-12}))


def test_input_charge_of_the_wrong_sign():
    with pytest.raises(fo4.BenchError, match="input charge"):
        fo4.reduce(CHAINS, TYP, values(qin_rise_0=-4e-15, qin_fall_0=3.6e-15))


@pytest.mark.parametrize("key", ["y_high_0", "y_low_0"])
@pytest.mark.parametrize("level", [math.nan, math.inf, -math.inf])
def test_non_finite_level_is_not_settled(key, level):
    with pytest.raises(fo4.BenchError, match=f"ours: result {key} is"):
        fo4.reduce(CHAINS, TYP, values(**{key: level}))


def test_missing_result():
    partial = values()
    del partial["fall_1"]
    with pytest.raises(fo4.BenchError, match="kit: result fall_1 is missing"):
        fo4.reduce(CHAINS, TYP, partial)


def instances(deck, cell):
    return [line for line in deck.splitlines() if line.startswith("x") and line.endswith(cell)]


def nodes_driven_by(deck, node):
    """Output nodes of the cells whose input is node."""
    return [line.split()[1] for line in deck.splitlines()
            if line.startswith("x") and line.split()[2] == node]


def test_deck_has_every_chain():
    deck, names = fo4.build_deck(CHAINS, TYP, [".lib m mos_tt"])
    assert deck.startswith("* tran_fo4_typ_1p20V_25C: 2 chains")
    # two shaping copies with three loaded side copies each, the cell, four loaded loads
    per_chain = 2 * (1 + 3 * 5) + 1 + 4 * 5
    assert len(instances(deck, "epb_inv_1")) == per_chain
    assert len(instances(deck, "sg13g2_inv_1")) == per_chain
    assert len(names) == len(CHAINS) * (len(fo4.QUANTITIES) + len(fo4.LEAKAGE))
    deck, _ = fo4.build_deck(CHAINS, TYP, [], load_ff=12.8)
    assert "cl0 l0 0 12.8f" in deck and "xl0_" not in deck


def test_every_stage_is_at_fanout_four():
    deck, _ = fo4.build_deck(CHAINS[:1], TYP, [])
    assert len(nodes_driven_by(deck, "a")) == 1
    assert len(nodes_driven_by(deck, "s0_0")) == 4
    assert len(nodes_driven_by(deck, "b0")) == 3          # side copies; the cell is behind vm0
    assert len(nodes_driven_by(deck, "d0")) == 1
    assert len(nodes_driven_by(deck, "l0")) == 4
    for side in nodes_driven_by(deck, "b0") + nodes_driven_by(deck, "l0"):
        assert len(nodes_driven_by(deck, side)) == 4


def test_cell_input_rises_first_after_either_parity():
    # two shaping copies pass the source's rise on, one inverts it, so the source starts high
    deck, _ = fo4.build_deck(CHAINS[:1], TYP, [])
    assert "va a 0 pwl(0 0 0.2n 0 " in deck
    assert "meas tran fall_0 trig v(b0) val=0.6 rise=1 targ v(y0) val=0.6 fall=1" in deck
    assert "let leak_high_0 = -1.2 * i(vd0)[1]" in deck
    deck, _ = fo4.build_deck(CHAINS[:1], TYP, [], shaping=(1,))
    assert "va a 0 pwl(0 1.2 0.2n 1.2 " in deck
    assert "let leak_high_0 = -1.2 * i(vd0)[0]" in deck
    assert nodes_driven_by(deck, "a") == ["b0"] and nodes_driven_by(deck, "b0") == []


def test_no_chain():
    with pytest.raises(fo4.BenchError, match="no chain"):
        fo4.build_deck([], TYP, [])


@pytest.mark.parametrize("shaping", [(), (4, 0)])
def test_no_shaping_copy(shaping):
    with pytest.raises(fo4.BenchError, match="shaping fanouts"):
        fo4.build_deck(CHAINS, TYP, [], shaping=shaping)


# chain of identical stages

def test_chain_deck_measures_its_middle_stage():
    deck, names = fo4.chain_deck(CHAINS[0], TYP, [])
    assert names == ["rise", "fall"]
    assert "meas tran fall trig v(n3) val=0.6 rise=1 targ v(n4) val=0.6 fall=1" in deck
    # three inversions before the middle stage, so the source starts high
    assert "va a 0 pwl(0 1.2 " in deck
    stages = [line for line in deck.splitlines() if re.match(r"xc\d+ ", line)]
    assert len(stages) == fo4.CHAIN_STAGES
    for s in range(1, fo4.CHAIN_STAGES + 1):
        assert len(nodes_driven_by(deck, f"n{s}")) == 4, s


def test_chain_too_short():
    fo4.chain_deck(CHAINS[0], TYP, [], stages=3)
    with pytest.raises(fo4.BenchError, match="no middle stage"):
        fo4.chain_deck(CHAINS[0], TYP, [], stages=2)


def test_chain_delays_keep_their_edges():
    assert fo4.chain_delays(CHAINS[0], {"rise": 61e-12, "fall": 63e-12}) == (pytest.approx(61), pytest.approx(63))


@pytest.mark.parametrize("values,message", [
    ({"rise": 61e-12}, "result fall is missing"),
    ({"rise": 61e-12, "fall": math.nan}, "result fall is nan"),
    ({"rise": -1e-12, "fall": 63e-12}, "chain rise is -1e-12 s"),
])
def test_chain_delays_refused(values, message):
    with pytest.raises(fo4.BenchError, match=message):
        fo4.chain_delays(CHAINS[0], values)

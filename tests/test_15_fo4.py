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


def test_missing_result():
    partial = values()
    del partial["fall_1"]
    with pytest.raises(KeyError):
        fo4.reduce(CHAINS, TYP, partial)


def test_deck_has_every_chain():
    deck, names = fo4.build_deck(CHAINS, TYP, [".lib m mos_tt"])
    assert deck.startswith("* tran_fo4_typ_1p20V_25C: 2 chains")
    assert deck.count("xf1_") == fo4.FANOUT ** 2
    assert len(names) == len(CHAINS) * (len(fo4.QUANTITIES) + len(fo4.LEAKAGE))
    deck, _ = fo4.build_deck(CHAINS, TYP, [], load_ff=12.8)
    assert "cl0 l0 0 12.8f" in deck and "xl0_" not in deck


def test_no_chain():
    with pytest.raises(fo4.BenchError, match="no chain"):
        fo4.build_deck([], TYP, [])

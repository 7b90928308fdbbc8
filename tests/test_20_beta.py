import math

import pytest

from epb import beta
from epb.beta import BetaError, equal_edge, minimum_delay
from epb.fo4 import Fo4

BETAS = [1.0, 1.2, 1.4, 1.6, 1.8, 2.0, 2.2, 2.4, 2.6]


def bowl(centre, betas=BETAS, floor=20.0):
    return [floor + 10 * (b - centre) ** 2 for b in betas]


# sweep points

def test_points_stay_inside_the_row():
    for value in beta.BETAS:
        item = beta.point(value)
        assert item.nmos <= beta.NMOS_LIMIT and item.pmos <= beta.PMOS_LIMIT
        assert item.drawn == pytest.approx(value, abs=0.01)


def test_pmos_grows_to_its_limit_then_nmos_shrinks():
    assert beta.point(1.6) == beta.Point(1.6, 0.74, 1.185)
    assert beta.point(2.0) == beta.Point(2.0, 0.6, 1.2)
    assert beta.point(2.6).nmos == 0.46


def test_point_names():
    assert [beta.point(value).name for value in (1.0, 1.2, 2.6)] == [
        "epb_beta_100", "epb_beta_120", "epb_beta_260"]


def test_sweep_is_fixed_and_sorted():
    assert beta.BETAS[0] == 1.0 and beta.BETAS[-1] == 2.6
    assert list(beta.BETAS) == sorted(set(beta.BETAS))


# minimum-delay beta

def test_minimum_found_between_points():
    optimum = minimum_delay(BETAS, bowl(1.7))
    assert optimum.edge == ""
    assert optimum.beta == pytest.approx(1.7)
    assert optimum.delay_ps == pytest.approx(20.0)


def test_minimum_on_uneven_spacing():
    betas = [1.0, 1.2027, 1.3986, 1.6014, 1.8045]
    optimum = minimum_delay(betas, bowl(1.45, betas))
    assert optimum.beta == pytest.approx(1.45)


def test_minimum_one_point_inside_each_edge_is_refined():
    low = minimum_delay(BETAS, bowl(1.25))
    high = minimum_delay(BETAS, bowl(2.35))
    assert (low.edge, high.edge) == ("", "")
    assert low.beta == pytest.approx(1.25)
    assert high.beta == pytest.approx(2.35)


def test_minimum_on_the_lowest_point_is_an_edge():
    optimum = minimum_delay(BETAS, bowl(0.8))
    assert optimum == beta.Optimum(1.0, bowl(0.8)[0], "low")


def test_minimum_on_the_highest_point_is_an_edge():
    optimum = minimum_delay(BETAS, bowl(3.0))
    assert optimum == beta.Optimum(2.6, bowl(3.0)[-1], "high")


def test_minimum_of_three_points_is_refined():
    optimum = minimum_delay([1.0, 2.0, 3.0], [12.0, 10.0, 12.0])
    assert (optimum.beta, optimum.delay_ps, optimum.edge) == (2.0, 10.0, "")


def test_minimum_leans_towards_the_lower_neighbour():
    assert minimum_delay([1.0, 2.0, 3.0], [11.0, 10.0, 13.0]).beta < 2.0
    assert minimum_delay([1.0, 2.0, 3.0], [13.0, 10.0, 11.0]).beta > 2.0


def test_minimum_with_a_tie_stays_between_the_tied_points():
    optimum = minimum_delay([1.0, 2.0, 3.0, 4.0], [12.0, 10.0, 10.0, 12.0])
    assert optimum.beta == pytest.approx(2.5)


# equal-edge beta

def test_equal_edge_with_rise_above_fall_at_low_beta():
    rises = [30.0, 26.0, 22.0, 18.0]
    falls = [18.0, 20.0, 22.0, 24.0]
    assert equal_edge([1.0, 1.2, 1.4, 1.6], rises, falls) == pytest.approx(1.4)


def test_equal_edge_with_rise_below_fall_at_low_beta():
    # skew runs -3 then +1, so it crosses three quarters of the way from 1.2 to 1.6
    assert equal_edge([1.0, 1.2, 1.6], [20.0, 21.0, 26.0], [25.0, 24.0, 25.0]) == pytest.approx(1.5)


def test_equal_edge_interpolates_between_points():
    assert equal_edge([1.0, 2.0, 3.0], [13.0, 11.0, 9.0], [10.0, 10.0, 10.0]) == pytest.approx(2.5)


def test_equal_edge_on_the_last_interval():
    assert equal_edge([1.0, 2.0, 3.0], [14.0, 12.0, 8.0], [10.0, 10.0, 10.0]) == pytest.approx(2.5)


def test_equal_edge_on_a_swept_point():
    assert equal_edge([1.0, 2.0, 3.0], [12.0, 10.0, 8.0], [10.0, 10.0, 10.0]) == 2.0


def test_equal_edge_on_the_first_point():
    assert equal_edge([1.0, 2.0, 3.0], [10.0, 9.0, 8.0], [10.0, 10.0, 10.0]) == 1.0


def test_no_equal_edge_with_rise_always_above_fall():
    with pytest.raises(BetaError, match="rise stays above fall.*no equal-edge beta"):
        equal_edge([1.0, 2.0, 3.0], [14.0, 12.0, 10.01], [10.0, 10.0, 10.0])


def test_no_equal_edge_with_rise_always_below_fall():
    with pytest.raises(BetaError, match="rise stays below fall"):
        equal_edge([1.0, 2.0, 3.0], [9.99, 12.0, 14.0], [10.0, 15.0, 20.0])


def test_equal_edge_crossing_twice_fails():
    with pytest.raises(BetaError, match="changes sign 2 times"):
        equal_edge([1.0, 2.0, 3.0], [12.0, 8.0, 12.0], [10.0, 10.0, 10.0])


# garbled or missing results

@pytest.mark.parametrize("pick", ["minimum", "equal"])
@pytest.mark.parametrize("betas,delays,message", [
    ([1.0, 1.2], [10.0, 11.0], "2 points, at least three"),
    ([], [], "0 points"),
    ([1.0, 1.4, 1.2], [10.0, 11.0, 12.0], "rise strictly, but 1.4 is followed by 1.2"),
    ([1.0, 1.2, 1.2], [10.0, 11.0, 12.0], "rise strictly, but 1.2 is followed by 1.2"),
    ([1.0, 1.2, 1.4], [10.0, math.nan, 12.0], "at beta 1.2 is nan"),
    ([1.0, 1.2, 1.4], [10.0, 11.0, math.inf], "at beta 1.4 is inf"),
    ([1.0, 1.2, 1.4], [10.0, -11.0, 12.0], "at beta 1.2 is -11 ps, not positive"),
    ([1.0, 1.2, 1.4], [0.0, 11.0, 12.0], "at beta 1 is 0 ps, not positive"),
    ([1.0, 1.2, 1.4], [10.0, None, 12.0], "None, not a number"),
    ([1.0, math.nan, 1.4], [10.0, 11.0, 12.0], "beta 1 is nan"),
    ([0.0, 1.2, 1.4], [10.0, 11.0, 12.0], "beta 0 is not positive"),
    ([1.0, 1.2, 1.4], [10.0, 11.0], "2 .* delays for 3 betas"),
])
def test_garbled_sweep_fails(pick, betas, delays, message):
    with pytest.raises(BetaError, match=message):
        if pick == "minimum":
            minimum_delay(betas, delays)
        else:
            equal_edge(betas, delays, list(reversed(delays)))


def test_smallest_positive_delay_is_accepted():
    assert minimum_delay([1.0, 1.2, 1.4], [1e-3, 11.0, 12.0]).edge == "low"


def test_garbled_fall_fails_even_when_rise_is_clean():
    with pytest.raises(BetaError, match="fall delay at beta 1.2 is nan"):
        equal_edge([1.0, 1.2, 1.4], [12.0, 11.0, 10.0], [10.0, math.nan, 12.0])


# report from made-up figures

def sweep(corner, centre, cross):
    points = [beta.point(value) for value in beta.BETAS]
    figures = []
    for item, mean in zip(points, bowl(centre, [item.drawn for item in points])):
        skew = 8 * (cross - item.drawn)
        figures.append(Fo4(item.name, item.name, corner, mean + skew / 2, mean - skew / 2,
                           30.0, 30.0, 1.0, 1.0, {}))
    return beta.summarise(corner, points, figures)


def test_interpolation_outside_the_sweep_fails():
    with pytest.raises(BetaError, match="outside the sweep"):
        beta.delay_at(BETAS, bowl(1.7), 2.7)


def test_report_names_its_origin_and_picks():
    sweeps = [sweep("typ_1p20V_25C", 1.5, 2.03), sweep("slow_1p08V_125C", 1.45, 1.9),
              sweep("fast_1p32V_m40C", 0.9, 2.2)]
    text = beta.report(sweeps, "Mon Jan  1 00:00:00 UTC 2024", "abc1234", 123.0)
    assert "generated by python3 -m epb.beta, do not edit" in text.lower()
    assert "abc1234" in text and "Mon Jan  1" in text
    assert "Speed Optimization via Gate Sizing" in text
    assert "| typ_1p20V_25C | 1.50 |" in text
    assert "1.00 or below (lowest point of the sweep)" in text
    assert "We recommend beta = 2.05" in text
    assert text.count("| beta | rise (ps) |") == 3


def test_recommendation_balances_the_worst_corner():
    sweeps = [sweep("typ_1p20V_25C", 1.6, 1.66), sweep("slow_1p08V_125C", 1.6, 1.58),
              sweep("fast_1p32V_m40C", 1.6, 1.61)]
    assert beta.recommend(sweeps) == 1.6
    assert beta.worst_skew(sweeps, 1.6) == pytest.approx(8 * 0.06)


def test_recommendation_of_one_corner_is_its_equal_edge_on_the_grid():
    assert beta.recommend([sweep("typ_1p20V_25C", 1.6, 2.12)]) == 2.1


def test_recommendation_stays_inside_the_sweep():
    assert beta.recommend([sweep("typ_1p20V_25C", 1.6, 2.59)]) == 2.6


def test_report_notes_a_minimum_above_the_equal_edge():
    above = [sweep("typ_1p20V_25C", 1.6, 1.41), sweep("slow_1p08V_125C", 1.6, 1.38)]
    text = beta.report(above, "Mon Jan  1 00:00:00 UTC 2024", "abc1234", 1.0)
    assert "least delay lies above the equal-edge beta at every corner" in text
    mixed = [sweep("typ_1p20V_25C", 1.6, 1.41), sweep("slow_1p08V_125C", 1.3, 1.38)]
    text = beta.report(mixed, "Mon Jan  1 00:00:00 UTC 2024", "abc1234", 1.0)
    assert "least delay lies above" not in text

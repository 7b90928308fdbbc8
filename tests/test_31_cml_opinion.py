"""Second opinions on the transmitter's figures, on the schematic netlists."""

import pytest

from epb import benches, measure
from epb.benches import Point


@pytest.fixture(scope="module")
def corners(root):
    return benches.bridge_corners(root / benches.BRIDGE_LIMITS)


@pytest.mark.parametrize("name,res", [("typ_1p20V_25C", "typ"), ("slow_1p08V_125C", "bcs"),
                                      ("slow_1p08V_m40C", "wcs")])
def test_swing_and_tail_against_an_operating_point(name, res, corners, tmp_path):
    point = Point(benches.corner_named(name, corners), res)
    values = benches.second_opinion(point, tmp_path / point.label)

    # the settled swing is the tail current through one load unit, whose value comes
    # from the same model at a known current
    assert values["swing_over_ir"] == pytest.approx(1.0, abs=0.02)

    # the tail carries tail_fingers / replica_fingers times the replica branch, which is
    # read from the drop over the replica's load units
    assert values["tail_over_branches"] == pytest.approx(1.0, abs=0.05)

    # the loop holds the swing near 0.3 VDD whatever the resistor corner
    assert values["settled_mv"] == pytest.approx(300 * point.corner.vdd, rel=0.1)


def test_duty_cycle_from_the_mean_of_the_sign(corners, tmp_path):
    point = Point(benches.corner_named("typ_1p20V_25C", corners), "typ")
    folder = tmp_path / "tx"
    figures = benches.run_tx(point, folder)

    wave = measure.read_wave(folder / "tx_wave.txt", ["time", "v(yp)", "v(yn)"])
    marks = benches.tx_marks()
    start, stop = marks["alternating"]
    period = marks["period"]
    start += period + figures["turnaround_ps"] * 1e-12
    stop = start + period * int((stop - start) / period)

    # time with YP above YN over whole periods, by the trapezoid rule on the sign
    times, difference = wave["time"], [p - n for p, n in zip(wave["v(yp)"], wave["v(yn)"])]
    high = 0.0
    for (t0, d0), (t1, d1) in zip(zip(times, difference), zip(times[1:], difference[1:])):
        lo, hi = max(t0, start), min(t1, stop)
        if hi <= lo:
            continue
        if (d0 > 0) == (d1 > 0):
            high += (hi - lo) if d0 > 0 else 0.0
        else:
            cross = t0 + d0 / (d0 - d1) * (t1 - t0)
            high += max(0.0, min(hi, cross) - lo) if d0 > 0 else max(0.0, hi - max(lo, cross))
    duty_pct = (high / (stop - start) - 0.5) * 100

    assert duty_pct == pytest.approx(figures["tx_dcd_pct"], abs=0.2)

import json
import math
import subprocess
import sys

import pytest

from epb import measure
from epb.measure import MeasureError

VDD = 1.2
HIGH = 1.2
LOW = 0.9
UNIT = 100
RAMP = 10
DELAY = 30
PS = 1e-12
NS = 1e-9


def sample(points, when):
    if when <= points[0][0]:
        return points[0][1]
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if when <= t1:
            return v0 + (when - t0) / (t1 - t0) * (v1 - v0)
    return points[-1][1]


def wave(scale, **signals):
    """Piecewise-linear signals on the union of their breakpoints, times multiplied by scale."""
    grid = sorted({when for points in signals.values() for when, _ in points})
    return [when * scale for when in grid], {name: [sample(points, when) for when in grid]
                                             for name, points in signals.items()}


def transmitter(bits, rise=DELAY, fall=DELAY, ends=None, shift=None):
    """A, YP and YN in ps, bit k starting at k * UNIT and its output edge centred rise or fall later.

    ends sets the YP and YN levels a bit ends on, shift moves the output edge that starts a bit.
    """
    ends = ends or {}
    shift = shift or {}
    count = len(bits)
    finish = (count + 2) * UNIT

    def nominal(bit):
        return (HIGH, LOW) if bit else (LOW, HIGH)

    def centre(k):
        bit = bits[k] if k < count else 1
        return k * UNIT + (rise if bit else fall) + shift.get(k, 0)

    a = [(0, VDD * bits[0])]
    for k in range(1, count):
        if bits[k] != bits[k - 1]:
            a += [(k * UNIT - RAMP / 2, VDD * bits[k - 1]), (k * UNIT + RAMP / 2, VDD * bits[k])]
    a.append((finish, VDD * bits[-1]))

    wires = {"yp": [(0, nominal(bits[0])[0])], "yn": [(0, nominal(bits[0])[1])]}
    for k in range(1, count + 1):
        end = ends.get(k - 1, nominal(bits[k - 1]))
        for index, wire in enumerate(("yp", "yn")):
            wires[wire].append((centre(k) - RAMP / 2, end[index]))
            if k < count:
                wires[wire].append((centre(k) + RAMP / 2, nominal(bits[k])[index]))
            else:
                wires[wire].append((finish, end[index]))

    times, signals = wave(PS, a=a, **wires)
    starts = [k * UNIT * PS for k in range(count + 1)]
    return times, signals, starts


def write_wave(path, names, times, columns):
    lines = [" " + " ".join(f"{name:<20}" for name in ["time", *names])]
    for index, when in enumerate(times):
        lines.append(" " + " ".join(f"{value:.12e}" for value in [when, *(column[index] for column in columns)]))
    path.write_text("\n".join(lines) + "\n")
    return path


# reading wrdata files

GOOD = """ time            v(a)            v(yp)           v(yn)
 0.000000e+00    0.000000e+00    9.000000e-01    1.200000e+00
 1.000000e-10    6.000000e-01    1.050000e+00    1.050000e+00
 1.000000e-10    6.100000e-01    1.060000e+00    1.040000e+00
 2.000000e-10    1.200000e+00    1.200000e+00    9.000000e-01

"""


def test_read_wave(tmp_path):
    path = tmp_path / "tx.txt"
    path.write_text(GOOD.replace("v(yp)", "V(YP)"))
    read = measure.read_wave(path, ["time", "v(yp)", "v(yn)"])
    assert read == {"time": [0.0, 1e-10, 2e-10], "v(yp)": [0.9, 1.05, 1.2], "v(yn)": [1.2, 1.05, 0.9]}


@pytest.mark.parametrize("text,message", [
    (GOOD.replace("6.000000e-01", "6.0000O0e-01"), "line 3 has an unreadable number"),
    (GOOD.replace("6.000000e-01", "nan"), "line 3 has a number that is not finite"),
    (GOOD.replace("6.000000e-01", "-inf"), "line 3 has a number that is not finite"),
    (GOOD.replace("9.000000e-01    1.200000e+00\n", "9.000000e-01\n", 1), "line 2 has 3 fields, the header 4"),
    (GOOD.replace("2.000000e-10    1.2", "0.500000e-10    1.2"), "line 5 goes back in time"),
    (GOOD.replace("v(yn)", "v(yb)"), "vector v\\(yn\\) is missing"),
    (GOOD.replace("v(a)", "v(yn)"), "vector v\\(yn\\) is in 2 columns"),
    (GOOD.replace(" time", " v(t)"), "first column is 'v\\(t\\)', not time"),
    ("", "no header line"),
    (GOOD.splitlines()[0] + "\n", "0 time points"),
])
def test_bad_wave_file(tmp_path, text, message):
    path = tmp_path / "tx.txt"
    path.write_text(text)
    with pytest.raises(MeasureError, match=message):
        measure.read_wave(path, ["time", "v(yp)", "v(yn)"])


def test_two_rows_are_enough_but_a_repeated_one_is_not(tmp_path):
    header, first, second = GOOD.splitlines()[:3]
    path = tmp_path / "tx.txt"
    path.write_text("\n".join([header, first, second]))
    assert len(measure.read_wave(path, ["time"])["time"]) == 2
    path.write_text("\n".join([header, first, first]))
    with pytest.raises(MeasureError, match="1 time points"):
        measure.read_wave(path, ["time"])


def test_missing_wave_file(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        measure.read_wave(tmp_path / "absent.txt", ["time"])


# interpolation and crossings

def test_value_at():
    times = [0.0, 1.0, 3.0]
    values = [0.0, 2.0, 1.0]
    assert measure.value_at(times, values, 2.0) == pytest.approx(1.5)
    assert measure.value_at(times, values, 0.0) == 0.0
    assert measure.value_at(times, values, 3.0) == 1.0


@pytest.mark.parametrize("when", [-1e-9, 3.000001, math.nan])
def test_value_outside_the_wave(when):
    with pytest.raises(MeasureError, match="outside the record"):
        measure.value_at([0.0, 1.0, 3.0], [0.0, 2.0, 1.0], when)


@pytest.mark.parametrize("times,values,message", [
    ([0.0], [1.0], "1 time points"),
    ([0.0, 1.0], [1.0], "1 points against 2"),
    ([0.0, 1.0], [1.0, math.inf], "not finite"),
    ([0.0, 1.0, 1.0], [1.0, 2.0, 3.0], "does not increase"),
])
def test_malformed_wave(times, values, message):
    with pytest.raises(MeasureError, match=message):
        measure.value_at(times, values, 0.5)


def test_crossings():
    times = [0.0, 1.0, 2.0, 3.0, 4.0, 5.0, 6.0]
    x = [0.0, 1.0, -1.0, 0.0, 0.0, 2.0, 0.0]
    y = [0.5] * 7
    assert measure.crossings(times, x, y) == [(0.5, 1), (1.25, -1), (4.25, 1), (5.75, -1)]
    assert measure.crossings(times, x, y, start=0.5, stop=5.75) == measure.crossings(times, x, y)
    assert measure.crossings(times, x, y, start=0.51, stop=5.74) == [(1.25, -1), (4.25, 1)]


def test_crossing_through_a_run_of_zeros_and_a_touch():
    times = [0.0, 1.0, 2.0, 3.0, 4.0, 5.0]
    difference = [-1.0, 0.0, 0.0, 1.0, 0.0, 1.0]
    assert measure.crossings(times, difference, [0.0] * 6) == [(1.0, 1)]


@pytest.mark.parametrize("start,stop", [(-0.1, 1.0), (0.0, 2.1), (1.0, 1.0)])
def test_crossing_window_outside_the_wave(start, stop):
    with pytest.raises(MeasureError, match="window"):
        measure.crossings([0.0, 2.0], [0.0, 1.0], [0.5, 0.5], start, stop)


# swing

PATTERN = [1, 0, 1, 1, 0, 0, 1, 0]


def tx_swing(**options):
    times, signals, starts = transmitter(PATTERN, **options)
    return measure.swing(times, signals["yp"], signals["yn"], PATTERN, starts, (DELAY - RAMP / 2) * PS)


def test_swing_of_clean_bits():
    worst, per_wire = tx_swing()
    assert worst == pytest.approx(300, abs=0.1)
    assert per_wire == {"yp": pytest.approx(300, abs=0.1), "yn": pytest.approx(300, abs=0.1)}


@pytest.mark.parametrize("end_level,expected", [(LOW + 0.201, 201), (LOW + 0.199, 199)])
def test_swing_is_read_where_the_bit_ends(end_level, expected):
    # bit 2 is at full level until it sags over its last part
    worst, per_wire = tx_swing(ends={2: (end_level, LOW)})
    assert worst == pytest.approx(expected, abs=0.1)
    assert (worst >= 200) == (expected > 200)
    assert per_wire["yn"] == pytest.approx(300, abs=0.1)


@pytest.mark.parametrize("ends,wire", [({2: (1.1, LOW)}, "yp"), ({1: (LOW, 1.15)}, "yn")])
def test_swing_of_the_worse_wire(ends, wire):
    worst, per_wire = tx_swing(ends=ends)
    other = "yn" if wire == "yp" else "yp"
    assert worst == pytest.approx(per_wire[wire])
    assert per_wire[wire] < per_wire[other] == pytest.approx(300, abs=0.1)


@pytest.mark.parametrize("first,second", [(1.15, 1.12), (1.12, 1.15)])
def test_swing_from_the_lowest_high(first, second):
    worst, _ = tx_swing(ends={0: (first, LOW), 6: (second, LOW)})
    assert worst == pytest.approx(220, abs=0.1)


@pytest.mark.parametrize("first,second", [(0.95, 0.98), (0.98, 0.95)])
def test_swing_from_the_highest_low(first, second):
    worst, _ = tx_swing(ends={1: (first, HIGH), 4: (second, HIGH)})
    assert worst == pytest.approx(220, abs=0.1)


@pytest.mark.parametrize("bits,message", [([1] * 4, "no low bit"), ([0] * 4, "no high bit")])
def test_swing_of_equal_bits(bits, message):
    times, signals, starts = transmitter(bits)
    with pytest.raises(MeasureError, match=message):
        measure.swing(times, signals["yp"], signals["yn"], bits, starts, 25 * PS)


def test_swing_with_bad_plans():
    times, signals, starts = transmitter(PATTERN)
    vp, vn = signals["yp"], signals["yn"]
    with pytest.raises(MeasureError, match="8 bits need 9 start times, not 8"):
        measure.swing(times, vp, vn, PATTERN, starts[:-1], 25 * PS)
    with pytest.raises(MeasureError, match="0 or 1"):
        measure.swing(times, vp, vn, [2] + PATTERN[1:], starts, 25 * PS)
    with pytest.raises(MeasureError, match="do not increase"):
        measure.swing(times, vp, vn, PATTERN, starts[:4] + starts[3:8], 25 * PS)


def test_swing_sample_past_the_wave():
    times, signals, starts = transmitter(PATTERN)
    last = times[-1] - starts[-1]
    measure.swing(times, signals["yp"], signals["yn"], PATTERN, starts, last)
    with pytest.raises(MeasureError, match="outside the record"):
        measure.swing(times, signals["yp"], signals["yn"], PATTERN, starts, last + PS)


@pytest.mark.parametrize("yp_high,yn_high,expected,wire", [
    (1.15, 1.18, 250, "yp"),
    (1.18, 1.15, 250, "yn"),
])
def test_settled_swing_of_the_worse_wire(yp_high, yn_high, expected, wire):
    # ones end at 3 ns, zeros at 6 ns
    times, signals = wave(NS, yp=[(0, 1.0), (3, yp_high), (4, LOW), (6, LOW)],
                          yn=[(0, 1.0), (3, LOW), (4, yn_high), (6, yn_high)])
    worst, per_wire = measure.settled_swing(times, signals["yp"], signals["yn"], 3 * NS, 6 * NS)
    assert worst == pytest.approx(expected)
    assert per_wire[wire] == pytest.approx(expected)
    assert max(per_wire.values()) == pytest.approx(280)


def test_settled_swing_needs_two_times_inside_the_wave():
    times, signals = wave(NS, yp=[(0, 1.0), (6, 1.0)], yn=[(0, 1.0), (6, 1.0)])
    with pytest.raises(MeasureError, match="same time"):
        measure.settled_swing(times, signals["yp"], signals["yn"], 3 * NS, 3 * NS)
    with pytest.raises(MeasureError, match="outside the record"):
        measure.settled_swing(times, signals["yp"], signals["yn"], 3 * NS, 6.001 * NS)


# delay

DELAY_PATTERN = [0, 1, 0, 1, 1, 0, 1, 0]


def tx_delay(bits=DELAY_PATTERN, window=None, **options):
    times, signals, _ = transmitter(bits, **options)
    start, stop = window or (times[0], times[-1])
    return measure.crossing_delay(times, signals["a"], signals["yp"], signals["yn"], VDD / 2, start, stop)


@pytest.mark.parametrize("rise,fall", [(30, 42), (42, 30)])
def test_crossing_delay_of_the_worse_edge(rise, fall):
    delay = tx_delay(rise=rise, fall=fall)
    assert delay["rise_ps"] == pytest.approx(rise)
    assert delay["fall_ps"] == pytest.approx(fall)
    assert delay["delay_ps"] == pytest.approx(42)


def test_crossing_delay_is_a_mean_over_edges():
    delay = tx_delay(shift={1: 10})
    assert delay["rise_ps"] == pytest.approx(100 / 3)
    assert delay["fall_ps"] == pytest.approx(30)


@pytest.mark.parametrize("shift,worst", [({1: 10, 2: 4}, 40), ({1: 4, 2: 10}, 40), ({1: -5, 2: 12}, 42)])
def test_slowest_single_edge(shift, worst):
    delay = tx_delay(shift=shift)
    assert delay["worst_ps"] == pytest.approx(worst)


def test_crossing_delay_window():
    # only the edges of A at 100 ps and 200 ps are inside
    delay = tx_delay(shift={1: 10, 3: 20}, window=(99 * PS, 201 * PS))
    assert delay["rise_ps"] == pytest.approx(40)
    with pytest.raises(MeasureError, match="no falling edge"):
        tx_delay(window=(99 * PS, 199 * PS))


@pytest.mark.parametrize("late,fails", [(69, False), (71, True)])
def test_output_edge_after_the_next_input_edge(late, fails):
    # the falling output edge at 200 ps is centred at 230 + late ps, the next A edge is at 300 ps
    if fails:
        with pytest.raises(MeasureError, match="falling edge of A at 200.0 ps has no falling output crossing"):
            tx_delay(shift={2: late})
    else:
        assert tx_delay(shift={2: late})["fall_ps"] == pytest.approx((30 + late + 30 + 30) / 3)


def test_crossing_delay_with_one_kind_of_edge():
    with pytest.raises(MeasureError, match="no falling edge"):
        tx_delay(bits=[0, 1, 1, 1])


def test_crossing_delay_of_an_output_that_never_moves():
    times, signals, _ = transmitter(DELAY_PATTERN)
    with pytest.raises(MeasureError, match="rising edge of A at 100.0 ps"):
        measure.crossing_delay(times, signals["a"], signals["yp"], [2.0] * len(times), VDD / 2,
                               times[0], times[-1])


# duty cycle

CLOCK = [1, 0] * 6


def tx_dcd(bits=CLOCK, start=0.0, stop=None, period=2 * UNIT * PS, **options):
    times, signals, _ = transmitter(bits, **options)
    return measure.duty_cycle_error(times, signals["yp"], signals["yn"], start,
                                    times[-1] if stop is None else stop, period)


@pytest.mark.parametrize("rise,fall,expected", [(30, 34, 2.0), (34, 30, -2.0)])
def test_duty_cycle_error(rise, fall, expected):
    assert tx_dcd(rise=rise, fall=fall) == pytest.approx(expected)


@pytest.mark.parametrize("stop,periods", [(631, 2), (629, 1)])
def test_duty_cycle_needs_two_whole_periods(stop, periods):
    # rising output crossings at 230, 430 and 630 ps
    if periods < 2:
        with pytest.raises(MeasureError, match="1 whole periods"):
            tx_dcd(start=200 * PS, stop=stop * PS)
    else:
        assert tx_dcd(start=200 * PS, stop=stop * PS) == pytest.approx(0)


@pytest.mark.parametrize("period,fails", [(134, False), (132, True), (398, False), (402, True)])
def test_duty_cycle_refuses_a_cycle_far_from_the_period(period, fails):
    # every cycle lasts 200 ps
    if fails:
        with pytest.raises(MeasureError, match="lasts 200.0 ps"):
            tx_dcd(period=period * PS)
    else:
        tx_dcd(period=period * PS)


def test_duty_cycle_with_a_missing_edge():
    with pytest.raises(MeasureError, match="lasts 400.0 ps"):
        tx_dcd(bits=[1, 0, 1, 0, 1, 1, 1, 0, 1, 0])


def test_duty_cycle_period_must_be_positive():
    with pytest.raises(MeasureError, match="not a positive time"):
        tx_dcd(period=0.0)


# step response

def step(points, at=1.0, band=0.02):
    times, signals = wave(NS, v=points)
    return measure.step_response(times, signals["v"], at * NS, band)


def test_step_with_one_overshoot():
    result = step([(0, 0.0), (1, 0.0), (1.5, 1.1), (2, 1.0), (10, 1.0)])
    assert result["initial"] == 0.0
    assert result["final"] == pytest.approx(1.0)
    assert result["overshoot_pct"] == pytest.approx(10)
    assert result["overshoots"] == 1
    assert result["settling_ns"] == pytest.approx(0.9)


def test_ringing_step():
    result = step([(0, 0.0), (1, 0.0), (1.5, 1.1), (2, 0.95), (2.5, 1.05), (3, 1.0), (10, 1.0)])
    assert result["overshoot_pct"] == pytest.approx(10)
    assert result["overshoots"] == 2
    assert result["settling_ns"] == pytest.approx(1.8)


def test_monotone_step():
    result = step([(0, 0.0), (1, 0.0), (1.5, 0.9), (2.5, 1.0), (10, 1.0)])
    assert result["overshoot_pct"] == 0
    assert result["overshoots"] == 0
    assert result["settling_ns"] == pytest.approx(1.3)


def test_falling_step():
    result = step([(0, 1.0), (1, 1.0), (1.5, -0.05), (2, 0.0), (10, 0.0)])
    assert result["initial"] == 1.0
    assert result["overshoot_pct"] == pytest.approx(5)
    assert result["overshoots"] == 1
    assert result["settling_ns"] == pytest.approx(0.5 + 0.5 * 0.03 / 0.05)


@pytest.mark.parametrize("peak,count", [(1.021, 1), (1.019, 0)])
def test_overshoot_counts_past_the_band(peak, count):
    result = step([(0, 0.0), (1, 0.0), (1.5, peak), (2, 1.0), (10, 1.0)])
    assert result["overshoots"] == count
    assert result["overshoot_pct"] == pytest.approx((peak - 1) * 100)


def test_final_is_a_time_average():
    # many samples on the last 0.1 ns weigh no more than the rest of the window
    tail = [(9.9 + index / 100, 1.0 + index / 100) for index in range(11)]
    result = step([(0, 0.0), (1, 0.0), (2, 1.0)] + tail, band=0.15)
    assert result["final"] == pytest.approx(1.005)


@pytest.mark.parametrize("height,fails", [(0.021, False), (0.019, True)])
def test_step_smaller_than_the_band(height, fails):
    points = [(0, 0.0), (1, 0.0), (2, height), (10, height)]
    if fails:
        with pytest.raises(MeasureError, match="nothing to measure"):
            step(points)
    else:
        assert step(points)["settling_ns"] == pytest.approx((height - 0.02) / height)


@pytest.mark.parametrize("edge,fails", [(8.85, False), (8.95, True)])
def test_step_settling_inside_the_final_window(edge, fails):
    # the last 10 % of a 10 ns record starts at 9 ns
    points = [(0, 0.0), (1, 0.0), (edge, 0.9), (edge + 0.1, 1.0), (10, 1.0)]
    if fails:
        with pytest.raises(MeasureError, match="inside the last 10%"):
            step(points)
    else:
        assert step(points)["settling_ns"] == pytest.approx(edge + 0.08 - 1)


def test_step_that_never_settles():
    with pytest.raises(MeasureError, match="outside 1.005 \\+- 0.02 at the end"):
        step([(0, 0.0), (1, 0.0), (2, 1.0), (9.9, 1.0), (10, 1.1)], band=0.02)


@pytest.mark.parametrize("at,band,message", [(0.0, 0.02, "not inside the record"),
                                             (10.0, 0.02, "not inside the record"),
                                             (1.0, 0.0, "not a positive number")])
def test_step_with_bad_arguments(at, band, message):
    with pytest.raises(MeasureError, match=message):
        step([(0, 0.0), (1, 0.0), (2, 1.0), (10, 1.0)], at=at, band=band)


# command line

TX_BITS = [1] * 20 + [0] * 20 + [1, 0] * 6


def tx_files(folder, rise=30, fall=34, shift=None):
    times, signals, starts = transmitter(TX_BITS, rise=rise, fall=fall, shift=shift)
    path = write_wave(folder / "tx.txt", ["v(a)", "v(yp)", "v(yn)"], times,
                      [signals["a"], signals["yp"], signals["yn"]])
    marks = {"bits": TX_BITS, "starts": starts, "high_at": starts[20], "low_at": starts[40],
             "alternating": [starts[40], starts[52]], "period": 2 * UNIT * PS}
    (folder / "marks.json").write_text(json.dumps(marks))
    return path


def figures(text):
    lines = [line.split(" = ") for line in text.splitlines()]
    return {name: float(value) for name, value in lines}


def command(folder, *more):
    return ["tx", "--wave", str(folder / "tx.txt"), "--marks", str(folder / "marks.json"),
            "--vdd", str(VDD), *more]


def test_command_line(tmp_path, capsys):
    tx_files(tmp_path)
    assert measure.main(command(tmp_path)) == 0
    found = figures(capsys.readouterr().out)
    assert found["swing_mv"] == pytest.approx(300, abs=0.1)
    assert found["swing_settled_mv"] == pytest.approx(300, abs=0.1)
    assert found["tx_delay_ps"] == pytest.approx(34, abs=0.01)
    assert found["tx_rise_ps"] == pytest.approx(30, abs=0.01)
    assert found["tx_fall_ps"] == pytest.approx(34, abs=0.01)
    assert found["tx_dcd_pct"] == pytest.approx(2, abs=0.01)
    # the outputs of the synthetic wave leave their level half a ramp before the edge centre
    assert found["turnaround_ps"] == pytest.approx(30 - RAMP / 2, abs=0.01)


def test_settled_swing_is_read_before_an_early_departure(tmp_path, capsys):
    # the edges after the runs leave the settled levels 20 ps sooner than a 1010 edge turns
    tx_files(tmp_path, shift={20: -20, 40: -20})
    assert measure.main(command(tmp_path)) == 0
    found = figures(capsys.readouterr().out)
    assert found["turnaround_ps"] == pytest.approx(30 - RAMP / 2, abs=0.01)
    assert found["swing_settled_mv"] == pytest.approx(300, abs=0.1)


def test_command_line_as_a_signoff_post_step(tmp_path, root):
    tx_files(tmp_path)
    (tmp_path / "tx_wave.txt").write_text((tmp_path / "tx.txt").read_text())
    env = {"PATH": "/usr/bin:/bin", "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": str(VDD)}
    run = subprocess.run([sys.executable, "-m", "epb.measure", "tx", "--marks", str(tmp_path / "marks.json")],
                         cwd=root, env=env, capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    assert list(figures(run.stdout))[:4] == ["swing_mv", "swing_yp_mv", "swing_yn_mv", "swing_settled_mv"]


def test_command_line_without_a_wave_or_a_supply(tmp_path, capsys, monkeypatch):
    tx_files(tmp_path)
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    assert measure.main(["tx", "--vdd", "1.2"]) == 1
    assert "SIGNOFF_DIR is not set" in capsys.readouterr().err
    assert measure.main(["tx", "--wave", str(tmp_path / "tx.txt")]) == 1
    assert "SIGNOFF_VDD is not set" in capsys.readouterr().err
    assert measure.main(command(tmp_path)[:-2] + ["--vdd", "1.2V"]) == 1
    assert "supply '1.2V' is not a number" in capsys.readouterr().err


def test_command_line_on_a_garbled_file(tmp_path, capsys):
    path = tx_files(tmp_path)
    lines = path.read_text().splitlines()
    lines[5] = lines[5].replace("e", "x", 1)
    path.write_text("\n".join(lines))
    assert measure.main(command(tmp_path)) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "tx.txt: line 6 has an unreadable number" in captured.err


@pytest.mark.parametrize("change,message", [
    (None, "marks.json: no such file"),
    ({"period": "1e-9"}, "period is '1e-9', not a finite number"),
    ({"bits": [1, 2]}, "not a list of 0 and 1"),
    ({"alternating": [0.0]}, "not a list of 2 of numbers"),
    ({"starts": [0.0, None]}, "starts is None"),
])
def test_command_line_with_bad_marks(tmp_path, capsys, change, message):
    tx_files(tmp_path)
    marks = tmp_path / "marks.json"
    if change is None:
        marks.unlink()
    else:
        marks.write_text(json.dumps({**json.loads(marks.read_text()), **change}))
    assert measure.main(command(tmp_path)) == 1
    assert message in capsys.readouterr().err


# turnaround

@pytest.mark.parametrize("rise,fall", [(30, 50), (50, 30)])
def test_turnaround_is_the_earliest_edge(rise, fall):
    times, signals, starts = transmitter([1, 0] * 6, rise=rise, fall=fall)
    lag = measure.turnaround(times, signals["yp"], signals["yn"], starts[2:10])
    assert lag == pytest.approx((min(rise, fall) - RAMP / 2) * PS, abs=1e-15)


@pytest.mark.xfail(raises=AssertionError, strict=True,
                   reason="listed miss epb:case:tx_turnaround_flat: a flat stretch's extreme is taken "
                          "wherever the smallest ripple puts it")
def test_turnaround_of_a_flat_stretch_with_ripple():
    # the wires leave their levels 25 ps after each boundary; YP carries 1 uV more at 5 ps
    times, signals, starts = transmitter([1, 0] * 6, rise=30, fall=30)
    boundaries = starts[2:10]
    bumps = [boundary + 5 * PS for boundary in boundaries]
    grid = sorted(set(times) | set(bumps))
    yp = [sample(list(zip(times, signals["yp"])), when) + (1e-6 if when in bumps else 0.0) for when in grid]
    yn = [sample(list(zip(times, signals["yn"])), when) for when in grid]
    lag = measure.turnaround(grid, yp, yn, boundaries)
    assert lag == pytest.approx((30 - RAMP / 2) * PS, abs=1e-15)


def test_turnaround_needs_a_crossing():
    times, signals, starts = transmitter([1] * 8)
    with pytest.raises(MeasureError, match="never cross"):
        measure.turnaround(times, signals["yp"], signals["yn"], starts[2:4])
    with pytest.raises(MeasureError, match="no boundary"):
        measure.turnaround(times, signals["yp"], signals["yn"], [])


# disturbance after a supply step

def kick(points, at=1.0, fraction=0.1):
    times, signals = wave(NS, v=points)
    return measure.disturbance(times, signals["v"], at * NS, fraction)


def test_disturbance_with_no_overshoot():
    result = kick([(0, 0.50), (1, 0.50), (1.1, 0.53), (3, 0.501), (4, 0.501), (20, 0.501)])
    assert result["final"] == pytest.approx(0.501)
    assert result["peak_mv"] == pytest.approx(29.0)
    assert result["excursions"] == 1
    # settles where the decay passes final + 2.9 mV
    assert result["settling_ns"] == pytest.approx(0.1 + 1.9 * (29 - 2.9) / 29, abs=1e-6)


def test_ringing_disturbance():
    result = kick([(0, 0.50), (1, 0.50), (1.1, 0.53), (2, 0.49), (3, 0.506), (4, 0.501), (20, 0.501)])
    assert result["excursions"] == 3


@pytest.mark.parametrize("dip,count", [(0.501 - 0.0028, 1), (0.501 - 0.0030, 2)])
def test_disturbance_counts_past_the_band(dip, count):
    # the band is 2.9 mV, a tenth of the 29 mV peak
    result = kick([(0, 0.50), (1, 0.50), (1.1, 0.53), (2, dip), (3, 0.501), (20, 0.501)])
    assert result["excursions"] == count


def test_disturbance_that_never_moves():
    with pytest.raises(MeasureError, match="never leaves its final value"):
        kick([(0, 0.5), (20, 0.5)])


def test_disturbance_that_never_settles():
    with pytest.raises(MeasureError, match="outside"):
        kick([(0, 0.5), (1, 0.5), (2, 0.6), (19, 0.4), (20, 0.6)])


@pytest.mark.parametrize("at,fraction,message", [(0.0, 0.1, "not inside the record"),
                                                 (1.0, 0.0, "not between 0 and 1"),
                                                 (1.0, 1.0, "not between 0 and 1")])
def test_disturbance_with_bad_arguments(at, fraction, message):
    with pytest.raises(MeasureError, match=message):
        kick([(0, 0.5), (1, 0.5), (1.1, 0.6), (20, 0.5)], at=at, fraction=fraction)

"""Figures of the CML transmitter from the waveforms its ngspice bench writes with wrdata."""

import argparse
import bisect
import json
import math
import os
import sys
from pathlib import Path

COMMAND = "python3 -m epb.measure"
FINAL_SHARE = 0.1


class MeasureError(Exception):
    pass


# waveform files

def read_wave(path, names):
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise MeasureError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"{path}: cannot read: {error}") from None

    if not lines or not lines[0].split():
        raise MeasureError(f"{path}: no header line of vector names")
    header = [name.lower() for name in lines[0].split()]
    if header[0] != "time":
        raise MeasureError(f"{path}: first column is '{header[0]}', not time")
    columns = {}
    for name in names:
        count = header.count(name.lower())
        if count != 1:
            found = "missing" if count == 0 else f"in {count} columns"
            raise MeasureError(f"{path}: vector {name} is {found}; the file has {' '.join(header)}")
        columns[name] = header.index(name.lower())

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != len(header):
            raise MeasureError(f"{path}: line {number} has {len(fields)} fields, the header {len(header)}")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path}: line {number} has an unreadable number: {line.strip()}") from None
        if not all(math.isfinite(value) for value in row):
            raise MeasureError(f"{path}: line {number} has a number that is not finite: {line.strip()}")

        # ngspice can write a time point twice, so the later copy is dropped
        if rows and row[0] == rows[-1][0]:
            continue
        if rows and row[0] < rows[-1][0]:
            raise MeasureError(f"{path}: line {number} goes back in time to {row[0]:g} s")
        rows.append(row)

    if len(rows) < 2:
        raise MeasureError(f"{path}: {len(rows)} time points, at least 2 are needed")
    return {name: [row[index] for row in rows] for name, index in columns.items()}


def _check(times, *waves):
    if len(times) < 2:
        raise MeasureError(f"{len(times)} time points, at least 2 are needed")
    for wave in waves:
        if len(wave) != len(times):
            raise MeasureError(f"a waveform has {len(wave)} points against {len(times)} time points")
    for wave in (times, *waves):
        if not all(math.isfinite(value) for value in wave):
            raise MeasureError("a waveform holds a number that is not finite")
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise MeasureError("time does not increase at every point")


def _window(times, start, stop):
    start = times[0] if start is None else start
    stop = times[-1] if stop is None else stop
    if not times[0] <= start < stop <= times[-1]:
        raise MeasureError(f"window {start:g} s to {stop:g} s is not inside the record, "
                           f"{times[0]:g} s to {times[-1]:g} s")
    return start, stop


# interpolation and crossings

def _interpolate(times, values, when):
    if not times[0] <= when <= times[-1]:
        raise MeasureError(f"{when:g} s is outside the record, {times[0]:g} s to {times[-1]:g} s")
    right = bisect.bisect_right(times, when)
    if right == len(times):
        return values[-1]
    left = right - 1
    fraction = (when - times[left]) / (times[right] - times[left])
    return values[left] + fraction * (values[right] - values[left])


def value_at(times, values, when):
    _check(times, values)
    return _interpolate(times, values, when)


def _crossings(times, difference, start, stop):
    found = []
    last = None
    for index, value in enumerate(difference):
        if value == 0:
            continue
        if last is not None and (value > 0) != (difference[last] > 0):
            # a run of exact zeros between the two signs puts the crossing where the run begins
            if last == index - 1:
                step = difference[last] / (difference[last] - value)
                when = times[last] + step * (times[index] - times[last])
            else:
                when = times[last + 1]
            if when > stop:
                break
            if when >= start:
                found.append((when, 1 if value > 0 else -1))
        last = index
    return found


def crossings(times, x, y, start=None, stop=None):
    _check(times, x, y)
    start, stop = _window(times, start, stop)
    return _crossings(times, [a - b for a, b in zip(x, y)], start, stop)


def _mean(times, values, start, stop):
    inside = [index for index, when in enumerate(times) if start < when < stop]
    points = [(start, _interpolate(times, values, start))]
    points += [(times[index], values[index]) for index in inside]
    points.append((stop, _interpolate(times, values, stop)))
    area = sum((t1 - t0) * (v0 + v1) / 2 for (t0, v0), (t1, v1) in zip(points, points[1:]))
    return area / (stop - start)


# swing

def swing(times, vp, vn, bits, starts, sample_delay):
    _check(times, vp, vn)
    if len(starts) != len(bits) + 1:
        raise MeasureError(f"{len(bits)} bits need {len(bits) + 1} start times, not {len(starts)}")
    if any(bit not in (0, 1) for bit in bits):
        raise MeasureError("bits must be 0 or 1")
    if any(later <= earlier for earlier, later in zip(starts, starts[1:])):
        raise MeasureError("bit start times do not increase")

    levels = {"yp": {0: [], 1: []}, "yn": {0: [], 1: []}}
    for bit, end in zip(bits, starts[1:]):
        when = end + sample_delay
        levels["yp"][bit].append(_interpolate(times, vp, when))
        levels["yn"][1 - bit].append(_interpolate(times, vn, when))

    per_wire = {}
    for wire, samples in levels.items():
        if not samples[0] or not samples[1]:
            raise MeasureError(f"{wire.upper()} has no {'low' if not samples[0] else 'high'} bit to measure")
        per_wire[wire] = (min(samples[1]) - max(samples[0])) * 1e3
    return min(per_wire.values()), per_wire


def turnaround(times, vp, vn, boundaries):
    """Earliest time from a boundary to the extreme of vp - vn before the outputs cross.

    That extreme is where the wires leave the level of the ending bit, so it marks the
    end of the bit at the outputs. The earliest over all edges is taken, because a sample
    taken after a wire has turned would read it part way to the next bit."""
    _check(times, vp, vn)
    difference = [p - n for p, n in zip(vp, vn)]
    lags = []
    for boundary in boundaries:
        later = _crossings(times, difference, boundary, times[-1])
        if not later:
            raise MeasureError(f"the outputs never cross after {boundary:.4g} s")
        crossing, direction = later[0]
        window = [(t, d) for t, d in zip(times, difference) if boundary <= t <= crossing]
        if not window:
            raise MeasureError(f"no point of the waveform between {boundary:.4g} s and the crossing")
        # the last of equal extremes, where a flat level ends
        pick = min if direction > 0 else max
        lags.append(pick(reversed(window), key=lambda point: point[1])[0] - boundary)
    if not lags:
        raise MeasureError("no boundary to measure the turnaround at")
    return min(lags)


def settled_swing(times, vp, vn, high_at, low_at):
    _check(times, vp, vn)
    if high_at == low_at:
        raise MeasureError("high and low are read at the same time")
    per_wire = {
        "yp": (_interpolate(times, vp, high_at) - _interpolate(times, vp, low_at)) * 1e3,
        "yn": (_interpolate(times, vn, low_at) - _interpolate(times, vn, high_at)) * 1e3,
    }
    return min(per_wire.values()), per_wire


# timing

def crossing_delay(times, a, vp, vn, threshold, start, stop):
    _check(times, a, vp, vn)
    start, stop = _window(times, start, stop)

    # crossings over the whole record, so the last edge in the window can find its output
    inputs = _crossings(times, [value - threshold for value in a], times[0], times[-1])
    outputs = _crossings(times, [p - n for p, n in zip(vp, vn)], times[0], times[-1])
    output_times = [when for when, _ in outputs]

    delays = {1: [], -1: []}
    for index, (edge, sense) in enumerate(inputs):
        if not start <= edge <= stop:
            continue
        limit = inputs[index + 1][0] if index + 1 < len(inputs) else math.inf
        answer = None
        for when, direction in outputs[bisect.bisect_left(output_times, edge):]:
            if when >= limit:
                break
            if direction == sense:
                answer = when
                break
        if answer is None:
            edge_name = "rising" if sense > 0 else "falling"
            raise MeasureError(f"the {edge_name} edge of A at {edge * 1e12:.1f} ps has no {edge_name} "
                               "output crossing before A crosses again")
        delays[sense].append(answer - edge)

    for sense, edge_name in ((1, "rising"), (-1, "falling")):
        if not delays[sense]:
            raise MeasureError(f"no {edge_name} edge of A from {start:g} s to {stop:g} s")
    rise = sum(delays[1]) / len(delays[1]) * 1e12
    fall = sum(delays[-1]) / len(delays[-1]) * 1e12
    worst = max(delays[1] + delays[-1]) * 1e12
    return {"rise_ps": rise, "fall_ps": fall, "delay_ps": max(rise, fall), "worst_ps": worst}


def duty_cycle_error(times, vp, vn, start, stop, period):
    _check(times, vp, vn)
    start, stop = _window(times, start, stop)
    if not 0 < period < math.inf:
        raise MeasureError(f"period {period} s is not a positive time")

    found = _crossings(times, [p - n for p, n in zip(vp, vn)], start, stop)
    first_rise = 0 if found and found[0][1] > 0 else 1

    # one whole period runs from a rising crossing to the next; a missed or extra
    # crossing gives a cycle far from the period and is refused rather than averaged
    highs = []
    for index in range(first_rise, len(found) - 2, 2):
        rise, fall, next_rise = found[index][0], found[index + 1][0], found[index + 2][0]
        cycle = next_rise - rise
        if not period / 2 < cycle < period * 3 / 2:
            raise MeasureError(f"cycle at {rise * 1e12:.1f} ps lasts {cycle * 1e12:.1f} ps "
                               f"against a period of {period * 1e12:.1f} ps")
        highs.append(fall - rise)
    if len(highs) < 2:
        raise MeasureError(f"{len(highs)} whole periods from {start:g} s to {stop:g} s, at least 2 are needed")
    return (sum(highs) / len(highs) / period - 0.5) * 100


# step response

def step_response(times, values, step_at, band):
    _check(times, values)
    if not 0 < band < math.inf:
        raise MeasureError(f"band {band} is not a positive number")
    if not times[0] < step_at < times[-1]:
        raise MeasureError(f"step at {step_at:g} s is not inside the record")

    initial = _interpolate(times, values, step_at)
    final_from = times[-1] - FINAL_SHARE * (times[-1] - times[0])
    final = _mean(times, values, final_from, times[-1])
    height = final - initial
    if abs(height) <= band:
        raise MeasureError(f"step of {height:g} is within the band of {band:g}, nothing to measure")
    direction = 1 if height > 0 else -1

    after = [(step_at, initial)] + [(when, value) for when, value in zip(times, values) if when > step_at]
    beyond = [direction * (value - final) for _, value in after]

    overshoots = 0
    outside = False
    for excess in beyond:
        if excess > band and not outside:
            overshoots += 1
        outside = excess > band

    # settled where the wave last enters the band
    last = max(index for index, excess in enumerate(beyond) if abs(excess) > band)
    if last == len(after) - 1:
        raise MeasureError(f"the wave is outside {final:g} +- {band:g} at the end of the record")
    (t0, _), (t1, _) = after[last], after[last + 1]
    e0, e1 = beyond[last], beyond[last + 1]
    edge = band if e0 > 0 else -band
    settled = t0 + (e0 - edge) / (e0 - e1) * (t1 - t0)
    if settled > final_from:
        raise MeasureError(f"the wave settles at {settled:g} s, inside the last {FINAL_SHARE:.0%} "
                           "of the record that gives the final value")

    return {
        "initial": initial,
        "final": final,
        "overshoot_pct": max(0.0, max(beyond)) / abs(height) * 100,
        "overshoots": overshoots,
        "settling_ns": (settled - step_at) * 1e9,
    }


def disturbance(times, values, step_at, fraction):
    """Response to a disturbance at step_at: the peak error from the final value, how many
    separate excursions leave final +- band (fraction of the peak), and when it settles
    inside that band. A well-damped loop gives one excursion, a ringing one two or more."""
    _check(times, values)
    if not times[0] < step_at < times[-1]:
        raise MeasureError(f"step at {step_at:g} s is not inside the record")
    if not 0 < fraction < 1:
        raise MeasureError(f"band fraction {fraction!r} is not between 0 and 1")
    final_from = times[-1] - FINAL_SHARE * (times[-1] - times[0])
    if final_from <= step_at:
        raise MeasureError("the record ends too soon after the step to give a final value")
    final = _mean(times, values, final_from, times[-1])
    after = [(t, v - final) for t, v in zip(times, values) if t >= step_at]
    peak = max(abs(error) for _, error in after)
    if peak == 0:
        raise MeasureError("the waveform never leaves its final value, nothing to measure")
    band = fraction * peak

    excursions, outside = 0, 0
    for _, error in after:
        side = (error > band) - (error < -band)
        if side and side != outside:
            excursions += 1
        outside = side or (outside if abs(error) > band else 0)

    last = max(index for index, (_, error) in enumerate(after) if abs(error) > band)
    if last == len(after) - 1:
        raise MeasureError(f"the wave is outside {final:g} +- {band:g} at the end of the record")
    (t0, e0), (t1, e1) = after[last], after[last + 1]
    edge = band if e0 > 0 else -band
    settled = t0 + (e0 - edge) / (e0 - e1) * (t1 - t0)
    if settled > final_from:
        raise MeasureError(f"the wave settles at {settled:g} s, inside the last {FINAL_SHARE:.0%} "
                           "of the record that gives the final value")
    return {"final": final, "peak_mv": peak * 1e3, "excursions": excursions,
            "settling_ns": (settled - step_at) * 1e9}


# command line

def _number(record, key, path):
    value = record.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise MeasureError(f"{path}: {key} is {value!r}, not a finite number")
    return float(value)


def _numbers(record, key, path, count=None):
    value = record.get(key)
    if not isinstance(value, list) or (count is not None and len(value) != count):
        size = "a list" if count is None else f"a list of {count}"
        raise MeasureError(f"{path}: {key} is {value!r}, not {size} of numbers")
    return [_number({key: item}, key, path) for item in value]


def _marks(path):
    try:
        record = json.loads(Path(path).read_text())
    except FileNotFoundError:
        raise MeasureError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise MeasureError(f"{path}: cannot read: {error}") from None
    if not isinstance(record, dict):
        raise MeasureError(f"{path}: not a JSON object")

    bits = record.get("bits")
    if not isinstance(bits, list) or any(bit not in (0, 1) or isinstance(bit, bool) for bit in bits):
        raise MeasureError(f"{path}: bits is {bits!r}, not a list of 0 and 1")
    marks = {"bits": [int(bit) for bit in bits], "starts": _numbers(record, "starts", path)}
    for key in ("high_at", "low_at", "period"):
        marks[key] = _number(record, key, path)
    marks["alternating"] = _numbers(record, "alternating", path, count=2)
    return marks


def transmitter(wave_path, marks_path, vdd):
    """Swing, settled swing, delay and duty-cycle error of one tx bench run.

    A bit ends at the outputs where the wires turn toward the next bit, so the samples
    are taken at the bit boundaries plus the earliest turnaround over the 1010 pattern
    (driver, split and pair together)."""
    vdd = _number({"vdd": vdd}, "vdd", "the supply")
    marks = _marks(marks_path)
    wave = read_wave(wave_path, ["time", "v(a)", "v(yp)", "v(yn)"])
    times, a, vp, vn = wave["time"], wave["v(a)"], wave["v(yp)"], wave["v(yn)"]
    start, stop = marks["alternating"]
    unit = marks["period"] / 2
    boundaries = [start + k * unit for k in range(2, round((stop - start) / unit))]
    lag = turnaround(times, vp, vn, boundaries)

    worse, per_wire = swing(times, vp, vn, marks["bits"], marks["starts"], lag)

    # A settled level is flat up to its boundary and may leave it sooner than a 1010 bit
    # turns, so it is read at the boundary itself.
    settled, _ = settled_swing(times, vp, vn, marks["high_at"], marks["low_at"])
    delay = crossing_delay(times, a, vp, vn, vdd / 2, start + 2 * unit, stop)

    # an edge after a run of equal bits starts from the full swing and is the slowest
    slowest = crossing_delay(times, a, vp, vn, vdd / 2, start + 2 * unit, marks["starts"][-1])
    dcd = duty_cycle_error(times, vp, vn, start + 2 * unit + lag, stop + lag, marks["period"])
    return {
        "swing_mv": worse,
        "swing_yp_mv": per_wire["yp"],
        "swing_yn_mv": per_wire["yn"],
        "swing_settled_mv": settled,
        "tx_delay_ps": slowest["worst_ps"],
        "tx_rise_ps": delay["rise_ps"],
        "tx_fall_ps": delay["fall_ps"],
        "tx_delay_1010_ps": delay["delay_ps"],
        "tx_dcd_pct": dcd,
        "turnaround_ps": lag * 1e12,
    }


# receiver

HEADROOM_V = 0.05
QUIET_SHARE = 0.05
STATE = "epb_state"
QUANTITIES = ("vds", "vdss", "ids", "gm")


def device_table(cells_path, cell):
    """Drain, gate and source of each MOS card of one subcircuit, by lower-case name.
    An extracted netlist may give drain and source either way round."""
    lines = _read_text(cells_path).splitlines()
    devices, inside, found = {}, False, False
    for line in lines:
        fields = line.split()
        if not fields:
            continue
        word = fields[0].lower()
        if word == ".subckt" and len(fields) > 1 and fields[1] == cell:
            inside = found = True
            continue
        if inside and word == ".ends":
            inside = False
            continue
        if inside and word.startswith("x") and len(fields) >= 6 and fields[5].startswith("sg13_lv_"):
            devices[word] = {"drain": fields[1].lower(), "gate": fields[2].lower(),
                             "source": fields[3].lower(), "model": fields[5]}
    if not found:
        raise MeasureError(f"{cells_path}: no subcircuit {cell}")
    if not devices:
        raise MeasureError(f"{cells_path}: subcircuit {cell} holds no MOS device")
    return devices


def _read_text(path):
    try:
        return Path(path).read_text()
    except FileNotFoundError:
        raise MeasureError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"{path}: cannot read: {error}") from None


def operating_points(log_path, instance):
    """VDS, VDSAT, drain current (and gm where shown) of every device under one instance,
    for each state that the log announces with an 'epb_state NAME' line."""
    lines = _read_text(log_path).splitlines()
    prefix = f"n.{instance.lower()}."
    states, state, names, mos = {}, None, [], False
    for number, line in enumerate(lines, start=1):
        fields = line.split()
        if not fields:
            continue
        if fields[0] == STATE:
            if len(fields) != 2 or fields[1] in states:
                raise MeasureError(f"{log_path}: line {number}: state line '{line.strip()}' is garbled or repeated")
            state = fields[1]
            states[state] = {}
            names = []
            continue
        if state is None:
            continue
        if fields[0] == "device":
            names = fields[1:] if mos else []
            continue
        if fields[0] != "model" and fields[0] not in QUANTITIES:
            # a block header names the model kind; resistors print no operating point
            mos = line.lstrip().startswith("PSP103")
            names = []
            continue
        if fields[0] in QUANTITIES and names:
            if len(fields) != len(names) + 1:
                raise MeasureError(f"{log_path}: line {number} has {len(fields) - 1} values for {len(names)} devices")
            for name, text in zip(names, fields[1:]):
                try:
                    value = float(text)
                except ValueError:
                    raise MeasureError(f"{log_path}: line {number}: '{text}' is not a number") from None
                if not math.isfinite(value):
                    raise MeasureError(f"{log_path}: line {number}: {fields[0]} of {name} is not finite")
                if not name.startswith(prefix):
                    continue
                # show cuts names to its column width; the device's own name must survive whole
                key, dot, _ = name[len(prefix):].partition(".")
                if not dot:
                    raise MeasureError(f"{log_path}: line {number}: device name '{name}' is cut inside the "
                                       "device's own name, so it cannot be told from others")
                states[state].setdefault(key, {})[fields[0]] = value
    return states


def log_figures(log_path, names):
    """The named 'name = number' lines of a log; each must appear exactly once."""
    found = {}
    for number, line in enumerate(_read_text(log_path).splitlines(), start=1):
        name, equals, text = line.partition("=")
        name = name.strip()
        if not equals or name not in names:
            continue
        if name in found:
            raise MeasureError(f"{log_path}: line {number}: {name} is printed twice")
        try:
            value = float(text.strip())
        except ValueError:
            raise MeasureError(f"{log_path}: line {number}: {name} is '{text.strip()}', not a number") from None
        if not math.isfinite(value):
            raise MeasureError(f"{log_path}: line {number}: {name} is not finite")
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError(f"{log_path}: no line for {', '.join(missing)}")
    return found


def headroom(states, devices, analogue_gates, output_nets):
    """Least VDS - VDSAT - 50 mV over the analogue devices in every state.

    A device with a diffusion on a rail-to-rail output is excluded, and so is each side of
    the pair (its devices with their gates on one input) that carries under 5 % of the
    pair's current in that state."""
    if not states:
        raise MeasureError("no operating point state to judge")
    gates = {net.lower() for net in analogue_gates}
    outputs = {net.lower() for net in output_nets}
    inputs = {"ap", "an"}
    judged = {name: d for name, d in devices.items() if d["gate"] in gates}
    if not judged:
        raise MeasureError("no device of the analogue stage in the netlist")

    worst, excluded = None, []
    for state, points in states.items():
        missing = [name for name in judged if not {"vds", "vdss", "ids"} <= set(points.get(name, ()))]
        if missing:
            raise MeasureError(f"state {state}: no operating point of {', '.join(sorted(missing))}")
        sides = {net: sum(abs(points[n]["ids"]) for n, d in judged.items() if d["gate"] == net)
                 for net in inputs}
        pair = sum(sides.values())
        for name, device in sorted(judged.items()):
            point = points[name]
            if outputs & {device["drain"], device["source"]}:
                excluded.append((state, name, "drain on a rail-to-rail output"))
                continue
            if device["gate"] in inputs and sides[device["gate"]] < QUIET_SHARE * pair:
                excluded.append((state, name, "pair side under 5 % of the pair current"))
                continue
            margin = abs(point["vds"]) - abs(point["vdss"]) - HEADROOM_V
            if worst is None or margin < worst[0]:
                worst = (margin, state, name)
    if worst is None:
        raise MeasureError("every device was excluded")
    return {"margin_mv": worst[0] * 1e3, "state": worst[1], "device": worst[2], "excluded": excluded}


def paired_delays(times, x, y, threshold, start, stop, open_end=False):
    """Delay from each crossing of x through zero to the crossing of y through threshold
    in the same sense, taken in order, so a delay may be longer than a bit. With open_end,
    an input edge that no output crossing follows counts to the end of the record."""
    _check(times, x, y)
    start, stop = _window(times, start, stop)
    inputs = _crossings(times, x, times[0], times[-1])
    outputs = _crossings(times, [value - threshold for value in y], times[0], times[-1])
    delays = {1: [], -1: []}
    j = 0
    for edge, sense in inputs:
        if edge > stop:
            break
        while j < len(outputs) and (outputs[j][0] <= edge or outputs[j][1] != sense):
            j += 1
        if j == len(outputs):
            if not open_end:
                edge_name = "rising" if sense > 0 else "falling"
                raise MeasureError(f"the {edge_name} input edge at {edge * 1e12:.1f} ps has no output "
                                   "crossing after it")
            # an edge the output never follows counts to the end of the record
            if edge >= start:
                delays[sense].append(times[-1] - edge)
            continue
        if edge >= start:
            delays[sense].append(outputs[j][0] - edge)
        j += 1
    for sense, edge_name in ((1, "rising"), (-1, "falling")):
        if not delays[sense]:
            raise MeasureError(f"no {edge_name} input edge from {start:g} s to {stop:g} s")
    rise = sum(delays[1]) / len(delays[1]) * 1e12
    fall = sum(delays[-1]) / len(delays[-1]) * 1e12
    return {"rise_ps": rise, "fall_ps": fall, "worst_ps": max(delays[1] + delays[-1]) * 1e12}


def bit_errors(times, y, threshold, bits, starts, latency):
    """Bits where y, sampled half a bit after each start plus the latency, differs."""
    _check(times, y)
    if len(starts) != len(bits) + 1:
        raise MeasureError(f"{len(bits)} bits need {len(bits) + 1} start times, not {len(starts)}")
    errors = 0
    for bit, start, end in zip(bits, starts, starts[1:]):
        when = (start + end) / 2 + latency
        if when > times[-1]:
            raise MeasureError(f"the record ends before the bit at {start * 1e9:.3f} ns is read")
        if (_interpolate(times, y, when) > threshold) != bool(bit):
            errors += 1
    return errors


# an operating point can put a node a little past a rail; more than this is a wrong level
PAST_RAIL_V = 1e-3


def rail_distance(levels, vdd):
    """Furthest distance of Y from its rail in the switched states, in % of VDD: high must
    sit near VDD and low near VSS, so an inverted output reads near 100 %."""
    if not 0 < vdd < math.inf:
        raise MeasureError(f"supply {vdd} V is not a positive voltage")
    past = {"high": levels["y_high_v"] - vdd, "low": -levels["y_low_v"]}
    for state, volts in past.items():
        if volts > PAST_RAIL_V:
            raise MeasureError(f"Y {state} is {volts * 1e3:.3g} mV past its rail, more than "
                               f"{PAST_RAIL_V * 1e3:g} mV of solver error")
    high = max(vdd - levels["y_high_v"], 0.0) / vdd * 100
    low = max(levels["y_low_v"], 0.0) / vdd * 100
    return max(high, low)


def receiver(wave_path, marks_path, vdd, log_path, cells_path, instance, cell,
             analogue_gates=("AP", "AN", "VBL", "VBP", "VB1", "MA", "MB", "VBN"),
             output_nets=(), states=("balanced", "high", "low")):
    vdd = _number({"vdd": vdd}, "vdd", "the supply")
    marks = _marks(marks_path)
    wave = read_wave(wave_path, ["time", "v(ap)", "v(an)", "v(rx_y)"])
    times, ap, an, y = wave["time"], wave["v(ap)"], wave["v(an)"], wave["v(rx_y)"]
    half = [vdd / 2] * len(times)
    difference = [p - n for p, n in zip(ap, an)]
    start, stop = marks["alternating"]
    unit = marks["period"] / 2

    # The slowest edge is taken over the whole record. A wrong bit can pair later edges with
    # later crossings, which then read long and fail the delay row as well as the count.
    delay = paired_delays(times, difference, y, vdd / 2, start + 2 * unit, stop)
    slowest = paired_delays(times, difference, y, vdd / 2, start + 2 * unit, marks["starts"][-1],
                            open_end=True)
    latency = (delay["rise_ps"] + delay["fall_ps"]) / 2e12
    dcd = duty_cycle_error(times, y, half, start + 2 * unit + latency, stop + latency, marks["period"])
    errors = bit_errors(times, y, vdd / 2, marks["bits"], marks["starts"], latency)

    levels = log_figures(log_path, [f"{kind}_{state}_{unit}" for state in states
                                    for kind, unit in (("y", "v"), ("tail", "ua"))])
    points = operating_points(log_path, instance)
    if sorted(points) != sorted(states):
        raise MeasureError(f"{log_path}: operating points of {', '.join(points) or 'no state'}, "
                           f"not of {', '.join(states)}")
    margin = headroom(points, device_table(cells_path, cell), analogue_gates, output_nets)
    tails = {state: levels[f"tail_{state}_ua"] for state in states}
    return {
        "tail_ua": max(tails.values()),
        "tail_states_ua": tails,
        "rx_delay_ps": slowest["worst_ps"],
        "rx_rise_ps": delay["rise_ps"],
        "rx_fall_ps": delay["fall_ps"],
        "dcd_pct": dcd,
        "errors": errors,
        "margin_mv": margin["margin_mv"],
        "margin_device": f"{margin['device']} {margin['state']}",
        "y_high_v": levels["y_high_v"],
        "y_low_v": levels["y_low_v"],
        "y_balanced_v": levels["y_balanced_v"],
        "rail_pct": rail_distance(levels, vdd),
        "excluded": margin["excluded"],
    }


def excluded_lines(excluded):
    """One line per device and reason, naming the states; no line holds '='."""
    grouped = {}
    for state, name, reason in excluded:
        grouped.setdefault((name, reason), []).append(state)
    return [f"excluded {name} in {' '.join(states)}: {reason}" for (name, reason), states in sorted(grouped.items())]


def receiver_lines(figures):
    """Post-step output: 'name = number' for every figure, each state's tail current under
    tail_ua so every one is judged, then plain lines for the worst device and the exclusions."""
    lines = [f"tail_ua = {value:.6g}" for value in figures["tail_states_ua"].values()]
    for name in ("rx_delay_ps", "rx_rise_ps", "rx_fall_ps", "dcd_pct", "errors", "margin_mv",
                 "y_high_v", "y_low_v", "y_balanced_v", "rail_pct"):
        lines.append(f"{name} = {figures[name]:.6g}")
    lines.append(f"worst margin at {figures['margin_device']}")
    lines += excluded_lines(figures["excluded"])
    for line in lines[len(figures["tail_states_ua"]) + 10:]:
        if "=" in line:
            raise MeasureError(f"a plain line holds '=' and would read as a figure: {line}")
    return lines


def _supply(given):
    vdd = given if given is not None else os.environ.get("SIGNOFF_VDD")
    if vdd is None:
        raise MeasureError("no --vdd given and SIGNOFF_VDD is not set")
    try:
        return float(vdd)
    except ValueError:
        raise MeasureError(f"supply '{vdd}' is not a number") from None


def _run_file(given, name):
    if given is not None:
        return given
    if "SIGNOFF_DIR" not in os.environ:
        raise MeasureError(f"no file given for {name} and SIGNOFF_DIR is not set")
    return Path(os.environ["SIGNOFF_DIR"]) / name


RX_CELL = "epb_cml2cmos_1"
RX_INSTANCE = "xr"


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND)
    commands = parser.add_subparsers(dest="command", required=True)
    tx = commands.add_parser("tx", help="figures of a tx bench waveform; as a signoff post step the "
                                        "wave and the supply come from SIGNOFF_DIR and SIGNOFF_VDD")
    tx.add_argument("--wave", type=Path, default=None)
    tx.add_argument("--marks", type=Path, default=Path("benches/tx_epb_cmos2cml_1.marks.json"))
    tx.add_argument("--vdd", default=None)
    rx = commands.add_parser("rx", help="figures of an rx bench run; as a signoff post step the wave, "
                                        "log, netlist and supply come from SIGNOFF_DIR and SIGNOFF_VDD")
    rx.add_argument("--wave", type=Path, default=None)
    rx.add_argument("--log", type=Path, default=None)
    rx.add_argument("--cells", type=Path, default=None)
    rx.add_argument("--marks", type=Path, default=Path(f"benches/rx_{RX_CELL}.marks.json"))
    rx.add_argument("--vdd", default=None)
    args = parser.parse_args(argv)

    try:
        if args.command == "tx":
            figures = transmitter(_run_file(args.wave, "tx_wave.txt"), args.marks, _supply(args.vdd))
            lines = [f"{name} = {value:.6g}" for name, value in figures.items()]
        else:
            figures = receiver(_run_file(args.wave, "rx_wave.txt"), args.marks, _supply(args.vdd),
                               _run_file(args.log, "run.log"), _run_file(args.cells, "cells.spice"),
                               RX_INSTANCE, RX_CELL)
            lines = receiver_lines(figures)
    except MeasureError as error:
        print(f"epb.measure: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())

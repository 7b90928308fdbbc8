import json
import subprocess
import sys

import pytest

from epb import benches, measure, rxbench
from epb.measure import MeasureError

VDD = 1.2
SWING = 0.15
PS = 1e-12
UNIT = 500
RAMP = 40
STATES = ("balanced", "high", "low")


# synthetic rx runs

def edges(bits, delay_rise, delay_fall, invert=False, high=VDD, low=0.0, offset=0.0):
    """Breakpoints in ps of a signal that follows bits, each edge centred at the bit
    boundary plus its delay."""
    level = lambda bit: (high if bool(bit) != invert else low)
    points = [(0.0, level(bits[0]))]
    for k in range(1, len(bits)):
        if bits[k] == bits[k - 1]:
            continue
        centre = k * UNIT + (delay_rise if bits[k] else delay_fall) + offset
        points += [(centre - RAMP / 2, level(bits[k - 1])), (centre + RAMP / 2, level(bits[k]))]
    return points


def sample(points, when):
    if when <= points[0][0]:
        return points[0][1]
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if when <= t1:
            return v0 + (when - t0) / (t1 - t0) * (v1 - v0)
    return points[-1][1]


def write_run(folder, bits, delay_rise=300, delay_fall=300, invert=False, flip=None, stretch=0.0):
    """rx_wave.txt and marks.json of a run; flip turns one output bit over and stretch
    (ps) holds every rising output edge early by that much, to make a duty-cycle error."""
    count = len(bits)
    shown = list(bits)
    if flip is not None:
        shown[flip] = 1 - shown[flip]
    ap = edges(bits, 0, 0, high=VDD, low=VDD - SWING)
    an = edges(bits, 0, 0, invert=True, high=VDD, low=VDD - SWING)
    y = edges(shown, delay_rise - stretch, delay_fall, invert=invert)
    finish = (count + 3) * UNIT
    grid = sorted({t for points in (ap, an, y) for t, _ in points} | {finish} |
                  {k * UNIT / 4 for k in range(4 * (count + 3))})
    lines = [" time v(ap) v(an) v(y) v(rx_y)"]
    for t in grid:
        values = [sample(ap, t), sample(an, t), sample(y, t), sample(y, t)]
        lines.append(" " + " ".join(f"{value:.12e}" for value in [t * PS, *values]))
    (folder / "rx_wave.txt").write_text("\n".join(lines) + "\n")

    marks = {"bits": bits, "starts": [k * UNIT * PS for k in range(count + 1)],
             "high_at": 21 * UNIT * PS, "low_at": 26 * UNIT * PS, "alternating": [0.0, 16 * UNIT * PS],
             "period": 2 * UNIT * PS}
    (folder / "marks.json").write_text(json.dumps(marks))


# 1010, runs of 5 and part of a PRBS7 pass from bit 26
PATTERN = [1, 0] * 8 + [1] * 5 + [0] * 5 + benches.prbs7()[:40]

# devices of a small receiver: name, drain, gate, source
DEVICES = (("XMPA0", "FA", "AP", "TAIL"), ("XMPB0", "FB", "AN", "TAIL"), ("XMT0", "TAIL", "VBL", "VSST"),
           ("XMCB0", "OUT", "VBP", "FB"), ("XMMA0", "MA", "MA", "VSS"))


def write_cells(path, devices=DEVICES):
    lines = [".subckt epb_bias_1 VBN VDD VSS", "XM0 VBN VBN VSS VSS sg13_lv_nmos w=1u l=0.5u", ".ends",
             ".subckt epb_cml2cmos_1 Y AP AN VBN VDD VSS VSST"]
    lines += [f"{name} {drain} {gate} {source} VSS sg13_lv_nmos w=1u l=0.13u" for name, drain, gate, source in devices]
    lines += ["XRF0 VDD FA VDD rhigh w=1.4u l=2.8u", ".ends"]
    path.write_text("\n".join(lines) + "\n")
    return path


def show_block(names, vds, vdss, ids, kind="PSP103VA", instance="xr"):
    cut = lambda name: f"n.{instance}.{name}.nsg13_lv_nmos"[:21]
    return [f" {kind}: A simulator independent device loaded with OSDI",
            "     device " + " ".join(cut(name) for name in names),
            "      model " + " ".join(f"{instance}.{name}:sg13g2_lv_nm" for name in names),
            "        vds " + " ".join(f"{value:g}" for value in vds),
            "       vdss " + " ".join(f"{value:g}" for value in vdss),
            "        ids " + " ".join(f"{value:g}" for value in ids), ""]


def write_log(path, margins=None, levels=None, tails=None, states=STATES):
    """A log of the three states. margins gives VDS - VDSAT of xmt0 (V) per state; the
    other devices have 0.3 V."""
    margins = margins or {}
    levels = levels or {"balanced": 0.5, "high": VDD, "low": 0.0}
    tails = tails or {"balanced": 190.0, "high": 191.0, "low": 189.0}
    lines = ["Circuit: * rx bench"]
    names = [name.lower() for name, *_ in DEVICES]
    for state in states:
        pair = {"high": (20e-6, 0.1e-6), "low": (0.1e-6, 20e-6)}.get(state, (10e-6, 10e-6))
        vdss = [0.2] * len(names)
        vds = [0.2 + 0.3] * len(names)
        vds[2] = 0.2 + margins.get(state, 0.3)
        ids = [pair[0], pair[1], 20e-6, 5e-6, 5e-6]
        lines += [f"y_{state}_v = {levels[state]:g}", f"tail_{state}_ua = {tails[state]:g}", f"epb_state {state}"]
        lines += show_block(names[:3], vds[:3], vdss[:3], ids[:3])
        lines += show_block(names[3:], vds[3:], vdss[3:], ids[3:])
        lines += [" r3_cmc: A simulator independent device loaded with OSDI",
                  "     device        n.xr.xrf0.nr1", "      model   xr.xrf0:rmod_rhigh",
                  "        vds             ?????????", "       vdss             ?????????",
                  "        ids             ?????????", ""]
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.fixture
def run(tmp_path):
    write_run(tmp_path, PATTERN)
    write_cells(tmp_path / "cells.spice")
    write_log(tmp_path / "run.log")
    return tmp_path


def receiver(folder):
    return measure.receiver(folder / "rx_wave.txt", folder / "marks.json", VDD, folder / "run.log",
                            folder / "cells.spice", "xr", "epb_cml2cmos_1")


def test_receiver_figures(run):
    figures = receiver(run)
    assert figures["rx_delay_ps"] == pytest.approx(300, abs=0.5)
    assert figures["dcd_pct"] == pytest.approx(0, abs=0.05)
    assert figures["errors"] == 0
    assert figures["margin_mv"] == pytest.approx(250)
    assert figures["tail_ua"] == 191.0
    assert figures["rail_pct"] == 0.0


# delay and duty cycle against the locked rows, just inside and just past

@pytest.mark.parametrize("delay", [599, 601])
def test_delay_either_side_of_the_row(tmp_path, delay):
    write_run(tmp_path, PATTERN, delay_rise=delay, delay_fall=delay - 20)
    write_cells(tmp_path / "cells.spice")
    write_log(tmp_path / "run.log")
    figures = receiver(tmp_path)
    assert figures["rx_delay_ps"] == pytest.approx(delay, abs=0.5)


@pytest.mark.parametrize("stretch", [49, 51, -49, -51])
def test_duty_cycle_either_side_of_the_rows(tmp_path, stretch):
    # every high output bit lasts stretch ps longer, so the duty cycle moves by stretch / 10 ps %
    write_run(tmp_path, PATTERN, stretch=stretch)
    write_cells(tmp_path / "cells.spice")
    write_log(tmp_path / "run.log")
    figures = receiver(tmp_path)
    assert figures["dcd_pct"] == pytest.approx(stretch / 10, abs=0.02)


# bit errors

def test_one_bit_error_is_counted(tmp_path):
    write_run(tmp_path, PATTERN, flip=len(PATTERN) - 10)
    write_cells(tmp_path / "cells.spice")
    write_log(tmp_path / "run.log")
    assert receiver(tmp_path)["errors"] == 1


def test_bit_errors_of_an_inverted_output():
    bits = [1, 0, 0, 1, 1, 1, 0]
    starts = [k * 1.0 for k in range(len(bits) + 1)]
    times = [k * 0.5 for k in range(2 * len(bits) + 3)]
    y = [VDD * (1 - bits[min(int(t), len(bits) - 1)]) for t in times]
    assert measure.bit_errors(times, y, VDD / 2, bits, starts, 0.0) == len(bits)


def test_inverted_output_counts_errors_in_the_whole_run(tmp_path):
    write_run(tmp_path, PATTERN, invert=True)
    write_cells(tmp_path / "cells.spice")
    write_log(tmp_path / "run.log")
    assert receiver(tmp_path)["errors"] > 10


# headroom: the least margin in either order, and the exclusions

@pytest.mark.parametrize("margins,state", [({"high": 0.08, "low": 0.12}, "high"),
                                           ({"high": 0.12, "low": 0.08}, "low")])
def test_least_margin_in_both_orders(tmp_path, margins, state):
    write_log(tmp_path / "run.log", margins=margins)
    write_cells(tmp_path / "cells.spice")
    result = measure.headroom(measure.operating_points(tmp_path / "run.log", "xr"),
                              measure.device_table(tmp_path / "cells.spice", "epb_cml2cmos_1"),
                              ("AP", "AN", "VBL", "VBP", "MA"), ("OUT",))
    assert result["margin_mv"] == pytest.approx(30)
    assert (result["device"], result["state"]) == ("xmt0", state)




@pytest.mark.parametrize("vds_less_vdsat,margin", [(0.0501, 0.1), (0.0499, -0.1)])
def test_margin_either_side_of_zero_is_read_with_its_sign(tmp_path, vds_less_vdsat, margin):
    write_log(tmp_path / "run.log", margins={"high": vds_less_vdsat, "low": 0.12})
    write_cells(tmp_path / "cells.spice")
    result = measure.headroom(measure.operating_points(tmp_path / "run.log", "xr"),
                              measure.device_table(tmp_path / "cells.spice", "epb_cml2cmos_1"),
                              ("AP", "AN", "VBL", "VBP", "MA"), ("OUT",))
    assert result["margin_mv"] == pytest.approx(margin, abs=1e-6)


def test_output_device_is_excluded_whichever_diffusion_is_named_drain(tmp_path):
    # an extracted netlist may name the output as the source
    devices = DEVICES[:3] + (("XMCB0", "FB", "VBP", "OUT"), DEVICES[4])
    write_cells(tmp_path / "cells.spice", devices)
    write_log(tmp_path / "run.log")
    result = measure.headroom(measure.operating_points(tmp_path / "run.log", "xr"),
                              measure.device_table(tmp_path / "cells.spice", "epb_cml2cmos_1"),
                              ("AP", "AN", "VBL", "VBP", "MA"), ("OUT",))
    reasons = {(name, reason) for _, name, reason in result["excluded"]}
    assert ("xmcb0", "drain on a rail-to-rail output") in reasons
    assert ("xmpb0", "pair side under 5 % of the pair current") in reasons
    assert ("xmpa0", "pair side under 5 % of the pair current") in reasons


def test_a_pair_side_is_judged_by_its_whole_current(tmp_path):
    # twelve fingers a side: each carries under 5 % of the pair, the side carries half of it
    fingers = tuple((f"XMPA{k}", "FA", "AP", "TAIL") for k in range(12))
    fingers += tuple((f"XMPB{k}", "FB", "AN", "TAIL") for k in range(12))
    devices = fingers + DEVICES[2:]
    write_cells(tmp_path / "cells.spice", devices)
    names = [name.lower() for name, *_ in devices]
    lines = ["epb_state balanced"]
    vds = [0.3 if name == "xmpa3" else 0.6 for name in names]
    ids = [1e-6 if name.startswith("xmp") else 12e-6 for name in names]
    lines += show_block(names, vds, [0.2] * len(names), ids)
    (tmp_path / "run.log").write_text("\n".join(lines) + "\n")
    result = measure.headroom(measure.operating_points(tmp_path / "run.log", "xr"),
                              measure.device_table(tmp_path / "cells.spice", "epb_cml2cmos_1"),
                              ("AP", "AN", "VBL", "VBP", "MA"), ())
    assert result["excluded"] == []
    assert (result["device"], result["margin_mv"]) == ("xmpa3", pytest.approx(50))


def test_a_pair_side_just_under_5_percent_is_excluded(tmp_path):
    devices = DEVICES
    write_cells(tmp_path / "cells.spice", devices)
    names = [name.lower() for name, *_ in devices]
    for share, excluded in ((0.049, True), (0.051, False)):
        ids = {"xmpa0": share * 100e-6, "xmpb0": (1 - share) * 100e-6}
        lines = ["epb_state high"] + show_block(names, [0.3 if n == "xmpa0" else 0.6 for n in names],
                                                [0.2] * len(names), [ids.get(n, 50e-6) for n in names])
        (tmp_path / "run.log").write_text("\n".join(lines) + "\n")
        result = measure.headroom(measure.operating_points(tmp_path / "run.log", "xr"),
                                  measure.device_table(tmp_path / "cells.spice", "epb_cml2cmos_1"),
                                  ("AP", "AN", "VBL", "VBP", "MA"), ())
        assert (("high", "xmpa0", "pair side under 5 % of the pair current") in result["excluded"]) == excluded
        assert (result["device"] == "xmpa0") != excluded


# static levels

@pytest.mark.parametrize("high,low,expected", [(1.09, 0.0, 9.17), (1.07, 0.0, 10.83),
                                               (VDD, 0.119, 9.92), (VDD, 0.121, 10.08),
                                               (0.0, VDD, 100.0)])
def test_rail_distance(high, low, expected):
    found = measure.rail_distance({"y_high_v": high, "y_low_v": low}, VDD)
    assert found == pytest.approx(expected, abs=0.01)
    assert (found > 10) == (expected > 10)


def test_rail_distance_a_nanovolt_past_the_rail_reads_zero():
    assert measure.rail_distance({"y_high_v": VDD + 1e-9, "y_low_v": -1e-9}, VDD) == 0.0


@pytest.mark.parametrize("levels,state", [({"y_high_v": VDD + 2e-3, "y_low_v": 0.0}, "high"),
                                          ({"y_high_v": VDD, "y_low_v": -2e-3}, "low"),
                                          ({"y_high_v": VDD + 0.3, "y_low_v": -0.2}, "high")])
def test_rail_distance_far_past_a_rail_fails(levels, state):
    with pytest.raises(MeasureError, match=f"Y {state} is .* past its rail"):
        measure.rail_distance(levels, VDD)


def test_rail_distance_needs_a_supply():
    with pytest.raises(MeasureError, match="not a positive voltage"):
        measure.rail_distance({"y_high_v": 1.0, "y_low_v": 0.0}, 0.0)


def test_inverted_static_output_fails_the_rail_row(tmp_path):
    write_run(tmp_path, PATTERN)
    write_cells(tmp_path / "cells.spice")
    write_log(tmp_path / "run.log", levels={"balanced": 0.6, "high": 0.0, "low": VDD})
    figures = receiver(tmp_path)
    assert figures["rail_pct"] == pytest.approx(100)


@pytest.mark.parametrize("tails,greatest", [((150.0, 420.0), 420.0), ((420.0, 150.0), 420.0)])
def test_tail_current_of_every_state_is_printed(tmp_path, tails, greatest):
    write_run(tmp_path, PATTERN)
    write_cells(tmp_path / "cells.spice")
    write_log(tmp_path / "run.log", tails={"balanced": 190.0, "high": tails[0], "low": tails[1]})
    figures = receiver(tmp_path)
    assert figures["tail_ua"] == greatest
    lines = measure.receiver_lines(figures)
    assert [line for line in lines if line.startswith("tail_ua")] == [
        "tail_ua = 190", f"tail_ua = {tails[0]:g}", f"tail_ua = {tails[1]:g}"]


# the show blocks of a real run (tests/cases/rx/show.txt, an excerpt of a tt run at 150 mV)

def test_operating_points_of_a_real_log(root):
    states = measure.operating_points(root / "tests" / "cases" / "rx" / "show.txt", "xr")
    assert list(states) == ["balanced", "high"]
    balanced = states["balanced"]
    assert set(balanced) == {"xmcb1", "xmcb0", "xmt27", "xmpa2", "xmpa1", "xmpa0"}
    assert balanced["xmt27"] == {"vds": 0.486769, "vdss": 0.162532, "ids": 6.12507e-06}
    assert states["high"]["xmpa0"]["ids"] == 2.43774e-05
    # the chain's devices belong to another instance, the feeds print no numbers
    assert not any(name.startswith(("xmp1", "xrf")) for name in balanced)


def test_names_cut_by_show_keep_the_device(tmp_path):
    # show prints 21 characters: n.xr.xmcb1.nsg13_lv_p
    path = tmp_path / "run.log"
    path.write_text("\n".join(["epb_state balanced", *show_block(["xmcb1", "xmvm10"], [0.4, 0.5], [0.2, 0.2],
                                                                      [1e-6, 2e-6])]))
    states = measure.operating_points(path, "xr")
    assert states["balanced"]["xmvm10"]["vds"] == 0.5


def test_name_cut_inside_the_device_fails(tmp_path):
    path = tmp_path / "run.log"
    path.write_text("\n".join(["epb_state balanced", *show_block(["xmreplicadiode10"], [0.4], [0.2], [1e-6])]))
    with pytest.raises(MeasureError, match="cut inside the device's own name"):
        measure.operating_points(path, "xr")


def test_resistor_block_is_ignored_but_a_garbled_mos_value_fails(tmp_path):
    path = tmp_path / "run.log"
    block = show_block(["xmt0"], [0.4], [0.2], [1e-6])
    resistor = show_block(["xrf0"], [0.4], [0.2], [1e-6], kind="r3_cmc")
    resistor[3:6] = ["        vds ?????????", "       vdss ?????????", "        ids ?????????"]
    path.write_text("\n".join(["epb_state balanced", *resistor, *block]))
    assert list(measure.operating_points(path, "xr")["balanced"]) == ["xmt0"]
    block[3] = "        vds ?????????"
    path.write_text("\n".join(["epb_state balanced", *block]))
    with pytest.raises(MeasureError, match="'\\?\\?\\?\\?\\?\\?\\?\\?\\?' is not a number"):
        measure.operating_points(path, "xr")


@pytest.mark.parametrize("change,message", [
    (lambda text: text.replace("epb_state high", "epb_state balanced"), "garbled or repeated"),
    (lambda text: text.replace("epb_state low", "epb_state low extra"), "garbled or repeated"),
    (lambda text: text.replace("0.5 0.5 0.5", "0.5 0.5", 1), "2 values for 3 devices"),
    (lambda text: text.replace("epb_state low", "epb_state later"), "not of balanced, high, low"),
    (lambda text: text.replace("tail_high_ua = 191", "tail_high_ua = lots"), "not a number"),
    (lambda text: text.replace("y_low_v = 0\n", ""), "no line for y_low_v"),
    (lambda text: text + "y_high_v = 1.2\n", "y_high_v is printed twice"),
    (lambda text: text.replace("y_high_v = 1.2", "y_high_v = nan"), "y_high_v is not finite"),
])
def test_garbled_log(run, change, message):
    path = run / "run.log"
    path.write_text(change(path.read_text()))
    with pytest.raises(MeasureError, match=message):
        receiver(run)


def test_device_missing_from_a_state(run):
    path = run / "run.log"
    lines = path.read_text().splitlines()
    # drop the second show block of the low state
    start = max(index for index, line in enumerate(lines) if "n.xr.xmcb0" in line) - 1
    del lines[start:start + 7]
    path.write_text("\n".join(lines))
    with pytest.raises(MeasureError, match="state low: no operating point of xmcb0, xmma0"):
        receiver(run)


@pytest.mark.parametrize("text,message", [
    (".subckt epb_bias_1 VBN VDD VSS\n.ends\n", "no subcircuit epb_cml2cmos_1"),
    (".subckt epb_cml2cmos_1 Y AP AN VBN VDD VSS VSST\nXR0 VDD Y VDD rhigh w=1u l=1u\n.ends\n",
     "holds no MOS device"),
])
def test_garbled_netlist(run, text, message):
    (run / "cells.spice").write_text(text)
    with pytest.raises(MeasureError, match=message):
        receiver(run)


# command line as signoff's post step

def post(folder, root, **more):
    env = {"PATH": "/usr/bin:/bin", "SIGNOFF_DIR": str(folder), "SIGNOFF_VDD": str(VDD), **more}
    return subprocess.run([sys.executable, "-m", "epb.measure", "rx", "--marks", str(folder / "marks.json")],
                          cwd=root, env=env, capture_output=True, text=True)


def test_post_step(run, root):
    write_log(run / "run.log", margins={"high": 0.1})
    done = post(run, root)
    assert done.returncode == 0, done.stderr
    figures, plain = {}, []
    for line in done.stdout.splitlines():
        match = benches.FIGURE.match(line)
        if match:
            figures.setdefault(match.group(1), []).append(float(match.group(2)))
        else:
            plain.append(line)
    assert figures["tail_ua"] == [190.0, 191.0, 189.0]
    for name in ("rx_delay_ps", "dcd_pct", "errors", "margin_mv", "y_high_v", "y_low_v", "rail_pct"):
        assert len(figures[name]) == 1, name
    assert figures["margin_mv"] == [pytest.approx(50)]
    assert plain[0] == "worst margin at xmt0 high"
    # OUT and OUTB are held near the restoring inverters' threshold, so no output device
    # is left out by default
    assert not any("rail-to-rail" in line for line in plain)
    # plain lines can be read neither as a figure nor as an error
    assert all("=" not in line and not line.lower().startswith(("error", "fatal")) for line in plain)


@pytest.mark.parametrize("name", ["rx_wave.txt", "run.log", "cells.spice", "marks.json"])
def test_post_step_with_a_missing_file(run, root, name):
    (run / name).unlink()
    done = post(run, root)
    assert done.returncode == 1
    assert done.stdout == ""
    assert f"{name}: no such file" in done.stderr


def test_post_step_with_a_garbled_wave(run, root):
    path = run / "rx_wave.txt"
    lines = path.read_text().splitlines()
    lines[7] = lines[7].replace("e", "x", 1)
    path.write_text("\n".join(lines))
    done = post(run, root)
    assert done.returncode == 1 and done.stdout == ""
    assert "line 8 has an unreadable number" in done.stderr


def test_post_step_without_signoff_settings(run, capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    assert measure.main(["rx", "--vdd", "1.2"]) == 1
    assert "SIGNOFF_DIR is not set" in capsys.readouterr().err
    assert measure.main(["rx", "--wave", str(run / "rx_wave.txt"), "--log", str(run / "run.log"),
                         "--cells", str(run / "cells.spice"), "--marks", str(run / "marks.json")]) == 1
    assert "SIGNOFF_VDD is not set" in capsys.readouterr().err


# slowest edge over the whole record

def square(times, edges, low=-1.0, high=1.0):
    """A wave that starts low and toggles at each edge time."""
    values = []
    for t in times:
        level = sum(1 for edge in edges if edge <= t) % 2
        values.append(high if level else low)
    return values


def test_slowest_edge_anywhere_in_the_record():
    times = [k * 1e-12 for k in range(0, 8001)]
    inputs = [1e-9, 2e-9, 3e-9, 4e-9, 5e-9, 6e-9]
    outputs = [edge + 0.3e-9 for edge in inputs]
    outputs[4] = inputs[4] + 0.61e-9
    found = measure.paired_delays(times, square(times, inputs), square(times, outputs, 0.0, VDD),
                                  VDD / 2, 0.5e-9, 7e-9, open_end=True)
    assert found["worst_ps"] == pytest.approx(610, abs=2)


def test_an_edge_the_output_never_follows_counts_to_the_end():
    times = [k * 1e-12 for k in range(0, 8001)]
    inputs = [1e-9, 2e-9, 3e-9, 4e-9]
    outputs = [edge + 0.3e-9 for edge in inputs[:3]]
    x, y = square(times, inputs), square(times, outputs, 0.0, VDD)
    with pytest.raises(MeasureError, match="no output crossing"):
        measure.paired_delays(times, x, y, VDD / 2, 0.5e-9, 7e-9)
    found = measure.paired_delays(times, x, y, VDD / 2, 0.5e-9, 7e-9, open_end=True)
    assert found["worst_ps"] == pytest.approx(4000, abs=2)

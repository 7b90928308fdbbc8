"""Second opinion on the receiver's delay table, on the schematic netlists."""

import shutil
from concurrent.futures import ThreadPoolExecutor

import pytest

from epb import characterise, cml, corners, measure, ngspice, rx
from epb.kit import kit_root

from test_22_receiver import receiver_cell

CORNER = "fast_1p32V_m40C"
SLEW = 0.16
LOAD = 0.005
BAND = 0.02


def netlists(root, folder):
    """The schematic receiver written where an extracted one would be, beside the bias cell's."""
    folder.mkdir()
    receiver = folder / "epb_cml2cmos_1.spice"
    receiver.write_text(cml.subckt("epb_cml2cmos_1", rx.PORTS, rx.receiver_devices(),
                                   "CML-to-CMOS receiver", "tests"))
    bias = folder / "epb_bias_1.spice"
    shutil.copy(root / "spice" / "epb_bias_1.spice", bias)
    return [receiver, bias]


def plain_deck(corner, paths):
    """One receiver, a 1 ps step and the default integration, the waveform written out."""
    vdd = corner.vdd
    low, high = characterise.rx_levels(vdd)
    ramp = SLEW / 0.6
    rise, fall = 0.5, 0.5 + ramp + 1.2
    stop = fall + ramp + 1.2
    wire = f"pwl(0 {low} {rise}n {low} {rise + ramp}n {high} {fall}n {high} {fall + ramp}n {low})"
    complement = f"pwl(0 {high} {rise}n {high} {rise + ramp}n {low} {fall}n {low} {fall + ramp}n {high})"
    lines = ngspice.preamble("rx second opinion", corner.model_lines(kit_root()), corner.temp, paths)
    lines += [f"vdd vdd 0 {vdd}", f"vbias vdd_bias 0 {vdd}", "xbias vbn vdd_bias 0 epb_bias_1",
              f"vap ap 0 {wire}", f"van an 0 {complement}",
              "x0 y ap an vbn vdd 0 0 epb_cml2cmos_1", f"cl y 0 {LOAD}p",
              ".nodeset v(vbn)=0.5", ".option noopiter",
              ".control", "set wr_singlescale", "set wr_vecnames", f"tran 1p {stop:.4f}n 0 1p",
              "wrdata wave.txt v(ap) v(an) v(y)", ".endc", ".end", ""]
    return "\n".join(lines), (rise, fall)


def crossing(times, values, level, after, rising):
    """First time after `after` at which values pass level in the given sense."""
    for (t0, v0), (t1, v1) in zip(zip(times, values), zip(times[1:], values[1:])):
        if t1 <= after:
            continue
        if (v0 < level <= v1) if rising else (v0 > level >= v1):
            return t0 + (level - v0) / (v1 - v0) * (t1 - t0)
    raise AssertionError(f"no {'rising' if rising else 'falling'} crossing of {level} after {after}")


def test_delay_against_a_plain_transient(root, tmp_path):
    corner = corners.by_name(CORNER, corners.load(root=root))
    paths = netlists(root, tmp_path / "extracted")
    cell = receiver_cell()
    runs = characterise.rx_jobs(cell, "epb_bias_1", paths, corner, tmp_path / "char", ("AP", "AN"), "Y",
                                True, "VBN", slews=(SLEW,), loads=(LOAD,), point=(0, 0))
    deck, (rise_ns, fall_ns) = plain_deck(corner, paths)
    runs.append((deck, tmp_path / "plain", []))
    with ThreadPoolExecutor(max_workers=2) as pool:
        results = list(pool.map(lambda run: ngspice.run(*run), runs))
    arcs = characterise.reduce_rx(cell.name, corner, (SLEW,), (LOAD,), ("AP", "AN"), "Y", True, "VBN",
                                  results[:1], (0, 0)).outputs["Y"]

    wave = measure.read_wave(tmp_path / "plain" / "wave.txt", ["time", "v(ap)", "v(an)", "v(y)"])
    times = wave["time"]
    difference = [p - n for p, n in zip(wave["v(ap)"], wave["v(an)"])]
    up = crossing(times, difference, 0.0, rise_ns * 1e-9, True)
    down = crossing(times, difference, 0.0, fall_ns * 1e-9, False)
    rise = (crossing(times, wave["v(y)"], corner.vdd / 2, up, True) - up) * 1e9
    fall = (crossing(times, wave["v(y)"], corner.vdd / 2, down, False) - down) * 1e9

    # at this corner the edges differ by more than twice the band, so a swap shows
    assert abs(rise - fall) > 2 * BAND * max(rise, fall)
    assert arcs.cell_rise[0][0] == pytest.approx(rise, rel=BAND)
    assert arcs.cell_fall[0][0] == pytest.approx(fall, rel=BAND)

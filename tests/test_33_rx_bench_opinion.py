"""Second opinions on the receiver's figures, on the schematic netlists."""

import os
import re
from concurrent.futures import ThreadPoolExecutor

import pytest

from epb import benches, measure, rx, rxbench
from epb.benches import Point
from epb.kit import kit_root

MODELS = kit_root() / "libs.tech" / "ngspice" / "models"


@pytest.fixture(scope="module")
def corners(root):
    return benches.bridge_corners(root / benches.BRIDGE_LIMITS)


def point(corners, name, res="typ", seed=None):
    return Point(benches.corner_named(name, corners), res, seed)


# duty cycle from the mean of RX_Y

def edge_area(times, y, vdd, boundary, rising):
    """Area of y less an ideal step at its own 50 % crossing, over 200 ps each side."""
    sense = 1 if rising else -1
    found = [when for when, direction in measure.crossings(times, y, [vdd / 2] * len(times), boundary,
                                                            boundary + 1.5e-9) if direction == sense]
    assert found, f"no {'rising' if rising else 'falling'} edge after {boundary:g} s"
    crossing = found[0]
    start, stop = crossing - 200e-12, crossing + 200e-12
    area = measure._mean(times, y, start, stop) * (stop - start)
    step = vdd * (stop - crossing) if rising else vdd * (crossing - start)
    return area - step


def test_duty_cycle_from_the_mean_of_the_output(corners, tmp_path):
    here = point(corners, "typ_1p20V_25C")
    vdd = here.corner.vdd
    figures = rxbench.run_rx(here, 0.15, tmp_path / "rx")
    wave = measure.read_wave(tmp_path / "rx" / "rx_wave.txt", ["time", "v(rx_y)"])
    times, y = wave["time"], wave["v(rx_y)"]

    # The mean of RX_Y over whole periods gives the duty cycle only once the areas of
    # the two edge shapes are taken out. They are read on the lone edges that start the
    # runs of 20, outside the 1010 window that dcd_pct reads.
    pattern = benches.tx_pattern()
    runs_at = pattern["alternating"][1]
    rise = edge_area(times, y, vdd, pattern["starts_ns"][runs_at] * 1e-9, True)
    fall = edge_area(times, y, vdd, pattern["starts_ns"][runs_at + benches.RUN_BITS] * 1e-9, False)

    marks = rxbench.rx_marks()
    start, stop = marks["alternating"]
    period = marks["period"]
    latency = figures["rx_delay_ps"] * 1e-12
    start += period + latency
    count = int((stop + latency - start) / period)
    mean = measure._mean(times, y, start, start + count * period)
    duty_pct = ((mean * period - rise - fall) / (vdd * period) - 0.5) * 100

    assert count >= 6
    assert duty_pct == pytest.approx(figures["dcd_pct"], abs=0.05)


# tail current at VSST against the tails' own drain currents (DR19)

@pytest.mark.parametrize("name", ["fast_1p32V_m40C", "slow_1p08V_125C"])
def test_tail_current_against_the_tail_devices(name, corners, tmp_path):
    here = point(corners, name, "bcs")
    values = rxbench.run_static(here, 0.15, tmp_path / here.label)
    tails = [device for device, nets in values["devices"].items() if "vsst" in (nets["drain"], nets["source"])]

    # every tail finger and the replica's tail, and nothing else
    sizes = rx.DEFAULT
    assert len(tails) == sizes.tail_fingers + sizes.replica_tail_fingers
    for state in rxbench.STATES:
        summed = sum(abs(values["states"][state][device]["ids"]) for device in tails) * 1e6
        assert values[f"tail_{state}_ua"] == pytest.approx(summed, rel=2e-3), state


# input offset against a Pelgrom sum

def mismatch_coefficients():
    """MOS coefficients from sg13g2_moslv_mismatch.lib (the '* ngspice mismatch parameters'
    block that section mos_tt_mismatch of cornerMOSlv.lib includes) and the rhigh ones from
    the model card rmod_rhigh in resistors_mod_mismatch.lib (section res_typ_mismatch of
    cornerRES.lib). delvto and factuo are drawn with a sigma of the coefficient over the
    square root of W L in um2, w and l with an absolute sigma in m. r3_cmc scales rsh by
    smm_rsh % over the root of Leff Weff, Weff by smm_w over the root of Leff and Leff by
    smm_l over the root of Weff (um)."""
    mos = dict(re.findall(r"(?m)^\.param sg13g2_lv_(\w+)_mm\s*=\s*(\S+)", (MODELS / "sg13g2_moslv_mismatch.lib").read_text()))
    card = (MODELS / "resistors_mod_mismatch.lib").read_text()
    card = card[card.index(".model rmod_rhigh"):]
    res = dict(re.findall(r"(?m)^\+(smm_\w+)=(\S+)", card[:card.index(".ends")]))
    return {key: float(value) for key, value in mos.items()}, {key: float(value) for key, value in res.items()}


def group_sigma(kind, count, w, l, gm, ids, mos):
    """Sigma of the drain current of count equal fingers in parallel (A)."""
    area = w * l
    vt = mos[f"{kind}_delvto"] / (area * count) ** 0.5
    beta = ((mos[f"{kind}_factuo"] ** 2 / area + (mos[f"{kind}_dw"] * 1e6 / w) ** 2
             + (mos[f"{kind}_dl"] * 1e6 / l) ** 2) / count) ** 0.5
    return ((gm * vt) ** 2 + (ids * beta) ** 2) ** 0.5


def feed_sigma(sizes, res):
    """Relative sigma of one feed, feed_units rhigh units in parallel, on the body only."""
    weff, leff = sizes.feed_w - 0.04, sizes.feed_l
    unit = ((res["smm_rsh"] / 100) ** 2 / (weff * leff) + (res["smm_w"] / leff ** 0.5 / weff) ** 2
            + (res["smm_l"] / weff ** 0.5 / leff) ** 2) ** 0.5
    return unit / sizes.feed_units ** 0.5


def opinion_deck():
    lines = benches.header_lines("rx balanced operating point with gm, for the offset budget")
    lines += rxbench.circuit_lines()
    lines += [".control", "op", f'echo "{measure.STATE} balanced"', "show n : vds vdss ids gm",
              "let feed_a_v = v(xr.fa)", "let feed_b_v = v(xr.fb)", 'echo "feed_a_v = $&feed_a_v"',
              'echo "feed_b_v = $&feed_b_v"', ".endc"]
    return benches.deck_text(lines)


def pelgrom_offset_mv(here, folder):
    """Input-referred offset sigma from the pair, the feeds, the cascodes and the mirror on
    the side of OUT, whose currents meet at OUT. The pair's difference current reaches
    OUT at half weight, so every other current error counts at 2 / gp and a feed's at
    1 / gp once the feed node's own move (through the cascodes' gm) is taken out. The
    other output's mirror and the restoring inverters act only through the weak
    cross-coupled pair and are left out."""
    sizes = rx.DEFAULT
    text = rxbench.with_swing(opinion_deck(), 0.15)
    values = benches.run_deck(text, here, folder, rxbench.schematic_netlist(sizes), ["feed_a_v"])
    points = measure.operating_points(folder / "run.log", rxbench.INSTANCE)["balanced"]
    mos, res = mismatch_coefficients()

    def group(prefix, count):
        names = [f"{prefix}{i}" for i in range(count)]
        return (sum(abs(points[name]["gm"]) for name in names), sum(abs(points[name]["ids"]) for name in names))

    gp, ip = group("xmpa", sizes.pair_fingers)
    terms = {"pair": 2 * (group_sigma("nmos", sizes.pair_fingers, sizes.pair_w, sizes.pair_l, gp, ip, mos) / gp) ** 2}

    # feeds: VDD to FA carries the pair's and both cascodes' currents
    cascodes = {name: group(name, sizes.cascode_fingers) for name in ("xmcb", "xmdb", "xmca", "xmda")}
    feed_current = ip + cascodes["xmca"][1] + cascodes["xmda"][1]
    resistance = (here.corner.vdd - values["feed_a_v"]) / feed_current
    conductance = cascodes["xmca"][0] + cascodes["xmda"][0]
    moved = feed_current * feed_sigma(sizes, res) / (1 + 1 / (conductance * resistance))
    terms["feeds"] = 2 * (moved / gp) ** 2

    # cascodes: an error in one of the two on a feed node is shared with the other
    cascode_terms = 0.0
    for own, other in (("xmcb", "xmdb"), ("xmdb", "xmcb"), ("xmca", "xmda"), ("xmda", "xmca")):
        gm, ids = cascodes[own]
        share = cascodes["xmcb" if own in ("xmcb", "xmdb") else "xmca"][0]
        total = cascodes[own][0] + cascodes[other][0] + 1 / resistance
        weight = (cascodes[other][0] + 1 / resistance) / total if own in ("xmcb", "xmca") else share / total
        sigma = group_sigma("pmos", sizes.cascode_fingers, sizes.cascode_w, sizes.cascode_l, gm, ids, mos)
        cascode_terms += (2 * weight * sigma / gp) ** 2
    terms["cascodes"] = cascode_terms

    mirror_terms = 0.0
    for name in ("xmma", "xmmo"):
        gm, ids = group(name, sizes.mirror_fingers)
        sigma = group_sigma("nmos", sizes.mirror_fingers, sizes.mirror_w, sizes.mirror_l, gm, ids, mos)
        mirror_terms += (2 * sigma / gp) ** 2
    terms["mirrors"] = mirror_terms
    return sum(terms.values()) ** 0.5 * 1e3, {name: value ** 0.5 * 1e3 for name, value in terms.items()}


# The sum leaves out the restoring inverters, the cross-coupled pair and the VBP replica.
def test_offset_against_a_pelgrom_sum(corners, tmp_path):
    here = point(corners, "typ_1p20V_25C")
    hand, terms = pelgrom_offset_mv(here, tmp_path / "op")

    seeds = range(1, 31)
    with ThreadPoolExecutor(max_workers=len(os.sched_getaffinity(0)) or 1) as pool:
        runs = [pool.submit(rxbench.run_offset, point(corners, "typ_1p20V_25C", seed=seed), tmp_path / f"s{seed}")
                for seed in seeds]
        offsets = [run.result()["input_offset_mv"] for run in runs]
    mean, sigma = rxbench.spread(offsets)
    print(f"hand {hand:.2f} mV from {terms}; simulated sigma {sigma:.2f} mV, mean {mean:+.2f} mV")

    assert 0.7 < sigma / hand < 1.4

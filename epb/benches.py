"""Transmitter and bias benches: deck writer, schematic runner and the corner study.

The decks in benches/ are plain ngspice decks that signoff runs on extracted netlists. The
same decks run here on the schematic netlists of epb.cml, at every bridge corner and every
resistor corner of the kit, with the model lines that signoff would give them.
"""

import argparse
import json
import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from . import cml, measure, ngspice, rx, views
from .catalogue import describe
from . import corners as kit_corners
from .corners import Corner, CornerError
from .kit import KIT, kit_root

GENERATOR = "python3 -m epb.benches decks"
BRIDGE_LIMITS = Path("signoff/epb_bridge.limits.toml")
RESISTOR_CORNERS = ("typ", "bcs", "wcs")
DRIVER = "epb_inv_2"

# bit pattern of the tx bench
UNIT_NS = 0.5
EDGE_PS = 30.0
LEAD_BITS = 8
ALTERNATING_BITS = 16
RUN_BITS = 20
WIRE_FF = 30.0

# Step cap of the tx and mc_tx decks. Against 5 ps on the extracted cells at the twelve
# corners it moved tx_delay by 0.16 ps and tx_dcd by 0.02 % at most, and took half the time.
TX_MAX_STEP_PS = 10.0

# the receiver whose input loads the wires, beside the wire capacitance
RECEIVER = "epb_cml2cmos_1"

# The Monte Carlo deck stands in for the receiver with a capacitor a wire no smaller than
# the receiver's Liberty input on either pin, because the extracted receiver makes each of
# its 60 samples about three times slower. The nominal tx bench carries the receiver itself.
MC_RECEIVER_FF = 10.0

# step and start-up runs
STEP_MV = 30.0
STEP_AT_NS = 100.0
STEP_STOP_NS = 400.0
RAMP_US = 10.0
START_STOP_US = 14.0
STEP_BAND = 0.1
START_BAND = 0.02

# The rhigh models can give a singular matrix on the first direct Newton step of the
# operating point, so the decks go straight to gmin stepping from a guess of VBN.
NODESET = ".nodeset v(vbn)=0.5\n.option noopiter"

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)")


class BenchError(Exception):
    pass


@dataclass(frozen=True)
class Point:
    corner: Corner
    res: str = "typ"
    seed: int = None

    @property
    def label(self):
        seed = f"_s{self.seed}" if self.seed is not None else ""
        return f"{self.corner.name}_res_{self.res}{seed}"


def bridge_corners(path=BRIDGE_LIMITS):
    return kit_corners.load(path)


def corner_named(name, corners):
    for corner in corners:
        if corner.name == name:
            return corner
    raise CornerError(f"unknown corner '{name}'")


# patterns

def prbs7(seed=0x7F):
    """One pass of x^7 + x^6 + 1 from an all-ones register."""
    state, bits = seed, []
    for _ in range(127):
        new = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | new) & 0x7F
        bits.append(new)
    return bits


def tx_pattern(run_bits=RUN_BITS):
    """Bits at A with their start times in ns, and the marks the measurements need.

    Without the runs (run_bits 0), high_at and low_at fall at the ends of the last one
    and the last zero of 1010."""
    lead = [0] * LEAD_BITS
    alternating = [1, 0] * (ALTERNATING_BITS // 2)
    runs = [1] * run_bits + [0] * run_bits
    sequence = prbs7()
    bits = lead + alternating + runs + sequence + [0]
    starts = [i * UNIT_NS for i in range(len(bits) + 1)]
    first = LEAD_BITS
    runs_at = first + ALTERNATING_BITS
    prbs_at = runs_at + 2 * run_bits
    return {
        "bits": bits,
        "starts_ns": starts,
        "measured": (first, prbs_at + len(sequence)),
        "alternating": (first, runs_at),
        "high_at_ns": starts[runs_at + run_bits if run_bits else runs_at - 1],
        "low_at_ns": starts[prbs_at],
        "stop_ns": starts[-1],
    }


def pwl(bits, starts_ns, high, invert=False, edge_ps=EDGE_PS, low="0"):
    """Source whose 50 % points fall exactly on the bit boundaries."""
    half = edge_ps / 2000
    level = lambda bit: high if bool(bit) != invert else low
    points = [f"0 {level(bits[0])}"]
    for k in range(1, len(bits)):
        if bits[k] != bits[k - 1]:
            t = starts_ns[k]
            points.append(f"{t - half:.4f}n {level(bits[k - 1])}")
            points.append(f"{t + half:.4f}n {level(bits[k])}")
    return "pwl(" + " ".join(points) + ")"


# decks

def deck_text(lines):
    return "\n".join(lines + ["", ".end", ""])


def header_lines(title):
    return [f"* {title}",
            f"* written by epb ({GENERATOR}), do not edit",
            "* signoff or epb.benches supply the models, .temp, .param vdd and the cells"]


def tx_deck(sizes=cml.DEFAULT, receiver_ff=None):
    """The tx bench; receiver_ff puts a capacitor per wire in place of the receiver."""
    pattern = tx_pattern()
    stop = pattern["stop_ns"]
    lines = header_lines("tx bench: epb_cmos2cml_1 with epb_bias_1, 1010, runs of 20 and PRBS7 at 2 Gb/s")
    lines += [
        "",
        "* supplies; the transmitter's own source reads its tail current",
        "vtx vdd_tx 0 {vdd}",
        "vbias vdd_bias 0 {vdd}",
        "vdrv vdd_drv 0 {vdd}",
        "",
        "* data through a leaf inverter, so A has a real edge",
        f"vdata d 0 {pwl(pattern['bits'], pattern['starts_ns'], '{vdd}', invert=True)}",
        f"Xdrv a d vdd_drv 0 {DRIVER}",
        "",
        "XB vbn vdd_bias 0 epb_bias_1",
        "XT yp yn a vbn vdd_tx 0 epb_cmos2cml_1",
        NODESET,
        "",
        *load_lines(receiver_ff),
        "",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran 2p {stop:.3f}n 0 {TX_MAX_STEP_PS:g}p",
        *tail_lines("vtx", pattern["high_at_ns"], pattern["low_at_ns"]),
        f"meas tran vbn_end find v(vbn) at={pattern['low_at_ns']:.3f}n",
        "let vbn_v = vbn_end",
        'echo "vbn_v = $&vbn_v"',
        "wrdata tx_wave.txt v(a) v(yp) v(yn)",
        ".endc"]
    return deck_text(lines)


def load_lines(receiver_ff=None):
    if receiver_ff is not None:
        return ["* wire and a stand-in for the receiver's input on each output",
                f"cwp yp 0 {WIRE_FF + receiver_ff:g}f",
                f"cwn yn 0 {WIRE_FF + receiver_ff:g}f"]
    return ["* wire on each output, and a receiver on the same VBN across both",
            f"cwp yp 0 {WIRE_FF:g}f",
            f"cwn yn 0 {WIRE_FF:g}f",
            "vrx vdd_rx 0 {vdd}",
            f"XR ry yp yn vbn vdd_rx 0 0 {RECEIVER}"]


def tail_lines(source, high_at_ns, low_at_ns):
    """The supply current of each settled state, one tail_ua line each, so that every
    state is judged (a supplying source's current is negative)."""
    lines = []
    for state, at in (("high", high_at_ns), ("low", low_at_ns)):
        lines += [f"meas tran itx_{state} avg i({source}) from={at - 1:.3f}n to={at:.3f}n",
                  f"let tail_{state}_ua = -1e6 * itx_{state}",
                  f'echo "tail_ua = $&tail_{state}_ua"']
    return lines


def tx_marks(sizes=cml.DEFAULT, run_bits=RUN_BITS):
    pattern = tx_pattern(run_bits)
    first, last = pattern["measured"]
    ns = 1e-9
    return {
        "bits": pattern["bits"][first:last],
        "starts": [t * ns for t in pattern["starts_ns"][first:last + 1]],
        "high_at": pattern["high_at_ns"] * ns,
        "low_at": pattern["low_at_ns"] * ns,
        "alternating": [pattern["starts_ns"][i] * ns for i in pattern["alternating"]],
        "period": 2 * UNIT_NS * ns,
    }


SENTINEL_NMOS_UA = 10
SENTINEL_RES_UA = 20
# an rppd pair small enough that its spread stays well clear of the 0.5 mV floor
SENTINEL_RESISTOR = ("rppd", 0.5, 10.0)


def sentinels():
    """Two equal NMOS diodes and two equal rppd units at equal currents."""
    model, w, l = SENTINEL_RESISTOR
    return [
        "* mismatch sentinels",
        "vsen vdd_sen 0 {vdd}",
        f"isn0 vdd_sen sn0 {SENTINEL_NMOS_UA}u",
        f"isn1 vdd_sen sn1 {SENTINEL_NMOS_UA}u",
        "Xsn0 sn0 sn0 0 0 sg13_lv_nmos w=1u l=0.13u",
        "Xsn1 sn1 sn1 0 0 sg13_lv_nmos w=1u l=0.13u",
        f"isr0 vdd_sen sr0 {SENTINEL_RES_UA}u",
        f"isr1 vdd_sen sr1 {SENTINEL_RES_UA}u",
        f"Xsr0 sr0 0 0 {model} w={w:g}u l={l:g}u",
        f"Xsr1 sr1 0 0 {model} w={w:g}u l={l:g}u",
        ".nodeset v(sn0)=0.5 v(sn1)=0.5",
    ]


def mismatch_lines():
    """The mismatch sections and both sentinels, for a deck's netlist part."""
    return [
        "* mismatch sections; signoff and epb.benches put in those of the corner",
        ".lib cornerMOSlv.lib mos_tt_mismatch",
        ".lib cornerRES.lib res_typ_mismatch",
        "",
        *sentinels(),
        ""]


# control lines that print both sentinels' differences
SENTINEL_LINES = [
    "meas tran sn_dv find v(sn0) at=1n",
    "meas tran sn_dv1 find v(sn1) at=1n",
    "meas tran sr_dv find v(sr0) at=1n",
    "meas tran sr_dv1 find v(sr1) at=1n",
    "let sentinel_mv = 1e3 * (sn_dv - sn_dv1)",
    "let sentinel_res_mv = 1e3 * (sr_dv - sr_dv1)",
    'echo "sentinel_mv = $&sentinel_mv"',
    'echo "sentinel_res_mv = $&sentinel_res_mv"',
]


def mc_tx_deck(sizes=cml.DEFAULT, receiver_ff=MC_RECEIVER_FF):
    lines = tx_deck(sizes, receiver_ff).splitlines()
    lines[0] = "* tx bench under MOS and resistor mismatch, with the mismatch sentinels"
    body = lines.index(".control")
    lines[body:body] = mismatch_lines()
    end = lines.index(".endc")
    lines[end:end] = SENTINEL_LINES
    return "\n".join(lines)


# a bias cell and a transmitter with A held high, each on a supply of its own
STATIC_PAIR = (
    "",
    "vbias vdd_bias 0 {vdd}",
    "vtx vdd_tx 0 {vdd}",
    "XB vbn vdd_bias 0 epb_bias_1",
    "XT yp yn vdd_tx vbn vdd_tx 0 epb_cmos2cml_1",
    NODESET,
)


def bias_deck(sizes=cml.DEFAULT):
    fingers = sizes.replica_fingers
    switch_w = cml.replica_switch_width(sizes)
    lines = header_lines("bias bench: epb_bias_1 with one transmitter on VBN, operating point")
    lines += [
        *STATIC_PAIR,
        "",
        f"* replica branch read through a copy of the replica's switch and tail on VBN",
        f"vsense sense 0 {{vdd*{sizes.ratio:g}}}",
        f"Xsense_switch sense vdd_tx sense_tail 0 sg13_lv_nmos w={switch_w:g}u l={sizes.pair_l:g}u",
        *[f"Xsense{i} sense_tail vbn 0 0 sg13_lv_nmos w={sizes.tail_w:g}u l={sizes.tail_l:g}u"
          for i in range(fingers)],
        "",
        ".control",
        "op",
        "let vbn_v = v(vbn)",
        "let branch_ua = -1e6 * i(vsense)",
        "let total_ua = -1e6 * i(vbias)",
        "let tail_ua = -1e6 * i(vtx)",
        'echo "vbn_v = $&vbn_v"',
        'echo "branch_ua = $&branch_ua"',
        'echo "total_ua = $&total_ua"',
        'echo "tail_ua = $&tail_ua"',
        ".endc"]
    return deck_text(lines)


def opinion_deck(sizes=cml.DEFAULT):
    """Operating point that gives a second opinion on the swing and the tail current:
    one load unit alone at a known current gives R, and the replica's drop over its units
    gives the branch current, so neither figure passes through a device model's current."""
    units = sizes.replica_units
    lines = header_lines("second opinion on the transmitter's swing and tail current, operating point")
    lines += [
        *STATIC_PAIR,
        "",
        "* one load unit alone, at a known current and over the same well",
        "vr vdd_r 0 {vdd}",
        f"ir runit 0 {SENTINEL_RES_UA}u",
        f"Xr vdd_r runit vdd_r {sizes.load_model} w={sizes.load_w:g}u l={sizes.load_l:g}u",
        "",
        ".control",
        "op",
        f"let r_unit = (v(vdd_r) - v(runit)) / {SENTINEL_RES_UA}u",
        "let settled_mv = 1e3 * (v(yp) - v(yn))",
        "let tail_ua = -1e6 * i(vtx)",
        f"let branch_ua = 1e6 * (v(vdd_bias) - v(xb.vrep)) / ({units} * r_unit)",
        'echo "r_unit = $&r_unit"',
        'echo "settled_mv = $&settled_mv"',
        'echo "tail_ua = $&tail_ua"',
        'echo "branch_ua = $&branch_ua"',
        ".endc"]
    return deck_text(lines)


def second_opinion(point, folder, sizes=cml.DEFAULT, kit=KIT):
    """Settled swing over tail current times load, and tail over its replica's share."""
    values = run_deck(opinion_deck(sizes), point, folder, schematic_netlist(sizes),
                      ["r_unit", "settled_mv", "tail_ua", "branch_ua"], kit)
    ratio = sizes.tail_fingers / sizes.replica_fingers
    values["swing_over_ir"] = values["settled_mv"] / (values["tail_ua"] * values["r_unit"] * 1e-3)
    values["tail_over_branches"] = values["tail_ua"] / (ratio * values["branch_ua"])
    return values


def loop_deck(kind, sizes=cml.DEFAULT):
    """VDD step or VDD start-up of one bias cell with its real VBN load."""
    if kind == "step":
        title = f"bias loop: {STEP_MV:g} mV step on VDD at {STEP_AT_NS:g} ns"
        supply = (f"pwl(0 {{vdd}} {STEP_AT_NS:g}n {{vdd}} {STEP_AT_NS + 0.1:g}n "
                  f"{{vdd + {STEP_MV / 1000:g}}})")
        analysis = f"tran 20p {STEP_STOP_NS:g}n 0 200p"
    elif kind == "start":
        title = f"bias loop: VDD ramped from 0 in {RAMP_US:g} us, every node from 0"
        supply = f"pwl(0 0 {RAMP_US:g}u {{vdd}})"
        analysis = f"tran 1n {START_STOP_US:g}u 0 5n uic"
    else:
        raise BenchError(f"unknown loop run '{kind}'")
    lines = header_lines(title)
    lines += [
        "",
        f"vdd vdd 0 {supply}",
        "XB vbn vdd 0 epb_bias_1",
        NODESET,
        "",
        "* real VBN load: a transmitter with A high and the receiver's VBL finger",
        "XT yp yn vdd vbn vdd 0 epb_cmos2cml_1",
        "cwp yp 0 30f",
        "cwn yn 0 30f",
        "Xvbl vbl vbn 0 0 sg13_lv_nmos w=1u l=0.5u",
        "rvbl vdd vbl 20k",
        "",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        analysis,
        "let swing = v(yp) - v(yn)",
        f"wrdata {kind}_wave.txt v(vbn) swing v(vdd)",
        ".endc"]
    return deck_text(lines)


DECKS = {
    "tx_epb_cmos2cml_1.sp": tx_deck,
    "mc_tx_epb_cmos2cml_1.sp": mc_tx_deck,
    "dc_epb_bias_1.sp": bias_deck,
    "step_epb_bias_1.sp": lambda sizes=cml.DEFAULT: loop_deck("step", sizes),
    "start_epb_bias_1.sp": lambda sizes=cml.DEFAULT: loop_deck("start", sizes),
}


def write_decks(folder=Path("benches"), sizes=cml.DEFAULT):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    written = []
    for name, writer in DECKS.items():
        (folder / name).write_text(writer(sizes))
        written.append(folder / name)
    marks = folder / "tx_epb_cmos2cml_1.marks.json"
    marks.write_text(json.dumps(tx_marks(sizes), indent=1) + "\n")
    written.append(marks)

    # the receiver's decks live with its runner, which imports this module
    from . import rxbench
    for name, writer in rxbench.DECKS.items():
        (folder / name).write_text(writer())
        written.append(folder / name)
    for name, writer in rxbench.MARKS.items():
        (folder / name).write_text(json.dumps(writer(), indent=1) + "\n")
        written.append(folder / name)
    return written


# schematic runs

def schematic_netlist(sizes=cml.DEFAULT, receiver_sizes=rx.DEFAULT):
    parts = [cml.subckt("epb_cmos2cml_1", cml.TRANSMITTER_PORTS, cml.transmitter_devices(sizes),
                        "CMOS-to-CML transmitter", GENERATOR),
             cml.subckt("epb_bias_1", cml.BIAS_PORTS, cml.bias_devices(sizes),
                        "replica-feedback bias", GENERATOR),
             views.schematic(describe(DRIVER))]
    if receiver_sizes is not None:
        parts.append(cml.subckt(RECEIVER, rx.PORTS, rx.receiver_devices(receiver_sizes),
                                "CML-to-CMOS receiver", GENERATOR))
    return "\n".join(parts)


def model_lines(point, kit=KIT):
    models = kit_root(kit) / "libs.tech" / "ngspice" / "models"
    end = "_mismatch" if point.seed is not None else ""
    return [f".lib {models / 'cornerMOSlv.lib'} mos_{point.corner.process}{end}",
            f".lib {models / 'cornerRES.lib'} res_{point.res}{end}",
            f".option seed={point.seed if point.seed is not None else 1}",
            f".temp {point.corner.temp:g}",
            f".param vdd={point.corner.vdd:g}"]


def assemble(deck_text, point, netlist_path, kit=KIT):
    """The deck with the point's models in place of its own .lib lines, as signoff runs it."""
    lines = deck_text.splitlines()
    if not lines or not lines[0].startswith("*"):
        raise BenchError("a deck must begin with its title line")
    body = [line for line in lines[1:] if not line.lower().startswith(".lib ")]
    return "\n".join([lines[0], *model_lines(point, kit), f".include {netlist_path}", *body, ""])


def figures(log, per_state=()):
    """Every 'name = number' line of a log. A garbled or non-finite number fails, and so
    does a name printed twice, but for the per-state figures, which come back as a tuple
    in the order printed."""
    found = {}
    for number, line in enumerate(log.splitlines(), start=1):
        match = FIGURE.match(line)
        if not match:
            continue
        name, text = match.groups()
        try:
            value = float(text)
        except ValueError:
            raise BenchError(f"line {number}: {name} is '{text}', not a number") from None
        if not math.isfinite(value):
            raise BenchError(f"figure {name} is not a finite number: {line.strip()}")
        if name in per_state:
            found[name] = found.get(name, ()) + (value,)
        elif name in found:
            raise BenchError(f"line {number}: {name} is printed twice")
        else:
            found[name] = value
    return found


def run_deck(deck_text, point, folder, netlist_text, wanted, kit=KIT, per_state=()):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder.parent / f"{folder.name}.cells.spice"
    netlist.write_text(netlist_text)
    text = assemble(deck_text, point, netlist.resolve(), kit)
    try:
        ngspice.run(text, folder, [], kit)
    except ngspice.SimulationError as error:
        raise BenchError(f"{point.label}: {error}") from None
    values = figures((folder / "run.log").read_text(), per_state)
    missing = [name for name in wanted if name not in values]
    if missing:
        raise BenchError(f"{point.label}: {folder / 'run.log'} prints no {', '.join(missing)}")
    return values


# the tx decks print the tail current of each settled state
TX_PER_STATE = ("tail_ua",)


def run_tx(point, folder, sizes=cml.DEFAULT, kit=KIT, cells=None, receiver_ff=None):
    values = run_deck(tx_deck(sizes, receiver_ff), point, folder, cells or schematic_netlist(sizes),
                      ["tail_ua", "vbn_v"], kit, TX_PER_STATE)
    marks = Path(folder) / "marks.json"
    marks.write_text(json.dumps(tx_marks(sizes)))
    values.update(measure.transmitter(Path(folder) / "tx_wave.txt", marks, point.corner.vdd))
    return values


def run_mc_tx(point, folder, sizes=cml.DEFAULT, kit=KIT, cells=None, receiver_ff=MC_RECEIVER_FF):
    if point.seed is None:
        raise BenchError(f"{point.label}: a mismatch sample needs a seed")
    values = run_deck(mc_tx_deck(sizes, receiver_ff), point, folder, cells or schematic_netlist(sizes),
                      ["tail_ua", "sentinel_mv", "sentinel_res_mv"], kit, TX_PER_STATE)
    marks = Path(folder) / "marks.json"
    marks.write_text(json.dumps(tx_marks(sizes)))
    values.update(measure.transmitter(Path(folder) / "tx_wave.txt", marks, point.corner.vdd))
    return values


def run_bias(point, folder, sizes=cml.DEFAULT, kit=KIT, cells=None):
    return run_deck(bias_deck(sizes), point, folder, cells or schematic_netlist(sizes),
                    ["vbn_v", "branch_ua", "total_ua", "tail_ua"], kit)


def run_loop(kind, point, folder, sizes=cml.DEFAULT, kit=KIT, cells=None):
    """Response of VBN and of a transmitter's static swing to a VDD step (peak error,
    excursions past a tenth of it, settling), or to a start-up with VDD ramped from 0
    (overshoot and settling within 2 % of the final level, counted from the ramp's end)."""
    run_deck(loop_deck(kind, sizes), point, folder, cells or schematic_netlist(sizes), [], kit)
    data = measure.read_wave(Path(folder) / f"{kind}_wave.txt", ["time", "v(vbn)", "swing"])
    times = data["time"]
    found = {}
    for name, column in (("vbn", "v(vbn)"), ("swing", "swing")):
        values = data[column]
        if kind == "step":
            response = measure.disturbance(times, values, STEP_AT_NS * 1e-9, STEP_BAND)
        else:
            final = measure.value_at(times, values, times[-1])
            response = measure.step_response(times, values, times[1], START_BAND * abs(final))
            response["settling_ns"] -= RAMP_US * 1e3
        for key, value in response.items():
            found[f"{name}_{key}"] = value
    return found


# study

LOOP_POINTS = (("slow_1p08V_125C", "bcs"), ("slow_1p08V_125C", "wcs"),
               ("slow_1p08V_m40C", "bcs"), ("slow_1p08V_m40C", "wcs"),
               ("fast_1p32V_m40C", "bcs"), ("fast_1p32V_m40C", "wcs"))


def extracted_cells(folder, names=("epb_cmos2cml_1", "epb_bias_1", DRIVER, RECEIVER)):
    """Netlists that signoff extracted, in place of the schematic ones."""
    missing = [name for name in names if not (Path(folder) / f"{name}.spice").is_file()]
    if missing:
        raise BenchError(f"{folder} holds no extracted {', '.join(missing)}; run signoff first")
    return "\n".join((Path(folder) / f"{name}.spice").read_text() for name in names)


def study(folder, sizes=cml.DEFAULT, jobs=2, loops=True, kit=KIT, cells=None, receiver_ff=None):
    corners = bridge_corners()
    points = [Point(c, r) for c in corners for r in RESISTOR_CORNERS]
    work = []
    for point in points:
        work.append(("tx", point, lambda p=point: run_tx(p, Path(folder) / "tx" / p.label, sizes, kit, cells,
                                                          receiver_ff)))
        work.append(("bias", point, lambda p=point: run_bias(p, Path(folder) / "bias" / p.label, sizes, kit, cells)))
    if loops:
        for name, res in LOOP_POINTS:
            point = Point(corner_named(name, corners), res)
            for kind in ("step", "start"):
                work.append((kind, point, lambda p=point, k=kind:
                             run_loop(k, p, Path(folder) / k / p.label, sizes, kit, cells)))
    results = {}
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = [(bench, point, pool.submit(job)) for bench, point, job in work]
        for bench, point, future in futures:
            try:
                results[(bench, point.label)] = future.result()
            except (BenchError, measure.MeasureError) as error:
                results[(bench, point.label)] = {"error": str(error)}
    return points, results


BUDGET_POINT = ("slow_1p08V_m40C", "wcs")
BUDGET_FF = (20, 25, 30, 35, 40, 45, 50)


def receiver_budget(folder, sizes=cml.DEFAULT, jobs=2, cells=None, loads=BUDGET_FF, kit=KIT):
    """Swing and slowest delay against the receiver's input capacitance per wire, at the
    point where both bind."""
    name, res = BUDGET_POINT
    point = Point(corner_named(name, bridge_corners()), res)
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {load: pool.submit(run_tx, point, Path(folder) / f"rx_{load}ff", sizes, kit, cells, load)
                   for load in loads}
        rows = ["| receiver input per wire (fF) | swing_mv | tx_delay_ps |", "|---|---|---|"]
        for load, future in futures.items():
            values = future.result()
            rows.append(f"| {load} | {values['swing_mv']:.0f} | {values['tx_delay_ps']:.1f} |")
    return "\n".join(rows)


MC_POINTS = (("slow_1p08V_m40C", "wcs"), ("fast_1p32V_m40C", "bcs"))
MC_SEEDS = range(1, 31)


def monte_carlo(folder, sizes=cml.DEFAULT, jobs=2, seeds=MC_SEEDS, kit=KIT, receiver_ff=MC_RECEIVER_FF):
    corners = bridge_corners()
    work = [Point(corner_named(name, corners), res, seed) for name, res in MC_POINTS for seed in seeds]
    results = {}
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = [(point, pool.submit(run_mc_tx, point, Path(folder) / point.label, sizes, kit, None, receiver_ff))
                   for point in work]
        for point, future in futures:
            try:
                results[point] = future.result()
            except (BenchError, measure.MeasureError) as error:
                results[point] = {"error": str(error)}
    return results


def sigma(values):
    mean = sum(values) / len(values)
    return (sum((v - mean) ** 2 for v in values) / (len(values) - 1)) ** 0.5


def mc_table(results):
    """Spread of the swings, both sentinels, the slowest edge and the duty-cycle error at each
    point, and the runs that failed; signoff judges the swings against the rows."""
    rows = ["| point | samples | swing_mv least | swing_mv greatest | settled least | settled greatest | "
            "NMOS sentinel sigma mV | resistor sentinel sigma mV | tx_delay_ps greatest | "
            "tx_dcd_pct least | tx_dcd_pct greatest |",
            "|---|---|---|---|---|---|---|---|---|---|---|"]
    failed = []
    for name, res in MC_POINTS:
        samples = {p: v for p, v in results.items() if p.corner.name == name and p.res == res}
        good = [v for v in samples.values() if "error" not in v]
        failed += [f"{point.label}: {values['error']}" for point, values in samples.items() if "error" in values]
        if len(good) < 2:
            rows.append(f"| {name} {res} | {len(good)} of {len(samples)} ran | |")
            continue
        swing = [v["swing_mv"] for v in good]
        settled = [v["swing_settled_mv"] for v in good]
        rows.append(f"| {name} {res} | {len(good)} of {len(samples)} | {min(swing):.0f} | {max(swing):.0f} | "
                    f"{min(settled):.0f} | {max(settled):.0f} | "
                    f"{sigma([v['sentinel_mv'] for v in good]):.2f} | "
                    f"{sigma([v['sentinel_res_mv'] for v in good]):.2f} | "
                    f"{max(v['tx_delay_ps'] for v in good):.1f} | "
                    f"{min(v['tx_dcd_pct'] for v in good):+.2f} | {max(v['tx_dcd_pct'] for v in good):+.2f} |")
    return "\n".join(rows), failed


def table(points, results):
    rows = ["| corner | res | swing_mv | settled_mv | tail_ua high, low | delay_ps | dcd_pct | vbn_v | branch_ua | bias_ua |",
            "|---|---|---|---|---|---|---|---|---|---|"]
    for point in points:
        tx = results.get(("tx", point.label), {})
        bias = results.get(("bias", point.label), {})
        if "error" in tx or "error" in bias:
            rows.append(f"| {point.corner.name} | {point.res} | error: {tx.get('error') or bias.get('error')} |")
            continue
        rows.append(f"| {point.corner.name} | {point.res} | {tx['swing_mv']:.0f} | {tx['swing_settled_mv']:.0f} | "
                    f"{', '.join(f'{value:.1f}' for value in tx['tail_ua'])} | {tx['tx_delay_ps']:.0f} | {tx['tx_dcd_pct']:+.2f} | "
                    f"{bias['vbn_v']:.3f} | {bias['branch_ua']:.1f} | {bias['total_ua']:.1f} |")
    loop_rows = ["| run | point | VBN | VBN excursions or overshoots | VBN settling ns | swing | "
                 "swing excursions or overshoots | swing settling ns |",
                 "|---|---|---|---|---|---|---|---|"]
    for (bench, label), values in sorted(results.items()):
        if bench not in ("step", "start"):
            continue
        if "error" in values:
            loop_rows.append(f"| {bench} | {label} | error: {values['error']} |")
            continue
        cells = []
        for name in ("vbn", "swing"):
            if bench == "step":
                cells += [f"peak {values[name + '_peak_mv']:.1f} mV", str(values[name + "_excursions"])]
            else:
                cells += [f"overshoot {values[name + '_overshoot_pct']:.1f} %", str(values[name + "_overshoots"])]
            cells.append(f"{values[name + '_settling_ns']:.1f}")
        loop_rows.append(f"| {bench} | {label} | " + " | ".join(cells) + " |")
    return "\n".join(rows), "\n".join(loop_rows)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m epb.benches")
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("decks", help="write the bench decks into benches/")
    run = commands.add_parser("study", help="schematic sweep over six corners and three resistor corners")
    run.add_argument("--out", default=Path("build/study/cml"), type=Path)
    run.add_argument("--jobs", type=int, default=2)
    run.add_argument("--no-loops", action="store_true")
    run.add_argument("--extracted", type=Path, default=None,
                     help="folder of netlists from signoff extract, in place of the schematic")
    budget = commands.add_parser("budget", help="swing and delay against the receiver's input capacitance")
    budget.add_argument("--out", default=Path("build/study/budget"), type=Path)
    budget.add_argument("--jobs", type=int, default=2)
    budget.add_argument("--extracted", type=Path, default=None,
                        help="folder of netlists from signoff extract, in place of the schematic")
    mc = commands.add_parser("mc", help="tx bench under mismatch, 30 fixed seeds at the two cold corners")
    mc.add_argument("--out", default=Path("build/study/mc_tx"), type=Path)
    mc.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args(argv)
    try:
        if args.command == "decks":
            for path in write_decks():
                print(path)
            return 0
        if args.jobs < 1:
            raise BenchError(f"--jobs {args.jobs}: the number of ngspice runs at once must be 1 or more")
        if args.command == "budget":
            cells = extracted_cells(args.extracted) if args.extracted else None
            print(receiver_budget(args.out, jobs=args.jobs, cells=cells))
            return 0
        if args.command == "mc":
            text, failed = mc_table(monte_carlo(args.out, jobs=args.jobs))
            print(text)
            for run in failed:
                print(f"failed: {run}", file=sys.stderr)
            return 1 if failed else 0
        cells = extracted_cells(args.extracted) if args.extracted else None
        points, results = study(args.out, jobs=args.jobs, loops=not args.no_loops, cells=cells)
        figures_table, loop_table = table(points, results)
        print(figures_table)
        print()
        print(loop_table)
        failed = [key for key, values in results.items() if "error" in values]
        return 1 if failed else 0
    except (BenchError, CornerError, measure.MeasureError) as error:
        print(f"epb.benches: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())

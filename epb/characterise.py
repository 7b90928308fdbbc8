"""Delay, slew, energy, pin capacitance and leakage of one-input cells from extracted netlists."""

from dataclasses import dataclass, field
from pathlib import Path

from . import ngspice
from .kit import KIT, kit_root

SLEWS_NS = (0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64)
LOADS_PF = (0.0005, 0.002, 0.005, 0.01, 0.02, 0.04, 0.08)   # per unit of drive
DELAY_THRESHOLD = 0.5
SLEW_LOW, SLEW_HIGH = 0.2, 0.8
START_NS = 0.1
SETTLE_NS = 3.0
SETTLED = 0.05      # share of the supply an output may still be from its rail
CAPACITANCE_POINT = (3, 3)
QUANTITIES = ("cell_fall", "fall_tr", "cell_rise", "rise_tr", "q_fall", "q_rise",
              "qa_rise", "qa_fall", "y_low", "y_high")
LEAKAGE = ("leak_low", "leak_high", "leak_in_high")


class CharacterisationError(Exception):
    pass


@dataclass
class Arcs:
    """Tables indexed [slew][load], in ns, pF and pJ; leakage in pW by input state."""
    cell: str
    corner: str
    slews: tuple
    loads: tuple
    cell_rise: list = field(default_factory=list)
    cell_fall: list = field(default_factory=list)
    rise_transition: list = field(default_factory=list)
    fall_transition: list = field(default_factory=list)
    rise_power: list = field(default_factory=list)
    fall_power: list = field(default_factory=list)
    rise_capacitance: float = 0.0
    fall_capacitance: float = 0.0
    leakage: dict = field(default_factory=dict)

    @property
    def capacitance(self):
        return (self.rise_capacitance + self.fall_capacitance) / 2


def loads_for(drive):
    return tuple(round(load * drive, 6) for load in LOADS_PF)


def ramp_ns(slew_ns):
    """Full-swing ramp whose 20 % to 80 % time is slew_ns."""
    return slew_ns / (SLEW_HIGH - SLEW_LOW)


def window_ns(slew_ns):
    return round(ramp_ns(slew_ns) + SETTLE_NS, 4)


def max_step_ps(slew_ns):
    # the step cap, not the error control, sets the run time over the quiet parts
    return min(20.0, max(1.0, ramp_ns(slew_ns) * 1000 / 20))


def tran_deck(cell, netlist, corner, models, slew, loads, leakage=False):
    """One input slew and every load, a rising then a falling input edge."""
    vdd = corner.vdd
    ramp = ramp_ns(slew)
    t1 = START_NS
    t2 = START_NS + window_ns(slew)
    stop = t2 + window_ns(slew)
    lines = ngspice.preamble(f"tran_{cell}_{corner.name}: input slew {slew} ns, {len(loads)} loads",
                             models, corner.temp, [netlist]) + [""]
    for k, load in enumerate(loads):
        lines += [
            f"vdd{k} vdd{k} 0 {vdd}",
            f"va{k} a{k} 0 {ngspice.up_and_down(t1, t2, ramp, vdd)}",
            f"x{k} y{k} a{k} vdd{k} 0 {cell}",
            f"cl{k} y{k} 0 {load}p",
        ]

    mid, low, high = DELAY_THRESHOLD * vdd, SLEW_LOW * vdd, SLEW_HIGH * vdd
    control = ["", ".control", f"tran 1p {stop + 0.01:.6g}n 0 {max_step_ps(slew):.3g}p"]
    names = []
    for k in range(len(loads)):
        control += [
            f"meas tran cell_fall_{k} trig v(a{k}) val={mid} rise=1 targ v(y{k}) val={mid} fall=1",
            f"meas tran fall_tr_{k} trig v(y{k}) val={high} fall=1 targ v(y{k}) val={low} fall=1",
            f"meas tran cell_rise_{k} trig v(a{k}) val={mid} fall=1 targ v(y{k}) val={mid} rise=1",
            f"meas tran rise_tr_{k} trig v(y{k}) val={low} rise=1 targ v(y{k}) val={high} rise=1",
            f"meas tran q_fall_{k} integ i(vdd{k}) from={t1}n to={t2:.6g}n",
            f"meas tran q_rise_{k} integ i(vdd{k}) from={t2:.6g}n to={stop:.6g}n",
            f"meas tran qa_rise_{k} integ i(va{k}) from={t1}n to={t2:.6g}n",
            f"meas tran qa_fall_{k} integ i(va{k}) from={t2:.6g}n to={stop:.6g}n",
            f"meas tran y_low_{k} find v(y{k}) at={t2:.6g}n",
            f"meas tran y_high_{k} find v(y{k}) at={stop:.6g}n",
        ]
        names += [f"{quantity}_{k}" for quantity in QUANTITIES]
    control += ngspice.result_lines(names)

    if leakage:
        # the dc plot replaces the transient's vectors, so it comes after their results
        control += [f"dc va0 0 {vdd} {vdd}",
                    "let leak_low = -i(vdd0)[0]",
                    "let leak_high = -i(vdd0)[1]",
                    "let leak_in_high = -i(va0)[1]"]
        control += ngspice.result_lines(LEAKAGE)
        names += list(LEAKAGE)
    control += [".endc", ".end", ""]
    return "\n".join(lines + control), names


def result(values, name):
    return ngspice.take(values, name, CharacterisationError)


def settle_check(values, k, vdd):
    low, high = result(values, f"y_low_{k}"), result(values, f"y_high_{k}")
    if not (low <= SETTLED * vdd and high >= (1 - SETTLED) * vdd):
        raise CharacterisationError(
            f"load {k}: output not settled {SETTLE_NS} ns after the input edge "
            f"(low {low:.3f} V, high {high:.3f} V)")


def positive(value, what):
    if not value > 0:
        raise CharacterisationError(f"{what} is {value:g}")
    return value


def reduce_row(vdd, slew, loads, values, leak_low_w, leak_high_w):
    """One row of every table from the results of one slew's deck."""
    window = window_ns(slew) * 1e-9
    row = {name: [] for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition",
                                 "rise_power", "fall_power")}
    for k, load in enumerate(loads):
        settle_check(values, k, vdd)
        for table, name in (("cell_rise", "cell_rise"), ("cell_fall", "cell_fall"),
                            ("rise_transition", "rise_tr"), ("fall_transition", "fall_tr")):
            value = positive(result(values, f"{name}_{k}"), f"{table} at load {k}")
            row[table].append(value * 1e9)

        # supply charge less leakage; on the rising output, less what the load took
        low, high = result(values, f"y_low_{k}"), result(values, f"y_high_{k}")
        load_charge = load * 1e-12 * (high - low)
        energy_fall = -result(values, f"q_fall_{k}") * vdd - leak_high_w * window
        energy_rise = (-result(values, f"q_rise_{k}") - load_charge) * vdd - leak_low_w * window
        row["fall_power"].append(energy_fall * 1e12)
        row["rise_power"].append(energy_rise * 1e12)
    return row


def leakage_watts(vdd, values):
    low = result(values, "leak_low") * vdd
    high = result(values, "leak_high") * vdd
    gate = result(values, "leak_in_high") * vdd
    return low, high, gate


def reduce(cell, corner, slews, loads, results):
    """results[i] holds the values of the deck of slews[i]; the first also holds leakage."""
    if len(results) != len(slews):
        raise CharacterisationError(f"{cell}: {len(results)} decks for {len(slews)} slews")
    arcs = Arcs(cell, corner.name, tuple(slews), tuple(loads))
    leak_low, leak_high, gate = leakage_watts(corner.vdd, results[0])
    for slew, values in zip(slews, results):
        row = reduce_row(corner.vdd, slew, loads, values, leak_low, leak_high)
        for name, entries in row.items():
            getattr(arcs, name).append(entries)

    slew_index, load_index = CAPACITANCE_POINT
    if slew_index >= len(slews) or load_index >= len(loads):
        raise CharacterisationError(f"{cell}: capacitance point {CAPACITANCE_POINT} is outside "
                                    f"the {len(slews)} by {len(loads)} table")
    values = results[slew_index]
    arcs.rise_capacitance = positive(-result(values, f"qa_rise_{load_index}") / corner.vdd,
                                     f"{cell} rise capacitance") * 1e12
    arcs.fall_capacitance = positive(result(values, f"qa_fall_{load_index}") / corner.vdd,
                                     f"{cell} fall capacitance") * 1e12
    arcs.leakage = {"!A": positive(leak_low, f"{cell} leakage, A low") * 1e12,
                    "A": positive(leak_high + gate, f"{cell} leakage, A high") * 1e12}
    return arcs


def jobs(cell, netlist, corner, folder, kit=KIT, slews=SLEWS_NS, loads=()):
    """(deck, folder, names) of every run one cell needs at one corner."""
    models = corner.model_lines(kit_root(kit))
    out = []
    for i, slew in enumerate(slews):
        deck, names = tran_deck(cell, netlist, corner, models, slew, loads, leakage=(i == 0))
        out.append((deck, Path(folder) / f"slew{i}", names))
    return out

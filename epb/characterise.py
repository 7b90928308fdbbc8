"""Delay, slew, energy, pin capacitance and leakage of one-input cells from extracted netlists."""

import math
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
    """A twentieth of the input ramp, within 1 ps and 20 ps, from which the CML decks' steps start."""
    return min(20.0, max(1.0, ramp_ns(slew_ns) * 1000 / 20))


# Truncation error sets the step of the leaf and receiver decks: with signoff's own trtol of
# 0.15 and gear integration, ngspice takes short steps wherever an output moves, at any input
# slew and load, and long ones in between, up to the cap. On the schematic receiver this
# matched a 1 ps step cap within 0.1 ps at a tenth of its run time.
ERROR_CONTROL = ".option method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15"
LEAF_MAX_STEP_PS = 20.0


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

    lines.append(ERROR_CONTROL)

    mid, low, high = DELAY_THRESHOLD * vdd, SLEW_LOW * vdd, SLEW_HIGH * vdd
    control = ["", ".control", f"tran 1p {stop + 0.01:.6g}n 0 {LEAF_MAX_STEP_PS:.3g}p"]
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


# CML cells: pin capacitance and static power with the bias cell in the deck
CML_QUANTITIES = ("qa_rise", "qa_fall", "qb_rise", "qb_fall", "yp_high", "yn_high", "yp_low", "yn_low")
CML_STATIC = ("supply_low", "supply_high")
CML_SETTLE_NS = 1.0
CML_MIN_SWING = 0.1     # share of the supply that YP - YN must reach after each edge


@dataclass
class Static:
    """Pin capacitances (rise, fall) in pF, static power in pW and, for a CML cell, Arcs by output."""
    cell: str
    corner: str
    pins: dict = field(default_factory=dict)
    leakage: dict = field(default_factory=dict)
    outputs: dict = field(default_factory=dict)
    # a receiver's CML input pairs, true wire to complement
    pairs: dict = field(default_factory=dict)

    def capacitance(self, pin):
        rise, fall = self.pins[pin]
        return (rise + fall) / 2


def cml_deck(cell, bias_cell, netlists, corner, models):
    """A and VBN each driven rail to rail once, the cell's outputs loaded.

    Instance x0 switches A with the bias cell on VBN; instance x1 holds A low and takes VBN
    from a source, so that its charge is the VBN pin's own. Each has a supply of its own.
    """
    vdd = corner.vdd
    slew = SLEWS_NS[CAPACITANCE_POINT[0]]
    load = LOADS_PF[CAPACITANCE_POINT[1]]
    ramp = ramp_ns(slew)
    t1 = START_NS + CML_SETTLE_NS
    t2 = t1 + ramp + CML_SETTLE_NS
    stop = t2 + ramp + CML_SETTLE_NS
    lines = ngspice.preamble(f"cml_{cell}_{corner.name}: pin capacitance and static power",
                             models, corner.temp, netlists) + [""]
    lines += [
        f"vbias vdd_bias 0 {vdd}",
        f"vtx vdd_tx 0 {vdd}",
        f"vpin vdd_pin 0 {vdd}",
        f"xbias vbn vdd_bias 0 {bias_cell}",
        f"va a 0 {ngspice.up_and_down(t1, t2, ramp, vdd)}",
        f"x0 yp yn a vbn vdd_tx 0 {cell}",
        f"cp yp 0 {load}p",
        f"cn yn 0 {load}p",
        f"vb b 0 {ngspice.up_and_down(t1, t2, ramp, vdd)}",
        f"x1 yp1 yn1 0 b vdd_pin 0 {cell}",
        f"cp1 yp1 0 {load}p",
        f"cn1 yn1 0 {load}p",
        ".nodeset v(vbn)=0.5",
    ]
    control = ["", ".control", f"tran 1p {stop + 0.01:.6g}n 0 {max_step_ps(slew):.3g}p",
               f"meas tran qa_rise integ i(va) from={t1:.6g}n to={t2:.6g}n",
               f"meas tran qa_fall integ i(va) from={t2:.6g}n to={stop:.6g}n",
               f"meas tran qb_rise integ i(vb) from={t1:.6g}n to={t2:.6g}n",
               f"meas tran qb_fall integ i(vb) from={t2:.6g}n to={stop:.6g}n",
               f"meas tran yp_high find v(yp) at={t2:.6g}n",
               f"meas tran yn_high find v(yn) at={t2:.6g}n",
               f"meas tran yp_low find v(yp) at={stop:.6g}n",
               f"meas tran yn_low find v(yn) at={stop:.6g}n"]
    # Static power is the supply's at the end of each settled half. The tail current is
    # some 10^4 times the gate leakage of A, which is left out.
    control += [f"meas tran supply_high find i(vtx) at={t2:.6g}n",
                f"meas tran supply_low find i(vtx) at={stop:.6g}n"]
    control += ngspice.result_lines(CML_QUANTITIES)
    control += ngspice.result_lines(CML_STATIC)
    control += [".endc", ".end", ""]
    return "\n".join(lines + control), list(CML_QUANTITIES + CML_STATIC)


def cml_jobs(cell, bias_cell, netlists, corner, folder, kit=KIT):
    models = corner.model_lines(kit_root(kit))
    deck, names = cml_deck(cell, bias_cell, netlists, corner, models)
    return [(deck, Path(folder) / "cml", names)]


def reduce_cml(cell, input_pin, bias_pin, corner, values):
    """Static record of a CML cell from the values of its one deck."""
    vdd = corner.vdd
    high = result(values, "yp_high") - result(values, "yn_high")
    low = result(values, "yp_low") - result(values, "yn_low")
    if not (high >= CML_MIN_SWING * vdd and low <= -CML_MIN_SWING * vdd):
        raise CharacterisationError(
            f"{cell}: outputs do not follow {input_pin} (YP - YN {high:.3f} V after the rise, "
            f"{low:.3f} V after the fall)")
    static = Static(cell, corner.name)
    for pin, prefix in ((input_pin, "qa"), (bias_pin, "qb")):
        rise = positive(-result(values, f"{prefix}_rise") / vdd, f"{cell} {pin} rise capacitance")
        fall = positive(result(values, f"{prefix}_fall") / vdd, f"{cell} {pin} fall capacitance")
        static.pins[pin] = (rise * 1e12, fall * 1e12)
    low_state = positive(-result(values, "supply_low") * vdd, f"{cell} static power, {input_pin} low")
    high_state = positive(-result(values, "supply_high") * vdd,
                          f"{cell} static power, {input_pin} high")
    static.leakage = {f"!{input_pin}": low_state * 1e12, input_pin: high_state * 1e12}
    return static


def supply_deck(cell, netlist, corner, models):
    """Operating point of a cell with no inputs, its outputs open."""
    ports = []
    for port in cell.ports:
        if port.use == "power":
            ports.append("vdd")
        elif port.use == "ground":
            ports.append("0")
        elif port.direction == "output":
            ports.append(port.name.lower())
        else:
            raise CharacterisationError(f"{cell.name}: input {port.name} has no level in the supply deck")
    lines = ngspice.preamble(f"supply_{cell.name}_{corner.name}: static power", models,
                             corner.temp, [netlist])
    # Straight to gmin stepping, because the first Newton step of a loop with a gate-only
    # node such as the bias cell's VC hits a singular matrix, which the run would fail on.
    lines += ["", f"vdd vdd 0 {corner.vdd}", f"x0 {' '.join(ports)} {cell.name}", ".option noopiter",
              "", ".control", "op", "let supply = -i(vdd)"]
    lines += ngspice.result_lines(["supply"]) + [".endc", ".end", ""]
    return "\n".join(lines), ["supply"]


def supply_jobs(cell, netlist, corner, folder, kit=KIT):
    models = corner.model_lines(kit_root(kit))
    deck, names = supply_deck(cell, netlist, corner, models)
    return [(deck, Path(folder) / "supply", names)]


def reduce_supply(cell, corner, values):
    power = positive(result(values, "supply") * corner.vdd, f"{cell} static power")
    return Static(cell, corner.name, leakage={"": power * 1e12})


# CML delay and slew: thresholds are shares of each output's own settled swing
CML_ARC_QUANTITIES = ("cell_rise", "rise_tr", "cell_fall", "fall_tr", "high", "low", "rise_end", "fall_end")
# The pair's gain makes an output edge of some 20 ps even on a slow input ramp, which
# the inverters' 20 ps step cap would read 20 % long.
CML_MAX_STEP_PS = 4.0
CML_EDGE_NS = 0.7           # fine steps from each input edge until this long after its ramp
CML_QUIET_STEP_PS = 20.0
GUIDE_SPACING = 2.0         # guide corners apart, in fine steps


def cml_edges(slew):
    """Rising and falling input edge and the ramp of one slew's deck, in ns."""
    t1 = START_NS + CML_SETTLE_NS
    return t1, t1 + window_ns(slew), ramp_ns(slew)


def fine_step_ps(slew):
    return min(CML_MAX_STEP_PS, max_step_ps(slew))


def guide_corners(slew):
    """Times in ns at which the guide source bends: a fine grid over each input edge."""
    t1, t2, ramp = cml_edges(slew)
    spacing = GUIDE_SPACING * fine_step_ps(slew) / 1000
    count = math.ceil((ramp + CML_EDGE_NS) / spacing - 1e-9)
    return [edge + i * spacing for edge in (t1, t2) for i in range(count + 1)]


def cml_arc_deck(cell, bias_cell, netlists, corner, models, slew, loads, outputs):
    """One input slew and every load on both outputs, each copy with a bias cell of its own.

    outputs maps each output to True where it follows the input and False where it is
    inverted. The settled levels are read before each edge and set the thresholds.
    """
    vdd = corner.vdd
    t1, t2, ramp = cml_edges(slew)
    stop = t2 + ramp + CML_EDGE_NS
    lines = ngspice.preamble(f"cml_tran_{cell}_{corner.name}: input slew {slew} ns, {len(loads)} loads",
                             models, corner.temp, netlists) + [""]
    names = list(outputs)
    for k, load in enumerate(loads):
        nodes = " ".join(f"{name.lower()}{k}" for name in names)
        lines += [
            f"vdd{k} vdd{k} 0 {vdd}",
            f"vbias{k} vdd_bias{k} 0 {vdd}",
            f"xbias{k} vbn{k} vdd_bias{k} 0 {bias_cell}",
            f"va{k} a{k} 0 {ngspice.up_and_down(t1, t2, ramp, vdd)}",
            f"x{k} {nodes} a{k} vbn{k} vdd{k} 0 {cell}",
            *[f"cl_{name.lower()}{k} {name.lower()}{k} 0 {load}p" for name in names],
            f".nodeset v(vbn{k})=0.5",
        ]

    # The step cap only binds over the settled stretches. Over each edge, ngspice lands
    # on every corner of the guide source, cuts the next step to a tenth of the spacing and
    # at most doubles it from there, so corners two fine steps apart hold every step near
    # the fine step and most well under it.
    corners = " ".join(f"{time:.6g}n 0" for time in guide_corners(slew))
    lines += ["", f"vguide guide 0 pwl(0 0 {corners})"]

    mid = DELAY_THRESHOLD * vdd
    # A stop time 10 ps past the last reading once failed on a step of 5e-24 s just
    # short of it, so the run ends on a whole 10 ps, 50 ps to 60 ps later.
    control = ["", ".control", f"tran 1p {round(stop, 2) + 0.05:.6g}n 0 {CML_QUIET_STEP_PS:.3g}p"]
    results = []
    for k in range(len(loads)):
        for name, follows in outputs.items():
            node = f"v({name.lower()}{k})"
            key = f"{name.lower()}_{k}"
            # a following output is low before the rising input, an inverted one high
            before_rise, before_fall = ("low", "high") if follows else ("high", "low")
            control += [
                f"meas tran {before_rise}_{key} find {node} at={t1:.6g}n",
                f"meas tran {before_fall}_{key} find {node} at={t2:.6g}n",
                f"let swing_{key} = high_{key} - low_{key}",
                f"let mid_{key} = low_{key} + {DELAY_THRESHOLD} * swing_{key}",
                f"let lower_{key} = low_{key} + {SLEW_LOW} * swing_{key}",
                f"let upper_{key} = low_{key} + {SLEW_HIGH} * swing_{key}",
            ]
            # Each search starts at its input edge, because the outputs cross their
            # thresholds while the bias cell starts up.
            rise_edge, fall_edge = ("rise", "fall") if follows else ("fall", "rise")
            rise_at, fall_at = (t1, t2) if follows else (t2, t1)
            control += [
                f"meas tran cell_rise_{key} trig v(a{k}) val={mid} {rise_edge}=1 "
                f"targ {node} val=$&mid_{key} rise=1 td={rise_at:.6g}n",
                f"meas tran rise_tr_{key} trig {node} val=$&lower_{key} rise=1 td={rise_at:.6g}n "
                f"targ {node} val=$&upper_{key} rise=1 td={rise_at:.6g}n",
                f"meas tran cell_fall_{key} trig v(a{k}) val={mid} {fall_edge}=1 "
                f"targ {node} val=$&mid_{key} fall=1 td={fall_at:.6g}n",
                f"meas tran fall_tr_{key} trig {node} val=$&upper_{key} fall=1 td={fall_at:.6g}n "
                f"targ {node} val=$&lower_{key} fall=1 td={fall_at:.6g}n",
                f"meas tran rise_end_{key} when {node}=$&upper_{key} rise=1 td={rise_at:.6g}n",
                f"meas tran fall_end_{key} when {node}=$&lower_{key} fall=1 td={fall_at:.6g}n",
            ]
            results += [f"{quantity}_{key}" for quantity in CML_ARC_QUANTITIES]
    control += ngspice.result_lines(results)
    control += [".endc", ".end", ""]
    return "\n".join(lines + control), results


def cml_arc_jobs(cell, bias_cell, netlists, corner, folder, outputs, kit=KIT,
                 slews=SLEWS_NS, loads=()):
    models = corner.model_lines(kit_root(kit))
    out = []
    for i, slew in enumerate(slews):
        deck, names = cml_arc_deck(cell, bias_cell, netlists, corner, models, slew, loads, outputs)
        out.append((deck, Path(folder) / f"slew{i}", names))
    return out


def reduce_cml_arcs(cell, corner, slews, loads, outputs, results):
    """Arcs of each output from the decks of every slew."""
    if len(results) != len(slews):
        raise CharacterisationError(f"{cell}: {len(results)} decks for {len(slews)} slews")
    arcs = {name: Arcs(cell, corner.name, tuple(slews), tuple(loads)) for name in outputs}
    for slew, values in zip(slews, results):
        t1, t2, ramp = cml_edges(slew)
        for name, table in arcs.items():
            row = {kind: [] for kind in ("cell_rise", "rise_transition", "cell_fall", "fall_transition")}
            rise_at, fall_at = (t1, t2) if outputs[name] else (t2, t1)
            for k in range(len(loads)):
                key = f"{name.lower()}_{k}"
                swing = result(values, f"high_{key}") - result(values, f"low_{key}")
                if not swing >= CML_MIN_SWING * corner.vdd:
                    raise CharacterisationError(f"{cell}: {name} swings {swing:.3f} V at load {k}")
                for edge, at in (("rise", rise_at), ("fall", fall_at)):
                    end = result(values, f"{edge}_end_{key}") * 1e9
                    if not end <= at + ramp + CML_EDGE_NS:
                        raise CharacterisationError(
                            f"{cell}: {name} {edge} at slew {slew} ns, load {k} ends {end - at - ramp:.3f} ns "
                            f"after the input ramp, past the {CML_EDGE_NS} ns of fine steps")
                for kind, quantity in (("cell_rise", "cell_rise"), ("rise_transition", "rise_tr"),
                                       ("cell_fall", "cell_fall"), ("fall_transition", "fall_tr")):
                    value = positive(result(values, f"{quantity}_{key}"), f"{name} {kind} at load {k}")
                    row[kind].append(value * 1e9)
            for kind, entries in row.items():
                getattr(table, kind).append(entries)
    return arcs


# Receivers: a CML input pair into a CMOS output. Every copy in a deck shares one bias
# cell, since VBN feeds gates only and moved by under 0.1 mV with seven receivers on it.

# Each input wire swings this share of VDD down from VDD, the transmitter's settled swing.
# signoff drives the receiver's inputs at the levels of its [[cell]] entry in
# signoff/epb_cells.toml, which must therefore read ["0.7 * vdd", "vdd"] for AP and AN.
RX_SWING = 0.3
RX_SETTLE_NS = 2.0
RX_MAX_STEP_PS = 50.0
RX_LEVEL_TOLERANCE = 0.001      # V between a wire's level in the deck and the one stated
RX_VBN_DRIFT = 0.001            # V that the shared VBN may move over a deck
RX_QUANTITIES = ("cell_rise", "rise_tr", "cell_fall", "fall_tr", "y_up", "y_down",
                 "q_up", "q_down", "supply_up", "supply_down", "qp_up", "qp_down",
                 "qn_up", "qn_down", "p_up", "p_down", "n_up", "n_down")
RX_DECK = ("vbn_low", "vbn_high")
RX_BIAS_PIN = ("qb_rise", "qb_fall")


def rx_levels(vdd):
    """Low and high level of each CML input wire."""
    return round(vdd * (1 - RX_SWING), 6), vdd


def rx_edges(slew):
    """Rising edge of the true wire, its falling edge and the end of the run, in ns."""
    window = ramp_ns(slew) + RX_SETTLE_NS
    up = START_NS + CML_SETTLE_NS
    return up, up + window, up + 2 * window


def level_pwl(t1_ns, t2_ns, ramp, low, high, invert=False):
    """A wire that moves from low to high at t1 and back at t2, or the other way round."""
    first, second = (high, low) if invert else (low, high)
    return (f"pwl(0 {first} {t1_ns:.6g}n {first} {t1_ns + ramp:.6g}n {second} "
            f"{t2_ns:.6g}n {second} {t2_ns + ramp:.6g}n {first})")


def rx_instance(cell, suffix, nodes):
    """Instance line of a receiver: nodes maps signal ports to nets, supplies are placed here."""
    names = []
    for port in cell.ports:
        if port.use == "power":
            names.append(f"vdd{suffix}")
        elif port.use == "ground":
            names.append("0")
        elif port.name in nodes:
            names.append(nodes[port.name])
        else:
            raise CharacterisationError(f"{cell.name}: port {port.name} has no net in the receiver deck")
    return f"x{suffix} {' '.join(names)} {cell.name}"


def rx_arc_deck(cell, bias_cell, netlists, corner, models, slew, loads, pair, output, follows,
                bias_pin, bias_load=None):
    """One input slew and every load; with a bias_load, one more copy whose VBN is driven."""
    vdd = corner.vdd
    low, high = rx_levels(vdd)
    ramp = ramp_ns(slew)
    up, down, stop = rx_edges(slew)
    true, complement = pair
    lines = ngspice.preamble(f"rx_tran_{cell.name}_{corner.name}: input slew {slew} ns, {len(loads)} loads",
                             models, corner.temp, netlists) + [""]
    lines += [f"vbias vdd_bias 0 {vdd}", f"xbias vbn vdd_bias 0 {bias_cell}", ""]
    for k, load in enumerate(loads):
        nodes = {output: f"y{k}", true: f"p{k}", complement: f"n{k}", bias_pin: "vbn"}
        lines += [
            f"vdd{k} vdd{k} 0 {vdd}",
            f"vp{k} p{k} 0 {level_pwl(up, down, ramp, low, high)}",
            f"vn{k} n{k} 0 {level_pwl(up, down, ramp, low, high, invert=True)}",
            f"ed{k} d{k} 0 p{k} n{k} 1",
            rx_instance(cell, k, nodes),
            f"cl{k} y{k} 0 {load}p",
        ]
    if bias_load is not None:
        nodes = {output: "y_pin", true: "p_pin", complement: "n_pin", bias_pin: "b_pin"}
        lines += [
            f"vdd_pin vdd_pin 0 {vdd}",
            f"vp_pin p_pin 0 {high}",
            f"vn_pin n_pin 0 {low}",
            f"vb_pin b_pin 0 {ngspice.up_and_down(up, down, ramp, vdd)}",
            rx_instance(cell, "_pin", nodes),
            f"cl_pin y_pin 0 {bias_load}p",
        ]
    lines += [".nodeset v(vbn)=0.5", ".option noopiter", ERROR_CONTROL]

    mid, lower, upper = DELAY_THRESHOLD * vdd, SLEW_LOW * vdd, SLEW_HIGH * vdd
    rise_at, fall_at = (up, down) if follows else (down, up)
    rise_edge, fall_edge = ("rise", "fall") if follows else ("fall", "rise")
    control = ["", ".control", f"tran 1p {round(stop, 2) + 0.05:.6g}n 0 {RX_MAX_STEP_PS:g}p"]
    names = []
    for k in range(len(loads)):
        control += [
            f"meas tran cell_rise_{k} trig v(d{k}) val=0 {rise_edge}=1 td={rise_at:.6g}n "
            f"targ v(y{k}) val={mid} rise=1 td={rise_at:.6g}n",
            f"meas tran rise_tr_{k} trig v(y{k}) val={lower} rise=1 td={rise_at:.6g}n "
            f"targ v(y{k}) val={upper} rise=1 td={rise_at:.6g}n",
            f"meas tran cell_fall_{k} trig v(d{k}) val=0 {fall_edge}=1 td={fall_at:.6g}n "
            f"targ v(y{k}) val={mid} fall=1 td={fall_at:.6g}n",
            f"meas tran fall_tr_{k} trig v(y{k}) val={upper} fall=1 td={fall_at:.6g}n "
            f"targ v(y{k}) val={lower} fall=1 td={fall_at:.6g}n",
        ]
        for edge, start, end in (("up", up, down), ("down", down, stop)):
            control += [
                f"meas tran y_{edge}_{k} find v(y{k}) at={end:.6g}n",
                f"meas tran q_{edge}_{k} integ i(vdd{k}) from={start:.6g}n to={end:.6g}n",
                f"meas tran supply_{edge}_{k} find i(vdd{k}) at={end:.6g}n",
                f"meas tran qp_{edge}_{k} integ i(vp{k}) from={start:.6g}n to={end:.6g}n",
                f"meas tran qn_{edge}_{k} integ i(vn{k}) from={start:.6g}n to={end:.6g}n",
                f"meas tran p_{edge}_{k} find v(p{k}) at={end:.6g}n",
                f"meas tran n_{edge}_{k} find v(n{k}) at={end:.6g}n",
            ]
        names += [f"{quantity}_{k}" for quantity in RX_QUANTITIES]
    control += [f"meas tran vbn_low min v(vbn) from={up:.6g}n to={stop:.6g}n",
                f"meas tran vbn_high max v(vbn) from={up:.6g}n to={stop:.6g}n"]
    names += list(RX_DECK)
    if bias_load is not None:
        control += [f"meas tran qb_rise integ i(vb_pin) from={up:.6g}n to={down:.6g}n",
                    f"meas tran qb_fall integ i(vb_pin) from={down:.6g}n to={stop:.6g}n"]
        names += list(RX_BIAS_PIN)
    control += ngspice.result_lines(names)
    control += [".endc", ".end", ""]
    return "\n".join(lines + control), names


def rx_jobs(cell, bias_cell, netlists, corner, folder, pair, output, follows, bias_pin, kit=KIT,
            slews=SLEWS_NS, loads=(), point=CAPACITANCE_POINT):
    """One deck per slew; the deck of the point's slew also drives VBN."""
    slew_index, load_index = rx_point(cell.name, slews, loads, point)
    models = corner.model_lines(kit_root(kit))
    out = []
    for i, slew in enumerate(slews):
        deck, names = rx_arc_deck(cell, bias_cell, netlists, corner, models, slew, loads, pair, output,
                                  follows, bias_pin, loads[load_index] if i == slew_index else None)
        out.append((deck, Path(folder) / f"rx_slew{i}", names))
    return out


def rx_point(cell, slews, loads, point):
    """The (slew, load) indices at which pin capacitance and static power are read."""
    slew_index, load_index = point
    if not (0 <= slew_index < len(slews) and 0 <= load_index < len(loads)):
        raise CharacterisationError(f"{cell}: capacitance point {point} is outside the "
                                    f"{len(slews)} by {len(loads)} table")
    return slew_index, load_index


def rx_level_check(cell, values, k, vdd):
    """Each wire's levels in the deck against those stated; returns the two swings."""
    low, high = rx_levels(vdd)
    for name, stated in (("p_up", high), ("p_down", low), ("n_up", low), ("n_down", high)):
        level = result(values, f"{name}_{k}")
        if not abs(level - stated) <= RX_LEVEL_TOLERANCE:
            raise CharacterisationError(f"{cell}: input {name} at load {k} is {level:.4f} V, not {stated:.4f} V")
    return (result(values, f"p_up_{k}") - result(values, f"p_down_{k}"),
            result(values, f"n_down_{k}") - result(values, f"n_up_{k}"))


def reduce_rx_row(cell, vdd, slew, loads, follows, values):
    """One row of every delay, slew and energy table from the deck of one slew."""
    window = (ramp_ns(slew) + RX_SETTLE_NS) * 1e-9
    drift = result(values, "vbn_high") - result(values, "vbn_low")
    if not drift <= RX_VBN_DRIFT:
        raise CharacterisationError(f"{cell}: the shared VBN moved {drift * 1000:.2f} mV at slew {slew} ns")
    rise, fall = ("up", "down") if follows else ("down", "up")
    row = {name: [] for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition",
                                 "rise_power", "fall_power")}
    for k, load in enumerate(loads):
        rx_level_check(cell, values, k, vdd)
        high, low = result(values, f"y_{rise}_{k}"), result(values, f"y_{fall}_{k}")
        if not (low <= SETTLED * vdd and high >= (1 - SETTLED) * vdd):
            raise CharacterisationError(
                f"{cell}: at slew {slew} ns, load {k} the output is not settled {RX_SETTLE_NS} ns after "
                f"the input edge (low {low:.3f} V, high {high:.3f} V)")
        for table, name in (("cell_rise", "cell_rise"), ("cell_fall", "cell_fall"),
                            ("rise_transition", "rise_tr"), ("fall_transition", "fall_tr")):
            value = positive(result(values, f"{name}_{k}"), f"{cell} {table} at slew {slew} ns, load {k}")
            row[table].append(value * 1e9)

        # supply charge less the settled current over the window; on the rise, less the load's
        rise_charge = -result(values, f"q_{rise}_{k}") + result(values, f"supply_{rise}_{k}") * window
        fall_charge = -result(values, f"q_{fall}_{k}") + result(values, f"supply_{fall}_{k}") * window
        row["rise_power"].append((rise_charge - load * 1e-12 * (high - low)) * vdd * 1e12)
        row["fall_power"].append(fall_charge * vdd * 1e12)
    return row


def reduce_rx(cell, corner, slews, loads, pair, output, follows, bias_pin, results,
              point=CAPACITANCE_POINT):
    """Static record of a receiver, with the arcs of its output, from the decks of every slew."""
    if len(results) != len(slews):
        raise CharacterisationError(f"{cell}: {len(results)} decks for {len(slews)} slews")
    slew_index, k = rx_point(cell, slews, loads, point)
    vdd = corner.vdd
    arcs = Arcs(cell, corner.name, tuple(slews), tuple(loads))
    for slew, values in zip(slews, results):
        for name, entries in reduce_rx_row(cell, vdd, slew, loads, follows, values).items():
            getattr(arcs, name).append(entries)

    values = results[slew_index]
    swing_true, swing_complement = rx_level_check(cell, values, k, vdd)
    true, complement = pair
    static = Static(cell, corner.name, outputs={output: arcs}, pairs={true: complement})
    pins = ((true, -result(values, f"qp_up_{k}") / swing_true, result(values, f"qp_down_{k}") / swing_true),
            (complement, -result(values, f"qn_down_{k}") / swing_complement,
             result(values, f"qn_up_{k}") / swing_complement),
            (bias_pin, -result(values, "qb_rise") / vdd, result(values, "qb_fall") / vdd))
    for pin, rise, fall in pins:
        static.pins[pin] = (positive(rise, f"{cell} {pin} rise capacitance") * 1e12,
                            positive(fall, f"{cell} {pin} fall capacitance") * 1e12)
    static.leakage = {
        f"{true}&!{complement}": positive(-result(values, f"supply_up_{k}") * vdd,
                                          f"{cell} static power, {true} high") * 1e12,
        f"!{true}&{complement}": positive(-result(values, f"supply_down_{k}") * vdd,
                                          f"{cell} static power, {true} low") * 1e12,
    }
    return static

"""Fanout-of-4 bench: many one-input cells side by side in one deck, each in its own chain.

The cell under test drives four copies, each loaded by four more, on a supply of its own.
Its input edge comes from two shaping copies in front of it, each at fanout 4 with its
side loads loaded in turn, so that the edge looks like the cell's own output edge. A
zero-volt source in front of the cell under test reads the charge its input draws.
"""

from dataclasses import dataclass
from pathlib import Path

from . import ngspice

RAMP_PS = 50.0
START_NS = 0.2
WINDOW_NS = 3.0
FANOUT = 4
SHAPING = (FANOUT, FANOUT)      # fanout of each shaping copy, first to last
CHAIN_STAGES = 7
CHAIN_WINDOW_NS = 1.5
QUANTITIES = ("fall", "rise", "slew_in_rise", "slew_in_fall", "q_fall", "q_rise",
              "qin_rise", "qin_fall", "y_low", "y_high")
LEAKAGE = ("leak_low", "leak_high")
SETTLED = 0.05


class BenchError(Exception):
    pass


@dataclass(frozen=True)
class Chain:
    label: str
    cell: str
    netlist: Path


@dataclass
class Fo4:
    """One chain's figures: ps, fF, fJ per transition and pW by input state."""
    label: str
    cell: str
    corner: str
    rise_ps: float
    fall_ps: float
    slew_in_rise_ps: float
    slew_in_fall_ps: float
    input_ff: float
    energy_fj: float
    leakage_pw: dict

    @property
    def mean_ps(self):
        return (self.rise_ps + self.fall_ps) / 2


def source(inversions, vdd, window_ns=WINDOW_NS):
    """Ramp at node a whose edge reaches the far end of `inversions` stages rising first."""
    low, high = (0, vdd) if inversions % 2 == 0 else (vdd, 0)
    t1, t2, ramp = START_NS, START_NS + window_ns, RAMP_PS / 1000
    return (f"va a 0 pwl(0 {low} {t1:.6g}n {low} {t1 + ramp:.6g}n {high} "
            f"{t2:.6g}n {high} {t2 + ramp:.6g}n {low})")


def loaded_copies(prefix, node, count, cell):
    """count copies of the cell on node, each loaded by FANOUT more."""
    lines = []
    for j in range(count):
        lines.append(f"x{prefix}_{j} {prefix}z{j} {node} vdd 0 {cell}")
        for k in range(FANOUT):
            lines.append(f"x{prefix}_{j}_{k} {prefix}w{j}_{k} {prefix}z{j} vdd 0 {cell}")
    return lines


def build_deck(chains, corner, models, load_ff=None, shaping=SHAPING):
    """The deck text and the result names it prints; load_ff puts a capacitor in place of the load cells."""
    if not chains:
        raise BenchError("no chain to simulate")
    if not shaping or any(fanout < 1 for fanout in shaping):
        raise BenchError(f"shaping fanouts {shaping} need at least one copy of fanout 1 or more")
    vdd = corner.vdd
    t1, t2 = START_NS, START_NS + WINDOW_NS
    stop = t2 + WINDOW_NS
    lines = ngspice.preamble(f"tran_fo4_{corner.name}: {len(chains)} chains", models, corner.temp,
                             [chain.netlist for chain in chains])
    lines += [f"vdd vdd 0 {vdd}", source(len(shaping), vdd), ""]
    for i, chain in enumerate(chains):
        lines.append(f"* chain {i}: {chain.label}")

        # shaping copies, each with its side loads, so the last one ends at b
        node = "a"
        for s, fanout in enumerate(shaping):
            out = f"b{i}" if s == len(shaping) - 1 else f"s{i}_{s}"
            lines.append(f"xs{i}_{s} {out} {node} vdd 0 {chain.cell}")
            lines += loaded_copies(f"sl{i}_{s}", out, fanout - 1, chain.cell)
            node = out

        # cell under test and its load
        lines += [f"vm{i} b{i} d{i} 0",
                  f"vd{i} vd{i} 0 {vdd}",
                  f"xd{i} y{i} d{i} vd{i} 0 {chain.cell}",
                  f"vy{i} y{i} l{i} 0"]
        if load_ff is not None:
            lines.append(f"cl{i} l{i} 0 {load_ff:.6g}f")
        else:
            lines += loaded_copies(f"l{i}", f"l{i}", FANOUT, chain.cell)
        lines.append("")

    # the cell's input rises at t1 and falls at t2
    mid, low, high = vdd / 2, 0.2 * vdd, 0.8 * vdd
    control = [".control", f"tran 0.5p {stop + 0.01:.6g}n 0 2p"]
    names = []
    for i in range(len(chains)):
        control += [
            f"meas tran fall_{i} trig v(b{i}) val={mid} rise=1 targ v(y{i}) val={mid} fall=1",
            f"meas tran rise_{i} trig v(b{i}) val={mid} fall=1 targ v(y{i}) val={mid} rise=1",
            f"meas tran slew_in_rise_{i} trig v(b{i}) val={low} rise=1 targ v(b{i}) val={high} rise=1",
            f"meas tran slew_in_fall_{i} trig v(b{i}) val={high} fall=1 targ v(b{i}) val={low} fall=1",
            f"meas tran q_fall_{i} integ i(vd{i}) from={t1}n to={t2}n",
            f"meas tran q_rise_{i} integ i(vd{i}) from={t2}n to={stop:.6g}n",
            f"meas tran qin_rise_{i} integ i(vm{i}) from={t1}n to={t2}n",
            f"meas tran qin_fall_{i} integ i(vm{i}) from={t2}n to={stop:.6g}n",
            f"meas tran y_low_{i} find v(y{i}) at={t2}n",
            f"meas tran y_high_{i} find v(y{i}) at={stop:.6g}n",
        ]
        names += [f"{quantity}_{i}" for quantity in QUANTITIES]
    control += ngspice.result_lines(names)

    # leakage power by state. The sweep's first point holds the source low, which leaves the
    # cell's input low after an even number of shaping copies. What the cell passes on to its
    # loads' gates, and what its own gate draws, is counted as the characteriser counts it.
    leak = []
    low_point, high_point = (0, 1) if len(shaping) % 2 == 0 else (1, 0)
    control.append(f"dc va 0 {vdd} {vdd}")
    for i in range(len(chains)):
        power = (f"-{vdd} * i(vd{i})[{{0}}] - v(y{i})[{{0}}] * i(vy{i})[{{0}}]"
                 f" + v(d{i})[{{0}}] * i(vm{i})[{{0}}]")
        control += [f"let leak_high_{i} = {power.format(high_point)}",
                    f"let leak_low_{i} = {power.format(low_point)}"]
        leak += [f"{quantity}_{i}" for quantity in LEAKAGE]
    control += ngspice.result_lines(leak) + [".endc", ".end", ""]
    return "\n".join(lines + control), names + leak


def result(values, name, label):
    return ngspice.take(values, name, BenchError, label)


def reduce(chains, corner, values):
    """Fo4 figures of every chain from the results of build_deck's deck."""
    vdd = corner.vdd
    window = WINDOW_NS * 1e-9
    out = []
    for i, chain in enumerate(chains):
        get = lambda quantity: result(values, f"{quantity}_{i}", chain.label)   # noqa: E731
        if not (get("y_high") >= (1 - SETTLED) * vdd and get("y_low") <= SETTLED * vdd):
            raise BenchError(f"{chain.label}: output not settled within {WINDOW_NS} ns "
                             f"(high {get('y_high'):.3f} V, low {get('y_low'):.3f} V)")
        for quantity in ("rise", "fall", "slew_in_rise", "slew_in_fall"):
            if not get(quantity) > 0:
                raise BenchError(f"{chain.label}: {quantity} is {get(quantity):g} s")
        leak_high, leak_low = get("leak_high"), get("leak_low")
        supply = -(get("q_rise") + get("q_fall")) * vdd - (leak_high + leak_low) * window
        input_charge = (get("qin_rise") - get("qin_fall")) / 2
        if not input_charge > 0:
            raise BenchError(f"{chain.label}: input charge is {input_charge:g} C")
        out.append(Fo4(chain.label, chain.cell, corner.name,
                       rise_ps=get("rise") * 1e12, fall_ps=get("fall") * 1e12,
                       slew_in_rise_ps=get("slew_in_rise") * 1e12,
                       slew_in_fall_ps=get("slew_in_fall") * 1e12,
                       input_ff=input_charge / vdd * 1e15,
                       energy_fj=supply / 2 * 1e15,
                       leakage_pw={"A": leak_high * 1e12, "!A": leak_low * 1e12}))
    return out


def run(chains, corner, models, folder, kit, load_ff=None, shaping=SHAPING):
    deck, names = build_deck(chains, corner, models, load_ff, shaping)
    return reduce(chains, corner, ngspice.run(deck, folder, names, kit))


# a second opinion: the middle stage of a long chain at fanout 4

def chain_deck(chain, corner, models, stages=CHAIN_STAGES):
    """Identical stages, each driving the next and three side copies loaded by four."""
    if stages < 3:
        raise BenchError(f"a chain of {stages} stages has no middle stage with stages on both sides")
    vdd = corner.vdd
    middle = stages // 2
    stop = START_NS + 2 * CHAIN_WINDOW_NS
    lines = ngspice.preamble(f"tran_chain_{chain.cell}_{corner.name}: {stages} stages at fanout {FANOUT}",
                             models, corner.temp, [chain.netlist])
    lines += [f"vdd vdd 0 {vdd}", source(middle, vdd, CHAIN_WINDOW_NS), ""]
    for s in range(stages):
        node = "a" if s == 0 else f"n{s}"
        lines.append(f"xc{s} n{s + 1} {node} vdd 0 {chain.cell}")
        sides = FANOUT if s == stages - 1 else FANOUT - 1
        lines += loaded_copies(f"cs{s}", f"n{s + 1}", sides, chain.cell)
    into, out = f"n{middle}", f"n{middle + 1}"
    mid = vdd / 2
    control = ["", ".control", f"tran 0.5p {stop + 0.01:.6g}n 0 2p",
               f"meas tran fall trig v({into}) val={mid} rise=1 targ v({out}) val={mid} fall=1",
               f"meas tran rise trig v({into}) val={mid} fall=1 targ v({out}) val={mid} rise=1",
               *ngspice.result_lines(["rise", "fall"]), ".endc", ".end", ""]
    return "\n".join(lines + control), ["rise", "fall"]


def chain_delays(chain, values):
    """(rise, fall) of the middle stage in ps."""
    out = []
    for name in ("rise", "fall"):
        value = result(values, name, chain.label)
        if not value > 0:
            raise BenchError(f"{chain.label}: chain {name} is {value:g} s")
        out.append(value * 1e12)
    return tuple(out)


def run_chain(chain, corner, models, folder, kit, stages=CHAIN_STAGES):
    deck, names = chain_deck(chain, corner, models, stages)
    return chain_delays(chain, ngspice.run(deck, folder, names, kit))

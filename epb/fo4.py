"""Fanout-of-4 bench: many one-input cells side by side in one deck, each in its own chain.

Every chain is a shaping copy of the cell, driven by one ideal ramp shared by all chains,
then the cell under test on a supply of its own, four copies as its load and sixteen more
behind them, so that the load inverters see their own Miller charge. A zero-volt source in
front of the cell under test reads the charge its input draws.
"""

from dataclasses import dataclass
from pathlib import Path

from . import ngspice

RAMP_PS = 50.0
START_NS = 0.2
WINDOW_NS = 3.0
FANOUT = 4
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


def build_deck(chains, corner, models, load_ff=None):
    """The deck text and the result names it prints; load_ff puts a capacitor in place of the load cells."""
    if not chains:
        raise BenchError("no chain to simulate")
    vdd = corner.vdd
    t1, t2 = START_NS, START_NS + WINDOW_NS
    stop = t2 + WINDOW_NS
    ramp = RAMP_PS / 1000
    lines = ngspice.preamble(f"tran_fo4_{corner.name}: {len(chains)} chains", models, corner.temp,
                             [chain.netlist for chain in chains])
    lines += [f"vdd vdd 0 {vdd}", f"va a 0 {ngspice.up_and_down(t1, t2, ramp, vdd)}", ""]
    for i, chain in enumerate(chains):
        lines += [
            f"* chain {i}: {chain.label}",
            f"xs{i} b{i} a vdd 0 {chain.cell}",
            f"vm{i} b{i} d{i} 0",
            f"vd{i} vd{i} 0 {vdd}",
            f"xd{i} y{i} d{i} vd{i} 0 {chain.cell}",
            f"vy{i} y{i} l{i} 0",
        ]
        if load_ff is not None:
            lines.append(f"cl{i} l{i} 0 {load_ff:.6g}f")
        else:
            for j in range(FANOUT):
                lines.append(f"xl{i}_{j} z{i}_{j} l{i} vdd 0 {chain.cell}")
                for k in range(FANOUT):
                    lines.append(f"xf{i}_{j}_{k} w{i}_{j}_{k} z{i}_{j} vdd 0 {chain.cell}")
        lines.append("")

    # the shaping copy inverts, so the cell's input falls on the ramp's rise
    mid, low, high = vdd / 2, 0.2 * vdd, 0.8 * vdd
    control = [".control", f"tran 0.5p {stop + 0.01:.6g}n 0 2p"]
    names = []
    for i in range(len(chains)):
        control += [
            f"meas tran rise_{i} trig v(b{i}) val={mid} fall=1 targ v(y{i}) val={mid} rise=1",
            f"meas tran fall_{i} trig v(b{i}) val={mid} rise=1 targ v(y{i}) val={mid} fall=1",
            f"meas tran slew_in_fall_{i} trig v(b{i}) val={high} fall=1 targ v(b{i}) val={low} fall=1",
            f"meas tran slew_in_rise_{i} trig v(b{i}) val={low} rise=1 targ v(b{i}) val={high} rise=1",
            f"meas tran q_rise_{i} integ i(vd{i}) from={t1}n to={t2}n",
            f"meas tran q_fall_{i} integ i(vd{i}) from={t2}n to={stop:.6g}n",
            f"meas tran qin_fall_{i} integ i(vm{i}) from={t1}n to={t2}n",
            f"meas tran qin_rise_{i} integ i(vm{i}) from={t2}n to={stop:.6g}n",
            f"meas tran y_high_{i} find v(y{i}) at={t2}n",
            f"meas tran y_low_{i} find v(y{i}) at={stop:.6g}n",
        ]
        names += [f"{quantity}_{i}" for quantity in QUANTITIES]
    control += ngspice.result_lines(names)

    # leakage power by state: point 0 has the cell's input high, point 1 low. What the
    # cell passes on to its loads' gates, and what its own gate draws, is counted as the
    # characteriser counts it.
    leak = []
    control.append(f"dc va 0 {vdd} {vdd}")
    for i in range(len(chains)):
        power = (f"-{vdd} * i(vd{i})[{{0}}] - v(y{i})[{{0}}] * i(vy{i})[{{0}}]"
                 f" + v(d{i})[{{0}}] * i(vm{i})[{{0}}]")
        control += [f"let leak_high_{i} = {power.format(0)}",
                    f"let leak_low_{i} = {power.format(1)}"]
        leak += [f"{quantity}_{i}" for quantity in LEAKAGE]
    control += ngspice.result_lines(leak) + [".endc", ".end", ""]
    return "\n".join(lines + control), names + leak


def reduce(chains, corner, values):
    """Fo4 figures of every chain from the results of build_deck's deck."""
    vdd = corner.vdd
    window = WINDOW_NS * 1e-9
    out = []
    for i, chain in enumerate(chains):
        get = lambda quantity: values[f"{quantity}_{i}"]   # noqa: E731
        if get("y_high") < (1 - SETTLED) * vdd or get("y_low") > SETTLED * vdd:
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


def run(chains, corner, models, folder, kit, load_ff=None):
    deck, names = build_deck(chains, corner, models, load_ff)
    return reduce(chains, corner, ngspice.run(deck, folder, names, kit))

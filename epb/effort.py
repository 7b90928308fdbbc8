"""Logical-effort study of the receiver's output chain: fits, choice and the sweep deck.

Each leaf's delay is fitted against its electrical fanout h, and tau, g and p come from the
lines ("Speed Optimization via Gate Sizing", slides 33 to 37). The receiver's output stage
is stage 1, and the chain after it is chosen from the fits. A brute-force sweep over ladder
chains, run by signoff as the effort bench, shows how far the choice is from the best.
"""

import argparse
import itertools
import json
import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

from . import corners, library, ngspice, parallel, rx
from .catalogue import describe
from .corners import CornerError
from .kit import KIT, KitError, kit_root

COMMAND = "python3 -m epb.effort"
CHAIN_FILE = Path(__file__).with_name("rx_chain.json")
OUT = Path("build/effort")
EXTRACTED = Path("build/extracted")
MERGED = Path("build/merged")

LEAVES = (16, 8, 4, 2, 1)
LEAF = "epb_inv_{}"
UNIT = "epb_inv_1"
FANOUTS = (1, 2, 3, 4, 6, 8)
LADDER = (1, 2, 3, 4, 6, 8, 11, 16, 23, 32, 45)
LEAF_COUNTS = (0, 2, 4)
LOAD_FF = 150.0
CHOICE_CORNER = "typ_1p20V_25C"

RECEIVER = "epb_cml2cmos_1"
BIAS = "epb_bias_1"
RX_LOAD = "epb_inv_2"
RX_SWING = 0.15
# stage 1 of the sweep: the leaf closest to the receiver's output leaf, behind a copy of itself
SWEEP_STAGE1 = "epb_inv_2"

# fit decks: both edges of a ramp, each given a window
FIT_RAMP_PS = 30.0
FIT_START_NS = 0.2
FIT_WINDOW_NS = 1.0
FIT_STEP_PS = 5.0
RX_START_NS = 1.0
RX_WINDOW_NS = 2.0
RX_EDGE_PS = 50.0
RX_STEP_PS = 10.0

# sweep deck. A chain that has not settled to within 1 % of a rail by the end of a window
# starts its second edge early and can only be slower than it reads, which is enough to
# leave it out of the best; the best and the chosen chain must settle.
SWEEP_RAMP_PS = 30.0
SWEEP_START_NS = 0.1
SWEEP_WINDOW_NS = 1.0
SWEEP_STEP_PS = 10.0
SETTLED = 0.01
# KLU orders a matrix of thirty thousand devices in a fraction of a second, where the default
# solver takes a minute, and the looser tolerance saves iterations; a comparison run read every
# chain's delay the same (doc/effort.md)
SWEEP_OPTIONS = "klu reltol=3e-3"


class EffortError(Exception):
    pass


# chains

def leaves_for(units):
    """Leaf sizes, largest first, that add up to a stage of units unit leaves."""
    if isinstance(units, bool) or not isinstance(units, int) or units < 1:
        raise EffortError(f"a stage of {units!r} unit leaves cannot be built from leaves")
    parts = []
    for leaf in LEAVES:
        while units >= leaf:
            parts.append(leaf)
            units -= leaf
    return parts


def check_polarity(chain):
    """RX_Y follows Y only through an even number of leaves."""
    if len(chain) % 2:
        raise EffortError(f"chain {label(chain)} has {len(chain)} leaves, so RX_Y would not follow RX_P")
    return chain


def label(chain):
    return " ".join(str(units) for units in chain) if chain else "none"


def ladder_chains(ladder=LADDER, counts=LEAF_COUNTS):
    """Every monotone chain of ladder sizes with an allowed number of leaves."""
    for count in counts:
        check_polarity((0,) * count)
    return [chain for count in counts for chain in itertools.combinations_with_replacement(ladder, count)]


# fits

@dataclass(frozen=True)
class Line:
    slope: float
    intercept: float
    residuals: tuple


def fit_line(points):
    """Least-squares line through (h, delay) points."""
    points = list(points)
    if len(points) < 2:
        raise EffortError(f"{len(points)} points: a line needs at least two")
    for h, delay in points:
        if not (math.isfinite(h) and math.isfinite(delay)):
            raise EffortError(f"point ({h}, {delay}) is not finite")
    count = len(points)
    mean_h = sum(h for h, _ in points) / count
    mean_d = sum(d for _, d in points) / count
    spread = sum((h - mean_h) ** 2 for h, _ in points)
    if spread == 0:
        raise EffortError("every point has the same fanout, so the slope is undefined")
    slope = sum((h - mean_h) * (d - mean_d) for h, d in points) / spread
    if slope < 0:
        raise EffortError(f"slope {slope:.4g} is negative: delay must grow with fanout")
    intercept = mean_d - slope * mean_h
    residuals = tuple(d - (slope * h + intercept) for h, d in points)
    return Line(slope, intercept, residuals)


@dataclass(frozen=True)
class Fit:
    """Delay against fanout of one cell at one corner, rise and fall fitted apart (ps)."""
    cell: str
    corner: str
    rise: Line
    fall: Line
    points: dict
    input_ff: float = None

    @property
    def slope(self):
        return (self.rise.slope + self.fall.slope) / 2

    @property
    def intercept(self):
        return (self.rise.intercept + self.fall.intercept) / 2

    def g(self, tau):
        return self.slope / tau

    def p(self, tau):
        return self.intercept / tau


def fit(cell, corner, rise_points, fall_points, input_ff=None):
    return Fit(cell, corner, fit_line(rise_points), fit_line(fall_points),
               {"rise": list(rise_points), "fall": list(fall_points)}, input_ff)


def best_stage_effort(p_inv):
    """rho with p_inv + rho (1 - ln rho) = 0, by bisection above e."""
    if not math.isfinite(p_inv) or p_inv < 0:
        raise EffortError(f"parasitic delay {p_inv} must be a finite number of at least 0")
    equation = lambda rho: p_inv + rho * (1 - math.log(rho))      # noqa: E731
    low, high = math.e, math.e
    while equation(high) > 0:
        high *= 2
    for _ in range(200):
        middle = (low + high) / 2
        if equation(middle) > 0:
            low = middle
        else:
            high = middle
    return (low + high) / 2


# gate widths, which size stage 1 and the receiver's load against the unit leaf

def gate_width(devices, gate, drain=None):
    width = sum(d.w for d in devices if getattr(d, "gate", None) == gate and (drain is None or d.drain == drain))
    if width <= 0:
        raise EffortError(f"no device has its gate on {gate}")
    return width


def stage1_units(sizes=rx.DEFAULT):
    """The receiver's output leaf (the inverter that drives Y) in unit leaves, by gate width."""
    leaf = gate_width(rx.receiver_devices(sizes), "O1", "Y")
    return leaf / gate_width(describe(UNIT).devices, "A")


def rx_fanout(h, sizes=rx.DEFAULT):
    """Electrical fanout of the receiver's output leaf when Y drives h copies of RX_LOAD."""
    load = gate_width(describe(RX_LOAD).devices, "A")
    return h * load / gate_width(rx.receiver_devices(sizes), "O1", "Y")


# choice

@dataclass(frozen=True)
class Choice:
    corner: str
    tau_ps: float
    p_inv: float
    g_stage1: float
    p_stage1: float
    stage1_units: float
    unit_ff: float
    electrical: float
    rho: float
    ideal_stages: float
    stages: int
    stage_effort: float
    chain: tuple

    def as_record(self):
        return {"corner": self.corner, "tau_ps": round(self.tau_ps, 3), "p_inv": round(self.p_inv, 3),
                "g_stage1": round(self.g_stage1, 3), "p_stage1": round(self.p_stage1, 2),
                "stage1_units": round(self.stage1_units, 3), "unit_ff": round(self.unit_ff, 3),
                "H": round(self.electrical, 2), "rho": round(self.rho, 3),
                "ideal_stages": round(self.ideal_stages, 3), "stages": self.stages,
                "stage_effort": round(self.stage_effort, 3), "chain": list(self.chain)}


def choose(fits, corner, load_ff=LOAD_FF, stage1=None, receiver=RECEIVER):
    """The chain after stage 1 from the fits at one corner.

    H is the load over stage 1's input capacitance. The stage count is the allowed one
    (stage 1 and an even number of leaves) nearest log F / log rho, and each leaf's size
    follows from the stage effort, working back from the load, rounded to whole unit leaves."""
    unit = fits.get((UNIT, corner))
    rx_fit = fits.get((receiver, corner))
    if unit is None or rx_fit is None:
        raise EffortError(f"the choice at {corner} needs the fits of {UNIT} and {receiver}")
    if not unit.input_ff or unit.input_ff <= 0:
        raise EffortError(f"{UNIT} at {corner} has no input capacitance")
    stage1 = stage1_units() if stage1 is None else stage1
    tau = unit.slope
    if tau <= 0:
        raise EffortError(f"tau at {corner} is {tau} ps")
    p_inv = unit.p(tau)
    g1 = rx_fit.g(tau)
    electrical = load_ff / (stage1 * unit.input_ff)
    effort = g1 * electrical
    if effort <= 1:
        raise EffortError(f"path effort {effort:.3g} needs no chain")
    rho = best_stage_effort(p_inv)
    ideal = math.log(effort) / math.log(rho)

    # stage 1 and 0, 2 or 4 leaves, the nearest to the ideal count
    allowed = [1 + count for count in LEAF_COUNTS]
    stages = min(allowed, key=lambda n: (abs(n - ideal), n))
    stage_effort = effort ** (1 / stages)
    sizes, load = [], load_ff / unit.input_ff
    for _ in range(stages - 1):
        load /= stage_effort
        sizes.append(load)
    chain = tuple(max(1, round(size)) for size in reversed(sizes))
    return Choice(corner, tau, p_inv, g1, rx_fit.p(tau), stage1, unit.input_ff, electrical, rho, ideal,
                  stages, stage_effort, check_polarity(chain))


def predicted_ps(chain, fits, corner, stage1_fit, stage1_units_, load_ff=LOAD_FF):
    """Delay of stage 1 and the chain from the fits: the sum of g h + p over the stages,
    with each leaf stage taking the capacitance-weighted g and p of its leaves."""
    unit = fits[(UNIT, corner)]
    tau = unit.slope
    sizes = [stage1_units_, *chain]
    loads = [*chain, load_ff / unit.input_ff]
    total = stage1_fit.slope * loads[0] / sizes[0] + stage1_fit.intercept
    for units, load in zip(chain, loads[1:]):
        parts = leaves_for(units)
        g = sum(fits[(LEAF.format(leaf), corner)].g(tau) * leaf for leaf in parts) / units
        p = sum(fits[(LEAF.format(leaf), corner)].p(tau) * leaf for leaf in parts) / units
        total += tau * (g * load / units + p)
    return total


# decks

def _loaded(prefix, node, count, cell, fanout):
    """count copies of cell on node, each driving fanout copies more."""
    lines = []
    for j in range(count):
        lines.append(f"x{prefix}{j} {prefix}z{j} {node} vdd 0 {cell}")
        lines += [f"x{prefix}{j}_{k} {prefix}w{j}_{k} {prefix}z{j} vdd 0 {cell}" for k in range(fanout)]
    return lines


def fit_deck(cell, netlists, corner, models, fanouts=FANOUTS):
    """The cell at each fanout h: driven by a copy at fanout h, itself behind a copy at fanout
    h, and loaded by h copies, each loaded by h more. A 0 V source reads its input charge."""
    vdd = corner.vdd
    t1 = FIT_START_NS
    t2 = t1 + FIT_WINDOW_NS
    stop = t2 + FIT_WINDOW_NS
    ramp = FIT_RAMP_PS / 1000
    lines = ngspice.preamble(f"tran_effort_fit_{cell}_{corner.name}: delay against fanout {fanouts}",
                             models, corner.temp, netlists)
    lines += [f"vdd vdd 0 {vdd}",
              f"va a 0 pwl(0 0 {t1:g}n 0 {t1 + ramp:g}n {vdd} {t2:g}n {vdd} {t2 + ramp:g}n 0)", ""]
    names = []
    for k, h in enumerate(fanouts):
        lines += [f"* fanout {h}",
                  f"xs{k} s{k} a vdd 0 {cell}", *_loaded(f"ss{k}_", f"s{k}", h - 1, cell, h),
                  f"xd{k} d{k} s{k} vdd 0 {cell}", *_loaded(f"sd{k}_", f"d{k}", h - 1, cell, h),
                  f"vm{k} d{k} i{k} 0",
                  f"xu{k} y{k} i{k} vdd 0 {cell}", *_loaded(f"l{k}_", f"y{k}", h, cell, h), ""]
    half = vdd / 2
    control = [".control", f"tran 1p {stop + 0.01:g}n 0 {FIT_STEP_PS:g}p"]
    for k in range(len(fanouts)):
        control += [
            f"meas tran fall_{k} trig v(d{k}) val={half} rise=1 targ v(y{k}) val={half} fall=1",
            f"meas tran rise_{k} trig v(d{k}) val={half} fall=1 targ v(y{k}) val={half} rise=1",
            f"meas tran qin_rise_{k} integ i(vm{k}) from={t1}n to={t2}n",
            f"meas tran qin_fall_{k} integ i(vm{k}) from={t2}n to={stop:g}n"]
        names += [f"{q}_{k}" for q in ("fall", "rise", "qin_rise", "qin_fall")]
    control += ngspice.result_lines(names) + [".endc", ".end", ""]
    return "\n".join(lines + control), names


def reduce_fit(cell, corner, values, fanouts=FANOUTS, input_at=4):
    rise, fall, input_ff = [], [], None
    for k, h in enumerate(fanouts):
        get = lambda name: ngspice.take(values, f"{name}_{k}", EffortError, f"{cell} h {h}")   # noqa: E731
        rise.append((float(h), get("rise") * 1e12))
        fall.append((float(h), get("fall") * 1e12))
        if h == input_at:
            input_ff = (get("qin_rise") - get("qin_fall")) / 2 / corner.vdd * 1e15
    if input_ff is None or input_ff <= 0:
        raise EffortError(f"{cell} at {corner.name}: input capacitance {input_ff} fF")
    return fit(cell, corner.name, rise, fall, input_ff)


def rx_fit_deck(netlists, corner, models, fanouts=FANOUTS, swing=RX_SWING, load=RX_LOAD):
    """The receiver with its bias cell from an ideal CML source, Y loaded by h copies of
    the load leaf, each loaded by h more; one receiver per fanout on the same inputs."""
    vdd = corner.vdd
    t1 = RX_START_NS
    t2 = t1 + RX_WINDOW_NS
    stop = t2 + RX_WINDOW_NS
    edge = RX_EDGE_PS / 1000
    lines = ngspice.preamble(f"tran_effort_fit_{RECEIVER}_{corner.name}: delay against fanout {fanouts} "
                             f"at {swing * 1000:g} mV", models, corner.temp, netlists)
    lines += [f"vdd vdd 0 {vdd}", f"vbias vdd_bias 0 {vdd}", "vsst vsst 0 0",
              f"vcm cm 0 {vdd - swing / 2:g}",
              f"vdiff diff 0 pwl(0 {-swing:g} {t1 - edge / 2:g}n {-swing:g} {t1 + edge / 2:g}n {swing:g} "
              f"{t2 - edge / 2:g}n {swing:g} {t2 + edge / 2:g}n {-swing:g})",
              "eap ap cm diff 0 0.5", "ean an cm diff 0 -0.5",
              f"XB vbn vdd_bias 0 {BIAS}", ".nodeset v(vbn)=0.5", ""]
    for k, h in enumerate(fanouts):
        lines += [f"* fanout {h}", f"XR{k} y{k} ap an vbn vdd 0 vsst {RECEIVER}",
                  *_loaded(f"l{k}_", f"y{k}", h, load, h), ""]
    half = vdd / 2
    control = [".control", f"tran 1p {stop + 0.01:g}n 0 {RX_STEP_PS:g}p"]
    names = []
    for k in range(len(fanouts)):
        control += [f"meas tran rise_{k} trig v(diff) val=0 rise=1 targ v(y{k}) val={half} rise=1",
                    f"meas tran fall_{k} trig v(diff) val=0 fall=1 targ v(y{k}) val={half} fall=1"]
        names += [f"rise_{k}", f"fall_{k}"]
    control += ngspice.result_lines(names) + [".endc", ".end", ""]
    return "\n".join(lines + control), names


def reduce_rx_fit(corner, values, fanouts=FANOUTS, sizes=rx.DEFAULT):
    rise, fall = [], []
    for k, h in enumerate(fanouts):
        get = lambda name: ngspice.take(values, f"{name}_{k}", EffortError, f"{RECEIVER} h {h}")   # noqa: E731
        rise.append((rx_fanout(h, sizes), get("rise") * 1e12))
        fall.append((rx_fanout(h, sizes), get("fall") * 1e12))
    return fit(RECEIVER, corner.name, rise, fall)


def sweep_chains(chosen):
    """The ladder chains and the chosen one as the last candidate, each with its label."""
    check_polarity(tuple(chosen))
    for units in chosen:
        leaves_for(units)
    return [("ladder", tuple(chain)) for chain in ladder_chains()] + [("chosen", tuple(chosen))]


STAGE = "epb_effort_stage_{}"
SWEEP_LINE = "epb_sweep"


def stage_cells(candidates):
    """A subcircuit for each stage size in use, its leaves side by side. The deck then
    holds one line a stage, which keeps a thousand chains quick to read."""
    sizes = sorted({units for _, chain in candidates for units in chain})
    lines = []
    for units in sizes:
        lines += [f".subckt {STAGE.format(units)} out in vdd",
                  *[f"x{part} out in vdd 0 {LEAF.format(leaf)}" for part, leaf in enumerate(leaves_for(units))],
                  ".ends", ""]
    return lines


def chain_lines(index, chain, load_ff):
    """The stages of one chain after its stage 1, whose output is n<index>_0, into the load
    at e<index>."""
    lines, node = [], f"n{index}_0"
    for stage, units in enumerate(chain, start=1):
        out = f"e{index}" if stage == len(chain) else f"n{index}_{stage}"
        lines.append(f"xc{index}_{stage} {out} {node} vdd {STAGE.format(units)}")
        node = out
    if not chain:
        lines.append(f"vc{index} e{index} {node} 0")
    return lines + [f"cl{index} e{index} 0 {load_ff:g}f"]


def measure_loop(count, trigger, senses, high_at, stop):
    """Both delays of every chain from its trigger, whose senses give a rising and then a
    falling end, and the levels that tell whether it settled, in one loop."""
    return ["let k = 0",
            f"while k < {count}",
            '  set i = "$&k"',
            f"  meas tran rise_$i trig {trigger} {senses[0]}=1 targ v(e$i) val=$half rise=1",
            f"  meas tran fall_$i trig {trigger} {senses[1]}=1 targ v(e$i) val=$half fall=1",
            f"  meas tran high_$i find v(e$i) at={high_at:g}n",
            f"  meas tran low_$i find v(e$i) at={stop - 0.005:g}n",
            "  let k = k + 1",
            "end",
            f'echo "{SWEEP_LINE} {count}"']


def sweep_deck(chosen, load_ff=LOAD_FF, candidates=None):
    """The effort bench: every chain behind a stage 1 of its own into the load, for one
    rising and one falling edge. signoff supplies the models, vdd and the cells."""
    candidates = sweep_chains(chosen) if candidates is None else candidates
    for _, chain in candidates:
        check_polarity(chain)
    t1 = SWEEP_START_NS
    t2 = t1 + SWEEP_WINDOW_NS
    stop = t2 + SWEEP_WINDOW_NS
    ramp = SWEEP_RAMP_PS / 1000
    lines = [f"* effort bench: {len(candidates)} chains behind {SWEEP_STAGE1} into {load_ff:g} fF",
             f"* written by epb ({COMMAND} build), do not edit",
             "* signoff supplies the models, .temp, .param vdd and the cells",
             "",
             f".option {SWEEP_OPTIONS}",
             *stage_cells(candidates),
             "vdd vdd 0 {vdd}",
             f"va a 0 pwl(0 0 {t1:g}n 0 {t1 + ramp:g}n {{vdd}} {t2:g}n {{vdd}} {t2 + ramp:g}n 0)",
             ""]
    for index, (kind, chain) in enumerate(candidates):
        lines += [f"xa{index} s{index} a vdd 0 {SWEEP_STAGE1}",
                  f"xb{index} n{index}_0 s{index} vdd 0 {SWEEP_STAGE1}",
                  *chain_lines(index, chain, load_ff)]

    # only the nets that are measured are kept, which saves most of the memory and time
    saved = ["v(vdd)"] + [f"v(s{i})" for i in range(len(candidates))] + [f"v(e{i})" for i in range(len(candidates))]
    lines += ["", ".control"]
    lines += ["save " + " ".join(saved[k:k + 16]) for k in range(0, len(saved), 16)]
    lines += [f"tran {SWEEP_STEP_PS:g}p {stop:g}n",
              "meas tran vdd_v find v(vdd) at=0", "let half_v = 0.5 * vdd_v", "set half = $&half_v",
              # stage 1 and an even number of leaves invert once, so a falling s gives a rising end
              *measure_loop(len(candidates), "v(s$i) val=$half", ("fall", "rise"), t2, stop),
              ".endc", "", ".end", ""]
    return "\n".join(lines)


# the effort bench's post step

@dataclass(frozen=True)
class Candidate:
    index: int
    kind: str
    chain: tuple
    delay_ps: float
    settled: bool = True

    @property
    def units(self):
        return sum(self.chain)


def _number(text, number, line):
    try:
        return float(text.split()[0])
    except (IndexError, ValueError):
        raise EffortError(f"line {number}: garbled value: {line.strip()}") from None


def read_sweep(log, candidates):
    """The candidates, in the order the deck was written, with the mean of their rising and
    falling delay from an effort bench log, each marked settled when its output reached the
    rail by the end of both windows."""
    values, vdd, count = {}, None, None
    for number, line in enumerate(log.splitlines(), start=1):
        words = line.split()
        if words[:1] == [SWEEP_LINE]:
            try:
                count = int(words[1])
            except (IndexError, ValueError):
                raise EffortError(f"line {number}: garbled sweep line: {line.strip()}") from None
            continue
        name, equals, rest = line.partition("=")
        name = name.strip()
        if not equals:
            continue
        if name == "vdd_v":
            vdd = _number(rest, number, line)
            continue
        quantity, _, index = name.partition("_")
        if quantity not in ("rise", "fall", "high", "low") or not index.isdigit():
            continue
        value = _number(rest, number, line)
        if not math.isfinite(value):
            raise EffortError(f"line {number}: {name} is not finite")
        if quantity in ("rise", "fall") and value <= 0:
            raise EffortError(f"line {number}: {name} is {value}, not a positive delay")
        if quantity in values.get(int(index), {}):
            raise EffortError(f"line {number}: {name} is printed twice")
        values.setdefault(int(index), {})[quantity] = value
    if count is None:
        raise EffortError("the log has no sweep line, so the run did not finish its measures")
    if count != len(candidates):
        raise EffortError(f"the log swept {count} chains, not the {len(candidates)} candidates")
    if vdd is None or not vdd > 0:
        raise EffortError("the log gives no supply (vdd_v)")
    found = []
    for index, (kind, chain) in enumerate(candidates):
        got = values.get(index, {})
        missing = [q for q in ("rise", "fall", "high", "low") if q not in got]
        if missing:
            raise EffortError(f"chain {index} ({kind} {label(chain)}) has no {', '.join(missing)}")
        settled = got["high"] >= (1 - SETTLED) * vdd and got["low"] <= SETTLED * vdd
        found.append(Candidate(index, kind, tuple(chain), (got["rise"] + got["fall"]) / 2 * 1e12, settled))
    stray = sorted(set(values) - set(range(len(candidates))))
    if stray:
        raise EffortError(f"figures of chains {stray} that are no candidates")
    return found


def best(candidates):
    """The fastest settled candidate; of equal delays, the one with fewer unit leaves, then
    the first. A chain that did not settle reads fast on its second edge, so it may be left
    out only where even that reading is slower than the best."""
    settled = [c for c in candidates if c.settled]
    if not settled:
        raise EffortError("no candidate settled within its window")
    fastest = min(settled, key=lambda c: (c.delay_ps, c.units, c.index))
    undecided = [c for c in candidates if not c.settled and c.delay_ps <= fastest.delay_ps]
    if undecided:
        raise EffortError(f"chain {label(undecided[0].chain)} did not settle and reads "
                          f"{undecided[0].delay_ps:.1f} ps, no slower than the best {fastest.delay_ps:.1f} ps")
    return fastest


def gap(candidates):
    """(gap_pct, chosen, best) with the chosen chain one of the candidates."""
    chosen = [c for c in candidates if c.kind == "chosen"]
    if len(chosen) != 1:
        raise EffortError(f"{len(chosen)} chosen chains in the sweep, not one")
    if not chosen[0].settled:
        raise EffortError(f"the chosen chain {label(chosen[0].chain)} did not settle within its window")
    fastest = best(candidates)
    return 100 * (chosen[0].delay_ps - fastest.delay_ps) / fastest.delay_ps, chosen[0], fastest


def gap_lines(candidates):
    pct, chosen, fastest = gap(candidates)
    lines = [f"gap_pct = {pct:.6g}", f"chosen_ps = {chosen.delay_ps:.6g}", f"best_ps = {fastest.delay_ps:.6g}",
             f"best_leaves = {len(fastest.chain)}"]
    lines += [f"best_leaf_{k} = {units}" for k, units in enumerate(fastest.chain, start=1)]
    lines += [f"chains swept: {len(candidates)}, of which {sum(not c.settled for c in candidates)} "
              "did not settle within the window and read slower than the best",
              f"chosen chain: {label(chosen.chain)}",
              f"best chain: {fastest.kind} {label(fastest.chain)}"]
    return lines


def receiver_deck(candidates, vdd, swing=RX_SWING, load_ff=LOAD_FF):
    """Chains behind the receiver itself, all on one bias cell and one CML source, for a
    second opinion on the sweep's stand-in stage 1. Y follows AP, so an AP - AN that rises
    gives a rising end through an even number of leaves."""
    t1 = RX_START_NS
    t2 = t1 + 2 * SWEEP_WINDOW_NS
    stop = t2 + 2 * SWEEP_WINDOW_NS
    edge = RX_EDGE_PS / 1000
    lines = [f"* {len(candidates)} chains behind {RECEIVER} at {swing * 1000:g} mV into {load_ff:g} fF",
             f".option {SWEEP_OPTIONS}",
             f"vdd vdd 0 {vdd}", f"vbias vdd_bias 0 {vdd}", "vsst vsst 0 0", f"vcm cm 0 {vdd - swing / 2:g}",
             f"vdiff diff 0 pwl(0 {-swing:g} {t1 - edge / 2:g}n {-swing:g} {t1 + edge / 2:g}n {swing:g} "
             f"{t2 - edge / 2:g}n {swing:g} {t2 + edge / 2:g}n {-swing:g})",
             "eap ap cm diff 0 0.5", "ean an cm diff 0 -0.5", f"XB vbn vdd_bias 0 {BIAS}", ".nodeset v(vbn)=0.5", ""]
    lines += stage_cells(candidates)
    for index, (kind, chain) in enumerate(candidates):
        check_polarity(chain)
        lines += [f"xr{index} n{index}_0 ap an vbn vdd 0 vsst {RECEIVER}", *chain_lines(index, chain, load_ff)]
    lines += ["", ".control", f"tran {SWEEP_STEP_PS:g}p {stop:g}n", "meas tran vdd_v find v(vdd) at=0",
              "let half_v = 0.5 * vdd_v", "set half = $&half_v",
              *measure_loop(len(candidates), "v(diff) val=0", ("rise", "fall"), t2, stop), ".endc", ".end", ""]
    return "\n".join(lines)


def receiver_check(corner, folder, extracted=EXTRACTED, merged=MERGED, jobs=None, kit=KIT):
    """Every two-leaf ladder chain and the chosen one behind the receiver at one corner,
    split over jobs decks."""
    chosen = read_chain()
    candidates = [("ladder", chain) for chain in ladder_chains(counts=(2,))] + [("chosen", chosen)]
    netlists = [Path(extracted) / f"{RECEIVER}.spice", Path(extracted) / f"{BIAS}.spice",
                *[Path(merged) / f"{LEAF.format(leaf)}.spice" for leaf in LEAVES]]
    missing = [str(path) for path in netlists if not path.is_file()]
    if missing:
        raise EffortError(f"no netlist {', '.join(missing)}; run make first")
    count = library.workers(jobs)
    parts = [candidates[k::count] for k in range(count)]
    runs = []
    models = corner.model_lines(kit_root(kit))
    for k, part in enumerate(parts):
        deck = "\n".join(ngspice.preamble(f"receiver check {k}", models, corner.temp, netlists)
                         + receiver_deck(part, corner.vdd).splitlines()[1:])
        runs.append((deck, Path(folder) / f"part_{k}", []))
    try:
        library.run_all(runs, count, kit)
    except ngspice.SimulationError as error:
        raise EffortError(str(error)) from None
    found = []
    for k, part in enumerate(parts):
        found += read_sweep((Path(folder) / f"part_{k}" / "run.log").read_text(), part)
    found = [Candidate(i, c.kind, c.chain, c.delay_ps, c.settled) for i, c in enumerate(found)]
    pct, chosen_one, fastest = gap(found)
    ranked = sorted((c for c in found if c.settled), key=lambda c: c.delay_ps)
    return {"corner": corner.name, "chains": len(found), "gap_pct": pct, "chosen_ps": chosen_one.delay_ps,
            "best": label(fastest.chain), "best_ps": fastest.delay_ps,
            "ranking": [[label(c.chain), round(c.delay_ps, 2)] for c in ranked[:8]],
            "written_by": f"{COMMAND} receiver --corner {corner.name}"}


def run_sweep(candidates, point, folder, netlists, kit=KIT):
    """Our own run of a sweep deck with the given candidates at one point of the benches."""
    from . import benches
    deck = sweep_deck(None, candidates=candidates)
    cells = "\n".join(Path(path).read_text() for path in netlists)
    try:
        benches.run_deck(deck, point, folder, cells, ["vdd_v"], kit)
    except benches.BenchError as error:
        raise EffortError(str(error)) from None
    return read_sweep((Path(folder) / "run.log").read_text(), candidates)


# chain file

def chain_record(choice, others):
    return {"written_by": f"{COMMAND} build",
            "note": "generated, do not edit; the receiver's output chain, in unit leaves after stage 1",
            "chain": list(choice.chain),
            "leaves": [[LEAF.format(leaf) for leaf in leaves_for(units)] for units in choice.chain],
            "corner": choice.corner,
            "at_other_corners": {corner: list(chain) for corner, chain in others.items()}}


def read_chain(path=CHAIN_FILE):
    """The chosen chain in unit leaves, as the lane and the rx bench take it."""
    path = Path(path)
    if not path.is_file():
        raise EffortError(f"no chain file {path}; run {COMMAND} build")
    try:
        record = json.loads(path.read_text())
        chain = tuple(record["chain"])
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise EffortError(f"{path}: garbled chain file ({error})") from None
    for units in chain:
        leaves_for(units)
    return check_polarity(chain)


def chain_cells(chain):
    """Per stage, the leaf cells that are placed side by side."""
    return [[LEAF.format(leaf) for leaf in leaves_for(units)] for units in chain]


# runs

def leaf_names():
    return [LEAF.format(leaf) for leaf in sorted(LEAVES)]


def merged_leaves(extracted=EXTRACTED, merged=MERGED, names=None):
    names = names or leaf_names()
    try:
        paths = parallel.merge_files([Path(extracted) / f"{name}.spice" for name in names], merged)
    except parallel.NetlistError as error:
        raise EffortError(str(error)) from None
    return dict(zip(names, paths))


def run_fits(corner_list, leaves, receiver_netlists, folder, jobs=None, kit=KIT, cache=None):
    """Fits of every leaf and of the receiver at every corner; leaves maps name to netlist."""
    root = kit_root(kit)
    runs, plan = [], []
    for corner in corner_list:
        models = corner.model_lines(root)
        for name, netlist in leaves.items():
            deck, names = fit_deck(name, [netlist], corner, models)
            runs.append((deck, Path(folder) / corner.name / name, names))
            plan.append((name, corner))
        if receiver_netlists is not None:
            deck, names = rx_fit_deck(receiver_netlists, corner, models)
            runs.append((deck, Path(folder) / corner.name / RECEIVER, names))
            plan.append((RECEIVER, corner))
    try:
        results = library.run_all(runs, library.workers(jobs), kit, cache)
    except ngspice.SimulationError as error:
        raise EffortError(str(error)) from None
    fits = {}
    for (name, corner), values in zip(plan, results):
        fits[(name, corner.name)] = (reduce_rx_fit(corner, values) if name == RECEIVER
                                     else reduce_fit(name, corner, values))
    return fits


def fits_record(fits):
    record = {}
    for (cell, corner), item in sorted(fits.items()):
        record.setdefault(corner, {})[cell] = {
            "input_ff": item.input_ff,
            **{edge: {"slope_ps": line.slope, "intercept_ps": line.intercept,
                      "points": item.points[edge], "residuals_ps": list(line.residuals)}
               for edge, line in (("rise", item.rise), ("fall", item.fall))}}
    return record


def fits_from_record(record):
    fits = {}
    for corner, cells in record.items():
        for cell, item in cells.items():
            fits[(cell, corner)] = fit(cell, corner, [tuple(p) for p in item["rise"]["points"]],
                                       [tuple(p) for p in item["fall"]["points"]], item["input_ff"])
    return fits


def build(out=OUT, extracted=EXTRACTED, merged=MERGED, jobs=None, kit=KIT, cache=Path("build/ngspice-cache")):
    """Fits at the kit corners, the chain chosen at the typical one, and the sweep deck."""
    out = Path(out)
    corner_list = corners.load()
    leaves = merged_leaves(extracted, merged)
    receiver = [Path(extracted) / f"{RECEIVER}.spice", Path(extracted) / f"{BIAS}.spice", leaves[RX_LOAD]]
    missing = [str(path) for path in receiver if not path.is_file()]
    if missing:
        raise EffortError(f"no extracted {', '.join(missing)}; run signoff extract first")
    fits = run_fits(corner_list, leaves, receiver, out / "fits", jobs, kit, cache)
    choices = {corner.name: choose(fits, corner.name) for corner in corner_list}
    if CHOICE_CORNER not in choices:
        raise EffortError(f"no corner {CHOICE_CORNER} to choose at")
    chosen = choices[CHOICE_CORNER]
    others = {name: choice.chain for name, choice in choices.items() if name != CHOICE_CORNER}
    out.mkdir(parents=True, exist_ok=True)
    (out / "fits.json").write_text(json.dumps(fits_record(fits), indent=1) + "\n")
    (out / "choices.json").write_text(json.dumps({name: c.as_record() for name, c in choices.items()},
                                                 indent=1) + "\n")
    (out / CHAIN_FILE.name).write_text(json.dumps(chain_record(chosen, others), indent=1) + "\n")
    write_deck(out)
    return chosen, others


def write_deck(out=OUT, chain_file=CHAIN_FILE):
    """The effort bench's deck for the committed chain, which the rebuilt check holds to
    the chain just chosen."""
    path = Path(out) / "tran_effort_sweep.sp"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(sweep_deck(read_chain(chain_file)))
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND)
    commands = parser.add_subparsers(dest="command", required=True)
    make = commands.add_parser("build", help="fits at the kit corners, the chosen chain and the sweep deck "
                                             "under build/effort")
    make.add_argument("--jobs", type=int, default=None, help="ngspice runs at once (default: one per core)")
    commands.add_parser("deck", help="the effort bench's deck for the committed chain, under build/effort")
    check = commands.add_parser("receiver", help="every two-leaf ladder chain and the chosen one behind the "
                                                 "receiver itself, a second opinion on the sweep's stage 1")
    check.add_argument("--corner", default=CHOICE_CORNER)
    check.add_argument("--jobs", type=int, default=None)
    post = commands.add_parser("gap", help="gap_pct of an effort bench run; as a signoff post step the "
                                           "log comes from SIGNOFF_DIR")
    post.add_argument("--log", type=Path, default=None)
    args = parser.parse_args(argv)
    try:
        if args.command == "build":
            chosen, others = build(jobs=args.jobs)
            print(f"chain {label(chosen.chain)} at {chosen.corner} (N {chosen.stages}, "
                  f"H {chosen.electrical:.1f}, rho {chosen.rho:.2f})")
            for name, chain in others.items():
                print(f"  {name} would choose {label(chain)}")
            return 0
        if args.command == "deck":
            print(f"wrote {write_deck()}")
            return 0
        if args.command == "receiver":
            result = receiver_check(corners.by_name(args.corner), OUT / "receiver" / args.corner, jobs=args.jobs)
            path = OUT / f"receiver_{args.corner}.json"
            path.write_text(json.dumps(result, indent=1) + "\n")
            print(f"gap_pct {result['gap_pct']:.2f} behind the receiver, best {result['best']}; wrote {path}")
            return 0
        log = args.log
        if log is None:
            if "SIGNOFF_DIR" not in os.environ:
                raise EffortError("no --log given and SIGNOFF_DIR is not set")
            log = Path(os.environ["SIGNOFF_DIR"]) / "run.log"
        if not Path(log).is_file():
            raise EffortError(f"no log {log}")
        print("\n".join(gap_lines(read_sweep(Path(log).read_text(), sweep_chains(read_chain())))))
        return 0
    except (EffortError, CornerError, KitError, ValueError) as error:
        print(f"epb.effort: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())

"""P:N ratio sweep of the one-finger inverter, FO4 on extracted layouts at every kit corner."""

import math
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from . import corners, fo4, study
from .corners import CornerError
from .geometry import CellError, snap
from .inverter import NMOS_WIDTH, PMOS_WIDTH, inverter
from .kit import KIT, KitError, kit_root
from .ngspice import SimulationError

BETAS = (1.0, 1.2, 1.4, 1.6, 1.8, 2.0, 2.2, 2.4, 2.6)
NMOS_LIMIT = 0.74
PMOS_LIMIT = 1.20
SITES = 3
WORKERS = 3
FOLDER = Path("build/study/beta")
REPORT = Path("doc/beta.md")
COMMAND = "python3 -m epb.beta"
RECOMMEND_STEP = 0.05


class BetaError(Exception):
    pass


@dataclass(frozen=True)
class Point:
    beta: float
    nmos: float
    pmos: float

    @property
    def name(self):
        return f"epb_beta_{round(self.beta * 100):03d}"

    @property
    def drawn(self):
        return self.pmos / self.nmos


@dataclass(frozen=True)
class Optimum:
    """Least mean delay; edge is "low" or "high" when it sits on the end of the sweep."""
    beta: float
    delay_ps: float
    edge: str = ""


def point(beta):
    # the PMOS grows to its row limit first, then the NMOS shrinks
    pmos = min(PMOS_LIMIT, beta * NMOS_LIMIT)
    return Point(beta, snap(pmos / beta), snap(pmos))


# checks and picks

def _number(value, what):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise BetaError(f"{what} is {value!r}, not a number") from None
    if not math.isfinite(number):
        raise BetaError(f"{what} is {number}")
    return number


def check_sweep(betas, **series):
    """Raise BetaError unless betas rise strictly and every series holds a positive delay per beta."""
    if len(betas) < 3:
        raise BetaError(f"the sweep has {len(betas)} points, at least three are needed")
    for name, values in series.items():
        if len(values) != len(betas):
            raise BetaError(f"{len(values)} {name} delays for {len(betas)} betas")
    betas = [_number(beta, f"beta {i}") for i, beta in enumerate(betas)]
    if betas[0] <= 0:
        raise BetaError(f"beta {betas[0]:g} is not positive")
    for previous, following in zip(betas, betas[1:]):
        if not following > previous:
            raise BetaError(f"betas must rise strictly, but {previous:g} is followed by {following:g}")
    for name, values in series.items():
        for beta, value in zip(betas, values):
            if not _number(value, f"{name} delay at beta {beta:g}") > 0:
                raise BetaError(f"{name} delay at beta {beta:g} is {value:g} ps, not positive")
    return betas


def minimum_delay(betas, means):
    """Least mean FO4 delay, refined by a parabola through the least point and its neighbours."""
    betas = check_sweep(betas, mean=means)
    means = [float(mean) for mean in means]
    least = min(range(len(means)), key=means.__getitem__)
    if least == 0:
        return Optimum(betas[0], means[0], "low")
    if least == len(means) - 1:
        return Optimum(betas[-1], means[-1], "high")

    # Newton form through three unevenly spaced points; the least point in the middle
    # makes the curvature positive, so the vertex lies between the neighbours
    x0, x1, x2 = betas[least - 1:least + 2]
    y0, y1, y2 = means[least - 1:least + 2]
    left = (y1 - y0) / (x1 - x0)
    right = (y2 - y1) / (x2 - x1)
    curvature = (right - left) / (x2 - x0)
    beta = (x0 + x1) / 2 - left / (2 * curvature)
    delay = y0 + left * (beta - x0) + curvature * (beta - x0) * (beta - x1)
    return Optimum(beta, delay)


def equal_edge(betas, rises, falls):
    """Beta where rise - fall changes sign, interpolated linearly between the two points."""
    betas = check_sweep(betas, rise=rises, fall=falls)
    skew = [float(rise) - float(fall) for rise, fall in zip(rises, falls)]
    crossings = [beta for beta, value in zip(betas, skew) if value == 0]
    for i in range(len(skew) - 1):
        if skew[i] * skew[i + 1] < 0:
            share = skew[i] / (skew[i] - skew[i + 1])
            crossings.append(betas[i] + share * (betas[i + 1] - betas[i]))
    if not crossings:
        side = "above" if skew[0] > 0 else "below"
        raise BetaError(f"rise stays {side} fall from beta {betas[0]:g} ({skew[0]:+.2f} ps) "
                        f"to {betas[-1]:g} ({skew[-1]:+.2f} ps), so the sweep holds no "
                        f"equal-edge beta")
    if len(crossings) > 1:
        shown = ", ".join(f"{beta:.3f}" for beta in sorted(crossings))
        raise BetaError(f"rise - fall changes sign {len(crossings)} times (at beta {shown}); "
                        f"a real inverter crosses once, so the results are suspect")
    return crossings[0]


def interpolate(betas, values, beta):
    """Value at beta, linear between the swept points; betas must already be checked."""
    if not betas[0] <= beta <= betas[-1]:
        raise BetaError(f"beta {beta:g} lies outside the sweep, {betas[0]:g} to {betas[-1]:g}")
    for i in range(len(betas) - 1):
        if beta <= betas[i + 1]:
            share = (beta - betas[i]) / (betas[i + 1] - betas[i])
            return values[i] + share * (values[i + 1] - values[i])


def delay_at(betas, means, beta):
    return interpolate(check_sweep(betas, mean=means), [float(mean) for mean in means], beta)


# results per corner

@dataclass
class Sweep:
    corner: str
    points: list
    figures: list
    minimum: Optimum
    equal: float

    @property
    def betas(self):
        return [point.drawn for point in self.points]

    @property
    def means(self):
        return [figure.mean_ps for figure in self.figures]

    @property
    def skews(self):
        return [figure.rise_ps - figure.fall_ps for figure in self.figures]

    def penalty_pct(self, beta):
        """Mean delay at beta over the least mean delay, in percent."""
        return (delay_at(self.betas, self.means, beta) / self.minimum.delay_ps - 1) * 100


def summarise(corner, points, figures):
    betas = [point.drawn for point in points]
    rises = [figure.rise_ps for figure in figures]
    falls = [figure.fall_ps for figure in figures]
    means = [figure.mean_ps for figure in figures]
    return Sweep(corner, points, figures, minimum_delay(betas, means),
                 equal_edge(betas, rises, falls))


def worst_skew(sweeps, beta):
    """Largest |rise - fall| over the corners at beta, in ps."""
    return max(abs(interpolate(sweep.betas, sweep.skews, beta)) for sweep in sweeps)


def recommend(sweeps):
    """The beta on a 0.05 grid, inside every sweep, with the least worst-corner |rise - fall|."""
    low = max(sweep.betas[0] for sweep in sweeps)
    high = min(sweep.betas[-1] for sweep in sweeps)
    steps = range(math.ceil(low / RECOMMEND_STEP - 1e-9), math.floor(high / RECOMMEND_STEP + 1e-9) + 1)
    candidates = [round(step * RECOMMEND_STEP, 2) for step in steps]
    if not candidates:
        raise BetaError(f"no beta on a {RECOMMEND_STEP} grid lies between {low:g} and {high:g}")
    return min(candidates, key=lambda beta: worst_skew(sweeps, beta))


# report

def _minimum_text(optimum):
    if optimum.edge == "low":
        return f"{optimum.beta:.2f} or below (lowest point of the sweep)"
    if optimum.edge == "high":
        return f"{optimum.beta:.2f} or above (highest point of the sweep)"
    return f"{optimum.beta:.2f}"


def report(sweeps, date, commit, seconds):
    points = sweeps[0].points
    current = PMOS_WIDTH / NMOS_WIDTH
    chosen = recommend(sweeps)
    chosen_point = point(chosen)
    full_nmos = PMOS_LIMIT / NMOS_LIMIT
    crossings = [sweep.equal for sweep in sweeps]

    lines = [
        "# P:N ratio of the unit inverter",
        "",
        f"Generated by {COMMAND}, do not edit. Made on {date} from the working tree at "
        f"commit {commit}, in {seconds:.0f} s.",
        "",
        f"The unit finger of the leaf inverters is {NMOS_WIDTH} um NMOS and {PMOS_WIDTH} um "
        f"PMOS (beta = {current:.2f}), and this sweep is how beta is picked. "
        "The lecture \"Speed Optimization via Gate Sizing\" (slides 7 and 8) shows that the "
        "FO4 delay of an inverter is least near beta = sqrt(mu_n / mu_p), below the ratio "
        "that makes rise and fall equal (about mu_n / mu_p), and that the delay curve is "
        "flat around its minimum. If that holds for our cell, beta can be chosen for duty "
        "cycle at little cost in delay. We swept beta on extracted layouts at the kit "
        "corners to find both points and the cost between them.",
        "",
        "## Sweep",
        "",
        f"Every point is a one-finger inverter in {SITES} sites, drawn by the same generator as "
        "the leaves, extracted by `signoff extract` and run in the FO4 testbench of epb/fo4.py. "
        "The cell under test drives four copies with four more behind each, and its input "
        "comes from two shaping copies in front, each at fanout 4 with its side loads loaded "
        "in turn, so the input edge is like the cell's own output edge. The PMOS "
        f"is {NMOS_LIMIT} um times beta up to the row's limit of {PMOS_LIMIT:.2f} um. Above "
        f"beta = {full_nmos:.2f} the PMOS stays at that limit and the NMOS shrinks to PMOS / "
        "beta instead, so every point fits the row template as it is drawn. Widths are "
        "snapped to 0.005 um, and the drawn ratio, which differs from the nominal one by "
        "up to 0.01, is used below.",
        "",
        "| cell | NMOS (um) | PMOS (um) | drawn beta |",
        "|---|---|---|---|",
    ]
    for item in points:
        lines.append(f"| {item.name} | {item.nmos:.3f} | {item.pmos:.3f} | {item.drawn:.3f} |")
    lines += ["",
              "All chains of a corner run side by side in one deck, so the input ramp, the "
              "models and the simulator settings are the same for every point. Rise is the "
              "output of the cell under test rising, and delays are taken at half the supply.",
              ""]

    for sweep in sweeps:
        lines += [f"## {sweep.corner}", "",
                  "| beta | rise (ps) | fall (ps) | mean (ps) | rise - fall (ps) |",
                  "|---|---|---|---|---|"]
        for item, figure in zip(sweep.points, sweep.figures):
            lines.append(f"| {item.drawn:.2f} | {figure.rise_ps:.2f} | {figure.fall_ps:.2f} | "
                         f"{figure.mean_ps:.2f} | {figure.rise_ps - figure.fall_ps:+.2f} |")
        lines.append("")

    lines += ["## Minimum-delay and equal-edge beta", "",
              "The minimum-delay beta is the least mean FO4 delay, refined by a parabola "
              "through that point and its two neighbours. A minimum on the end of the sweep "
              "is reported as such and is not extrapolated. The equal-edge beta is where "
              "rise - fall changes sign, interpolated linearly. The last column is the mean "
              "delay at the equal-edge beta over the least mean delay.", "",
              "| corner | minimum-delay beta | least mean FO4 (ps) | equal-edge beta | "
              "delay cost |",
              "|---|---|---|---|---|"]
    for sweep in sweeps:
        lines.append(f"| {sweep.corner} | {_minimum_text(sweep.minimum)} | "
                     f"{sweep.minimum.delay_ps:.2f} | {sweep.equal:.2f} | "
                     f"{sweep.penalty_pct(sweep.equal):+.1f} % |")
    lines.append("")

    gaps = [abs(sweep.minimum.beta - sweep.equal) for sweep in sweeps]
    if all(not sweep.minimum.edge for sweep in sweeps) and max(gaps) <= 0.1:
        lines.append(f"At every corner the two betas lie within {max(gaps):.2f} of each "
                     "other, so on our cell balancing the edges costs at most "
                     f"{max(sweep.penalty_pct(sweep.equal) for sweep in sweeps):.1f} % of "
                     "mean delay. The lecture's model drives each gate with a step, while "
                     "the testbench drives every "
                     "cell from a copy of itself, so a weak pull-up also slows the input edge "
                     "of the following fall. We think this is what pulls the minimum up to the "
                     "equal-edge beta.")
    else:
        lines.append("The minimum-delay beta and the equal-edge beta differ, and the last "
                     "column gives what balancing the edges costs in mean delay.")
        if all(not sweep.minimum.edge and sweep.minimum.beta > sweep.equal for sweep in sweeps):
            lines[-1] += (" On our cell the least delay lies above the equal-edge beta at every "
                          "corner, the other way round from the lecture's model, and close to "
                          f"beta = {full_nmos:.2f}, where the PMOS reaches the row's limit and the "
                          "sweep starts to shrink the NMOS instead. The kink in the sweep's "
                          "geometry may set that minimum as much as the devices do.")
    lines += ["",
              f"Note that the cell's size changes along the sweep. Up to beta = {full_nmos:.2f} "
              "the NMOS stays at its full width and the cell grows, above it the NMOS shrinks "
              "and the fixed wiring capacitance of the cell weighs more. A minimum close to "
              f"{full_nmos:.2f} should therefore be read as the middle of a flat region, "
              "not as a sharp optimum.",
              ""]

    costs = [sweep.penalty_pct(chosen) for sweep in sweeps]
    lines += ["## Recommendation", "",
              f"We recommend beta = {chosen:.2f} for the leaves. Of the betas on a "
              f"{RECOMMEND_STEP} grid it gives the smallest worst-corner |rise - fall|, "
              f"{worst_skew(sweeps, chosen):.1f} ps, against "
              f"{worst_skew(sweeps, 1.5):.1f} ps for the kit's 1.50. Its mean "
              f"FO4 delay is within {max(max(costs), 0.1):.1f} % of the least at every "
              "corner.", "",
              "We chose for balanced edges rather than for the least delay because the "
              "receiver chain is judged on duty cycle as tightly as on delay (rx_dcd, "
              "lane_dcd and, under mismatch, mc_dcd). In a chain the rise of one stage meets "
              "the fall of the next, so the skew of identical stages cancels in pairs. The "
              "tapered chain's stages differ in size and load, though, and its first stage "
              "switches on the receiver's slow edge, where an unbalanced inverter shifts its "
              "switching point and the duty cycle with it. The equal-edge beta moves from "
              f"{min(crossings):.2f} to {max(crossings):.2f} over the corners, so no beta "
              "balances every corner exactly, and the rx and lane benches must still show "
              "the duty cycle at all of them.", ""]
    if abs(chosen - current) < 0.01:
        lines.append(f"The leaves use this beta: {NMOS_WIDTH} um NMOS and {PMOS_WIDTH} um PMOS "
                     "per finger.")
    elif chosen_point.nmos >= NMOS_LIMIT:
        lines.append(f"At beta = {chosen:.2f} the finger keeps its {chosen_point.nmos:.2f} um "
                     f"NMOS and the PMOS changes from {PMOS_WIDTH} um to "
                     f"{chosen_point.pmos:.3f} um, inside the row's {PMOS_LIMIT:.2f} um, so "
                     "every leaf keeps its width in sites and its NMOS drive.")
    else:
        lines.append(f"At beta = {chosen:.2f} the finger becomes {chosen_point.nmos:.3f} um "
                     f"NMOS and {chosen_point.pmos:.3f} um PMOS, because the PMOS is at the "
                     "row's limit. Every leaf loses NMOS drive per finger, and the taper of "
                     "the receiver chain must be sized with the new finger.")
    lines.append("")
    return "\n".join(lines)


# run

def simulate(points, corner_list, netlists, folder, workers=WORKERS, kit=KIT):
    """Fo4 figures of every point, one deck per corner, at most workers decks at once."""
    root = kit_root(kit)
    chains = [fo4.Chain(item.name, item.name, netlists[item.name]) for item in points]
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(fo4.run, chains, corner, corner.model_lines(root),
                               Path(folder) / "fo4" / corner.name, kit)
                   for corner in corner_list]
        return [future.result() for future in futures]


def _read(command):
    return subprocess.run(command, capture_output=True, text=True, check=True).stdout.strip()


def main():
    start = time.monotonic()
    try:
        points = [point(beta) for beta in BETAS]
        cells = [inverter(item.name, 1, SITES, item.nmos, item.pmos) for item in points]
        names = [cell.name for cell in cells]

        # draw and extract
        cell_folder = (FOLDER / "cells").resolve()
        study.draw(cells, cell_folder)
        config = FOLDER / "epb_beta.toml"
        config.write_text(study.config_text(names, f"{cell_folder}/{{cell}}/{{cell}}.gds",
                                            f"{cell_folder}/{{cell}}/{{cell}}.spice"))
        netlists = study.extract(names, config, FOLDER)

        # FO4 at every kit corner
        corner_list = corners.load()
        results = simulate(points, corner_list, netlists, FOLDER)
        sweeps = [summarise(corner.name, points, figures)
                  for corner, figures in zip(corner_list, results)]

        text = report(sweeps, _read(["date"]), _read(["git", "rev-parse", "--short", "HEAD"]),
                      time.monotonic() - start)
    except (BetaError, CellError, CornerError, KitError, SimulationError, fo4.BenchError,
            subprocess.CalledProcessError) as error:
        print(f"epb.beta: {error}", file=sys.stderr)
        return 1

    REPORT.write_text(text)
    for sweep in sweeps:
        print(f"{sweep.corner}: minimum-delay beta {_minimum_text(sweep.minimum)}, "
              f"equal-edge beta {sweep.equal:.2f}")
    print(f"recommended beta {recommend(sweeps):.2f}; wrote {REPORT} in "
          f"{time.monotonic() - start:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())

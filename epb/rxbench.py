"""rx bench decks, their schematic runner, the corner study and the Monte Carlo runner."""

import argparse
import json
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import benches, cml, effort, measure, rx, views
from .benches import BenchError, Point, corner_named, bridge_corners, deck_text, header_lines
from .catalogue import describe
from .corners import CornerError
from .kit import KIT

CELL = "epb_cml2cmos_1"
SWINGS = (0.15, 0.5)
DEFAULT_SWING = 0.5
EDGE_PS = 50.0
# wiring at Y and at each later stage's input, until the lane gives the drawn figures
CHAIN_WIRE_FF = (2.0, 5.0)
LOAD_FF = 150.0
STATES = ("balanced", "high", "low")
INSTANCE = "xr"
# the last edge needs more than a bit to reach RX_Y
RX_TAIL_NS = 2.0

# ngspice's own step control finds the edges; the cap only binds between them. The
# Monte Carlo deck reads no delay, and its dcd_pct moves by under 0.05 % at 20 ps.
MAX_STEP_PS = 15.0
MC_MAX_STEP_PS = 20.0

# a coarse sweep finds the crossing, and a fine one about it reads it
OFFSET_SPAN_MV = 100.0
OFFSET_COARSE_MV = 4.0
OFFSET_FINE_MV = 0.25


def pattern(runs=True):
    """The rx deck's bits; the Monte Carlo deck leaves out the runs of 20, which only the
    slowest delay reads."""
    return benches.tx_pattern(benches.RUN_BITS if runs else 0)


def chain_stages(chain=None):
    """Leaf cells of each stage of the effort study's chain, or of the chain given."""
    return effort.chain_cells(effort.read_chain() if chain is None else effort.check_polarity(tuple(chain)))


def chain_leaves(chain=None):
    return sorted({leaf for stage in chain_stages(chain) for leaf in stage})


def circuit_lines(chain=None, runs=True):
    """Receiver, bias cell and chain, with the CML inputs about a fixed common mode."""
    bits = pattern(runs)
    lines = [
        "",
        "* .param swing is the single-ended swing; each wire sits between vdd and vdd - swing",
        f".param swing={DEFAULT_SWING:g}",
        "",
        "* supplies; the tails return through vsst",
        "vrx vdd_rx 0 {vdd}",
        "vsst vsst 0 0",
        "vbias vdd_bias 0 {vdd}",
        "vchain vdd_chain 0 {vdd}",
        "",
        "* one source gives the difference AP - AN, at +swing for a 1 and -swing for a 0",
        "vcm cm 0 {vdd-swing/2}",
        f"vdiff diff 0 dc 0 {benches.pwl(bits['bits'], bits['starts_ns'], '{swing}', edge_ps=EDGE_PS, low='{-swing}')}",
        "eap ap cm diff 0 0.5",
        "ean an cm diff 0 -0.5",
        "",
        "XB vbn vdd_bias 0 epb_bias_1",
        f"XR y ap an vbn vdd_rx 0 vsst {CELL}",
        benches.NODESET,
        "",
        "* the effort study's chain into the load",
    ]
    stages = chain_stages(chain)
    node = "y"
    for k, leaves in enumerate(stages):
        out = "rx_y" if k == len(stages) - 1 else f"c{k + 1}"
        wire = CHAIN_WIRE_FF[min(k, len(CHAIN_WIRE_FF) - 1)]
        lines.append(f"cw{k} {node} 0 {wire:g}f")
        lines += [f"Xc{k}_{j} {out} {node} vdd_chain 0 {leaf}" for j, leaf in enumerate(leaves)]
        node = out
    if node == "y":
        lines.append("vchain_short rx_y y 0")
    lines += [f"cload rx_y 0 {LOAD_FF:g}f", ""]
    return lines


def static_lines():
    """Operating points of the balanced and both switched states, each with the VDS, VDSAT
    and current of every device under a line that names the state."""
    lines = [
        "op",
        "let swing_v = 2 * (v(vdd_rx) - v(cm))",
        "set swing_high = $&swing_v",
        "let swing_low_v = -swing_v",
        "set swing_low = $&swing_low_v",
    ]
    for state, level in (("balanced", "0"), ("high", "$swing_high"), ("low", "$swing_low")):
        if state != "balanced":
            lines += [f"alter vdiff dc = {level}", "op"]
        lines += [
            f"let y_{state}_v = v(y)",
            f"let tail_{state}_ua = 1e6 * i(vsst)",
            f'echo "y_{state}_v = $&y_{state}_v"',
            f'echo "tail_{state}_ua = $&tail_{state}_ua"',
            f'echo "{measure.STATE} {state}"',
            "show n : vds vdss ids",
        ]
    return lines


def transient_lines(runs=True):
    stop = pattern(runs)["stop_ns"]
    cap = MAX_STEP_PS if runs else MC_MAX_STEP_PS
    return [
        f"tran 2p {stop + RX_TAIL_NS:.3f}n 0 {cap:g}p",
        "wrdata rx_wave.txt v(ap) v(an) v(y) v(rx_y)",
    ]


def crossing_lines(name, sense):
    """A coarse sweep over the whole span, then a fine one over a coarse step each side
    of its crossing. Each dc opens a new plot, so every reading is carried in a variable."""
    span = sense * OFFSET_SPAN_MV / 1000
    coarse = sense * OFFSET_COARSE_MV / 1000
    fine = sense * OFFSET_FINE_MV / 1000
    back, ahead = ("-", "+") if sense > 0 else ("+", "-")
    return [
        f"dc vdiff {-span:g} {span:g} {coarse:g}",
        f"meas dc {name}_coarse find v(diff) when v(y)=$half",
        f"let {name}_from = {name}_coarse {back} {abs(coarse):g}",
        f"let {name}_to = {name}_coarse {ahead} {abs(coarse):g}",
        f"set {name}_from = $&{name}_from",
        f"set {name}_to = $&{name}_to",
        f"dc vdiff ${name}_from ${name}_to {fine:g}",
        f"meas dc {name} find v(diff) when v(y)=$half",
        f"set {name} = $&{name}",
    ]


def offset_lines():
    """Input difference at which Y crosses VDD/2, swept up and down; the offset is their
    mean and the hysteresis their difference."""
    return [
        "op",
        "let half_v = 0.5 * v(vdd_rx)",
        "set half = $&half_v",
        *crossing_lines("vos_up", 1),
        *crossing_lines("vos_down", -1),
        "let input_offset_mv = 500 * ($vos_up + $vos_down)",
        "let hysteresis_mv = 1000 * ($vos_up - $vos_down)",
        'echo "input_offset_mv = $&input_offset_mv"',
        'echo "hysteresis_mv = $&hysteresis_mv"',
    ]


def rx_deck(chain=None):
    lines = header_lines(f"rx bench: {CELL} with epb_bias_1 from ideal CML sources, static states, 1010, "
                         "runs of 20 and PRBS7 at 2 Gb/s")
    lines += circuit_lines(chain)
    lines += [".control", "set wr_singlescale", "set wr_vecnames", *static_lines(), *transient_lines(), ".endc"]
    return deck_text(lines)


def static_deck(chain=None):
    lines = header_lines(f"rx static states: {CELL} with epb_bias_1, operating points only")
    lines += circuit_lines(chain)
    lines += [".control", *static_lines(), ".endc"]
    return deck_text(lines)


def mc_rx_deck(chain=None):
    lines = header_lines(f"rx bench under MOS and resistor mismatch: {CELL} with epb_bias_1, static states, "
                         "1010 and PRBS7 at 2 Gb/s, mismatch sentinels and the input offset")
    lines += circuit_lines(chain, runs=False)
    lines += benches.mismatch_lines()
    lines += [".control", "set wr_singlescale", "set wr_vecnames", *static_lines(), *transient_lines(runs=False),
              *benches.SENTINEL_LINES, *offset_lines(), ".endc"]
    return deck_text(lines)


def offset_deck(chain=None):
    lines = header_lines(f"rx input offset under mismatch: {CELL} with epb_bias_1, DC sweeps only")
    lines += circuit_lines(chain)
    lines += benches.mismatch_lines()
    lines += [".control", *offset_lines(), ".endc"]
    return deck_text(lines)


DECKS = {
    f"rx_{CELL}.sp": rx_deck,
    f"mc_rx_{CELL}.sp": mc_rx_deck,
}


def rx_marks():
    return benches.tx_marks(run_bits=benches.RUN_BITS)


def mc_rx_marks():
    return benches.tx_marks(run_bits=0)


MARKS = {
    f"rx_{CELL}.marks.json": rx_marks,
    f"mc_rx_{CELL}.marks.json": mc_rx_marks,
}


def schematic_netlist(sizes=rx.DEFAULT, tx_sizes=cml.DEFAULT):
    parts = [benches.schematic_netlist(tx_sizes, sizes)]
    parts += [views.schematic(describe(leaf)) for leaf in chain_leaves()]
    return "\n".join(parts)


def extracted_cells(folder):
    """Netlists that signoff extracted, in place of the schematic ones."""
    return benches.extracted_cells(folder, (CELL, "epb_bias_1", *chain_leaves()))


def with_swing(deck, swing):
    line = f".param swing={DEFAULT_SWING:g}"
    if deck.count(line) != 1:
        raise BenchError(f"the deck holds '{line}' {deck.count(line)} times, not once")
    return deck.replace(line, f".param swing={swing:g}")


def run_rx(point, swing, folder, sizes=rx.DEFAULT, kit=KIT, cells=None, deck=None, marks=None):
    """One rx run with the figures of the post step; the deck and its marks are rx_deck's
    unless given."""
    folder = Path(folder)
    text = with_swing(deck or rx_deck(), swing)
    wanted = ["sentinel_mv", "sentinel_res_mv", "input_offset_mv"] if point.seed is not None else []
    values = benches.run_deck(text, point, folder, cells or schematic_netlist(sizes), wanted, kit)
    record = marks or rx_marks()
    marks = folder / "marks.json"
    marks.write_text(json.dumps(record))
    values.update(measure.receiver(folder / "rx_wave.txt", marks, point.corner.vdd, folder / "run.log",
                                   folder.parent / f"{folder.name}.cells.spice", INSTANCE, CELL))
    return values


def run_static(point, swing, folder, sizes=rx.DEFAULT, kit=KIT, cells=None):
    """Operating points of the three states, with the tail current read at VSST."""
    folder = Path(folder)
    values = benches.run_deck(with_swing(static_deck(), swing), point, folder, cells or schematic_netlist(sizes),
                              [f"tail_{state}_ua" for state in STATES], kit)
    values["states"] = measure.operating_points(folder / "run.log", INSTANCE)
    values["devices"] = measure.device_table(folder.parent / f"{folder.name}.cells.spice", CELL)
    return values


def run_offset(point, folder, sizes=rx.DEFAULT, kit=KIT, cells=None, swing=0.15):
    if point.seed is None:
        raise BenchError(f"{point.label}: a mismatch sample needs a seed")
    return benches.run_deck(with_swing(offset_deck(), swing), point, folder, cells or schematic_netlist(sizes),
                            ["input_offset_mv", "hysteresis_mv"], kit)


# corner study

def study(folder, sizes=rx.DEFAULT, jobs=2, kit=KIT, cells=None, points=None, swings=SWINGS):
    if points is None:
        points = [Point(c, r) for c in bridge_corners() for r in benches.RESISTOR_CORNERS]
    work = [(p, s) for p in points for s in swings]
    results = {}
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = [(p, s, pool.submit(run_rx, p, s, Path(folder) / f"{p.label}_{round(s * 1000)}mv", sizes, kit, cells))
                   for p, s in work]
        for p, s, future in futures:
            try:
                results[(p.label, s)] = future.result()
            except (BenchError, measure.MeasureError) as error:
                results[(p.label, s)] = {"error": str(error)}
    return results


def table(results):
    rows = ["| point | swing mV | tail_ua | rx_delay_ps | dcd_pct | errors | margin_mv | worst device | "
            "y high V | y low V | rail_pct |",
            "|---|---|---|---|---|---|---|---|---|---|---|"]
    for (label, swing), values in results.items():
        if "error" in values:
            rows.append(f"| {label} | {swing * 1000:.0f} | error: {values['error']} |")
            continue
        rows.append(f"| {label} | {swing * 1000:.0f} | {values['tail_ua']:.0f} | {values['rx_delay_ps']:.0f} | "
                    f"{values['dcd_pct']:+.2f} | {values['errors']:.0f} | {values['margin_mv']:.1f} | "
                    f"{values['margin_device']} | {values['y_high_v']:.3f} | {values['y_low_v']:.3f} | "
                    f"{values['rail_pct']:.1f} |")
    return "\n".join(rows)


# Monte Carlo

MC_POINTS = (("typ_1p20V_25C", "typ"), ("slow_1p08V_m40C", "wcs"))
MC_SEEDS = range(1, 31)
MC_SWING = 0.15


def monte_carlo(folder, sizes=rx.DEFAULT, jobs=2, seeds=MC_SEEDS, kit=KIT, cells=None, points=MC_POINTS):
    corners = bridge_corners()
    work = [Point(corner_named(name, corners), res, seed) for name, res in points for seed in seeds]
    results = {}
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = [(point, pool.submit(run_rx, point, MC_SWING, Path(folder) / point.label, sizes, kit, cells,
                                       mc_rx_deck(), mc_rx_marks()))
                   for point in work]
        for point, future in futures:
            try:
                results[point] = future.result()
            except (BenchError, measure.MeasureError) as error:
                results[point] = {"error": str(error)}
    return results


def spread(values):
    """Mean and sample standard deviation."""
    if len(values) < 2:
        raise BenchError(f"{len(values)} samples, at least 2 are needed for a spread")
    return sum(values) / len(values), benches.sigma(values)


def mc_table(results, points=MC_POINTS):
    """Spread of the figures at each point, and the runs that failed; signoff judges the
    figures against the rows."""
    rows = ["| point | samples | samples with errors | dcd_pct mean | dcd_pct sigma | dcd 3 sigma bound | "
            "rx_delay_ps mean | rx_delay_ps sigma | offset mean mV | offset sigma mV | hysteresis mean mV | "
            "NMOS sentinel sigma mV | resistor sentinel sigma mV |",
            "|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    failed = []
    for name, res in points:
        samples = {p: v for p, v in results.items() if p.corner.name == name and p.res == res}
        good = {p: v for p, v in samples.items() if "error" not in v}
        failed += [f"{point.label}: {values['error']}" for point, values in samples.items() if "error" in values]
        if len(good) < 2:
            rows.append(f"| {name} {res} | {len(good)} of {len(samples)} ran | |")
            continue
        column = lambda key: [v[key] for v in good.values()]
        dcd_mean, dcd_sigma = spread(column("dcd_pct"))
        bound = max(abs(dcd_mean - 3 * dcd_sigma), abs(dcd_mean + 3 * dcd_sigma))
        delay_mean, delay_sigma = spread(column("rx_delay_ps"))
        offset_mean, offset_sigma = spread(column("input_offset_mv"))
        hysteresis_mean, _ = spread(column("hysteresis_mv"))
        _, sentinel = spread(column("sentinel_mv"))
        _, sentinel_res = spread(column("sentinel_res_mv"))
        with_errors = sum(1 for v in good.values() if v["errors"] != 0)
        rows.append(f"| {name} {res} | {len(good)} of {len(samples)} | {with_errors} | {dcd_mean:+.2f} | "
                    f"{dcd_sigma:.2f} | {bound:.2f} | {delay_mean:.0f} | {delay_sigma:.1f} | {offset_mean:+.2f} | "
                    f"{offset_sigma:.2f} | {hysteresis_mean:.2f} | {sentinel:.2f} | {sentinel_res:.2f} |")
    return "\n".join(rows), failed


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m epb.rxbench")
    commands = parser.add_subparsers(dest="command", required=True)
    run = commands.add_parser("study", help="rx bench at six corners, three resistor corners and both swings")
    run.add_argument("--out", default=Path("build/study/rx"), type=Path)
    run.add_argument("--jobs", type=int, default=2)
    run.add_argument("--extracted", type=Path, default=None,
                     help="folder of netlists from signoff extract, in place of the schematic")
    mc = commands.add_parser("mc", help="rx bench under mismatch at 150 mV, 30 fixed seeds at tt and at "
                                        "ss -40 C with the worst-case resistor")
    mc.add_argument("--out", default=Path("build/study/mc_rx"), type=Path)
    mc.add_argument("--jobs", type=int, default=2)
    mc.add_argument("--extracted", type=Path, default=None,
                    help="folder of netlists from signoff extract, in place of the schematic")
    mc.add_argument("--point", action="append", default=None, metavar="CORNER:RES",
                    help="one of the two points alone, e.g. typ_1p20V_25C:typ (may be repeated)")
    args = parser.parse_args(argv)
    try:
        if args.jobs < 1:
            raise BenchError(f"--jobs {args.jobs}: the number of ngspice runs at once must be 1 or more")
        cells = extracted_cells(args.extracted) if args.extracted else None
        if args.command == "mc":
            points = MC_POINTS
            if args.point:
                points = tuple(tuple(point.split(":")) for point in args.point)
                unknown = [":".join(point) for point in points if point not in MC_POINTS]
                if unknown:
                    raise BenchError(f"--point {', '.join(unknown)} is not one of "
                                     f"{', '.join(':'.join(point) for point in MC_POINTS)}")
            text, failed = mc_table(monte_carlo(args.out, jobs=args.jobs, cells=cells, points=points), points)
        else:
            results = study(args.out, jobs=args.jobs, cells=cells)
            text = table(results)
            failed = [f"{label} at {swing * 1000:.0f} mV: {values['error']}"
                      for (label, swing), values in results.items() if "error" in values]
        print(text)
        for run in failed:
            print(f"failed: {run}", file=sys.stderr)
        return 1 if failed else 0
    except (BenchError, CornerError, measure.MeasureError) as error:
        print(f"epb.rxbench: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())

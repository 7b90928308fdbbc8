"""rx bench: the receiver with its bias cell, driven by ideal CML sources.

The deck prints operating points of three static states (balanced, AP high, AP low) with
every device's VDS and VDSAT, then runs 1010, runs of 20 and one PRBS7 pass at 2 Gb/s and
writes the waveforms. epb.measure reads both.
"""

import argparse
import json
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import benches, measure, rx, views
from .benches import BenchError, Point, corner_named, bridge_corners, deck_text, header_lines
from .catalogue import describe
from .kit import KIT

CELL = "epb_cml2cmos_1"
SWINGS = (0.15, 0.5)
EDGE_PS = 50.0
CHAIN = ("epb_inv_4", "epb_inv_16")
CHAIN_WIRE_FF = (2.0, 5.0)
LOAD_FF = 150.0
STATES = ("balanced", "high", "low")
# the last edge needs more than a bit to reach RX_Y
RX_TAIL_NS = 2.0


def cml_pwl(bits, starts_ns, invert=False, edge_ps=EDGE_PS):
    return benches.pwl(bits, starts_ns, "{vdd}", invert=invert, edge_ps=edge_ps, low="{vdd-swing}")


def rx_deck(chain=CHAIN):
    pattern = benches.tx_pattern()
    stop = pattern["stop_ns"]
    lines = header_lines(f"rx bench: {CELL} with epb_bias_1 from ideal CML sources, 1010, runs of 20 "
                         "and PRBS7 at 2 Gb/s")
    lines += [
        "* .param swing is the single-ended swing; each wire sits between vdd and vdd - swing",
        "",
        "* supplies; the tails return through vsst",
        "vrx vdd_rx 0 {vdd}",
        "vsst vsst 0 0",
        "vbias vdd_bias 0 {vdd}",
        "vchain vdd_chain 0 {vdd}",
        "",
        "* the operating points take the dc values, the transient the pwl",
        f"vap ap 0 dc {{vdd-swing/2}} {cml_pwl(pattern['bits'], pattern['starts_ns'])}",
        f"van an 0 dc {{vdd-swing/2}} {cml_pwl(pattern['bits'], pattern['starts_ns'], invert=True)}",
        "",
        "XB vbn vdd_bias 0 epb_bias_1",
        f"XR y ap an vbn vdd_rx 0 vsst {CELL}",
        benches.NODESET,
        "",
        "* stand-in chain into the load",
    ]
    node = "y"
    for k, (leaf, wire) in enumerate(zip(chain, CHAIN_WIRE_FF)):
        out = "rx_y" if k == len(chain) - 1 else f"c{k + 1}"
        lines += [f"cw{k} {node} 0 {wire:g}f", f"Xc{k} {out} {node} vdd_chain 0 {leaf}"]
        node = out
    lines += [f"cload rx_y 0 {LOAD_FF:g}f", ""]

    lines += [
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "op",
        "let tail_ua = 1e6 * i(vsst)",
        "let y_balanced_v = v(y)",
        'echo "tail_ua = $&tail_ua"',
        'echo "y_balanced_v = $&y_balanced_v"',
        "let high_level = v(vdd_rx)",
        "set wire_high = $&high_level",
        "let low_level = 2 * v(ap) - v(vdd_rx)",
        "set wire_low = $&low_level",
        "echo \"epb_state balanced\"",
        "show n : vds vdss ids",
    ]
    for state, (ap, an) in (("high", ("$wire_high", "$wire_low")), ("low", ("$wire_low", "$wire_high"))):
        lines += [
            f"alter vap dc = {ap}",
            f"alter van dc = {an}",
            "op",
            f"let y_{state}_v = v(y)",
            f"let tail_{state}_ua = 1e6 * i(vsst)",
            f'echo "y_{state}_v = $&y_{state}_v"',
            f'echo "tail_{state}_ua = $&tail_{state}_ua"',
            f'echo "epb_state {state}"',
            "show n : vds vdss ids",
        ]
    lines += [
        f"tran 2p {stop + RX_TAIL_NS:.3f}n 0 5p",
        "let vdd_v = v(vdd_rx)",
        "meas tran vdd_at find vdd_v at=1n",
        'echo "vdd_v = $&vdd_at"',
        "wrdata rx_wave.txt v(ap) v(an) v(y) v(rx_y)",
        ".endc"]
    return deck_text(lines)


def rx_marks():
    return benches.tx_marks()


def schematic_netlist(sizes=rx.DEFAULT, tx_sizes=None):
    from . import cml
    parts = [benches.schematic_netlist(tx_sizes or cml.DEFAULT),
             cml.subckt(CELL, rx.PORTS, rx.receiver_devices(sizes), "CML-to-CMOS receiver", benches.GENERATOR)]
    parts += [views.schematic(describe(leaf)) for leaf in set(CHAIN)]
    return "\n".join(parts)


def run_rx(point, swing, folder, sizes=rx.DEFAULT, kit=KIT, cells=None, extra=()):
    folder = Path(folder)
    deck = rx_deck()
    deck = deck.replace("* .param swing", f".param swing={swing:g}\n* .param swing", 1)
    netlist = cells or schematic_netlist(sizes)
    values = benches.run_deck(deck, point, folder, netlist, ["tail_ua"], kit)
    marks = folder / "marks.json"
    marks.write_text(json.dumps(rx_marks()))
    cells_path = folder.parent / f"{folder.name}.cells.spice"
    values.update(measure.receiver(folder / "rx_wave.txt", marks, point.corner.vdd,
                                   folder / "run.log", cells_path, "xr", CELL))
    return values


def study(folder, sizes=rx.DEFAULT, jobs=6, kit=KIT, cells=None, points=None, swings=SWINGS):
    corners = bridge_corners()
    if points is None:
        points = [Point(c, r) for c in corners for r in benches.RESISTOR_CORNERS]
    work = [(p, s) for p in points for s in swings]
    results = {}
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = [(p, s, pool.submit(run_rx, p, s, Path(folder) / f"{p.label}_{int(s * 1000)}mv", sizes, kit, cells))
                   for p, s in work]
        for p, s, future in futures:
            try:
                results[(p.label, s)] = future.result()
            except (BenchError, measure.MeasureError) as error:
                results[(p.label, s)] = {"error": str(error)}
    return results


def table(results):
    rows = ["| point | swing mV | tail_ua | rx_delay_ps | dcd_pct | errors | margin_mv | worst device | y high | y low |",
            "|---|---|---|---|---|---|---|---|---|---|"]
    for (label, swing), values in results.items():
        if "error" in values:
            rows.append(f"| {label} | {swing * 1000:.0f} | error: {values['error']} |")
            continue
        rows.append(f"| {label} | {swing * 1000:.0f} | {values['tail_ua']:.0f} | {values['rx_delay_ps']:.0f} | "
                    f"{values['dcd_pct']:+.2f} | {values['errors']:.0f} | {values['margin_mv']:.1f} | "
                    f"{values.get('margin_device', '')} | {values['y_high_v']:.3f} | {values['y_low_v']:.3f} |")
    return "\n".join(rows)

"""doc/effort.md and its plot, from the fits under build/effort and a sign-off run's effort bench."""

import argparse
import csv
import json
import sys
from pathlib import Path

from . import compare, effort

COMMAND = "python3 -m epb.effort_report"
REPORT = Path("doc/effort.md")
PLOT = Path("doc/effort_fits.png")
RUN = Path("build/signoff/epb_bridge")
FIT_CORNERS = ("typ_1p20V_25C", "slow_1p08V_125C", "fast_1p32V_m40C")
DELAY_POINT = "slow_1p08V_m40C_res_wcs"
CELLS = [*effort.leaf_names(), effort.RECEIVER]


class ReportError(Exception):
    pass


def read_json(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"no {path}; run {effort.COMMAND} build first")
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ReportError(f"{path}: {error}") from None


def post_figures(path):
    """The 'name = number' lines and the plain lines of one effort bench post step."""
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"no post-step output {path}")
    figures, plain = {}, []
    for line in path.read_text().splitlines():
        name, equals, value = line.partition("=")
        if equals:
            try:
                figures[name.strip()] = float(value)
            except ValueError:
                raise ReportError(f"{path}: garbled line {line.strip()}") from None
        elif line.strip():
            plain.append(line.strip())
    for name in ("gap_pct", "chosen_ps", "best_ps"):
        if name not in figures:
            raise ReportError(f"{path} gives no {name}")
    best = [line for line in plain if line.startswith("best chain:")]
    if len(best) != 1:
        raise ReportError(f"{path} names no best chain")
    figures["best_chain"] = best[0].split(":", 1)[1].split(None, 1)[1]
    return figures


def row_values(path, row, where_prefix):
    """Values of one row of a sign-off run's values.csv whose place starts with where_prefix."""
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"no {path}")
    with path.open() as handle:
        found = [(entry["where"], float(entry["value"])) for entry in csv.DictReader(handle)
                 if entry["row"] == row and entry["where"].split()[0] == where_prefix]
    if not found:
        raise ReportError(f"{path} has no {row} at {where_prefix}")
    return found


def fit_table(fits, corner):
    tau = fits[(effort.UNIT, corner)].slope
    lines = ["| cell | rise slope (ps) | rise intercept (ps) | fall slope (ps) | fall intercept (ps) | "
             "largest residual (ps) | input (fF) | g | p |",
             "|---|---|---|---|---|---|---|---|---|"]
    for cell in CELLS:
        item = fits[(cell, corner)]
        residual = max(abs(r) for line in (item.rise, item.fall) for r in line.residuals)
        input_ff = f"{item.input_ff:.2f}" if item.input_ff else "n/a"
        lines.append(f"| {cell} | {item.rise.slope:.2f} | {item.rise.intercept:.1f} | {item.fall.slope:.2f} | "
                     f"{item.fall.intercept:.1f} | {residual:.2f} | {input_ff} | {item.g(tau):.3f} | "
                     f"{item.p(tau):.3f} |")
    return lines


def alone_note(choices):
    """A sentence for the corners whose fit would choose no leaves, or nothing."""
    alone = [corner for corner in FIT_CORNERS if not choices[corner]["chain"]]
    if not alone:
        return ""
    return (f" At {' and '.join(alone)} the nearest stage count is 1, so stage 1 would drive the load "
            "alone (none).")


def choice_table(choices):
    lines = ["| corner | tau (ps) | p_inv | rho | g of stage 1 | H | log F / log rho | stages | "
             "stage effort | chain |", "|---|---|---|---|---|---|---|---|---|---|"]
    for corner in FIT_CORNERS:
        c = choices[corner]
        lines.append(f"| {corner} | {c['tau_ps']:.2f} | {c['p_inv']:.3f} | {c['rho']:.2f} | {c['g_stage1']:.3f} | "
                     f"{c['H']:.1f} | {c['ideal_stages']:.3f} | {c['stages']} | {c['stage_effort']:.2f} | "
                     f"{effort.label(c['chain'])} |")
    return lines


def sweep_table(posts):
    lines = ["| corner | chosen chain (ps) | best ladder chain | best (ps) | gap_pct |", "|---|---|---|---|---|"]
    for corner in FIT_CORNERS:
        post = posts[corner]
        lines.append(f"| {corner} | {post['chosen_ps']:.1f} | {post['best_chain']} | {post['best_ps']:.1f} | "
                     f"{post['gap_pct']:.2f} |")
    return lines


def plot(fits, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(1, len(FIT_CORNERS), figsize=(13, 4.2), sharey=False)
    for axis, corner in zip(axes, FIT_CORNERS):
        for cell in CELLS:
            item = fits[(cell, corner)]
            for edge, line, marker in (("rise", item.rise, "o"), ("fall", item.fall, "s")):
                points = item.points[edge]
                h = [p[0] for p in points]
                axis.plot(h, [p[1] for p in points], marker, markersize=3, label=f"{cell} {edge}")
                axis.plot([0, max(h)], [line.intercept, line.intercept + line.slope * max(h)], "-", linewidth=0.7,
                          color=axis.lines[-1].get_color())
        axis.set_title(corner)
        axis.set_xlabel("electrical fanout h")
        axis.set_ylabel("delay (ps)")
        axis.grid(True, linewidth=0.3)
    axes[0].legend(fontsize=5, ncol=2)
    figure.tight_layout()
    figure.savefig(path, dpi=110)
    plt.close(figure)


def report(fits, choices, chain, posts, delays, check, made):
    chosen = choices[effort.CHOICE_CORNER]
    lines = [
        "# Logical-effort chain of the receiver",
        "",
        f"This file is generated by {COMMAND}, do not edit. It was made by `{made['command']}` on {made['date']} "
        f"at commit {made['commit']}, from the fits of `{effort.COMMAND} build` and the effort bench of "
        f"{made['run']}.",
        "",
        "The receiver's output stage drives a chain of leaf inverters into the 150 fF on RX_Y. We size that chain "
        "by logical effort (\"Speed Optimization via Gate Sizing\", slides 33 to 37) and check the choice against "
        "a brute-force sweep. Stage 1 is the inverter that drives Y inside epb_cml2cmos_1, after the restoring "
        "inverter (DR17). Its size is its gate width in unit leaves, "
        f"{chosen['stage1_units']:.3f}, and its g and p come from a fit of the whole receiver. Y follows AP, so "
        "the chain has an even number of leaves and RX_Y follows RX_P.",
        "",
        "## Fits",
        "",
        "Each leaf is driven by a copy of itself at the same fanout h, which sits behind one more such copy, "
        "and drives h copies of itself, each loaded by h more. Delays run from the cell's input at 50 % to its "
        "output at 50 % for h = 1, 2, 3, 4, 6 and 8, and a least-squares line through each edge gives a slope "
        "and an intercept. Rise and fall are fitted apart and averaged. tau is the slope of epb_inv_1's line, "
        "and g and p of each cell are its slope and intercept in units of tau. The input capacitance is the "
        "charge the cell draws over one swing at h = 4, over VDD. The receiver runs with its bias cell from an "
        f"ideal CML source at {effort.RX_SWING * 1000:g} mV, its delay taken from the AP - AN crossing, and Y "
        "drives h copies of epb_inv_2; its h is the load's gate width over that of its output leaf. All "
        "netlists are those of `signoff extract`, with equal parallel fingers merged (epb/parallel.py). The "
        f"plot ({PLOT.name}) shows every point and line.",
        "",
    ]
    for corner in FIT_CORNERS:
        lines += [f"### {corner}", "", *fit_table(fits, corner), ""]
    lines += [
        "The leaves larger than the unit have g of about 0.9, because their wiring and edge fingers weigh less "
        "per unit. The receiver's g is well under 1: its output leaf is driven by the slow edge of the "
        "restoring inverter, which does not change with h, while a leaf's own input edge slows with h.",
        "",
        "## Choice",
        "",
        "H is 150 fF over the input capacitance of stage 1, which is its size times epb_inv_1's input "
        "capacitance. The path effort F is the receiver's g times H. The best stage effort rho solves "
        "p_inv + rho (1 - ln rho) = 0, and the stage count is the one nearest log F / log rho among 1, 3 and 5 "
        "(stage 1 and an even number of leaves). Leaf sizes follow from the stage effort F^(1/N), working back "
        "from the load, rounded to whole unit leaves.",
        "",
        *choice_table(choices),
        "",
        f"The chain is chosen at {effort.CHOICE_CORNER}: leaves of {effort.label(chain)} unit leaves, built as "
        + ", then ".join(" + ".join(stage) for stage in effort.chain_cells(chain))
        + f". It is written to epb/rx_chain.json, which the rx bench reads and the lane will read. "
        "The slow and fast fits would choose the chains in the last column." + alone_note(choices),
        "",
        "## Brute-force sweep",
        "",
        "The effort bench of signoff/epb_bridge.toml sweeps every monotone chain of 0, 2 or 4 leaves with sizes "
        f"from the ladder {', '.join(str(u) for u in effort.LADDER)}, 1068 chains, and the chosen chain as one "
        "more, so the gap is never negative. Each chain sits behind its own stage 1, an epb_inv_2 (the leaf "
        "closest to the receiver's output leaf), whose input comes from a copy of epb_inv_2, and drives 150 fF. "
        "Its delay runs from stage 1's input to the load at 50 %, the mean of one rising and one falling edge. "
        "A chain that has not settled within 1 % of a rail by the end of a window reads fast on its second "
        "edge, so it is left out of the best only when that reading is already slower than the best. "
        "gap_pct is 100 (chosen - best) / best, judged by effort_gap (at most 5 %) and effort_gap_stretch "
        "(at most 2 %).",
        "",
        *sweep_table(posts),
        "",
        "The sweep's stage 1 is an inverter and not the receiver, because a thousand receivers would take "
        "about four times as long as the chains. The best ladder chain has two leaves at every corner, so "
        f"`{check['written_by']}` puts the receiver itself in front of all {check['chains'] - 1} two-leaf "
        f"ladder chains and the chosen one, driven at {effort.RX_SWING * 1000:g} mV. There the best chain is "
        f"{check['best']} ({check['best_ps']:.1f} ps from the input crossing), the chosen chain takes "
        f"{check['chosen_ps']:.1f} ps, a gap of {check['gap_pct']:.2f} %, and the next chains are "
        + ", ".join(f"{name} ({delay:.1f} ps)" for name, delay in check["ranking"][1:5])
        + ". The receiver's own delay counts in every one of them.",
        "",
        "## Receiver delay with the chosen chain",
        "",
        f"rx_delay of the rx bench at {DELAY_POINT}, where the row binds (DR18), with the chosen chain, from "
        f"{made['run']}:",
        "",
        "| point | rx_delay_ps |",
        "|---|---|",
        *[f"| {where} | {value:.1f} |" for where, value in delays],
        "",
        "The chain changes little here: the receiver itself takes most of the delay at 1.08 V and -40 C, and "
        "rx_delay stays a listed miss until the receiver's output stage is made faster.",
        "",
    ]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND)
    parser.add_argument("--run", required=True, help="the sign-off run whose figures are used, in words")
    parser.add_argument("--signoff", type=Path, default=RUN, help=f"its folder (default {RUN})")
    parser.add_argument("--effort", type=Path, default=effort.OUT)
    parser.add_argument("--report", type=Path, default=REPORT)
    args = parser.parse_args(argv)
    try:
        fits = effort.fits_from_record(read_json(args.effort / "fits.json"))
        choices = read_json(args.effort / "choices.json")
        missing = [corner for corner in FIT_CORNERS if corner not in choices]
        if missing:
            raise ReportError(f"no choice at {', '.join(missing)}")
        chain = effort.read_chain()
        posts = {corner: post_figures(args.signoff / "spec" / "effort" / corner / "post.log")
                 for corner in FIT_CORNERS}
        delays = row_values(args.signoff / "spec" / "values.csv", "rx_delay", DELAY_POINT)
        check = read_json(args.effort / f"receiver_{effort.CHOICE_CORNER}.json")
        made = dict(compare.provenance(), run=args.run,
                    command=" ".join([COMMAND, *(argv if argv is not None else sys.argv[1:])]))
        args.report.write_text(report(fits, choices, chain, posts, delays, check, made))
        plot(fits, args.report.with_name(PLOT.name))
    except (ReportError, effort.EffortError, compare.CompareError, KeyError) as error:
        print(f"epb.effort_report: {error}", file=sys.stderr)
        return 2
    print(f"wrote {args.report} and {args.report.with_name(PLOT.name)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Our leaf inverters against the kit's of equal drive, on the same extraction and FO4 bench."""

import argparse
import math
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import catalogue, corners, effort, fo4, parallel, study
from .corners import CornerError
from .geometry import CellError
from .kit import KIT, KitError, kit_root
from .ngspice import SimulationError

DRIVES = (1, 2, 4, 8, 16)
OURS = "epb_inv_"
THEIRS = "sg13g2_inv_"
CONFIG = Path("signoff/epb_cells.toml")
LAYOUT = Path("build/gds")
KIT_LEF = Path("libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef")
WORK = Path("build/study/compare")
REPORT = Path("doc/compare.md")
COMMAND = "python3 -m epb.compare"
JOBS = 3            # ngspice runs at once, each on one thread
SIZE = re.compile(r"SIZE\s+(\S+)\s+BY\s+(\S+)\s*;")


class CompareError(Exception):
    pass


# pairing

def drive(name, prefix):
    match = re.fullmatch(re.escape(prefix) + r"(\d+)", name)
    if not match or int(match.group(1)) < 1:
        raise CompareError(f"'{name}' is not a cell named {prefix}N")
    return int(match.group(1))


def pair(ours, theirs):
    """[(drive, our cell, kit cell)] by rising drive."""
    sides = {}
    for prefix, names in ((OURS, ours), (THEIRS, theirs)):
        found = {}
        for name in names:
            strength = drive(name, prefix)
            if strength in found:
                raise CompareError(f"drive {strength} appears twice: {found[strength]} and {name}")
            found[strength] = name
        sides[prefix] = found
    alone = sorted(set(sides[OURS]) ^ set(sides[THEIRS]))
    if alone:
        names = [sides[OURS].get(strength) or sides[THEIRS][strength] for strength in alone]
        raise CompareError(f"no cell of equal drive for {', '.join(names)}")
    return [(strength, sides[OURS][strength], sides[THEIRS][strength])
            for strength in sorted(sides[OURS])]


# kit areas from the LEF

def lef_size(text, macro, source="LEF"):
    """(width, height) in um from the SIZE line of one MACRO."""
    inside = False
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if words[:2] == ["MACRO", macro]:
            inside = True
        elif inside and words[:2] == ["END", macro]:
            break
        elif inside and words[:1] == ["SIZE"]:
            match = SIZE.fullmatch(line.strip())
            try:
                width, height = float(match.group(1)), float(match.group(2))
            except (AttributeError, ValueError):
                raise CompareError(f"{source}:{number}: garbled SIZE of {macro}: {line.strip()}") from None
            if not (width > 0 and height > 0):
                raise CompareError(f"{source}:{number}: SIZE of {macro} is not positive: {line.strip()}")
            return width, height
    if not inside:
        raise CompareError(f"{source} has no MACRO {macro}")
    raise CompareError(f"{source}: MACRO {macro} has no SIZE")


def kit_area(macro, lef):
    lef = Path(lef)
    if not lef.is_file():
        raise CompareError(f"no kit LEF {lef}")
    width, height = lef_size(lef.read_text(), macro, str(lef))
    return round(width * height, 4)


# figures

def ratio(ours, theirs, figure="figure"):
    for side, value in (("our", ours), ("kit", theirs)):
        if value is None or not math.isfinite(value):
            raise CompareError(f"{side} {figure} is missing ({value})")
    if theirs == 0:
        raise CompareError(f"kit {figure} is zero, so ours/kit has no value")
    return ours / theirs


def leakage(result):
    return sum(result.leakage_pw.values()) / len(result.leakage_pw)


def figures(result, area):
    return {"area": area, "input": result.input_ff, "rise": result.rise_ps,
            "fall": result.fall_ps, "mean": result.mean_ps, "leakage": leakage(result),
            "energy": result.energy_fj}


COLUMNS = (("area", "area (um2)", "{:.3f}"),
           ("input", "input (fF)", "{:.2f}"),
           ("rise", "rise (ps)", "{:.1f}"),
           ("fall", "fall (ps)", "{:.1f}"),
           ("mean", "mean (ps)", "{:.1f}"),
           ("leakage", "leakage (pW)", "{:.1f}"),
           ("energy", "energy (fJ)", "{:.2f}"))


def table(pairs, results, areas, efforts):
    """Markdown rows of one corner: our cell, then the kit's, for every drive. efforts maps
    a cell to its logical effort g and parasitic delay p."""
    head = ["drive", "cell", *[title for _, title, _ in COLUMNS], "g", "p", "mean ours/kit"]
    lines = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    for strength, ours, theirs in pairs:
        for name in (ours, theirs):
            if name not in results:
                raise CompareError(f"no FO4 result for {name}")
            if name not in areas:
                raise CompareError(f"no area for {name}")
            if name not in efforts:
                raise CompareError(f"no g and p for {name}")
        mean = ratio(results[ours].mean_ps, results[theirs].mean_ps, f"mean delay of inv_{strength}")
        for name, last in ((ours, f"{mean:.3f}"), (theirs, "")):
            values = figures(results[name], areas[name])
            g, p = efforts[name]
            row = [str(strength), name, *[form.format(values[key]) for key, _, form in COLUMNS],
                   f"{g:.3f}", f"{p:.3f}", last]
            lines.append("| " + " | ".join(row) + " |")
    return lines


EVEN = 0.0005     # ratios closer to 1 than this are reported as equal


def percent(value):
    shift = round((value - 1) * 100, 1)
    return f"{shift + 0.0:+.1f} %"


def difference(ratios):
    """How far ours is from the kit's, given {drive label: ours/kit}."""
    if all(abs(value - 1) < EVEN for value in ratios.values()):
        return "is equal to within 0.1 % at every drive"
    low = min(ratios, key=ratios.get)
    high = max(ratios, key=ratios.get)
    if percent(ratios[low]) == percent(ratios[high]):
        return f"differs by {percent(ratios[low])} at every drive"
    return (f"differs by {percent(ratios[low])} ({low}) to "
            f"{percent(ratios[high])} ({high})")


def findings(pairs, results, areas, typical):
    """A few sentences on how far ours and the kit's differ, from the numbers alone."""
    def ratios(key, corner):
        return {f"inv_{strength}": ratio(figures(results[corner][ours], areas[ours])[key],
                                         figures(results[corner][theirs], areas[theirs])[key], key)
                for strength, ours, theirs in pairs}

    delay = ratios("mean", typical)
    others = [corner for corner in results if corner != typical]
    drift = max((abs(ratios("mean", corner)[label] - delay[label])
                 for corner in others for label in delay), default=0.0)

    area = ratios("area", typical)
    if all(abs(value - 1) < EVEN for value in area.values()):
        sentences = ["The areas are equal at every drive, because each of our inverters "
                     "is as many sites wide as the kit's."]
    else:
        sentences = [f"Our area {difference(area)} from the kit's."]
    text = f"At {typical} our mean FO4 delay {difference(delay)} from the kit's"
    if others:
        text += (f", and at the other corners every ratio stays within "
                 f"{max(drift * 100, 0.1):.1f} % of its typical value")
    sentences.append(text + ".")
    sentences.append(f"At the same corner our input capacitance {difference(ratios('input', typical))}, "
                     f"the energy per transition {difference(ratios('energy', typical))} "
                     f"and the leakage {difference(ratios('leakage', typical))}.")
    return sentences


# report

def report(pairs, corner_list, results, areas, made, efforts):
    """Text of doc/compare.md; results[corner][cell] are Fo4, efforts[corner][cell] are (g, p),
    made has command, date and commit."""
    names = ", ".join(ours for _, ours, _ in pairs)
    kits = ", ".join(theirs for _, _, theirs in pairs)
    lines = [
        "# Leaf inverters against the kit's",
        "",
        f"This file is generated by {COMMAND}, do not edit. It was made by `{made['command']}` "
        f"on {made['date']} at commit {made['commit']}.",
        "",
        f"We compare our inverters ({names}) with the kit's of equal drive ({kits}). "
        "Both families are extracted the same way, by `signoff extract` with "
        f"{CONFIG}, which takes the kit's own GDS, CDL and LEF for its cells. "
        "Both then run through the same FO4 bench (epb/fo4.py). The cell under test sits on "
        "a supply of its own and drives four copies, each loaded by four more. Its input "
        "comes from two shaping copies, each at fanout 4 with its side loads loaded in turn, "
        "behind an ideal 50 ps ramp, so the input edge is like the cell's own output edge. "
        "Our cell and the kit's cell of the same drive sit side by side in one deck, "
        "so they share the ramp, the models and the corner.",
        "",
        "| figure | meaning |",
        "|---|---|",
        "| area | ours from the cell description, the kit's from the SIZE of its LEF macro |",
        "| input | charge the input of the cell under test draws over one swing, divided by VDD |",
        "| rise, fall | 50 % of the cell's input to 50 % of its output, named by the output edge |",
        "| mean | average of rise and fall |",
        "| leakage | supply leakage power, mean of input high and input low |",
        "| energy | supply energy of the cell under test per output transition, "
        "mean of rise and fall, load included, leakage excluded |",
        "| g, p | logical effort and parasitic delay from the effort study's fits of delay against "
        "fanout (epb/effort.py), in units of tau, the slope of epb_inv_1's line at that corner |",
        "",
        "Figures from other nodes (such as the lecture's 90 nm FO4) are not compared, "
        "because only cells on the same kit, models and bench are on equal terms.",
        "",
    ]
    for corner in corner_list:
        if corner.name not in results or corner.name not in efforts:
            raise CompareError(f"no results at {corner.name}")
        lines += [f"## {corner.name}", "",
                  f"Process {corner.process}, VDD {corner.vdd:g} V, {corner.temp:g} C.", "",
                  *table(pairs, results[corner.name], areas, efforts[corner.name]), ""]
    typical = [corner.name for corner in corner_list if corner.process == "tt"]
    if not typical:
        raise CompareError("no typical (tt) corner to sum up at")
    lines += ["## What the numbers show", "",
              " ".join(findings(pairs, {corner.name: results[corner.name] for corner in corner_list},
                                areas, typical[0])), ""]
    return "\n".join(lines)


# runs

def extract(pairs, work, config=CONFIG):
    """Extract both families into work/extracted; returns {cell: netlist}."""
    missing = [str(LAYOUT / f"{ours}.gds") for _, ours, _ in pairs
               if not (LAYOUT / f"{ours}.gds").is_file()]
    if missing:
        raise CompareError(f"no layout {', '.join(missing)}; run python3 -m epb build first")
    cells = [name for _, ours, theirs in pairs for name in (ours, theirs)]
    try:
        return study.extract(cells, config, work, JOBS)
    except CellError as error:
        raise CompareError(str(error)) from None


def simulate(pairs, corner_list, netlists, work, jobs=JOBS, kit=KIT):
    """results[corner][cell]: one deck per corner and drive, jobs decks at once."""
    root = kit_root(kit)
    plan = []
    # largest drives first at every corner, so the long decks do not finish last
    for strength, ours, theirs in sorted(pairs, reverse=True):
        for corner in corner_list:
            chains = [fo4.Chain(name, name, netlists[name]) for name in (ours, theirs)]
            folder = Path(work) / corner.name / f"inv_{strength}"
            plan.append((corner, chains, folder))
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = [pool.submit(fo4.run, chains, corner, corner.model_lines(root), folder, kit)
                   for corner, chains, folder in plan]
        done = [future.result() for future in futures]
    results = {corner.name: {} for corner in corner_list}
    for chain_results in done:
        for result in chain_results:
            results[result.corner][result.cell] = result
    return results


def efforts(pairs, corner_list, netlists, work, jobs=JOBS, kit=KIT):
    """(g, p) of every cell at every corner from the effort study's fits, tau from our unit
    leaf, on the netlists with their parallel fingers merged."""
    try:
        merged = parallel.merge_files(netlists.values(), Path(work) / "merged")
        fits = effort.run_fits(corner_list, dict(zip(netlists, merged)), None, Path(work) / "fits", jobs, kit)
    except (parallel.NetlistError, effort.EffortError) as error:
        raise CompareError(str(error)) from None
    found = {}
    for corner in corner_list:
        unit = fits.get((f"{OURS}1", corner.name))
        if unit is None:
            raise CompareError(f"no fit of {OURS}1 at {corner.name} to take tau from")
        found[corner.name] = {cell: (fit.g(unit.slope), fit.p(unit.slope))
                              for (cell, name), fit in fits.items() if name == corner.name}
    return found


def provenance():
    def ask(command):
        done = subprocess.run(command, capture_output=True, text=True)
        if done.returncode != 0:
            raise CompareError(f"{' '.join(command)} failed: {done.stderr.strip()}")
        return done.stdout.strip()
    return {"date": ask(["date"]), "commit": ask(["git", "rev-parse", "--short", "HEAD"])}


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND)
    parser.add_argument("--report", type=Path, default=REPORT, help=f"where to write (default {REPORT})")
    args = parser.parse_args(argv)

    started = time.monotonic()
    try:
        made = provenance()
        made["command"] = " ".join([COMMAND, *(argv if argv is not None else sys.argv[1:])])
        pairs = pair([OURS + str(strength) for strength in DRIVES],
                     [THEIRS + str(strength) for strength in DRIVES])
        corner_list = corners.load()
        lef = kit_root() / KIT_LEF
        areas = {}
        for _, ours, theirs in pairs:
            areas[ours] = catalogue.describe(ours).area
            areas[theirs] = kit_area(theirs, lef)

        netlists = extract(pairs, WORK)
        results = simulate(pairs, corner_list, netlists, WORK)
        found = efforts(pairs, corner_list, netlists, WORK)
        args.report.write_text(report(pairs, corner_list, results, areas, made, found))
    except (CompareError, fo4.BenchError, SimulationError, KitError, CornerError, CellError,
            OSError) as error:
        print(f"epb.compare: {error}", file=sys.stderr)
        return 2
    print(f"wrote {args.report} in {time.monotonic() - started:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())

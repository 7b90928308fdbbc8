"""Characterise every logic cell at every kit corner and write Liberty and Verilog."""

import os
import shutil
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import catalogue, characterise, corners, liberty, ngspice, views
from .kit import KIT, kit_root

LIBRARY = "epb_cells"
SPECIFY_POINT = (2, 3)     # 40 ps input slew, 10 fF per unit of drive


def library_name(corner):
    return f"{LIBRARY}_{corner.name}"


def workers(count=None):
    if count is None:
        return os.cpu_count() or 1
    if count < 1:
        raise ValueError(f"--jobs {count}: the number of ngspice runs at once must be 1 or more")
    return count


def run_all(runs, count):
    """Every (deck, folder, names) run in a pool of count workers; results in order."""
    with ThreadPoolExecutor(max_workers=count) as pool:
        futures = [pool.submit(ngspice.run, deck, folder, names) for deck, folder, names in runs]
        return [future.result() for future in futures]


def characterise_all(cells, corner_list, extracted, work, count, kit=KIT):
    """arcs[corner name][cell name] for every cell with a function."""
    kit_root(kit)
    plan = []
    for corner in corner_list:
        for cell in cells:
            if not cell.function:
                continue
            netlist = Path(extracted) / f"{cell.name}.spice"
            if not netlist.is_file():
                raise FileNotFoundError(f"no extracted netlist {netlist}; run signoff extract first")
            loads = characterise.loads_for(cell.drive)
            runs = characterise.jobs(cell.name, netlist, corner, Path(work) / corner.name / cell.name,
                                     kit, characterise.SLEWS_NS, loads)
            plan.append((corner, cell, loads, runs))

    flat = [run for *_, runs in plan for run in runs]
    results = iter(run_all(flat, count))
    arcs = {corner.name: {} for corner in corner_list}
    for corner, cell, loads, runs in plan:
        values = [next(results) for _ in runs]
        arcs[corner.name][cell.name] = characterise.reduce(
            cell.name, corner, characterise.SLEWS_NS, loads, values)
    return arcs


def specify_delays(arcs):
    slew, load = SPECIFY_POINT
    rise = float(liberty.number(arcs.cell_rise[slew][load]))
    fall = float(liberty.number(arcs.cell_fall[slew][load]))
    return rise, fall, arcs.slews[slew], arcs.loads[load]


def build(names=None, out=Path("build"), count=None, kit=KIT, typical="typ_1p20V_25C"):
    names = list(names) if names else catalogue.library_names()
    cells = [catalogue.describe(name) for name in names]
    corner_list = corners.load()
    count = workers(count)
    out = Path(out)
    arcs = characterise_all(cells, corner_list, out / "extracted", out / "char", count, kit)

    staging = Path(tempfile.mkdtemp(prefix=".staging-", dir=out))
    try:
        written = []
        max_transition = characterise.SLEWS_NS[-1]
        for corner in corner_list:
            path = staging / f"{library_name(corner)}.lib"
            path.write_text(liberty.write(library_name(corner), corner, cells, arcs[corner.name],
                                          max_transition))
            written.append(("lib", path))
        for cell in cells:
            timing = arcs[typical].get(cell.name)
            path = staging / f"{cell.name}.v"
            path.write_text(views.verilog(cell, specify_delays(timing) if timing else None, typical))
            written.append(("verilog", path))
        for folder, path in written:
            target = out / folder / path.name
            target.parent.mkdir(parents=True, exist_ok=True)
            shutil.move(str(path), target)
    finally:
        shutil.rmtree(staging, ignore_errors=True)
    return arcs

"""Characterise every cell at every kit corner and write Liberty and Verilog."""

import os
import shutil
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import catalogue, characterise, corners, liberty, ngspice, views
from .kit import KIT, kit_root

LIBRARY = "epb_cells"
SPECIFY_POINT = (2, 3)     # 40 ps input slew, 10 fF per unit of drive
CACHE = "ngspice-cache"


def library_name(corner):
    return f"{LIBRARY}_{corner.name}"


def workers(count=None):
    if count is None:
        # the cores this process may run on, which taskset and CI runners narrow
        return len(os.sched_getaffinity(0)) or 1
    if count < 1:
        raise ValueError(f"--jobs {count}: the number of ngspice runs at once must be 1 or more")
    return count


def run_all(runs, count, kit=KIT, cache=None):
    """Every (deck, folder, names) run in a pool of count workers; results in order."""
    with ThreadPoolExecutor(max_workers=count) as pool:
        futures = [pool.submit(ngspice.run, deck, folder, names, kit, cache) for deck, folder, names in runs]
        return [future.result() for future in futures]


def extracted_netlist(extracted, name):
    netlist = Path(extracted) / f"{name}.spice"
    if not netlist.is_file():
        raise FileNotFoundError(f"no extracted netlist {netlist}; run signoff extract first")
    return netlist


def cml_inputs(cell, bias):
    """The logic inputs and the bias input of a CML cell, by the bias cell's output."""
    outputs = [port.name for port in bias.ports if port.use == "signal" and port.direction == "output"]
    inputs = [port.name for port in cell.ports if port.use == "signal" and port.direction == "input"]
    if len(outputs) != 1 or outputs[0] not in inputs:
        raise ValueError(f"{cell.name}: {bias.name} must have one output that is an input here, "
                         f"not {outputs}")
    return [name for name in inputs if name != outputs[0]], outputs[0]


def cml_pins(cell, bias):
    """The logic input and the bias input of a CML cell with one CMOS input."""
    logic, bias_pin = cml_inputs(cell, bias)
    if len(logic) != 1:
        raise ValueError(f"{cell.name}: only CML cells with one logic input or one CML pair are "
                         f"characterised, not {logic}")
    return logic[0], bias_pin


def cml_pair(cell, bias):
    """((true, complement), bias input) of a cell whose logic inputs are one CML pair, else None.

    The pair is two inputs named as one signal with P and N appended, such as AP and AN.
    """
    logic, bias_pin = cml_inputs(cell, bias)
    if len(logic) != 2:
        return None
    stems = {name[:-1] for name in logic}
    ends = sorted(name[-1] for name in logic)
    if len(stems) != 1 or ends != ["N", "P"]:
        return None
    stem = stems.pop()
    return (f"{stem}P", f"{stem}N"), bias_pin


def cml_outputs(cell, pin):
    """Each output of a CML cell, True where it follows pin and False where it is inverted."""
    outputs = {}
    for output, expression in cell.function.items():
        if expression not in (pin, f"!{pin}"):
            raise ValueError(f"{cell.name}: {output} = {expression} is neither {pin} nor !{pin}")
        outputs[output] = expression == pin
    if not outputs:
        raise ValueError(f"{cell.name}: a CML cell needs a function of {pin}")
    return outputs


def plan_receiver(cell, bias, pair, bias_pin, corner, folder, netlist, extracted, kit):
    """(reducer, runs) of a cell with a CML input pair and a CMOS output."""
    outputs = cml_outputs(cell, pair[0])
    if len(outputs) != 1:
        raise ValueError(f"{cell.name}: a receiver has one output, not {sorted(outputs)}")
    (output, follows), = outputs.items()
    netlists = [netlist, extracted_netlist(extracted, bias.name)]
    slews, loads = characterise.SLEWS_NS, characterise.loads_for(cell.drive)
    runs = characterise.rx_jobs(cell, bias.name, netlists, corner, folder, pair, output, follows,
                                bias_pin, kit, slews, loads)

    def reduce_receiver(values):
        return characterise.reduce_rx(cell.name, corner, slews, loads, pair, output, follows,
                                      bias_pin, values)
    return reduce_receiver, runs


def plan_cell(cell, corner, extracted, work, kit, known=None):
    """(reducer, runs) of one cell at one corner, or None for a cell with no devices."""
    folder = Path(work) / corner.name / cell.name
    netlist = extracted_netlist(extracted, cell.name)
    if cell.biased_by:
        known = known or {}
        bias = known.get(cell.biased_by) or catalogue.describe(cell.biased_by)
        received = cml_pair(cell, bias)
        if received:
            return plan_receiver(cell, bias, *received, corner, folder, netlist, extracted, kit)
        pin, bias_pin = cml_pins(cell, bias)
        netlists = [netlist, extracted_netlist(extracted, bias.name)]
        outputs = cml_outputs(cell, pin)
        loads = characterise.loads_for(cell.drive)
        runs = characterise.cml_jobs(cell.name, bias.name, netlists, corner, folder, kit)
        runs += characterise.cml_arc_jobs(cell.name, bias.name, netlists, corner, folder, outputs,
                                          kit, characterise.SLEWS_NS, loads)

        def reduce_cml(values):
            static = characterise.reduce_cml(cell.name, pin, bias_pin, corner, values[0])
            static.outputs = characterise.reduce_cml_arcs(cell.name, corner, characterise.SLEWS_NS,
                                                          loads, outputs, values[1:])
            return static
        return reduce_cml, runs
    if cell.function:
        loads = characterise.loads_for(cell.drive)
        runs = characterise.jobs(cell.name, netlist, corner, folder, kit, characterise.SLEWS_NS, loads)
        return (lambda values: characterise.reduce(cell.name, corner, characterise.SLEWS_NS,
                                                   loads, values)), runs
    if cell.devices:
        runs = characterise.supply_jobs(cell, netlist, corner, folder, kit)
        return (lambda values: characterise.reduce_supply(cell.name, corner, values[0])), runs
    return None


def characterise_all(cells, corner_list, extracted, work, count, kit=KIT, cache=None):
    """arcs[corner name][cell name]: Arcs of logic cells, Static of CML and bias cells."""
    kit_root(kit)
    known = {cell.name: cell for cell in cells}
    plan = []
    for corner in corner_list:
        for cell in cells:
            planned = plan_cell(cell, corner, extracted, work, kit, known)
            if planned:
                plan.append((corner, cell, *planned))
    # CML decks first, because they are the longest runs and would otherwise end the pool alone
    plan.sort(key=lambda entry: not entry[1].biased_by)

    flat = [run for *_, runs in plan for run in runs]
    results = iter(run_all(flat, count, kit, cache))
    arcs = {corner.name: {} for corner in corner_list}
    for corner, cell, reducer, runs in plan:
        values = [next(results) for _ in runs]
        arcs[corner.name][cell.name] = reducer(values)
    return arcs


def specify_delays(arcs):
    slew, load = SPECIFY_POINT
    rise = float(liberty.number(arcs.cell_rise[slew][load]))
    fall = float(liberty.number(arcs.cell_fall[slew][load]))
    return rise, fall, arcs.slews[slew], arcs.loads[load]


def verilog_delays(cell, timing):
    """(paths, slew, load) for the Verilog specify block, paths {output: (rise, fall)}."""
    if isinstance(timing, characterise.Arcs):
        rise, fall, slew, load = specify_delays(timing)
        return {output: (rise, fall) for output in cell.function}, slew, load
    if isinstance(timing, characterise.Static) and timing.outputs:
        paths = {}
        for output, arcs in timing.outputs.items():
            rise, fall, slew, load = specify_delays(arcs)
            paths[output] = (rise, fall)
        return paths, slew, load
    return None


def build(names=None, out=Path("build"), count=None, kit=KIT, typical="typ_1p20V_25C", cached=True):
    names = list(names) if names else catalogue.library_names()
    cells = [catalogue.describe(name) for name in names]
    corner_list = corners.load()
    count = workers(count)
    out = Path(out)
    arcs = characterise_all(cells, corner_list, out / "extracted", out / "char", count, kit,
                            out / CACHE if cached else None)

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
            delays = verilog_delays(cell, arcs[typical].get(cell.name))
            path = staging / f"{cell.name}.v"
            path.write_text(views.verilog(cell, delays, typical))
            written.append(("verilog", path))
        for folder, path in written:
            target = out / folder / path.name
            target.parent.mkdir(parents=True, exist_ok=True)
            shutil.move(str(path), target)
    finally:
        shutil.rmtree(staging, ignore_errors=True)
    return arcs

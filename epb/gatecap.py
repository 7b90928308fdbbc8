"""Input capacitance from small-signal runs across the input's whole range.

A small-signal capacitance at one bias point misses the Miller charge near the switching
point, so we sum it over evenly spaced points from 0 to VDD; the sum is the charge over
the swing that a slow ramp would draw.
"""


from . import ngspice

POINTS = 41
FREQUENCY = 1e6


def deck(cell, netlist, corner, models, points=POINTS):
    vdd = corner.vdd
    lines = ngspice.preamble(f"ac_{cell}_input_{corner.name}", models, corner.temp, [netlist])
    lines += [f"vdd vdd 0 {vdd}",
             "vin a 0 dc 0 ac 1",
             f"x1 y a vdd 0 {cell}",
             "",
             ".control"]
    names = []
    for k in range(points):
        bias = vdd * k / (points - 1)
        lines += [f"alter vin dc = {bias:.6g}",
                  f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
                  f"let c_{k} = -imag(i(vin)) / (2 * pi * {FREQUENCY:g})",
                  *ngspice.result_lines([f"c_{k}"])]
        names.append(f"c_{k}")
    lines += [".endc", ".end", ""]
    return "\n".join(lines), names


def charge_over_swing(capacitances, vdd):
    """Trapezoidal sum of C(V) over evenly spaced points from 0 to vdd, divided by vdd."""
    if len(capacitances) < 2:
        raise ValueError("at least two bias points are needed")
    if any(not c > 0 for c in capacitances):
        raise ValueError(f"a small-signal capacitance is not positive: {min(capacitances):g}")
    step = vdd / (len(capacitances) - 1)
    charge = step * (sum(capacitances) - (capacitances[0] + capacitances[-1]) / 2)
    return charge / vdd


def run(cell, netlist, corner, models, folder, kit, points=POINTS):
    text, names = deck(cell, netlist, corner, models, points)
    values = ngspice.run(text, folder, names, kit)
    return charge_over_swing([values[name] for name in names], corner.vdd)

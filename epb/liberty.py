"""Liberty written from a tree of groups, one library per corner."""

from dataclasses import dataclass, field

TIME_UNIT = "1ns"
CAPACITANCE_UNIT = (1, "pf")
LEAKAGE_UNIT = "1pW"
THRESHOLDS = {
    "input_threshold_pct_rise": 50, "input_threshold_pct_fall": 50,
    "output_threshold_pct_rise": 50, "output_threshold_pct_fall": 50,
    "slew_lower_threshold_pct_rise": 20, "slew_lower_threshold_pct_fall": 20,
    "slew_upper_threshold_pct_rise": 80, "slew_upper_threshold_pct_fall": 80,
}


@dataclass
class Group:
    kind: str
    name: str = ""
    attributes: list = field(default_factory=list)
    groups: list = field(default_factory=list)

    def set(self, key, value):
        self.attributes.append((key, value))
        return self

    def add(self, group):
        self.groups.append(group)
        return group


class Bare(str):
    """A word written without quotes."""


class Complex:
    """An attribute written as key (a, b, ...)."""

    def __init__(self, *values):
        self.values = values


def number(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, int):
        return str(value)
    return f"{value:.6g}"


def listing(values):
    return ", ".join(number(v) for v in values)


def table(kind, template, slews, loads, rows):
    if len(rows) != len(slews):
        raise ValueError(f"{kind}: {len(rows)} rows for {len(slews)} slews")
    for i, row in enumerate(rows):
        if len(row) != len(loads):
            raise ValueError(f"{kind}: row {i} has {len(row)} values for {len(loads)} loads")
    group = Group(kind, template)
    group.set("index_1", Complex(f'"{listing(slews)}"'))
    group.set("index_2", Complex(f'"{listing(loads)}"'))
    group.set("values", Complex(*[f'"{listing(row)}"' for row in rows]))
    return group


def render_value(key, value):
    if isinstance(value, Bare):
        return f"{key} : {value};"
    if isinstance(value, Complex):
        if key == "values" and len(value.values) > 1:
            inner = ", \\\n".join(f"  {v}" for v in value.values)
            return f"{key} ( \\\n{inner} \\\n);"
        return f"{key} ({', '.join(str(v) for v in value.values)});"
    if isinstance(value, str):
        return f'{key} : "{value}";'
    return f"{key} : {number(value)};"


def render(group, depth=0):
    pad = "  " * depth
    head = f"{pad}{group.kind} ({group.name}) {{"
    lines = [head]
    for key, value in group.attributes:
        text = render_value(key, value)
        lines += [f"{pad}  {line}" if i == 0 else line for i, line in enumerate(text.split("\n"))]
    for child in group.groups:
        lines += render(child, depth + 1)
    lines.append(f"{pad}}}")
    return lines


def header(name, corner):
    library = Group("library", name)
    library.set("comment", "written by epb (python3 -m epb char) from netlists of signoff extract")
    library.set("delay_model", Bare("table_lookup"))
    library.set("time_unit", TIME_UNIT)
    library.set("voltage_unit", "1V")
    library.set("current_unit", "1uA")
    library.set("pulling_resistance_unit", "1kohm")
    library.set("leakage_power_unit", LEAKAGE_UNIT)
    library.set("capacitive_load_unit", Complex(*[number(CAPACITANCE_UNIT[0]), CAPACITANCE_UNIT[1]]))
    library.set("nom_process", 1.0)
    library.set("nom_temperature", float(corner.temp))
    library.set("nom_voltage", float(corner.vdd))
    for key, value in THRESHOLDS.items():
        library.set(key, float(value))
    library.set("slew_derate_from_library", 1.0)
    library.set("default_operating_conditions", Bare(name))
    conditions = library.add(Group("operating_conditions", name))
    conditions.set("process", 1.0).set("temperature", float(corner.temp)).set("voltage", float(corner.vdd))
    return library


def templates(library, size):
    delay = library.add(Group("lu_table_template", f"delay_{size}x{size}"))
    delay.set("variable_1", Bare("input_net_transition"))
    delay.set("variable_2", Bare("total_output_net_capacitance"))
    energy = library.add(Group("power_lut_template", f"energy_{size}x{size}"))
    energy.set("variable_1", Bare("input_transition_time"))
    energy.set("variable_2", Bare("total_output_net_capacitance"))
    for group in (delay, energy):
        group.set("index_1", Complex(f'"{listing(range(1, size + 1))}"'))
        group.set("index_2", Complex(f'"{listing(range(1, size + 1))}"'))
    return delay.name, energy.name


def logic_cell(cell, arcs, delay_template, energy_template, max_transition):
    """A one-input, one-output cell with its tables."""
    (output, function), = cell.function.items()
    inputs = [port.name for port in cell.ports if port.direction == "input"]
    if len(inputs) != 1:
        raise ValueError(f"{cell.name}: only one-input cells are written, not {inputs}")
    pin_in = inputs[0]
    group = Group("cell", cell.name)
    group.set("area", cell.area)
    leakage_states(group, arcs.leakage)

    output_pin(group, output, function, pin_in, arcs, delay_template, energy_template)
    input_pin(group, pin_in, (arcs.rise_capacitance, arcs.fall_capacitance), max_transition)
    return group


def output_pin(group, output, function, related, arcs, delay_template, energy_template):
    out = group.add(Group("pin", output))
    out.set("direction", Bare("output"))
    out.set("function", function)
    out.set("max_capacitance", arcs.loads[-1])
    timing = out.add(Group("timing"))
    timing.set("related_pin", related)
    timing.set("timing_sense", Bare("negative_unate" if function.startswith("!") else "positive_unate"))
    timing.set("timing_type", Bare("combinational"))
    delay_tables(timing, delay_template, arcs)
    power = out.add(Group("internal_power"))
    power.set("related_pin", related)
    for kind in ("rise_power", "fall_power"):
        power.add(table(kind, energy_template, arcs.slews, arcs.loads, getattr(arcs, kind)))


def input_pin(group, name, capacitances, max_transition):
    """An input pin with its rise and fall capacitance and their mean."""
    rise, fall = capacitances
    pin = group.add(Group("pin", name))
    pin.set("direction", Bare("input"))
    pin.set("capacitance", (rise + fall) / 2)
    pin.set("rise_capacitance", rise)
    pin.set("fall_capacitance", fall)
    pin.set("max_transition", max_transition)


def leakage_states(group, leakage):
    group.set("cell_leakage_power", sum(leakage.values()) / len(leakage))
    for when, value in leakage.items():
        state = group.add(Group("leakage_power"))
        state.set("value", value)
        state.set("when", when)


def delay_tables(timing, template, arcs):
    for kind in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
        timing.add(table(kind, template, arcs.slews, arcs.loads, getattr(arcs, kind)))


def cml_cell(cell, static, delay_template, max_transition):
    """A cell whose outputs swing less than the rails: no function and no energy on them.

    Delays and slews are taken at shares of each output's own swing.
    """
    group = Group("cell", cell.name)
    group.set("area", cell.area)
    leakage_states(group, static.leakage)
    signals = [port for port in cell.ports if port.use == "signal"]
    for port in signals:
        if port.direction != "output":
            continue
        if port.name not in static.outputs:
            raise ValueError(f"{cell.name}: output {port.name} has no arcs")
        expression = cell.function[port.name]
        arcs = static.outputs[port.name]
        pin = group.add(Group("pin", port.name))
        pin.set("direction", Bare("output"))
        pin.set("max_capacitance", arcs.loads[-1])
        timing = pin.add(Group("timing"))
        timing.set("related_pin", expression.lstrip("!"))
        timing.set("timing_sense", Bare("negative_unate" if expression.startswith("!") else "positive_unate"))
        timing.set("timing_type", Bare("combinational"))
        delay_tables(timing, delay_template, arcs)
    for port in signals:
        if port.direction != "input":
            continue
        if port.name not in static.pins:
            raise ValueError(f"{cell.name}: input {port.name} has no measured capacitance")
        input_pin(group, port.name, static.pins[port.name], max_transition)
    return group


def receiver_cell(cell, static, delay_template, energy_template, max_transition):
    """A cell with a CML input pair and a full-swing output, timed from the pair's true wire.

    The complement carries no arc. It switches with the true wire, which signoff learns
    from the legal inputs of the cell's entry.
    """
    (output, function), = cell.function.items()
    related = function.lstrip("!")
    if related not in static.pairs:
        raise ValueError(f"{cell.name}: {output} = {function} is not a function of a CML pair's true wire")
    if output not in static.outputs:
        raise ValueError(f"{cell.name}: output {output} has no arcs")
    arcs = static.outputs[output]
    group = Group("cell", cell.name)
    group.set("area", cell.area)
    leakage_states(group, static.leakage)

    output_pin(group, output, function, related, arcs, delay_template, energy_template)

    for port in cell.ports:
        if port.use != "signal" or port.direction != "input":
            continue
        if port.name not in static.pins:
            raise ValueError(f"{cell.name}: input {port.name} has no measured capacitance")
        input_pin(group, port.name, static.pins[port.name], max_transition)
    return group


def physical_cell(cell, static=None):
    """A cell with no logic, kept out of synthesis: pins with a direction only."""
    group = Group("cell", cell.name)
    group.set("area", cell.area)
    if static is not None:
        (power,) = static.leakage.values()
        group.set("cell_leakage_power", power)
    elif not cell.devices:
        group.set("cell_leakage_power", 0.0)
    else:
        raise ValueError(f"{cell.name} has devices but no measured static power")
    group.set("dont_touch", Bare("true"))
    group.set("dont_use", Bare("true"))
    for port in cell.ports:
        if port.use != "signal":
            continue
        if port.direction != "output":
            raise ValueError(f"{cell.name}: input {port.name} of a cell with no logic")
        pin = group.add(Group("pin", port.name))
        pin.set("direction", Bare("output"))
    return group


def write(name, corner, cells, arcs_by_cell, max_transition):
    library = header(name, corner)
    tables = [arcs for arcs in arcs_by_cell.values() if hasattr(arcs, "slews")]
    size = len(max(tables, key=lambda a: len(a.slews)).slews) if tables else 7
    delay_template, energy_template = templates(library, size)
    for cell in cells:
        measured = arcs_by_cell.get(cell.name)
        if cell.biased_by:
            if measured is None:
                raise ValueError(f"{cell.name} is a CML cell but was not characterised")
            if measured.pairs:
                library.add(receiver_cell(cell, measured, delay_template, energy_template, max_transition))
            else:
                library.add(cml_cell(cell, measured, delay_template, max_transition))
        elif cell.function:
            if measured is None:
                raise ValueError(f"{cell.name} has the function {cell.function} but no arcs, "
                                 f"so it cannot be written as a physical cell")
            library.add(logic_cell(cell, measured, delay_template, energy_template, max_transition))
        else:
            library.add(physical_cell(cell, measured))
    return "\n".join(render(library)) + "\n"

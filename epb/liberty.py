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
    leakage = arcs.leakage
    group.set("cell_leakage_power", sum(leakage.values()) / len(leakage))
    for when, value in leakage.items():
        state = group.add(Group("leakage_power"))
        state.set("value", value)
        state.set("when", when)

    out = group.add(Group("pin", output))
    out.set("direction", Bare("output"))
    out.set("function", function)
    out.set("max_capacitance", arcs.loads[-1])
    timing = out.add(Group("timing"))
    timing.set("related_pin", pin_in)
    timing.set("timing_sense", Bare("negative_unate" if function.startswith("!") else "positive_unate"))
    timing.set("timing_type", Bare("combinational"))
    for kind in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
        timing.add(table(kind, delay_template, arcs.slews, arcs.loads, getattr(arcs, kind)))
    power = out.add(Group("internal_power"))
    power.set("related_pin", pin_in)
    for kind in ("rise_power", "fall_power"):
        power.add(table(kind, energy_template, arcs.slews, arcs.loads, getattr(arcs, kind)))

    pin = group.add(Group("pin", pin_in))
    pin.set("direction", Bare("input"))
    pin.set("capacitance", arcs.capacitance)
    pin.set("rise_capacitance", arcs.rise_capacitance)
    pin.set("fall_capacitance", arcs.fall_capacitance)
    pin.set("max_transition", max_transition)
    return group


def physical_cell(cell):
    group = Group("cell", cell.name)
    group.set("area", cell.area)
    group.set("cell_leakage_power", 0.0)
    group.set("dont_touch", Bare("true"))
    group.set("dont_use", Bare("true"))
    return group


def write(name, corner, cells, arcs_by_cell, max_transition):
    library = header(name, corner)
    size = len(max(arcs_by_cell.values(), key=lambda a: len(a.slews)).slews) if arcs_by_cell else 7
    delay_template, energy_template = templates(library, size)
    for cell in cells:
        if cell.name in arcs_by_cell:
            library.add(logic_cell(cell, arcs_by_cell[cell.name], delay_template,
                                   energy_template, max_transition))
        elif cell.function:
            raise ValueError(f"{cell.name} has the function {cell.function} but no arcs, "
                             f"so it cannot be written as a physical cell")
        else:
            library.add(physical_cell(cell))
    return "\n".join(render(library)) + "\n"

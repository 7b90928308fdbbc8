"""Views written from the cell description: schematic, Verilog, LEF clean-up and site."""

import re

from .geometry import CellError
from .kit import ROW_HEIGHT, SITE_WIDTH
from .magic import GENERATOR, um


def schematic(cell):
    ports = " ".join(port.name for port in cell.ports)
    lines = [f"* {cell.name}: {cell.about}",
             f"* written by epb ({GENERATOR}) from the cell description, do not edit",
             f".subckt {cell.name} {ports}"]
    for device in cell.devices:
        lines.append(f"{device.card()} w={um(device.w)}u l={um(device.l)}u")
    lines += [".ends", ""]
    return "\n".join(lines)


def verilog_expression(expression):
    return expression.replace("!", "~")


def inputs_of(expression, signals):
    """Inputs named in a function, in port order."""
    words = set(re.findall(r"[A-Za-z_][A-Za-z0-9_]*", expression))
    return [port.name for port in signals if port.direction == "input" and port.name in words]


def verilog(cell, delays=None, corner=""):
    """Functional model; delays = ({output: (rise, fall)}, slew, load) from the Liberty tables."""
    signals = [port for port in cell.ports if port.use == "signal"]
    names = ", ".join(port.name for port in signals)
    lines = [f"// {cell.name}: {cell.about}",
             f"// written by epb (python3 -m epb char) from the cell description, do not edit",
             "`timescale 1ns/1ps",
             "`celldefine",
             f"module {cell.name} ({names});" if signals else f"module {cell.name} ();"]
    for port in signals:
        lines.append(f"  {port.direction} {port.name};")
    for output, expression in cell.function.items():
        lines.append(f"  assign {output} = {verilog_expression(expression)};")
    if delays:
        paths, slew, load = delays
        unknown = set(paths) - set(cell.function)
        if unknown or not paths:
            raise CellError(f"{cell.name}: delays for {sorted(unknown) or 'no output'}, "
                            f"outputs are {sorted(cell.function)}")
        lines += ["",
                  f"  // cell_rise and cell_fall of {corner} at {slew:g} ns input slew and {load:g} pF",
                  "  specify"]
        for output, (rise, fall) in paths.items():
            for name in inputs_of(cell.function[output], signals):
                lines.append(f"    ({name} => {output}) = ({rise:g}, {fall:g});")
        lines.append("  endspecify")
    lines += ["endmodule", "`endcelldefine", ""]
    return "\n".join(lines)


def clean_lef(text, name):
    """Drop the gate poly that Magic puts into an input's PIN; the pin is its Metal1."""
    out = []
    in_port = False
    skipping = False
    for line in text.splitlines():
        word = line.split()
        if word[:1] == ["PORT"]:
            in_port = True
        elif word[:1] == ["END"] and in_port and len(word) == 1:
            in_port = False
            skipping = False
        elif in_port and word[:1] == ["LAYER"]:
            skipping = word[1:2] == ["GatPoly"]
            if skipping:
                continue
        if skipping:
            continue
        out.append(line)
    cleaned = "\n".join(out) + "\n"
    if f"MACRO {name}" not in cleaned or "END LIBRARY" not in cleaned:
        raise CellError(f"{name}: Magic's LEF has no MACRO {name} or no END LIBRARY")
    return cleaned


def site_lef():
    return "\n".join([
        f"# CoreSite of the kit's rows, written by epb ({GENERATOR}), do not edit",
        "VERSION 5.7 ;",
        "BUSBITCHARS \"[]\" ;",
        "DIVIDERCHAR \"/\" ;",
        "",
        "SITE CoreSite",
        "  CLASS CORE ;",
        "  SYMMETRY Y ;",
        f"  SIZE {SITE_WIDTH:.2f} BY {ROW_HEIGHT:.2f} ;",
        "END CoreSite",
        "",
        "END LIBRARY",
        ""])

"""Magic Tcl for a cell description, and Magic run in batch on it."""

import shutil
import subprocess

from .geometry import CellError
from .kit import magicrc

GENERATOR = "python3 -m epb build"
FAILED = "EPB MAGIC FAILED:"


def um(value):
    return f"{value:.3f}".rstrip("0").rstrip(".") if value else "0"


def box_args(box):
    return " ".join(um(v) for v in (box.x1, box.y1, box.x2, box.y2))


def tcl(cell):
    drawing = cell.drawing
    lines = [
        f"# {cell.name}: written by epb.magic ({GENERATOR}) from the cell description, do not edit",
        "",
        "proc paint_box {layer x1 y1 x2 y2} {",
        "    box ${x1}um ${y1}um ${x2}um ${y2}um",
        "    paint $layer",
        "}",
        "",
        "proc pin {name index layer class use shape x1 y1 x2 y2} {",
        "    box ${x1}um ${y1}um ${x2}um ${y2}um",
        "    label $name c $layer",
        "    port make $index",
        "    port class $class",
        "    port use $use",
        "    if {$shape ne \"\"} {port shape $shape}",
        "}",
    ]
    for part, shapes in drawing.parts.items():
        lines += ["", f"proc {part} {{}} {{"]
        lines += [f"    paint_box {layer} {box_args(box)}" for layer, box in shapes]
        lines.append("}")

    lines += ["", "proc pins {} {"]
    for pin in sorted(drawing.pins, key=lambda p: cell.index(p.name)):
        shape = "abutment" if pin.abutment else '""'
        lines.append(f"    pin {pin.name} {cell.index(pin.name)} {pin.layer} {pin.direction} "
                     f"{pin.use} {shape} {box_args(pin.box)}")
    lines.append("}")

    lines += ["", "proc properties {} {",
              f"    property FIXED_BBOX \"0 0 {um(drawing.width)} {um(drawing.height)}\"",
              "    property LEFclass CORE",
              "    property LEFsite CoreSite",
              "    property LEFsymmetry \"X Y\""]
    for key, values in drawing.properties.items():
        lines.append(f"    property {key} \"{' '.join(um(v) for v in values)}\"")
    lines.append("}")

    steps = list(drawing.parts)
    if drawing.resistors:
        # The generator draws a unit upright and at the box, so we keep only its cell and
        # place that turned by 90 degrees. Both commands leave another cell current.
        lines += ["", "proc resistor_units {} {"]
        for device, poly in drawing.resistors:
            lines += [
                "    box 0 0 0 0",
                f"    magic::gencell sg13g2::{device.model} {device.name} w {um(device.w)} l {um(device.l)} "
                "guard 0 bar 0 vias 0 doports 0",
                f"    set unit [instance list celldef {device.name}]",
                f"    select cell {device.name}",
                "    delete",
                f"    box {um(poly.x1)}um {um(poly.y1)}um {um(poly.x1)}um {um(poly.y1)}um",
                "    getcell $unit 90",
                f"    load {cell.name}",
            ]
        lines.append("}")
        steps.append("resistor_units")
    layers = drawing.nsd or drawing.extblock
    if layers:
        # read back as it is, so that Magic writes the nSD and EXTBlock it cannot make itself
        lines += ["", "proc resistor_layers {} {",
                  "    box 0 0 0 0",
                  f"    getcell {layers_name(cell)} child 0 0 parent 0 0",
                  f"    load {cell.name}",
                  "}"]
        steps.append("resistor_layers")
    steps += ["pins", "properties"]

    # save does not write the generated resistor cells, and after reading the layer cell
    # the writers need the top cell selected again
    store = "writeall force" if drawing.resistors else f"save {cell.name}"
    read = []
    if layers:
        read = ["    gds readonly true", f"    gds read {layers_name(cell)}.gds"]
    lines += [
        "",
        "proc build {} {",
        *read,
        f"    load {cell.name}",
        "    snap internal",
        f"    {' ; '.join(steps)}",
        f"    {store}",
        *(["    select top cell"] if layers else []),
        f"    gds write {cell.name}.gds",
        f"    lef write {cell.name}.lef",
        "}",
        *batch_tail(),
    ]
    return "\n".join(lines)


def batch_tail():
    """Run build, report a failure where run() looks for it, and leave Magic."""
    return ["", "if {[catch build message]} {", f"    puts \"{FAILED} $message\"", "}",
            "quit -noprompt", ""]


def layers_name(cell):
    return f"{cell.name}_reslayers"


def layers_tcl(cell):
    name = layers_name(cell)
    lines = [f"# {name}: nSD of the rhigh units and EXTBlock of every resistor of {cell.name}, written by epb.magic "
             f"({GENERATOR})",
             "",
             "proc build {} {",
             f"    load {name}",
             "    snap internal"]
    for layer, boxes in (("NSD", cell.drawing.nsd), ("EXTBLOCK", cell.drawing.extblock)):
        for box in boxes:
            lines += [f"    box {' '.join(um(v) + 'um' for v in (box.x1, box.y1, box.x2, box.y2))}",
                      f"    paint {layer}"]
    lines += [f"    gds write {name}.gds", "}", *batch_tail()]
    return "\n".join(lines)


def batch(name, options, folder):
    script = folder / f"{name}.tcl"
    result = subprocess.run(
        ["magic", "-dnull", "-noconsole", *options, script.name],
        cwd=folder, stdin=subprocess.DEVNULL, capture_output=True, text=True)
    (folder / f"{name}.magic.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or FAILED in result.stdout:
        detail = [line for line in result.stdout.splitlines() if FAILED in line]
        raise CellError(f"{name}: Magic failed (exit {result.returncode}) "
                        f"{' '.join(detail)}; see {folder / (name + '.magic.log')}")


def run(cell, folder, kit):
    """Draw one cell in an empty folder; returns the .mag, .gds and .lef paths."""
    if shutil.which("magic") is None:
        raise CellError("magic is not on PATH")
    rc = magicrc(kit)

    # nSD and EXTBlock come from the kit's GDS tech, one Magic session before the cell's
    if cell.drawing.nsd or cell.drawing.extblock:
        (folder / f"{layers_name(cell)}.tcl").write_text(layers_tcl(cell))
        gds_tech = rc.parent / f"{kit}-GDS.tech"
        if not gds_tech.is_file():
            raise CellError(f"{cell.name}: the kit's GDS tech is missing: {gds_tech}")
        batch(layers_name(cell), ["-rcfile", "/dev/null", "-T", str(gds_tech)], folder)

    (folder / f"{cell.name}.tcl").write_text(tcl(cell))
    batch(cell.name, ["-rcfile", str(rc)], folder)
    outputs = [folder / f"{cell.name}{suffix}" for suffix in (".mag", ".gds", ".lef")]
    missing = [path.name for path in outputs if not path.is_file() or path.stat().st_size == 0]
    if missing:
        raise CellError(f"{cell.name}: Magic wrote no {', '.join(missing)}")
    return outputs

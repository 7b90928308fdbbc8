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

    steps = " ; ".join(list(drawing.parts) + ["pins", "properties"])
    lines += [
        "",
        "proc build {} {",
        f"    load {cell.name}",
        "    snap internal",
        f"    {steps}",
        f"    save {cell.name}",
        f"    gds write {cell.name}.gds",
        f"    lef write {cell.name}.lef",
        "}",
        "",
        "if {[catch build message]} {",
        f"    puts \"{FAILED} $message\"",
        "}",
        "quit -noprompt",
        "",
    ]
    return "\n".join(lines)


def run(cell, folder, kit):
    """Draw one cell in an empty folder; returns the .mag, .gds and .lef paths."""
    if shutil.which("magic") is None:
        raise CellError("magic is not on PATH")
    rc = magicrc(kit)
    script = folder / f"{cell.name}.tcl"
    script.write_text(tcl(cell))
    result = subprocess.run(
        ["magic", "-dnull", "-noconsole", "-rcfile", str(rc), script.name],
        cwd=folder, stdin=subprocess.DEVNULL, capture_output=True, text=True)
    (folder / f"{cell.name}.magic.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or FAILED in result.stdout:
        detail = [line for line in result.stdout.splitlines() if FAILED in line]
        raise CellError(f"{cell.name}: Magic failed (exit {result.returncode}) "
                        f"{' '.join(detail)}; see {folder / (cell.name + '.magic.log')}")
    outputs = [folder / f"{cell.name}{suffix}" for suffix in (".mag", ".gds", ".lef")]
    missing = [path.name for path in outputs if not path.is_file() or path.stat().st_size == 0]
    if missing:
        raise CellError(f"{cell.name}: Magic wrote no {', '.join(missing)}")
    return outputs

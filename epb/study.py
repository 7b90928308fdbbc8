"""Study cells: drawn by the generators into a folder of their own and extracted by signoff."""

import shutil
import subprocess
from pathlib import Path

from . import magic, views
from .geometry import CellError
from .kit import KIT, kit_root


def draw(cells, folder, kit=KIT):
    """Draw study cells with Magic; returns {name: (gds, schematic)}."""
    kit_root(kit)
    folder = Path(folder)
    drawn = {}
    for cell in cells:
        cell_folder = folder / cell.name
        if cell_folder.exists():
            shutil.rmtree(cell_folder)
        cell_folder.mkdir(parents=True)
        _, gds, _ = magic.run(cell, cell_folder, kit)
        schematic = cell_folder / f"{cell.name}.spice"
        schematic.write_text(views.schematic(cell))
        drawn[cell.name] = (gds, schematic)
    return drawn


def config_text(names, layout, schematic, kit=KIT):
    return "\n".join([
        "# study cells, written by epb for signoff extract, not a sign-off configuration",
        'kind = "cells"',
        f'kit = "{kit}"',
        "",
        "[[corner]]",
        'name = "typ_1p20V_25C"',
        'process = "tt"',
        "vdd = 1.2",
        "temp = 25",
        "",
        "[library]",
        "cells = [" + ", ".join(f'"{name}"' for name in names) + "]",
        f'layout = "{layout}"',
        f'schematic = "{schematic}"',
        ""])


def extract(names, config, folder, jobs=None):
    """Run signoff extract into folder/extracted (logs in folder/signoff); returns {name: netlist}.

    Study runs keep out of build/extracted and build/signoff, which a sign-off run may be using.
    """
    if shutil.which("signoff") is None:
        raise CellError("signoff is not on PATH")
    folder = Path(folder)
    command = ["signoff", "extract", str(config), *names, "--to", str(folder / "extracted"),
               "--out", str(folder / "signoff")]
    if jobs:
        command += ["-j", str(jobs)]
    result = subprocess.run(command, capture_output=True, text=True)
    netlists = {name: folder / "extracted" / f"{name}.spice" for name in names}
    missing = [name for name, path in netlists.items() if not path.is_file()]
    if result.returncode != 0 or missing:
        raise CellError(f"signoff extract failed (exit {result.returncode}) for "
                        f"{', '.join(missing) or 'the study cells'}: {result.stderr.strip()[-400:]}")
    return netlists

"""Build every view of the chosen cells under build/, all or nothing."""

import shutil
import tempfile
from pathlib import Path

from . import catalogue, magic, views
from .kit import KIT, kit_root

FOLDERS = {
    ".tcl": "magic",
    ".mag": "mag",
    ".gds": "gds",
    ".lef": "lef",
    ".spice": "spice",
}


def build(names=None, kit=KIT, out=Path("build")):
    kit_root(kit)
    names = list(names) if names else catalogue.names()
    cells = [catalogue.describe(name) for name in names]

    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    staging = Path(tempfile.mkdtemp(prefix=".staging-", dir=out))
    try:
        written = []
        for cell in cells:
            folder = staging / cell.name
            folder.mkdir()
            mag, gds, lef = magic.run(cell, folder, kit)
            lef.write_text(views.clean_lef(lef.read_text(), cell.name))
            (folder / f"{cell.name}.spice").write_text(views.schematic(cell))
            written += [folder / f"{cell.name}{suffix}" for suffix in FOLDERS]
            # generated resistor cells and the nSD cell, for opening the .mag in Magic
            written += [path for path in folder.glob("*.mag") if path.stem != cell.name]
        site = staging / "epb_site.lef"
        site.write_text(views.site_lef())
        written.append(site)

        # only a complete set replaces what build/ held
        for path in written:
            target = out / FOLDERS[path.suffix] / path.name
            target.parent.mkdir(parents=True, exist_ok=True)
            shutil.move(str(path), target)
    finally:
        shutil.rmtree(staging, ignore_errors=True)
    return cells


COMMITTED = {"lef": "lef", "spice": "spice", "verilog": "verilog", "lib": "lib"}
# single generated files that are committed beside the code that reads them
COMMITTED_FILES = {"effort/rx_chain.json": "epb/rx_chain.json"}


def copy_views(out=Path("build"), root=Path(".")):
    """Copy the built LEF, netlists, models and Liberty into the committed folders."""
    copied = []
    for built, committed in COMMITTED.items():
        source = Path(out) / built
        files = sorted(source.glob("*")) if source.is_dir() else []
        if not files:
            raise FileNotFoundError(f"{source} holds no views; run the build first")
        target = Path(root) / committed
        target.mkdir(parents=True, exist_ok=True)
        for path in files:
            shutil.copyfile(path, target / path.name)
            copied.append(target / path.name)
    for built, committed in COMMITTED_FILES.items():
        source = Path(out) / built
        if not source.is_file():
            raise FileNotFoundError(f"{source} is not built; run the build first")
        shutil.copyfile(source, Path(root) / committed)
        copied.append(Path(root) / committed)
    return copied

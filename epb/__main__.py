import argparse
import sys
from pathlib import Path

from . import library
from .build import build, copy_views
from .characterise import CharacterisationError
from .corners import CornerError
from .geometry import CellError
from .kit import KIT, KitError
from .ngspice import SimulationError


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m epb")
    commands = parser.add_subparsers(dest="command", required=True)
    make = commands.add_parser("build", help="draw cells with Magic and write their views under build/")
    make.add_argument("cells", nargs="*", help="cell names (default: every cell)")
    make.add_argument("--kit", default=KIT)
    make.add_argument("--out", default="build", type=Path)
    char = commands.add_parser("char", help="characterise extracted cells, write Liberty and Verilog under build/")
    char.add_argument("cells", nargs="*", help="cell names (default: every cell)")
    char.add_argument("--jobs", type=int, default=None, help="ngspice runs at once (default: one per core)")
    char.add_argument("--kit", default=KIT)
    char.add_argument("--out", default="build", type=Path)
    char.add_argument("--no-cache", action="store_true",
                      help="run every deck, even where build/ngspice-cache holds its log")
    views = commands.add_parser("views", help="copy built LEF, netlists, models and Liberty into the committed folders")
    views.add_argument("--out", default="build", type=Path)
    args = parser.parse_args(argv)

    try:
        if args.command == "build":
            for cell in build(args.cells, args.kit, args.out):
                print(f"{cell.name}: {cell.drawing.sites} sites, {cell.area:g} um2")
        elif args.command == "char":
            arcs = library.build(args.cells, args.out, args.jobs, args.kit, cached=not args.no_cache)
            for corner, cells in arcs.items():
                print(f"{corner}: {len(cells)} cells characterised")
        else:
            for path in copy_views(args.out):
                print(path)
    except (CellError, KitError, CornerError, CharacterisationError, SimulationError,
            FileNotFoundError, ValueError) as error:
        print(f"epb: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())

import argparse
import sys
from pathlib import Path

from .build import build, copy_views
from .geometry import CellError
from .kit import KIT, KitError


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m epb")
    commands = parser.add_subparsers(dest="command", required=True)
    make = commands.add_parser("build", help="draw cells with Magic and write their views under build/")
    make.add_argument("cells", nargs="*", help="cell names (default: every cell)")
    make.add_argument("--kit", default=KIT)
    make.add_argument("--out", default="build", type=Path)
    views = commands.add_parser("views", help="copy built LEF, netlists and models into the committed folders")
    views.add_argument("--out", default="build", type=Path)
    args = parser.parse_args(argv)

    try:
        if args.command == "build":
            for cell in build(args.cells, args.kit, args.out):
                print(f"{cell.name}: {cell.drawing.sites} sites, {cell.area:g} um2")
        else:
            for path in copy_views(args.out):
                print(path)
    except (CellError, KitError, FileNotFoundError) as error:
        print(f"epb: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())

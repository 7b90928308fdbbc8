"""Extracted netlists with their parallel fingers merged.

Magic extracts every finger as a device of its own. Fingers with the same nodes, size and
diffusion areas carry the same currents and charges, so they are written once with m, which
the kit's device passes to its model as a multiplier. A chain of the largest leaves then
simulates about four times faster, with the same waveforms.
"""

import argparse
import sys
from pathlib import Path

DIFFUSION_PAIRS = (("ad", "as"), ("pd", "ps"))


class NetlistError(Exception):
    pass


def _device(line, number, path):
    fields = line.split()
    if len(fields) < 6 or any("=" in field for field in fields[1:6]):
        raise NetlistError(f"{path}:{number}: not a device line with four nodes and a model: {line}")
    name, drain, gate, source, bulk, model = fields[:6]
    params = {}
    for field in fields[6:]:
        key, equals, value = field.partition("=")
        if not equals or not key or not value:
            raise NetlistError(f"{path}:{number}: garbled parameter '{field}'")
        if key.lower() == "m":
            raise NetlistError(f"{path}:{number}: already carries m, so it is not a netlist from Magic")
        params[key] = value

    # drain and source in one order, with their diffusions swapped alongside
    if drain > source:
        drain, source = source, drain
        for one, other in DIFFUSION_PAIRS:
            if one in params or other in params:
                params[one], params[other] = params.get(other), params.get(one)
    return (drain, gate, source, bulk, model, tuple(params.items()))


def merge(text, path="netlist"):
    """The netlist with every group of equal parallel devices written as one with m."""
    out, groups, inside = ["* parallel fingers merged with m by python3 -m epb.parallel"], {}, False
    for number, line in enumerate(text.splitlines(), start=1):
        word = line.split()[0].lower() if line.split() else ""
        if word == ".subckt":
            if inside:
                raise NetlistError(f"{path}:{number}: .subckt inside a .subckt")
            inside, groups = True, {}
            out.append(line)
        elif word == ".ends":
            if not inside:
                raise NetlistError(f"{path}:{number}: .ends without .subckt")
            for index, (key, count) in enumerate(groups.items()):
                drain, gate, source, bulk, model, params = key
                fields = [f"X{index}", drain, gate, source, bulk, model]
                fields += [f"{name}={value}" for name, value in params if value is not None]
                if count > 1:
                    fields.append(f"m={count}")
                out.append(" ".join(fields))
            inside = False
            out.append(line)
        elif inside and word.startswith("x"):
            key = _device(line, number, path)
            groups[key] = groups.get(key, 0) + 1
        elif inside and word.startswith("+"):
            raise NetlistError(f"{path}:{number}: continuation lines are not read")
        else:
            out.append(line)
    if inside:
        raise NetlistError(f"{path}: .subckt without .ends")
    return "\n".join(out) + "\n"


def merge_files(sources, folder):
    """Merge each netlist into folder under its own name; returns the paths written."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    written = []
    for source in sources:
        source = Path(source)
        if not source.is_file():
            raise NetlistError(f"no extracted netlist {source}")
        target = folder / source.name
        target.write_text(merge(source.read_text(), source))
        written.append(target)
    return written


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m epb.parallel")
    parser.add_argument("netlists", nargs="+", type=Path)
    parser.add_argument("--to", type=Path, required=True)
    args = parser.parse_args(argv)
    try:
        for path in merge_files(args.netlists, args.to):
            print(f"wrote {path}")
    except NetlistError as error:
        print(f"epb.parallel: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())

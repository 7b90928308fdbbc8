"""Kit corners of the cell library, read from the specification's limits file."""

import tomllib
from dataclasses import dataclass
from pathlib import Path

LIMITS = Path("signoff/epb_cells.limits.toml")
PROCESSES = ("tt", "ss", "ff", "sf", "fs")


class CornerError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float

    def model_lines(self, kit_root):
        models = Path(kit_root) / "libs.tech" / "ngspice" / "models"
        # the locked corners take the kit's typical resistor
        return [f".lib {models / 'cornerMOSlv.lib'} mos_{self.process}",
                f".lib {models / 'cornerRES.lib'} res_typ"]


def load(path=LIMITS, root=Path(".")):
    path = Path(root) / path
    if not path.is_file():
        raise CornerError(f"no corner file {path}")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise CornerError(f"{path}: {error}") from None
    corners = []
    for entry in data.get("corner", []):
        try:
            corner = Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]))
        except (KeyError, TypeError, ValueError) as error:
            raise CornerError(f"{path}: corner {entry.get('name', '?')} lacks or garbles {error}") from None
        if corner.process not in PROCESSES:
            raise CornerError(f"{path}: corner {corner.name} has process '{corner.process}'")
        corners.append(corner)
    if not corners:
        raise CornerError(f"{path} defines no [[corner]]")
    return corners


def by_name(name, corners=None):
    for corner in corners or load():
        if corner.name == name:
            return corner
    raise CornerError(f"unknown corner '{name}'")

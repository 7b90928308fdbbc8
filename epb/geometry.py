"""Boxes and the drawing that the Magic writer turns into Tcl."""

from dataclasses import dataclass, field

from .kit import GRID, ROW_HEIGHT, SITE_WIDTH


class CellError(Exception):
    pass


def snap(value):
    return round(round(value / GRID) * GRID, 3)


@dataclass(frozen=True)
class Box:
    x1: float
    y1: float
    x2: float
    y2: float

    def __post_init__(self):
        for name in ("x1", "y1", "x2", "y2"):
            object.__setattr__(self, name, snap(getattr(self, name)))
        if self.x1 >= self.x2 or self.y1 >= self.y2:
            raise CellError(f"empty box {self}")

    @property
    def width(self):
        return round(self.x2 - self.x1, 3)

    @property
    def height(self):
        return round(self.y2 - self.y1, 3)


@dataclass(frozen=True)
class Pin:
    name: str
    layer: str
    box: Box
    direction: str
    use: str
    abutment: bool = False


@dataclass
class Drawing:
    """Magic layers painted part by part, in order, plus the pins.

    Resistors are (device, poly box) pairs that the kit's generator draws lying along x,
    and nsd and extblock hold the boxes that a first Magic run writes as nSD and EXTBlock
    drawing.
    """

    name: str
    width: float
    parts: dict = field(default_factory=dict)
    pins: list = field(default_factory=list)
    properties: dict = field(default_factory=dict)
    resistors: list = field(default_factory=list)
    nsd: list = field(default_factory=list)
    extblock: list = field(default_factory=list)

    def __post_init__(self):
        sites = self.width / SITE_WIDTH
        if self.width <= 0 or abs(sites - round(sites)) > 1e-6:
            raise CellError(
                f"{self.name}: width {self.width:g} um is not a whole number of "
                f"{SITE_WIDTH} um sites")
        self.width = snap(self.width)

    @property
    def sites(self):
        return round(self.width / SITE_WIDTH)

    @property
    def height(self):
        return ROW_HEIGHT

    def paint(self, part, layer, x1, y1, x2, y2):
        self.parts.setdefault(part, []).append((layer, Box(x1, y1, x2, y2)))

    def pin(self, name, layer, box, direction, use="signal", abutment=False):
        self.pins.append(Pin(name, layer, box, direction, use, abutment))

    def boxes(self, layer):
        return [box for shapes in self.parts.values() for (name, box) in shapes if name == layer]

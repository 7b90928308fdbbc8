"""Cell descriptions: ports, function, devices and drawing of one leaf cell."""

from dataclasses import dataclass, field

from .geometry import CellError, Drawing

DIRECTIONS = ("input", "output", "inout")
USES = ("signal", "power", "ground")


@dataclass(frozen=True)
class Port:
    name: str
    direction: str
    use: str = "signal"

    def __post_init__(self):
        if self.direction not in DIRECTIONS:
            raise CellError(f"port {self.name}: direction '{self.direction}' is none of {DIRECTIONS}")
        if self.use not in USES:
            raise CellError(f"port {self.name}: use '{self.use}' is none of {USES}")


@dataclass(frozen=True)
class Device:
    name: str
    model: str
    drain: str
    gate: str
    source: str
    bulk: str
    w: float
    l: float

    @property
    def nets(self):
        return (self.drain, self.gate, self.source, self.bulk)

    def card(self):
        return f"X{self.name} {' '.join(self.nets)} {self.model}"


@dataclass(frozen=True)
class Resistor:
    """A kit poly resistor; bulk is the well or substrate under its body."""

    name: str
    model: str
    plus: str
    minus: str
    bulk: str
    w: float
    l: float

    @property
    def nets(self):
        return (self.plus, self.minus, self.bulk)

    def card(self):
        return f"X{self.name} {' '.join(self.nets)} {self.model}"


@dataclass
class Cell:
    name: str
    ports: tuple
    drawing: Drawing
    devices: list = field(default_factory=list)
    function: dict = field(default_factory=dict)
    about: str = ""
    drive: int = 1
    # a CML cell: the cell whose VBN biases it, in the characteriser's fixture
    biased_by: str = ""

    def __post_init__(self):
        if self.drawing.name != self.name:
            raise CellError(f"{self.name}: drawing is named {self.drawing.name}")
        names = [port.name for port in self.ports]
        if len(set(names)) != len(names):
            raise CellError(f"{self.name}: repeated port in {names}")
        pinned = {pin.name for pin in self.drawing.pins}
        if pinned != set(names):
            raise CellError(f"{self.name}: ports {sorted(names)} but pins drawn for {sorted(pinned)}")
        nets = set(names)
        for device in self.devices:
            nets.update(device.nets)
        for output, expression in self.function.items():
            if output not in names:
                raise CellError(f"{self.name}: function of unknown port {output}")

    @property
    def width(self):
        return self.drawing.width

    @property
    def area(self):
        return round(self.drawing.width * self.drawing.height, 4)

    def port(self, name):
        for port in self.ports:
            if port.name == name:
                return port
        raise CellError(f"{self.name}: no port {name}")

    def index(self, name):
        return [port.name for port in self.ports].index(name) + 1

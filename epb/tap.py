"""End cap: the row's ties and wells with nothing else, to close a row."""

from .cell import Cell, Port
from .geometry import Drawing
from .kit import SITE_WIDTH
from .row import draw_row

PORTS = (Port("VDD", "inout", "power"), Port("VSS", "inout", "ground"))


def tap(name="epb_tap_1", sites=2):
    drawing = Drawing(name, sites * SITE_WIDTH)
    draw_row(drawing)
    return Cell(name, PORTS, drawing, [], {}, "end cap and well tap")


def cells():
    return {"epb_tap_1": tap}

import pytest

from epb.geometry import Box, CellError, Drawing
from epb.kit import ROW_HEIGHT, SITE_WIDTH
from epb.row import draw_row


@pytest.mark.parametrize("sites", [1, 2, 19])
def test_whole_sites(sites):
    assert Drawing("cell", sites * SITE_WIDTH).sites == sites


@pytest.mark.parametrize("width", [1.5, 0.48 * 3 + 0.005, 0.48 * 3 - 0.005, 0, -0.48])
def test_width_off_the_site_grid(width):
    with pytest.raises(CellError, match="not a whole number of 0.48 um sites"):
        Drawing("cell", width)


def test_empty_box():
    with pytest.raises(CellError, match="empty box"):
        Box(1, 0, 1, 2)


def test_row_has_ties_under_both_rails():
    drawing = Drawing("cell", 3 * SITE_WIDTH)
    draw_row(drawing)
    assert len(drawing.boxes("psc")) == 3
    assert len(drawing.boxes("nsc")) == 3
    for cut in drawing.boxes("psc"):
        assert cut.y1 < 0 < cut.y2
    for cut in drawing.boxes("nsc"):
        assert cut.y1 < ROW_HEIGHT < cut.y2
    rails = drawing.boxes("m1")
    assert [(r.y1, r.y2) for r in rails] == [(-0.22, 0.22), (3.56, 4.0)]
    assert {pin.name for pin in drawing.pins} == {"VDD", "VSS"}


def test_nwell_encloses_the_ntap():
    drawing = Drawing("cell", 2 * SITE_WIDTH)
    draw_row(drawing)
    (well,) = drawing.boxes("nwell")
    (tap,) = drawing.boxes("nsd")
    assert well.y2 - tap.y2 == pytest.approx(0.24)
    assert tap.x1 - well.x1 == pytest.approx(0.24)
    assert well.y1 == 1.75

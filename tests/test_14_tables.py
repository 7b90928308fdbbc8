import pytest

from epb import tables

SLEWS = [0.01, 0.02, 0.04]
LOADS = [0.001, 0.002]
VALUES = [[10, 20], [30, 40], [50, 60]]


def test_corners_and_middle():
    assert tables.lookup(SLEWS, LOADS, VALUES, 0.01, 0.001) == 10
    assert tables.lookup(SLEWS, LOADS, VALUES, 0.04, 0.002) == 60
    assert tables.lookup(SLEWS, LOADS, VALUES, 0.03, 0.0015) == pytest.approx(45)


def test_axes_not_swapped():
    # moving along the slew axis changes the value by 20 per step, along the load axis by 10
    assert tables.lookup(SLEWS, LOADS, VALUES, 0.02, 0.001) == 30
    assert tables.lookup(SLEWS, LOADS, VALUES, 0.01, 0.002) == 20


@pytest.mark.parametrize("slew,load", [(0.0099, 0.001), (0.0401, 0.001), (0.02, 0.00099), (0.02, 0.00201)])
def test_just_outside(slew, load):
    with pytest.raises(tables.TableError, match="outside"):
        tables.lookup(SLEWS, LOADS, VALUES, slew, load)


def test_truncated_table():
    with pytest.raises(tables.TableError, match="not 3 by 2"):
        tables.lookup(SLEWS, LOADS, VALUES[:2], 0.02, 0.001)


def test_unsorted_index():
    with pytest.raises(tables.TableError, match="not rising"):
        tables.lookup([0.02, 0.01, 0.04], LOADS, VALUES, 0.02, 0.001)

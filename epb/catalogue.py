"""Every leaf cell the library builds, by name."""

from . import converters, inverter, tap
from .geometry import CellError

# the row cells that are characterised into Liberty
LIBRARY = (inverter, tap, converters)
FAMILIES = LIBRARY


def builders(families=FAMILIES):
    table = {}
    for family in families:
        table.update(family.cells())
    return table


def names():
    return list(builders())


def library_names():
    return list(builders(LIBRARY))


def describe(name):
    table = builders()
    if name not in table:
        raise CellError(f"unknown cell '{name}'; the library has {', '.join(table)}")
    return table[name]()

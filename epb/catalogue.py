"""Every leaf cell the library builds, by name."""

from . import inverter, tap
from .geometry import CellError


def builders():
    table = {}
    for family in (inverter, tap):
        table.update(family.cells())
    return table


def names():
    return list(builders())


def describe(name):
    table = builders()
    if name not in table:
        raise CellError(f"unknown cell '{name}'; the library has {', '.join(table)}")
    return table[name]()

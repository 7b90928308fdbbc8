"""Bilinear look-up in Liberty-style tables, inside their index only."""

from bisect import bisect_right


class TableError(Exception):
    pass


def bracket(index, value, name):
    if len(index) < 2 or any(b <= a for a, b in zip(index, index[1:])):
        raise TableError(f"{name} index is not rising: {index}")
    if not index[0] <= value <= index[-1]:
        raise TableError(f"{name} {value:g} is outside {index[0]:g} to {index[-1]:g}")
    upper = min(max(bisect_right(index, value), 1), len(index) - 1)
    lower = upper - 1
    share = (value - index[lower]) / (index[upper] - index[lower])
    return lower, upper, share


def lookup(index_1, index_2, values, x, y):
    if len(values) != len(index_1) or any(len(row) != len(index_2) for row in values):
        raise TableError(f"table is not {len(index_1)} by {len(index_2)}")
    i0, i1, s = bracket(index_1, x, "index_1")
    j0, j1, t = bracket(index_2, y, "index_2")
    top = values[i0][j0] * (1 - t) + values[i0][j1] * t
    bottom = values[i1][j0] * (1 - t) + values[i1][j1] * t
    return top * (1 - s) + bottom * s

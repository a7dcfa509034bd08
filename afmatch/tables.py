import dataclasses
import math

import numpy as np


class TableError(Exception):
    pass


# LOOKUP

def bilinear(axis_1, axis_2, table, x, y):
    """Liberty's table lookup: bilinear inside the grid, linear from the nearest interval outside it."""
    axis_1, axis_2, table = np.asarray(axis_1, float), np.asarray(axis_2, float), np.asarray(table, float)
    i = int(np.clip(np.searchsorted(axis_1, x) - 1, 0, len(axis_1) - 2))
    j = int(np.clip(np.searchsorted(axis_2, y) - 1, 0, len(axis_2) - 2))
    u = (x - axis_1[i]) / (axis_1[i + 1] - axis_1[i])
    v = (y - axis_2[j]) / (axis_2[j + 1] - axis_2[j])
    return ((1 - u) * (1 - v) * table[i, j] + u * (1 - v) * table[i + 1, j]
            + (1 - u) * v * table[i, j + 1] + u * v * table[i + 1, j + 1])


def along(axis, values, x):
    """Linear interpolation in one axis, refused outside it. Returns the value and the indices of the two points
    that it comes from."""
    axis, values = _axis(axis, "the axis"), np.asarray(values, float)
    if values.shape != axis.shape or not np.all(np.isfinite(values)):
        raise TableError(f"{len(axis)} axis values need as many finite table values, not {values.tolist()}")
    if not axis[0] <= x <= axis[-1]:
        raise TableError(f"{x:g} lies outside the axis, {axis[0]:g} to {axis[-1]:g}")
    i = int(np.clip(np.searchsorted(axis, x) - 1, 0, len(axis) - 2))
    share = (x - axis[i]) / (axis[i + 1] - axis[i])
    return (1 - share) * values[i] + share * values[i + 1], (i, i + 1)


# CHECKS

def point_text(x, y):
    return f"({x:g}, {y:g})"


def _axis(values, name):
    axis = np.asarray(values, float).reshape(-1)
    if len(axis) < 2 or not np.all(np.isfinite(axis)) or np.any(np.diff(axis) <= 0):
        raise TableError(f"{name} must hold two or more finite values in increasing order")
    return axis


def _table(values, axis_1, axis_2):
    table = np.asarray(values, float)
    if table.shape != (len(axis_1), len(axis_2)):
        raise TableError(f"a table of shape {table.shape} does not fit axes of {len(axis_1)} and {len(axis_2)} values")
    if not np.all(np.isfinite(table)):
        i, j = np.argwhere(~np.isfinite(table))[0]
        raise TableError(f"the table has no value at {point_text(axis_1[i], axis_2[j])}")
    return table


def direct_value(direct, x, y):
    """The direct run's value at one point, refused where it is missing or not a finite number."""
    if (x, y) not in direct:
        raise TableError(f"no direct value at {point_text(x, y)}")
    value = direct[x, y]
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise TableError(f"the direct value {value!r} at {point_text(x, y)} is not a number") from None
    if isinstance(value, (str, bytes)) or not math.isfinite(number):
        raise TableError(f"the direct value {value!r} at {point_text(x, y)} is not a finite number")
    return number


# REFINEMENT

def middles(axis):
    # Arithmetic means: a line's error peaks there at even curvature, and they stay short decimals on doubling axes
    axis = np.asarray(axis, float)
    return (axis[:-1] + axis[1:]) / 2


def candidates(axis_1, axis_2):
    """The middle of every interval of each axis."""
    return middles(_axis(axis_1, "axis 1")), middles(_axis(axis_2, "axis 2"))


def candidate_points(axis_1, axis_2):
    """Where the direct runs are needed: each candidate row at every axis_2 value, then each candidate column at
    every axis_1 value."""
    rows, columns = candidates(axis_1, axis_2)
    return ([(float(x), float(y)) for x in rows for y in axis_2]
            + [(float(x), float(y)) for x in axis_1 for y in columns])


@dataclasses.dataclass
class Refinement:
    axis_1: np.ndarray          # the old axes with the added values, in order
    axis_2: np.ndarray
    rows: list                  # axis_1 values added
    columns: list               # axis_2 values added
    crossings: list             # (x, y) where an added row meets an added column, still to be run


def refine(axis_1, axis_2, tables, direct, allowed):
    """One pass over the candidates of candidate_points. A candidate row or column is added where any table's
    lookup misses the direct run there by more than half of allowed(direct value). tables share the axes; direct
    holds, for each table in the same order, a mapping from (x, y) to the direct run's value. One pass adds at
    most one value inside each interval, and no value is ever removed."""
    axis_1, axis_2 = _axis(axis_1, "axis 1"), _axis(axis_2, "axis 2")
    tables = [_table(table, axis_1, axis_2) for table in tables]
    if len(direct) != len(tables):
        raise TableError(f"{len(direct)} sets of direct values for {len(tables)} tables")
    rows, columns = candidates(axis_1, axis_2)

    # every direct value is read before any is judged, so that a bad one is never passed over
    found = [{(x, y): direct_value(values, x, y) for x, y in candidate_points(axis_1, axis_2)} for values in direct]

    def misses(x, y):
        return any(abs(bilinear(axis_1, axis_2, table, x, y) - values[x, y]) > allowed(values[x, y]) / 2
                   for table, values in zip(tables, found))

    added_rows = [float(x) for x in rows if any(misses(float(x), float(y)) for y in axis_2)]
    added_columns = [float(y) for y in columns if any(misses(float(x), float(y)) for x in axis_1)]
    return Refinement(np.union1d(axis_1, added_rows), np.union1d(axis_2, added_columns), added_rows, added_columns,
                      [(x, y) for x in added_rows for y in added_columns])


def fill(axis_1, axis_2, tables, refinement, direct):
    """Each table on the refined axes: its own values on the old grid and the direct runs at every added point.
    direct holds, for each table, the candidates' values and the crossings' values together."""
    axis_1, axis_2 = _axis(axis_1, "axis 1"), _axis(axis_2, "axis 2")
    tables = [_table(table, axis_1, axis_2) for table in tables]
    if len(direct) != len(tables):
        raise TableError(f"{len(direct)} sets of direct values for {len(tables)} tables")
    old_1 = {float(x): i for i, x in enumerate(axis_1)}
    old_2 = {float(y): j for j, y in enumerate(axis_2)}
    full = []
    for table, values in zip(tables, direct):
        grid = np.empty((len(refinement.axis_1), len(refinement.axis_2)))
        for i, x in enumerate(map(float, refinement.axis_1)):
            for j, y in enumerate(map(float, refinement.axis_2)):
                if x in old_1 and y in old_2:
                    grid[i, j] = table[old_1[x], old_2[y]]
                else:
                    grid[i, j] = direct_value(values, x, y)
        full.append(grid)
    return full

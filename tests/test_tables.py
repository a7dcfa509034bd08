import math

import numpy as np
import pytest

from afmatch import characterise, tables
from test_interpolation import AXIS_1, AXIS_2, TABLE, by_hand



def lookups(axis_1, axis_2, table):
    """The table's own lookup at every candidate point: direct runs that it misses nowhere."""
    return {(x, y): tables.bilinear(axis_1, axis_2, table, x, y) for x, y in tables.candidate_points(axis_1, axis_2)}


def within(value):
    return max(0.05 * abs(value), 2.0)


# CANDIDATES

def test_candidates_are_the_middles():
    rows, columns = tables.candidates([5.0, 10.0, 20.0], [0.36, 0.72, 1.44])
    np.testing.assert_allclose(rows, [7.5, 15.0])
    np.testing.assert_allclose(columns, [0.54, 1.08])
    assert len(tables.candidate_points(AXIS_1, AXIS_2)) == 2 * 3 + 3 * 2


# THRESHOLD

SLEWS = np.array([10.0, 20.0, 40.0])
LOADS = np.array([1.0, 2.0, 4.0])


def measures(delay, transition):
    return {"delay": delay, "transition": transition, "charge": 0.0, "settled": 0.0}


@pytest.mark.parametrize("quantity", ["delay", "transition"])
@pytest.mark.parametrize("measured, miss, added", [
    (100.0, 2.51, True), (100.0, 2.49, False),      # 5% of 100 ps is past 2 ps
    (10.0, 1.01, True), (10.0, 0.99, False),        # 5% of 10 ps is short of 2 ps
])
def test_added_just_past_half_the_bound(quantity, measured, miss, added):
    flat = measured - miss
    grid = {(float(slew), float(load)): measures(flat, flat) for slew in SLEWS for load in LOADS}
    found = {point: measures(flat, flat) for point in tables.candidate_points(SLEWS, LOADS)}
    found[15.0, 2.0][quantity] = measured

    refinement = characterise.refine_pin(SLEWS, LOADS, [grid], [found], 1e-12)
    assert refinement.rows == ([15.0] if added else [])
    assert refinement.columns == []
    assert refinement.crossings == []
    np.testing.assert_array_equal(refinement.axis_2, LOADS)


# REFINED LOOKUP

def test_refined_table_off_grid_and_in_the_last_interval():
    direct = lookups(AXIS_1, AXIS_2, TABLE)
    for y in AXIS_2:
        direct[1.5, y] += 10.0
    direct[4.0, 3.5] -= 10.0

    refinement = tables.refine(AXIS_1, AXIS_2, [TABLE], [direct], within)
    assert (refinement.rows, refinement.columns) == ([1.5], [3.5])
    assert refinement.crossings == [(1.5, 3.5)]
    direct[1.5, 3.5] = 30.0
    (table,) = tables.fill(AXIS_1, AXIS_2, [TABLE], refinement, [direct])
    axis_1, axis_2 = refinement.axis_1, refinement.axis_2
    np.testing.assert_array_equal(axis_1, [1.0, 1.5, 2.0, 4.0])
    np.testing.assert_array_equal(axis_2, [1.0, 3.0, 3.5, 4.0])

    # added points are on the grid
    for x, y in [(1.5, 1.0), (1.5, 3.0), (1.5, 4.0), (1.0, 3.5), (2.0, 3.5), (4.0, 3.5), (1.5, 3.5)]:
        assert tables.bilinear(axis_1, axis_2, table, x, y) == pytest.approx(direct[x, y], abs=1e-12)

    expected = by_hand(1.0, 1.5, 1.0, 3.0, 3.0, 14.0, 7.0, 19.5, 1.25, 2.5)
    assert tables.bilinear(axis_1, axis_2, table, 1.25, 2.5) == pytest.approx(expected)
    expected = by_hand(2.0, 4.0, 3.5, 4.0, 21.5, 28.5, 31.0, 60.0, 3.5, 3.75)
    assert tables.bilinear(axis_1, axis_2, table, 3.5, 3.75) == pytest.approx(expected)


# ORDER AND CROSSINGS

@pytest.mark.parametrize("flip", [False, True])
def test_unequal_misses_in_either_order(flip):
    first, second = lookups(AXIS_1, AXIS_2, TABLE), lookups(AXIS_1, AXIS_2, TABLE)
    first[3.0, 3.0] += 9.0
    first[2.0, 2.0] += 0.9
    second[2.0, 2.0] += 5.0
    second[3.0, 1.0] += 0.5
    pairs = [(TABLE, first), (TABLE, second)]
    if flip:
        pairs.reverse()

    refinement = tables.refine(AXIS_1, AXIS_2, [table for table, _ in pairs], [found for _, found in pairs], within)
    assert (refinement.rows, refinement.columns) == ([3.0], [2.0])
    assert refinement.crossings == [(3.0, 2.0)]


def test_no_crossing_without_both():
    direct = lookups(AXIS_1, AXIS_2, TABLE)
    direct[1.5, 4.0] += 10.0
    direct[3.0, 1.0] += 10.0

    refinement = tables.refine(AXIS_1, AXIS_2, [TABLE], [direct], within)
    assert (refinement.rows, refinement.columns, refinement.crossings) == ([1.5, 3.0], [], [])
    (table,) = tables.fill(AXIS_1, AXIS_2, [TABLE], refinement, [direct])
    assert table.shape == (5, 3)


# BAD DIRECT VALUES

@pytest.mark.parametrize("value", [math.nan, math.inf, "12.0 ps", None, "missing"])
def test_bad_direct_value_names_the_point(value):
    direct = lookups(AXIS_1, AXIS_2, TABLE)
    if value == "missing":
        del direct[4.0, 3.5]
    else:
        direct[4.0, 3.5] = value
    with pytest.raises(tables.TableError, match=r"at \(4, 3\.5\)"):
        tables.refine(AXIS_1, AXIS_2, [TABLE, TABLE], [lookups(AXIS_1, AXIS_2, TABLE), direct], within)


def test_missing_crossing_names_the_point():
    direct = lookups(AXIS_1, AXIS_2, TABLE)
    direct[1.5, 1.0] += 10.0
    direct[1.0, 3.5] += 10.0
    refinement = tables.refine(AXIS_1, AXIS_2, [TABLE], [direct], within)
    with pytest.raises(tables.TableError, match=r"no direct value at \(1\.5, 3\.5\)"):
        tables.fill(AXIS_1, AXIS_2, [TABLE], refinement, [direct])


# ONE AXIS

ALONG = np.array([5.0, 10.0, 20.0, 40.0])
VALUES = np.array([1.0, 1.5, 3.5, 4.0])


@pytest.mark.parametrize("x, expected, used", [(13.0, 1.5 + 0.3 * 2.0, (1, 2)), (35.0, 3.5 + 0.75 * 0.5, (2, 3)),
                                               (5.0, 1.0, (0, 1)), (40.0, 4.0, (2, 3))])
def test_along_off_the_grid_and_in_the_last_interval(x, expected, used):
    value, found = tables.along(ALONG, VALUES, x)
    assert value == pytest.approx(expected)
    assert found == used


@pytest.mark.parametrize("x", [4.999, 40.001])
def test_along_refuses_outside_the_axis(x):
    with pytest.raises(tables.TableError, match="outside the axis"):
        tables.along(ALONG, VALUES, x)


@pytest.mark.parametrize("values", [[1.0, math.nan, 3.5, 4.0], [1.0, 1.5, 3.5]])
def test_along_refuses_a_garbled_table(values):
    with pytest.raises(tables.TableError):
        tables.along(ALONG, values, 13.0)

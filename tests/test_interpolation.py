import numpy as np
import pytest

from afmatch import kit, tables

AXIS_1 = [1.0, 2.0, 4.0]
AXIS_2 = [1.0, 3.0, 4.0]
TABLE = np.array([[3.0, 7.0, 20.0],
                  [5.0, 12.0, 31.0],
                  [11.0, 17.0, 60.0]])


def by_hand(x0, x1, y0, y1, q00, q10, q01, q11, x, y):
    """q10 sits at (x1, y0) and q01 at (x0, y1)."""
    u = (x - x0) / (x1 - x0)
    v = (y - y0) / (y1 - y0)
    return (1 - u) * (1 - v) * q00 + u * (1 - v) * q10 + (1 - u) * v * q01 + u * v * q11


# TABLE LOOKUP

def test_table_is_not_a_plane():
    assert TABLE[1, 1] - TABLE[1, 0] - TABLE[0, 1] + TABLE[0, 0] != 0
    assert not np.allclose(TABLE, TABLE.T)


def test_off_grid():
    expected = by_hand(1.0, 2.0, 1.0, 3.0, 3.0, 5.0, 7.0, 12.0, 1.5, 2.5)
    assert expected == pytest.approx(8.125)
    assert tables.bilinear(AXIS_1, AXIS_2, TABLE, 1.5, 2.5) == pytest.approx(expected)


def test_swapped_axes_differ():
    expected = by_hand(1.0, 2.0, 1.0, 3.0, 3.0, 5.0, 7.0, 12.0, 1.5, 2.5)
    assert by_hand(1.0, 2.0, 1.0, 3.0, 3.0, 7.0, 5.0, 12.0, 1.5, 2.5) != pytest.approx(expected)
    assert tables.bilinear(AXIS_1, AXIS_2, TABLE.T, 1.5, 2.5) != pytest.approx(expected)
    assert tables.bilinear(AXIS_1, AXIS_2, TABLE, 2.5, 1.5) != pytest.approx(expected)


def test_last_interval():
    expected = by_hand(2.0, 4.0, 3.0, 4.0, 12.0, 17.0, 31.0, 60.0, 3.5, 3.25)
    assert expected == pytest.approx(25.0)
    assert tables.bilinear(AXIS_1, AXIS_2, TABLE, 3.5, 3.25) == pytest.approx(expected)


@pytest.mark.parametrize("i", range(3))
@pytest.mark.parametrize("j", range(3))
def test_on_grid(i, j):
    assert tables.bilinear(AXIS_1, AXIS_2, TABLE, AXIS_1[i], AXIS_2[j]) == pytest.approx(TABLE[i, j], abs=1e-12)


def test_beyond_last_index():
    expected = by_hand(2.0, 4.0, 3.0, 4.0, 12.0, 17.0, 31.0, 60.0, 5.0, 5.0)
    assert expected == pytest.approx(129.5)
    assert tables.bilinear(AXIS_1, AXIS_2, TABLE, 5.0, 5.0) == pytest.approx(expected)


def test_beyond_last_index_of_one_axis():
    expected = by_hand(1.0, 2.0, 3.0, 4.0, 7.0, 12.0, 20.0, 31.0, 1.5, 4.5)
    assert tables.bilinear(AXIS_1, AXIS_2, TABLE, 1.5, 4.5) == pytest.approx(expected)


# DRIVER WAVEFORM

WAVE = kit.Waveform(
    name="synthetic",
    slews=np.array([10.0, 20.0, 40.0]),
    levels=np.array([0.0, 0.5, 1.0]),
    times=np.array([[0.0, 4.0, 10.0],
                    [0.0, 9.0, 20.0],
                    [0.0, 17.0, 45.0]]),
)


def test_waveform_off_grid():
    expected = by_hand(10.0, 20.0, 0.0, 0.5, 0.0, 0.0, 4.0, 9.0, 12.0, 0.3)
    assert expected == pytest.approx(3.0)
    assert WAVE.time_at(12.0, 0.3) == pytest.approx(expected)


def test_waveform_last_interval():
    expected = by_hand(20.0, 40.0, 0.5, 1.0, 9.0, 17.0, 20.0, 45.0, 35.0, 0.6)
    assert expected == pytest.approx(19.75)
    assert WAVE.time_at(35.0, 0.6) == pytest.approx(expected)

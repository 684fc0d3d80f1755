import math

import pytest

from ifclockstudy.tables import choose_points, interpolate1, interpolate2, midpoints, spline, worst

# Every corner differs, and the surface is not bilinear, so a swapped axis shows.
INDEX_1 = [1.0, 2.0, 4.0]
INDEX_2 = [10.0, 30.0, 70.0, 150.0]
VALUES = [[1.0, 2.0, 4.0, 8.0],
          [3.0, 5.0, 9.0, 17.0],
          [7.0, 11.0, 19.0, 40.0]]


def test_grid_points_are_exact():
    for i, x in enumerate(INDEX_1):
        for j, y in enumerate(INDEX_2):
            assert interpolate2(INDEX_1, INDEX_2, VALUES, x, y) == pytest.approx(VALUES[i][j])


def test_off_grid_in_both_axes():
    # x = 1.5 halfway in the first interval, y = 20 halfway in the first interval
    expected = 0.25 * (1.0 + 2.0 + 3.0 + 5.0)
    assert interpolate2(INDEX_1, INDEX_2, VALUES, 1.5, 20.0) == pytest.approx(expected)


def test_off_grid_in_the_last_interval():
    # x = 3.0 halfway in 2..4, y = 130 three quarters of 70..150
    low = 9.0 + 0.75 * (17.0 - 9.0)
    high = 19.0 + 0.75 * (40.0 - 19.0)
    assert interpolate2(INDEX_1, INDEX_2, VALUES, 3.0, 130.0) == pytest.approx(0.5 * (low + high))


def test_axes_are_not_swapped():
    assert interpolate2(INDEX_1, INDEX_2, VALUES, 4.0, 10.0) == pytest.approx(7.0)
    assert interpolate2(INDEX_1, INDEX_2, VALUES, 1.0, 150.0) == pytest.approx(8.0)


def test_beyond_the_grid_extrapolates_from_the_end_interval():
    assert interpolate1([1.0, 2.0, 4.0], [0.0, 1.0, 5.0], 5.0) == pytest.approx(7.0)


def test_garbled_tables_fail():
    with pytest.raises(ValueError):
        interpolate2(INDEX_1, INDEX_2, VALUES[:2], 1.5, 20.0)
    with pytest.raises(ValueError):
        interpolate2([1.0, 1.0, 4.0], INDEX_2, VALUES, 1.5, 20.0)
    with pytest.raises(ValueError):
        interpolate1([1.0], [1.0], 1.0)


def test_choose_points_adds_the_bend():
    candidates = [0, 1, 2, 3, 4, 5, 6]
    values = [0, 1, 2, 3, 10, 17, 24]
    assert choose_points(candidates, values, bound=0.1) == [0, 3, 6]
    assert choose_points(candidates, [0, 1, 2, 3, 4, 5, 6], bound=0.1) == [0, 3, 6]


def test_choose_points_just_past_the_bound():
    candidates = [0.0, 1.0, 2.0]
    assert choose_points(candidates, [0.0, 1.0 + 0.11, 2.0], bound=0.1, least=2) == [0, 1, 2]
    assert choose_points(candidates, [0.0, 1.0 + 0.09, 2.0], bound=0.1, least=2) == [0, 2]


def test_midpoints():
    assert midpoints([1.0, 3.0, 7.0]) == [2.0, 5.0]


def test_worst_in_both_orders():
    rows = [dict(name="a", error=1.0), dict(name="b", error=3.0)]
    assert worst(rows, key=lambda r: r["error"])["name"] == "b"
    assert worst(reversed(rows), key=lambda r: r["error"])["name"] == "b"
    with pytest.raises(ValueError):
        worst([], key=lambda r: r)


def test_spline_passes_its_points_and_bends_between_them():
    index = [1.0, 2.0, 4.0, 8.0]
    values = [3.0, -1.0, 4.0, 10.0]
    curve = spline(index, values)
    assert [curve(x) for x in index] == pytest.approx(values)
    assert curve(1.5) != pytest.approx(interpolate1(index, values, 1.5), abs=0.1)


def test_spline_reproduces_a_straight_line_in_the_logarithm_off_the_grid_and_in_the_last_interval():
    index = [1.0, 3.0, 5.0, 20.0]
    curve = spline(index, [2.0 * math.log(x) + 1.0 for x in index])
    for x in (2.0, 4.2, 12.0, 19.9):
        assert curve(x) == pytest.approx(2.0 * math.log(x) + 1.0)


def test_spline_runs_straight_beyond_its_ends():
    index = [1.0, 2.0, 4.0]
    curve = spline(index, [0.0, 1.0, 0.0])
    below = [curve(x) for x in (0.25, 0.5)]
    assert below[1] - below[0] == pytest.approx(curve(0.5) - curve(0.25))
    assert (curve(16.0) - curve(8.0)) == pytest.approx(curve(8.0) - curve(4.0))


@pytest.mark.parametrize("index, values", [([1.0, 2.0], [0.0, 1.0]), ([1.0, 0.5, 4.0], [0.0, 1.0, 2.0]),
                                           ([0.0, 1.0, 2.0], [0.0, 1.0, 2.0]), ([1.0, 2.0, 4.0], [0.0, float("nan"), 1.0]),
                                           ([1.0, 2.0, 4.0], [0.0, 1.0])])
def test_spline_refuses_garbled_points(index, values):
    with pytest.raises(ValueError):
        spline(index, values)

import math

import pytest

from werom.characterise import grid

INDEX_1 = [10.0, 20.0, 40.0]
INDEX_2 = [1.0, 5.0]
# every corner differs
VALUES = [[1.0, 3.0], [2.0, 7.0], [4.0, 13.0]]


def test_bilinear_on_the_grid():
    for i, x in enumerate(INDEX_1):
        for j, y in enumerate(INDEX_2):
            assert grid.bilinear(INDEX_1, INDEX_2, VALUES, x, y) == VALUES[i][j]


def test_bilinear_off_the_grid_in_both_axes():
    # x = 15 is halfway between rows 0 and 1, y = 2 a quarter of the way along
    low = 1.0 + (3.0 - 1.0) * 0.25
    high = 2.0 + (7.0 - 2.0) * 0.25
    assert grid.bilinear(INDEX_1, INDEX_2, VALUES, 15.0, 2.0) == pytest.approx((low + high) / 2)


def test_bilinear_in_the_last_interval():
    # x = 35 is three quarters of the way from 20 to 40, y = 4 three quarters along
    low = 2.0 + (7.0 - 2.0) * 0.75
    high = 4.0 + (13.0 - 4.0) * 0.75
    assert grid.bilinear(INDEX_1, INDEX_2, VALUES, 35.0, 4.0) == pytest.approx(low + (high - low) * 0.75)


def test_bilinear_extrapolates_from_the_nearest_cell():
    assert grid.bilinear(INDEX_1, INDEX_2, VALUES, 60.0, 5.0) == pytest.approx(13.0 + (13.0 - 7.0))
    assert grid.bilinear(INDEX_1, INDEX_2, VALUES, 10.0, 0.0) == pytest.approx(1.0 - 0.5)


# three by three, so that the last interval differs from the first in both axes
WIDE_1 = [10.0, 20.0, 40.0]
WIDE_2 = [1.0, 5.0, 13.0]
WIDE = [[1.0, 3.0, 4.0], [2.0, 7.0, 11.0], [6.0, 13.0, 25.0]]


def test_bilinear_in_the_last_cell_off_the_grid():
    # x = 35 three quarters of the way from 20 to 40, y = 7 a quarter of the way from 5 to 13
    low = 7.0 + (11.0 - 7.0) * 0.25
    high = 13.0 + (25.0 - 13.0) * 0.25
    assert grid.bilinear(WIDE_1, WIDE_2, WIDE, 35.0, 7.0) == pytest.approx(low + (high - low) * 0.75)


def test_bilinear_extrapolates_past_the_last_value_of_both_axes():
    # x = 50 and y = 17 lie half an interval past the last cell
    low = 7.0 + (11.0 - 7.0) * 1.5
    high = 13.0 + (25.0 - 13.0) * 1.5
    assert grid.bilinear(WIDE_1, WIDE_2, WIDE, 50.0, 17.0) == pytest.approx(low + (high - low) * 1.5)
    # and before the first value of both, from the first cell
    low = 1.0 + (3.0 - 1.0) * -0.25
    high = 2.0 + (7.0 - 2.0) * -0.25
    assert grid.bilinear(WIDE_1, WIDE_2, WIDE, 5.0, 0.0) == pytest.approx(low + (high - low) * -0.5)


@pytest.mark.parametrize("x", [0.0, 7.0, 100.0])
def test_bilinear_on_one_row(x):
    index, row = [1.0, 2.0, 4.0], [10.0, 20.0, 15.0]
    assert grid.bilinear([7.0], index, [row], x, 2.0) == 20.0
    assert grid.bilinear([7.0], index, [row], x, 1.5) == pytest.approx(15.0)
    assert grid.bilinear([7.0], index, [row], x, 3.0) == pytest.approx(17.5)
    assert grid.bilinear([7.0], index, [row], x, 6.0) == pytest.approx(10.0)
    assert grid.bilinear([7.0], index, [row], x, 0.0) == pytest.approx(0.0)


@pytest.mark.parametrize("y", [0.0, 7.0, 100.0])
def test_bilinear_on_one_column(y):
    index, column = [1.0, 2.0, 4.0], [[10.0], [20.0], [15.0]]
    assert grid.bilinear(index, [7.0], column, 2.0, y) == 20.0
    assert grid.bilinear(index, [7.0], column, 1.5, y) == pytest.approx(15.0)
    assert grid.bilinear(index, [7.0], column, 3.0, y) == pytest.approx(17.5)
    assert grid.bilinear(index, [7.0], column, 6.0, y) == pytest.approx(10.0)
    assert grid.bilinear(index, [7.0], column, 0.0, y) == pytest.approx(0.0)


def test_bilinear_on_one_point():
    assert grid.bilinear([7.0], [3.0], [[42.0]], 100.0, 0.0) == 42.0


def test_bound_is_five_percent_or_two_ps():
    assert grid.bound(100.0) == pytest.approx(5.0)
    assert grid.bound(-100.0) == pytest.approx(5.0)
    assert grid.bound(20.0) == pytest.approx(2.0)
    assert grid.bound(40.0) == pytest.approx(2.0)


@pytest.mark.parametrize("sign", [1, -1])
def test_error_just_past_each_limit(sign):
    # 5% governs at 100 ps, 2 ps at 20 ps (where 5% is only 1 ps)
    assert grid.error_ratio(100.0 + sign * 4.99, 100.0) <= 1
    assert grid.error_ratio(100.0 + sign * 5.01, 100.0) > 1
    assert grid.error_ratio(20.0 + sign * 1.99, 20.0) <= 1
    assert grid.error_ratio(20.0 + sign * 2.01, 20.0) > 1


def test_worst_picks_the_largest_in_either_order():
    items = [("a", 0.3), ("b", 0.9), ("c", 0.5)]
    assert grid.worst(items, key=lambda item: item[1]) == ("b", 0.9)
    assert grid.worst(items[::-1], key=lambda item: item[1]) == ("b", 0.9)


def test_centres_are_midpoints_in_both_axes():
    assert grid.centres(INDEX_1, INDEX_2) == [(15.0, 3.0), (30.0, 3.0)]


def delay(x, y):
    """A delay-like surface in ps, bending most at light loads and slow slews."""
    return 5.0 + 0.2 * x + 0.8 * y + 3.0 * math.sqrt(x * (y + 20.0)) / (1.0 + x / 400.0)


def slew(x, y):
    return 4.0 + math.hypot(0.7 * x, 1.1 * y)


def test_refinement_meets_the_bound_at_every_centre():
    calls = []

    def simulate(points):
        calls.append(list(points))
        return [(delay(x, y), slew(x, y)) for x, y in points]

    index_1 = [20.0, 100.0, 300.0, 1000.0, 2500.0]
    index_2 = [1.0, 100.0, 400.0, 1200.0]
    refined = grid.refine(index_1, index_2, simulate)
    assert refined.settled
    assert set(index_1) <= set(refined.index_1) and set(index_2) <= set(refined.index_2)
    assert len(refined.index_1) > len(index_1) and len(refined.index_2) > len(index_2)
    simulated = {point for batch in calls for point in batch}
    assert sum(map(len, calls)) == len(simulated), "no point is simulated twice"
    assert set(refined.known) == simulated
    for which, function in enumerate((delay, slew)):
        values = refined.values(which)
        for x, y in grid.centres(refined.index_1, refined.index_2):
            assert (x, y) not in simulated
            assert grid.error_ratio(grid.bilinear(refined.index_1, refined.index_2, values, x, y), function(x, y)) < 2 * grid.AXIS_SHARE + 0.1


def test_refinement_leaves_a_plane_alone():
    refined = grid.refine([1.0, 2.0, 4.0], [1.0, 3.0], lambda points: [(2 * x + 3 * y,) for x, y in points])
    assert refined.settled and refined.rounds == 0
    assert refined.index_1 == [1.0, 2.0, 4.0] and refined.index_2 == [1.0, 3.0]
    assert refined.inserted == []


def test_refinement_stops_at_its_limits():
    def simulate(points):
        return [(1000.0 * math.sqrt(y),) for _, y in points]

    refined = grid.refine([1.0, 2.0], [0.0, 1000.0], simulate, rounds=3)
    assert not refined.settled and refined.rounds == 3
    # only the interval next to zero keeps bending too much
    assert refined.index_2 == [0.0, 125.0, 250.0, 500.0, 1000.0]
    capped = grid.refine([1.0, 2.0], [0.0, 1000.0], simulate, rounds=10, limit=6)
    assert not capped.settled and len(capped.index_2) == 6


def test_refinement_stops_at_its_limit_along_index_1():
    def simulate(points):
        return [(1000.0 * math.sqrt(x),) for x, _ in points]

    refined = grid.refine([0.0, 1000.0], [1.0, 2.0], simulate, rounds=10, limit=6)
    assert not refined.settled
    assert refined.index_1 == [0.0, 62.5, 125.0, 250.0, 500.0, 1000.0]
    assert refined.index_2 == [1.0, 2.0]
    assert refined.inserted == [("index_1", 500.0), ("index_1", 250.0), ("index_1", 125.0), ("index_1", 62.5)]
    # the fifth round finds 31.25 wanting but has no room left for it
    assert refined.rounds == 4


def test_energy_has_no_absolute_floor():
    # 0.1 off 2.0 is 5% exactly; 2 ps would allow it as a delay at 1.9 as well
    assert grid.error_ratio(2.1, 2.0, grid.ENERGY_FLOOR) == pytest.approx(1.0)
    assert grid.error_ratio(2.0, 1.9, grid.ENERGY_FLOOR) > 1.0
    assert grid.error_ratio(2.0, 1.9) < 1.0
    assert grid.error_ratio(0.0, 0.0, grid.ENERGY_FLOOR) == 0.0
    assert grid.error_ratio(1e-9, 0.0, grid.ENERGY_FLOOR) == math.inf


def test_refinement_of_small_values_follows_the_floor():
    """Values near 1 that bow by 3% at the midpoint: within 2 ps, but past 0.3 of 5% with no floor."""
    def simulate(points):
        return [(1.0 + 0.12 * (x - 10.0) / 10.0 * (20.0 - x) / 10.0,) for x, y in points]

    assert grid.refine([10.0, 20.0], [1.0, 5.0], simulate).index_1 == [10.0, 20.0]
    assert grid.refine([10.0, 20.0], [1.0, 5.0], simulate, floor=grid.ENERGY_FLOOR).index_1 == [10.0, 15.0, 20.0]

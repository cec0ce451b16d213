"""Table axes, bilinear interpolation and refinement between grid points."""

import math

import pytest

from osric.cells import table
from osric.cells.model import Table
from osric.cells.table import (SCREEN, Grid, TableError, interpolate, log_axis, midpoint, off_by,
                               predicted_miss)

# corners 10, 20, 40 and 70 all differ, and so do the middles
CORNERS = Table(index_1=[5.0, 20.0, 80.0], index_2=[1.0, 4.0],
                values=[[10.0, 20.0], [25.0, 47.0], [40.0, 70.0]])


def test_log_axis_ends_and_ratio():
    axis = log_axis(5.0, 1500.0)
    assert len(axis) == 8
    assert axis[0] == 5.0 and axis[-1] == 1500.0
    ratios = [b / a for a, b in zip(axis, axis[1:])]
    assert max(ratios) == pytest.approx(min(ratios), rel=1e-3)


@pytest.mark.parametrize("first, last", [(0.0, 10.0), (10.0, 5.0), (5.0, 5.0)])
def test_log_axis_refuses_bad_ends(first, last):
    with pytest.raises(TableError, match="log axis"):
        log_axis(first, last)


def test_log_axis_of_two_points_is_its_ends():
    assert log_axis(5.0, 1500.0, 2) == [5.0, 1500.0]


@pytest.mark.parametrize("count", [1, 0])
def test_log_axis_refuses_fewer_than_two_points(count):
    with pytest.raises(TableError, match=rf"two points, not 5\.0, 1500\.0, {count}"):
        log_axis(5.0, 1500.0, count)


def test_midpoint_is_geometric():
    assert midpoint(5.0, 20.0) == 10.0
    assert midpoint(20.0, 5.0) == 10.0


def test_interpolation_on_the_grid():
    for i, x in enumerate(CORNERS.index_1):
        for j, y in enumerate(CORNERS.index_2):
            assert interpolate(CORNERS, x, y) == CORNERS.values[i][j]


def test_interpolation_off_the_grid_in_both_axes_by_hand():
    # first interval: u = (12.5 - 5) / 15 = 0.5, v = (2.5 - 1) / 3 = 0.5
    assert interpolate(CORNERS, 12.5, 2.5) == pytest.approx((10 + 25 + 20 + 47) / 4)
    # last interval of index_1: u = (50 - 20) / 60 = 0.5, v = (1.75 - 1) / 3 = 0.25
    expected = 0.5 * 0.75 * 25 + 0.5 * 0.75 * 40 + 0.5 * 0.25 * 47 + 0.5 * 0.25 * 70
    assert interpolate(CORNERS, 50.0, 1.75) == pytest.approx(expected)
    # the far corner of the last interval
    assert interpolate(CORNERS, 80.0, 4.0) == 70.0


@pytest.mark.parametrize("x, y", [(4.9, 2.0), (81.0, 2.0), (10.0, 0.9), (10.0, 4.1)])
def test_interpolation_outside_the_table_fails(x, y):
    with pytest.raises(TableError, match="outside the table"):
        interpolate(CORNERS, x, y)


@pytest.mark.parametrize("simulated, interpolated, expected", [
    (100.0, 102.5, 1.0),         # 2.5% of 100 ps
    (20.0, 21.0, 1.0),           # the 1 ps floor under 40 ps
    (100.0, 97.4, 1.04),
])
def test_off_by_in_units_of_the_bound(simulated, interpolated, expected):
    assert off_by(simulated, interpolated) == pytest.approx(expected)


def grid_of(function, transitions=(5.0, 50.0, 500.0), loads=(1.0, 10.0, 100.0)):
    calls = []

    def simulate(points):
        calls.append(list(points))
        return {point: {name: function(*point) for name in table.TIMING} for point in points}

    return Grid(simulate, transitions, loads), calls


def test_bilinear_surface_runs_no_between_point():
    grid, calls = grid_of(lambda x, y: 3.0 + 0.2 * x + 0.5 * y + 0.001 * x * y,
                          log_axis(5.0, 1500.0), log_axis(0.5, 50.0))
    worst = grid.refine()
    assert worst == pytest.approx(0.0, abs=1e-9)
    assert grid.added == {"rows": [], "columns": []}
    assert grid.rounds == 1
    assert grid.runs == 64 and grid.round_runs == [0]
    assert len(calls) == 1


def test_bend_gets_its_row_and_column_in_the_interval_of_the_knee():
    # flat up to 200 ps and 10 fF, then 0.2 ps/ps and 2 ps/fF
    # the knees lie in 130.2 ... 294 ps and 6.947 ... 13.41 fF
    def function(x, y):
        return 20.0 + 0.2 * max(0.0, x - 200.0) + 2.0 * max(0.0, y - 10.0)

    transitions, loads = log_axis(5.0, 1500.0), log_axis(0.5, 50.0)
    grid, _ = grid_of(function, transitions, loads)
    assert grid.refine() <= 1
    assert grid.added["rows"] and all(transitions[4] < x < transitions[5] for x in grid.added["rows"])
    assert grid.added["columns"] and all(loads[4] < y < loads[5] for y in grid.added["columns"])
    assert grid.round_runs[0] < 7 * 8 + 8 * 7
    assert grid.runs == 64 + sum(grid.round_runs) == len(grid.points)

    # every middle that was run is now within the bound of the final table
    final = grid.table("cell_rise")
    tested = [point for point in grid.points if point[0] not in grid.transitions or point[1] not in grid.loads]
    assert tested
    assert all(off_by(function(*point), interpolate(final, *point)) <= 1 for point in tested)


@pytest.mark.parametrize("share, run", [(1.01, True), (0.99, False)])
def test_screen_just_past_and_under(share, run):
    # 10 + q x^2 on 5, 50, 500 ps predicts q (15.81 - 5) (50 - 15.81) = 369.5939 q ps at the first row middle
    q = share * SCREEN / 369.5939
    grid, _ = grid_of(lambda x, y: 10.0 + q * x * x, loads=(1.0, 10.0))
    grid.refine(rounds=1)
    assert ((midpoint(5.0, 50.0), 1.0) in grid.points) is run
    assert (midpoint(50.0, 500.0), 1.0) in grid.points


def test_prediction_by_hand_on_a_quadratic():
    # 200 + 0.001 x^2 on 10, 100, 1000 ps: D = ((1200 - 210) / 900 - (210 - 200.1) / 90) / 990 = 0.001
    axis, values = [10.0, 100.0, 1000.0], [200.1, 210.0, 1200.0]
    # first middle 31.62: 0.001 x 21.62 x 68.38 = 1.4783756 ps over the bound at 10 ps, max(5.0025, 1)
    assert predicted_miss(axis, values, 0) == pytest.approx(1.4783756 / 5.0025, rel=1e-6)
    # second middle 316.2: 0.001 x 216.2 x 683.8 = 147.83756 ps over the bound at 100 ps, 5.25
    assert predicted_miss(axis, values, 1) == pytest.approx(147.83756 / 5.25, rel=1e-6)
    # linear interpolation between 10 and 100 at 31.62 misses the quadratic by exactly the predicted ps
    interpolated = 200.1 + (210.0 - 200.1) * 21.62 / 90
    assert 200.0 + 0.001 * 31.62 ** 2 - interpolated == pytest.approx(-1.4783756, rel=1e-6)


@pytest.mark.parametrize("values", [[12.0, 10.0, 10.0, 16.0], [16.0, 10.0, 10.0, 12.0]])
def test_prediction_takes_the_larger_triple_either_side(values):
    # D of 1 and 3 on the two triples around 2 ... 3, middle 2.449: 3 x 0.449 x 0.551 = 0.742197 ps
    assert predicted_miss([1.0, 2.0, 3.0, 4.0], values, 1) == pytest.approx(0.742197, rel=1e-6)


def test_axis_of_two_points_predicts_nothing():
    assert predicted_miss([5.0, 50.0], [10.0, 500.0], 0) == 0.0


@pytest.mark.parametrize("rise, fall", [(0.2, 0.1), (0.1, 0.2), (0.3, 0.1), (0.1, 0.3)])
def test_prediction_is_the_largest_over_the_quantities(rise, fall):
    # 10 + q y^2 on 1, 2, 4 fF predicts q (2.828 - 2) (4 - 2.828) = 0.970416 q ps at the second column middle
    shares = {"cell_rise": rise, "cell_fall": fall}

    def simulate(points):
        return {(x, y): {name: 10.0 + shares.get(name, 0.0) / 0.970416 * y * y for name in table.TIMING}
                for x, y in points}

    grid = Grid(simulate, (5.0, 50.0, 500.0), (1.0, 2.0, 4.0))
    assert grid.refine(rounds=1) == pytest.approx(max(rise, fall), rel=1e-6)
    assert ((5.0, midpoint(2.0, 4.0)) in grid.points) is (max(rise, fall) > SCREEN)


def ramp(x):
    # -20, 20 and 20 at 5, 50 and 500 ps, straight in between, so both row middles are predicted
    # past the screen, and a table of 10 ps plus the ramp keeps the 1 ps floor as its bound
    return 40.0 * (min(x, 50.0) - 5.0) / 45.0 - 20.0


def test_curved_axis_gets_rows_and_not_columns():
    # square root in the transition, straight in the load: rows only
    grid, _ = grid_of(lambda x, y: 40.0 * math.sqrt(x) + 2.0 * y)
    grid.refine()
    assert grid.added["rows"] and not grid.added["columns"]
    assert 5.0 < grid.added["rows"][0] < 50.0
    assert grid.transitions == sorted(grid.transitions)


@pytest.mark.parametrize("bump, added", [(1.01, True), (0.99, False)])
def test_refinement_threshold_just_past_and_under(bump, added):
    # the ramp's bend runs both row middles, and a bump at the first of 1.01 or 0.99 times the 1 ps floor
    first = midpoint(5.0, 50.0)
    grid, _ = grid_of(lambda x, y: 10.0 + ramp(x) + (bump if x == first else 0.0), loads=(1.0, 10.0))
    assert grid.refine(rounds=1) == pytest.approx(bump)
    assert bool(grid.added["rows"]) is added


@pytest.mark.parametrize("first, second, worst", [(0.5, 0.8, 0.8), (0.8, 0.5, 0.8), (0.1, 0.15, 0.2)])
def test_refinement_reports_the_worst_miss(first, second, worst):
    # misses of first and second ps on the two row middles that were run, and a prediction of 0.2 on
    # the second column middle (q = 0.2 / 0.970416) that was not
    bumps = {midpoint(5.0, 50.0): first, midpoint(50.0, 500.0): second}
    grid, _ = grid_of(lambda x, y: 10.0 + ramp(x) + bumps.get(x, 0.0) + 0.2 / 0.970416 * y * y,
                      loads=(1.0, 2.0, 4.0))
    assert grid.refine(rounds=1) == pytest.approx(worst, rel=1e-6)
    assert (5.0, midpoint(2.0, 4.0)) not in grid.points


def test_rounds_are_bounded_by_count():
    grid, _ = grid_of(lambda x, y: 400.0 * math.sqrt(x) + 300.0 * math.sqrt(y))
    grid.refine(rounds=2)
    assert grid.rounds == 2


def test_missing_result_fails():
    grid = Grid(lambda points: {}, (5.0, 50.0), (1.0, 10.0))
    with pytest.raises(TableError, match="no result for transition 5 ps, load 1 fF"):
        grid.fill()


def test_missing_quantity_fails():
    grid = Grid(lambda points: {point: {"cell_rise": 1.0} for point in points}, (5.0, 50.0), (1.0, 10.0))
    with pytest.raises(TableError, match="no cell_fall at transition 5 ps"):
        grid.fill()


@pytest.mark.parametrize("value", [math.nan, math.inf])
def test_garbled_quantity_fails(value):
    grid = Grid(lambda points: {point: {name: value for name in table.TIMING} for point in points},
                (5.0, 50.0), (1.0, 10.0))
    with pytest.raises(TableError, match="cell_rise at transition 5 ps, load 1 fF is .*, not a finite number"):
        grid.fill()

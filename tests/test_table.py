"""Table axes, bilinear interpolation and refinement between grid points."""

import math

import pytest

from osric.cells import table
from osric.cells.model import Table
from osric.cells.table import Grid, TableError, interpolate, log_axis, midpoint, off_by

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


def test_bilinear_surface_needs_no_refinement():
    grid, calls = grid_of(lambda x, y: 3.0 + 0.2 * x + 0.5 * y + 0.001 * x * y)
    worst = grid.refine()
    assert worst == pytest.approx(0.0, abs=1e-9)
    assert grid.added == {"rows": [], "columns": []}
    assert grid.rounds == 1
    assert len(calls) == 2


def test_curved_axis_gets_rows_and_not_columns():
    # square root in the transition, straight in the load: rows only
    grid, _ = grid_of(lambda x, y: 40.0 * math.sqrt(x) + 2.0 * y)
    grid.refine()
    assert grid.added["rows"] and not grid.added["columns"]
    assert 5.0 < grid.added["rows"][0] < 50.0
    assert grid.transitions == sorted(grid.transitions)


def test_refinement_threshold_just_past_and_under():
    # a bump at the first row middle (15.81 ps) of 1.01 and 0.99 times the 1 ps floor
    for bump, added in ((1.01, True), (0.99, False)):
        def function(x, y, bump=bump):
            return 10.0 + (bump if x == midpoint(5.0, 50.0) else 0.0) + 0.0 * y

        grid, _ = grid_of(function, transitions=(5.0, 50.0), loads=(1.0, 10.0))
        worst = grid.refine(rounds=1)
        assert worst == pytest.approx(bump)
        assert bool(grid.added["rows"]) is added


@pytest.mark.parametrize("swap", [False, True])
def test_refinement_reports_the_worst_miss(swap):
    # misses of 0.5 and 0.8 ps on the two row middles, given in either order
    middles = [midpoint(5.0, 50.0), midpoint(50.0, 500.0)]
    bumps = {middles[0]: 0.5, middles[1]: 0.8}
    if swap:
        bumps = {middles[0]: 0.8, middles[1]: 0.5}
    grid, _ = grid_of(lambda x, y: 10.0 + bumps.get(x, 0.0), loads=(1.0, 10.0))
    assert grid.refine(rounds=1) == pytest.approx(0.8)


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

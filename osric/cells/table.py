"""Table grids, bilinear interpolation as Liberty readers do it, and refinement between grid points."""

import math
from bisect import bisect_right

from .model import Table

GRID_SIZE = 8
FIRST_TRANSITION_PS = 5.0
FIRST_LOAD_FF = 0.5
REFINE_FRACTION = 0.025
REFINE_FLOOR_PS = 1.0
REFINE_ROUNDS = 3
TIMING = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


class TableError(ValueError):
    pass


def log_axis(first, last, count=GRID_SIZE):
    """count values from first to last, evenly spaced in log, each to four significant digits."""
    if not 0 < first < last or count < 2:
        raise TableError(f"a log axis needs 0 < first < last and two points, not {first}, {last}, {count}")
    ratio = (last / first) ** (1 / (count - 1))
    return [float(f"{first * ratio ** step:.4g}") for step in range(count)]


def midpoint(low, high):
    """Geometric middle of two axis values, to four significant digits."""
    return float(f"{math.sqrt(low * high):.4g}")


def interpolate(table, x, y):
    """Bilinear in the index values, inside the table only."""
    axis_1, axis_2, values = table.index_1, table.index_2, table.values
    if not (axis_1[0] <= x <= axis_1[-1] and axis_2[0] <= y <= axis_2[-1]):
        raise TableError(f"point ({x:g}, {y:g}) lies outside the table "
                         f"({axis_1[0]:g} ... {axis_1[-1]:g}, {axis_2[0]:g} ... {axis_2[-1]:g})")
    i = min(bisect_right(axis_1, x), len(axis_1) - 1) - 1
    j = min(bisect_right(axis_2, y), len(axis_2) - 1) - 1
    u = (x - axis_1[i]) / (axis_1[i + 1] - axis_1[i])
    v = (y - axis_2[j]) / (axis_2[j + 1] - axis_2[j])
    return ((1 - u) * (1 - v) * values[i][j] + u * (1 - v) * values[i + 1][j]
            + (1 - u) * v * values[i][j + 1] + u * v * values[i + 1][j + 1])


def off_by(simulated, interpolated):
    """How far an interpolated value is off a run, in units of max(2.5% of the run, 1 ps)."""
    return abs(interpolated - simulated) / max(REFINE_FRACTION * abs(simulated), REFINE_FLOOR_PS)


class Grid:
    """The measured points of one arc and the axes they span.

    simulate takes a list of (transition ps, load fF) and returns {point: {quantity: value}} with
    every quantity of TIMING, at least, for every point.
    """

    def __init__(self, simulate, transitions, loads):
        self.simulate = simulate
        self.transitions = sorted(transitions)
        self.loads = sorted(loads)
        self.points = {}
        self.added = {"rows": [], "columns": []}
        self.rounds = 0

    def _run(self, wanted):
        missing = [point for point in wanted if point not in self.points]
        if not missing:
            return
        found = self.simulate(missing)
        for point in missing:
            if point not in found:
                raise TableError(f"no result for transition {point[0]:g} ps, load {point[1]:g} fF")
            absent = [name for name in TIMING if name not in found[point]]
            if absent:
                raise TableError(f"no {absent[0]} at transition {point[0]:g} ps, load {point[1]:g} fF")
            self.points[point] = found[point]

    def fill(self):
        self._run([(x, y) for x in self.transitions for y in self.loads])

    def table(self, quantity):
        return Table(index_1=list(self.transitions), index_2=list(self.loads),
                     values=[[self.points[(x, y)][quantity] for y in self.loads] for x in self.transitions])

    def refine(self, rounds=REFINE_ROUNDS):
        """Add a row or column at the middle of every interval where a run there misses the
        interpolation of its neighbours by more than max(2.5%, 1 ps), for a bounded count of rounds.

        Returns the worst miss, in those units, over the runs of the last round; at most 1 means
        that round added nothing.
        """
        self.fill()
        worst = 0.0
        for _ in range(rounds):
            self.rounds += 1
            rows = [midpoint(a, b) for a, b in zip(self.transitions, self.transitions[1:])]
            columns = [midpoint(a, b) for a, b in zip(self.loads, self.loads[1:])]
            tests = [(x, y) for x in rows for y in self.loads] + [(x, y) for x in self.transitions for y in columns]
            self._run(tests)

            worst = 0.0
            new_rows, new_columns = set(), set()
            for name in TIMING:
                table = self.table(name)
                for x in rows:
                    for y in self.loads:
                        miss = off_by(self.points[(x, y)][name], interpolate(table, x, y))
                        worst = max(worst, miss)
                        if miss > 1:
                            new_rows.add(x)
                for x in self.transitions:
                    for y in columns:
                        miss = off_by(self.points[(x, y)][name], interpolate(table, x, y))
                        worst = max(worst, miss)
                        if miss > 1:
                            new_columns.add(y)
            if not new_rows and not new_columns:
                return worst
            self.added["rows"] += sorted(new_rows)
            self.added["columns"] += sorted(new_columns)
            self.transitions = sorted(set(self.transitions) | new_rows)
            self.loads = sorted(set(self.loads) | new_columns)
            self.fill()
        return worst

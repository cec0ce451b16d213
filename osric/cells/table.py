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
# A middle is run from half the bound. On the first rounds of the four cells of release 1, every
# middle that missed was predicted at 1.37 or more, and none predicted under 0.5 missed by more
# than 0.55.
SCREEN = 0.5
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


def bound(value):
    """The refinement bound at a value, max(2.5% of it, 1 ps)."""
    return max(REFINE_FRACTION * abs(value), REFINE_FLOOR_PS)


def off_by(simulated, interpolated):
    """How far an interpolated value is off a run, in units of max(2.5% of the run, 1 ps)."""
    return abs(interpolated - simulated) / bound(simulated)


def second_difference(axis, values, first):
    """Second divided difference of values over axis[first], axis[first + 1] and axis[first + 2]."""
    x0, x1, x2 = axis[first:first + 3]
    f0, f1, f2 = values[first:first + 3]
    return ((f2 - f1) / (x2 - x1) - (f1 - f0) / (x1 - x0)) / (x2 - x0)


def predicted_miss(axis, values, interval):
    """Predicted miss of linear interpolation at the middle of axis[interval] ... axis[interval + 1],
    in units of the bound at the nearer end, from the larger curvature of the grid triples that
    contain the interval. An axis of two points has no triple and predicts 0."""
    low, high = axis[interval], axis[interval + 1]
    middle = midpoint(low, high)
    firsts = [first for first in (interval - 1, interval) if first >= 0 and first + 2 < len(axis)]
    if not firsts:
        return 0.0

    curvature = max(abs(second_difference(axis, values, first)) for first in firsts)
    nearer = interval if middle - low <= high - middle else interval + 1
    return curvature * (middle - low) * (high - middle) / bound(values[nearer])


class Grid:
    """The measured points of one arc and the axes they span.

    Refinement runs a point at the middle of an interval only where the grid predicts that
    interpolation may miss there. The prediction is the larger error of linear interpolation of the
    quadratics through the grid triples on either side of the interval, and a point is run when it
    passes SCREEN of the bound max(2.5%, 1 ps). A row or column is added where a run misses by more
    than the bound.

    simulate takes a list of (transition ps, load fF) and returns {point: {quantity: value}} with
    every one of quantities (default TIMING), at least, for every point; refinement follows each of
    them. runs counts the points simulated, the first grid included, and round_runs those of each
    round of refinement.
    """

    def __init__(self, simulate, transitions, loads, quantities=TIMING):
        self.simulate = simulate
        self.quantities = tuple(quantities)
        self.transitions = sorted(transitions)
        self.loads = sorted(loads)
        self.points = {}
        self.added = {"rows": [], "columns": []}
        self.rounds = 0
        self.runs = 0
        self.round_runs = []

    def _run(self, wanted):
        missing = [point for point in wanted if point not in self.points]
        if not missing:
            return
        found = self.simulate(missing)
        for point in missing:
            if point not in found:
                raise TableError(f"no result for transition {point[0]:g} ps, load {point[1]:g} fF")
            absent = [name for name in self.quantities if name not in found[point]]
            if absent:
                raise TableError(f"no {absent[0]} at transition {point[0]:g} ps, load {point[1]:g} fF")
            garbled = [name for name in self.quantities if not math.isfinite(found[point][name])]
            if garbled:
                raise TableError(f"{garbled[0]} at transition {point[0]:g} ps, load {point[1]:g} fF "
                                 f"is {found[point][garbled[0]]!r}, not a finite number")
            self.points[point] = found[point]
        self.runs += len(missing)

    def fill(self):
        self._run([(x, y) for x in self.transitions for y in self.loads])

    def table(self, quantity):
        return Table(index_1=list(self.transitions), index_2=list(self.loads),
                     values=[[self.points[(x, y)][quantity] for y in self.loads] for x in self.transitions])

    def predictions(self):
        """Predicted miss, in units of the bound, of every row middle at a grid load and every
        column middle at a grid transition, the largest over the grid's quantities."""
        rows, columns = {}, {}
        for name in self.quantities:
            for y in self.loads:
                values = [self.points[(x, y)][name] for x in self.transitions]
                for interval in range(len(self.transitions) - 1):
                    point = (midpoint(*self.transitions[interval:interval + 2]), y)
                    rows[point] = max(rows.get(point, 0.0), predicted_miss(self.transitions, values, interval))
            for x in self.transitions:
                values = [self.points[(x, y)][name] for y in self.loads]
                for interval in range(len(self.loads) - 1):
                    point = (x, midpoint(*self.loads[interval:interval + 2]))
                    columns[point] = max(columns.get(point, 0.0), predicted_miss(self.loads, values, interval))
        return rows, columns

    def refine(self, rounds=REFINE_ROUNDS):
        """Run the between-points whose predicted miss passes SCREEN and add a row or column where a
        run misses by more than max(2.5%, 1 ps), for a bounded count of rounds.

        Returns the worst miss of the last round, in those units, over the actual miss of every
        between-point that has been run and the prediction of every other one. At most 1 means that
        round added nothing.
        """
        self.fill()
        worst = 0.0
        for _ in range(rounds):
            self.rounds += 1
            before = self.runs
            rows, columns = self.predictions()
            self._run([point for point, predicted in {**rows, **columns}.items() if predicted > SCREEN])

            # actual misses where run, predictions elsewhere
            tables = {name: self.table(name) for name in self.quantities}
            worst = 0.0
            new_rows, new_columns = set(), set()
            for predictions, new, place in ((rows, new_rows, 0), (columns, new_columns, 1)):
                for point, predicted in predictions.items():
                    miss = predicted
                    if point in self.points:
                        miss = max(off_by(self.points[point][name], interpolate(tables[name], *point))
                                   for name in self.quantities)
                        if miss > 1:
                            new.add(point[place])
                    worst = max(worst, miss)
            if not new_rows and not new_columns:
                self.round_runs.append(self.runs - before)
                return worst

            self.added["rows"] += sorted(new_rows)
            self.added["columns"] += sorted(new_columns)
            self.transitions = sorted(set(self.transitions) | new_rows)
            self.loads = sorted(set(self.loads) | new_columns)
            self.fill()
            self.round_runs.append(self.runs - before)
        return worst

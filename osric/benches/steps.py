"""Step check: every arc of a kit's cells against a run at a ten times smaller step, and against
windows twice as long.

At the four corners and the middle of each related pin's first grid, in every side state that the
grid runs, the characteriser's own run (from the cache when it is there) is compared with a run
over the same windows at a tenth of its maximum step, reltol 1e-5 and ngspice's default chgtol
and trtol, and with a run at its own step whose windows reach twice as far past the output's
crossing. Delays and transitions must agree within max(0.5%, 0.2 ps), and internal energy within
0.5% of its own size plus the load's C V^2. Internal energy at a large load is the small remainder
of the supply energy less C V^2, so its error is judged against the energy that was integrated.
"""

import concurrent.futures
import math
import re
from dataclasses import dataclass

from ..cells import decks, kitcells, measure
from ..cells.characterise import plan_pin
from ..cells.table import FIRST_LOAD_FF, FIRST_TRANSITION_PS, log_axis, midpoint
from ..pending import read_pending

FINE_STEPS = 10
FINE_RELTOL = 1e-5
# the fine run rests on its own small step, at ngspice's default tolerances; with the characteriser's
# chgtol and trtol at reltol 1e-5, ngspice stopped on a step too small at the ramp's first corner
# in strong cells (sg13g2_inv_8 at 5 ps and 0.5 fF)
FINE_CHGTOL = 1e-14
FINE_TRTOL = 7
LONG_SLEWS = 2 * decks.SETTLE_SLEWS
CHECKS = ("step", "window")
SHARE = 0.005
FLOOR_PS = 0.2
TIMING = {"delay": ("cell_rise", "cell_fall"), "transition": ("rise_transition", "fall_transition")}
ENERGY = ("rise_energy", "fall_energy")


class StepError(RuntimeError):
    pass


def _finite(value, fine):
    if not (math.isfinite(value) and math.isfinite(fine)):
        raise StepError(f"a figure is not a finite number ({value!r} against {fine!r})")


def bound_ratio(value, fine):
    """How far a delay or transition is off the fine run, in units of max(0.5% of it, 0.2 ps)."""
    _finite(value, fine)
    return abs(value - fine) / max(SHARE * abs(fine), FLOOR_PS)


def energy_ratio(value, fine, switched):
    """How far an internal energy is off the fine run, in units of 0.5% of its size plus the
    load's C V^2 (switched, fJ)."""
    _finite(value, fine)
    return abs(value - fine) / (SHARE * (abs(fine) + switched))


def check_points(largest_load_ff, max_transition_ps):
    """The four corners of an arc's first grid and its middle, as (transition ps, load fF)."""
    transitions = log_axis(FIRST_TRANSITION_PS, max_transition_ps)
    loads = log_axis(FIRST_LOAD_FF, largest_load_ff)
    corners = [(x, y) for x in (transitions[0], transitions[-1]) for y in (loads[0], loads[-1])]
    return corners + [(midpoint(transitions[0], transitions[-1]), midpoint(loads[0], loads[-1]))]


@dataclass
class Worst:
    ratio: float = -1.0
    where: str = ""
    difference: float = 0.0

    def offer(self, ratio, where, difference):
        if ratio > self.ratio:
            self.ratio, self.where, self.difference = ratio, where, difference


def compare(setup, pin, sense, point, normal, fine):
    """{measure: (bound ratio or relative difference, difference)} of one point."""
    at = decks.arc_point(setup.header, *point)
    ours, theirs = measure.figures(setup, sense, at, normal), measure.figures(setup, sense, at, fine)
    result = {}
    for kind, names in TIMING.items():
        result[kind] = max((bound_ratio(ours[name], theirs[name]), ours[name] - theirs[name]) for name in names)
    switched = at.load * setup.vdd ** 2 * 1e15
    result["energy"] = max((energy_ratio(ours[name], theirs[name], switched), ours[name] - theirs[name])
                           for name in ENERGY)
    return result


def long_windows(setup, point, values):
    """(step_a, step_b, end_a, end_b) of a run at the point's own steps over windows that reach
    LONG_SLEWS scales past the later of ramp end and crossing."""
    at = decks.arc_point(setup.header, *point)
    ends = [decks.settled(at.start, ramp, cross, values[f"delay_{edge}"], values[f"slew_{edge}"], LONG_SLEWS)
            for edge, ramp, cross in (("a", at.ramp_a, at.cross_a), ("b", at.ramp_b, at.cross_b))]
    return (values["step_a"], values["step_b"], *ends)


def check_arc(setup, pin, state, largest_load_ff, max_transition_ps):
    """{point: {check: {measure: (bound ratio, difference)}}} of one related pin in one side state."""
    sense, side = state.sense, state.side_levels
    points = check_points(largest_load_ff, max_transition_ps)
    normal = measure.arc_raw(setup, pin, sense, side, points)
    fixed = {point: (values["step_a"] / FINE_STEPS, values["step_b"] / FINE_STEPS, values["end_a"], values["end_b"])
             for point, values in normal.items()}
    fine = measure.arc_raw(setup, pin, sense, side, points, fixed=fixed, reltol=FINE_RELTOL, chgtol=FINE_CHGTOL,
                           trtol=FINE_TRTOL)
    longer = measure.arc_raw(setup, pin, sense, side, points,
                             fixed={point: long_windows(setup, point, values) for point, values in normal.items()})
    return {point: {"step": compare(setup, pin, sense, point, normal[point], fine[point]),
                    "window": compare(setup, pin, sense, point, normal[point], longer[point])} for point in points}


def check_pin(setup, truth, pin, max_transition_ps):
    """[(side state, figures of check_arc)] of every state that the pin's grid runs."""
    plan = plan_pin(setup, truth, pin, max_transition_ps)
    states = [plan.states[index] for index in plan.run]
    with concurrent.futures.ThreadPoolExecutor(len(states)) as pool:
        return list(zip(states, pool.map(lambda state: check_arc(setup, pin, state, plan.largest, max_transition_ps),
                                         states)))


LISTED = re.compile(r"^([\w]+)/(delay|transition|energy)_(step|window)$")
LISTED_RATIO = re.compile(r"^ratio ([0-9]+(\.[0-9]*)?)\b")
# a listed figure may come out this much worse on another host before it fails
LISTED_MARGIN = 1.05


def read_listed(path, cells):
    """{(cell, kind, check): ratio} of the pending list's osric:steps:CELL/KIND_CHECK rows, for the
    cells given, from reasons that begin with "ratio N"; a row of a cell that no kit characterises
    is refused."""
    known = {cell for names in kitcells.CELLS.values() for cell in names}
    listed = {}
    for row in read_pending(path):
        if (row.name, row.check) != ("osric", "steps"):
            continue
        match = LISTED.match(row.item or "")
        if not match:
            raise StepError(f"{path}:{row.number}: {row.key} is not osric:steps:CELL/KIND_CHECK with KIND delay, "
                            f"transition or energy and CHECK step or window")
        if match.group(1) not in known:
            raise StepError(f"{path}:{row.number}: {row.key} names cell {match.group(1)}, which no kit characterises")
        if match.group(1) not in cells:
            continue
        key = match.groups()
        if key in listed:
            raise StepError(f"{path}:{row.number}: {row.key} is listed twice")
        ratio = LISTED_RATIO.match(row.reason)
        if not ratio:
            raise StepError(f"{path}:{row.number}: the reason of {row.key} does not begin with its measured "
                            f"ratio (\"ratio N\")")
        listed[key] = float(ratio.group(1))
    return listed


def run(kit_name, build_root="build", pending="signoff/pending"):
    """(lines, passed): per cell and check, the worst bound ratio of delay, transition and energy,
    each with its arc and point. A figure past its bound passes only while the pending list names
    it with a ratio that it does not pass by more than LISTED_MARGIN, and a listed figure within
    its bound fails, so that its row is removed."""
    from ..liberty import library_header

    corner = kitcells.corner(kit_name).name
    header = library_header(kit_name, corner)
    max_transition_ps = header.max_transition_ps
    cells = kitcells.written_cells(kit_name, pending=pending)
    listed = read_listed(pending, cells)
    for cell in cells:
        kitcells.copy_cell(kit_name, cell, build_root)
    setups = {cell: measure.prepare(kit_name, cell, build_root, copy=False) for cell in cells}

    jobs = []
    for cell, setup in setups.items():
        truth = measure.truth_table(setup)
        jobs += [(cell, pin, truth) for pin in setup.ports.inputs]
    with concurrent.futures.ThreadPoolExecutor(len(jobs)) as pool:
        futures = [pool.submit(check_pin, setups[cell], truth, pin, max_transition_ps) for cell, pin, truth in jobs]
        results = [future.result() for future in futures]

    lines, passed = [], True
    kinds = ("delay", "transition", "energy")
    worst = {cell: {(check, kind): Worst() for check in CHECKS for kind in kinds} for cell in cells}
    for (cell, pin, _), checked in zip(jobs, results):
        for state, points in checked:
            side = f" ({state.text})" if state.levels else ""
            for point, checks in points.items():
                for check, figures in checks.items():
                    for kind, (ratio, difference) in figures.items():
                        worst[cell][(check, kind)].offer(ratio, f"arc {pin}{side}, {point[0]:g} ps, {point[1]:g} fF",
                                                         difference)
    for cell in cells:
        for (check, kind), item in worst[cell].items():
            unit = "fJ" if kind == "energy" else "ps"
            line = f"{cell}_{kind}_{check}_ratio = {item.ratio:.4g}  # {item.difference:+.4g} {unit} at {item.where}"
            within = item.ratio <= 1
            key = (cell, kind, check)
            if key not in listed:
                passed = passed and within
            elif within:
                line += "; listed miss now within bound, remove its row"
                passed = False
            elif item.ratio > LISTED_MARGIN * listed[key]:
                line += f"; listed at ratio {listed[key]:g}, and it is worse now"
                passed = False
            else:
                line += "; listed miss"
            lines.append(line)
    return lines, passed

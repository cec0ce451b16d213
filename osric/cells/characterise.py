"""Characterise the cells of each kit at its typical corner and write their Liberty."""

import concurrent.futures
import math
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

from . import kitcells, measure
from .model import Arc, Cell, InputPin, Leakage
from .table import FIRST_LOAD_FF, FIRST_TRANSITION_PS, TIMING, Grid, log_axis

# points of one session at most, so that a round of an arc spreads over the workers
SESSION_POINTS = 32
# side states of one sense whose delays or transitions at any screen point differ by more than
# this share of the larger get a when group each. It is half of signoff's 5% bound, because two
# states can differ more between the screen points than at them.
SPLIT_SHARE = 0.025
OUTPUT_EDGES = ("rise", "fall")


class CharacteriseError(RuntimeError):
    pass


def log(message):
    print(message, file=sys.stderr, flush=True)


@dataclass(frozen=True)
class SideState:
    """A state of the other inputs in which the related pin moves the output, and the pin's sense
    there."""

    levels: tuple           # (pin, 0 or 1) in input order, the related pin left out
    sense: str              # positive_unate or negative_unate

    @property
    def side_levels(self):
        return dict(self.levels)

    @property
    def when(self):
        """Liberty boolean of the state, "" for a cell with no side input."""
        return "&".join(pin if level else f"!{pin}" for pin, level in self.levels)

    @property
    def text(self):
        return " ".join(f"{pin}={level}" for pin, level in self.levels) or "no side input"


def side_states(truth, pin, inputs):
    """Every side state in which the truth table lets pin move the output between two driven
    levels, in the order of the input vectors, with the pin's sense in it."""
    if pin not in inputs:
        raise CharacteriseError(f"{pin} is not an input; inputs are {', '.join(inputs)}")
    position = inputs.index(pin)
    states = []
    for vector in sorted(truth):
        if vector[position] != 0:
            continue
        other = vector[:position] + (1,) + vector[position + 1:]
        before, after = truth[vector], truth[other]
        if before == after or "z" in (before, after):
            continue
        levels = tuple((name, bit) for name, bit in zip(inputs, vector) if name != pin)
        states.append(SideState(levels, "positive_unate" if after > before else "negative_unate"))
    if not states:
        raise CharacteriseError(f"pin {pin} never moves the output, so it has no arc")
    return states


def timing_sense(truth, pin, inputs):
    """positive_unate, negative_unate or non_unate from the truth table, over every side state."""
    senses = {state.sense for state in side_states(truth, pin, inputs)}
    return senses.pop() if len(senses) == 1 else "non_unate"


def slowest_states(screened):
    """{output edge: index of the state that the grid runs for that edge}, from each state's
    {point: figures} at the screen points.

    A state is the slowest at a point where its delay of the edge is the largest there, the first
    state of equal delays. We take the state that is the slowest at the most points. Among states
    slowest at equally many points we take the one with the larger delay summed over the points,
    and among equal sums the first in state order.
    """
    points = list(screened[0])
    chosen = {}
    for edge in OUTPUT_EDGES:
        name = f"cell_{edge}"
        slowest_at = [0] * len(screened)
        for point in points:
            delays = [figures[point][name] for figures in screened]
            slowest_at[delays.index(max(delays))] += 1
        sums = [sum(figures[point][name] for point in points) for figures in screened]
        chosen[edge] = min(range(len(screened)), key=lambda index: (-slowest_at[index], -sums[index], index))
    return chosen


def states_differ(screened):
    """Whether a delay or transition of two states differs by more than SPLIT_SHARE of the larger
    at any screen point, from each state's {point: figures}."""
    for point in screened[0]:
        for name in TIMING:
            values = [figures[point][name] for figures in screened]
            if max(values) - min(values) > SPLIT_SHARE * max(values):
                return True
    return False


def largest_figures(figures_of_states):
    """The largest delay, transition and energy of each output edge over the states, each on its
    own. The transition is not taken from the state with the largest delay, because that state
    changes across the grid, and its transition would jump there."""
    return {name: max(figures[name] for figures in figures_of_states)
            for edge in OUTPUT_EDGES for name in (f"cell_{edge}", f"{edge}_transition", f"{edge}_energy")}


@dataclass
class SenseGroup:
    """The side states in which the pin has one sense. Where they differ at a screen point, every
    one of them runs the grid and gets a when group. Otherwise the state that is the slowest of
    each output edge at most screen points runs (see slowest_states)."""

    sense: str
    members: list           # indices into the plan's states
    split: bool
    run: list


def sense_groups(states, screened):
    """One group a sense, in the order the senses first appear among the states."""
    groups = []
    for sense in dict.fromkeys(state.sense for state in states):
        members = [index for index, state in enumerate(states) if state.sense == sense]
        figures = [screened[index] for index in members]
        split = len(members) > 1 and states_differ(figures)
        run = members if split else sorted({members[index] for index in slowest_states(figures).values()})
        groups.append(SenseGroup(sense, members, split, run))
    return groups


@dataclass
class PinPlan:
    """What the grid of one related pin runs: its side states, the grid's first axes, the screen
    points with every state's figures there, and the states of each sense that the grid runs."""

    pin: str
    sense: str              # over every state; non_unate where the senses differ
    states: list
    largest: float          # fF, the least over the states of the load where max_transition is reached
    transitions: list
    loads: list
    screen: tuple           # (transition, load) of the first grid's four corners, then its middle
    screened: list          # {point: figures} of each state
    groups: list            # SenseGroup

    @property
    def run(self):
        return sorted({index for group in self.groups for index in group.run})



def plan_pin(setup, truth, pin, max_transition_ps):
    """Every side state of the pin at the four corners and the middle point of its first grid, in
    one session a state, and no other state. The first grid's loads reach the least of the states'
    largest loads. The states of each sense form a group of their own (see SenseGroup)."""
    states = side_states(truth, pin, setup.ports.inputs)
    sense = timing_sense(truth, pin, setup.ports.inputs)
    with concurrent.futures.ThreadPoolExecutor(len(states)) as pool:
        largest = min(pool.map(lambda state: measure.max_load(setup, pin, state.sense, max_transition_ps,
                                                              state.side_levels), states))
        transitions = log_axis(FIRST_TRANSITION_PS, max_transition_ps)
        loads = log_axis(FIRST_LOAD_FF, largest)
        corners = [(transition, load) for transition in (transitions[0], transitions[-1])
                   for load in (loads[0], loads[-1])]
        screen = (*corners, (transitions[len(transitions) // 2], loads[len(loads) // 2]))

        def screen_state(state):
            found = measure.arc_points(setup, pin, state.sense, state.side_levels, list(screen))
            return {point: found[point] for point in screen}

        screened = list(pool.map(screen_state, states))
    return PinPlan(pin=pin, sense=sense, states=states, largest=largest, transitions=transitions, loads=loads,
                   screen=screen, screened=screened, groups=sense_groups(states, screened))


def side_by_side(simulate, points):
    """simulate over points split into sessions that run at once, as job slots allow."""
    points = list(points)
    count = min(len(points), max(measure.jobs(), math.ceil(len(points) / SESSION_POINTS)))
    if count <= 1:
        return simulate(points)
    found = {}
    with concurrent.futures.ThreadPoolExecutor(count) as pool:
        for result in pool.map(simulate, [points[index::count] for index in range(count)]):
            found.update(result)
    return found


def _arc(setup, plan, rounds):
    """The grid of one related pin over the states of its plan. Each sense has an arc without when
    that holds the largest delays and transitions of its states at each point, so that OpenSTA
    never times one input edge by the other's table, and each state of a split sense has an arc of
    its own. The energies of every arc without when are the largest over all states, for the pin's
    one internal_power group. Refinement follows every table that is written."""
    pin = plan.pin
    states = [plan.states[index] for index in plan.run]

    def simulate(points):
        with concurrent.futures.ThreadPoolExecutor(len(states)) as pool:
            found = list(pool.map(lambda state: side_by_side(
                lambda chunk: measure.arc_points(setup, pin, state.sense, state.side_levels, chunk), points), states))
        by_state = dict(zip(plan.run, found))
        combined = {}
        for point in points:
            values = {f"all|{name}": value
                      for name, value in largest_figures([result[point] for result in found]).items()}
            for group in plan.groups:
                values.update({f"{group.sense}|{name}": value for name, value in largest_figures(
                    [by_state[index][point] for index in group.run]).items()})
                if group.split:
                    for index in group.run:
                        values.update({f"{index}:{name}": value for name, value in by_state[index][point].items()})
            combined[point] = values
        return combined

    quantities = []
    for group in plan.groups:
        quantities += [f"{group.sense}|{name}" for name in TIMING]
        if group.split:
            quantities += [f"{index}:{name}" for index in group.run for name in TIMING]
    grid = Grid(simulate, plan.transitions, plan.loads, quantities)
    worst = grid.refine(rounds)

    def arc(prefix, energy_prefix, sense, when):
        tables = {name: grid.table(prefix + name) for name in TIMING}
        tables.update({name: grid.table(energy_prefix + name) for name in ("rise_energy", "fall_energy")})
        return Arc(related_pin=pin, timing_sense=sense, when=when, **tables)

    arcs = [arc(f"{group.sense}|", "all|", group.sense, "") for group in plan.groups]
    for group in plan.groups:
        if group.split:
            arcs += [arc(f"{index}:", f"{index}:", group.sense, plan.states[index].when) for index in group.run]

    parts = []
    for group in plan.groups:
        count = f"{len(group.members)} side state" + "s" * (len(group.members) > 1)
        runs = ", ".join(plan.states[index].text for index in group.run)
        if group.split:
            parts.append(f"{group.sense}: {count}, which differ by more than {SPLIT_SHARE:.1%} at a screen point, "
                         f"so each has a when group")
        elif len(group.members) > 1:
            parts.append(f"{group.sense}: {count} within {SPLIT_SHARE:.1%}, the grid runs the slowest of each edge "
                         f"at most points ({runs})")
        else:
            parts.append(f"{group.sense}: {count}, the grid runs {runs}")
    log(f"{setup.cell}: arc {pin} -> {setup.ports.output} ({plan.sense}) screened at {len(plan.screen)} points "
        f"of the first grid; " + "; ".join(parts)
        + f"; {len(grid.transitions)} x {len(grid.loads)} grid after {grid.rounds} rounds and {grid.runs} points, "
        f"largest load {plan.largest:.4g} fF, worst miss between points {worst:.3g}")
    return arcs, worst


def characterise_cell(setup, max_transition_ps, rounds):
    """One cell: its function first, then every related pin's side states and grid, pin
    capacitance and leakage side by side."""
    started = time.monotonic()
    truth = measure.truth_table(setup)
    function = measure.function(setup, truth)
    inputs = setup.ports.inputs

    def pin_arcs(pin):
        return _arc(setup, plan_pin(setup, truth, pin, max_transition_ps), rounds)

    with concurrent.futures.ThreadPoolExecutor(2 * len(inputs) + 1) as pool:
        arcs = {pin: pool.submit(pin_arcs, pin) for pin in inputs}
        capacitances = {pin: pool.submit(measure.pin_capacitance, setup, pin) for pin in inputs}
        leakage = pool.submit(measure.leakage, setup)
        arcs = {pin: future.result() for pin, future in arcs.items()}
        pins = [InputPin(pin, *capacitances[pin].result()) for pin in inputs]
        states = [Leakage(when, value) for when, value in leakage.result()]

    cell = Cell(name=setup.cell, area=kitcells.area(setup.kit, setup.cell), inputs=pins, output=setup.ports.output,
                function=function, arcs=[arc for group_arcs, _ in arcs.values() for arc in group_arcs], leakage=states)
    cell.seconds = time.monotonic() - started
    return cell, {pin: worst for pin, (_, worst) in arcs.items()}


def work_line(setup, seconds):
    """The cell's ngspice work in one line: sessions, arc runs, time points and seconds."""
    tally = measure.tally(setup)
    if not tally.sessions:
        return f"{setup.kit}: {setup.cell} took {seconds:.1f} s, every point from the cache"
    line = (f"{setup.kit}: {setup.cell} took {seconds:.1f} s: {tally.sessions} sessions, "
            f"{tally.seconds / tally.sessions:.2f} s a session")
    if tally.runs:
        line += (f", {tally.runs} arc runs of {tally.points / tally.runs:.0f} time points on average, "
                 f"{tally.arc_seconds / tally.runs:.3f} s a run")
    probes = "probe" + "s" * (tally.doubled != 1)
    return line + f", {tally.doubled} {probes} over a doubled window"


def revision():
    """ ", commit X" of the working tree, with "and changes" when it differs from X; empty outside git."""
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True, timeout=60)
        status = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], capture_output=True,
                                text=True, timeout=60)
    except (OSError, subprocess.TimeoutExpired):
        return ""
    if commit.returncode != 0 or status.returncode != 0:
        return ""
    return f", commit {commit.stdout.strip()}" + (" and changes" if status.stdout.strip() else "")


def run_libraries(kit_names, build_root="build", cells=None, rounds=None, pending="signoff/pending"):
    """Every cell of each kit at its typical corner, the cells side by side, each kit's library
    written to build/lib/KIT/CORNER.lib; {kit: (path, cells)}.

    cells names the cells to run ({kit: [cell]}); a kit absent from it runs all of its cells but
    those that the pending list leaves out of its library.
    """
    from ..liberty import library_header, write_library
    from .table import REFINE_ROUNDS

    rounds = rounds or REFINE_ROUNDS
    started = time.monotonic()
    plan = {}
    for kit_name in kit_names:
        named = (cells or {}).get(kit_name)
        plan[kit_name] = list(named or kitcells.written_cells(kit_name, pending=pending))
        for cell_name, row in kitcells.left_out(kit_name, pending=pending).items():
            action = "characterised, as it is named" if named and cell_name in named else "left out"
            log(f"{kit_name}: {cell_name} is {action}; {pending}:{row.number} lists it: {row.reason}")

    # every copy is written before any session starts, so that no session reads one half-written
    for kit_name, names in plan.items():
        for cell_name in names:
            kitcells.copy_cell(kit_name, cell_name, build_root)
    setups = {(kit_name, cell_name): measure.prepare(kit_name, cell_name, build_root, copy=False)
              for kit_name, names in plan.items() for cell_name in names}

    limits = {}
    for kit_name in plan:
        header = library_header(kit_name, kitcells.corner(kit_name).name)
        limits[kit_name] = header.max_transition_ps

    with concurrent.futures.ThreadPoolExecutor(len(setups)) as pool:
        futures = {key: pool.submit(characterise_cell, setup, limits[key[0]], rounds) for key, setup in setups.items()}
        results = {key: future.result() for key, future in futures.items()}

    written = {}
    for (kit_name, cell_name), (cell, worst) in results.items():
        late = {pin: value for pin, value in worst.items() if not value <= 1}
        if late:
            pin, value = next(iter(late.items()))
            raise CharacteriseError(f"{kit_name} {cell_name}: arc {pin} still misses the interpolation between "
                                    f"grid points by {value:.4g} times max(2.5%, 1 ps) after {rounds} rounds")
        log(work_line(setups[(kit_name, cell_name)], cell.seconds))
        written.setdefault(kit_name, []).append(cell)

    libraries = {}
    for kit_name in plan:
        corner = kitcells.corner(kit_name).name
        path = Path(build_root, "lib", kit_name, f"{corner}.lib")
        write_library(kit_name, corner, written[kit_name], path,
                      f"python -m osric characterise --kit {kit_name}{revision()}")
        log(f"{kit_name}: wrote {path}")
        libraries[kit_name] = (path, written[kit_name])
    log(f"characterisation of {len(setups)} cells on {measure.jobs()} workers took {time.monotonic() - started:.1f} s")
    return libraries


def run_library(kit_name, build_root="build", cells=None, rounds=None, pending="signoff/pending"):
    """Every cell of one kit, or those named, written to build/lib/KIT/CORNER.lib."""
    return run_libraries([kit_name], build_root, {kit_name: cells} if cells else None, rounds, pending)[kit_name]

"""Characterise the cells of each kit at its typical corner and write their Liberty."""

import concurrent.futures
import math
import subprocess
import sys
import time
from pathlib import Path

from . import kitcells, measure
from .model import Arc, Cell, InputPin, Leakage
from .table import FIRST_LOAD_FF, FIRST_TRANSITION_PS, Grid, log_axis

# points of one session at most, so that a round of an arc spreads over the workers
SESSION_POINTS = 32


class CharacteriseError(RuntimeError):
    pass


def log(message):
    print(message, file=sys.stderr, flush=True)


def timing_sense(truth, pin, inputs):
    """positive_unate, negative_unate or non_unate from the truth table, over every side state."""
    rises, falls = False, False
    position = inputs.index(pin)
    for vector, level in truth.items():
        if vector[position] != 0:
            continue
        other = vector[:position] + (1,) + vector[position + 1:]
        before, after = level, truth[other]
        if before == after or "z" in (before, after):
            continue
        if after > before:
            rises = True
        else:
            falls = True
    if rises and falls:
        return "non_unate"
    if rises:
        return "positive_unate"
    if falls:
        return "negative_unate"
    raise CharacteriseError(f"pin {pin} never moves the output, so it has no arc")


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


def _arc(setup, pin, sense, max_transition_ps, rounds):
    largest = measure.max_load(setup, pin, sense, max_transition_ps)
    grid = Grid(lambda points: side_by_side(lambda chunk: measure.arc_points(setup, pin, sense, {}, chunk), points),
                log_axis(FIRST_TRANSITION_PS, max_transition_ps), log_axis(FIRST_LOAD_FF, largest))
    worst = grid.refine(rounds)
    arc = Arc(related_pin=pin, timing_sense=sense,
              cell_rise=grid.table("cell_rise"), cell_fall=grid.table("cell_fall"),
              rise_transition=grid.table("rise_transition"), fall_transition=grid.table("fall_transition"),
              rise_energy=grid.table("rise_energy"), fall_energy=grid.table("fall_energy"))
    log(f"{setup.cell}: arc {pin} -> {setup.ports.output}, {len(grid.transitions)} x {len(grid.loads)} grid "
        f"after {grid.rounds} rounds and {grid.runs} runs, largest load {largest:.4g} fF, "
        f"worst miss between points {worst:.3g}")
    return arc, worst


def characterise_cell(setup, max_transition_ps, rounds):
    """One cell: its function first, then every arc, pin capacitance and leakage side by side."""
    started = time.monotonic()
    truth = measure.truth_table(setup)
    function = measure.function(setup, truth)
    inputs = setup.ports.inputs
    senses = {pin: timing_sense(truth, pin, inputs) for pin in inputs}

    with concurrent.futures.ThreadPoolExecutor(2 * len(inputs) + 1) as pool:
        arcs = {pin: pool.submit(_arc, setup, pin, senses[pin], max_transition_ps, rounds) for pin in inputs}
        capacitances = {pin: pool.submit(measure.pin_capacitance, setup, pin) for pin in inputs}
        leakage = pool.submit(measure.leakage, setup)
        arcs = {pin: future.result() for pin, future in arcs.items()}
        pins = [InputPin(pin, *capacitances[pin].result()) for pin in inputs]
        states = [Leakage(when, value) for when, value in leakage.result()]

    cell = Cell(name=setup.cell, area=kitcells.area(setup.kit, setup.cell), inputs=pins, output=setup.ports.output,
                function=function, arcs=[arc for arc, _ in arcs.values()], leakage=states)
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
    return line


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


def run_libraries(kit_names, build_root="build", cells=None, rounds=None):
    """Every cell of each kit at its typical corner, the cells side by side, each kit's library
    written to build/lib/KIT/CORNER.lib; {kit: (path, cells)}.

    cells names the cells to run ({kit: [cell]}); a kit absent from it runs all of its cells.
    """
    from ..liberty import library_header, write_library
    from .table import REFINE_ROUNDS

    rounds = rounds or REFINE_ROUNDS
    started = time.monotonic()
    plan = {kit_name: list((cells or {}).get(kit_name) or kitcells.CELLS[kit_name]) for kit_name in kit_names}

    # every copy is written before any session starts, so that no session reads one half-written
    for kit_name, names in plan.items():
        for cell_name in names:
            kitcells.copy_cell(kit_name, cell_name, build_root)
    setups = {(kit_name, cell_name): measure.prepare(kit_name, cell_name, build_root, copy=False)
              for kit_name, names in plan.items() for cell_name in names}

    limits = {}
    for kit_name in plan:
        header = library_header(kit_name, kitcells.corner(kit_name).name)
        limits[kit_name] = header.default_max_transition * header.units["time_unit"].si / 1e-12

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


def run_library(kit_name, build_root="build", cells=None, rounds=None):
    """Every cell of one kit, or those named, written to build/lib/KIT/CORNER.lib."""
    return run_libraries([kit_name], build_root, {kit_name: cells} if cells else None, rounds)[kit_name]

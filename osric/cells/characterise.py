"""Characterise the cells of a kit at its typical corner and write their Liberty."""

import subprocess
import sys
import time
from pathlib import Path

from . import kitcells, measure
from .model import Arc, Cell, InputPin, Leakage
from .table import FIRST_LOAD_FF, FIRST_TRANSITION_PS, Grid, log_axis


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


def characterise_cell(setup, max_transition_ps, rounds):
    started = time.monotonic()
    truth = measure.truth_table(setup)
    function = measure.function(setup, truth)
    inputs, output = setup.ports.inputs, setup.ports.output

    arcs, worst = [], {}
    for pin in inputs:
        sense = timing_sense(truth, pin, inputs)
        largest = measure.max_load(setup, pin, sense, max_transition_ps)
        grid = Grid(lambda points, pin=pin, sense=sense: measure.arc_points(setup, pin, sense, {}, points),
                    log_axis(FIRST_TRANSITION_PS, max_transition_ps), log_axis(FIRST_LOAD_FF, largest))
        worst[pin] = grid.refine(rounds)
        arcs.append(Arc(
            related_pin=pin, timing_sense=sense,
            cell_rise=grid.table("cell_rise"), cell_fall=grid.table("cell_fall"),
            rise_transition=grid.table("rise_transition"), fall_transition=grid.table("fall_transition"),
            rise_energy=grid.table("rise_energy"), fall_energy=grid.table("fall_energy"),
        ))
        log(f"{setup.cell}: arc {pin} -> {output}, {len(grid.transitions)} x {len(grid.loads)} grid "
            f"after {grid.rounds} rounds, largest load {largest:.4g} fF, worst miss between points {worst[pin]:.3g}")

    pins = [InputPin(pin, *measure.pin_capacitance(setup, pin)) for pin in inputs]
    leakage = [Leakage(when, value) for when, value in measure.leakage(setup)]
    cell = Cell(name=setup.cell, area=kitcells.area(setup.kit, setup.cell), inputs=pins, output=output,
                function=function, arcs=arcs, leakage=leakage)
    cell.seconds = time.monotonic() - started
    return cell, worst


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


def run_library(kit_name, build_root="build", cells=None, rounds=None):
    """Every cell of the kit at its typical corner, written to build/lib/KIT/CORNER.lib."""
    from ..liberty import library_header, write_library
    from .table import REFINE_ROUNDS

    corner = kitcells.corner(kit_name).name
    header = library_header(kit_name, corner)
    max_transition_ps = header.default_max_transition * header.units["time_unit"].si / 1e-12
    started = time.monotonic()
    written = []
    for cell_name in cells or kitcells.CELLS[kit_name]:
        setup = measure.prepare(kit_name, cell_name, build_root)
        cell, worst = characterise_cell(setup, max_transition_ps, rounds or REFINE_ROUNDS)
        late = {pin: value for pin, value in worst.items() if not value <= 1}
        if late:
            pin, value = next(iter(late.items()))
            raise CharacteriseError(f"{kit_name} {cell_name}: arc {pin} still misses the interpolation between "
                                    f"grid points by {value:.4g} times max(2.5%, 1 ps) after {rounds or REFINE_ROUNDS} rounds")
        log(f"{kit_name}: {cell_name} characterised in {cell.seconds:.1f} s")
        written.append(cell)

    path = Path(build_root, "lib", kit_name, f"{corner}.lib")
    write_library(kit_name, corner, written, path, f"python -m osric characterise --kit {kit_name}{revision()}")
    log(f"{kit_name}: characterisation of {len(written)} cells took {time.monotonic() - started:.1f} s, wrote {path}")
    return path, written

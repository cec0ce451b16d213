"""Our measured cells as one Liberty library per kit and corner."""

import math
import re
from pathlib import Path

import jinja2

from ..kits import Kit, KitError, kit as find_kit
from .header import library_header

TABLE_DIGITS = 6
HEADER_DIGITS = 10
TIMING_TABLES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
SENSES = ("positive_unate", "negative_unate", "non_unate")


class LibertyError(KitError):
    pass


def number(value, digits=TABLE_DIGITS):
    value = float(value)
    if not math.isfinite(value):
        raise LibertyError(f"non-finite number {value!r} in the library")
    text = f"{value:.{digits}g}"
    return "0" if text == "-0" else text


def quoted(value):
    text = str(value)
    if re.search(r'["\\\n]', text):
        raise LibertyError(f"{text!r} cannot be written as a Liberty string")
    return f'"{text}"'


def header_value(value):
    if isinstance(value, str):
        return quoted(value)
    return number(value, HEADER_DIGITS)


_environment = jinja2.Environment(
    loader=jinja2.PackageLoader("osric.liberty", "templates"),
    undefined=jinja2.StrictUndefined,
    keep_trailing_newline=True,
    trim_blocks=True,
    lstrip_blocks=True,
)
_environment.filters["q"] = quoted
_environment.filters["header"] = header_value
_environment.filters["num"] = lambda value: number(value, HEADER_DIGITS)


def library_name(kit_name, corner):
    return f"osric_{kit_name}_{corner}"


def library_path(kit_name, corner, root="."):
    return Path(root) / "build" / "lib" / kit_name / f"{corner}.lib"


# tables in library units

def _axis(values, convert, what):
    axis = [float(value) for value in values]
    if len(axis) < 2:
        raise LibertyError(f"{what} has {len(axis)} point(s), a table needs two")
    if any(not math.isfinite(value) or value < 0 for value in axis):
        raise LibertyError(f"{what} holds a negative or non-finite value: {axis}")
    if any(high <= low for low, high in zip(axis, axis[1:])):
        raise LibertyError(f"{what} does not rise strictly: {axis}")
    return [number(convert(value)) for value in axis]


# ABC crashes on a template without an index and asserts when a table's index differs in length
# from its template's, so each table size gets a template of its own, holding the index of the
# first table of that size. Every table still gives its own index.

class _Templates:
    def __init__(self):
        self.groups = {"delay": {}, "power": {}}

    def name(self, kind, index_1, index_2):
        size = (len(index_1), len(index_2))
        groups = self.groups[kind]
        if size not in groups:
            groups[size] = {"name": f"{kind}_{size[0]}x{size[1]}",
                            "index_1": ", ".join(index_1), "index_2": ", ".join(index_2)}
        return groups[size]["name"]


def _table(table, name, convert, header, where, templates, kind):
    what = f"{where} {name}"
    index_1 = _axis(table.index_1, header.time, f"{what} index_1")
    index_2 = _axis(table.index_2, header.capacitance, f"{what} index_2")
    rows = list(table.values)
    if len(rows) != len(index_1) or any(len(row) != len(index_2) for row in rows):
        shape = [len(row) for row in rows]
        raise LibertyError(f"{what}: values have rows of {shape}, the index is {len(index_1)} x {len(index_2)}")
    try:
        lines = [", ".join(number(convert(value)) for value in row) for row in rows]
    except LibertyError as error:
        raise LibertyError(f"{what}: {error}") from None
    return {"name": name, "template": templates.name(kind, index_1, index_2),
            "index_1": ", ".join(index_1), "index_2": ", ".join(index_2), "rows": lines}


def _capacitance(value, header, what):
    value = float(value)
    if not (math.isfinite(value) and value >= 0):
        raise LibertyError(f"{what} = {value} fF is not a capacitance")
    return number(header.capacitance(value))


def _largest_load(arc, where):
    """The last load of the arc's tables, which must all share one load axis."""
    tables = [(name, getattr(arc, name)) for name in TIMING_TABLES]
    tables += [("rise_power", arc.rise_energy), ("fall_power", arc.fall_energy)]
    first = list(arc.cell_rise.index_2)
    for name, table in tables:
        axis = list(table.index_2)
        if axis != first:
            raise LibertyError(f"{where} {name}: load axis {axis} differs from cell_rise's {first}")
    return float(first[-1])


def _cell_view(cell, header, templates):
    where = f"cell {cell.name}"
    inputs = [pin.name for pin in cell.inputs]
    if not inputs:
        raise LibertyError(f"{where} has no input pin")
    if len(set(inputs)) != len(inputs) or cell.output in inputs:
        raise LibertyError(f"{where} repeats a pin name: {inputs + [cell.output]}")
    if not cell.function:
        raise LibertyError(f"{where} has no function")
    if not (math.isfinite(cell.area) and cell.area > 0):
        raise LibertyError(f"{where} area {cell.area} is not positive")

    pins = []
    for pin in cell.inputs:
        pins.append({
            "name": pin.name,
            "capacitance": _capacitance(pin.capacitance, header, f"{where} pin {pin.name} capacitance"),
            "rise_capacitance": _capacitance(pin.rise_capacitance, header, f"{where} pin {pin.name} rise"),
            "fall_capacitance": _capacitance(pin.fall_capacitance, header, f"{where} pin {pin.name} fall"),
        })

    if not cell.arcs:
        raise LibertyError(f"{where} has no arc, so its output has no max_capacitance")

    timings, powers, largest_loads = [], [], []
    groups, energies = set(), {}
    for arc in cell.arcs:
        arc_where = f"{where} arc {arc.related_pin}" + (f" when {arc.when}" if arc.when else "")
        if arc.related_pin not in inputs:
            raise LibertyError(f"{arc_where}: related pin is not an input of the cell")
        if arc.timing_sense not in SENSES:
            raise LibertyError(f"{arc_where}: timing_sense {arc.timing_sense!r} is not one of {SENSES}")
        if (arc.related_pin, arc.when, arc.timing_sense) in groups:
            raise LibertyError(f"{arc_where}: a second {arc.timing_sense} timing group of the same pin and condition")
        groups.add((arc.related_pin, arc.when, arc.timing_sense))
        timings.append({
            "related_pin": arc.related_pin,
            "timing_sense": arc.timing_sense,
            "when": arc.when,
            "tables": [_table(getattr(arc, name), name, header.time, header, arc_where, templates, "delay")
                       for name in TIMING_TABLES],
        })
        largest_loads.append(_largest_load(arc, arc_where))
        if arc.when:
            continue

        # one internal_power group a pin, which every group without when carries alike
        tables = (arc.rise_energy, arc.fall_energy)
        if arc.related_pin in energies:
            if energies[arc.related_pin] != tables:
                raise LibertyError(f"{arc_where}: its energies differ from those of the pin's first group "
                                   f"without when")
            continue
        energies[arc.related_pin] = tables
        powers.append({
            "related_pin": arc.related_pin,
            "tables": [
                _table(arc.rise_energy, "rise_power", header.energy, header, arc_where, templates, "power"),
                _table(arc.fall_energy, "fall_power", header.energy, header, arc_where, templates, "power"),
            ],
        })
    plain = {pin for pin, when, _ in groups if not when}
    conditioned = sorted({pin for pin, when, _ in groups if when} - plain)
    if conditioned:
        raise LibertyError(f"{where} arc {conditioned[0]}: timing groups with when and none for every side state")

    leakage = []
    for state in cell.leakage:
        if not state.when or not math.isfinite(state.value):
            raise LibertyError(f"{where}: leakage state {state.when!r} = {state.value} is not usable")
        leakage.append({"when": state.when, "value": number(header.power(state.value))})

    # cell_leakage_power is the mean over the measured input states, each state weighted alike
    mean_leakage = None
    if cell.leakage:
        mean_leakage = number(header.power(sum(state.value for state in cell.leakage) / len(cell.leakage)))

    return {
        "name": cell.name,
        "area": number(cell.area),
        "inputs": pins,
        "output": cell.output,
        "function": cell.function,
        "max_capacitance": number(header.capacitance(min(largest_loads))),
        "timings": timings,
        "powers": powers,
        "leakage": leakage,
        "cell_leakage_power": mean_leakage,
    }


# library

def render_library(kit_name, corner, cells, header, generator_line):
    generator_line = " ".join(str(generator_line).split())
    if not generator_line or "*/" in generator_line:
        raise LibertyError(f"generator line {generator_line!r} cannot stand in a Liberty comment")
    cells = list(cells)
    if not cells:
        raise LibertyError(f"kit {kit_name} corner {corner}: no cell to write")
    names = [cell.name for cell in cells]
    twice = sorted({name for name in names if names.count(name) > 1})
    if twice:
        raise LibertyError(f"kit {kit_name} corner {corner}: cell {twice[0]} is given twice")

    templates = _Templates()
    views = [_cell_view(cell, header, templates) for cell in cells]
    return _environment.get_template("library.lib.j2").render(
        name=library_name(kit_name, corner),
        generator_line=generator_line,
        header=header,
        delay_templates=list(templates.groups["delay"].values()),
        power_templates=list(templates.groups["power"].values()),
        cells=views,
    )


def write_library(kit, corner, cells, path, generator_line):
    """Write cells as the library of kit and corner; path None gives build/lib/KIT/CORNER.lib."""
    kit_name = kit.name if isinstance(kit, Kit) else find_kit(kit).name
    header = library_header(kit_name, corner)
    text = render_library(kit_name, corner, cells, header, generator_line)
    path = Path(path) if path is not None else library_path(kit_name, corner)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path

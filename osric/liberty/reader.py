"""Cells of a Liberty library as the stage bench needs them, in ps and fF."""

import math
import re
from dataclasses import dataclass
from pathlib import Path

from ..kits import KitError
from .header import HeaderError, parse_library_header

TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


class LibraryError(KitError):
    pass


@dataclass(frozen=True)
class LookupTable:
    """Values over input transition (index_1, ps) and output load (index_2, fF), values[i][j]."""

    index_1: tuple
    index_2: tuple
    values: tuple


@dataclass(frozen=True)
class TimingGroup:
    related_pin: str
    sense: str
    when: str               # "" for the group without a condition
    tables: dict            # cell_rise, cell_fall, rise_transition, fall_transition


@dataclass(frozen=True)
class Pin:
    name: str
    direction: str
    rise_capacitance: float = None
    fall_capacitance: float = None
    function: str = None
    timing: tuple = ()


@dataclass(frozen=True)
class Cell:
    name: str
    pins: dict

    @property
    def inputs(self):
        return [name for name, pin in self.pins.items() if pin.direction == "input"]

    @property
    def outputs(self):
        return [name for name, pin in self.pins.items() if pin.direction == "output"]


@dataclass(frozen=True)
class Library:
    path: Path
    cells: dict

    def cell(self, name):
        try:
            return self.cells[name]
        except KeyError:
            raise LibraryError(f"{self.path}: no cell {name}; cells: {', '.join(self.cells)}") from None


def _text(value):
    return str(value).strip().strip('"')


def _units(text, path):
    """ps in the library's time unit and fF in its capacitive_load_unit, from its header."""
    try:
        header = parse_library_header(text, path)
    except HeaderError as error:
        raise LibraryError(str(error)) from None
    return _scaled(header.units["time_unit"].si, 1e12), _scaled(header.capacitance_si, 1e15)


def _scaled(value, scale):
    """value in ps or fF, rounded to 12 digits so that 0.1302 ns reads as 130.2 ps"""
    return float(f"{float(value) * scale:.12g}")


def _axis(group, name, scale, where):
    try:
        rows = group.get_array(name)
    except Exception:
        raise LibraryError(f"{where}: no {name}") from None
    axis = tuple(_scaled(value, scale) for value in rows[0])
    if len(axis) < 2 or any(not math.isfinite(value) for value in axis) \
            or any(high <= low for low, high in zip(axis, axis[1:])):
        raise LibraryError(f"{where}: {name} {axis} does not rise strictly over two points or more")
    return axis


def _table(group, time_ps, load_ff, where):
    index_1 = _axis(group, "index_1", time_ps, where)
    index_2 = _axis(group, "index_2", load_ff, where)
    try:
        rows = group.get_array("values")
    except Exception:
        raise LibraryError(f"{where}: no values") from None
    values = tuple(tuple(_scaled(value, time_ps) for value in row) for row in rows)
    if len(values) != len(index_1) or any(len(row) != len(index_2) for row in values):
        raise LibraryError(f"{where}: values are not {len(index_1)} x {len(index_2)}")
    if any(not math.isfinite(value) for row in values for value in row):
        raise LibraryError(f"{where}: a value is not a finite number")
    return LookupTable(index_1, index_2, values)


def _capacitance(pin, edge, load_ff, where):
    value = pin.get(f"{edge}_capacitance", pin.get("capacitance"))
    if value is None:
        return None
    value = _scaled(value, load_ff)
    if not math.isfinite(value) or value < 0:
        raise LibraryError(f"{where}: {edge} capacitance {value} fF is not a capacitance")
    return value


def read_library(path):
    """Pins, functions, pin capacitances and NLDM timing groups of every cell."""
    from liberty.parser import parse_liberty

    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise LibraryError(f"{path}: no such Liberty file") from None
    try:
        library = parse_liberty(text)
    except Exception as error:
        raise LibraryError(f"{path}: does not parse ({type(error).__name__}: {error})") from None
    time_ps, load_ff = _units(text, path)

    cells = {}
    for group in library.get_groups("cell"):
        name = _text(group.args[0])
        pins = {}
        for pin in group.get_groups("pin"):
            pin_name = _text(pin.args[0])
            where = f"{path}: {name}/{pin_name}"
            direction = _text(pin.get("direction") or "")
            if direction not in ("input", "output", "inout", "internal"):
                raise LibraryError(f"{where}: direction {direction!r} is not one Liberty knows")
            timing = []
            for group_index, item in enumerate(pin.get_groups("timing")):
                place = f"{where} timing group {group_index + 1}"
                related = _text(item.get("related_pin") or "")
                sense = _text(item.get("timing_sense") or "")
                if not related or not sense:
                    raise LibraryError(f"{place}: no related_pin or timing_sense")
                tables = {}
                for table in TABLES:
                    found = item.get_groups(table)
                    if len(found) != 1:
                        raise LibraryError(f"{place}: {len(found)} {table} tables, not one")
                    tables[table] = _table(found[0], time_ps, load_ff, f"{place} {table}")
                timing.append(TimingGroup(related, sense, _text(item.get("when") or ""), tables))
            function = pin.get("function")
            pins[pin_name] = Pin(pin_name, direction, _capacitance(pin, "rise", load_ff, where),
                                 _capacitance(pin, "fall", load_ff, where),
                                 _text(function) if function is not None else None, tuple(timing))
        cells[name] = Cell(name, pins)
    if not cells:
        raise LibraryError(f"{path}: no cell group")
    return Library(path, cells)


# Liberty booleans as the writer prints them: !, &, |, parentheses

_TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|([!&|()]))")


def evaluate(expression, levels):
    """Value (0 or 1) of a Liberty boolean of !, &, | and parentheses at the given pin levels."""
    tokens, position = [], 0
    text = expression.strip()
    while position < len(text):
        match = _TOKEN.match(text, position)
        if not match:
            raise LibraryError(f"boolean {expression!r} does not parse at {text[position:]!r}")
        tokens.append(match.group(1) or match.group(2))
        position = match.end()
        while position < len(text) and text[position].isspace():
            position += 1
    if not tokens:
        raise LibraryError("an empty boolean has no value")

    def term(index):
        token = tokens[index] if index < len(tokens) else None
        if token == "!":
            value, index = term(index + 1)
            return 1 - value, index
        if token == "(":
            value, index = disjunction(index + 1)
            if index >= len(tokens) or tokens[index] != ")":
                raise LibraryError(f"boolean {expression!r} has an unclosed parenthesis")
            return value, index + 1
        if token is None or token in "&|)":
            raise LibraryError(f"boolean {expression!r} is missing a term")
        if token not in levels:
            raise LibraryError(f"boolean {expression!r} names {token}, which has no level")
        return int(levels[token]), index + 1

    def conjunction(index):
        value, index = term(index)
        while index < len(tokens) and tokens[index] == "&":
            other, index = term(index + 1)
            value &= other
        return value, index

    def disjunction(index):
        value, index = conjunction(index)
        while index < len(tokens) and tokens[index] == "|":
            other, index = conjunction(index + 1)
            value |= other
        return value, index

    value, index = disjunction(0)
    if index != len(tokens):
        raise LibraryError(f"boolean {expression!r} has a stray {tokens[index]!r}")
    return value

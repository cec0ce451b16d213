"""Median error of each cell of a written library against the kit's own tables."""

import csv
import re
from dataclasses import dataclass, field
from fractions import Fraction
from pathlib import Path

from .. import kits
from ..cells import kitcells
from ..liberty import HeaderError, library_cells

# bound of a driver cell characterised from its plain netlist
BOUND = Fraction(1, 4)

HEADER = ["cell", "arc", "timing_type", "table", "index", "own_ps", "kit_ps"]
TIMING_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
CONSTRAINT_TABLES = ("rise_constraint", "fall_constraint")
FLOOR = Fraction(1, 10**15)            # signoff's floor under |kit|

# Numbers are read as exact fractions of their decimal text, so a median of exactly 25% passes
# whatever the binary rounding of its entries would have been.
NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?")
INDEX = re.compile(r"\d+( \d+)*")


class MedianError(ValueError):
    pass


@dataclass
class CellEntries:
    line: int                                       # first row of the cell in the table
    errors: list = field(default_factory=list)      # delay and transition entries
    constraints: int = 0


def default_paths(kit_name, build_root="build"):
    """(reference table, library) of a kit's typical corner."""
    configuration = kits.kit(kit_name).name
    corner = kitcells.corner(kit_name).name
    return (Path(build_root, "signoff", configuration, "models", f"reference.{corner}.csv"),
            Path(build_root, "lib", kit_name, f"{corner}.lib"))


def _number(path, line, cell, column, text):
    if not NUMBER.fullmatch(text):
        raise MedianError(f"{path}:{line}: cell {cell}: {column} {text!r} is not a finite number")
    return Fraction(text)


def read_table(path):
    """{cell: CellEntries} of signoff's reference table, in the order of the table."""
    path = Path(path)
    try:
        with path.open(newline="") as stream:
            reader = csv.reader(stream, strict=True)
            rows = [(reader.line_num, row) for row in reader]
    except FileNotFoundError:
        raise MedianError(f"{path}: no such file; signoff's reference check writes it") from None
    except (UnicodeDecodeError, csv.Error) as error:
        raise MedianError(f"{path}: not a readable CSV table ({error})") from None

    if not rows:
        raise MedianError(f"{path}:1: empty file, where the header {','.join(HEADER)} was expected")
    if rows[0][1] != HEADER:
        raise MedianError(f"{path}:1: header {','.join(rows[0][1])!r} is not {','.join(HEADER)!r}")
    if len(rows) == 1:
        raise MedianError(f"{path}: no rows below the header")

    cells = {}
    for line, row in rows[1:]:
        cell = row[0] if row else ""
        if len(row) != len(HEADER):
            raise MedianError(f"{path}:{line}: cell {cell or '(none)'}: {len(row)} fields where "
                              f"{len(HEADER)} were expected")
        _, arc, _, table, index, own_text, kit_text = row
        if not cell:
            raise MedianError(f"{path}:{line}: row without a cell name")
        if table not in TIMING_TABLES + CONSTRAINT_TABLES:
            raise MedianError(f"{path}:{line}: cell {cell}: unknown table {table!r}; expected one of "
                              f"{', '.join(TIMING_TABLES + CONSTRAINT_TABLES)}")
        if not INDEX.fullmatch(index):
            raise MedianError(f"{path}:{line}: cell {cell}: index {index!r} is not a list of whole numbers")
        own = _number(path, line, cell, "own_ps", own_text)
        kit = _number(path, line, cell, "kit_ps", kit_text)

        entries = cells.setdefault(cell, CellEntries(line))
        if table in CONSTRAINT_TABLES:
            entries.constraints += 1
            continue
        if kit == 0:
            raise MedianError(f"{path}:{line}: cell {cell}: kit_ps is zero in {table} of {arc} at index "
                              f"{index}, so the entry has no relative error")
        entries.errors.append(abs(own - kit) / max(abs(kit), FLOOR))
    return cells


def median(values):
    ordered = sorted(values)
    middle = len(ordered) // 2
    if len(ordered) % 2:
        return ordered[middle]
    return (ordered[middle - 1] + ordered[middle]) / 2


def percent(value):
    return f"{float(value) * 100:.2f}%"


def check(table_path, library_path):
    """Lines to print and whether every cell of the library is within the bound."""
    cells = read_table(table_path)
    try:
        library = library_cells(library_path)
    except HeaderError as error:
        raise MedianError(str(error)) from None
    bound = f"{float(BOUND) * 100:g}%"

    missing = [name for name in library if name not in cells or not cells[name].errors]
    if missing:
        raise MedianError("\n".join(f"{library_path}: cell {name} has no delay or transition entry in {table_path}"
                                    for name in missing))

    width = max(len(name) for name in library)
    lines = []
    over = []
    for name in library:
        errors = cells[name].errors
        value = median(errors)
        within = value <= BOUND
        lines.append(f"{name:<{width}}  {percent(value):>8}  {len(errors):>5} entries  "
                     f"{'within' if within else 'over'} {bound}")
        if not within:
            over.append(f"{name} {percent(value)}")

    # cells the library does not hold, and constraint rows, are named but not judged
    for name, entries in cells.items():
        if name not in library:
            lines.append(f"note: {name} has {len(entries.errors)} entries in {table_path}:{entries.line} "
                         f"but no cell group in {library_path}, so it is not judged")
    constraints = sum(entries.constraints for entries in cells.values())
    if constraints:
        lines.append(f"note: {constraints} constraint entries ({', '.join(CONSTRAINT_TABLES)}) "
                     f"are left out of the medians")

    if over:
        lines.append(f"median: FAIL, {len(over)} of {len(library)} cells over {bound}: {', '.join(over)}")
        return lines, False
    lines.append(f"median: PASS, every cell of {library_path} within {bound} of the kit's tables")
    return lines, True

"""The kits' driver cells, and the files their decks read.

CELLS and CORNERS name what we characterise per kit. copy_cell writes a cell's subcircuit to
build/cells/KIT/CELL.sp, ports reads its port order and directions, area its LEF size, models
and spiceinit give the model text and run settings of a corner, and deck_files lists every file a
deck reads, for the cache key.
"""

import functools
import os
import re
import tempfile
from dataclasses import dataclass
from pathlib import Path

from .. import kits
from ..kits import KitError
from ..pending import PendingError, read_pending

CELLS = {
    "sky130hd": ("sky130_fd_sc_hd__buf_8", "sky130_fd_sc_hd__inv_2", "sky130_fd_sc_hd__nand2_1",
                 "sky130_fd_sc_hd__mux2i_4", "sky130_fd_sc_hd__o2bb2ai_2"),
    "sg13g2": ("sg13g2_buf_8", "sg13g2_inv_1", "sg13g2_nand2_1", "sg13g2_a21oi_1"),
}


@dataclass(frozen=True)
class Corner:
    name: str
    liberty: str            # relative to the kit folder
    models: str             # model library, relative to the kit folder
    section: str            # its .lib section


@dataclass(frozen=True)
class KitCells:
    netlist: str
    lef: str
    supplies: dict          # supply port -> "vdd" or "0"
    settings: tuple         # .spiceinit lines beside num_threads
    osdi: tuple             # OSDI files loaded in .spiceinit, relative to the kit folder
    corners: dict


KIT_CELLS = {
    "sky130hd": KitCells(
        netlist="libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice",
        lef="libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef",
        supplies={"VPWR": "vdd", "VPB": "vdd", "VGND": "0", "VNB": "0"},
        # the kit's spinit: BSIM compatibility for nf against W, and no model check on loading
        settings=("set ngbehavior=hsa", "set ng_nomodcheck"),
        osdi=(),
        corners={
            "tt_025C_1v80": Corner("tt_025C_1v80", "libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib",
                                   "libs.tech/combined/sky130.lib.spice", "tt"),
        },
    ),
    "sg13g2": KitCells(
        netlist="libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice",
        lef="libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef",
        supplies={"VDD": "vdd", "VSS": "0"},
        settings=(),
        osdi=("libs.tech/ngspice/osdi/psp103.osdi", "libs.tech/ngspice/osdi/psp103_nqs.osdi",
              "libs.tech/ngspice/osdi/r3_cmc.osdi", "libs.tech/ngspice/osdi/mosvar.osdi"),
        corners={
            "typ_1p20V_25C": Corner("typ_1p20V_25C", "libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib",
                                    "libs.tech/ngspice/models/cornerMOSlv.lib", "mos_tt"),
        },
    ),
}

CORNERS = {name: tuple(item.corners) for name, item in KIT_CELLS.items()}


class CellError(KitError):
    pass


def kit_cells(kit):
    try:
        return KIT_CELLS[kit]
    except KeyError:
        raise CellError(f"no driver cells for kit {kit!r}; kits with cells: {', '.join(sorted(KIT_CELLS))}") from None


def corner(kit, name=None):
    """The named corner of a kit, or its first (typical) one."""
    corners = kit_cells(kit).corners
    if name is None:
        return next(iter(corners.values()))
    try:
        return corners[name]
    except KeyError:
        raise CellError(f"kit {kit} has no corner {name!r}; corners: {', '.join(corners)}") from None


# cells left out of the written library

def left_out(kit, corner_name=None, pending="signoff/pending"):
    """{cell: row} of the kit's cells that the pending list leaves out of the library of a corner,
    each by a row NAME:liberty:CELL/CORNER/present of the kit's configuration, the row that signoff
    asks for when a cell's tables miss."""
    configuration = kits.kit(kit).name
    corner_name = corner(kit, corner_name).name
    try:
        rows = read_pending(pending)
    except PendingError as error:
        raise CellError(f"the cells left out of {kit}'s library are not known: {error}") from None
    found = {}
    for row in rows:
        if (row.name, row.check) != (configuration, "liberty") or not row.item:
            continue
        parts = row.item.split("/")
        if len(parts) != 3 or parts[1:] != [corner_name, "present"]:
            continue
        if parts[0] not in CELLS[kit]:
            raise CellError(f"{pending}:{row.number}: {row.key} leaves out {parts[0]}, which {kit} does not "
                            f"characterise")
        found[parts[0]] = row
    return found


def written_cells(kit, corner_name=None, pending="signoff/pending"):
    """The kit's cells that go into its library at a corner, in the order of CELLS."""
    out = left_out(kit, corner_name, pending)
    return tuple(cell for cell in CELLS[kit] if cell not in out)


# subcircuit copy

def _logical_lines(text):
    """SPICE lines with '+' continuations joined, as (first physical line index, text)."""
    lines = []
    for index, line in enumerate(text.splitlines()):
        if line.startswith("+") and lines:
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:])
        else:
            lines.append((index, line))
    return lines


def subcircuit(text, cell, source):
    """The .subckt ... .ends block of cell in a SPICE text, as written there."""
    physical = text.splitlines()
    start = None
    for index, line in _logical_lines(text):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == cell:
            start = index
            break
    if start is None:
        raise CellError(f"cell {cell} is not in {source}")
    for end in range(start + 1, len(physical)):
        words = physical[end].split()
        if words and words[0].lower() == ".ends":
            return "\n".join(physical[start:end + 1]) + "\n"
        if words and words[0].lower() == ".subckt":
            break
    raise CellError(f"cell {cell} in {source} has no .ends before the next subcircuit or the end")


def cell_copy(kit, cell, build_root):
    return Path(build_root) / "cells" / kit / f"{cell}.sp"


def copy_cell(kit, cell, build_root):
    """Copy the cell's subcircuit out of the kit netlist into build_root/cells/KIT/CELL.sp.

    The copy is written to a temporary file and renamed, so that a session never reads one half
    written.
    """
    source = kits.kit_path(kit, kit_cells(kit).netlist)
    block = subcircuit(source.read_text(), cell, source)
    path = cell_copy(kit, cell, build_root)
    path.parent.mkdir(parents=True, exist_ok=True)
    handle, temporary = tempfile.mkstemp(dir=path.parent, prefix=f".{cell}.", suffix=".tmp")
    with os.fdopen(handle, "w") as stream:
        stream.write(f"* {cell}, copied from {source}\n" + block)
    os.replace(temporary, path)
    return path


# ports and area

@dataclass(frozen=True)
class Ports:
    order: tuple            # as on the .subckt line
    inputs: tuple
    output: str
    supplies: dict          # port -> "vdd" or "0"


def _lef_macro(kit, cell):
    path = kits.kit_path(kit, kit_cells(kit).lef)
    match = re.search(rf"^MACRO\s+{re.escape(cell)}\s*$(.*?)^END\s+{re.escape(cell)}\s*$",
                      path.read_text(), flags=re.MULTILINE | re.DOTALL)
    if not match:
        raise CellError(f"cell {cell} has no MACRO in {path}")
    return path, match.group(1)


def _lef_pins(kit, cell):
    path, macro = _lef_macro(kit, cell)
    pins = {}
    for match in re.finditer(r"^\s*PIN\s+(\S+)\s*$(.*?)^\s*END\s+\1\s*$", macro, flags=re.MULTILINE | re.DOTALL):
        direction = re.search(r"\bDIRECTION\s+(\w+)\s*;", match.group(2))
        use = re.search(r"\bUSE\s+(\w+)\s*;", match.group(2))
        pins[match.group(1)] = (direction.group(1) if direction else None, use.group(1) if use else "SIGNAL")
    if not pins:
        raise CellError(f"cell {cell} has no PIN in its MACRO in {path}")
    return path, pins


def ports(kit, cell, copy):
    """Port order from the cell copy's .subckt line; directions from the kit LEF."""
    text = Path(copy).read_text()
    header = next((line for _, line in _logical_lines(text)
                   if line.split()[:1] and line.split()[0].lower() == ".subckt"), None)
    if header is None:
        raise CellError(f"{copy} holds no .subckt line")
    words = header.split()
    if words[1] != cell:
        raise CellError(f"{copy} holds subcircuit {words[1]}, not {cell}")
    order = tuple(word for word in words[2:] if "=" not in word)
    lef, pins = _lef_pins(kit, cell)
    supplies_of_kit = kit_cells(kit).supplies

    inputs, outputs, supplies = [], [], {}
    for port in order:
        if port not in pins:
            raise CellError(f"{cell}: port {port} of {copy} is not a pin in {lef}")
        direction, use = pins[port]
        if use in ("POWER", "GROUND"):
            if port not in supplies_of_kit:
                raise CellError(f"{cell}: supply pin {port} has no level for kit {kit}")
            if (use == "POWER") != (supplies_of_kit[port] == "vdd"):
                raise CellError(f"{cell}: {port} is {use} in {lef} but held at {supplies_of_kit[port]}")
            supplies[port] = supplies_of_kit[port]
        elif direction == "INPUT":
            inputs.append(port)
        elif direction == "OUTPUT":
            outputs.append(port)
        else:
            raise CellError(f"{cell}: pin {port} is {direction} {use} in {lef}, neither input, output nor supply")
    if len(outputs) != 1 or not inputs:
        raise CellError(f"{cell}: {len(inputs)} inputs and {len(outputs)} outputs; "
                        "the characteriser takes one output and at least one input")
    return Ports(order=order, inputs=tuple(inputs), output=outputs[0], supplies=supplies)


def area(kit, cell):
    """Cell area in um^2 from the LEF SIZE."""
    path, macro = _lef_macro(kit, cell)
    match = re.search(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", macro, flags=re.MULTILINE)
    if not match:
        raise CellError(f"cell {cell} has no SIZE in {path}")
    return round(float(match.group(1)) * float(match.group(2)), 6)


# models and run settings

def models(kit, corner_name=None):
    """The deck's model text for a corner: its .lib section, expanded."""
    item = corner(kit, corner_name)
    return kit_section(kit, item.models, item.section)


def kit_section(kit, library, section):
    """One section of a kit's model library (relative to the kit folder), expanded."""
    return section_text(kits.kit_path(kit, library), section)


def section_text(path, section):
    """The lines of `.lib PATH SECTION` as a deck can hold them, in order and without comments.

    A .lib line makes ngspice read every section of the file and all that they include, so a sky130
    logic session takes 7 to 10 s that way and 0.3 s with the section alone. Include paths are made
    absolute against the folder of the file that holds them, which also keeps ngspice from trying
    its working folder first, and nested .lib lines are expanded in place.
    """
    path = Path(os.path.abspath(path))
    lines = [f"* section {section} of {path}"]
    _expand(path, section, lines, [])
    return "\n".join(lines)


def _expand(path, section, lines, chain):
    if not path.is_file():
        reader = f"; read by section {chain[-1][1]} of {chain[-1][0]}" if chain else ""
        raise CellError(f"model library {path} does not exist{reader}")
    if (path.resolve(), section.lower()) in [(item.resolve(), name.lower()) for item, name in chain]:
        trail = " -> ".join(f"{item} {name}" for item, name in [*chain, (path, section)])
        raise CellError(f"section {section} of {path} reads itself through .lib lines: {trail}")
    chain = [*chain, (path, section)]

    for line in _section_lines(path, section):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword in (".include", ".inc", ".lib"):
            if len(words) < (3 if keyword == ".lib" else 2):
                raise CellError(f"section {section} of {path}: {line.strip()!r} names no file"
                                + (" and section" if keyword == ".lib" else ""))
            target = Path(os.path.normpath(path.parent / _path_word(words[1])))
            if keyword == ".lib":
                _expand(target, words[2], lines, chain)
                continue
            if not target.is_file():
                raise CellError(f"section {section} of {path} includes {target}, which does not exist")
            lines.append(f".include {target}")
        else:
            lines.append(line)


def osdi_files(kit):
    return [kits.kit_path(kit, relative) for relative in kit_cells(kit).osdi]


def spiceinit(kit):
    """The run folder's .spiceinit: one thread, the kit's settings and its OSDI models."""
    lines = ["set num_threads=1", *kit_cells(kit).settings]
    lines += [f"osdi '{path}'" for path in osdi_files(kit)]
    return "\n".join(lines) + "\n"


# files a deck reads

def _path_word(word):
    return word.strip("'\"")


# The kits' files never change while we run, so their text and the files each one reads are taken
# once a process; a deck's own files, the cell copy among them, are read every time, and so is any
# file under $PDK_ROOT outside the kits' own folders.
_kit_texts = {}
_kit_reads = {}
_kit_paths = {}


@functools.cache
def _kit_roots(pdk_root):
    """The kits' folders under pdk_root, by name and through links, each ending in a slash."""
    folders = [Path(pdk_root) / item.pdk for item in kits.KITS.values()]
    names = {str(folder) for folder in folders} | {os.path.realpath(folder) for folder in folders}
    return tuple(name.rstrip("/") + "/" for name in names)


def _in_kit(path):
    """Whether path lies in a kit's folder under $PDK_ROOT."""
    try:
        roots = _kit_roots(str(kits.pdk_root()))
    except KitError:
        return False
    return os.path.abspath(path).startswith(roots)


def _resolved(path):
    """path.resolve(), once a process for a file of a kit."""
    if path not in _kit_paths:
        if not _in_kit(path):
            return path.resolve()
        _kit_paths[path] = path.resolve()
    return _kit_paths[path]


def file_bytes(path):
    """The bytes of a file, once a process for a file of a kit."""
    path = Path(path)
    if not _in_kit(path):
        return path.read_bytes()
    key = _resolved(path)
    if key not in _kit_texts:
        _kit_texts[key] = path.read_bytes()
    return _kit_texts[key]


def _text(path):
    return file_bytes(path).decode(errors="replace")


def _section_lines(path, section):
    """Lines of the first .lib section of that name in a model library, without its .lib and .endl."""
    lines = None
    for line in _text(path).splitlines():
        words = line.split()
        keyword = words[0].lower() if words else ""
        if lines is None:
            if keyword == ".lib" and len(words) == 2 and words[1].lower() == section.lower():
                lines = []
        elif keyword == ".endl":
            return lines
        elif keyword == ".lib" and len(words) == 2:
            raise CellError(f"section {section} of {path} has no .endl before section {words[1]}")
        else:
            lines.append(line)
    if lines is None:
        raise CellError(f"{path} has no .lib section {section}")
    raise CellError(f"section {section} of {path} has no .endl")


def _read_lines(lines, folder):
    """(path, section or None) of each .include and .lib line, relative to folder."""
    found = []
    for line in lines:
        words = line.split()
        keyword = words[0].lower() if words else ""
        if keyword in (".include", ".inc") and len(words) >= 2:
            found.append((folder / _path_word(words[1]), None))
        elif keyword == ".lib" and len(words) >= 3:
            found.append((folder / _path_word(words[1]), words[2]))
    return found


def _reads(lines, folder, found, where):
    for path, section in _read_lines(lines, folder):
        _follow(path, section, found, where)


def _file_reads(path, section):
    """What a file, or one section of it, reads."""
    key = (_resolved(path), section.lower() if section else None)
    if key in _kit_reads:
        return _kit_reads[key]
    lines = _section_lines(path, section) if section else _text(path).splitlines()
    reads = _read_lines(lines, path.parent)
    if _in_kit(path):
        _kit_reads[key] = reads
    return reads


def _follow(path, section, found, where, text=True):
    # lexically, because a run folder named on the way need not exist yet
    path = Path(os.path.normpath(path))
    if path not in _kit_paths and not path.is_file():
        raise CellError(f"{where} reads {path}, which does not exist")
    key = (_resolved(path), section.lower() if section else None)
    if key in found:
        return
    found[key] = path
    if not text:
        return
    for target, part in _file_reads(path, section):
        _follow(target, part, found, path)


def deck_files(deck_text, spiceinit_text, folder):
    """Every file a deck reads: its .include and .lib lines, followed through the files they name
    (relative to the including file; a .lib line only through its own section), and the OSDI files
    of the run's .spiceinit, in the order met and each once."""
    found = {}
    folder = Path(folder)
    _reads(deck_text.splitlines(), folder, found, "the deck")
    for line in spiceinit_text.splitlines():
        words = line.split()
        if words and words[0].lower() == "osdi" and len(words) >= 2:
            _follow(folder / _path_word(words[1]), None, found, ".spiceinit", text=False)
    paths = []
    for path in found.values():
        path = _resolved(path)
        if path not in paths:
            paths.append(path)
    return paths

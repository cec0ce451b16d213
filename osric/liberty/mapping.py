"""Yosys mapping and OpenSTA link of the libraries we write."""

import json
import os
import re
import shutil
import subprocess
import tempfile
from collections import Counter
from pathlib import Path

from ..kits import KitError
from .header import HeaderError, library_cells

TOOL_TIMEOUT_S = 120
# yosys-abc echoes Yosys's "source TMPDIR/.../abc.script" through readline. Where TERM is unset,
# empty or dumb, readline scrolls a line wider than the terminal (80 columns) sideways, and Yosys
# waits for ever on ABC's output (a TMPDIR of 36 characters or more did it with Yosys 0.69). The
# tools get a dumb terminal whatever the caller has, twice PATH_MAX (4096) wide, a width that
# readline takes from COLUMNS when it writes to a pipe.
TOOL_TERMINAL = {"TERM": "dumb", "COLUMNS": "8192"}

COMPLAINT = re.compile(r"^(ABC: )?\s*(Warning|ERROR|Error)\b")
# ABC gives its reason for refusing a library on a line of its own, without Warning or ERROR, so
# lines that say something cannot be done go into the message too.
REASON = re.compile(r"\bcannot\b|using cached merged SCL")
# ABC notes this of every design without latches, which says nothing about the library
HARMLESS = "network is combinational"

INSTANCE = re.compile(r"osric instance (\S+) (\S+)")
COUNT = re.compile(r"osric instances (\d+)")


class MappingError(KitError):
    pass


# library cells

def cell_names(library):
    """The cell names of a Liberty file; a file that does not parse fails as a MappingError."""
    try:
        return library_cells(library)
    except HeaderError as error:
        raise MappingError(str(error)) from None


# tool runs

def tool_environment(scratch):
    """The caller's environment with a TMPDIR of the run's own and the terminal that the tools get."""
    return {**os.environ, "TMPDIR": str(scratch), **TOOL_TERMINAL}


def run_tool(command, folder, log_name):
    """(exit status, log) of command run in folder; the log is also kept as folder/log_name."""
    if shutil.which(command[0]) is None:
        raise MappingError(f"{command[0]} is not on PATH")
    log = Path(folder) / log_name
    # Yosys keeps converted libraries in TMPDIR by path and whole-second mtime, and would map a
    # rewritten library at the same path from its old copy, so each run gets a fresh TMPDIR.
    # absolute, because the tools run in folder and would take a relative TMPDIR from there
    with tempfile.TemporaryDirectory(dir=Path(folder).resolve(), prefix="tmp-") as scratch:
        try:
            result = subprocess.run(command, cwd=folder, stdin=subprocess.DEVNULL, stdout=subprocess.PIPE,
                                    stderr=subprocess.STDOUT, text=True, timeout=TOOL_TIMEOUT_S,
                                    env=tool_environment(scratch))
        except subprocess.TimeoutExpired:
            raise MappingError(f"{command[0]} did not finish {command[-1]} within {TOOL_TIMEOUT_S} s") from None
    log.write_text(result.stdout)
    return result.returncode, result.stdout


def complaints(log):
    """Warning, error and reason lines of a log, errors and reasons first."""
    found = [line.strip() for line in log.splitlines()
             if (COMPLAINT.match(line) or REASON.search(line)) and HARMLESS not in line]
    return sorted(found, key=lambda line: "Warning" in line)


def _prepare(library, verilog, folder):
    library, verilog, folder = Path(library).resolve(), Path(verilog).resolve(), Path(folder)
    for path, what in ((library, "Liberty"), (verilog, "Verilog")):
        if not path.is_file():
            raise MappingError(f"{path}: no such {what} file")
    folder.mkdir(parents=True, exist_ok=True)
    return library, verilog, folder


# mapping

def netlist_cells(netlist, top, cells):
    """{cell type: count} of the mapped netlist, a dict as Yosys writes it in JSON.

    The cells of every module that is not a library cell are counted, so that a submodule left
    unflattened is seen too. Any type but a library cell, a submodule included, is foreign.
    """
    modules = netlist.get("modules")
    if not isinstance(modules, dict) or top not in modules:
        raise MappingError(f"mapped netlist has no module {top}")
    cells = set(cells)
    counts = Counter()
    for name, module in modules.items():
        if name in cells:
            continue
        for instance, cell in module.get("cells", {}).items():
            kind = cell.get("type")
            if not isinstance(kind, str):
                raise MappingError(f"mapped netlist: instance {instance} of {name} has no cell type")
            counts[kind] += 1
    internal = sorted(kind for kind in counts if kind.startswith("$"))
    if internal:
        raise MappingError(f"mapped netlist holds Yosys internal cells: {', '.join(internal)}")
    foreign = sorted(set(counts) - cells)
    if foreign:
        raise MappingError(f"mapped netlist holds cells the library does not define: {', '.join(foreign)}")
    if not counts:
        raise MappingError(f"mapped netlist of {top} holds no cell")
    return dict(sorted(counts.items()))


def map_design(library, verilog, top, folder):
    """{cell type: count} of the design top of verilog, mapped by Yosys and ABC onto library."""
    library, verilog, folder = _prepare(library, verilog, folder)
    cells = cell_names(library)
    netlist = folder / f"{top}.json"
    netlist.unlink(missing_ok=True)
    script = folder / f"{top}.ys"
    script.write_text("\n".join([
        f'read_verilog "{verilog}"',
        f'read_liberty -lib "{library}"',
        f"synth -top {top}",
        f'abc -liberty "{library}"',
        "opt_clean",
        f'write_json "{netlist.resolve()}"',
    ]) + "\n")

    log_name = f"{top}.yosys.log"
    status, log = run_tool(["yosys", "-s", script.name], folder, log_name)
    found = complaints(log)
    if status != 0:
        reason = f": {'; '.join(found[:4])}" if found else ""
        raise MappingError(f"yosys exited {status} mapping {top} onto {library}{reason} (see {folder / log_name})")
    if found:
        raise MappingError(f"yosys mapping {top} onto {library}: {'; '.join(found[:4])}")
    try:
        data = json.loads(netlist.read_text())
    except FileNotFoundError:
        raise MappingError(f"yosys wrote no netlist {netlist}") from None
    except json.JSONDecodeError as error:
        raise MappingError(f"{netlist}: not JSON ({error})") from None
    return netlist_cells(data, top, cells)


# link

LINK_SCRIPT = """read_liberty {{{library}}}
read_verilog {{{verilog}}}
link_design {top}
puts "osric instances [llength [get_cells -hierarchical *]]"
foreach instance [get_cells -hierarchical *] {{
  puts "osric instance [get_full_name $instance] [get_property $instance ref_name]"
}}
puts "osric done"
"""


def parse_link(log, source):
    """{instance: cell} from the link script's output; any other line is refused."""
    linked, count, done = {}, None, False
    for line in log.splitlines():
        line = line.strip()
        if not line:
            continue
        if done:
            raise MappingError(f"{source}: OpenSTA line after the end: {line!r}")
        if COMPLAINT.match(line):
            raise MappingError(f"{source}: {line}")
        instance = INSTANCE.fullmatch(line)
        total = COUNT.fullmatch(line)
        if instance:
            if instance[1] in linked:
                raise MappingError(f"{source}: instance {instance[1]} is listed twice")
            linked[instance[1]] = instance[2]
        elif total and count is None:
            count = int(total[1])
        elif line == "osric done":
            done = True
        else:
            raise MappingError(f"{source}: OpenSTA line {line!r} cannot be read")
    if not done:
        raise MappingError(f"{source}: OpenSTA stopped before the end of the script")
    if count is None or count != len(linked):
        raise MappingError(f"{source}: OpenSTA counted {count} instances and listed {len(linked)}")
    if not linked:
        raise MappingError(f"{source}: the linked netlist holds no instance")
    return linked


def link_netlist(library, verilog, top, folder):
    """{instance: cell} of the netlist top of verilog, linked by OpenSTA with library alone."""
    library, verilog, folder = _prepare(library, verilog, folder)
    script = folder / f"{top}.tcl"
    script.write_text(LINK_SCRIPT.format(library=library, verilog=verilog, top=top))
    status, log = run_tool(["sta", "-no_init", "-no_splash", "-exit", script.name], folder, f"{top}.sta.log")
    source = folder / f"{top}.sta.log"
    if status != 0:
        found = complaints(log)
        reason = f": {found[0]}" if found else ""
        raise MappingError(f"sta exited {status} linking {top} with {library}{reason} (see {source})")
    return parse_link(log, source)


def link_coverage(cells, linked):
    """(library cells no instance uses, instance cells the library does not define), both sorted."""
    used = set(linked.values())
    return sorted(set(cells) - used), sorted(used - set(cells))

"""SPEF of one RC tree and the Verilog netlist that links it in OpenSTA."""

import math
import re
from dataclasses import dataclass, field
from pathlib import Path

from . import __version__
from .kits import kit

C_UNIT = "*C_UNIT 1 FF"
HEADER = (
    '*SPEF "IEEE 1481-1998"',
    '*DESIGN "{design}"',
    '*DATE "undated"',
    '*VENDOR "osric"',
    '*PROGRAM "osric"',
    f'*VERSION "{__version__}"',
    '*DESIGN_FLOW "PIN_CAP NONE"',
    "*DIVIDER /",
    "*DELIMITER :",
    "*BUS_DELIMITER [ ]",
    "*T_UNIT 1 PS",
    C_UNIT,
    "*R_UNIT 1 KOHM",
    "*L_UNIT 1 HENRY",
)

# cell pins, the same in both kits' Liberty
BUFFER_PINS = ("A", "X")
INVERTER_PINS = ("A", "Y")

DRIVER = "driver"
INPUT_PORT = "drive_in"
IDENTIFIER = re.compile(r"[A-Za-z][A-Za-z0-9_]*\Z")
VERILOG_KEYWORDS = frozenset("""
    always and assign automatic begin buf bufif0 bufif1 case casex casez cell cmos config deassign
    default defparam design disable edge else end endcase endconfig endfunction endgenerate
    endmodule endprimitive endspecify endtable endtask event for force forever fork function
    generate genvar highz0 highz1 if ifnone incdir include initial inout input instance integer
    join large liblist library localparam macromodule medium module nand negedge nmos nor
    noshowcancelled not notif0 notif1 or output parameter pmos posedge primitive pull0 pull1
    pulldown pullup pulsestyle_ondetect pulsestyle_onevent rcmos real realtime reg release repeat
    rnmos rpmos rtran rtranif0 rtranif1 scalared showcancelled signed small specify specparam
    strong0 strong1 supply0 supply1 table task time tran tranif0 tranif1 tri tri0 tri1 triand
    trior trireg unsigned use uwire vectored wait wand weak0 weak1 while wire wor xnor xor
""".split())


class SpefError(ValueError):
    pass


@dataclass(frozen=True)
class Driver:
    cell: str
    pin: str                # related input pin, on drive_in
    output: str             # output pin, on the net
    side: dict = field(default_factory=dict)    # side input pin -> 0 or 1


def buffer_driver(kit_name):
    """The wire bench's driver: the kit buffer from A to X with no side inputs."""
    return Driver(kit(kit_name).buffer, BUFFER_PINS[0], BUFFER_PINS[1], {})


def receiver(label):
    return f"receiver_{label}"


def output_port(label):
    return f"out_{label}"


def side_port(pin):
    return f"side_{pin}"


def receiver_pin(label):
    """A receiver's input pin as OpenSTA names it in a flat design."""
    return f"{receiver(label)}/{INVERTER_PINS[0]}"


def driver_pin(driver=None):
    """The driver's output pin as OpenSTA names it in a flat design."""
    return f"{DRIVER}/{driver.output if driver else BUFFER_PINS[1]}"


def driver_input(driver=None):
    """The driver's related input pin as OpenSTA names it in a flat design."""
    return f"{DRIVER}/{driver.pin if driver else BUFFER_PINS[0]}"


def _plain(name):
    return isinstance(name, str) and IDENTIFIER.match(name) and name not in VERILOG_KEYWORDS


def _check_driver(driver, where):
    pins = [driver.pin, driver.output, *driver.side]
    for name in [driver.cell, *pins]:
        if not _plain(name):
            raise SpefError(f"{where}: driver {name!r} is not a plain Verilog and SPEF identifier")
    twice = sorted({pin for pin in pins if pins.count(pin) > 1})
    if twice:
        raise SpefError(f"{where}: driver pin {twice[0]} of {driver.cell} is named twice")
    for pin, level in driver.side.items():
        if not isinstance(level, int) or level not in (0, 1):
            raise SpefError(f"{where}: side input {driver.cell}/{pin} is held at {level!r}, not 0 or 1")


def _check_names(tree, driver, design):
    where = f"net {tree.name!r}"
    for name in [tree.name, *tree.sinks]:
        if not _plain(name):
            raise SpefError(f"{where}: {name!r} is not a plain Verilog and SPEF identifier")
    if design is not None and not _plain(design):
        raise SpefError(f"{where}: design {design!r} is not a plain Verilog and SPEF identifier")
    _check_driver(driver, where)
    names = [tree.name, DRIVER, INPUT_PORT] + [side_port(pin) for pin in driver.side]
    for label in tree.sinks:
        names += [receiver(label), output_port(label)]
    clash = sorted({name for name in names if names.count(name) > 1})
    if clash:
        raise SpefError(f"{where}: name {clash[0]!r} would be used twice in the netlist")
    nodes = list(tree.sinks.values())
    shared = sorted({node for node in nodes if nodes.count(node) > 1})
    if shared:
        raise SpefError(f"{where}: two sinks sit on node {shared[0]!r}, which can hold one receiver pin")


def _number(tree, value):
    value = float(value)
    if not math.isfinite(value):
        raise SpefError(f"net {tree.name!r}: non-finite value {value!r}")
    return repr(value)


def node_names(tree, driver=None):
    """SPEF name of every tree node: the driver pin, the receiver pins and numbered internal nodes."""
    names = {tree.root: f"{DRIVER}:{driver.output if driver else BUFFER_PINS[1]}"}
    for label, node in tree.sinks.items():
        names[node] = f"{receiver(label)}:{INVERTER_PINS[0]}"
    index = 0
    for node in tree.capacitance:
        if node not in names:
            index += 1
            names[node] = f"{tree.name}:{index}"
    return names


def spef_text(tree, kit_name, driver=None, design=None):
    """SPEF of the tree, driven by driver (the kit buffer when None) in the design (the net's name)."""
    cells = kit(kit_name)
    driver = driver or buffer_driver(kit_name)
    _check_names(tree, driver, design)
    names = node_names(tree, driver)
    lines = [line.format(design=design or tree.name) for line in HEADER]

    # SPEF internal nodes are numbered, so the tree's own names go into comments
    lines += ["", f"// internal nodes of {tree.name}"]
    lines += [f"// {names[node]} {node}" for node in tree.capacitance
              if names[node].startswith(f"{tree.name}:")]

    lines += ["", f"*D_NET {tree.name} {_number(tree, tree.total_capacitance)}", "*CONN"]
    lines.append(f"*I {names[tree.root]} O *D {driver.cell}")
    for node in tree.sinks.values():
        lines.append(f"*I {names[node]} I *D {cells.inverter}")

    lines.append("*CAP")
    entries = [(node, value) for node, value in tree.capacitance.items() if value != 0]
    for index, (node, value) in enumerate(entries, 1):
        lines.append(f"{index} {names[node]} {_number(tree, value)}")

    lines.append("*RES")
    for index, (a, b, value) in enumerate(tree.resistors, 1):
        lines.append(f"{index} {names[a]} {names[b]} {_number(tree, value)}")
    lines.append("*END")
    return "\n".join(lines) + "\n"


def verilog_text(tree, kit_name, driver=None, design=None):
    """Netlist of the driver, the net and a receiver at every sink, as module design (the net's name)."""
    cells = kit(kit_name)
    driver = driver or buffer_driver(kit_name)
    _check_names(tree, driver, design)
    net = tree.name
    sides = [side_port(pin) for pin in driver.side]
    ports = [INPUT_PORT, *sides] + [output_port(label) for label in tree.sinks]
    inverter_in, inverter_out = INVERTER_PINS
    lines = [
        f"// Net {net} on {kit_name}, driven by {driver.cell} with {cells.inverter} at every sink",
        f"module {design or net} ({', '.join(ports)});",
        f"  input {INPUT_PORT};",
    ]
    lines += [f"  input {port};" for port in sides]
    lines += [f"  output {output_port(label)};" for label in tree.sinks]
    connections = [f".{driver.pin}({INPUT_PORT})"]
    connections += [f".{pin}({side_port(pin)})" for pin in driver.side]
    connections.append(f".{driver.output}({net})")
    lines += [
        f"  wire {net};",
        "",
        f"  {driver.cell} {DRIVER} ({', '.join(connections)});",
    ]
    for label in tree.sinks:
        lines.append(f"  {cells.inverter} {receiver(label)} "
                     f"(.{inverter_in}({net}), .{inverter_out}({output_port(label)}));")
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


def write_net(tree, kit_name, folder, driver=None, design=None):
    """Write DESIGN.spef and DESIGN.v into folder (NAME.spef and NAME.v without a design); returns both paths."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    name = design or tree.name
    spef = folder / f"{name}.spef"
    verilog = folder / f"{name}.v"
    spef.write_text(spef_text(tree, kit_name, driver, design))
    verilog.write_text(verilog_text(tree, kit_name, driver, design))
    return spef, verilog

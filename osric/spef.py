"""SPEF of one RC tree and the Verilog netlist that links it in OpenSTA."""

import math
import re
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


def receiver(label):
    return f"receiver_{label}"


def output_port(label):
    return f"out_{label}"


def receiver_pin(label):
    """A receiver's input pin as OpenSTA names it in a flat design."""
    return f"{receiver(label)}/{INVERTER_PINS[0]}"


def driver_pin():
    """The driver's output pin as OpenSTA names it in a flat design."""
    return f"{DRIVER}/{BUFFER_PINS[1]}"


def _check_names(tree):
    where = f"net {tree.name!r}"
    for name in [tree.name, *tree.sinks]:
        if not IDENTIFIER.match(name) or name in VERILOG_KEYWORDS:
            raise SpefError(f"{where}: {name!r} is not a plain Verilog and SPEF identifier")
    names = [tree.name, DRIVER, INPUT_PORT]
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


def node_names(tree):
    """SPEF name of every tree node: the driver pin, the receiver pins and numbered internal nodes."""
    names = {tree.root: f"{DRIVER}:{BUFFER_PINS[1]}"}
    for label, node in tree.sinks.items():
        names[node] = f"{receiver(label)}:{INVERTER_PINS[0]}"
    index = 0
    for node in tree.capacitance:
        if node not in names:
            index += 1
            names[node] = f"{tree.name}:{index}"
    return names


def spef_text(tree, kit_name):
    _check_names(tree)
    cells = kit(kit_name)
    names = node_names(tree)
    lines = [line.format(design=tree.name) for line in HEADER]

    # SPEF internal nodes are numbered, so the tree's own names go into comments
    lines += ["", f"// internal nodes of {tree.name}"]
    lines += [f"// {names[node]} {node}" for node in tree.capacitance
              if names[node].startswith(f"{tree.name}:")]

    lines += ["", f"*D_NET {tree.name} {_number(tree, tree.total_capacitance)}", "*CONN"]
    lines.append(f"*I {names[tree.root]} O *D {cells.buffer}")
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


def verilog_text(tree, kit_name):
    _check_names(tree)
    cells = kit(kit_name)
    net = tree.name
    ports = [INPUT_PORT] + [output_port(label) for label in tree.sinks]
    a, x = BUFFER_PINS
    inverter_in, inverter_out = INVERTER_PINS
    lines = [
        f"// Net {net} on {kit_name}, driven by {cells.buffer} with {cells.inverter} at every sink",
        f"module {net} ({', '.join(ports)});",
        f"  input {INPUT_PORT};",
    ]
    lines += [f"  output {output_port(label)};" for label in tree.sinks]
    lines += [
        f"  wire {net};",
        "",
        f"  {cells.buffer} {DRIVER} (.{a}({INPUT_PORT}), .{x}({net}));",
    ]
    for label in tree.sinks:
        lines.append(f"  {cells.inverter} {receiver(label)} "
                     f"(.{inverter_in}({net}), .{inverter_out}({output_port(label)}));")
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


def write_net(tree, kit_name, folder):
    """Write NAME.spef and NAME.v into folder; returns both paths."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    spef = folder / f"{tree.name}.spef"
    verilog = folder / f"{tree.name}.v"
    spef.write_text(spef_text(tree, kit_name))
    verilog.write_text(verilog_text(tree, kit_name))
    return spef, verilog

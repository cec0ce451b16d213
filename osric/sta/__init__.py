"""OpenSTA read-back of the wire bench SPEF, and the figures made from it."""

import math
import re
import shutil
import subprocess
import time
from dataclasses import dataclass, replace
from pathlib import Path

import jinja2

from .. import elmore, spef
from ..kits import kit, kit_path

STA_TIMEOUT_S = 600
SCRIPT = "readback.tcl"
LOG = "readback.log"
MARKER = re.compile(r"^osric (\S+)(?: (.*))?$")
NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")
COMPLAINT = re.compile(r"^(Warning|Error)\b")


class StaError(RuntimeError):
    pass


@dataclass(frozen=True)
class Readback:
    wire_cap_ff: float
    warnings: tuple         # OpenSTA's Warning and Error lines while this net was read
    elmore_ps: dict = None  # receiver pin -> (rise, fall) Elmore delay from the driver pin


@dataclass(frozen=True)
class ReadbackRun:
    nets: dict              # net name -> Readback
    warnings: tuple         # Warning and Error lines outside any net (the Liberty read)
    seconds: float
    log: Path


@dataclass(frozen=True)
class Worst:
    value: float
    net: str


# templates

def _tcl_word(value):
    text = str(value)
    if re.search(r"[{}\\\n]", text):
        raise StaError(f"{text!r} cannot be quoted for Tcl")
    return "{" + text + "}"


_templates = jinja2.Environment(
    loader=jinja2.PackageLoader("osric.sta", "templates"),
    undefined=jinja2.StrictUndefined,
    keep_trailing_newline=True,
    trim_blocks=True,
    lstrip_blocks=True,
)
_templates.filters["tcl"] = _tcl_word


def render(template, **values):
    return _templates.get_template(template).render(**values)


# report

def parse_report(text, nets, source):
    """Wire capacitance and complaints per net from a read-back log; every net must be there."""
    found, complaints, outside, delays = {}, {}, [], {}
    annotation, current, done = {}, None, False
    for raw in text.splitlines():
        line = raw.rstrip()
        if COMPLAINT.match(line.strip()):
            (complaints[current] if current else outside).append(line.strip())
            continue
        match = MARKER.match(line.strip())
        if not match:
            if current in annotation:
                annotation[current].append(line)
            continue
        key, rest = match.group(1), (match.group(2) or "").strip()
        if key == "net":
            current = rest
            complaints.setdefault(current, [])
        elif key == "cap":
            words = rest.split()
            if len(words) != 2 or words[0] != current:
                raise StaError(f"{source}: garbled marker line {line.strip()!r}")
            if not NUMBER.match(words[1]) or not math.isfinite(float(words[1])):
                raise StaError(f"{source}: net {current}: wire capacitance {words[1]!r} is not a number")
            if current in found:
                raise StaError(f"{source}: net {current}: two capacitance lines")
            found[current] = float(words[1])
        elif key == "elmore":
            words = rest.split()
            if len(words) != 4 or words[0] != current:
                raise StaError(f"{source}: garbled marker line {line.strip()!r}")
            if not all(NUMBER.match(value) and math.isfinite(float(value)) for value in words[2:]):
                raise StaError(f"{source}: net {current}: Elmore delays {' '.join(words[2:])!r} are not numbers")
            delays.setdefault(current, {})[words[1]] = (float(words[2]), float(words[3]))
        elif key == "annotation" and rest == current:
            annotation[current] = []
        elif key == "end" and rest == current:
            current = None
        elif key == "done":
            done = True
        elif key != "liberty":
            raise StaError(f"{source}: garbled marker line {line.strip()!r}")

    result = {}
    for net in nets:
        if net not in found:
            raise StaError(f"{source}: no wire capacitance line for net {net}")
        _check_annotation(annotation.get(net), net, source)
        if net not in delays:
            raise StaError(f"{source}: no Elmore delay lines for net {net}")
        result[net] = Readback(found[net], tuple(complaints.get(net, ())), delays[net])
    if not done:
        raise StaError(f"{source}: the report stops before its end")
    return result, tuple(outside)


def _check_annotation(lines, net, source):
    # An unannotated driver falls back to the Liberty's wire load model, which gives a plausible
    # wire capacitance, so the driver must be missing from both lists of the annotation report.
    if lines is None:
        raise StaError(f"{source}: no parasitic annotation report for net {net}")
    counts = [line for line in lines if re.match(r"\s*Found \d+ (partially )?unannotated drivers", line)]
    if len(counts) != 2:
        raise StaError(f"{source}: net {net}: unparsed parasitic annotation report")
    if any(line.strip() == spef.driver_pin() for line in lines):
        raise StaError(f"{source}: net {net}: OpenSTA holds no full parasitic network on "
                       f"{spef.driver_pin()}")


# run

def readback(kit_name, trees, folder, liberty=None):
    """Write every tree's SPEF and netlist into folder and read them back in one sta run.

    liberty replaces the kit's typical Liberty, for a library with other units.
    """
    cells = kit(kit_name)
    liberty = Path(liberty) if liberty else kit_path(kit_name, cells.liberty)
    if not liberty.exists():
        raise StaError(f"{liberty}: no such Liberty file")
    trees = list(trees)
    if not trees:
        raise StaError(f"kit {kit_name}: no net to read back")
    names = [tree.name for tree in trees]
    twice = sorted({name for name in names if names.count(name) > 1})
    if twice:
        raise StaError(f"kit {kit_name}: net {twice[0]} is given twice")
    if shutil.which("sta") is None:
        raise StaError("sta (OpenSTA) is not on PATH")

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for name in (SCRIPT, LOG):
        (folder / name).unlink(missing_ok=True)
    for tree in trees:
        spef.write_net(tree, kit_name, folder)
    script = folder / SCRIPT
    receivers = [(tree.name, [spef.receiver_pin(label) for label in tree.sinks])
                 for tree in trees]
    script.write_text(render("readback.tcl.j2", kit=kit_name, liberty=liberty.resolve(), nets=receivers,
                             driver=spef.driver_pin()))

    log = folder / LOG
    command = ["sta", "-no_init", "-no_splash", "-threads", "1", "-exit", SCRIPT]
    started = time.perf_counter()
    try:
        result = subprocess.run(command, cwd=folder, stdin=subprocess.DEVNULL, stdout=subprocess.PIPE,
                                stderr=subprocess.STDOUT, text=True, timeout=STA_TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise StaError(f"sta did not finish {script} within {STA_TIMEOUT_S} s") from None
    seconds = time.perf_counter() - started
    log.write_text(result.stdout)

    if result.returncode != 0:
        lines = [line.strip() for line in result.stdout.splitlines() if line.strip()]
        begun = [line.split()[2] for line in lines if line.startswith("osric net ") and len(line.split()) == 3]
        reason = [line for line in lines if COMPLAINT.match(line)] or lines
        where = f" at net {begun[-1]}" if begun else " before the first net"
        last = f": {reason[-1]}" if reason else ""
        raise StaError(f"sta exited with {result.returncode} on {script}{where}{last} (see {log})")
    nets, outside = parse_report(result.stdout, names, str(log))
    return ReadbackRun(nets, outside, seconds, log)


# figures

def spef_cap_rel_err(trees, nets):
    """Worst |OpenSTA wire capacitance - tree total| / tree total over the nets, and its net."""
    worst = None
    for tree in trees:
        if tree.name not in nets:
            raise StaError(f"net {tree.name}: no OpenSTA read-back")
        total = tree.total_capacitance
        if not total > 0:
            raise StaError(f"net {tree.name}: total capacitance {total} fF leaves no relative error")
        error = abs(nets[tree.name].wire_cap_ff - total) / total
        if worst is None or error > worst.value:
            worst = Worst(error, tree.name)
    if worst is None:
        raise StaError("no net to judge")
    return worst


def receiver_pin_caps(kit_name, liberty=None):
    """Rise and fall input capacitance of the kit's receiver inverter in fF, as OpenSTA loads a
    sink with them for a late (max) delay: the top of the edge's range where the Liberty gives one.
    """
    from liberty.parser import parse_liberty

    cells = kit(kit_name)
    liberty = Path(liberty) if liberty else kit_path(kit_name, cells.liberty)
    try:
        text = liberty.read_text()
    except FileNotFoundError:
        raise StaError(f"{liberty}: no such Liberty file") from None
    unit = re.search(r'capacitive_load_unit\s*\(\s*([0-9.eE+-]+)\s*,\s*"?(\w+)"?\s*\)', text)
    scales = {"ff": 1.0, "pf": 1000.0}
    if not unit or unit.group(2).lower() not in scales:
        raise StaError(f"{liberty}: no capacitive_load_unit in ff or pf")
    scale = float(unit.group(1)) * scales[unit.group(2).lower()]

    # cut the inverter's cell group out, because the whole library takes long to parse
    start = re.search(rf'^\s*cell\s*\(\s*"?{re.escape(cells.inverter)}"?\s*\)', text, flags=re.MULTILINE)
    if not start:
        raise StaError(f"{liberty}: no cell {cells.inverter}")
    depth, index = 0, text.index("{", start.end())
    for index in range(index, len(text)):
        depth += {"{": 1, "}": -1}.get(text[index], 0)
        if depth == 0:
            break
    try:
        library = parse_liberty("library (cut) {\n" + text[start.start():index + 1] + "\n}\n")
        pins = [pin for pin in library.get_groups("cell")[0].get_groups("pin")
                if str(pin.args[0]).strip('"') == spef.INVERTER_PINS[0]]
    except Exception as error:
        raise StaError(f"{liberty}: cell {cells.inverter} does not parse ({type(error).__name__}: {error})") from None
    if len(pins) != 1:
        raise StaError(f"{liberty}: cell {cells.inverter} has no single pin {spef.INVERTER_PINS[0]}")
    pin = pins[0]
    found = []
    for edge in ("rise", "fall"):
        value = pin.get(f"{edge}_capacitance_range")
        value = max(value) if value else pin.get(f"{edge}_capacitance", pin.get("capacitance"))
        if value is None:
            raise StaError(f"{liberty}: pin {cells.inverter}/{spef.INVERTER_PINS[0]} has no {edge} capacitance")
        found.append(float(value) * scale)
    return tuple(found)


def spef_elmore_rel_err(trees, nets, pin_caps):
    """Worst relative difference between OpenSTA's Elmore delays and our tree walk, and its net.

    OpenSTA loads each sink with the receiver's input capacitance of the edge (pin_caps, rise and
    fall in fF), so each edge is compared with our walk under the same load.
    """
    worst = None
    for tree in trees:
        if tree.name not in nets:
            raise StaError(f"net {tree.name}: no OpenSTA read-back")
        readback = nets[tree.name]
        ours = []
        for pin_cap in pin_caps:
            loaded = dict(tree.capacitance)
            for node in tree.sinks.values():
                loaded[node] += pin_cap
            walk = elmore.elmore(replace(tree, capacitance=loaded))
            ours.append({label: walk[node] for label, node in tree.sinks.items()})
        for label in tree.sinks:
            pin = spef.receiver_pin(label)
            if pin not in (readback.elmore_ps or {}):
                raise StaError(f"net {tree.name}: no OpenSTA Elmore delay to {pin}")
            for theirs, mine in zip(readback.elmore_ps[pin], (ours[0][label], ours[1][label])):
                error = abs(theirs - mine) / mine
                if worst is None or error > worst.value:
                    worst = Worst(error, tree.name)
    if worst is None:
        raise StaError("no net to judge")
    return worst


def spef_warnings(run):
    """OpenSTA's Warning and Error lines in a read-back, every net and the Liberty read together."""
    return len(run.warnings) + sum(len(item.warnings) for item in run.nets.values())

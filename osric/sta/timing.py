"""OpenSTA's timing of one stage: report_checks to every sink and report_dcalc of the driver."""

import math
import re
import shutil
import signal
import subprocess
import tempfile
import time
from dataclasses import dataclass
from pathlib import Path

from .. import spef
from ..liberty.header import HeaderError, read_library_header
from ..liberty.mapping import tool_environment
from ..spef import Driver
from . import STA_TIMEOUT_S, StaError, render

__all__ = ["Driver", "write_stage", "delay_calculators", "check_stage", "dcalc_stage", "fallen_back"]

EDGES = ("rise", "fall")
EDGE_MARKS = {"^": "rise", "v": "fall"}
# six decimals of a ps figure, so a change in the fourth significant digit of 0.01 ps still shows
DIGITS = 6
NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*\Z")
NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?\Z")
MARKER = re.compile(r"osric (\w+)(?: (.*))?\Z")
COMPLAINT = re.compile(r"(Warning|Error)\b")
PATH_LINE = re.compile(r"(?P<numbers>.*?)\s*(?P<edge>[\^v])\s+(?P<description>\S.*)\Z")

_calculators = None


@dataclass(frozen=True)
class Failure:
    status: int             # exit status; a crash counts as 128 + signal, as a shell reports it
    line: str               # the last Error line of the log, or the signal


@dataclass(frozen=True)
class SinkTiming:
    cell_delay_ps: float    # at the driver's output pin
    wire_delay_ps: float    # driver output to the receiver's input pin
    arrival_ps: float       # at the receiver's input pin, from 0 at drive_in
    slew_ps: float          # at the receiver's input pin
    printed: tuple          # those four numbers as sta printed them


@dataclass(frozen=True)
class StageCheck:
    stage: str
    calculator: str
    timings: dict           # (transition ps, sink edge, sink) -> SinkTiming; empty after a failure
    failure: Failure
    warnings: tuple
    seconds: float
    log: Path

    @property
    def failed(self):
        return self.failure is not None

    @property
    def message(self):
        if not self.failed:
            return ""
        return f"sta exited {self.failure.status} under {self.calculator}: {self.failure.line}"

    def sink(self, transition_ps, edge, sink):
        try:
            return self.timings[(transition_ps, edge, sink)]
        except KeyError:
            raise StaError(f"stage {self.stage} under {self.calculator}: no {edge} timing of {sink} "
                           f"at {transition_ps} ps" + (f" ({self.message})" if self.failed else "")) from None

    def numbers(self, edge):
        """The printed numbers of one sink edge, (transition ps, sink) -> strings."""
        if self.failed:
            raise StaError(f"stage {self.stage}: {self.message}, so it has no numbers")
        return {(transition, sink): timing.printed for (transition, key, sink), timing in self.timings.items()
                if key == edge}


@dataclass(frozen=True)
class Breakdown:
    when: str               # the arc set's condition as OpenSTA writes it, "" for none
    input_edge: str
    edge: str               # at the driver's output
    transition_ps: float    # as given
    table_transition_ps: float  # the input transition the tables were read at
    load_ff: float          # the capacitance the tables were read at
    pi_c2_ff: float         # Pi model and effective capacitance, None where the calculator has none
    pi_rpi_kohm: float
    pi_c1_ff: float
    ceff_ff: float
    table_delay_ps: float
    delay_ps: float
    table_slew_ps: float
    slew_ps: float
    driver_slew_ps: float   # the driver waveform's slew, where the calculator prints it

    def summary(self):
        parts = []
        if self.ceff_ff is not None:
            parts.append(f"Pi C2={self.pi_c2_ff:.4g} fF Rpi={self.pi_rpi_kohm:.4g} kOhm C1={self.pi_c1_ff:.4g} fF "
                         f"Ceff={self.ceff_ff:.4g} fF")
        elif self.load_ff is not None:
            parts.append(f"load {self.load_ff:.4g} fF")
        if self.table_delay_ps is not None:
            parts.append(f"table {self.table_delay_ps:.4g} ps")
        parts.append(f"delay {self.delay_ps:.4g} ps, slew {self.slew_ps:.4g} ps")
        if self.driver_slew_ps is not None:
            parts.append(f"driver slew {self.driver_slew_ps:.4g} ps")
        return ", ".join(parts)


@dataclass(frozen=True)
class StageDcalc:
    stage: str
    calculator: str
    arcs: tuple             # Breakdown of every arc that case analysis leaves enabled
    failure: Failure
    warnings: tuple
    seconds: float
    log: Path

    @property
    def failed(self):
        return self.failure is not None

    @property
    def note(self):
        return f"report_dcalc exited {self.failure.status} under {self.calculator}" if self.failed else ""

    def breakdown(self, transition_ps, edge):
        if self.failed:
            raise StaError(f"stage {self.stage}: {self.note}, so it has no breakdown")
        found = [arc for arc in self.arcs if arc.transition_ps == transition_ps and arc.edge == edge]
        if len(found) != 1:
            conditions = ", ".join(repr(arc.when) for arc in found) or "none"
            raise StaError(f"stage {self.stage} under {self.calculator}: {len(found)} enabled {edge} arcs at "
                           f"{transition_ps} ps (when {conditions}), not one")
        return found[0]

    def summary(self, transition_ps, edge):
        """A line for the findings; the note where report_dcalc failed."""
        return self.note if self.failed else self.breakdown(transition_ps, edge).summary()


@dataclass(frozen=True)
class LibertyUnits:
    time_ps: float
    capacitance_ff: float
    resistance_kohm: float


# stage files

def write_stage(tree, kit_name, driver, folder, stage):
    """Write STAGE.spef and STAGE.v into folder; returns both paths."""
    return spef.write_net(tree, kit_name, folder, driver, stage)


def liberty_units(path):
    """Time, capacitance and resistance units of a Liberty file, from its library header."""
    try:
        header = read_library_header(path)
    except HeaderError as error:
        raise StaError(str(error)) from None

    def scaled(value):
        return float(f"{value:.12g}")

    return LibertyUnits(time_ps=scaled(header.units["time_unit"].si / 1e-12),
                        capacitance_ff=scaled(header.capacitance_si / 1e-15),
                        resistance_kohm=scaled(header.units["pulling_resistance_unit"].si / 1e3))


# running sta

@dataclass(frozen=True)
class _Run:
    status: int
    output: str
    seconds: float
    log: Path


def _run(folder, name, script_text):
    """sta on folder/NAME.tcl with folder as its working folder; the log is kept as folder/NAME.log."""
    if shutil.which("sta") is None:
        raise StaError("sta (OpenSTA) is not on PATH")
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    script, log = folder / f"{name}.tcl", folder / f"{name}.log"
    log.unlink(missing_ok=True)
    script.write_text(script_text)

    command = ["sta", "-no_init", "-no_splash", "-threads", "1", "-exit", script.name]
    started = time.perf_counter()
    try:
        result = subprocess.run(command, cwd=folder, stdin=subprocess.DEVNULL, stdout=subprocess.PIPE,
                                stderr=subprocess.STDOUT, timeout=STA_TIMEOUT_S, env=tool_environment(folder))
    except subprocess.TimeoutExpired:
        raise StaError(f"sta did not finish {script} within {STA_TIMEOUT_S} s") from None
    seconds = time.perf_counter() - started
    output = result.stdout.decode("utf-8", errors="replace")
    log.write_text(output)
    status = result.returncode if result.returncode >= 0 else 128 - result.returncode
    return _Run(status, output, seconds, log)


def _failure(run):
    lines = [line.strip() for line in run.output.splitlines() if line.strip()]
    errors = [line for line in lines if line.startswith("Error")]
    if errors:
        return Failure(run.status, errors[-1])
    if run.status > 128:
        try:
            return Failure(run.status, f"killed by {signal.Signals(run.status - 128).name}")
        except ValueError:
            pass
    return Failure(run.status, lines[-1] if lines else "no output")


def _markers(text):
    found = (MARKER.match(line.strip()) for line in text.splitlines())
    return [match for match in found if match]


def parse_calculators(text, source):
    found = [match.group(2) or "" for match in _markers(text) if match.group(1) == "calculators"]
    if len(found) != 1:
        raise StaError(f"{source}: {len(found)} lines of delay calculators, not one")
    names = tuple(found[0].split())
    if not names:
        raise StaError(f"{source}: sta lists no delay calculator")
    odd = [name for name in names if not NAME.match(name)]
    if odd or len(set(names)) != len(names):
        raise StaError(f"{source}: garbled list of delay calculators {found[0]!r}")
    return names


def delay_calculators():
    """The delay calculators of the installed sta, asked once per process."""
    global _calculators
    if _calculators is None:
        with tempfile.TemporaryDirectory(prefix="osric-sta-") as folder:
            run = _run(folder, "calculators", render("calculators.tcl.j2"))
            if run.status != 0:
                raise StaError(f"sta exited {run.status} listing its delay calculators: {_failure(run).line}")
            _calculators = parse_calculators(run.output, "sta::delay_calc_names")
    return _calculators


def _setup(stage, driver, liberty, calculator, transitions_ps, source, cased, prima_order):
    """Checked arguments and the values the stage templates share."""
    if not NAME.match(str(stage)):
        raise StaError(f"stage {stage!r} is not a plain identifier")
    liberty = Path(liberty).resolve()
    if not liberty.is_file():
        raise StaError(f"{liberty}: no such Liberty file")
    source = Path(source).resolve()
    files = {kind: source / f"{stage}.{kind}" for kind in ("v", "spef")}
    for path in files.values():
        if not path.is_file():
            raise StaError(f"stage {stage}: {path} is missing; write_stage writes it")
    known = delay_calculators()
    if calculator not in known:
        raise StaError(f"stage {stage}: sta has no delay calculator {calculator!r}; it has {', '.join(known)}")
    if prima_order is not None:
        if calculator != "prima":
            raise StaError(f"stage {stage}: a PRIMA order is given to {calculator}")
        if not isinstance(prima_order, int) or isinstance(prima_order, bool) or prima_order < 1:
            raise StaError(f"stage {stage}: PRIMA order {prima_order!r} is not a positive integer")

    transitions = tuple(transitions_ps)
    if not transitions:
        raise StaError(f"stage {stage}: no input transition")
    for value in transitions:
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) \
                or value <= 0:
            raise StaError(f"stage {stage}: input transition {value!r} ps is not a positive number")
    if len(set(transitions)) != len(transitions):
        raise StaError(f"stage {stage}: an input transition is given twice")

    sides = [(spef.side_port(pin), level) for pin, level in driver.side.items()] if cased else []
    values = dict(stage=stage, calculator=calculator, liberty=liberty, verilog=files["v"], spef=files["spef"],
                  sides=sides, input_port=spef.INPUT_PORT, prima_order=prima_order, digits=DIGITS,
                  transitions=[repr(float(value)) for value in transitions])
    return values, transitions


def _started(run, stage, calculator):
    """A run that stopped before its calculator was set failed on its input, not on the calculator."""
    if not any(match.group(1) == "calculator" for match in _markers(run.output)):
        raise StaError(f"stage {stage}: sta exited {run.status} before {calculator} was set: "
                       f"{_failure(run).line} (see {run.log})")


# report_checks

def check_stage(stage, tree, driver, liberty, calculator, transitions_ps, folder, source=None, cased=True,
                prima_order=None):
    """report_checks from drive_in through every sink, both edges, at each input transition (ps).

    STAGE.v and STAGE.spef are read from source (folder when None). With cased, every side input
    is held at its level. A non-zero exit or crash of sta after the calculator is set is the
    calculator's failure and comes back as StageCheck.failure. prima_order None keeps OpenSTA's own
    order (3 in its source).
    """
    values, transitions = _setup(stage, driver, liberty, calculator, transitions_ps, source or folder, cased,
                                 prima_order)
    sinks = [(label, spef.receiver_pin(label)) for label in tree.sinks]
    run = _run(folder, "checks", render("check_stage.tcl.j2", sinks=sinks, **values))
    if run.status != 0:
        _started(run, stage, calculator)
        return StageCheck(stage, calculator, {}, _failure(run), _complaints(run.output), run.seconds, run.log)
    timings = parse_checks(run.output, stage, calculator, driver, list(tree.sinks), transitions, str(run.log))
    return StageCheck(stage, calculator, timings, None, _complaints(run.output), run.seconds, run.log)


def _complaints(text):
    return tuple(line.strip() for line in text.splitlines() if COMPLAINT.match(line.strip()))


def _sections(text, source, start):
    """Report text after every marker of kind start, keyed by the marker's words; needs 'osric done'."""
    sections, current, units, done = {}, None, None, False
    for raw in text.splitlines():
        match = MARKER.match(raw.strip())
        if not match:
            if current is not None:
                sections[current].append(raw.rstrip())
            continue
        kind, rest = match.group(1), match.group(2) or ""
        if kind == start:
            current = tuple(rest.split())
            if current in sections:
                raise StaError(f"{source}: report {rest!r} is there twice")
            sections[current] = []
        elif kind == "units":
            units = rest.split()
        elif kind == "done":
            done, current = True, None
        elif kind not in ("calculator", "arcset"):
            raise StaError(f"{source}: garbled marker line {raw.strip()!r}")
    if not done:
        raise StaError(f"{source}: the report stops before its end")
    # sta prints its unit scales as single-precision floats, so they are compared to 1e-6
    if units is None or len(units) != 2 or not all(NUMBER.match(word) for word in units) \
            or not math.isclose(float(units[0]), 1e-12, rel_tol=1e-6) \
            or not math.isclose(float(units[1]), 1e-15, rel_tol=1e-6):
        raise StaError(f"{source}: sta does not report in ps and fF (units {' '.join(units or ['missing'])})")
    return sections


def _path_lines(lines, where):
    """{pin or port: (edge, numbers as printed)} of a report_checks path."""
    found = {}
    for line in lines:
        match = PATH_LINE.match(line.strip())
        if not match or COMPLAINT.match(line.strip()):
            continue
        words = match.group("numbers").split()
        if not all(NUMBER.match(word) for word in words):
            raise StaError(f"{where}: unparsed number in {line.strip()!r}")
        found[match.group("description").split()[0]] = (EDGE_MARKS[match.group("edge")], words)
    return found


def parse_checks(text, stage, calculator, driver, sinks, transitions_ps, source):
    """(transition ps, sink edge, sink) -> SinkTiming from a check_stage log.

    The sink edge is the edge at the receiver's input pin, which is the driver's output edge
    because the net does not invert.
    """
    sections = _sections(text, source, "path")
    driver_in, driver_out = spef.driver_input(driver), spef.driver_pin(driver)
    timings = {}
    for index, transition in enumerate(transitions_ps):
        for sink in sinks:
            for edge in EDGES:
                where = f"{source}: stage {stage} under {calculator}, {edge} at {sink} from {transition} ps"
                lines = sections.get((str(index), edge, sink))
                if lines is None:
                    raise StaError(f"{where}: no report")
                starts = [line.strip() for line in lines if line.strip().startswith("Startpoint:")]
                if len(starts) != 1:
                    raise StaError(f"{where}: {len(starts)} path reports, not one")
                if starts[0] != f"Startpoint: {spef.INPUT_PORT} (input port)":
                    raise StaError(f"{where}: the path does not start at {spef.INPUT_PORT}")
                path = _path_lines(lines, where)
                receiver = spef.receiver_pin(sink)
                for pin in (spef.INPUT_PORT, driver_in, driver_out, receiver):
                    if pin not in path:
                        raise StaError(f"{where}: no line for {pin}")
                    if len(path[pin][1]) < 3:
                        raise StaError(f"{where}: {pin} has {len(path[pin][1])} numbers, not a slew, delay and time")

                # a unit slip shows here first: 50 given as ps must come back as 50, not 50000
                start_slew, _, start_time = path[spef.INPUT_PORT][1][-3:]
                if float(start_time) != 0:
                    raise StaError(f"{where}: the arrival at {spef.INPUT_PORT} is {start_time}, not 0")
                if not math.isclose(float(start_slew), transition, rel_tol=1e-6, abs_tol=10 ** -DIGITS):
                    raise StaError(f"{where}: the transition at {spef.INPUT_PORT} is {start_slew} ps, "
                                   f"not the {transition} ps given")
                receiver_edge, receiver_numbers = path[receiver]
                if receiver_edge != edge:
                    raise StaError(f"{where}: the path {receiver_edge}s at {receiver}")

                cell_delay = path[driver_out][1][-2]
                slew, wire_delay, arrival = receiver_numbers[-3:]
                printed = (cell_delay, wire_delay, arrival, slew)
                timings[(transition, edge, sink)] = SinkTiming(*(float(word) for word in printed), printed)
    return timings


def fallen_back(numbers, reference):
    """True when one stage and sink edge's printed numbers equal dmp_ceff_elmore's (reference)
    to every printed digit, at every sink and transition; False when any differs at all.

    Both are StageCheck.numbers(edge) of the same stage and edge.
    """
    if not numbers or set(numbers) != set(reference):
        raise StaError(f"fallen_back: the numbers cover {sorted(numbers)} and the reference {sorted(reference)}, "
                       "which must be the same sinks and transitions")
    return all(tuple(numbers[key]) == tuple(reference[key]) for key in numbers)


# report_dcalc

def dcalc_stage(stage, driver, liberty, calculator, transitions_ps, folder, source=None, cased=True,
                prima_order=None):
    """report_dcalc of the driver's arc at each input transition (ps), with the set-up of check_stage.

    report_dcalc crashes under ccs_ceff in this OpenSTA (exit 139), so a non-zero exit after the
    calculator is set comes back as StageDcalc.failure and its note.
    """
    values, transitions = _setup(stage, driver, liberty, calculator, transitions_ps, source or folder, cased,
                                 prima_order)
    units = liberty_units(values["liberty"])
    run = _run(folder, "dcalc", render("dcalc_stage.tcl.j2", from_pin=spef.driver_input(driver),
                                       to_pin=spef.driver_pin(driver), **values))
    if run.status != 0:
        _started(run, stage, calculator)
        return StageDcalc(stage, calculator, (), _failure(run), _complaints(run.output), run.seconds, run.log)
    arcs = parse_dcalc(run.output, stage, calculator, driver, transitions, units, str(run.log))
    return StageDcalc(stage, calculator, arcs, None, _complaints(run.output), run.seconds, run.log)


def _arc_sets(text, source):
    """(disabled, sense, when) of every arc set that report_dcalc walks, in its order."""
    found = []
    for match in _markers(text):
        if match.group(1) == "arcset":
            words = (match.group(2) or "").split(maxsplit=2)
            if len(words) < 2 or words[0] not in ("0", "1"):
                raise StaError(f"{source}: garbled arc set line {match.group(0)!r}")
            found.append((words[0] == "1", words[1], words[2] if len(words) == 3 else ""))
    if not found:
        raise StaError(f"{source}: no arc set of the driver")
    return found


def _enabled(sense, input_edge, output_edge):
    if sense == "positive_unate":
        return input_edge == output_edge
    if sense == "negative_unate":
        return input_edge != output_edge
    return sense != "none"


def parse_dcalc(text, stage, calculator, driver, transitions_ps, units, source):
    """Breakdown of every enabled arc at each transition from a dcalc_stage log.

    The Pi model and the tables are printed in the Liberty's units (units), the driver waveform's
    slew in ps.
    """
    arc_sets = _arc_sets(text, source)
    sections = _sections(text, source, "transition")
    found = []
    for index, transition in enumerate(transitions_ps):
        where = f"{source}: stage {stage} under {calculator}, report_dcalc at {transition} ps"
        lines = sections.get((str(index),))
        if lines is None:
            raise StaError(f"{where}: no report")
        blocks = _blocks(lines, where)
        if len(blocks) != len(arc_sets):
            raise StaError(f"{where}: {len(blocks)} arc sets reported, {len(arc_sets)} listed")
        for (disabled, sense, when), arcs in zip(arc_sets, blocks):
            for pins, input_edge, output_edge, body in arcs:
                if pins != (driver.pin, driver.output):
                    raise StaError(f"{where}: an arc from {pins[0]} to {pins[1]}, not {driver.pin} to {driver.output}")
                if disabled or not _enabled(sense, input_edge, output_edge):
                    continue
                breakdown = _breakdown(body, f"{where}, {input_edge} to {output_edge}", units)
                read_at = breakdown["table_transition_ps"]
                if read_at is not None and not math.isclose(read_at, transition, rel_tol=1e-6,
                                                             abs_tol=10 ** -DIGITS * units.time_ps):
                    raise StaError(f"{where}: the tables were read at {read_at} ps, not the {transition} ps given")
                found.append(Breakdown(when, input_edge, output_edge, transition, **breakdown))
    return tuple(found)


ARC = re.compile(r"(\w+) ([\^v]) -> (\w+) ([\^v])\Z")
HEAD = re.compile(r"(Library|Cell|Arc sense|Arc type): ")
SEPARATOR = "....."


def _blocks(lines, where):
    """[[((from pin, to pin), input edge, output edge, breakdown lines), ...] per arc set] of a report_dcalc."""
    blocks, body = [], None
    for raw in lines:
        line = raw.strip()
        if line.startswith("Library: "):
            blocks.append([])
            body = None
        elif COMPLAINT.match(line) or HEAD.match(line):
            continue
        elif ARC.match(line):
            if not blocks:
                raise StaError(f"{where}: arc {line!r} outside an arc set")
            match = ARC.match(line)
            body = []
            blocks[-1].append(((match.group(1), match.group(3)), EDGE_MARKS[match.group(2)],
                               EDGE_MARKS[match.group(4)], body))
        elif line.startswith(SEPARATOR):
            body = None
        elif body is not None:
            body.append(line)
        elif line:
            raise StaError(f"{where}: unparsed line {line!r}")
    return blocks


BREAKDOWN_LINES = {
    "pi": re.compile(r"Pi model C2=(\S+) Rpi=(\S+) C1=(\S+), Ceff=(\S+)\Z"),
    "axis": re.compile(r"(?:-+|\|)\s+(input_net_transition|total_output_net_capacitance) = (\S+)\Z"),
    "table": re.compile(r"Table value = (\S+)\Z"),
    "delay": re.compile(r"Delay = (\S+)\Z"),
    "slew": re.compile(r"Slew = (\S+)\Z"),
    "driver_slew": re.compile(r"Driver waveform slew = (\S+)\Z"),
    "skip": re.compile(r"P = \S+ V = \S+ T = \S+\Z|PVT scale factor = \S+\Z|\|(\s+\S+)+\Z|v\s+-+\Z"
                       r"|\S+ \|(\s+\S+)+\Z|\Z"),
}


def _breakdown(lines, where, units):
    def number(word, scale=1.0):
        if not NUMBER.match(word) or not math.isfinite(float(word)):
            raise StaError(f"{where}: {word!r} is not a number")
        return float(word) * scale

    values = dict.fromkeys(("table_transition_ps", "load_ff", "pi_c2_ff", "pi_rpi_kohm", "pi_c1_ff", "ceff_ff",
                            "table_delay_ps", "delay_ps", "table_slew_ps", "slew_ps", "driver_slew_ps"))
    table = None
    for line in lines:
        kind, match = next(((kind, pattern.match(line)) for kind, pattern in BREAKDOWN_LINES.items()
                            if pattern.match(line)), (None, None))
        if kind is None:
            raise StaError(f"{where}: unparsed breakdown line {line!r}")
        if kind == "pi":
            c2, rpi, c1, ceff = match.groups()
            values.update(pi_c2_ff=number(c2, units.capacitance_ff), pi_rpi_kohm=number(rpi, units.resistance_kohm),
                          pi_c1_ff=number(c1, units.capacitance_ff), ceff_ff=number(ceff, units.capacitance_ff))
        elif kind == "axis" and values["delay_ps"] is None:
            if match.group(1) == "input_net_transition":
                values["table_transition_ps"] = number(match.group(2), units.time_ps)
            else:
                values["load_ff"] = number(match.group(2), units.capacitance_ff)
        elif kind == "table":
            table = number(match.group(1), units.time_ps)
        elif kind in ("delay", "slew"):
            # the unit calculator prints no table, and its delay of one is in the command unit (ps)
            scale = units.time_ps if table is not None else 1.0
            values[f"{kind}_ps"] = number(match.group(1), scale)
            values[f"table_{kind}_ps"] = table
            table = None
        elif kind == "driver_slew":
            values["driver_slew_ps"] = number(match.group(1))
    if values["delay_ps"] is None or values["slew_ps"] is None:
        raise StaError(f"{where}: no Delay or no Slew line")
    return values

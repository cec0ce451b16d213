"""Stages: a driver cell, one extracted net and the kit's inverter at every sink, in ngspice.

The sample (tests/cases/stages/KIT.toml) names each driver, its related pin, the stated levels of
its side inputs and the nets it drives. One ngspice session per stage holds the driver's and the
receivers' transistors and the full RC tree, and runs each input edge at each of two input
transitions as a run of its own. The deck takes more copies of the stage beside the full one,
which share its time steps.
"""

import math
import tomllib
from bisect import bisect_right
from dataclasses import dataclass, replace
from pathlib import Path

import jinja2

from . import elmore, kits
from .cells import decks as cell_decks
from .cells import kitcells, measure
from .liberty.reader import evaluate
from .spice.decks import STOP_ELMORE_MULTIPLE, DeckError, spice_number

SAMPLE = Path("tests/cases/stages")
EDGES = ("rise", "fall")
FULL = "full"
DRIVER_LABEL = "driver"
# the run ends this many of the driver's output transitions (from our Liberty, at the total load)
# after the ramp, the driver's delay and twelve Elmore delays of the slowest sink
STOP_TRANSITIONS = 3


class StageError(ValueError):
    pass


@dataclass(frozen=True)
class Driver:
    cell: str
    pin: str
    side: tuple = ()        # (pin, 0 or 1), in the sample's order

    @property
    def levels(self):
        return dict(self.side)


@dataclass(frozen=True)
class Stage:
    kit: str
    driver: Driver
    net: str

    @property
    def name(self):
        return f"{short_name(self.driver.cell)}__{self.net}"


def short_name(cell):
    """buf_8 for sky130_fd_sc_hd__buf_8 and for sg13g2_buf_8."""
    if "__" in cell:
        return cell.rsplit("__", 1)[1]
    if "_" in cell:
        return cell.split("_", 1)[1]
    return cell


# sample

def sample_path(kit_name, root=SAMPLE):
    return Path(root) / f"{kit_name}.toml"


def read_sample(kit_name, path=None, nets_root="nets"):
    """The stages of a kit's sample, in the order written, each net checked against nets/KIT."""
    kits.kit(kit_name)
    path = Path(path) if path else sample_path(kit_name)
    try:
        data = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise StageError(f"{path}: no stage sample") from None
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise StageError(f"{path}: does not parse ({error})") from None
    unknown = sorted(set(data) - {"driver"})
    if unknown:
        raise StageError(f"{path}: unknown key {unknown[0]!r}; a sample holds [[driver]] tables only")
    drivers = data.get("driver")
    if not isinstance(drivers, list) or not drivers:
        raise StageError(f"{path}: no [[driver]] table")

    stages, names = [], set()
    for number, item in enumerate(drivers, 1):
        where = f"{path}: driver {number}"
        if not isinstance(item, dict):
            raise StageError(f"{where} is not a table")
        extra = sorted(set(item) - {"cell", "pin", "side", "nets"})
        if extra:
            raise StageError(f"{where}: unknown key {extra[0]!r}")
        cell, pin, side, nets = item.get("cell"), item.get("pin"), item.get("side", {}), item.get("nets")
        if not isinstance(cell, str) or not cell or not isinstance(pin, str) or not pin:
            raise StageError(f"{where}: cell and pin must be names")
        if not isinstance(side, dict) or any(level not in (0, 1) or isinstance(level, bool)
                                             for level in side.values()):
            raise StageError(f"{where}: side must map each side input to 0 or 1, not {side!r}")
        if not isinstance(nets, list) or not nets or not all(isinstance(net, str) for net in nets):
            raise StageError(f"{where}: nets must be a list of net names")
        driver = Driver(cell, pin, tuple(side.items()))
        for net in nets:
            if not Path(nets_root, kit_name, f"{net}.toml").is_file():
                raise StageError(f"{where}: no net spec {Path(nets_root, kit_name, net + '.toml')}")
            stage = Stage(kit_name, driver, net)
            if stage.name in names:
                raise StageError(f"{where}: stage {stage.name} is given twice")
            names.add(stage.name)
            stages.append(stage)
    return stages


# the driver's arc in our library

@dataclass(frozen=True)
class DriverArc:
    """The driver's timing group under its stated side levels, and the stage's input transitions."""

    cell: str
    pin: str
    output: str
    sense: str
    when: str
    tables: dict
    transitions: tuple      # ps: one near the fastest of the table, one near its middle

    def output_edge(self, input_edge):
        if self.sense == "positive_unate":
            return input_edge
        return "fall" if input_edge == "rise" else "rise"

    def input_edge(self, output_edge):
        return self.output_edge(output_edge)


def driver_arc(library, driver):
    """The arc of driver.pin to the cell's output whose `when` holds under the side levels, or the
    arc without `when` where the cell has no state-dependent group for the pin."""
    cell = library.cell(driver.cell)
    where = f"{library.path}: {driver.cell}"
    if driver.pin not in cell.inputs:
        raise StageError(f"{where}: {driver.pin} is not an input; inputs are {', '.join(cell.inputs)}")
    expected = sorted(pin for pin in cell.inputs if pin != driver.pin)
    if sorted(driver.levels) != expected:
        raise StageError(f"{where}: side inputs of {driver.pin} are {', '.join(expected) or 'none'}, "
                         f"the sample gives {', '.join(sorted(driver.levels)) or 'none'}")
    if len(cell.outputs) != 1:
        raise StageError(f"{where}: a driver needs one output, the cell has {len(cell.outputs)}")
    output = cell.pins[cell.outputs[0]]
    if not output.function:
        raise StageError(f"{where}: output {output.name} has no function")

    # sense from the function under the stated levels
    values = [evaluate(output.function, {**driver.levels, driver.pin: level}) for level in (0, 1)]
    if values[0] == values[1]:
        levels = ", ".join(f"{pin}={level}" for pin, level in driver.side)
        raise StageError(f"{where}: with {levels} the output {output.name} does not follow {driver.pin} "
                         f"({output.function})")
    sense = "positive_unate" if values[1] else "negative_unate"

    groups = [group for group in output.timing if group.related_pin == driver.pin]
    matching = [group for group in groups if group.when and evaluate(group.when, driver.levels)]
    if not matching:
        matching = [group for group in groups if not group.when]
    if len(matching) != 1:
        raise StageError(f"{where}: {len(matching)} timing groups of {driver.pin} hold under the side levels, "
                         f"not one")
    group = matching[0]
    if group.sense != sense:
        raise StageError(f"{where}: {driver.pin} is {group.sense} in the library but {sense} by its function")
    axis = group.tables["cell_rise"].index_1
    if len(axis) < 3:
        raise StageError(f"{where}: the table of {driver.pin} has {len(axis)} transitions, the stage takes "
                         f"its second and its middle one")
    return DriverArc(driver.cell, driver.pin, output.name, sense, group.when, group.tables,
                     (axis[1], axis[(len(axis) - 1) // 2]))


def receiver_capacitance(library, kit_name):
    """Rise and fall input capacitance in fF of the kit's receiver inverter, from our library."""
    inverter = kits.kit(kit_name).inverter
    pins = library.cell(inverter).inputs
    if len(pins) != 1:
        raise StageError(f"{library.path}: {inverter} has inputs {pins}, a receiver has one")
    pin = library.cell(inverter).pins[pins[0]]
    if pin.rise_capacitance is None or pin.fall_capacitance is None:
        raise StageError(f"{library.path}: {inverter}/{pin.name} has no rise and fall capacitance")
    return {"rise": pin.rise_capacitance, "fall": pin.fall_capacitance}


def lookup(table, transition, load):
    """Bilinear in the index values, and straight on past the table's edges from its last
    interval, as OpenSTA reads an NLDM table."""
    def place(axis, value):
        index = min(max(bisect_right(axis, value) - 1, 0), len(axis) - 2)
        return index, (value - axis[index]) / (axis[index + 1] - axis[index])

    for value in (transition, load):
        if not math.isfinite(value):
            raise StageError(f"table lookup at a non-finite value {value!r}")
    i, u = place(table.index_1, transition)
    j, v = place(table.index_2, load)
    values = table.values
    return ((1 - u) * (1 - v) * values[i][j] + u * (1 - v) * values[i + 1][j]
            + (1 - u) * v * values[i][j + 1] + u * v * values[i + 1][j + 1])


def loaded(tree, pin_capacitance):
    """The tree with pin_capacitance (fF) added at every sink."""
    capacitance = dict(tree.capacitance)
    for node in tree.sinks.values():
        capacitance[node] += pin_capacitance
    return replace(tree, capacitance=capacitance)


def elmore_stage(tree, arc, pin_capacitance, transition_ps):
    """{(sink edge, sink): ps}: the driver's table delay at the total load plus the sink's Elmore
    delay, both with the receivers' pin capacitance of that edge at the sinks."""
    result = {}
    for edge in EDGES:
        net = loaded(tree, pin_capacitance[edge])
        cell = lookup(arc.tables[f"cell_{edge}"], transition_ps, net.total_capacitance)
        walk = elmore.elmore(net)
        for label, node in tree.sinks.items():
            result[(edge, label)] = cell + walk[node]
    return result


# ngspice runs

@dataclass(frozen=True)
class Run:
    """One input edge at one transition; times in seconds."""

    transition_ps: float
    input: str
    output: str
    ramp: float
    levels: tuple
    input_level: float
    output_level: float
    slew_from: float
    slew_to: float
    step: float
    stop: float

    @property
    def key(self):
        return run_key(self.output, self.transition_ps)


def run_key(output_edge, transition_ps):
    return f"{output_edge}{transition_ps:g}"


def stage_runs(header, arc, tree, pin_capacitance, step_scale=1.0):
    """Both input edges at both of the arc's transitions.

    The maximum step is the characteriser's share of the driver's output transition from our
    Liberty at the total load. The run stops after the ramp, the driver's table delay, three of its
    output transitions and twelve Elmore delays of the slowest sink.
    """
    vdd = header.nom_voltage
    runs = []
    for transition in arc.transitions:
        for edge in cell_decks.edges(header, arc.sense):
            net = loaded(tree, pin_capacitance[edge.output])
            load = net.total_capacitance
            delay = lookup(arc.tables[f"cell_{edge.output}"], transition, load)
            slew = lookup(arc.tables[f"{edge.output}_transition"], transition, load)
            if not (delay > 0 and slew > 0):
                raise StageError(f"{arc.cell}: the table gives delay {delay:g} ps and transition {slew:g} ps "
                                 f"at {transition:g} ps and {load:g} fF")
            walk = elmore.elmore(net)
            slowest = max(walk[node] for node in tree.sinks.values())
            if edge.input == "rise":
                ramp, levels = header.full_ramp_ps(transition), (0.0, vdd)
            else:
                ramp, levels = header.full_ramp_fall_ps(transition), (vdd, 0.0)
            step = cell_decks.STEP_SHARE * slew * header.slew_derate * step_scale
            stop = (cell_decks.ARC_START_S * 1e12 + ramp + delay + STOP_TRANSITIONS * slew * header.slew_derate
                    + STOP_ELMORE_MULTIPLE * slowest)
            runs.append(Run(transition_ps=transition, input=edge.input, output=edge.output, ramp=ramp * 1e-12,
                            levels=levels, input_level=edge.input_level, output_level=edge.output_level,
                            slew_from=edge.slew_from, slew_to=edge.slew_to, step=step * 1e-12, stop=stop * 1e-12))
    return runs


@dataclass(frozen=True)
class Copy:
    """One copy of the stage in the deck: its driver, network and receivers, with its own nodes."""

    name: str
    about: str
    driver_ports: tuple
    resistors: tuple
    capacitors: tuple
    receivers: tuple        # (instance, ports)
    measured: tuple         # (label, node): the driver pin, then every sink


def full_copy(tree, driver, arc, driver_ports, receiver_ports, supplies, name=FULL):
    """The full RC tree between the driver and the receivers."""
    nodes = {tree.root: f"{name}_root"}
    for index, node in enumerate(node for node in tree.capacitance if node != tree.root):
        nodes[node] = f"{name}_n{index}"

    def connect(ports, pins):
        result = []
        for port in ports:
            if port in pins:
                result.append(pins[port])
            elif port in supplies:
                result.append(port)
            else:
                raise StageError(f"port {port} has no node in the stage")
        return tuple(result)

    pins = {arc.pin: "in", arc.output: nodes[tree.root]}
    pins.update({side: f"side_{side}" for side, _ in driver.side})
    receivers = []
    for label, node in tree.sinks.items():
        receiver_in, receiver_out = receiver_ports.inputs[0], receiver_ports.output
        ports = connect(receiver_ports.order, {receiver_in: nodes[node], receiver_out: f"{name}_y_{label}"})
        receivers.append((f"receiver_{label}_{name}", ports))
    return Copy(
        name=name, about="the full RC tree",
        driver_ports=connect(driver_ports.order, pins),
        resistors=tuple((f"{name}_{index}", nodes[a], nodes[b], value)
                        for index, (a, b, value) in enumerate(tree.resistors)),
        capacitors=tuple((f"{name}_{index}", nodes[node], value)
                         for index, (node, value) in enumerate(tree.capacitance.items()) if value > 0),
        receivers=tuple(receivers),
        measured=((DRIVER_LABEL, nodes[tree.root]),) + tuple((label, nodes[node]) for label, node in tree.sinks.items()),
    )


_environment = jinja2.Environment(
    loader=jinja2.PackageLoader("osric.spice", "templates"),
    undefined=jinja2.StrictUndefined,
    keep_trailing_newline=True,
)
_environment.filters["num"] = spice_number


def stage_deck(stage, driver_setup, receiver_setup, arc, runs, copies, reltol=cell_decks.RELTOL):
    """One session: every run over every copy of the stage."""
    if not runs or not copies:
        raise DeckError(f"stage {stage.name}: a session needs a run and a copy")
    names = [copy.name for copy in copies]
    if len(set(names)) != len(names):
        raise DeckError(f"stage {stage.name}: copy names {names} repeat")
    includes = [driver_setup.copy_from_run]
    if receiver_setup.copy_from_run not in includes:
        includes.append(receiver_setup.copy_from_run)
    return _environment.get_template("stage.sp.j2").render(
        stage=stage.name, driver=stage.driver.cell, pin=arc.pin, output=arc.output, net=stage.net,
        receiver=receiver_setup.cell, corner=driver_setup.corner, models=driver_setup.models, includes=includes,
        temperature=driver_setup.temperature, method=cell_decks.METHOD, reltol=reltol, chgtol=cell_decks.CHGTOL,
        trtol=cell_decks.TRTOL, supplies=[(port, driver_setup.level(port)) for port in driver_setup.ports.supplies],
        vdd=driver_setup.vdd, start=cell_decks.ARC_START_S,
        sides=[(side, driver_setup.vdd * level) for side, level in stage.driver.side],
        copies=copies, runs=runs)


@dataclass(frozen=True)
class Measured:
    delay_ps: float         # from the input's threshold crossing
    slew_ps: float          # in the library's terms, the thresholds' time over the derate


@dataclass(frozen=True)
class StageRun:
    stage: Stage
    arc: DriverArc
    runs: tuple
    measures: dict          # (run key, copy, label) -> Measured
    points: dict            # run key -> time points


def simulate(stage, tree, library, build_root="build", step_scale=1.0, extra_copies=()):
    """One stage's session through the cells' cache: every run, every copy, the driver pin and
    every sink."""
    driver_setup = measure.prepare(stage.kit, stage.driver.cell, build_root, copy=False)
    receiver_setup = measure.prepare(stage.kit, kits.kit(stage.kit).inverter, build_root, copy=False)
    if driver_setup.ports.supplies != receiver_setup.ports.supplies:
        raise StageError(f"{stage.name}: driver and receiver have other supply pins")
    arc = driver_arc(library, stage.driver)
    pin_capacitance = receiver_capacitance(library, stage.kit)
    runs = stage_runs(driver_setup.header, arc, tree, pin_capacitance, step_scale)
    copies = (full_copy(tree, stage.driver, arc, driver_setup.ports, receiver_setup.ports,
                        driver_setup.ports.supplies),) + tuple(extra_copies)
    text = stage_deck(stage, driver_setup, receiver_setup, arc, runs, copies)

    expected, places = {}, {}
    for index, run in enumerate(runs):
        expected[run.key] = ["points"]
        places[run.key] = places[f"r{index}"] = f"input {run.input} at {run.transition_ps:g} ps"
        for copy in copies:
            for label, _ in copy.measured:
                tag = f"{run.key}/{copy.name}/{label}"
                expected[tag] = ["delay", "slew"]
                places[tag] = f"{label} of copy {copy.name}, input {run.input} at {run.transition_ps:g} ps"
    what = f"stage {stage.name} ({stage.kit} {driver_setup.corner})"
    found = measure.cached_session(driver_setup, text, expected, what, places)

    measures = {}
    for run in runs:
        for copy in copies:
            for label, _ in copy.measured:
                values = found[f"{run.key}/{copy.name}/{label}"]
                measures[(run.key, copy.name, label)] = Measured(values["delay"] * 1e12,
                                                                 values["slew"] * 1e12 / driver_setup.header.slew_derate)
    return StageRun(stage, arc, tuple(runs), measures, {run.key: found[run.key]["points"] for run in runs})


def copy_setups(kit_name, cells, build_root="build"):
    """Copy each cell of the stages out of the kit once, before any session starts."""
    for cell in dict.fromkeys(cells):
        kitcells.copy_cell(kit_name, cell, Path(build_root).resolve())

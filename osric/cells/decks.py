"""ngspice decks of a cell: arcs, logic, input capacitance and leakage.

Setup holds what every deck of one cell at one corner shares. arc_point places one (transition,
load) point in time, and arc_deck, logic_deck, capacitance_deck and leakage_deck render the session
decks from the templates in osric/cells/templates. Times in a deck are in seconds, loads in farads.
"""

import dataclasses
import itertools
from dataclasses import dataclass
from pathlib import Path

import jinja2

from ..kits import Header
from ..spice.decks import DeckError, spice_number
from .kitcells import Ports

FIRST_EDGE_S = 100e-12
SETTLE_S = 1e-9
SETTLE_RAMPS = 4
SETTLE_OHMS = 20e3
SETTLE_SLEWS = 8
STEP_SHARE = 0.1
PROBE_SHARE = 0.08
PROBE_SPANS = 100
QUIET_SHARE = 0.25
PULL_OHMS = 1e6
CAPACITANCE_STEPS_PER_RAMP = 50
# A charge window that opens on a ramp's first corner loses part of ngspice's first step there
# (0.2% of a plain capacitor's falling charge), so the windows open this long before each ramp.
CHARGE_LEAD_S = FIRST_EDGE_S / 2
SENSES = ("positive_unate", "negative_unate")

_environment = jinja2.Environment(
    loader=jinja2.PackageLoader("osric.cells", "templates"),
    undefined=jinja2.StrictUndefined,
    keep_trailing_newline=True,
)
_environment.filters["num"] = spice_number


@dataclass(frozen=True)
class Setup:
    """One cell at one corner: its copy, ports, header values, model line and run settings."""

    kit: str
    corner: str
    cell: str
    copy: Path
    ports: Ports
    header: Header
    models: str
    spiceinit: str
    build_root: Path

    @property
    def vdd(self):
        return self.header.nom_voltage

    @property
    def temperature(self):
        return self.header.nom_temperature

    def level(self, supply):
        return self.vdd if self.ports.supplies[supply] == "vdd" else 0.0

    @property
    def powered(self):
        """Supply ports held at vdd: the ones that deliver energy."""
        return [port for port, level in self.ports.supplies.items() if level == "vdd"]

    @property
    def copy_from_run(self):
        """The cell copy as a run folder (build/run/cells/worker-N) reaches it, so that the deck
        text, and with it the cache key, is the same in every checkout."""
        return str(Path("..", "..", "..") / self.copy.relative_to(self.build_root))

    def values(self):
        return dict(models=self.models, copy=self.copy_from_run, temperature=self.temperature, cell=self.cell,
                    corner=self.corner, ports=self.ports.order, output=self.ports.output, vdd=self.vdd,
                    supplies=[(port, self.level(port)) for port in self.ports.supplies])


@dataclass(frozen=True)
class ArcPoint:
    """One point of an arc session, in seconds and farads.

    With step None the session takes three runs at most. A probe over generous windows at a
    coarse step finds the output slews. The measured run then takes PROBE_SHARE of the least of
    ramp and slews as its step, and windows of SETTLE_S + SETTLE_RAMPS ramps + SETTLE_SLEWS of the
    slower slew after each ramp; it runs once more at a finer step should its own slews call for
    one under STEP_SHARE. The session prints the step and windows it took. A given step runs
    once over the windows of settle, or over the generous ones.
    """

    transition_ps: float
    load_ff: float
    rise_start: float
    rise_end: float
    fall_start: float
    fall_end: float
    end: float              # of the falling edge's window
    stop: float
    ramp: float             # the shorter of the rising and the falling ramp
    settle: float
    step: float = None

    @property
    def load(self):
        return float(f"{self.load_ff * 1e-15:.12g}")

    @property
    def ramp_fall(self):
        return self.fall_end - self.fall_start

    @property
    def probe_step(self):
        return max(self.ramp, self.settle / PROBE_SPANS) * STEP_SHARE

    @property
    def settle_base(self):
        return SETTLE_S + SETTLE_RAMPS * max(self.rise_end - self.rise_start, self.ramp_fall)

    @property
    def key(self):
        return (self.transition_ps, self.load_ff)


def arc_point(header, transition_ps, load_ff, step=None, settle=None):
    """A point's times; settle (s) after each ramp defaults to the generous one of the probe."""
    if not transition_ps > 0 or not load_ff > 0:
        raise DeckError(f"transition and load must be positive, not {transition_ps} ps and {load_ff} fF")
    rise = header.full_ramp_ps(transition_ps) * 1e-12
    fall = header.full_ramp_fall_ps(transition_ps) * 1e-12
    if settle is None:
        settle = SETTLE_S + SETTLE_RAMPS * max(rise, fall) + SETTLE_OHMS * load_ff * 1e-15
    rise_start = FIRST_EDGE_S
    rise_end = rise_start + rise
    fall_start = rise_end + settle
    fall_end = fall_start + fall
    # the run goes on a ramp past the window, so that the window's end is a time inside the run
    end = fall_end + settle
    return ArcPoint(transition_ps=float(transition_ps), load_ff=float(load_ff), rise_start=rise_start,
                    rise_end=rise_end, fall_start=fall_start, fall_end=fall_end, end=end,
                    stop=end + min(rise, fall), ramp=min(rise, fall), settle=settle, step=step)


@dataclass(frozen=True)
class Edge:
    input: str              # rise or fall
    output: str
    input_level: float      # V
    output_level: float
    slew_from: float
    slew_to: float


def edges(header, sense):
    """The two output edges of one arc run: a follows the rising input, b the falling one."""
    if sense not in SENSES:
        raise DeckError(f"timing sense must be one of {', '.join(SENSES)}, not {sense!r}")
    vdd = header.nom_voltage
    thresholds = {
        "rise": (header.input_threshold_rise, header.output_threshold_rise, header.slew_lower_rise, header.slew_upper_rise),
        # a falling output passes the upper slew threshold first
        "fall": (header.input_threshold_fall, header.output_threshold_fall, header.slew_upper_fall, header.slew_lower_fall),
    }
    result = []
    for input_edge in ("rise", "fall"):
        output_edge = input_edge if sense == "positive_unate" else ("fall" if input_edge == "rise" else "rise")
        result.append(Edge(input=input_edge, output=output_edge,
                           input_level=thresholds[input_edge][0] * vdd,
                           output_level=thresholds[output_edge][1] * vdd,
                           slew_from=thresholds[output_edge][2] * vdd,
                           slew_to=thresholds[output_edge][3] * vdd))
    return result


def arc_measures(setup):
    names = ["step", "fall_start", "end", "delay_a", "slew_a", "delay_b", "slew_b"]
    for supply in setup.powered:
        supply = supply.lower()
        names += [f"charge_a_{supply}", f"charge_b_{supply}", f"current_a_{supply}", f"current_b_{supply}"]
    return names


def _side_inputs(setup, pin, side_levels):
    side_levels = dict(side_levels or {})
    expected = [name for name in setup.ports.inputs if name != pin]
    if pin not in setup.ports.inputs:
        raise DeckError(f"{setup.cell}: {pin} is not an input; inputs are {', '.join(setup.ports.inputs)}")
    if sorted(side_levels) != sorted(expected):
        raise DeckError(f"{setup.cell}: side inputs of {pin} are {expected or 'none'}, "
                        f"given levels for {sorted(side_levels) or 'none'}")
    for name, level in side_levels.items():
        if level not in (0, 1):
            raise DeckError(f"{setup.cell}: side input {name} level must be 0 or 1, not {level!r}")
    return [(name, setup.vdd * side_levels[name]) for name in expected]


def arc_deck(setup, pin, sense, side_levels, points, until=None):
    """One session over points; with until (s, a measured slew) the session stops after the first
    point whose slower output edge reaches it."""
    if not points:
        raise DeckError(f"{setup.cell}: an arc session needs at least one point")
    edge_a, edge_b = edges(setup.header, sense)
    return _environment.get_template("arc.sp.j2").render(
        pin=pin, sense=sense, side_inputs=_side_inputs(setup, pin, side_levels), points=points,
        edge_a=edge_a, edge_b=edge_b, powered=setup.powered, measures=arc_measures(setup),
        probe_share=PROBE_SHARE, step_rule=STEP_SHARE, settle_slews=SETTLE_SLEWS, quiet=QUIET_SHARE,
        until=until, **setup.values())


@dataclass(frozen=True)
class Vector:
    levels: tuple           # (pin, V) in input order
    bits: tuple             # 0 or 1 in input order
    when: str               # Liberty boolean of the state


def vectors(setup):
    result = []
    for bits in itertools.product((0, 1), repeat=len(setup.ports.inputs)):
        when = "&".join(pin if bit else f"!{pin}" for pin, bit in zip(setup.ports.inputs, bits))
        levels = tuple((pin, setup.vdd * bit) for pin, bit in zip(setup.ports.inputs, bits))
        result.append(Vector(levels=levels, bits=bits, when=when))
    return result


def logic_deck(setup):
    return _environment.get_template("logic.sp.j2").render(
        inputs=setup.ports.inputs, vectors=vectors(setup), pull=PULL_OHMS, **setup.values())


def leakage_deck(setup):
    sources = list(setup.ports.supplies) + list(setup.ports.inputs)
    return _environment.get_template("leakage.sp.j2").render(
        inputs=setup.ports.inputs, vectors=vectors(setup), sources=sources, **setup.values())


def capacitance_point(header, transition_ps, load_ff):
    point = arc_point(header, transition_ps, load_ff)
    return dataclasses.replace(point, step=point.ramp / CAPACITANCE_STEPS_PER_RAMP)


def capacitance_deck(setup, pin, side_levels, point, sense=False):
    """Input charge over a rising and a falling edge, from the driving source's current, or with
    sense through a 0 V source in series with the pin."""
    return _environment.get_template("capacitance.sp.j2").render(
        pin=pin, sense=sense, measured="vsense" if sense else f"v{pin}", point=point, lead=CHARGE_LEAD_S,
        side_inputs=_side_inputs(setup, pin, side_levels), **setup.values())

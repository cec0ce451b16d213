"""ngspice decks of a cell: arcs, logic, input capacitance and leakage.

Setup holds what every deck of one cell at one corner shares. arc_point places one (transition,
load) point in time, and arc_deck, logic_deck, capacitance_deck and leakage_deck render the session
decks from the templates in osric/cells/templates. Times in a deck are in seconds, loads in farads.
"""

import itertools
from dataclasses import dataclass
from pathlib import Path

import jinja2

from ..kits import Header
from ..spice.decks import DeckError, spice_number
from .kitcells import Ports

FIRST_EDGE_S = 100e-12
# an arc run's ramp starts early, because the maximum step of a fast output spends points on any
# quiet time before it
ARC_START_S = 10e-12

# the probe's generous windows, which hold an output of up to about 12 kOhm; a weaker output's
# probe runs again over a window twice as long, at most MAX_DOUBLINGS times
SETTLE_S = 0.2e-9
SETTLE_RAMPS = 4
SETTLE_OHMS = 20e3
PROBE_SPANS = 100
MAX_DOUBLINGS = 6

# ngspice's truncation-error control picks the steps below a maximum step of STEP_SHARE of the
# edge's output transition; the probe's transition sets PROBE_SHARE of it, so that a measured
# transition up to a tenth shorter still keeps the step within STEP_SHARE
METHOD = "gear"
RELTOL = 1e-4
STEP_SHARE = 0.075
PROBE_SHARE = 0.0675
# ngspice's default charge tolerance (1e-14 C) floors the error tolerance far above the charge of a
# light load (0.5 fF at 1.2 V is 6e-16 C), so at light loads the error control never cut a step and
# a slow ramp's output was sampled too coarsely where the transfer curve bends. CHGTOL is a
# six-hundredth of that charge; at 1e-20 C a run at reltol 1e-5 stopped on a step too small at a
# ramp corner. TRTOL takes the truncation-error estimate as it stands, not seven times looser.
CHGTOL = 1e-18
TRTOL = 1

# an edge's window ends SETTLE_SLEWS times the larger of its output transition and DELAY_SHARE of
# its delay after the later of its input ramp's end and its output's crossing (see settled); the
# last QUIET_SLEWS of them give the leakage current
SETTLE_SLEWS = 8
QUIET_SLEWS = 2
DELAY_SHARE = 0.5
# a measured run goes on this many steps past its last window
STOP_STEPS = 10
PULL_OHMS = 1e6
# the capacitance deck rests this long, four ramps and SETTLE_OHMS times the load after each ramp
CAPACITANCE_SETTLE_S = 1e-9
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
    """One cell at one corner: its copy, ports, header values, model text and run settings."""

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

    Each edge is a run of its own from the DC state before its ramp: edge a with the related pin
    rising, edge b with it falling, both ramps starting at ARC_START_S. A probe over a generous
    window finds the output's delay and transition, and runs again over a doubled window, up to
    MAX_DOUBLINGS times, while the output has not crossed its far slew threshold. The measured run
    then takes PROBE_SHARE of that transition as its maximum step, and its window ends where
    settled() puts it. It runs once more at a smaller step should its own transition call for one
    under STEP_SHARE. The session prints the steps, windows and doublings it took. A point with
    steps runs each edge once, over the windows given.
    """

    transition_ps: float
    load_ff: float
    ramp_a: float           # the rising ramp
    ramp_b: float           # the falling ramp
    cross_a: float          # from the ramp's start to the input's threshold crossing
    cross_b: float
    settle: float           # of the probe's windows
    end_a: float            # of each edge's window
    end_b: float
    step_a: float = None
    step_b: float = None

    @property
    def start(self):
        return ARC_START_S

    @property
    def load(self):
        return float(f"{self.load_ff * 1e-15:.12g}")

    @property
    def probe_step(self):
        return self.settle / PROBE_SPANS

    @property
    def fixed(self):
        return self.step_a is not None

    def stop(self, edge):
        """The run goes on past the window, so that the window's end is a time inside the run."""
        end, step, ramp = (self.end_a, self.step_a, self.ramp_a) if edge == "a" else (self.end_b, self.step_b, self.ramp_b)
        return end + (STOP_STEPS * step if step is not None else ramp)

    @property
    def key(self):
        return (self.transition_ps, self.load_ff)


def arc_point(header, transition_ps, load_ff, fixed=None):
    """A point's times. Without fixed the windows are the probe's generous ones; fixed gives
    (step_a, step_b, end_a, end_b) in s, which a measured run printed."""
    if not transition_ps > 0 or not load_ff > 0:
        raise DeckError(f"transition and load must be positive, not {transition_ps} ps and {load_ff} fF")
    rise = header.full_ramp_ps(transition_ps) * 1e-12
    fall = header.full_ramp_fall_ps(transition_ps) * 1e-12
    settle = SETTLE_S + SETTLE_RAMPS * max(rise, fall) + SETTLE_OHMS * load_ff * 1e-15
    times = dict(end_a=ARC_START_S + rise + settle, end_b=ARC_START_S + fall + settle)
    if fixed is not None:
        step_a, step_b, end_a, end_b = fixed
        if not (step_a > 0 and step_b > 0 and end_a > ARC_START_S + rise and end_b > ARC_START_S + fall):
            raise DeckError(f"a run at given steps needs positive steps and windows that hold the ramps, not "
                            f"steps {step_a} and {step_b}, windows to {end_a} and {end_b}")
        times = dict(step_a=step_a, step_b=step_b, end_a=end_a, end_b=end_b)
    # a falling input crosses its threshold once the ramp has covered the rest of the swing
    return ArcPoint(transition_ps=float(transition_ps), load_ff=float(load_ff), ramp_a=rise, ramp_b=fall,
                    cross_a=header.input_threshold_rise * rise, cross_b=(1 - header.input_threshold_fall) * fall,
                    settle=settle, **times)


def settled(start, ramp, cross, delay, slew, slews=SETTLE_SLEWS):
    """When an edge has settled: slews times the larger of its output transition and its delay
    after the later of the input ramp's end and the output's crossing. The delay stands for the
    cell's inner stages, whose nodes can settle long after a strong output stage has switched."""
    return max(start + ramp, start + cross + delay) + slews * max(slew, DELAY_SHARE * delay)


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
    """Per edge: the run's maximum step and window end, how often its probe's window was doubled,
    its time points, delay, transition, and per powered supply the charge over the window and the
    mean current over its quiet end."""
    names = []
    for edge in "ab":
        names += [f"step_{edge}", f"end_{edge}", f"doublings_{edge}", f"points_{edge}", f"delay_{edge}",
                  f"slew_{edge}"]
        for supply in setup.powered:
            names += [f"charge_{edge}_{supply.lower()}", f"current_{edge}_{supply.lower()}"]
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


def _vectors(setup):
    """Per edge, the measures that the session prints from vectors; step, end and doublings come
    from strings."""
    return {edge: [name for name in arc_measures(setup) if name.split("_")[1] == edge
                   and name.split("_")[0] not in ("step", "end", "doublings")] for edge in "ab"}


def arc_deck(setup, pin, sense, side_levels, points, until=None, reltol=RELTOL, chgtol=None, trtol=None):
    """One session over points. With until (s, a transition) each point runs its probe only, and
    the session stops after the first point whose slower output edge reaches until. chgtol and
    trtol are CHGTOL and TRTOL unless given."""
    if not points:
        raise DeckError(f"{setup.cell}: an arc session needs at least one point")
    edge_a, edge_b = edges(setup.header, sense)
    return _environment.get_template("arc.sp.j2").render(
        pin=pin, sense=sense, side_inputs=_side_inputs(setup, pin, side_levels), points=points,
        edge_a=edge_a, edge_b=edge_b, powered=setup.powered, vectors=_vectors(setup),
        probe_share=PROBE_SHARE, step_rule=STEP_SHARE, settle_slews=SETTLE_SLEWS, quiet_slews=QUIET_SLEWS,
        delay_share=DELAY_SHARE, stop_steps=STOP_STEPS, max_doublings=MAX_DOUBLINGS, method=METHOD, reltol=reltol,
        chgtol=CHGTOL if chgtol is None else chgtol, trtol=TRTOL if trtol is None else trtol, until=until,
        **setup.values())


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


@dataclass(frozen=True)
class CapacitancePoint:
    """The capacitance deck's times, in seconds: the pin rises, rests and falls in one run."""

    transition_ps: float
    load_ff: float
    rise_start: float
    rise_end: float
    fall_start: float
    fall_end: float
    end: float
    stop: float
    step: float
    load: float


def capacitance_point(header, transition_ps, load_ff):
    if not transition_ps > 0 or not load_ff > 0:
        raise DeckError(f"transition and load must be positive, not {transition_ps} ps and {load_ff} fF")
    rise = header.full_ramp_ps(transition_ps) * 1e-12
    fall = header.full_ramp_fall_ps(transition_ps) * 1e-12
    settle = CAPACITANCE_SETTLE_S + SETTLE_RAMPS * max(rise, fall) + SETTLE_OHMS * load_ff * 1e-15
    fall_start = FIRST_EDGE_S + rise + settle
    end = fall_start + fall + settle
    return CapacitancePoint(transition_ps=float(transition_ps), load_ff=float(load_ff), rise_start=FIRST_EDGE_S,
                            rise_end=FIRST_EDGE_S + rise, fall_start=fall_start, fall_end=fall_start + fall, end=end,
                            stop=end + min(rise, fall),
                            step=min(rise, fall) / CAPACITANCE_STEPS_PER_RAMP, load=float(f"{load_ff * 1e-15:.12g}"))


def capacitance_deck(setup, pin, side_levels, point, sense=False):
    """Input charge over a rising and a falling edge, from the driving source's current, or with
    sense through a 0 V source in series with the pin."""
    return _environment.get_template("capacitance.sp.j2").render(
        pin=pin, sense=sense, measured="vsense" if sense else f"v{pin}", point=point, lead=CHARGE_LEAD_S,
        side_inputs=_side_inputs(setup, pin, side_levels), **setup.values())

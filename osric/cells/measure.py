"""Characterisation runs of one cell in ngspice, through the cache.

prepare(kit, cell, build_root, corner) gives the Setup that every call below takes.

arc_points(setup, related_pin, sense, side_levels, points)
    {(transition_ps, load_ff): {cell_rise, cell_fall, rise_transition, fall_transition,
    rise_energy, fall_energy}} in ps and fJ; rise and fall name the output edge.
arc_raw(...) gives the same points as measured (s, C, A), with the step and windows each run took.
max_load(setup, related_pin, sense, max_transition_ps, side_levels) -> fF
truth_table(setup) -> {input bits: 0, 1 or "z"}; bits in setup.ports.inputs order
function(setup), three_state(setup) -> Liberty boolean
pin_capacitance(setup, pin), pin_capacitance_by_sense_source(setup, pin) -> (rise_ff, fall_ff)
leakage(setup) -> [(when, nW)]; leakage_states(setup) adds each source's current

Every measure that ngspice fails, skips or garbles raises SpiceError naming the cell, the pin,
the point and the measure.
"""

import hashlib
import itertools
import json
import math
import os
import re
import threading
import time
from dataclasses import dataclass
from pathlib import Path

from .. import kits
from ..spice import run
from ..spice.run import SpiceError, ngspice_version
from . import decks, kitcells
from .decks import PROBE_SHARE, RELTOL, SETTLE_SLEWS, STEP_SHARE, Setup

CAPACITANCE_TRANSITION_PS = 50.0
CAPACITANCE_LOAD_FF = 5.0
FIRST_MAX_LOAD_FF = 0.5
MAX_LOAD_DOUBLINGS = 16
DRIVEN_SHARE = 0.1
ROUNDING = 1e-5                 # ngspice prints six digits

PROBE_MEASURES = ["slew_a", "slew_b", "doublings_a", "doublings_b"]

RESULT = re.compile(r"^osric\s+(\S+)\s+(\S+)\s+(\S*)\s*$")
NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")
FAILED = re.compile(r"^\s*meas\w*\s+\w+\s+(\w+)\b.*\bfailed!")
OUT_OF_INTERVAL = re.compile(r"measure\s+(\w+)\b.*out of interval")
NO_VARIABLE = re.compile(r"&(\w+): no such variable")
UNSETTLED = re.compile(r"^osric\s+(p\d+)\s+unsettled_([ab])\s+(\S+)\s*$")


def prepare(kit, cell, build_root="build", corner=None, copy=True):
    """Setup of one cell at one corner (the kit's first when None).

    With copy the cell's subcircuit is copied from the kit again; without, the copy already in
    build_root/cells/KIT is used as it stands.
    """
    item = kitcells.corner(kit, corner)
    build_root = Path(build_root).resolve()
    if copy:
        path = kitcells.copy_cell(kit, cell, build_root)
    else:
        path = kitcells.cell_copy(kit, cell, build_root)
        if not path.is_file():
            raise kitcells.CellError(f"no copy of {cell} at {path}")
    header = kits.read_header(kits.kit_path(kit, item.liberty))
    return Setup(kit=kit, corner=item.name, cell=cell, copy=path, ports=kitcells.ports(kit, cell, path),
                 header=header, models=kitcells.models(kit, item.name), spiceinit=kitcells.spiceinit(kit),
                 build_root=build_root)


# cache

def files_digest(setup, text):
    """SHA-256 over the bytes of every file the deck reads."""
    digest = hashlib.sha256()
    for path in kitcells.deck_files(text, setup.spiceinit, _run_folder(setup)):
        # files of the build by their place in it, so that a copy of the project hits the same keys
        name = path.relative_to(setup.build_root) if path.is_relative_to(setup.build_root) else path
        digest.update(str(name).encode() + b"\0" + kitcells.file_bytes(path) + b"\0")
    return digest.hexdigest()


def point_key(setup, text, digest=None):
    """Cache key of a one-point deck: its text, the ngspice version, the run settings and the
    bytes of every file it reads."""
    digest = digest or files_digest(setup, text)
    key = hashlib.sha256()
    for part in (text, ngspice_version(), setup.spiceinit, digest):
        key.update(part.encode() + b"\0")
    return key.hexdigest()


class Cache(run.Cache):
    """Measured values per point, one JSON file of named numbers each."""

    def get(self, key, names):
        path = self._path(key)
        try:
            data = json.loads(path.read_text(encoding="utf-8"))
        except FileNotFoundError:
            return None
        except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
            return self._drop(path, f"cannot be read ({error})")
        if not isinstance(data, dict):
            return self._drop(path, "is not a JSON object")
        if not set(names) <= set(data):
            return self._drop(path, f"lacks measure {sorted(set(names) - set(data))[0]!r}")
        if not all(isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)
                   for value in data.values()):
            return self._drop(path, "holds a value that is not a finite number")
        return {name: float(value) for name, value in data.items()}

    def _encode(self, values):
        return values


def _cache(setup):
    return Cache(setup.build_root / "cache" / "cells")


# job slots and tallies

_jobs = run.cores()
_slots = threading.BoundedSemaphore(_jobs)
_tallies = {}
_lock = threading.Lock()


def set_jobs(count):
    """Let at most count ngspice sessions of the characteriser run at once."""
    global _jobs, _slots
    if isinstance(count, bool) or not isinstance(count, int) or count < 1:
        raise ValueError(f"the number of jobs must be a whole number of at least 1, not {count!r}")
    _jobs, _slots = count, threading.BoundedSemaphore(count)


def jobs():
    return _jobs


@dataclass
class Tally:
    """ngspice work of one cell: every session, and the arc runs with their time points."""

    sessions: int = 0
    seconds: float = 0.0
    runs: int = 0
    points: int = 0
    arc_seconds: float = 0.0
    doubled: int = 0        # probes that ran again over a doubled window

    def add_session(self, seconds, arc):
        with _lock:
            self.sessions += 1
            self.seconds += seconds
            if arc:
                self.arc_seconds += seconds

    def add_runs(self, runs, points):
        with _lock:
            self.runs += runs
            self.points += int(points)

    def add_doubled(self, probes):
        with _lock:
            self.doubled += probes


def tally(setup):
    with _lock:
        return _tallies.setdefault((setup.kit, setup.corner, setup.cell), Tally())


# runs

def _run_folder(setup):
    # one folder per worker, threads included, so that sessions never share a deck or a log
    return setup.build_root / "run" / "cells" / f"worker-{os.getpid()}-{threading.get_ident()}"


def run_session(setup, text, what, arc=False):
    """Run one deck in batch mode in the worker's folder, once a job slot is free, and return its log."""
    ngspice_version()
    slots = _slots
    with slots:
        started = time.monotonic()
        log = run.run_batch(text, _run_folder(setup), setup.spiceinit, what)
        tally(setup).add_session(time.monotonic() - started, arc)
    return log


def parse_log(log, expected, what, places, labels=None):
    """Values of an osric log, {tag: {name: value}}.

    expected maps each tag to the names it must carry; places names each tag and labels some
    measures for messages. A tag absent from expected that has no lines is not asked for.
    """
    labels = labels or {}

    def where(measure):
        tag, _, name = measure.partition("_")
        name = name or measure
        label = f" ({labels[name]})" if name in labels else ""
        return f"measure {name}{label} at {places.get(tag, tag)}"

    for line in log.splitlines():
        for pattern in (FAILED, OUT_OF_INTERVAL):
            match = pattern.search(line)
            if match:
                raise SpiceError(f"{what}: ngspice failed {where(match.group(1))}: {line.strip()}")
    for line in log.splitlines():
        match = NO_VARIABLE.search(line)
        if match:
            raise SpiceError(f"{what}: ngspice has no value for {where(match.group(1))}: {line.strip()}")
        if re.match(r"\s*error\b", line, flags=re.IGNORECASE):
            raise SpiceError(f"{what}: ngspice reported: {line.strip()}")

    found = {}
    for line in log.splitlines():
        if not re.match(r"osric\s", line):
            continue
        match = RESULT.match(line.strip())
        if not match:
            raise SpiceError(f"{what}: garbled result line {line.strip()!r}")
        tag, name, value = match.groups()
        if not NUMBER.match(value) or not math.isfinite(float(value)):
            raise SpiceError(f"{what}: {where(tag + '_' + name)} is {value!r}, not a number")
        found.setdefault(tag, {})[name] = float(value)
    for tag, names in expected.items():
        for name in names:
            if name not in found.get(tag, {}):
                raise SpiceError(f"{what}: ngspice printed no {where(tag + '_' + name)}")
    return found


def cached_session(setup, text, expected, what, places):
    """A session that is one cache point."""
    cache = _cache(setup)
    key = point_key(setup, text)
    names = [f"{tag} {name}" for tag, items in expected.items() for name in items]
    stored = cache.get(key, names)
    if stored is None:
        found = parse_log(run_session(setup, text, what), expected, what, places)
        stored = {f"{tag} {name}": found[tag][name] for tag, items in expected.items() for name in items}
        cache.put(key, stored)
    return {tag: {name: stored[f"{tag} {name}"] for name in items} for tag, items in expected.items()}


# arcs

def _arc_what(setup, pin, sense, side_levels=None):
    side = "".join(f", {name}={level}" for name, level in sorted((side_levels or {}).items()))
    return f"{setup.cell} {pin} to {setup.ports.output} ({sense}{side}, {setup.kit} {setup.corner})"


def _place(point):
    return f"transition {point.transition_ps:g} ps, load {point.load_ff:g} fF"


def _arc_labels(setup, sense):
    labels = {}
    for name, edge in zip("ab", decks.edges(setup.header, sense)):
        labels[f"delay_{name}"] = labels[f"probe_delay_{name}"] = f"cell_{edge.output}"
        labels[f"slew_{name}"] = labels[f"probe_slew_{name}"] = f"{edge.output}_transition"
        for supply in setup.powered:
            labels[f"charge_{name}_{supply.lower()}"] = f"{supply} charge, {edge.output}_energy"
            labels[f"current_{name}_{supply.lower()}"] = f"{supply} leakage, {edge.output}_energy"
    return labels


def _step_ok(values):
    """Each edge's maximum step is within STEP_SHARE of its own measured transition."""
    return all(values[f"step_{edge}"] <= STEP_SHARE * values[f"slew_{edge}"] * (1 + ROUNDING) for edge in "ab")


def _check_settle(setup, pin, sense, side_levels, point, values):
    """Each window must outlast its output's settling by the measured delay and transition, which
    the probe only estimated; half the planned transitions after the crossing must fit."""
    windows = (
        ("rising", "a", decks.settled(point.start, point.ramp_a, point.cross_a, values["delay_a"], values["slew_a"],
                                      SETTLE_SLEWS / 2)),
        ("falling", "b", decks.settled(point.start, point.ramp_b, point.cross_b, values["delay_b"], values["slew_b"],
                                       SETTLE_SLEWS / 2)),
    )
    for input_edge, edge, needed in windows:
        end = values[f"end_{edge}"]
        if end < needed * (1 - ROUNDING):
            raise SpiceError(f"{_arc_what(setup, pin, sense, side_levels)}: the window of the {input_edge} input ends "
                             f"at {end:.4g} s, before its output settles at {needed:.4g} s, at {_place(point)}")


def _run_arc(setup, pin, sense, side_levels, points, until=None, reltol=RELTOL, chgtol=None, trtol=None):
    """Run one session; {point: values}. With until, the probes' slews only, and the points after
    the until stop left out."""
    text = decks.arc_deck(setup, pin, sense, side_levels, points, until, reltol, chgtol, trtol)
    names = decks.arc_measures(setup) if until is None else PROBE_MEASURES
    tags = {f"p{index}": point for index, point in enumerate(points)}
    places = {tag: _place(point) for tag, point in tags.items()}
    expected = {"p0": names} if until is not None else {tag: names for tag in tags}
    what = _arc_what(setup, pin, sense, side_levels)
    log = run_session(setup, text, what, arc=True)
    _check_unsettled(setup, pin, sense, log, tags, what)
    found = parse_log(log, expected, what, places, _arc_labels(setup, sense))
    result = {}
    for tag, point in tags.items():
        if tag not in found:
            continue
        missing = [name for name in names if name not in found[tag]]
        if missing:
            raise SpiceError(f"{what}: ngspice printed no measure {missing[0]} "
                             f"at {_place(point)}")
        if until is None:
            _check_settle(setup, pin, sense, side_levels, point, found[tag])
        result[point] = found[tag]
    if until is None:
        tally(setup).add_runs(2 * len(result), sum(values["points_a"] + values["points_b"] for values in result.values()))
    tally(setup).add_doubled(sum(values[f"doublings_{edge}"] > 0 for values in result.values() for edge in "ab"))
    return result


def _check_unsettled(setup, pin, sense, log, tags, what):
    """A probe whose output had not crossed its far slew threshold at the end of its last doubled
    window stops the run."""
    for line in log.splitlines():
        match = UNSETTLED.match(line.strip())
        if not match:
            continue
        tag, name, window = match.groups()
        if tag not in tags or not NUMBER.match(window):
            raise SpiceError(f"{what}: garbled result line {line.strip()!r}")
        edge = decks.edges(setup.header, sense)["ab".index(name)]
        raise SpiceError(f"{what}: {setup.ports.output} has not crossed {edge.slew_to:.4g} V, the far slew threshold "
                         f"of {edge.output}_transition, after {pin} {edge.input}s, by the end of a "
                         f"{float(window) * 1e9:.4g} ns probe window doubled {decks.MAX_DOUBLINGS} times, "
                         f"at {_place(tags[tag])}")


def _refine_steps(setup, pin, sense, side_levels, measured):
    """Run again, once, any point whose step exceeds STEP_SHARE of a measured transition, at
    PROBE_SHARE of each edge's transition over the same windows."""
    late = {point: decks.arc_point(setup.header, point.transition_ps, point.load_ff,
                                   (PROBE_SHARE * values["slew_a"], PROBE_SHARE * values["slew_b"],
                                    values["end_a"], values["end_b"]))
            for point, values in measured.items() if not _step_ok(values)}
    if not late:
        return measured
    again = _run_arc(setup, pin, sense, side_levels, list(late.values()))
    result = dict(measured)
    for point, fixed in late.items():
        if not _step_ok(again[fixed]):
            raise SpiceError(f"{_arc_what(setup, pin, sense, side_levels)}: steps {again[fixed]['step_a']:.3g} s and "
                             f"{again[fixed]['step_b']:.3g} s are not both within {STEP_SHARE:g} of their output "
                             f"transitions at {_place(point)}")
        result[point] = again[fixed]
    return result


def arc_raw(setup, related_pin, sense, side_levels, points, fixed=None, reltol=RELTOL, chgtol=None, trtol=None):
    """Measured values per (transition_ps, load_ff), for edge a (input rising) and b (input
    falling) each: the run's maximum step and the end of its window (s), its time points, delay
    and slew (s), and per supply at vdd the charge over the window and the mean current over the
    window's quiet end.

    With fixed, {point: (step_a, step_b, end_a, end_b)} in s, every point runs once at those
    steps over those windows, with reltol, chgtol and trtol, and nothing is cached.
    """
    points = sorted({(float(x), float(y)) for x, y in points})
    if fixed is not None:
        planned = [decks.arc_point(setup.header, x, y, fixed[(x, y)]) for x, y in points]
        measured = _run_arc(setup, related_pin, sense, side_levels, planned, reltol=reltol, chgtol=chgtol,
                            trtol=trtol)
        return {point.key: measured[point] for point in planned}

    planned = [decks.arc_point(setup.header, x, y) for x, y in points]

    cache = _cache(setup)
    names = decks.arc_measures(setup)
    session = decks.arc_deck(setup, related_pin, sense, side_levels, planned)
    digest = files_digest(setup, session)
    result, missing = {}, {}
    for point in planned:
        key = point_key(setup, decks.arc_deck(setup, related_pin, sense, side_levels, [point]), digest)
        stored = cache.get(key, names)
        if stored is None:
            missing[point] = key
        else:
            result[point.key] = stored
    if missing:
        measured = _run_arc(setup, related_pin, sense, side_levels, list(missing))
        measured = _refine_steps(setup, related_pin, sense, side_levels, measured)
        for point, key in missing.items():
            cache.put(key, measured[point])
            result[point.key] = measured[point]
    return {point.key: result[point.key] for point in planned}


def energies(setup, sense, point, values):
    """Internal energy (fJ) of each output edge: supply energy over the edge's window, less the
    load's C V^2 where the supply charges it and less the leakage over the window."""
    edge_a, edge_b = decks.edges(setup.header, sense)
    # each charge window opens one step before its ramp, or at the run's start
    windows = {edge: values[f"end_{edge}"] - max(0.0, point.start - values[f"step_{edge}"]) for edge in "ab"}
    result = {}
    for name, edge in (("a", edge_a), ("b", edge_b)):
        charge = -sum(values[f"charge_{name}_{supply.lower()}"] for supply in setup.powered)
        leaking = -sum(values[f"current_{name}_{supply.lower()}"] for supply in setup.powered)
        energy = setup.vdd * (charge - leaking * windows[name])
        if edge.output == "rise":
            energy -= point.load * setup.vdd ** 2
        result[f"{edge.output}_energy"] = energy * 1e15
    return result


def figures(setup, sense, point, values):
    """Liberty figures of one measured point, in ps and fJ."""
    edge_a, edge_b = decks.edges(setup.header, sense)
    result = {}
    for name, edge in (("a", edge_a), ("b", edge_b)):
        result[f"cell_{edge.output}"] = values[f"delay_{name}"] * 1e12
        result[f"{edge.output}_transition"] = values[f"slew_{name}"] * 1e12 / setup.header.slew_derate
    result.update(energies(setup, sense, point, values))
    return result


def arc_points(setup, related_pin, sense, side_levels, points):
    """{(transition_ps, load_ff): {cell_rise, cell_fall, rise_transition, fall_transition,
    rise_energy, fall_energy}} in ps and fJ, from one session over the points not cached."""
    raw = arc_raw(setup, related_pin, sense, side_levels, points)
    return {key: figures(setup, sense, decks.arc_point(setup.header, *key), values) for key, values in raw.items()}


def max_load(setup, related_pin, sense, max_transition_ps, side_levels=None):
    """Load (fF) at which the slower output edge's transition reaches max_transition_ps with an
    input transition of max_transition_ps, interpolated in log between the bracketing loads.

    One session of probes over 0.5 fF x 2^k finds the bracket, which is then measured as a grid
    point is. Should the measured transitions not bracket the target, the bracket moves by one
    load at a time.
    """
    what = _arc_what(setup, related_pin, sense, side_levels)
    loads = [FIRST_MAX_LOAD_FF * 2 ** k for k in range(MAX_LOAD_DOUBLINGS + 1)]
    planned = [decks.arc_point(setup.header, max_transition_ps, load) for load in loads]
    target = max_transition_ps * 1e-12 * setup.header.slew_derate
    text = decks.arc_deck(setup, related_pin, sense, side_levels, planned, until=target)

    cache = _cache(setup)
    key = point_key(setup, text)
    stored = cache.get(key, [])
    if stored is None:
        probed = _run_arc(setup, related_pin, sense, side_levels, planned, until=target)
        stored = {f"{point.load_ff!r} {name}": value for point, values in probed.items()
                  for name, value in values.items()}
        cache.put(key, stored)

    def slowest(values):
        return max(values["slew_a"], values["slew_b"])

    probed = {}
    for load in loads:
        values = {name.split(" ")[1]: value for name, value in stored.items() if name.split(" ")[0] == repr(load)}
        if values:
            probed[load] = values
    reached = [load for load in loads if load in probed and slowest(probed[load]) >= target]
    if not reached:
        raise SpiceError(f"{what}: transition stays below {max_transition_ps:g} ps up to {loads[-1]:g} fF")

    upper = loads.index(reached[0])
    for _ in range(len(loads)):
        if upper == 0:
            raise SpiceError(f"{what}: transition reaches {max_transition_ps:g} ps already at {loads[0]:g} fF")
        if upper == len(loads):
            raise SpiceError(f"{what}: transition stays below {max_transition_ps:g} ps up to {loads[-1]:g} fF")
        lower_load, upper_load = loads[upper - 1], loads[upper]
        measured = arc_raw(setup, related_pin, sense, side_levels,
                           [(max_transition_ps, lower_load), (max_transition_ps, upper_load)])
        low = slowest(measured[(float(max_transition_ps), float(lower_load))])
        high = slowest(measured[(float(max_transition_ps), float(upper_load))])
        if low >= target:
            upper -= 1
        elif high < target:
            upper += 1
        else:
            share = math.log(target / low) / math.log(high / low)
            return math.exp(math.log(lower_load) + share * math.log(upper_load / lower_load))
    raise SpiceError(f"{what}: no two loads bracket {max_transition_ps:g} ps")


# logic

def _logic_what(setup):
    return f"{setup.cell} logic ({setup.kit} {setup.corner})"


def truth_table(setup):
    """Output per input vector: 0 or 1 where it is driven, "z" where it follows a 1 MOhm pull to
    either rail. Keys are bits in setup.ports.inputs order."""
    vectors = decks.vectors(setup)
    places = {f"v{index}": f"inputs {vector.when}" for index, vector in enumerate(vectors)}
    found = cached_session(setup, decks.logic_deck(setup), {tag: ["down", "up"] for tag in places},
                          _logic_what(setup), places)
    table = {}
    margin = DRIVEN_SHARE * setup.vdd
    for index, vector in enumerate(vectors):
        down, up = found[f"v{index}"]["down"], found[f"v{index}"]["up"]
        if max(down, up) <= margin:
            table[vector.bits] = 0
        elif min(down, up) >= setup.vdd - margin:
            table[vector.bits] = 1
        elif down <= margin and up >= setup.vdd - margin:
            table[vector.bits] = "z"
        else:
            raise SpiceError(f"{_logic_what(setup)}: output {setup.ports.output} sits at {down:.4g} V pulled down "
                             f"and {up:.4g} V pulled up with inputs {vector.when}, neither a level nor floating")
    return table


def _implicants(ones, dont_care, width):
    """Prime implicants as strings over 0, 1 and -, by repeated merging."""
    terms = {format(value, f"0{width}b") for value in ones | dont_care}
    primes = set()
    # every round adds a dash to each merged term, so width + 1 rounds leave none to merge
    for _ in range(width + 1):
        merged, used = set(), set()
        for a, b in itertools.combinations(sorted(terms), 2):
            differ = [i for i in range(width) if a[i] != b[i]]
            if len(differ) == 1 and "-" not in (a[differ[0]], b[differ[0]]):
                merged.add(a[:differ[0]] + "-" + a[differ[0] + 1:])
                used |= {a, b}
        primes |= terms - used
        terms = merged
    return primes


def _covers(term, value, width):
    bits = format(value, f"0{width}b")
    return all(t in ("-", b) for t, b in zip(term, bits))


def _literals(term):
    return sum(bit != "-" for bit in term)


def _cover(primes, ones, width):
    """Fewest primes that cover ones, then fewest literals; the first such set in sorted order.

    Essential primes are taken first and the rest is searched by size, which stays small for the
    few inputs of a standard cell.
    """
    reach = {term: frozenset(value for value in ones if _covers(term, value, width)) for term in sorted(primes)}
    chosen = []
    for value in sorted(ones):
        holders = [term for term, covered in reach.items() if value in covered]
        if len(holders) == 1 and holders[0] not in chosen:
            chosen.append(holders[0])
    left = set(ones).difference(*(reach[term] for term in chosen))
    useful = [term for term, covered in reach.items() if covered & left and term not in chosen]
    for size in range(len(useful) + 1):
        best = None
        for extra in itertools.combinations(useful, size):
            if left <= set().union(*(reach[term] for term in extra)):
                literals = sum(_literals(term) for term in extra)
                if best is None or literals < best[0]:
                    best = (literals, extra)
        if best is not None:
            return chosen + list(best[1])
    raise ValueError(f"the primes {sorted(primes)} do not cover the minterms {sorted(ones)}")


def boolean(pins, ones, dont_care=()):
    """Liberty sum of products over pins of the minterms in ones (bit 0 is the last pin), with the
    fewest products and then the fewest literals."""
    width = len(pins)
    ones, dont_care = set(ones), set(dont_care)
    if not ones:
        return "0"
    if len(ones | dont_care) == 2 ** width:
        return "1"
    products = []
    for term in _cover(_implicants(ones, dont_care, width), ones, width):
        factors = [pin if bit == "1" else f"!{pin}" for pin, bit in zip(pins, term) if bit != "-"]
        products.append("&".join(factors))
    if len(products) == 1:
        return products[0]
    return " | ".join(f"({product})" if "&" in product else product for product in products)


def _minterm(bits):
    return int("".join(str(bit) for bit in bits), 2)


def _check_table(setup, table):
    """A truth table holds every input vector once, each at 0, 1 or z."""
    width = len(setup.ports.inputs)
    vectors = set(itertools.product((0, 1), repeat=width))
    if set(table) != vectors:
        odd = sorted(set(table) ^ vectors, key=str)
        raise SpiceError(f"{_logic_what(setup)}: the truth table over {', '.join(setup.ports.inputs)} "
                         f"has no level or an extra one at inputs {odd[0]!r}")
    for bits, level in sorted(table.items()):
        if level not in (0, 1, "z"):
            raise SpiceError(f"{_logic_what(setup)}: level {level!r} at inputs {bits!r} is not 0, 1 or z")


def function(setup, table=None):
    """The output's Liberty function from the truth table; floating vectors are don't-cares."""
    table = table if table is not None else truth_table(setup)
    _check_table(setup, table)
    ones = {_minterm(bits) for bits, level in table.items() if level == 1}
    floating = {_minterm(bits) for bits, level in table.items() if level == "z"}
    if len(floating) == len(table):
        raise SpiceError(f"{_logic_what(setup)}: output floats for every input vector")
    return boolean(setup.ports.inputs, ones, floating)


def three_state(setup, table=None):
    """Liberty three_state condition (output floating), or None for a driven output."""
    table = table if table is not None else truth_table(setup)
    _check_table(setup, table)
    floating = {_minterm(bits) for bits, level in table.items() if level == "z"}
    return boolean(setup.ports.inputs, floating) if floating else None


# pin capacitance

def _side(setup, pin, side_levels):
    return side_levels if side_levels is not None else {name: 0 for name in setup.ports.inputs if name != pin}


def _capacitance(setup, pin, side_levels, transition_ps, load_ff, sense):
    point = decks.capacitance_point(setup.header, transition_ps, load_ff)
    text = decks.capacitance_deck(setup, pin, _side(setup, pin, side_levels), point, sense)
    how = "through a sense source" if sense else "from the source"
    what = f"{setup.cell} pin {pin} capacitance {how} ({setup.kit} {setup.corner})"
    names = ["charge_rise", "charge_fall"]
    values = cached_session(setup, text, {"pin": names}, what, {"pin": _place(point)})["pin"]
    # the driving source's current flows out of its + node while the pin charges; a sense
    # source in series sees the same current the other way
    sign = 1.0 if sense else -1.0
    rise = sign * values["charge_rise"] / setup.vdd * 1e15
    fall = -sign * values["charge_fall"] / setup.vdd * 1e15
    if not (rise > 0 and fall > 0):
        raise SpiceError(f"{what}: charge over swing is {rise:.4g} fF rising and {fall:.4g} fF falling, "
                         f"not both positive")
    return rise, fall


def pin_capacitance(setup, pin, side_levels=None, transition_ps=CAPACITANCE_TRANSITION_PS,
                    load_ff=CAPACITANCE_LOAD_FF):
    """(rise_ff, fall_ff): charge the pin's source delivers over a rising and a falling edge,
    over the swing. Side inputs default to 0."""
    return _capacitance(setup, pin, side_levels, transition_ps, load_ff, sense=False)


def pin_capacitance_by_sense_source(setup, pin, side_levels=None, transition_ps=CAPACITANCE_TRANSITION_PS,
                                    load_ff=CAPACITANCE_LOAD_FF):
    """The same charge over swing, read from a 0 V source in series with the pin."""
    return _capacitance(setup, pin, side_levels, transition_ps, load_ff, sense=True)


# leakage

def leakage_states(setup):
    """Per input vector: when, power (nW) from every source, and the current (A) that each supply
    and input source delivers into the cell."""
    vectors = decks.vectors(setup)
    places = {f"v{index}": f"inputs {vector.when}" for index, vector in enumerate(vectors)}
    sources = [name.lower() for name in list(setup.ports.supplies) + list(setup.ports.inputs)]
    what = f"{setup.cell} leakage ({setup.kit} {setup.corner})"
    found = cached_session(setup, decks.leakage_deck(setup), {tag: sources for tag in places}, what, places)
    states = []
    for index, vector in enumerate(vectors):
        values = found[f"v{index}"]
        delivered = {name: -values[name.lower()] for name in list(setup.ports.supplies) + list(setup.ports.inputs)}
        # every source's power, so the gate current of an input held at vdd counts as the kit counts it
        levels = dict(zip(setup.ports.inputs, (setup.vdd * bit for bit in vector.bits)))
        power = (setup.vdd * sum(delivered[name] for name in setup.powered)
                 + sum(levels[name] * delivered[name] for name in setup.ports.inputs)) * 1e9
        if not power > 0:
            raise SpiceError(f"{what}: the sources deliver {power:.4g} nW with inputs {vector.when}")
        states.append({"when": vector.when, "power_nw": power,
                       "supplies": {name: delivered[name] for name in setup.ports.supplies},
                       "inputs": {name: delivered[name] for name in setup.ports.inputs}})
    return states


def leakage(setup):
    """[(when, nW)]: power from every source per input state. Ground-side supplies and inputs held
    low sit at 0 V and deliver none."""
    return [(state["when"], state["power_nw"]) for state in leakage_states(setup)]

"""Bound ratios of reduced models against the full network, seen and unseen points, chosen orders."""

import math
import re
from dataclasses import dataclass, field

BOUND_FRACTION = 0.05
BOUND_FLOOR_PS = 2.0

SEEN_RAMPS = (20.0, 200.0)
UNSEEN_RAMPS = (50.0, 500.0, 1500.0)
RAMPS = (20.0, 50.0, 200.0, 500.0, 1500.0)
MIRROR_RAMP = 200.0
MIRROR_LIMIT = 1e-3


def bound_ratio(model_value, full_value):
    """|error| / max(5% of full, 2 ps); above 1 is a miss."""
    for value in (model_value, full_value):
        if not math.isfinite(value):
            raise ValueError(f"non-finite value {value!r} in a bound ratio")
    return abs(model_value - full_value) / max(BOUND_FRACTION * abs(full_value), BOUND_FLOOR_PS)


def tap_number(label):
    match = re.fullmatch(r"tap(\d+)", label)
    if not match:
        raise ValueError(f"tap name {label!r} does not end in its number (tap1, tap2, ...)")
    return int(match.group(1))


def point_sets(taps, sinks):
    """Seen and unseen (ramp, output) points of one net."""
    odd = [label for label in taps if tap_number(label) % 2 == 1]
    even = [label for label in taps if tap_number(label) % 2 == 0]
    seen = [(ramp, label) for ramp in SEEN_RAMPS for label in list(sinks) + odd]
    unseen = [(ramp, label) for ramp in UNSEEN_RAMPS for label in list(sinks) + even]
    unseen += [(ramp, label) for ramp in SEEN_RAMPS for label in even]
    return seen, unseen


def rise_key(ramp):
    return f"rise{ramp:g}"


@dataclass
class Ratios:
    """Worst delay and slew bound ratio over a set of points, with the point that set each."""

    delay: float = 0.0
    slew: float = 0.0
    delay_at: tuple = None
    slew_at: tuple = None
    missing: list = field(default_factory=list)

    @property
    def worst(self):
        return max(self.delay, self.slew)

    def add(self, point, delay_ratio, slew_ratio):
        if self.delay_at is None or delay_ratio > self.delay:
            self.delay, self.delay_at = delay_ratio, point
        if self.slew_at is None or slew_ratio > self.slew:
            self.slew, self.slew_at = slew_ratio, point

    @property
    def complete(self):
        return not self.missing


def worst_ratios(points, full, model_measures):
    """Ratios over points; model_measures maps (ramp, output) to a Measure, or lacks it."""
    ratios = Ratios()
    for point in points:
        ramp, label = point
        measure = model_measures.get(point)
        if measure is None:
            ratios.missing.append(point)
            continue
        reference = full[(rise_key(ramp), label)]
        ratios.add(point, bound_ratio(measure.delay_ps, reference.delay_ps),
                   bound_ratio(measure.slew_ps, reference.slew_ps))
    return ratios


@dataclass
class Choice:
    """Chosen order of one net and method, and how its seen and unseen points fare."""

    net: str
    method: str
    order: int = None
    seen: Ratios = None
    unseen: Ratios = None
    best_order: int = None
    best_seen: Ratios = None

    @property
    def miss(self):
        if self.order is None:
            return "no order up to 12 meets the seen points"
        if not self.unseen.complete:
            missing = ", ".join(sorted({label for _, label in self.unseen.missing}))
            return f"no usable model at q={self.order} for unseen output(s) {missing}"
        if self.unseen.worst > 1:
            return f"unseen points miss at q={self.order}"
        return None

    @property
    def delay_ratio(self):
        """The gated delay figure of this pair: unseen at the chosen order, else best seen."""
        if self.order is None:
            return self.best_seen.delay
        return math.inf if not self.unseen.complete else self.unseen.delay

    @property
    def slew_ratio(self):
        if self.order is None:
            return self.best_seen.slew
        return math.inf if not self.unseen.complete else self.unseen.slew


def choose_order(net, method, seen, unseen, full, measures_by_order):
    """Least order whose seen points all have a bound ratio of at most 1.

    measures_by_order maps q to {(ramp, output): Measure}, holding only what usable models
    measured, so that a seen point without a model blocks that order.
    """
    choice = Choice(net=net, method=method)
    for q in sorted(measures_by_order):
        ratios = worst_ratios(seen, full, measures_by_order[q])
        if ratios.complete and (choice.best_seen is None or ratios.worst < choice.best_seen.worst):
            choice.best_order, choice.best_seen = q, ratios
        if ratios.complete and ratios.worst <= 1:
            choice.order = q
            choice.seen = ratios
            choice.unseen = worst_ratios(unseen, full, measures_by_order[q])
            return choice
    if choice.best_seen is None:
        choice.best_seen = Ratios(delay=math.inf, slew=math.inf)
    return choice


def mirror_error(full, transition=MIRROR_RAMP):
    """Worst relative difference between the falling run and the rising run of the full network."""
    worst = None
    fall_key = f"fall{transition:g}"
    for (key, label), falling in full.items():
        if key != fall_key:
            continue
        rising = full[(rise_key(transition), label)]
        for a, b in ((falling.delay_ps, rising.delay_ps), (falling.slew_ps, rising.slew_ps)):
            if b == 0:
                raise ValueError(f"rising {label} at {transition:g} ps measured 0, so the mirror can't be judged")
            error = abs(a - b) / abs(b)
            worst = error if worst is None else max(worst, error)
    if worst is None:
        raise ValueError(f"no falling run at {transition:g} ps to check the mirror against")
    return worst

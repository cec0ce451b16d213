"""Findings per net and method, and per stage and calculator, and the worst-first ranking."""

import math
from dataclasses import dataclass

from .compare import bound_ratio

MEASURES = ("delay", "slew")


class FindingError(ValueError):
    pass


@dataclass(frozen=True)
class Finding:
    """One gated bound ratio: a net and method at its chosen order (or best order, for a miss)."""

    net: str
    method: str
    measure: str
    ratio: float
    order: int = None
    miss: str = None

    @property
    def place(self):
        return (self.net, self.method, self.measure)


def net_findings(net):
    """Findings of one net of a wire summary, one per method and measure."""
    found = []
    for method, choice in net["choices"].items():
        for measure in MEASURES:
            ratio = choice.get(f"{measure}_ratio")
            if ratio is None or isinstance(ratio, bool) or not isinstance(ratio, (int, float)) or math.isnan(ratio):
                raise FindingError(f"net {net['name']}: {method} has no {measure} bound ratio ({ratio!r})")
            found.append(Finding(net["name"], method, measure, float(ratio),
                                 choice.get("order") or choice.get("best_order"), choice.get("miss")))
    return found


def rank(findings):
    """Findings by bound ratio, largest first; equal ratios by where they were found."""
    return sorted(findings, key=lambda item: (-item.ratio, item.place))


def worst_nets(summary):
    """One finding per net, its largest bound ratio over methods and measures, worst net first.

    A net left out because its extraction disagrees with its drawing has no ratio, so it ranks
    first, with an infinite one.
    """
    worst = {}
    for net in summary["nets"]:
        findings = net_findings(net)
        if findings:
            worst[net["name"]] = rank(findings)[0]
    for miss in summary.get("misses", ()):
        *_, net, method = miss["key"].split("/")
        if method == "extraction":
            worst[net] = Finding(net, method, "", math.inf, None, miss["reason"])
    return rank(worst.values())


# stages

ELMORE = "elmore"


def _figure(value, what):
    if value is None or isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise FindingError(f"{what} is {value!r}, not a number")
    return float(value)


@dataclass(frozen=True)
class StageFinding:
    """One sink of one stage under one calculator, at one input transition and sink edge.

    theirs are OpenSTA's figures (or the Elmore baseline's delay, which has no slew) and ours are
    ngspice's, both in ps; the bound ratio is the larger of the delay's and the slew's.
    """

    net: str
    driver: str
    calculator: str
    edge: str
    sink: str
    transition_ps: float
    delay_theirs: float
    delay_ours: float
    slew_theirs: float = None
    slew_ours: float = None
    breakdown: str = ""
    remedy: str = None

    def __post_init__(self):
        where = f"stage {self.driver} into {self.net}, {self.calculator}, {self.edge} {self.sink}"
        _figure(self.delay_theirs, f"{where}: the delay")
        _figure(self.delay_ours, f"{where}: ngspice's delay")
        if (self.slew_theirs is None) != (self.slew_ours is None):
            raise FindingError(f"{where}: a slew on one side only")
        if self.slew_theirs is not None:
            _figure(self.slew_theirs, f"{where}: the slew")
            _figure(self.slew_ours, f"{where}: ngspice's slew")

    @property
    def delay_error(self):
        return (self.delay_theirs - self.delay_ours) / self.delay_ours

    @property
    def slew_error(self):
        return None if self.slew_theirs is None else (self.slew_theirs - self.slew_ours) / self.slew_ours

    @property
    def delay_ratio(self):
        return bound_ratio(self.delay_theirs, self.delay_ours)

    @property
    def slew_ratio(self):
        return None if self.slew_theirs is None else bound_ratio(self.slew_theirs, self.slew_ours)

    @property
    def ratio(self):
        return max(self.delay_ratio, self.slew_ratio or 0.0)

    @property
    def place(self):
        return (self.net, self.driver, self.calculator, self.edge, self.sink, self.transition_ps)


def worst_stages(findings):
    """{(driver, net, calculator, edge): the stage's worst finding over sinks and transitions}."""
    worst = {}
    for finding in rank(findings):
        worst.setdefault((finding.driver, finding.net, finding.calculator, finding.edge), finding)
    return worst

"""Findings per net and method, and the worst-net ranking."""

import math
from dataclasses import dataclass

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
    """Findings by bound ratio, largest first; equal ratios by net, method and measure."""
    return sorted(findings, key=lambda item: (-item.ratio, item.net, item.method, item.measure))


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

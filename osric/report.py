"""Text histograms and PNG plots of bound ratios per method and order, and the list of misses."""

import math
from collections import Counter
from pathlib import Path

from .findings import worst_nets
from .projection import MAX_ORDER, METHODS

EDGES = (0.01, 0.1, 0.5, 1.0, 2.0, 10.0)
LABELS = ("<0.01", "0.01-0.1", "0.1-0.5", "0.5-1", "1-2", "2-10", ">10")


def bin_index(ratio):
    if not math.isfinite(ratio):
        return len(EDGES)
    for index, edge in enumerate(EDGES):
        if ratio < edge or (edge == 1.0 and ratio == 1.0):
            return index
    return len(EDGES)


def histogram(values):
    counts = Counter(bin_index(value) for value in values)
    return [counts.get(index, 0) for index in range(len(LABELS))]


def rows_by(summary, measure):
    """{(method, order): [ratios]} over every net and point of the summary."""
    table = {}
    for net in summary["nets"]:
        for row in net["ratios"]:
            value = row[f"{measure}_ratio"]
            if value is None:
                continue
            table.setdefault((row["method"], row["order"]), []).append(value)
    return table


def unusable_counts(summary):
    counts = Counter()
    for net in summary["nets"]:
        for method, q, _, reason in net["unusable"]:
            counts[(method, q, "unstable" if reason == "unstable" else "breakdown")] += 1
    return counts


def text_report(summary):
    lines = [f"OSRIC wire report, kit {summary['kit']}, {len(summary['nets'])} nets",
             "Bound ratio is |error| / max(5% of full, 2 ps); above 1 is a miss. Counts of points per bin.", ""]
    unusable = unusable_counts(summary)
    for measure in ("delay", "slew"):
        table = rows_by(summary, measure)
        lines.append(f"{measure} bound ratio")
        lines.append(f"{'method':<11}{'q':>3} " + "".join(f"{label:>10}" for label in LABELS)
                     + f"{'unstable':>10}{'breakdown':>10}")
        for method in ("elmore",) + METHODS:
            orders = [0] if method == "elmore" else range(1, MAX_ORDER + 1)
            for q in orders:
                values = table.get((method, q), [])
                counts = histogram(values)
                extra = "" if method == "elmore" else (
                    f"{unusable[(method, q, 'unstable')]:>10}{unusable[(method, q, 'breakdown')]:>10}")
                if method == "elmore" and not values:
                    continue
                lines.append(f"{method:<11}{q if q else '-':>3} " + "".join(f"{count:>10}" for count in counts) + extra)
        lines.append("")

    lines.append("chosen orders (seen and unseen worst bound ratio, delay/slew)")
    for net in summary["nets"]:
        for method, choice in net["choices"].items():
            if choice["order"] is None:
                text = f"no order, best q={choice['best_order']}"
            else:
                text = (f"q={choice['order']:<3} seen {choice['seen_delay']:.3f}/{choice['seen_slew']:.3f}"
                        f"  unseen {choice['unseen_delay']:.3f}/{choice['unseen_slew']:.3f}")
            lines.append(f"  {net['name']:<22}{method:<11}{text}")
    lines.append("")
    lines.append("nets by worst bound ratio (unseen points at the chosen order, or best seen order of a miss)")
    for finding in worst_nets(summary):
        order = f"q={finding.order}" if finding.order else "no order"
        lines.append(f"  {finding.ratio:>9.3g}  {finding.net:<22}{finding.method:<11}{finding.measure:<6}{order}"
                     + ("  miss" if finding.miss else ""))
    lines.append("")
    if summary["misses"]:
        lines.append("misses")
        for miss in summary["misses"]:
            lines.append(f"  {miss['key']}  {miss['reason']}")
    else:
        lines.append("misses: none")
    return "\n".join(lines)


def plot(summary, folder):
    """One PNG per measure: a histogram panel per method, one bar group per order."""
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    written = []
    for measure in ("delay", "slew"):
        table = rows_by(summary, measure)
        panels = (("elmore",) if measure == "delay" else ()) + METHODS
        figure, axes = plt.subplots(1, len(panels), figsize=(5 * len(panels), 4), sharey=True)
        for axis, method in zip(axes, panels):
            orders = [0] if method == "elmore" else list(range(1, MAX_ORDER + 1))
            bottom = [0] * len(orders)
            for index, label in enumerate(LABELS):
                heights = [histogram(table.get((method, q), []))[index] for q in orders]
                axis.bar(orders, heights, bottom=bottom, label=label)
                bottom = [a + b for a, b in zip(bottom, heights)]
            axis.set_title(f"{method}, {measure}")
            axis.set_xlabel("Elmore delay" if method == "elmore" else "order q")
            if method == "elmore":
                axis.set_xticks([])
        axes[0].set_ylabel("points")
        axes[-1].legend(title="bound ratio", fontsize=7)
        figure.suptitle(f"{summary['kit']}: {measure} bound ratio per order")
        figure.tight_layout()
        path = folder / f"{measure}_ratio.png"
        figure.savefig(path, dpi=80)
        plt.close(figure)
        written.append(path)
    return written

"""Text histograms and PNG plots of bound ratios per method and order, and the list of misses."""

import json
import math
from collections import Counter
from pathlib import Path

from .findings import worst_nets
from .projection import MAX_ORDER, METHODS

EDGES = (0.01, 0.1, 0.5, 1.0, 2.0, 10.0)
LABELS = ("<0.01", "0.01-0.1", "0.1-0.5", "0.5-1", "1-2", "2-10", ">10")


class ReportError(ValueError):
    pass


def _number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool)


def read_summary(path):
    """A wire summary written by the bench (results.json), with the parts the report reads checked."""
    path = Path(path)
    try:
        summary = json.loads(path.read_text(encoding="utf-8"))
    except FileNotFoundError:
        raise ReportError(f"{path} does not exist; run the report without --from-results first") from None
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise ReportError(f"{path}: not readable JSON ({error})") from None

    def fail(where, what):
        raise ReportError(f"{path}: {where} {what}")

    if not isinstance(summary, dict) or not isinstance(summary.get("kit"), str):
        fail("the summary", "has no kit")
    if not isinstance(summary.get("nets"), list) or not isinstance(summary.get("misses"), list):
        fail("the summary", "needs lists of nets and misses")
    for net in summary["nets"]:
        if not isinstance(net, dict) or not isinstance(net.get("name"), str):
            fail("a net", "has no name")
        where = f"net {net['name']}"
        for key, kind in (("ratios", list), ("unusable", list), ("choices", dict)):
            if not isinstance(net.get(key), kind):
                fail(where, f"has no {key}")
        for row in net["ratios"]:
            if (not isinstance(row, dict) or not isinstance(row.get("method"), str)
                    or not isinstance(row.get("order"), int) or isinstance(row.get("order"), bool)):
                fail(where, f"has a ratio row without method and order: {row!r}")
            for measure in ("delay", "slew"):
                value = row.get(f"{measure}_ratio", "absent")
                if value is not None and not _number(value):
                    fail(where, f"{row['method']} q={row['order']} has {measure}_ratio {value!r}, not a number")
        for item in net["unusable"]:
            if not isinstance(item, list) or len(item) != 4:
                fail(where, f"has an unusable entry that is not [method, order, output, reason]: {item!r}")
    for miss in summary["misses"]:
        if not isinstance(miss, dict) or not isinstance(miss.get("key"), str) or not isinstance(miss.get("reason"), str):
            fail("a miss", f"needs a key and a reason: {miss!r}")
    return summary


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

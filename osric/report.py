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


# stages

ERROR_EDGES = (-20.0, -10.0, -5.0, -2.0, 2.0, 5.0, 10.0, 20.0)
ERROR_LABELS = ("<-20", "-20..-10", "-10..-5", "-5..-2", "-2..2", "2..5", "5..10", "10..20", ">20")


def error_bin(percent):
    if not math.isfinite(percent):
        raise ReportError(f"an error of {percent!r} % has no bin")
    for index, edge in enumerate(ERROR_EDGES):
        if percent < edge:
            return index
    return len(ERROR_EDGES)


def error_histogram(values):
    counts = Counter(error_bin(value) for value in values)
    return [counts.get(index, 0) for index in range(len(ERROR_LABELS))]


def stage_errors(summary, measure):
    """{(calculator, edge): [signed error in %]} over every finding of the summary."""
    table = {}
    for item in summary["findings"]:
        theirs, ours = item[f"{measure}_theirs"], item[f"{measure}_ours"]
        if theirs is None:
            continue
        table.setdefault((item["calculator"], item["edge"]), []).append(100.0 * (theirs - ours) / ours)
    return table


def _calculators(summary):
    return list(summary["calculators"]) + ["elmore"]


def stage_report(summary, limit=25):
    from .compare import bound_ratio

    kit = summary["kit"]
    seconds = summary.get("seconds")
    took = f", {seconds:.0f} s with {summary.get('points', 0):.0f} ngspice time points" if _number(seconds) else ""
    lines = [f"OSRIC stage report, kit {kit} at {summary['corner']}, {len(summary['stages'])} stages{took}, "
             f"library {summary['library']}",
             "Error is (OpenSTA - ngspice) / ngspice at every sink, both input transitions; counts per bin in %.",
             "Bound ratio is |error| / max(5% of ngspice, 2 ps). elmore is the driver's table delay at the total",
             "load plus the sink's Elmore delay, and has no slew.", ""]
    for measure in ("delay", "slew"):
        table = stage_errors(summary, measure)
        lines.append(f"{measure} error, %")
        lines.append(f"{'calculator':<19}{'edge':<6}" + "".join(f"{label:>10}" for label in ERROR_LABELS))
        for calculator in _calculators(summary):
            for edge in ("rise", "fall"):
                values = table.get((calculator, edge))
                if values is None:
                    continue
                lines.append(f"{calculator:<19}{edge:<6}" + "".join(f"{count:>10}" for count in error_histogram(values)))
        lines.append("")

    lines.append("per calculator and sink edge: stages compared, worst and median stage bound ratio, share within")
    for key, row in summary["table"].items():
        if row["stages"]:
            lines.append(f"  {key:<25}{row['stages']:>4}  worst {row['worst']:>8.3g}  median {row['median']:>8.3g}"
                         f"  within {row['within']:.2f}")
        else:
            lines.append(f"  {key:<25}{0:>4}  no stage compared")
    lines.append("")

    fallen = summary["fallen_back"]
    lines.append(f"fell back to dmp_ceff_elmore (equal to every printed digit), kept out of the findings: "
                 f"{len(fallen)} stage edges")
    by_calculator = Counter((item[1], item[2]) for item in fallen)
    for (calculator, edge), count in sorted(by_calculator.items()):
        lines.append(f"  {calculator:<19}{edge:<6}{count} stages")
    failures = summary["failures"]
    lines.append(f"report_checks failed: {len(failures) or 'none'}")
    for stage, calculator, message in failures:
        lines.append(f"  {stage:<32}{calculator:<19}{message}")
    if summary["left_out"]:
        lines.append("nets left out (extraction disagrees with the drawing)")
        for net, message in summary["left_out"].items():
            lines.append(f"  {net}: {message}")
    lines.append("")

    lines.append(f"findings by bound ratio, the first {limit} of {len(summary['findings'])}")
    lines.append(f"  {'ratio':>7}  {'driver':<28}{'net':<19}{'calculator':<19}{'edge':<5}{'sink':<6}{'tran':>7}"
                 f"{'delay sta':>11}{'ngspice':>9}{'err%':>7}{'slew sta':>10}{'ngspice':>9}{'err%':>7}")
    for item in summary["findings"][:limit]:
        delay_error = 100.0 * (item["delay_theirs"] - item["delay_ours"]) / item["delay_ours"]
        ratio = bound_ratio(item["delay_theirs"], item["delay_ours"])
        slew = "" if item["slew_theirs"] is None else (
            f"{item['slew_theirs']:>10.1f}{item['slew_ours']:>9.1f}"
            f"{100.0 * (item['slew_theirs'] - item['slew_ours']) / item['slew_ours']:>7.1f}")
        if item["slew_theirs"] is not None:
            ratio = max(ratio, bound_ratio(item["slew_theirs"], item["slew_ours"]))
        lines.append(f"  {ratio:>7.3g}  {item['driver']:<28}{item['net']:<19}{item['calculator']:<19}{item['edge']:<5}"
                     f"{item['sink']:<6}{item['transition_ps']:>7.4g}{item['delay_theirs']:>11.1f}"
                     f"{item['delay_ours']:>9.1f}{delay_error:>7.1f}{slew}")
        if item["breakdown"]:
            lines.append(f"           {item['breakdown']}")
    return "\n".join(lines)


def stage_plot(summary, folder):
    """One PNG per measure: a histogram panel per calculator, a bar group per sink edge."""
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    written = []
    for measure in ("delay", "slew"):
        table = stage_errors(summary, measure)
        panels = [calculator for calculator in _calculators(summary)
                  if any((calculator, edge) in table for edge in ("rise", "fall"))]
        if not panels:
            continue
        figure, axes = plt.subplots(1, len(panels), figsize=(3.2 * len(panels), 3.6), sharey=True, squeeze=False)
        for axis, calculator in zip(axes[0], panels):
            positions = range(len(ERROR_LABELS))
            for offset, edge in ((-0.2, "rise"), (0.2, "fall")):
                counts = error_histogram(table.get((calculator, edge), []))
                axis.bar([position + offset for position in positions], counts, width=0.4, label=edge)
            axis.set_xticks(list(positions), ERROR_LABELS, rotation=90, fontsize=7)
            axis.set_title(calculator, fontsize=9)
            axis.set_xlabel("error, %")
        axes[0][0].set_ylabel("sinks x transitions")
        axes[0][-1].legend(title="sink edge", fontsize=7)
        figure.suptitle(f"{summary['kit']}: stage {measure} error against ngspice")
        figure.tight_layout()
        path = folder / f"stage_{measure}_error.png"
        figure.savefig(path, dpi=80)
        plt.close(figure)
        written.append(path)
    return written


def read_stage_summary(path):
    """A stage summary written by the bench, with the parts the report reads checked."""
    path = Path(path)
    try:
        summary = json.loads(path.read_text(encoding="utf-8"))
    except FileNotFoundError:
        raise ReportError(f"{path} does not exist; run the stage bench first") from None
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise ReportError(f"{path}: not readable JSON ({error})") from None
    needed = {"kit": str, "corner": str, "library": str, "calculators": list, "stages": list, "left_out": dict,
              "findings": list, "fallen_back": list, "failures": list, "table": dict}
    for key, kind in needed.items():
        if not isinstance(summary.get(key) if isinstance(summary, dict) else None, kind):
            raise ReportError(f"{path}: the summary has no {key}")
    for item in summary["findings"]:
        for key in ("delay_theirs", "delay_ours"):
            if not isinstance(item, dict) or not _number(item.get(key)):
                raise ReportError(f"{path}: a finding has no number {key}: {item!r}")
    return summary

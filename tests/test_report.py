import json
import math
import re

import pytest

from osric.findings import FindingError
from osric.projection import MAX_ORDER, METHODS
from osric.report import EDGES, LABELS, ReportError, bin_index, plot, read_summary, text_report

PNG_MAGIC = b"\x89PNG\r\n\x1a\n"


# bins

def above(value):
    return math.nextafter(value, math.inf)


def below(value):
    return math.nextafter(value, -math.inf)


# a ratio at an edge goes to the bin above it, except 1, which is still within bound
@pytest.mark.parametrize("edge, under, at, over", [
    (0.01, "<0.01", "0.01-0.1", "0.01-0.1"),
    (0.1, "0.01-0.1", "0.1-0.5", "0.1-0.5"),
    (0.5, "0.1-0.5", "0.5-1", "0.5-1"),
    (1.0, "0.5-1", "0.5-1", "1-2"),
    (2.0, "1-2", "2-10", "2-10"),
    (10.0, "2-10", ">10", ">10"),
])
def test_bin_at_each_edge(edge, under, at, over):
    assert [LABELS[bin_index(ratio)] for ratio in (below(edge), edge, above(edge))] == [under, at, over]


def test_edges_and_labels_agree():
    assert EDGES == (0.01, 0.1, 0.5, 1.0, 2.0, 10.0)
    assert len(LABELS) == len(EDGES) + 1


@pytest.mark.parametrize("ratio, label", [(0.0, "<0.01"), (1e6, ">10"), (math.inf, ">10"), (math.nan, ">10")])
def test_bin_of_zero_large_and_non_finite(ratio, label):
    assert LABELS[bin_index(ratio)] == label


@pytest.mark.parametrize("ratio", ["0.5", None])
def test_bin_refuses_a_ratio_that_is_not_a_number(ratio):
    with pytest.raises(TypeError, match="must be real number"):
        bin_index(ratio)


# text report

def ratio_row(method, order, delay, slew):
    return {"method": method, "order": order, "ramp": 50.0, "output": "sink1", "set": "unseen",
            "delay_ratio": delay, "slew_ratio": slew}


def chosen(order, seen, unseen):
    return {"order": order, "best_order": order, "seen_delay": seen[0], "seen_slew": seen[1],
            "unseen_delay": unseen[0], "unseen_slew": unseen[1],
            "delay_ratio": unseen[0], "slew_ratio": unseen[1], "miss": None}


def summary():
    """Two nets, Elmore and two methods. The ginv pair of wire_a has no order and is the one miss."""
    wire_a = {
        "name": "wire_a",
        "ratios": [ratio_row("elmore", 0, 0.05, None), ratio_row("elmore", 0, 1.5, None),
                   ratio_row("orthogonal", 2, 0.3, 0.005), ratio_row("orthogonal", 2, 1.0, 12.0),
                   ratio_row("ginv", 1, 3.0, 0.7)],
        "unusable": [["ginv", 1, "sink1", "unstable"], ["ginv", 2, "tap2", "unsettled (1.2e-09 s)"]],
        "choices": {
            "orthogonal": chosen(2, (0.4, 0.25), (0.8, 0.95)),
            "ginv": {"order": None, "best_order": 1, "seen_delay": None, "seen_slew": None,
                     "unseen_delay": None, "unseen_slew": None, "delay_ratio": 3.0, "slew_ratio": 0.7,
                     "miss": "no order up to 12 meets the seen points"},
        },
    }
    wire_b = {
        "name": "wire_b",
        "ratios": [ratio_row("elmore", 0, 0.2, None),
                   ratio_row("orthogonal", 2, 0.08, 0.6), ratio_row("orthogonal", 5, 0.02, 2.5)],
        "unusable": [],
        "choices": {"orthogonal": chosen(2, (0.08, 0.6), (0.3, 0.45))},
    }
    return {"kit": "sky130hd", "nets": [wire_a, wire_b],
            "misses": [{"key": "osric:miss:sky130hd/wire_a/ginv",
                        "reason": "no order up to 12 meets the seen points; best q=1, seen delay ratio 3"}]}


def section(text, title):
    """Lines of the report from below a title line up to the next blank line or the end."""
    lines = text.splitlines() + [""]
    start = lines.index(title) + 1
    return lines[start:lines.index("", start)]


def histogram_rows(text, measure):
    header, *rows = section(text, f"{measure} bound ratio")
    assert header.split() == ["method", "q", *LABELS, "unstable", "breakdown"]
    table = {}
    for row in rows:
        method, order, *counts = row.split()
        table[(method, order)] = [int(count) for count in counts]
    return table


def counts(*labels, unstable=0, breakdown=0):
    row = [0] * len(LABELS)
    for label in labels:
        row[LABELS.index(label)] += 1
    return row + [unstable, breakdown]


def empty_rows():
    return {(method, str(q)): counts() for method in METHODS for q in range(1, MAX_ORDER + 1)}


def test_histogram_rows_per_method_and_order():
    text = text_report(summary())
    assert text.splitlines()[0] == "OSRIC wire report, kit sky130hd, 2 nets"

    # Elmore has delay only, and no unstable or breakdown columns
    delay = empty_rows()
    delay[("elmore", "-")] = counts("0.01-0.1", "1-2", "0.1-0.5")[:len(LABELS)]
    delay[("orthogonal", "2")] = counts("0.1-0.5", "0.5-1", "0.01-0.1")
    delay[("orthogonal", "5")] = counts("0.01-0.1")
    delay[("ginv", "1")] = counts("2-10", unstable=1)
    delay[("ginv", "2")] = counts(breakdown=1)
    assert histogram_rows(text, "delay") == delay

    slew = empty_rows()
    slew[("orthogonal", "2")] = counts("<0.01", ">10", "0.5-1")
    slew[("orthogonal", "5")] = counts("2-10")
    slew[("ginv", "1")] = counts("0.5-1", unstable=1)
    slew[("ginv", "2")] = counts(breakdown=1)
    assert histogram_rows(text, "slew") == slew


def test_chosen_orders_worst_nets_and_misses():
    text = text_report(summary())

    chosen_lines = section(text, "chosen orders (seen and unseen worst bound ratio, delay/slew)")
    assert [" ".join(line.split()) for line in chosen_lines] == [
        "wire_a orthogonal q=2 seen 0.400/0.250 unseen 0.800/0.950",
        "wire_a ginv no order, best q=1",
        "wire_b orthogonal q=2 seen 0.080/0.600 unseen 0.300/0.450",
    ]

    worst_lines = section(text, "nets by worst bound ratio "
                                "(unseen points at the chosen order, or best seen order of a miss)")
    assert [" ".join(line.split()) for line in worst_lines] == [
        "3 wire_a ginv delay q=1 miss",
        "0.45 wire_b orthogonal slew q=2",
    ]

    assert section(text, "misses") == [
        "  osric:miss:sky130hd/wire_a/ginv  no order up to 12 meets the seen points; best q=1, seen delay ratio 3"]


def test_report_without_misses_says_none():
    quiet = summary()
    quiet["misses"] = []
    assert text_report(quiet).splitlines()[-1] == "misses: none"


def test_report_refuses_a_choice_without_its_ratio():
    broken = summary()
    del broken["nets"][1]["choices"]["orthogonal"]["slew_ratio"]
    with pytest.raises(FindingError, match="net wire_b: orthogonal has no slew bound ratio"):
        text_report(broken)


# plots

def test_plot_writes_one_png_per_measure_into_a_new_folder(tmp_path):
    folder = tmp_path / "wires" / "sky130hd"
    written = plot(summary(), folder)

    assert [path.name for path in written] == ["delay_ratio.png", "slew_ratio.png"]
    assert sorted(path.name for path in folder.iterdir()) == ["delay_ratio.png", "slew_ratio.png"]
    images = [path.read_bytes() for path in written]
    assert all(image.startswith(PNG_MAGIC) for image in images)
    assert images[0] != images[1]


# results.json read back

def test_summary_read_back_gives_the_same_report(tmp_path):
    path = tmp_path / "results.json"
    path.write_text(json.dumps(summary(), indent=1))
    assert text_report(read_summary(path)) == text_report(summary())


def damaged(change):
    data = summary()
    change(data)
    return data


@pytest.mark.parametrize("data, message", [
    (damaged(lambda data: data["nets"][0]["ratios"][2].update(delay_ratio="0.3")),
     "net wire_a orthogonal q=2 has delay_ratio '0.3', not a number"),
    (damaged(lambda data: data["nets"][1]["ratios"][0].update(slew_ratio=True)),
     "net wire_b .* has slew_ratio True, not a number"),
    (damaged(lambda data: data["nets"][1].pop("ratios")), "net wire_b has no ratios"),
    (damaged(lambda data: data["nets"][0].pop("choices")), "net wire_a has no choices"),
    (damaged(lambda data: data["nets"][0]["unusable"].append(["ginv", 3])), "net wire_a has an unusable entry"),
    (damaged(lambda data: data["nets"][0]["ratios"][0].pop("order")), "net wire_a has a ratio row without"),
    (damaged(lambda data: data.pop("kit")), "the summary has no kit"),
    (damaged(lambda data: data["misses"].append({"key": "osric:miss:x"})), "a miss needs a key and a reason"),
    ([], "the summary has no kit"),
], ids=["text_ratio", "bool_ratio", "no_ratios", "no_choices", "short_unusable", "no_order", "no_kit",
        "miss_without_reason", "list"])
def test_damaged_summary_is_refused_by_net(tmp_path, data, message):
    path = tmp_path / "results.json"
    path.write_text(json.dumps(data))
    with pytest.raises(ReportError, match=re.escape(str(path)) + ": " + message):
        read_summary(path)


def test_missing_or_garbled_results_file(tmp_path):
    path = tmp_path / "results.json"
    with pytest.raises(ReportError, match="does not exist"):
        read_summary(path)
    path.write_text('{"kit": "sky130hd", "nets": [')
    with pytest.raises(ReportError, match="not readable JSON"):
        read_summary(path)

import math

import pytest

from osric.findings import Finding, FindingError, net_findings, rank, worst_nets


def choice(delay, slew, order=3, miss=None):
    return {"order": order, "best_order": order, "delay_ratio": delay, "slew_ratio": slew, "miss": miss}


def net(name, **choices):
    return {"name": name, "choices": choices}


def test_rank_puts_the_largest_ratio_first_in_either_order():
    low = Finding("a", "orthogonal", "delay", 0.2)
    high = Finding("b", "orthogonal", "delay", 0.9)
    assert rank([low, high]) == [high, low]
    assert rank([high, low]) == [high, low]


def test_rank_breaks_ties_by_name():
    first = Finding("a", "ginv", "slew", 0.5)
    second = Finding("b", "ginv", "slew", 0.5)
    assert rank([second, first]) == [first, second]


def test_a_net_is_ranked_by_its_largest_ratio_in_either_order():
    # the largest ratio sits once in the first method and once in the last, so a pick of the
    # least or of the first would give another net order
    summary = {"nets": [
        net("wire_a", orthogonal=choice(0.90, 0.10), ginv=choice(0.05, 0.02)),
        net("wire_b", orthogonal=choice(0.30, 0.01), ginv=choice(0.20, 0.70)),
        net("wire_c", orthogonal=choice(0.40, 0.41), ginv=choice(0.45, 0.44)),
    ]}
    ranked = worst_nets(summary)
    assert [(item.net, item.method, item.measure, item.ratio) for item in ranked] == [
        ("wire_a", "orthogonal", "delay", 0.90),
        ("wire_b", "ginv", "slew", 0.70),
        ("wire_c", "ginv", "delay", 0.45),
    ]


def test_a_miss_without_a_model_ranks_first():
    summary = {"nets": [
        net("wire_a", oblique=choice(math.inf, math.inf, miss="no usable model")),
        net("wire_b", oblique=choice(5.0, 0.1, miss="unseen points miss at q=3")),
    ]}
    ranked = worst_nets(summary)
    assert [item.net for item in ranked] == ["wire_a", "wire_b"]
    assert ranked[0].miss == "no usable model"


@pytest.mark.parametrize("value", [None, "0.5", math.nan, True])
def test_missing_or_garbled_ratio_fails(value):
    with pytest.raises(FindingError, match="wire_a: orthogonal has no slew bound ratio"):
        net_findings(net("wire_a", orthogonal=choice(0.1, value)))


def test_missing_ratio_key_fails():
    broken = choice(0.1, 0.2)
    del broken["delay_ratio"]
    with pytest.raises(FindingError, match="has no delay bound ratio"):
        net_findings(net("wire_a", ginv=broken))


def test_a_net_left_out_by_extraction_ranks_first():
    summary = {"nets": [net("wire_a", orthogonal=choice(3.0, 0.1))],
               "misses": [{"key": "osric:miss:sky130hd/wire_b/extraction", "reason": "resistor off by 3%"},
                          {"key": "osric:miss:sky130hd/wire_a/orthogonal", "reason": "unseen points miss"}]}
    ranked = worst_nets(summary)
    assert [(item.net, item.method, item.ratio) for item in ranked] == [("wire_b", "extraction", math.inf),
                                                                       ("wire_a", "orthogonal", 3.0)]

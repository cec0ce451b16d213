import math
from pathlib import Path

import numpy as np
import pytest

from osric import compare, mna
from osric.benches.wires import BenchError, NetResult, Worst, new_checks, read_listed_misses, reduce_net, summarise
from osric.compare import Choice, Ratios
from osric.projection import MAX_ORDER, METHODS, ReducedModel, Reducer, check
from osric.rctree import RCTree
from osric.spice import decks
from osric.spice.run import Measure
from osric.sta import Worst as SpefWorst

CASES = Path(__file__).parent / "cases"


def checks():
    found = {"elmore": Worst(), "moments": Worst(), "psd": Worst(least=True), "mirror": Worst()}
    for check in found.values():
        check.offer(0.0, "net")
    return found


def run(tmp_path, failed, listed):
    spef = {"error": SpefWorst(2e-8, "met1_1mm"), "elmore": SpefWorst(3e-8, "hand_tree"), "warnings": 0}
    return summarise("sky130hd", [], checks(), listed, tmp_path, failed, spef)


def test_unlisted_extraction_miss_is_counted(tmp_path):
    summary = run(tmp_path, {"met3_stem_tree": "net met3_stem_tree: extraction check failed at ..."}, {})
    assert summary["figures"]["extraction_mismatches"] == 1
    assert summary["figures"]["stale_miss_rows"] == 0
    assert summary["misses"] == [{"key": "osric:miss:sky130hd/met3_stem_tree/extraction",
                                  "reason": "net met3_stem_tree: extraction check failed at ..."}]


def test_listed_extraction_miss_is_not_counted(tmp_path):
    listed = {("met3_stem_tree", "extraction"): "resistor off by 3%"}
    summary = run(tmp_path, {"met3_stem_tree": "net met3_stem_tree: ..."}, listed)
    assert summary["figures"]["extraction_mismatches"] == 0
    assert summary["figures"]["stale_miss_rows"] == 0


def test_listed_extraction_miss_that_passes_is_stale(tmp_path):
    summary = run(tmp_path, {}, {("met3_stem_tree", "extraction"): "resistor off by 3%"})
    assert summary["figures"]["stale_miss_rows"] == 1
    assert summary["stale_rows"] == ["osric:miss:sky130hd/met3_stem_tree/extraction"]


def test_spef_figures_are_printed(tmp_path):
    summary = run(tmp_path, {}, {})
    assert summary["figures"]["spef_cap_rel_err"] == 2e-8
    assert summary["figures"]["spef_elmore_rel_err"] == 3e-8
    assert summary["figures"]["spef_warnings"] == 0
    assert summary["notes"]["spef_cap_rel_err"] == "met1_1mm"


def test_pending_reads_extraction_rows(tmp_path):
    path = tmp_path / "pending"
    path.write_text("osric:miss:sky130hd/met3_stem_tree/extraction  resistor off by 3%\n"
                    "osric:miss:sg13g2/metal2_1mm/oblique  no usable model\n")
    assert read_listed_misses(path, "sky130hd") == {("met3_stem_tree", "extraction"): "resistor off by 3%"}


def test_pending_refuses_an_unknown_method(tmp_path):
    path = tmp_path / "pending"
    path.write_text("osric:miss:sky130hd/met3_stem_tree/extracted  typo\n")
    with pytest.raises(BenchError, match="unknown method 'extracted'"):
        read_listed_misses(path, "sky130hd")


def test_pending_row_without_reason_fails(tmp_path):
    path = tmp_path / "pending"
    path.write_text("osric:miss:sky130hd/met3_stem_tree/extraction\n")
    with pytest.raises(ValueError, match="pending:1: unparsed row"):
        read_listed_misses(path, "sky130hd")


# worst and least picks

@pytest.mark.parametrize("swap", [False, True])
def test_psd_check_keeps_the_least_ratio(swap):
    offers = [(0.25, "met1_1mm"), (-3e-13, "hand_tree")]
    checks = new_checks()
    for value, where in (offers[::-1] if swap else offers):
        checks["psd"].offer(value, where)
    assert (checks["psd"].value, checks["psd"].where) == (-3e-13, "hand_tree")


@pytest.mark.parametrize("name", ["elmore", "moments", "mirror", "resistance", "capacitance"])
@pytest.mark.parametrize("swap", [False, True])
def test_other_checks_keep_the_largest_value(name, swap):
    offers = [(4e-7, "met1_1mm"), (2e-9, "hand_tree")]
    checks = new_checks()
    for value, where in (offers[::-1] if swap else offers):
        checks[name].offer(value, where)
    assert (checks[name].value, checks[name].where) == (4e-7, "met1_1mm")


# gated delay and slew figures

def chosen(net, method, delay, slew, order=3):
    seen = Ratios(delay=0.1, slew=0.1, delay_at=(20.0, "sink1"), slew_at=(20.0, "sink1"))
    unseen = Ratios(delay=delay, slew=slew, delay_at=(500.0, "sink1"), slew_at=(50.0, "tap2"))
    return Choice(net=net, method=method, order=order, seen=seen, unseen=unseen, best_order=order, best_seen=seen)


def net_result(net, delay, slew):
    result = NetResult(name=net, nodes=10, elmore_m1_rel_err=0.0, mirror_rel_err=0.0)
    result.choices = {method: chosen(net, method, delay, slew) for method in METHODS}
    return result


@pytest.mark.parametrize("swap", [False, True])
def test_figures_take_the_worst_delay_and_slew_of_every_method(tmp_path, swap):
    # the worst delay and the worst slew come from different nets
    results = [net_result("met1_1mm", 0.62, 0.08), net_result("met2_5mm", 0.11, 0.47)]
    summary = summarise("sky130hd", results[::-1] if swap else results, new_checks(), {}, tmp_path)
    for method in METHODS:
        assert summary["figures"][f"{method}_delay_ratio"] == 0.62
        assert summary["figures"][f"{method}_slew_ratio"] == 0.47
        assert summary["notes"][f"{method}_delay_ratio"] == "met1_1mm q=3"
        assert summary["notes"][f"{method}_slew_ratio"] == "met2_5mm q=3"
    assert summary["figures"]["unlisted_misses"] == 0


def test_listed_miss_is_left_out_of_the_figures(tmp_path):
    results = [net_result("met1_1mm", 0.3, 0.2), net_result("met2_5mm", 2.5, 1.8)]
    listed = {("met2_5mm", "oblique"): "unseen points miss"}
    summary = summarise("sky130hd", results, new_checks(), listed, tmp_path)
    assert summary["figures"]["oblique_delay_ratio"] == 0.3
    assert summary["figures"]["oblique_slew_ratio"] == 0.2
    assert summary["figures"]["orthogonal_delay_ratio"] == 2.5
    assert summary["figures"]["unlisted_misses"] == 2


def test_method_with_only_listed_misses_has_no_passing_figure(tmp_path):
    results = [net_result("met2_5mm", 2.5, 1.8)]
    listed = {("met2_5mm", "ginv"): "unseen points miss"}
    summary = summarise("sky130hd", results, new_checks(), listed, tmp_path)
    assert summary["figures"]["ginv_delay_ratio"] == math.inf
    assert summary["figures"]["ginv_slew_ratio"] == math.inf
    assert summary["notes"]["ginv_slew_ratio"] == "no net outside the listed misses"
    assert summary["figures"]["orthogonal_slew_ratio"] == 1.8


# unseen limit and worst points

def test_unseen_ratio_of_exactly_one_is_within_bound():
    assert chosen("met1_1mm", "ginv", 1.0, 1.0).miss is None


@pytest.mark.parametrize("delay, slew", [(math.nextafter(1.0, math.inf), 0.5), (0.5, math.nextafter(1.0, math.inf))])
def test_unseen_ratio_just_over_one_misses(delay, slew):
    assert chosen("met1_1mm", "ginv", delay, slew).miss == "unseen points miss at q=3"


def test_unseen_points_at_the_bound_floor_keep_the_chosen_order():
    # full 20 ps delay and 30 ps slew, so the bound is the 2 ps floor (5% would be 1.0 and 1.5 ps),
    # and a model 2 ps off sits at a ratio of exactly 1
    seen, unseen = [(20.0, "sink1")], [(50.0, "sink1")]
    full = {("rise20", "sink1"): Measure(20.0, 30.0), ("rise50", "sink1"): Measure(20.0, 30.0)}
    at_bound = {(20.0, "sink1"): Measure(20.5, 30.5), (50.0, "sink1"): Measure(22.0, 32.0)}
    choice = compare.choose_order("met1_1mm", "orthogonal", seen, unseen, full, {1: at_bound})
    assert (choice.order, choice.unseen.delay, choice.unseen.slew) == (1, 1.0, 1.0)
    assert choice.miss is None

    over = dict(at_bound)
    over[(50.0, "sink1")] = Measure(22.0, math.nextafter(32.0, math.inf))
    choice = compare.choose_order("met1_1mm", "orthogonal", seen, unseen, full, {1: over})
    assert choice.order == 1
    assert choice.miss == "unseen points miss at q=1"


@pytest.mark.parametrize("ratio", [0.0, 0.7])
def test_equal_worst_ratios_keep_the_first_point(ratio):
    ratios = compare.Ratios()
    ratios.add((50.0, "sink1"), ratio, ratio)
    ratios.add((500.0, "tap2"), ratio, ratio)
    assert (ratios.delay, ratios.delay_at) == (ratio, (50.0, "sink1"))
    assert (ratios.slew, ratios.slew_at) == (ratio, (50.0, "sink1"))


@pytest.mark.parametrize("swap", [False, True])
def test_worst_ratios_keep_the_larger_in_either_order(swap):
    # the worst delay and the worst slew sit at different points
    offers = [((50.0, "sink1"), 0.3, 0.9), ((500.0, "tap2"), 0.8, 0.2)]
    ratios = compare.Ratios()
    for point, delay, slew in (offers[::-1] if swap else offers):
        ratios.add(point, delay, slew)
    assert (ratios.delay, ratios.delay_at) == (0.8, (500.0, "tap2"))
    assert (ratios.slew, ratios.slew_at) == (0.9, (50.0, "sink1"))


# the reduction loop

def test_reduction_loop_builds_every_method_at_every_order():
    tree = RCTree.read(CASES / "hand_tree.json")
    network = mna.build(tree)
    result = NetResult(name=tree.name, nodes=network.size, elmore_m1_rel_err=0.0, mirror_rel_err=None)
    checks = new_checks()
    sessions, models = reduce_net(tree.name, Reducer(network, tree.name), tree.outputs, [], checks, result)

    built = {(method, q) for method, q in models.values()}
    left_out = {(method, q) for method, q, _, _ in result.unusable}
    for method in METHODS:
        assert {q for m, q in built | left_out if m == method} == set(range(1, MAX_ORDER + 1)), method
    # the hand-built tree's congruence and generalized-inverse models are usable at every order
    for method in ("orthogonal", "ginv"):
        assert {q for m, q in built if m == method} == set(range(1, MAX_ORDER + 1))
    assert [session.name for session in sessions] == list(models)
    assert checks["moments"].value is not None and checks["psd"].value is not None


class SlowReducer:
    """Every method's model is one pole of 5 ns, far beyond a 1 ns window."""

    def reduce(self, method, q, target=None):
        model = ReducedModel(net="slow", method=method, requested=1, Gr=np.eye(1), Cr=np.array([[5000.0]]),
                             Br=np.ones(1), Lr=np.ones((1, 2)), outputs=["tap1", "sink1"], target=target,
                             time_constant=5000.0)
        return check(model, model.moments(2))


def test_model_too_slow_to_measure_is_left_out_and_its_claims_still_count():
    point = decks.Point(transition_ps=60.0, edge="rise", vdd=1.8, full_ramp=100.0, input_level=0.9,
                        output_level=0.9, slew_first=0.36, slew_second=1.44, slew_derate=1.0, step=1.0,
                        stop=1000.0)
    result = NetResult(name="slow", nodes=2, elmore_m1_rel_err=0.0, mirror_rel_err=None)
    checks = new_checks()
    sessions, models = reduce_net("slow", SlowReducer(), ["tap1", "sink1"], [point], checks, result)
    assert sessions == [] and models == {}
    assert len(result.unusable) == (2 + 2) * MAX_ORDER
    assert all(reason.startswith("unsettled (") and "of its swing by the stop time of the rise60 ramp" in reason
               for _, _, _, reason in result.unusable)
    assert checks["moments"].value == 0.0

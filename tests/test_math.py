"""Tree checks, MNA moments, Krylov bases and the claims of the reduced models."""

import dataclasses
import json
from pathlib import Path

import numpy as np
import pytest
import scipy.linalg
import scipy.sparse as sparse

from osric import projection
from osric.elmore import elmore
from osric.krylov import arnoldi
from osric.mna import MNA, MNAError, build
from osric.projection import METHODS, ReducedModel, Reducer, check
from osric.rctree import RCTree, TreeError

CASES = Path(__file__).parent / "cases"


def case_data(name):
    return json.loads((CASES / name).read_text())


def hand_tree():
    return RCTree.read(CASES / "hand_tree.json")


@pytest.fixture(scope="module")
def hand_reducer():
    network = build(hand_tree())
    return Reducer(network, "hand_tree")


def normwise_errors(reduced, full, count):
    """Worst error over outputs divided by the largest moment over outputs, per moment."""
    error = np.max(np.abs(reduced[:count] - full[:count]), axis=1)
    return error / np.max(np.abs(full[:count]), axis=1)


def target_errors(reduced, full, start, stop, column):
    return np.abs(reduced[start:stop, column] - full[start:stop, column]) / np.abs(full[start:stop, column])


def small_model(Gr, Cr, Br, Lr, method="orthogonal", target=None, outputs=("near", "far")):
    return ReducedModel(
        net="small", method=method, requested=len(Br),
        Gr=np.array(Gr, dtype=float), Cr=np.array(Cr, dtype=float),
        Br=np.array(Br, dtype=float), Lr=np.array(Lr, dtype=float),
        outputs=list(outputs), target=target, time_constant=1.0,
    )


# Elmore delay

def test_elmore_matches_first_moment_at_every_node_of_hand_tree():
    data = case_data("hand_tree.json")
    data["taps"] = {f"at_{node}": node for node in data["nodes"] if node != data["root"]}
    tree = RCTree.from_json(data)
    network = build(tree)
    walk = elmore(tree)

    first = -network.moments(2)[1]
    covered = set()
    for label, value in zip(network.outputs, first):
        node = tree.output_node(label)
        assert abs(walk[node] - value) <= 1e-9 * abs(value), node
        covered.add(node)
    assert covered == set(tree.capacitance) - {tree.root}
    assert walk[tree.root] == 0.0


def test_elmore_and_moments_of_three_node_tree_by_hand():
    tree = RCTree.read(CASES / "math_three_node.json")
    r1, r2 = 0.4, 1.3
    ca, cb = 7.0, 3.0

    # delay(a) = 0.4 * (7.0 + 3.0) = 4.0 ps, delay(b) = 4.0 + 1.3 * 3.0 = 7.9 ps
    delay_a = r1 * (ca + cb)
    delay_b = delay_a + r2 * cb
    assert delay_a == pytest.approx(4.0, rel=1e-15)
    assert delay_b == pytest.approx(7.9, rel=1e-15)

    walk = elmore(tree)
    assert walk == pytest.approx({"in": 0.0, "a": delay_a, "b": delay_b}, rel=1e-12)

    moments = build(tree).moments(2)
    assert moments[0] == pytest.approx([1.0, 1.0], rel=1e-12)
    assert -moments[1] == pytest.approx([delay_a, delay_b], rel=1e-12)


# tree refusals

REFUSALS = [
    ("triangle", "resistors", [["in", "a", 0.4], ["a", "b", 1.3], ["b", "in", 2.2]], "loop"),
    ("parallel", "resistors", [["in", "a", 0.4], ["a", "b", 1.3], ["a", "b", 0.9]], "loop"),
    ("self_loop", "resistors", [["in", "a", 0.4], ["a", "b", 1.3], ["b", "b", 0.5]], "loop"),
    ("floating", "nodes", {"in": 1.5, "a": 7.0, "b": 3.0, "x": 2.0}, "node 'x' is floating"),
    ("negative_capacitance", "nodes", {"in": 1.5, "a": -1e-9, "b": 3.0}, "negative capacitance"),
    ("capacitance_none", "nodes", {"in": 1.5, "a": None, "b": 3.0}, "no capacitance value"),
    ("capacitance_string", "nodes", {"in": 1.5, "a": "7.0", "b": 3.0}, "no capacitance value"),
    ("capacitance_nan", "nodes", {"in": 1.5, "a": float("nan"), "b": 3.0}, "no capacitance value"),
    ("capacitance_bool", "nodes", {"in": 1.5, "a": True, "b": 3.0}, "no capacitance value"),
    ("zero_resistance", "resistors", [["in", "a", 0.0], ["a", "b", 1.3]], "non-positive resistance"),
    ("negative_resistance", "resistors", [["in", "a", 0.4], ["a", "b", -1.3]], "non-positive resistance"),
    ("resistance_none", "resistors", [["in", "a", None], ["a", "b", 1.3]], "no resistance value"),
    ("unknown_resistor_node", "resistors", [["in", "a", 0.4], ["a", "z", 1.3]], "unknown node 'z'"),
    ("unknown_tap_node", "taps", {"tap_a": "z"}, "tap 'tap_a' names unknown node 'z'"),
    ("unknown_sink_node", "sinks", {"sink_b": "z"}, "sink 'sink_b' names unknown node 'z'"),
    ("tap_on_root", "taps", {"tap_in": "in"}, "sits on the root"),
    ("no_sink", "sinks", {}, "has no sink"),
    ("unknown_root", "root", "drv", "root 'drv' is not a node"),
    ("resistor_short", "resistors", [["in", "a", 0.4], ["a", "b"]], "resistor 1 must be"),
    ("resistors_missing", "resistors", None, "resistors"),
    ("nodes_list", "nodes", ["in", "a", "b"], "'nodes' must map"),
    ("taps_list", "taps", ["a"], "'taps' must map"),
    ("units_ohm", "units", {"resistance": "Ohm", "capacitance": "fF"}, "units must be kOhm and fF"),
    ("units_pf", "units", {"resistance": "kOhm", "capacitance": "pF"}, "units must be kOhm and fF"),
]


@pytest.mark.parametrize("key, value, message", [case[1:] for case in REFUSALS],
                         ids=[case[0] for case in REFUSALS])
def test_tree_refusal(key, value, message):
    data = case_data("math_three_node.json")
    data[key] = value
    with pytest.raises(TreeError, match=message):
        RCTree.from_json(data, source="math_three_node.json")


@pytest.mark.parametrize("key", ["name", "root", "nodes", "resistors", "sinks"])
def test_tree_missing_key(key):
    data = case_data("math_three_node.json")
    del data[key]
    with pytest.raises(TreeError, match=f"missing key '{key}'"):
        RCTree.from_json(data)


def test_tree_not_an_object():
    with pytest.raises(TreeError, match="expected a JSON object"):
        RCTree.from_json([case_data("math_three_node.json")])


def test_sink_on_an_inner_node_by_hand():
    # a receiver pin on b, which the route passes through on its way to d and e
    tree = RCTree.read(CASES / "inner_sink_tree.json")
    assert tree.sinks["sink1"] == "b" and len(tree.adjacency()["b"]) == 2

    # downstream C: e 5, d 3, c 9, b 13, a 15 fF
    delay = {"in": 0.0, "a": 1.0 * 15}
    delay["b"] = delay["a"] + 2.0 * 13
    delay["c"] = delay["b"] + 0.5 * 9
    delay["d"] = delay["c"] + 1.5 * 3
    delay["e"] = delay["c"] + 3.0 * 5
    assert (delay["b"], delay["d"], delay["e"]) == (41.0, 50.0, 60.5)
    assert elmore(tree) == pytest.approx(delay, rel=1e-12)

    network = build(tree)
    first = -network.moments(2)[1]
    assert first[network.outputs.index("sink1")] == pytest.approx(41.0, rel=1e-12)

    reducer = Reducer(network, tree.name)
    for method in METHODS:
        targets = network.outputs if method == "oblique" else [None]
        for q in (1, 2, 3):
            for target in targets:
                model = reducer.reduce(method, q, target=target)
                assert not model.breakdown, (method, q, target, model.note)
                assert model.moment_error <= 1e-9, (method, q, target)

                # an oblique model may be unstable (sink2 at q = 2 is), a congruence never
                assert model.stable or method == "oblique"


def test_sink_on_an_unknown_node_is_named():
    data = case_data("inner_sink_tree.json")
    data["sinks"]["sink4"] = "n31"
    with pytest.raises(TreeError, match="sink 'sink4' names unknown node 'n31'"):
        RCTree.from_json(data, source="inner_sink_tree.json")


def test_tree_accepts_values_at_the_limits():
    data = case_data("math_three_node.json")
    data["nodes"]["a"] = 0.0
    data["resistors"][0][2] = 1e-9
    tree = RCTree.from_json(data)
    assert tree.capacitance["a"] == 0.0
    assert tree.resistors[0] == ("in", "a", 1e-9)


def test_tree_garbled_file():
    with pytest.raises(TreeError, match="math_garbled.json: not valid JSON"):
        RCTree.read(CASES / "math_garbled.json")


def test_tree_file_in_wrong_encoding():
    # the tree saved as UTF-16, as some editors do
    with pytest.raises(TreeError, match="math_utf16.json"):
        RCTree.read(CASES / "math_utf16.json")


def test_tree_missing_file(tmp_path):
    with pytest.raises(TreeError, match="absent.json: no such RC tree file"):
        RCTree.read(tmp_path / "absent.json")


def test_tree_write_read_round_trip(tmp_path):
    tree = hand_tree()
    path = tmp_path / "nets" / "hand_tree.json"
    tree.write(path)
    again = RCTree.read(path)

    assert again == tree
    assert again.outputs == tree.outputs
    assert json.loads(path.read_text()) == tree.to_json()
    assert sorted(item.name for item in path.parent.iterdir()) == ["hand_tree.json"]


@pytest.mark.parametrize("wrong", ["G", "C"])
def test_mna_refuses_one_matrix_of_the_wrong_size(wrong):
    network = build(hand_tree())
    parts = {name: getattr(network, name) for name in ("G", "C", "B", "L", "nodes", "outputs")}
    parts[wrong] = sparse.identity(network.size + 1, format="csc")
    with pytest.raises(MNAError, match=f"expected {network.size} x {network.size}"):
        MNA(**parts)


def test_build_refuses_unknown_output():
    with pytest.raises(TreeError, match="no tap or sink named 'sink9'"):
        build(hand_tree(), ["sink1", "sink9"])


# projection claims

def test_limits_are_the_specified_values():
    assert projection.MOMENT_LIMIT == 1e-6
    assert projection.PSD_LIMIT == -1e-12
    assert projection.ROUNDING_LIMIT == 1e-8


@pytest.mark.parametrize("method", METHODS)
def test_claimed_moments_on_hand_tree(hand_reducer, method):
    # A breakdown claims nothing, and how far it misses is the host's BLAS rounding: the oblique
    # model of order 10 for sink4 (rounding estimate 0.88) misses by 2.3e-7 with OpenBLAS's SkylakeX
    # kernel and by 1.8e-6 with its Haswell kernel. So the test holds the rule, never that miss.
    network = hand_reducer.mna
    full = hand_reducer.full_moments
    targets = network.outputs if method == "oblique" else [None]
    stable_orders, kept_orders, broken = set(), set(), []
    for q in range(1, 13):
        for target in targets:
            model = hand_reducer.reduce(method, q, target=target)
            assert model.order == q
            if method == "orthogonal":
                assert model.stable, f"orthogonal q={q}"
            if not model.stable:
                continue
            stable_orders.add(q)
            where = f"{method} q={q} target={target}"
            if model.breakdown:
                assert not model.rounding <= projection.ROUNDING_LIMIT, where
                broken.append((q, target))
                continue
            kept_orders.add(q)
            reduced = model.moments(2 * q)

            assert model.moment_error < 1e-6, where
            assert np.all(normwise_errors(reduced, full, q) < 1e-6), where
            if method == "oblique":
                column = network.outputs.index(target)
                assert np.all(target_errors(reduced, full, 0, 2 * q, column) < 1e-6), where
    assert stable_orders == set(range(1, 13))
    assert kept_orders == set(range(1, 13))

    # the congruence and generalized-inverse estimates stay under 1e-10 at every order
    assert (method == "oblique" or broken == []), broken
    if method == "oblique":
        assert (10, "sink4") in broken


def test_orthogonal_matrices_are_symmetric_psd(hand_reducer):
    for q in range(1, 13):
        model = hand_reducer.reduce("orthogonal", q)
        for matrix in (model.Gr, model.Cr):
            scale = np.max(np.abs(matrix))
            assert np.max(np.abs(matrix - matrix.T)) <= 1e-12 * scale, q
            eigenvalues = np.linalg.eigvalsh((matrix + matrix.T) / 2)
            assert eigenvalues[0] >= -1e-12 * eigenvalues[-1], q
        assert model.min_eig_ratio >= projection.PSD_LIMIT


def test_ginv_reduced_conductance_is_identity(hand_reducer):
    for q in range(1, 13):
        model = hand_reducer.reduce("ginv", q)
        assert np.max(np.abs(model.Gr - np.eye(q))) <= 1e-10, q


@pytest.mark.parametrize("q", [1, 2, 3, 4])
def test_orthogonal_model_fails_the_oblique_claim(hand_reducer, q):
    # Sinks are used because tap1 sits on the driven node, where the orthogonal model also gets 2q.
    column = hand_reducer.mna.outputs.index("sink1")
    full = hand_reducer.full_moments
    orthogonal = hand_reducer.reduce("orthogonal", q)
    oblique = hand_reducer.reduce("oblique", q, target="sink1")

    assert np.max(target_errors(orthogonal.moments(2 * q), full, q, 2 * q, column)) > 1e-3
    assert np.max(target_errors(oblique.moments(2 * q), full, q, 2 * q, column)) < 1e-6

    judged = check(dataclasses.replace(orthogonal, method="oblique", target="sink1"), full)
    assert judged.moment_error > 1e-3


# checks just past their limits

@pytest.mark.parametrize("method, target", [("orthogonal", None), ("oblique", "sink1"), ("ginv", None)])
@pytest.mark.parametrize("factor, over", [(1 + 1.1e-6, True), (1 + 0.9e-6, False),
                                          (1 - 1.1e-6, True), (1 - 0.9e-6, False)])
def test_moment_error_at_the_limit(hand_reducer, method, target, factor, over):
    model = hand_reducer.reduce(method, 4, target=target)
    assert model.moment_error < 1e-12

    scaled = dataclasses.replace(model, Br=model.Br * factor)
    check(scaled, hand_reducer.full_moments)
    assert bool(scaled.moment_error > projection.MOMENT_LIMIT) is over
    assert scaled.moment_error == pytest.approx(abs(factor - 1), rel=1e-3)


@pytest.mark.parametrize("ratio, over", [(-1.1e-12, True), (-0.9e-12, False)])
@pytest.mark.parametrize("where", ["Gr", "Cr"])
def test_psd_ratio_at_the_limit(ratio, over, where):
    negative = np.diag([2.0, 1.0, ratio * 2.0])
    healthy = np.diag([3.0, 1.5, 0.5])
    Gr, Cr = (negative, healthy) if where == "Gr" else (healthy, negative)
    model = small_model(Gr, Cr, [1.0, 1.0, 0.0], [[1.0], [1.0], [0.0]], outputs=["far"])
    check(model, model.moments(6))
    assert model.min_eig_ratio == pytest.approx(ratio, rel=1e-9)
    assert (model.min_eig_ratio < projection.PSD_LIMIT) is over


@pytest.mark.parametrize("transpose", [False, True])
def test_psd_ratio_of_a_slightly_unsymmetric_matrix(transpose):
    # The congruence leaves rounding in Gr that is not symmetric, and the ratio must not depend on
    # which triangle holds it. Here Gr = [[1, 1 - k], [1 + k, 1]] has eigenvalues 1 +- sqrt(1 - k^2),
    # about k^2 / 2 and 2, and its symmetric part [[1, 1], [1, 1]] has 0 and 2. Either triangle
    # alone would give a least eigenvalue of -k or +k.
    k = 2.0 ** -20
    Gr = np.array([[1.0, 1.0 - k], [1.0 + k, 1.0]])
    model = small_model(Gr.T if transpose else Gr, np.eye(2), [1.0, 0.0], [[1.0], [0.0]], outputs=["far"])
    check(model, model.moments(4))
    assert model.min_eig_ratio == pytest.approx(0.0, abs=1e-12)
    assert model.min_eig_ratio >= projection.PSD_LIMIT


# claims on a moment of zero

@pytest.mark.parametrize("gain, error", [(0.0, 0.0), (1.0, np.inf)])
def test_claim_on_a_moment_of_zero(gain, error):
    # Every full moment at the only output is zero, so no relative error can be formed. A model
    # that matches them misses by 0 and any other by inf, and the scale of each claim is inf, so
    # the rounding estimate is inf and the model is a breakdown either way.
    model = small_model([[1.0]], [[2.0]], [1.0], [[gain]], method="oblique", target="far", outputs=["far"])
    check(model, np.zeros((2, 1)))
    assert model.moment_errors == [error, error]
    assert model.moment_error == error
    assert model.rounding == np.inf
    assert model.breakdown


# rounding rule

def test_rounding_estimate_by_hand():
    # cond(Gr) 1e3; the slowest pole is 8 ps against the network's 2 ps, so growth 4 per moment
    poles = np.array([-1 / 8, -1 / 3, -1.0])
    claims = [(0, 1.0), (1, 1.0), (2, 1.0)]
    estimate = projection.rounding_estimate(np.diag([1.0, 1e-3, 0.5]), poles, 2.0, claims)
    assert estimate == pytest.approx(projection.EPSILON * 1e3 * 4.0 ** 2, rel=1e-12)


@pytest.mark.parametrize("scales, expected", [((10.0, 2.0), 4.0 ** 2 * 10.0), ((2.0, 10.0), 4.0 ** 3 * 10.0)])
def test_rounding_estimate_takes_the_worst_claim(scales, expected):
    # claims at the target carry the ratio of the largest moment over the outputs to the target's
    claims = [(0, 1.0), (1, 1.0), (2, scales[0]), (3, scales[1])]
    estimate = projection.rounding_estimate(np.eye(2), np.array([-1 / 8, -1.0]), 2.0, claims)
    assert estimate == pytest.approx(projection.EPSILON * expected, rel=1e-12)


@pytest.mark.parametrize("swap", [False, True])
def test_rounding_estimate_takes_the_slowest_pole(swap):
    poles = np.array([-1 / 5, -1 / 40])
    if swap:
        poles = poles[::-1]
    estimate = projection.rounding_estimate(np.eye(2), poles, 10.0, [(0, 1.0), (1, 1.0)])
    assert estimate == pytest.approx(projection.EPSILON * 4.0)


def test_rounding_estimate_never_shrinks_for_fast_poles():
    # a model faster than the network has growth 1, not less
    claims = [(k, 1.0) for k in range(6)]
    estimate = projection.rounding_estimate(np.eye(2), np.array([-1.0, -2.0]), 50.0, claims)
    assert estimate == pytest.approx(projection.EPSILON)


@pytest.mark.parametrize("factor, broken", [(1 + 1e-6, True), (1 - 1e-6, False)])
def test_rounding_rule_at_the_limit_through_a_small_target_moment(factor, broken):
    # one state with its pole at the network's 2 ps, so growth 1; the far output's m_1 is ratio
    # times the target's, and only the target's m_1 is claimed there
    ratio = projection.ROUNDING_LIMIT / projection.EPSILON * factor
    model = small_model([[1.0]], [[2.0]], [1.0], [[1.0, 1.0]], method="oblique", target="near")
    model.time_constant = 2.0
    check(model, np.array([[1.0, 1.0], [-2.0, -2.0 * ratio]]))
    assert model.moment_error == 0.0
    assert model.rounding == pytest.approx(projection.ROUNDING_LIMIT * factor, rel=1e-9)
    assert model.breakdown is broken


@pytest.mark.parametrize("factor, broken", [(1 + 1e-6, True), (1 - 1e-6, False)])
def test_rounding_rule_at_the_limit(factor, broken):
    # Cr = Gr / 2 puts every pole at 0.5 ps, faster than the network's 1 ps, so only cond(Gr) counts
    condition = projection.ROUNDING_LIMIT / projection.EPSILON * factor
    Gr = np.diag([1.0, 1.0 / condition])
    model = small_model(Gr, Gr / 2, [1.0, 1.0], [[1.0], [0.0]], outputs=["far"])
    check(model, model.moments(4))
    assert model.rounding == pytest.approx(projection.ROUNDING_LIMIT * factor, rel=1e-9)
    assert model.breakdown is broken
    assert model.usable is not broken
    assert model.note == (f"rounding estimate {model.rounding:.4g} above 1e-08" if broken else "")


def test_check_refuses_a_model_without_time_constant():
    model = small_model(np.eye(2), np.eye(2), [1.0, 1.0], [[1.0], [0.0]], outputs=["far"])
    model.time_constant = None
    with pytest.raises(ValueError, match="no time constant"):
        check(model, model.moments(4))


@pytest.mark.parametrize("Cq", [np.zeros((2, 2)), np.diag([0.0, -1.0]), np.diag([-1.0, 0.0]), -np.eye(2)])
def test_slowest_time_constant_must_be_positive(Cq):
    with pytest.raises(ValueError, match="no positive time constant"):
        projection.slowest_time_constant(np.eye(2), Cq)


@pytest.mark.parametrize("swap", [False, True])
def test_slowest_time_constant_takes_the_largest(swap):
    # G = diag(2, 4) mS and C = diag(6, 4) fF give time constants of 6 / 2 = 3 ps and 4 / 4 = 1 ps
    G, C = np.array([2.0, 4.0]), np.array([6.0, 4.0])
    if swap:
        G, C = G[::-1], C[::-1]
    assert projection.slowest_time_constant(np.diag(G), np.diag(C)) == pytest.approx(3.0, rel=1e-12)


def test_slowest_time_constant_of_a_two_node_line_by_hand():
    # R1 = 1, R2 = 2 kOhm, C1 = C2 = 1 fF: G has eigenvalues 1 +- 1/sqrt(2) mS, so the time
    # constants are 2 +- sqrt(2) ps
    G = np.array([[1.5, -0.5], [-0.5, 0.5]])
    assert projection.slowest_time_constant(G, np.eye(2)) == pytest.approx(2 + np.sqrt(2), rel=1e-12)


def test_moment_form_is_the_projection_of_the_plan(hand_reducer):
    # the plan tests (G, C, B) with W' spanning K(G^-T C^T, G^-T l); the same model must come out
    network = hand_reducer.mna
    G, C = network.G.toarray(), network.C.toarray()
    q = 4
    for target in ("sink1", "tap3"):
        column = network.L[:, network.outputs.index(target)]
        left = arnoldi(lambda vector: np.linalg.solve(G.T, C.T @ vector), np.linalg.solve(G.T, column), q)
        V = hand_reducer.V[:, :q]
        plan = small_model(left.T @ G @ V, left.T @ C @ V, left.T @ network.B, V.T @ network.L,
                           method="oblique", target=target, outputs=network.outputs)
        model = hand_reducer.reduce("oblique", q, target=target)
        assert np.allclose(model.moments(2 * q), plan.moments(2 * q), rtol=1e-9, atol=0)
        poles = np.sort(scipy.linalg.eigvals(-model.Gr, model.Cr).real)
        assert poles == pytest.approx(np.sort(scipy.linalg.eigvals(-plan.Gr, plan.Cr).real), rel=1e-9)


@pytest.mark.parametrize("small, broken", [(np.finfo(float).eps / 2, True), (np.finfo(float).eps * 2, False)])
def test_numerically_singular_capacitance_is_a_breakdown(small, broken):
    # the pencil's poles all stay finite here, so only the condition number of Cr tells
    model = small_model(np.eye(2), np.diag([1.0, small]), [1.0, 1.0], [[1.0], [0.0]], outputs=["far"])
    check(model, model.moments(4))
    assert np.all(np.isfinite(model.poles))
    assert model.breakdown is broken
    assert model.note == ("Cr is singular" if broken else "")


@pytest.mark.parametrize("real, stable", [(1e-9, False), (-1e-9, True)])
@pytest.mark.parametrize("first", [True, False])
def test_real_pole_near_zero(real, stable, first):
    diagonal = [-real, 1.0] if first else [1.0, -real]
    model = small_model(np.diag(diagonal), np.eye(2), [1.0, 1.0], [[1.0], [1.0]], outputs=["far"])
    check(model, model.moments(4))
    assert np.max(model.poles.real) == pytest.approx(real, rel=1e-6)
    assert model.stable is stable


@pytest.mark.parametrize("real, stable", [(1e-9, False), (-1e-9, True)])
def test_complex_pole_pair_near_axis(real, stable):
    Gr = [[-real, -1.0], [1.0, -real]]
    model = small_model(Gr, np.eye(2), [1.0, 0.0], [[1.0], [0.0]], outputs=["far"])
    check(model, model.moments(4))
    assert model.poles.real == pytest.approx([real, real], rel=1e-6)
    assert model.stable is stable


# worst over outputs, moments and matrices

@pytest.mark.parametrize("swap", [False, True])
def test_moment_error_takes_worst_output(swap):
    reduced = [1.0, 1.0]
    full = [1.0 + 3e-6, 1.0 + 1e-6]
    if swap:
        full.reverse()
    model = small_model([[1.0]], [[2.0]], [1.0], [reduced])
    check(model, np.array([full, [-2.0, -2.0]]))
    assert model.moment_error == pytest.approx(3e-6, rel=1e-3)


@pytest.mark.parametrize("swap", [False, True])
def test_moment_error_scales_by_largest_output(swap):
    gains = [2.0, 1.0]
    full = [2.0, 1.0 + 1e-3]
    if swap:
        gains.reverse()
        full.reverse()
    model = small_model([[1.0]], [[2.0]], [1.0], [gains])
    check(model, np.array([full, [-4.0, -2.0]]))
    assert model.moment_error == pytest.approx(5e-4, rel=1e-6)


@pytest.mark.parametrize("swap", [False, True])
def test_moment_error_takes_worst_moment(swap):
    first, second = (2e-6, 5e-6) if not swap else (5e-6, 2e-6)
    model = small_model([[1.0]], [[2.0]], [1.0], [[1.0, 1.0]], method="oblique", target="far")
    full = np.array([[1.0, 1.0 + first], [-2.0, -2.0 * (1 + second)]])
    check(model, full)
    assert model.moment_errors == pytest.approx([first, second], rel=1e-3)
    assert model.moment_error == pytest.approx(5e-6, rel=1e-3)


@pytest.mark.parametrize("target, expected", [("far", 0.0), ("near", 1e-3 / (1 + 1e-3))])
def test_higher_moments_count_only_at_the_target(target, expected):
    model = small_model([[1.0]], [[2.0]], [1.0], [[1.0, 1.0]], method="oblique", target=target)
    check(model, np.array([[1.0, 1.0], [-2.0 * (1 + 1e-3), -2.0]]))
    assert model.moment_errors[0] == 0.0
    assert model.moment_error == pytest.approx(expected, rel=1e-9, abs=1e-15)


@pytest.mark.parametrize("swap", [False, True])
def test_dc_gain_error_takes_worst_output(swap):
    gains = [1.002, 1.001]
    if swap:
        gains.reverse()
    model = small_model([[1.0]], [[2.0]], [1.0], [gains])
    check(model, model.moments(2))
    assert model.dc_gain_error == pytest.approx(2e-3, rel=1e-9)


@pytest.mark.parametrize("swap", [False, True])
def test_psd_ratio_takes_worse_matrix(swap):
    Gr, Cr = np.diag([1.0, -3e-12]), np.diag([1.0, -1e-11])
    if swap:
        Gr, Cr = Cr, Gr
    model = small_model(Gr, Cr, [1.0, 1.0], [[1.0], [1.0]], outputs=["far"])
    check(model, model.moments(4))
    assert model.min_eig_ratio == pytest.approx(-1e-11, rel=1e-9)


@pytest.mark.parametrize("order", [("sink1", "sink2"), ("sink2", "sink1")])
def test_left_basis_belongs_to_its_target(hand_reducer, order):
    network = build(hand_tree())
    reducer = Reducer(network, "hand_tree")
    bases = {target: reducer.left_basis(target).copy() for target in order}
    assert np.array_equal(reducer.left_basis(order[0]), bases[order[0]])
    for target in order:
        assert np.array_equal(bases[target], hand_reducer.left_basis(target))
    assert not np.allclose(np.abs(bases["sink1"]), np.abs(bases["sink2"]))

    q = 3
    full = reducer.full_moments
    for target, other in (order, order[::-1]):
        model = reducer.reduce("oblique", q, target=target)
        reduced = model.moments(2 * q)
        assert np.max(target_errors(reduced, full, 0, 2 * q, network.outputs.index(target))) < 1e-6
        assert np.max(target_errors(reduced, full, q, 2 * q, network.outputs.index(other))) > 1e-3


# tiny moments near the root

@pytest.fixture(scope="module")
def strap_reducer():
    network = build(RCTree.read(CASES / "math_strap_tree.json"))
    return Reducer(network, "strap", max_order=network.size)


def test_strap_tree_has_tiny_moments_near_the_root(strap_reducer):
    full = strap_reducer.full_moments
    column = strap_reducer.mna.outputs.index("tap_a")
    ratio = np.abs(full[1:, column]) / np.max(np.abs(full[1:]), axis=1)
    assert np.all((ratio > 1e-7) & (ratio < 1e-6))


@pytest.mark.parametrize("q", range(1, 7))
def test_strap_tree_moment_error_is_normwise(strap_reducer, q):
    # Every estimate here stays under 2.8e-9, so no model breaks down; a breakdown would claim
    # nothing, and only the models that claim are held to the limit.
    assert strap_reducer.mna.size == 6
    failures, broken = [], []
    for method in METHODS:
        targets = strap_reducer.mna.outputs if method == "oblique" else [None]
        for target in targets:
            model = strap_reducer.reduce(method, q, target=target)
            if model.breakdown:
                broken.append(f"{method} for {target}: {model.note}")
            elif not model.moment_error < 1e-6:
                failures.append(f"{method} for {target}: {model.moment_error:.3g} ({model.note})")
    assert not failures, "; ".join(failures)
    assert not broken, "; ".join(broken)


# reducer inputs

def test_reduce_refuses_bad_requests(hand_reducer):
    with pytest.raises(ValueError, match="unknown method 'prima'"):
        hand_reducer.reduce("prima", 2)
    with pytest.raises(ValueError, match="order 0 is outside 1 ... 12"):
        hand_reducer.reduce("orthogonal", 0)
    with pytest.raises(ValueError, match="order 13 is outside 1 ... 12"):
        hand_reducer.reduce("orthogonal", 13)
    with pytest.raises(ValueError, match="needs a target output"):
        hand_reducer.reduce("oblique", 2)
    with pytest.raises(ValueError, match="sink9"):
        hand_reducer.reduce("oblique", 2, target="sink9")


def test_check_refuses_too_few_full_moments(hand_reducer):
    model = hand_reducer.reduce("oblique", 3, target="sink1")
    with pytest.raises(ValueError, match="moments"):
        check(model, hand_reducer.full_moments[:4])


def test_oblique_on_symmetric_fork_takes_the_real_order():
    # The two equal branches leave the right Krylov space one column short of the left one,
    # so the model at q = 3 is the order-2 model and says so.
    network = build(RCTree.read(CASES / "math_fork_tree.json"))
    reducer = Reducer(network, "fork", max_order=3)
    assert reducer.V.shape[1] == 2
    assert reducer.left_basis("sink1").shape[1] == 3

    model = reducer.reduce("oblique", 3, target="sink1")
    assert model.order == 2
    assert "deflated to order 2" in model.note
    assert not model.breakdown
    assert model.moment_error < 1e-6
    assert len(model.moment_errors) == 4


# Arnoldi

def random_matrix(size, seed):
    generator = np.random.default_rng(seed)
    return generator.standard_normal((size, size)) + size * np.eye(size)


def test_arnoldi_basis_is_orthonormal_and_spans_krylov_space():
    A = random_matrix(10, seed=11)
    start = np.random.default_rng(12).standard_normal(10)
    count = 6
    V = arnoldi(lambda vector: A @ vector, start, count)
    assert V.shape == (10, count)
    assert np.max(np.abs(V.T @ V - np.eye(count))) <= 1e-12

    vector = start
    for column in range(count):
        inside = V[:, :column + 1]
        residual = vector - inside @ (inside.T @ vector)
        assert np.linalg.norm(residual) <= 1e-10 * np.linalg.norm(vector), column
        vector = A @ vector / np.linalg.norm(A @ vector)


def test_arnoldi_stops_on_an_eigenvector():
    A = random_matrix(8, seed=5)
    symmetric = A + A.T
    _, vectors = np.linalg.eigh(symmetric)
    V = arnoldi(lambda vector: symmetric @ vector, vectors[:, 3], 5)
    assert V.shape == (8, 1)
    assert abs(abs(V[:, 0] @ vectors[:, 3]) - 1.0) <= 1e-12


@pytest.mark.parametrize("tilt, columns", [(1.1e-10, 2), (0.9e-10, 1)])
def test_arnoldi_deflation_at_the_limit(tilt, columns):
    A = np.array([[1.0, 0.0], [tilt, 0.0]])
    V = arnoldi(lambda vector: A @ vector, [1.0, 0.0], 2)
    assert V.shape == (2, columns)


@pytest.mark.parametrize("deflation, columns", [(2.0 ** -33, 2), (np.nextafter(2.0 ** -33, 1.0), 1)])
def test_arnoldi_deflation_exactly_at_the_limit(deflation, columns):
    # The operator maps e1 to e1 + t e2 with t = 2^-33. Gram-Schmidt leaves exactly t e2, and
    # 1 + t^2 rounds to 1, so the norms after and before are exactly t and 1.
    step = 2.0 ** -33
    V = arnoldi(lambda vector: np.array([vector[0], step * vector[0]]), [1.0, 0.0], 2, deflation=deflation)
    assert V.shape == (2, columns)


def test_arnoldi_refuses_zero_start():
    with pytest.raises(ValueError, match="start vector is zero"):
        arnoldi(lambda vector: vector, np.zeros(4), 3)


def test_arnoldi_refuses_start_that_is_not_finite():
    with pytest.raises(ValueError, match="(?i)nan|finite"):
        arnoldi(lambda vector: vector, [1.0, float("nan"), 0.0], 3)

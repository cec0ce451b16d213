"""Random-tree study: its trees, its spec file and its verdict."""

import dataclasses
import re
from pathlib import Path

import numpy as np
import pytest

from osric.benches import trees
from osric.mna import build
from osric.projection import METHODS, MOMENT_LIMIT, ROUNDING_LIMIT, Reducer, rounding_estimate
from osric.rctree import RCTree
from osric.benches.trees import Study, StudyError, TreeSpec, random_tree

SPEC = Path(__file__).parent / "cases" / "random_trees.toml"


@pytest.fixture(scope="module")
def spec():
    return TreeSpec.read(SPEC)


def test_study_file_holds_at_least_a_hundred_trees(spec):
    assert len(spec.seeds) >= 100
    assert spec.nodes == (20, 60)


def test_same_seed_gives_the_same_tree(spec):
    assert random_tree(17, spec).to_json() == random_tree(17, spec).to_json()
    assert random_tree(17, spec).to_json() != random_tree(18, spec).to_json()


@pytest.mark.parametrize("seed", [1, 2, 3, 60, 120])
def test_tree_keeps_to_its_ranges(spec, seed):
    tree = random_tree(seed, spec)
    assert spec.nodes[0] <= len(tree.capacitance) <= spec.nodes[1]
    low, high = spec.resistance_kohm
    assert all(low <= value <= high for _, _, value in tree.resistors)
    low, high = spec.capacitance_ff
    assert all(low <= value <= high for node, value in tree.capacitance.items() if node != tree.root)

    # every leaf is a sink, and so are some inner nodes
    parents = {a for a, _, _ in tree.resistors}
    leaves = set(tree.capacitance) - parents - {tree.root}
    assert leaves <= set(tree.sinks.values())
    assert len(tree.sinks) > len(leaves)


@pytest.mark.parametrize("text, message", [
    ("seeds = [1]\n", "missing keys"),
    (SPEC.read_text() + "\nsinks = 3\n", "unknown keys \\['sinks'\\]"),
    (SPEC.read_text().replace("nodes = [20, 60]", "nodes = [60, 20]"), "nodes must be \\[least, greatest\\]"),
    (SPEC.read_text().replace("chain_fraction = 0.7", "chain_fraction = 1.5"), "chain_fraction must lie in 0 ... 1"),
    ("seeds = [1, 1\n", "not readable TOML"),
])
def test_spec_refusals(tmp_path, text, message):
    path = tmp_path / "study.toml"
    path.write_text(text)
    with pytest.raises(StudyError, match=message):
        TreeSpec.read(path)


def edited_spec(tmp_path, key, value):
    path = tmp_path / "study.toml"
    path.write_text(re.sub(rf"(?m)^{key} = .*$", f"{key} = {value}", SPEC.read_text()))
    return path


@pytest.mark.parametrize("key, value, expected", [
    ("seeds", "[0, 1]", [0, 1]),
    ("nodes", "[3, 60]", (3, 60)),
    ("resistance_kohm", "[1e-300, 3.16]", (1e-300, 3.16)),
    ("chain_fraction", "1", 1.0),
    ("chain_fraction", "0", 0.0),
    ("extra_sink_fraction", "1.0", 1.0),
    ("extra_sink_fraction", "0.0", 0.0),
])
def test_spec_accepts_values_at_the_limits(tmp_path, key, value, expected):
    assert getattr(TreeSpec.read(edited_spec(tmp_path, key, value)), key) == expected


@pytest.mark.parametrize("key, value, message", [
    ("seeds", "[-1, 1]", "seeds must be a list of distinct non-negative integers"),
    ("nodes", "[2, 60]", "nodes must be whole numbers of at least 3"),
    ("nodes", "[3.5, 60]", "nodes must be whole numbers of at least 3"),
    ("resistance_kohm", "[0, 3.16]", "resistance_kohm must be \\[least, greatest\\], both positive, not \\[0, "),
    ("capacitance_ff", "[0.0, 10.0]", "capacitance_ff must be \\[least, greatest\\], both positive"),
    ("chain_fraction", "1.0000000000000002", "chain_fraction must lie in 0 ... 1"),
    ("extra_sink_fraction", "1.0000000000000002", "extra_sink_fraction must lie in 0 ... 1"),
    ("extra_sink_fraction", "-1e-300", "extra_sink_fraction must lie in 0 ... 1"),
    ("nodes", "20", "nodes must be \\[least, greatest\\], both positive, not 20"),
    ("capacitance_ff", "'0.01, 10.0'", "capacitance_ff must be \\[least, greatest\\]"),
    ("resistance_kohm", "[0.001]", "resistance_kohm must be \\[least, greatest\\]"),
])
def test_spec_refuses_values_past_the_limits(tmp_path, key, value, message):
    with pytest.raises(StudyError, match=message):
        TreeSpec.read(edited_spec(tmp_path, key, value))


def test_spec_refuses_repeated_seeds(tmp_path):
    path = tmp_path / "study.toml"
    path.write_text(SPEC.read_text().replace("seeds = [1, 2,", "seeds = [2, 2,"))
    with pytest.raises(StudyError, match="distinct"):
        TreeSpec.read(path)


def test_spec_missing_file(tmp_path):
    with pytest.raises(StudyError, match="no such study file"):
        TreeSpec.read(tmp_path / "nokit.toml")


# the verdict

@dataclasses.dataclass
class FakeModel:
    method: str
    requested: int
    moment_error: float
    breakdown: bool = False


def full_study(errors):
    study = Study(trees=1)
    for method in METHODS:
        study.add(FakeModel(method, 1, 1e-12), f"{method} base")
    for method, error in errors:
        study.add(FakeModel(method, 2, error), f"{method} {error:g}")
    return study


@pytest.mark.parametrize("error, passed", [(MOMENT_LIMIT * (1 + 1e-9), False), (MOMENT_LIMIT, True)])
def test_study_fails_just_past_the_moment_limit(error, passed):
    study = full_study([("oblique", error)])
    assert study.passed is passed
    assert len(study.misses) == (0 if passed else 1)


@pytest.mark.parametrize("swap", [False, True])
def test_study_keeps_the_worst_error(swap):
    errors = [("ginv", 3e-9), ("ginv", 5e-10)]
    study = full_study(errors[::-1] if swap else errors)
    assert study.worst["ginv"] == (3e-9, "ginv 3e-09")


def test_broken_down_model_is_counted_and_not_judged():
    study = full_study([])
    study.add(FakeModel("oblique", 2, np.inf, breakdown=True), "oblique broken")
    assert study.breakdowns == {("oblique", 2): 1}
    assert study.passed


def test_study_with_a_method_that_always_broke_down_fails():
    study = Study(trees=1)
    study.add(FakeModel("orthogonal", 1, 1e-12), "orthogonal")
    study.add(FakeModel("ginv", 1, 1e-12), "ginv")
    study.add(FakeModel("oblique", 1, 1e-12, breakdown=True), "oblique")
    assert not study.passed
    assert "oblique_moment_rel_err = none (every model broke down)" in trees.report(study, max_order=1)


def test_small_study_counts_every_model(spec):
    small = dataclasses.replace(spec, seeds=[5, 9])
    study = trees.run(small, max_order=3)
    sinks = sum(study.sinks)
    assert study.trees == 2
    assert sum(study.models.values()) == 2 * 3 * 2 + 3 * sinks
    lines = trees.report(study, max_order=3)
    assert lines[0] == "trees = 2"
    assert any(line.startswith("#   3") for line in lines)


def test_study_counts_the_root_among_the_nodes(spec):
    # nodes = [5, 5] draws exactly five nodes, n0 ... n4, with n0 the driven root
    small = dataclasses.replace(spec, seeds=[5, 9], nodes=(5, 5))
    for seed in small.seeds:
        assert sorted(random_tree(seed, small).capacitance) == ["n0", "n1", "n2", "n3", "n4"]

    study = trees.run(small, max_order=2)
    assert study.nodes == [5, 5]
    assert "tree_nodes = 5 ... 5" in trees.report(study, max_order=2)


@pytest.mark.xfail(strict=True, reason="listed miss, review row FV3: with resistors from 0.1 mOhm to 10 MOhm the "
                   "sparse solves lose the moments themselves, and the rounding estimate does not see it")
def test_eleven_decades_of_resistance(spec):
    # orthogonal q = 2 misses by 1.2e-5 on this tree, and by 1.3e-5 when the reference moments
    # come from a walk of the tree instead of the solves
    wide = dataclasses.replace(spec, seeds=[2], resistance_kohm=(1e-7, 1e4), capacitance_ff=(1e-5, 100.0))
    study = trees.run(wide, max_order=4)
    assert study.passed


def test_target_with_tiny_moments_is_a_breakdown(spec):
    # Review row FV2: resistors from 10 mOhm to 100 kOhm put the target s4 next to the driver,
    # where its m_3 ... m_5 are 3e-13 to 2e-17 of the net's largest. Its oblique model of order 3
    # misses those claims by 1.15e-6 with OpenBLAS's SkylakeX kernel and by 6.6e-7 with its
    # Prescott kernel, so the miss is not asserted. Only the target's scale in the estimate sees it.
    wide = dataclasses.replace(spec, resistance_kohm=(1e-5, 100.0), capacitance_ff=(1e-3, 100.0))
    base = random_tree(110, wide)
    tree = RCTree(name="spread_110", root=base.root, capacitance=base.capacitance, resistors=base.resistors,
                  sinks={"s4": "n4", **base.sinks})
    model = Reducer(build(tree), tree.name).reduce("oblique", 3, target="s4")
    assert model.breakdown and model.rounding > ROUNDING_LIMIT

    unscaled = rounding_estimate(model.Gr, model.poles, model.time_constant, [(k, 1.0) for k in range(6)])
    assert unscaled < ROUNDING_LIMIT

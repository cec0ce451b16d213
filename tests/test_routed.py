"""Routed multi-sink nets of a real block: every model that does not break down meets its claims."""

import importlib.util
import json
from pathlib import Path

import pytest

from osric.mna import build
from osric.projection import MAX_ORDER, METHODS, MOMENT_LIMIT, Reducer
from osric.rctree import RCTree

FOLDER = Path(__file__).parent / "fixtures" / "routed_gcd"
TREES = sorted(FOLDER.glob("*.json"))


def converter():
    spec = importlib.util.spec_from_file_location("spef_to_tree", FOLDER / "spef_to_tree.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_trees_come_from_the_excerpt():
    module = converter()
    spef = module.read(FOLDER / "gcd_excerpt.spef")
    converted = {tree.name: tree.to_json() for tree in (module.tree(spef, key) for key in spef.nets)}
    stored = {path.stem: RCTree.read(path).to_json() for path in TREES}
    assert len(stored) == 9
    assert converted == stored


@pytest.mark.parametrize("path", TREES, ids=lambda path: path.stem)
def test_routed_net_meets_its_claims(path):
    tree = RCTree.read(path)
    network = build(tree)
    reducer = Reducer(network, tree.name)
    misses, broken, built = [], 0, 0
    for method in METHODS:
        for q in range(1, MAX_ORDER + 1):
            for target in (network.outputs if method == "oblique" else [None]):
                model = reducer.reduce(method, q, target=target)
                built += 1
                if model.breakdown:
                    broken += 1
                elif not model.moment_error <= MOMENT_LIMIT:
                    misses.append((method, q, target, model.moment_error))
    assert built == 2 * MAX_ORDER + MAX_ORDER * len(network.outputs)
    assert broken < built / 2
    assert misses == []

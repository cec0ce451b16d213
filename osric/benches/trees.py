"""Random-tree study: every method at every order on random RC trees, breakdowns counted per order."""

import math
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from ..mna import build
from ..projection import MAX_ORDER, METHODS, MOMENT_LIMIT, Reducer
from ..rctree import RCTree

SPEC = Path("tests/cases/random_trees.toml")
KEYS = {"seeds", "nodes", "resistance_kohm", "capacitance_ff", "chain_fraction", "extra_sink_fraction"}


class StudyError(ValueError):
    pass


@dataclass
class TreeSpec:
    seeds: list
    nodes: tuple
    resistance_kohm: tuple
    capacitance_ff: tuple
    chain_fraction: float
    extra_sink_fraction: float

    @classmethod
    def read(cls, path=SPEC):
        path = Path(path)
        try:
            data = tomllib.loads(path.read_text(encoding="utf-8"))
        except FileNotFoundError:
            raise StudyError(f"{path}: no such study file") from None
        except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
            raise StudyError(f"{path}: not readable TOML ({error})") from None
        unknown, missing = set(data) - KEYS, KEYS - set(data)
        if unknown or missing:
            raise StudyError(f"{path}: unknown keys {sorted(unknown)}, missing keys {sorted(missing)}")
        seeds = data["seeds"]
        if not seeds or not all(isinstance(seed, int) and seed >= 0 for seed in seeds) or len(set(seeds)) != len(seeds):
            raise StudyError(f"{path}: seeds must be a list of distinct non-negative integers")
        spec = cls(seeds=list(seeds), nodes=_range(path, data, "nodes"),
                   resistance_kohm=_range(path, data, "resistance_kohm"),
                   capacitance_ff=_range(path, data, "capacitance_ff"),
                   chain_fraction=_fraction(path, data, "chain_fraction"),
                   extra_sink_fraction=_fraction(path, data, "extra_sink_fraction"))
        if not all(isinstance(value, int) for value in spec.nodes) or spec.nodes[0] < 3:
            raise StudyError(f"{path}: nodes must be whole numbers of at least 3")
        return spec


def _range(path, data, key):
    value = data[key]
    if (not isinstance(value, list) or len(value) != 2
            or not all(isinstance(item, (int, float)) and not isinstance(item, bool) for item in value)
            or not 0 < value[0] <= value[1] or not all(math.isfinite(item) for item in value)):
        raise StudyError(f"{path}: {key} must be [least, greatest], both positive, not {value!r}")
    return tuple(value)


def _fraction(path, data, key):
    value = data[key]
    if not isinstance(value, (int, float)) or isinstance(value, bool) or not 0 <= value <= 1:
        raise StudyError(f"{path}: {key} must lie in 0 ... 1, not {value!r}")
    return float(value)


def random_tree(seed, spec):
    """One tree of the study; the same seed and spec give the same tree."""
    generator = np.random.default_rng(seed)
    count = int(generator.integers(spec.nodes[0], spec.nodes[1] + 1))
    low_r, high_r = np.log10(spec.resistance_kohm)
    low_c, high_c = np.log10(spec.capacitance_ff)

    capacitance = {"n0": 0.0}
    resistors = []
    children = [0] * count
    for node in range(1, count):
        if generator.random() < spec.chain_fraction:
            parent = int(generator.integers(max(0, node - 4), node))
        else:
            parent = int(generator.integers(0, node))
        resistors.append((f"n{parent}", f"n{node}", float(10 ** generator.uniform(low_r, high_r))))
        capacitance[f"n{node}"] = float(10 ** generator.uniform(low_c, high_c))
        children[parent] += 1

    leaves = {node for node in range(1, count) if children[node] == 0}
    others = sorted(set(range(1, count)) - leaves)
    extra = round(spec.extra_sink_fraction * len(others))
    chosen = {int(node) for node in generator.choice(others, size=extra, replace=False)} if extra else set()
    sinks = {f"s{node}": f"n{node}" for node in sorted(leaves | chosen)}
    return RCTree(name=f"random_{seed}", root="n0", capacitance=capacitance, resistors=resistors, sinks=sinks)


@dataclass
class Study:
    trees: int = 0
    nodes: list = field(default_factory=list)
    sinks: list = field(default_factory=list)
    models: dict = field(default_factory=dict)        # (method, q): built
    breakdowns: dict = field(default_factory=dict)    # (method, q): broken down
    worst: dict = field(default_factory=dict)         # method: (error, where) over the others
    misses: list = field(default_factory=list)        # (where, error) above the moment limit

    def add(self, model, where):
        key = (model.method, model.requested)
        self.models[key] = self.models.get(key, 0) + 1
        if model.breakdown:
            self.breakdowns[key] = self.breakdowns.get(key, 0) + 1
            return
        if model.method not in self.worst or model.moment_error > self.worst[model.method][0]:
            self.worst[model.method] = (float(model.moment_error), where)
        if not model.moment_error <= MOMENT_LIMIT:
            self.misses.append((where, float(model.moment_error)))

    @property
    def passed(self):
        return self.trees > 0 and not self.misses and len(self.worst) == len(METHODS)


def run(spec, max_order=MAX_ORDER):
    study = Study()
    for seed in spec.seeds:
        tree = random_tree(seed, spec)
        network = build(tree)
        reducer = Reducer(network, tree.name, max_order=max_order)
        study.trees += 1
        study.nodes.append(network.size + 1)
        study.sinks.append(len(tree.sinks))
        for method in METHODS:
            for q in range(1, max_order + 1):
                for target in (network.outputs if method == "oblique" else [None]):
                    model = reducer.reduce(method, q, target=target)
                    study.add(model, f"{tree.name} {method} q={q}" + (f" for {target}" if target else ""))
    return study


def report(study, max_order=MAX_ORDER):
    """Lines of the study's figures and its breakdown table; the verdict is study.passed."""
    lines = [
        f"trees = {study.trees}",
        f"tree_nodes = {min(study.nodes)} ... {max(study.nodes)}" if study.nodes else "tree_nodes = none",
        f"tree_sinks = {min(study.sinks)} ... {max(study.sinks)}" if study.sinks else "tree_sinks = none",
        f"models = {sum(study.models.values())}",
        f"breakdowns = {sum(study.breakdowns.values())}",
    ]
    for method in METHODS:
        if method in study.worst:
            error, where = study.worst[method]
            lines.append(f"{method}_moment_rel_err = {error:.6g}")
            lines.append(f"# {method}_moment_rel_err set by {where}")
        else:
            lines.append(f"{method}_moment_rel_err = none (every model broke down)")
    lines.append("# breakdowns per order, out of the models built")
    lines.append("# " + "q".rjust(3) + "".join(method.rjust(16) for method in METHODS))
    for q in range(1, max_order + 1):
        cells = [f"{study.breakdowns.get((method, q), 0)}/{study.models.get((method, q), 0)}" for method in METHODS]
        lines.append("# " + str(q).rjust(3) + "".join(cell.rjust(16) for cell in cells))
    for where, error in study.misses:
        lines.append(f"# miss {where}: moment error {error:.3g} above {MOMENT_LIMIT:g}")
    return lines

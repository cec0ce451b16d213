"""RC tree of one net: grounded capacitors on nodes, resistors between them, taps and sinks."""

import json
import math
from dataclasses import dataclass, field
from pathlib import Path


class TreeError(ValueError):
    pass


@dataclass
class RCTree:
    """Units are kOhm and fF, so that R times C is a time in ps."""

    name: str
    root: str
    capacitance: dict[str, float]
    resistors: list[tuple[str, str, float]]
    taps: dict[str, str] = field(default_factory=dict)
    sinks: dict[str, str] = field(default_factory=dict)

    def __post_init__(self):
        self.resistors = [(str(a), str(b), r) for a, b, r in self.resistors]
        self.validate()

    # checks
    def validate(self):
        where = f"net {self.name!r}"
        if self.root not in self.capacitance:
            raise TreeError(f"{where}: root {self.root!r} is not a node")
        for node, value in self.capacitance.items():
            if not is_number(value):
                raise TreeError(f"{where}: node {node!r} has no capacitance value ({value!r})")
            if value < 0:
                raise TreeError(f"{where}: node {node!r} has negative capacitance {value} fF")
        for index, (a, b, value) in enumerate(self.resistors):
            label = f"resistor {index} ({a} - {b})"
            for end in (a, b):
                if end not in self.capacitance:
                    raise TreeError(f"{where}: {label} names unknown node {end!r}")
            if not is_number(value):
                raise TreeError(f"{where}: {label} has no resistance value ({value!r})")
            if value <= 0:
                raise TreeError(f"{where}: {label} has non-positive resistance {value} kOhm")
            if a == b:
                raise TreeError(f"{where}: {label} closes a loop on node {a!r}")
        for kind, points in (("tap", self.taps), ("sink", self.sinks)):
            if not isinstance(points, dict):
                raise TreeError(f"{where}: {kind}s must map names to nodes")
            for label, node in points.items():
                if node not in self.capacitance:
                    raise TreeError(f"{where}: {kind} {label!r} names unknown node {node!r}")
                if node == self.root:
                    raise TreeError(f"{where}: {kind} {label!r} sits on the root")
        if not self.sinks:
            raise TreeError(f"{where}: has no sink")
        shared = set(self.taps) & set(self.sinks)
        if shared:
            raise TreeError(f"{where}: name {sorted(shared)[0]!r} is both a tap and a sink")

        # walk from the root; a second path to a node is a loop
        parent = {self.root: None}
        stack = [self.root]
        adjacency = self.adjacency()
        while stack:
            node = stack.pop()
            for other, _ in adjacency[node]:
                if other == parent[node]:
                    continue
                if other in parent:
                    raise TreeError(f"{where}: resistors form a loop through node {other!r}")
                parent[other] = node
                stack.append(other)
        floating = [node for node in self.capacitance if node not in parent]
        if floating:
            raise TreeError(f"{where}: node {floating[0]!r} is floating (no resistive path to the root)")

    # structure
    def adjacency(self):
        adjacency = {node: [] for node in self.capacitance}
        for a, b, value in self.resistors:
            adjacency[a].append((b, value))
            adjacency[b].append((a, value))
        return adjacency

    def parents(self):
        """Parent node and resistance for every node but the root, and a root-first order."""
        adjacency = self.adjacency()
        parent = {self.root: (None, 0.0)}
        order = [self.root]
        for node in order:
            for other, value in adjacency[node]:
                if other not in parent:
                    parent[other] = (node, value)
                    order.append(other)
        return parent, order

    @property
    def outputs(self):
        """Output names in a fixed order: taps, then sinks."""
        return list(self.taps) + list(self.sinks)

    def output_node(self, label):
        if label in self.taps:
            return self.taps[label]
        if label in self.sinks:
            return self.sinks[label]
        raise TreeError(f"net {self.name!r}: no tap or sink named {label!r}")

    @property
    def total_capacitance(self):
        return sum(self.capacitance.values())

    # JSON
    def to_json(self):
        return {
            "name": self.name,
            "units": {"resistance": "kOhm", "capacitance": "fF"},
            "root": self.root,
            "nodes": self.capacitance,
            "resistors": [list(item) for item in self.resistors],
            "taps": self.taps,
            "sinks": self.sinks,
        }

    def write(self, path):
        path = Path(path)
        path.parent.mkdir(parents=True, exist_ok=True)
        temporary = path.with_suffix(path.suffix + ".tmp")
        temporary.write_text(json.dumps(self.to_json(), indent=1) + "\n")
        temporary.replace(path)

    @classmethod
    def from_json(cls, data, source="RC tree"):
        if not isinstance(data, dict):
            raise TreeError(f"{source}: expected a JSON object")
        for key in ("name", "root", "nodes", "resistors", "sinks"):
            if key not in data:
                raise TreeError(f"{source}: missing key {key!r}")
        units = data.get("units", {"resistance": "kOhm", "capacitance": "fF"})
        if units != {"resistance": "kOhm", "capacitance": "fF"}:
            raise TreeError(f"{source}: units must be kOhm and fF, not {units!r}")
        if not isinstance(data["nodes"], dict):
            raise TreeError(f"{source}: 'nodes' must map node names to capacitance in fF")
        if not isinstance(data["resistors"], list):
            raise TreeError(f"{source}: 'resistors' must be a list of [node, node, kOhm]")
        resistors = []
        for index, item in enumerate(data["resistors"]):
            if not isinstance(item, (list, tuple)) or len(item) != 3:
                raise TreeError(f"{source}: resistor {index} must be [node, node, kOhm], not {item!r}")
            resistors.append(tuple(item))
        for key in ("taps", "sinks"):
            if not isinstance(data.get(key, {}), dict):
                raise TreeError(f"{source}: {key!r} must map names to nodes")
        return cls(
            name=str(data["name"]),
            root=str(data["root"]),
            capacitance=dict(data["nodes"]),
            resistors=resistors,
            taps=dict(data.get("taps", {})),
            sinks=dict(data["sinks"]),
        )

    @classmethod
    def read(cls, path):
        path = Path(path)
        try:
            data = json.loads(path.read_text(encoding="utf-8"))
        except FileNotFoundError:
            raise TreeError(f"{path}: no such RC tree file") from None
        except UnicodeDecodeError as error:
            raise TreeError(f"{path}: not UTF-8 text ({error.reason} at byte {error.start})") from None
        except json.JSONDecodeError as error:
            raise TreeError(f"{path}: not valid JSON ({error})") from None
        return cls.from_json(data, source=str(path))


def is_number(value):
    """A finite int or float, not a bool."""
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)

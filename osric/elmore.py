"""Elmore delay by walking the tree, independent of the MNA code."""


def elmore(tree):
    """Delay in ps at every node: sum over the path from the root of R times downstream C."""
    parent, order = tree.parents()

    downstream = dict(tree.capacitance)
    for node in reversed(order[1:]):
        above, _ = parent[node]
        downstream[above] += downstream[node]

    delay = {tree.root: 0.0}
    for node in order[1:]:
        above, resistance = parent[node]
        delay[node] = delay[above] + resistance * downstream[node]
    return delay

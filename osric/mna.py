"""Grounded MNA form of an RC tree driven by an ideal source at its root."""

from dataclasses import dataclass

import numpy as np
import scipy.sparse as sparse
from scipy.sparse.linalg import splu


class MNAError(ValueError):
    pass


@dataclass
class MNA:
    """G x + C dx/dt = B u, y = L^T x, in mS, fF and ps, with the root eliminated."""

    G: sparse.csc_matrix
    C: sparse.csc_matrix
    B: np.ndarray
    L: np.ndarray
    nodes: list
    outputs: list

    def __post_init__(self):
        n = len(self.nodes)
        if self.G.shape != (n, n) or self.C.shape != (n, n):
            raise MNAError(f"G is {self.G.shape} and C is {self.C.shape}, expected {n} x {n}")
        if self.B.shape != (n,):
            raise MNAError(f"B has shape {self.B.shape}, expected ({n},)")
        if self.L.shape != (n, len(self.outputs)):
            raise MNAError(f"L has shape {self.L.shape}, expected ({n}, {len(self.outputs)})")
        self._lu = splu(self.G.tocsc())

    def solve(self, vector):
        """G^-1 vector by the one factorisation of G."""
        return self._lu.solve(np.asarray(vector, dtype=float))

    def solve_transpose(self, vector):
        return self._lu.solve(np.asarray(vector, dtype=float), trans="T")

    def moments(self, count):
        """m_0 ... m_(count-1) at every output, shape (count, outputs)."""
        vector = self.solve(self.B)
        result = []
        for _ in range(count):
            result.append(self.L.T @ vector)
            vector = -self.solve(self.C @ vector)
        return np.array(result)

    @property
    def size(self):
        return len(self.nodes)


def build(tree, outputs=None):
    """MNA of an RCTree; outputs are tap or sink names (default: every tap, then every sink)."""
    outputs = list(tree.outputs if outputs is None else outputs)
    nodes = [node for node in tree.capacitance if node != tree.root]
    index = {node: position for position, node in enumerate(nodes)}
    n = len(nodes)

    rows, columns, values = [], [], []
    B = np.zeros(n)
    for a, b, resistance in tree.resistors:
        conductance = 1.0 / resistance
        for this, other in ((a, b), (b, a)):
            if this == tree.root:
                continue
            i = index[this]
            rows.append(i)
            columns.append(i)
            values.append(conductance)
            if other == tree.root:
                B[i] += conductance
            else:
                rows.append(i)
                columns.append(index[other])
                values.append(-conductance)
    G = sparse.csc_matrix((values, (rows, columns)), shape=(n, n))
    C = sparse.diags([tree.capacitance[node] for node in nodes], format="csc")

    L = np.zeros((n, len(outputs)))
    for column, label in enumerate(outputs):
        node = tree.output_node(label)
        L[index[node], column] = 1.0
    return MNA(G=G, C=C, B=B, L=L, nodes=nodes, outputs=outputs)

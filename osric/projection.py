"""Orthogonal, oblique and generalized-inverse projections, and the checks of their claims."""

from dataclasses import dataclass, field

import numpy as np
import scipy.linalg
import scipy.sparse as sparse

from .krylov import arnoldi

METHODS = ("orthogonal", "oblique", "ginv")
MAX_ORDER = 12

MOMENT_LIMIT = 1e-6
PSD_LIMIT = -1e-12
ROUNDING_LIMIT = 1e-8
PINV_CUTOFF = 1e-12
EPSILON = np.finfo(float).eps


@dataclass
class ReducedModel:
    """Cr dz/dt + Gr z = Br u, y = Lr^T z, with the claims it makes and what the checks found."""

    net: str
    method: str
    requested: int
    Gr: np.ndarray
    Cr: np.ndarray
    Br: np.ndarray
    Lr: np.ndarray
    outputs: list
    target: str = None                       # oblique: the output this model is built for
    moment_error: float = 0.0                # worst normwise relative error over claimed moments
    moment_errors: list = field(default_factory=list)
    min_eig_ratio: float = None              # orthogonal: least eigenvalue over largest, of Gr and Cr
    condition: float = None                  # oblique: condition number of W^T V
    time_constant: float = None              # the network's slowest time constant, from below
    rounding: float = None                   # predicted rounding of the claimed moments
    poles: np.ndarray = None
    stable: bool = True
    breakdown: bool = False
    dc_gain_error: float = 0.0
    note: str = ""

    @property
    def order(self):
        return self.Gr.shape[0]

    @property
    def usable(self):
        return self.stable and not self.breakdown

    @property
    def claimed(self):
        """(moment index, claimed at all outputs or only at the target) pairs."""
        if self.method == "oblique":
            return [(k, "all") for k in range(self.order)] + [(k, "target") for k in range(self.order, 2 * self.order)]
        return [(k, "all") for k in range(self.order)]

    def moments(self, count):
        vector = np.linalg.solve(self.Gr, self.Br)
        result = []
        for _ in range(count):
            result.append(self.Lr.T @ vector)
            vector = -np.linalg.solve(self.Gr, self.Cr @ vector)
        return np.array(result)

    def state_space(self):
        """Ar = -Cr^-1 Gr and br = Cr^-1 Br."""
        return -np.linalg.solve(self.Cr, self.Gr), np.linalg.solve(self.Cr, self.Br)


class Reducer:
    """Shares one Krylov basis per net among the methods and orders."""

    def __init__(self, mna, net, max_order=MAX_ORDER):
        self.mna = mna
        self.net = net
        self.max_order = max_order
        # G and C stay sparse, so the cost grows with the node count and not its square
        self.C = sparse.csc_matrix(mna.C)
        self.G = sparse.csc_matrix(mna.G)
        self.r = mna.solve(mna.B)
        self.V = arnoldi(self._apply, self.r, max_order)
        self.AV = np.column_stack([self._apply(column) for column in self.V.T])
        self.full_moments = mna.moments(2 * max_order)
        self.time_constant = slowest_time_constant(self.V.T @ (self.G @ self.V), self.V.T @ (self.C @ self.V))
        self._left = {}

    def _apply(self, vector):
        return self.mna.solve(self.C @ vector)

    def _apply_transpose(self, vector):
        return self.C.T @ self.mna.solve_transpose(vector)

    def left_basis(self, output):
        """Orthonormal basis of K(A^T, l) for the output's column l of L, with A = G^-1 C."""
        if output not in self._left:
            column = self.mna.L[:, self.mna.outputs.index(output)]
            self._left[output] = arnoldi(self._apply_transpose, column, self.max_order)
        return self._left[output]

    def reduce(self, method, q, target=None):
        if method not in METHODS:
            raise ValueError(f"unknown method {method!r}; known: {', '.join(METHODS)}")
        if not 1 <= q <= self.max_order:
            raise ValueError(f"order {q} is outside 1 ... {self.max_order}")
        V = self.V[:, :q]
        G, C, B, L = self.G, self.C, self.mna.B, self.mna.L
        Lr = V.T @ L
        condition = None
        breakdown = False
        note = ""

        if method == "orthogonal":
            Gr = V.T @ (G @ V)
            Cr = V.T @ (C @ V)
            Br = V.T @ B
        elif method == "oblique":
            if target is None:
                raise ValueError("the oblique method needs a target output")
            if target not in self.mna.outputs:
                raise ValueError(f"net {self.net}: no output named {target!r} to build an oblique model for")
            W = self.left_basis(target)[:, :q]
            # Where either basis has deflated, both take the shorter length, so the model
            # is the one of that real order.
            order = min(W.shape[1], V.shape[1])
            if order < q:
                note = f"bases deflated to order {order}"
            W, V = W[:, :order], V[:, :order]
            Lr = V.T @ L
            # W is orthonormal in the moment form x + A dx/dt = r u. Testing (G, C, B) with G^-T W
            # gives the same Gr = W^T V, while an orthonormal basis of the space of G^-T W would
            # bring the condition number of G into Gr.
            Gr = W.T @ V
            Cr = W.T @ self.AV[:, :order]
            Br = W.T @ self.r
            condition = np.linalg.cond(Gr)
        else:
            inverse = np.linalg.pinv(V, rcond=PINV_CUTOFF)
            Gr = inverse @ V
            Cr = inverse @ self.AV[:, :V.shape[1]]
            Br = inverse @ self.r

        model = ReducedModel(
            net=self.net, method=method, requested=q, Gr=Gr, Cr=Cr, Br=Br, Lr=Lr,
            outputs=list(self.mna.outputs), target=target, condition=condition,
            time_constant=self.time_constant, breakdown=breakdown, note=note,
        )
        check(model, self.full_moments)
        return model


def slowest_time_constant(Gq, Cq):
    """Largest eigenvalue of the symmetric pencil (Cq, Gq), in ps.

    Taken on the congruence projection of the largest order, it is a Ritz value and so at most
    the network's slowest time constant, and close to it.
    """
    values = scipy.linalg.eigh((Cq + Cq.T) / 2, (Gq + Gq.T) / 2, eigvals_only=True)
    if not np.all(np.isfinite(values)) or not values[-1] > 0:
        raise ValueError(f"no positive time constant in the congruence projection ({values[-1]!r})")
    return float(values[-1])


def rounding_estimate(Gr, poles, time_constant, claims):
    """Largest of eps cond(Gr) growth^k scale over the claims, as (moment k, scale) pairs.

    Growth is the model's slowest time constant over the network's, at least 1. The error of the
    computed moments starts near eps cond(Gr), and a reduced time constant slower than any of the
    network's multiplies it by their ratio at every further moment. A claim judged against one
    output's moment rather than the largest over the outputs carries their ratio as its scale.
    """
    finite = poles[np.isfinite(poles) & (poles != 0)]
    slowest = float(np.max(1 / np.abs(finite))) if finite.size else np.inf
    growth = max(1.0, slowest / time_constant)
    worst = max(growth ** k * scale for k, scale in claims)
    return float(EPSILON * np.linalg.cond(Gr) * worst)


def check(model, full_moments):
    """Fill in the model's check results; never raises on a failed claim."""
    if model.time_constant is None or not model.time_constant > 0:
        raise ValueError(f"{model.net}: the model has no time constant of the network to judge rounding against")
    needed = 2 * model.order if model.method == "oblique" else model.order
    if len(full_moments) < needed:
        raise ValueError(f"{model.net}: {len(full_moments)} full moments given, the model claims {needed}")
    try:
        reduced = model.moments(2 * model.order)
    except np.linalg.LinAlgError:
        model.breakdown = True
        model.note = model.note or "Gr is singular"
        model.moment_error = np.inf
        model.stable = False
        return model

    errors, scales = [], []
    target = model.outputs.index(model.target) if model.target is not None else None
    for k, where in model.claimed:
        largest = np.max(np.abs(full_moments[k]))
        if where == "all":
            scale = largest
            error = np.max(np.abs(reduced[k] - full_moments[k]))
        else:
            scale = abs(full_moments[k][target])
            error = abs(reduced[k][target] - full_moments[k][target])
        errors.append(error / scale if scale > 0 else (0.0 if error == 0 else np.inf))
        scales.append((k, largest / scale if scale > 0 else np.inf))
    model.moment_errors = errors
    model.moment_error = max(errors) if errors else 0.0
    model.dc_gain_error = float(np.max(np.abs(reduced[0] - 1.0)))

    if model.method == "orthogonal":
        ratios = []
        for matrix in (model.Gr, model.Cr):
            eigenvalues = np.linalg.eigvalsh((matrix + matrix.T) / 2)
            ratios.append(eigenvalues[0] / eigenvalues[-1])
        model.min_eig_ratio = float(min(ratios))

    try:
        poles = scipy.linalg.eigvals(-model.Gr, model.Cr)
    except (np.linalg.LinAlgError, ValueError):
        model.stable = False
        model.note = model.note or "poles could not be computed"
        return model
    finite = np.isfinite(poles)
    model.poles = poles
    if not finite.all():
        model.breakdown = True
        model.note = model.note or "Cr is singular"
    model.stable = bool(finite.any() and np.all(poles[finite].real < 0))
    if np.linalg.cond(model.Cr) > 1 / EPSILON:
        model.breakdown = True
        model.note = model.note or "Cr is singular"

    model.rounding = rounding_estimate(model.Gr, poles, model.time_constant, scales)
    if not model.rounding <= ROUNDING_LIMIT:
        model.breakdown = True
        model.note = model.note or f"rounding estimate {model.rounding:.4g} above {ROUNDING_LIMIT:g}"
    return model

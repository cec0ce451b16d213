"""Arnoldi basis of a Krylov space, with two passes of modified Gram-Schmidt."""

import numpy as np

DEFLATION = 1e-10


def arnoldi(apply, start, count, deflation=DEFLATION):
    """Orthonormal basis of span{r, A r, ..., A^(count-1) r}, shape (n, q) with q <= count.

    A new vector whose norm after orthogonalisation falls below deflation times its norm
    before is dropped, and the basis stops there, because the space is then invariant.
    """
    if count < 1:
        raise ValueError(f"a Krylov basis needs at least one vector, not {count}")
    start = np.asarray(start, dtype=float)
    if not np.all(np.isfinite(start)):
        raise ValueError("Krylov start vector is not finite")
    norm = np.linalg.norm(start)
    if not norm > 0:
        raise ValueError("Krylov start vector is zero")
    basis = [start / norm]
    while len(basis) < count:
        vector = apply(basis[-1])
        if not np.all(np.isfinite(vector)):
            raise ValueError("Krylov operator returned a vector that is not finite")
        before = np.linalg.norm(vector)
        if not before > 0:
            break
        for _ in range(2):
            for column in basis:
                vector = vector - (column @ vector) * column
        after = np.linalg.norm(vector)
        if after < deflation * before:
            break
        basis.append(vector / after)
    return np.column_stack(basis)

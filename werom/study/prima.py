"""Congruence projection of the paper's equation (22) on an orthonormal Krylov basis."""

import time

import numpy as np

from werom.errors import WeromError
from werom.lanczos import EXACT_TOLERANCE, ShiftedOperator, vector_norm
from werom.study import decompose, study_model

SINGULAR_LIMIT = 1e-12


def passive_form(system, source):
    """G, C and b with every branch-current row negated.

    mna.assemble stamps branch rows symmetric (+1 both ways in G, -L in C), so G + G^T is
    indefinite and PRIMA's passivity would not hold. Negating those rows gives
    G = [[N, E], [-E^T, 0]] and C = diag(C_n, L), and leaves both the function and
    the Krylov space of A and r as they were. A bare Pencil is taken as it is.
    """
    import scipy.sparse

    sign = np.ones(system.G.shape[0])
    sign[list(getattr(system, "current_index", {}).values())] = -1.0
    flip = scipy.sparse.diags(sign)
    return flip @ system.G, flip @ system.C, sign * np.asarray(source, dtype=float)


def krylov_basis(operator, r, order):
    """Orthonormal basis of K_n(A, r), Gram-Schmidt twice, shorter when the space runs out."""
    basis = [r / vector_norm(r)]
    while len(basis) < order:
        product = operator.apply(basis[-1])
        vector = product.copy()
        for _ in range(2):
            for column in basis:
                vector -= (column @ vector) * column
        if vector_norm(vector) <= EXACT_TOLERANCE * vector_norm(product):
            break
        basis.append(vector / vector_norm(vector))
    return np.column_stack(basis)


def model(system, source, output, order, s0=0.0):
    started = time.perf_counter()
    operator = ShiftedOperator(system.G, system.C, s0, getattr(system, "name", ""))
    V = krylov_basis(operator, operator.solve(source), min(order, system.G.shape[0]))

    G, C, b = passive_form(system, source)
    G_reduced = V.T @ (G @ V)
    C_reduced = V.T @ (C @ V)
    b_reduced = V.T @ b
    l_reduced = V.T @ np.asarray(output, dtype=float)

    # A voltage-driven RC net without a path to ground gives V^T G V = 0 at order 1, because r is
    # the uniform DC solution. It is measured against the full G and C, not by its own condition.
    shifted = G_reduced + s0 * C_reduced
    size = _norm(G) + abs(s0) * _norm(C)
    smallest = np.linalg.svd(shifted, compute_uv=False)[-1]
    if not smallest > SINGULAR_LIMIT * size:
        raise WeromError(f"PRIMA at order {V.shape[1]}: the projected G + s0 C is singular "
                         f"(smallest singular value {smallest:.3g} against {size:.3g})")

    # back to the form about s0 that decompose takes
    M = -np.linalg.solve(shifted, C_reduced)
    start = np.linalg.solve(shifted, b_reduced)
    poles, residues, direct, zeros = decompose(M, start, l_reduced, s0)
    return study_model("prima", s0, poles, residues, direct, V.shape[1], order, started, zeros=zeros)


def _norm(matrix):
    return float(abs(matrix).sum(axis=0).max())

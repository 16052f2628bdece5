"""Two-sided Lanczos process (PVL) with rebiorthogonalisation."""

import math
from dataclasses import dataclass

import numpy as np

from werom.errors import BreakdownError, WeromError
from werom.mna import Factor

EXACT_TOLERANCE = 1e-10
COSINE_TOLERANCE = 1e-13
CONVERGED_TOLERANCE = 1e-6
REFERENCE_TOLERANCE = 1e-9
ROUNDOFF_FACTOR = 100.0
ROUNDOFF_CEILING = 1e-6


class ShiftedOperator:
    """A = -(G + s0 C)^-1 C with one sparse LU, for A v and A^T w."""

    def __init__(self, G, C, s0=0.0, name=""):
        from scipy.sparse import csc_matrix

        self.G = csc_matrix(G)
        self.C = csc_matrix(C)
        self.C_transposed = self.C.T
        self.s0 = float(s0)
        self.size = self.G.shape[0]
        try:
            self.factor = Factor(self.G + self.s0 * self.C, name, self.s0)
        except WeromError as error:
            raise WeromError(f"G + s0*C is singular at s0 = {self.s0:g}: {error}") from error

    def solve(self, vector):
        return self.factor.solve(np.asarray(vector, dtype=float))

    def apply(self, vector):
        return -self.factor.solve(self.C @ vector)

    def apply_transpose(self, vector):
        return -(self.C_transposed @ self.factor.solve(np.asarray(vector, dtype=float), trans=True))

    def condition(self):
        return self.factor.condition()


@dataclass
class LanczosResult:
    """T is the Lanczos matrix. H and H_left hold every coefficient the right and the left
    recurrence used, rebiorthogonalisation included, so that A V = V H and A^T W = W H_left
    hold to round-off in their first n - 1 columns. AV and ATW are the products A v_j and
    A^T w_j that the process formed, one column per column of V and W."""

    T: np.ndarray
    scale: float
    V: np.ndarray
    W: np.ndarray
    r: np.ndarray
    l: np.ndarray
    s0: float
    order_asked: int
    end: str
    step: int | None = None
    H: np.ndarray | None = None
    H_left: np.ndarray | None = None
    AV: np.ndarray | None = None
    ATW: np.ndarray | None = None

    @property
    def order(self):
        return self.T.shape[0]


def tridiagonal_response(T, scale, sigma):
    """(l^T r) e1^T (I - sigma T)^-1 e1 at each sigma."""
    size = T.shape[0]
    unit = np.zeros(size)
    unit[0] = 1.0
    values = []
    for point in np.atleast_1d(sigma):
        solution = np.linalg.solve(np.eye(size) - point * T, unit)
        values.append(scale * solution[0])
    return np.array(values)


def band_points(T):
    """Points sigma over the band of a model, four decades above its slowest pole."""
    eigenvalues = np.linalg.eigvals(T)
    spread = np.max(np.abs(eigenvalues)) if eigenvalues.size else 0.0
    if spread == 0.0:
        return np.array([0.0])
    omega = np.logspace(-3, 3, 13) / spread
    return np.concatenate([[0.0], 1j * omega])


def agreement(values, reference):
    """Largest difference relative to the largest reference value."""
    size = np.max(np.abs(reference))
    if size == 0.0:
        return np.max(np.abs(values))
    return np.max(np.abs(values - reference)) / size


def pvl(operator, r, l, order, reference=None, rebiorthogonalise=True):
    """Run the Lanczos process on A = operator, r and l up to the order asked.

    reference(sigma) may give the full function at points sigma, so that a
    small cosine after an exact model can be told from a serious breakdown.
    """
    if order < 1:
        raise WeromError(f"order must be at least 1, got {order}")
    r = np.asarray(r, dtype=float)
    l = np.asarray(l, dtype=float)
    r_norm = vector_norm(r)
    l_norm = vector_norm(l)
    scale = float(l @ r)
    if r_norm == 0.0 or l_norm == 0.0 or scale == 0.0:
        raise BreakdownError(f"step 1: l^T r = {scale:g}, the function has no moment m0 to start from")

    # start vectors
    V = [r / r_norm]
    W = [l / l_norm]
    deltas = [float(W[0] @ V[0])]
    if abs(deltas[0]) < COSINE_TOLERANCE:
        raise BreakdownError(f"step 1: the start vectors are nearly orthogonal (cosine {abs(deltas[0]):.3g})")

    T = np.zeros((order, order))
    H = np.zeros((order, order))
    H_left = np.zeros((order, order))
    end = "full"
    step = None
    right_basis = [V[0]]
    left_basis = [W[0]]
    products = []
    for j in range(order):
        Av = operator.apply(V[j])
        Atw = operator.apply_transpose(W[j])
        products.append((Av, Atw))

        # exhaustion is measured against orthonormal bases, because the oblique
        # projection divides by small cosines and hides it
        if j < order - 1 and (_outside(Av, right_basis) <= EXACT_TOLERANCE or _outside(Atw, left_basis) <= EXACT_TOLERANCE):
            end = "exact"
            step = j + 2
            T[j, j] = H[j, j] = H_left[j, j] = float(W[j] @ Av) / deltas[j]
            if j > 0:
                T[j - 1, j] = H[j - 1, j] = float(W[j - 1] @ Av) / deltas[j - 1]
                H_left[j - 1, j] = float(V[j - 1] @ Atw) / deltas[j - 1]
            T = T[: j + 1, : j + 1]
            break

        # three-term recurrence
        alpha = float(W[j] @ Av) / deltas[j]
        T[j, j] = H[j, j] = H_left[j, j] = alpha
        v_next = Av - alpha * V[j]
        w_next = Atw - alpha * W[j]
        if j > 0:
            beta = float(W[j - 1] @ Av) / deltas[j - 1]
            gamma = float(V[j - 1] @ Atw) / deltas[j - 1]
            T[j - 1, j] = H[j - 1, j] = beta
            H_left[j - 1, j] = gamma
            v_next -= beta * V[j - 1]
            w_next -= gamma * W[j - 1]

        if j == order - 1:
            break

        # rebiorthogonalise against every earlier pair, twice
        if rebiorthogonalise:
            for _ in range(2):
                for k in range(j + 1):
                    right = float(W[k] @ v_next) / deltas[k]
                    left = float(V[k] @ w_next) / deltas[k]
                    v_next -= right * V[k]
                    w_next -= left * W[k]
                    H[k, j] += right
                    H_left[k, j] += left

        rho = vector_norm(v_next)
        xi = vector_norm(w_next)
        v_next /= rho
        w_next /= xi
        delta = float(w_next @ v_next)
        if abs(delta) < COSINE_TOLERANCE:
            current = T[: j + 1, : j + 1].copy()
            end = _small_cosine_end(current, scale, reference, j + 2, abs(delta), _reference_bound(operator))
            step = j + 2
            T = current
            break

        T[j + 1, j] = H[j + 1, j] = rho
        H_left[j + 1, j] = xi
        V.append(v_next)
        W.append(w_next)
        deltas.append(delta)
        right_basis.append(_orthonormal(v_next, right_basis))
        left_basis.append(_orthonormal(w_next, left_basis))

    size = T.shape[0]
    return LanczosResult(
        T=T,
        H=H[:size, :size],
        H_left=H_left[:size, :size],
        scale=scale,
        V=np.column_stack(V[:size]),
        W=np.column_stack(W[:size]),
        AV=np.column_stack([Av for Av, _ in products[:size]]),
        ATW=np.column_stack([Atw for _, Atw in products[:size]]),
        r=r,
        l=l,
        s0=operator.s0,
        order_asked=order,
        end=end,
        step=step,
    )


def _orthonormal(vector, basis):
    vector = vector.copy()
    for _ in range(2):
        for q in basis:
            vector -= (q @ vector) * q
    return vector / vector_norm(vector)


def vector_norm(vector):
    """Euclidean norm of a real vector, the same sum as np.linalg.norm without its overhead."""
    return math.sqrt(vector @ vector)


def _outside(vector, basis):
    """Share of a vector's norm outside the span of an orthonormal basis."""
    size = vector_norm(vector)
    if size == 0.0:
        return 0.0
    rest = vector.copy()
    for _ in range(2):
        for q in basis:
            rest -= (q @ rest) * q
    return vector_norm(rest) / size


def _reference_bound(operator):
    """REFERENCE_TOLERANCE, raised to what direct solves of the operator's matrix can show."""
    condition = operator.condition() if hasattr(operator, "condition") else 1.0
    return roundoff_bound(REFERENCE_TOLERANCE, condition)


def roundoff_bound(tolerance, condition):
    """tolerance, or eps times the condition estimate times ROUNDOFF_FACTOR where that is larger, never above ROUNDOFF_CEILING."""
    return max(tolerance, min(ROUNDOFF_CEILING, ROUNDOFF_FACTOR * np.finfo(float).eps * condition))


def _small_cosine_end(T, scale, reference, step, cosine, reference_bound=REFERENCE_TOLERANCE):
    """Exact, converged or a serious breakdown, when w^T v vanishes at a step."""
    points = band_points(T)
    model = tridiagonal_response(T, scale, points)
    if reference is not None:
        if agreement(model, np.asarray(reference(points))) <= reference_bound:
            return "exact"
    if T.shape[0] > 1:
        lower = tridiagonal_response(T[:-1, :-1], scale, points)
        if agreement(lower, model) <= CONVERGED_TOLERANCE:
            return "converged"
    raise BreakdownError(
        f"serious breakdown at step {step}: cosine of w and v is {cosine:.3g}, "
        f"and the order {T.shape[0]} model agrees neither with the full function nor with order {T.shape[0] - 1}"
    )


def arnoldi(operator, r, l, order):
    """One-sided Arnoldi model of the paper's equation (17), for comparison only."""
    r = np.asarray(r, dtype=float)
    l = np.asarray(l, dtype=float)
    r_norm = np.linalg.norm(r)
    V = [r / r_norm]
    H = np.zeros((order, order))
    for j in range(order):
        w = operator.apply(V[j])
        for k in range(j + 1):
            H[k, j] = float(V[k] @ w)
            w -= H[k, j] * V[k]
        if j == order - 1:
            break
        H[j + 1, j] = np.linalg.norm(w)
        V.append(w / H[j + 1, j])
    basis = np.column_stack(V)
    return H, r_norm * (l @ basis)


def arnoldi_response(H, left, sigma):
    """||r|| l^T V (I - sigma H)^-1 e1 at each sigma."""
    size = H.shape[0]
    unit = np.zeros(size)
    unit[0] = 1.0
    return np.array([left @ np.linalg.solve(np.eye(size) - point * H, unit) for point in np.atleast_1d(sigma)])

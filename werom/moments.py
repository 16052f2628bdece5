"""The moment check of a reduced model, in three parts."""

from dataclasses import dataclass, field

import numpy as np

from werom.lanczos import roundoff_bound, vector_norm
from werom.pade import INFINITY_TOLERANCE, infinity_mask

RELATION_TOLERANCE = 1e-10
MOMENT_TOLERANCE = 1e-8
WEIGHT_FLOOR = 1e-6
PROBE_SEED = 20261220
PROBE_COUNT = 3


@dataclass
class MomentCheck:
    passed: bool
    failures: list = field(default_factory=list)
    relations: dict = field(default_factory=dict)
    compared: list = field(default_factory=list)
    kept: int = 0
    last_error: float | None = None

    def summary(self):
        if self.passed:
            return f"pass: {self.kept} moments kept, m0..m{self.compared[-1]['j'] if self.compared else -1} compared"
        return "fail: " + "; ".join(self.failures)


def _relative(difference, reference):
    size = np.linalg.norm(reference)
    return np.linalg.norm(difference) / size if size > 0 else np.linalg.norm(difference)


def relation_bound(operator):
    """1e-10, or eps times the LU's condition estimate times 100 where that is larger, never above 1e-6."""
    condition = operator.condition() if hasattr(operator, "condition") else 1.0
    return roundoff_bound(RELATION_TOLERANCE, condition)


def _pairwise(products, left_norms, right_norms):
    """Largest |product_ij| / (left_norm_i right_norm_j)."""
    scale = np.outer(left_norms, right_norms)
    return float(np.max(np.abs(products) / np.where(scale > 0, scale, 1.0), initial=0.0))


def _columnwise(residual, reference):
    """Largest column norm of residual relative to the same column of reference."""
    if residual.size == 0:
        return 0.0
    norms = np.linalg.norm(reference, axis=0)
    return float(np.max(np.linalg.norm(residual, axis=0) / np.where(norms > 0, norms, 1.0)))


def transpose_probe(operator, size, seed=PROBE_SEED, count=PROBE_COUNT):
    """Largest |y^T (A x) - (A^T y)^T x| / (|y| |A x| + |A^T y| |x|) over random x and y."""
    generator = np.random.default_rng(seed)
    worst = 0.0
    for _ in range(count):
        x = generator.standard_normal(size)
        y = generator.standard_normal(size)
        ax = operator.apply(x)
        aty = operator.apply_transpose(y)
        scale = vector_norm(y) * vector_norm(ax) + vector_norm(aty) * vector_norm(x)
        if scale > 0:
            worst = max(worst, abs(y @ ax - aty @ x) / scale)
    return worst


def check_relations(operator, result, check):
    """Part 1: biorthogonality, the projected matrix, the full recurrences and the transpose probe.

    Each product is normalised per pair, so that a small vector next to a large one is
    still held to the bound. The recurrences use every coefficient the process used (H and
    H_left, rebiorthogonalisation included). Rebuilding the left ones as D^-1 T^T D, and
    leaving out the rebiorthogonalisation, put round-off times the ratio of the cosines
    into the check (3e-8 on a 1e4-node line, 5e-8 on a balanced tree). The projection
    still holds T itself to W^T A V = D T.

    A V and A^T W are the products the process formed (result.AV and result.ATW), where it
    kept them, so the recurrences hold the process to what it did. The transpose probe
    always applies the operator afresh.
    """
    V, W, T = result.V, result.W, result.T
    n = T.shape[0]
    bound = relation_bound(operator)
    check.relations["bound"] = bound
    v_norms = np.linalg.norm(V, axis=0)
    w_norms = np.linalg.norm(W, axis=0)

    D = W.T @ V
    diagonal = np.diag(np.diag(D))
    off = _pairwise(D - diagonal, w_norms, v_norms)
    check.relations["biorthogonality"] = off
    if off > bound:
        check.failures.append(f"W^T V is not diagonal ({off:.3g})")

    AV = getattr(result, "AV", None)
    if AV is None:
        AV = np.column_stack([operator.apply(V[:, j]) for j in range(n)])
    error = _pairwise(W.T @ AV - diagonal @ T, w_norms, np.linalg.norm(AV, axis=0))
    check.relations["projection"] = error
    if error > bound:
        check.failures.append(f"W^T A V differs from D T ({error:.3g})")

    # the projection alone does not show that V and W span the Krylov spaces
    if n > 1:
        H = result.H if getattr(result, "H", None) is not None else T
        error = _columnwise(AV[:, : n - 1] - V @ H[:, : n - 1], AV[:, : n - 1])
        check.relations["right recurrence"] = error
        if error > bound:
            check.failures.append(f"right recurrence: A V(n-1) differs from V T(:, 1..n-1) ({error:.3g})")
        T_left = getattr(result, "H_left", None)
        if T_left is None:
            T_left = np.diag(1.0 / np.diag(D)) @ T.T @ D
        ATW = getattr(result, "ATW", None)
        if ATW is None:
            ATW = np.column_stack([operator.apply_transpose(W[:, j]) for j in range(n - 1)])
        ATW = ATW[:, : n - 1]
        error = _columnwise(ATW - W @ T_left[:, : n - 1], ATW)
        check.relations["left recurrence"] = error
        if error > bound:
            check.failures.append(f"left recurrence: A^T W(n-1) differs from W T~(:, 1..n-1) ({error:.3g})")

    error = transpose_probe(operator, V.shape[0])
    check.relations["transpose probe"] = error
    if error > bound:
        check.failures.append(f"A^T is not the transpose of A: y^T A x and (A^T y)^T x differ by {error:.3g}")

    for name, vector, start in (("v1", V[:, 0], result.r), ("w1", W[:, 0], result.l)):
        cosine = abs(vector @ start) / (np.linalg.norm(vector) * np.linalg.norm(start))
        check.relations[f"{name} parallel"] = 1.0 - cosine
        if 1.0 - cosine > bound:
            check.failures.append(f"{name} is not parallel to its start vector (1 - cos = {1.0 - cosine:.3g})")


def check_structure(T, T_hat, moved, check):
    """Part 2: T is unreduced tridiagonal and the update sits in the last m rows of the last column."""
    n = T.shape[0]
    band = np.triu(np.tril(T, 1), -1)
    if np.max(np.abs(T - band), initial=0.0) > 0.0:
        check.failures.append("T is not tridiagonal")
    # each coupling is measured against its own column and row, as the Exact end of the
    # process measures a new vector against the product it came from
    columns = np.linalg.norm(T, axis=0)
    rows = np.linalg.norm(T, axis=1)
    for k in range(n - 1):
        if abs(T[k + 1, k]) <= RELATION_TOLERANCE * columns[k] or abs(T[k, k + 1]) <= RELATION_TOLERANCE * rows[k]:
            check.failures.append(f"T is reduced at column {k + 1}")
            break
    change = T_hat - T
    allowed = np.zeros_like(change, dtype=bool)
    if moved:
        allowed[n - moved :, n - 1] = True
    outside = np.max(np.abs(change[~allowed]), initial=0.0)
    if outside > 0.0:
        check.failures.append(f"the update changes T outside the last {moved} rows of its last column ({outside:.3g})")


def check_moments(operator, result, T_hat, moved, check, infinity=INFINITY_TOLERANCE):
    """Part 3: explicit moments for the low j where the fastest kept pole still weighs in."""
    n = T_hat.shape[0]
    kept = 2 * n - moved
    check.kept = kept

    eigenvalues, S = np.linalg.eig(T_hat)
    weights = S[0, :] * np.linalg.inv(S)[:, 0]
    nonzero = ~infinity_mask(eigenvalues, T_hat, infinity)

    # one pass of A^j r for the moments compared and for e_(2n-m), which is for information
    vector = result.r.copy()
    power = np.zeros(n)
    power[0] = 1.0
    comparing = True
    for j in range(kept + 1):
        if j > 0:
            vector = operator.apply(vector)
            power = T_hat @ power
        exact = result.l @ vector
        model = result.scale * power[0]
        if j == kept:
            check.last_error = float(abs(exact - model) / max(abs(exact), 1e-300))
            break
        if not comparing:
            continue
        terms = np.abs(weights * eigenvalues**j)
        if j > 0 and np.any(nonzero):
            smallest = np.argmin(np.where(nonzero, np.abs(eigenvalues), np.inf))
            share = terms[smallest] / np.sum(terms)
            if share < WEIGHT_FLOOR and j > 1:
                comparing = False
                continue
        error = abs(exact - model) / max(abs(exact), 1e-300)
        check.compared.append({"j": j, "exact": float(exact), "model": float(model), "error": float(error)})
        if error > MOMENT_TOLERANCE:
            check.failures.append(f"moment m{j} differs by {error:.3g} relative")


def moment_check(operator, result, T_hat=None, moved=0, infinity=INFINITY_TOLERANCE):
    """All three parts on a Lanczos result and its updated matrix."""
    check = MomentCheck(passed=False)
    if T_hat is None:
        T_hat = result.T
    check_relations(operator, result, check)
    check_structure(result.T, T_hat, moved, check)
    check_moments(operator, result, T_hat, moved, check, infinity)
    check.passed = not check.failures
    return check

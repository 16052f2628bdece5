"""The partial Pade update of a Lanczos matrix (PVL-pi, Algorithms 1 and 2)."""

from dataclasses import dataclass, field

import numpy as np

from werom.errors import UpdateError
from werom.pade import DELTA, INFINITY_TOLERANCE, UNSTABLE, MARGINAL, classify, pade_model, reflect

CONDITION_LIMIT = 1e7
EIGENVALUE_TOLERANCE = 1e-8
MAX_ROUNDS = 5
CONJUGATE_TOLERANCE = 1e-12


def _pair_up(values):
    """Split prescribed eigenvalues into real ones and one of each conjugate pair."""
    real, pairs = [], []
    remaining = [complex(value) for value in values]
    while remaining:
        value = remaining.pop(0)
        if abs(value.imag) <= CONJUGATE_TOLERANCE * abs(value):
            real.append(value.real)
            continue
        partner = min(range(len(remaining)), key=lambda k: abs(remaining[k] - value.conjugate()), default=None)
        if partner is None or abs(remaining[partner] - value.conjugate()) > 1e-8 * abs(value):
            raise UpdateError(f"prescribed value {value:.6g} has no conjugate partner, so x cannot stay real")
        remaining.pop(partner)
        pairs.append(value if value.imag > 0 else value.conjugate())
    return real, pairs


def _row(matrix, theta):
    """Scaled e_last^T (theta I - M)^-1 and its right-hand side, as in step 1 of Algorithm 1.

    When theta is an eigenvalue of M the row tends to its left eigenvector
    and the right-hand side to zero, which is the paper's other branch.
    """
    size = matrix.shape[0]
    last = np.zeros(size)
    last[-1] = 1.0
    shifted = theta * np.eye(size) - matrix
    try:
        row = np.linalg.solve(shifted.T, last)
        rhs = 1.0
    except np.linalg.LinAlgError:
        _, _, vh = np.linalg.svd(shifted.T.conj())
        row = vh[-1].conj()
        rhs = 0.0
    if not np.all(np.isfinite(row)):
        _, _, vh = np.linalg.svd(shifted.T.conj())
        row = vh[-1].conj()
        rhs = 0.0
    size_row = np.linalg.norm(row)
    return row / size_row, rhs / size_row


def update_vector(T, pole_values, zero_values):
    """Algorithm 1: x with T + x e_n^T and T' + x' e_(n-1)^T holding the prescribed eigenvalues.

    pole_values and zero_values are eigenvalues of T-hat and T-hat' (the
    theta and eta of the paper), conjugate pairs given in full. x is nonzero
    only in its last m places, m being the number of values.
    """
    T = np.asarray(T, dtype=float)
    size = T.shape[0]
    count = len(pole_values) + len(zero_values)
    if count == 0:
        return np.zeros(size), 1.0
    if count > size:
        raise UpdateError(f"{count} prescribed poles and zeros exceed the order {size}")
    if len(zero_values) > size - 1:
        raise UpdateError(f"{len(zero_values)} prescribed zeros exceed the {size - 1} zeros of the model")

    # unknowns are x[size-count:size]
    first = size - count
    rows, rhs = [], []

    def add(row_full, value):
        tail = row_full[first:]
        if np.iscomplexobj(tail) and np.any(np.abs(tail.imag) > 0):
            rows.extend([tail.real, tail.imag])
            rhs.extend([np.real(value), np.imag(value)])
        else:
            rows.append(np.real(tail))
            rhs.append(np.real(value))

    real_poles, pair_poles = _pair_up(pole_values)
    for theta in real_poles + pair_poles:
        row, value = _row(T.astype(complex) if isinstance(theta, complex) else T, theta)
        add(row, value)

    if zero_values:
        inner = T[1:, 1:]
        real_zeros, pair_zeros = _pair_up(zero_values)
        for eta in real_zeros + pair_zeros:
            row, value = _row(inner.astype(complex) if isinstance(eta, complex) else inner, eta)
            # x' is x without its first entry
            full = np.concatenate([[0.0], row])
            add(full, value)

    system = np.array(rows, dtype=float)
    right = np.array(rhs, dtype=float)
    norms = np.linalg.norm(system, axis=1)
    if np.any(norms == 0.0):
        raise UpdateError("a prescribed value gives an empty row, so it cannot be placed by the last column")
    system = system / norms[:, None]
    right = right / norms
    condition = np.linalg.cond(system)
    if not np.isfinite(condition) or condition >= CONDITION_LIMIT:
        raise UpdateError(f"the update system has condition number {condition:.3g}, at or over the limit {CONDITION_LIMIT:.0e}")
    x = np.zeros(size)
    x[first:] = np.linalg.solve(system, right)
    return x, condition


@dataclass
class UpdateResult:
    model: object
    T_hat: np.ndarray
    x: np.ndarray
    moved_poles: list = field(default_factory=list)
    moved_zeros: list = field(default_factory=list)
    rounds: int = 0
    condition: float = 1.0

    @property
    def moved_count(self):
        return len(self.moved_poles) + len(self.moved_zeros)


def fails_pole_gate(pole, delta=DELTA):
    """A pole that a written model may not hold."""
    return pole.real > -0.5 * delta * abs(pole)


def _to_lambda(value, s0):
    return 1.0 / (complex(value) - s0)


def partial_pade(T, scale, s0, driving_point=False, move_marginal=False, delta=DELTA, rule="reflect", infinity=INFINITY_TOLERANCE):
    """Algorithm 2: move unstable poles, and right-half-plane zeros of a driving-point function.

    Every pole of the result, the prescribed ones included, is checked again.
    One that still fails is added to the prescribed set and the update is
    redone from the original T, at most MAX_ROUNDS times.
    """
    T = np.asarray(T, dtype=float)
    original = pade_model(T, scale, s0, delta, infinity)

    wanted = {UNSTABLE, MARGINAL} if move_marginal else {UNSTABLE}
    pole_moves = [
        (complex(p), reflect(p, delta, rule))
        for p, kind in zip(original.poles, original.pole_classes)
        if kind in wanted or fails_pole_gate(p, delta)
    ]
    zero_moves = []
    if driving_point:
        zero_moves = [(complex(z), reflect(z, delta, rule)) for z, kind in zip(original.zeros, original.zero_classes) if kind == UNSTABLE]
    if not pole_moves and not zero_moves:
        return UpdateResult(model=original, T_hat=T.copy(), x=np.zeros(T.shape[0]))

    model = original
    T_hat = T.copy()
    x = np.zeros(T.shape[0])
    condition = 1.0
    for round_number in range(1, MAX_ROUNDS + 1):
        _check_origin(pole_moves + zero_moves, s0)
        x, condition = update_vector(
            T,
            [_to_lambda(target, s0) for _, target in pole_moves],
            [_to_lambda(target, s0) for _, target in zero_moves],
        )
        T_hat = T.copy()
        T_hat[:, -1] += x
        model = pade_model(T_hat, scale, s0, delta, infinity)

        _check_placed(T_hat, pole_moves, zero_moves, s0)
        new_poles = [p for p in model.poles if fails_pole_gate(p, delta) and not _is_target(p, pole_moves)]
        new_zeros = []
        if driving_point:
            new_zeros = [z for z in model.zeros if classify(z, delta) == UNSTABLE and not _is_target(z, zero_moves)]
        if not new_poles and not new_zeros:
            return UpdateResult(
                model=model,
                T_hat=T_hat,
                x=x,
                moved_poles=pole_moves,
                moved_zeros=zero_moves,
                rounds=round_number,
                condition=condition,
            )
        pole_moves = pole_moves + [(complex(p), reflect(p, delta, rule)) for p in new_poles]
        zero_moves = zero_moves + [(complex(z), reflect(z, delta, rule)) for z in new_zeros]

    remaining = [p for p in model.poles if fails_pole_gate(p, delta)]
    raise UpdateError(f"after {MAX_ROUNDS} rounds these poles still fail: " + ", ".join(f"{p:.6g}" for p in remaining))


def _check_origin(moves, s0):
    for original, target in moves:
        if target == s0:
            raise UpdateError(f"value {original:.6g} cannot be prescribed at the expansion point s0 = {s0:g}")


def _is_target(value, moves):
    return any(abs(value - target) <= EIGENVALUE_TOLERANCE * abs(target) for _, target in moves)


def _check_placed(T_hat, pole_moves, zero_moves, s0):
    """Every prescribed value must be an eigenvalue of the new matrix to 1e-8 of the matrix's size.

    The size of T_hat, not of the target, sets the scale, because eigenvalues come out
    to round-off of the matrix: a far pole or zero has a tiny target and would otherwise
    be held to an absolute accuracy no eigensolver gives.
    """
    for matrix, moves, what in ((T_hat, pole_moves, "pole"), (T_hat[1:, 1:], zero_moves, "zero")):
        if not moves:
            continue
        eigenvalues = np.linalg.eigvals(matrix)
        size = np.linalg.norm(matrix, 2)
        for original, target in moves:
            wanted = _to_lambda(target, s0)
            miss = np.min(np.abs(eigenvalues - wanted)) / size
            if miss > EIGENVALUE_TOLERANCE:
                raise UpdateError(
                    f"prescribed {what} {target:.6g} (moved from {original:.6g}) is missed by {miss:.3g} of |T| after the update"
                )

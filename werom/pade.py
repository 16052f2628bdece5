"""Poles, residues, zeros and the direct term of a tridiagonal Pade model."""

from dataclasses import dataclass, field

import numpy as np

DELTA = 1e-4
INFINITY_TOLERANCE = 1e-12

UNSTABLE = "unstable"
MARGINAL = "marginal"
STABLE = "stable"


def classify(value, delta=DELTA):
    """Unstable, marginal or stable, for a pole or a zero."""
    value = complex(value)
    if value.real >= 0.0:
        return UNSTABLE
    if value.real > -delta * abs(value):
        return MARGINAL
    return STABLE


def reflect(value, delta=DELTA, rule="reflect"):
    """Prescribed place for a misplaced pole or zero.

    The default reflects it and keeps at least delta*|p| from the axis, so a
    pole on or near the axis lands safely inside the left half-plane. The
    package rule is the one of the paper's section 5.2.
    """
    value = complex(value)
    size = abs(value)
    if rule == "reflect":
        real, imag = max(abs(value.real), delta * size), value.imag
    elif rule == "package":
        real, imag = max(0.1 * abs(value.real), delta * size), 10.0 * value.imag
    else:
        raise ValueError(f"unknown prescription rule {rule!r}")

    # delta*|p| of the old pole leaves the new one a hair short of the stable class
    real = max(real, (1.0 + 1e-9) * delta * abs(imag) / np.sqrt(1.0 - delta**2))
    return complex(-real, imag)


def infinity_mask(eigenvalues, T, tolerance=INFINITY_TOLERANCE):
    """Eigenvalues small enough to stand for a pole at infinity."""
    size = np.linalg.norm(T, 2) if T.size else 0.0
    return np.abs(eigenvalues) <= tolerance * size


def evaluate(direct, poles, residues, s):
    """direct + sum residues/(s - poles) at s."""
    s = np.asarray(s, dtype=complex)
    total = np.full(s.shape, complex(direct))
    for pole, residue in zip(poles, residues):
        total = total + residue / (s - pole)
    return total


@dataclass
class PadeModel:
    """H(s) = direct + sum residues/(s - poles), from T, the scale l^T r and s0."""

    T: np.ndarray
    scale: float
    s0: float
    poles: np.ndarray
    residues: np.ndarray
    direct: float
    zeros: np.ndarray
    pole_classes: list = field(default_factory=list)
    zero_classes: list = field(default_factory=list)
    infinity: float = INFINITY_TOLERANCE

    @property
    def order(self):
        return self.T.shape[0]

    def __call__(self, s):
        return evaluate(self.direct, self.poles, self.residues, s)

    def from_matrix(self, s):
        """The same function evaluated through T, as a cross-check."""
        s = np.atleast_1d(np.asarray(s, dtype=complex))
        size = self.order
        unit = np.zeros(size)
        unit[0] = 1.0
        return np.array([self.scale * np.linalg.solve(np.eye(size) - (point - self.s0) * self.T, unit)[0] for point in s])


def zeros_of(T, s0, infinity=INFINITY_TOLERANCE):
    """Finite zeros s0 + 1/lambda' from T without its first row and column."""
    if T.shape[0] < 2:
        return np.array([], dtype=complex)
    eigenvalues = np.linalg.eigvals(T[1:, 1:])
    finite = ~infinity_mask(eigenvalues, T, infinity)
    return s0 + 1.0 / eigenvalues[finite]


def pade_model(T, scale, s0, delta=DELTA, infinity=INFINITY_TOLERANCE):
    """Eigendecomposition of T into poles, residues, zeros and the direct term.

    infinity is the share of |T| below which an eigenvalue is a pole at infinity. It
    rises with the round-off of the operator that made T, because the eigenvalue of
    the driver node's direct term comes out at that level and not at zero.
    """
    T = np.asarray(T, dtype=float)
    eigenvalues, S = np.linalg.eig(T)
    left = np.linalg.inv(S)
    weights = S[0, :] * left[:, 0]

    at_infinity = infinity_mask(eigenvalues, T, infinity)
    finite = ~at_infinity
    poles = s0 + 1.0 / eigenvalues[finite]
    residues = -scale * weights[finite] / eigenvalues[finite]
    direct = scale * np.sum(weights[at_infinity])
    zeros = zeros_of(T, s0, infinity)
    return PadeModel(
        T=T,
        scale=float(scale),
        s0=float(s0),
        poles=poles,
        residues=residues,
        direct=float(np.real(direct)),
        zeros=zeros,
        pole_classes=[classify(pole, delta) for pole in poles],
        zero_classes=[classify(zero, delta) for zero in zeros],
        infinity=infinity,
    )

"""Reduction methods of the reference study, compared at equal order on the same G, C, b and output."""

import importlib
import time
from dataclasses import dataclass, field

import numpy as np

from werom.pade import INFINITY_TOLERANCE, UNSTABLE, classify, infinity_mask


@dataclass
class StudyModel:
    """H(s) = direct + sum residues/(s - poles), as werom.response expects, with the facts of its run.

    facts always holds these keys:

    ============== ==========================================================
    order          order of the model returned (1 for Elmore at any n asked)
    order_asked    the n asked for
    condition      condition number of AWE's Hankel matrix, None elsewhere
    unstable_poles poles with Re p >= 0, as a list of complex numbers
    zeros          finite zeros as an array, None where a method gives none
    seconds        wall time of the call
    ============== ==========================================================

    A method may add its own keys (end for PVL, and kind, moved_poles and moment_check for
    PVL with the update).
    """

    method: str
    s0: float
    poles: np.ndarray
    residues: np.ndarray
    direct: float
    facts: dict = field(default_factory=dict)

    @property
    def order(self):
        return self.facts["order"]

    def __call__(self, s):
        from werom.pade import evaluate

        return evaluate(self.direct, self.poles, self.residues, s)

    def moments(self, count):
        """m0 .. m(count - 1) of the model about s0, H(s0 + sigma) = sum m_j sigma^j."""
        offset = self.s0 - np.asarray(self.poles, dtype=complex)
        values = [np.sum(self.residues * (-1.0) ** j / offset ** (j + 1)) for j in range(count)]
        values[0] += self.direct
        return np.real(np.array(values, dtype=complex))


@dataclass
class Pencil:
    """A bare (G, C) for hand-made circuits; every method needs only these two and a name."""

    G: np.ndarray
    C: np.ndarray
    name: str = ""

    @property
    def size(self):
        return self.G.shape[0]


@dataclass(frozen=True)
class Method:
    """One entry of the registry.

    model is the method's function, model(system, source, output, order, s0=0.0) -> StudyModel.
    system is an MnaSystem of mna.assemble (or of mna.tableau where tableau is set) or a Pencil,
    source is b (b_hat for the driving-point function) and output the output vector (l_y for it).
    A method that cannot give a model at the order asked raises WeromError or LinAlgError.
    """

    name: str
    title: str
    tableau: bool = False

    @property
    def model(self):
        return importlib.import_module(f"werom.study.{self.name}").model


METHODS = {
    method.name: method
    for method in (
        Method("elmore", "Elmore"),
        Method("awe", "AWE"),
        Method("arnoldi", "Arnoldi (17)", tableau=True),
        Method("prima", "PRIMA (22)"),
        Method("pvl", "PVL"),
        Method("pvl_update", "PVL with partial Pade update"),
    )
}


def study_model(method, s0, poles, residues, direct, order, order_asked, started, condition=None, zeros=None, **extra):
    """A StudyModel with the common facts filled in; started is time.perf_counter() at the call."""
    poles = np.asarray(poles, dtype=complex)
    facts = {
        "order": order,
        "order_asked": order_asked,
        "condition": condition,
        "unstable_poles": [complex(pole) for pole in poles if classify(pole) == UNSTABLE],
        "zeros": None if zeros is None else np.asarray(zeros, dtype=complex),
        "seconds": time.perf_counter() - started,
    }
    facts.update(extra)
    return StudyModel(method=method, s0=float(s0), poles=poles, residues=np.asarray(residues, dtype=complex),
                      direct=float(np.real(direct)), facts=facts)


def decompose(M, start, left, s0, infinity=INFINITY_TOLERANCE):
    """Poles, residues, direct term and zeros of left^T (I - sigma M)^-1 start, with s = s0 + sigma.

    Eigenvalues of M near zero are poles at infinity and go to the direct term, as in pade_model.
    """
    import scipy.linalg

    M = np.atleast_2d(np.asarray(M))
    start = np.asarray(start)
    left = np.asarray(left)
    eigenvalues, vectors = np.linalg.eig(M)
    weights = (left @ vectors) * np.linalg.solve(vectors, start)
    at_infinity = infinity_mask(eigenvalues, M, infinity)
    finite = ~at_infinity
    poles = s0 + 1.0 / eigenvalues[finite]
    residues = -weights[finite] / eigenvalues[finite]
    direct = np.sum(weights[at_infinity])

    # zeros from the bordered pencil [[I - sigma M, start], [left^T, 0]]
    size = M.shape[0]
    bordered = np.block([[np.eye(size), start[:, None]], [left[None, :], np.zeros((1, 1))]])
    scaled = np.block([[M, np.zeros((size, 1))], [np.zeros((1, size + 1))]])
    sigma = scipy.linalg.eigvals(bordered, scaled)
    sigma = sigma[np.isfinite(sigma)]
    return poles, residues, float(np.real(direct)), s0 + sigma

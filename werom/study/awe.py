"""Asymptotic waveform evaluation: the Pade approximant from explicit moments."""

import time

import numpy as np

from werom.lanczos import ShiftedOperator
from werom.study import decompose, study_model


def explicit_moments(system, source, output, count, s0=0.0):
    """m_j = l^T A^j r for j below count, with A = -(G + s0 C)^-1 C and r = (G + s0 C)^-1 b."""
    operator = ShiftedOperator(system.G, system.C, s0, getattr(system, "name", ""))
    vector = operator.solve(source)
    moments = []
    for _ in range(count):
        moments.append(float(output @ vector))
        vector = operator.apply(vector)
    return np.array(moments)


def model(system, source, output, order, s0=0.0):
    started = time.perf_counter()
    moments = explicit_moments(system, source, output, 2 * order, s0)

    # Hankel system for the denominator 1 + q1 sigma + ... + qn sigma^n
    hankel = np.array([moments[row : row + order] for row in range(order)])
    condition = float(np.linalg.cond(hankel))
    reversed_q = np.linalg.solve(hankel, -moments[order : 2 * order])
    eigenvalues = np.roots(np.concatenate([[1.0], reversed_q[::-1]]))

    # weights from m_j = sum w_k lambda_k^j, j < n
    weights = np.linalg.solve(np.vander(eigenvalues, order, increasing=True).T, moments[:order])
    poles, residues, direct, zeros = decompose(np.diag(eigenvalues), weights, np.ones(order), s0)
    return study_model("awe", s0, poles, residues, direct, order, order, started, condition=condition, zeros=zeros)

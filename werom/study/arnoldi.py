"""The one-sided Arnoldi model of the paper's equation (17)."""

import time

import numpy as np

from werom.lanczos import ShiftedOperator, arnoldi
from werom.study import decompose, study_model


def model(system, source, output, order, s0=0.0):
    started = time.perf_counter()
    operator = ShiftedOperator(system.G, system.C, s0, getattr(system, "name", ""))
    H, left = arnoldi(operator, operator.solve(source), np.asarray(output, dtype=float), min(order, system.G.shape[0]))
    unit = np.zeros(H.shape[0])
    unit[0] = 1.0
    poles, residues, direct, zeros = decompose(H, unit, left, s0)
    return study_model("arnoldi", s0, poles, residues, direct, H.shape[0], order, started, zeros=zeros)

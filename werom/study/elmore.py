"""The first moment as a single pole."""

import time

from werom.study import study_model
from werom.study.awe import explicit_moments


def model(system, source, output, order, s0=0.0):
    started = time.perf_counter()
    m0, m1 = explicit_moments(system, source, output, 2, s0)
    pole = s0 + m0 / m1
    residue = -m0 * m0 / m1
    return study_model("elmore", s0, [pole], [residue], 0.0, 1, order, started)

"""PVL as werom runs it, without the partial Pade update."""

import time

import numpy as np

from werom import mna
from werom.lanczos import ShiftedOperator, pvl, roundoff_bound
from werom.pade import INFINITY_TOLERANCE, pade_model
from werom.reduce import _cap_infinity
from werom.study import study_model


def order_cap(system):
    """reduce.order_cap read from an assembled system, or None for a tableau or a bare pencil."""
    nodes = getattr(system, "node_index", None)
    if not nodes:
        return None
    node_count = max(nodes.values()) + 1
    if system.G.shape[0] != node_count + len(system.current_index):
        return None
    diagonal = system.C.diagonal()
    driver = [row for row in system.G[:, system.source_index].nonzero()[0] if row < node_count]
    stored = np.count_nonzero(diagonal[:node_count]) - np.count_nonzero(diagonal[driver])
    inductors = len(system.current_index) - 1
    return int(stored) + inductors + 1


def model(system, source, output, order, s0=0.0):
    started = time.perf_counter()
    operator = ShiftedOperator(system.G, system.C, s0, getattr(system, "name", ""))
    output = np.asarray(output, dtype=float)

    def reference(sigma):
        return np.array([mna.solve_output(system, s0 + point, source, output) for point in np.atleast_1d(sigma)])

    cap = order_cap(system)
    limit = min(order, system.G.shape[0], cap or order)
    result = pvl(operator, operator.solve(source), output, limit, reference=reference)
    infinity = roundoff_bound(INFINITY_TOLERANCE, operator.condition())
    if cap is not None and result.order == cap and result.end == "full":
        infinity = max(infinity, _cap_infinity(result.T))
    pade = pade_model(result.T, result.scale, s0, infinity=infinity)
    return study_model("pvl", s0, pade.poles, pade.residues, pade.direct, result.order, order, started,
                       zeros=pade.zeros, end=result.end)

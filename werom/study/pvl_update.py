"""The production reduction: PVL, the partial Pade update and the moment check."""

import time

import numpy as np

from werom.lanczos import ShiftedOperator
from werom.reduce import reduce_function
from werom.study import study_model
from werom.study.pvl import order_cap


def model(system, source, output, order, s0=0.0):
    started = time.perf_counter()
    operator = ShiftedOperator(system.G, system.C, s0, getattr(system, "name", ""))
    output = np.asarray(output, dtype=float)
    l_y = getattr(system, "l_y", None)
    kind = "driving_point" if l_y is not None and np.array_equal(output, l_y) else "transfer"
    function = reduce_function(system, operator, source, output, kind, kind, order, s0, cap=order_cap(system))
    pade = function.model
    return study_model("pvl_update", s0, pade.poles, pade.residues, pade.direct, function.order, order, started,
                       zeros=pade.zeros, kind=kind, end=function.end, moved_poles=list(function.moved_poles),
                       moment_check=function.check.passed)

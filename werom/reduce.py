"""Reduce one net: every sink transfer function and the driving-point function."""

from dataclasses import dataclass, field

import numpy as np

from werom import mna
from werom.lanczos import ShiftedOperator, pvl
from werom.moments import moment_check
from werom.pade import DELTA, pade_model
from werom.partial_pade import fails_pole_gate, partial_pade

DRIVING_POINT = "Yhat"


@dataclass
class FunctionModel:
    name: str
    kind: str
    order_asked: int
    order: int
    end: str
    s0: float
    scale: float
    T: np.ndarray
    T_hat: np.ndarray
    model: object
    moved_poles: list = field(default_factory=list)
    moved_zeros: list = field(default_factory=list)
    check: object = None
    conductance: float = 0.0
    step: int | None = None


@dataclass
class NetModel:
    name: str
    driver: str
    sinks: list
    lumped: bool
    total_capacitance: float
    functions: list = field(default_factory=list)

    def function(self, name):
        for function in self.functions:
            if function.name == name:
                return function
        raise KeyError(name)


def _lumped_function(name, kind, value):
    T = np.zeros((1, 1))
    model = pade_model(T, value, 0.0)
    return FunctionModel(
        name=name, kind=kind, order_asked=0, order=0, end="lumped", s0=0.0, scale=value,
        T=T, T_hat=T, model=model,
    )


def reduce_function(system, operator, b, l, name, kind, order, s0, move_marginal=False, conductance=0.0):
    """PVL, the update and the moment check for one function l^T (G + sC)^-1 b."""
    r = operator.solve(b)

    def reference(sigma):
        return np.array([mna.solve_output(system, s0 + point, b, l) for point in np.atleast_1d(sigma)])

    limit = min(order, system.G.shape[0])
    result = pvl(operator, r, l, limit, reference=reference)
    update = partial_pade(result.T, result.scale, s0, driving_point=(kind == "driving_point"), move_marginal=move_marginal)
    check = moment_check(operator, result, update.T_hat, update.moved_count)
    return FunctionModel(
        name=name,
        kind=kind,
        order_asked=order,
        order=result.order,
        end=result.end,
        s0=s0,
        scale=result.scale,
        T=result.T,
        T_hat=update.T_hat,
        model=update.model,
        moved_poles=update.moved_poles,
        moved_zeros=update.moved_zeros,
        check=check,
        conductance=conductance,
        step=result.step,
    )


def reduce_net(circuit, order, s0=0.0, move_marginal=False):
    """A NetModel with Yhat first and one transfer function per sink."""
    total = circuit.total_capacitance()
    net = NetModel(name=circuit.name, driver=circuit.driver, sinks=list(circuit.sinks), lumped=circuit.is_lumped(), total_capacitance=total)
    if net.lumped:
        net.functions.append(_lumped_function(DRIVING_POINT, "driving_point", total))
        for sink in circuit.sinks:
            net.functions.append(_lumped_function(sink, "transfer", 1.0))
        return net

    system = mna.assemble(circuit)
    operator = ShiftedOperator(system.G, system.C, s0)
    b_hat, y0 = mna.driving_point(system)
    net.functions.append(
        reduce_function(system, operator, b_hat, system.l_y, DRIVING_POINT, "driving_point", order, s0, move_marginal, conductance=y0)
    )
    for sink in circuit.sinks:
        net.functions.append(reduce_function(system, operator, system.b, system.outputs[sink], sink, "transfer", order, s0, move_marginal))
    return net


def written_pole_gate(function, delta=DELTA):
    """Poles that a written model may not hold."""
    return [p for p in function.model.poles if fails_pole_gate(p, delta)]

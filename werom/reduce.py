"""Reduce one net: every sink transfer function and the driving-point function."""

from dataclasses import dataclass, field

import numpy as np

from werom import mna
from werom.circuit import Circuit
from werom.errors import WeromError
from werom.lanczos import ROUNDOFF_CEILING, ShiftedOperator, pvl, roundoff_bound
from werom.moments import moment_check
from werom.pade import DELTA, INFINITY_TOLERANCE, pade_model
from werom.partial_pade import fails_pole_gate, partial_pade
from werom.report import compare_band

DRIVING_POINT = "Yhat"
ANCHOR_TOLERANCE = 1e-9
SETTLE_TOLERANCE = 1e-9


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
    band: object = None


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


def reduce_function(system, operator, b, l, name, kind, order, s0, move_marginal=False, conductance=0.0, cap=None, anchor=None):
    """_reduce_function, with the function's name put on any error it raises."""
    try:
        return _reduce_function(system, operator, b, l, name, kind, order, s0, move_marginal, conductance, cap, anchor)
    except (WeromError, np.linalg.LinAlgError) as error:
        if getattr(error, "function", None) is None:
            error.function = name
        raise


def _reduce_function(system, operator, b, l, name, kind, order, s0, move_marginal=False, conductance=0.0, cap=None, anchor=None):
    """PVL, the update and the moment check for one function l^T (G + sC)^-1 b.

    cap bounds the order by what the network can hold, so that a small net asked
    for more gives its exact model instead of poles made of round-off. anchor is
    the function's value at s0 found by another route; the start vectors must give it.
    """
    r = operator.solve(b)
    if anchor is not None:
        _check_anchor(system, name, float(l @ r), anchor, operator.condition())

    def reference(sigma):
        return np.array([mna.solve_output(system, s0 + point, b, l) for point in np.atleast_1d(sigma)])

    limit = min(order, system.G.shape[0], cap if cap is not None else order)
    result = pvl(operator, r, l, limit, reference=reference)
    infinity = roundoff_bound(INFINITY_TOLERANCE, operator.condition())
    if cap is not None and result.order == cap and result.end == "full":
        infinity = max(infinity, _cap_infinity(result.T))
    update = partial_pade(result.T, result.scale, s0, driving_point=(kind == "driving_point"), move_marginal=move_marginal,
                          infinity=infinity)
    check = moment_check(operator, result, update.T_hat, update.moved_count, infinity)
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
        band=compare_band(update.model, reference, s0),
    )


def _check_anchor(system, name, start, anchor, condition):
    """m0 of the start vectors against the same value found without them."""
    bound = roundoff_bound(ANCHOR_TOLERANCE, condition)
    error = abs(start - anchor) / max(abs(anchor), 1e-300)
    if error > bound:
        raise WeromError(
            f"net {system.name}: {name} starts from m0 = {start:.10g}, but the net gives {anchor:.10g} "
            f"({error:.2g} relative, bound {bound:.2g}, condition of G + s0 C about {condition:.3g})"
        )


def _anchors(circuit, system, s0):
    """Values at s0 found apart from the start vectors: Yhat from Y itself or the total capacitance."""
    if s0 != 0:
        y_s0 = mna.transfer(system, s0, system.l_y)
        y_0 = mna.transfer(system, 0.0, system.l_y)
        return float(np.real((y_s0 - y_0) / s0))
    if system.dc_solution is not None:
        return circuit.total_capacitance()
    return None


def _check_settles_at_one(system, sink):
    """An RC branch without a path to ground settles every sink at the driver's voltage."""
    value = float(np.real(mna.transfer(system, 0.0, sink)))
    if abs(value - 1.0) <= SETTLE_TOLERANCE:
        return
    # like every other bound, 1e-9 rises only with the round-off of G and never past 1e-6
    condition = mna.Factor(system.G, system.name).condition()
    bound = roundoff_bound(SETTLE_TOLERANCE, condition)
    if abs(value - 1.0) > bound:
        raise WeromError(
            f"net {system.name}: H(0) of {sink} is {value:.12g} on the stored G, not 1 to {bound:.2g} "
            f"(condition of G about {condition:.3g})"
        )


def _cap_infinity(T):
    """Tolerance that makes the smallest eigenvalue of T a pole at infinity, or 0.

    A run that reaches the cap has one row more than the network has finite poles,
    and that row is the pole at infinity. Its eigenvalue comes out small rather than
    zero (1e-8 of |T| on gcd's nets at order 12, a false pole near +1e8/ps), so it is
    placed at infinity when it lies below ROUNDOFF_CEILING of |T|.
    """
    eigenvalues = np.linalg.eigvals(T)
    size = np.linalg.norm(T, 2)
    smallest = np.min(np.abs(eigenvalues)) / size if size > 0 else 0.0
    return smallest * (1 + 1e-9) if smallest <= ROUNDOFF_CEILING else 0.0


def order_cap(circuit):
    """Energy-storing unknowns of a circuit, its driver node left out, plus one row for a pole at infinity."""
    stored = set()
    for capacitor in circuit.capacitors:
        if capacitor.value > 0:
            stored.update(node for node in (capacitor.node1, capacitor.node2) if node is not None and node != circuit.driver)
    return len(stored) + len(circuit.inductors) + 1


def branches(circuit):
    """The circuit cut at its driver node: one sub-circuit a branch that holds a sink.

    With an ideal source at the driver, each branch sees only the driver's voltage, so a
    sink's transfer function depends on its own branch alone. Returns (branch circuits, sinks
    on the driver node). Inductors and their mutuals tie branches together like resistors do.
    """
    driver = circuit.driver
    parent = {}

    def find(item):
        parent.setdefault(item, item)
        while parent[item] != item:
            parent[item] = parent[parent[item]]
            item = parent[item]
        return item

    def join(first, second):
        parent[find(first)] = find(second)

    def inner(node):
        return node is not None and node != driver

    for element in circuit.resistors + circuit.capacitors:
        ends = [node for node in (element.node1, element.node2) if inner(node)]
        for node in ends:
            find(("node", node))
        if len(ends) == 2:
            join(("node", ends[0]), ("node", ends[1]))
    for inductor in circuit.inductors:
        find(("inductor", inductor.name))
        for node in (inductor.node1, inductor.node2):
            if inner(node):
                join(("inductor", inductor.name), ("node", node))
    for mutual in circuit.mutuals:
        join(("inductor", mutual.inductor1), ("inductor", mutual.inductor2))

    def root_of(element):
        for node in (element.node1, element.node2):
            if inner(node):
                return find(("node", node))
        return None

    on_driver = [sink for sink in circuit.sinks if sink == driver]
    wanted = {}
    for sink in circuit.sinks:
        if sink != driver:
            wanted.setdefault(find(("node", sink)), []).append(sink)

    result = []
    for root, sinks in wanted.items():
        inductors = [inductor for inductor in circuit.inductors if find(("inductor", inductor.name)) == root]
        names = {inductor.name for inductor in inductors}
        result.append(Circuit(
            name=circuit.name,
            driver=driver,
            sinks=sinks,
            resistors=[element for element in circuit.resistors if root_of(element) == root],
            capacitors=[element for element in circuit.capacitors if root_of(element) == root],
            inductors=inductors,
            mutuals=[mutual for mutual in circuit.mutuals if mutual.inductor1 in names],
        ))
    return result, on_driver


def reduce_net(circuit, order, s0=0.0, move_marginal=False):
    """A NetModel with Yhat first and one transfer function per sink.

    Yhat is reduced on the whole net; each sink's transfer function on its own branch.
    """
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
        reduce_function(system, operator, b_hat, system.l_y, DRIVING_POINT, "driving_point", order, s0, move_marginal,
                        conductance=y0, cap=order_cap(circuit), anchor=_anchors(circuit, system, s0))
    )

    models = {}
    parts, on_driver = branches(circuit)
    for sink in on_driver:
        models[sink] = _lumped_function(sink, "transfer", 1.0)
    for part in parts:
        branch_system = mna.assemble(part)
        branch_operator = ShiftedOperator(branch_system.G, branch_system.C, s0)
        cap = order_cap(part)
        for sink in part.sinks:
            if branch_system.dc_solution is not None:
                try:
                    _check_settles_at_one(branch_system, sink)
                except WeromError as error:
                    error.function = sink
                    raise
            models[sink] = reduce_function(branch_system, branch_operator, branch_system.b, branch_system.outputs[sink], sink,
                                           "transfer", order, s0, move_marginal, cap=cap)
    net.functions.extend(models[sink] for sink in circuit.sinks)
    return net


def written_pole_gate(function, delta=DELTA):
    """Poles that a written model may not hold."""
    return [p for p in function.model.poles if fails_pole_gate(p, delta)]

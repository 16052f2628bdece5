"""MNA of one net driven by an ideal voltage source at its driver pin."""

import math
from dataclasses import dataclass

import numpy as np
import scipy.sparse as sparse
from scipy.sparse.linalg import LinearOperator, onenormest, splu

from werom.errors import WeromError

REFINE_STEPS = 5
BACKWARD_LIMIT = 1e-13
SCALE_FLOOR = 1e-3
SCALING_LIMIT = 1e-6


@dataclass
class MnaSystem:
    """(G + sC) x = b for one net, with V_drv = 1.

    H_k(s) = outputs[sink] . x and Y(s) = l_y . x, the current into the net.
    node_index gives the unknown of each node voltage and current_index that
    of each inductor and of the source. dc_solution is G^-1 b when it is
    known exactly, else None.
    """

    name: str
    G: sparse.csc_matrix
    C: sparse.csc_matrix
    b: np.ndarray
    outputs: dict[str, np.ndarray]
    l_y: np.ndarray
    node_index: dict[str, int]
    current_index: dict[str, int]
    source_index: int
    dc_solution: np.ndarray | None = None

    @property
    def size(self):
        return self.G.shape[0]


def assemble(circuit):
    node_index = _node_index(circuit)
    node_count = max(node_index.values()) + 1
    inductor_index = {
        inductor.name: node_count + position for position, inductor in enumerate(circuit.inductors)
    }
    source_index = node_count + len(circuit.inductors)
    size = source_index + 1

    G = _Stamps()
    C = _Stamps()

    def node(name):
        return None if name is None else node_index[name]

    for resistor in circuit.resistors:
        G.conductance(node(resistor.node1), node(resistor.node2), 1.0 / resistor.value)
    for capacitor in circuit.capacitors:
        C.conductance(node(capacitor.node1), node(capacitor.node2), capacitor.value)

    # branch v1 - v2 = sL i, kept symmetric
    for inductor in circuit.inductors:
        current = inductor_index[inductor.name]
        G.incidence(node(inductor.node1), current, 1.0)
        G.incidence(node(inductor.node2), current, -1.0)
        C.add(current, current, -inductor.value)
    for mutual in circuit.mutuals:
        first = inductor_index[mutual.inductor1]
        second = inductor_index[mutual.inductor2]
        C.add(first, second, -mutual.value)
        C.add(second, first, -mutual.value)

    # source current leaves the driver node, so Y is minus it
    G.incidence(node_index[circuit.driver], source_index, 1.0)
    b = _unit(size, source_index)
    l_y = -b

    # Without a DC path to ground every node sits at 1 V and no current flows.
    # We keep that exact, so that an RC net gets Y(0) = 0 and not LU noise.
    dc_solution = None
    if not _ground_path(circuit):
        dc_solution = np.zeros(size)
        dc_solution[:node_count] = 1.0

    _check_scaling(circuit, node_index, G.matrix(size))

    outputs = {sink: _unit(size, node_index[sink]) for sink in circuit.sinks}
    current_index = dict(inductor_index)
    current_index["source"] = source_index
    return MnaSystem(
        name=circuit.name,
        G=G.matrix(size),
        C=C.matrix(size),
        b=b,
        outputs=outputs,
        l_y=l_y,
        node_index=node_index,
        current_index=current_index,
        source_index=source_index,
        dc_solution=dc_solution,
    )


def driving_point(system):
    """b_hat and Y(0) such that (Y(s) - Y(0))/s = l_y . (G + sC)^-1 b_hat."""
    x0 = system.dc_solution
    if x0 is None:
        x0 = _factor(system.G, system.name, 0).solve(system.b)
    y0 = float(system.l_y @ x0)
    b_hat = -(system.C @ x0)
    return b_hat, y0


def transfer(system, s, which, source=None):
    """which . (G + sC)^-1 source at one s or an array of s.

    which is a sink name or an output vector (system.l_y for Y). source
    defaults to b; pass b_hat for the driving-point function.
    """
    if isinstance(which, str):
        if which not in system.outputs:
            raise WeromError(f"net {system.name} has no sink {which}")
        output = system.outputs[which]
    else:
        output = np.asarray(which)
    source = np.asarray(system.b if source is None else source, dtype=complex)

    points = np.atleast_1d(np.asarray(s, dtype=complex))
    values = np.empty(points.shape, dtype=complex)
    for position, point in enumerate(points):
        matrix = system.G + point * system.C
        values[position] = output @ _factor(matrix, system.name, point).solve(source)
    return values[0] if np.ndim(s) == 0 else values


def solve_output(system, s, source, output):
    """output . (G + sC)^-1 source at one s."""
    return transfer(system, s, output, source)


def tableau(circuit):
    """Sparse tableau form of the same net, for small circuits.

    Unknowns are node voltages, then the voltage and then the current of
    every branch (resistors, capacitors, inductors, source), each branch
    oriented from node1 to node2.
    """
    node_index = _node_index(circuit)
    node_count = max(node_index.values()) + 1

    def node(name):
        return None if name is None else node_index[name]

    branches = (
        [("R", element) for element in circuit.resistors]
        + [("C", element) for element in circuit.capacitors]
        + [("L", element) for element in circuit.inductors]
    )
    branch_count = len(branches) + 1
    source_branch = branch_count - 1
    size = node_count + 2 * branch_count

    def voltage(branch):
        return node_count + branch

    def current(branch):
        return node_count + branch_count + branch

    G = _Stamps()
    C = _Stamps()
    inductor_branch = {}

    terminals = [(node(element.node1), node(element.node2)) for _, element in branches]
    terminals.append((node_index[circuit.driver], None))

    # KCL and KVL
    for branch, (first, second) in enumerate(terminals):
        G.add(voltage(branch), voltage(branch), 1.0)
        for terminal, sign in ((first, 1.0), (second, -1.0)):
            if terminal is not None:
                G.add(terminal, current(branch), sign)
                G.add(voltage(branch), terminal, -sign)

    # branch equations
    for branch, (kind, element) in enumerate(branches):
        row = current(branch)
        if kind == "R":
            G.add(row, voltage(branch), 1.0)
            G.add(row, current(branch), -element.value)
        elif kind == "C":
            C.add(row, voltage(branch), element.value)
            G.add(row, current(branch), -1.0)
        else:
            G.add(row, voltage(branch), 1.0)
            C.add(row, current(branch), -element.value)
            inductor_branch[element.name] = branch
    for mutual in circuit.mutuals:
        first = inductor_branch[mutual.inductor1]
        second = inductor_branch[mutual.inductor2]
        C.add(current(first), current(second), -mutual.value)
        C.add(current(second), current(first), -mutual.value)

    G.add(current(source_branch), voltage(source_branch), 1.0)
    b = _unit(size, current(source_branch))
    l_y = -_unit(size, current(source_branch))

    current_index = {name: current(branch) for name, branch in inductor_branch.items()}
    current_index["source"] = current(source_branch)
    return MnaSystem(
        name=circuit.name,
        G=G.matrix(size),
        C=C.matrix(size),
        b=b,
        outputs={sink: _unit(size, node_index[sink]) for sink in circuit.sinks},
        l_y=l_y,
        node_index=node_index,
        current_index=current_index,
        source_index=current(source_branch),
    )


def _node_index(circuit):
    """Unknown of every node; a lumped net is one node, the driver's."""
    _check_elements(circuit)
    nodes = [name for name in circuit.nodes() if name is not None]
    if circuit.is_lumped():
        return {name: 0 for name in nodes}

    # DC path from the driver through resistors and inductors
    neighbours = {name: [] for name in nodes}
    for element in circuit.resistors + circuit.inductors:
        if element.node1 is not None and element.node2 is not None:
            neighbours[element.node1].append(element.node2)
            neighbours[element.node2].append(element.node1)
    reached = {circuit.driver}
    pending = [circuit.driver]
    while pending:
        for neighbour in neighbours[pending.pop()]:
            if neighbour not in reached:
                reached.add(neighbour)
                pending.append(neighbour)
    floating = [name for name in nodes if name not in reached]
    if floating:
        shown = ", ".join(floating[:10])
        more = f" and {len(floating) - 10} more" if len(floating) > 10 else ""
        raise WeromError(
            f"net {circuit.name}: no resistive path from driver {circuit.driver} to {shown}{more}"
        )

    # a loop of inductors has no DC solution for its currents
    group = {name: name for name in nodes}
    group[None] = None

    def root(name):
        while group[name] != name:
            group[name] = group[group[name]]
            name = group[name]
        return name

    for inductor in circuit.inductors:
        first, second = root(inductor.node1), root(inductor.node2)
        if first == second:
            raise WeromError(f"net {circuit.name}: inductor {inductor.name} closes a loop of inductors")
        group[first] = second

    return {name: position for position, name in enumerate(nodes)}


def _check_scaling(circuit, node_index, G):
    """Fail where the smallest conductance at a node is lost in the rounding of the largest.

    KCL at such a node holds only to eps times the ratio of the two in double precision,
    whatever the solver does afterwards, so H(0) and every moment would be off by that
    much without any check noticing (1e9 ohm beside 1e-3 ohm gives H(0) = 1.00005).
    The error reaches about 0.4 eps times the ratio at worst, so the limit of 1e-6 leaves
    H(0) within about 4e-7 of its value; the 1e-9 that a sink's H(0) = 1 is held to is
    then checked on the stored G itself.
    """
    largest = {}
    smallest = {}
    for resistor in circuit.resistors:
        conductance = 1.0 / resistor.value
        for node in (resistor.node1, resistor.node2):
            if node is None:
                continue
            largest[node] = max(largest.get(node, 0.0), conductance)
            smallest[node] = min(smallest.get(node, np.inf), conductance)
    for node in largest:
        lost = np.finfo(float).eps * largest[node] / smallest[node]
        if lost > SCALING_LIMIT:
            condition = Factor(G, circuit.name).condition()
            raise WeromError(
                f"net {circuit.name}: at node {node} conductances of {smallest[node]:.3g} and {largest[node]:.3g} mS meet, "
                f"so KCL there holds only to {lost:.2g} relative in double precision (condition of G about {condition:.3g})"
            )


def _ground_path(circuit):
    return any(
        element.node1 is None or element.node2 is None
        for element in circuit.resistors + circuit.inductors
    )


def _check_elements(circuit):
    for element in circuit.resistors + circuit.inductors:
        if not (math.isfinite(element.value) and element.value > 0):
            raise WeromError(f"net {circuit.name}: {element.name} has value {element.value}")
    for element in circuit.capacitors:
        if not (math.isfinite(element.value) and element.value >= 0):
            raise WeromError(f"net {circuit.name}: {element.name} has value {element.value}")

    inductors = {inductor.name: inductor for inductor in circuit.inductors}
    for mutual in circuit.mutuals:
        for name in (mutual.inductor1, mutual.inductor2):
            if name not in inductors:
                raise WeromError(f"net {circuit.name}: mutual {mutual.name} names no inductor {name}")
        limit = math.sqrt(inductors[mutual.inductor1].value * inductors[mutual.inductor2].value)
        if not abs(mutual.value) < limit:
            raise WeromError(
                f"net {circuit.name}: mutual {mutual.name} of {mutual.value} nH"
                f" is not below sqrt(L1 L2) = {limit:.6g} nH"
            )


class Factor:
    """Sparse LU of G + sC whose every solve is checked by its residual and refined.

    A solve must reach a componentwise backward error of BACKWARD_LIMIT against the
    assembled matrix, with at most REFINE_STEPS of iterative refinement, or it fails
    with the net and a condition estimate named. Badly scaled nets (1e9 ohm beside 1e-3)
    otherwise lose digits in the LU without any check noticing.
    """

    def __init__(self, matrix, name="", s=0.0):
        self.matrix = sparse.csc_matrix(matrix)
        self.name = name
        self.s = s
        try:
            self.lu = splu(self.matrix)
        except RuntimeError as error:
            raise WeromError(f"net {name}: G + sC is singular at s = {s} ({error})") from None
        self.absolute = abs(self.matrix)
        self._condition = None

    def solve(self, vector, trans=False):
        vector = np.asarray(vector)
        matrix = self.matrix.T if trans else self.matrix
        absolute = self.absolute.T if trans else self.absolute
        mode = "T" if trans else "N"
        solution = self.lu.solve(vector, trans=mode)
        error = np.inf
        for _ in range(REFINE_STEPS + 1):
            residual = vector - matrix @ solution
            scale = absolute @ np.abs(solution) + np.abs(vector)
            error = _backward_error(residual, scale)
            if error <= BACKWARD_LIMIT:
                return solution
            solution = solution + self.lu.solve(residual, trans=mode)
        raise WeromError(
            f"net {self.name}: solves of G + sC at s = {self.s:g} keep a backward error of {error:.3g} after "
            f"{REFINE_STEPS} refinements (condition about {self.condition():.3g})"
        )

    def condition(self):
        """1-norm condition estimate of the matrix, from the LU."""
        if self._condition is None:
            size = self.matrix.shape[0]
            inverse = LinearOperator(
                (size, size),
                matvec=lambda vector: self.lu.solve(np.asarray(vector, dtype=self.matrix.dtype).ravel()),
                rmatvec=lambda vector: self.lu.solve(np.asarray(vector, dtype=self.matrix.dtype).ravel(), trans="T"),
                dtype=self.matrix.dtype,
            )
            norm = abs(self.matrix).sum(axis=0).max()
            self._condition = float(norm * onenormest(inverse)) if size > 1 else float(norm * abs(1.0 / self.matrix[0, 0]))
        return self._condition


def _backward_error(residual, scale):
    """Largest residual relative to |M| |x| + |b| of its row.

    Rows whose scale is below SCALE_FLOOR of the largest are measured against that floor,
    because a component that is zero in the exact solution comes out as round-off and
    its row's residual is then as large as its scale.
    """
    residual = np.abs(residual)
    largest = np.max(scale) if scale.size else 0.0
    if largest == 0.0:
        return 0.0 if not np.any(residual) else np.inf
    return float(np.max(residual / np.maximum(scale, SCALE_FLOOR * largest)))


def _factor(matrix, name, s):
    return Factor(matrix, name, s)


def _unit(size, index):
    vector = np.zeros(size)
    vector[index] = 1.0
    return vector


class _Stamps:
    def __init__(self):
        self.rows = []
        self.columns = []
        self.values = []

    def add(self, row, column, value):
        self.rows.append(row)
        self.columns.append(column)
        self.values.append(value)

    def conductance(self, first, second, value):
        if first is not None:
            self.add(first, first, value)
        if second is not None:
            self.add(second, second, value)
        if first is not None and second is not None:
            self.add(first, second, -value)
            self.add(second, first, -value)

    def incidence(self, node, current, sign):
        if node is not None:
            self.add(node, current, sign)
            self.add(current, node, sign)

    def matrix(self, size):
        matrix = sparse.coo_matrix(
            (self.values, (self.rows, self.columns)), shape=(size, size)
        ).tocsc()
        matrix.sum_duplicates()
        matrix.eliminate_zeros()
        return matrix

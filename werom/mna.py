"""MNA of one net driven by an ideal voltage source at its driver pin."""

import math
from dataclasses import dataclass
from operator import attrgetter

import numpy as np

from werom.errors import WeromError

# scipy is imported where it is used, so that werom starts without it

REFINE_STEPS = 5
BACKWARD_LIMIT = 1e-13
SCALE_FLOOR = 1e-3
SCALING_LIMIT = 1e-6
DENSE_SIZE = 64


@dataclass
class MnaSystem:
    """(G + sC) x = b for one net, with V_drv = 1.

    H_k(s) = outputs[sink] . x and Y(s) = l_y . x, the current into the net.
    node_index gives the unknown of each node voltage and current_index that
    of each inductor and of the source. dc_solution is G^-1 b when it is
    known exactly, else None.
    """

    name: str
    G: "scipy.sparse.csc_matrix"
    C: "scipy.sparse.csc_matrix"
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

    resistor_ends = _ends(circuit.resistors, node_index)
    conductances = 1.0 / _values(circuit.resistors)
    G.conductances(*resistor_ends, conductances)
    C.conductances(*_ends(circuit.capacitors, node_index), _values(circuit.capacitors))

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

    G_matrix = G.matrix(size)
    _check_scaling(circuit, node_index, G_matrix, resistor_ends, conductances)

    outputs = {sink: _unit(size, node_index[sink]) for sink in circuit.sinks}
    current_index = dict(inductor_index)
    current_index["source"] = source_index
    return MnaSystem(
        name=circuit.name,
        G=G_matrix,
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
    source = np.asarray(system.b if source is None else source)

    G, C = small_dense(system.G), small_dense(system.C)
    points = np.atleast_1d(np.asarray(s, dtype=complex))
    values = np.empty(points.shape, dtype=complex)
    for position, point in enumerate(points):
        # a real point gets a real LU, at about half the cost of a complex one
        if point.imag == 0 and not np.iscomplexobj(source):
            matrix = G + point.real * C
            values[position] = output @ _factor(matrix, system.name, point).solve(source.astype(float))
        else:
            matrix = G + point * C
            values[position] = output @ _factor(matrix, system.name, point).solve(source.astype(complex))
    return values[0] if np.ndim(s) == 0 else values


def small_dense(matrix):
    """The matrix as a dense array when it has at most DENSE_SIZE rows, else unchanged.

    SuperLU and sparse products cost tens of microseconds a call whatever the size,
    which is most of the time spent on a net of a few dozen nodes.
    """
    if not isinstance(matrix, np.ndarray) and matrix.shape[0] <= DENSE_SIZE:
        return matrix.toarray()
    return matrix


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
    position = {name: index for index, name in enumerate(nodes)}
    reached = _reached(circuit, nodes, position)
    floating = [name for name, found in zip(nodes, reached) if not found]
    if floating:
        shown = ", ".join(floating[:10])
        more = f" and {len(floating) - 10} more" if len(floating) > 10 else ""
        raise WeromError(
            f"net {circuit.name}: no resistive path from driver {circuit.driver} to {shown}{more}"
        )

    # a loop of inductors has no DC solution for its currents
    group = {}

    def root(name):
        while group.get(name, name) != name:
            group[name] = group.get(group[name], group[name])
            name = group[name]
        return name

    for inductor in circuit.inductors:
        first, second = root(inductor.node1), root(inductor.node2)
        if first == second:
            raise WeromError(f"net {circuit.name}: inductor {inductor.name} closes a loop of inductors")
        group[first] = second

    return position


def _reached(circuit, nodes, position):
    """Whether each node has a path to the driver through resistors and inductors.

    scipy's graph search costs more to set up than a walk in Python on a small net.
    """
    elements = circuit.resistors + circuit.inductors
    if len(nodes) <= DENSE_SIZE:
        neighbours = {name: [] for name in nodes}
        for element in elements:
            if element.node1 is not None and element.node2 is not None:
                neighbours[element.node1].append(element.node2)
                neighbours[element.node2].append(element.node1)
        found = {circuit.driver}
        pending = [circuit.driver]
        while pending:
            for neighbour in neighbours[pending.pop()]:
                if neighbour not in found:
                    found.add(neighbour)
                    pending.append(neighbour)
        return [name in found for name in nodes]

    from scipy.sparse import coo_matrix
    from scipy.sparse.csgraph import connected_components

    first, second = _ends(elements, position)
    tied = (first >= 0) & (second >= 0)
    graph = coo_matrix((np.ones(int(tied.sum())), (first[tied], second[tied])), shape=(len(nodes), len(nodes)))
    _, component = connected_components(graph, directed=False)
    return component == component[position[circuit.driver]]


def _check_scaling(circuit, node_index, G, ends, conductances):
    """Fail where the smallest conductance at a node is lost in the rounding of the largest.

    KCL at such a node holds only to eps times the ratio of the two in double precision,
    whatever the solver does afterwards, so H(0) and every moment would be off by that
    much without any check noticing (1e9 ohm beside 1e-3 ohm gives H(0) = 1.00005).
    The error reaches about 0.4 eps times the ratio at worst, so the limit of 1e-6 leaves
    H(0) within about 4e-7 of its value; the 1e-9 that a sink's H(0) = 1 is held to is
    then checked on the stored G itself.
    """
    if not circuit.resistors:
        return
    nodes = np.column_stack(ends).ravel()
    values = np.repeat(conductances, 2)
    present = nodes >= 0
    nodes, values = nodes[present], values[present]
    size = max(node_index.values()) + 1
    largest = np.zeros(size)
    smallest = np.full(size, np.inf)
    np.maximum.at(largest, nodes, values)
    np.minimum.at(smallest, nodes, values)

    lost = np.finfo(float).eps * largest / smallest
    failing = np.flatnonzero(lost > SCALING_LIMIT)
    if failing.size:
        # name the node that a walk over the resistors meets first
        order, first_seen = np.unique(nodes, return_index=True)
        node = order[np.argmin(np.where(np.isin(order, failing), first_seen, nodes.size))]
        name = next(name for name, index in node_index.items() if index == node)
        condition = Factor(G, circuit.name).condition()
        raise WeromError(
            f"net {circuit.name}: at node {name} conductances of {smallest[node]:.3g} and {largest[node]:.3g} mS meet, "
            f"so KCL there holds only to {lost[node]:.2g} relative in double precision (condition of G about {condition:.3g})"
        )


def _ground_path(circuit):
    return any(
        element.node1 is None or element.node2 is None
        for element in circuit.resistors + circuit.inductors
    )


def _ends(elements, index):
    """Unknowns of node1 and node2 of each element as two arrays, -1 for ground."""
    lookup = dict(index)
    lookup[None] = -1
    return tuple(
        np.fromiter(map(lookup.__getitem__, map(attrgetter(end), elements)), dtype=np.int64, count=len(elements))
        for end in ("node1", "node2")
    )


def _values(elements):
    return np.fromiter(map(attrgetter("value"), elements), dtype=float, count=len(elements))


def _check_elements(circuit):
    for elements, positive in ((circuit.resistors + circuit.inductors, True), (circuit.capacitors, False)):
        values = _values(elements)
        bad = ~(np.isfinite(values) & ((values > 0) if positive else (values >= 0)))
        if bad.any():
            element = elements[int(np.argmax(bad))]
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
    """LU of G + sC whose every solve is checked by its residual and refined.

    A solve must reach a componentwise backward error of BACKWARD_LIMIT against the
    assembled matrix, with at most REFINE_STEPS of iterative refinement, or it fails
    with the net and a condition estimate named. Badly scaled nets (1e9 ohm beside 1e-3)
    otherwise lose digits in the LU without any check noticing.

    A sparse matrix is factored by SuperLU and a dense array by LAPACK.
    """

    def __init__(self, matrix, name="", s=0.0):
        from scipy.sparse import csc_matrix
        from scipy.sparse.linalg import splu

        self.matrix = matrix if isinstance(matrix, np.ndarray) else csc_matrix(matrix)
        self.name = name
        self.s = s
        try:
            self.lu = _DenseLU(self.matrix) if isinstance(self.matrix, np.ndarray) else splu(self.matrix)
        except RuntimeError as error:
            raise WeromError(f"net {name}: G + sC is singular at s = {s} ({error})") from None
        self.absolute = abs(self.matrix)
        self._transposed = None
        self._condition = None

    def solve(self, vector, trans=False):
        vector = np.asarray(vector)
        if trans:
            if self._transposed is None:
                self._transposed = (self.matrix.T, self.absolute.T)
            matrix, absolute = self._transposed
        else:
            matrix, absolute = self.matrix, self.absolute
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
            from scipy.sparse.linalg import LinearOperator, onenormest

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
    largest = scale.max() if scale.size else 0.0
    if largest == 0.0:
        return 0.0 if not residual.any() else np.inf
    return float((residual / np.maximum(scale, SCALE_FLOOR * largest)).max())


def _factor(matrix, name, s):
    return Factor(matrix, name, s)


_LAPACK = {}


class _DenseLU:
    """LAPACK's LU with partial pivoting, solved like SuperLU (trans "N" or "T")."""

    def __init__(self, matrix):
        if matrix.dtype.char not in _LAPACK:
            from scipy.linalg import get_lapack_funcs

            _LAPACK[matrix.dtype.char] = get_lapack_funcs(("getrf", "getrs"), (matrix,))
        getrf, self._getrs = _LAPACK[matrix.dtype.char]
        self.factors, self.pivots, info = getrf(matrix)
        if info > 0:
            raise RuntimeError("Factor is exactly singular")
        self.dtype = self.factors.dtype

    def solve(self, vector, trans="N"):
        mode = 0 if trans == "N" else 1
        if np.iscomplexobj(vector) and self.dtype.kind != "c":
            return self.solve(vector.real, trans) + 1j * self.solve(vector.imag, trans)
        solution, _ = self._getrs(self.factors, self.pivots, np.asarray(vector, dtype=self.dtype), trans=mode)
        return solution


def _unit(size, index):
    vector = np.zeros(size)
    vector[index] = 1.0
    return vector


class _Stamps:
    """Entries of a sparse matrix, kept in the order they are stamped.

    The order fixes how sum_duplicates adds up a diagonal, and with it the last bit of G.
    """

    def __init__(self):
        self.blocks = []
        self.rows = []
        self.columns = []
        self.values = []

    def add(self, row, column, value):
        self.rows.append(row)
        self.columns.append(column)
        self.values.append(value)

    def conductances(self, first, second, values):
        """Two-terminal elements between unknowns first and second (-1 for ground), each stamped as
        (first, first), (second, second), (first, second), (second, first)."""
        self._close_block()
        rows = np.column_stack([first, second, first, second])
        columns = np.column_stack([first, second, second, first])
        signed = np.column_stack([values, values, -values, -values])
        both = (first >= 0) & (second >= 0)
        present = np.column_stack([first >= 0, second >= 0, both, both])
        self.blocks.append((rows[present], columns[present], signed[present]))

    def incidence(self, node, current, sign):
        if node is not None:
            self.add(node, current, sign)
            self.add(current, node, sign)

    def _close_block(self):
        if self.rows:
            self.blocks.append((np.array(self.rows, dtype=np.int64), np.array(self.columns, dtype=np.int64),
                                np.array(self.values, dtype=float)))
            self.rows, self.columns, self.values = [], [], []

    def matrix(self, size):
        from scipy.sparse import coo_matrix

        self._close_block()
        rows, columns, values = (np.concatenate([block[part] for block in self.blocks]) if self.blocks else np.zeros(0)
                                 for part in range(3))
        matrix = coo_matrix((values, (rows.astype(np.int64), columns.astype(np.int64))), shape=(size, size)).tocsc()
        matrix.sum_duplicates()
        matrix.eliminate_zeros()
        return matrix

"""Small circuits and matrices shared by the tests."""

import numpy as np
import scipy.sparse as sparse

from werom.lanczos import ShiftedOperator, pvl


class DenseOperator:
    """A given directly, for Lanczos runs on a made-up spectrum."""

    def __init__(self, A, s0=0.0):
        self.A = np.asarray(A, dtype=float)
        self.s0 = s0

    def apply(self, vector):
        return self.A @ vector

    def apply_transpose(self, vector):
        return self.A.T @ vector


def block_matrix(eigenvalues):
    """A real matrix with the given eigenvalues, conjugate pairs as 2x2 blocks."""
    blocks = []
    for value in eigenvalues:
        value = complex(value)
        if value.imag != 0:
            value = complex(value.real, abs(value.imag))
            blocks.append(np.array([[value.real, value.imag], [-value.imag, value.real]]))
        else:
            blocks.append(np.array([[value.real]]))
    size = sum(block.shape[0] for block in blocks)
    matrix = np.zeros((size, size))
    at = 0
    for block in blocks:
        k = block.shape[0]
        matrix[at : at + k, at : at + k] = block
        at += k
    return matrix


def tridiagonal_with_poles(poles, s0=0.0, seed=1):
    """A Lanczos matrix whose model has the given poles (conjugate pairs given once, upper half)."""
    lambdas = [1.0 / (complex(p) - s0) for p in poles]
    A = block_matrix(lambdas)
    rng = np.random.default_rng(seed)
    r = rng.uniform(0.5, 1.5, A.shape[0])
    l = rng.uniform(0.5, 1.5, A.shape[0])
    result = pvl(DenseOperator(A, s0), r, l, A.shape[0])
    return result


def rc_line(segments, resistance=1.0, capacitance=1.0):
    """Uniform RC line driven through its first resistor by an ideal 1 V source, nodal form.

    Returns G, C, b and the output vector of the far end.
    """
    g = 1.0 / resistance
    main = np.full(segments, 2 * g)
    main[-1] = g
    G = sparse.diags([main, -g * np.ones(segments - 1), -g * np.ones(segments - 1)], [0, -1, 1], format="csc")
    C = sparse.identity(segments, format="csc") * capacitance
    b = np.zeros(segments)
    b[0] = g
    c = np.zeros(segments)
    c[-1] = 1.0
    return G, C, b, c


def direct_response(G, C, b, c, s_values):
    G = sparse.csc_matrix(G).toarray()
    C = sparse.csc_matrix(C).toarray()
    return np.array([c @ np.linalg.solve(G + s * C, b) for s in np.atleast_1d(s_values)])


def run_line(segments, order, s0=0.0):
    G, C, b, c = rc_line(segments)
    operator = ShiftedOperator(G, C, s0)
    r = operator.solve(b)
    return operator, pvl(operator, r, c, order, reference=lambda sigma: direct_response(G, C, b, c, s0 + sigma)), (G, C, b, c)


def balanced_tree(depth=3, sections=2, trunk=(0.2, 1.0), branch=(0.5, 2.0), pin_cap=1.0):
    """Clock-like binary tree in nodal form, driven through its trunk by an ideal 1 V source.

    Returns G, C, b and the output vector of the first leaf.
    """
    resistors, caps, leaves = [], {}, []
    count = [0]

    def new_node():
        count[0] += 1
        return count[0]

    root = new_node()
    resistors.append((0, root, trunk[0]))
    caps[root] = trunk[1]

    def grow(node, level):
        if level == 0:
            leaves.append(node)
            caps[node] = caps.get(node, 0.0) + pin_cap
            return
        for _ in range(2):
            previous = node
            for _ in range(sections):
                nxt = new_node()
                resistors.append((previous, nxt, branch[0]))
                caps[nxt] = branch[1]
                previous = nxt
            grow(previous, level - 1)

    grow(root, depth)
    size = count[0]
    G = np.zeros((size, size))
    C = np.zeros((size, size))
    b = np.zeros(size)
    for n1, n2, value in resistors:
        g = 1.0 / value
        for a, other in ((n1, n2), (n2, n1)):
            if a == 0:
                continue
            G[a - 1, a - 1] += g
            if other == 0:
                b[a - 1] += g
            else:
                G[a - 1, other - 1] -= g
    for node, value in caps.items():
        C[node - 1, node - 1] += value
    c = np.zeros(size)
    c[leaves[0] - 1] = 1.0
    return sparse.csc_matrix(G), sparse.csc_matrix(C), b, c

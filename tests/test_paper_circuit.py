"""The RLC circuit of the paper's section 2.4 (Figure 1)."""

from fractions import Fraction

import numpy as np
import pytest
import scipy.sparse as sparse

from werom.lanczos import ShiftedOperator, arnoldi, arnoldi_response, pvl
from werom.moments import moment_check
from werom.pade import STABLE, classify, pade_model
from werom.partial_pade import partial_pade

G1, G2, CAP, IND = 1.0, 0.1, 1.0, 1000.0


def nodal_form():
    """Equations (19): unknowns V1, V2 and IL."""
    G = np.array([[G1 + G2, -G2, 0.0], [-G2, G2, -1.0], [0.0, 1.0, 0.0]])
    C = np.diag([CAP, 0.0, IND])
    b = np.array([G1, 0.0, 0.0])
    c = np.array([1.0, 0.0, 0.0])
    return G, C, b, c


def tableau_form():
    """Sparse tableau: node voltages V1 V2, branch voltages and currents of G1 G2 C L."""
    # unknowns: V1 V2 | vg1 vg2 vc vl | ig1 ig2 ic il
    n = 10
    G = np.zeros((n, n))
    C = np.zeros((n, n))
    b = np.zeros(n)
    # KCL at V1: ig1 - ig2 - ic = 0, at V2: ig2 - il = 0
    G[0, [6, 7, 8]] = [1.0, -1.0, -1.0]
    G[1, [7, 9]] = [1.0, -1.0]
    # branch voltages from node voltages; G1 sits between the source V and V1
    G[2, 2] = 1.0
    G[2, 0] = 1.0
    b[2] = 1.0
    G[3, [3, 0, 1]] = [1.0, -1.0, 1.0]
    G[4, [4, 0]] = [1.0, -1.0]
    G[5, [5, 1]] = [1.0, -1.0]
    # branch laws
    G[6, [6, 2]] = [1.0, -G1]
    G[7, [7, 3]] = [1.0, -G2]
    G[8, 8] = 1.0
    C[8, 4] = -CAP
    G[9, 5] = 1.0
    C[9, 9] = -IND
    c = np.zeros(n)
    c[0] = 1.0
    return G, C, b, c


def direct(form, s):
    G, C, b, c = form
    return c @ np.linalg.solve(G + s * C, b)


def run(form, order):
    G, C, b, c = form
    operator = ShiftedOperator(sparse.csc_matrix(G), sparse.csc_matrix(C), 0.0)
    r = operator.solve(b)
    return operator, pvl(operator, r, c, order)


def test_forms_agree_on_the_transfer_function():
    for s in (0.0, 0.3, 0.01 + 0.2j, 2.0j):
        assert direct(tableau_form(), s) == pytest.approx(direct(nodal_form(), s), rel=1e-12)


def test_arnoldi_coefficient_and_its_pole_are_exact():
    G = np.array([[Fraction(11, 10), Fraction(-1, 10), Fraction(0)], [Fraction(-1, 10), Fraction(1, 10), Fraction(-1)], [Fraction(0), Fraction(1), Fraction(0)]], dtype=object)
    C = np.array([[Fraction(1), 0, 0], [0, 0, 0], [0, 0, Fraction(1000)]], dtype=object)
    b = np.array([Fraction(1), Fraction(0), Fraction(0)], dtype=object)

    inverse = _fraction_inverse(G)
    A = -inverse.dot(C)
    r = inverse.dot(b)
    t11 = r.dot(A.dot(r)) / r.dot(r)
    assert t11 == Fraction(7990, 1111)
    pole = 1 / t11
    assert pole == Fraction(1111, 7990)

    # the same from the floating-point matrices
    G, C, b, c = nodal_form()
    A = -np.linalg.solve(G, C)
    r = np.linalg.solve(G, b)
    t11 = r @ A @ r / (r @ r)
    assert abs(1 / t11 - 1111 / 7990) <= 1e-12
    assert classify(1 / t11) != STABLE


def _fraction_inverse(matrix):
    n = matrix.shape[0]
    work = np.concatenate([matrix.copy(), np.array([[Fraction(int(i == j)) for j in range(n)] for i in range(n)], dtype=object)], axis=1)
    for col in range(n):
        pivot = next(row for row in range(col, n) if work[row, col] != 0)
        work[[col, pivot]] = work[[pivot, col]]
        work[col] = work[col] / work[col, col]
        for row in range(n):
            if row != col and work[row, col] != 0:
                work[row] = work[row] - work[row, col] * work[col]
    return work[:, n:]


def test_circuit_poles_are_stable():
    G, C, b, c = nodal_form()
    # det(G + sC) = 0: the finite generalised eigenvalues
    import scipy.linalg

    values = scipy.linalg.eigvals(-G, C)
    finite = np.sort(values[np.isfinite(values)].real)
    assert finite == pytest.approx([-0.99899, -0.011011], abs=1e-5)
    assert all(classify(v) == STABLE for v in finite)


@pytest.mark.parametrize("order", [1, 2])
def test_pvl_is_independent_of_the_formulation(order):
    _, nodal = run(nodal_form(), order)
    _, table = run(tableau_form(), order)
    first = pade_model(nodal.T, nodal.scale, 0.0)
    second = pade_model(table.T, table.scale, 0.0)
    order_first = np.argsort(first.poles.real)
    order_second = np.argsort(second.poles.real)
    assert second.poles[order_second] == pytest.approx(first.poles[order_first], rel=1e-10)
    assert second.residues[order_second] == pytest.approx(first.residues[order_first], rel=1e-10)


def test_arnoldi_depends_on_the_formulation():
    models = []
    for form in (nodal_form(), tableau_form()):
        G, C, b, c = form
        operator = ShiftedOperator(sparse.csc_matrix(G), sparse.csc_matrix(C), 0.0)
        H, left = arnoldi(operator, operator.solve(b), c, 1)
        models.append((H[0, 0], arnoldi_response(H, left, [0.05j])[0]))
    assert abs(1 / models[0][0] - 1111 / 7990) <= 1e-12
    assert abs(models[0][1] - models[1][1]) > 1e-3 * abs(models[0][1])


def test_order_one_pole_is_reflected_and_m1_changes_sign():
    operator, result = run(nodal_form(), 1)
    G, C, b, c = nodal_form()
    A = -np.linalg.solve(G, C)
    r = np.linalg.solve(G, b)
    m0, m1 = c @ r, c @ A @ r
    model = pade_model(result.T, result.scale, 0.0)
    assert model.poles[0].real == pytest.approx(m0 / m1, rel=1e-12)
    assert model.poles[0].real == pytest.approx(0.12222, abs=1e-5)

    update = partial_pade(result.T, result.scale, 0.0)
    assert update.model.poles[0].real == pytest.approx(-m0 / m1, rel=1e-12)
    moments = [result.scale, result.scale * update.T_hat[0, 0]]
    assert moments[0] == pytest.approx(m0, rel=1e-14)
    assert moments[1] == pytest.approx(-m1, rel=1e-12)

    check = moment_check(operator, result, update.T_hat, update.moved_count)
    assert check.passed, check.failures
    assert check.kept == 1

"""Ends of the Lanczos process (design review R1, second review case 5)."""

import numpy as np
import pytest
import scipy.sparse as sparse

from helpers import DenseOperator, direct_response, rc_line, run_line
from werom.errors import BreakdownError
from werom.lanczos import ShiftedOperator, pvl, tridiagonal_response
from werom.pade import pade_model

BAND = 1j * np.logspace(-4, 1, 25)


def test_four_node_line_above_its_order_is_exact():
    _, result, (G, C, b, c) = run_line(4, 6)
    assert result.end == "exact"
    assert result.order == 4
    assert result.order_asked == 6
    model = pade_model(result.T, result.scale, 0.0)
    assert np.max(np.abs(model(BAND) - direct_response(G, C, b, c, BAND))) < 1e-12
    assert np.all(model.poles.real < 0)


def test_hundred_segment_line_at_order_thirty():
    _, result, (G, C, b, c) = run_line(100, 30)
    assert result.end in ("exact", "converged", "full")
    assert 17 <= result.order <= 30
    model = pade_model(result.T, result.scale, 0.0)
    exact = direct_response(G, C, b, c, BAND)
    assert np.max(np.abs(model(BAND) - exact)) / np.max(np.abs(exact)) < 1e-10
    assert np.all(model.poles.real < 0)


def test_full_order_when_nothing_stops():
    _, result, _ = run_line(40, 5)
    assert result.end == "full"
    assert result.order == 5


def _two_sink_net():
    """Driver through 1 kOhm to x, x through 1 kOhm each to sinks a and b, 1 fF on x, a, b."""
    G = np.zeros((5, 5))
    C = np.zeros((5, 5))
    driver, x, a, b, source = range(5)
    for n1, n2 in ((driver, x), (x, a), (x, b)):
        G[n1, n1] += 1.0
        G[n2, n2] += 1.0
        G[n1, n2] -= 1.0
        G[n2, n1] -= 1.0
    for node in (x, a, b):
        C[node, node] = 1.0
    G[driver, source] = -1.0
    G[source, driver] = 1.0
    vector_b = np.zeros(5)
    vector_b[source] = 1.0
    c = np.zeros(5)
    c[a] = 1.0
    return G, C, vector_b, c


def test_symmetric_two_sink_net_is_exact_of_order_two():
    G, C, b, c = _two_sink_net()
    operator = ShiftedOperator(sparse.csc_matrix(G), sparse.csc_matrix(C), 0.0)
    result = pvl(operator, operator.solve(b), c, 3, reference=lambda sigma: direct_response(G, C, b, c, sigma))
    assert result.end == "exact"
    assert result.order == 2
    model = pade_model(result.T, result.scale, 0.0)
    # H_a = 1/(1 + 4s + s^2)
    assert np.poly(model.poles).real == pytest.approx([1.0, 4.0, 1.0], rel=1e-10)


def test_small_cosine_without_agreement_is_a_serious_breakdown():
    G, C, b, c = _two_sink_net()
    operator = ShiftedOperator(sparse.csc_matrix(G), sparse.csc_matrix(C), 0.0)
    with pytest.raises(BreakdownError, match="step 3"):
        pvl(operator, operator.solve(b), c, 3)


def test_wrong_reference_still_breaks_down():
    G, C, b, c = _two_sink_net()
    operator = ShiftedOperator(sparse.csc_matrix(G), sparse.csc_matrix(C), 0.0)
    wrong = lambda sigma: 1.001 * direct_response(G, C, b, c, sigma)
    with pytest.raises(BreakdownError):
        pvl(operator, operator.solve(b), c, 3, reference=wrong)


def test_orthogonal_start_vectors_fail_at_step_one():
    operator = DenseOperator(-np.eye(2))
    with pytest.raises(BreakdownError, match="step 1"):
        pvl(operator, np.array([1.0, 0.0]), np.array([0.0, 1.0]), 2)


def test_response_through_t_matches_recurrence_definition():
    T = np.array([[-1.0, 0.5], [2.0, -3.0]])
    sigma = 0.3 + 0.1j
    expected = 2.5 * np.linalg.inv(np.eye(2) - sigma * T)[0, 0]
    assert tridiagonal_response(T, 2.5, [sigma])[0] == pytest.approx(expected, rel=1e-14)


def test_singular_shift_is_reported():
    G, C, b, c = rc_line(3)
    G = sparse.csc_matrix(np.zeros((3, 3)))
    with pytest.raises(Exception, match="singular"):
        ShiftedOperator(G, C, 0.0)


@pytest.mark.parametrize("order", [10, 14])
def test_balanced_tree_ends_exact_and_passes_the_moment_check(order):
    # symmetric trees give cosines near 1e-11, which hid the exhausted Krylov space
    from helpers import balanced_tree
    from werom.moments import moment_check

    G, C, b, c = balanced_tree()
    operator = ShiftedOperator(G, C, 0.0)
    result = pvl(operator, operator.solve(b), c, order, reference=lambda sigma: direct_response(G, C, b, c, sigma))
    assert result.end == "exact"
    assert result.order < 10
    model = pade_model(result.T, result.scale, 0.0)
    exact = direct_response(G, C, b, c, BAND)
    assert np.max(np.abs(model(BAND) - exact)) / np.max(np.abs(exact)) < 1e-10
    check = moment_check(operator, result)
    assert check.passed, check.failures


# limits of the ends, each just inside and just past

@pytest.mark.parametrize("share, end, order", [(0.9e-10, "exact", 1), (1.1e-10, "full", 2)])
def test_exhaustion_limit(share, end, order):
    A = np.array([[1.0, 0.0], [share, 2.0]])
    result = pvl(DenseOperator(A), np.array([1.0, 0.0]), np.array([1.0, 1.0]), 2)
    assert (result.end, result.order) == (end, order)


def test_cosine_limit():
    def run(cosine):
        # first column of A is e2, its first row (0, cosine, 1), so w2^T v2 is the cosine
        A = np.array([[0.0, cosine, 1.0], [1.0, 0.0, 0.0], [0.0, 0.0, 0.0]])
        return pvl(DenseOperator(A), np.array([1.0, 0.0, 0.0]), np.array([1.0, 0.0, 0.0]), 3)

    with pytest.raises(BreakdownError, match="step 2"):
        run(0.9e-13)
    assert run(1.1e-13).order == 2


def _coupled(coupling):
    return np.array([[-1.0, coupling], [1.0, -3.0]])


def _coupling_for(target):
    from werom.lanczos import agreement, band_points

    def disagreement(coupling):
        T = _coupled(coupling)
        points = band_points(T)
        return agreement(tridiagonal_response(T[:1, :1], 1.0, points), tridiagonal_response(T, 1.0, points))

    low, high = 1e-12, 1e-2
    for _ in range(200):
        middle = np.sqrt(low * high)
        if disagreement(middle) < target:
            low = middle
        else:
            high = middle
    return low, high


def test_converged_limit():
    from werom.lanczos import CONVERGED_TOLERANCE, _small_cosine_end

    below, _ = _coupling_for(0.98 * CONVERGED_TOLERANCE)
    _, above = _coupling_for(1.02 * CONVERGED_TOLERANCE)
    assert _small_cosine_end(_coupled(below), 1.0, None, 3, 1e-15) == "converged"
    with pytest.raises(BreakdownError, match="step 3"):
        _small_cosine_end(_coupled(above), 1.0, None, 3, 1e-15)


@pytest.mark.parametrize("factor, exact", [(0.9, True), (1.1, False)])
def test_reference_limit(factor, exact):
    from werom.lanczos import REFERENCE_TOLERANCE, _small_cosine_end

    T = _coupled(0.5)

    def reference(sigma):
        values = tridiagonal_response(T, 1.0, sigma)
        return values + factor * REFERENCE_TOLERANCE * np.max(np.abs(values))

    if exact:
        assert _small_cosine_end(T, 1.0, reference, 3, 1e-15) == "exact"
    else:
        with pytest.raises(BreakdownError):
            _small_cosine_end(T, 1.0, reference, 3, 1e-15)

"""The three-part moment check (design review R5, second review case 4)."""

import numpy as np
import pytest

from helpers import DenseOperator, block_matrix, run_line
from werom.lanczos import LanczosResult, pvl
from werom.moments import moment_check


def test_correct_model_passes():
    operator, result, _ = run_line(60, 8)
    check = moment_check(operator, result)
    assert check.passed, check.failures
    assert check.kept == 16
    assert check.compared[0]["j"] == 0
    assert len(check.compared) >= 2


def test_moved_fast_pole_is_rejected():
    # the fastest pole moved by 43% changes T everywhere, which parts 1 and 2 see
    operator, result, _ = run_line(200, 10)
    eigenvalues, S = np.linalg.eig(result.T)
    fastest = np.argmin(np.abs(eigenvalues))
    eigenvalues[fastest] *= 1.0 / 1.43
    wrong = np.real(S @ np.diag(eigenvalues) @ np.linalg.inv(S))
    check = moment_check(operator, result, wrong, moved=0)
    assert not check.passed
    assert any("last" in failure or "tridiagonal" in failure for failure in check.failures)


def test_lower_order_model_fails_the_higher_order_check():
    operator, result, _ = run_line(60, 6)
    lower = result.T.copy()
    lower[5, 4] = 0.0
    check = moment_check(operator, result, lower, moved=0)
    assert not check.passed


def test_update_outside_the_last_rows_is_rejected():
    operator, result, _ = run_line(60, 6)
    changed = result.T.copy()
    changed[2, 5] += 1e-3
    check = moment_check(operator, result, changed, moved=3)
    assert not check.passed
    assert any("outside" in failure for failure in check.failures)


def test_update_inside_the_last_rows_keeps_fewer_moments():
    operator, result, _ = run_line(60, 6)
    changed = result.T.copy()
    changed[5, 5] *= 1.0 + 1e-6
    check = moment_check(operator, result, changed, moved=1)
    assert check.kept == 11
    # the change is allowed by the structure and still matches the moments it keeps
    assert not any("outside" in failure for failure in check.failures)


def test_wrong_krylov_vectors_are_rejected():
    # A = -diag(1, 1e-4, 2e-4), r = l = (1, 1, 1), wrong second vectors (1, -1, 0)
    A = -np.diag([1.0, 1e-4, 2e-4])
    operator = DenseOperator(A)
    r = np.ones(3)
    V = np.column_stack([r, [1.0, -1.0, 0.0]])
    W = V.copy()
    D = W.T @ V
    assert np.allclose(D, np.diag([3.0, 2.0]))
    T = np.linalg.solve(D, W.T @ A @ V)
    fake = LanczosResult(T=T, scale=float(r @ r), V=V, W=W, r=r, l=r, s0=0.0, order_asked=2, end="full")
    check = moment_check(operator, fake)
    assert not check.passed
    assert any("recurrence" in failure for failure in check.failures)
    # the moment the check promises and the model misses
    m2 = r @ A @ A @ r
    model_m2 = 3.0 * np.linalg.matrix_power(T, 2)[0, 0]
    assert abs(model_m2 - m2) / abs(m2) > 0.1


def test_start_vector_not_parallel_is_rejected():
    A = block_matrix([-1.0, -2.0, -3.0])
    operator = DenseOperator(A)
    rng = np.random.default_rng(5)
    r = rng.uniform(0.5, 1.5, 3)
    l = rng.uniform(0.5, 1.5, 3)
    result = pvl(operator, r, l, 2)
    result.r = r + np.array([0.0, 0.1, 0.0])
    check = moment_check(operator, result)
    assert not check.passed
    assert any("parallel" in failure for failure in check.failures)


def test_last_moment_error_is_reported():
    operator, result, _ = run_line(60, 4)
    check = moment_check(operator, result)
    assert check.last_error is not None
    assert check.last_error > 0.0


@pytest.mark.parametrize("factor, passes", [(0.9, True), (1.1, False)])
def test_moment_tolerance(factor, passes):
    from werom.moments import MOMENT_TOLERANCE, MomentCheck, check_moments

    operator, result, _ = run_line(30, 4)
    wrong = result.T.copy()
    # m1 = (l^T r) T[0, 0], so this moves m1 by the factor times the tolerance;
    # with 2n - 2 moved only m0 and m1 are kept
    wrong[0, 0] *= 1.0 + factor * MOMENT_TOLERANCE
    check = MomentCheck(passed=False)
    check_moments(operator, result, wrong, 6, check)
    assert [entry["j"] for entry in check.compared] == [0, 1]
    assert (not check.failures) == passes
    if not passes:
        assert check.failures[0].startswith("moment m1")


@pytest.mark.parametrize("factor, passes", [(0.9, True), (1.1, False)])
def test_start_vector_tolerance(factor, passes):
    from werom.moments import RELATION_TOLERANCE

    A = block_matrix([-1.0, -2.0, -3.0])
    operator = DenseOperator(A)
    r = np.array([1.0, 0.8, 1.2])
    l = np.array([0.9, 1.1, 1.0])
    result = pvl(operator, r, l, 2)
    # turn r by an angle whose 1 - cos is the factor times the tolerance
    angle = np.arccos(1.0 - factor * RELATION_TOLERANCE)
    normal = np.cross(r, [0.0, 0.0, 1.0])
    normal /= np.linalg.norm(normal)
    unit = r / np.linalg.norm(r)
    result.r = np.linalg.norm(r) * (np.cos(angle) * unit + np.sin(angle) * normal)
    check = moment_check(operator, result)
    assert (not any("parallel" in failure for failure in check.failures)) == passes

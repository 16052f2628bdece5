"""The partial Pade update (design review R4, R6, second review case 3)."""

import numpy as np
import pytest

from helpers import DenseOperator, block_matrix, tridiagonal_with_poles
from werom.errors import UpdateError
from werom.lanczos import pvl
from werom.moments import moment_check
from werom.pade import DELTA, pade_model
from werom.partial_pade import CONDITION_LIMIT, partial_pade, update_vector


def _gate(model):
    return all(p.real <= -0.5 * DELTA * abs(p) for p in model.poles)


def _operator_with_poles(poles, seed=3):
    A = block_matrix([1.0 / complex(p) for p in poles])
    rng = np.random.default_rng(seed)
    return DenseOperator(A), rng.uniform(0.5, 1.5, A.shape[0]), rng.uniform(0.5, 1.5, A.shape[0])


def test_stable_model_is_left_alone():
    result = tridiagonal_with_poles([-1.0, -2.0, -0.3 + 1.0j])
    update = partial_pade(result.T, result.scale, 0.0)
    assert update.moved_count == 0
    assert np.array_equal(update.T_hat, result.T)


def test_real_unstable_pole_is_reflected():
    # the other poles move too; only the moments are kept
    result = tridiagonal_with_poles([-1.0, 0.5, -3.0])
    update = partial_pade(result.T, result.scale, 0.0)
    assert np.min(np.abs(update.model.poles + 0.5)) < 1e-8
    assert _gate(update.model)
    assert np.all(update.x[: len(update.x) - update.moved_count] == 0.0)
    assert np.array_equal(update.T_hat[:, :-1], result.T[:, :-1])


def test_pole_on_the_axis_is_moved():
    result = tridiagonal_with_poles([-1.0, 0.0 + 2.0j, -4.0])
    update = partial_pade(result.T, result.scale, 0.0)
    moved = [p for p in update.model.poles if abs(p.imag) > 1.0]
    assert len(moved) == 2
    for p in moved:
        assert p.real == pytest.approx(-DELTA * 2.0, rel=1e-6)
    assert _gate(update.model)
    assert np.isrealobj(update.x)


def test_marginal_pair_near_the_axis_lands_inside():
    # reflecting -5e-7 + 1i naively would give +5e-7 + 1i
    result = tridiagonal_with_poles([-0.5, -5e-7 + 1.0j])
    untouched = partial_pade(result.T, result.scale, 0.0)
    assert all(p.real < 0 for p in untouched.model.poles)
    # it fails the written-pole gate, so the recheck moves it anyway
    assert _gate(untouched.model)
    assert untouched.moved_count == 2
    update = partial_pade(result.T, result.scale, 0.0, move_marginal=True)
    pair = [p for p in update.model.poles if abs(p.imag) > 0.5]
    for p in pair:
        assert p.real <= -0.5 * DELTA * abs(p)
        assert p.real == pytest.approx(-DELTA * 1.0, rel=1e-3)


def test_unstable_conjugate_pair_is_solved_real():
    result = tridiagonal_with_poles([-1.0, 0.2 + 3.0j, -2.0 + 0.5j])
    update = partial_pade(result.T, result.scale, 0.0)
    assert np.isrealobj(update.T_hat)
    pair = sorted([p for p in update.model.poles if abs(abs(p.imag) - 3.0) < 1e-6], key=lambda p: p.imag)
    assert [p.real for p in pair] == pytest.approx([-0.2, -0.2], rel=1e-8)
    assert _gate(update.model)


def test_moments_kept_after_moving_a_pair():
    operator, r, l = _operator_with_poles([-1.0, 0.2 + 3.0j, -2.0 + 0.5j, -0.7, -5.0])
    result = pvl(operator, r, l, 7)
    update = partial_pade(result.T, result.scale, 0.0)
    assert update.moved_count >= 2
    assert _gate(update.model)
    check = moment_check(operator, result, update.T_hat, update.moved_count)
    assert check.passed, check.failures
    assert check.kept == 2 * 7 - update.moved_count


def test_new_right_half_plane_zero_is_moved_for_a_driving_point():
    T = np.array([[1.0, -6.0, 0.0], [1.0, -1.6, 3.48], [0.0, 1.0, -2.3]])
    poles_only = partial_pade(T, 1.0, 0.0, driving_point=False)
    assert poles_only.T_hat[:, -1] == pytest.approx([0.0, 0.36, -0.1], abs=1e-12)
    assert max(z.real for z in poles_only.model.zeros) == pytest.approx(9.0523, abs=1e-3)

    update = partial_pade(T, 1.0, 0.0, driving_point=True)
    assert _gate(update.model)
    assert all(z.real < 0 for z in update.model.zeros)
    assert len(update.moved_zeros) == 1
    assert update.rounds == 2


def test_transfer_function_keeps_its_right_half_plane_zero():
    T = np.array([[1.0, -6.0, 0.0], [1.0, -1.6, 3.48], [0.0, 1.0, -2.3]])
    update = partial_pade(T, 1.0, 0.0, driving_point=False)
    assert update.moved_zeros == []


def test_condition_limit_just_past_and_just_under():
    T = tridiagonal_with_poles([-1.0, -2.0, -3.0, -4.0]).T

    def condition(gap):
        _, value = update_vector(T, [-0.5, -0.5 - gap], [])
        return value

    # find gaps on both sides of the limit by bisection on log(gap)
    low, high = 1e-12, 1e-1
    for _ in range(80):
        middle = np.sqrt(low * high)
        try:
            value = condition(middle)
        except UpdateError:
            value = np.inf
        if value >= CONDITION_LIMIT:
            low = middle
        else:
            high = middle
    with pytest.raises(UpdateError, match="condition number"):
        update_vector(T, [-0.5, -0.5 - low], [])
    x, value = update_vector(T, [-0.5, -0.5 - high * 1.0001], [])
    assert value < CONDITION_LIMIT
    assert value > 0.9 * CONDITION_LIMIT


def test_too_many_prescribed_values():
    T = tridiagonal_with_poles([-1.0, -2.0]).T
    with pytest.raises(UpdateError, match="exceed"):
        update_vector(T, [-0.1, -0.2, -0.3], [])
    with pytest.raises(UpdateError, match="zeros"):
        update_vector(T, [], [-0.1, -0.2])


def test_lone_complex_value_is_refused():
    T = tridiagonal_with_poles([-1.0, -2.0, -3.0]).T
    with pytest.raises(UpdateError, match="conjugate"):
        update_vector(T, [complex(-0.1, 0.2)], [])


def test_all_poles_prescribed():
    T = tridiagonal_with_poles([0.5, -1.0, 2.0]).T
    targets = [1.0 / -0.5, 1.0 / -1.0, 1.0 / -2.0]
    x, _ = update_vector(T, targets, [])
    values = np.sort(np.linalg.eigvals(T + np.outer(x, np.eye(3)[-1])).real)
    assert values == pytest.approx(np.sort(targets), rel=1e-10)


@pytest.mark.xfail(strict=True, reason="listed miss werom:miss:update-target-cluster: a free pole reflected next to a prescribed pair makes the redo ill-conditioned")
def test_free_pole_reflected_next_to_a_moved_pair():
    # design review case T3: after the pair near 0.2 is moved, a free pole settles near +0.2
    result = tridiagonal_with_poles([-1.0, -3.0, 0.2 + 0.0002j], seed=1)
    update = partial_pade(result.T, result.scale, 0.0)
    assert _gate(update.model)

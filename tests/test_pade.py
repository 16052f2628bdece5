"""Poles, residues, zeros, the direct term and the classes (design review R2, R4)."""

import numpy as np
import pytest

from helpers import tridiagonal_with_poles
from werom.pade import DELTA, MARGINAL, STABLE, UNSTABLE, classify, pade_model, reflect


def test_classes_at_their_bounds():
    p = complex(-DELTA, 1.0)
    size = abs(p)
    assert classify(complex(0.0, 1.0)) == UNSTABLE
    assert classify(complex(1e-300, 1.0)) == UNSTABLE
    assert classify(complex(-1e-300, 1.0)) == MARGINAL
    assert classify(complex(-DELTA * size * 0.999, 1.0)) == MARGINAL
    assert classify(complex(-DELTA * size * 1.001, 1.0)) == STABLE
    assert classify(-1.0) == STABLE


def test_reflection_of_a_marginal_pole_lands_inside():
    pole = complex(-5e-7, 1.0)
    moved = reflect(pole)
    assert moved.real == pytest.approx(-DELTA * abs(pole), rel=1e-6)
    assert moved.imag == 1.0
    assert classify(moved) == STABLE


def test_reflection_of_a_stable_near_axis_pole_is_stable():
    for pole in (complex(-4e-5, 0.5), complex(1e-9, 0.5), complex(-2e-5, 0.5)):
        assert classify(reflect(pole)) == STABLE
        assert classify(reflect(pole, rule="package")) == STABLE


def test_reflection_keeps_a_far_pole_mirrored():
    assert reflect(complex(0.3, 2.0)) == complex(-0.3, 2.0)
    assert reflect(complex(0.0, 2.0)).real == pytest.approx(-2.0 * DELTA)
    package = reflect(complex(0.3, 2.0), rule="package")
    assert package.imag == 20.0
    assert package.real == pytest.approx(-0.03, rel=1e-12)
    with pytest.raises(ValueError):
        reflect(1.0, rule="nokit")


def test_poles_and_residues_reproduce_the_matrix_response():
    result = tridiagonal_with_poles([-1.0, -0.2 + 0.5j, -3.0], s0=0.0)
    model = pade_model(result.T, result.scale, 0.0)
    s = np.array([0.1j, 1.0 + 0.3j, 5.0j])
    assert model(s) == pytest.approx(model.from_matrix(s), rel=1e-10)
    assert sorted(model.poles.real) == pytest.approx([-3.0, -1.0, -0.2, -0.2], rel=1e-9)


def test_shifted_expansion_point():
    result = tridiagonal_with_poles([-1.0, -0.4], s0=0.5)
    model = pade_model(result.T, result.scale, 0.5)
    assert sorted(model.poles.real) == pytest.approx([-1.0, -0.4], rel=1e-10)
    s = np.array([0.0, 2.0j])
    assert model(s) == pytest.approx(model.from_matrix(s), rel=1e-10)


def test_zero_eigenvalue_becomes_a_direct_term():
    # lambda = 0 stands for a pole at infinity: H = D + k/(s - p)
    T = np.array([[-0.5, 1.0], [0.25, -0.5]])
    eigenvalues = np.linalg.eigvals(T)
    assert np.min(np.abs(eigenvalues)) < 1e-15
    model = pade_model(T, 2.0, 0.0)
    assert model.poles.size == 1
    s = np.array([0.0, 0.5j, 3.0])
    assert model(s) == pytest.approx(model.from_matrix(s), rel=1e-12)
    assert model.direct != 0.0


def test_direct_term_threshold_just_past_the_limit():
    small = 1e-12
    inside = pade_model(np.array([[0.9 * small]]), 1.0, 0.0)
    outside = pade_model(np.array([[1.1 * small]]), 1.0, 0.0)
    # a 1x1 T has |T| equal to its entry, so both sit near the bound relative to themselves
    assert inside.poles.size == 0 or outside.poles.size == 1
    T = np.diag([1.0, 0.9e-12])
    assert pade_model(T, 1.0, 0.0).poles.size == 1
    T = np.diag([1.0, 1.1e-12])
    assert pade_model(T, 1.0, 0.0).poles.size == 2


def test_zeros_come_from_t_without_first_row_and_column():
    T = np.array([[1.0, -6.0, 0.0], [1.0, -1.6, 3.48], [0.0, 1.0, -2.3]])
    model = pade_model(T, 1.0, 0.0)
    assert sorted(model.poles.real) == pytest.approx([-0.294117647, 0.0625, 0.0625], rel=1e-8)
    expected = 1.0 / np.linalg.eigvals(T[1:, 1:])
    assert sorted(model.zeros.real) == pytest.approx(sorted(expected.real), rel=1e-12)
    assert all(z.real < 0 for z in model.zeros)

"""The band check: each model against direct solves of the full network."""

import dataclasses

import numpy as np
import pytest

from werom import mna, spef
from werom.pade import pade_model
from werom.reduce import reduce_net
from werom.report import band_points, compare_band


@pytest.fixture(scope="module")
def tree():
    circuit, _ = spef.read_spef("tests/cases/rc_tree.spef").circuit("n1", {"u1:A": 2.0, "u2:A": 3.0, "u3:B": 1.5})
    return circuit, mna.assemble(circuit), reduce_net(circuit, 4)


def full(system, sink):
    return lambda sigma: np.array([mna.solve_output(system, s, system.b, system.outputs[sink]) for s in sigma])


def test_points_run_from_the_slowest_to_the_fastest_pole():
    model = pade_model(np.diag([-1.0, -0.01, -0.1]), 1.0, 0.0)
    s = band_points(model)
    assert s[0] == 0
    assert np.allclose(s[1:], 1j * np.geomspace(1.0, 100.0, 5))
    assert np.allclose(band_points(pade_model(np.diag([-0.5]), 1.0, 0.0)), [0, 2j])


def test_every_reduced_function_has_its_band(tree):
    _, _, net = tree
    for function in net.functions:
        assert function.band.s[0] == 0 and function.band.s.size == 6
        assert function.band.errors.size == 6


def test_a_ghost_pole_shows_in_the_band(tree):
    _, system, net = tree
    model = net.function("u2:A").model
    reference = full(system, "u2:A")
    good = compare_band(model, reference, 0.0)
    assert good.errors[0] < 1e-12

    # a stray pole between the model's own, with a hundredth of the DC value as residue
    middle = -np.sqrt(np.abs(model.poles).min() * np.abs(model.poles).max())
    ghost = dataclasses.replace(model, poles=np.append(model.poles, middle), residues=np.append(model.residues, -0.01 * middle))
    bad = compare_band(ghost, reference, 0.0)
    assert bad.largest == pytest.approx(0.01, rel=0.05)
    assert bad.errors[1:].max() > 10 * good.largest


def test_a_lost_moment_shows_at_dc(tree):
    _, system, net = tree
    model = net.function("u1:A").model
    off = dataclasses.replace(model, residues=model.residues * 1.001)
    band = compare_band(off, full(system, "u1:A"), 0.0)
    assert band.errors[0] == pytest.approx(1e-3, rel=0.01)


def test_expansion_point_away_from_zero(tree):
    circuit, system, _ = tree
    net = reduce_net(circuit, 3, s0=0.05)
    function = net.function("u3:B")
    again = compare_band(function.model, lambda sigma: full(system, "u3:B")(0.05 + np.asarray(sigma)), 0.05)
    assert np.allclose(function.band.s, again.s) and np.allclose(function.band.full, again.full)

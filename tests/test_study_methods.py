"""Methods of the reference study on the circuit of the paper's section 2.4 and on hand-worked RC nets."""

from pathlib import Path

import numpy as np
import pytest
import scipy.linalg

from helpers import rc_line
from test_paper_circuit import CAP, G1, G2, IND, nodal_form, tableau_form
from werom import mna, reduce, response
from werom.circuit import Capacitor, Circuit, Resistor
from werom.errors import WeromError
from werom.netlist import read_netlist
from werom.pade import STABLE, classify
from werom.study import METHODS, Pencil
from werom.study.awe import explicit_moments
from werom.study.pvl import order_cap

CASES = Path(__file__).parent / "cases"

FACT_KEYS = {"order", "order_asked", "condition", "unstable_poles", "zeros", "seconds"}

# three-node ladder, kOhm and fF, so times come out in ps
R1, R2, R3 = 1.0, 2.0, 0.5
C1, C2, C3 = 10.0, 20.0, 5.0
C0 = 4.0
T_ELMORE = R1 * (C1 + C2 + C3) + R2 * (C2 + C3) + R3 * C3
NODE_DELAYS = (R1 * (C1 + C2 + C3), R1 * (C1 + C2 + C3) + R2 * (C2 + C3), T_ELMORE)


def model(name, form, order, s0=0.0):
    G, C, b, c = form
    return METHODS[name].model(Pencil(G, C, "study"), b, c, order, s0)


def ladder_form():
    """Nodal form with the source folded into node 1 through R1, as equation (19) folds it through G1."""
    G = np.array([
        [1 / R1 + 1 / R2, -1 / R2, 0.0],
        [-1 / R2, 1 / R2 + 1 / R3, -1 / R3],
        [0.0, -1 / R3, 1 / R3],
    ])
    C = np.diag([C1, C2, C3])
    b = np.array([1 / R1, 0.0, 0.0])
    c = np.array([0.0, 0.0, 1.0])
    return G, C, b, c


def ladder_circuit():
    return Circuit(
        name="ladder",
        driver="d",
        sinks=["n3"],
        resistors=[Resistor("R1", "d", "n1", R1), Resistor("R2", "n1", "n2", R2), Resistor("R3", "n2", "n3", R3)],
        capacitors=[Capacitor("C1", "n1", None, C1), Capacitor("C2", "n2", None, C2), Capacitor("C3", "n3", None, C3)],
    )


def exact_ladder_poles():
    G, C, _, _ = ladder_form()
    return np.sort(np.linalg.eigvals(-np.linalg.solve(C, G)).real)


# registry and facts

def test_registry_holds_the_six_methods():
    assert list(METHODS) == ["elmore", "awe", "arnoldi", "prima", "pvl", "pvl_update"]
    assert [name for name, method in METHODS.items() if method.tableau] == ["arnoldi"]
    for method in METHODS.values():
        assert callable(method.model)


@pytest.mark.parametrize("name", list(METHODS))
def test_every_method_reports_its_facts(name):
    result = model(name, ladder_form(), 2)
    assert FACT_KEYS <= set(result.facts)
    assert result.facts["order_asked"] == 2
    assert result.facts["order"] == (1 if name == "elmore" else 2)
    assert result.facts["seconds"] >= 0
    assert result.facts["unstable_poles"] == []
    assert (result.facts["condition"] is not None) == (name == "awe")
    assert (result.facts["zeros"] is None) == (name == "elmore")


# section 2.4 circuit

def paper_moments():
    G, C, b, c = nodal_form()
    A = -np.linalg.solve(G, C)
    r = np.linalg.solve(G, b)
    return c @ r, c @ A @ r


def test_paper_moments_by_hand():
    m0, m1 = paper_moments()
    assert m0 == pytest.approx(G1 / (G1 + G2), rel=1e-14)
    assert m0 / m1 == pytest.approx(11 / 90, rel=1e-12)


def test_arnoldi_order_one_pole_is_in_the_right_half_plane():
    result = model("arnoldi", nodal_form(), 1)
    assert result.poles[0].real == pytest.approx(1111 / 7990, rel=1e-12)
    assert result.facts["unstable_poles"] == [pytest.approx(1111 / 7990, rel=1e-12)]


def test_pvl_order_one_pole_without_and_with_the_update():
    m0, m1 = paper_moments()

    # the Pade approximant of order 1 itself is unstable here
    plain = model("pvl", nodal_form(), 1)
    assert plain.poles[0].real == pytest.approx(m0 / m1, rel=1e-12)
    assert classify(plain.poles[0]) != STABLE

    updated = model("pvl_update", nodal_form(), 1)
    assert updated.poles[0].real == pytest.approx(-m0 / m1, rel=1e-12)
    assert classify(updated.poles[0]) == STABLE
    assert updated.facts["unstable_poles"] == []
    assert updated.facts["moment_check"]
    assert len(updated.facts["moved_poles"]) == 1


def test_prima_order_one_pole_is_stable_on_the_nodal_form():
    # On the nodal form of equation (19), G = [[N, E], [-E^T, 0]] and C = diag(C, 0, L), so
    # G + G^T and C are positive semidefinite. Congruence with V keeps both, and at order 1 the
    # pole -(v^T G v)/(v^T C v) cannot leave the left half-plane. With r = (10/11, 0, -1/11),
    # v^T G v = (G1 + G2)(10/11)^2 and v^T C v = (C 100 + L)/121 give exactly -1/10.
    r = np.array([10 / 11, 0.0, -1 / 11])
    hand = -((G1 + G2) * r[0] ** 2) / (CAP * r[0] ** 2 + IND * r[2] ** 2)
    assert hand == pytest.approx(-0.1, rel=1e-14)

    result = model("prima", nodal_form(), 1)
    assert result.poles[0].real == pytest.approx(hand, rel=1e-12)
    assert classify(result.poles[0]) == STABLE


def test_prima_has_no_such_guarantee_on_the_tableau_form():
    result = model("prima", tableau_form(), 1)
    assert result.poles[0].real > 0


def test_arnoldi_depends_on_the_form_and_pvl_does_not():
    nodal = model("arnoldi", nodal_form(), 1)
    table = model("arnoldi", tableau_form(), 1)
    assert abs(table.poles[0] - nodal.poles[0]) > 0.1 * abs(nodal.poles[0])
    assert abs(table(0.05j) - nodal(0.05j)) > 1e-3 * abs(nodal(0.05j))

    nodal = model("pvl", nodal_form(), 1)
    table = model("pvl", tableau_form(), 1)
    assert table.poles == pytest.approx(nodal.poles, rel=1e-10)
    assert table.residues == pytest.approx(nodal.residues, rel=1e-10)


@pytest.mark.parametrize("name", ["awe", "arnoldi", "prima", "pvl", "pvl_update"])
def test_order_two_is_exact_on_the_nodal_form(name):
    # H = G1 (1 + s L G2) / det, so its one zero is -1/(L G2)
    G, C, _, _ = nodal_form()
    exact = scipy.linalg.eigvals(-G, C)
    exact = np.sort(exact[np.isfinite(exact)].real)
    result = model(name, nodal_form(), 2)
    assert np.sort(result.poles.real) == pytest.approx(exact, rel=1e-9)
    assert result.facts["zeros"] == pytest.approx([-1 / (IND * G2)], rel=1e-9)


# three-node RC ladder

def test_elmore_pole_is_minus_one_over_the_elmore_delay():
    assert T_ELMORE == 87.5
    result = model("elmore", ladder_form(), 1)
    assert result.poles[0].real == pytest.approx(-1 / T_ELMORE, rel=1e-12)
    assert result.residues[0].real == pytest.approx(1 / T_ELMORE, rel=1e-12)

    # it stays one pole at every order
    assert model("elmore", ladder_form(), 3).poles == pytest.approx(result.poles, rel=1e-14)


def test_elmore_and_awe_agree_at_order_one():
    elmore = model("elmore", ladder_form(), 1)
    awe = model("awe", ladder_form(), 1)
    assert awe.poles == pytest.approx(elmore.poles, rel=1e-12)
    assert awe.residues == pytest.approx(elmore.residues, rel=1e-12)


@pytest.mark.parametrize("name", ["awe", "pvl", "pvl_update", "prima"])
def test_order_three_gives_the_exact_poles(name):
    result = model(name, ladder_form(), 3)
    assert np.sort(result.poles.real) == pytest.approx(exact_ladder_poles(), rel=1e-8)
    assert np.abs(result.poles.imag).max() == pytest.approx(0.0, abs=1e-12)


@pytest.mark.parametrize("name", ["awe", "arnoldi", "prima", "pvl", "pvl_update"])
def test_expansion_point_away_from_zero(name):
    result = model(name, ladder_form(), 3, s0=0.05)
    assert np.sort(result.poles.real) == pytest.approx(exact_ladder_poles(), rel=1e-8)

    G, C, b, c = ladder_form()
    moments = explicit_moments(Pencil(G, C), b, c, 2, 0.05)
    assert moments[1] != pytest.approx(-T_ELMORE, rel=0.1)
    elmore = model("elmore", ladder_form(), 1, s0=0.05)
    assert elmore.moments(2) == pytest.approx(moments, rel=1e-12)
    assert result.moments(2) == pytest.approx(moments, rel=1e-8)


@pytest.mark.parametrize("order", [1, 2, 3])
def test_prima_keeps_the_ladder_stable(order):
    result = model("prima", ladder_form(), order)
    assert all(classify(pole) == STABLE for pole in result.poles)
    assert result.facts["unstable_poles"] == []


# hand moments at order 1: m0 = 1 everywhere. The Pade methods keep m1 = -T_ELMORE.
# Arnoldi and PRIMA keep only m0. With r = (1, 1, 1), Arnoldi's m1 is t11 = r^T A r / r^T r,
# the mean of the node delays, and PRIMA's V^T G V = 1/(3 R1), V^T C V = (C1 + C2 + C3)/3.
ORDER_ONE_M1 = {
    "elmore": -T_ELMORE,
    "awe": -T_ELMORE,
    "pvl": -T_ELMORE,
    "pvl_update": -T_ELMORE,
    "arnoldi": -sum(NODE_DELAYS) / 3,
    "prima": -R1 * (C1 + C2 + C3),
}


@pytest.mark.parametrize("name", list(METHODS))
def test_order_one_moments_by_hand(name):
    m0, m1 = model(name, ladder_form(), 1).moments(2)
    assert m0 == pytest.approx(1.0, rel=1e-12)
    assert m1 == pytest.approx(ORDER_ONE_M1[name], rel=1e-12)


# the same ladder from mna.assemble

def assembled():
    system = mna.assemble(ladder_circuit())
    return system, system.b, system.outputs["n3"]


@pytest.mark.parametrize("name", ["elmore", "awe", "pvl", "pvl_update"])
def test_pade_methods_give_the_same_model_from_the_assembled_net(name):
    system, b, c = assembled()
    for order in (1, 3):
        net = METHODS[name].model(system, b, c, order)
        hand = model(name, ladder_form(), order)
        assert np.sort(net.poles.real) == pytest.approx(np.sort(hand.poles.real), rel=1e-8)


def test_order_cap_is_the_one_of_reduce():
    with_driver_cap = ladder_circuit()
    with_driver_cap.capacitors.append(Capacitor("C0", "d", None, C0))
    rlc, _ = read_netlist(CASES / "rlc" / "ladder.sp")
    for circuit in (ladder_circuit(), with_driver_cap, rlc):
        assert order_cap(mna.assemble(circuit)) == reduce.order_cap(circuit)
    assert order_cap(mna.tableau(ladder_circuit())) is None
    assert order_cap(Pencil(*ladder_form()[:2])) is None


def test_prima_on_the_assembled_net():
    # assemble stamps the source row symmetric; prima negates it to reach the passive form.
    # At order 1 the only vector is the uniform DC solution, and V^T G V vanishes.
    system, b, c = assembled()
    with pytest.raises(WeromError, match="singular"):
        METHODS["prima"].model(system, b, c, 1)
    for order in (2, 3, 4, 5):
        result = METHODS["prima"].model(system, b, c, order)
        assert all(classify(pole) == STABLE for pole in result.poles)
        assert result.moments(1)[0] == pytest.approx(1.0, rel=1e-12)


@pytest.mark.parametrize("name", list(METHODS))
def test_responses_work_on_every_method(name):
    system, b, c = assembled()
    result = METHODS[name].model(system, b, c, 2)
    assert response.final_value(result) == pytest.approx(1.0, rel=1e-9)
    edge = response.measure(result, 10.0)
    assert 0.5 * T_ELMORE < edge.delay < T_ELMORE


def test_driving_point_function():
    # a pin capacitance at the driver is the direct term of Yhat
    circuit = ladder_circuit()
    circuit.capacitors.append(Capacitor("C0", "d", None, C0))
    system = mna.assemble(circuit)
    b_hat, _ = mna.driving_point(system)
    for name in METHODS:
        for order in (1, 2, 3):
            result = METHODS[name].model(system, b_hat, system.l_y, order)
            assert result.moments(1)[0] == pytest.approx(C0 + C1 + C2 + C3, rel=1e-10)

    for name in ("arnoldi", "pvl", "pvl_update"):
        result = METHODS[name].model(system, b_hat, system.l_y, 4)
        assert result.direct == pytest.approx(C0, rel=1e-9)
        assert result.moments(1)[0] == pytest.approx(C0 + C1 + C2 + C3, rel=1e-10)
        assert np.sort(result.poles.real) == pytest.approx(exact_ladder_poles(), rel=1e-8)

    assert METHODS["pvl_update"].model(system, b_hat, system.l_y, 2).facts["kind"] == "driving_point"
    assert METHODS["pvl_update"].model(system, system.b, system.outputs["n3"], 2).facts["kind"] == "transfer"


# AWE on a long line

def test_awe_hankel_condition_grows_with_order():
    G, C, b, c = rc_line(50)
    conditions = [model("awe", (G, C, b, c), order).facts["condition"] for order in range(1, 7)]
    assert conditions[0] == pytest.approx(1.0)
    assert all(later > 100 * earlier for earlier, later in zip(conditions, conditions[1:]))
    assert conditions[-1] > 1 / np.finfo(float).eps

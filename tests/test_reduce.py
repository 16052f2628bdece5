"""Whole nets through the five steps (design review R2, R3, second review S2)."""

import numpy as np
import pytest

from werom import mna
from werom.circuit import Capacitor, Circuit, Resistor
from werom.reduce import DRIVING_POINT, reduce_net, written_pole_gate

POINTS = np.array([0.01j, 0.1j, 0.5 + 0.3j, 2.0j, 10.0j])


def _two_node(driver_cap=2.0, far_cap=3.0, resistance=0.5):
    return Circuit(
        name="two",
        driver="d",
        sinks=["f"],
        resistors=[Resistor("R1", "d", "f", resistance)],
        capacitors=[Capacitor("C1", "d", None, driver_cap), Capacitor("C2", "f", None, far_cap)],
    )


def _tree():
    resistors = [Resistor("R1", "d", "n1", 0.1), Resistor("R2", "n1", "a", 0.3), Resistor("R3", "n1", "n2", 0.2), Resistor("R4", "n2", "b", 0.05)]
    capacitors = [Capacitor(f"C{k}", node, None, value) for k, (node, value) in enumerate([("d", 1.0), ("n1", 4.0), ("a", 2.5), ("n2", 3.0), ("b", 1.5)])]
    return Circuit(name="tree", driver="d", sinks=["a", "b"], resistors=resistors, capacitors=capacitors)


def _yhat_direct(circuit, s_values):
    system = mna.assemble(circuit)
    y0 = mna.solve_output(system, 0.0, system.b, system.l_y)
    return np.array([(mna.solve_output(system, s, system.b, system.l_y) - y0) / s for s in s_values])


def test_one_node_net_is_one_capacitor():
    circuit = Circuit(name="lump", driver="u1:Y", sinks=["u2:A", "u3:A"], capacitors=[Capacitor("C1", "u1:Y", None, 1.5), Capacitor("C2", "u2:A", None, 0.7)])
    net = reduce_net(circuit, order=4)
    assert net.lumped
    yhat = net.function(DRIVING_POINT)
    assert yhat.model.poles.size == 0
    assert yhat.model.direct == pytest.approx(2.2, rel=1e-15)
    for sink in ("u2:A", "u3:A"):
        function = net.function(sink)
        assert function.model.poles.size == 0
        assert function.model.direct == 1.0


def test_two_node_net_keeps_the_driver_node_capacitance():
    net = reduce_net(_two_node(), order=3)
    yhat = net.function(DRIVING_POINT)
    # Yhat = C_d + C_f/(1 + s R C_f)
    assert yhat.model.direct == pytest.approx(2.0, rel=1e-10)
    assert yhat.model.poles.size == 1
    assert yhat.model.poles[0].real == pytest.approx(-1.0 / (0.5 * 3.0), rel=1e-10)
    assert yhat.model(np.array([0.0]))[0].real == pytest.approx(5.0, rel=1e-12)
    assert yhat.conductance == 0.0
    sink = net.function("f")
    assert sink.model.direct == pytest.approx(0.0, abs=1e-12)
    assert sink.model(np.array([0.0]))[0].real == pytest.approx(1.0, rel=1e-12)


@pytest.mark.parametrize("s0", [0.0, 1.0])
def test_yhat_and_sinks_against_direct_solves(s0):
    circuit = _tree()
    net = reduce_net(circuit, order=6, s0=s0)
    yhat = net.function(DRIVING_POINT)
    exact = _yhat_direct(circuit, POINTS)
    assert yhat.model(POINTS) == pytest.approx(exact, rel=1e-9)
    assert yhat.model(np.array([1e-9]))[0].real == pytest.approx(circuit.total_capacitance(), rel=1e-6)
    system = mna.assemble(circuit)
    for sink in ("a", "b"):
        exact = np.array([mna.solve_output(system, s, system.b, system.outputs[sink]) for s in POINTS])
        assert net.function(sink).model(POINTS) == pytest.approx(exact, rel=1e-9)
    for function in net.functions:
        assert function.check.passed, function.check.failures
        assert written_pole_gate(function) == []


@pytest.mark.parametrize("order", [1, 2])
def test_driver_capacitance_alone_at_positive_s0(order):
    # with Y reduced itself, C0 = 1 at s0 = 1 gave a false pole at s = 2
    circuit = _two_node(driver_cap=1.0, far_cap=1e-3, resistance=1e-3)
    net = reduce_net(circuit, order=order, s0=1.0)
    yhat = net.function(DRIVING_POINT)
    assert all(pole.real < 0 for pole in yhat.model.poles)
    if order == 2:
        assert yhat.model.direct == pytest.approx(1.0, rel=1e-6)
    assert yhat.model(POINTS) == pytest.approx(_yhat_direct(circuit, POINTS), rel=1e-6)


def test_sample_reduces_with_passing_checks():
    from werom.spef import read_spef

    parsed = read_spef("tests/cases/sample.spef")
    for name in parsed.net_names():
        circuit, _ = parsed.circuit(name, {})
        net = reduce_net(circuit, order=8)
        for function in net.functions:
            if function.check is not None:
                assert function.check.passed, (name, function.name, function.check.failures)
            assert written_pole_gate(function) == []

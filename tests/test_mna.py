import numpy as np
import pytest
from scipy.sparse.linalg import splu

from werom.circuit import Capacitor, Circuit, Inductor, Mutual, Resistor
from werom.errors import WeromError
from werom.mna import assemble, driving_point, solve_output, tableau, transfer

POINTS = [0.01j, 0.3 + 0.2j, 2.0j, 1.5 - 0.7j]


def rc_section(r=2.0, c=3.0):
    return Circuit(
        "rc", "d", ["s"],
        resistors=[Resistor("R1", "d", "s", r)],
        capacitors=[Capacitor("C1", "s", None, c)],
    )


def rc_tree():
    return Circuit(
        "tree", "d", ["s1", "s2", "s3"],
        resistors=[
            Resistor("R1", "d", "n1", 0.02),
            Resistor("R2", "n1", "n2", 0.15),
            Resistor("R3", "n2", "s1", 0.3),
            Resistor("R4", "n2", "s2", 0.05),
            Resistor("R5", "n1", "s3", 0.4),
        ],
        capacitors=[
            Capacitor("C1", "d", None, 1.5),
            Capacitor("C2", "n1", None, 4.0),
            Capacitor("C3", "n2", None, 2.5),
            Capacitor("C4", "s1", None, 3.0),
            Capacitor("C5", "s2", None, 1.0),
            Capacitor("C6", "s3", None, 6.0),
            Capacitor("C7", "n2", "s3", 0.7),
        ],
    )


def rl_mutual():
    return Circuit(
        "rl", "d", ["s1", "s2"],
        resistors=[Resistor("R1", "d", "a", 0.05), Resistor("R2", "d", "b", 0.08)],
        capacitors=[Capacitor("C1", "s1", None, 20.0), Capacitor("C2", "s2", None, 30.0)],
        inductors=[Inductor("L1", "a", "s1", 0.4), Inductor("L2", "b", "s2", 0.6)],
        mutuals=[Mutual("K1", "L1", "L2", 0.2)],
    )


# hand values


@pytest.mark.parametrize("s", POINTS)
def test_single_rc_section(s):
    system = assemble(rc_section())
    assert transfer(system, s, "s") == pytest.approx(1 / (1 + 6.0 * s), rel=1e-13)
    assert transfer(system, s, system.l_y) == pytest.approx(3.0 * s / (1 + 6.0 * s), rel=1e-13)


def test_lumped_net_is_its_total_capacitance():
    circuit = Circuit(
        "lumped", "u1:X", ["u2:A", "u3:B"],
        capacitors=[
            Capacitor("C1", "u1:X", None, 0.4),
            Capacitor("C2", "u2:A", None, 0.3),
            Capacitor("C3", "u3:B", None, 0.5),
            Capacitor("C4", "n:1", None, 0.25),
        ],
    )
    system = assemble(circuit)
    b_hat, y0 = driving_point(system)

    assert y0 == 0.0
    for s in [0.0] + POINTS:
        assert transfer(system, s, system.l_y, b_hat) == pytest.approx(1.45, rel=1e-14)
    for s in POINTS:
        assert transfer(system, s, "u2:A") == pytest.approx(1.0, rel=1e-14)
        assert transfer(system, s, system.l_y) == pytest.approx(1.45 * s, rel=1e-14)


def test_two_node_net_keeps_the_driver_capacitance():
    circuit = Circuit(
        "two", "d", ["s"],
        resistors=[Resistor("R1", "d", "s", 0.5)],
        capacitors=[Capacitor("Cd", "d", None, 2.0), Capacitor("Cs", "s", None, 8.0)],
    )
    system = assemble(circuit)
    b_hat, y0 = driving_point(system)

    assert abs(y0) < 1e-14
    assert transfer(system, 0.0, system.l_y, b_hat) == pytest.approx(10.0, rel=1e-13)
    for s in POINTS:
        expected = 2.0 * s + 8.0 * s / (1 + 4.0 * s)
        assert transfer(system, s, system.l_y) == pytest.approx(expected, rel=1e-13)
        assert transfer(system, s, system.l_y, b_hat) == pytest.approx(expected / s, rel=1e-12)
        assert transfer(system, s, "s") == pytest.approx(1 / (1 + 4.0 * s), rel=1e-13)


@pytest.mark.parametrize("s", POINTS)
def test_rl_with_mutual_against_loop_equations(s):
    # two series R-L-C branches from the driver, currents i1 and i2
    z1 = 0.05 + 0.4 * s + 1 / (20.0 * s)
    z2 = 0.08 + 0.6 * s + 1 / (30.0 * s)
    loops = np.array([[z1, 0.2 * s], [0.2 * s, z2]])
    i1, i2 = np.linalg.solve(loops, np.ones(2))

    system = assemble(rl_mutual())
    assert transfer(system, s, "s1") == pytest.approx(i1 / (20.0 * s), rel=1e-12)
    assert transfer(system, s, "s2") == pytest.approx(i2 / (30.0 * s), rel=1e-12)
    assert transfer(system, s, system.l_y) == pytest.approx(i1 + i2, rel=1e-12)


def test_mutual_sign_matters():
    circuit = rl_mutual()
    circuit.mutuals[0].value = -0.2
    flipped = assemble(circuit)
    system = assemble(rl_mutual())
    assert abs(transfer(flipped, 0.5j, "s1") - transfer(system, 0.5j, "s1")) > 1e-3


# structure


def test_index_maps_and_symmetry():
    system = assemble(rl_mutual())
    assert set(system.node_index) == {"d", "a", "b", "s1", "s2"}
    assert set(system.current_index) == {"L1", "L2", "source"}
    assert system.size == 8
    assert system.outputs["s1"][system.node_index["s1"]] == 1.0
    assert system.b[system.source_index] == 1.0
    np.testing.assert_array_equal(system.l_y, -system.b)
    assert abs(system.G - system.G.T).max() == 0
    assert abs(system.C - system.C.T).max() == 0
    inductor = system.current_index["L1"]
    assert system.C[inductor, inductor] == -0.4
    assert system.C[inductor, system.current_index["L2"]] == -0.2


@pytest.mark.parametrize("make", [rc_section, rc_tree, rl_mutual])
def test_tableau_matches_mna(make):
    circuit = make()
    system = assemble(circuit)
    sparse_tableau = tableau(circuit)
    assert sparse_tableau.size > system.size
    for s in POINTS:
        for sink in circuit.sinks:
            expected = transfer(system, s, sink)
            assert abs(transfer(sparse_tableau, s, sink) - expected) <= 1e-12 * abs(expected)
        expected = transfer(system, s, system.l_y)
        assert abs(transfer(sparse_tableau, s, sparse_tableau.l_y) - expected) <= 1e-12 * abs(expected)

    # driving point, the tableau through a plain LU
    b_hat, y0 = driving_point(system)
    tableau_b_hat, tableau_y0 = driving_point(sparse_tableau)
    assert sparse_tableau.dc_solution is None
    assert abs(tableau_y0 - y0) < 1e-12
    for s in POINTS:
        expected = transfer(system, s, system.l_y, b_hat)
        obtained = transfer(sparse_tableau, s, sparse_tableau.l_y, tableau_b_hat)
        assert abs(obtained - expected) <= 1e-12 * abs(expected)


def test_tableau_of_a_lumped_net():
    circuit = Circuit(
        "lumped", "p", ["q"],
        capacitors=[Capacitor("C1", "p", None, 1.0), Capacitor("C2", "q", "p", 0.5),
                    Capacitor("C3", "q", None, 2.0)],
    )
    sparse_tableau = tableau(circuit)
    assert transfer(sparse_tableau, 0.4j, "q") == pytest.approx(1.0, rel=1e-14)
    assert transfer(sparse_tableau, 0.4j, sparse_tableau.l_y) == pytest.approx(3.0 * 0.4j, rel=1e-14)


# driving point


@pytest.mark.parametrize("s0", [0.0, 1.0])
def test_driving_point_against_direct_solves(s0):
    system = assemble(rc_tree())
    b_hat, y0 = driving_point(system)
    assert y0 == 0.0

    # C7 lies between two nodes of the net, so at DC it carries no charge
    if s0 == 0.0:
        assert transfer(system, 0.0, system.l_y, b_hat) == pytest.approx(18.0, rel=1e-13)
    for delta in [0.0, 0.05, 0.02j, -0.01 + 0.03j]:
        s = s0 + delta
        if s == 0:
            continue
        direct = (transfer(system, s, system.l_y) - transfer(system, 0.0, system.l_y)) / s
        assert transfer(system, s, system.l_y, b_hat) == pytest.approx(direct, rel=1e-11)


@pytest.mark.parametrize("make", [rc_tree, rl_mutual])
def test_exact_dc_solution_matches_lu(make):
    system = assemble(make())
    b_hat, y0 = driving_point(system)
    x0 = splu(system.G.tocsc()).solve(system.b)
    assert abs(system.l_y @ x0) < 1e-12
    np.testing.assert_allclose(b_hat, -(system.C @ x0), rtol=1e-12, atol=1e-12)
    assert system.dc_solution is not None


def test_driving_point_adds_back_a_dc_path():
    circuit = rc_tree()
    circuit.resistors.append(Resistor("Rleak", "s2", None, 4.0))
    system = assemble(circuit)
    b_hat, y0 = driving_point(system)
    assert system.dc_solution is None

    # d to s2 is 0.02 + 0.15 + 0.05 kOhm, then 4 kOhm to ground
    assert y0 == pytest.approx(1 / 4.22, rel=1e-13)
    for s in [0.05, 1.0, 1.0 + 0.02j]:
        direct = (transfer(system, s, system.l_y) - y0) / s
        assert transfer(system, s, system.l_y, b_hat) == pytest.approx(direct, rel=1e-11)


def test_solve_output_is_transfer_with_a_source():
    system = assemble(rc_tree())
    b_hat, _ = driving_point(system)
    s = 0.2 + 0.1j
    assert solve_output(system, s, b_hat, system.l_y) == transfer(system, s, system.l_y, b_hat)
    assert solve_output(system, s, system.b, system.outputs["s2"]) == transfer(system, s, "s2")


def test_transfer_takes_an_array():
    system = assemble(rc_section())
    points = np.array(POINTS)
    np.testing.assert_allclose(transfer(system, points, "s"), 1 / (1 + 6.0 * points), rtol=1e-13)


# faults


def test_floating_node_is_named():
    circuit = rc_tree()
    circuit.capacitors.append(Capacitor("C8", "n2", "island:7", 0.2))
    with pytest.raises(WeromError, match="island:7"):
        assemble(circuit)
    with pytest.raises(WeromError, match="island:7"):
        tableau(circuit)


def test_unconnected_sink_is_named():
    circuit = rc_tree()
    circuit.sinks.append("u9:A")
    with pytest.raises(WeromError, match="u9:A"):
        assemble(circuit)


def test_resistor_island_is_named():
    circuit = rc_tree()
    circuit.resistors.append(Resistor("R6", "far:1", "far:2", 0.1))
    with pytest.raises(WeromError, match="far:1, far:2"):
        assemble(circuit)


def test_loop_of_inductors_is_refused():
    circuit = rl_mutual()
    circuit.inductors.append(Inductor("L3", "s1", "a", 0.1))
    with pytest.raises(WeromError, match="L3"):
        assemble(circuit)


@pytest.mark.parametrize(
    "change, name",
    [
        (lambda circuit: setattr(circuit.resistors[0], "value", 0.0), "R1"),
        (lambda circuit: setattr(circuit.capacitors[0], "value", -1.0), "C1"),
        (lambda circuit: setattr(circuit.inductors[1], "value", float("nan")), "L2"),
        (lambda circuit: setattr(circuit.mutuals[0], "value", 0.49), "K1"),
        (lambda circuit: setattr(circuit.mutuals[0], "inductor2", "L9"), "L9"),
    ],
)
def test_bad_element_is_refused(change, name):
    circuit = rl_mutual()
    change(circuit)
    with pytest.raises(WeromError, match=name):
        assemble(circuit)


def test_mutual_just_below_unity_coupling_is_accepted():
    circuit = rl_mutual()
    circuit.mutuals[0].value = 0.4898979485566356 * (1 - 1e-9)
    assemble(circuit)


def test_singular_g_is_an_error_not_a_bare_lu_failure():
    circuit = rc_section()
    circuit.resistors.append(Resistor("Rleak", "s", None, 4.0))
    system = assemble(circuit)
    system.G = system.G * 0.0
    with pytest.raises(WeromError, match="net rc: G \\+ sC is singular at s = 0"):
        driving_point(system)


def test_unknown_sink_in_transfer():
    system = assemble(rc_section())
    with pytest.raises(WeromError, match="no sink u1:A"):
        transfer(system, 0.1j, "u1:A")

"""Faults found on nets werom had never seen, the second review's cases and the mutation survivors."""

import numpy as np
import pytest
import scipy.sparse as sparse

from helpers import DenseOperator, direct_response, rc_line, tridiagonal_with_poles
from werom import mna, moments, pade, partial_pade, reduce
from werom.circuit import Capacitor, Circuit, Inductor, Resistor
from werom.errors import SpefError, UpdateError
from werom.lanczos import LanczosResult, ShiftedOperator, pvl
from werom.spef import read_spef


def tree(branch_lengths, resistance=0.05, capacitance=2.0, driver_cap=0.0):
    """A driver pin with one line a branch, a sink at the end of each."""
    resistors, capacitors, sinks = [], [], []
    for branch, length in enumerate(branch_lengths):
        previous = "d"
        for position in range(1, length + 1):
            node = f"b{branch}_{position}"
            resistors.append(Resistor(f"R{branch}_{position}", previous, node, resistance * (1 + 0.1 * branch)))
            capacitors.append(Capacitor(f"C{branch}_{position}", node, None, capacitance))
            previous = node
        sinks.append(previous)
    if driver_cap:
        capacitors.append(Capacitor("Cd", "d", None, driver_cap))
    return Circuit("tree", "d", sinks, resistors, capacitors)


def full_transfer(circuit, sink, sigma):
    system = mna.assemble(circuit)
    return np.array([mna.transfer(system, point, sink) for point in np.atleast_1d(sigma)])


def model_values(function, sigma):
    return function.model(np.atleast_1d(sigma))


BAND = np.concatenate([[0.0], 1j * np.logspace(-4, 1, 12)])


# fault 1: a sink on its own branch at the driver pin

@pytest.mark.parametrize("order", [9, 12, 16])
def test_sink_on_a_long_branch_beside_others_reduces(order):
    circuit = tree([150, 11, 40])
    net = reduce.reduce_net(circuit, order)
    function = net.function(circuit.sinks[0])
    assert function.check.passed, function.check.failures
    exact = full_transfer(circuit, circuit.sinks[0], BAND)
    assert np.max(np.abs(model_values(function, BAND) - exact)) / np.max(np.abs(exact)) < 1e-6


def test_short_branch_model_holds_only_its_own_poles():
    circuit = tree([200, 11])
    function = reduce.reduce_net(circuit, 16).function(circuit.sinks[1])
    assert function.order <= 12
    assert function.end == "exact"
    exact = full_transfer(circuit, circuit.sinks[1], BAND)
    assert np.max(np.abs(model_values(function, BAND) - exact)) / np.max(np.abs(exact)) < 1e-10
    # the long branch's slow poles (about -1e-4/ps) must not appear
    assert np.min(np.abs(function.model.poles)) > 1e-3


def test_sink_on_the_driver_node_is_one():
    circuit = tree([5])
    circuit.sinks.append("d")
    net = reduce.reduce_net(circuit, 4)
    function = net.function("d")
    assert function.end == "lumped"
    assert function.model(np.array([0.0, 1j]))[1] == pytest.approx(1.0)


# review case V1: the order cap, at the cap and one past, RC and RLC, with a driver-node capacitance

def rlc_branch():
    return Circuit(
        "rlc", "d", ["n3"],
        resistors=[Resistor("R1", "d", "n1", 0.1), Resistor("R2", "n2", "n3", 0.2)],
        capacitors=[Capacitor("Cd", "d", None, 5.0), Capacitor("C1", "n1", None, 2.0), Capacitor("C3", "n3", None, 3.0)],
        inductors=[Inductor("L1", "n1", "n2", 0.5)],
    )


@pytest.mark.parametrize("make", [lambda: tree([3], driver_cap=2.0), rlc_branch])
def test_order_cap_and_one_past(make):
    circuit = make()
    cap = reduce.order_cap(circuit)
    system = mna.assemble(circuit)
    b_hat, _ = mna.driving_point(system)
    exact = np.array([mna.solve_output(system, point, b_hat, system.l_y) for point in BAND])
    models = []
    for order in (cap, cap + 1):
        function = reduce.reduce_net(circuit, order).function("Yhat")
        assert function.order <= cap
        # reaching the cap is no proof of exactness, so only the Exact test may say so
        assert function.end in ("full", "exact")
        assert np.max(np.abs(model_values(function, BAND) - exact)) / np.max(np.abs(exact)) < 1e-9
        assert function.model.direct > 0, "the driver-node capacitance must stay the direct term"
        models.append(function)
    assert models[0].order == models[1].order


def test_cap_counts_stored_unknowns():
    assert reduce.order_cap(tree([3], driver_cap=2.0)) == 4
    assert reduce.order_cap(rlc_branch()) == 4


def test_small_net_asked_past_its_size_gives_its_exact_model():
    circuit = tree([5, 1])
    net = reduce.reduce_net(circuit, 12)
    for function in net.functions:
        assert function.check.passed, (function.name, function.check.failures)
        assert not reduce.written_pole_gate(function)


# fault 3: the relations of a large line, at 1e-10 per pair

def line_circuit(nodes):
    resistors = [Resistor(f"R{i}", "d" if i == 0 else f"n{i}", f"n{i + 1}", 0.001) for i in range(nodes)]
    capacitors = [Capacitor(f"C{i}", f"n{i + 1}", None, 0.02) for i in range(nodes)]
    return Circuit("line", "d", [f"n{nodes}"], resistors, capacitors)


def test_ten_thousand_node_line_holds_its_relations():
    net = reduce.reduce_net(line_circuit(10000), 8)
    for function in net.functions:
        assert function.check.passed, function.check.failures
        for name in ("biorthogonality", "projection", "right recurrence", "left recurrence", "transpose probe"):
            assert function.check.relations[name] < 1e-10, (function.name, name, function.check.relations[name])


class SwappedTranspose(ShiftedOperator):
    """A^T applied with the multiply and the solve swapped: -(G + s0 C)^-T C^T w."""

    def apply_transpose(self, vector):
        return -self.factor.solve(self.C.T @ vector, trans=True)


def test_wrong_transpose_fails_part_one():
    G, C, b, c = rc_line(30)
    C = sparse.diags(np.linspace(0.5, 2.0, 30), format="csc")
    operator = SwappedTranspose(G, C, 0.0)
    result = pvl(operator, operator.solve(b), c, 6)
    check = moments.moment_check(operator, result)
    assert not check.passed
    assert any("is not the transpose" in failure for failure in check.failures)


def test_right_transpose_passes_the_probe():
    G, C, b, c = rc_line(30)
    operator = ShiftedOperator(G, sparse.diags(np.linspace(0.5, 2.0, 30), format="csc"), 0.0)
    assert moments.transpose_probe(operator, 30) < 1e-14


# fault 4: placement measured against the size of T

def test_placement_just_inside_and_past_the_limit():
    result = tridiagonal_with_poles([-1.0, -0.3, 0.2])
    T_hat = result.T.copy()
    update = partial_pade.partial_pade(T_hat, result.scale, 0.0)
    size = np.linalg.norm(update.T_hat, 2)
    original, target = update.moved_poles[0]
    placed = 1.0 / (target - 0.0)
    for shift, fails in ((0.5e-8, False), (1e-6, True)):
        wanted = 1.0 / (placed + shift * size)
        moves = [(original, wanted)]
        if fails:
            with pytest.raises(UpdateError, match="missed by"):
                partial_pade._check_placed(update.T_hat, moves, [], 0.0)
        else:
            partial_pade._check_placed(update.T_hat, moves, [], 0.0)


# fault 7: a silent error in the factorisation

def ill_scaled_net():
    resistors = [Resistor("Rbig", "d", "n1", 1e6)]
    values = [1e-6, 1e-3, 1.0, 1e3, 1e-6, 1e2]
    for position, value in enumerate(values, start=1):
        resistors.append(Resistor(f"R{position}", f"n{position}", f"n{position + 1}", value))
    capacitors = [Capacitor(f"C{position}", f"n{position}", None, 1.0) for position in range(1, len(values) + 2)]
    return Circuit("scaled", "d", ["n4", f"n{len(values) + 1}"], resistors, capacitors)


def test_ill_scaled_net_fails_with_its_node_and_condition():
    # the stored G itself gives H(0) = 1.00005 here, so no solver can do better
    with pytest.raises(Exception, match=r"net scaled: at node n1 .* KCL there holds only to .* \(condition of G about"):
        reduce.reduce_net(ill_scaled_net(), 6)


@pytest.mark.parametrize("ratio, fails", [(4e9, False), (5e9, True)])
def test_scaling_limit_on_both_sides(ratio, fails):
    circuit = Circuit("ratio", "d", ["n2"], [Resistor("R1", "d", "n1", 1.0), Resistor("R2", "n1", "n2", 1.0 / ratio)],
                      [Capacitor("C1", "n1", None, 1.0), Capacitor("C2", "n2", None, 1.0)])
    if fails:
        with pytest.raises(Exception, match="KCL there holds only"):
            mna.assemble(circuit)
    else:
        mna.assemble(circuit)


def test_sink_that_does_not_settle_at_one_on_the_stored_G_fails(monkeypatch):
    circuit = tree([6])
    exact = mna.transfer

    def off(system, s, which, source=None):
        value = exact(system, s, which, source)
        return value * (1 + 2e-6) if s == 0 and isinstance(which, str) else value

    monkeypatch.setattr(mna, "transfer", off)
    with pytest.raises(Exception, match=r"net tree: H\(0\) of \S+ is .* on the stored G, not 1 to .* \(condition of G about"):
        reduce.reduce_net(circuit, 4)


def test_settle_bound_rises_only_with_the_condition_of_G(monkeypatch):
    # 1e-9 is raised by 100 eps times the condition of G, as on trees of 1e5 nodes
    circuit = tree([6])
    exact = mna.transfer

    def off(system, s, which, source=None):
        value = exact(system, s, which, source)
        return value * (1 + 2e-9) if s == 0 and isinstance(which, str) else value

    monkeypatch.setattr(mna, "transfer", off)
    condition = mna.Factor(mna.assemble(circuit).G, "tree").condition()
    if 100 * np.finfo(float).eps * condition > 2e-9:
        reduce.reduce_net(circuit, 4)
    else:
        with pytest.raises(Exception, match="H\\(0\\)"):
            reduce.reduce_net(circuit, 4)


def test_start_vector_of_the_wrong_function_fails_its_anchor(monkeypatch):
    # the start vector taken from G + s0 C instead of G reduces (Y(s) - Y(s0))/(s - s0), not Yhat
    circuit = tree([9, 2])
    s0 = 0.1

    def shifted(system):
        factor = mna.Factor(system.G + s0 * system.C, system.name)
        x0 = factor.solve(system.b)
        return -(system.C @ x0), float(system.l_y @ mna.Factor(system.G, system.name).solve(system.b))

    monkeypatch.setattr(mna, "driving_point", shifted)
    with pytest.raises(Exception, match="Yhat starts from m0"):
        reduce.reduce_net(circuit, 5, s0=s0)


@pytest.mark.parametrize("s0", [0.0, 0.1])
def test_yhat_anchor_holds_on_a_good_net(s0):
    circuit = tree([9, 2], driver_cap=1.5)
    function = reduce.reduce_net(circuit, 5, s0=s0).function("Yhat")
    assert function.check.passed
    if s0 == 0:
        assert function.scale == pytest.approx(circuit.total_capacitance(), rel=1e-12)


def test_refinement_recovers_from_a_loose_factorisation(monkeypatch):
    system = mna.assemble(tree([6]))
    factor = mna.Factor(system.G, "loose")
    exact = factor.lu

    class Loose:
        def solve(self, vector, trans="N"):
            return exact.solve(vector, trans=trans) * (1 + 1e-6)

    monkeypatch.setattr(factor, "lu", Loose())
    solution = factor.solve(system.b)
    assert np.max(np.abs(system.G @ solution - system.b)) < 1e-13


def test_solve_that_cannot_converge_fails_with_the_net_named(monkeypatch):
    system = mna.assemble(tree([4]))
    factor = mna.Factor(system.G, "stubborn")
    monkeypatch.setattr(factor, "lu", type("Broken", (), {"solve": lambda self, vector, trans="N": np.zeros_like(vector)})())
    with pytest.raises(Exception, match="net stubborn: solves of G"):
        factor.solve(system.b)


# survivors of the mutation draw

def test_order_two_model_has_its_zero():
    T = np.array([[-1.0, 0.5], [2.0, -4.0]])
    assert pade.zeros_of(T, 0.0) == pytest.approx([-0.25])


def test_classify_on_its_bounds():
    assert pade.classify(complex(-3.0, 4.0), 0.6) == pade.STABLE
    assert pade.classify(complex(-2.999, 4.0), 0.6) == pade.MARGINAL
    assert pade.classify(complex(0.0, 4.0), 0.6) == pade.UNSTABLE


def test_pair_up_on_its_bounds():
    real, pairs = partial_pade._pair_up([complex(1.0, 1e-12)])
    assert real == [1.0] and pairs == []
    real, pairs = partial_pade._pair_up([complex(0.0, 1.0), complex(1e-8, -1.0)])
    assert real == [] and pairs == [1j]
    with pytest.raises(UpdateError, match="no conjugate partner"):
        partial_pade._pair_up([complex(0.0, 1.0), complex(1.1e-8, -1.0)])


def test_pole_between_marginal_and_gate_moves_only_on_request():
    pole = complex(-0.75e-4, 1.0)
    result = tridiagonal_with_poles([-1.0, pole])
    assert not partial_pade.partial_pade(result.T, result.scale, 0.0).moved_poles
    assert partial_pade.partial_pade(result.T, result.scale, 0.0, move_marginal=True).moved_poles


def test_zero_subdiagonal_of_T_is_reduced():
    T = np.array([[-1.0, 0.5, 0.0], [0.3, -2.0, 0.4], [0.0, 0.0, -3.0]])
    check = moments.MomentCheck(passed=False)
    moments.check_structure(T, T, 0, check)
    assert "T is reduced at column 2" in check.failures


@pytest.mark.parametrize("offset, fails", [(1e-10, False), (1.1e-10, True)])
def test_biorthogonality_on_its_bound(offset, fails):
    V = np.eye(2)
    W = np.array([[1.0, offset], [0.0, 1.0]])
    result = LanczosResult(T=np.array([[-1.0, 0.0], [0.0, -2.0]]), scale=1.0, V=V, W=W, r=V[:, 0], l=W[:, 0],
                           s0=0.0, order_asked=2, end="full")
    check = moments.MomentCheck(passed=False)
    moments.check_relations(DenseOperator(np.diag([-1.0, -2.0])), result, check)
    assert any("W^T V is not diagonal" in failure for failure in check.failures) == fails


def test_conn_line_ending_in_a_bare_load_is_a_spef_error(tmp_path):
    text = (CASE_HEADER + "*D_NET n1 1\n*CONN\n*I u1:A I *L\n*I u2:Y O\n*CAP\n1 u1:A 1\n*RES\n1 u2:Y u1:A 1\n*END\n")
    path = tmp_path / "bare_load.spef"
    path.write_text(text)
    with pytest.raises(SpefError, match=r"bare_load.spef:\d+: \*L without its value"):
        read_spef(path)


CASE_HEADER = (
    '*SPEF "IEEE 1481-1998"\n*DESIGN "t"\n*DATE "x"\n*VENDOR "x"\n*PROGRAM "x"\n*VERSION "1"\n'
    '*DESIGN_FLOW "x"\n*DIVIDER /\n*DELIMITER :\n*BUS_DELIMITER [ ]\n'
    "*T_UNIT 1 PS\n*C_UNIT 1 FF\n*R_UNIT 1 KOHM\n*L_UNIT 1 NH\n"
)


def test_symmetric_two_sink_tree_reaches_its_exact_end_at_positive_s0():
    circuit = Circuit(
        "pair", "d", ["a", "b"],
        resistors=[Resistor("R0", "d", "m", 1.0), Resistor("Ra", "m", "a", 1.0), Resistor("Rb", "m", "b", 1.0)],
        capacitors=[Capacitor("Cm", "m", None, 1.0), Capacitor("Ca", "a", None, 1.0), Capacitor("Cb", "b", None, 1.0)],
    )
    net = reduce.reduce_net(circuit, 5, s0=0.5)
    for sink in ("a", "b"):
        function = net.function(sink)
        exact = full_transfer(circuit, sink, BAND)
        assert np.max(np.abs(model_values(function, BAND) - exact)) < 1e-9


def test_plain_process_without_rebiorthogonalisation_matches_the_line():
    G, C, b, c = rc_line(12)
    operator = ShiftedOperator(G, C, 0.0)
    result = pvl(operator, operator.solve(b), c, 5, rebiorthogonalise=False)
    sigma = 1j * np.logspace(-3, -1, 5)
    model = pade.pade_model(result.T, result.scale, 0.0)(sigma)
    exact = direct_response(G, C, b, c, sigma)
    assert np.max(np.abs(model - exact)) / np.max(np.abs(exact)) < 1e-6


def test_update_that_moves_nothing_fails_for_a_far_unstable_pole(monkeypatch):
    # a target far from s0 has a tiny eigenvalue, so placement alone could pass an update of x = 0
    result = tridiagonal_with_poles([-1.0, -0.5, 4.9e8])
    monkeypatch.setattr(partial_pade, "update_vector", lambda T, poles, zeros: (np.zeros(T.shape[0]), 1.0))
    with pytest.raises(UpdateError):
        partial_pade.partial_pade(result.T, result.scale, 0.0)


def test_far_unstable_pole_is_moved_into_the_stable_class():
    result = tridiagonal_with_poles([-1.0, -0.5, 4.9e8])
    update = partial_pade.partial_pade(result.T, result.scale, 0.0)
    assert update.moved_poles
    assert all(pole.real <= -pade.DELTA * abs(pole) / 2 for pole in update.model.poles)

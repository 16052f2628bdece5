"""The text report and models.json of reduced nets."""

import json

import numpy as np
import pytest

from werom import report
from werom.circuit import Capacitor, Circuit, Resistor
from werom.cli import main
from werom.errors import WeromError
from werom.moments import MomentCheck
from werom.pade import pade_model
from werom.reduce import FunctionModel, NetModel, reduce_net

# two-segment RC ladder: driver -R1- middle -R2- far, C1 at the middle node and C2 at the far one
R1, R2 = 0.2, 0.5  # kOhm
C1, C2 = 4.0, 6.0  # fF

# worked by hand: R1 sees every capacitor behind it, R2 only C2
FAR_PS = R1 * (C1 + C2) + R2 * C2  # 0.2 * 10 + 0.5 * 6 = 5.0 ps
MIDDLE_PS = R1 * (C1 + C2)  # 2.0 ps

LADDER_SPEF = """\
*SPEF "ieee 1481-1999"
*DESIGN "ladder"
*DATE "case file"
*VENDOR "werom"
*PROGRAM "hand written"
*VERSION "1.0"
*DESIGN_FLOW "NETLIST_TYPE_VERILOG"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 PS
*C_UNIT 1 FF
*R_UNIT 1 KOHM
*L_UNIT 1 NH

*D_NET ladder 8.0

*CONN
*I u0:Y O *D sg13g2_inv_4
*I u1:A I *D sg13g2_inv_1
*I u2:A I *D sg13g2_inv_1

*CAP
1 u1:A 3.0
2 u2:A 5.0

*RES
1 u0:Y u1:A 0.2
2 u1:A u2:A 0.5

*END
"""


def ladder():
    return Circuit(
        name="ladder", driver="u0:Y", sinks=["u1:A", "u2:A"],
        resistors=[Resistor("R1", "u0:Y", "u1:A", R1), Resistor("R2", "u1:A", "u2:A", R2)],
        capacitors=[Capacitor("C1", "u1:A", None, C1), Capacitor("C2", "u2:A", None, C2)],
    )


def elmore_from_matrix(function):
    """-dH/ds at s = 0 from T_hat: H(s) = scale e1^T (I - (s - s0) T)^-1 e1."""
    T = np.asarray(function.T_hat)
    inverse = np.linalg.inv(np.eye(T.shape[0]) + function.s0 * T)
    return -function.scale * (inverse @ T @ inverse)[0, 0]


# Elmore delay

def test_hand_numbers():
    assert FAR_PS == pytest.approx(5.0)
    assert MIDDLE_PS == pytest.approx(2.0)


@pytest.mark.parametrize("s0", [0.0, 0.05, 0.4])
def test_elmore_of_the_ladder_by_hand(s0):
    net = reduce_net(ladder(), 8, s0)
    for sink, expected in (("u2:A", FAR_PS), ("u1:A", MIDDLE_PS)):
        function = net.function(sink)
        # tight enough to catch a factor of two, or R2 charged with C1 as well (7 ps)
        assert report.elmore_delay(function.model) == pytest.approx(expected, rel=1e-9)
        assert elmore_from_matrix(function) == pytest.approx(expected, rel=1e-9)


def test_elmore_in_models_json_and_report(tmp_path):
    spef = tmp_path / "ladder.spef"
    spef.write_text(LADDER_SPEF)
    # 1 fF of pin on 3 and 5 fF of wire gives C1 and C2
    assert main(["run", str(spef), "--pin-cap", "sg13g2_inv_1/A=1", "--jobs", "1", "--out", str(tmp_path / "out")]) == 0
    net, = json.loads((tmp_path / "out" / "models.json").read_text())["nets"]
    elmore = {function["name"]: function.get("elmore_ps") for function in net["functions"]}
    assert elmore["u2:A"] == pytest.approx(FAR_PS, rel=1e-9)
    assert elmore["u1:A"] == pytest.approx(MIDDLE_PS, rel=1e-9)
    assert elmore["Yhat"] is None
    assert net["total_capacitance_fF"] == pytest.approx(C1 + C2)

    rows = [line.split() for line in (tmp_path / "out" / "report.txt").read_text().splitlines() if line.startswith("ladder ")]
    header = "net function order end kept compared Elmore ps".split()
    columns = {row[1]: row for row in rows if len(row) > 5}
    assert columns["u2:A"][header.index("Elmore")] == "5.000"
    assert columns["u1:A"][header.index("Elmore")] == "2.000"


def test_elmore_ignores_the_direct_term():
    T = np.array([[-2.0, 1.0], [0.5, -3.0]])
    model = pade_model(T, 1.0, 0.0)
    with_direct = pade_model(T, 1.0, 0.0)
    with_direct.direct = 7.0
    assert report.elmore_delay(with_direct) == report.elmore_delay(model)


# wording

def check(kept, last):
    return MomentCheck(passed=True, kept=kept, compared=[{"j": j, "exact": 1.0, "model": 1.0, "error": 0.0} for j in range(last + 1)])


def test_kept_and_compared_are_told_apart():
    assert report.moments_text(check(16, 1)) == "kept 16, compared m0..m1"
    assert report.moments_text(check(14, 4)) == "kept 14, compared m0..m4"
    assert report.moments_text(check(2, 0)) == "kept 2, compared m0"
    assert report.moments_text(None) == "no moment check (lumped)"


def test_report_of_the_ladder(tmp_path):
    net = reduce_net(ladder(), 8)
    run = {"id": "test", "command": "werom run ladder.spef", "input": {"path": "ladder.spef", "size_bytes": 1, "modified": "now"}}
    text = report.text_report([net], [], run, order=8, s0=0.0)
    far = net.function("u2:A")
    assert f"  u2:A: order {far.order} of 8, {far.end}, kept {far.check.kept}, compared {report.compared_text(far.check)}" in text
    assert all(len(line) <= 120 for line in text.splitlines())


def test_conjugate_pairs():
    assert report.pole_text(complex(-0.05, 0.25)) == "-0.05 +/- 0.25i"
    assert report.pole_text(complex(-0.05, -0.25)) == "-0.05 +/- 0.25i"
    assert report.pole_text(-0.0123) == "-0.0123"
    assert report.frequency_ghz(0.1) == pytest.approx(15.915, abs=1e-3)

    moves = [(complex(0.01, 0.3), complex(-0.01, 0.3)), (complex(0.01, -0.3), complex(-0.01, -0.3)), (0.2, -0.2)]
    lines = report._move_lines("pole", moves)
    assert lines == [
        "    moved pole 0.01 +/- 0.3i/ps (47.77 GHz) to -0.01 +/- 0.3i/ps",
        "    moved pole 0.2/ps (31.83 GHz) to -0.2/ps",
    ]


# models.json

def function_with(values):
    T = np.array([[-1.0]])
    model = pade_model(T, 1.0, 0.0)
    model.residues = np.array(values, dtype=complex)
    return FunctionModel(name="u1:A", kind="transfer", order_asked=1, order=1, end="full", s0=0.0, scale=1.0,
                         T=T, T_hat=T, model=model)


@pytest.mark.parametrize("value", [np.nan, np.inf, -np.inf])
def test_nonfinite_value_is_refused_with_net_and_field(value):
    net = NetModel(name="n1", driver="u0:Y", sinks=["u1:A"], lumped=False, total_capacitance=1.0,
                   functions=[function_with([value])])
    run = {"id": "test", "command": "werom run", "input": {"path": "x.spef"}}
    fields = [(function, path) for function, path, _ in report.nonfinite_fields(report.net_record(net))]
    assert fields == [("u1:A", "residues[0][0]"), ("u1:A", "elmore_ps")]
    with pytest.raises(WeromError, match=r"^net n1, function u1:A: models.json cannot hold residues\[0\]\[0\] = "):
        report.json_document([net], [], run)

    net.functions = [function_with([1.0])]
    net.total_capacitance = value
    fields = [(function, path) for function, path, _ in report.nonfinite_fields(report.net_record(net))]
    assert fields == [(None, "total_capacitance_fF")]
    with pytest.raises(WeromError, match=r"^net n1: models.json cannot hold total_capacitance_fF"):
        report.json_document([net], [], run)


def test_units_in_the_header(tmp_path):
    spef = tmp_path / "ladder.spef"
    spef.write_text(LADDER_SPEF)
    out = tmp_path / "out"
    assert main(["run", str(spef), "--pin-cap", "sg13g2_inv_1/A=1", "--jobs", "1", "--out", str(out)]) == 0
    document = json.loads((out / "models.json").read_text())
    units = document["units"]
    named = {name.strip() for key in units for name in key.split(",")}
    for name in ("residues", "direct", "scale", "poles_per_ps", "zeros_per_ps", "elmore_ps", "total_capacitance_fF",
                 "receivers.capacitance_fF", "conductance_mS", "T", "T_hat"):
        assert name in named, name
    assert units["residues"] == "1/ps for a sink's H, fF/ps for Yhat"
    assert units["direct"] == "1 for a sink's H, fF for Yhat"

    # every number of a written function is in one of the named fields
    function = document["nets"][0]["functions"][1]
    numbers = {key for key, value in function.items() if isinstance(value, (float, list)) and key not in ("pole_classes",)}
    assert numbers <= named | {"moved_poles", "moved_zeros"}

    text = (out / "report.txt").read_text()
    head = text[: text.index("\nNets\n")]
    assert "Capacitance is in fF and time in ps." in head
    assert "Poles and zeros are in 1/ps, that is rad/ps, each with its frequency" in head
    assert "|p|/2pi in GHz" in head
    assert text.count("rad/ps") == 1

"""Reader of our SPICE-subset case files."""

import re

import numpy as np
import pytest

from werom import mna
from werom.errors import WeromError
from werom.netlist import NetlistError, parse_value, read_netlist

HEAD = """\
* hand-written case
* werom: driver in
* werom: sinks out
"""


def write(tmp_path, text, name="case.sp"):
    path = tmp_path / name
    path.write_text(text)
    return path


@pytest.mark.parametrize(
    "text, value",
    [
        ("3", 3.0),
        ("-2.5", -2.5),
        (".5", 0.5),
        ("1e3", 1e3),
        ("2.5E-2", 2.5e-2),
        ("1f", 1e-15),
        ("2p", 2e-12),
        ("3n", 3e-9),
        ("4u", 4e-6),
        ("5m", 5e-3),
        ("6k", 6e3),
        ("7meg", 7e6),
        ("8g", 8e9),
        ("9t", 9e12),
        ("4.7K", 4.7e3),
        ("1MEG", 1e6),
        ("1Meg", 1e6),
        ("2.2N", 2.2e-9),
        ("1e-3k", 1.0),
        # SPICE reads M as milli, never mega
        ("1M", 1e-3),
    ],
)
def test_every_suffix(text, value):
    assert parse_value(text) == pytest.approx(value, rel=1e-15)


@pytest.mark.parametrize("text", ["", "k", "1x", "1pF", "10ohm", "1mil", "1..2", "1e", "--1", "nan", "inf", "1 k"])
def test_bad_numbers(text):
    with pytest.raises(ValueError):
        parse_value(text)


def test_units_are_converted_at_the_edge(tmp_path):
    circuit, case = read_netlist(write(tmp_path, HEAD + """\
* werom: s0 6.283e-3
* werom: order 12
* werom: band 0 3.1416e-2
R1 in a 4.7k
Rwire a b 250m
L1 b c 2.5n
L2 c out 400p
C1 out 0 20f
C2 0 c 1.5p
C3 a c 0.1p
K1 L1 L2 0.5
.end
"""))
    resistors = {element.name: element for element in circuit.resistors}
    assert resistors["r1"].value == pytest.approx(4.7)
    assert resistors["rwire"].value == pytest.approx(0.25e-3)

    inductors = {element.name: element for element in circuit.inductors}
    assert inductors["l1"].value == pytest.approx(2.5)
    assert inductors["l2"].value == pytest.approx(0.4)

    capacitors = {element.name: element for element in circuit.capacitors}
    assert (capacitors["c1"].node1, capacitors["c1"].node2) == ("out", None)
    assert capacitors["c1"].value == pytest.approx(20.0)
    # a grounded first node is swapped, so node2 None stays the mark of ground
    assert (capacitors["c2"].node1, capacitors["c2"].node2) == ("c", None)
    assert capacitors["c2"].value == pytest.approx(1500.0)
    assert (capacitors["c3"].node1, capacitors["c3"].node2) == ("a", "c")

    # M = 0.5 sqrt(2.5 nH * 0.4 nH) = 0.5 nH
    (mutual,) = circuit.mutuals
    assert (mutual.name, mutual.inductor1, mutual.inductor2) == ("k1", "l1", "l2")
    assert mutual.value == pytest.approx(0.5)

    assert (circuit.name, circuit.driver, circuit.sinks) == ("case", "in", ["out"])
    assert case.s0 == pytest.approx(6.283e-3)
    assert case.order == 12
    assert case.band == pytest.approx((0.0, 3.1416e-2))


def test_names_and_ground_fold_like_spice(tmp_path):
    circuit, case = read_netlist(write(tmp_path, """\
* upper case
* werom: driver IN
* werom: sinks Out
RSRC In N1 1K
LX n1 OUT 1N
CX out GND 1P
.END
"""))
    assert case.driver == "in"
    assert case.sinks == ["out"]
    assert circuit.resistors[0].name == "rsrc"
    assert (circuit.inductors[0].node1, circuit.inductors[0].node2) == ("n1", "out")
    assert circuit.capacitors[0].node2 is None


def test_defaults_and_what_follows_the_end(tmp_path):
    _, case = read_netlist(write(tmp_path, HEAD + "R1 in out 1k\nC1 out 0 1f\n.end\nthis is never read\n"))
    assert (case.s0, case.order, case.band) == (0.0, 8, None)


def test_series_rlc_against_its_formula(tmp_path):
    # H = 1 / (1 + sRC + s^2 LC), with 1 kOhm, 1 nH and 1 pF in ps
    circuit, _ = read_netlist(write(tmp_path, HEAD + "R1 in a 1k\nL1 a out 1n\nC1 out 0 1p\n.end\n"))
    system = mna.assemble(circuit)
    s = np.array([1e-4j, 0.003 + 0.02j, 0.05j])
    assert mna.transfer(system, s, "out") == pytest.approx(1.0 / (1.0 + 1000.0 * s + 1000.0 * s**2), rel=1e-12)


def test_coupled_pair_against_its_branch_equations(tmp_path):
    circuit, _ = read_netlist(write(tmp_path, HEAD + """\
Rsrc in a 1k
L1 a 0 4n
L2 a out 9n
Rload out 0 1k
K12 L1 L2 0.5
.end
"""))
    system = mna.assemble(circuit)

    # unknowns V_a, V_out, i1, i2 with M = 0.5 sqrt(4 * 9) = 3 nH, dots at node a
    mutual = 3.0
    for s in (0.01j, 0.2 + 0.3j):
        equations = np.array([
            [1.0, 0.0, 1.0, 1.0],
            [1.0, 0.0, -4.0 * s, -mutual * s],
            [1.0, -1.0, -mutual * s, -9.0 * s],
            [0.0, 1.0, 0.0, -1.0],
        ])
        solution = np.linalg.solve(equations, np.array([1.0, 0.0, 0.0, 0.0]))
        assert mna.transfer(system, s, "out") == pytest.approx(solution[1], rel=1e-12)


GARBLED = [
    ("title", "R1 in out 1k\n* werom: driver in\n* werom: sinks out\n.end\n", 1, "title"),
    ("unknown letter", HEAD + "R1 in out 1k\nV1 in 0 1\n.end\n", 5, "unknown element 'v1'"),
    ("subcircuit", HEAD + "R1 in out 1k\nX1 in out inv\n.end\n", 5, "unknown element"),
    ("continuation", HEAD + "R1 in out 1k\n+ 2k\n.end\n", 5, "continuation lines"),
    ("control line", HEAD + "R1 in out 1k\n.tran 1p 1n\n.end\n", 5, "control line .tran"),
    ("too few fields", HEAD + "R1 in out\n.end\n", 4, "got 2 fields"),
    ("too many fields", HEAD + "R1 in out 1k 2k\n.end\n", 4, "got 4 fields"),
    ("coupling fields", HEAD + "L1 in out 1n\nL2 out 0 1n\nK1 L1 L2\n.end\n", 6, "got 2 fields"),
    ("bad number", HEAD + "R1 in out 1x\n.end\n", 4, "bad number '1x'"),
    ("unit letters", HEAD + "C1 in out 1pF\n.end\n", 4, "bad number '1pf'"),
    ("zero value", HEAD + "R1 in out 0\n.end\n", 4, "positive"),
    ("negative value", HEAD + "L1 in out -1n\n.end\n", 4, "positive"),
    ("same node twice", HEAD + "R1 in out 1k\nC1 out out 1f\n.end\n", 5, "both ends"),
    ("unknown inductor", HEAD + "L1 in out 1n\nK1 L1 L9 0.3\nC1 out 0 1f\n.end\n", 5, "l9, which is no inductor"),
    ("coupling of one", HEAD + "L1 in out 1n\nK1 L1 L9 1\n.end\n", 5, "strictly between 0 and 1"),
    ("coupling over one", HEAD + "L1 in out 1n\nL2 out 0 1n\nK1 L1 L2 -1.5\n.end\n", 6, "coupling factor -1.5"),
    ("coupling of zero", HEAD + "L1 in out 1n\nL2 out 0 1n\nK1 L1 L2 0\n.end\n", 6, "coupling factor 0"),
    ("self coupling", HEAD + "L1 in out 1n\nK1 L1 l1 0.2\n.end\n", 5, "with itself"),
    ("pair coupled twice", HEAD + "L1 in out 1n\nL2 out 0 1n\nK1 L1 L2 0.2\nK2 L2 L1 0.3\n.end\n", 7, "again"),
    ("duplicate name", HEAD + "R1 in out 1k\nr1 out 0 1k\n.end\n", 5, "r1 is already defined at line 4"),
    ("loose sink", HEAD.replace("sinks out", "sinks out n9") + "R1 in out 1k\n.end\n", 3, "n9 of the sinks directive is not connected"),
    ("loose driver", HEAD.replace("driver in", "driver drv") + "R1 in out 1k\n.end\n", 2, "drv of the driver directive"),
    ("no driver", "* no driver\n* werom: sinks out\nR1 in out 1k\n.end\n", 4, "no '* werom: driver' directive"),
    ("no sinks", "* no sinks\n* werom: driver in\nR1 in out 1k\n.end\n", 4, "no '* werom: sinks' directive"),
    ("ground driver", "* gnd\n* werom: driver gnd\n* werom: sinks out\nR1 in out 1k\n.end\n", 2, "ground"),
    ("sink is the driver", "* same\n* werom: driver in\n* werom: sinks out in\nR1 in out 1k\n.end\n", 3, "also a sink"),
    ("directive twice", HEAD + "* werom: driver out\nR1 in out 1k\n.end\n", 4, "given again"),
    ("unknown directive", HEAD + "* werom: corner typ\nR1 in out 1k\n.end\n", 4, "unknown werom directive 'corner'"),
    ("fractional order", HEAD + "* werom: order 6.5\nR1 in out 1k\n.end\n", 4, "whole number"),
    ("zero order", HEAD + "* werom: order 0\nR1 in out 1k\n.end\n", 4, "whole number"),
    ("bad s0", HEAD + "* werom: s0 fast\nR1 in out 1k\n.end\n", 4, "s0: bad number"),
    ("negative s0", HEAD + "* werom: s0 -1e-3\nR1 in out 1k\n.end\n", 4, "negative"),
    ("backward band", HEAD + "* werom: band 0.03 0.001\nR1 in out 1k\n.end\n", 4, "upwards"),
    ("no end", HEAD + "R1 in out 1k\nC1 out 0 1f\n", 5, "no .end"),
]


@pytest.mark.parametrize("text, line, message", [case[1:] for case in GARBLED], ids=[case[0] for case in GARBLED])
def test_garbled_files_fail_with_file_and_line(tmp_path, text, line, message):
    path = write(tmp_path, text)
    with pytest.raises(NetlistError, match=re.escape(message)) as caught:
        read_netlist(path)
    assert caught.value.line == line
    assert str(caught.value).startswith(f"{path}:{line}: ")


def test_unreadable_files(tmp_path):
    with pytest.raises(WeromError, match="cannot read"):
        read_netlist(tmp_path / "absent.sp")
    path = tmp_path / "latin.sp"
    path.write_bytes("* title\nR1 in out 1\xb5k\n".encode("latin-1"))
    with pytest.raises(WeromError, match="UTF-8"):
        read_netlist(path)


@pytest.mark.xfail(strict=True, raises=WeromError, reason="werom.mna refuses a node whose only DC path to the driver runs through ground, although G is regular")
def test_node_grounded_through_a_resistor(tmp_path):
    # out reaches ground through Rload and the driver only through C1
    circuit, _ = read_netlist(write(tmp_path, HEAD + "Rsrc in a 1k\nC1 a out 1p\nRload out 0 1k\nC2 a 0 1p\n.end\n"))
    system = mna.assemble(circuit)

    # C1 and Rload divide V_a, and Rsrc divides V_in against C2 and that branch
    s = 0.01j
    branch = 1000.0 * s / (1.0 + 1000.0 * s)
    voltage_a = 1.0 / (1.0 + 1.0 * (1000.0 * s + branch))
    assert mna.transfer(system, s, "out") == pytest.approx(voltage_a * 1000.0 * s / (1.0 + 1000.0 * s), rel=1e-12)

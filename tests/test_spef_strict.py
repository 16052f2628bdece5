from pathlib import Path

import pytest

from werom.errors import SpefError
from werom.spef import _read, read_spef

CASES = Path(__file__).parent / "cases"
REFUSED = CASES / "spef_refused"
GCD = Path(__file__).parent / "fixtures" / "gcd" / "gcd.spef"

# file, a fragment of the line at fault, and the message
REFUSED_CASES = {
    "coupling_to_own_node.spef": ("2 w:1 w:9 1.0", "node w:9 of net w is on no resistor or inductor"),
    "port_not_in_ports.spef": ("*P in_b I", r"port in_b is not in \*PORTS"),
    "internal_nodes_without_resistors.spef": ("2 w:1 0.5", "net w has internal node w:1 but no resistor"),
    "resistor_to_other_net.spef": ("3 a:1 b:1 0.1", "resistor 3 ends on b:1, which is not a pin or node of net a"),
    "nul_in_name.spef": ("*I u2:A\0 I", "control character U[+]0000"),
    "infinite_unit.spef": ("*C_UNIT 1e400 FF", "number 1e400 is out of range"),
    "capacitor_on_one_node.spef": ("2 w:1 w:1 1.0", r"\*CAP entry 2 has both ends on w:1"),
}

HEADER = """\
*SPEF "ieee 1481-1999"
*DESIGN "strict"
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
"""

PORTS = """
*PORTS
in_a I
out_y O
"""

# a port net with an inductor and a net of instance pins coupled to it
NETS = """
*D_NET in_a 3.0

*CONN
*P in_a I *C 0.0 4.5
*I u1:A I *L 1.5 *D sg13g2_inv_1

*CAP
1 in_a:1 1.0
2 in_a:2 1.5
3 in_a:2 w:1 0.5

*RES
1 in_a in_a:1 0.05
2 in_a:2 u1:A 0.02

*INDUC
1 in_a:1 in_a:2 0.4

*END

*D_NET w 2.5

*CONN
*I u1:Y O *D sg13g2_inv_1
*P out_y O

*CAP
1 w:1 2.0
2 w:1 in_a:2 0.5

*RES
1 u1:Y w:1 0.1
2 w:1 out_y 0.1

*END
"""

TEXT = HEADER + PORTS + NETS


def write(tmp_path, text, name="net.spef"):
    path = tmp_path / name
    path.write_bytes(text.encode())
    return path


def edit(text, old, new):
    assert text.count(old) == 1, old
    return text.replace(old, new)


def line_of(text, fragment):
    lines = [number for number, line in enumerate(text.splitlines(), 1) if fragment in line]
    assert len(lines) == 1, fragment
    return lines[0]


def expect_error(path, line, message):
    """Both readers refuse path at line with message."""
    for bulk in (True, False):
        with pytest.raises(SpefError, match=message) as error:
            _read(path, bulk)
        assert error.value.path == str(path)
        assert error.value.line == line
        assert str(error.value).startswith(f"{path}:{line}: ")


def test_base_text_reads(tmp_path):
    spef = read_spef(write(tmp_path, TEXT))
    assert spef.net_count == 2
    assert spef.nets["w"].capacitors[1].coupled
    assert spef.nets["in_a"].capacitors[2].coupled
    assert [inductor.value for inductor in spef.nets["in_a"].inductors] == [0.4]


# the committed cases


def test_every_case_is_listed():
    assert sorted(path.name for path in REFUSED.glob("*.spef")) == sorted(REFUSED_CASES)


@pytest.mark.parametrize("name", sorted(REFUSED_CASES))
def test_refused_case(name):
    path = REFUSED / name
    text = path.read_bytes().decode()
    assert text.startswith("// ")
    fragment, message = REFUSED_CASES[name]
    expect_error(path, line_of(text, fragment), message)


# coupling capacitors


def test_coupling_to_a_pin_of_another_net(tmp_path):
    text = edit(TEXT, "2 w:1 in_a:2 0.5", "2 w:1 u9:B 0.5")
    assert read_spef(write(tmp_path, text)).nets["w"].capacitors[1].coupled


def test_coupling_to_a_net_by_its_name(tmp_path):
    text = edit(TEXT, "2 w:1 in_a:2 0.5", "2 in_a w:1 0.5")
    capacitor = read_spef(write(tmp_path, text)).nets["w"].capacitors[1]
    assert (capacitor.node1, capacitor.node2, capacitor.coupled) == ("w:1", "in_a", True)


def test_coupling_from_an_unwired_node_of_this_net(tmp_path):
    text = edit(TEXT, "2 w:1 in_a:2 0.5", "2 w:7 in_a:2 0.5")
    path = write(tmp_path, text)
    expect_error(path, line_of(text, "2 w:7"), "node w:7 of net w is on no resistor")


# wires


@pytest.mark.parametrize(
    "old, new, fragment, message",
    [
        ("2 w:1 out_y 0.1", "2 w:1 out_y 0.1\n3 w:1 nowhere 0.2", "3 w:1 nowhere", "resistor 3 ends on nowhere"),
        ("2 w:1 out_y 0.1", "2 w:1 out_y 0.1\n3 w:1 u1:A 0.2", "3 w:1 u1:A", "resistor 3 ends on u1:A"),
        ("1 in_a:1 in_a:2 0.4", "1 in_a:1 w:1 0.4", "1 in_a:1 w:1", "inductor 1 ends on w:1"),
    ],
)
def test_wire_off_the_net(tmp_path, old, new, fragment, message):
    text = edit(TEXT, old, new)
    expect_error(write(tmp_path, text), line_of(text, fragment), message)


def test_resistor_between_two_internal_nodes_of_its_own(tmp_path):
    text = edit(TEXT, "2 w:1 out_y 0.1", "2 w:1 w:2 0.1\n3 w:2 out_y 0.1")
    assert len(read_spef(write(tmp_path, text)).nets["w"].resistors) == 3


def test_lumped_net_of_pins_reads(tmp_path):
    text = edit(TEXT, "1 w:1 2.0\n2 w:1 in_a:2 0.5", "1 u1:Y 2.0\n2 out_y in_a:2 0.5")
    text = edit(text, "*RES\n1 u1:Y w:1 0.1\n2 w:1 out_y 0.1\n", "")
    text = edit(text, "3 in_a:2 w:1 0.5", "3 in_a:2 out_y 0.5")
    assert read_spef(write(tmp_path, text)).nets["w"].is_lumped()


# ports


def test_port_needs_no_ports_section_when_there_is_none(tmp_path):
    spef = read_spef(write(tmp_path, HEADER + NETS))
    assert spef.ports == {}
    assert spef.nets["in_a"].driver.name == "in_a"


def test_empty_ports_section_refuses_every_port(tmp_path):
    text = HEADER + "\n*PORTS\n" + NETS
    expect_error(write(tmp_path, text), line_of(text, "*P in_a"), r"port in_a is not in \*PORTS")


# characters and numbers


@pytest.mark.parametrize("character", ["\x01", "\x1f", "\x7f", "\x85", "\x0c", "\x0b"])
def test_control_character(tmp_path, character):
    text = edit(TEXT, "*I u1:Y O", f"*I u1:Y{character} O")
    expect_error(write(tmp_path, text), line_of(text, "*I u1:Y"), "control character")


def test_tabs_and_crlf_read(tmp_path):
    text = TEXT.replace("1 w:1 2.0", "1\tw:1\t2.0").replace("\n", "\r\n")
    assert read_spef(write(tmp_path, text)).nets["w"].capacitors[0].value == 2.0


@pytest.mark.parametrize(
    "old, new, fragment",
    [
        ("*D_NET w 2.5", "*D_NET w 1e400", "*D_NET w"),
        ("1 w:1 2.0", "1 w:1 1e400", "1 w:1 1e400"),
        ("1 u1:Y w:1 0.1", "1 u1:Y w:1 1e400", "1 u1:Y w:1"),
        ("1 in_a:1 in_a:2 0.4", "1 in_a:1 in_a:2 1e400", "1 in_a:1 in_a:2"),
        ("*P in_a I *C 0.0 4.5", "*P in_a I *C 0.0 -1e999", "*P in_a I"),
        ("*L 1.5", "*L 2e308", "*L 2e308"),
        ("*R_UNIT 1 KOHM", "*R_UNIT 1e309 KOHM", "*R_UNIT"),
    ],
)
def test_number_out_of_range(tmp_path, old, new, fragment):
    text = edit(TEXT, old, new)
    expect_error(write(tmp_path, text), line_of(text, fragment), "out of range")


def test_value_that_overflows_in_its_unit(tmp_path):
    text = edit(TEXT, "*C_UNIT 1 FF", "*C_UNIT 1 PF")
    text = edit(text, "1 w:1 2.0", "1 w:1 1e306")
    expect_error(write(tmp_path, text), line_of(text, "1 w:1 1e306"), "number 1e306 is out of range")


def test_unit_that_underflows(tmp_path):
    text = edit(TEXT, "*R_UNIT 1 KOHM", "*R_UNIT 1e-400 OHM")
    expect_error(write(tmp_path, text), line_of(text, "*R_UNIT"), "cannot convert unit")


# a file cut after an *END


def test_cut_after_a_net_reads_with_fewer_nets(tmp_path):
    text = TEXT[: TEXT.index("*D_NET w")]
    spef = read_spef(write(tmp_path, text))
    assert spef.net_count == 1
    assert list(spef.nets) == ["in_a"]


# the bulk path on long sections


def line_net(resistors):
    nodes = ["u0:Y"] + [f"n:{position}" for position in range(1, resistors)] + ["u1:A"]
    capacitors = [f"{position} {node} 0.5" for position, node in enumerate(nodes[1:], 1)]
    wires = [f"{position} {first} {second} 0.01" for position, (first, second) in enumerate(zip(nodes, nodes[1:]), 1)]
    return (
        HEADER
        + f"\n*D_NET n {0.5 * resistors}\n\n*CONN\n*I u0:Y O\n*I u1:A I\n\n*CAP\n"
        + "\n".join(capacitors)
        + "\n\n*RES\n"
        + "\n".join(wires)
        + "\n\n*END\n"
    )


def test_long_section_reads_as_line_by_line(tmp_path):
    path = write(tmp_path, line_net(500))
    bulk, lines = _read(path, True), _read(path, False)
    assert bulk.nets == lines.nets
    assert bulk.nets["n"].resistors[-1].line == len(line_net(500).splitlines()) - 2


@pytest.mark.parametrize(
    "old, new, message",
    [
        ("250 n:249 n:250 0.01", "250 n:249 n:250 0.01 7", r"cannot parse \*RES entry"),
        ("250 n:249 n:250 0.01", "250 n:249 n:250 1_0", "cannot read a number"),
        ("250 n:249 n:250 0.01", "250 n:249 n:250 -0.01", "has value"),
        ("250 n:249 n:250 0.01", "250 n:249 n:250 0", "has value 0"),
        ("250 n:249 n:250 0.01", "250 n:249 n:249 0.01", "both ends on n:249"),
        ("250 n:249 n:250 0.01", "250 n:249 *3:250 0.01", r"\*3 is not in \*NAME_MAP"),
        ("250 n:249 n:250 0.01", "250 n:249 n:250 0.01 // a comment\n10 n:1 n:2 0.1", r"\*RES entry 10 listed twice"),
        ("250 n:249 n:250 0.01", '250 n:249 "n:250" 0.01\n10 n:1 n:2 0.1', r"\*RES entry 10 listed twice"),
        ("250 n:250 0.5", "250 n:250 n:250 0.5", r"\*CAP entry 250 has both ends"),
        ("250 n:250 0.5", "250 n:250 0.5 0.5 0.5", r"cannot parse \*CAP entry"),
    ],
)
def test_fault_deep_in_a_long_section(tmp_path, old, new, message):
    text = edit(line_net(500), old, new)
    expect_error(write(tmp_path, text), line_of(text, new.split("\n")[-1]), message)


@pytest.mark.parametrize("path", [CASES / "nets" / "line_10000.spef", CASES / "netbench.spef", GCD])
def test_files_read_as_line_by_line(path):
    assert _read(path, True).nets == _read(path, False).nets

import subprocess
import sys
from pathlib import Path

import pytest
from scipy.sparse.linalg import splu

from werom.errors import SpefError, WeromError
from werom.mna import assemble, driving_point
from werom.spef import read_spef

CASES = Path(__file__).parent / "cases"

BASE = """\
*SPEF "ieee 1481-1999"
*DESIGN "faults"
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

*NAME_MAP
*1 net_a
*2 u1
*3 u2
*4 u3

*D_NET *1 10.0

*CONN
*I *2:Y O *D sg13g2_inv_4
*I *3:A I *D sg13g2_inv_1
*I *4:A I *D sg13g2_buf_1

*CAP
1 *1:1 4.0
2 *1:2 5.0
3 *1:2 other:3 1.0

*RES
1 *2:Y *1:1 0.01
2 *1:1 *1:2 0.2
3 *1:2 *3:A 0.005
4 *1:1 *4:A 0.1

*END
"""


def write(tmp_path, text):
    path = tmp_path / "net.spef"
    path.write_text(text)
    return path


def edit(text, old, new):
    assert text.count(old) == 1, old
    return text.replace(old, new)


def line_of(text, fragment):
    lines = [number for number, line in enumerate(text.splitlines(), 1) if fragment in line]
    assert len(lines) == 1, fragment
    return lines[0]


def expect_error(tmp_path, text, line, message):
    path = write(tmp_path, text)
    with pytest.raises(SpefError, match=message) as error:
        read_spef(path)
    assert error.value.path == str(path)
    assert error.value.line == line
    assert str(error.value).startswith(f"{path}:{line}: ")


# the base text itself


def test_base_reads(tmp_path):
    spef = read_spef(write(tmp_path, BASE))
    circuit, _ = spef.circuit("net_a")
    assert circuit.driver == "u1:Y"
    assert circuit.sinks == ["u2:A", "u3:A"]
    assert [resistor.value for resistor in circuit.resistors] == [0.01, 0.2, 0.005, 0.1]
    assert circuit.total_capacitance() == pytest.approx(10.0)
    assert spef.nets["net_a"].pins[0].cell == "sg13g2_inv_4"


# garbled inputs


@pytest.mark.parametrize(
    "old, new, message",
    [
        ("2 *1:1 *1:2 0.2", "2 *1:1 *1:2", "cannot parse"),
        ("3 *1:2 *3:A 0.005", "3 *1:2 *3:A 0.005 7", "cannot parse"),
        ("2 *1:1 *1:2 0.2", "2 *1:1 *1:2 0.2k", "cannot read a number"),
        ("2 *1:1 *1:2 0.2", "2 *1:1 *1:2 0.1:0.2:0.3", "cannot read a number"),
        ("*I *3:A I *D sg13g2_inv_1", "*I *3:A I *D sg13g2_inv_1 extra", "cannot parse"),
        ("*I *3:A I *D sg13g2_inv_1", "*I *3:A X", "cannot parse"),
        ('*DESIGN "faults"', '*DESIGN "faults', "cannot parse"),
        ("*2 u1", "*2 u1 u5", "cannot parse"),
    ],
)
def test_unparsed_line(tmp_path, old, new, message):
    text = edit(BASE, old, new)
    expect_error(tmp_path, text, line_of(text, new), message)


@pytest.mark.parametrize(
    "old, new",
    [
        ("*C_UNIT 1 FF", "*C_UNIT 1 NF"),
        ("*R_UNIT 1 KOHM", "*R_UNIT 1 MOHM"),
        ("*L_UNIT 1 NH", "*L_UNIT 1 FH"),
        ("*T_UNIT 1 PS", "*T_UNIT 1 FS"),
        ("*C_UNIT 1 FF", "*C_UNIT 0 FF"),
    ],
)
def test_unknown_unit(tmp_path, old, new):
    text = edit(BASE, old, new)
    expect_error(tmp_path, text, line_of(text, new), "cannot convert unit")


def test_missing_unit(tmp_path):
    text = edit(BASE, "*L_UNIT 1 NH\n", "")
    expect_error(tmp_path, text, line_of(text, "*NAME_MAP"), r"no \*L_UNIT")


@pytest.mark.parametrize(
    "old, new, fragment, message",
    [
        ("\n*RES\n", "\n*SECTION\n*RES\n", "*SECTION", r"unknown keyword \*SECTION"),
        ("*L_UNIT 1 NH\n", "*L_UNIT 1 NH\n*FOO_BAR 3\n", "*FOO_BAR", r"unknown keyword \*FOO_BAR"),
        ("*D_NET *1 10.0", "*R_NET *1 10.0", "*R_NET", r"\*R_NET is not supported"),
        ("*I *3:A I *D sg13g2_inv_1", "*I *3:A I *S 1 2", "*S 1 2", r"unknown pin attribute \*S"),
    ],
)
def test_unknown_section(tmp_path, old, new, fragment, message):
    text = edit(BASE, old, new)
    expect_error(tmp_path, text, line_of(text, fragment), message)


def test_no_driver(tmp_path):
    text = edit(BASE, "*I *2:Y O", "*I *2:Y I")
    expect_error(tmp_path, text, line_of(text, "*D_NET"), "has no driver")


def test_two_drivers(tmp_path):
    text = edit(BASE, "*I *4:A I", "*I *4:A O")
    expect_error(tmp_path, text, line_of(text, "*I *4:A"), "two drivers, u1:Y and u3:A")


def test_two_bidirectional_pins_and_no_driver(tmp_path):
    text = edit(BASE, "*I *2:Y O", "*I *2:Y B")
    text = edit(text, "*I *3:A I", "*I *3:A B")
    expect_error(tmp_path, text, line_of(text, "*I *3:A"), "two drivers, u1:Y and u2:A")


def test_port_and_pin_both_driving(tmp_path):
    text = edit(BASE, "*I *4:A I *D sg13g2_buf_1", "*I *4:A I *D sg13g2_buf_1\n*P net_a I")
    text = edit(text, "4 *1:1 *4:A 0.1", "4 *1:1 *4:A 0.1\n5 net_a *1:1 0.02")
    expect_error(tmp_path, text, line_of(text, "*P net_a"), "two drivers, u1:Y and net_a")


# the capacitors add up to 10 fF and the header total moves around that


@pytest.mark.parametrize("total", ["9.98991", "10.01011"])
def test_total_capacitance_just_over_the_limit(tmp_path, total):
    text = edit(BASE, "*D_NET *1 10.0", f"*D_NET *1 {total}")
    expect_error(tmp_path, text, line_of(text, "*D_NET"), "total capacitance")


@pytest.mark.parametrize("total", ["9.99001", "10.00999"])
def test_total_capacitance_just_under_the_limit(tmp_path, total):
    text = edit(BASE, "*D_NET *1 10.0", f"*D_NET *1 {total}")
    read_spef(write(tmp_path, text))


@pytest.mark.parametrize("value", ["0.98", "1.02"])
def test_total_capacitance_counts_each_coupling_once(tmp_path, value):
    text = edit(BASE, "3 *1:2 other:3 1.0", f"3 *1:2 other:3 {value}")
    expect_error(tmp_path, text, line_of(text, "*D_NET"), "add up to")


def test_pin_in_no_element(tmp_path):
    text = edit(BASE, "*I *4:A I *D sg13g2_buf_1", "*I *4:A I *D sg13g2_buf_1\n*I u4:A I")
    expect_error(tmp_path, text, line_of(text, "*I u4:A"), "pin u4:A of net net_a is on no resistor")


def test_pin_listed_twice(tmp_path):
    text = edit(BASE, "*I *4:A I *D sg13g2_buf_1", "*I *4:A I *D sg13g2_buf_1\n*I *4:A I")
    expect_error(tmp_path, text, line_of(text, "*I *4:A I *D") + 1, "pin u3:A listed twice")


def test_capacitor_node_in_no_wire(tmp_path):
    text = edit(BASE, "2 *1:2 5.0", "2 *1:2 4.5\n4 *1:7 0.5")
    expect_error(tmp_path, text, line_of(text, "4 *1:7"), "node net_a:7 of net net_a is on no")


def test_capacitor_off_the_net(tmp_path):
    text = edit(BASE, "3 *1:2 other:3 1.0", "3 x:2 other:3 1.0")
    expect_error(tmp_path, text, line_of(text, "3 x:2"), "touches no node of net net_a")


def test_missing_name_map_entry(tmp_path):
    text = edit(BASE, "4 *1:1 *4:A 0.1", "4 *1:1 *9:A 0.1")
    expect_error(tmp_path, text, line_of(text, "*9:A"), r"\*9 is not in \*NAME_MAP")


def test_truncated_before_end(tmp_path):
    text = BASE[: BASE.index("*END")]
    expect_error(tmp_path, text, len(text.splitlines()), r"ends inside net net_a, \*END missing")


def test_truncated_inside_a_line(tmp_path):
    text = BASE[: BASE.index("0.005")]
    expect_error(tmp_path, text, len(text.splitlines()), "cannot parse")


def test_truncated_in_the_header(tmp_path):
    text = BASE[: BASE.index("*NAME_MAP")]
    expect_error(tmp_path, text, len(text.splitlines()), r"no \*D_NET")


def test_empty_file(tmp_path):
    expect_error(tmp_path, "", 0, "empty file")


def test_no_spef_line(tmp_path):
    text = BASE.replace('*SPEF "ieee 1481-1999"\n', "")
    expect_error(tmp_path, text, 1, r"does not start with \*SPEF")


def test_second_net_of_the_same_name(tmp_path):
    net = BASE[BASE.index("*D_NET") :]
    text = BASE + "\n" + net
    expect_error(tmp_path, text, len(BASE.splitlines()) + 2, r"second \*D_NET net_a")


def test_not_utf8(tmp_path):
    path = tmp_path / "net.spef"
    path.write_bytes(BASE.replace("other:3", "oth\xe9r:3").encode("latin-1"))
    with pytest.raises(SpefError, match="not UTF-8") as error:
        read_spef(path)
    assert error.value.line == line_of(BASE, "other:3")


def test_missing_file(tmp_path):
    with pytest.raises(WeromError, match="cannot read"):
        read_spef(tmp_path / "none.spef")


# driver rules


def test_bidirectional_pin_drives_when_alone(tmp_path):
    text = edit(BASE, "*I *2:Y O", "*I *2:Y B")
    assert read_spef(write(tmp_path, text)).circuit("net_a")[0].driver == "u1:Y"


@pytest.mark.parametrize("bidirectional_first", [True, False])
def test_bidirectional_pin_is_a_sink_beside_a_driver(tmp_path, bidirectional_first):
    driver = "*I *2:Y O *D sg13g2_inv_4\n"
    text = edit(BASE, "*I *4:A I", "*I *4:A B")
    if bidirectional_first:
        text = edit(text, driver, "")
        text = edit(text, "*I *4:A B *D sg13g2_buf_1\n", "*I *4:A B *D sg13g2_buf_1\n" + driver)
    circuit, _ = read_spef(write(tmp_path, text)).circuit("net_a")
    assert circuit.driver == "u1:Y"
    assert sorted(circuit.sinks) == ["u2:A", "u3:A"]


def test_output_port_is_a_sink(tmp_path):
    text = edit(BASE, "*I *4:A I *D sg13g2_buf_1", "*P *4:A O")
    circuit, _ = read_spef(write(tmp_path, text)).circuit("net_a")
    assert circuit.driver == "u1:Y"
    assert circuit.sinks == ["u2:A", "u3:A"]


# pin capacitance


def test_pin_caps_and_the_sinks_without_one(tmp_path):
    spef = read_spef(write(tmp_path, BASE))
    pin_caps = {"u2:A": 1.25, "u9:A": 3.0}
    circuit, missing = spef.circuit("net_a", pin_caps)
    assert circuit.total_capacitance() == pytest.approx(11.25)
    added = [capacitor for capacitor in circuit.capacitors if capacitor.node1 == "u2:A"]
    assert [(capacitor.node2, capacitor.value) for capacitor in added] == [(None, 1.25)]
    assert missing == ["u3:A"]
    assert spef.circuit("net_a")[1] == ["u2:A", "u3:A"]


@pytest.mark.parametrize("pin_first", [True, False])
def test_pin_cap_by_cell_and_pin(tmp_path, pin_first):
    spef = read_spef(write(tmp_path, BASE))
    pin_caps = {"sg13g2_inv_1/A": 2.5, "sg13g2_buf_1/A": 3.5, "u3:A": 0.75}
    if not pin_first:
        pin_caps = dict(reversed(pin_caps.items()))
    circuit, missing = spef.circuit("net_a", pin_caps)
    assert missing == []
    added = {capacitor.node1: capacitor.value for capacitor in circuit.capacitors if capacitor.name.startswith("Cpin")}
    # the pin's own entry wins over its cell's
    assert added == {"u2:A": 2.5, "u3:A": 0.75}


@pytest.mark.parametrize("value", [-0.1, float("nan")])
def test_bad_pin_cap(tmp_path, value):
    spef = read_spef(write(tmp_path, BASE))
    with pytest.raises(WeromError, match="u2:A"):
        spef.circuit("net_a", {"u2:A": value})


def test_unknown_net(tmp_path):
    spef = read_spef(write(tmp_path, BASE))
    with pytest.raises(WeromError, match="no net net_b"):
        spef.circuit("net_b")


# case files


def test_rc_tree():
    spef = read_spef(CASES / "rc_tree.spef")
    assert list(spef.nets) == ["n1", "n9"]
    assert spef.header["*DESIGN"] == "rc_tree"
    circuit, _ = spef.circuit("n1")
    assert circuit.driver == "u0:X"
    assert circuit.sinks == ["u1:A", "u2:A", "u3:B"]
    assert not circuit.is_lumped()
    assert circuit.total_capacitance() == pytest.approx(14.4)

    # coupling grounded at our end, in either order in the file
    grounded = {capacitor.name: (capacitor.node1, capacitor.node2) for capacitor in circuit.capacitors}
    assert grounded["C6"] == ("n1:2", None)
    assert grounded["C7"] == ("n1:5", None)
    other = {capacitor.name: capacitor.node1 for capacitor in spef.circuit("n9")[0].capacitors}
    assert other["C3"] == "n9:4"
    assert other["C4"] == "n9:7"


def test_rc_tree_elmore_delays_by_hand():
    spef = read_spef(CASES / "rc_tree.spef")
    pin_caps = {"u1:A": 1.0, "u2:A": 2.0}
    circuit, missing = spef.circuit("n1", pin_caps)
    assert missing == ["u3:B"]

    system = assemble(circuit)
    b_hat, y0 = driving_point(system)
    solve = splu(system.G.tocsc()).solve
    moment = solve(b_hat)
    elmore = {sink: -(system.outputs[sink] @ moment) for sink in circuit.sinks}

    # sum of R times the capacitance downstream of it, along each path
    assert elmore["u1:A"] == pytest.approx(0.01 * 17.4 + 0.1 * 10.8 + 0.05 * 2.5 + 0.005 * 1.0, rel=1e-12)
    assert elmore["u2:A"] == pytest.approx(0.01 * 17.4 + 0.1 * 10.8 + 0.08 * 4.5 + 0.005 * 2.0, rel=1e-12)
    assert elmore["u3:B"] == pytest.approx(0.01 * 17.4 + 0.12 * 4.6, rel=1e-12)
    assert system.l_y @ moment == pytest.approx(17.4, rel=1e-12)
    assert abs(y0) < 1e-12


def test_lumped():
    spef = read_spef(CASES / "lumped.spef")
    circuit, _ = spef.circuit("n2")
    assert circuit.is_lumped()
    assert circuit.driver == "u6:X"
    assert circuit.sinks == ["u7:A", "u8:B"]
    assert circuit.total_capacitance() == pytest.approx(1.2)


def test_inductance():
    spef = read_spef(CASES / "induc.spef")
    assert spef.ports == {"in1": "I"}
    circuit, _ = spef.circuit("in1")
    assert circuit.driver == "in1"
    assert circuit.sinks == ["u9:A"]
    assert [(inductor.node1, inductor.node2, inductor.value) for inductor in circuit.inductors] == [
        ("in1:1", "in1:2", 0.5),
        ("in1:3", "u9:A", 0.3),
    ]
    assert [resistor.value for resistor in circuit.resistors] == pytest.approx([0.02, 0.03])


def test_name_map():
    spef = read_spef(CASES / "name_map.spef")
    assert list(spef.nets) == ["data_in[3]", "_017_"]
    assert spef.ports == {"data_in[3]": "I"}
    circuit, _ = spef.circuit("data_in[3]")
    assert circuit.driver == "data_in[3]"
    assert circuit.sinks == ["u_core/_231_:A"]
    assert circuit.resistors[0].node1 == "data_in[3]"
    assert circuit.capacitors[-1].node1 == "data_in[3]:2"
    net = spef.nets["_017_"]
    assert net.driver.name == "u_core/_232_:Y"
    assert (net.capacitors[1].node1, net.capacitors[1].node2) == ("_017_:5", "data_in[3]:2")
    assert net.capacitors[1].coupled


def test_units_give_the_same_circuit():
    first = read_spef(CASES / "units_pf_ohm.spef")
    second = read_spef(CASES / "units_ff_kohm.spef")
    assert first.units != second.units
    assert first.nets["w1"].total_capacitance == pytest.approx(23.0, rel=1e-12)
    assert second.nets["w1"].total_capacitance == pytest.approx(23.0, rel=1e-12)
    assert [pin.load for pin in first.nets["w1"].pins] == pytest.approx([None, 1.7, 2.3])

    circuits = [first.circuit("w1")[0], second.circuit("w1")[0]]
    assert circuits[0].inductors[0].value == pytest.approx(0.25, rel=1e-12)
    for kind in ("resistors", "capacitors", "inductors"):
        pairs = zip(getattr(circuits[0], kind), getattr(circuits[1], kind), strict=True)
        for one, other in pairs:
            assert (one.name, one.node1, one.node2) == (other.name, other.node1, other.node2)
            assert one.value == pytest.approx(other.value, rel=1e-12)
    assert [pin.load for pin in first.nets["w1"].pins] == pytest.approx(
        [pin.load for pin in second.nets["w1"].pins]
    )


# embedded sample


def test_sample_matches_its_generator(tmp_path):
    out = tmp_path / "sample.spef"
    subprocess.run(
        [sys.executable, str(CASES / "make_sample_spef.py"), "--out", str(out)], check=True
    )
    assert out.read_text() == (CASES / "sample.spef").read_text()


def test_sample_nets():
    spef = read_spef(CASES / "sample.spef")
    assert len(spef.nets) == 10
    assert spef.ports == {"in_a": "I", "out_y": "O"}
    assert sum(net.is_lumped() for net in spef.nets.values()) == 1
    assert max(len(net.resistors) for net in spef.nets.values()) > 200
    assert any(capacitor.coupled for net in spef.nets.values() for capacitor in net.capacitors)

    # the 1 mm Metal2 line
    net = spef.nets["_100_"]
    assert net.driver.name == "_300_:Y"
    assert net.driver.cell == "sg13g2_inv_4"
    assert len(net.sinks) == 3
    segments = [resistor.value for resistor in net.resistors if resistor.value == pytest.approx(0.0044)]
    assert len(segments) == 100
    assert sum(segments) == pytest.approx(0.44, rel=1e-9)
    assert net.total_capacitance == pytest.approx(169.0, rel=0.01)

    assert spef.net_names() == list(spef.nets)
    for name in spef.net_names():
        assemble(spef.circuit(name)[0])

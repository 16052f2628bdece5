import math
import random
import re

import pytest

from werom.errors import SpefError, WeromError
from werom.mna import assemble
from werom.spef import _read

SEED = 1481
MUTATIONS = 600

BASE = """\
*SPEF "ieee 1481-1999"
*DESIGN "fuzz"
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
*R_UNIT 1 OHM
*L_UNIT 1 NH

*NAME_MAP
*1 net_a
*2 in_a
*3 u1
*4 u2
*5 u3

*PORTS
*2 I

*D_NET *1 10.0

*CONN
*I *3:Y O *D sg13g2_inv_4
*I *4:A I *D sg13g2_inv_1
*I *5:A I *L 1.5 *D sg13g2_buf_1

*CAP
1 *1:1 4.0
2 *1:2 4.5
3 *1:2 *2:1 0.5
4 *1:3 1.0

*RES
1 *3:Y *1:1 10
2 *1:1 *1:2 200
3 *1:2 *4:A 5
4 *1:1 *1:3 100
5 *1:3 *5:A 5

*END

*D_NET *2 2.5

*CONN
*P *2 I *C 0.0 12.0
*I *3:A I *D sg13g2_inv_4

*CAP
1 *2:1 1.5
2 *2:1 *1:2 0.5
3 *2:2 0.5

*RES
1 *2 *2:1 20
2 *2:2 *3:A 10

*INDUC
1 *2:1 *2:2 0.25

*END

*D_NET n_lumped 0.8

*CONN
*I u6:X O *D sg13g2_buf_1
*I u7:A I *D sg13g2_inv_1

*CAP
1 u6:X 0.5
2 u7:A 0.3

*END
"""

REPLACEMENTS = [
    "1e400", "-1e400", "-1", "0", "-0", "nan", "inf", "1e-400", "1_0", "0x1", "1e308", ".", "7",
    "*9", "*1", "*2:1", "*1:9", "u9:A", "net_a:1", "*P", "*I", "*END", "*CAP", "*RES", "O", "B", '"x"', "//", "",
]
CHARACTERS = ["\0", "\x1f", "\x7f", "\x85", "\u00a0", '"', "/", "*", ":", " ", "\t", "\n", "\r", "\u00e9", "1", "e"]


def mutate(text, rng):
    lines = text.split("\n")
    kind = rng.randrange(8)
    if kind == 0:
        del lines[rng.randrange(len(lines))]
    elif kind == 1:
        position = rng.randrange(len(lines))
        lines.insert(position, lines[position])
    elif kind == 2:
        first, second = rng.randrange(len(lines)), rng.randrange(len(lines))
        lines[first], lines[second] = lines[second], lines[first]
    elif kind in (3, 4):
        # a token replaced by another of the file, or by one of REPLACEMENTS
        position = rng.randrange(len(lines))
        tokens = lines[position].split(" ")
        if kind == 3:
            other = rng.choice(BASE.split())
        else:
            other = rng.choice(REPLACEMENTS)
        tokens[rng.randrange(len(tokens))] = other
        lines[position] = " ".join(tokens)
    elif kind == 5:
        text = "\n".join(lines)
        position = rng.randrange(len(text) + 1)
        return text[:position] + rng.choice(CHARACTERS) + text[position:]
    elif kind == 6:
        return text[: rng.randrange(len(text) + 1)]
    else:
        position = rng.randrange(len(lines))
        tokens = lines[position].split(" ")
        if len(tokens) > 1:
            del tokens[rng.randrange(len(tokens))]
        lines[position] = " ".join(tokens)
    return "\n".join(lines)


def ours(net, node, prefix):
    return node in {pin.name for pin in net.pins} or node.startswith(prefix)


def connected(circuit):
    """Whether every node of circuit has a path through resistors or inductors to its driver."""
    neighbours = {node: [] for node in circuit.nodes()}
    for element in circuit.resistors + circuit.inductors:
        neighbours[element.node1].append(element.node2)
        neighbours[element.node2].append(element.node1)
    reached = {circuit.driver}
    pending = [circuit.driver]
    while pending:
        for node in neighbours[pending.pop()]:
            if node not in reached:
                reached.add(node)
                pending.append(node)
    return len(reached) == len(neighbours)


def check_read(spef, text):
    """What a SPEF that was read must hold. Returns cut if a net falls apart, read if not."""
    assert spef.net_count == len(spef.nets) >= 1
    assert all(math.isfinite(value) and value > 0 for value in spef.units.values())
    if re.search(r"^\*PORTS", text, re.MULTILINE):
        assert all(pin.name in spef.ports for net in spef.nets.values() for pin in net.pins if pin.kind == "P")

    outcome = "read"
    for net in spef.nets.values():
        prefix = net.name + spef.header["*DELIMITER"]
        names = [pin.name for pin in net.pins]
        elements = net.capacitors + net.resistors + net.inductors
        assert not any(re.search(r"[\x00-\x1f\x7f-\x9f]", name) for name in names)
        assert all(math.isfinite(element.value) and element.value >= 0 for element in elements)
        assert math.isfinite(net.total_capacitance)
        total = sum(capacitor.value for capacitor in net.capacitors)
        assert abs(total - net.total_capacitance) <= 1e-3 * abs(net.total_capacitance)

        # every node on a wire of its own net, or a pin of a lumped net
        wired = {node for wire in net.resistors + net.inductors for node in (wire.node1, wire.node2)}
        assert all(ours(net, node, prefix) for node in wired)
        home = wired if wired else set(names)
        assert set(names) <= home
        for capacitor in net.capacitors:
            assert capacitor.node1 in home
            if capacitor.coupled:
                assert not ours(net, capacitor.node2, prefix)
            elif capacitor.node2 is not None:
                assert capacitor.node2 in home and capacitor.node2 != capacitor.node1

        # The reader leaves a net cut in two to the assembly, which fails that net alone and names it.
        circuit, _ = spef.circuit(net.name)
        if not circuit.is_lumped() and not connected(circuit):
            with pytest.raises(WeromError, match=net.name):
                assemble(circuit)
            outcome = "cut"
    return outcome


def test_fuzzed_spef_is_read_consistently_or_refused_with_its_line(tmp_path):
    rng = random.Random(SEED)
    path = tmp_path / "fuzz.spef"
    outcomes = {"read": 0, "cut": 0, "refused": 0}
    for _ in range(MUTATIONS):
        text = BASE
        for _ in range(rng.randint(1, 3)):
            text = mutate(text, rng)
        data = text.encode()
        if rng.random() < 0.02:
            data = data[: len(data) // 2] + b"\xff" + data[len(data) // 2 :]
        path.write_bytes(data)

        try:
            spef = _read(path, bulk=True)
        except SpefError as error:
            assert error.path == str(path)
            assert 0 <= error.line <= len(data.splitlines())
            assert str(error).startswith(f"{path}:{error.line}: ")
            with pytest.raises(SpefError) as lines:
                _read(path, bulk=False)
            assert (lines.value.line, str(lines.value)) == (error.line, str(error))
            outcomes["refused"] += 1
            continue

        assert _read(path, bulk=False).nets == spef.nets
        outcomes[check_read(spef, data.decode())] += 1

    assert sum(outcomes.values()) == MUTATIONS
    assert outcomes["read"] >= 30 and outcomes["refused"] >= 300

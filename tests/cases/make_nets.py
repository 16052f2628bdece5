"""Writes the generated nets of tests/test_real_nets.py into tests/cases/nets/."""

import argparse
import random
from pathlib import Path

SEED = 4361

# wire per um (ohm, fF) and via resistance (ohm), the round values of make_sample_spef.py
METAL1 = (0.84, 0.165)
METAL2 = (0.44, 0.169)
METAL3 = (0.44, 0.160)
LAYERS = (METAL1, METAL2, METAL3)
VIA = 4.5

DRIVER_CELL = "sg13g2_buf_4"
SINK_CELL = "sg13g2_inv_1"

HEADER = """\
*SPEF "ieee 1481-1999"
*DESIGN "{design}"
*DATE "none"
*VENDOR "werom"
*PROGRAM "make_nets.py"
*VERSION "1.0"
*DESIGN_FLOW "NETLIST_TYPE_VERILOG"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 PS
*C_UNIT 1 FF
*R_UNIT 1 OHM
*L_UNIT 1 NH
"""

# the 1e5-node line is written at test time only
COMMITTED = [
    "tree_2000_three_branches",
    "tree_200_short_branch",
    "tree_600_four_branches",
    "tree_1000_five_branches",
    "sink_at_driver",
    "small_5_resistors",
    "small_6_resistors",
    "small_20_nodes_a",
    "small_20_nodes_b",
    "comb_2_ohm",
    "comb_2p2_ohm",
    "wide_range",
    "line_10000",
]
EXTRA = ["line_100000"]


class Net:
    def __init__(self, name):
        self.name = name
        self.count = 0
        self.ground = {}
        self.resistors = []
        self.pins = []
        self.sink_count = 0

    def node(self):
        self.count += 1
        name = f"{self.name}:{self.count}"
        self.ground[name] = 0.0
        return name

    def driver(self):
        name = "u0:Y"
        self.pins.append((name, "O", DRIVER_CELL))
        self.ground[name] = 0.0
        return name

    def sink(self):
        self.sink_count += 1
        name = f"u{self.sink_count}:A"
        self.pins.append((name, "I", SINK_CELL))
        self.ground[name] = 0.0
        return name

    def segment(self, first, second, ohms, farads):
        """One pi section: the resistor and half its capacitance at each end."""
        self.resistors.append((first, second, ohms))
        self.ground[first] += farads / 2
        self.ground[second] += farads / 2

    def wire(self, first, second, length, layer):
        self.segment(first, second, layer[0] * length, layer[1] * length)


def random_segment(net, first, second, rng):
    """A routed piece of 1 to 12 um on a random layer, now and then through a via."""
    layer = rng.choice(LAYERS)
    net.wire(first, second, rng.uniform(1.0, 12.0), layer)
    if rng.random() < 0.1:
        net.resistors[-1] = (first, second, net.resistors[-1][2] + VIA)


def branch(net, start, count, sinks, rng, straight=0.85):
    """A branch of count nodes from start, mostly a straight route with spurs.

    The first sink is the last node of the main route, the others hang off
    random nodes of the branch, and all of them count among its nodes.
    """
    internal = count - sinks
    nodes = []
    tip = start
    for _ in range(internal):
        if not nodes or rng.random() < straight:
            parent = tip
        else:
            parent = rng.choice(nodes)
        node = net.node()
        random_segment(net, parent, node, rng)
        nodes.append(node)
        if parent == tip:
            tip = node

    for position in range(sinks):
        parent = tip if position == 0 or not nodes else rng.choice(nodes)
        random_segment(net, parent, net.sink(), rng)


def tree(name, branches, rng):
    """A random tree with one branch per (nodes, sinks) at the driver pin."""
    net = Net(name)
    driver = net.driver()
    for count, sinks in branches:
        branch(net, driver, count, sinks, rng)
    return net


def sink_at_driver(rng):
    # SPEF has no way to put two pins on one node, so the sink is tied to the
    # driver pin by a 0.01 ohm contact. The test also merges the two nodes.
    net = tree("n_driver_sink", [(30, 2), (18, 1)], rng)
    net.segment("u0:Y", net.sink(), 0.01, 0.0)
    return net


def small(name, resistors, rng):
    """A random tree of resistors + 1 nodes with a sink at every leaf."""
    parents = [rng.randrange(position) for position in range(1, resistors + 1)]
    leaves = set(range(1, resistors + 1)) - set(parents)

    net = Net(name)
    nodes = [net.driver()]
    for position, parent in enumerate(parents, 1):
        node = net.sink() if position in leaves else net.node()
        random_segment(net, nodes[parent], node, rng)
        nodes.append(node)
    return net


def comb(name, ohms):
    """1000 spine nodes and 200 teeth of 5 nodes, a sink at every tooth's end."""
    farads = 0.75
    net = Net(name)
    previous = net.driver()
    for position in range(1, 1000):
        node = net.node()
        net.segment(previous, node, ohms, farads)
        previous = node
        if position % 5 == 4:
            tooth = node
            for step in range(5):
                end = net.sink() if step == 4 else net.node()
                net.segment(tooth, end, ohms, farads)
                tooth = end
    return net


def wide_range(rng):
    """Resistors of every decade from 1e-3 to 1e9 ohm, the 1e9 ohm one at the driver."""
    net = Net("n_wide")
    values = [10.0**exponent for exponent in range(-3, 9)]
    rng.shuffle(values)
    values = [1e9] + values

    previous = net.driver()
    for position, ohms in enumerate(values):
        last = position == len(values) - 1
        node = net.sink() if last else net.node()
        net.segment(previous, node, ohms, 0.5)
        if position == 6:
            net.segment(node, net.sink(), VIA, 0.2)
        previous = node
    return net


def line(name, nodes):
    """A 1 mm Metal2 line cut into nodes - 1 equal pieces, the sink at its end."""
    net = Net(name)
    pieces = nodes - 1
    length = 1000.0 / pieces
    previous = net.driver()
    for position in range(pieces):
        node = net.sink() if position == pieces - 1 else net.node()
        net.wire(previous, node, length, METAL2)
        previous = node
    return net


def build(name):
    # every case has its own generator, so the cases do not shift each other
    rng = random.Random(f"{SEED}:{name}")
    if name == "tree_2000_three_branches":
        return tree("n_tree_2000", [(436, 1), (1000, 0), (563, 0)], rng)
    if name == "tree_200_short_branch":
        return tree("n_tree_200", [(11, 1), (188, 3)], rng)
    if name == "tree_600_four_branches":
        return tree("n_tree_600", [(150, 2), (220, 3), (90, 1), (139, 2)], rng)
    if name == "tree_1000_five_branches":
        return tree("n_tree_1000", [(400, 3), (250, 2), (200, 2), (100, 1), (49, 1)], rng)
    if name == "sink_at_driver":
        return sink_at_driver(rng)
    if name == "small_5_resistors":
        return small("n_small_5", 5, rng)
    if name == "small_6_resistors":
        return small("n_small_6", 6, rng)
    if name == "small_20_nodes_a":
        return small("n_small_20a", 19, rng)
    if name == "small_20_nodes_b":
        return small("n_small_20b", 19, rng)
    if name == "comb_2_ohm":
        return comb("n_comb", 2.0)
    if name == "comb_2p2_ohm":
        return comb("n_comb", 2.2)
    if name == "wide_range":
        return wide_range(rng)
    if name == "line_10000":
        return line("n_line", 10000)
    if name == "line_100000":
        return line("n_line", 100000)
    raise ValueError(f"no case {name}")


def number(value):
    return f"{value:.6g}"


def write(name, net):
    capacitors = [(node, number(value)) for node, value in net.ground.items() if value > 0]
    total = sum(float(value) for _, value in capacitors)

    lines = [
        f"// Generated by tests/cases/make_nets.py (seed {SEED}, case {name}); rerun the script rather than editing.",
        HEADER.format(design=name),
        f"*D_NET {net.name} {number(total)}",
        "",
        "*CONN",
    ]
    lines += [f"*I {pin} {direction} *D {cell}" for pin, direction, cell in net.pins]
    lines += ["", "*CAP"]
    lines += [f"{position} {node} {value}" for position, (node, value) in enumerate(capacitors, 1)]
    lines += ["", "*RES"]
    lines += [
        f"{position} {first} {second} {number(ohms)}"
        for position, (first, second, ohms) in enumerate(net.resistors, 1)
    ]
    lines += ["", "*END", ""]
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", type=Path, default=Path(__file__).with_name("nets"))
    parser.add_argument("--case", action="append", choices=COMMITTED + EXTRA, help="default: every committed case")
    args = parser.parse_args()

    args.out.mkdir(parents=True, exist_ok=True)
    for name in args.case or COMMITTED:
        (args.out / f"{name}.spef").write_text(write(name, build(name)))


if __name__ == "__main__":
    main()

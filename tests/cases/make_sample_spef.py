"""Writes sample.spef, the synthetic sample that make run reduces."""

import argparse
import random
from pathlib import Path

SEED = 1481

# wire per um (ohm, fF) and via resistance (ohm), round values of the right size, not kit data
METAL1 = (0.84, 0.165)
METAL2 = (0.44, 0.169)
METAL3 = (0.44, 0.160)
VIA = 4.5

HEADER = """\
*SPEF "ieee 1481-1999"
*DESIGN "werom_sample"
*DATE "none"
*VENDOR "werom"
*PROGRAM "make_sample_spef.py"
*VERSION "1.0"
*DESIGN_FLOW "NETLIST_TYPE_VERILOG"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 NS
*C_UNIT 1 PF
*R_UNIT 1 OHM
*L_UNIT 1 HENRY
"""


class Net:
    def __init__(self, name):
        self.name = name
        self.count = 0
        self.ground = {}
        self.resistors = []
        self.pins = []

    def node(self):
        self.count += 1
        name = f"{self.name}:{self.count}"
        self.ground[name] = 0.0
        return name

    def pin(self, name, direction, cell, position, kind="I"):
        self.pins.append((kind, name, direction, cell, position))
        self.ground.setdefault(name, 0.0)
        return name

    def resistor(self, first, second, value):
        self.resistors.append((first, second, value))

    def wire(self, start, length, layer, segments, jitter=0.0, rng=None):
        """Chain of pi segments from start; returns the nodes after start."""
        ohms, farads = layer
        lengths = [length / segments] * segments
        if jitter:
            lengths = [piece * (1 + rng.uniform(-jitter, jitter)) for piece in lengths]
            scale = length / sum(lengths)
            lengths = [piece * scale for piece in lengths]

        nodes = []
        previous = start
        for piece in lengths:
            node = self.node()
            self.resistor(previous, node, ohms * piece)
            self.ground[previous] += farads * piece / 2
            self.ground[node] += farads * piece / 2
            nodes.append(node)
            previous = node
        return nodes

    def stub(self, node, pin):
        """Via down from the route and a short Metal1 run to the pin."""
        landing = self.node()
        self.resistor(node, landing, VIA)
        self.resistor(landing, pin, METAL1[0] * 1.2)
        self.ground[landing] += METAL1[1] * 0.6
        self.ground[pin] += METAL1[1] * 0.6


def build(rng):
    nets = []
    couplings = []

    def couple(first, second, value):
        couplings.append((first, second, value))

    # 1 mm Metal2 line, sg13g2_inv_4 into three loads
    net = Net("_100_")
    driver = net.pin("_300_:Y", "O", "sg13g2_inv_4", (20.0, 50.0))
    start = net.node()
    net.stub(start, driver)
    line = net.wire(start, 1000.0, METAL2, 100)
    net.stub(line[59], net.pin("_301_:A", "I", "sg13g2_buf_8", (620.0, 52.4)))
    net.stub(line[84], net.pin("_302_:B", "I", "sg13g2_nand2_1", (870.0, 47.6)))
    net.stub(line[99], net.pin("_303_:D", "I", "sg13g2_dfrbp_1", (1020.0, 50.0)))
    nets.append(net)

    # short hop
    net = Net("_101_")
    driver = net.pin("_304_:Y", "O", "sg13g2_inv_4", (40.0, 120.0))
    start = net.node()
    net.stub(start, driver)
    line = net.wire(start, 30.0, METAL2, 10, 0.2, rng)
    net.stub(line[-1], net.pin("_305_:A", "I", "sg13g2_inv_1", (70.0, 120.0)))
    nets.append(net)

    # long Metal3 run with a spur
    long_net = Net("_102_")
    net = long_net
    driver = net.pin("_306_:X", "O", "sg13g2_buf_8", (100.0, 300.0))
    start = net.node()
    net.stub(start, driver)
    line = net.wire(start, 1600.0, METAL3, 200, 0.15, rng)
    spur = net.wire(line[111], 150.0, METAL2, 15, 0.15, rng)
    net.stub(spur[-1], net.pin("_307_:A", "I", "sg13g2_buf_2", (1000.0, 450.0)))
    net.stub(line[-1], net.pin("_308_:A", "I", "sg13g2_inv_4", (1700.0, 300.0)))
    long_line = line
    nets.append(net)

    # lumped, no wire resistance
    net = Net("_103_")
    net.pin("_309_:X", "O", "sg13g2_buf_1", (210.0, 80.0))
    net.pin("_310_:B", "I", "sg13g2_nor2_1", (212.5, 80.0))
    net.pin("_311_:A1", "I", "sg13g2_a21oi_1", (213.9, 76.2))
    net.ground["_309_:X"] = 0.21
    net.ground["_310_:B"] = 0.14
    net.ground["_311_:A1"] = 0.18
    nets.append(net)

    # victim and aggressor side by side on Metal2, 300 um
    victim = Net("_104_")
    driver = victim.pin("_312_:Y", "O", "sg13g2_inv_2", (300.0, 200.0))
    start = victim.node()
    victim.stub(start, driver)
    victim_line = victim.wire(start, 300.0, (METAL2[0], 0.12), 30)
    victim.stub(victim_line[-1], victim.pin("_313_:A", "I", "sg13g2_buf_1", (600.0, 200.0)))

    aggressor = Net("_105_")
    driver = aggressor.pin("_314_:X", "O", "sg13g2_buf_4", (300.0, 200.8))
    start = aggressor.node()
    aggressor.stub(start, driver)
    aggressor_line = aggressor.wire(start, 300.0, (METAL2[0], 0.12), 30)
    aggressor.stub(aggressor_line[-1], aggressor.pin("_315_:A", "I", "sg13g2_inv_1", (600.0, 200.8)))
    aggressor.stub(aggressor_line[14], aggressor.pin("_316_:A", "I", "sg13g2_inv_1", (450.0, 203.0)))
    for first, second in zip(victim_line, aggressor_line):
        couple((victim, first), (aggressor, second), 0.049 * 10.0 * rng.uniform(0.9, 1.1))
    nets += [victim, aggressor]

    # H tree to four flops
    net = Net("_106_")
    driver = net.pin("_317_:X", "O", "sg13g2_buf_8", (500.0, 500.0))
    start = net.node()
    net.stub(start, driver)
    trunk = net.wire(start, 200.0, METAL3, 20)
    flop = 318
    for side in (-1, 1):
        branch = net.wire(trunk[-1], 100.0, METAL2, 10)
        for leaf_side in (-1, 1):
            leaf = net.wire(branch[-1], 40.0, METAL2, 8, 0.1, rng)
            position = (500.0 + 100.0 * side, 700.0 + 40.0 * leaf_side)
            net.stub(leaf[-1], net.pin(f"_{flop}_:CLK", "I", "sg13g2_dfrbp_1", position))
            flop += 1
    nets.append(net)

    # input port
    net = Net("in_a")
    port = net.pin("in_a", "I", None, (0.0, 150.0), kind="P")
    line = net.wire(port, 60.0, METAL2, 12, 0.2, rng)
    net.stub(line[-1], net.pin("_322_:A", "I", "sg13g2_inv_2", (60.0, 150.0)))
    nets.append(net)

    # output port
    net = Net("out_y")
    driver = net.pin("_323_:Y", "O", "sg13g2_inv_4", (880.0, 20.0))
    start = net.node()
    net.stub(start, driver)
    line = net.wire(start, 120.0, METAL3, 15, 0.2, rng)
    net.resistor(line[-1], net.pin("out_y", "O", None, (1000.0, 20.0), kind="P"), VIA)
    nets.append(net)

    # runs beside the Metal3 line of _102_
    net = Net("_107_")
    driver = net.pin("_324_:Y", "O", "sg13g2_a21oi_1", (100.0, 301.2))
    start = net.node()
    net.stub(start, driver)
    line = net.wire(start, 128.0, (METAL3[0], 0.13), 16, 0.1, rng)
    net.stub(line[-1], net.pin("_325_:A", "I", "sg13g2_or2_1", (228.0, 301.2)))
    for position, node in enumerate(line):
        couple((net, node), (long_net, long_line[position]), 0.035 * 8.0 * rng.uniform(0.9, 1.1))
    nets.append(net)

    return nets, couplings


def number(value):
    return f"{value:.6g}"


def write(nets, couplings):
    names = {}

    def index(name):
        names.setdefault(name, len(names) + 1)
        return f"*{names[name]}"

    def mapped(node):
        base, _, suffix = node.partition(":")
        return index(base) + (f":{suffix}" if suffix else "")

    ports = [pin for net in nets for pin in net.pins if pin[0] == "P"]
    for net in nets:
        index(net.name)
    for net in nets:
        for _, name, *_ in net.pins:
            mapped(name)

    body = []
    for net in nets:
        capacitors = [(mapped(node), None, value * 1e-3) for node, value in net.ground.items() if value]
        for (first_net, first), (second_net, second), value in couplings:
            if first_net is net:
                capacitors.append((mapped(first), mapped(second), value * 1e-3))
            elif second_net is net:
                capacitors.append((mapped(second), mapped(first), value * 1e-3))
        total = sum(float(number(value)) for _, _, value in capacitors)

        body.append(f"\n*D_NET {index(net.name)} {number(total)}\n\n*CONN\n")
        for kind, name, direction, cell, (x, y) in net.pins:
            line = f"*{kind} {mapped(name)} {direction} *C {x:.3f} {y:.3f}"
            body.append(line + (f" *D {cell}\n" if cell else "\n"))

        body.append("\n*CAP\n")
        for position, (first, second, value) in enumerate(capacitors, 1):
            nodes = first if second is None else f"{first} {second}"
            body.append(f"{position} {nodes} {number(value)}\n")

        if net.resistors:
            body.append("\n*RES\n")
            for position, (first, second, value) in enumerate(net.resistors, 1):
                body.append(f"{position} {mapped(first)} {mapped(second)} {number(value)}\n")
        body.append("\n*END\n")

    text = [
        "// Synthetic sample in the style of OpenRCX, written by tests/cases/make_sample_spef.py.\n",
        "// Edit the script, not this file.\n",
        HEADER,
        "\n*NAME_MAP\n\n",
    ]
    text += [f"*{position} {name}\n" for name, position in names.items()]
    text.append("\n*PORTS\n\n")
    text += [f"{mapped(name)} {direction} *C {x:.3f} {y:.3f}\n" for _, name, direction, _, (x, y) in ports]
    return "".join(text + body)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default=Path(__file__).with_name("sample.spef"))
    args = parser.parse_args()
    nets, couplings = build(random.Random(SEED))
    Path(args.out).write_text(write(nets, couplings))


if __name__ == "__main__":
    main()

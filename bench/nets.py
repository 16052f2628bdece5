"""Lines and trees of a given node count for the benchmark, written like tests/cases/make_nets.py."""

import importlib.util
import random
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

_spec = importlib.util.spec_from_file_location("make_nets", ROOT / "tests" / "cases" / "make_nets.py")
make_nets = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(make_nets)

SEED = make_nets.SEED
DRIVER_CELL = make_nets.DRIVER_CELL
SINK_CELL = make_nets.SINK_CELL
DRIVER_PIN = ("A", "X")
SINK_PIN = ("A", "Y")

# share of the nodes, wire in um and sinks of each tree branch
TREE_BRANCHES = ((0.40, 1200.0, 3), (0.30, 900.0, 2), (0.20, 600.0, 2), (0.10, 300.0, 1))
STRAIGHT = 0.85
LAYER_RUN = 50.0


class BenchNet(make_nets.Net):
    # the kit's buf_4 drives X, not the Y of make_nets.py, and OpenSTA reads these nets too
    def driver(self):
        name = f"u0:{DRIVER_PIN[1]}"
        self.pins.append((name, "O", DRIVER_CELL))
        self.ground[name] = 0.0
        return name


def line(nodes):
    """1 mm of Metal2 cut into nodes - 1 equal pieces, the sink at its end."""
    net = BenchNet("n_line")
    pieces = nodes - 1
    previous = net.driver()
    for position in range(pieces):
        node = net.sink() if position == pieces - 1 else net.node()
        net.wire(previous, node, 1000.0 / pieces, make_nets.METAL2)
        previous = node
    return net


def tree(nodes, rng):
    """Four branches at the driver with a fixed length of wire, cut finer as nodes grows.

    Each branch is mostly a straight route with spurs. The first sink ends the route and
    the others hang off random nodes of the branch, as in make_nets.py.
    """
    net = BenchNet("n_tree")
    driver = net.driver()
    counts = [round(share * (nodes - 1)) for share, _, _ in TREE_BRANCHES]
    counts[0] += nodes - 1 - sum(counts)
    for count, (_, length, sinks) in zip(counts, TREE_BRANCHES):
        piece = length / count
        branch_nodes = []
        tip = driver
        layer = rng.choice(make_nets.LAYERS)
        for position in range(count):
            if position >= count - sinks:
                parent = tip if position == count - sinks else rng.choice(branch_nodes)
                node = net.sink()
            else:
                parent = tip if not branch_nodes or rng.random() < STRAIGHT else rng.choice(branch_nodes)
                node = net.node()
                branch_nodes.append(node)
            layer = _segment(net, parent, node, piece * rng.uniform(0.5, 1.5), layer, rng)
            if parent == tip and position < count - sinks:
                tip = node
    return net


def _segment(net, first, second, length, layer, rng):
    """One piece of wire; the route changes layer through a via about every LAYER_RUN um."""
    via = rng.random() < min(1.0, length / LAYER_RUN)
    if via:
        layer = rng.choice([other for other in make_nets.LAYERS if other is not layer])
    net.wire(first, second, length, layer)
    if via:
        net.resistors[-1] = (first, second, net.resistors[-1][2] + make_nets.VIA)
    return layer


def build(shape, nodes):
    rng = random.Random(f"{SEED}:bench:{shape}:{nodes}")
    if shape == "line":
        return line(nodes)
    if shape == "tree":
        return tree(nodes, rng)
    raise ValueError(f"no shape {shape}")


def node_count(net):
    return len(net.ground)


def spef_text(name, net):
    # OpenSTA knows no NH among the SPEF units, and these nets hold no inductor
    text = make_nets.write(name, net)
    text = text.replace("tests/cases/make_nets.py", "bench/nets.py", 1).replace('*PROGRAM "make_nets.py"', '*PROGRAM "bench/nets.py"', 1)
    return text.replace("*L_UNIT 1 NH", "*L_UNIT 1 HENRY", 1)


def verilog_text(top, net):
    """A wrapper netlist of the net: the buffer driven from a port, every sink inverter out to its own port."""
    sinks = [pin for pin, direction, _ in net.pins if direction == "I"]
    outputs = [f"out{position}" for position in range(1, len(sinks) + 1)]
    lines = [
        f"module {top} (in, {', '.join(outputs)});",
        "  input in;",
        f"  output {', '.join(outputs)};",
        f"  wire {net.name};",
        f"  {DRIVER_CELL} u0 (.{DRIVER_PIN[0]}(in), .{DRIVER_PIN[1]}({net.name}));",
    ]
    for sink, output in zip(sinks, outputs):
        instance = sink.partition(":")[0]
        lines.append(f"  {SINK_CELL} {instance} (.{SINK_PIN[0]}({net.name}), .{SINK_PIN[1]}({output}));")
    lines.append("endmodule")
    return "\n".join(lines) + "\n"

"""Transistor-level reference runs of nets in ngspice: driver cell, full RC network and receiver cells."""

import argparse
import math
import re
import string
import time
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from werom import receivers, response, spef as spef_files
from werom.characterise import kit, runner
from werom.characterise.cells import EDGES
from werom.characterise.command import extract
from werom.characterise.corners import corner as find_corner
from werom.characterise.decks import LEAD_PS
from werom.checks.steps import read_wrdata
from werom.errors import SimulationError, WeromError
from werom.tools import ngspice

TEMPLATE = Path(__file__).resolve().parents[1] / "decks" / "net_run.sp.tmpl"
POWER, GROUND = "VDD", "VSS"

# the receiver of a sink without a *D cell
RECEIVER = ("sg13g2_inv_4", "A")
RECEIVER_LOAD_FF = receivers.LOAD_FF

# Against runs at reltol 1e-7 with four times the points, these options keep the delays and
# slews of inv_4 on N2 and N3 and buf_8 on N1 and N4 (tests/cases/wires) within 0.01 ps.
OPTIONS = "klu method=gear reltol=1e-5 trtol=0.15 chgtol=1e-16 abstol=1e-12"
EDGE_STEPS = 40
WINDOW_STEPS = 2000

# The window after the input edge starts from an RC bound with a guessed drive resistance,
# and grows fourfold until every node has crossed all its levels.
DRIVE_KOHM = 2.0
WINDOW_FACTOR = 3.0
WINDOW_FLOOR_PS = 100.0
WINDOW_GROWTH = 4.0
WINDOW_TRIES = 3

# a given waveform must swing at least this share of the supply
FULL_SWING = 0.9

PS = 1e-12


@dataclass
class Stage:
    """A driver cell on one SPEF net.

    related is the input that the edge comes in on (default: the cell's only input) and side the
    levels of the other inputs (default: the one side state that lets related through). into names
    the sink of the net upstream that is this cell's related pin (default: that net's only sink).
    """

    cell: str
    spef: object
    net: str
    related: str | None = None
    side: dict | None = None
    into: str | None = None
    port_load: float | None = None


@dataclass
class Point:
    """A node's first crossing of its 50% level and its 20% to 80% slew, in ps."""

    t50: float
    slew: float


@dataclass
class NetEdge:
    """One edge of one net: edge is the net's own edge, input_edge that of the driver's related pin."""

    net: str
    cell: str
    edge: str
    input_edge: str
    input: Point
    pin: Point
    sinks: dict
    upstream: list = field(default_factory=list)
    seconds: float = 0.0
    runs: int = 0
    deck: Path | None = None

    @property
    def cell_delay(self):
        return self.pin.t50 - self.input.t50

    @property
    def delays(self):
        """Wire delay of every sink, t50 at the sink less t50 at the driver pin."""
        return {sink: point.t50 - self.pin.t50 for sink, point in self.sinks.items()}

    @property
    def slews(self):
        return {sink: point.slew for sink, point in self.sinks.items()}


@dataclass
class Placed:
    """A stage with its cells resolved and its nodes named for the deck."""

    number: int
    stage: Stage
    related: str
    pin: str
    side: dict
    sense: str
    circuit: object
    nodes: dict
    input: str
    receivers: dict


@dataclass
class Chain:
    stages: list
    netlists: dict
    ports: dict

    @property
    def title(self):
        return " > ".join(f"{placed.stage.net} by {placed.stage.cell}" for placed in self.stages)

    def edges(self, input_edge):
        """(related pin edge, net edge) of every stage."""
        found = []
        edge = input_edge
        for placed in self.stages:
            out = edge if placed.sense == "positive_unate" else other_edge(edge)
            found.append((edge, out))
            edge = out
        return found

    def saves(self):
        nodes = ["in"]
        for placed in self.stages:
            nodes += [placed.nodes[placed.circuit.driver]] + [placed.nodes[sink] for sink in placed.circuit.sinks]
        return list(dict.fromkeys(nodes))


def other_edge(edge):
    return "fall" if edge == "rise" else "rise"


# the chain

def only(values, what):
    if len(values) != 1:
        raise WeromError(f"{what} is one of {', '.join(values)}; name it")
    return values[0]


def side_state(spec, related, pin, side):
    states = spec.side_states(related, pin)
    if side is None:
        if len(states) != 1:
            shown = "; ".join(", ".join(f"{name}={level}" for name, level in state.items()) for state in states)
            raise WeromError(f"{spec.name} {related} to {pin} has {len(states)} side states ({shown}); give one")
        return states[0]
    side = {name: int(level) for name, level in side.items()}
    if side not in states:
        raise WeromError(f"{spec.name}: with {side} the pin {related} does not switch {pin}")
    return side


def node_names(circuit, number):
    """Deck node of every net node; a net without resistors is one node."""
    nodes = [node for node in circuit.nodes() if node is not None]
    if circuit.is_lumped():
        return {node: f"n{number}_0" for node in nodes}
    return {node: f"n{number}_{k}" for k, node in enumerate(nodes)}


def place(number, stage, upstream):
    parsed = stage.spef if isinstance(stage.spef, spef_files.Spef) else spef_files.read_spef(stage.spef)
    net = parsed.net(stage.net)
    spec = receivers.spec(stage.cell)
    related = stage.related or only(list(spec.inputs), f"the related pin of {stage.cell}")
    if related not in spec.inputs:
        raise WeromError(f"{stage.cell} has no input {related}")
    pin = only(list(spec.outputs), f"the output of {stage.cell}")
    side = side_state(spec, related, pin, stage.side)
    if net.driver.cell is not None and net.driver.cell != stage.cell:
        raise WeromError(f"{parsed.path}: net {net.name} is driven by {net.driver.cell}, not {stage.cell}")

    circuit, _ = parsed.circuit(stage.net)
    nodes = node_names(circuit, number)
    if upstream is None:
        if stage.into is not None:
            raise WeromError(f"{stage.cell} on {net.name} is the first stage, so it takes no sink upstream")
        source = "in"
    else:
        into = stage.into or only(upstream.circuit.sinks, f"the sink of {upstream.stage.net} that feeds {stage.cell}")
        if into not in upstream.receivers:
            raise WeromError(f"{into} is not a sink of {upstream.stage.net}")
        del upstream.receivers[into]
        source = upstream.nodes[into]

    delimiter = parsed.header["*DELIMITER"]
    loads = {}
    for sink in net.sinks:
        if not sink.cell and stage.port_load is not None:
            loads[sink.name] = ("", stage.port_load, {})
            continue
        cell, pin_name = (sink.cell, sink.name.rpartition(delimiter)[2]) if sink.cell else RECEIVER
        loads[sink.name] = (cell, pin_name, receivers.side_levels(cell, pin_name))
    return Placed(number, stage, related, pin, side, spec.sense_in(related, pin, side), circuit, nodes, source, loads)


def prepare(stages, out="build"):
    """The chain of stages, with the extracted netlist of every cell (signoff extracts the missing ones)."""
    if not stages:
        raise WeromError("a net run needs at least one stage")
    placed = []
    for number, stage in enumerate(stages, 1):
        placed.append(place(number, stage, placed[-1] if placed else None))
    cells = sorted({item.stage.cell for item in placed} | {cell for item in placed for cell, _, _ in item.receivers.values() if cell})
    extract(cells, out)
    netlists = {cell: runner.netlist_path(out, cell).resolve() for cell in cells}
    ports = {cell: kit.netlist_ports(netlists[cell], cell) for cell in cells}
    for cell in cells:
        spec = receivers.spec(cell)
        missing = [port for port in (POWER, GROUND, *spec.inputs, *spec.outputs) if port not in ports[cell]]
        if missing:
            raise WeromError(f"{netlists[cell]}: .subckt {cell} has no port {', '.join(missing)}")
    return Chain(placed, netlists, ports)


# the deck

def rail(level):
    return "vdd" if level else "vss"


def instance(name, cell, ports, connections, netlist):
    unknown = [port for port in ports if port not in connections]
    if unknown:
        raise WeromError(f"{netlist}: .subckt {cell} has ports {', '.join(unknown)} that are not pins of the cell")
    return f"{name} {' '.join(connections[port] for port in ports)} {cell}"


def stage_text(chain, placed):
    stage, circuit, nodes = placed.stage, placed.circuit, placed.nodes
    s = placed.number
    spec = receivers.spec(stage.cell)
    side = ", ".join(f"{name}={level}" for name, level in placed.side.items())
    lines = [f"* stage {s}: {stage.cell} {placed.related} to {placed.pin}" + (f" with {side}" if side else "") + f", net {stage.net}"]

    connections = {POWER: "vdd", GROUND: "vss", placed.related: placed.input, placed.pin: nodes[circuit.driver]}
    connections |= {name: rail(level) for name, level in placed.side.items()}
    connections |= {name: f"d{s}_{name.lower()}" for name in spec.outputs if name != placed.pin}
    lines.append(instance(f"xd{s}", stage.cell, chain.ports[stage.cell], connections, chain.netlists[stage.cell]))

    lines.append(f"* {nodes[circuit.driver]} is the driver pin {circuit.driver}")
    lines += [f"* {nodes[sink]} is sink {sink}" for sink in circuit.sinks]
    for k, resistor in enumerate(circuit.resistors, 1):
        lines.append(f"r{s}_{k} {nodes[resistor.node1]} {nodes[resistor.node2]} {resistor.value * 1e3:.12g}")
    for k, capacitor in enumerate(circuit.capacitors, 1):
        second = "0" if capacitor.node2 is None else nodes[capacitor.node2]
        if capacitor.value > 0 and nodes[capacitor.node1] != second:
            lines.append(f"c{s}_{k} {nodes[capacitor.node1]} {second} {capacitor.value:.12g}f")
    for k, inductor in enumerate(circuit.inductors, 1):
        lines.append(f"l{s}_{k} {nodes[inductor.node1]} {nodes[inductor.node2]} {inductor.value:.12g}n")

    # receivers
    for j, sink in enumerate(circuit.sinks, 1):
        if sink not in placed.receivers:
            lines.append(f"* sink {sink} is the related pin of stage {s + 1}")
            continue
        cell, pin, levels = placed.receivers[sink]
        if not cell:
            lines.append(f"cport{s}_{j} {nodes[sink]} 0 {pin:.12g}f")
            continue
        outputs = receivers.spec(cell).outputs
        loads = {name: f"o{s}_{j}" + (f"_{name.lower()}" if len(outputs) > 1 else "") for name in outputs}
        connections = {POWER: "vdd", GROUND: "vss", pin: nodes[sink]} | {name: rail(level) for name, level in levels.items()} | loads
        lines.append(instance(f"xr{s}_{j}", cell, chain.ports[cell], connections, chain.netlists[cell]))
        lines += [f"c{load} {load} 0 {RECEIVER_LOAD_FF:.12g}f" for load in loads.values()]
    return "\n".join(lines)


def source_text(points):
    pairs = [f"{t * PS:.12g} {v:.9g}" for t, v in points]
    rows = [" ".join(pairs[at:at + 4]) for at in range(0, len(pairs), 4)]
    return "\n".join(["vin in 0 pwl("] + [f"+ {row}" for row in rows] + ["+ )"])


def deck(chain, corner, points, input_edge, stop, step, data):
    values = {
        "title": chain.title, "input_edge": input_edge, "corner": corner.name,
        "models": str(ngspice.models_file()), "section": corner.section,
        "includes": "\n".join(f".include {path}" for path in chain.netlists.values()),
        "temp": f"{corner.temp:g}", "options": OPTIONS, "vdd": f"{corner.vdd:g}",
        "source": source_text(points),
        "stages": "\n\n".join(stage_text(chain, placed) for placed in chain.stages),
        "saves": " ".join(f"v({node})" for node in chain.saves()),
        "t_step": f"{step * PS:.12g}", "t_stop": f"{stop * PS:.12g}", "t_max": f"{step * PS:.12g}", "data": data,
    }
    try:
        return string.Template(TEMPLATE.read_text()).substitute(values)
    except OSError as error:
        raise WeromError(f"no deck template {TEMPLATE}: {error.strerror}") from None


# input waveforms

def ramp(slew, edge, vdd, thresholds):
    """(ps, V) points of a straight ramp with the given 20% to 80% slew in ps, after LEAD_PS at the old level."""
    lower, upper = (thresholds.lower_rise, thresholds.upper_rise) if edge == "rise" else (thresholds.lower_fall, thresholds.upper_fall)
    length = slew * thresholds.derate / ((upper - lower) / 100)
    before, after = (0.0, vdd) if edge == "rise" else (vdd, 0.0)
    return [(0.0, before), (LEAD_PS, before), (LEAD_PS + length, after)]


def waveform_edge(points, vdd):
    """The edge of a piecewise-linear waveform of (ps, V) points, checked to be one that a run can take."""
    if len(points) < 2:
        raise WeromError("a waveform needs at least two points")
    times = [t for t, _ in points]
    if not all(math.isfinite(t) and math.isfinite(v) for t, v in points) or times[0] < 0:
        raise WeromError("a waveform's times and volts must be finite, its times from 0 ps on")
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise WeromError("a waveform's times must rise from point to point")
    swing = points[-1][1] - points[0][1]
    if abs(swing) < FULL_SWING * vdd:
        raise WeromError(f"the waveform moves {swing:+.4g} V; it must run from one rail to the other of {vdd:g} V")
    return "rise" if swing > 0 else "fall"


def edge_span(points):
    """ps from the first change of the waveform to its last."""
    moving = [(first[0], second[0]) for first, second in zip(points, points[1:]) if first[1] != second[1]]
    return moving[-1][1] - moving[0][0]


def window(chain):
    """ps after the input edge: a bound on each stage's RC time with a guessed drive resistance."""
    tau = 0.0
    for placed in chain.stages:
        wire = placed.circuit.total_capacitance()
        tau += (DRIVE_KOHM + sum(resistor.value for resistor in placed.circuit.resistors)) * wire
    return max(WINDOW_FACTOR * tau, WINDOW_FLOOR_PS)


# measurement

class Unfinished(Exception):
    """Nodes that have not crossed every level by the end of the run."""


def levels(thresholds, vdd, edge, kind):
    """(50%, lower, upper) in volts; kind is input or output."""
    return tuple(vdd * getattr(thresholds, f"{name}_{edge}") / 100 for name in (kind, "lower", "upper"))


def point(times, values, edge, volts, derate, where):
    """The Point of one node, from the first crossing of each level."""
    middle, lower, upper = volts
    start = values[0]
    if (edge == "rise" and start >= lower) or (edge == "fall" and start <= upper):
        raise SimulationError(f"{where} starts at {start:.4g} V, beyond its slew levels, so it cannot {edge}; "
                              f"the edge or the side state is not the one asked for")
    found = {}
    for level in (lower, middle, upper):
        hits = response.crossings(times, values, level)
        if len(hits) == 0:
            raise Unfinished(where)
        found[level] = float(hits[0])
    slew = found[upper] - found[lower] if edge == "rise" else found[lower] - found[upper]
    if not slew > 0:
        raise SimulationError(f"{where} crosses its slew levels in the wrong order")
    return Point(found[middle], slew / derate)


def measure(chain, thresholds, vdd, times, volts, input_edge):
    """The NetEdge of the last stage, with those of the stages upstream, or Unfinished."""
    found, unfinished = [], []

    def take(node, edge, kind, where):
        try:
            return point(times, volts[node], edge, levels(thresholds, vdd, edge, kind), thresholds.derate, where)
        except Unfinished:
            unfinished.append(where)
            return None

    for placed, (related_edge, edge) in zip(chain.stages, chain.edges(input_edge)):
        circuit, nodes = placed.circuit, placed.nodes
        name = f"{placed.stage.cell} {placed.related}"
        found.append(NetEdge(
            placed.stage.net, placed.stage.cell, edge, related_edge,
            take(placed.input, related_edge, "input", name),
            take(nodes[circuit.driver], edge, "output", f"driver pin {circuit.driver}"),
            {sink: take(nodes[sink], edge, "output", f"sink {sink}") for sink in circuit.sinks},
        ))
    if unfinished:
        raise Unfinished(", ".join(unfinished))
    last = found[-1]
    last.upstream = found[:-1]
    return last


# runs

def run_name(chain, label, input_edge):
    stem = re.sub(r"[^A-Za-z0-9_.-]", "_", ".".join(f"{placed.stage.net}-{placed.stage.cell}" for placed in chain.stages))
    return f"{stem}.{label}.{input_edge}"


def run_edge(chain, corner, thresholds, points, input_edge, root, name):
    """The NetEdge of one input waveform; the window grows until every node has crossed its levels."""
    folder = ngspice.worker_folder(root)
    saves = chain.saves()
    end = points[-1][0]
    after = window(chain)
    seconds = 0.0
    for attempt in range(WINDOW_TRIES):
        stop = end + after
        label = name + (f".{attempt}" if attempt else "")
        data = f"{label}.data"
        (folder / data).unlink(missing_ok=True)
        step = min(edge_span(points) / EDGE_STEPS, stop / WINDOW_STEPS)
        text = deck(chain, corner, points, input_edge, stop, step, data)
        started = time.monotonic()
        ngspice.run(text, root, label, [])
        seconds += time.monotonic() - started
        times, volts = read_wrdata(folder / data, {node: f"v({node})" for node in saves}, stop)
        try:
            found = measure(chain, thresholds, corner.vdd, times, volts, input_edge)
        except Unfinished as error:
            unfinished = str(error)
            after *= WINDOW_GROWTH
            continue
        found.seconds, found.runs, found.deck = seconds, attempt + 1, folder / f"{label}.sp"
        return found
    raise SimulationError(f"{name}: {unfinished} did not cross every level in {stop:.6g} ps, after {WINDOW_TRIES} runs; see {folder}")


def run_stages(stages, slew=None, waveform=None, corner="typ", out="build", root=None):
    """{net edge: NetEdge} of the last stage, with a ramp of slew ps (both edges) or one (ps, V) waveform
    at the first stage's related pin. out holds the extracted cells, root the run folders (default out/netrun)."""
    if (slew is None) == (waveform is None):
        raise WeromError("give an input slew or a waveform, not both or neither")
    corner = find_corner(corner) if isinstance(corner, str) else corner
    thresholds, _ = kit.read_liberty(corner, [])
    chain = prepare(stages, out)
    root = Path(out) / "netrun" if root is None else Path(root)

    if waveform is not None:
        points = [(float(t), float(v)) for t, v in waveform]
        inputs = [(waveform_edge(points, corner.vdd), points, "pwl")]
    else:
        if not slew > 0:
            raise WeromError(f"input slew {slew} ps")
        inputs = [(edge, ramp(slew, edge, corner.vdd, thresholds), f"{slew:g}ps") for edge in EDGES]

    found = {}
    for input_edge, points, label in inputs:
        result = run_edge(chain, corner, thresholds, points, input_edge, root, f"{run_name(chain, label, input_edge)}.{corner.name}")
        found[result.edge] = result
    return {edge: found[edge] for edge in EDGES if edge in found}


def run_net(cell, spef, net, slew=None, waveform=None, corner="typ", related=None, side=None, out="build", root=None):
    """{net edge: NetEdge} of one driver cell on one SPEF net; see run_stages."""
    return run_stages([Stage(cell, spef, net, related, side)], slew, waveform, corner, out, root)


# the table

HEADINGS = ("net", "driver", "slew", "edge", "cell delay", "pin slew", "sink", "wire delay", "sink slew", "run")


def table_rows(net, cell, slew, results):
    rows = []
    for edge, result in results.items():
        for number, sink in enumerate(result.sinks):
            first = number == 0
            rows.append((net if first else "", cell if first else "", f"{slew:g}" if first else "", edge if first else "",
                         f"{result.cell_delay:.2f}" if first else "", f"{result.pin.slew:.2f}" if first else "",
                         sink, f"{result.delays[sink]:.3f}", f"{result.slews[sink]:.2f}",
                         f"{result.seconds:.2f} s" if first else ""))
    return rows


def table(rows):
    widths = [max(len(str(row[k])) for row in [HEADINGS, *rows]) for k in range(len(HEADINGS))]
    lines = ["  ".join(str(text).rjust(width) for text, width in zip(row, widths)) for row in [HEADINGS, *rows]]
    return "\n".join(lines[:1] + ["  ".join("-" * width for width in widths)] + lines[1:])


def _job(job):
    spef, net, cell, slew, corner, out = job
    return run_net(cell, spef, net, slew=slew, corner=corner, out=out)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m werom.netrun", description="reference runs of SPEF nets in ngspice, ps throughout")
    parser.add_argument("spef", nargs="+", help="SPEF files; every net of each is run")
    parser.add_argument("--cell", action="append", required=True, help="driver cell (repeatable)")
    parser.add_argument("--slew", action="append", type=float, required=True, help="input slew in ps, 20%% to 80%% (repeatable)")
    parser.add_argument("--corner", default="typ")
    parser.add_argument("--out", default="build", help="build folder with extracted/ (default build)")
    parser.add_argument("--jobs", type=int, default=1, help="ngspice processes at once (default 1)")
    args = parser.parse_args(argv)
    if args.jobs < 1:
        raise WeromError("--jobs must be 1 or more")

    jobs = [(path, net, cell, slew, args.corner, args.out)
            for path in args.spef for net in spef_files.read_spef(path).net_names() for cell in args.cell for slew in args.slew]
    # extraction once, here, rather than in every worker at once
    for path, net, cell in dict.fromkeys(job[:3] for job in jobs):
        prepare([Stage(cell, path, net)], args.out)
    started = time.monotonic()
    with ProcessPoolExecutor(max_workers=args.jobs) as pool:
        results = list(pool.map(_job, jobs))
    rows = [row for (_, net, cell, slew, _, _), found in zip(jobs, results) for row in table_rows(net, cell, slew, found)]
    print(table(rows))
    runs = [result for found in results for result in found.values()]
    print(f"{len(runs)} runs, {sum(result.seconds for result in runs) / len(runs):.2f} s a run on average, "
          f"{time.monotonic() - started:.1f} s in all with {args.jobs} at once")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())

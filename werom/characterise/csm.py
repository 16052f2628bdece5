"""werom csm: current-source models of the driver arcs at one corner, from ngspice DC sweeps."""

import itertools
import json
import math
import os
import re
import shutil
import subprocess
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from werom.characterise import cells as cell_specs
from werom.characterise import command, decks, runner
from werom.characterise.cells import CELLS, UNATE
from werom.characterise.corners import CORNERS, corner as find_corner
from werom.errors import LineError, SimulationError, WeromError
from werom.tools import ngspice

POWER, GROUND = decks.POWER, decks.GROUND
RAILS = (POWER, GROUND)
MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
UNITS = {"voltage": "V", "current": "mA", "capacitance": "fF", "time": "ps", "charge": "fC"}
FF = 1e-15

# moves between the two operating points, as shares of vdd
SWITCHED = 0.5
QUIET = 0.1

# grids in V: steps near the rails and in the switching region between vdd/4 and 3vdd/4
MARGIN = 0.1
INPUT_STEPS = (0.1, 0.075)
OUTPUT_STEPS = (0.05, 0.075)
REFERENCE_STEP = 0.025
VOLTS_TOLERANCE = 1e-6

# We take the capacitances from small-signal AC runs rather than the PSP operating-point
# values, because those name the model's own source and drain, which swap with the sign of
# vds. Summed by terminal with the swap undone they came within 1% (output) and 3% (Miller)
# of the AC figures on inv_4, 9% at the worst point.
# The runs are at 1 GHz, near the pace of an edge, so that an internal node behind a transistor
# that is barely on stays apart from the output as it does while the output switches. At 1 MHz
# it followed through gigaohms, and a21oi_1 A2 came out 4.5% slow in pin slew on N3 (2.5% at 1 GHz).
FREQUENCY = 1e9

# The stage's internal nodes are left free in every AC run, so that the stack nodes behind a
# conducting transistor share their charge with the output and the inputs (net5 of xor2_1
# behind X3, net2 of a21oi_1 behind X3). Tied to ground, they took A's Miller capacitance on
# xor2_1 with B high from 1.9 fF to 0.003 fF, and a21oi_1 A1 came out 6% fast.
# A capacitance deck holds at most this many points, because ngspice.parse_values looks every
# printed name up in a list and a 3-axis stage prints 65,000.
CHUNK_POINTS = 450

# An input whose transistors do not touch the output couples to it through nothing, and its mean
# Miller capacitance comes out as AC noise around zero, so a mean this far below zero is taken as 0 fF.
MILLER_NOISE = 1e-4

SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[fpnumk])?", re.IGNORECASE)


def register(subparsers):
    parser = subparsers.add_parser("csm", help="current-source models of every driver arc at one corner, from ngspice DC sweeps")
    parser.add_argument("--corner", default="typ", choices=list(CORNERS), help="corner (default typ)")
    parser.add_argument("--cells", nargs="+", metavar="CELL", help=f"cells to model (default: {' '.join(CELLS)})")
    parser.add_argument("--out", default="build", help="build folder (default build)")
    parser.add_argument("--jobs", type=int, default=os.cpu_count(), help="ngspice processes at once (default: one a core)")
    parser.add_argument("--grid-check", metavar="FILE",
                        help=f"also sweep every stage on a {REFERENCE_STEP * 1000:g} mV grid and write the tables' error against it to FILE")
    parser.set_defaults(handler=run)


# netlist

@dataclass(frozen=True)
class Transistor:
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    model: str
    parameters: str

    @property
    def channel(self):
        return self.drain, self.source

    def line(self, gate=None):
        return " ".join((self.name, self.drain, gate or self.gate, self.source, self.bulk, self.model, self.parameters))


@dataclass(frozen=True)
class Netlist:
    cell: str
    path: str
    ports: tuple
    transistors: tuple
    capacitors: tuple

    def nodes(self):
        """Every node off the rails, ports first, then in order of appearance."""
        found = list(self.ports)
        for transistor in self.transistors:
            found += [transistor.drain, transistor.gate, transistor.source, transistor.bulk]
        for _, first, second, _ in self.capacitors:
            found += [first, second]
        return [node for node in dict.fromkeys(found) if node not in RAILS]


def spice_number(text):
    match = NUMBER.fullmatch(text)
    if not match:
        raise ValueError(text)
    return float(match[1]) * SCALE[(match[2] or "").lower()]


def _transistor(words, path, number):
    if len(words) < 6 or any("=" in word for word in words[:6]):
        raise LineError(path, number, "a transistor needs a name, drain, gate, source, bulk and model")
    name, drain, gate, source, bulk, model = words[:6]
    if model not in MODELS:
        raise LineError(path, number, f"model {model} is not one of {', '.join(MODELS)}")
    parameters = words[6:]
    wrong = [word for word in parameters if not re.fullmatch(r"[A-Za-z_]\w*=\S+", word)]
    if wrong:
        raise LineError(path, number, f"{wrong[0]!r} is not name=value")
    if not {"w", "l"} <= {word.split("=")[0].lower() for word in parameters}:
        raise LineError(path, number, f"{name} has no w= or no l=")
    return Transistor(name, drain, gate, source, bulk, model, " ".join(parameters))


def _capacitor(words, path, number):
    if len(words) != 4:
        raise LineError(path, number, "a wiring capacitor needs a name, two nodes and a value")
    try:
        farads = spice_number(words[3])
    except ValueError:
        raise LineError(path, number, f"capacitance {words[3]!r} is not a number") from None
    if not math.isfinite(farads) or farads < 0:
        raise LineError(path, number, f"capacitance {words[3]} is not a positive number")
    return words[0], words[1], words[2], farads / FF


def read_netlist(path, spec):
    """The transistors and wiring capacitors of the cell's .subckt in an extracted netlist."""
    path = Path(path)
    if not path.is_file():
        raise WeromError(f"no netlist at {path}")
    lines = []
    for number, raw in enumerate(path.read_text(errors="replace").splitlines(), 1):
        text = raw.strip()
        if text.startswith("+") and lines:
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + text[1:])
        elif text and not text.startswith("*"):
            lines.append((number, text))

    ports, transistors, capacitors, closed = None, [], [], False
    for number, text in lines:
        words = text.split()
        keyword = words[0].lower()
        if ports is None:
            if keyword == ".subckt" and len(words) > 1 and words[1] == spec.name:
                ports = tuple(word for word in words[2:] if "=" not in word)
            continue
        if keyword == ".ends":
            closed = True
            break
        if keyword.startswith("x"):
            transistors.append(_transistor(words, path, number))
        elif keyword.startswith("c"):
            capacitors.append(_capacitor(words, path, number))
        else:
            raise LineError(path, number, f"{words[0]} is neither a transistor nor a wiring capacitor")

    if ports is None:
        raise WeromError(f"{path} has no .subckt {spec.name}")
    if not closed:
        raise WeromError(f"{path}: .subckt {spec.name} has no .ends")
    missing = [port for port in (POWER, GROUND, *spec.inputs, *spec.outputs) if port not in ports]
    if missing:
        raise WeromError(f"{path}: .subckt {spec.name} has no port {', '.join(missing)}")
    names = [transistor.name.lower() for transistor in transistors]
    if len(set(names)) != len(names):
        raise WeromError(f"{path}: two transistors share a name")
    channels = {node for transistor in transistors for node in transistor.channel}
    gates = {transistor.gate for transistor in transistors}
    for pin in spec.outputs:
        if pin not in channels:
            raise WeromError(f"{path}: output {pin} is the source or drain of no transistor")
    for pin in spec.inputs:
        if pin not in gates:
            raise WeromError(f"{path}: input {pin} is the gate of no transistor")
    return Netlist(spec.name, str(path), ports, tuple(transistors), tuple(capacitors))


# channel-connected components

@dataclass(frozen=True)
class Component:
    transistors: tuple
    nodes: tuple
    outputs: tuple

    @property
    def gates(self):
        return tuple(dict.fromkeys(transistor.gate for transistor in self.transistors))


def components(netlist, outputs):
    """The netlist's channel-connected components with the rails left out, each with its outputs:
    its nodes that are an output pin or the gate of a transistor outside it."""
    parent = {}

    def root(node):
        while parent[node] != node:
            parent[node] = parent[parent[node]]
            node = parent[node]
        return node

    for transistor in netlist.transistors:
        ends = [node for node in transistor.channel if node not in RAILS]
        for node in ends:
            parent.setdefault(node, node)
        if len(ends) == 2:
            parent[root(ends[0])] = root(ends[1])

    groups = {}
    for transistor in netlist.transistors:
        ends = [node for node in transistor.channel if node not in RAILS]
        if ends:
            groups.setdefault(root(ends[0]), []).append(transistor)

    order = {node: at for at, node in enumerate(netlist.nodes())}
    found = []
    for members in groups.values():
        nodes = sorted({node for transistor in members for node in transistor.channel if node not in RAILS}, key=order.get)
        outside = {transistor.gate for transistor in netlist.transistors if transistor not in members}
        found.append(Component(tuple(members), tuple(nodes), tuple(node for node in nodes if node in outputs or node in outside)))
    return sorted(found, key=lambda part: order[part.nodes[0]])


# stages of an arc

@dataclass(frozen=True)
class Stage:
    """One stage of an arc: a component with its switching gates as inputs and its other gates held.

    loads are the transistors outside the arc's stages whose gate is the output, and terminals the
    levels of their other nodes when their gate capacitance is measured. The gates of the arc's later
    stages are measured with those stages, as their input charge. wiring is the extracted capacitance
    in fF from the output to every node but the inputs, and wiring_miller that to each input.
    internal holds the other extracted capacitors on the stage's internal nodes as (node, node, fF),
    with "0" for a node that the capacitance deck does not hold.
    """

    cell: str
    output: str
    inputs: tuple
    devices: tuple
    held: tuple
    loads: tuple
    terminals: tuple
    wiring: float
    wiring_miller: tuple
    internal: tuple

    @property
    def label(self):
        return f"{self.output}({', '.join(self.inputs)})"


def arc_states(spec):
    """Every related pin in each of its side states, as unate ArcSpecs with when set."""
    found = []
    for arc in spec.arcs:
        states = arc.states(spec)
        if arc.when or len(states) == 1:
            found += states
    return found


def state_key(spec, levels):
    return tuple(levels[pin] for pin in spec.inputs)


def _volts(value):
    return round(value, 4)


def find_stages(netlist, spec, arc, low, high, vdd):
    """The stages of a unate arc in order from its related pin, from the node levels {node: V}
    with the related pin low and high and the side inputs at the arc's levels."""
    where = f"{spec.name} {arc.label}"
    low = low | {POWER: vdd, GROUND: 0.0}
    high = high | {POWER: vdd, GROUND: 0.0}
    parts = components(netlist, spec.outputs)
    watched = {node for part in parts for node in part.outputs} | {transistor.gate for transistor in netlist.transistors}
    missing = [node for node in netlist.nodes() if node not in low or node not in high]
    if missing:
        raise WeromError(f"{where}: no level for node {', '.join(missing)}")

    switching = set()
    for node in sorted(watched):
        moved = abs(high[node] - low[node])
        if moved > SWITCHED * vdd:
            switching.add(node)
        elif moved > QUIET * vdd:
            raise WeromError(f"{where}: {node} moves {moved:.3f} V between the operating points, "
                             f"too far to hold and too little to switch at {vdd:g} V")
    if arc.pin not in switching:
        raise WeromError(f"{where}: {arc.pin} does not switch with {arc.related}")
    if (high[arc.pin] > low[arc.pin]) != (arc.sense == "positive_unate"):
        raise WeromError(f"{where}: {arc.pin} moves against the arc's {arc.sense}")

    active = []
    for part in parts:
        outputs = [node for node in part.outputs if node in switching]
        if len(outputs) > 1:
            raise WeromError(f"{where}: one component switches {', '.join(outputs)}; werom takes one output a stage")
        if outputs:
            active.append((part, outputs[0]))

    driven, ordered = [arc.related], []
    while active:
        ready = [item for item in active if all(gate in driven for gate in item[0].gates if gate in switching)]
        if not ready:
            raise WeromError(f"{where}: {', '.join(output for _, output in active)} switch but are not driven from {arc.related}")
        for item in ready:
            ordered.append(item)
            driven.append(item[1])
            active.remove(item)
    if ordered[-1][1] != arc.pin:
        raise WeromError(f"{where}: the last stage drives {ordered[-1][1]}, not {arc.pin}")
    for at, (_, output) in enumerate(ordered[:-1]):
        if not any(output in part.gates for part, _ in ordered[at + 1:]):
            raise WeromError(f"{where}: {output} switches but drives no later stage")

    stages = []
    staged = {transistor for part, _ in ordered for transistor in part.transistors}
    for part, output in ordered:
        inputs = tuple(node for node in driven if node in part.gates and node in switching and node != output)
        held = tuple((gate, _volts((low[gate] + high[gate]) / 2)) for gate in part.gates if gate not in switching and gate not in RAILS)
        loads = tuple(transistor for transistor in netlist.transistors if transistor.gate == output and transistor not in staged)
        taken = {output, *inputs, *(node for node, _ in held), *RAILS}
        others = dict.fromkeys(node for transistor in loads for node in (transistor.drain, transistor.source, transistor.bulk) if node not in taken)
        terminals = tuple((node, _volts((low[node] + high[node]) / 2)) for node in others)
        wiring, wiring_miller = 0.0, dict.fromkeys(inputs, 0.0)
        for _, first, second, value in netlist.capacitors:
            if output not in (first, second) or first == second:
                continue
            other = second if first == output else first
            if other in wiring_miller:
                wiring_miller[other] += value
            else:
                wiring += value
        present = {*taken, *others}
        inside = {node for transistor in part.transistors for node in transistor.channel} - present
        internal = tuple((first if first in present | inside else "0", second if second in present | inside else "0", value)
                         for _, first, second, value in netlist.capacitors
                         if (first in inside or second in inside) and output not in (first, second))
        stages.append(Stage(spec.name, output, inputs, part.transistors, held, loads, terminals,
                            round(wiring, 6), tuple(round(value, 6) for value in wiring_miller.values()), internal))
    return stages


# ngspice runs

def operating_points(spec, corner, netlist, root, name):
    """{state key: {node: V}} of every input state of the cell, from one ngspice process."""
    setup = decks.Setup(spec, corner, Path(netlist.path), list(netlist.ports), None)
    nodes = netlist.nodes()

    def probe(node):
        return setup.node(node) if node in netlist.ports else f"xdut.{node.lower()}"

    common = setup.common() | {
        "input_sources": "\n".join(f"vin_{setup.node(pin)} {setup.node(pin)} 0 0" for pin in spec.inputs),
    }
    states = spec.states()
    entries = []
    for k, state in enumerate(states):
        entries.append({
            "levels": "\n".join(f"alter vin_{setup.node(pin)} dc = {corner.vdd * state[pin]:g}" for pin in spec.inputs),
            "readings": "\n".join(f"let level_{k}_{j} = v({probe(node)})\nprint level_{k}_{j}" for j, node in enumerate(nodes)),
        })
    deck = decks.Template("csm_levels").fill(common, entries)
    found = ngspice.run(deck, root, name, [f"level_{k}_{j}" for k in range(len(states)) for j in range(len(nodes))])
    return {state_key(spec, state): {node: found[f"level_{k}_{j}"] for j, node in enumerate(nodes)} for k, state in enumerate(states)}


def axis(vdd, steps):
    """Volts from MARGIN below ground to MARGIN above vdd, steps[0] apart near the rails and steps[1] in between."""
    near, middle = steps
    breaks = [-MARGIN, 0.0, vdd / 4, 3 * vdd / 4, vdd, vdd + MARGIN]
    points = [breaks[0]]
    for start, stop, step in zip(breaks, breaks[1:], (near, near, middle, near, near)):
        count = max(1, math.ceil((stop - start) / step - 1e-9))
        points += [start + (stop - start) * j / count for j in range(1, count + 1)]
    return [round(value, 6) for value in points]


def reference_axis(vdd):
    span = vdd + 2 * MARGIN
    count = max(1, round(span / REFERENCE_STEP))
    return [round(-MARGIN + span * j / count, 6) for j in range(count + 1)]


def stage_axes(stage, vdd, reference=False):
    if reference:
        return [reference_axis(vdd)] * (len(stage.inputs) + 1)
    return [axis(vdd, INPUT_STEPS)] * len(stage.inputs) + [axis(vdd, OUTPUT_STEPS)]


def _common(corner, stage):
    return {
        "cell": stage.cell, "corner": corner.name, "output": stage.output, "inputs": " ".join(stage.inputs),
        "models": str(ngspice.models_file()), "section": corner.section, "temp": f"{corner.temp:g}", "options": decks.OPTIONS,
        "supplies": f"vvdd {POWER} 0 {corner.vdd:g}\nvvss {GROUND} 0 0",
        "devices": "\n".join(transistor.line() for transistor in stage.devices),
        "held": "\n".join(f"vhold_{j} {node} 0 {level:.9g}" for j, (node, level) in enumerate(stage.held)),
    }


def _pwl(index, values):
    pairs = [f"{j}, {value:.9g}" for j, value in enumerate(values)]
    rows = [", ".join(pairs[at:at + 8]) for at in range(0, len(pairs), 8)]
    return f"pwl(v({index}),\n+ " + ",\n+ ".join(rows) + ")"


def read_sweep(path, output, last, leading):
    """Currents in mA of one nested dc sweep, rows over the last input's values by the output's,
    after checking that every point ran at the voltages of the grid."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise SimulationError(f"ngspice wrote no {path}") from None
    rows = []
    for line in lines[1:]:
        try:
            rows.append([float(word) for word in line.split()])
        except ValueError:
            raise SimulationError(f"{path}: {line.strip()[:80]!r} is not a row of numbers") from None
    columns = 4 + len(leading)
    if len(rows) != len(last) * len(output) or any(len(row) != columns for row in rows):
        raise SimulationError(f"{path} does not hold {len(last) * len(output)} rows of {columns} numbers")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise SimulationError(f"{path} holds a value that is not a finite number")

    asked = [np.tile(output, len(last))] + [np.full(len(rows), level) for level in leading] + [np.repeat(last, len(output))]
    for column, volts in enumerate(asked, 2):
        worst = np.abs(data[:, column] - volts).max()
        if worst > VOLTS_TOLERANCE:
            raise SimulationError(f"{path}: a point ran {worst:.3g} V away from its grid voltage")
    return (data[:, 1] * 1e3).reshape(len(last), len(output))


def sweep(stage, corner, axes, root, name):
    """Current in mA into the stage's output at every point of axes (one per input, then the output's)."""
    *inputs, output = axes
    drives = ["vindex_out csm_index_out 0 0", f"bdrive_out csm_drive_out 0 v = {_pwl('csm_index_out', output)}",
              f"vmeas_out {stage.output} csm_drive_out 0"]
    for j, (node, values) in enumerate(zip(stage.inputs, inputs)):
        drives += [f"vindex_{j} csm_index_{j} 0 0", f"bdrive_{j} {node} 0 v = {_pwl(f'csm_index_{j}', values)}"]
    saves = " ".join(["i(vmeas_out)", f"v({stage.output})", *(f"v({node})" for node in stage.inputs)])
    last = len(inputs) - 1

    folder = ngspice.worker_folder(root)
    leading = list(itertools.product(*(range(len(values)) for values in inputs[:-1])))
    entries = []
    for k, indices in enumerate(leading):
        data = f"{name}.{k}.data"
        (folder / data).unlink(missing_ok=True)
        entries.append({"outer": "\n".join(f"alter vindex_{j} dc = {index}" for j, index in enumerate(indices)), "data": data})
    common = _common(corner, stage) | {
        "drives": "\n".join(drives), "saves": saves,
        "sweep": f"vindex_out 0 {len(output) - 1} 1 vindex_{last} 0 {len(inputs[-1]) - 1} 1",
    }
    ngspice.run(decks.Template("csm_sweep").fill(common, entries), root, name, [])

    blocks = [read_sweep(folder / entry["data"], output, inputs[-1], [inputs[j][index] for j, index in enumerate(indices)])
              for entry, indices in zip(entries, leading)]
    return np.array(blocks).reshape([len(values) for values in axes])


def charges(stage, corner, points, root, name):
    """Charge per volt in fF drawn through each source (the output's, then each input's) for a small
    signal on each in turn, at each point (volts of each input, then the output's), as
    [point][excited][measured], with the internal nodes free."""
    sources = [f"vset_out {stage.output} 0 dc 0 ac 0"] + [f"vset_{j} {node} 0 dc 0 ac 0" for j, node in enumerate(stage.inputs)]
    devices = [transistor.line() for transistor in stage.devices]
    currents = ["i(vset_out)"] + [f"i(vset_{j})" for j in range(len(stage.inputs))]
    if stage.loads:
        devices += [transistor.line(gate="csm_load") for transistor in stage.loads]
        sources += [f"eload csm_load_drive 0 {stage.output} 0 1", "vload csm_load csm_load_drive dc 0"]
        sources += [f"vterm_{j} {node} 0 {level:.9g}" for j, (node, level) in enumerate(stage.terminals)]
        currents[0] = "i(vset_out) + i(vload)"
    sources += [f"cwire_{j} {first} {second} {value:.9g}f" for j, (first, second, value) in enumerate(stage.internal)]
    signals = ["vset_out"] + [f"vset_{j}" for j in range(len(stage.inputs))]

    entries, names = [], []
    for *volts_in, volts_out in points:
        levels = "\n".join(f"alter {source} dc = {volts:.9g}" for source, volts in zip(signals, [volts_out, *volts_in]))
        for excited in signals:
            k = len(entries)
            excitation = [f"alter {source} ac = {1 if source == excited else 0}" for source in signals]
            readings = [f"let charge_{k}_{j} = imag({current}) / (2 * pi * {FREQUENCY:g})\nprint charge_{k}_{j}"
                        for j, current in enumerate(currents)]
            names += [f"charge_{k}_{j}" for j in range(len(currents))]
            entries.append({"levels": levels, "excitation": "\n".join(excitation), "readings": "\n".join(readings)})
    common = _common(corner, stage) | {"devices": "\n".join(devices), "sources": "\n".join(sources), "frequency": f"{FREQUENCY:g}"}
    found = ngspice.run(decks.Template("csm_capacitance").fill(common, entries), root, name, names)
    return np.array([found[name] / FF for name in names]).reshape(len(points), len(signals), len(signals))


def potential(axes, gradients):
    """The table whose differences along each axis come closest, in least squares, to the
    trapezoidal integral of the given gradient, with its first entry 0.

    An AC run gives the derivatives of a charge, and with the internal nodes free they are not
    exactly those of one function of the node voltages. The least-squares charge keeps the
    part that is, so that the driver conserves charge around any path.
    """
    from scipy.sparse import coo_matrix
    from scipy.sparse.linalg import spsolve

    shape = tuple(len(values) for values in axes)
    index = np.arange(int(np.prod(shape))).reshape(shape)
    rows, columns, values, targets = [], [], [], []
    count = 0
    for axis, (volts, gradient) in enumerate(zip(axes, gradients)):
        below = tuple(slice(0, -1) if other == axis else slice(None) for other in range(len(shape)))
        above = tuple(slice(1, None) if other == axis else slice(None) for other in range(len(shape)))
        steps = np.diff(np.asarray(volts, dtype=float)).reshape([-1 if other == axis else 1 for other in range(len(shape))])
        rise = (0.5 * (gradient[below] + gradient[above]) * steps).ravel()
        low, high = index[below].ravel(), index[above].ravel()
        rows += [np.arange(count, count + len(rise))] * 2
        columns += [low, high]
        values += [-np.ones(len(rise)), np.ones(len(rise))]
        targets.append(rise)
        count += len(rise)
    rows.append(np.array([count]))
    columns.append(np.array([0]))
    values.append(np.array([1.0]))
    targets.append(np.array([0.0]))
    matrix = coo_matrix((np.concatenate(values), (np.concatenate(rows), np.concatenate(columns))), shape=(count + 1, index.size)).tocsr()
    found = spsolve((matrix.T @ matrix).tocsc(), matrix.T @ np.concatenate(targets))
    return found.reshape(shape)


def mean_weights(axes, vdd):
    """Trapezoidal weights of the grid points inside the rails, 0 outside them, summing to 1."""
    weights = np.ones(1)
    for values in axes:
        volts = np.clip(np.asarray(values, dtype=float), 0.0, vdd)
        share = np.zeros(len(volts))
        share[:-1] += np.diff(volts) / 2
        share[1:] += np.diff(volts) / 2
        weights = np.multiply.outer(weights, share)
    return weights.reshape([len(values) for values in axes]) / weights.sum()


def combine(stage, axes, vdd, found):
    """c_out and [c_miller] in fF, the output's charge table and one per input in fC, from the AC
    charges of charges() on the grid of axes, and the wiring.

    c_out and c_miller are means inside the rails. The output's whole capacitance is
    c_out + sum(c_miller), so c_out is the self capacitance less the Miller part.
    """
    where = f"{stage.cell} stage {stage.label}"
    count = len(stage.inputs)
    found = np.asarray(found, dtype=float).reshape([len(values) for values in axes] + [count + 1, count + 1])
    wiring_miller = np.array(stage.wiring_miller, dtype=float)

    # dQ of node measured by dv of node excited, nodes in the order output, inputs
    def slope(measured, excited):
        return -found[..., excited, measured]

    # With the internal nodes free a stack's transconductance can take a point's Miller capacitance
    # a little below zero, so the charge keeps every point as measured and only the mean is checked.
    self_capacitance = slope(0, 0) + stage.wiring + wiring_miller.sum()
    millers = [-slope(0, 1 + j) + wire for j, wire in enumerate(wiring_miller)]
    if self_capacitance.min() <= 0:
        raise SimulationError(f"{where}: output capacitance {self_capacitance.min():.4g} fF is not positive")
    charge = potential(axes, [-values for values in millers] + [self_capacitance])

    # The stage that drives an input already counts the input's wiring to ground, so only the
    # coupling to this stage's output is added here, and the internal wiring's own part taken off.
    inputs = []
    for j, node in enumerate(stage.inputs):
        own = sum(value for first, second, value in stage.internal if node in (first, second) and first != second)
        gradients = [slope(1 + j, 1 + i) - (own if i == j else 0.0) for i in range(count)]
        inputs.append(potential(axes, gradients + [slope(1 + j, 0) - wiring_miller[j]]))

    weights = mean_weights(axes, vdd)
    devices = [float(np.sum(weights * values)) - wire for values, wire in zip(millers, wiring_miller)]
    if any(value < -MILLER_NOISE for value in devices):
        raise SimulationError(f"{where}: negative Miller capacitance {min(devices):.4g} fF")
    mean_millers = [max(value, 0.0) + wire for value, wire in zip(devices, wiring_miller)]
    c_out = float(np.sum(weights * self_capacitance)) - sum(mean_millers)
    if c_out <= 0:
        raise SimulationError(f"{where}: output capacitance {c_out:.4g} fF is not positive")
    return round(c_out, 4), [round(value, 4) for value in mean_millers], charge, inputs


def capacitance_points(stage, vdd):
    """The table's points in chunks of at most CHUNK_POINTS, split along the leading inputs."""
    axes = stage_axes(stage, vdd)
    points = list(itertools.product(*axes))
    per = len(axes[-1])
    for values in axes[-2::-1]:
        if per * len(values) > CHUNK_POINTS:
            break
        per *= len(values)
    return axes, [points[at:at + per] for at in range(0, len(points), per)]


def grid_errors(axes, current, reference_axes, reference):
    """(largest, rms) error of multilinear interpolation in a table against a finer reference, as
    shares of the reference's peak |current|, with that peak in mA and the voltages of the largest."""
    from scipy.interpolate import RegularGridInterpolator

    current, reference = np.asarray(current, dtype=float), np.asarray(reference, dtype=float)
    for mine, theirs in zip(axes, reference_axes):
        if abs(mine[0] - theirs[0]) > VOLTS_TOLERANCE or abs(mine[-1] - theirs[-1]) > VOLTS_TOLERANCE:
            raise WeromError(f"the table spans {mine[0]:g} V to {mine[-1]:g} V and its reference {theirs[0]:g} V to {theirs[-1]:g} V")
    table = RegularGridInterpolator([np.asarray(values, dtype=float) for values in axes], current, bounds_error=False, fill_value=None)
    points = np.stack(np.meshgrid(*reference_axes, indexing="ij"), axis=-1).reshape(-1, len(axes))
    error = table(points) - reference.ravel()
    peak = float(np.abs(reference).max())
    if peak <= 0:
        raise WeromError("the reference table is zero everywhere")
    worst = int(np.abs(error).argmax())
    return float(np.abs(error[worst]) / peak), float(np.sqrt(np.mean(error ** 2)) / peak), peak, [float(value) for value in points[worst]]


# workers

def levels_task(cell, corner_name, netlist_path, root):
    spec = cell_specs.cell(cell)
    return operating_points(spec, find_corner(corner_name), read_netlist(netlist_path, spec), root, f"{cell}.levels")


def sweep_task(stage, corner_name, reference, root, name):
    corner = find_corner(corner_name)
    axes = stage_axes(stage, corner.vdd, reference)
    return axes, sweep(stage, corner, axes, root, name)


def capacitance_task(stage, corner_name, points, root, name):
    return charges(stage, find_corner(corner_name), points, root, name)


# the models

def _significant(values):
    return np.vectorize(lambda value: float(f"{value:.6g}"), otypes=[float])(values).tolist()


def stage_record(stage, axes, current, c_out, c_miller, charge, input_charge):
    return {"output": stage.output, "inputs": list(stage.inputs), "axes": [list(values) for values in axes],
            "current": _significant(current), "c_out": c_out, "c_miller": list(c_miller),
            "charge": _significant(charge), "input_charge": [_significant(table) for table in input_charge]}


def build(names, corner, out, workers, grid_check=False, say=print):
    """The CSM document of the cells at one corner, and the grid checks [(cell, arc label, stage, errors)] if asked."""
    specs = [cell_specs.cell(name) for name in names]
    root = Path(out) / "csm" / corner.name
    if root.exists():
        shutil.rmtree(root)
    root.mkdir(parents=True)
    paths = {spec.name: runner.netlist_path(out, spec.name).resolve() for spec in specs}
    netlists = {spec.name: read_netlist(paths[spec.name], spec) for spec in specs}

    arcs, results = {}, {}
    tasks = runner.Tasks(workers)
    started = time.monotonic()

    def store(stage, what):
        return lambda result: results[stage].__setitem__(what, result)

    def placed(spec, points):
        for arc in arc_states(spec):
            levels = dict(arc.when)
            low = points[state_key(spec, levels | {arc.related: 0})]
            high = points[state_key(spec, levels | {arc.related: 1})]
            stages = find_stages(netlists[spec.name], spec, arc, low, high, corner.vdd)
            arcs[(spec.name, arc)] = stages
            say(f"werom: {spec.name} {arc.label}: {' -> '.join(stage.label for stage in stages)}")
            for stage in stages:
                if stage in results:
                    continue
                results[stage] = {}
                stem = f"{spec.name}.{stage.output}.{sum(1 for known in results if known.cell == spec.name)}"
                tasks.submit(store(stage, "table"), sweep_task, stage, corner.name, False, str(root), stem + ".sweep")
                _, chunks = capacitance_points(stage, corner.vdd)
                for part, chunk in enumerate(chunks):
                    tasks.submit(store(stage, f"capacitance{part}"), capacitance_task, stage, corner.name, chunk, str(root),
                                 f"{stem}.capacitance{part}")
                if grid_check:
                    tasks.submit(store(stage, "reference"), sweep_task, stage, corner.name, True, str(root), stem + ".reference")

    for spec in specs:
        tasks.submit(lambda result, spec=spec: placed(spec, result), levels_task, spec.name, corner.name, str(paths[spec.name]), str(root))
    tasks.drain()
    say(f"werom: {len(results)} stages of {len(arcs)} arcs at {corner.name} in {time.monotonic() - started:.1f} s")

    document = {"corner": corner.name, "vdd": corner.vdd, "units": dict(UNITS), "arcs": []}
    checks = []
    for spec in specs:
        for arc in arc_states(spec):
            records = []
            for stage in arcs[(spec.name, arc)]:
                found = results[stage]
                axes, current = found["table"]
                _, chunks = capacitance_points(stage, corner.vdd)
                measured = np.concatenate([found[f"capacitance{part}"] for part in range(len(chunks))])
                records.append(stage_record(stage, axes, current, *combine(stage, axes, corner.vdd, measured)))
                if grid_check:
                    checks.append((spec.name, arc.label, stage, axes, grid_errors(axes, current, *found["reference"])))
            document["arcs"].append({"cell": spec.name, "related": arc.related, "pin": arc.pin,
                                     "when": [[pin, level] for pin, level in arc.when], "sense": arc.sense, "stages": records})
    return document, checks


def models_path(out, corner):
    return Path(out) / "lib" / corner.name / f"{corner.library}.csm.json"


def write_models(document, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(document, separators=(",", ":")) + "\n")


def _fail(path, where, problem):
    raise WeromError(f"{path}: {where}{problem}")


def _number(value, path, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        _fail(path, where, f"{value!r} is not a number")
    return float(value)


def _shape(table, shape, path, where):
    if not shape:
        return _number(table, path, where)
    if not isinstance(table, list) or len(table) != shape[0]:
        _fail(path, where, f"does not have {shape[0]} entries on this axis")
    return [_shape(entry, shape[1:], path, where) for entry in table]


def read_models(path):
    """A CSM document written by werom csm, checked for every key, axis and table shape."""
    path = Path(path)
    try:
        document = json.loads(path.read_text())
    except FileNotFoundError:
        raise WeromError(f"no CSM file at {path}; run werom csm first") from None
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise WeromError(f"{path} is not JSON: {error}") from None

    def key(record, name, where):
        if not isinstance(record, dict) or name not in record:
            _fail(path, where, f"has no {name!r}")
        return record[name]

    if not isinstance(key(document, "corner", ""), str):
        _fail(path, "corner ", "is not a name")
    if _number(key(document, "vdd", ""), path, "vdd ") <= 0:
        _fail(path, "vdd ", "is not positive")
    if key(document, "units", "") != UNITS:
        _fail(path, "units ", f"are not {UNITS}")
    arcs = key(document, "arcs", "")
    if not isinstance(arcs, list):
        _fail(path, "arcs ", "is not a list")
    for at, arc in enumerate(arcs):
        where = f"arc {at} "
        for name in ("cell", "related", "pin"):
            if not isinstance(key(arc, name, where), str):
                _fail(path, where, f"{name} is not a name")
        when = key(arc, "when", where)
        if not isinstance(when, list) or any(not isinstance(pair, list) or len(pair) != 2 or not isinstance(pair[0], str)
                                             or pair[1] not in (0, 1) or isinstance(pair[1], bool) for pair in when):
            _fail(path, where, "when is not a list of [pin, 0 or 1]")
        if key(arc, "sense", where) not in UNATE:
            _fail(path, where, f"sense {arc['sense']!r} is not one of {', '.join(UNATE)}")
        stages = key(arc, "stages", where)
        if not isinstance(stages, list) or not stages:
            _fail(path, where, "has no stages")
        for number, stage in enumerate(stages):
            inner = f"{where}stage {number} "
            inputs = key(stage, "inputs", inner)
            if not isinstance(key(stage, "output", inner), str) or not isinstance(inputs, list) or not inputs \
                    or any(not isinstance(node, str) for node in inputs):
                _fail(path, inner, "needs an output node and a list of input nodes")
            axes = key(stage, "axes", inner)
            if not isinstance(axes, list) or len(axes) != len(inputs) + 1:
                _fail(path, inner, f"needs {len(inputs) + 1} axes")
            for values in axes:
                volts = _shape(values, [len(values) if isinstance(values, list) else -1], path, inner + "axis ")
                if len(volts) < 2 or any(second <= first for first, second in zip(volts, volts[1:])):
                    _fail(path, inner, "has an axis that does not rise")
            _shape(key(stage, "current", inner), [len(values) for values in axes], path, inner + "current ")
            if _number(key(stage, "c_out", inner), path, inner + "c_out ") <= 0:
                _fail(path, inner, "c_out is not positive")
            millers = key(stage, "c_miller", inner)
            if not isinstance(millers, list) or len(millers) != len(inputs):
                _fail(path, inner, f"needs one c_miller for each of its {len(inputs)} inputs")
            if any(_number(value, path, inner + "c_miller ") < 0 for value in millers):
                _fail(path, inner, "has a negative c_miller")
            shape = [len(values) for values in axes]
            charge = np.array(_shape(key(stage, "charge", inner), shape, path, inner + "charge "))
            if np.any(np.diff(charge, axis=-1) <= 0):
                _fail(path, inner, "has a charge that does not rise with the output")
            tables = key(stage, "input_charge", inner)
            if not isinstance(tables, list) or len(tables) != len(inputs):
                _fail(path, inner, f"needs one input_charge table for each of its {len(inputs)} inputs")
            for table in tables:
                _shape(table, shape, path, inner + "input_charge ")
    return document


# the grid report

def _commit():
    folder = Path(__file__).resolve().parents[2]
    try:
        done = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=folder, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    except FileNotFoundError:
        return "unknown (no git)"
    return done.stdout.strip() if done.returncode == 0 else "unknown (not a git checkout)"


def write_grid_report(checks, corner, command_line, path):
    step = f"{REFERENCE_STEP * 1000:g} mV"
    lines = [
        f"CSM current tables against a {step} grid, {corner.name} ({corner.vdd:g} V)",
        "",
        f"Command: {command_line}",
        f"Commit: {_commit()}",
        "",
        "Each stage's table is interpolated multilinearly at every point of a sweep on the reference grid,",
        "and the error is given as a share of the peak |current| of that sweep. The tables step by",
        f"{INPUT_STEPS[1] * 1000:g} mV on an input between vdd/4 and 3vdd/4 and {INPUT_STEPS[0] * 1000:g} mV outside, and by "
        f"{OUTPUT_STEPS[0] * 1000:g} mV on",
        f"the output outside that band and {OUTPUT_STEPS[1] * 1000:g} mV inside it.",
        "",
        f"{'cell':<16}{'arc':<26}{'stage':<16}{'points':>8}{'reference':>11}{'peak mA':>10}{'largest':>10}{'rms':>9}  largest at (V)",
    ]
    for cell, label, stage, axes, (largest, rms, peak, at) in checks:
        points = "x".join(str(len(values)) for values in axes)
        reference = "x".join(str(len(reference_axis(corner.vdd))) for _ in axes)
        where = ", ".join(f"{node}={volts:.3f}" for node, volts in zip([*stage.inputs, stage.output], at))
        lines.append(f"{cell:<16}{label:<26}{stage.label:<16}{points:>8}{reference:>11}{peak:>10.4f}{largest:>10.3%}{rms:>9.3%}  {where}")
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(lines) + "\n")


def run(args):
    corner = find_corner(args.corner)
    names = list(dict.fromkeys(args.cells or CELLS))
    for name in names:
        cell_specs.cell(name)
    if args.jobs < 1:
        raise WeromError("--jobs must be 1 or more")
    started = time.monotonic()
    command.extract(names, args.out)
    document, checks = build(names, corner, args.out, args.jobs, grid_check=bool(args.grid_check))
    path = models_path(args.out, corner)
    write_models(document, path)
    written = [path]
    if args.grid_check:
        line = f"werom csm --corner {corner.name} --cells {' '.join(names)} --out {args.out} --jobs {args.jobs} --grid-check {args.grid_check}"
        write_grid_report(checks, corner, line, args.grid_check)
        written.append(Path(args.grid_check))
    print(f"werom: wrote {', '.join(map(str, written))} ({len(document['arcs'])} arcs, {time.monotonic() - started:.1f} s)")
    return 0

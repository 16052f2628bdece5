"""werom study-opensta: OpenSTA's delay calculators against ngspice on the wires of the sample nets."""

import json
import os
import re
import shlex
import shutil
import statistics
import time
from concurrent.futures import ProcessPoolExecutor
from dataclasses import asdict, dataclass, field
from pathlib import Path

import numpy as np

from werom import receivers, spef, verilog_netlist
from werom.characterise import decks, kit, liberty, runner
from werom.characterise.corners import corner as find_corner
from werom.checks import steps
from werom.errors import SimulationError, WeromError
from werom.response import crossings
from werom.tools import ngspice, sta
from werom.tools.revision import revision

TEMPLATE = Path(__file__).resolve().parents[2] / "sta" / "study_opensta.tcl.tmpl"

CALCULATORS = ("dmp_ceff_elmore", "dmp_ceff_two_pole", "arnoldi", "prima")
# Both are points of the slew axis of every driver table in our Liberty and in the
# kit's, so OpenSTA does not interpolate the driver's tables along that axis.
INPUT_SLEWS_PS = (96.6, 329.4)
EDGES = ("rise", "fall")
SIDES = ("min", "max")
CORNER = "typ"
TOP = "netbench"
DIGITS = 4

SPEF_FILE = "tests/cases/netbench.spef"
NETS_FILE = "tests/cases/netbench_sample_nets.txt"
VERILOG_FILE = "build/layout/netbench/flow/results/ihp-sg13g2/netbench/base/6_final.v"
OUR_LIBERTY = "liberty/werom_sg13g2_typ.lib"

# OpenSTA 3.1.0 links an instance to the first library that defines its cell, but times
# it with the cell of the last library read, pin capacitance included. Read as asked (ours
# first), inv_4 and buf_8 are therefore timed with the kit's tables, so the reverse order
# is run beside it to show what our own tables give.
ORDERS = ("ours first", "kit first")
MAIN_ORDER = ORDERS[0]

TIES = {"sg13g2_tiehi": ("L_HI", 1), "sg13g2_tielo": ("L_LO", 0)}
PG_PINS = ("VDD", "VSS")
PG_PIN_WARNING = re.compile(r"^Warning 1110: cell (\S+)/(\S+) port (\S+) not found in cell (\S+)/(\S+)\.$")

# Against runs with reltol 1e-6, or with half the step, every wire delay and slew of the
# sample moved by less than 0.01 ps.
OPTIONS = "klu method=gear reltol=1e-5 chgtol=1e-16 abstol=1e-12"
LEAD_PS = 10.0
WINDOW_PS = 2000.0
WINDOW_TRIES = 4
RAMP_STEPS = 50
WINDOW_STEPS = 4000
# settled once every waveform stays within SETTLED of vdd around its rail over the last QUIET_SHARE of the run
SETTLED = 1e-3
QUIET_SHARE = 0.2

# Percentages of wire delays below this many ps say more about the rounding than about the method.
PERCENT_FLOOR_PS = 1.0

NUMBER = r"-?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
EDGE_SYMBOLS = {"^": "rise", "v": "fall"}
LINES = {
    "unit": re.compile(r"^ (\w+) 1(\w+)$"),
    "stage": re.compile(r"^stage (\S+) (\S+) (\S+) (\S+)$"),
    "slews": re.compile(rf"^(\S+) \^ ({NUMBER}):({NUMBER}) v ({NUMBER}):({NUMBER})$"),
    "edge": re.compile(r"^(\S+) -> (\S+) wire$"),
    "arc": re.compile(rf"^  ([\^v]) -> ([\^v]) ({NUMBER}):({NUMBER})$"),
    "net": re.compile(r"^Net (\S+)$"),
    "capacitance": re.compile(rf"^ (Pin|Wire|Total) capacitance: ({NUMBER})(?:-({NUMBER}))?$"),
    "count": re.compile(r"^ Number of (drivers|loads|pins): (\d+)$"),
    "pin": re.compile(rf"^ (\S+) (input|output|bidirect|tristate|internal) \((\S+)\)(?: ({NUMBER})(?:-({NUMBER}))?)?$"),
    "blank": re.compile(r"^$"),
    "drivers": re.compile(r"^Driver pins$"),
    "loads": re.compile(r"^Load pins$"),
}
UNITS = ("time", "capacitance", "resistance", "voltage", "current", "power", "distance")


# the stages

@dataclass(frozen=True)
class Stage:
    """A sample net with its driver: the switching input, the tied side inputs and the sinks."""

    net: str
    instance: str
    cell: str
    input: str
    output: str
    levels: tuple
    driver: str
    sinks: tuple
    receiver_pins: tuple
    delimiter: str = ":"

    def pin(self, port):
        return f"{self.instance}/{port}"

    def sta_sink(self, sink):
        instance, _, port = sink.rpartition(self.delimiter)
        return f"{instance}/{port}"

    def input_edge(self, output_edge):
        spec = receivers.spec(self.cell)
        high = spec.evaluate(self.output, dict(self.levels) | {self.input: 1})
        if high == 1:
            return output_edge
        return "fall" if output_edge == "rise" else "rise"


def tie_levels(module):
    """{net: level} of every net that a tie cell drives."""
    levels = {}
    for instance in module.instances.values():
        if instance.cell in TIES:
            port, level = TIES[instance.cell]
            if instance.pins.get(port):
                levels[instance.pins[port]] = level
    return levels


def find_stages(parsed, module, names):
    """A Stage for each named net, its ties read from the routed netlist and held to netbench's table."""
    delimiter = parsed.header["*DELIMITER"]
    ties = tie_levels(module)
    stages = []
    for name in names:
        net = parsed.net(name)
        driver = net.driver
        if driver is None or driver.kind != "I" or driver.cell is None:
            raise WeromError(f"net {name}: the driver is not a cell pin")
        instance_name, _, output = driver.name.rpartition(delimiter)
        instance = module.instances.get(instance_name)
        if instance is None or instance.cell != driver.cell:
            raise WeromError(f"net {name}: the routed netlist has no {driver.cell} {instance_name}")
        spec = receivers.spec(driver.cell)
        if instance.pins.get(output) != name:
            raise WeromError(f"net {name}: {instance_name}/{output} is on net {instance.pins.get(output)} in the routed netlist")

        switching, levels = [], {}
        for pin in spec.inputs:
            on = instance.pins.get(pin)
            if on is None:
                raise WeromError(f"net {name}: {instance_name}/{pin} is not connected")
            if on in ties:
                levels[pin] = ties[on]
            else:
                switching.append(pin)
        if len(switching) != 1:
            raise WeromError(f"net {name}: {instance_name} has {len(switching)} inputs off the tie cells, not one")
        if levels != receivers.side_levels(driver.cell, switching[0]):
            raise WeromError(f"net {name}: {instance_name} is tied {levels}, not as netbench's table says")

        for sink in net.sinks:
            if sink.kind != "I" or sink.cell is None:
                raise WeromError(f"net {name}: sink {sink.name} is not a cell pin, and the study loads only cell pins")
        stages.append(Stage(name, instance_name, driver.cell, switching[0], output, tuple(sorted(levels.items())), driver.name,
                            tuple(sink.name for sink in net.sinks),
                            tuple(f"{sink.cell}/{sink.name.rpartition(delimiter)[2]}" for sink in net.sinks), delimiter))
    return stages


# OpenSTA

@dataclass
class StaStage:
    """What one OpenSTA run printed about one stage, times in ps and capacitances in fF, each as (min, max)."""

    net: str
    instance: str
    cell: str
    library: str
    slews: dict = field(default_factory=dict)
    loads: dict = field(default_factory=dict)
    wires: dict = field(default_factory=dict)


@dataclass
class StaReport:
    units: dict
    warnings: list
    stages: dict


class _Reader:
    def __init__(self, lines, source):
        self.lines = lines
        self.source = source
        self.at = 0

    def done(self):
        return self.at == len(self.lines)

    def peek(self, kind):
        return not self.done() and LINES[kind].match(self.lines[self.at][1])

    def take(self, kind, what):
        if self.done():
            raise SimulationError(f"{self.source}: the report ends where {what} should follow")
        number, line = self.lines[self.at]
        match = LINES[kind].match(line)
        if not match:
            raise SimulationError(f"{self.source}:{number}: cannot read {line!r} as {what}")
        self.at += 1
        return match

    def units(self):
        found = {}
        for unit in UNITS:
            match = self.take("unit", f"the {unit} unit")
            if match[1] != unit:
                raise SimulationError(f"{self.source}: report_units gives {match[1]} where {unit} should be")
            found[unit] = match[2]
        if found["time"] != "ps" or found["capacitance"] != "fF":
            raise SimulationError(f"{self.source}: OpenSTA reports in {found['time']} and {found['capacitance']}, not ps and fF")
        return found

    def slews(self, what):
        match = self.take("slews", what)
        return match[1], {"rise": (float(match[2]), float(match[3])), "fall": (float(match[4]), float(match[5]))}

    def net(self, stage):
        match = self.take("net", "the Net line of report_net")
        if match[1] != stage.net:
            raise SimulationError(f"{self.source}: report_net of {match[1]} under stage {stage.net}")
        for kind in ("Pin", "Wire", "Total"):
            if self.take("capacitance", f"the {kind.lower()} capacitance of {stage.net}")[1] != kind:
                raise SimulationError(f"{self.source}: report_net of {stage.net} has its capacitances out of order")
        counts = {}
        for kind in ("drivers", "loads", "pins"):
            match = self.take("count", f"the count of {kind} of {stage.net}")
            if match[1] != kind:
                raise SimulationError(f"{self.source}: report_net of {stage.net} has its counts out of order")
            counts[kind] = int(match[2])
        self.take("blank", "a blank line")

        self.take("drivers", "Driver pins")
        drivers = []
        while self.peek("pin"):
            drivers.append(self.take("pin", "a driver pin")[1])
        self.take("blank", "a blank line")
        self.take("loads", "Load pins")
        while self.peek("pin"):
            match = self.take("pin", "a load pin")
            if match[4] is None:
                raise SimulationError(f"{self.source}: load pin {match[1]} of {stage.net} has no capacitance")
            stage.loads[match[1]] = (float(match[4]), float(match[5] or match[4]))
        self.take("blank", "a blank line")
        if counts["drivers"] != len(drivers) or counts["loads"] != len(stage.loads):
            raise SimulationError(f"{self.source}: report_net of {stage.net} counts {counts['drivers']} drivers and "
                                  f"{counts['loads']} loads but lists {len(drivers)} and {len(stage.loads)}")

    def wire(self, stage):
        match = self.take("edge", "a wire edge")
        source, sink = match[1], match[2]
        arcs = {}
        for _ in EDGES:
            arc = self.take("arc", f"an arc of {source} -> {sink}")
            if arc[1] != arc[2]:
                raise SimulationError(f"{self.source}: wire arc {arc[1]} -> {arc[2]} of {source} -> {sink} changes its edge")
            edge = EDGE_SYMBOLS[arc[1]]
            if edge in arcs:
                raise SimulationError(f"{self.source}: {source} -> {sink} lists its {edge} arc twice")
            arcs[edge] = (float(arc[3]), float(arc[4]))
        stage.wires[(source, sink)] = arcs
        pin, values = self.slews(f"the slews of {sink}")
        if pin != sink:
            raise SimulationError(f"{self.source}: the slews after {source} -> {sink} are those of {pin}")
        stage.slews[pin] = values

    def stage(self):
        match = self.take("stage", "a stage line")
        stage = StaStage(*match.groups())
        for what in ("input", "output"):
            pin, values = self.slews(f"the slews of the driver's {what} in {stage.net}")
            stage.slews[pin] = values
        self.net(stage)
        while self.peek("edge"):
            self.wire(stage)
        return stage


def parse_report(text, source, our_cells):
    """The StaReport of one run's log, every line read; only the pg_pin warnings of our cells are let through."""
    warnings, lines = [], []
    for number, line in enumerate(text.splitlines(), start=1):
        match = PG_PIN_WARNING.match(line)
        if match and match[2] in our_cells and match[2] == match[5] and match[3] in PG_PINS:
            if line not in warnings:
                warnings.append(line)
            continue
        if re.match(r"^\s*(warning|error)\b", line, re.IGNORECASE):
            raise SimulationError(f"{source}:{number}: OpenSTA says {line.strip()!r}")
        lines.append((number, line))

    reader = _Reader(lines, source)
    units = reader.units()
    stages = {}
    while not reader.done():
        stage = reader.stage()
        if stage.net in stages:
            raise SimulationError(f"{source}: stage {stage.net} is reported twice")
        stages[stage.net] = stage
    return StaReport(units, warnings, stages)


@dataclass(frozen=True)
class StaJob:
    order: str
    calculator: str
    slew: float
    liberties: tuple
    verilog: str
    spef: str
    folder: str
    our_cells: tuple
    stages: tuple


def groups(stages):
    """The stages in runs of their own where one stage's driver input is a sink of another's.

    The slew set at a driver's input would replace the slew that the other net's
    calculation gives that pin as a sink (c1_xor/B ends c1_n1 and starts c1_n2).
    """
    found = []
    for stage in stages:
        for group in found:
            if all(stage.pin(stage.input) not in map(other.sta_sink, other.sinks)
                   and other.pin(other.input) not in map(stage.sta_sink, stage.sinks) for other in group):
                group.append(stage)
                break
        else:
            found.append([stage])
    return found


def tcl_stages(stages):
    words = []
    for stage in stages:
        sinks = sta.tcl_list([stage.sta_sink(sink) for sink in stage.sinks])
        words.append("{" + " ".join([sta.tcl_word(stage.net), sta.tcl_word(stage.instance), sta.tcl_word(stage.pin(stage.input)),
                                     sta.tcl_word(stage.pin(stage.output)), sinks]) + "}")
    return "{\n  " + "\n  ".join(words) + "\n}"


def run_sta(job):
    """The StaReport of one calculator at one input slew on one group of stages."""
    stages = job.stages
    script = sta.fill(TEMPLATE.read_text(), {
        "LIBERTY_FILES": sta.tcl_list(job.liberties),
        "VERILOG": sta.tcl_word(job.verilog),
        "TOP": sta.tcl_word(TOP),
        "SPEF": sta.tcl_word(job.spef),
        "CALCULATOR": job.calculator,
        "SLEW": f"{job.slew:g}",
        "STAGES": tcl_stages(stages),
        "DIGITS": str(DIGITS),
    })
    log = sta.run(script, job.folder, "study")
    report = parse_report(log, Path(job.folder) / "study.log", set(job.our_cells))
    check_report(report, stages, job)
    return report


def check_report(report, stages, job):
    """Every stage and sink reported, and the input slew taken as set."""
    where = f"{job.folder}/study.log"
    if set(report.stages) != {stage.net for stage in stages}:
        raise SimulationError(f"{where}: the stages reported differ from those asked for")
    for stage in stages:
        found = report.stages[stage.net]
        if found.instance != stage.instance:
            raise SimulationError(f"{where}: stage {stage.net} names instance {found.instance}")
        input_slews = found.slews.get(stage.pin(stage.input))
        if input_slews is None or stage.pin(stage.output) not in found.slews:
            raise SimulationError(f"{where}: no slews of {stage.instance}'s input or output")
        for edge in EDGES:
            if any(abs(value - job.slew) > 10 ** -DIGITS for value in input_slews[edge]):
                raise SimulationError(f"{where}: {stage.pin(stage.input)} has a {edge} slew of {input_slews[edge]} ps, "
                                      f"not the {job.slew:g} ps set")
        for sink in stage.sinks:
            pin = stage.sta_sink(sink)
            if (stage.pin(stage.output), pin) not in found.wires or pin not in found.loads:
                raise SimulationError(f"{where}: no wire arc or load of {pin} on {stage.net}")


def liberty_orders(ours, kit_file):
    return {"ours first": (str(ours), str(kit_file)), "kit first": (str(kit_file), str(ours))}


# ngspice

@dataclass(frozen=True)
class SpiceJob:
    stage: Stage
    circuit: object
    edge: str
    slew: float
    netlist: str
    ports: tuple
    thresholds: object
    root: str

    def setup(self):
        return decks.Setup(receivers.spec(self.stage.cell), find_corner(CORNER), Path(self.netlist), list(self.ports),
                           self.thresholds)

    @property
    def name(self):
        return f"{self.stage.net}.{self.edge}.{self.slew:g}ps"


def vectors(circuit):
    """{pin: v(node)} of the driver and every sink, several pins of a lumped net on one node."""
    names = steps.node_names(circuit)
    return {pin: f"v({names[pin]})" for pin in [circuit.driver, *circuit.sinks]}


def deck(job, stop, data):
    setup = job.setup()
    common = setup.common()
    names = steps.node_names(job.circuit)
    driver = names[job.circuit.driver]
    input_edge = job.stage.input_edge(job.edge)
    length = setup.ramp(job.slew, input_edge)
    before, after = setup.edge_volts(input_edge)
    step = min(length / RAMP_STEPS, stop / WINDOW_STEPS)
    ports = " ".join(driver if port == job.stage.output else setup.node(port) for port in setup.ports)
    saves = " ".join(dict.fromkeys(vectors(job.circuit).values()))
    lines = [
        f"* werom study-opensta: {job.stage.cell} {job.stage.input} to {job.stage.output} on {job.stage.net}, "
        f"output {job.edge}, input slew {job.slew:g} ps",
        f".lib {common['models']} {common['section']}",
        f".include {common['netlist']}",
        f".temp {common['temp']}",
        f".option {OPTIONS}",
        "",
        f"xdut {ports} {job.stage.cell}",
        common["supplies"],
        f"vin {setup.node(job.stage.input)} 0 pwl(0 {before:g} {LEAD_PS * 1e-12:.12g} {before:g} "
        f"{(LEAD_PS + length) * 1e-12:.12g} {after:g})",
        setup.side_inputs(job.stage.input, dict(job.stage.levels)),
        f"* {driver} is the driver pin {job.circuit.driver}",
        *(f"* {names[sink]} is sink {sink}" for sink in job.circuit.sinks),
        steps.elements(job.circuit, names),
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"save {saves}",
        f"tran {step * 1e-12:.12g} {stop * 1e-12:.12g} 0 {step * 1e-12:.12g}",
        f"wrdata {data} {saves}",
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def crossing(times, values, level, what):
    found = crossings(times, values, level)
    if len(found) != 1:
        raise SimulationError(f"{what} crosses {level:.4g} V {len(found)} times")
    return float(found[0])


def edge_times(times, values, vdd, edge, thresholds, what):
    """(50% time, slew) of one waveform in ps, at the thresholds of the Liberty in percent of vdd."""
    if edge == "rise":
        middle, first, last = thresholds.output_rise, thresholds.lower_rise, thresholds.upper_rise
    else:
        middle, first, last = thresholds.output_fall, thresholds.upper_fall, thresholds.lower_fall
    at = crossing(times, values, vdd * middle / 100, what)
    slew = crossing(times, values, vdd * last / 100, what) - crossing(times, values, vdd * first / 100, what)
    return at, slew / thresholds.derate


def settled(times, values, final, vdd, stop):
    quiet = times >= stop * (1 - QUIET_SHARE)
    return bool(np.all(np.abs(values[quiet] - final) <= SETTLED * vdd))


def simulate(job):
    """{pin: (50% time, slew)} of the driver pin and every sink, in ps."""
    vdd = find_corner(CORNER).vdd
    final = vdd if job.edge == "rise" else 0.0
    columns = vectors(job.circuit)
    folder = ngspice.worker_folder(job.root)
    stop = LEAD_PS + job.setup().ramp(job.slew, job.stage.input_edge(job.edge)) + WINDOW_PS
    for attempt in range(WINDOW_TRIES):
        name = f"{job.name}.{attempt}"
        data = folder / f"{name}.data"
        data.unlink(missing_ok=True)
        ngspice.run(deck(job, stop, data.name), job.root, name, [])
        times, waves = steps.read_wrdata(data, columns, stop)
        if all(settled(times, values, final, vdd, stop) for values in waves.values()):
            break
        stop *= 2
    else:
        raise SimulationError(f"{job.name}: not settled to {SETTLED:g} of vdd after {WINDOW_TRIES} runs up to {stop / 2:.6g} ps; "
                              f"see {folder}")
    return {pin: edge_times(times, values, vdd, job.edge, job.thresholds, f"{job.name} {pin}") for pin, values in waves.items()}


# figures

def impossible(delay, sink_slew, driver_slew):
    """The reasons a wire delay and sink slew cannot be right: an RC wire neither leads nor sharpens its driver."""
    found = []
    if delay < 0:
        found.append("negative wire delay")
    if sink_slew < driver_slew:
        found.append("sink slew below the driver pin's")
    return found


@dataclass
class Figure:
    delay: float
    slew: float
    driver_slew: float

    @property
    def flags(self):
        return impossible(self.delay, self.slew, self.driver_slew)


@dataclass
class Row:
    """One sink at one output edge and input slew: ngspice, and OpenSTA by (order, calculator, side)."""

    net: str
    sink: str
    edge: str
    slew: float
    spice: Figure
    sta: dict = field(default_factory=dict)

    def error(self, key, what):
        return getattr(self.sta[key], what) - getattr(self.spice, what)

    def percent(self, key, what):
        reference = getattr(self.spice, what)
        if what == "delay" and abs(reference) < PERCENT_FLOOR_PS:
            return None
        return 100 * self.error(key, what) / reference


def rows(stages, spice, reports):
    found = []
    for stage in stages:
        output = stage.pin(stage.output)
        for sink in stage.sinks:
            pin = stage.sta_sink(sink)
            for edge in EDGES:
                for slew in INPUT_SLEWS_PS:
                    measured = spice[(stage.net, edge, slew)]
                    driver_at, driver_slew = measured[stage.driver]
                    sink_at, sink_slew = measured[sink]
                    row = Row(stage.net, sink, edge, slew, Figure(sink_at - driver_at, sink_slew, driver_slew))
                    for (order, calculator, at_slew), report in reports.items():
                        if at_slew != slew:
                            continue
                        reported = report.stages[stage.net]
                        for side, at in zip(SIDES, (0, 1)):
                            row.sta[(order, calculator, side)] = Figure(reported.wires[(output, pin)][edge][at],
                                                                        reported.slews[pin][edge][at],
                                                                        reported.slews[output][edge][at])
                    found.append(row)
    return found


@dataclass
class Summary:
    worst: float
    worst_percent: float
    median: float
    median_percent: float


def worst(values):
    return max(values, key=abs)


def summary(found, key, what):
    errors = [row.error(key, what) for row in found]
    percents = [value for value in (row.percent(key, what) for row in found) if value is not None]
    return Summary(worst(errors), worst(percents), statistics.median(errors), statistics.median(percents))


# the run

@dataclass
class Result:
    stages: list
    rows: list
    reports: dict
    caps: dict
    measured: int
    thresholds: object
    seconds: float
    cores: int
    jobs: int
    args: object

    def warnings(self):
        lines = []
        for report in self.reports.values():
            lines += [line for line in report.warnings if line not in lines]
        return lines

    def libraries(self, order):
        """{cell: library OpenSTA linked it to} in one order."""
        found = {}
        for (at_order, _, _), report in self.reports.items():
            if at_order == order:
                for stage in report.stages.values():
                    found[stage.cell] = stage.library
        return found

    def loads(self, order):
        """{sink pin: OpenSTA's max pin capacitance} in one order, the same in every run of it."""
        found = {}
        for (at_order, _, _), report in self.reports.items():
            if at_order != order:
                continue
            for stage in report.stages.values():
                for pin, (_, high) in stage.loads.items():
                    if found.setdefault(pin, high) != high:
                        raise WeromError(f"OpenSTA gives {pin} {found[pin]} and {high} fF in two runs of one order")
        return found


def receiver_caps(stages, out, jobs, say):
    """({CELL/PIN: fF} of every receiver from our own ngspice runs, count measured now rather than cached)."""
    pins = {tuple(key.split("/")) for stage in stages for key in stage.receiver_pins}
    measured = []
    caps = receivers.capacitances(pins, out, jobs, say=lambda text: (measured.append(text), say(text)))
    return caps, len(measured)


def spice_jobs(parsed, stages, caps, out, thresholds, root):
    work = []
    for stage in stages:
        netlist = runner.netlist_path(out, stage.cell)
        if not netlist.is_file():
            raise WeromError(f"no extracted netlist of {stage.cell} at {netlist}; "
                             "make lib and make run extract the sample's cells")
        circuit, missing = parsed.circuit(stage.net, caps)
        if missing:
            raise WeromError(f"net {stage.net}: no measured pin capacitance for {', '.join(missing)}")
        ports = tuple(kit.netlist_ports(netlist, stage.cell))
        for edge in EDGES:
            for slew in INPUT_SLEWS_PS:
                work.append(SpiceJob(stage, circuit, edge, slew, str(netlist.resolve()), ports, thresholds, str(root)))
    # the largest networks first, since they take longest
    return sorted(work, key=lambda job: -len(job.circuit.resistors))


def run_all(spice_work, sta_work, jobs):
    spice, reports, failures = {}, {}, []
    with ProcessPoolExecutor(max_workers=max(1, min(jobs, len(spice_work) + len(sta_work)))) as pool:
        futures = [(("spice", job), pool.submit(simulate, job)) for job in spice_work]
        futures += [(("sta", job), pool.submit(run_sta, job)) for job in sta_work]
        for (kind, job), future in futures:
            try:
                result = future.result()
            except WeromError as error:
                failures.append(str(error))
                continue
            if kind == "spice":
                spice[(job.stage.net, job.edge, job.slew)] = result
            else:
                merged = reports.setdefault((job.order, job.calculator, job.slew), StaReport(result.units, [], {}))
                merged.warnings += [line for line in result.warnings if line not in merged.warnings]
                merged.stages.update(result.stages)
    if failures:
        raise WeromError(f"{len(failures)} of {len(futures)} runs failed:\n  " + "\n  ".join(failures))
    return spice, reports


def study(args, say=print):
    started = time.monotonic()
    cores = len(os.sched_getaffinity(0))
    jobs = args.jobs or cores
    inputs = ((args.spef, "SPEF"), (args.verilog, "routed netlist"), (args.liberty, "Liberty"), (args.nets_file, "net list"))
    for path, what in inputs:
        if not Path(path).is_file():
            hint = "; run make layout first" if what == "routed netlist" else ""
            raise WeromError(f"no {what} at {path}{hint}")
    corner = find_corner(CORNER)
    kit_file = kit.liberty_path(corner)
    if not kit_file.is_file():
        raise WeromError(f"no kit Liberty at {kit_file}")
    thresholds, _ = kit.read_liberty(corner, [])
    ours = liberty.read(args.liberty)

    names = list(dict.fromkeys(steps.read_names(args.nets_file)))
    parsed = spef.read_spef(args.spef)
    module = verilog_netlist.read_netlist(args.verilog).get(TOP)
    if module is None:
        raise WeromError(f"{args.verilog} has no module {TOP}")
    stages = find_stages(parsed, module, names)
    caps, measured = receiver_caps(stages, args.out, jobs, say)

    base = Path(args.out).resolve() / "study" / "opensta"
    if base.exists():
        shutil.rmtree(base)
    spice_work = spice_jobs(parsed, stages, caps, args.out, thresholds, base)
    orders = liberty_orders(Path(args.liberty).resolve(), kit_file)
    our_cells = tuple(cell.name for cell in ours.cells)
    sta_work = [StaJob(order, calculator, slew, orders[order], str(Path(args.verilog).resolve()), str(Path(args.spef).resolve()),
                       str(base / "sta" / f"{order.replace(' ', '-')}.{calculator}.{slew:g}ps.{number}"), our_cells, tuple(group))
                for order in ORDERS for calculator in CALCULATORS for slew in INPUT_SLEWS_PS
                for number, group in enumerate(groups(stages), start=1)]
    say(f"werom: {len(stages)} nets, {len(spice_work)} ngspice runs and {len(sta_work)} OpenSTA runs on {jobs} workers")
    spice, reports = run_all(spice_work, sta_work, jobs)
    found = rows(stages, spice, reports)

    seconds = time.monotonic() - started
    result = Result(stages, found, reports, caps, measured, thresholds, seconds, cores, jobs, args)
    write_json(result, base / "results.json")
    return result


# the report

def write_json(result, path):
    data = {
        "units": {"time": "ps", "capacitance": "fF"},
        "input_slews": list(INPUT_SLEWS_PS),
        "calculators": list(CALCULATORS),
        "orders": list(ORDERS),
        "receivers": result.caps,
        "rows": [{"net": row.net, "sink": row.sink, "edge": row.edge, "input_slew": row.slew, "ngspice": asdict(row.spice),
                  "opensta": [{"order": order, "calculator": calculator, "side": side, **asdict(figure)}
                              for (order, calculator, side), figure in row.sta.items()]}
                 for row in result.rows],
    }
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(data, indent=1) + "\n")


def _ps(value):
    return f"{value:+.2f}"


def _percent(value):
    return "n/a" if value is None else f"{value:+.1f}%"


def summary_table(result, keys, what):
    lines = ["| Calculator | Worst (ps) | Worst (%) | Median (ps) | Median (%) |", "|---|---|---|---|---|"]
    for key in keys:
        found = summary(result.rows, key, what)
        lines.append(f"| {key[1]} | {_ps(found.worst)} | {_percent(found.worst_percent)} | {_ps(found.median)} | "
                     f"{_percent(found.median_percent)} |")
    return lines + [""]


def keys_of(order, side):
    return [(order, calculator, side) for calculator in CALCULATORS]


def cache_text(result):
    total = len(result.caps)
    if result.measured == 0:
        return (f"The pin capacitances of all {total} receiver pins came from the cache of our earlier ngspice "
                "measurements (build/steps/receivers.json).")
    return (f"{result.measured} of the {total} receiver pins were measured in the run, and the rest came from the cache of "
            "our earlier ngspice measurements (build/steps/receivers.json).")


def markdown(result, command):
    main = keys_of(MAIN_ORDER, "max")
    kit_file = kit.liberty_path(find_corner(CORNER))
    read = " then ".join(Path(path).name for path in liberty_orders(result.args.liberty, kit_file)[MAIN_ORDER])
    lines = [
        "# OpenSTA's delay calculators against ngspice",
        "",
        "We drive the wires of the fixed sample nets of netbench in OpenSTA and in ngspice and compare the wire delay "
        "(driver pin 50% to sink pin 50%) and the sink slew (20% to 80%) at every sink, for a rising and a falling "
        "output of the driver at two input slews. OpenSTA 3.1.0 reads our Liberty, then the kit's, the routed netlist "
        "and the full SPEF. It gets the input slew at the driver's switching input with set_assigned_transition and "
        f"computes the wire arcs with {', '.join(CALCULATORS[:-1])} and {CALCULATORS[-1]}, one calculator per OpenSTA "
        "run. ngspice simulates the kit's extracted netlist of the driver cell with a straight ramp at that input, the "
        "side inputs tied as netbench ties them, the full RC network of the net from the SPEF with its coupling "
        "grounded (as OpenSTA grounds it) and every receiver as its pin capacitance from our own ngspice measurement "
        "at the typical corner.",
        "",
        f"This report was written by `{command}` at commit {revision()}. The run took {result.seconds:.0f} s on "
        f"{result.cores} cores with {result.jobs} workers. {cache_text(result)}",
        "",
        "## Setup",
        "",
        "| Item | Value |",
        "|---|---|",
        f"| Nets | {len(result.stages)}, with {sum(len(stage.sinks) for stage in result.stages)} sinks |",
        "| Output edges | rise and fall of the driver |",
        f"| Input slews | {' and '.join(f'{slew:g} ps' for slew in INPUT_SLEWS_PS)}, 20% to 80%, points of every driver "
        "table's slew axis |",
        f"| Thresholds | {result.thresholds.output_rise:g}% for delays, {result.thresholds.lower_rise:g}% to "
        f"{result.thresholds.upper_rise:g}% for slews, from the kit's Liberty |",
        f"| Liberty files | {read} |",
        "| OpenSTA figures | the max side of each arc and pin, as a setup check reads them |",
        f"| ngspice | one thread a run, {OPTIONS} |",
        "",
        "| Net | Driver | Cell | Switching input | Tied inputs | Sinks |",
        "|---|---|---|---|---|---|",
    ]
    for stage in result.stages:
        tied = ", ".join(f"{pin}={level}" for pin, level in stage.levels) or "none"
        lines.append(f"| {stage.net} | {stage.instance} | {stage.cell} | {stage.input} | {tied} | {len(stage.sinks)} |")

    short = sorted({row.net for row in result.rows if abs(row.spice.delay) < PERCENT_FLOOR_PS})
    lines += ["", "## Results", "",
              f"The error is OpenSTA less ngspice over all {len(result.rows)} figures of sink, edge and input slew. "
              "Worst is the error of the largest magnitude and median is the median of the signed errors. The worst in "
              "ps and the worst in percent are found separately, so they can come from different sinks. Wire delays "
              f"below {PERCENT_FLOOR_PS:g} ps in ngspice are left out of the percentages"
              + (f" ({', '.join(short)})." if short else "."), "",
              "### Wire delay", "", *summary_table(result, main, "delay"),
              "### Sink slew", "", *summary_table(result, main, "slew"),
              "### Driver pin slew", "",
              "A sink's slew carries the slew at its driver pin, which OpenSTA takes from the driver's Liberty tables and "
              "ngspice from the transistor netlist, so the error at the driver pin is given too. It shows how much of "
              "the sink slew error is there before the wire.", "",
              *summary_table(result, main, "driver_slew")]
    lines += flags(result, main)
    lines += sides(result)
    lines += notes(result)
    lines += every_figure(result, main)
    return "\n".join(lines).rstrip("\n") + "\n"


def flags(result, main):
    lines = ["## Impossible figures", "",
             "An RC wire can neither make the sink switch before the driver pin nor sharpen the edge, so a negative wire "
             "delay or a sink slew below the driver pin's slew is flagged. Figures are given to the 0.1 fs that OpenSTA "
             "prints.", ""]
    flagged = [(row, source, figure) for row in result.rows
               for source, figure in [("ngspice", row.spice)] + [(key[1], row.sta[key]) for key in main] if figure.flags]
    counts = {"ngspice": sum(bool(row.spice.flags) for row in result.rows)}
    counts |= {key[1]: sum(bool(row.sta[key].flags) for row in result.rows) for key in main}
    lines.append("Flagged figures: " + ", ".join(f"{source} {count}" for source, count in counts.items()) + ".")
    for source in counts:
        found = [figure for _, at, figure in flagged if at == source]
        below = [figure.driver_slew - figure.slew for figure in found if figure.slew < figure.driver_slew]
        early = [-figure.delay for figure in found if figure.delay < 0]
        parts = ([f"sink slews at most {max(below):.4f} ps below the driver pin's"] if below else []) + \
                ([f"wire delays down to {-max(early):.4f} ps"] if early else [])
        if parts:
            lines[-1] += f" The flagged figures of {source} have {' and '.join(parts)}."
    if flagged:
        lines += ["", "| Net | Sink | Edge | Input slew (ps) | Source | Delay (ps) | Sink slew (ps) | Driver slew (ps) | Flag |",
                  "|---|---|---|---|---|---|---|---|---|"]
        for row, source, figure in flagged:
            lines.append(f"| {row.net} | {row.sink} | {row.edge} | {row.slew:g} | {source} | {figure.delay:.4f} | "
                         f"{figure.slew:.4f} | {figure.driver_slew:.4f} | {'; '.join(figure.flags)} |")
    return lines + [""]


def sides(result):
    keys = keys_of(MAIN_ORDER, "min")
    low, high = (MAIN_ORDER, "dmp_ceff_elmore", "min"), (MAIN_ORDER, "dmp_ceff_elmore", "max")
    lines = ["## The min side", "",
             "OpenSTA keeps every arc into the driver's output in the slews of that pin, those that the tie cells "
             "disable included. report_edges marks them \"Disabled by constant\" (at c4_aoi three of the four arcs "
             "from B1 and the arcs from A1 and A2), yet the pin's min and max slews are the smallest and the largest "
             "over all of them. The min side also takes the smallest pin capacitances of the kit's ranges. The sides "
             "differ little at inv_4 and buf_8, which have one arc, and much at the cells with side inputs. The driver "
             "pin slews of dmp_ceff_elmore are:", "",
             "| Net | Driver | Edge | Input slew (ps) | ngspice (ps) | Min side (ps) | Max side (ps) |",
             "|---|---|---|---|---|---|---|"]
    seen = set()
    for row in result.rows:
        if (row.net, row.edge, row.slew) in seen:
            continue
        seen.add((row.net, row.edge, row.slew))
        stage = next(stage for stage in result.stages if stage.net == row.net)
        lines.append(f"| {row.net} | {stage.cell} | {row.edge} | {row.slew:g} | {row.spice.driver_slew:.2f} | "
                     f"{row.sta[low].driver_slew:.2f} | {row.sta[high].driver_slew:.2f} |")
    return lines + ["", "On the min side the errors are:", "",
                    "### Wire delay, min side", "", *summary_table(result, keys, "delay"),
                    "### Sink slew, min side", "", *summary_table(result, keys, "slew")]


def notes(result):
    warnings = result.warnings()
    ours, reverse = result.libraries(ORDERS[0]), result.libraries(ORDERS[1])
    ours_loads, reverse_loads = result.loads(ORDERS[0]), result.loads(ORDERS[1])
    lines = ["## Notes on the OpenSTA side", "",
             "Reading both Liberty files makes OpenSTA warn about the pg_pins that only our cells have. werom check sta "
             "fails on these warnings, but here OpenSTA is what is measured, so the runner lets exactly these through "
             "and fails on any other:", "", "```", *warnings, "```", "",
             "OpenSTA links an instance to the first library that defines its cell but times it with the cell of the "
             f"last library read. Read as asked, ours first, inv_4 and buf_8 are linked to {ours['sg13g2_inv_4']} and "
             "timed with the kit's tables and pin capacitances. The run therefore repeats every calculator with the kit's "
             f"Liberty first, which links them to {reverse['sg13g2_inv_4']} and times them with ours. The receiver pin "
             "capacitances that OpenSTA loads the sinks with (max side) are:", "",
             "| Receiver pin | Ours first (fF) | Kit first (fF) | Our ngspice (fF) |", "|---|---|---|---|"]
    pins = {}
    for stage in result.stages:
        for sink, key in zip(stage.sinks, stage.receiver_pins):
            pins.setdefault(key, stage.sta_sink(sink))
    for key in sorted(pins):
        lines.append(f"| {key} | {ours_loads[pins[key]]:.3f} | {reverse_loads[pins[key]]:.3f} | {result.caps[key]:.3f} |")
    keys = keys_of(ORDERS[1], "max")
    lines += ["", "With the kit's Liberty first the errors are:", "",
              "### Wire delay, kit first", "", *summary_table(result, keys, "delay"),
              "### Sink slew, kit first", "", *summary_table(result, keys, "slew")]

    if all(row.sta[(order, "prima", side)] == row.sta[(order, "dmp_ceff_elmore", side)]
           for row in result.rows for order in ORDERS for side in SIDES):
        lines += ["prima gives exactly the figures of dmp_ceff_elmore on every arc. OpenSTA's prima simulates the driver "
                  "from the CCS output current tables of the Liberty and hands the arc to dmp_ceff_elmore where there are "
                  "none, and neither Liberty has them.", ""]
    lines += ["Two hazards of OpenSTA 3.1.0 shape the runs. Switching calculators after delays had been found once "
              "gave stale wire delays (0 ps from dmp_ceff_two_pole after dmp_ceff_elmore), so every calculator runs in "
              "a process of its own. Found level by level as the reports asked for them, arnoldi's wire delays on c2_n4 "
              "and c3_n4 came out 0 ps once another net had been reported first, so every run finds all delays at once "
              "before it reports.", ""]
    shared = sorted({stage.pin(stage.input) for stage in result.stages for other in result.stages
                     if stage.pin(stage.input) in map(other.sta_sink, other.sinks)})
    if shared:
        verbs = ("ends", "starts") if len(shared) == 1 else ("end", "start")
        lines += [f"{', '.join(shared)} {verbs[0]} one sample net and {verbs[1]} another. The slew set there would replace "
                  "the sink slew of the first net, so such nets go to separate runs. When this was written, every figure "
                  "of the runs equalled that of a run with its net alone.", ""]
    return lines


def every_figure(result, main):
    lines = ["## Every figure", ""]
    for what, title in (("delay", "Wire delay"), ("slew", "Sink slew")):
        lines += [f"### {title}, every sink", "",
                  "The ngspice figure in ps, and the error of each calculator in ps with percent in parentheses.", "",
                  "| Net | Sink | Edge | Input slew (ps) | ngspice (ps) | " + " | ".join(key[1] for key in main) + " |",
                  "|---|---|---|---|---|" + "---|" * len(main)]
        for row in result.rows:
            cells = [f"{_ps(row.error(key, what))} ({_percent(row.percent(key, what))})" for key in main]
            lines.append(f"| {row.net} | {row.sink} | {row.edge} | {row.slew:g} | {getattr(row.spice, what):.2f} | "
                         + " | ".join(cells) + " |")
        lines.append("")
    return lines


# the command

def register(subparsers):
    parser = subparsers.add_parser("study-opensta", help="OpenSTA's delay calculators against ngspice on the sample nets' wires")
    parser.add_argument("--spef", default=SPEF_FILE, help=f"SPEF of the layout (default {SPEF_FILE})")
    parser.add_argument("--nets-file", default=NETS_FILE, help=f"file of net names, # starts a comment (default {NETS_FILE})")
    parser.add_argument("--verilog", default=VERILOG_FILE, help="routed netlist of the layout, built by make layout")
    parser.add_argument("--liberty", default=OUR_LIBERTY, help=f"our Liberty (default {OUR_LIBERTY})")
    parser.add_argument("--out", default="build", help="build folder; runs go to OUT/study/opensta (default build)")
    parser.add_argument("--report", default="reports/study_opensta.md", help="Markdown report to write")
    parser.add_argument("--jobs", type=int, default=0, help="runs at once (default: one a core the process may use)")
    parser.set_defaults(handler=run)


def command_line(args):
    """The command as given, options left at their defaults out, --out and --report always in."""
    words = ["werom", "study-opensta"]
    for option, default in (("--spef", SPEF_FILE), ("--nets-file", NETS_FILE), ("--verilog", VERILOG_FILE),
                            ("--liberty", OUR_LIBERTY), ("--out", None), ("--report", None)):
        value = getattr(args, option[2:].replace("-", "_"))
        if value != default:
            words += [option, shlex.quote(str(value))]
    return " ".join(words)


def run(args):
    if args.jobs < 0:
        raise WeromError("--jobs must be 1 or more")
    command = command_line(args)
    result = study(args)
    report = Path(args.report)
    report.parent.mkdir(parents=True, exist_ok=True)
    temporary = report.with_suffix(".md.tmp")
    temporary.write_text(markdown(result, command))
    temporary.replace(report)
    print(f"werom: {len(result.rows)} figures a calculator, {result.seconds:.0f} s; report in {report}")
    return 0

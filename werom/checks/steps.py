"""werom check steps: each model's ramp responses against ngspice on the full network."""

import math
import os
import re
import shutil
import string
import time
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from werom import mna, receivers, response, spef
from werom.checks.pending import read_rows
from werom.commands import liberty_pin_caps
from werom.errors import SimulationError, WeromError
from werom.reduce import reduce_net
from werom.tools import ngspice

TEMPLATE = Path(__file__).resolve().parents[2] / "decks" / "step.sp.tmpl"

# Input slews (20% to 80%) in ps, none of them a point of the reduction, which sees no waveform.
# The on-chip list runs in steps of four to six from about the fastest edge of our inv_4 at a
# light load (8 ps in our Liberty) to one so slow that the longest sample net adds little to it.
# The fastest RLC edge has its knee (0.5 over the 10% to 90% time) at 3.75 GHz, inside the band
# of both cases (5 GHz for peec, 10 GHz for package).
NET_SLEWS = (10.0, 60.0, 250.0, 1000.0)
CASE_SLEWS = (100.0, 200.0, 400.0, 1000.0)
NET_ORDER = 8
NET_S0 = 0.0

BOUND_PERCENT = 5.0
BOUND_PS = 2.0
WAVEFORM_BOUND = 0.05

# A sink has settled from the time it stays within SETTLED of its swing around its final value
# to the end of the run, and that must cover at least QUIET_SHARE of the run after the ramp.
# Otherwise the run is repeated with twice the window.
SETTLED = 1e-3
QUIET_SHARE = 0.25
# A sink that settles below this share of the input step is a crosstalk victim. It has no
# delay or slew, so only its waveform is compared, against its own peak.
QUIET = 0.01

# transient window
WINDOW_MARGIN = 1e-4
WINDOW_FACTOR = 1.5
WINDOW_FLOOR_PS = 20.0
WINDOW_TRIES = 3

# Against runs with reltol 1e-7 or tighter and four to eight times the points, reltol 1e-5 keeps
# the sample nets' delays and slews within 0.001 ps, and those of the package case too. The PEEC
# case, which is nearly lossless, rings longer and stays within 1 ps and 0.3%. Tighter charge or
# voltage tolerances made the package case run 20 times longer for nothing.
OPTIONS = "klu reltol=1e-5"
RAMP_STEPS = 40
WINDOW_STEPS = 2000
MAX_STEPS = 100000

PENDING_PREFIX = "werom:miss:steps:"
PS = 1e-12


@dataclass
class Item:
    """One net or RLC case: the full circuit, how to reduce it and the slews it is driven with."""

    name: str
    kind: str
    circuit: object
    order: int
    s0: float
    slews: tuple


@dataclass
class Figure:
    what: str
    sink: str
    slew: float
    model: float
    measured: float
    bound: float
    time: float | None = None
    peak: float | None = None

    @property
    def error(self):
        return self.model - self.measured

    @property
    def ratio(self):
        return float(abs(self.error) / self.bound)

    def share(self):
        return f"{100 * self.ratio:.3g}%"

    def text(self):
        if self.what == "waveform":
            swing = "the swing" if self.peak is None else f"its {1e3 * self.peak:.3g} mV peak"
            return (f"waveform {100 * self.error:+.3g}% of {swing} at {self.sink}, {self.slew:g} ps slew, {self.time:.4g} ps, "
                    f"{self.share()} of the bound")
        percent = 100 * self.error / abs(self.measured) if self.measured else math.inf
        return (f"{self.what} {self.error:+.3g} ps ({percent:+.3g}%) at {self.sink}, {self.slew:g} ps slew "
                f"(ngspice {self.measured:.4g} ps), {self.share()} of the bound")


@dataclass
class Verdict:
    name: str
    kind: str
    figures: list = field(default_factory=list)
    repeated: list = field(default_factory=list)
    failure: str | None = None
    reduction: str | None = None
    listed: bool = False
    runs: int = 0

    def worst(self, what=None):
        chosen = [figure for figure in self.figures if what is None or figure.what == what]
        return worst(chosen, key=lambda figure: figure.ratio) if chosen else None

    @property
    def missed(self):
        if self.failure is not None:
            return False
        return self.reduction is not None or any(figure.ratio > 1 for figure in self.figures)

    @property
    def passed(self):
        return self.failure is None and (not self.missed or self.listed)

    def line(self):
        if self.failure is not None:
            return f"FAIL {self.name}: {self.failure}"
        if self.reduction is not None:
            text = f"{self.name}: {self.reduction}"
        else:
            parts = [self.worst(what).text() for what in ("delay", "slew", "waveform") if self.worst(what)]
            text = f"{self.name}: " + "; ".join(parts)
            if self.repeated:
                text += f"; repeated crossings on {len(self.repeated)} edges ({self.repeated[0]})"
        if self.missed:
            return ("MISS (pending) " if self.listed else "MISS ") + text
        return text


def worst(values, key):
    """The value with the largest key, the first of equals."""
    best = None
    for value in values:
        if best is None or key(value) > key(best):
            best = value
    return best


def edge_bound(measured):
    return max(BOUND_PERCENT / 100 * abs(measured), BOUND_PS)


def edge_figures(sink, slew, model, measured):
    """Delay and slew figures of one sink and slew from two response.Edge values."""
    return [Figure("delay", sink, slew, model.delay, measured.delay, edge_bound(measured.delay)),
            Figure("slew", sink, slew, model.slew, measured.slew, edge_bound(measured.slew))]


def waveform_figure(sink, slew, times, model, measured, swing, until, peak=None):
    """The largest gap between the model and ngspice, as a share of the swing, up to until ps."""
    keep = times <= until
    gap = (model[keep] - measured[keep]) / swing
    at = int(np.argmax(np.abs(gap)))
    return Figure("waveform", sink, slew, float(model[keep][at] / swing), float(measured[keep][at] / swing),
                  WAVEFORM_BOUND, time=float(times[keep][at]), peak=peak)


def swing(values, final):
    """The final value, or for a crosstalk victim the peak of its ngspice waveform."""
    if abs(final) >= QUIET:
        return abs(final)
    return float(np.max(np.abs(values - final)))


def settle_time(times, values, final, size=None):
    """The time from which the waveform stays within SETTLED of the swing around its final value, or None."""
    size = abs(final) if size is None else size
    outside = np.flatnonzero(np.abs(values - final) > SETTLED * size)
    if len(outside) == 0:
        return float(times[0])
    if outside[-1] == len(times) - 1:
        return None
    return float(times[outside[-1] + 1])


def sampled_edge(times, values, final, rise):
    """Delay and slew of sampled ngspice data, as response.measure gives them for a model."""
    scaled = values / final
    found, repeated = {}, []
    for level in (response.SLEW_LEVELS[0], response.DELAY_LEVEL, response.SLEW_LEVELS[1]):
        hits = response.crossings(times, scaled, level)
        if len(hits) == 0:
            raise SimulationError(f"the ngspice waveform never crosses {100 * level:g}%")
        if len(hits) > 1:
            repeated.append(level)
        found[level] = float(hits[0])
    t20, t50, t80 = (found[level] for level in (response.SLEW_LEVELS[0], response.DELAY_LEVEL, response.SLEW_LEVELS[1]))
    return response.Edge(delay=t50 - rise * response.DELAY_LEVEL, slew=t80 - t20, t20=t20, t50=t50, t80=t80,
                         final=final, repeated=repeated)


# pending rows

def pending_items(path):
    """{item: reason} of the werom:miss:steps rows."""
    return {key[len(PENDING_PREFIX):]: reason for _, key, reason in read_rows(path) if key.startswith(PENDING_PREFIX)}


def apply_pending(verdicts, listed):
    """Mark listed misses, and return the problems of rows with nothing under them."""
    names = {verdict.name for verdict in verdicts}
    for verdict in verdicts:
        verdict.listed = verdict.name in listed
    problems = []
    for name in sorted(listed):
        if name not in names:
            problems.append(f"{PENDING_PREFIX}{name} is listed, but {name} is not in this sample")
        elif not next(verdict for verdict in verdicts if verdict.name == name).missed:
            problems.append(f"{PENDING_PREFIX}{name} is listed, but nothing under it misses")
    return problems


# the model

def unstable_poles(net_model):
    """(function, pole) of every written pole with Re p >= 0."""
    return [(function.name, complex(pole)) for function in net_model.functions for pole in function.model.poles
            if complex(pole).real >= 0]


def unstable_text(found):
    shown = ", ".join(f"{name} p = {pole.real:.6g}{pole.imag:+.6g}j /ps" for name, pole in found[:3])
    more = f" and {len(found) - 3} more" if len(found) > 3 else ""
    return f"unstable pole in the written model: {shown}{more}"


def window(net_model, sinks, rise):
    """ngspice stop time in ps: every pole term below WINDOW_MARGIN of the final value, with room to spare."""
    tail = 0.0
    for sink in sinks:
        model = net_model.function(sink).model
        final = max(abs(response.final_value(model)), QUIET)
        for pole, residue in zip(model.poles, model.residues):
            weight = abs(residue / pole) / (WINDOW_MARGIN * final)
            if weight > 1:
                tail = max(tail, math.log(weight) / -complex(pole).real)
    return rise + max(WINDOW_FACTOR * tail, WINDOW_FLOOR_PS)


# the ngspice run

def node_names(circuit):
    """SPICE node of every circuit node, ground (None) included; a lumped net is one node."""
    nodes = [node for node in circuit.nodes() if node is not None]
    if circuit.is_lumped():
        return {None: "0"} | {node: "n0" for node in nodes}
    return {None: "0"} | {node: f"n{k}" for k, node in enumerate(nodes)}


def elements(circuit, names):
    lines = []
    for k, resistor in enumerate(circuit.resistors, 1):
        lines.append(f"r{k} {names[resistor.node1]} {names[resistor.node2]} {resistor.value * 1e3:.12g}")
    for k, capacitor in enumerate(circuit.capacitors, 1):
        if capacitor.value > 0 and names[capacitor.node1] != names[capacitor.node2]:
            lines.append(f"c{k} {names[capacitor.node1]} {names[capacitor.node2]} {capacitor.value:.12g}f")
    inductors = {}
    for k, inductor in enumerate(circuit.inductors, 1):
        inductors[inductor.name] = (f"l{k}", inductor.value)
        lines.append(f"l{k} {names[inductor.node1]} {names[inductor.node2]} {inductor.value:.12g}n")
    for k, mutual in enumerate(circuit.mutuals, 1):
        (first, l1), (second, l2) = inductors[mutual.inductor1], inductors[mutual.inductor2]
        coupling = mutual.value / math.sqrt(l1 * l2)
        if not abs(coupling) < 1:
            raise WeromError(f"{circuit.name}: mutual {mutual.name} has a coupling factor of {coupling:.6g}")
        lines.append(f"k{k} {first} {second} {coupling:.12g}")
    return "\n".join(lines)


def largest_step(rise, stop):
    return min(rise / RAMP_STEPS, stop / WINDOW_STEPS)


def deck(item, slew, stop, data):
    names = node_names(item.circuit)
    rise = response.ramp_for_slew(slew)
    saves = " ".join(f"v({names[sink]})" for sink in item.circuit.sinks)
    step = largest_step(rise, stop)
    values = {
        "item": item.name, "slew": f"{slew:g}",
        "nodes": "\n".join([f"* {names[item.circuit.driver]} is the driver pin {item.circuit.driver}"]
                           + [f"* {names[sink]} is sink {sink}" for sink in item.circuit.sinks]),
        "elements": elements(item.circuit, names), "driver": names[item.circuit.driver],
        "t_rise": f"{rise * PS:.12g}", "options": OPTIONS, "saves": saves,
        "t_step": f"{step * PS:.12g}", "t_stop": f"{stop * PS:.12g}", "t_max": f"{step * PS:.12g}", "data": data,
    }
    try:
        return string.Template(TEMPLATE.read_text()).substitute(values)
    except OSError as error:
        raise WeromError(f"no deck template {TEMPLATE}: {error.strerror}") from None


def read_wrdata(path, columns, stop):
    """(times in ps, {name: values}) of a wrdata file with its header, checked to run whole to stop ps.

    columns maps each name to its vector in the header, v(n12) for example.
    """
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise SimulationError(f"cannot read the ngspice output {path}: {error}") from None
    if not lines:
        raise SimulationError(f"{path} is empty")

    header = lines[0].split()
    if not header or header[0] != "time" or len(set(header)) != len(header):
        raise SimulationError(f"{path}: the first line is not a wrdata header ({lines[0].strip()[:80]!r})")
    for name, column in columns.items():
        if column not in header:
            raise SimulationError(f"{path}: {name} ({column}) is missing from the output")

    rows = []
    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        if len(fields) != len(header):
            raise SimulationError(f"{path}:{number}: {len(fields)} fields where the header has {len(header)}; the file is garbled or cut short")
        try:
            row = [float(value) for value in fields]
        except ValueError:
            raise SimulationError(f"{path}:{number}: cannot read a number from {line.strip()[:80]!r}") from None
        if not all(map(math.isfinite, row)):
            raise SimulationError(f"{path}:{number}: a value is not finite")
        rows.append(row)
    if len(rows) < 2:
        raise SimulationError(f"{path} holds {len(rows)} time points")

    data = np.array(rows)
    times = data[:, 0] / PS
    if times[0] != 0 or np.any(np.diff(times) < 0):
        raise SimulationError(f"{path}: the times do not run upwards from 0")
    if abs(times[-1] - stop) > 1e-6 * stop:
        raise SimulationError(f"{path} ends at {times[-1]:.6g} ps, not at the stop time {stop:.6g} ps; the file is cut short")
    return times, {name: data[:, header.index(column)] for name, column in columns.items()}


def run_name(item, slew, attempt):
    stem = re.sub(r"[^A-Za-z0-9_.-]", "_", item.name)
    return f"{stem}.{slew:g}ps" + (f".{attempt}" if attempt else "")


def simulate(item, slew, stop, root, attempt=0):
    """(times in ps, {sink: volts}) of the full network driven by the ramp."""
    name = run_name(item, slew, attempt)
    data = f"{name}.data"
    folder = ngspice.worker_folder(root)
    (folder / data).unlink(missing_ok=True)
    ngspice.run(deck(item, slew, stop, data), root, name, [])
    names = node_names(item.circuit)
    return read_wrdata(folder / data, {sink: f"v({names[sink]})" for sink in item.circuit.sinks}, stop)


def compare(item, net_model, finals, slew, root, simulate=simulate):
    """(figures, repeated crossings, runs) of one item at one slew."""
    rise = response.ramp_for_slew(slew)
    stop = window(net_model, item.circuit.sinks, rise)
    for attempt in range(WINDOW_TRIES):
        step = largest_step(rise, stop)
        if stop / step > MAX_STEPS:
            raise SimulationError(f"settling at {slew:g} ps slew needs a window of {stop:.4g} ps, more than {MAX_STEPS} steps "
                                  f"of {step:.3g} ps")
        times, waves = simulate(item, slew, stop, root, attempt)
        swings = {sink: swing(waves[sink], finals[sink]) for sink in item.circuit.sinks}
        dead = [sink for sink, size in swings.items() if not size > 1e-9]
        if dead:
            raise SimulationError(f"{dead[0]} stays at {finals[dead[0]]:.3g} V in ngspice, so there is nothing to compare")
        settled = {sink: settle_time(times, waves[sink], finals[sink], swings[sink]) for sink in item.circuit.sinks}
        calm = stop - QUIET_SHARE * (stop - rise)
        late = [sink for sink, at in settled.items() if at is None or at > calm]
        if not late:
            break
        stop *= 2
    else:
        raise SimulationError(f"{late[0]} has not settled to {100 * SETTLED:g}% of its swing by {stop / 2:.6g} ps "
                              f"at {slew:g} ps slew, after {WINDOW_TRIES} runs")

    figures, repeated = [], []
    for sink in item.circuit.sinks:
        model = net_model.function(sink).model
        victim = abs(finals[sink]) < QUIET
        if not victim:
            measured = sampled_edge(times, waves[sink], finals[sink], rise)
            predicted = response.measure(model, rise)
            figures += edge_figures(sink, slew, predicted, measured)
        figures.append(waveform_figure(sink, slew, times, response.ramp(model, times, rise), waves[sink], swings[sink],
                                       settled[sink], peak=swings[sink] if victim else None))
        if victim:
            continue
        for source, edge in (("ngspice", measured), ("model", predicted)):
            if edge.repeated:
                levels = "/".join(f"{100 * level:g}%" for level in edge.repeated)
                repeated.append(f"{source} {sink} at {slew:g} ps crosses {levels} more than once")
    return figures, repeated, attempt + 1


def final_values(circuit):
    """The settled sink voltages of the full network for 1 V at the driver."""
    system = mna.assemble(circuit)
    return {sink: float(np.real(mna.transfer(system, 0.0, sink))) for sink in circuit.sinks}


# one item

def prepare(item):
    """(model, finals) of an item, or a Verdict that ends it here."""
    try:
        net_model = reduce_net(item.circuit, item.order, item.s0)
    except WeromError as error:
        return None, Verdict(item.name, item.kind, reduction=f"reduction at order {item.order} fails: {error}")
    found = unstable_poles(net_model)
    if found:
        return None, Verdict(item.name, item.kind, failure=unstable_text(found))
    try:
        finals = final_values(item.circuit)
    except WeromError as error:
        return None, Verdict(item.name, item.kind, failure=str(error))
    return (net_model, finals), None


def check(items, root, jobs=1, simulate=simulate):
    """[Verdict] of every item, in the order given."""
    verdicts, work = {}, []
    for item in items:
        prepared, verdict = prepare(item)
        if verdict is not None:
            verdicts[item.name] = verdict
            continue
        verdicts[item.name] = Verdict(item.name, item.kind)
        work += [(item, *prepared, slew) for slew in item.slews]

    def record(item, outcome):
        verdict = verdicts[item.name]
        if isinstance(outcome, WeromError):
            if verdict.failure is None:
                verdict.failure = str(outcome)
            return
        figures, repeated, runs = outcome
        verdict.figures += figures
        verdict.repeated += repeated
        verdict.runs += runs

    if jobs > 1 and len(work) > 1:
        with ProcessPoolExecutor(max_workers=min(jobs, len(work))) as pool:
            futures = [(item, pool.submit(compare, item, net_model, finals, slew, str(root), simulate))
                       for item, net_model, finals, slew in work]
            for item, future in futures:
                try:
                    record(item, future.result())
                except WeromError as error:
                    record(item, error)
    else:
        for item, net_model, finals, slew in work:
            try:
                record(item, compare(item, net_model, finals, slew, str(root), simulate))
            except WeromError as error:
                record(item, error)

    ordered = [verdicts[item.name] for item in items]
    for verdict in ordered:
        if verdict.failure is not None:
            verdict.figures = []
    return ordered


# the sample

def read_names(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise WeromError(f"cannot read {path}: {error.strerror}") from None
    return [word for line in text.splitlines() for word in line.split("#", 1)[0].split()]


def receiver_caps(parsed, names, liberty_paths, out, jobs, say=print):
    """({CELL/PIN: fF}, {CELL/PIN: source}) for every sink of the nets."""
    caps = liberty_pin_caps(liberty_paths)
    sources = {key: "our Liberty" for key in caps}
    ours = {key.partition("/")[0] for key in caps}
    delimiter = parsed.header["*DELIMITER"]
    wanted, used = set(), set()
    for name in names:
        for sink in parsed.net(name).sinks:
            if sink.kind != "I" or sink.cell is None:
                continue
            key = (sink.cell, sink.name.rpartition(delimiter)[2])
            used.add("/".join(key))
            if sink.cell not in ours:
                wanted.add(key)
    measured = receivers.capacitances(wanted, out, jobs, say=say)
    caps.update(measured)
    sources.update({key: "our ngspice" for key in measured})
    return {key: caps[key] for key in used if key in caps}, {key: sources[key] for key in used if key in sources}


def net_items(parsed, names, pin_caps):
    items, failures = [], []
    for name in names:
        circuit, missing = parsed.circuit(name, pin_caps)
        if missing:
            failures.append(Verdict(name, "net", failure=f"no receiver capacitance for {', '.join(missing)}"))
            continue
        items.append(Item(name, "net", circuit, NET_ORDER, NET_S0, NET_SLEWS))
    return items, failures


def case_item(path):
    """An RLC case from its file, with the order and s0 that the file gives."""
    try:
        from werom import netlist
    except ImportError as error:
        raise WeromError(f"--case needs the case reader werom/netlist.py ({error})") from None

    reader = getattr(netlist, "read_circuit", None) or getattr(netlist, "read_netlist", None)
    if reader is None:
        raise WeromError("werom/netlist.py has no reader of case files")
    circuit, settings = reader(path)
    order, s0 = getattr(settings, "order", None), getattr(settings, "s0", None)
    if order is None or s0 is None:
        raise WeromError(f"{path} gives no order or no s0")
    return Item(Path(path).stem, "case", circuit, int(order), float(s0), CASE_SLEWS)


# the command

def register(check_subparsers):
    parser = check_subparsers.add_parser("steps", help="ramp responses of the models against ngspice on the full networks")
    parser.add_argument("--spef", help="SPEF of the sample nets")
    parser.add_argument("--nets-file", help="file of net names, # starts a comment")
    parser.add_argument("--net", action="append", default=[], help="a net of the SPEF (repeatable)")
    parser.add_argument("--liberty", action="append", default=[], help="our Liberty, for the receiver pin capacitances it holds")
    parser.add_argument("--case", action="append", default=[], help="an RLC case file (repeatable)")
    parser.add_argument("--pending", default="signoff/pending", help="file of open items (default signoff/pending)")
    parser.add_argument("--out", default="build", help="build folder (default build)")
    parser.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)), help="ngspice processes at once (default: one a core)")
    parser.set_defaults(handler=run)


def summary(verdicts, problems):
    counts = {kind: sum(verdict.kind == kind for verdict in verdicts) for kind in ("net", "case")}
    failed = [verdict for verdict in verdicts if verdict.failure is not None]
    missed = [verdict for verdict in verdicts if verdict.missed and not verdict.listed]
    listed = [verdict for verdict in verdicts if verdict.missed and verdict.listed]
    judged = [verdict for verdict in verdicts if verdict.worst() is not None]
    text = (f"{counts['net']} nets and {counts['case']} cases, {sum(verdict.runs for verdict in verdicts)} ngspice runs: "
            f"{len(verdicts) - len(failed) - len(missed) - len(listed)} within max({BOUND_PERCENT:g}%, {BOUND_PS:g} ps) "
            f"and {100 * WAVEFORM_BOUND:g}% of the swing, {len(missed)} miss, {len(listed)} listed in pending, {len(failed)} failed")
    if problems:
        text += f", {len(problems)} stale pending rows"
    if judged:
        top = worst(judged, key=lambda verdict: verdict.worst().ratio)
        text += f"; worst {top.name} {top.worst().what} at {top.worst().share()} of the bound"
    return text


def run(args, simulate=simulate):
    started = time.monotonic()
    if args.jobs < 1:
        raise WeromError("--jobs must be 1 or more")
    names = list(args.net)
    if args.nets_file:
        names += read_names(args.nets_file)
    names = list(dict.fromkeys(names))
    if names and not args.spef:
        raise WeromError("nets are given but no --spef")
    if args.spef and not names:
        raise WeromError("--spef is given but no net; use --nets-file or --net")
    if not names and not args.case:
        raise WeromError("nothing to check; give --spef with nets, or --case")
    listed = pending_items(args.pending)

    items, verdicts, caps, sources = [], [], {}, {}
    if names:
        parsed = spef.read_spef(args.spef)
        caps, sources = receiver_caps(parsed, names, args.liberty, args.out, args.jobs)
        items, verdicts = net_items(parsed, names, caps)
    cases = [case_item(path) for path in args.case]
    items += cases

    root = (Path(args.out) / "steps").resolve()
    shutil.rmtree(root / "ngspice", ignore_errors=True)
    found = {verdict.name: verdict for verdict in verdicts}
    found.update({verdict.name: verdict for verdict in check(items, root, args.jobs, simulate)})
    order = names + [Path(path).stem for path in args.case]
    verdicts = [found[name] for name in order]
    problems = apply_pending(verdicts, listed)
    for verdict in verdicts:
        print("werom: " + verdict.line())
    for problem in problems:
        print(f"werom: {args.pending}: {problem}")

    text = summary(verdicts, problems)
    report = Path(args.out) / "reports" / "steps.txt"
    report.parent.mkdir(parents=True, exist_ok=True)
    slews = [f"nets {', '.join(f'{slew:g}' for slew in NET_SLEWS)} ps"] if names else []
    slews += [f"cases {', '.join(f'{slew:g}' for slew in CASE_SLEWS)} ps"] if args.case else []
    lines = ["werom check steps: ramp responses of the reduced models against ngspice on the full networks",
             *([f"spef {args.spef}, order {NET_ORDER}, s0 {NET_S0:g}"] if names else []),
             *(f"case {path}, order {case.order}, s0 {case.s0:g} /ps" for path, case in zip(args.case, cases)),
             f"input slews (20% to 80%): {'; '.join(slews)}", "",
             *(["receiver pin capacitance:", *(f"  {key:<24} {caps[key]:8.4f} fF  {sources[key]}" for key in sorted(caps)), ""]
               if caps else []),
             *(verdict.line() for verdict in verdicts),
             *(f"{args.pending}: {problem}" for problem in problems), "",
             text, f"{time.monotonic() - started:.1f} s"]
    temporary = report.with_suffix(".txt.tmp")
    temporary.write_text("\n".join(lines) + "\n")
    temporary.replace(report)
    print(f"werom: {text}; report in {report}")
    return 0 if all(verdict.passed for verdict in verdicts) and not problems else 1

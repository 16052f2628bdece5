"""werom check power: leakage, pin capacitance and internal energy of our Liberty against a second ngspice run."""

import os
import re
import string
import time
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from werom.characterise import decks, kit, liberty, runner
from werom.characterise.cells import CELLS, EDGES, ArcSpec, CellSpec, when_text
from werom.characterise.corners import CORNERS, corner as find_corner
from werom.checks.pending import read_rows
from werom.checks.corner import add_arguments, corner_libraries
from werom.checks.tables import written_settling
from werom.errors import SimulationError, WeromError
from werom.tools import ngspice

# bounds in percent of the simulated value
LEAKAGE_BOUND = 2.0
CAPACITANCE_BOUND = 2.0
ENERGY_BOUND = 5.0

# The energy tables are checked at this (row, column), input transition by load, a point that
# characterisation simulated: this check tests the decks and the definition of the energy, and
# werom check tables tests the energy between grid points.
ENERGY_POINT = (3, 3)

# the second run against characterisation's: a slower pin ramp, longer windows, finer steps
CAPACITANCE_RAMP = 10.0
WINDOW_TIMES = 2.0
STEPS = 1000
OPTIONS = "klu method=trap reltol=1e-6 abstol=1e-14 chgtol=1e-18"

PS = decks.PS
FF = decks.FF
PW = 1e-9

HEAD = """.lib ${models} ${section}
.include ${netlist}
.temp ${temp}
.option ${options}

xdut ${ports} ${cell}
${supplies}
"""

LEAKAGE_DECK = string.Template("* werom check power: ${cell} leakage when ${when}, ${corner}\n" + HEAD + """${inputs}
.op

.control
set num_threads=1
run
let supply = -i(vvdd)
print supply
quit
.endc
.end
""")

# The input holds one level for the first op, then pulses there and back in one transient.
CAPACITANCE_DECK = string.Template("* werom check power: ${cell} pin ${pin}, charge over a slow pulse, ${corner}\n" + HEAD + """vin ${input} 0 pwl(0 ${v_high} 1 ${v_high})
${side_inputs}
${output_loads}

.control
set num_threads=1
op
let standing_high = i(vin)
print standing_high
destroy all
alter @vin[pwl] = [ ${pulse} ]
op
let standing_low = i(vin)
print standing_low
destroy all
save i(vin)
tran ${t_step} ${t_stop} 0 ${t_max}
meas tran charge_rise integ i(vin) from=0 to=${t_half}
meas tran charge_fall integ i(vin) from=${t_half} to=${t_end}
quit
.endc
.end
""")

ENERGY_DECK = string.Template("* werom check power: ${cell} ${related} to ${pin}, output rise then fall, ${corner}\n" + HEAD + """vin ${input} 0 pwl(0 ${v_middle} 1 ${v_middle})
${side_inputs}
cload ${output} 0 ${load}

.control
set num_threads=1
op
let supply_middle = -i(vvdd)
let ground_middle = i(vvss)
print supply_middle
print ground_middle
destroy all
alter @vin[pwl] = [ ${pulse} ]
op
let supply_start = -i(vvdd)
let ground_start = i(vvss)
print supply_start
print ground_start
destroy all
save i(vvdd) i(vvss)
tran ${t_step} ${t_stop} 0 ${t_max}
meas tran given_rise integ i(vvdd) from=0 to=${t_half}
meas tran taken_rise integ i(vvss) from=0 to=${t_half}
meas tran given_fall integ i(vvdd) from=${t_half} to=${t_end}
meas tran taken_fall integ i(vvss) from=${t_half} to=${t_end}
quit
.endc
.end
""")


@dataclass
class Figure:
    cell: str
    name: str
    unit: str
    written: float
    simulated: float
    bound: float

    @property
    def error(self):
        """Percent of the simulated value."""
        if self.simulated == 0:
            return 0.0 if self.written == 0 else float("inf")
        return 100 * (self.written - self.simulated) / abs(self.simulated)

    @property
    def ratio(self):
        return abs(self.error) / self.bound

    @property
    def passed(self):
        return self.ratio <= 1.0

    def line(self, width=40):
        shown = round(self.error, 3) + 0.0
        text = (f"{self.cell:<14} {self.name:<{width}} {self.written:>12.6g} {self.simulated:>12.6g} {self.unit:<3} "
                f"{shown:>+8.3f}% {self.bound:>4g}%")
        return text if self.passed else text + "  MISS"


def worst(figures):
    """The figure that uses up most of its bound; the first of equals."""
    found = None
    for figure in figures:
        if found is None or figure.ratio > found.ratio:
            found = figure
    return found


# decks

def _deck(template, values, where):
    try:
        return template.substitute(values)
    except (KeyError, ValueError) as error:
        raise WeromError(f"{where}: no value for {error}") from None


def _common(setup):
    return setup.common() | {"options": OPTIONS}


def _pulse(setup, slew, first_edge, windows):
    """Times in seconds and PWL of an input edge, its window, then the way back with its own window."""
    second_edge = "fall" if first_edge == "rise" else "rise"
    start, middle = setup.edge_volts(first_edge)
    first = setup.ramp(slew, first_edge)
    second = setup.ramp(slew, second_edge)
    half = decks.LEAD_PS + first + windows[0]
    end = half + decks.LEAD_PS + second + windows[1]
    corners = [(0, start), (decks.LEAD_PS, start), (decks.LEAD_PS + first, middle),
               (half + decks.LEAD_PS, middle), (half + decks.LEAD_PS + second, start)]
    step = min(half, end - half) / STEPS
    return {
        "pulse": " ".join(f"{at * PS:.12g} {volts:g}" for at, volts in corners),
        "v_middle": f"{middle:g}",
        "t_half": f"{half * PS:.12g}", "t_end": f"{end * PS:.12g}", "t_stop": f"{(end + step) * PS:.12g}",
        "t_max": f"{step * PS:.12g}", "t_step": f"{step / 10 * PS:.12g}",
    }, (half, end - half)


def simulate_leakage(setup, levels, root, name):
    """Power in mW drawn from the supply with the inputs held at levels {pin: 0 or 1}."""
    vdd = setup.corner.vdd
    inputs = "\n".join(f"vin_{setup.node(pin)} {setup.node(pin)} 0 dc {vdd * levels[pin]:g}" for pin in setup.cell.inputs)
    deck = _deck(LEAKAGE_DECK, _common(setup) | {"inputs": inputs, "when": setup.cell.when(levels)}, name)
    return ngspice.run(deck, root, name, ["supply"])["supply"] * vdd * 1e3


def simulate_capacitance(setup, pin, slew, load, windows, root, name):
    """(rise, fall) capacitance of an input pin in fF from one pulse; windows in ps after each ramp."""
    vdd = setup.corner.vdd
    levels = decks.sensitising_levels(setup.cell, pin)
    times, (first, second) = _pulse(setup, slew, "rise", windows)
    values = _common(setup) | times | {
        "pin": pin, "input": setup.node(pin), "v_high": f"{vdd:g}",
        "side_inputs": setup.side_inputs(pin, levels),
        "output_loads": "\n".join(f"cload_{setup.node(out)} {setup.node(out)} 0 {load * FF:.12g}" for out in setup.cell.outputs),
    }
    found = ngspice.run(_deck(CAPACITANCE_DECK, values, name), root, name,
                        ["standing_high", "standing_low", "charge_rise", "charge_fall"])
    return pin_capacitances(found, first * PS, second * PS, vdd)


def pin_capacitances(found, first, second, vdd):
    """(rise, fall) in fF from the source's charges and standing currents; ngspice counts a source's current into its + node."""
    rise = -(found["charge_rise"] - found["standing_high"] * first) / vdd
    fall = (found["charge_fall"] - found["standing_low"] * second) / vdd
    return rise / FF, fall / FF


def simulate_energy(setup, arc, slew, load, windows, root, name):
    """{rise, fall, supply} in fJ at one point of an arc in one side state: output rise, then fall,
    windows in ps after each ramp."""
    vdd = setup.corner.vdd
    levels = arc.levels(setup.cell)
    state, = arc.states(setup.cell)
    times, (first, second) = _pulse(setup, slew, state.input_edge("rise"), windows)
    values = _common(setup) | times | {
        "related": arc.related, "pin": arc.pin,
        "input": setup.node(arc.related), "output": setup.node(arc.pin),
        "side_inputs": setup.side_inputs(arc.related, levels), "load": f"{load * FF:.12g}",
    }
    expected = ["supply_middle", "ground_middle", "supply_start", "ground_start", "given_rise", "taken_rise", "given_fall", "taken_fall"]
    found = ngspice.run(_deck(ENERGY_DECK, values, name), root, name, expected)
    return edge_energies(found, first * PS, second * PS, vdd, load * FF)


def edge_energies(found, first, second, vdd, load):
    """{rise, fall, supply} in fJ from the rail charges of the two halves, as characterisation defines them.

    An edge's internal energy is the mean of what the supply gives and what ground takes, times
    vdd, less the leakage of the state it ends in and half the load's CV^2. The supply alone over
    both edges gives the internal energy of both plus the load's CV^2.
    """
    given_rise = -found["given_rise"] - found["supply_middle"] * first
    taken_rise = found["taken_rise"] - found["ground_middle"] * first
    given_fall = -found["given_fall"] - found["supply_start"] * second
    taken_fall = found["taken_fall"] - found["ground_start"] * second
    swing = load * vdd ** 2
    return {
        "rise": (vdd * (given_rise + taken_rise) / 2 - swing / 2) / FF,
        "fall": (vdd * (given_fall + taken_fall) / 2 - swing / 2) / FF,
        "supply": (vdd * (given_rise + given_fall) - swing) / FF,
    }


# work

@dataclass(frozen=True)
class Task:
    """One ngspice run of the check; arguments follow the setup in the simulate_ function of the kind."""

    kind: str
    cell: object
    netlist: str
    ports: tuple
    thresholds: object
    corner: str
    arguments: tuple
    root: str
    name: str


def simulate(task):
    setup = decks.Setup(task.cell, find_corner(task.corner), Path(task.netlist), list(task.ports), task.thresholds)
    kinds = {"leakage": simulate_leakage, "capacitance": simulate_capacitance, "energy": simulate_energy}
    return kinds[task.kind](setup, *task.arguments, task.root, task.name)


def read_when(when, inputs, where):
    """Input levels {pin: 0 or 1} of a when that names every input once; a cell with no input has one state, no when."""
    if not inputs and not when.strip():
        return {}
    levels = {}
    for term in (part.strip() for part in when.split("&")):
        match = re.fullmatch(r"(!?)\s*([A-Za-z_]\w*)", term)
        if not match or match[2] not in inputs or match[2] in levels:
            raise WeromError(f"{where}: when {when!r} is not one state of the inputs {', '.join(inputs)}")
        levels[match[2]] = 0 if match[1] else 1
    if set(levels) != set(inputs):
        raise WeromError(f"{where}: when {when!r} leaves out an input of {', '.join(inputs)}")
    return {pin: levels[pin] for pin in inputs}


def cell_spec(cell):
    """The CellSpec of a Liberty cell, with the when of each of its timing groups."""
    inputs = [pin.name for pin in cell.pins if pin.direction == "input"]
    outputs = tuple(pin.name for pin in cell.pins if pin.direction == "output")
    functions = {pin.name: pin.function for pin in cell.pins if pin.direction == "output"}

    # Characterisation takes the first side state in its own input order, so a cell that werom
    # knows keeps that order even where the Liberty lists its pins otherwise.
    known = CELLS.get(cell.name)
    if known is not None and set(known.inputs) == set(inputs):
        inputs = list(known.inputs)

    arcs = tuple(ArcSpec(arc.related, arc.pin, arc.sense, arc.when) for arc in cell.arcs)
    spec = CellSpec(cell.name, tuple(inputs), outputs, functions, (), arcs)
    for output in outputs:
        try:
            for levels in spec.states():
                spec.evaluate(output, levels)
        except (KeyError, NameError, SyntaxError, TypeError):
            raise WeromError(f"{cell.name}: pin {output} has function {functions[output]!r}, "
                             f"which is not an expression of {', '.join(inputs)}") from None
    return spec


def energy_state(spec, arc, where):
    """The unate ArcSpec of a timing group that carries energy, with its side levels as when."""
    others = set(spec.inputs) - {arc.related}
    if arc.when and {pin for pin, _ in arc.when} != others:
        raise WeromError(f"{where}: when does not give exactly the levels of {', '.join(sorted(others))}")
    states = ArcSpec(arc.related, arc.pin, arc.sense, arc.when).states(spec)
    if len(states) != 1:
        raise WeromError(f"{where}: internal_power with no when stands for {len(states)} side states; "
                         "give one internal_power per when")
    return states[0]


def written_capacitances(path):
    """{(cell, pin): capacitance in fF} of the plain capacitance attribute, which liberty.read leaves out."""
    source = str(path)
    library = next(group for group in liberty.parse(Path(path).read_text(errors="replace"), source) if group.kind == "library")
    _, load, _ = liberty.header_units(library, source)
    found = {}
    for cell in library.all("cell"):
        for pin in cell.all("pin"):
            text = pin.attributes.get("capacitance")
            if text is None:
                continue
            try:
                found[(cell.name, pin.name)] = float(text) * load
            except ValueError:
                raise WeromError(f"{source}:{pin.line}: capacitance of pin {pin.name} is {text!r}, not a number") from None
    return found


def settling(arc, edge, where):
    """Settling time by load at the smallest input transition, as calibration measures it, from the written tables."""
    delay, transition = arc.tables.get(f"cell_{edge}"), arc.tables.get(f"{edge}_transition")
    if delay is None or transition is None:
        raise WeromError(f"{where}: no cell_{edge} and {edge}_transition to size the windows")
    return written_settling([(delay, transition)])


def energy_point(table, where):
    row, column = ENERGY_POINT
    if not (0 < row < len(table.index_1) - 1 and 0 < column < len(table.index_2) - 1):
        raise WeromError(f"{where}: the table of {len(table.index_1)}x{len(table.index_2)} has no interior point {ENERGY_POINT}")
    return table.index_1[row], table.index_2[column], row, column


def plan(library, capacitances, out, corner):
    """[(Task, [(figure name, unit, written, bound, pick)])]; pick takes a figure's value from the task's result."""
    root = str(Path(out) / "check-power" / corner.name)
    work = []
    for cell in library.cells:
        spec = cell_spec(cell)
        netlist = runner.netlist_path(out, cell.name)
        ports = tuple(kit.netlist_ports(netlist, cell.name))
        common = (spec, str(netlist.resolve()), ports, library.thresholds, corner.name)

        # leakage
        written = {}
        for when, value in cell.leakage:
            levels = read_when(when, spec.inputs, f"{cell.name} leakage_power")
            written[tuple(levels.values())] = (when, value)
        for levels in spec.states():
            key = tuple(levels.values())
            if key not in written:
                raise WeromError(f"{cell.name} has no leakage_power when {spec.when(levels)}")
            when, value = written[key]
            work.append((Task("leakage", *common, (levels,), root, f"{cell.name}.leakage.{'_'.join(map(str, key))}"),
                         [(f"leakage_power when {when}", "pW", value / PW, LEAKAGE_BOUND, lambda result: result / PW)]))

        # pin capacitance
        for pin in (pin for pin in cell.pins if pin.direction == "input"):
            related = [arc for arc in cell.arcs if arc.related == pin.name]
            if not related:
                raise WeromError(f"{cell.name} pin {pin.name} has no timing arc to size its window")
            if (cell.name, pin.name) not in capacitances:
                raise WeromError(f"{cell.name} pin {pin.name} has no capacitance")
            settle = max(settling(arc, edge, f"{cell.name} {arc.related}->{arc.pin}").light for arc in related for edge in EDGES)
            delays = [arc.tables[f"cell_{edge}"] for arc in related for edge in EDGES]
            slew = min(table.index_1[0] for table in delays)
            load = min(table.index_2[0] for table in delays)
            window = WINDOW_TIMES * (runner.ENERGY_WINDOW * settle + runner.WINDOW_FLOOR_PS)
            figures = [(f"{pin.name} rise_capacitance", "fF", pin.rise_capacitance, CAPACITANCE_BOUND, lambda result: result[0]),
                       (f"{pin.name} fall_capacitance", "fF", pin.fall_capacitance, CAPACITANCE_BOUND, lambda result: result[1]),
                       (f"{pin.name} capacitance", "fF", capacitances[(cell.name, pin.name)], CAPACITANCE_BOUND,
                        lambda result: (result[0] + result[1]) / 2)]
            arguments = (pin.name, CAPACITANCE_RAMP * slew, load, (window, window))
            work.append((Task("capacitance", *common, arguments, root, f"{cell.name}.{pin.name}.capacitance"), figures))

        # internal energy
        covered = set()
        for arc in cell.arcs:
            where = f"{cell.name} {arc.label}"
            missing = [kind for kind in liberty.ENERGY_TABLES if kind not in arc.energy]

            # A default arc over several side states has its energy in the arcs of each state.
            if len(missing) == len(liberty.ENERGY_TABLES) and not arc.when and len(spec.side_states(arc.related, arc.pin)) > 1:
                continue
            if missing:
                raise WeromError(f"{where} has no {' and '.join(missing)}")
            rise, fall = arc.energy["rise_power"], arc.energy["fall_power"]
            if (rise.index_1, rise.index_2) != (fall.index_1, fall.index_2):
                raise WeromError(f"{where}: rise_power and fall_power have different grids")
            state = energy_state(spec, arc, where)
            covered.add((state.related, state.pin, state.when))

            slew, load, row, column = energy_point(rise, where)
            windows = tuple(WINDOW_TIMES * settling(arc, edge, where).window(runner.ENERGY_WINDOW)(slew, load) for edge in EDGES)
            label = f"{arc.label} %s ({slew:g} ps, {load:g} fF)"
            figures = [(label % "rise_power", "fJ", rise.values[row][column], ENERGY_BOUND, lambda result: result["rise"]),
                       (label % "fall_power", "fJ", fall.values[row][column], ENERGY_BOUND, lambda result: result["fall"]),
                       (label % "rise+fall supply", "fJ", rise.values[row][column] + fall.values[row][column], ENERGY_BOUND,
                        lambda result: result["supply"])]
            name = ".".join([cell.name, arc.related + arc.pin, *(f"{pin}{level}" for pin, level in arc.when), "energy"])
            work.append((Task("energy", *common, (state, slew, load, windows), root, name), figures))

        for output in spec.outputs:
            for related in spec.inputs:
                for levels in spec.side_states(related, output):
                    if (related, output, tuple(sorted(levels.items()))) not in covered:
                        when = f" when {when_text(levels)}" if levels else ""
                        raise WeromError(f"{cell.name} has no internal_power of {related}->{output}{when}")
    return work


def check(library, capacitances, out, corner, jobs, simulate=simulate):
    """[Figure] of every cell of the library."""
    work = plan(library, capacitances, out, corner)
    figures = []
    with ProcessPoolExecutor(max_workers=max(1, min(jobs, len(work)))) as pool:
        futures = [(task, named, pool.submit(simulate, task)) for task, named in work]
        for task, named, future in futures:
            result = future.result()
            for name, unit, written, bound, pick in named:
                figures.append(Figure(task.cell.name, name, unit, written, pick(result), bound))
    return figures


def register(check_subparsers):
    parser = check_subparsers.add_parser("power", help="simulate leakage, pin capacitance and internal energy at one grid point a table again")
    add_arguments(parser, CORNERS)
    parser.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)), help="ngspice processes at once (default: one a core)")
    parser.add_argument("--pending", default="signoff/pending", help="file of open items, for listed misses (default signoff/pending)")
    parser.set_defaults(handler=run)


def miss_key(corner, figure):
    """The pending key of a figure's miss: werom:miss:power:CORNER:CELL:FIGURE, with the figure's spaces as underscores."""
    return f"werom:miss:power:{corner}:{figure.cell}:{figure.name.replace(' ', '_')}"


def listed_misses(figures, corner, rows):
    """(figures missed but listed, figures missed and not listed, listed keys of a checked cell with no miss)."""
    cells = {figure.cell for figure in figures}
    prefix = f"werom:miss:power:{corner}:"
    listed = {key for _, key, _ in rows if key.startswith(prefix) and key[len(prefix):].split(":")[0] in cells}
    missed = [figure for figure in figures if not figure.passed]
    known = [figure for figure in missed if miss_key(corner, figure) in listed]
    stale = sorted(listed - {miss_key(corner, figure) for figure in missed})
    return known, [figure for figure in missed if figure not in known], stale


def run(args, simulate=simulate):
    started = time.monotonic()
    corner, libraries = corner_libraries(args, "check-power")
    paths = [path for path, _ in libraries]

    figures = []
    for path, library in libraries:
        figures += check(library, written_capacitances(path), args.out, corner, args.jobs, simulate=simulate)
    if not figures:
        raise SimulationError(f"{', '.join(map(str, paths))} gave no figure to check")

    cells = list(dict.fromkeys(figure.cell for figure in figures))
    for cell in cells:
        found = worst(figure for figure in figures if figure.cell == cell)
        print(f"werom: {cell}: worst {found.name}, written {found.written:.6g} {found.unit}, ngspice {found.simulated:.6g} {found.unit}, "
              f"error {found.error:+.3f}% of {found.bound:g}%" + ("" if found.passed else ", MISS"))
    known, failed, stale = listed_misses(figures, corner.name, read_rows(args.pending))
    summary = (f"{len(figures)} figures of {len(cells)} cells: "
               + (f"{len(failed)} miss their bound" if failed else "all within their bounds")
               + (f", {len(known)} listed misses in {args.pending}" if known else "")
               + (f", {len(stale)} stale rows in {args.pending} ({', '.join(stale)})" if stale else ""))

    report = Path(args.out) / "reports" / f"power_{corner.name}.txt"
    report.parent.mkdir(parents=True, exist_ok=True)
    width = max(len(figure.name) for figure in figures)
    header = f"{'cell':<14} {'figure':<{width}} {'written':>12} {'ngspice':>12} {'':<3} {'error':>9} {'bound':>5}"
    lines = [f"werom check power --corner {corner.name}: leakage, pin capacitance and internal energy against ngspice",
             *(f"library {path}" for path in paths), "", header,
             *(figure.line(width) + ("  (listed)" if figure in known else "") for figure in figures), "", summary,
             f"{time.monotonic() - started:.1f} s"]
    report.write_text("\n".join(lines) + "\n")
    print(f"werom: {summary}; report in {report}")
    return 1 if failed or stale else 0

"""werom check tables: every delay, slew and internal energy table against ngspice at the centres of its grid cells."""

import csv
import json
import os
import re
import time
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from werom.characterise import decks, grid, kit, liberty, runner
from werom.characterise.cells import EDGES, ArcSpec, CellSpec
from werom.characterise.corners import CORNERS, corner as find_corner
from werom.checks.corner import add_arguments, corner_libraries
from werom.errors import SimulationError, WeromError
from werom.tools.revision import revision

WINDOW = 2.0
SAME = 1e-6

# The energy tables are judged against the energy deck run at reltol REFERENCE_RELTOL with a
# largest step of the transient's stop time over REFERENCE_STEPS. That run counts as converged
# where tightening reltol tenfold and halving the largest step move the energy by less than
# CONVERGED, and the check fails at any point where they move it more.
REFERENCE_RELTOL = 1e-5
REFERENCE_STEPS = 200
CONVERGED = 0.005


@dataclass
class Point:
    slew: float
    load: float
    table: float
    measured: float
    floor: float = grid.BOUND_PS

    @property
    def error(self):
        return self.table - self.measured

    @property
    def ratio(self):
        return grid.error_ratio(self.table, self.measured, self.floor)

    @property
    def percent(self):
        return 100 * self.error / abs(self.measured) if self.measured else float("inf")


@dataclass
class Verdict:
    cell: str
    arc: str
    kind: str
    points: list
    named: list = field(default_factory=list)

    @property
    def worst(self):
        return grid.worst(self.points, key=lambda point: point.ratio)

    @property
    def passed(self):
        return self.worst.ratio <= 1.0

    @property
    def unit(self):
        return "fJ" if self.kind in liberty.ENERGY_TABLES else "ps"

    def record(self):
        point = self.worst
        return {"cell": self.cell, "arc": self.arc, "kind": self.kind, "points": len(self.points), "passed": self.passed,
                "worst": {"slew_ps": point.slew, "load_fF": point.load, "unit": self.unit, "table": point.table, "ngspice": point.measured,
                          "error": point.error, "error_pct": point.percent, "share_of_bound": point.ratio}}

    def line(self, point=None, what=None):
        """The worst point, or the given one, as one line of the report."""
        point = self.worst if point is None else point
        what = what or f"worst of {len(self.points)}"
        if self.unit == "fJ":
            values = f"table {point.table:.5g} fJ, ngspice {point.measured:.5g} fJ, error {point.error:+.4g} fJ"
        else:
            values = f"table {point.table / 1e3:.5g} ns, ngspice {point.measured / 1e3:.5g} ns, error {point.error:+.2f} ps"
        text = (f"{self.cell} {self.arc} {self.kind}: at {point.slew / 1e3:.4g} ns and {point.load / 1e3:.4g} pF, "
                f"{values} ({point.percent:+.2f}%), {100 * point.ratio:.0f}% of the bound, {what}")
        return text if point.ratio <= 1.0 else f"MISS {text}"


def register(check_subparsers):
    parser = check_subparsers.add_parser("tables", help="simulate each Liberty table at points between its grid values")
    add_arguments(parser, CORNERS)
    parser.add_argument("--points", choices=("centres", "fixed"), default="centres",
                        help="centres: every grid cell's centre (default); fixed: the centres of six cells a table, "
                             "its first and last cell, the other two corner cells, one in the middle and the middle "
                             "input transition's cell in the last load interval")
    parser.add_argument("--cases", metavar="CSV", help="named points to judge besides, one a row: corner, cell, arc, table, slew_ns, load_fF; "
                                                       "the rows of other corners are left to their own runs")
    parser.add_argument("--jobs", type=int, default=os.cpu_count(), help="ngspice processes at once (default: one a core)")
    parser.set_defaults(handler=run)


def cell_from_liberty(cell):
    inputs = tuple(pin.name for pin in cell.pins if pin.direction == "input")
    outputs = tuple(pin.name for pin in cell.pins if pin.direction == "output")
    functions = {pin.name: pin.function for pin in cell.pins if pin.direction == "output"}
    arcs = tuple(ArcSpec(arc.related, arc.pin, arc.sense, arc.when) for arc in cell.arcs)
    return CellSpec(cell.name, inputs, outputs, functions, (), arcs)


@dataclass
class Group:
    """Tables of one related pin, pin and edge on one grid, with the side states that judge them.

    kinds holds (arc index, table kind), all delay and slew or all internal energy; states are
    unate ArcSpecs, each with its when.
    """

    cell: str
    related: str
    pin: str
    edge: str
    index_1: list
    index_2: list
    kinds: list
    states: list

    @property
    def family(self):
        return f"{self.related}->{self.pin}"

    @property
    def energy(self):
        return self.kinds[0][1] in liberty.ENERGY_TABLES

    @property
    def seen_key(self):
        """The key of the record of simulated points: the edge for timing tables, the table kind for energy."""
        return f"{self.edge}_power" if self.energy else self.edge


def groups(library):
    """[Group] of every delay, slew and energy table: the tables of one kind that an edge of a related pin shares on one grid."""
    found = []
    for cell in library.cells:
        spec = cell_from_liberty(cell)
        families = list(dict.fromkeys((arc.related, arc.pin) for arc in cell.arcs))
        for related, pin in families:
            members = [(at, arc) for at, arc in enumerate(cell.arcs) if (arc.related, arc.pin) == (related, pin)]
            states = list(dict.fromkeys(state for at, _ in members for state in spec.arcs[at].states(spec)))
            for edge in EDGES:
                for kinds, holder in (((f"cell_{edge}", f"{edge}_transition"), "tables"), ((f"{edge}_power",), "energy")):
                    shared = {}
                    for at, arc in members:
                        for kind in kinds:
                            if kind in getattr(arc, holder):
                                table = getattr(arc, holder)[kind]
                                shared.setdefault((tuple(table.index_1), tuple(table.index_2)), []).append((at, kind))
                    for (index_1, index_2), found_kinds in shared.items():
                        found.append(Group(cell.name, related, pin, edge, list(index_1), list(index_2), found_kinds, states))
    return found


def fixed_points(index_1, index_2):
    """Centres of the first and last grid cell, the other two corner cells, one cell in the middle and
    the middle input transition's cell in the last load interval."""
    rows, columns = len(index_1) - 1, len(index_2) - 1
    cells = [(0, 0), (rows - 1, columns - 1), (0, columns - 1), (rows - 1, 0), ((rows - 1) // 2, (columns - 1) // 2),
             ((rows - 1) // 2, columns - 1)]
    return [((index_1[i] + index_1[i + 1]) / 2, (index_2[j] + index_2[j + 1]) / 2) for i, j in dict.fromkeys(cells)]


def coincident(points, seen):
    """The points that lie on a simulated point, to a relative 1e-6."""
    def same(a, b):
        return abs(a - b) <= SAME * max(abs(a), abs(b), 1e-12)
    return [point for point in points if any(same(point[0], other[0]) and same(point[1], other[1]) for other in seen)]


def _simulate(netlist, ports, thresholds, corner_name, cell, states, edge, tables_of, points, root, name):
    """[[(delay, transition)] per point] per state."""
    setup = decks.Setup(cell, find_corner(corner_name), Path(netlist), list(ports), thresholds)

    def window(slew, load):
        settle = max(sum(abs(table.at(slew, load)) for table in pair) for pair in tables_of)
        return WINDOW * settle + runner.WINDOW_FLOOR_PS

    # A table far off can size a window too short for its own edge, so such a run is
    # repeated with the long window of calibration before anything is judged.
    try:
        return decks.arc_times_states(setup, states, edge, points, window, root, name)
    except SimulationError:
        return decks.arc_times_states(setup, states, edge, points, lambda slew, load: runner.CALIBRATION_WINDOW_PS, root, name + ".long")


def written_settling(tables_of):
    """The Settling that characterisation sized its energy windows by, from the written tables.

    Calibration takes |delay| + transition at the smallest slew, at the lightest and the heaviest
    load, over the side states; tables_of holds (delay, transition) of each state. The energy of
    some arcs still moves with the window (a floating stack node of a21oi_1), so the check must
    measure with the windows the tables were built with.
    """
    delay = tables_of[0][0]
    slew, light_load, heavy_load = delay.index_1[0], delay.index_2[0], delay.index_2[-1]
    light = max(abs(delay.at(slew, light_load)) + transition.at(slew, light_load) for delay, transition in tables_of)
    heavy = max(abs(delay.at(slew, heavy_load)) + transition.at(slew, heavy_load) for delay, transition in tables_of)
    return runner.Settling(light_load, heavy_load, light, heavy)


@dataclass
class Reference(decks.Setup):
    """A Setup whose decks run at the given reltol with a largest step of the stop time over steps."""

    reltol: float = REFERENCE_RELTOL
    steps: float = REFERENCE_STEPS

    def common(self):
        options, count = re.subn(r"\breltol=\S+", f"reltol={self.reltol:g}", decks.OPTIONS)
        if count != 1:
            raise WeromError(f"the deck options {decks.OPTIONS!r} hold no single reltol to tighten")
        return super().common() | {"options": options}

    def edge_point(self, slew, edge, window, load=None):
        point = super().edge_point(slew, edge, window, load)
        largest = float(point["t_stop"]) / self.steps
        return point | {"t_max": f"{largest:.12g}", "t_step": f"{largest / 10:.12g}"}

    def tightened(self):
        return Reference(self.cell, self.corner, self.netlist, self.ports, self.thresholds, self.reltol / 10, self.steps * 2)


def unconverged(first, second, points, where):
    """The largest move between the reference and its tightened run, as a message, or None when
    every point of every state moved by less than CONVERGED."""
    if len(first) != len(second) or any(len(column) != len(points) for column in (*first, *second)):
        raise SimulationError(f"{where}: the reference and its tightened run do not both give {len(points)} points a state")
    moves = [(abs(b - a) / abs(b) if b else float("inf"), point, a, b)
             for column_a, column_b in zip(first, second) for point, a, b in zip(points, column_a, column_b)]
    late = [move for move in moves if move[0] >= CONVERGED]
    if not late:
        return None
    move, (slew, load), a, b = grid.worst(late, key=lambda move: move[0])
    return (f"{where}: the reference has not converged at {len(late)} of {len(moves)} points; at {slew:g} ps and {load:g} fF "
            f"it gave {a:.6g} fJ and {b:.6g} fJ with reltol tightened tenfold and the largest step halved "
            f"({100 * move:.2f}%, limit {100 * CONVERGED:g}%)")


def _simulate_energy(netlist, ports, thresholds, corner_name, cell, states, edge, tables_of, points, root, name):
    """[[internal energy in fJ] per point] per state from the converged reference, with the windows of characterisation."""
    setup = Reference(cell, find_corner(corner_name), Path(netlist), list(ports), thresholds)
    window = written_settling(tables_of).window(runner.ENERGY_WINDOW)
    first = decks.arc_energies_states(setup, states, edge, points, window, root, name)
    second = decks.arc_energies_states(setup.tightened(), states, edge, points, window, root, name + ".tightened")
    if message := unconverged(first, second, points, f"{cell.name} {states[0].related}->{states[0].pin} {edge} energy"):
        raise SimulationError(message)
    return second


def compare(table, points, measured, floor=grid.BOUND_PS):
    return [Point(slew, load, table.at(slew, load), value, floor) for (slew, load), value in zip(points, measured)]


def measured_for(arc, spec, states, found):
    """(delay, transition) per point that an arc's tables are judged by: its own state's, or for a
    default arc the largest delay and the largest transition over the states it stands for."""
    wanted = ArcSpec(arc.related, arc.pin, arc.sense, arc.when).states(spec)
    columns = [found[states.index(state)] for state in wanted]
    return [runner.largest([column[k] for column in columns]) for k in range(len(found[0]))]


def energy_for(arc, spec, states, found, where):
    """Energy per point of an arc's own side state; energy is written per state, never for a default over several."""
    wanted = ArcSpec(arc.related, arc.pin, arc.sense, arc.when).states(spec)
    if len(wanted) != 1:
        raise WeromError(f"{where}: internal energy with no when stands for {len(wanted)} side states")
    return found[states.index(wanted[0])]


@dataclass(frozen=True)
class Case:
    """A named point of one table, from a --cases file."""

    corner: str
    cell: str
    arc: str
    kind: str
    slew: float
    load: float
    where: str


CASE_COLUMNS = ("corner", "cell", "arc", "table", "slew_ns", "load_fF")


def read_cases(path):
    """[Case] of a CSV file with the columns corner, cell, arc, table, slew_ns and load_fF; # starts a comment line."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise WeromError(f"cannot read the cases {path}: {error}") from None
    rows = [(number, line) for number, line in enumerate(lines, 1) if line.strip() and not line.lstrip().startswith("#")]
    if not rows:
        raise WeromError(f"{path} holds no case")
    header = next(csv.reader([rows[0][1]]))
    if tuple(name.strip() for name in header) != CASE_COLUMNS:
        raise WeromError(f"{path}:{rows[0][0]}: the header must be {','.join(CASE_COLUMNS)}")
    tables = (*liberty.TIMING_TABLES, *liberty.ENERGY_TABLES)
    cases = []
    for number, line in rows[1:]:
        where = f"{path}:{number}"
        fields = [field.strip() for field in next(csv.reader([line]))]
        if len(fields) != len(CASE_COLUMNS):
            raise WeromError(f"{where}: {len(fields)} fields, not {len(CASE_COLUMNS)}")
        corner_name, cell, arc, kind, slew, load = fields
        if corner_name not in CORNERS:
            raise WeromError(f"{where}: no corner {corner_name!r}")
        if kind not in tables:
            raise WeromError(f"{where}: {kind!r} is none of {', '.join(tables)}")
        try:
            slew_ps, load_ff = float(slew) * 1e3, float(load)
        except ValueError:
            raise WeromError(f"{where}: slew {slew!r} or load {load!r} is not a number") from None
        cases.append(Case(corner_name, cell, arc, kind, slew_ps, load_ff, where))
    if not cases:
        raise WeromError(f"{path} holds a header but no case")
    return cases


def _inside(index, value):
    return index[0] < value < index[-1]


def check(library, seen, out, corner, jobs, say=print, simulate=_simulate, choose=grid.centres, cases=(), simulate_energy=_simulate_energy):
    """[Verdict] of every delay, slew and energy table of the library; simulate and simulate_energy run one group's points in each state.

    A case of this corner adds its point to its table's group, and its result goes into the
    verdict's named list; a case point outside its table's grid fails.
    """
    root = Path(out) / "check-tables" / corner.name
    here = [case for case in cases if case.corner == corner.name]
    work = []
    for group in groups(library):
        cell = library.cell(group.cell)
        spec = cell_from_liberty(cell)
        where = f"{group.cell} {group.family} {group.edge}" + (" energy" if group.energy else "")
        points = choose(group.index_1, group.index_2)
        if not points:
            raise WeromError(f"{where}: a table of one row or column has no centre to check")
        named = [case for case in here if case.cell == group.cell
                 and any(cell.arcs[at].label == case.arc and kind == case.kind for at, kind in group.kinds)]
        for case in named:
            if not (_inside(group.index_1, case.slew) and _inside(group.index_2, case.load)):
                raise WeromError(f"{case.where}: {case.slew:g} ps, {case.load:g} fF lies outside the grid of {case.cell} {case.arc} {case.kind}")
        points = list(dict.fromkeys(points + [(case.slew, case.load) for case in named]))
        recorded = seen.get(group.cell, {}).get(group.family, {}).get(group.seen_key)
        if recorded is None:
            raise WeromError(f"the record of simulated points has no {where}")
        if on := coincident(points, recorded):
            raise WeromError(f"{where}: point {on[0][0]:g} ps, {on[0][1]:g} fF was simulated during characterisation, so it is no unseen point")
        netlist = runner.netlist_path(out, group.cell)
        ports = kit.netlist_ports(netlist, group.cell)
        members = dict.fromkeys(at for at, _ in group.kinds)
        if group.energy:
            timing_kinds = (f"cell_{group.edge}", f"{group.edge}_transition")
            missing = [cell.arcs[at].label for at in members if any(kind not in cell.arcs[at].tables for kind in timing_kinds)]
            if missing:
                raise WeromError(f"{where}: {missing[0]} has no {' and '.join(timing_kinds)} to size the windows")
            tables_of = [[cell.arcs[at].tables[kind] for kind in timing_kinds] for at in members]
        else:
            tables_of = [[cell.arcs[at].tables[kind] for other, kind in group.kinds if other == at] for at in members]
        name = f"{group.cell}.{group.related}{group.pin}.{group.edge}.{len(work)}.{'energy' if group.energy else 'unseen'}"
        work.append((group, spec, points, named, (str(netlist.resolve()), ports, library.thresholds, corner.name, spec, group.states,
                                                  group.edge, tables_of, points, str(root), name)))
    verdicts = []
    if not work:
        return verdicts
    with ProcessPoolExecutor(max_workers=min(jobs, len(work))) as pool:
        futures = [(group, spec, points, named, pool.submit(simulate_energy if group.energy else simulate, *arguments))
                   for group, spec, points, named, arguments in work]
        for group, spec, points, named, future in futures:
            found = future.result()
            if len(found) != len(group.states) or any(len(column) != len(points) for column in found):
                raise SimulationError(f"{group.cell} {group.family} {group.edge}: the run gave {len(found)} states for {len(group.states)}")
            cell = library.cell(group.cell)
            for at, kind in group.kinds:
                arc = cell.arcs[at]
                if group.energy:
                    values = energy_for(arc, spec, group.states, found, f"{group.cell} {arc.label} {kind}")
                    verdict = Verdict(group.cell, arc.label, kind, compare(arc.energy[kind], points, values, grid.ENERGY_FLOOR))
                else:
                    measured = measured_for(arc, spec, group.states, found)
                    which = 0 if kind.startswith("cell_") else 1
                    verdict = Verdict(group.cell, arc.label, kind, compare(arc.tables[kind], points, [value[which] for value in measured]))
                verdict.named = [(case, verdict.points[points.index((case.slew, case.load))]) for case in named
                                 if (case.arc, case.kind) == (arc.label, kind)]
                verdicts.append(verdict)
                say("werom: " + verdict.line())
    return verdicts


def summary_of(verdicts, what, floor_text):
    failed = [verdict for verdict in verdicts if not verdict.passed]
    overall = grid.worst(verdicts, key=lambda verdict: verdict.worst.ratio)
    return (f"{what}: {len(verdicts)} tables, {sum(len(verdict.points) for verdict in verdicts)} points, "
            + (f"{len(failed)} miss the bound of {grid.BOUND_PERCENT:g}%{floor_text}" if failed
               else f"all within {grid.BOUND_PERCENT:g}%{floor_text}")
            + f"; worst {overall.cell} {overall.arc} {overall.kind} at {100 * overall.worst.ratio:.0f}% of the bound")


def run(args, simulate=_simulate, simulate_energy=_simulate_energy):
    started = time.monotonic()
    corner, libraries = corner_libraries(args, "check-tables")
    cases = read_cases(args.cases) if getattr(args, "cases", None) else []
    paths = [path for path, _ in libraries]
    verdicts, read = [], []
    choose = grid.centres if args.points == "centres" else fixed_points
    for path, library in libraries:
        seen = runner.read_points(runner.points_path(path))
        verdicts += check(library, seen, args.out, corner, args.jobs, simulate=simulate, choose=choose, cases=cases,
                          simulate_energy=simulate_energy)
        read.append(path)
    timing = [verdict for verdict in verdicts if verdict.unit == "ps"]
    energy = [verdict for verdict in verdicts if verdict.unit == "fJ"]
    if not timing or not energy:
        raise WeromError(f"{', '.join(map(str, paths))} hold no {'delay or slew' if not timing else 'internal energy'} table")
    judged = {case: (verdict, point) for verdict in verdicts for case, point in verdict.named}
    named = [(case, *judged[case]) for case in cases if case in judged]
    if missing := [case for case in cases if case.corner == corner.name and case not in judged]:
        raise WeromError(f"{missing[0].where}: the library has no {missing[0].kind} table of {missing[0].cell} {missing[0].arc}")

    failed = [verdict for verdict in verdicts if not verdict.passed]
    summaries = [summary_of(timing, "delay and slew", f" or {grid.BOUND_PS:g} ps"), summary_of(energy, "internal energy", "")]
    suffix = "" if args.points == "centres" else f"_{args.points}"
    report = Path(args.out) / "reports" / f"tables_{corner.name}{suffix}.txt"
    report.parent.mkdir(parents=True, exist_ok=True)
    lines = [f"werom check tables --corner {corner.name} --points {args.points}: Liberty against ngspice at points between grid values",
             f"made at commit {revision()}",
             *(f"library {path}" for path in read), "",
             *(verdict.line() for verdict in verdicts), ""]
    if named:
        lines += [f"named points of {args.cases}",
                  *(verdict.line(point, f"row {case.where.rsplit(':', 1)[1]}") for case, verdict, point in named), ""]
    lines += [*summaries, f"{time.monotonic() - started:.1f} s"]
    report.write_text("\n".join(lines) + "\n")
    record = {"corner": corner.name, "points": args.points, "commit": revision(), "libraries": [str(path) for path in read],
              "tables": [verdict.record() for verdict in verdicts]}
    report.with_suffix(".json").write_text(json.dumps(record, indent=1) + "\n")
    print(f"werom: {'; '.join(summaries)}; report in {report}")
    return 1 if failed else 0

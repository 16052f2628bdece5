"""werom check tables: every delay and slew table against ngspice at the centres of its grid cells."""

import json
import os
import time
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from werom.characterise import decks, grid, kit, runner
from werom.characterise.cells import EDGES, ArcSpec, CellSpec
from werom.characterise.corners import CORNERS, corner as find_corner
from werom.checks.corner import add_arguments, corner_libraries
from werom.errors import SimulationError, WeromError
from werom.tools.revision import revision

WINDOW = 2.0
SAME = 1e-6


@dataclass
class Point:
    slew: float
    load: float
    table: float
    measured: float

    @property
    def error(self):
        return self.table - self.measured

    @property
    def ratio(self):
        return grid.error_ratio(self.table, self.measured)

    @property
    def percent(self):
        return 100 * self.error / abs(self.measured) if self.measured else float("inf")


@dataclass
class Verdict:
    cell: str
    arc: str
    kind: str
    points: list

    @property
    def worst(self):
        return grid.worst(self.points, key=lambda point: point.ratio)

    @property
    def passed(self):
        return self.worst.ratio <= 1.0

    def record(self):
        point = self.worst
        return {"cell": self.cell, "arc": self.arc, "kind": self.kind, "points": len(self.points), "passed": self.passed,
                "worst": {"slew_ps": point.slew, "load_fF": point.load, "table_ps": point.table, "ngspice_ps": point.measured,
                          "error_ps": point.error, "error_pct": point.percent, "share_of_bound": point.ratio}}

    def line(self):
        point = self.worst
        text = (f"{self.cell} {self.arc} {self.kind}: at {point.slew / 1e3:.4g} ns and {point.load / 1e3:.4g} pF, "
                f"table {point.table / 1e3:.5g} ns, ngspice {point.measured / 1e3:.5g} ns, "
                f"error {point.error:+.2f} ps ({point.percent:+.2f}%), {100 * point.ratio:.0f}% of the bound, "
                f"worst of {len(self.points)}")
        return text if self.passed else f"MISS {text}"


def register(check_subparsers):
    parser = check_subparsers.add_parser("tables", help="simulate each Liberty table at points between its grid values")
    add_arguments(parser, CORNERS)
    parser.add_argument("--points", choices=("centres", "fixed"), default="centres",
                        help="centres: every grid cell's centre (default); fixed: the centres of five cells a table, "
                             "its first and last cell, the other two corner cells and one in the middle")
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

    kinds holds (arc index, table kind); states are unate ArcSpecs, each with its when.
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


def groups(library):
    """[Group] of every delay and slew table: the tables that an edge of a related pin shares on one grid."""
    found = []
    for cell in library.cells:
        spec = cell_from_liberty(cell)
        families = list(dict.fromkeys((arc.related, arc.pin) for arc in cell.arcs))
        for related, pin in families:
            members = [(at, arc) for at, arc in enumerate(cell.arcs) if (arc.related, arc.pin) == (related, pin)]
            states = list(dict.fromkeys(state for at, _ in members for state in spec.arcs[at].states(spec)))
            for edge in EDGES:
                shared = {}
                for at, arc in members:
                    for kind in (f"cell_{edge}", f"{edge}_transition"):
                        if kind in arc.tables:
                            table = arc.tables[kind]
                            shared.setdefault((tuple(table.index_1), tuple(table.index_2)), []).append((at, kind))
                for (index_1, index_2), kinds in shared.items():
                    found.append(Group(cell.name, related, pin, edge, list(index_1), list(index_2), kinds, states))
    return found


def fixed_points(index_1, index_2):
    """Centres of the first and last grid cell, the other two corner cells and one cell in the middle."""
    rows, columns = len(index_1) - 1, len(index_2) - 1
    cells = [(0, 0), (rows - 1, columns - 1), (0, columns - 1), (rows - 1, 0), ((rows - 1) // 2, (columns - 1) // 2)]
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


def compare(table, points, measured):
    return [Point(slew, load, table.at(slew, load), value) for (slew, load), value in zip(points, measured)]


def measured_for(arc, spec, states, found):
    """(delay, transition) per point that an arc's tables are judged by: its own state's, or for a
    default arc the largest delay and the largest transition over the states it stands for."""
    wanted = ArcSpec(arc.related, arc.pin, arc.sense, arc.when).states(spec)
    columns = [found[states.index(state)] for state in wanted]
    return [runner.largest([column[k] for column in columns]) for k in range(len(found[0]))]


def check(library, seen, out, corner, jobs, say=print, simulate=_simulate, choose=grid.centres):
    """[Verdict] of every delay and slew table of the library; simulate runs one group's points in each state."""
    root = Path(out) / "check-tables" / corner.name
    work = []
    for group in groups(library):
        cell = library.cell(group.cell)
        spec = cell_from_liberty(cell)
        points = choose(group.index_1, group.index_2)
        where = f"{group.cell} {group.family} {group.edge}"
        if not points:
            raise WeromError(f"{where}: a table of one row or column has no centre to check")
        recorded = seen.get(group.cell, {}).get(group.family, {}).get(group.edge)
        if recorded is None:
            raise WeromError(f"the record of simulated points has no {where}")
        if on := coincident(points, recorded):
            raise WeromError(f"{where}: point {on[0][0]:g} ps, {on[0][1]:g} fF was simulated during characterisation, so it is no unseen point")
        netlist = runner.netlist_path(out, group.cell)
        ports = kit.netlist_ports(netlist, group.cell)
        members = dict.fromkeys(at for at, _ in group.kinds)
        tables_of = [[cell.arcs[at].tables[kind] for other, kind in group.kinds if other == at] for at in members]
        name = f"{group.cell}.{group.related}{group.pin}.{group.edge}.{len(work)}.unseen"
        work.append((group, spec, points, (str(netlist.resolve()), ports, library.thresholds, corner.name, spec, group.states,
                                           group.edge, tables_of, points, str(root), name)))
    verdicts = []
    if not work:
        return verdicts
    with ProcessPoolExecutor(max_workers=min(jobs, len(work))) as pool:
        futures = [(group, spec, points, pool.submit(simulate, *arguments)) for group, spec, points, arguments in work]
        for group, spec, points, future in futures:
            found = future.result()
            if len(found) != len(group.states) or any(len(column) != len(points) for column in found):
                raise SimulationError(f"{group.cell} {group.family} {group.edge}: the run gave {len(found)} states for {len(group.states)}")
            cell = library.cell(group.cell)
            for at, kind in group.kinds:
                arc = cell.arcs[at]
                measured = measured_for(arc, spec, group.states, found)
                which = 0 if kind.startswith("cell_") else 1
                verdict = Verdict(group.cell, arc.label, kind, compare(arc.tables[kind], points, [value[which] for value in measured]))
                verdicts.append(verdict)
                say("werom: " + verdict.line())
    return verdicts


def run(args, simulate=_simulate):
    started = time.monotonic()
    corner, libraries = corner_libraries(args, "check-tables")
    paths = [path for path, _ in libraries]
    verdicts, read = [], []
    choose = grid.centres if args.points == "centres" else fixed_points
    for path, library in libraries:
        seen = runner.read_points(runner.points_path(path))
        verdicts += check(library, seen, args.out, corner, args.jobs, simulate=simulate, choose=choose)
        read.append(path)
    if not verdicts:
        raise WeromError(f"{', '.join(map(str, paths))} hold no delay or slew table")

    failed = [verdict for verdict in verdicts if not verdict.passed]
    overall = grid.worst(verdicts, key=lambda verdict: verdict.worst.ratio)
    summary = (f"{len(verdicts)} tables, {sum(len(verdict.points) for verdict in verdicts)} points: "
               + (f"{len(failed)} miss the bound of {grid.BOUND_PERCENT:g}% or {grid.BOUND_PS:g} ps" if failed
                  else f"all within {grid.BOUND_PERCENT:g}% or {grid.BOUND_PS:g} ps")
               + f"; worst {overall.cell} {overall.arc} {overall.kind} at {100 * overall.worst.ratio:.0f}% of the bound")
    suffix = "" if args.points == "centres" else f"_{args.points}"
    report = Path(args.out) / "reports" / f"tables_{corner.name}{suffix}.txt"
    report.parent.mkdir(parents=True, exist_ok=True)
    lines = [f"werom check tables --corner {corner.name} --points {args.points}: Liberty against ngspice at points between grid values",
             f"made at commit {revision()}",
             *(f"library {path}" for path in read), "",
             *(verdict.line() for verdict in verdicts), "", summary,
             f"{time.monotonic() - started:.1f} s"]
    report.write_text("\n".join(lines) + "\n")
    record = {"corner": corner.name, "points": args.points, "commit": revision(), "libraries": [str(path) for path in read],
              "tables": [verdict.record() for verdict in verdicts]}
    report.with_suffix(".json").write_text(json.dumps(record, indent=1) + "\n")
    print(f"werom: {summary}; report in {report}")
    return 1 if failed else 0

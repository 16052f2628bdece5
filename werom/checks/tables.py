"""werom check tables: every delay and slew table against ngspice at the centres of its grid cells."""

import os
import time
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from werom.characterise import decks, grid, kit, runner
from werom.characterise.cells import EDGES, ArcSpec, CellSpec
from werom.characterise.corners import CORNERS, corner as find_corner
from werom.checks.corner import corner_libraries
from werom.errors import SimulationError, WeromError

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

    def line(self):
        point = self.worst
        text = (f"{self.cell} {self.arc} {self.kind}: at {point.slew / 1e3:.4g} ns and {point.load / 1e3:.4g} pF, "
                f"table {point.table / 1e3:.5g} ns, ngspice {point.measured / 1e3:.5g} ns, "
                f"error {point.error:+.2f} ps ({point.percent:+.2f}%), {100 * point.ratio:.0f}% of the bound, "
                f"worst of {len(self.points)}")
        return text if self.passed else f"MISS {text}"


def register(check_subparsers):
    parser = check_subparsers.add_parser("tables", help="simulate each Liberty table at the centre of every grid cell")
    parser.add_argument("--corner", default="typ", choices=list(CORNERS), help="corner (default typ)")
    parser.add_argument("--out", default="build", help="build folder (default build)")
    parser.add_argument("--jobs", type=int, default=os.cpu_count(), help="ngspice processes at once (default: one a core)")
    parser.set_defaults(handler=run)


def cell_from_liberty(cell):
    inputs = tuple(pin.name for pin in cell.pins if pin.direction == "input")
    outputs = tuple(pin.name for pin in cell.pins if pin.direction == "output")
    functions = {pin.name: pin.function for pin in cell.pins if pin.direction == "output"}
    arcs = tuple(ArcSpec(arc.related, arc.pin, arc.sense) for arc in cell.arcs)
    return CellSpec(cell.name, inputs, outputs, functions, (), arcs)


def groups(library):
    """(cell, arc index, edge, index_1, index_2, [table kinds]) for each grid that the tables of an edge share."""
    found = []
    for cell in library.cells:
        for at, arc in enumerate(cell.arcs):
            for edge in EDGES:
                shared = {}
                for kind in (f"cell_{edge}", f"{edge}_transition"):
                    if kind in arc.tables:
                        table = arc.tables[kind]
                        shared.setdefault((tuple(table.index_1), tuple(table.index_2)), []).append(kind)
                for (index_1, index_2), kinds in shared.items():
                    found.append((cell.name, at, edge, list(index_1), list(index_2), kinds))
    return found


def coincident(points, seen):
    """The points that lie on a simulated point, to a relative 1e-6."""
    def same(a, b):
        return abs(a - b) <= SAME * max(abs(a), abs(b), 1e-12)
    return [point for point in points if any(same(point[0], other[0]) and same(point[1], other[1]) for other in seen)]


def _simulate(netlist, ports, thresholds, corner_name, cell, at, edge, arc_tables, points, root, name):
    setup = decks.Setup(cell, find_corner(corner_name), Path(netlist), list(ports), thresholds)

    def window(slew, load):
        settle = sum(abs(arc_tables[kind].at(slew, load)) for kind in (f"cell_{edge}", f"{edge}_transition") if kind in arc_tables)
        return WINDOW * settle + runner.WINDOW_FLOOR_PS

    # A table far off can size a window too short for its own edge, so such a run is
    # repeated with the long window of calibration before anything is judged.
    try:
        return decks.arc_times(setup, cell.arcs[at], edge, points, window, root, name)
    except SimulationError:
        return decks.arc_times(setup, cell.arcs[at], edge, points, lambda slew, load: runner.CALIBRATION_WINDOW_PS, root, name + ".long")


def compare(table, points, measured):
    return [Point(slew, load, table.at(slew, load), value) for (slew, load), value in zip(points, measured)]


def check(library, seen, out, corner, jobs, say=print, simulate=_simulate):
    """[Verdict] of every delay and slew table of the library; simulate runs one grid's centres."""
    root = Path(out) / "check-tables" / corner.name
    work = []
    for cell_name, at, edge, index_1, index_2, kinds in groups(library):
        cell = library.cell(cell_name)
        spec = cell_from_liberty(cell)
        arc = cell.arcs[at]
        points = grid.centres(index_1, index_2)
        if not points:
            raise WeromError(f"{cell_name} {arc.related}->{arc.pin} {edge}: a table of one row or column has no centre to check")
        recorded = seen.get(cell_name, {}).get(f"{arc.related}->{arc.pin}", {}).get(edge)
        if recorded is None:
            raise WeromError(f"the record of simulated points has no {cell_name} {arc.related}->{arc.pin} {edge}")
        if on := coincident(points, recorded):
            raise WeromError(f"{cell_name} {arc.related}->{arc.pin} {edge}: centre {on[0][0]:g} ps, {on[0][1]:g} fF was simulated "
                             "during characterisation, so it is no unseen point")
        netlist = runner.netlist_path(out, cell_name)
        ports = kit.netlist_ports(netlist, cell_name)
        name = f"{cell_name}.{arc.related}{arc.pin}.{edge}.centres"
        work.append(((cell_name, at, edge, kinds, points),
                     (str(netlist.resolve()), ports, library.thresholds, corner.name, spec, at, edge, arc.tables, points, str(root), name)))
    verdicts = []
    if not work:
        return verdicts
    with ProcessPoolExecutor(max_workers=min(jobs, len(work))) as pool:
        futures = [(key, pool.submit(simulate, *arguments)) for key, arguments in work]
        for (cell_name, at, edge, kinds, points), future in futures:
            measured = future.result()
            arc = library.cell(cell_name).arcs[at]
            for kind in kinds:
                which = 0 if kind.startswith("cell_") else 1
                verdict = Verdict(cell_name, f"{arc.related}->{arc.pin}", kind, compare(arc.tables[kind], points, [value[which] for value in measured]))
                verdicts.append(verdict)
                say("werom: " + verdict.line())
    return verdicts


def run(args, simulate=_simulate):
    started = time.monotonic()
    corner, libraries = corner_libraries(args, "check-tables")
    paths = [path for path, _ in libraries]
    verdicts, read = [], []
    for path, library in libraries:
        seen = runner.read_points(path.with_suffix(".points.json"))
        verdicts += check(library, seen, args.out, corner, args.jobs, simulate=simulate)
        read.append(path)
    if not verdicts:
        raise WeromError(f"{', '.join(map(str, paths))} hold no delay or slew table")

    failed = [verdict for verdict in verdicts if not verdict.passed]
    overall = grid.worst(verdicts, key=lambda verdict: verdict.worst.ratio)
    summary = (f"{len(verdicts)} tables, {sum(len(verdict.points) for verdict in verdicts)} points: "
               + (f"{len(failed)} miss the bound of {grid.BOUND_PERCENT:g}% or {grid.BOUND_PS:g} ps" if failed
                  else f"all within {grid.BOUND_PERCENT:g}% or {grid.BOUND_PS:g} ps")
               + f"; worst {overall.cell} {overall.arc} {overall.kind} at {100 * overall.worst.ratio:.0f}% of the bound")
    report = Path(args.out) / "reports" / f"tables_{corner.name}.txt"
    report.parent.mkdir(parents=True, exist_ok=True)
    lines = [f"werom check tables --corner {corner.name}: Liberty against ngspice at the centre of every grid cell",
             *(f"library {path}" for path in read), "",
             *(verdict.line() for verdict in verdicts), "", summary,
             f"{time.monotonic() - started:.1f} s"]
    report.write_text("\n".join(lines) + "\n")
    print(f"werom: {summary}; report in {report}")
    return 1 if failed else 0

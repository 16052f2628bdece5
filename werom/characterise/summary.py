"""werom drivers-report: grids, unseen-point errors and kit medians of the driver libraries, per corner and cell."""

import json
from pathlib import Path

from werom.characterise import grid, liberty, runner
from werom.characterise.cells import EDGES
from werom.characterise.corners import CORNERS
from werom.errors import WeromError
from werom.tools.revision import revision


def register(subparsers):
    parser = subparsers.add_parser("drivers-report", help="summary of the driver libraries: grids, unseen-point errors, kit medians")
    parser.add_argument("--corner", action="append", choices=list(CORNERS), help="corner (repeatable; default all three)")
    parser.add_argument("--liberty-dir", default="liberty", help="folder of werom_sg13g2_CORNER.lib (default liberty)")
    parser.add_argument("--tables", default="build/reports", help="folder of check tables' tables_CORNER.json (default build/reports)")
    parser.add_argument("--signoff", default="build/signoff/drivers/report.json", help="signoff's report.json with the kit medians")
    parser.add_argument("--signoff-run", help="how the signoff report was made, for the header (default: its path)")
    parser.add_argument("--out", default="reports/drivers.txt", help="report to write (default reports/drivers.txt)")
    parser.set_defaults(handler=run)


def _read_json(path, what):
    path = Path(path)
    try:
        return json.loads(path.read_text())
    except FileNotFoundError:
        raise WeromError(f"no {what} at {path}") from None
    except ValueError as error:
        raise WeromError(f"{path} is not {what}: {error}") from None


def kit_medians(report, corners):
    figures = report.get("figures")
    if not isinstance(figures, dict):
        raise WeromError("signoff's report.json has no figures")
    found = {}
    for name in corners:
        key = f"kit_median_error_{name}_extracted_pct"
        if not isinstance(figures.get(key), (int, float)):
            raise WeromError(f"signoff's report.json has no figure {key}")
        found[name] = float(figures[key])
    return found


def worst_by_cell(record, where, energy=False):
    """{cell: record of the delay and slew tables, or with energy of the energy tables, with the largest share of the bound}, the first of equals."""
    tables = record.get("tables")
    if record.get("points") != "centres" or not isinstance(tables, list) or not tables:
        raise WeromError(f"{where} is no record of a check at every grid-cell centre")
    wanted = [table for table in tables if (table.get("kind") in liberty.ENERGY_TABLES) == energy]
    found = {}
    for cell in dict.fromkeys(table["cell"] for table in wanted):
        found[cell] = grid.worst([table for table in wanted if table["cell"] == cell], key=lambda table: table["worst"]["share_of_bound"])
    return found


def grids(library, points):
    """{cell: (delay-table shapes in order, energy-table shapes in order, simulated points)}.

    A timing point counts once an edge and an energy point once for both edges, as they were run.
    """
    found = {}
    for cell in library.cells:
        shapes = list(dict.fromkeys(f"{len(table.index_1)}x{len(table.index_2)}" for arc in cell.arcs
                                    for kind, table in arc.tables.items() if kind.startswith("cell_")))
        energy = list(dict.fromkeys(f"{len(table.index_1)}x{len(table.index_2)}" for arc in cell.arcs for table in arc.energy.values()))
        families = points.get(cell.name, {}).values()
        simulated = sum(sum(len(edges.get(edge, ())) for edge in EDGES) + len({tuple(point) for kind in liberty.ENERGY_TABLES
                                                                                for point in edges.get(kind, ())})
                        for edges in families)
        found[cell.name] = shapes, energy, simulated
    return found


def worst_text(table):
    point = table["worst"]
    unit = point["unit"]
    error = f"{point['error']:+.2f} ps" if unit == "ps" else f"{point['error']:+.4g} fJ"
    return (f"{table['arc']} {table['kind']} at {point['slew_ps'] / 1e3:.4g} ns, {point['load_fF'] / 1e3:.4g} pF: {error} "
            f"({point['error_pct']:+.2f}%), {100 * point['share_of_bound']:.0f}% of the bound")


def run(args):
    corners = args.corner or list(CORNERS)
    medians = kit_medians(_read_json(args.signoff, "signoff report"), corners)
    lines = ["Driver libraries: grids, the worst unseen-point error and the kit median, per corner and cell", "",
             "Grids are the shapes of the delay and of the energy tables (input transition by load) after refinement, and",
             "points counts the simulated points of timing and of energy. The unseen points are the centres of every grid",
             "cell (werom check tables --points centres), judged against max(5%, 2 ps) for delay and slew and 5% for energy.",
             f"The kit medians are signoff's, from {getattr(args, 'signoff_run', None) or args.signoff}.",
             f"Made by werom drivers-report at commit {revision()}.", ""]
    for name in corners:
        path = Path(args.liberty_dir) / f"werom_sg13g2_{name}.lib"
        library = liberty.read(path)
        points = runner.read_points(runner.points_path(path))
        record_path = Path(args.tables) / f"tables_{name}.json"
        record = _read_json(record_path, "check tables record")
        worst = worst_by_cell(record, record_path)
        worst_energy = worst_by_cell(record, record_path, energy=True)
        corner = CORNERS[name]
        lines += [f"{name} ({corner.section}, {corner.vdd:.2f} V, {corner.temp:g} C): kit median {medians[name]:.2f}% (limit 10%)",
                  f"  library {path}; centres checked at commit {record.get('commit', 'unknown')}",
                  f"  {'cell':<15} {'delay grids':<34} {'energy grids':<24} {'points':>6}  worst unseen point"]
        for cell, (shapes, energy, simulated) in grids(library, points).items():
            if not shapes:
                lines.append(f"  {cell:<15} {'no timing arc':<34} {'':<24} {simulated:>6}")
                continue
            if cell not in worst or cell not in worst_energy:
                raise WeromError(f"{record_path} holds no {'delay' if cell not in worst else 'energy'} table of {cell}")
            lines.append(f"  {cell:<15} {' '.join(shapes):<34} {' '.join(energy):<24} {simulated:>6}  {worst_text(worst[cell])}")
            lines.append(f"  {'':<15} {'':<34} {'':<24} {'':>6}  {worst_text(worst_energy[cell])}")
        lines.append("")
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    Path(args.out).write_text("\n".join(lines))
    print(f"werom: wrote {args.out}")
    return 0

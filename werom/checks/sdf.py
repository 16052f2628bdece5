"""werom check sdf: wire delays and sink slews that OpenSTA takes from our SDF and Tcl, against ngspice.

The reference is a transistor-level run of each chain of the design from a primary input, so
that every driver sees the waveform its upstream net really gives it. The wire cases of
tests/cases/wires are run with single drivers at ramps, against werom's driver model directly.
"""

import json
import os
import time
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from werom import commands, netrun, sdf, spef, timing
from werom.characterise import grid, liberty
from werom.errors import WeromError
from werom.tools.revision import revision
from werom.verilog_netlist import read_netlist

EDGES = ("rise", "fall")
WIRE_SLEWS_PS = (50.0, 400.0)
WIRE_DRIVERS = ("sg13g2_inv_4", "sg13g2_buf_8")


@dataclass
class Comparison:
    case: str
    sink: str
    edge: str
    figure: str
    ours: float
    ngspice: float

    @property
    def error(self):
        return self.ours - self.ngspice

    @property
    def ratio(self):
        return grid.error_ratio(self.ours, self.ngspice)

    @property
    def passed(self):
        return self.ratio <= 1.0

    def line(self):
        text = (f"{self.case} {self.sink} {self.edge} {self.figure}: werom {self.ours:.2f} ps, ngspice {self.ngspice:.2f} ps, "
                f"error {self.error:+.2f} ps, {100 * self.ratio:.0f}% of the bound")
        return text if self.passed else "MISS " + text


def chains(design):
    """Lists of (instance, cell, related pin, side levels, net) from each primary input to a net that feeds no driver."""
    drivers = {}
    for name in design.order:
        found = design.nets[name]
        if not found.from_port:
            drivers[name] = found
    found_chains = []

    def follow(net_name, path):
        onward = []
        for instance, pin in design.nets[net_name].loads:
            for name, net in drivers.items():
                arcs = [arc for arc in design.arcs[name] if arc.instance == instance and arc.related == pin]
                if arcs:
                    if len(arcs) != 1:
                        raise WeromError(f"{instance} has {len(arcs)} side states on {pin}; the reference runs one chain a state")
                    arc = arcs[0]
                    onward.append((name, (instance, arc.cell, pin, dict(arc.state.when), name)))
        if not onward:
            if path:
                found_chains.append(path)
            return
        for name, stage in onward:
            follow(name, path + [stage])

    for name in design.order:
        if design.nets[name].from_port:
            follow(name, [])
    return found_chains


def _chain_run(stages, spef_path, slew, corner, port_load, out, root):
    parsed = spef.read_spef(spef_path)
    built = []
    upstream_net = None
    for instance, cell, related, side, net in stages:
        into = None if upstream_net is None else timing.spef_pin(instance, related)
        built.append(netrun.Stage(cell, parsed, net, related, side, into, port_load))
        upstream_net = net
    return netrun.run_stages(built, slew=slew, corner=corner, out=out, root=root)


def reference_chains(design, spef_path, settings, out, jobs, root):
    """{(net, sink as instance/pin, edge): (wire delay, sink slew)} of every net on the chains, from ngspice."""
    work = []
    for number, stages in enumerate(chains(design)):
        first = design.nets[stages[0][4]]
        port = next(arc.related_net for arc in design.arcs[first.name])
        rise, fall = settings.slew(port)
        if rise != fall:
            raise WeromError(f"port {port}: the reference runs take one slew for both edges")
        work.append((number, stages, rise))
    found = {}
    with ProcessPoolExecutor(max_workers=max(1, min(jobs, len(work)))) as pool:
        futures = [pool.submit(_chain_run, stages, spef_path, slew, settings.corner, settings.output_load, out,
                               str(Path(root) / f"chain{number}"))
                   for number, stages, slew in work]
        for future in futures:
            for result in future.result().values():
                for net_edge in [*result.upstream, result]:
                    for sink, delay in net_edge.delays.items():
                        instance, pin = sink.split(":") if ":" in sink else ("", sink)
                        found[(net_edge.net, timing.sdf_pin(instance, pin), net_edge.edge)] = (delay, net_edge.slews[sink])
    return found


def compare_design(readback, design, reference):
    """[Comparison] of the delay and slew OpenSTA uses, min and max, with the chains' ngspice runs."""
    found = []
    for (net, load, edge), (delay, slew) in sorted(reference.items()):
        driver = timing.sdf_pin(*design.nets[net].driver)
        wire = readback.wires.get((driver, load))
        if wire is None:
            raise WeromError(f"OpenSTA has no wire from {driver} to {load}")
        for side, at in (("min", 0), ("max", 1)):
            found.append(Comparison(net, load, edge, f"wire delay {side}", wire.delay[edge][at], delay))
            found.append(Comparison(net, load, edge, f"sink slew {side}", wire.slew[edge][at], slew))
    return found


def _ranges(library, cell_name, related=None, pin=None):
    """(least slew, largest slew, least load, largest load) of a cell's delay tables, or None."""
    cell = next((cell for cell in library.cells if cell.name == cell_name), None)
    tables = [] if cell is None else [table for arc in cell.arcs
                                       if (related is None or arc.related == related) and (pin is None or arc.pin == pin)
                                       for table in arc.tables.values()]
    if not tables:
        return None
    return (min(table.index_1[0] for table in tables), max(table.index_1[-1] for table in tables),
            min(table.index_2[0] for table in tables), max(table.index_2[-1] for table in tables))


def index_problems(entries, design, library, nets):
    """Assigned slews and net loads that lie outside the written Liberty index of their cells."""
    problems = []
    for entry in entries:
        instance, _, pin = entry.load.partition("/")
        cell_name = design.cells.get(instance)
        found = _ranges(library, cell_name, related=pin) if pin and cell_name else None
        if found is None:
            continue
        for edge in EDGES:
            for value in getattr(entry, f"slew_{edge}"):
                if not found[0] <= value <= found[1]:
                    problems.append(f"{entry.load} ({cell_name}) gets a {edge} slew of {value:.1f} ps, "
                                    f"outside its index of {found[0]:g} to {found[1]:g} ps")
    for name in design.order:
        net = design.nets[name]
        if net.from_port or name not in nets:
            continue
        instance, pin = net.driver
        found = _ranges(library, design.cells.get(instance), pin=pin)
        load = nets[name]["total_capacitance_fF"]
        if found and not found[2] <= load <= found[3]:
            problems.append(f"net {name} loads {instance} ({design.cells.get(instance)}) with {load:.1f} fF, "
                            f"outside its index of {found[2]:g} to {found[3]:g} fF")
    return problems


def _wire_case(spef_path, cell, slew, csm_path, models, corner, out, root):
    """[Comparison] of werom's driver model against ngspice on one wire case, both edges.

    models holds the case's models.json reduced with its receivers at their charge before and
    after the middle of the swing, and the sink waveforms are stitched from the two."""
    from werom import driver

    early, late = (json.loads(Path(path).read_text())["nets"][0] for path in models)
    yhat, sinks = driver.net_functions(early)
    yhat_late, sinks_late = driver.net_functions(late)
    csm = driver.load_csm(csm_path)
    spec_pin = "Y" if cell == "sg13g2_inv_4" else "X"
    arc = csm.arc(cell, "A", spec_pin, when=[])
    reference = netrun.run_net(cell, spef_path, early["net"], slew=slew, corner=corner, out=out, root=root)
    case = f"{early['net']} {cell} {slew:g} ps"
    found = []
    for rising in (True, False):
        incoming = timing.ramp(csm.vdd, slew, rising)
        done = driver.drive(arc, incoming, yhat, sinks)
        later = driver.drive(arc, incoming, yhat_late, sinks_late)
        edge = "rise" if done.pin_edge.rising else "fall"
        measured = reference[edge]
        for sink in sinks:
            wave = driver.measure(timing.stitch(done.sinks[sink], later.sinks[sink]))
            found.append(Comparison(case, sink, edge, "wire delay", wave.t50 - done.pin_edge.t50, measured.delays[sink]))
            found.append(Comparison(case, sink, edge, "sink slew", wave.slew, measured.slews[sink]))
    return found


def wire_cases(paths, liberty_path, csm_path, corner, out, jobs, root):
    from werom import cli, receivers

    work = []
    for path in paths:
        parsed = spef.read_spef(path)
        delimiter = parsed.header["*DELIMITER"]
        pins = sorted({(sink.cell, sink.name.rpartition(delimiter)[2]) for net in parsed.nets.values() for sink in net.sinks if sink.cell})
        split = receivers.split_capacitances(pins, out, corner, jobs)
        models = []
        for which, label in enumerate(("early", "late")):
            folder = Path(root) / Path(path).stem / label
            caps = [word for key, value in split.items() for word in ("--pin-cap", f"{key}={value[which]:.6g}")]
            if cli.main(["reduce", str(path), "--liberty", str(liberty_path), *caps, "--jobs", "1", "--out", str(folder)]) != 0:
                raise WeromError(f"{path}: the reduction failed; see {folder / 'report.txt'}")
            models.append(str(folder / "models.json"))
        for cell in WIRE_DRIVERS:
            for slew in WIRE_SLEWS_PS:
                work.append((str(path), cell, slew, str(csm_path), models, corner, out, str(Path(root) / Path(path).stem / f"{cell}_{slew:g}")))
    found = []
    with ProcessPoolExecutor(max_workers=max(1, min(jobs, len(work)))) as pool:
        for future in [pool.submit(_wire_case, *arguments) for arguments in work]:
            found += future.result()
    return found


def write_reports(report, head, comparisons, problems, summary, seconds):
    """The short report, the worst wire delay and sink slew of each net or case, and every figure beside it."""
    report.parent.mkdir(parents=True, exist_ok=True)
    every = report.with_name(report.stem + "_all.txt")
    every.write_text("\n".join(head + [item.line() for item in comparisons] + ["", *problems, "", summary]) + "\n")
    lines = head + [f"{'case':<28} {'worst wire delay':>22} {'worst sink slew':>22}"]
    for case in dict.fromkeys(item.case for item in comparisons):
        cells = []
        for figure in ("wire delay", "sink slew"):
            item = grid.worst([found for found in comparisons if found.case == case and found.figure.startswith(figure)],
                              key=lambda found: found.ratio)
            cells.append("" if item is None else f"{item.error:+8.2f} ps {100 * item.ratio:5.0f}%" + ("" if item.passed else " MISS"))
        lines.append(f"{case:<28} {cells[0]:>22} {cells[1]:>22}")
    lines += ["", f"share of the bound max(5%, 2 ps); every figure is in {every.name}", *problems, "", summary, f"{seconds:.1f} s"]
    report.write_text("\n".join(lines) + "\n")


def register(check_subparsers):
    parser = check_subparsers.add_parser("sdf", help="wire delays and sink slews of our SDF and Tcl, as OpenSTA uses them, against ngspice")
    parser.add_argument("--spef", required=True, help="SPEF of the design")
    parser.add_argument("--verilog", required=True, help="routed netlist of the design")
    parser.add_argument("--timing", required=True, help="timing settings of the design (TOML)")
    parser.add_argument("--liberty", required=True, help="our Liberty of the settings' corner")
    parser.add_argument("--csm", required=True, help="current-source models of that corner")
    parser.add_argument("--wires", action="append", default=[], metavar="SPEF", help="a wire case, run with single drivers (repeatable)")
    parser.add_argument("--out", default="build", help="build folder (default build)")
    parser.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)), help="ngspice processes at once (default: one a core)")
    parser.set_defaults(handler=run)


def run(args):
    started = time.monotonic()
    if args.jobs < 1:
        raise WeromError("--jobs must be 1 or more")
    settings = timing.read_settings(args.timing)
    root = Path(args.out) / "check-sdf" / settings.corner
    views = root / "run"

    # our views of the design
    from werom import cli

    command = ["run", args.spef, "--liberty", args.liberty, "--verilog", args.verilog, "--timing", args.timing,
               "--csm", args.csm, "--order", str(settings.order), "--out", str(views)]
    if cli.main(command) != 0:
        raise WeromError(f"werom {' '.join(command)} failed; see {views / 'report.txt'}")
    modules = read_netlist(args.verilog)
    module = next(iter(modules.values()))
    design = timing.read_design(module)
    stem = views / f"{design.name}_{settings.corner}"
    entries = sdf.read_entries(stem.with_suffix(".sdf"), stem.with_suffix(".tcl"))
    nets = {net["net"]: net for net in json.loads((views / "models.json").read_text())["nets"]}

    # what OpenSTA makes of them, and the transistor runs
    readback = sdf.read_back(args.verilog, design.name, [args.liberty], args.spef, stem.with_suffix(".sdf"),
                             stem.with_suffix(".tcl"), root / "opensta")
    reference = reference_chains(design, args.spef, settings, args.out, args.jobs, root / "chains")
    comparisons = compare_design(readback, design, reference)
    comparisons += wire_cases(args.wires, args.liberty, args.csm, settings.corner, args.out, args.jobs, root / "wires")
    problems = index_problems(entries, design, liberty.read(args.liberty), nets)

    failed = [item for item in comparisons if not item.passed]
    worst = {figure: grid.worst([item for item in comparisons if item.figure.startswith(figure)], key=lambda item: item.ratio)
             for figure in ("wire delay", "sink slew")}
    summary = (f"{len(comparisons)} figures against ngspice: " + (f"{len(failed)} miss max(5%, 2 ps)" if failed else "all within max(5%, 2 ps)")
               + "".join(f"; worst {figure} {100 * item.ratio:.0f}% of the bound ({item.case} {item.sink} {item.edge})"
                         for figure, item in worst.items() if item is not None)
               + (f"; {len(problems)} outside the Liberty index" if problems else ""))
    report = Path(args.out) / "reports" / f"sdf_{settings.corner}.txt"
    head = [f"werom check sdf at {settings.corner}: wire delays and sink slews against ngspice, made at commit {revision()}",
            f"design {args.verilog} with {args.spef}; wire cases {', '.join(map(str, args.wires)) or 'none'}", ""]
    write_reports(report, head, comparisons, problems, summary, time.monotonic() - started)
    print(f"werom: {summary}; report in {report}")
    return 1 if failed or problems else 0

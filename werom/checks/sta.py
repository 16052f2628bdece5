"""werom check sta: OpenSTA reads every SPEF file, and the SDF and Tcl views beside it, against our Liberty and the netlist."""

import os
import re
import shutil
import sys
from dataclasses import dataclass, field
from pathlib import Path

from werom import sdf as views
from werom.characterise import kit, liberty
from werom.characterise.corners import corner as find_corner
from werom.errors import WeromError
from werom.tools import sta

TEMPLATE = Path(__file__).resolve().parents[2] / "sta" / "read_parasitics.tcl.tmpl"
KIT_CORNER = "typ"

KEYWORDS = {
    "module", "macromodule", "primitive", "input", "output", "inout", "wire", "reg", "tri", "wand", "wor",
    "supply0", "supply1", "assign", "parameter", "localparam", "defparam", "specparam", "genvar", "integer",
}
WORD = r"(\\\S+|[A-Za-z_][\w$]*)"
INSTANCE = re.compile(rf"\s*{WORD}\s+(?:#\s*\(.*?\)\s*)?{WORD}\s*(?:\[[^\]]*\]\s*)?\(", re.S)

UNANNOTATED = re.compile(r"^Found (\d+) unannotated drivers\.$")
PARTIAL = re.compile(r"^Found (\d+) partially unannotated drivers\.$")
DRIVER = re.compile(r"^ (\S+)$")
LOAD = re.compile(r"^  (\S+)$")


class StaCheckError(WeromError):
    """A SPEF file that OpenSTA could not read cleanly, with every problem found."""

    def __init__(self, message, kit_cells=()):
        super().__init__(message)
        self.kit_cells = list(kit_cells)


@dataclass
class Annotation:
    unannotated: list = field(default_factory=list)
    partial: dict = field(default_factory=dict)


@dataclass
class Result:
    spef: Path
    annotated: int
    kit_cells: list
    floating: list
    wires: int = 0


def netlist_cells(text):
    """Cell names instantiated in a structural Verilog netlist, modules of the netlist left out."""
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"//[^\n]*", " ", text)
    text = re.sub(r"^\s*`[^\n]*", " ", text, flags=re.M)
    modules = set(re.findall(rf"\bmodule\s+{WORD}", text))
    text = re.sub(r"\bendmodule\b", ";", text)
    cells = set()
    for statement in text.split(";"):
        match = INSTANCE.match(statement)
        if match and match[1] not in KEYWORDS:
            cells.add(match[1])
    return cells - modules


def parse_annotation(text, source):
    """The driver pins of report_parasitic_annotation -report_unannotated, strictly read."""
    annotation = Annotation()
    section = None
    counts = {}
    driver = None
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip():
            continue
        if section is None and UNANNOTATED.match(line):
            section = "unannotated"
            counts[section] = int(UNANNOTATED.match(line)[1])
        elif section == "unannotated" and PARTIAL.match(line):
            section = "partially unannotated"
            counts[section] = int(PARTIAL.match(line)[1])
        elif section == "unannotated" and DRIVER.match(line):
            annotation.unannotated.append(DRIVER.match(line)[1])
        elif section == "partially unannotated" and DRIVER.match(line):
            driver = DRIVER.match(line)[1]
            annotation.partial[driver] = []
        elif section == "partially unannotated" and driver and LOAD.match(line):
            annotation.partial[driver].append(LOAD.match(line)[1])
        else:
            raise WeromError(f"{source}:{number}: cannot read the annotation report line {line!r}")

    if section != "partially unannotated":
        raise WeromError(f"{source}: the annotation report ends before both of its lists")
    for kind, listed in (("unannotated", annotation.unannotated), ("partially unannotated", annotation.partial)):
        if len(listed) != counts[kind]:
            raise WeromError(f"{source}: the report counts {counts[kind]} {kind} drivers but lists {len(listed)}")
    return annotation


def _rows(text, source, width):
    rows = []
    for number, line in enumerate(text.splitlines(), start=1):
        fields = line.split("\t")
        if len(fields) != width or not all(fields):
            raise WeromError(f"{source}:{number}: cannot read the line {line!r}")
        rows.append(fields)
    return rows


def read_links(text, source):
    """(instance, cell, library, file) of every leaf instance; library and file are '-' when unlinked."""
    return [tuple(row) for row in _rows(text, source, 4)]


def read_drivers(text, source):
    """{driver pin: (net, load count)}; net is None for a pin on no net."""
    drivers = {}
    for pin, net, loads in _rows(text, source, 3):
        if not loads.isdigit():
            raise WeromError(f"{source}: driver {pin} has load count {loads!r}")
        # a hierarchical netlist lists a driver once per level, the top net first
        drivers.setdefault(pin, (None if net == "-" else net, int(loads)))
    return drivers


def link_problems(links, our_files, our_cells, kit_file):
    """Problems with the library each instance was linked to, and the cells taken from the kit."""
    problems = []
    kit_cells = set()
    for instance, cell, library, filename in links:
        if library == "-":
            problems.append(f"instance {instance} ({cell}) is linked to no library")
        elif filename in our_files:
            continue
        elif cell in our_cells:
            problems.append(f"instance {instance} of {cell}, which our Liberty defines, is linked to {library} ({filename})")
        elif kit_file is not None and filename == str(kit_file):
            kit_cells.add(cell)
        else:
            problems.append(f"instance {instance} of {cell} is linked to {library} ({filename}), neither ours nor the kit's")
    return problems, sorted(kit_cells)


def annotation_problems(annotation, drivers):
    """Problems with the annotation, the count of nets annotated and the drivers left on no load."""
    problems = []
    floating = []
    missing_nets = set()
    for pin in annotation.unannotated + list(annotation.partial):
        if pin not in drivers:
            problems.append(f"unannotated driver {pin} is not a driver of the netlist")
            continue
        net, loads = drivers[pin]
        if pin in annotation.partial:
            shown = ", ".join(annotation.partial[pin]) or "loads not listed"
            problems.append(f"net {net} is partly annotated (driver {pin}, missing {shown})")
        elif net is None or loads == 0:
            floating.append(pin)
            continue
        else:
            problems.append(f"net {net} is not annotated (driver {pin}, {_count(loads, 'load')})")
        missing_nets.add(net)
    loaded_nets = {net for net, loads in drivers.values() if net is not None and loads > 0}
    return problems, len(loaded_nets - missing_nets), floating


def _range(pair):
    return f"{pair[0]:g} to {pair[1]:g} ps"


def view_problems(readback, delays, slews):
    """Problems where OpenSTA's wire delays and load slews are not those of the SDF and the transitions."""
    problems = []
    checked = set()
    for (driver, load), wire in readback.wires.items():
        name = f"wire {driver} -> {load}"
        given = delays.get((driver, load))
        if given is None or not wire.annotated:
            problems.append(f"{name} has no annotated entry in the SDF")
        else:
            for edge, triple in zip(views.EDGES, given):
                used, expected = wire.delay[edge], (triple[0], triple[2])
                if not all(map(views.same_time, used, expected)):
                    problems.append(f"{name} {edge}: OpenSTA uses {_range(used)} where the SDF gives {_range(expected)}")

        if load in checked:
            continue
        checked.add(load)
        if load not in slews:
            problems.append(f"load {load} has no assigned transition")
            continue
        for edge in views.EDGES:
            used, expected = wire.slew[edge], slews[load][edge]
            if not all(map(views.same_time, used, expected)):
                problems.append(f"load {load} {edge}: OpenSTA uses slews of {_range(used)} where the Tcl gives {_range(expected)}")

    for pin in sorted(set(slews) - checked):
        problems.append(f"{pin} has an assigned transition but loads no wire")
    return problems


def _count(number, noun):
    return f"{number} {noun}" + ("" if number == 1 else "s")


def _readable(path, what):
    path = Path(path)
    if not path.is_file():
        raise WeromError(f"no {what} file {path}")
    if not os.access(path, os.R_OK):
        raise WeromError(f"the {what} file {path} cannot be read")
    return path.resolve()


def _read_output(path, what):
    if not path.is_file():
        raise WeromError(f"sta wrote no {what} ({path})")
    return path.read_text(errors="replace")


def check_spef(spef, verilog, top, liberties, folder, kit_only=False, sdf=None, transitions=None):
    """Read one SPEF file in OpenSTA; returns its Result or raises StaCheckError with every problem.

    With kit_only every cell comes from the kit's Liberty, for netlists whose cells ours lacks.
    With sdf and transitions OpenSTA also reads the views of the same design, and every wire
    must take its delays and load slews from them.
    """
    label = str(spef)
    readback = None
    try:
        spef = _readable(spef, "SPEF")
        verilog = _readable(verilog, "netlist")
        if (sdf is None) != (transitions is None):
            raise WeromError("an SDF file is read with its transitions file, never alone")
        if sdf is not None:
            sdf = _readable(sdf, "SDF")
            transitions = _readable(transitions, "transitions")
            delays = views.read_sdf(sdf).delays
            slews = views.read_transitions(transitions)
        liberty_paths = [_readable(path, "Liberty") for path in liberties]
        if kit_only and liberty_paths:
            raise WeromError("kit_only takes no Liberty of ours")
        if not liberty_paths and not kit_only:
            raise WeromError("no Liberty of ours to read")
        our_cells = {cell.name for path in liberty_paths for cell in liberty.read(path).cells}

        # kit cells for the rest
        lacking = netlist_cells(verilog.read_text(errors="replace")) - our_cells
        kit_file = None
        if lacking or kit_only:
            kit_file = _readable(kit.liberty_path(find_corner(KIT_CORNER)), "kit Liberty")

        folder = Path(folder).resolve()
        if folder.exists():
            shutil.rmtree(folder)
        folder.mkdir(parents=True)
        outputs = {"LINKS": folder / "links.tsv", "DRIVERS": folder / "drivers.tsv", "ANNOTATION": folder / "annotation.rpt"}
        script = sta.fill(TEMPLATE.read_text(), {
            "LIBERTY_FILES": sta.tcl_list(liberty_paths + ([kit_file] if kit_file else [])),
            "VERILOG": sta.tcl_word(verilog),
            "TOP": sta.tcl_word(top),
            "SPEF_FILES": sta.tcl_list([spef]),
            **{name: sta.tcl_word(path) for name, path in outputs.items()},
        })
        log = sta.run(script, folder, "read_parasitics")

        links = read_links(_read_output(outputs["LINKS"], "instance links"), outputs["LINKS"])
        drivers = read_drivers(_read_output(outputs["DRIVERS"], "driver table"), outputs["DRIVERS"])
        annotation = parse_annotation(_read_output(outputs["ANNOTATION"], "annotation report"), outputs["ANNOTATION"])

        # views in a second run, so that the first checks the SPEF alone
        if sdf is not None:
            try:
                readback = views.read_back(verilog, top, liberty_paths + ([kit_file] if kit_file else []),
                                           spef, sdf, transitions, folder / "views")
            except views.ReadBackError as error:
                readback = error
    except WeromError as error:
        raise StaCheckError(f"{label}: {error}") from None

    problems = [f"sta: {line}" for line in sta.problem_lines(log)]
    if isinstance(readback, views.ReadBackError):
        problems += [f"sta (views): {line}" for line in readback.lines]
    elif readback is not None:
        problems += view_problems(readback, delays, slews)
    found, kit_cells = link_problems(links, {str(path) for path in liberty_paths}, our_cells, kit_file)
    problems += found
    if kit_cells:
        print(f"note: {label}: cells from the kit's {kit_file.name}: {', '.join(kit_cells)}")
    found, annotated, floating = annotation_problems(annotation, drivers)
    problems += found
    if problems:
        lines = [f"{_count(len(problems), 'problem')}, see {folder}"] + problems
        raise StaCheckError(f"{label}: " + "\n  ".join(lines), kit_cells)
    wires = len(readback.wires) if readback is not None else 0
    return Result(spef, annotated, kit_cells, floating, wires)


def run_folders(spef_paths, out):
    """A run folder under out/sta for each SPEF file, numbered when two share a name."""
    folders = []
    used = set()
    for path in spef_paths:
        name = Path(path).stem
        candidate, number = name, 1
        while candidate in used:
            number += 1
            candidate = f"{name}-{number}"
        used.add(candidate)
        folders.append(Path(out) / "sta" / candidate)
    return folders


def paired(spef_paths, sdf_paths, transition_paths):
    """(spef, sdf, transitions) for every SPEF file; the views are None when none are given."""
    for what, paths in (("--sdf", sdf_paths), ("--transitions", transition_paths)):
        if paths and len(paths) != len(spef_paths):
            raise WeromError(f"{len(paths)} {what} for {len(spef_paths)} --spef; give one for every SPEF file, in its order")
    if bool(sdf_paths) != bool(transition_paths):
        raise WeromError("--sdf and --transitions go together")
    if not sdf_paths:
        return [(spef, None, None) for spef in spef_paths]
    return list(zip(spef_paths, sdf_paths, transition_paths))


def run(args):
    failed = 0
    designs = paired(args.spef, args.sdf, args.transitions)
    for (spef, sdf, transitions), folder in zip(designs, run_folders(args.spef, args.out)):
        try:
            result = check_spef(spef, args.verilog, args.top, args.liberty, folder, args.kit_only, sdf, transitions)
        except WeromError as error:
            failed += 1
            print(f"MISS {error}", file=sys.stderr)
            continue
        notes = []
        if result.kit_cells:
            notes.append(_count(len(result.kit_cells), "cell") + " from the kit")
        if result.floating:
            notes.append(_count(len(result.floating), "driver") + " without a load")
        if sdf is not None:
            notes.append(_count(result.wires, "wire") + " timed from the SDF and Tcl views")
        print(f"pass {spef}: {result.annotated} nets annotated" + "".join(f", {note}" for note in notes))
    return 1 if failed else 0


def register(checks):
    parser = checks.add_parser("sta", help="read every SPEF file in OpenSTA and fail on any unannotated net or wire")
    parser.add_argument("--verilog", required=True, help="routed structural netlist")
    parser.add_argument("--top", required=True, help="top module of the netlist")
    parser.add_argument("--liberty", action="append", default=[], help="our Liberty, read before the kit's")
    parser.add_argument("--kit-only", action="store_true", help="take every cell from the kit's typical Liberty instead")
    parser.add_argument("--spef", action="append", required=True, help="SPEF file to read (repeatable)")
    parser.add_argument("--sdf", action="append", default=[], help="SDF of the wires of the design of each --spef, in order (repeatable)")
    parser.add_argument("--transitions", action="append", default=[],
                        help="Tcl of the load slews beside each --sdf, in order (repeatable)")
    parser.add_argument("--out", default="build", help="build folder; OpenSTA runs go to OUT/sta (default build)")
    parser.set_defaults(handler=run)

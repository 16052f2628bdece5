"""werom check sta: OpenSTA reads every SPEF file against our Liberty and the routed netlist."""

import os
import re
import shutil
import sys
from dataclasses import dataclass, field
from pathlib import Path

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


def check_spef(spef, verilog, top, liberties, folder, kit_only=False):
    """Read one SPEF file in OpenSTA; returns its Result or raises StaCheckError with every problem.

    With kit_only every cell comes from the kit's Liberty, for netlists whose cells ours lacks.
    """
    label = str(spef)
    try:
        spef = _readable(spef, "SPEF")
        verilog = _readable(verilog, "netlist")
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
    except WeromError as error:
        raise StaCheckError(f"{label}: {error}") from None

    problems = [f"sta: {line}" for line in sta.problem_lines(log)]
    found, kit_cells = link_problems(links, {str(path) for path in liberty_paths}, our_cells, kit_file)
    problems += found
    if kit_cells:
        print(f"note: {label}: cells from the kit's {kit_file.name}: {', '.join(kit_cells)}")
    found, annotated, floating = annotation_problems(annotation, drivers)
    problems += found
    if problems:
        lines = [f"{_count(len(problems), 'problem')}, see {folder}"] + problems
        raise StaCheckError(f"{label}: " + "\n  ".join(lines), kit_cells)
    return Result(spef, annotated, kit_cells, floating)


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


def run(args):
    failed = 0
    for spef, folder in zip(args.spef, run_folders(args.spef, args.out)):
        try:
            result = check_spef(spef, args.verilog, args.top, args.liberty, folder, args.kit_only)
        except WeromError as error:
            failed += 1
            print(f"MISS {error}", file=sys.stderr)
            continue
        notes = []
        if result.kit_cells:
            notes.append(_count(len(result.kit_cells), "cell") + " from the kit")
        if result.floating:
            notes.append(_count(len(result.floating), "driver") + " without a load")
        print(f"pass {spef}: {result.annotated} nets annotated" + "".join(f", {note}" for note in notes))
    return 1 if failed else 0


def register(checks):
    parser = checks.add_parser("sta", help="read every SPEF file in OpenSTA and fail on any unannotated net")
    parser.add_argument("--verilog", required=True, help="routed structural netlist")
    parser.add_argument("--top", required=True, help="top module of the netlist")
    parser.add_argument("--liberty", action="append", default=[], help="our Liberty, read before the kit's")
    parser.add_argument("--kit-only", action="store_true", help="take every cell from the kit's typical Liberty instead")
    parser.add_argument("--spef", action="append", required=True, help="SPEF file to read (repeatable)")
    parser.add_argument("--out", default="build", help="build folder; OpenSTA runs go to OUT/sta (default build)")
    parser.set_defaults(handler=run)

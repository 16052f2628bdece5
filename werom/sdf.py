"""SDF and Tcl views of the wire delays, and their read-back through OpenSTA."""

import math
import os
import re
from dataclasses import dataclass, field
from pathlib import Path

from werom.characterise.corners import Corner
from werom.characterise.corners import corner as find_corner
from werom.errors import LineError, SimulationError, WeromError
from werom.tools import sta

TEMPLATE = Path(__file__).resolve().parents[1] / "sta" / "read_sdf.tcl.tmpl"
EDGES = ("rise", "fall")

# OpenSTA holds times as 32-bit floats
TOLERANCE_PS = 1e-3
TOLERANCE_RELATIVE = 1e-6

# characters that get_pins would take as a pattern or Tcl as a brace
UNSAFE = re.compile(r"[\s{}*?\"]")
STA_SPECIAL = r"[\\/\[\]]"
SDF_SPECIAL = r"[^A-Za-z0-9_]"

SDF_HEADER = ("SDFVERSION", "DESIGN", "DATE", "VENDOR", "PROGRAM", "VERSION", "DIVIDER",
              "VOLTAGE", "PROCESS", "TEMPERATURE", "TIMESCALE")
HEADER_TEXT = ("DATE", "VERSION")
TIMESCALE = re.compile(r"^(1|10|100)(?:\.0*)?(fs|ps|ns|us|ms|s)$")
TIME_UNITS = {"fs": 1e-3, "ps": 1.0, "ns": 1e3, "us": 1e6, "ms": 1e9, "s": 1e12}
NUMBER = re.compile(r"^[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?$")
SDF_TOKEN = re.compile(r'(?P<space>\s+)|(?P<comment>//[^\n]*)|(?P<open>\()|(?P<close>\))|"(?P<text>[^"\n]*)"'
                       r'|(?P<word>(?:\\\S|[^\s()"\\])+)|(?P<bad>.)', re.S)

TRANSITION = re.compile(r"^set_assigned_transition -(rise|fall) -(min|max) (\S+) \[get_(pins|ports) \{([^{}\s]+)\}\]$")

REPORT_ROWS = {
    "internal net arcs": "internal",
    "net arcs from primary inputs": "input",
    "net arcs to primary outputs": "output",
}
REPORT_KINDS = {"internal net": "internal", "primary input net": "input", "primary output net": "output"}
REPORT_ROW = re.compile(r"^(internal net arcs|net arcs from primary inputs|net arcs to primary outputs) +(\d+) +(\d+) +(\d+)$")
REPORT_TOTAL = re.compile(r"^ +(\d+) +(\d+) +(\d+)$")
REPORT_ARC = re.compile(r"^ (internal net|primary input net|primary output net) +(\S+) -> (\S+) ?$")
REPORT_HEADER = re.compile(r"^( +Not *|Delay type +Total +Annotated +Annotated *|-+)$")


class ReadBackError(SimulationError):
    """An OpenSTA read-back whose log holds warnings or errors."""

    def __init__(self, message, lines):
        super().__init__(message)
        self.lines = list(lines)


@dataclass(frozen=True)
class Entry:
    """One wire: delays as (min, typ, max) and load slews as (min, max), all in ps."""

    driver: str
    load: str
    rise: tuple
    fall: tuple
    slew_rise: tuple
    slew_fall: tuple


@dataclass
class Sdf:
    """A file of read_sdf: delays maps (driver, load) to the rise and fall (min, typ, max) in ps."""

    design: str
    header: dict
    delays: dict = field(default_factory=dict)


@dataclass
class Wire:
    """A wire as OpenSTA times it: delay and load slew per edge as (min, max) in ps."""

    driver: str
    load: str
    kind: str
    annotated: bool
    delay: dict
    slew: dict


@dataclass
class Annotation:
    """report_annotated_delay: (total, annotated, not annotated) per kind of wire, and the (kind, driver, load) listed."""

    counts: dict
    annotated: list
    unannotated: list


@dataclass
class ReadBack:
    """wires maps (driver, load) in OpenSTA's spelling to its Wire."""

    wires: dict
    annotation: Annotation
    folder: Path


# names

def split_name(name):
    """(plain parts, bus index) of a hierarchical pin or port name; the index is None off a bus."""
    if not isinstance(name, str) or not name:
        raise WeromError(f"{name!r} is not a pin name")
    parts, part, escaped = [], [], False
    for char in name:
        if escaped:
            part.append((char, True))
            escaped = False
        elif char == "\\":
            escaped = True
        elif char == "/":
            parts.append(part)
            part = []
        else:
            part.append((char, False))
    parts.append(part)
    if escaped:
        raise WeromError(f"pin name {name!r} ends in a backslash")

    last = parts[-1]
    bus = None
    if last and last[-1] == ("]", False):
        start = len(last) - 2
        while start >= 0 and last[start][0].isdigit():
            start -= 1
        if start < 1 or start == len(last) - 2 or last[start] != ("[", False):
            raise WeromError(f"pin name {name!r} has an unescaped bracket")
        bus = "".join(char for char, _ in last[start + 1:-1])
        parts[-1] = last[:start]

    plain = []
    for part in parts:
        text = "".join(char for char, _ in part)
        if not text:
            raise WeromError(f"pin name {name!r} has an empty part")
        if any(char in "[]" and not literal for char, literal in part):
            raise WeromError(f"pin name {name!r} has an unescaped bracket")
        if UNSAFE.search(text):
            raise WeromError(f"pin name {name!r} holds a character that OpenSTA's get_pins cannot take")
        plain.append(text)
    return tuple(plain), bus


def _join(name, special):
    parts, bus = split_name(name)
    text = "/".join(re.sub(special, lambda match: "\\" + match[0], part) for part in parts)
    return text if bus is None else f"{text}[{bus}]"


def sta_name(name):
    """The name as OpenSTA spells it (u\\[0\\]/A, x.y/A, q[1])."""
    return _join(name, STA_SPECIAL)


def sdf_name(name):
    """The name as SDF spells it (u\\[0\\]/A, x\\.y/A, q[1])."""
    return _join(name, SDF_SPECIAL)


# entries

def _numbers(values, count, what):
    try:
        values = tuple(float(value) for value in values)
    except (TypeError, ValueError):
        raise WeromError(f"{what} is not a list of numbers") from None
    if len(values) != count:
        raise WeromError(f"{what} has {len(values)} values where {count} should be")
    if not all(math.isfinite(value) for value in values):
        raise WeromError(f"{what} is not finite")
    return values


def check_entry(entry):
    """The entry with its names in OpenSTA's spelling and its numbers as floats; raises on any fault."""
    driver, load = sta_name(entry.driver), sta_name(entry.load)
    if driver == load:
        raise WeromError(f"wire {driver} -> {load} starts and ends on one pin")
    wire = f"wire {driver} -> {load}"
    delays = {}
    for edge in EDGES:
        triple = _numbers(getattr(entry, edge), 3, f"{wire} {edge} delay")
        if not triple[0] <= triple[1] <= triple[2]:
            raise WeromError(f"{wire} {edge} delay {_triple(triple)} ps is not ordered min <= typ <= max")
        delays[edge] = triple
    slews = {}
    for edge in EDGES:
        pair = _numbers(getattr(entry, f"slew_{edge}"), 2, f"{wire} {edge} slew")
        if pair[0] <= 0:
            raise WeromError(f"{wire} {edge} slew {pair[0]} ps is not positive")
        if pair[0] > pair[1]:
            raise WeromError(f"{wire} {edge} slew min {pair[0]} ps is above max {pair[1]} ps")
        slews[edge] = pair
    return Entry(driver, load, delays["rise"], delays["fall"], slews["rise"], slews["fall"])


def _checked(entries):
    checked = []
    pairs = set()
    loads = set()
    for entry in entries:
        entry = check_entry(entry)
        if (entry.driver, entry.load) in pairs:
            raise WeromError(f"wire {entry.driver} -> {entry.load} has two entries")
        if entry.load in loads:
            raise WeromError(f"load {entry.load} has two entries")
        pairs.add((entry.driver, entry.load))
        loads.add(entry.load)
        checked.append(entry)
    return checked


def _fixed(value, places):
    text = f"{value:.{places}f}".rstrip("0").rstrip(".")
    return "0" if text in ("", "-0") else text


def _triple(values):
    return ":".join(_fixed(value, 4) for value in values)


def _quoted(text, what):
    text = str(text)
    if '"' in text or "\n" in text:
        raise WeromError(f"the SDF {what} {text!r} cannot be written as a quoted string")
    return f'"{text}"'


def _write(path, text):
    # a reader never sees half a file
    path = Path(path)
    partial = path.with_name(path.name + ".partial")
    partial.write_text(text)
    os.replace(partial, path)


# writers

def write_sdf(path, design, entries, corner, header=None):
    """SDF 3.0 with one INTERCONNECT a wire; corner is a Corner or its name, header may hold DATE and VERSION."""
    corner = corner if isinstance(corner, Corner) else find_corner(corner)
    header = dict(header or {})
    unknown = sorted(set(header) - set(HEADER_TEXT))
    if unknown:
        raise WeromError(f"the SDF header takes {' and '.join(HEADER_TEXT)} only, not {', '.join(unknown)}")
    entries = _checked(entries)

    lines = ["(DELAYFILE", ' (SDFVERSION "3.0")', f" (DESIGN {_quoted(design, 'design')})"]
    if "DATE" in header:
        lines.append(f" (DATE {_quoted(header['DATE'], 'date')})")
    lines += [' (VENDOR "werom")', ' (PROGRAM "werom")']
    if "VERSION" in header:
        lines.append(f" (VERSION {_quoted(header['VERSION'], 'version')})")
    voltage, temperature = _fixed(corner.vdd, 4), _fixed(corner.temp, 4)
    lines += [
        " (DIVIDER /)",
        f" (VOLTAGE {voltage}::{voltage})",
        f" (PROCESS {_quoted(corner.name, 'process')})",
        f" (TEMPERATURE {temperature}::{temperature})",
        " (TIMESCALE 1ps)",
        " (CELL",
        f"  (CELLTYPE {_quoted(design, 'design')})",
        "  (INSTANCE)",
        "  (DELAY",
        "   (ABSOLUTE",
    ]
    for entry in entries:
        lines.append(f"    (INTERCONNECT {sdf_name(entry.driver)} {sdf_name(entry.load)} "
                     f"({_triple(entry.rise)}) ({_triple(entry.fall)}))")
    lines += ["   )", "  )", " )", ")"]
    _write(path, "\n".join(lines) + "\n")


def write_transitions(path, entries):
    """OpenSTA's set_assigned_transition for every load, edge, min and max, in ns."""
    lines = ["# werom sink slews in ns, the time unit of our Liberty"]
    for entry in _checked(entries):
        command = "get_pins" if len(split_name(entry.load)[0]) > 1 else "get_ports"
        for edge in EDGES:
            for side, value in zip(("min", "max"), getattr(entry, f"slew_{edge}")):
                lines.append(f"set_assigned_transition -{edge} -{side} {_fixed(value / 1000, 7)} [{command} {{{entry.load}}}]")
    _write(path, "\n".join(lines) + "\n")


# readers

class _Node:
    def __init__(self, line):
        self.line = line
        self.items = []

    @property
    def keyword(self):
        first = self.items[0] if self.items else None
        return first[1] if isinstance(first, tuple) and first[0] == "word" else None


def _tree(text, path):
    stack = [_Node(1)]
    line = 1
    for match in SDF_TOKEN.finditer(text):
        kind = match.lastgroup
        if kind == "bad":
            raise LineError(path, line, f"cannot read {match[0]!r}")
        if kind == "open":
            node = _Node(line)
            stack[-1].items.append(node)
            stack.append(node)
        elif kind == "close":
            if len(stack) == 1:
                raise LineError(path, line, "a ')' closes nothing")
            stack.pop()
        elif kind in ("text", "word"):
            stack[-1].items.append((kind, match[kind], line))
        line += match[0].count("\n")
    if len(stack) != 1:
        raise LineError(path, stack[-1].line, "this '(' is never closed")
    return stack[0]


def _node(item, keyword, path, line):
    if not isinstance(item, _Node) or item.keyword != keyword:
        raise LineError(path, line, f"({keyword} ...) should be here")
    return item


def _single(node, kind, path):
    if len(node.items) != 2 or not isinstance(node.items[1], tuple) or node.items[1][0] != kind:
        raise LineError(path, node.line, f"{node.keyword} takes one {'quoted string' if kind == 'text' else 'value'}")
    return node.items[1][1]


def _value(text, path, line):
    if not NUMBER.match(text):
        raise LineError(path, line, f"{text!r} is not a number")
    value = float(text)
    if not math.isfinite(value):
        raise LineError(path, line, f"{text!r} is not finite")
    return value


def _read_header(nodes, path):
    header = {}
    last = -1
    for node in nodes:
        keyword = node.keyword
        if keyword not in SDF_HEADER:
            raise LineError(path, node.line, f"({keyword} ...) is no SDF header entry")
        if SDF_HEADER.index(keyword) <= last:
            raise LineError(path, node.line, f"{keyword} is out of order or repeated")
        last = SDF_HEADER.index(keyword)
        if keyword == "TIMESCALE":
            header[keyword] = "".join(item[1] for item in node.items[1:] if isinstance(item, tuple))
        elif keyword in ("VOLTAGE", "TEMPERATURE", "DIVIDER"):
            header[keyword] = _single(node, "word", path)
        else:
            header[keyword] = _single(node, "text", path)
    for keyword in ("SDFVERSION", "DESIGN", "DIVIDER", "TIMESCALE"):
        if keyword not in header:
            raise LineError(path, 1, f"the header has no {keyword}")
    if header["SDFVERSION"] != "3.0":
        raise LineError(path, 1, f"SDF version {header['SDFVERSION']} where 3.0 should be")
    if header["DIVIDER"] != "/":
        raise LineError(path, 1, f"divider {header['DIVIDER']} where / should be")
    if not TIMESCALE.match(header["TIMESCALE"]):
        raise LineError(path, 1, f"cannot read the timescale {header['TIMESCALE']}")
    return header


def _sdf_pin(item, path, line):
    if not isinstance(item, tuple) or item[0] != "word":
        raise LineError(path, line, "INTERCONNECT should name two pins")
    try:
        return sta_name(item[1])
    except WeromError as error:
        raise LineError(path, item[2], str(error)) from None


def _read_triple(item, scale, wire, edge, path, line):
    if not isinstance(item, _Node) or len(item.items) != 1 or not isinstance(item.items[0], tuple):
        raise LineError(path, line, f"{wire} should have a (min:typ:max) {edge} delay")
    fields = item.items[0][1].split(":")
    if len(fields) != 3:
        raise LineError(path, item.line, f"{wire} {edge} delay {item.items[0][1]} is not a min:typ:max triple")
    triple = tuple(_value(text, path, item.line) * scale for text in fields)
    if not triple[0] <= triple[1] <= triple[2]:
        raise LineError(path, item.line, f"{wire} {edge} delay {item.items[0][1]} is not ordered min <= typ <= max")
    return triple


def read_sdf(path):
    """An SDF file as werom writes it; delays in ps keyed by (driver, load) in OpenSTA's spelling."""
    path = Path(path)
    root = _tree(path.read_text(errors="replace"), path)
    if len(root.items) != 1:
        raise LineError(path, 1, "the file should hold one (DELAYFILE ...)")
    delayfile = _node(root.items[0], "DELAYFILE", path, 1)
    body = delayfile.items[1:]
    if not all(isinstance(item, _Node) for item in body):
        raise LineError(path, delayfile.line, "DELAYFILE holds a bare word")
    cells = [node for node in body if node.keyword == "CELL"]
    if not cells or body[-len(cells):] != cells:
        raise LineError(path, delayfile.line, "DELAYFILE should end in its CELL entries")
    header = _read_header(body[:-len(cells)], path)
    number, unit = TIMESCALE.match(header["TIMESCALE"]).groups()
    scale = int(number) * TIME_UNITS[unit]

    sdf = Sdf(header["DESIGN"], header)
    for cell in cells:
        if len(cell.items) < 3:
            raise LineError(path, cell.line, "CELL should hold CELLTYPE, INSTANCE and DELAY")
        celltype = _single(_node(cell.items[1], "CELLTYPE", path, cell.line), "text", path)
        if celltype != sdf.design:
            raise LineError(path, cell.line, f"CELLTYPE {celltype} is not the design {sdf.design}")
        instance = _node(cell.items[2], "INSTANCE", path, cell.line)
        if len(instance.items) != 1:
            raise LineError(path, instance.line, "werom's SDF has the design itself as the one INSTANCE")
        for delay in cell.items[3:]:
            delay = _node(delay, "DELAY", path, cell.line)
            for absolute in delay.items[1:]:
                absolute = _node(absolute, "ABSOLUTE", path, delay.line)
                for interconnect in absolute.items[1:]:
                    interconnect = _node(interconnect, "INTERCONNECT", path, absolute.line)
                    _read_interconnect(interconnect, scale, sdf, path)
    return sdf


def _read_interconnect(node, scale, sdf, path):
    if len(node.items) != 5:
        raise LineError(path, node.line, "INTERCONNECT should hold two pins and a rise and a fall delay")
    driver = _sdf_pin(node.items[1], path, node.line)
    load = _sdf_pin(node.items[2], path, node.line)
    wire = f"wire {driver} -> {load}"
    if (driver, load) in sdf.delays:
        raise LineError(path, node.line, f"{wire} has two entries")
    sdf.delays[(driver, load)] = tuple(_read_triple(item, scale, wire, edge, path, node.line)
                                       for item, edge in zip(node.items[3:], EDGES))


def read_transitions(path):
    """{load: {edge: (min, max)}} in ps from a file of write_transitions."""
    path = Path(path)
    found = {}
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        match = TRANSITION.match(line)
        if not match:
            raise LineError(path, number, f"cannot read {line!r}")
        edge, side, value, command, name = match.groups()
        try:
            pin = sta_name(name)
        except WeromError as error:
            raise LineError(path, number, str(error)) from None
        if (command == "ports") != (len(split_name(pin)[0]) == 1):
            raise LineError(path, number, f"{name} should be taken with get_{'pins' if command == 'ports' else 'ports'}")
        slew = _value(value, path, number) * 1000
        if slew <= 0:
            raise LineError(path, number, f"slew {value} ns is not positive")
        sides = found.setdefault(pin, {}).setdefault(edge, {})
        if side in sides:
            raise LineError(path, number, f"{pin} has a second -{edge} -{side}")
        sides[side] = (slew, number)

    slews = {}
    for pin, edges in found.items():
        slews[pin] = {}
        for edge in EDGES:
            sides = edges.get(edge, {})
            for side in ("min", "max"):
                if side not in sides:
                    raise LineError(path, min(line for entry in edges.values() for _, line in entry.values()),
                                    f"{pin} has no -{edge} -{side}")
            if sides["min"][0] > sides["max"][0]:
                raise LineError(path, sides["min"][1], f"{pin} {edge} slew min {_fixed(sides['min'][0], 4)} ps "
                                                       f"is above max {_fixed(sides['max'][0], 4)} ps")
            slews[pin][edge] = (sides["min"][0], sides["max"][0])
    return slews


def read_entries(sdf_path, transitions_path):
    """Entries back from an SDF file and its transitions; every load needs both."""
    sdf = read_sdf(sdf_path)
    slews = read_transitions(transitions_path)
    loads = {load for _, load in sdf.delays}
    stray = sorted(set(slews) - loads)
    if stray:
        raise WeromError(f"{transitions_path}: {', '.join(stray)} loads no wire of {sdf_path}")
    entries = []
    for (driver, load), (rise, fall) in sdf.delays.items():
        if load not in slews:
            raise WeromError(f"{transitions_path}: no slew for load {load} of {sdf_path}")
        entries.append(Entry(driver, load, rise, fall, slews[load]["rise"], slews[load]["fall"]))
    return entries


# read-back through OpenSTA

def parse_annotated_delay(text, source):
    """report_annotated_delay -net -from_in_ports -to_out_ports -report_annotated -report_unannotated, strictly read."""
    counts = {}
    total = None
    lists = {"annotated": [], "unannotated": []}
    section = None
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip():
            continue
        row, arc = REPORT_ROW.match(line), REPORT_ARC.match(line)
        if section is None and REPORT_HEADER.match(line):
            continue
        if section is None and row and REPORT_ROWS[row[1]] not in counts and total is None:
            counts[REPORT_ROWS[row[1]]] = tuple(int(value) for value in row.groups()[1:])
        elif section is None and REPORT_TOTAL.match(line) and total is None:
            total = tuple(int(value) for value in REPORT_TOTAL.match(line).groups())
        elif section is None and line == "Annotated Arcs" and total is not None:
            section = "annotated"
        elif section == "annotated" and line == "Unannotated Arcs":
            section = "unannotated"
        elif section and arc:
            lists[section].append((REPORT_KINDS[arc[1]], sta_name(arc[2]), sta_name(arc[3])))
        else:
            raise WeromError(f"{source}:{number}: cannot read the annotated delay report line {line!r}")

    if section != "unannotated":
        raise WeromError(f"{source}: the annotated delay report ends before both of its lists")
    for kind, (whole, annotated, unannotated) in counts.items():
        if whole != annotated + unannotated:
            raise WeromError(f"{source}: {kind} wires do not add up ({whole} != {annotated} + {unannotated})")
        listed = [sum(1 for arc in lists[name] if arc[0] == kind) for name in ("annotated", "unannotated")]
        if listed != [annotated, unannotated]:
            raise WeromError(f"{source}: the report counts {annotated} annotated and {unannotated} unannotated "
                             f"{kind} wires but lists {listed[0]} and {listed[1]}")
    listed_kinds = {arc[0] for name in lists for arc in lists[name]}
    if listed_kinds - set(counts):
        raise WeromError(f"{source}: the report lists {', '.join(sorted(listed_kinds - set(counts)))} wires it does not count")
    if total != tuple(sum(values[index] for values in counts.values()) for index in range(3)):
        raise WeromError(f"{source}: the total row {total} is not the sum of the rows")
    return Annotation(counts, lists["annotated"], lists["unannotated"])


def read_wires(text, source):
    """{(driver, load): (delays, slews)} from the wire table of the read-back, each {edge: (min, max)} in ps."""
    wires = {}
    for number, line in enumerate(text.splitlines(), start=1):
        fields = line.split("\t")
        if len(fields) != 10:
            raise WeromError(f"{source}:{number}: cannot read the line {line!r}")
        try:
            values = [float(value) for value in fields[2:]]
        except ValueError:
            raise WeromError(f"{source}:{number}: cannot read the line {line!r}") from None
        key = (sta_name(fields[0]), sta_name(fields[1]))
        if key in wires:
            raise WeromError(f"{source}:{number}: wire {key[0]} -> {key[1]} is listed twice")
        delays = {"rise": tuple(values[0:2]), "fall": tuple(values[2:4])}
        slews = {"rise": tuple(values[4:6]), "fall": tuple(values[6:8])}
        wires[key] = (delays, slews)
    return wires


def _input(path, what):
    path = Path(path)
    if not path.is_file():
        raise WeromError(f"no {what} file {path}")
    return path.resolve()


def read_back(verilog, top, liberties, spef, sdf, transitions, folder):
    """OpenSTA reads the design with its SPEF, SDF and transitions; returns the wires as OpenSTA times them.

    A warning or error in OpenSTA's log raises ReadBackError.
    """
    inputs = {
        "VERILOG": _input(verilog, "netlist"),
        "SPEF": _input(spef, "SPEF"),
        "SDF": _input(sdf, "SDF"),
        "TRANSITIONS": _input(transitions, "transitions"),
    }
    liberties = [_input(path, "Liberty") for path in liberties]
    if not liberties:
        raise WeromError("no Liberty to read")

    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    outputs = {"ANNOTATION": folder / "annotated_delay.rpt", "WIRES": folder / "wires.tsv"}
    for output in outputs.values():
        output.unlink(missing_ok=True)
    script = sta.fill(TEMPLATE.read_text(), {
        "LIBERTY_FILES": sta.tcl_list(liberties),
        "TOP": sta.tcl_word(top),
        **{name: sta.tcl_word(path) for name, path in {**inputs, **outputs}.items()},
    })
    log = sta.run(script, folder, "read_sdf")
    problems = sta.problem_lines(log)
    if problems:
        raise ReadBackError(f"{folder / 'read_sdf.log'}: " + "; ".join(problems), problems)

    for output in outputs.values():
        if not output.is_file():
            raise SimulationError(f"sta wrote no {output.name} ({output})")
    annotation = parse_annotated_delay(outputs["ANNOTATION"].read_text(), outputs["ANNOTATION"])
    figures = read_wires(outputs["WIRES"].read_text(), outputs["WIRES"])

    wires = {}
    for annotated, arcs in ((True, annotation.annotated), (False, annotation.unannotated)):
        for kind, driver, load in arcs:
            if (driver, load) not in figures:
                raise SimulationError(f"{outputs['WIRES']}: no figures for wire {driver} -> {load}")
            delays, slews = figures.pop((driver, load))
            wires[(driver, load)] = Wire(driver, load, kind, annotated, delays, slews)
    if figures:
        extra = ", ".join(f"{driver} -> {load}" for driver, load in figures)
        raise SimulationError(f"{outputs['WIRES']}: figures for wires the report does not list: {extra}")
    return ReadBack(wires, annotation, folder)


def same_time(used, given):
    """Whether OpenSTA's figure is the one given, to the precision of its 32-bit floats."""
    return abs(used - given) <= TOLERANCE_PS + TOLERANCE_RELATIVE * abs(given)

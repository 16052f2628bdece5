"""Liberty: a parser for the kit's files and ours, and the writer of our NLDM library.

The library model holds werom's internal units (ps, fF, fJ and mW); the header units convert them when a file is read or written.
"""

import re
from dataclasses import dataclass, field
from pathlib import Path

from werom.characterise.cells import read_when, sdf_cond_text, when_text
from werom.characterise.grid import bilinear
from werom.errors import WeromError

TOKEN = re.compile(r'"(?:[^"\\]|\\.)*"|[(){}:;,]|[^\s(){}:;,"]+')
TIMING_TABLES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
ENERGY_TABLES = ("rise_power", "fall_power")

# our header units, as the kit's
TIME_UNIT = "1ns"
VOLTAGE_UNIT = "1V"
CURRENT_UNIT = "1uA"
RESISTANCE_UNIT = "1kohm"
LEAKAGE_UNIT = "1pW"
CAPACITANCE_UNIT = (1, "pf")

TIME_SCALES = {"1ps": 1.0, "10ps": 10.0, "100ps": 100.0, "1ns": 1e3}
CAPACITANCE_SCALES = {"ff": 1.0, "pf": 1e3}
LEAKAGE_SCALES = {"1mw": 1.0, "1uw": 1e-3, "1nw": 1e-6, "1pw": 1e-9, "1fw": 1e-12}


class LibertyError(WeromError):
    """A Liberty file that cannot be read, with file name and line number."""


@dataclass
class Group:
    kind: str
    args: list
    attributes: dict = field(default_factory=dict)
    complex: list = field(default_factory=list)
    groups: list = field(default_factory=list)
    line: int = 0

    @property
    def name(self):
        return self.args[0] if self.args else ""

    def all(self, kind):
        return [group for group in self.groups if group.kind == kind]

    def first(self, kind, name=None):
        for group in self.groups:
            if group.kind == kind and (name is None or group.name == name):
                return group
        return None

    def complex_args(self, name):
        return [args for key, args in self.complex if key == name]


def _unquote(text):
    return text[1:-1] if len(text) >= 2 and text[0] == '"' and text[-1] == '"' else text


def parse(text, source="<liberty>"):
    """The top-level groups of a Liberty text."""
    text = re.sub(r"/\*.*?\*/", lambda match: "\n" * match[0].count("\n"), text, flags=re.S)
    text = re.sub(r"\\\r?\n", " ", text)
    tokens, lines = [], []
    line, last = 1, 0
    for match in TOKEN.finditer(text):
        line += text.count("\n", last, match.start())
        last = match.start()
        tokens.append(match[0])
        lines.append(line)
    position = 0

    def fail(message, at=None):
        at = min(position if at is None else at, len(lines) - 1)
        where = lines[at] if lines else 1
        raise LibertyError(f"{source}:{where}: {message}")

    def take(expected=None):
        nonlocal position
        if position >= len(tokens):
            fail("unexpected end of file" + (f", expected {expected!r}" if expected else ""), len(tokens) - 1)
        token = tokens[position]
        if expected is not None and token != expected:
            fail(f"expected {expected!r}, found {token!r}")
        position += 1
        return token

    def peek():
        return tokens[position] if position < len(tokens) else None

    def statements(group, closing):
        while True:
            token = peek()
            if token is None:
                if closing:
                    fail(f"group {group.kind} is not closed", len(tokens) - 1)
                return
            if token == "}":
                if not closing:
                    fail("unmatched '}'")
                take()
                return
            if token == ";":
                take()
                continue
            if token in "(){}:,":
                fail(f"unexpected {token!r}")
            start = position
            name = take()
            following = take()
            if following == ":":
                words = []
                while peek() not in (";", "}", None):
                    if peek() in "(){}:,":
                        fail(f"unexpected {peek()!r} in the value of {name}")
                    words.append(take())
                if not words:
                    fail(f"{name} has no value")
                if peek() == ";":
                    take()
                group.attributes[name] = _unquote(" ".join(words))
            elif following == "(":
                args, current = [], []
                while peek() != ")":
                    token = take()
                    if token == ",":
                        args.append(" ".join(current))
                        current = []
                    elif token in "(){};:":
                        fail(f"unexpected {token!r} in the arguments of {name}")
                    else:
                        current.append(_unquote(token))
                take(")")
                if current or args:
                    args.append(" ".join(current))
                if peek() == "{":
                    take()
                    child = Group(name, args, line=lines[start])
                    statements(child, True)
                    group.groups.append(child)
                else:
                    if peek() == ";":
                        take()
                    group.complex.append((name, args))
            else:
                fail(f"expected ':' or '(' after {name}, found {following!r}")

    root = Group("", [])
    statements(root, False)
    return root.groups


def numbers(text, source="<liberty>", what="list"):
    try:
        return [float(word) for word in re.split(r"[\s,]+", text.strip()) if word]
    except ValueError:
        raise LibertyError(f"{source}: {what} holds a value that is not a number: {text[:80]!r}") from None


# our library

@dataclass
class Table:
    """index_1 is the input transition (ps), index_2 the output load (fF), values[i][j] in ps or fJ."""

    index_1: list
    index_2: list
    values: list

    def at(self, transition, load):
        return bilinear(self.index_1, self.index_2, self.values, transition, load)


@dataclass
class Arc:
    """A timing group and its internal power; when holds (pin, level) pairs of its side state, or nothing."""

    related: str
    pin: str
    sense: str
    tables: dict = field(default_factory=dict)
    energy: dict = field(default_factory=dict)
    when: tuple = ()

    @property
    def label(self):
        return f"{self.related}->{self.pin}" + (f" when {when_text(dict(self.when))}" if self.when else "")


@dataclass
class Pin:
    name: str
    direction: str
    function: str = ""
    rise_capacitance: float = 0.0
    fall_capacitance: float = 0.0
    max_transition: float = 0.0
    max_capacitance: float = 0.0
    rise_capacitance_range: tuple = ()
    fall_capacitance_range: tuple = ()

    @property
    def capacitance(self):
        return (self.rise_capacitance + self.fall_capacitance) / 2


@dataclass
class Cell:
    name: str
    area: float
    pins: list
    arcs: list = field(default_factory=list)
    leakage: list = field(default_factory=list)

    @property
    def cell_leakage(self):
        return sum(value for _, value in self.leakage) / len(self.leakage) if self.leakage else 0.0

    def pin(self, name):
        return next(pin for pin in self.pins if pin.name == name)


@dataclass
class Thresholds:
    """Percent of the swing, as Liberty states them."""

    input_rise: float = 50.0
    input_fall: float = 50.0
    output_rise: float = 50.0
    output_fall: float = 50.0
    lower_rise: float = 20.0
    upper_rise: float = 80.0
    lower_fall: float = 20.0
    upper_fall: float = 80.0
    derate: float = 1.0

    ATTRIBUTES = {
        "input_rise": "input_threshold_pct_rise", "input_fall": "input_threshold_pct_fall",
        "output_rise": "output_threshold_pct_rise", "output_fall": "output_threshold_pct_fall",
        "lower_rise": "slew_lower_threshold_pct_rise", "upper_rise": "slew_upper_threshold_pct_rise",
        "lower_fall": "slew_lower_threshold_pct_fall", "upper_fall": "slew_upper_threshold_pct_fall",
        "derate": "slew_derate_from_library",
    }

    @classmethod
    def from_group(cls, library, source):
        found = {}
        for key, attribute in cls.ATTRIBUTES.items():
            if attribute in library.attributes:
                found[key] = _number(library, attribute, source)
        return cls(**found)


@dataclass
class Library:
    name: str
    process: float
    voltage: float
    temperature: float
    thresholds: Thresholds
    cells: list
    comment: str = ""

    def cell(self, name):
        return next(cell for cell in self.cells if cell.name == name)


def _number(group, attribute, source):
    text = group.attributes.get(attribute)
    if text is None:
        raise LibertyError(f"{source}:{group.line}: {group.kind} {group.name} has no {attribute}")
    try:
        return float(text)
    except ValueError:
        raise LibertyError(f"{source}:{group.line}: {attribute} of {group.kind} {group.name} is {text!r}, not a number") from None


def _format(value):
    return f"{value:.6g}"


def _index(values):
    return '("' + ", ".join(_format(value) for value in values) + '")'


def _shape(table):
    return len(table.index_1), len(table.index_2)


def write(library, path, header):
    """Write the library; header is the first line, a comment."""
    time_scale = TIME_SCALES[TIME_UNIT]
    load_scale = CAPACITANCE_SCALES[CAPACITANCE_UNIT[1]] * CAPACITANCE_UNIT[0]
    energy_scale = load_scale
    leakage_scale = LEAKAGE_SCALES[LEAKAGE_UNIT.lower()]

    def table_lines(kind, template, table, scale, indent):
        pad = " " * indent
        rows = [", ".join(_format(value / scale) for value in row) for row in table.values]
        lines = [f"{pad}{kind} ({template}) {{",
                 f"{pad}  index_1 {_index([value / time_scale for value in table.index_1])};",
                 f"{pad}  index_2 {_index([value / load_scale for value in table.index_2])};",
                 f"{pad}  values ( \\"]
        lines += [f'{pad}    "{row}"' + (", \\" if at < len(rows) - 1 else " \\") for at, row in enumerate(rows)]
        lines.append(f"{pad}  );")
        lines.append(f"{pad}}}")
        return lines

    delay_shapes, energy_shapes = {}, {}
    for cell in library.cells:
        for arc in cell.arcs:
            for table in arc.tables.values():
                delay_shapes.setdefault(_shape(table), table)
            for table in arc.energy.values():
                energy_shapes.setdefault(_shape(table), table)

    t = library.thresholds
    out = [f"/* {header} */", f"library ({library.name}) {{"]
    if library.comment:
        out.append(f'  comment : "{library.comment}";')
    out += [
        "  delay_model : table_lookup;",
        f'  time_unit : "{TIME_UNIT}";',
        f'  voltage_unit : "{VOLTAGE_UNIT}";',
        f'  current_unit : "{CURRENT_UNIT}";',
        f'  pulling_resistance_unit : "{RESISTANCE_UNIT}";',
        f'  leakage_power_unit : "{LEAKAGE_UNIT}";',
        f"  capacitive_load_unit ({CAPACITANCE_UNIT[0]},{CAPACITANCE_UNIT[1]});",
        f"  nom_process : {_format(library.process)};",
        f"  nom_temperature : {_format(library.temperature)};",
        f"  nom_voltage : {_format(library.voltage)};",
        f"  operating_conditions ({library.name}) {{",
        f"    process : {_format(library.process)};",
        f"    temperature : {_format(library.temperature)};",
        f"    voltage : {_format(library.voltage)};",
        "  }",
        f"  default_operating_conditions : {library.name};",
        f"  voltage_map (VDD, {_format(library.voltage)});",
        "  voltage_map (VSS, 0);",
    ]
    for key, attribute in Thresholds.ATTRIBUTES.items():
        out.append(f"  {attribute} : {_format(getattr(t, key))};")
    for (rows, columns), table in sorted(delay_shapes.items()):
        out += [f"  lu_table_template (delay_{rows}x{columns}) {{",
                "    variable_1 : input_net_transition;",
                "    variable_2 : total_output_net_capacitance;",
                f"    index_1 {_index([value / time_scale for value in table.index_1])};",
                f"    index_2 {_index([value / load_scale for value in table.index_2])};",
                "  }"]
    for (rows, columns), table in sorted(energy_shapes.items()):
        out += [f"  power_lut_template (energy_{rows}x{columns}) {{",
                "    variable_1 : input_transition_time;",
                "    variable_2 : total_output_net_capacitance;",
                f"    index_1 {_index([value / time_scale for value in table.index_1])};",
                f"    index_2 {_index([value / load_scale for value in table.index_2])};",
                "  }"]

    for cell in library.cells:
        out += [f"  cell ({cell.name}) {{", f"    area : {_format(cell.area)};"]
        if cell.leakage:
            out.append(f"    cell_leakage_power : {_format(cell.cell_leakage / leakage_scale)};")
        for when, value in cell.leakage:
            out += ["    leakage_power () {", *([f'      when : "{when}";'] if when else []), f"      value : {_format(value / leakage_scale)};",
                    "      related_pg_pin : VDD;", "    }"]
        out += ["    pg_pin (VDD) {", "      voltage_name : VDD;", "      pg_type : primary_power;", "    }",
                "    pg_pin (VSS) {", "      voltage_name : VSS;", "      pg_type : primary_ground;", "    }"]
        for pin in cell.pins:
            out += [f"    pin ({pin.name}) {{", f"      direction : {pin.direction};",
                    "      related_power_pin : VDD;", "      related_ground_pin : VSS;"]
            if pin.direction == "input":
                out += [f"      capacitance : {_format(pin.capacitance / load_scale)};",
                        f"      rise_capacitance : {_format(pin.rise_capacitance / load_scale)};",
                        f"      fall_capacitance : {_format(pin.fall_capacitance / load_scale)};"]
                for kind in ("rise_capacitance_range", "fall_capacitance_range"):
                    if getattr(pin, kind):
                        low, high = getattr(pin, kind)
                        out.append(f"      {kind} ({_format(low / load_scale)}, {_format(high / load_scale)});")
                if pin.max_transition:
                    out.append(f"      max_transition : {_format(pin.max_transition / time_scale)};")
            else:
                out.append(f'      function : "{pin.function}";')
                if pin.max_capacitance:
                    out.append(f"      max_capacitance : {_format(pin.max_capacitance / load_scale)};")
                for arc in (arc for arc in cell.arcs if arc.pin == pin.name):
                    out += ["      timing () {", f'        related_pin : "{arc.related}";',
                            f"        timing_sense : {arc.sense};", "        timing_type : combinational;"]
                    if arc.when:
                        out += [f'        when : "{when_text(dict(arc.when))}";',
                                f'        sdf_cond : "{sdf_cond_text(dict(arc.when))}";']
                    for kind in TIMING_TABLES:
                        if kind in arc.tables:
                            rows, columns = _shape(arc.tables[kind])
                            out += table_lines(kind, f"delay_{rows}x{columns}", arc.tables[kind], time_scale, 8)
                    out.append("      }")
                    if arc.energy:
                        out += ["      internal_power () {", f'        related_pin : "{arc.related}";', "        related_pg_pin : VDD;"]
                        if arc.when:
                            out.append(f'        when : "{when_text(dict(arc.when))}";')
                        for kind in ENERGY_TABLES:
                            if kind in arc.energy:
                                rows, columns = _shape(arc.energy[kind])
                                out += table_lines(kind, f"energy_{rows}x{columns}", arc.energy[kind], energy_scale, 8)
                        out.append("      }")
            out.append("    }")
        out.append("  }")
    out.append("}")
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(out) + "\n")


def header_units(library, source):
    def unit(attribute, scales):
        text = library.attributes.get(attribute, "").replace(" ", "").lower()
        if text not in scales:
            raise LibertyError(f"{source}:{library.line}: {attribute} {text!r} is not one werom reads")
        return scales[text]

    time = unit("time_unit", {key.lower(): value for key, value in TIME_SCALES.items()})
    leakage = unit("leakage_power_unit", LEAKAGE_SCALES)
    loads = library.complex_args("capacitive_load_unit")
    if len(loads) != 1 or len(loads[0]) != 2 or loads[0][1].lower() not in CAPACITANCE_SCALES:
        raise LibertyError(f"{source}:{library.line}: capacitive_load_unit is missing or not one werom reads")
    try:
        load = float(loads[0][0]) * CAPACITANCE_SCALES[loads[0][1].lower()]
    except ValueError:
        raise LibertyError(f"{source}:{library.line}: capacitive_load_unit {loads[0]} is not a number") from None
    return time, load, leakage


def _scaled(value, scale):
    """value * scale without the binary noise that 0.0186 * 1000 picks up."""
    return float(f"{value * scale:.12g}")


def read_table(group, source, time, load, scale):
    index_1 = group.complex_args("index_1")
    index_2 = group.complex_args("index_2")
    values = group.complex_args("values")
    if len(index_1) != 1 or len(index_2) != 1 or len(values) != 1:
        raise LibertyError(f"{source}:{group.line}: table {group.kind} needs one index_1, index_2 and values")
    first = [_scaled(value, time) for value in numbers(",".join(index_1[0]), source, "index_1")]
    second = [_scaled(value, load) for value in numbers(",".join(index_2[0]), source, "index_2")]
    rows = [[_scaled(value, scale) for value in numbers(row, source, "values")] for row in values[0]]
    if len(rows) != len(first) or any(len(row) != len(second) for row in rows):
        raise LibertyError(f"{source}:{group.line}: table {group.kind} is {len(rows)} rows for {len(first)}x{len(second)} indices")
    for index, what in ((first, "index_1"), (second, "index_2")):
        if any(b <= a for a, b in zip(index, index[1:])):
            raise LibertyError(f"{source}:{group.line}: {what} of {group.kind} does not rise")
    return Table(first, second, rows)


def read(path):
    """Our library from a file that werom wrote (or one of the same subset)."""
    path = Path(path)
    if not path.is_file():
        raise LibertyError(f"{path}: no such file")
    source = str(path)
    groups = parse(path.read_text(errors="replace"), source)
    libraries = [group for group in groups if group.kind == "library"]
    if len(libraries) != 1:
        raise LibertyError(f"{source}: expected one library group, found {len(libraries)}")
    group = libraries[0]
    time, load, leakage = header_units(group, source)
    library = Library(group.name, _number(group, "nom_process", source), _number(group, "nom_voltage", source),
                      _number(group, "nom_temperature", source), Thresholds.from_group(group, source), [],
                      group.attributes.get("comment", ""))
    for cell_group in group.all("cell"):
        cell = Cell(cell_group.name, _number(cell_group, "area", source), [])
        inputs = [pin.name for pin in cell_group.all("pin") if pin.attributes.get("direction") == "input"]
        for leak in cell_group.all("leakage_power"):
            cell.leakage.append((leak.attributes.get("when", ""), _number(leak, "value", source) * leakage))
        for pin_group in cell_group.all("pin"):
            direction = pin_group.attributes.get("direction", "")
            if direction not in ("input", "output"):
                raise LibertyError(f"{source}:{pin_group.line}: pin {pin_group.name} has direction {direction!r}")
            pin = Pin(pin_group.name, direction, pin_group.attributes.get("function", ""))
            if direction == "input":
                pin.rise_capacitance = _number(pin_group, "rise_capacitance", source) * load
                pin.fall_capacitance = _number(pin_group, "fall_capacitance", source) * load
                for kind in ("rise_capacitance_range", "fall_capacitance_range"):
                    found = pin_group.complex_args(kind)
                    if not found:
                        continue
                    values = numbers(",".join(found[0]), source, kind) if len(found) == 1 else []
                    if len(values) != 2 or values[0] > values[1]:
                        raise LibertyError(f"{source}:{pin_group.line}: {kind} of pin {pin_group.name} needs a least and a largest value")
                    setattr(pin, kind, (values[0] * load, values[1] * load))
                if "max_transition" in pin_group.attributes:
                    pin.max_transition = _number(pin_group, "max_transition", source) * time
            elif "max_capacitance" in pin_group.attributes:
                pin.max_capacitance = _number(pin_group, "max_capacitance", source) * load
            cell.pins.append(pin)
            for timing in pin_group.all("timing"):
                if "related_pin" not in timing.attributes or "timing_sense" not in timing.attributes:
                    raise LibertyError(f"{source}:{timing.line}: timing of pin {pin.name} needs related_pin and timing_sense")
                arc = Arc(timing.attributes["related_pin"], pin.name, timing.attributes["timing_sense"])
                if "when" in timing.attributes:
                    arc.when = read_when(timing.attributes["when"], inputs, f"{source}:{timing.line}")
                    if sdf_cond_text(dict(arc.when)) != timing.attributes.get("sdf_cond"):
                        raise LibertyError(f"{source}:{timing.line}: sdf_cond of pin {pin.name} when {timing.attributes['when']!r} "
                                           f"is {timing.attributes.get('sdf_cond')!r}, not {sdf_cond_text(dict(arc.when))!r}")
                if any((other.related, other.pin, other.when) == (arc.related, arc.pin, arc.when) for other in cell.arcs):
                    raise LibertyError(f"{source}:{timing.line}: a second timing group of {arc.label} in {cell.name}")
                for kind in TIMING_TABLES:
                    table = timing.first(kind)
                    if table is not None:
                        arc.tables[kind] = read_table(table, source, time, load, time)
                if not arc.tables:
                    raise LibertyError(f"{source}:{timing.line}: timing of pin {pin.name} has no table")
                cell.arcs.append(arc)
            for power in pin_group.all("internal_power"):
                related = power.attributes.get("related_pin")
                when = read_when(power.attributes["when"], inputs, f"{source}:{power.line}") if "when" in power.attributes else ()
                arc = next((arc for arc in cell.arcs if arc.pin == pin.name and arc.related == related and arc.when == when), None)
                if arc is None:
                    raise LibertyError(f"{source}:{power.line}: internal_power of pin {pin.name} names no timed related_pin and when")
                for kind in ENERGY_TABLES:
                    table = power.first(kind)
                    if table is not None:
                        arc.energy[kind] = read_table(table, source, time, load, load)
        library.cells.append(cell)
    if not library.cells:
        raise LibertyError(f"{source}: the library holds no cell")
    return library

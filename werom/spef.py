"""SPEF reader (IEEE 1481) for the nets that werom reduces."""

import gc
import math
import operator
import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from werom import units
from werom.circuit import Capacitor, Circuit, Inductor, Resistor
from werom.errors import SpefError, WeromError

# header units, as factors to kOhm, fF, nH and ps
UNITS = {
    "*T_UNIT": ("time", {"NS": units.NS, "PS": units.PS}),
    "*C_UNIT": ("capacitance", {"PF": units.PF, "FF": units.FF}),
    "*R_UNIT": ("resistance", {"OHM": units.OHM, "KOHM": units.KOHM}),
    "*L_UNIT": (
        "inductance",
        {
            "HENRY": units.HENRY,
            "MH": units.HENRY * 1e-3,
            "UH": units.HENRY * 1e-6,
            "NH": units.NH,
            "PH": units.NH * 1e-3,
        },
    ),
}

TEXT_KEYWORDS = {"*SPEF", "*DESIGN", "*DATE", "*VENDOR", "*PROGRAM", "*VERSION"}
CHARACTER_KEYWORDS = {"*DIVIDER", "*DELIMITER"}
HEADER_KEYWORDS = (
    TEXT_KEYWORDS | CHARACTER_KEYWORDS | {"*DESIGN_FLOW", "*BUS_DELIMITER"} | set(UNITS)
)

# legal SPEF that we do not read
UNSUPPORTED = {
    "*POWER_NETS", "*GROUND_NETS", "*DEFINE", "*PDEFINE", "*VARIATION_PARAMETERS",
    "*R_NET", "*D_PNET", "*R_PNET",
}

ELEMENT_SECTIONS = {"*CAP": "capacitors", "*RES": "resistors", "*INDUC": "inductors"}
QUANTITIES = {"*CAP": "capacitance", "*RES": "resistance", "*INDUC": "inductance"}
DIRECTIONS = {"I", "O", "B"}

TOTAL_CAP_TOLERANCE = 1e-3

TOKEN = re.compile(
    r'(?P<quoted>"[^"]*")|(?P<comment>//.*)|(?P<word>(?:[^\s"/]|/(?!/))+)|(?P<bad>\S)'
)
NUMBER = re.compile(r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?")
NUMERALS = re.compile(r"[0-9eE.+-]*")
# tab and the line end are the only control characters a file may hold
CONTROL = re.compile(r"[\x00-\x08\x0b-\x1f\x7f-\x9f]")
NAME_REFERENCE = re.compile(r"\*(\d+)(.*)")
KEYWORD = re.compile(r"\*[A-Z_]+")
KEYWORD_LINE = re.compile(r"\n[ \t]*\*")


@dataclass
class Pin:
    """A *CONN entry: a port (kind P) or an instance pin (kind I)."""

    name: str
    kind: str
    direction: str
    line: int
    coordinates: tuple[float, float] | None = None
    load: float | None = None
    cell: str | None = None


@dataclass
class Element:
    """A *CAP, *RES or *INDUC entry, value in internal units.

    node2 is None for a grounded capacitor. For a coupling capacitor node1 is
    on this net and node2 is on the other net (coupled is True).
    """

    name: str
    node1: str
    node2: str | None
    value: float
    line: int
    coupled: bool = False


@dataclass
class Net:
    name: str
    total_capacitance: float
    line: int
    pins: list[Pin] = field(default_factory=list)
    capacitors: list[Element] = field(default_factory=list)
    resistors: list[Element] = field(default_factory=list)
    inductors: list[Element] = field(default_factory=list)
    driver: Pin | None = None

    @property
    def sinks(self):
        return [pin for pin in self.pins if pin is not self.driver]

    def is_lumped(self):
        return not self.resistors and not self.inductors


@dataclass
class Spef:
    path: str
    header: dict
    units: dict
    name_map: dict[int, str]
    ports: dict[str, str]
    nets: dict[str, Net]

    @property
    def net_count(self):
        """Nets read. A file cut just after an *END still reads, so callers print this."""
        return len(self.nets)

    def net(self, name):
        if name not in self.nets:
            raise WeromError(f"{self.path}: no net {name}")
        return self.nets[name]

    def net_names(self):
        return list(self.nets)

    def circuit(self, net_name, pin_caps=None):
        """The net as a Circuit, coupling capacitors grounded at the far end.

        pin_caps gives receiver capacitance in fF by pin name (u1:A) or by
        cell and pin (sg13g2_inv_1/A, with the cell from *D). Returns the
        circuit and the sinks that got none, which have 0 fF.
        """
        net = self.net(net_name)
        pin_caps = pin_caps or {}

        capacitors = []
        for element in net.capacitors:
            node2 = None if element.coupled else element.node2
            capacitors.append(Capacitor(f"C{element.name}", element.node1, node2, element.value))

        missing = []
        for sink in net.sinks:
            value = self.pin_cap(sink, pin_caps)
            if value is None:
                missing.append(sink.name)
                continue
            if not math.isfinite(value) or value < 0:
                raise WeromError(f"pin capacitance of {sink.name} is {value} fF")
            capacitors.append(Capacitor(f"Cpin:{sink.name}", sink.name, None, value))

        circuit = Circuit(
            name=net.name,
            driver=net.driver.name,
            sinks=[sink.name for sink in net.sinks],
            resistors=[
                Resistor(f"R{element.name}", element.node1, element.node2, element.value)
                for element in net.resistors
            ],
            capacitors=capacitors,
            inductors=[
                Inductor(f"L{element.name}", element.node1, element.node2, element.value)
                for element in net.inductors
            ],
        )
        return circuit, missing

    def pin_cap(self, pin, pin_caps):
        if pin.name in pin_caps:
            return float(pin_caps[pin.name])
        if pin.kind == "I" and pin.cell is not None:
            delimiter = self.header["*DELIMITER"]
            key = f"{pin.cell}/{pin.name.rpartition(delimiter)[2]}"
            if key in pin_caps:
                return float(pin_caps[key])
        return None


def read_spef(path):
    """Read a SPEF file, or raise SpefError with the file and line at fault.

    SPEF has no end marker, so a file cut just after the *END of a net reads
    as a shorter file without the nets that followed. Spef.net_count gives
    the nets read, for the caller to print. *P pins must be listed in *PORTS
    when the file has that section, and are taken as they stand when it has
    none.
    """
    return _read(path, bulk=True)


def _read(path, bulk):
    path = str(path)
    try:
        data = Path(path).read_bytes()
    except OSError as error:
        raise WeromError(f"{path}: cannot read: {error.strerror}") from None

    # Every element is a new object that holds no cycle, and on a net of 1e5 nodes the
    # collector's passes over them took as long as the parse, so it is held off meanwhile.
    collecting = gc.isenabled()
    gc.disable()
    try:
        return _Reader(path, bulk).read(decode(path, data))
    finally:
        if collecting:
            gc.enable()


def decode(path, data):
    """The text of the file with every line ending as LF, as bytes.splitlines splits it."""
    try:
        text = data.decode("utf-8")
    except UnicodeDecodeError as error:
        line = len((data[: error.start] + b"x").splitlines())
        raise SpefError(path, line, "not UTF-8 text") from None

    if "\r" in text:
        text = text.replace("\r\n", "\n").replace("\r", "\n")
    control = CONTROL.search(text)
    if control:
        line = text.count("\n", 0, control.start()) + 1
        raise SpefError(path, line, f"control character U+{ord(control.group()):04X}")
    return text


def split_line(text):
    """Tokens of one line, or None if a stray quote leaves it unreadable."""
    tokens = []
    for match in TOKEN.finditer(text):
        if match.group("comment"):
            break
        if match.group("bad"):
            return None
        tokens.append(match.group("quoted") or match.group("word"))
    return tokens


class _Reader:
    def __init__(self, path, bulk=True):
        self.path = path
        self.bulk = bulk
        self.header = {}
        self.units = {}
        self.name_map = {}
        self.ports = {}
        self.has_ports = False
        self.nets = {}
        self.state = "start"
        self.net = None
        self.delimiter = None
        self.sections = set()
        self.element_ids = set()
        self.pin_names = set()
        self.expanded = {}
        self.line = 0

    def error(self, message, line=None):
        return SpefError(self.path, self.line if line is None else line, message)

    def read(self, text):
        position = 0
        number = 0
        while position < len(text):
            if self.bulk and self.state in ELEMENT_SECTIONS:
                keyword = KEYWORD_LINE.search(text, position - 1)
                stop = keyword.start() + 1 if keyword else len(text)
                if stop > position:
                    chunk = text[position:stop]
                    count = chunk.count("\n")
                    if not chunk.endswith("\n"):
                        count += 1

                    # the line path finds the line of whatever the bulk path refused
                    if not self.read_elements(chunk, number + 1):
                        for offset, line in enumerate(chunk.split("\n")[:count], 1):
                            self.read_line(number + offset, line)
                    number += count
                    self.line = number
                    position = stop
                    continue

            end = text.find("\n", position)
            if end < 0:
                end = len(text)
            number += 1
            self.read_line(number, text[position:end])
            position = end + 1
        return self.finish()

    # line dispatch

    def read_line(self, number, text):
        self.line = number
        tokens = split_line(text)
        if tokens is None:
            raise self.error(f"cannot parse line: {text.strip()}")
        if not tokens:
            return

        head = tokens[0]
        if self.state == "start" and head != "*SPEF":
            raise self.error("file does not start with *SPEF")

        if self.state == "conn" and head in ("*P", "*I"):
            self.read_conn(tokens)
        elif KEYWORD.fullmatch(head):
            self.read_keyword(head, tokens)
        elif self.state == "name_map":
            self.read_name(tokens)
        elif self.state == "ports":
            self.read_port(tokens)
        elif self.state in ELEMENT_SECTIONS:
            self.read_element(tokens)
        else:
            raise self.error(f"cannot parse line: {text.strip()}")

    def read_keyword(self, keyword, tokens):
        if keyword in HEADER_KEYWORDS:
            if self.state not in ("start", "header"):
                raise self.error(f"{keyword} after the header")
            self.read_header(keyword, tokens)
            self.state = "header"
            return

        if keyword in UNSUPPORTED:
            raise self.error(f"{keyword} is not supported")
        if keyword in ("*NAME_MAP", "*PORTS"):
            self.read_section_start(keyword, tokens)
        elif keyword == "*D_NET":
            self.read_net_start(tokens)
        elif keyword in ("*CONN", "*CAP", "*RES", "*INDUC"):
            self.read_net_section(keyword, tokens)
        elif keyword == "*END":
            self.read_net_end(tokens)
        else:
            raise self.error(f"unknown keyword {keyword}")

    # header

    def read_header(self, keyword, tokens):
        if keyword in self.header:
            raise self.error(f"second {keyword}")
        arguments = tokens[1:]

        if keyword in UNITS:
            quantity, factors = UNITS[keyword]
            if len(arguments) != 2:
                raise self.error(f"cannot parse {keyword}")
            multiplier = self.number(arguments[0])
            unit = arguments[1].upper()
            factor = multiplier * factors.get(unit, 0.0)
            if not 0 < factor < math.inf:
                raise self.error(f"cannot convert unit {arguments[0]} {arguments[1]}")
            self.units[quantity] = factor
            self.header[keyword] = f"{arguments[0]} {arguments[1]}"
        elif keyword in TEXT_KEYWORDS:
            if len(arguments) != 1 or not arguments[0].startswith('"'):
                raise self.error(f"{keyword} needs one quoted string")
            self.header[keyword] = arguments[0].strip('"')
        elif keyword == "*DESIGN_FLOW":
            if not arguments or not all(argument.startswith('"') for argument in arguments):
                raise self.error("*DESIGN_FLOW needs quoted strings")
            self.header[keyword] = [argument.strip('"') for argument in arguments]
        elif keyword in CHARACTER_KEYWORDS:
            if len(arguments) != 1 or len(arguments[0]) != 1:
                raise self.error(f"{keyword} needs one character")
            self.header[keyword] = arguments[0]
        else:
            if len(arguments) not in (1, 2):
                raise self.error("cannot parse *BUS_DELIMITER")
            self.header[keyword] = "".join(arguments)

    def close_header(self):
        if self.state != "header":
            return
        for keyword in ("*DIVIDER", "*DELIMITER", *UNITS):
            if keyword not in self.header:
                raise self.error(f"header has no {keyword}")
        self.delimiter = self.header["*DELIMITER"]

    # name map and ports

    def read_section_start(self, keyword, tokens):
        if len(tokens) != 1:
            raise self.error(f"cannot parse {keyword} line")
        allowed = ("header",) if keyword == "*NAME_MAP" else ("header", "name_map")
        if self.state not in allowed:
            raise self.error(f"{keyword} out of place")
        self.close_header()
        self.state = "name_map" if keyword == "*NAME_MAP" else "ports"
        if keyword == "*PORTS":
            self.has_ports = True

    def read_name(self, tokens):
        match = NAME_REFERENCE.fullmatch(tokens[0])
        if len(tokens) != 2 or not match or match.group(2):
            raise self.error("cannot parse *NAME_MAP entry")
        index = int(match.group(1))
        if index in self.name_map:
            raise self.error(f"*{index} mapped twice")
        self.name_map[index] = tokens[1]

    def read_port(self, tokens):
        if len(tokens) < 2 or tokens[1] not in DIRECTIONS:
            raise self.error("cannot parse *PORTS entry")
        name = self.expand(tokens[0])
        if name in self.ports:
            raise self.error(f"port {name} listed twice")
        self.read_attributes(tokens[2:])
        self.ports[name] = tokens[1]

    def expand(self, token):
        name = self.lookup(token)
        if name is not None:
            return name
        match = NAME_REFERENCE.fullmatch(token)
        if not match:
            raise self.error(f"cannot parse name {token}")
        raise self.error(f"*{int(match.group(1))} is not in *NAME_MAP")

    def lookup(self, token):
        """The name that token stands for, or None if it cannot be expanded."""
        if not token.startswith("*"):
            return token
        match = NAME_REFERENCE.fullmatch(token)
        if not match:
            return None
        name = self.name_map.get(int(match.group(1)))
        return None if name is None else name + match.group(2)

    # nets

    def read_net_start(self, tokens):
        if self.net is not None:
            raise self.error(f"*D_NET inside net {self.net.name}, *END missing")
        if self.state == "start":
            raise self.error("*D_NET before the header")
        self.close_header()
        if len(tokens) != 3:
            raise self.error("cannot parse *D_NET line")

        name = self.expand(tokens[1])
        if name in self.nets:
            raise self.error(f"second *D_NET {name}")
        total = self.number(tokens[2], "capacitance")
        self.net = Net(name, total, self.line)
        self.state = "net"
        self.sections = set()
        self.element_ids = set()
        self.pin_names = set()

    def read_net_section(self, keyword, tokens):
        if self.net is None:
            raise self.error(f"{keyword} outside a *D_NET")
        if len(tokens) != 1:
            raise self.error(f"cannot parse {keyword} line")
        if keyword in self.sections:
            raise self.error(f"second {keyword} in net {self.net.name}")
        if keyword != "*CONN" and "*CONN" not in self.sections:
            raise self.error(f"{keyword} before *CONN in net {self.net.name}")
        self.sections.add(keyword)
        self.state = "conn" if keyword == "*CONN" else keyword
        self.element_ids = set()

    def read_conn(self, tokens):
        if len(tokens) < 3 or tokens[2] not in DIRECTIONS:
            raise self.error("cannot parse *CONN entry")
        name = self.expand(tokens[1])
        if name in self.pin_names:
            raise self.error(f"pin {name} listed twice")
        if tokens[0] == "*P" and self.has_ports and name not in self.ports:
            raise self.error(f"port {name} is not in *PORTS")
        self.pin_names.add(name)
        pin = Pin(name, tokens[0][1], tokens[2], self.line)
        pin.coordinates, pin.load, pin.cell = self.read_attributes(tokens[3:])
        self.net.pins.append(pin)

    def read_attributes(self, tokens):
        coordinates = load = cell = None
        position = 0
        while position < len(tokens):
            keyword = tokens[position]
            if keyword == "*C" and position + 2 < len(tokens):
                coordinates = (self.number(tokens[position + 1]), self.number(tokens[position + 2]))
                position += 3
            elif keyword == "*L" and position + 1 < len(tokens):
                load = self.number(tokens[position + 1], "capacitance")
                position += 2
            elif keyword == "*D" and position + 1 < len(tokens):
                cell = tokens[position + 1]
                position += 2
            elif keyword in ("*C", "*L", "*D"):
                raise self.error(f"{keyword} without its value")
            elif KEYWORD.fullmatch(keyword):
                raise self.error(f"unknown pin attribute {keyword}")
            else:
                raise self.error(f"cannot parse pin attributes at {keyword}")
        return coordinates, load, cell

    def read_element(self, tokens):
        section = self.state
        if section == "*CAP" and len(tokens) == 3:
            name, node1, value = tokens
            node2 = None
        elif len(tokens) == 4:
            name, node1, node2, value = tokens
        else:
            raise self.error(f"cannot parse {section} entry")

        if name in self.element_ids:
            raise self.error(f"{section} entry {name} listed twice")
        self.element_ids.add(name)

        value = self.number(value, QUANTITIES[section])
        if value < 0 or (value == 0 and section != "*CAP"):
            raise self.error(f"{section} entry {name} has value {value:g}")

        node1 = self.expand(node1)
        node2 = None if node2 is None else self.expand(node2)
        if node1 == node2:
            raise self.error(f"{section} entry {name} has both ends on {node1}")
        element = Element(name, node1, node2, value, self.line)
        getattr(self.net, ELEMENT_SECTIONS[section]).append(element)

    def read_elements(self, chunk, first_line):
        """Element lines of one section at once, the first of them at first_line.

        Returns False, with nothing stored, on anything the line path would
        refuse or read differently, so that the caller can read the lines one
        by one and report the first fault with its line.
        """
        # in ASCII text without control characters str.split() splits where TOKEN does
        if not chunk.isascii() or '"' in chunk or "//" in chunk:
            return False
        body = chunk.lstrip()
        first_line += chunk.count("\n", 0, len(chunk) - len(body))
        body = body.rstrip()
        if not body:
            return True

        section = self.state
        widths = (3, 4) if section == "*CAP" else (4,)
        columns = self.split_columns(body, widths)
        if columns is None:
            return False
        names, first, second, values, numbers = columns
        if numbers is None:
            numbers = range(first_line, first_line + len(names))
        else:
            numbers = [first_line + number for number in numbers]
        ids = set(names)
        if len(ids) < len(names) or not self.element_ids.isdisjoint(ids):
            return False

        # Over these characters numpy and float() take exactly the strings that NUMBER matches.
        if not NUMERALS.fullmatch("".join(values)):
            return False
        try:
            scaled = np.array(values, dtype=np.float64)
        except ValueError:
            return False
        unit = self.units[QUANTITIES[section]]
        if scaled.min() < 0 or not math.isfinite(float(scaled.max()) * unit):
            return False
        scaled *= unit
        if section != "*CAP" and not scaled.all():
            return False

        # mapped names expanded
        if "*" in body:
            expanded = self.expanded
            for token in set(first).union(second):
                if token is not None and token.startswith("*") and token not in expanded:
                    expanded[token] = self.lookup(token)
                    if expanded[token] is None:
                        return False
            first = [expanded.get(token, token) for token in first]
            second = [expanded.get(token, token) for token in second]
        if any(map(operator.eq, first, second)):
            return False

        elements = list(map(Element, names, first, second, scaled.tolist(), numbers))
        getattr(self.net, ELEMENT_SECTIONS[section]).extend(elements)
        self.element_ids |= ids
        return True

    @staticmethod
    def split_columns(body, widths):
        """Name, node, node and value columns of the lines of body, and the
        offsets of the lines that hold them (None when every line does), or
        None if a line has a width not in widths.
        """
        # Each LF becomes a NUL token, so that lines of one width sit at a fixed stride.
        # NUL is refused in the file and cannot be a token of its own.
        tokens = body.replace("\n", " \0 ").split()
        lines = body.count("\n") + 1
        for width in widths:
            stride = width + 1
            if len(tokens) == stride * lines - 1 and tokens[width::stride].count("\0") == lines - 1:
                second = tokens[2::stride] if width == 4 else [None] * lines
                return tokens[0::stride], tokens[1::stride], second, tokens[width - 1 :: stride], None

        # lines of mixed widths, or blank ones
        rows = [line.split() for line in body.split("\n")]
        numbers = [offset for offset, row in enumerate(rows) if row]
        rows = [row for row in rows if row]
        if not set(map(len, rows)) <= set(widths):
            return None
        names = [row[0] for row in rows]
        first = [row[1] for row in rows]
        second = [row[2] if len(row) == 4 else None for row in rows]
        values = [row[-1] for row in rows]
        return names, first, second, values, numbers

    def read_net_end(self, tokens):
        if self.net is None:
            raise self.error("*END outside a *D_NET")
        if len(tokens) != 1:
            raise self.error("cannot parse *END line")
        if "*CONN" not in self.sections:
            raise self.error(f"net {self.net.name} has no *CONN")
        self.close_net(self.net)
        self.nets[self.net.name] = self.net
        self.net = None
        self.state = "nets"

    def close_net(self, net):
        pins = {pin.name for pin in net.pins}
        prefix = net.name + self.delimiter
        wires = net.resistors + net.inductors
        wired = set(map(operator.attrgetter("node1"), wires))
        wired.update(map(operator.attrgetter("node2"), wires))

        # wires end on this net's pins and internal nodes
        outside = re.compile(rf"^(?!{re.escape(prefix)})(.+)$", re.MULTILINE)
        foreign = set(outside.findall("\n".join(wired))) - pins
        if foreign:
            line, kind, element = min(
                (element.line, kind, element)
                for kind, elements in (("resistor", net.resistors), ("inductor", net.inductors))
                for element in elements
                if element.node1 in foreign or element.node2 in foreign
            )
            node = element.node1 if element.node1 in foreign else element.node2
            raise self.error(
                f"{kind} {element.name} ends on {node}, which is not a pin or node of net {net.name}", line
            )

        if wires:
            for pin in net.pins:
                if pin.name not in wired:
                    raise self.error(f"pin {pin.name} of net {net.name} is on no resistor or inductor", pin.line)

        # grounded capacitors on wired nodes, the usual case, need no look one by one
        home = wired if wires else pins
        capacitors = net.capacitors
        if any(map(operator.attrgetter("node2"), capacitors)) or not home.issuperset(
            map(operator.attrgetter("node1"), capacitors)
        ):
            self.place_capacitors(net, home, pins, prefix)

        # driver
        drivers = [
            pin
            for pin in net.pins
            if (pin.kind == "I" and pin.direction == "O") or (pin.kind == "P" and pin.direction == "I")
        ]
        if not drivers:
            drivers = [pin for pin in net.pins if pin.direction == "B"]
        if not drivers:
            raise self.error(f"net {net.name} has no driver", net.line)
        if len(drivers) > 1:
            raise self.error(
                f"net {net.name} has two drivers, {drivers[0].name} and {drivers[1].name}",
                drivers[1].line,
            )
        net.driver = drivers[0]

        # total capacitance
        total = sum(map(operator.attrgetter("value"), net.capacitors))
        if not abs(total - net.total_capacitance) <= TOTAL_CAP_TOLERANCE * abs(net.total_capacitance):
            raise self.error(
                f"net {net.name} total capacitance {net.total_capacitance:.6g} fF"
                f" but its capacitors add up to {total:.6g} fF",
                net.line,
            )

    def place_capacitors(self, net, home, pins, prefix):
        """Check that each capacitor has an end on home, the nodes that carry
        this net, and turn coupling capacitors our end first.
        """

        def ours(node):
            return node in pins or node.startswith(prefix)

        for capacitor in net.capacitors:
            node1, node2 = capacitor.node1, capacitor.node2
            if node1 in home:
                if node2 is None or node2 in home:
                    continue
                far = node2
            elif node2 is not None and node2 in home:
                far = node1
                capacitor.node1, capacitor.node2 = node2, node1
            else:
                stray = [node for node in (node1, node2) if node is not None and ours(node)]
                if stray:
                    far = stray[0]
                elif node2 is None:
                    raise self.error(
                        f"capacitor {capacitor.name} node {node1} is not on net {net.name}", capacitor.line
                    )
                else:
                    raise self.error(f"capacitor {capacitor.name} touches no node of net {net.name}", capacitor.line)

            # the far end of a coupling capacitor is on another net
            if ours(far):
                if home is pins:
                    message = f"net {net.name} has internal node {far} but no resistor or inductor"
                else:
                    message = f"node {far} of net {net.name} is on no resistor or inductor"
                raise self.error(message, capacitor.line)
            capacitor.coupled = True

    def number(self, token, quantity=None):
        """A finite number, scaled from the header's unit of quantity if given."""
        if not NUMBER.fullmatch(token):
            raise self.error(f"cannot read a number from {token}")
        value = float(token)
        if quantity is not None:
            value *= self.units[quantity]
        if not math.isfinite(value):
            raise self.error(f"number {token} is out of range")
        return value

    def finish(self):
        if self.state == "start":
            raise self.error("empty file, no *SPEF header")
        if self.net is not None:
            raise self.error(f"file ends inside net {self.net.name}, *END missing")
        if not self.nets:
            raise self.error("file has no *D_NET")
        return Spef(self.path, self.header, self.units, self.name_map, self.ports, self.nets)

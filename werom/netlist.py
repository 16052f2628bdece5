"""Reader of our SPICE-subset case files (R, C, L and K cards with werom directives).

A case file is a plain SPICE deck without sources or analyses, so ngspice can
include it as it stands. The first line is the SPICE title and must be a
comment. Values are in SI units with the SPICE scale suffixes, node 0 or gnd
is ground, and names are folded to lower case as SPICE does. The settings of
a case are comments of the form

    * werom: driver in
    * werom: sinks n17 n42
    * werom: s0 6.283e-3
    * werom: order 60
    * werom: band 0 3.1416e-2

where s0 and the band (the lowest and highest angular frequency of the
comparison with direct solves) are in 1/ps. The ideal voltage source of the
reduction sits at the driver node.
"""

import math
import re
from dataclasses import dataclass, field
from pathlib import Path

from werom import units
from werom.circuit import Capacitor, Circuit, Inductor, Mutual, Resistor
from werom.errors import LineError, WeromError

GROUND = {"0", "gnd"}

SUFFIXES = {
    "f": 1e-15,
    "p": 1e-12,
    "n": 1e-9,
    "u": 1e-6,
    "m": 1e-3,
    "k": 1e3,
    "meg": 1e6,
    "g": 1e9,
    "t": 1e12,
}

# meg goes first, or 1meg would read as 1m followed by junk
VALUE = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[fpnumkgt])?", re.IGNORECASE)
DIRECTIVE = re.compile(r"\*\s*werom:\s*(.*)", re.IGNORECASE)

# factor from SI to werom's units, by element letter
SCALE = {"r": units.OHM, "c": units.FARAD, "l": units.HENRY}

DEFAULT_ORDER = 8


class NetlistError(LineError):
    """A case file that cannot be read, with file name and line number."""


@dataclass
class CaseSettings:
    driver: str
    sinks: list[str]
    s0: float = 0.0
    order: int = DEFAULT_ORDER
    band: tuple[float, float] | None = None
    lines: dict = field(default_factory=dict)


def parse_value(text):
    """SI value of a SPICE number such as 4.7k, 1meg or 0.3p (M is milli, as in SPICE)."""
    match = VALUE.fullmatch(text)
    if match is None:
        raise ValueError(f"bad number {text!r}")
    value = float(match.group(1))
    if match.group(2):
        value *= SUFFIXES[match.group(2).lower()]
    if not math.isfinite(value):
        raise ValueError(f"bad number {text!r}")
    return value


def read_netlist(path):
    """The Circuit of a case file and its settings."""
    path = str(path)
    try:
        data = Path(path).read_bytes()
    except OSError as error:
        raise WeromError(f"{path}: cannot read: {error.strerror}") from None
    try:
        text = data.decode("utf-8")
    except UnicodeDecodeError:
        raise WeromError(f"{path}: not UTF-8 text") from None

    reader = _Reader(path)
    for number, line in enumerate(text.splitlines(), 1):
        if reader.ended:
            break
        reader.read_line(number, line)
    return reader.finish()


class _Reader:
    def __init__(self, path):
        self.path = path
        self.ended = False
        self.last_line = 0
        self.names = {}
        self.resistors = []
        self.capacitors = []
        self.inductors = []
        self.couplings = []
        self.directives = {}
        self.node_lines = {}

    def fail(self, line, message):
        raise NetlistError(self.path, line, message)

    def read_line(self, number, raw):
        self.last_line = number
        line = raw.strip()

        # SPICE takes the first line as the title whatever it holds
        if number == 1:
            if not line.startswith("*"):
                self.fail(number, "the first line is the SPICE title and must be a '*' comment")
            self.directive(number, line)
            return

        if not line:
            return
        if line.startswith("*"):
            self.directive(number, line)
            return
        if line.startswith("."):
            if line.split()[0].lower() == ".end":
                if len(line.split()) > 1:
                    self.fail(number, f".end takes no fields, got {line!r}")
                self.ended = True
                return
            self.fail(number, f"control line {line.split()[0]} is not supported")

        fields = line.lower().split()
        letter = fields[0][0]
        if letter in "rcl":
            self.element(number, fields)
        elif letter == "k":
            self.coupling(number, fields)
        elif letter == "+":
            self.fail(number, "continuation lines are not supported")
        else:
            self.fail(number, f"unknown element {fields[0]!r} (only R, C, L and K are read)")

    def directive(self, number, line):
        match = DIRECTIVE.fullmatch(line)
        if match is None:
            return
        words = match.group(1).split()
        if not words:
            self.fail(number, "empty werom directive")
        key, values = words[0].lower(), words[1:]
        if key in self.directives:
            self.fail(number, f"directive {key} given again (first at line {self.directives[key][0]})")

        if key == "driver":
            if len(values) != 1:
                self.fail(number, f"driver wants one node, got {len(values)}")
            value = self.node(values[0])
            if value is None:
                self.fail(number, "the driver cannot be ground")
        elif key == "sinks":
            if not values:
                self.fail(number, "sinks wants at least one node")
            value = [self.node(word) for word in values]
            if None in value:
                self.fail(number, "a sink cannot be ground")
            if len(set(value)) != len(value):
                self.fail(number, "a sink is named twice")
        elif key == "s0":
            if len(values) != 1:
                self.fail(number, f"s0 wants one value in 1/ps, got {len(values)}")
            value = self.number(number, values[0], "s0")
            if value < 0:
                self.fail(number, f"s0 must not be negative, got {values[0]}")
        elif key == "order":
            if len(values) != 1 or not values[0].isdigit() or int(values[0]) < 1:
                self.fail(number, f"order wants one positive whole number, got {' '.join(values) or 'nothing'}")
            value = int(values[0])
        elif key == "band":
            if len(values) != 2:
                self.fail(number, f"band wants two angular frequencies in 1/ps, got {len(values)}")
            low, high = (self.number(number, word, "band") for word in values)
            if not 0 <= low < high:
                self.fail(number, f"band must run upwards from 0 or more, got {low:g} to {high:g}")
            value = (low, high)
        else:
            self.fail(number, f"unknown werom directive {key!r}")
        self.directives[key] = (number, value)

    def number(self, number, text, what):
        try:
            return parse_value(text)
        except ValueError as error:
            self.fail(number, f"{what}: {error}")

    def node(self, word):
        word = word.lower()
        return None if word in GROUND else word

    def claim(self, number, name):
        if name in self.names:
            self.fail(number, f"{name} is already defined at line {self.names[name]}")
        self.names[name] = number

    def element(self, number, fields):
        name = fields[0]
        if len(fields) != 4:
            self.fail(number, f"{name} wants two nodes and a value, got {len(fields) - 1} fields")
        self.claim(number, name)
        node1, node2 = self.node(fields[1]), self.node(fields[2])
        if node1 == node2:
            self.fail(number, f"{name} has both ends on node {fields[1]}")
        value = self.number(number, fields[3], name)
        if value <= 0:
            self.fail(number, f"{name} must have a positive value, got {fields[3]}")
        value *= SCALE[name[0]]
        for node in (node1, node2):
            if node is not None:
                self.node_lines.setdefault(node, number)

        if name[0] == "r":
            self.resistors.append(Resistor(name, node1, node2, value))
        elif name[0] == "l":
            self.inductors.append((number, Inductor(name, node1, node2, value)))
        else:
            if node2 is None:
                self.capacitors.append(Capacitor(name, node1, None, value))
            elif node1 is None:
                self.capacitors.append(Capacitor(name, node2, None, value))
            else:
                self.capacitors.append(Capacitor(name, node1, node2, value))

    def coupling(self, number, fields):
        name = fields[0]
        if len(fields) != 4:
            self.fail(number, f"{name} wants two inductors and a coupling factor, got {len(fields) - 1} fields")
        self.claim(number, name)
        first, second = fields[1], fields[2]
        if first == second:
            self.fail(number, f"{name} couples {first} with itself")
        factor = self.number(number, fields[3], name)
        if not 0 < abs(factor) < 1:
            self.fail(number, f"{name} has coupling factor {fields[3]}, which must lie strictly between 0 and 1 in size")
        self.couplings.append((number, name, first, second, factor))

    def finish(self):
        if not self.ended:
            self.fail(self.last_line, "no .end line, so the file may be cut short")

        # couplings may name inductors further down
        inductors = {inductor.name: inductor for _, inductor in self.inductors}
        pairs = {}
        mutuals = []
        for number, name, first, second, factor in self.couplings:
            for inductor in (first, second):
                if inductor not in inductors:
                    self.fail(number, f"{name} names {inductor}, which is no inductor of this file")
            pair = frozenset((first, second))
            if pair in pairs:
                self.fail(number, f"{name} couples {first} and {second} again ({pairs[pair]} already does)")
            pairs[pair] = name
            value = factor * math.sqrt(inductors[first].value * inductors[second].value)
            mutuals.append(Mutual(name, first, second, value))

        settings = {}
        for key in ("driver", "sinks"):
            if key not in self.directives:
                self.fail(self.last_line, f"no '* werom: {key}' directive")
        for key, (number, value) in self.directives.items():
            settings[key] = value
            if key in ("driver", "sinks"):
                for node in [value] if key == "driver" else value:
                    if node not in self.node_lines:
                        self.fail(number, f"node {node} of the {key} directive is not connected to anything")
        if settings["driver"] in settings["sinks"]:
            self.fail(self.directives["sinks"][0], f"the driver {settings['driver']} is also a sink")

        circuit = Circuit(
            name=Path(self.path).stem,
            driver=settings["driver"],
            sinks=list(settings["sinks"]),
            resistors=self.resistors,
            capacitors=self.capacitors,
            inductors=[inductor for _, inductor in self.inductors],
            mutuals=mutuals,
        )
        case = CaseSettings(
            driver=settings["driver"],
            sinks=list(settings["sinks"]),
            s0=settings.get("s0", 0.0),
            order=settings.get("order", DEFAULT_ORDER),
            band=settings.get("band"),
            lines={key: number for key, (number, _) in self.directives.items()},
        )
        return circuit, case

"""DEF and LEF reading for the routed layouts: placements, ports and net connections."""

import re
from dataclasses import dataclass, field
from pathlib import Path

from werom.errors import WeromError

ORIENTATIONS = {"N", "S", "E", "W", "FN", "FS", "FE", "FW"}
DIRECTIONS = {"INPUT": "I", "OUTPUT": "O", "INOUT": "B", "FEEDTHRU": "B"}
POINT = re.compile(r"\(\s*(-?\d+)\s+(-?\d+)\s*\)")
CONNECTION = re.compile(r"\(\s*(\S+)\s+(\S+)(?:\s+\+\s*SYNTHESIZED)?\s*\)")


@dataclass
class Component:
    name: str
    master: str
    x: int
    y: int
    orientation: str


@dataclass
class Port:
    name: str
    net: str
    direction: str
    x: int | None = None
    y: int | None = None


@dataclass
class DefNet:
    name: str
    connections: list[tuple[str, str]] = field(default_factory=list)
    routed: bool = False
    special: bool = False

    def instance_pins(self):
        return [(instance, pin) for instance, pin in self.connections if instance != "PIN"]

    def ports(self):
        return [pin for instance, pin in self.connections if instance == "PIN"]


@dataclass
class Def:
    path: str
    design: str
    dbu: int
    components: dict[str, Component]
    ports: dict[str, Port]
    nets: dict[str, DefNet]

    def signal_nets(self):
        return [net for net in self.nets.values() if not net.special]


def _unescape(name):
    return re.sub(r"\\(.)", r"\1", name)


def _sections(text, path):
    """The statements of each section, split at ';'."""
    sections = {}
    pattern = re.compile(r"^\s*(COMPONENTS|PINS|NETS|SPECIALNETS)\s+(\d+)\s*;(.*?)^\s*END\s+\1\b", re.M | re.S)
    for match in pattern.finditer(text):
        statements = [item.strip() for item in match.group(3).split(";")]
        statements = [item for item in statements if item]
        if len(statements) != int(match.group(2)):
            raise WeromError(f"{path}: {match.group(1)} says {match.group(2)} entries but holds {len(statements)}")
        sections[match.group(1)] = statements
    return sections


def read_def(path):
    path = str(path)
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise WeromError(f"{path}: cannot read: {error}") from None

    design = re.search(r"^\s*DESIGN\s+(\S+)\s*;", text, re.M)
    units = re.search(r"^\s*UNITS\s+DISTANCE\s+MICRONS\s+(\d+)\s*;", text, re.M)
    if design is None or units is None:
        raise WeromError(f"{path}: no DESIGN or UNITS DISTANCE MICRONS statement; is this a DEF file?")
    sections = _sections(text, path)
    for name in ("COMPONENTS", "NETS"):
        if name not in sections:
            raise WeromError(f"{path}: no {name} section")

    components = {}
    for statement in sections["COMPONENTS"]:
        match = re.match(r"-\s+(\S+)\s+(\S+)\s+.*?\+\s+(?:PLACED|FIXED|FIRM|COVER)\s+" + POINT.pattern + r"\s+(\w+)", statement, re.S)
        if match is None:
            raise WeromError(f"{path}: component without a placement: {statement[:80]}")
        name, master, x, y, orientation = match.groups()
        if orientation not in ORIENTATIONS:
            raise WeromError(f"{path}: component {name} has orientation {orientation}")
        components[_unescape(name)] = Component(_unescape(name), master, int(x), int(y), orientation)

    ports = {}
    for statement in sections.get("PINS", []):
        match = re.match(r"-\s+(\S+)\s+\+\s+NET\s+(\S+)", statement)
        if match is None:
            raise WeromError(f"{path}: unreadable pin: {statement[:80]}")
        direction = re.search(r"\+\s+DIRECTION\s+(\w+)", statement)
        port = Port(_unescape(match.group(1)), _unescape(match.group(2)), DIRECTIONS.get(direction.group(1), "B") if direction else "B")
        placed = re.search(r"\+\s+(?:PLACED|FIXED|COVER)\s+" + POINT.pattern, statement)
        if placed:
            port.x, port.y = int(placed.group(1)), int(placed.group(2))
        ports[port.name] = port

    nets = {}
    for section, special in (("NETS", False), ("SPECIALNETS", True)):
        for statement in sections.get(section, []):
            match = re.match(r"-\s+(\S+)", statement)
            if match is None:
                raise WeromError(f"{path}: unreadable net: {statement[:80]}")
            name = _unescape(match.group(1))
            head = statement.split("+", 1)[0]
            connections = [(_unescape(instance), _unescape(pin)) for instance, pin in CONNECTION.findall(head[match.end():])]
            if special:
                if name not in nets:
                    nets[name] = DefNet(name, connections, routed=True, special=True)
                continue
            nets[name] = DefNet(name, connections, routed=bool(re.search(r"\+\s+ROUTED\b", statement)))
    return Def(path, _unescape(design.group(1)), int(units.group(1)), components, ports, nets)


@dataclass
class Macro:
    name: str
    width: float
    height: float
    pins: dict[str, str]


def read_lef(paths):
    """Macro name -> Macro (size in um, pin directions as I, O or B) from LEF files."""
    macros = {}
    for path in paths:
        try:
            text = Path(path).read_text()
        except (OSError, UnicodeDecodeError) as error:
            raise WeromError(f"{path}: cannot read: {error}") from None
        for match in re.finditer(r"^\s*MACRO\s+(\S+)\s*$(.*?)^\s*END\s+\1\s*$", text, re.M | re.S):
            size = re.search(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", match.group(2), re.M)
            if size is None:
                continue
            pins = {}
            for pin in re.finditer(r"^\s*PIN\s+(\S+)(.*?)^\s*END\s+\1\b", match.group(2), re.M | re.S):
                direction = re.search(r"^\s*DIRECTION\s+(\w+)", pin.group(2), re.M)
                pins[pin.group(1)] = DIRECTIONS.get(direction.group(1), "B") if direction else "B"
            macros[match.group(1)] = Macro(match.group(1), float(size.group(1)), float(size.group(2)), pins)
    if not macros:
        raise WeromError(f"no MACRO with a SIZE in {', '.join(map(str, paths))}")
    return macros


def placement_transform(component, macro, dbu):
    """The cell-to-layout transform (a, b, c, d, e, f) in DEF units, x' = a x + b y + c, y' = d x + e y + f."""
    width = round(macro.width * dbu)
    height = round(macro.height * dbu)
    x, y = component.x, component.y
    return {
        "N": (1, 0, x, 0, 1, y),
        "S": (-1, 0, x + width, 0, -1, y + height),
        "FN": (-1, 0, x + width, 0, 1, y),
        "FS": (1, 0, x, 0, -1, y + height),
        "W": (0, -1, x + height, 1, 0, y),
        "E": (0, 1, x, -1, 0, y + width),
        "FW": (0, 1, x, 1, 0, y),
        "FE": (0, -1, x + height, -1, 0, y + width),
    }[component.orientation]

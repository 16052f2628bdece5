"""Interconnect stack of an ITF file: dielectric layers and conductor heights."""

import re
from dataclasses import dataclass, field
from pathlib import Path

from werom.errors import WeromError

# keys we read, and the ones that must be there
KEYS = {
    "DIELECTRIC": ({"THICKNESS", "ER"}, {"THICKNESS", "ER"}),
    "CONDUCTOR": ({"THICKNESS", "WMIN", "SMIN", "RPSQ", "LAYER_TYPE"}, {"THICKNESS"}),
    "VIA": ({"FROM", "TO", "AREA", "RPV"}, {"FROM", "TO"}),
}
TEXT_KEYS = {"LAYER_TYPE", "FROM", "TO"}

STATEMENT = re.compile(r"(DIELECTRIC|CONDUCTOR|VIA)\s+(\S+)\s*\{([^{}]*)\}|TECHNOLOGY\s*=\s*(\S+)")
PAIR = re.compile(r"(\w+)\s*=\s*([^\s=]+)")


@dataclass
class Dielectric:
    name: str
    bottom: float
    top: float
    permittivity: float


@dataclass
class Conductor:
    name: str
    bottom: float
    top: float
    min_width: float | None = None
    min_spacing: float | None = None

    @property
    def thickness(self):
        return self.top - self.bottom


@dataclass
class Via:
    name: str
    lower: str
    upper: str


@dataclass
class Stack:
    """Heights in um from the substrate plane under the lowest dielectric."""

    path: str
    technology: str | None
    dielectrics: list[Dielectric]
    conductors: dict[str, Conductor]
    vias: dict[str, Via] = field(default_factory=dict)

    @property
    def top(self):
        return self.dielectrics[-1].top

    def conductor(self, name):
        if name not in self.conductors:
            raise WeromError(f"{self.path}: no conductor {name}; the stack has {', '.join(self.conductors)}")
        return self.conductors[name]

    def permittivity(self, height):
        """Relative permittivity at a height; above the stack the top layer goes on."""
        for layer in self.dielectrics:
            if height < layer.top:
                return layer.permittivity
        return self.dielectrics[-1].permittivity


def _line(text, offset):
    return text.count("\n", 0, offset) + 1


def _values(kind, name, body, where):
    allowed, required = KEYS[kind]
    values = {}
    leftover = PAIR.sub("", body).strip()
    if leftover:
        raise WeromError(f"{where}: cannot read {leftover.split()[0]!r} in {kind} {name}")
    for key, value in PAIR.findall(body):
        if key not in allowed:
            raise WeromError(f"{where}: {kind} {name} has {key}, which we do not read")
        if key in values:
            raise WeromError(f"{where}: {kind} {name} gives {key} twice")
        if key in TEXT_KEYS:
            values[key] = value
            continue
        try:
            values[key] = float(value)
        except ValueError:
            raise WeromError(f"{where}: {kind} {name} has {key}={value}, not a number") from None
    missing = sorted(required - set(values))
    if missing:
        raise WeromError(f"{where}: {kind} {name} has no {', '.join(missing)}")
    return values


def read_itf(path):
    path = str(path)
    try:
        raw = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise WeromError(f"{path}: cannot read: {error}") from None

    # blank the comments but keep the offsets, for line numbers
    text = re.sub(r"\$[^\n]*", lambda match: " " * len(match.group()), raw)

    technology = None
    entries = []
    position = 0
    for match in STATEMENT.finditer(text):
        gap = text[position : match.start()]
        if gap.strip():
            offset = position + len(gap) - len(gap.lstrip())
            raise WeromError(f"{path}:{_line(text, offset)}: cannot read {gap.split()[0]!r}")
        position = match.end()
        where = f"{path}:{_line(text, match.start())}"
        if match.group(4):
            technology = match.group(4)
            continue
        kind, name = match.group(1), match.group(2)
        entries.append((kind, name, _values(kind, name, match.group(3), where), where))
    if text[position:].strip():
        offset = position + len(text[position:]) - len(text[position:].lstrip())
        raise WeromError(f"{path}:{_line(text, offset)}: cannot read {text[offset:].split()[0]!r}")

    # the file lists the stack from the top down
    layers = [entry for entry in entries if entry[0] != "VIA"]
    dielectrics = []
    conductors = {}
    height = 0.0
    for kind, name, values, where in reversed(layers):
        thickness = values["THICKNESS"]
        if thickness <= 0:
            raise WeromError(f"{where}: {kind} {name} has thickness {thickness:g}")
        if kind == "DIELECTRIC":
            if values["ER"] < 1:
                raise WeromError(f"{where}: DIELECTRIC {name} has ER={values['ER']:g}, below 1")
            top = round(height + thickness, 9)
            dielectrics.append(Dielectric(name, height, top, values["ER"]))
            height = top
            continue
        if name in conductors:
            raise WeromError(f"{where}: CONDUCTOR {name} is given twice")
        if not dielectrics:
            raise WeromError(f"{where}: CONDUCTOR {name} lies below every dielectric")
        conductors[name] = Conductor(name, height, round(height + thickness, 9), values.get("WMIN"), values.get("SMIN"))

    if not dielectrics or not conductors:
        raise WeromError(f"{path}: no {'DIELECTRIC' if not dielectrics else 'CONDUCTOR'} statement; is this an ITF file?")
    for conductor in conductors.values():
        if conductor.top > height:
            raise WeromError(f"{path}: CONDUCTOR {conductor.name} reaches above the top dielectric")

    vias = {}
    for kind, name, values, where in entries:
        if kind != "VIA":
            continue
        for end in ("FROM", "TO"):
            if values[end] not in conductors:
                raise WeromError(f"{where}: VIA {name} goes {end.lower()} {values[end]}, which is no conductor")
        vias[name] = Via(name, values["FROM"], values["TO"])
    return Stack(path, technology, dielectrics, conductors, vias)

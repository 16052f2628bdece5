"""The driver cells that werom characterises: pins, function and timing arcs."""

import itertools
import re
from dataclasses import dataclass

from werom.errors import WeromError

EDGES = ("rise", "fall")


@dataclass(frozen=True)
class ArcSpec:
    related: str
    pin: str
    sense: str

    def input_edge(self, output_edge):
        """The related pin's edge that makes this output edge."""
        if self.sense == "positive_unate":
            return output_edge
        if self.sense == "negative_unate":
            return "fall" if output_edge == "rise" else "rise"
        raise WeromError(f"arc {self.related} to {self.pin}: timing_sense {self.sense} is not one werom characterises")

    @property
    def name(self):
        return f"{self.related}->{self.pin}"


@dataclass(frozen=True)
class CellSpec:
    name: str
    inputs: tuple
    outputs: tuple
    functions: dict
    gates: tuple
    arcs: tuple

    def evaluate(self, output, levels):
        """The output's level (0 or 1) for input levels {pin: 0 or 1}."""
        expression = re.sub(r"\b([A-Za-z_]\w*)\b", lambda match: str(levels[match[1]]), self.functions[output])
        expression = expression.replace("!", " not ").replace("&", " and ").replace("|", " or ").replace("^", " != ")
        return int(bool(eval(expression, {"__builtins__": {}})))

    def states(self):
        """Every input vector, as {pin: level}."""
        return [dict(zip(self.inputs, levels)) for levels in itertools.product((0, 1), repeat=len(self.inputs))]

    @staticmethod
    def when(levels):
        return "&".join(pin if level else f"!{pin}" for pin, level in levels.items())


CELLS = {
    cell.name: cell
    for cell in (
        CellSpec("sg13g2_inv_4", ("A",), ("Y",), {"Y": "!A"}, ("not (Y, A);",), (ArcSpec("A", "Y", "negative_unate"),)),
        CellSpec("sg13g2_buf_8", ("A",), ("X",), {"X": "A"}, ("buf (X, A);",), (ArcSpec("A", "X", "positive_unate"),)),
    )
}


def cell(name):
    if name not in CELLS:
        raise WeromError(f"werom has no description of cell {name!r}; it knows {', '.join(CELLS)}")
    return CELLS[name]

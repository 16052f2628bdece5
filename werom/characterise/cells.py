"""The driver cells that werom characterises: pins, function and timing arcs with their side states."""

import itertools
import re
from dataclasses import dataclass

from werom.errors import WeromError

EDGES = ("rise", "fall")
UNATE = ("positive_unate", "negative_unate")


@dataclass(frozen=True)
class ArcSpec:
    """One timing group: related pin to pin, with its side state (when) or none for the default.

    when holds (pin, level) pairs of the other inputs. A default arc (no when) stands for every
    side state that lets the related pin through, and its tables hold the largest delay and the
    largest transition over them at each point.
    """

    related: str
    pin: str
    sense: str
    when: tuple = ()

    def input_edge(self, output_edge):
        """The related pin's edge that makes this output edge."""
        if self.sense == "positive_unate":
            return output_edge
        if self.sense == "negative_unate":
            return "fall" if output_edge == "rise" else "rise"
        raise WeromError(f"arc {self.name}: timing_sense {self.sense} has no single input edge; take one side state")

    @property
    def name(self):
        return f"{self.related}->{self.pin}"

    @property
    def label(self):
        """The arc's name with its state, as reports and run folders give it."""
        return self.name + (f" when {when_text(dict(self.when))}" if self.when else "")

    def states(self, cell):
        """The side states this arc stands for, each as a unate ArcSpec with when set."""
        if self.when:
            levels = dict(self.when)
            return [ArcSpec(self.related, self.pin, cell.sense_in(self.related, self.pin, levels), self.when)]
        return [ArcSpec(self.related, self.pin, cell.sense_in(self.related, self.pin, levels), tuple(sorted(levels.items())))
                for levels in cell.side_states(self.related, self.pin)]

    def levels(self, cell):
        """Side levels {pin: level} of a unate arc: its when, or the one side state of an unconditional arc."""
        states = self.states(cell)
        if len(states) != 1:
            raise WeromError(f"{cell.name} {self.name} stands for {len(states)} side states; take one of them")
        return dict(states[0].when)


def when_text(levels):
    """Liberty's when for {pin: level}: !A0&A1."""
    return "&".join(pin if level else f"!{pin}" for pin, level in levels.items())


def sdf_cond_text(levels):
    """Liberty's sdf_cond for {pin: level}, in Verilog: A0 == 1'b0 && A1 == 1'b1."""
    return " && ".join(f"{pin} == 1'b{level}" for pin, level in levels.items())


def read_when(text, inputs, where):
    """(pin, level) pairs of a when that is a conjunction of input literals, sorted by pin."""
    levels = {}
    for word in re.split(r"\s*[&*]\s*", text.strip().strip("()").strip()):
        match = re.fullmatch(r"(!?)\s*([A-Za-z_]\w*)", word.strip().strip("()"))
        if not match or match[2] not in inputs or match[2] in levels:
            raise WeromError(f"{where}: when {text!r} is not a conjunction of distinct input pins")
        levels[match[2]] = 0 if match[1] else 1
    return tuple(sorted(levels.items()))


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
        return when_text(levels)

    def side_states(self, related, pin):
        """Every level of the other inputs at which related switches pin, in input order."""
        others = [name for name in self.inputs if name != related]
        found = []
        for levels in itertools.product((0, 1), repeat=len(others)):
            state = dict(zip(others, levels))
            if self.evaluate(pin, state | {related: 0}) != self.evaluate(pin, state | {related: 1}):
                found.append(state)
        return found

    def sense_in(self, related, pin, levels):
        """positive_unate or negative_unate of related to pin with the other inputs at levels."""
        low, high = self.evaluate(pin, levels | {related: 0}), self.evaluate(pin, levels | {related: 1})
        if low == high:
            raise WeromError(f"{self.name}: {related} does not switch {pin} when {when_text(levels)}")
        return "positive_unate" if high else "negative_unate"


def derive_arcs(inputs, outputs, functions):
    """Every timing group of a cell: one unconditional arc where a single side state lets the
    related pin through, else one arc per side state (with when) and a default arc."""
    probe = CellSpec("", inputs, outputs, functions, (), ())
    arcs = []
    for pin in outputs:
        for related in inputs:
            states = probe.side_states(related, pin)
            if not states:
                continue
            senses = [probe.sense_in(related, pin, levels) for levels in states]
            if len(states) > 1:
                arcs += [ArcSpec(related, pin, sense, tuple(sorted(levels.items()))) for levels, sense in zip(states, senses)]
            default = senses[0] if len(set(senses)) == 1 else "non_unate"
            arcs.append(ArcSpec(related, pin, default))
    return tuple(arcs)


def _cell(name, inputs, outputs, functions, gates):
    return CellSpec(name, inputs, outputs, functions, gates, derive_arcs(inputs, outputs, functions))


CELLS = {
    spec.name: spec
    for spec in (
        _cell("sg13g2_inv_4", ("A",), ("Y",), {"Y": "!A"}, ("not (Y, A);",)),
        _cell("sg13g2_buf_8", ("A",), ("X",), {"X": "A"}, ("buf (X, A);",)),
        _cell("sg13g2_nand3_1", ("A", "B", "C"), ("Y",), {"Y": "!(A&B&C)"}, ("nand (Y, A, B, C);",)),
        _cell("sg13g2_a21oi_1", ("A1", "A2", "B1"), ("Y",), {"Y": "!((A1&A2)|B1)"},
              ("and (a12, A1, A2);", "nor (Y, a12, B1);")),
        _cell("sg13g2_mux2_1", ("A0", "A1", "S"), ("X",), {"X": "(!S&A0)|(S&A1)"},
              ("not (s_n, S);", "and (a0_s, A0, s_n);", "and (a1_s, A1, S);", "or (X, a0_s, a1_s);")),
        _cell("sg13g2_xor2_1", ("A", "B"), ("X",), {"X": "A^B"}, ("xor (X, A, B);",)),
        _cell("sg13g2_tiehi", (), ("L_HI",), {"L_HI": "1"}, ("assign L_HI = 1'b1;",)),
        _cell("sg13g2_tielo", (), ("L_LO",), {"L_LO": "0"}, ("assign L_LO = 1'b0;",)),
    )
}


def cell(name):
    if name not in CELLS:
        raise WeromError(f"werom has no description of cell {name!r}; it knows {', '.join(CELLS)}")
    return CELLS[name]

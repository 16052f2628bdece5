"""Linear RLC circuit of one net, in werom's internal units (kOhm, fF, nH)."""

from dataclasses import dataclass, field


@dataclass
class Resistor:
    name: str
    node1: str
    node2: str
    value: float


@dataclass
class Capacitor:
    name: str
    node1: str
    node2: str | None
    value: float


@dataclass
class Inductor:
    name: str
    node1: str
    node2: str
    value: float


@dataclass
class Mutual:
    name: str
    inductor1: str
    inductor2: str
    value: float


@dataclass
class Circuit:
    """One net: a driver pin, its sink pins and the elements between them.

    A capacitor with node2 None goes to ground. Coupling capacitors to other
    nets arrive here already grounded at their far end. A mutual's value is
    the mutual inductance M in nH, not the coupling factor.
    """

    name: str
    driver: str
    sinks: list[str]
    resistors: list[Resistor] = field(default_factory=list)
    capacitors: list[Capacitor] = field(default_factory=list)
    inductors: list[Inductor] = field(default_factory=list)
    mutuals: list[Mutual] = field(default_factory=list)

    def nodes(self):
        seen = {self.driver: None}
        for sink in self.sinks:
            seen.setdefault(sink)
        for element in self.resistors + self.inductors:
            seen.setdefault(element.node1)
            seen.setdefault(element.node2)
        for element in self.capacitors:
            seen.setdefault(element.node1)
            if element.node2 is not None:
                seen.setdefault(element.node2)
        return list(seen)

    def total_capacitance(self):
        return sum(element.value for element in self.capacitors)

    def is_lumped(self):
        return not self.resistors and not self.inductors

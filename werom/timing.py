"""A routed design as a graph of nets in topological order, with the driver arcs that can switch each net."""

import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from werom.characterise import cells as cell_specs
from werom.characterise.cells import ArcSpec
from werom.characterise.corners import CORNERS
from werom.errors import WeromError

# tie cells hold their net at a level, so the pins they feed never switch
TIE_CELLS = {"sg13g2_tiehi": ("L_HI", 1), "sg13g2_tielo": ("L_LO", 0)}
SETTINGS_KEYS = {"corner", "order", "input_slew_ps", "port"}


@dataclass
class Settings:
    corner: str
    order: int
    slews: dict
    default: tuple

    def slew(self, port):
        """(rise, fall) 20% to 80% slew in ps of a primary input's ramp."""
        return self.slews.get(port, self.default)


def _slew_pair(value, where):
    if isinstance(value, (int, float)) and not isinstance(value, bool):
        value = {"rise": value, "fall": value}
    if not isinstance(value, dict) or set(value) != {"rise", "fall"}:
        raise WeromError(f"{where}: give a slew in ps, or rise and fall")
    pair = (value["rise"], value["fall"])
    if any(isinstance(item, bool) or not isinstance(item, (int, float)) or not item > 0 for item in pair):
        raise WeromError(f"{where}: slews must be positive numbers of ps, not {pair}")
    return float(pair[0]), float(pair[1])


def read_settings(path):
    """Corner, order and the slews of the primary inputs from a TOML file."""
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise WeromError(f"no timing settings at {path}") from None
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise WeromError(f"{path}: {error}") from None
    unknown = set(data) - SETTINGS_KEYS
    if unknown:
        raise WeromError(f"{path}: unknown keys {', '.join(sorted(unknown))}")
    corner = data.get("corner", "typ")
    if corner not in CORNERS:
        raise WeromError(f"{path}: corner {corner!r} is none of {', '.join(CORNERS)}")
    order = data.get("order", 8)
    if isinstance(order, bool) or not isinstance(order, int) or order < 1:
        raise WeromError(f"{path}: order must be a whole number of 1 or more")
    if "input_slew_ps" not in data:
        raise WeromError(f"{path}: input_slew_ps, the slew of the primary inputs, is missing")
    default = _slew_pair(data["input_slew_ps"], f"{path}: input_slew_ps")
    ports = data.get("port", {})
    if not isinstance(ports, dict):
        raise WeromError(f"{path}: port must be a table of port = slew")
    slews = {name: _slew_pair(value, f"{path}: port {name}") for name, value in ports.items()}
    return Settings(corner, order, slews, default)


@dataclass
class Net:
    name: str
    driver: tuple
    loads: list = field(default_factory=list)
    level: int | None = None

    @property
    def from_port(self):
        return self.driver[0] == ""


@dataclass
class Arc:
    """A driver arc that can switch a net: the cell's related pin, in one side state allowed by the ties."""

    instance: str
    cell: str
    related: str
    related_net: str
    state: ArcSpec


@dataclass
class Design:
    name: str
    nets: dict
    order: list
    arcs: dict

    def pin(self, instance, pin):
        return pin if instance == "" else f"{instance}/{pin}"


def _spec(cell):
    if cell in TIE_CELLS:
        return None
    return cell_specs.cell(cell)


def read_design(module):
    """The nets of a flat module, tie levels, the topological order of switching nets, and the arcs of each."""
    nets = {}

    def net(name):
        return nets.setdefault(name, Net(name, None))

    def drive(name, driver, where):
        found = net(name)
        if found.driver is not None:
            raise WeromError(f"net {name} has two drivers: {found.driver} and {driver} ({where})")
        found.driver = driver

    for port, direction in module.ports.items():
        if direction == "input":
            drive(port, ("", port), f"port {port}")
        elif direction == "output":
            net(port).loads.append(("", port))
        else:
            raise WeromError(f"port {port} is {direction}; werom times inputs and outputs only")
    ties = {}
    for instance in module.instances.values():
        if instance.cell in TIE_CELLS:
            pin, level = TIE_CELLS[instance.cell]
            name = instance.pins.get(pin)
            if name is None or set(instance.pins) != {pin}:
                raise WeromError(f"tie cell {instance.name} must connect {pin} alone")
            drive(name, (instance.name, pin), f"instance {instance.name}")
            ties[name] = level
            continue
        spec = _spec(instance.cell)
        missing = [pin for pin in spec.inputs if instance.pins.get(pin) is None]
        if missing or set(instance.pins) - set(spec.inputs) - set(spec.outputs):
            raise WeromError(f"instance {instance.name} ({instance.cell}) has pins {sorted(instance.pins)}; "
                             f"the cell's are {', '.join((*spec.inputs, *spec.outputs))}, and every input must be connected")
        for pin in spec.outputs:
            if instance.pins.get(pin) is not None:
                drive(instance.pins[pin], (instance.name, pin), f"instance {instance.name}")
        for pin in spec.inputs:
            net(instance.pins[pin]).loads.append((instance.name, pin))
    for found in nets.values():
        if found.driver is None:
            raise WeromError(f"net {found.name} has no driver")
        found.level = ties.get(found.name)

    arcs = {}
    for instance in module.instances.values():
        spec = _spec(instance.cell)
        if spec is None:
            continue
        for output in spec.outputs:
            if instance.pins.get(output) is None:
                continue
            found = []
            for related in spec.inputs:
                related_net = instance.pins[related]
                if ties.get(related_net) is not None:
                    continue
                for arc in spec.arcs:
                    if (arc.related, arc.pin) != (related, output) or arc.when:
                        continue
                    for state in arc.states(spec):
                        tied = {pin: ties.get(instance.pins[pin]) for pin, _ in state.when}
                        if all(level is None or level == dict(state.when)[pin] for pin, level in tied.items()):
                            found.append(Arc(instance.name, instance.cell, related, related_net, state))
            arcs[instance.pins[output]] = found

    order = topological(nets, arcs, ties)
    return Design(module.name, nets, order, arcs)


def topological(nets, arcs, ties):
    """Switching nets in an order where every net comes after the nets its driver's arcs start from."""
    waiting = {name: {arc.related_net for arc in arcs.get(name, [])} for name, found in nets.items()
               if name not in ties and not found.from_port}
    for name, needs in waiting.items():
        if not needs:
            raise WeromError(f"net {name} is driven by {nets[name].driver[0]}, whose inputs are all tied, so it never switches")
    done = [name for name, found in nets.items() if found.from_port]
    ready = list(done)
    while ready:
        timed = ready.pop(0)
        for name in sorted(waiting):
            needs = waiting[name]
            if timed in needs:
                needs.discard(timed)
                if not needs:
                    done.append(name)
                    ready.append(name)
    left = sorted(name for name, needs in waiting.items() if needs)
    if left:
        raise WeromError(f"nets {', '.join(left[:5])} lie on a loop or hang from an undriven net")
    return done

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
SETTINGS_KEYS = {"corner", "order", "input_slew_ps", "output_load_fF", "port"}


@dataclass
class Settings:
    corner: str
    order: int
    slews: dict
    default: tuple
    output_load: float = 0.0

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
    load = data.get("output_load_fF", 0.0)
    if isinstance(load, bool) or not isinstance(load, (int, float)) or load < 0:
        raise WeromError(f"{path}: output_load_fF must be a number of fF, zero or more")
    return Settings(corner, order, slews, default, float(load))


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
    cells: dict = field(default_factory=dict)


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
    cells = {instance.name: instance.cell for instance in module.instances.values()}
    return Design(module.name, nets, order, arcs, cells)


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


# timing of the nets

RAMP_START_PS = 10.0
# a tie net's entry is its response to this 20% to 80% edge, at the bottom of every cell's slew index
TIE_SLEW_PS = 20.0
SAMPLES = 4000
KEEP = 2


@dataclass
class Wire:
    """What reaches one load pin from its driver pin: per sink edge, (wire delay, sink slew) of every arc in ps."""

    driver: str
    load: str
    edges: dict = field(default_factory=lambda: {"rise": [], "fall": []})


def sdf_pin(instance, pin):
    return pin if instance == "" else f"{instance}/{pin}"


def spef_pin(instance, pin):
    return pin if instance == "" else f"{instance}:{pin}"


def ramp(vdd, slew, rising, thresholds=(0.2, 0.8)):
    """A straight ramp whose thresholds[0] to thresholds[1] time is slew ps, sampled finely enough to respond to."""
    import numpy as np

    length = slew / (thresholds[1] - thresholds[0])
    low, high = (0.0, vdd) if rising else (vdd, 0.0)
    t = np.concatenate([[0.0], RAMP_START_PS + length * np.linspace(0.0, 1.0, 64)])
    v = np.concatenate([[low], low + (high - low) * np.linspace(0.0, 1.0, 64)])
    return t, v


def _dense(model_poles, waveform):
    """Sample times out to where the slowest pole of the net has decayed, beyond the waveform."""
    import numpy as np

    t, v = waveform
    slowest = min((abs(pole.real) for pole in model_poles if pole.real < 0), default=None)
    tail = 30.0 / slowest if slowest else 10.0 * (t[-1] - t[0])
    grid = np.unique(np.concatenate([t, np.linspace(t[0], t[-1] + tail, SAMPLES)]))
    return grid, np.interp(grid, t, v)


def _poles(model):
    return [complex(pole) for pole in getattr(model, "poles", [])]


def _keep(waveforms, measured):
    """At most KEEP waveforms of one pin and edge: the fastest and the slowest by slew."""
    if len(waveforms) <= KEEP:
        return waveforms
    order = sorted(range(len(waveforms)), key=lambda at: measured[at])
    return [waveforms[order[0]], waveforms[order[-1]]]


def stitch(early, late):
    """One waveform from the net with its receivers at their charge before the middle of the swing
    (early) and with them at their charge after it (late): early up to its 50% time, then late,
    moved in time so that its own 50% point falls there."""
    import numpy as np

    from werom import driver

    first, second = driver.measure(early), driver.measure(late)
    shift = first.t50 - second.t50
    keep = early.t <= first.t50
    after = late.t > second.t50
    t = np.concatenate([early.t[keep], late.t[after] + shift])
    v = np.concatenate([early.v[keep], late.v[after]])
    return driver.Waveform(t, v)


def time_design(design, nets, csm, settings, say=print, late=None):
    """(wires {(driver, load): Wire}, failures [{net, message}]) of every switching and tie net.

    nets maps a net's name to its models.json record. With late, the same nets with their
    receivers at the charge they draw after the middle of the swing, each sink's waveform is
    stitched from the two at its 50% point (see stitch); its delay is the early model's. A net
    that fails, and every net that its waveform would have fed, is left out and listed.
    """
    from werom import driver

    vdd = csm.vdd
    waves = {}
    wires = {}
    failures = []
    failed = set()

    def record(net, driver_key, load_instance, load_pin, edge, delay, slew):
        key = (driver_key, sdf_pin(load_instance, load_pin))
        wires.setdefault(key, Wire(*key)).edges[edge].append((delay, slew))

    def sinks_of(name, found):
        yhat, sinks = driver.net_functions(nets[name])
        loads = {}
        for instance, pin in found.loads:
            sink = spef_pin(instance, pin)
            if sink not in sinks:
                raise WeromError(f"net {name}: the model has no function for load {sink}")
            loads[sink] = (instance, pin)
        return yhat, sinks, loads

    for name, found in design.nets.items():
        if found.level is None:
            continue
        try:
            if name not in nets:
                raise WeromError("no model of the net")
            yhat, sinks, loads = sinks_of(name, found)
            driver_key = sdf_pin(*found.driver)
            for rising in (True, False):
                pin = ramp(vdd, TIE_SLEW_PS, rising)
                pin_edge = driver.measure(pin)
                for sink, (instance, pin_name) in loads.items():
                    response = driver.respond(sinks[sink], _dense(_poles(sinks[sink]), pin))
                    edge = driver.measure(response)
                    record(name, driver_key, instance, pin_name, "rise" if edge.rising else "fall",
                           edge.t50 - pin_edge.t50, edge.slew)
        except WeromError as error:
            failures.append({"net": name, "message": f"tie net: {error}"})

    for name in design.order:
        found = design.nets[name]
        try:
            if name not in nets:
                raise WeromError("no model of the net")
            yhat, sinks, loads = sinks_of(name, found)
            if late is not None:
                if name not in late:
                    raise WeromError("no late model of the net")
                yhat_late, sinks_late = driver.net_functions(late[name])
            driver_key = sdf_pin(*found.driver)
            results = []
            if found.from_port:
                rise, fall = settings.slew(name)
                for rising, slew in ((True, rise), (False, fall)):
                    pin = ramp(vdd, slew, rising)
                    pin_edge = driver.measure(pin)
                    outputs = {sink: driver.respond(sinks[sink], _dense(_poles(sinks[sink]), pin)) for sink in loads}
                    if late is not None:
                        outputs = {sink: stitch(wave, driver.respond(sinks_late[sink], _dense(_poles(sinks_late[sink]), pin)))
                                   for sink, wave in outputs.items()}
                    results.append((pin_edge, outputs))
            else:
                for arc in design.arcs[name]:
                    if arc.related_net in failed:
                        raise WeromError(f"its input net {arc.related_net} failed")
                    model = csm.arc(arc.cell, arc.related, found.driver[1], when=list(arc.state.when))
                    for waveform in waves.get(sdf_pin(arc.instance, arc.related), {}).values():
                        for incoming in waveform:
                            done = driver.drive(model, incoming, yhat, {sink: sinks[sink] for sink in loads})
                            outputs = done.sinks
                            if late is not None:
                                later = driver.drive(model, incoming, yhat_late, {sink: sinks_late[sink] for sink in loads})
                                outputs = {sink: stitch(wave, later.sinks[sink]) for sink, wave in outputs.items()}
                            results.append((done.pin_edge, outputs))
                if not results:
                    raise WeromError(f"no waveform reached the inputs of {found.driver[0]}")
            measured = []
            for pin_edge, outputs in results:
                for sink, response in outputs.items():
                    edge = driver.measure(response)
                    measured.append((sink, response, "rise" if edge.rising else "fall", edge.t50 - pin_edge.t50, edge.slew))
            for sink, response, label, delay, slew in measured:
                instance, pin_name = loads[sink]
                record(name, driver_key, instance, pin_name, label, delay, slew)
                if instance:
                    waves.setdefault(sdf_pin(instance, pin_name), {}).setdefault(label, []).append((response.t, response.v))
            for key, edges in waves.items():
                for label, bucket in edges.items():
                    if len(bucket) > KEEP:
                        edges[label] = _keep(bucket, [driver.measure(item).slew for item in bucket])
        except WeromError as error:
            failed.add(name)
            failures.append({"net": name, "message": str(error)})
            say(f"werom: net {name} is left out: {error}")
    return wires, failures


def entries(wires, least=None):
    """SDF entries: each edge's delays as (min, median, max) over the arcs and its sink slews as
    (least, largest) over the same arcs, for OpenSTA's min and max analyses. With least, the wires
    timed with every receiver at its least charge, the min delay and slew come from those instead."""
    from werom.sdf import Entry

    least = wires if least is None else least
    found = []
    for (driver_key, load), wire in wires.items():
        if (driver_key, load) not in least:
            raise WeromError(f"wire {driver_key} to {load} was not timed for the min analysis")
        triples, slews = {}, {}
        for edge in ("rise", "fall"):
            items = sorted(wire.edges[edge])
            early = sorted(least[(driver_key, load)].edges[edge])
            if not items or not early:
                raise WeromError(f"wire {driver_key} to {load} has no {edge} edge")
            middle = items[len(items) // 2][0] if len(items) % 2 else (items[len(items) // 2 - 1][0] + items[len(items) // 2][0]) / 2
            low = min(early[0][0], items[0][0])
            triples[edge] = (low, max(middle, low), items[-1][0])
            slews[edge] = (min(item[1] for item in early + items), max(item[1] for item in items))
        found.append(Entry(driver_key, load, triples["rise"], triples["fall"], slews["rise"], slews["fall"]))
    return found

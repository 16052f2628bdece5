"""Magic's resistance extraction of a routed layout, written as SPEF with the names of the routed netlist."""

import math
import re
from collections import defaultdict
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from werom import def_file
from werom.errors import WeromError

MINIMUM_OHMS = 1e-3
MAX_SEGMENT_UM = 50.0
PORT_TOLERANCE_UM = 1.0
RNODE_SUFFIX = re.compile(r"\.n\d+$")

# records of Magic's .ext format that carry nothing we use
EXT_IGNORED = {
    "timestamp", "version", "tech", "style", "resistclasses", "parameters", "substrate",
    "device", "fet", "attr", "equiv", "killnode", "dist", "subcap", "resist", "distance", "abstract",
}
RES_EXT_IGNORED = {"killnode", "attr", "device"}


@dataclass
class ExtFile:
    path: str
    rscale: float
    cscale: float
    lscale: float
    uses: dict[str, tuple[str, tuple[int, ...]]] = field(default_factory=dict)
    nodes: dict[str, tuple[float, int, int]] = field(default_factory=dict)
    ports: dict[str, tuple[int, int]] = field(default_factory=dict)
    merges: list[tuple[str, str, float]] = field(default_factory=list)
    caps: list[tuple[str, str, float]] = field(default_factory=list)

    def nanometres(self, value):
        return value * self.lscale * 10.0


@dataclass
class ResExtFile:
    path: str
    rnodes: dict[str, tuple[float, int, int]] = field(default_factory=dict)
    resistors: list[tuple[str, str, float]] = field(default_factory=list)


@dataclass
class ExtractedNet:
    """One net in internal units: ohms are kOhm, caps fF, coordinates um."""

    name: str
    driver: str | None
    pins: list[tuple[str, str]]
    nodes: dict[str, tuple[float, float] | None]
    resistors: list[tuple[str, str, float]]
    ground: dict[str, float]
    coupling: list[tuple[str, str, str, float]]
    substrate: float
    coupling_total: float

    def total(self):
        return sum(self.ground.values()) + sum(value for _, _, _, value in self.coupling)


def _fields(line, path, number):
    tokens = re.findall(r'"[^"]*"|\S+', line)
    if line.count('"') % 2:
        raise WeromError(f"{path}:{number}: unbalanced quote")
    return [token[1:-1] if token.startswith('"') else token for token in tokens]


def _number(text, path, number):
    try:
        value = float(text)
    except ValueError:
        raise WeromError(f"{path}:{number}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise WeromError(f"{path}:{number}: {text!r} is not finite")
    return value


def _scale(fields, path, number):
    if len(fields) != 4:
        raise WeromError(f"{path}:{number}: scale wants three values")
    return [_number(value, path, number) for value in fields[1:]]


def read_ext(path):
    """The top cell's .ext file: scale, subcell uses, node records, merges, coupling and ports."""
    path = str(path)
    scale = None
    records = []
    for number, line in _lines(path):
        fields = _fields(line, path, number)
        if not fields:
            continue
        keyword = fields[0]
        if keyword == "scale":
            scale = _scale(fields, path, number)
        elif keyword in EXT_IGNORED:
            continue
        elif keyword in ("use", "node", "port", "merge", "cap"):
            records.append((number, fields))
        else:
            raise WeromError(f"{path}:{number}: unknown record {keyword!r}")
    if scale is None:
        raise WeromError(f"{path}: no scale record")

    ext = ExtFile(path, *scale)
    for number, fields in records:
        keyword = fields[0]
        try:
            if keyword == "use":
                transform = tuple(int(value) for value in fields[3:9])
                if len(transform) != 6:
                    raise ValueError
                ext.uses[fields[2]] = (fields[1], transform)
            elif keyword == "node":
                ext.nodes[fields[1]] = (_number(fields[3], path, number) * ext.cscale, int(fields[4]), int(fields[5]))
            elif keyword == "port":
                ext.ports[fields[1]] = (int(fields[3]), int(fields[4]))
            elif keyword == "merge":
                adjustment = _number(fields[3], path, number) * ext.cscale if len(fields) > 3 else 0.0
                ext.merges.append((fields[1], fields[2], adjustment))
            else:
                ext.caps.append((fields[1], fields[2], _number(fields[3], path, number) * ext.cscale))
        except (IndexError, ValueError):
            raise WeromError(f"{path}:{number}: cannot read this {keyword} record") from None
    return ext


def read_res_ext(path):
    """Resistor networks of extresist: rnodes and resistors, values as written."""
    path = str(path)
    result = ResExtFile(path)
    scale = None
    for number, line in _lines(path):
        fields = _fields(line, path, number)
        if not fields:
            continue
        keyword = fields[0]
        try:
            if keyword == "scale":
                scale = _scale(fields, path, number)
            elif keyword == "rnode":
                if scale is None:
                    raise WeromError(f"{path}:{number}: rnode before the scale record")
                result.rnodes[fields[1]] = (_number(fields[3], path, number) * scale[1], int(fields[4]), int(fields[5]))
            elif keyword == "resist":
                if scale is None:
                    raise WeromError(f"{path}:{number}: resist before the scale record")
                value = _number(fields[3], path, number) * scale[0] / 1000.0
                if value < 0:
                    raise WeromError(f"{path}:{number}: negative resistance")
                result.resistors.append((fields[1], fields[2], value))
            elif keyword in RES_EXT_IGNORED:
                continue
            else:
                raise WeromError(f"{path}:{number}: unknown record {keyword!r}")
        except (IndexError, ValueError):
            raise WeromError(f"{path}:{number}: cannot read this {keyword} record") from None
    if scale is None:
        raise WeromError(f"{path}: no scale record")
    return result


def _lines(path):
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise WeromError(f"{path}: cannot read: {error}") from None
    return enumerate(text.splitlines(), 1)


class _Groups:
    """Union-find over node names."""

    def __init__(self):
        self.parent = {}

    def find(self, name):
        parent = self.parent.setdefault(name, name)
        while parent != name:
            grand = self.parent.setdefault(parent, parent)
            self.parent[name] = grand
            name, parent = parent, grand
        return name

    def union(self, first, second):
        self.parent[self.find(first)] = self.find(second)


def match_instances(ext, layout, macros):
    """Magic's subcell ids -> DEF component names, matched by cell and placement."""
    to_dbu = ext.lscale * 10.0 * layout.dbu / 1000.0
    by_key = {}
    for component in layout.components.values():
        if component.master not in macros:
            raise WeromError(f"no LEF macro {component.master} (component {component.name})")
        a, b, c, d, e, f = def_file.placement_transform(component, macros[component.master], layout.dbu)
        by_key[(component.master, a, b, d, e, c, f)] = component.name

    matched = {}
    for use_id, (cell, (a, b, c, d, e, f)) in ext.uses.items():
        key = (cell, a, b, d, e, round(c * to_dbu), round(f * to_dbu))
        name = by_key.pop(key, None)
        if name is None:
            raise WeromError(f"{ext.path}: subcell {use_id} ({cell}) matches no component of {layout.path}")
        matched[use_id] = name
    if by_key:
        missing = sorted(by_key.values())
        raise WeromError(f"{layout.path}: {len(missing)} components have no subcell in {ext.path}: {' '.join(missing[:10])}")
    return matched


def _base(name):
    return RNODE_SUFFIX.sub("", name)


def build_nets(ext, res, layout, macros):
    """Every signal net of the DEF as an ExtractedNet."""
    instances = match_instances(ext, layout, macros)

    def def_pin(name):
        """(instance, pin) of a Magic name use_id/PIN, or (PIN, port) of a port label, else None."""
        if "/" in name:
            use_id, _, pin = name.rpartition("/")
            if use_id in instances:
                return instances[use_id], pin
            return None
        if name in layout.ports:
            return "PIN", name
        return None

    # connectivity of the .ext file
    groups = _Groups()
    for first, second, _ in ext.merges:
        groups.union(first, second)
    for name in ext.nodes:
        groups.find(name)
    for name in ext.ports:
        groups.find(name)

    net_of_pin = {}
    for net in layout.signal_nets():
        for connection in net.connections:
            net_of_pin[connection] = net.name

    # each .ext group belongs to the net of its pins
    group_net = _nets_of_groups(groups, def_pin, net_of_pin, f"{ext.path}: nets {{}} and {{}} are shorted in the layout (at {{}})")

    def net_of_name(name):
        return group_net.get(groups.find(name))

    substrate = defaultdict(float)
    for name, (cap, _, _) in ext.nodes.items():
        net = net_of_name(name)
        if net is not None:
            substrate[net] += cap
    for first, _, adjustment in ext.merges:
        net = net_of_name(first)
        if net is not None:
            substrate[net] += adjustment

    grounded_coupling = defaultdict(float)
    pair_coupling = defaultdict(float)
    for first, second, cap in ext.caps:
        net_a, net_b = net_of_name(first), net_of_name(second)
        if net_a == net_b:
            continue
        for net, other in ((net_a, net_b), (net_b, net_a)):
            if net is None:
                continue
            if other is None:
                grounded_coupling[net] += cap
            else:
                pair_coupling[(net, other)] += cap

    # a pair whose interaction adjustments outweigh its coupling stays grounded
    for (net, other), cap in list(pair_coupling.items()):
        if cap <= 0:
            grounded_coupling[net] += cap
            del pair_coupling[(net, other)]

    # resistor networks of extresist, one connected piece a net
    pieces = _Groups()
    for first, second, _ in res.resistors:
        pieces.union(first, second)
    piece_net = _nets_of_groups(pieces, def_pin, net_of_pin, f"{res.path}: one resistor network holds pins of {{}} and {{}} (at {{}})")
    resistors_of = defaultdict(list)
    for first, second, value in res.resistors:
        net = piece_net.get(pieces.find(first))
        if net is not None:
            resistors_of[net].append((first, second, value))

    to_um = ext.lscale * 10.0 / 1000.0
    coordinates = {name: (x * to_um, y * to_um) for name, (_, x, y) in res.rnodes.items()}

    nets = {}
    for net in layout.signal_nets():
        connections = [connection for connection in net.connections]
        if len(connections) < 2 and not net.routed:
            continue
        nets[net.name] = _assemble(net, connections, ext, res, coordinates, def_pin, resistors_of.get(net.name, []),
                                   substrate[net.name], grounded_coupling[net.name],
                                   {other: cap for (this, other), cap in pair_coupling.items() if this == net.name}, layout, macros)

    # far node of each coupling capacitor: the other net's node nearest to ours
    for net in nets.values():
        net.coupling = _place_coupling(net, nets)
    return nets


def _nets_of_groups(groups, def_pin, net_of_pin, clash):
    """Root of each group that holds a DEF pin -> that pin's net; a group with pins of two nets is an error."""
    group_net = {}
    for name in list(groups.parent):
        pin = def_pin(name)
        if pin is None or pin not in net_of_pin:
            continue
        root = groups.find(name)
        net = net_of_pin[pin]
        if group_net.setdefault(root, net) != net:
            raise WeromError(clash.format(group_net[root], net, name))
    return group_net


def _assemble(net, connections, ext, res, all_coordinates, def_pin, resistors, substrate, grounded, pairs, layout, macros):
    """Nodes, resistors and grounded capacitance of one net, before coupling is placed."""
    if substrate < 0:
        raise WeromError(f"{ext.path}: net {net.name} has negative substrate capacitance {substrate:.3f} aF")

    def node_name(name):
        pin = def_pin(name)
        if pin is None:
            return name
        instance, pin_name = pin
        return pin_name if instance == "PIN" else f"{instance}:{pin_name}"

    pins = [(instance, pin) for instance, pin in connections]
    pin_nodes = {pin_name if instance == "PIN" else f"{instance}:{pin_name}" for instance, pin_name in pins}
    coordinates = {name: all_coordinates[name] for resistor in resistors for name in resistor[:2] if name in all_coordinates}

    # a zero-ohm resistor joins its ends, unless both are pins
    shorts = _Groups()
    for first, second, value in resistors:
        if value > 0:
            continue
        roots = shorts.find(first), shorts.find(second)
        pins_at = [node_name(root) in pin_nodes for root in roots]
        if roots[0] == roots[1] or all(pins_at):
            continue
        keep, drop = roots if pins_at[0] else roots[::-1]
        shorts.parent[drop] = keep
        if keep not in coordinates and drop in coordinates:
            coordinates[keep] = coordinates[drop]
    resistors = [(shorts.find(first), shorts.find(second), value if value > 0 else MINIMUM_OHMS)
                 for first, second, value in resistors if shorts.find(first) != shorts.find(second)]

    renamed = {}
    counter = 0
    edges = []
    for first, second, value in resistors:
        ends = []
        for name in (first, second):
            if name not in renamed:
                mapped = node_name(name)
                if mapped in pin_nodes:
                    renamed[name] = mapped
                else:
                    counter += 1
                    renamed[name] = f"{net.name}:{counter}"
            ends.append(renamed[name])
        if ends[0] != ends[1]:
            edges.append((ends[0], ends[1], value / 1000.0))

    if resistors:
        missing = pin_nodes - {end for edge in edges for end in edge[:2]}
        if missing:
            raise WeromError(f"{res.path}: net {net.name} has no resistor at {' '.join(sorted(missing))}")

        # every pin on one resistor network
        joined = _Groups()
        for first, second, _ in edges:
            joined.union(first, second)
        apart = defaultdict(list)
        for name in sorted(pin_nodes):
            apart[joined.find(name)].append(name)
        if len(apart) > 1:
            listed = "; ".join(" ".join(names) for names in apart.values())
            raise WeromError(f"{res.path}: net {net.name} is open, its pins lie on {len(apart)} separate resistor networks: {listed}")

        nodes = {}
        for name, new in renamed.items():
            nodes[new] = coordinates.get(name)
    else:
        # no resistance extracted: every pin on one node
        nodes = {name: None for name in sorted(pin_nodes)}

    if resistors:
        _check_port_positions(net, layout, nodes, res.path)
    edges = _split_long_resistors(net.name, nodes, edges, counter)
    weights = _length_weights(nodes, edges)
    total_ground = (substrate + grounded) / 1000.0
    if total_ground < 0:
        raise WeromError(f"{ext.path}: net {net.name} has negative grounded capacitance {total_ground:.4f} fF")
    ground = {name: total_ground * weight for name, weight in weights.items()}

    driver = None
    drivers = []
    for instance, pin_name in pins:
        name = pin_name if instance == "PIN" else f"{instance}:{pin_name}"
        if instance == "PIN":
            direction = {"I": "O", "O": "I"}.get(layout.ports[pin_name].direction, "B")
        else:
            direction = macros[layout.components[instance].master].pins.get(pin_name)
            if direction is None:
                raise WeromError(f"{layout.path}: {instance} ({layout.components[instance].master}) has no pin {pin_name}")
        if direction in ("O", "B"):
            drivers.append(name)
    if len(drivers) == 1:
        driver = drivers[0]

    extracted = ExtractedNet(net.name, driver, pins, nodes, edges, ground, [], substrate / 1000.0,
                             sum(pairs.values()) / 1000.0 + grounded / 1000.0)
    extracted.pairs = {other: cap / 1000.0 for other, cap in pairs.items()}
    extracted.weights = weights
    return extracted


def _check_port_positions(net, layout, nodes, path):
    """A port must have a node of its own at its DEF pin, or the wire up to it would be lost."""
    for instance, pin in net.connections:
        if instance != "PIN":
            continue
        port = layout.ports[pin]
        at = nodes.get(pin)
        if at is None or port.x is None:
            raise WeromError(f"{path}: port {pin} of net {net.name} has no node with a position")
        gap = abs(at[0] - port.x / layout.dbu) + abs(at[1] - port.y / layout.dbu)
        if gap > PORT_TOLERANCE_UM:
            raise WeromError(f"{path}: port {pin} of net {net.name} sits {gap:.2f} um from its DEF pin")


def _split_long_resistors(net_name, nodes, edges, counter):
    """Resistors longer than MAX_SEGMENT_UM cut into equal pieces, with new nodes along them.

    extresist puts nodes only at breakpoints, so a straight run of a millimetre is one resistor,
    and its capacitance would otherwise sit at its two ends as a single pi section.
    """
    split = []
    for first, second, value in edges:
        a, b = nodes.get(first), nodes.get(second)
        length = abs(a[0] - b[0]) + abs(a[1] - b[1]) if a is not None and b is not None else 0.0
        pieces = math.ceil(length / MAX_SEGMENT_UM)
        if pieces <= 1:
            split.append((first, second, value))
            continue
        previous = first
        for index in range(1, pieces):
            counter += 1
            name = f"{net_name}:{counter}"
            fraction = index / pieces
            nodes[name] = (a[0] + fraction * (b[0] - a[0]), a[1] + fraction * (b[1] - a[1]))
            split.append((previous, name, value / pieces))
            previous = name
        split.append((previous, second, value / pieces))
    return split


def _length_weights(nodes, edges):
    """Share of each node: half the length of the wires that meet there, evenly where no wire has length."""
    weights = defaultdict(float)
    for first, second, _ in edges:
        a, b = nodes.get(first), nodes.get(second)
        if a is None or b is None:
            continue
        length = abs(a[0] - b[0]) + abs(a[1] - b[1])
        weights[first] += length / 2
        weights[second] += length / 2
    total = sum(weights.values())
    if total <= 0:
        return {name: 1.0 / len(nodes) for name in nodes}
    return {name: weights.get(name, 0.0) / total for name in nodes}


COUPLING_RANGE_UM = 5.0


def _segment_distances(points, segments):
    """Distance from each point to the nearest of the segments, um."""
    start = segments[:, None, 0:2]
    direction = segments[:, None, 2:4] - start
    length = np.maximum((direction ** 2).sum(axis=2), 1e-12)
    along = np.clip(((points[None, :, :] - start) * direction).sum(axis=2) / length, 0.0, 1.0)
    nearest = start + along[:, :, None] * direction
    return np.sqrt(((points[None, :, :] - nearest) ** 2).sum(axis=2)).min(axis=0)


def _geometry(net):
    names = [name for name, xy in net.nodes.items() if xy is not None]
    points = np.array([net.nodes[name] for name in names], dtype=float).reshape(-1, 2)
    segments = [net.nodes[name] * 2 for name in names]
    for first, second, _ in net.resistors:
        if net.nodes.get(first) is not None and net.nodes.get(second) is not None:
            segments.append(net.nodes[first] + net.nodes[second])
    return names, points, np.array(segments, dtype=float).reshape(-1, 4)


def _place_coupling(net, nets):
    """Coupling to each neighbour, spread by wire length over the nodes that lie within reach of it.

    The far end of each capacitor is the neighbour's node nearest to ours.
    """
    elements = []
    names, points, _ = _geometry(net)
    for other, cap in sorted(net.pairs.items()):
        far_names, far_points, far_segments = _geometry(nets[other])
        if not names or not far_names:
            here = max(net.weights, key=lambda name: (net.weights[name], name))
            elements.append((here, other, sorted(nets[other].nodes)[0], cap))
            continue
        distance = _segment_distances(points, far_segments)
        near = distance <= max(COUPLING_RANGE_UM, 1.01 * distance.min())
        weights = np.array([net.weights.get(name, 0.0) for name in names]) * near
        if weights.sum() <= 0:
            weights = near.astype(float)
        weights /= weights.sum()
        gaps = ((points[:, None, :] - far_points[None, :, :]) ** 2).sum(axis=2)
        nearest = gaps.argmin(axis=1)
        for index in np.flatnonzero(weights > 0):
            elements.append((names[index], other, far_names[nearest[index]], cap * weights[index]))
    return elements


def _spef_name(name):
    """A SPEF identifier: a trailing [index] stays a bus bit, other special characters are escaped."""
    bus = re.match(r"^(.*?)(\[\d+\])?$", name)
    stem, index = bus.group(1), bus.group(2) or ""
    return re.sub(r"([^A-Za-z0-9_])", r"\\\1", stem) + index


def _spef_node(name):
    instance, colon, rest = name.rpartition(":")
    if not colon:
        return _spef_name(name)
    return f"{_spef_name(instance)}:{_spef_name(rest)}"


def write_spef(nets, layout, macros, path, program="werom extract"):
    """Nets as SPEF in OHM and FF; written to a temporary name and renamed."""
    lines = [
        '*SPEF "IEEE 1481-1998"',
        f'*DESIGN "{layout.design}"',
        '*DATE "not recorded"',
        '*VENDOR "werom"',
        f'*PROGRAM "{program}"',
        '*VERSION "1"',
        '*DESIGN_FLOW "PIN_CAP NONE"',
        "*DIVIDER /",
        "*DELIMITER :",
        "*BUS_DELIMITER [ ]",
        "*T_UNIT 1 NS",
        "*C_UNIT 1 FF",
        "*R_UNIT 1 OHM",
        "*L_UNIT 1 HENRY",
        "",
    ]
    if layout.ports:
        lines.append("*PORTS")
        for port in sorted(layout.ports.values(), key=lambda item: item.name):
            lines.append(f"{_spef_name(port.name)} {port.direction}")
        lines.append("")

    for name in sorted(nets):
        net = nets[name]
        lines.append(f"*D_NET {_spef_name(net.name)} {net.total():.6g}")
        lines.append("*CONN")
        for instance, pin in net.pins:
            if instance == "PIN":
                lines.append(f"*P {_spef_name(pin)} {layout.ports[pin].direction}")
            else:
                master = layout.components[instance].master
                direction = macros[master].pins[pin]
                lines.append(f"*I {_spef_name(instance)}:{_spef_name(pin)} {direction} *D {master}")
        lines.append("*CAP")
        index = 0
        for node, value in net.ground.items():
            if value == 0:
                continue
            index += 1
            lines.append(f"{index} {_spef_node(node)} {value:.6g}")
        for node, other, far, value in net.coupling:
            index += 1
            lines.append(f"{index} {_spef_node(node)} {_spef_node(far)} {value:.6g}")
        if net.resistors:
            lines.append("*RES")
            for index, (first, second, value) in enumerate(net.resistors, 1):
                lines.append(f"{index} {_spef_node(first)} {_spef_node(second)} {value * 1000.0:.6g}")
        lines.append("*END")
        lines.append("")

    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_name(path.name + ".partial")
    temporary.write_text("\n".join(lines))
    temporary.replace(path)


def extract(def_path, ext_path, res_ext_path, lef_paths, spef_path):
    layout = def_file.read_def(def_path)
    macros = def_file.read_lef(lef_paths)
    nets = build_nets(read_ext(ext_path), read_res_ext(res_ext_path), layout, macros)
    write_spef(nets, layout, macros, spef_path)
    return nets


def register(subparsers):
    parser = subparsers.add_parser("extract", help="write Magic's resistance extraction of a routed layout as SPEF")
    parser.add_argument("--def", dest="def_path", required=True, help="routed DEF, for instance and net names")
    parser.add_argument("--ext", required=True, help="the top cell's .ext file")
    parser.add_argument("--res-ext", required=True, help="the top cell's .res.ext file")
    parser.add_argument("--lef", action="append", required=True, help="LEF with the cells' sizes and pins (repeatable)")
    parser.add_argument("--out", required=True, help="SPEF file to write")
    parser.set_defaults(handler=_command)


def _command(args):
    nets = extract(args.def_path, args.ext, args.res_ext, args.lef, args.out)
    lumped = sum(1 for net in nets.values() if not net.resistors)
    print(f"wrote {args.out}: {len(nets)} nets, {lumped} without resistance")
    return 0

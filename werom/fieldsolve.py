"""Capacitance per um of long straight wires from a 2-D field solve over the substrate.

We solve div(eps grad V) = 0 in the cross-section by finite volumes on a
rectangular grid that is fine at the conductor edges and grows away from them.
The substrate is a grounded plane under the lowest dielectric of the stack, and
the far boundary (sides and top) is either open (no flux) or grounded. The two
bound the true value from below and above, which is how we size the domain.
"""

import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import scipy.sparse as sparse
from scipy.sparse.linalg import splu

from werom.errors import WeromError
from werom.itf import Conductor, Dielectric, Stack, read_itf
from werom.tools.revision import revision

EPSILON_0 = 8.8541878128e-3  # fF/um
FAR = 200.0
SLOPE = 0.3
TOLERANCE = 1e-9


@dataclass
class Box:
    """A conductor's cross-section in um; conductor None is grounded."""

    conductor: str | None
    left: float
    bottom: float
    right: float
    top: float


@dataclass
class Solution:
    names: list[str]
    matrix: np.ndarray  # Maxwell capacitance matrix, fF/um
    nodes: int

    def ground(self, name):
        row = self.names.index(name)
        return float(self.matrix[row].sum())

    def total(self, name):
        row = self.names.index(name)
        return float(self.matrix[row, row])

    def coupling(self, first, second):
        return float(-self.matrix[self.names.index(first), self.names.index(second)])


@dataclass
class WireCapacitance:
    layer: str
    width: float
    spacing: float | None
    ground: float
    coupling: float
    nodes: int

    @property
    def total(self):
        return self.ground + self.coupling


def graded_lines(start, stop, breaks, features, finest, slope, coarsest):
    """Grid lines through every break, spaced finest at the features and growing by slope with distance."""
    points = sorted({round(value, 9) for value in breaks if start <= value <= stop} | {start, stop})
    features = np.asarray(sorted(features), dtype=float)
    cluster = np.geomspace(1e-8, 1.0, 300)
    lines = [points[0]]
    for low, high in zip(points, points[1:]):
        fraction = np.unique(np.concatenate([[0.0, 1.0], cluster, 1.0 - cluster, np.linspace(0.0, 1.0, 101)]))
        where = low + (high - low) * fraction
        if features.size:
            distance = np.min(np.abs(where[:, None] - features[None, :]), axis=1)
        else:
            distance = np.full_like(where, np.inf)
        size = np.minimum(finest + slope * distance, coarsest)
        density = np.concatenate([[0.0], np.cumsum(0.5 * (1 / size[1:] + 1 / size[:-1]) * np.diff(where))])
        count = max(1, math.ceil(density[-1] - 1e-6))
        lines.extend(np.interp(np.linspace(0.0, density[-1], count + 1)[1:], density, where))
        lines[-1] = high
    return np.array(lines)


def _permittivity(dielectrics, heights):
    tops = np.array([layer.top for layer in dielectrics])
    values = np.array([layer.permittivity for layer in dielectrics])
    index = np.searchsorted(tops, heights, side="right")
    return values[np.minimum(index, len(values) - 1)]


def _laplacian(x, y, permittivity):
    """Finite-volume matrix on the nodes, cell permittivity of shape (nx-1, ny-1)."""
    nx, ny = len(x), len(y)
    dx, dy = np.diff(x), np.diff(y)
    index = np.arange(nx * ny).reshape(nx, ny)

    # x edges: the dual face takes half of the cell below and half of the cell above
    face = np.zeros((nx - 1, ny))
    face[:, :-1] += permittivity * dy[None, :] / 2
    face[:, 1:] += permittivity * dy[None, :] / 2
    across_x = face / dx[:, None]

    # y edges
    face = np.zeros((nx, ny - 1))
    face[:-1, :] += permittivity * dx[:, None] / 2
    face[1:, :] += permittivity * dx[:, None] / 2
    across_y = face / dy[None, :]

    first = np.concatenate([index[:-1, :].ravel(), index[:, :-1].ravel()])
    second = np.concatenate([index[1:, :].ravel(), index[:, 1:].ravel()])
    conductance = np.concatenate([across_x.ravel(), across_y.ravel()])
    rows = np.concatenate([first, second, first, second])
    columns = np.concatenate([first, second, second, first])
    values = np.concatenate([conductance, conductance, -conductance, -conductance])
    return sparse.csr_matrix((values, (rows, columns)), shape=(nx * ny, nx * ny))


def solve(dielectrics, boxes, left, right, top, finest, refine=1, grounded=False):
    """Maxwell capacitance matrix per um of the named conductors in boxes.

    dielectrics are horizontal layers from height 0 up, each with bottom, top
    and permittivity (the ITF's), and the top one goes on above the stack. A
    box may reach an open side of the domain, which then acts as a mirror, so
    a plate across the whole width is infinitely wide.
    """
    if refine <= 0:
        raise WeromError(f"refine must be positive, got {refine}")
    names = list(dict.fromkeys(box.conductor for box in boxes if box.conductor is not None))
    if not names:
        raise WeromError("no conductor to solve for")
    for box in boxes:
        if box.right <= box.left or box.top < box.bottom:
            raise WeromError(f"conductor {box.conductor} has an empty cross-section")
        if box.left < left or box.right > right or box.bottom <= 0 or box.top >= top:
            raise WeromError(f"conductor {box.conductor} is not inside the domain")

    # grid
    x_edges = [value for box in boxes for value in (box.left, box.right)]
    y_edges = [value for box in boxes for value in (box.bottom, box.top)]
    interfaces = [layer.top for layer in dielectrics]
    coarsest = max(right - left, top) / 10
    x = graded_lines(left, right, x_edges, x_edges, finest / refine, SLOPE / refine, coarsest / refine)
    y = graded_lines(0.0, top, y_edges + interfaces, y_edges, finest / refine, SLOPE / refine, coarsest / refine)
    cells = _permittivity(dielectrics, 0.5 * (y[1:] + y[:-1]))
    matrix = _laplacian(x, y, np.broadcast_to(cells[None, :], (len(x) - 1, len(y) - 1)))

    # node labels: -1 free, 0 ground, k + 1 conductor k
    label = np.full((len(x), len(y)), -1)
    label[:, 0] = 0
    if grounded:
        label[0, :] = label[-1, :] = label[:, -1] = 0
    for box in boxes:
        columns = (x >= box.left - TOLERANCE) & (x <= box.right + TOLERANCE)
        rows = (y >= box.bottom - TOLERANCE) & (y <= box.top + TOLERANCE)
        inside = np.ix_(columns, rows)
        value = 0 if box.conductor is None else names.index(box.conductor) + 1
        taken = label[inside]
        if np.any((taken != -1) & (taken != value)):
            raise WeromError(f"conductor {box.conductor} touches another conductor or the substrate")
        label[inside] = value
    label = label.ravel()

    free = label == -1
    fixed = ~free
    solver = splu(matrix[free][:, free].tocsc())
    coupling_to_fixed = matrix[free][:, fixed]
    capacitance = np.zeros((len(names), len(names)))
    for column, name in enumerate(names):
        potential = np.zeros(len(label))
        potential[label == column + 1] = 1.0
        potential[free] = solver.solve(-(coupling_to_fixed @ potential[fixed]))
        charge = matrix @ potential
        for row in range(len(names)):
            capacitance[row, column] = EPSILON_0 * charge[label == row + 1].sum()
    return Solution(names, 0.5 * (capacitance + capacitance.T), len(label))


def wire_capacitance(stack, layer, width, spacing=None, far=FAR, refine=1, grounded=False, shields=()):
    """One wire, or two at a spacing, of a conductor of the stack, centred at x = 0.

    shields are grounded boxes, for example the Metal1 rails under the wire.
    """
    conductor = stack.conductor(layer)
    if width <= 0:
        raise WeromError(f"width must be positive, got {width}")
    if spacing is not None and spacing <= 0:
        raise WeromError(f"spacing must be positive, got {spacing}")
    if far <= 2 * width + (spacing or 0):
        raise WeromError(f"the far boundary at {far} um is too close to the wires")

    if spacing is None:
        boxes = [Box("wire", -width / 2, conductor.bottom, width / 2, conductor.top)]
    else:
        boxes = [
            Box("wire", -spacing / 2 - width, conductor.bottom, -spacing / 2, conductor.top),
            Box("neighbour", spacing / 2, conductor.bottom, spacing / 2 + width, conductor.top),
        ]
    sizes = [width, conductor.thickness] + ([spacing] if spacing else [])
    solution = solve(
        stack.dielectrics,
        boxes + list(shields),
        -far,
        far,
        conductor.top + far,
        min(sizes) / 4,
        refine=refine,
        grounded=grounded,
    )
    coupling = solution.coupling("wire", "neighbour") if spacing else 0.0
    return WireCapacitance(layer, width, spacing, solution.ground("wire"), coupling, solution.nodes)


def substrate_raised(stack):
    """The stack with its lowest dielectric taken into the substrate, for the sensitivity to the plane's height."""
    step = stack.dielectrics[0].top
    dielectrics = [Dielectric(layer.name, layer.bottom - step, layer.top - step, layer.permittivity) for layer in stack.dielectrics[1:]]
    conductors = {
        name: Conductor(name, conductor.bottom - step, conductor.top - step, conductor.min_width, conductor.min_spacing)
        for name, conductor in stack.conductors.items()
        if conductor.bottom >= step
    }
    return Stack(stack.path, stack.technology, dielectrics, conductors, stack.vias)


def convergence(stack, layer, width, levels=(1, 2, 4, 8), far=FAR):
    """Ground capacitance at each refinement and the Richardson estimate from the last three."""
    values = [wire_capacitance(stack, layer, width, far=far, refine=level).ground for level in levels]
    first, second, third = values[-3:]
    ratio = (first - second) / (second - third)
    order = math.log2(ratio) if ratio > 1 else 1.0
    return values, third + (third - second) / (2**order - 1), order


# readers of the extractors' own data

def _text(path):
    try:
        return Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise WeromError(f"{path}: cannot read: {error}") from None


def routing_layers(lef_path):
    """(default width, direction) of every routing layer of a technology LEF, lowest first."""
    layers = {}
    for match in re.finditer(r"^\s*LAYER\s+(\S+)\s*$(.*?)^\s*END\s+\1\s*$", _text(lef_path), re.M | re.S):
        body = match.group(2)
        if not re.search(r"^\s*TYPE\s+ROUTING\s*;", body, re.M):
            continue
        width = re.search(r"^\s*WIDTH\s+([\d.]+)\s*;", body, re.M)
        direction = re.search(r"^\s*DIRECTION\s+(HORIZONTAL|VERTICAL)\s*;", body, re.M)
        if width is None or direction is None:
            raise WeromError(f"{lef_path}: routing layer {match.group(1)} has no WIDTH or DIRECTION")
        layers[match.group(1)] = (float(width.group(1)), direction.group(1).lower())
    if not layers:
        raise WeromError(f"{lef_path}: no routing layer; is this a technology LEF?")
    return layers


def magic_rules(tech_path):
    """(areacap aF/um^2, perimeter aF/um) of each plane in the nominal variant of Magic's extract section."""
    rules = {}
    nominal = True
    for line in _text(tech_path).splitlines():
        words = line.split("#", 1)[0].split()
        if not words:
            continue
        if words[0] == "variants":
            nominal = "()" in words[1].split(",") or words[1] == "*"
            continue
        if nominal and words[0] in ("defaultareacap", "defaultperimeter") and len(words) == 4:
            rules.setdefault(words[2], {}).setdefault(words[0], float(words[3]))
    return rules


def magic_isolated(rules, layer, width, path):
    values = rules.get(layer.lower(), {})
    if "defaultareacap" not in values or "defaultperimeter" not in values:
        raise WeromError(f"{path}: no defaultareacap and defaultperimeter for plane {layer.lower()}")
    return (values["defaultareacap"] * width + 2 * values["defaultperimeter"]) * 1e-3


def rcx_isolated(rules_path, index, width):
    """OpenRCX's table over the substrate at its widest spacing: coupling plus fringe, on both sides, in fF/um."""
    text = _text(rules_path)
    match = re.search(rf"^Metal {index} OVER 0\s*\nDIST count (\d+) width ([\d.eE+-]+)\s*\n(.*?)^END DIST", text, re.M | re.S)
    if match is None:
        raise WeromError(f"{rules_path}: no table Metal {index} OVER 0")
    if abs(float(match.group(2)) - width) > 1e-6:
        raise WeromError(f"{rules_path}: Metal {index} OVER 0 is for width {match.group(2)}, not {width:g}")
    rows = [line.split() for line in match.group(3).strip().splitlines()]
    if len(rows) != int(match.group(1)) or any(len(row) != 4 for row in rows):
        raise WeromError(f"{rules_path}: Metal {index} OVER 0 does not hold {match.group(1)} rows of four numbers")
    spacing, coupling, fringe, _ = (float(value) for value in rows[-1])
    return 2 * (coupling + fringe) * 1e3, spacing


def _routes(statement):
    """(layer, [points]) of each wire of a DEF net, with '*' filled in; vias and patches are left out."""
    wires = []
    for part in re.split(r"\+\s*ROUTED|\bNEW\b", statement)[1:]:
        part = re.sub(r"RECT\s*\([^)]*\)", "", part.split("+", 1)[0])
        layer = part.split()[0]
        points = []
        for x, y in re.findall(r"\(\s*(\S+)\s+(\S+)(?:\s+\S+)?\s*\)", part):
            x = points[-1][0] if x == "*" else int(x)
            y = points[-1][1] if y == "*" else int(y)
            points.append((x, y))
        wires.append((layer, points))
    return wires


def routed_nets(def_path):
    """Per net: wire length in um on each layer and the number of pins."""
    text = _text(def_path)
    units = re.search(r"^\s*UNITS\s+DISTANCE\s+MICRONS\s+(\d+)", text, re.M)
    section = re.search(r"^NETS\s+\d+\s*;(.*?)^END NETS", text, re.M | re.S)
    if units is None or section is None:
        raise WeromError(f"{def_path}: no UNITS or NETS section")
    scale = int(units.group(1))
    nets = {}
    for statement in section.group(1).split(";"):
        name = re.match(r"\s*-\s+(\S+)", statement)
        if name is None:
            continue
        lengths = {}
        for layer, points in _routes(statement):
            for (x1, y1), (x2, y2) in zip(points, points[1:]):
                lengths[layer] = lengths.get(layer, 0.0) + (abs(x2 - x1) + abs(y2 - y1)) / scale
        pins = len(re.findall(r"\(\s*\S+\s+\S+\s*\)", statement.split("+", 1)[0]))
        nets[name.group(1)] = (lengths, pins)
    return nets


def followpin_rails(def_path, layer):
    """Width and pitch in um of the horizontal power rails on a layer."""
    text = _text(def_path)
    scale = int(re.search(r"^\s*UNITS\s+DISTANCE\s+MICRONS\s+(\d+)", text, re.M).group(1))
    pattern = rf"(?:ROUTED|NEW)\s+{layer}\s+(\d+)\s+\+\s+SHAPE\s+FOLLOWPIN\s+\(\s*\S+\s+(-?\d+)\s*\)"
    rails = re.findall(pattern, text)
    heights = sorted({int(y) for _, y in rails})
    if len(heights) < 2:
        raise WeromError(f"{def_path}: fewer than two FOLLOWPIN rails on {layer}")
    widths = sorted(int(width) for width, _ in rails)
    return widths[len(widths) // 2] / scale, float(np.median(np.diff(heights))) / scale


# per-um values of the extractors on the routed nets

FIT_LENGTH = 50.0
FIT_COUPLING = 0.05
RAIL_REACH = 30.0


@dataclass
class LayerFit:
    nets: list[str]
    layers: list[str]
    values: np.ndarray  # fF/um of each layer, then fF per pin
    errors: np.ndarray
    worst: float  # largest residual, fF


def fit_layers(nets, totals):
    """Least-squares capacitance per um of each layer and per pin over the given nets."""
    layers = sorted({layer for name in nets for layer in nets[name][0]})
    matrix = np.array([[nets[name][0].get(layer, 0.0) for layer in layers] + [nets[name][1]] for name in nets])
    target = np.array([totals[name] for name in nets])
    if len(target) <= matrix.shape[1]:
        raise WeromError(f"{len(target)} nets cannot fix {matrix.shape[1]} unknowns")
    values, *_ = np.linalg.lstsq(matrix, target, rcond=None)
    residual = target - matrix @ values
    variance = residual @ residual / (len(target) - matrix.shape[1])
    errors = np.sqrt(np.diag(variance * np.linalg.inv(matrix.T @ matrix)))
    return LayerFit(list(nets), layers, values, errors, float(np.max(np.abs(residual))))


def _net_totals(spef_path):
    from werom.spef import read_spef

    parsed = read_spef(spef_path)
    totals = {}
    for name, net in parsed.nets.items():
        coupling = sum(element.value for element in net.capacitors if element.node2 is not None)
        totals[name] = (net.total_capacitance, coupling)
    return totals


def over_rails(stack, layer, width, rail_layer, rail_width, pitch, refine):
    """Ground capacitance over parallel grounded rails, averaged over the wire's offset from them."""
    rail = stack.conductor(rail_layer)
    values = []
    for offset in (0.0, pitch / 4, pitch / 2):
        count = int(RAIL_REACH / pitch)
        rails = [
            Box(None, offset + k * pitch - rail_width / 2, rail.bottom, offset + k * pitch + rail_width / 2, rail.top)
            for k in range(-count, count + 1)
        ]
        values.append(wire_capacitance(stack, layer, width, refine=refine, shields=rails).ground)
    return float(np.mean(values))


# werom fieldsolve

COMPARED_LAYERS = ("Metal2", "Metal3", "Metal4", "Metal5")
RAIL_LAYER = "Metal1"
REPORT_REFINE = 4


def _ratio(value, reference):
    return f"{value / reference:.3f}"


def comparison(args):
    """The tables of the report: isolated wires against the rules, then the routed nets."""
    stack = read_itf(args.itf)
    layers = routing_layers(args.lef)
    index = {name: position + 1 for position, name in enumerate(layers)}
    for name in COMPARED_LAYERS + (RAIL_LAYER,):
        if name not in layers:
            raise WeromError(f"{args.lef}: no routing layer {name}")
    magic = magic_rules(args.magic_tech)
    raised = substrate_raised(stack)
    lines = [f"Commit: {revision()}", ""]

    # isolated wires
    lines += [
        f"Isolated wire to ground in aF/um, field solve at refine {REPORT_REFINE}, open boundary {FAR:g} um from the wire",
        "",
        "layer    width  bottom   field   Magic   OpenRCX  Magic/FS  OpenRCX/FS  raised",
    ]
    rules = {}
    for name in COMPARED_LAYERS:
        width = layers[name][0]
        conductor = stack.conductor(name)
        field = wire_capacitance(stack, name, width, refine=REPORT_REFINE).ground
        rules_magic = magic_isolated(magic, name, width, args.magic_tech)
        rules_rcx, _ = rcx_isolated(args.rcx_rules, index[name], width)
        up = wire_capacitance(raised, name, width, refine=REPORT_REFINE).ground
        rules[name] = (rules_magic, rules_rcx)
        lines.append(
            f"{name:8s} {width:5.2f}  {conductor.bottom:5.2f}  {field * 1e3:6.1f}  {rules_magic * 1e3:6.1f}  {rules_rcx * 1e3:7.1f}"
            f"  {_ratio(rules_magic, field):>8s}  {_ratio(rules_rcx, field):>10s}  {up * 1e3:6.1f}"
        )

    lines += [
        "",
        "bottom: height of the wire over the substrate plane, um",
        f"raised: field solve with the plane at the top of {stack.dielectrics[0].name}, {stack.dielectrics[0].top:g} um higher",
    ]

    # grid and boundary
    values, estimate, order = convergence(stack, "Metal5", layers["Metal5"][0])
    grounded = wire_capacitance(stack, "Metal5", layers["Metal5"][0], refine=REPORT_REFINE, grounded=True).ground
    near = [wire_capacitance(stack, "Metal5", layers["Metal5"][0], far=far, refine=2, grounded=flag).ground for far in (20.0, 50.0) for flag in (False, True)]
    lines += [
        "",
        "Metal5 at refine 1, 2, 4, 8: " + ", ".join(f"{value * 1e3:.3f}" for value in values)
        + f" aF/um, extrapolated {estimate * 1e3:.3f} (order {order:.2f})",
        f"Metal5 with the far boundary grounded instead of open: {grounded * 1e3:.3f} aF/um",
        f"Metal5 at refine 2 with the boundary at 20 um: {near[0] * 1e3:.2f} open, {near[1] * 1e3:.2f} grounded;"
        f" at 50 um: {near[2] * 1e3:.2f} open, {near[3] * 1e3:.2f} grounded",
    ]

    # routed nets
    nets = routed_nets(args.def_file)
    ours = _net_totals(args.magic_spef)
    theirs = _net_totals(args.rcx_spef)
    chosen = {
        name: route
        for name, route in nets.items()
        if sum(route[0].values()) >= FIT_LENGTH and name in ours and name in theirs and ours[name][1] <= FIT_COUPLING * ours[name][0]
    }
    fits = [fit_layers(chosen, {name: totals[name][0] for name in chosen}) for totals in (ours, theirs)]
    rail_width, pitch = followpin_rails(args.def_file, RAIL_LAYER)
    lines += [
        "",
        f"Routed nets: {len(chosen)} of {len(nets)} nets with at least {FIT_LENGTH:g} um of wire and Magic coupling under {FIT_COUPLING:.0%} of the total",
        "fitted as capacitance per um of each layer plus a constant per pin, aF/um (one standard error)",
        f"field solve over {RAIL_LAYER} rails {rail_width:g} um wide at a {pitch:g} um pitch, for the layers that run along them",
        "",
        "layer    longest run         Magic        OpenRCX      over rails  Magic/FS  OpenRCX/FS",
    ]
    for name in COMPARED_LAYERS:
        runs = {net: chosen[net][0].get(name, 0.0) for net in chosen}
        longest = max(runs, key=runs.get)
        row = fits[0].layers.index(name) if name in fits[0].layers else None
        if row is None:
            lines.append(f"{name:8s} none")
            continue
        cells = [f"{fit.values[row] * 1e3:6.1f} +-{fit.errors[row] * 1e3:4.1f}" for fit in fits]
        text = f"{name:8s} {longest:8s} {runs[longest]:6.0f} um  {cells[0]}  {cells[1]}"
        if layers[name][1] == "horizontal":
            context = over_rails(stack, name, layers[name][0], RAIL_LAYER, rail_width, pitch, REPORT_REFINE)
            text += f"  {context * 1e3:6.1f}    {_ratio(fits[0].values[row], context):>8s}  {_ratio(fits[1].values[row], context):>10s}"
        lines.append(text)

    # the longest run of each horizontal layer by hand
    lines += ["", "longest runs, less the other layers at each extractor's isolated rule and the pins at its fitted constant:"]
    for name in COMPARED_LAYERS:
        if layers[name][1] != "horizontal":
            continue
        net = max(chosen, key=lambda candidate: chosen[candidate][0].get(name, 0.0))
        lengths, pins = chosen[net]
        cells = []
        for column, (label, totals, fit) in enumerate((("Magic", ours, fits[0]), ("OpenRCX", theirs, fits[1]))):
            rest = sum(rules[other][column] * length for other, length in lengths.items() if other != name and other in rules)
            per_um = (totals[net][0] - rest - pins * fit.values[-1]) / lengths[name]
            cells.append(f"{label} {totals[net][0]:.2f} fF, {per_um * 1e3:.1f} aF/um")
        lines.append(f"  {net} ({lengths[name]:.0f} um of {name}, {pins} pins): " + "; ".join(cells))
    lines += [
        "",
        "per pin: " + ", ".join(f"{label} {fit.values[-1]:.3f} +-{fit.errors[-1]:.3f} fF" for label, fit in zip(("Magic", "OpenRCX"), fits)),
        "largest residual: " + ", ".join(f"{label} {fit.worst:.2f} fF" for label, fit in zip(("Magic", "OpenRCX"), fits)),
        "nets: " + " ".join(sorted(chosen)),
    ]
    return "\n".join(lines) + "\n"


def _print_wire(stack, args):
    result = wire_capacitance(stack, args.layer, args.width, args.spacing, args.far, args.refine, args.grounded)
    coarse = wire_capacitance(stack, args.layer, args.width, args.spacing, args.far, args.refine / 2, args.grounded)
    boundary = "grounded" if args.grounded else "open"
    spacing = f", spacing {args.spacing:g} um" if args.spacing else ""
    print(f"{args.layer} width {args.width:g} um{spacing}, {boundary} boundary at {args.far:g} um, refine {args.refine:g}, {result.nodes} nodes")
    print(f"  to ground      {result.ground * 1e3:8.2f} aF/um")
    if args.spacing:
        print(f"  to neighbour   {result.coupling * 1e3:8.2f} aF/um")
        print(f"  total          {result.total * 1e3:8.2f} aF/um")
    print(f"  at refine {args.refine / 2:g}: total {coarse.total * 1e3:.2f} aF/um ({coarse.total / result.total - 1:+.2%})")


def register(subparsers):
    parser = subparsers.add_parser("fieldsolve", help="capacitance per um of long wires from a 2-D field solve of the ITF stack")
    parser.add_argument("--itf", required=True, help="interconnect stack (ITF)")
    parser.add_argument("--layer", help="conductor of the ITF, for example Metal5")
    parser.add_argument("--width", type=float, help="wire width in um")
    parser.add_argument("--spacing", type=float, help="solve two wires at this spacing in um")
    parser.add_argument("--far", type=float, default=FAR, help=f"distance of the far boundary in um (default {FAR:g})")
    parser.add_argument("--refine", type=float, default=REPORT_REFINE, help=f"grid refinement (default {REPORT_REFINE})")
    parser.add_argument("--grounded", action="store_true", help="ground the far boundary instead of leaving it open")
    compare = parser.add_argument_group("comparison with the extractors on a routed layout")
    compare.add_argument("--compare", action="store_true", help="print the tables of reports/wire_capacitance.txt")
    compare.add_argument("--lef", help="technology LEF, for the routing widths")
    compare.add_argument("--def", dest="def_file", help="routed DEF")
    compare.add_argument("--magic-spef", help="SPEF of werom extract")
    compare.add_argument("--rcx-spef", help="SPEF of OpenRCX")
    compare.add_argument("--magic-tech", help="Magic tech file with the extract section")
    compare.add_argument("--rcx-rules", help="OpenRCX rules file")
    parser.set_defaults(handler=_command)


def _command(args):
    if args.compare:
        missing = [option for option in ("lef", "def_file", "magic_spef", "rcx_spef", "magic_tech", "rcx_rules") if getattr(args, option) is None]
        if missing:
            raise WeromError("--compare needs " + ", ".join("--" + option.replace("_file", "").replace("_", "-") for option in missing))
        sys.stdout.write(comparison(args))
        return 0
    if args.layer is None or args.width is None:
        raise WeromError("give --layer and --width, or --compare")
    _print_wire(read_itf(args.itf), args)
    return 0

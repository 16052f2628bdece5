"""werom study: the six methods of werom.study against ngspice on lines, trees, netbench nets, RLC cases and a coupled pair."""

import json
import os
import random
import re
import shutil
import time
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from werom import mna, netlist, response, spef, units
from werom.checks import steps
from werom.circuit import Capacitor, Circuit, Resistor
from werom.errors import SimulationError, WeromError
from werom.study import METHODS
from werom.tools import ngspice
from werom.tools.revision import revision

ROOT = Path(__file__).resolve().parents[2]
SAMPLE_SPEF = ROOT / "tests" / "cases" / "netbench.spef"
SAMPLE_NETS = ROOT / "tests" / "cases" / "netbench_sample_nets.txt"
LIBERTY = ROOT / "liberty" / "werom_sg13g2_typ.lib"
RLC_CASES = tuple(ROOT / "tests" / "cases" / "rlc" / f"{name}.sp" for name in ("peec", "package", "wire"))
PAIR = ("c3_n2", "c4_n2")

RC_ORDERS = (1, 2, 4, 8, 16)
RLC_ORDERS = (10, 20, 30, 40, 60, 80)
RC_SLEWS = (10.0, 60.0, 250.0)
RLC_SLEWS = (100.0, 200.0, 400.0)
EDGES = ("rise", "fall")

# Metal2 at 0.2 um: the kit's sheet resistance of 88 mOhm/sq and the field solve of reports/wire_capacitance.txt
OHM_PER_UM = 0.44
FF_PER_UM = 0.0714
LINE_LENGTHS_UM = (100, 300, 1000, 3000)
LINE_SECTION_UM = 1.0
LINE_LOAD_FF = 3.0

# random trees on Metal2 to Metal5 (ohm and fF per um at 0.2 um width)
TREE_SEED = 7321
TREE_LAYERS = ((0.44, 0.0714), (0.44, 0.0639), (0.44, 0.0593), (0.44, 0.0559))
TREE_SIZES = ((50, 3), (120, 4), (250, 6), (500, 8))
TREE_SEGMENT_UM = (2.0, 25.0)
TREE_STRAIGHT = 0.6
TREE_PIN_FF = 2.0

QUICK_NETS = ("c2_n1",)
QUICK_LINES = (300,)
QUICK_TREES = TREE_SIZES[:1]
QUICK_RLC = ("wire",)
QUICK_RC_ORDERS = (1, 2, 4, 8)
QUICK_RLC_ORDERS = (10, 30)
QUICK_SLEWS = {"rc": (60.0,), "rlc": (200.0,)}

MOMENT_TOLERANCE = 1e-6
# An exact moment far below the size m_(j+1)^2 / m_(j+2) that its neighbours give it (m0 of a
# crosstalk function is zero) is held to a share of that size instead of its own.
NEGLIGIBLE = 1e-3
REFINE_STEPS = 8
# Re z below this share of |z| is round-off on the imaginary axis, not a right-half-plane zero.
AXIS = 1e-9

# The ngspice run only has to reach every sink's first 80% crossing, since the settled
# value comes from the DC solve. It starts at a few mean delays and doubles.
WINDOW_DELAYS = 6.0
WINDOW_FLOOR_PS = 20.0
WINDOW_TRIES = 6

# A model whose horizon would leave response.measure's grid coarser than rise / EDGE_STEPS
# (a pole close to the axis) is searched from t = 0 in chunks instead.
EDGE_STEPS = 50
CHUNK_POINTS = 20000
SCAN_POINTS = 4_000_000

# poles kept in results.json, for the pole plot
POLE_METHODS = ("awe", "pvl", "pvl_update")
# PVL is asked for this order on the lines too, to show where it stops in double precision
CONVERGENCE_ORDER = 24


@dataclass
class State:
    """Which drivers switch for one measurement: +1 with the victim, -1 against it."""

    label: str
    signs: dict
    sinks: list


@dataclass
class Case:
    name: str
    group: str
    circuit: Circuit
    drivers: list
    states: list
    s0: float
    orders: tuple
    slews: tuple
    note: str = ""

    @property
    def paired(self):
        return len(self.drivers) > 1


def single(name, group, circuit, s0, orders, slews, note=""):
    state = State("alone", {circuit.driver: 1}, list(circuit.sinks))
    return Case(name, group, circuit, [circuit.driver], [state], s0, tuple(orders), tuple(slews), note)


# lines and trees

def line_circuit(length_um):
    """A uniform Metal2 line in pi sections of LINE_SECTION_UM, driven at one end, LINE_LOAD_FF at the other."""
    count = round(length_um / LINE_SECTION_UM)
    ohms = OHM_PER_UM * LINE_SECTION_UM * units.OHM
    half = FF_PER_UM * LINE_SECTION_UM / 2
    nodes = ["in"] + [f"n{k}" for k in range(1, count + 1)]
    resistors = [Resistor(f"R{k}", nodes[k - 1], nodes[k], ohms) for k in range(1, count + 1)]
    capacitors = [Capacitor(f"C{k}", nodes[k], None, 2 * half if 0 < k < count else half) for k in range(count + 1)]
    capacitors.append(Capacitor("Cload", nodes[-1], None, LINE_LOAD_FF))
    return Circuit(f"line_{length_um / 1000:g}mm", "in", [nodes[-1]], resistors, capacitors)


def tree_circuit(name, size, sinks, rng):
    """A random routed tree of size nodes behind an ideal driver, with sinks at some of its leaves."""
    driver = "drv"
    nodes, children = [driver], {driver: 0}
    resistors, capacitors = [], []
    tip = driver
    for k in range(1, size + 1):
        parent = tip if rng.random() < TREE_STRAIGHT else rng.choice(nodes)
        node = f"t{k}"
        length = rng.uniform(*TREE_SEGMENT_UM)
        ohms, farads = rng.choice(TREE_LAYERS)
        resistors.append(Resistor(f"R{k}", parent, node, ohms * length * units.OHM))
        for end in (parent, node):
            if end != driver:
                capacitors.append(Capacitor(f"C{k}{end}", end, None, farads * length / 2))
        nodes.append(node)
        children[node] = 0
        children[parent] += 1
        if parent == tip:
            tip = node

    leaves = [node for node in nodes[1:] if children[node] == 0 and node != tip]
    chosen = [tip] + rng.sample(leaves, min(sinks - 1, len(leaves)))
    capacitors += [Capacitor(f"Cpin{sink}", sink, None, TREE_PIN_FF) for sink in chosen]
    return Circuit(name, driver, chosen, resistors, capacitors)


# the coupled pair

def pair_circuit(parsed, names, pin_caps):
    """(circuit, drivers) of two coupled nets of a SPEF in one circuit, each net with its own driver.

    Our extraction writes a pair's coupling into both nets' sections, each spread over its own
    nodes and adding up to the pair's whole value, so each section's capacitors count half.
    Coupling to any other net is grounded at its far end, as werom does.
    """
    nets = [parsed.net(name) for name in names]
    home = {}
    for net in nets:
        if net.inductors:
            raise WeromError(f"net {net.name} has inductors; the pair is built of RC nets only")
        home[net.name] = {pin.name for pin in net.pins} | {end for element in net.resistors for end in (element.node1, element.node2)}

    resistors, capacitors, missing = [], [], []
    for net, other in zip(nets, reversed(nets)):
        resistors += [Resistor(f"R{net.name}:{element.name}", element.node1, element.node2, element.value) for element in net.resistors]
        for element in net.capacitors:
            name = f"C{net.name}:{element.name}"
            if not element.coupled:
                capacitors.append(Capacitor(name, element.node1, element.node2, element.value))
            elif element.node2 in home[other.name]:
                capacitors.append(Capacitor(name, element.node1, element.node2, element.value / 2))
            else:
                capacitors.append(Capacitor(name, element.node1, None, element.value))
        for sink in net.sinks:
            value = parsed.pin_cap(sink, pin_caps)
            if value is None:
                missing.append(sink.name)
            else:
                capacitors.append(Capacitor(f"Cpin:{sink.name}", sink.name, None, value))
    if missing:
        raise WeromError(f"no receiver capacitance for {', '.join(missing)}")

    drivers = [net.driver.name for net in nets]
    circuit = Circuit("+".join(names), drivers[0], [sink.name for net in nets for sink in net.sinks], resistors, capacitors)
    return circuit, drivers


def _unit(size, index):
    vector = np.zeros(size)
    vector[index] = 1.0
    return vector


def _matrix(entries, size):
    from scipy.sparse import coo_matrix

    rows, columns, values = zip(*entries) if entries else ((), (), ())
    matrix = coo_matrix((values, (rows, columns)), shape=(size, size)).tocsc()
    matrix.sum_duplicates()
    matrix.eliminate_zeros()
    return matrix


def nodal_system(circuit, drivers):
    """(MnaSystem, {driver: b}) with an ideal source at every driver, stamped as mna.assemble stamps one."""
    if circuit.inductors:
        raise WeromError(f"{circuit.name}: the study builds its own matrices for RC circuits only")
    nodes = [node for node in circuit.nodes() if node is not None]
    index = {node: k for k, node in enumerate(nodes)}
    size = len(nodes) + len(drivers)
    G, C = [], []

    def stamp(entries, element, value):
        first, second = (None if node is None else index[node] for node in (element.node1, element.node2))
        for row, column, sign in ((first, first, 1), (second, second, 1), (first, second, -1), (second, first, -1)):
            if row is not None and column is not None:
                entries.append((row, column, sign * value))

    for resistor in circuit.resistors:
        stamp(G, resistor, 1.0 / resistor.value)
    for capacitor in circuit.capacitors:
        stamp(C, capacitor, capacitor.value)

    sources, currents = {}, {}
    for position, driver in enumerate(drivers):
        row = len(nodes) + position
        G += [(index[driver], row, 1.0), (row, index[driver], 1.0)]
        sources[driver] = _unit(size, row)
        currents[f"source {driver}"] = row

    b = sources[drivers[0]]
    system = mna.MnaSystem(circuit.name, _matrix(G, size), _matrix(C, size), b,
                           {sink: _unit(size, index[sink]) for sink in circuit.sinks}, -b, index, currents, len(nodes))
    return system, sources


def tableau_system(circuit, drivers):
    """(MnaSystem, {driver: b}) of the sparse tableau with a source branch at every driver, as mna.tableau writes one."""
    if circuit.inductors:
        raise WeromError(f"{circuit.name}: the study builds its own matrices for RC circuits only")
    nodes = [node for node in circuit.nodes() if node is not None]
    index = {node: k for k, node in enumerate(nodes)}
    branches = [("R", element) for element in circuit.resistors] + [("C", element) for element in circuit.capacitors]
    terminals = [(index[element.node1], None if element.node2 is None else index[element.node2]) for _, element in branches]
    terminals += [(index[driver], None) for driver in drivers]
    count = len(terminals)
    size = len(nodes) + 2 * count

    def voltage(branch):
        return len(nodes) + branch

    def current(branch):
        return len(nodes) + count + branch

    G, C = [], []
    for branch, (first, second) in enumerate(terminals):
        G.append((voltage(branch), voltage(branch), 1.0))
        for terminal, sign in ((first, 1.0), (second, -1.0)):
            if terminal is not None:
                G += [(terminal, current(branch), sign), (voltage(branch), terminal, -sign)]
    for branch, (kind, element) in enumerate(branches):
        if kind == "R":
            G += [(current(branch), voltage(branch), 1.0), (current(branch), current(branch), -element.value)]
        else:
            C.append((current(branch), voltage(branch), element.value))
            G.append((current(branch), current(branch), -1.0))

    sources, currents = {}, {}
    for position, driver in enumerate(drivers):
        branch = len(branches) + position
        G.append((current(branch), voltage(branch), 1.0))
        sources[driver] = _unit(size, current(branch))
        currents[f"source {driver}"] = current(branch)

    b = sources[drivers[0]]
    system = mna.MnaSystem(circuit.name, _matrix(G, size), _matrix(C, size), b,
                           {sink: _unit(size, index[sink]) for sink in circuit.sinks}, -b, index, currents,
                           currents[f"source {drivers[0]}"])
    return system, sources


def mna_form(case):
    if case.paired:
        return nodal_system(case.circuit, case.drivers)
    system = mna.assemble(case.circuit)
    return system, {case.circuit.driver: system.b}


def formulations(case):
    """{"mna": (system, {driver: b}), "tableau": (...)} of a case, from werom's own assembly where one driver allows it."""
    if case.paired:
        return {"mna": mna_form(case), "tableau": tableau_system(case.circuit, case.drivers)}
    tableau = mna.tableau(case.circuit)
    return {"mna": mna_form(case), "tableau": (tableau, {case.circuit.driver: tableau.b})}


# exact moments

def _product(matrix, vector):
    """matrix @ vector in long double, for a CSR matrix."""
    products = np.append(matrix.data.astype(np.longdouble) * vector[matrix.indices], np.longdouble(0))
    starts = matrix.indptr[:-1]
    sums = np.add.reduceat(products, np.minimum(starts, len(products) - 1))
    sums[matrix.indptr[1:] == starts] = 0
    return sums


def _absolute_product(matrix, vector):
    return _product(abs(matrix), np.abs(vector))


def exact_moments(G, C, source, output, s0, count):
    """m_0 .. m_(count-1) of output^T (G + s C)^-1 source about s0, in long double.

    The LU is double, and every solve is refined with residuals in long double until it
    holds to long-double round-off, so the moments are those of the stored matrices. Rows are
    measured as mna.Factor measures them, small ones against a floor.
    """
    from scipy.sparse import csr_matrix

    M = csr_matrix(G + s0 * C)
    C = csr_matrix(C)
    factor = mna.Factor(M.tocsc(), "moments", s0)
    eps = np.finfo(np.longdouble).eps
    output = np.asarray(output, dtype=np.longdouble)

    def solve(right):
        x = factor.solve(right.astype(float)).astype(np.longdouble)
        for _ in range(REFINE_STEPS):
            residual = right - _product(M, x)
            scale = _absolute_product(M, x) + np.abs(right)
            if np.all(np.abs(residual) <= 4 * eps * np.maximum(scale, mna.SCALE_FLOOR * scale.max())):
                return x
            x += factor.lu.solve(residual.astype(float))
        raise WeromError(f"exact moments about s0 = {s0:g}: the refined solve misses long-double round-off "
                         f"(condition about {factor.condition():.3g})")

    vector = solve(np.asarray(source, dtype=np.longdouble))
    moments = []
    for _ in range(count):
        moments.append(output @ vector)
        vector = solve(-_product(C, vector))
    return np.array(moments, dtype=np.longdouble)


def model_moments(model, count):
    """Moments of a pole-residue model about its s0, in long double."""
    offset = np.longdouble(model.s0) - np.asarray(model.poles).astype(np.clongdouble)
    residues = np.asarray(model.residues).astype(np.clongdouble)
    with np.errstate(divide="ignore", invalid="ignore"):
        values = [np.sum(residues * (-1) ** j / offset ** (j + 1)) for j in range(count)]
    values[0] += np.longdouble(model.direct)
    return np.array(values)


def moments_matched(model, exact):
    """(matched, checked): leading moments of the model that agree with the exact ones to MOMENT_TOLERANCE.

    exact must hold two moments more than are checked, for the size of a negligible one.
    """
    checked = min(len(exact) - 2, 2 * model.order + 2)
    values = model_moments(model, checked)
    matched = 0
    for j in range(checked):
        size = abs(exact[j])
        if exact[j + 2] != 0:
            size = max(size, NEGLIGIBLE * abs(exact[j + 1]) ** 2 / abs(exact[j + 2]))
        if not abs(values[j] - exact[j]) <= MOMENT_TOLERANCE * size:
            break
        matched += 1
    return matched, checked


# model responses

@dataclass
class Sum:
    """Several pole-residue models added with signs, one drive of a coupled pair."""

    poles: np.ndarray
    residues: np.ndarray
    direct: float


def combine(terms):
    """A model of sum(sign * model) over (sign, model) terms; a lone +1 term is the model itself."""
    if len(terms) == 1 and terms[0][0] == 1:
        return terms[0][1]
    poles = np.concatenate([np.asarray(model.poles, dtype=complex) for _, model in terms])
    residues = np.concatenate([sign * np.asarray(model.residues, dtype=complex) for sign, model in terms])

    # Elmore puts the pole of a crosstalk function (m0 = 0) at s = 0 with a zero residue, which adds nothing
    kept = residues != 0
    return Sum(poles[kept], residues[kept], float(sum(sign * model.direct for sign, model in terms)))


def is_unstable(model):
    return bool(np.any(np.real(np.asarray(model.poles, dtype=complex)) >= 0))


def model_edge(model, rise):
    """(delay, slew) in ps of a stable model's response to a ramp of rise ps, as werom.response measures it."""
    end = response.horizon(model, rise)
    if end / response.GRID_POINTS <= rise / EDGE_STEPS:
        edge = response.measure(model, rise)
        return edge.delay, edge.slew

    from scipy.optimize import brentq

    final = response.final_value(model)
    if final == 0:
        raise WeromError("the model settles at zero, so it has no delay")
    step = rise / EDGE_STEPS

    def value(t):
        return float(response.ramp(model, np.array([t]), rise)[0] / final)

    levels = (response.SLEW_LEVELS[0], response.DELAY_LEVEL, response.SLEW_LEVELS[1])
    found = {}
    start = 0.0
    for _ in range(SCAN_POINTS // CHUNK_POINTS):
        times = start + step * np.arange(CHUNK_POINTS + 1)
        scaled = response.ramp(model, times, rise) / final
        for level in levels:
            if level in found:
                continue
            hits = np.flatnonzero((scaled[:-1] < level) != (scaled[1:] < level))
            if len(hits):
                low, high = times[hits[0]], times[hits[0] + 1]
                found[level] = brentq(lambda t: value(t) - level, low, high, xtol=1e-9, rtol=1e-12)
        if len(found) == len(levels) or times[-1] > end:
            break
        start = times[-1]
    missing = [level for level in levels if level not in found]
    if missing:
        raise WeromError(f"the response does not cross {100 * missing[0]:g}% within {start:.4g} ps")
    return found[response.DELAY_LEVEL] - rise * response.DELAY_LEVEL, found[levels[2]] - found[levels[0]]


# one sink of a case: every method at every order

def zeros_right(zeros):
    if zeros is None:
        return None
    zeros = np.asarray(zeros, dtype=complex)
    return int(np.sum(zeros.real > AXIS * np.abs(zeros)))


def study_sink(case, sink):
    """(function rows, edge rows, poles) of one sink: every method, order and driver, and every drive of the sink."""
    forms = formulations(case)
    system = forms["mna"][0]
    drivers = [driver for driver in case.drivers if any(sink in state.sinks and driver in state.signs for state in case.states)]
    points = {0.0 if name == "elmore" else case.s0 for name in METHODS}
    count = 2 * max(case.orders) + 4

    own = next(next(iter(state.signs)) for state in case.states if sink in state.sinks)
    functions, models, poles = [], {}, {}
    for driver in drivers:
        exact = {}
        for point in points:
            try:
                exact[point] = exact_moments(system.G, system.C, forms["mna"][1][driver], system.outputs[sink], point,
                                             count if point == case.s0 else 6)
            except WeromError as error:
                exact[point] = str(error)
        for name, method in METHODS.items():
            formulation = "tableau" if method.tableau else "mna"
            matrices, sources = forms[formulation]
            s0 = 0.0 if name == "elmore" else case.s0
            for order in case.orders:
                row = {"case": case.name, "group": case.group, "sink": sink, "driver": driver, "crosstalk": driver != own,
                       "method": name, "formulation": formulation, "s0": s0, "order_asked": order}
                try:
                    model = method.model(matrices, sources[driver], matrices.outputs[sink], order, s0)
                except (WeromError, np.linalg.LinAlgError) as error:
                    row.update(status="failed", failure=f"{type(error).__name__}: {error}")
                    functions.append(row)
                    models[driver, name, order] = None
                    continue
                facts = model.facts
                row.update(status="ok", order=int(facts["order"]), seconds=float(facts["seconds"]),
                           unstable=len(facts["unstable_poles"]), rhp_zeros=zeros_right(facts["zeros"]),
                           condition=facts["condition"], end=facts.get("end"))
                if "moved_poles" in facts:
                    row["moved"] = len(facts["moved_poles"])
                if isinstance(exact[s0], str):
                    row["moments_failure"] = exact[s0]
                else:
                    row["moments"], row["moments_checked"] = moments_matched(model, exact[s0])
                functions.append(row)
                models[driver, name, order] = model
                if name in POLE_METHODS:
                    poles[driver, name, order] = [[float(pole.real), float(pole.imag)] for pole in np.asarray(model.poles, dtype=complex)]

    # a sink that only sees crosstalk in a drive has no delay, and ngspice is not measured there either
    values, _ = dc_values(case)
    edges = []
    for state in case.states:
        if sink not in state.sinks or abs(sum(sign * values[driver][sink] for driver, sign in state.signs.items())) < steps.QUIET:
            continue
        for name in METHODS:
            for order in case.orders:
                parts = [(sign, models[driver, name, order]) for driver, sign in state.signs.items()]
                row = {"case": case.name, "group": case.group, "sink": sink, "state": state.label, "method": name,
                       "order_asked": order}
                if any(model is None for _, model in parts):
                    edges.append(row | {"status": "failed"})
                    continue
                row["order"] = parts[0][1].order
                combined = combine(parts)
                if is_unstable(combined):
                    edges.append(row | {"status": "unstable"})
                    continue
                for slew in case.slews:
                    try:
                        delay, slew_value = model_edge(combined, response.ramp_for_slew(slew))
                        edges.append(row | {"status": "ok", "slew": slew, "delay": float(delay), "slew_value": float(slew_value)})
                    except WeromError as error:
                        edges.append(row | {"status": "failed", "slew": slew, "failure": str(error)})
    if case.group == "line":
        matrices, sources = forms["mna"]
        try:
            model = METHODS["pvl"].model(matrices, sources[case.drivers[0]], matrices.outputs[sink], CONVERGENCE_ORDER, case.s0)
            functions.append({"case": case.name, "group": case.group, "sink": sink, "driver": case.drivers[0], "method": "pvl",
                              "convergence": True, "order_asked": CONVERGENCE_ORDER, "order": int(model.order),
                              "end": model.facts.get("end"), "status": "ok"})
        except (WeromError, np.linalg.LinAlgError) as error:
            functions.append({"case": case.name, "group": case.group, "sink": sink, "method": "pvl", "convergence": True,
                              "order_asked": CONVERGENCE_ORDER, "status": "failed", "failure": str(error)})

    kept = {f"{driver} {name} {order}": value for (driver, name, order), value in poles.items()}
    return functions, edges, kept


# ngspice references

def dc_values(case):
    """{driver: {sink: H(0)}} and {driver: {sink: mean delay in ps}} from direct solves of the full network."""
    system, sources = mna_form(case)
    factor = mna.Factor(system.G, case.name, 0.0)
    values, delays = {}, {}
    for driver, source in sources.items():
        x0 = factor.solve(source)
        x1 = -factor.solve(system.C @ x0)
        values[driver] = {sink: float(system.outputs[sink] @ x0) for sink in case.circuit.sinks}
        delays[driver] = {sink: abs(float(system.outputs[sink] @ x1)) for sink in case.circuit.sinks}
    return values, delays


def waves(state, edge, drivers):
    """{driver: rise, fall or quiet} of a state driven with the victim's edge."""
    other = {"rise": "fall", "fall": "rise"}[edge]
    return {driver: "quiet" if driver not in state.signs else (edge if state.signs[driver] > 0 else other) for driver in drivers}


def levels(values, drive):
    """{sink: (initial, final)} volts of a drive."""
    start = {"rise": 0.0, "fall": 1.0, "quiet": 0.0}
    end = {"rise": 1.0, "fall": 0.0, "quiet": 0.0}
    sinks = next(iter(values.values()))
    return {sink: (sum(values[driver][sink] * start[kind] for driver, kind in drive.items()),
                   sum(values[driver][sink] * end[kind] for driver, kind in drive.items())) for sink in sinks}


def drive_deck(case, name, drive, rise, stop, data):
    names = steps.node_names(case.circuit)
    t_rise = f"{rise * steps.PS:.12g}"
    shapes = {"rise": f"pwl(0 0 {t_rise} 1)", "fall": f"pwl(0 1 {t_rise} 0)", "quiet": "0"}
    saves = " ".join(f"v({names[sink]})" for sink in case.circuit.sinks)
    step = f"{steps.largest_step(rise, stop) * steps.PS:.12g}"
    lines = [f"* werom study: {case.name} full network, {name}",
             *(f"* {names[driver]} is driver {driver}, {kind}" for driver, kind in drive.items()),
             *(f"* {names[sink]} is sink {sink}" for sink in case.circuit.sinks),
             steps.elements(case.circuit, names),
             *(f"vdrv{k} {names[driver]} 0 {shapes[kind]}" for k, (driver, kind) in enumerate(drive.items(), 1)),
             f".option {steps.OPTIONS}", "", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
             f"save {saves}", f"tran {step} {stop * steps.PS:.12g} 0 {step}", f"wrdata {data} {saves}", "quit", ".endc", ".end", ""]
    return "\n".join(lines)


def simulate(case, state, edge, slew, stop, root, attempt):
    """(times, {sink: volts}) of one ngspice run; a lone rising driver goes through werom check steps' own deck."""
    drive = waves(state, edge, case.drivers)
    if not case.paired and edge == "rise":
        item = steps.Item(case.name, case.group, case.circuit, 0, case.s0, case.slews)
        return steps.simulate(item, slew, stop, root, attempt)
    stem = re.sub(r"[^A-Za-z0-9_.-]", "_", f"{case.name}.{state.label}.{edge}")
    name = f"{stem}.{slew:g}ps" + (f".{attempt}" if attempt else "")
    data = f"{name}.data"
    folder = ngspice.worker_folder(root)
    (folder / data).unlink(missing_ok=True)
    ngspice.run(drive_deck(case, name, drive, response.ramp_for_slew(slew), stop, data), root, name, [])
    names = steps.node_names(case.circuit)
    return steps.read_wrdata(folder / data, {sink: f"v({names[sink]})" for sink in case.circuit.sinks}, stop)


def reference(case, state, edge, slew, root):
    """Rows of (delay, slew) at every switching sink of one state, edge and slew, from ngspice on the full network."""
    values, delays = dc_values(case)
    drive = waves(state, edge, case.drivers)
    ends = levels(values, drive)
    sinks = [sink for sink in state.sinks if abs(ends[sink][1] - ends[sink][0]) >= steps.QUIET]
    rise = response.ramp_for_slew(slew)
    base = {"case": case.name, "group": case.group, "state": state.label, "edge": edge, "slew": slew}
    if not sinks:
        return []
    mean = max(delays[driver][sink] for driver in state.signs for sink in sinks)
    stop = rise + max(WINDOW_DELAYS * mean, WINDOW_FLOOR_PS)
    started = time.perf_counter()
    for attempt in range(WINDOW_TRIES):
        try:
            times, found = simulate(case, state, edge, slew, stop, root, attempt)
        except WeromError as error:
            return [base | {"sink": sink, "failure": str(error)} for sink in sinks]
        try:
            measured = {sink: steps.sampled_edge(times, found[sink] - ends[sink][0], ends[sink][1] - ends[sink][0], rise)
                        for sink in sinks}
            break
        except SimulationError:
            stop *= 2
    else:
        return [base | {"sink": sink, "failure": f"no 80% crossing within {stop / 2:.4g} ps after {WINDOW_TRIES} runs"}
                for sink in sinks]
    seconds = time.perf_counter() - started
    return [base | {"sink": sink, "delay": measured[sink].delay, "slew_value": measured[sink].slew, "stop": stop,
                    "runs": attempt + 1, "seconds": seconds, "repeated": measured[sink].repeated} for sink in sinks]


# the cases

def netbench_cases(names, out, jobs, say):
    parsed = spef.read_spef(SAMPLE_SPEF)
    caps, sources = steps.receiver_caps(parsed, list(dict.fromkeys(list(names) + list(PAIR))), [str(LIBERTY)], out, jobs, say=say)
    cases, failed = [], []
    for name in names:
        circuit, missing = parsed.circuit(name, caps)
        if missing:
            failed.append(f"{name}: no receiver capacitance for {', '.join(missing)}")
            continue
        cases.append(circuit)
    return parsed, caps, sources, cases, failed


def build_cases(quick, out, jobs, say=print):
    """(cases, receiver pins and their sources, nets left out)."""
    rc_orders = QUICK_RC_ORDERS if quick else RC_ORDERS
    rc_slews = QUICK_SLEWS["rc"] if quick else RC_SLEWS
    names = QUICK_NETS if quick else steps.read_names(SAMPLE_NETS)
    parsed, caps, sources, circuits, failed = netbench_cases(names, out, jobs, say)
    cases = [single(circuit.name, "netbench", circuit, 0.0, rc_orders, rc_slews) for circuit in circuits]

    for length in QUICK_LINES if quick else LINE_LENGTHS_UM:
        circuit = line_circuit(length)
        cases.append(single(circuit.name, "line", circuit, 0.0, rc_orders, rc_slews, f"{len(circuit.resistors)} sections"))

    rng = random.Random(TREE_SEED)
    for size, sinks in TREE_SIZES:
        circuit = tree_circuit(f"tree_{size}", size, sinks, rng)
        if not quick or (size, sinks) in QUICK_TREES:
            cases.append(single(circuit.name, "tree", circuit, 0.0, rc_orders, rc_slews, f"{size} nodes, {len(circuit.sinks)} sinks"))

    for path in RLC_CASES:
        if quick and path.stem not in QUICK_RLC:
            continue
        circuit, settings = netlist.read_netlist(path)
        orders = [order for order in (QUICK_RLC_ORDERS if quick else RLC_ORDERS) if order <= settings.order]
        cases.append(single(path.stem, "rlc", circuit, settings.s0, orders, QUICK_SLEWS["rlc"] if quick else RLC_SLEWS,
                            f"order {settings.order} in the file, s0 {settings.s0:g} /ps"))

    pair, drivers = pair_circuit(parsed, PAIR, caps)
    sinks = {name: [sink.name for sink in parsed.net(name).sinks] for name in PAIR}
    states = []
    for victim, aggressor in ((0, 1), (1, 0)):
        mine, theirs = drivers[victim], drivers[aggressor]
        states += [State(f"{PAIR[victim]} quiet", {mine: 1}, sinks[PAIR[victim]]),
                   State(f"{PAIR[victim]} same", {mine: 1, theirs: 1}, sinks[PAIR[victim]]),
                   State(f"{PAIR[victim]} opposite", {mine: 1, theirs: -1}, sinks[PAIR[victim]])]
    cases.append(Case(pair.name, "pair", pair, drivers, states, 0.0, rc_orders, rc_slews, "both nets, each with its own driver"))
    for name in PAIR:
        circuit, _ = parsed.circuit(name, caps)
        cases.append(single(f"{name} grounded", "pair", circuit, 0.0, rc_orders, rc_slews, "coupling grounded, as werom reduces it"))
    return cases, {key: (caps[key], sources[key]) for key in sorted(caps)}, failed


def case_record(case):
    system = mna_form(case)[0]
    return {"name": case.name, "group": case.group, "unknowns": int(system.size), "resistors": len(case.circuit.resistors),
            "capacitors": len(case.circuit.capacitors), "inductors": len(case.circuit.inductors),
            "sinks": list(case.circuit.sinks), "drivers": list(case.drivers), "s0": case.s0, "orders": list(case.orders),
            "slews": list(case.slews), "note": case.note}


# the run

def _sink_job(job):
    return study_sink(*job)


def _reference_job(job):
    return reference(*job)


def run_study(cases, root, jobs, say=print):
    """{"functions", "edges", "references", "poles"} of every case."""
    size = {case.name: case_record(case)["unknowns"] for case in cases}
    sink_jobs = [(case, sink) for case in cases for sink in dict.fromkeys(sink for state in case.states for sink in state.sinks)]
    reference_jobs = [(case, state, edge, slew, str(root)) for case in cases for state in case.states
                      for edge in EDGES for slew in case.slews]
    # largest first, so that the package case does not finish last on its own
    sink_jobs.sort(key=lambda job: -size[job[0].name])
    reference_jobs.sort(key=lambda job: -size[job[0].name] / job[3])

    result = {"functions": [], "edges": [], "references": [], "poles": {}}
    with ProcessPoolExecutor(max_workers=jobs) as pool:
        references = pool.map(_reference_job, reference_jobs)
        sinks = pool.map(_sink_job, sink_jobs)
        for rows in references:
            result["references"] += rows
        say(f"werom: study: {len(reference_jobs)} ngspice references")
        for (case, sink), (functions, edges, poles) in zip(sink_jobs, sinks):
            result["functions"] += functions
            result["edges"] += edges
            result["poles"][f"{case.name} {sink}"] = poles
        say(f"werom: study: {len(result['functions'])} models of {len(sink_jobs)} sinks")
    return result


def register(subparsers):
    parser = subparsers.add_parser("study", help="the reference study: six reduction methods against ngspice, into reports/study.md",
                                   description="Reduce lines, random trees, the netbench sample, the RLC cases and a coupled pair with "
                                               "Elmore, AWE, Arnoldi, PRIMA, PVL and PVL with the update, and hold every model to ngspice.")
    parser.add_argument("--quick", action="store_true", help="a small subset of cases, orders and slews, for the tests")
    parser.add_argument("--out", default="build", help="build folder; results and plots go to OUT/study (default build)")
    parser.add_argument("--report", default="reports/study.md", help="the Markdown report (default reports/study.md)")
    parser.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)), help="worker processes (default: one a core)")
    parser.set_defaults(handler=run)


def command_text(args):
    words = ["werom study"] + (["--quick"] if args.quick else []) + ["--out", str(args.out), "--report", str(args.report)]
    return " ".join(words)


def run(args):
    from werom.study import report

    started = time.monotonic()
    if args.jobs < 1:
        raise WeromError("--jobs must be 1 or more")
    folder = Path(args.out) / "study"
    root = folder.resolve()
    shutil.rmtree(root / "ngspice", ignore_errors=True)
    folder.mkdir(parents=True, exist_ok=True)

    cases, receivers, failed = build_cases(args.quick, args.out, args.jobs)
    for text in failed:
        print(f"werom: study: {text}")
    result = run_study(cases, root, args.jobs)
    result.update(command=command_text(args), revision=revision(), quick=bool(args.quick), jobs=args.jobs,
                  cores=len(os.sched_getaffinity(0)), seconds=time.monotonic() - started,
                  cases=[case_record(case) for case in cases], left_out=failed,
                  receivers={key: {"fF": value, "source": source} for key, (value, source) in receivers.items()})

    data = folder / "results.json"
    temporary = data.with_suffix(".json.tmp")
    temporary.write_text(json.dumps(result, indent=1, default=_plain) + "\n")
    temporary.replace(data)
    plots = report.plots(result, folder)
    report.write(result, Path(args.report), plots)
    print(f"werom: study: {len(cases)} cases in {result['seconds']:.0f} s; results in {data}, report in {args.report}")
    return 0


def _plain(value):
    """JSON of numpy scalars and long doubles."""
    if isinstance(value, (np.integer,)):
        return int(value)
    if isinstance(value, (np.floating,)):
        return float(value)
    if isinstance(value, complex):
        return [value.real, value.imag]
    raise TypeError(f"{type(value).__name__} is not JSON")

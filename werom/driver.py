"""Current-source models of driver arcs, integrated together with the reduced net they drive."""

import bisect
import itertools
import json
import math
from dataclasses import dataclass, field
from functools import cached_property
from pathlib import Path
from typing import NamedTuple

import numpy as np
from scipy.optimize import brentq

from werom.errors import WeromError
from werom.response import DELAY_LEVEL, SETTLED, SLEW_LEVELS

# TR-BDF2 of Bank et al., with the error estimate of Hosea and Shampine
GAMMA = 2.0 - math.sqrt(2.0)
BDF_NEW = 1.0 / (GAMMA * (2.0 - GAMMA))
BDF_OLD = (1.0 - GAMMA) ** 2 / (GAMMA * (2.0 - GAMMA))
BDF_SLOPE = (1.0 - GAMMA) / (2.0 - GAMMA)
ERROR_CONSTANT = 2.0 * (-3.0 * GAMMA**2 + 4.0 * GAMMA - 2.0) / (12.0 * (2.0 - GAMMA))

# step control, voltages as a share of vdd
TOLERANCE = 1e-4
SAFETY = 0.9
GROWTH = 5.0
SHRINK = 0.2
REJECT_CAP = 0.5
MAX_STEPS = 20000
SMALLEST_STEP = 1e-9
CORNER = 1e-3
# the first step is this share of the input's length, and a step that would stop
# short of a breakpoint by less than STRETCH of itself goes on to the breakpoint
FIRST_STEP = 1e-3
STRETCH = 0.01

UNITS = {"voltage": "V", "current": "mA", "capacitance": "fF", "time": "ps"}

# a conjugate pair must match to this share of the pole's and the residue's size
PAIR_TOLERANCE = 1e-6
# smallest swing, V, that measure() takes as an edge
MINIMUM_SWING = 1e-3
EXTENSION_POINTS = 24

# Newton on coupled stages, its last step as a share of vdd
COUPLING_TOLERANCE = 1e-7
COUPLING_ITERATIONS = 30


class Waveform(NamedTuple):
    """Samples of a piecewise-linear waveform, t in ps and v in V."""

    t: np.ndarray
    v: np.ndarray


@dataclass
class Transition:
    """First crossings, ps, of 20, 50 and 80% of the swing from the first to the last sample."""

    rising: bool
    start: float
    final: float
    t20: float
    t50: float
    t80: float
    slew: float
    repeated: list = field(default_factory=list)


# CSM file

class CurrentTable:
    """Stage current I(v_in..., v_out) in mA.

    The table is multilinear inside its grid and extended linearly outside it on every axis,
    so that the output keeps its restoring current when a long net overshoots the grid.
    """

    def __init__(self, axes, current):
        self.axes = tuple(np.asarray(axis, dtype=float) for axis in axes)
        self.current = np.asarray(current, dtype=float)
        self._knots = [axis.tolist() for axis in self.axes]

    def _locate(self, index, value):
        knots = self._knots[index]
        cell = min(max(bisect.bisect_right(knots, value) - 1, 0), len(knots) - 2)
        return cell, (value - knots[cell]) / (knots[cell + 1] - knots[cell])

    def __call__(self, *voltages):
        if len(voltages) != len(self.axes):
            raise WeromError(f"the table has {len(self.axes)} axes, not {len(voltages)}")
        points = np.broadcast_arrays(*[np.asarray(value, dtype=float) for value in voltages])
        cells, weights = [], []
        for axis, point in zip(self.axes, points):
            cell = np.clip(np.searchsorted(axis, point, side="right") - 1, 0, len(axis) - 2)
            cells.append(cell)
            weights.append((point - axis[cell]) / (axis[cell + 1] - axis[cell]))

        total = np.zeros(points[0].shape)
        for corner in itertools.product((0, 1), repeat=len(self.axes)):
            share = np.ones(points[0].shape)
            for bit, weight in zip(corner, weights):
                share = share * (weight if bit else 1.0 - weight)
            total = total + share * self.current[tuple(cell + bit for cell, bit in zip(cells, corner))]
        return total


@dataclass
class Stage:
    """One stage of an arc, with tables on the current's axes.

    charge is the charge of the output node held by the stage's own devices, and input_charge that
    held at each input by them, in fC. A file without them gets both from the constant capacitances:
    the output c_out·v + Σ c_miller·(v - v_in), and each input -c_miller·v, which is the Miller charge
    that this stage puts back on an earlier stage (its gate charge is then in that stage's c_out).
    """

    output: str
    inputs: list
    table: CurrentTable
    c_out: float
    c_miller: np.ndarray
    charge: CurrentTable = None
    input_charge: list = None

    def __post_init__(self):
        grid = np.meshgrid(*self.table.axes, indexing="ij")
        if self.charge is None:
            values = self.capacitance * grid[-1] - sum(c * volts for c, volts in zip(self.c_miller, grid[:-1]))
            self.charge = CurrentTable(self.table.axes, values)
        if self.input_charge is None:
            self.input_charge = [CurrentTable(self.table.axes, -c * grid[-1]) for c in self.c_miller]

    @property
    def capacitance(self):
        return self.c_out + float(np.sum(self.c_miller))

    @cached_property
    def cells(self):
        """The current, the charge and the input charges as cell polynomials, for a coupled solve."""
        return _Cells([self.table, self.charge, *self.input_charge])

    @property
    def least_capacitance(self):
        """The smallest dQ/dv of the charge table, the output's own capacitance at its weakest point."""
        values = self.charge.current
        return float(np.min(np.diff(values, axis=-1) / np.diff(self.charge.axes[-1])))


@dataclass
class Arc:
    cell: str
    related: str
    pin: str
    when: list
    sense: str
    stages: list
    vdd: float
    corner: str
    source: str = ""

    @property
    def name(self):
        side = " ".join(f"{pin}={level}" for pin, level in self.when)
        return f"{self.cell} {self.related}->{self.pin}" + (f" when {side}" if side else "")


@dataclass
class CsmLibrary:
    path: str
    corner: str
    vdd: float
    units: dict
    arcs: list

    def arc(self, cell, related, pin, when=None):
        """The arc of cell from related to pin; when (a dict or [pin, level] pairs) picks a side state."""
        found = [arc for arc in self.arcs if (arc.cell, arc.related, arc.pin) == (cell, related, pin)]
        if when is not None:
            wanted = {name: level for name, level in (when.items() if isinstance(when, dict) else when)}
            found = [arc for arc in found if dict(arc.when) == wanted]
        if len(found) != 1:
            states = ", ".join(arc.name for arc in found) or "none"
            raise WeromError(f"{self.path}: {len(found)} arcs match {cell} {related}->{pin} when {when} ({states})")
        return found[0]


class _Reader:
    def __init__(self, path):
        self.path = path

    def fail(self, where, problem):
        raise WeromError(f"{self.path}: {where}{problem}")

    def key(self, record, name, where):
        if not isinstance(record, dict):
            self.fail(where, "is not a JSON object")
        if name not in record:
            self.fail(where, f"has no '{name}'")
        return record[name]

    def text(self, record, name, where):
        value = self.key(record, name, where)
        if not isinstance(value, str) or not value:
            self.fail(where, f"'{name}' is not a name: {value!r}")
        return value

    def number(self, value, where):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            self.fail(where, f"holds {value!r} where a finite number belongs")
        return float(value)

    def numbers(self, value, where):
        if not isinstance(value, list):
            self.fail(where, f"is not a list of numbers: {value!r}")
        return [self.number(item, f"{where.rstrip()}[{index}] ") for index, item in enumerate(value)]

    def table(self, value, shape, where):
        if len(shape) == 1:
            row = self.numbers(value, where)
            if len(row) != shape[0]:
                self.fail(where, f"has {len(row)} values where its axis has {shape[0]} points")
            return row
        if not isinstance(value, list) or len(value) != shape[0]:
            size = len(value) if isinstance(value, list) else "no list of"
            self.fail(where, f"has {size} entries where its axis has {shape[0]} points")
        return [self.table(item, shape[1:], f"{where.rstrip()}[{index}] ") for index, item in enumerate(value)]


def load_csm(path):
    """Read and check a CSM file of werom characterise; returns a CsmLibrary."""
    path = Path(path)
    reader = _Reader(path)
    try:
        document = json.loads(path.read_text())
    except OSError as error:
        raise WeromError(f"{path}: cannot read the CSM file ({error.strerror or error})") from None
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise WeromError(f"{path}: not a JSON file ({error})") from None

    corner = reader.text(document, "corner", "the file ")
    vdd = reader.number(reader.key(document, "vdd", "the file "), "vdd ")
    if vdd <= 0:
        reader.fail("vdd ", f"is {vdd} V")
    units = reader.key(document, "units", "the file ")
    if not isinstance(units, dict) or any(units.get(key) != unit for key, unit in UNITS.items()):
        reader.fail("units ", f"are {units!r}, not {UNITS}")
    arcs = reader.key(document, "arcs", "the file ")
    if not isinstance(arcs, list) or not arcs:
        reader.fail("arcs ", "is not a list of arcs, or is empty")

    library = CsmLibrary(path=str(path), corner=corner, vdd=vdd, units=units, arcs=[])
    for index, record in enumerate(arcs):
        library.arcs.append(_read_arc(reader, record, f"arc {index} ", library))
    return library


def _read_arc(reader, record, where, library):
    cell = reader.text(record, "cell", where)
    related = reader.text(record, "related", where)
    pin = reader.text(record, "pin", where)
    where = f"arc {cell} {related}->{pin} "
    sense = reader.text(record, "sense", where)

    when = reader.key(record, "when", where)
    if not isinstance(when, list):
        reader.fail(where, "'when' is not a list of [pin, level]")
    for entry in when:
        if not isinstance(entry, list) or len(entry) != 2 or not isinstance(entry[0], str):
            reader.fail(where, f"'when' holds {entry!r}, not [pin, level]")

    records = reader.key(record, "stages", where)
    if not isinstance(records, list) or not records:
        reader.fail(where, "has no stages")
    stages = [_read_stage(reader, item, f"{where}stage {index} ") for index, item in enumerate(records)]

    # each stage is driven by the related pin or by earlier stages
    known = {related}
    if stages[0].inputs[0] != related:
        reader.fail(where, f"stage 0 starts at {stages[0].inputs[0]}, not at the related pin {related}")
    for index, stage in enumerate(stages):
        for name in stage.inputs:
            if name not in known:
                reader.fail(where, f"stage {index} input {name} is neither {related} nor an earlier stage's output")
        if stage.output in known:
            reader.fail(where, f"stage {index} output {stage.output} is already driven")
        known.add(stage.output)
    if stages[-1].output != pin:
        reader.fail(where, f"the last stage drives {stages[-1].output}, not the pin {pin}")

    return Arc(cell=cell, related=related, pin=pin, when=[tuple(entry) for entry in when], sense=sense,
               stages=stages, vdd=library.vdd, corner=library.corner, source=library.path)


def _read_stage(reader, record, where):
    output = reader.text(record, "output", where)
    where = f"{where}({output}) "
    inputs = reader.key(record, "inputs", where)
    if not isinstance(inputs, list) or not inputs or not all(isinstance(name, str) and name for name in inputs):
        reader.fail(where, f"'inputs' is not a list of node names: {inputs!r}")
    if len(set(inputs)) != len(inputs) or output in inputs:
        reader.fail(where, f"'inputs' {inputs} repeats a node or holds the output")

    axes = reader.key(record, "axes", where)
    if not isinstance(axes, list) or len(axes) != len(inputs) + 1:
        reader.fail(where, f"needs {len(inputs) + 1} axes, one per input and one for the output")
    axes = [reader.numbers(axis, f"{where}axis {index} ") for index, axis in enumerate(axes)]
    for index, axis in enumerate(axes):
        if len(axis) < 2 or any(high <= low for low, high in zip(axis, axis[1:])):
            reader.fail(where, f"axis {index} does not rise through at least two points: {axis}")

    current = reader.table(reader.key(record, "current", where), [len(axis) for axis in axes], f"{where}current ")

    c_out = reader.number(reader.key(record, "c_out", where), f"{where}c_out ")
    c_miller = reader.numbers(reader.key(record, "c_miller", where), f"{where}c_miller ")
    if len(c_miller) != len(inputs):
        reader.fail(where, f"has {len(c_miller)} Miller capacitances for {len(inputs)} inputs")
    if c_out < 0 or any(value < 0 for value in c_miller):
        reader.fail(where, f"has a negative capacitance (c_out {c_out}, c_miller {c_miller})")
    if c_out + sum(c_miller) <= 0:
        reader.fail(where, "has no capacitance at its output")

    charge = input_charge = None
    if ("charge" in record) != ("input_charge" in record):
        reader.fail(where, "has one of 'charge' and 'input_charge' without the other")
    if "charge" in record:
        shape = [len(axis) for axis in axes]
        values = np.array(reader.table(record["charge"], shape, f"{where}charge "))
        own = np.diff(values, axis=-1) / np.diff(np.array(axes[-1]))
        if own.min() <= 0:
            reader.fail(where, f"has a charge that does not rise with the output ({own.min():.4g} fF at the least)")
        charge = CurrentTable(axes, values)
        tables = reader.key(record, "input_charge", where)
        if not isinstance(tables, list) or len(tables) != len(inputs):
            reader.fail(where, f"needs one input_charge table for each of its {len(inputs)} inputs")
        input_charge = [CurrentTable(axes, reader.table(table, shape, f"{where}input_charge {index} "))
                        for index, table in enumerate(tables)]
    return Stage(output=output, inputs=list(inputs), table=CurrentTable(axes, current), c_out=c_out,
                 c_miller=np.array(c_miller), charge=charge, input_charge=input_charge)


# pole models of the net

@dataclass
class PoleModel:
    """direct + sum residue/(s - pole), with each conjugate pair held once.

    A pair's state is one complex number whose real and imaginary parts are the two real
    states of its 2x2 block, and its weight is twice the residue, so Re(weight·x) is the
    pair's whole contribution.
    """

    poles: np.ndarray
    weights: np.ndarray
    direct: float
    conductance: float = 0.0

    def at_zero(self):
        return self.direct - float(np.real(np.sum(self.weights / self.poles)))


def _scalar(value):
    return isinstance(value, (int, float, complex, np.number)) and not isinstance(value, bool)


def _complex(values, what, field_name):
    if not isinstance(values, (list, tuple, np.ndarray)):
        raise WeromError(f"{what}: {field_name} is not a list: {values!r}")
    out = []
    for value in values:
        if isinstance(value, (list, tuple)) and len(value) == 2 and all(_scalar(part) for part in value):
            number = complex(float(value[0]), float(value[1]))
        elif _scalar(value):
            number = complex(value)
        else:
            raise WeromError(f"{what}: {field_name} holds {value!r}, not a number or [re, im]")
        if not (math.isfinite(number.real) and math.isfinite(number.imag)):
            raise WeromError(f"{what}: {field_name} holds {value!r}")
        out.append(number)
    return out


def pole_model(function, what="model", kind=None):
    """A models.json function, or an object with poles, residues and direct, as a PoleModel."""
    if isinstance(function, PoleModel):
        return function
    conductance = 0.0
    if isinstance(function, dict):
        if kind is not None and function.get("kind", kind) != kind:
            raise WeromError(f"{what}: kind {function.get('kind')}, not {kind}")
        try:
            poles, residues, direct = function["poles_per_ps"], function["residues"], function["direct"]
        except KeyError as error:
            raise WeromError(f"{what}: no {error.args[0]}") from None
        conductance = function.get("conductance_mS", 0.0)
    else:
        conductance = getattr(function, "conductance", 0.0)
        function = getattr(function, "model", function)
        try:
            poles, residues, direct = function.poles, function.residues, function.direct
        except AttributeError as error:
            raise WeromError(f"{what}: {error}") from None

    poles = _complex(poles, what, "poles")
    residues = _complex(residues, what, "residues")
    if len(poles) != len(residues):
        raise WeromError(f"{what}: {len(poles)} poles but {len(residues)} residues")
    try:
        direct, conductance = float(direct), float(conductance)
    except (TypeError, ValueError):
        raise WeromError(f"{what}: direct {direct!r} or conductance {conductance!r} is not a number") from None
    if not (math.isfinite(direct) and math.isfinite(conductance)):
        raise WeromError(f"{what}: direct {direct} or conductance {conductance} is not finite")
    for pole in poles:
        if pole.real >= 0:
            raise WeromError(f"{what}: pole {pole:.6g}/ps does not decay")

    kept_poles, weights = [], []
    partners = [index for index, pole in enumerate(poles) if pole.imag < 0]
    for pole, residue in zip(poles, residues):
        if pole.imag == 0:
            if abs(residue.imag) > PAIR_TOLERANCE * abs(residue):
                raise WeromError(f"{what}: real pole {pole.real:.6g}/ps has the complex residue {residue:.6g}")
            kept_poles.append(pole)
            weights.append(complex(residue.real))
        elif pole.imag > 0:
            match = None
            for index in partners:
                if (abs(poles[index] - pole.conjugate()) <= PAIR_TOLERANCE * abs(pole)
                        and abs(residues[index] - residue.conjugate()) <= PAIR_TOLERANCE * abs(residue)):
                    match = index
                    break
            if match is None:
                raise WeromError(f"{what}: pole {pole:.6g}/ps with residue {residue:.6g} has no conjugate partner")
            partners.remove(match)
            kept_poles.append(pole)
            weights.append(2.0 * residue)
    if partners:
        raise WeromError(f"{what}: pole {poles[partners[0]]:.6g}/ps has no conjugate partner")
    return PoleModel(poles=np.array(kept_poles, dtype=complex), weights=np.array(weights, dtype=complex),
                     direct=direct, conductance=conductance)


def net_functions(net):
    """Yhat and the sinks' H of a models.json net, as (PoleModel, {sink: PoleModel})."""
    name = net.get("net", "net")
    yhat, sinks = None, {}
    for function in net.get("functions", []):
        if function.get("kind") == "driving_point":
            yhat = pole_model(function, f"net {name} {function.get('name')}")
        elif function.get("kind") == "transfer":
            sinks[function["name"]] = pole_model(function, f"net {name} sink {function['name']}")
    if yhat is None:
        raise WeromError(f"net {name} has no driving-point function")
    return yhat, sinks


# piecewise-linear solves

def _roots(knots, g):
    """Every root of the piecewise-linear g over knots, linear beyond them, as (v, segment)."""
    found = []
    negative = g < 0
    for segment in np.flatnonzero(negative[:-1] != negative[1:]):
        low, high = g[segment], g[segment + 1]
        found.append((float(knots[segment] - low * (knots[segment + 1] - knots[segment]) / (high - low)), int(segment)))
    for segment, edge, outward in ((0, 0, -1.0), (len(g) - 2, len(g) - 1, 1.0)):
        slope = (g[segment + 1] - g[segment]) / (knots[segment + 1] - knots[segment])
        if slope != 0:
            v = knots[edge] - g[edge] / slope
            if (v - knots[edge]) * outward > 0:
                found.append((float(v), segment))
    return found


def _dc_level(knots, line, where):
    """The stable zero of the stage current; where there are several, the one held hardest."""
    stable = []
    for v, segment in _roots(knots, -line):
        slope = (line[segment + 1] - line[segment]) / (knots[segment + 1] - knots[segment])
        if slope < 0:
            stable.append((float(slope), v))
    if not stable:
        raise WeromError(f"{where} has no stable DC level")
    return min(stable)[1]


class _StageSolver:
    """Solves Q(inputs, v) + a·v - c·I(inputs, v) = rhs for one stage, Q and I being linear in v between output knots."""

    def __init__(self, table, charge=None, leak=0.0, where="stage"):
        self.table = table
        self.where = where
        self.knots = table.axes[-1].tolist()
        self.knot_array = table.axes[-1]
        self.rows = table.current.reshape(-1, len(self.knots)).tolist()
        values = np.zeros(table.current.shape) if charge is None else charge.current
        self.charges = values.reshape(-1, len(self.knots)).tolist()
        self.strides = [int(np.prod(table.current.shape[index + 1:-1])) for index in range(table.current.ndim - 1)]
        self.leak = leak

    def corners(self, inputs):
        """The rows of the input cell that holds inputs, as (weight, current row, charge row)."""
        corners = [(1.0, 0)]
        for index, value in enumerate(inputs):
            cell, weight = self.table._locate(index, value)
            stride = self.strides[index]
            corners = [pair for share, offset in corners
                       for pair in ((share * (1.0 - weight), offset + cell * stride),
                                    (share * weight, offset + (cell + 1) * stride))]
        return [(share, self.rows[offset], self.charges[offset]) for share, offset in corners]

    def current(self, corners, index):
        return sum(share * row[index] for share, row, _ in corners) - self.leak * self.knots[index]

    def charge(self, corners, index):
        return sum(share * row[index] for share, _, row in corners)

    def line(self, corners):
        return sum(share * np.array(row) for share, row, _ in corners) - self.leak * self.knot_array

    def _segment(self, v):
        return min(max(bisect.bisect_right(self.knots, v) - 1, 0), len(self.knots) - 2)

    def at(self, inputs, v):
        """I and Q at one point."""
        corners = self.corners(inputs)
        segment = self._segment(v)
        share = (v - self.knots[segment]) / (self.knots[segment + 1] - self.knots[segment])
        low_i, high_i = self.current(corners, segment), self.current(corners, segment + 1)
        low_q, high_q = self.charge(corners, segment), self.charge(corners, segment + 1)
        return low_i + share * (high_i - low_i), low_q + share * (high_q - low_q)

    def solve(self, inputs, a, c, rhs, guess):
        """v, I, dI/dv and dQ/dv at a root, walking the output knots from guess; for a rising g it is the only root."""
        knots = self.knots
        corners = self.corners(inputs)
        last = len(knots) - 2
        segment = self._segment(guess)

        def g(index):
            current = self.current(corners, index)
            return self.charge(corners, index) + a * knots[index] - c * current, current

        low, low_i = g(segment)
        high, high_i = g(segment + 1)
        low -= rhs
        high -= rhs
        for _ in range(len(knots)):
            if low <= 0 <= high and low != high:
                break
            if low > 0 and segment > 0:
                segment -= 1
                high, high_i = low, low_i
                low, low_i = g(segment)
                low -= rhs
            elif high < 0 and segment < last:
                segment += 1
                low, low_i = high, high_i
                high, high_i = g(segment + 1)
                high -= rhs
            elif high > low:
                break
            else:
                return self._fallback(corners, a, c, rhs, guess)
        else:
            return self._fallback(corners, a, c, rhs, guess)
        width = knots[segment + 1] - knots[segment]
        v = knots[segment] - low * width / (high - low)
        slope = (high_i - low_i) / width
        capacitance = (self.charge(corners, segment + 1) - self.charge(corners, segment)) / width
        return v, low_i + slope * (v - knots[segment]), slope, capacitance

    def _fallback(self, corners, a, c, rhs, guess):
        line = self.line(corners)
        charge = sum(share * np.array(row) for share, _, row in corners)
        found = _roots(self.knot_array, charge + a * self.knot_array - c * line - rhs)
        if not found:
            raise WeromError(f"{self.where}: the stage equation has no solution on its table")
        v, segment = min(found, key=lambda root: abs(root[0] - guess))
        width = self.knots[segment + 1] - self.knots[segment]
        slope = float((line[segment + 1] - line[segment]) / width)
        capacitance = float((charge[segment + 1] - charge[segment]) / width)
        return v, float(line[segment]) + slope * (v - self.knots[segment]), slope, capacitance


# integration

def _input_function(times, volts):
    time_list, volt_list = times.tolist(), volts.tolist()
    last = len(time_list) - 1

    def at(t):
        index = bisect.bisect_right(time_list, t)
        if index == 0:
            return volt_list[0]
        if index > last:
            return volt_list[last]
        t0, t1 = time_list[index - 1], time_list[index]
        return volt_list[index - 1] + (volt_list[index] - volt_list[index - 1]) * (t - t0) / (t1 - t0)

    return at


def _breakpoints(arc, times, volts):
    """Times a step must end on: the input's ends, its corners and its crossings of a table knot.

    A sample less than CORNER·vdd off the chord of its neighbours is no corner. An upstream
    waveform comes densely sampled, and a step per sample would double the work for nothing.
    """
    bend = CORNER * arc.vdd
    chord = volts[:-2] + (volts[2:] - volts[:-2]) * (times[1:-1] - times[:-2]) / (times[2:] - times[:-2])
    corners = times[1:-1][np.abs(volts[1:-1] - chord) > bend]

    levels = set()
    for stage in arc.stages:
        for name, axis in zip(stage.inputs, stage.table.axes):
            if name == arc.related:
                levels.update(axis.tolist())
    levels = np.array(sorted(levels))
    rise = volts[1:] - volts[:-1]
    with np.errstate(divide="ignore", invalid="ignore"):
        share = (levels[None, :] - volts[:-1, None]) / rise[:, None]
    inside = (share > 0) & (share < 1)
    crossings = (times[:-1, None] + share * (times[1:] - times[:-1])[:, None])[inside]
    return sorted(set(np.concatenate([times[[0, -1]], corners, crossings]).tolist()))


class _Net:
    """The driving-point model as exact exponential steps for a pin voltage linear over each stage."""

    def __init__(self, model):
        self.model = model
        self.size = len(model.poles)
        self.poles = np.concatenate([model.poles, model.poles])
        self.fractions = np.repeat([GAMMA, 1.0 - GAMMA], self.size)
        self.weights = model.weights
        self.both = np.concatenate([model.weights, model.weights])

    def coefficients(self, span):
        """For both stages of a step: x_end = decay·x + start·v + end·v_end, and the curvature weight.

        A pin voltage that bends by v'' within a stage moves the net's charge by about
        curvature·v''/2 from what the straight line gives.
        """
        spans = self.fractions * span
        z = self.poles * spans
        shifted = np.expm1(z)
        first = shifted / z
        second = (first - 1.0) / z
        third = (second - 0.5) / z
        end = spans * second
        curvature = float(np.dot(self.both, spans**3 * (2.0 * third - second)).real)
        return shifted + 1.0, spans * first - end, end, curvature

    def charge(self, decay, start, end, x, v):
        """alpha and beta of the net's charge alpha + beta·v_end at the stage's end, and the states' base."""
        base = decay * x + start * v
        return float(np.dot(self.weights, base).real), self.model.direct + float(np.dot(self.weights, end).real), base


class _Cells:
    """Multilinear tables on one grid as one polynomial per cell in the offsets from the cell's lower
    corner, so that values and gradients cost a few products. Beyond the grid the end cells go on."""

    def __init__(self, tables):
        axes = tables[0].axes
        self.knots = [axis.tolist() for axis in axes]
        self.last = [len(knots) - 2 for knots in self.knots]
        self.size = len(self.knots)
        if self.size not in (2, 3):
            raise WeromError(f"a coupled stage needs two or three table axes, not {self.size}")
        cells = tuple(len(axis) - 1 for axis in axes)
        widths = [np.diff(axis) for axis in axes]
        masks = list(itertools.product((0, 1), repeat=self.size))
        per_table = []
        for table in tables:
            values = np.asarray(table.current, dtype=float)
            terms = []
            for mask in masks:
                # the coefficient of the product of the offsets that mask names
                total = np.zeros(cells)
                for corner in itertools.product((0, 1), repeat=self.size):
                    if any(bit and not on for bit, on in zip(corner, mask)):
                        continue
                    sign = (-1) ** sum(on and not bit for bit, on in zip(corner, mask))
                    total = total + sign * values[tuple(slice(bit, bit + count) for bit, count in zip(corner, cells))]
                for axis, on in enumerate(mask):
                    if on:
                        total = total / widths[axis].reshape([-1 if other == axis else 1 for other in range(self.size)])
                terms.append(total)
            per_table.append(np.stack(terms, axis=-1).reshape(-1, len(masks)))
        self.coefficients = np.stack(per_table, axis=1).tolist()
        self.strides = [int(np.prod(cells[axis + 1:])) for axis in range(self.size)]

    def __call__(self, point):
        """[(value, gradient)] of every table at point."""
        offset, offsets = 0, []
        for axis, value in enumerate(point):
            knots = self.knots[axis]
            cell = min(max(bisect.bisect_right(knots, value) - 1, 0), self.last[axis])
            offset += cell * self.strides[axis]
            offsets.append(value - knots[cell])
        found = []
        if self.size == 2:
            x, y = offsets
            for a, b, c, d in self.coefficients[offset]:
                found.append((a + b * y + c * x + d * x * y, [c + d * y, b + d * x]))
            return found
        x, y, z = offsets
        for c0, c1, c2, c3, c4, c5, c6, c7 in self.coefficients[offset]:
            found.append((c0 + c1 * z + c2 * y + c3 * y * z + x * (c4 + c5 * z + c6 * y + c7 * y * z),
                          [c4 + c5 * z + c6 * y + c7 * y * z, c2 + c3 * z + c6 * x + c7 * x * z, c1 + c3 * y + c5 * x + c7 * x * y]))
        return found


class _Stages:
    """The implicit solve of every stage of an arc at once.

    Node k holds the charge of its own stage's devices, Q_k(inputs, v_k), and that of every later stage
    m whose input it is, Q_mk(inputs of m, v_m). The latter couples the stages both ways, so an arc
    with such a stage is solved by Newton's method on all its nodes together. An arc without one,
    which is every single-stage arc, solves each stage exactly along its table.
    """

    def __init__(self, arc, solvers, leak):
        stages = arc.stages
        self.count = len(stages)
        position = {stage.output: index for index, stage in enumerate(stages)}
        self.sources = [[position.get(name, -1) for name in stage.inputs] for stage in stages]
        self.solvers = solvers
        self.coupled = any(source >= 0 for sources in self.sources for source in sources)
        self.tolerance = COUPLING_TOLERANCE * arc.vdd
        self.leak = leak
        if self.coupled:
            self.cells = [stage.cells for stage in stages]
            self.held = [[] for _ in stages]
            for m in range(self.count):
                for slot, source in enumerate(self.sources[m]):
                    if source >= 0:
                        self.held[source].append((m, 2 + slot))

    def inputs(self, k, u, v):
        return [u if source < 0 else v[source] for source in self.sources[k]]

    def charge(self, k, u, v):
        """The charge of stage k's output node, less the net's."""
        _, own = self.solvers[k].at(self.inputs(k, u, v), v[k])
        if self.coupled:
            for m, slot in self.held[k]:
                own += self.cells[m](self.inputs(m, u, v) + [v[m]])[slot][0]
        return own

    def solve(self, u, a, c, rhs, guess):
        """v, I, dI/dv and the node's own dQ/dv of every stage, or None if Newton's method fails."""
        count = self.count
        v, current, slope, capacitance = list(guess), [0.0] * count, [0.0] * count, [0.0] * count
        if not self.coupled:
            for k in range(count):
                v[k], current[k], slope[k], capacitance[k] = self.solvers[k].solve(self.inputs(k, u, v), a[k], c, rhs[k], guess[k])
            return v, current, slope, capacitance

        previous = math.inf
        for _ in range(COUPLING_ITERATIONS):
            residual = [0.0] * count
            jacobian = [[0.0] * count for _ in range(count)]
            tables = [self.cells[k](self.inputs(k, u, v) + [v[k]]) for k in range(count)]
            for k in range(count):
                (amps, amps_slope), (charge, charge_slope) = tables[k][:2]
                amps -= self.leak[k] * v[k]
                amps_slope[-1] -= self.leak[k]
                capacitance[k] = charge_slope[-1]
                for m, slot in self.held[k]:
                    held, held_slope = tables[m][slot]
                    charge += held
                    jacobian[k][m] += held_slope[-1]
                    for source, value in zip(self.sources[m], held_slope):
                        if source >= 0:
                            jacobian[k][source] += value
                            if source == k:
                                capacitance[k] += value
                current[k], slope[k] = amps, amps_slope[-1]
                residual[k] = charge + a[k] * v[k] - c * amps - rhs[k]
                jacobian[k][k] += charge_slope[-1] + a[k] - c * amps_slope[-1]
                for source, charge_part, amps_part in zip(self.sources[k], charge_slope, amps_slope):
                    if source >= 0:
                        jacobian[k][source] += charge_part - c * amps_part
            step = _solve_small(jacobian, [-value for value in residual])
            largest = max(abs(value) for value in step)
            if largest <= self.tolerance:
                v = [value + change for value, change in zip(v, step)]
                return v, current, slope, capacitance
            if largest > previous:
                step = [0.5 * value for value in step]
            previous = largest
            v = [value + change for value, change in zip(v, step)]
        return None


def _solve_small(matrix, right):
    """The solution of a system of the few coupled stages of an arc, by Cramer's rule up to three."""
    if len(right) == 2:
        (a, b), (c, d) = matrix
        determinant = a * d - b * c
        return [(right[0] * d - b * right[1]) / determinant, (a * right[1] - c * right[0]) / determinant]
    if len(right) == 3:
        (a, b, c), (d, e, f), (g, h, i) = matrix
        minors = (e * i - f * h, d * i - f * g, d * h - e * g)
        determinant = a * minors[0] - b * minors[1] + c * minors[2]
        x, y, z = right
        return [(x * minors[0] - b * (y * i - f * z) + c * (y * h - e * z)) / determinant,
                (a * (y * i - f * z) - x * minors[1] + c * (d * z - y * g)) / determinant,
                (a * (e * z - y * h) - b * (d * z - y * g) + x * minors[2]) / determinant]
    return np.linalg.solve(np.array(matrix), np.array(right)).tolist()


def _integrate(arc, times, volts, model, tolerance, settle, max_steps):
    stages = arc.stages
    count = len(stages)
    last = count - 1
    solvers = [_StageSolver(stage.table, stage.charge, model.conductance if index == last else 0.0,
                            f"{arc.name} stage {stage.output}") for index, stage in enumerate(stages)]
    if stages[last].least_capacitance + model.direct <= 0:
        raise WeromError(f"{arc.name}: the pin has no capacitance (its least dQ/dv + D = "
                         f"{stages[last].least_capacitance + model.direct} fF)")
    system = _Stages(arc, solvers, [model.conductance if index == last else 0.0 for index in range(count)])
    net = _Net(model)
    size = net.size

    absolute = tolerance * arc.vdd
    near = settle * arc.vdd
    input_at = _input_function(times, volts)
    breaks = _breakpoints(arc, times, volts)
    end = float(times[-1])

    # DC start, where every stage current is zero
    u = float(volts[0])
    v = [0.0] * count
    current = [0.0] * count
    for k, solver in enumerate(solvers):
        ins = system.inputs(k, u, v)
        v[k] = _dc_level(solver.knot_array, solver.line(solver.corners(ins)), solver.where)
    charge = [system.charge(k, u, v) for k in range(count)]
    x = -v[last] / model.poles
    charge[last] += model.direct * v[last] + float(np.dot(model.weights, x).real)

    t = breaks[0]
    record_t, record_v = [t], [list(v)]
    h = FIRST_STEP * max(end - t, 1.0)
    rate = [0.0] * count
    following = 1
    steps = rejected = streak = 0
    while True:
        if steps >= max_steps:
            raise WeromError(f"{arc.name}: not settled after {steps} steps, at {t:.6g} ps")
        steps += 1
        while following < len(breaks) and breaks[following] <= t:
            following += 1
        span, landing = h, False
        if following < len(breaks) and t + (1.0 + STRETCH) * h >= breaks[following]:
            span, landing = breaks[following] - t, True
        if span < SMALLEST_STEP:
            raise WeromError(f"{arc.name}: the step fell to {span:.3g} ps at {t:.6g} ps")
        inner = GAMMA * span
        decay, start, finish, curvature = net.coefficients(span)

        # trapezoidal stage to t + GAMMA·span
        u_mid = input_at(t + inner)
        weight = 0.5 * inner
        a = [0.0] * count
        alpha, beta, base = net.charge(decay[:size], start[:size], finish[:size], x, v[last])
        a[last] += beta
        rhs = [charge[k] + weight * current[k] for k in range(count)]
        rhs[last] -= alpha
        solved = system.solve(u_mid, a, weight, rhs, [v[k] + rate[k] * inner for k in range(count)])
        if solved is None:
            rejected += 1
            h = span * SHRINK
            continue
        v_mid, i_mid, _, _ = solved
        q_mid = [rhs[k] + weight * i_mid[k] for k in range(count)]
        q_mid[last] += alpha
        x_mid = base + finish[:size] * v_mid[last]

        # BDF2 stage to t + span
        t_new = breaks[following] if landing else t + span
        u_new = input_at(t_new)
        weight = BDF_SLOPE * span
        a = [0.0] * count
        alpha, beta, base = net.charge(decay[size:], start[size:], finish[size:], x_mid, v_mid[last])
        a[last] += beta
        rhs = [BDF_NEW * q_mid[k] - BDF_OLD * charge[k] for k in range(count)]
        rhs[last] -= alpha
        guess = [v_mid[k] + (v_mid[k] - v[k]) * (t_new - t - inner) / inner for k in range(count)]
        solved = system.solve(u_new, a, weight, rhs, guess)
        if solved is None:
            rejected += 1
            h = span * SHRINK
            continue
        v_new, i_new, slopes, own = solved
        q_new = [rhs[k] + weight * i_new[k] for k in range(count)]
        q_new[last] += alpha
        conductance = [max(-slope, 0.0) for slope in slopes]

        error = 0.0
        for k in range(count):
            # local error of the charge
            local = ERROR_CONSTANT * span * (current[k] / GAMMA - i_mid[k] / (GAMMA * (1.0 - GAMMA))
                                             + i_new[k] / (1.0 - GAMMA))

            # The net's states take the pin as straight within each stage, and the charge they miss
            # when it bends is added here. Without it, a long step on a fast edge passed with 30 mV wrong.
            if k == last:
                bend = ((v_new[k] - v_mid[k]) / (span - inner) - (v_mid[k] - v[k]) / inner) / span
                local = abs(local) + abs(curvature * bend)

            # charge to volts through the stage's own conductance, which damps the estimate on stiff nodes
            error = max(error, abs(local) / (max(own[k], 0.0) + a[k] + weight * conductance[k]))
        error /= absolute

        factor = GROWTH if error == 0 else min(GROWTH, max(SHRINK, SAFETY * error ** (-1.0 / 3.0)))
        if error > 1.0:
            # a kink of the table spoils the third-order error model, so a second rejection cuts harder
            rejected += 1
            streak += 1
            if streak > 1:
                factor = min(factor, max(SHRINK, SAFETY * error ** -0.5), REJECT_CAP)
            h = span * factor
            continue
        if streak:
            factor = min(factor, 1.0)
        streak = 0

        x = base + finish[size:] * v_new[last]
        rate = [(v_new[k] - v_mid[k]) / (t_new - t - inner) for k in range(count)]
        v, current, charge = v_new, i_new, q_new
        record_t += [t + inner, t_new]
        record_v += [v_mid, v_new]
        t = t_new
        h = (h if factor >= 1 else min(h, span * factor)) if landing else span * factor

        if t >= end:
            held = all(abs(current[k]) <= near * conductance[k] for k in range(count))
            if held and (size == 0 or float(np.max(np.abs(model.poles * x + v[last]))) <= near):
                break

    return np.array(record_t), np.array(record_v), steps, rejected


# sinks

class _Sinks:
    """Every sink's H driven by one piecewise-linear waveform, with all their poles side by side."""

    def __init__(self, models):
        self.names = list(models)
        self.models = [models[name] for name in self.names]
        sizes = [len(model.poles) for model in self.models]
        self.slices = [slice(start, start + size) for start, size in zip(np.cumsum([0] + sizes), sizes)]
        self.poles = np.concatenate([model.poles for model in self.models] + [np.zeros(0, dtype=complex)])
        self.weights = np.concatenate([model.weights for model in self.models] + [np.zeros(0, dtype=complex)])

    def horizon(self, settle):
        if len(self.poles) == 0:
            return 0.0
        return math.log(1.0 / settle) / float(np.min(-self.poles.real))

    def run(self, t, v):
        self.t, self.v = t, v
        states = np.empty((len(t), len(self.poles)), dtype=complex)
        if len(self.poles):
            states[0] = -v[0] / self.poles
            span = np.diff(t)[:, None]
            z = span * self.poles[None, :]
            first = np.expm1(z) / z
            second = (first - 1.0) / z
            decay = np.exp(z)
            forcing = span * (first - second) * v[:-1, None] + span * second * v[1:, None]
            for index in range(len(t) - 1):
                states[index + 1] = decay[index] * states[index] + forcing[index]
        self.states = states
        weighted = (states * self.weights[None, :]).real
        return {name: Waveform(t, model.direct * v + weighted[:, part].sum(axis=1))
                for name, model, part in zip(self.names, self.models, self.slices)}

    def exact(self, name):
        """The sink's response at any time within the samples, in closed form."""
        index = self.names.index(name)
        model, part = self.models[index], self.slices[index]

        def value(time):
            at = min(max(int(np.searchsorted(self.t, time, side="right")) - 1, 0), len(self.t) - 2)
            tau = time - self.t[at]
            slope = (self.v[at + 1] - self.v[at]) / (self.t[at + 1] - self.t[at])
            level = self.v[at] + slope * tau
            if tau == 0:
                return float(model.direct * level + np.dot(model.weights, self.states[at, part]).real)
            z = model.poles * tau
            first = np.expm1(z) / z
            second = (first - 1.0) / z
            state = np.exp(z) * self.states[at, part] + self.v[at] * tau * first + slope * tau * tau * second
            return float(model.direct * level + np.dot(model.weights, state).real)

        return value


def respond(model, waveform):
    """A model's response to a piecewise-linear waveform that has rested at its first value."""
    t, v = _waveform(waveform, "waveform")
    sinks = _Sinks({"out": pole_model(model)})
    return sinks.run(t, v)["out"]


# measurement

def _crossing_segments(y, level):
    above = y >= level
    return np.flatnonzero(above[1:] != above[:-1])


def measure(waveform, exact=None, minimum_swing=MINIMUM_SWING):
    """The Transition of a waveform, from linear interpolation or, with exact(t), solved on it."""
    t, v = _waveform(waveform, "waveform")
    start, final = float(v[0]), float(v[-1])
    swing = final - start
    if not abs(swing) >= minimum_swing:
        raise WeromError(f"the waveform swings {swing:.4g} V, less than {minimum_swing} V, so it has no edge")
    y = (v - start) / swing

    times, repeated = {}, []
    for level in (SLEW_LEVELS[0], DELAY_LEVEL, SLEW_LEVELS[1]):
        segments = _crossing_segments(y, level)
        if len(segments) == 0:
            raise WeromError(f"the waveform never crosses {100 * level:g}% of its swing")
        if len(segments) > 1:
            repeated.append(level)
        at = segments[0]
        time = t[at] + (level - y[at]) / (y[at + 1] - y[at]) * (t[at + 1] - t[at])
        if exact is not None:
            target = start + level * swing

            def offset(time):
                return exact(time) - target

            low, high = offset(t[at]), offset(t[at + 1])
            if low == 0:
                time = t[at]
            elif low * high < 0:
                time = brentq(offset, t[at], t[at + 1], xtol=1e-9, rtol=1e-12)
        times[level] = float(time)

    t20, t50, t80 = times[SLEW_LEVELS[0]], times[DELAY_LEVEL], times[SLEW_LEVELS[1]]
    return Transition(rising=swing > 0, start=start, final=final, t20=t20, t50=t50, t80=t80, slew=t80 - t20,
                      repeated=repeated)


# driving a net

@dataclass
class DriveResult:
    """The waveforms of one drive and their edges; delays in ps."""

    arc: Arc
    input: Waveform
    pin: Waveform
    nodes: dict
    sinks: dict
    input_edge: Transition
    pin_edge: Transition
    sink_edges: dict
    wire_delay: dict
    steps: int
    rejected: int

    @property
    def cell_delay(self):
        return self.pin_edge.t50 - self.input_edge.t50


def _waveform(waveform, what):
    try:
        t, v = waveform
        t = np.asarray(t, dtype=float)
        v = np.asarray(v, dtype=float)
    except (TypeError, ValueError):
        raise WeromError(f"{what} is not a pair of sample lists (t ps, v V)") from None
    if t.ndim != 1 or t.shape != v.shape or len(t) < 2:
        raise WeromError(f"{what} needs at least two samples of t and v, with as many of each")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise WeromError(f"{what} holds a sample that is not finite")
    if np.any(np.diff(t) <= 0):
        raise WeromError(f"{what}: the sample times do not rise")
    return t, v


def _sink_models(sinks):
    if sinks is None:
        return {}
    if isinstance(sinks, dict):
        return {name: pole_model(function, f"sink {name}", "transfer") for name, function in sinks.items()}
    models = {}
    for function in sinks:
        if not isinstance(function, dict) or "name" not in function:
            raise WeromError(f"sink {function!r} is not a models.json function with a name")
        models[function["name"]] = pole_model(function, f"sink {function['name']}", "transfer")
    return models


def drive(arc, input_waveform, yhat, sinks=None, tolerance=TOLERANCE, settle=SETTLED, max_steps=MAX_STEPS):
    """Drive the net of yhat through arc from input_waveform at the related pin; returns a DriveResult.

    input_waveform is (t ps, v V), piecewise linear, held at its first value before it and at its
    last value after it. yhat and each sink's H are models.json functions, PoleModels or objects with
    poles, residues and direct. sinks maps sink names to H, or is a list of models.json functions.
    """
    t_in, v_in = _waveform(input_waveform, f"{arc.name}: the input waveform")
    net = pole_model(yhat, f"{arc.name}: Yhat", "driving_point")
    models = _sink_models(sinks)

    t, volts, steps, rejected = _integrate(arc, t_in, v_in, net, tolerance, settle, max_steps)
    nodes = {stage.output: Waveform(t, volts[:, index]) for index, stage in enumerate(arc.stages)}
    pin = nodes[arc.pin]

    # the pin has settled, so the sinks run on with it held until their own poles have decayed
    bank = _Sinks(models)
    horizon = bank.horizon(settle)
    if horizon > 0:
        tail = t[-1] + np.geomspace(horizon * 1e-4, horizon, EXTENSION_POINTS)
        sink_t = np.concatenate([t, tail])
        sink_v = np.concatenate([pin.v, np.full(EXTENSION_POINTS, pin.v[-1])])
    else:
        sink_t, sink_v = t, pin.v
    waveforms = bank.run(sink_t, sink_v)

    def edge(name, waveform, exact=None):
        try:
            return measure(waveform, exact)
        except WeromError as error:
            raise WeromError(f"{arc.name}: {name}: {error}") from None

    input_edge = edge(f"input {arc.related}", Waveform(t_in, v_in))
    pin_edge = edge(f"pin {arc.pin}", pin)
    sink_edges = {name: edge(f"sink {name}", waveform, bank.exact(name)) for name, waveform in waveforms.items()}
    return DriveResult(
        arc=arc, input=Waveform(t_in, v_in), pin=pin, nodes=nodes, sinks=waveforms, input_edge=input_edge,
        pin_edge=pin_edge, sink_edges=sink_edges,
        wire_delay={name: sink_edge.t50 - pin_edge.t50 for name, sink_edge in sink_edges.items()},
        steps=steps, rejected=rejected,
    )

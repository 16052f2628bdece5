"""Characterisation of cells at one corner: a pool of workers, each table in one ngspice process a round."""

import gzip
import itertools
import json
import os
import shutil
import time
from concurrent.futures import FIRST_COMPLETED, ProcessPoolExecutor, wait
from dataclasses import dataclass
from pathlib import Path

from werom.characterise import cells as cell_specs
from werom.characterise import decks, grid, kit, liberty
from werom.characterise.cells import EDGES
from werom.characterise.corners import corner as find_corner
from werom.errors import SimulationError, WeromError

# windows after the input ramp, in multiples of the calibrated settling time
CALIBRATION_WINDOW_PS = 100000.0
TIMING_WINDOW = 2.0
ENERGY_WINDOW = 8.0
WINDOW_FLOOR_PS = 20.0


# Both indexes reach at least this far past the kit's range (design review W3): a nand3_1 at
# the slow corner on 2 mm gives a 5.15 ns sink slew, and long nets load past 0.3 pF.
EXTENDED_SLEW_PS = 6000.0
EXTENDED_LOAD_FF = 600.0


def extend(index, least):
    """The index with least appended where its last value falls short of it."""
    index = sorted(index)
    return index + [least] if index[-1] < least else index


@dataclass(frozen=True)
class Job:
    """What a worker needs to build the decks of one cell."""

    cell: str
    corner: str
    netlist: str
    ports: tuple
    thresholds: liberty.Thresholds
    root: str

    def setup(self):
        return decks.Setup(cell_specs.cell(self.cell), find_corner(self.corner), Path(self.netlist), list(self.ports), self.thresholds)


@dataclass(frozen=True)
class Family:
    """The timing groups of one related pin and pin: a default arc and, where more than one side
    state lets the related pin through, one arc per state. They share one grid per edge."""

    related: str
    pin: str
    default: cell_specs.ArcSpec
    states: tuple

    @property
    def name(self):
        return f"{self.related}->{self.pin}"

    @property
    def conditional(self):
        return len(self.states) > 1


def families(spec):
    found = []
    for arc in spec.arcs:
        if not arc.when:
            found.append(Family(arc.related, arc.pin, arc, tuple(arc.states(spec))))
    return found


@dataclass(frozen=True)
class Settling:
    """|delay| + transition in ps at the smallest slew, at the lightest and heaviest load, for window sizes."""

    light_load: float
    heavy_load: float
    light: float
    heavy: float

    def at(self, load):
        share = (load - self.light_load) / (self.heavy_load - self.light_load) if self.heavy_load > self.light_load else 1.0
        return max(self.light, self.light + (self.heavy - self.light) * share)

    def window(self, times):
        return lambda slew, load: times * self.at(load) + WINDOW_FLOOR_PS


def _stem(job, family, edge, what):
    return f"{job.cell}.{family.related}{family.pin}.{edge}.{what}"


def calibrate(job, family, edge, index_1, index_2):
    """Settling of the slowest side state at the smallest slew, lightest and heaviest load."""
    setup = job.setup()
    points = [(index_1[0], index_2[0]), (index_1[0], index_2[-1])]
    found = decks.arc_times_states(setup, list(family.states), edge, points, lambda slew, load: CALIBRATION_WINDOW_PS,
                                   job.root, _stem(job, family, edge, "calibrate"))
    light = max(abs(state[0][0]) + state[0][1] for state in found)
    heavy = max(abs(state[1][0]) + state[1][1] for state in found)
    if heavy > CALIBRATION_WINDOW_PS / 4:
        raise SimulationError(f"{job.cell} {family.name} {edge}: settles in {heavy:.0f} ps, too slow for the calibration window")
    return Settling(index_2[0], index_2[-1], light, heavy), points


def timing(job, family, edge, index_1, index_2, settling):
    """The refined grid of every side state and of the default.

    Each point's values are (delay, transition) per state in turn, then the largest delay and
    the largest transition over the states, so that refinement also resolves the bends where
    one state overtakes another.
    """
    setup = job.setup()
    rounds = []

    def simulate(points):
        rounds.append(len(points))
        stem = _stem(job, family, edge, f"round{len(rounds)}")
        found = decks.arc_times_states(setup, list(family.states), edge, points, settling.window(TIMING_WINDOW), job.root, stem)
        return [tuple(value for state in found for value in state[at]) + largest([state[at] for state in found]) for at in range(len(points))]

    start = time.monotonic()
    refined = grid.refine(index_1, index_2, simulate)
    return {"refined": refined, "processes": rounds, "seconds": time.monotonic() - start}


def largest(pairs):
    """(largest delay, largest transition) over the (delay, transition) of each side state."""
    return max(pair[0] for pair in pairs), max(pair[1] for pair in pairs)


def state_tables(refined, family):
    """{state index or None for the default: (delay rows, transition rows)} of a refined family grid."""
    tables = {}
    count = len(family.states)
    for at in range(count):
        tables[at] = refined.values(2 * at), refined.values(2 * at + 1)
    tables[None] = refined.values(2 * count), refined.values(2 * count + 1)
    return tables


def energy(job, family, index_1, index_2, settlings):
    """The refined energy grid of every side state, both output edges on one grid.

    Each point's values are the energy of each state for a rising output, then for a falling
    one, judged against 5% with no absolute floor. settlings holds the Settling of each edge.
    """
    setup = job.setup()
    rounds = []

    def simulate(points):
        rounds.append(len(points))
        found = [decks.arc_energies_states(setup, list(family.states), edge, points, settlings[edge].window(ENERGY_WINDOW), job.root,
                                           _stem(job, family, edge, f"energy{len(rounds)}"))
                 for edge in EDGES]
        return [tuple(state[at] for edge in found for state in edge) for at in range(len(points))]

    start = time.monotonic()
    refined = grid.refine(index_1, index_2, simulate, floor=grid.ENERGY_FLOOR)
    return {"refined": refined, "processes": [count for count in rounds for _ in EDGES], "seconds": time.monotonic() - start}


def energy_tables(refined, family):
    """{edge: [energy rows of each side state]} of a refined energy grid."""
    count = len(family.states)
    return {edge: [refined.values(side * count + at) for at in range(count)] for side, edge in enumerate(EDGES)}


def capacitance(job, pin, slew, load, settle):
    """Pin charge per swing in every state of the other inputs.

    (rise, fall) in the first state that lets the pin switch an output, as the Liberty's
    rise_capacitance and fall_capacitance, and (least over every state, largest over the switching
    states) of each edge as its ranges. A receiver whose output holds still draws far less than
    one that switches (mux2_1 A1 at typ, 2.5 fF against 4.1 fF), which the range's least value carries.
    """
    setup = job.setup()
    window = ENERGY_WINDOW * settle + WINDOW_FLOOR_PS
    others = [other for other in setup.cell.inputs if other != pin]
    states = [dict(zip(others, levels)) for levels in itertools.product((0, 1), repeat=len(others))]
    values = decks.pin_capacitances(setup, pin, slew, load, window, job.root, f"{job.cell}.{pin}.capacitance", states)
    switching = [state for state in states if any(state in setup.cell.side_states(pin, output) for output in setup.cell.outputs)]
    first = decks.sensitising_levels(setup.cell, pin)
    chosen = values[states.index(first)]
    ranges = []
    for edge in range(2):
        switched = [values[states.index(state)][edge] for state in switching] or [chosen[edge]]
        ranges.append((min(value[edge] for value in values), max(switched)))
    return chosen, tuple(ranges)


def leakage(job):
    setup = job.setup()
    states = setup.cell.states()
    values = decks.leakage(setup, states, job.root, f"{job.cell}.leakage")
    return [(setup.cell.when(state), value) for state, value in zip(states, values)]


def netlist_path(out, cell):
    return Path(out) / "extracted" / f"{cell}.spice"


class Tasks:
    """A process pool whose tasks hand their results to a callback in this process."""

    def __init__(self, workers):
        self.pool = ProcessPoolExecutor(max_workers=workers)
        self.running = {}

    def submit(self, callback, function, *arguments):
        self.running[self.pool.submit(function, *arguments)] = callback

    def drain(self):
        try:
            while self.running:
                done, _ = wait(self.running, return_when=FIRST_COMPLETED)
                for future in done:
                    self.running.pop(future)(future.result())
        finally:
            self.pool.shutdown(cancel_futures=True)


def indices_of(spec, family, kit_cell, corner):
    """(index_1, index_2) of a family's tables: the kit's range of that arc, extended."""
    delay = kit_cell.delay_index.get((family.related, family.pin))
    if delay is None:
        raise WeromError(f"the kit's {corner.kit_liberty} has no timing table of {spec.name} {family.name}")
    return extend(delay[0], EXTENDED_SLEW_PS), extend(delay[1], EXTENDED_LOAD_FF)


def characterise(names, corner_name, out, workers, say=print):
    """Characterise the cells and return (Library, {cell: {arc: {edge: simulated points}}})."""
    corner = find_corner(corner_name)
    specs = [cell_specs.cell(name) for name in names]
    thresholds, kit_cells = kit.read_liberty(corner, names)
    root = Path(out) / "characterise" / corner.name
    if root.exists():
        shutil.rmtree(root)
    root.mkdir(parents=True)

    jobs, indices, groups = {}, {}, {}
    for spec in specs:
        path = netlist_path(out, spec.name)
        jobs[spec.name] = Job(spec.name, corner.name, str(path.resolve()), tuple(kit.netlist_ports(path, spec.name)), thresholds, str(root))
        groups[spec.name] = families(spec)
        for family in groups[spec.name]:
            indices[(spec.name, family)] = indices_of(spec, family, kit_cells[spec.name], corner)

    settlings, refined, energies, capacitances, leakages = {}, {}, {}, {}, {}
    simulated = {spec.name: {family.name: {key: set() for key in (*EDGES, *liberty.ENERGY_TABLES)} for family in groups[spec.name]}
                 for spec in specs}
    tasks = Tasks(workers)
    started = time.monotonic()

    def calibrated(spec, family, edge, result):
        settling, points = result
        settlings[(spec.name, family, edge)] = settling
        simulated[spec.name][family.name][edge].update(points)
        index_1, index_2 = indices[(spec.name, family)]
        job = jobs[spec.name]
        tasks.submit(lambda result: timed(spec, family, edge, result), timing, job, family, edge, index_1, index_2, settling)
        both = {side: settlings.get((spec.name, family, side)) for side in EDGES}
        if all(both.values()):
            tasks.submit(lambda result: energised(spec, family, result), energy, job, family, index_1, index_2, both)
        if len([key for key in settlings if key[0] == spec.name]) == len(groups[spec.name]) * len(EDGES):
            for pin in spec.inputs:
                related = [family for family in groups[spec.name] if family.related == pin]
                settle = max(settlings[(spec.name, family, edge)].light for family in related for edge in EDGES)
                slews, loads = indices[(spec.name, related[0])]
                tasks.submit(lambda result, pin=pin: capacitances.__setitem__((spec.name, pin), result),
                             capacitance, job, pin, slews[0], loads[0], settle)

    def timed(spec, family, edge, result):
        found = result["refined"]
        refined[(spec.name, family, edge)] = found
        simulated[spec.name][family.name][edge].update(found.known)
        report(spec, family, edge, result)

    def energised(spec, family, result):
        found = result["refined"]
        energies[(spec.name, family)] = found
        for kind in liberty.ENERGY_TABLES:
            simulated[spec.name][family.name][kind].update(found.known)
        report(spec, family, "energy", result)

    def report(spec, family, what, result):
        found = result["refined"]
        note = "" if found.settled else f", stopped at the limit of {found.rounds} rounds"
        say(f"werom: {spec.name} {family.name} {what}: {len(family.states)} states, {len(found.index_1)}x{len(found.index_2)} grid, "
            f"{len(found.known)} points in {len(result['processes'])} runs, {result['seconds']:.1f} s{note}")

    # the biggest cells first, since their tables take longest
    for spec in sorted(specs, key=lambda spec: -os.path.getsize(jobs[spec.name].netlist)):
        for family in groups[spec.name]:
            index_1, index_2 = indices[(spec.name, family)]
            for edge in EDGES:
                tasks.submit(lambda result, spec=spec, family=family, edge=edge: calibrated(spec, family, edge, result),
                             calibrate, jobs[spec.name], family, edge, index_1, index_2)
        tasks.submit(lambda result, spec=spec: leakages.__setitem__(spec.name, result), leakage, jobs[spec.name])
    tasks.drain()
    say(f"werom: {len(specs)} cells at {corner.name} in {time.monotonic() - started:.1f} s")

    library = liberty.Library(corner.library, corner.process, corner.vdd, corner.temp, thresholds, [],
                              f"werom driver cells at {corner.name}: {corner.section}, {corner.vdd:g} V, {corner.temp:g} C")
    for spec in specs:
        cell = liberty.Cell(spec.name, kit.area(spec.name), [], leakage=leakages[spec.name])
        for pin in spec.inputs:
            (rise, fall), (rise_range, fall_range) = capacitances[(spec.name, pin)]
            slews = [indices[(spec.name, family)][0][-1] for family in groups[spec.name] if family.related == pin]
            cell.pins.append(liberty.Pin(pin, "input", rise_capacitance=rise, fall_capacitance=fall, max_transition=max(slews),
                                         rise_capacitance_range=rise_range, fall_capacitance_range=fall_range))
        for output in spec.outputs:
            loads = [indices[(spec.name, family)][1][-1] for family in groups[spec.name] if family.pin == output]
            cell.pins.append(liberty.Pin(output, "output", function=spec.functions[output], max_capacitance=max(loads, default=0.0)))
        for family in groups[spec.name]:
            energy_grid = energies[(spec.name, family)]
            energy_rows = energy_tables(energy_grid, family)
            written = {}
            for edge in EDGES:
                grid_of = refined[(spec.name, family, edge)]
                tables = state_tables(grid_of, family)
                for at, (delays, transitions) in tables.items():
                    arc = family.default if at is None else family.states[at]
                    if at is not None and not family.conditional:
                        continue
                    found = written.setdefault(at, liberty.Arc(arc.related, arc.pin, arc.sense, when=arc.when))
                    found.tables[f"cell_{edge}"] = liberty.Table(grid_of.index_1, grid_of.index_2, delays)
                    found.tables[f"{edge}_transition"] = liberty.Table(grid_of.index_1, grid_of.index_2, transitions)
                for at, values in enumerate(energy_rows[edge]):
                    key = at if family.conditional else None
                    written[key].energy[f"{edge}_power"] = liberty.Table(energy_grid.index_1, energy_grid.index_2, values)
            cell.arcs += [written[at] for at in range(len(family.states)) if family.conditional] + [written[None]]
        library.cells.append(cell)
    points = {name: {arc: {edge: sorted(found) for edge, found in edges.items()} for arc, edges in arcs.items()}
              for name, arcs in simulated.items()}
    return library, points


def points_path(library_path):
    """The record of simulated points beside a library: NAME.points.json.gz."""
    return Path(library_path).with_suffix(".points.json.gz")


def write_points(points, path):
    """The (slew ps, load fF) points that characterisation simulated, for the check of unseen points.

    The record is compact JSON, gzipped with no time stamp so that a rebuild gives the same bytes.
    """
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    text = json.dumps({"units": ["ps", "fF"], "cells": points}, separators=(",", ":"), sort_keys=True)
    with open(path, "wb") as raw, gzip.GzipFile(filename="", mode="wb", fileobj=raw, mtime=0) as packed:
        packed.write(text.encode())


def read_points(path):
    path = Path(path)
    try:
        with gzip.open(path, "rt") as packed:
            data = json.loads(packed.read())
        return {cell: {arc: {edge: [tuple(map(float, point)) for point in found] for edge, found in edges.items()}
                       for arc, edges in arcs.items()} for cell, arcs in data["cells"].items()}
    except FileNotFoundError:
        raise WeromError(f"no record of the characterisation's points at {path}; run werom characterise first") from None
    except (OSError, EOFError, ValueError, KeyError, TypeError, AttributeError) as error:
        raise WeromError(f"{path} is not a record of simulated points: {error}") from None

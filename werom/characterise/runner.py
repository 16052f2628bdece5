"""Characterisation of cells at one corner: a pool of workers, each table in one ngspice process a round."""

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
CALIBRATION_WINDOW_PS = 20000.0
TIMING_WINDOW = 2.0
ENERGY_WINDOW = 8.0
WINDOW_FLOOR_PS = 20.0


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


def _stem(job, arc, edge, what):
    return f"{job.cell}.{arc.related}{arc.pin}.{edge}.{what}"


def calibrate(job, arc_at, edge, index_1, index_2):
    setup = job.setup()
    arc = setup.cell.arcs[arc_at]
    points = [(index_1[0], index_2[0]), (index_1[0], index_2[-1])]
    found = decks.arc_times(setup, arc, edge, points, lambda slew, load: CALIBRATION_WINDOW_PS, job.root, _stem(job, arc, edge, "calibrate"))
    light, heavy = (abs(delay) + transition for delay, transition in found)
    if heavy > CALIBRATION_WINDOW_PS / 4:
        raise SimulationError(f"{job.cell} {arc.name} {edge}: settles in {heavy:.0f} ps, too slow for the calibration window")
    return Settling(index_2[0], index_2[-1], light, heavy), points


def timing(job, arc_at, edge, index_1, index_2, settling):
    setup = job.setup()
    arc = setup.cell.arcs[arc_at]
    rounds = []

    def simulate(points):
        rounds.append(len(points))
        stem = _stem(job, arc, edge, f"round{len(rounds)}")
        return decks.arc_times(setup, arc, edge, points, settling.window(TIMING_WINDOW), job.root, stem)

    start = time.monotonic()
    refined = grid.refine(index_1, index_2, simulate)
    return {"refined": refined, "processes": rounds, "seconds": time.monotonic() - start}


def energy(job, arc_at, edge, index_1, index_2, settling):
    setup = job.setup()
    arc = setup.cell.arcs[arc_at]
    points = [(slew, load) for slew in index_1 for load in index_2]
    values = decks.arc_energies(setup, arc, edge, points, settling.window(ENERGY_WINDOW), job.root, _stem(job, arc, edge, "energy"))
    return [values[row * len(index_2):(row + 1) * len(index_2)] for row in range(len(index_1))]


def capacitance(job, pin, slew, load, settle):
    setup = job.setup()
    window = ENERGY_WINDOW * settle + WINDOW_FLOOR_PS
    return decks.pin_capacitance(setup, pin, slew, load, window, job.root, f"{job.cell}.{pin}.capacitance")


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


def characterise(names, corner_name, out, workers, say=print):
    """Characterise the cells and return (Library, {cell: {arc: {edge: simulated points}}})."""
    corner = find_corner(corner_name)
    specs = [cell_specs.cell(name) for name in names]
    thresholds, kit_cells = kit.read_liberty(corner, names)
    root = Path(out) / "characterise" / corner.name
    if root.exists():
        shutil.rmtree(root)
    root.mkdir(parents=True)

    jobs, indices = {}, {}
    for spec in specs:
        path = netlist_path(out, spec.name)
        jobs[spec.name] = Job(spec.name, corner.name, str(path.resolve()), tuple(kit.netlist_ports(path, spec.name)), thresholds, str(root))
        for at, arc in enumerate(spec.arcs):
            delay = kit_cells[spec.name].delay_index.get((arc.related, arc.pin))
            if delay is None:
                raise WeromError(f"the kit's {corner.kit_liberty} has no timing table of {spec.name} {arc.name}")
            indices[(spec.name, at)] = delay, kit_cells[spec.name].energy_index.get((arc.related, arc.pin), delay)

    settlings, refined, energies, capacitances, leakages = {}, {}, {}, {}, {}
    simulated = {spec.name: {arc.name: {edge: set() for edge in EDGES} for arc in spec.arcs} for spec in specs}
    tasks = Tasks(workers)
    started = time.monotonic()

    def calibrated(spec, at, edge, result):
        settling, points = result
        settlings[(spec.name, at, edge)] = settling
        simulated[spec.name][spec.arcs[at].name][edge].update(points)
        (index_1, index_2), energy_index = indices[(spec.name, at)]
        job = jobs[spec.name]
        tasks.submit(lambda result: timed(spec, at, edge, result), timing, job, at, edge, index_1, index_2, settling)
        tasks.submit(lambda result: energies.__setitem__((spec.name, at, edge), result), energy, job, at, edge, *energy_index, settling)
        if len([key for key in settlings if key[0] == spec.name]) == len(spec.arcs) * len(EDGES):
            for pin in spec.inputs:
                related = [at for at, arc in enumerate(spec.arcs) if arc.related == pin]
                settle = max(settlings[(spec.name, at, edge)].light for at in related for edge in EDGES)
                slews, loads = indices[(spec.name, related[0])][0]
                tasks.submit(lambda result, pin=pin: capacitances.__setitem__((spec.name, pin), result),
                             capacitance, job, pin, slews[0], loads[0], settle)

    def timed(spec, at, edge, result):
        found = result["refined"]
        refined[(spec.name, at, edge)] = found
        simulated[spec.name][spec.arcs[at].name][edge].update(found.known)
        note = "" if found.settled else f", stopped at the limit of {found.rounds} rounds"
        say(f"werom: {spec.name} {spec.arcs[at].name} {edge}: {len(found.index_1)}x{len(found.index_2)} grid, "
            f"{len(found.known)} points in {len(result['processes'])} runs, {result['seconds']:.1f} s{note}")

    # the biggest cells first, since their tables take longest
    for spec in sorted(specs, key=lambda spec: -os.path.getsize(jobs[spec.name].netlist)):
        for at in range(len(spec.arcs)):
            (index_1, index_2), _ = indices[(spec.name, at)]
            for edge in EDGES:
                tasks.submit(lambda result, spec=spec, at=at, edge=edge: calibrated(spec, at, edge, result),
                             calibrate, jobs[spec.name], at, edge, index_1, index_2)
        tasks.submit(lambda result, spec=spec: leakages.__setitem__(spec.name, result), leakage, jobs[spec.name])
    tasks.drain()
    say(f"werom: {len(specs)} cells at {corner.name} in {time.monotonic() - started:.1f} s")

    library = liberty.Library(corner.library, corner.process, corner.vdd, corner.temp, thresholds, [],
                              f"werom driver cells at {corner.name}: {corner.section}, {corner.vdd:g} V, {corner.temp:g} C")
    for spec in specs:
        cell = liberty.Cell(spec.name, kit.area(spec.name), [], leakage=leakages[spec.name])
        for pin in spec.inputs:
            rise, fall = capacitances[(spec.name, pin)]
            slews = [indices[(spec.name, at)][0][0][-1] for at, arc in enumerate(spec.arcs) if arc.related == pin]
            cell.pins.append(liberty.Pin(pin, "input", rise_capacitance=rise, fall_capacitance=fall, max_transition=max(slews)))
        for output in spec.outputs:
            loads = [indices[(spec.name, at)][0][1][-1] for at, arc in enumerate(spec.arcs) if arc.pin == output]
            cell.pins.append(liberty.Pin(output, "output", function=spec.functions[output], max_capacitance=max(loads)))
        for at, arc in enumerate(spec.arcs):
            found = liberty.Arc(arc.related, arc.pin, arc.sense)
            _, (energy_1, energy_2) = indices[(spec.name, at)]
            for edge in EDGES:
                grid_of = refined[(spec.name, at, edge)]
                found.tables[f"cell_{edge}"] = liberty.Table(grid_of.index_1, grid_of.index_2, grid_of.values(0))
                found.tables[f"{edge}_transition"] = liberty.Table(grid_of.index_1, grid_of.index_2, grid_of.values(1))
                found.energy[f"{edge}_power"] = liberty.Table(energy_1, energy_2, energies[(spec.name, at, edge)])
            cell.arcs.append(found)
        library.cells.append(cell)
    points = {name: {arc: {edge: sorted(found) for edge, found in edges.items()} for arc, edges in arcs.items()}
              for name, arcs in simulated.items()}
    return library, points


def write_points(points, path):
    """The (slew ps, load fF) points that characterisation simulated, for the check of unseen points."""
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text(json.dumps({"units": ["ps", "fF"], "cells": points}, indent=1) + "\n")


def read_points(path):
    path = Path(path)
    try:
        data = json.loads(path.read_text())
        return {cell: {arc: {edge: [tuple(map(float, point)) for point in found] for edge, found in edges.items()}
                       for arc, edges in arcs.items()} for cell, arcs in data["cells"].items()}
    except FileNotFoundError:
        raise WeromError(f"no record of the characterisation's points at {path}; run werom characterise first") from None
    except (ValueError, KeyError, TypeError, AttributeError) as error:
        raise WeromError(f"{path} is not a record of simulated points: {error}") from None

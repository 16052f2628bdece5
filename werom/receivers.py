"""Input capacitance of receiver pins from our own ngspice runs on the kit's extracted cells."""

import hashlib
import itertools
import json
import os
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from werom.characterise import cells, decks, kit, runner
from werom.characterise.cells import EDGES, CellSpec
from werom.characterise.command import extract
from werom.characterise.corners import corner as find_corner
from werom.characterise.liberty import Thresholds
from werom.errors import SimulationError, WeromError
from werom.tools import ngspice

CORNER = "typ"
SLEW_PS = 50.0
LOAD_FF = 5.0
# Long enough for every internal node to settle, since the charge is integrated to the end.
WINDOW_PS = 2000.0

# receivers that our Liberty does not hold yet
SPECS = {
    spec.name: spec
    for spec in (
        CellSpec("sg13g2_nand3_1", ("A", "B", "C"), ("Y",), {"Y": "!(A&B&C)"}, (), ()),
        CellSpec("sg13g2_a21oi_1", ("A1", "A2", "B1"), ("Y",), {"Y": "!((A1&A2)|B1)"}, (), ()),
        CellSpec("sg13g2_mux2_1", ("A0", "A1", "S"), ("X",), {"X": "(S&A1)|(!S&A0)"}, (), ()),
        CellSpec("sg13g2_xor2_1", ("A", "B"), ("X",), {"X": "A^B"}, (), ()),
    )
}

# side inputs of each data pin, tied as in netbench (flow/designs/netbench/make_design.py)
SIDE_LEVELS = {
    "sg13g2_inv_4": {"A": {}},
    "sg13g2_buf_8": {"A": {}},
    "sg13g2_nand3_1": {"A": {"B": 1, "C": 1}, "B": {"A": 1, "C": 1}, "C": {"A": 1, "B": 1}},
    "sg13g2_a21oi_1": {"A1": {"A2": 1, "B1": 0}, "A2": {"A1": 1, "B1": 0}, "B1": {"A1": 0, "A2": 0}},
    "sg13g2_mux2_1": {"A0": {"S": 0, "A1": 0}, "A1": {"S": 1, "A0": 0}, "S": {"A0": 0, "A1": 1}},
    "sg13g2_xor2_1": {"A": {"B": 0}, "B": {"A": 1}},
}


def spec(cell):
    if cell in SPECS:
        return SPECS[cell]
    return cells.cell(cell)


def side_levels(cell, pin):
    """The stated levels of the other inputs, checked to let pin through to every output."""
    if cell not in SIDE_LEVELS or pin not in SIDE_LEVELS[cell]:
        raise WeromError(f"no side-input levels are stated for {cell} pin {pin}")
    found = spec(cell)
    levels = dict(SIDE_LEVELS[cell][pin])
    if set(levels) | {pin} != set(found.inputs):
        raise WeromError(f"{cell} pin {pin}: side levels {levels} do not cover the inputs {', '.join(found.inputs)}")
    for output in found.outputs:
        if found.evaluate(output, levels | {pin: 0}) == found.evaluate(output, levels | {pin: 1}):
            raise WeromError(f"{cell} pin {pin}: with {levels} the pin does not reach {output}")
    return levels


def settings(cell, pin, netlist):
    return {
        "corner": CORNER, "slew": SLEW_PS, "load": LOAD_FF, "window": WINDOW_PS,
        "levels": side_levels(cell, pin),
        "netlist": hashlib.sha256(Path(netlist).read_bytes()).hexdigest(),
    }


def measure(cell, pin, netlist, root):
    """(rise, fall) input capacitance in fF: the charge the pin's source gives over the swing."""
    found = spec(cell)
    levels = side_levels(cell, pin)
    setup = decks.Setup(found, find_corner(CORNER), Path(netlist), kit.netlist_ports(netlist, cell), Thresholds())
    values = decks.pin_capacitance(setup, pin, SLEW_PS, LOAD_FF, WINDOW_PS, root, f"{cell}.{pin}.receiver", levels=levels)
    for edge, capacitance in zip(EDGES, values):
        if not capacitance > 0:
            raise SimulationError(f"{cell} pin {pin}: the {edge} edge drew no charge; see {root}")
    return tuple(values)


def _measure(job):
    return measure(*job)


def capacitances(pins, out, jobs=None, say=print):
    """{CELL/PIN: fF} for each (cell, pin), the mean of rise and fall, cached under out/steps."""
    pins = sorted(set(pins))
    if not pins:
        return {}
    cache_path = Path(out) / "steps" / "receivers.json"
    try:
        cache = json.loads(cache_path.read_text())["pins"]
    except (OSError, ValueError, KeyError, TypeError):
        cache = {}

    extract(sorted({cell for cell, _ in pins}), out)
    wanted = {f"{cell}/{pin}": settings(cell, pin, runner.netlist_path(out, cell)) for cell, pin in pins}
    fresh = {key: entry for key, entry in cache.items() if key in wanted and _usable(entry, wanted[key])}

    # new measurements
    todo = [(cell, pin) for cell, pin in pins if f"{cell}/{pin}" not in fresh]
    if todo:
        root = str((Path(out) / "steps" / "receivers").resolve())
        work = [(cell, pin, str(runner.netlist_path(out, cell).resolve()), root) for cell, pin in todo]
        workers = min(jobs or len(os.sched_getaffinity(0)), len(work))
        if workers > 1:
            with ProcessPoolExecutor(max_workers=workers) as pool:
                measured = list(pool.map(_measure, work))
        else:
            measured = [_measure(job) for job in work]
        for (cell, pin), (rise, fall) in zip(todo, measured):
            key = f"{cell}/{pin}"
            fresh[key] = wanted[key] | {"rise": rise, "fall": fall}
            say(f"werom: {key} with {_levels_text(wanted[key]['levels'])}: rise {rise:.4g} fF, fall {fall:.4g} fF")
        kept = {key: entry for key, entry in cache.items() if key not in fresh} | fresh
        cache_path.parent.mkdir(parents=True, exist_ok=True)
        temporary = cache_path.with_suffix(".json.tmp")
        temporary.write_text(json.dumps({"units": "fF", "pins": kept}, indent=1, sort_keys=True) + "\n")
        temporary.replace(cache_path)

    return {key: (fresh[key]["rise"] + fresh[key]["fall"]) / 2 for key in wanted}


def _usable(entry, wanted):
    """A cached entry measured with exactly these settings."""
    if not isinstance(entry, dict) or {name: entry.get(name) for name in wanted} != wanted:
        return False
    return all(isinstance(entry.get(edge), float) and entry[edge] > 0 for edge in ("rise", "fall"))


def _levels_text(levels):
    return ", ".join(f"{pin}={level}" for pin, level in sorted(levels.items())) or "no side inputs"


# A switching receiver draws little charge until its input passes the middle of the swing and
# the Miller charge of its own output arrives (sg13g2_inv_4 A at typ: 8.5 fF before, 15.9 fF after),
# so wire timing takes the two halves apart, as Liberty's receiver_capacitance1 and 2 do.
SPLIT_SLEW_PS = 100.0


def measure_split(cell, pin, netlist, root, corner_name, levels=None):
    """(before, after) capacitance in fF of a receiver pin with the other inputs at levels (default
    the stated side levels): the charge over the half swing up to the input's 50% point and after
    it, each the mean of a rising and a falling edge."""
    found = spec(cell)
    levels = side_levels(cell, pin) if levels is None else dict(levels)
    if set(levels) | {pin} != set(found.inputs):
        raise WeromError(f"{cell} pin {pin}: side levels {levels} do not cover the inputs {', '.join(found.inputs)}")
    corner = find_corner(corner_name)
    setup = decks.Setup(found, corner, Path(netlist), kit.netlist_ports(netlist, cell), Thresholds())
    common = setup.common() | {
        "pin": pin, "input": setup.node(pin),
        "side_inputs": setup.side_inputs(pin, levels),
        "output_loads": "\n".join(f"cload_{setup.node(out)} {setup.node(out)} 0 {LOAD_FF * decks.FF:.12g}" for out in found.outputs),
    }
    entries = [setup.edge_point(SPLIT_SLEW_PS, edge, WINDOW_PS) | {"v_middle": f"{corner.vdd / 2:.9g}"} for edge in EDGES]
    deck = decks.Template("receiver_split").fill(common, entries)
    names = [f"{kind}_{k}" for k in range(len(entries)) for kind in ("early", "late", "standing", "middle")]
    state = "".join(f"{other}{level}" for other, level in sorted(levels.items()))
    values = ngspice.run(deck, root, f"{cell}.{pin}.{state}.split", names)
    half = corner.vdd / 2
    before, after = [], []
    for k, entry in enumerate(entries):
        standing = values[f"standing_{k}"]
        middle, last = values[f"middle_{k}"], float(entry["t_last"])
        early = abs(values[f"early_{k}"] - standing * middle) / half / decks.FF
        late = abs(values[f"late_{k}"] - standing * (last - middle)) / half / decks.FF
        if not early > 0 or not late > 0:
            raise SimulationError(f"{cell} pin {pin}: a half of the {EDGES[k]} edge drew no charge; see {root}")
        before.append(early)
        after.append(late)
    return sum(before) / len(before), sum(after) / len(after)


def _measure_split(job):
    return measure_split(*job)


def split_capacitances(pins, out, corner_name, jobs=None):
    """{CELL/PIN: (before, after) fF} of each (cell, pin) at a corner, from our own ngspice runs; a
    pin given as (cell, pin, levels) is measured with the other inputs at those levels and keyed
    CELL/PIN when LEVELS."""
    pins = sorted(set(pins))
    extract(sorted({item[0] for item in pins}), out)
    root = str((Path(out) / "steps" / "receivers_split" / corner_name).resolve())
    work = [(item[0], item[1], str(runner.netlist_path(out, item[0]).resolve()), root, corner_name,
             dict(item[2]) if len(item) > 2 else None) for item in pins]
    if not work:
        return {}
    workers = min(jobs or len(os.sched_getaffinity(0)), len(work))
    with ProcessPoolExecutor(max_workers=workers) as pool:
        measured = list(pool.map(_measure_split, work))
    return {split_key(*item): value for item, value in zip(pins, measured)}


def split_key(cell, pin, levels=None):
    key = f"{cell}/{pin}"
    return key if levels is None else f"{key} when {cells.when_text(dict(levels))}"


def receiver_states(cell, pin, tied):
    """Every state of a receiver's other inputs that its ties allow, as sorted (pin, level) tuples;
    tied maps each other input to its tie level, or to None where logic drives it."""
    found = spec(cell)
    others = [name for name in found.inputs if name != pin]
    free = [name for name in others if tied.get(name) is None]
    states = []
    for levels in itertools.product((0, 1), repeat=len(free)):
        state = {name: tied[name] for name in others if tied.get(name) is not None} | dict(zip(free, levels))
        states.append(tuple(sorted(state.items())))
    return states

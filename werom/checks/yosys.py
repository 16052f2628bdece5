"""werom check yosys: the mapping design lands on the six driver cells of one corner's library."""

import json
import re
import sys
from pathlib import Path

from werom.characterise import liberty
from werom.characterise.corners import CORNERS, corner as find_corner
from werom.checks.corner import add_arguments
from werom.errors import WeromError
from werom.tools import yosys

DESIGN = Path(__file__).resolve().parents[2] / "tests" / "cases" / "yosys" / "six_cells.v"
TOP = "six_cells"
DESIGN_CELLS = ("sg13g2_inv_4", "sg13g2_buf_8", "sg13g2_nand3_1", "sg13g2_a21oi_1", "sg13g2_mux2_1", "sg13g2_xor2_1")

# ABC refuses a library without a two-input AND, NAND, OR or NOR, and the driver cells have none.
# We hand it a NAND2 from a second library, ten times slower and larger than anything of ours,
# so that it can start. The NAND2 is not ours, so a netlist that uses it fails as a foreign cell.
HELPER_CELL = "werom_abc_nand2"
HELPER_SCALE = 10.0


def _normal(function):
    return re.sub(r"[\s()]", "", function)


def buffer_pins(library, path):
    """(cell, input, output) of sg13g2_buf_8, which insbuf places on the feed-through."""
    cell = library.cell("sg13g2_buf_8")
    inputs = [pin.name for pin in cell.pins if pin.direction == "input"]
    outputs = [pin for pin in cell.pins if pin.direction == "output"]
    if len(inputs) != 1 or len(outputs) != 1 or _normal(outputs[0].function) != inputs[0]:
        raise WeromError(f"{path}: sg13g2_buf_8 is not a buffer by its pins and function")
    return cell.name, inputs[0], outputs[0].name


def read_library(path, corner):
    """The library at path, if it is of the corner and holds every cell of the design."""
    library = liberty.read(path)
    if abs(library.voltage - corner.vdd) > 1e-9 or abs(library.temperature - corner.temp) > 1e-9:
        raise WeromError(f"{path} is for {library.voltage:g} V and {library.temperature:g} C, not corner {corner.name}")
    names = {cell.name for cell in library.cells}
    absent = [name for name in DESIGN_CELLS if name not in names]
    if absent:
        raise WeromError(f"{path}: the library lacks {', '.join(absent)}, which the mapping design needs")
    return library


def helper_library(library):
    """A library of one NAND2 whose tables are a scaled copy of one of our arcs."""
    arc = next(arc for cell in library.cells for arc in cell.arcs if not arc.when and arc.tables)
    tables = {kind: liberty.Table(table.index_1, table.index_2, [[value * HELPER_SCALE for value in row] for row in table.values])
              for kind, table in arc.tables.items()}
    capacitance = max(pin.capacitance for cell in library.cells for pin in cell.pins if pin.direction == "input")
    area = max(cell.area for cell in library.cells) * HELPER_SCALE
    pins = [liberty.Pin(name, "input", rise_capacitance=capacitance, fall_capacitance=capacitance) for name in ("A", "B")]
    pins.append(liberty.Pin("Y", "output", function="!(A&B)"))
    arcs = [liberty.Arc(name, "Y", "negative_unate", tables) for name in ("A", "B")]
    return liberty.Library("werom_abc_helper", library.process, library.voltage, library.temperature,
                           library.thresholds, [liberty.Cell(HELPER_CELL, area, pins, arcs)])


def map_script(library_path, helper_path, stat_path, buffer):
    name, pin_in, pin_out = buffer
    return "\n".join([
        f"read_liberty -lib {library_path}",
        f"read_liberty -lib {helper_path}",
        f"read_verilog {DESIGN}",
        f"synth -top {TOP} -flatten",
        f"abc -liberty {library_path} -liberty {helper_path}",
        "opt_clean -purge",
        f"insbuf -buf {name} {pin_in} {pin_out}",
        "opt_clean -purge",
        "check -assert",
        f"tee -o {stat_path} stat -json",
    ]) + "\n"


def cell_counts(stat_text, source):
    """{cell type: count} of the mapped top module."""
    try:
        stat = json.loads(stat_text)
        module = stat["modules"].get(f"\\{TOP}") or stat["modules"][TOP]
        counts = module["num_cells_by_type"] if "num_cells_by_type" in module else module["cells"]
        if not isinstance(counts, dict):
            raise TypeError(f"cell counts are a {type(counts).__name__}")
    except (ValueError, KeyError, TypeError, AttributeError) as error:
        raise WeromError(f"{source}: cannot read the cell statistics: {error}") from None
    return counts


def problems(counts, warnings):
    """What is wrong with a mapped netlist: cells not of the design's six, any of the six unused, and Yosys warnings."""
    found = []
    foreign = {kind: count for kind, count in counts.items() if kind not in DESIGN_CELLS}
    if foreign:
        found.append("foreign cells " + ", ".join(f"{kind} x{count}" for kind, count in sorted(foreign.items())))
    unused = [name for name in DESIGN_CELLS if counts.get(name, 0) < 1]
    if unused:
        found.append("no " + ", ".join(unused) + " in the mapped design")
    found += [f"yosys: {line}" for line in warnings]
    return found


def warnings_of(log_text):
    return [line for line in log_text.splitlines() if line.startswith("Warning:")]


def check_library(path, corner, out):
    """({cell type: count}, Yosys warnings) of the design mapped onto the library at path."""
    library = read_library(path, corner)
    buffer = buffer_pins(library, path)
    folder = (Path(out) / "yosys" / corner.name / Path(path).stem).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    helper_path = folder / "abc_helper.lib"
    liberty.write(helper_library(library), helper_path, "NAND2 that lets ABC accept the driver library. werom check yosys fails if a netlist uses it")
    stat_path = folder / "stat.json"
    if stat_path.exists():
        stat_path.unlink()
    log = yosys.run(map_script(Path(path).resolve(), helper_path, stat_path, buffer), folder, "map")
    if not stat_path.is_file():
        raise WeromError(f"{folder}: yosys wrote no cell statistics")
    return cell_counts(stat_path.read_text(), stat_path), warnings_of(log)


def library_paths(args, corner):
    if args.liberty:
        return [Path(path) for path in args.liberty]
    folder = Path(args.out) / "lib" / corner.name
    paths = sorted(folder.glob("*.lib"))
    if not paths:
        raise WeromError(f"no Liberty in {folder}; run werom characterise --corner {corner.name} first")
    return paths


def run(args):
    corner = find_corner(args.corner)
    failed = 0
    for path in library_paths(args, corner):
        counts, warnings = check_library(path, corner, args.out)
        found = problems(counts, warnings)
        if found:
            failed += 1
            for problem in found:
                print(f"MISS {path}: {problem}", file=sys.stderr)
        else:
            listing = ", ".join(f"{name} x{counts[name]}" for name in DESIGN_CELLS)
            print(f"pass {path}: {sum(counts.values())} cells, all from the library ({listing})")
    return 1 if failed else 0


def register(checks):
    parser = checks.add_parser("yosys", help="map a small design onto the six driver cells of one corner's library")
    add_arguments(parser, CORNERS)
    parser.set_defaults(handler=run)

"""werom check yosys: a small design maps onto every library we wrote."""

import json
import re
import sys
from pathlib import Path

from werom.characterise import liberty
from werom.errors import WeromError
from werom.tools import yosys

DESIGN = Path(__file__).resolve().parents[2] / "sta" / "map_top.v"
SCRIPT = Path(__file__).resolve().parents[2] / "sta" / "map.ys.tmpl"
TOP = "map_top"

# abc wants a richer library than an inverter and a buffer
ABC_FUNCTIONS = 3


def _normal(function):
    return re.sub(r"[\s()]", "", function)


def single_input_cells(library):
    """The inverter and the buffer of a library, as (cell, input, output) or None."""
    found = {"inverter": None, "buffer": None}
    for cell in library.cells:
        inputs = [pin for pin in cell.pins if pin.direction == "input"]
        outputs = [pin for pin in cell.pins if pin.direction == "output"]
        if len(inputs) != 1 or len(outputs) != 1:
            continue
        function = _normal(outputs[0].function)
        kind = {f"!{inputs[0].name}": "inverter", inputs[0].name: "buffer"}.get(function)
        if kind and found[kind] is None:
            found[kind] = (cell.name, inputs[0].name, outputs[0].name)
    return found["inverter"], found["buffer"]


def techmap_text(inverter, buffer):
    lines = ["// written by werom check yosys"]
    for gate, cell in (("$_NOT_", inverter), ("$_BUF_", buffer)):
        if cell is None:
            continue
        name, pin_in, pin_out = cell
        lines += [
            f"module \\{gate} (A, Y);",
            "  input A;",
            "  output Y;",
            f"  {name} _TECHMAP_REPLACE_ (.{pin_in}(A), .{pin_out}(Y));",
            "endmodule",
        ]
    return "\n".join(lines) + "\n"


def unmapped(stat_text, cell_names, source):
    """Cells of the mapped design that are not library cells, and the count of those that are."""
    try:
        stat = json.loads(stat_text)
        module = stat["modules"].get(f"\\{TOP}") or stat["modules"][TOP]
        cells = module["num_cells_by_type"] if "num_cells_by_type" in module else module["cells"]
    except (ValueError, KeyError, TypeError) as error:
        raise WeromError(f"{source}: cannot read the cell statistics: {error}") from None
    foreign = {kind: count for kind, count in cells.items() if kind not in cell_names}
    mapped = sum(count for kind, count in cells.items() if kind in cell_names)
    return foreign, mapped


def warnings_of(log_text):
    return [line for line in log_text.splitlines() if line.startswith("Warning:")]


def check_library(path, out):
    library = liberty.read(path)
    inverter, buffer = single_input_cells(library)
    if inverter is None or buffer is None:
        raise WeromError(f"{path}: the library has no inverter or no buffer, which the mapping design needs")
    folder = (Path(out) / "yosys" / Path(path).stem).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    functions = {_normal(pin.function) for cell in library.cells for pin in cell.pins if pin.direction == "output"}
    if len(functions) >= ABC_FUNCTIONS:
        mapping = f"abc -liberty {Path(path).resolve()}"
    else:
        (folder / "cells_map.v").write_text(techmap_text(inverter, buffer))
        mapping = "techmap -map cells_map.v"
    stat_path = folder / "stat.json"
    if stat_path.exists():
        stat_path.unlink()
    script = SCRIPT.read_text().format(
        liberty=Path(path).resolve(), design=DESIGN, top=TOP, mapping=mapping,
        buffer=buffer[0], buffer_in=buffer[1], buffer_out=buffer[2], stat=stat_path,
    )
    log = yosys.run(script, folder, "map")
    if not stat_path.is_file():
        raise WeromError(f"{folder}: yosys wrote no cell statistics")
    foreign, mapped = unmapped(stat_path.read_text(), {cell.name for cell in library.cells}, stat_path)
    return foreign, mapped, warnings_of(log)


def run(args):
    paths = sorted(Path(args.out).glob("lib/*/*.lib")) if not args.liberty else [Path(p) for p in args.liberty]
    if not paths:
        raise WeromError(f"no library under {args.out}/lib to map onto")
    failed = 0
    for path in paths:
        foreign, mapped, warnings = check_library(path, args.out)
        problems = []
        if foreign:
            problems.append("unmapped cells " + ", ".join(f"{kind} x{count}" for kind, count in sorted(foreign.items())))
        if mapped == 0:
            problems.append("no library cell in the mapped design")
        problems += [f"yosys: {line}" for line in warnings]
        if problems:
            failed += 1
            for problem in problems:
                print(f"MISS {path}: {problem}", file=sys.stderr)
        else:
            print(f"pass {path}: {mapped} cells, all from the library")
    return 1 if failed else 0


def register(checks):
    parser = checks.add_parser("yosys", help="map a small design onto every library written")
    parser.add_argument("--out", default="build", help="build folder holding lib/CORNER/*.lib; Yosys runs go to OUT/yosys (default build)")
    parser.add_argument("--liberty", action="append", default=[], help="library to map onto instead of build/lib/*/*.lib")
    parser.set_defaults(handler=run)

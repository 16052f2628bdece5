"""werom check yosys."""

import argparse
import json
import shutil

import pytest

from werom.characterise import liberty
from werom.characterise.cells import CELLS
from werom.characterise.corners import CORNERS
from werom.checks import yosys as check
from werom.errors import SimulationError, WeromError

# cell sizes from the kit's LEF, in square micrometres
AREAS = {
    "sg13g2_inv_4": 10.8864, "sg13g2_buf_8": 23.5872, "sg13g2_nand3_1": 9.072,
    "sg13g2_a21oi_1": 9.072, "sg13g2_mux2_1": 18.144, "sg13g2_xor2_1": 14.5152,
}
ONCE_EACH = {name: 1 for name in check.DESIGN_CELLS}


def _table(base):
    slews, loads = [20.0, 80.0, 320.0], [2.0, 10.0, 50.0]
    return liberty.Table(slews, loads, [[base + 0.4 * slew + 3.0 * load for load in loads] for slew in slews])


def _library(corner="typ", names=check.DESIGN_CELLS, functions=None):
    corner = CORNERS[corner]
    functions = functions or {}
    cells = []
    for name in names:
        spec = CELLS[name]
        pins = [liberty.Pin(pin, "input", rise_capacitance=2.0, fall_capacitance=2.2) for pin in spec.inputs]
        pins += [liberty.Pin(pin, "output", function=functions.get(name, spec.functions[pin])) for pin in spec.outputs]
        arcs = [liberty.Arc(arc.related, arc.pin, arc.sense, {kind: _table(30.0) for kind in liberty.TIMING_TABLES}, when=arc.when)
                for arc in spec.arcs]
        cells.append(liberty.Cell(name, AREAS[name], pins, arcs))
    return liberty.Library(corner.library, 1.0, corner.vdd, corner.temp, liberty.Thresholds(), cells)


def _written(folder, library):
    path = folder / "lib" / library.name.rsplit("_", 1)[-1] / f"{library.name}.lib"
    liberty.write(library, path, "test library")
    return path


def _args(*argv):
    parser = argparse.ArgumentParser()
    check.register(parser.add_subparsers())
    return parser.parse_args(["yosys", *argv])


def _stat(cells):
    return json.dumps({"modules": {"\\six_cells": {"num_cells_by_type": cells}}})


# statistics

def test_counts_of_the_top_module():
    assert check.cell_counts(_stat(ONCE_EACH), "stat") == ONCE_EACH


def test_older_statistics_layout():
    text = json.dumps({"modules": {"six_cells": {"cells": {"sg13g2_inv_4": 1}}}})
    assert check.cell_counts(text, "stat") == {"sg13g2_inv_4": 1}


@pytest.mark.parametrize("text", [
    "", "{", json.dumps({"modules": {}}), json.dumps({"modules": {"six_cells": {}}}),
    json.dumps({"modules": {"six_cells": {"num_cells_by_type": [1]}}}), json.dumps([]),
])
def test_garbled_statistics_fail(text):
    with pytest.raises(WeromError, match="cannot read"):
        check.cell_counts(text, "stat")


# verdict on a mapped netlist

def test_each_cell_once_passes():
    assert check.problems(ONCE_EACH, []) == []


@pytest.mark.parametrize("name", check.DESIGN_CELLS)
def test_a_cell_missing_from_the_netlist_fails(name):
    assert check.problems(ONCE_EACH | {name: 0}, []) == [f"no {name} in the mapped design"]
    assert check.problems({kind: count for kind, count in ONCE_EACH.items() if kind != name}, []) == [f"no {name} in the mapped design"]


@pytest.mark.parametrize("foreign", ["$_AND_", check.HELPER_CELL, "sg13g2_nand2_1"])
def test_a_foreign_cell_fails(foreign):
    assert check.problems(ONCE_EACH | {foreign: 1}, []) == [f"foreign cells {foreign} x1"]


def test_yosys_warnings_fail():
    assert check.problems(ONCE_EACH, ["Warning: odd"]) == ["yosys: Warning: odd"]


def test_warning_lines_are_picked():
    assert check.warnings_of("ok\nWarning: something odd\n  Warning: indented\nABC: Warning: combinational\n") == ["Warning: something odd"]


# libraries

def test_library_of_the_corner_is_read(tmp_path):
    library = check.read_library(_written(tmp_path, _library("slow")), CORNERS["slow"])
    assert {cell.name for cell in library.cells} == set(check.DESIGN_CELLS)


def test_missing_library_fails(tmp_path):
    with pytest.raises(WeromError, match="no such file"):
        check.read_library(tmp_path / "absent.lib", CORNERS["typ"])


def test_garbled_library_fails(tmp_path):
    path = tmp_path / "garbled.lib"
    path.write_text("library (werom_sg13g2_typ) {\n  cell (sg13g2_inv_4) {\n")
    with pytest.raises(WeromError, match="not closed"):
        check.read_library(path, CORNERS["typ"])


@pytest.mark.parametrize("name", check.DESIGN_CELLS)
def test_library_without_a_cell_fails(tmp_path, name):
    path = _written(tmp_path, _library(names=[other for other in check.DESIGN_CELLS if other != name]))
    with pytest.raises(WeromError, match=f"lacks {name},"):
        check.read_library(path, CORNERS["typ"])


@pytest.mark.parametrize("corner, other", [("typ", "slow"), ("fast", "typ")])
def test_library_of_another_corner_fails(tmp_path, corner, other):
    path = _written(tmp_path, _library(corner))
    with pytest.raises(WeromError, match=f"not corner {other}"):
        check.read_library(path, CORNERS[other])


def test_buffer_that_inverts_fails(tmp_path):
    library = check.read_library(_written(tmp_path, _library(functions={"sg13g2_buf_8": "!A"})), CORNERS["typ"])
    with pytest.raises(WeromError, match="not a buffer"):
        check.buffer_pins(library, "lib")


def test_helper_is_slower_and_larger_than_our_cells():
    library = _library()
    helper = check.helper_library(library).cells[0]
    assert helper.name == check.HELPER_CELL
    assert helper.pin("Y").function == "!(A&B)"
    assert helper.area > max(cell.area for cell in library.cells)
    slowest = max(value for cell in library.cells for arc in cell.arcs for table in arc.tables.values() for row in table.values for value in row)
    assert min(value for arc in helper.arcs for table in arc.tables.values() for row in table.values for value in row) > slowest


# options

def test_corner_and_libraries_are_taken():
    args = _args("--corner", "fast", "--liberty", "a.lib", "--liberty", "b.lib")
    assert (args.corner, args.liberty) == ("fast", ["a.lib", "b.lib"])
    assert [str(path) for path in check.library_paths(args, CORNERS["fast"])] == ["a.lib", "b.lib"]


def test_unknown_corner_is_refused():
    with pytest.raises(SystemExit):
        _args("--corner", "nominal")


def test_default_libraries_are_those_of_the_corner(tmp_path):
    for corner in ("typ", "slow"):
        _written(tmp_path, _library(corner))
    paths = check.library_paths(_args("--corner", "slow", "--out", str(tmp_path)), CORNERS["slow"])
    assert paths == [tmp_path / "lib" / "slow" / "werom_sg13g2_slow.lib"]


def test_no_library_of_the_corner_fails(tmp_path):
    _written(tmp_path, _library("typ"))
    with pytest.raises(WeromError, match="no Liberty in .*fast"):
        check.library_paths(_args("--corner", "fast", "--out", str(tmp_path)), CORNERS["fast"])


def test_missing_yosys_fails(tmp_path, monkeypatch):
    path = _written(tmp_path, _library())
    monkeypatch.setattr(shutil, "which", lambda name: None)
    with pytest.raises(SimulationError, match="not on PATH"):
        check.check_library(path, CORNERS["typ"], tmp_path)


# mapping in Yosys

@pytest.mark.needs("yosys")
@pytest.mark.parametrize("corner", list(CORNERS))
def test_design_maps_onto_each_cell_once(tmp_path, capsys, corner):
    path = _written(tmp_path, _library(corner))
    assert check.run(_args("--corner", corner, "--out", str(tmp_path))) == 0
    listing = ", ".join(f"{name} x1" for name in check.DESIGN_CELLS)
    assert capsys.readouterr().out == f"pass {path}: 6 cells, all from the library ({listing})\n"


@pytest.mark.needs("yosys")
def test_netlist_with_the_helper_nand2_fails(tmp_path, capsys):
    # a mux2 whose function is a three-input AND leaves ABC only the helper for s ? d : c
    path = _written(tmp_path, _library(functions={"sg13g2_mux2_1": "A0&A1&S"}))
    counts, _ = check.check_library(path, CORNERS["typ"], tmp_path)
    assert counts.get(check.HELPER_CELL, 0) > 0
    assert check.run(_args("--liberty", str(path), "--out", str(tmp_path))) == 1
    assert f"foreign cells {check.HELPER_CELL}" in capsys.readouterr().err

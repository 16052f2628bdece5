"""Verilog views of the driver cells."""

import re
import subprocess

import pytest

from werom.characterise import liberty, verilog
from werom.characterise.cells import CELLS
from werom.errors import WeromError
from werom.tools import yosys

TRANSITIONS = [10.0, 50.0, 200.0]
LOADS = [1.0, 10.0, 100.0]

# The kit's index differs from the tables', so the specify point (60 ps, 25 fF)
# lies inside the table cell between slews 50 and 200 ps and loads 10 and 100 fF.
KIT_INDEX = ([5.0, 20.0, 60.0, 300.0], [0.5, 3.0, 25.0, 200.0])

PATH_LINE = re.compile(r"^    (if \((?P<condition>[^)]*)\) |(?P<ifnone>ifnone ))?\((?P<related>\w+) => (?P<pin>\w+)\) = "
                       r"\((?P<rise>[\d.]+), (?P<fall>[\d.]+)\);$")


def _table(base):
    # no two corners of a table are equal, and no two tables share a value
    return liberty.Table(TRANSITIONS, LOADS, [[base + 11.0 * i + 5.0 * j + 3.0 * i * j for j in range(3)] for i in range(3)])


def _library(names):
    cells = []
    for name in names:
        spec = CELLS[name]
        pins = [liberty.Pin(pin, "input", rise_capacitance=2.0, fall_capacitance=2.0) for pin in spec.inputs]
        pins += [liberty.Pin(pin, "output", function=spec.functions[pin]) for pin in spec.outputs]
        arcs = [liberty.Arc(arc.related, arc.pin, arc.sense, {"cell_rise": _table(100.0 * (number + 1)),
                                                               "cell_fall": _table(100.0 * (number + 1) + 40.0)}, when=arc.when)
                for number, arc in enumerate(spec.arcs)]
        cells.append(liberty.Cell(name, 10.0, pins, arcs))
    return liberty.Library("werom_sg13g2_typ", 1.0, 1.2, 25.0, liberty.Thresholds(), cells)


def _by_hand(values):
    """Bilinear value at 60 ps and 25 fF, between rows 1 and 2 and columns 1 and 2."""
    slew = (60.0 - 50.0) / (200.0 - 50.0)
    load = (25.0 - 10.0) / (100.0 - 10.0)
    return ((1 - slew) * (1 - load) * values[1][1] + (1 - slew) * load * values[1][2]
            + slew * (1 - load) * values[2][1] + slew * load * values[2][2])


def _view(tmp_path, name, kit_index=None):
    cell = _library([name]).cell(name)
    index = kit_index if kit_index is not None else {(arc.related, arc.pin): KIT_INDEX for arc in cell.arcs}
    path = tmp_path / f"{name}.v"
    verilog.write(cell, CELLS[name], index, path, "test view")
    return cell, path


def _paths(path):
    return [match.groupdict() for match in map(PATH_LINE.match, path.read_text().splitlines()) if match]


# a21oi: A1 and A2 pass only with the other at 1 and B1 at 0, B1 passes in three states

def test_plain_and_conditional_paths(tmp_path):
    _, path = _view(tmp_path, "sg13g2_a21oi_1")
    found = [(line["related"], line["condition"], bool(line["ifnone"])) for line in _paths(path)]
    assert found == [
        ("A1", None, False),
        ("A2", None, False),
        ("B1", "A1 == 1'b0 && A2 == 1'b0", False),
        ("B1", "A1 == 1'b0 && A2 == 1'b1", False),
        ("B1", "A1 == 1'b1 && A2 == 1'b0", False),
        ("B1", None, True),
    ]
    assert all(line["pin"] == "Y" for line in _paths(path))


def test_each_delay_is_its_own_arc_at_the_kit_point(tmp_path):
    cell, path = _view(tmp_path, "sg13g2_a21oi_1")
    lines = _paths(path)
    assert len(lines) == len(cell.arcs)
    for arc, line in zip(cell.arcs, lines):
        assert float(line["rise"]) == pytest.approx(_by_hand(arc.tables["cell_rise"].values) / 1e3, abs=5e-5)
        assert float(line["fall"]) == pytest.approx(_by_hand(arc.tables["cell_fall"].values) / 1e3, abs=5e-5)
    assert path.read_text().count("at 0.06 ns and 0.025 pF") == len(cell.arcs)


def test_delay_is_not_a_table_corner(tmp_path):
    cell, path = _view(tmp_path, "sg13g2_a21oi_1")
    corners = {round(value / 1e3, 4) for arc in cell.arcs for table in arc.tables.values() for row in table.values for value in row}
    assert not {float(line[edge]) for line in _paths(path) for edge in ("rise", "fall")} & corners


def test_internal_wires_are_declared(tmp_path):
    assert verilog.internal_wires(CELLS["sg13g2_mux2_1"]) == ["s_n", "a0_s", "a1_s"]
    assert verilog.internal_wires(CELLS["sg13g2_inv_4"]) == []
    _, path = _view(tmp_path, "sg13g2_a21oi_1")
    assert "  wire a12;" in path.read_text().splitlines()
    _, path = _view(tmp_path, "sg13g2_inv_4")
    assert "wire" not in path.read_text()


def test_missing_kit_index_fails(tmp_path):
    index = {("A1", "Y"): KIT_INDEX, ("A2", "Y"): KIT_INDEX}
    with pytest.raises(WeromError, match="sg13g2_a21oi_1 B1->Y when !A1&!A2: the kit has no delay table of B1 to Y"):
        _view(tmp_path, "sg13g2_a21oi_1", index)
    assert not (tmp_path / "sg13g2_a21oi_1.v").exists()


def test_short_kit_index_fails(tmp_path):
    with pytest.raises(WeromError, match="2 slews and 4 loads, too few"):
        _view(tmp_path, "sg13g2_inv_4", {("A", "Y"): (KIT_INDEX[0][:2], KIT_INDEX[1])})


def test_missing_table_fails(tmp_path):
    cell = _library(["sg13g2_inv_4"]).cell("sg13g2_inv_4")
    del cell.arcs[0].tables["cell_fall"]
    with pytest.raises(WeromError, match="no cell_fall table"):
        verilog.write(cell, CELLS["sg13g2_inv_4"], {("A", "Y"): KIT_INDEX}, tmp_path / "inv.v", "test view")


# the tools read every view

@pytest.mark.needs("iverilog")
@pytest.mark.parametrize("name", list(CELLS))
def test_iverilog_compiles_the_view(tmp_path, name):
    _, path = _view(tmp_path, name)
    done = subprocess.run(["iverilog", "-g2005", "-gspecify", "-Wall", "-o", str(tmp_path / "view.vvp"), str(path)],
                          capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stderr
    assert done.stderr == ""


# Yosys' -specify mode has no ifnone, so the views are read the default way, which skips specify blocks.
@pytest.mark.needs("yosys")
def test_yosys_reads_every_view(tmp_path):
    paths = [_view(tmp_path, name)[1] for name in CELLS]
    script = "".join(f"read_verilog {path}\n" for path in paths) + "hierarchy\ncheck -assert\n"
    log = yosys.run(script, tmp_path / "yosys", "views")
    assert not [line for line in log.splitlines() if line.startswith("Warning:")]

"""DEF and LEF reading and the placement transforms."""

import os
from pathlib import Path

import pytest

from werom import def_file
from werom.errors import WeromError

CASE = Path(__file__).parent / "cases" / "extraction"
DEF = CASE / "tinybench.def"
LEF = CASE / "cells.lef"
KIT_LEF = Path(os.environ.get("FLOW_HOME", "/nonexistent")) / "platforms/ihp-sg13g2/lef/sg13g2_stdcell.lef"


def edited(tmp_path, old, new, name="garbled.def"):
    text = DEF.read_text()
    assert text.count(old) == 1, old
    path = tmp_path / name
    path.write_text(text.replace(old, new))
    return path


# the tinybench layout


def test_design_and_units():
    layout = def_file.read_def(DEF)
    assert layout.design == "tinybench"
    assert layout.dbu == 1000
    assert layout.path == str(DEF)


def test_components():
    components = def_file.read_def(DEF).components
    assert {name: (item.master, item.x, item.y, item.orientation) for name, item in components.items()} == {
        "u_inv": ("sg13g2_inv_4", 10080, 3780, "N"),
        "u_buf": ("sg13g2_buf_8", 20160, 3780, "FS"),
        "u_nand": ("sg13g2_nand2_1", 30240, 3780, "N"),
        "u_tie": ("sg13g2_tielo", 34560, 3780, "FN"),
    }


def test_ports():
    ports = def_file.read_def(DEF).ports
    assert set(ports) == {"VDD", "VSS", "in0"}
    assert (ports["in0"].net, ports["in0"].direction, ports["in0"].x, ports["in0"].y) == ("in0", "I", 150, 5000)
    assert (ports["VDD"].direction, ports["VDD"].x, ports["VDD"].y) == ("B", None, None)


def test_nets_and_connections():
    layout = def_file.read_def(DEF)
    assert sorted(net.name for net in layout.signal_nets()) == ["in0", "n1", "n2"]
    assert layout.nets["n1"].connections == [("u_inv", "Y"), ("u_buf", "A"), ("u_nand", "A")]
    assert layout.nets["in0"].ports() == ["in0"]
    assert layout.nets["in0"].instance_pins() == [("u_inv", "A")]
    assert all(layout.nets[name].routed for name in ("in0", "n1", "n2"))
    assert layout.nets["VDD"].special and layout.nets["VSS"].special


def test_unrouted_net_and_escaped_names(tmp_path):
    path = edited(tmp_path, "    - n2 ( u_tie L_LO ) ( u_nand B ) + USE SIGNAL\n      + ROUTED Metal1 ( 31500 5000 ) ( 35000 * ) ;",
                  "    - n2\\[0\\] ( u_tie L_LO ) ( u_nand B ) + USE SIGNAL ;")
    layout = def_file.read_def(path)
    assert layout.nets["n2[0]"].connections == [("u_tie", "L_LO"), ("u_nand", "B")]
    assert not layout.nets["n2[0]"].routed


def test_output_port_direction(tmp_path):
    path = edited(tmp_path, "+ DIRECTION INPUT", "+ DIRECTION OUTPUT")
    assert def_file.read_def(path).ports["in0"].direction == "O"


# garbled files


@pytest.mark.parametrize(
    "old, new, message",
    [
        ("COMPONENTS 4 ;", "COMPONENTS 5 ;", "COMPONENTS says 5 entries but holds 4"),
        ("NETS 3 ;", "NETS 2 ;", "NETS says 2 entries but holds 3"),
        ("PINS 3 ;", "PINS 4 ;", "PINS says 4 entries but holds 3"),
        ("- u_nand sg13g2_nand2_1 + PLACED ( 30240 3780 ) N ;", "- u_nand sg13g2_nand2_1 ;", "component without a placement: - u_nand"),
        ("- u_nand sg13g2_nand2_1 + PLACED ( 30240 3780 ) N ;", "- u_nand sg13g2_nand2_1 + UNPLACED ;", "component without a placement"),
        ("+ PLACED ( 30240 3780 ) N ;", "+ PLACED ( 30240 3780 ) R90 ;", "u_nand has orientation R90"),
        ("DESIGN tinybench ;", "", "no DESIGN or UNITS"),
        ("UNITS DISTANCE MICRONS 1000 ;", "", "no DESIGN or UNITS"),
        ("END NETS", "END NET", "no NETS section"),
    ],
)
def test_garbled_def_fails(tmp_path, old, new, message):
    path = edited(tmp_path, old, new)
    with pytest.raises(WeromError, match=message) as error:
        def_file.read_def(path)
    assert str(error.value).startswith(str(path))


def test_lef_is_not_def():
    with pytest.raises(WeromError, match="is this a DEF file"):
        def_file.read_def(LEF)


def test_missing_def_fails(tmp_path):
    with pytest.raises(WeromError, match="absent.def: cannot read"):
        def_file.read_def(tmp_path / "absent.def")


# placement transforms

# sg13g2_buf_8 is 6.24 um wide and 3.78 um high; its point (1000, 300) is
# mapped by hand for a cell placed at (20000, 10000)
PLACED_POINT = {
    "N": (21000, 10300),
    "S": (20000 + 6240 - 1000, 10000 + 3780 - 300),
    "FN": (20000 + 6240 - 1000, 10300),
    "FS": (21000, 10000 + 3780 - 300),
    "W": (20000 + 3780 - 300, 10000 + 1000),
    "E": (20000 + 300, 10000 + 6240 - 1000),
    "FW": (20000 + 300, 10000 + 1000),
    "FE": (20000 + 3780 - 300, 10000 + 6240 - 1000),
}
BUF_8 = def_file.Macro("sg13g2_buf_8", 6.24, 3.78, {"A": "I", "X": "O"})


def apply(transform, x, y):
    a, b, c, d, e, f = transform
    return a * x + b * y + c, d * x + e * y + f


def test_every_orientation_is_covered():
    assert set(PLACED_POINT) == def_file.ORIENTATIONS


@pytest.mark.parametrize("orientation", sorted(PLACED_POINT))
def test_point_of_the_cell(orientation):
    component = def_file.Component("u1", "sg13g2_buf_8", 20000, 10000, orientation)
    transform = def_file.placement_transform(component, BUF_8, 1000)
    assert apply(transform, 1000, 300) == PLACED_POINT[orientation]


@pytest.mark.parametrize("orientation", sorted(PLACED_POINT))
def test_cell_box_starts_at_the_placement(orientation):
    component = def_file.Component("u1", "sg13g2_buf_8", 20000, 10000, orientation)
    transform = def_file.placement_transform(component, BUF_8, 1000)
    corners = [apply(transform, x, y) for x in (0, 6240) for y in (0, 3780)]
    xs, ys = zip(*corners)
    turned = orientation in ("W", "E", "FW", "FE")
    assert (min(xs), min(ys)) == (20000, 10000)
    assert (max(xs) - min(xs), max(ys) - min(ys)) == ((3780, 6240) if turned else (6240, 3780))
    a, b, _, d, e, _ = transform
    assert a * e - b * d == (-1 if orientation.startswith("F") else 1)


def test_transform_in_other_units():
    component = def_file.Component("u1", "sg13g2_buf_8", 40000, 20000, "S")
    assert def_file.placement_transform(component, BUF_8, 2000) == (-1, 0, 40000 + 12480, 0, -1, 20000 + 7560)


# LEF


def test_lef_macros():
    macros = def_file.read_lef([LEF])
    assert {name: (macro.width, macro.height) for name, macro in macros.items()} == {
        "sg13g2_inv_4": (2.88, 3.78),
        "sg13g2_buf_8": (6.24, 3.78),
        "sg13g2_nand2_1": (1.92, 3.78),
        "sg13g2_tielo": (1.92, 3.78),
    }
    assert macros["sg13g2_inv_4"].pins == {"A": "I", "Y": "O", "VDD": "B", "VSS": "B"}
    assert macros["sg13g2_nand2_1"].pins == {"Y": "O", "A": "I", "B": "I", "VDD": "B", "VSS": "B"}
    assert macros["sg13g2_tielo"].pins["L_LO"] == "O"


@pytest.mark.needs(KIT_LEF)
def test_case_lef_agrees_with_the_kit():
    ours = def_file.read_lef([LEF])
    kit = def_file.read_lef([KIT_LEF])
    for name, macro in ours.items():
        assert (kit[name].width, kit[name].height, kit[name].pins) == (macro.width, macro.height, macro.pins)


def test_lef_without_macros_fails():
    with pytest.raises(WeromError, match="no MACRO with a SIZE"):
        def_file.read_lef([DEF])


def test_missing_lef_fails(tmp_path):
    with pytest.raises(WeromError, match="absent.lef: cannot read"):
        def_file.read_lef([LEF, tmp_path / "absent.lef"])

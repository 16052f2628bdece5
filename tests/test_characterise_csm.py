import json
import subprocess
from pathlib import Path

import numpy as np
import pytest

from werom import cli
from werom.characterise import cells, csm
from werom.characterise.corners import corner
from werom.errors import LineError, SimulationError, WeromError
from werom.tools import ngspice

REPO = Path(__file__).resolve().parents[1]
TYP = corner("typ")
VDD = TYP.vdd
NAMES = ["sg13g2_inv_4", "sg13g2_buf_8", "sg13g2_nand3_1", "sg13g2_a21oi_1", "sg13g2_mux2_1", "sg13g2_xor2_1"]

needs_ngspice = pytest.mark.needs("ngspice", ngspice.models_file())
needs_cells = pytest.mark.needs("ngspice", "signoff", ngspice.models_file())

BUFFER = """\
* two inverters, written by hand
.subckt sg13g2_buf_8 X A VDD VSS
X0 net1 A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
X1 net1 A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
X2 X net1 VSS VSS sg13_lv_nmos w=0.74u
+ l=0.13u
X3 X net1 VDD VDD sg13_lv_pmos w=1.12u l=0.13u
Cw0 A net1 0.1f
Cw1 net1 VSS 2e-16
Cw2 net1 X 3e-16
Cw3 X VSS 4e-16
.ends sg13g2_buf_8
"""

NAND3 = """\
.subckt sg13g2_nand3_1 Y A B C VDD VSS
X0 Y C VDD VDD sg13_lv_pmos w=1.12u l=0.13u
X1 VDD B Y VDD sg13_lv_pmos w=1.12u l=0.13u
X2 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
X3 net3 C VSS VSS sg13_lv_nmos w=0.74u l=0.13u
X4 net2 B net3 VSS sg13_lv_nmos w=0.74u l=0.13u
X5 Y A net2 VSS sg13_lv_nmos w=0.74u l=0.13u
Cw0 A Y 0.5f
.ends sg13g2_nand3_1
"""


def netlist_file(tmp_path, text, name="cell.spice"):
    path = tmp_path / name
    path.write_text(text)
    return path


def buffer(tmp_path):
    return csm.read_netlist(netlist_file(tmp_path, BUFFER), cells.cell("sg13g2_buf_8"))


# netlists

def test_buffer_netlist_reads_with_its_continuation_line(tmp_path):
    netlist = buffer(tmp_path)
    assert netlist.ports == ("X", "A", "VDD", "VSS")
    assert [transistor.name for transistor in netlist.transistors] == ["X0", "X1", "X2", "X3"]
    assert netlist.transistors[2].parameters == "w=0.74u l=0.13u"
    assert [value for *_, value in netlist.capacitors] == pytest.approx([0.1, 0.2, 0.3, 0.4])
    assert netlist.nodes() == ["X", "A", "net1"]


@pytest.mark.parametrize("change, message", [
    (("X0 net1 A VSS VSS sg13_lv_nmos w=0.74u l=0.13u", "X0 net1 A VSS sg13_lv_nmos w=0.74u l=0.13u"), "needs a name, drain"),
    (("sg13_lv_pmos w=1.12u l=0.13u\nX2", "sg13_lv_bogus w=1.12u l=0.13u\nX2"), "model sg13_lv_bogus"),
    (("X3 X net1 VDD VDD sg13_lv_pmos w=1.12u l=0.13u", "X3 X net1 VDD VDD sg13_lv_pmos w=1.12u 0.13u"), "is not name=value"),
    (("X3 X net1 VDD VDD sg13_lv_pmos w=1.12u l=0.13u", "X3 X net1 VDD VDD sg13_lv_pmos w=1.12u"), "no w= or no l="),
    (("Cw1 net1 VSS 2e-16", "Cw1 net1 VSS 2x-16"), "is not a number"),
    (("Cw1 net1 VSS 2e-16", "Cw1 net1 VSS -2e-16"), "not a positive number"),
    (("Cw1 net1 VSS 2e-16", "Cw1 net1 2e-16"), "two nodes and a value"),
    (("Cw1 net1 VSS 2e-16", "R1 net1 VSS 20"), "neither a transistor nor a wiring capacitor"),
])
def test_garbled_netlist_fails(tmp_path, change, message):
    old, new = change
    assert old in BUFFER
    with pytest.raises(LineError, match=message):
        csm.read_netlist(netlist_file(tmp_path, BUFFER.replace(old, new, 1)), cells.cell("sg13g2_buf_8"))


@pytest.mark.parametrize("change, message", [
    ((".subckt sg13g2_buf_8 X A VDD VSS", ".subckt sg13g2_buf_4 X A VDD VSS"), "no .subckt sg13g2_buf_8"),
    ((".ends sg13g2_buf_8\n", ""), "has no .ends"),
    ((".subckt sg13g2_buf_8 X A VDD VSS", ".subckt sg13g2_buf_8 A VDD VSS"), "has no port X"),
    (("X2 X net1 VSS VSS sg13_lv_nmos w=0.74u\n+ l=0.13u\nX3 X", "X2 Z net1 VSS VSS sg13_lv_nmos w=0.74u\n+ l=0.13u\nX3 Z"),
     "output X is the source or drain of no transistor"),
    (("X3 X net1 VDD", "X0 X net1 VDD"), "share a name"),
])
def test_netlist_without_its_pins_fails(tmp_path, change, message):
    old, new = change
    assert old in BUFFER
    with pytest.raises(WeromError, match=message):
        csm.read_netlist(netlist_file(tmp_path, BUFFER.replace(old, new, 1)), cells.cell("sg13g2_buf_8"))


def test_an_input_on_no_gate_fails(tmp_path):
    text = BUFFER.replace("X0 net1 A VSS", "X0 net1 B VSS").replace("X1 net1 A VDD", "X1 net1 B VDD")
    with pytest.raises(WeromError, match="input A is the gate of no transistor"):
        csm.read_netlist(netlist_file(tmp_path, text), cells.cell("sg13g2_buf_8"))


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(WeromError, match="no netlist"):
        csm.read_netlist(tmp_path / "none.spice", cells.cell("sg13g2_buf_8"))


def test_spice_numbers():
    assert csm.spice_number("2.5f") == pytest.approx(2.5e-15)
    assert csm.spice_number("1Meg") == pytest.approx(1e6)
    assert csm.spice_number("-3e-16") == pytest.approx(-3e-16)
    with pytest.raises(ValueError):
        csm.spice_number("1.2.3")


def test_components_of_the_buffer(tmp_path):
    parts = csm.components(buffer(tmp_path), ("X",))
    assert [part.outputs for part in parts] == [("X",), ("net1",)]
    assert [part.gates for part in parts] == [("net1",), ("A",)]


# stages from operating points

BUFFER_LOW = {"A": 0.0, "net1": VDD, "X": 0.0}
BUFFER_HIGH = {"A": VDD, "net1": 0.0, "X": VDD}


def test_stages_of_the_buffer(tmp_path):
    spec = cells.cell("sg13g2_buf_8")
    arc, = csm.arc_states(spec)
    first, second = csm.find_stages(buffer(tmp_path), spec, arc, BUFFER_LOW, BUFFER_HIGH, VDD)
    assert (first.output, first.inputs, second.output, second.inputs) == ("net1", ("A",), "X", ("net1",))
    assert first.loads == () and first.terminals == ()
    assert (first.wiring, first.wiring_miller) == (pytest.approx(0.5), (pytest.approx(0.1),))
    assert (second.wiring, second.wiring_miller) == (pytest.approx(0.4), (pytest.approx(0.3),))
    assert second.loads == ()


@pytest.mark.parametrize("share, switches", [(csm.SWITCHED + 0.001, True), (csm.SWITCHED - 0.001, False)])
def test_a_node_switches_past_half_the_supply(tmp_path, share, switches):
    spec = cells.cell("sg13g2_buf_8")
    arc, = csm.arc_states(spec)
    low = BUFFER_LOW | {"net1": share * VDD}
    high = BUFFER_HIGH | {"net1": 0.0}
    if switches:
        assert len(csm.find_stages(buffer(tmp_path), spec, arc, low, high, VDD)) == 2
    else:
        with pytest.raises(WeromError, match="net1 moves .* too far to hold and too little to switch"):
            csm.find_stages(buffer(tmp_path), spec, arc, low, high, VDD)


def nand3(tmp_path):
    return csm.read_netlist(netlist_file(tmp_path, NAND3), cells.cell("sg13g2_nand3_1"))


@pytest.mark.parametrize("share, held", [(csm.QUIET - 0.001, True), (csm.QUIET + 0.001, False)])
def test_a_side_input_is_held_within_a_tenth_of_the_supply(tmp_path, share, held):
    spec = cells.cell("sg13g2_nand3_1")
    arc = csm.arc_states(spec)[0]
    assert arc.related == "A" and dict(arc.when) == {"B": 1, "C": 1}
    low = {"A": 0.0, "B": VDD, "C": VDD, "Y": VDD, "net2": 0.5, "net3": 0.0}
    high = {"A": VDD, "B": VDD - share * VDD, "C": VDD, "Y": 0.0, "net2": 0.0, "net3": 0.0}
    if held:
        stage, = csm.find_stages(nand3(tmp_path), spec, arc, low, high, VDD)
        assert stage.inputs == ("A",)
        assert dict(stage.held) == {"C": VDD, "B": pytest.approx(VDD - share * VDD / 2, abs=1e-4)}
        assert stage.wiring_miller == (pytest.approx(0.5),)
    else:
        with pytest.raises(WeromError, match="B moves"):
            csm.find_stages(nand3(tmp_path), spec, arc, low, high, VDD)


def test_a_pin_that_does_not_switch_fails(tmp_path):
    spec = cells.cell("sg13g2_buf_8")
    arc, = csm.arc_states(spec)
    with pytest.raises(WeromError, match="X does not switch"):
        csm.find_stages(buffer(tmp_path), spec, arc, BUFFER_LOW, BUFFER_HIGH | {"X": 0.0, "net1": VDD}, VDD)


def test_a_pin_that_moves_against_the_sense_fails(tmp_path):
    spec = cells.cell("sg13g2_buf_8")
    arc, = csm.arc_states(spec)
    with pytest.raises(WeromError, match="moves against the arc's positive_unate"):
        csm.find_stages(buffer(tmp_path), spec, arc, BUFFER_HIGH | {"A": 0.0}, BUFFER_LOW | {"A": VDD}, VDD)


def test_a_missing_level_fails(tmp_path):
    spec = cells.cell("sg13g2_buf_8")
    arc, = csm.arc_states(spec)
    low = dict(BUFFER_LOW)
    del low["net1"]
    with pytest.raises(WeromError, match="no level for node net1"):
        csm.find_stages(buffer(tmp_path), spec, arc, low, BUFFER_HIGH, VDD)


def test_arcs_are_every_side_state():
    assert len(csm.arc_states(cells.cell("sg13g2_a21oi_1"))) == 5
    assert [arc.label for arc in csm.arc_states(cells.cell("sg13g2_xor2_1"))] == [
        "A->X when !B", "A->X when B", "B->X when !A", "B->X when A"]
    assert sum(len(csm.arc_states(cells.cell(name))) for name in NAMES) == 20


# grids

@pytest.mark.parametrize("vdd", [1.08, 1.2, 1.32])
def test_axes_span_past_the_rails(vdd):
    for steps in (csm.INPUT_STEPS, csm.OUTPUT_STEPS):
        values = csm.axis(vdd, steps)
        assert values[0] == -0.1 and values[-1] == pytest.approx(vdd + 0.1)
        for rail in (0.0, vdd / 4, 3 * vdd / 4, vdd):
            assert min(abs(value - rail) for value in values) < 1e-6
        gaps = np.diff(values)
        assert gaps.max() <= max(steps) + 1e-9 and gaps.min() > 0
    assert np.diff(csm.reference_axis(1.2)) == pytest.approx(0.025)


def test_grid_error_of_a_bilinear_table_is_nil():
    axes = [[-0.1, 0.5, 1.3], [-0.1, 0.2, 1.3]]
    reference_axes = [csm.reference_axis(1.2)] * 2
    table = np.add.outer(np.array(axes[0]) * 2, np.array(axes[1])) + np.multiply.outer(axes[0], axes[1])
    reference = np.add.outer(np.array(reference_axes[0]) * 2, np.array(reference_axes[1])) + np.multiply.outer(*reference_axes)
    largest, rms, peak, _ = csm.grid_errors(axes, table, reference_axes, reference)
    assert largest < 1e-12 and rms < 1e-12
    assert peak == pytest.approx(1.3 * 2 + 1.3 + 1.3 * 1.3)


@pytest.mark.parametrize("first, second", [(0.2, 0.1), (0.1, 0.2)])
def test_grid_error_takes_the_larger_miss_in_either_order(first, second):
    reference_axes = [[0.0, 0.5, 1.0], [0.0, 0.5, 1.0]]
    reference = np.ones((3, 3))
    reference[1, 0] += first
    reference[1, 2] += second
    largest, rms, peak, at = csm.grid_errors([[0.0, 1.0], [0.0, 1.0]], np.ones((2, 2)), reference_axes, reference)
    assert largest == pytest.approx(max(first, second) / peak)
    assert at == ([0.5, 0.0] if first > second else [0.5, 1.0])
    assert rms == pytest.approx(np.sqrt((first ** 2 + second ** 2) / 9) / peak)


def test_grid_error_needs_the_same_span_and_a_current():
    axes = [[0.0, 1.0]]
    with pytest.raises(WeromError, match="spans"):
        csm.grid_errors(axes, [0.0, 1.0], [[0.0, 0.5, 1.01]], [0.0, 0.5, 1.0])
    with pytest.raises(WeromError, match="zero everywhere"):
        csm.grid_errors(axes, [0.0, 0.0], [[0.0, 0.5, 1.0]], [0.0, 0.0, 0.0])


# sweep files

def sweep_file(tmp_path, output, last, leading, shift=0.0, rows=None):
    lines = [" v-sweep i(vmeas_out) v(y) v(a)"]
    for at, (volts_last, volts_out) in enumerate((x, y) for x in last for y in output):
        values = [at, 1e-3 * (volts_last - volts_out), volts_out + shift, *leading, volts_last]
        lines.append(" ".join(f"{value:.12e}" for value in values))
    if rows is not None:
        lines = lines[:rows + 1]
    path = tmp_path / "sweep.data"
    path.write_text("\n".join(lines) + "\n")
    return path


def test_a_sweep_file_reads_in_milliamps(tmp_path):
    output, last = [0.0, 0.6, 1.2], [0.0, 1.2]
    found = csm.read_sweep(sweep_file(tmp_path, output, last, []), output, last, [])
    assert found == pytest.approx(np.subtract.outer(last, output))
    found = csm.read_sweep(sweep_file(tmp_path, output, last, [0.3]), output, last, [0.3])
    assert found.shape == (2, 3)


@pytest.mark.parametrize("shift, good", [(0.5e-6, True), (2e-6, False)])
def test_a_point_off_its_grid_voltage_fails(tmp_path, shift, good):
    output, last = [0.0, 0.6, 1.2], [0.0, 1.2]
    path = sweep_file(tmp_path, output, last, [], shift=shift)
    if good:
        csm.read_sweep(path, output, last, [])
    else:
        with pytest.raises(SimulationError, match="away from its grid voltage"):
            csm.read_sweep(path, output, last, [])


def test_a_short_or_garbled_sweep_file_fails(tmp_path):
    output, last = [0.0, 0.6, 1.2], [0.0, 1.2]
    with pytest.raises(SimulationError, match="does not hold 6 rows of 4 numbers"):
        csm.read_sweep(sweep_file(tmp_path, output, last, [], rows=5), output, last, [])
    path = sweep_file(tmp_path, output, last, [])
    path.write_text(path.read_text().replace("0.000000000000e+00", "nan", 2))
    with pytest.raises(SimulationError, match="not a finite number"):
        csm.read_sweep(path, output, last, [])
    path.write_text(path.read_text().replace("nan", "1.2.3"))
    with pytest.raises(SimulationError, match="not a row of numbers"):
        csm.read_sweep(path, output, last, [])
    with pytest.raises(SimulationError, match="ngspice wrote no"):
        csm.read_sweep(tmp_path / "none.data", output, last, [])


# capacitances

def one_input_stage(wiring=0.2, wiring_miller=0.1):
    nmos = csm.Transistor("X0", "Y", "A", "VSS", "VSS", "sg13_lv_nmos", "w=0.74u l=0.13u ad=0.1406p pd=1.12u as=0.2516p ps=2.16u")
    return csm.Stage("sg13g2_inv_4", "Y", ("A",), (nmos,), (), (), (), wiring, (wiring_miller,), ())


AXES = [[-0.1, 0.0, 0.6, 1.2, 1.3], [-0.1, 0.0, 0.3, 1.2, 1.3]]


def linear_charges(self_capacitance=3.0, miller=1.0, gate=2.0):
    """AC charges of charges() for constant capacitances: [point][excited][measured], -dQ/dv."""
    matrix = np.array([[-self_capacitance, miller], [miller, -gate]])
    return np.broadcast_to(matrix, (len(AXES[0]) * len(AXES[1]), 2, 2)).copy()


def test_capacitances_and_charges_of_constant_capacitances():
    c_out, c_miller, charge, (gate,) = csm.combine(one_input_stage(), AXES, VDD, linear_charges())
    assert c_out == pytest.approx(3.0 - 1.0 + 0.2)
    assert c_miller == [pytest.approx(1.1)]
    u, v = np.meshgrid(*AXES, indexing="ij")
    assert charge - charge[0, 0] == pytest.approx((3.3 * (v + 0.1) - 1.1 * (u + 0.1)), abs=1e-9)
    assert gate - gate[0, 0] == pytest.approx((2.0 * (u + 0.1) - 1.1 * (v + 0.1)), abs=1e-9)


def test_means_are_taken_inside_the_rails():
    found = linear_charges()
    found.reshape(5, 5, 2, 2)[0, :, 0, 1] = 50.0
    found.reshape(5, 5, 2, 2)[:, -1, 0, 1] = 50.0
    assert csm.combine(one_input_stage(), AXES, VDD, found)[1] == [pytest.approx(1.1)]
    weights = csm.mean_weights(AXES, VDD)
    assert weights.sum() == pytest.approx(1.0)
    assert weights[0].max() == 0 and weights[:, -1].max() == 0 and weights[2, 2] > weights[1, 1] > 0


@pytest.mark.parametrize("miller, good", [(-0.99e-4, True), (-1.01e-4, False)])
def test_a_negative_mean_miller_capacitance_fails(miller, good):
    found = linear_charges(miller=miller)
    if good:
        assert csm.combine(one_input_stage(), AXES, VDD, found)[1] == [pytest.approx(0.1)]
    else:
        with pytest.raises(SimulationError, match="negative Miller"):
            csm.combine(one_input_stage(), AXES, VDD, found)


def test_a_point_below_zero_stays_in_the_charge():
    def charge_with(miller):
        found = linear_charges()
        found.reshape(5, 5, 2, 2)[2, 3, 1, 0] = miller
        return csm.combine(one_input_stage(), AXES, VDD, found)[2]

    assert np.abs(charge_with(-0.05) - charge_with(0.0)).max() > 0.001


@pytest.mark.parametrize("self_capacitance, good", [(-0.2999, True), (-0.3001, False)])
def test_an_output_capacitance_must_be_positive_at_every_point(self_capacitance, good):
    found = linear_charges()
    found[3, 0, 0] = -self_capacitance
    if good:
        assert csm.combine(one_input_stage(), AXES, VDD, found)[0] > 0
    else:
        with pytest.raises(SimulationError, match="not positive"):
            csm.combine(one_input_stage(), AXES, VDD, found)


@pytest.mark.parametrize("self_capacitance, good", [(0.751, True), (0.75, False)])
def test_the_mean_output_capacitance_must_be_positive(self_capacitance, good):
    stage = one_input_stage(wiring=0.25)
    found = linear_charges(self_capacitance=self_capacitance)
    if good:
        assert csm.combine(stage, AXES, VDD, found)[0] > 0
    else:
        with pytest.raises(SimulationError, match="not positive"):
            csm.combine(stage, AXES, VDD, found)


def test_potential_of_a_gradient_is_exact_and_of_a_curl_is_its_least_squares_part():
    u, v = np.meshgrid(*AXES, indexing="ij")
    exact = csm.potential(AXES, [2 * u * v, u * u + 1.0])
    assert exact[1:, 1:] - exact[0, 0] == pytest.approx((u * u * v + v)[1:, 1:] - (u * u * v + v)[0, 0], abs=0.02)
    assert exact[0, 0] == pytest.approx(0.0, abs=1e-12)

    # around one cell the two paths give 0 and 2, and the least-squares charge takes their mean
    circling = csm.potential([[0.0, 1.0], [0.0, 1.0]], [np.array([[0.0, 2.0], [0.0, 2.0]]), np.zeros((2, 2))])
    assert circling == pytest.approx(np.array([[0.0, -0.5], [0.5, 1.0]]), abs=1e-12)


def test_capacitance_points_come_in_chunks_of_whole_output_rows():
    for inputs in (("A",), ("A", "n1")):
        stage = csm.Stage("sg13g2_xor2_1", "X", inputs, (), (), (), (), 0.0, (0.0,) * len(inputs), ())
        axes, chunks = csm.capacitance_points(stage, VDD)
        assert [point for chunk in chunks for point in chunk] == list(__import__("itertools").product(*axes))
        assert all(len(chunk) <= csm.CHUNK_POINTS and len(chunk) % len(axes[-1]) == 0 for chunk in chunks)
    assert len(chunks) == len(axes[0])


# the file

def small_document():
    axes = [[-0.1, 0.6, 1.3], [-0.1, 0.6, 1.3]]
    stage = {"output": "Y", "inputs": ["A"], "axes": axes, "current": [[1.0, 0.5, -0.1], [0.4, 0.0, -0.4], [0.1, -0.5, -1.0]],
             "c_out": 2.0, "c_miller": [1.5], "charge": [[0.0, 2.45, 4.9], [-1.05, 1.4, 3.85], [-2.1, 0.35, 2.8]],
             "input_charge": [[[0.0, -1.05, -2.1], [1.4, 0.35, -0.7], [2.8, 1.75, 0.7]]]}
    return {"corner": "typ", "vdd": 1.2, "units": dict(csm.UNITS),
            "arcs": [{"cell": "sg13g2_inv_4", "related": "A", "pin": "Y", "when": [], "sense": "negative_unate", "stages": [stage]},
                     {"cell": "sg13g2_nand3_1", "related": "A", "pin": "Y", "when": [["B", 1], ["C", 1]], "sense": "negative_unate",
                      "stages": [dict(stage, c_miller=[0.0])]}]}


def test_models_round_trip(tmp_path):
    path = tmp_path / "lib" / "typ" / "werom_sg13g2_typ.csm.json"
    csm.write_models(small_document(), path)
    assert csm.read_models(path) == small_document()
    assert csm.models_path(tmp_path, TYP) == path


def garble(document, change):
    arc = document["arcs"][0]
    stage = arc["stages"][0]
    if change == "units":
        document["units"]["current"] = "A"
    elif change == "vdd":
        document["vdd"] = 0
    elif change == "when":
        arc["when"] = [["B", 2]]
    elif change == "sense":
        arc["sense"] = "non_unate"
    elif change == "stages":
        arc["stages"] = []
    elif change == "axes":
        stage["axes"] = stage["axes"][:1]
    elif change == "falling axis":
        stage["axes"][0] = [1.3, 0.6, -0.1]
    elif change == "current":
        stage["current"][2] = [0.1, -0.5]
    elif change == "text":
        stage["current"][0][0] = "1.0"
    elif change == "c_out":
        stage["c_out"] = 0.0
    elif change == "c_miller":
        stage["c_miller"] = [1.5, 0.2]
    elif change == "negative":
        stage["c_miller"] = [-0.1]
    elif change == "key":
        del stage["output"]
    elif change == "flat charge":
        stage["charge"][1][2] = stage["charge"][1][1]
    elif change == "input charges":
        stage["input_charge"] = []
    elif change == "charge shape":
        stage["input_charge"][0] = stage["input_charge"][0][:2]
    elif change == "no charge":
        del stage["charge"]
    return document


@pytest.mark.parametrize("change, message", [
    ("units", "units are not"), ("vdd", "vdd is not positive"), ("when", "when is not a list"), ("sense", "sense 'non_unate'"),
    ("stages", "has no stages"), ("axes", "needs 2 axes"), ("falling axis", "axis that does not rise"),
    ("current", "current does not have 3 entries"), ("text", "'1.0' is not a number"), ("c_out", "c_out is not positive"),
    ("c_miller", "one c_miller for each"), ("negative", "negative c_miller"), ("key", "has no 'output'"),
    ("flat charge", "charge that does not rise"), ("input charges", "one input_charge table for each"),
    ("charge shape", "input_charge does not have 3 entries"), ("no charge", "has no 'charge'"),
])
def test_a_garbled_model_file_fails(tmp_path, change, message):
    path = tmp_path / "models.csm.json"
    path.write_text(json.dumps(garble(small_document(), change)))
    with pytest.raises(WeromError, match=message):
        csm.read_models(path)


def test_a_missing_or_broken_model_file_fails(tmp_path):
    with pytest.raises(WeromError, match="run werom csm first"):
        csm.read_models(tmp_path / "none.json")
    (tmp_path / "broken.json").write_text('{"corner": "typ", ')
    with pytest.raises(WeromError, match="is not JSON"):
        csm.read_models(tmp_path / "broken.json")


def test_the_command_is_listed():
    assert cli.COMMANDS["csm"][0] == "werom.characterise.csm"
    args = cli.build_parser("csm").parse_args(["csm", "--corner", "slow", "--cells", "sg13g2_inv_4", "--jobs", "2"])
    assert (args.corner, args.cells, args.jobs, args.out, args.grid_check) == ("slow", ["sg13g2_inv_4"], 2, "build", None)


def test_no_jobs_fails(tmp_path):
    args = cli.build_parser("csm").parse_args(["csm", "--jobs", "0", "--out", str(tmp_path)])
    with pytest.raises(WeromError, match="--jobs"):
        args.handler(args)


# ngspice

def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(ngspice, "EXECUTABLE", "werom-no-such-ngspice")
    monkeypatch.setattr(ngspice, "worker_folder", lambda root: Path(root))
    axes = [csm.axis(VDD, csm.INPUT_STEPS), csm.axis(VDD, csm.OUTPUT_STEPS)]
    with pytest.raises(SimulationError, match="not on PATH"):
        csm.sweep(one_input_stage(), TYP, axes, tmp_path, "sweep")
    with pytest.raises(SimulationError, match="not on PATH"):
        csm.charges(one_input_stage(), TYP, [(0.6, 0.6)], tmp_path, "capacitance")


@pytest.mark.ngspice
@needs_ngspice
def test_a_failed_sweep_fails(tmp_path):
    stage = one_input_stage()
    broken = csm.Transistor("X0", "Y", "A", "VSS", "VSS", "sg13_lv_nmos_none", "w=0.74u l=0.13u")
    axes = [csm.axis(VDD, csm.INPUT_STEPS), csm.axis(VDD, csm.OUTPUT_STEPS)]
    with pytest.raises(SimulationError, match="ngspice reported"):
        csm.sweep(csm.Stage(stage.cell, "Y", ("A",), (broken,), (), (), (), 0.0, (0.0,), ()), TYP, axes, tmp_path, "broken")


@pytest.mark.ngspice
@needs_ngspice
def test_small_signal_charge_of_one_transistor_against_its_operating_point(tmp_path):
    # With the drain at the source's level the PSP values need no swap, and the drain's
    # capacitance is its intrinsic, junction and overlap parts.
    found, = csm.charges(one_input_stage(), TYP, [(0.6, 0.0)], tmp_path, "charges")
    device = "@n.x0.nsg13_lv_nmos"
    deck = "\n".join([
        "* one transistor at one operating point",
        f".lib {ngspice.models_file()} {TYP.section}",
        f".temp {TYP.temp:g}",
        one_input_stage().devices[0].line(),
        "vvss VSS 0 0", "va A 0 0.6", "vy Y 0 0",
        ".control", "set num_threads=1", "set numdgt=9", "op",
        f"let self = {device}[cdd] + {device}[cjd] + {device}[cgdol]", "print self",
        f"let miller = {device}[cdg] + {device}[cgdol]", "print miller",
        "quit", ".endc", ".end", ""])
    values = ngspice.run(deck, tmp_path, "operating_point", ["self", "miller"])
    assert -found[0][0] == pytest.approx(values["self"] / csm.FF, rel=1e-3)
    assert found[1][0] == pytest.approx(values["miller"] / csm.FF, rel=1e-3)
    assert found[0][1] == pytest.approx(found[1][0], rel=0.05)


@pytest.mark.ngspice
@needs_ngspice
@pytest.mark.parametrize("frequency", [1e6, csm.FREQUENCY])
def test_the_output_and_the_input_share_charge_with_a_free_internal_node(tmp_path, monkeypatch, frequency):
    monkeypatch.setattr(csm, "FREQUENCY", frequency)
    top = csm.Transistor("X0", "Y", "A", "n1", "VSS", "sg13_lv_nmos", "w=0.74u l=0.13u")
    bottom = csm.Transistor("X1", "n1", "B", "VSS", "VSS", "sg13_lv_nmos", "w=0.74u l=0.13u")

    def stage(internal):
        return csm.Stage("sg13g2_nand3_1", "Y", ("A",), (top, bottom), (("B", 0.0),), (), (), 0.0, (0.0,), internal)

    bare, = csm.charges(stage(()), TYP, [(VDD, 0.0)], tmp_path, "bare")
    wired, = csm.charges(stage((("n1", "VSS", 10.0),)), TYP, [(VDD, 0.0)], tmp_path, "wired")
    assert -(wired[0][0] - bare[0][0]) == pytest.approx(10.0, rel=0.01)
    alone, = csm.charges(csm.Stage("sg13g2_nand3_1", "Y", ("A",), (csm.Transistor("X0", "Y", "A", "VSS", "VSS", "sg13_lv_nmos", "w=0.74u l=0.13u"),),
                                   (), (), (), 0.0, (0.0,), ()), TYP, [(VDD, 0.0)], tmp_path, "alone")
    # A's charge into n1 goes on to Y through the conducting X0, so at vds = 0 the Miller capacitance
    # is the gate's to the whole channel, twice that to the drain alone. At 1 GHz the 10 fF on n1
    # takes 0.25% of it through the channel's resistance.
    assert bare[1][0] == pytest.approx(2 * alone[1][0], rel=0.05)
    assert wired[1][0] == pytest.approx(bare[1][0], abs=1e-3 if frequency < 1e7 else 5e-3)


@pytest.fixture(scope="module")
def extracted(tmp_path_factory):
    folder = tmp_path_factory.mktemp("extracted")
    subprocess.run(["signoff", "extract", "signoff/drivers.toml", *NAMES, "--to", str(folder)],
                   cwd=REPO, check=True, capture_output=True, text=True)
    return folder


def cell_stages(folder, name, root):
    spec = cells.cell(name)
    netlist = csm.read_netlist(folder / f"{name}.spice", spec)
    points = csm.operating_points(spec, TYP, netlist, root, name)
    found = {}
    for arc in csm.arc_states(spec):
        levels = dict(arc.when)
        low = points[csm.state_key(spec, levels | {arc.related: 0})]
        high = points[csm.state_key(spec, levels | {arc.related: 1})]
        found[arc.label] = csm.find_stages(netlist, spec, arc, low, high, VDD)
    return netlist, found


COMPONENTS = {
    "sg13g2_inv_4": {("Y",)},
    "sg13g2_buf_8": {("X",), ("net1",)},
    "sg13g2_nand3_1": {("Y",)},
    "sg13g2_a21oi_1": {("Y",)},
    "sg13g2_mux2_1": {("X",), ("sb",), ("net6",)},
    "sg13g2_xor2_1": {("X",), ("net1",)},
}

STAGES = {
    "sg13g2_inv_4": {"A->Y": ["Y(A)"]},
    "sg13g2_buf_8": {"A->X": ["net1(A)", "X(net1)"]},
    "sg13g2_nand3_1": {"A->Y when B&C": ["Y(A)"], "B->Y when A&C": ["Y(B)"], "C->Y when A&B": ["Y(C)"]},
    "sg13g2_a21oi_1": {"A1->Y when A2&!B1": ["Y(A1)"], "A2->Y when A1&!B1": ["Y(A2)"], "B1->Y when !A1&!A2": ["Y(B1)"],
                       "B1->Y when !A1&A2": ["Y(B1)"], "B1->Y when A1&!A2": ["Y(B1)"]},
    "sg13g2_mux2_1": {"A0->X when !A1&!S": ["net6(A0)", "X(net6)"], "A0->X when A1&!S": ["net6(A0)", "X(net6)"],
                      "A1->X when !A0&S": ["net6(A1)", "X(net6)"], "A1->X when A0&S": ["net6(A1)", "X(net6)"],
                      "S->X when !A0&A1": ["sb(S)", "net6(S, sb)", "X(net6)"], "S->X when A0&!A1": ["sb(S)", "net6(S, sb)", "X(net6)"]},
    "sg13g2_xor2_1": {"A->X when !B": ["net1(A)", "X(A, net1)"], "A->X when B": ["X(A)"],
                      "B->X when !A": ["net1(B)", "X(B, net1)"], "B->X when A": ["X(B)"]},
}


@pytest.mark.needs("signoff")
@pytest.mark.parametrize("name", NAMES)
def test_components_of_each_cell(extracted, name):
    spec = cells.cell(name)
    parts = csm.components(csm.read_netlist(extracted / f"{name}.spice", spec), spec.outputs)
    assert {part.outputs for part in parts} == COMPONENTS[name]


@pytest.mark.ngspice
@needs_cells
@pytest.mark.parametrize("name", NAMES)
def test_stages_of_each_cell(extracted, tmp_path, name):
    _, found = cell_stages(extracted, name, tmp_path)
    assert {label: [stage.label for stage in stages] for label, stages in found.items()} == STAGES[name]
    if name == "sg13g2_mux2_1":
        _, select, _ = found["S->X when !A0&A1"]
        assert dict(select.held) == {"A0": 0.0, "A1": pytest.approx(VDD)}
        assert select.loads == ()


@pytest.mark.ngspice
@needs_cells
def test_a_dc_point_of_inv_4_against_its_own_operating_point(extracted, tmp_path):
    _, found = cell_stages(extracted, "sg13g2_inv_4", tmp_path)
    stage, = found["A->Y"]
    axes = csm.stage_axes(stage, VDD)
    table = csm.sweep(stage, TYP, axes, tmp_path, "sweep")
    row, column = axes[0].index(0.9), axes[1].index(0.6)
    deck = "\n".join([
        "* inv_4 at one operating point",
        f".lib {ngspice.models_file()} {TYP.section}",
        f".include {extracted / 'sg13g2_inv_4.spice'}",
        f".temp {TYP.temp:g}",
        "xdut y a vdd vss sg13g2_inv_4",
        f"vvdd vdd 0 {VDD:g}", "vvss vss 0 0", "va a 0 0.9", "vy y 0 0.6",
        ".control", "set num_threads=1", "set numdgt=9", "op", "let current = 1000 * i(vy)", "print current",
        "quit", ".endc", ".end", ""])
    current = ngspice.run(deck, tmp_path, "operating_point", ["current"])["current"]
    assert table[row][column] == pytest.approx(current, rel=1e-5)
    assert current < -0.1


@pytest.mark.ngspice
@needs_cells
def test_inv_4_models_round_trip_through_the_command(extracted, tmp_path):
    out = tmp_path / "build"
    (out / "extracted").mkdir(parents=True)
    (out / "extracted" / "sg13g2_inv_4.spice").write_text((extracted / "sg13g2_inv_4.spice").read_text())
    assert cli.main(["csm", "--cells", "sg13g2_inv_4", "--out", str(out), "--jobs", "1"]) == 0
    document = csm.read_models(out / "lib" / "typ" / "werom_sg13g2_typ.csm.json")
    arc, = document["arcs"]
    stage, = arc["stages"]
    assert (arc["cell"], arc["when"], arc["sense"], stage["inputs"]) == ("sg13g2_inv_4", [], "negative_unate", ["A"])
    assert np.shape(stage["current"]) == (17, 25)
    assert stage["current"][0][0] > 0 > stage["current"][-1][-1]
    assert 0 < stage["c_out"] < 20 and 0 < stage["c_miller"][0] < 20
    assert np.shape(stage["charge"]) == np.shape(stage["input_charge"][0]) == (17, 25)
    own = np.diff(stage["charge"], axis=1) / np.diff(stage["axes"][1])
    assert stage["c_out"] + stage["c_miller"][0] == pytest.approx(float(np.mean(own[2:-2, 2:-2])), rel=0.1)

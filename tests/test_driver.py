"""Current-source driver on a reduced net: CSM files, tables, integration and measurement."""

import bisect
import copy
import itertools
import json
import re
import time
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest
from scipy.integrate import solve_ivp
from scipy.interpolate import RegularGridInterpolator
from scipy.linalg import block_diag
from scipy.optimize import brentq

from werom import cli, driver, netrun, response
from werom.characterise import grid, kit
from werom.characterise.corners import corner as find_corner
from werom.errors import WeromError
from werom.tools import ngspice

CASES = Path(__file__).parent / "cases" / "driver"
RESISTOR = CASES / "resistor.csm.json"
CMOS = CASES / "cmos.csm.json"
VDD = 1.2
R = 2.0


def function(poles=(), residues=(), direct=0.0, kind="driving_point", **extra):
    return {"kind": kind, "poles_per_ps": [[complex(p).real, complex(p).imag] for p in poles],
            "residues": [[complex(k).real, complex(k).imag] for k in residues], "direct": direct, **extra}


def lumped(capacitance, **extra):
    return function(direct=capacitance, **extra)


def one_pole(pole, residue, direct=0.0):
    return SimpleNamespace(poles=np.array([pole]), residues=np.array([residue]), direct=direct)


def ramp_input(start, rise, low=0.0, high=VDD):
    return [0.0, start, start + rise], [low, low, high]


# CSM files

def test_csm_files_load_with_their_stages():
    library = driver.load_csm(CMOS)
    assert (library.corner, library.vdd) == ("test", VDD)
    assert [arc.cell for arc in library.arcs] == ["inv", "buf", "mix"]

    buf = library.arc("buf", "A", "X")
    assert [stage.output for stage in buf.stages] == ["n1", "X"]
    assert buf.stages[1].inputs == ["n1"]
    assert buf.stages[1].c_out == 7.0 and list(buf.stages[1].c_miller) == [1.5]

    mix = library.arc("mix", "A", "Y").stages[1]
    assert mix.inputs == ["A", "n1"]
    assert mix.table.current.shape == (15, 15, 15)
    assert mix.capacitance == pytest.approx(5.0)


def write_csm(tmp_path, change, source=RESISTOR):
    document = json.loads(source.read_text())
    change(document)
    path = tmp_path / "changed.csm.json"
    path.write_text(json.dumps(document))
    return path


def test_arc_is_picked_by_cell_pins_and_side_state(tmp_path):
    def two_states(document):
        first = copy.deepcopy(document["arcs"][0])
        second = copy.deepcopy(first)
        first["when"], second["when"] = [["B", 1]], [["B", 0]]
        second["stages"][0]["c_out"] = 9.0
        document["arcs"] = [first, second]

    library = driver.load_csm(write_csm(tmp_path, two_states))
    assert library.arc("res_buf", "A", "Y", {"B": 0}).stages[0].c_out == 9.0
    assert library.arc("res_buf", "A", "Y", [("B", 1)]).stages[0].c_out == 3.0
    with pytest.raises(WeromError, match="2 arcs match"):
        library.arc("res_buf", "A", "Y")
    with pytest.raises(WeromError, match="changed.csm.json: 0 arcs"):
        library.arc("res_nand", "A", "Y")


def first_stage(document):
    return document["arcs"][0]["stages"][0]


def add_stage(document, **fields):
    stage = copy.deepcopy(first_stage(document))
    stage.update(fields)
    document["arcs"][0]["stages"].append(stage)


def charges(document, flat=False):
    """A charge table of 2 fF rising with the output (or flat at one knot), and an input charge of -1 fF."""
    axes = first_stage(document)["axes"]
    u, v = np.meshgrid(*axes, indexing="ij")
    charge = 2.0 * v
    if flat:
        charge[:, 5] = charge[:, 4]
    return charge.tolist(), [(-1.0 * v).tolist()]


GARBLED = {
    "no vdd": (lambda d: d.pop("vdd"), "has no 'vdd'"),
    "zero vdd": (lambda d: d.update(vdd=0), "vdd is 0"),
    "units": (lambda d: d.update(units="SI"), "units are 'SI'"),
    "microamps": (lambda d: d["units"].update(current="uA"), "'current': 'uA'"),
    "no arcs": (lambda d: d.update(arcs=[]), "is empty"),
    "arc not an object": (lambda d: d["arcs"].insert(0, "res_buf"), "is not a JSON object"),
    "no sense": (lambda d: d["arcs"][0].pop("sense"), "has no 'sense'"),
    "when": (lambda d: d["arcs"][0].update(when=[["B"]]), "'when' holds"),
    "repeated input": (lambda d: first_stage(d).update(inputs=["A", "A"]), "repeats a node"),
    "axis count": (lambda d: first_stage(d).update(axes=first_stage(d)["axes"][:1]), "needs 2 axes"),
    "flat axis": (lambda d: first_stage(d)["axes"][1].__setitem__(3, first_stage(d)["axes"][1][2]), "does not rise"),
    "short axis": (lambda d: first_stage(d)["axes"].__setitem__(0, [0.0]), "at least two points"),
    "boolean in axis": (lambda d: first_stage(d)["axes"][0].__setitem__(0, True), "finite number"),
    "short row": (lambda d: first_stage(d)["current"].__setitem__(2, first_stage(d)["current"][2][:-1]),
                  "current[2] has 14 values"),
    "missing row": (lambda d: first_stage(d).update(current=first_stage(d)["current"][:-1]), "has 14 entries"),
    "text current": (lambda d: first_stage(d)["current"][1].__setitem__(1, "0.5"), "finite number"),
    "nan current": (lambda d: first_stage(d)["current"][1].__setitem__(1, float("nan")), "finite number"),
    "miller count": (lambda d: first_stage(d).update(c_miller=[]), "0 Miller capacitances for 1 inputs"),
    "negative c_out": (lambda d: first_stage(d).update(c_out=-1.0), "negative capacitance"),
    "no capacitance": (lambda d: first_stage(d).update(c_out=0.0, c_miller=[0.0]), "no capacitance"),
    "not from related": (lambda d: first_stage(d).update(inputs=["B"]), "not at the related pin A"),
    "charge alone": (lambda d: first_stage(d).update(charge=charges(d)[0]), "without the other"),
    "input charge alone": (lambda d: first_stage(d).update(input_charge=charges(d)[1]), "without the other"),
    "flat charge": (lambda d: first_stage(d).update(charge=charges(d, flat=True)[0], input_charge=charges(d)[1]),
                    "does not rise with the output"),
    "input charge count": (lambda d: first_stage(d).update(charge=charges(d)[0], input_charge=[]), "one input_charge table"),
    "short charge row": (lambda d: first_stage(d).update(charge=charges(d)[0][:-1], input_charge=charges(d)[1]), "has 14 entries"),
    "text charge": (lambda d: first_stage(d).update(charge=charges(d)[0], input_charge=[[["x"] * 15] * 15]), "finite number"),
    "unknown input": (lambda d: add_stage(d, inputs=["n9"], output="Z"), "input n9 is neither"),
    "twice driven": (lambda d: add_stage(d), "output Y is already driven"),
    "last not pin": (lambda d: first_stage(d).update(output="Z"), "drives Z, not the pin Y"),
}


@pytest.mark.parametrize("case", GARBLED)
def test_garbled_csm_fails_naming_file_and_fault(tmp_path, case):
    change, message = GARBLED[case]
    path = write_csm(tmp_path, change)
    with pytest.raises(WeromError) as caught:
        driver.load_csm(path)
    assert str(caught.value).startswith(str(path))
    assert message in str(caught.value)


def test_missing_or_unreadable_csm_fails(tmp_path):
    with pytest.raises(WeromError, match="absent.csm.json: cannot read"):
        driver.load_csm(tmp_path / "absent.csm.json")
    broken = tmp_path / "broken.csm.json"
    broken.write_text(RESISTOR.read_text()[:-200])
    with pytest.raises(WeromError, match="broken.csm.json: not a JSON file"):
        driver.load_csm(broken)


def test_limits_of_the_csm_checks(tmp_path):
    def barely_rising(document):
        axis = first_stage(document)["axes"][1]
        axis[3] = axis[2] + 1e-12

    driver.load_csm(write_csm(tmp_path, barely_rising))
    driver.load_csm(write_csm(tmp_path, lambda d: first_stage(d).update(c_out=1e-9, c_miller=[0.0])))


# current tables

def multilinear_function(x, y, z):
    return 1 + 2 * x + 3 * y + 5 * z + 7 * x * y + 11 * x * z + 13 * y * z + 17 * x * y * z


def test_table_reproduces_a_multilinear_function_off_the_grid():
    axes = [np.array([-0.1, 0.3, 0.45, 1.3]), np.array([-0.1, 0.6, 1.3]), np.array([-0.1, 0.2, 0.9, 1.0, 1.3])]
    table = driver.CurrentTable(axes, multilinear_function(*np.meshgrid(*axes, indexing="ij")))

    # inside, last interval of every axis, and beyond the grid on either side
    points = np.array([[0.2, 0.1, 0.5], [1.1, 1.0, 1.2], [1.5, 1.45, 1.6], [-0.3, -0.25, -0.2], [0.35, 1.4, -0.15]])
    assert table(*points.T) == pytest.approx(multilinear_function(*points.T), rel=1e-12)


def test_two_axis_table_by_hand_inside_and_extended_not_clamped():
    table = driver.CurrentTable([[0.0, 1.0, 3.0], [0.0, 2.0, 5.0]], [[1.0, 2.0, 4.0], [3.0, 7.0, 8.0], [5.0, 6.0, 11.0]])

    # cell [1, 3] x [2, 5] at weights 3/4 and 2/3, then 5/4 and 4/3
    inside = 0.25 / 3 * 7 + 0.25 * 2 / 3 * 8 + 0.75 / 3 * 6 + 0.75 * 2 / 3 * 11
    beyond = (-0.25) * (-1 / 3) * 7 + (-0.25) * (4 / 3) * 8 + 1.25 * (-1 / 3) * 6 + 1.25 * (4 / 3) * 11
    assert table(2.5, 4.0) == pytest.approx(inside, rel=1e-14)
    assert table(3.5, 6.0) == pytest.approx(beyond, rel=1e-14)
    assert beyond == pytest.approx(13.75) and table(3.5, 6.0) != pytest.approx(11.0)


def test_table_agrees_with_scipy_on_a_random_table():
    generator = np.random.default_rng(5)
    axes = [np.sort(generator.uniform(-0.1, 1.3, size)) for size in (6, 5, 7)]
    values = generator.normal(size=(6, 5, 7))
    table = driver.CurrentTable(axes, values)
    reference = RegularGridInterpolator(axes, values, bounds_error=False, fill_value=None)
    points = generator.uniform(-0.4, 1.6, (200, 3))
    assert table(*points.T) == pytest.approx(reference(points), rel=1e-10, abs=1e-12)


def test_stage_solver_walks_to_the_root_inside_and_beyond_the_grid():
    axes = [np.array([0.0, 1.0]), np.array([-0.1, 0.2, 0.5, 0.9, 1.3])]
    rows = np.array([[0.8, 0.5, 0.1, -0.3, -0.9], [1.0, 0.6, 0.2, -0.2, -1.1]])
    table = driver.CurrentTable(axes, rows)
    solver = driver._StageSolver(table)
    for a, c, rhs, guess in ((2.0, 1.0, 1.0, -0.1), (2.0, 1.0, 4.0, 0.0), (2.0, 1.0, -1.5, 1.3), (0.5, 3.0, 0.2, 1.2)):
        v, current, slope, capacitance = solver.solve([0.4], a, c, rhs, guess)
        assert a * v - c * table(0.4, v) == pytest.approx(rhs, abs=1e-12)
        assert current == pytest.approx(table(0.4, v), abs=1e-12)
        assert slope < 0 and capacitance == 0
    assert solver.solve([0.4], 2.0, 1.0, 4.0, 0.0)[0] > 1.3
    assert solver.solve([0.4], 2.0, 1.0, -1.5, 1.3)[0] < -0.1


def test_stage_solver_takes_the_charge_table_as_its_capacitance():
    axes = [np.array([0.0, 1.0]), np.array([-0.1, 0.2, 0.5, 0.9, 1.3])]
    table = driver.CurrentTable(axes, np.array([[0.8, 0.5, 0.1, -0.3, -0.9], [1.0, 0.6, 0.2, -0.2, -1.1]]))
    u, v = np.meshgrid(*axes, indexing="ij")
    charge = driver.CurrentTable(axes, 2.0 * v + 0.5 * v * v - 0.3 * u)
    solver = driver._StageSolver(table, charge)
    for c, rhs, guess in ((1.0, 1.0, -0.1), (1.0, 4.0, 0.0), (3.0, 0.2, 1.2)):
        found, current, _, capacitance = solver.solve([0.4], 0.5, c, rhs, guess)
        assert charge(0.4, found) + 0.5 * found - c * table(0.4, found) == pytest.approx(rhs, abs=1e-12)
        segment = max(index for index, knot in enumerate(axes[1][:-1]) if knot <= found or index == 0)
        low, high = axes[1][segment], axes[1][segment + 1]
        assert capacitance == pytest.approx((charge(0.4, high) - charge(0.4, low)) / (high - low))


@pytest.mark.parametrize("size", [2, 3])
def test_cell_polynomials_match_the_table_inside_and_beyond_the_grid(size):
    generator = np.random.default_rng(size)
    axes = [np.sort(generator.uniform(-0.1, 1.3, count)) for count in (5, 4, 6)[:size]]
    tables = [driver.CurrentTable(axes, generator.normal(size=[len(axis) for axis in axes])) for _ in range(2)]
    cells = driver._Cells(tables)
    for point in generator.uniform(-0.4, 1.6, (50, size)):
        for table, (value, gradient) in zip(tables, cells(list(point))):
            assert value == pytest.approx(float(table(*point)), abs=1e-10)
            for axis in range(size):
                step = np.zeros(size)
                step[axis] = 1e-7
                assert gradient[axis] == pytest.approx(float(table(*(point + step)) - table(*(point - step))) / 2e-7, abs=1e-5)


@pytest.mark.parametrize("size", [2, 3, 4])
def test_small_solve_against_numpy(size):
    generator = np.random.default_rng(size)
    matrix, right = generator.normal(size=(size, size)), generator.normal(size=size)
    assert driver._solve_small(matrix.tolist(), right.tolist()) == pytest.approx(np.linalg.solve(matrix, right), rel=1e-9)


def test_constant_capacitances_give_their_charge_tables():
    stage = driver.load_csm(CMOS).arc("mix", "A", "Y").stages[1]
    assert stage.charge(0.3, 0.7, 0.9) == pytest.approx(stage.capacitance * 0.9 - stage.c_miller[0] * 0.3 - stage.c_miller[1] * 0.7)
    assert [table(0.3, 0.7, 0.9) for table in stage.input_charge] == pytest.approx(list(-stage.c_miller * 0.9))
    assert stage.least_capacitance == pytest.approx(stage.capacitance)


@pytest.mark.parametrize("guess, expected", [(-0.8, -1.0), (1.6, 1.5), (2.9, 2.0 + 2.0 / 3.0)])
def test_stage_solver_fallback_takes_the_root_nearest_the_guess(guess, expected):
    table = driver.CurrentTable([[0.0, 1.0], [0.0, 1.0, 2.0, 3.0]], [[1.0, 3.0, 0.0, 4.0]] * 2)
    solver = driver._StageSolver(table)
    v, _, _, _ = solver._fallback(solver.corners([0.5]), 1.0, 1.0, 0.0, guess)
    assert v == pytest.approx(expected, rel=1e-12)


@pytest.mark.parametrize("line, expected", [([2.0, -2.0, 1.0, -0.5, -1.0], 0.5), ([0.5, -0.5, 1.0, -3.0, -4.0], 2.25)])
def test_dc_level_takes_the_steepest_stable_zero(line, expected):
    knots = np.arange(5.0)
    assert driver._dc_level(knots, np.array(line), "stage") == pytest.approx(expected)


def test_dc_level_beyond_the_grid_or_missing():
    assert driver._dc_level(np.array([0.0, 1.0]), np.array([1.0, 0.5]), "stage") == pytest.approx(2.0)
    with pytest.raises(WeromError, match="inv stage Y has no stable DC level"):
        driver._dc_level(np.array([0.0, 1.0, 2.0]), np.array([-1.0, 1.0, 2.0]), "inv stage Y")


# pole models

def test_pole_model_folds_conjugate_pairs_given_in_either_order():
    pair = complex(-0.3, 0.8)
    for poles in ([pair, pair.conjugate(), -2.0], [pair.conjugate(), -2.0, pair]):
        residues = [{pair: 0.5 + 0.2j, pair.conjugate(): 0.5 - 0.2j, -2.0: 3.0}[complex(p)] for p in poles]
        model = driver.pole_model(function(poles, residues, 4.0))
        assert sorted(model.poles, key=lambda p: p.real) == [-2.0, pair]
        expected = 4.0 - sum(k / p for p, k in zip(poles, residues))
        assert model.at_zero() == pytest.approx(expected.real, rel=1e-14)


@pytest.mark.parametrize("mismatch, accepted", [(5e-7, True), (2e-6, False)])
def test_pole_model_pair_tolerance(mismatch, accepted):
    pair = complex(-0.3, 0.8)
    partner = pair.conjugate() * (1 + mismatch)
    model = function([pair, partner], [0.5 + 0.2j, 0.5 - 0.2j])
    if accepted:
        assert len(driver.pole_model(model).poles) == 1
    else:
        with pytest.raises(WeromError, match="no conjugate partner"):
            driver.pole_model(model)


REFUSED = {
    "pole on the axis": (function([0.0 + 0.5j, 0.0 - 0.5j], [1.0, 1.0]), "does not decay"),
    "unpaired": (function([-0.3 + 0.8j], [0.5]), "no conjugate partner"),
    "lone lower pole": (function([-0.3 - 0.8j, -1.0], [0.5, 1.0]), "no conjugate partner"),
    "complex residue": (function([-1.0], [1.0 + 0.1j]), "complex residue"),
    "lengths": (function([-1.0, -2.0], [1.0]), "2 poles but 1 residues"),
    "text": ({"kind": "driving_point", "poles_per_ps": ["x"], "residues": [[1.0, 0.0]], "direct": 0.0}, "holds 'x'"),
    "text part": ({"kind": "driving_point", "poles_per_ps": [["-1", 0]], "residues": [[1.0, 0.0]], "direct": 0.0},
                  "holds \\['-1', 0\\]"),
    "residues not a list": ({"kind": "driving_point", "poles_per_ps": [], "residues": None, "direct": 1.0},
                            "residues is not a list"),
    "no residues": ({"kind": "driving_point", "poles_per_ps": [], "direct": 1.0}, "no residues"),
    "transfer as Yhat": (function([-1.0], [1.0], kind="transfer"), "kind transfer, not driving_point"),
    "nan direct": (function([-1.0], [1.0], float("nan")), "not finite"),
}


@pytest.mark.parametrize("case", REFUSED)
def test_pole_model_refusals(case):
    model, message = REFUSED[case]
    with pytest.raises(WeromError, match=message):
        driver.pole_model(model, "Yhat", "driving_point")


def test_slowest_decaying_pole_is_accepted():
    assert len(driver.pole_model(function([-1e-12], [1e-12])).poles) == 1


def test_net_functions_reads_a_models_json_net():
    net = json.loads((CASES / "c0_n1.json").read_text())
    yhat, sinks = driver.net_functions(net)
    assert yhat.at_zero() == pytest.approx(net["total_capacitance_fF"], rel=1e-9)
    assert list(sinks) == net["sinks"]
    assert all(model.at_zero() == pytest.approx(1.0, rel=1e-6) for model in sinks.values())
    with pytest.raises(WeromError, match="c0_n1 has no driving-point function"):
        driver.net_functions({**net, "functions": net["functions"][1:]})


# input waveform

def test_input_is_piecewise_linear_and_held_outside():
    at = driver._input_function(np.array([0.0, 10.0, 40.0, 45.0]), np.array([0.1, 0.3, 1.1, 1.2]))
    assert at(-5.0) == 0.1 and at(50.0) == 1.2
    assert at(25.0) == pytest.approx(0.3 + 0.8 * 15 / 30)
    assert at(42.5) == pytest.approx(1.15)


@pytest.mark.parametrize("share, corner", [(0.9, False), (1.1, True)])
def test_breakpoints_keep_corners_only(share, corner):
    arc = driver.load_csm(RESISTOR).arc("res_buf", "A", "Y")
    bend = share * driver.CORNER * VDD
    breaks = driver._breakpoints(arc, np.array([0.0, 10.0, 20.0]), np.array([0.05, 0.05 + bend, 0.05]))
    assert breaks == ([0.0, 10.0, 20.0] if corner else [0.0, 20.0])


def test_breakpoints_at_table_knots():
    arc = driver.load_csm(RESISTOR).arc("res_buf", "A", "Y")
    breaks = driver._breakpoints(arc, np.array([0.0, 30.0]), np.array([0.0, 0.3]))
    assert breaks == pytest.approx([0.0, 10.0, 20.0, 30.0])


# closed-form drives

def rc_model(resistance, capacitance, miller=0.0, sign=1.0):
    """V_out/V_in of a resistor stage on a capacitor, with a Miller capacitance from its input."""
    rate = 1.0 / (resistance * capacitance)
    direct = miller / capacitance
    return one_pole(-rate, rate * (sign - direct), direct)


def check_against(result, model, start, rise, offset=0.0, swing=VDD, tolerance=5e-4):
    expected = offset + swing * response.ramp(model, result.pin.t - start, rise)
    assert np.max(np.abs(result.pin.v - expected)) < tolerance * VDD
    edge = response.measure(model, rise, start)
    assert result.pin_edge.t50 == pytest.approx(edge.t50, abs=0.02)
    assert result.pin_edge.slew == pytest.approx(edge.slew, abs=0.05)


def test_resistor_into_lumped_capacitor_matches_the_rc_ramp():
    arc = driver.load_csm(RESISTOR).arc("res_buf", "A", "Y")
    result = driver.drive(arc, ramp_input(5.0, 30.0), lumped(17.0), {"far": function(direct=1.0, kind="transfer")})
    check_against(result, rc_model(R, 20.0), 5.0, 30.0)
    assert result.pin_edge.rising and result.input_edge.t50 == pytest.approx(20.0)
    assert np.array_equal(result.sinks["far"].v, result.pin.v) and result.wire_delay["far"] == 0.0


def test_miller_capacitance_matches_the_closed_form():
    arc = driver.load_csm(RESISTOR).arc("res_miller", "A", "Y")
    model = rc_model(R, 21.0, miller=1.0)
    assert model.direct == pytest.approx(1.0 / 21.0)
    check_against(driver.drive(arc, ramp_input(5.0, 10.0), lumped(17.0)), model, 5.0, 10.0)


def test_inverting_resistor_gives_a_falling_edge_with_its_miller_bump():
    arc = driver.load_csm(RESISTOR).arc("res_inv", "A", "Y")
    model = rc_model(R, 20.5, miller=0.5, sign=-1.0)
    result = driver.drive(arc, ramp_input(5.0, 2.0), lumped(17.0))
    check_against(result, model, 5.0, 2.0, offset=VDD)
    assert not result.pin_edge.rising
    bump = VDD * response.ramp(model, np.linspace(0.0, 20.0, 20001), 2.0).max()
    assert bump > 5e-3
    assert result.pin.v.max() - VDD == pytest.approx(bump, abs=2e-4)


def two_node_models(resistance, near, wire, far):
    """Pin and far-node responses of a resistor stage driving near -wire- far, by partial fractions."""
    G = np.array([[1 / resistance + 1 / wire, -1 / wire], [-1 / wire, 1 / wire]])
    C = np.diag([near, far])
    rates, vectors = np.linalg.eig(np.linalg.solve(C, G))
    weights = np.linalg.solve(vectors, np.linalg.solve(C, [1 / resistance, 0.0]))
    return [SimpleNamespace(poles=-rates, residues=vectors[node] * weights, direct=0.0) for node in (0, 1)]


def test_resistor_into_an_rc_net_matches_the_two_pole_closed_form():
    arc = driver.load_csm(RESISTOR).arc("res_buf", "A", "Y")
    near, wire, far = 4.0, 1.5, 30.0
    yhat = function([-1 / (wire * far)], [1 / wire], near)
    sink = function([-1 / (wire * far)], [1 / (wire * far)], kind="transfer")
    result = driver.drive(arc, ramp_input(5.0, 20.0), yhat, {"far": sink})

    pin, far_node = two_node_models(R, 3.0 + near, wire, far)
    check_against(result, pin, 5.0, 20.0)
    expected = VDD * response.ramp(far_node, result.sinks["far"].t - 5.0, 20.0)
    assert np.max(np.abs(result.sinks["far"].v - expected)) < 5e-4 * VDD
    wire_delay = response.measure(far_node, 20.0, 5.0).t50 - response.measure(pin, 20.0, 5.0).t50
    assert result.wire_delay["far"] == pytest.approx(wire_delay, abs=0.02)
    assert wire_delay > 20.0


def test_net_conductance_divides_the_final_level():
    arc = driver.load_csm(RESISTOR).arc("res_buf", "A", "Y")
    result = driver.drive(arc, ramp_input(5.0, 20.0), lumped(17.0, conductance_mS=0.25))
    rate = (1 / R + 0.25) / 20.0
    check_against(result, one_pole(-rate, 1 / (R * 20.0)), 5.0, 20.0)
    assert result.pin.v[-1] == pytest.approx(0.8, abs=2e-4)


@pytest.mark.parametrize("direct, accepted", [(-3.0, False), (-2.99, True)])
def test_pin_needs_capacitance(direct, accepted):
    arc = driver.load_csm(RESISTOR).arc("res_buf", "A", "Y")
    if accepted:
        assert driver.drive(arc, ramp_input(5.0, 20.0), lumped(direct)).pin.v[-1] == pytest.approx(VDD, abs=2e-4)
    else:
        with pytest.raises(WeromError, match="res_buf A->Y: the pin has no capacitance"):
            driver.drive(arc, ramp_input(5.0, 20.0), lumped(direct))


# against a direct integration

def multilinear(axes, values):
    axes = [list(map(float, axis)) for axis in axes]

    def at(*point):
        cells, weights = [], []
        for axis, x in zip(axes, point):
            cell = min(max(bisect.bisect_right(axis, x) - 1, 0), len(axis) - 2)
            cells.append(cell)
            weights.append((x - axis[cell]) / (axis[cell + 1] - axis[cell]))
        total = 0.0
        for corner in itertools.product((0, 1), repeat=len(axes)):
            share = np.prod([w if bit else 1.0 - w for bit, w in zip(corner, weights)])
            total += share * values[tuple(c + bit for c, bit in zip(cells, corner))]
        return total

    return at


def real_blocks(poles, residues):
    blocks, inputs, outputs = [], [], []
    for pole, residue in zip(poles, residues):
        if pole.imag == 0:
            blocks.append([[pole.real]])
            inputs.append([1.0])
            outputs.append([residue.real])
        elif pole.imag > 0:
            blocks.append([[pole.real, -pole.imag], [pole.imag, pole.real]])
            inputs.append([1.0, 0.0])
            outputs.append([2 * residue.real, -2 * residue.imag])
    return block_diag(*blocks), np.concatenate(inputs), np.concatenate(outputs)


def gradient(table, point):
    """The gradient of a multilinear table, through the cell polynomials that
    test_cell_polynomials_match_the_table_inside_and_beyond_the_grid holds to the table."""
    if id(table) not in POLYNOMIALS:
        POLYNOMIALS[id(table)] = (table, driver._Cells([table]))
    return POLYNOMIALS[id(table)][1](point)[0][1]


POLYNOMIALS = {}


def radau(arc, times, volts, yhat, sink, end):
    """Stage voltages, pin and sink from solve_ivp on the same model in real state-space form.

    Node k holds its stage's charge and the input charge of every later stage that it drives, so
    each rate takes a small linear solve of the capacitance matrix.
    """
    stages, count = arc.stages, len(arc.stages)
    tables = [multilinear(stage.table.axes, stage.table.current) for stage in stages]
    index = {stage.output: k for k, stage in enumerate(stages)}
    A, B, Q = real_blocks(*yhat[:2])
    As, Bs, Qs = real_blocks(*sink[:2])
    size = len(B)

    def rates(t, y, slope):
        u = np.interp(t, times, volts)
        matrix, right = np.zeros((count, count)), np.zeros(count)
        for k, stage in enumerate(stages):
            values = [u if name == arc.related else y[index[name]] for name in stage.inputs]
            right[k] += tables[k](*values, y[k])
            own = gradient(stage.charge, values + [y[k]])
            matrix[k, k] += own[-1]
            for name, part in zip(stage.inputs, own):
                if name == arc.related:
                    right[k] -= part * slope
                else:
                    matrix[k, index[name]] += part
            for name, held in zip(stage.inputs, stage.input_charge):
                if name == arc.related:
                    continue
                node = index[name]
                parts = gradient(held, values + [y[k]])
                matrix[node, k] += parts[-1]
                for other, part in zip(stage.inputs, parts):
                    if other == arc.related:
                        right[node] -= part * slope
                    else:
                        matrix[node, index[other]] += part
        right[-1] -= Q @ (A @ y[count:count + size] + B * y[count - 1])
        matrix[-1, -1] += yhat[2]
        dv = np.linalg.solve(matrix, right)
        pin = y[count - 1]
        return np.concatenate([dv, A @ y[count:count + size] + B * pin, As @ y[count + size:] + Bs * pin])

    y = np.zeros(count + size + len(Bs))
    grid = np.linspace(-0.1, 1.3, 1401)
    for k, stage in enumerate(stages):
        values = [volts[0] if name == arc.related else y[index[name]] for name in stage.inputs]
        currents = np.array([tables[k](*values, v) for v in grid])
        first = np.flatnonzero((currents[:-1] >= 0) & (currents[1:] < 0))[0]
        y[k] = brentq(lambda v: tables[k](*values, v), grid[first], grid[first + 1], xtol=1e-15)
    y[count:count + size] = -np.linalg.solve(A, B * y[count - 1])
    y[count + size:] = -np.linalg.solve(As, Bs * y[count - 1])

    pieces, start = [], times[0]
    for stop in list(times[1:]) + [end]:
        slope = (np.interp(stop, times, volts) - np.interp(start, times, volts)) / (stop - start)
        solution = solve_ivp(rates, (start, stop), y, method="Radau", rtol=1e-9, atol=1e-12, dense_output=True,
                             args=(slope,))
        pieces.append((stop, solution.sol))
        y, start = solution.y[:, -1], stop

    def at(t):
        states = np.array([next(sol for stop, sol in pieces if x <= stop)(x) for x in t])
        return states[:, :count], sink[2] * states[:, count - 1] + states[:, count + size:] @ Qs

    return at


def compare_with_radau(arc, times, volts, yhat, sink, end):
    result = driver.drive(arc, (times, volts), function(*yhat), {"far": function(*sink, kind="transfer")})
    reference = radau(arc, np.array(times), np.array(volts), yhat, sink, end)

    nodes, _ = reference(result.pin.t)
    for k, stage in enumerate(arc.stages):
        assert np.max(np.abs(result.nodes[stage.output].v - nodes[:, k])) < 1e-3 * VDD
    sink_t = result.sinks["far"].t[result.sinks["far"].t <= end]
    _, far = reference(sink_t)
    assert np.max(np.abs(result.sinks["far"].v[:len(sink_t)] - far)) < 1e-3 * VDD

    fine = np.linspace(times[0], end, 30001)
    pin, far = reference(fine)
    for edge, waveform in ((result.pin_edge, pin[:, -1]), (result.sink_edges["far"], far)):
        expected = driver.measure(driver.Waveform(fine, waveform))
        assert edge.t50 == pytest.approx(expected.t50, abs=0.02)
        assert edge.slew == pytest.approx(expected.slew, abs=0.05)
    return result


def test_two_stage_arc_on_a_stiff_two_pole_net_against_radau():
    arc = driver.load_csm(CMOS).arc("buf", "A", "X")
    yhat = ([complex(-584.0), complex(-0.05)], [complex(363.0), complex(2.0)], 0.0)
    sink = ([complex(-0.08, 0.05), complex(-0.08, -0.05), complex(-0.4)], [0.02 + 0.03j, 0.02 - 0.03j, complex(0.3)], 0.0)
    result = compare_with_radau(arc, [0.0, 5.0, 45.0], [0.0, 0.0, VDD], yhat, sink, 600.0)
    assert result.pin_edge.rising and result.nodes["n1"].v[-1] < 0.01


def bent(arc):
    """The arc with charges that bend: every capacitance grows by a third across the grid."""
    arc = copy.deepcopy(arc)
    for stage in arc.stages:
        grid = np.meshgrid(*stage.table.axes, indexing="ij")
        swell = 1.0 + sum(volts for volts in grid) / (3.0 * len(grid) * VDD)
        stage.charge = driver.CurrentTable(stage.table.axes, stage.charge.current * swell)
        stage.input_charge = [driver.CurrentTable(stage.table.axes, table.current * swell) for table in stage.input_charge]
        stage.__dict__.pop("cells", None)
    return arc


def test_two_stage_arc_with_bending_charges_against_radau():
    arc = bent(driver.load_csm(CMOS).arc("buf", "A", "X"))
    assert arc.stages[0].least_capacitance > 0
    yhat = ([complex(-0.05)], [complex(2.0)], 3.0)
    sink = ([complex(-0.4)], [complex(0.4)], 0.0)
    compare_with_radau(arc, [0.0, 5.0, 45.0], [0.0, 0.0, VDD], yhat, sink, 600.0)


def test_later_stage_miller_slows_the_first_node():
    arc = driver.load_csm(CMOS).arc("buf", "A", "X")
    apart = copy.deepcopy(arc)
    apart.stages[1].input_charge = [driver.CurrentTable(apart.stages[1].table.axes, np.zeros(apart.stages[1].table.current.shape))]
    apart.stages[1].__dict__.pop("cells", None)
    coupled = driver.drive(arc, ramp_input(5.0, 20.0), lumped(10.0))
    alone = driver.drive(apart, ramp_input(5.0, 20.0), lumped(10.0))
    assert driver.measure(coupled.nodes["n1"]).slew > 1.05 * driver.measure(alone.nodes["n1"]).slew


@pytest.mark.parametrize("iterations, converges", [(1, False), (30, True)])
def test_coupled_stages_that_do_not_settle_are_not_taken(monkeypatch, iterations, converges):
    monkeypatch.setattr(driver, "COUPLING_ITERATIONS", iterations)
    arc = driver.load_csm(CMOS).arc("buf", "A", "X")
    if converges:
        assert driver.drive(arc, ramp_input(5.0, 20.0), lumped(10.0), max_steps=500).pin_edge.rising
    else:
        with pytest.raises(WeromError, match="step fell|not settled"):
            driver.drive(arc, ramp_input(5.0, 20.0), lumped(10.0), max_steps=500)


def test_three_axis_stage_on_a_pole_pair_against_radau():
    arc = driver.load_csm(CMOS).arc("mix", "A", "Y")
    pair = complex(-0.06, 0.04)
    yhat = ([pair, pair.conjugate()], [1.0 + 0.5j, 1.0 - 0.5j], 2.0)
    sink = ([complex(-0.3)], [complex(0.3)], 0.0)
    assert driver.pole_model(function(*yhat)).at_zero() > 2.0
    compare_with_radau(arc, [0.0, 5.0, 15.0], [0.0, 0.0, VDD], yhat, sink, 800.0)


# sinks

@pytest.mark.parametrize("name", ["c0_nand:A", "c0_f1_xor:A"])
def test_sink_response_to_a_ramp_matches_werom_response(name):
    sink = json.loads((CASES / "c0_n1.json").read_text())["functions"]
    sink = next(item for item in sink if item["name"] == name)
    model = SimpleNamespace(poles=[complex(*p) for p in sink["poles_per_ps"]],
                            residues=[complex(*k) for k in sink["residues"]], direct=sink["direct"])
    t = np.concatenate([[0.0, 10.0, 40.0], np.linspace(41.0, 500.0, 60)])
    v = np.interp(t, [0.0, 10.0, 40.0], [0.0, 0.0, 1.0])
    out = driver.respond(sink, (t, v))
    assert out.v == pytest.approx(response.ramp(model, t - 10.0, 30.0), abs=1e-12)

    bank = driver._Sinks({name: driver.pole_model(sink)})
    bank.run(t, v)
    exact = bank.exact(name)
    between = np.array([12.5, 39.0, 77.7, 499.0])
    assert [exact(x) for x in between] == pytest.approx(response.ramp(model, between - 10.0, 30.0), abs=1e-12)
    assert driver.measure(out, exact).t50 == pytest.approx(response.measure(model, 30.0, 10.0).t50, abs=1e-6)


def test_stiff_sink_pole_is_exact_for_a_ramp():
    sink = function([-584.0, -0.05], [300.0, 0.05], kind="transfer")
    model = SimpleNamespace(poles=np.array([-584.0, -0.05]), residues=np.array([300.0, 0.05]), direct=0.0)
    t = np.array([0.0, 2.0, 2.5, 3.0, 50.0, 300.0])
    v = np.interp(t, [0.0, 2.0, 3.0], [0.0, 0.0, 1.0])
    assert driver.respond(sink, (t, v)).v == pytest.approx(response.ramp(model, t - 2.0, 1.0), abs=1e-12)


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_slow_sink_settles_in_either_order(order):
    arc = driver.load_csm(RESISTOR).arc("res_buf", "A", "Y")
    sinks = {"slow": function([-0.002], [0.002], kind="transfer"), "fast": function([-1.0], [1.0], kind="transfer")}
    result = driver.drive(arc, ramp_input(5.0, 20.0), lumped(17.0), {name: sinks[name] for name in order})
    for name in order:
        assert result.sinks[name].v[-1] == pytest.approx(VDD, abs=3e-4)

    # the lumped pin is one pole at 1/40 ps, and the slow sink adds its own
    pin, slow = 1.0 / (R * 20.0), 0.002
    share = pin * slow / (slow - pin)
    chain = SimpleNamespace(poles=np.array([-pin, -slow]), residues=np.array([share, -share]), direct=0.0)
    assert result.sink_edges["slow"].t50 == pytest.approx(response.measure(chain, 20.0, 5.0).t50, rel=5e-4)


# measurement

def test_measure_by_hand_in_both_directions():
    rising = driver.measure(([0.0, 10.0, 20.0], [0.0, 1.0, 1.0]))
    falling = driver.measure(([0.0, 10.0, 20.0], [1.0, 0.0, 0.0]))
    for edge in (rising, falling):
        assert (edge.t20, edge.t50, edge.t80, edge.slew) == pytest.approx((2.0, 5.0, 8.0, 6.0))
        assert edge.repeated == []
    assert rising.rising and not falling.rising


def test_measure_flags_repeated_crossings_and_keeps_the_first():
    edge = driver.measure(([0.0, 10.0, 14.0, 20.0, 30.0], [0.0, 0.7, 0.4, 1.1, 1.0]))
    assert edge.repeated == [0.5]
    assert edge.t50 == pytest.approx(50 / 7)


@pytest.mark.parametrize("swing, accepted", [(0.9e-3, False), (1.1e-3, True)])
def test_measure_needs_a_swing(swing, accepted):
    waveform = ([0.0, 1.0, 2.0], [0.6, 0.6, 0.6 - swing])
    if accepted:
        assert not driver.measure(waveform).rising
    else:
        with pytest.raises(WeromError, match="less than 0.001 V"):
            driver.measure(waveform)


GARBLED_WAVEFORMS = {
    "equal times": (([0.0, 1.0, 1.0], [0.0, 0.5, 1.0]), "do not rise"),
    "lengths": (([0.0, 1.0, 2.0], [0.0, 1.0]), "as many of each"),
    "one sample": (([0.0], [1.0]), "at least two samples"),
    "nan": (([0.0, 1.0], [0.0, float("nan")]), "not finite"),
    "text": (([0.0, 1.0], ["low", "high"]), "pair of sample lists"),
    "not a pair": ([0.0, 1.0, 2.0], "pair of sample lists"),
}


@pytest.mark.parametrize("case", GARBLED_WAVEFORMS)
def test_garbled_input_waveform_fails(case):
    waveform, message = GARBLED_WAVEFORMS[case]
    arc = driver.load_csm(RESISTOR).arc("res_buf", "A", "Y")
    with pytest.raises(WeromError, match=f"res_buf A->Y: the input waveform.*{message}"):
        driver.drive(arc, waveform, lumped(17.0))


def test_drive_refuses_bad_models():
    arc = driver.load_csm(RESISTOR).arc("res_buf", "A", "Y")
    with pytest.raises(WeromError, match="res_buf A->Y: Yhat: pole 0.01"):
        driver.drive(arc, ramp_input(5.0, 20.0), function([0.01], [1.0], 5.0))
    with pytest.raises(WeromError, match="sink far: kind driving_point"):
        driver.drive(arc, ramp_input(5.0, 20.0), lumped(17.0), {"far": lumped(1.0)})
    with pytest.raises(WeromError, match="not a models.json function with a name"):
        driver.drive(arc, ramp_input(5.0, 20.0), lumped(17.0), [function([-1.0], [1.0], kind="transfer")])


def test_input_that_never_switches_the_pin_fails():
    arc = driver.load_csm(RESISTOR).arc("res_buf", "A", "Y")
    with pytest.raises(WeromError, match="input A: the waveform swings 0 V"):
        driver.drive(arc, ([0.0, 10.0], [0.3, 0.3]), lumped(17.0))


def test_step_limit():
    arc = driver.load_csm(CMOS).arc("inv", "A", "Y")
    steps = driver.drive(arc, ramp_input(5.0, 20.0), lumped(30.0)).steps
    assert driver.drive(arc, ramp_input(5.0, 20.0), lumped(30.0), max_steps=steps).steps == steps
    with pytest.raises(WeromError, match=f"inv A->Y: not settled after {steps - 1} steps"):
        driver.drive(arc, ramp_input(5.0, 20.0), lumped(30.0), max_steps=steps - 1)


def test_drive_stops_once_settled():
    arc = driver.load_csm(RESISTOR).arc("res_buf", "A", "Y")
    result = driver.drive(arc, ramp_input(5.0, 20.0), lumped(17.0))
    assert abs(result.pin.v[-1] - VDD) <= driver.SETTLED * VDD
    assert abs(result.pin.v[-3] - VDD) > driver.SETTLED * VDD


def test_order_8_net_is_fast():
    arc = driver.load_csm(CMOS).arc("inv", "A", "Y")
    yhat, sinks = driver.net_functions(json.loads((CASES / "c0_n1.json").read_text()))
    times = []
    for _ in range(5):
        start = time.perf_counter()
        result = driver.drive(arc, ramp_input(10.0, 50.0), yhat, sinks)
        times.append(time.perf_counter() - start)
    print(f"order-8 net c0_n1, 3 sinks: {min(times) * 1e3:.1f} ms, {result.steps} steps")
    assert min(times) < 0.25
    assert all(delay > 0 for delay in result.wire_delay.values())


# against ngspice

REPO = Path(__file__).resolve().parents[1]
WIRES = REPO / "tests" / "cases" / "wires"
TYP_LIBERTY = REPO / "liberty" / "werom_sg13g2_typ.lib"
needs_kit = pytest.mark.needs("ngspice", "signoff", ngspice.models_file())


def linear_receivers(original, capacitance):
    """netrun's stage deck with every receiver cell swapped for the pin capacitance of the reduced net."""

    def stage_text(chain, placed):
        lines = []
        for line in original(chain, placed).splitlines():
            words = line.split()
            if line.startswith("xr"):
                lines.append(f"c{words[0]} {words[2]} 0 {capacitance:.12g}f")
            elif not re.match(r"co\d", line):
                lines.append(line)
        return "\n".join(lines)

    return stage_text


# The receivers' input charge moves with their own output, which a reduced net cannot hold, so
# the reference takes the same linear pin capacitance as the reduced net to test the driver alone.
# N3 is added to N1 because its 20 fF let the driver's own errors show.
@pytest.mark.ngspice
@needs_kit
@pytest.mark.parametrize("cell, related, pin, side", [("sg13g2_a21oi_1", "A1", "Y", {"A2": 1, "B1": 0}),
                                                      ("sg13g2_buf_8", "A", "X", {})])
def test_stacked_and_two_stage_drivers_on_n1_and_n3_against_ngspice(tmp_path, monkeypatch, cell, related, pin, side):
    monkeypatch.chdir(REPO)
    out = tmp_path / "build"
    assert cli.main(["csm", "--cells", cell, "--out", str(out), "--jobs", "3"]) == 0
    arc = driver.load_csm(out / "lib" / "typ" / "werom_sg13g2_typ.csm.json").arc(cell, related, pin, side)
    thresholds, _ = kit.read_liberty(find_corner("typ"), [])

    misses, original = [], netrun.stage_text
    for name in ("N1", "N3"):
        spef = WIRES / f"{name}.spef"
        assert cli.main(["reduce", str(spef), "--liberty", str(TYP_LIBERTY), "--jobs", "1", "--out", str(tmp_path / name)]) == 0
        net, = json.loads((tmp_path / name / "models.json").read_text())["nets"]
        yhat, sinks = driver.net_functions(net)
        capacitance, = {receiver["capacitance_fF"] for receiver in net["receivers"]}
        monkeypatch.setattr(netrun, "stage_text", linear_receivers(original, capacitance))
        for slew in (50.0, 400.0):
            reference = netrun.run_net(cell, spef, name, slew=slew, related=related, side=side, out=str(out), root=tmp_path / "runs")
            for measured in reference.values():
                points = netrun.ramp(slew, measured.input_edge, arc.vdd, thresholds)
                found = driver.drive(arc, ([t for t, _ in points], [v for _, v in points]), yhat, sinks)
                figures = [("cell delay", found.cell_delay, measured.cell_delay, 0.05 * abs(measured.cell_delay)),
                           ("pin slew", found.pin_edge.slew, measured.pin.slew, 0.05 * measured.pin.slew)]
                for sink in sinks:
                    figures += [(f"{sink} wire delay", found.wire_delay[sink], measured.delays[sink], grid.bound(measured.delays[sink])),
                                (f"{sink} sink slew", found.sink_edges[sink].slew, measured.slews[sink], grid.bound(measured.slews[sink]))]
                misses += [f"{name} {slew:g} ps {measured.edge} {figure}: {ours:.2f} ps against {theirs:.2f} ps"
                           for figure, ours, theirs, bound in figures if abs(ours - theirs) > bound]
    assert not misses

import math
import subprocess
from pathlib import Path

import pytest

from werom.characterise import cells, decks, kit, runner
from werom.characterise.cells import ArcSpec, CellSpec
from werom.characterise.corners import corner
from werom.characterise.liberty import Thresholds
from werom.checks import power
from werom.errors import SimulationError
from werom.tools import ngspice

CASES = Path(__file__).parent / "cases"
IDEAL = CellSpec("werom_ideal_inv", ("A",), ("Y",), {"Y": "!A"}, ("not (Y, A);",), (ArcSpec("A", "Y", "negative_unate"),))

GOOD_LOG = """
No. of Data Rows : 210
delay_0             =  1.512498e-11 targ=  4.062498e-11 trig=  2.550000e-11
transition_0        =  6.494432e-12 targ=  4.357785e-11 trig=  3.708342e-11
leakage_1 = 2.161301e-10
"""


# log checks

def test_values_of_a_good_log():
    found = ngspice.parse_values(GOOD_LOG, ["delay_0", "transition_0", "leakage_1"], "run.log")
    assert found == {"delay_0": 1.512498e-11, "transition_0": 6.494432e-12, "leakage_1": 2.161301e-10}
    ngspice.check_log(GOOD_LOG, 0, "run.log")


def test_failed_run_raises():
    with pytest.raises(SimulationError, match="exited with code 1"):
        ngspice.check_log(GOOD_LOG, 1, "run.log")
    with pytest.raises(SimulationError, match="Timestep too small"):
        ngspice.check_log(GOOD_LOG + "doAnalyses: TRAN:  Timestep too small; time = 1e-10\n", 0, "run.log")


def test_failed_measure_raises():
    log = GOOD_LOG + " meas tran delay_1 trig v(a) val=0.6 rise=1 targ v(y) val=0.6 fall=1 failed!\n"
    with pytest.raises(SimulationError, match="measure failed \\(delay_1\\)"):
        ngspice.check_log(log, 0, "run.log")
    with pytest.raises(SimulationError, match="out of interval"):
        ngspice.check_log(GOOD_LOG + "Error: measure  delay_1  trig(TARG) : out of interval\n", 0, "run.log")


def test_garbled_log_raises():
    with pytest.raises(SimulationError, match="printed delay_0 as"):
        ngspice.parse_values(GOOD_LOG.replace("1.512498e-11", "1.51x2498e-11"), ["delay_0"], "run.log")
    with pytest.raises(SimulationError, match="delay_0 = nan"):
        ngspice.parse_values(GOOD_LOG.replace("1.512498e-11", "nan"), ["delay_0"], "run.log")
    with pytest.raises(SimulationError, match="no value for delay_1"):
        ngspice.parse_values(GOOD_LOG, ["delay_0", "delay_1"], "run.log")
    with pytest.raises(SimulationError, match="twice"):
        ngspice.parse_values(GOOD_LOG + "delay_0 = 2e-11\n", ["delay_0"], "run.log")


def test_missing_ngspice_raises(tmp_path, monkeypatch):
    monkeypatch.setattr(ngspice, "EXECUTABLE", "werom-no-such-ngspice")
    monkeypatch.setattr(ngspice, "worker_folder", lambda root: Path(root))
    with pytest.raises(SimulationError, match="not on PATH"):
        ngspice.run("* empty\n.end\n", tmp_path, "empty", ["x"])


# decks against hand calculations

needs_ngspice = pytest.mark.needs("ngspice", ngspice.models_file())


def ideal_setup():
    return decks.Setup(IDEAL, corner("typ"), CASES / "ideal_inv.spice", ["Y", "A", "VDD", "VSS"], Thresholds())


@pytest.mark.ngspice
@needs_ngspice
def test_capacitance_deck_gives_an_ideal_capacitor(tmp_path):
    rise, fall = decks.pin_capacitance(ideal_setup(), "A", 20.0, 1.0, 200.0, tmp_path, "capacitance")
    assert rise == pytest.approx(10.0, rel=0.005)
    assert fall == pytest.approx(10.0, rel=0.005)


@pytest.mark.ngspice
@needs_ngspice
def test_cell_rise_is_the_output_rising_as_the_input_falls(tmp_path):
    # An RC output (10 kOhm, 10 fF) after a straight ramp of length T, from the
    # input's 50% point at T/2: v/vdd = 1 - (tau/T)(exp(T/tau) - 1) exp(-t/tau).
    tau, slew = 100.0, 20.0
    length = slew / 0.6

    def crossing(share):
        return tau * math.log(tau / length * (math.exp(length / tau) - 1) / (1 - share))

    (delay, transition), = decks.arc_times(ideal_setup(), IDEAL.arcs[0], "rise", [(slew, 10.0)], lambda slew, load: 1000.0, tmp_path, "rise")
    assert delay == pytest.approx(crossing(0.5) - length / 2, rel=0.005)
    assert transition == pytest.approx(crossing(0.8) - crossing(0.2), rel=0.005)


# production options against a converged run

REPO = Path(__file__).resolve().parents[1]
INV_4 = "sg13g2_inv_4"
HEAVY_SLEW = 1263.0
CONVERGED_OPTIONS = "klu method=gear reltol=1e-6 chgtol=1e-16 abstol=1e-12"


def inv_4_setup(folder):
    return extracted_setup(folder, INV_4, "typ")


def timing_window(setup, kit_cell, root):
    """The window after the ramp that characterisation gives the rise tables."""
    family, = runner.families(setup.cell)
    job = runner.Job(INV_4, "typ", str(setup.netlist), tuple(setup.ports), setup.thresholds, str(root))
    index_1, index_2 = runner.indices_of(setup.cell, family, kit_cell, setup.corner)
    settling, _ = runner.calibrate(job, family, "rise", index_1, index_2)
    return settling.window(runner.TIMING_WINDOW)


@pytest.mark.ngspice
@pytest.mark.needs("ngspice", "signoff", ngspice.models_file(), kit.liberty_path(corner("typ")))
@pytest.mark.parametrize("load", [
    1200.0,
    pytest.param(432.0, marks=pytest.mark.xfail(strict=True, reason="rise_transition is 0.26% above the converged run at 432 fF")),
])
def test_production_options_against_a_converged_run(tmp_path, monkeypatch, load):
    setup, kit_cell = inv_4_setup(tmp_path)
    window = timing_window(setup, kit_cell, tmp_path)
    arc = setup.cell.arcs[0]
    point = [(HEAVY_SLEW, load)]
    found, = decks.arc_times(setup, arc, "rise", point, window, tmp_path, "production")

    # the largest step is the window's stop time over STEPS, so STEPS is set to give a thousandth of the ramp
    ramp = setup.ramp(HEAVY_SLEW, "rise")
    stop = decks.LEAD_PS + ramp + window(HEAVY_SLEW, load)
    monkeypatch.setattr(decks, "OPTIONS", CONVERGED_OPTIONS)
    monkeypatch.setattr(decks, "STEPS", stop / (ramp / 1000))
    converged, = decks.arc_times(setup, arc, "rise", point, window, tmp_path, "converged")

    assert found == pytest.approx(converged, rel=0.002)


def extracted_setup(folder, name, corner_name):
    """(Setup, the kit's Liberty cell) of a cell extracted by signoff into folder."""
    subprocess.run(["signoff", "extract", "signoff/drivers.toml", name, "--to", str(folder)],
                   cwd=REPO, check=True, capture_output=True, text=True)
    netlist = folder / f"{name}.spice"
    found = corner(corner_name)
    thresholds, kit_cells = kit.read_liberty(found, [name])
    return decks.Setup(cells.cell(name), found, netlist, kit.netlist_ports(netlist, name), thresholds), kit_cells[name]


# energy against a longer window

SETTLED = 0.01
LONGER_PS = 20000.0


@pytest.mark.ngspice
@pytest.mark.needs("ngspice", "signoff", ngspice.models_file(), kit.liberty_path(corner("slow")))
@pytest.mark.parametrize("name, related, edge, slew, load", [
    ("sg13g2_inv_4", "A", "rise", 1719.0, 74.2),
    pytest.param("sg13g2_a21oi_1", "A1", "fall", 236.0, 7.62, marks=pytest.mark.xfail(
        strict=True, reason="the floating stack node drains for nanoseconds: 2.78 fJ with 500 ps, 3.18 fJ with 50 ns")),
])
def test_energy_has_settled_within_the_production_window(tmp_path, name, related, edge, slew, load):
    setup, kit_cell = extracted_setup(tmp_path, name, "slow")
    spec = setup.cell
    family, = [family for family in runner.families(spec) if family.related == related]
    job = runner.Job(name, "slow", str(setup.netlist), tuple(setup.ports), setup.thresholds, str(tmp_path))
    index_1, index_2 = runner.indices_of(spec, family, kit_cell, setup.corner)
    settling, _ = runner.calibrate(job, family, edge, index_1, index_2)
    window = settling.window(runner.ENERGY_WINDOW)

    production, = decks.arc_energies_states(setup, list(family.states), edge, [(slew, load)], window, tmp_path, "production")
    longer, = decks.arc_energies_states(setup, list(family.states), edge, [(slew, load)],
                                        lambda slew, load: window(slew, load) + LONGER_PS, tmp_path, "longer")
    assert production[0] == pytest.approx(longer[0], rel=SETTLED)


# energy at heavy loads against check power's deck

SECOND_DECK = 0.005
SECOND_STEPS = 10000
HEAVY_WINDOW_PS = 60000.0


@pytest.mark.ngspice
@pytest.mark.needs("ngspice", "signoff", ngspice.models_file(), kit.liberty_path(corner("typ")))
@pytest.mark.parametrize("name, label, edge, slew, load", [
    ("sg13g2_inv_4", "A->Y", "fall", 18.6, 1200.0),
    ("sg13g2_inv_4", "A->Y", "rise", 1263.0, 1200.0),
    ("sg13g2_a21oi_1", "B1->Y when !A1&!A2", "rise", 796.0, 525.0),
])
def test_energy_at_heavy_loads_against_a_second_deck(tmp_path, monkeypatch, name, label, edge, slew, load):
    """Characterisation's energy deck against check power's, which runs one pulse with the trapezoidal
    rule at reltol 1e-6 and subtracts the load's CV^2 / 2 as written, not as measured. At 1200 fF
    its own 1000 steps are 0.5% to 0.7% off, and 10000 agree with 20000 within 0.01%."""
    setup, _ = extracted_setup(tmp_path, name, "typ")
    spec = setup.cell
    state, = {state for arc in spec.arcs for state in arc.states(spec) if state.label == label}

    production, = decks.arc_energies_states(setup, [state], edge, [(slew, load)], lambda slew, load: HEAVY_WINDOW_PS,
                                            tmp_path, "production")
    monkeypatch.setattr(power, "STEPS", SECOND_STEPS)
    second = power.simulate_energy(setup, state, slew, load, (HEAVY_WINDOW_PS, HEAVY_WINDOW_PS), tmp_path, "second")
    assert production[0] == pytest.approx(second[edge], rel=SECOND_DECK)

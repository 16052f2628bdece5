import math
from pathlib import Path

import pytest

from werom.characterise import decks
from werom.characterise.cells import ArcSpec, CellSpec
from werom.characterise.corners import corner
from werom.characterise.liberty import Thresholds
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

"""werom study-opensta: the OpenSTA report reader, the waveform measurement and the flags."""

import numpy as np
import pytest

from werom.characterise.liberty import Thresholds
from werom.errors import SimulationError
from werom.study import opensta

OUR_CELLS = {"sg13g2_inv_4", "sg13g2_buf_8"}

# from an OpenSTA 3.1.0 run of the study, c4_n2 at 96.6 ps with arnoldi
LOG = """\
Warning 1110: cell werom_sg13g2_typ/sg13g2_inv_4 port VDD not found in cell sg13g2_stdcell_typ_1p20V_25C/sg13g2_inv_4.
Warning 1110: cell werom_sg13g2_typ/sg13g2_inv_4 port VSS not found in cell sg13g2_stdcell_typ_1p20V_25C/sg13g2_inv_4.
 time 1ps
 capacitance 1fF
 resistance 1kohm
 voltage 1v
 current 1uA
 power 1pW
 distance 1um
stage c4_n2 c4_aoi sg13g2_a21oi_1 sg13g2_stdcell_typ_1p20V_25C
c4_aoi/B1 ^ 96.6000:96.6000 v 96.6000:96.6000
c4_aoi/Y ^ 346.0980:477.3639 v 186.0479:326.7936
Net c4_n2
 Pin capacitance: 2.6814-3.4565
 Wire capacitance: 51.0086-51.0086
 Total capacitance: 53.6900-54.4651
 Number of drivers: 1
 Number of loads: 1
 Number of pins: 2

Driver pins
 c4_aoi/Y output (sg13g2_a21oi_1)

Load pins
 c4_nand/C input (sg13g2_nand3_1) 2.6814-3.4565

c4_aoi/Y -> c4_nand/C wire
  ^ -> ^ 11.9391:12.3258
  v -> v 12.0074:12.3549
c4_nand/C ^ 346.4843:477.6544 v 186.8856:327.2399
"""


def test_report_is_read():
    report = opensta.parse_report(LOG, "study.log", OUR_CELLS)
    assert report.units["time"] == "ps" and report.units["capacitance"] == "fF"
    assert len(report.warnings) == 2
    stage = report.stages["c4_n2"]
    assert (stage.instance, stage.cell, stage.library) == ("c4_aoi", "sg13g2_a21oi_1", "sg13g2_stdcell_typ_1p20V_25C")
    assert stage.slews["c4_aoi/Y"]["fall"] == (186.0479, 326.7936)
    assert stage.loads == {"c4_nand/C": (2.6814, 3.4565)}
    assert stage.wires[("c4_aoi/Y", "c4_nand/C")] == {"rise": (11.9391, 12.3258), "fall": (12.0074, 12.3549)}
    assert stage.slews["c4_nand/C"]["rise"] == (346.4843, 477.6544)


@pytest.mark.parametrize("old, new", [
    ("  v -> v 12.0074:12.3549", "  v -> v 12.0074:12.35x9"),
    ("  v -> v 12.0074:12.3549", "  v -> ^ 12.0074:12.3549"),
    (" Number of loads: 1", " Number of loads: 2"),
    (" time 1ps", " time 1ns"),
    ("c4_nand/C ^ 346.4843", "c4_xor/A ^ 346.4843"),
])
def test_garbled_report_fails(old, new):
    with pytest.raises(SimulationError, match="study.log"):
        opensta.parse_report(LOG.replace(old, new), "study.log", OUR_CELLS)


def test_garbled_line_is_named():
    with pytest.raises(SimulationError, match=r"study.log:29: cannot read '  v -> v 12.0074:12.35x9'"):
        opensta.parse_report(LOG.replace("12.0074:12.3549", "12.0074:12.35x9"), "study.log", OUR_CELLS)


def test_cut_report_fails():
    with pytest.raises(SimulationError, match="ends where"):
        opensta.parse_report(LOG[:LOG.index("  v -> v")], "study.log", OUR_CELLS)


@pytest.mark.parametrize("line", [
    "Warning 1110: cell werom_sg13g2_typ/sg13g2_nand3_1 port VDD not found in cell sg13g2_stdcell_typ_1p20V_25C/sg13g2_nand3_1.",
    "Warning 1110: cell werom_sg13g2_typ/sg13g2_inv_4 port A not found in cell sg13g2_stdcell_typ_1p20V_25C/sg13g2_inv_4.",
    "Warning 1554: c4_n2 has no parasitics.",
])
def test_other_warnings_fail(line):
    with pytest.raises(SimulationError, match="OpenSTA says"):
        opensta.parse_report(line + "\n" + LOG, "study.log", OUR_CELLS)


def ramp(start, stop, low, high, end=1000.0, step=0.5):
    """A straight edge from low at start to high at stop, flat outside, sampled every step ps."""
    times = np.arange(0.0, end + step, step)
    return times, np.interp(times, [start, stop], [low, high])


def test_rising_edge_is_measured():
    times, volts = ramp(100.0, 200.0, 0.0, 1.2)
    at, slew = opensta.edge_times(times, volts, 1.2, "rise", Thresholds(), "rise")
    assert at == pytest.approx(150.0)
    assert slew == pytest.approx(60.0)


def test_falling_edge_is_measured():
    times, volts = ramp(300.0, 700.0, 1.2, 0.0)
    at, slew = opensta.edge_times(times, volts, 1.2, "fall", Thresholds(), "fall")
    assert at == pytest.approx(500.0)
    assert slew == pytest.approx(240.0)


def test_thresholds_follow_the_liberty():
    times, volts = ramp(100.0, 200.0, 0.0, 1.2)
    at, slew = opensta.edge_times(times, volts, 1.2, "rise", Thresholds(output_rise=40.0, lower_rise=10.0, upper_rise=90.0),
                                  "rise")
    assert (at, slew) == pytest.approx((140.0, 80.0))


def test_repeated_crossing_fails():
    times = np.arange(0.0, 400.5, 0.5)
    volts = np.interp(times, [100.0, 150.0, 200.0, 300.0], [0.0, 0.7, 0.5, 1.2])
    with pytest.raises(SimulationError, match="crosses 0.6 V 3 times"):
        opensta.edge_times(times, volts, 1.2, "rise", Thresholds(), "sink")


def test_edge_that_never_arrives_fails():
    times, volts = ramp(100.0, 200.0, 0.0, 0.8)
    with pytest.raises(SimulationError, match="crosses 0.96 V 0 times"):
        opensta.edge_times(times, volts, 1.2, "rise", Thresholds(), "sink")


@pytest.mark.parametrize("delay, flagged", [(-1e-4, True), (0.0, False), (1e-4, False)])
def test_negative_wire_delay_is_flagged(delay, flagged):
    assert ("negative wire delay" in opensta.impossible(delay, 50.0, 40.0)) is flagged


@pytest.mark.parametrize("sink_slew, flagged", [(39.9999, True), (40.0, False), (40.0001, False)])
def test_sink_slew_below_the_driver_is_flagged(sink_slew, flagged):
    assert ("sink slew below the driver pin's" in opensta.impossible(10.0, sink_slew, 40.0)) is flagged


def stage(net, instance, input_pin, sinks):
    return opensta.Stage(net, instance, "sg13g2_buf_8", input_pin, "X", (), f"{instance}:X", tuple(sinks),
                         tuple("sg13g2_buf_8/A" for _ in sinks))


def test_a_driver_input_on_another_sample_net_gets_its_own_run():
    first = stage("n1", "u1", "A", ["u2:A", "u3:A"])
    second = stage("n2", "u2", "A", ["u4:A"])
    third = stage("n3", "u5", "A", ["u6:A"])
    assert opensta.groups([first, second, third]) == [[first, third], [second]]

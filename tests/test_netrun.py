import importlib.util
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from werom import netrun
from werom.characterise import kit, liberty
from werom.characterise.corners import corner
from werom.characterise.liberty import Thresholds
from werom.errors import SimulationError, WeromError
from werom.spef import read_spef
from werom.tools import ngspice

REPO = Path(__file__).resolve().parents[1]
WIRES = Path(__file__).parent / "cases" / "wires"
TYP = corner("typ")

PORTS = {
    "sg13g2_inv_4": "Y A VDD VSS",
    "sg13g2_buf_8": "X A VDD VSS",
    "sg13g2_nand3_1": "Y A B C VDD VSS",
    "sg13g2_a21oi_1": "Y A1 A2 B1 VDD VSS",
}

MIXED = """\
*SPEF "ieee 1481-1999"
*DESIGN "mixed"
*DATE "none"
*VENDOR "werom"
*PROGRAM "test_netrun.py"
*VERSION "1.0"
*DESIGN_FLOW "NETLIST_TYPE_VERILOG"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 PS
*C_UNIT 1 FF
*R_UNIT 1 OHM
*L_UNIT 1 NH

*D_NET m 10.5

*CONN
*I u0:Y O *D sg13g2_nand3_1
*I u1:A1 I *D sg13g2_a21oi_1
*I u2:B I *D sg13g2_nand3_1
*I u3:A I

*CAP
1 u0:Y 1
2 m:1 2
3 u1:A1 1.5
4 u2:B 1.5
5 u3:A 1.5
6 m:1 other:4 3

*RES
1 u0:Y m:1 10
2 m:1 u1:A1 20
3 m:1 u2:B 30
4 m:1 u3:A 40

*END
"""


@pytest.fixture
def stub_cells(tmp_path):
    """Subcircuits with the kit's ports and nothing inside, so that decks can be written without the kit."""
    folder = tmp_path / "extracted"
    folder.mkdir()
    for cell, ports in PORTS.items():
        (folder / f"{cell}.spice").write_text(f".subckt {cell} {ports}\n.ends {cell}\n")
    return tmp_path


def deck_of(chain, edge="fall", slew=50.0):
    points = netrun.ramp(slew, edge, TYP.vdd, Thresholds())
    return netrun.deck(chain, TYP, points, edge, 500.0, 1.0, "run.data")


# decks

def test_deck_holds_the_driver_every_element_and_the_receivers(stub_cells):
    chain = netrun.prepare([netrun.Stage("sg13g2_inv_4", WIRES / "N1.spef", "N1")], stub_cells)
    text = deck_of(chain)
    lines = text.splitlines()
    names = chain.stages[0].nodes
    net = read_spef(WIRES / "N1.spef").net("N1")

    assert lines[0] == "* werom net run: N1 by sg13g2_inv_4, input fall, typ"
    assert f".lib {ngspice.models_file()} mos_tt" in lines
    assert ".temp 25" in lines and "vvdd vdd 0 1.2" in lines
    assert f".include {stub_cells / 'extracted' / 'sg13g2_inv_4.spice'}" in lines
    assert "+ 0 1.2 1e-11 1.2 9.33333333333e-11 0" in lines
    assert "xd1 n1_0 in vdd vss sg13g2_inv_4" in lines
    assert names["drv:Z"] == "n1_0"

    resistors = [line.split()[1:] for line in lines if line.startswith("r1_")]
    assert sorted(resistors) == sorted([names[element.node1], names[element.node2], f"{element.value * 1e3:.12g}"]
                                       for element in net.resistors)
    capacitors = [line.split()[1:] for line in lines if line.startswith("c1_")]
    assert sorted(capacitors) == sorted([names[element.node1], "0", f"{element.value:.12g}f"] for element in net.capacitors)
    assert len(resistors) == 120 and len(capacitors) == 121

    for number, sink in enumerate(["r1:A", "r2:A", "r3:A"], 1):
        assert f"xr1_{number} o1_{number} {names[sink]} vdd vss sg13g2_inv_4" in lines
        assert f"co1_{number} o1_{number} 0 5f" in lines
    saves = next(line for line in lines if line.startswith("save "))
    assert saves.split()[1:] == ["v(in)", "v(n1_0)"] + [f"v({names[sink]})" for sink in ("r1:A", "r2:A", "r3:A")]


def test_deck_ties_side_inputs_and_grounds_coupling(stub_cells):
    path = stub_cells / "mixed.spef"
    path.write_text(MIXED)
    chain = netrun.prepare([netrun.Stage("sg13g2_nand3_1", path, "m", related="B", side={"A": 1, "C": 1})], stub_cells)
    lines = deck_of(chain, "rise").splitlines()
    names = chain.stages[0].nodes

    assert "* stage 1: sg13g2_nand3_1 B to Y with A=1, C=1, net m" in lines
    assert "xd1 n1_0 vdd in vdd vdd vss sg13g2_nand3_1" in lines
    assert f"xr1_1 o1_1 {names['u1:A1']} vdd vss vdd vss sg13g2_a21oi_1" in lines
    assert f"xr1_2 o1_2 vdd {names['u2:B']} vdd vdd vss sg13g2_nand3_1" in lines
    assert f"xr1_3 o1_3 {names['u3:A']} vdd vss sg13g2_inv_4" in lines
    assert f"c1_6 {names['m:1']} 0 3f" in lines


def test_a_chain_feeds_the_second_driver_from_the_first_net(stub_cells):
    chain = netrun.prepare([netrun.Stage("sg13g2_inv_4", WIRES / "N3.spef", "N3"),
                            netrun.Stage("sg13g2_buf_8", WIRES / "N1.spef", "N1")], stub_cells)
    lines = deck_of(chain).splitlines()
    first, second = chain.stages

    assert second.input == first.nodes["r1:A"]
    assert f"xd2 n2_0 {first.nodes['r1:A']} vdd vss sg13g2_buf_8" in lines
    assert "* sink r1:A is the related pin of stage 2" in lines
    assert not any(line.startswith("xr1_") for line in lines)
    assert sum(line.startswith("xr2_") for line in lines) == 3
    assert chain.edges("fall") == [("fall", "rise"), ("rise", "rise")]
    assert chain.edges("rise") == [("rise", "fall"), ("fall", "fall")]


@pytest.mark.parametrize("stages, message", [
    ([netrun.Stage("sg13g2_nand3_1", "mixed", "m", related="B", side={"A": 0, "C": 1})], "does not switch Y"),
    ([netrun.Stage("sg13g2_nand3_1", "mixed", "m", side={"A": 1, "C": 1})], "related pin of sg13g2_nand3_1 is one of A, B, C"),
    ([netrun.Stage("sg13g2_inv_4", "mixed", "m")], "driven by sg13g2_nand3_1, not sg13g2_inv_4"),
    ([netrun.Stage("sg13g2_inv_4", "N3", "N3", into="r1:A")], "is the first stage"),
    ([netrun.Stage("sg13g2_inv_4", "N3", "N3"), netrun.Stage("sg13g2_inv_4", "N1", "N1", into="r9:A")], "r9:A is not a sink of N3"),
    ([netrun.Stage("sg13g2_inv_4", "N1", "N1"), netrun.Stage("sg13g2_inv_4", "N3", "N3")], "sink of N1 that feeds sg13g2_inv_4 is one of"),
])
def test_a_stage_that_cannot_be_placed_is_refused(stub_cells, stages, message):
    (stub_cells / "mixed.spef").write_text(MIXED)
    for stage in stages:
        stage.spef = stub_cells / "mixed.spef" if stage.spef == "mixed" else WIRES / f"{stage.spef}.spef"
    with pytest.raises(WeromError, match=message):
        netrun.prepare(stages, stub_cells)


# measurement

def test_each_level_takes_its_first_crossing():
    times = np.array([0.0, 10.0, 20.0, 30.0, 40.0, 50.0])
    values = np.array([0.0, 0.7, 0.5, 1.0, 0.9, 1.2])
    found = netrun.point(times, values, "rise", netrun.levels(Thresholds(), 1.2, "rise", "output"), 1.0, "sink")
    assert found.t50 == pytest.approx(600 / 70)
    assert found.slew == pytest.approx(20 + 10 * 0.46 / 0.5 - 240 / 70)


def test_slew_levels_come_from_the_thresholds():
    times = np.array([0.0, 100.0])
    thresholds = Thresholds(lower_fall=10.0, upper_fall=90.0, derate=0.5)
    found = netrun.point(times, np.array([1.2, 0.0]), "fall", netrun.levels(thresholds, 1.2, "fall", "output"), 0.5, "pin")
    assert found.t50 == pytest.approx(50.0)
    assert found.slew == pytest.approx(160.0)


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_a_node_must_start_short_of_its_slew_levels(edge):
    volts = netrun.levels(Thresholds(), 1.2, edge, "output")
    start, end = (volts[1], 1.2) if edge == "rise" else (volts[2], 0.0)
    times = np.array([0.0, 100.0])
    step = 1e-9 if edge == "rise" else -1e-9
    assert netrun.point(times, np.array([start - step, end]), edge, volts, 1.0, "sink").t50 > 0
    with pytest.raises(SimulationError, match=f"sink starts at {start:.4g} V, beyond its slew levels, so it cannot {edge}"):
        netrun.point(times, np.array([start, end]), edge, volts, 1.0, "sink")


def test_a_node_short_of_a_level_is_unfinished():
    volts = netrun.levels(Thresholds(), 1.2, "rise", "output")
    with pytest.raises(netrun.Unfinished, match="sink"):
        netrun.point(np.array([0.0, 100.0]), np.array([0.0, 0.95]), "rise", volts, 1.0, "sink")


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_a_waveform_must_swing_nearly_rail_to_rail(edge):
    def waveform(swing):
        first, last = (0.0, swing) if edge == "rise" else (swing, 0.0)
        return [(0.0, first), (20.0, first), (50.0, last)]

    assert netrun.waveform_edge(waveform(netrun.FULL_SWING * 1.2), 1.2) == edge
    with pytest.raises(WeromError, match="must run from one rail to the other"):
        netrun.waveform_edge(waveform(netrun.FULL_SWING * 1.2 - 1e-3), 1.2)


@pytest.mark.parametrize("points, message", [
    ([(0.0, 0.0)], "at least two points"),
    ([(0.0, 0.0), (10.0, 1.2), (10.0, 1.2)], "must rise"),
    ([(-1.0, 0.0), (10.0, 1.2)], "from 0 ps on"),
    ([(0.0, 0.0), (10.0, float("nan"))], "finite"),
])
def test_a_waveform_that_cannot_be_run_is_refused(points, message):
    with pytest.raises(WeromError, match=message):
        netrun.waveform_edge(points, 1.2)


def test_a_slew_or_a_waveform_but_not_both(stub_cells):
    with pytest.raises(WeromError, match="not both or neither"):
        netrun.run_net("sg13g2_inv_4", WIRES / "N3.spef", "N3", out=stub_cells)
    with pytest.raises(WeromError, match="not both or neither"):
        netrun.run_net("sg13g2_inv_4", WIRES / "N3.spef", "N3", slew=50.0, waveform=[(0, 0), (10, 1.2)], out=stub_cells)


# runs with a stand-in for ngspice

FAKE_NGSPICE = """#!{python}
import re, sys
mode, delay = "{mode}", {delay}
text = open(sys.argv[-1]).read()
if mode == "fail":
    print("doAnalyses: TRAN:  Timestep too small; time = 1e-10")
    sys.exit(1)
vdd = float(re.search(r"^vvdd vdd 0 (\\S+)", text, re.M)[1])
source = re.search(r"^vin in 0 pwl\\(\\n(.*?)\\n\\+ \\)", text, re.M | re.S)[1]
numbers = [float(word) for word in source.replace("+", " ").split()]
pwl = list(zip(numbers[0::2], numbers[1::2]))
stop = float(re.search(r"^tran \\S+ (\\S+)", text, re.M)[1])
words = re.search(r"^wrdata (.*)$", text, re.M)[1].split()
data, saves = words[0], words[1:]

def source_at(t):
    if t <= pwl[0][0]:
        return pwl[0][1]
    for (t0, v0), (t1, v1) in zip(pwl, pwl[1:]):
        if t <= t1:
            return v0 + (v1 - v0) * (t - t0) / (t1 - t0)
    return pwl[-1][1]

def value(name, t):
    if name == "v(in)":
        return source_at(t)
    if mode == "never":
        return vdd - source_at(0)
    if mode == "swapped":
        return source_at(t - delay)
    return vdd - source_at(t - delay)

times = [stop * k / 2000 for k in range(2001)]
rows = ["time " + " ".join(saves)] + [" ".join([repr(t)] + [repr(value(name, t)) for name in saves]) for t in times]
if mode == "garbled":
    fields = rows[7].split()
    rows[7] = " ".join(fields[:1] + ["1.2.3"] + fields[2:])
if mode == "truncated":
    rows = rows[:1000]
open(data, "w").write("\\n".join(rows) + "\\n")
print("ngspice-45 done")
"""


def fake_ngspice(tmp_path, monkeypatch, mode, delay=20.0):
    script = tmp_path / "fake-ngspice"
    script.write_text(FAKE_NGSPICE.format(python=sys.executable, mode=mode, delay=delay * 1e-12))
    script.chmod(0o755)
    monkeypatch.setattr(ngspice, "EXECUTABLE", str(script))
    without_kit(monkeypatch)


def without_kit(monkeypatch):
    def folder(root):
        Path(root).mkdir(parents=True, exist_ok=True)
        return Path(root)
    monkeypatch.setattr(ngspice, "worker_folder", folder)
    monkeypatch.setattr(kit, "read_liberty", lambda corner, names: (Thresholds(), {}))


def stub_run(stub_cells, **settings):
    return netrun.run_net("sg13g2_inv_4", WIRES / "N3.spef", "N3", out=stub_cells, root=stub_cells / "runs", **settings)


def test_a_stand_in_run_gives_its_delays(stub_cells, monkeypatch):
    fake_ngspice(stub_cells, monkeypatch, "good")
    found = stub_run(stub_cells, slew=50.0)
    assert list(found) == ["rise", "fall"]
    rise = found["rise"]
    assert (rise.edge, rise.input_edge, rise.runs) == ("rise", "fall", 1)
    assert rise.cell_delay == pytest.approx(20.0, abs=0.01)
    assert rise.delays == {"r1:A": pytest.approx(0.0, abs=1e-9)}
    assert rise.input.slew == pytest.approx(50.0, abs=0.01)
    assert rise.slews["r1:A"] == pytest.approx(50.0, abs=0.01)
    assert rise.deck.name == "N3-sg13g2_inv_4.50ps.fall.typ.sp"


def test_a_waveform_run_takes_its_edge_from_the_waveform(stub_cells, monkeypatch):
    fake_ngspice(stub_cells, monkeypatch, "good")
    found = stub_run(stub_cells, waveform=[(0.0, 0.0), (30.0, 0.0), (130.0, 1.2)])
    assert list(found) == ["fall"]
    assert found["fall"].input.t50 == pytest.approx(80.0, abs=0.01)
    assert found["fall"].pin.t50 == pytest.approx(100.0, abs=0.01)


def test_the_window_grows_until_the_last_try(stub_cells, monkeypatch):
    # The windows of N3 at 50 ps end at 193, 493 and 1693 ps, and an output 1000 ps behind
    # the input reaches 80% at 1077 ps.
    fake_ngspice(stub_cells, monkeypatch, "late", delay=1000.0)
    found = stub_run(stub_cells, slew=50.0)
    assert found["rise"].runs == 3
    assert found["rise"].cell_delay == pytest.approx(1000.0, abs=0.1)
    assert found["rise"].deck.name == "N3-sg13g2_inv_4.50ps.fall.typ.2.sp"


@pytest.mark.parametrize("mode, message", [
    ("missing", "ngspice is not on PATH"),
    ("fail", "Timestep too small"),
    ("garbled", "cannot read a number"),
    ("truncated", "not at the stop time"),
    ("swapped", "driver pin drv:Z starts at 0 V, beyond its slew levels, so it cannot fall"),
    ("never", "driver pin drv:Z, sink r1:A did not cross every level in 1693.33 ps, after 3 runs"),
])
def test_a_run_that_cannot_be_measured_fails(stub_cells, monkeypatch, mode, message):
    if mode == "missing":
        monkeypatch.setattr(ngspice, "EXECUTABLE", "werom-no-such-ngspice")
        without_kit(monkeypatch)
    else:
        fake_ngspice(stub_cells, monkeypatch, mode)
    with pytest.raises(SimulationError, match=message):
        stub_run(stub_cells, slew=50.0)


# against ngspice

needs_kit = pytest.mark.needs("ngspice", "signoff", ngspice.models_file(), kit.liberty_path(TYP))


@pytest.fixture(scope="module")
def extracted(tmp_path_factory):
    out = tmp_path_factory.mktemp("netrun")
    subprocess.run(["signoff", "extract", "signoff/drivers.toml", "sg13g2_inv_4", "sg13g2_buf_8", "--to", str(out / "extracted")],
                   cwd=REPO, check=True, capture_output=True, text=True)
    return out


@pytest.fixture(scope="module")
def stub_at_50ps(extracted):
    return netrun.run_net("sg13g2_inv_4", WIRES / "N3.spef", "N3", slew=50.0, out=extracted, root=extracted / "runs")


@pytest.mark.ngspice
@needs_kit
def test_stub_with_inv_4_against_hand_figures(stub_at_50ps):
    # 20 ohm and 8 fF delay the sink by less than a picosecond, and the pin sees the lumped
    # 8 fF and the receiver's pin capacitance in our Liberty.
    ours = liberty.read(REPO / "liberty" / "werom_sg13g2_typ.lib").cell("sg13g2_inv_4")
    load = 8.0 + ours.pin("A").capacitance
    tables = ours.arcs[0].tables
    for edge, result in stub_at_50ps.items():
        assert result.input_edge != edge
        assert result.input.slew == pytest.approx(50.0, rel=1e-3)
        assert 0 < result.delays["r1:A"] < 1.0
        assert result.pin.slew == pytest.approx(tables[f"{edge}_transition"].at(50.0, load), rel=0.10)


@pytest.mark.ngspice
@needs_kit
def test_the_ramp_as_a_waveform_gives_the_same_run(extracted, stub_at_50ps):
    points = netrun.ramp(50.0, "fall", TYP.vdd, Thresholds())
    found = netrun.run_net("sg13g2_inv_4", WIRES / "N3.spef", "N3", waveform=points, out=extracted, root=extracted / "runs")
    assert list(found) == ["rise"]
    assert found["rise"].pin == stub_at_50ps["rise"].pin
    assert found["rise"].sinks == stub_at_50ps["rise"].sinks


@pytest.mark.ngspice
@needs_kit
def test_two_stages_measure_the_downstream_net(extracted):
    stages = [netrun.Stage("sg13g2_inv_4", WIRES / "N3.spef", "N3"), netrun.Stage("sg13g2_buf_8", WIRES / "N1.spef", "N1")]
    found = netrun.run_stages(stages, slew=50.0, out=extracted, root=extracted / "runs")
    for edge, result in found.items():
        upstream, = result.upstream
        assert (result.net, result.cell, result.input_edge) == ("N1", "sg13g2_buf_8", edge)
        assert (upstream.net, upstream.edge, upstream.input_edge) == ("N3", edge, netrun.other_edge(edge))
        assert result.input.t50 == upstream.sinks["r1:A"].t50
        assert 0 < upstream.delays["r1:A"] < 1.0
        delays = [result.delays[sink] for sink in ("r1:A", "r2:A", "r3:A")]
        assert 0 < delays[0] < delays[1] < delays[2]
        assert result.cell_delay > 0


# the wire cases

def test_the_wire_files_match_their_generator():
    spec = importlib.util.spec_from_file_location("make_wires", WIRES / "make_wires.py")
    make_wires = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(make_wires)
    assert sorted(path.stem for path in WIRES.glob("*.spef")) == sorted(make_wires.CASES)
    for name, branches in make_wires.CASES.items():
        assert (WIRES / f"{name}.spef").read_text() == make_wires.write(name, branches)


@pytest.mark.parametrize("name, ohms, femtofarads, sinks", [
    ("N1", 440.0, 169.0, 3), ("N2", 1300.0, 500.0, 2), ("N3", 20.0, 8.0, 1), ("N4", 660.0, 255.0, 3),
])
def test_the_wire_cases_hold_their_stated_wire(name, ohms, femtofarads, sinks):
    net = read_spef(WIRES / f"{name}.spef").net(name)
    assert sum(element.value for element in net.resistors) * 1e3 == pytest.approx(ohms, rel=1e-5)
    assert sum(element.value for element in net.capacitors) == pytest.approx(femtofarads, rel=1e-5)
    assert len(net.sinks) == sinks and net.driver.name == "drv:Z"


def test_a_port_sink_takes_the_given_load_instead_of_a_receiver(stub_cells):
    spef_path = Path(__file__).parent / "cases" / "netbench.spef"
    chain = netrun.prepare([netrun.Stage("sg13g2_buf_8", spef_path, "out0", port_load=5.0)], stub_cells)
    lines = deck_of(chain).splitlines()
    node = chain.stages[0].nodes["out0"]
    assert f"cport1_1 {node} 0 5f" in lines
    assert not any(line.startswith("xr1_") for line in lines)
    plain = netrun.prepare([netrun.Stage("sg13g2_buf_8", spef_path, "out0")], stub_cells)
    assert any(line.startswith("xr1_1 ") for line in deck_of(plain).splitlines())

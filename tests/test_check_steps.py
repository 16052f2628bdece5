import argparse
import importlib.util
import math
import re
import sys
import types
from pathlib import Path

import numpy as np
import pytest

from werom import receivers, response
from werom.checks import steps
from werom.circuit import Capacitor, Circuit, Inductor, Mutual, Resistor
from werom.commands import liberty_pin_caps
from werom.errors import WeromError
from werom.reduce import reduce_net
from werom.tools import ngspice

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "steps"
LIBERTY = ROOT / "liberty" / "werom_sg13g2_typ.lib"

needs_ngspice = pytest.mark.needs("ngspice", ngspice.models_file())


def edge(delay, slew):
    return response.Edge(delay=delay, slew=slew, t20=0.0, t50=0.0, t80=0.0, final=1.0)


def passes(figure):
    return figure.ratio <= 1.0


# reader of our own RLC case, in the format of tests/cases/rlc

UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}


def number(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([a-z]?)", text.lower())
    return float(match[1]) * UNITS.get(match[2], 1.0)


def read_case(path):
    settings, henries = {}, {}
    circuit = Circuit(Path(path).stem, "", [])
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if not words or words[0] == ".end":
            continue
        if words[0].startswith("*"):
            if words[:2] == ["*", "werom:"]:
                settings[words[2]] = words[3:]
            continue
        name, kind = words[0], words[0][0].lower()
        first, second = (None if node == "0" else node for node in words[1:3])
        if kind == "r":
            circuit.resistors.append(Resistor(name, first, second, number(words[3]) / 1e3))
        elif kind == "c":
            circuit.capacitors.append(Capacitor(name, first, second, number(words[3]) / 1e-15))
        elif kind == "l":
            henries[name] = number(words[3])
            circuit.inductors.append(Inductor(name, first, second, henries[name] / 1e-9))
        elif kind == "k":
            value = number(words[3]) * math.sqrt(henries[words[1]] * henries[words[2]])
            circuit.mutuals.append(Mutual(name, words[1], words[2], value / 1e-9))
    circuit.driver, circuit.sinks = settings["driver"][0], settings["sinks"]
    return circuit, types.SimpleNamespace(s0=float(settings["s0"][0]), order=int(settings["order"][0]))


def rc_args(tmp_path, pending="", nets=("wire",)):
    (tmp_path / "pending").write_text("# open items\n" + pending)
    return argparse.Namespace(spef=str(CASES / "rc_section.spef"), nets_file=None, net=list(nets), liberty=[str(LIBERTY)],
                              case=[], pending=str(tmp_path / "pending"), out=str(tmp_path / "build"), jobs=1)


def model_wave(scale=1.0):
    """A stand-in for ngspice: the model's own ramp response, its time axis stretched by scale."""
    def simulate(item, slew, stop, root, attempt=0):
        net_model = reduce_net(item.circuit, item.order, item.s0)
        times = np.linspace(0.0, stop, 4001)
        rise = response.ramp_for_slew(slew)
        return times, {sink: response.ramp(net_model.function(sink).model, times / scale, rise / scale) for sink in item.circuit.sinks}
    return simulate


# limits

@pytest.mark.parametrize("measured, inside, past", [(100.0, 4.99, 5.01), (10.0, 1.99, 2.01), (40.0, 1.99, 2.01)])
def test_delay_and_slew_limits_on_both_sides(measured, inside, past):
    for sign in (1, -1):
        within = steps.edge_figures("u1:A", 10.0, edge(measured + sign * inside, measured + sign * inside), edge(measured, measured))
        beyond = steps.edge_figures("u1:A", 10.0, edge(measured + sign * past, measured + sign * past), edge(measured, measured))
        assert [figure.what for figure in within] == ["delay", "slew"]
        assert all(map(passes, within))
        assert not any(map(passes, beyond))


def test_waveform_limit_is_five_percent_of_the_swing():
    times = np.linspace(0.0, 100.0, 101)
    measured = 0.8 * (1 - np.exp(-times / 20))
    for gap, ok in ((0.0499, True), (0.0501, False)):
        model = measured.copy()
        model[30] += gap * 0.8
        figure = steps.waveform_figure("u1:A", 60.0, times, model, measured, 0.8, 100.0)
        assert passes(figure) is ok
        assert figure.time == 30.0
    model = measured.copy()
    model[90] += 0.2
    assert passes(steps.waveform_figure("u1:A", 60.0, times, model, measured, 0.8, 80.0))


def test_worst_figure_in_either_order():
    large_error = steps.Figure("delay", "u1:A", 10.0, 103.0, 100.0, steps.edge_bound(100.0))
    large_ratio = steps.Figure("delay", "u2:A", 10.0, 11.5, 10.0, steps.edge_bound(10.0))
    slew = steps.Figure("slew", "u2:A", 60.0, 50.0, 50.2, steps.edge_bound(50.2))
    for figures in ([large_error, large_ratio, slew], [slew, large_ratio, large_error]):
        verdict = steps.Verdict("net", "net", figures)
        assert verdict.worst("delay") is large_ratio
        assert verdict.worst() is large_ratio
        assert verdict.worst("slew") is slew
        assert not verdict.missed


def test_a_crosstalk_victim_is_judged_against_its_peak():
    times = np.linspace(0.0, 100.0, 101)
    pulse = 0.03 * np.exp(-((times - 30) / 10) ** 2)
    assert steps.swing(pulse, 1e-7) == pytest.approx(0.03, rel=1e-4)
    assert steps.swing(pulse + 0.8, 0.8) == 0.8
    model = pulse.copy()
    model[30] += 0.001
    figure = steps.waveform_figure("u2:A", 60.0, times, model, pulse, 0.03, 100.0, peak=0.03)
    assert figure.ratio == pytest.approx(0.001 / 0.03 / 0.05)
    assert "+3.33% of its 30 mV peak" in figure.text()


def test_settle_time_is_the_last_entry_into_the_band():
    times = np.arange(6.0)
    assert steps.settle_time(times, np.array([0, 0.5, 1.2, 0.9995, 1.0004, 1.0]), 1.0) == 3.0
    assert steps.settle_time(times, np.array([0, 0.5, 1.0, 1.0, 1.0, 0.99]), 1.0) is None


def test_sampled_edge_of_an_rc_section():
    tau, slew = 100.0, 10.0
    rise = response.ramp_for_slew(slew)
    times = np.linspace(0.0, 2000.0, 200001)
    after = 1 - (tau / rise) * (math.exp(rise / tau) - 1) * np.exp(-times / tau)
    values = np.where(times < rise, (times - tau * (1 - np.exp(-times / tau))) / rise, after)
    found = steps.sampled_edge(times, values, 1.0, rise)
    assert found.delay == pytest.approx(tau * math.log(2) + rise ** 2 / (24 * tau), rel=1e-4)
    assert found.slew == pytest.approx(tau * math.log(4), rel=1e-4)
    assert found.repeated == []


# wrdata files

def write_data(path, text):
    path.write_text(text)
    return path


COLUMNS = {"u1:A": "v(n1)", "u2:A": "v(n2)"}
GOOD = " time            v(n1)           v(n2)          \n 0.0e+00 0.0 0.0\n 5.0e-12 0.4 0.3\n 1.0e-11 0.9 0.8\n"


def test_wrdata_is_read_whole(tmp_path):
    times, columns = steps.read_wrdata(write_data(tmp_path / "run.data", GOOD), COLUMNS, 10.0)
    assert times.tolist() == pytest.approx([0.0, 5.0, 10.0])
    assert columns["u2:A"].tolist() == [0.0, 0.3, 0.8]


@pytest.mark.parametrize("text, message", [
    (GOOD.replace("0.4 0.3", "0.4 0.3x"), "cannot read a number"),
    (GOOD.replace("0.9 0.8\n", "0.9"), "garbled or cut short"),
    (GOOD.rsplit("\n", 2)[0] + "\n", "not at the stop time"),
    (GOOD.replace("v(n2)", "v(n3)"), "u2:A \\(v\\(n2\\)\\) is missing"),
    (GOOD.replace("0.4 0.3", "nan 0.3"), "not finite"),
    ("", "is empty"),
    (GOOD.split("\n", 1)[1], "not a wrdata header"),
])
def test_garbled_or_truncated_wrdata_fails(tmp_path, text, message):
    with pytest.raises(WeromError, match=message):
        steps.read_wrdata(write_data(tmp_path / "run.data", text), COLUMNS, 10.0)


# runs that cannot be judged

FAKE_NGSPICE = """#!{python}
import re, sys
deck = open(sys.argv[2]).read()
data = re.search(r"^wrdata (\\S+)", deck, re.M)[1]
saves = re.search(r"^save (.*)$", deck, re.M)[1].split()
stop = float(re.search(r"^tran \\S+ (\\S+)", deck, re.M)[1])
mode = {mode!r}
if mode == "fail":
    print("doAnalyses: TRAN:  Timestep too small; time = 1e-10")
    sys.exit(1)
rows = ["time " + " ".join(saves)]
for k in range(11):
    rows.append(" ".join([repr(stop * k / 10)] + ["0.5"] * len(saves)))
if mode == "garbled":
    rows[4] = rows[4].replace("0.5", "0.5.5", 1)
if mode == "truncated":
    rows = rows[:6]
if mode == "no sink":
    rows[0] = "time"
    rows[1:] = [row.split()[0] for row in rows[1:]]
open(data, "w").write("\\n".join(rows) + "\\n")
"""


def fake_ngspice(tmp_path, monkeypatch, mode):
    script = tmp_path / "fake-ngspice"
    script.write_text(FAKE_NGSPICE.format(python=sys.executable, mode=mode))
    script.chmod(0o755)
    monkeypatch.setattr(ngspice, "EXECUTABLE", str(script))
    skip_kit(monkeypatch)


def skip_kit(monkeypatch):
    def folder(root):
        Path(root).mkdir(parents=True, exist_ok=True)
        return Path(root)
    monkeypatch.setattr(ngspice, "worker_folder", folder)


@pytest.mark.parametrize("mode, message", [
    ("missing", "ngspice is not on PATH"),
    ("fail", "Timestep too small"),
    ("garbled", "cannot read a number"),
    ("truncated", "not at the stop time"),
    ("no sink", "load:A \\(v\\(n1\\)\\) is missing from the output"),
])
def test_a_run_that_cannot_be_judged_fails(tmp_path, monkeypatch, capsys, mode, message):
    if mode == "missing":
        monkeypatch.setattr(ngspice, "EXECUTABLE", "werom-no-such-ngspice")
        skip_kit(monkeypatch)
    else:
        fake_ngspice(tmp_path, monkeypatch, mode)
    args = rc_args(tmp_path)
    assert steps.run(args) == 1
    out = capsys.readouterr().out
    assert re.search(f"FAIL wire: .*{message}", out)
    assert "1 failed" in (tmp_path / "build" / "reports" / "steps.txt").read_text()


def test_a_failed_run_is_not_excused_by_pending(tmp_path, monkeypatch):
    monkeypatch.setattr(ngspice, "EXECUTABLE", "werom-no-such-ngspice")
    skip_kit(monkeypatch)
    assert steps.run(rc_args(tmp_path, "werom:miss:steps:wire   delay +6% at 10 ps\n")) == 1


def unstable(net_model):
    function = net_model.functions[-1]
    poles = np.array(function.model.poles, dtype=complex)
    poles[0] = complex(-poles[0].real, poles[0].imag)
    function.model.poles = poles
    return net_model


def test_a_model_with_an_unstable_pole_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(steps, "reduce_net", lambda *arguments: unstable(reduce_net(*arguments)))
    assert steps.run(rc_args(tmp_path, "werom:miss:steps:wire   delay +6% at 10 ps\n"), simulate=model_wave()) == 1
    out = capsys.readouterr().out
    assert "FAIL wire: unstable pole in the written model: load:A p = 0.002" in out


# pending rows

def test_a_clean_net_passes(tmp_path, capsys):
    assert steps.run(rc_args(tmp_path), simulate=model_wave()) == 0
    report = (tmp_path / "build" / "reports" / "steps.txt").read_text()
    assert "1 nets and 0 cases, 4 ngspice runs: 1 within max(5%, 2 ps)" in report
    assert "sg13g2_inv_4/A" in report and "MISS" not in report


def test_an_unlisted_miss_fails(tmp_path, capsys):
    assert steps.run(rc_args(tmp_path), simulate=model_wave(1.1)) == 1
    assert "MISS wire: delay" in capsys.readouterr().out


def test_a_listed_miss_passes(tmp_path, capsys):
    assert steps.run(rc_args(tmp_path, "werom:miss:steps:wire   delay -9.1% at 10 ps\n"), simulate=model_wave(1.1)) == 0
    assert "MISS (pending) wire: delay" in capsys.readouterr().out


def test_a_listed_row_without_a_miss_fails(tmp_path, capsys):
    assert steps.run(rc_args(tmp_path, "werom:miss:steps:wire   delay -9.1% at 10 ps\n"), simulate=model_wave()) == 1
    assert "werom:miss:steps:wire is listed, but nothing under it misses" in capsys.readouterr().out
    assert steps.run(rc_args(tmp_path, "werom:miss:steps:other   delay -9.1% at 10 ps\n"), simulate=model_wave()) == 1
    assert "other is not in this sample" in capsys.readouterr().out


def test_a_failed_reduction_is_a_miss(tmp_path, monkeypatch, capsys):
    def breakdown(*arguments):
        raise WeromError("serious breakdown at step 3")
    monkeypatch.setattr(steps, "reduce_net", breakdown)
    assert steps.run(rc_args(tmp_path), simulate=model_wave()) == 1
    assert steps.run(rc_args(tmp_path, "werom:miss:steps:wire   serious breakdown at step 3\n"), simulate=model_wave()) == 0
    assert "MISS (pending) wire: reduction at order 8 fails: serious breakdown" in capsys.readouterr().out


# decks

def test_mutual_inductance_and_ground_are_written_for_spice():
    circuit, _ = read_case(CASES / "coupled_rlc.sp")
    names = steps.node_names(circuit)
    text = steps.elements(circuit, names)
    assert "k1 l1 l3 0.3\n" in text + "\n"
    assert f"r1 {names['in']} {names['a']} 100\n" in text
    assert f"r3 {names['out2']} 0 5000\n" in text
    assert None not in [names[node] for node in circuit.nodes() if node is not None]
    circuit.mutuals[0].value = 2.5
    with pytest.raises(WeromError, match="coupling factor of 1.25"):
        steps.elements(circuit, names)


# against ngspice

@pytest.mark.ngspice
@needs_ngspice
def test_rc_section_against_its_hand_value(tmp_path):
    # 2.5 kOhm into 187.784 fF of wire and the receiver's pin, a single pole at tau = RC.
    tau = 2.5 * (187.784 + liberty_pin_caps([LIBERTY])["sg13g2_inv_4/A"])
    args = rc_args(tmp_path)
    assert steps.run(args) == 0

    from werom import spef

    circuit, _ = spef.read_spef(CASES / "rc_section.spef").circuit("wire", liberty_pin_caps([LIBERTY]))
    item = steps.Item("wire", "net", circuit, steps.NET_ORDER, steps.NET_S0, (10.0,))
    verdict, = steps.check([item], tmp_path / "hand")
    delay = next(figure for figure in verdict.figures if figure.what == "delay")
    slew = next(figure for figure in verdict.figures if figure.what == "slew")
    rise = response.ramp_for_slew(10.0)
    assert delay.measured == pytest.approx(tau * math.log(2) + rise ** 2 / (24 * tau), rel=1e-4)
    assert slew.measured == pytest.approx(tau * math.log(4), rel=1e-4)
    assert verdict.passed


@pytest.mark.ngspice
@needs_ngspice
def test_rlc_case_with_mutual_inductance(tmp_path, monkeypatch, capsys):
    reader = types.ModuleType("werom.netlist")
    reader.read_circuit = read_case
    monkeypatch.setitem(sys.modules, "werom.netlist", reader)
    (tmp_path / "pending").write_text("# open items\n")
    args = argparse.Namespace(spef=None, nets_file=None, net=[], liberty=[], case=[str(CASES / "coupled_rlc.sp")],
                              pending=str(tmp_path / "pending"), out=str(tmp_path / "build"), jobs=2)
    assert steps.run(args) == 0
    out = capsys.readouterr().out
    assert "0 nets and 1 cases, 4 ngspice runs: 1 within" in out
    deck = next((tmp_path / "build" / "steps" / "ngspice").glob("*/coupled_rlc.100ps.sp")).read_text()
    assert "\nk2 l2 l4 0.25\n" in deck
    circuit, _ = read_case(CASES / "coupled_rlc.sp")
    assert steps.final_values(circuit) == pytest.approx({"out1": 5020 / 5120, "out2": 5000 / 5120})


@pytest.mark.ngspice
@needs_ngspice
def test_inv_4_input_measures_as_our_liberty(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    measured = receivers.capacitances([("sg13g2_inv_4", "A")], tmp_path, jobs=1)
    assert measured["sg13g2_inv_4/A"] == pytest.approx(liberty_pin_caps([LIBERTY])["sg13g2_inv_4/A"], rel=0.02)
    cache = tmp_path / "steps" / "receivers.json"
    assert "sg13g2_inv_4/A" in cache.read_text()
    assert receivers.capacitances([("sg13g2_inv_4", "A")], tmp_path, jobs=1, say=pytest.fail) == measured


# receivers

def test_side_levels_are_the_ties_of_netbench():
    spec = importlib.util.spec_from_file_location("make_design", ROOT / "flow" / "designs" / "netbench" / "make_design.py")
    design = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(design)
    for cell, (_, _, ties) in design.CELLS.items():
        assert receivers.SIDE_LEVELS[cell] == ties
        for pin in ties:
            receivers.side_levels(cell, pin)


def test_side_levels_that_block_the_pin_are_refused(monkeypatch):
    monkeypatch.setitem(receivers.SIDE_LEVELS, "sg13g2_nand3_1", {"A": {"B": 0, "C": 1}})
    with pytest.raises(WeromError, match="does not reach Y"):
        receivers.side_levels("sg13g2_nand3_1", "A")
    with pytest.raises(WeromError, match="no side-input levels"):
        receivers.side_levels("nokit_inv_1", "A")

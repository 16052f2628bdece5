"""The werom reduce and werom run commands."""

import importlib.metadata
import io
import json
import os
import sys
from pathlib import Path

import numpy as np
import pytest

from werom import commands, receivers, reduce
from werom.characterise import liberty
from werom.cli import build_parser, main
from werom.commands import command_line, liberty_pin_caps, parse_pin_caps, receiver_key
from werom.errors import WeromError
from werom.spef import read_spef

SAMPLE = "tests/cases/sample.spef"
NETBENCH = "tests/cases/netbench.spef"
LIBERTY = "liberty/werom_sg13g2_typ.lib"


def pin_cap_options(spef, value=2.0, liberty=True):
    """--pin-cap KEY=value for every receiver of a file, or those that our Liberty does not hold."""
    parsed = read_spef(spef)
    ours = set(liberty_pin_caps([LIBERTY])) if liberty else set()
    keys = {receiver_key(sink, parsed.header["*DELIMITER"]) for net in parsed.nets.values() for sink in net.sinks}
    return [word for key in sorted(keys - ours) for word in ("--pin-cap", f"{key}={value}")]


SAMPLE_PIN_CAPS = pin_cap_options(SAMPLE)


def run(out, *options, spef=SAMPLE):
    pin_caps = SAMPLE_PIN_CAPS if str(spef).endswith("sample.spef") else pin_cap_options(spef)
    return main(["run", str(spef), "--liberty", LIBERTY, *pin_caps, "--jobs", "1", "--out", str(out), *options])


def models(out):
    return json.loads((out / "models.json").read_text())


def test_run_writes_the_report(tmp_path, capsys):
    assert run(tmp_path) == 0
    document = models(tmp_path)
    assert len(document["nets"]) == 10
    assert document["failures"] == []
    for net in document["nets"]:
        for function in net["functions"]:
            if "moment_check" in function:
                assert function["moment_check"]["passed"]
    text = (tmp_path / "report.txt").read_text()
    assert "Yhat" in text
    assert "Failed nets" not in text
    assert sorted(path.name for path in tmp_path.iterdir()) == ["models.json", "report.txt"]


def test_outputs_name_their_run(tmp_path):
    spef = tmp_path / "in.spef"
    spef.write_bytes(open(SAMPLE, "rb").read())
    os.utime(spef, (1_700_000_000, 1_700_000_000))
    out = tmp_path / "out"
    assert run(out, "--order", "4", spef=spef) == 0
    first = models(out)["run"]
    assert first["input"] == {"path": str(spef), "size_bytes": spef.stat().st_size, "modified": "2023-11-14T22:13:20.000000+00:00"}
    assert first["command"].startswith(f"werom run {spef} --order 4 --s0 0.0 --liberty {LIBERTY}")
    assert first["id"].split("-")[1] == str(os.getpid())
    report_head = (out / "report.txt").read_text().splitlines()[:3]
    assert report_head[0] == f"run {first['id']}"
    assert report_head[1] == f"command {first['command']}"
    assert str(spef.stat().st_size) in report_head[2]

    assert run(out, "--order", "4", spef=spef) == 0
    assert models(out)["run"]["id"] != first["id"]


def test_command_line_keeps_every_option():
    args = build_parser().parse_args(["reduce", "my net.spef", "--net", "a", "--pin-cap", "u1:A=2", "--move-marginal", "--jobs", "3"])
    assert command_line(args) == (
        "werom reduce 'my net.spef' --order 8 --s0 0.0 --net a --pin-cap u1:A=2 --move-marginal --jobs 3 --out build/reduce"
    )
    args = build_parser().parse_args(["run", "a.spef", "--measure-receivers", "--jobs", "2"])
    assert command_line(args) == "werom run a.spef --order 8 --s0 0.0 --measure-receivers --build build --jobs 2 --out build/run"


def test_band_error_of_every_reduced_function(tmp_path):
    assert run(tmp_path) == 0
    text = (tmp_path / "report.txt").read_text()
    assert "band error" in text
    for net in models(tmp_path)["nets"]:
        for function in net["functions"]:
            if net["lumped"]:
                assert "band_check" not in function
                continue
            band = function["band_check"]
            s = [complex(*point) for point in band["s_per_ps"]]
            poles = [abs(complex(*pole)) for pole in function["poles_per_ps"]]
            assert s[0] == 0
            assert all(point.real == 0 for point in s)
            assert abs(s[1]) == pytest.approx(min(poles)) and abs(s[-1]) == pytest.approx(max(poles))
            assert len(s) == len(band["errors"]) == 6
            assert band["largest_error"] == max(band["errors"])
            # the moments about s0 = 0 hold the DC value exactly
            assert band["errors"][0] < 1e-9
            assert f"{band['largest_error']:.2e}" in text


def two_cell_liberty(folder):
    """Our typical library with inv_4 and buf_8 alone, so that the other receivers must be measured."""
    library = liberty.read(LIBERTY)
    library.cells = [library.cell("sg13g2_inv_4"), library.cell("sg13g2_buf_8")]
    path = Path(folder) / "two_cells.lib"
    liberty.write(library, path, "inv_4 and buf_8 of our typical library, for a test")
    return str(path)


def test_liberty_pin_caps_are_by_cell_and_pin():
    caps = liberty_pin_caps([LIBERTY])
    assert set(caps) == {"sg13g2_inv_4/A", "sg13g2_buf_8/A", "sg13g2_nand3_1/A", "sg13g2_nand3_1/B", "sg13g2_nand3_1/C",
                         "sg13g2_a21oi_1/A1", "sg13g2_a21oi_1/A2", "sg13g2_a21oi_1/B1", "sg13g2_mux2_1/A0", "sg13g2_mux2_1/A1",
                         "sg13g2_mux2_1/S", "sg13g2_xor2_1/A", "sg13g2_xor2_1/B"}
    # inv_4's input is a few fF, buf_8's smaller
    assert 5.0 < caps["sg13g2_inv_4/A"] < 20.0
    assert 1.0 < caps["sg13g2_buf_8/A"] < caps["sg13g2_inv_4/A"]


def test_pin_cap_option_is_parsed():
    assert parse_pin_caps(["u1:A=2.5", "sg13g2_inv_1/A=3"]) == {"u1:A": 2.5, "sg13g2_inv_1/A": 3.0}
    for wrong in ("u1:A=two", "u1:A=-1", "u1:A=nan", "=2"):
        with pytest.raises(WeromError):
            parse_pin_caps([wrong])


def test_missing_spef_fails(tmp_path, capsys):
    assert main(["reduce", str(tmp_path / "absent.spef"), "--out", str(tmp_path)]) == 1
    assert "absent.spef: cannot read" in capsys.readouterr().err
    assert list(tmp_path.iterdir()) == []


# a failing net is left out and the rest is written

def open_sink_spef(folder):
    # n9 loses the resistor between its driver and its sink u5:A
    text = open("tests/cases/rc_tree.spef").read()
    assert "2 n9:4 n9:7 150\n" in text
    path = folder / "open_sink.spef"
    path.write_text(text.replace("2 n9:4 n9:7 150\n", ""))
    return path


@pytest.mark.parametrize("jobs", ["1", "2"])
def test_open_sink_leaves_its_net_out(tmp_path, capsys, jobs):
    out = tmp_path / "out"
    spef = open_sink_spef(tmp_path)
    status = main(["run", str(spef), *pin_cap_options("tests/cases/rc_tree.spef"), "--jobs", jobs, "--out", str(out)])
    assert status == 1
    document = models(out)
    assert [net["net"] for net in document["nets"]] == ["n1"]
    failure, = document["failures"]
    assert failure["net"] == "n9" and failure["function"] is None
    assert failure["message"] == "no resistive path from driver u4:Y to u5:A, n9:7"
    text = (out / "report.txt").read_text()
    assert "Failed nets (1), left out of models.json\n\nnet n9: no resistive path" in text
    assert "  failed: no resistive path from driver u4:Y to u5:A, n9:7\n" in text
    error = capsys.readouterr().err
    assert "1 of 2 nets failed" in error and "net n9: no resistive path" in error


def failing_sink(monkeypatch, sink, how):
    real = reduce.reduce_function

    def reduce_function(*args, **kwargs):
        if args[4] != sink:
            return real(*args, **kwargs)
        if how == "breakdown":
            # a zero output vector has no moment m0, so PVL stops at its first step
            args = list(args)
            args[3] = np.zeros_like(args[3])
            return real(*args, **kwargs)
        function = real(*args, **kwargs)
        function.check.passed = False
        function.check.failures.append("moment m3 differs by 2.5e-06 relative")
        return function

    monkeypatch.setattr(reduce, "reduce_function", reduce_function)


@pytest.mark.parametrize("how", ["breakdown", "moment check"])
def test_failing_sink_leaves_its_net_out(tmp_path, capsys, monkeypatch, how):
    failing_sink(monkeypatch, "_307_:A", how)
    assert run(tmp_path) == 1
    document = models(tmp_path)
    names = [net["net"] for net in document["nets"]]
    assert "_102_" not in names and len(names) == 9
    failure, = document["failures"]
    assert (failure["net"], failure["function"]) == ("_102_", "_307_:A")
    if how == "moment check":
        assert failure["message"] == "moment check failed: moment m3 differs by 2.5e-06 relative"
    line = f"net _102_, function _307_:A: {failure['message']}"
    assert line in (tmp_path / "report.txt").read_text()
    assert line in capsys.readouterr().err


@pytest.mark.parametrize("order", ["6", "10"])
def test_every_failure_names_its_net_and_function(tmp_path, capsys, order):
    # our layout's SPEF at 2 fF a receiver pin; some functions may fail at these orders
    status = main(["run", NETBENCH, *pin_cap_options(NETBENCH, liberty=False), "--order", order, "--out", str(tmp_path)])
    document = models(tmp_path)
    written = {net["net"] for net in document["nets"]}
    failed = {failure["net"] for failure in document["failures"]}
    assert status == (1 if failed else 0)
    assert not written & failed
    assert len(written | failed) == 80
    error = capsys.readouterr().err
    for failure in document["failures"]:
        assert failure["function"] is not None
        assert f"net {failure['net']}, function {failure['function']}: " in error


def test_unknown_net_is_a_failure_of_its_own(tmp_path, capsys):
    assert run(tmp_path, "--net", "_100_", "--net", "nosuch") == 1
    document = models(tmp_path)
    assert [net["net"] for net in document["nets"]] == ["_100_"]
    assert document["failures"] == [
        {"net": "nosuch", "function": None, "message": f"{SAMPLE}: no net nosuch, and no name in the file is close to it"}
    ]


# receiver pin capacitance

def test_missing_pin_cap_fails_its_net_and_pin_cap_cures_it(tmp_path, capsys):
    spef = "tests/cases/rc_tree.spef"
    assert main(["run", spef, "--net", "n9", "--jobs", "1", "--out", str(tmp_path)]) == 1
    failure, = models(tmp_path)["failures"]
    assert failure == {
        "net": "n9", "function": None,
        "message": "no pin capacitance for u5:A (sg13g2_buf_1/A): not in our Liberty, give --pin-cap or --measure-receivers",
    }
    assert "    u5:A  sg13g2_buf_1/A  no pin capacitance\n" in (tmp_path / "report.txt").read_text()
    assert "net n9: no pin capacitance for u5:A" in capsys.readouterr().err

    # by cell and pin, and by the sink itself, which wins
    wire = sum(element.value for element in read_spef(spef).net("n9").capacitors)
    for option, value in (("sg13g2_buf_1/A=2.5", 2.5), ("u5:A=4", 4.0)):
        assert main(["run", spef, "--net", "n9", "--pin-cap", "sg13g2_buf_1/A=2.5", "--pin-cap", option,
                     "--jobs", "1", "--out", str(tmp_path)]) == 0
        net, = models(tmp_path)["nets"]
        assert net["total_capacitance_fF"] == pytest.approx(wire + value, rel=1e-12)
        assert net["receivers"] == [{"sink": "u5:A", "key": "sg13g2_buf_1/A", "capacitance_fF": value, "source": "--pin-cap"}]


def test_port_sink_needs_its_own_pin_cap(tmp_path):
    assert main(["run", SAMPLE, "--net", "out_y", "--jobs", "1", "--out", str(tmp_path)]) == 1
    assert models(tmp_path)["failures"][0]["message"] == "no pin capacitance for out_y: it has no cell, give --pin-cap out_y=FF"
    assert main(["run", SAMPLE, "--net", "out_y", "--pin-cap", "out_y=20", "--jobs", "1", "--out", str(tmp_path)]) == 0


def fake_measurement(monkeypatch, values):
    asked = []

    def capacitances(pins, out, jobs=None, say=print):
        asked.append((sorted(pins), str(out)))
        return {f"{cell}/{pin}": values[f"{cell}/{pin}"] for cell, pin in pins}

    monkeypatch.setattr(receivers, "capacitances", capacitances)
    return asked


def test_source_of_every_pin_cap(tmp_path, monkeypatch):
    measured = {"sg13g2_nand3_1/C": 3.1, "sg13g2_xor2_1/A": 4.9, "sg13g2_mux2_1/A1": 4.2, "sg13g2_a21oi_1/B1": 3.3,
                "sg13g2_nand3_1/B": 3.2}
    asked = fake_measurement(monkeypatch, measured)
    build = tmp_path / "build"
    out = tmp_path / "out"
    two_cells = two_cell_liberty(tmp_path)
    assert main(["run", NETBENCH, "--net", "c1_n1", "--liberty", two_cells, "--pin-cap", "sg13g2_xor2_1/B=4.5",
                 "--measure-receivers", "--build", str(build), "--jobs", "1", "--out", str(out)]) == 0

    # only the cells that neither our Liberty nor --pin-cap gives are measured, under --build
    assert asked == [(sorted(tuple(key.split("/")) for key in measured), str(build))]
    ours = liberty_pin_caps([two_cells])
    sources = {receiver["key"]: (receiver["capacitance_fF"], receiver["source"]) for receiver in models(out)["nets"][0]["receivers"]}
    assert sources == {
        "sg13g2_xor2_1/B": (4.5, "--pin-cap"),
        "sg13g2_buf_8/A": (ours["sg13g2_buf_8/A"], "our Liberty"),
        "sg13g2_inv_4/A": (ours["sg13g2_inv_4/A"], "our Liberty"),
        **{key: (value, "our ngspice") for key, value in measured.items()},
    }
    text = (out / "report.txt").read_text()
    assert "    c1_xor:B      sg13g2_xor2_1/B      4.500 fF from --pin-cap\n" in text
    assert "    c1_f7_nand:C  sg13g2_nand3_1/C     3.100 fF from our ngspice\n" in text
    assert f"    c1_f4_inv:A   sg13g2_inv_4/A     {ours['sg13g2_inv_4/A']:7.3f} fF from our Liberty\n" in text
    assert "\nsg13g2_nand3_1/C    3.100  our ngspice      1\n" in text


def test_receiver_that_cannot_be_measured_fails_its_net(tmp_path):
    # no side-input levels are stated for rc_tree's cells, so nothing reaches ngspice
    assert main(["run", "tests/cases/rc_tree.spef", "--net", "n9", "--measure-receivers", "--build", str(tmp_path / "build"),
                 "--jobs", "1", "--out", str(tmp_path)]) == 1
    message = models(tmp_path)["failures"][0]["message"]
    assert message == "no pin capacitance for u5:A (sg13g2_buf_1/A): cannot be measured: no side-input levels are stated for sg13g2_buf_1 pin A"
    assert not (tmp_path / "build").exists()


# the command line

def test_nearest_names_of_an_unknown_net(tmp_path):
    assert run(tmp_path, "--net", "_102", "--net", "out_x") == 1
    messages = {failure["net"]: failure["message"] for failure in models(tmp_path)["failures"]}
    assert messages["_102"] == f"{SAMPLE}: no net _102, the nearest names are _102_, _107_, _106_, _105_, _104_"
    assert messages["out_x"] == f"{SAMPLE}: no net out_x, the nearest names are out_y"


@pytest.mark.parametrize("command", ["reduce", "run"])
def test_negative_s0_is_refused(tmp_path, capsys, command):
    assert main([command, SAMPLE, "--s0", "-0.1", "--out", str(tmp_path)]) == 1
    error = capsys.readouterr().err
    assert error.count("\n") == 1
    assert error.startswith("werom: error: --s0 -0.1: the expansion point must be zero or in the right half-plane, because")
    assert "G + s0 C nonsingular" in error and "left half-plane" in error
    assert list(tmp_path.iterdir()) == []


def test_version(capsys):
    with pytest.raises(SystemExit) as stop:
        main(["--version"])
    assert stop.value.code == 0
    assert capsys.readouterr().out == f"werom {importlib.metadata.version('werom')}\n"


def test_workers_default_to_the_affinity(monkeypatch):
    monkeypatch.setattr(os, "sched_getaffinity", lambda pid: {0, 2, 5})
    monkeypatch.setattr(os, "cpu_count", lambda: 64)
    for command in ("reduce", "run"):
        assert build_parser().parse_args([command, "a.spef"]).jobs == 3


def test_every_argument_has_help():
    parser = build_parser()
    for command in ("reduce", "run"):
        sub = parser._subparsers._group_actions[0].choices[command]
        for action in sub._actions:
            assert action.help, f"werom {command} {action.option_strings or action.dest}"


def test_help_says_what_each_command_writes():
    choices = build_parser()._subparsers._group_actions[0].choices
    assert "models.json and report.txt" in choices["reduce"].format_help()
    text = " ".join(choices["run"].format_help().split())
    assert "writes models.json and report.txt into --out" in text
    assert "writes DESIGN_CORNER.sdf, the Tcl of its sink slews" in text
    assert "The Verilog and plot views are not written by werom run yet." in text


def test_reduce_writes_models_and_report(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    spef = os.path.join(os.path.dirname(os.path.dirname(__file__)), SAMPLE)
    assert main(["reduce", spef, *SAMPLE_PIN_CAPS, "--liberty", os.path.join(os.path.dirname(spef), "../..", LIBERTY),
                 "--net", "_100_", "--jobs", "1"]) == 0
    assert sorted(path.name for path in (tmp_path / "build" / "reduce").iterdir()) == ["models.json", "report.txt"]


class Terminal(io.StringIO):
    def isatty(self):
        return True


@pytest.mark.parametrize("terminal", [True, False])
def test_progress_bar_only_on_a_terminal(tmp_path, capsys, monkeypatch, terminal):
    stream = Terminal() if terminal else io.StringIO()
    monkeypatch.setattr(sys, "stderr", stream)
    assert run(tmp_path) == 0
    if terminal:
        assert "reducing" in stream.getvalue() and "/10" in stream.getvalue()
    else:
        assert stream.getvalue() == ""
    summary = capsys.readouterr().out.splitlines()[-1]
    assert summary.startswith("10 nets reduced, 0 failed, in ") and summary.endswith(" s")


def test_nonfinite_value_fails_its_net(tmp_path, capsys, monkeypatch):
    real = commands.reduce_net

    def reduce_net(circuit, *args):
        net = real(circuit, *args)
        if net.name == "_102_":
            net.function("_307_:A").model.residues[0] = np.nan
        return net

    monkeypatch.setattr(commands, "reduce_net", reduce_net)
    assert run(tmp_path) == 1

    def refuse(constant):
        raise ValueError(f"models.json holds {constant}")

    document = json.loads((tmp_path / "models.json").read_text(), parse_constant=refuse)
    assert len(document["nets"]) == 9
    failure, = document["failures"]
    assert failure == {"net": "_102_", "function": "_307_:A", "message": "models.json cannot hold residues[0][0] = nan"}
    assert "net _102_, function _307_:A: models.json cannot hold residues[0][0] = nan" in capsys.readouterr().err


def test_the_run_record_holds_the_timing_options():
    args = build_parser("run").parse_args(["run", "a.spef", "--verilog", "a.v", "--timing", "t.toml", "--csm", "c.json",
                                           "--pin-cap", "out0=5", "--jobs", "2", "--out", "o"])
    line = command_line(args)
    assert "--verilog a.v --timing t.toml --csm c.json" in line and "--pin-cap out0=5" in line

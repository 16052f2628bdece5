"""The werom reduce and werom run commands."""

import json
import os

import numpy as np
import pytest

from werom import reduce
from werom.cli import main
from werom.commands import command_line, liberty_pin_caps, parse_pin_caps
from werom.errors import WeromError

SAMPLE = "tests/cases/sample.spef"
LIBERTY = "liberty/werom_sg13g2_typ.lib"


def run(out, *options, spef=SAMPLE):
    return main(["run", str(spef), "--liberty", LIBERTY, "--jobs", "1", "--out", str(out), *options])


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
    from werom.cli import build_parser

    args = build_parser().parse_args(["reduce", "my net.spef", "--net", "a", "--pin-cap", "u1:A=2", "--move-marginal", "--jobs", "3"])
    assert command_line(args) == "werom reduce 'my net.spef' --order 8 --s0 0.0 --net a --pin-cap u1:A=2 --move-marginal --jobs 3"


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


def test_liberty_pin_caps_are_by_cell_and_pin():
    caps = liberty_pin_caps([LIBERTY])
    assert set(caps) == {"sg13g2_inv_4/A", "sg13g2_buf_8/A"}
    # inv_4's input is a few fF, buf_8's smaller
    assert 5.0 < caps["sg13g2_inv_4/A"] < 20.0
    assert 1.0 < caps["sg13g2_buf_8/A"] < caps["sg13g2_inv_4/A"]


def test_pin_cap_option_is_parsed():
    assert parse_pin_caps(["u1:A=2.5", "sg13g2_inv_1/A=3"]) == {"u1:A": 2.5, "sg13g2_inv_1/A": 3.0}
    with pytest.raises(WeromError):
        parse_pin_caps(["u1:A=two"])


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
    status = main(["run", str(open_sink_spef(tmp_path)), "--jobs", jobs, "--out", str(out)])
    assert status == 1
    document = models(out)
    assert [net["net"] for net in document["nets"]] == ["n1"]
    failure, = document["failures"]
    assert failure["net"] == "n9" and failure["function"] is None
    assert failure["message"] == "no resistive path from driver u4:Y to u5:A, n9:7"
    assert "Failed nets (1), left out of models.json\n\nnet n9: no resistive path" in (out / "report.txt").read_text()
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
    # our layout's SPEF without pin capacitances; some functions may fail at these orders
    status = main(["run", "tests/cases/netbench.spef", "--order", order, "--out", str(tmp_path)])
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
    assert document["failures"] == [{"net": "nosuch", "function": None, "message": f"{SAMPLE}: no net nosuch"}]

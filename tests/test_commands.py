"""The werom reduce and werom run commands."""

import json

import pytest

from werom.cli import main
from werom.commands import liberty_pin_caps, parse_pin_caps
from werom.errors import WeromError


def test_run_writes_the_report(tmp_path, capsys):
    status = main(["run", "tests/cases/sample.spef", "--liberty", "liberty/werom_sg13g2_typ.lib", "--jobs", "1", "--out", str(tmp_path)])
    assert status == 0
    document = json.loads((tmp_path / "models.json").read_text())
    assert len(document["nets"]) == 10
    for net in document["nets"]:
        for function in net["functions"]:
            if "moment_check" in function:
                assert function["moment_check"]["passed"]
    assert "Yhat" in (tmp_path / "report.txt").read_text()


def test_liberty_pin_caps_are_by_cell_and_pin():
    caps = liberty_pin_caps(["liberty/werom_sg13g2_typ.lib"])
    assert set(caps) == {"sg13g2_inv_4/A", "sg13g2_buf_8/A"}
    # inv_4's input is a few fF, buf_8's smaller
    assert 5.0 < caps["sg13g2_inv_4/A"] < 20.0
    assert 1.0 < caps["sg13g2_buf_8/A"] < caps["sg13g2_inv_4/A"]


def test_pin_cap_option_is_parsed():
    assert parse_pin_caps(["u1:A=2.5", "sg13g2_inv_1/A=3"]) == {"u1:A": 2.5, "sg13g2_inv_1/A": 3.0}
    with pytest.raises(WeromError):
        parse_pin_caps(["u1:A=two"])


def test_missing_spef_fails(tmp_path):
    assert main(["reduce", str(tmp_path / "absent.spef"), "--out", str(tmp_path)]) == 1

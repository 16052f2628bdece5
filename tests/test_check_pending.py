"""werom check pending."""

import pytest

from werom.checks.pending import gate_problems, read_rows
from werom.cli import main
from werom.errors import WeromError


def _write(tmp_path, text):
    path = tmp_path / "pending"
    path.write_text(text)
    return path


def test_part_rows_pass(tmp_path):
    path = _write(tmp_path, "# comment\ndrivers:liberty:slow/present   no slow library yet\nwerom:unbuilt:sdf   SDF writer not built\n")
    rows = read_rows(path)
    assert [key for _, key, _ in rows] == ["drivers:liberty:slow/present", "werom:unbuilt:sdf"]
    assert gate_problems(rows) == []


@pytest.mark.parametrize(
    "key",
    ["drivers:reference", "drivers:reference:typ", "drivers:arcs", "werom:check:tables", "werom:check:steps:net1", "werom:check:paths"],
)
def test_gate_rows_fail(tmp_path, key):
    rows = read_rows(_write(tmp_path, f"{key}   too far from ngspice\n"))
    assert len(gate_problems(rows)) == 1


def test_built_check_listed_as_unbuilt_fails(tmp_path):
    rows = read_rows(_write(tmp_path, "werom:unbuilt:check-tables   not there\nwerom:unbuilt:check-paths   not there\n"))
    problems = gate_problems(rows)
    assert len(problems) == 1
    assert "check-tables" in problems[0]


def test_row_without_reason_fails(tmp_path):
    with pytest.raises(WeromError, match="no reason"):
        read_rows(_write(tmp_path, "werom:unbuilt:sdf\n"))


def test_garbled_key_fails(tmp_path):
    with pytest.raises(WeromError, match="cannot read the key"):
        read_rows(_write(tmp_path, "nokey here\n"))


def test_missing_file_fails(tmp_path):
    with pytest.raises(WeromError, match="no such file"):
        read_rows(tmp_path / "absent")


# exit codes of werom check pending

def test_command_exit_codes(tmp_path, capsys):
    clean = _write(tmp_path, "werom:unbuilt:sdf   SDF writer not built\n")
    assert main(["check", "pending", str(clean)]) == 0
    assert "1 rows, 0 name an accuracy gate" in capsys.readouterr().out

    gate = tmp_path / "gate"
    gate.write_text("drivers:arcs   too far from ngspice\n")
    assert main(["check", "pending", str(gate)]) == 1
    assert "drivers:arcs names signoff's arcs check" in capsys.readouterr().err


def test_command_fails_on_an_unreadable_file(tmp_path, capsys):
    assert main(["check", "pending", str(tmp_path / "absent")]) == 1
    assert "no such file" in capsys.readouterr().err
    assert main(["check", "pending", str(_write(tmp_path, "werom:unbuilt:sdf\n"))]) == 1
    assert "no reason" in capsys.readouterr().err

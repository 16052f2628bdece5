"""werom check pending."""

import pytest

from werom.checks.pending import gate_problems, read_rows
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

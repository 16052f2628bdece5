"""werom check yosys."""

import json
import shutil

import pytest

from werom.characterise import liberty
from werom.checks import yosys as check
from werom.errors import SimulationError, WeromError

SAMPLE = "liberty/werom_sg13g2_typ.lib"


def _stat(cells):
    return json.dumps({"modules": {"\\map_top": {"num_cells_by_type": cells}}})


def test_all_cells_from_the_library():
    foreign, mapped = check.unmapped(_stat({"sg13g2_inv_4": 2, "sg13g2_buf_8": 1}), {"sg13g2_inv_4", "sg13g2_buf_8"}, "stat")
    assert foreign == {}
    assert mapped == 3


def test_one_unmapped_cell_is_reported():
    foreign, mapped = check.unmapped(_stat({"sg13g2_inv_4": 2, "$_AND_": 1}), {"sg13g2_inv_4"}, "stat")
    assert foreign == {"$_AND_": 1}
    assert mapped == 2


def test_older_statistics_layout():
    text = json.dumps({"modules": {"map_top": {"cells": {"sg13g2_inv_4": 1}}}})
    assert check.unmapped(text, {"sg13g2_inv_4"}, "stat") == ({}, 1)


@pytest.mark.parametrize("text", ["", "{", json.dumps({"modules": {}}), json.dumps({"modules": {"map_top": {}}})])
def test_garbled_statistics_fail(text):
    with pytest.raises(WeromError, match="cannot read"):
        check.unmapped(text, {"sg13g2_inv_4"}, "stat")


def test_inverter_and_buffer_are_found_by_function():
    library = liberty.read(SAMPLE)
    inverter, buffer = check.single_input_cells(library)
    assert inverter == ("sg13g2_inv_4", "A", "Y")
    assert buffer == ("sg13g2_buf_8", "A", "X")


def test_warning_lines_are_picked():
    assert check.warnings_of("ok\nWarning: something odd\n  Warning: indented\n") == ["Warning: something odd"]


def test_missing_library_fails(tmp_path):
    with pytest.raises(WeromError, match="no such file"):
        check.check_library(tmp_path / "absent.lib", tmp_path)


def test_missing_yosys_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(shutil, "which", lambda name: None)
    with pytest.raises(SimulationError, match="not on PATH"):
        check.check_library(SAMPLE, tmp_path)


@pytest.mark.needs("yosys")
def test_sample_library_maps(tmp_path):
    foreign, mapped, warnings = check.check_library(SAMPLE, tmp_path)
    assert foreign == {}
    assert mapped == 4
    assert warnings == []

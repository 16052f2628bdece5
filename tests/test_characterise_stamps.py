import pytest

from werom.characterise import liberty, stamps
from werom.characterise.corners import corner
from werom.errors import WeromError
from werom.tools import ngspice

needs_kit = pytest.mark.needs("ngspice", ngspice.models_file())


def library(names):
    cells = []
    for name in names:
        cells.append(liberty.Cell(name, 10.0, [liberty.Pin("A", "input", rise_capacitance=1.0, fall_capacitance=1.0)]))
    return liberty.Library("werom_sg13g2_typ", 1.0, 1.2, 25.0, liberty.Thresholds(), cells)


def build(tmp_path, names=("sg13g2_inv_4", "sg13g2_buf_8")):
    netlists = {}
    for name in names:
        netlists[name] = tmp_path / f"{name}.spice"
        netlists[name].write_text(f".subckt {name} Y A VDD VSS\n.ends\n")
    path = tmp_path / "werom_sg13g2_typ.lib"
    liberty.write(library(names), path, "test")
    stamps.write(stamps.stamps_path(path), corner("typ"), stamps.stamp(names, corner("typ"), netlists.__getitem__))
    return path, netlists


@needs_kit
def test_a_library_built_from_this_tree_is_current(tmp_path):
    path, netlists = build(tmp_path)
    assert stamps.stale(path, corner("typ"), netlists.__getitem__) == []


@needs_kit
def test_a_changed_netlist_or_corner_is_stale(tmp_path):
    path, netlists = build(tmp_path)
    netlists["sg13g2_buf_8"].write_text(".subckt sg13g2_buf_8 X A VDD VSS\n* one more line\n.ends\n")
    assert stamps.stale(path, corner("typ"), netlists.__getitem__) == [("sg13g2_buf_8", "built from another tree")]
    assert stamps.stale(path, corner("slow"), netlists.__getitem__) == [("*", "the stamps are of corner typ")]
    slow = stamps.common_digest(corner("slow"))
    assert slow != stamps.common_digest(corner("typ"))


@needs_kit
def test_a_cell_without_a_stamp_or_a_stamp_without_a_cell_is_stale(tmp_path):
    path, netlists = build(tmp_path)
    liberty.write(library(["sg13g2_inv_4", "sg13g2_nand3_1"]), path, "test")
    netlists["sg13g2_nand3_1"] = netlists["sg13g2_inv_4"]
    assert sorted(stamps.stale(path, corner("typ"), netlists.__getitem__)) == [
        ("sg13g2_buf_8", "stamped but not in the library"), ("sg13g2_nand3_1", "no stamp")]


def test_missing_or_garbled_stamps_fail(tmp_path):
    path = tmp_path / "werom_sg13g2_typ.lib"
    with pytest.raises(WeromError, match="no stamps"):
        stamps.read(stamps.stamps_path(path))
    stamps.stamps_path(path).write_text('{"corner": "typ", "cells": {"sg13g2_inv_4": 3}}')
    with pytest.raises(WeromError, match="not a record of stamps"):
        stamps.read(stamps.stamps_path(path))
    stamps.stamps_path(path).write_text("{not json")
    with pytest.raises(WeromError, match="not a record of stamps"):
        stamps.read(stamps.stamps_path(path))


def test_a_missing_source_fails(tmp_path):
    with pytest.raises(WeromError, match="no file"):
        stamps._files([tmp_path / "none.py"])

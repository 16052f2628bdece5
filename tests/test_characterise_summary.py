import argparse
import json

import pytest

from werom.characterise import liberty, runner, summary
from werom.errors import WeromError


def table_record(cell, arc, share, kind="cell_rise"):
    unit = "fJ" if kind.endswith("_power") else "ps"
    return {"cell": cell, "arc": arc, "kind": kind, "points": 4, "passed": share <= 1.0,
            "worst": {"slew_ps": 57.6, "load_fF": 12.2, "unit": unit, "table": 101.0, "ngspice": 100.0, "error": 1.0,
                      "error_pct": 1.0, "share_of_bound": share}}


def library():
    arc = liberty.Arc("A", "Y", "negative_unate")
    index_1, index_2 = [18.6, 96.6, 6000.0], [1.0, 23.4, 600.0]
    arc.tables = {"cell_rise": liberty.Table(index_1, index_2, [[1.0, 2.0, 3.0], [4.0, 5.0, 6.0], [7.0, 8.0, 9.5]])}
    arc.energy = {"rise_power": liberty.Table(index_1[:2], index_2, [[1.0, 2.0, 3.0], [4.0, 5.0, 6.0]])}
    cell = liberty.Cell("sg13g2_inv_4", 10.9, [liberty.Pin("A", "input", rise_capacitance=12.0, fall_capacitance=12.0),
                                               liberty.Pin("Y", "output", function="!A")], [arc])
    return liberty.Library("werom_sg13g2_typ", 1.0, 1.2, 25.0, liberty.Thresholds(), [cell])


def build(tmp_path, tables=None, figures=None, points="centres"):
    folder = tmp_path / "liberty"
    path = folder / "werom_sg13g2_typ.lib"
    liberty.write(library(), path, "test")
    runner.write_points({"sg13g2_inv_4": {"A->Y": {"rise": [[18.6, 1.0], [96.6, 1.0]], "fall": [[18.6, 1.0]],
                                                   "rise_power": [[18.6, 1.0], [96.6, 600.0]], "fall_power": [[18.6, 1.0], [96.6, 600.0]]}}},
                        runner.points_path(path))
    reports = tmp_path / "reports"
    reports.mkdir()
    record = {"corner": "typ", "points": points, "commit": "abc1234",
              "tables": tables if tables is not None else [table_record("sg13g2_inv_4", "A->Y", 0.25), table_record("sg13g2_inv_4", "A->Y", 0.5),
                                                           table_record("sg13g2_inv_4", "A->Y", 0.75, "rise_power")]}
    (reports / "tables_typ.json").write_text(json.dumps(record))
    signoff = tmp_path / "report.json"
    signoff.write_text(json.dumps({"figures": figures if figures is not None else {"kit_median_error_typ_extracted_pct": 3.42}}))
    return argparse.Namespace(corner=["typ"], liberty_dir=str(folder), tables=str(reports), signoff=str(signoff),
                              out=str(tmp_path / "drivers.txt"))


def test_the_report_gives_grids_points_worst_and_median(tmp_path):
    args = build(tmp_path)
    assert summary.run(args) == 0
    text = (tmp_path / "drivers.txt").read_text()
    assert "typ (mos_tt, 1.20 V, 25 C): kit median 3.42% (limit 10%)" in text
    assert "centres checked at commit abc1234" in text
    lines = text.splitlines()
    at = next(k for k, line in enumerate(lines) if line.strip().startswith("sg13g2_inv_4"))
    assert "3x3" in lines[at] and "2x3" in lines[at] and " 5  " in lines[at] and "cell_rise" in lines[at] and "50% of the bound" in lines[at]
    assert "rise_power" in lines[at + 1] and "+1 fJ" in lines[at + 1] and "75% of the bound" in lines[at + 1]


@pytest.mark.parametrize("shares", [(0.25, 0.5), (0.5, 0.25)])
def test_the_worst_table_is_taken_in_either_order(shares):
    record = {"points": "centres", "tables": [table_record("c", "A->Y", share) for share in shares] + [table_record("c", "A->Y", 0.9, "fall_power")]}
    assert summary.worst_by_cell(record, "x")["c"]["worst"]["share_of_bound"] == 0.5
    record["tables"] += [table_record("c", "A->Y", share / 2, "rise_power") for share in shares]
    assert summary.worst_by_cell(record, "x", energy=True)["c"]["worst"]["share_of_bound"] == 0.9


def test_missing_or_garbled_inputs_fail(tmp_path):
    args = build(tmp_path, figures={"kit_median_error_slow_extracted_pct": 2.9})
    with pytest.raises(WeromError, match="no figure kit_median_error_typ_extracted_pct"):
        summary.run(args)
    (tmp_path / "report.json").write_text("{not json")
    with pytest.raises(WeromError, match="is not signoff report"):
        summary.run(args)
    (tmp_path / "report.json").unlink()
    with pytest.raises(WeromError, match="no signoff report"):
        summary.run(args)


def test_a_record_of_fixed_points_or_of_another_cell_is_refused(tmp_path):
    with pytest.raises(WeromError, match="no record of a check at every grid-cell centre"):
        summary.run(build(tmp_path / "fixed", points="fixed"))
    with pytest.raises(WeromError, match="holds no delay table of sg13g2_inv_4"):
        summary.run(build(tmp_path / "other", tables=[table_record("sg13g2_buf_8", "A->X", 0.3)]))
    with pytest.raises(WeromError, match="holds no energy table of sg13g2_inv_4"):
        summary.run(build(tmp_path / "timing", tables=[table_record("sg13g2_inv_4", "A->Y", 0.3)]))

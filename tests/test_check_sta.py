"""werom check sta."""

import shutil
import subprocess
from pathlib import Path

import pytest

from werom.characterise import kit
from werom.characterise.corners import corner
from werom.checks import sta as check
from werom.cli import main
from werom.errors import WeromError
from werom.tools import ngspice, sta

CASES = Path(__file__).parent / "cases" / "sta"
NETLIST = CASES / "sta_top.v"
LIBERTY = [str(Path(__file__).parents[1] / "liberty" / "werom_sg13g2_typ.lib")]

needs_sta = pytest.mark.needs("sta")
needs_kit_liberty = pytest.mark.needs(kit.liberty_path(corner("typ")))


def check_case(spef, folder, netlist=NETLIST):
    return check.check_spef(CASES / spef, netlist, "sta_top", LIBERTY, folder)


# the annotation report

CLEAN = "Found 0 unannotated drivers.\nFound 0 partially unannotated drivers.\n"


def test_clean_report():
    annotation = check.parse_annotation(CLEAN, "report")
    assert annotation.unannotated == []
    assert annotation.partial == {}


def test_report_with_both_lists():
    text = ("Found 2 unannotated drivers.\n in\n inverter_a/Y\n"
            "Found 1 partially unannotated drivers.\n buffer_in/X\n  buffer_out/A\n  inverter_a/A\n")
    annotation = check.parse_annotation(text, "report")
    assert annotation.unannotated == ["in", "inverter_a/Y"]
    assert annotation.partial == {"buffer_in/X": ["buffer_out/A", "inverter_a/A"]}


@pytest.mark.parametrize("text, message", [
    ("Found 2 unannotated drivers.\n a/Y\nFound 0 partially unannotated drivers.\n", "counts 2 unannotated drivers but lists 1"),
    ("Found 1 unannotated drivers.\n a/Y\n b/Y\nFound 0 partially unannotated drivers.\n", "counts 1 unannotated drivers but lists 2"),
    ("Found 0 unannotated drivers.\nFound 2 partially unannotated drivers.\n a/Y\n  b/A\n", "counts 2 partially unannotated drivers but lists 1"),
    ("Found 0 unannotated drivers.\nFound 1 partially unannotated drivers.\n a/Y\n  b/A\n c/Y\n", "counts 1 partially unannotated drivers but lists 2"),
])
def test_counts_and_lists_must_agree(text, message):
    with pytest.raises(WeromError, match=message):
        check.parse_annotation(text, "report")


@pytest.mark.parametrize("text", [
    "Found 0 unannotated drivers.\nNo parasitics read.\nFound 0 partially unannotated drivers.\n",
    "Found 1 unannotated drivers.\n\ta/Y\nFound 0 partially unannotated drivers.\n",
    "Found 1 unannotated drivers.\n  a/Y\nFound 0 partially unannotated drivers.\n",
    "Found 0 partially unannotated drivers.\nFound 0 unannotated drivers.\n",
    CLEAN + CLEAN,
    " a/Y\n" + CLEAN,
])
def test_garbled_report_lines_fail(text):
    with pytest.raises(WeromError, match="cannot read the annotation report line"):
        check.parse_annotation(text, "report")


@pytest.mark.parametrize("text", ["", "Found 0 unannotated drivers.\n"])
def test_incomplete_report_fails(text):
    with pytest.raises(WeromError, match="ends before both of its lists"):
        check.parse_annotation(text, "report")


# judging the report and the links

DRIVERS = {"in": ("in", 1), "buffer_in/X": ("n1", 2), "inverter_a/Y": ("n2", 1), "spare_low/L_LO": (None, 0)}


def test_loaded_nets_are_counted_and_floating_drivers_pass():
    annotation = check.parse_annotation("Found 1 unannotated drivers.\n spare_low/L_LO\nFound 0 partially unannotated drivers.\n", "report")
    assert check.annotation_problems(annotation, DRIVERS) == ([], 3, ["spare_low/L_LO"])


def test_unannotated_and_partly_annotated_nets_are_named():
    text = "Found 1 unannotated drivers.\n inverter_a/Y\nFound 1 partially unannotated drivers.\n buffer_in/X\n  buffer_out/A\n"
    problems, annotated, _ = check.annotation_problems(check.parse_annotation(text, "report"), DRIVERS)
    assert problems == ["net n2 is not annotated (driver inverter_a/Y, 1 load)",
                        "net n1 is partly annotated (driver buffer_in/X, missing buffer_out/A)"]
    assert annotated == 1


def test_unknown_driver_fails():
    annotation = check.parse_annotation("Found 1 unannotated drivers.\n ghost/Y\nFound 0 partially unannotated drivers.\n", "report")
    assert check.annotation_problems(annotation, DRIVERS)[0] == ["unannotated driver ghost/Y is not a driver of the netlist"]


def test_our_cell_linked_to_the_kit_fails():
    links = [("u1", "sg13g2_inv_4", "werom_sg13g2_typ", "/ours.lib"),
             ("u2", "sg13g2_buf_8", "sg13g2_stdcell_typ_1p20V_25C", "/kit.lib"),
             ("u3", "sg13g2_tielo", "sg13g2_stdcell_typ_1p20V_25C", "/kit.lib"),
             ("u4", "sg13g2_nand3_1", "-", "-")]
    problems, kit_cells = check.link_problems(links, {"/ours.lib"}, {"sg13g2_inv_4", "sg13g2_buf_8"}, Path("/kit.lib"))
    assert problems == ["instance u2 of sg13g2_buf_8, which our Liberty defines, is linked to sg13g2_stdcell_typ_1p20V_25C (/kit.lib)",
                        "instance u4 (sg13g2_nand3_1) is linked to no library"]
    assert kit_cells == ["sg13g2_tielo"]


def test_cells_of_the_netlist():
    text = """// test
`timescale 1ns/1ps
module inner (a, y); input a; output y;
  sg13g2_nand3_1 \\u[0] (.A(a), .B(a), .C(a), .Y(y)); /* sg13g2_xor2_1 x (.A(a)); */
endmodule
module outer (a, y);
  input a;
  output y;
  wire m;
  inner i1 (.a(a), .y(m));
  sg13g2_mux2_1
    u2 (.A0(m), .A1(a), .S(a), .X(y));
  assign y2 = m;
endmodule
"""
    assert check.netlist_cells(text) == {"sg13g2_nand3_1", "sg13g2_mux2_1"}
    assert check.netlist_cells((CASES / "sta_kit.v").read_text()) == {"sg13g2_buf_8", "sg13g2_inv_4", "sg13g2_tielo"}


# inputs and the tool

def test_missing_spef_fails(tmp_path):
    with pytest.raises(WeromError, match="absent.spef: no SPEF file"):
        check_case("absent.spef", tmp_path)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(WeromError, match="clean.spef: no netlist file"):
        check_case("clean.spef", tmp_path, netlist=tmp_path / "absent.v")


def test_missing_kit_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(ngspice, "KIT", "nokit")
    with pytest.raises(WeromError, match="no kit Liberty file .*/nokit/"):
        check_case("clean.spef", tmp_path, netlist=CASES / "sta_kit.v")


def test_missing_sta_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(shutil, "which", lambda name: None)
    with pytest.raises(WeromError, match="clean.spef: sta is not on PATH"):
        check_case("clean.spef", tmp_path)


def fake_sta(monkeypatch, outcome):
    monkeypatch.setattr(shutil, "which", lambda name: "/usr/bin/" + name)

    def run(command, cwd, **options):
        if isinstance(outcome, Exception):
            raise outcome
        returncode, report = outcome
        Path(cwd, "links.tsv").write_text(f"buffer_in\tsg13g2_buf_8\twerom_sg13g2_typ\t{LIBERTY[0]}\n")
        Path(cwd, "drivers.tsv").write_text("buffer_in/X\tn1\t2\n")
        Path(cwd, "annotation.rpt").write_text(report)
        return subprocess.CompletedProcess(command, returncode, stdout="")

    monkeypatch.setattr(sta.subprocess, "run", run)


@pytest.mark.parametrize("outcome, message", [
    (subprocess.TimeoutExpired("sta", 600), "did not finish in 600 s"),
    ((1, CLEAN), "sta exited 1"),
    ((0, "Found 0 unannotated drivers.\n?\nFound 0 partially unannotated drivers.\n"), "cannot read the annotation report line '\\?'"),
])
def test_failed_runs_fail(tmp_path, monkeypatch, outcome, message):
    fake_sta(monkeypatch, outcome)
    with pytest.raises(WeromError, match=f"clean.spef: .*{message}"):
        check_case("clean.spef", tmp_path)


# OpenSTA on the cases

@needs_sta
def test_clean_spef_passes(tmp_path):
    result = check_case("clean.spef", tmp_path)
    assert (result.annotated, result.kit_cells, result.floating) == (5, [], [])


@needs_sta
def test_net_not_in_the_netlist_fails_with_the_warning(tmp_path):
    with pytest.raises(WeromError, match=r"(?s)unknown_net.spef: .*sta: Warning \d+: .*unknown_net.spef line \d+, net spare not found"):
        check_case("unknown_net.spef", tmp_path)


@needs_sta
def test_left_out_net_fails(tmp_path):
    with pytest.raises(WeromError, match=r"(?s)no_n2.spef: .*net n2 is not annotated \(driver inverter_a/Y, 1 load\)"):
        check_case("no_n2.spef", tmp_path)


@needs_sta
@needs_kit_liberty
def test_kit_cells_are_noted(tmp_path, capsys):
    # The kit's Liberty has no pg_pin, so OpenSTA warns on every cell both libraries define.
    with pytest.raises(check.StaCheckError, match="Warning 1110: cell werom_sg13g2_typ/sg13g2_inv_4 port VDD not found") as failure:
        check_case("clean.spef", tmp_path, netlist=CASES / "sta_kit.v")
    assert failure.value.kit_cells == ["sg13g2_tielo"]
    assert "note: " in capsys.readouterr().out


@needs_sta
def test_command_passes_only_when_every_file_passes(tmp_path, capsys):
    arguments = ["check", "sta", "--verilog", str(NETLIST), "--top", "sta_top", "--liberty", LIBERTY[0], "--out", str(tmp_path)]
    assert main(arguments + ["--spef", str(CASES / "clean.spef")]) == 0
    assert capsys.readouterr().out == f"pass {CASES / 'clean.spef'}: 5 nets annotated\n"
    assert main(arguments + ["--spef", str(CASES / "clean.spef"), "--spef", str(CASES / "no_n2.spef")]) == 1
    printed = capsys.readouterr()
    assert "MISS" in printed.err and "net n2 is not annotated" in printed.err


@needs_sta
@needs_kit_liberty
def test_kit_only_takes_every_cell_from_the_kit(tmp_path):
    result = check.check_spef(CASES / "clean.spef", CASES / "sta_kit.v", "sta_top", [], tmp_path / "sta", kit_only=True)
    assert result.kit_cells == ["sg13g2_buf_8", "sg13g2_inv_4", "sg13g2_tielo"]
    assert result.annotated == 5


@needs_sta
@needs_kit_liberty
def test_kit_only_still_fails_an_unannotated_net(tmp_path):
    with pytest.raises(WeromError, match="net n2 is not annotated"):
        check.check_spef(CASES / "no_n2.spef", NETLIST, "sta_top", [], tmp_path / "sta", kit_only=True)


def test_kit_only_takes_no_liberty_of_ours(tmp_path):
    with pytest.raises(WeromError, match="kit_only takes no Liberty of ours"):
        check.check_spef(CASES / "clean.spef", NETLIST, "sta_top", LIBERTY, tmp_path / "sta", kit_only=True)


def test_no_liberty_without_kit_only_fails(tmp_path):
    with pytest.raises(WeromError, match="no Liberty of ours"):
        check.check_spef(CASES / "clean.spef", NETLIST, "sta_top", [], tmp_path / "sta")

"""werom check sta."""

import shutil
import subprocess
from pathlib import Path

import pytest

from werom.characterise import kit
from werom.characterise.corners import corner
from werom import sdf as views
from werom.checks import sta as check
from werom.cli import main
from werom.errors import WeromError
from werom.tools import ngspice, sta

CASES = Path(__file__).parent / "cases" / "sta"
NETLIST = CASES / "sta_top.v"
LIBERTY = [str(Path(__file__).parents[1] / "liberty" / "werom_sg13g2_typ.lib")]

needs_sta = pytest.mark.needs("sta")
needs_kit_liberty = pytest.mark.needs(kit.liberty_path(corner("typ")))


def check_case(spef, folder, netlist=NETLIST, liberties=None):
    return check.check_spef(CASES / spef, netlist, "sta_top", LIBERTY if liberties is None else liberties, folder)


def without_tie_cells(folder):
    """Our typical library less its tie cells, so that a netlist with a tie cell needs the kit's Liberty too."""
    from werom.characterise import liberty

    library = liberty.read(LIBERTY[0])
    library.cells = [cell for cell in library.cells if not cell.name.startswith("sg13g2_tie")]
    path = Path(folder) / "no_ties.lib"
    path.parent.mkdir(parents=True, exist_ok=True)
    liberty.write(library, path, "our typical library less its tie cells, for a test")
    return [str(path)]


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
        check_case("clean.spef", tmp_path, netlist=CASES / "sta_kit.v", liberties=without_tie_cells(tmp_path.parent / f"{tmp_path.name}_lib"))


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
        check_case("clean.spef", tmp_path, netlist=CASES / "sta_kit.v", liberties=without_tie_cells(tmp_path.parent / f"{tmp_path.name}_lib"))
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


# SDF and Tcl views beside the SPEF

VIEWS = Path(__file__).parent / "cases" / "sdf"


def check_views(sdf_case, transitions_case, folder):
    return check.check_spef(CASES / "clean.spef", NETLIST, "sta_top", LIBERTY, folder,
                            sdf=VIEWS / sdf_case, transitions=VIEWS / transitions_case)


def readback(delay=(11.0, 13.0), slew=(30.0, 31.0), annotated=True):
    wire = views.Wire("u1/Y", "u2/A", "internal", annotated, {"rise": delay, "fall": (9.0, 14.0)},
                      {"rise": slew, "fall": (35.0, 45.0)})
    return views.ReadBack({("u1/Y", "u2/A"): wire}, None, Path())


DELAYS = {("u1/Y", "u2/A"): ((11.0, 12.0, 13.0), (9.0, 10.0, 14.0))}
SLEWS = {"u2/A": {"rise": (30.0, 31.0), "fall": (35.0, 45.0)}}


@pytest.mark.parametrize("delay, slew", [((11.0009, 13.0), (30.0, 31.0)), ((11.0, 12.9991), (30.0, 31.0009))])
def test_views_within_float_precision_pass(delay, slew):
    assert check.view_problems(readback(delay, slew), DELAYS, SLEWS) == []


@pytest.mark.parametrize("delay, message", [
    ((11.0011, 13.0), "wire u1/Y -> u2/A rise: OpenSTA uses 11.0011 to 13 ps where the SDF gives 11 to 13 ps"),
    ((10.9989, 13.0), "wire u1/Y -> u2/A rise: OpenSTA uses 10.9989 to 13 ps"),
    ((11.0, 13.0011), "OpenSTA uses 11 to 13.0011 ps"),
    ((11.0, 12.9989), "OpenSTA uses 11 to 12.9989 ps"),
    ((13.0, 11.0), "OpenSTA uses 13 to 11 ps"),
])
def test_delays_off_the_sdf_fail(delay, message):
    problems = check.view_problems(readback(delay=delay), DELAYS, SLEWS)
    assert len(problems) == 1 and message in problems[0]


@pytest.mark.parametrize("slew, message", [
    ((30.0011, 31.0), "load u2/A rise: OpenSTA uses slews of 30.0011 to 31 ps where the Tcl gives 30 to 31 ps"),
    ((29.9989, 31.0), "load u2/A rise: OpenSTA uses slews of 29.9989 to 31 ps"),
    ((31.0, 30.0), "load u2/A rise: OpenSTA uses slews of 31 to 30 ps"),
])
def test_slews_off_the_transitions_fail(slew, message):
    problems = check.view_problems(readback(slew=slew), DELAYS, SLEWS)
    assert len(problems) == 1 and problems[0].startswith(message)


def test_wire_and_load_left_out_of_the_views_fail():
    assert check.view_problems(readback(), {}, {}) == ["wire u1/Y -> u2/A has no annotated entry in the SDF",
                                                      "load u2/A has no assigned transition"]
    assert check.view_problems(readback(annotated=False), DELAYS, SLEWS) == ["wire u1/Y -> u2/A has no annotated entry in the SDF"]
    assert check.view_problems(readback(), DELAYS, {**SLEWS, "u3/A": SLEWS["u2/A"]}) == ["u3/A has an assigned transition but loads no wire"]


def test_sdf_goes_with_its_transitions(tmp_path):
    with pytest.raises(WeromError, match="clean.spef: an SDF file is read with its transitions file"):
        check.check_spef(CASES / "clean.spef", NETLIST, "sta_top", LIBERTY, tmp_path, sdf=VIEWS / "sta_top.sdf")


@pytest.mark.parametrize("sdf, transitions, message", [
    (["a.sdf"], [], "--sdf and --transitions go together"),
    ([], ["a.tcl"], "--sdf and --transitions go together"),
    (["a.sdf", "b.sdf"], ["a.tcl", "b.tcl"], "2 --sdf for 1 --spef"),
    (["a.sdf"], ["a.tcl", "b.tcl"], "2 --transitions for 1 --spef"),
])
def test_views_pair_with_the_spef_files(sdf, transitions, message):
    with pytest.raises(WeromError, match=message):
        check.paired(["a.spef"], sdf, transitions)


def test_views_are_paired_in_order():
    assert check.paired(["a.spef", "b.spef"], ["a.sdf", "b.sdf"], ["a.tcl", "b.tcl"]) == [
        ("a.spef", "a.sdf", "a.tcl"), ("b.spef", "b.sdf", "b.tcl")]
    assert check.paired(["a.spef"], [], []) == [("a.spef", None, None)]


@pytest.mark.parametrize("sdf_case, message", [
    ("truncated.sdf", r"truncated.sdf:21: this '\(' is never closed"),
    ("min_above_max.sdf", "buffer_in/X -> inverter_a/A rise delay 14.75:13:12.25 is not ordered min <= typ <= max"),
])
def test_bad_sdf_fails_before_opensta(tmp_path, monkeypatch, sdf_case, message):
    monkeypatch.setattr(shutil, "which", lambda name: None)
    with pytest.raises(WeromError, match=message):
        check_views(sdf_case, "sta_top.tcl", tmp_path)


@needs_sta
def test_views_pass(tmp_path):
    result = check_views("sta_top.sdf", "sta_top.tcl", tmp_path)
    assert (result.annotated, result.wires) == (5, 6)


@needs_sta
def test_wire_left_out_of_the_sdf_fails(tmp_path):
    with pytest.raises(WeromError, match=r"(?s)1 problem, .*wire inverter_a/Y -> inverter_b/A has no annotated entry in the SDF"):
        check_views("no_inverter_b.sdf", "sta_top.tcl", tmp_path)


@needs_sta
def test_transition_on_a_pin_that_does_not_exist_fails(tmp_path):
    with pytest.raises(WeromError, match=r"sta \(views\): Warning 363: ghost_pin.tcl line 14, pin 'inverter_c/A' not found"):
        check_views("sta_top.sdf", "ghost_pin.tcl", tmp_path)


@needs_sta
def test_command_checks_the_views(tmp_path, capsys):
    arguments = ["check", "sta", "--verilog", str(NETLIST), "--top", "sta_top", "--liberty", LIBERTY[0], "--out", str(tmp_path),
                 "--spef", str(CASES / "clean.spef"), "--transitions", str(VIEWS / "sta_top.tcl")]
    assert main(arguments + ["--sdf", str(VIEWS / "sta_top.sdf")]) == 0
    assert capsys.readouterr().out == f"pass {CASES / 'clean.spef'}: 5 nets annotated, 6 wires timed from the SDF and Tcl views\n"
    assert main(arguments + ["--sdf", str(VIEWS / "no_inverter_b.sdf")]) == 1
    assert "has no annotated entry in the SDF" in capsys.readouterr().err

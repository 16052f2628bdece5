"""werom check layout."""

from pathlib import Path

import pytest

from werom.checks import layout as check
from werom.cli import main
from werom.def_file import read_def
from werom.verilog_netlist import read_netlist

CASES = Path("tests/cases/layout")


def _run(capsys, source="source.v", routed="source.v", layout="source.def", top=None):
    argv = ["check", "layout", "--source", str(CASES / source), "--routed", str(CASES / routed), "--def", str(CASES / layout)]
    if top:
        argv += ["--top", top]
    status = main(argv)
    captured = capsys.readouterr()
    return status, captured.out, captured.err


def _findings(source="source.v", routed="source.v", layout="source.def"):
    found = check.compare(
        read_netlist(CASES / source)["small"], read_netlist(CASES / routed)["small"], read_def(CASES / layout)
    )
    return {finding.kind: finding.items for finding in found if finding.items}


# layouts that keep the source

@pytest.mark.parametrize("routed", ["source.v", "routed_same.v"])
def test_identical_layout_passes(capsys, routed):
    status, out, err = _run(capsys, routed=routed)
    assert status == 0
    assert err == ""
    assert out == "pass small: 6 instances, 7 nets and 4 ports as in tests/cases/layout/source.v, 6 DEF components, none physical-only\n"


def test_renamed_net_passes_with_a_note(capsys):
    status, out, err = _run(capsys, routed="routed_renamed.v")
    assert status == 0
    assert err == ""
    assert "note nets renamed with the same pins (1): n1 -> net7\n" in out
    assert out.splitlines()[-1].startswith("pass small:")


def test_top_given_by_name(capsys):
    assert _run(capsys, top="small")[0] == 0


# netlist differences, each in both orders where two lists are compared

def test_added_buffer(capsys):
    status, out, err = _run(capsys, routed="routed_buffer.v")
    assert status == 1
    assert "MISS instances only in the routed netlist (1): rebuffer1 (sg13g2_buf_2)\n" in err
    assert ("MISS nets connected differently (1): source n2 {u_buf/A u_nand/Y u_spare/A} "
            "routed as n2 {u_nand/Y u_spare/A}, net1 {u_buf/A}\n") in err
    assert "FAIL small: 2 differences of 2 kinds in " in out


def test_removed_buffer(capsys):
    status, out, err = _run(capsys, source="routed_buffer.v", layout="buffer.def")
    assert status == 1
    assert err == (
        "MISS instances only in the source (1): rebuffer1 (sg13g2_buf_2)\n"
        "MISS nets connected differently (1): source n2 {u_nand/Y u_spare/A}, net1 {u_buf/A} "
        "routed as n2 {u_buf/A u_nand/Y u_spare/A}\n"
    )


def test_resized_cell_both_ways():
    assert _findings(routed="routed_resized.v") == {"cells changed": ["u_inv sg13g2_inv_4 -> sg13g2_inv_2"]}
    assert _findings(source="routed_resized.v", layout="resized.def") == {"cells changed": ["u_inv sg13g2_inv_2 -> sg13g2_inv_4"]}


def test_loads_swapped_between_nets(capsys):
    status, out, err = _run(capsys, routed="routed_swapped.v")
    assert status == 1
    assert err == (
        "MISS nets connected differently (1): source n1 {u_inv/Y u_load/A u_nand/A}, n2 {u_buf/A u_nand/Y u_spare/A} "
        "routed as n1 {u_buf/A u_inv/Y u_nand/A}, n2 {u_load/A u_nand/Y u_spare/A}\n"
    )
    assert "FAIL small: 1 difference of 1 kind in " in out


def test_inputs_of_one_cell_swapped():
    found = _findings(routed="routed_pins_swapped.v")
    assert found == {"nets connected differently": [
        "source b {port b u_nand/B}, n1 {u_inv/Y u_load/A u_nand/A} routed as b {port b u_nand/A}, n1 {u_inv/Y u_load/A u_nand/B}"
    ]}


def test_open_pin_both_ways():
    assert _findings(routed="routed_open.v") == {
        "pins connected on one side only": ["u_load/Y on z in the source, open in the routed netlist"]
    }
    assert _findings(source="routed_open.v") == {
        "pins connected on one side only": ["u_load/Y open in the source, on z in the routed netlist"]
    }


def test_open_pin_left_out_or_written_empty(tmp_path):
    text = (CASES / "routed_open.v").read_text().replace(", .Y())", ")")
    (tmp_path / "left_out.v").write_text(text)
    assert ".Y" not in text.split("u_load")[1].split(";")[0]
    assert _findings(routed=tmp_path / "left_out.v") == _findings(routed="routed_open.v")


def test_ports_both_ways():
    assert _findings(routed="routed_port.v") == {"ports only in the routed netlist": ["c (input)"]}
    assert _findings(source="routed_port.v") == {"ports only in the source": ["c (input)"]}


def test_port_direction():
    assert _findings(routed="routed_direction.v") == {"port directions changed": ["b input -> inout"]}
    assert _findings(source="routed_direction.v") == {"port directions changed": ["b inout -> input"]}


def test_nets_joined_by_assign():
    source = read_netlist(CASES / "source.v")["small"]
    routed = read_netlist(CASES / "source.v")["small"]
    routed.instances["u_load"].pins["A"] = "n1_copy"
    routed.assigns.append(("n1_copy", "n1"))
    found = {finding.kind: finding.items for finding in check.compare_nets(source, routed) if finding.items}
    assert found == {"nets renamed with the same pins": ["n1 -> n1=n1_copy"]}


# DEF differences

@pytest.mark.parametrize("layout, name, master, kind", [
    ("antenna.def", "ANTENNA_u_nand_A", "sg13g2_antennanp", "antenna"),
    ("fill.def", "FILLER_0_12", "sg13g2_fill_1", "fill"),
])
def test_physical_only_cell_in_the_def(capsys, layout, name, master, kind):
    status, out, err = _run(capsys, layout=layout)
    assert status == 1
    assert f"MISS DEF components not in the source (1): {name} ({master})\n" in err
    assert f"MISS DEF components of physical-only cells (1): {name} {master} ({kind})\n" in err
    assert "FAIL small: 2 differences of 2 kinds in " in out


@pytest.mark.parametrize("master, kind", [
    ("sg13g2_antennanp", "antenna"),
    ("sg13g2_fill_8", "fill"),
    ("sg13g2_decap_4", "decap"),
    ("TAPCELL_MADE_UP", "tap"),
    ("sg13g2_inv_4", None),
    ("sg13g2_tiehi", None),
])
def test_physical_kind(master, kind):
    assert check.physical_kind(master) == kind


def test_decap_named_like_a_source_instance(tmp_path):
    text = (CASES / "source.def").read_text().replace("u_spare sg13g2_xor2_1", "u_spare sg13g2_decap_4")
    (tmp_path / "decap.def").write_text(text)
    found = _findings(layout=tmp_path / "decap.def")
    assert found == {
        "DEF masters other than the source cell": ["u_spare sg13g2_xor2_1 -> sg13g2_decap_4"],
        "DEF components of physical-only cells": ["u_spare sg13g2_decap_4 (decap)"],
    }


def test_def_components_both_ways():
    assert _findings(layout="buffer.def") == {"DEF components not in the source": ["rebuffer1 (sg13g2_buf_2)"]}
    assert _findings(layout="missing.def") == {"source instances missing from the DEF": ["u_spare (sg13g2_xor2_1)"]}


def test_def_master_both_ways():
    assert _findings(layout="resized.def") == {"DEF masters other than the source cell": ["u_inv sg13g2_inv_4 -> sg13g2_inv_2"]}
    assert _findings(source="routed_resized.v", routed="routed_resized.v") == {
        "DEF masters other than the source cell": ["u_inv sg13g2_inv_2 -> sg13g2_inv_4"]
    }


def test_def_of_another_design(tmp_path):
    (tmp_path / "other.def").write_text((CASES / "source.def").read_text().replace("DESIGN small ;", "DESIGN other ;"))
    assert _findings(layout=tmp_path / "other.def") == {"DEF of another design": ["DEF design other, source top small"]}


# report lines

def test_long_lists_are_cut():
    finding = check.Finding("DEF components not in the source", [f"FILLER_{index}" for index in range(11)])
    assert check.line_of(finding) == (
        "MISS DEF components not in the source (11): "
        + "; ".join(f"FILLER_{index}" for index in range(check.SHOWN))
        + " and 3 more"
    )


# inputs that cannot be compared

@pytest.mark.parametrize("name", ["missing_semicolon.v", "positional.v", "truncated.v", "unbalanced.v", "unknown_statement.v"])
def test_garbled_netlist_fails(capsys, name):
    for source, routed in (("source.v", name), (name, "source.v")):
        status, out, err = _run(capsys, source=source, routed=routed)
        assert status == 1
        assert out == ""
        assert err.startswith(f"werom: error: tests/cases/layout/{name}:")


def test_truncated_def_fails(capsys):
    status, out, err = _run(capsys, layout="truncated.def")
    assert status == 1
    assert err == "werom: error: tests/cases/layout/truncated.def: no NETS section\n"


@pytest.mark.parametrize("which", ["source", "routed", "layout"])
def test_missing_file_fails(capsys, which):
    status, out, err = _run(capsys, **{which: "absent"})
    assert status == 1
    assert "tests/cases/layout/absent: cannot read" in err


def test_absent_top_fails(capsys):
    status, out, err = _run(capsys, top="netbench")
    assert status == 1
    assert err == "werom: error: tests/cases/layout/source.v: no module netbench\n"


def test_routed_netlist_without_the_top_fails(capsys, tmp_path):
    (tmp_path / "other.v").write_text((CASES / "source.v").read_text().replace("module small", "module other"))
    status, out, err = _run(capsys, routed=tmp_path / "other.v")
    assert status == 1
    assert err == f"werom: error: {tmp_path / 'other.v'}: no module small\n"


def test_several_modules_need_a_top(capsys, tmp_path):
    text = (CASES / "source.v").read_text()
    (tmp_path / "two.v").write_text(text + text.replace("module small", "module spare"))
    status, out, err = _run(capsys, source=tmp_path / "two.v")
    assert status == 1
    assert "holds modules small, spare; name the top with --top" in err
    assert _run(capsys, source=tmp_path / "two.v", top="small")[0] == 0

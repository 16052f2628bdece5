"""werom check extraction, and werom extract followed by the check on tinybench."""

import re
from pathlib import Path

import pytest

from werom import cli, def_file, extract, verilog_netlist
from werom.checks import extraction as check
from werom.errors import WeromError

CASE = Path(__file__).parent / "cases" / "extraction"
LEF = CASE / "cells.lef"
RCX_TEXT = (CASE / "rcx.spef").read_text()

# totals of the SPEF that werom extract writes for tinybench, fF
OURS = {"in0": 1.7, "n1": 3.1, "n2": 0.58}


def edit(text, old, new):
    assert text.count(old) == 1, old
    return text.replace(old, new)


def case_files(tmp_path, **texts):
    """The tinybench inputs, any of them (def, ext, res, verilog, rcx) replaced by the given text."""
    names = {"def": "tinybench.def", "ext": "tinybench.ext", "res": "tinybench.res.ext", "verilog": "tinybench.v", "rcx": "rcx.spef"}
    paths = {}
    for key, name in names.items():
        paths[key] = CASE / name
        if key in texts:
            paths[key] = tmp_path / name
            paths[key].write_text(texts[key])
    return paths


def run_extract(tmp_path, paths):
    out = tmp_path / "werom.spef"
    status = cli.main(["extract", "--def", str(paths["def"]), "--ext", str(paths["ext"]), "--res-ext", str(paths["res"]),
                       "--lef", str(LEF), "--out", str(out)])
    assert status == 0
    return out


def run_check(tmp_path, paths, ours, pending_rows=()):
    pending = tmp_path / "pending"
    pending.write_text("# open items\nwerom:unbuilt:plots  pole plots are not built\n" + "".join(f"{row}\n" for row in pending_rows))
    return cli.main(["check", "extraction", "--spef", str(ours), "--def", str(paths["def"]), "--ext", str(paths["ext"]),
                     "--lef", str(LEF), "--verilog", str(paths["verilog"]), "--rcx", str(paths["rcx"]),
                     "--report", str(tmp_path / "report" / "rcx.txt"), "--pending", str(pending)])


@pytest.fixture(scope="module")
def ours(tmp_path_factory):
    """Our SPEF of tinybench, written once."""
    folder = tmp_path_factory.mktemp("ours")
    return run_extract(folder, case_files(folder))


def rcx_with_totals(totals):
    """The OpenRCX case with each net's capacitors scaled to the given total, fF."""
    names = dict(re.findall(r"^\*(\d+) (\S+)$", RCX_TEXT, re.M))
    sections = re.split(r"(?=^\*D_NET )", RCX_TEXT, flags=re.M)
    result = [sections[0]]
    for section in sections[1:]:
        reference, total = re.match(r"\*D_NET (\S+) (\S+)", section).groups()
        name = names.get(reference.lstrip("*"), reference)
        factor = totals[name] / 1000 / float(total)
        head, caps = section.split("*CAP\n", 1)
        caps, rest = caps.split("*RES\n", 1)
        lines = []
        for line in caps.splitlines():
            fields = line.split()
            fields[-1] = f"{float(fields[-1]) * factor:.15g}"
            lines.append(" ".join(fields))
        head = head.replace(f"*D_NET {reference} {total}", f"*D_NET {reference} {totals[name] / 1000:.15g}")
        result.append(head + "*CAP\n" + "\n".join(lines) + "\n*RES\n" + rest)
    return "".join(result)


# capacitance against the .ext file


@pytest.mark.parametrize("value", [1.0009, 0.9991])
def test_capacitance_within_tolerance(value):
    assert check.compare_capacitance({"n1": value, "n2": 250.0}, {"n1": 1.0, "n2": 250.2}) == []


@pytest.mark.parametrize("value, percent", [(1.0011, "0.110%"), (0.9989, "0.110%")])
def test_capacitance_outside_tolerance(value, percent):
    problems = check.compare_capacitance({"n1": value, "n2": 250.0}, {"n1": 1.0, "n2": 250.2})
    assert len(problems) == 1
    assert problems[0].startswith("n1: ") and percent in problems[0]


def test_net_on_one_side_only_is_named():
    problems = check.compare_capacitance({"n1": 1.0, "spare": 2.0}, {"n1": 1.0, "lost": 3.0})
    assert problems == ["lost: in the .ext file but not in the SPEF", "spare: in the SPEF but not in the .ext file"]


def test_ext_totals_by_hand():
    layout = def_file.read_def(CASE / "tinybench.def")
    totals = check.ext_totals(extract.read_ext(CASE / "tinybench.ext"), layout, def_file.read_lef([LEF]))
    assert totals == pytest.approx({
        "in0": (1200 - 150 + 300 + 100 + 250) / 1000,
        "n1": (2000 + 700 - 200 - 80 + 400 + 60 + 250 + 90 - 120) / 1000,
        "n2": (500 - 40 + 150 + 90 - 120) / 1000,
    })


def test_ext_totals_of_shorted_nets_fail(tmp_path):
    text = edit((CASE / "tinybench.ext").read_text(), 'merge "m1_2300_900#" "m2_4100_950#"\n',
                'merge "m1_2300_900#" "m2_4100_950#"\nmerge "m1_6200_1000#" "m2_4100_950#"\n')
    path = tmp_path / "tinybench.ext"
    path.write_text(text)
    layout = def_file.read_def(CASE / "tinybench.def")
    with pytest.raises(WeromError, match="nets n1 and n2 share a node"):
        check.ext_totals(extract.read_ext(path), layout, def_file.read_lef([LEF]))


# pins against the routed netlist

ROUTED = {"n1": {"u_inv:Y", "u_buf:A", "u_nand:A"}, "in0": {"in0", "u_inv:A"}}


def test_same_pins_pass():
    assert check.compare_pins({name: set(pins) for name, pins in ROUTED.items()}, ROUTED) == []


def test_renamed_net_of_the_same_pins_passes():
    assert check.compare_pins({"net7": {"u_buf:A", "u_nand:A", "u_inv:Y"}, "in0": {"in0", "u_inv:A"}}, ROUTED) == []


def test_extra_pin_fails():
    written = {"n1": ROUTED["n1"] | {"u_tie:L_LO"}, "in0": ROUTED["in0"]}
    assert check.compare_pins(written, ROUTED) == [
        "n1: pins differ from the routed netlist (extra u_tie:L_LO, missing none)"]


def test_missing_pin_fails():
    written = {"n1": ROUTED["n1"] - {"u_nand:A"}, "in0": ROUTED["in0"]}
    assert check.compare_pins(written, ROUTED) == [
        "n1: pins differ from the routed netlist (extra none, missing u_nand:A)"]


def test_routed_net_missing_from_the_spef_fails():
    assert check.compare_pins({"in0": ROUTED["in0"]}, ROUTED) == [
        "n1: a net of the routed netlist with 3 pins is not in the SPEF"]


NETLIST = """
module top (a, y, z);
  input a;
  output y;
  output z;
  wire n1;
  wire n2;
  wire open;
  sg13g2_inv_4 u1 (.A(a), .Y(n1));
  sg13g2_inv_4 u2 (.A(n1), .Y(n2));
  sg13g2_buf_8 u3 (.A(n2), .X(open));
  assign y = n1;
  assign z = y;
endmodule
"""


def test_netlist_pins_join_nets_through_assigns():
    pins = check.netlist_pins(verilog_netlist.parse(NETLIST)["top"])
    assert sorted(map(sorted, pins.values())) == [["a", "u1:A"], ["u1:Y", "u2:A", "y", "z"], ["u2:Y", "u3:A"]]


def test_netlist_pins_of_the_case():
    module = verilog_netlist.read_netlist(CASE / "tinybench.v")["tinybench"]
    assert check.netlist_pins(module) == {
        "in0": {"in0", "u_inv:A"},
        "n1": {"u_inv:Y", "u_buf:A", "u_nand:A"},
        "n2": {"u_tie:L_LO", "u_nand:B"},
    }


# OpenRCX


def test_ratios():
    assert check.rcx_ratios({"a": 2.0, "b": 1.0}, {"b": 0.8, "a": 2.5}) == pytest.approx({"a": 0.8, "b": 1.25})


@pytest.mark.parametrize("ours, rcx, message", [
    ({"a": 1.0, "b": 1.0}, {"a": 1.0}, "nets in only one of the two SPEF files: b"),
    ({"a": 1.0}, {"a": 1.0, "c": 1.0}, "nets in only one of the two SPEF files: c"),
    ({"a": 1.0, "b": 1.0}, {"a": 1.0, "b": 0.0}, "b: OpenRCX gives 0.0 fF"),
    ({"a": 1.0, "b": 1.0}, {"a": -1.0, "b": 1.0}, "a: OpenRCX gives -1.0 fF"),
])
def test_ratios_fail(ours, rcx, message):
    with pytest.raises(WeromError, match=re.escape(message)):
        check.rcx_ratios(ours, rcx)


@pytest.mark.parametrize("ratio, outside", [
    (0.8, False), (0.80001, False), (0.79999, True),
    (1.25, False), (1.24999, False), (1.25001, True),
])
def test_outliers(ratio, outside):
    assert check.outliers({"a": 1.0, "b": ratio}) == ({"b": ratio} if outside else {})


@pytest.mark.parametrize("ratios", [{"a": 0.7, "b": 1.3, "c": 1.0}, {"c": 1.0, "b": 1.3, "a": 0.7}])
def test_report_names_the_lowest_and_highest(ratios):
    text, median = check.report_text(ratios, dict(ratios), dict.fromkeys(ratios, 1.0), "werom check extraction")
    assert median == 1.0
    assert "Lowest ratio: 0.700 (a)" in text
    assert "Highest ratio: 1.300 (b)" in text
    table = text.split("ratio\n", 1)[1].splitlines()
    assert [line.split()[0] for line in table] == ["a", "b"]


def test_report_with_the_extremes_swapped():
    ratios = {"a": 1.3, "b": 0.7, "c": 1.0}
    text, _ = check.report_text(ratios, ratios, dict.fromkeys(ratios, 1.0), "werom check extraction")
    assert "Lowest ratio: 0.700 (b)" in text
    assert "Highest ratio: 1.300 (a)" in text


# the median limit through the command

MEDIAN_ROW = "werom:miss:extraction-rcx-median  median of werom over OpenRCX is off"


def ratio_totals(ratios):
    return {name: OURS[name] / ratio for name, ratio in ratios.items()}


@pytest.mark.parametrize("ratios, met", [
    ({"in0": 0.9 + 1e-6, "n1": 0.85, "n2": 1.0}, True),
    ({"in0": 0.9 - 1e-6, "n1": 0.85, "n2": 1.0}, False),
    ({"in0": 1.0, "n1": 1.2, "n2": 1.1 - 1e-6}, True),
    ({"in0": 1.0, "n1": 1.2, "n2": 1.1 + 1e-6}, False),
    ({"in0": 1.2, "n1": 1.1 + 1e-6, "n2": 0.85}, False),
])
@pytest.mark.parametrize("listed", [False, True])
def test_median_limit(tmp_path, ours, capsys, ratios, met, listed):
    paths = case_files(tmp_path, rcx=rcx_with_totals(ratio_totals(ratios)))
    status = run_check(tmp_path, paths, ours, [MEDIAN_ROW] if listed else [])
    out, err = capsys.readouterr()
    assert status == (0 if met != listed else 1)
    assert ("within 0.9 to 1.1" in out) == met
    assert ("remove the row" in err) == (met and listed)
    assert "capacitance: 3 nets" in out and ", 0 differ by more than 0.1%" in out
    assert "pins: 3 nets against" in out and ", 0 differ\n" in out


def test_report_written(tmp_path, ours):
    paths = case_files(tmp_path, rcx=rcx_with_totals(ratio_totals({"in0": 1.3, "n1": 1.0, "n2": 0.95})))
    assert run_check(tmp_path, paths, ours) == 0
    report = (tmp_path / "report" / "rcx.txt").read_text()
    assert "Median ratio (werom / OpenRCX): 1.000, limit 0.9 to 1.1" in report
    assert re.search(r"^in0 +1\.700 +1\.308 +1\.300$", report, re.M)
    assert "Lowest ratio: 0.950 (n2)" in report


def test_pending_row_without_reason_fails(tmp_path, ours):
    pending = tmp_path / "pending"
    pending.write_text("werom:miss:extraction-rcx-median\n")
    paths = case_files(tmp_path)
    with pytest.raises(WeromError, match="has no reason"):
        check.run(cli.build_parser().parse_args([
            "check", "extraction", "--spef", str(ours), "--def", str(paths["def"]), "--ext", str(paths["ext"]),
            "--lef", str(LEF), "--verilog", str(paths["verilog"]), "--rcx", str(paths["rcx"]),
            "--report", str(tmp_path / "report.txt"), "--pending", str(pending)]))


# werom extract, then werom check extraction


def test_extract_then_check(tmp_path, capsys):
    paths = case_files(tmp_path)
    written = run_extract(tmp_path, paths)
    assert "wrote" in capsys.readouterr().out
    assert run_check(tmp_path, paths, written) == 0
    out = capsys.readouterr().out
    assert "median ratio 1.055 over 3 nets, within 0.9 to 1.1" in out
    assert "Median ratio (werom / OpenRCX): 1.055" in (tmp_path / "report" / "rcx.txt").read_text()


def test_check_finds_a_changed_capacitor(tmp_path, ours, capsys):
    text = edit(ours.read_text(), "*D_NET n2 0.58\n", "*D_NET n2 0.581\n")
    text = edit(text, "2 n2:1 0.29\n", "2 n2:1 0.291\n")
    changed = tmp_path / "changed.spef"
    changed.write_text(text)
    assert run_check(tmp_path, case_files(tmp_path), changed) == 1
    assert "capacitance: n2: 0.581 fF written, 0.58 fF in the .ext file (0.172%)" in capsys.readouterr().err


def test_check_finds_a_pin_missing_from_the_netlist(tmp_path, ours, capsys):
    verilog = edit((CASE / "tinybench.v").read_text(), "sg13g2_nand2_1 u_nand (.A(n1),", "sg13g2_nand2_1 u_nand (.A(),")
    assert run_check(tmp_path, case_files(tmp_path, verilog=verilog), ours) == 1
    assert "pins: n1: pins differ from the routed netlist (extra u_nand:A, missing none)" in capsys.readouterr().err


def test_escaped_names_pass(tmp_path):
    layout = edit((CASE / "tinybench.def").read_text(), "    - n2 ( u_tie L_LO )", "    - tie.lo ( u.tie L_LO )")
    layout = edit(layout, "    - u_tie sg13g2_tielo", "    - u.tie sg13g2_tielo")
    verilog = (CASE / "tinybench.v").read_text().replace(" wire n2;", " wire \\tie.lo ;").replace("(n2)", "(\\tie.lo )")
    verilog = edit(verilog, "sg13g2_tielo u_tie", "sg13g2_tielo \\u.tie ")
    rcx = edit(edit(RCX_TEXT, "*2 n2", "*2 tie\\.lo"), "*6 u_tie", "*6 u\\.tie")
    paths = case_files(tmp_path, **{"def": layout, "verilog": verilog, "rcx": rcx})
    assert run_check(tmp_path, paths, run_extract(tmp_path, paths)) == 0


def test_unrouted_net_of_one_pin_passes(tmp_path):
    layout = edit((CASE / "tinybench.def").read_text(), "NETS 3 ;", "NETS 4 ;")
    layout = edit(layout, "END NETS", "    - nc ( u_nand Y ) + USE SIGNAL ;\nEND NETS")
    ext = (CASE / "tinybench.ext").read_text() + 'cap "m1_6200_1000#" "sg13g2_nand2_1_0/Y" 20\n'
    verilog = edit((CASE / "tinybench.v").read_text(), ".Y());", ".Y(nc));").replace(" wire n2;", " wire n2;\n wire nc;")
    rcx = rcx_with_totals({"in0": 1.7, "n1": 3.1, "n2": 0.6})
    paths = case_files(tmp_path, **{"def": layout, "ext": ext, "verilog": verilog, "rcx": rcx})
    written = run_extract(tmp_path, paths)
    assert run_check(tmp_path, paths, written) == 0

    # the 20 aF to the open output stays on n2 as grounded capacitance
    assert "\n*D_NET n2 0.6\n" in written.read_text()

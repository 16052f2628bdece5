import pytest

from werom import sdf, timing
from werom.characterise import liberty
from werom.checks import sdf as check
from werom.errors import WeromError
from werom.verilog_netlist import parse

CHAIN = """
module chain (a, y);
  input a;
  output y;
  wire n1, n2, hi;
  sg13g2_tiehi t1 (.L_HI(hi));
  sg13g2_inv_4 u1 (.A(a), .Y(n1));
  sg13g2_nand3_1 u2 (.A(n1), .B(hi), .C(hi), .Y(n2));
  sg13g2_inv_4 u3 (.A(n1));
  sg13g2_buf_8 u4 (.A(n2), .X(y));
endmodule
"""


def design(text=CHAIN):
    return timing.read_design(next(iter(parse(text).values())))


def test_chains_run_from_each_input_to_the_last_driver():
    (chain,) = check.chains(design())
    assert chain == [("u1", "sg13g2_inv_4", "A", {}, "n1"), ("u2", "sg13g2_nand3_1", "A", {"B": 1, "C": 1}, "n2"),
                     ("u4", "sg13g2_buf_8", "A", {}, "y")]


def test_a_branch_gives_two_chains():
    text = CHAIN.replace("sg13g2_inv_4 u3 (.A(n1));", "wire n3;\n  sg13g2_inv_4 u3 (.A(n1), .Y(n3));")
    found = check.chains(design(text))
    assert [[stage[0] for stage in chain] for chain in found] == [["u1", "u2", "u4"], ["u1", "u3"]]


@pytest.mark.parametrize("ours, ngspice, passed", [(105.0, 100.0, True), (105.01, 100.0, False), (94.99, 100.0, False),
                                                   (12.0, 10.0, True), (7.99, 10.0, False)])
def test_comparison_limits(ours, ngspice, passed):
    assert check.Comparison("n1", "u2/A", "rise", "wire delay", ours, ngspice).passed is passed


def wire(delay_min, delay_max, slew_min, slew_max):
    edges = {edge: (delay_min, delay_max) for edge in ("rise", "fall")}
    slews = {edge: (slew_min, slew_max) for edge in ("rise", "fall")}
    return sdf.Wire("u1/Y", "u2/A", "internal", True, edges, slews)


def test_min_and_max_are_each_held_to_the_run():
    found = design()
    reference = {("n1", "u2/A", "rise"): (20.0, 60.0)}
    readback = sdf.ReadBack({("u1/Y", "u2/A"): wire(20.5, 21.5, 59.0, 62.0)}, None, None)
    results = {item.figure: item for item in check.compare_design(readback, found, reference)}
    assert results["wire delay min"].passed and results["wire delay max"].passed
    assert results["sink slew min"].passed and results["sink slew max"].passed
    late = sdf.ReadBack({("u1/Y", "u2/A"): wire(20.5, 22.5, 59.0, 62.0)}, None, None)
    assert not {item.figure: item for item in check.compare_design(late, found, reference)}["wire delay max"].passed
    early = sdf.ReadBack({("u1/Y", "u2/A"): wire(17.5, 21.5, 59.0, 62.0)}, None, None)
    assert not {item.figure: item for item in check.compare_design(early, found, reference)}["wire delay min"].passed


def test_a_wire_opensta_lacks_fails():
    with pytest.raises(WeromError, match="no wire from u1/Y to u2/A"):
        check.compare_design(sdf.ReadBack({}, None, None), design(), {("n1", "u2/A", "rise"): (20.0, 60.0)})


def small_library():
    index_1, index_2 = [18.6, 6000.0], [1.0, 600.0]
    table = liberty.Table(index_1, index_2, [[1.0, 2.0], [3.0, 4.5]])
    cells = []
    for name, related, pin in (("sg13g2_nand3_1", "A", "Y"), ("sg13g2_inv_4", "A", "Y")):
        arc = liberty.Arc(related, pin, "negative_unate", {"cell_rise": table})
        cells.append(liberty.Cell(name, 1.0, [], [arc]))
    return liberty.Library("werom_sg13g2_typ", 1.0, 1.2, 25.0, liberty.Thresholds(), cells)


@pytest.mark.parametrize("slews, load, problems", [
    ((18.6, 6000.0), 600.0, 0), ((18.5, 30.0), 30.0, 1), ((30.0, 6000.5), 30.0, 1), ((30.0, 40.0), 600.5, 1), ((30.0, 40.0), 0.9, 1)])
def test_slews_and_loads_must_lie_in_the_index(slews, load, problems):
    entry = sdf.Entry("u1/Y", "u2/A", (1.0, 1.0, 1.0), (1.0, 1.0, 1.0), slews, (30.0, 30.0))
    nets = {"n1": {"total_capacitance_fF": load}, "n2": {"total_capacitance_fF": 30.0}}
    found = check.index_problems([entry], design(), small_library(), nets)
    assert len(found) == problems


def test_entries_take_min_median_max_and_the_least_and_largest_slew():
    wires = {("u1/Y", "u2/A"): timing.Wire("u1/Y", "u2/A", {"rise": [(30.0, 90.0), (10.0, 70.0), (20.0, 50.0)],
                                                             "fall": [(5.0, 40.0), (7.0, 35.0)]})}
    (entry,) = timing.entries(wires)
    assert entry.rise == (10.0, 20.0, 30.0) and entry.slew_rise == (50.0, 90.0)
    assert entry.fall == (5.0, 6.0, 7.0) and entry.slew_fall == (35.0, 40.0)
    with pytest.raises(WeromError, match="no fall edge"):
        timing.entries({("u1/Y", "u2/A"): timing.Wire("u1/Y", "u2/A", {"rise": [(1.0, 2.0)], "fall": []})})


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_the_short_report_gives_each_case_its_worst(tmp_path, order):
    items = [check.Comparison("n1", "u2/A", "rise", "wire delay min", 21.0, 20.0),
             check.Comparison("n1", "u3/A", "fall", "wire delay max", 24.0, 20.0)]
    items = [items[at] for at in order] + [check.Comparison("n1", "u2/A", "rise", "sink slew min", 60.5, 60.0)]
    report = tmp_path / "sdf_typ.txt"
    check.write_reports(report, ["head", ""], items, [], "summary", 1.0)
    line = next(line for line in report.read_text().splitlines() if line.startswith("n1 "))
    assert "+4.00 ps   200% MISS" in line and "+0.50 ps    17%" in line
    assert len((tmp_path / "sdf_typ_all.txt").read_text().splitlines()) == 2 + 3 + 3


@pytest.mark.parametrize("swap", [False, True])
def test_the_min_of_an_entry_comes_from_the_least_charged_receivers(swap):
    late = timing.Wire("u1/Y", "u2/A", {"rise": [(30.0, 90.0)], "fall": [(8.0, 40.0)]})
    early = timing.Wire("u1/Y", "u2/A", {"rise": [(25.0, 70.0)], "fall": [(7.0, 35.0)]})
    most, least = ({("u1/Y", "u2/A"): late}, {("u1/Y", "u2/A"): early})
    (entry,) = timing.entries(most, least) if not swap else timing.entries(least, most)
    assert entry.rise[0] == 25.0 and entry.slew_rise[0] == 70.0
    if not swap:
        assert entry.rise[2] == 30.0 and entry.slew_rise[1] == 90.0
    with pytest.raises(WeromError, match="not timed for the min analysis"):
        timing.entries(most, {})

"""werom/sdf.py: the SDF and Tcl views and their read-back through OpenSTA."""

import math
from pathlib import Path

import pytest

from werom import sdf
from werom.errors import SimulationError, WeromError

CASES = Path(__file__).parent / "cases" / "sdf"
STA_CASES = Path(__file__).parent / "cases" / "sta"
LIBERTY = Path(__file__).parents[1] / "liberty" / "werom_sg13g2_typ.lib"

needs_sta = pytest.mark.needs("sta")

# the hand-picked figures of cases/sdf/sta_top.sdf and sta_top.tcl, (min, max) in ps
DELAYS = {
    ("in", "buffer_in/A"): {"rise": (1.5, 2.5), "fall": (3.5, 4.5)},
    ("buffer_in/X", "inverter_a/A"): {"rise": (12.25, 14.75), "fall": (10.5, 11.5)},
    ("buffer_in/X", "buffer_out/A"): {"rise": (18.0, 21.0), "fall": (22.0, 25.0)},
    ("inverter_a/Y", "inverter_b/A"): {"rise": (7.5, 9.0), "fall": (6.0, 7.25)},
    ("inverter_b/Y", "out_a"): {"rise": (4.0, 5.5), "fall": (5.0, 6.0)},
    ("buffer_out/X", "out_b"): {"rise": (3.0, 3.5), "fall": (2.5, 3.0)},
}
SLEWS = {
    "buffer_in/A": {"rise": (40.0, 48.0), "fall": (36.0, 44.0)},
    "inverter_a/A": {"rise": (55.0, 62.5), "fall": (58.0, 70.0)},
    "buffer_out/A": {"rise": (61.0, 73.0), "fall": (57.0, 66.0)},
    "inverter_b/A": {"rise": (47.0, 52.0), "fall": (50.0, 59.5)},
    "out_a": {"rise": (30.0, 34.0), "fall": (33.0, 38.0)},
    "out_b": {"rise": (28.0, 31.0), "fall": (26.0, 29.0)},
}


def entry(driver="u1/Y", load="u2/A", rise=(1, 2, 3), fall=(4, 5, 6), slew_rise=(10, 20), slew_fall=(30, 40)):
    return sdf.Entry(driver, load, rise, fall, slew_rise, slew_fall)


def read_back(sdf_file, transitions, folder, netlist=STA_CASES / "sta_top.v", top="sta_top", spef=STA_CASES / "clean.spef"):
    return sdf.read_back(netlist, top, [LIBERTY], spef, sdf_file, transitions, folder)


def close(pair, expected):
    return all(map(sdf.same_time, pair, expected))


# names

@pytest.mark.parametrize("name, sta_form, sdf_form", [
    ("u1/A", "u1/A", "u1/A"),
    ("out", "out", "out"),
    ("q[1]", "q[1]", "q[1]"),
    (r"u\[0\]/X", r"u\[0\]/X", r"u\[0\]/X"),
    (r"x\.y/A", "x.y/A", r"x\.y/A"),
    ("x.y/A", "x.y/A", r"x\.y/A"),
    (r"a\/b/Y", r"a\/b/Y", r"a\/b/Y"),
    (r"out\[1\]", r"out\[1\]", r"out\[1\]"),
    ("top/_07$auto/D[12]", "top/_07$auto/D[12]", r"top/_07\$auto/D[12]"),
])
def test_names_in_both_spellings(name, sta_form, sdf_form):
    assert sdf.sta_name(name) == sta_form
    assert sdf.sdf_name(name) == sdf_form


@pytest.mark.parametrize("name", ["", "u1/", "/A", "u1//A", "u[0]/A", "a[b/A", "q[]", "[1]", "u1/A\\", "u 1/A", "u{1}/A", "u*/A"])
def test_bad_names_fail(name):
    with pytest.raises(WeromError):
        sdf.sta_name(name)


# entries

@pytest.mark.parametrize("fields", [
    {"rise": (3, 3, 3)},
    {"fall": (4, 4, 6)},
    {"slew_rise": (20, 20)},
    {"slew_fall": (0.001, 40)},
    {"rise": (-0.5, 0, 3)},
])
def test_entries_at_their_limits_pass(fields):
    assert sdf.check_entry(entry(**fields)).driver == "u1/Y"


@pytest.mark.parametrize("fields, message", [
    ({"rise": (1, 3.001, 3)}, "rise delay 1:3.001:3 ps is not ordered"),
    ({"fall": (5.001, 5, 6)}, "fall delay 5.001:5:6 ps is not ordered"),
    ({"rise": (3, 2, 1)}, "rise delay 3:2:1 ps is not ordered"),
    ({"slew_rise": (20.001, 20)}, "rise slew min 20.001 ps is above max 20.0 ps"),
    ({"slew_fall": (0, 40)}, "fall slew 0.0 ps is not positive"),
    ({"rise": (1, math.nan, 3)}, "rise delay is not finite"),
    ({"fall": (1, 2)}, "fall delay has 2 values where 3 should be"),
    ({"slew_rise": ("fast", 20)}, "rise slew is not a list of numbers"),
    ({"load": "u1/Y"}, "starts and ends on one pin"),
])
def test_bad_entries_fail(fields, message):
    with pytest.raises(WeromError, match=message):
        sdf.check_entry(entry(**fields))


@pytest.mark.parametrize("entries, message", [
    ([entry(), entry(slew_rise=(11, 21))], "wire u1/Y -> u2/A has two entries"),
    ([entry(), entry(driver="u3/Y")], "load u2/A has two entries"),
])
def test_repeated_wires_and_loads_fail(tmp_path, entries, message):
    with pytest.raises(WeromError, match=message):
        sdf.write_sdf(tmp_path / "a.sdf", "top", entries, "typ")
    with pytest.raises(WeromError, match=message):
        sdf.write_transitions(tmp_path / "a.tcl", entries)


# writing and reading back

ESCAPED = [
    entry("in", r"u\[0\]/A", (1, 2, 3), (4, 5, 6), (40, 50), (60, 70)),
    entry("in", r"a\/b/A", (11, 12, 13), (9, 10, 14), (30, 31), (35, 45)),
    entry("in", r"x\.y/A", (21, 22, 23), (25, 26, 27), (32, 33), (36, 46)),
    entry(r"u\[0\]/X", r"out\[1\]", (3, 4, 5), (2, 2.5, 7), (20, 25), (26, 27)),
    entry(r"a\/b/Y", "q[0]", (6, 7, 8), (1, 2, 3), (41, 42), (43, 44)),
    entry("x.y/Y", "q[1]", (0.5, 0.625, 0.75), (0.8, 0.9, 1.0), (51, 52), (53, 54.125)),
]


def test_round_trip(tmp_path):
    sdf.write_sdf(tmp_path / "a.sdf", "escaped", ESCAPED, "slow", {"VERSION": "abc1234", "DATE": "never"})
    sdf.write_transitions(tmp_path / "a.tcl", ESCAPED)
    assert sdf.read_entries(tmp_path / "a.sdf", tmp_path / "a.tcl") == [sdf.check_entry(item) for item in ESCAPED]

    text = (tmp_path / "a.sdf").read_text()
    assert r"(INTERCONNECT x\.y/Y q[1] (0.5:0.625:0.75) (0.8:0.9:1))" in text
    header = sdf.read_sdf(tmp_path / "a.sdf").header
    assert header == {"SDFVERSION": "3.0", "DESIGN": "escaped", "DATE": "never", "VENDOR": "werom", "PROGRAM": "werom",
                      "VERSION": "abc1234", "DIVIDER": "/", "VOLTAGE": "1.08::1.08", "PROCESS": "slow",
                      "TEMPERATURE": "125::125", "TIMESCALE": "1ps"}
    lines = (tmp_path / "a.tcl").read_text().splitlines()
    assert r"set_assigned_transition -fall -max 0.054125 [get_ports {q[1]}]" in lines
    assert r"set_assigned_transition -rise -min 0.04 [get_pins {u\[0\]/A}]" in lines


def test_header_takes_date_and_version_only(tmp_path):
    with pytest.raises(WeromError, match="not PROGRAM"):
        sdf.write_sdf(tmp_path / "a.sdf", "top", [entry()], "typ", {"PROGRAM": "other"})


def test_timescale_is_read(tmp_path):
    text = (CASES / "sta_top.sdf").read_text().replace("(TIMESCALE 1ps)", "(TIMESCALE 10ns)")
    (tmp_path / "a.sdf").write_text(text)
    assert sdf.read_sdf(tmp_path / "a.sdf").delays[("in", "buffer_in/A")][0] == (15000.0, 20000.0, 25000.0)


def test_cases_read():
    delays = sdf.read_sdf(CASES / "sta_top.sdf").delays
    assert {pair: {"rise": (rise[0], rise[2]), "fall": (fall[0], fall[2])} for pair, (rise, fall) in delays.items()} == DELAYS
    slews = sdf.read_transitions(CASES / "sta_top.tcl")
    assert slews.keys() == SLEWS.keys()
    assert all(close(slews[pin][edge], SLEWS[pin][edge]) for pin in SLEWS for edge in sdf.EDGES)


@pytest.mark.parametrize("old, new, message", [
    ("(18:19:21)", "(18:19)", "is not a min:typ:max triple"),
    ("(18:19:21)", "(18:x:21)", "'x' is not a number"),
    ("(18:19:21)", "(18:21.001:21)", r"18:21.001:21 is not ordered min <= typ <= max"),
    ("(18:19:21) (22:23.5:25)", "(18:19:21)", "should hold two pins and a rise and a fall delay"),
    ("(ABSOLUTE", "(INCREMENT", r"\(ABSOLUTE ...\) should be here"),
    ("(CELLTYPE \"sta_top\")", "(CELLTYPE \"other\")", "CELLTYPE other is not the design sta_top"),
    ("(INSTANCE)", "(INSTANCE buffer_in)", "the design itself as the one INSTANCE"),
    (" (TIMESCALE 1ps)\n", "", "the header has no TIMESCALE"),
    ("(TIMESCALE 1ps)", "(TIMESCALE 2ps)", "cannot read the timescale 2ps"),
    ("(DIVIDER /)", "(DIVIDER .)", "divider . where / should be"),
    ("in buffer_in/A", "in u[0/A", "has an unescaped bracket"),
    ("buffer_out/X out_b (3", "in buffer_in/A (3", "wire in -> buffer_in/A has two entries"),
    ("  )\n )\n)", "  )\n )\n))", "a '\\)' closes nothing"),
    ("(SDFVERSION", "SDFVERSION (SDFVERSION", "DELAYFILE holds a bare word"),
])
def test_garbled_sdf_fails(tmp_path, old, new, message):
    text = (CASES / "sta_top.sdf").read_text()
    assert old in text
    (tmp_path / "a.sdf").write_text(text.replace(old, new, 1))
    with pytest.raises(WeromError, match=message):
        sdf.read_sdf(tmp_path / "a.sdf")


@pytest.mark.parametrize("case, message", [
    ("truncated.sdf", "truncated.sdf:21: this '\\(' is never closed"),
    ("min_above_max.sdf", "min_above_max.sdf:18: .* 14.75:13:12.25 is not ordered"),
])
def test_bad_sdf_cases_fail(case, message):
    with pytest.raises(WeromError, match=message):
        sdf.read_sdf(CASES / case)


@pytest.mark.parametrize("old, new", [
    ("-rise -min 0.055 ", "-rise -min 0.0625 "),
    ("-fall -max 0.044 ", "-fall -max 0.036 "),
])
def test_transition_min_equal_to_max_passes(tmp_path, old, new):
    (tmp_path / "a.tcl").write_text((CASES / "sta_top.tcl").read_text().replace(old, new))
    sdf.read_transitions(tmp_path / "a.tcl")


@pytest.mark.parametrize("old, new, message", [
    ("-rise -min 0.055 ", "-rise -min 0.0625001 ", "inverter_a/A rise slew min 62.5001 ps is above max 62.5 ps"),
    ("-fall -max 0.044 ", "-fall -max 0.0359999 ", "buffer_in/A fall slew min 36 ps is above max 35.9999 ps"),
    ("set_assigned_transition -fall -max 0.029 [get_ports {out_b}]\n", "", "out_b has no -fall -max"),
    ("-rise -max 0.034 ", "-rise -min 0.034 ", "out_a has a second -rise -min"),
    ("-rise -min 0.040 ", "-rise -min 0 ", "slew 0 ns is not positive"),
    ("-rise -min 0.040 ", "-rise -min 40ps ", "'40ps' is not a number"),
    ("[get_ports {out_a}]", "[get_pins {out_a}]", "out_a should be taken with get_ports"),
    ("[get_pins {inverter_b/A}]", "[get_ports {inverter_b/A}]", "inverter_b/A should be taken with get_pins"),
    ("-rise -min 0.040 [get_pins {buffer_in/A}]", "-rise -min 0.040 buffer_in/A", "cannot read"),
])
def test_garbled_transitions_fail(tmp_path, old, new, message):
    text = (CASES / "sta_top.tcl").read_text()
    assert old in text
    (tmp_path / "a.tcl").write_text(text.replace(old, new, 1))
    with pytest.raises(WeromError, match=message):
        sdf.read_transitions(tmp_path / "a.tcl")


def test_entries_need_a_slew_for_every_load_and_a_load_for_every_slew(tmp_path):
    lines = (CASES / "sta_top.tcl").read_text().splitlines(keepends=True)
    (tmp_path / "a.tcl").write_text("".join(line for line in lines if "inverter_b/A" not in line))
    with pytest.raises(WeromError, match="no slew for load inverter_b/A"):
        sdf.read_entries(CASES / "sta_top.sdf", tmp_path / "a.tcl")
    with pytest.raises(WeromError, match="inverter_b/A loads no wire"):
        sdf.read_entries(CASES / "no_inverter_b.sdf", CASES / "sta_top.tcl")


# OpenSTA's reports

REPORT = """                                                          Not   
Delay type                        Total    Annotated   Annotated
----------------------------------------------------------------
internal net arcs                     2           1           1
net arcs from primary inputs          1           1           0
----------------------------------------------------------------
                                      3           2           1

Annotated Arcs
 primary input net  in -> u\\[0\\]/A 
 internal net       u\\[0\\]/X -> a\\/b/A 

Unannotated Arcs
 internal net       u\\[0\\]/X -> x.y/A 
"""


def test_annotated_delay_report():
    annotation = sdf.parse_annotated_delay(REPORT, "report")
    assert annotation.counts == {"internal": (2, 1, 1), "input": (1, 1, 0)}
    assert annotation.annotated == [("input", "in", r"u\[0\]/A"), ("internal", r"u\[0\]/X", r"a\/b/A")]
    assert annotation.unannotated == [("internal", r"u\[0\]/X", "x.y/A")]


@pytest.mark.parametrize("old, new, message", [
    ("2           1           1", "2           2           0", "counts 2 annotated and 0 unannotated internal wires but lists 1 and 1"),
    ("2           1           1", "3           1           1", r"internal wires do not add up \(3 != 1 \+ 1\)"),
    ("      3           2           1", "      4           2           1", "the total row"),
    ("net arcs from primary inputs          1           1           0\n", "", "lists input wires it does not count"),
    ("Unannotated Arcs\n", "", "ends before both of its lists"),
    (" internal net       u\\[0\\]/X -> x.y/A \n", " internal net       u\\[0\\]/X x.y/A \n", "cannot read the annotated delay report line"),
])
def test_garbled_annotated_delay_report_fails(old, new, message):
    assert old in REPORT
    with pytest.raises(WeromError, match=message):
        sdf.parse_annotated_delay(REPORT.replace(old, new, 1), "report")


@pytest.mark.parametrize("text", ["a/Y\tb/A\t1\t2\t3\t4\t5\t6\t7\n", "a/Y\tb/A\t1\t2\t3\t4\t5\t6\t7\tfast\n"])
def test_garbled_wire_table_fails(text):
    with pytest.raises(WeromError, match="cannot read the line"):
        sdf.read_wires(text, "wires.tsv")


@pytest.mark.parametrize("used, given, same", [
    (31.000002, 31.0, True),
    (31.0, 31.000002, True),
    (31.0011, 31.0, False),
    (31.0, 31.0011, False),
    (20000.02, 20000.0, True),
    (20000.0, 20000.03, False),
])
def test_same_time(used, given, same):
    assert sdf.same_time(used, given) is same


# OpenSTA on the cases

@needs_sta
def test_opensta_uses_exactly_the_hand_picked_delays_and_slews(tmp_path):
    # min below max everywhere, rise above fall on some wires and below it on others
    assert any(delay["rise"][0] > delay["fall"][0] for delay in DELAYS.values())
    assert any(delay["rise"][0] < delay["fall"][0] for delay in DELAYS.values())

    result = read_back(CASES / "sta_top.sdf", CASES / "sta_top.tcl", tmp_path)
    assert result.annotation.counts == {"internal": (3, 3, 0), "input": (1, 1, 0), "output": (2, 2, 0)}
    assert set(result.wires) == set(DELAYS)
    for (driver, load), wire in result.wires.items():
        assert wire.annotated
        for edge in sdf.EDGES:
            assert close(wire.delay[edge], DELAYS[(driver, load)][edge]), (driver, load, edge, wire.delay[edge])
            assert close(wire.slew[edge], SLEWS[load][edge]), (load, edge, wire.slew[edge])


@needs_sta
def test_escaped_names_go_through_opensta(tmp_path):
    sdf.write_sdf(tmp_path / "escaped.sdf", "escaped", ESCAPED, "typ")
    sdf.write_transitions(tmp_path / "escaped.tcl", ESCAPED)
    result = read_back(tmp_path / "escaped.sdf", tmp_path / "escaped.tcl", tmp_path / "run",
                       netlist=CASES / "escaped.v", top="escaped", spef=CASES / "escaped.spef")
    for item in map(sdf.check_entry, ESCAPED):
        wire = result.wires[(item.driver, item.load)]
        assert wire.annotated
        assert close(wire.delay["rise"], (item.rise[0], item.rise[2]))
        assert close(wire.delay["fall"], (item.fall[0], item.fall[2]))
        assert close(wire.slew["rise"], item.slew_rise)
        assert close(wire.slew["fall"], item.slew_fall)


@needs_sta
def test_missing_entry_is_an_unannotated_wire(tmp_path):
    result = read_back(CASES / "no_inverter_b.sdf", CASES / "sta_top.tcl", tmp_path)
    assert result.annotation.counts["internal"] == (3, 2, 1)
    assert [pair for pair, wire in result.wires.items() if not wire.annotated] == [("inverter_a/Y", "inverter_b/A")]


@needs_sta
def test_garbled_sdf_stops_opensta(tmp_path):
    with pytest.raises(SimulationError, match="sta exited 1: .*truncated.sdf line \\d+, syntax error"):
        read_back(CASES / "truncated.sdf", CASES / "sta_top.tcl", tmp_path)


@needs_sta
def test_transition_on_a_pin_that_does_not_exist_fails(tmp_path):
    with pytest.raises(sdf.ReadBackError) as failure:
        read_back(CASES / "sta_top.sdf", CASES / "ghost_pin.tcl", tmp_path)
    assert failure.value.lines[0] == "Warning 363: ghost_pin.tcl line 14, pin 'inverter_c/A' not found."
    assert len(failure.value.lines) == 4


def test_missing_views_fail(tmp_path):
    with pytest.raises(WeromError, match="no SDF file .*absent.sdf"):
        read_back(tmp_path / "absent.sdf", CASES / "sta_top.tcl", tmp_path)
    with pytest.raises(WeromError, match="no transitions file .*absent.tcl"):
        read_back(CASES / "sta_top.sdf", tmp_path / "absent.tcl", tmp_path)

"""werom extract on the hand-made tinybench case."""

import re
from pathlib import Path

import pytest

from werom import def_file, extract, spef
from werom.errors import WeromError

CASE = Path(__file__).parent / "cases" / "extraction"
LEF = CASE / "cells.lef"
DEF_TEXT = (CASE / "tinybench.def").read_text()
EXT_TEXT = (CASE / "tinybench.ext").read_text()
RES_TEXT = (CASE / "tinybench.res.ext").read_text()

# hand sums of the .ext file in aF: node records, merge adjustments, then every cap record
IN0 = 1200 - 150 + 300 + 100 + 250
N1 = 2000 + 700 - 200 - 80 + 400 + 60 + 250 + 90 - 120
N2 = 500 - 40 + 150 + 90 - 120

# grounded part: rails, the buffer's internal node a_27_118# and the n1-n2 pair of -30 aF
IN0_GROUND = 1200 - 150 + 300 + 100
N1_GROUND = 2000 + 700 - 200 - 80 + 400 + 60 + 90 - 120
N2_GROUND = N2


def edit(text, old, new):
    assert text.count(old) == 1, old
    return text.replace(old, new)


def case_paths(tmp_path, layout=None, ext=None, res=None):
    """The tinybench files, each one given as text written to tmp_path instead."""
    paths = {}
    for key, name, text in (("def", "tinybench.def", layout), ("ext", "tinybench.ext", ext), ("res", "tinybench.res.ext", res)):
        paths[key] = CASE / name
        if text is not None:
            paths[key] = tmp_path / name
            paths[key].write_text(text)
    return paths


def build(tmp_path, **texts):
    paths = case_paths(tmp_path, **texts)
    return extract.build_nets(extract.read_ext(paths["ext"]), extract.read_res_ext(paths["res"]),
                              def_file.read_def(paths["def"]), def_file.read_lef([LEF]))


def written(tmp_path, **texts):
    """The case through werom extract, read back with our SPEF reader."""
    paths = case_paths(tmp_path, **texts)
    out = tmp_path / "out" / "tinybench.spef"
    extract.extract(paths["def"], paths["ext"], paths["res"], [LEF], out)
    return spef.read_spef(out)


def grounded(net):
    return sum(element.value for element in net.capacitors if not element.coupled)


def coupled(net):
    return [element for element in net.capacitors if element.coupled]


def nodes_of(net):
    return {pin.name for pin in net.pins} | {end for element in net.resistors for end in (element.node1, element.node2)}


# instance matching


def test_subcells_matched_by_placement():
    ext = extract.read_ext(CASE / "tinybench.ext")
    layout = def_file.read_def(CASE / "tinybench.def")
    assert extract.match_instances(ext, layout, def_file.read_lef([LEF])) == {
        "sg13g2_inv_4_0": "u_inv",
        "sg13g2_buf_8_0": "u_buf",
        "sg13g2_nand2_1_0": "u_nand",
        "sg13g2_tielo_0": "u_tie",
    }


@pytest.mark.parametrize(
    "old, new, use",
    [
        ("sg13g2_nand2_1_0 1 0 6048 0 1 756", "sg13g2_nand2_1_0 1 0 6049 0 1 756", "sg13g2_nand2_1_0"),
        ("sg13g2_buf_8_0 1 0 4032 0 -1 1512", "sg13g2_buf_8_0 1 0 4032 0 1 756", "sg13g2_buf_8_0"),
        ("sg13g2_tielo_0 -1 0 7296 0 1 756", "sg13g2_tielo_0 1 0 6912 0 1 756", "sg13g2_tielo_0"),
        ("use sg13g2_nand2_1 sg13g2_nand2_1_0", "use sg13g2_nand2_2 sg13g2_nand2_1_0", "sg13g2_nand2_1_0"),
    ],
)
def test_use_matching_no_component_fails(tmp_path, old, new, use):
    with pytest.raises(WeromError, match=f"subcell {use} .* matches no component"):
        build(tmp_path, ext=edit(EXT_TEXT, old, new))


def test_component_without_use_fails(tmp_path):
    text = edit(EXT_TEXT, "use sg13g2_tielo sg13g2_tielo_0 -1 0 7296 0 1 756\n", "")
    with pytest.raises(WeromError, match="1 components have no subcell .*: u_tie$"):
        build(tmp_path, ext=text)


def test_component_without_lef_macro_fails(tmp_path):
    lef = tmp_path / "cells.lef"
    lef.write_text(re.sub(r"MACRO sg13g2_tielo\n.*?END sg13g2_tielo\n", "", LEF.read_text(), flags=re.S))
    with pytest.raises(WeromError, match="no LEF macro sg13g2_tielo"):
        extract.match_instances(extract.read_ext(CASE / "tinybench.ext"), def_file.read_def(CASE / "tinybench.def"),
                                def_file.read_lef([lef]))


# capacitance


def test_net_totals_by_hand(tmp_path):
    nets = build(tmp_path)
    assert sorted(nets) == ["in0", "n1", "n2"]
    assert nets["in0"].total() == pytest.approx(IN0 / 1000)
    assert nets["n1"].total() == pytest.approx(N1 / 1000)
    assert nets["n2"].total() == pytest.approx(N2 / 1000)
    parsed = written(tmp_path)
    assert {name: net.total_capacitance for name, net in parsed.nets.items()} == pytest.approx(
        {"in0": IN0 / 1000, "n1": N1 / 1000, "n2": N2 / 1000}, rel=1e-6)


def test_rails_and_cell_nodes_are_grounded_and_nets_coupled(tmp_path):
    parsed = written(tmp_path)
    in0, n1, n2 = (parsed.nets[name] for name in ("in0", "n1", "n2"))
    assert grounded(in0) == pytest.approx(IN0_GROUND / 1000, rel=1e-5)
    assert grounded(n1) == pytest.approx(N1_GROUND / 1000, rel=1e-5)
    assert grounded(n2) == pytest.approx(N2_GROUND / 1000, rel=1e-5)

    # the 250 aF between in0 and n1 is written once in each net's section
    assert [element.node2 in nodes_of(n1) for element in coupled(in0)] == [True]
    assert [element.node2 in nodes_of(in0) for element in coupled(n1)] == [True]
    assert sum(element.value for element in coupled(in0)) == pytest.approx(0.25)
    assert sum(element.value for element in coupled(n1)) == pytest.approx(0.25)
    assert coupled(n2) == []


def test_coupling_sits_at_the_nodes_facing_each_other(tmp_path):
    nets = build(tmp_path)
    assert nets["in0"].coupling == [("u_inv:A", "n1", "u_inv:Y", pytest.approx(0.25))]
    assert nets["n1"].coupling == [("u_inv:Y", "in0", "u_inv:A", pytest.approx(0.25))]


def test_far_node_does_not_depend_on_resistor_order(tmp_path):
    lines = RES_TEXT.splitlines()
    first = lines.index('resist "sg13g2_inv_4_0/Y" "sg13g2_inv_4_0/Y.n1" 0')
    lines[first:first + 4] = reversed(lines[first:first + 4])
    nets = build(tmp_path, res="\n".join(lines) + "\n")
    assert [element[:3] for element in nets["in0"].coupling] == [("u_inv:A", "n1", "u_inv:Y")]
    assert [element[:3] for element in nets["n1"].coupling] == [("u_inv:Y", "in0", "u_inv:A")]


@pytest.mark.parametrize("second, pair", [(-120, None), (-90, None), (-60, 30)])
def test_pair_with_negative_total_is_folded_into_ground(tmp_path, second, pair):
    text = edit(EXT_TEXT, '"sg13g2_nand2_1_0/A" -120', f'"sg13g2_nand2_1_0/A" {second}')
    parsed = written(tmp_path, ext=text)
    n1, n2 = parsed.nets["n1"], parsed.nets["n2"]
    assert all(element.node2 in nodes_of(n1) for element in coupled(n2))
    assert sum(element.value for element in coupled(n2)) == pytest.approx((pair or 0) / 1000)
    assert (coupled(n2) == []) == (pair is None)
    assert sum(element.value for element in coupled(n1)) == pytest.approx((250 + (pair or 0)) / 1000)
    assert n1.total_capacitance == pytest.approx((N1 + 120 + second) / 1000)
    assert n2.total_capacitance == pytest.approx((N2 + 120 + second) / 1000)


def test_substrate_spread_by_wire_length(tmp_path):
    nets = build(tmp_path)

    # in0 has wires of 5 and 6 um, n2 of 2 and 1.5 um; each node takes half of every wire it ends
    in0 = IN0_GROUND / 1000
    assert nets["in0"].ground == pytest.approx({"in0": in0 * 2.5 / 11, "in0:1": in0 * 5.5 / 11, "u_inv:A": in0 * 3 / 11})
    n2 = N2_GROUND / 1000
    assert nets["n2"].ground == pytest.approx({"u_tie:L_LO": n2 * 1 / 3.5, "n2:1": n2 * 1.75 / 3.5, "u_nand:B": n2 * 0.75 / 3.5})


def test_substrate_spread_evenly_without_wire_length(tmp_path):
    text = RES_TEXT
    for name in ("sg13g2_tielo_0/L_LO", "sg13g2_tielo_0/L_LO.n1", "sg13g2_nand2_1_0/B"):
        text = re.sub(rf'(rnode "{re.escape(name)}" 0 0) \d+ \d+', r"\1 6500 1000", text)
    ground = build(tmp_path, res=text)["n2"].ground
    assert ground == pytest.approx(dict.fromkeys(("u_tie:L_LO", "n2:1", "u_nand:B"), N2_GROUND / 3000))


def test_net_without_resistors_is_lumped_on_its_pins(tmp_path):
    text = RES_TEXT
    for line in ('resist "sg13g2_tielo_0/L_LO" "sg13g2_tielo_0/L_LO.n1" 45\n', 'resist "sg13g2_tielo_0/L_LO.n1" "sg13g2_nand2_1_0/B" 30\n'):
        text = edit(text, line, "")
    net = build(tmp_path, res=text)["n2"]
    assert net.resistors == []
    assert net.ground == pytest.approx({"u_nand:B": N2 / 2000, "u_tie:L_LO": N2 / 2000})


# resistance


def test_zero_ohm_resistor_joins_its_ends(tmp_path):
    net = build(tmp_path)["n1"]
    assert net.resistors == [
        ("u_inv:Y", "n1:1", pytest.approx(0.080)),
        ("n1:1", "u_buf:A", pytest.approx(0.015)),
        ("n1:1", "u_nand:A", pytest.approx(0.0955)),
    ]
    assert set(net.nodes) == {"u_inv:Y", "n1:1", "u_buf:A", "u_nand:A"}


@pytest.mark.parametrize("first, second", [
    ('"sg13g2_tielo_0/L_LO" "sg13g2_tielo_0/L_LO.n1"', '"sg13g2_tielo_0/L_LO.n1" "sg13g2_nand2_1_0/B"'),
    ('"sg13g2_tielo_0/L_LO.n1" "sg13g2_nand2_1_0/B"', '"sg13g2_tielo_0/L_LO" "sg13g2_tielo_0/L_LO.n1"'),
])
def test_zero_ohm_resistors_never_join_two_pins(tmp_path, first, second):
    text = edit(RES_TEXT, 'resist "sg13g2_tielo_0/L_LO" "sg13g2_tielo_0/L_LO.n1" 45', f"resist {first} 0")
    text = edit(text, 'resist "sg13g2_tielo_0/L_LO.n1" "sg13g2_nand2_1_0/B" 30', f"resist {second} 0")
    net = build(tmp_path, res=text)["n2"]
    assert net.resistors == [("u_tie:L_LO", "u_nand:B", pytest.approx(extract.MINIMUM_OHMS / 1000))]
    assert written(tmp_path, res=text).nets["n2"].resistors[0].value == pytest.approx(extract.MINIMUM_OHMS / 1000)


def test_pin_without_resistor_fails(tmp_path):
    text = edit(RES_TEXT, 'resist "sg13g2_inv_4_0/Y.n2" "sg13g2_nand2_1_0/A" 95.5\n', "")
    with pytest.raises(WeromError, match=r"tinybench.res.ext: net n1 has no resistor at u_nand:A$"):
        build(tmp_path, res=text)


def test_network_in_two_pieces_fails(tmp_path):
    text = edit(RES_TEXT, 'resist "sg13g2_inv_4_0/Y.n2" "sg13g2_buf_8_0/A" 15',
                'resist "sg13g2_buf_8_0/A.n1" "sg13g2_buf_8_0/A" 15')
    with pytest.raises(WeromError, match=r"tinybench.res.ext: net n1 is open, .* 2 separate resistor networks: u_buf:A; u_inv:Y u_nand:A$"):
        build(tmp_path, res=text)


def test_shorted_nets_fail(tmp_path):
    text = edit(EXT_TEXT, 'merge "m1_6200_1000#" "sg13g2_nand2_1_0/B"\n',
                'merge "m1_6200_1000#" "sg13g2_nand2_1_0/B"\nmerge "m1_6200_1000#" "m2_4100_950#"\n')
    with pytest.raises(WeromError, match="nets n[12] and n[12] are shorted"):
        build(tmp_path, ext=text)


def test_resistor_network_across_two_nets_fails(tmp_path):
    text = RES_TEXT + 'resist "sg13g2_nand2_1_0/A" "sg13g2_nand2_1_0/B" 7\n'
    with pytest.raises(WeromError, match="one resistor network holds pins of n[12] and n[12]"):
        build(tmp_path, res=text)


def test_rail_networks_are_left_out(tmp_path):
    nets = build(tmp_path)
    assert all("VSS" not in node for net in nets.values() for node in net.nodes)


def test_drivers(tmp_path):
    nets = build(tmp_path)
    assert {name: net.driver for name, net in nets.items()} == {"in0": "in0", "n1": "u_inv:Y", "n2": "u_tie:L_LO"}


# units


def scaled_ext(text, cscale, lscale):
    """The case's .ext file with other cap and length scales and the same physical values."""
    cap_factor = 1 / cscale
    length_factor = 0.5 / lscale
    lines = []
    for line in text.splitlines():
        fields = line.split(" ")
        if fields[0] == "scale":
            fields[2:4] = [f"{cscale:g}", f"{lscale:g}"]
        elif fields[0] in ("node", "merge", "cap") and len(fields) > 3:
            fields[3] = f"{float(fields[3]) * cap_factor:.12g}"
            if fields[0] == "node":
                fields[4:6] = [f"{round(int(value) * length_factor)}" for value in fields[4:6]]
        elif fields[0] == "use":
            fields[5] = f"{round(int(fields[5]) * length_factor)}"
            fields[8] = f"{round(int(fields[8]) * length_factor)}"
        elif fields[0] == "port":
            fields[3:7] = [f"{round(int(value) * length_factor)}" for value in fields[3:7]]
        lines.append(" ".join(fields))
    return "\n".join(lines) + "\n"


def scaled_res(text, rscale, lscale):
    """The case's .res.ext file with other resistance and length scales and the same physical values."""
    length_factor = 0.5 / lscale
    lines = []
    for line in text.splitlines():
        fields = line.split(" ")
        if fields[0] == "scale":
            fields[1], fields[3] = f"{rscale:g}", f"{lscale:g}"
        elif fields[0] == "resist":
            fields[3] = f"{float(fields[3]) * 1000 / rscale:.12g}"
        elif fields[0] == "rnode":
            fields[4:6] = [f"{round(int(value) * length_factor)}" for value in fields[4:6]]
        lines.append(" ".join(fields))
    return "\n".join(lines) + "\n"


def test_written_values_in_ohm_and_ff(tmp_path):
    parsed = written(tmp_path)
    assert parsed.header["*R_UNIT"] == "1 OHM" and parsed.header["*C_UNIT"] == "1 FF"
    in0 = parsed.nets["in0"]

    # the reader keeps kOhm and fF: 40.5 and 12.25 ohm from the .res.ext file
    assert [element.value for element in in0.resistors] == pytest.approx([0.0405, 0.01225])
    assert in0.total_capacitance == pytest.approx(1.7)
    text = (tmp_path / "out" / "tinybench.spef").read_text()
    assert "\n1 in0 in0:1 40.5\n" in text
    assert "\n*D_NET in0 1.7\n" in text
    assert "\n2 in0:1 0.725\n" in text


@pytest.mark.parametrize("rscale, cscale, lscale", [(1000, 1, 0.5), (10, 1, 0.5), (1000, 10, 0.5), (1000, 1, 0.25), (100, 0.1, 1)])
def test_scale_records_are_applied(tmp_path, rscale, cscale, lscale):
    reference = build(tmp_path)
    nets = build(tmp_path, ext=scaled_ext(EXT_TEXT, cscale, lscale), res=scaled_res(RES_TEXT, rscale, lscale))
    for name, net in reference.items():
        assert nets[name].total() == pytest.approx(net.total())
        assert nets[name].ground == pytest.approx(net.ground)
        assert nets[name].resistors == [(first, second, pytest.approx(value)) for first, second, value in net.resistors]
        assert [element[:3] for element in nets[name].coupling] == [element[:3] for element in net.coupling]


def test_resistance_scale(tmp_path):
    path = tmp_path / "scaled.res.ext"
    path.write_text('scale 2000 1 0.5\nresist "a" "b" 3\n')
    assert extract.read_res_ext(path).resistors == [("a", "b", 6.0)]


def test_capacitance_scale(tmp_path):
    path = tmp_path / "scaled.ext"
    path.write_text('scale 1000 4 0.5\nnode "a" 0 2.5 0 0 m1\ncap "a" "b" 3\nmerge "a" "c" -1\n')
    ext = extract.read_ext(path)
    assert ext.nodes == {"a": (10.0, 0, 0)}
    assert ext.caps == [("a", "b", 12.0)]
    assert ext.merges == [("a", "c", -4.0)]


# garbled files


def line_number(text, fragment):
    numbers = [number for number, line in enumerate(text.splitlines(), 1) if fragment in line]
    assert len(numbers) == 1, fragment
    return numbers[0]


@pytest.mark.parametrize(
    "old, new, message",
    [
        ("style ngspice()\n", "style ngspice()\nfrobnicate 1 2\n", "unknown record 'frobnicate'"),
        ('node "m1_6200_1000#" 8 500 ', 'node "m1_6200_1000#" 8 5x0 ', "'5x0' is not a number"),
        ('node "m1_6200_1000#" 8 500 ', 'node "m1_6200_1000#" 8 nan ', "'nan' is not finite"),
        ('node "m1_6200_1000#" 8 500 6200 ', 'node "m1_6200_1000#" 8 500 62.5 ', "cannot read this node record"),
        ('cap "in0" "VDD" 100', 'cap "in0" "VDD 100', "unbalanced quote"),
        ('cap "in0" "VDD" 100', 'cap "in0" "VDD"', "cannot read this cap record"),
        ("use sg13g2_inv_4 sg13g2_inv_4_0 1 0 2016 0 1 756", "use sg13g2_inv_4 sg13g2_inv_4_0 1 0 2016 0 1", "cannot read this use record"),
        ("scale 1000 1 0.5", "scale 1000 1", "scale wants three values"),
        ("scale 1000 1 0.5", "scale 1000 1 half", "'half' is not a number"),
    ],
)
def test_garbled_ext_fails_with_line(tmp_path, old, new, message):
    text = edit(EXT_TEXT, old, new)
    path = tmp_path / "tinybench.ext"
    path.write_text(text)
    fragment = new.strip().splitlines()[-1]
    with pytest.raises(WeromError, match=re.escape(f"{path}:{line_number(text, fragment)}: {message}")):
        extract.read_ext(path)


@pytest.mark.parametrize(
    "old, new, message",
    [
        ('resist "in0" "in0.n1" 40.5', 'wire "in0" "in0.n1" 40.5', "unknown record 'wire'"),
        ('resist "in0" "in0.n1" 40.5', 'resist "in0" "in0.n1" 4o.5', "'4o.5' is not a number"),
        ('resist "in0" "in0.n1" 40.5', 'resist "in0" "in0.n1" -40.5', "negative resistance"),
        ('resist "in0" "in0.n1" 40.5', 'resist "in0" "in0.n1 40.5', "unbalanced quote"),
        ('resist "in0" "in0.n1" 40.5', 'resist "in0" "in0.n1"', "cannot read this resist record"),
        ('rnode "in0.n1" 0 0 1000 1000 0', 'rnode "in0.n1" 0 0 1000.5 1000 0', "cannot read this rnode record"),
    ],
)
def test_garbled_res_ext_fails_with_line(tmp_path, old, new, message):
    text = edit(RES_TEXT, old, new)
    path = tmp_path / "tinybench.res.ext"
    path.write_text(text)
    with pytest.raises(WeromError, match=re.escape(f"{path}:{line_number(text, new)}: {message}")):
        extract.read_res_ext(path)


def test_records_before_the_scale_fail(tmp_path):
    path = tmp_path / "tinybench.res.ext"
    path.write_text(edit(RES_TEXT, "scale 1000 1 0.5\n", "") + "scale 1000 1 0.5\n")
    with pytest.raises(WeromError, match=re.escape(f"{path}:1: rnode before the scale record")):
        extract.read_res_ext(path)


@pytest.mark.parametrize("name, text, reader", [("tinybench.ext", EXT_TEXT, extract.read_ext),
                                                ("tinybench.res.ext", RES_TEXT, extract.read_res_ext)])
def test_missing_scale_fails(tmp_path, name, text, reader):
    path = tmp_path / name
    path.write_text(edit(text, "scale 1000 1 0.5\n", "").replace("rnode", "killnode").replace("resist ", "killnode "))
    with pytest.raises(WeromError, match=re.escape(f"{path}: no scale record")):
        reader(path)


@pytest.mark.parametrize("reader", [extract.read_ext, extract.read_res_ext])
def test_missing_file_fails(tmp_path, reader):
    with pytest.raises(WeromError, match="absent: cannot read"):
        reader(tmp_path / "absent")


# the written SPEF


def test_spef_reads_back_with_the_totals(tmp_path):
    nets = build(tmp_path)
    parsed = written(tmp_path)
    assert parsed.header["*DESIGN"] == "tinybench"
    assert parsed.ports == {"VDD": "B", "VSS": "B", "in0": "I"}
    assert sorted(parsed.nets) == sorted(nets)
    for name, net in parsed.nets.items():
        assert net.total_capacitance == pytest.approx(nets[name].total(), rel=1e-5)
        assert sum(element.value for element in net.capacitors) == pytest.approx(net.total_capacitance, rel=1e-5)
        assert net.driver.name == nets[name].driver
    assert [(pin.name, pin.kind, pin.direction, pin.cell) for pin in parsed.nets["n1"].pins] == [
        ("u_inv:Y", "I", "O", "sg13g2_inv_4"),
        ("u_buf:A", "I", "I", "sg13g2_buf_8"),
        ("u_nand:A", "I", "I", "sg13g2_nand2_1"),
    ]
    assert [(pin.name, pin.kind, pin.direction) for pin in parsed.nets["in0"].pins] == [("in0", "P", "I"), ("u_inv:A", "I", "I")]


def test_file_is_replaced_whole(tmp_path):
    written(tmp_path)
    assert sorted(path.name for path in (tmp_path / "out").iterdir()) == ["tinybench.spef"]


@pytest.mark.parametrize(
    "name, escaped",
    [
        ("n1", "n1"),
        ("data[3]", "data[3]"),
        ("a.b", "a\\.b"),
        ("x[3]y", "x\\[3\\]y"),
        ("top/u1", "top\\/u1"),
        ("bus[2][5]", "bus\\[2\\][5]"),
        ("n$1", "n\\$1"),
    ],
)
def test_spef_names_are_escaped(name, escaped):
    assert extract._spef_name(name) == escaped


def test_spef_nodes_are_escaped_on_both_sides_of_the_delimiter():
    assert extract._spef_node("u.1:A") == "u\\.1:A"
    assert extract._spef_node("d[0]:4") == "d[0]:4"
    assert extract._spef_node("in.0") == "in\\.0"


def test_escaped_net_names_read_back(tmp_path):
    layout = edit(DEF_TEXT, "    - n2 ( u_tie L_LO )", "    - tie.lo ( u_tie L_LO )")
    layout = edit(layout, "    - n1 ( u_inv Y )", "    - d[0] ( u_inv Y )")
    parsed = written(tmp_path, layout=layout)
    assert sorted(parsed.nets) == ["d[0]", "in0", "tie\\.lo"]
    assert parsed.nets["tie\\.lo"].total_capacitance == pytest.approx(N2 / 1000)
    assert {element.node1 for element in parsed.nets["tie\\.lo"].resistors} == {"u_tie:L_LO", "tie\\.lo:1"}
    assert parsed.nets["d[0]"].total_capacitance == pytest.approx(N1 / 1000)


# long resistors and port positions
def test_long_resistor_is_cut_into_equal_pieces():
    nodes = {"a": (0.0, 0.0), "b": (120.0, 0.0)}
    edges = extract._split_long_resistors("n", nodes, [("a", "b", 0.3)], 4)
    assert [edge[2] for edge in edges] == pytest.approx([0.1, 0.1, 0.1])
    assert [edge[:2] for edge in edges] == [("a", "n:5"), ("n:5", "n:6"), ("n:6", "b")]
    assert nodes["n:5"] == pytest.approx((40.0, 0.0))
    assert nodes["n:6"] == pytest.approx((80.0, 0.0))


def test_resistor_at_the_segment_limit_stays_whole():
    nodes = {"a": (0.0, 0.0), "b": (0.0, extract.MAX_SEGMENT_UM)}
    assert extract._split_long_resistors("n", nodes, [("a", "b", 1.0)], 0) == [("a", "b", 1.0)]
    nodes["b"] = (0.0, extract.MAX_SEGMENT_UM * 1.01)
    assert len(extract._split_long_resistors("n", nodes, [("a", "b", 1.0)], 0)) == 2


def test_cut_resistor_spreads_its_capacitance_along_the_run():
    nodes = {"a": (0.0, 0.0), "b": (200.0, 0.0)}
    edges = extract._split_long_resistors("n", nodes, [("a", "b", 1.0)], 0)
    weights = extract._length_weights(nodes, edges)
    assert weights["a"] == pytest.approx(0.125)
    assert weights["b"] == pytest.approx(0.125)
    assert [weights[f"n:{index}"] for index in (1, 2, 3)] == pytest.approx([0.25] * 3)


def _port_layout(x_nm, y_nm):
    port = def_file.Port("in0", "in0", "I", x_nm, y_nm)
    net = def_file.DefNet("in0", [("PIN", "in0"), ("u1", "A")], routed=True)
    layout = def_file.Def("case.def", "top", 1000, {}, {"in0": port}, {"in0": net})
    return net, layout


def test_port_at_its_pin_passes():
    net, layout = _port_layout(0, 10000)
    extract._check_port_positions(net, layout, {"in0": (0.0, 10.9)}, "case.res.ext")


@pytest.mark.parametrize("nodes", [{"in0": (0.0, 11.2)}, {"in0": (1.1, 10.0)}, {"in0": None}, {}])
def test_port_away_from_its_pin_or_without_a_node_fails(nodes):
    net, layout = _port_layout(0, 10000)
    with pytest.raises(WeromError, match="port in0 of net in0"):
        extract._check_port_positions(net, layout, nodes, "case.res.ext")

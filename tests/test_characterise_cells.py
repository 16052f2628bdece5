import pytest

from werom.characterise import cells
from werom.errors import WeromError


def arcs_of(name):
    return [(arc.related, arc.pin, arc.sense, cells.when_text(dict(arc.when))) for arc in cells.cell(name).arcs]


def test_single_state_pins_have_one_plain_arc():
    assert arcs_of("sg13g2_nand3_1") == [("A", "Y", "negative_unate", ""), ("B", "Y", "negative_unate", ""), ("C", "Y", "negative_unate", "")]
    assert arcs_of("sg13g2_inv_4") == [("A", "Y", "negative_unate", "")]
    assert arcs_of("sg13g2_buf_8") == [("A", "X", "positive_unate", "")]


def test_a21oi_b1_has_a_state_for_each_low_a_pair():
    assert arcs_of("sg13g2_a21oi_1") == [
        ("A1", "Y", "negative_unate", ""),
        ("A2", "Y", "negative_unate", ""),
        ("B1", "Y", "negative_unate", "!A1&!A2"),
        ("B1", "Y", "negative_unate", "!A1&A2"),
        ("B1", "Y", "negative_unate", "A1&!A2"),
        ("B1", "Y", "negative_unate", ""),
    ]
    a1 = cells.cell("sg13g2_a21oi_1").arcs[0]
    assert a1.levels(cells.cell("sg13g2_a21oi_1")) == {"A2": 1, "B1": 0}


def test_mux2_and_xor2_states_and_senses():
    assert arcs_of("sg13g2_mux2_1") == [
        ("A0", "X", "positive_unate", "!A1&!S"),
        ("A0", "X", "positive_unate", "A1&!S"),
        ("A0", "X", "positive_unate", ""),
        ("A1", "X", "positive_unate", "!A0&S"),
        ("A1", "X", "positive_unate", "A0&S"),
        ("A1", "X", "positive_unate", ""),
        ("S", "X", "positive_unate", "!A0&A1"),
        ("S", "X", "negative_unate", "A0&!A1"),
        ("S", "X", "non_unate", ""),
    ]
    assert arcs_of("sg13g2_xor2_1") == [
        ("A", "X", "positive_unate", "!B"),
        ("A", "X", "negative_unate", "B"),
        ("A", "X", "non_unate", ""),
        ("B", "X", "positive_unate", "!A"),
        ("B", "X", "negative_unate", "A"),
        ("B", "X", "non_unate", ""),
    ]


def test_a_default_arc_stands_for_every_state_and_has_no_single_edge():
    spec = cells.cell("sg13g2_mux2_1")
    default = spec.arcs[-1]
    states = default.states(spec)
    assert [(state.sense, state.when) for state in states] == [
        ("positive_unate", (("A0", 0), ("A1", 1))), ("negative_unate", (("A0", 1), ("A1", 0)))]
    assert [state.input_edge("rise") for state in states] == ["rise", "fall"]
    with pytest.raises(WeromError, match="no single input edge"):
        default.input_edge("rise")
    with pytest.raises(WeromError, match="stands for 2 side states"):
        default.levels(spec)


def test_when_and_sdf_cond_texts():
    levels = {"A0": 0, "A1": 1}
    assert cells.when_text(levels) == "!A0&A1"
    assert cells.sdf_cond_text(levels) == "A0 == 1'b0 && A1 == 1'b1"
    assert cells.read_when("!A0&A1", ["A0", "A1", "S"], "x") == (("A0", 0), ("A1", 1))
    assert cells.read_when("(A1 * !A0)", ["A0", "A1", "S"], "x") == (("A0", 0), ("A1", 1))


@pytest.mark.parametrize("text", ["A0|A1", "!Q", "A0&A0", "", "A0&&A1", "!(A0&A1)"])
def test_a_when_that_is_no_conjunction_of_inputs_is_refused(text):
    with pytest.raises(WeromError, match="not a conjunction"):
        cells.read_when(text, ["A0", "A1", "S"], "lib:3")


def test_an_unknown_cell_is_refused():
    with pytest.raises(WeromError, match="no description of cell 'sg13g2_nokit_1'"):
        cells.cell("sg13g2_nokit_1")

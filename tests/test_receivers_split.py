import pytest

from werom import receivers
from werom.tools import ngspice

needs_ngspice = pytest.mark.needs("ngspice", ngspice.models_file())


@pytest.mark.ngspice
@needs_ngspice
def test_the_two_halves_of_a_switching_pin_add_up_to_its_full_swing():
    # the charge over the whole swing, measured by the other deck, is the mean of the two halves
    pins = [("sg13g2_inv_4", "A"), ("sg13g2_nand3_1", "A")]
    split = receivers.split_capacitances(pins, "build", "typ", 2)
    full = receivers.capacitances(pins, "build", 2, say=lambda line: None)
    for key, (before, after) in split.items():
        assert before < 0.8 * after
        assert (before + after) / 2 == pytest.approx(full[key], rel=0.03)


def test_no_pins_measure_nothing():
    assert receivers.split_capacitances([], "build", "typ") == {}


def test_receiver_states_follow_the_ties():
    assert receivers.receiver_states("sg13g2_nand3_1", "A", {"B": 1, "C": 1}) == [(("B", 1), ("C", 1))]
    assert receivers.receiver_states("sg13g2_nand3_1", "A", {"B": 1, "C": None}) == [(("B", 1), ("C", 0)), (("B", 1), ("C", 1))]
    assert len(receivers.receiver_states("sg13g2_nand3_1", "A", {})) == 4
    assert receivers.receiver_states("sg13g2_inv_4", "A", {}) == [()]


def test_split_keys_name_the_state():
    assert receivers.split_key("sg13g2_inv_4", "A") == "sg13g2_inv_4/A"
    assert receivers.split_key("sg13g2_nand3_1", "A", (("B", 1), ("C", 0))) == "sg13g2_nand3_1/A when B&!C"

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

"""Closed-form responses, delay and slew."""

import numpy as np
import pytest
from types import SimpleNamespace

from werom import response
from werom.errors import WeromError


def single_pole(rc):
    return SimpleNamespace(poles=np.array([-1.0 / rc]), residues=np.array([1.0 / rc]), direct=0.0)


def test_rc_step_delay_and_slew_by_hand():
    rc = 7.0
    edge = response.measure(single_pole(rc), 0.0)
    assert edge.delay == pytest.approx(rc * np.log(2), rel=1e-9)
    assert edge.slew == pytest.approx(rc * np.log(4), rel=1e-9)
    assert edge.final == pytest.approx(1.0)
    assert edge.repeated == []


def test_rc_ramp_response_by_hand():
    rc, rise = 5.0, 20.0
    t = np.array([10.0, 20.0, 35.0])
    expected = np.where(t <= rise, (t - rc * (1 - np.exp(-t / rc))) / rise,
                        1 - rc / rise * (np.exp(-(t - rise) / rc) - np.exp(-t / rc)))
    assert response.ramp(single_pole(rc), t, rise) == pytest.approx(expected, rel=1e-12)


def test_slow_ramp_delay_tends_to_rc():
    rc = 2.0
    assert response.measure(single_pole(rc), 400.0).delay == pytest.approx(rc, rel=1e-3)


def test_direct_term_and_pair_step():
    pole = complex(-0.2, 0.5)
    model = SimpleNamespace(poles=np.array([pole, pole.conjugate()]), residues=np.array([0.3 + 0.1j, 0.3 - 0.1j]), direct=0.25)
    t = np.array([0.0, 1.0, 4.0])
    expected = 0.25 + 2 * np.real((0.3 + 0.1j) / pole * (np.exp(pole * t) - 1))
    assert response.step(model, t) == pytest.approx(expected, rel=1e-12)
    assert response.final_value(model) == pytest.approx(0.25 - 2 * np.real((0.3 + 0.1j) / pole))


def test_ringing_response_is_flagged_and_first_crossing_kept():
    pole = complex(-0.05, 1.0)
    gain = abs(pole) ** 2
    model = SimpleNamespace(poles=np.array([pole, pole.conjugate()]),
                            residues=np.array([gain / (2j * pole.imag), -gain / (2j * pole.imag)]), direct=0.0)
    edge = response.measure(model, 0.0)
    assert 0.5 in edge.repeated and 0.8 in edge.repeated
    assert edge.t50 < np.pi / abs(pole.imag)


def test_ramp_for_slew_uses_the_20_80_levels():
    assert response.ramp_for_slew(60.0) == pytest.approx(100.0)


def test_frequency_response():
    assert response.frequency(single_pole(1.0), [0.0, 1.0]) == pytest.approx([1.0, 1 / (1 + 1j)])


@pytest.mark.parametrize("pole", [0.01, 0.0 + 1j])
def test_unstable_or_undamped_model_has_no_horizon(pole):
    model = SimpleNamespace(poles=np.array([pole]), residues=np.array([1.0]), direct=0.0)
    with pytest.raises(WeromError):
        response.measure(model, 10.0)


def test_negative_ramp_time_fails():
    with pytest.raises(WeromError, match="negative"):
        response.ramp(single_pole(1.0), [1.0], -1.0)


def test_model_settling_at_zero_fails():
    model = SimpleNamespace(poles=np.array([-1.0]), residues=np.array([-1.0]), direct=1.0)
    with pytest.raises(WeromError, match="settles at zero"):
        response.measure(model, 0.0)

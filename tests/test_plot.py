"""Pole and step-response plots."""

import numpy as np

from werom import plot, reduce
from werom.circuit import Capacitor, Circuit, Resistor


def small_net():
    resistors = [Resistor(f"R{index}", "d" if index == 0 else f"n{index}", f"n{index + 1}", 0.1) for index in range(6)]
    capacitors = [Capacitor(f"C{index}", f"n{index + 1}", None, 2.0) for index in range(6)]
    return Circuit("small", "d", ["n6"], resistors, capacitors)


def test_pole_plot_writes_a_png(tmp_path):
    function = reduce.reduce_net(small_net(), 4).function("n6")
    path = plot.pole_plot("small", function, tmp_path / "poles.png")
    assert path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_step_plot_writes_a_png(tmp_path):
    time = np.linspace(0, 100, 50)
    wave = 1 - np.exp(-time / 20)
    path = plot.step_plot("small at n6", time, wave, wave, tmp_path / "deeper" / "step.png", slew=10)
    assert path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_file_names_are_made_safe():
    assert plot._safe("c1_mux:S/x") == "c1_mux_S_x"

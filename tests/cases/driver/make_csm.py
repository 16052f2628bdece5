"""Writes the small CSM files of tests/test_driver.py into tests/cases/driver/."""

import json
from pathlib import Path

import numpy as np

VDD = 1.2
GRID = [round(-0.1 + 0.1 * index, 10) for index in range(15)]
UNITS = {"voltage": "V", "current": "mA", "capacitance": "fF", "time": "ps"}

# resistor stages, kOhm
RESISTANCE = 2.0

# made-up transistors: threshold (V), subthreshold slope n·kT/q (V)
THRESHOLD = 0.35
SLOPE = 0.045


def smooth_square(x):
    return (SLOPE * np.logaddexp(0.0, x / SLOPE)) ** 2


def nmos(k, gate, drain):
    """Current from drain to a grounded source, mA (k in mA/V^2)."""
    return k * (smooth_square(gate - THRESHOLD) - smooth_square(gate - THRESHOLD - drain))


def pmos(k, gate, drain):
    """Current from a source at VDD into drain, mA."""
    return k * (smooth_square(VDD - gate - THRESHOLD) - smooth_square(drain - gate - THRESHOLD))


def stage(output, inputs, function, c_out, c_miller):
    grids = np.meshgrid(*([np.array(GRID)] * (len(inputs) + 1)), indexing="ij")
    current = np.round(function(*grids), 12)
    return {"output": output, "inputs": inputs, "axes": [GRID] * (len(inputs) + 1), "current": current.tolist(),
            "c_out": c_out, "c_miller": c_miller}


def arc(cell, pin, sense, stages, related="A"):
    return {"cell": cell, "related": related, "pin": pin, "when": [], "sense": sense, "stages": stages}


def inverter(k):
    return lambda gate, out: pmos(k, gate, out) - nmos(k, gate, out)


def resistor_file():
    arcs = [
        arc("res_buf", "Y", "positive_unate",
            [stage("Y", ["A"], lambda a, y: (a - y) / RESISTANCE, 3.0, [0.0])]),
        arc("res_miller", "Y", "positive_unate",
            [stage("Y", ["A"], lambda a, y: (a - y) / RESISTANCE, 3.0, [1.0])]),
        arc("res_inv", "Y", "negative_unate",
            [stage("Y", ["A"], lambda a, y: (VDD - a - y) / RESISTANCE, 3.0, [0.5])]),
    ]
    return {"corner": "test", "vdd": VDD, "units": UNITS, "arcs": arcs}


def cmos_file():
    # the second stage of mix has a pull-up that A strengthens, so its table has three axes
    def mix(a, n1, y):
        return pmos(1.2, n1, y) * (0.6 + 0.4 * a / VDD) - nmos(1.2, n1, y)

    arcs = [
        arc("inv", "Y", "negative_unate", [stage("Y", ["A"], inverter(1.6), 5.0, [1.2])]),
        arc("buf", "X", "positive_unate", [
            stage("n1", ["A"], inverter(0.4), 3.5, [0.3]),
            stage("X", ["n1"], inverter(2.4), 7.0, [1.5]),
        ]),
        arc("mix", "Y", "positive_unate", [
            stage("n1", ["A"], inverter(0.5), 3.0, [0.4]),
            stage("Y", ["A", "n1"], mix, 4.0, [0.2, 0.8]),
        ]),
    ]
    return {"corner": "test", "vdd": VDD, "units": UNITS, "arcs": arcs}


def main():
    here = Path(__file__).parent
    for name, document in (("resistor", resistor_file()), ("cmos", cmos_file())):
        (here / f"{name}.csm.json").write_text(json.dumps(document) + "\n")


if __name__ == "__main__":
    main()

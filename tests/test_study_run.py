"""werom study: the pair circuit, the moment count, the report's tables and a quick run against ngspice."""

import json
import random
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from werom import cli, mna, spef
from werom.study import METHODS, report, run
from werom.tools import ngspice

ROOT = Path(__file__).resolve().parents[1]

needs_ngspice = pytest.mark.needs("ngspice", ngspice.models_file())

# Two RC sections side by side. Net a spreads the pair's 0.3 fF over its middle node, net v
# over its own middle node and sink, and a also couples 0.1 fF to a third net x.
PAIR_SPEF = """\
*SPEF "ieee 1481-1999"
*DESIGN "pair"
*DATE "case file"
*VENDOR "werom"
*PROGRAM "hand written"
*VERSION "1.0"
*DESIGN_FLOW "NETLIST_TYPE_VERILOG"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 PS
*C_UNIT 1 FF
*R_UNIT 1 OHM
*L_UNIT 1 NH

*D_NET a 0.6
*CONN
*I ua:Y O *D drv
*I ra:A I *D rcv
*CAP
1 a:1 0.2
2 a:1 v:1 0.3
3 a:1 x:1 0.1
*RES
1 ua:Y a:1 1000
2 a:1 ra:A 500
*END

*D_NET v 0.7
*CONN
*I uv:Y O *D drv
*I rv:A I *D rcv
*CAP
1 v:1 0.4
2 v:1 a:1 0.1
3 rv:A ra:A 0.2
*RES
1 uv:Y v:1 2000
2 v:1 rv:A 250
*END
"""
PIN_FF = 1.5


def pair(tmp_path):
    path = tmp_path / "pair.spef"
    path.write_text(PAIR_SPEF)
    return run.pair_circuit(spef.read_spef(path), ("a", "v"), {"rcv/A": PIN_FF})


def nodal(system, entries):
    """The matrix of entries {(node, node): value} in the system's own unknowns."""
    matrix = np.zeros((system.size, system.size))
    for (first, second), value in entries.items():
        matrix[system.node_index[first], system.node_index[second]] += value
    return matrix


# the pair circuit

def test_pair_circuit_of_two_coupled_sections(tmp_path):
    circuit, drivers = pair(tmp_path)
    assert drivers == ["ua:Y", "uv:Y"]
    assert sorted(circuit.sinks) == ["ra:A", "rv:A"]

    system, sources = run.nodal_system(circuit, drivers)
    g_a1, g_a2, g_v1, g_v2 = 1 / 1.0, 1 / 0.5, 1 / 2.0, 1 / 0.25
    G = nodal(system, {
        ("ua:Y", "ua:Y"): g_a1, ("a:1", "a:1"): g_a1 + g_a2, ("ra:A", "ra:A"): g_a2,
        ("ua:Y", "a:1"): -g_a1, ("a:1", "ua:Y"): -g_a1, ("a:1", "ra:A"): -g_a2, ("ra:A", "a:1"): -g_a2,
        ("uv:Y", "uv:Y"): g_v1, ("v:1", "v:1"): g_v1 + g_v2, ("rv:A", "rv:A"): g_v2,
        ("uv:Y", "v:1"): -g_v1, ("v:1", "uv:Y"): -g_v1, ("v:1", "rv:A"): -g_v2, ("rv:A", "v:1"): -g_v2,
    })
    for driver in drivers:
        node, current = system.node_index[driver], system.current_index[f"source {driver}"]
        G[node, current] = G[current, node] = 1.0
        assert np.flatnonzero(sources[driver]).tolist() == [current]

    # half of each side's coupling: a:1 to v:1 gets 0.15 + 0.05 and the sinks 0.1, and x is grounded
    C = nodal(system, {
        ("a:1", "a:1"): 0.2 + 0.1 + 0.2, ("v:1", "v:1"): 0.4 + 0.2, ("ra:A", "ra:A"): PIN_FF + 0.1, ("rv:A", "rv:A"): PIN_FF + 0.1,
        ("a:1", "v:1"): -0.2, ("v:1", "a:1"): -0.2, ("ra:A", "rv:A"): -0.1, ("rv:A", "ra:A"): -0.1,
    })
    assert system.G.toarray() == pytest.approx(G, abs=1e-15)
    assert system.C.toarray() == pytest.approx(C, abs=1e-15)
    assert sum(capacitor.value for capacitor in circuit.capacitors if capacitor.node2 is not None) == pytest.approx(0.3)

    # each net settles at its own driver's level and sees nothing of the other's at DC
    assert mna.transfer(system, 0.0, "rv:A", sources["uv:Y"]).real == pytest.approx(1.0)
    assert abs(mna.transfer(system, 0.0, "rv:A", sources["ua:Y"])) < 1e-12


def test_pair_crosstalk_against_the_two_node_equations(tmp_path):
    circuit, drivers = pair(tmp_path)
    system, sources = run.nodal_system(circuit, drivers)
    s = 0.01 + 0.02j
    # unknowns a:1, ra:A, v:1, rv:A with both drivers ideal
    admittance = np.array([
        [1 / 1.0 + 1 / 0.5 + s * 0.5, -1 / 0.5, -s * 0.2, 0],
        [-1 / 0.5, 1 / 0.5 + s * (PIN_FF + 0.1), 0, -s * 0.1],
        [-s * 0.2, 0, 1 / 2.0 + 1 / 0.25 + s * 0.6, -1 / 0.25],
        [0, -s * 0.1, -1 / 0.25, 1 / 0.25 + s * (PIN_FF + 0.1)],
    ])
    from_a = np.linalg.solve(admittance, [1 / 1.0, 0, 0, 0])
    from_v = np.linalg.solve(admittance, [0, 0, 1 / 2.0, 0])
    assert mna.transfer(system, s, "rv:A", sources["ua:Y"]) == pytest.approx(from_a[3], rel=1e-12)
    assert mna.transfer(system, s, "rv:A", sources["uv:Y"]) == pytest.approx(from_v[3], rel=1e-12)
    assert mna.transfer(system, s, "ra:A", sources["ua:Y"]) == pytest.approx(from_a[1], rel=1e-12)


def test_own_assembly_matches_werom_for_one_driver():
    circuit = run.tree_circuit("tree", 40, 4, random.Random(5))
    for ours, theirs in ((run.nodal_system, mna.assemble), (run.tableau_system, mna.tableau)):
        system, sources = ours(circuit, [circuit.driver])
        reference = theirs(circuit)
        assert abs(system.G - reference.G).max() == 0
        assert abs(system.C - reference.C).max() == 0
        assert np.array_equal(sources[circuit.driver], reference.b)
        assert all(np.array_equal(system.outputs[sink], reference.outputs[sink]) for sink in circuit.sinks)


def test_line_is_metal2_in_one_micrometre_sections():
    circuit = run.line_circuit(300)
    assert len(circuit.resistors) == 300
    assert sum(resistor.value for resistor in circuit.resistors) == pytest.approx(300 * 0.44e-3)
    assert circuit.total_capacitance() == pytest.approx(300 * 0.0714 + 3.0)
    assert [capacitor.node1 for capacitor in circuit.capacitors[:2]] == ["in", "n1"]


# moments

def one_pole(tau, s0=0.0, order=1):
    return SimpleNamespace(s0=s0, poles=np.array([-1 / tau + 0j]), residues=np.array([1 / tau + 0j]), direct=0.0, order=order)


def test_exact_moments_of_an_rc_section():
    # 2 kOhm into 3 fF: H = 1 / (1 + s tau), m_j = (-tau)^j about 0, and (1 + s0 tau)^-(j+1) (-tau)^j about s0
    tau = 6.0
    g = 1 / 2.0
    G = np.array([[g, -g, 1.0], [-g, g, 0.0], [1.0, 0.0, 0.0]])
    C = np.diag([0.0, 3.0, 0.0])
    b, c = np.array([0.0, 0.0, 1.0]), np.array([0.0, 1.0, 0.0])
    exact = run.exact_moments(G, C, b, c, 0.0, 8)
    assert [float(value) for value in exact] == pytest.approx([(-tau) ** j for j in range(8)], rel=1e-15)
    shifted = run.exact_moments(G, C, b, c, 0.05, 8)
    assert [float(value) for value in shifted] == pytest.approx([(-tau) ** j / (1 + 0.05 * tau) ** (j + 1) for j in range(8)], rel=1e-15)
    assert run.moments_matched(one_pole(tau), exact) == (4, 4)
    assert run.moments_matched(one_pole(tau, 0.05), shifted) == (4, 4)


def test_single_pole_of_two_matches_two_moments():
    # 1/((1 + s a)(1 + s b)) has m0 = 1, m1 = -(a + b), m2 = a^2 + ab + b^2; one pole at -m0/m1 holds only m0 and m1
    a, b = 2.0, 5.0
    exact = np.array([sum(a ** k * b ** (j - k) for k in range(j + 1)) * (-1) ** j for j in range(8)], dtype=np.longdouble)
    assert run.moments_matched(one_pole(a + b), exact) == (2, 4)
    slightly_off = one_pole((a + b) * (1 + 1e-5))
    assert run.moments_matched(slightly_off, exact) == (1, 4)


def test_a_zero_moment_is_held_to_the_size_of_its_neighbours():
    # s tau / (1 + s tau): m0 = 0 exactly and m_j = -(-tau)^j above it
    tau = 4.0
    model = SimpleNamespace(s0=0.0, poles=np.array([-1 / tau + 0j]), residues=np.array([-1 / tau + 0j]), direct=1.0, order=1)
    exact = np.array([0.0] + [-(-tau) ** j for j in range(1, 8)], dtype=np.longdouble)
    assert run.moments_matched(model, exact) == (4, 4)
    model.direct = 1.0 + 1e-6
    assert run.moments_matched(model, exact) == (0, 4)


# the report

def fake_result():
    """Two lines, two orders, PVL and Elmore, one ngspice edge each way."""
    cases = [{"name": name, "group": "line", "unknowns": 12, "resistors": 10, "capacitors": 11, "inductors": 0,
              "sinks": ["n10"], "drivers": ["in"], "s0": 0.0, "orders": [1, 2], "slews": [10.0], "note": ""}
             for name in ("short", "long")]
    references, edges, functions = [], [], []
    measured = {"short": 10.0, "long": 100.0}
    for name, delay in measured.items():
        for edge in ("rise", "fall"):
            references.append({"case": name, "group": "line", "state": "alone", "edge": edge, "slew": 10.0, "sink": "n10",
                               "delay": delay, "slew_value": 20.0, "runs": 1})
    model = {("short", "elmore"): 12.0, ("long", "elmore"): 130.0, ("short", "pvl"): 10.5, ("long", "pvl"): 101.0}
    for (name, method), delay in model.items():
        for order in (1, 2):
            unstable = method == "pvl" and order == 2 and name == "long"
            row = {"case": name, "group": "line", "sink": "n10", "state": "alone", "method": method, "order_asked": order,
                   "order": 1 if method == "elmore" else order}
            edges.append(row | ({"status": "unstable"} if unstable else
                                {"status": "ok", "slew": 10.0, "delay": delay, "slew_value": 22.0}))
            functions.append({"case": name, "group": "line", "sink": "n10", "driver": "in", "method": method,
                              "formulation": "mna", "order_asked": order, "order": row["order"], "status": "ok",
                              "seconds": 0.002, "unstable": int(unstable), "rhp_zeros": 0, "condition": None,
                              "moments": 2, "moments_checked": 2 * row["order"] + 2})
    return {"command": "werom study --quick", "revision": "abc1234", "jobs": 2, "cores": 2, "seconds": 12.0, "quick": True,
            "cases": cases, "references": references, "edges": edges, "functions": functions, "poles": {}, "receivers": {},
            "left_out": []}


def test_error_table_of_a_fake_result():
    lines = report.error_table(fake_result(), "line", "delay").splitlines()
    assert lines[0] == "| Method | n = 1 | n = 2 |"
    rows = {line.split(" | ")[0].lstrip("| "): line for line in lines[2:]}
    # Elmore is 20% and 30% off, PVL 5% and 1%, and the long line's PVL model at n = 2 is unstable
    assert rows["Elmore"] == "| Elmore | 30.0 / 25.0 (30.0 ps) | 30.0 / 25.0 (30.0 ps) |"
    assert rows["PVL"] == "| PVL | 5 / 3 (1 ps) | 5 / 5 (0.5 ps), 1 unstable |"
    assert rows[METHODS["awe"].title] == f"| {METHODS['awe'].title} | – | – |"


def test_report_names_the_command_and_commit_and_keeps_a_place_for_opensta():
    text = report.text(fake_result(), {})
    assert "Made by `werom study --quick` at commit abc1234." in text
    assert "## OpenSTA's delay calculators" in text
    assert "Elmore's single pole misses the delay by up to 30.0% (30 ps at a sink that ngspice puts 100 ps behind its driver)" in text
    assert "PVL alone gives unstable models on the lines from n = 2." in text
    assert "4 sink edges were measured in 4 ngspice runs." in text


# a quick run against ngspice

@pytest.mark.ngspice
@needs_ngspice
def test_quick_study_end_to_end(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    out, path = tmp_path / "build", tmp_path / "study.md"
    assert cli.main(["study", "--quick", "--out", str(out), "--report", str(path), "--jobs", "2"]) == 0

    result = json.loads((out / "study" / "results.json").read_text())
    assert {case["group"] for case in result["cases"]} == set(report.GROUPS)
    assert result["references"] and not [row for row in result["references"] if "failure" in row]
    assert {row["method"] for row in result["functions"]} == set(METHODS)
    for group in report.GROUPS:
        assert (out / "study" / f"error_{group}.png").stat().st_size > 0
    assert (out / "study" / "poles_wire.png").stat().st_size > 0

    # the rising and the falling edge of a linear network give one delay
    assert report.mirror(result) < 1e-3

    # PVL with the update and PRIMA follow ngspice on the line at n = 8
    for method in ("pvl_update", "prima"):
        assert max(pair[2] for pair in report.errors(result, "line", method, 8)) < 0.01

    # grounding the coupling is slow against the aggressor switching with the victim and fast against it
    rows = [row for row in report.pair_rows(result) if row["edge"] == "rise"]
    assert rows and all(row["same"]["delay"] < row["grounded"]["delay"] < row["opposite"]["delay"] for row in rows)

    text = path.read_text()
    assert text.startswith("# Reduction methods against ngspice")
    assert "## What the numbers show" in text and "## Grounding the coupling" in text

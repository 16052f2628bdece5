import pytest

from werom import timing
from werom.errors import WeromError
from werom.verilog_netlist import parse, read_netlist

CHAIN = """
module chain (a, b, y, z);
  input a, b;
  output y, z;
  wire n1, n2, hi, lo;
  sg13g2_tiehi t1 (.L_HI(hi));
  sg13g2_tielo t0 (.L_LO(lo));
  sg13g2_nand3_1 u1 (.A(a), .B(hi), .C(hi), .Y(n1));
  sg13g2_xor2_1 u2 (.A(n1), .B(b), .X(n2));
  sg13g2_mux2_1 u3 (.A0(n2), .A1(lo), .S(lo), .X(y));
  sg13g2_inv_4 u4 (.A(n2), .Y(z));
  sg13g2_a21oi_1 u5 (.A1(n1), .A2(hi), .B1(lo));
endmodule
"""


def design(text=CHAIN):
    return timing.read_design(next(iter(parse(text).values())))


def test_nets_follow_their_drivers():
    found = design()
    assert found.order.index("n1") < found.order.index("n2") < found.order.index("y")
    assert found.order.index("n2") < found.order.index("z")
    assert found.order[:2] == ["a", "b"]
    assert "hi" not in found.order and found.nets["hi"].level == 1 and found.nets["lo"].level == 0
    assert sorted(found.nets["n1"].loads) == [("u2", "A"), ("u5", "A1")]


def test_ties_choose_the_side_states():
    arcs = design().arcs
    assert [(arc.related, arc.state.when, arc.state.sense) for arc in arcs["n1"]] == [("A", (("B", 1), ("C", 1)), "negative_unate")]
    # both inputs of the xor switch, so each keeps both states of the other
    assert [(arc.related, arc.state.when) for arc in arcs["n2"]] == [
        ("A", (("B", 0),)), ("A", (("B", 1),)), ("B", (("A", 0),)), ("B", (("A", 1),))]
    assert [(arc.related, arc.state.when) for arc in arcs["y"]] == [("A0", (("A1", 0), ("S", 0)))]


def test_the_layout_netlist_is_ordered():
    found = timing.read_design(read_netlist("tests/cases/netbench_routed.v")["netbench"])
    assert len(found.order) == 35
    assert all(len(found.arcs[name]) == 1 for name in found.order if not found.nets[name].from_port)


@pytest.mark.parametrize("text, message", [
    (CHAIN.replace("sg13g2_inv_4 u4 (.A(n2), .Y(z));", "sg13g2_inv_4 u4 (.A(z), .Y(z));"), "loop"),
    (CHAIN.replace(".A(a), .B(hi)", ".A(hi), .B(hi)"), "whose inputs are all tied"),
    (CHAIN.replace("sg13g2_inv_4 u4 (.A(n2), .Y(z));", "sg13g2_inv_4 u4 (.A(n2), .Y(y));"), "two drivers"),
    (CHAIN.replace(".A1(n1), .A2(hi), .B1(lo)", ".A1(n1), .A2(hi)"), "every input must be connected"),
    (CHAIN.replace("sg13g2_inv_4 u4", "sg13g2_nokit_4 u4"), "no description of cell"),
    (CHAIN.replace("sg13g2_tiehi t1 (.L_HI(hi));", "sg13g2_tiehi t1 (.L_HI(hi), .L_LO(lo));"), "must connect L_HI alone"),
])
def test_a_broken_design_is_refused(text, message):
    with pytest.raises(WeromError, match=message):
        design(text)


def test_settings(tmp_path):
    path = tmp_path / "timing.toml"
    path.write_text('corner = "slow"\ninput_slew_ps = 60\n[port]\nin1 = {rise = 30, fall = 45.5}\n')
    settings = timing.read_settings(path)
    assert (settings.corner, settings.order) == ("slow", 8)
    assert settings.slew("in1") == (30.0, 45.5) and settings.slew("in0") == (60.0, 60.0)
    assert timing.read_settings("tests/cases/timing/netbench.toml").slew("in3") == (60.0, 60.0)


@pytest.mark.parametrize("text, message", [
    ('input_slew_ps = 60\ncorner = "nokit"\n', "corner 'nokit'"),
    ('corner = "typ"\n', "input_slew_ps"),
    ('input_slew_ps = 0\n', "positive"),
    ('input_slew_ps = {rise = 20}\n', "rise and fall"),
    ('input_slew_ps = 60\norder = 0\n', "order"),
    ('input_slew_ps = 60\nslew = 3\n', "unknown keys slew"),
    ('input_slew_ps = = 60\n', "timing.toml"),
])
def test_garbled_settings_are_refused(tmp_path, text, message):
    path = tmp_path / "timing.toml"
    path.write_text(text)
    with pytest.raises(WeromError, match=message):
        timing.read_settings(path)
    with pytest.raises(WeromError, match="no timing settings"):
        timing.read_settings(tmp_path / "none.toml")


# receivers at their charge before and after the middle of the swing

def ramp_wave(start, length, rising=True):
    import numpy as np

    from werom import driver

    t = np.linspace(0.0, 400.0, 4001)
    share = np.clip((t - start) / length, 0.0, 1.0)
    return driver.Waveform(t, 1.2 * share if rising else 1.2 * (1.0 - share))


@pytest.mark.parametrize("early_length, late_length", [(100.0, 200.0), (200.0, 100.0)])
def test_a_stitched_edge_takes_each_half_from_its_own_model(early_length, late_length):
    from werom import driver

    early, late = ramp_wave(10.0, early_length), ramp_wave(40.0, late_length)
    found = driver.measure(timing.stitch(early, late))
    first, second = driver.measure(early), driver.measure(late)
    assert found.t50 == pytest.approx(first.t50, abs=0.1)
    assert found.t20 == pytest.approx(first.t20, abs=0.1)
    assert found.t80 == pytest.approx(first.t50 + second.t80 - second.t50, abs=0.1)
    assert found.slew == pytest.approx(0.5 * early_length * 0.6 + 0.5 * late_length * 0.6, abs=0.2)


def test_a_stitched_fall_keeps_its_sense():
    from werom import driver

    found = driver.measure(timing.stitch(ramp_wave(10.0, 100.0, False), ramp_wave(50.0, 300.0, False)))
    assert not found.rising and found.slew == pytest.approx(30.0 + 90.0, abs=0.2)

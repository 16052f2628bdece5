import math
import os
from pathlib import Path

import numpy as np
import pytest

from werom.cli import main
from werom.errors import WeromError
from werom.fieldsolve import (
    EPSILON_0,
    Box,
    fit_layers,
    followpin_rails,
    graded_lines,
    magic_isolated,
    magic_rules,
    rcx_isolated,
    routed_nets,
    routing_layers,
    solve,
    substrate_raised,
    wire_capacitance,
)
from werom.itf import Dielectric, read_itf

KIT_ITF = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/parasitics/itf/sg13g2_typ.itf"

STACK = """\
DIELECTRIC air  {THICKNESS=4.0 ER=1.0}
DIELECTRIC pass {THICKNESS=0.5 ER=7.0}
DIELECTRIC ox2  {THICKNESS=1.0 ER=4.1}
CONDUCTOR  M2   {THICKNESS=0.5 WMIN=0.2 SMIN=0.21}
DIELECTRIC ox1  {THICKNESS=1.5 ER=4.1}
DIELECTRIC sti  {THICKNESS=0.4 ER=3.9}
"""


@pytest.fixture
def stack(tmp_path):
    path = tmp_path / "small.itf"
    path.write_text(STACK)
    return read_itf(path)


def microstrip(ratio, permittivity):
    """Hammerstad and Jensen (1980): zero-thickness strip, C / eps0 per unit length, about 0.2% accurate."""
    f = 6 + (2 * math.pi - 6) * math.exp(-((30.666 / ratio) ** 0.7528))
    in_air = 2 * math.pi / math.log(f / ratio + math.sqrt(1 + 4 / ratio**2))
    a = 1 + math.log((ratio**4 + (ratio / 52) ** 2) / (ratio**4 + 0.432)) / 49 + math.log(1 + (ratio / 18.1) ** 3) / 18.7
    b = 0.564 * ((permittivity - 0.9) / (permittivity + 3)) ** 0.053
    effective = (permittivity + 1) / 2 + (permittivity - 1) / 2 * (1 + 10 / ratio) ** (-a * b)
    return in_air * effective


# parallel plates

def test_plate_over_one_dielectric():
    # the plate spans the open sides, so it is infinitely wide and the field is uniform
    solution = solve([Dielectric("ox", 0.0, 5.0, 3.9)], [Box("plate", -5.0, 1.0, 5.0, 1.2)], -5.0, 5.0, 5.0, 0.1)
    assert solution.total("plate") == pytest.approx(EPSILON_0 * 3.9 * 10.0 / 1.0, rel=1e-9)
    assert solution.ground("plate") == pytest.approx(solution.total("plate"))


def test_plate_over_layered_dielectric():
    layers = [Dielectric("sti", 0.0, 0.4, 8.85), Dielectric("ox", 0.4, 1.0, 4.1), Dielectric("air", 1.0, 5.0, 1.0)]
    solution = solve(layers, [Box("plate", -2.0, 1.0, 2.0, 1.5)], -2.0, 2.0, 5.0, 0.1, refine=2)
    series = EPSILON_0 * 4.0 / (0.4 / 8.85 + 0.6 / 4.1)
    assert solution.total("plate") == pytest.approx(series, rel=1e-9)


# strip over a plane

@pytest.mark.parametrize("permittivity", [1.0, 4.0])
def test_microstrip_against_hammerstad(permittivity):
    # the field is singular at the strip's edges, so the error falls only as the grid spacing
    layers = [Dielectric("substrate", 0.0, 1.0, permittivity), Dielectric("air", 1.0, 2.0, 1.0)]
    strip = [Box("strip", -0.5, 1.0, 0.5, 1.0)]
    reference = EPSILON_0 * microstrip(1.0, permittivity)
    coarse, fine = (solve(layers, strip, -50.0, 50.0, 50.0, 0.25, refine=refine).total("strip") for refine in (2, 4))
    assert abs(fine / reference - 1) < 0.03
    assert abs(fine / reference - 1) < abs(coarse / reference - 1)
    assert (2 * fine - coarse) / reference == pytest.approx(1.0, abs=0.005)


def test_grid_refinement_converges(stack):
    values = [wire_capacitance(stack, "M2", 0.2, far=50.0, refine=refine).ground for refine in (1, 2, 4)]
    steps = np.diff(values)
    assert np.all(steps < 0)
    assert abs(steps[0]) > 2.5 * abs(steps[1])
    assert abs(steps[1]) < 0.005 * values[-1]


def test_far_boundary_brackets(stack):
    gaps = []
    for far in (10.0, 50.0):
        open_side = wire_capacitance(stack, "M2", 0.2, far=far, refine=1).ground
        grounded = wire_capacitance(stack, "M2", 0.2, far=far, refine=1, grounded=True).ground
        assert open_side < grounded
        gaps.append(grounded / open_side - 1)
    assert gaps[1] < gaps[0] / 10
    assert gaps[1] < 0.002


def test_raised_substrate_adds_capacitance(stack):
    raised = substrate_raised(stack)
    assert raised.conductor("M2").bottom == pytest.approx(1.5)
    assert wire_capacitance(raised, "M2", 0.2, far=50.0, refine=1).ground > wire_capacitance(stack, "M2", 0.2, far=50.0, refine=1).ground


# two wires

def test_pair_self_and_mutual(stack):
    near = wire_capacitance(stack, "M2", 0.2, spacing=0.21, far=50.0, refine=2)
    wide = wire_capacitance(stack, "M2", 0.2, spacing=2.0, far=50.0, refine=2)
    alone = wire_capacitance(stack, "M2", 0.2, far=50.0, refine=2)
    assert near.total == pytest.approx(near.ground + near.coupling)
    # more than the sidewall plate alone, less than the whole charge
    assert near.coupling > EPSILON_0 * 4.1 * 0.5 / 0.21
    assert near.coupling > wide.coupling > 0
    assert near.ground < wide.ground < alone.ground
    assert near.total > alone.ground


def test_pair_matrix_is_symmetric():
    layers = [Dielectric("ox", 0.0, 10.0, 4.0)]
    boxes = [Box("left", -1.0, 1.0, -0.2, 1.5), Box("right", 0.2, 1.0, 1.4, 1.8)]
    solution = solve(layers, boxes, -30.0, 30.0, 30.0, 0.1)
    assert solution.coupling("left", "right") == pytest.approx(solution.coupling("right", "left"), rel=1e-6)
    assert solution.coupling("left", "right") > 0


@pytest.mark.needs(KIT_ITF)
def test_kit_metal5_minimum_width():
    result = wire_capacitance(read_itf(KIT_ITF), "Metal5", 0.2, refine=2)
    assert result.ground * 1e3 == pytest.approx(56.03, rel=0.005)


def test_bad_geometry_fails(stack):
    layers = [Dielectric("ox", 0.0, 10.0, 4.0)]
    with pytest.raises(WeromError, match="touches"):
        solve(layers, [Box("a", -1.0, 1.0, 0.0, 2.0), Box("b", 0.0, 1.0, 1.0, 2.0)], -5.0, 5.0, 5.0, 0.1)
    with pytest.raises(WeromError, match="not inside"):
        solve(layers, [Box("a", -1.0, 0.0, 1.0, 1.0)], -5.0, 5.0, 5.0, 0.1)
    with pytest.raises(WeromError, match="no conductor"):
        solve(layers, [Box(None, -1.0, 1.0, 1.0, 2.0)], -5.0, 5.0, 5.0, 0.1)
    with pytest.raises(WeromError, match="width must be positive"):
        wire_capacitance(stack, "M2", 0.0)
    with pytest.raises(WeromError, match="too close"):
        wire_capacitance(stack, "M2", 0.2, far=0.3)
    with pytest.raises(WeromError, match="no conductor Metal5"):
        wire_capacitance(stack, "Metal5", 0.2)


def test_graded_lines():
    lines = graded_lines(-100.0, 100.0, [-0.1, 0.1, 3.0], [-0.1, 0.1], 0.01, 0.3, 20.0)
    assert lines[0] == -100.0 and lines[-1] == 100.0
    assert np.all(np.diff(lines) > 0)
    for value in (-0.1, 0.1, 3.0):
        assert np.min(np.abs(lines - value)) < 1e-12
    at_edge = np.searchsorted(lines, 0.1)
    assert lines[at_edge + 1] - lines[at_edge] < 0.02
    assert np.max(np.diff(lines)) <= 20.0 + 1e-9


# the extractors' data

LEF = """\
LAYER Metal1
  TYPE ROUTING ;
  DIRECTION HORIZONTAL ;
  WIDTH 0.16 ;
END Metal1
LAYER Via1
  TYPE CUT ;
END Via1
LAYER Metal2
  TYPE ROUTING ;
  DIRECTION VERTICAL ;
  WIDTH 0.20 ;
  SPACINGTABLE PARALLELRUNLENGTH 0.00 1.00
  WIDTH 0.00 0.21 0.21
  WIDTH 0.39 0.21 0.24 ;
END Metal2
"""

MAGIC = """\
extract
 style ngspice variants (),(hrhc)
variants ()
 defaultareacap     allm2 metal2 18.0
 defaultperimeter   allm2 metal2 35.0
variants (hrhc)
 defaultareacap     allm2 metal2 20.0
 defaultperimeter   allm2 metal2 40.0
end
"""

RULES = """\
Metal 2 OVER 0
DIST count 3 width 0.2
0.21 0.0001 1.6e-05 0.00022
0.42 0 8.4e-05 0.00022
2.52 0 4.0e-05 0.00022
END DIST
"""

DEF = """\
VERSION 5.8 ;
UNITS DISTANCE MICRONS 1000 ;
SPECIALNETS 1 ;
    - VDD ( * VDD ) + USE POWER
      + ROUTED Metal1 440 + SHAPE FOLLOWPIN ( 0 3780 ) ( 9000 3780 )
      NEW Metal1 440 + SHAPE FOLLOWPIN ( 0 7560 ) ( 9000 7560 )
      NEW Metal1 440 + SHAPE FOLLOWPIN ( 0 11340 ) ( 9000 11340 ) ;
END SPECIALNETS
NETS 1 ;
    - a ( u1 X ) ( u2 A ) ( PIN a ) + USE SIGNAL
      + ROUTED Metal3 ( 1000 2000 ) ( 5000 * )
      NEW Metal2 ( 5000 2000 ) ( * 2500 ) Via2_YX
      NEW Metal5 ( 100 200 ) ( 1300 * ) ( * 900 )
      NEW Metal2 ( 5000 2000 ) RECT ( -100 -570 100 0 ) ;
END NETS
"""


def test_extractor_readers(tmp_path):
    for name, text in (("tech.lef", LEF), ("extract.tech", MAGIC), ("rcx.rules", RULES), ("routed.def", DEF)):
        (tmp_path / name).write_text(text)
    assert routing_layers(tmp_path / "tech.lef") == {"Metal1": (0.16, "horizontal"), "Metal2": (0.2, "vertical")}
    rules = magic_rules(tmp_path / "extract.tech")
    assert magic_isolated(rules, "Metal2", 0.2, "x") == pytest.approx((18.0 * 0.2 + 2 * 35.0) * 1e-3)
    value, spacing = rcx_isolated(tmp_path / "rcx.rules", 2, 0.2)
    assert value == pytest.approx(2 * 4.0e-05 * 1e3) and spacing == 2.52
    with pytest.raises(WeromError, match="not 0.3"):
        rcx_isolated(tmp_path / "rcx.rules", 2, 0.3)
    with pytest.raises(WeromError, match="no table Metal 3"):
        rcx_isolated(tmp_path / "rcx.rules", 3, 0.2)
    lengths, pins = routed_nets(tmp_path / "routed.def")["a"]
    assert pins == 3
    assert lengths == pytest.approx({"Metal3": 4.0, "Metal2": 0.5, "Metal5": 1.9})
    assert followpin_rails(tmp_path / "routed.def", "Metal1") == pytest.approx((0.44, 3.78))


def test_layer_fit_recovers_known_values():
    rng = np.random.default_rng(3)
    per_um = {"Metal3": 0.07, "Metal5": 0.06}
    nets = {}
    totals = {}
    for number in range(12):
        lengths = {"Metal3": rng.uniform(0, 500), "Metal5": rng.uniform(0, 800)}
        pins = int(rng.integers(2, 6))
        nets[f"n{number}"] = (lengths, pins)
        totals[f"n{number}"] = sum(per_um[layer] * length for layer, length in lengths.items()) + 0.2 * pins
    fit = fit_layers(nets, totals)
    assert fit.layers == ["Metal3", "Metal5"]
    assert fit.values == pytest.approx([0.07, 0.06, 0.2])
    assert fit.worst < 1e-9


# the command

def test_command_prints_per_um(tmp_path, capsys):
    path = tmp_path / "small.itf"
    path.write_text(STACK)
    assert main(["fieldsolve", "--itf", str(path), "--layer", "M2", "--width", "0.2", "--far", "50", "--refine", "1"]) == 0
    out = capsys.readouterr().out
    assert "to ground" in out and "aF/um" in out and "to neighbour" not in out
    assert main(["fieldsolve", "--itf", str(path), "--layer", "M2", "--width", "0.2", "--spacing", "0.3", "--far", "50", "--refine", "1"]) == 0
    assert "to neighbour" in capsys.readouterr().out


def test_command_errors(tmp_path, capsys):
    path = tmp_path / "small.itf"
    path.write_text(STACK)
    assert main(["fieldsolve", "--itf", str(path), "--width", "0.2"]) == 1
    assert "give --layer and --width" in capsys.readouterr().err
    assert main(["fieldsolve", "--itf", str(path), "--compare", "--lef", "tech.lef"]) == 1
    assert "--compare needs --def" in capsys.readouterr().err
    assert main(["fieldsolve", "--itf", str(tmp_path / "nokit.itf"), "--layer", "M2", "--width", "0.2"]) == 1
    assert "cannot read" in capsys.readouterr().err

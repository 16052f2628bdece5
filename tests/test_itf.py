import os
from pathlib import Path

import pytest

from werom.errors import WeromError
from werom.itf import read_itf

KIT_ITF = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/parasitics/itf/sg13g2_typ.itf"

SMALL = """\
$ two metals over field oxide
TECHNOLOGY = small

DIELECTRIC air   {THICKNESS=2.0 ER=1.0}
DIELECTRIC cap   {THICKNESS=0.8 ER=4.0}
CONDUCTOR  M2    {THICKNESS=0.5 WMIN=0.2 SMIN=0.21 RPSQ=0.09}
DIELECTRIC imd   {THICKNESS=1.0
                  ER=3.0}
CONDUCTOR  M1    {THICKNESS=0.4}
DIELECTRIC fox   {THICKNESS=0.6 ER=3.9}

VIA V1 {FROM=M1 TO=M2 AREA=0.04 RPV=9}
"""


def write(tmp_path, text, name="stack.itf"):
    path = tmp_path / name
    path.write_text(text)
    return path


def test_small_stack_heights(tmp_path):
    stack = read_itf(write(tmp_path, SMALL))
    assert stack.technology == "small"
    assert [layer.name for layer in stack.dielectrics] == ["fox", "imd", "cap", "air"]
    # a conductor sits on the dielectric below it
    assert stack.conductor("M1").bottom == pytest.approx(0.6)
    assert stack.conductor("M1").top == pytest.approx(1.0)
    assert stack.conductor("M2").bottom == pytest.approx(1.6)
    assert stack.conductor("M2").thickness == pytest.approx(0.5)
    assert stack.conductor("M2").min_width == pytest.approx(0.2)
    assert stack.top == pytest.approx(4.4)
    assert stack.vias["V1"].lower == "M1" and stack.vias["V1"].upper == "M2"


def test_permittivity_by_height(tmp_path):
    stack = read_itf(write(tmp_path, SMALL))
    assert stack.permittivity(0.3) == 3.9
    assert stack.permittivity(1.0) == 3.0
    assert stack.permittivity(2.0) == 4.0
    assert stack.permittivity(3.0) == 1.0
    assert stack.permittivity(50.0) == 1.0


def test_repeated_dielectric_is_two_layers(tmp_path):
    text = SMALL.replace("DIELECTRIC cap   {THICKNESS=0.8 ER=4.0}", "DIELECTRIC cap {THICKNESS=0.4 ER=4.0}\nDIELECTRIC cap {THICKNESS=0.4 ER=4.0}")
    stack = read_itf(write(tmp_path, text))
    assert [layer.name for layer in stack.dielectrics] == ["fox", "imd", "cap", "cap", "air"]
    assert stack.top == pytest.approx(4.4)


@pytest.mark.needs(KIT_ITF)
def test_kit_stack():
    stack = read_itf(KIT_ITF)
    assert stack.technology == "sg13g2"
    metal5 = stack.conductor("Metal5")
    assert metal5.bottom == pytest.approx(5.49)
    assert metal5.thickness == pytest.approx(0.49)
    assert stack.conductor("Metal2").bottom == pytest.approx(2.40)
    assert stack.conductor("TopMetal2").top == pytest.approx(14.63)
    assert stack.permittivity(5.7) == 4.1
    assert stack.permittivity(0.2) == 8.85
    assert stack.vias["Via4"].lower == "Metal4"


@pytest.mark.parametrize(
    "change, message",
    [
        (("ER=3.0", "ER=3.0x"), "not a number"),
        (("ER=3.0", ""), "has no ER"),
        (("THICKNESS=0.4}", "THICKNESS=0.4 ETCH=0.01}"), "ETCH"),
        (("THICKNESS=0.4}", "THICKNESS=0.4"), "cannot read"),
        (("TECHNOLOGY = small", "TECHNOLOGY = small\nGLOBAL_TEMPERATURE=25"), ":3: cannot read 'GLOBAL_TEMPERATURE=25'"),
        (("THICKNESS=0.6 ER=3.9", "THICKNESS=0 ER=3.9"), "thickness 0"),
        (("ER=1.0", "ER=0.5"), "below 1"),
        (("FROM=M1", "FROM=M9"), "no conductor"),
        (("CONDUCTOR  M1    {THICKNESS=0.4}", "CONDUCTOR  M2    {THICKNESS=0.4}"), "given twice"),
        (("DIELECTRIC air   {THICKNESS=2.0 ER=1.0}", "CONDUCTOR M3 {THICKNESS=2.0}"), "reaches above"),
        (("THICKNESS=0.5 WMIN", "THICKNESS=0.5 THICKNESS=0.6 WMIN"), "THICKNESS twice"),
        (("DIELECTRIC fox   {THICKNESS=0.6 ER=3.9}", ""), "below every dielectric"),
        (("ER=3.9}", "ER=3.9} }"), "cannot read '}'"),
    ],
)
def test_garbled_stack_fails(tmp_path, change, message):
    old, new = change
    assert old in SMALL
    with pytest.raises(WeromError, match=message):
        read_itf(write(tmp_path, SMALL.replace(old, new, 1)))


def test_missing_and_empty_files(tmp_path):
    with pytest.raises(WeromError, match="cannot read"):
        read_itf(tmp_path / "none.itf")
    with pytest.raises(WeromError, match="no DIELECTRIC"):
        read_itf(write(tmp_path, "$ nothing here\n"))
    with pytest.raises(WeromError, match="no CONDUCTOR"):
        read_itf(write(tmp_path, "DIELECTRIC ox {THICKNESS=1 ER=4}\n"))


def test_unknown_conductor_names_the_layers(tmp_path):
    stack = read_itf(write(tmp_path, SMALL))
    with pytest.raises(WeromError, match="no conductor Metal9; the stack has M1, M2"):
        stack.conductor("Metal9")

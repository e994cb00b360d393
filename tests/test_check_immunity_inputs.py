# ------------------------------------------------------------------------------------------
# test_check_immunity_inputs.py  Bad written Liberty and classes in noise checks
# ------------------------------------------------------------------------------------------
from pathlib import Path

import pytest

from stray_pulse import check_immunity as ci
from stray_pulse.checkrun import CheckError
from stray_pulse.corner import Corner

CASES = Path(__file__).parent / "cases"
CHECK_LIB = CASES / "inv_8_noise_check.lib"
CLASSES = CASES / "noise_classes.toml"
SIDE_LOW = CASES / "imm_nand2_side_low.toml"
CORNER = Corner.parse("ss_125C_1v60")
HIGH_WIDTHS = ('index_1("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28, 2.56, 5.12, 10.24, '
               '20.48, 40.96, 81.92, 163.84, 327.68, 655.36, 1310.72, 2621.44");')


# case Liberty with one change
def variant(tmp_path, *pairs):
    """The case Liberty with each (old, new) replaced once; each old must be there."""
    text = CHECK_LIB.read_text()
    for old, new in pairs:
        assert old in text, old
        text = text.replace(old, new, 1)
    p = tmp_path / "variant.lib"
    p.write_text(text)
    return p


def read(path, classes=CLASSES):
    return ci.read_noise_tables(path, CORNER, classes)


def test_template_name_with_no_template(tmp_path):
    p = variant(tmp_path, ('noise_immunity_high ("noise_template_19x3")',
                           'noise_immunity_high ("noise_template_7x7")'))
    with pytest.raises(CheckError, match="inv_8 A->Y noise_immunity_high: no noise_lut_template "
                                         "named noise_template_7x7"):
        read(p)


def test_width_axis_not_positive(tmp_path):
    """The first width 0 (the axis still rising): not a pulse width."""
    p = variant(tmp_path, (HIGH_WIDTHS, HIGH_WIDTHS.replace('("0.01,', '("0,')))
    with pytest.raises(CheckError, match="noise_immunity_high: widths must be positive"):
        read(p)


@pytest.mark.parametrize("new, why", [
    ("nom_temperature : 25;", "nom_temperature 25 is not the corner's 125 C"),
    ('nom_temperature : "hot";', "garbled"),             # a TypeError before
    ("", "lacks nom_temperature"),                        # passed unchecked before
])
def test_nom_temperature_not_the_corners(tmp_path, new, why):
    with pytest.raises(CheckError, match=why):
        read(variant(tmp_path, ("nom_temperature : 125;", new)))


def test_related_pin_not_an_input(tmp_path):
    """related_pin names the output itself."""
    p = variant(tmp_path, ('related_pin : "A";', 'related_pin : "Y";'))
    with pytest.raises(CheckError, match="inv_8 Y: related_pin Y is not an input"):
        read(p)


@pytest.mark.parametrize("function, why", [
    ("(!A+)", r"function '\(!A\+\)': unexpected '\)'"),              # a FunctionError before
    ("!(A&B)", r"function '!\(A&B\)' names B, which has no value"),  # a pin the cell lacks
])
def test_garbled_function(tmp_path, function, why):
    p = variant(tmp_path, ('function : "(!A)";', f'function : "{function}";'))
    with pytest.raises(CheckError, match="inv_8 Y: " + why):
        read(p)


def nand2(tmp_path):
    """The case turned into nand2_1: a second input B, Y = !(A & B), A's tables kept."""
    return variant(tmp_path,
                   ('cell ("sky130_fd_sc_hd__inv_8")', 'cell ("sky130_fd_sc_hd__nand2_1")'),
                   ('        pin ("Y") {', '        pin ("B") {\n            direction : "input";\n'
                                           '        }\n        pin ("Y") {'),
                   ('function : "(!A)";', 'function : "!(A&B)";'))


def test_side_state_that_does_not_sensitise(tmp_path):
    """B held low for A's VL and VH keeps Y high, so the state is refused; with B high the same
    Liberty reads both tables."""
    lib = nand2(tmp_path)
    with pytest.raises(CheckError, match="nand2_1 A VL: state B=0 does not make Y follow A"):
        read(lib, SIDE_LOW)
    ok = tmp_path / "side_high.toml"
    ok.write_text(SIDE_LOW.read_text().replace('state = "B=0"', 'state = "B=1"'))
    _, tables = read(lib, ok)
    assert [(t.arc.noise, t.arc.state) for t in tables] == [("VL", {"B": 1}), ("VH", {"B": 1})]

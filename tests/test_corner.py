# ------------------------------------------------------------------------------------------
# test_corner.py  Corner names and extrapolation flags
# ------------------------------------------------------------------------------------------
import pytest

from stray_pulse.corner import Corner, CornerError

SHIPPED = (1.28, 1.95)


@pytest.mark.parametrize("name, process, temp, vdd", [
    ("ss_125C_1v60", "ss", 125.0, 1.60),
    ("ff_n40C_1v95", "ff", -40.0, 1.95),
    ("tt_025C_1v80", "tt", 25.0, 1.80),
])
def test_parse(name, process, temp, vdd):
    """Kit corner names parse to their process, temperature and vdd, and name back the same."""
    c = Corner.parse(name)
    assert (c.process, c.temp) == (process, temp)
    assert c.vdd == pytest.approx(vdd, abs=1e-12)
    assert c.name == name


@pytest.mark.parametrize("name", ["ss_125c_1v60", "xx_025C_1v80", "ss_125C_1v6", "",
                                  "tt_25C_1v80", "nokit"])
def test_garbled_names_raise(name):
    """Names not of the kit's form (tt_25C: the kit writes 025C) raise CornerError."""
    with pytest.raises(CornerError):
        Corner.parse(name)


def test_temperature_flags_just_past_the_limits():
    """126 C and -41 C are flagged; 125 C and -40 C are not."""
    assert Corner("ss", 126.0, 1.6).extrapolation(SHIPPED)
    assert Corner("ss", 125.0, 1.6).extrapolation(SHIPPED) == []
    assert Corner("ff", -41.0, 1.95).extrapolation(SHIPPED)
    assert Corner("ff", -40.0, 1.95).extrapolation(SHIPPED) == []


def test_vdd_flags_just_past_the_shipped_range():
    """vdd 1.96 V is flagged against (1.28, 1.95); 1.95 V is not."""
    flags = Corner.parse("ff_n40C_1v96").extrapolation(SHIPPED)
    assert len(flags) == 1 and "vdd" in flags[0]
    assert Corner.parse("ff_n40C_1v95").extrapolation(SHIPPED) == []
